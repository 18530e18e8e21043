* Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit
* Command: tclsh model/fit.tcl -tuning build/model/tuning -check build/model/check -lib model/gablo_corners.lib -records doc/records/tuning.csv
* Tuning: signoff sim benches/records.toml tuning --corner typical,slow,fast --out build/model/tuning
* Blocks: signoff sim signoff/gablo.toml model noise --corner typical,slow,fast --out build/model/check
* Run: commit 9e858e336c7e8388f682d81480208e39f6f6d513, extracted netlist

.lib typical
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=7998688000
+ vco_c0_f1=8031252000
+ vco_c0_f2=8110411000
+ vco_c0_f3=8251025000
+ vco_c0_f4=8417875000
+ vco_c0_f5=8569890000
+ vco_c0_f6=8690207000
+ vco_c0_f7=8752095000
+ vco_c0_f8=8762882000
+ vco_c0_f9=8765653000
+ vco_c0_f10=8768143000
+ vco_c0_d0=92665000
+ vco_c0_d1=461450851.8
+ vco_c0_d2=1012941865
+ vco_c0_d3=1526126369
+ vco_c0_d4=1590874053
+ vco_c0_d5=1343212605
+ vco_c0_d6=817340742.1
+ vco_c0_d7=183718157.8
+ vco_c0_d8=44093195.16
+ vco_c0_d9=26229956.28
+ vco_c0_d10=23495000
+ vco_c1_f0=7680808000
+ vco_c1_f1=7707910000
+ vco_c1_f2=7773714000
+ vco_c1_f3=7898463000
+ vco_c1_f4=8052430000
+ vco_c1_f5=8195171000
+ vco_c1_f6=8302498000
+ vco_c1_f7=8347205000
+ vco_c1_f8=8353413000
+ vco_c1_f9=8355641000
+ vco_c1_f10=8357769000
+ vco_c1_d0=77510000
+ vco_c1_d1=383919231.9
+ vco_c1_d2=861595797.1
+ vco_c1_d3=1378265280
+ vco_c1_d4=1481416311
+ vco_c1_d5=1225263793
+ vco_c1_d6=631209885.8
+ vco_c1_d7=109021332
+ vco_c1_d8=32791427.22
+ vco_c1_d9=21768521.58
+ vco_c1_d10=20780000
+ vco_c2_f0=7406545000
+ vco_c2_f1=7429180000
+ vco_c2_f2=7482927000
+ vco_c2_f3=7596922000
+ vco_c2_f4=7746752000
+ vco_c2_f5=7885265000
+ vco_c2_f6=7978175000
+ vco_c2_f7=8004664000
+ vco_c2_f8=8007725000
+ vco_c2_f9=8009587000
+ vco_c2_f10=8011498000
+ vco_c2_d0=70790000
+ vco_c2_d1=318547130.2
+ vco_c2_d2=730513439.1
+ vco_c2_d3=1294787897
+ vco_c2_d4=1439494130
+ vco_c2_d5=1112183563
+ vco_c2_d6=412246834.6
+ vco_c2_d7=54878395.26
+ vco_c2_d8=23154913.67
+ vco_c2_d9=18861818.18
+ vco_c2_d10=19355000
+ vco_c3_f0=7158128000
+ vco_c3_f1=7177928000
+ vco_c3_f2=7224091000
+ vco_c3_f3=7326497000
+ vco_c3_f4=7465548000
+ vco_c3_f5=7594194000
+ vco_c3_f6=7674656000
+ vco_c3_f7=7693318000
+ vco_c3_f8=7695680000
+ vco_c3_f9=7697329000
+ vco_c3_f10=7699025000
+ vco_c3_d0=66185000
+ vco_c3_d1=277133362.6
+ vco_c3_d2=636386888
+ vco_c3_d3=1179477647
+ vco_c3_d4=1336462863
+ vco_c3_d5=990025675.9
+ vco_c3_d6=302970389.4
+ vco_c3_d7=41932690.26
+ vco_c3_d8=19421281.48
+ vco_c3_d9=16721698.06
+ vco_c3_d10=17195000
+ noise_nf_dsb_db=4.839
+ gm_eff=0.030689613
+ gm_f0=8047120400
+ gm_q=1.844089
+ gm_a3=13.682275
+ lo_low=7500556500
+ lo_mid=8000096800
+ lo_high=8500313600
+ quad_switch_low=0.61533848
+ quad_switch_mid=0.6206919
+ quad_switch_high=0.62475095
+ load_r_low=129.45957
+ load_r_mid=133.16845
+ load_r_high=132.45349
+ if_c=1.7860769e-13
+ quad_a3=174.54019
+ quad_fp=277072950
+ buf_gain=0.82999912
+ buf_rout=198.22298
+ buf_cout=1.5582664e-14
+ buf_vcm=0.60040373
+ rf_rs=78.276631
+ rf_ls=2.7372329e-09
+ rf_cs=1.3703301e-13
+ supply_i=0.0080862552
+ vlo_i=0.00010182581
+ bias_r=8233.7883)
.endl typical

