Conversion gain and DSB noise figure of the Verilog-A model for a -40 dBm tone, with the LO 300 MHz below it at the bank code and vtune where the model's own tuning curve meets it. The model's noise is white and referred to its input, so its noise figure is the same at every RF. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit bc82e44 with uncommitted changes, with model/gablo_corners.lib, modified since commit 7113669, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

========  ==================  ===============  ===============  ================  =============  =============
RF (GHz)  Gain, typical (dB)  Gain, slow (dB)  Gain, fast (dB)  NF, typical (dB)  NF, slow (dB)  NF, fast (dB)
========  ==================  ===============  ===============  ================  =============  =============
7.8       10.904              11.098           10.637           4.788             4.455          5.346
7.9       10.900              11.005           10.676           4.788             4.455          5.346
8.0       10.877              10.893           10.698           4.788             4.455          5.346
8.1       10.835              10.765           10.704           4.788             4.455          5.346
8.2       10.776              10.622           10.692           4.788             4.455          5.346
8.3       10.700              10.466           10.663           4.788             4.455          5.346
8.4       10.520              10.113           10.564           4.788             4.455          5.346
8.5       10.326              9.746            10.447           4.788             4.455          5.346
8.6       10.119              9.366            10.315           4.788             4.455          5.346
8.7       9.900               8.977            10.166           4.788             4.455          5.346
8.8       9.670               8.579            10.004           4.788             4.455          5.346
========  ==================  ===============  ===============  ================  =============  =============
