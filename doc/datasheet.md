# tumbler-quad

tumbler-quad is the downconversion channel of a 2.4 GHz low-IF receiver. It takes a differential RF input of 2.40 to 2.48 GHz and gives a differential IF of 1 to 4 MHz with about 26 dB of conversion gain. A double-balanced passive mixer commutates the current of an inverter transconductor into a transimpedance amplifier. A 5-bit trim DAC, set at power-up by a successive-approximation search through a clocked comparator, removes the IF output offset, which is the channel's most important figure. The channel is built on IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V between -20 and 85 C.

## Block diagram

```
rf_p/rf_n ─┤├─ gm (ibias-set inverters, rppd feedback) ─┤├ blocking cap ─ switch quad ─ sum_p/sum_n ─ TIA ─ if_p/if_n   (im2_trim in the TIA ◀ im2_sign, im2_mag[2:0])
lo_p/lo_n ─┤├─ lo_buffer (gain stage, unit stages, taper) ─ lo_driver ─────┘               │             │
ibias ─ bias ─ gm, LO, TIA, DAC and comparator currents, vcm          trim_dac ◀ trim[4:0], half      comparator ─ cmp
                                                                          ▲                              │
                                                                          └──────── trim_search ◀── clk ─┘
```

| Block | Implementation |
|---|---|
| bias | mirrors of ibias into every block, and vcm (0.30 V) from vdd |
| gm | two CMOS inverters, PMOS current set from ibias, NMOS gate self-biased through an rppd feedback resistor, each gate fed through a 4 pF cap_cmim coupler |
| blocking capacitor | 4 pF cap_cmim a side between the gm outputs and the quad |
| switch quad | four sg13_lv NMOS switches at the TIA input common mode, gates driven rail to rail |
| lo_buffer and lo_driver | a gain stage biased like the gm, unit inverters at a fan-out near 1, a taper and cross-coupled inverters at the driven end |
| TIA | two-stage amplifier with a PMOS input pair, rsil feedback resistors, cap_cmim feedback capacitors, a 30 pF shunt across the inputs and 20 pF from each input to vdd that lower the blocker swing and the common mode at the switches, 1 pF from each output to the CMFB node that holds the output common mode at twice the IF, and output and input common-mode loops |
| im2_trim | inside the TIA, beside each output-stage NMOS, stacks of 1, 2 and 4 unit fingers (0.3 by 1 um) on the first-stage output, each in series with a static enable five times as wide, and a sign-magnitude decoder on vdd |
| trim_dac | 5-bit binary PMOS current DAC into the summing nodes, units of 0.30 uA (10 uA over a reference of 33 unit fingers), sized for the transimpedance that the running quad leaves, with a half-step cell |
| comparator | preamplifier and latch strobed on the falling clk edge |
| trim_search | synthesisable SystemVerilog SAR |

The blocking capacitor is 16 Ohm at 2.444 GHz and 10 to 40 kOhm at the difference frequency of two blockers. That large source impedance at the difference frequency gives the passive mixer its IIP2 without a transformer. The quad carries no DC and sits at the TIA input common mode, so its switches keep 0.2 V of overdrive at ss, 1.08 V and -20 C.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | RF from a 100 Ohm differential source, AC-coupled inside |
| lo_p, lo_n | input | LO sine, 0.3 V peak a side from 50 Ohm a side, AC-coupled inside |
| if_p, if_n | output | differential IF at the output common mode, into 1 pF a side and the comparator |
| ibias | input | 10 uA reference current sunk by the SoC bias block. Every figure here is for 10 uA with 1 MOhm across it, which puts 10.61 uA into the pin at tt (pin at 0.612 V, from a copy of the bench bias_sinks that also reads the pin, at tt with the schematic of bias), and the trim DAC step scales with the current in the pin |
| trim4 to trim0 | input | DAC code k shifts v(if_p) - v(if_n) by (k - 15.5) steps, 1.008 mV at tt, 0.940 mV at ss_cold and 1.046 mV at ff_hot with the LO running |
| half | input | half-step cell, driven by done; low shifts v(if_p) - v(if_n) by a quarter step down (-0.25 mV at tt), high by a quarter step up |
| clk | input | 20 MHz clock for the comparator and trim_search |
| cmp | output | comparator decision, 1 when if_p is above if_n |
| im2_sign, im2_mag2 to im2_mag0 | input | IM2 trim code from -7 to +7 in sign and magnitude, held static by the SoC, -0 equal to +0. A positive code enables the fingers beside the output NMOS on if_p |

