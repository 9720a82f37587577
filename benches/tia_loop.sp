tumbler-quad tia loop gains by double injection: differential, output common mode, input common mode
* the loop is rebuilt from the halves of the tia cell, tia_amp and tia_net, joined through 0 V breaks in
* if_p, if_n, ocs and sink; each break has v(a) - v(b) as its injected voltage and a current source into its a side
* a whole tia beside it takes the same test current, so the post script can show that the rebuild is the cell

.subckt next_stage vdd sum_p sum_n if_p if_n ib_gm ib_dac ib_cmp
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
.ends

vsup vdd 0 {vdd}

* rebuilt loop
iref ibias 0 10u
rref ibias 0 1meg
xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xamp vdd 0 sum_p sum_n out_p out_n ib_tia vcm ocs_b sink_a 0 0 0 0 tia_amp
xnet 0 sum_p sum_n if_p if_n ocs_a sink_b vdd tia_net
xload vdd sum_p sum_n if_p if_n ib_gm ib_dac ib_cmp next_stage

vbdp out_p if_p dc 0 ac 0
vbdn out_n if_n dc 0 ac 0
ibdp 0 out_p dc 0 ac 0
ibdn 0 out_n dc 0 ac 0
vbo ocs_a ocs_b dc 0 ac 0
ibo 0 ocs_a dc 0 ac 0
vbi sink_a sink_b dc 0 ac 0
ibi 0 sink_a dc 0 ac 0
itp 0 sum_p dc 0 ac 0
itn 0 sum_n dc 0 ac 0

* whole cell
iref_c ibias_c 0 10u
rref_c ibias_c 0 1meg
xbias_c vdd 0 ibias_c ib_gm_c ib_lo_c ib_tia_c ib_dac_c ib_cmp_c vcm_c bias
xtia vdd 0 sum_p_c sum_n_c if_p_c if_n_c ib_tia_c vcm_c 0 0 0 0 tia
xload_c vdd sum_p_c sum_n_c if_p_c if_n_c ib_gm_c ib_dac_c ib_cmp_c next_stage
itp_c 0 sum_p_c dc 0 ac 0
itn_c 0 sum_n_c dc 0 ac 0

.control
save v(out_p) v(out_n) v(if_p) v(if_n) i(vbdp) i(vbdn) v(ocs_a) v(ocs_b) i(vbo) v(sink_a) v(sink_b) i(vbi) v(if_p_c) v(if_n_c)
set wr_vecnames
set wr_singlescale

alter @vbdp[acmag] = 1
alter @vbdn[acmag] = 1
alter @vbdn[acphase] = 180
ac dec 40 10k 10g
wrdata tia_loop_dm_v.txt v(out_p) v(out_n) v(if_p) v(if_n) i(vbdp) i(vbdn)
alter @vbdp[acmag] = 0
alter @vbdn[acmag] = 0
alter @ibdp[acmag] = 1
alter @ibdn[acmag] = 1
alter @ibdn[acphase] = 180
ac dec 40 10k 10g
wrdata tia_loop_dm_i.txt v(out_p) v(out_n) v(if_p) v(if_n) i(vbdp) i(vbdn)
alter @ibdp[acmag] = 0
alter @ibdn[acmag] = 0

alter @vbo[acmag] = 1
ac dec 40 10k 10g
wrdata tia_loop_out_v.txt v(ocs_a) v(ocs_b) i(vbo)
alter @vbo[acmag] = 0
alter @ibo[acmag] = 1
ac dec 40 10k 10g
wrdata tia_loop_out_i.txt v(ocs_a) v(ocs_b) i(vbo)
alter @ibo[acmag] = 0

alter @vbi[acmag] = 1
ac dec 40 10k 10g
wrdata tia_loop_in_v.txt v(sink_a) v(sink_b) i(vbi)
alter @vbi[acmag] = 0
alter @ibi[acmag] = 1
ac dec 40 10k 10g
wrdata tia_loop_in_i.txt v(sink_a) v(sink_b) i(vbi)
alter @ibi[acmag] = 0

alter @itp[acmag] = 1
alter @itn[acmag] = 1
alter @itn[acphase] = 180
alter @itp_c[acmag] = 1
alter @itn_c[acmag] = 1
alter @itn_c[acphase] = 180
ac dec 40 10k 10g
wrdata tia_loop_cell.txt v(if_p) v(if_n) v(if_p_c) v(if_n_c)
.endc
.end
