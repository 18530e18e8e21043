The Verilog-A model beside the extracted core at the points of the extracted runs, with the error as the model's figure less the extracted one, in the row's unit (MHz for the tuning rows). The extracted runs come from ``signoff sim benches/records.toml`` at commit da0cb14 with uncommitted changes on the extracted core. Their blocker runs trim the LO with the RF off, so their LO shows the blocker's pull, and their desensitisation is taken against the conv bench's gain at typical. The figures come from ``make band (tclsh tools/band.tcl -checks reuse)`` at commit bc82e44 with uncommitted changes, with model/gablo_corners.lib, modified since commit 7113669, whose first line reads 'Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit'.

=======  =======  ==========================  =======  =========  ======  ====
Sweep    Corner   Point                       Model    Extracted  Error   Unit
=======  =======  ==========================  =======  =========  ======  ====
gain     typical  rf 7.8 GHz                  10.904   11.206     -0.302  dB
gain     slow     rf 7.8 GHz                  11.098   11.757     -0.659  dB
gain     fast     rf 7.8 GHz                  10.637   10.296     +0.341  dB
gain     typical  rf 8.3 GHz                  10.700   11.063     -0.363  dB
gain     typical  rf 8.8 GHz                  9.670    9.872      -0.202  dB
gain     slow     rf 8.8 GHz                  8.579    8.705      -0.126  dB
gain     fast     rf 8.8 GHz                  10.004   10.026     -0.022  dB
nf       typical  rf 7.8 GHz                  4.788    4.698      +0.090  dB
nf       slow     rf 7.8 GHz                  4.455    4.273      +0.182  dB
nf       fast     rf 7.8 GHz                  5.346    5.297      +0.049  dB
nf       typical  rf 8.3 GHz                  4.788    4.788      +0.000  dB
nf       typical  rf 8.8 GHz                  4.788    5.166      -0.378  dB
nf       slow     rf 8.8 GHz                  4.455    5.192      -0.737  dB
nf       fast     rf 8.8 GHz                  5.346    5.551      -0.205  dB
iip3     typical  pin -35 dBm                 -19.951  -10.210    -9.741  dBm
iip3     typical  pin -30 dBm                 -19.887  -16.780    -3.107  dBm
iip3     typical  pin -25 dBm                 -16.130  -17.000    +0.870  dBm
blocker  typical  blocker 6.5 GHz at -27 dBm  10.001   10.595     -0.594  dB
desense  typical  blocker 6.5 GHz at -27 dBm  0.699    0.468      +0.231  dB
blocker  typical  blocker 7.0 GHz at -30 dBm  10.153   10.878     -0.725  dB
desense  typical  blocker 7.0 GHz at -30 dBm  0.548    0.185      +0.363  dB
blocker  typical  blocker 9.5 GHz at -30 dBm  10.547   10.932     -0.385  dB
desense  typical  blocker 9.5 GHz at -30 dBm  0.153    0.131      +0.022  dB
tuning   typical  code 0 vtune 0.10 V         8028.96  8028.96    -0.00   MHz
tuning   typical  code 0 vtune 0.20 V         8065.87  8065.87    -0.00   MHz
tuning   typical  code 0 vtune 0.30 V         8154.12  8154.12    -0.00   MHz
tuning   typical  code 0 vtune 0.40 V         8295.15  8295.15    -0.00   MHz
tuning   typical  code 0 vtune 0.50 V         8453.72  8453.72    +0.00   MHz
tuning   typical  code 0 vtune 0.60 V         8598.35  8598.35    +0.00   MHz
tuning   typical  code 0 vtune 0.70 V         8720.09  8720.09    -0.00   MHz
tuning   typical  code 0 vtune 0.80 V         8797.89  8797.89    +0.00   MHz
tuning   typical  code 0 vtune 0.90 V         8818.59  8818.59    +0.00   MHz
tuning   typical  code 0 vtune 1.00 V         8822.10  8822.09    +0.01   MHz
tuning   typical  code 0 vtune 1.10 V         8824.70  8824.70    +0.00   MHz
tuning   typical  code 1 vtune 0.10 V         7704.00  7704.00    -0.00   MHz
tuning   typical  code 1 vtune 0.20 V         7733.95  7733.95    +0.00   MHz
tuning   typical  code 1 vtune 0.30 V         7806.51  7806.51    +0.00   MHz
tuning   typical  code 1 vtune 0.40 V         7933.54  7933.55    -0.01   MHz
tuning   typical  code 1 vtune 0.50 V         8083.75  8083.75    -0.00   MHz
tuning   typical  code 1 vtune 0.60 V         8222.76  8222.76    -0.00   MHz
tuning   typical  code 1 vtune 0.70 V         8334.14  8334.14    +0.00   MHz
tuning   typical  code 1 vtune 0.80 V         8391.71  8391.71    -0.00   MHz
tuning   typical  code 1 vtune 0.90 V         8402.25  8402.25    +0.00   MHz
tuning   typical  code 1 vtune 1.00 V         8404.70  8404.70    +0.00   MHz
tuning   typical  code 1 vtune 1.10 V         8406.97  8406.97    +0.00   MHz
tuning   typical  code 2 vtune 0.10 V         7433.94  7433.94    +0.00   MHz
tuning   typical  code 2 vtune 0.20 V         7458.69  7458.69    -0.00   MHz
tuning   typical  code 2 vtune 0.30 V         7518.52  7518.52    -0.00   MHz
tuning   typical  code 2 vtune 0.40 V         7635.75  7635.75    +0.00   MHz
tuning   typical  code 2 vtune 0.50 V         7782.33  7782.33    +0.00   MHz
tuning   typical  code 2 vtune 0.60 V         7918.52  7918.52    -0.00   MHz
tuning   typical  code 2 vtune 0.70 V         8018.38  8018.39    -0.01   MHz
tuning   typical  code 2 vtune 0.80 V         8056.33  8056.33    -0.00   MHz
tuning   typical  code 2 vtune 0.90 V         8061.21  8061.21    +0.00   MHz
tuning   typical  code 2 vtune 1.00 V         8063.25  8063.25    +0.00   MHz
tuning   typical  code 2 vtune 1.10 V         8065.27  8065.27    -0.01   MHz
tuning   typical  code 3 vtune 0.10 V         7173.03  7173.03    -0.00   MHz
tuning   typical  code 3 vtune 0.20 V         7194.14  7194.14    +0.00   MHz
tuning   typical  code 3 vtune 0.30 V         7244.34  7244.34    +0.00   MHz
tuning   typical  code 3 vtune 0.40 V         7350.73  7350.73    -0.00   MHz
tuning   typical  code 3 vtune 0.50 V         7489.96  7489.95    +0.01   MHz
tuning   typical  code 3 vtune 0.60 V         7619.15  7619.15    +0.00   MHz
tuning   typical  code 3 vtune 0.70 V         7706.40  7706.40    -0.00   MHz
tuning   typical  code 3 vtune 0.80 V         7731.29  7731.30    -0.00   MHz
tuning   typical  code 3 vtune 0.90 V         7734.32  7734.32    -0.00   MHz
tuning   typical  code 3 vtune 1.00 V         7736.08  7736.08    -0.00   MHz
tuning   typical  code 3 vtune 1.10 V         7737.88  7737.88    +0.00   MHz
tuning   slow     code 0 vtune 0.10 V         7886.37  7886.37    +0.00   MHz
tuning   slow     code 0 vtune 0.20 V         7980.94  7980.93    +0.01   MHz
tuning   slow     code 0 vtune 0.30 V         8110.86  8110.87    -0.01   MHz
tuning   slow     code 0 vtune 0.40 V         8249.26  8249.26    -0.00   MHz
tuning   slow     code 0 vtune 0.50 V         8375.84  8375.84    -0.00   MHz
tuning   slow     code 0 vtune 0.60 V         8484.69  8484.69    -0.00   MHz
tuning   slow     code 0 vtune 0.70 V         8562.10  8562.10    +0.00   MHz
tuning   slow     code 0 vtune 0.80 V         8588.97  8588.97    +0.00   MHz
tuning   slow     code 0 vtune 0.90 V         8592.63  8592.63    +0.00   MHz
tuning   slow     code 0 vtune 1.00 V         8594.86  8594.86    +0.00   MHz
tuning   slow     code 0 vtune 1.10 V         8597.15  8597.14    +0.01   MHz
tuning   slow     code 1 vtune 0.10 V         7536.36  7536.36    +0.00   MHz
tuning   slow     code 1 vtune 0.20 V         7613.69  7613.69    +0.00   MHz
tuning   slow     code 1 vtune 0.30 V         7734.35  7734.35    +0.00   MHz
tuning   slow     code 1 vtune 0.40 V         7872.26  7872.26    -0.00   MHz
tuning   slow     code 1 vtune 0.50 V         7998.13  7998.13    -0.00   MHz
tuning   slow     code 1 vtune 0.60 V         8099.70  8099.70    -0.00   MHz
tuning   slow     code 1 vtune 0.70 V         8154.65  8154.65    +0.00   MHz
tuning   slow     code 1 vtune 0.80 V         8164.27  8164.27    -0.00   MHz
tuning   slow     code 1 vtune 0.90 V         8166.36  8166.35    +0.00   MHz
tuning   slow     code 1 vtune 1.00 V         8168.28  8168.28    +0.00   MHz
tuning   slow     code 1 vtune 1.10 V         8170.29  8170.29    -0.00   MHz
tuning   slow     code 2 vtune 0.10 V         7248.14  7248.14    +0.00   MHz
tuning   slow     code 2 vtune 0.20 V         7311.63  7311.63    +0.00   MHz
tuning   slow     code 2 vtune 0.30 V         7424.60  7424.60    -0.00   MHz
tuning   slow     code 2 vtune 0.40 V         7560.53  7560.53    +0.00   MHz
tuning   slow     code 2 vtune 0.50 V         7684.35  7684.35    -0.00   MHz
tuning   slow     code 2 vtune 0.60 V         7775.59  7775.59    +0.00   MHz
tuning   slow     code 2 vtune 0.70 V         7808.65  7808.65    +0.00   MHz
tuning   slow     code 2 vtune 0.80 V         7812.19  7812.19    -0.00   MHz
tuning   slow     code 2 vtune 0.90 V         7813.84  7813.84    -0.00   MHz
tuning   slow     code 2 vtune 1.00 V         7815.57  7815.57    +0.00   MHz
tuning   slow     code 2 vtune 1.10 V         7817.35  7817.35    +0.00   MHz
tuning   slow     code 3 vtune 0.10 V         6973.81  6973.81    -0.00   MHz
tuning   slow     code 3 vtune 0.20 V         7025.09  7025.09    -0.00   MHz
tuning   slow     code 3 vtune 0.30 V         7130.36  7130.36    +0.00   MHz
tuning   slow     code 3 vtune 0.40 V         7262.83  7262.83    -0.00   MHz
tuning   slow     code 3 vtune 0.50 V         7382.91  7382.91    -0.00   MHz
tuning   slow     code 3 vtune 0.60 V         7459.32  7459.32    +0.00   MHz
tuning   slow     code 3 vtune 0.70 V         7475.73  7475.73    -0.00   MHz
tuning   slow     code 3 vtune 0.80 V         7477.58  7477.58    +0.00   MHz
tuning   slow     code 3 vtune 0.90 V         7479.03  7479.03    -0.00   MHz
tuning   slow     code 3 vtune 1.00 V         7480.56  7480.56    +0.00   MHz
tuning   slow     code 3 vtune 1.10 V         7482.14  7482.14    -0.00   MHz
tuning   fast     code 0 vtune 0.10 V         8213.54  8213.54    +0.00   MHz
tuning   fast     code 0 vtune 0.20 V         8231.87  8231.87    -0.00   MHz
tuning   fast     code 0 vtune 0.30 V         8265.01  8265.01    +0.00   MHz
tuning   fast     code 0 vtune 0.40 V         8338.61  8338.61    +0.00   MHz
tuning   fast     code 0 vtune 0.50 V         8484.62  8484.62    +0.00   MHz
tuning   fast     code 0 vtune 0.60 V         8666.62  8666.62    +0.00   MHz
tuning   fast     code 0 vtune 0.70 V         8838.57  8838.57    +0.00   MHz
tuning   fast     code 0 vtune 0.80 V         8977.52  8977.52    +0.00   MHz
tuning   fast     code 0 vtune 0.90 V         9053.43  9053.43    -0.00   MHz
tuning   fast     code 0 vtune 1.00 V         9068.82  9068.82    -0.00   MHz
tuning   fast     code 0 vtune 1.10 V         9072.50  9072.50    +0.00   MHz
tuning   fast     code 1 vtune 0.10 V         7907.17  7907.17    +0.00   MHz
tuning   fast     code 1 vtune 0.20 V         7923.37  7923.37    +0.00   MHz
tuning   fast     code 1 vtune 0.30 V         7951.60  7951.60    -0.00   MHz
tuning   fast     code 1 vtune 0.40 V         8014.67  8014.67    +0.00   MHz
tuning   fast     code 1 vtune 0.50 V         8143.66  8143.66    +0.00   MHz
tuning   fast     code 1 vtune 0.60 V         8310.33  8310.33    +0.00   MHz
tuning   fast     code 1 vtune 0.70 V         8470.25  8470.25    -0.00   MHz
tuning   fast     code 1 vtune 0.80 V         8594.64  8594.64    -0.00   MHz
tuning   fast     code 1 vtune 0.90 V         8654.34  8654.34    +0.00   MHz
tuning   fast     code 1 vtune 1.00 V         8664.88  8664.88    +0.00   MHz
tuning   fast     code 1 vtune 1.10 V         8668.05  8668.05    -0.00   MHz
tuning   fast     code 2 vtune 0.10 V         7651.91  7651.91    -0.00   MHz
tuning   fast     code 2 vtune 0.20 V         7666.34  7666.34    +0.00   MHz
tuning   fast     code 2 vtune 0.30 V         7690.73  7690.73    +0.00   MHz
tuning   fast     code 2 vtune 0.40 V         7743.64  7743.64    -0.00   MHz
tuning   fast     code 2 vtune 0.50 V         7860.38  7860.38    +0.00   MHz
tuning   fast     code 2 vtune 0.60 V         8021.95  8021.95    -0.00   MHz
tuning   fast     code 2 vtune 0.70 V         8177.36  8177.36    +0.00   MHz
tuning   fast     code 2 vtune 0.80 V         8289.37  8289.37    -0.00   MHz
tuning   fast     code 2 vtune 0.90 V         8330.82  8330.82    +0.00   MHz
tuning   fast     code 2 vtune 1.00 V         8336.87  8336.87    -0.00   MHz
tuning   fast     code 2 vtune 1.10 V         8339.32  8339.32    -0.00   MHz
tuning   fast     code 3 vtune 0.10 V         7404.13  7404.13    -0.00   MHz
tuning   fast     code 3 vtune 0.20 V         7417.03  7417.03    -0.00   MHz
tuning   fast     code 3 vtune 0.30 V         7438.64  7438.64    -0.00   MHz
tuning   fast     code 3 vtune 0.40 V         7484.93  7484.93    +0.00   MHz
tuning   fast     code 3 vtune 0.50 V         7589.24  7589.24    +0.00   MHz
tuning   fast     code 3 vtune 0.60 V         7738.52  7738.52    -0.00   MHz
tuning   fast     code 3 vtune 0.70 V         7882.69  7882.69    -0.00   MHz
tuning   fast     code 3 vtune 0.80 V         7982.42  7982.42    +0.00   MHz
tuning   fast     code 3 vtune 0.90 V         8015.10  8015.10    +0.00   MHz
tuning   fast     code 3 vtune 1.00 V         8019.70  8019.70    -0.00   MHz
tuning   fast     code 3 vtune 1.10 V         8021.86  8021.86    -0.00   MHz
=======  =======  ==========================  =======  =========  ======  ====
