tumbler-quad tia start from outputs and summing nodes at vdd
* .ic holds the four nodes at vdd for the operating point, and the transient releases them

vsup vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg
xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xtia vdd 0 sum_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia

* mixer core with the lo held static, so one switch pair is on; rf idle behind 50 ohm a side
xmix vdd 0 rf_p rf_n lo_p lo_n ib_gm sum_p sum_n mixer_core
rrfp rf_p 0 50
rrfn rf_n 0 50
vlo lo_high 0 {vdd}
rlop lo_high lo_p 50
rlon lo_n 0 50

* trim dac at mid code
vcode code_high 0 {vdd}
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_dac sum_p sum_n trim_dac

* comparator with its clock held low, and the pads
rclk clk 0 50
xcmp vdd 0 if_p if_n clk ib_cmp cmp comparator
ccmp cmp 0 10f
cloadp if_p 0 1p
cloadn if_n 0 1p

.ic v(if_p)={vdd} v(if_n)={vdd} v(sum_p)={vdd} v(sum_n)={vdd}

.control
save v(if_p) v(if_n) v(sum_p) v(sum_n) v(vcm) v(vdd)
tran 0.5n 1.1u 0 2n
set wr_vecnames
set wr_singlescale
wrdata tia_start.txt v(if_p) v(if_n) v(sum_p) v(sum_n) v(vcm) v(vdd)
.endc
.end
