v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -950 -160 2 0 {name=p1 lab=vss}
C {iopin.sym} -1700 -540 2 0 {name=p2 lab=sum_p}
C {iopin.sym} 1700 -540 0 0 {name=p3 lab=sum_n}
C {iopin.sym} 1700 -380 0 0 {name=p4 lab=if_p}
C {iopin.sym} -1700 -380 2 0 {name=p5 lab=if_n}
C {iopin.sym} 1700 -40 0 0 {name=p6 lab=ocs}
C {iopin.sym} 0 -240 0 0 {name=p7 lab=sink}
C {iopin.sym} -1700 -700 2 0 {name=p8 lab=vdd}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -1700 -860 0 0 0.2 0.2 {}
T {feedback} -1640 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} -1500 -480 0 1 {name=RFP w=5e-07 l=0.0001444 model=rsil body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RFP rsil 0.5u x 144.4u
2 kOhm} -1485 -505 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 -480 0 0 {name=RFN w=5e-07 l=0.0001444 model=rsil body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -1300 -480 0 0 {name=CFP model=cap_cmim w=6.6e-05 l=6.6e-05 m=1 spiceprefix=X}
T {6.6 pF: if pole near 12 MHz} -1170 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -480 0 1 {name=CFN model=cap_cmim w=6.6e-05 l=6.6e-05 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 -480 0 0 {name=CSH model=cap_cmim w=1.42e-04 l=1.42e-04 m=1 spiceprefix=X}
T {30 pF across the inputs: less blocker
swing on the switches, for IIP2} -350 -505 0 0 0.2 0.2 {}
T {output common mode sense} -1000 -15 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1050 -300 0 0 {name=RSP w=5e-07 l=7.7e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RSB rppd 0.5u x 57.75u
ocs at 0.6 of the output level, so vcm sets 0.5 V} -330 -118 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1050 -300 0 1 {name=RSN w=5e-07 l=7.7e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 0 -95 2 1 {name=RSB w=5e-07 l=5.775e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {summing node sinks} -160 -385 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -300 0 1 {name=M9P l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
T {104 uA: rf and dac currents,
l 2u for matching} -545 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -300 0 0 {name=M9N l=2u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {sg13g2_pr/cap_cpara.sym} -560 -420 0 0 {name=CWSP model=cparasitic C=20f spiceprefix=X}
T {wire from the quad} -545 -385 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 560 -420 0 1 {name=CWSN model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 850 -300 0 1 {name=CWOP model=cparasitic C=30f spiceprefix=X}
T {wire to the comparator and pads} -835 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -850 -300 0 0 {name=CWON model=cparasitic C=30f spiceprefix=X}
T {common mode shunts} -700 -770 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -700 -620 2 1 {name=CGP model=cap_cmim w=1.16e-04 l=1.16e-04 m=1 spiceprefix=X}
T {20 pF a side: lowers the summing-node common mode
that the amplifier's mismatch turns into IM2; to vdd,
so the summing nodes rise with the supply at start-up} -560 -680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -620 2 0 {name=CGN model=cap_cmim w=1.16e-04 l=1.16e-04 m=1 spiceprefix=X}
T {RSN rppd 0.5u x 77u} -1035 -310 0 0 0.2 0.2 {}
T {RSP rppd 0.5u x 77u} 925 -310 0 0 0.2 0.2 {}
T {RFN rsil 0.5u x 144.4u
2 kOhm} 1365 -505 0 0 0.2 0.2 {}
T {6.6 pF: if pole near 12 MHz} 1030 -500 0 0 0.2 0.2 {}
T {as M9P} 505 -245 0 0 0.2 0.2 {}
T {wire from the quad} 445 -385 0 0 0.2 0.2 {}
T {wire to the comparator and pads} 660 -260 0 0 0.2 0.2 {}
T {as CGP} 520 -680 0 0 0.2 0.2 {}
N -1700 -700 -700 -700 {lab=vdd}
N -700 -700 700 -700 {lab=vdd}
N -700 -700 -700 -650 {lab=vdd}
N 700 -700 700 -650 {lab=vdd}
N -1700 -540 -1500 -540 {lab=sum_p}
N -1500 -540 -1300 -540 {lab=sum_p}
N -1300 -540 -700 -540 {lab=sum_p}
N -700 -540 -560 -540 {lab=sum_p}
N -560 -540 -380 -540 {lab=sum_p}
N -380 -540 0 -540 {lab=sum_p}
N -1500 -540 -1500 -510 {lab=sum_p}
N -1300 -540 -1300 -510 {lab=sum_p}
N -700 -540 -700 -590 {lab=sum_p}
N -560 -540 -560 -450 {lab=sum_p}
N -380 -540 -380 -330 {lab=sum_p}
N 0 -540 0 -510 {lab=sum_p}
N 0 -450 0 -420 {lab=sum_n}
N 0 -420 180 -420 {lab=sum_n}
N 180 -420 180 -540 {lab=sum_n}
N 180 -540 380 -540 {lab=sum_n}
N 380 -540 560 -540 {lab=sum_n}
N 560 -540 700 -540 {lab=sum_n}
N 700 -540 1300 -540 {lab=sum_n}
N 1300 -540 1500 -540 {lab=sum_n}
N 1500 -540 1700 -540 {lab=sum_n}
N 1500 -540 1500 -510 {lab=sum_n}
N 1300 -540 1300 -510 {lab=sum_n}
N 700 -540 700 -590 {lab=sum_n}
N 560 -540 560 -450 {lab=sum_n}
N 380 -540 380 -330 {lab=sum_n}
N -1700 -380 -1500 -380 {lab=if_n}
N -1500 -380 -1300 -380 {lab=if_n}
N -1300 -380 -1050 -380 {lab=if_n}
N -1050 -380 -850 -380 {lab=if_n}
N -1500 -380 -1500 -450 {lab=if_n}
N -1300 -380 -1300 -450 {lab=if_n}
N -1050 -380 -1050 -330 {lab=if_n}
N -850 -380 -850 -330 {lab=if_n}
N 1700 -380 1500 -380 {lab=if_p}
N 1500 -380 1300 -380 {lab=if_p}
N 1300 -380 1050 -380 {lab=if_p}
N 1050 -380 850 -380 {lab=if_p}
N 1500 -380 1500 -450 {lab=if_p}
N 1300 -380 1300 -450 {lab=if_p}
N 1050 -380 1050 -330 {lab=if_p}
N 850 -380 850 -330 {lab=if_p}
N -950 -160 -850 -160 {lab=vss}
N -850 -160 -560 -160 {lab=vss}
N -560 -160 -380 -160 {lab=vss}
N -380 -160 0 -160 {lab=vss}
N 0 -160 380 -160 {lab=vss}
N 380 -160 560 -160 {lab=vss}
N 560 -160 850 -160 {lab=vss}
N -850 -160 -850 -270 {lab=vss}
N 850 -160 850 -270 {lab=vss}
N -560 -160 -560 -390 {lab=vss}
N 560 -160 560 -390 {lab=vss}
N -380 -160 -380 -270 {lab=vss}
N 380 -160 380 -270 {lab=vss}
N 0 -160 0 -125 {lab=vss}
N -380 -300 -380 -270 {lab=vss}
N 380 -300 380 -270 {lab=vss}
N -1050 -270 -1050 -40 {lab=ocs}
N -1050 -40 0 -40 {lab=ocs}
N 0 -40 1050 -40 {lab=ocs}
N 1050 -40 1700 -40 {lab=ocs}
N 1050 -270 1050 -40 {lab=ocs}
N 0 -65 0 -40 {lab=ocs}
N -340 -300 0 -300 {lab=sink}
N 0 -300 340 -300 {lab=sink}
N 0 -300 0 -240 {lab=sink}
