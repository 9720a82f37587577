v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -80 90 -80 {}
L 4 90 -80 90 80 {}
L 4 90 80 -90 80 {}
L 4 -90 80 -90 -80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 4 -78 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 4 62 0 0 0.2 0.2 {}
L 4 -110 -30 -90 -30 {}
B 5 -112.5 -32.5 -107.5 -27.5 {name=sign dir=inout}
T {sign} -85 -36 0 0 0.2 0.2 {}
L 4 -110 -10 -90 -10 {}
B 5 -112.5 -12.5 -107.5 -7.5 {name=mag2 dir=inout}
T {mag2} -85 -16 0 0 0.2 0.2 {}
L 4 -110 10 -90 10 {}
B 5 -112.5 7.5 -107.5 12.5 {name=mag1 dir=inout}
T {mag1} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
B 5 -112.5 27.5 -107.5 32.5 {name=mag0 dir=inout}
T {mag0} -85 24 0 0 0.2 0.2 {}
L 4 90 -50 110 -50 {}
B 5 107.5 -52.5 112.5 -47.5 {name=en_p2 dir=inout}
T {en_p2} 85 -56 0 1 0.2 0.2 {}
L 4 90 -30 110 -30 {}
B 5 107.5 -32.5 112.5 -27.5 {name=en_p1 dir=inout}
T {en_p1} 85 -36 0 1 0.2 0.2 {}
L 4 90 -10 110 -10 {}
B 5 107.5 -12.5 112.5 -7.5 {name=en_p0 dir=inout}
T {en_p0} 85 -16 0 1 0.2 0.2 {}
L 4 90 10 110 10 {}
B 5 107.5 7.5 112.5 12.5 {name=en_n2 dir=inout}
T {en_n2} 85 4 0 1 0.2 0.2 {}
L 4 90 30 110 30 {}
B 5 107.5 27.5 112.5 32.5 {name=en_n1 dir=inout}
T {en_n1} 85 24 0 1 0.2 0.2 {}
L 4 90 50 110 50 {}
B 5 107.5 47.5 112.5 52.5 {name=en_n0 dir=inout}
T {en_n0} 85 44 0 1 0.2 0.2 {}
T {@symname} -86 85 0 0 0.2 0.2 {}
T {@name} 10 85 0 0 0.2 0.2 {}
