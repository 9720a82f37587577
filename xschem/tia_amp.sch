v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -800 -720 2 0 {name=p1 lab=vdd}
C {iopin.sym} -800 0 2 0 {name=p2 lab=vss}
C {iopin.sym} 20 -460 2 0 {name=p3 lab=sum_p}
C {iopin.sym} 620 -460 0 0 {name=p4 lab=sum_n}
C {iopin.sym} -760 -200 2 0 {name=p5 lab=out_p}
C {iopin.sym} 1400 -200 0 0 {name=p6 lab=out_n}
C {iopin.sym} -480 -660 2 0 {name=p7 lab=ib_tia}
C {iopin.sym} 2000 -460 0 0 {name=p8 lab=vcm}
C {iopin.sym} 1600 -460 2 0 {name=p9 lab=ocs}
C {iopin.sym} 3400 -330 0 0 {name=p10 lab=sink}
T {junctions: strips of 0.34u x w/ng, ng/2+1 source and (ng+1)/2 drain strips, perimeter 2(w/ng+0.34u) a strip} -800 -860 0 0 0.2 0.2 {}
T {pmos references} -400 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -80 -600 0 1 {name=MP0 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
T {10 uA from bias} 40 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -600 0 0 {name=MP1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
T {tail 200 uA} 360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -600 0 0 {name=MP2 l=0.5u w=208u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.57p ad=35.36p ps=232.6u pd=218.9u}
T {550 uA: driver, cmfb, rf and sense} -365 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -600 0 1 {name=MP3 l=0.5u w=208u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.57p ad=35.36p ps=232.6u pd=218.9u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -600 0 0 {name=MP4 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
T {10 uA} 2940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -600 0 0 {name=MP5 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
T {40 uA: the outer cmfb loop keeps its
4.7 MHz crossing beside the feedforward} 1840 -565 0 0 0.2 0.2 {}
T {input pair} 260 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -460 0 0 {name=M1P l=1.2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.5p ad=40.8p ps=267u pd=256.3u}
T {wl 288u2: 0.18 mV sigma} 250 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -460 0 1 {name=M1N l=1.2u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=42.5p ad=40.8p ps=267u pd=256.3u}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -120 0 1 {name=M2P l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
T {l 4u, wl 320u2: 0.22 mV at the input} -60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -120 0 0 {name=M2N l=4u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=13.6p ps=96.12u pd=85.44u}
C {sg13g2_pr/rppd.sym} 240 -300 0 0 {name=R1P w=5e-07 l=2.4e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {R1P, R1N rppd 0.5u x 24u
12.5k: keeps the load gate pole near 6 MHz} 200 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1N w=5e-07 l=2.4e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {output stage} -760 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 -120 0 1 {name=M3P l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
T {gm2 2.5 mS at 210 uA} -500 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -120 0 0 {name=M3N l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 -120 0 0 {name=M4P l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
T {cmfb share of the pull-down} -790 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -120 0 1 {name=M4N l=1u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=11.9p ad=10.2p ps=74.76u pd=64.08u}
C {sg13g2_pr/cap_cmim.sym} -150 -350 0 0 {name=CCP model=cap_cmim w=2.4e-05 l=2.4e-05 m=1 spiceprefix=X}
T {miller 0.9 pF} -130 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -290 0 0 {name=RZP w=5e-07 l=1.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RZP rppd 0.5u x 18u
9k: zero cancels the output pole with the feedforward
load, for 58 deg at the ss, bcs, -20 C crossing} -290 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 790 -350 0 0 {name=CCN model=cap_cmim w=2.4e-05 l=2.4e-05 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 790 -290 0 0 {name=RZN w=5e-07 l=1.8e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {output common mode error amplifier} 1560 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -460 0 0 {name=M5A l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -460 0 1 {name=M5B l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -200 0 1 {name=M6A l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=25.36u pd=12.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 -200 0 0 {name=M6B l=2u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.04p ps=25.36u pd=12.68u}
C {sg13g2_pr/cap_cmim.sym} 2050 -300 0 0 {name=CY2 model=cap_cmim w=5e-05 l=5e-05 m=1 spiceprefix=X}
T {cmfb loop pole} 2070 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2050 -210 0 0 {name=RY2 w=5e-07 l=5e-06 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RY2 rppd 0.5u x 5u
lead zero} 2070 -230 0 0 0.2 0.2 {}
T {output common mode feedforward} 2200 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2250 -300 0 0 {name=CFFP model=cap_cmim w=2.58e-05 l=2.58e-05 m=1 spiceprefix=X}
T {1 pF a side: holds the output common mode
at twice the if, which the summing nodes
would otherwise follow into the quad} 2200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -300 0 0 {name=CFFN model=cap_cmim w=2.58e-05 l=2.58e-05 m=1 spiceprefix=X}
T {input common mode error amplifier} 2600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -460 0 0 {name=M7A l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -460 0 0 {name=M7B l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 3060 -460 0 1 {name=M7C l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 -200 0 1 {name=M8A l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {current density of the sinks} 2640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 -200 0 0 {name=M8B l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/cap_cmim.sym} 3200 -300 0 0 {name=CY1 model=cap_cmim w=8e-05 l=8e-05 m=1 spiceprefix=X}
T {9.6 pF: input loop well below the cmfb loop,
so the two do not ring together} 3220 -380 0 0 0.2 0.2 {}
T {start-up clamps} 3560 -800 0 0 0.3 0.3 {}
T {these lift cmfb and sink while the summing nodes
sit near vdd, since the error amplifiers alone
take about 150 ns to charge them} 3560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 -560 0 0 {name=M10P l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
T {l 1u: under 0.1 uA with the summing nodes at vcm} 3560 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3820 -560 0 0 {name=M10N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -560 0 0 {name=M11P l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 4220 -560 0 0 {name=M11N l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/rppd.sym} 3200 -210 0 0 {name=RY1 w=5e-07 l=1e-05 model=rppd body=vss spiceprefix=X b=0 m=1 hide_texts=true}
T {RY1 rppd 0.5u x 10u
lead zero near 3 MHz: the summing-node shunts add
a common-mode pole to the input loop; 10 um, because
a larger resistor slows the recovery from a start at vdd} 3220 -230 0 0 0.2 0.2 {}
C {iopin.sym} 4700 -280 0 0 {name=p11 lab=sign}
C {iopin.sym} 4700 -260 0 0 {name=p12 lab=mag2}
C {iopin.sym} 4700 -240 0 0 {name=p13 lab=mag1}
C {iopin.sym} 4700 -220 0 0 {name=p14 lab=mag0}
T {im2 trim of the output stage} 4520 -460 0 0 0.3 0.3 {}
C {im2_trim.sym} 4500 -250 0 0 {name=xim2}
T {as MP2} 1120 -555 0 0 0.2 0.2 {}
T {as M2P} 560 -60 0 0 0.2 0.2 {}
T {as M3P} 1040 -60 0 0 0.2 0.2 {}
T {as M4P} 1240 -60 0 0 0.2 0.2 {}
T {as CCP} 810 -410 0 0 0.2 0.2 {}
T {RZN rppd 0.5u x 18u, as RZP} 630 -235 0 0 0.2 0.2 {}
T {as M6A} 1920 -140 0 0 0.2 0.2 {}
T {as M8A} 3060 -140 0 0 0.2 0.2 {}
N -800 -720 -380 -720 {lab=vdd}
N -380 -720 -100 -720 {lab=vdd}
N -100 -720 320 -720 {lab=vdd}
N 320 -720 1020 -720 {lab=vdd}
N 1020 -720 1800 -720 {lab=vdd}
N 1800 -720 2920 -720 {lab=vdd}
N 2920 -720 3640 -720 {lab=vdd}
N 3640 -720 3840 -720 {lab=vdd}
N 3840 -720 4040 -720 {lab=vdd}
N 4040 -720 4240 -720 {lab=vdd}
N 4240 -720 4500 -720 {lab=vdd}
N -800 0 -640 0 {lab=vss}
N -640 0 -380 0 {lab=vss}
N -380 0 140 0 {lab=vss}
N 140 0 500 0 {lab=vss}
N 500 0 1020 0 {lab=vss}
N 1020 0 1280 0 {lab=vss}
N 1280 0 1700 0 {lab=vss}
N 1700 0 1900 0 {lab=vss}
N 1900 0 2050 0 {lab=vss}
N 2050 0 2800 0 {lab=vss}
N 2800 0 3040 0 {lab=vss}
N 3040 0 3200 0 {lab=vss}
N 3200 0 4500 0 {lab=vss}
N -380 -720 -380 -630 {lab=vdd}
N -380 -600 -380 -630 {lab=vdd}
N -420 -600 -420 -660 {lab=ib_tia}
N -100 -720 -100 -630 {lab=vdd}
N -100 -600 -100 -630 {lab=vdd}
N 320 -720 320 -630 {lab=vdd}
N 320 -600 320 -630 {lab=vdd}
N 280 -600 280 -660 {lab=ib_tia}
N 1020 -720 1020 -630 {lab=vdd}
N 1020 -600 1020 -630 {lab=vdd}
N 1060 -600 1060 -660 {lab=ib_tia}
N 1800 -720 1800 -630 {lab=vdd}
N 1800 -600 1800 -630 {lab=vdd}
N 1760 -600 1760 -660 {lab=ib_tia}
N 2920 -720 2920 -630 {lab=vdd}
N 2920 -600 2920 -630 {lab=vdd}
N 2880 -600 2880 -660 {lab=ib_tia}
N -480 -660 -420 -660 {lab=ib_tia}
N -420 -660 -40 -660 {lab=ib_tia}
N -40 -660 280 -660 {lab=ib_tia}
N 280 -660 1060 -660 {lab=ib_tia}
N 1060 -660 1760 -660 {lab=ib_tia}
N 1760 -660 2880 -660 {lab=ib_tia}
N -100 -570 -100 -540 {lab=ib_tia}
N -100 -540 -40 -540 {lab=ib_tia}
N -40 -540 -40 -600 {lab=ib_tia}
N -40 -600 -40 -660 {lab=ib_tia}
N -40 -600 -60 -600 {lab=ib_tia}
N 320 -570 320 -520 {lab=net1}
N 140 -520 320 -520 {lab=net1}
N 320 -520 500 -520 {lab=net1}
N 140 -490 140 -520 {lab=net1}
N 500 -490 500 -520 {lab=net1}
N 140 -460 140 -490 {lab=net1}
N 500 -460 500 -490 {lab=net1}
N 140 -120 140 -90 {lab=vss}
N 500 -120 500 -90 {lab=vss}
N 20 -460 100 -460 {lab=sum_p}
N 540 -460 620 -460 {lab=sum_n}
N 140 -430 140 -330 {lab=a_p}
N 140 -330 140 -260 {lab=a_p}
N 140 -260 140 -150 {lab=a_p}
N 500 -430 500 -330 {lab=a_n}
N 500 -330 500 -260 {lab=a_n}
N 500 -260 500 -150 {lab=a_n}
N 140 -330 240 -330 {lab=a_p}
N 500 -330 400 -330 {lab=a_n}
N 240 -270 240 -120 {lab=net2}
N 400 -270 400 -120 {lab=net2}
N 180 -120 240 -120 {lab=net2}
N 240 -120 400 -120 {lab=net2}
N 400 -120 460 -120 {lab=net2}
N 140 -90 140 0 {lab=vss}
N 500 -90 500 0 {lab=vss}
N -380 -570 -380 -380 {lab=out_p}
N -380 -380 -380 -200 {lab=out_p}
N -380 -200 -380 -150 {lab=out_p}
N 1020 -570 1020 -380 {lab=out_n}
N 1020 -380 1020 -200 {lab=out_n}
N 1020 -200 1020 -150 {lab=out_n}
N -760 -200 -640 -200 {lab=out_p}
N -640 -200 -380 -200 {lab=out_p}
N -640 -150 -640 -200 {lab=out_p}
N 1020 -200 1280 -200 {lab=out_n}
N 1280 -200 1400 -200 {lab=out_n}
N 1280 -150 1280 -200 {lab=out_n}
N -380 -120 -380 -90 {lab=vss}
N -380 -90 -380 0 {lab=vss}
N -640 -120 -640 -90 {lab=vss}
N -640 -90 -640 0 {lab=vss}
N 1020 -120 1020 -90 {lab=vss}
N 1020 -90 1020 0 {lab=vss}
N 1280 -120 1280 -90 {lab=vss}
N 1280 -90 1280 0 {lab=vss}
N -680 -120 -720 -120 {lab=cmfb}
N 1320 -120 1360 -120 {lab=cmfb}
N -380 -380 -150 -380 {lab=out_p}
N 1020 -380 790 -380 {lab=out_n}
N 140 -260 60 -260 {lab=a_p}
N 60 -260 -150 -260 {lab=a_p}
N -150 -260 -300 -260 {lab=a_p}
N -300 -260 -300 -120 {lab=a_p}
N -300 -120 -340 -120 {lab=a_p}
N 500 -260 540 -260 {lab=a_n}
N 540 -260 790 -260 {lab=a_n}
N 790 -260 940 -260 {lab=a_n}
N 940 -260 940 -120 {lab=a_n}
N 940 -120 980 -120 {lab=a_n}
N 1800 -570 1800 -520 {lab=net3}
N 1700 -520 1800 -520 {lab=net3}
N 1800 -520 1900 -520 {lab=net3}
N 1700 -490 1700 -520 {lab=net3}
N 1900 -490 1900 -520 {lab=net3}
N 1700 -460 1700 -490 {lab=net3}
N 1900 -460 1900 -490 {lab=net3}
N 1700 -200 1700 -170 {lab=vss}
N 1900 -200 1900 -170 {lab=vss}
N 1700 -170 1700 0 {lab=vss}
N 1900 -170 1900 0 {lab=vss}
N 1600 -460 1660 -460 {lab=ocs}
N 1940 -460 2000 -460 {lab=vcm}
N 1700 -430 1700 -280 {lab=net4}
N 1700 -280 1700 -230 {lab=net4}
N 1700 -280 1800 -280 {lab=net4}
N 1800 -280 1800 -200 {lab=net4}
N 1740 -200 1800 -200 {lab=net4}
N 1800 -200 1860 -200 {lab=net4}
N 1900 -430 1900 -330 {lab=cmfb}
N 1900 -330 1900 -230 {lab=cmfb}
N 1900 -330 1960 -330 {lab=cmfb}
N 1960 -330 2050 -330 {lab=cmfb}
N 2050 -330 2250 -330 {lab=cmfb}
N 2250 -330 2500 -330 {lab=cmfb}
N 2050 -270 2050 -240 {lab=net5}
N 2050 -180 2050 0 {lab=vss}
N 2250 -270 2250 -240 {lab=out_p}
N 2500 -270 2500 -240 {lab=out_n}
N 2920 -570 2920 -520 {lab=net6}
N 2640 -520 2800 -520 {lab=net6}
N 2800 -520 2920 -520 {lab=net6}
N 2920 -520 3040 -520 {lab=net6}
N 2640 -490 2640 -520 {lab=net6}
N 2800 -490 2800 -520 {lab=net6}
N 3040 -490 3040 -520 {lab=net6}
N 2640 -460 2640 -490 {lab=net6}
N 2800 -460 2800 -490 {lab=net6}
N 3040 -460 3040 -490 {lab=net6}
N 2800 -200 2800 -170 {lab=vss}
N 3040 -200 3040 -170 {lab=vss}
N 2800 -170 2800 0 {lab=vss}
N 3040 -170 3040 0 {lab=vss}
N 2600 -460 2600 -410 {lab=sum_p}
N 2760 -460 2760 -410 {lab=sum_n}
N 3080 -460 3120 -460 {lab=vcm}
N 2640 -430 2640 -380 {lab=net7}
N 2640 -380 2800 -380 {lab=net7}
N 2800 -430 2800 -380 {lab=net7}
N 2800 -380 2800 -280 {lab=net7}
N 2800 -280 2800 -230 {lab=net7}
N 2800 -280 2920 -280 {lab=net7}
N 2920 -280 2920 -200 {lab=net7}
N 2840 -200 2920 -200 {lab=net7}
N 2920 -200 3000 -200 {lab=net7}
N 3040 -430 3040 -330 {lab=sink}
N 3040 -330 3040 -230 {lab=sink}
N 3040 -330 3200 -330 {lab=sink}
N 3200 -330 3400 -330 {lab=sink}
N 3200 -270 3200 -240 {lab=net8}
N 3200 -180 3200 0 {lab=vss}
N 3640 -720 3640 -590 {lab=vdd}
N 3600 -560 3560 -560 {lab=sum_p}
N 3640 -530 3580 -530 {lab=cmfb}
N 3580 -530 3580 -460 {lab=cmfb}
N 3640 -560 3649 -560 {lab=vss}
N 3649 -560 3649 -500 {lab=vss}
N 3649 -500 3680 -500 {lab=vss}
N 3840 -720 3840 -590 {lab=vdd}
N 3800 -560 3760 -560 {lab=sum_n}
N 3840 -530 3780 -530 {lab=cmfb}
N 3780 -530 3780 -460 {lab=cmfb}
N 3840 -560 3849 -560 {lab=vss}
N 3849 -560 3849 -500 {lab=vss}
N 3849 -500 3880 -500 {lab=vss}
N 4040 -720 4040 -590 {lab=vdd}
N 4000 -560 3960 -560 {lab=sum_p}
N 4040 -530 3980 -530 {lab=sink}
N 3980 -530 3980 -460 {lab=sink}
N 4040 -560 4049 -560 {lab=vss}
N 4049 -560 4049 -500 {lab=vss}
N 4049 -500 4080 -500 {lab=vss}
N 4240 -720 4240 -590 {lab=vdd}
N 4200 -560 4160 -560 {lab=sum_n}
N 4240 -530 4180 -530 {lab=sink}
N 4180 -530 4180 -460 {lab=sink}
N 4240 -560 4249 -560 {lab=vss}
N 4249 -560 4249 -500 {lab=vss}
N 4249 -500 4280 -500 {lab=vss}
N 3580 -460 3660 -460 {lab=cmfb}
N 3660 -460 3780 -460 {lab=cmfb}
N 3980 -460 4060 -460 {lab=sink}
N 4060 -460 4180 -460 {lab=sink}
N 4500 -370 4500 -720 {lab=vdd}
N 4500 -130 4500 0 {lab=vss}
N 4400 -300 4350 -300 {lab=a_p}
N 4400 -275 4350 -275 {lab=a_n}
N 4400 -225 4350 -225 {lab=out_p}
N 4400 -200 4350 -200 {lab=out_n}
N 4600 -280 4700 -280 {lab=sign}
N 4600 -260 4700 -260 {lab=mag2}
N 4600 -240 4700 -240 {lab=mag1}
N 4600 -220 4700 -220 {lab=mag0}
C {lab_pin.sym} -720 -120 0 0 {name=l1 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1360 -120 2 0 {name=l2 sig_type=std_logic lab=cmfb}
C {lab_wire.sym} 60 -260 0 0 {name=l3 sig_type=std_logic lab=a_p}
C {lab_wire.sym} 540 -260 0 0 {name=l4 sig_type=std_logic lab=a_n}
C {lab_wire.sym} 1960 -330 0 0 {name=l5 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2250 -240 0 0 {name=l6 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2500 -240 0 0 {name=l7 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2600 -410 0 0 {name=l8 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 2760 -410 0 0 {name=l9 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 3120 -460 2 0 {name=l10 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3560 -560 0 0 {name=l11 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 3680 -500 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3760 -560 0 0 {name=l13 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 3880 -500 2 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3960 -560 0 0 {name=l15 sig_type=std_logic lab=sum_p}
C {lab_pin.sym} 4080 -500 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4160 -560 0 0 {name=l17 sig_type=std_logic lab=sum_n}
C {lab_pin.sym} 4280 -500 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_wire.sym} 3660 -460 0 0 {name=l19 sig_type=std_logic lab=cmfb}
C {lab_wire.sym} 4060 -460 0 0 {name=l20 sig_type=std_logic lab=sink}
C {lab_pin.sym} 4350 -300 0 0 {name=l21 sig_type=std_logic lab=a_p}
C {lab_pin.sym} 4350 -275 0 0 {name=l22 sig_type=std_logic lab=a_n}
C {lab_pin.sym} 4350 -225 0 0 {name=l23 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 4350 -200 0 0 {name=l24 sig_type=std_logic lab=out_n}
T {M4P's current per square: w/l 6 at 19 uA
against 60 at 212 uA (tt operating point)} 1485 -140 0 0 0.2 0.2 {}
T {16u x 2u, wl 32u2 for matching of the pair;
gm 0.15 mS at 19 uA (tt operating point)} 1570 -545 0 0 0.2 0.2 {}
T {2u x 1u: the two halves average sum_p
and sum_n, little gate load on them} 2560 -375 0 0 0.2 0.2 {}
T {4u x 1u: M7A and M7B together, so the
pair balances with the summing nodes at vcm
(0.12 mV apart, tt operating point)} 3045 -420 0 0 0.2 0.2 {}
