v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -220 -300 2 0 {name=p1 lab=vdd}
C {iopin.sym} -220 300 2 0 {name=p2 lab=vss}
C {iopin.sym} -220 60 2 0 {name=p3 lab=lo_p}
C {iopin.sym} 3820 60 0 0 {name=p4 lab=lo_n}
C {iopin.sym} -220 -100 2 0 {name=p5 lab=ib_lo}
C {iopin.sym} 1560 220 0 0 {name=p6 lab=lob_p}
C {iopin.sym} 2040 220 2 0 {name=p7 lab=lob_n}
C {sg13g2_pr/cap_cpara.sym} -120 150 0 0 {name=Cw_lo_p model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3720 150 0 1 {name=Cw_lo_n model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mbias l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cmim.sym} 260 -200 2 0 {name=Cdec model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 90 0 0 {name=Cn_p model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 60 -30 0 0 {name=Cp_p model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 220 -30 0 0 {name=Rb_p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 220 80 0 0 {name=Rf_p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 120 0 0 {name=Mgn_p l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mgp_p l=0.13u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.6p ad=5.7p ps=40.4u pd=33.8u}
C {sg13g2_pr/cap_cmim.sym} 600 90 0 0 {name=Cc_p model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 75 0 0 {name=Ru_p w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 120 0 0 {name=Mu1n_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 0 0 0 {name=Mu1p_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 120 0 0 {name=Mu2n_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=Mu2p_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 120 0 0 {name=Mu3n_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=Mu3p_p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 120 0 0 {name=Mtn_p l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=Mtp_p l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {sg13g2_pr/cap_cmim.sym} 3540 90 0 1 {name=Cn_n model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3540 -30 0 1 {name=Cp_n model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3380 -30 0 1 {name=Rb_n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 3380 80 0 1 {name=Rf_n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 120 0 1 {name=Mgn_n l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.18p ad=2.28p ps=20.12u pd=13.52u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 1 {name=Mgp_n l=0.13u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.6p ad=5.7p ps=40.4u pd=33.8u}
C {sg13g2_pr/cap_cmim.sym} 3000 90 0 1 {name=Cc_n model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2840 75 0 1 {name=Ru_n w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 120 0 1 {name=Mu1n_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 0 0 1 {name=Mu1p_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 120 0 1 {name=Mu2n_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 0 0 1 {name=Mu2p_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 120 0 1 {name=Mu3n_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 0 0 1 {name=Mu3p_n l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 120 0 1 {name=Mtn_n l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.7p ad=0.95p ps=11.36u pd=5.76u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 1 {name=Mtp_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 120 0 0 {name=Mxn_p l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 0 0 0 {name=Mxp_p l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 1 {name=Mxn_n l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 1 {name=Mxp_n l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {pad route into the buffer, 20 ff} -105 200 0 0 0.2 0.2 {}
T {0.34 pf couplers} 75 22 0 0 0.2 0.2 {}
T {Rb_p rppd 0.5u x 40u
20 k: lo off the bias line} 235 -75 0 0 0.2 0.2 {}
T {Rf_p rppd 0.5u x 40u
20 k: self bias of the nmos} 60 140 0 0 0.2 0.2 {}
T {gain stage: 0.3 ma from ib_lo} 431 -85 0 0 0.2 0.2 {}
T {0.1 pf into the first
unit stage} 520 140 0 0 0.2 0.2 {}
T {Ru_p rppd 0.5u x 40u
20 k: bias at its own
trip point} 660 140 0 0 0.2 0.2 {}
T {unit stage at fan-out 1} 911 -85 0 0 0.2 0.2 {}
T {unit stage at fan-out 1} 1091 -85 0 0 0.2 0.2 {}
T {unit stage at fan-out 1} 1271 -85 0 0 0.2 0.2 {}
T {taper into the driver} 1451 -85 0 0 0.2 0.2 {}
T {pad route into the buffer, 20 ff} 3546 200 0 0 0.2 0.2 {}
T {0.34 pf couplers} 3441 22 0 0 0.2 0.2 {}
T {Rb_n rppd 0.5u x 40u
20 k: lo off the bias line} 3243 -75 0 0 0.2 0.2 {}
T {Rf_n rppd 0.5u x 40u
20 k: self bias of the nmos} 3402 140 0 0 0.2 0.2 {}
T {gain stage: 0.3 ma from ib_lo} 3016 -85 0 0 0.2 0.2 {}
T {0.1 pf into the first
unit stage} 2983 140 0 0 0.2 0.2 {}
T {Ru_n rppd 0.5u x 40u
20 k: bias at its own
trip point} 2828 140 0 0 0.2 0.2 {}
T {unit stage at fan-out 1} 2572 -85 0 0 0.2 0.2 {}
T {unit stage at fan-out 1} 2392 -85 0 0 0.2 0.2 {}
T {unit stage at fan-out 1} 2212 -85 0 0 0.2 0.2 {}
T {taper into the driver} 2044 -85 0 0 0.2 0.2 {}
T {10 ua diode} -150 -250 0 0 0.2 0.2 {}
T {0.6 pf: quiet bias line} 275 -160 0 0 0.2 0.2 {}
T {as, ad, ps, pd: kit finger rule on fingers of w/ng, outer diffusion 0.34u, shared inner 0.38u} -220 -420 0 0 0.3 0.3 {}
T {cross-coupled pair holds
180 degrees and evens
the duty} 1730 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 3380 -100 2 0 {name=l1 sig_type=std_logic lab=ib_lo}
N -220 60 -120 60 {}
N -120 60 -40 60 {}
N -40 60 60 60 {}
N -120 60 -120 120 {}
N -120 180 -120 300 {}
N -40 60 -40 -60 {}
N -40 -60 60 -60 {}
N 60 0 220 0 {}
N 220 0 380 0 {}
N 60 120 220 120 {}
N 220 120 380 120 {}
N 220 -60 220 -100 {}
N 220 110 220 120 {}
N 420 50 220 50 {}
N 420 30 420 50 {}
N 420 50 420 60 {}
N 420 60 420 90 {}
N 420 60 600 60 {}
N 600 120 760 120 {}
N 760 120 820 120 {}
N 760 105 760 120 {}
N 900 45 760 45 {}
N 860 0 820 0 {}
N 820 0 820 60 {}
N 820 60 820 120 {}
N 820 120 860 120 {}
N 900 30 900 45 {}
N 900 45 900 60 {}
N 900 60 900 90 {}
N 1040 0 1000 0 {}
N 1000 0 1000 60 {}
N 1000 60 1000 120 {}
N 1000 120 1040 120 {}
N 900 60 1000 60 {}
N 1080 30 1080 60 {}
N 1080 60 1080 90 {}
N 1220 0 1180 0 {}
N 1180 0 1180 60 {}
N 1180 60 1180 120 {}
N 1180 120 1220 120 {}
N 1080 60 1180 60 {}
N 1260 30 1260 60 {}
N 1260 60 1260 90 {}
N 1400 0 1360 0 {}
N 1360 0 1360 60 {}
N 1360 60 1360 120 {}
N 1360 120 1400 120 {}
N 1260 60 1360 60 {}
N 1440 30 1440 60 {}
N 1440 60 1440 90 {}
N 1440 60 1560 60 {}
N 1560 60 1680 60 {}
N 1560 60 1560 220 {}
N 1680 30 1680 45 {}
N 1680 45 1680 60 {}
N 1680 60 1680 90 {}
N 1720 0 1760 0 {}
N 1760 0 1760 75 {}
N 1760 75 1760 120 {}
N 1760 120 1720 120 {}
N 1680 45 1840 45 {}
N 3820 60 3720 60 {}
N 3720 60 3640 60 {}
N 3640 60 3540 60 {}
N 3720 60 3720 120 {}
N 3720 180 3720 300 {}
N 3640 60 3640 -60 {}
N 3640 -60 3540 -60 {}
N 3540 0 3380 0 {}
N 3380 0 3220 0 {}
N 3540 120 3380 120 {}
N 3380 120 3220 120 {}
N 3380 -60 3380 -100 {}
N 3380 110 3380 120 {}
N 3180 50 3380 50 {}
N 3180 30 3180 50 {}
N 3180 50 3180 60 {}
N 3180 60 3180 90 {}
N 3180 60 3000 60 {}
N 3000 120 2840 120 {}
N 2840 120 2780 120 {}
N 2840 105 2840 120 {}
N 2700 45 2840 45 {}
N 2740 0 2780 0 {}
N 2780 0 2780 60 {}
N 2780 60 2780 120 {}
N 2780 120 2740 120 {}
N 2700 30 2700 45 {}
N 2700 45 2700 60 {}
N 2700 60 2700 90 {}
N 2560 0 2600 0 {}
N 2600 0 2600 60 {}
N 2600 60 2600 120 {}
N 2600 120 2560 120 {}
N 2700 60 2600 60 {}
N 2520 30 2520 60 {}
N 2520 60 2520 90 {}
N 2380 0 2420 0 {}
N 2420 0 2420 60 {}
N 2420 60 2420 120 {}
N 2420 120 2380 120 {}
N 2520 60 2420 60 {}
N 2340 30 2340 60 {}
N 2340 60 2340 90 {}
N 2200 0 2240 0 {}
N 2240 0 2240 60 {}
N 2240 60 2240 120 {}
N 2240 120 2200 120 {}
N 2340 60 2240 60 {}
N 2160 30 2160 60 {}
N 2160 60 2160 90 {}
N 2160 60 2040 60 {}
N 2040 60 1920 60 {}
N 2040 60 2040 220 {}
N 1920 30 1920 45 {}
N 1920 45 1920 60 {}
N 1920 60 1920 75 {}
N 1920 75 1920 90 {}
N 1880 0 1840 0 {}
N 1840 0 1840 45 {}
N 1840 45 1840 120 {}
N 1840 120 1880 120 {}
N 1920 75 1760 75 {}
N -20 -200 -60 -200 {}
N -60 -200 -60 -130 {}
N -60 -130 20 -130 {}
N 20 -170 20 -130 {}
N 20 -130 20 -100 {}
N 260 -230 260 -300 {}
N 260 -170 260 -100 {}
N -220 -100 20 -100 {}
N 20 -100 220 -100 {}
N 220 -100 260 -100 {}
N 20 -200 29 -200 {}
N 29 -200 29 -240 {}
N 29 -240 20 -240 {}
N 20 -230 20 -240 {}
N 20 -240 20 -300 {}
N 420 120 429 120 {}
N 429 120 429 160 {}
N 429 160 420 160 {}
N 420 150 420 160 {}
N 420 160 420 300 {}
N 420 0 429 0 {}
N 429 0 429 -40 {}
N 429 -40 420 -40 {}
N 420 -30 420 -40 {}
N 420 -40 420 -300 {}
N 900 120 909 120 {}
N 909 120 909 160 {}
N 909 160 900 160 {}
N 900 150 900 160 {}
N 900 160 900 300 {}
N 900 0 909 0 {}
N 909 0 909 -40 {}
N 909 -40 900 -40 {}
N 900 -30 900 -40 {}
N 900 -40 900 -300 {}
N 1080 120 1089 120 {}
N 1089 120 1089 160 {}
N 1089 160 1080 160 {}
N 1080 150 1080 160 {}
N 1080 160 1080 300 {}
N 1080 0 1089 0 {}
N 1089 0 1089 -40 {}
N 1089 -40 1080 -40 {}
N 1080 -30 1080 -40 {}
N 1080 -40 1080 -300 {}
N 1260 120 1269 120 {}
N 1269 120 1269 160 {}
N 1269 160 1260 160 {}
N 1260 150 1260 160 {}
N 1260 160 1260 300 {}
N 1260 0 1269 0 {}
N 1269 0 1269 -40 {}
N 1269 -40 1260 -40 {}
N 1260 -30 1260 -40 {}
N 1260 -40 1260 -300 {}
N 1440 120 1449 120 {}
N 1449 120 1449 160 {}
N 1449 160 1440 160 {}
N 1440 150 1440 160 {}
N 1440 160 1440 300 {}
N 1440 0 1449 0 {}
N 1449 0 1449 -40 {}
N 1449 -40 1440 -40 {}
N 1440 -30 1440 -40 {}
N 1440 -40 1440 -300 {}
N 3180 120 3170 120 {}
N 3170 120 3170 160 {}
N 3170 160 3180 160 {}
N 3180 150 3180 160 {}
N 3180 160 3180 300 {}
N 3180 0 3170 0 {}
N 3170 0 3170 -40 {}
N 3170 -40 3180 -40 {}
N 3180 -30 3180 -40 {}
N 3180 -40 3180 -300 {}
N 2700 120 2690 120 {}
N 2690 120 2690 160 {}
N 2690 160 2700 160 {}
N 2700 150 2700 160 {}
N 2700 160 2700 300 {}
N 2700 0 2690 0 {}
N 2690 0 2690 -40 {}
N 2690 -40 2700 -40 {}
N 2700 -30 2700 -40 {}
N 2700 -40 2700 -300 {}
N 2520 120 2510 120 {}
N 2510 120 2510 160 {}
N 2510 160 2520 160 {}
N 2520 150 2520 160 {}
N 2520 160 2520 300 {}
N 2520 0 2510 0 {}
N 2510 0 2510 -40 {}
N 2510 -40 2520 -40 {}
N 2520 -30 2520 -40 {}
N 2520 -40 2520 -300 {}
N 2340 120 2330 120 {}
N 2330 120 2330 160 {}
N 2330 160 2340 160 {}
N 2340 150 2340 160 {}
N 2340 160 2340 300 {}
N 2340 0 2330 0 {}
N 2330 0 2330 -40 {}
N 2330 -40 2340 -40 {}
N 2340 -30 2340 -40 {}
N 2340 -40 2340 -300 {}
N 2160 120 2150 120 {}
N 2150 120 2150 160 {}
N 2150 160 2160 160 {}
N 2160 150 2160 160 {}
N 2160 160 2160 300 {}
N 2160 0 2150 0 {}
N 2150 0 2150 -40 {}
N 2150 -40 2160 -40 {}
N 2160 -30 2160 -40 {}
N 2160 -40 2160 -300 {}
N 1920 120 1929 120 {}
N 1929 120 1929 160 {}
N 1929 160 1920 160 {}
N 1920 150 1920 160 {}
N 1920 160 1920 300 {}
N 1920 0 1929 0 {}
N 1929 0 1929 -40 {}
N 1929 -40 1920 -40 {}
N 1920 -30 1920 -40 {}
N 1920 -40 1920 -300 {}
N 1680 120 1670 120 {}
N 1670 120 1670 160 {}
N 1670 160 1680 160 {}
N 1680 150 1680 160 {}
N 1680 160 1680 300 {}
N 1680 0 1670 0 {}
N 1670 0 1670 -40 {}
N 1670 -40 1680 -40 {}
N 1680 -30 1680 -40 {}
N 1680 -40 1680 -300 {}
N -220 -300 20 -300 {}
N 20 -300 260 -300 {}
N 260 -300 420 -300 {}
N 420 -300 900 -300 {}
N 900 -300 1080 -300 {}
N 1080 -300 1260 -300 {}
N 1260 -300 1440 -300 {}
N 1440 -300 1680 -300 {}
N 1680 -300 1920 -300 {}
N 1920 -300 2160 -300 {}
N 2160 -300 2340 -300 {}
N 2340 -300 2520 -300 {}
N 2520 -300 2700 -300 {}
N 2700 -300 3180 -300 {}
N -220 300 -120 300 {}
N -120 300 420 300 {}
N 420 300 900 300 {}
N 900 300 1080 300 {}
N 1080 300 1260 300 {}
N 1260 300 1440 300 {}
N 1440 300 1680 300 {}
N 1680 300 1920 300 {}
N 1920 300 2160 300 {}
N 2160 300 2340 300 {}
N 2340 300 2520 300 {}
N 2520 300 2700 300 {}
N 2700 300 3180 300 {}
N 3180 300 3720 300 {}
