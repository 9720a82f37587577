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
L 4 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=a_p dir=inout}
T {a_p} -75 -56 0 0 0.2 0.2 {}
L 4 -100 -25 -80 -25 {}
B 5 -102.5 -27.5 -97.5 -22.5 {name=a_n dir=inout}
T {a_n} -75 -31 0 0 0.2 0.2 {}
L 4 -100 25 -80 25 {}
B 5 -102.5 22.5 -97.5 27.5 {name=out_p dir=inout}
T {out_p} -75 19 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=out_n dir=inout}
T {out_n} -75 44 0 0 0.2 0.2 {}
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
