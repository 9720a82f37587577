tumbler-quad conversion gain at mid code for the model's agreement, 2.444 GHz rf against a 2.44 GHz lo
* the bench script fills in the supply and the project's root

.include @ROOT@/spice/tumbler_quad.spice

vsup vdd 0 @VDD@
iref ibias 0 10u
rref ibias 0 1meg

vlop lo_p_src 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_src 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

vrfp rf_p_src 0 sin(0 2.5m 2.444g 0 0 0)
vrfn rf_n_src 0 sin(0 2.5m 2.444g 0 0 180)
rrfp rf_p_src rf_p 50
rrfn rf_n_src rf_n 50

* code 16, half low, held by the logic's drivers
vhigh code_high 0 @VDD@
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100

vclk clk_src 0 pulse(0 @VDD@ 10n 100p 100p 24.9n 50n)
rclk clk_src clk 50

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
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(xq.xmix.gate_p) v(xq.xmix.gate_n)
* trtol 14 with a 20 ps cap keeps the lo edges resolved under trapezoidal integration
option trtol=14
* 80 ns to settle and one if period
tran 5p 330n 0 20p
set wr_vecnames
set wr_singlescale
wrdata cg.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(xq.xmix.gate_p) v(xq.xmix.gate_n)
.endc
.end
