Gain and LO of an 8.3 GHz tone against its available power at typical, on the extracted core and on the behavioural model. The LO is trimmed to 8.0 GHz with the RF off (code 1, vtune 0.4450 V) and the same point is kept at every level, so the LO shift is the tone's pull against the lowest level. A level fails where the pulled LO still moves by more than 1 MHz between the halves of the 14 to 34 ns window. The model's LO follows its tuning curve and is not pulled. The input 1 dB compression point is between -25 and -10 dBm, not interpolated across the failed levels on the extracted core and -29.2 dBm on the model. The figures come from ``signoff sim benches/records.toml level_m40 level_m35 level_m30 level_m25 level_m20 level_m15 level_m10 --corner typical -j 2 --out build/large_signal`` at commit c74a26b, and the model runs from model/gablo.va with model/gablo_corners.lib in ngspice.

===========  =========  ==============  ===============  ====================
Level (dBm)  Gain (dB)  LO shift (MHz)  Model gain (dB)  Model LO shift (MHz)
===========  =========  ==============  ===============  ====================
-40          11.06      0.00            10.73            0.00
-35          11.05      -0.55           10.57            0.00
-30          11.00      -0.07           10.05            0.00
-25          10.84      2.29            8.16             0.00
-20          failed     failed          3.90             0.00
-15          failed     failed          -0.91            0.00
-10          2.52       -5.71           -5.85            0.00
===========  =========  ==============  ===============  ====================

- Failed: extracted at -20 dBm: conv: steady_frequency: the LO moves by +1.008 MHz from 8.00924 GHz over 14.0 .. 24.0 ns to 8.01025 GHz over 24.0 .. 34.0 ns, more than 1 MHz
- Failed: extracted at -15 dBm: conv: steady_frequency: the LO moves by +2.764 MHz from 8.01724 GHz over 14.0 .. 24.0 ns to 8.02001 GHz over 24.0 .. 34.0 ns, more than 1 MHz
