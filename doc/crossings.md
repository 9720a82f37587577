# Crossing runs

The sign-off corners pair slow transistors with slow passives at the low supply and cold (ss_cold), and fast transistors with fast passives at the high supply and hot (ff_hot). The specification's ranges of 1.08 to 1.32 V and -20 to 85 C, and the kit's passive corners, also allow the crossings below. Each block's shortest bench is run once at each of them before the corners count as closed. The runs are not part of CI. `make crossings` runs them through benches/crossings.toml, which includes the sign-off configuration and adds the three corners, and which lies outside signoff/ so that `make check` never reads it.

| Corner | Process | vdd (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | -20 | bcs |
| ff_hot_low | ff | 1.08 | 85 | bcs |
| ff_hot_wcs | ff | 1.32 | 85 | wcs |

## Results with the linearity changes

The figures below come from `make crossings` at commit f684495, after the linearity work changed the TIA: the shunt across the inputs went from 40 to 30 pF, 20 pF went from each input to vdd, 1 pF went from each output to the CMFB node with a doubled output error amplifier, a lead resistor went under the input loop's capacitor, and the Miller zero resistors went from 5 to 9 kOhm (design notes, IIP3 on transistors and IM2 over mismatch). The drawn mixer_core is simulated from its extraction and every other block from its schematic. The comparator runs with two mismatch samples at each crossing and every other bench without mismatch.

| Block | Bench | Row | Limit | ss_cold_bcs | ff_hot_low | ff_hot_wcs | Unit |
|---|---|---|---|---|---|---|---|
| mixer_core | gm_bias | gm_current | 1 to 1.5 | 1.150 | 1.285 | 1.427 | mA |
| mixer_core | gm_bias | gm_transconductance | min 20 | 20.93 | 20.41 | 23.09 | mS |
| lo_buffer | lo_gates | lo_gate_swing | min 0.9 | 1.056 | 1.037 | 1.032 | |
| lo_buffer | lo_gates | lo_duty | max 2 | 1.24 | 0.66 | 0.21 | % |
| tia | tia_loop | tia_phase_margin | min 55 | 61.0 | 63.4 | 74.6 | deg |
| tia | tia_loop | cmfb_phase_margin | min 45 | 73.7 | 71.5 | 74.4 | deg |
| tia | tia_loop | in_cm_phase_margin | min 45 | 92.2 | 88.0 | 83.6 | deg |
| tia | tia_start | tia_start_out_cm | max 20 | 4.33 | 1.92 | 2.70 | mV |
| tia | tia_start | tia_start_in_cm | max 20 | 0.18 | 5.23 | 13.64 | mV |
| comparator | cmp_offset | comparator_offset (two samples) | max 3 | 0.60, 0.80 | 0.80, 0.60 | 0.80, 0.50 | mV |
| channel | cg | conversion_gain | min 20 | 23.56 | 25.35 | 28.18 | dB |

Every row holds at every crossing, and the TIA's differential margin is at least 61.0 degrees, at ss_cold_bcs. The smallest margins are now the transconductance at ff_hot_low (0.41 mS) and the summing-node start error at ff_hot_wcs (6.4 mV below its limit, where it read 8.28 mV before RY1 went in). dac_search ended at codes 8, 10 and 12 with residuals of -0.117, -0.452 and +0.197 mV, as before.

With the Miller zero resistors at 7 kOhm the differential margin at ss_cold_bcs read 57.3 degrees and at 8 kOhm 59.2 degrees (tia_loop alone at the six corners), so 9 kOhm was kept for the margin of 58 degrees that the drawn TIA is to keep.

## TIA loops with the 40 pF shunt

The TIA's differential input shunt grew from 10 to 40 pF for IIP2 (design notes, IIP2 attempts). tia_loop was then run again at the three crossings (`signoff sim benches/crossings.toml tia_loop --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs`), with the extracted core and the schematics of the other cells.

| Row | Limit | ss_cold_bcs | ff_hot_low | ff_hot_wcs | Unit |
|---|---|---|---|---|---|
| tia_phase_margin | min 55 | 55.2 | 58.2 | 67.0 | deg |
| cmfb_phase_margin | min 45 | 62.3 | 61.4 | 63.9 | deg |
| in_cm_phase_margin | min 45 | 94.7 | 94.2 | 87.5 | deg |

Every row holds, but the differential margin at ss_cold_bcs is now 0.2 degrees above its limit, where it had 10.6 degrees before. The other benches below were run with the 10 pF shunt and have not been run at the crossings since.

## Results on the extracted core

The figures below come from `make crossings` at commit 4bf761b, with the drawn mixer_core simulated from its extraction and every other block from its schematic. The comparator runs with two mismatch samples at each crossing and every other bench without mismatch.

| Block | Bench | Row | Limit | ss_cold_bcs | ff_hot_low | ff_hot_wcs | Unit |
|---|---|---|---|---|---|---|---|
| mixer_core | gm_bias | gm_current | 1 to 1.5 | 1.150 | 1.285 | 1.427 | mA |
| mixer_core | gm_bias | gm_transconductance | min 20 | 20.63 | 20.10 | 22.79 | mS |
| lo_buffer | lo_gates | lo_gate_swing | min 0.9 | 1.057 | 1.038 | 1.032 | |
| lo_buffer | lo_gates | lo_duty | max 2 | 1.26 | 0.70 | 0.17 | % |
| tia | tia_loop | tia_phase_margin | min 55 | 65.6 | 67.3 | 76.2 | deg |
| tia | tia_loop | cmfb_phase_margin | min 45 | 62.3 | 61.4 | 63.9 | deg |
| tia | tia_loop | in_cm_phase_margin | min 45 | 94.7 | 94.2 | 87.5 | deg |
| tia | tia_start | tia_start_out_cm | max 20 | 4.25 | 1.56 | 0.11 | mV |
| tia | tia_start | tia_start_in_cm | max 20 | 0.72 | 3.60 | 8.28 | mV |
| comparator | cmp_offset | comparator_offset (two samples) | max 3 | 0.64, 0.80 | 0.80, 0.56 | 0.80, 0.48 | mV |
| channel | cg | conversion_gain | min 20 | 23.36 | 25.16 | 27.98 | dB |

Every row holds at every crossing. The lowest margins are the transconductance at ff_hot_low (0.10 mS above its limit) and the TIA differential phase margin at ss_cold_bcs (10.6 degrees). The first extracted core missed the transconductance row at ss_cold_bcs (19.38 mS) and ff_hot_low (18.92 mS), which larger gm couplers mended (design notes, gm transconductance on the extracted core). dac_search gave the same codes, steps and residuals as on the schematic below, since the mixer is absent from it.

## Results on the schematic

The figures below come from `make crossings` at commit c12be3e, before the core was drawn. Every figure is from transistors, simulated on the schematic netlists. The core's own wire loads are no longer in its schematic, and the routes outside the core are estimated between the cells in tumbler_quad. Each row is judged against the limit of the sign-off row of the same name. The comparator runs with two mismatch samples at each crossing, the fewest that signoff accepts, and every other bench runs without mismatch.

| Block | Bench | Row | Limit | ss_cold_bcs | ff_hot_low | ff_hot_wcs | Unit |
|---|---|---|---|---|---|---|---|
| mixer_core | gm_bias | gm_current | 1 to 1.5 | 1.150 | 1.285 | 1.427 | mA |
| mixer_core | gm_bias | gm_transconductance | min 20 | 21.17 | 20.46 | 23.10 | mS |
| lo_buffer | lo_gates | lo_gate_swing | min 0.9 | 1.082 | 1.038 | 1.032 | |
| lo_buffer | lo_gates | lo_duty | max 2 | 0.30 | 0.16 | 0.61 | % |
| tia | tia_loop | tia_phase_margin | min 55 | 64.2 | 66.3 | 75.7 | deg |
| tia | tia_loop | cmfb_phase_margin | min 45 | 62.1 | 61.5 | 63.7 | deg |
| tia | tia_loop | in_cm_phase_margin | min 45 | 94.8 | 94.3 | 87.7 | deg |
| tia | tia_start | tia_start_out_cm | max 20 | 4.25 | 1.56 | 0.10 | mV |
| tia | tia_start | tia_start_in_cm | max 20 | 0.72 | 3.60 | 8.29 | mV |
| comparator | cmp_offset | comparator_offset (two samples) | max 3 | 0.88, 0.96 | 1.36, 0.80 | 1.44, 0.64 | mV |
| channel | cg | conversion_gain | min 20 | 24.04 | 25.65 | 28.52 | dB |

Every row holds at every crossing. The lowest margins are the transconductance at ff_hot_low (0.46 mS above its limit) and the TIA differential phase margin at ss_cold_bcs (9 degrees).

trim_dac has no row of its own. Its bench dac_search runs the search against the TIA, DAC and comparator with the mixer absent, and prints the figures below. The search finished at every crossing.

| Figure | ss_cold_bcs | ff_hot_low | ff_hot_wcs | Unit |
|---|---|---|---|---|
| final code | 8 | 10 | 12 | |
| code step at the IF | 0.705 | 1.039 | 1.476 | mV |
| residual after the search | -0.117 | -0.452 | 0.197 | mV |

## Feedback resistance and conversion gain at ss_cold_bcs

The step is the DAC unit current times the rsil feedback resistance RF, and most of its spread comes from RF. A scratch operating-point run of the RF device alone at each corner gave the resistances below.

| Corner | tt | ss_cold | ss_cold_bcs | ff_hot | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|---|---|
| RF (kOhm) | 1.962 | 1.910 | 1.445 | 1.995 | 1.995 | 2.638 |

At ss_cold_bcs RF is 1.445 kOhm, against the 1.47 kOhm that the design review expected (R12). RF falls by 2.43 dB from ss_cold, and the conversion gain falls by 2.39 dB, from 26.44 dB at ss_cold (cg at the same commit) to 24.04 dB. That leaves 4.0 dB above the limit, so the crossing needs no row of its own.

With the smallest step of 0.705 mV the trim covers about plus or minus 11 mV at the IF, where the ten trim samples at tt need at most 6.14 mV before trim. With the largest step of 1.476 mV the centred residual is at most 0.74 mV plus the comparator's offset, against 4 mV allowed.

## Caveats

The cmp_offset bench holds the comparator's input common mode at 0.5 V at every corner, while at 1.08 V the IF common mode is 0.45 V. The channel and trim benches, which are not run here, exercise the comparator at its real common mode.

## Trim DAC step

The row dac_step was run at the three crossings with the trim DAC resized for the running quad (`signoff sim benches/crossings.toml model --corner ss_cold_bcs,ff_hot_low,ff_hot_wcs`, extracted core, other cells from their schematics, no mismatch).

| Row | Limit | ss_cold_bcs | ff_hot_low | ff_hot_wcs | Unit |
|---|---|---|---|---|---|
| dac_step | 0.9 to 1.1 | 0.700 | 0.961 | 1.400 | mV |
| IF at code 0 | | -10.90 | -14.98 | -21.82 | mV |
| IF at code 31 | | +10.81 | +14.82 | +21.60 | mV |

The row misses at ss_cold_bcs and ff_hot_wcs, and signoff/pending lists both. The unit current comes from ibias, while the step is that current through the rsil feedback resistors, so the step follows their sheet resistance against the transistors. At ff_hot_wcs the IF still moved by 69 uV, 5 % of a step, over the period before the window from 150 ns, and the model bench failed there. The figure at ff_hot_wcs comes from the same two runs read over 350 to 400 ns. The other figures of the model bench at ss_cold_bcs and ff_hot_low were cg_error_db = 0.073 and 0.187 dB and iip3_dbm = -4.10 and +0.24 dBm.
