The model bench at each corner (make model steps at commit bc82e44, extracted core, written by ``tclsh tools/model_check.tcl build/model/check "make model steps at commit bc82e44, extracted core" doc/records``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Conversion gain, transistors (dB)
     - 11.06
     - 11.05
     - 10.47
   * - Conversion gain, model (dB)
     - 10.66
     - 10.41
     - 10.64
   * - Difference (dB, at most 1)
     - 0.40
     - 0.63
     - 0.17
   * - Model LO less the transistors' at the trimmed point (MHz)
     - 0.4
     - -2.6
     - 1.0
   * - Desensitisation by -27 dBm at 6.5 GHz, transistors (dB)
     - 0.47
     - 0.38
     - 0.57
   * - Desensitisation by -27 dBm at 6.5 GHz, model (dB)
     - 0.70
     - 0.24
     - 0.50
   * - Difference (dB, at most 1)
     - 0.23
     - 0.14
     - 0.07
   * - Transconductor, current into the quad (mS)
     - 56.0
     - 55.2
     - 54.6
   * - Transconductor at 7.8 GHz (mS)
     - 59.7
     - 60.9
     - 55.7
   * - Transconductor at 8.8 GHz (mS)
     - 50.4
     - 48.3
     - 51.3
   * - IF nodes' pole (GHz)
     - 6.61
     - 6.40
     - 7.17
   * - Quad switching factor
     - 0.625
     - 0.626
     - 0.623
   * - Published switching factor from the overlap time
     - 0.622
     - 0.623
     - 0.619
   * - Split-pair load, weighted by the steering (ohm)
     - 133.2
     - 128.1
     - 138.4
   * - Split-pair load, published trapezoid (ohm)
     - 282.2
     - 410.1
     - 205.1
   * - Split-pair load, mean over the cycle (ohm)
     - 182.4
     - 193.2
     - 166.1
   * - Buffer gain into the IF load
     - 0.743
     - 0.757
     - 0.732
   * - IIP3 at the quad's input current (dBm)
     - -10.9
     - -10.2
     - -11.2
   * - IIP3 at the quad's output current (dBm)
     - -19.3
     - -20.7
     - -20.4
   * - IIP3 at the IF nodes (dBm)
     - -19.4
     - -20.8
     - -20.5
   * - IIP3 at the output (dBm)
     - -19.7
     - -20.8
     - -20.7
