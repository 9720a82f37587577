v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=lo_p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_lo}
C {iopin.sym} -400 200 0 0 {name=p6 lab=lob_p}
C {iopin.sym} -400 240 0 0 {name=p7 lab=lob_n}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=Cw_lo_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {pad route into the buffer, 20 ff} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=Cw_lo_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mbias l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l6 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 860 30 0 0 {name=l7 sig_type=std_logic lab=ib_lo}
N 860 0 900 0 {lab=vdd}
C {lab_pin.sym} 900 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {10 ua diode} 910 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=Cdec model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 1260 30 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {0.6 pf: quiet bias line} 1330 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=Cn_p model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l11 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 1680 30 0 0 {name=l12 sig_type=std_logic lab=ngate_p}
T {0.34 pf coupler} 1750 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=Cp_p model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l13 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 2100 30 0 0 {name=l14 sig_type=std_logic lab=pgate_p}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=Rb_p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l15 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 0 290 0 0 {name=l16 sig_type=std_logic lab=pgate_p}
T {20 k: lo off the bias line} 70 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=Rf_p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 230 0 0 {name=l17 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 420 290 0 0 {name=l18 sig_type=std_logic lab=ngate_p}
T {20 k: self bias of the nmos} 490 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=Mgn_p l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 860 230 0 0 {name=l19 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 820 260 0 1 {name=l20 sig_type=std_logic lab=ngate_p}
C {lab_pin.sym} 860 290 0 0 {name=l21 sig_type=std_logic lab=vss}
N 860 260 900 260 {lab=vss}
C {lab_pin.sym} 900 260 0 0 {name=l22 sig_type=std_logic lab=vss}
T {gain stage: 0.3 ma from ib_lo} 910 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Mgp_p l=0.13u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.6p ad=5.7p ps=40.4u pd=33.8u}
C {lab_pin.sym} 1280 230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 260 0 1 {name=l24 sig_type=std_logic lab=pgate_p}
C {lab_pin.sym} 1280 290 0 0 {name=l25 sig_type=std_logic lab=gain_p}
N 1280 260 1320 260 {lab=vdd}
C {lab_pin.sym} 1320 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=Cc_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l27 sig_type=std_logic lab=gain_p}
C {lab_pin.sym} 1680 290 0 0 {name=l28 sig_type=std_logic lab=u1in_p}
T {0.1 pf into the first unit stage} 1750 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 260 0 0 {name=Ru_p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l29 sig_type=std_logic lab=u1_p}
C {lab_pin.sym} 2100 290 0 0 {name=l30 sig_type=std_logic lab=u1in_p}
T {20 k: bias at its own trip point} 2170 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mu1n_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 490 0 0 {name=l31 sig_type=std_logic lab=u1_p}
C {lab_pin.sym} -20 520 0 1 {name=l32 sig_type=std_logic lab=u1in_p}
C {lab_pin.sym} 20 550 0 0 {name=l33 sig_type=std_logic lab=vss}
N 20 520 60 520 {lab=vss}
C {lab_pin.sym} 60 520 0 0 {name=l34 sig_type=std_logic lab=vss}
T {unit stages at fan-out 1} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=Mu1p_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 440 490 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 520 0 1 {name=l36 sig_type=std_logic lab=u1in_p}
C {lab_pin.sym} 440 550 0 0 {name=l37 sig_type=std_logic lab=u1_p}
N 440 520 480 520 {lab=vdd}
C {lab_pin.sym} 480 520 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=Mu2n_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 490 0 0 {name=l39 sig_type=std_logic lab=u2_p}
C {lab_pin.sym} 820 520 0 1 {name=l40 sig_type=std_logic lab=u1_p}
C {lab_pin.sym} 860 550 0 0 {name=l41 sig_type=std_logic lab=vss}
N 860 520 900 520 {lab=vss}
C {lab_pin.sym} 900 520 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=Mu2p_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1280 490 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 520 0 1 {name=l44 sig_type=std_logic lab=u1_p}
C {lab_pin.sym} 1280 550 0 0 {name=l45 sig_type=std_logic lab=u2_p}
N 1280 520 1320 520 {lab=vdd}
C {lab_pin.sym} 1320 520 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=Mu3n_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 490 0 0 {name=l47 sig_type=std_logic lab=u3_p}
C {lab_pin.sym} 1660 520 0 1 {name=l48 sig_type=std_logic lab=u2_p}
C {lab_pin.sym} 1700 550 0 0 {name=l49 sig_type=std_logic lab=vss}
N 1700 520 1740 520 {lab=vss}
C {lab_pin.sym} 1740 520 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=Mu3p_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2120 490 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 520 0 1 {name=l52 sig_type=std_logic lab=u2_p}
C {lab_pin.sym} 2120 550 0 0 {name=l53 sig_type=std_logic lab=u3_p}
N 2120 520 2160 520 {lab=vdd}
C {lab_pin.sym} 2160 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mtn_p l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 20 750 0 0 {name=l55 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} -20 780 0 1 {name=l56 sig_type=std_logic lab=u3_p}
C {lab_pin.sym} 20 810 0 0 {name=l57 sig_type=std_logic lab=vss}
N 20 780 60 780 {lab=vss}
C {lab_pin.sym} 60 780 0 0 {name=l58 sig_type=std_logic lab=vss}
T {taper into the driver} 70 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=Mtp_p l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 440 750 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 780 0 1 {name=l60 sig_type=std_logic lab=u3_p}
C {lab_pin.sym} 440 810 0 0 {name=l61 sig_type=std_logic lab=lob_p}
N 440 780 480 780 {lab=vdd}
C {lab_pin.sym} 480 780 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=Cn_n model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 0 {name=l63 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 840 810 0 0 {name=l64 sig_type=std_logic lab=ngate_n}
C {sg13g2_pr/cap_cmim.sym} 1260 780 0 0 {name=Cp_n model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 750 0 0 {name=l65 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 1260 810 0 0 {name=l66 sig_type=std_logic lab=pgate_n}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=Rb_n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l67 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 1680 810 0 0 {name=l68 sig_type=std_logic lab=pgate_n}
C {sg13g2_pr/rppd.sym} 2100 780 0 0 {name=Rf_n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 750 0 0 {name=l69 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 2100 810 0 0 {name=l70 sig_type=std_logic lab=ngate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mgn_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {lab_pin.sym} 20 1010 0 0 {name=l71 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} -20 1040 0 1 {name=l72 sig_type=std_logic lab=ngate_n}
C {lab_pin.sym} 20 1070 0 0 {name=l73 sig_type=std_logic lab=vss}
N 20 1040 60 1040 {lab=vss}
C {lab_pin.sym} 60 1040 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=Mgp_n l=0.13u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.6p ad=5.7p ps=40.4u pd=33.8u}
C {lab_pin.sym} 440 1010 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1040 0 1 {name=l76 sig_type=std_logic lab=pgate_n}
C {lab_pin.sym} 440 1070 0 0 {name=l77 sig_type=std_logic lab=gain_n}
N 440 1040 480 1040 {lab=vdd}
C {lab_pin.sym} 480 1040 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=Cc_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1010 0 0 {name=l79 sig_type=std_logic lab=gain_n}
C {lab_pin.sym} 840 1070 0 0 {name=l80 sig_type=std_logic lab=u1in_n}
C {sg13g2_pr/rppd.sym} 1260 1040 0 0 {name=Ru_n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1010 0 0 {name=l81 sig_type=std_logic lab=u1_n}
C {lab_pin.sym} 1260 1070 0 0 {name=l82 sig_type=std_logic lab=u1in_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=Mu1n_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1700 1010 0 0 {name=l83 sig_type=std_logic lab=u1_n}
C {lab_pin.sym} 1660 1040 0 1 {name=l84 sig_type=std_logic lab=u1in_n}
C {lab_pin.sym} 1700 1070 0 0 {name=l85 sig_type=std_logic lab=vss}
N 1700 1040 1740 1040 {lab=vss}
C {lab_pin.sym} 1740 1040 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=Mu1p_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2120 1010 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1040 0 1 {name=l88 sig_type=std_logic lab=u1in_n}
C {lab_pin.sym} 2120 1070 0 0 {name=l89 sig_type=std_logic lab=u1_n}
N 2120 1040 2160 1040 {lab=vdd}
C {lab_pin.sym} 2160 1040 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mu2n_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1270 0 0 {name=l91 sig_type=std_logic lab=u2_n}
C {lab_pin.sym} -20 1300 0 1 {name=l92 sig_type=std_logic lab=u1_n}
C {lab_pin.sym} 20 1330 0 0 {name=l93 sig_type=std_logic lab=vss}
N 20 1300 60 1300 {lab=vss}
C {lab_pin.sym} 60 1300 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=Mu2p_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 440 1270 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1300 0 1 {name=l96 sig_type=std_logic lab=u1_n}
C {lab_pin.sym} 440 1330 0 0 {name=l97 sig_type=std_logic lab=u2_n}
N 440 1300 480 1300 {lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=Mu3n_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 860 1270 0 0 {name=l99 sig_type=std_logic lab=u3_n}
C {lab_pin.sym} 820 1300 0 1 {name=l100 sig_type=std_logic lab=u2_n}
C {lab_pin.sym} 860 1330 0 0 {name=l101 sig_type=std_logic lab=vss}
N 860 1300 900 1300 {lab=vss}
C {lab_pin.sym} 900 1300 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=Mu3p_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1280 1270 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1300 0 1 {name=l104 sig_type=std_logic lab=u2_n}
C {lab_pin.sym} 1280 1330 0 0 {name=l105 sig_type=std_logic lab=u3_n}
N 1280 1300 1320 1300 {lab=vdd}
C {lab_pin.sym} 1320 1300 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=Mtn_n l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {lab_pin.sym} 1700 1270 0 0 {name=l107 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 1660 1300 0 1 {name=l108 sig_type=std_logic lab=u3_n}
C {lab_pin.sym} 1700 1330 0 0 {name=l109 sig_type=std_logic lab=vss}
N 1700 1300 1740 1300 {lab=vss}
C {lab_pin.sym} 1740 1300 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=Mtp_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 2120 1270 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 1300 0 1 {name=l112 sig_type=std_logic lab=u3_n}
C {lab_pin.sym} 2120 1330 0 0 {name=l113 sig_type=std_logic lab=lob_n}
N 2120 1300 2160 1300 {lab=vdd}
C {lab_pin.sym} 2160 1300 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mxn_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 1530 0 0 {name=l115 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} -20 1560 0 1 {name=l116 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} 20 1590 0 0 {name=l117 sig_type=std_logic lab=vss}
N 20 1560 60 1560 {lab=vss}
C {lab_pin.sym} 60 1560 0 0 {name=l118 sig_type=std_logic lab=vss}
T {cross-coupled pair holds 180 degrees and evens the duty} 70 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=Mxp_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 440 1530 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1560 0 1 {name=l120 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} 440 1590 0 0 {name=l121 sig_type=std_logic lab=lob_n}
N 440 1560 480 1560 {lab=vdd}
C {lab_pin.sym} 480 1560 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=Mxn_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 860 1530 0 0 {name=l123 sig_type=std_logic lab=lob_p}
C {lab_pin.sym} 820 1560 0 1 {name=l124 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 860 1590 0 0 {name=l125 sig_type=std_logic lab=vss}
N 860 1560 900 1560 {lab=vss}
C {lab_pin.sym} 900 1560 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=Mxp_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1280 1530 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 1560 0 1 {name=l128 sig_type=std_logic lab=lob_n}
C {lab_pin.sym} 1280 1590 0 0 {name=l129 sig_type=std_logic lab=lob_p}
N 1280 1560 1320 1560 {lab=vdd}
C {lab_pin.sym} 1320 1560 0 0 {name=l130 sig_type=std_logic lab=vdd}
