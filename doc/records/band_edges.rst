Conversion gain of a -40 dBm tone at the band edges on the extracted core, with the LO trimmed 300 MHz below it (7.5 and 8.5 GHz). The drift is the LO's move between the halves of the 14 to 34 ns window, which the bench holds within 1 MHz. The figures come from ``signoff sim benches/records.toml conv_7g8 conv_8g8 --corner typical,slow,fast,ss_hot,ff_hot_low,ss_bcs,ff_wcs -j 2 --out build/edges`` at commit 76ab422.

==========  ========  =========  ==============  ======  =========
Corner      RF (GHz)  Gain (dB)  LO drift (MHz)  Code    Vtune (V)
==========  ========  =========  ==============  ======  =========
typical     7.8       10.62      0.051           3       0.5247
typical     8.8       failed     failed          failed  failed
slow        7.8       failed     failed          failed  failed
slow        8.8       8.80       -0.158          0       0.6527
fast        7.8       9.64       -0.317          3       0.4509
fast        8.8       9.54       -0.259          0       0.5427
ss_hot      7.8       8.69       -0.885          2       0.4344
ss_hot      8.8       8.66       -0.057          0       0.6387
ff_hot_low  7.8       9.24       -0.197          3       0.4503
ff_hot_low  8.8       9.11       0.159           1       0.7592
ss_bcs      7.8       11.66      -0.149          3       0.1767
ss_bcs      8.8       10.05      0.127           1       0.5741
ff_wcs      7.8       8.56       -0.241          1       0.3775
ff_wcs      8.8       7.83       0.437           0       0.7838
==========  ========  =========  ==============  ======  =========

- Failed: conv_8g8 at typical: conv: trim run at code 0, vtune 1.1000: steady_frequency: the LO moves by +1.354 MHz from 8.76554 GHz over 14.0 .. 18.0 ns to 8.76689 GHz over 18.0 .. 22.0 ns, more than 1 MHz
- Failed: conv_7g8 at slow: conv: trim run at code 2, vtune 1.1000: steady_frequency: the LO moves by -1.115 MHz from 7.77771 GHz over 14.0 .. 18.0 ns to 7.77659 GHz over 18.0 .. 22.0 ns, more than 1 MHz