.lib slow
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=7861082000
+ vco_c0_f1=7949710000
+ vco_c0_f2=8079702000
+ vco_c0_f3=8222178000
+ vco_c0_f4=8351991000
+ vco_c0_f5=8459997000
+ vco_c0_f6=8528919000
+ vco_c0_f7=8546444000
+ vco_c0_f8=8549080000
+ vco_c0_f9=8551202000
+ vco_c0_f10=8553429000
+ vco_c0_d0=679460000
+ vco_c0_d1=1053968619
+ vco_c0_d2=1359480026
+ vco_c0_d3=1358500489
+ vco_c0_d4=1179096950
+ vco_c0_d5=841471054
+ vco_c0_d6=279444758.1
+ vco_c0_d7=45826992.71
+ vco_c0_d8=23512366.54
+ vco_c0_d9=21732324.67
+ vco_c0_d10=22795000
+ vco_c1_f0=7519099000
+ vco_c1_f1=7590763000
+ vco_c1_f2=7710096000
+ vco_c1_f3=7850922000
+ vco_c1_f4=7978778000
+ vco_c1_f5=8078121000
+ vco_c1_f6=8122905000
+ vco_c1_f7=8128711000
+ vco_c1_f8=8130560000
+ vco_c1_f9=8132428000
+ vco_c1_f10=8134361000
+ vco_c1_d0=478295000
+ vco_c1_d1=895498893.9
+ vco_c1_d2=1291916794
+ vco_c1_d3=1340279517
+ vco_c1_d4=1118103390
+ vco_c1_d5=617368974.9
+ vco_c1_d6=102793399.5
+ vco_c1_d7=28047796.21
+ vco_c1_d8=18584514.39
+ vco_c1_d9=18999442.25
+ vco_c1_d10=19655000
+ vco_c2_f0=7228039000
+ vco_c2_f1=7285945000
+ vco_c2_f2=7397248000
+ vco_c2_f3=7535398000
+ vco_c2_f4=7661093000
+ vco_c2_f5=7746832000
+ vco_c2_f6=7770308000
+ vco_c2_f7=7772646000
+ vco_c2_f8=7774205000
+ vco_c2_f9=7775851000
+ vco_c2_f10=7777555000
+ vco_c2_d0=312075000
+ vco_c2_d1=761792991.9
+ vco_c2_d2=1232818162
+ vco_c2_d3=1316285262
+ vco_c2_d4=1019416329
+ vco_c2_d5=368595662.5
+ vco_c2_d6=42524899.67
+ vco_c2_d7=18706399.79
+ vco_c2_d8=16013191.89
+ vco_c2_d9=16744979.1
+ vco_c2_d10=17330000
+ vco_c3_f0=6965004000
+ vco_c3_f1=7012040000
+ vco_c3_f2=7114801000
+ vco_c3_f3=7248601000
+ vco_c3_f4=7368852000
+ vco_c3_f5=7437848000
+ vco_c3_f6=7449177000
+ vco_c3_f7=7450721000
+ vco_c3_f8=7452105000
+ vco_c3_f9=7453559000
+ vco_c3_f10=7455070000
+ vco_c3_d0=191735000
+ vco_c3_d1=645335540.2
+ vco_c3_d2=1162441975
+ vco_c3_d3=1266642036
+ vco_c3_d4=876826369.3
+ vco_c3_d5=194623264
+ vco_c3_d6=27176223.1
+ vco_c3_d7=14596284.15
+ vco_c3_d8=14181367.16
+ vco_c3_d9=14819521.08
+ vco_c3_d10=15395000
+ noise_nf_dsb_db=4.471
+ gm_eff=0.032369133
+ gm_f0=7706633500
+ gm_q=1.8475544
+ gm_a3=13.951046
+ lo_low=7499366800
+ lo_mid=8000162300
+ lo_high=8499616200
+ quad_switch_low=0.61476442
+ quad_switch_mid=0.62272024
+ quad_switch_high=0.62694606
+ load_r_low=125.66703
+ load_r_mid=127.92987
+ load_r_high=118.85673
+ if_c=1.9157502e-13
+ quad_a3=1962885.3
+ quad_fp=10000000
+ buf_gain=0.83937888
+ buf_rout=185.07792
+ buf_cout=1.7034171e-14
+ buf_vcm=0.53235419
+ rf_rs=74.778987
+ rf_ls=2.7504446e-09
+ rf_cs=1.4842304e-13
+ supply_i=0.0083296436
+ vlo_i=8.6987753e-05
+ bias_r=8676.6406)
.endl slow

