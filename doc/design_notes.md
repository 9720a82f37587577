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

## Solver settings and bench windows

A whole CI run took 411 CPU minutes, nearly all of it in the transients with the LO running. Two things held the time step down. Under gear with a 20 ps maximum step the step grew until Newton failed, and about a third of the timepoints were rejected. Also, ngspice lowers trtol from 7 to 1 for the whole circuit whenever an XSPICE device is present (its log says "Reducing trtol to 1 for xspice 'A' devices"), so trim and channel, which cosimulate trim_search through bridges, ran under a truncation-error limit seven times tighter than cg and offset_mult. The control variable xtrtol sets trtol back for such circuits.

The settings were compared on a 120 to 200 ns copy of the trim deck, sample 1 at tt, with the bridges in place, while the machine ran eight simulations at once. The offset is the mean IF difference over 100 to 120 ns. Gear at reltol 1e-4 is the reference.

| Method, reltol | Maximum step, trtol | Points a ns | Newton iterations a point | CPU s a ns | Offset (mV) | From the reference (uV) |
|---|---|---|---|---|---|---|
| gear, 1e-4 | 5 ps, 1 | 598 | 3.12 | 2.93 | -2.7197 | 0 |
| gear, 1e-3 (previous setting) | 20 ps, 1 | 270 | 3.41 | 1.33 | -2.6999 | +19.8 |
| gear, 1e-3 | 5 ps, 1 | 243 | 3.20 | 1.13 | -2.7174 | +2.3 |
| trap, 1e-3 | 5 ps, 1 | 202 | 3.21 | 0.94 | -2.7253 | -5.6 |
| trap, 2e-3 | 5 ps, 1 | 201 | 3.17 | 0.95 | -2.7255 | -5.8 |
| trap, 1e-3 | 10 ps, 1 | 184 | 3.54 | 1.13 | -2.7044 | +15.3 |
| trap, 1e-3 | 10 ps, 7 | 100 | 3.89 | 0.68 | -2.7285 | -8.8 |
| trap, 1e-3 | 15 ps, 7 | 74 | 4.04 | 0.55 | -2.7945 | -74.8 |
| trap, 1e-3 | 20 ps, 7 | 76 | 4.02 | 0.53 | -2.8221 | -102.4 |

Trapezoidal integration with reltol 1e-3, a 10 ps maximum step and trtol 7 is kept. It is closer to the reference than the previous setting and takes about half its CPU time. Steps of 15 ps and more no longer resolve the LO edges, and the offset moves by 75 to 100 uV. A looser reltol gave nothing once the step was capped. `[spice] options` in signoff/tumbler_quad.toml now selects trap, and the trim and channel decks set xtrtol before their transient.

The simulated time of each bench was then cut to what its measure needs:

| Bench | Before | Now | Reason |
|---|---|---|---|
| trim | 1150 ns, offset after the search over 100 ns | 1090 ns, over 50 ns | done rises at 960.2 ns at every sample, and the offset is taken from 1035 to 1085 ns |
| channel | RF at 1450 ns, end 1820 ns, offset before RF over 65 ns | RF at 1440 ns, end 1800 ns, offset over 50 ns | done rises at 1300.2 ns, and the offset is taken from 1375 to 1425 ns |
| offset_mult | step at 300 ns, end 560 ns, 100 ns windows | step at 200 ns, end 410 ns, 50 ns windows | the IF difference is within 0.1 uV of its level from 100 ns on |
| cg | 400 ns | unchanged | a window starting at 100 ns read 0.07 dB above one at 150 ns, because the fit over one IF period sees the settling offset |
| cmp_offset | 10.4 us, 100 ps step | unchanged | with a 1 ns step cap the decisions chattered near the switching point under trap and under gear (samples 1 and 5), so the ramp cannot be simulated coarser |

Each window after the search is now one clock period, so the comparator's two kicks in it average out. On the previous waveforms of trim samples 1 to 8 the 50 ns window read within 1.3 uV of the 100 ns one. rst_n stays at 162.5 ns in trim. With the previous settings the IF difference of sample 1 moved by 0.58 mV between the 50 to 100 ns and 100 to 150 ns windows and by 0.03 mV after that, so the window before rst_n cannot come earlier.

The search and the figures were compared with the previous settings on the same benches and samples, all at tt on the schematic unless a corner is named. The previous channel figures at ss_cold and ff_hot are those of the last CI run, rounded to 0.1 as recorded. The new figures include the comparator change of the previous section, which does not move the IF offset. 200 ns copies of trim samples 1 and 4 with the old and the new comparator read the same offset before rst_n within 0.1 uV.

Trim, ten samples at tt (offset before and after the search, signed, and the final code):

| Sample | Before, previous (mV) | Before, now (mV) | After, previous (mV) | After, now (mV) | Code, previous | Code, now |
|---|---|---|---|---|---|---|
| 1 | -2.671 | -2.700 | 0.432 | 0.402 | 19 | 19 |
| 2 | -0.114 | -0.099 | -0.485 | 0.380 | 15 | 16 |
| 3 | 1.989 | 1.980 | -0.997 | -1.860 | 12 | 11 |
| 4 | -6.144 | -6.062 | -0.491 | -0.408 | 22 | 22 |
| 5 | -0.227 | -0.199 | 0.230 | 1.099 | 16 | 17 |
| 6 | 2.492 | 2.478 | 2.102 | 1.220 | 15 | 14 |
| 7 | 6.024 | 6.018 | 0.277 | -0.602 | 9 | 8 |
| 8 | -3.142 | -3.083 | -0.019 | 0.928 | 19 | 20 |
| 9 | 2.223 | 2.234 | -0.742 | -0.732 | 12 | 12 |
| 10 | 0.403 | 0.417 | 0.064 | 0.077 | 15 | 15 |

The offsets before the search moved by 9 to 82 uV. Sample 4 moved most (-6.144 to -6.062 mV). On a 200 ns copy of that sample, gear at reltol 1e-3 with a 5 ps maximum step, which was 2.3 uV from the reference on sample 1, read -6.096 mV, so the previous setting and the new one lie 48 and 34 uV from it on either side. Most searches ended one code away from the previous ones, because the kickback cancel redraws the comparator's offset in every sample. In sample 3 the new comparator read if_p above if_n at -1.51 mV on the 735 ns strobe, which leaves -1.86 mV after the search against -1.00 mV before. Every sample stays inside the 4 mV limit. The comparator of trim sample k is not the comparator of cmp_offset sample k, because the draws follow the order of the devices in each deck.

The comparator's own offset (cmp_offset, ten samples, the same deck and seeds) moved by up to 0.9 mV a sample with the dummies, whose mismatch adds to the latch's. The largest of the ten fell from 1.04 to 0.96 mV (limit 3 mV) and the spread from 0.72 to 0.66 mV. Under trap the deck reads the same offsets within one step of its ramp (0.08 mV).

| Sample | Previous (mV) | New comparator, gear (mV) | New comparator, trap (mV) |
|---|---|---|---|
| 1 | 1.04 | 0.64 | 0.64 |
| 2 | -0.88 | -0.72 | -0.64 |
| 3 | -0.32 | 0.00 | 0.00 |
| 4 | -0.48 | 0.00 | -0.08 |
| 5 | -0.08 | -0.96 | -0.96 |
| 6 | 0.16 | -0.16 | -0.32 |
| 7 | -0.96 | -0.64 | -0.64 |
| 8 | -0.96 | -0.96 | -0.96 |
| 9 | 0.32 | 0.32 | 0.32 |
| 10 | 0.80 | 0.96 | 0.96 |

The other figures:

| Bench, corner | Figure | Previous | Now |
|---|---|---|---|
| channel, tt | settle_ns | 332 | 331.7 |
| channel, tt | cg_db | 26.8 | 26.80 |
| channel, tt | power_mw | 7.92 | 7.92 |
| channel, ss_cold | settle_ns | 353 | 352.7 |
| channel, ss_cold | cg_db | 26.5 | 26.43 |
| channel, ff_hot | settle_ns | none (2.52 mV kick) | 341.5 |
| channel, ff_hot | cg_db | 26.6 | 26.51 |
| cg, tt | cg_db | 26.695 | 26.712 |
| cg, ss_cold | cg_db | 26.4 | 26.400 |
| cg, ff_hot | cg_db | 26.6 | 26.634 |
| offset_mult, tt | multiplier | 6.299 | 6.321 |
| tia_loop, noise, gm_bias, lo_gates, tia_start, tia_twotone, dac_search, every corner | every figure | | within 0.03 deg, 0.002 %, 0.001 mV and 0.04 dB of the previous figures |

CPU time of each bench, schematic netlists, measured on the development machine while eight or more simulations ran, as in CI. The trim figures of the new settings are the CPU time of each run. The others are wall times of single-threaded runs, which read high when the machine was oversubscribed (cmp_offset and the short benches vary by a factor of two between runs of the same deck).

| Bench | Simulated | Previous at tt (s), channel from the last CI run | Now at tt (s) | Runs in a pass | Pass now (CPU min) |
|---|---|---|---|---|---|
| channel | 1820 ns, now 1800 ns | 2411 | 1083 | 3 corners, 829 to 1103 s | 50 |
| trim | 1150 ns, now 1090 ns | 1233 to 1708 a sample | 538 to 704 a sample | 10 samples | 99 |
| cg | 400 ns | 217 | 204 | 3 corners, 187 to 398 s | 13 |
| offset_mult | 560 ns, now 410 ns | 337 | 181 | 1 | 3 |
| cmp_offset | 10.4 us | 54 to 132 a sample | 63 to 202 a sample | 10 samples | 21 |
| tia_loop, noise, gm_bias, lo_gates, tia_start, tia_twotone, dac_search | | 523 in all | 554 in all | every corner | 9 |

A whole run is therefore estimated at 195 CPU minutes, against 411 before. The LO-running transients now run at 0.5 to 0.6 s of CPU for each simulated ns, which is the floor measured earlier, and they still take about 85 % of the run. The budget of 120 to 130 CPU minutes for the schematic is not reached with these settings and windows, because the rows fix about 17,900 ns of LO-running transient (channel 3 x 1800 ns, trim 10 x 1090 ns, cg 3 x 400 ns, offset_mult 410 ns). The step cap and trtol taken later on the extracted core (Step cap on the extracted core) bring the whole run to 142 CPU minutes.

## Capacitor units and wire loads of the drawn core

mixer_core, gm, quad and lo_driver were first redrawn as circuits with wires, each inverter's PMOS over its NMOS and labels only at ports and long nets. Their netlists from `make` were byte for byte the same before and after, and netgen matched the old and new mixer_core netlists uniquely (`netgen -batch lvs` with the kit's setup file, on copies whose top subcircuit lines were uncommented).

The kit's cap_cmim generator draws at most 30 um a side, so every 36.5 um capacitor of the core became two units of 25.8 um (1.003 pF each against 2.004 pF). Each blocking capacitor is now four units a side (Cb_p1 to Cb_p4, Cb_n1 to Cb_n4), and each gm coupler became two units (Cn1, Cn2, Cp1, Cp2), later four (gm transconductance on the extracted core). The core's estimated wire loads were removed, because the drawn core's capacitance will be extracted. The routes outside it are estimated in tumbler_quad as wires between the cells: 20 fF a side on the RF pad route, 15 fF a side on the LO route from lo_buffer (in place of 6 fF there and 15 fF in the core) and 15 fF a side on the summing-node route (in place of 12 fF there and 15 fF in the core). The block benches that instantiate mixer_core without tumbler_quad (gm_bias, noise, offset_mult, tia_loop, tia_start) carry none of these routes.

On the schematic at tt after the change, gm_bias gave 1.304 mA and 22.61 mS and cg gave 26.69 dB, against 1.30 mA, 22.6 mS and 26.7 dB before. At ss_cold and ff_hot gm_bias gave 1.150 and 1.427 mA and 21.80 and 22.47 mS. The LO duty-cycle error over ten mismatch samples at tt (lo_gates, row lo_duty_mismatch) is 0.23 to 0.94 %.

## Crossing runs

The shortest bench of each block and the channel's cg were run at ss, 1.08 V and -20 C with bcs passives, at ff, 1.08 V and 85 C with bcs passives, and at ff, 1.32 V and 85 C with wcs passives (make crossings, schematic). Every row held. At ss_cold_bcs RF is 1.445 kOhm and the conversion gain 24.04 dB, so the crossing of the design review (R12) needs no row. The figures are in Crossing runs.

## Drawn mixer_core

mixer_core is drawn by layout/mixer_core.tcl with the kit's Magic generators, and `make layout` builds the GDS and the simulated netlist into build/layout. The transistors sit in rows about one vertical axis, from the bottom: the lo_driver NMOS row, the lo_driver PMOS row, the two rows of the switch quad, two rows of blocking units, the gm NMOS and PMOS rows, the bias diode, the four rppd, and four rows of couplers with the decoupling capacitor. Every row is one diffusion with a dummy at each end, gate bars above and below it for its two gate nets, and metal3 tracks over the diffusion for its source and drain nets. The nets meet in a bus of metal4 columns at the left. The space right of the quad and driver rows, under the blocking capacitors, is kept free for the quadrature quad and its driver.

| Block | Arrangement |
|---|---|
| gm inverters | ABBA units of 10 (NMOS) and 20 (PMOS) fingers |
| gm resistors | Rf_p, Rb_n, Rb_p, Rf_n between poly dummies, so each kind's pair shares its centroid |
| blocking units | two rows, n p p n over p n n p |
| quad | units of 5 fingers, M1 M2 M3 M4 over M4 M3 M2 M1, gate bars swapped between the rows |
| lo_driver | NMOS units of 4 fingers ABBA in one row; PMOS units of 5 fingers as A B and B A on two islands about the axis |
| couplers | two rows a side, n p p n over p n n p |

The rppd pairs are one unit each, so a gradient along the row still shifts Rf_p against Rf_n. Neither resistor carries DC, so such a shift only moves the 20 kOhm loading of the gate by a fraction of a percent.

### Schematic changes for drawing

The kit's cap_cmim generator draws at most 30 um a side, so every 36.5 um capacitor became two units of 25.8 um (Cb_p1 to Cb_p4, Cb_n1 to Cb_n4, Cn1, Cn2, Cp1, Cp2), and Cdec stays at 20 um. mixer_core lost its estimated wire loads, because its capacitance is now extracted. The lo_driver PMOS went from 22 um in 11 fingers to 22 um in 10 fingers of 2.2 um. ABBA units on shared diffusion need an even finger count for each inverter, and the schematic's duty error at tt stays at 0.098 % (lo_gates, schematic, tt).

### Magic's GDS has no EXTBlock over the rppd

The first LVS found no rppd in the layout, because Magic writes its GDS without the EXTBlock layer (111/0). layout/extblock.py adds the layer over each resistor's poly, grown by 0.18 um, after Magic has written the GDS.

### Floating nodes in the extraction

The first transient of the extracted core found no operating point. Magic gives each rppd body and each poly dummy a node of its own with coupling capacitance and no device. layout/netlist.py drops the capacitors of every node that is neither a port nor a device terminal: 45 capacitors and 34 fF of 822 fF.

### Gate capacitance of merged fingers

With `ext2spice merge aggressive` each transistor comes out as one finger's width times M. At 2.444 GHz the kit's model gives the gm NMOS 162 fF of gate capacitance in that form and 124 fF as w = 100 um with ng = 20 (tt, one device at 0.6 V). The layout has the fingers in one diffusion, which ng describes, so layout/netlist.py writes each merged device back with its whole width, ng fingers and the summed junction areas. Dummies merged across rows of different finger widths keep their fractional M, since they carry no current. With dummies at both ends of every row, the first extracted core had 40 devices (17 cap_cmim, 4 rppd, 13 transistors and 6 shorted dummy groups), against 232 with one device a finger. With four-unit couplers it has 48 (25 cap_cmim).

### gm transconductance on the extracted core

The first extracted core gave 19.87 mS at tt against the project's own limit of 20 mS (bench gm_bias, extracted). The gm output carried about 180 fF of wiring and each gm gate about 100 fF. Removing the extracted capacitors one group at a time (ff_hot) showed that the gm outputs and the gm gates each cost about 0.9 mS, and that the other phase's coupling cost as much as the coupling to the supplies. The attempts, each on the extracted core with bench gm_bias:

| Attempt | Change | gm (mS) at tt, ss_cold, ff_hot |
|---|---|---|
| 1 | first drawing, metal2 over every source and drain strip | 19.87, not run, not run |
| 2 | gm outputs beside quiet bus lines, feedback resistors turned so gm_out ends low | 19.94, not run, not run |
| 3 | metal2 only where a strip meets its track | 20.19, 19.26, 19.96 |
| 4 | the two sides' bus lines either side of vdd, rf nets nearest the rows | 20.29, 19.39, 20.06 |
| 5 | one coupler row a side, a gap between the two sides' channel tracks, a supply track between the gm output tracks | 20.56, 19.65, 20.34 |
| 6 | gate bars 1.0 um from the diffusion in place of 0.58 um | 20.65, 19.74, 20.43 |
| 7 | merged fingers written back as ng devices | 21.25, 20.40, 21.05 |
| 8 | the lo_driver changes below | 21.21, 20.35, 21.01 |

The schematic gives 22.61, 21.80 and 22.47 mS. The gm current is 1.30, 1.15 and 1.43 mA in both.

