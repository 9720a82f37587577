v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=inp}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=inn}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=clk}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=ib_cmp}
C {iopin.sym} -600 -360 0 0 {name=p7 lab=out}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -600 -660 0 0 0.2 0.2 {}
T {bias and tail} 0 -430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -340 0 0 {name=MP0 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 20 -310 0 0 {name=l1 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} -20 -340 0 0 {name=l2 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -340 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the 10 uA from bias} 40 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -340 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 320 -310 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -340 0 0 {name=l6 sig_type=std_logic lab=ib_cmp}
C {lab_pin.sym} 320 -370 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -340 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {tail 1:1 with the diode} 340 -400 0 0 0.2 0.2 {}
T {preamplifier} 0 -170 0 0 0.3 0.3 {}
T {short l and an n-well tied to the tail keep the pair's vsg low, so the tail keeps 0.16 v at ss_cold; l 2u with the well at vdd leaves 0.07 v} 1200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {lab_pin.sym} 20 -50 0 0 {name=l9 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} -20 -80 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -110 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -80 0 0 {name=l12 sig_type=std_logic lab=tail}
T {40u x 0.5u: 0.7 mV pair sigma} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MP3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {lab_pin.sym} 320 -50 0 0 {name=l13 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 280 -80 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -110 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 -80 0 0 {name=l16 sig_type=std_logic lab=tail}
C {sg13g2_pr/rppd.sym} 600 -80 0 0 {name=R1 w=5e-07 l=0.00017 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -110 0 0 {name=l17 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 600 -50 0 0 {name=l18 sig_type=std_logic lab=vss}
T {88k: gain near 11, 0.5 v out} 620 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -80 0 0 {name=R2 w=5e-07 l=0.00017 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -110 0 0 {name=l19 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 900 -50 0 0 {name=l20 sig_type=std_logic lab=vss}
T {strongarm latch, evaluates while clk is low} 0 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=MP4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 20 210 0 0 {name=l21 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} -20 180 0 0 {name=l22 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 150 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=MP5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 320 210 0 0 {name=l25 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 280 180 0 0 {name=l26 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 320 150 0 0 {name=l27 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} 320 180 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {2 um2: 2.2 mV, /11 at the input} 340 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=MP6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 620 210 0 0 {name=l29 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 580 180 0 0 {name=l30 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 620 150 0 0 {name=l31 sig_type=std_logic lab=sa_tail}
C {lab_pin.sym} 620 180 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 180 0 0 {name=MP7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 210 0 0 {name=l33 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 880 180 0 0 {name=l34 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 920 150 0 0 {name=l35 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} 920 180 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {l 0.3u for matching} 940 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 180 0 0 {name=MP8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 210 0 0 {name=l37 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1180 180 0 0 {name=l38 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1220 150 0 0 {name=l39 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 1220 180 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 180 0 0 {name=MN0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 150 0 0 {name=l41 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1480 180 0 0 {name=l42 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1520 210 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 180 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 180 0 0 {name=MN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 150 0 0 {name=l45 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 1780 180 0 0 {name=l46 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1820 210 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 180 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 180 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 150 0 0 {name=l49 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 2080 180 0 0 {name=l50 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2120 210 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 180 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reset} 2140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 180 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 150 0 0 {name=l53 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 2380 180 0 0 {name=l54 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 2420 210 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 180 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 350 0 0 {name=l57 sig_type=std_logic lab=sa_p}
C {lab_pin.sym} -20 380 0 0 {name=l58 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 20 410 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 380 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 350 0 0 {name=l61 sig_type=std_logic lab=sa_n}
C {lab_pin.sym} 280 380 0 0 {name=l62 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 320 410 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 380 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 380 0 0 {name=MPD0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 620 410 0 0 {name=l145 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 580 380 0 0 {name=l146 sig_type=std_logic lab=pre_p}
C {lab_pin.sym} 620 350 0 0 {name=l147 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 620 380 0 0 {name=l148 sig_type=std_logic lab=vdd}
T {kickback cancel sized like MP5, giving back to pre_p and pre_n the channel charge that MP5 and MP6 take at the reset edge} 600 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 380 0 0 {name=MPD1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {lab_pin.sym} 920 410 0 0 {name=l149 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 880 380 0 0 {name=l150 sig_type=std_logic lab=pre_n}
C {lab_pin.sym} 920 350 0 0 {name=l151 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 920 380 0 0 {name=l152 sig_type=std_logic lab=vdd}
T {set and reset, sr latch, output} 0 550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 670 0 0 {name=l65 sig_type=std_logic lab=set_n}
C {lab_pin.sym} -20 640 0 0 {name=l66 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 20 610 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {high threshold: both latch nodes rise together before the decision} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 640 0 0 {name=MNI0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 610 0 0 {name=l69 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 280 640 0 0 {name=l70 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 320 670 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 640 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 640 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 670 0 0 {name=l73 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 580 640 0 0 {name=l74 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 620 610 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 640 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 640 0 0 {name=MNI1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 610 0 0 {name=l77 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 880 640 0 0 {name=l78 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 920 670 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 640 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 640 0 0 {name=MPG0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 670 0 0 {name=l81 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 640 0 0 {name=l82 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1220 610 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 640 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 640 0 0 {name=MPG0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 670 0 0 {name=l85 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 640 0 0 {name=l86 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1520 610 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 640 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 640 0 0 {name=MNG0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 610 0 0 {name=l89 sig_type=std_logic lab=q}
C {lab_pin.sym} 1780 640 0 0 {name=l90 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1820 670 0 0 {name=l91 sig_type=std_logic lab=g0_mid}
C {lab_pin.sym} 1820 640 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 640 0 0 {name=MNG0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 610 0 0 {name=l93 sig_type=std_logic lab=g0_mid}
C {lab_pin.sym} 2080 640 0 0 {name=l94 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2120 670 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 640 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 640 0 0 {name=MPG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 670 0 0 {name=l97 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2380 640 0 0 {name=l98 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 2420 610 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 640 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 870 0 0 {name=l101 sig_type=std_logic lab=q_n}
C {lab_pin.sym} -20 840 0 0 {name=l102 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 810 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MNG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 810 0 0 {name=l105 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 280 840 0 0 {name=l106 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 320 870 0 0 {name=l107 sig_type=std_logic lab=g1_mid}
C {lab_pin.sym} 320 840 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=MNG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 810 0 0 {name=l109 sig_type=std_logic lab=g1_mid}
C {lab_pin.sym} 580 840 0 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 620 870 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 840 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 870 0 0 {name=l113 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 840 0 0 {name=l114 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 920 810 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 840 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 840 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 810 0 0 {name=l117 sig_type=std_logic lab=out}
C {lab_pin.sym} 1180 840 0 0 {name=l118 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1220 870 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 840 0 0 {name=l120 sig_type=std_logic lab=vss}
T {clock buffer} 0 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1130 0 0 {name=l121 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} -20 1100 0 0 {name=l122 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 1070 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 1070 0 0 {name=l125 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 280 1100 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 1130 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 1130 0 0 {name=l129 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 580 1100 0 0 {name=l130 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 620 1070 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1100 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1070 0 0 {name=l133 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 880 1100 0 0 {name=l134 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 920 1130 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1100 0 0 {name=l136 sig_type=std_logic lab=vss}
T {wire loads} 0 1270 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=Cw0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l137 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1390 0 0 {name=l138 sig_type=std_logic lab=vss}
T {10f: route from the tia outputs} 20 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1360 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 1330 0 0 {name=l139 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 1390 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1360 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1330 0 0 {name=l141 sig_type=std_logic lab=clk}
C {lab_pin.sym} 600 1390 0 0 {name=l142 sig_type=std_logic lab=vss}
T {10f: clock line across the channel} 620 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1360 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 1330 0 0 {name=l143 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 1390 0 0 {name=l144 sig_type=std_logic lab=vss}
T {5f: route to the search logic} 920 1300 0 0 0.2 0.2 {}
