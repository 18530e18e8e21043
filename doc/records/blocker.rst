Desensitisation (dB) of the 8.3 GHz, -40 dBm wanted tone by one blocker, on the Verilog-A model at typical with the LO at 8.0 GHz. It is the loss of gain against the 10.699 dB without a blocker. Note that the model's LO is not pulled by a blocker, unlike the circuit's, so only the model's compression desensitises it. The transconductor's cubic acts behind the input network, and the quad's on the IF nodes behind the pole at which its third-order products fall, so a blocker converted far from the IF hardly reaches the quad's cubic. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit 4a89c52 with uncommitted changes, with model/gablo_corners.lib, untracked, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

=============  =======  =======  =======  =======  =======  =======
Blocker (GHz)  -40 dBm  -35 dBm  -30 dBm  -27 dBm  -25 dBm  -20 dBm
=============  =======  =======  =======  =======  =======  =======
6.5            0.058    0.184    0.579    1.153    1.823    5.789
7.0            0.078    0.248    0.781    1.548    2.433    7.057
7.5            0.135    0.427    1.354    2.701    4.156    7.875
9.0            0.044    0.138    0.436    0.866    1.367    4.194
9.5            0.025    0.080    0.252    0.502    0.794    2.499
=============  =======  =======  =======  =======  =======  =======
