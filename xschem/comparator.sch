v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1020 -440 2 0 {name=p1 lab=vdd}
C {iopin.sym} -1020 760 2 0 {name=p2 lab=vss}
C {iopin.sym} -460 -170 2 0 {name=p3 lab=inp}
C {iopin.sym} 460 -170 0 0 {name=p4 lab=inn}
C {iopin.sym} -1020 620 2 0 {name=p5 lab=clk}
C {iopin.sym} -500 -260 2 0 {name=p6 lab=ib_cmp}
C {iopin.sym} 2420 -230 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -320 0 1 {name=MP0 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -170 0 0 {name=MP2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -170 0 1 {name=MP3 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {sg13g2_pr/rppd.sym} -280 -70 0 0 {name=R1 w=5e-07 l=0.00017 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/rppd.sym} 280 -70 0 1 {name=R2 w=5e-07 l=0.00017 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 40 0 0 {name=MP4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 180 0 0 {name=MP5 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 180 0 1 {name=MP6 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 320 0 1 {name=MP7 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MP8 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 460 0 1 {name=MN0 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 460 0 0 {name=MN1 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 420 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 420 0 1 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 280 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 280 0 1 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 60 0 1 {name=MPD0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 60 0 0 {name=MPD1 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -160 0 0 {name=MNI0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -300 0 1 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -160 0 1 {name=MNI1 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 0 {name=MPG0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 1 {name=MPG0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -160 0 0 {name=MNG0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -40 0 1 {name=MNG0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -300 0 1 {name=MPG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MPG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -160 0 1 {name=MNG1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -40 0 0 {name=MNG1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -300 0 0 {name=MPI2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -160 0 0 {name=MNI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -760 560 0 0 {name=MPI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 680 0 0 {name=MNI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 560 0 0 {name=MPI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 680 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/cap_cpara.sym} -340 -140 0 1 {name=Cw0 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 340 -140 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -940 680 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2320 -200 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
T {R1 rppd 0.5u x 170u
88k: gain near 11, 0.5 v out} -333 -143 0 0 0.2 0.2 {}
T {reset} -329 226 0 0 0.2 0.2 {}
T {reset} -329 470 0 0 0.2 0.2 {}
T {R2 rppd 0.5u x 170u
88k: gain near 11, 0.5 v out} 188 -143 0 0 0.2 0.2 {}
T {reset} 303 226 0 0 0.2 0.2 {}
T {reset} 303 470 0 0 0.2 0.2 {}
T {bias and tail} -1020 -360 0 0 0.3 0.3 {}
T {diode for the 10 uA from bias} -460 -345 0 0 0.2 0.2 {}
T {tail 1:1 with the diode} 110 -345 0 0 0.2 0.2 {}
T {preamplifier} -1020 -200 0 0 0.3 0.3 {}
T {40u x 0.5u: 0.7 mV pair sigma} -90 -125 0 0 0.2 0.2 {}
T {short l and an n-well tied to the tail keep
the pair's vsg low, so the tail keeps 0.16 v
at ss_cold; l 2u with the well at vdd leaves
0.07 v} -125 -100 0 0 0.2 0.2 {}
T {10f: route from the tia outputs} -560 -112 0 0 0.2 0.2 {}
T {10f: route from the tia outputs} 380 -112 0 0 0.2 0.2 {}
T {strongarm latch,
evaluates while clk is low} -1020 200 0 0 0.3 0.3 {}
T {2 um2: 2.2 mV, /11 at the input} -88 225 0 0 0.2 0.2 {}
T {2u x 0.3u as MP7 and MP8:
l 0.3u for matching} -55 505 0 0 0.2 0.2 {}
T {kickback cancel sized like MP5,
giving back to pre_p and pre_n
the channel charge that MP5 and
MP6 take at the reset edge} -640 20 0 0 0.2 0.2 {}
T {kickback cancel sized like MP6} 450 40 0 0 0.2 0.2 {}
T {clock buffer} -1020 470 0 0 0.3 0.3 {}
T {10f: clock line
across the channel} -1000 567 0 0 0.2 0.2 {}
T {set and reset, sr latch, output} 760 100 0 0 0.3 0.3 {}
T {high threshold: both latch
nodes rise together before
the decision} 560 -120 0 0 0.2 0.2 {}
T {high threshold: both latch
nodes rise together before
the decision} 1805 -120 0 0 0.2 0.2 {}
T {5f: route to the search logic} 2335 -150 0 0 0.2 0.2 {}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -1020 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -40 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} -249 20 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -111 140 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -129 280 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 330 2 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_wire.sym} -230 390 0 0 {name=l6 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 280 -40 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 249 20 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 111 140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 129 280 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 330 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 230 390 0 0 {name=l12 sig_type=std_logic lab=lat_n}
C {lab_pin.sym} 0 -20 2 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 40 0 0 {name=l14 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} -340 -90 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -90 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -20 2 0 {name=l17 sig_type=std_logic lab=clk_buf}
C {lab_wire.sym} -440 620 0 0 {name=l18 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} -560 480 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 -230 0 0 {name=l20 sig_type=std_logic lab=lat_p}
C {lab_pin.sym} 1920 -230 2 0 {name=l21 sig_type=std_logic lab=lat_n}
C {lab_wire.sym} 1300 -225 0 0 {name=l22 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2080 -230 0 0 {name=l23 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 909 -120 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1611 -120 0 0 {name=l25 sig_type=std_logic lab=vss}
N -160 -200 -160 -210 {}
N -160 -210 -160 -230 {}
N -160 -140 -160 -100 {}
N -160 -100 -280 -100 {}
N -160 -100 -160 60 {}
N -160 60 -160 180 {}
N -160 60 -200 60 {}
N -240 30 -240 0 {}
N -240 0 -420 0 {}
N -240 90 -240 120 {}
N -240 120 -420 120 {}
N -240 60 -249 60 {}
N -249 60 -249 20 {}
N -120 150 -120 110 {}
N -120 180 -111 180 {}
N -111 180 -111 140 {}
N -120 210 -120 250 {}
N -120 250 -120 290 {}
N -120 320 -129 320 {}
N -129 320 -129 280 {}
N -120 350 -120 370 {}
N -120 370 -120 390 {}
N -120 390 -120 410 {}
N -120 410 -120 430 {}
N -80 320 -40 320 {}
N -40 320 -40 410 {}
N -40 410 -40 460 {}
N -40 460 -80 460 {}
N -120 370 40 370 {}
N -120 250 -340 250 {}
N -340 310 -340 320 {}
N -340 320 -340 330 {}
N -120 390 -230 390 {}
N -230 390 -340 390 {}
N -380 280 -420 280 {}
N -380 420 -420 420 {}
N -420 0 -420 120 {}
N -420 120 -420 280 {}
N -420 280 -420 420 {}
N 160 -200 160 -210 {}
N 160 -210 160 -230 {}
N 160 -140 160 -100 {}
N 160 -100 280 -100 {}
N 160 -100 160 60 {}
N 160 60 160 180 {}
N 160 60 200 60 {}
N 240 30 240 0 {}
N 240 0 420 0 {}
N 240 90 240 120 {}
N 240 120 420 120 {}
N 240 60 249 60 {}
N 249 60 249 20 {}
N 120 150 120 110 {}
N 120 180 111 180 {}
N 111 180 111 140 {}
N 120 210 120 250 {}
N 120 250 120 290 {}
N 120 320 129 320 {}
N 129 320 129 280 {}
N 120 350 120 370 {}
N 120 370 120 390 {}
N 120 390 120 410 {}
N 120 410 120 430 {}
N 80 320 40 320 {}
N 40 320 40 370 {}
N 40 370 40 460 {}
N 40 460 80 460 {}
N 120 410 -40 410 {}
N 120 250 340 250 {}
N 340 310 340 320 {}
N 340 320 340 330 {}
N 120 390 230 390 {}
N 230 390 340 390 {}
N 380 280 420 280 {}
N 380 420 420 420 {}
N 420 0 420 120 {}
N 420 120 420 280 {}
N 420 280 420 420 {}
N -140 -320 -100 -320 {}
N -100 -320 -40 -320 {}
N -100 -320 -100 -260 {}
N -100 -260 -180 -260 {}
N -180 -290 -180 -260 {}
N 0 -290 0 -230 {}
N -160 -230 0 -230 {}
N 0 -230 160 -230 {}
N -500 -260 -180 -260 {}
N 0 10 0 0 {}
N 0 0 0 -20 {}
N 0 70 0 110 {}
N -120 110 0 110 {}
N 0 110 120 110 {}
N -460 -170 -340 -170 {}
N -340 -170 -200 -170 {}
N -340 -110 -340 -90 {}
N 200 -170 340 -170 {}
N 340 -170 460 -170 {}
N 340 -110 340 -90 {}
N 420 0 420 -20 {}
N -780 560 -820 560 {}
N -820 560 -820 620 {}
N -820 620 -820 680 {}
N -820 680 -780 680 {}
N -740 590 -740 620 {}
N -740 620 -740 650 {}
N -600 560 -640 560 {}
N -640 560 -640 620 {}
N -640 620 -640 680 {}
N -640 680 -600 680 {}
N -560 590 -560 620 {}
N -560 620 -560 650 {}
N -1020 620 -940 620 {}
N -940 620 -820 620 {}
N -940 620 -940 650 {}
N -940 710 -940 760 {}
N -740 620 -640 620 {}
N -560 620 -440 620 {}
N -440 620 -420 620 {}
N -420 620 -420 420 {}
N -740 530 -740 520 {}
N -740 520 -740 480 {}
N -740 480 -560 480 {}
N -560 480 -560 520 {}
N -560 520 -560 530 {}
N -120 460 -129 460 {}
N -129 460 -129 500 {}
N -129 500 -120 500 {}
N -120 490 -120 500 {}
N -120 500 -120 760 {}
N 120 460 129 460 {}
N 129 460 129 500 {}
N 129 500 120 500 {}
N 120 490 120 500 {}
N 120 500 120 760 {}
N -340 420 -331 420 {}
N -331 420 -331 460 {}
N -331 460 -340 460 {}
N -340 450 -340 460 {}
N -340 460 -340 760 {}
N 340 420 331 420 {}
N 331 420 331 460 {}
N 331 460 340 460 {}
N 340 450 340 460 {}
N 340 460 340 760 {}
N -740 680 -731 680 {}
N -731 680 -731 720 {}
N -731 720 -740 720 {}
N -740 710 -740 720 {}
N -740 720 -740 760 {}
N -560 680 -551 680 {}
N -551 680 -551 720 {}
N -551 720 -560 720 {}
N -560 710 -560 720 {}
N -560 720 -560 760 {}
N -180 -320 -189 -320 {}
N -189 -320 -189 -360 {}
N -189 -360 -180 -360 {}
N -180 -350 -180 -360 {}
N -180 -360 -180 -440 {}
N 0 -320 9 -320 {}
N 9 -320 9 -360 {}
N 9 -360 0 -360 {}
N 0 -350 0 -360 {}
N 0 -360 0 -440 {}
N -160 -170 -151 -170 {}
N -151 -170 -151 -210 {}
N -151 -210 -160 -210 {}
N 160 -170 151 -170 {}
N 151 -170 151 -210 {}
N 151 -210 160 -210 {}
N 0 40 9 40 {}
N 9 40 9 0 {}
N 9 0 0 0 {}
N -340 280 -331 280 {}
N -331 280 -331 320 {}
N -331 320 -340 320 {}
N 340 280 331 280 {}
N 331 280 331 320 {}
N 331 320 340 320 {}
N -740 560 -731 560 {}
N -731 560 -731 520 {}
N -731 520 -740 520 {}
N -560 560 -551 560 {}
N -551 560 -551 520 {}
N -551 520 -560 520 {}
N 680 -300 640 -300 {}
N 640 -300 640 -230 {}
N 640 -230 640 -160 {}
N 640 -160 680 -160 {}
N 720 -270 720 -230 {}
N 720 -230 720 -190 {}
N 600 -230 640 -230 {}
N 720 -230 820 -230 {}
N 1840 -300 1880 -300 {}
N 1880 -300 1880 -230 {}
N 1880 -230 1880 -160 {}
N 1880 -160 1840 -160 {}
N 1800 -270 1800 -230 {}
N 1800 -230 1800 -190 {}
N 1920 -230 1880 -230 {}
N 1800 -230 1700 -230 {}
N 860 -300 820 -300 {}
N 820 -300 820 -230 {}
N 820 -230 820 -160 {}
N 820 -160 860 -160 {}
N 900 -270 900 -210 {}
N 900 -210 900 -190 {}
N 900 -210 1100 -210 {}
N 1100 -270 1100 -255 {}
N 1100 -255 1100 -210 {}
N 900 -130 900 -70 {}
N 900 -10 900 0 {}
N 900 0 900 60 {}
N 1140 -300 1180 -300 {}
N 1180 -300 1180 -225 {}
N 1180 -225 1180 -40 {}
N 1180 -40 940 -40 {}
N 1100 -255 1340 -255 {}
N 1660 -300 1700 -300 {}
N 1700 -300 1700 -230 {}
N 1700 -230 1700 -160 {}
N 1700 -160 1660 -160 {}
N 1620 -270 1620 -210 {}
N 1620 -210 1620 -190 {}
N 1620 -210 1420 -210 {}
N 1420 -270 1420 -225 {}
N 1420 -225 1420 -210 {}
N 1620 -130 1620 -70 {}
N 1620 -10 1620 0 {}
N 1620 0 1620 60 {}
N 1380 -300 1340 -300 {}
N 1340 -300 1340 -255 {}
N 1340 -255 1340 -40 {}
N 1340 -40 1580 -40 {}
N 1420 -225 1300 -225 {}
N 1300 -225 1180 -225 {}
N 2160 -300 2120 -300 {}
N 2120 -300 2120 -230 {}
N 2120 -230 2120 -160 {}
N 2120 -160 2160 -160 {}
N 2200 -270 2200 -230 {}
N 2200 -230 2200 -190 {}
N 2080 -230 2120 -230 {}
N 2200 -230 2320 -230 {}
N 2320 -230 2420 -230 {}
N 2320 -170 2320 60 {}
N 720 -300 729 -300 {}
N 729 -300 729 -340 {}
N 729 -340 720 -340 {}
N 720 -330 720 -340 {}
N 720 -340 720 -440 {}
N 1800 -300 1791 -300 {}
N 1791 -300 1791 -340 {}
N 1791 -340 1800 -340 {}
N 1800 -330 1800 -340 {}
N 1800 -340 1800 -440 {}
N 900 -300 909 -300 {}
N 909 -300 909 -340 {}
N 909 -340 900 -340 {}
N 900 -330 900 -340 {}
N 900 -340 900 -440 {}
N 1100 -300 1091 -300 {}
N 1091 -300 1091 -340 {}
N 1091 -340 1100 -340 {}
N 1100 -330 1100 -340 {}
N 1100 -340 1100 -440 {}
N 1620 -300 1611 -300 {}
N 1611 -300 1611 -340 {}
N 1611 -340 1620 -340 {}
N 1620 -330 1620 -340 {}
N 1620 -340 1620 -440 {}
N 1420 -300 1429 -300 {}
N 1429 -300 1429 -340 {}
N 1429 -340 1420 -340 {}
N 1420 -330 1420 -340 {}
N 1420 -340 1420 -440 {}
N 2200 -300 2209 -300 {}
N 2209 -300 2209 -340 {}
N 2209 -340 2200 -340 {}
N 2200 -330 2200 -340 {}
N 2200 -340 2200 -440 {}
N 720 -160 729 -160 {}
N 729 -160 729 -120 {}
N 729 -120 720 -120 {}
N 720 -130 720 -120 {}
N 720 -120 720 60 {}
N 1800 -160 1791 -160 {}
N 1791 -160 1791 -120 {}
N 1791 -120 1800 -120 {}
N 1800 -130 1800 -120 {}
N 1800 -120 1800 60 {}
N 2200 -160 2209 -160 {}
N 2209 -160 2209 -120 {}
N 2209 -120 2200 -120 {}
N 2200 -130 2200 -120 {}
N 2200 -120 2200 60 {}
N 900 -40 891 -40 {}
N 891 -40 891 0 {}
N 891 0 900 0 {}
N 1620 -40 1629 -40 {}
N 1629 -40 1629 0 {}
N 1629 0 1620 0 {}
N 900 -160 909 -160 {}
N 909 -160 909 -120 {}
N 1620 -160 1611 -160 {}
N 1611 -160 1611 -120 {}
N 720 60 900 60 {}
N 900 60 1620 60 {}
N 1620 60 1800 60 {}
N 1800 60 2200 60 {}
N 2200 60 2320 60 {}
N 720 60 720 760 {}
N -1020 -440 -180 -440 {}
N -180 -440 0 -440 {}
N 0 -440 720 -440 {}
N 720 -440 900 -440 {}
N 900 -440 1100 -440 {}
N 1100 -440 1420 -440 {}
N 1420 -440 1620 -440 {}
N 1620 -440 1800 -440 {}
N 1800 -440 2200 -440 {}
N -1020 760 -940 760 {}
N -940 760 -740 760 {}
N -740 760 -560 760 {}
N -560 760 -340 760 {}
N -340 760 -120 760 {}
N -120 760 120 760 {}
N 120 760 340 760 {}
N 340 760 720 760 {}
T {nand MPG0a to MNG0b, 1u x 0.13u: logic only, no matching;
the stacked nmos at the pmos width keep the 2:1 drive
ratio of the inverters} 905 10 0 0 0.2 0.2 {}
T {nand MPG1a to MNG1b, 1u x 0.13u,
as the other nand} 1400 10 0 0 0.2 0.2 {}
T {2u / 1u x 0.13u: drives the 5f route
to the search logic, p twice n for
equal edges} 2015 -80 0 0 0.2 0.2 {}
T {1u / 0.5u x 0.13u: small
load on the clk line} -790 765 0 0 0.2 0.2 {}
T {2u / 1u x 0.13u: twice the first
stage, drives clk_buf into MP4,
MN2 to MN5 and MPD0, MPD1} -610 765 0 0 0.2 0.2 {}
T {4u x 0.13u: tail switch,
short for a fast edge,
as wide as MP5} -155 60 0 0 0.2 0.2 {}
