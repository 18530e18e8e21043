* Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit
* Command: tclsh model/fit.tcl -tuning build/model/tuning -check build/model/check -lib model/gablo_corners.lib -records doc/records/tuning.csv
* Tuning: signoff sim benches/records.toml tuning --corner typical,slow,fast --out build/model/tuning
* Blocks: signoff sim signoff/gablo.toml model noise --corner typical,slow,fast --out build/model/check
* Run: commit fa4efa75148f7cf40b2641d291901fc0e2228402, extracted netlist

.lib typical
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=8006231000
+ vco_c0_f1=8039886000
+ vco_c0_f2=8122119000
+ vco_c0_f3=8267158000
+ vco_c0_f4=8436962000
+ vco_c0_f5=8591352000
+ vco_c0_f6=8714530000
+ vco_c0_f7=8779584000
+ vco_c0_f8=8791919000
+ vco_c0_f9=8794746000
+ vco_c0_f10=8797323000
+ vco_c0_d0=93660000
+ vco_c0_d1=477625226.9
+ vco_c0_d2=1049578662
+ vco_c0_d3=1564475142
+ vco_c0_d4=1617305660
+ vco_c0_d5=1370291346
+ vco_c0_d6=851419696.1
+ vco_c0_d7=207378591.3
+ vco_c0_d8=45997948.82
+ vco_c0_d9=26962172.46
+ vco_c0_d10=24520000
+ vco_c1_f0=7685255000
+ vco_c1_f1=7713587000
+ vco_c1_f2=7782766000
+ vco_c1_f3=7911315000
+ vco_c1_f4=8066867000
+ vco_c1_f5=8210401000
+ vco_c1_f6=8320561000
+ vco_c1_f7=8369630000
+ vco_c1_f8=8377041000
+ vco_c1_f9=8379399000
+ vco_c1_f10=8381633000
+ vco_c1_d0=79085000
+ vco_c1_d1=402001708.1
+ vco_c1_d2=899507532.7
+ vco_c1_d3=1407672204
+ vco_c1_d4=1493015438
+ vco_c1_d5=1246517887
+ vco_c1_d6=678951829.1
+ vco_c1_d7=128771373.6
+ vco_c1_d8=35776718.19
+ vco_c1_d9=22943257.84
+ vco_c1_d10=21720000
+ vco_c2_f0=7415187000
+ vco_c2_f1=7438803000
+ vco_c2_f2=7495323000
+ vco_c2_f3=7613590000
+ vco_c2_f4=7765610000
+ vco_c2_f5=7905608000
+ vco_c2_f6=8002080000
+ vco_c2_f7=8032235000
+ vco_c2_f8=8035976000
+ vco_c2_f9=8037948000
+ vco_c2_f10=8039940000
+ vco_c2_d0=71640000
+ vco_c2_d1=333127762.8
+ vco_c2_d2=764868192.7
+ vco_c2_d3=1330359902
+ vco_c2_d4=1457615350
+ vco_c2_d5=1142291797
+ vco_c2_d6=459477545.9
+ vco_c2_d7=66562340.69
+ vco_c2_d8=25826192.89
+ vco_c2_d9=19819495.46
+ vco_c2_d10=20020000
+ vco_c3_f0=7159869000
+ vco_c3_f1=7180491000
+ vco_c3_f2=7229192000
+ vco_c3_f3=7335001000
+ vco_c3_f4=7475110000
+ vco_c3_f5=7604637000
+ vco_c3_f6=7689356000
+ vco_c3_f7=7711647000
+ vco_c3_f8=7714316000
+ vco_c3_f9=7716029000
+ vco_c3_f10=7717772000
+ vco_c3_d0=65825000
+ vco_c3_d1=289748574.6
+ vco_c3_d2=667012375.8
+ vco_c3_d3=1205669628
+ vco_c3_d4=1346103521
+ vco_c3_d5=1024373656
+ vco_c3_d6=352952290.3
+ vco_c3_d7=47672018.43
+ vco_c3_d8=20867170.24
+ vco_c3_d9=17278697.92
+ vco_c3_d10=17580000
+ noise_nf_dsb_db=4.806
+ gm_eff=0.031061299
+ gm_f0=8041113900
+ gm_q=1.8005251
+ gm_a3=12.922791
+ lo_low=7500651800
+ lo_mid=7997054000
+ lo_high=8500397800
+ quad_switch_low=0.61911134
+ quad_switch_mid=0.62335672
+ quad_switch_high=0.62649891
+ load_r_low=130.1306
+ load_r_mid=134.16182
+ load_r_high=133.63579
+ if_c=1.7616566e-13
+ quad_a3=2.5310768
+ quad_fp=1e+12
+ buf_gain=0.83060304
+ buf_rout=198.22677
+ buf_cout=1.5683172e-14
+ buf_vcm=0.60040373
+ rf_rs=78.064248
+ rf_ls=2.7388896e-09
+ rf_cs=1.3701372e-13
+ supply_i=0.0080862552
+ vlo_i=0.00010182582
+ bias_r=8233.7883)
.endl typical

