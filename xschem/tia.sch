v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=sum_p}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=sum_n}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=if_p}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=if_n}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ib_tia}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vcm}
C {tia_amp.sym} 0 -300 0 0 {name=x1}
C {lab_pin.sym} -60 -290 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -270 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 -250 0 0 {name=l3 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} -60 -230 0 0 {name=l4 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} -60 -210 0 0 {name=l5 sig_type=std_logic lab=if_p}
C {lab_pin.sym} -60 -190 0 0 {name=l6 sig_type=std_logic lab=if_n}
C {lab_pin.sym} -60 -170 0 0 {name=l7 sig_type=std_logic lab=ib_tia}
C {lab_pin.sym} -60 -150 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -60 -130 0 0 {name=l9 sig_type=std_logic lab=ocs}
C {lab_pin.sym} -60 -110 0 0 {name=l10 sig_type=std_logic lab=sink}
C {tia_net.sym} 0 100 0 0 {name=x2}
C {lab_pin.sym} -60 110 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 130 0 0 {name=l12 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} -60 150 0 0 {name=l13 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} -60 170 0 0 {name=l14 sig_type=std_logic lab=if_p}
C {lab_pin.sym} -60 190 0 0 {name=l15 sig_type=std_logic lab=if_n}
C {lab_pin.sym} -60 210 0 0 {name=l16 sig_type=std_logic lab=ocs}
C {lab_pin.sym} -60 230 0 0 {name=l17 sig_type=std_logic lab=sink}
C {lab_pin.sym} -60 250 0 0 {name=l18 sig_type=std_logic lab=vdd}
T {tia_loop rebuilds this wiring from tia_amp and tia_net with breaks in if_p, if_n, ocs and sink, so change both together} 100 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -80 2 0 {name=p9 lab=sign}
C {lab_pin.sym} -60 -90 0 0 {name=l100 sig_type=std_logic lab=sign}
C {iopin.sym} -400 -40 2 0 {name=p10 lab=mag2}
C {lab_pin.sym} -60 -70 0 0 {name=l101 sig_type=std_logic lab=mag2}
C {iopin.sym} -400 0 2 0 {name=p11 lab=mag1}
C {lab_pin.sym} -60 -50 0 0 {name=l102 sig_type=std_logic lab=mag1}
C {iopin.sym} -400 40 2 0 {name=p12 lab=mag0}
C {lab_pin.sym} -60 -30 0 0 {name=l103 sig_type=std_logic lab=mag0}
