Two equal tones at 8.30 and 8.32 GHz on the Verilog-A model at typical, with the LO at 8.0 GHz. The IF and third-order powers are those into the 2 kohm load, and the tone power is the available power of each tone. Where the two tones together pass the peak of the model's cubic, beyond which it is flat, the third-order product no longer rises three times as fast as the tones, and the IIP3 there is no extrapolation. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit f4ecd6b, with model/gablo_corners.lib as committed at f4ecd6b.

==========  ========  =========  ==========
Tone (dBm)  IF (dBm)  IM3 (dBm)  IIP3 (dBm)
==========  ========  =========  ==========
-45         -48.695   -116.653   -11.021
-40         -43.717   -102.019   -10.849
-35         -38.785   -87.174    -10.805
-30         -33.996   -72.450    -10.773
-25         -29.643   -58.269    -10.687
-20         -26.455   -45.867    -10.294
-15         -25.100   -38.264    -8.418
==========  ========  =========  ==========
