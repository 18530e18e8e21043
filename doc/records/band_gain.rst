Conversion gain and DSB noise figure of the Verilog-A model for a -40 dBm tone, with the LO 300 MHz below it at the bank code and vtune where the model's own tuning curve meets it. The model's noise is white and referred to its input, so its noise figure is the same at every RF. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit f4ecd6b, with model/gablo_corners.lib as committed at f4ecd6b.

========  ==================  ===============  ===============  ================  =============  =============
RF (GHz)  Gain, typical (dB)  Gain, slow (dB)  Gain, fast (dB)  NF, typical (dB)  NF, slow (dB)  NF, fast (dB)
========  ==================  ===============  ===============  ================  =============  =============
7.8       10.700              10.769           10.558           4.806             4.475          5.448
7.9       10.688              10.682           10.577           4.806             4.475          5.448
8.0       10.660              10.578           10.580           4.806             4.475          5.448
8.1       10.614              10.458           10.567           4.806             4.475          5.448
8.2       10.553              10.325           10.538           4.806             4.475          5.448
8.3       10.475              10.178           10.493           4.806             4.475          5.448
8.4       10.321              9.864            10.416           4.806             4.475          5.448
8.5       10.155              9.539            10.324           4.806             4.475          5.448
8.6       9.977               9.204            10.216           4.806             4.475          5.448
8.7       9.788               8.861            10.094           4.806             4.475          5.448
8.8       9.590               8.509            9.958            4.806             4.475          5.448
========  ==================  ===============  ===============  ================  =============  =============
