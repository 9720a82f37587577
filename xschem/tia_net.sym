v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -10 40 -10 {}
L 4 -40 170 40 170 {}
L 4 -40 -10 -40 170 {}
L 4 40 -10 40 170 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} -30 175 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vss dir=inout}
L 4 -60 10 -40 10 {}
T {vss} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=sum_p dir=inout}
L 4 -60 30 -40 30 {}
T {sum_p} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=sum_n dir=inout}
L 4 -60 50 -40 50 {}
T {sum_n} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=if_p dir=inout}
L 4 -60 70 -40 70 {}
T {if_p} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=if_n dir=inout}
L 4 -60 90 -40 90 {}
T {if_n} -35 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=ocs dir=inout}
L 4 -60 110 -40 110 {}
T {ocs} -35 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=sink dir=inout}
L 4 -60 130 -40 130 {}
T {sink} -35 124 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=vdd dir=inout}
L 4 -60 150 -40 150 {}
T {vdd} -35 144 0 0 0.15 0.15 {}
