The model bench at each corner (make model at commit fa4efa7, extracted core, written by ``tclsh tools/model_check.tcl build/model/check "make model at commit fa4efa7, extracted core" doc/records``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Conversion gain, transistors (dB)
     - 10.82
     - 10.84
     - 10.00
   * - Conversion gain, model (dB)
     - 10.44
     - 10.13
     - 10.47
   * - Difference (dB, at most 1)
     - 0.38
     - 0.72
     - 0.47
   * - Model LO less the transistors' at the trimmed point (MHz)
     - 0.9
     - -2.4
     - 0.1
   * - Desensitisation by -27 dBm at 6.5 GHz, transistors (dB)
     - 0.45
     - 0.35
     - 0.61
   * - Desensitisation by -27 dBm at 6.5 GHz, model (dB)
     - 0.65
     - 0.88
     - 0.49
   * - Difference (dB, at most 1)
     - 0.20
     - 0.53
     - 0.12
   * - Transconductor, current into the quad (mS)
     - 53.7
     - 52.8
     - 53.1
   * - Transconductor at 7.8 GHz (mS)
     - 57.5
     - 58.4
     - 54.4
   * - Transconductor at 8.8 GHz (mS)
     - 48.6
     - 46.5
     - 49.9
   * - IF nodes' pole (GHz)
     - 6.73
     - 6.59
     - 7.43
   * - Quad switching factor
     - 0.623
     - 0.625
     - 0.620
   * - Published switching factor from the overlap time
     - 0.620
     - 0.622
     - 0.616
   * - Split-pair load, weighted by the steering (ohm)
     - 134.2
     - 129.3
     - 138.4
   * - Split-pair load, published trapezoid (ohm)
     - 254.3
     - 360.9
     - 190.8
   * - Split-pair load, mean over the cycle (ohm)
     - 177.0
     - 188.7
     - 161.3
   * - Buffer gain into the IF load
     - 0.744
     - 0.758
     - 0.734
   * - IIP3 at the quad's input current (dBm)
     - -11.1
     - -10.5
     - -11.5
   * - IIP3 at the quad's output current (dBm)
     - -10.5
     - -11.4
     - -10.7
   * - IIP3 at the IF nodes (dBm)
     - -10.3
     - -11.2
     - -9.4
   * - IIP3 at the output (dBm)
     - -10.6
     - -10.7
     - -9.3
