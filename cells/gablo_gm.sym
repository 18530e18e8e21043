v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
L 4 -100 -40 -80 -40 {}
T {gp} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {gn} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {ep} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {cp} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {cn} 75 -6 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
L 4 80 20 100 20 {}
T {pref} 75 14 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
T {vdd} -8 -76 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
T {vss} -8 64 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gn dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ep dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=cp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=cn dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=in}
B 5 97.5 17.5 102.5 22.5 {name=pref dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -100 0 0 0.2 0.2 {}
