tumbler-quad if difference at one trim code with the lo running, half low, for the trim dac's step
* the bench script fills in the supply, the project's root, the rail of each code bit, the run's length and its output file

.include @ROOT@/spice/tumbler_quad.spice

vsup vdd 0 @VDD@
iref ibias 0 10u
rref ibias 0 1meg

vlop lo_p_src 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_src 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* rf idle behind 50 ohm a side
rrfp rf_p 0 50
rrfn rf_n 0 50

* the code held from the start, each bit on vdd or ground through 100 ohm as by the logic's drivers; half low
vhigh code_high 0 @VDD@
rt4 @BIT4@ trim4 100
rt3 @BIT3@ trim3 100
rt2 @BIT2@ trim2 100
rt1 @BIT1@ trim1 100
rt0 @BIT0@ trim0 100
rhalf half 0 100

* the comparator's clock runs at 20 mhz as in the search, behind 50 ohm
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
save v(if_p) v(if_n)
* trtol 14 with a 20 ps cap keeps the lo edges resolved under trapezoidal integration
option trtol=14
tran 5p @STOP@ 0 20p
set wr_vecnames
set wr_singlescale
wrdata @OUTPUT@ v(if_p) v(if_n)
.endc
.end
