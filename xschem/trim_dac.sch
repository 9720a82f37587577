v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -350 -580 2 0 {name=p1 lab=vdd}
C {iopin.sym} -350 240 2 0 {name=p2 lab=vss}
C {iopin.sym} 640 0 2 0 {name=p3 lab=trim4}
C {iopin.sym} 1640 0 2 0 {name=p4 lab=trim3}
C {iopin.sym} 2640 0 2 0 {name=p5 lab=trim2}
C {iopin.sym} 3640 0 2 0 {name=p6 lab=trim1}
C {iopin.sym} 4640 0 2 0 {name=p7 lab=trim0}
C {iopin.sym} 5640 0 2 0 {name=p8 lab=half}
C {iopin.sym} -350 -680 2 0 {name=p9 lab=ib_dac}
C {iopin.sym} 7150 340 0 0 {name=p10 lab=sum_p}
C {iopin.sym} 7150 420 0 0 {name=p11 lab=sum_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=MP0 l=8u w=16.5u ng=33 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.89p ad=2.89p ps=28.56u pd=28.56u}
C {sg13g2_pr/cap_cmim.sym} -100 -630 0 0 {name=C0 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -440 0 0 {name=MU4 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=1.36p ps=15.12u pd=13.44u}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -100 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -100 0 1 {name=MPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 100 0 1 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 0 0 0 {name=MS4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 1 {name=MS4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -440 0 0 {name=MU3 l=8u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.68p ps=8.4u pd=6.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -100 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 100 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -100 0 1 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 100 0 1 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=MS3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 0 0 1 {name=MS3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -440 0 0 {name=MU2 l=8u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.34p ps=5.04u pd=3.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 -100 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 100 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 -100 0 1 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3460 100 0 1 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 0 0 0 {name=MS2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 0 0 1 {name=MS2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -440 0 0 {name=MU1 l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.17p ps=3.36u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3740 -100 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 100 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4460 -100 0 1 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 100 0 1 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 0 0 0 {name=MS1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4250 0 0 1 {name=MS1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5080 -440 0 0 {name=MU0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4740 -100 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4740 100 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -100 0 1 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 100 0 1 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 0 0 0 {name=MS0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5250 0 0 1 {name=MS0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 -440 0 0 {name=MPH0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6080 -320 0 0 {name=MPH1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5740 -100 0 0 {name=MPAH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5740 100 0 0 {name=MNAH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6460 -100 0 1 {name=MPBH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 6460 100 0 1 {name=MNBH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 5950 0 0 0 {name=MSHp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 6250 0 0 1 {name=MSHn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cpara.sym} 6700 290 2 1 {name=Cw0 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6900 450 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -350 -840 0 0 0.2 0.2 {}
T {reference} -350 -760 0 0 0.3 0.3 {}
T {150 fF: holds the gate line against bit edges} 20 -650 0 0 0.2 0.2 {}
T {33 unit fingers for 10 uA, so a unit carries 0.30 uA:
about 1 mV a code at the IF with the LO running} 340 -330 0 0 0.2 0.2 {}
T {bit 4, 16 units} 640 -760 0 0 0.3 0.3 {}
T {16 unit fingers, one device
keeps its area sigma} 1120 -390 0 0 0.2 0.2 {}
T {bit high steers to sum_p} 1000 150 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1640 -760 0 0 0.3 0.3 {}
T {8 unit fingers, one device
keeps its area sigma} 2120 -390 0 0 0.2 0.2 {}
T {bit 2, 4 units} 2640 -760 0 0 0.3 0.3 {}
T {4 unit fingers, one device
keeps its area sigma} 3120 -390 0 0 0.2 0.2 {}
T {bit 1, 2 units} 3640 -760 0 0 0.3 0.3 {}
T {2 unit fingers, one device
keeps its area sigma} 4120 -390 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 4640 -760 0 0 0.3 0.3 {}
T {unit finger 0.5u x 8u:
1.1% current sigma} 5120 -390 0 0 0.2 0.2 {}
T {half unit} 5640 -760 0 0 0.3 0.3 {}
T {two units stacked
give half a unit} 6240 -380 0 0 0.2 0.2 {}
T {wire loads} 6640 500 0 0 0.3 0.3 {}
T {20f: route to the tia summing nodes} 6640 545 0 0 0.2 0.2 {}
N -100 -680 -100 -660 {}
N -100 -600 -100 -580 {}
N 420 -580 420 -490 {}
N 420 -490 420 -470 {}
N 429 -490 420 -490 {}
N 429 -440 429 -490 {}
N 420 -440 429 -440 {}
N 340 -680 340 -440 {}
N 340 -440 380 -440 {}
N 340 -440 340 -360 {}
N 340 -360 420 -360 {}
N 420 -410 420 -360 {}
N 1100 -580 1100 -490 {}
N 1100 -490 1100 -470 {}
N 1109 -490 1100 -490 {}
N 1109 -440 1109 -490 {}
N 1100 -440 1109 -440 {}
N 1020 -680 1020 -440 {}
N 1020 -440 1060 -440 {}
N 1100 -410 1100 -60 {}
N 970 -60 1100 -60 {}
N 1100 -60 1230 -60 {}
N 970 -60 970 -30 {}
N 1230 -60 1230 -30 {}
N 970 0 979 0 {}
N 979 0 979 45 {}
N 979 45 1100 45 {}
N 1100 45 1221 45 {}
N 1221 45 1221 0 {}
N 1221 0 1230 0 {}
N 1100 45 1100 60 {}
N 970 30 970 340 {}
N 1230 30 1230 420 {}
N 760 -580 760 -150 {}
N 760 -150 760 -130 {}
N 769 -150 760 -150 {}
N 769 -100 769 -150 {}
N 760 -100 769 -100 {}
N 760 130 760 150 {}
N 769 150 760 150 {}
N 769 100 769 150 {}
N 760 100 769 100 {}
N 760 150 760 240 {}
N 760 -70 760 0 {}
N 760 0 760 70 {}
N 680 -100 680 0 {}
N 680 0 680 100 {}
N 680 -100 720 -100 {}
N 680 100 720 100 {}
N 640 0 680 0 {}
N 760 0 900 0 {}
N 900 0 930 0 {}
N 900 0 900 -210 {}
N 900 -210 1520 -210 {}
N 1520 -210 1520 -100 {}
N 1440 -580 1440 -150 {}
N 1440 -150 1440 -130 {}
N 1431 -150 1440 -150 {}
N 1431 -100 1431 -150 {}
N 1440 -100 1431 -100 {}
N 1440 130 1440 150 {}
N 1431 150 1440 150 {}
N 1431 100 1431 150 {}
N 1440 100 1431 100 {}
N 1440 150 1440 240 {}
N 1440 -70 1440 0 {}
N 1440 0 1440 70 {}
N 1520 -100 1520 100 {}
N 1520 -100 1480 -100 {}
N 1520 100 1480 100 {}
N 1440 0 1270 0 {}
N 2100 -580 2100 -490 {}
N 2100 -490 2100 -470 {}
N 2109 -490 2100 -490 {}
N 2109 -440 2109 -490 {}
N 2100 -440 2109 -440 {}
N 2020 -680 2020 -440 {}
N 2020 -440 2060 -440 {}
N 2100 -410 2100 -60 {}
N 1970 -60 2100 -60 {}
N 2100 -60 2230 -60 {}
N 1970 -60 1970 -30 {}
N 2230 -60 2230 -30 {}
N 1970 0 1979 0 {}
N 1979 0 1979 45 {}
N 1979 45 2100 45 {}
N 2100 45 2221 45 {}
N 2221 45 2221 0 {}
N 2221 0 2230 0 {}
N 2100 45 2100 60 {}
N 1970 30 1970 340 {}
N 2230 30 2230 420 {}
N 1760 -580 1760 -150 {}
N 1760 -150 1760 -130 {}
N 1769 -150 1760 -150 {}
N 1769 -100 1769 -150 {}
N 1760 -100 1769 -100 {}
N 1760 130 1760 150 {}
N 1769 150 1760 150 {}
N 1769 100 1769 150 {}
N 1760 100 1769 100 {}
N 1760 150 1760 240 {}
N 1760 -70 1760 0 {}
N 1760 0 1760 70 {}
N 1680 -100 1680 0 {}
N 1680 0 1680 100 {}
N 1680 -100 1720 -100 {}
N 1680 100 1720 100 {}
N 1640 0 1680 0 {}
N 1760 0 1900 0 {}
N 1900 0 1930 0 {}
N 1900 0 1900 -210 {}
N 1900 -210 2520 -210 {}
N 2520 -210 2520 -100 {}
N 2440 -580 2440 -150 {}
N 2440 -150 2440 -130 {}
N 2431 -150 2440 -150 {}
N 2431 -100 2431 -150 {}
N 2440 -100 2431 -100 {}
N 2440 130 2440 150 {}
N 2431 150 2440 150 {}
N 2431 100 2431 150 {}
N 2440 100 2431 100 {}
N 2440 150 2440 240 {}
N 2440 -70 2440 0 {}
N 2440 0 2440 70 {}
N 2520 -100 2520 100 {}
N 2520 -100 2480 -100 {}
N 2520 100 2480 100 {}
N 2440 0 2270 0 {}
N 3100 -580 3100 -490 {}
N 3100 -490 3100 -470 {}
N 3109 -490 3100 -490 {}
N 3109 -440 3109 -490 {}
N 3100 -440 3109 -440 {}
N 3020 -680 3020 -440 {}
N 3020 -440 3060 -440 {}
N 3100 -410 3100 -60 {}
N 2970 -60 3100 -60 {}
N 3100 -60 3230 -60 {}
N 2970 -60 2970 -30 {}
N 3230 -60 3230 -30 {}
N 2970 0 2979 0 {}
N 2979 0 2979 45 {}
N 2979 45 3100 45 {}
N 3100 45 3221 45 {}
N 3221 45 3221 0 {}
N 3221 0 3230 0 {}
N 3100 45 3100 60 {}
N 2970 30 2970 340 {}
N 3230 30 3230 420 {}
N 2760 -580 2760 -150 {}
N 2760 -150 2760 -130 {}
N 2769 -150 2760 -150 {}
N 2769 -100 2769 -150 {}
N 2760 -100 2769 -100 {}
N 2760 130 2760 150 {}
N 2769 150 2760 150 {}
N 2769 100 2769 150 {}
N 2760 100 2769 100 {}
N 2760 150 2760 240 {}
N 2760 -70 2760 0 {}
N 2760 0 2760 70 {}
N 2680 -100 2680 0 {}
N 2680 0 2680 100 {}
N 2680 -100 2720 -100 {}
N 2680 100 2720 100 {}
N 2640 0 2680 0 {}
N 2760 0 2900 0 {}
N 2900 0 2930 0 {}
N 2900 0 2900 -210 {}
N 2900 -210 3520 -210 {}
N 3520 -210 3520 -100 {}
N 3440 -580 3440 -150 {}
N 3440 -150 3440 -130 {}
N 3431 -150 3440 -150 {}
N 3431 -100 3431 -150 {}
N 3440 -100 3431 -100 {}
N 3440 130 3440 150 {}
N 3431 150 3440 150 {}
N 3431 100 3431 150 {}
N 3440 100 3431 100 {}
N 3440 150 3440 240 {}
N 3440 -70 3440 0 {}
N 3440 0 3440 70 {}
N 3520 -100 3520 100 {}
N 3520 -100 3480 -100 {}
N 3520 100 3480 100 {}
N 3440 0 3270 0 {}
N 4100 -580 4100 -490 {}
N 4100 -490 4100 -470 {}
N 4109 -490 4100 -490 {}
N 4109 -440 4109 -490 {}
N 4100 -440 4109 -440 {}
N 4020 -680 4020 -440 {}
N 4020 -440 4060 -440 {}
N 4100 -410 4100 -60 {}
N 3970 -60 4100 -60 {}
N 4100 -60 4230 -60 {}
N 3970 -60 3970 -30 {}
N 4230 -60 4230 -30 {}
N 3970 0 3979 0 {}
N 3979 0 3979 45 {}
N 3979 45 4100 45 {}
N 4100 45 4221 45 {}
N 4221 45 4221 0 {}
N 4221 0 4230 0 {}
N 4100 45 4100 60 {}
N 3970 30 3970 340 {}
N 4230 30 4230 420 {}
N 3760 -580 3760 -150 {}
N 3760 -150 3760 -130 {}
N 3769 -150 3760 -150 {}
N 3769 -100 3769 -150 {}
N 3760 -100 3769 -100 {}
N 3760 130 3760 150 {}
N 3769 150 3760 150 {}
N 3769 100 3769 150 {}
N 3760 100 3769 100 {}
N 3760 150 3760 240 {}
N 3760 -70 3760 0 {}
N 3760 0 3760 70 {}
N 3680 -100 3680 0 {}
N 3680 0 3680 100 {}
N 3680 -100 3720 -100 {}
N 3680 100 3720 100 {}
N 3640 0 3680 0 {}
N 3760 0 3900 0 {}
N 3900 0 3930 0 {}
N 3900 0 3900 -210 {}
N 3900 -210 4520 -210 {}
N 4520 -210 4520 -100 {}
N 4440 -580 4440 -150 {}
N 4440 -150 4440 -130 {}
N 4431 -150 4440 -150 {}
N 4431 -100 4431 -150 {}
N 4440 -100 4431 -100 {}
N 4440 130 4440 150 {}
N 4431 150 4440 150 {}
N 4431 100 4431 150 {}
N 4440 100 4431 100 {}
N 4440 150 4440 240 {}
N 4440 -70 4440 0 {}
N 4440 0 4440 70 {}
N 4520 -100 4520 100 {}
N 4520 -100 4480 -100 {}
N 4520 100 4480 100 {}
N 4440 0 4270 0 {}
N 5100 -580 5100 -490 {}
N 5100 -490 5100 -470 {}
N 5109 -490 5100 -490 {}
N 5109 -440 5109 -490 {}
N 5100 -440 5109 -440 {}
N 5020 -680 5020 -440 {}
N 5020 -440 5060 -440 {}
N 5100 -410 5100 -60 {}
N 4970 -60 5100 -60 {}
N 5100 -60 5230 -60 {}
N 4970 -60 4970 -30 {}
N 5230 -60 5230 -30 {}
N 4970 0 4979 0 {}
N 4979 0 4979 45 {}
N 4979 45 5100 45 {}
N 5100 45 5221 45 {}
N 5221 45 5221 0 {}
N 5221 0 5230 0 {}
N 5100 45 5100 60 {}
N 4970 30 4970 340 {}
N 5230 30 5230 420 {}
N 4760 -580 4760 -150 {}
N 4760 -150 4760 -130 {}
N 4769 -150 4760 -150 {}
N 4769 -100 4769 -150 {}
N 4760 -100 4769 -100 {}
N 4760 130 4760 150 {}
N 4769 150 4760 150 {}
N 4769 100 4769 150 {}
N 4760 100 4769 100 {}
N 4760 150 4760 240 {}
N 4760 -70 4760 0 {}
N 4760 0 4760 70 {}
N 4680 -100 4680 0 {}
N 4680 0 4680 100 {}
N 4680 -100 4720 -100 {}
N 4680 100 4720 100 {}
N 4640 0 4680 0 {}
N 4760 0 4900 0 {}
N 4900 0 4930 0 {}
N 4900 0 4900 -210 {}
N 4900 -210 5520 -210 {}
N 5520 -210 5520 -100 {}
N 5440 -580 5440 -150 {}
N 5440 -150 5440 -130 {}
N 5431 -150 5440 -150 {}
N 5431 -100 5431 -150 {}
N 5440 -100 5431 -100 {}
N 5440 130 5440 150 {}
N 5431 150 5440 150 {}
N 5431 100 5431 150 {}
N 5440 100 5431 100 {}
N 5440 150 5440 240 {}
N 5440 -70 5440 0 {}
N 5440 0 5440 70 {}
N 5520 -100 5520 100 {}
N 5520 -100 5480 -100 {}
N 5520 100 5480 100 {}
N 5440 0 5270 0 {}
N 6100 -580 6100 -490 {}
N 6100 -490 6100 -470 {}
N 6100 -490 6109 -490 {}
N 6109 -490 6109 -440 {}
N 6109 -440 6100 -440 {}
N 6020 -680 6020 -440 {}
N 6020 -440 6060 -440 {}
N 6100 -410 6100 -350 {}
N 6020 -440 6020 -320 {}
N 6020 -320 6060 -320 {}
N 6100 -320 6109 -320 {}
N 6109 -320 6109 -440 {}
N 6100 -290 6100 -60 {}
N 5970 -60 6100 -60 {}
N 6100 -60 6230 -60 {}
N 5970 -60 5970 -30 {}
N 6230 -60 6230 -30 {}
N 5970 0 5979 0 {}
N 5979 0 5979 45 {}
N 5979 45 6100 45 {}
N 6100 45 6221 45 {}
N 6221 45 6221 0 {}
N 6221 0 6230 0 {}
N 6100 45 6100 60 {}
N 5970 30 5970 340 {}
N 6230 30 6230 420 {}
N 5760 -580 5760 -150 {}
N 5760 -150 5760 -130 {}
N 5769 -150 5760 -150 {}
N 5769 -100 5769 -150 {}
N 5760 -100 5769 -100 {}
N 5760 130 5760 150 {}
N 5769 150 5760 150 {}
N 5769 100 5769 150 {}
N 5760 100 5769 100 {}
N 5760 150 5760 240 {}
N 5760 -70 5760 0 {}
N 5760 0 5760 70 {}
N 5680 -100 5680 0 {}
N 5680 0 5680 100 {}
N 5680 -100 5720 -100 {}
N 5680 100 5720 100 {}
N 5640 0 5680 0 {}
N 5760 0 5900 0 {}
N 5900 0 5930 0 {}
N 5900 0 5900 -210 {}
N 5900 -210 6520 -210 {}
N 6520 -210 6520 -100 {}
N 6440 -580 6440 -150 {}
N 6440 -150 6440 -130 {}
N 6431 -150 6440 -150 {}
N 6431 -100 6431 -150 {}
N 6440 -100 6431 -100 {}
N 6440 130 6440 150 {}
N 6431 150 6440 150 {}
N 6431 100 6431 150 {}
N 6440 100 6431 100 {}
N 6440 150 6440 240 {}
N 6440 -70 6440 0 {}
N 6440 0 6440 70 {}
N 6520 -100 6520 100 {}
N 6520 -100 6480 -100 {}
N 6520 100 6480 100 {}
N 6440 0 6270 0 {}
N 6700 240 6700 260 {}
N 6700 320 6700 340 {}
N -350 -580 -100 -580 {lab=vdd}
N -100 -580 420 -580 {lab=vdd}
N 420 -580 760 -580 {lab=vdd}
N 760 -580 1100 -580 {lab=vdd}
N 1100 -580 1440 -580 {lab=vdd}
N 1440 -580 1760 -580 {lab=vdd}
N 1760 -580 2100 -580 {lab=vdd}
N 2100 -580 2440 -580 {lab=vdd}
N 2440 -580 2760 -580 {lab=vdd}
N 2760 -580 3100 -580 {lab=vdd}
N 3100 -580 3440 -580 {lab=vdd}
N 3440 -580 3760 -580 {lab=vdd}
N 3760 -580 4100 -580 {lab=vdd}
N 4100 -580 4440 -580 {lab=vdd}
N 4440 -580 4760 -580 {lab=vdd}
N 4760 -580 5100 -580 {lab=vdd}
N 5100 -580 5440 -580 {lab=vdd}
N 5440 -580 5760 -580 {lab=vdd}
N 5760 -580 6100 -580 {lab=vdd}
N 6100 -580 6440 -580 {lab=vdd}
N -350 -680 -100 -680 {lab=ib_dac}
N -100 -680 340 -680 {lab=ib_dac}
N 340 -680 1020 -680 {lab=ib_dac}
N 1020 -680 2020 -680 {lab=ib_dac}
N 2020 -680 3020 -680 {lab=ib_dac}
N 3020 -680 4020 -680 {lab=ib_dac}
N 4020 -680 5020 -680 {lab=ib_dac}
N 5020 -680 6020 -680 {lab=ib_dac}
N -350 240 760 240 {lab=vss}
N 760 240 1440 240 {lab=vss}
N 1440 240 1760 240 {lab=vss}
N 1760 240 2440 240 {lab=vss}
N 2440 240 2760 240 {lab=vss}
N 2760 240 3440 240 {lab=vss}
N 3440 240 3760 240 {lab=vss}
N 3760 240 4440 240 {lab=vss}
N 4440 240 4760 240 {lab=vss}
N 4760 240 5440 240 {lab=vss}
N 5440 240 5760 240 {lab=vss}
N 5760 240 6440 240 {lab=vss}
N 6440 240 6700 240 {lab=vss}
N 970 340 1970 340 {lab=sum_p}
N 1970 340 2970 340 {lab=sum_p}
N 2970 340 3970 340 {lab=sum_p}
N 3970 340 4970 340 {lab=sum_p}
N 4970 340 5970 340 {lab=sum_p}
N 5970 340 6700 340 {lab=sum_p}
N 6700 340 7150 340 {lab=sum_p}
N 1230 420 2230 420 {lab=sum_n}
N 2230 420 3230 420 {lab=sum_n}
N 3230 420 4230 420 {lab=sum_n}
N 4230 420 5230 420 {lab=sum_n}
N 5230 420 6230 420 {lab=sum_n}
N 6230 420 6900 420 {lab=sum_n}
N 6900 420 7150 420 {lab=sum_n}
C {lab_pin.sym} 1100 60 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1340 -210 0 0 {name=l2 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 2100 60 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 2340 -210 0 0 {name=l4 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 3100 60 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3340 -210 0 0 {name=l6 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 4100 60 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 4340 -210 0 0 {name=l8 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 5100 60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 5340 -210 0 0 {name=l10 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 6100 60 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 6340 -210 0 0 {name=l12 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 6900 480 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3700 -680 0 0 {name=l14 sig_type=std_logic lab=ib_dac}
C {lab_wire.sym} 3700 -580 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 3700 240 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3700 340 0 0 {name=l17 sig_type=std_logic lab=sum_p}
C {lab_wire.sym} 3700 420 0 0 {name=l18 sig_type=std_logic lab=sum_n}
T {1u / 0.5u x 0.13u: logic only, no matching;
the load is a switch gate and the next inverter} 700 245 0 0 0.2 0.2 {}
T {1u / 0.5u x 0.13u, as MPA4 and MNA4} 1350 245 0 0 0.2 0.2 {}
T {1u x 0.13u: little gate charge on the summing
nodes; the on switch runs saturated as a
cascode of its unit (0.6 v at its source at
code 16, operating point at tt)} 975 245 0 0 0.2 0.2 {}
T {drivers and switches as bit 4} 1700 245 0 0 0.2 0.2 {}
T {drivers and switches as bit 4} 2700 245 0 0 0.2 0.2 {}
T {drivers and switches as bit 4} 3700 245 0 0 0.2 0.2 {}
T {drivers and switches as bit 4} 4700 245 0 0 0.2 0.2 {}
T {drivers and switches as bit 4} 5700 245 0 0 0.2 0.2 {}
