v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {split cross-coupled pairs, about 0.45 mA each
IF load near 1/gm, wide enough to start
the lowest code hot within 15 ns} -200 -180 0 0 0.3 0.3 {}
T {tank and IF} -560 80 0 0 0.3 0.3 {}
T {varactors, inversion-mode NMOS with S/D at vtune} -640 610 0 0 0.3 0.3 {}
T {The gates are AC coupled (0.54 pF) and fed from vbv through 2 kohm, so the
shift that start-up pumps onto them is gone within a few ns.} -640 640 0 0 0.3 0.3 {}
T {bank bit 0. 90 um: 6.9 ohm on, branch Q near 35 at 7.1 GHz, 43 fF off} -640 700 0 0 0.3 0.3 {}
T {bank bit 1, binary step. 200 um: 3.1 ohm on gives the branch a Q near 40
at 7.1 GHz, where start-up is slowest, against 95 fF off in series with Cb1,
which holds down the top of the band (typical, 0.6 V on the drain)} -640 960 0 0 0.3 0.3 {}
T {An off drain is pulled to vbs by a PMOS that its own bit turns off, so the
tank swing on it stays inside the lv rating, an on switch draws no bias
current and a newly off drain recharges within a few ns. At 4 um it also
brings the drain's mean level back sooner after start-up, which keeps the
LO's drift at ff_wcs inside the trim window.} -640 1210 0 0 0.3 0.3 {}
C {devices/iopin.sym} -840 -420 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -840 -390 0 0 {name=p2 lab=tn}
C {devices/iopin.sym} -840 -360 0 0 {name=p3 lab=ip}
C {devices/iopin.sym} -840 -330 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -860 -300 0 0 {name=p5 lab=vtune}
C {devices/ipin.sym} -860 -270 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -860 -240 0 0 {name=p7 lab=b1}
C {devices/ipin.sym} -860 -210 0 0 {name=p8 lab=vlo}
C {devices/iopin.sym} -840 -180 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 0 0 0 {name=M9
w=17u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -110 -30 -110 -50 {lab=tp}
C {devices/lab_pin.sym} -110 -50 0 1 {name=l1 sig_type=std_logic lab=tp}
N -150 0 -170 0 {lab=tn}
C {devices/lab_pin.sym} -170 0 0 0 {name=l2 sig_type=std_logic lab=tn}
N -110 30 -110 50 {lab=ip}
C {devices/lab_pin.sym} -110 50 0 1 {name=l3 sig_type=std_logic lab=ip}
N -110 0 -50 0 {lab=vss}
C {devices/lab_pin.sym} -50 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 0 0 1 {name=M10
w=17u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 110 -30 110 -50 {lab=tn}
C {devices/lab_pin.sym} 110 -50 0 0 {name=l5 sig_type=std_logic lab=tn}
N 150 0 170 0 {lab=tp}
C {devices/lab_pin.sym} 170 0 0 1 {name=l6 sig_type=std_logic lab=tp}
N 110 30 110 50 {lab=ip}
C {devices/lab_pin.sym} 110 50 0 0 {name=l7 sig_type=std_logic lab=ip}
N 110 0 50 0 {lab=vss}
C {devices/lab_pin.sym} 50 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 220 0 0 {name=M11
w=17u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -110 190 -110 170 {lab=tp}
C {devices/lab_pin.sym} -110 170 0 1 {name=l9 sig_type=std_logic lab=tp}
N -150 220 -170 220 {lab=tn}
C {devices/lab_pin.sym} -170 220 0 0 {name=l10 sig_type=std_logic lab=tn}
N -110 250 -110 270 {lab=in}
C {devices/lab_pin.sym} -110 270 0 1 {name=l11 sig_type=std_logic lab=in}
N -110 220 -50 220 {lab=vss}
C {devices/lab_pin.sym} -50 220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 220 0 1 {name=M12
w=17u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 110 190 110 170 {lab=tn}
C {devices/lab_pin.sym} 110 170 0 0 {name=l13 sig_type=std_logic lab=tn}
N 150 220 170 220 {lab=tp}
C {devices/lab_pin.sym} 170 220 0 1 {name=l14 sig_type=std_logic lab=tp}
N 110 250 110 270 {lab=in}
C {devices/lab_pin.sym} 110 270 0 0 {name=l15 sig_type=std_logic lab=in}
N 110 220 50 220 {lab=vss}
C {devices/lab_pin.sym} 50 220 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 500 0 0 {name=Cvp
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X}
N -560 470 -560 450 {lab=tp}
C {devices/lab_pin.sym} -560 450 0 1 {name=l25 sig_type=std_logic lab=tp}
N -560 530 -560 550 {lab=gvp}
C {devices/lab_pin.sym} -560 550 0 1 {name=l26 sig_type=std_logic lab=gvp}
C {sg13g2_pr/cap_cmim.sym} 560 500 0 1 {name=Cvn
model=cap_cmim
w=19u
l=19u
m=1
spiceprefix=X}
N 560 470 560 450 {lab=tn}
C {devices/lab_pin.sym} 560 450 0 0 {name=l27 sig_type=std_logic lab=tn}
N 560 530 560 550 {lab=gvn}
C {devices/lab_pin.sym} 560 550 0 0 {name=l28 sig_type=std_logic lab=gvn}
C {sg13g2_pr/rppd.sym} -360 500 0 0 {name=Rvp
w=0.5u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -360 470 -360 450 {lab=vbv}
C {devices/lab_pin.sym} -360 450 0 1 {name=l29 sig_type=std_logic lab=vbv}
N -360 530 -360 550 {lab=gvp}
C {devices/lab_pin.sym} -360 550 0 1 {name=l30 sig_type=std_logic lab=gvp}
C {sg13g2_pr/rppd.sym} 360 500 0 1 {name=Rvn
w=0.5u
l=3.85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 360 470 360 450 {lab=vbv}
C {devices/lab_pin.sym} 360 450 0 0 {name=l31 sig_type=std_logic lab=vbv}
N 360 530 360 550 {lab=gvn}
C {devices/lab_pin.sym} 360 550 0 0 {name=l32 sig_type=std_logic lab=gvn}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 500 0 0 {name=Mvp
w=48u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -110 470 -110 450 {lab=vtune}
C {devices/lab_pin.sym} -110 450 0 1 {name=l33 sig_type=std_logic lab=vtune}
N -150 500 -170 500 {lab=gvp}
C {devices/lab_pin.sym} -170 500 0 0 {name=l34 sig_type=std_logic lab=gvp}
N -110 530 -110 550 {lab=vtune}
C {devices/lab_pin.sym} -110 550 0 1 {name=l35 sig_type=std_logic lab=vtune}
N -110 500 -50 500 {lab=vss}
C {devices/lab_pin.sym} -50 500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 500 0 1 {name=Mvn
w=48u
l=0.5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 110 470 110 450 {lab=vtune}
C {devices/lab_pin.sym} 110 450 0 0 {name=l37 sig_type=std_logic lab=vtune}
N 150 500 170 500 {lab=gvn}
C {devices/lab_pin.sym} 170 500 0 1 {name=l38 sig_type=std_logic lab=gvn}
N 110 530 110 550 {lab=vtune}
C {devices/lab_pin.sym} 110 550 0 0 {name=l39 sig_type=std_logic lab=vtune}
N 110 500 50 500 {lab=vss}
C {devices/lab_pin.sym} 50 500 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 840 0 0 {name=Cb0p
model=cap_cmim
w=7.9u
l=7.9u
m=1
spiceprefix=X}
N -560 810 -560 790 {lab=tp}
C {devices/lab_pin.sym} -560 790 0 1 {name=l41 sig_type=std_logic lab=tp}
N -560 870 -560 890 {lab=d0p}
C {devices/lab_pin.sym} -560 890 0 1 {name=l42 sig_type=std_logic lab=d0p}
C {sg13g2_pr/cap_cmim.sym} 560 840 0 1 {name=Cb0n
model=cap_cmim
w=7.9u
l=7.9u
m=1
spiceprefix=X}
N 560 810 560 790 {lab=tn}
C {devices/lab_pin.sym} 560 790 0 0 {name=l43 sig_type=std_logic lab=tn}
N 560 870 560 890 {lab=d0n}
C {devices/lab_pin.sym} 560 890 0 0 {name=l44 sig_type=std_logic lab=d0n}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 840 0 0 {name=Ms0p
w=90u
l=0.13u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -110 810 -110 790 {lab=d0p}
C {devices/lab_pin.sym} -110 790 0 1 {name=l49 sig_type=std_logic lab=d0p}
N -150 840 -170 840 {lab=b0}
C {devices/lab_pin.sym} -170 840 0 0 {name=l50 sig_type=std_logic lab=b0}
N -110 870 -110 890 {lab=vss}
C {devices/lab_pin.sym} -110 890 0 1 {name=l51 sig_type=std_logic lab=vss}
N -110 840 -50 840 {lab=vss}
C {devices/lab_pin.sym} -50 840 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 840 0 1 {name=Ms0n
w=90u
l=0.13u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 110 810 110 790 {lab=d0n}
C {devices/lab_pin.sym} 110 790 0 0 {name=l53 sig_type=std_logic lab=d0n}
N 150 840 170 840 {lab=b0}
C {devices/lab_pin.sym} 170 840 0 1 {name=l54 sig_type=std_logic lab=b0}
N 110 870 110 890 {lab=vss}
C {devices/lab_pin.sym} 110 890 0 0 {name=l55 sig_type=std_logic lab=vss}
N 110 840 50 840 {lab=vss}
C {devices/lab_pin.sym} 50 840 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 1100 0 0 {name=Cb1p
model=cap_cmim
w=11.2u
l=11.2u
m=1
spiceprefix=X}
N -560 1070 -560 1050 {lab=tp}
C {devices/lab_pin.sym} -560 1050 0 1 {name=l57 sig_type=std_logic lab=tp}
N -560 1130 -560 1150 {lab=d1p}
C {devices/lab_pin.sym} -560 1150 0 1 {name=l58 sig_type=std_logic lab=d1p}
C {sg13g2_pr/cap_cmim.sym} 560 1100 0 1 {name=Cb1n
model=cap_cmim
w=11.2u
l=11.2u
m=1
spiceprefix=X}
N 560 1070 560 1050 {lab=tn}
C {devices/lab_pin.sym} 560 1050 0 0 {name=l59 sig_type=std_logic lab=tn}
N 560 1130 560 1150 {lab=d1n}
C {devices/lab_pin.sym} 560 1150 0 0 {name=l60 sig_type=std_logic lab=d1n}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 1100 0 0 {name=Ms1p
w=200u
l=0.13u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -110 1070 -110 1050 {lab=d1p}
C {devices/lab_pin.sym} -110 1050 0 1 {name=l65 sig_type=std_logic lab=d1p}
N -150 1100 -170 1100 {lab=b1}
C {devices/lab_pin.sym} -170 1100 0 0 {name=l66 sig_type=std_logic lab=b1}
N -110 1130 -110 1150 {lab=vss}
C {devices/lab_pin.sym} -110 1150 0 1 {name=l67 sig_type=std_logic lab=vss}
N -110 1100 -50 1100 {lab=vss}
C {devices/lab_pin.sym} -50 1100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 1100 0 1 {name=Ms1n
w=200u
l=0.13u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 110 1070 110 1050 {lab=d1n}
C {devices/lab_pin.sym} 110 1050 0 0 {name=l69 sig_type=std_logic lab=d1n}
N 150 1100 170 1100 {lab=b1}
C {devices/lab_pin.sym} 170 1100 0 1 {name=l70 sig_type=std_logic lab=b1}
N 110 1130 110 1150 {lab=vss}
C {devices/lab_pin.sym} 110 1150 0 0 {name=l71 sig_type=std_logic lab=vss}
N 110 1100 50 1100 {lab=vss}
C {devices/lab_pin.sym} 50 1100 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 760 240 0 0 {name=Cf
model=cap_cmim
w=8.85u
l=8.85u
m=1
spiceprefix=X}
N 760 210 760 190 {lab=tp}
C {devices/lab_pin.sym} 760 190 0 1 {name=l103 sig_type=std_logic lab=tp}
N 760 270 760 290 {lab=tn}
C {devices/lab_pin.sym} 760 290 0 1 {name=l104 sig_type=std_logic lab=tn}
T {fixed 0.12 pF across the tank, sized on the extracted core,
centres the band on 8 GHz} 780 220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 840 0 0 {name=Mu0p
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -360 870 -360 890 {lab=d0p}
C {devices/lab_pin.sym} -360 890 0 1 {name=l105 sig_type=std_logic lab=d0p}
N -400 840 -420 840 {lab=b0}
C {devices/lab_pin.sym} -420 840 0 0 {name=l106 sig_type=std_logic lab=b0}
N -360 810 -360 790 {lab=vbs}
C {devices/lab_pin.sym} -360 790 0 1 {name=l107 sig_type=std_logic lab=vbs}
N -360 840 -300 840 {lab=vlo}
C {devices/lab_pin.sym} -300 840 0 1 {name=l108 sig_type=std_logic lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 840 0 1 {name=Mu0n
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 870 360 890 {lab=d0n}
C {devices/lab_pin.sym} 360 890 0 0 {name=l109 sig_type=std_logic lab=d0n}
N 400 840 460 840 {lab=b0}
C {devices/lab_pin.sym} 460 840 0 1 {name=l110 sig_type=std_logic lab=b0}
N 360 810 360 790 {lab=vbs}
C {devices/lab_pin.sym} 360 790 0 0 {name=l111 sig_type=std_logic lab=vbs}
N 360 840 340 840 {lab=vlo}
C {devices/lab_pin.sym} 340 840 0 0 {name=l112 sig_type=std_logic lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 1100 0 0 {name=Mu1p
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -360 1130 -360 1150 {lab=d1p}
C {devices/lab_pin.sym} -360 1150 0 1 {name=l113 sig_type=std_logic lab=d1p}
N -400 1100 -420 1100 {lab=b1}
C {devices/lab_pin.sym} -420 1100 0 0 {name=l114 sig_type=std_logic lab=b1}
N -360 1070 -360 1050 {lab=vbs}
C {devices/lab_pin.sym} -360 1050 0 1 {name=l115 sig_type=std_logic lab=vbs}
N -360 1100 -300 1100 {lab=vlo}
C {devices/lab_pin.sym} -300 1100 0 1 {name=l116 sig_type=std_logic lab=vlo}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 1100 0 1 {name=Mu1n
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 360 1130 360 1150 {lab=d1n}
C {devices/lab_pin.sym} 360 1150 0 0 {name=l117 sig_type=std_logic lab=d1n}
N 400 1100 460 1100 {lab=b1}
C {devices/lab_pin.sym} 460 1100 0 1 {name=l118 sig_type=std_logic lab=b1}
N 360 1070 360 1050 {lab=vbs}
C {devices/lab_pin.sym} 360 1050 0 0 {name=l119 sig_type=std_logic lab=vbs}
N 360 1100 340 1100 {lab=vlo}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l120 sig_type=std_logic lab=vlo}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 620 0 0 {name=Mb
w=20u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 590 920 570 {lab=vlo}
C {devices/lab_pin.sym} 920 570 0 1 {name=l121 sig_type=std_logic lab=vlo}
N 880 620 860 620 {lab=vlo}
C {devices/lab_pin.sym} 860 620 0 0 {name=l122 sig_type=std_logic lab=vlo}
N 920 650 920 670 {lab=vbv}
C {devices/lab_pin.sym} 920 670 0 1 {name=l123 sig_type=std_logic lab=vbv}
N 920 620 980 620 {lab=vss}
C {devices/lab_pin.sym} 980 620 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 620 0 0 {name=Rpd
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1040 590 1040 570 {lab=vbv}
C {devices/lab_pin.sym} 1040 570 0 1 {name=l125 sig_type=std_logic lab=vbv}
N 1040 650 1040 670 {lab=vss}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 620 0 0 {name=Cd
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
N 1160 590 1160 570 {lab=vbv}
C {devices/lab_pin.sym} 1160 570 0 1 {name=l127 sig_type=std_logic lab=vbv}
N 1160 650 1160 670 {lab=vss}
C {devices/lab_pin.sym} 1160 670 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mbs
w=20u
l=0.5u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 870 920 850 {lab=vlo}
C {devices/lab_pin.sym} 920 850 0 1 {name=l129 sig_type=std_logic lab=vlo}
N 880 900 860 900 {lab=vlo}
C {devices/lab_pin.sym} 860 900 0 0 {name=l130 sig_type=std_logic lab=vlo}
N 920 930 920 950 {lab=vbs}
C {devices/lab_pin.sym} 920 950 0 1 {name=l131 sig_type=std_logic lab=vbs}
N 920 900 980 900 {lab=vss}
C {devices/lab_pin.sym} 980 900 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 900 0 0 {name=Rps
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 1040 870 1040 850 {lab=vbs}
C {devices/lab_pin.sym} 1040 850 0 1 {name=l133 sig_type=std_logic lab=vbs}
N 1040 930 1040 950 {lab=vss}
C {devices/lab_pin.sym} 1040 950 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1160 900 0 0 {name=Cs
model=cap_cmim
w=35u
l=35u
m=1
spiceprefix=X}
N 1160 870 1160 850 {lab=vbs}
C {devices/lab_pin.sym} 1160 850 0 1 {name=l135 sig_type=std_logic lab=vbs}
N 1160 930 1160 950 {lab=vss}
C {devices/lab_pin.sym} 1160 950 0 1 {name=l136 sig_type=std_logic lab=vss}
T {vbv and vbs: NMOS followers from vlo, about 50 uA each. They sit a Vgs
below vlo, so they follow the varactor's own threshold over the corners,
and they source the charge that start-up and bank steps draw without
moving. The bank has its own follower so that a code step leaves the
varactor bias alone.} 860 450 0 0 0.3 0.3 {}
