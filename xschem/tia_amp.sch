v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=sum_p}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=sum_n}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=out_p}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=out_n}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=ib_tia}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vcm}
C {iopin.sym} -600 -280 0 0 {name=p9 lab=ocs}
C {iopin.sym} -600 -240 0 0 {name=p10 lab=sink}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -600 -680 0 0 0.2 0.2 {}
T {pmos references} 0 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MP0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -570 0 0 {name=l2 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 uA from bias} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MP1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {lab_pin.sym} 320 -630 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -570 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -600 0 0 {name=l7 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 320 -600 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 200 uA} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MP2 l=0.5u w=208u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.57p ad=35.36p ps=232.6u pd=218.9u}
C {lab_pin.sym} 620 -630 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -570 0 0 {name=l10 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 580 -600 0 0 {name=l11 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 620 -600 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {550 uA: driver, cmfb, rf and sense} 640 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -600 0 0 {name=MP3 l=0.5u w=208u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.57p ad=35.36p ps=232.6u pd=218.9u}
C {lab_pin.sym} 920 -630 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -570 0 0 {name=l14 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 880 -600 0 0 {name=l15 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 920 -600 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MP4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 1220 -630 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -570 0 0 {name=l18 sig_type=std_logic lab=tail_ic}
C {lab_pin.sym} 1180 -600 0 0 {name=l19 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 1220 -600 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {10 uA} 1240 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MP5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 1520 -630 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -570 0 0 {name=l22 sig_type=std_logic lab=tail_oc}
C {lab_pin.sym} 1480 -600 0 0 {name=l23 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 1520 -600 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {40 uA: the outer cmfb loop keeps its 4.7 MHz crossing beside the feedforward} 1540 -620 0 0 0.2 0.2 {}
T {input pair} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1P l=1.2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.5p ad=40.8p ps=267u pd=256.3u}
C {lab_pin.sym} 20 -330 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -270 0 0 {name=l26 sig_type=std_logic lab=a_p}
C {lab_pin.sym} -20 -300 0 0 {name=l27 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 20 -300 0 0 {name=l28 sig_type=std_logic lab=tail}
T {wl 288u2: 0.18 mV sigma} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M1N l=1.2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.5p ad=40.8p ps=267u pd=256.3u}
C {lab_pin.sym} 320 -330 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -270 0 0 {name=l30 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 280 -300 0 0 {name=l31 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 320 -300 0 0 {name=l32 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M2P l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {lab_pin.sym} 20 -130 0 0 {name=l33 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 20 -70 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l35 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 20 -100 0 0 {name=l36 sig_type=std_logic lab=vss}
T {l 4u, wl 320u2: 0.22 mV at the input} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M2N l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {lab_pin.sym} 320 -130 0 0 {name=l37 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 320 -70 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l39 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 320 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R1P w=5e-07 l=2.4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l41 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 600 -170 0 0 {name=l42 sig_type=std_logic lab=cmg}
T {12.5k: keeps the load gate pole near 6 MHz} 630 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R1N w=5e-07 l=2.4e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l43 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 800 -170 0 0 {name=l44 sig_type=std_logic lab=cmg}
T {output stage} 0 50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M3P l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
C {lab_pin.sym} 20 120 0 0 {name=l45 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 180 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l47 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 20 150 0 0 {name=l48 sig_type=std_logic lab=vss}
T {gm2 2.5 mS at 210 uA} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M3N l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
C {lab_pin.sym} 320 120 0 0 {name=l49 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 320 180 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 150 0 0 {name=l51 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 320 150 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M4P l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
C {lab_pin.sym} 620 120 0 0 {name=l53 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 620 180 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l55 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 620 150 0 0 {name=l56 sig_type=std_logic lab=vss}
T {cmfb share of the pull-down} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=M4N l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
C {lab_pin.sym} 920 120 0 0 {name=l57 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 920 180 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 150 0 0 {name=l59 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 920 150 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 350 0 0 {name=CCP model=cap_cmim w=2.4e-05 l=2.4e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l61 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 380 0 0 {name=l62 sig_type=std_logic lab=zp}
T {miller 0.9 pF} 30 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=RZP w=5e-07 l=1.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 0 0 {name=l63 sig_type=std_logic lab=zp}
C {lab_pin.sym} 0 480 0 0 {name=l64 sig_type=std_logic lab=a_p}
T {9k: zero cancels the output pole with the feedforward load, for 58 deg at the ss, bcs, -20 C crossing} 30 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 350 0 0 {name=CCN model=cap_cmim w=2.4e-05 l=2.4e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 320 0 0 {name=l65 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 300 380 0 0 {name=l66 sig_type=std_logic lab=zn}
C {sg13g2_pr/rppd.sym} 300 450 0 0 {name=RZN w=5e-07 l=1.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 420 0 0 {name=l67 sig_type=std_logic lab=zn}
C {lab_pin.sym} 300 480 0 0 {name=l68 sig_type=std_logic lab=a_n}
T {output common mode error amplifier} 1200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M5A l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 1220 -130 0 0 {name=l69 sig_type=std_logic lab=tail_oc}
C {lab_pin.sym} 1220 -70 0 0 {name=l70 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1180 -100 0 0 {name=l71 sig_type=std_logic lab=ocs}
C {lab_pin.sym} 1220 -100 0 0 {name=l72 sig_type=std_logic lab=tail_oc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=M5B l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 1520 -130 0 0 {name=l73 sig_type=std_logic lab=tail_oc}
C {lab_pin.sym} 1520 -70 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1480 -100 0 0 {name=l75 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1520 -100 0 0 {name=l76 sig_type=std_logic lab=tail_oc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M6A l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=25.36u pd=12.68u}
C {lab_pin.sym} 1220 70 0 0 {name=l77 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1220 130 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l79 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1220 100 0 0 {name=l80 sig_type=std_logic lab=vss}
T {current density of M4P} 1240 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M6B l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=25.36u pd=12.68u}
C {lab_pin.sym} 1520 70 0 0 {name=l81 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1520 130 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=l83 sig_type=std_logic lab=xo}
C {lab_pin.sym} 1520 100 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 100 0 0 {name=CY2 model=cap_cmim w=5e-05 l=5e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 70 0 0 {name=l85 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1800 130 0 0 {name=l86 sig_type=std_logic lab=yo}
T {cmfb loop pole} 1830 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 250 0 0 {name=RY2 w=5e-07 l=5e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 220 0 0 {name=l87 sig_type=std_logic lab=yo}
C {lab_pin.sym} 1800 280 0 0 {name=l88 sig_type=std_logic lab=vss}
T {lead zero} 1830 240 0 0 0.2 0.2 {}
T {output common mode feedforward} 2100 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2100 100 0 0 {name=CFFP model=cap_cmim w=2.58e-05 l=2.58e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 70 0 0 {name=l200 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2100 130 0 0 {name=l201 sig_type=std_logic lab=out_p}
T {1 pF a side: holds the output common mode at twice the if, which the summing nodes would otherwise follow into the quad} 2130 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 250 0 0 {name=CFFN model=cap_cmim w=2.58e-05 l=2.58e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 220 0 0 {name=l202 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2100 280 0 0 {name=l203 sig_type=std_logic lab=out_n}
T {input common mode error amplifier} 1200 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M7A l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 370 0 0 {name=l89 sig_type=std_logic lab=tail_ic}
C {lab_pin.sym} 1220 430 0 0 {name=l90 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1180 400 0 0 {name=l91 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1220 400 0 0 {name=l92 sig_type=std_logic lab=tail_ic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M7B l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1420 370 0 0 {name=l93 sig_type=std_logic lab=tail_ic}
C {lab_pin.sym} 1420 430 0 0 {name=l94 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1380 400 0 0 {name=l95 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1420 400 0 0 {name=l96 sig_type=std_logic lab=tail_ic}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M7C l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 1620 370 0 0 {name=l97 sig_type=std_logic lab=tail_ic}
C {lab_pin.sym} 1620 430 0 0 {name=l98 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1580 400 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 400 0 0 {name=l100 sig_type=std_logic lab=tail_ic}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M8A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l101 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1220 630 0 0 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 600 0 0 {name=l103 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1220 600 0 0 {name=l104 sig_type=std_logic lab=vss}
T {current density of the sinks} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M8B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 570 0 0 {name=l105 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1520 630 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l107 sig_type=std_logic lab=xi}
C {lab_pin.sym} 1520 600 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=CY1 model=cap_cmim w=8e-05 l=8e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l109 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1800 630 0 0 {name=l110 sig_type=std_logic lab=y1}
T {9.6 pF: input loop well below the cmfb loop, so the two do not ring together} 1830 590 0 0 0.2 0.2 {}
T {start-up clamps} 1200 700 0 0 0.3 0.3 {}
T {these lift cmfb and sink while the summing nodes sit near vdd, since the error amplifiers alone take about 150 ns to charge them} 1200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M10P l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l112 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1180 800 0 0 {name=l113 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1220 800 0 0 {name=l114 sig_type=std_logic lab=vss}
T {l 1u: under 0.1 uA with the summing nodes at vcm} 1240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M10N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1420 770 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 830 0 0 {name=l116 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1380 800 0 0 {name=l117 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1420 800 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M11P l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1620 770 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 830 0 0 {name=l120 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1580 800 0 0 {name=l121 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1620 800 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=M11N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1820 770 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 830 0 0 {name=l124 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1780 800 0 0 {name=l125 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1820 800 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RY1 w=5e-07 l=1e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 570 0 0 {name=l127 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2100 630 0 0 {name=l128 sig_type=std_logic lab=vss}
T {lead zero near 3 MHz: the summing-node shunts add a common-mode pole to the input loop; 10 um, because a larger resistor slows the recovery from a start at vdd} 2130 590 0 0 0.2 0.2 {}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=sign}
C {iopin.sym} -600 -160 0 0 {name=p12 lab=mag2}
C {iopin.sym} -600 -120 0 0 {name=p13 lab=mag1}
C {iopin.sym} -600 -80 0 0 {name=p14 lab=mag0}
T {im2 trim of the output stage} 1900 0 0 0 0.3 0.3 {}
C {im2_trim.sym} 2000 200 0 0 {name=xim2}
C {lab_pin.sym} 2000 80 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 320 0 0 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 150 0 0 {name=l202 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 1900 175 0 0 {name=l203 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 1900 225 0 0 {name=l204 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1900 250 0 0 {name=l205 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2100 170 2 0 {name=l206 sig_type=std_logic lab=sign}
C {lab_pin.sym} 2100 190 2 0 {name=l207 sig_type=std_logic lab=mag2}
C {lab_pin.sym} 2100 210 2 0 {name=l208 sig_type=std_logic lab=mag1}
C {lab_pin.sym} 2100 230 2 0 {name=l209 sig_type=std_logic lab=mag0}
