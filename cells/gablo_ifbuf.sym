v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -70 90 -70 {}
L 4 -90 70 90 70 {}
L 4 -90 -70 -90 70 {}
L 4 90 -70 90 70 {}
L 4 -110 -30 -90 -30 {}
T {ip} -85 -36 0 0 0.2 0.2 {}
L 4 -110 -10 -90 -10 {}
T {in} -85 -16 0 0 0.2 0.2 {}
L 4 90 -10 110 -10 {}
T {ifp} 85 -16 0 1 0.2 0.2 {}
L 4 90 10 110 10 {}
T {ifn} 85 4 0 1 0.2 0.2 {}
L 4 -110 10 -90 10 {}
T {vlo} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
T {nref} -85 24 0 0 0.2 0.2 {}
L 4 0 -90 0 -70 {}
T {vdd} -8 -66 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {vss} -8 54 0 0 0.2 0.2 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=ip dir=in}
B 5 -112.5 -12.5 -107.5 -7.5 {name=in dir=in}
B 5 107.5 -12.5 112.5 -7.5 {name=ifp dir=out}
B 5 107.5 7.5 112.5 12.5 {name=ifn dir=out}
B 5 -112.5 7.5 -107.5 12.5 {name=vlo dir=in}
B 5 -112.5 27.5 -107.5 32.5 {name=nref dir=inout}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 90 -90 0 0 0.2 0.2 {}
