Two equal tones at 8.30 and 8.32 GHz on the Verilog-A model at typical, with the LO at 8.0 GHz. The IF and third-order powers are those into the 2 kohm load, and the tone power is the available power of each tone. Where the two tones together pass the peak of the model's cubic, beyond which it is flat, the third-order product no longer rises three times as fast as the tones, and the IIP3 there is no extrapolation. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit bc82e44 with uncommitted changes, with model/gablo_corners.lib, modified since commit 7113669, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

==========  ========  =========  ==========
Tone (dBm)  IF (dBm)  IM3 (dBm)  IIP3 (dBm)
==========  ========  =========  ==========
-45         -48.554   -99.000    -19.777
-40         -43.693   -84.087    -19.803
-35         -39.133   -69.230    -19.951
-30         -35.423   -55.649    -19.887
-25         -32.116   -49.857    -16.130
-20         -28.849   -46.984    -10.932
-15         -27.074   -41.176    -7.949
==========  ========  =========  ==========
