Conversion gain of a -40 dBm tone at the band edges on the extracted core, with the LO trimmed 300 MHz below it (7.5 and 8.5 GHz). The drift is the LO's move between the halves of the 14 to 34 ns window, which the bench holds within 1 MHz. The figures come from ``signoff sim benches/records.toml conv_7g8 conv_8g8 --corner typical,slow,fast,ss_hot,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/edges`` at commit 05fc803.

==========  ========  =========  ==============  ======  =========
Corner      RF (GHz)  Gain (dB)  LO drift (MHz)  Code    Vtune (V)
==========  ========  =========  ==============  ======  =========
typical     7.8       11.21      -0.079          3       0.5086
typical     8.8       9.87       -0.053          0       0.5314
slow        7.8       11.76      -0.284          2       0.3559
slow        8.8       8.71       -0.586          0       0.6141
fast        7.8       10.29      -0.127          3       0.4167
fast        8.8       10.02      -0.152          0       0.5091
ss_hot      7.8       9.72       -0.779          2       0.4176
ss_hot      8.8       9.05       -0.166          0       0.6111
ff_hot_low  7.8       failed     failed          failed  failed
ff_hot_low  8.8       9.44       -0.258          1       0.7295
ss_bcs      7.8       11.98      0.050           3       0.1284
ss_bcs      8.8       failed     failed          failed  failed
ff_wcs      7.8       9.86       -0.124          1       0.3249
ff_wcs      8.8       failed     failed          failed  failed
==========  ========  =========  ==============  ======  =========

- Failed: conv_7g8 at ff_hot_low: no convergence after 8 runs: the best point (code 3, x = 0.4149846209174783) gives 7494875342.663045 against the target 7.5e9 (tolerance 3e6)
- Failed: conv_8g8 at ss_bcs: conv: trim run at code 1, vtune 0.6000: steady_frequency: the LO moves by -1.094 MHz from 8.56967 GHz over 14.0 .. 18.0 ns to 8.56857 GHz over 18.0 .. 22.0 ns, more than 1 MHz
- Failed: conv_8g8 at ff_wcs: conv: trim run at code 0, vtune 0.7588: steady_frequency: the LO moves by +1.117 MHz from 8.50022 GHz over 14.0 .. 18.0 ns to 8.50134 GHz over 18.0 .. 22.0 ns, more than 1 MHz
