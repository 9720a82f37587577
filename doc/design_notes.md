# Design notes

Failures met while building the channel, each with its cause and fix, and the attempts at any limit still missed. Figures name the bench and corner that made them and come from the schematic netlists.

## gm current spread and low gm at ss_cold

With the gm PMOS and its bias diode at L = 0.13 um, the side current ran from 1.14 to 1.50 mA over the corners and gm fell to 19.5 mS at ss_cold (bench gm_bias). The diode and the gm PMOS sat at very different drain-source voltages, and the short channel made the mirror follow that difference. Both devices went to L = 0.2 um with a mirror ratio of 120, the devices were widened, and the switches went from 30 to 40 um. The side current is now 1.15 to 1.43 mA and gm 21.3 to 22.4 mS over the three corners.

## LO duty-cycle error at ff_hot

The gain stage's rppd feedback pins its output mean to the NMOS gate voltage, so its clipped output has a duty cycle near that voltage over vdd: 46.5 % at ff_hot and 54.9 % at ss_cold. The AC coupling into the first unit stage passes that duty on, and the gates showed 3.2 % of error at ff_hot (bench lo_gates). The cross-coupled pair at the tapered end went from 1/2 um to 3/6 um, which averages the error of the two chains, and the driver's N:P ratio went from 12:24 to 16:22 to remove its own skew of 1.5 to 2 %. The error is now 0.1 to 0.6 %.

## Kit rc and the shell's PDK

The shell of this machine sets PDK to another kit. The IHP xschemrc reads env(PDK) and stopped before the project's library path was added, so every sub-schematic netlisted as missing. xschem/xschemrc now sets env(PDK) to ihp-sg13g2 before it sources the kit's rc, the Makefile exports it, and a netlist that names a missing subcircuit fails the build.

## Simulation time of the whole channel

The first cg run at tt took 13.6 CPU minutes for 400 ns of transient with the LO running. ngspice took about 200 points per nanosecond, set by the LO edges, at 6 to 10 ms a point for about 175 PSP devices. Looser tolerances were tried on a 60 ns copy of the deck: reltol 1e-3 saved about 40 %, and larger steps did not help because each point then needed more iterations. The first channel and trim runs at tt then ran past their 40 and 30 minute limits. reltol was first kept at 1e-4, since the offsets that the trim benches measure are a few hundred microvolts on a 0.5 V common mode. A 150 ns copy of the cg deck with one mismatch sample (seed 7, RF idle) was then run at both tolerances: the mean IF offset over 60 to 100 ns was 8.2912 mV at 1e-4 and 8.2959 mV at 1e-3, 5 uV apart, and the run took 290 s against 130 s. The configuration now uses reltol 1e-3 with gear, and the trim transient ends 175 ns after done. The trim DAC was drawn with one PMOS per bit of up to 16 unit fingers (same 0.5 um by 8 um finger, so the same area for the mismatch draw) in place of 31 separate units, which took 26 devices out of every channel run.

## Coupled common-mode loops of the TIA

The output common-mode loop acts on the output-stage NMOS and the input loop on the summing-node sinks, and the two are tied through RF/2. With both crossing near 10 to 15 MHz their phase margins were 1 to 15 degrees (bench tia_loop). The output loop got a lead zero (RY2 in series with CY2) and the input loop was slowed with CY1, so the two crossovers are apart. The margins at tt are now 61 degrees for the output loop and 73 degrees for the input loop.

## Common-mode phase dip from the first-stage loads

The resistors that self-bias the first-stage load gates form a pole with those gates that reaches the outputs through the Miller capacitors. When the loads were enlarged for offset, the common-mode margin fell to -33 degrees at ff_hot. The resistors went from 40 to 12.5 kOhm and the input pair was doubled to win back the gain.

## Slow TIA start from vdd

Started with outputs and summing nodes at vdd, the integrating error amplifiers wound up, the summing nodes fell to 0 V, and recovery took about 1 us (bench tia_start). The error-amplifier currents were raised to 10 and 20 uA and CY1 and CY2 reduced, which brought it to about 500 ns at every corner.

## Systematic output common-mode error

The output common mode sat 5 to 9 mV off because the mirror load of the common-mode error amplifier ran at another current density than the output pull-down M4. M6 was sized to M4's density (6 um by 2 um).

## Offset from the summing-node sinks

Current mismatch of the sinks reaches the output directly through RF, and is not divided by the running quad. The sinks went to 80 um by 2 um. The static output offset is still about 1.2 mV rms at tt (scratch mismatch run of the TIA alone), which the trim removes.

## Comparator input pair headroom at ss_cold

A PMOS pair of L = 2 um with its n-well at vdd left 0.07 V across the tail at ss_cold with its inputs at 0.45 V. The pair went to 40 um by 0.5 um with its well tied to the tail, which lowers its threshold and leaves 0.16 V. The PMOS pair was kept because its mismatch coefficient in this kit is lower than the NMOS one.

## Verilator library name and exit status

ngspice vlnggen names the library after its first source file, so with .sv sources it wrote a hidden file named .so, and it exits 0 when Verilator fails. rtl/cosim.mk concatenates the sources into build/cosim/trim_search.v and checks that the library exists.

## Module name clash in the measurements

The measurement scripts' waveform module was first named like a module of Python's standard library. One test loaded it under that name by hand, so two copies of its error class existed and a test saw its expected failure as an error. The module is now benches/post/waveform.py and every script imports it the same way.

## Start-up settling of the TIA common mode

