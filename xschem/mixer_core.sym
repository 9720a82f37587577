v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {fill=false}
L 4 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
T {vdd} -75 -86 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
T {vss} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rf_p dir=inout}
T {rf_p} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rf_n dir=inout}
T {rf_n} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=lo_p dir=inout}
T {lo_p} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=lo_n dir=inout}
T {lo_n} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ib_gm dir=inout}
T {ib_gm} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sum_p dir=inout}
T {sum_p} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sum_n dir=inout}
T {sum_n} -75 74 0 0 0.2 0.2 {}
T {@symname} -70 -130 0 0 0.3 0.3 {}
T {@name} -70 105 0 0 0.2 0.2 {}
