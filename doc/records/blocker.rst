Desensitisation (dB) of the 8.3 GHz, -40 dBm wanted tone by one blocker, on the Verilog-A model at typical with the LO at 8.0 GHz. It is the loss of gain against the 10.700 dB without a blocker. Note that the model's LO is not pulled by a blocker, unlike the circuit's, so only the model's compression desensitises it. The transconductor's cubic acts behind the input network, and the quad's on the IF nodes behind the pole at which its third-order products fall, so a blocker converted far from the IF hardly reaches the quad's cubic. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit bc82e44 with uncommitted changes, with model/gablo_corners.lib, modified since commit 7113669, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

=============  =======  =======  =======  =======  =======  =======
Blocker (GHz)  -40 dBm  -35 dBm  -30 dBm  -27 dBm  -25 dBm  -20 dBm
=============  =======  =======  =======  =======  =======  =======
6.5            0.035    0.112    0.352    0.699    1.103    3.377
7.0            0.055    0.174    0.548    1.089    1.719    4.663
7.5            0.117    0.370    1.178    2.346    3.446    5.338
9.0            0.031    0.097    0.305    0.608    0.962    2.970
9.5            0.016    0.049    0.153    0.305    0.482    1.507
=============  =======  =======  =======  =======  =======  =======
