v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rfp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=rfn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {rfp} -55 -27.5 0 0 0.2 0.2 {}
T {rfn} -55 12.5 0 0 0.2 0.2 {}
T {out} 55 -7.5 0 1 0.2 0.2 {}
T {vss} -7.5 22.5 0 0 0.2 0.2 {}
T {@symname} -30 -7.5 0 0 0.25 0.25 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
