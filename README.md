# tumbler-quad

tumbler-quad is the downconversion channel of a 2.4 GHz low-IF receiver for a wearable health-monitor SoC: a double-balanced current-commutating passive mixer with its transimpedance amplifier, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). An RF input of 2.40 to 2.48 GHz is converted to an IF of 1 to 4 MHz with about 26 dB of gain. Its most important figure is the IF output offset after trim, so a 5-bit offset-trim DAC is set at power-up by a successive-approximation search through a clocked comparator.

```
rf_p/rf_n ─┤├─ gm (ibias-set inverters, rppd feedback) ─┤├ blocking cap ─ switch quad ─ sum_p/sum_n ─ TIA ─ if_p/if_n
lo_p/lo_n ─┤├─ lo_buffer (gain stage, unit stages, taper) ─ lo_driver ─────┘               │             │
ibias ─ bias ─ gm, LO, TIA, DAC and comparator currents, vcm          trim_dac ◀ trim[4:0], half      comparator ─ cmp
                                                                          ▲                              │
                                                                          └──────── trim_search ◀── clk ─┘
```

The datasheet (doc/datasheet.md) describes the blocks, ports, operation, curves, offset budget, layout, the real-number model for SoC simulation and the changes from the published architecture. The design notes (doc/design_notes.md) keep each design decision, failure and attempt with the run that showed it, and doc/design_review.rst keeps the review table.

## Results

Every figure below comes from the CI run of commit d401e8c, with the trim DAC resized for the running quad. Transistor figures hold the extracted mixer_core wherever the bench holds the core, and every other block from its schematic with junction areas and estimated wire loads. Model figures come from the real-number model with parameters taken from transistor runs at the same corner or sample. The datasheet gives each row at every corner.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| function_tt, function (channel gain after its search) | min 20 dB | 26.00 dB | ss_cold | 6.00 dB | transistors |
| startup | max 500 ns | 385.2 ns | ss_cold | 114.8 ns | transistors |
| power | max 10 mW | 8.42 mW | tt | 1.58 mW | transistors |
| conversion_gain | min 20 dB | 25.87 dB | ss_cold | 5.87 dB | transistors |
| offset_after_trim, ten samples at their IM2 codes | max 4 mV | 1.23 mV | sample 1 | 2.77 mV | transistors |
| offset_before_trim, ten samples at their IM2 codes | printed | 0.00 to 6.06 mV | | | transistors |
| iip2, ten samples at their IM2 codes | min 40 dBm | 53.95 dBm | sample 1 | 13.95 dB | model |
| iip3 | min -12 dBm | -5.53 dBm | ss_cold | 6.47 dB | model |
| model_agreement | max 1 dB | 0.37 dB | ff_hot | 0.63 dB | model against transistors |
| tia_phase_margin | min 55 deg | 64.1 deg | ff_hot | 9.1 deg | transistors |
| cmfb_phase_margin | min 45 deg | 73.1 deg | ff_hot | 28.1 deg | transistors |
| nf_dsb (stretch, estimate from .noise with held switches) | max 12 dB | 7.25 dB | ss_cold | 4.75 dB | transistors |
| logic_bench, logic_reset | max 0 | 0 and 0 | | | RTL and model in Icarus |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, min 0 ns, min 0 ns | 0, 9.73 ns, 0.131 ns | | | stock OpenROAD flow |
| iip3_transistors (own row, lower of pairs A and C at -40 dBm a tone) | min -12 dBm | -4.65 dBm | ss_cold | 7.35 dB | transistors |
| model_iip3_error (own row, model against transistors at pair A) | max 1.5 dB | 3.34 dB | ff_hot | missed, open | model against transistors |
| im2_code (own row, each committed code against the code that its run asks for) | -1 to +1 steps | -1 at sample 2, 0 at the others | sample 2 | 0 steps | transistors |
| dac_step (own row, trim DAC step at the IF with the LO running) | 0.9 to 1.1 mV | 0.940 mV | ss_cold | 0.040 mV | transistors |
| eleven other rows of the project's own (gm, LO gates, comparator, TIA loops and start, TIA IM3, offset multiplier) and core_gm_current | | all met | | | transistors |

