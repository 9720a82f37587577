# tumbler-quad

tumbler-quad is a double-balanced current-commutating passive downconversion mixer with its transimpedance amplifier, for the 2.4 GHz low-IF receiver of a wearable health-monitor SoC. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). An RF input of 2.4 to 2.48 GHz is converted to an IF of 1 to 4 MHz. Its most important figure is the IF output offset after trim, so a 5-bit offset-trim DAC is set at power-up by a successive-approximation search through a clocked comparator.

```
rf_p/rf_n ─┤├─ gm (ibias-set inverters, rppd feedback) ─┤├ blocking cap ─ switch quad ─ sum_p/sum_n ─ TIA ─ if_p/if_n
lo_p/lo_n ─┤├─ lo_buffer (gain stage, unit stages, taper) ─ lo_driver ─────┘               │             │
ibias ─ bias ─ gm, LO, TIA, DAC and comparator currents, vcm          trim_dac ◀ trim[4:0], half      comparator ─ cmp
                                                                          ▲                              │
                                                                          └──────── trim_search ◀── clk ─┘
```

The cap_cmim blocking capacitor between the transconductor and the switches is 16 Ohm at 2.444 GHz and 10 to 40 kOhm at the difference frequency of two blockers. That large source impedance at the difference frequency is what gives the passive mixer its IIP2 without a transformer. The quad carries no DC and sits at the TIA input common mode of 0.30 V, and its gates swing rail to rail.

## Results

The figures below come from `.ci/run` (that is, `make check`) on a clean clone of commit 83f247d with an empty HOME, run on the development machine with 8 cores. Every figure is from transistors. mixer_core (gm, couplers, blocking capacitors, quad and lo_driver) is simulated from its extracted layout in every bench that holds it, and every other block from its schematic with junction areas and estimated wire loads. comparator_offset and tia_im3 come from benches without the core, so they are schematic figures. No figure comes from the real-number model, which is not built yet. Rows marked (own) are the project's own, from the design review and the drawn core. The margin is taken at the worst corner or sample. The commits after 83f247d change documents, and the layout script once more in a form that draws the same core: an XOR of every layer of the old and new GDS is empty, and the extraction holds the same devices and capacitances.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Margin | Unit |
|---|---|---|---|---|---|---|---|
| function_tt (channel, conversion gain after the search) | min 20 | 26.38 | | | tt | 6.38 | dB |
| function | min 20 | 26.38 | 25.83 | 26.14 | ss_cold | 5.83 | dB |
| startup (supply ramp to settled IF and bias) | max 500 | 324 | 351 | 375 | ff_hot | 124.5 | ns |
| power (LO running) | max 10 | 8.39 | | | tt | 1.61 | mW |
| conversion_gain (cg, mid code) | min 20 | 26.33 | 25.68 | 26.20 | ss_cold | 5.68 | dB |
| offset_after_trim, ten samples | max 4 | 0.07 to 1.34 | | | sample 4 | 2.66 | mV |
| offset_before_trim, ten samples | printed | 0.37 to 4.94 | | | | | mV |
| tia_phase_margin | min 55 | 72.6 | 75.2 | 67.9 | ff_hot | 12.9 | deg |
| cmfb_phase_margin (lower of the two common-mode loops) | min 45 | 62.0 | 64.7 | 63.3 | tt | 17.0 | deg |
| nf_dsb (estimate from .noise with held switches) | max 12, stretch | 6.38 | 6.67 | 6.42 | ss_cold | 5.33 | dB |
| iip2, iip3, model_agreement | | not built (model) | | | | | |
| logic_bench, logic_reset, flow rows | | not built | | | | | |
| gm_current (own) | 1 to 1.5 | 1.30 | 1.15 | 1.43 | ff_hot | 0.07 | mA |
| gm_transconductance (own) | min 20 | 22.25 | 21.24 | 22.14 | ss_cold | 1.24 | mS |
| lo_gate_swing (own, fraction of vdd) | min 0.9 | 1.04 | 1.05 | 1.03 | ff_hot | 0.13 | |
| lo_duty (own, duty-cycle error) | max 2 | 0.49 | 1.18 | 0.18 | ss_cold | 0.82 | % |
| lo_duty_mismatch (own), ten samples | max 2 | 0.29 to 1.63 | | | sample 4 | 0.37 | % |
| comparator_offset (own), ten samples | max 3 | 0.00 to 1.00 | | | sample 8 | 2.00 | mV |
| in_cm_phase_margin (own) | min 45 | 89.4 | 87.3 | 95.4 | ss_cold | 42.3 | deg |
| tia_start_out_cm (own) | max 20 | 2.97 | 5.27 | 2.47 | ss_cold | 14.7 | mV |
| tia_start_in_cm (own) | max 20 | 0.83 | 0.48 | 4.33 | ff_hot | 15.7 | mV |
| tia_im3 (own, 0.1 V a tone) | max -54 | -86.1 | | | tt | 32.1 | dBc |
| offset_multiplier (own, LO running) | max 10 | 7.79 | | | tt | 2.21 | |
| core_gm_current (own, mixer_core alone) | 1 to 1.5 | 1.34 at the worst corner | | | ff_hot | 0.16 | mA |

