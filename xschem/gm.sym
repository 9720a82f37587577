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
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 4 -58 0 0 0.2 0.2 {}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 4 42 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
T {in} -55 -6 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=bias dir=inout}
T {bias} -55 -46 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
T {out} 55 -6 0 1 0.2 0.2 {}
T {@symname} -25 4 0 0 0.25 0.25 {}
T {@name} 10 65 0 0 0.2 0.2 {}