trim_search has the ports clk, rst_n, cmp, trim[4:0] and done. rst_n must stay low until the LO is running, the channel has settled and the RF input is idle. The search trims the offset of the quad as it is switched at that moment, and a static quad shows the TIA a multiplier near 1 where the running quad shows about 8. A search that ran before the LO started must be repeated with a new reset.

## Operation

At power-up the bias cell mirrors ibias into every block and sets vcm from vdd. The IF output and the bias lines settle within 385 ns of the supply ramp at the worst corner. The output common mode is vcm/0.6, so it follows the supply (0.45 V at 1.08 V, 0.50 V at 1.2 V, 0.55 V at 1.32 V), and the comparator input common mode follows with it.

While rst_n is low, trim_search holds code 16 and done low. rst_n passes two flip-flops before it releases the logic. The search then waits four clock cycles at code 16 and decides one bit every two cycles from the most significant bit down. The comparator strobes on the falling edge, 75 ns after each trial code, and the decision is taken on the next rising edge. A bit is cleared when cmp reads 1 with that bit set. When done rises the half-step cell flips from a quarter step down to a quarter step up, which centres the residual within half a step. done rises 16 clock cycles (800 ns) after rst_n. The figure below shows the search of the trim sample with the largest offset before trim.

An offset outside the trim range ends at code 0 or 31 with done high. With the LO running, code 0 and code 31 with half low leave -15.68 and +15.56 mV at the IF output at tt, -14.63 and +14.50 mV at ss_cold and -16.30 and +16.13 mV at ff_hot (model bench in the CI run of d401e8c, two runs of the whole channel on transistors with the extracted core, row dac_step). Mismatch spreads the step with a sigma of 0.015 mV at ss_cold and 0.012 mV at ff_hot (ten samples of seed 2 on transistors with the extracted core, design notes, trim DAC step with the LO running), and across the specification's crossings of passives against transistors it runs from 0.70 to 1.40 mV, because the unit current comes from ibias and the step follows the sheet resistance of the rsil feedback resistors (doc/crossings.md). The ten trim samples of the CI run show 0.00 to 6.06 mV before trim at their IM2 codes.

## Curves

Each curve is drawn by a script in doc/plots from the run named below it. `make plots` draws them again from the runs in build/.

![Conversion gain against RF frequency](cg_band.png)

Conversion gain against RF frequency with the IF at 4 MHz, at the three corners, on transistors with the extracted core (`make band`, design notes, conversion gain across the band). The gain falls by 0.04 to 0.11 dB across the band, and ss_cold is the lowest at 25.94 dB.

![Offset search in time](search.png)

The power-up search of trim sample 3, whose offset before trim (6.06 mV) is the largest of the ten, on transistors with the extracted core and trim_search cosimulated (bench trim of the CI run below). The code holds 16 for the wait, then goes to 8, 12, 10, 11 and 10, and done rises with 0.53 mV left.

![IIP2 over the mismatch samples](iip2_samples.png)

IIP2 of the model at each of the ten mismatch samples at tt (bench model_mismatch of the CI run below), with two tones of -26.9 dBm each at 2.460 and 2.464 GHz and the IM2 at 4 MHz. Each sample's switch term is taken from a two-tone run of the whole channel on transistors with the same mismatch draw as trim sample k. The worst is sample 5 at 46.10 dBm (45.50 dBm on transistors), and doc/iip2_samples.csv holds the figures.

![IIP2 of thirty samples of another draw before and after the IM2 trim](im2_trim_seed2.png)

IIP2 of thirty mismatch samples of seed 2 at tt, a draw other than CI's, on transistors with the extracted core, at code 0 and at each sample's code from the production search (`make im2_trim SEED=2 SAMPLES=30`, doc/im2_trim_seed2.csv). At code 0 the median is 51.37 dBm and the worst 41.31 dBm, and at the codes 61.04 and 53.68 dBm, against the design review's aims of +55 and +43 dBm. The codes run from -7 to +6. The IM2 trim is set once at production test: with rst_n low (the offset DAC at code 16), the LO at 2.44 GHz and two tones of -27 dBm each at 2.460 and 2.464 GHz, the IF at 4 MHz is read against the tones' product at code 0, the code that cancels its part along the step (21.3 uV a code at 178 degrees at tt) is read next, and its neighbour where that reading asks for one, and the code with the least IM2 is kept. The SoC writes the code before it releases rst_n. A code moves the IF offset by about -0.27 mV a step at tt, which the offset search removes. The code is found at tt and held over supply and temperature. Ten samples of seed 3 at their tt codes read a worst of 41.68 dBm at ss_cold and 50.17 dBm at ff_hot on transistors, where the same samples at code 0 read 39.02 and 43.50 dBm (doc/im2_trim_seed3.csv and the design notes, the trim at the other corners). An earlier record of the same draw without the trim is doc/iip2_seed2.csv (commit 87463d8).

