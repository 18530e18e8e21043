Desensitisation (dB) of the 8.3 GHz, -40 dBm wanted tone by one blocker, on the Verilog-A model at typical with the LO at 8.0 GHz. It is the loss of gain against the 10.726 dB without a blocker. Note that the model's LO is not pulled by a blocker, unlike the circuit's, so only the model's compression desensitises it. The model refers all of its compression, the quad's and the load's included, to the RF port, so a blocker far outside the band compresses it as much as one inside. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit dd74731, with model/gablo_corners.lib as committed at 38fc785.

=============  =======  =======  =======  =======  =======  =======
Blocker (GHz)  -40 dBm  -35 dBm  -30 dBm  -27 dBm  -25 dBm  -20 dBm
=============  =======  =======  =======  =======  =======  =======
6.5            0.230    0.749    2.629    6.037    8.813    14.330
7.0            0.188    0.608    2.089    4.784    7.701    13.415
7.5            0.160    0.517    1.751    3.934    6.711    12.688
9.0            0.160    0.516    1.750    3.931    6.707    12.685
9.5            0.180    0.584    2.000    4.563    7.469    13.238
=============  =======  =======  =======  =======  =======  =======
