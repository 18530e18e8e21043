Conversion gain and DSB noise figure of the Verilog-A model for a -40 dBm tone, with the LO 300 MHz below it at the bank code and vtune where the model's own tuning curve meets it. The model's noise is white and referred to its input, so its noise figure is the same at every RF. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit dd74731, with model/gablo_corners.lib as committed at 38fc785.

========  ==================  ===============  ===============  ================  =============  =============
RF (GHz)  Gain, typical (dB)  Gain, slow (dB)  Gain, fast (dB)  NF, typical (dB)  NF, slow (dB)  NF, fast (dB)
========  ==================  ===============  ===============  ================  =============  =============
7.8       10.724              10.408           10.660           4.788             4.455          5.346
7.9       10.725              10.408           10.662           4.788             4.455          5.346
8.0       10.725              10.407           10.664           4.788             4.455          5.346
8.1       10.726              10.407           10.666           4.788             4.455          5.346
8.2       10.726              10.406           10.668           4.788             4.455          5.346
8.3       10.726              10.405           10.669           4.788             4.455          5.346
8.4       10.726              10.403           10.670           4.788             4.455          5.346
8.5       10.726              10.402           10.672           4.788             4.455          5.346
8.6       10.725              10.400           10.671           4.788             4.455          5.346
8.7       10.724              10.397           10.671           4.788             4.455          5.346
8.8       10.722              10.395           10.671           4.788             4.455          5.346
========  ==================  ===============  ===============  ================  =============  =============
