v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -400 -640 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 600 2 0 {name=p2 lab=vss}
C {iopin.sym} -400 -200 2 0 {name=p3 lab=rf_p}
C {iopin.sym} -400 200 2 0 {name=p4 lab=rf_n}
C {iopin.sym} -400 430 2 0 {name=p5 lab=lo_p}
C {iopin.sym} -400 470 2 0 {name=p6 lab=lo_n}
C {iopin.sym} -400 -300 2 0 {name=p7 lab=ib_gm}
C {iopin.sym} 1660 -20 0 0 {name=p8 lab=sum_p}
C {iopin.sym} 1660 20 0 0 {name=p9 lab=sum_n}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=Mbias l=0.2u w=1.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.4522p ad=0.4522p ps=3.34u pd=3.34u}
T {10 ua diode, mirrored
120 times in each gm side} -380 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 160 -400 2 0 {name=Cdec model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {0.6 pf: quiet bias line} 200 -460 0 0 0.2 0.2 {}
C {gm.sym} 360 -200 0 0 {name=xgm_p}
C {gm.sym} 360 200 0 0 {name=xgm_n}
C {lab_pin.sym} 360 -100 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 100 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 580 -170 0 0 {name=Cb_p1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -170 0 0 {name=Cb_p2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 170 2 1 {name=Cb_n1 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 170 2 1 {name=Cb_n2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {4 pf a side in two units: 16 ohm at 2.44 ghz,
10 to 40 k at blocker beats} 500 -320 0 0 0.2 0.2 {}
C {lab_wire.sym} 570 -200 0 0 {name=l3 sig_type=std_logic lab=gm_out_p}
C {lab_wire.sym} 570 200 0 0 {name=l4 sig_type=std_logic lab=gm_out_n}
C {lab_wire.sym} 860 -110 0 0 {name=l5 sig_type=std_logic lab=quad_p}
C {lab_wire.sym} 860 110 0 0 {name=l6 sig_type=std_logic lab=quad_n}
C {quad.sym} 1300 0 0 0 {name=xquad}
C {lo_driver.sym} 860 450 0 0 {name=xdrv}
C {lab_pin.sym} 860 350 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 980 430 0 0 {name=l8 sig_type=std_logic lab=gate_p}
C {lab_wire.sym} 980 470 0 0 {name=l9 sig_type=std_logic lab=gate_n}
C {sg13g2_pr/cap_cpara.sym} -250 -170 0 0 {name=Cw_rf_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -250 -140 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -250 230 0 0 {name=Cw_rf_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -250 260 0 0 {name=l11 sig_type=std_logic lab=vss}
T {pad route into the core, 20 ff} -220 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 400 2 0 {name=Cw_lo_p model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -250 370 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 500 0 0 {name=Cw_lo_n model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -100 530 0 0 {name=l13 sig_type=std_logic lab=vss}
T {from lo_buffer, 100 um at 0.15 ff/um} -220 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 400 2 0 {name=Cw_gate_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 500 0 0 {name=Cw_gate_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1180 530 0 0 {name=l15 sig_type=std_logic lab=vss}
T {driver to two switch gates, 60 um} 980 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 -80 0 0 {name=Cw_quad_p model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1040 -50 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 80 2 0 {name=Cw_quad_n model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1100 50 0 0 {name=l17 sig_type=std_logic lab=vss}
T {blocking units to the switch row} 970 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1520 -50 2 0 {name=Cw_sum_p model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1520 -80 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 50 0 0 {name=Cw_sum_n model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1560 80 0 0 {name=l19 sig_type=std_logic lab=vss}
T {route to the tia inputs} 1480 -140 0 0 0.2 0.2 {}
N -400 -500 -80 -500 {lab=vdd}
N -80 -500 160 -500 {lab=vdd}
N 160 -500 360 -500 {lab=vdd}
N -80 -500 -80 -450 {lab=vdd}
N -80 -450 -80 -430 {lab=vdd}
N -80 -400 20 -400 {lab=vdd}
N 20 -450 20 -400 {lab=vdd}
N -80 -450 20 -450 {lab=vdd}
N -160 -400 -120 -400 {lab=ib_gm}
N -160 -400 -160 -340 {lab=ib_gm}
N -160 -340 -80 -340 {lab=ib_gm}
N -80 -370 -80 -340 {lab=ib_gm}
N -80 -340 -80 -300 {lab=ib_gm}
N -400 -300 -80 -300 {lab=ib_gm}
N -80 -300 160 -300 {lab=ib_gm}
N 160 -300 240 -300 {lab=ib_gm}
N 160 -370 160 -300 {lab=ib_gm}
N 160 -500 160 -430 {lab=vdd}
N 240 -300 240 -240 {lab=ib_gm}
N 240 -240 280 -240 {lab=ib_gm}
N 240 -240 240 160 {lab=ib_gm}
N 240 160 280 160 {lab=ib_gm}
N -400 -200 -250 -200 {lab=rf_p}
N -250 -200 280 -200 {lab=rf_p}
N -400 200 -250 200 {lab=rf_n}
N -250 200 280 200 {lab=rf_n}
N 360 -500 360 -280 {lab=vdd}
N 360 -120 360 -100 {lab=vss}
N 360 100 360 120 {lab=vdd}
N 360 280 360 600 {lab=vss}
N -400 600 360 600 {lab=vss}
N 360 600 860 600 {lab=vss}
N 860 600 1340 600 {lab=vss}
N 440 -200 570 -200 {lab=gm_out_p}
N 570 -200 580 -200 {lab=gm_out_p}
N 580 -200 800 -200 {lab=gm_out_p}
N 440 200 570 200 {lab=gm_out_n}
N 570 200 580 200 {lab=gm_out_n}
N 580 200 800 200 {lab=gm_out_n}
N 580 -140 580 -110 {lab=quad_p}
N 580 110 580 140 {lab=quad_n}
N 800 -140 800 -110 {lab=quad_p}
N 800 110 800 140 {lab=quad_n}
N 580 -110 800 -110 {lab=quad_p}
N 800 -110 860 -110 {lab=quad_p}
N 860 -110 1040 -110 {lab=quad_p}
N 1040 -110 1180 -110 {lab=quad_p}
N 1180 -110 1180 -20 {lab=quad_p}
N 1180 -20 1220 -20 {lab=quad_p}
N 580 110 800 110 {lab=quad_n}
N 800 110 860 110 {lab=quad_n}
N 860 110 1100 110 {lab=quad_n}
N 1100 110 1180 110 {lab=quad_n}
N 1180 20 1180 110 {lab=quad_n}
N 1180 20 1220 20 {lab=quad_n}
N -400 430 -250 430 {lab=lo_p}
N -250 430 780 430 {lab=lo_p}
N -400 470 -100 470 {lab=lo_n}
N -100 470 780 470 {lab=lo_n}
N 860 350 860 370 {lab=vdd}
N 860 530 860 600 {lab=vss}
N 940 430 980 430 {lab=gate_p}
N 980 430 1160 430 {lab=gate_p}
N 1160 430 1260 430 {lab=gate_p}
N 1260 80 1260 430 {lab=gate_p}
N 940 470 980 470 {lab=gate_n}
N 980 470 1180 470 {lab=gate_n}
N 1180 470 1300 470 {lab=gate_n}
N 1300 80 1300 470 {lab=gate_n}
N 1340 80 1340 600 {lab=vss}
N 1380 -20 1520 -20 {lab=sum_p}
N 1520 -20 1660 -20 {lab=sum_p}
N 1380 20 1560 20 {lab=sum_n}
N 1560 20 1660 20 {lab=sum_n}
