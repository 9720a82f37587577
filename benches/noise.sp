tumbler-quad double-sideband noise estimate with the switches held in each state
* .noise cannot see a clocked quad, so each switch state is taken as a linear circuit and the folding term is added by hand

vsup vdd 0 {vdd}
iref ibias 0 10u
rref ibias 0 1meg

* floating differential rf source, 100 ohm
vrf rf_p_src rf_n_src dc 0 ac 1
rrfp rf_p_src rf_p 50
rrfn rf_n_src rf_n 50
rrfc rf_n_src 0 10meg

* lo driver inputs held, one state per run
vlop lo_p_hold 0 {vdd}
vlon lo_n_hold 0 0
rlop lo_p_hold lob_p 50
rlon lo_n_hold lob_n 50

* code 16, half low, clock parked low
vhigh code_high 0 {vdd}
rt4 code_high trim4 100
rt3 trim3 0 100
rt2 trim2 0 100
rt1 trim1 0 100
rt0 trim0 0 100
rhalf half 0 100
rclk clk 0 50

xbias vdd 0 ibias ib_gm ib_lo ib_tia ib_dac ib_cmp vcm bias
xmix vdd 0 rf_p rf_n lob_p lob_n ib_gm sum_p sum_n mixer_core
vsensep sum_p sum_pt 0
vsensen sum_n sum_nt 0
xtia vdd 0 sum_pt sum_nt if_p if_n ib_tia vcm 0 0 0 0 tia
xdac vdd 0 trim4 trim3 trim2 trim1 trim0 half ib_dac sum_pt sum_nt trim_dac
xcmp vdd 0 if_p if_n clk ib_cmp cmp comparator
cloadp if_p 0 1p
cloadn if_n 0 1p
ccmp cmp 0 10f

* probes: the quad's differential output current as a voltage, and a test current for the transimpedance
hsensep isense_p 0 vsensep 1
hsensen isense_n 0 vsensen 1
itest sum_pt sum_nt dc 0 ac 0

* the running quad shows the tia about 330 ohm a side, which sets the gain of the tia's own noise; held switches
* show it the blocking capacitors instead, so the if runs add that resistance, noiseless because its noise is
* the rf side's, taken in the first run
rquad sum_pt sum_nt 1e12 noisy=0

.control
set wr_vecnames
set wr_singlescale
let high = @vlop[dc]
foreach state 1 2
  if $state = 2
    alter vlop dc = 0
    alter vlon dc = $&high
  end
  noise v(isense_p, isense_n) vrf lin 1 2.444g 2.444g
  wrdata noise_rf_{$state}.txt onoise_spectrum inoise_spectrum
  alter rquad = 660
  noise v(if_p, if_n) vrf lin 1 4meg 4meg
  wrdata noise_if_{$state}.txt onoise_spectrum
  alter itest acmag = 1
  ac lin 1 4meg 4meg
  let transimpedance = mag(v(if_p) - v(if_n))
  wrdata noise_zt_{$state}.txt transimpedance
  alter itest acmag = 0
  alter rquad = 1e12
end
.endc
.end
