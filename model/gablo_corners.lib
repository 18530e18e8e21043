* Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit
* Command: tclsh model/fit.tcl -tuning build/model/tuning -check build/model/check -lib model/gablo_corners.lib -records doc/records/tuning.csv
* Tuning: signoff sim benches/records.toml tuning --corner typical,slow,fast --out build/model/tuning
* Blocks: signoff sim signoff/gablo.toml model noise --corner typical,slow,fast --out build/model/check
* Run: commit e44993c54e8a86ce08d9a6face5d4e3c784c3d6c, extracted netlist

.lib typical
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=8028963000
+ vco_c0_f1=8065872000
+ vco_c0_f2=8154123000
+ vco_c0_f3=8295152000
+ vco_c0_f4=8453719000
+ vco_c0_f5=8598350000
+ vco_c0_f6=8720093000
+ vco_c0_f7=8797889000
+ vco_c0_f8=8818586000
+ vco_c0_f9=8822095000
+ vco_c0_f10=8824699000
+ vco_c0_d0=112380000
+ vco_c0_d1=520494752.2
+ vco_c0_d2=1085655119
+ vco_c0_d3=1492846730
+ vco_c0_d4=1512787273
+ vco_c0_d5=1322036823
+ vco_c0_d6=949299979.3
+ vco_c0_d7=326955989.2
+ vco_c0_d8=60006422.37
+ vco_c0_d9=29895095.7
+ vco_c0_d10=21515000
+ vco_c1_f0=7704004000
+ vco_c1_f1=7733948000
+ vco_c1_f2=7806508000
+ vco_c1_f3=7933545000
+ vco_c1_f4=8083751000
+ vco_c1_f5=8222762000
+ vco_c1_f6=8334139000
+ vco_c1_f7=8391714000
+ vco_c1_f8=8402249000
+ vco_c1_f9=8404698000
+ vco_c1_f10=8406965000
+ vco_c1_d0=86360000
+ vco_c1_d1=423932069
+ vco_c1_d2=923641609.8
+ vco_c1_d3=1376533916
+ vco_c1_d4=1443918322
+ vco_c1_d5=1236690907
+ vco_c1_d6=759094982.6
+ vco_c1_d7=178109712.2
+ vco_c1_d8=39741551.14
+ vco_c1_d9=23544881.26
+ vco_c1_d10=21760000
+ vco_c2_f0=7433938000
+ vco_c2_f1=7458694000
+ vco_c2_f2=7518523000
+ vco_c2_f3=7635749000
+ vco_c2_f4=7782327000
+ vco_c2_f5=7918523000
+ vco_c2_f6=8018385000
+ vco_c2_f7=8056334000
+ vco_c2_f8=8061208000
+ vco_c2_f9=8063249000
+ vco_c2_f10=8065275000
+ vco_c2_d0=72195000
+ vco_c2_d1=350210255.7
+ vco_c2_d2=792241320.9
+ vco_c2_d3=1302690833
+ vco_c2_d4=1411964133
+ vco_c2_d5=1152327390
+ vco_c2_d6=549979760.4
+ vco_c2_d7=86385085.58
+ vco_c2_d8=28771754.16
+ vco_c2_d9=20334723.38
+ vco_c2_d10=20185000
+ vco_c3_f0=7173031000
+ vco_c3_f1=7194140000
+ vco_c3_f2=7244336000
+ vco_c3_f3=7350732000
+ vco_c3_f4=7489955000
+ vco_c3_f5=7619150000
+ vco_c3_f6=7706401000
+ vco_c3_f7=7731295000
+ vco_c3_f8=7734324000
+ vco_c3_f9=7736084000
+ vco_c3_f10=7737875000
+ vco_c3_d0=65655000
+ vco_c3_d1=297198615.5
+ vco_c3_d2=682110659
+ vco_c3_d3=1206158343
+ vco_c3_d4=1340216788
+ vco_c3_d5=1041589398
+ vco_c3_d6=387360362.7
+ vco_c3_d7=54008470.44
+ vco_c3_d8=22263687.62
+ vco_c3_d9=17753646.86
+ vco_c3_d10=18065000
+ noise_nf_dsb_db=4.788
+ gm_eff=0.030966115
+ gm_f0=8040315100
+ gm_q=1.8823305
+ gm_a3=13.544012
+ lo_low=7500320900
+ lo_mid=7999996400
+ lo_high=8500303900
+ quad_switch_low=0.61942268
+ quad_switch_mid=0.62461299
+ quad_switch_high=0.62821163
+ load_r_low=129.0912
+ load_r_mid=133.16136
+ load_r_high=130.70158
+ if_c=1.8071092e-13
+ quad_a3=69.72624
+ quad_fp=425687850
+ buf_gain=0.83049251
+ buf_rout=201.70112
+ buf_cout=1.598923e-14
+ buf_vcm=0.60256957
+ rf_rs=76.664433
+ rf_ls=2.7486393e-09
+ rf_cs=1.3625553e-13
+ supply_i=0.0079389271
+ vlo_i=0.00010182581
+ bias_r=8228.0402)
.endl typical

