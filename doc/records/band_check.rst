The Verilog-A model beside the extracted core at the points of the extracted runs, with the error as the model's figure less the extracted one, in the row's unit (MHz for the tuning rows). The extracted runs come from ``signoff sim benches/records.toml`` at commit f4ecd6b on the extracted core. Their blocker runs trim the LO with the RF off, so their LO shows the blocker's pull, and their desensitisation is taken against the conv bench's gain at typical. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit f4ecd6b, with model/gablo_corners.lib as committed at f4ecd6b.

=======  =======  ==========================  =======  =========  ======  ====
Sweep    Corner   Point                       Model    Extracted  Error   Unit
=======  =======  ==========================  =======  =========  ======  ====
gain     typical  rf 7.8 GHz                  10.700   10.936     -0.236  dB
gain     slow     rf 7.8 GHz                  10.769   11.451     -0.682  dB
gain     fast     rf 7.8 GHz                  10.558   10.058     +0.500  dB
gain     typical  rf 8.3 GHz                  10.475   10.819     -0.344  dB
gain     typical  rf 8.8 GHz                  9.590    9.957      -0.367  dB
gain     slow     rf 8.8 GHz                  8.509    8.838      -0.329  dB
gain     fast     rf 8.8 GHz                  9.958    9.767      +0.191  dB
nf       typical  rf 7.8 GHz                  4.806    4.746      +0.060  dB
nf       slow     rf 7.8 GHz                  4.475    4.328      +0.147  dB
nf       fast     rf 7.8 GHz                  5.448    5.335      +0.113  dB
nf       typical  rf 8.3 GHz                  4.806    4.806      +0.000  dB
nf       typical  rf 8.8 GHz                  4.806    5.059      -0.253  dB
nf       slow     rf 8.8 GHz                  4.475    5.084      -0.609  dB
nf       fast     rf 8.8 GHz                  5.448    5.559      -0.111  dB
iip3     typical  pin -35 dBm                 -10.805  -15.420    +4.615  dBm
iip3     typical  pin -30 dBm                 -10.773  -17.100    +6.327  dBm
iip3     typical  pin -25 dBm                 -10.687  -17.100    +6.413  dBm
blocker  typical  blocker 6.5 GHz at -27 dBm  9.821    10.367     -0.546  dB
desense  typical  blocker 6.5 GHz at -27 dBm  0.654    0.452      +0.202  dB
blocker  typical  blocker 7.0 GHz at -30 dBm  10.174   10.645     -0.471  dB
desense  typical  blocker 7.0 GHz at -30 dBm  0.301    0.174      +0.127  dB
blocker  typical  blocker 9.5 GHz at -30 dBm  10.336   10.688     -0.352  dB
desense  typical  blocker 9.5 GHz at -30 dBm  0.139    0.131      +0.008  dB
tuning   typical  code 0 vtune 0.10 V         8006.23  8006.23    -0.00   MHz
tuning   typical  code 0 vtune 0.20 V         8039.89  8039.89    +0.00   MHz
tuning   typical  code 0 vtune 0.30 V         8122.12  8122.12    +0.00   MHz
tuning   typical  code 0 vtune 0.40 V         8267.16  8267.16    +0.00   MHz
tuning   typical  code 0 vtune 0.50 V         8436.96  8436.96    -0.00   MHz
tuning   typical  code 0 vtune 0.60 V         8591.35  8591.35    -0.00   MHz
tuning   typical  code 0 vtune 0.70 V         8714.53  8714.53    +0.00   MHz
tuning   typical  code 0 vtune 0.80 V         8779.58  8779.58    -0.00   MHz
tuning   typical  code 0 vtune 0.90 V         8791.92  8791.92    +0.00   MHz
tuning   typical  code 0 vtune 1.00 V         8794.75  8794.75    +0.00   MHz
tuning   typical  code 0 vtune 1.10 V         8797.32  8797.32    -0.00   MHz
tuning   typical  code 1 vtune 0.10 V         7685.25  7685.26    -0.01   MHz
tuning   typical  code 1 vtune 0.20 V         7713.59  7713.59    +0.00   MHz
tuning   typical  code 1 vtune 0.30 V         7782.77  7782.77    +0.00   MHz
tuning   typical  code 1 vtune 0.40 V         7911.32  7911.32    +0.00   MHz
tuning   typical  code 1 vtune 0.50 V         8066.87  8066.87    +0.00   MHz
tuning   typical  code 1 vtune 0.60 V         8210.40  8210.40    -0.00   MHz
tuning   typical  code 1 vtune 0.70 V         8320.56  8320.56    -0.00   MHz
tuning   typical  code 1 vtune 0.80 V         8369.63  8369.63    +0.00   MHz
tuning   typical  code 1 vtune 0.90 V         8377.04  8377.04    -0.00   MHz
tuning   typical  code 1 vtune 1.00 V         8379.40  8379.40    +0.00   MHz
tuning   typical  code 1 vtune 1.10 V         8381.63  8381.63    -0.00   MHz
tuning   typical  code 2 vtune 0.10 V         7415.19  7415.19    +0.00   MHz
tuning   typical  code 2 vtune 0.20 V         7438.80  7438.80    -0.00   MHz
tuning   typical  code 2 vtune 0.30 V         7495.32  7495.32    -0.00   MHz
tuning   typical  code 2 vtune 0.40 V         7613.59  7613.59    +0.00   MHz
tuning   typical  code 2 vtune 0.50 V         7765.61  7765.61    +0.00   MHz
tuning   typical  code 2 vtune 0.60 V         7905.61  7905.61    +0.00   MHz
tuning   typical  code 2 vtune 0.70 V         8002.08  8002.08    +0.00   MHz
tuning   typical  code 2 vtune 0.80 V         8032.23  8032.23    -0.00   MHz
tuning   typical  code 2 vtune 0.90 V         8035.98  8035.98    +0.00   MHz
tuning   typical  code 2 vtune 1.00 V         8037.95  8037.95    +0.00   MHz
tuning   typical  code 2 vtune 1.10 V         8039.94  8039.94    +0.00   MHz
tuning   typical  code 3 vtune 0.10 V         7159.87  7159.87    +0.00   MHz
tuning   typical  code 3 vtune 0.20 V         7180.49  7180.49    -0.00   MHz
tuning   typical  code 3 vtune 0.30 V         7229.19  7229.19    -0.00   MHz
tuning   typical  code 3 vtune 0.40 V         7335.00  7335.00    -0.00   MHz
tuning   typical  code 3 vtune 0.50 V         7475.11  7475.11    +0.00   MHz
tuning   typical  code 3 vtune 0.60 V         7604.64  7604.64    +0.00   MHz
tuning   typical  code 3 vtune 0.70 V         7689.36  7689.36    +0.00   MHz
tuning   typical  code 3 vtune 0.80 V         7711.65  7711.65    +0.00   MHz
tuning   typical  code 3 vtune 0.90 V         7714.32  7714.32    +0.00   MHz
tuning   typical  code 3 vtune 1.00 V         7716.03  7716.03    +0.00   MHz
tuning   typical  code 3 vtune 1.10 V         7717.77  7717.77    -0.00   MHz
tuning   slow     code 0 vtune 0.10 V         7861.55  7861.55    +0.00   MHz
tuning   slow     code 0 vtune 0.20 V         7953.64  7953.64    +0.00   MHz
tuning   slow     code 0 vtune 0.30 V         8086.33  8086.33    -0.00   MHz
tuning   slow     code 0 vtune 0.40 V         8230.05  8230.05    -0.00   MHz
tuning   slow     code 0 vtune 0.50 V         8360.80  8360.80    +0.00   MHz
tuning   slow     code 0 vtune 0.60 V         8470.49  8470.49    -0.00   MHz
tuning   slow     code 0 vtune 0.70 V         8542.00  8542.00    -0.00   MHz
tuning   slow     code 0 vtune 0.80 V         8561.64  8561.64    -0.00   MHz
tuning   slow     code 0 vtune 0.90 V         8564.47  8564.47    +0.00   MHz
tuning   slow     code 0 vtune 1.00 V         8566.68  8566.68    -0.00   MHz
tuning   slow     code 0 vtune 1.10 V         8568.97  8568.97    -0.00   MHz
tuning   slow     code 1 vtune 0.10 V         7516.69  7516.69    -0.00   MHz
tuning   slow     code 1 vtune 0.20 V         7591.67  7591.67    -0.00   MHz
tuning   slow     code 1 vtune 0.30 V         7713.66  7713.66    -0.00   MHz
tuning   slow     code 1 vtune 0.40 V         7854.64  7854.64    -0.01   MHz
tuning   slow     code 1 vtune 0.50 V         7982.68  7982.68    -0.00   MHz
tuning   slow     code 1 vtune 0.60 V         8083.73  8083.73    -0.00   MHz
tuning   slow     code 1 vtune 0.70 V         8132.63  8132.63    +0.00   MHz
tuning   slow     code 1 vtune 0.80 V         8139.68  8139.68    +0.00   MHz
tuning   slow     code 1 vtune 0.90 V         8141.64  8141.64    +0.00   MHz
tuning   slow     code 1 vtune 1.00 V         8143.57  8143.57    +0.01   MHz
tuning   slow     code 1 vtune 1.10 V         8145.54  8145.54    -0.00   MHz
tuning   slow     code 2 vtune 0.10 V         7230.39  7230.39    +0.00   MHz
tuning   slow     code 2 vtune 0.20 V         7291.35  7291.35    +0.00   MHz
tuning   slow     code 2 vtune 0.30 V         7405.49  7405.49    +0.00   MHz
tuning   slow     code 2 vtune 0.40 V         7544.40  7544.40    +0.00   MHz
tuning   slow     code 2 vtune 0.50 V         7670.48  7670.49    -0.01   MHz
tuning   slow     code 2 vtune 0.60 V         7758.93  7758.93    +0.00   MHz
tuning   slow     code 2 vtune 0.70 V         7786.23  7786.23    +0.00   MHz
tuning   slow     code 2 vtune 0.80 V         7789.03  7789.03    +0.00   MHz
tuning   slow     code 2 vtune 0.90 V         7790.67  7790.67    +0.00   MHz
tuning   slow     code 2 vtune 1.00 V         7792.37  7792.37    -0.00   MHz
tuning   slow     code 2 vtune 1.10 V         7794.12  7794.12    +0.00   MHz
tuning   slow     code 3 vtune 0.10 V         6960.37  6960.37    +0.00   MHz
tuning   slow     code 3 vtune 0.20 V         7009.85  7009.85    +0.01   MHz
tuning   slow     code 3 vtune 0.30 V         7115.17  7115.17    -0.00   MHz
tuning   slow     code 3 vtune 0.40 V         7249.13  7249.13    -0.00   MHz
tuning   slow     code 3 vtune 0.50 V         7369.77  7369.77    -0.00   MHz
tuning   slow     code 3 vtune 0.60 V         7442.87  7442.87    +0.00   MHz
tuning   slow     code 3 vtune 0.70 V         7456.98  7456.99    -0.01   MHz
tuning   slow     code 3 vtune 0.80 V         7458.68  7458.68    +0.00   MHz
tuning   slow     code 3 vtune 0.90 V         7460.06  7460.06    -0.00   MHz
tuning   slow     code 3 vtune 1.00 V         7461.54  7461.54    +0.00   MHz
tuning   slow     code 3 vtune 1.10 V         7463.13  7463.13    +0.00   MHz
tuning   fast     code 0 vtune 0.10 V         8184.83  8184.83    +0.00   MHz
tuning   fast     code 0 vtune 0.20 V         8202.64  8202.64    -0.00   MHz
tuning   fast     code 0 vtune 0.30 V         8233.01  8233.01    +0.00   MHz
tuning   fast     code 0 vtune 0.40 V         8299.39  8299.39    -0.00   MHz
tuning   fast     code 0 vtune 0.50 V         8446.11  8446.10    +0.00   MHz
tuning   fast     code 0 vtune 0.60 V         8645.25  8645.25    -0.00   MHz
tuning   fast     code 0 vtune 0.70 V         8833.18  8833.18    +0.00   MHz
tuning   fast     code 0 vtune 0.80 V         8971.48  8971.48    -0.00   MHz
tuning   fast     code 0 vtune 0.90 V         9026.47  9026.47    +0.00   MHz
tuning   fast     code 0 vtune 1.00 V         9034.84  9034.84    +0.00   MHz
tuning   fast     code 0 vtune 1.10 V         9037.97  9037.97    -0.00   MHz
tuning   fast     code 1 vtune 0.10 V         7887.14  7887.14    +0.00   MHz
tuning   fast     code 1 vtune 0.20 V         7903.00  7902.99    +0.01   MHz
tuning   fast     code 1 vtune 0.30 V         7930.00  7930.00    +0.00   MHz
tuning   fast     code 1 vtune 0.40 V         7989.25  7989.25    -0.00   MHz
tuning   fast     code 1 vtune 0.50 V         8118.06  8118.06    -0.00   MHz
tuning   fast     code 1 vtune 0.60 V         8291.63  8291.63    -0.00   MHz
tuning   fast     code 1 vtune 0.70 V         8457.90  8457.90    +0.00   MHz
tuning   fast     code 1 vtune 0.80 V         8580.49  8580.49    -0.00   MHz
tuning   fast     code 1 vtune 0.90 V         8629.74  8629.74    -0.00   MHz
tuning   fast     code 1 vtune 1.00 V         8637.33  8637.33    -0.00   MHz
tuning   fast     code 1 vtune 1.10 V         8640.12  8640.12    +0.00   MHz
tuning   fast     code 2 vtune 0.10 V         7629.95  7629.95    -0.00   MHz
tuning   fast     code 2 vtune 0.20 V         7644.03  7644.03    -0.01   MHz
tuning   fast     code 2 vtune 0.30 V         7667.52  7667.52    -0.00   MHz
tuning   fast     code 2 vtune 0.40 V         7717.39  7717.39    +0.00   MHz
tuning   fast     code 2 vtune 0.50 V         7832.78  7832.78    +0.00   MHz
tuning   fast     code 2 vtune 0.60 V         8001.09  8001.09    +0.00   MHz
tuning   fast     code 2 vtune 0.70 V         8162.01  8162.02    -0.01   MHz
tuning   fast     code 2 vtune 0.80 V         8269.54  8269.54    -0.00   MHz
tuning   fast     code 2 vtune 0.90 V         8301.83  8301.83    +0.00   MHz
tuning   fast     code 2 vtune 1.00 V         8306.48  8306.48    -0.00   MHz
tuning   fast     code 2 vtune 1.10 V         8308.85  8308.85    -0.00   MHz
tuning   fast     code 3 vtune 0.10 V         7390.92  7390.92    +0.00   MHz
tuning   fast     code 3 vtune 0.20 V         7403.65  7403.65    +0.00   MHz
tuning   fast     code 3 vtune 0.30 V         7424.93  7424.93    +0.00   MHz
tuning   fast     code 3 vtune 0.40 V         7470.30  7470.30    +0.00   MHz
tuning   fast     code 3 vtune 0.50 V         7573.35  7573.35    -0.00   MHz
tuning   fast     code 3 vtune 0.60 V         7722.04  7722.04    +0.00   MHz
tuning   fast     code 3 vtune 0.70 V         7865.51  7865.51    -0.00   MHz
tuning   fast     code 3 vtune 0.80 V         7963.37  7963.37    -0.00   MHz
tuning   fast     code 3 vtune 0.90 V         7994.16  7994.16    +0.00   MHz
tuning   fast     code 3 vtune 1.00 V         7998.49  7998.49    +0.00   MHz
tuning   fast     code 3 vtune 1.10 V         8000.60  8000.60    -0.00   MHz
=======  =======  ==========================  =======  =========  ======  ====
