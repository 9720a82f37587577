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

The figures below come from `.ci/run` (that is, `make check`) on a clean clone of commit 9e18817, run on the development machine with 8 cores. Every figure is from transistors, simulated on the schematic netlists with estimated wire loads. No block is drawn yet, so nothing here is from an extracted layout, and no figure comes from the real-number model, which is not built yet. Rows marked as the project's own come from the design review.

| Row | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| function_tt (channel, conversion gain after the search) | min 20 | 26.8 | | | dB |
| function | min 20 | 26.8 | 26.5 | 26.6 | dB |
| startup (supply ramp to settled IF and bias) | max 500 | 332 | 353 | missed, no settle_ns | ns |
| power (LO running) | max 10 | 7.92 | | | mW |
| conversion_gain (cg, mid code) | min 20 | 26.7 | 26.4 | 26.6 | dB |
| offset_after_trim, ten samples | max 4 | 0.019 to 2.10 | | | mV |
| offset_before_trim, ten samples | printed | 0.11 to 6.14 | | | mV |
| tia_phase_margin | min 55 | 71.6 | 74.5 | 66.8 | deg |
| cmfb_phase_margin (lower of the two common-mode loops) | min 45 | 61.7 | 64.2 | 63.3 | deg |
| nf_dsb (estimate from .noise with held switches) | max 12, stretch | 6.1 | 6.3 | 6.2 | dB |
| iip2, iip3, model_agreement | | not built (model) | | | |
| logic_bench, logic_reset, flow rows | | not built | | | |
| gm_current (own) | 1 to 1.5 | 1.30 | 1.15 | 1.43 | mA |
| gm_transconductance (own) | min 20 | 22.6 | 21.8 | 22.5 | mS |
| lo_gate_swing (own, fraction of vdd) | min 0.9 | 1.04 | 1.07 | 1.03 | |
| lo_duty (own, duty-cycle error) | max 2 | 0.11 | 0.35 | 0.55 | % |
| comparator_offset (own), ten samples | max 3 | 0.08 to 1.04 | | | mV |
| in_cm_phase_margin (own) | min 45 | 89.5 | 87.4 | 95.4 | deg |
| tia_start_out_cm (own) | max 20 | 2.97 | 5.27 | 2.47 | mV |
| tia_start_in_cm (own) | max 20 | 0.83 | 0.48 | 4.33 | mV |
| tia_im3 (own, 0.1 V a tone) | max -54 | -86.1 | | | dBc |
| offset_multiplier (own, LO running) | max 10 | 6.3 | | | |

The startup row is missed at ff_hot by a 2.52 mV comparator kickback dip on the output common mode, against 2.5 mV allowed, and is listed in `signoff/pending` with the model, logic, flow and layout work that is not built yet. That run ended in SIGNOFF FAIL on this row alone. The row was then added to the open items, which turns the verdict into SIGNOFF OPEN, and the whole run was not repeated after that change.

The whole run took 57 minutes of wall time and 411 CPU minutes. The transient benches with the LO running set that time, at about 1 s of CPU for each simulated nanosecond. Each bench's run at tt in that CI run took the time below. Every ngspice run is single-threaded, so its wall time is its CPU time.

| Bench | Run at tt (s) | Bench | Run at tt (s) |
|---|---|---|---|
| channel | 2411 | tia_loop | 7 |
| trim (one sample) | 1600 | tia_start | 3 |
| offset_mult | 374 | tia_twotone | 28 |
| cg | 304 | cmp_offset (one sample) | 77 |
| lo_gates | 21 | noise | 3 |
| gm_bias | 1 | | |

## Drawn core

![mixer_core layout](doc/mixer_core_layout.png)

mixer_core (gm, blocking capacitors, quad and lo_driver) is drawn by `layout/mixer_core.tcl` with the kit's Magic generators and signed off on its own by `signoff/mixer_core.toml`. The channel's benches simulate its extracted netlist, with capacitance only and the fingers of each transistor merged into one device (40 devices, where one device a finger gives 232). The design notes give its arrangement and the figures measured on it.

## Build and check

```
make            # xschem netlists of the leaf cells and the Verilated search logic
make layout     # the drawn mixer_core and its extracted netlist in build/layout
make channel    # the whole channel at tt: power-up, search and conversion, with its figures
make check      # unit tests of the measurements, then signoff run on each configuration in signoff/
```

`make check` is the test command that CI runs through `.ci/run`. It needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification over the corners and mismatch samples. The last line of `signoff run` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. It also needs xschem, ngspice 45 with Verilator for d_cosim, Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`.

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
| benches/ | ngspice testbenches and their measurement scripts (benches/post) |
| layout/ | the Magic script of mixer_core, its extraction, and the GDS and netlist repairs |
| tests/ | tests of the measurement and layout scripts, and the planted faults |
| signoff/ | the sign-off configuration, its locked limits and the open items |
| doc/ | design review table and design notes |