`signoff run signoff/mixer_core.toml` ended in SIGNOFF PASS: DRC clean, LVS matched (42 devices and 9 ports), 982 fF of wiring capacitance, row core_gm_current met, and the layout fault caught. `signoff run signoff/tumbler_quad.toml` ended in SIGNOFF OPEN: every row on transistors was met at every corner and sample, the circuit fault was caught, and the eight rows of the model, the logic bench and the flow failed because they are not built yet. Those rows, and the parts not built yet, are listed in `signoff/pending`, which CI prints.

The crossings of supply, temperature and passives (`make crossings`, outside CI) are in doc/crossings.md. Every row held there on the extracted core, with the smallest margin at ff, 1.08 V and 85 C, where the transconductance is 20.10 mS.

## Offset after trim

The residual after the search is set by the half step that the search leaves, by the comparator's own offset, and by the ripple of the IF at the strobe. The table compares the plan's budget with the ten trim samples of the CI run above.

| Part | Budget | Measured |
|---|---|---|
| half step | 0.5 mV | 0.5 mV at tt, 0.35 to 0.74 mV over the crossings (the DAC step is 0.71 to 1.48 mV there, dac_search) |
| comparator | 0.9 mV sigma, 2.6 sigma for the worst of ten | 0.67 mV rms and 1.00 mV at most over ten samples (cmp_offset, schematic) |
| ripple and noise | 0.3 mV | 0.05 mV peak to peak of the IF difference, averaged over 1 ns, in the 50 ns after the search; transient noise is not simulated |
| worst of ten | 3.1 mV | 1.34 mV at sample 4, against 4 mV allowed |

The ripple was read from the trim waveforms of that run. The comparator bench draws its own mismatch, so the comparator of trim sample k is not the one of cmp_offset sample k. Sample 4, whose offset of 4.94 mV before trim is the largest, ended at code 11, the code that a nominal 1 mV step gives for it, with 1.34 mV left. The part beyond half a step there was not split further, and the DAC's own step and the comparator both enter it.

## CI time

The whole `.ci/run` above took 20.0 minutes of wall time and 142 CPU minutes (8,493 s user and 48 s system) on 8 cores, against the budget of 30 minutes and 160 CPU minutes. On a machine with 2 cores the same run would take about 75 to 80 minutes, since the simulations are single-threaded and would keep both cores busy. Every ngspice run is single-threaded, so the times below are CPU times. They were read from each run folder of that CI run, while eight runs shared the machine.

| Bench | Runs | At tt (s) | Each run (s) | All runs (s) |
|---|---|---|---|---|
| trim | 10 samples at tt | 377 to 544 | 377 to 544 | 4,659 |
| channel | 3 corners | 713 | 665 to 778 | 2,156 |
| cg | 3 corners | 152 | 152 to 193 | 534 |
| lo_gates | 3 corners and 10 samples at tt | 31, samples 26 to 41 | 26 to 41 | 438 |
| cmp_offset | 10 samples at tt | 35 to 49 | 35 to 49 | 418 |
| offset_mult | tt | 151 | 151 | 151 |
| tia_twotone | tt | 28 | 28 | 28 |
| tia_loop, noise, tia_start, gm_bias | 3 corners each | 8, 5, 3, 3 | 2 to 11 | 63 |

The transient benches with the LO running set that time. They run with trapezoidal integration, reltol 1e-3, trtol 14 and a 20 ps step cap, and the trim and channel decks restore trtol, which the cosimulated logic would otherwise drop to 1. The comparison of these settings with the earlier ones, and the earlier whole run of 24.6 minutes and 176 CPU minutes, are in the design notes.

## Drawn core

![mixer_core layout](doc/mixer_core_layout.png)

mixer_core is drawn by `layout/mixer_core.tcl` with the kit's Magic generators, 70,829 um2 in all. From the bottom it holds the lo_driver rows, the quad in two rows with swapped gate bars, the blocking capacitors in a common centroid, the gm inverters ABBA with dummies, the bias diode, the four rppd between poly dummies, and the couplers in a common centroid. Every transistor row has a dummy at each end. The channel's benches simulate the project's own extraction (`make layout`, capacitance only), in which the fingers of each transistor are merged into one device. It has 48 devices (13 transistors, 6 shorted dummy groups, 25 cap_cmim units and 4 rppd), where one device a finger gives about 240. The design notes give the arrangement, the schematic changes for drawing, and each failure met on the extracted core.

