Conversion gain of a -40 dBm tone at the band edges on the extracted core, with the LO trimmed 300 MHz below it (7.5 and 8.5 GHz). The drift is the LO's move between the halves of the 14 to 34 ns window, which the bench holds within 1 MHz. The figures come from ``signoff sim benches/records.toml conv_7g8 conv_8g8 --corner typical,slow,fast,ss_hot,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/edges`` at commit fa4efa7.

==========  ========  =========  ==============  ======  =========
Corner      RF (GHz)  Gain (dB)  LO drift (MHz)  Code    Vtune (V)
==========  ========  =========  ==============  ======  =========
typical     7.8       10.94      -0.011          3       0.5179
typical     8.8       9.96       0.114           0       0.5385
slow        7.8       11.45      -0.348          2       0.3684
slow        8.8       8.83       -0.333          0       0.6350
fast        7.8       10.07      -0.287          3       0.4390
fast        8.8       9.77       -0.379          0       0.5289
ss_hot      7.8       failed     failed          failed  failed
ss_hot      8.8       8.77       -0.155          0       0.6254
ff_hot_low  7.8       9.64       -0.174          3       0.4398
ff_hot_low  8.8       9.31       0.059           1       0.7392
ss_bcs      7.8       11.81      -0.096          3       0.1560
ss_bcs      8.8       10.06      -0.013          1       0.5478
ff_wcs      7.8       9.01       -0.225          1       0.3772
ff_wcs      8.8       8.04       0.446           0       0.7671
==========  ========  =========  ==============  ======  =========

- Failed: conv_7g8 at ss_hot: conv: trim run at code 2, vtune 0.4366: steady_frequency: the LO moves by -1.069 MHz from 7.51357 GHz over 14.0 .. 18.0 ns to 7.51250 GHz over 18.0 .. 22.0 ns, more than 1 MHz