.lib slow
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=7861550000
+ vco_c0_f1=7953640000
+ vco_c0_f2=8086333000
+ vco_c0_f3=8230053000
+ vco_c0_f4=8360800000
+ vco_c0_f5=8470493000
+ vco_c0_f6=8542005000
+ vco_c0_f7=8561643000
+ vco_c0_f8=8564466000
+ vco_c0_f9=8566681000
+ vco_c0_f10=8568973000
+ vco_c0_d0=717885000
+ vco_c0_d1=1087243997
+ vco_c0_d2=1379865488
+ vco_c0_d3=1369269081
+ vco_c0_d4=1192982089
+ vco_c0_d5=865800150.8
+ vco_c0_d6=308141010.6
+ vco_c0_d7=49363852.01
+ vco_c0_d8=24823124.26
+ vco_c0_d9=22528422.45
+ vco_c0_d10=23305000
+ vco_c1_f0=7516693000
+ vco_c1_f1=7591674000
+ vco_c1_f2=7713664000
+ vco_c1_f3=7854645000
+ vco_c1_f4=7982682000
+ vco_c1_f5=8083732000
+ vco_c1_f6=8132629000
+ vco_c1_f7=8139679000
+ vco_c1_f8=8141636000
+ vco_c1_f9=8143565000
+ vco_c1_f10=8145543000
+ vco_c1_d0=514765000
+ vco_c1_d1=928759278.3
+ vco_c1_d2=1307997626
+ vco_c1_d3=1341975949
+ vco_c1_d4=1129539332
+ vco_c1_d5=659038440.2
+ vco_c1_d6=123232291.3
+ vco_c1_d7=30635838.79
+ vco_c1_d8=19428991.25
+ vco_c1_d9=19531927.31
+ vco_c1_d10=20025000
+ vco_c2_f0=7230390000
+ vco_c2_f1=7291348000
+ vco_c2_f2=7405490000
+ vco_c2_f3=7544399000
+ vco_c2_f4=7670485000
+ vco_c2_f5=7758930000
+ vco_c2_f6=7786228000
+ vco_c2_f7=7789026000
+ vco_c2_f8=7790667000
+ vco_c2_f9=7792373000
+ vco_c2_f10=7794120000
+ vco_c2_d0=343660000
+ vco_c2_d1=794730786.5
+ vco_c2_d2=1253134829
+ vco_c2_d3=1321872501
+ vco_c2_d4=1039633085
+ vco_c2_d5=417195270.6
+ vco_c2_d6=50757445.51
+ vco_c2_d7=20687172.79
+ vco_c2_d8=16728688.38
+ vco_c2_d9=17262565.88
+ vco_c2_d10=17675000
+ vco_c3_f0=6960368000
+ vco_c3_f1=7009845000
+ vco_c3_f2=7115171000
+ vco_c3_f3=7249134000
+ vco_c3_f4=7369773000
+ vco_c3_f5=7442865000
+ vco_c3_f6=7456985000
+ vco_c3_f7=7458677000
+ vco_c3_f8=7460064000
+ vco_c3_f9=7461536000
+ vco_c3_f10=7463128000
+ vco_c3_d0=215525000
+ vco_c3_d1=673270479.5
+ vco_c3_d2=1179309282
+ vco_c3_d3=1269523598
+ vco_c3_d4=910308189
+ vco_c3_d5=236678218.6
+ vco_c3_d6=30218871.74
+ vco_c3_d7=15243936.34
+ vco_c3_d8=14282364.46
+ vco_c3_d9=15296501.31
+ vco_c3_d10=16520000
+ noise_nf_dsb_db=4.475
+ gm_eff=0.032520747
+ gm_f0=7689735900
+ gm_q=1.8224294
+ gm_a3=10.40527
+ lo_low=7499665700
+ lo_mid=7998440300
+ lo_high=8500354300
+ quad_switch_low=0.61850998
+ quad_switch_mid=0.62502014
+ quad_switch_high=0.62833715
+ load_r_low=126.66889
+ load_r_mid=129.27445
+ load_r_high=120.85152
+ if_c=1.866757e-13
+ quad_a3=4.5069805
+ quad_fp=1e+12
+ buf_gain=0.83989293
+ buf_rout=185.0805
+ buf_cout=1.7076209e-14
+ buf_vcm=0.53235419
+ rf_rs=74.591441
+ rf_ls=2.7517418e-09
+ rf_cs=1.4840555e-13
+ supply_i=0.0083296436
+ vlo_i=8.6987753e-05
+ bias_r=8676.6406)
.endl slow

