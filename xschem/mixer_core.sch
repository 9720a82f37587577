v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=rf_p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=rf_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=lo_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=lo_n}
C {iopin.sym} -400 240 0 0 {name=p7 lab=ib_gm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=sum_p}
C {iopin.sym} -400 320 0 0 {name=p9 lab=sum_n}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mbias l=0.2u w=1.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4522p ad=0.4522p ps=3.34u pd=3.34u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ib_gm}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {10 ua diode, mirrored 120 times in each gm side} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cdec model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 420 30 0 0 {name=l6 sig_type=std_logic lab=vdd}
T {0.6 pf: quiet bias line} 490 -60 0 0 0.2 0.2 {}
C {gm.sym} 840 0 0 0 {name=xgm_p}
C {lab_pin.sym} 740 -40 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -20 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l9 sig_type=std_logic lab=rf_p}
C {lab_pin.sym} 740 20 0 1 {name=l10 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 740 40 0 1 {name=l11 sig_type=std_logic lab=gm_out_p}
C {gm.sym} 1260 0 0 0 {name=xgm_n}
C {lab_pin.sym} 1160 -40 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1160 -20 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 0 0 1 {name=l14 sig_type=std_logic lab=rf_n}
C {lab_pin.sym} 1160 20 0 1 {name=l15 sig_type=std_logic lab=ib_gm}
C {lab_pin.sym} 1160 40 0 1 {name=l16 sig_type=std_logic lab=gm_out_n}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=Cb_p1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=gm_out_p}
C {lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=quad_p}
T {4 pf a side in four units: 16 ohm at 2.44 ghz, 10 to 40 k at blocker beats} 70 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=Cb_p2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=gm_out_p}
C {lab_pin.sym} 420 290 0 0 {name=l20 sig_type=std_logic lab=quad_p}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=Cb_n1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l21 sig_type=std_logic lab=gm_out_n}
C {lab_pin.sym} 840 290 0 0 {name=l22 sig_type=std_logic lab=quad_n}
C {sg13g2_pr/cap_cmim.sym} 1260 260 0 0 {name=Cb_n2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l23 sig_type=std_logic lab=gm_out_n}
C {lab_pin.sym} 1260 290 0 0 {name=l24 sig_type=std_logic lab=quad_n}
C {quad.sym} 0 520 0 0 {name=xquad}
C {lab_pin.sym} -100 460 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 480 0 1 {name=l26 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} -100 500 0 1 {name=l27 sig_type=std_logic lab=gate_n}
C {lab_pin.sym} -100 520 0 1 {name=l28 sig_type=std_logic lab=quad_p}
C {lab_pin.sym} -100 540 0 1 {name=l29 sig_type=std_logic lab=quad_n}
C {lab_pin.sym} -100 560 0 1 {name=l30 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} -100 580 0 1 {name=l31 sig_type=std_logic lab=sum_n}
C {lo_driver.sym} 420 520 0 0 {name=xdrv}
C {lab_pin.sym} 320 480 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 500 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 520 0 1 {name=l34 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 540 0 1 {name=l35 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 320 560 0 1 {name=l36 sig_type=std_logic lab=gate_p}
C {lab_pin.sym} 320 580 0 1 {name=l37 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=Cb_p3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l38 sig_type=std_logic lab=gm_out_p}
C {lab_pin.sym} 0 810 0 0 {name=l39 sig_type=std_logic lab=quad_p}
C {sg13g2_pr/cap_cmim.sym} 420 780 0 0 {name=Cb_p4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l40 sig_type=std_logic lab=gm_out_p}
C {lab_pin.sym} 420 810 0 0 {name=l41 sig_type=std_logic lab=quad_p}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=Cb_n3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 0 {name=l42 sig_type=std_logic lab=gm_out_n}
C {lab_pin.sym} 840 810 0 0 {name=l43 sig_type=std_logic lab=quad_n}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=Cb_n4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l44 sig_type=std_logic lab=gm_out_n}
C {lab_pin.sym} 1260 810 0 0 {name=l45 sig_type=std_logic lab=quad_n}