The first whole-channel runs (bench channel, schematic) printed no settle_ns at any corner. After the 100 ns supply ramp the IF output common mode was still 5 to 15 mV from its final level at 450 to 500 ns: at tt it rang (0.484, 0.513 and 0.501 V at 400, 450 and 500 ns), at ss_cold it crept (0.450, 0.445 and 0.456 V), and at ff_hot it sat 5 mV off until 511 ns. The CMFB node and the input-loop node both start at 0 V, because their capacitors go to vss, and after the ramp the error amplifiers charge them at about 3 V/us, so the outputs stayed at vdd until about 280 ns at ss_cold. The two integrators then overshot, and the output and input common-mode loops rang together near 12 MHz, lightly damped. A small 10 uA step into both outputs showed the same ringing, although each loop's own margin read 61 degrees or more.

The attempts were made on a short deck with the real TIA, bias, DAC, comparator and mixer_core (LO held), the supply and reference ramped over 100 ns, and the channel's own settle measure. Settle times are given at ss_cold, tt and ff_hot.

| Attempt | Change | Settle (ns) | Result |
|---|---|---|---|
| 1 | NMOS followers 4/0.5 um from the summing nodes onto the CMFB and input-loop nodes | 380, 349, none | ringing at ff_hot fails the last 100 ns |
| 2 | follower onto the CMFB node only | none, none, 376 | |
| 3 | follower onto the input-loop node only | none, 361, none | |
| 4 | CMFB follower 8 or 16 um, input-loop follower 1 or 4 um | 336 to 374 at ss_cold and tt | ff_hot fails, and 16 um shifts the ff_hot output common mode by 5 to 15 mV |
| 5 | smaller CY2 (35 um) | worse | output loop margin 25 to 36 degrees |
| 6 | smaller CY1 (28 um) | worse | input loop margin 59 to 63 degrees |
| 7 | CY1 56 um with the followers | 379, 347, none | |
| 8 | CY1 80 um with the followers | 355, 338, 342 | kept |
| 9 | CY1 100 um with the followers | 359, 331, 335 | creeping tail |
| 10 | CY1 80 um without followers, or with the CMFB follower only | none | |

The kept design has followers of 4 um by 1 um (L = 1 um keeps their leakage at ff_hot under 0.1 uA) and CY1 of 80 um by 80 um, which puts the input loop well below the CMFB loop. In normal operation the summing nodes sit at vcm and the followers are off. The followers touch the summing nodes only through their gates, so they add no offset or noise path. With them the tia_loop margins are 71.6, 74.5 and 66.8 degrees (differential), 61.7, 64.2 and 63.3 degrees (output loop) and 89.5, 87.4 and 95.4 degrees (input loop) at tt, ss_cold and ff_hot, and the two-tone IM3 is unchanged. The follower leakage moves the ff_hot summing-node common mode by about 4 mV and the output common mode by about 2 mV (tia_start).

With the kept design the whole channel (local CI run on a clean clone, schematic) settles at 332 ns at tt and 353 ns at ss_cold. At ff_hot it prints no settle_ns. The output common mode is within 1.3 mV of its final level from 412 ns on, except for a dip of 2.52 mV at the clock's rising edge at 450 ns, which is comparator kickback onto the IF outputs. The measure allows 2.5 mV over the last 100 ns before rst_n, so the row is missed there by 0.02 mV and stays in the open items. The kickback belongs to the comparator's reset phase, which is where the next attempt goes (a smaller preamplifier coupling into the latch, or isolation between the IF outputs and the preamplifier at the reset edge).

## Comparator kickback at the reset edge

The dip of 2.52 mV at 450 ns came from the latch's reset. When clk rises, MP4 turns off and MN4 and MN5 pull sa_p and sa_n from vdd to 0 V, so the latch input pair MP5 and MP6 turns off and takes its channel charge from the preamplifier outputs. At ff_hot pre_p and pre_n fell from 0.466 V to 0.139 V and recovered over about 8 ns through their 88 kOhm loads, and the Miller capacitance of the 40 um input pair carried that step onto both IF outputs.

The attempts were made on the short deck of the previous section (LO held, code 16, clock from 200 ns, 520 ns), which reproduced the channel's figures: a kick of 2.48 mV at ff_hot and settling at 334 ns at tt and 354 ns at ss_cold. The figure is the largest deviation of the smoothed output common mode from its final level over the last 100 ns before rst_n, against 2.5 mV allowed.

| Attempt | Change | Deviation at ss_cold, tt, ff_hot (mV) | Result |
|---|---|---|---|
| 0 | none | 0.71, 1.30, 2.48 | dip at the 450 ns reset edge |
| 1 | MP5 and MP6 from 4/0.5 um to 2/0.5 um | ff_hot 1.75 | the kick falls by only 30 %, and the latch offset referred to the input rises |
| 2 | PMOS of the size of MP5 on each preamplifier output, gate on pre_p or pre_n, source and drain on clk_buf | 0.51, 0.70, 1.49 | kept |
| 3 | 8 by 8 um cap_cmim from each preamplifier output to vss | ff_hot 1.43 | the outputs had not recovered by the next strobe (17 mV low at 24 ns) |

With attempt 2 the dummy's channel forms as the reset edge turns MP5 and MP6 off, so the preamplifier outputs keep their charge. They now rise by 60 mV at the reset edge instead of falling by 330 mV, the IF common mode moves by 0.6 mV, and the largest deviation at ff_hot is the slow tail of the common-mode loops at 412 ns, no longer the kick. Because the dummies are the same device as MP5 they track it over the corners. At the strobe edge they give their charge back while MP5 and MP6 turn on, which also reduces that kick from +180 mV to -48 mV at the preamplifier outputs.

The whole channel (bench channel, schematic, with the solver settings of the next section) then settles at 331.7 ns at tt, 352.7 ns at ss_cold and 341.5 ns at ff_hot, so the startup row is met at every corner, with conversion gains of 26.80, 26.43 and 26.51 dB.
