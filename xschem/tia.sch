v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -340 2 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -270 2 0 {name=p2 lab=vss}
C {iopin.sym} -700 -250 2 0 {name=p3 lab=sum_p}
C {iopin.sym} -700 -230 2 0 {name=p4 lab=sum_n}
C {iopin.sym} -700 -210 2 0 {name=p5 lab=if_p}
C {iopin.sym} -700 -190 2 0 {name=p6 lab=if_n}
C {iopin.sym} -180 -170 2 0 {name=p7 lab=ib_tia}
C {iopin.sym} -180 -150 2 0 {name=p8 lab=vcm}
C {tia_amp.sym} 0 -300 0 0 {name=x1}
C {tia_net.sym} -460 -280 0 1 {name=x2}
T {tia_loop rebuilds this wiring from tia_amp and tia_net
with breaks in if_p, if_n, ocs and sink, so change both together} 140 -300 0 0 0.2 0.2 {}
C {iopin.sym} -180 -90 2 0 {name=p9 lab=sign}
C {iopin.sym} -180 -70 2 0 {name=p10 lab=mag2}
C {iopin.sym} -180 -50 2 0 {name=p11 lab=mag1}
C {iopin.sym} -180 -30 2 0 {name=p12 lab=mag0}
N -400 -270 -300 -270 {lab=vss}
N -300 -270 -60 -270 {lab=vss}
N -400 -250 -300 -250 {lab=sum_p}
N -300 -250 -60 -250 {lab=sum_p}
N -400 -230 -300 -230 {lab=sum_n}
N -300 -230 -60 -230 {lab=sum_n}
N -400 -210 -300 -210 {lab=if_p}
N -300 -210 -60 -210 {lab=if_p}
N -400 -190 -300 -190 {lab=if_n}
N -300 -190 -60 -190 {lab=if_n}
N -400 -170 -320 -170 {lab=net1}
N -320 -170 -320 -130 {lab=net1}
N -320 -130 -60 -130 {lab=net1}
N -400 -150 -360 -150 {lab=net2}
N -360 -150 -360 -110 {lab=net2}
N -360 -110 -60 -110 {lab=net2}
N -400 -130 -400 40 {lab=vdd}
N -400 40 100 40 {lab=vdd}
N 100 40 100 -340 {lab=vdd}
N 100 -340 -60 -340 {lab=vdd}
N -60 -340 -60 -290 {lab=vdd}
N -700 -340 -60 -340 {lab=vdd}
N -180 -170 -60 -170 {lab=ib_tia}
N -180 -150 -60 -150 {lab=vcm}
N -180 -90 -60 -90 {lab=sign}
N -180 -70 -60 -70 {lab=mag2}
N -180 -50 -60 -50 {lab=mag1}
N -180 -30 -60 -30 {lab=mag0}
C {lab_wire.sym} -300 -270 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} -300 -250 0 0 {name=l2 sig_type=std_logic lab=sum_p}
C {lab_wire.sym} -300 -230 0 0 {name=l3 sig_type=std_logic lab=sum_n}
C {lab_wire.sym} -300 -210 0 0 {name=l4 sig_type=std_logic lab=if_p}
C {lab_wire.sym} -300 -190 0 0 {name=l5 sig_type=std_logic lab=if_n}
