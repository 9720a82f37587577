v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {fill=false}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
T {vdd} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vss dir=inout}
T {vss} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=lo_p dir=inout}
T {lo_p} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lo_n dir=inout}
T {lo_n} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ib_lo dir=inout}
T {ib_lo} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=lob_p dir=inout}
T {lob_p} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=lob_n dir=inout}
T {lob_n} -75 54 0 0 0.2 0.2 {}
T {@symname} -70 -110 0 0 0.3 0.3 {}
T {@name} -70 85 0 0 0.2 0.2 {}
