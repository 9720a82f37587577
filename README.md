# tumbler-quad

tumbler-quad is a double-balanced current-commutating passive downconversion mixer with its transimpedance amplifier, for the 2.4 GHz low-IF receiver of a wearable health-monitor SoC. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). An RF input of 2.4 to 2.48 GHz is converted to an IF of 1 to 4 MHz with about 26 dB of gain. Its most important figure is the IF output offset after trim, so a 5-bit offset-trim DAC is set at power-up by a successive-approximation search through a clocked comparator.

The datasheet (doc/datasheet.md) describes the blocks, ports, operation, results, offset budget, curves, layout, the real-number model for SoC simulation and the changes from the published architecture. The design notes (doc/design_notes.md) keep each design decision, failure and attempt with the run that showed it, and doc/design_review.rst keeps the review table.

## Sign-off status

`.ci/run` on a clean clone of commit 47fea92 with an empty HOME ended green. `signoff run` ended in SIGNOFF PASS for both configurations:

- signoff/mixer_core.toml: DRC clean, LVS matched, extraction accepted, row core_gm_current met, and the planted layout fault caught.
- signoff/tumbler_quad.toml: all 27 gating rows met at every corner and sample, the two stretch rows printed, and the three planted faults of the circuits and the logic caught.

signoff/pending, the list of open items that CI prints, is empty.

The commits after 47fea92 change only documents, plots, the plot generators in doc/plots and the Makefile's plot target.

`signoff run --release` was then run once on each configuration in the same clone, and both ended in SIGNOFF PASS.

## Results

Every figure below comes from that CI run. Transistor figures hold the extracted mixer_core wherever the bench holds the core, and every other block from its schematic with junction areas and estimated wire loads. Model figures come from the real-number model with parameters taken from transistor runs at the same corner or sample. The datasheet gives each row at every corner.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| function_tt, function (channel gain after its search) | min 20 dB | 26.13 dB | ss_cold | 6.13 dB | transistors |
| startup | max 500 ns | 375 ns | ff_hot | 124.5 ns | transistors |
| power | max 10 mW | 8.39 mW | tt | 1.61 mW | transistors |
| conversion_gain | min 20 dB | 25.99 dB | ss_cold | 5.99 dB | transistors |
| offset_after_trim, ten samples | max 4 mV | 1.34 mV | sample 4 | 2.66 mV | transistors |
| offset_before_trim, ten samples | printed | 0.41 to 5.00 mV | | | transistors |
| iip2, ten samples | min 40 dBm | 43.29 dBm | sample 6 | 3.29 dB | model |
| iip3 | min -12 dBm | -0.07 dBm | ff_hot | 11.93 dB | model |
| model_agreement | max 1 dB | 0.91 dB | ff_hot | 0.09 dB | model against transistors |
| tia_phase_margin | min 55 deg | 58.4 deg | ff_hot | 3.4 deg | transistors |
| cmfb_phase_margin | min 45 deg | 62.0 deg | tt | 17.0 deg | transistors |
| nf_dsb (stretch, estimate from .noise with held switches) | max 12 dB | 7.24 dB | ss_cold | 4.76 dB | transistors |
| logic_bench, logic_reset | max 0 | 0 and 0 | | | RTL and model in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, min 0 ns, min 0 ns | 0, 9.73 ns, 0.131 ns | | | stock OpenROAD flow |
| eleven rows of the project's own (gm, LO gates, comparator, TIA loops and start, TIA IM3, offset multiplier) and core_gm_current | | all met | | | transistors |

The smallest margins are model_agreement at ff_hot and tia_phase_margin at ff_hot. The model reads above the transistors at every corner, mostly because its TIA parameters are taken through 330 Ohm a side where the running quad presents about 250 Ohm (design notes, real-number model). The 40 pF TIA shunt that closed the IIP2 row left the differential phase margin at 55.2 degrees at the ss_cold_bcs crossing, which is run outside CI (doc/crossings.md).

## CI time

