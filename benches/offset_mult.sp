tumbler-quad multiplier from a tia input offset to the if output, lo running
* the 1 mV step in series with one tia input is the stimulus of this bench, not part of the channel

vsup vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg

vlop lo_p_src 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_src 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50
rrfp rf_p 0 50
rrfn rf_n 0 50

vhigh code_high 0 {vdd}
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100

vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk_src clk 50

xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xlo vdd 0 lo_p lo_n ib_lo lob_p lob_n lo_buffer
xmix vdd 0 rf_p rf_n lob_p lob_n ib_gm sum_p sum_n mixer_core
vstep tia_p sum_p pwl(0 0 200n 0 201n 1m)
xtia vdd 0 tia_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_dac sum_p sum_n trim_dac
xcmp vdd 0 if_p if_n clk ib_cmp cmp comparator
cloadp if_p 0 1p
cloadn if_n 0 1p
ccmp cmp 0 10f

.control
save v(if_p) v(if_n) v(tia_p) v(sum_p)
* trtol 14 with a 20 ps cap keeps the lo edges resolved under trapezoidal integration
option trtol=14
tran 5p 410n 0 20p
set wr_vecnames
set wr_singlescale
wrdata offset_mult.txt v(if_p) v(if_n) v(tia_p) v(sum_p)
.endc
.end
