Two equal tones at 8.30 and 8.32 GHz on the Verilog-A model at typical, with the LO at 8.0 GHz. The IF and third-order powers are those into the 2 kohm load, and the tone power is the available power of each tone. Where the two tones together pass the peak of the model's cubic, beyond which it is flat, the third-order product no longer rises three times as fast as the tones, and the IIP3 there is no extrapolation. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit 4a89c52 with uncommitted changes, with model/gablo_corners.lib, untracked, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

==========  ========  =========  ==========
Tone (dBm)  IF (dBm)  IM3 (dBm)  IIP3 (dBm)
==========  ========  =========  ==========
-45         -48.556   -99.396    -19.580
-40         -43.700   -84.538    -19.581
-35         -39.150   -69.845    -19.653
-30         -35.523   -56.029    -19.747
-25         -32.908   -48.991    -16.959
-20         -31.171   -44.889    -13.141
-15         -30.519   -41.855    -9.332
==========  ========  =========  ==========
