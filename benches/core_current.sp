mixer_core alone: current of one gm side from a 10 uA reference, lo held, summing nodes held

vdd vdd 0 {vdd}

* bias reference sunk from ib_gm through its own source impedance
iref ib_src 0 10u
rref ib_src 0 1meg
rib ib_gm ib_src 1k

* rf inputs terminated, lo inputs held at the rails, summing nodes held at 0.3 v
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_hi lo_hi 0 {vdd}
rlo_p lo_p lo_hi 50
rlo_n lo_n 0 50
vsum vsum 0 0.3
rsum_p sum_p vsum 100
rsum_n sum_n vsum 100

xmix vdd 0 rf_p rf_n lo_p lo_n ib_gm sum_p sum_n mixer_core

.control
set num_threads=1
save i(vdd) v(ib_gm) v(ib_src)
tran 0.1n 60n
meas tran supply_a avg i(vdd) from=40n to=60n
let ref_drop = v(ib_gm) - v(ib_src)
meas tran ref_v avg ref_drop from=40n to=60n
let gm_side = 1000*(-supply_a - ref_v/1k)/2
echo "gm_current_ma = $&gm_side"
.endc
.end
