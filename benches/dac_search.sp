trim search with the bias, TIA, trim DAC, comparator and cosimulated logic, 5 mV planted at the comparator input

.include $ROOT/spice/trim_search.spice

vdd vdd 0 {vdd}

* 10 uA reference sunk by the SoC
iref ibias 0 10u
rref ibias 0 1meg

* the gm and LO buffer diodes are absent, so their mirror outputs get a load
rload_gm vdd ib_gm 20k
rload_lo vdd ib_lo 20k

xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xtia vdd 0 sum_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 done ib_dac sum_p sum_n trim_dac

* IF load and the planted offset
cif_p if_p 0 1p
cif_n if_n 0 1p
vplant_p cmp_p if_p 5m
vplant_n cmp_n if_n 0
xcmp vdd 0 cmp_p cmp_n clk ib_cmp cmp comparator

* 20 MHz clock and reset release behind 50 Ohm
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p 24.9n 50n)
rclk clk_s clk 50
vrst rst_s 0 pulse(0 {vdd} 512.5n 100p 100p 10u 20u)
rrst rst_s rst_n 50

xsearch vdd 0 clk rst_n cmp done trim4 trim3 trim2 trim1 trim0 trim_search

.control
save v(clk) v(rst_n) v(cmp_p) v(cmp_n) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 100p 1.6u
set wr_vecnames
set wr_singlescale
wrdata dac_search.txt v(clk) v(rst_n) v(cmp_p) v(cmp_n) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
