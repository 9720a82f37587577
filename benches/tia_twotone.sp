tumbler-quad tia two-tone intermodulation at 3.9 and 4.1 MHz
* 330 ohm a side is what the running quad shows the tia at the if, so the loop gain is the channel's own
* each tone is sized at tt for 0.1 V peak differential output

.param atone=10.6m

vsup vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg
xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xtia vdd 0 sum_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia

vtp1 tp1 0 sin(0 {atone} 3.9meg 0 0 0)
vtp2 tp2 tp1 sin(0 {atone} 4.1meg 0 0 0)
vtn1 tn1 0 sin(0 {atone} 3.9meg 0 0 180)
vtn2 tn2 tn1 sin(0 {atone} 4.1meg 0 0 180)
rsp tp2 cp 330
rsn tn2 cn 330
ccp cp sum_p 1u
ccn cn sum_n 1u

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

.control
save v(if_p) v(if_n)
tran 1n 11.05u 0 1n
set wr_vecnames
set wr_singlescale
wrdata tia_twotone.txt v(if_p) v(if_n)
.endc
.end
