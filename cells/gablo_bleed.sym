v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -60 90 -60 {}
L 4 -90 60 90 60 {}
L 4 -90 -60 -90 60 {}
L 4 90 -60 90 60 {}
L 4 0 -80 0 -60 {}
T {vdd} -8 -56 0 0 0.2 0.2 {}
L 4 90 -20 110 -20 {}
T {cp} 85 -26 0 1 0.2 0.2 {}
L 4 90 0 110 0 {}
T {cn} 85 -6 0 1 0.2 0.2 {}
L 4 -110 0 -90 0 {}
T {pref} -85 -6 0 0 0.2 0.2 {}
L 4 90 20 110 20 {}
T {nref} 85 14 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 107.5 -22.5 112.5 -17.5 {name=cp dir=out}
B 5 107.5 -2.5 112.5 2.5 {name=cn dir=out}
B 5 -112.5 -2.5 -107.5 2.5 {name=pref dir=inout}
B 5 107.5 17.5 112.5 22.5 {name=nref dir=out}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 90 -80 0 0 0.2 0.2 {}
