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

## Capacitor units and wire loads of the drawn core

The kit's cap_cmim generator draws at most 30 um a side, so every 36.5 um capacitor of the core became two units of 25.8 um (1.003 pF each against 2.004 pF). Each blocking capacitor is now four units a side (Cb_p1 to Cb_p4, Cb_n1 to Cb_n4), and each gm coupler two (Cn1, Cn2, Cp1, Cp2). The gm bench reads the blocking current from the series resistors of all four units. The core's estimated wire loads were removed, because the drawn core's capacitance will be extracted. The routes outside it are estimated in tumbler_quad as wires between the cells: 20 fF a side on the RF pad route, 15 fF a side on the LO route from lo_buffer (in place of 6 fF there and 15 fF in the core) and 15 fF a side on the summing-node route (in place of 12 fF there and 15 fF in the core). The block benches that instantiate mixer_core without tumbler_quad (gm_bias, noise, offset_mult, tia_loop, tia_start) carry none of these routes.

On the schematic at tt after the change, gm_bias gave 1.304 mA and 22.61 mS and cg gave 26.69 dB, against 1.30 mA, 22.6 mS and 26.7 dB before. At ss_cold and ff_hot gm_bias gave 1.150 and 1.427 mA and 21.80 and 22.47 mS. The LO duty-cycle error over ten mismatch samples at tt (lo_gates, row lo_duty_mismatch) is 0.23 to 0.94 %.

## Crossing runs

The shortest bench of each block and the channel's cg were run at ss, 1.08 V and -20 C with bcs passives, at ff, 1.08 V and 85 C with bcs passives, and at ff, 1.32 V and 85 C with wcs passives (make crossings, schematic). Every row held. At ss_cold_bcs RF is 1.445 kOhm and the conversion gain 24.04 dB, so the crossing of the design review (R12) needs no row. The figures are in Crossing runs.

## Drawn mixer_core

mixer_core is drawn by layout/mixer_core.tcl with the kit's Magic generators, and `make layout` builds the GDS and the simulated netlist into build/layout. The transistors sit in rows about one vertical axis, from the bottom: the lo_driver NMOS row, the lo_driver PMOS row, the switch quad, two rows of blocking units, the gm NMOS and PMOS rows, the bias diode, the four rppd, and two rows of couplers with the decoupling capacitor. Every row is one diffusion with a dummy at each end, gate bars above and below it for its two gate nets, and metal3 tracks over the diffusion for its source and drain nets. The nets meet in a bus of metal4 columns at the left. The space right of the quad and driver rows, under the blocking capacitors, is kept free for the quadrature quad and its driver.

| Block | Arrangement |
|---|---|
| gm inverters | ABBA units of 10 (NMOS) and 20 (PMOS) fingers |
| gm resistors | Rf_p, Rb_n, Rb_p, Rf_n between poly dummies, so each kind's pair shares its centroid |
| blocking units | two rows, n p p n over p n n p |
| quad | units of 5 fingers, M1 M2 M3 M4 M4 M3 M2 M1 |
| lo_driver | NMOS units of 4 fingers ABBA in one row; PMOS units of 5 fingers as A B and B A on two islands about the axis |
| couplers | one row a side, n and p couplers interleaved |

The rppd pairs are one unit each, so a gradient along the row still shifts Rf_p against Rf_n. Neither resistor carries DC, so such a shift only moves the 20 kOhm loading of the gate by a fraction of a percent.

### Schematic changes for drawing

The kit's cap_cmim generator draws at most 30 um a side, so every 36.5 um capacitor became two units of 25.8 um (Cb_p1 to Cb_p4, Cb_n1 to Cb_n4, Cn1, Cn2, Cp1, Cp2), and Cdec stays at 20 um. mixer_core lost its estimated wire loads, because its capacitance is now extracted. The lo_driver PMOS went from 22 um in 11 fingers to 22 um in 10 fingers of 2.2 um. ABBA units on shared diffusion need an even finger count for each inverter, and the schematic's duty error at tt stays at 0.098 % (lo_gates, schematic, tt).

### Magic's GDS has no EXTBlock over the rppd

The first LVS found no rppd in the layout, because Magic writes its GDS without the EXTBlock layer (111/0). layout/extblock.py adds the layer over each resistor's poly, grown by 0.18 um, after Magic has written the GDS.

### Floating nodes in the extraction

The first transient of the extracted core found no operating point. Magic gives each rppd body and each poly dummy a node of its own with coupling capacitance and no device. layout/netlist.py drops the capacitors of every node that is neither a port nor a device terminal: 45 capacitors and 34 fF of 822 fF.

### Gate capacitance of merged fingers

With `ext2spice merge aggressive` each transistor comes out as one finger's width times M. At 2.444 GHz the kit's model gives the gm NMOS 162 fF of gate capacitance in that form and 124 fF as w = 100 um with ng = 20 (tt, one device at 0.6 V). The layout has the fingers in one diffusion, which ng describes, so layout/netlist.py writes each merged device back with its whole width, ng fingers and the summed junction areas. Dummies merged across rows of different finger widths keep their fractional M, since they carry no current. With dummies at both ends of every row, the extracted core has 40 devices (17 cap_cmim, 4 rppd, 13 transistors and 6 shorted dummy groups), against 232 with one device a finger.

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

The cg bench at tt gives 26.11 dB on the extracted core in 284 s of CPU, and 26.69 dB on the schematic of the same commit in 342 s (`signoff sim signoff/tumbler_quad.toml cg --corner tt`, with and without --schematic). Neither run carries the routes outside the core, which the core's schematic no longer holds as wire loads. On the extracted core at tt, noise gives 6.55 dB, tia_loop 71.7 degrees and tia_start 2.97 and 0.82 mV.

`signoff run signoff/mixer_core.toml` ends in SIGNOFF PASS: DRC clean, LVS matched (34 devices and 9 ports), 788 fF of wiring capacitance, and the gm side current from 1.17 to 1.34 mA over the three corners. The planted fault (one lo_driver unit on the other phase's gate bar) is caught by LVS.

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

Above 15 ps the truncation error sets the step under trapezoidal integration, and the figure stays within 8 uV of the reference up to a 20 ps cap. The 75 to 100 uV shifts seen earlier at 15 and 20 ps came from the first drawn quad, whose LO feedthrough offset followed the resolution of the LO edges. trim, channel, cg and offset_mult now cap the step at 15 ps. cg at tt on the extracted core reads 26.301 dB at 15 ps and 26.284 dB at 10 ps, with 122 and 214 s of CPU. A looser vntol (1e-5) and abstol (1e-10) saved only 5 % of the Newton iterations on the same copy and was not kept.

