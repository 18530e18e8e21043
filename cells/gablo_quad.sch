v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LO couplers 0.22 pF
pass most of the tank swing} -660 -160 0 0 0.3 0.3 {}
T {gate bias 10 kohm
settles in about 3 ns} -420 -160 0 0 0.3 0.3 {}
T {switching quad, about 0.45 mA each
low overdrive so the LO switches them fully} -300 110 0 0 0.3 0.3 {}
C {devices/ipin.sym} -860 -420 0 0 {name=p1 lab=tp}
C {devices/ipin.sym} -860 -390 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -860 -360 0 0 {name=p3 lab=vlo}
C {devices/iopin.sym} -840 -330 0 0 {name=p4 lab=cp}
C {devices/iopin.sym} -840 -300 0 0 {name=p5 lab=cn}
C {devices/iopin.sym} -840 -270 0 0 {name=p6 lab=ip}
C {devices/iopin.sym} -840 -240 0 0 {name=p7 lab=in}
C {devices/iopin.sym} -840 -210 0 0 {name=p8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -560 -260 0 0 {name=Cqp
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
N -560 -290 -560 -310 {lab=tp}
C {devices/lab_pin.sym} -560 -310 0 1 {name=l1 sig_type=std_logic lab=tp}
N -560 -230 -560 -210 {lab=gqp}
C {devices/lab_pin.sym} -560 -210 0 1 {name=l2 sig_type=std_logic lab=gqp}
C {sg13g2_pr/cap_cmim.sym} 560 -260 0 1 {name=Cqn
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
N 560 -290 560 -310 {lab=tn}
C {devices/lab_pin.sym} 560 -310 0 0 {name=l3 sig_type=std_logic lab=tn}
N 560 -230 560 -210 {lab=gqn}
C {devices/lab_pin.sym} 560 -210 0 0 {name=l4 sig_type=std_logic lab=gqn}
C {sg13g2_pr/rppd.sym} -400 -260 0 0 {name=Rqp
w=0.5u
l=19.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -400 -290 -400 -310 {lab=vlo}
C {devices/lab_pin.sym} -400 -310 0 1 {name=l5 sig_type=std_logic lab=vlo}
N -400 -230 -400 -210 {lab=gqp}
C {devices/lab_pin.sym} -400 -210 0 1 {name=l6 sig_type=std_logic lab=gqp}
C {sg13g2_pr/rppd.sym} 400 -260 0 1 {name=Rqn
w=0.5u
l=19.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 400 -290 400 -310 {lab=vlo}
C {devices/lab_pin.sym} 400 -310 0 0 {name=l7 sig_type=std_logic lab=vlo}
N 400 -230 400 -210 {lab=gqn}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l8 sig_type=std_logic lab=gqn}
C {sg13g2_pr/sg13_lv_nmos.sym} -390 0 0 0 {name=M3
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -370 -30 -370 -50 {lab=ip}
C {devices/lab_pin.sym} -370 -50 0 1 {name=l13 sig_type=std_logic lab=ip}
N -410 0 -430 0 {lab=gqp}
C {devices/lab_pin.sym} -430 0 0 0 {name=l14 sig_type=std_logic lab=gqp}
N -370 30 -370 50 {lab=cp}
C {devices/lab_pin.sym} -370 50 0 1 {name=l15 sig_type=std_logic lab=cp}
N -370 0 -310 0 {lab=vss}
C {devices/lab_pin.sym} -310 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -130 0 0 1 {name=M4
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N -150 -30 -150 -50 {lab=in}
C {devices/lab_pin.sym} -150 -50 0 0 {name=l17 sig_type=std_logic lab=in}
N -110 0 -90 0 {lab=gqn}
C {devices/lab_pin.sym} -90 0 0 1 {name=l18 sig_type=std_logic lab=gqn}
N -150 30 -150 50 {lab=cp}
C {devices/lab_pin.sym} -150 50 0 0 {name=l19 sig_type=std_logic lab=cp}
N -150 0 -210 0 {lab=vss}
C {devices/lab_pin.sym} -210 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 0 0 0 {name=M5
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 150 -30 150 -50 {lab=ip}
C {devices/lab_pin.sym} 150 -50 0 1 {name=l21 sig_type=std_logic lab=ip}
N 110 0 90 0 {lab=gqn}
C {devices/lab_pin.sym} 90 0 0 0 {name=l22 sig_type=std_logic lab=gqn}
N 150 30 150 50 {lab=cn}
C {devices/lab_pin.sym} 150 50 0 1 {name=l23 sig_type=std_logic lab=cn}
N 150 0 210 0 {lab=vss}
C {devices/lab_pin.sym} 210 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 0 0 1 {name=M6
w=20u
l=0.13u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 370 -30 370 -50 {lab=in}
C {devices/lab_pin.sym} 370 -50 0 0 {name=l25 sig_type=std_logic lab=in}
N 410 0 430 0 {lab=gqp}
C {devices/lab_pin.sym} 430 0 0 1 {name=l26 sig_type=std_logic lab=gqp}
N 370 30 370 50 {lab=cn}
C {devices/lab_pin.sym} 370 50 0 0 {name=l27 sig_type=std_logic lab=cn}
N 370 0 310 0 {lab=vss}
C {devices/lab_pin.sym} 310 0 0 0 {name=l28 sig_type=std_logic lab=vss}
