comparator input offset and hysteresis from a slow differential ramp

vdd vdd 0 {vdd}

* 10 uA reference sunk from ib_cmp
iref ib_cmp 0 10u
rref ib_cmp 0 1meg

* inputs at 0.5 V common mode, -5 mV to +5 mV and back, 0.2 mV a decision
vcm cm 0 0.5
vup inp_s cm pwl(0 -2.5m 0.4u -2.5m 2.9u 2.5m 5.4u -2.5m)
vdown inn_s cm pwl(0 2.5m 0.4u 2.5m 2.9u -2.5m 5.4u 2.5m)
rinp inp_s inp 1k
rinn inn_s inn 1k

* 20 MHz clock behind 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk_s clk 50

xcmp vdd 0 inp inn clk ib_cmp out comparator
cout out 0 10f

.control
save v(inp) v(inn) v(clk) v(out)
tran 100p 5.4u
set wr_vecnames
set wr_singlescale
wrdata cmp_offset.txt v(inp) v(inn) v(clk) v(out)
.endc

.end
