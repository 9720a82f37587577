# tumbler-quad

tumbler-quad is the downconversion channel of a 2.4 GHz low-IF receiver. It takes a differential RF input of 2.40 to 2.48 GHz and gives a differential IF of 1 to 4 MHz with about 26 dB of conversion gain. A double-balanced passive mixer commutates the current of an inverter transconductor into a transimpedance amplifier. A 5-bit trim DAC, set at power-up by a successive-approximation search through a clocked comparator, removes the IF output offset, which is the channel's most important figure. The channel is built on IHP SG13G2 with sg13_lv devices and runs from 1.08 to 1.32 V between -20 and 85 C.

## Block diagram

```
rf_p/rf_n ─┤├─ gm (ibias-set inverters, rppd feedback) ─┤├ blocking cap ─ switch quad ─ sum_p/sum_n ─ TIA ─ if_p/if_n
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
| TIA | two-stage amplifier with a PMOS input pair, rsil feedback resistors and cap_cmim feedback capacitors, a shunt capacitor across the inputs, output and input common-mode loops |
| trim_dac | 5-bit binary current DAC into the summing nodes, with a half-step cell |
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
| ibias | input | 10 uA reference current sunk by the SoC bias block |
| trim4 to trim0 | input | DAC code k shifts v(if_p) - v(if_n) by (k - 15.5) steps of about 1 mV |
| half | input | half-step cell, driven by done; low shifts v(if_p) - v(if_n) by -0.25 mV, high by +0.25 mV |
| clk | input | 20 MHz clock for the comparator and trim_search |
| cmp | output | comparator decision, 1 when if_p is above if_n |

trim_search has the ports clk, rst_n, cmp, trim[4:0] and done. rst_n must stay low until the LO is running, the channel has settled and the RF input is idle. The search trims the offset of the quad as it is switched at that moment, and a static quad shows the TIA a multiplier near 1 where the running quad shows about 8. A search that ran before the LO started must be repeated with a new reset.

## Operation

At power-up the bias cell mirrors ibias into every block and sets vcm from vdd. The IF output and the bias lines settle within 375 ns of the supply ramp at the worst corner. The output common mode is vcm/0.6, so it follows the supply (0.45 V at 1.08 V, 0.50 V at 1.2 V, 0.55 V at 1.32 V), and the comparator input common mode follows with it.

While rst_n is low, trim_search holds code 16 and done low. rst_n passes two flip-flops before it releases the logic. The search then waits four clock cycles at code 16 and decides one bit every two cycles from the most significant bit down. The comparator strobes on the falling edge, 75 ns after each trial code, and the decision is taken on the next rising edge. A bit is cleared when cmp reads 1 with that bit set. When done rises the half-step cell flips from -0.25 mV to +0.25 mV, which centres the residual within half a step. done rises 16 clock cycles (800 ns) after rst_n. The figure below shows the search of the trim sample with the largest offset before trim.

An offset outside the trim range ends at code 0 or 31 with done high. The trim range is about +-15.5 mV at the IF output, and the ten trim samples show 0.37 to 4.94 mV before trim.

## Curves

## Performance

## Offset after trim

## Model for SoC simulation

rtl/tumbler_quad_model.sv is a real-number SystemVerilog model of the channel with the ports of tumbler_quad in the same order. vdd, vss, rf_p, rf_n, lo_p, lo_n, if_p, if_n and ibias are `real` voltages, and trim4 to trim0, half, clk and cmp are `logic`. It advances every TIME_STEP (10 ps) and runs in Icarus Verilog with `-g2012`. Only Icarus is used in this project's benches, and the model has not been built in Verilator. `make model_smoke` runs its own testbench, and trim_search connects to it as it does to the transistor channel.

Each step of the model follows the channel's equations:

| Stage | Equation |
|---|---|
| gm side | i = a1 v + a2 v^2 + a3 v^3 of the pad voltage about its own mean, as a Norton current with GM_OUTPUT_RESISTANCE |
| blocking capacitor | the Norton current divides between GM_OUTPUT_RESISTANCE and BLOCKING_CAPACITANCE in series with SWITCH_RESISTANCE into the virtual ground |
| quad | the difference of the two side currents times the LO square wave, whose edges follow the crossings of lo_p - lo_n after LO_DELAY, with LO_DUTY_ERROR, plus SWITCH_A2 times the square of half that difference |
| TIA | FEEDBACK_RESISTANCE parallel FEEDBACK_CAPACITANCE, then y + TIA_A3 y^3, clipped at OUTPUT_SWING a side about OUTPUT_COMMON_MODE |
| offset and trim | TIA_OFFSET times 1 + FEEDBACK_RESISTANCE / QUAD_RESISTANCE while the LO runs, and DAC_STEP (code - 15.5 +- 0.25 from half) at the IF |
| comparator | if_p - if_n > COMPARATOR_OFFSET, taken on each falling clk edge after COMPARATOR_DELAY |

The defaults are the tt figures of the model bench (see the design notes for each parameter's run). The model bench writes the parameters of each corner to model_parameters.txt in its run folder, and a corner is simulated by overriding the defaults with them. Below SUPPLY_MINIMUM (0.9 V) the model holds its state at reset, the IF outputs at vss and cmp low. It makes no noise, ibias is not modelled, and supply and temperature enter only through the parameters of a corner.

## Layout

![mixer_core layout](mixer_core_layout.png)

mixer_core (gm, couplers, blocking capacitors, quad and lo_driver) is drawn with the kit's Magic generators in 70,829 um2. From the bottom it holds the lo_driver rows, the quad in two rows with swapped gate bars, the blocking capacitors in a common centroid, the gm inverters ABBA with dummies, the bias diode, the four rppd between poly dummies, and the couplers in a common centroid. Every transistor row has a dummy at each end. The other blocks are not drawn. They are simulated from their schematics with junction areas and estimated wire loads, and the routes between the blocks are estimated at the top level.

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
