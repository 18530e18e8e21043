LO frequency (GHz) of the Verilog-A model at each bank code and vtune, measured in a simulation of the model. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit f4ecd6b, with model/gablo_corners.lib as committed at f4ecd6b.

====  =========  =======  =======  =======
Code  Vtune (V)  Typical  Slow     Fast
====  =========  =======  =======  =======
0     0.1        8.00623  7.86155  8.18483
0     0.2        8.03989  7.95364  8.20264
0     0.3        8.12212  8.08633  8.23301
0     0.4        8.26716  8.23005  8.29939
0     0.5        8.43696  8.36080  8.44611
0     0.6        8.59135  8.47049  8.64525
0     0.7        8.71453  8.54200  8.83318
0     0.8        8.77958  8.56164  8.97148
0     0.9        8.79192  8.56447  9.02647
0     1.0        8.79475  8.56668  9.03484
0     1.1        8.79732  8.56897  9.03797
1     0.1        7.68525  7.51669  7.88714
1     0.2        7.71359  7.59167  7.90300
1     0.3        7.78277  7.71366  7.93000
1     0.4        7.91132  7.85464  7.98925
1     0.5        8.06687  7.98268  8.11806
1     0.6        8.21040  8.08373  8.29163
1     0.7        8.32056  8.13263  8.45790
1     0.8        8.36963  8.13968  8.58049
1     0.9        8.37704  8.14164  8.62974
1     1.0        8.37940  8.14357  8.63733
1     1.1        8.38163  8.14554  8.64012
2     0.1        7.41519  7.23039  7.62995
2     0.2        7.43880  7.29135  7.64403
2     0.3        7.49532  7.40549  7.66752
2     0.4        7.61359  7.54440  7.71739
2     0.5        7.76561  7.67048  7.83278
2     0.6        7.90561  7.75893  8.00109
2     0.7        8.00208  7.78623  8.16201
2     0.8        8.03223  7.78903  8.26954
2     0.9        8.03598  7.79067  8.30183
2     1.0        8.03795  7.79237  8.30648
2     1.1        8.03994  7.79412  8.30885
3     0.1        7.15987  6.96037  7.39092
3     0.2        7.18049  7.00985  7.40365
3     0.3        7.22919  7.11517  7.42493
3     0.4        7.33500  7.24913  7.47030
3     0.5        7.47511  7.36977  7.57335
3     0.6        7.60464  7.44287  7.72204
3     0.7        7.68936  7.45698  7.86551
3     0.8        7.71165  7.45868  7.96337
3     0.9        7.71432  7.46006  7.99416
3     1.0        7.71603  7.46154  7.99849
3     1.1        7.71777  7.46313  8.00060
====  =========  =======  =======  =======
