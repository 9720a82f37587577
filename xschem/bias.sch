v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib_gm}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ib_lo}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=ib_tia}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib_dac}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=ib_cmp}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vcm}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -400 -460 0 0 0.2 0.2 {}
T {reference} 0 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP0 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {w 8u l 2u: low overdrive, headroom for the soc sink} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MP1 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=1.36p ps=14.04u pd=9.36u}
C {lab_pin.sym} 320 -430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=l6 sig_type=std_logic lab=nref}
C {lab_pin.sym} 280 -400 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {copy to the nmos diode} 340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MN0 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 320 -230 0 0 {name=l9 sig_type=std_logic lab=nref}
C {lab_pin.sym} 320 -170 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l11 sig_type=std_logic lab=nref}
C {lab_pin.sym} 320 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {l 4u: output resistance and matching} 340 -220 0 0 0.2 0.2 {}
T {sinks for the consumers} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 20 70 0 0 {name=l13 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 20 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {no cascode: pins sit near 0.44 V at ss_cold} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 220 70 0 0 {name=l17 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 220 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 100 0 0 {name=l19 sig_type=std_logic lab=nref}
C {lab_pin.sym} 220 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN3 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 420 70 0 0 {name=l21 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} 420 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l23 sig_type=std_logic lab=nref}
C {lab_pin.sym} 420 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 620 70 0 0 {name=l25 sig_type=std_logic lab=ib_dac}
C {lab_pin.sym} 620 130 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 100 0 0 {name=l27 sig_type=std_logic lab=nref}
C {lab_pin.sym} 620 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN5 l=4u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 820 70 0 0 {name=l29 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 820 130 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 100 0 0 {name=l31 sig_type=std_logic lab=nref}
C {lab_pin.sym} 820 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {vcm divider} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l34 sig_type=std_logic lab=d1}
T {three units over one, 25k each} 30 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l35 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 530 0 0 {name=l36 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R3 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 sig_type=std_logic lab=d2}
C {lab_pin.sym} 0 630 0 0 {name=l38 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R4 w=5e-07 l=4.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 730 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 700 0 0 {name=C1 model=cap_cmim w=4e-05 l=4e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 300 730 0 0 {name=l42 sig_type=std_logic lab=vss}
T {2.4 pF: pole near 3.5 MHz} 330 690 0 0 0.2 0.2 {}