.lib fast
.model gablo_model gablo_va (
+ vco_vtune_min=0.1
+ vco_vtune_max=1.1
+ vco_c0_f0=8169542000
+ vco_c0_f1=8186862000
+ vco_c0_f2=8216250000
+ vco_c0_f3=8280226000
+ vco_c0_f4=8421511000
+ vco_c0_f5=8614558000
+ vco_c0_f6=8797971000
+ vco_c0_f7=8931749000
+ vco_c0_f8=8983565000
+ vco_c0_f9=8991390000
+ vco_c0_f10=8994382000
+ vco_c0_d0=112860000
+ vco_c0_d1=217949884.4
+ vco_c0_d2=402751957.5
+ vco_c0_d3=880717638.5
+ vco_c0_d4=1631590479
+ vco_c0_d5=1881067280
+ vco_c0_d6=1547119831
+ vco_c0_d7=746989757
+ vco_c0_d8=135966935.5
+ vco_c0_d9=43288157.53
+ vco_c0_d10=7480000
+ vco_c1_f0=7874379000
+ vco_c1_f1=7889704000
+ vco_c1_f2=7915661000
+ vco_c1_f3=7972109000
+ vco_c1_f4=8095696000
+ vco_c1_f5=8265922000
+ vco_c1_f6=8429760000
+ vco_c1_f7=8548361000
+ vco_c1_f8=8593024000
+ vco_c1_f9=8599539000
+ vco_c1_f10=8602156000
+ vco_c1_d0=100090000
+ vco_c1_d1=192718872.6
+ vco_c1_d2=355614522.4
+ vco_c1_d3=774986972.1
+ vco_c1_d4=1432048321
+ vco_c1_d5=1669709241
+ vco_c1_d6=1375967953
+ vco_c1_d7=648897057.9
+ vco_c1_d8=113712706.6
+ vco_c1_d9=37340681.12
+ vco_c1_d10=6680000
+ vco_c2_f0=7614328000
+ vco_c2_f1=7627941000
+ vco_c2_f2=7650552000
+ vco_c2_f3=7698216000
+ vco_c2_f4=7808523000
+ vco_c2_f5=7972358000
+ vco_c2_f6=8129732000
+ vco_c2_f7=8232612000
+ vco_c2_f8=8261807000
+ vco_c2_f9=8265916000
+ vco_c2_f10=8268150000
+ vco_c2_d0=91140000
+ vco_c2_d1=169944535.7
+ vco_c2_d2=306718094.3
+ vco_c2_d3=665650384.9
+ vco_c2_d4=1318451558
+ vco_c2_d5=1605395197
+ vco_c2_d6=1244218119
+ vco_c2_d7=454829695.2
+ vco_c2_d8=72040748.86
+ vco_c2_d9=28943736.4
+ vco_c2_d10=12965000
+ vco_c3_f0=7381678000
+ vco_c3_f1=7393975000
+ vco_c3_f2=7414393000
+ vco_c3_f3=7457447000
+ vco_c3_f4=7556293000
+ vco_c3_f5=7702650000
+ vco_c3_f6=7844327000
+ vco_c3_f7=7937392000
+ vco_c3_f8=7963973000
+ vco_c3_f9=7967675000
+ vco_c3_f10=7969668000
+ vco_c3_d0=82365000
+ vco_c3_d1=153495427.8
+ vco_c3_d2=276996651.1
+ vco_c3_d3=599818982.9
+ vco_c3_d4=1179985891
+ vco_c3_d5=1439789795
+ vco_c3_d6=1123375451
+ vco_c3_d7=413513325.1
+ vco_c3_d8=64988846.55
+ vco_c3_d9=25910749.78
+ vco_c3_d10=11385000
+ noise_nf_dsb_db=5.577
+ gm_eff=0.028447188
+ gm_f0=8489141700
+ gm_q=1.8456391
+ gm_a3=11.11756
+ lo_low=7499051100
+ lo_mid=8000816900
+ lo_high=8500952800
+ quad_switch_low=0.61614047
+ quad_switch_mid=0.61737991
+ quad_switch_high=0.62030661
+ load_r_low=136.55278
+ load_r_mid=137.99597
+ load_r_high=138.11968
+ if_c=1.5669181e-13
+ quad_a3=1708087.9
+ quad_fp=10000000
+ buf_gain=0.82390452
+ buf_rout=208.9988
+ buf_cout=1.3350443e-14
+ buf_vcm=0.67614456
+ rf_rs=82.134695
+ rf_ls=2.7145141e-09
+ rf_cs=1.2511018e-13
+ supply_i=0.0077800661
+ vlo_i=0.00011970707
+ bias_r=7719.8581)
.endl fast
