gm bias: current and transconductance of one gm side with the lo held

vdd vdd 0 {vdd}
vsupply vdd vdd_core 0
xmix vdd_core 0 rf_p rf_n lo_p lo_n ib_gm sum_p sum_n mixer_core

* rf from 100 ohm differential, ac only
rrf_p rf_p rf_src_p 50
rrf_n rf_n rf_src_n 50
vrf_p rf_src_p 0 dc 0 ac 0.5
vrf_n rf_src_n 0 dc 0 ac 0.5 180

* lo held with gate_n high, as the lo_buffer outputs would
rlo_p lo_p lo_src_p 50
rlo_n lo_n lo_src_n 50
vlo_p lo_src_p 0 {vdd}
vlo_n lo_src_n 0 0

* bias cell from a 10 uA reference
xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
iref ibias 0 10u
rref ibias 0 1meg
vlo_bias vdd ib_lo 0
vtia_bias vdd ib_tia 0
vdac_bias vdd ib_dac 0
vcmp_bias vdd ib_cmp 0

* tia stand-in until the tia netlists: input shunt and rf to vcm
xshunt_p sum_p 0 cap_cmim w=80e-6 l=80e-6 m=1
xshunt_n sum_n 0 cap_cmim w=80e-6 l=80e-6 m=1
xrf_p sum_p vcm_src 0 rsil w=1e-6 l=20e-6 m=1 b=0
xrf_n sum_n vcm_src 0 rsil w=1e-6 l=20e-6 m=1 b=0
vvcm vcm_src 0 0.3

.control
op
let gm_side_current = 1000*@n.xmix.xgm_p.xmn.nsg13_lv_nmos[ids]
echo "gm_current_ma = $&gm_side_current"

* the blocking unit's 55 mohm series resistor is the ammeter, and both units carry the same current
save v(rf_p) v(xmix.gm_out_p) v(xmix.xcb_p1.1) v(xmix.xcb_p2.1)
ac lin 3 2.43e9 2.458e9
let gm_side = 1000*mag((2*v(xmix.gm_out_p)-v(xmix.xcb_p1.1)-v(xmix.xcb_p2.1))/0.055/v(rf_p))
meas ac gm_ms find gm_side at=2.444e9
echo "gm_ms = $&gm_ms"
.endc
.end
