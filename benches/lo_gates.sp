lo gates: switch gate swing and duty cycle from a 0.3 V peak lo

vdd vdd 0 {vdd}
xbuf vdd 0 lo_p lo_n ib_lo lob_p lob_n lo_buffer
xmix vdd 0 rf_p rf_n lob_p lob_n ib_gm sum_p sum_n mixer_core

* lo at 2.44 GHz, 0.3 V peak a side from 50 ohm a side
rlo_p lo_p lo_src_p 50
rlo_n lo_n lo_src_n 50
vlo_p lo_src_p 0 sin(0 0.3 2.44e9 0 0 0)
vlo_n lo_src_n 0 sin(0 0.3 2.44e9 0 0 180)

* rf idle behind 100 ohm differential
rrf_p rf_p 0 50
rrf_n rf_n 0 50

* bias cell from a 10 uA reference
xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
iref ibias 0 10u
rref ibias 0 1meg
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
save v(vdd) v(xmix.gate_p) v(xmix.gate_n)
tran 2p 9.5n 0 2p
set wr_vecnames
set wr_singlescale
wrdata lo_gates.txt v(vdd) v(xmix.gate_p) v(xmix.gate_n)
.endc
.end
