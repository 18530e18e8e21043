v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bleed pair
about 65% of the Q1 current
L 0.3u for low gm/Id and noise
wide enough to lift pref toward Q1's collector
at ss_bcs, so the pref legs warm more like Q1} -420 110 0 0 0.3 0.3 {}
T {pref diode, about 2/3 of M7} -60 110 0 0 0.3 0.3 {}
T {nref leg
for the buffer sinks} 460 110 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -300 0 0 {name=p1 lab=vdd}
C {devices/opin.sym} -600 -270 0 0 {name=p2 lab=cp}
C {devices/opin.sym} -600 -240 0 0 {name=p3 lab=cn}
C {devices/iopin.sym} -600 -210 0 0 {name=p4 lab=pref}
C {devices/opin.sym} -600 -180 0 0 {name=p5 lab=nref}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M7
w=60u
l=0.3u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
N -280 30 -280 50 {lab=cp}
C {devices/lab_pin.sym} -280 50 0 1 {name=l1 sig_type=std_logic lab=cp}
N -320 0 -340 0 {lab=pg}
C {devices/lab_pin.sym} -340 0 0 0 {name=l2 sig_type=std_logic lab=pg}
N -280 -30 -280 -50 {lab=vdd}
C {devices/lab_pin.sym} -280 -50 0 1 {name=l3 sig_type=std_logic lab=vdd}
N -280 0 -220 0 {lab=vdd}
C {devices/lab_pin.sym} -220 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 1 {name=M8
w=60u
l=0.3u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 280 30 280 50 {lab=cn}
C {devices/lab_pin.sym} 280 50 0 0 {name=l5 sig_type=std_logic lab=cn}
N 320 0 340 0 {lab=pg}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=pg}
N 280 -30 280 -50 {lab=vdd}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l7 sig_type=std_logic lab=vdd}
N 280 0 220 0 {lab=vdd}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Md
w=39u
l=0.3u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 20 30 20 50 {lab=pref}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 sig_type=std_logic lab=pref}
N -20 0 -40 0 {lab=pref}
C {devices/lab_pin.sym} -40 0 0 0 {name=l10 sig_type=std_logic lab=pref}
N 20 -30 20 -50 {lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 20 0 80 0 {lab=vdd}
C {devices/lab_pin.sym} 80 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 0 0 0 {name=Mn
w=3.9u
l=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 560 30 560 50 {lab=nref}
C {devices/lab_pin.sym} 560 50 0 1 {name=l15 sig_type=std_logic lab=nref}
N 520 0 500 0 {lab=pref}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 sig_type=std_logic lab=pref}
N 560 -30 560 -50 {lab=vdd}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 560 0 620 0 {lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=Rg
w=0.5u
l=6u
model=rppd
body=vdd
spiceprefix=X
b=0
m=1}
N 200 210 200 190 {lab=pref}
C {devices/lab_pin.sym} 200 190 0 1 {name=l19 sig_type=std_logic lab=pref}
N 200 270 200 290 {lab=pg}
C {devices/lab_pin.sym} 200 290 0 1 {name=l20 sig_type=std_logic lab=pg}
T {Rg (3 kohm on 0.6 pF of gates) makes the bleed lag the
transconductor by about 2 ns at enable, so the oscillator gets
most of the early current and starts sooner. It never leads.
A longer lag stretches the pref legs' warm-up in the bleed and
pushes the LO's drift at ff_wcs past the trim window's limit.} 160 340 0 0 0.3 0.3 {}
