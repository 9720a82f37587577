v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -40 -300 0 0 0.3 0.3 {}
C {iopin.sym} -40 -200 2 0 {name=p1 lab=vdd}
C {iopin.sym} -40 700 2 0 {name=p2 lab=vss}
C {iopin.sym} -40 0 2 0 {name=p3 lab=in_p}
C {iopin.sym} -40 500 2 0 {name=p4 lab=in_n}
C {iopin.sym} 480 0 0 0 {name=p5 lab=out_p}
C {iopin.sym} 480 500 0 0 {name=p6 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=Mn1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=Mp1 l=0.13u w=22u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.84p ad=4.18p ps=30.8u pd=25.8u}
N -40 -200 220 -200 {lab=vdd}
N -40 200 220 200 {lab=vss}
C {lab_pin.sym} -40 200 0 0 {name=l12 sig_type=std_logic lab=vss}
N 220 -200 220 -150 {lab=vdd}
N 220 -150 220 -130 {lab=vdd}
N 220 -100 229 -100 {lab=vdd}
N 229 -100 229 -150 {lab=vdd}
N 229 -150 220 -150 {lab=vdd}
N 220 130 220 150 {lab=vss}
N 220 150 220 200 {lab=vss}
N 220 100 229 100 {lab=vss}
N 229 100 229 150 {lab=vss}
N 229 150 220 150 {lab=vss}
N -40 0 120 0 {lab=in_p}
N 120 -100 120 0 {lab=in_p}
N 120 0 120 100 {lab=in_p}
N 120 -100 180 -100 {lab=in_p}
N 120 100 180 100 {lab=in_p}
N 220 -70 220 0 {lab=out_p}
N 220 0 220 70 {lab=out_p}
N 220 0 480 0 {lab=out_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=Mn2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.64p ad=3.04p ps=23.64u pd=19.04u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=Mp2 l=0.13u w=22u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.84p ad=4.18p ps=30.8u pd=25.8u}
N -40 300 220 300 {lab=vdd}
N -40 700 220 700 {lab=vss}
C {lab_pin.sym} -40 300 0 0 {name=l21 sig_type=std_logic lab=vdd}
N 220 300 220 350 {lab=vdd}
N 220 350 220 370 {lab=vdd}
N 220 400 229 400 {lab=vdd}
N 229 400 229 350 {lab=vdd}
N 229 350 220 350 {lab=vdd}
N 220 630 220 650 {lab=vss}
N 220 650 220 700 {lab=vss}
N 220 600 229 600 {lab=vss}
N 229 600 229 650 {lab=vss}
N 229 650 220 650 {lab=vss}
N -40 500 120 500 {lab=in_n}
N 120 400 120 500 {lab=in_n}
N 120 500 120 600 {lab=in_n}
N 120 400 180 400 {lab=in_n}
N 120 600 180 600 {lab=in_n}
N 220 430 220 500 {lab=out_n}
N 220 500 220 570 {lab=out_n}
N 220 500 480 500 {lab=out_n}
T {n:p 16:22 sets the gate duty near 50 percent, pmos in 10 fingers for abba units} 380 -130 0 0 0.2 0.2 {}
