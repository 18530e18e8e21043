* gablo_core, extracted by Magic
.subckt gablo_core tp tn vdd vss
X0 tp vdd tn vss sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.25u l=0.13u
Rw0 tp tp__label0xt0 0.08216
Rw1 tp__label0xt0 tp__label0xt1 16.2609
rw2 tn tn__label1xt0 9
rtail vss tail 120
C0 tp 0 2.5f
Rfloat0 net_1_2 0 1e15
.ends gablo_core
