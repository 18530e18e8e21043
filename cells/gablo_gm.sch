v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {main pair
2.5 mA each at 0.25 mA per emitter
inside the fitted range near peak fT} -250 -150 0 0 0.3 0.3 {}
T {Cx lowers the effective fT until Ls
sets a 50 ohm real part per side.} -440 110 0 0 0.3 0.3 {}
T {input couplers 0.6 pF
DC block after Lg} -610 -150 0 0 0.3 0.3 {}
T {base feeds about 0.5 kohm
5x the base node at 8 GHz, for bias settling} -780 110 0 0 0.3 0.3 {}
T {pref legs, a fifth of Q1 each. Two emitters halve
the self-heating that would drift the bleed and the LO} -300 380 0 0 0.3 0.3 {}
T {They sit behind the same base RC as Q1,
so the bleed never leads the transconductor.} -300 420 0 0 0.3 0.3 {}
T {bias diode, Re about 300 ohm
Q1/D1 near 25 at 100 uA} -100 700 0 0 0.3 0.3 {}
T {Rd (25x the base feed) cancels
the base current drop of Q1.} -100 760 0 0 0.3 0.3 {}
T {keep-alive about 3 uA while ibias is off, the least
that holds the pref legs under 1.4 V hot with wcs rhigh} -520 700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -860 -420 0 0 {name=p1 lab=gp}
C {devices/ipin.sym} -860 -390 0 0 {name=p2 lab=gn}
C {devices/ipin.sym} -860 -360 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -840 -330 0 0 {name=p4 lab=ep}
C {devices/iopin.sym} -840 -300 0 0 {name=p5 lab=en}
C {devices/opin.sym} -840 -270 0 0 {name=p6 lab=cp}
C {devices/opin.sym} -840 -240 0 0 {name=p7 lab=cn}
C {devices/opin.sym} -840 -210 0 0 {name=p8 lab=pref}
C {devices/iopin.sym} -840 -180 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -840 -150 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} -190 0 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10}
N -170 -30 -170 -50 {lab=cp}
C {devices/lab_pin.sym} -170 -50 0 1 {name=l1 sig_type=std_logic lab=cp}
N -210 0 -230 0 {lab=bq1}
C {devices/lab_pin.sym} -230 0 0 0 {name=l2 sig_type=std_logic lab=bq1}
N -170 30 -170 50 {lab=ep}
C {devices/lab_pin.sym} -170 50 0 1 {name=l3 sig_type=std_logic lab=ep}
N -170 0 -110 0 {lab=vss}
C {devices/lab_pin.sym} -110 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 190 0 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=10}
N 170 -30 170 -50 {lab=cn}
C {devices/lab_pin.sym} 170 -50 0 0 {name=l5 sig_type=std_logic lab=cn}
N 210 0 230 0 {lab=bq2}
C {devices/lab_pin.sym} 230 0 0 1 {name=l6 sig_type=std_logic lab=bq2}
N 170 30 170 50 {lab=en}
C {devices/lab_pin.sym} 170 50 0 0 {name=l7 sig_type=std_logic lab=en}
N 170 0 110 0 {lab=vss}
C {devices/lab_pin.sym} 110 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -360 0 0 0 {name=Cx1
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
N -360 -30 -360 -50 {lab=bq1}
C {devices/lab_pin.sym} -360 -50 0 1 {name=l9 sig_type=std_logic lab=bq1}
N -360 30 -360 50 {lab=ep}
C {devices/lab_pin.sym} -360 50 0 1 {name=l10 sig_type=std_logic lab=ep}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 1 {name=Cx2
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X}
N 360 -30 360 -50 {lab=bq2}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l11 sig_type=std_logic lab=bq2}
N 360 30 360 50 {lab=en}
C {devices/lab_pin.sym} 360 50 0 0 {name=l12 sig_type=std_logic lab=en}
C {sg13g2_pr/cap_cmim.sym} -530 0 0 0 {name=Cin1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N -530 -30 -530 -50 {lab=gp}
C {devices/lab_pin.sym} -530 -50 0 1 {name=l13 sig_type=std_logic lab=gp}
N -530 30 -530 50 {lab=bq1}
C {devices/lab_pin.sym} -530 50 0 1 {name=l14 sig_type=std_logic lab=bq1}
C {sg13g2_pr/cap_cmim.sym} 530 0 0 1 {name=Cin2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
N 530 -30 530 -50 {lab=gn}
C {devices/lab_pin.sym} 530 -50 0 0 {name=l15 sig_type=std_logic lab=gn}
N 530 30 530 50 {lab=bq2}
C {devices/lab_pin.sym} 530 50 0 0 {name=l16 sig_type=std_logic lab=bq2}
C {sg13g2_pr/rppd.sym} -700 0 0 0 {name=Rb1
w=1u
l=1.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -700 -30 -700 -50 {lab=ibias}
C {devices/lab_pin.sym} -700 -50 0 1 {name=l17 sig_type=std_logic lab=ibias}
N -700 30 -700 50 {lab=bq1}
C {devices/lab_pin.sym} -700 50 0 1 {name=l18 sig_type=std_logic lab=bq1}
C {sg13g2_pr/rppd.sym} 700 0 0 1 {name=Rb2
w=1u
l=1.75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 700 -30 700 -50 {lab=ibias}
C {devices/lab_pin.sym} 700 -50 0 0 {name=l19 sig_type=std_logic lab=ibias}
N 700 30 700 50 {lab=bq2}
C {devices/lab_pin.sym} 700 50 0 0 {name=l20 sig_type=std_logic lab=bq2}
C {sg13g2_pr/npn13G2.sym} -190 300 0 0 {name=Qp1
model=npn13G2
spiceprefix=X
Nx=2}
N -170 270 -170 250 {lab=pref}
C {devices/lab_pin.sym} -170 250 0 1 {name=l21 sig_type=std_logic lab=pref}
N -210 300 -230 300 {lab=bq1}
C {devices/lab_pin.sym} -230 300 0 0 {name=l22 sig_type=std_logic lab=bq1}
N -170 330 -170 350 {lab=vss}
C {devices/lab_pin.sym} -170 350 0 1 {name=l23 sig_type=std_logic lab=vss}
N -170 300 -110 300 {lab=vss}
C {devices/lab_pin.sym} -110 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 190 300 0 1 {name=Qp2
model=npn13G2
spiceprefix=X
Nx=2}
N 170 270 170 250 {lab=pref}
C {devices/lab_pin.sym} 170 250 0 0 {name=l25 sig_type=std_logic lab=pref}
N 210 300 230 300 {lab=bq2}
C {devices/lab_pin.sym} 230 300 0 1 {name=l26 sig_type=std_logic lab=bq2}
N 170 330 170 350 {lab=vss}
C {devices/lab_pin.sym} 170 350 0 0 {name=l27 sig_type=std_logic lab=vss}
N 170 300 110 300 {lab=vss}
C {devices/lab_pin.sym} 110 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -20 600 0 0 {name=D1
model=npn13G2
spiceprefix=X
Nx=1}
N 0 570 0 550 {lab=ibias}
C {devices/lab_pin.sym} 0 550 0 1 {name=l37 sig_type=std_logic lab=ibias}
N -40 600 -60 600 {lab=bd1}
C {devices/lab_pin.sym} -60 600 0 0 {name=l38 sig_type=std_logic lab=bd1}
N 0 630 0 650 {lab=ed}
C {devices/lab_pin.sym} 0 650 0 1 {name=l39 sig_type=std_logic lab=ed}
N 0 600 60 600 {lab=vss}
C {devices/lab_pin.sym} 60 600 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 180 600 0 0 {name=Re
w=1u
l=1.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N 180 570 180 550 {lab=ed}
C {devices/lab_pin.sym} 180 550 0 1 {name=l41 sig_type=std_logic lab=ed}
N 180 630 180 650 {lab=vss}
C {devices/lab_pin.sym} 180 650 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -200 600 0 0 {name=Rd
w=0.5u
l=24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
N -200 570 -200 550 {lab=ibias}
C {devices/lab_pin.sym} -200 550 0 1 {name=l43 sig_type=std_logic lab=ibias}
N -200 630 -200 650 {lab=bd1}
C {devices/lab_pin.sym} -200 650 0 1 {name=l44 sig_type=std_logic lab=bd1}
C {sg13g2_pr/rhigh.sym} -400 600 0 0 {name=Rk
w=0.5u
l=100u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
N -400 570 -400 550 {lab=vdd}
C {devices/lab_pin.sym} -400 550 0 1 {name=l45 sig_type=std_logic lab=vdd}
N -400 630 -400 650 {lab=ibias}
C {devices/lab_pin.sym} -400 650 0 1 {name=l46 sig_type=std_logic lab=ibias}