The CI run above took 15.7 minutes of wall time and 96 CPU minutes (5,711 s user and 46 s system) on the development machine with 8 cores, against the budget of 35 minutes and 200 CPU minutes. The simulations are single-threaded and keep every core busy, so a machine with 2 cores would take about 50 to 55 minutes, inside CI's limit of 120. The CI run of commit 83f247d, before the model, the logic and the flow, took 142 CPU minutes on another machine, where the cg run at tt took 152 s against 68 s here. The per-run times below were read from the run folders of the release run, which ran the same benches at the same commit on the same machine, with eight runs sharing the eight cores.

| Bench | Runs | Each run (s) | All runs (s) |
|---|---|---|---|
| trim | 10 samples at tt | 178 to 196 | 1,862 |
| model_mismatch | 10 samples at tt | 145 to 161 | 1,525 |
| channel | 3 corners | 295 to 327 | 920 |
| model | 3 corners | 82 to 93 | 259 |
| cmp_offset | 10 samples at tt | 22 to 25 | 230 |
| cg | 3 corners | 68 to 77 | 217 |
| lo_gates | 3 corners and 10 samples at tt | 12 to 15 | 162 |
| logic | once | 110 | 110 |
| offset_mult | tt | 65 | 65 |
| flow | once | 57 | 57 |
| tia_twotone, tia_loop, noise, tia_start, gm_bias | 13 runs | 1 to 15 | 46 |
| planted faults | 3, the circuit faults at every corner | | 171 of wall time |

In model_mismatch each sample's transistor run took 122 to 138 s of CPU and its model runs 11 to 12 s, and in model the transistor runs took 71 to 86 s at a corner, as the benches print them. The transient benches with the LO running set the total. They run with trapezoidal integration, reltol 1e-3, trtol 14 and a 20 ps step cap (design notes, solver settings and bench windows).

## Build and check

```
make            # xschem netlists of the leaf cells, the Verilated search logic, and the drawn and extracted mixer_core
make check      # unit tests of the measurements, then signoff run on each configuration in signoff/
make channel    # the whole channel at tt: power-up, search and conversion, with its figures
make logic      # trim_search around the channel model and its reset test, in Icarus
make flow       # trim_search through the kit's stock OpenROAD flow, with its routing violations and slack
make iip2       # the ten IIP2 samples at tt and doc/iip2_samples.csv, outside CI; SEED=2 SAMPLES=30 writes doc/iip2_seed2.csv
make im3_transistors  # the channel's IM3 on transistors at -50, -40 and -30 dBm and with one tone, three corners, outside CI
make band       # conversion gain across the band at the three corners, outside CI
make linearity  # the model's fundamental and IM3 against tone level, outside CI
make crossings  # each block's shortest bench at the three crossings, outside CI
make plots      # the datasheet's curves from the runs in build/
```

`make check` is the test command that CI runs through `.ci/run`. It needs `signoff`, the sign-off command installed on this machine, which judges every row of the specification over the corners and mismatch samples. The last line of `signoff run` decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending. The build also needs xschem, Magic, ngspice 45 with Verilator for d_cosim, Icarus Verilog, OpenROAD-flow-scripts with Yosys and OpenROAD, Python 3 with NumPy, pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`. The plot targets install matplotlib.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells and sub-schematics, each size with its reason beside the device |
| spice/ | tumbler_quad top level and the cosimulation wrapper of trim_search |
| rtl/ | trim_search, its Verilator build, and the real-number model of the channel with its own testbench |
| benches/ | ngspice testbenches and their measurement scripts (benches/post), the model benches with the channel's two-tone deck (benches/model, benches/model_mismatch), the Icarus logic bench (benches/logic), the flow script of trim_search (benches/flow), and the configurations of the runs outside CI (crossings.toml, band.toml, linearity.toml) |
| layout/ | the Magic script of mixer_core, its extraction, and the GDS and netlist repairs |
| tests/ | tests of the measurement, layout and logic scripts, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design notes, design review table, crossing runs, the model's linearity record, the transistor IM3 record, the IIP2 records, and the plots and tables with their generators in doc/plots |
