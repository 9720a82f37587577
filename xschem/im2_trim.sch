v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -900 -560 0 0 0.3 0.3 {}
C {iopin.sym} -900 -460 2 0 {name=p1 lab=vdd}
C {iopin.sym} -900 -420 2 0 {name=p2 lab=vss}
C {iopin.sym} -900 -380 2 0 {name=p3 lab=gate_p}
C {iopin.sym} -900 -340 2 0 {name=p4 lab=gate_n}
C {iopin.sym} -900 -300 2 0 {name=p5 lab=quad_p}
C {iopin.sym} -900 -260 2 0 {name=p6 lab=quad_n}
C {iopin.sym} -900 -220 2 0 {name=p7 lab=sum_p}
C {iopin.sym} -900 -180 2 0 {name=p8 lab=sum_n}
C {iopin.sym} -900 -140 2 0 {name=p9 lab=sign}
C {iopin.sym} -900 -100 2 0 {name=p10 lab=mag2}
C {iopin.sym} -900 -60 2 0 {name=p11 lab=mag1}
C {iopin.sym} -900 -20 2 0 {name=p12 lab=mag0}
C {im2_decoder.sym} -500 300 0 0 {name=xdec}
N -660 270 -610 270 {lab=sign}
C {lab_pin.sym} -660 270 0 0 {name=l21 sig_type=std_logic lab=sign}
N -660 290 -610 290 {lab=mag2}
C {lab_pin.sym} -660 290 0 0 {name=l23 sig_type=std_logic lab=mag2}
N -660 310 -610 310 {lab=mag1}
C {lab_pin.sym} -660 310 0 0 {name=l25 sig_type=std_logic lab=mag1}
N -660 330 -610 330 {lab=mag0}
C {lab_pin.sym} -660 330 0 0 {name=l27 sig_type=std_logic lab=mag0}
N -390 250 -340 250 {lab=en_p2}
C {lab_pin.sym} -340 250 2 0 {name=l29 sig_type=std_logic lab=en_p2}
N -390 270 -340 270 {lab=en_p1}
C {lab_pin.sym} -340 270 2 0 {name=l31 sig_type=std_logic lab=en_p1}
N -390 290 -340 290 {lab=en_p0}
C {lab_pin.sym} -340 290 2 0 {name=l33 sig_type=std_logic lab=en_p0}
N -390 310 -340 310 {lab=en_n2}
C {lab_pin.sym} -340 310 2 0 {name=l35 sig_type=std_logic lab=en_n2}
N -390 330 -340 330 {lab=en_n1}
C {lab_pin.sym} -340 330 2 0 {name=l37 sig_type=std_logic lab=en_n1}
N -390 350 -340 350 {lab=en_n0}
C {lab_pin.sym} -340 350 2 0 {name=l39 sig_type=std_logic lab=en_n0}
N -500 200 -500 170 {lab=vdd}
C {lab_pin.sym} -500 170 0 0 {name=l41 sig_type=std_logic lab=vdd}
N -500 400 -500 430 {lab=vss}
C {lab_pin.sym} -500 430 0 0 {name=l43 sig_type=std_logic lab=vss}
T {sign-magnitude code on the channel's own supply,
so the enables' drive does not follow the soc logic rail} -640 470 0 0 0.2 0.2 {}
T {beside the quad_p to sum_p switch on gate_p} 40 -300 0 0 0.25 0.25 {}
N 0 -120 1000 -120 {lab=quad_p}
C {lab_pin.sym} 0 -120 0 0 {name=l47 sig_type=std_logic lab=quad_p}
N 0 260 1000 260 {lab=sum_p}
C {lab_pin.sym} 0 260 0 0 {name=l49 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MF0 l=0.13u w=0.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2924p ad=0.2924p ps=2.4u pd=2.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 140 0 0 {name=ME0 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.462p ad=1.462p ps=9.28u pd=9.28u}
N 120 -120 120 -30 {lab=quad_p}
N 120 30 120 110 {lab=mid0}
N 120 170 120 260 {lab=sum_p}
N 10 0 80 0 {lab=gate_p}
C {lab_pin.sym} 10 0 0 0 {name=l56 sig_type=std_logic lab=gate_p}
N 10 140 80 140 {lab=en_p0}
C {lab_pin.sym} 10 140 0 0 {name=l58 sig_type=std_logic lab=en_p0}
N 120 0 250 0 {lab=vss}
C {lab_pin.sym} 250 0 2 0 {name=l60 sig_type=std_logic lab=vss}
N 120 140 250 140 {lab=vss}
C {lab_pin.sym} 250 140 2 0 {name=l62 sig_type=std_logic lab=vss}
T {1 unit} 60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MF1 l=0.13u w=1.72u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5848p ad=0.3268p ps=4.8u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 140 0 0 {name=ME1 l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.924p ad=1.634p ps=18.56u pd=9.36u}
N 540 -120 540 -30 {lab=quad_p}
N 540 30 540 110 {lab=mid1}
N 540 170 540 260 {lab=sum_p}
N 430 0 500 0 {lab=gate_p}
C {lab_pin.sym} 430 0 0 0 {name=l70 sig_type=std_logic lab=gate_p}
N 430 140 500 140 {lab=en_p1}
C {lab_pin.sym} 430 140 0 0 {name=l72 sig_type=std_logic lab=en_p1}
N 540 0 670 0 {lab=vss}
C {lab_pin.sym} 670 0 2 0 {name=l74 sig_type=std_logic lab=vss}
N 540 140 670 140 {lab=vss}
C {lab_pin.sym} 670 140 2 0 {name=l76 sig_type=std_logic lab=vss}
T {2 units} 480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=MF2 l=0.13u w=3.44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9116p ad=0.6536p ps=7.28u pd=4.96u}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 140 0 0 {name=ME2 l=0.13u w=17.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.558p ad=3.268p ps=27.92u pd=18.72u}
N 960 -120 960 -30 {lab=quad_p}
N 960 30 960 110 {lab=mid2}
N 960 170 960 260 {lab=sum_p}
N 850 0 920 0 {lab=gate_p}
C {lab_pin.sym} 850 0 0 0 {name=l84 sig_type=std_logic lab=gate_p}
N 850 140 920 140 {lab=en_p2}
C {lab_pin.sym} 850 140 0 0 {name=l86 sig_type=std_logic lab=en_p2}
N 960 0 1090 0 {lab=vss}
C {lab_pin.sym} 1090 0 2 0 {name=l88 sig_type=std_logic lab=vss}
N 960 140 1090 140 {lab=vss}
C {lab_pin.sym} 1090 140 2 0 {name=l90 sig_type=std_logic lab=vss}
T {4 units} 900 -80 0 0 0.2 0.2 {}
T {finger unit 0.86u: one code step
moves the if im2 by about 9.5 uv} 40 -240 0 0 0.2 0.2 {}
T {enable 5x its finger: the branch
conducts 5/6 of it, static gate} 40 300 0 0 0.2 0.2 {}
T {beside the quad_n to sum_p switch on gate_n} 1440 -300 0 0 0.25 0.25 {}
N 1400 -120 2400 -120 {lab=quad_n}
C {lab_pin.sym} 1400 -120 0 0 {name=l96 sig_type=std_logic lab=quad_n}
N 1400 260 2400 260 {lab=sum_p}
C {lab_pin.sym} 1400 260 0 0 {name=l98 sig_type=std_logic lab=sum_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MF3 l=0.13u w=0.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2924p ad=0.2924p ps=2.4u pd=2.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 140 0 0 {name=ME3 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.462p ad=1.462p ps=9.28u pd=9.28u}
N 1520 -120 1520 -30 {lab=quad_n}
N 1520 30 1520 110 {lab=mid3}
N 1520 170 1520 260 {lab=sum_p}
N 1410 0 1480 0 {lab=gate_n}
C {lab_pin.sym} 1410 0 0 0 {name=l105 sig_type=std_logic lab=gate_n}
N 1410 140 1480 140 {lab=en_p0}
C {lab_pin.sym} 1410 140 0 0 {name=l107 sig_type=std_logic lab=en_p0}
N 1520 0 1650 0 {lab=vss}
C {lab_pin.sym} 1650 0 2 0 {name=l109 sig_type=std_logic lab=vss}
N 1520 140 1650 140 {lab=vss}
C {lab_pin.sym} 1650 140 2 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MF4 l=0.13u w=1.72u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5848p ad=0.3268p ps=4.8u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 140 0 0 {name=ME4 l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.924p ad=1.634p ps=18.56u pd=9.36u}
N 1940 -120 1940 -30 {lab=quad_n}
N 1940 30 1940 110 {lab=mid4}
N 1940 170 1940 260 {lab=sum_p}
N 1830 0 1900 0 {lab=gate_n}
C {lab_pin.sym} 1830 0 0 0 {name=l118 sig_type=std_logic lab=gate_n}
N 1830 140 1900 140 {lab=en_p1}
C {lab_pin.sym} 1830 140 0 0 {name=l120 sig_type=std_logic lab=en_p1}
N 1940 0 2070 0 {lab=vss}
C {lab_pin.sym} 2070 0 2 0 {name=l122 sig_type=std_logic lab=vss}
N 1940 140 2070 140 {lab=vss}
C {lab_pin.sym} 2070 140 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MF5 l=0.13u w=3.44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9116p ad=0.6536p ps=7.28u pd=4.96u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 140 0 0 {name=ME5 l=0.13u w=17.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.558p ad=3.268p ps=27.92u pd=18.72u}
N 2360 -120 2360 -30 {lab=quad_n}
N 2360 30 2360 110 {lab=mid5}
N 2360 170 2360 260 {lab=sum_p}
N 2250 0 2320 0 {lab=gate_n}
C {lab_pin.sym} 2250 0 0 0 {name=l131 sig_type=std_logic lab=gate_n}
N 2250 140 2320 140 {lab=en_p2}
C {lab_pin.sym} 2250 140 0 0 {name=l133 sig_type=std_logic lab=en_p2}
N 2360 0 2490 0 {lab=vss}
C {lab_pin.sym} 2490 0 2 0 {name=l135 sig_type=std_logic lab=vss}
N 2360 140 2490 140 {lab=vss}
C {lab_pin.sym} 2490 140 2 0 {name=l137 sig_type=std_logic lab=vss}
T {beside the quad_p to sum_n switch on gate_n} 2840 -300 0 0 0.25 0.25 {}
N 2800 -120 3800 -120 {lab=quad_p}
C {lab_pin.sym} 2800 -120 0 0 {name=l140 sig_type=std_logic lab=quad_p}
N 2800 260 3800 260 {lab=sum_n}
C {lab_pin.sym} 2800 260 0 0 {name=l142 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MF6 l=0.13u w=0.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2924p ad=0.2924p ps=2.4u pd=2.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 140 0 0 {name=ME6 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.462p ad=1.462p ps=9.28u pd=9.28u}
N 2920 -120 2920 -30 {lab=quad_p}
N 2920 30 2920 110 {lab=mid6}
N 2920 170 2920 260 {lab=sum_n}
N 2810 0 2880 0 {lab=gate_n}
C {lab_pin.sym} 2810 0 0 0 {name=l149 sig_type=std_logic lab=gate_n}
N 2810 140 2880 140 {lab=en_n0}
C {lab_pin.sym} 2810 140 0 0 {name=l151 sig_type=std_logic lab=en_n0}
N 2920 0 3050 0 {lab=vss}
C {lab_pin.sym} 3050 0 2 0 {name=l153 sig_type=std_logic lab=vss}
N 2920 140 3050 140 {lab=vss}
C {lab_pin.sym} 3050 140 2 0 {name=l155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 0 0 0 {name=MF7 l=0.13u w=1.72u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5848p ad=0.3268p ps=4.8u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3320 140 0 0 {name=ME7 l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.924p ad=1.634p ps=18.56u pd=9.36u}
N 3340 -120 3340 -30 {lab=quad_p}
N 3340 30 3340 110 {lab=mid7}
N 3340 170 3340 260 {lab=sum_n}
N 3230 0 3300 0 {lab=gate_n}
C {lab_pin.sym} 3230 0 0 0 {name=l162 sig_type=std_logic lab=gate_n}
N 3230 140 3300 140 {lab=en_n1}
C {lab_pin.sym} 3230 140 0 0 {name=l164 sig_type=std_logic lab=en_n1}
N 3340 0 3470 0 {lab=vss}
C {lab_pin.sym} 3470 0 2 0 {name=l166 sig_type=std_logic lab=vss}
N 3340 140 3470 140 {lab=vss}
C {lab_pin.sym} 3470 140 2 0 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 0 0 0 {name=MF8 l=0.13u w=3.44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9116p ad=0.6536p ps=7.28u pd=4.96u}
C {sg13g2_pr/sg13_lv_nmos.sym} 3740 140 0 0 {name=ME8 l=0.13u w=17.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.558p ad=3.268p ps=27.92u pd=18.72u}
N 3760 -120 3760 -30 {lab=quad_p}
N 3760 30 3760 110 {lab=mid8}
N 3760 170 3760 260 {lab=sum_n}
N 3650 0 3720 0 {lab=gate_n}
C {lab_pin.sym} 3650 0 0 0 {name=l175 sig_type=std_logic lab=gate_n}
N 3650 140 3720 140 {lab=en_n2}
C {lab_pin.sym} 3650 140 0 0 {name=l177 sig_type=std_logic lab=en_n2}
N 3760 0 3890 0 {lab=vss}
C {lab_pin.sym} 3890 0 2 0 {name=l179 sig_type=std_logic lab=vss}
N 3760 140 3890 140 {lab=vss}
C {lab_pin.sym} 3890 140 2 0 {name=l181 sig_type=std_logic lab=vss}
T {beside the quad_n to sum_n switch on gate_p} 4240 -300 0 0 0.25 0.25 {}
N 4200 -120 5200 -120 {lab=quad_n}
C {lab_pin.sym} 4200 -120 0 0 {name=l184 sig_type=std_logic lab=quad_n}
N 4200 260 5200 260 {lab=sum_n}
C {lab_pin.sym} 4200 260 0 0 {name=l186 sig_type=std_logic lab=sum_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 0 0 0 {name=MF9 l=0.13u w=0.86u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2924p ad=0.2924p ps=2.4u pd=2.4u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 140 0 0 {name=ME9 l=0.13u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.462p ad=1.462p ps=9.28u pd=9.28u}
N 4320 -120 4320 -30 {lab=quad_n}
N 4320 30 4320 110 {lab=mid9}
N 4320 170 4320 260 {lab=sum_n}
N 4210 0 4280 0 {lab=gate_p}
C {lab_pin.sym} 4210 0 0 0 {name=l193 sig_type=std_logic lab=gate_p}
N 4210 140 4280 140 {lab=en_n0}
C {lab_pin.sym} 4210 140 0 0 {name=l195 sig_type=std_logic lab=en_n0}
N 4320 0 4450 0 {lab=vss}
C {lab_pin.sym} 4450 0 2 0 {name=l197 sig_type=std_logic lab=vss}
N 4320 140 4450 140 {lab=vss}
C {lab_pin.sym} 4450 140 2 0 {name=l199 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 0 0 0 {name=MF10 l=0.13u w=1.72u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.5848p ad=0.3268p ps=4.8u pd=2.48u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 140 0 0 {name=ME10 l=0.13u w=8.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.924p ad=1.634p ps=18.56u pd=9.36u}
N 4740 -120 4740 -30 {lab=quad_n}
N 4740 30 4740 110 {lab=mid10}
N 4740 170 4740 260 {lab=sum_n}
N 4630 0 4700 0 {lab=gate_p}
C {lab_pin.sym} 4630 0 0 0 {name=l206 sig_type=std_logic lab=gate_p}
N 4630 140 4700 140 {lab=en_n1}
C {lab_pin.sym} 4630 140 0 0 {name=l208 sig_type=std_logic lab=en_n1}
N 4740 0 4870 0 {lab=vss}
C {lab_pin.sym} 4870 0 2 0 {name=l210 sig_type=std_logic lab=vss}
N 4740 140 4870 140 {lab=vss}
C {lab_pin.sym} 4870 140 2 0 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 0 0 0 {name=MF11 l=0.13u w=3.44u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.9116p ad=0.6536p ps=7.28u pd=4.96u}
C {sg13g2_pr/sg13_lv_nmos.sym} 5140 140 0 0 {name=ME11 l=0.13u w=17.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.558p ad=3.268p ps=27.92u pd=18.72u}
N 5160 -120 5160 -30 {lab=quad_n}
N 5160 30 5160 110 {lab=mid11}
N 5160 170 5160 260 {lab=sum_n}
N 5050 0 5120 0 {lab=gate_p}
C {lab_pin.sym} 5050 0 0 0 {name=l219 sig_type=std_logic lab=gate_p}
N 5050 140 5120 140 {lab=en_n2}
C {lab_pin.sym} 5050 140 0 0 {name=l221 sig_type=std_logic lab=en_n2}
N 5160 0 5290 0 {lab=vss}
C {lab_pin.sym} 5290 0 2 0 {name=l223 sig_type=std_logic lab=vss}
N 5160 140 5290 140 {lab=vss}
C {lab_pin.sym} 5290 140 2 0 {name=l225 sig_type=std_logic lab=vss}
T {fingers on the quad side and enables on the summing side on every switch alike:
a finger channel that reaches a summing node pumps lo charge into it.
the stacks of the side that is off stay as dummies, so the lo load does not follow the code} 100 420 0 0 0.25 0.25 {}
