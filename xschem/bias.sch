v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -450 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 150 2 0 {name=p2 lab=vss}
C {iopin.sym} -400 -220 2 0 {name=p3 lab=ibias}
C {iopin.sym} 670 -300 0 0 {name=p4 lab=ib_gm}
C {iopin.sym} 920 -300 0 0 {name=p5 lab=ib_lo}
C {iopin.sym} 1170 -300 0 0 {name=p6 lab=ib_tia}
C {iopin.sym} 1420 -300 0 0 {name=p7 lab=ib_dac}
C {iopin.sym} 1670 -300 0 0 {name=p8 lab=ib_cmp}
C {iopin.sym} 2050 -100 2 0 {name=p9 lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 1 {name=MP0 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MP1 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -100 0 1 {name=MN0 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -100 0 0 {name=MN1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MN2 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -100 0 0 {name=MN3 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN4 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -100 0 0 {name=MN5 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/rppd.sym} 2400 -350 0 0 {name=R1 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 2400 -250 0 0 {name=R2 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 2400 -150 0 0 {name=R3 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 2400 -50 0 0 {name=R4 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 2200 -50 0 0 {name=C1 model=cap_cmim w=4e-05 l=4e-05 m=1 spiceprefix=X}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -400 -620 0 0 0.2 0.2 {}
T {reference} -400 -530 0 0 0.3 0.3 {}
T {w 8u l 2u: low overdrive, headroom for the soc sink} -380 -190 0 0 0.2 0.2 {}
T {copy to the nmos diode} 350 -330 0 0 0.2 0.2 {}
T {l 4u: output resistance and matching} 330 -90 0 0 0.2 0.2 {}
T {sinks for the consumers} 590 -530 0 0 0.3 0.3 {}
T {no cascode: pins sit near 0.44 V at ss_cold} 590 -490 0 0 0.2 0.2 {}
T {vcm divider} 2050 -530 0 0 0.3 0.3 {}
T {2.4 pF: pole near 3.5 MHz} 2215 0 0 0 0.2 0.2 {}
T {drawn as two parallel
units of 28.27u: the
generator stops at 30u} 2215 30 0 0 0.2 0.2 {}
N -20 -450 -20 -350 {}
N -20 -350 -20 -330 {}
N -29 -350 -20 -350 {}
N -29 -300 -29 -350 {}
N -20 -300 -29 -300 {}
N 220 -450 220 -350 {}
N 220 -350 220 -330 {}
N 229 -350 220 -350 {}
N 229 -300 229 -350 {}
N 220 -300 229 -300 {}
N 20 -300 60 -300 {}
N 60 -300 180 -300 {}
N 60 -300 60 -220 {}
N -20 -270 -20 -220 {}
N -20 -220 60 -220 {}
N -400 -220 -20 -220 {}
N 220 -270 220 -180 {}
N 220 -180 220 -130 {}
N 260 -100 300 -100 {}
N 300 -100 300 -180 {}
N 220 -180 300 -180 {}
N 220 -70 220 -50 {}
N 211 -50 220 -50 {}
N 211 -100 211 -50 {}
N 220 -100 211 -100 {}
N 220 -50 220 150 {}
N 590 -180 590 -100 {}
N 590 -100 630 -100 {}
N 670 -130 670 -300 {}
N 670 -70 670 -50 {}
N 679 -50 670 -50 {}
N 679 -100 679 -50 {}
N 670 -100 679 -100 {}
N 670 -50 670 150 {}
N 840 -180 840 -100 {}
N 840 -100 880 -100 {}
N 920 -130 920 -300 {}
N 920 -70 920 -50 {}
N 929 -50 920 -50 {}
N 929 -100 929 -50 {}
N 920 -100 929 -100 {}
N 920 -50 920 150 {}
N 1090 -180 1090 -100 {}
N 1090 -100 1130 -100 {}
N 1170 -130 1170 -300 {}
N 1170 -70 1170 -50 {}
N 1179 -50 1170 -50 {}
N 1179 -100 1179 -50 {}
N 1170 -100 1179 -100 {}
N 1170 -50 1170 150 {}
N 1340 -180 1340 -100 {}
N 1340 -100 1380 -100 {}
N 1420 -130 1420 -300 {}
N 1420 -70 1420 -50 {}
N 1429 -50 1420 -50 {}
N 1429 -100 1429 -50 {}
N 1420 -100 1429 -100 {}
N 1420 -50 1420 150 {}
N 1590 -180 1590 -100 {}
N 1590 -100 1630 -100 {}
N 1670 -130 1670 -300 {}
N 1670 -70 1670 -50 {}
N 1679 -50 1670 -50 {}
N 1679 -100 1679 -50 {}
N 1670 -100 1679 -100 {}
N 1670 -50 1670 150 {}
N 2400 -450 2400 -380 {}
N 2400 -320 2400 -280 {}
N 2400 -220 2400 -180 {}
N 2400 -120 2400 -100 {}
N 2400 -100 2400 -80 {}
N 2400 -20 2400 150 {}
N 2200 -100 2400 -100 {}
N 2200 -100 2200 -80 {}
N 2200 -20 2200 150 {}
N 2050 -100 2120 -100 {}
N 2120 -100 2200 -100 {}
N 2120 -100 2120 -80 {}
N 2120 -20 2120 150 {}
N -400 -450 -20 -450 {lab=vdd}
N -20 -450 220 -450 {lab=vdd}
N 220 -450 2400 -450 {lab=vdd}
N -400 150 220 150 {lab=vss}
N 220 150 670 150 {lab=vss}
N 670 150 920 150 {lab=vss}
N 920 150 1170 150 {lab=vss}
N 1170 150 1420 150 {lab=vss}
N 1420 150 1670 150 {lab=vss}
N 1670 150 2120 150 {lab=vss}
N 2120 150 2200 150 {lab=vss}
N 2200 150 2400 150 {lab=vss}
N 300 -180 590 -180 {lab=nref}
N 590 -180 840 -180 {lab=nref}
N 840 -180 1090 -180 {lab=nref}
N 1090 -180 1340 -180 {lab=nref}
N 1340 -180 1590 -180 {lab=nref}
C {lab_wire.sym} 520 -180 0 0 {name=l1 sig_type=std_logic lab=nref}
T {25k each: three units over one
put vcm at vdd/4 (0.300 v,
tt operating point)} 2130 -300 0 0 0.2 0.2 {}
T {MN1 to MN5 4u x 4u as MN0: 10 uA each,
l 4u for output resistance and matching} 1000 -420 0 0 0.2 0.2 {}
T {R1 rppd 0.5u x 48u} 2415 -360 0 0 0.2 0.2 {}
T {R2 rppd 0.5u x 48u} 2415 -260 0 0 0.2 0.2 {}
T {R3 rppd 0.5u x 48u} 2415 -160 0 0 0.2 0.2 {}
T {R4 rppd 0.5u x 48u} 2415 -60 0 0 0.2 0.2 {}
