* gablo_core in the style of an extracted netlist: flat, nets joined by
* underscores, MOS devices renumbered, wire loads as plain capacitors, two
* devices split into parallel parts
.subckt gablo_core tp tn gp gn ep en ifp ifn ibias vtune b0 b1 vlo vdd vss
X0 tp xvco_gvp cap_cmim w=19u l=19u m=1
X1 tn xvco_gvn cap_cmim w=19u l=19u m=1
X2 tp tn cap_cmim w=9.2u l=9.2u m=1
X3 tp xvco_d1p cap_cmim w=11.2u l=11.2u m=1
X4 tn xvco_d1n cap_cmim w=11.2u l=11.2u m=1
X5 tp xvco_d0p cap_cmim w=7.9u l=7.9u m=1
X6 tn xvco_d0n cap_cmim w=7.9u l=7.9u m=1
X7 tp xquad_gqp cap_cmim w=12u l=12u m=1
X8 tn xquad_gqn cap_cmim w=12u l=12u m=1
X9 ip xifbuf_gbp cap_cmim w=25u l=25u m=1
X10 in xifbuf_gbn cap_cmim w=25u l=25u m=1
X11 xgm_bq2 en cap_cmim w=12u l=12u m=1
X12 xgm_bq1 ep cap_cmim w=12u l=12u m=1
X13 gn xgm_bq2 cap_cmim w=20u l=20u m=1
X14 gp xgm_bq1 cap_cmim w=20u l=20u m=1
C15 tp vss 20f
C16 tn vss 20f
C17 ip vss 10f
C18 in vss 10f
C19 xquad_gqp vss 5f
C20 xquad_gqn vss 5f
C21 ifp vss 10f
C22 ifn vss 10f
C23 cp vss 10f
C24 cn vss 10f
C25 xgm_bq2 vss 5f
C26 xgm_bq1 vss 5f
C27 pref vdd 5f
xgm_xqp2 pref xgm_bq2 vss vss npn13g2 nx=1
xgm_xqp1 pref xgm_bq1 vss vss npn13g2 nx=1
xgm_xq2 cn xgm_bq2 en vss npn13g2 nx=10
xgm_xq1 cp xgm_bq1 ep vss npn13g2 nx=10
xgm_xd1 ibias xgm_bd1 xgm_ed vss npn13g2 nx=1
X28 xvco_vbv xvco_gvp vss rhigh w=0.5u l=20u m=1 b=0
X29 xvco_vbv xvco_gvn vss rhigh w=0.5u l=20u m=1 b=0
X30 xvco_vbv vss vss rhigh w=1u l=19u m=1 b=0
X31 vlo xvco_vbv vss rhigh w=1u l=8u m=1 b=0
X32 xvco_vbv xvco_d1p vss rhigh w=0.5u l=100u m=1 b=0
X33 xvco_vbv xvco_d1n vss rhigh w=0.5u l=100u m=1 b=0
X34 xvco_vbv xvco_d0p vss rhigh w=0.5u l=100u m=1 b=0
X35 xvco_vbv xvco_d0n vss rhigh w=0.5u l=100u m=1 b=0
X36 vlo xquad_gqp vss rhigh w=0.5u l=20u m=1 b=0
X37 vlo xquad_gqn vss rhigh w=0.5u l=20u m=1 b=0
X38 vlo xifbuf_gbp vss rhigh w=0.5u l=30u m=1 b=0
X39 vlo xifbuf_gbn vss rhigh w=0.5u l=30u m=1 b=0
X40 vdd ibias vss rhigh w=0.5u l=60u m=1 b=0
X41 xgm_ed vss vss rppd w=1u l=1.1u m=1 b=0
X42 ibias xgm_bd1 vss rppd w=0.5u l=48u m=1 b=0
X43 ibias xgm_bq2 vss rppd w=1u l=3.5u m=1 b=0
X44 ibias xgm_bq1 vss rppd w=1u l=3.5u m=1 b=0
X45 vtune xvco_gvp vtune vss sg13_lv_nmos w=48u l=0.5u ng=8 m=1
X46 vtune xvco_gvn vtune vss sg13_lv_nmos w=48u l=0.5u ng=8 m=1
X47 xvco_d1p b1 vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
X48 xvco_d1n b1 vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
X49 xvco_d0p b0 vss vss sg13_lv_nmos w=90u l=0.13u ng=18 m=1
X50 xvco_d0n b0 vss vss sg13_lv_nmos w=90u l=0.13u ng=18 m=1
X51 tp tn ip vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
X52 tn tp in vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
X53 tp tn in vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
X54 tn tp ip vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
X55 in xquad_gqp cn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
X56 ip xquad_gqn cn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
X57 in xquad_gqn cp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
X58 ip xquad_gqp cp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
X59 ifp nref vss vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
X60 vss nref ifp vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
X61 ifp nref vss vss sg13_lv_nmos w=12u l=0.5u ng=3 m=1
X62 ifn nref vss vss sg13_lv_nmos w=36u l=0.5u ng=9 m=1
X63 nref nref vss vss sg13_lv_nmos w=4.5u l=0.5u ng=1 m=1
X64 vdd xifbuf_gbp ifp vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1
X65 vdd xifbuf_gbn ifn vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1
X66 nref pref vdd vdd sg13_lv_pmos w=2.6u l=0.3u ng=1 m=1
X67 pref pref vdd vdd sg13_lv_pmos w=13u l=0.3u ng=2 m=1
X68 cn pref vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1
X69 cp pref vdd vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
X70 vdd pref cp vdd sg13_lv_pmos w=20u l=0.3u ng=4 m=1
Cw0 net_12_5_30_1 xvco_vbv 0.2f
Rfloat0 net_12_5_30_1 0 1e15
.ends gablo_core
