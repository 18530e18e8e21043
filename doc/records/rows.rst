Figures from .ci/run on a clean clone at commit ba983df, extracted core, written by ``tclsh tools/rows.tcl -values /work/ci1/build/signoff/gablo/spec/values.csv -run ".ci/run on a clean clone at commit ba983df, extracted core"``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - Model desensitisation against the transistors', wanted -40 dBm at 8.3 GHz, blocker -27 dBm at 6.5 GHz, absolute difference
     - at most 1 dB
     - 0.198
     - 0.527
     - 0.123
   * - Conversion gain at typical (main function)
     - at least 8 dB
     - 10.819
     - 
     - 
   * - Voltage conversion gain, RF port to loaded IF, RF 8.3 GHz, LO 8.0 GHz
     - at least 8 dB
     - 10.819
     - 10.844
     - 9.999
   * - LO distance from 8.0 GHz after trim by bank code and Vtune
     - at most 10 MHz
     - 3.25
     - 1.228
     - 2.303
   * - DSB noise figure, estimate from block .noise and the switching gain
     - at most 7.5 dB
     - 4.806
     - 4.475
     - 5.448
   * - Lowest LO frequency over bank codes, Vtune 0.1 to 1.1 V
     - at most 7.5 GHz
     - 7.1598
     - 6.9603
     - 7.3909
   * - Highest LO frequency over bank codes, Vtune 0.1 to 1.1 V
     - at least 8.5 GHz
     - 8.7975
     - 8.5686
     - 9.0382
   * - Part of 7.5 to 8.5 GHz that no bank code reaches with Vtune 0.1 to 1.1 V
     - at most 0 MHz
     - 0.0
     - 0.0
     - 0.0
   * - Time from enable to 90% of final oscillation amplitude, worst bank code and Vtune
     - at most 15 ns
     - 7.038
     - 6.826
     - 7.311
   * - Least Vce of any npn from before enable to steady state
     - at least 0.3 V
     - 0.5225
     - 0.4516
     - 0.6039
   * - Greatest Vce of any npn from before enable to steady state
     - at most 1.4 V
     - 1.2222
     - 1.0887
     - 1.3561
   * - Differential S11 at 7.8 GHz
     - at most -8 dB
     - -18.703
     - -17.695
     - -15.98
   * - Differential S11 at 8.3 GHz
     - at most -8 dB
     - -18.208
     - -15.075
     - -19.846
   * - Differential S11 at 8.8 GHz
     - at most -8 dB
     - -14.782
     - -12.291
     - -18.652
   * - LO power at the RF port, worst of 10 mismatch samples, typical
     - at most -50 dBm
     - -69.72 (worst of 10)
     - 
     - 
   * - Supply power with the LO running, bias current included
     - at most 15 mW
     - 13.156
     - 
     - 
   * - Input third-order intercept, two tones near 8.3 GHz
     - at least -10 dBm (stretch)
     - -17.1
     - 
     - 
   * - Model conversion gain against the transistors, absolute difference
     - at most 1 dB
     - 0.383
     - 0.718
     - 0.471
