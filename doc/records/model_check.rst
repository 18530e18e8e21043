The model bench at each corner (make model at commit f21f165, extracted core, written by ``tclsh tools/model_check.tcl build/model/check "make model at commit f21f165, extracted core" doc/records``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Conversion gain, transistors (dB)
     - 10.67
     - 10.79
     - 9.64
   * - Conversion gain, model (dB)
     - 10.37
     - 10.11
     - 10.45
   * - Difference (dB, at most 1)
     - 0.30
     - 0.68
     - 0.81
   * - Model LO less the transistors' at the trimmed point (MHz)
     - 1.1
     - -1.6
     - -1.3
   * - Desensitisation by -27 dBm at 6.5 GHz, transistors (dB)
     - 0.51
     - 0.38
     - 0.68
   * - Desensitisation by -27 dBm at 6.5 GHz, model (dB)
     - 0.57
     - 0.25
     - 0.24
   * - Difference (dB, at most 1)
     - 0.07
     - 0.13
     - 0.44
   * - Transconductor, current into the quad (mS)
     - 54.5
     - 53.5
     - 53.4
   * - Transconductor at 7.8 GHz (mS)
     - 58.0
     - 59.1
     - 54.6
   * - Transconductor at 8.8 GHz (mS)
     - 49.2
     - 47.0
     - 50.2
   * - IF nodes' pole (GHz)
     - 6.69
     - 6.49
     - 7.36
   * - Quad switching factor
     - 0.621
     - 0.623
     - 0.617
   * - Published switching factor from the overlap time
     - 0.617
     - 0.619
     - 0.611
   * - Split-pair load, weighted by the steering (ohm)
     - 133.2
     - 127.9
     - 138.0
   * - Split-pair load, published trapezoid (ohm)
     - 238.1
     - 320.3
     - 186.5
   * - Split-pair load, mean over the cycle (ohm)
     - 172.9
     - 181.9
     - 159.4
   * - Buffer gain into the IF load
     - 0.744
     - 0.758
     - 0.734
   * - IIP3 at the quad's input current (dBm)
     - -11.1
     - -10.4
     - -11.5
   * - IIP3 at the quad's output current (dBm)
     - -20.2
     - -20.5
     - -20.4
   * - IIP3 at the IF nodes (dBm)
     - -20.3
     - -20.4
     - -20.5
   * - IIP3 at the output (dBm)
     - -20.6
     - -20.6
     - -20.5
