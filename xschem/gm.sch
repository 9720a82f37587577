v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {iopin.sym} -400 120 0 0 {name=p4 lab=bias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cn1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ngate}
T {2 pf coupler in two units, 33 ohm at 2.44 ghz} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cp1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=pgate}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=Cn2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 550 0 0 {name=l18 sig_type=std_logic lab=ngate}
C {sg13g2_pr/cap_cmim.sym} 420 520 0 0 {name=Cp2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l19 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 550 0 0 {name=l20 sig_type=std_logic lab=pgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mn l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
C {lab_pin.sym} 860 -30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 0 0 1 {name=l6 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 860 30 0 0 {name=l7 sig_type=std_logic lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {w: 1.3 ma at 0.6 v, 13 ms} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mp l=0.2u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.6p ad=30.4p ps=183.8u pd=175.2u}
C {lab_pin.sym} 1280 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1280 30 0 0 {name=l11 sig_type=std_logic lab=out}
N 1280 0 1320 0 {lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {w: 120 times the bias diode, l 0.2u for mirror accuracy} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=Rf w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 290 0 0 {name=l14 sig_type=std_logic lab=ngate}
T {20 k: output dc onto the nmos gate} 70 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=Rb w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l15 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 290 0 0 {name=l16 sig_type=std_logic lab=pgate}
T {20 k: keeps the rf off the bias line} 490 200 0 0 0.2 0.2 {}
