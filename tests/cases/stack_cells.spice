* Leaf cells of the stack as xschem netlisted them, .subckt lines restored
.subckt gablo_gm gp gn ep en cp cn ibias pref vdd vss
XQ1 cp bq1 ep vss npn13G2 Nx=10
XQ2 cn bq2 en vss npn13G2 Nx=10
XCx1 bq1 ep cap_cmim w=12u l=12u m=1
XCx2 bq2 en cap_cmim w=12u l=12u m=1
XCin1 gp bq1 cap_cmim w=20u l=20u m=1
XCin2 gn bq2 cap_cmim w=20u l=20u m=1
XRb1 ibias bq1 vss rppd w=1u l=3.5u m=1 b=0
XRb2 ibias bq2 vss rppd w=1u l=3.5u m=1 b=0
XQp1 pref bq1 vss vss npn13G2 Nx=1
XQp2 pref bq2 vss vss npn13G2 Nx=1
XWcp cp vss cparasitic C=10f
XWcn cn vss cparasitic C=10f
XWb1 bq1 vss cparasitic C=5f
XWb2 bq2 vss cparasitic C=5f
XD1 ibias bd1 ed vss npn13G2 Nx=1
XRe ed vss vss rppd w=1u l=1.1u m=1 b=0
XRd ibias bd1 vss rppd w=0.5u l=48u m=1 b=0
XRk vdd ibias vss rhigh w=0.5u l=60u m=1 b=0
.ends

.subckt gablo_bleed vdd cp cn pref nref
XM7 cp pref vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1
XM8 cn pref vdd vdd sg13_lv_pmos w=40u l=0.3u ng=8 m=1
XMd pref pref vdd vdd sg13_lv_pmos w=13u l=0.3u ng=2 m=1
XWpref pref vdd cparasitic C=5f
XMn nref pref vdd vdd sg13_lv_pmos w=2.6u l=0.3u ng=1 m=1
.ends

.subckt gablo_quad tp tn vlo cp cn ip in vss
XCqp tp gqp cap_cmim w=12u l=12u m=1
XCqn tn gqn cap_cmim w=12u l=12u m=1
XRqp vlo gqp vss rhigh w=0.5u l=20u m=1 b=0
XRqn vlo gqn vss rhigh w=0.5u l=20u m=1 b=0
XWgp gqp vss cparasitic C=5f
XWgn gqn vss cparasitic C=5f
XM3 ip gqp cp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM4 in gqn cp vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM5 ip gqn cn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
XM6 in gqp cn vss sg13_lv_nmos w=20u l=0.13u ng=4 m=1
.ends

.subckt gablo_vco tp tn ip in vtune b0 b1 vlo vss
XM9 tp tn ip vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
XM10 tn tp ip vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
XM11 tp tn in vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
XM12 tn tp in vss sg13_lv_nmos w=17u l=0.13u ng=4 m=1
XWtp tp vss cparasitic C=20f
XWtn tn vss cparasitic C=20f
XWip ip vss cparasitic C=10f
XWin in vss cparasitic C=10f
XCvp tp gvp cap_cmim w=19u l=19u m=1
XCvn tn gvn cap_cmim w=19u l=19u m=1
XRvp vbv gvp vss rhigh w=0.5u l=20u m=1 b=0
XRvn vbv gvn vss rhigh w=0.5u l=20u m=1 b=0
XMvp vtune gvp vtune vss sg13_lv_nmos w=48u l=0.5u ng=8 m=1
XMvn vtune gvn vtune vss sg13_lv_nmos w=48u l=0.5u ng=8 m=1
XCb0p tp d0p cap_cmim w=7.9u l=7.9u m=1
XCb0n tn d0n cap_cmim w=7.9u l=7.9u m=1
XRs0p vbv d0p vss rhigh w=0.5u l=100u m=1 b=0
XRs0n vbv d0n vss rhigh w=0.5u l=100u m=1 b=0
XMs0p d0p b0 vss vss sg13_lv_nmos w=90u l=0.13u ng=18 m=1
XMs0n d0n b0 vss vss sg13_lv_nmos w=90u l=0.13u ng=18 m=1
XCb1p tp d1p cap_cmim w=11.2u l=11.2u m=1
XCb1n tn d1n cap_cmim w=11.2u l=11.2u m=1
XRs1p vbv d1p vss rhigh w=0.5u l=100u m=1 b=0
XRs1n vbv d1n vss rhigh w=0.5u l=100u m=1 b=0
XMs1p d1p b1 vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
XMs1n d1n b1 vss vss sg13_lv_nmos w=200u l=0.13u ng=40 m=1
XRv1 vlo vbv vss rhigh w=1u l=8u m=1 b=0
XRv2 vbv vss vss rhigh w=1u l=19u m=1 b=0
XCf tp tn cap_cmim w=9.2u l=9.2u m=1
.ends

.subckt gablo_ifbuf ip in ifp ifn vlo nref vdd vss
XCbp ip gbp cap_cmim w=25u l=25u m=1
XCbn in gbn cap_cmim w=25u l=25u m=1
XRbp vlo gbp vss rhigh w=0.5u l=30u m=1 b=0
XRbn vlo gbn vss rhigh w=0.5u l=30u m=1 b=0
XMfp vdd gbp ifp vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1
XMfn vdd gbn ifn vss sg13_lv_nmos w=48u l=0.13u ng=8 m=1
XMsp ifp nref vss vss sg13_lv_nmos w=36u l=0.5u ng=9 m=1
XMsn ifn nref vss vss sg13_lv_nmos w=36u l=0.5u ng=9 m=1
XMnd nref nref vss vss sg13_lv_nmos w=4.5u l=0.5u ng=1 m=1
XWfp ifp vss cparasitic C=10f
XWfn ifn vss cparasitic C=10f
.ends

