lo gates: switch gate swing and duty cycle from a 0.3 V peak lo
.include ../spice/tumbler_quad.spice

vdd vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg

* lo at 2.44 GHz, 0.3 V peak a side from 50 ohm a side
rlo_p lo_p lo_src_p 50
rlo_n lo_n lo_src_n 50
vlo_p lo_src_p 0 sin(0 0.3 2.44e9 0 0 0)
vlo_n lo_src_n 0 sin(0 0.3 2.44e9 0 0 180)

* rf idle behind 100 ohm differential
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* code 16, half low, clock parked low
vhigh code_high 0 {vdd}
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100
rclk clk 0 50

xq vdd 0 rf_p rf_n lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 half clk cmp im2_sign im2_mag2 im2_mag1 im2_mag0 tumbler_quad
* im2 trim code held at zero by the soc
rim2s im2_sign 0 1k
rim22 im2_mag2 0 1k
rim21 im2_mag1 0 1k
rim20 im2_mag0 0 1k
cloadp if_p 0 1p
cloadn if_n 0 1p
ccmp cmp 0 10f

.control
save v(vdd) v(xq.xmix.gate_p) v(xq.xmix.gate_n)
tran 2p 9.5n 0 2p
set wr_vecnames
set wr_singlescale
wrdata lo_gates.txt v(vdd) v(xq.xmix.gate_p) v(xq.xmix.gate_n)
.endc
.end
