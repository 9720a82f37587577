model parameters of the gm sides, blocking capacitors and switches, with the quad held and the tia as its load
* lo_buffer outputs held with lob_p high, so quad_p reaches sum_n and quad_n reaches sum_p
* the bench script fills in the supply and the tone amplitude

vsup vdd 0 @VDD@
iref ibias 0 10u
rref ibias 0 1meg

* two tones at 2.44 and 2.46 GHz from 50 ohm a side, and an ac drive for the small-signal gm
vrfp1 rf_p_tone 0 dc 0 ac 0.5 sin(0 @TONE@ 2.44g 0 0 0)
vrfp2 rf_p_src rf_p_tone sin(0 @TONE@ 2.46g 0 0 0)
vrfn1 rf_n_tone 0 dc 0 ac 0.5 180 sin(0 @TONE@ 2.44g 0 0 180)
vrfn2 rf_n_src rf_n_tone sin(0 @TONE@ 2.46g 0 0 180)
rrfp rf_p_src rf_p 50
rrfn rf_n_src rf_n 50

* ac test current into sum_n, off until the impedance run
itest 0 sum_n dc 0 ac 0

rlop lob_p lo_src_p 50
rlon lob_n lo_src_n 50
vlop lo_src_p 0 @VDD@
vlon lo_src_n 0 0

* code 16, half low, clock parked low
vhigh code_high 0 @VDD@
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100
rclk clk 0 50

xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xmix vdd 0 rf_p rf_n lob_p lob_n ib_gm sum_p sum_n mixer_core
xtia vdd 0 sum_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_dac sum_p sum_n trim_dac
xcmp vdd 0 if_p if_n clk ib_cmp cmp comparator
rlo_bias vdd ib_lo 20k
cloadp if_p 0 1p
cloadn if_n 0 1p
ccmp cmp 0 10f

* port currents of the core, by pin: 8 sum_p, 9 sum_n
.probe i(xmix,8) i(xmix,9)

.control
set num_threads=1
save v(rf_p) v(rf_n) v(sum_n) v(xmix.quad_p) v(xmix.gm_out_p) i(xmix:sum_p) i(xmix:sum_n)
op

* small-signal current of each side into its on switch, and the p side's nodes
ac lin 1 2.444e9 2.444e9
let gm_p = i(xmix:sum_n)/v(rf_p)
let gm_n = i(xmix:sum_p)/v(rf_n)
let driven_sum = v(sum_n)
let driven_quad = v(xmix.quad_p)
let driven_output = v(xmix.gm_out_p)
let gm_p_re = real(gm_p)
let gm_p_im = imag(gm_p)
let gm_n_re = real(gm_n)
let gm_n_im = imag(gm_n)
let driven_sum_re = real(driven_sum)
let driven_sum_im = imag(driven_sum)
let driven_quad_re = real(driven_quad)
let driven_quad_im = imag(driven_quad)
let driven_output_re = real(driven_output)
let driven_output_im = imag(driven_output)
echo "gm_p_re = $&gm_p_re"
echo "gm_p_im = $&gm_p_im"
echo "gm_n_re = $&gm_n_re"
echo "gm_n_im = $&gm_n_im"
echo "driven_sum_re = $&driven_sum_re"
echo "driven_sum_im = $&driven_sum_im"
echo "driven_quad_re = $&driven_quad_re"
echo "driven_quad_im = $&driven_quad_im"
echo "driven_output_re = $&driven_output_re"
echo "driven_output_im = $&driven_output_im"

* the same nodes with a test current into sum_n and the rf sources quiet
alter vrfp1 acmag=0
alter vrfn1 acmag=0
alter itest acmag=1m
ac lin 1 2.444e9 2.444e9
let injected = i(xmix:sum_n)
let injected_sum = v(sum_n)
let injected_quad = v(xmix.quad_p)
let injected_output = v(xmix.gm_out_p)
let injected_re = real(injected)
let injected_im = imag(injected)
let injected_sum_re = real(injected_sum)
let injected_sum_im = imag(injected_sum)
let injected_quad_re = real(injected_quad)
let injected_quad_im = imag(injected_quad)
let injected_output_re = real(injected_output)
let injected_output_im = imag(injected_output)
echo "injected_re = $&injected_re"
echo "injected_im = $&injected_im"
echo "injected_sum_re = $&injected_sum_re"
echo "injected_sum_im = $&injected_sum_im"
echo "injected_quad_re = $&injected_quad_re"
echo "injected_quad_im = $&injected_quad_im"
echo "injected_output_re = $&injected_output_re"
echo "injected_output_im = $&injected_output_im"

* two tones, 20 ns to settle and one 50 ns period of their 20 MHz spacing
option trtol=14
tran 5p 70n 0 10p
set wr_vecnames
set wr_singlescale
wrdata gm.txt v(rf_p) v(rf_n) i(xmix:sum_p) i(xmix:sum_n)
.endc
.end
