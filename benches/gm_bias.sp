gm bias: current and transconductance of one gm side with the lo held

vdd vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg

* rf from 100 ohm differential, ac only
rrf_p rf_p rf_src_p 50
rrf_n rf_n rf_src_n 50
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180

* lo driver inputs held, as the lo_buffer outputs would be between edges
rlo_p lob_p lo_src_p 50
rlo_n lob_n lo_src_n 50
vlo_p lo_src_p 0 {vdd}
vlo_n lo_src_n 0 0

* code 16, half low, clock parked low
vhigh code_high 0 {vdd}
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100
rclk clk 0 50

xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xmix vdd 0 rf_p rf_n lob_p lob_n ib_gm sum_p sum_n mixer_core
xtia vdd 0 sum_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_dac sum_p sum_n trim_dac
xcmp vdd 0 if_p if_n clk ib_cmp cmp comparator
rlo_bias vdd ib_lo 20k
cloadp if_p 0 1p
cloadn if_n 0 1p
ccmp cmp 0 10f

* port currents of the core, by pin: 1 vdd, 7 ib_gm, 8 sum_p
.probe i(xmix,1) i(xmix,7) i(xmix,8)

.control
op
* both gm sides draw from vdd, and the bias diode returns its share through ib_gm
let gm_side_current = 1000*(i(xmix:vdd) + i(xmix:ib_gm))/2
echo "gm_current_ma = $&gm_side_current"

* with lo_p high the rf_p side reaches sum_p through one switch
ac lin 3 2.43e9 2.458e9
let gm_side = 1000*mag(i(xmix:sum_p)/v(rf_p))
meas ac gm_ms find gm_side at=2.444e9
echo "gm_ms = $&gm_ms"
.endc
.end
