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
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 4 -98 0 0 0.2 0.2 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {vss} 4 82 0 0 0.2 0.2 {}
L 4 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=gate_p dir=inout}
T {gate_p} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=gate_n dir=inout}
T {gate_n} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=quad_p dir=inout}
T {quad_p} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=quad_n dir=inout}
T {quad_n} -75 14 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sum_p dir=inout}
T {sum_p} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=sum_n dir=inout}
T {sum_n} -75 74 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=sign dir=inout}
T {sign} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=mag2 dir=inout}
T {mag2} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=mag1 dir=inout}
T {mag1} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
B 5 97.5 27.5 102.5 32.5 {name=mag0 dir=inout}
T {mag0} 75 24 0 1 0.2 0.2 {}
T {@symname} -70 -150 0 0 0.3 0.3 {}
T {@name} -70 125 0 0 0.2 0.2 {}
