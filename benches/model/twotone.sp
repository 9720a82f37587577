tumbler-quad two tones and a weak wanted signal against a 2.44 GHz lo, mid code
* the bench script fills in the supply, the project's root, the tones, the run's length and its output file
* xq is instantiated as in trim.sp, and nothing ahead of it draws mismatch, so each seed gives trim's sample

.include @ROOT@/spice/tumbler_quad.spice

vsup vdd 0 @VDD@
iref ibias 0 10u
rref ibias 0 1meg

vlop lo_p_src 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_src 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* two tones and a weak wanted signal, from 50 ohm a side
vrfp1 rf_p_tone1 0 sin(0 @TONE@ @TONE1_HZ@ 0 0 0)
vrfp2 rf_p_tone2 rf_p_tone1 sin(0 @TONE@ @TONE2_HZ@ 0 0 0)
vrfp3 rf_p_src rf_p_tone2 sin(0 @WANTED@ @WANTED_HZ@ 0 0 0)
vrfn1 rf_n_tone1 0 sin(0 @TONE@ @TONE1_HZ@ 0 0 180)
vrfn2 rf_n_tone2 rf_n_tone1 sin(0 @TONE@ @TONE2_HZ@ 0 0 180)
vrfn3 rf_n_src rf_n_tone2 sin(0 @WANTED@ @WANTED_HZ@ 0 0 180)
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

* clock parked low, so no comparator kick lands on the if
rclk clk 0 50

xq vdd 0 rf_p rf_n lo_p lo_n if_p if_n ibias trim4 trim3 trim2 trim1 trim0 half clk cmp im2_sign im2_mag2 im2_mag1 im2_mag0 tumbler_quad
* im2 trim code held by the soc, each bit on vdd or ground through 1k
vim2 im2_high 0 @VDD@
rim2s im2_sign @CODE_SIGN@ 1k
rim22 im2_mag2 @CODE_FOUR@ 1k
rim21 im2_mag1 @CODE_TWO@ 1k
rim20 im2_mag0 @CODE_ONE@ 1k
cloadp if_p 0 1p
cloadn if_n 0 1p
ccmp cmp 0 10f

.control
set num_threads=1
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(xq.xmix.gate_p) v(xq.xmix.gate_n)
* every step is the 20 ps cap: trtol 40 keeps the truncation-error control from shortening steps at the lo edges,
* as it did at ff_hot with trtol 14 (18 % of steps), where the uneven steps left a broadband floor 87 dB under one
* tone at the if bins of its products; with even steps the floor is 107 dB down, as with a 10 ps cap
option trtol=40
tran 5p @STOP@ 0 20p
set wr_vecnames
set wr_singlescale
wrdata @OUTPUT@ v(if_p) v(if_n) v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(xq.xmix.gate_p) v(xq.xmix.gate_n)
.endc
.end