.lib slow
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=7886367000
+ vco_c0_f1=7980935000
+ vco_c0_f2=8110865000
+ vco_c0_f3=8249263000
+ vco_c0_f4=8375841000
+ vco_c0_f5=8484691000
+ vco_c0_f6=8562100000
+ vco_c0_f7=8588969000
+ vco_c0_f8=8592629000
+ vco_c0_f9=8594858000
+ vco_c0_f10=8597145000
+ vco_c0_d0=768870000
+ vco_c0_d1=1094639617
+ vco_c0_d2=1340303818
+ vco_c0_d3=1322243678
+ vco_c0_d4=1170465306
+ vco_c0_d5=904758390.2
+ vco_c0_d6=398914904.6
+ vco_c0_d7=64424344.07
+ vco_c0_d8=27706367.8
+ vco_c0_d9=22576275.47
+ vco_c0_d10=23160000
+ vco_c1_f0=7536359000
+ vco_c1_f1=7613687000
+ vco_c1_f2=7734348000
+ vco_c1_f3=7872262000
+ vco_c1_f4=7998131000
+ vco_c1_f5=8099701000
+ vco_c1_f6=8154647000
+ vco_c1_f7=8164275000
+ vco_c1_f8=8166355000
+ vco_c1_f9=8168279000
+ vco_c1_f10=8170292000
+ vco_c1_d0=556615000
+ vco_c1_d1=942524464.3
+ vco_c1_d2=1287119107
+ vco_c1_d3=1316164974
+ vco_c1_d4=1124214786
+ vco_c1_d5=713136704.2
+ vco_c1_d6=163849254.5
+ vco_c1_d7=34209497.78
+ vco_c1_d8=19989610.39
+ vco_c1_d9=19674940.31
+ vco_c1_d10=20575000
+ vco_c2_f0=7248140000
+ vco_c2_f1=7311630000
+ vco_c2_f2=7424601000
+ vco_c2_f3=7560529000
+ vco_c2_f4=7684353000
+ vco_c2_f5=7775589000
+ vco_c2_f6=7808647000
+ vco_c2_f7=7812194000
+ vco_c2_f8=7813843000
+ vco_c2_f9=7815570000
+ vco_c2_f10=7817348000
+ vco_c2_d0=387495000
+ vco_c2_d1=812930765.4
+ vco_c2_d2=1233907897
+ vco_c2_d3=1295939871
+ vco_c2_d4=1050609733
+ vco_c2_d5=485313802.4
+ vco_c2_d6=64065961.48
+ vco_c2_d7=22513483.45
+ vco_c2_d8=16870989.34
+ vco_c2_d9=17521289.59
+ vco_c2_d10=18035000
+ vco_c3_f0=6973812000
+ vco_c3_f1=7025092000
+ vco_c3_f2=7130359000
+ vco_c3_f3=7262831000
+ vco_c3_f4=7382913000
+ vco_c3_f5=7459320000
+ vco_c3_f6=7475734000
+ vco_c3_f7=7477578000
+ vco_c3_f8=7479033000
+ vco_c3_f9=7480560000
+ vco_c3_f10=7482144000
+ vco_c3_d0=242865000
+ vco_c3_d1=689644868.3
+ vco_c3_d2=1173129358
+ vco_c3_d3=1259730806
+ vco_c3_d4=933905244
+ vco_c3_d5=270228611.6
+ vco_c3_d6=33155237.16
+ vco_c3_d7=16265656.26
+ vco_c3_d8=14901307.85
+ vco_c3_d9=15549778.21
+ vco_c3_d10=16125000
+ noise_nf_dsb_db=4.455
+ gm_eff=0.032744008
+ gm_f0=7700209300
+ gm_q=1.8877714
+ gm_a3=12.842637
+ lo_low=7499781000
+ lo_mid=8001141200
+ lo_high=8500492700
+ quad_switch_low=0.61945574
+ quad_switch_mid=0.62572259
+ quad_switch_high=0.62899674
+ load_r_low=125.84835
+ load_r_mid=128.06985
+ load_r_high=117.21843
+ if_c=1.9415193e-13
+ quad_a3=2016402.1
+ quad_fp=10000000
+ buf_gain=0.83984796
+ buf_rout=187.45398
+ buf_cout=1.7341213e-14
+ buf_vcm=0.53385586
+ rf_rs=73.429692
+ rf_ls=2.7595074e-09
+ rf_cs=1.4774406e-13
+ supply_i=0.0082297664
+ vlo_i=8.6987751e-05
+ bias_r=8673.2307)
.endl slow

