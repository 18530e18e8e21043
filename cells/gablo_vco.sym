v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
L 4 80 -30 100 -30 {}
T {tp} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {tn} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {ip} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {in} 75 24 0 1 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vtune} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {b0} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {b1} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vlo} -75 24 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} -8 54 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=tp dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=tn dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=ip dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=in dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vtune dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=b0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=b1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vlo dir=in}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 80 -90 0 0 0.2 0.2 {}
