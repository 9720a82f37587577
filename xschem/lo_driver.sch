v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=in_p}
C {iopin.sym} -400 120 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 160 0 0 {name=p5 lab=out_p}
C {iopin.sym} -400 200 0 0 {name=p6 lab=out_n}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -400 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mn1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {n:p 16:22 sets the gate duty near 50 percent} 70 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mp1 l=0.13u w=22u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.84p ad=4.18p ps=30.8u pd=25.8u}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 0 0 1 {name=l6 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=out_p}
N 440 0 480 0 {lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mn2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 820 0 0 1 {name=l10 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
N 860 0 900 0 {lab=vss}
C {lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mp2 l=0.13u w=22u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.84p ad=4.18p ps=30.8u pd=25.8u}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 0 0 1 {name=l14 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=out_n}
N 1280 0 1320 0 {lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
