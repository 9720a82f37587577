v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 40 60 40 80 {}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
T {vss} 36 42 0 1 0.2 0.2 {}
L 4 -40 60 -40 80 {}
B 5 -42.5 77.5 -37.5 82.5 {name=lo_p dir=inout}
T {lo_p} -44 42 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=lo_n dir=inout}
T {lo_n} -4 28 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in_p dir=inout}
T {in_p} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in_n dir=inout}
T {in_n} -55 14 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out_p dir=inout}
T {out_p} 55 -26 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=out_n dir=inout}
T {out_n} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 -90 0 0 0.25 0.25 {}
T {@name} -55 -60 0 0 0.2 0.2 {}
