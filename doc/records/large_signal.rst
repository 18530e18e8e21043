Gain and LO of an 8.3 GHz tone against its available power at typical, on the extracted core and on the behavioural model. The LO is trimmed to 8.0 GHz with the RF off (code 1, vtune 0.4560 V) and the same point is kept at every level, so the LO shift is the tone's pull against the lowest level. A level fails where the pulled LO still moves by more than 1 MHz between the halves of the 14 to 34 ns window. The model's LO follows its tuning curve and is not pulled. The input 1 dB compression point is between -20 and -10 dBm, not interpolated across the failed levels on the extracted core and -20.1 dBm on the model. The figures come from ``signoff sim benches/records.toml level_m40 level_m35 level_m30 level_m25 level_m20 level_m15 level_m10 --corner typical -j 2 --out build/large_signal`` at commit f4ecd6b, and the model runs from model/gablo.va with model/gablo_corners.lib in ngspice.

===========  =========  ==============  ===============  ====================
Level (dBm)  Gain (dB)  LO shift (MHz)  Model gain (dB)  Model LO shift (MHz)
===========  =========  ==============  ===============  ====================
-40          10.82      0.00            10.47            0.00
-35          10.80      -0.37           10.45            -0.00
-30          10.76      0.19            10.38            -0.00
-25          10.60      2.58            10.16            -0.00
-20          10.09      10.04           9.46             -0.00
-15          failed     failed          7.49             0.00
-10          3.09       4.11            3.41             0.00
===========  =========  ==============  ===============  ====================

- Failed: extracted at -15 dBm: conv: steady_frequency: the LO moves by +3.150 MHz from 8.01611 GHz over 14.0 .. 24.0 ns to 8.01925 GHz over 24.0 .. 34.0 ns, more than 1 MHz
