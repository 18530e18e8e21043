Figures from CI at commit 243ba4f, extracted core, written by ``tclsh tools/rows.tcl -values /work/ci/build/signoff/gablo/spec/values.csv -run "CI at commit 243ba4f, extracted core"``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - Conversion gain at typical (main function)
     - at least 8 dB
     - 11.063
     - 
     - 
   * - Voltage conversion gain, RF port to loaded IF, RF 8.3 GHz, LO 8.0 GHz
     - at least 8 dB
     - 11.063
     - 11.045
     - 10.472
   * - LO distance from 8.0 GHz after trim by bank code and Vtune
     - at most 10 MHz
     - 0.329
     - 1.878
     - 0.118
   * - DSB noise figure, estimate from block .noise and the switching gain
     - at most 7.5 dB
     - 4.788
     - 4.455
     - 5.346
   * - Lowest LO frequency over bank codes, Vtune 0.1 to 1.1 V
     - at most 7.5 GHz
     - 7.173
     - 6.9738
     - 7.4041
   * - Highest LO frequency over bank codes, Vtune 0.1 to 1.1 V
     - at least 8.5 GHz
     - 8.8246
     - 8.5966
     - 9.0726
   * - Part of 7.5 to 8.5 GHz that no bank code reaches with Vtune 0.1 to 1.1 V
     - at most 0 MHz
     - 0.0
     - 0.0
     - 0.0
   * - Time from enable to 90% of final oscillation amplitude, worst bank code and Vtune
     - at most 15 ns
     - 6.772
     - 6.632
     - 6.965
   * - Least Vce of any npn from before enable to steady state
     - at least 0.3 V
     - 0.5157
     - 0.4441
     - 0.5983
   * - Greatest Vce of any npn from before enable to steady state
     - at most 1.4 V
     - 1.2281
     - 1.0933
     - 1.3638
   * - Differential S11 at 7.8 GHz
     - at most -8 dB
     - -17.88
     - -17.091
     - -15.549
   * - Differential S11 at 8.3 GHz
     - at most -8 dB
     - -17.412
     - -14.706
     - -18.987
   * - Differential S11 at 8.8 GHz
     - at most -8 dB
     - -14.366
     - -12.022
     - -17.916
   * - LO power at the RF port, worst of 10 mismatch samples, typical
     - at most -50 dBm
     - -68.41 (worst of 10)
     - 
     - 
   * - Supply power with the LO running, bias current included
     - at most 15 mW
     - 12.929
     - 
     - 
   * - Input third-order intercept, two tones near 8.3 GHz
     - at least -10 dBm (stretch)
     - -16.78
     - 
     - 
   * - Model conversion gain against the transistors, absolute difference
     - at most 1 dB
     - 0.332
     - 0.634
     - 0.203
