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
C {iopin.sym} 2100 -20 0 0 {name=p8 lab=sum_p}
C {iopin.sym} 2100 20 0 0 {name=p9 lab=sum_n}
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
C {sg13g2_pr/cap_cmim.sym} 580 -170 0 0 {name=Cb_p1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -170 0 0 {name=Cb_p2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 -170 0 0 {name=Cb_p3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 -170 0 0 {name=Cb_p4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 580 170 2 1 {name=Cb_n1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 170 2 1 {name=Cb_n2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1020 170 2 1 {name=Cb_n3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1240 170 2 1 {name=Cb_n4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
T {4 pf a side in four units: 16 ohm at 2.44 ghz,
10 to 40 k at blocker beats} 500 -320 0 0 0.2 0.2 {}
C {lab_wire.sym} 570 -200 0 0 {name=l3 sig_type=std_logic lab=gm_out_p}
C {lab_wire.sym} 570 200 0 0 {name=l4 sig_type=std_logic lab=gm_out_n}
C {lab_wire.sym} 1300 -110 0 0 {name=l5 sig_type=std_logic lab=quad_p}
C {lab_wire.sym} 1300 110 0 0 {name=l6 sig_type=std_logic lab=quad_n}
C {quad.sym} 1740 0 0 0 {name=xquad}
C {lo_driver.sym} 1300 450 0 0 {name=xdrv}
C {lab_pin.sym} 1300 350 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1520 430 0 0 {name=l8 sig_type=std_logic lab=gate_p}
C {lab_wire.sym} 1520 470 0 0 {name=l9 sig_type=std_logic lab=gate_n}
N -400 -500 -80 -500 {lab=vdd}
N -80 -500 160 -500 {lab=vdd}
N 160 -500 360 -500 {lab=vdd}
N -80 -500 -80 -450 {lab=vdd}
N -80 -450 -80 -430 {lab=vdd}
N -80 -400 -71 -400 {lab=vdd}
N -71 -400 -71 -450 {lab=vdd}
N -71 -450 -80 -450 {lab=vdd}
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
N -400 -200 280 -200 {lab=rf_p}
N -400 200 280 200 {lab=rf_n}
N 360 -500 360 -280 {lab=vdd}
N 360 -120 360 -100 {lab=vss}
N 360 100 360 120 {lab=vdd}
N 360 280 360 600 {lab=vss}
N -400 600 360 600 {lab=vss}
N 360 600 1300 600 {lab=vss}
N 1300 600 1780 600 {lab=vss}
N 440 -200 570 -200 {lab=gm_out_p}
N 570 -200 580 -200 {lab=gm_out_p}
N 580 -200 800 -200 {lab=gm_out_p}
N 800 -200 1020 -200 {lab=gm_out_p}
N 1020 -200 1240 -200 {lab=gm_out_p}
N 440 200 570 200 {lab=gm_out_n}
N 570 200 580 200 {lab=gm_out_n}
N 580 200 800 200 {lab=gm_out_n}
N 800 200 1020 200 {lab=gm_out_n}
N 1020 200 1240 200 {lab=gm_out_n}
N 580 -140 580 -110 {lab=quad_p}
N 580 110 580 140 {lab=quad_n}
N 800 -140 800 -110 {lab=quad_p}
N 800 110 800 140 {lab=quad_n}
N 1020 -140 1020 -110 {lab=quad_p}
N 1020 110 1020 140 {lab=quad_n}
N 1240 -140 1240 -110 {lab=quad_p}
N 1240 110 1240 140 {lab=quad_n}
N 580 -110 800 -110 {lab=quad_p}
N 800 -110 1020 -110 {lab=quad_p}
N 1020 -110 1240 -110 {lab=quad_p}
N 1240 -110 1300 -110 {lab=quad_p}
N 1300 -110 1620 -110 {lab=quad_p}
N 1620 -110 1620 -20 {lab=quad_p}
N 1620 -20 1660 -20 {lab=quad_p}
N 580 110 800 110 {lab=quad_n}
N 800 110 1020 110 {lab=quad_n}
N 1020 110 1240 110 {lab=quad_n}
N 1240 110 1300 110 {lab=quad_n}
N 1300 110 1620 110 {lab=quad_n}
N 1620 20 1620 110 {lab=quad_n}
N 1620 20 1660 20 {lab=quad_n}
N -400 430 1220 430 {lab=lo_p}
N -400 470 1220 470 {lab=lo_n}
N 1300 350 1300 370 {lab=vdd}
N 1300 530 1300 600 {lab=vss}
N 1380 430 1520 430 {lab=gate_p}
N 1520 430 1700 430 {lab=gate_p}
N 1700 80 1700 430 {lab=gate_p}
N 1380 470 1520 470 {lab=gate_n}
N 1520 470 1740 470 {lab=gate_n}
N 1740 80 1740 470 {lab=gate_n}
N 1780 80 1780 600 {lab=vss}
N 1820 -20 2100 -20 {lab=sum_p}
N 1820 20 2100 20 {lab=sum_n}
