tumbler-quad power-up offset search with the lo running and rf idle
* the bench script fills in the project's root and the im2 trim code that the soc writes before rst_n,
* and copies trim_search.spice into the run folder with its cosimulation library's path
.include @ROOT@/spice/tumbler_quad.spice
.include trim_search.spice

.param trst=162.5n

vsup vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg

vlop lo_p_src 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_src 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* rf source idle, 100 ohm differential
rrfp rf_p 0 50
rrfn rf_n 0 50

vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {trst-50p} 0 {trst+50p} {vdd})

xq vdd 0 rf_p rf_n lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 done clk cmp im2_sign im2_mag2 im2_mag1 im2_mag0 tumbler_quad
* im2 trim code held by the soc, each bit on vdd or ground through 1k
vim2 im2_high 0 {vdd}
rim2s im2_sign @CODE_SIGN@ 1k
rim22 im2_mag2 @CODE_FOUR@ 1k
rim21 im2_mag1 @CODE_TWO@ 1k
rim20 im2_mag0 @CODE_ONE@ 1k
xsearch vdd 0 clk rst_n cmp done trim4 trim3 trim2 trim1 trim0 trim_search
cloadp if_p 0 1p
cloadn if_n 0 1p

.control
save v(if_p) v(if_n) v(done) v(rst_n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
* the cosimulated logic would drop trtol to 1 for the whole circuit, so xtrtol sets it;
* trtol 14 with a 20 ps cap keeps the lo edges resolved under trapezoidal integration
set xtrtol=14
tran 5p 1090n 0 20p
set wr_vecnames
set wr_singlescale
wrdata trim.txt v(if_p) v(if_n) v(done) v(rst_n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
