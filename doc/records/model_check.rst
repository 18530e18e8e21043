The model bench at each corner (CI at commit 243ba4f, extracted core, written by ``tclsh tools/model_check.tcl /work/ci/build/signoff/gablo "CI at commit 243ba4f, extracted core" doc/records``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Conversion gain, transistors (dB)
     - 11.06
     - 11.04
     - 10.47
   * - Conversion gain, model (dB)
     - 10.73
     - 10.41
     - 10.68
   * - Difference (dB, at most 1)
     - 0.33
     - 0.63
     - 0.20
   * - Model LO less the transistors' at the trimmed point (MHz)
     - 1.0
     - -0.3
     - 0.3
   * - Transconductor, current into the quad (mS)
     - 56.3
     - 55.4
     - 54.9
   * - Quad switching factor
     - 0.625
     - 0.626
     - 0.623
   * - Published switching factor from the overlap time
     - 0.622
     - 0.623
     - 0.619
   * - Split-pair load, weighted by the steering (ohm)
     - 132.7
     - 127.6
     - 138.0
   * - Split-pair load, published trapezoid (ohm)
     - 253.8
     - 328.4
     - 196.6
   * - Split-pair load, mean over the cycle (ohm)
     - 181.1
     - 191.2
     - 165.3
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
