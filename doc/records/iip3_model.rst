Two equal tones at 8.30 and 8.32 GHz on the Verilog-A model at typical, with the LO at 8.0 GHz. The IF and third-order powers are those into the 2 kohm load, and the tone power is the available power of each tone. Where the two tones together pass the peak of the model's cubic, beyond which it is flat, the third-order product no longer rises three times as fast as the tones, and the IIP3 there is no extrapolation. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit dd74731, with model/gablo_corners.lib as committed at 38fc785.

==========  ========  =========  ==========
Tone (dBm)  IF (dBm)  IM3 (dBm)  IIP3 (dBm)
==========  ========  =========  ==========
-45         -48.585   -100.156   -19.214
-40         -43.735   -85.156    -19.289
-35         -39.227   -70.156    -19.535
-30         -35.970   -55.365    -20.303
-25         -34.744   -47.698    -18.523
-20         -34.311   -45.123    -14.594
-15         -34.153   -44.177    -9.988
==========  ========  =========  ==========
