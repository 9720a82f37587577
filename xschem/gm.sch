v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -360 -380 0 0 0.3 0.3 {}
C {iopin.sym} -360 -300 2 0 {name=p1 lab=vdd}
C {iopin.sym} -360 300 2 0 {name=p2 lab=vss}
C {iopin.sym} -360 0 2 0 {name=p3 lab=in}
C {iopin.sym} -360 -220 2 0 {name=p4 lab=bias}
C {iopin.sym} 640 0 0 0 {name=p5 lab=out}
C {sg13g2_pr/cap_cmim.sym} 100 90 0 0 {name=Cn1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 0 90 0 0 {name=Cn2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -100 90 0 0 {name=Cn3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -200 90 0 0 {name=Cn4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 100 -150 0 0 {name=Cp1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 0 -150 0 0 {name=Cp2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -100 -150 0 0 {name=Cp3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} -200 -150 0 0 {name=Cp4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X hide_texts=true}
T {4 pf couplers of four 25.8u units each, 16 ohm at 2.44 ghz;
large against the gate capacitance, so gm holds at hot low supply} -230 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=Mn l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=20.5p ad=19p ps=118.2u pd=107.6u}
T {w: 1.3 ma at 0.6 v, 13 ms} 460 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=Mp l=0.2u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=31.6p ad=30.4p ps=183.8u pd=175.2u}
T {w: 120 times the bias diode,
l 0.2u for mirror accuracy} 460 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 60 0 0 {name=Rf w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {Rf 0.5u x 40u, 20 k:
output dc onto
the nmos gate} 195 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 180 -190 0 0 {name=Rb w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {Rb 0.5u x 40u, 20 k:
keeps the rf off
the bias line} 195 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/dpantenna.sym} 220 150 2 0 {name=Dant model=dpantenna l=0.78u w=0.78u spiceprefix=X}
C {lab_pin.sym} 220 200 0 0 {name=l3 sig_type=std_logic lab=vdd}
T {dpantenna 0.78u x 0.78u
antenna: the gate net
reaches no diffusion} 60 225 0 0 0.2 0.2 {}
N -360 -300 320 -300 {lab=vdd}
N -360 300 220 300 {lab=vss}
N 220 300 320 300 {lab=vss}
N 220 180 220 200 {lab=vdd}
N -360 0 -280 0 {lab=in}
N -280 -180 -280 0 {lab=in}
N -280 0 -280 60 {lab=in}
N -280 -180 -200 -180 {lab=in}
N -200 -180 -100 -180 {lab=in}
N -100 -180 0 -180 {lab=in}
N 0 -180 100 -180 {lab=in}
N -280 60 -200 60 {lab=in}
N -200 60 -100 60 {lab=in}
N -100 60 0 60 {lab=in}
N 0 60 100 60 {lab=in}
N -200 -120 -100 -120 {lab=pgate}
N -100 -120 0 -120 {lab=pgate}
N 0 -120 100 -120 {lab=pgate}
N 100 -120 180 -120 {lab=pgate}
N 180 -120 280 -120 {lab=pgate}
C {lab_wire.sym} 240 -120 0 0 {name=l1 sig_type=std_logic lab=pgate}
N -200 120 -100 120 {lab=ngate}
N -100 120 0 120 {lab=ngate}
N 0 120 100 120 {lab=ngate}
N 100 120 180 120 {lab=ngate}
N 180 120 220 120 {lab=ngate}
N 220 120 280 120 {lab=ngate}
C {lab_wire.sym} 270 120 0 0 {name=l2 sig_type=std_logic lab=ngate}
N -360 -220 180 -220 {lab=bias}
N 180 -160 180 -120 {lab=pgate}
N 180 30 180 0 {lab=out}
N 180 0 320 0 {lab=out}
N 180 90 180 120 {lab=ngate}
N 320 -300 320 -170 {lab=vdd}
N 320 -170 320 -150 {lab=vdd}
N 320 -120 329 -120 {lab=vdd}
N 329 -120 329 -170 {lab=vdd}
N 329 -170 320 -170 {lab=vdd}
N 320 -90 320 0 {lab=out}
N 320 0 320 90 {lab=out}
N 320 0 640 0 {lab=out}
N 320 150 320 170 {lab=vss}
N 320 170 320 300 {lab=vss}
N 320 120 329 120 {lab=vss}
N 329 120 329 170 {lab=vss}
N 329 170 320 170 {lab=vss}