im2_code reads -1 at sample 2, at the edge of its row. The trim DAC now sources 9.5 uA into the summing nodes at every code, where it sourced 7.9 uA, which moved that sample's IM2 reading, and the committed codes come from the production search on the design before the DAC was resized, which was not run again. dac_step reads 1.008, 0.940 and 1.046 mV at tt, ss_cold and ff_hot. Ten samples of seed 2, on transistors with the extracted core, read 0.908 to 0.954 mV at ss_cold and 1.019 to 1.055 mV at ff_hot (the model bench's two DAC runs alone, from a scratch command bench, design notes, trim DAC step with the LO running), so mismatch takes most of its margin. At the specification's crossings it reads 0.700 mV at ss_cold_bcs and 1.400 mV at ff_hot_wcs, outside its limits, which signoff/pending lists (doc/crossings.md).

model_iip3_error reads 0.75 dB at tt and 0.88 dB at ss_cold, and 3.34 dB at ff_hot, where the transistors read -2.20 dBm at pair A and the model +1.14 dBm. The row stands in signoff/pending after four recorded attempts on the kept design (design notes, model of the IM3 mechanism): the model's one memoryless term cannot hold both pairs, whose needed terms lie 79 to 144 degrees apart. The figure no longer moves between builds: the two-tone runs now take every step at the 20 ps cap (trtol 40), which lowered the simulation's floor at ff_hot from 87 to 108 dB under one tone and moved no tt or ss_cold figure. The transistor IIP3 at the three corners is -1.57, -4.65 and -2.20 dBm, where the signed-off design read -7.71, -11.70 and -4.59 dBm.

