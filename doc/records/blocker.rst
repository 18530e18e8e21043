Desensitisation (dB) of the 8.3 GHz, -40 dBm wanted tone by one blocker, on the Verilog-A model at typical with the LO at 8.0 GHz. It is the loss of gain against the 10.475 dB without a blocker. Note that the model's LO is not pulled by a blocker, unlike the circuit's, so only the model's compression desensitises it. The transconductor's cubic acts behind the input network, and the quad's on the IF nodes behind the pole at which its third-order products fall, so a blocker converted far from the IF hardly reaches the quad's cubic. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit f4ecd6b, with model/gablo_corners.lib as committed at f4ecd6b.

=============  =======  =======  =======  =======  =======  =======
Blocker (GHz)  -40 dBm  -35 dBm  -30 dBm  -27 dBm  -25 dBm  -20 dBm
=============  =======  =======  =======  =======  =======  =======
6.5            0.033    0.105    0.329    0.654    1.034    3.203
7.0            0.030    0.096    0.301    0.600    0.949    2.947
7.5            0.027    0.085    0.268    0.533    0.843    2.626
9.0            0.017    0.053    0.165    0.329    0.521    1.634
9.5            0.014    0.044    0.139    0.277    0.438    1.375
=============  =======  =======  =======  =======  =======  =======