![Tone and IM3 on transistors against tone level](im3_transistors.png)

Tone and IM3 at the IF of the whole channel on transistors against the level of each of two tones, at pairs A (2.4430 and 2.4435 GHz, IM3 at 4.0 MHz shown) and C (2.446 and 2.448 GHz, IM3 at 4.0 MHz) at the three corners (`make im3_transistors`, doc/im3_transistors.md), with the extracted core and the other cells from their schematics. At -40 dBm a tone the lowest intercept is -1.59 dBm at tt, -4.66 dBm at ss_cold and -2.21 dBm at ff_hot. From -50 to -30 dBm the products rise with slopes of 3.07 to 3.22 at tt pair A, 3.18 and 2.93 at ss_cold, 3.14 to 3.20 at ff_hot pair A and 2.72 at ff_hot pair C, and 2.33 at tt pair C and 3.91 at ss_cold pair A's lower product. Intercepts are quoted in the record only where the slope lies within 3 +- 0.3. One tone alone leaves the IM3 bins 108 to 123 dBc below it at every corner, with the two-tone runs on even 20 ps steps (design notes, even time steps in the two-tone runs).

![IM3 and fundamental against tone level](im3_level.png)

Fundamental and IM3 of the model at tt against the level of each of two tones at 2.4430 and 2.4435 GHz (`make linearity`, doc/linearity.md), with the parameters of the model bench at tt, the fitted quad modulation included. Below compression the lines of slope 1 and 3 cross at an IIP3 of -2.41 dBm, against -1.59 dBm on transistors at -40 dBm a tone. The model holds its IIP3 up to -30 dBm a tone, where the transistors' falls to -4.2 and -5.0 dBm at pair A, and clips at the TIA's output swing above -30 dBm.

## Performance

The figures below come from the CI run of commit d401e8c (`.ci/run` on a clean clone with an empty HOME), in which `signoff run` ended in SIGNOFF PASS for mixer_core and in SIGNOFF OPEN for tumbler_quad, whose only failing row, model_iip3_error at ff_hot, is listed in signoff/pending. Transistor figures hold the extracted mixer_core wherever a bench holds the core, and every other block from its schematic with junction areas and estimated wire loads. Model figures come from the real-number model with parameters taken from transistor runs at the same corner or sample. The margin is taken at the worst corner or sample.

| Figure | Limit | tt | ss_cold | ff_hot | Worst | Margin | Unit | Bench, source |
|---|---|---|---|---|---|---|---|---|
| Conversion gain of the channel after its search | min 20 | 26.56 | 26.00 | 26.30 | ss_cold | 6.00 | dB | channel, extracted core |
| Start-up, supply ramp to settled IF and bias | max 500 | 326 | 385 | 303 | ss_cold | 114.8 | ns | channel, extracted core |
| Power with the LO running | max 10 | 8.42 | | | tt | 1.58 | mW | channel, extracted core |
| Conversion gain, 2.444 GHz to 4 MHz, mid code | min 20 | 26.50 | 25.87 | 26.38 | ss_cold | 5.87 | dB | cg, extracted core |
| IF offset after trim, ten samples at their IM2 codes | max 4 | 0.19 to 1.23 | | | sample 1 | 2.77 | mV | trim, extracted core |
| IF offset before trim, ten samples at their IM2 codes | printed | 0.00 to 6.06 | | | | | mV | trim, extracted core |
| IIP2, worst of ten samples at their IM2 codes | min 40 | 53.95 to 76.57 | | | sample 1 | 13.95 | dBm | model_mismatch, model |
| IIP2 on transistors, ten samples at their IM2 codes | printed | 53.89 to 76.44 | | | | | dBm | model_mismatch, extracted core |
| IIP3 | min -12 | -2.32 | -5.53 | +1.14 | ss_cold | 6.47 | dBm | model, model |
| IIP3 on transistors, lower of pairs A and C | min -12 | -1.57 | -4.65 | -2.20 | ss_cold | 7.35 | dBm | model_check, extracted core |
| Model against transistors, IIP3 at pair A | max 1.5 | 0.75 | 0.88 | 3.34 | ff_hot | missed | dB | model_check, model and extracted core |
| Model against transistors, conversion gain | max 1 | 0.15 | 0.07 | 0.37 | ff_hot | 0.63 | dB | model, model and extracted core |
| TIA differential phase margin | min 55 | 68.3 | 70.8 | 64.1 | ff_hot | 9.1 | deg | tia_loop, extracted core |
| TIA common-mode phase margin, lower of two loops | min 45 | 73.7 | 75.5 | 73.1 | ff_hot | 28.1 | deg | tia_loop, extracted core |
| Noise figure, DSB, estimate | max 12, stretch | 6.84 | 7.25 | 6.81 | ss_cold | 4.75 | dB | noise, extracted core |
| Logic bench failures | max 0 | 0 | | | | 0 | | logic, RTL and model |
| Unknown outputs after reset | max 0 | 0 | | | | 0 | | logic, RTL |
| Routing violations of trim_search | max 0 | 0 | | | | 0 | | flow |
| Setup slack, slow corner, 5 % derate | min 0 | 9.73 | | | | 9.73 | ns | flow |
| Hold slack, fast corner, 5 % derate | min 0 | 0.131 | | | | 0.131 | ns | flow |

