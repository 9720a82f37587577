v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=trim4}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=trim3}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=trim2}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=trim1}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=trim0}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=half}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=ib_dac}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=sum_p}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=sum_n}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -600 -660 0 0 0.2 0.2 {}
T {reference} 0 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MP0 l=8u w=20u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.57p ad=3.4p ps=35.28u pd=33.6u}
C {lab_pin.sym} 20 -310 0 0 {name=l1 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} -20 -340 0 0 {name=l2 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -340 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {40 unit fingers for 10 uA, so a unit carries 0.25 uA} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -340 0 0 {name=C0 model=cap_cmim w=1e-05 l=1e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -370 0 0 {name=l5 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 300 -310 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {150 fF: holds the gate line against bit edges} 320 -400 0 0 0.2 0.2 {}
T {bit 4, 16 units} 0 -170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MU4 l=8u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.53p ad=1.36p ps=15.12u pd=13.44u}
C {lab_pin.sym} 20 -50 0 0 {name=l7 sig_type=std_logic lab=node4}
C {lab_pin.sym} -20 -80 0 0 {name=l8 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 -110 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -80 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {16 unit fingers, one device keeps its area sigma} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -50 0 0 {name=l11 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 280 -80 0 0 {name=l12 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 320 -110 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -80 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -110 0 0 {name=l15 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 580 -80 0 0 {name=l16 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 620 -50 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -50 0 0 {name=l19 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 880 -80 0 0 {name=l20 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 920 -110 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -80 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -80 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -110 0 0 {name=l23 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1180 -80 0 0 {name=l24 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 1220 -50 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -80 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=MS4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -50 0 0 {name=l27 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1480 -80 0 0 {name=l28 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 1520 -110 0 0 {name=l29 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1520 -80 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {bit high steers to sum_p} 1540 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=MS4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -50 0 0 {name=l31 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1780 -80 0 0 {name=l32 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 1820 -110 0 0 {name=l33 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1820 -80 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {bit 3, 8 units} 0 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MU3 l=8u w=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.68p ps=8.4u pd=6.72u}
C {lab_pin.sym} 20 210 0 0 {name=l35 sig_type=std_logic lab=node3}
C {lab_pin.sym} -20 180 0 0 {name=l36 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 150 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {8 unit fingers, one device keeps its area sigma} 40 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 210 0 0 {name=l39 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 280 180 0 0 {name=l40 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 320 150 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 180 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 150 0 0 {name=l43 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 580 180 0 0 {name=l44 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 620 210 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 180 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 210 0 0 {name=l47 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 880 180 0 0 {name=l48 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 920 150 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 180 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 150 0 0 {name=l51 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1180 180 0 0 {name=l52 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 1220 210 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 180 0 0 {name=MS3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 210 0 0 {name=l55 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1480 180 0 0 {name=l56 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 1520 150 0 0 {name=l57 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1520 180 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 180 0 0 {name=MS3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 210 0 0 {name=l59 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1780 180 0 0 {name=l60 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1820 150 0 0 {name=l61 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1820 180 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {bit 2, 4 units} 0 350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MU2 l=8u w=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.34p ps=5.04u pd=3.36u}
C {lab_pin.sym} 20 470 0 0 {name=l63 sig_type=std_logic lab=node2}
C {lab_pin.sym} -20 440 0 0 {name=l64 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 410 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {4 unit fingers, one device keeps its area sigma} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 470 0 0 {name=l67 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 280 440 0 0 {name=l68 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 320 410 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 440 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 410 0 0 {name=l71 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 580 440 0 0 {name=l72 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 620 470 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 440 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 470 0 0 {name=l75 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 880 440 0 0 {name=l76 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 920 410 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 440 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 410 0 0 {name=l79 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1180 440 0 0 {name=l80 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1220 470 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=MS2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 470 0 0 {name=l83 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1480 440 0 0 {name=l84 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1520 410 0 0 {name=l85 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1520 440 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MS2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 470 0 0 {name=l87 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1780 440 0 0 {name=l88 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1820 410 0 0 {name=l89 sig_type=std_logic lab=node2}
C {lab_pin.sym} 1820 440 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {bit 1, 2 units} 0 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MU1 l=8u w=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.17p ps=3.36u pd=1.68u}
C {lab_pin.sym} 20 730 0 0 {name=l91 sig_type=std_logic lab=node1}
C {lab_pin.sym} -20 700 0 0 {name=l92 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 670 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 700 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {2 unit fingers, one device keeps its area sigma} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 730 0 0 {name=l95 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 280 700 0 0 {name=l96 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 670 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 700 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 670 0 0 {name=l99 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 580 700 0 0 {name=l100 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 730 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 700 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 730 0 0 {name=l103 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 880 700 0 0 {name=l104 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 920 670 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 700 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 670 0 0 {name=l107 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1180 700 0 0 {name=l108 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1220 730 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 700 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MS1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 730 0 0 {name=l111 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1480 700 0 0 {name=l112 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1520 670 0 0 {name=l113 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1520 700 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MS1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 730 0 0 {name=l115 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1780 700 0 0 {name=l116 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1820 670 0 0 {name=l117 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1820 700 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {bit 0, 1 unit} 0 870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MU0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 990 0 0 {name=l119 sig_type=std_logic lab=node0}
C {lab_pin.sym} -20 960 0 0 {name=l120 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 930 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 960 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {unit finger 0.5u x 8u: 1.1% current sigma} 40 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 960 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 990 0 0 {name=l123 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 280 960 0 0 {name=l124 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320 930 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 960 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 930 0 0 {name=l127 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 580 960 0 0 {name=l128 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 620 990 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 960 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 960 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 990 0 0 {name=l131 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 880 960 0 0 {name=l132 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 920 930 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 960 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 930 0 0 {name=l135 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1180 960 0 0 {name=l136 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 1220 990 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 960 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 960 0 0 {name=MS0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 990 0 0 {name=l139 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1480 960 0 0 {name=l140 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 1520 930 0 0 {name=l141 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1520 960 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 960 0 0 {name=MS0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 990 0 0 {name=l143 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1780 960 0 0 {name=l144 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1820 930 0 0 {name=l145 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1820 960 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {half unit} 0 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1220 0 0 {name=MPH0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1250 0 0 {name=l147 sig_type=std_logic lab=half_mid}
C {lab_pin.sym} -20 1220 0 0 {name=l148 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 1190 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1220 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {two units stacked give half a unit} 40 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1220 0 0 {name=MPH1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 1250 0 0 {name=l151 sig_type=std_logic lab=node_half}
C {lab_pin.sym} 280 1220 0 0 {name=l152 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 1190 0 0 {name=l153 sig_type=std_logic lab=half_mid}
C {lab_pin.sym} 320 1220 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1220 0 0 {name=MPAH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1250 0 0 {name=l155 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 580 1220 0 0 {name=l156 sig_type=std_logic lab=half}
C {lab_pin.sym} 620 1190 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1220 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1220 0 0 {name=MNAH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 1190 0 0 {name=l159 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 880 1220 0 0 {name=l160 sig_type=std_logic lab=half}
C {lab_pin.sym} 920 1250 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1220 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1220 0 0 {name=MPBH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1250 0 0 {name=l163 sig_type=std_logic lab=half_buf}
C {lab_pin.sym} 1180 1220 0 0 {name=l164 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1220 1190 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1220 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1220 0 0 {name=MNBH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1190 0 0 {name=l167 sig_type=std_logic lab=half_buf}
C {lab_pin.sym} 1480 1220 0 0 {name=l168 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1520 1250 0 0 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1220 0 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1220 0 0 {name=MSHp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1250 0 0 {name=l171 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1780 1220 0 0 {name=l172 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1820 1190 0 0 {name=l173 sig_type=std_logic lab=node_half}
C {lab_pin.sym} 1820 1220 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1220 0 0 {name=MSHn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 1250 0 0 {name=l175 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2080 1220 0 0 {name=l176 sig_type=std_logic lab=half_buf}
C {lab_pin.sym} 2120 1190 0 0 {name=l177 sig_type=std_logic lab=node_half}
C {lab_pin.sym} 2120 1220 0 0 {name=l178 sig_type=std_logic lab=vdd}
T {wire loads} 0 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1480 0 0 {name=Cw0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1450 0 0 {name=l179 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 1510 0 0 {name=l180 sig_type=std_logic lab=vss}
T {20f: route to the tia summing nodes} 20 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1480 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1450 0 0 {name=l181 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 1510 0 0 {name=l182 sig_type=std_logic lab=vss}
