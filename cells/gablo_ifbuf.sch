v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {couplers 0.95 pF, 5 kohm from vlo
corner at 34 MHz, settles in 5 ns} -640 -160 0 0 0.3 0.3 {}
T {followers, about 0.9 mA each
gain near 0.75 into the IF load} -240 -160 0 0 0.3 0.3 {}
T {sinks mirrored 8:1 from the nref diode, wide
for a low Vdsat under the follower output} -240 520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -860 -400 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -860 -370 0 0 {name=p2 lab=in}
C {devices/opin.sym} -840 -340 0 0 {name=p3 lab=ifp}
C {devices/opin.sym} -840 -310 0 0 {name=p4 lab=ifn}
C {devices/ipin.sym} -860 -280 0 0 {name=p5 lab=vlo}
C {devices/iopin.sym} -840 -250 0 0 {name=p6 lab=nref}
C {devices/iopin.sym} -840 -220 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -840 -190 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 0 0 0 {name=Cbp
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
N -560 -30 -560 -50 {lab=ip}
C {devices/lab_pin.sym} -560 -50 0 1 {name=l1 sig_type=std_logic lab=ip}
N -560 30 -560 50 {lab=gbp}
C {devices/lab_pin.sym} -560 50 0 1 {name=l2 sig_type=std_logic lab=gbp}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 1 {name=Cbn
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X}
N 560 -30 560 -50 {lab=in}
C {devices/lab_pin.sym} 560 -50 0 0 {name=l3 sig_type=std_logic lab=in}
N 560 30 560 50 {lab=gbn}
C {devices/lab_pin.sym} 560 50 0 0 {name=l4 sig_type=std_logic lab=gbn}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=Rbp
w=0.5u
l=9.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -400 -30 -400 -50 {lab=vlo}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l5 sig_type=std_logic lab=vlo}
N -400 30 -400 50 {lab=gbp}
C {devices/lab_pin.sym} -400 50 0 1 {name=l6 sig_type=std_logic lab=gbp}
C {sg13g2_pr/rppd.sym} 400 0 0 1 {name=Rbn
w=0.5u
l=9.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 400 -30 400 -50 {lab=vlo}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l7 sig_type=std_logic lab=vlo}
N 400 30 400 50 {lab=gbn}
C {devices/lab_pin.sym} 400 50 0 0 {name=l8 sig_type=std_logic lab=gbn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=Mfp
w=48u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -180 -30 -180 -50 {lab=vdd}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -220 0 -240 0 {lab=gbp}
C {devices/lab_pin.sym} -240 0 0 0 {name=l10 sig_type=std_logic lab=gbp}
N -180 30 -180 50 {lab=ifp}
C {devices/lab_pin.sym} -180 50 0 1 {name=l11 sig_type=std_logic lab=ifp}
N -180 0 -120 0 {lab=vss}
C {devices/lab_pin.sym} -120 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 1 {name=Mfn
w=48u
l=0.13u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 -30 180 -50 {lab=vdd}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 220 0 240 0 {lab=gbn}
C {devices/lab_pin.sym} 240 0 0 1 {name=l14 sig_type=std_logic lab=gbn}
N 180 30 180 50 {lab=ifn}
C {devices/lab_pin.sym} 180 50 0 0 {name=l15 sig_type=std_logic lab=ifn}
N 180 0 120 0 {lab=vss}
C {devices/lab_pin.sym} 120 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 240 0 0 {name=Msp
w=36u
l=0.5u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -180 210 -180 190 {lab=ifp}
C {devices/lab_pin.sym} -180 190 0 1 {name=l17 sig_type=std_logic lab=ifp}
N -220 240 -240 240 {lab=nref}
C {devices/lab_pin.sym} -240 240 0 0 {name=l18 sig_type=std_logic lab=nref}
N -180 270 -180 290 {lab=vss}
C {devices/lab_pin.sym} -180 290 0 1 {name=l19 sig_type=std_logic lab=vss}
N -180 240 -120 240 {lab=vss}
C {devices/lab_pin.sym} -120 240 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 1 {name=Msn
w=36u
l=0.5u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 180 210 180 190 {lab=ifn}
C {devices/lab_pin.sym} 180 190 0 0 {name=l21 sig_type=std_logic lab=ifn}
N 220 240 240 240 {lab=nref}
C {devices/lab_pin.sym} 240 240 0 1 {name=l22 sig_type=std_logic lab=nref}
N 180 270 180 290 {lab=vss}
C {devices/lab_pin.sym} 180 290 0 0 {name=l23 sig_type=std_logic lab=vss}
N 180 240 120 240 {lab=vss}
C {devices/lab_pin.sym} 120 240 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=Mnd
w=4.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 20 390 20 370 {lab=nref}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 sig_type=std_logic lab=nref}
N -20 420 -40 420 {lab=nref}
C {devices/lab_pin.sym} -40 420 0 0 {name=l26 sig_type=std_logic lab=nref}
N 20 450 20 470 {lab=vss}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 sig_type=std_logic lab=vss}
N 20 420 80 420 {lab=vss}
C {devices/lab_pin.sym} 80 420 0 1 {name=l28 sig_type=std_logic lab=vss}