The noise figure is an estimate from .noise with the switches held in each state, to which the square-wave folding term is added by hand, because ngspice has no periodic noise analysis and its devices make no noise in a transient. The logic and flow figures are taken at one corner, since the logic bench runs on the RTL and the model, and the flow takes its own slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty. The IIP2 and IIP3 levels are in dBm of the differential voltage at rf_p and rf_n across 100 Ohm. IIP3 is taken from two tones of -40 dBm each, at 2.4430 and 2.4435 GHz (pair A) and at 2.446 and 2.448 GHz (pair C, read at 4 MHz), each product referred through the output of the tone next to it. IIP2 refers the IM2 at 4 MHz to the input through the gain that a wanted signal at 4 MHz sees. The two-tone runs on transistors take every step at the 20 ps cap, which keeps the floor of the simulation 108 dB or more under one tone at every corner. At ff_hot the model reads 3.3 dB above the transistors at pair A: its quad modulation, fitted at pair C, does not carry the mechanism's frequency response, and the row stands open (design notes, model of the IM3 mechanism).

The project's own block rows, from the design review, were met in the same run.

| Figure | Limit | tt | ss_cold | ff_hot | Worst | Margin | Unit | Bench, source |
|---|---|---|---|---|---|---|---|---|
| gm current, one side | 1.0 to 1.5 | 1.30 | 1.15 | 1.43 | ff_hot | 0.07 | mA | gm_bias, extracted core |
| gm transconductance, one side, at 2.444 GHz | min 20 | 22.55 | 21.49 | 22.47 | ss_cold | 1.49 | mS | gm_bias, extracted core |
| gm current, mixer_core alone | 1.0 to 1.5 | 1.27 | 1.17 | 1.34 | ff_hot | 0.16 | mA | core_current, extracted core |
| Switch gate swing, fraction of vdd | min 0.9 | 1.04 | 1.05 | 1.03 | ff_hot | 0.13 | | lo_gates, extracted core |
| Switch gate duty-cycle error | max 2 | 0.45 | 1.16 | 0.22 | ss_cold | 0.84 | % | lo_gates, extracted core |
| Switch gate duty-cycle error, ten samples | max 2 | 0.26 to 1.60 | | | sample 4 | 0.40 | % | lo_gates, extracted core |
| Comparator offset, ten samples | max 3 | 0.00 to 1.00 | | | sample 8 | 2.00 | mV | cmp_offset, schematic |
| TIA input common-mode phase margin | min 45 | 85.9 | 87.4 | 87.8 | tt | 40.9 | deg | tia_loop, extracted core |
| TIA output common mode 1 us after a start at vdd | max 20 | 3.28 | 5.69 | 1.21 | ss_cold | 14.3 | mV | tia_start, extracted core |
| TIA summing-node common mode 1 us after a start at vdd | max 20 | 2.62 | 3.32 | 5.14 | ff_hot | 14.9 | mV | tia_start, extracted core |
| TIA IM3, 0.1 V a tone, through 330 Ohm a side | max -54 | -83.7 | | | tt | 29.7 | dBc | tia_twotone, schematic |
| Offset multiplier with the LO running | max 10 | 7.76 | | | tt | 2.24 | | offset_mult, extracted core |
| Trim DAC step with the LO running | 0.9 to 1.1 | 1.008 | 0.940 | 1.046 | ss_cold | 0.040 | mV | model, extracted core |

