LO frequency (GHz) of the Verilog-A model at each bank code and vtune, measured in a simulation of the model. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit dd74731, with model/gablo_corners.lib as committed at 38fc785.

====  =========  =======  =======  =======
Code  Vtune (V)  Typical  Slow     Fast
====  =========  =======  =======  =======
0     0.1        8.02957  7.88647  8.21328
0     0.2        8.06339  7.98112  8.23357
0     0.3        8.15742  8.10971  8.26079
0     0.4        8.29467  8.24904  8.34282
0     0.5        8.45111  8.37915  8.48477
0     0.6        8.60066  8.48465  8.66319
0     0.7        8.72027  8.55613  8.84031
0     0.8        8.79491  8.59149  8.97817
0     0.9        8.82264  8.59731  9.05287
0     1.0        8.81965  8.59025  9.06875
0     1.1        8.82525  8.59834  9.07257
1     0.1        7.70551  7.53779  7.90650
1     0.2        7.72895  7.60955  7.92649
1     0.3        7.81030  7.73584  7.94651
1     0.4        7.93584  7.87555  8.01715
1     0.5        8.08207  8.00045  8.14530
1     0.6        8.22188  8.09396  8.30869
1     0.7        8.33084  8.14994  8.47045
1     0.8        8.39333  8.17145  8.59367
1     0.9        8.40879  8.16954  8.65597
1     1.0        8.39791  8.16203  8.66403
1     1.1        8.40885  8.17224  8.66820
2     0.1        7.43664  7.25044  7.65074
2     0.2        7.45023  7.30441  7.67152
2     0.3        7.52336  7.42842  7.68346
2     0.4        7.64183  7.56647  7.74478
2     0.5        7.78110  7.68435  7.86500
2     0.6        7.91296  7.76574  8.02128
2     0.7        8.01231  7.80836  8.17481
2     0.8        8.06389  7.82008  8.28710
2     0.9        8.06902  7.81503  8.33634
2     1.0        8.05233  7.80977  8.33375
2     1.1        8.06854  7.81937  8.33991
3     0.1        7.17643  6.97659  7.40285
3     0.2        7.18367  7.01592  7.42261
3     0.3        7.24960  7.13630  7.43113
3     0.4        7.35945  7.27021  7.48529
3     0.5        7.48883  7.37942  7.59486
3     0.6        7.61019  7.44873  7.73837
3     0.7        7.69946  7.47963  7.87892
3     0.8        7.74257  7.48411  7.98007
3     0.9        7.74198  7.47832  8.02171
3     1.0        7.72331  7.47632  8.01587
3     1.1        7.74182  7.48383  8.02260
====  =========  =======  =======  =======
