The Verilog-A model beside the extracted core at the points of the extracted runs, with the error as the model's figure less the extracted one, in the row's unit (MHz for the tuning rows). The extracted runs come from ``signoff sim benches/records.toml`` at commit dd74731 on the extracted core. Their blocker runs trim the LO with the RF off, so their LO shows the blocker's pull, and their desensitisation is taken against the conv bench's gain at typical. The figures come from ``make band (tclsh tools/band.tcl -checks run)`` at commit dd74731, with model/gablo_corners.lib as committed at 38fc785.

=======  =======  ==========================  =======  =========  ======  ====
Sweep    Corner   Point                       Model    Extracted  Error   Unit
=======  =======  ==========================  =======  =========  ======  ====
gain     typical  rf 7.8 GHz                  10.724   11.205     -0.481  dB
gain     slow     rf 7.8 GHz                  10.408   11.757     -1.349  dB
gain     fast     rf 7.8 GHz                  10.660   10.285     +0.375  dB
gain     typical  rf 8.3 GHz                  10.726   11.063     -0.337  dB
gain     typical  rf 8.8 GHz                  10.722   9.868      +0.854  dB
gain     slow     rf 8.8 GHz                  10.395   8.707      +1.688  dB
gain     fast     rf 8.8 GHz                  10.671   10.024     +0.647  dB
nf       typical  rf 7.8 GHz                  4.788    4.702      +0.086  dB
nf       slow     rf 7.8 GHz                  4.455    4.273      +0.182  dB
nf       fast     rf 7.8 GHz                  5.346    5.293      +0.053  dB
nf       typical  rf 8.3 GHz                  4.788    4.788      +0.000  dB
nf       typical  rf 8.8 GHz                  4.788    5.171      -0.383  dB
nf       slow     rf 8.8 GHz                  4.455    5.192      -0.737  dB
nf       fast     rf 8.8 GHz                  5.346    5.552      -0.206  dB
iip3     typical  pin -35 dBm                 -19.535  -10.210    -9.325  dBm
iip3     typical  pin -30 dBm                 -20.303  -16.780    -3.523  dBm
iip3     typical  pin -25 dBm                 -18.523  -17.000    -1.523  dBm
blocker  typical  blocker 6.5 GHz at -27 dBm  4.689    10.595     -5.906  dB
desense  typical  blocker 6.5 GHz at -27 dBm  6.037    0.468      +5.569  dB
blocker  typical  blocker 7.0 GHz at -30 dBm  8.637    10.878     -2.241  dB
desense  typical  blocker 7.0 GHz at -30 dBm  2.089    0.185      +1.904  dB
blocker  typical  blocker 9.5 GHz at -30 dBm  8.726    10.932     -2.206  dB
desense  typical  blocker 9.5 GHz at -30 dBm  2.000    0.131      +1.869  dB
tuning   typical  code 0 vtune 0.10 V         8029.57  8028.96    +0.61   MHz
tuning   typical  code 0 vtune 0.20 V         8063.39  8065.87    -2.48   MHz
tuning   typical  code 0 vtune 0.30 V         8157.42  8154.12    +3.30   MHz
tuning   typical  code 0 vtune 0.40 V         8294.67  8295.15    -0.48   MHz
tuning   typical  code 0 vtune 0.50 V         8451.11  8453.72    -2.61   MHz
tuning   typical  code 0 vtune 0.60 V         8600.66  8598.35    +2.31   MHz
tuning   typical  code 0 vtune 0.70 V         8720.27  8720.09    +0.18   MHz
tuning   typical  code 0 vtune 0.80 V         8794.91  8797.89    -2.98   MHz
tuning   typical  code 0 vtune 0.90 V         8822.64  8818.59    +4.05   MHz
tuning   typical  code 0 vtune 1.00 V         8819.65  8822.09    -2.44   MHz
tuning   typical  code 0 vtune 1.10 V         8825.25  8824.70    +0.55   MHz
tuning   typical  code 1 vtune 0.10 V         7705.51  7704.00    +1.51   MHz
tuning   typical  code 1 vtune 0.20 V         7728.95  7733.95    -5.00   MHz
tuning   typical  code 1 vtune 0.30 V         7810.30  7806.51    +3.79   MHz
tuning   typical  code 1 vtune 0.40 V         7935.84  7933.55    +2.30   MHz
tuning   typical  code 1 vtune 0.50 V         8082.07  8083.75    -1.68   MHz
tuning   typical  code 1 vtune 0.60 V         8221.88  8222.76    -0.88   MHz
tuning   typical  code 1 vtune 0.70 V         8330.84  8334.14    -3.30   MHz
tuning   typical  code 1 vtune 0.80 V         8393.33  8391.71    +1.62   MHz
tuning   typical  code 1 vtune 0.90 V         8408.79  8402.25    +6.54   MHz
tuning   typical  code 1 vtune 1.00 V         8397.91  8404.70    -6.79   MHz
tuning   typical  code 1 vtune 1.10 V         8408.85  8406.97    +1.88   MHz
tuning   typical  code 2 vtune 0.10 V         7436.64  7433.94    +2.70   MHz
tuning   typical  code 2 vtune 0.20 V         7450.23  7458.69    -8.46   MHz
tuning   typical  code 2 vtune 0.30 V         7523.36  7518.52    +4.84   MHz
tuning   typical  code 2 vtune 0.40 V         7641.83  7635.75    +6.08   MHz
tuning   typical  code 2 vtune 0.50 V         7781.10  7782.33    -1.23   MHz
tuning   typical  code 2 vtune 0.60 V         7912.96  7918.52    -5.56   MHz
tuning   typical  code 2 vtune 0.70 V         8012.31  8018.39    -6.08   MHz
tuning   typical  code 2 vtune 0.80 V         8063.89  8056.33    +7.56   MHz
tuning   typical  code 2 vtune 0.90 V         8069.02  8061.21    +7.81   MHz
tuning   typical  code 2 vtune 1.00 V         8052.33  8063.25    -10.92  MHz
tuning   typical  code 2 vtune 1.10 V         8068.54  8065.27    +3.27   MHz
tuning   typical  code 3 vtune 0.10 V         7176.43  7173.03    +3.40   MHz
tuning   typical  code 3 vtune 0.20 V         7183.67  7194.14    -10.47  MHz
tuning   typical  code 3 vtune 0.30 V         7249.60  7244.34    +5.26   MHz
tuning   typical  code 3 vtune 0.40 V         7359.45  7350.73    +8.72   MHz
tuning   typical  code 3 vtune 0.50 V         7488.83  7489.95    -1.12   MHz
tuning   typical  code 3 vtune 0.60 V         7610.19  7619.15    -8.96   MHz
tuning   typical  code 3 vtune 0.70 V         7699.46  7706.40    -6.94   MHz
tuning   typical  code 3 vtune 0.80 V         7742.57  7731.30    +11.27  MHz
tuning   typical  code 3 vtune 0.90 V         7741.98  7734.32    +7.66   MHz
tuning   typical  code 3 vtune 1.00 V         7723.31  7736.08    -12.77  MHz
tuning   typical  code 3 vtune 1.10 V         7741.82  7737.88    +3.94   MHz
tuning   slow     code 0 vtune 0.10 V         7886.47  7886.37    +0.10   MHz
tuning   slow     code 0 vtune 0.20 V         7981.12  7980.93    +0.19   MHz
tuning   slow     code 0 vtune 0.30 V         8109.71  8110.87    -1.16   MHz
tuning   slow     code 0 vtune 0.40 V         8249.04  8249.26    -0.22   MHz
tuning   slow     code 0 vtune 0.50 V         8379.15  8375.84    +3.31   MHz
tuning   slow     code 0 vtune 0.60 V         8484.65  8484.69    -0.04   MHz
tuning   slow     code 0 vtune 0.70 V         8556.13  8562.10    -5.97   MHz
tuning   slow     code 0 vtune 0.80 V         8591.49  8588.97    +2.52   MHz
tuning   slow     code 0 vtune 0.90 V         8597.31  8592.63    +4.68   MHz
tuning   slow     code 0 vtune 1.00 V         8590.25  8594.86    -4.61   MHz
tuning   slow     code 0 vtune 1.10 V         8598.34  8597.14    +1.20   MHz
tuning   slow     code 1 vtune 0.10 V         7537.79  7536.36    +1.43   MHz
tuning   slow     code 1 vtune 0.20 V         7609.55  7613.69    -4.14   MHz
tuning   slow     code 1 vtune 0.30 V         7735.84  7734.35    +1.49   MHz
tuning   slow     code 1 vtune 0.40 V         7875.55  7872.26    +3.29   MHz
tuning   slow     code 1 vtune 0.50 V         8000.45  7998.13    +2.32   MHz
tuning   slow     code 1 vtune 0.60 V         8093.96  8099.70    -5.74   MHz
tuning   slow     code 1 vtune 0.70 V         8149.94  8154.65    -4.71   MHz
tuning   slow     code 1 vtune 0.80 V         8171.45  8164.27    +7.18   MHz
tuning   slow     code 1 vtune 0.90 V         8169.54  8166.35    +3.19   MHz
tuning   slow     code 1 vtune 1.00 V         8162.03  8168.28    -6.25   MHz
tuning   slow     code 1 vtune 1.10 V         8172.24  8170.29    +1.95   MHz
tuning   slow     code 2 vtune 0.10 V         7250.44  7248.14    +2.30   MHz
tuning   slow     code 2 vtune 0.20 V         7304.41  7311.63    -7.22   MHz
tuning   slow     code 2 vtune 0.30 V         7428.42  7424.60    +3.82   MHz
tuning   slow     code 2 vtune 0.40 V         7566.47  7560.53    +5.94   MHz
tuning   slow     code 2 vtune 0.50 V         7684.35  7684.35    -0.00   MHz
tuning   slow     code 2 vtune 0.60 V         7765.74  7775.59    -9.85   MHz
tuning   slow     code 2 vtune 0.70 V         7808.36  7808.65    -0.29   MHz
tuning   slow     code 2 vtune 0.80 V         7820.08  7812.19    +7.89   MHz
tuning   slow     code 2 vtune 0.90 V         7815.03  7813.84    +1.19   MHz
tuning   slow     code 2 vtune 1.00 V         7809.77  7815.57    -5.80   MHz
tuning   slow     code 2 vtune 1.10 V         7819.37  7817.35    +2.02   MHz
tuning   slow     code 3 vtune 0.10 V         6976.59  6973.81    +2.78   MHz
tuning   slow     code 3 vtune 0.20 V         7015.92  7025.09    -9.17   MHz
tuning   slow     code 3 vtune 0.30 V         7136.30  7130.36    +5.94   MHz
tuning   slow     code 3 vtune 0.40 V         7270.21  7262.83    +7.38   MHz
tuning   slow     code 3 vtune 0.50 V         7379.42  7382.91    -3.49   MHz
tuning   slow     code 3 vtune 0.60 V         7448.73  7459.32    -10.59  MHz
tuning   slow     code 3 vtune 0.70 V         7479.63  7475.73    +3.90   MHz
tuning   slow     code 3 vtune 0.80 V         7484.11  7477.58    +6.53   MHz
tuning   slow     code 3 vtune 0.90 V         7478.32  7479.03    -0.71   MHz
tuning   slow     code 3 vtune 1.00 V         7476.32  7480.56    -4.24   MHz
tuning   slow     code 3 vtune 1.10 V         7483.83  7482.14    +1.69   MHz
tuning   fast     code 0 vtune 0.10 V         8213.28  8213.54    -0.26   MHz
tuning   fast     code 0 vtune 0.20 V         8233.57  8231.87    +1.70   MHz
tuning   fast     code 0 vtune 0.30 V         8260.79  8265.01    -4.22   MHz
tuning   fast     code 0 vtune 0.40 V         8342.82  8338.61    +4.21   MHz
tuning   fast     code 0 vtune 0.50 V         8484.77  8484.62    +0.15   MHz
tuning   fast     code 0 vtune 0.60 V         8663.19  8666.62    -3.43   MHz
tuning   fast     code 0 vtune 0.70 V         8840.31  8838.57    +1.74   MHz
tuning   fast     code 0 vtune 0.80 V         8978.17  8977.52    +0.65   MHz
tuning   fast     code 0 vtune 0.90 V         9052.87  9053.43    -0.56   MHz
tuning   fast     code 0 vtune 1.00 V         9068.75  9068.82    -0.07   MHz
tuning   fast     code 0 vtune 1.10 V         9072.57  9072.50    +0.07   MHz
tuning   fast     code 1 vtune 0.10 V         7906.50  7907.17    -0.67   MHz
tuning   fast     code 1 vtune 0.20 V         7926.49  7923.37    +3.12   MHz
tuning   fast     code 1 vtune 0.30 V         7946.51  7951.60    -5.09   MHz
tuning   fast     code 1 vtune 0.40 V         8017.15  8014.67    +2.48   MHz
tuning   fast     code 1 vtune 0.50 V         8145.30  8143.66    +1.64   MHz
tuning   fast     code 1 vtune 0.60 V         8308.69  8310.33    -1.64   MHz
tuning   fast     code 1 vtune 0.70 V         8470.45  8470.25    +0.20   MHz
tuning   fast     code 1 vtune 0.80 V         8593.67  8594.64    -0.97   MHz
tuning   fast     code 1 vtune 0.90 V         8655.97  8654.34    +1.63   MHz
tuning   fast     code 1 vtune 1.00 V         8664.03  8664.88    -0.85   MHz
tuning   fast     code 1 vtune 1.10 V         8668.20  8668.05    +0.15   MHz
tuning   fast     code 2 vtune 0.10 V         7650.74  7651.91    -1.17   MHz
tuning   fast     code 2 vtune 0.20 V         7671.52  7666.34    +5.18   MHz
tuning   fast     code 2 vtune 0.30 V         7683.46  7690.73    -7.27   MHz
tuning   fast     code 2 vtune 0.40 V         7744.78  7743.64    +1.14   MHz
tuning   fast     code 2 vtune 0.50 V         7865.00  7860.38    +4.62   MHz
tuning   fast     code 2 vtune 0.60 V         8021.28  8021.95    -0.67   MHz
tuning   fast     code 2 vtune 0.70 V         8174.81  8177.36    -2.55   MHz
tuning   fast     code 2 vtune 0.80 V         8287.10  8289.37    -2.27   MHz
tuning   fast     code 2 vtune 0.90 V         8336.34  8330.82    +5.52   MHz
tuning   fast     code 2 vtune 1.00 V         8333.75  8336.87    -3.12   MHz
tuning   fast     code 2 vtune 1.10 V         8339.91  8339.32    +0.59   MHz
tuning   fast     code 3 vtune 0.10 V         7402.85  7404.13    -1.28   MHz
tuning   fast     code 3 vtune 0.20 V         7422.61  7417.03    +5.58   MHz
tuning   fast     code 3 vtune 0.30 V         7431.13  7438.64    -7.51   MHz
tuning   fast     code 3 vtune 0.40 V         7485.29  7484.93    +0.36   MHz
tuning   fast     code 3 vtune 0.50 V         7594.86  7589.24    +5.62   MHz
tuning   fast     code 3 vtune 0.60 V         7738.37  7738.52    -0.15   MHz
tuning   fast     code 3 vtune 0.70 V         7878.92  7882.69    -3.77   MHz
tuning   fast     code 3 vtune 0.80 V         7980.07  7982.42    -2.35   MHz
tuning   fast     code 3 vtune 0.90 V         8021.71  8015.10    +6.61   MHz
tuning   fast     code 3 vtune 1.00 V         8015.87  8019.70    -3.83   MHz
tuning   fast     code 3 vtune 1.10 V         8022.60  8021.86    +0.74   MHz
=======  =======  ==========================  =======  =========  ======  ====
