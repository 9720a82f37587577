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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP4_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -50 0 0 {name=l7 sig_type=std_logic lab=node4}
C {lab_pin.sym} -20 -80 0 0 {name=l8 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 -110 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -80 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {unit 0.5u x 8u: 1.1% current sigma} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP4_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -50 0 0 {name=l11 sig_type=std_logic lab=node4}
C {lab_pin.sym} 280 -80 0 0 {name=l12 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 -110 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -80 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MP4_2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -50 0 0 {name=l15 sig_type=std_logic lab=node4}
C {lab_pin.sym} 580 -80 0 0 {name=l16 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 620 -110 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -80 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=MP4_3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 -50 0 0 {name=l19 sig_type=std_logic lab=node4}
C {lab_pin.sym} 880 -80 0 0 {name=l20 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 920 -110 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -80 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -80 0 0 {name=MP4_4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -50 0 0 {name=l23 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1180 -80 0 0 {name=l24 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1220 -110 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -80 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -80 0 0 {name=MP4_5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 -50 0 0 {name=l27 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1480 -80 0 0 {name=l28 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1520 -110 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -80 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -80 0 0 {name=MP4_6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 -50 0 0 {name=l31 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1780 -80 0 0 {name=l32 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1820 -110 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -80 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -80 0 0 {name=MP4_7 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 -50 0 0 {name=l35 sig_type=std_logic lab=node4}
C {lab_pin.sym} 2080 -80 0 0 {name=l36 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2120 -110 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -80 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -80 0 0 {name=MP4_8 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 -50 0 0 {name=l39 sig_type=std_logic lab=node4}
C {lab_pin.sym} 2380 -80 0 0 {name=l40 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2420 -110 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -80 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MP4_9 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 150 0 0 {name=l43 sig_type=std_logic lab=node4}
C {lab_pin.sym} -20 120 0 0 {name=l44 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 90 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 120 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 120 0 0 {name=MP4_10 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 150 0 0 {name=l47 sig_type=std_logic lab=node4}
C {lab_pin.sym} 280 120 0 0 {name=l48 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 90 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 120 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MP4_11 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 150 0 0 {name=l51 sig_type=std_logic lab=node4}
C {lab_pin.sym} 580 120 0 0 {name=l52 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 620 90 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 120 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 120 0 0 {name=MP4_12 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 150 0 0 {name=l55 sig_type=std_logic lab=node4}
C {lab_pin.sym} 880 120 0 0 {name=l56 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 920 90 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 120 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP4_13 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 150 0 0 {name=l59 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1180 120 0 0 {name=l60 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1220 90 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 120 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MP4_14 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 150 0 0 {name=l63 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1480 120 0 0 {name=l64 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1520 90 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 120 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=MP4_15 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 150 0 0 {name=l67 sig_type=std_logic lab=node4}
C {lab_pin.sym} 1780 120 0 0 {name=l68 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1820 90 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 120 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 120 0 0 {name=MPA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 150 0 0 {name=l71 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 2080 120 0 0 {name=l72 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2120 90 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 120 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 120 0 0 {name=MNA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 90 0 0 {name=l75 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 2380 120 0 0 {name=l76 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2420 150 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 120 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MPB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 350 0 0 {name=l79 sig_type=std_logic lab=bit4}
C {lab_pin.sym} -20 320 0 0 {name=l80 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 20 290 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 320 0 0 {name=MNB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 290 0 0 {name=l83 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 280 320 0 0 {name=l84 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 320 350 0 0 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 320 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 320 0 0 {name=MS4p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 350 0 0 {name=l87 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 580 320 0 0 {name=l88 sig_type=std_logic lab=bit4_n}
C {lab_pin.sym} 620 290 0 0 {name=l89 sig_type=std_logic lab=node4}
C {lab_pin.sym} 620 320 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {bit high steers to sum_p} 640 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 320 0 0 {name=MS4n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 350 0 0 {name=l91 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 880 320 0 0 {name=l92 sig_type=std_logic lab=bit4}
C {lab_pin.sym} 920 290 0 0 {name=l93 sig_type=std_logic lab=node4}
C {lab_pin.sym} 920 320 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {bit 3, 8 units} 0 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 580 0 0 {name=MP3_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 610 0 0 {name=l95 sig_type=std_logic lab=node3}
C {lab_pin.sym} -20 580 0 0 {name=l96 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 550 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 580 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 580 0 0 {name=MP3_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 610 0 0 {name=l99 sig_type=std_logic lab=node3}
C {lab_pin.sym} 280 580 0 0 {name=l100 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 550 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 580 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 580 0 0 {name=MP3_2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 610 0 0 {name=l103 sig_type=std_logic lab=node3}
C {lab_pin.sym} 580 580 0 0 {name=l104 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 620 550 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 580 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 580 0 0 {name=MP3_3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 610 0 0 {name=l107 sig_type=std_logic lab=node3}
C {lab_pin.sym} 880 580 0 0 {name=l108 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 920 550 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 580 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 580 0 0 {name=MP3_4 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 610 0 0 {name=l111 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1180 580 0 0 {name=l112 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1220 550 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 580 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 580 0 0 {name=MP3_5 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 610 0 0 {name=l115 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1480 580 0 0 {name=l116 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1520 550 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 580 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 580 0 0 {name=MP3_6 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 610 0 0 {name=l119 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1780 580 0 0 {name=l120 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 1820 550 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 580 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 580 0 0 {name=MP3_7 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 610 0 0 {name=l123 sig_type=std_logic lab=node3}
C {lab_pin.sym} 2080 580 0 0 {name=l124 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 2120 550 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 580 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 580 0 0 {name=MPA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 610 0 0 {name=l127 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 2380 580 0 0 {name=l128 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2420 550 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 580 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 750 0 0 {name=l131 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} -20 780 0 0 {name=l132 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 20 810 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MPB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 810 0 0 {name=l135 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 280 780 0 0 {name=l136 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 320 750 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 780 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 750 0 0 {name=l139 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 580 780 0 0 {name=l140 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 620 810 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 780 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MS3p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 810 0 0 {name=l143 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 880 780 0 0 {name=l144 sig_type=std_logic lab=bit3_n}
C {lab_pin.sym} 920 750 0 0 {name=l145 sig_type=std_logic lab=node3}
C {lab_pin.sym} 920 780 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MS3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 810 0 0 {name=l147 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1180 780 0 0 {name=l148 sig_type=std_logic lab=bit3}
C {lab_pin.sym} 1220 750 0 0 {name=l149 sig_type=std_logic lab=node3}
C {lab_pin.sym} 1220 780 0 0 {name=l150 sig_type=std_logic lab=vdd}
T {bit 2, 4 units} 0 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MP2_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1070 0 0 {name=l151 sig_type=std_logic lab=node2}
C {lab_pin.sym} -20 1040 0 0 {name=l152 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 1010 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MP2_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 1070 0 0 {name=l155 sig_type=std_logic lab=node2}
C {lab_pin.sym} 280 1040 0 0 {name=l156 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 1010 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1040 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MP2_2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1070 0 0 {name=l159 sig_type=std_logic lab=node2}
C {lab_pin.sym} 580 1040 0 0 {name=l160 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 620 1010 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MP2_3 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 1070 0 0 {name=l163 sig_type=std_logic lab=node2}
C {lab_pin.sym} 880 1040 0 0 {name=l164 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 920 1010 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1040 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1070 0 0 {name=l167 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1180 1040 0 0 {name=l168 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1220 1010 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1040 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1010 0 0 {name=l171 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1480 1040 0 0 {name=l172 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1520 1070 0 0 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1040 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1040 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1070 0 0 {name=l175 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 1780 1040 0 0 {name=l176 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 1820 1010 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1040 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 1010 0 0 {name=l179 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 2080 1040 0 0 {name=l180 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 2120 1070 0 0 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1040 0 0 {name=MS2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1070 0 0 {name=l183 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 2380 1040 0 0 {name=l184 sig_type=std_logic lab=bit2_n}
C {lab_pin.sym} 2420 1010 0 0 {name=l185 sig_type=std_logic lab=node2}
C {lab_pin.sym} 2420 1040 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1240 0 0 {name=MS2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1270 0 0 {name=l187 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} -20 1240 0 0 {name=l188 sig_type=std_logic lab=bit2}
C {lab_pin.sym} 20 1210 0 0 {name=l189 sig_type=std_logic lab=node2}
C {lab_pin.sym} 20 1240 0 0 {name=l190 sig_type=std_logic lab=vdd}
T {bit 1, 2 units} 0 1410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MP1_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1530 0 0 {name=l191 sig_type=std_logic lab=node1}
C {lab_pin.sym} -20 1500 0 0 {name=l192 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 1470 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MP1_1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 1530 0 0 {name=l195 sig_type=std_logic lab=node1}
C {lab_pin.sym} 280 1500 0 0 {name=l196 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 1470 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1500 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1530 0 0 {name=l199 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 580 1500 0 0 {name=l200 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 620 1470 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1500 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 1470 0 0 {name=l203 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 880 1500 0 0 {name=l204 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 920 1530 0 0 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1530 0 0 {name=l207 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1180 1500 0 0 {name=l208 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1220 1470 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1500 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1470 0 0 {name=l211 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 1480 1500 0 0 {name=l212 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1520 1530 0 0 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MS1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1530 0 0 {name=l215 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1780 1500 0 0 {name=l216 sig_type=std_logic lab=bit1_n}
C {lab_pin.sym} 1820 1470 0 0 {name=l217 sig_type=std_logic lab=node1}
C {lab_pin.sym} 1820 1500 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1500 0 0 {name=MS1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 1530 0 0 {name=l219 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2080 1500 0 0 {name=l220 sig_type=std_logic lab=bit1}
C {lab_pin.sym} 2120 1470 0 0 {name=l221 sig_type=std_logic lab=node1}
C {lab_pin.sym} 2120 1500 0 0 {name=l222 sig_type=std_logic lab=vdd}
T {bit 0, 1 unit} 0 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MP0_0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1790 0 0 {name=l223 sig_type=std_logic lab=node0}
C {lab_pin.sym} -20 1760 0 0 {name=l224 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 1730 0 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=MPA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 1790 0 0 {name=l227 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 280 1760 0 0 {name=l228 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320 1730 0 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1760 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1760 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 1730 0 0 {name=l231 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 580 1760 0 0 {name=l232 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 620 1790 0 0 {name=l233 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1760 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1760 0 0 {name=MPB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1790 0 0 {name=l235 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 880 1760 0 0 {name=l236 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 920 1730 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1760 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1730 0 0 {name=l239 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1180 1760 0 0 {name=l240 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 1220 1790 0 0 {name=l241 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1760 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1760 0 0 {name=MS0p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 1790 0 0 {name=l243 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1480 1760 0 0 {name=l244 sig_type=std_logic lab=bit0_n}
C {lab_pin.sym} 1520 1730 0 0 {name=l245 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1520 1760 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1760 0 0 {name=MS0n l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1790 0 0 {name=l247 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1780 1760 0 0 {name=l248 sig_type=std_logic lab=bit0}
C {lab_pin.sym} 1820 1730 0 0 {name=l249 sig_type=std_logic lab=node0}
C {lab_pin.sym} 1820 1760 0 0 {name=l250 sig_type=std_logic lab=vdd}
T {half unit} 0 1930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=MPH0 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2050 0 0 {name=l251 sig_type=std_logic lab=half_mid}
C {lab_pin.sym} -20 2020 0 0 {name=l252 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 20 1990 0 0 {name=l253 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2020 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {two units stacked give half a unit} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2020 0 0 {name=MPH1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 2050 0 0 {name=l255 sig_type=std_logic lab=node_half}
C {lab_pin.sym} 280 2020 0 0 {name=l256 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 320 1990 0 0 {name=l257 sig_type=std_logic lab=half_mid}
C {lab_pin.sym} 320 2020 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2020 0 0 {name=MPAH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 2050 0 0 {name=l259 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 580 2020 0 0 {name=l260 sig_type=std_logic lab=half}
C {lab_pin.sym} 620 1990 0 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2020 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2020 0 0 {name=MNAH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 1990 0 0 {name=l263 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 880 2020 0 0 {name=l264 sig_type=std_logic lab=half}
C {lab_pin.sym} 920 2050 0 0 {name=l265 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2020 0 0 {name=l266 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2020 0 0 {name=MPBH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 2050 0 0 {name=l267 sig_type=std_logic lab=half_buf}
C {lab_pin.sym} 1180 2020 0 0 {name=l268 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1220 1990 0 0 {name=l269 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2020 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2020 0 0 {name=MNBH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1520 1990 0 0 {name=l271 sig_type=std_logic lab=half_buf}
C {lab_pin.sym} 1480 2020 0 0 {name=l272 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1520 2050 0 0 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2020 0 0 {name=l274 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2020 0 0 {name=MSHp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 2050 0 0 {name=l275 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1780 2020 0 0 {name=l276 sig_type=std_logic lab=half_n}
C {lab_pin.sym} 1820 1990 0 0 {name=l277 sig_type=std_logic lab=node_half}
C {lab_pin.sym} 1820 2020 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2020 0 0 {name=MSHn l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 2050 0 0 {name=l279 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 2080 2020 0 0 {name=l280 sig_type=std_logic lab=half_buf}
C {lab_pin.sym} 2120 1990 0 0 {name=l281 sig_type=std_logic lab=node_half}
C {lab_pin.sym} 2120 2020 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {wire loads} 0 2190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2280 0 0 {name=Cw0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l283 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 2310 0 0 {name=l284 sig_type=std_logic lab=vss}
T {20f: route to the tia summing nodes} 20 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2280 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 2250 0 0 {name=l285 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 2310 0 0 {name=l286 sig_type=std_logic lab=vss}