mixer_core is signed off on its own as a drawn block: DRC clean, LVS matched, its current row met, and its planted layout fault caught. Four planted faults are caught in all: the gm sink of the bias cell drawn at half its length (row gm_current), the TIA input pair's tail source drawn with a quarter of its fingers (row iip3), a lo_driver unit wired to the other LO phase in the layout (LVS of mixer_core) and a search that decides one bit a cycle (row logic_bench). The kit's antenna deck, which signoff leaves aside, fails a copy of the core drawn without its antenna diodes.

## Offset after trim

The residual after the search is set by the half step that the search leaves, by the comparator's own offset, and by the ripple of the IF at the strobe. The table compares the plan's budget with the ten trim samples of the CI run above.

| Part | Budget | Measured |
|---|---|---|
| half step | 0.5 mV | 0.50 mV at tt (DAC step 1.008 mV with the LO running, model bench), 0.47 mV at ss_cold and 0.52 mV at ff_hot |
| comparator | 0.9 mV sigma, 2.6 sigma for the worst of ten | 0.67 mV rms and 1.00 mV at most over ten samples (cmp_offset, schematic) |
| ripple and noise | 0.3 mV | 0.05 mV peak to peak of the IF difference in the 50 ns after the search (trim run of commit 83f247d); transient noise is not simulated |
| worst of ten | 3.1 mV | 1.23 mV at sample 1, against 4 mV allowed; 1.68 mV over ten samples of seed 2 (design notes, trim DAC step with the LO running) |

Each trim sample runs at its IM2 code, which moves its offset by about -0.27 mV a code before the search. The comparator bench draws its own mismatch, so the comparator of trim sample k is not the one of cmp_offset sample k. Sample 1 (-4.34 mV before trim at IM2 code +1) ends at code 21 with 1.23 mV left, and sample 3, whose 6.06 mV before trim is the largest, ends at code 10 with 0.53 mV left. The part beyond half a step there has not been split further, and both the DAC's own step and the comparator enter it. An offset beyond the range of the Operation section (-14.63 to +14.50 mV at ss_cold, the narrowest corner) ends at code 0 or 31 and is not trimmed to the limit.

## Model for SoC simulation

rtl/tumbler_quad_model.sv is a real-number SystemVerilog model of the channel with the ports of tumbler_quad in the same order. vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n and ibias are `real` voltages, and trim4 to trim0, half, clk, cmp, im2_sign and im2_mag2 to im2_mag0 are `logic`. It advances every TIME_STEP (10 ps) and runs in Icarus Verilog with `-g2012`. Only Icarus is used in this project's benches, and the model has not been built in Verilator. `make model_smoke` runs its own testbench, and trim_search connects to it as it does to the transistor channel.

Each step of the model follows the channel's equations:

| Stage | Equation |
|---|---|
| gm side | i = a1 v + a2 v^2 + a3 v^3 of the pad voltage about its own mean, as a Norton current with GM_OUTPUT_RESISTANCE |
| blocking capacitor | the Norton current divides between GM_OUTPUT_RESISTANCE and BLOCKING_CAPACITANCE in series with SWITCH_RESISTANCE into the virtual ground |
| quad | the difference of the two side currents times the LO square wave, whose edges follow the crossings of lo_p - lo_n after LO_DELAY, with LO_DUTY_ERROR, times 1 + QUAD_MODULATION y^2 of the last TIA output y, plus SWITCH_A2 + TRIM_SWITCH_A2 c times the square of half that difference, with c the IM2 trim code |
| TIA | FEEDBACK_RESISTANCE parallel FEEDBACK_CAPACITANCE, then y + TIA_A3 y^3, clipped at OUTPUT_SWING a side about OUTPUT_COMMON_MODE |
| offset and trim | TIA_OFFSET times 1 + FEEDBACK_RESISTANCE / QUAD_RESISTANCE and TRIM_OFFSET c while the LO runs, and DAC_STEP (code - 15.5 +- 0.25 from half) at the IF |
| comparator | if_p - if_n > COMPARATOR_OFFSET, taken on each falling clk edge after COMPARATOR_DELAY |

