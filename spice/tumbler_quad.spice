* tumbler_quad: channel top level above the xschem leaf cells

.subckt tumbler_quad vdd vss rf_p rf_n lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 half clk cmp
+ im2_sign im2_mag2 im2_mag1 im2_mag0

* references and bias lines
xbias vdd vss ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias

* lo chain and drawn core
xlo vdd vss lo_p lo_n ib_lo lob_p lob_n lo_buffer
xmix vdd vss rf_p rf_n lob_p lob_n ib_gm sum_p sum_n mixer_core

* if path
xtia vdd vss sum_p sum_n if_p if_n ib_tia vcm im2_sign im2_mag2 im2_mag1 im2_mag0 tia
xdac vdd vss trim4 trim3 trim2 trim1 trim0 half ib_dac sum_p sum_n trim_dac
xcmp vdd vss if_p if_n clk ib_cmp cmp comparator

* wires between the cells
* the core's own capacitance comes from its extraction, so only the routes outside it are estimated here
* the summing nodes run about 100 um from the quad past the dac to the tia, the if pair about 40 um to the comparator
xwrp rf_p vss cparasitic c=20f
xwrn rf_n vss cparasitic c=20f
xwlp lob_p vss cparasitic c=15f
xwln lob_n vss cparasitic c=15f
xwsp sum_p vss cparasitic c=15f
xwsn sum_n vss cparasitic c=15f
xwip if_p vss cparasitic c=8f
xwin if_n vss cparasitic c=8f

.ends tumbler_quad