gm_bias now reads port currents of the core through ngspice's .probe, which survives extraction because the extracted core keeps the schematic's ports: the supply current plus the ib_gm current (the bias diode's share returns through that port) gives both sides' current, and the current out of sum_p with lo_p high gives one side's transconductance into the quad and TIA. On the schematic this gives 1.3043 mA as before and 22.44 mS against 22.60 mS through the blocking units, since the current now also passes the quad node and the on switch.

With that measure the extracted core of attempt 8 gave 21.07, 20.16 and 20.87 mS at tt, ss_cold and ff_hot, and at the crossings (make crossings, extracted) 19.38 mS at ss_cold_bcs and 18.92 mS at ff_hot_low. The gm gates see about 300 fF (NMOS) and 450 fF (PMOS) of device and wiring capacitance behind 2 pF couplers, so the couplers lost 13 to 18 % of the RF. Attempt 9 gave each coupler four units (4 pF) in two rows a side, n and p units in a common centroid. The extracted core then gives 22.30, 21.30 and 22.19 mS at tt, ss_cold and ff_hot, and 20.69, 20.15 and 22.82 mS at ss_cold_bcs, ff_hot_low and ff_hot_wcs. The core grew from 53,345 to 68,969 um2.

### LO feedthrough offset of the first quad row

The first trim runs on the extracted core (a 150 ns copy of the trim deck at tt, IF difference over 100 to 150 ns before rst_n) read -29.9 mV at the nominal point and -34.5 and -31.4 mV at samples 1 and 2, where the schematic reads 0.18 mV. That is twice the trim range. The quad sat in one row with its tracks in the order quad_p, sum_p, sum_n, quad_n from the gate_n bar up to the gate_p bar, so gate_p coupled 2.94 fF to quad_n and 0.63 fF to quad_p, and gate_n the reverse. The difference feeds the rail-to-rail LO differentially into the RF side of the quad, which mixes it down with the LO to a DC current into the TIA. Setting the four capacitors of that netlist to their mean brought the offset to 0.13 mV, which confirmed the cause. The quad is now two rows, M1 M2 M3 M4 over M4 M3 M2 M1, with the gate bars swapped between the rows. Each phase then couples 2.6 to 2.8 fF to both quad nets, within 0.02 fF, and the same copy of the deck reads 0.35 mV at the nominal point. gm_bias gives 22.25, 21.24 and 22.15 mS at tt, ss_cold and ff_hot, and 20.63 and 20.10 mS at ss_cold_bcs and ff_hot_low (extracted).

### LO duty cycle on the extracted core

The first extracted core gave a switch-gate duty error of 1.03, 2.48 and 0.15 % at tt, ss_cold and ff_hot (bench lo_gates, extracted), which misses the 2 % row at ss_cold. Both dummies of the PMOS driver row sat on gate_p, and each phase's gate bar had other neighbours, so gate_p carried about 10 fF more than gate_n. The PMOS units moved onto two islands (A B and B A), so each output gets one dummy at each island end, the two driver rows give the phases opposite bars, the quad got a substrate tie above as well as below, and the lo and gate nets got the bus columns nearest the rows. The wiring on gate_p and gate_n is now 45 and 46 fF, and the duty error is 0.49, 1.13 and 0.24 %. The schematic gives 0.098 and 0.37 % at tt and ss_cold, and the rest of the rise comes from the added load on both phases alike.

### Figures of the drawn core

The figures of this section come from the first drawing, before the couplers grew to four units and the quad to two rows. The README gives those of the present core. The cg bench at tt gave 26.11 dB on the extracted core in 284 s of CPU, and 26.69 dB on the schematic of the same commit in 342 s (`signoff sim signoff/tumbler_quad.toml cg --corner tt`, with and without --schematic). Neither run carries the routes outside the core, which the core's schematic no longer holds as wire loads. On the extracted core at tt, noise gives 6.55 dB, tia_loop 71.7 degrees and tia_start 2.97 and 0.82 mV.

`signoff run signoff/mixer_core.toml` ended in SIGNOFF PASS: DRC clean, LVS matched (34 devices and 9 ports), 788 fF of wiring capacitance, and the gm side current from 1.17 to 1.34 mA over the three corners. The planted fault (one lo_driver unit on the other phase's gate bar) is caught by LVS.

### Antenna diodes on the gm gates

signoff's DRC leaves the antenna rules aside, and the kit's KLayout antenna deck (run_drc.py with --antenna_only, one thread) found 40 Ant.b violations on each of Metal5, TopMetal1 and TopMetal2 in the drawn core. They sat at the 40 gate fingers of the two gm NMOS, whose nets (ngate_p and ngate_n) reach only the couplers' cap_cmim plates and the rppd Rf, so no diffusion drains the charge that the upper metals collect during processing (a Metal5 ratio of 246 at the first finger). The PMOS gates pass, since their 40 fingers of 4 um by 0.2 um give more gate area. gm now holds a dpantenna of 0.78 um by 0.78 um from ngate to vdd, reverse biased by about 0.6 V, and the layout places the two diodes right of the resistors in one n-well tied to vdd, on the ngate tracks. The kit's n+ diode to vss (dantenna) was drawn first. It passed the deck and the short benches (cg at tt read 26.497 dB against 26.501 dB), but in the CI run that followed the channel bench, which ramps the supply over 100 ns, ran 44 CPU minutes at each corner without finishing. A 120 ns copy of the channel deck at tt reached 45 ns of the ramp in 11 CPU minutes with the n+ diodes, and finished in 34 s without them, with the p+ diodes to vdd, or with an NMOS drain in their place. The same diode stopped a comparator bench with a time step too small at a clock edge, so the n+ diode is avoided in this design. The deck then finds no violation, and `make antenna` runs it on each drawn cell as part of `make check`, with a planted case (the diodes left out of a copy of the layout script) that must fail it.

The diodes take no mismatch draw and the extracted transistors keep their order, so CI's samples keep their draws and IM2 codes. The two n-wells are drawn as one, because two wells 0.58 um apart break the well spacing rule. `signoff run signoff/mixer_core.toml` ends in SIGNOFF PASS with the diodes, and the core keeps its area of 70,829 um2.

## Wired schematics of the undrawn cells

The leaf sheets of the cells that are not yet drawn were first entered with a net label at every device pin. They are now wired circuits on the pattern of the core sheets, with each inverter's PMOS over its NMOS, differential halves mirrored about the sheet's axis, and labels only at ports and on long nets. Each sheet kept its instance lines in the same order with the same names and parameters, and only their coordinates, rotations and the wires changed, because the kit's mismatch draws follow the order of the devices in the netlist and the committed IM2 trim codes belong to the present draw. Internal nets lost their names (node0, bit0, pgate_p and the like become net1, net2), and no bench, test or document refers to them.

Each redrawn netlist was compared with the netlist of the sheet before (xschem writes the top .subckt line commented out, so netgen ran on copies with it restored), and one bench of the cell was run at tt before and after the change:

| Cell | Wires before and after | Labels before and after | Device lines, same order | netgen | Bench at tt, before and after |
|---|---|---|---|---|---|
| comparator | 0, 329 | 152, 25 | 41 of 41 | circuits match uniquely | cmp_offset, samples 1 and 2: 0.600067 and -0.799984 mV, identical |
| lo_buffer | 25, 286 | 130, 1 | 40 of 40 | circuits match uniquely | lo_gates, nominal and samples 1 and 2: duty error 0.454739, 0.50708 and 1.16276 %, identical |
| trim_dac | 0, 404 | 182, 18 | 47 of 47 | circuits match uniquely | dac_search: code 10, residual -0.44005 mV; trim samples 1 and 2: 1.0839 and 0.396843 mV after trim, identical |
| bias | 0, 92 | 42, 1 | 13 of 13 | circuits match uniquely | gm_bias: 1.30433 mA and 22.5672 mS, identical |
| tia_net | 0, 71 | 36, 0 | 16 of 16 | circuits match uniquely | with tia_amp and tia below |
| tia_amp | 0, 215 | 142, 24 | 91 of 91 | circuits match uniquely | tia_loop: 68.271 degrees at 13.5004 MHz, identical |
| tia | 0, 28 | 22, 5 | 109 of 109 with its subcells | circuits match uniquely | model_mismatch, CI's samples 1 and 2: 53.9195 and 56.8241 dBm at codes +1 and -3, identical |

The waveform dumps of these runs were identical byte for byte. The planted faults of the bias cell (the gm sink at half its length) and of tia_amp (the input pair's tail at a quarter of its fingers) were rewritten for the wired sheets and change the same device lines. netgen leaves the wire-load capacitors out of its comparison, so each instance's nets were also compared one to one.

Reading the sheets turned up a few points that were left as they are: several small devices carry no size reason (the comparator's NAND latch, output inverter and clock buffer, the DAC's switch drivers and switches, and M5A, M5B and M7A to M7C of tia_amp), the DAC and bias sheets take 0.34 um for every diffusion strip where the core sheets take 0.38 um for shared inner strips, and the DAC's half step comes from MPH0 in series with MPH1, whose bulk sits at vdd, so it is not exactly half a unit.

## Drawn bias

bias is drawn by layout/bias.tcl and signed off alone by signoff/bias.toml, whose row gm_sink_current holds the gm sink's current into the core's bias diode (a kit PMOS of the same size, with its decoupling) between 9 and 12 uA. Runs of gm_bias with bias from its schematic gave 1.3043, 1.1498 and 1.4275 mA of gm side current for 10.944, 10.273 and 11.516 uA of sink current at tt, ss_cold and ff_hot, so the window that keeps the gm_current row at every corner is 8.93 to 12.10 uA, rounded inward. The bench ramps the supply and a 10 uA reference with 1 MOhm beside it over 100 ns and loads every sink with its consumer's input diode, and vcm with the TIA's two PMOS gates.

| Corner | Extracted (uA) | Schematic (uA) | vcm (V) |
|---|---|---|---|
| tt | 10.944 | 10.944 | 0.2997 |
| ss_cold | 10.273 | 10.273 | 0.2691 |
| ff_hot | 11.516 | 11.516 | 0.3300 |

The figure is a settled current, so wiring capacitance cannot move it, and the row shows that the drawn mirror works rather than what its parasitics do. `signoff run signoff/bias.toml` ends in SIGNOFF PASS: DRC clean, LVS matched (14 devices and 9 ports, dummies aside), 161 fF of wiring, and the planted fault (the last PMOS unit's drain on nref, so MP1 has six fingers and MP0 two) caught by LVS. netlist.py drops 76 capacitors (41.9 fF) on floating nodes, the rppd bodies and poly dummies. The first drawing took 11,545 um2. With the divider moved between the bus and the rows it takes 6,321 um2, and the nref track lies lowest under the NMOS row, next to the vss tie, so that it couples 8.8 fF to ib_dac only.

Four whole resistors cannot put R4 on the centroid of the other three, so the divider lies as R1 R2 R4 R3 with R4 half a pitch off the row's centre. A true common centroid needs each resistor split into units. The kit's cap_cmim generator draws at most 30 um a side, so C1 (40 um) is drawn as two parallel units of 28.27 um (2.4066 pF against 2.4064 pF), which LVS merges with the schematic's one capacitor. A split in the schematic was tried first. It worked, but each cap_cmim takes a mismatch draw, and bias is the first cell of the channel's netlist, so a second unit would have moved the draw of every later device and the committed IM2 codes.

### First drawing of the comparator, not kept

A first drawing of the comparator (input pair ABBA over BAAB with dummies, the latch in mirrored islands, the kickback dummies above the devices that they cancel, the loads as four segments each interleaved R1 R2 R2 R1 R1 R2 R2 R1) passed DRC, LVS and the antenna deck in 18,042 um2. It missed its own decision row: with 0.5 mV at the input, out held the right decision after 5.60 ns at tt and 10.32 ns at ss_cold, but at ff_hot four of seven decisions were wrong, where the schematic decided every strobe within 1.84 ns. The extracted cell had an offset of 0.5 mV or more at ff_hot, and over 5 mV before its buses were mirrored between the halves (net4 21 fF against 69 fF on net6, net2 46 fF against 77 fF). After the mirroring the totals agree within 2.8 fF, and the rest comes from Magic's junction areas, which it lumps onto single devices unevenly between the halves (one PMOS on lat_n gets 4.64 um2 of drain area and 40.9 um of perimeter, another of the same size 7.94 um2 and 70.8 um). Recomputing each device's junction areas from its own fingers in netlist.py is the next attempt, and it moves mixer_core's extraction too. An antenna diode on clk stopped ngspice at the first falling clock edge with a time step too small in the diode, so the drawing kept clk short beside the clock buffer's diffusion instead. The comparator is therefore not landed, and the channel keeps it from its schematic.

## Step cap on the extracted core

Once the quad was drawn in two rows, the step cap was compared again on a 150 ns copy of the trim deck (mismatch sample 1 at tt, extracted core, IF difference over 100 to 150 ns before rst_n, trtol 7 except in the reference). The copies ran together with other simulations, so the CPU times compare only roughly. The number of timepoints does not depend on the load.

| Method, reltol, step cap | Timepoints | CPU (s) | Offset (mV) | From the reference (uV) |
|---|---|---|---|---|
| gear, 1e-4, 5 ps, trtol 1 (reference) | 80,263 | 364 | -1.5535 | 0 |
| trap, 1e-3, 10 ps | 15,047 | 105 | -1.5567 | -3 |
| trap, 1e-3, 15 ps | 10,069 | 73 | -1.5586 | -5 |
| trap, 1e-3, 20 ps | 10,068 | 59 | -1.5614 | -8 |
| trap, 1e-3, 30 ps | 9,766 | 59 | -1.5148 | +39 |
| gear, 1e-3, 10 ps | 15,067 | 103 | -1.5539 | 0 |
| gear, 1e-3, 15 ps | 14,527 | 104 | -1.5338 | +20 |
| gear, 1e-3, 20 ps | 15,471 | 113 | -1.5423 | +11 |
| trap, 2e-3, 15 ps | 10,050 | 59 | -1.5582 | -5 |
| trap, 1e-3, 15 ps, trtol 14 | 10,050 | 63 | -1.5582 | -5 |
| trap, 2e-3, 20 ps | 7,549 | 48 | -1.5619 | -8 |
| trap, 1e-3, 20 ps, trtol 14 | 7,549 | 48 | -1.5619 | -8 |

With trtol 7 the truncation error holds the step near 15 ps whatever the cap, and the figure stays within 8 uV of the reference up to a 20 ps cap. Doubling trtol or reltol lets the step reach a 20 ps cap, with 25 % fewer timepoints and the same 8 uV. The 75 to 100 uV shifts seen earlier at 15 and 20 ps came from the first drawn quad, whose LO feedthrough offset followed the resolution of the LO edges. A looser vntol (1e-5) and abstol (1e-10) saved only 5 % of the Newton iterations on the same copy and was not kept.

A whole CI run with a 15 ps cap and trtol 7 (clean clone of baa23d4, extracted core) took 24.6 minutes and 176 CPU minutes, over the budget of 160. trim, channel, cg and offset_mult now run with trtol 14 (xtrtol in the cosimulated decks, the option command in the others) and a 20 ps cap. Only those four decks take it. cmp_offset keeps trtol 7, because its decisions chattered near the switching point once its step was allowed to grow (Solver settings and bench windows), and trtol 14 was not tried there. On the extracted core at tt, ss_cold and ff_hot, cg reads 26.325, 25.679 and 26.199 dB against 26.301, 25.660 and 26.183 dB in that CI run. trim samples 1 and 2 read 1.557 and 1.256 mV before and 0.265 and 0.069 mV after the search, against 1.554, 1.256, 0.261 and 0.068 mV, with the same final code, in about 400 s each where that run took 522 to 591 s under a heavier load. channel at tt reads 324.05 ns, 8.390 mW and 26.381 dB against 324.04 ns, 8.383 mW and 26.358 dB.

cmp_offset ramped the differential input from -8 to +8 mV and back over 10.4 us, 0.16 mV a decision. It now ramps from -5 to +5 mV and back over 5.4 us, 0.2 mV a decision, which halves its time. An offset beyond 5 mV, past the row's 3 mV, makes the measure fail. Over the ten samples the offsets read 0.60, 0.80, 0.00, 0.00, 0.90, 0.20, 0.70, 1.00, 0.30 and 1.00 mV, against 0.64, 0.64, 0.00, 0.08, 0.96, 0.32, 0.64, 0.96, 0.32 and 0.96 mV in that CI run, within the two resolutions.

## Conversion gain across the band

`make band` runs the cg bench with the LO at 2.400, 2.420, 2.440, 2.460 and 2.476 GHz and RF 4 MHz above it, at the three corners, on the extracted core. The figures below come from the same runs started with `-j 7` in place of the target's `-j 2`, on the circuits of commit 7aca589, with the 40 pF TIA shunt. The gain falls by 0.04 to 0.11 dB from the bottom of the band to the top, and ss_cold is the lowest everywhere.

| RF (GHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 2.404 | 26.62 | 26.05 | 26.48 |
| 2.424 | 26.61 | 26.02 | 26.47 |
| 2.444 | 26.60 | 25.99 | 26.45 |
| 2.464 | 26.59 | 25.96 | 26.44 |
| 2.480 | 26.58 | 25.94 | 26.44 |

The cg deck takes its LO from the corner parameter flo, 2.44 GHz by default. With the 10 pF shunt (commit 82e6b00) the same runs read 26.34 to 26.31 dB at tt, 25.74 to 25.63 dB at ss_cold and 26.23 to 26.18 dB at ff_hot, and at 2.444 GHz they gave exactly the figures of the CI run of 83f247d, in which the deck still had its frequencies written out. doc/cg_band.png is drawn from the later run by doc/plots/cg_band.py.

## Real-number model and its bench

The real-number model (rtl/tumbler_quad_model.sv) steps the channel's equations every 10 ps in Icarus. Each gm side is a Norton current a1 v + a2 v^2 + a3 v^3 of its pad voltage about its own mean. That current is shared between the gm output resistance and the blocking capacitor in series with the on switch, which end at the TIA's virtual ground. The quad multiplies the difference of the two side currents by the square wave of the switch gates, whose edges follow the crossings of lo_p - lo_n after the LO delay, with the duty-cycle error and the switches' own second-order term. The TIA is RF parallel CF with a cubic term on its output and a clip at OUTPUT_SWING a side about the output common mode. The trim DAC and the TIA offset enter as currents into RF, and the offset is multiplied by 1 + RF / QUAD_RESISTANCE while the LO runs. The comparator decides on each falling clk edge. `make model_smoke` runs its own testbench (a trim step, two decisions and a converted tone).

### Parameters from the block runs

The model bench (benches/model/model.py) runs its transistor decks at each corner through the corner's header and netlist, with the extracted mixer_core. Its parameters go into the Icarus runs of the model and into model_parameters.txt in the run folder.

| Parameter | Run | How it is taken |
|---|---|---|
| GM_P_A1, GM_N_A1 | gm.sp, ac at 2.444 GHz, lob_p held high | current out of the summing pin of each side over its pad voltage, then divided by the model's own share of the Norton current at 2.444 GHz, so that the model delivers the measured current into the quad |
| GM_P_A3, GM_N_A3 | gm.sp, two tones of 21.7 mV a side at the pads (2.44 and 2.46 GHz), 50 ns window | IM3 current at 2.42 and 2.48 GHz over 3/4 v^3 of the tones, the larger of the two products, taken compressive, in ratio to a1 |
| GM_P_A2, GM_N_A2 | gm.sp, same run | current at the sum frequency over the product of the two tone amplitudes, divided by the model's share at 4.9 GHz |
| SWITCH_RESISTANCE, BLOCKING_CAPACITANCE, GM_OUTPUT_RESISTANCE | gm.sp, ac with a test current into sum_n and ac from rf | switch from the voltage across it over the pin current; blocking capacitor and the leak of the quad node solved from the current balance at the quad node in both runs; output resistance from the real part of the gm output admittance |
| FEEDBACK_RESISTANCE, FEEDBACK_CAPACITANCE | tia.sp, ac through 330 Ohm a side | RF from the transimpedance at 100 kHz, CF that gives its magnitude at 4 MHz |
| TIA_A3 | tia.sp, two tones at 3.0 and 3.5 MHz through 330 Ohm a side, 0.1 V peak differential output each at tt | IM3 at 2.5 and 4.0 MHz over 3/4 y^3 of the output tones, the larger product, with the sign of its part in phase with the cube |
| DAC_STEP | dac_step.sp, two runs of the whole channel with the LO running, at codes 0 and 31 from the start, half low | a 31st of the difference of the mean IF over one clock period from 150 ns in the two runs |
| OUTPUT_COMMON_MODE | tia.sp, operating point at code 0 | the output common mode |
| LO_DUTY_ERROR, LO_DELAY | cg.sp, last 10 ns of the conversion-gain run | half the difference of the gate_p and gate_n duty cycles, which is the mean of the quad's square wave; the delay from the rising crossing of lo_p - lo_n to the gate_p rising edge, within one period |

QUAD_RESISTANCE stays at its default of 246 Ohm, which is RF over 6.79 from the offset multiplier of 7.79 (offset_mult, tt, extracted core). The model's defaults were the tt figures below until the IIP2 attempts. With the tt parameters the model's conversion gain reads 26.861, 26.857 and 26.857 dB at time steps of 10, 5 and 20 ps, so its own step adds nothing to the error.

### Figures at each corner

`signoff sim signoff/tumbler_quad.toml model --corner tt`, then `--corner ss_cold,ff_hot -j 2`, with mixer_core extracted and the other cells from their schematics. The model's IIP3 is taken from two tones of -40 dBm each at 2.443 and 2.4435 GHz, 35 dB below the onset of its clip, 13 dB below the level at which its clip sets in, with the IM3 products at 2.5 and 4.0 MHz. The CPU times are those of each ngspice or Icarus run, measured while a second simulation shared the machine. Alone on the machine (the tt run of `make linearity`), the same tt runs took 110 s on transistors (gm 24, tia 7, cg 79) and 17.5 s in the model, with the same figures.

| Corner | cg, transistors (dB) | cg, model (dB) | cg_error_db | iip3_dbm | TIA IM3 (dBc, at 0.1 V a tone) | CPU, transistors (s) | CPU, model (s) |
|---|---|---|---|---|---|---|---|
| tt | 26.351 | 26.861 | 0.510 | 2.19 | -88.2 | 141 (gm 31, tia 9, cg 101) | 20 |
| ss_cold | 25.785 | 26.109 | 0.324 | 2.04 | -77.6 | 189 (gm 32, tia 9, cg 148) | 26 |
| ff_hot | 26.188 | 26.930 | 0.742 | 0.47 | -81.9 | 200 (gm 29, tia 11, cg 160) | 26 |

| Corner | GM_P_A1 (mS) | GM_P_A3 (A/V^3) | GM_OUTPUT_RESISTANCE (Ohm) | SWITCH_RESISTANCE (Ohm) | BLOCKING_CAPACITANCE (pF) | FEEDBACK_RESISTANCE (Ohm) | FEEDBACK_CAPACITANCE (pF) | TIA_A3 (1/V^2) | LO_DUTY_ERROR | LO_DELAY (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 23.84 | -0.143 | 374 | 25.8 | 4.64 | 1668 | 9.41 | -0.0049 | -1.1e-5 | 246 |
| ss_cold | 23.51 | -0.351 | 409 | 42.9 | 5.10 | 1620 | 10.41 | +0.0182 | +3.8e-4 | 354 |
| ff_hot | 23.51 | -0.080 | 352 | 20.7 | 4.19 | 1672 | 8.60 | -0.0100 | -2.9e-6 | 186 |

Both cubic terms count in the model's IIP3. At tt the gm alone would give about +6.5 dBm and the TIA term alone about +4.3 dBm, and the two add. The fundamental of the model stays within 0.1 dB of its small-signal gain up to -30 dBm a tone, and its hard clip sets in near -27 dBm. `make linearity` fits an IIP3 of 2.07 dBm at tt over -60 to -30 dBm a tone, with free slopes of 1.000 and 2.982 (Model linearity). The lowest level reads 0.4 dB off the others, because its IM3 of -163 dBV nears the model's own floor.

### Failures and findings

The blocking capacitor first read 6.2 pF from the test current alone, where its four units hold about 4 pF. Part of the test current leaves the quad node through the off switch and the node's wiring, so the voltage across the capacitor over the pin current understates its impedance. The bench now solves the blocking admittance and the quad node's leak together from the current balance of the driven and the injected runs, which gives 4.64 pF at tt.

The gm's IM3 is not symmetric. At tt the product at 2.48 GHz is 10 dB above the one at 2.42 GHz (-53.4 against -63.0 dBc at 21.7 mV a side), and both grow with the square of the tone level, by 14.7 and 15.3 dB from 21.7 to 52.3 mV. The same run at reltol 1e-4 reads the same figures, so they are not the solver's. The larger product is mostly in quadrature with the cube of the tones, and the fundamental falls by 0.9 % between the two levels. A memoryless cubic cannot hold both products, so the model takes the larger one and makes it compressive, which is the sign of the fundamental's compression.

The model reads 0.3 to 0.7 dB above the transistors at every corner. RF and CF are taken with the TIA fed through 330 Ohm a side, while the offset multiplier of the running quad points to about 250 Ohm. The TIA deck at tt through 250 Ohm a side gives a transimpedance at 4 MHz of 1472 Ohm against 1551 Ohm through 330 Ohm, 0.45 dB lower, which accounts for most of the difference. The 330 Ohm source was kept, since the row holds at every corner with it.

With the 40 pF TIA shunt the difference grew. The CI run of commit 47fea92 reads cg_error_db = 0.66, 0.48 and 0.91 dB at tt, ss_cold and ff_hot (model 27.29, 26.55 and 27.34 dB against 26.63, 26.07 and 26.44 dB on transistors), so the row holds by 0.09 dB at ff_hot. Taking RF and CF through the resistance of the running quad would remove most of it. That run also sets TIA_A3, which the design review ties to the 330 Ohm source of the TIA two-tone row, so the change has not been made, and the small margin is stated in the datasheet.

A linear drift fitted together with the IF tone was tried, so that the conversion-gain window could start before the offset settles. Over one IF period a sine and a ramp are not orthogonal, and a plain linear detrend removed part of the tone (19.0 dB in place of 26.35 dB). The fit with the tone in it read 26.24, 26.32 and 26.34 dB for windows from 50, 75 and 100 ns, no closer than the plain DFT (26.30, 26.35 and 26.35 dB). The bench uses the plain DFT from 80 ns, which cut the transistor run from 400 to 330 ns.

$SIGNOFF_HEADER of a command bench holds the corner's .lib lines, seed, temperature, options and vdd, but no osdi or set lines. signoff points SPICE_USERINIT_DIR at a .spiceinit of its own that holds them, and the bench's ngspice runs read it there. The bench also moves any control command found in the header into a .spiceinit of its run folder.

### Planted fault

tests/faults/tia_tail_fingers.patch draws the TIA input pair's tail source with 4 fingers of 5 um in place of 16, so the pair runs at 50 uA. The model bench at tt on a patched copy of the project (`make netlists`, then `signoff sim signoff/tumbler_quad.toml model --corner tt`) gave iip3_dbm = -14.49 dBm, which misses the row, with the TIA's IM3 at -50.5 dBc for 57 mV a tone and TIA_A3 = +1.22 1/V^2. It also gave cg_error_db = 1.83 dB (21.68 dB for the model against 19.85 dB for the transistors), because the TIA's loop gain at the IF then depends more on its source than the 330 Ohm runs show. Other slips were tried on the TIA deck alone at tt first. Doubling or quadrupling the bias diode's width raised the IM3 to -66 and -60 dBc but cut the gain by 1.1 and 4 dB, so the IIP3 referred to the input moved little. A tenfold longer or shorter output common-mode divider resistor moved the output common mode to 0.32 or 0.83 V and raised the IM3 only to -71.5 and -81.9 dBc.

## Logic bench and flow

### Logic bench

The bench `logic` runs trim_search around the real-number model of the channel in Icarus (`iverilog -g2012`). Seventeen copies of the model, each with its own trim_search, share one LO and one clock. The LO is a 0.3 V peak sine a side at 2.44 GHz from time 0, driven straight into lo_p and lo_n because the model's LO inputs have no impedance. The clock runs at 20 MHz, rst_n is released at 212.5 ns, and half is driven by done as in tumbler_quad. The model keeps its nominal parameters and its 10 ps step.

Each copy works out where its search must end from the model's own parameters: the TIA offset times the offset gain of the running quad (1 + RF/RQ), the DAC step and zero code, and the comparator offset. A case that sits within 0.05 steps of a decision level is itself a failure. The checks are the following:

- While rst_n is low, and right after a reset in the middle of a search, the code is 16 and done is low.
- The first trial is code 16, at least WAIT + 2 edges after the release.
- Every decision clears or keeps the bit under trial as the settled IF of that code calls for, and sets the next bit, or raises done after the last one.
- Every decision reads a strobe of its own trial code, taken at least 70 ns after that code was set (the stale decision of finding R8 in the design review).
- The code never moves after done, and done rises within 24 edges of the release.
- half follows done at every edge. 150 ns after done the residual differs from the one before the last decision by the last code change plus half a step, within 3 % of a step.
- Inside the trim range the residual lies within half a step of the comparator threshold. Beyond it the search ends at code 0 or 31 and the residual stays outside on the side of the offset.

| Cases | TIA offset | Code |
|---|---|---|
| across the range | centred in codes 0, 1, 6, 11, 15, 16, 20, 25, 30 and 31 | as named |
| beyond the range | +3.20 and -3.20 mV (about +24.9 and -24.9 mV at the IF) | 0 and 31 |
| finding R8 | 0.643 mV (5 mV at the IF) | 10 |
| comparator offset | COMPARATOR_OFFSET +2 mV and -1.5 mV | 12 and 21 |
| reset mid-search | rst_n low at 762.5 ns for 100 ns (after two decisions) and at 970 ns for 30 ns (after four) | 22 and 8 |

`signoff sim signoff/tumbler_quad.toml logic --corner tt --out build/signoff/logic` printed failures = 0 and reset_unknowns = 0, with every case at its expected code and the residual at the comparator threshold (2.000 and -1.500 mV in the comparator cases, -0.444 mV in the 5 mV case, whose position lies 0.07 steps from a decision level). The run took 104 s of CPU, nearly all of it in the search run.

### Reset test

The reset test runs three copies of trim_search alone, with clk and rst_n low from time 0. cmp is x on the first copy and z on the second until the release, and driven on the third from time 0, from a seeded random sequence 300 ps after each falling edge. Every copy takes the same sequence after the release. trim and done are read 1 ps after time 0 and after every clock edge until all three searches have ended, and each reading with an x or z bit counts in reset_unknowns. The test takes 10 ms. A copy of trim_search whose synchroniser has a synchronous reset (the planted case of the logic bench's tests) gives reset_unknowns = 3, one for each copy at time 0.

The Icarus on this machine (13.0) returns 1 from $isunknown of a concatenation whatever its bits, so the first reset test counted every reading. The test now reduces trim and done with XOR, whose result is x when any bit is x or z.

### Flow of trim_search

The bench `flow` (benches/flow/flow.sh) runs the kit's stock OpenROAD flow on rtl/trim_search.sv, read by the slang front end, with its work folders under the run folder. It repairs both corners (CORNERS = slow fast, with the 1.08 V, 125 C and 1.32 V, -40 C Liberty), with a hold margin of 0.1 ns. The clock tree uses clusters of 8 and buffers every 100 um. Routing tracks lie on the cells' grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5) with a layer adjustment of 0.3. Fill without decap cells is placed before detailed routing. The flow's LVS is not run.

The SDC clocks clk at 50 ns. cmp arrives 0.3 to 5 ns after the falling edge that strobes the comparator, and the outputs have 0 to 10 ns and 20 fF. rst_n is asynchronous and passes the two synchroniser flip-flops, so it is bounded to 10 ns and has no hold check. After routing, OpenSTA reads the final design with the flow's OpenRCX parasitics (one extraction, used at both corners), propagates the clock and derates by 5 % (late 1.05, early 0.95). A run whose check_setup is not clean fails.

| Figure | Value |
|---|---|
| route_violations | 0 (37 after the first pass, 10 after the second, 0 after the third) |
| setup_slack_ns, slow corner | 9.728 (the 10 ns bound on rst_n) |
| setup slack between registers, to the outputs, from cmp | 47.97, 38.84, 19.26 ns |
| hold_slack_ns, fast corner | 0.131 (second_cycle through an XOR back to itself) |
| hold slack to the outputs, from cmp | 0.26, 25.26 ns |
| cells after synthesis | 61, 1181 um2, of which 15 flip-flops hold 735 um2 |
| after the flow | 5 clock buffers and 11 repair buffers (one for hold), 1299 um2 of cells in a 103.7 um square die floorplanned at 25 % utilisation |
| run time | 17 s for the flow's steps, 57 s of wall time and 69 s of CPU for the whole bench |

These come from `signoff sim signoff/tumbler_quad.toml flow --corner tt --out build/signoff/flow`. The slack between registers, to the outputs and from cmp was read from the same final design with the same corners and derates. The design's reset is asynchronous, so its recovery and removal checks count in the figures, at 48.66 ns and 0.209 ns.

At 35 % core utilisation the core was 52.9 um wide and the kit's power grid stopped (PDN-0185), because its ring and TopMetal2 straps need more width. The utilisation is now 25 %.

### Planted fault

tests/faults/search_one_cycle.patch sets second_cycle in the decision branch where it should clear it, so after the first bit trim_search decides one bit every clock cycle. Each decision then reads a strobe taken 25 ns after its trial code was set, when the IF has covered about 80 % of the step. The logic bench on a patched copy of the project (`make cosim`, then `signoff sim signoff/tumbler_quad.toml logic --corner tt`) printed failures = 112, so the row logic_bench was missed. Every search that passed the first bit broke the strobe check, and five cases ended one or two codes away (19 for 20, 12 for 11, 11 for 10 in the 5 mV case, 24 for 22 and 7 for 8 after the resets). reset_unknowns stayed 0.

## IIP2 over the mismatch samples

The row iip2 is judged on the model, whose quad carries the switches' own second-order term SWITCH_A2 and the LO duty-cycle error LO_DUTY_ERROR. Both come from one two-tone transistor run of the whole channel for each mismatch sample (bench model_mismatch, benches/model_mismatch/mismatch.py).

### Transistor run

The deck instantiates tumbler_quad as xq with the ports and instance name of the trim deck, and nothing placed ahead of it draws mismatch, so sample k of this bench is trim sample k. This was checked at seeds 8 and 9 with operating points of both decks: the bias, vcm and lo_buffer output nodes agreed within 0.1 nV at each seed and differed between the seeds. The trim code is held at 16 with half low through 100 Ohm, the clock is parked low through 50 Ohm so that no comparator kick lands on the 20 MHz tone, and the IF outputs carry 1 pF and the comparator. The summing nodes are left to the TIA, because summing nodes held by a source show the switches only their on-resistance (design review, R15).

Two tones at 2.460 and 2.464 GHz of 12.5 mV peak each, from 50 Ohm a side, reach the pads at -26.9 dBm each (differential, 100 Ohm, -26.88 to -26.96 dBm over the samples). With the LO at 2.44 GHz they land at 20 and 24 MHz and their IM2 at 4 MHz. A third source of 0.625 mV a side at 2.442 GHz (-52.8 dBm at the pads) gives the gain of a wanted signal at 2 MHz in the same run. The run lasts 800 ns, and every figure is a DFT over 300 to 800 ns, which holds two periods of 4 MHz and one of 2 MHz. The gate duty cycles are read over the last 10 ns, as the model bench reads them, and LO_DUTY_ERROR is half the difference of the gate_p and gate_n errors.

At 25 mV a side the tones reach the pads at -20.9 dBm and the IF tones 0.37 V peak differential. From 12.5 to 25 mV the IM2 of sample 1 grew from 70 to 538 uV (3 dB/dB), from 6.25 to 12.5 mV from 19.4 to 70 uV (1.85 dB/dB), and at 25 mV the model clipped at its output swing, with 2.96 mV of IM2 before any switch term. The bench therefore uses 12.5 mV, where the IM2 is near square law. The IM2 of sample 1 over 250 ns windows starting at 250 to 550 ns stayed within 2 % of its mean. The wanted signal moved the IM2 of sample 2 by 0.6 % over the kept window (183.5 against 184.7 uV without it).

### Model runs

The model keeps its tt defaults, takes LO_DUTY_ERROR from the run and gets the pad amplitudes of the two tones. Its IM2 phasor is taken at SWITCH_A2 = 0 and 1, and SWITCH_A2 is solved on that line so that the size of the model's IM2 equals the transistors'. Of the two roots, the one whose IM2 lies nearer the transistors' in phase is kept, with both phasors referred to the product of the tones at the pads. A third run with the solved term must then give the transistors' IM2 within 1 %, or the bench fails. The solved run is also the row's two-tone run.

IIP2 is 2 P_tone - P_IM2, where P_IM2 is the IM2 at the IF referred to the pads through the conversion gain of a wanted signal at 4 MHz, since that is the channel on which the IM2 falls. The model's gain is taken from a model run at 2.444 GHz. The transistor run holds no 4 MHz tone, so the transistors' gain at 4 MHz is their gain at 2 MHz less the model's own step from 2 to 4 MHz (0.47 dB with the model's first defaults). This reads 25.7 to 26.2 dB over the samples, against 26.33 dB from the cg bench at tt. The bench also prints iip2_tone_referred_dbm, in which the IM2 is referred through the model's gain at the tones' own IF of 20 and 24 MHz. The TIA's roll-off makes that figure 6.9 dB lower, and it does not describe the wanted channel.

Without the switch term the model's IM2 comes from its TIA cubic acting on the two tones with the output offset of the mid code, because the two gm sides carry the same a2. With its first defaults that gives about +102.4 dBm, and the model's 4 MHz gain is 26.84 dB, 0.6 to 1.2 dB above the transistors' estimate, so iip2_dbm reads 0.6 to 1.2 dB above iip2_transistor_dbm.

### Ten samples

The figures below are those of the TIA before the IIP2 attempts. They come from `make iip2`, which runs `signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples 10 -j 4 --out build/signoff/mismatch` and writes doc/iip2_samples.csv, with mixer_core extracted and the other cells from their schematics:

| Sample | iip2_dbm (model) | iip2_transistor_dbm | IM2 (uV) | SWITCH_A2 (1/A) | LO_DUTY_ERROR |
|---|---|---|---|---|---|
| 1 | 48.98 | 48.20 | 71.0 | +0.913 | +0.00201 |
| 2 | 40.76 | 39.90 | 183.5 | -2.344 | +0.00828 |
| 3 | 43.79 | 42.71 | 129.4 | +1.657 | +0.00304 |
| 4 | 39.66 | 39.02 | 206.0 | -2.662 | +0.01102 |
| 5 | 46.29 | 45.46 | 97.0 | -1.240 | -0.00074 |
| 6 | 40.84 | 39.99 | 180.7 | -2.323 | -0.00553 |
| 7 | 51.35 | 50.48 | 53.9 | +0.696 | +0.00326 |
| 8 | 52.95 | 52.05 | 45.1 | -0.575 | -0.00352 |
| 9 | 39.12 | 38.10 | 221.3 | +2.837 | +0.00446 |
| 10 | 41.97 | 40.82 | 160.9 | -2.041 | -0.00003 |

The worst is sample 9 at 39.12 dBm, and sample 4 misses as well at 39.66 dBm, so the row is missed by 0.88 dB. The IM2 follows the duty-cycle error only loosely: sample 10 has almost none and the fifth largest IM2. The model's IM2 lies within 28 degrees of the transistors' in phase for eight samples, and 63 and 88 degrees off for samples 8 and 7, whose IM2 is the smallest.

Each transistor run took 117 to 125 s of CPU and the five model runs of a sample 10.5 to 13.4 s. The whole run took 6.6 minutes of wall time and 22.2 CPU minutes on 4 cores.

## IIP2 attempts

The first ten-sample run missed the row at samples 9 and 4 (IIP2 over the mismatch samples). Each attempt was screened on the worst sample with the bench's own script, the header of that seed and a netlist edited from the run's, and then run over the ten samples with the command of `make iip2` into its own folder. tia_loop was run at tt, ss_cold and ff_hot and at the three crossings of benches/crossings.toml, and cg at tt. The model kept its previous tt defaults through the three attempts.

A copy of the transistor deck that also saved the summing and quad nodes was run on sample 9 first. Over the window the summing nodes carried 26.8 mV differential at 20 MHz, 21.2 mV of common mode at 4 MHz and 3.1 mV of common mode at 2 f_LO (4.88 GHz), and the quad nodes 35.8 mV differential at 2.46 GHz. The IF output common mode moved by 21.7 mV at 4 MHz, against the 0.22 mV of differential IM2. With the summing-node sinks M9P and M9N drawn without mismatch (which also moves the draws of trim_dac and the comparator) the IM2 read 217 against 221 uV, so the sinks do not turn that common mode into a difference.

| Attempt | Change | Sample 9 (dBm) | Worst of ten (dBm) | tia_phase_margin at tt, ss_cold, ff_hot (deg) | Kept |
|---|---|---|---|---|---|
| 1 | CSH from 10 to 40 pF (164 by 164 um) | 43.99 | 42.85 (sample 6) | 61.4, 63.3, 58.4 | yes |
| 2 | CSH at 10 pF, and CGP and CGN of 20 pF (116 by 116 um) from sum_p and sum_n to vss | 49.29 | 44.19 (sample 2) | 68.3, 71.0, 63.9 | no |
| 3 | attempt 2 with CSH at 40 pF | 54.43 | 50.03 (sample 2) | 59.5, 61.2, 56.9 | no |

Before the attempts the margins were 72.6, 75.2 and 67.9 degrees.

### Attempt 1: a larger differential shunt

CSH went from 82 by 82 um to 164 by 164 um (10 to 40 pF), to lower the impedance that the summing nodes show the tones at 20 and 24 MHz and so the swing that the switches see. On sample 9 the summing-node difference at 20 MHz fell from 26.8 to 22.1 mV, the quad difference at 2.46 GHz from 35.8 to 28.7 mV and the IM2 from 221 to 130 uV, which gave 43.99 dBm. CSH of 20 pF gave only 40.08 dBm there. A size change draws the same mismatch, so the ten samples are those of the first run. They gave 42.85 dBm at sample 6 and 55.48 dBm at sample 7, so the row was met by 2.85 dB.

The larger input capacitance lowers the differential loop's feedback factor, and its phase margin fell by 9.5 to 11.9 degrees, to 58.4 degrees at ff_hot and 55.2 degrees at the ss_cold_bcs crossing. The common-mode margins did not move, and tia_start read the same as before within 0.2 uV. cg at tt read 26.60 dB (26.33 dB before), and nf_dsb rose by 0.37 to 0.57 dB, to 7.24 dB at ss_cold. The whole channel (bench channel, three corners) settled at 324.05, 351.03 and 375.48 ns with conversion gains of 26.66, 26.13 and 26.38 dB, and drew 8.39 mW at tt.

The attempt was kept. The model bench at tt then read FEEDBACK_CAPACITANCE = 6.58 pF in place of 9.41 pF, because the TIA fed through 330 Ohm a side now falls less between 100 kHz and 4 MHz, and TIA_A3 = -5.6e-3, GM_P_A1 = 24.2 mS, cg_error_db = 0.66 dB and iip3_dbm = 1.65 dBm. The model's defaults were moved to these tt figures (the two gm sides kept equal), so the model's 4 MHz gain rose from 26.84 to 27.29 dB.

### Attempt 2: common-mode capacitors on the summing nodes

CSH shunts only the difference of the summing nodes, which are the sources of the switches, and leaves their common mode to the TIA's input stage. A common mode there moves the gate-source voltage of all four switches together, and a switch mismatch can turn that into IM2. CGP and CGN, 20 pF each from sum_p and sum_n to vss, were added to the TIA's feedback network, with CSH back at 10 pF.

The screen on sample 9 gave them no mismatch of their own, so that every other draw stayed the same. The 2 f_LO common mode on the summing nodes fell from 3.1 to 0.21 mV and the IM2 from 221 to 68 uV, while the 4 MHz common mode moved only from 21.2 to 18.0 mV, which points to the 2 f_LO common mode as the main path. 5 and 10 pF a side gave 151 and 111 uV. In the schematic the two capacitors come last in tia_net and draw their own mismatch, which shifts the draws of trim_dac and the comparator but not those of the bias, the lo_buffer, the core or the rest of the TIA. Over the ten samples IIP2 runs from 44.19 dBm at sample 2 to 72.64 dBm at sample 6, so the row is met by 4.19 dB. Samples 2 and 5 are now the lowest (44.19 and 44.95 dBm), and the IM2 of sample 5 rose from 97 to 114 uV, so a second path with another phase remains.

The capacitors also load the input common-mode loop and add 10 pF to the differential input. At tt, ss_cold and ff_hot the differential margin is 68.3, 71.0 and 63.9 degrees, the output common-mode loop 59.9, 63.3 and 58.1 degrees (from 62.0, 64.7 and 63.3) and the input common-mode loop 67.4, 65.2 and 73.6 degrees (from 89.4, 87.3 and 95.4). At the crossings the lowest margins are 60.2 degrees (differential, ss_cold_bcs), 56.5 degrees (output common mode, ff_hot_low) and 62.7 degrees (input common mode, ff_hot_wcs). cg at tt reads 26.43 dB (26.33 dB before) and nf_dsb 6.46, 6.79 and 6.48 dB (from 6.38, 6.67 and 6.42). tia_start reads 2.73, 4.78 and 2.71 mV at the outputs and 0.11, 0.16 and 3.48 mV at the summing nodes. The two capacitors take about 27,000 um2 in the TIA.

The whole channel (bench channel, three corners) then printed no settle_ns. Over the last 100 ns before rst_n the smoothed output common mode still moved by 5.6, 10.6 and 5.5 mV about its mean at tt, ss_cold and ff_hot, where the measure allows 2.5 mV. At tt it rose from 429 mV at 250 ns to 517 mV at 450 ns and fell back to 511 mV by 500 ns, a slow swing that the baseline, settled at 324 ns, does not show, and the input common-mode loop had lost 22 degrees of margin. The startup row would be lost, so the attempt was not kept.

### Attempt 3: both shunts

CSH went back to 40 pF with CGP and CGN in place, to take the remaining path of samples 2 and 5. Screened with the netlists of attempt 2's run, sample 2 gave 50.03 dBm and sample 5 50.15 dBm, and 45.82 and 46.28 dBm with CSH at 20 pF. The draws are those of attempt 2. Over the ten samples IIP2 runs from 50.03 dBm at sample 2 to 71.77 dBm at sample 6.

The differential margin is 59.5, 61.2 and 56.9 degrees at tt, ss_cold and ff_hot, which holds the row, but it reads 54.1 degrees at the ss_cold_bcs crossing, below 55. The attempt carries the capacitors of attempt 2, whose channel run missed the startup row, and its own channel run was not made. It was not kept.

### Ten samples with the kept TIA

`make iip2` on the kept design, with the model's new defaults (mixer_core extracted, the other cells from their schematics):

| Sample | iip2_dbm (model) | iip2_transistor_dbm | IM2 (uV) | SWITCH_A2 (1/A) | LO_DUTY_ERROR |
|---|---|---|---|---|---|
| 1 | 53.27 | 52.55 | 46.9 | +0.551 | +0.00201 |
| 2 | 46.43 | 45.63 | 103.4 | -1.199 | +0.00828 |
| 3 | 48.30 | 47.28 | 83.5 | +0.974 | +0.00306 |
| 4 | 47.95 | 47.40 | 86.0 | -1.006 | +0.01102 |
| 5 | 48.23 | 47.46 | 84.1 | -0.975 | -0.00074 |
| 6 | 43.29 | 42.51 | 147.9 | -1.724 | -0.00554 |
| 7 | 55.92 | 55.13 | 34.5 | -0.400 | +0.00327 |
| 8 | 49.96 | 49.12 | 68.8 | +0.805 | -0.00352 |
| 9 | 44.44 | 43.50 | 130.1 | +1.517 | +0.00446 |
| 10 | 50.91 | 49.82 | 62.1 | -0.715 | -0.00003 |

The worst is sample 6 at 43.29 dBm, so the row is met by 3.29 dB. The transistor figures are 0.5 to 1.1 dB lower, because the model's 4 MHz gain of 27.28 dB lies above the transistors' estimate of 26.19 to 26.73 dB. The IM2 of every sample is that of attempt 1's run, and the model now gives +96.65 dBm without the switch term. Each transistor run took 125 to 173 s of CPU and the model runs of a sample 12.1 to 20.0 s, while other simulations shared the machine. The whole run took 7.9 minutes of wall time and 26.2 CPU minutes on 4 cores. With the kept TIA, trim, offset_mult, tia_twotone, cmp_offset and dac_search were not rerun, nor the model bench at ss_cold and ff_hot or the crossings beyond tia_loop.

## Linearity on transistors

### Two-tone runs of the whole channel

The model bench now also runs the whole channel on transistors with two tones, through the deck that model_mismatch uses (benches/model/twotone.sp): code 16 with half low through 100 Ohm, the clock parked low through 50 Ohm, 1 pF and the comparator on each IF output, and the tones from 50 Ohm a side. A source of 2.72 mV a side puts each tone at -40.0 dBm on the pads at tt (-39.8 to -40.5 dBm over the corners). Pair A (2.4430 and 2.4435 GHz) is the model's own pair, with both tones and both IM3 products in band, and is read over 250 ns to 2.25 us. Pair C (2.446 and 2.448 GHz) puts the tones at 6 and 8 MHz and is read only at 2 f1 - f2 (4 MHz) over 250 to 750 ns, because its IM2 at 2 MHz would otherwise share a bin with the IM3 of a pair 2 MHz lower. Each product is referred through the output of the tone next to it, with the geometric mean of the two pad levels as the tone level. iip3_transistor_dbm is the lowest of the three intercepts and is held by the row iip3_transistors (at least -12 dBm at every corner). Pair A and the two rows later moved to a bench of their own, model_check, and the model bench kept pair C for its fit (Time of the model bench).

A copy of the pair C deck at tt that ran to 800 ns gave -4.72, -6.63, -6.77, -6.85 and -6.85 dBm for windows starting at 100, 150, 200, 250 and 300 ns, so the offset's settling leaks into the 4 MHz bin before about 200 ns and the windows start at 250 ns.

`signoff sim signoff/tumbler_quad.toml model --corner tt`, then `--corner ss_cold,ff_hot -j 2`, on the design as signed off (extracted mixer_core, the other cells from their schematics):

| Corner | Pair A, 2 f1 - f2 (dBm) | Pair A, 2 f2 - f1 (dBm) | Pair C (dBm) | Model, pair A (dBm) | CPU of the two runs (s) |
|---|---|---|---|---|---|
| tt | -7.68 | -7.71 | -6.85 | +1.95 | 358 and 110 |
| ss_cold | -11.13 | -10.79 | -11.70 | +0.88 | 360 and 117 |
| ff_hot | -1.41 | -4.59 | -2.03 | +0.35 | 396 and 131 |

At tt and ss_cold these agree with the architecture's figures within 0.1 dB. At ff_hot the architecture gives -2.8 dBm at pair A and -6.8 dBm at pair C, which these runs do not reproduce. The model reads 5 to 12.6 dB above the transistors.

### Model conversion gain through the quad's resistance

The TIA run of the model bench now takes RF and CF from its transimpedance through 246 Ohm a side, the model's QUAD_RESISTANCE (RF over the offset multiplier less one, offset_mult at tt), and keeps 330 Ohm a side for the two-tone run that sets TIA_A3. The same runs as above gave cg_error_db = 0.147, 0.060 and 0.372 dB at tt, ss_cold and ff_hot, where the CI run of commit 47fea92 read 0.66, 0.48 and 0.91 dB. FEEDBACK_RESISTANCE and FEEDBACK_CAPACITANCE read 1599 Ohm and 8.42 pF at tt (1668 Ohm and 6.58 pF through 330 Ohm).

## IIP3 on transistors

The IM3 of the channel on transistors is made by the common mode of the summing nodes at the second-order frequencies of the IF signal, which the switch quad mixes with the differential signal. The TIA's pseudo-differential output stage (M3P and M3N, near weak inversion) draws a common-mode current at 2 f1, f1 + f2, 2 f2 and f2 - f1 from the differential swing. The output common-mode loop has no gain left at 12 to 16 MHz, so the outputs carry about 1 to 2 mV of that common mode, and the summing nodes follow it through RF and CF, because nothing holds their common mode at those frequencies. The input common-mode loop crosses near 1.9 MHz, and the blocking capacitors are 3.3 kOhm at 12 MHz. The switches turn on where their gate passes the summing-node voltage plus a threshold, near 0.75 V at tt, while the two LO phases cross near 0.58 V. Each side of the quad therefore has a gap of about 9 % of the period in which both its switches are off, and the width of that gap moves with the summing-node common mode. The conversion gain moves with it by 6.2e-4 per mV, and a common mode at 2 f1 times the tone at f2 lands on 2 f1 - f2.

### Two-tone run

The deck instantiates tumbler_quad as the model_mismatch bench does, with the trim code held at 16 with half low through 100 Ohm, the clock parked low through 50 Ohm, and 1 pF and the comparator on each IF output. The LO is 0.3 V peak a side from 50 Ohm at 2.44 GHz. Each tone is 2.236 mV peak a side from 50 Ohm, which reaches the pads at -41.5 to -42.2 dBm (difference of rf_p and rf_n across 100 Ohm). Pair A is 2.4430 and 2.4435 GHz, with its IM3 at 2.5 and 4.0 MHz and a DFT over 300 ns to 2.3 us. Pair C is 2.446 and 2.448 GHz, with the IM3 read at 4.0 MHz (2 f1 - f2) and a DFT over 300 to 800 ns. IIP3 is P_in + (P_tone - P_IM3) / 2, with P_in the pad power of one tone (geometric mean of the two) and P_tone the output tone (geometric mean), and for pair A the lower of the two products' figures. For pair C a second figure refers the IM3 to the pads through the 4 MHz gain of the cg bench, as the IIP2 bench does, and the tone-referred figure is the one used. The core is extracted and the other cells come from their schematics. A pair C run takes 125 to 135 s of CPU.

| Pair | tt (dBm) | ss_cold (dBm) | ff_hot (dBm) |
|---|---|---|---|
| A | -7.50 | -11.07 | not run |
| C, tone-referred | -6.72 | -11.82 | -4.82 |
| C, 4 MHz gain | -6.16 | -11.23 | -4.30 |

Pair A at tt and ss_cold and pair C at tt and ss_cold agree with the earlier runs (-7.7 and -11.1 dBm, -6.9 and -11.7 dBm). Pair C at ff_hot reads 2.0 dB above the earlier -6.8 dBm.

### Swings

At tt with pair C (pads at -41.8 dBm a tone), before the change:

| Node | Tones | IM3 at 2 f1 - f2 | Common mode at f2 - f1, 2 f1, f1 + f2, 2 f2 | Common mode at 2 f_LO |
|---|---|---|---|---|
| gm outputs | 6.4 and 6.6 mV differential at RF | 1.3 uV at 2.444 GHz | | 5.7 mV |
| quad nodes | 6.1 and 6.2 mV differential at RF | 1.5 uV at 2.444 GHz | 0.36, 0.84, 1.46, 0.51 mV | 6.1 mV |
| summing nodes | 3.7 and 4.2 mV differential at 6 and 8 MHz | 1.8 uV at 4 MHz | 0.36, 0.84, 1.46, 0.51 mV | 3.2 mV |
| IF outputs | 72.4 and 64.7 mV differential | 21.4 uV at 4 MHz | 0.46, 1.15, 2.12, 0.78 mV | 2.7 mV |

The IM3 at the gm outputs and quad nodes lies 74 dB below the tones, and at the IF outputs 70 dB below them.

### Changes one block at a time

Each change was made on a copy of the pair C deck at tt. Ideal elements were used in these runs only, to trace the mechanism.

| Change | IM3 at 4 MHz (dBV) | Move (dB) | IIP3 (dBm) |
|---|---|---|---|
| none | -93.40 | | -6.72 |
| TIA replaced by ideal amplifiers of gain 1e4 on each side, with linear RF, CF and CSH | -119.51 | -26.1 | +7.43 |
| the same with a gain of 20, so that the summing nodes show about 80 Ohm as the real TIA does | -121.67 | -28.3 | +6.51 |
| pads driven from 1 mOhm | -88.82 (pads at -40.1 dBm) | | -6.42 |
| gates driven by ideal square waves, 20 ps edges crossing at vdd/2 | -96.97 | -3.6 | -4.78 |
| gates as ideal trapezoids with 60 ps edges crossing at 0.6, 0.75 and 0.9 V | -94.58, -93.20, -76.98 | -1.2, +0.2, +16.4 | -6.05, -6.69, -14.82 |
| gm output held at its DC level, its current copied into the blocking capacitors | -80.68 | +12.7 | -10.62 |
| 10 pF from each summing node to ground | -104.01 | -10.6 | -1.39 |
| series traps at 2 f_LO (1 pF, 1.06 nH, 1 Ohm) from each summing node to ground | -95.78 | -2.4 | -5.52 |
| 50 Ohm to the common mode only, at the IF outputs | -103.92 | -10.5 | -1.46 |
| 50 Ohm to the common mode only, at the summing nodes | -111.24 | -17.8 | +2.20 |

The ideal TIA removes the IM3 even where it leaves the summing nodes the real TIA's impedance, so the gm output swing and the switch resistance are not the source. Holding the gm output adds IM3, because the quad then sees an ideal current source and the quad nodes lose their path at the IF. Removing the 2 f_LO common mode from the summing nodes (3.15 to 0.38 mV) moves the IM3 by only 2.4 dB. The TIA alone with 7.8 mV of 2 f_LO common mode on its inputs showed the same IM3 as without it (4.92 against 5.00 uV). The common mode at the second-order IF frequencies is what counts. The 10 pF capacitors bring it at 12 MHz from 0.84 to 0.33 mV, and holding either common mode removes most of the product.

The TIA alone at 6 and 8 MHz, fed through 330 Ohm a side from grounded sources, gives -84 dBc, and its summing nodes carry 0.14 mV at 12 MHz because the sources hold their common mode. Fed from a floating source with 4 pF from each summing node to ground, as the blocking capacitors load them in the channel, it gives -74 dBc with 1.23 mV at 12 MHz. The conversion was then placed with a common mode of 1 mV at 2 MHz forced on the summing nodes and one tone at 6 MHz. With the TIA replaced by an ideal amplifier that senses the difference only, the channel gave 59.9 uV at 4 MHz against 96.8 mV, which is 6.2e-4 per mV. The TIA alone gave 0.98 uV against 83 mV, 1.2e-5 per mV. At tt the switch gates rise and fall with 10 to 90 % times near 69 ps (18 to 25 mV/ps), the phases cross at 0.57 to 0.58 V, and both gates of a side sit below 0.75 V for 8.9 % of the period. A shift of the turn-on level by 1 mV widens that gap by about 4.9e-4 of the period, close to the measured 6.2e-4. The two paths, 0.84 mV at 12 MHz times the 8 MHz tone and 0.36 mV at 2 MHz times the 6 MHz tone, give 16.8 and 8.1 uV at 6.2e-4 per mV, against the 21.4 uV that the run shows.

### Attempts

The summing nodes' common mode belongs to the input common-mode loop and its shunts, so the changes were made at the output common mode, which drives it. TIA changes were screened with tia_loop and with the floating TIA deck above, then run in the channel.

| Attempt | Change | Figures | Kept |
|---|---|---|---|
| 1 | CY2 halved with RY2 doubled, for a faster output loop | output loop margin 40.2 deg at tt; common mode at 14 and 16 MHz up by 1.5 and 2.9 dB | no |
| 2 | CY2 quartered with RY2 four times | output loop margin 22.4 deg at tt | no |
| 3 | M3P and M3N at half width, nearer strong inversion | differential loop gain at 4 MHz from 5.9 to 3.6; floating TIA deck -64.7 dBc | no |
| 4 | CFFP and CFFN from each output to cmfb, 0.25, 0.5 and 1 pF | summing-node common mode at 12 MHz down 4.4, 6.8 and 9.3 dB; differential margin at ff_hot 57.4 deg (0.5 pF) and 56.3 deg (1 pF); pair C at ss_cold -8.70 (0.5 pF) and -7.95 dBm (1 pF), at tt -1.54 dBm (1 pF) | 1 pF |
| 5 | attempt 4 with RZP and RZN from 5 to 7 kOhm (l 10 to 14 um) | differential margin 64.1, 66.5 and 60.3 deg at tt, ss_cold and ff_hot | yes |
| 6 | attempt 5 in the channel bench | settle_ns 290.95 at tt; no settle_ns at ss_cold, where the output common mode still fell from 466.9 to 460.8 mV over 400 to 500 ns (3.0 mV about its mean, 2.5 mV allowed) | no |
| 7 | attempt 5 with the output error amplifier at twice its width and current (MP5 16 um, M5A and M5B 16 um, M6A and M6B 12 um, 40 uA) | output loop crossing 4.7 MHz and margin 80 deg at every corner | yes |

The feedforward capacitors close a local loop from the output common mode through cmfb and M4P and M4N. It holds the output common mode at 12 to 16 MHz where the error amplifier has no gain, while the difference sees cmfb as a virtual ground and gains 1 pF of load on each output. That load took 2.1 deg from the differential margin at ff_hot, which the larger RZ gives back. The capacitors also hold cmfb for the outer loop, whose crossing fell from 8.9 to 2.3 MHz, next to the input loop at 1.9 MHz, and the start-up at ss_cold then crept. Doubling the error amplifier's gm moves that crossing back to 4.7 MHz.

### Kept change

tia_amp gains CFFP and CFFN (cap_cmim, 25.8 by 25.8 um, 1.0 pF) from out_p and out_n to cmfb, RZP and RZN go from 10 to 14 um (7 kOhm), and the output common-mode error amplifier is doubled: MP5 16 um in 4 fingers (40 uA), M5A and M5B 16 um by 2 um in 4 fingers, M6A and M6B 12 um by 2 um in 2 fingers, at the same current densities. The supply rises by 20 uA. mixer_core, tia_net and the input common-mode loop are unchanged.

### Figures after the change

Each figure comes from mixer_core extracted and the other cells from their schematics. The two-tone figures come from the deck above, and the others from the project's benches (`signoff sim signoff/tumbler_quad.toml BENCH --corner C`).

| Figure | tt | ss_cold | ff_hot | Before (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| IIP3, pair A (dBm) | -4.27 | -8.02 | -5.60 | -7.50, -11.07, not run |
| IIP3, pair C, tone-referred (dBm) | -0.64 | -7.63 | -5.72 | -6.72, -11.82, -4.82 |
| IIP3, pair C, 4 MHz gain (dBm) | -0.04 | -7.00 | -5.17 | -6.16, -11.23, -4.30 |
| cg_db (cg) | 26.55 | 25.93 | 26.42 | 26.60, 25.99, 26.46 |
| pm_deg (tia_loop) | 64.08 | 66.32 | 60.47 | 61.43, 63.32, 58.44 |
| out_cm_pm_deg (tia_loop) | 79.75 | 80.62 | 81.92 | 62.03, 64.73, 63.34 |
| in_cm_pm_deg (tia_loop) | 84.93 | 83.23 | 89.83 | 89.40, 87.30, 95.36 |
| settle_ns (channel) | 341.49 | 346.52 | 285.65 | 324.05, 351.03, 375.48 |
| cg_db (channel) | 26.61 | 26.07 | 26.34 | 26.66, 26.13, 26.38 |
| power_mw (channel) | 8.41 | 6.49 | 10.53 | 8.39 at tt |

Pair A at ss_cold is the lowest at -8.02 dBm, where the product at 2.5 MHz sets it (-6.52 dBm from the one at 4 MHz). At ff_hot the change moved pair C from -4.82 to -5.72 dBm while pair A reads -5.60 dBm, so at that corner another product of similar size remains. The summing nodes now carry 0.27, 0.30, 0.54 and 0.23 mV at f2 - f1, 2 f1, f1 + f2 and 2 f2 at tt, and 0.30, 0.30, 0.54 and 0.23 mV at ss_cold (0.40, 0.83, 1.52 and 0.61 mV before). gm_bias at tt reads 1.3043 mA, as before, since mixer_core and bias are unchanged. The model bench reads cg_error_db = 0.68 dB and iip3_dbm = 1.13 dBm at tt, and 0.93 dB and 0.05 dBm at ff_hot. model_mismatch at tt over samples 1 and 2 gives iip2_dbm = 60.49 and 46.99 dBm and iip2_transistor_dbm = 59.87 and 46.24 dBm (53.27 and 46.43, 52.55 and 45.63 dBm before), so the change does not lower the IIP2 of those samples. The other eight samples, the crossings, tia_start, noise, trim and the model bench at ss_cold were not rerun.

### Model

The model's quad multiplies the difference current by the LO square wave alone, and its TIA has a cubic term only, so it cannot make this product. The mechanism needs two terms. The TIA block gets a common-mode state, tia_common, driven by TIA_COMMON_A2 times the square of tia_linear through a first-order low-pass at the corner of the summing-node common mode. The quad block multiplies its output by (1 + QUAD_COMMON_GAIN * tia_common). At tt the summing nodes carry 0.118 V^-1 times the product of the two output tone amplitudes at f1 + f2, and 0.118 V^-1 times half the square of a tone at 2 f1, after the change (0.31 before), and 0.060 V^-1 at f2 - f1 (0.077 before). QUAD_COMMON_GAIN has a size of about 0.62 V^-1 (6.2e-4 per mV) at tt, with its sign set by the fit. Both come from the pair C run of the channel on transistors with the summing nodes saved, held as this run holds the blocks (tumbler_quad instantiated as in trim, code 16, clock parked, tones from 50 Ohm). TIA_COMMON_A2 is read from the common mode of the summing nodes at 2 f1 and f1 + f2 against the output tones, and QUAD_COMMON_GAIN is then solved so that the model's IM3 at 4 MHz matches the transistors', as SWITCH_A2 is solved for IM2. Pair A then checks the fit at the model's own tones.

## IM2 over mismatch

The IM2 of a mismatch sample is made by the mismatch of the TIA's amplifier and, less often, of the quad. Shunts that hold the common mode of the summing nodes lower it, so that common mode is its main path, which the TIA's amplifier turns into a difference. The gm, the LO buffer, the LO driver and the TIA's input common-mode loop add nothing that the runs can resolve. Common-mode shunts on the summing nodes lower the IM2 by about 3 dB over ten samples and keep every row, which is less than the median of +55 dBm that the work aims at, so the last part of this section plans, reviews and builds a trim of the quad switches, which meets both aims over thirty samples on transistors.

### Tracing by block

The transistor deck of model_mismatch (twotone.sp, extracted core) was run directly with ngspice, with the header that signoff writes for `--seed 3` (`.option seed=30000+k` for sample k) and mm_ok = 0 added to every MOS, rppd, rsil and cap_cmim instance outside the block under test. The blocks are the quad with its dummy (X43 to X47 of the extracted core), the LO driver (X7 to X10, X39, X40), the gm with its bias mirror, feedback resistors, couplers and blocking capacitors, the lo_buffer cell, and the tia cell (tia_amp with tia_net). Each run of a block is a draw of that block alone, so the blocks are compared as distributions.

The runs last 500 ns and read the IM2 over 250 to 500 ns, one period of 4 MHz, with the wanted signal removed because its 2 MHz tone has no whole period in that window. IIP2 is referred through the gain at 4 MHz, taken as the mean in dB of the two tone gains plus 9.91 dB, the step between them that the bench showed on samples 1 to 4 of seed 3 (9.86 to 9.96 dB). On samples 1 and 2 with full mismatch, 800 ns runs without the wanted signal gave 47.14 and 40.92 dBm over 300 to 800 ns against the bench's 47.11 and 40.90 dBm, and 46.81 and 41.11 dBm over 250 to 500 ns. Samples 3 and 4 read 41.68 and 42.04 dBm in the short window against the bench's 42.12 and 41.68 dBm, so the short window is within 0.44 dB of the bench. A window from 150 to 400 ns read 3.6 dB high on sample 1 and was not used.

Seed 3, samples 1 to 20, 250 to 500 ns:

| Block with mismatch | Samples | Median IIP2 (dBm) | Standard deviation (dB) | Worst IIP2 (dBm) | Median IM2 (uV) | Largest IM2 (uV) |
|---|---|---|---|---|---|---|
| every block | 20 | 43.6 | 4.3 | 36.7 | 129 | 295 |
| quad | 20 | 56.1 | 4.4 | 44.4 | 31 | 119 |
| LO driver | 20 | 57.7 | 0.1 | 57.5 | 26 | 26 |
| gm and blocking capacitors | 20 | 57.7 | 0.2 | 57.4 | 26 | 28 |
| lo_buffer | 20 | 57.6 | 0.7 | 55.9 | 26 | 32 |
| TIA (tia_amp and tia_net) | 20 | 45.4 | 7.5 | 33.9 | 106 | 397 |
| none | 1 | 57.8 | | | 25.7 | |

The TIA alone spreads as widely as the whole channel, and the quad alone reaches 101 and 119 uV in two samples of twenty. The LO driver, the gm and the lo_buffer stay within 6 uV of the channel without mismatch.

Within the TIA, three groups were drawn alone in the same way. The input common-mode loop (M7A, M7B, M7C, M8A, M8B, MP4, CY1, M10P, M10N, M11P, M11N) gave 25.5 to 25.8 uV over five samples, the figure of the channel without mismatch (25.7 uV, +57.8 dBm in this window), so its mismatch makes no IM2. tia_net (RFP, RFN, CFP, CFN, CSH, RSP, RSN, RSB, M9P, M9N) gave a median of 29 uV and at most 64 uV over eight samples, and the rest of tia_amp (bias, input pair, loads, output stage, compensation and output common-mode amplifier) a median of 55 uV and at most 269 uV over eight samples.

### Direction of the IM2

Referred to the product of the two tones at the pads, the IM2 of the samples lies along one line. Over the ten samples of seed 3 with the kept design (below), the seven samples above 60 uV lie within 15 degrees of -16 or +164 degrees and sample 3 (41.6 uV) within 39 degrees, and the two smallest (13.4 and 19.8 uV) sit near the IM2 of the channel without mismatch. The IM2 of a sample therefore behaves as one signed quantity, and the four samples of the earlier design at seed 3 lie on the same line.

Small deliberate asymmetries were put into the channel without mismatch (kept design, 250 to 500 ns) to find which of them moves the IM2 along that line. Each row gives the change of the IM2 phasor from the channel without mismatch, which reads 23.5 uV at 166 degrees in this window.

| Asymmetry | IM2 change (uV) | Direction (deg) |
|---|---|---|
| 1 pF more from sum_p to vdd (5 % of CGP) | 333 | 83 |
| RFP 1 % shorter | 51 | -144 |
| one quad switch (X46) 2 % wider | 30 | 171 |
| M9P 1 % wider (about 1 uA more from sum_p) | 86 | -45 |
| one LO driver pull-down (X39) 5 % wider | 0.6 | |

An asymmetry of the common-mode shunts or of the feedback resistors turns the summing-node common mode at 4 MHz into a difference, at its own phase. The quad switch moves the IM2 along the line of the samples, and a difference of the sink currents moves it 29 degrees off that line. The LO driver's edges do not matter at this level, which agrees with the loose tie between the IM2 and LO_DUTY_ERROR.

### Attempts

The screens used the trace deck with the shunts added without mismatch (mm_ok = 0), so that every draw stayed that of the sample. Startup was screened on a copy of the channel deck that stops at 530 ns, read with the channel bench's own settle measure.

| Attempt | Change | IM2, sample 2 full / sample 4 TIA only (uV) | Startup (ns) at tt, ss_cold, ff_hot | Kept |
|---|---|---|---|---|
| | kept design before this work | 173 / 397 | 324, 351, 375 | |
| 1 | CGP and CGN of 20 pF from sum_p and sum_n to vss, CSH at 40 pF | 57.5 / 117 | | no |
| 2 | CGP and CGN of 20 pF to vss, CSH 40 to 30 pF | 66.1 / 156 | none at tt | no |
| 3 | CGP and CGN of 40 pF to vss, CSH 20 pF | 94.3 / 98 | | no |
| 4 | attempt 2 with CY1 of 56 or 110 um, or with CGP and CGN of 10 pF and CSH of 35 pF | | none at tt | no |
| 5 | attempt 2 with RY1 (rppd, 20 um) in series with CY1 | | 378, none, 359 | no |
| 6 | attempt 5 with CGP and CGN to vdd | | 355, 365, 358 | no |
| 7 | attempt 6 with RY1 of 10 um | | 368, 381, 386 | yes |

CSH and the two shunts load the differential input with CSH plus half of one shunt, so CSH of 30 pF with 20 pF shunts keeps the differential loop of the 40 pF design, and its margins read those of the 40 pF design within 0.1 degree. The shunts add a pole of about 4 MHz to the input common-mode loop through RF/2. With them to vss and CY1 alone the output common mode crept by 5 to 10 mV over the last 100 ns before rst_n at tt. A lead resistor under CY1 (RY1) cancels that pole and lifts the input loop's margin from 67 to 89 degrees at tt (RY1 of 10 um). At ss_cold the channel still rang with the shunts to vss, because their summing nodes start at 0 V and the TIA's outputs at vdd, while shunts to vdd start with the supply, as the outputs do. With attempt 6 (RY1 of 20 um, about 10 kOhm), tia_start read 39.2 mV of summing-node common-mode error at the ff_hot_wcs crossing, against a limit of 20 mV. The summing nodes fell to 0 V after the start from vdd and were still 40 mV low after 1 us, where the same shunts without RY1 read 0.68 mV. RY1 of 10 um brings that to 15.5 mV. Neither a smaller clamp (M11P and M11N of 1 um), nor a second capacitor from sink to vss, nor twice the error amplifier's tail current helped there.

Over the ten samples of seed 3, attempt 6 gave transistor IIP2 from 42.66 to 65.24 dBm, with a median of 46.09 dBm (run of `signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples 10 --seed 3 -j 3`).

### Kept change

CSH is 30 pF (142 by 142 um), and CGP and CGN are 20 pF each (116 by 116 um) from sum_p and sum_n to vdd, which gives tia_net a vdd port. The input common-mode loop's CY1 now goes to vss through RY1, an rppd of 0.5 by 10 um (about 5 kOhm). The two shunts take about 27,000 um2 and no current. CGP and CGN come last in tia_net, but RY1 comes last in tia_amp, so the draws of tia_net, trim_dac and the comparator differ from those of the design before, and the seed's samples are compared as distributions.

Figures of the kept design (mixer_core extracted, the other cells from their schematics):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| channel settle_ns | 368.08 | 380.60 | 386.13 |
| channel cg_db | 26.67 | 26.14 | 26.39 |
| channel power_mw | 8.39 | 6.47 | 10.50 |
| tia_loop pm_deg | 61.43 | 63.33 | 58.43 |
| tia_loop out_cm_pm_deg | 64.32 | 67.30 | 63.77 |
| tia_loop in_cm_pm_deg | 89.39 | 90.62 | 92.37 |
| tia_start out_cm_error_mv | 3.53 | 5.91 | 1.92 |
| tia_start in_cm_error_mv | 3.14 | 3.81 | 5.84 |

| Crossing | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|
| tia_loop pm_deg | 55.19 | 58.22 | 67.03 |
| tia_loop out_cm_pm_deg | 63.26 | 61.16 | 65.75 |
| tia_loop in_cm_pm_deg | 96.85 | 91.81 | 86.72 |
| tia_start out_cm_error_mv | 4.42 | 2.18 | 2.32 |
| tia_start in_cm_error_mv | 0.00 | 5.85 | 15.50 |

The differential margins are those of the design before, the common-mode margins are higher, and power is unchanged. The summing-node start error at ff_hot_wcs is 15.5 mV where the design before read 8.28 mV. cg at tt (bench cg) read 26.61 dB with attempt 6, against 26.60 dB before.

Ten samples of seed 3, `signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples 10 --seed 3 -j 3`:

| Sample | iip2_dbm (model) | iip2_transistor_dbm | IM2 (uV) | SWITCH_A2 (1/A) | LO_DUTY_ERROR |
|---|---|---|---|---|---|
| 1 | 45.86 | 45.19 | 110.4 | -1.281 | -0.00245 |
| 2 | 46.96 | 46.43 | 96.6 | +1.135 | +0.00983 |
| 3 | 54.37 | 53.54 | 41.6 | -0.479 | -0.00597 |
| 4 | 49.97 | 49.26 | 69.0 | +0.805 | -0.00486 |
| 5 | 64.18 | 63.44 | 13.4 | +0.160 | +0.00229 |
| 6 | 43.71 | 43.11 | 141.2 | +1.649 | -0.00529 |
| 7 | 47.85 | 47.10 | 87.9 | -1.018 | +0.00541 |
| 8 | 45.31 | 44.81 | 117.2 | -1.365 | -0.00523 |
| 9 | 60.78 | 60.21 | 19.8 | +0.234 | +0.00294 |
| 10 | 42.77 | 42.36 | 156.8 | -1.831 | +0.00588 |

The transistor IIP2 has a median of 46.77 dBm and a worst of 42.36 dBm (sample 10), where the first ten samples of the trace with full mismatch, the design before, read a median of 43.02 dBm and a worst of 40.22 dBm (sample 9). The median aim of +55 dBm is missed by about 8 dB and the worst would fall near +37 dBm over thirty samples at this spread, so sizing and shunts do not reach the aim. Larger shunts are not the way to it either. Attempt 3, with twice the common-mode capacitance, left more IM2 on sample 2 than attempt 2 (94 against 66 uV), and a larger CSH lowers the differential margin, which reads 55.19 degrees at ss_cold_bcs.

The model kept its defaults. The thirty-sample record, CI's ten samples, trim (offset_after_trim), offset_mult, tia_twotone, noise, cmp_offset, dac_search and the model bench were not run with the kept design.

### IM2 trim plan

The trim adjusts the conductance of one quad switch against another, since a switch asymmetry moves the IM2 along the line on which the samples lie (Direction of the IM2). The other asymmetries move it at their own phase and would leave a residue at right angles to the line.

Range. Along the line the ten samples of the kept design spread over about -155 to +141 uV, with a standard deviation of about 100 uV. The worst of thirty samples lies near 2.4 standard deviations, so the trim must reach about +-250 uV. One switch 2 % wider moved the IM2 by 30 uV, so 15 uV for each percent of one switch, if the response stays linear. A range of +-250 uV then asks for about +-17 % of one switch's conductance. The linearity over that range, and which of X44, X45 and X47 moves the IM2 the other way along the line, are to be found by runs of the channel without mismatch before the trim is drawn.

Step. After trimming, the residue is the part of each sample's IM2 across the line, at most 28 uV over the ten samples, plus up to half a step. At 26.5 dB of gain a median of +55 dBm needs about 35 uV or less and a worst of +43 dBm about 140 uV or less. With a step of 20 uV (about 1.3 % of one switch) the residue is at most about 38 uV over the ten samples (+54 dBm) and about 20 uV at the median (+60 dBm). A 5-bit code, one sign bit and four magnitude bits, covers +-300 uV in steps of 20 uV.

Means. Two switches of opposite effect each get four binary-weighted fingers in parallel (L of 0.13 um, 0.53 to 4.27 um, so 20 to 160 uV), whose gates stay on their switch's LO gate. Each finger is enabled by a wide static NMOS in series with it, driven by its code bit, so that no logic enters the LO path and the LO load does not depend on the code. The fingers add at most 16 um of gate, 10 % of the quad's 160 um, to the LO driver, which costs well under 0.2 mW at 2.44 GHz. The fingers are drawn in the quad rows of mixer_core, which then gains the code inputs. The port on tumbler_quad is a 5-bit input bus im2_trim[4:0] (sign and four magnitude bits), held static by the SoC.

Setting. At production test two tones of -27 dBm each at 2.460 and 2.464 GHz are applied with the LO at 2.44 GHz and the offset trim at code 16, and the tester reads the IF at 4 MHz as a phasor against the tones' product. The IM2 is read at codes 0 and +8, the code that cancels its part along the line is computed from the two readings, and the IM2 is read again at that code and its two neighbours to keep the lowest. The SoC stores the code in its own non-volatile memory. At power-up the SoC writes im2_trim before it releases rst_n, so the offset search runs with the switches as they will be used, since the trim also moves the offset. A command bench (im2_trim, on the pattern of model_mismatch) runs the transistor deck at each code of the search for each sample, prints the code found and the IIP2 before and after, and is run on the ten samples of seed 3 before the thirty-sample record.

### Review of the trim plan

The plan above was read by one reviewer who had only the specification and the plan, with the task of breaking it by working concrete cases through it. The arithmetic of range, step, finger widths and LO power was recomputed and holds. The findings:

| No. | Severity | Failing case | Fix or settling run |
|---|---|---|---|
| T1 | serious | The offset search runs with each sample's trim code applied, and the trim moves the offset, but the codes come only from the transistor bench that searches them. The ten offset samples in CI would run at code 0, and no part of the +-16 mV trim range is set aside for the offset shift of a code of +-15. | Commit each CI sample's code as a test input, apply it in the offset bench, and print it beside the offset before trim. Three runs of the channel without mismatch at codes -15, 0 and +15 give the shift, and the worst offset before trim plus that shift must stay inside 15 mV. |
| T2 | serious | IIP2 is judged on the model, and the plan gives the model no im2_trim input, so the row never sees the trim and the model loses the ports of tumbler_quad. | Add the bus and the trim's IM2 phasor per code (from a block run at codes +-8 at each corner) to the model, run the production search in the model, and check that the model's codes match the transistor bench's within one step on seed 3. |
| T3 | minor | The command bench's CPU time is not budgeted: five transients a sample over forty samples. | Measure the trim's step once on the channel without mismatch, take each sample's code from one run at code 0 and confirm it with a second run, and keep the bench outside CI. |
| T4 | minor | Choosing a code needs the 4 MHz phasor to about 10 uV beside 0.42 V tones, and no numerical floor is shown at reltol 1e-3. | The channel without mismatch at code 0 must read 3 uV or less, and codes +-1 one step within 3 uV, at the bench's tolerances. |
| T5 | minor | Each finger is in series with its enable device, so a branch conducts k/(1+k) of its finger. With an enable three times the finger the full scale is 225 uV, short of 250 uV, and single narrow fingers skew the binary weights. | Size finger and enable together (enable at least five times the finger), build the bits from 1, 2, 4 and 8 unit fingers, and sweep the codes from -15 to +15 on the channel without mismatch. |
| T6 | minor | Two switches have the opposite effect, and either choice unbalances either the LO load or the RF junctions. | Put dummy finger sets with their enables off on the other two switches, and check that the offset, IM2 and LO crossing of the channel without mismatch stay at their previous values. |
| T7 | minor | Five sign-magnitude bits drive eight enables, which needs a decoder that the plan does not have, and enables driven from the SoC's logic supply would move the step with that supply. | Place the decoder in tumbler_quad on its own vdd, include it in LVS and in the channel runs, and state that -0 equals +0. |
| T8 | minor | The code is found at typical, while the trimmed IIP2 must hold from 1.08 to 1.32 V and -20 to 85 C. | Apply the typical codes of seed 3 at the slow and fast corners and print the model's IIP2, with transistor checks. |
| T9 | minor | The production-test state of code 16 is held only while rst_n is low, which the plan does not say. | State it, and have the reset test check code 16 while rst_n is low. |

T1 and T2 had to be settled before the trim was built, because the offset row and the IIP2 row are the channel's two matching figures, and a trim that neither bench sees would leave both unverified. The runs below settled them, and the revised plan after them is the one that was built.

### Runs before the trim is drawn

The plan asks, before the trim is drawn, which switches move the IM2 the other way along the line, how linear the response is over the range, and (T4) how low the floor of the 4 MHz reading is. These runs take the transistor deck of model_mismatch (benches/model/twotone.sp with its tones, 300 to 800 ns, trtol 40) at tt on the channel without mismatch, with the extracted core and the width of one or two quad switches scaled in a scratch copy of the extracted netlist (junction areas left as extracted). The IM2 at 4 MHz is referred to the phase of the tones' product at the pads, as model_mismatch does. The channel without mismatch reads 8.3 uV at 122 degrees.

| Change | IM2 change (uV) | Direction (deg) |
|---|---|---|
| X46 2 % wider | 9.5 | 142 |
| X46 5 % wider | 25.3 | 143 |
| X46 10 % wider | 55.6 | 144 |
| X46 17 % wider | 104.7 | 145 |
| X46 5 % narrower | 20.1 | -39 |
| X46 10 % narrower | 33.6 | -42 |
| X46 17 % narrower | 37.3 | -48 |
| X45 10 % wider | 54.9 | 142 |
| X44 10 % wider | 56.9 | -36 |
| X47 10 % wider | 55.4 | -38 |
| X45 and X46 10 % wider | 112.3 | 144 |
| first tone alone, 4 MHz bin | 0.87 | |

The two switches on sum_p (X45 and X46) move the IM2 one way and the two on sum_n (X44 and X47) the other, along 142 to 145 degrees, and the two switches of a side add. Widening moves it by 4.8 uV per percent of one switch at 2 % and 6.2 uV per percent at 17 %, while narrowing saturates near 37 uV, so the trim should only widen: fingers on X45 and X46 for one sign and on X44 and X47 for the other. The plan's 15 uV per percent (30 uV for X46 2 % wider, Direction of the IM2) is not reproduced: on the design as it is now the same step reads 8.7 to 9.5 uV over every window of 250 ns from 250 to 800 ns, with the wanted signal of the deck switched off as in that run, and the cause of the earlier figure was not found. The floor is 0.87 uV, inside the 3 uV that T4 asks.

The samples' IM2 does not lie exactly along the switches' direction. Of the ten samples of CI's draw, samples 2 to 6 (39 to 108 uV) lie within 11 degrees of 172 or -8 degrees, 25 to 35 degrees off that direction, and sample 9 (94 uV) lies at -59 degrees. Sample 5 of CI's draw (107.6 uV at -177 degrees, 83.3 uV along 144 degrees and 68.2 uV across) was run again with X44 and X47 7.5 % wider, which the table puts at about -80 uV along the line. It read 68.9 uV at -135 degrees, the part across the line, so the trim adds to a sample's mismatch as the runs without mismatch predict, within 1 uV, and that sample's IIP2 rises by 3.9 dB.

From the saved runs of the thirty samples of seed 2 (the record run again at commit 87463d8), with each sample's IM2 split along and across 144 degrees and the part along taken out in steps of 20 uV (codes -6 to +7 were needed), the record would move from a median of 51.10 dBm and a worst of 41.47 dBm to a median of 56.05 dBm and a worst of 46.66 dBm, against the aims of +55 and +43 dBm. This is a prediction from superposition, not a run of trimmed samples, and the median's margin is 1.05 dB. Along the samples' own line (172 degrees) the same trim would give 60.72 and 50.30 dBm, so a second trim at another phase, for example on the sink currents of M9P and M9N, would widen the margin.

Fingers in series with enables were then put beside the four switches in the same scratch netlist, each finger 10.8 um (27 % of a switch, the full scale that the step above asks) with ng 4, in series with a static enable of 54 um, the finger on the quad side and the enable on the summing side, without junction areas. The trim bench (benches/trim.sp, tt, no mismatch) and the channel bench (benches/channel.sp, tt) ran on them:

| Fingers | Offset before trim (mV) | Offset after trim (mV) | Final code | Power (mW) | Gain (dB) |
|---|---|---|---|---|---|
| none | 0.39 | 0.01 | 15 | 8.414 | 26.56 |
| all present, every enable off (code 0) | 0.38 | 0.02 | 15 | 8.588 | 26.43 |
| X45 and X46 fingers on (full scale, one sign) | -16.12 | -3.22 | 31 | | |
| X44 and X47 fingers on (full scale, the other sign) | +16.88 | +4.00 | 0 | | |

A first try with the X44 and X47 stacks the other way round (enable on the quad side) read 44.9 mV before trim with every enable off, because a finger whose channel reaches a summing node directly pumps LO charge into it. The stacks must be placed alike on all four switches. Placed alike, the fingers cost 0.17 mW of LO power and 0.13 dB of gain at code 0. At full scale the trim moves the IF offset by 16 to 17 mV, as much as the offset DAC's whole range, and the offset after trim then reads 3.2 and 4.0 mV against the row's 4 mV. This confirms T1 as a blocking fault of the plan: about 0.6 mV of offset for each percent of a side's two switches, so a code of 7 steps, the largest of seed 2, moves the offset by about 7.7 mV on top of the sample's own offset. Before the trim is drawn, either the offset DAC's range must grow, or the trim must leave the summing nodes' share of LO charge unchanged with its code.

The second way is not open with switch fingers. Every finger that moves the IM2 one way sits on the same summing node (X45 and X46 on sum_p, X44 and X47 on sum_n), and the pairs that would balance that node's share of LO charge move the IM2 the other way, so any code of this trim loads one summing node more than the other. The first way is arithmetic on the figures above. The offset DAC covers -16.1 to +16.1 mV at the IF (31 steps of 1.037 mV about code 15.5). The ten CI samples need up to 6.6 mV before trim, and a code of 7 adds about 7.7 mV, so 14.3 mV, inside the range by 1.8 mV. A full-scale code of 15 adds 16.5 mV and leaves no range. A sixth DAC bit at the same step (-32.7 to +32.7 mV, one more search cycle at power-up) would hold the full IM2 range with the samples' offset. The specification fixes the offset DAC at five bits, so the sixth bit is not open, and the revised plan below limits the IM2 code to +-7.

The plan's figures change with these runs. A step of 20 uV is about 1.8 % on each of the two switches of a side (0.7 um of each 40 um switch), and a range of +-300 uV about 27 % on each (11 um). With the fingers of both sides on the LO gates, the LO load grows by about 44 um of gate, 27 % of the quad's 160 um rather than the plan's 10 %, which the channel bench above puts at 0.17 mW. T1 is confirmed by the runs above and blocked the plan as it stood, T4 is settled, and T6 gains the rule that the stacks are placed alike.

### Revised plan

The runs above changed three parts of the plan. The code is sign and magnitude on four bits, im2_sign and im2_mag2 to im2_mag0, from -7 to +7, and -0 equals +0. The trim is built of finger stacks, three a side of 1, 2 and 4 unit fingers (T5), each a finger in series with a static enable five times its width, and the stacks of the side that is off stay as dummies (T6). A decoder of four inverters and six NOR gates on the channel's analog supply drives the enables (T7). The range follows from the offset DAC (T1): the specification fixes the DAC at five bits (+-16.1 mV at the IF), and the ten CI samples need up to 6.6 mV, so the code's offset at +-7 must stay inside the remaining 9.5 mV.

The model gains the four inputs and two terms (T2): TRIM_SWITCH_A2 adds to its switch term and TRIM_OFFSET to its IF offset while the LO runs, each for one step of code. model_check fits both at every corner from two transistor runs of the channel without mismatch at codes -7 and +7. The production search runs on transistors in a command bench outside CI (T3), for any seed and sample count. CI's ten samples take their codes from that bench, committed as a test input keyed by each sample's ngspice seed. The offset bench applies each sample's code before rst_n and prints it beside the offset before trim (T1), model_mismatch runs each sample at its code, and a row of the project's own holds each committed code within one step of the code that the sample's run at that code asks for.

### Review of the revised plan

The revised plan, with the stacks beside the quad switches, was read by a second reviewer who had only the specification and that plan. The findings, with what was done:

| No. | Severity | Failing case | Fix or settling run |
|---|---|---|---|
| V1 | serious | The model's switch term is real, so its trim term moves the model's IM2 along one line, and the model would cancel a sample's IM2 that the transistors leave across the trim's line. | The kept stacks move the IM2 along 178 degrees, within 6 degrees of the line on which the samples lie. model_mismatch solves each sample's switch term at its code on transistors, so the row's IIP2 is the transistors' at that code. The model's IIP2 at code 0 (iip2_untrimmed_dbm) and its predicted code are printed and gate nothing. |
| V2 | serious | Sample k of a bench is the same draw as sample k of another only if the draws follow the same instances in the same order, and the new cell adds transistors. | The offset bench and the two-tone deck instantiate the channel alike, and the codes come from the two-tone deck of model_mismatch itself. The offset bench as a command reads a sample at its code as the deck at code 0 and the step predict (below). |
| V3 | minor | The plan's step was built from a widened switch and may not be linear. | The stacks were run at codes from -7 to +7 (below). |
| V4 | minor | A committed code one step off would still pass the one-step row. | The row holds the code within one step of the sample's own run, which is what the search's own rounding allows. The record runs the search afresh. |
| V5 | minor | At +-7 the neighbour may lie outside the range, and comparing magnitudes near the floor is noisy. | The search clips at +-7 and picks its next code from the projection on the step (benches/im2/codes.py, with tests: three steps along the line give -3, across it 0). |
| V6 | minor | The enables' channels add capacitance to one summing node at a code. | tia_loop was run at codes +7 and -7 with the first stacks, and the kept stacks sit on the TIA outputs, away from the summing nodes. |
| V7 | minor | The CPU time of the new runs is not given. | Each two-tone run takes about 160 s of CPU at tt. model_check gains two a corner, and the search bench about 2.1 a sample. |
| V8 | minor | The code is set at typical and held over supply and temperature. | Typical codes were applied at ss_cold and ff_hot on transistors. This run failed the first stacks (below). |
| V9 | minor | The transistor figures mix the extracted core with an undrawn cell. | Every figure of the trim says so, and the step, the codes and the record must be run again once the cell is drawn. |

### First stacks, beside the quad switches

The first stacks were placed beside the four quad switches in a schematic cell next to the drawn core, which gained gate_p, gate_n, quad_p and quad_n as ports. Each stack was a finger of 0.86 um on the switch's LO gate and quad node in series with its enable on the summing node, alike on all four switches. A positive code enabled those beside the two switches on sum_p. Every code from -7 to +7 was run on the channel without mismatch at tt, with the extracted core and the two-tone deck of model_mismatch over 300 to 800 ns:

| Code | IM2 (uV) | At (deg) | Change per code (uV) | IF difference (mV) |
|---|---|---|---|---|
| -7 | 61.8 | -1 | 9.59 | +8.115 |
| -4 | 30.8 | 9 | 8.86 | +4.860 |
| -1 | 9.0 | 43 | 11.46 | +1.433 |
| 0 | 8.3 | 126 | | +0.386 |
| +1 | 16.7 | 153 | 9.98 | -0.661 |
| +4 | 39.9 | 167 | 8.52 | -4.090 |
| +7 | 71.5 | 168 | 9.37 | -7.345 |

The step was 9.48 uV at 173.4 degrees and -1.104 mV of offset a code, and every code lay within 4.2 uV of that line. A unit of 1.72 um doubled both the step and the offset, so the ratio of offset to IM2 (0.11 mV per uV) belonged to the stacks, and the DAC's room limited the trim to +-66 uV. The stacks cost 0.14 mW (8.553 against 8.414 mW), 0.10 dB of gain and 0.08 % of LO duty error at tt with every enable off.

The production search found codes for CI's ten samples and for the thirty samples of seed 2. At tt the record of seed 2 moved from a median of 51.23 dBm and a worst of 41.85 dBm at code 0 to 57.53 and 47.03 dBm, and CI's ten from 53.47 and 45.78 dBm to 64.42 and 48.55 dBm. The offset bench at the codes left 0.41 to 2.04 mV after trim on ten samples of seed 2.

The typical codes then failed at the slow corner. With CI's samples 1 to 4 run at their codes on transistors, model_mismatch gave these IIP2 figures (dBm), beside the same samples at code 0:

| Sample, code | tt, at the code | ss_cold, code 0 | ss_cold, at the code | ff_hot, code 0 | ff_hot, at the code |
|---|---|---|---|---|---|
| 1, -1 | 68.88 | 55.46 | 55.11 | 68.32 | 61.89 |
| 2, -7 | 65.76 | 51.70 | 33.70 | 47.59 | 63.14 |
| 3, -5 | 70.67 | 44.76 | 39.54 | 52.99 | 62.38 |
| 4, +4 | 61.83 | 43.38 | 35.36 | 62.20 | 52.29 |

At ss_cold the codes took three of the four samples below the specification's +40 dBm, where code 0 held all four above it. Without mismatch the stacks' step at ss_cold was 48.1 uV at -42 degrees, five times the tt step and turned by 144 degrees, and widening the two sum_p switches by 10 % moved the IM2 by 678 uV at ss_cold against 112 uV at tt. The quad's switches keep about 0.2 V of overdrive at ss_cold, and the IM2 of a switch asymmetry grows steeply as the overdrive falls, while the samples' own IM2, which the TIA makes, does not (sample 2 reads 71.5 uV at tt and 42.6 uV at ss_cold). The step at ss with 1.2 V and 27 C was 5.6 uV at -164 degrees, so a code found on a slow die at room temperature fails on that die when cold as well. The stacks beside the quad switches were therefore removed. A switch asymmetry moves the IM2 along the samples' line at tt only because the two mechanisms happen to share a phase there.

### Lever that follows the samples

Five asymmetries of 1 % were put into the TIA of the channel without mismatch, each run at tt and at ss_cold, to find one whose IM2 lies on the samples' line and keeps its size and phase over the corners:

| Asymmetry (1 %) | tt: IM2 change | ss_cold: IM2 change | ss_cold over tt | Offset, tt (mV) |
|---|---|---|---|---|
| input device M1P wider | 22.9 uV at -83 deg | 38.2 uV at -135 deg | 1.67, -52 deg | -5.72 |
| first-stage load M2P wider | 90.2 uV at -9 deg | 106.1 uV at 5 deg | 1.18, +14 deg | +7.43 |
| output NMOS M3P wider | 48.9 uV at 176 deg | 45.9 uV at -170 deg | 0.94, +14 deg | -0.80 |
| feedback resistor RFP shorter | 40.8 uV at -157 deg | 44.1 uV at -172 deg | 1.08, -15 deg | +1.87 |
| summing-node sink M9P wider | 57.3 uV at -62 deg | 68.3 uV at -62 deg | 1.19, 0 deg | -2.07 |

The output NMOS lies on the samples' line, keeps its step within 6 % and 14 degrees from tt to ss_cold, and moves the offset by 0.016 mV per uV of IM2, a seventh of what the quad fingers did. The first-stage load lies on the line as well, but moves the offset nine times as much.

### The IM2 trim as built

The kept stacks sit beside the TIA's output NMOS, M3P and M3N, in the cell im2_trim, which tia_amp holds after its own devices, so every device of tia_amp keeps its draw and those of tia_net, trim_dac and the comparator move (each sample of those cells is a new draw). Each stack is a finger of 0.3 um by 1 um (M3's length) on the first-stage output and the TIA output, in series with an enable of five times its width to vss. Bit k of a side is 2^k fingers, so a code of 7 adds 2.1 um to one output NMOS of 60 um. A positive code enables the stacks beside M3P, on if_p. The code comes to tumbler_quad through tia and tia_amp. The decoder gives every enable its rail within 0.04 mV after 5 ns at tt, ss (1.08 V, -20 C) and ff (1.32 V, 85 C) for all sixteen inputs, through 1 kOhm sources with 100 ps edges and 50 fF loads, and draws at most 47 nA. An input driven high 0.24 V below vdd draws 0.6 to 6 uA at ff_hot, so the SoC must drive the code from a supply that reaches vdd.

On the channel without mismatch (two-tone deck of model_mismatch, extracted core, the TIA and the trim from their schematics):

| Code | tt: IM2 (uV) | At (deg) | Change per code (uV) | IF difference (mV) |
|---|---|---|---|---|
| -7 | 144.8 | 1 | 21.32 | +2.245 |
| -3 | 61.0 | 5 | 21.76 | +1.191 |
| -1 | 18.6 | 20 | 22.01 | +0.658 |
| 0 | 8.3 | 122 | | +0.390 |
| +1 | 27.6 | 164 | 22.02 | +0.122 |
| +3 | 70.3 | 173 | 21.78 | -0.411 |
| +7 | 154.2 | 176 | 21.34 | -1.463 |

From codes -7 and +7 the step is 21.3 uV at 178 degrees and -0.265 mV of offset a code at tt, so +-7 reaches +-149 uV and moves the offset by at most 1.9 mV. At ss_cold the step is 19.1 uV at -171 degrees and -0.112 mV a code, 0.90 times the tt step and turned by 11 degrees. The changes per code lie between 21.3 and 22.0 uV, so the step is linear within 4 %.

### Production search and the records

The search bench (benches/im2/search.py, `make im2_trim`) runs the production sequence on transistors for each sample at tt. It reads the IM2 at code 0 on the two-tone deck of model_mismatch, runs the code that cancels its part along the step (21.3 uV at 178 degrees), and runs once more where that run's own reading asks for another code, clipped at +-7. The code with the least IM2 of those read is kept. Every IIP2 is referred through the transistors' gain at 4 MHz that model_mismatch takes from the run at code 0. The model of the sample at code 0 predicts a code of its own from its IM2 at codes 0 and +7.

| Draw | Median IIP2 at code 0 (dBm) | Worst at code 0 (dBm) | Median at the code (dBm) | Worst at the code (dBm) | Codes | Model's code within one step |
|---|---|---|---|---|---|---|
| CI's ten samples (`make im2_trim`) | 53.42 | 47.39 | 62.31 | 53.86 | -4 to +2 | 10 of 10 |
| thirty samples of seed 2 (`make im2_trim SEED=2 SAMPLES=30`) | 51.37 | 41.31 | 61.04 | 53.68 | -7 to +6 | 30 of 30 |

Both are on transistors with the extracted core and every other cell from its schematic (doc/im2_trim_samples.csv, doc/im2_trim_seed2.csv and its plot). The trim meets the design review's aims of a median of +55 dBm and a worst of +43 dBm on seed 2 by 6.04 and 10.68 dB. CI's codes are committed in tests/cases/im2_codes.csv, which doc/plots/im2_table.py writes from the search's run, with the codes of seed 2 beside them. Because tia_net, trim_dac and the comparator take new draws behind the trim cell, CI's samples at code 0 are not those of earlier records.

### The trim at the other corners

Ten samples of seed 3 were searched at tt (`make im2_trim SEED=3 SAMPLES=10`, run with -j 5, doc/im2_trim_seed3.csv). Their IIP2 moved from a median of 48.04 dBm and a worst of 43.55 dBm at code 0 to 58.11 and 50.25 dBm at the codes, which run from -5 to +6. The model's code lies within one step in 9 of the 10. Sample 30003 is the exception (model -3, search +1), because its IM2 lies 72 degrees off the step's line, where no code removes much of it (62.0 to 59.9 uV).

Those typical codes were then applied at ss_cold and ff_hot (bench model_mismatch, `--seed 3 --samples 10`), beside the same samples at code 0 (a scratch copy of the bench with the code forced to 0, not committed). Every figure is on transistors with the extracted core and the other cells from their schematics, and the IIP2 is the transistors' own (iip2_transistor_dbm).

| Sample | Code | ss_cold, code 0 | ss_cold, at the code | ff_hot, code 0 | ff_hot, at the code |
|---|---|---|---|---|---|
| 30001 | -5 | 45.76 | 57.04 | 45.31 | 59.87 |
| 30002 | +6 | 42.00 | 53.48 | 43.50 | 58.95 |
| 30003 | +1 | 43.92 | 45.02 | 52.44 | 50.17 |
| 30004 | -3 | 43.41 | 45.12 | 55.98 | 52.70 |
| 30005 | -1 | 42.67 | 41.68 | 52.48 | 56.60 |
| 30006 | +3 | 39.19 | 41.84 | 52.13 | 60.33 |
| 30007 | +3 | 47.10 | 54.30 | 55.37 | 53.83 |
| 30008 | -4 | 48.14 | 43.75 | 46.83 | 64.78 |
| 30009 | -4 | 42.03 | 42.98 | 50.34 | 54.50 |
| 30010 | -5 | 39.02 | 43.01 | 46.27 | 55.59 |
| median | | 43.04 | 44.39 | 51.24 | 56.10 |
| worst | | 39.02 | 41.68 | 43.50 | 50.17 |

Every sample stays above the specification's +40 dBm at both corners with its typical code, and the worst rises at both, from 39.02 to 41.68 dBm at ss_cold and from 43.50 to 50.17 dBm at ff_hot. Two samples at code 0 read below +40 dBm at ss_cold, so an untrimmed die of this draw can miss the row when cold. The trim gains less at ss_cold than at tt, because the samples' IM2 turns with the corner while the step keeps its phase within 11 degrees. At ss_cold the codes that the runs ask for lie 2 to 6 steps from the typical codes in six samples, and sample 30008 falls by 4.39 dB. The model, with each sample's switch term solved at its code, reads 0.55 to 1.00 dB above the transistors at ss_cold and 0.13 to 0.54 dB above at ff_hot. The typical codes hold the row over the corners on this draw, so the first stacks' failure does not recur. The runs took 20 minutes for the search and 13 minutes for the corner runs of the codes, on up to eight cores.

## Model of the IM3 mechanism

The model carries the mechanism of IIP3 on transistors as a modulation of the quad's current by the square of the IF output, QUAD_MODULATION (1/V^2): the quad's output is multiplied by 1 + QUAD_MODULATION y^2, where y is the TIA output of the step before. The term stands for the summing-node common mode at the second-order IF frequencies, which moves the LO gap of every switch. The model bench fits it at pair C and holds it against the transistors at pair A (row model_iip3_error, at most 1.5 dB), so the agreement at pair A is not a fit to itself. The model runs pair C at the transistors' pad level, once without the term and once with a probe of 0.05 1/V^2. QUAD_MODULATION is solved on that line so that the size of the model's IM3 at 4 MHz, referred to the product of the pad phasors that makes it, equals the transistors', and of the two roots the one nearer the transistors in phase is kept, as SWITCH_A2 is solved for IM2. The locked iip3 row is the model's IIP3 at pair A with the fitted term.

### Attempts

| Form of the term | Term | Design | model_iip3_error at tt, ss_cold, ff_hot (dB) | Kept |
|---|---|---|---|---|
| 1 | memoryless, size fitted at pair C | signed-off design | 0.03, 1.71, 2.02 | |
| 1 | memoryless, size fitted at pair C | output common-mode feedforward, RZ 7 kOhm | 2.19, 0.68, 1.26 | |
| 2 | through a first-order low-pass whose corner (0.25 to 32 MHz, half-octave grid) is the one that brings the model's pair C product nearest the transistors' in phase | output common-mode feedforward, RZ 7 kOhm | 0.18, 1.69, 0.45 (grid of octaves) | |
| 2 | as above | kept design | 2.60, 1.62, 3.00, with phase errors at pair C of 1.5, 9.1 and 2.9 degrees | no |
| 1 | memoryless, size fitted at pair C | kept design | 0.77, 0.90, 1.26 | yes |
| 1 | memoryless, size fitted at pair C | kept design, the CI run of a clean clone | 0.77, 0.90, 2.38 | yes |
| 1 | memoryless, size fitted at pair C | kept design, two-tone runs on even 20 ps steps (below) | 0.77, 0.90, 3.31 | yes |
| 3 | memoryless and through a low-pass, both sizes fitted to the complex product at pair C, corner on a grid | kept design, even steps, scratch model | best corner 1 MHz: 2.36, 0.23, 0.49; no corner meets all three (below) | no |

The first line comes from the runs of the signed-off design above, the others from `signoff sim signoff/tumbler_quad.toml model --corner tt,ss_cold,ff_hot -j 3` on each design, with the fit repeated on the saved transistor runs by a scratch copy of the bench's own functions. A low-pass whose corner follows the phase fits pair C within 10 degrees but misses pair A, because the summing-node common mode has two paths of different frequency response (the f2 - f1 beat through the input common-mode loop, and 2 f1 and f1 + f2 through the output loop and its feedforward), which one pole does not hold. The memoryless term was kept. It was chosen after both forms had been compared at pair A on the kept design, so the row's check is not independent of that choice, although the term's size is still fitted at pair C alone. On the kept design the model reads below the transistors at pair A at tt and ss_cold, and above them at ff_hot once the two-tone runs take even steps. The row missed at ff_hot in the CI run of a clean clone, 2.38 dB where an earlier build had given 1.26 dB. That build extracted the same core with the same capacitors listed in another order, and at tt and ss_cold every transistor figure of the two builds agreed to the last printed digit, while at ff_hot pair C read +0.38 dBm against -3.05 dBm and pair A -1.09 against -0.65 dBm. A later CI run read under 1.5 dB at ff_hot, so the listed row failed that run with nothing under it. The cause was the simulation, and is written below.

### Even time steps in the two-tone runs

At ff_hot the truncation-error control of the two-tone deck (trtol 14) shortened 18 % of the steps below the 20 ps cap, at the LO edges, where tt and ss_cold ran every step at the cap. Under trapezoidal integration the uneven steps leave a broadband floor. The first tone of pair C alone at ff_hot (one_tone of the level sweep, 250 to 750 ns) gave these levels at the IF bins of the products (4 MHz and 10 MHz) and at 2 MHz, referred to the tone at 6 MHz. The 18 MHz bin, the third harmonic of the tone, sits near -71 dBc in every run:

| Deck at ff_hot | Steps off the cap | 2 MHz (dBc) | 4 MHz (dBc) | 10 MHz (dBc) | CPU (s) |
|---|---|---|---|---|---|
| trtol 14, 20 ps cap (as it was) | 6908 | -89.5 | -86.8 | -91.7 | 123 |
| trtol 7 (the default) | 26722 | -66.4 | -55.8 | -62.0 | 159 |
| trtol 14, reltol 1e-4 | 91751 | -78.0 | -74.0 | -78.0 | 389 |
| trtol 14, gear | 43964 | -87.0 | -82.7 | -78.9 | 194 |
| trtol 14, 10 ps cap | 10 | -109.9 | -108.0 | -111.8 | 216 |
| trtol 40, 20 ps cap (kept) | 11 | -110.3 | -107.7 | -110.7 | 118 |

A tighter solver made the floor worse, because it cut more steps. With trtol 40 every step after the first few is the 20 ps cap, the floor falls by 21 dB, and the run is no slower. Against a 10 ps cap at trtol 40, pair C at ff_hot read +1.62 and +1.72 dBm, and pair A -1.76 and -2.21 dBm against -1.61 and -2.06 dBm (20 and 10 ps). The step is therefore converged within 0.15 dB. benches/model/twotone.sp, which the model bench, model_mismatch and the level sweep share, now sets trtol 40. At tt and ss_cold every figure of the model bench is unchanged to the last printed digit, because those runs had no shortened steps. Every ff_hot figure from a trtol 14 deck earlier in these notes (IIP3 on transistors, the level sweep) carries that floor.

The benches now refuse a two-tone run with uneven steps. measure.even_steps fails a run when more than 1 % of the steps inside its window fall short of the longest, and the model, model_check, model_mismatch and level-sweep benches call it on each transistor run before reading a product. The ff_hot one-tone run at trtol 14 above fails it (4,439 of 25,346 steps short), and every two-tone run of the CI run of c92756f passes it with one short step, the last one before the stop time.

`make im3_transistors` was run again on the even steps (doc/im3_transistors.md). tt and ss_cold read as before to the last digit. At ff_hot the slopes from -50 to -30 dBm are now 3.20 and 3.14 at pair A and 2.72 at pair C, inside 3 +- 0.3, and one tone leaves the product bins 108 and 111 dBc down. Two slopes stay outside. At ss_cold pair A's lower product reads 3.91, because at -50 dBm it lies 107 dBc under the tone, near the floor that one tone shows at ss_cold (111 dBc at 4 MHz), while from -40 to -30 dBm it rises by 3.26. At tt pair C reads 2.33 on both steps of 10 dB, 21 dB or more above the floor, so there the product is not of third order alone, and its intercept is not quoted.

With even steps the model bench (`signoff sim signoff/tumbler_quad.toml model --corner ff_hot`) reads pair A at -1.76 and -2.21 dBm and pair C at +1.62 dBm on transistors, and the model +1.10 dBm at pair A, so model_iip3_error is 3.31 dB at ff_hot. The fourth attempt therefore removes the spread between builds, but not the miss.

### Time of the model bench

The CI run of commit 50dfdf4 took 38.9 minutes on 8 cores, over the budget of 35. The model bench ran its transistor runs one after another (gm 14 s, tia 4 s, cg 50 s, pair A 350 to 370 s, pair C 110 to 122 s of CPU at the three corners) and took 540 to 580 s of wall time a corner. It started about eight minutes into the spec stage, because signoff starts the benches in the order of their rows and the locked rows of trim, channel and model_mismatch come first, and it ended the stage. The planted fault tia_tail_fingers, which fails the row iip3, ran the same bench at the three corners, two at a time, and took 1,169 s. Pair A now runs in a second thread beside gm, tia, cg and pair C, each run still one ngspice thread, so the bench takes the length of pair A: 358 s of wall time at tt on an idle machine, against 539 s in that CI run. Its CPU time and every figure are unchanged. Each run's CPU time is now read from that child alone (os.wait4), so two overlapping runs do not count each other's time.

With that change the CI run of commit 423850b on a clean clone took 35.7 minutes of wall time and 175 CPU minutes: the spec stage 1,167 s and the planted faults 872 s, with every run of the same decks 15 to 30 % longer than in the run of 50dfdf4 (a trim sample 205 to 250 s against 171 to 187 s). signoff runs the fault's corners two at a time, so the fault still took two runs of the model bench end to end. The check at pair A therefore has its own bench now. model_check (`python3 benches/model/model.py --check`) holds the two rows of the project's own, iip3_transistors and model_iip3_error, and runs gm, tia, cg and pair C with pair A beside them. The model bench keeps pair C for the fit and no longer runs pair A, so the fault of the locked iip3 row reruns only that bench: 219 s of wall time at tt (195 s of transistor CPU), against 358 s. The price is a second run of gm, tia, cg and pair C at each corner, about 200 s of CPU a corner. Every figure is unchanged (model at tt, model_check at ff_hot: iip3 -2.354 dBm, cg_error 0.146 dB at tt; iip3_transistor -2.207 dBm, model_iip3_error 3.309 dB at ff_hot). The two rows come first among the rows of the project's own, because signoff starts the benches in the order of their rows.

### Why one memoryless term misses

From the saved transistor runs of the three model benches above, a scratch script ran the model at each pair at the pads' levels, with QUAD_MODULATION 0 and 0.05, and solved for the complex term that would give the transistors' lower product, referred to the pad phasors:

| Corner | Term that pair C needs | Term that pair A needs | Fitted real term |
|---|---|---|---|
| tt | 0.0335 at 9 degrees | 0.0104 at -135 degrees | 0.0331 |
| ss_cold | 0.0532 at -67 degrees | 0.0662 at -146 degrees | 0.0412 |
| ff_hot | 0.0186 at 51 degrees | 0.0084 at 161 degrees | 0.0015 |

The two pairs need terms 79 to 144 degrees apart in phase and 0.31 to 1.24 times apart in size, so the real term fitted at pair C meets pair A's size only as far as the line of real terms passes near it. At tt and ss_cold it comes within 0.9 dB. At ff_hot it does not. The model's product without the term also lies 11 to 174 degrees from the transistors', and the fitted term leaves pair C 13, 54 and 99 degrees off in phase at tt, ss_cold and ff_hot. A term that carries the two paths of the summing-node common mode, the f2 - f1 beat through the input common-mode loop and 2 f1 and f1 + f2 through the output loop, with each path's response from a block run of the TIA at the corner, is the next attempt. The row stays in signoff/pending with 3.31 dB at ff_hot.

A fifth attempt tried such a term in its simplest form on the same saved runs, in a scratch copy of the model: the memoryless term beside a second one on y^2 through a first-order low-pass, 1 + Q y^2 + Q_slow LP(y^2), with the low-pass corner on an octave grid from 0.25 to 16 MHz. With two real sizes the complex product at pair C is met exactly, and pair A is then predicted:

| Corner of the low-pass (MHz) | tt (dB) | ss_cold (dB) | ff_hot (dB) |
|---|---|---|---|
| 0.25 | 2.79 | 1.89 | 2.18 |
| 0.5 | 2.61 | 1.58 | 1.66 |
| 1 | 2.36 | 0.23 | 0.49 |
| 2 | 2.01 | 4.53 | 1.51 |
| 4 | 1.85 | 10.99 | 2.64 |
| 8 | 2.24 | 3.40 | 0.05 |
| 16 | 4.41 | 5.07 | 7.05 |

The figures are the error of IIP3 at pair A (half the error of the product in dB). No corner holds all three corners within 1.5 dB, and at tt the predicted product at pair A lies 140 to 157 degrees from the transistors' for every corner of the grid. The model's own path from a pair's tones to its IF product therefore differs from the transistors' in phase by more than one low-pass can carry, and the term was not taken into the model. The model's fundamentals lead the transistors' by 40 to 57 degrees at tt, more at 8 MHz than at 3 MHz, so the transistors' IF path holds a pole that the model lacks. In the same scratch copy a second pole on the TIA output at 18 MHz brings the model's four tones to the transistors' within 2.5 % in size and to a near-constant lead of 31 to 33 degrees at tt (the LO's share, common to tones and products), but the terms that the two pairs need stay 142, 91 and 118 degrees apart at tt, ss_cold and ff_hot (144, 79 and 110 without the pole). The miss is therefore in the frequency response of the mechanism itself, the summing-node common mode at f2 - f1 (0.5 MHz for pair A, 2 MHz for pair C) and at 2 f1 and f1 + f2, and not in the model's IF path. A next form would take that response from a block run of the TIA with a common-mode current injected at the output stage over 0.25 to 16 MHz, at each corner.

The model's defaults are now the model bench's fit at tt on the kept design, taken when the two-tone runs moved to even steps and again after the trim DAC was resized: QUAD_MODULATION 0.0329 1/V^2, FEEDBACK_RESISTANCE 1599 Ohm and FEEDBACK_CAPACITANCE 9.32 pF through 246 Ohm, TIA_A3 -6.66e-3, and the gm and quad terms of the same run. model_mismatch and the logic bench run on them. The logic bench placed its cases from the old RF of 1668 Ohm, and with 1599 Ohm three cases (codes 0, 1 and 30) sat within 0.05 steps of a decision level, which the bench reports as a failure of its own placing. Its offset gain now comes from the same defaults, and it reads 0 failures. The planted fault search_one_cycle, on a patched copy, still gives 108 failures.

## Figures of the kept design

The kept design carries both changes of the linearity work and the Miller zero resistors at 9 kOhm. Each figure below comes from mixer_core extracted and the other cells from their schematics.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| IIP3 on transistors, pair A, 2 f1 - f2 and 2 f2 - f1 (dBm) | -1.23, -1.59 | -4.66, -2.89 | -1.76, -2.21 (-0.65, -2.53 before even steps) | model bench, three corners; ff_hot from model_check after even steps |
| IIP3 on transistors, pair C (dBm) | -1.01 | -3.93 | +1.62 (-3.05 before even steps) | model bench, three corners; ff_hot after even steps |
| cg_error_db | 0.147 | 0.071 | 0.374 | model bench, three corners |
| model_iip3_error_db, memoryless term | 0.77 | 0.90 | 3.31 (1.26 and 2.38 on two builds before even steps) | CI runs of c92756f and c50e89b |
| startup settle_ns, with RZ at 7 kOhm | 326.5 | 385.1 | 303.2 | channel, three corners |
| power_mw, with RZ at 7 kOhm | 8.41 | 6.49 | 10.53 | channel, three corners |
| tia_phase_margin (deg) | 68.4 | 70.9 | 64.2 | tia_loop |

At the crossings the differential margin is 61.0, 63.4 and 74.6 degrees (doc/crossings.md). tia_im3 reads -83.7 dBc and offset_multiplier 7.76 at tt.

Against draws other than CI's, with the IM2 trim beside the TIA's output stage at each sample's production code (extracted core, other cells from their schematics):

| Draw | Bench | Figures |
|---|---|---|
| seed 2, thirty samples | im2_search (`make im2_trim SEED=2 SAMPLES=30`, commit 939e39c's design) | transistor IIP2 at code 0 median 51.37 dBm, worst 41.31 dBm; at the codes median 61.04 dBm, worst 53.68 dBm |
| seed 2, ten samples | model_mismatch (`signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples 10 --seed 2`) | IIP2 at the codes 54.76 to 77.40 dBm on the model, 54.64 to 77.02 dBm on transistors; im2_code -1 to +1 |
| seed 2, ten samples | trim (`signoff sim signoff/tumbler_quad.toml trim --corner tt --samples 10 --seed 2`) | offset after trim 0.11 to 1.84 mV, before trim 0.29 to 6.97 mV |
| CI's draw, ten samples | CI run of 939e39c | IIP2 at the codes 53.92 to 76.64 dBm on the model, 53.87 to 76.52 dBm on transistors; offset after trim 0.22 to 1.08 mV |

The iip2 row's margin is 13.92 dB on CI's draw and 14.76 dB on the model (14.64 dB on transistors) over ten samples of seed 2, and the offset row's margin 2.92 mV on CI's draw and 2.16 mV on seed 2. The thirty samples of seed 2 meet the design review's aims of a median of +55 dBm and a worst of +43 dBm by 6.04 and 10.68 dB on transistors. These margins hold at tt with the codes found at tt. The typical codes of the kept trim have not been run at ss_cold and ff_hot on mismatch samples, which is the check that failed the first trim, and signoff/pending lists it.

The planted fault tia_tail_fingers, on a patched copy at commit f684495, gave a model IIP3 of -11.03 dBm at tt (transistors -13.23 dBm) and -18.77 dBm at ss_cold, so the row iip3 still catches it at ss_cold.

## Trim DAC step with the LO running

### Failure

The DAC's unit was sized so that one code moves the IF by 1 mV through the TIA's RF, and the model bench took DAC_STEP from tia.sp, whose summing nodes see no quad: 1.037, 0.944 and 1.111 mV at tt, ss_cold and ff_hot. The search runs with the LO running. The running quad and the blocking capacitors then load the summing nodes, on the path that gives the offset multiplier, and the TIA's finite loop gain turns less of the DAC's current into output voltage. Nothing measured the step in the running channel. The trim bench prints only the offset before and after the search, and a smaller step makes the residual smaller.

The row dac_step now reads the step from the model bench: two runs of the whole channel on transistors, one at code 0 and one at code 31 from the start, with half low. The LO is 0.3 V peak a side from 50 Ohm, the RF input is idle behind 50 Ohm a side, and the comparator clock runs at 20 MHz behind 50 Ohm. The IF outputs carry 1 pF and the comparator. Each run is read over one clock period from 150 ns. When that level lies more than 1 % of a step from the period before, or the step is not positive, the bench prints no step, so the row gets no figure and fails, while the bench's other figures stand and the model keeps its default DAC_STEP. With the design as it stood (`signoff sim signoff/tumbler_quad.toml model --corner tt,ss_cold,ff_hot`, extracted core, other cells from their schematics):

| Corner | Step (mV) | IF at code 0 (mV) | IF at code 31 (mV) |
|---|---|---|---|
| tt | 0.836 | -12.98 | +12.94 |
| ss_cold | 0.781 | -12.12 | +12.08 |
| ff_hot | 0.867 | -13.48 | +13.40 |

The row missed at every corner, and signoff/pending listed it.

### The bench

The first deck changed the code from 0 to 31 in one run. A 600 ns copy at each corner read the IF over 50 ns windows every 25 ns. At code 0 the level settles by 100 ns and moves by 0.1 to 2 uV between the windows from 100 and 150 ns. After the change, at ss_cold, the windows 100, 125, 150 and 175 ns after it read 12.098, 12.087, 12.080 and 12.078 mV. With the window 150 ns after the change the bench failed there (17.7 uV over one period, 2.3 % of a step). The two codes now run apart, each from the start, in the same CPU time (about 50 s a run at tt) and half the wall time, since the runs go side by side. model_check, whose figures read no DC level of the model, does not run them.

The first CI run with the row (clean clone of 5361ab1) failed its planted fault tia_tail_fingers. With a quarter of the tail current the TIA's IF still moved by 115 uV a period at 150 ns at tt, and the model bench then stopped with an error, so under the fault the row iip3 gave no value where it must miss. The runs without a step now leave only the row dac_step without its figure. On a patched copy the row iip3 then reads -11.05 dBm at tt and -18.76 dBm at ss_cold, so it catches the fault again, and dac_step gets no figure at either corner.

Two checks at tt on the design as it stood, with the one-run copy: the same deck at a 5 ps cap and trtol 7 read 0.8360 mV, against 0.8361 mV at the 20 ps cap and trtol 14, and with bias from its extraction in place of its schematic it read 0.8361 mV. An earlier record gave 0.787 mV at tt from a deck with standard-cell drivers on the trim bits and the clock and the extracted bias. That deck drove ibias with 10 uA and 20 MOhm across it, where this bench has 10 uA and 1 MOhm across it, and the step follows the current in the pin, so the two sources make the 6 % between the two figures. The deck was not rerun here; the cause comes from a later run of the whole channel with each source, which gave the same 6 % at every corner.

### Attempt 1, kept: the reference of the DAC mirror

The unit current is the 10 uA of ib_dac over the fingers of the reference MP0 inside trim_dac. A step scales with the unit current, so the step above asks for 1.15 to 1.27 times the unit over the three corners. A reference of n fingers gives 40/n times the step above:

| Fingers of MP0 | Unit (uA) | Step at ss_cold, tt, ff_hot, scaled (mV) |
|---|---|---|
| 40, as it stood | 0.250 | 0.781, 0.836, 0.867 |
| 34 | 0.294 | 0.918, 0.984, 1.020 |
| 33 | 0.303 | 0.946, 1.013, 1.051 |
| 32 | 0.313 | 0.976, 1.045, 1.084 |
| 31 | 0.323 | 1.007, 1.079, 1.119 |

33 fingers leave the most room on both sides, and MP0 is now 16.5 um by 8 um in 33 fingers of 0.5 um. The units, their binary weights, the half-step cell and the 0.5 by 8 um unit finger are unchanged, and the reference runs at the units' current density. MP0 keeps its place in the netlist, so every other device keeps its mismatch draw. Its own sigma grows by the square root of 40/33, which moves the gain of the whole array and not its steps. The 31.5 units now source 9.5 uA into the summing nodes at every code, against 7.9 uA, and the TIA's input common-mode loop takes it up. The bias cell is unchanged, so its layout and sign-off stand.

### Figures after the change

Each figure comes from the extracted core with the other cells from their schematics. The model bench at the three corners (`signoff sim signoff/tumbler_quad.toml model --corner tt,ss_cold,ff_hot`):

| Corner | Step (mV) | IF at code 0 (mV) | IF at code 31 (mV) | cg_error_db | iip3_dbm, model |
|---|---|---|---|---|---|
| tt | 1.008 | -15.68 | +15.56 | 0.146 (0.146 before) | -2.32 (-2.35) |
| ss_cold | 0.940 | -14.63 | +14.50 | 0.067 (0.067) | -5.53 (-5.55) |
| ff_hot | 1.046 | -16.30 | +16.13 | 0.370 (0.369) | +1.14 (+1.12) |

The step is 1.204 to 1.206 times the step before, within 0.6 % of the scaled figure. The row dac_step holds by 0.040 mV at ss_cold and 0.054 mV at ff_hot. The model's other parameters at tt moved by less than 0.5 %, and the model's defaults now carry DAC_STEP = 1.008 mV and QUAD_MODULATION = 0.0329 1/V^2 from this run. model_check at ff_hot reads model_iip3_error_db = 3.34 dB, against 3.32 dB in the CI run of 33af7da, with the transistors at -2.20 dBm at pair A and the model at +1.14 dBm.

The CI runs of 5361ab1, 3a314c1 and d401e8c gave the rows of the lock and of the project's own the same figures, those of the datasheet's performance tables. Beside the rows above, im2_code reads -1 at sample 2 and 0 at the others, where it read 0 at every sample. The DAC now sources 9.5 uA into the summing nodes where it sourced 7.9 uA, which moved that sample's IM2 reading, and the committed codes come from the production search on the design before, which was not run again. iip2 reads 53.95 dBm at worst, against 53.92 dBm. On ten samples of seed 2 (`signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples 10 --seed 2`) it reads 54.73 dBm at worst on the model and 54.61 dBm on transistors, against 54.76 and 54.64 dBm before, and im2_code reads -1 to +1.

The logic bench places its cases from the model's DAC step. With the old placing constant of 1.037 mV and the new default, the code 31 case sat 0.047 steps from a decision level, which the bench counts as a failure of its placing. The constant now follows the default, and the bench reads 0 failures.

The trim bench at tt, at each sample's IM2 code (`signoff sim signoff/tumbler_quad.toml trim --corner tt --samples 10`, and with `--seed 2` for a draw other than CI's):

| Draw | Offset after trim (mV) | Offset before trim (mV) | Before the change, after trim (mV) |
|---|---|---|---|
| CI's ten samples | 0.19 to 1.23 (sample 1) | 0.00 to 6.06 | 0.22 to 1.08 (CI run of 939e39c) |
| seed 2, ten samples | 0.15 to 1.68 (sample 9) | 0.34 to 6.92 | 0.11 to 1.84 |

The residuals grow with the half step, and the row offset_after_trim holds by 2.77 mV on CI's draw and 2.32 mV on seed 2. Each sample took 250 to 305 s of CPU.

The row has no mismatch samples. The model bench's two runs alone, from a scratch command bench that called them, on ten samples of seed 2 read a step of 0.908 to 0.954 mV at ss_cold (sigma 0.015 mV) and 1.019 to 1.055 mV at ff_hot (sigma 0.012 mV), so mismatch takes most of the 0.040 mV left at ss_cold. The same sample (the seventh) is the lowest at both corners. At ff_hot the IF of four samples still moved by 14 to 28 uV, 1.3 to 2.6 % of a step, over the period before the window, where the corner without mismatch moves by 1 uV, so the bench gives no step for those samples, and the ff_hot figures are read over the same window without that check.

At the specification's crossings the step reads 0.700 mV at ss_cold_bcs, 0.961 mV at ff_hot_low and 1.400 mV at ff_hot_wcs (doc/crossings.md), because the unit current comes from ibias and the step follows the sheet resistance of the rsil feedback resistors. signoff/pending lists it.
