v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=sum_p}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=sum_n}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=if_p}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=if_n}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=ocs}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=sink}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=vdd}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -600 -680 0 0 0.2 0.2 {}
T {feedback} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RFP w=5e-07 l=0.0001444 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 -270 0 0 {name=l2 sig_type=std_logic lab=if_n}
T {2 kOhm} 30 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 -300 0 0 {name=RFN w=5e-07 l=0.0001444 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -330 0 0 {name=l3 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 -270 0 0 {name=l4 sig_type=std_logic lab=if_p}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=CFP model=cap_cmim w=6.6e-05 l=6.6e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -180 0 0 {name=l5 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 -120 0 0 {name=l6 sig_type=std_logic lab=if_n}
T {6.6 pF: if pole near 12 MHz} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=CFN model=cap_cmim w=6.6e-05 l=6.6e-05 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l7 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 -120 0 0 {name=l8 sig_type=std_logic lab=if_p}
C {sg13g2_pr/cap_cmim.sym} 600 -150 0 0 {name=CSH model=cap_cmim w=1.42e-04 l=1.42e-04 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l9 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 600 -120 0 0 {name=l10 sig_type=std_logic lab=sum_n}
T {30 pF across the inputs: less blocker swing on the switches, for IIP2} 630 -160 0 0 0.2 0.2 {}
T {output common mode sense} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RSP w=5e-07 l=7.7e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l11 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 0 130 0 0 {name=l12 sig_type=std_logic lab=ocs}
T {ocs at 0.6 of the output level, so vcm sets 0.5 V} 30 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=RSN w=5e-07 l=7.7e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l13 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 300 130 0 0 {name=l14 sig_type=std_logic lab=ocs}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RSB w=5e-07 l=5.775e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l15 sig_type=std_logic lab=ocs}
C {lab_pin.sym} 600 130 0 0 {name=l16 sig_type=std_logic lab=vss}
T {summing node sinks} 0 250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 350 0 0 {name=M9P l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {lab_pin.sym} 20 320 0 0 {name=l17 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 20 380 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 350 0 0 {name=l19 sig_type=std_logic lab=sink}
C {lab_pin.sym} 20 350 0 0 {name=l20 sig_type=std_logic lab=vss}
T {104 uA: rf and dac currents, l 2u for matching} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 350 0 0 {name=M9N l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {lab_pin.sym} 320 320 0 0 {name=l21 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 320 380 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 350 0 0 {name=l23 sig_type=std_logic lab=sink}
C {lab_pin.sym} 320 350 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wire loads} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CWSP model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 0 630 0 0 {name=l26 sig_type=std_logic lab=vss}
T {wire from the quad} 30 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 600 0 0 {name=CWSN model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l27 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 300 630 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CWOP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l29 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 600 630 0 0 {name=l30 sig_type=std_logic lab=vss}
T {wire to the comparator and pads} 630 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=CWON model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l31 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 900 630 0 0 {name=l32 sig_type=std_logic lab=vss}
T {common mode shunts} 1200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -150 0 0 {name=CGP model=cap_cmim w=1.16e-04 l=1.16e-04 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 0 {name=l33 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 1200 -120 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {20 pF a side: lowers the summing-node common mode that the amplifier's mismatch turns into IM2; to vdd, so the summing nodes rise with the supply at start-up} 1230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -150 0 0 {name=CGN model=cap_cmim w=1.16e-04 l=1.16e-04 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -180 0 0 {name=l35 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 1500 -120 0 0 {name=l36 sig_type=std_logic lab=vdd}
