v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 2 0 {name=p1 lab=vdd}
C {iopin.sym} -400 1700 2 0 {name=p2 lab=vss}
C {iopin.sym} -200 0 2 0 {name=p3 lab=sign}
C {iopin.sym} 500 0 2 0 {name=p4 lab=mag2}
C {iopin.sym} 1200 0 2 0 {name=p5 lab=mag1}
C {iopin.sym} 1900 0 2 0 {name=p6 lab=mag0}
C {iopin.sym} 860 700 0 0 {name=p7 lab=en_p2}
C {iopin.sym} 2060 700 0 0 {name=p8 lab=en_p1}
C {iopin.sym} 3260 700 0 0 {name=p9 lab=en_p0}
C {iopin.sym} 860 1500 0 0 {name=p10 lab=en_n2}
C {iopin.sym} 2060 1500 0 0 {name=p11 lab=en_n1}
C {iopin.sym} 3260 1500 0 0 {name=p12 lab=en_n0}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -400 -420 0 0 0.3 0.3 {}
T {input inverters} -400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPsign l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNsign l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {twice the nmos for a mid-rail trip} 150 -115 0 0 0.2 0.2 {}
T {min size: static input} 150 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 0 0 1 {name=l1 sig_type=std_logic lab=sign_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MPmag2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNmag2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {twice the nmos for a mid-rail trip} 850 -115 0 0 0.2 0.2 {}
T {min size: static input} 850 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 0 0 1 {name=l2 sig_type=std_logic lab=mag2_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MPmag1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MNmag1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {twice the nmos for a mid-rail trip} 1550 -115 0 0 0.2 0.2 {}
T {min size: static input} 1550 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 0 0 1 {name=l3 sig_type=std_logic lab=mag1_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MPmag0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MNmag0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {twice the nmos for a mid-rail trip} 2250 -115 0 0 0.2 0.2 {}
T {min size: static input} 2250 85 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 0 0 1 {name=l4 sig_type=std_logic lab=mag0_b}
T {positive enables} -400 320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPp2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPp2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNp2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MNp2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 760 800 0 0 {name=Cwp2 model=cparasitic C=10f spiceprefix=X}
T {2u each: the stack pulls up like 1u} 350 485 0 0 0.2 0.2 {}
T {2u each: the stack pulls up like 1u} 350 585 0 0 0.2 0.2 {}
T {min size: static inputs} 240 860 0 0 0.2 0.2 {}
T {min size: static inputs} 540 860 0 0 0.2 0.2 {}
T {10f: route to the finger stacks} 800 740 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 500 0 0 {name=l5 sig_type=std_logic lab=mag2_b}
C {lab_pin.sym} 100 600 0 0 {name=l6 sig_type=std_logic lab=sign}
C {lab_pin.sym} 440 800 0 0 {name=l7 sig_type=std_logic lab=sign}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MPp1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 600 0 0 {name=MPp1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNp1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MNp1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 1960 800 0 0 {name=Cwp1 model=cparasitic C=10f spiceprefix=X}
T {2u each: the stack pulls up like 1u} 1550 485 0 0 0.2 0.2 {}
T {2u each: the stack pulls up like 1u} 1550 585 0 0 0.2 0.2 {}
T {min size: static inputs} 1440 860 0 0 0.2 0.2 {}
T {min size: static inputs} 1740 860 0 0 0.2 0.2 {}
T {10f: route to the finger stacks} 2000 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 500 0 0 {name=l8 sig_type=std_logic lab=mag1_b}
C {lab_pin.sym} 1300 600 0 0 {name=l9 sig_type=std_logic lab=sign}
C {lab_pin.sym} 1640 800 0 0 {name=l10 sig_type=std_logic lab=sign}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 500 0 0 {name=MPp0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MPp0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=MNp0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 800 0 0 {name=MNp0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 3160 800 0 0 {name=Cwp0 model=cparasitic C=10f spiceprefix=X}
T {2u each: the stack pulls up like 1u} 2750 485 0 0 0.2 0.2 {}
T {2u each: the stack pulls up like 1u} 2750 585 0 0 0.2 0.2 {}
T {min size: static inputs} 2640 860 0 0 0.2 0.2 {}
T {min size: static inputs} 2940 860 0 0 0.2 0.2 {}
T {10f: route to the finger stacks} 3200 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 500 0 0 {name=l11 sig_type=std_logic lab=mag0_b}
C {lab_pin.sym} 2500 600 0 0 {name=l12 sig_type=std_logic lab=sign}
C {lab_pin.sym} 2840 800 0 0 {name=l13 sig_type=std_logic lab=sign}
T {negative enables} -400 1120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPn2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPn2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNn2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1600 0 0 {name=MNn2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 760 1600 0 0 {name=Cwn2 model=cparasitic C=10f spiceprefix=X}
T {2u each: the stack pulls up like 1u} 350 1285 0 0 0.2 0.2 {}
T {2u each: the stack pulls up like 1u} 350 1385 0 0 0.2 0.2 {}
T {min size: static inputs} 240 1660 0 0 0.2 0.2 {}
T {min size: static inputs} 540 1660 0 0 0.2 0.2 {}
T {10f: route to the finger stacks} 800 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} -100 1300 0 0 {name=l14 sig_type=std_logic lab=mag2_b}
C {lab_pin.sym} 100 1400 0 0 {name=l15 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 440 1600 0 0 {name=l16 sig_type=std_logic lab=sign_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPn1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPn1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNn1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1600 0 0 {name=MNn1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 1960 1600 0 0 {name=Cwn1 model=cparasitic C=10f spiceprefix=X}
T {2u each: the stack pulls up like 1u} 1550 1285 0 0 0.2 0.2 {}
T {2u each: the stack pulls up like 1u} 1550 1385 0 0 0.2 0.2 {}
T {min size: static inputs} 1440 1660 0 0 0.2 0.2 {}
T {min size: static inputs} 1740 1660 0 0 0.2 0.2 {}
T {10f: route to the finger stacks} 2000 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 1300 0 0 {name=l17 sig_type=std_logic lab=mag1_b}
C {lab_pin.sym} 1300 1400 0 0 {name=l18 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 1640 1600 0 0 {name=l19 sig_type=std_logic lab=sign_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1300 0 0 {name=MPn0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1400 0 0 {name=MPn0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1600 0 0 {name=MNn0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1600 0 0 {name=MNn0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/cap_cpara.sym} 3160 1600 0 0 {name=Cwn0 model=cparasitic C=10f spiceprefix=X}
T {2u each: the stack pulls up like 1u} 2750 1285 0 0 0.2 0.2 {}
T {2u each: the stack pulls up like 1u} 2750 1385 0 0 0.2 0.2 {}
T {min size: static inputs} 2640 1660 0 0 0.2 0.2 {}
T {min size: static inputs} 2940 1660 0 0 0.2 0.2 {}
T {10f: route to the finger stacks} 3200 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2300 1300 0 0 {name=l20 sig_type=std_logic lab=mag0_b}
C {lab_pin.sym} 2500 1400 0 0 {name=l21 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} 2840 1600 0 0 {name=l22 sig_type=std_logic lab=sign_b}
C {lab_pin.sym} -400 200 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 900 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 1200 0 0 {name=l26 sig_type=std_logic lab=vdd}
N 20 -200 20 -150 {lab=vdd}
N 20 -150 20 -130 {lab=vdd}
N 29 -150 20 -150 {lab=vdd}
N 29 -100 29 -150 {lab=vdd}
N 20 -100 29 -100 {lab=vdd}
N 20 200 20 150 {lab=vss}
N 20 150 20 130 {lab=vss}
N 29 150 20 150 {lab=vss}
N 29 100 29 150 {lab=vss}
N 20 100 29 100 {lab=vss}
N -200 0 -60 0 {lab=sign}
N -20 -100 -60 -100 {lab=sign}
N -60 -100 -60 0 {lab=sign}
N -60 0 -60 100 {lab=sign}
N -60 100 -20 100 {lab=sign}
N 20 -70 20 0 {lab=sign_b}
N 20 0 20 70 {lab=sign_b}
N 20 0 220 0 {lab=sign_b}
N 720 -200 720 -150 {lab=vdd}
N 720 -150 720 -130 {lab=vdd}
N 729 -150 720 -150 {lab=vdd}
N 729 -100 729 -150 {lab=vdd}
N 720 -100 729 -100 {lab=vdd}
N 720 200 720 150 {lab=vss}
N 720 150 720 130 {lab=vss}
N 729 150 720 150 {lab=vss}
N 729 100 729 150 {lab=vss}
N 720 100 729 100 {lab=vss}
N 500 0 640 0 {lab=mag2}
N 680 -100 640 -100 {lab=mag2}
N 640 -100 640 0 {lab=mag2}
N 640 0 640 100 {lab=mag2}
N 640 100 680 100 {lab=mag2}
N 720 -70 720 0 {lab=mag2_b}
N 720 0 720 70 {lab=mag2_b}
N 720 0 920 0 {lab=mag2_b}
N 1420 -200 1420 -150 {lab=vdd}
N 1420 -150 1420 -130 {lab=vdd}
N 1429 -150 1420 -150 {lab=vdd}
N 1429 -100 1429 -150 {lab=vdd}
N 1420 -100 1429 -100 {lab=vdd}
N 1420 200 1420 150 {lab=vss}
N 1420 150 1420 130 {lab=vss}
N 1429 150 1420 150 {lab=vss}
N 1429 100 1429 150 {lab=vss}
N 1420 100 1429 100 {lab=vss}
N 1200 0 1340 0 {lab=mag1}
N 1380 -100 1340 -100 {lab=mag1}
N 1340 -100 1340 0 {lab=mag1}
N 1340 0 1340 100 {lab=mag1}
N 1340 100 1380 100 {lab=mag1}
N 1420 -70 1420 0 {lab=mag1_b}
N 1420 0 1420 70 {lab=mag1_b}
N 1420 0 1620 0 {lab=mag1_b}
N 2120 -200 2120 -150 {lab=vdd}
N 2120 -150 2120 -130 {lab=vdd}
N 2129 -150 2120 -150 {lab=vdd}
N 2129 -100 2129 -150 {lab=vdd}
N 2120 -100 2129 -100 {lab=vdd}
N 2120 200 2120 150 {lab=vss}
N 2120 150 2120 130 {lab=vss}
N 2129 150 2120 150 {lab=vss}
N 2129 100 2129 150 {lab=vss}
N 2120 100 2129 100 {lab=vss}
N 1900 0 2040 0 {lab=mag0}
N 2080 -100 2040 -100 {lab=mag0}
N 2040 -100 2040 0 {lab=mag0}
N 2040 0 2040 100 {lab=mag0}
N 2040 100 2080 100 {lab=mag0}
N 2120 -70 2120 0 {lab=mag0_b}
N 2120 0 2120 70 {lab=mag0_b}
N 2120 0 2320 0 {lab=mag0_b}
N 220 400 220 450 {lab=vdd}
N 220 450 220 470 {lab=vdd}
N 220 450 229 450 {lab=vdd}
N 229 450 229 500 {lab=vdd}
N 229 500 229 600 {lab=vdd}
N 229 600 220 600 {lab=vdd}
N 229 500 220 500 {lab=vdd}
N 220 530 220 570 {}
N 220 630 220 700 {lab=en_p2}
N 220 700 220 770 {lab=en_p2}
N 220 900 220 850 {lab=vss}
N 220 850 220 830 {lab=vss}
N 229 850 220 850 {lab=vss}
N 229 800 229 850 {lab=vss}
N 220 800 229 800 {lab=vss}
N 520 900 520 850 {lab=vss}
N 520 850 520 830 {lab=vss}
N 529 850 520 850 {lab=vss}
N 529 800 529 850 {lab=vss}
N 520 800 529 800 {lab=vss}
N 520 770 520 700 {lab=en_p2}
N 220 700 520 700 {lab=en_p2}
N 520 700 760 700 {lab=en_p2}
N 760 700 860 700 {lab=en_p2}
N 760 700 760 770 {lab=en_p2}
N 760 830 760 900 {lab=vss}
N -100 500 -20 500 {lab=mag2_b}
N -20 500 180 500 {lab=mag2_b}
N -20 500 -20 800 {lab=mag2_b}
N -20 800 180 800 {lab=mag2_b}
N 100 600 180 600 {lab=sign}
N 440 800 480 800 {lab=sign}
N 1420 400 1420 450 {lab=vdd}
N 1420 450 1420 470 {lab=vdd}
N 1420 450 1429 450 {lab=vdd}
N 1429 450 1429 500 {lab=vdd}
N 1429 500 1429 600 {lab=vdd}
N 1429 600 1420 600 {lab=vdd}
N 1429 500 1420 500 {lab=vdd}
N 1420 530 1420 570 {}
N 1420 630 1420 700 {lab=en_p1}
N 1420 700 1420 770 {lab=en_p1}
N 1420 900 1420 850 {lab=vss}
N 1420 850 1420 830 {lab=vss}
N 1429 850 1420 850 {lab=vss}
N 1429 800 1429 850 {lab=vss}
N 1420 800 1429 800 {lab=vss}
N 1720 900 1720 850 {lab=vss}
N 1720 850 1720 830 {lab=vss}
N 1729 850 1720 850 {lab=vss}
N 1729 800 1729 850 {lab=vss}
N 1720 800 1729 800 {lab=vss}
N 1720 770 1720 700 {lab=en_p1}
N 1420 700 1720 700 {lab=en_p1}
N 1720 700 1960 700 {lab=en_p1}
N 1960 700 2060 700 {lab=en_p1}
N 1960 700 1960 770 {lab=en_p1}
N 1960 830 1960 900 {lab=vss}
N 1100 500 1180 500 {lab=mag1_b}
N 1180 500 1380 500 {lab=mag1_b}
N 1180 500 1180 800 {lab=mag1_b}
N 1180 800 1380 800 {lab=mag1_b}
N 1300 600 1380 600 {lab=sign}
N 1640 800 1680 800 {lab=sign}
N 2620 400 2620 450 {lab=vdd}
N 2620 450 2620 470 {lab=vdd}
N 2620 450 2629 450 {lab=vdd}
N 2629 450 2629 500 {lab=vdd}
N 2629 500 2629 600 {lab=vdd}
N 2629 600 2620 600 {lab=vdd}
N 2629 500 2620 500 {lab=vdd}
N 2620 530 2620 570 {}
N 2620 630 2620 700 {lab=en_p0}
N 2620 700 2620 770 {lab=en_p0}
N 2620 900 2620 850 {lab=vss}
N 2620 850 2620 830 {lab=vss}
N 2629 850 2620 850 {lab=vss}
N 2629 800 2629 850 {lab=vss}
N 2620 800 2629 800 {lab=vss}
N 2920 900 2920 850 {lab=vss}
N 2920 850 2920 830 {lab=vss}
N 2929 850 2920 850 {lab=vss}
N 2929 800 2929 850 {lab=vss}
N 2920 800 2929 800 {lab=vss}
N 2920 770 2920 700 {lab=en_p0}
N 2620 700 2920 700 {lab=en_p0}
N 2920 700 3160 700 {lab=en_p0}
N 3160 700 3260 700 {lab=en_p0}
N 3160 700 3160 770 {lab=en_p0}
N 3160 830 3160 900 {lab=vss}
N 2300 500 2380 500 {lab=mag0_b}
N 2380 500 2580 500 {lab=mag0_b}
N 2380 500 2380 800 {lab=mag0_b}
N 2380 800 2580 800 {lab=mag0_b}
N 2500 600 2580 600 {lab=sign}
N 2840 800 2880 800 {lab=sign}
N 220 1200 220 1250 {lab=vdd}
N 220 1250 220 1270 {lab=vdd}
N 220 1250 229 1250 {lab=vdd}
N 229 1250 229 1300 {lab=vdd}
N 229 1300 229 1400 {lab=vdd}
N 229 1400 220 1400 {lab=vdd}
N 229 1300 220 1300 {lab=vdd}
N 220 1330 220 1370 {}
N 220 1430 220 1500 {lab=en_n2}
N 220 1500 220 1570 {lab=en_n2}
N 220 1700 220 1650 {lab=vss}
N 220 1650 220 1630 {lab=vss}
N 229 1650 220 1650 {lab=vss}
N 229 1600 229 1650 {lab=vss}
N 220 1600 229 1600 {lab=vss}
N 520 1700 520 1650 {lab=vss}
N 520 1650 520 1630 {lab=vss}
N 529 1650 520 1650 {lab=vss}
N 529 1600 529 1650 {lab=vss}
N 520 1600 529 1600 {lab=vss}
N 520 1570 520 1500 {lab=en_n2}
N 220 1500 520 1500 {lab=en_n2}
N 520 1500 760 1500 {lab=en_n2}
N 760 1500 860 1500 {lab=en_n2}
N 760 1500 760 1570 {lab=en_n2}
N 760 1630 760 1700 {lab=vss}
N -100 1300 -20 1300 {lab=mag2_b}
N -20 1300 180 1300 {lab=mag2_b}
N -20 1300 -20 1600 {lab=mag2_b}
N -20 1600 180 1600 {lab=mag2_b}
N 100 1400 180 1400 {lab=sign_b}
N 440 1600 480 1600 {lab=sign_b}
N 1420 1200 1420 1250 {lab=vdd}
N 1420 1250 1420 1270 {lab=vdd}
N 1420 1250 1429 1250 {lab=vdd}
N 1429 1250 1429 1300 {lab=vdd}
N 1429 1300 1429 1400 {lab=vdd}
N 1429 1400 1420 1400 {lab=vdd}
N 1429 1300 1420 1300 {lab=vdd}
N 1420 1330 1420 1370 {}
N 1420 1430 1420 1500 {lab=en_n1}
N 1420 1500 1420 1570 {lab=en_n1}
N 1420 1700 1420 1650 {lab=vss}
N 1420 1650 1420 1630 {lab=vss}
N 1429 1650 1420 1650 {lab=vss}
N 1429 1600 1429 1650 {lab=vss}
N 1420 1600 1429 1600 {lab=vss}
N 1720 1700 1720 1650 {lab=vss}
N 1720 1650 1720 1630 {lab=vss}
N 1729 1650 1720 1650 {lab=vss}
N 1729 1600 1729 1650 {lab=vss}
N 1720 1600 1729 1600 {lab=vss}
N 1720 1570 1720 1500 {lab=en_n1}
N 1420 1500 1720 1500 {lab=en_n1}
N 1720 1500 1960 1500 {lab=en_n1}
N 1960 1500 2060 1500 {lab=en_n1}
N 1960 1500 1960 1570 {lab=en_n1}
N 1960 1630 1960 1700 {lab=vss}
N 1100 1300 1180 1300 {lab=mag1_b}
N 1180 1300 1380 1300 {lab=mag1_b}
N 1180 1300 1180 1600 {lab=mag1_b}
N 1180 1600 1380 1600 {lab=mag1_b}
N 1300 1400 1380 1400 {lab=sign_b}
N 1640 1600 1680 1600 {lab=sign_b}
N 2620 1200 2620 1250 {lab=vdd}
N 2620 1250 2620 1270 {lab=vdd}
N 2620 1250 2629 1250 {lab=vdd}
N 2629 1250 2629 1300 {lab=vdd}
N 2629 1300 2629 1400 {lab=vdd}
N 2629 1400 2620 1400 {lab=vdd}
N 2629 1300 2620 1300 {lab=vdd}
N 2620 1330 2620 1370 {}
N 2620 1430 2620 1500 {lab=en_n0}
N 2620 1500 2620 1570 {lab=en_n0}
N 2620 1700 2620 1650 {lab=vss}
N 2620 1650 2620 1630 {lab=vss}
N 2629 1650 2620 1650 {lab=vss}
N 2629 1600 2629 1650 {lab=vss}
N 2620 1600 2629 1600 {lab=vss}
N 2920 1700 2920 1650 {lab=vss}
N 2920 1650 2920 1630 {lab=vss}
N 2929 1650 2920 1650 {lab=vss}
N 2929 1600 2929 1650 {lab=vss}
N 2920 1600 2929 1600 {lab=vss}
N 2920 1570 2920 1500 {lab=en_n0}
N 2620 1500 2920 1500 {lab=en_n0}
N 2920 1500 3160 1500 {lab=en_n0}
N 3160 1500 3260 1500 {lab=en_n0}
N 3160 1500 3160 1570 {lab=en_n0}
N 3160 1630 3160 1700 {lab=vss}
N 2300 1300 2380 1300 {lab=mag0_b}
N 2380 1300 2580 1300 {lab=mag0_b}
N 2380 1300 2380 1600 {lab=mag0_b}
N 2380 1600 2580 1600 {lab=mag0_b}
N 2500 1400 2580 1400 {lab=sign_b}
N 2840 1600 2880 1600 {lab=sign_b}
N -400 -200 20 -200 {lab=vdd}
N 20 -200 720 -200 {lab=vdd}
N 720 -200 1420 -200 {lab=vdd}
N 1420 -200 2120 -200 {lab=vdd}
N -400 200 20 200 {lab=vss}
N 20 200 720 200 {lab=vss}
N 720 200 1420 200 {lab=vss}
N 1420 200 2120 200 {lab=vss}
N -400 400 220 400 {lab=vdd}
N 220 400 1420 400 {lab=vdd}
N 1420 400 2620 400 {lab=vdd}
N -400 900 220 900 {lab=vss}
N 220 900 520 900 {lab=vss}
N 520 900 760 900 {lab=vss}
N 760 900 1420 900 {lab=vss}
N 1420 900 1720 900 {lab=vss}
N 1720 900 1960 900 {lab=vss}
N 1960 900 2620 900 {lab=vss}
N 2620 900 2920 900 {lab=vss}
N 2920 900 3160 900 {lab=vss}
N -400 1200 220 1200 {lab=vdd}
N 220 1200 1420 1200 {lab=vdd}
N 1420 1200 2620 1200 {lab=vdd}
N -400 1700 220 1700 {lab=vss}
N 220 1700 520 1700 {lab=vss}
N 520 1700 760 1700 {lab=vss}
N 760 1700 1420 1700 {lab=vss}
N 1420 1700 1720 1700 {lab=vss}
N 1720 1700 1960 1700 {lab=vss}
N 1960 1700 2620 1700 {lab=vss}
N 2620 1700 2920 1700 {lab=vss}
N 2920 1700 3160 1700 {lab=vss}