The defaults are the model bench's fit at tt on the kept design, with QUAD_MODULATION at 0.0329 1/V^2 and DAC_STEP at 1.008 mV (see the design notes for each parameter's run). The model bench overrides them at each corner with the figures of its own block runs, and fits QUAD_MODULATION at each corner from a two-tone run of the whole channel on transistors. The model_check bench adds TRIM_SWITCH_A2 and TRIM_OFFSET at each corner from two-tone runs of the channel without mismatch at IM2 codes -7 and +7. Its switch term is real, so the model moves its IM2 along one line with the code, while on transistors the code moves the IM2 along 173 degrees of the tones' product and a sample's IM2 can lie off that line; a sample's IIP2 at its code is therefore taken with its switch term solved on transistors at that code. The model bench writes the parameters of each corner to model_parameters.txt in its run folder, and a corner is simulated by overriding the defaults with them. Below SUPPLY_MINIMUM (0.9 V) the model holds its state at reset, the IF outputs at vss and cmp low. It makes no noise, ibias is not modelled, and supply and temperature enter only through the parameters of a corner.

## Layout

![mixer_core layout](mixer_core_layout.png)

mixer_core (gm, couplers, blocking capacitors, quad and lo_driver) is drawn with the kit's Magic generators in 70,829 um2. From the bottom it holds the lo_driver rows, the quad in two rows with swapped gate bars, the blocking capacitors in a common centroid, the gm inverters ABBA with dummies, the bias diode, the four rppd between poly dummies, and the couplers in a common centroid. Every transistor row has a dummy at each end. An antenna diode (p+ in an n-well to vdd) on each gm NMOS gate net, whose net reaches no diffusion, sits right of the resistors, and the kit's antenna deck finds no violation. ![bias layout](bias_layout.png)

bias is drawn on its own in 6,321 um2 (97 um by 65 um) and signed off as a block of kind analog. Its PMOS pair sits as MP0 MP1 MP1 MP0 and its six NMOS mirror devices in one row (MN2 MN4 MN0 MN1 MN3 MN5), both with dummies at the ends, and the vcm divider's four rppd lie between poly dummies beside the bus. C1 is drawn as two parallel units of 28.27 um. The extraction holds 16 devices (10 transistor groups with the dummies, 4 rppd and 2 cap_cmim). Every gate net reaches a drain, so it needs no antenna diode. The channel still simulates bias from its schematic, because the extracted cell's device order and dummies would give every mismatch sample a new draw, and with it new IM2 trim codes. Its sinks deliver 10.94, 10.27 and 11.52 uA to the gm bias diode at tt, ss_cold and ff_hot on the extracted cell (bench bias_sinks), the same as the schematic to the digits printed.

The other blocks, the IM2 trim cell among them, are not drawn. They are simulated from their schematics with junction areas and estimated wire loads, and the routes between the blocks are estimated at the top level. Together the two drawn cells take 77,150 um2.

## Changes from the published architecture

The published architecture is a current-mode passive mixer for a 28 GHz front end at 0.8 V (Design of Integrated Mixer for 5G Radio Transceiver, section 4.1).

| Published | tumbler-quad | Reason |
|---|---|---|
| centre-tapped transformer ahead of the switches | inverter transconductor with rppd feedback and a cap_cmim blocking capacitor | there is no transformer, and the blocking capacitor gives the large source impedance at the difference frequency that IIP2 relies on |
| back-gate bias on slvt devices | gm current set from ibias on the PMOS gate | SG13G2 bulk devices have no back gate, and the current must not follow the thresholds at 1.08 V |
| resistive load, voltage output | TIA with rsil feedback | a low-impedance virtual ground keeps the switches linear and gives gain at a 1 to 4 MHz IF |
| quasi-sine LO at 21 GHz | inverter-chain LO with sharp edges at 2.44 GHz | overlap noise falls with the LO slope (section 2.5.2, Eq. 13), and square edges are cheap at 2.44 GHz |
| no offset correction | 5-bit trim DAC, comparator and SAR search | in a low-IF receiver the IF offset and IM2 set the sensitivity |

The inverter transconductor follows the current-reuse input stage of A Low Leakage Down-conversion K-Band Mixer using Current-Reuse Double-Balanced Architecture in 130-nm CMOS Process for Modern RF Applications, which is the point of comparison for a 130 nm process.
