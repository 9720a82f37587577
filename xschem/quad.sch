v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -80 -340 0 0 0.3 0.3 {}
C {iopin.sym} -80 380 2 0 {name=p1 lab=vss}
C {iopin.sym} -80 420 2 0 {name=p2 lab=lo_p}
C {iopin.sym} -80 460 2 0 {name=p3 lab=lo_n}
C {iopin.sym} -80 -180 2 0 {name=p4 lab=in_p}
C {iopin.sym} -80 260 2 0 {name=p5 lab=in_n}
C {iopin.sym} 960 20 0 0 {name=p6 lab=out_p}
C {iopin.sym} 960 60 0 0 {name=p7 lab=out_n}
T {w 40u: on resistance against lo load and overlap noise} -80 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M1 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -100 0 0 {name=M2 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 180 2 1 {name=M3 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 180 2 1 {name=M4 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.8p ad=7.6p ps=52.4u pd=43.8u}
N -80 -180 220 -180 {lab=in_p}
N 220 -180 580 -180 {lab=in_p}
N 220 -180 220 -130 {lab=in_p}
N 580 -180 580 -130 {lab=in_p}
N -80 260 400 260 {lab=in_n}
N 400 260 760 260 {lab=in_n}
N 400 260 400 210 {lab=in_n}
N 760 260 760 210 {lab=in_n}
N 220 -70 220 20 {lab=out_p}
N 220 20 760 20 {lab=out_p}
N 760 20 960 20 {lab=out_p}
N 760 150 760 20 {lab=out_p}
N 580 -70 580 60 {lab=out_n}
N 400 150 400 60 {lab=out_n}
N 400 60 580 60 {lab=out_n}
N 580 60 960 60 {lab=out_n}
N 120 -100 180 -100 {lab=lo_p}
C {lab_pin.sym} 120 -100 0 0 {name=l1 sig_type=std_logic lab=lo_p}
N 220 -100 229 -100 {lab=vss}
N 229 -100 229 -40 {lab=vss}
C {lab_pin.sym} 229 -40 2 0 {name=l2 sig_type=std_logic lab=vss}
N 480 -100 540 -100 {lab=lo_n}
C {lab_pin.sym} 480 -100 0 0 {name=l3 sig_type=std_logic lab=lo_n}
N 580 -100 589 -100 {lab=vss}
N 589 -100 589 -40 {lab=vss}
C {lab_pin.sym} 589 -40 2 0 {name=l4 sig_type=std_logic lab=vss}
N 300 180 360 180 {lab=lo_p}
C {lab_pin.sym} 300 180 0 0 {name=l5 sig_type=std_logic lab=lo_p}
N 400 180 409 180 {lab=vss}
N 409 180 409 110 {lab=vss}
C {lab_pin.sym} 409 110 2 0 {name=l6 sig_type=std_logic lab=vss}
N 660 180 720 180 {lab=lo_n}
C {lab_pin.sym} 660 180 0 0 {name=l7 sig_type=std_logic lab=lo_n}
N 760 180 769 180 {lab=vss}
N 769 180 769 110 {lab=vss}
C {lab_pin.sym} 769 110 2 0 {name=l8 sig_type=std_logic lab=vss}