.lib fast
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=8184829000
+ vco_c0_f1=8202642000
+ vco_c0_f2=8233009000
+ vco_c0_f3=8299392000
+ vco_c0_f4=8446105000
+ vco_c0_f5=8645251000
+ vco_c0_f6=8833179000
+ vco_c0_f7=8971483000
+ vco_c0_f8=9026466000
+ vco_c0_f9=9034836000
+ vco_c0_f10=9037971000
+ vco_c0_d0=115360000
+ vco_c0_d1=224544363.2
+ vco_c0_d2=416713707.7
+ vco_c0_d3=914071505.7
+ vco_c0_d4=1689550198
+ vco_c0_d5=1933744426
+ vco_c0_d6=1593417820
+ vco_c0_d7=786847416.7
+ vco_c0_d8=145283636.1
+ vco_c0_d9=45614863.1
+ vco_c0_d10=7837500
+ vco_c1_f0=7887136000
+ vco_c1_f1=7902995000
+ vco_c1_f2=7929997000
+ vco_c1_f3=7989253000
+ vco_c1_f4=8118063000
+ vco_c1_f5=8291634000
+ vco_c1_f6=8457898000
+ vco_c1_f7=8580494000
+ vco_c1_f8=8629741000
+ vco_c1_f9=8637334000
+ vco_c1_f10=8640119000
+ vco_c1_d0=102875000
+ vco_c1_d1=199820217.9
+ vco_c1_d2=370987157.6
+ vco_c1_d3=811711352.4
+ vco_c1_d4=1478775486
+ vco_c1_d5=1698389439
+ vco_c1_d6=1411292761
+ vco_c1_d7=702674559
+ vco_c1_d8=131573705.5
+ vco_c1_d9=40752563.11
+ vco_c1_d10=6962500
+ vco_c2_f0=7629953000
+ vco_c2_f1=7644035000
+ vco_c2_f2=7667521000
+ vco_c2_f3=7717389000
+ vco_c2_f4=7832777000
+ vco_c2_f5=8001089000
+ vco_c2_f6=8162015000
+ vco_c2_f7=8269541000
+ vco_c2_f8=8301829000
+ vco_c2_f9=8306482000
+ vco_c2_f10=8308854000
+ vco_c2_d0=93800000
+ vco_c2_d1=176069980.8
+ vco_c2_d2=319328147.9
+ vco_c2_d3=696394537.4
+ vco_c2_d4=1369135358
+ vco_c2_d5=1645361526
+ vco_c2_d6=1289148829
+ vco_c2_d7=496631165.4
+ vco_c2_d8=81338384.99
+ vco_c2_d9=31421824.91
+ vco_c2_d10=12315000
+ vco_c3_f0=7390916000
+ vco_c3_f1=7403648000
+ vco_c3_f2=7424926000
+ vco_c3_f3=7470299000
+ vco_c3_f4=7573351000
+ vco_c3_f5=7722037000
+ vco_c3_f6=7865513000
+ vco_c3_f7=7963373000
+ vco_c3_f8=7994159000
+ vco_c3_f9=7998487000
+ vco_c3_f10=8000603000
+ vco_c3_d0=84590000
+ vco_c3_d1=159312846.8
+ vco_c3_d2=289702088.2
+ vco_c3_d3=630052672.5
+ vco_c3_d4=1217328307
+ vco_c3_d5=1460345461
+ vco_c3_d6=1163569576
+ vco_c3_d7=468373359.5
+ vco_c3_d8=75890988.21
+ vco_c3_d9=28423488.52
+ vco_c3_d10=10100000
+ noise_nf_dsb_db=5.448
+ gm_eff=0.028391794
+ gm_f0=8475403500
+ gm_q=1.8406736
+ gm_a3=9.693985
+ lo_low=7499806800
+ lo_mid=7997827900
+ lo_high=8501740800
+ quad_switch_low=0.62010758
+ quad_switch_mid=0.62040299
+ quad_switch_high=0.62290104
+ load_r_low=136.62133
+ load_r_mid=138.39778
+ load_r_high=138.4321
+ if_c=1.5481281e-13
+ quad_a3=1.7555551
+ quad_fp=1e+12
+ buf_gain=0.82459762
+ buf_rout=209.00378
+ buf_cout=1.3473152e-14
+ buf_vcm=0.67614456
+ rf_rs=81.894099
+ rf_ls=2.716692e-09
+ rf_cs=1.2508972e-13
+ supply_i=0.0077800661
+ vlo_i=0.00011970708
+ bias_r=7719.8581)
.endl fast
