tumbler-quad channel from a cold supply, power-up search, then conversion at 2.444 GHz
.include ../spice/tumbler_quad.spice
.include ../spice/trim_search.spice

.param trst=512.5n trf=1440n
.param arf=5m

* supply and reference come up together
vsup vdd_pin 0 pwl(0 0 100n {vdd})
rsup vdd_pin vdd 50m
iref ibias 0 pwl(0 0 100n 10u)
rref ibias 0 1meg

* lo 0.3 V peak a side from 50 ohm, running from the start
vlop lo_p_src 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_src 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* rf idle through the search, then one tone from a 100 ohm differential source
vrfp rf_p_src 0 sin(0 {arf/2} 2.444g {trf} 0 0)
vrfn rf_n_src 0 sin(0 {arf/2} 2.444g {trf} 0 180)
rrfp rf_p_src rf_p 50
rrfn rf_n_src rf_n 50

* 20 MHz clock once the supply is up, rst_n released between edges
vclk clk_src 0 pulse(0 {vdd} 200n 100p 100p 24.9n 50n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {trst-50p} 0 {trst+50p} {vdd})

xq vdd 0 rf_p rf_n lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 done clk cmp im2_sign im2_mag2 im2_mag1 im2_mag0 tumbler_quad
* im2 trim code held at zero by the soc
rim2s im2_sign 0 1k
rim22 im2_mag2 0 1k
rim21 im2_mag1 0 1k
rim20 im2_mag0 0 1k
xsearch vdd 0 clk rst_n cmp done trim4 trim3 trim2 trim1 trim0 trim_search

* next stage
cloadp if_p 0 1p
cloadn if_n 0 1p

.control
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(rf_p_src) v(rf_n_src) v(done) v(rst_n) v(vdd) i(vsup) v(xq.vcm)
* the cosimulated logic would drop trtol to 1 for the whole circuit, so xtrtol sets it;
* trtol 14 with a 20 ps cap keeps the lo edges resolved under trapezoidal integration
set xtrtol=14
tran 5p 1800n 0 20p
set wr_vecnames
set wr_singlescale
wrdata channel.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(rf_p_src) v(rf_n_src) v(done) v(rst_n) v(vdd) i(vsup) v(xq.vcm)
.endc
.end
