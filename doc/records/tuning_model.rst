LO frequency (GHz) of the Verilog-A model at each bank code and vtune, measured in a simulation of the model. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit bc82e44 with uncommitted changes, with model/gablo_corners.lib, modified since commit 7113669, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

====  =========  =======  =======  =======
Code  Vtune (V)  Typical  Slow     Fast
====  =========  =======  =======  =======
0     0.1        8.02896  7.88637  8.21354
0     0.2        8.06587  7.98094  8.23187
0     0.3        8.15412  8.11086  8.26501
0     0.4        8.29515  8.24926  8.33861
0     0.5        8.45372  8.37584  8.48462
0     0.6        8.59835  8.48469  8.66662
0     0.7        8.72009  8.56210  8.83857
0     0.8        8.79789  8.58897  8.97752
0     0.9        8.81859  8.59263  9.05343
0     1.0        8.82210  8.59486  9.06882
0     1.1        8.82470  8.59715  9.07250
1     0.1        7.70400  7.53636  7.90717
1     0.2        7.73395  7.61369  7.92337
1     0.3        7.80651  7.73435  7.95160
1     0.4        7.93354  7.87226  8.01467
1     0.5        8.08375  7.99813  8.14366
1     0.6        8.22276  8.09970  8.31033
1     0.7        8.33414  8.15465  8.47025
1     0.8        8.39171  8.16427  8.59464
1     0.9        8.40225  8.16636  8.65434
1     1.0        8.40470  8.16828  8.66488
1     1.1        8.40697  8.17029  8.66805
2     0.1        7.43394  7.24814  7.65191
2     0.2        7.45869  7.31163  7.66634
2     0.3        7.51852  7.42460  7.69073
2     0.4        7.63575  7.56053  7.74364
2     0.5        7.78233  7.68435  7.86038
2     0.6        7.91852  7.77559  8.02195
2     0.7        8.01838  7.80865  8.17736
2     0.8        8.05633  7.81219  8.28937
2     0.9        8.06121  7.81384  8.33082
2     1.0        8.06325  7.81557  8.33687
2     1.1        8.06527  7.81735  8.33932
3     0.1        7.17303  6.97381  7.40413
3     0.2        7.19414  7.02509  7.41703
3     0.3        7.24434  7.13036  7.43864
3     0.4        7.35073  7.26283  7.48493
3     0.5        7.48996  7.38291  7.58924
3     0.6        7.61915  7.45932  7.73852
3     0.7        7.70640  7.47573  7.88269
3     0.8        7.73129  7.47758  7.98242
3     0.9        7.73432  7.47903  8.01510
3     1.0        7.73608  7.48056  8.01970
3     1.1        7.73788  7.48214  8.02186
====  =========  =======  =======  =======
