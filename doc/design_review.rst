Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. Each finding below is a case that could be worked through the plan and shown to fail. The plan carries every fix. A second reading of the plan and the requirements later raised cases S1 to S6, which are kept here with the same columns. R14 to R16 come from the second round of the plan's review, before the core was drawn. S7 and S8 were found while the core was drawn and extracted, and S9 to S11 while the IIP2 row was closed. R17 to R21 come from the third round, on the linearity that the transistors back, and S12 to S14 from the runs of that work. T1 to T9 come from the review of the IM2 trim's plan and V1 to V9 from the review of the plan as revised after the runs that T1 asked for. W1 was found later, in runs of the whole channel with the LO running.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.08 V and -20 C an inverter transconductor biased at its own trip point has the two thresholds using up the supply. Its current falls to about 0.1 mA a side and conversion gain to 13 to 18 dB.
     - serious
     - The gm PMOS gate is biased from an ibias mirror that sets 1.2 mA a side. The NMOS gate is self-biased through its rppd feedback resistor. Each gate takes the RF through its own cap_cmim.
     - rows ``gm_current`` and ``gm_transconductance`` (bench ``gm_bias``, every corner), ``conversion_gain`` and ``function`` at ss_cold
   * - R2
     - A 0.3 V peak LO into self-biased inverters at a fan-out of 3 to 4 has a gain near 0.5 a stage at ss_cold, so the switch gates idle near 0.55 V and the quad never turns on.
     - serious
     - The LO chain starts with a gain stage biased like the gm, then unit inverters at a fan-out near 1, then the taper. The cross-coupled inverters sit at the tapered end.
     - rows ``lo_gate_swing`` and ``lo_duty`` (bench ``lo_gates``, every corner), ``function`` at ss_cold
   * - R3
     - With the LO running the quad shows the TIA inputs 250 to 400 Ohm, so the TIA input offset reaches the IF multiplied by 7 to 9. A 1 mV input sigma leaves 4.5 mV after a search that stops at code 0.
     - serious
     - The TIA input pair and its loads are sized for 0.4 mV input-referred sigma. The offset budget uses the multiplier measured with the LO running.
     - rows ``offset_after_trim`` and ``offset_before_trim`` (bench ``trim``, ten samples), row ``offset_multiplier`` (bench ``offset_mult``)
   * - R4
     - With the TIA outputs at 0.30 V the second stage has 0.15 to 0.2 V of swing a side, so compression starts near -29 dBm. A model with a linear TIA and a hard clip would not show it.
     - serious
     - The CMFB holds the outputs at 0.5 V and a regulated common-mode sink at each summing node holds the inputs at vcm. The comparator takes a 0.5 V input common mode. The model takes the TIA's third-order term from a two-tone run on transistors.
     - row ``tia_im3`` (bench ``tia_twotone`` at tt), row ``iip3`` (bench ``model``, every corner), whose TIA_A3 comes from the model bench's own two-tone TIA run
   * - R5
     - During a supply ramp the PMOS input pair is off between 0.6 and 0.9 V while the PMOS mirrors conduct, so outputs and summing nodes rise to vdd. A CMFB on the PMOS side cannot pull them down.
     - serious
     - The CMFB controls the output-stage NMOS current.
     - row ``startup`` (bench ``channel`` from a 0 V supply), rows ``tia_start_out_cm`` and ``tia_start_in_cm`` (bench ``tia_start``)
   * - R6
     - A search that stops at the highest code below zero leaves a whole step of residual, and only the comparator input pair was budgeted. The worst of ten samples reaches 4.4 mV.
     - serious
     - A half-step cell, flipped when done rises, centres the residual. The whole comparator is held to 0.9 mV sigma, its input pair near 0.8 mV.
     - row ``offset_after_trim``, row ``comparator_offset`` (bench ``cmp_offset``, ten samples), row ``logic_bench``, which checks that half follows done and that the residual is centred
   * - R7
     - The TIA feedback factor is 0.21, not near 1, so a 50 MHz crossover needs 235 MHz of GBW and about 3.5 mS a side in the second stage.
     - minor
     - The budget states 0.21 and gives the TIA 1.4 mW.
     - row ``tia_phase_margin`` (bench ``tia_loop``, every corner)
   * - R8
     - With one clock cycle a bit each decision reads the previous code, and a search of +5 mV ends at code 7. With one cycle the IF has 25 ns to settle and is 1.4 mV short at ss_cold.
     - minor
     - The comparator strobes on the falling edge, the decision is taken on the next rising edge, and each bit has two cycles (75 ns of settling).
     - row ``logic_bench`` (bench ``logic``), whose every decision must read a strobe of its own trial code taken at least 70 ns after that code was set, and whose planted fault ``search_one_cycle`` decides one bit a cycle; bench ``dac_search`` (run by hand at the three corners, not in CI); row ``function`` at ss_cold
   * - R9
     - rst_n rising at 500 ns lands on a clock edge, and a settle time taken over the whole run includes the search's own steps.
     - minor
     - rst_n passes two flip-flops and is released at 512.5 ns. settle_ns is taken before rst_n rises, and none is printed otherwise.
     - row ``startup``; row ``logic_reset`` (bench ``logic``), which fails on any unknown trim or done after reset
   * - R10
     - Verilator's vlnggen reorders separate ports, so in d_cosim cmp can drive rst_n and done never rises.
     - minor
     - The cosimulated wrapper has one input vector {clk, rst_n, cmp} and one output vector {done, trim}.
     - row ``function_tt``
   * - R11
     - .noise with the switches held cannot show square-wave folding, which adds about 0.9 dB.
     - minor
     - The estimate adds the folding term by hand and is labelled an estimate.
     - row ``nf_dsb`` (stretch)
   * - R12
     - ss transistors with bcs passives at -20 C give RF = 1.47 kOhm, 2.7 dB below the ss_cold corner.
     - minor
     - The crossing is run outside CI before the corners are closed, and kept as a row if it misses.
     - crossing runs, met with 24.0 dB at ss_cold_bcs (Crossing runs)
   * - R13
     - The ten trim samples are about a third of CI's CPU time. A whole run is 80 to 190 CPU minutes.
     - minor
     - trim starts from its operating point with the supply up and saves only measured nodes. CI's wall time is recorded with each landing.
     - CI wall time in the README
   * - S1
     - The model's quad is a linear resistance and a square wave with duty-cycle error. A switch-threshold mismatch makes a difference-frequency current after the blocking capacitor that the model leaves out, so the IIP2 row could pass a quad at +30 dBm.
     - serious
     - For each sample, the difference-frequency current of a short two-tone transistor run of the mismatched gm, quad and LO driver enters the model's quad as a second-order term.
     - row ``iip2`` (bench ``model_mismatch``, ten samples), whose SWITCH_A2 of each sample is solved from a two-tone run of the whole channel on transistors; without it the model reads about +97 dBm
   * - S2
     - With the comparator stuck at 1, the search clears every bit and ends at -15.25 mV, inside the trim range, so the channel printed a gain and the function row passed.
     - serious
     - The channel prints cg_db only when done has risen and the offset after the search is within 4 mV. The comparator preamplifier keeps tail headroom at ss_cold.
     - row ``function`` at every corner; the measurement's own test of a large residual
   * - S3
     - rst_n released before the LO runs lets the search trim a static-quad offset, about 1 mV, which becomes about 7 mV when the LO starts.
     - serious
     - The port table states that rst_n stays low until the LO runs, the channel has settled and RF is idle, and that a search run earlier needs a new reset.
     - port table of the datasheet
   * - S4
     - The plan mirrors the two LO drivers about the quad's axis and gives the gm feedback resistors no placement, so a process gradient shifts the edges differently and adds duty-cycle error, offset and IM2.
     - serious
     - Each driver is split into units placed ABBA about the quad's axis with dummies and equal gate wires, and the feedback resistors are interdigitated in a common centroid with dummies.
     - the drawn core (layout script of mixer_core); rows ``lo_duty`` and ``lo_duty_mismatch`` on the extracted core. The four rppd are one unit each (Rf_p, Rb_n, Rb_p, Rf_n), so a gradient along that row still shifts Rf_p against Rf_n. Neither carries DC, so the shift only moves the 20 kOhm gate loading.
   * - S5
     - A TIA two-tone run with an undefined source sees a noise gain near 1.7, where the running quad gives about 8, so the TIA's IM3 and the modelled IIP3 read about 6.5 dB optimistic.
     - serious
     - The two-tone run feeds the TIA through the resistance that the running quad presents (330 Ohm a side). The model's TIA term is taken the same way.
     - row ``tia_im3``; row ``iip3`` (bench ``model``, every corner), whose TIA run feeds 330 Ohm a side; the planted fault ``tia_tail_fingers`` is caught by ``iip3``
   * - S6
     - The TIA has an output and an input common-mode loop, but one figure was reported, so an unstable input loop could pass.
     - serious
     - cm_pm_deg is the lower of the two common-mode phase margins, each taken with the other loop closed, and the measurement fails when either is missing.
     - rows ``cmfb_phase_margin`` and ``in_cm_phase_margin`` (bench ``tia_loop``)
   * - R14
     - The rows fix about 16,000 ns of transient with the LO running. At 0.45 to 0.5 s of CPU a simulated nanosecond these alone take about 125 CPU minutes, so a whole run with the extracted core and the model cannot hold 160 and 200 CPU minutes, and a 2-core machine leaves little of CI's 120 minutes.
     - serious
     - Step control and the simulated time of each bench measured and compared against the previous figures before drawing, budgets of 160 CPU minutes (30 on 8 cores) with the extracted core and 200 (35) with the model, and CPU time, wall time and the 2-core estimate recorded with each landing.
     - the CI run in the README, and the solver comparison in the design notes
   * - R15
     - A two-tone run of the core with the summing nodes held by a source shows the switches only their on-resistance, so the switch IM2 term reads 10 dB or more low, and a deck holding only mixer_core draws each seed's mismatch in another order than trim.
     - serious
     - The per-sample two-tone run instantiates tumbler_quad as trim does and reads IM2 at the IF.
     - row ``iip2`` (bench ``model_mismatch``), whose deck instantiates tumbler_quad as trim does; operating points of both decks agreed within 0.1 nV at seeds 8 and 9
   * - R16
     - Merging fingers leaves each edge finger apart and keeps the dummies, about 35 devices where the schematic has 13, and the statistical reason given for merging was wrong.
     - minor
     - A dummy at each end of every row, so every active finger merges. The extraction is the project's own (``extracted``) in both configurations that simulate the core.
     - the extracted netlist has 48 devices (13 transistors, 6 dummy groups, 25 cap_cmim units and 4 rppd), and the CI run's CPU time in the README
   * - S7
     - The first drawn quad had one row with the quad tracks nearest the gate bars, so each LO phase coupled 2.9 fF to one quad net and 0.6 fF to the other. The running quad mixed that LO feedthrough to -30 mV of IF offset at the nominal point, twice the trim range.
     - serious
     - The quad is drawn as two rows with the gate bars swapped between them, so each phase couples to both quad nets within 0.02 fF.
     - rows ``offset_before_trim`` and ``offset_after_trim`` (bench ``trim``, extracted core), row ``function``
   * - S8
     - On the extracted core the gm gates lost 13 to 18 % of the RF across 2 pF couplers, and gm fell to 18.9 mS at ff, 1.08 V and 85 C, below the project's own row of 20 mS.
     - minor
     - Couplers of 4 pF, four units each in a common centroid.
     - row ``gm_transconductance`` at every corner, and the crossing runs
   * - S9
     - With the 10 pF TIA input shunt the summing nodes carried 26.8 mV at 20 MHz from two -26.9 dBm tones, and the switch mismatch of two of the ten samples turned it into IM2 at the IF. IIP2 read 39.12 dBm at sample 9, below the specification's +40 dBm.
     - serious
     - The shunt is 40 pF (164 by 164 um). Two other attempts, 20 pF from each summing node to vss with and without the larger shunt, are recorded in the design notes and were not kept.
     - row ``iip2`` (bench ``model_mismatch``, ten samples)
   * - S10
     - The 40 pF shunt lowers the TIA's differential feedback factor, and the differential phase margin at the ss_cold_bcs crossing falls from 65.6 to 55.2 degrees, 0.2 degrees above the row's limit.
     - minor
     - The Miller zero resistors went from 5 to 9 kOhm, with the 1 pF output common-mode feedforward of S12 as part of the load they compensate. The margin is 61.0 degrees at ss_cold_bcs and 64.2 degrees or more at the three corners.
     - row ``tia_phase_margin`` (bench ``tia_loop``, every corner); the crossing run of tia_loop in doc/crossings.md
   * - S11
     - The model's RF and CF are taken with the TIA fed through 330 Ohm a side, where the running quad presents about 250 Ohm. With the 40 pF shunt the model's conversion gain reads 0.91 dB above the transistors at ff_hot, 0.09 dB inside the row.
     - minor
     - RF and CF are taken through 246 Ohm a side, the model's QUAD_RESISTANCE, and TIA_A3 still through 330 Ohm (S5). The model now reads within 0.38 dB of the transistors at every corner.
     - row ``model_agreement`` (bench ``model``, every corner)
   * - R17
     - Tones at 2.444 and 2.446 GHz put the lower IM3 at 2 MHz in the bin of the IM2 at f2 - f1, so with mismatch the IIP3 reading mixes both orders. The slope of the IM3 was also written against the tones, which reads as 2.
     - serious
     - Pair C at 2.446 and 2.448 GHz, read only at 2 f1 - f2 (4 MHz). One level a corner in CI, and a level sweep at -50, -40 and -30 dBm with one tone alone outside CI, quoting an intercept only where the slope lies within 3 +- 0.3.
     - row ``iip3_transistors`` (bench ``model``, every corner); ``make im3_transistors`` and its record in doc/im3_transistors.md
   * - R18
     - An instance with mm_ok = 0 takes no random number, so every later instance takes the draw of the one before, and a block's draw in a tracing run is not its draw in the full sample.
     - serious
     - The IM2 was traced block by block over twenty samples each and compared as distributions.
     - the IM2 tracing record in the design notes (IM2 over mismatch)
   * - R19
     - With the IM2 a Gaussian draw in amplitude, the worst of thirty samples sits about 10.6 dB below the median, so a median of +50 dBm leaves the worst near +39.5 dBm.
     - serious
     - Aims of a median of +55 dBm and a worst of +43 dBm over thirty samples of another draw. Shunts on the summing nodes and a faster output common mode were kept, but sizes and shunts did not reach the aims. An IM2 trim was then planned, reviewed (T1 to T9, V1 to V9) and built.
     - the thirty-sample record of the trim, doc/im2_trim_seed2.csv (``make im2_trim SEED=2 SAMPLES=30``)
   * - R20
     - The model's IIP3 gap to the transistors was given in IIP3, which halves the IM3 gap that the new term must carry.
     - minor
     - The model's quad modulation is solved from the size of the transistors' IM3 phasor at pair C.
     - row ``model_iip3_error`` (bench ``model_check``, every corner)
   * - R21
     - An IIP3 term fitted at pair A would make an agreement row at pair A compare the model with its own fit.
     - minor
     - The term is fitted at pair C and held at pair A. The second level is checked outside CI by the transistor level sweep only.
     - row ``model_iip3_error`` (bench ``model_check``, every corner)
   * - S12
     - On transistors the channel's IIP3 was -11.7 dBm at ss_cold, 0.3 dB inside the row, while the model read +0.9 dBm. The TIA's output stage left a common mode at the second-order IF frequencies on the outputs and the summing nodes, and the width of the quad's LO gap followed it.
     - serious
     - 1 pF from each TIA output to the CMFB node holds the output common mode at 12 to 16 MHz, with the output error amplifier doubled to keep start-up, and the model carries the mechanism as a quad modulation by the square of the IF output.
     - rows ``iip3_transistors`` and ``model_iip3_error`` (bench ``model_check``, every corner)
   * - S13
     - The IM2 of a mismatch sample comes mostly from the TIA amplifier's mismatch, which turns the summing-node common mode at the beat into a difference, and next from the quad. Over thirty samples the worst falls near +37 dBm at the spread of the ten-sample runs.
     - serious
     - 20 pF from each summing node to vdd and a 30 pF shunt in place of 40 pF, with a lead resistor in the input common-mode loop, and the IM2 trim of R19.
     - row ``iip2`` (bench ``model_mismatch``, ten samples); the thirty-sample record
   * - S14
     - At ff_hot the truncation-error control of the two-tone transistor runs cut 18 % of the steps below the 20 ps cap, and the uneven steps left a broadband floor 87 dB under one tone at the IM3 bins. The ff_hot IM3 at -40 dBm a tone lay about 10 dB above it, so model_iip3_error there moved between 1.26 and 2.62 dB with the order in which the extraction listed the core's capacitors.
     - serious
     - benches/model/twotone.sp sets trtol 40, so every step is the 20 ps cap: the floor falls to 107 dB under the tone, a 10 ps cap moves the ff_hot intercepts by 0.15 dB at most, and every tt and ss_cold figure is unchanged. model_iip3_error then reads 3.31 dB at ff_hot on every build, and stays listed as missed. The benches fail a two-tone run in which more than 1 % of the steps fall short of the cap.
     - rows ``iip3_transistors`` and ``model_iip3_error`` (bench ``model_check``, every corner); the one-tone run of the level sweep (doc/im3_transistors.md)
   * - T1
     - The offset search runs with each sample's trim code applied and the trim moves the offset, but CI's offset samples would run at code 0, and no part of the DAC's range is set aside for the trim's shift.
     - serious
     - The IM2 code is limited to +-7, whose shift of at most 7.7 mV leaves the DAC's +-16.1 mV room for the samples' 6.6 mV. Each CI sample's production code is committed as a test input, and the offset bench applies it before rst_n.
     - rows ``offset_after_trim`` and ``offset_before_trim`` (bench ``trim``, ten samples at their codes)
   * - T2
     - IIP2 is judged on the model, and the plan gave the model no trim input.
     - serious
     - The model has im2_sign and im2_mag2 to im2_mag0, with TRIM_SWITCH_A2 and TRIM_OFFSET fitted at every corner from transistor runs at codes -7 and +7. The search bench prints the model's own code beside the transistors'.
     - bench ``model_check`` (every corner), the model's testbench (``make model_smoke``), the seed-2 record
   * - T3
     - The search bench's CPU time was not budgeted.
     - minor
     - The search reads code 0, runs the code that cancels it along the step and at most one neighbour, about 2.1 runs of 160 s a sample, outside CI.
     - ``make im2_trim``
   * - T4
     - The 4 MHz reading needs a floor of a few microvolts.
     - minor
     - One tone alone leaves 0.87 uV in the IM2 bin.
     - design notes, runs before the trim is built
   * - T5
     - Fingers in series with enables conduct k/(1+k) of a finger, and single narrow fingers skew the binary weights.
     - minor
     - Enables five times their fingers, bits of 1, 2 and 4 unit fingers, and a sweep of every code from -7 to +7, which lies within 4.2 uV of a line.
     - design notes, the IM2 trim as built
   * - T6
     - Fingers on two switches only unbalance the LO load or the RF junctions.
     - minor
     - Stacks on all four switches, placed alike, with the finger on the quad side. The stacks of the side that is off are the dummies.
     - rows ``offset_after_trim``, ``lo_duty`` and ``power``
   * - T7
     - Sign-magnitude bits need a decoder, and enables from the SoC's logic supply would move the step with that supply.
     - minor
     - A decoder on the channel's analog supply inside im2_trim. -0 equals +0.
     - the model's testbench (-0 against +0); the decoder's truth table at three corners (design notes)
   * - T8
     - The code is found at typical, while the trimmed IIP2 must hold over supply and temperature.
     - minor
     - Typical codes of seed 3 were applied at ss_cold and ff_hot on transistors. The first stacks failed that run and were removed, and with the kept stacks every sample stays above +40 dBm.
     - design notes, the trim at the other corners
   * - T9
     - Code 16 for production test is held only while rst_n is low.
     - minor
     - The datasheet states it, and the reset test stops when reset holds any other code.
     - row ``logic_reset`` (bench ``logic``)
   * - V1
     - A real trim term in the model moves its IM2 along one line, so the model would cancel IM2 that the transistors leave.
     - serious
     - The stacks move the IM2 along 173 degrees, near the samples' own line. model_mismatch solves each sample's switch term at its code on transistors, so the row's figure is the transistors' IM2 at the code. The model's IIP2 at code 0 is printed only.
     - row ``iip2`` (bench ``model_mismatch``, ten samples at their codes)
   * - V2
     - Sample k of one bench is sample k of another only if the draws follow the same instances in order.
     - serious
     - im2_trim is the last instance of tumbler_quad, the offset and two-tone decks instantiate the channel alike, and the codes come from model_mismatch's own deck.
     - row ``im2_code`` (bench ``model_mismatch``, ten samples)
   * - V3
     - The plan's step came from a widened switch.
     - minor
     - Every code from -7 to +7 was run on the channel without mismatch.
     - design notes, the IM2 trim as built
   * - V4
     - A committed code one step off would pass a one-step row.
     - minor
     - The row allows the search's own rounding. The record runs the search afresh on its draw.
     - row ``im2_code``; ``make im2_trim``
   * - V5
     - The neighbour of +-7 lies outside the range, and magnitudes near the floor are noisy.
     - minor
     - The search clips at +-7 and chooses its next code from the projection on the step.
     - tests of benches/im2/codes.py
   * - V6
     - The enables' channels load one summing node at a code.
     - minor
     - tia_loop was run at code +7.
     - design notes, the IM2 trim as built
   * - V7
     - The new runs' CPU time was not given.
     - minor
     - About 160 s a two-tone run at tt, two a corner in model_check.
     - the README's CI time
   * - V8
     - A code set at typical is held over supply and temperature.
     - minor
     - As T8.
     - as T8
   * - V9
     - The trim's transistor figures mix the extracted core with an undrawn cell.
     - minor
     - Each figure says so. The step, the codes and the record are run again once the cell is drawn.
     - README and design notes
   * - W1
     - With the LO running the quad loads the summing nodes, so the DAC stepped 0.78 to 0.87 mV.
     - minor
     - The DAC reference has 33 unit fingers for 0.30 uA a unit.
     - row ``dac_step`` (bench ``model``, every corner)
