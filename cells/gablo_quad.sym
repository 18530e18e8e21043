v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -20 -80 -20 {}
T {tp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {tn} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {vlo} -75 14 0 0 0.2 0.2 {}
L 4 -40 60 -40 80 {}
T {cp} -48 44 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
T {cn} -8 44 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {ip} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {in} 75 4 0 1 0.2 0.2 {}
L 4 40 60 40 80 {}
T {vss} 32 44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=tp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=tn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vlo dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=cp dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=cn dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=ip dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=in dir=inout}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -80 0 0 0.2 0.2 {}