IIP2 on transistors with the extracted core, at tt, before and after each sample's IM2 trim code from the production search (`make im2_trim`, design notes, production search and the records): CI's ten samples read a median of 53.42 dBm and a worst of 47.39 dBm at code 0 and 62.31 and 53.86 dBm at their codes; thirty samples of seed 2 read 51.37 and 41.31 dBm at code 0 and 61.04 and 53.68 dBm at their codes, which meets the design review's aims of a median of +55 dBm and a worst of +43 dBm. The trim is a set of finger stacks beside the TIA's output NMOS (cell im2_trim, from its schematic), whose step of 21.3 uV a code at tt keeps 0.90 times its size and turns by 11 degrees at ss_cold. A first trim beside the quad switches met the aims at tt but took three of four CI samples below +40 dBm at ss_cold with their typical codes, and was removed. Over ten samples of seed 2 at their codes, with the resized trim DAC (`signoff sim signoff/tumbler_quad.toml model_mismatch --corner tt --samples 10 --seed 2`), the iip2 row reads 54.73 dBm at worst on the model (54.61 dBm on transistors with the extracted core), a margin of 14.73 dB against 13.95 dB on CI's draw, and im2_code reads -1 to +1. The offset after trim on that draw reads 1.68 mV at worst (`signoff sim signoff/tumbler_quad.toml trim --corner tt --samples 10 --seed 2`), a margin of 2.32 mV against 2.77 mV on CI's draw. Ten samples of seed 3 at codes found at tt read a worst of 41.68 dBm at ss_cold and 50.17 dBm at ff_hot on transistors, against 39.02 and 43.50 dBm at code 0 (design notes, the trim at the other corners), so the codes hold the row over supply and temperature on that draw. The records of `make im2_trim` above (CI's ten samples and thirty of seed 2) and of seed 3 were made before the trim DAC was resized and were not run again.

## Sign-off status

`.ci/run` on a clean clone of commit 087f0fb, whose circuits, benches and limits are those of d401e8c, with an empty HOME ended green. `signoff run` ended in SIGNOFF PASS for signoff/bias.toml and signoff/mixer_core.toml (DRC clean, LVS matched, extraction accepted, their rows met, and their planted layout faults caught) and in SIGNOFF OPEN for signoff/tumbler_quad.toml. Only SIGNOFF PASS is signed off, so tumbler_quad is not signed off in this state. Its only failing row is model_iip3_error at ff_hot (3.34 dB), which signoff/pending lists with its four recorded attempts, and every other row of the lock and of the project's own, dac_step among them, is met at every corner and sample, with the stretch rows printed and the three planted faults of the circuits and the logic caught. The runs of d401e8c, 3a314c1 and 5361ab1 before it gave the same figures, and the run of 5361ab1 missed the planted fault tia_tail_fingers, because the model bench then stopped when the faulted TIA had not settled in the trim DAC's runs (design notes, trim DAC step with the LO running).

layout/netlist.py drops the capacitors of nodes that touch no device (rppd bodies and poly dummies): 51 capacitors and 34.4 fF in mixer_core and 76 and 41.9 fF in bias, as `make layout` prints. Such a node links the nets around it only through two capacitors in series, so what is lost is a coupling smaller than either, and every net keeps its own capacitance.

signoff/pending also holds open items of the project's own that are not rows: the trim DAC's step at the specification's crossings (0.700 mV at ss_cold_bcs and 1.400 mV at ff_hot_wcs), the IM3 slopes outside 3 +- 0.3 in the transistor level sweep at tt pair C and ss_cold pair A, the CI budget, and the antenna rules, which signoff's DRC leaves aside. The antenna item's reason starts with 'tool:', and the kit's KLayout antenna deck stands in (`make antenna`, run by `make check` on each drawn cell), which finds no violation in mixer_core or bias. A copy of the core drawn without its antenna diodes fails that check (tests/test_antenna.py).

The commits after d401e8c change only documents and the wording of signoff/pending.

## CI time

The last CI run, of commit 087f0fb on a clean clone with an empty HOME, ended green but far over the budget: 70.1 minutes of wall time and 389 CPU minutes (23,235 s user and 115 s system) on 8 cores, against 35 minutes and 200 CPU minutes. The spec stage took 2,958 s and the faults 1,067 s. A machine with 2 cores as slow as this run would take about 195 to 200 minutes (the CPU time over two cores, with the build and the short serial checks added), over CI's limit of 120. The run before it, of d401e8c, ran the same circuits, benches and limits in 37.0 minutes and 206 CPU minutes (12,321 s user and 64 s system; spec 1,537 s, faults 551 s), which gives 105 to 110 minutes on 2 cores, and the runs of 3a314c1 and 33af7da took 44.0 and 40.2 minutes and 246 and 214 CPU minutes. The cause of the near doubling was not found. The CPU time of one deck moves between runs on this machine: the model bench's gm deck at tt took 30.4 CPU s inside the run of 087f0fb and 34.9 to 40.1 s in three runs alone on the idle machine after it, and the trim DAC's runs took 65 to 75 s a run there against 50 to 72 s in the run of d401e8c. The trim DAC's two runs add about 6.5 CPU minutes in the spec stage and as much again where the planted TIA fault reruns the model bench. The overrun is an open item of the CI budget. Time must come back from the solver and the benches (the two-tone runs of model_check and the ten mismatch samples of model_mismatch and trim take most of it), never by dropping a corner, sample or limit.

## Build and check

```
make            # xschem netlists of the leaf cells, the Verilated search logic, and the drawn and extracted mixer_core
make check      # unit tests of the measurements, the kit's antenna deck on each drawn cell, then signoff run on each configuration in signoff/
make channel    # the whole channel at tt: power-up, search and conversion, with its figures
make logic      # trim_search around the channel model and its reset test, in Icarus
make flow       # trim_search through the kit's stock OpenROAD flow, with its routing violations and slack
make iip2       # the ten IIP2 samples at tt and doc/iip2_samples.csv, outside CI
make im2_trim   # the production IM2 trim search on transistors and doc/im2_trim_samples.csv, outside CI; SEED=2 SAMPLES=30 writes doc/im2_trim_seed2.csv, SEED=3 doc/im2_trim_seed3.csv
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
| layout/ | the Magic scripts of the drawn cells (mixer_core and bias), their extraction, the GDS and netlist repairs, and the antenna check |
| tests/ | tests of the measurement, layout and logic scripts, and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| doc/ | datasheet, design notes, design review table, crossing runs, the model's linearity record, the transistor IM3 record, the IIP2 records, and the plots and tables with their generators in doc/plots |