.lib fast
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=8213536000
+ vco_c0_f1=8231872000
+ vco_c0_f2=8265008000
+ vco_c0_f3=8338606000
+ vco_c0_f4=8484620000
+ vco_c0_f5=8666619000
+ vco_c0_f6=8838568000
+ vco_c0_f7=8977517000
+ vco_c0_f8=9053434000
+ vco_c0_f9=9068822000
+ vco_c0_f10=9072496000
+ vco_c0_d0=109360000
+ vco_c0_d1=236082412.2
+ vco_c0_d2=456975908
+ vco_c0_d3=978665862.7
+ vco_c0_d4=1620326145
+ vco_c0_d5=1768313201
+ vco_c0_d6=1536976217
+ vco_c0_d7=981876260.8
+ vco_c0_d8=255891965.6
+ vco_c0_d9=59317502.89
+ vco_c0_d10=9185000
+ vco_c1_f0=7907168000
+ vco_c1_f1=7923369000
+ vco_c1_f2=7951602000
+ vco_c1_f3=8014670000
+ vco_c1_f4=8143658000
+ vco_c1_f5=8310329000
+ vco_c1_f6=8470253000
+ vco_c1_f7=8594644000
+ vco_c1_f8=8654337000
+ vco_c1_f9=8664879000
+ vco_c1_f10=8668051000
+ vco_c1_d0=101850000
+ vco_c1_d1=205879656.6
+ vco_c1_d2=390050239.1
+ vco_c1_d3=847150329.5
+ vco_c1_d4=1454280705
+ vco_c1_d5=1632278082
+ vco_c1_d6=1399370859
+ vco_c1_d7=806726490.4
+ vco_c1_d8=179193737
+ vco_c1_d9=48766550.97
+ vco_c1_d10=7930000
+ vco_c2_f0=7651912000
+ vco_c2_f1=7666338000
+ vco_c2_f2=7690730000
+ vco_c2_f3=7743643000
+ vco_c2_f4=7860377000
+ vco_c2_f5=8021953000
+ vco_c2_f6=8177356000
+ vco_c2_f7=8289374000
+ vco_c2_f8=8330817000
+ vco_c2_f9=8336873000
+ vco_c2_f10=8339324000
+ vco_c2_d0=94430000
+ vco_c2_d1=181296816.9
+ vco_c2_d2=333912139.2
+ vco_c2_d3=728188077.8
+ vco_c2_d4=1355424727
+ vco_c2_d5=1584293920
+ vco_c2_d6=1301912210
+ vco_c2_d7=605021728.5
+ vco_c2_d8=105677512.4
+ vco_c2_d9=34896569.88
+ vco_c2_d10=6485000
+ vco_c3_f0=7404134000
+ vco_c3_f1=7417034000
+ vco_c3_f2=7438642000
+ vco_c3_f3=7484930000
+ vco_c3_f4=7589240000
+ vco_c3_f5=7738524000
+ vco_c3_f6=7882694000
+ vco_c3_f7=7982419000
+ vco_c3_f8=8015097000
+ vco_c3_f9=8019702000
+ vco_c3_f10=8021864000
+ vco_c3_d0=85460000
+ vco_c3_d1=161552799.4
+ vco_c3_d2=294624456.2
+ vco_c3_d3=641217184.8
+ vco_c3_d4=1228090100
+ vco_c3_d5=1466824394
+ vco_c3_d6=1178978925
+ vco_c3_d7=492256754
+ vco_c3_d8=80724292.57
+ vco_c3_d9=29425181.03
+ vco_c3_d10=9405000
+ noise_nf_dsb_db=5.346
+ gm_eff=0.028343822
+ gm_f0=8482917700
+ gm_q=1.8945634
+ gm_a3=11.328359
+ lo_low=7500375200
+ lo_mid=8000051500
+ lo_high=8500791600
+ quad_switch_low=0.62051017
+ quad_switch_mid=0.62255507
+ quad_switch_high=0.62611372
+ load_r_low=136.10234
+ load_r_mid=138.4121
+ load_r_high=136.00701
+ if_c=1.6031193e-13
+ quad_a3=203.59953
+ quad_fp=247486060
+ buf_gain=0.82449313
+ buf_rout=214.00332
+ buf_cout=1.3869592e-14
+ buf_vcm=0.67936385
+ rf_rs=80.150255
+ rf_ls=2.7285531e-09
+ rf_cs=1.2423526e-13
+ supply_i=0.0075539395
+ vlo_i=0.000119707
+ bias_r=7709.5793)
.endl fast
