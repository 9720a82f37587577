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
L 4 -40 250 40 250 {}
L 4 -40 -10 -40 250 {}
L 4 40 -10 40 250 {}
T {@symname} -30 -30 0 0 0.25 0.25 {}
T {@name} -30 255 0 0 0.2 0.2 {}
B 5 -62.5 7.5 -57.5 12.5 {name=vdd dir=inout}
L 4 -60 10 -40 10 {}
T {vdd} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=vss dir=inout}
L 4 -60 30 -40 30 {}
T {vss} -35 24 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=sum_p dir=inout}
L 4 -60 50 -40 50 {}
T {sum_p} -35 44 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=sum_n dir=inout}
L 4 -60 70 -40 70 {}
T {sum_n} -35 64 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=if_p dir=inout}
L 4 -60 90 -40 90 {}
T {if_p} -35 84 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=if_n dir=inout}
L 4 -60 110 -40 110 {}
T {if_n} -35 104 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=ib_tia dir=inout}
L 4 -60 130 -40 130 {}
T {ib_tia} -35 124 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=vcm dir=inout}
L 4 -60 150 -40 150 {}
T {vcm} -35 144 0 0 0.15 0.15 {}
B 5 -62.5 167.5 -57.5 172.5 {name=sign dir=inout}
L 4 -60 170 -40 170 {}
T {sign} -35 164 0 0 0.15 0.15 {}
B 5 -62.5 187.5 -57.5 192.5 {name=mag2 dir=inout}
L 4 -60 190 -40 190 {}
T {mag2} -35 184 0 0 0.15 0.15 {}
B 5 -62.5 207.5 -57.5 212.5 {name=mag1 dir=inout}
L 4 -60 210 -40 210 {}
T {mag1} -35 204 0 0 0.15 0.15 {}
B 5 -62.5 227.5 -57.5 232.5 {name=mag0 dir=inout}
L 4 -60 230 -40 230 {}
T {mag0} -35 224 0 0 0.15 0.15 {}