## Build and check

```
make            # xschem netlists of the leaf cells and the Verilated search logic
make layout     # the drawn mixer_core and its extracted netlist in build/layout
make channel    # the whole channel at tt: power-up, search and conversion, with its figures
make logic      # trim_search around the channel model and its reset test, in Icarus
make flow       # trim_search through the kit's stock OpenROAD flow, with its routing violations and slack
make crossings  # each block's shortest bench at the three crossings, outside CI
make check      # unit tests of the measurements, then signoff run on each configuration in signoff/
```

`make check` is the test command that CI runs through `.ci/run`. It needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification over the corners and mismatch samples. The last line of `signoff run` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. It also needs xschem, Magic, ngspice 45 with Verilator for d_cosim, Python 3 with NumPy, pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| rf_p, rf_n | input | RF from a 100 Ohm differential source, AC-coupled inside |
| lo_p, lo_n | input | LO sine, 0.3 V peak a side from 50 Ohm a side, AC-coupled inside |
| if_p, if_n | output | differential IF at 0.5 V common mode, into 1 pF a side and the comparator |
| ibias | input | 10 uA reference current sunk by the SoC bias block |
| trim[4:0] | input | DAC code; code k shifts v(if_p) - v(if_n) by (k - 15.5) mV |
| half | input | half-step cell; low shifts v(if_p) - v(if_n) by -0.25 mV, high by +0.25 mV; driven by done |
| clk | input | 20 MHz clock for the comparator and trim_search |
| cmp | output | comparator decision, 1 when if_p is above if_n |

trim_search (clk, rst_n, cmp, trim[4:0], done) holds code 16 while rst_n is low. rst_n must stay low until the LO is running, the channel has settled and the RF input is idle, because the search trims the offset of the quad as it is switched at that moment. A static quad shows the TIA a multiplier near 1 where the running quad shows about 8. A search that ran before the LO started must be repeated with a new reset.

## Operation

At power-up the bias cell mirrors ibias into every block and sets vcm from vdd. While rst_n is low, trim_search holds code 16 and done low. After rst_n rises it passes two flip-flops, waits four clock cycles at code 16, and then decides one bit every two cycles from the most significant bit down. The comparator strobes on the falling edge 75 ns after each trial code and the decision is taken on the next rising edge. A bit is cleared when cmp reads 1 with that bit set. When done rises the half-step cell flips from -0.25 mV to +0.25 mV, which centres the residual within half a step. An offset outside the trim range ends at code 0 or 31 with done high.

The output common mode is set to vcm/0.6, so it follows the supply (0.45 V at 1.08 V, 0.50 V at 1.2 V, 0.55 V at 1.32 V), and the comparator input common mode follows with it.

## Changes from the published architecture

The published architecture is a current-mode passive mixer for a 28 GHz front end at 0.8 V (Design of Integrated Mixer for 5G Radio Transceiver, section 4.1).

| Published | tumbler-quad | Reason |
|---|---|---|
| centre-tapped transformer ahead of the switches | inverter transconductor with rppd feedback and a cap_cmim blocking capacitor | there is no transformer, and the blocking capacitor gives the large source impedance at the difference frequency that IIP2 relies on |
| back-gate bias on slvt devices | gm current set from ibias on the PMOS gate | SG13G2 bulk devices have no back gate, and the current must not follow the thresholds at 1.08 V |
| resistive load, voltage output | TIA with rsil feedback | a low-impedance virtual ground keeps the switches linear and gives gain at a 1 to 4 MHz IF |
| quasi-sine LO at 21 GHz | inverter-chain LO with sharp edges at 2.44 GHz | overlap noise falls with the LO slope (section 2.5.2, Eq. 13), and square edges are cheap at 2.44 GHz |
| no offset correction | 5-bit trim DAC, comparator and SAR search | in a low-IF receiver the IF offset and IM2 set the sensitivity |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and sub-schematics, each size with its reason beside the device |
| spice/ | tumbler_quad top level and the cosimulation wrapper of trim_search |
| rtl/ | trim_search in SystemVerilog and its Verilator build |
| benches/ | ngspice testbenches and their measurement scripts (benches/post), the Icarus logic bench (benches/logic) and the flow script of trim_search (benches/flow) |
| layout/ | the Magic script of mixer_core, its extraction, and the GDS and netlist repairs |
| tests/ | tests of the measurement and layout scripts, and the planted faults |
| signoff/ | the sign-off configuration, its locked limits and the open items |
| doc/ | design review table, design notes, crossing runs and the layout picture |
