v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -900 -560 0 0 0.3 0.3 {}
C {iopin.sym} -900 -460 2 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -420 2 0 {name=p2 lab=vss}
C {iopin.sym} -900 -380 2 0 {name=p3 lab=a_p}
C {iopin.sym} -900 -340 2 0 {name=p4 lab=a_n}
C {iopin.sym} -900 -300 2 0 {name=p5 lab=out_p}
C {iopin.sym} -900 -260 2 0 {name=p6 lab=out_n}
C {iopin.sym} -900 -220 2 0 {name=p7 lab=sign}
C {iopin.sym} -900 -180 2 0 {name=p8 lab=mag2}
C {iopin.sym} -900 -140 2 0 {name=p9 lab=mag1}
C {iopin.sym} -900 -100 2 0 {name=p10 lab=mag0}
C {im2_decoder.sym} -500 300 0 0 {name=xdec}
N -660 270 -610 270 {lab=sign}
C {lab_pin.sym} -660 270 0 0 {name=l1 sig_type=std_logic lab=sign}
N -660 290 -610 290 {lab=mag2}
C {lab_pin.sym} -660 290 0 0 {name=l2 sig_type=std_logic lab=mag2}
N -660 310 -610 310 {lab=mag1}
C {lab_pin.sym} -660 310 0 0 {name=l3 sig_type=std_logic lab=mag1}
N -660 330 -610 330 {lab=mag0}
C {lab_pin.sym} -660 330 0 0 {name=l4 sig_type=std_logic lab=mag0}
N -390 250 -340 250 {lab=en_p2}
C {lab_pin.sym} -340 250 2 0 {name=l5 sig_type=std_logic lab=en_p2}
N -390 270 -340 270 {lab=en_p1}
C {lab_pin.sym} -340 270 2 0 {name=l6 sig_type=std_logic lab=en_p1}
N -390 290 -340 290 {lab=en_p0}
C {lab_pin.sym} -340 290 2 0 {name=l7 sig_type=std_logic lab=en_p0}
N -390 310 -340 310 {lab=en_n2}
C {lab_pin.sym} -340 310 2 0 {name=l8 sig_type=std_logic lab=en_n2}
N -390 330 -340 330 {lab=en_n1}
C {lab_pin.sym} -340 330 2 0 {name=l9 sig_type=std_logic lab=en_n1}
N -390 350 -340 350 {lab=en_n0}
C {lab_pin.sym} -340 350 2 0 {name=l10 sig_type=std_logic lab=en_n0}
N -500 200 -500 170 {lab=vdd}
C {lab_pin.sym} -500 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -500 400 -500 430 {lab=vss}
C {lab_pin.sym} -500 430 0 0 {name=l12 sig_type=std_logic lab=vss}
T {sign-magnitude code on the channel's own supply,
so the enables' drive does not follow the soc logic rail} -640 470 0 0 0.2 0.2 {}
T {beside the output nmos on out_p} 0 -300 0 0 0.25 0.25 {}
N 0 -120 1000 -120 {lab=out_p}
C {lab_pin.sym} 0 -120 0 0 {name=l13 sig_type=std_logic lab=out_p}
N 0 260 1000 260 {lab=vss}
C {lab_pin.sym} 0 260 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MF0 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=ME0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
N 120 -120 120 -30 {lab=out_p}
N 120 30 120 110 {lab=mid0}
N 120 170 120 260 {lab=vss}
N 10 0 80 0 {lab=a_p}
C {lab_pin.sym} 10 0 0 0 {name=l15 sig_type=std_logic lab=a_p}
N 10 140 80 140 {lab=en_p0}
C {lab_pin.sym} 10 140 0 0 {name=l16 sig_type=std_logic lab=en_p0}
N 120 0 129 0 {lab=vss}
N 129 0 129 60 {lab=vss}
C {lab_pin.sym} 129 60 2 0 {name=l17 sig_type=std_logic lab=vss}
N 120 140 129 140 {lab=vss}
N 129 140 129 200 {lab=vss}
C {lab_pin.sym} 129 200 2 0 {name=l18 sig_type=std_logic lab=vss}
T {1 unit} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MF1 l=1.0u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.114p ps=2.56u pd=1.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=ME1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
N 540 -120 540 -30 {lab=out_p}
N 540 30 540 110 {lab=mid1}
N 540 170 540 260 {lab=vss}
N 430 0 500 0 {lab=a_p}
C {lab_pin.sym} 430 0 0 0 {name=l19 sig_type=std_logic lab=a_p}
N 430 140 500 140 {lab=en_p1}
C {lab_pin.sym} 430 140 0 0 {name=l20 sig_type=std_logic lab=en_p1}
N 540 0 549 0 {lab=vss}
N 549 0 549 60 {lab=vss}
C {lab_pin.sym} 549 60 2 0 {name=l21 sig_type=std_logic lab=vss}
N 540 140 549 140 {lab=vss}
N 549 140 549 200 {lab=vss}
C {lab_pin.sym} 549 200 2 0 {name=l22 sig_type=std_logic lab=vss}
T {2 units} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MF2 l=1.0u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.318p ad=0.228p ps=3.92u pd=2.72u}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 140 0 0 {name=ME2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.14p ps=11.12u pd=7.52u}
N 960 -120 960 -30 {lab=out_p}
N 960 30 960 110 {lab=mid2}
N 960 170 960 260 {lab=vss}
N 850 0 920 0 {lab=a_p}
C {lab_pin.sym} 850 0 0 0 {name=l23 sig_type=std_logic lab=a_p}
N 850 140 920 140 {lab=en_p2}
C {lab_pin.sym} 850 140 0 0 {name=l24 sig_type=std_logic lab=en_p2}
N 960 0 969 0 {lab=vss}
N 969 0 969 60 {lab=vss}
C {lab_pin.sym} 969 60 2 0 {name=l25 sig_type=std_logic lab=vss}
N 960 140 969 140 {lab=vss}
N 969 140 969 200 {lab=vss}
C {lab_pin.sym} 969 200 2 0 {name=l26 sig_type=std_logic lab=vss}
T {4 units} 900 -80 0 0 0.2 0.2 {}
T {finger unit 0.3u x 1u, the output nmos' length:
one code step moves the if im2 by about 20 uv} 0 -240 0 0 0.2 0.2 {}
T {enable 5x its finger: the branch
conducts 5/6 of it, static gate} 0 300 0 0 0.2 0.2 {}
T {beside the output nmos on out_n} 1400 -300 0 0 0.25 0.25 {}
N 1400 -120 2400 -120 {lab=out_n}
C {lab_pin.sym} 1400 -120 0 0 {name=l27 sig_type=std_logic lab=out_n}
N 1400 260 2400 260 {lab=vss}
C {lab_pin.sym} 1400 260 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MF3 l=1.0u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=ME3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
N 1520 -120 1520 -30 {lab=out_n}
N 1520 30 1520 110 {lab=mid3}
N 1520 170 1520 260 {lab=vss}
N 1410 0 1480 0 {lab=a_n}
C {lab_pin.sym} 1410 0 0 0 {name=l29 sig_type=std_logic lab=a_n}
N 1410 140 1480 140 {lab=en_n0}
C {lab_pin.sym} 1410 140 0 0 {name=l30 sig_type=std_logic lab=en_n0}
N 1520 0 1529 0 {lab=vss}
N 1529 0 1529 60 {lab=vss}
C {lab_pin.sym} 1529 60 2 0 {name=l31 sig_type=std_logic lab=vss}
N 1520 140 1529 140 {lab=vss}
N 1529 140 1529 200 {lab=vss}
C {lab_pin.sym} 1529 200 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MF4 l=1.0u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.114p ps=2.56u pd=1.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 140 0 0 {name=ME4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=0.57p ps=7.36u pd=3.76u}
N 1940 -120 1940 -30 {lab=out_n}
N 1940 30 1940 110 {lab=mid4}
N 1940 170 1940 260 {lab=vss}
N 1830 0 1900 0 {lab=a_n}
C {lab_pin.sym} 1830 0 0 0 {name=l33 sig_type=std_logic lab=a_n}
N 1830 140 1900 140 {lab=en_n1}
C {lab_pin.sym} 1830 140 0 0 {name=l34 sig_type=std_logic lab=en_n1}
N 1940 0 1949 0 {lab=vss}
N 1949 0 1949 60 {lab=vss}
C {lab_pin.sym} 1949 60 2 0 {name=l35 sig_type=std_logic lab=vss}
N 1940 140 1949 140 {lab=vss}
N 1949 140 1949 200 {lab=vss}
C {lab_pin.sym} 1949 200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MF5 l=1.0u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.318p ad=0.228p ps=3.92u pd=2.72u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 140 0 0 {name=ME5 l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.59p ad=1.14p ps=11.12u pd=7.52u}
N 2360 -120 2360 -30 {lab=out_n}
N 2360 30 2360 110 {lab=mid5}
N 2360 170 2360 260 {lab=vss}
N 2250 0 2320 0 {lab=a_n}
C {lab_pin.sym} 2250 0 0 0 {name=l37 sig_type=std_logic lab=a_n}
N 2250 140 2320 140 {lab=en_n2}
C {lab_pin.sym} 2250 140 0 0 {name=l38 sig_type=std_logic lab=en_n2}
N 2360 0 2369 0 {lab=vss}
N 2369 0 2369 60 {lab=vss}
C {lab_pin.sym} 2369 60 2 0 {name=l39 sig_type=std_logic lab=vss}
N 2360 140 2369 140 {lab=vss}
N 2369 140 2369 200 {lab=vss}
C {lab_pin.sym} 2369 200 2 0 {name=l40 sig_type=std_logic lab=vss}
T {an output-stage asymmetry turns the summing-node common mode into a difference as the tia's own
mismatch does, and holds from tt to ss_cold; the stacks of the side that is off stay as dummies} 100 420 0 0 0.25 0.25 {}
