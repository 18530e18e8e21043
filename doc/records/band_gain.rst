Conversion gain and DSB noise figure of the Verilog-A model for a -40 dBm tone, with the LO 300 MHz below it at the bank code and vtune where the model's own tuning curve meets it. The model's noise is white and referred to its input, so its noise figure is the same at every RF. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit 4a89c52 with uncommitted changes, with model/gablo_corners.lib, untracked, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

========  ==================  ===============  ===============  ================  =============  =============
RF (GHz)  Gain, typical (dB)  Gain, slow (dB)  Gain, fast (dB)  NF, typical (dB)  NF, slow (dB)  NF, fast (dB)
========  ==================  ===============  ===============  ================  =============  =============
7.8       10.902              11.040           10.628           4.788             4.455          5.346
7.9       10.898              10.948           10.667           4.788             4.455          5.346
8.0       10.875              10.838           10.689           4.788             4.455          5.346
8.1       10.833              10.711           10.695           4.788             4.455          5.346
8.2       10.774              10.569           10.684           4.788             4.455          5.346
8.3       10.699              10.415           10.655           4.788             4.455          5.346
8.4       10.519              10.065           10.556           4.788             4.455          5.346
8.5       10.325              9.700            10.439           4.788             4.455          5.346
8.6       10.118              9.324            10.307           4.788             4.455          5.346
8.7       9.899               8.937            10.159           4.788             4.455          5.346
8.8       9.669               8.541            9.997            4.788             4.455          5.346
========  ==================  ===============  ===============  ================  =============  =============
