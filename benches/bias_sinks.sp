bias alone: sink currents from a 10 uA reference after the supply ramp, each sink into its consumer's input diode

* supply and reference come up together, as in the channel
vsup vdd_pin 0 pwl(0 0 100n {vdd})
rsup vdd_pin vdd 50m
iref ibias 0 pwl(0 0 100n 10u)
rref ibias 0 1meg

xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias

* input diodes and decoupling of the consumers, sized as in their cells
xgm ib_gm ib_gm vdd vdd sg13_lv_pmos w=1.33u l=0.2u ng=1 as=0.4522p ad=0.4522p ps=3.34u pd=3.34u
xgm_dec ib_gm vdd cap_cmim w=20u l=20u
xlo ib_lo ib_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlo_dec ib_lo vdd cap_cmim w=20u l=20u
xtia ib_tia ib_tia vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xdac ib_dac ib_dac vdd vdd sg13_lv_pmos w=20u l=8u ng=40 as=3.57p ad=3.4p ps=35.28u pd=33.6u
xdac_dec ib_dac vdd cap_cmim w=10u l=10u
xcmp ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

* vcm drives two pmos gates of the tia's common-mode amplifiers
xvcm_oc vdd vcm vdd vdd sg13_lv_pmos w=16u l=2u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
xvcm_ic vdd vcm vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* port currents of bias, by pin: 4 ib_gm to 8 ib_cmp
.probe i(xbias,4) i(xbias,5) i(xbias,6) i(xbias,7) i(xbias,8)

.control
set num_threads=1
save v(vcm)
tran 0.5n 400n
meas tran gm_a avg i(xbias:ib_gm) from=350n to=400n
meas tran lo_a avg i(xbias:ib_lo) from=350n to=400n
meas tran tia_a avg i(xbias:ib_tia) from=350n to=400n
meas tran dac_a avg i(xbias:ib_dac) from=350n to=400n
meas tran cmp_a avg i(xbias:ib_cmp) from=350n to=400n
meas tran vcm_avg avg v(vcm) from=350n to=400n
let ib_gm = 1e6*gm_a
let ib_lo = 1e6*lo_a
let ib_tia = 1e6*tia_a
let ib_dac = 1e6*dac_a
let ib_cmp = 1e6*cmp_a
echo "ib_gm_ua = $&ib_gm"
echo "ib_lo_ua = $&ib_lo"
echo "ib_tia_ua = $&ib_tia"
echo "ib_dac_ua = $&ib_dac"
echo "ib_cmp_ua = $&ib_cmp"
echo "vcm_v = $&vcm_avg"
.endc
.end
