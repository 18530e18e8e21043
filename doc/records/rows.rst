Figures from CI (.ci/run) on a clean clone at commit ae3fe25, extracted core, written by ``tclsh tools/rows.tcl -values /tmp/cirun/main/build/signoff/gablo/spec/values.csv -run "CI (.ci/run) on a clean clone at commit ae3fe25, extracted core"``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - Model desensitisation against the transistors', wanted -40 dBm at 8.3 GHz, blocker -27 dBm at 6.5 GHz, absolute difference
     - at most 1 dB
     - 0.067
     - 0.128
     - 0.437
   * - LO start-up margin, split pairs' negative conductance over every other loss at the tank, at the small-signal resonance with the bias on, least of bank codes 0 to 3 at vtune 0.1 and 1.1 V
     - at least 2 ratio
     - 1.601
     - 1.672
     - 1.499
   * - Conversion gain at typical (main function)
     - at least 8 dB
     - 10.674
     - 
     - 
   * - Voltage conversion gain, RF port to loaded IF, RF 8.3 GHz, LO 8.0 GHz
     - at least 8 dB
     - 10.674
     - 10.788
     - 9.643
   * - LO distance from 8.0 GHz after trim by bank code and Vtune
     - at most 10 MHz
     - 0.172
     - 0.244
     - 0.795
   * - DSB noise figure, estimate from block .noise and the switching gain
     - at most 7.5 dB
     - 4.839
     - 4.471
     - 5.577
   * - Lowest LO frequency over bank codes, Vtune 0.1 to 1.1 V
     - at most 7.5 GHz
     - 7.1581
     - 6.9649
     - 7.3817
   * - Highest LO frequency over bank codes, Vtune 0.1 to 1.1 V
     - at least 8.5 GHz
     - 8.7683
     - 8.5532
     - 8.9946
   * - Part of 7.5 to 8.5 GHz that no bank code reaches with Vtune 0.1 to 1.1 V
     - at most 0 MHz
     - 0.0
     - 0.0
     - 0.0
   * - Time from enable to 90% of final oscillation amplitude, worst bank code and Vtune
     - at most 15 ns
     - 7.021
     - 6.801
     - 7.309
   * - Least Vce of any npn from before enable to steady state
     - at least 0.3 V
     - 0.5215
     - 0.4506
     - 0.6028
   * - Greatest Vce of any npn from before enable to steady state
     - at most 1.4 V
     - 1.2222
     - 1.0887
     - 1.3561
   * - Differential S11 at 7.8 GHz
     - at most -8 dB
     - -18.405
     - -17.869
     - -15.678
   * - Differential S11 at 8.3 GHz
     - at most -8 dB
     - -17.926
     - -15.251
     - -19.711
   * - Differential S11 at 8.8 GHz
     - at most -8 dB
     - -14.809
     - -12.364
     - -18.752
   * - LO power at the RF port, worst of 10 mismatch samples, typical
     - at most -50 dBm
     - -69.46 (worst of 10)
     - 
     - 
   * - Supply power with the LO running, bias current included
     - at most 15 mW
     - 13.145
     - 
     - 
   * - Input third-order intercept, two tones near 8.3 GHz
     - at least -10 dBm (stretch)
     - -16.5
     - 
     - 
   * - Model conversion gain against the transistors, absolute difference
     - at most 1 dB
     - 0.304
     - 0.675
     - 0.805
