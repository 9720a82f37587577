model parameters of the tia, fed through the resistance that the running quad presents
* the bench script fills in the supply, the code levels, the quad resistance and the tone amplitude

vsup vdd 0 @VDD@
iref ibias 0 10u
rref ibias 0 1meg
xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xtia vdd 0 sum_p sum_n if_p if_n ib_tia vcm 0 0 0 0 tia

* tones at 3.0 and 3.5 MHz, ac coupled so the summing nodes keep their common mode
vtp1 tp1 0 dc 0 ac 0.5 sin(0 @TONE@ 3.0meg 0 0 0)
vtp2 tp2 tp1 sin(0 @TONE@ 3.5meg 0 0 0)
vtn1 tn1 0 dc 0 ac 0.5 180 sin(0 @TONE@ 3.0meg 0 0 180)
vtn2 tn2 tn1 sin(0 @TONE@ 3.5meg 0 0 180)
rsp tp2 cp 330
rsn tn2 cn 330
ccp cp sum_p 1u
ccn cn sum_n 1u

* trim dac, each bit from its own source so the code can be changed between the operating point and the runs at mid code
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
rt4 t4 trim4 100
rt3 t3 trim3 100
rt2 t2 trim2 100
rt1 t1 trim1 100
rt0 t0 trim0 100
rhalf half 0 100
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_dac sum_p sum_n trim_dac

* comparator with its clock held low, and the pads
rclk clk 0 50
xcmp vdd 0 if_p if_n clk ib_cmp cmp comparator
ccmp cmp 0 10f
cloadp if_p 0 1p
cloadn if_n 0 1p

* the gm and lo buffer mirrors get a load in place of their diodes
rload_gm vdd ib_gm 20k
rload_lo vdd ib_lo 20k

.control
set num_threads=1
save v(if_p) v(if_n) v(tp2) v(tn2)

* output common mode at code 0, half low
op
let common_mode = (v(if_p) + v(if_n))/2
echo "output_common_mode = $&common_mode"

* transimpedance at mid code from the current of each source, which has the running quad's resistance
alter vt4 dc=@VDD@
alter rsp @QUAD_OHM@
alter rsn @QUAD_OHM@
ac lin 1 100k 100k
let transimpedance = @QUAD_OHM@*(v(if_p) - v(if_n))/(v(tp2) - v(tn2))
let low_re = real(transimpedance)
let low_im = imag(transimpedance)
echo "transimpedance_low_re = $&low_re"
echo "transimpedance_low_im = $&low_im"
ac lin 1 4meg 4meg
let transimpedance = @QUAD_OHM@*(v(if_p) - v(if_n))/(v(tp2) - v(tn2))
let if_re = real(transimpedance)
let if_im = imag(transimpedance)
echo "transimpedance_if_re = $&if_re"
echo "transimpedance_if_im = $&if_im"

* two tones through 330 ohm, where the tia row and its third-order term are taken
* 1 us to settle and one 2 us period of their 0.5 MHz spacing
alter rsp 330
alter rsn 330
tran 1n 3u 0 1n
set wr_vecnames
set wr_singlescale
wrdata tia.txt v(if_p) v(if_n)
.endc
.end
