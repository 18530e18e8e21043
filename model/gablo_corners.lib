* Gablo model parameters by corner, written by model/fit.tcl (make model); do not edit
* Command: tclsh model/fit.tcl -tuning build/model/tuning -check build/model/check -lib model/gablo_corners.lib -records doc/records/tuning.csv
* Tuning: signoff sim benches/records.toml tuning --corner typical,slow,fast --out build/model/tuning
* Blocks: signoff sim signoff/gablo.toml model noise --corner typical,slow,fast --out build/model/check
* Run: commit dd74731fb9ce65d124cfa338e8eba3cc17ebc274, extracted netlist

.lib typical
.model gablo_model gablo_va (
+ vco_c0_k0=8600662613
+ vco_c0_k1=1379206790
+ vco_c0_k2=-1530877010
+ vco_c0_k3=-3383156250
+ vco_c0_k4=3351465618
+ vco_c0_k5=4196330128
+ vco_c1_k0=8221883702
+ vco_c1_k1=1279346772
+ vco_c1_k2=-1579744901
+ vco_c1_k3=-3597565997
+ vco_c1_k4=3683767483
+ vco_c1_k5=5174198718
+ vco_c2_k0=7912961068
+ vco_c2_k1=1191954661
+ vco_c2_k2=-1666505857
+ vco_c2_k3=-3644744755
+ vco_c2_k4=4100049534
+ vco_c2_k5=5618076923
+ vco_c3_k0=7610192117
+ vco_c3_k1=1087158593
+ vco_c3_k2=-1646243969
+ vco_c3_k3=-3452933858
+ vco_c3_k4=4167916667
+ vco_c3_k5=5463397436
+ noise_nf_dsb_db=4.788
+ gm_eff=0.056297462
+ gm_a3=105.00417
+ quad_a3=638.38792
+ quad_switch=0.62458686
+ load_r=132.71288
+ buf_gain=0.8305018
+ buf_rout=201.70126
+ buf_cout=1.6001827e-14
+ buf_vcm=0.60256957
+ rf_rs=75.597838
+ rf_ls=2.7581446e-09
+ rf_cs=1.3576867e-13
+ supply_i=0.0079389271
+ vlo_i=0.00010182581
+ bias_r=8228.0402)
.endl typical

.lib slow
.model gablo_model gablo_va (
+ vco_c0_k0=8484650918
+ vco_c0_k1=894938818.2
+ vco_c0_k2=-1731672727
+ vco_c0_k3=-1016302156
+ vco_c0_k4=3050780886
+ vco_c0_k5=1136089744
+ vco_c1_k0=8093955807
+ vco_c1_k1=749607509.3
+ vco_c1_k2=-1914869726
+ vco_c1_k3=-205621503.5
+ vco_c1_k4=3836459790
+ vco_c1_k5=-1019935897
+ vco_c2_k0=7765741145
+ vco_c2_k1=614156065.3
+ vco_c2_k2=-1980928992
+ vco_c2_k3=626071241.3
+ vco_c2_k4=4230405012
+ vco_c2_k5=-3227916667
+ vco_c3_k0=7448727012
+ vco_c3_k1=487726990.7
+ vco_c3_k2=-1963512325
+ vco_c3_k3=1385001894
+ vco_c3_k4=4357724359
+ vco_c3_k5=-5227788462
+ noise_nf_dsb_db=4.455
+ gm_eff=0.055393794
+ gm_a3=88.169244
+ quad_a3=919.74425
+ quad_switch=0.62578274
+ load_r=127.57985
+ buf_gain=0.8398333
+ buf_rout=187.45377
+ buf_cout=1.7316311e-14
+ buf_vcm=0.53385586
+ rf_rs=72.579893
+ rf_ls=2.7668207e-09
+ rf_cs=1.4730338e-13
+ supply_i=0.0082297664
+ vlo_i=8.6987751e-05
+ bias_r=8673.2307)
.endl slow

.lib fast
.model gablo_model gablo_va (
+ vco_c0_k0=8663192035
+ vco_c0_k1=1845524592
+ vco_c0_k2=-64820716.78
+ vco_c0_k3=-6902430216
+ vco_c0_k4=-64921328.67
+ vco_c0_k5=1.182996795e+10
+ vco_c1_k0=8308691373
+ vco_c1_k1=1692093339
+ vco_c1_k2=-81368181.82
+ vco_c1_k3=-6754952069
+ vco_c1_k4=-16037296.04
+ vco_c1_k5=1.213349359e+10
+ vco_c2_k0=8021283315
+ vco_c2_k1=1618956270
+ vco_c2_k2=-139172639.9
+ vco_c2_k3=-7123690632
+ vco_c2_k4=141319930.1
+ vco_c2_k5=1.361825321e+10
+ vco_c3_k0=7738366914
+ vco_c3_k1=1486659860
+ vco_c3_k2=-149682313.5
+ vco_c3_k3=-6770931891
+ vco_c3_k4=188429487.2
+ vco_c3_k5=1.3213125e+10
+ noise_nf_dsb_db=5.346
+ gm_eff=0.054890906
+ gm_a3=109.50409
+ quad_a3=816.68588
+ quad_switch=0.62253723
+ load_r=138.01875
+ buf_gain=0.8245004
+ buf_rout=214.00343
+ buf_cout=1.3877586e-14
+ buf_vcm=0.67936385
+ rf_rs=78.74324
+ rf_ls=2.7421771e-09
+ rf_cs=1.2365577e-13
+ supply_i=0.0075539395
+ vlo_i=0.000119707
+ bias_r=7709.5793)
.endl fast
