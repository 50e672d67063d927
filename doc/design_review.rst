Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was worked as a concrete case at its worst corner. The table keeps the failing case, its severity, the fix that the design carries, and the test or run that covers it. Findings R1 to R12 come from the review of the first plan, S1 and S2 from a second reading of the revised plan, and S3 and S4 from a review of the changes made while the first whole chain was built (the replica loop closed through a level-shift resistor, thick-oxide gates on the supply, the trim target, the input termination and the board's turns ratios). F1 to F3 come from the review of the first whole chain, which read its netlists, benches, waveforms and CI run. G1 to G4 come from a review of the changes made while the core was drawn (wider driver cascodes, a 14-finger replica base with a lower trim target, drain snubbers, a transformer primary of lp = 6.5 nH (12.35 nH end to end) and the wire loads of the drawn nets), by a reviewer who had only the specification, the plan and the list of changes, and who worked by hand calculation from the kit's files. H1 to H10 come from a review of the behavioural model, the main bench's trim search and the two planted faults added with them, by a reviewer who had only the specification, the plan and a description of the change, and who worked with hand arithmetic and small numerical models of its own. L1 to L4 come from a review of the plan of the low-power mode, and J1 to J4 from a review of the landed drawn core, model and logic, which ran the extracted core at corners and crossings outside CI. N1 to N9 come from a review of the low-power mode as it was about to be built (a switched replica stack of 18 fingers under its own cascode), by a reviewer who had only the specification, the plan and a description of the change, and who worked by hand arithmetic and operating points of single devices and bare stacks from the kit's models. P1 to P4 come from a review of the margin plan, which had the measured facts of held-out runs on the extracted core, and Q1 to Q7 from a review of the margin change as it was about to be built (the driver leg raised on the branch that LP cuts, wider driver and output cascodes, a new split of the replica mirror, a finer sweep grid and a longer SETTLE), by a reviewer who had only the specification, the plan and a description of the change, and who worked by hand arithmetic and small decks of single devices and a cascode pair. W1 to W12 come from a review of the layout of pa_driver and pa_match as it was about to be drawn (the driver pair in one common-centroid row, both gate buses on the side away from the cascodes, MIMs turned so that no bottom plate lands on a gate, the inductor in its own leaf), by a reviewer who had only the specification, the plan and a description of the layout, and who worked by hand arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A poly resistor in the centre tap of the driver load cannot hold a bare thin-oxide drain both under 1.98 V at ff_cold and above its knee at ss_hot, because res_high_po spreads by a factor of 1.41 between them. P1dB fell to about 5.4 dBm.
     - high
     - The driver pair has g5v0d10v5 cascodes on VCAS and the inductor centre tap goes to VDD.
     - pcomp at every corner prints ``op1db_dbm``, ``pae_pct``, ``vmax_lv_v`` and ``driver_vds_min_v``.
   * - R2
     - Extracted, every finger is one BSIM4 instance, and twenty separate transients for each P1dB sweep would push CI to 40 to 95 minutes.
     - high
     - pcomp is one stepped transient. Fingers are as wide as gate resistance allows. Faults are aimed at short benches.
     - One pcomp run at ss_hot with the core extracted took 3 min 2 s alone on an idle machine (``doc/hand_runs.md``). The whole .ci/run of commit e2487dc took 40 min 32 s on 8 cores, 10 minutes over the aim of 30, of which the rows of the whole chain took 28 min and its planted faults 11 min. The main bench, 13 to 16.5 min a corner on the loaded machine, sets the length of the rows, and the p1db runs of the planted replica slip that of the faults.
   * - R3
     - Below its series resonance the trap branch resonates in parallel with the CSN wire near 3.5 GHz, and the output gates see a negative common-mode resistance. K and delta from the ports cannot see a pole inside the circuit.
     - medium
     - No damping element was added, because the ring-down decays at every corner on the schematic. A few ohms of poly in series with the trap stay available if the extracted core rings longer.
     - stab prints ``cm_decay_db`` from a current kick into CSN at every corner, held by the project row ``cm_decay`` (see S2).
   * - R4
     - With EN low the bare driver drain sat at VDD with its gate and source at 0 V, and pa_ctrl cleared en and ready on one edge, so RF could still be applied while EN fell.
     - medium
     - Driver cascode. pa_ctrl clears ready first and en RAMPDOWN cycles later.
     - main drops tx_on with the tone still on and prints ``vmax_disable_lv_v``.
   * - R5
     - A plain replica diode has its drain at its Vgs while the output drains sit at VDD minus a cascode Vgs. Drain-induced barrier lowering then gave 20 to 27% low quiescent current at ss_cold.
     - medium
     - The replica copies the whole output stack with its own cascode on VCAS. Its loop closes through a level-shift resistor (see S1).
     - iq, gain, pcomp and stab print ``trim_code``, and the project rows ``trim_code`` and ``trim_code_mismatch`` hold it within 1 to 6.
   * - R6
     - ss_cold, not ss_hot, is the cascode's headroom corner, so a cascode sized at ss_hot gave 4.9 to 6.5 dBm there.
     - medium
     - The output cascodes are 1 mm a side, and P1dB and PAE are checked at both slow corners.
     - pcomp at ss_cold.
   * - R7
     - At the gm3 zero crossing gm/Id is only 8.6 to 11.9, and the first gain budget added voltage gains in dB without the impedance ratio.
     - medium
     - Gain is budgeted as transducer gain with the driver carrying most of it.
     - gain at every corner, and gm3 prints ``gm_id`` at the trimmed bias.
   * - R8
     - A reset during transmit with tx_on held re-enabled the PA at the first edge, and rst_n was released with no synchronizer.
     - low
     - The tx_on history flop resets to 1, and rst_n is released through two flops.
     - The self-checking logic bench asserts reset in every state and holds tx_on high through reset, against a reference model (row ``logic_bench``), and the planted fault ``ctrl_history_reset`` (the history flop reset to 0) must fail it. The main bench runs the release sequence once.
   * - R9
     - Biased at the output's gm3 zero crossing, the driver's gm2 peak put common-mode 2f0 on the output gates, where the trap no longer cancels it. HD3 could worsen by 3.7 dB with the trap.
     - medium
     - The driver runs class A from its own bias leg, and tuning capacitance from each driver drain to VSS returns its common mode.
     - hd3 at tt prints ``cm2_gate_mv`` and ``cm2_csn_mv`` beside ``improvement_db``.
   * - R10
     - The CSN and TRAP wires couple. At k = 0.3 the trap null moves to 5.13 GHz and the 2f0 suppression falls from 32 dB to 13 dB.
     - low
     - The board model couples the two wires with k = 0.2, and the trap capacitor is tuned with that coupling in place.
     - hd3 at tt in CI, and by hand at k = 0 and k = 0.4 (``doc/hand_runs.md``), both above 3 dB.
   * - R11
     - With 50 uA of IREF the replica was 2.5 to 10 um, and 16 mismatch samples reached code 0 or 7 with a probability of 51 to 92%.
     - medium
     - IREF is 200 uA and one replica finger is one LSB.
     - iq over the four corners and the 16 mismatch samples at tt, rows ``trim_code`` and ``trim_code_mismatch``.
   * - R12
     - The P1dB sweep had no rule at its ends, so stress read below P1dB could pass and a sweep that never compresses had no result.
     - medium
     - One compression module serves pcomp and hd3. It raises when the sweep does not bracket the 1 dB point or a level is missing, and takes stress up to the first level at or past P1dB.
     - Known-answer tests in ``tests/test_compression.py``.
   * - S1
     - The replica's diode loop is a feedback amplifier that no bench checked. Uncompensated, it had 42.8 degrees of phase margin at code 7 at tt and 22% overshoot.
     - medium
     - A 1 pF MIM at the replica drain sets the dominant pole. A source follower does not fit at 1.62 V, so a res_high_po carrying a mirrored 25 uA closes the loop instead.
     - bias_loop at every corner, held by the locked row ``bias_loop_pm`` (at least 45 degrees), and with pa_bias extracted in its own configuration.
   * - S2
     - The common-mode ring-down had no row, so CI could pass with an internal mode that grows while K and delta still pass.
     - medium
     - No circuit change was needed, because the ring decays at every corner.
     - Locked row ``cm_decay``: ``stab.cm_decay_db`` at least 20 dB from the first peak to 20 ns after the kick, at every corner.
   * - S3
     - At ss_hot the output pair runs above its gm3 zero crossing, so P1dB falls as the bias rises. One LSB was 12% of the output current, and every replica finger sat on a source switch drop that the output pair does not have, so the trim residual alone could take 0.2 to 0.5 dB of the 0.6 dB margin at ss_hot.
     - medium
     - The replica has a base of 12 fingers on VSS with no switch and legs of 1, 2 and 4 fingers, so one LSB is about 6%. The replica runs 500 uA.
     - pcomp at ss_hot in CI. Codes 3 and 5 at ss_hot were run by hand (``doc/hand_runs.md``).
   * - S4
     - The enable inverter's pull-up was a pfet_01v8. With EN high it holds the full supply, 1.98 V plus ripple at ff_cold, across its oxide.
     - low
     - The pull-up is a pfet_g5v0d10v5 of 0.5 um length.
     - No row covers it, because the specification's stress row names nfet_01v8 and g5v0d10v5 only. The netlist carries the fix.
   * - F1
     - At ss, 1.62 V, 85 C with low resistors and capacitors the schematic gave P1dB 4.02 dBm and PAE 13.7%. The interstage tuned high, the driver's gate swing grew, and its thin-oxide drain sat 0.25 V from ground at P1dB behind 80 um cascodes.
     - high
     - Driver cascodes of 200 um and a pair of 50 um at the same current density. P1dB there is 7.19 dBm on the schematic. The attempts are in the note on compression with slow devices and low passives.
     - The locked corner ``ss_hot_lowrc`` carries every row in CI. The other crossings were run again by hand (``doc/hand_runs.md``).
   * - F2
     - The replica loop's phase margin and the common-mode ring-down were project rows, which a change could drop.
     - medium
     - Both are locked rows now, and the project rows of the same names are gone.
     - Locked rows ``bias_loop_pm`` and ``cm_decay`` at every corner.
   * - F3
     - The least P1dB margin was 0.77 dB at ss_hot on the schematic, before any layout parasitic.
     - medium
     - The driver change of F1 raised the least schematic margin to 1.19 dB. The drawn core is simulated extracted at every corner.
     - ``p1db`` with pa_output, pa_trap and pa_bias extracted at every corner.
   * - G1
     - At ss_hot the search keeps code 3 for any output current within about 3% of the target, about 3 mV of gate voltage. At roughly 0.23 dB per mV, estimated from the project's own ss_hot runs, that is 0.7 dB of P1dB, more than the 0.6 dB margin there.
     - medium
     - No fix taken. A 16-finger base (3.43 mA at code 4) gave 7.09 dBm at ss_hot but put the pair 19 mV below its zero crossing at tt and 23 mV at ff_cold, and hd3_trap fell to 2.86 dB. A finer LSB needs a larger replica and is left for the next change of pa_bias.
     - pcomp at ss_hot in CI. The run with the 16-finger base is recorded in the note on the extracted core. A run with the code held at 3 and IREF moved by 3% has not been made.
   * - G2
     - The kit scales a device's corner threshold shift by its instance width. The schematic driver pair was one 50 um instance of 25 fingers, its drawn bias leg a 2 um finger, so at the slow corners the schematic driver drew about 6% more current than drawn fingers would.
     - medium
     - The driver pair is written as 25 copies of a 2 um finger with the mismatch scaled to the whole width. P1dB at ss_hot moved from 6.58 to 6.46 dBm in a run of both.
     - pcomp and stab at every corner with the new netlist.
   * - G3
     - Removing the estimated wire loads of the drawn nets also removed the routes between blocks, which no layout holds, for example CSN from the output stage to the trap and VCAS from the bias block to the stages.
     - low
     - CSN and VCAS keep their estimates for the routes between blocks. OUTP and OUTN end on the output stage's own buses and have none. The inductance of the CSN route is not modelled, because Magic extracts none.
     - hd3 at tt and pcomp at every corner with the estimates in place.
   * - G4
     - Capacitance-only extraction leaves out the poly resistance of the cascode gates, about 5 ohm a side with the VCAS bus. Cascode gate resistance of 100 ohm cost 3 dB of P1dB in a schematic test, so 5 ohm could cost about 0.2 dB at ss_hot.
     - low
     - No fix taken. The configuration extracts capacitance only, and the estimate is recorded here.
     - None. An extraction with resistance of pa_output has not been run.
   * - H1
     - A probe drops tx_on 26.5 cycles after EN rises, and a sequencer that kept counting would raise ready 34 cycles after EN, one cycle before EN falls, which tells the radio to apply RF as the PA shuts down.
     - high
     - pa_ctrl leaves its settle count when tx_on falls, so ready cannot rise during ramp-down. The main bench now fails when ready rises anywhere in the search.
     - main at every corner (``ready`` must stay low from the first probe to the final write). The logic bench lets tx_on fall on every settle edge, the last one included, against its reference model.
   * - H2
     - The final enable follows the last probe, so settle_us, and SETTLE derived from it, could be a warm start, while a real first transmit after power-up starts cold.
     - medium
     - The first probe starts from power-up, and its settling to 2% of its own mean current is measured too. ``settle_us`` is the longer of the two. At ss_cold they read 0.531 and 0.530 us, so the 1 us gap before the final enable leaves the bias at rest. The output-off check is taken over the 4 cycles before the final tx_on.
     - main at every corner, figures ``settle_first_us`` and ``settle_final_us``, and the first probe must settle a cycle before its read window.
   * - H3
     - Bisection picks the nearest code only if the current falls monotonically with the code. A carry where code 4 reads closer to code 5 than code 3 would leave the nearer code 3 unpicked.
     - medium
     - No change. The legs are 1, 2 and 4 copies of one 2 um finger beside a 14-finger base, so each code adds at least one finger and the current falls monotonically, mismatch included. Every bench uses the same bisection and target, so their codes agree. Probing all eight codes would add 4 probes a corner.
     - main and iq print ``trim_code`` at every corner. The probes at tt read 3.996, 3.621 and 3.799 mA at codes 3, 5 and 4, within 0.01 mA of the iq bench.
   * - H4
     - The fit stops at -4.5 dBm available. With the budget's 13.3 dB of gain at the slow corners, the input P1dB would be -5.7 to -4.9 dBm, and the model could not bracket its own 1 dB point.
     - medium
     - No change. The built chain has 15.9 to 22.1 dB of gain, and its input P1dB is -10.9 to -8.2 dBm at the five corners, 3.7 dB or more below the top of the fit. A model that does not compress by 1 dB up to -4.5 dBm stops the bench, so the row fails.
     - model at every corner prints ``ip1db_dbm`` and ``ip1db_model_dbm``.
   * - H5
     - The model was fitted on the sweep that it was then compared with, so ``model_p1db`` could hardly fail. A model with no memory passed it as well.
     - high
     - The model is fitted on the multitone record alone, and its P1dB and its output power at every level up to -4.5 dBm are compared with the sweep, which it has not seen. K and M were chosen again on that held-out sweep (K = 7, M = 4).
     - ``model_p1db`` at every corner, with ``level_error_db`` printed beside it. Refitted on the records of commit 4b8d096, the worst P1dB error is 0.32 dB at ss_hot.
   * - H6
     - The model's memory spans a few nanoseconds and its records last 88 to 230 ns, so it cannot hold a bias or supply memory at the envelope frequencies that a 2 MHz two-tone exercises.
     - medium
     - No change to the model. The imd3 and imd5 rows are stretch rows and are stated as estimates. The transistor two-tone at tt on the schematic reads IMD3 1.9 dB and IMD5 2.1 dB above the model, with 0.95 dB between its two sides, which is the memory that the model lacks.
     - ``make twotone`` by hand, recorded in ``doc/hand_runs.md``.
   * - H7
     - The planted replica slip was expected to fail trim_code at every corner but not P1dB, because more quiescent current need not lower the output P1dB of a push-pull stage.
     - medium
     - Run on a faulted copy at ss_hot, the search picked code 7 at 4.49 mA against the 3.80 mA target, and P1dB fell from 6.46 to 5.34 dBm, so the p1db row catches it. A replica base of 20 fingers, the opposite slip, raised P1dB to 7.41 dBm and was not taken.
     - ``[[fault]]`` ``replica_base_short``, which failed ``spec:p1db`` until the driver's current was doubled. The slip then kept 6.5 dBm or more at every corner (the CI run of commit 9c6d6df read 6.52 dBm at ss_hot_lowrc), and the fault now must fail ``spec:trim_code``, where the search runs out at code 7 at every corner.
   * - H8
     - With 9 orders and 8 taps the basis had a condition number near 1e8, and most coefficients carried a standard error larger than their value.
     - low
     - The model has 7 orders and 4 taps, chosen on the held-out sweep. On the multitone record at tt its basis has a condition number of 2.2e6 at unit-norm columns (2.8e9 with 9 orders and 8 taps), and no coefficient has a standard error above its value.
     - model prints every coefficient with its standard error.
   * - H9
     - The main run ended 0.1 us after its stress window, about 2 minutes of tone at each corner. The tone is still on when EN falls.
     - low
     - The run now ends half a cycle after the stress window. The tone stays on while EN falls on purpose, because that is the misuse whose thin-oxide stress ``vmax_disable_lv_v`` reports (R4).
     - main at every corner checks that the stress window ends before the run does.
   * - H10
     - The longest run had been measured at tt only, and the model searches the trim code twice.
     - low
     - main took 15 min 8 s at tt and 7 min 56 s at ss_cold, and model about 5 minutes a corner. The second search is kept, because both records must be taken at one code and the bench compares them.
     - The .ci/run of commit e2487dc took 40 min 32 s, with main at 13 to 16.5 min a corner and model at about 6.5 min a corner on the loaded machine. The aim of 30 minutes is missed and stands in ``signoff/pending``.

   * - L1
     - The first goal of the mode's supply current at 0 dBm (5.5 mA) cannot be met, because the drains see about 226 ohm differential, so 0 dBm needs about 3.4 mA of fundamental current a side, and a pair that conducts at least half the cycle draws 4.0 to 4.3 mA.
     - high
     - The goal is 7.0 mA at every corner. The built mode misses it, 7.2 to 7.9 mA with the core extracted, because the output pair draws 4.9 to 5.2 mA at 0 dBm and the driver's current rises with its drive. Five designs were run (``doc/notes/low-power-mode.md``).
     - Row ``lp_idd_0dbm`` at every corner, pending with its best figure and the five attempts.
   * - L2
     - A trim search with LP high runs to code 0, because the nominal target lies above every code's current in the mode.
     - medium
     - Every low-power bench searches with LP low and raises LP after the search (``benches/mode.ctl``). The main bench writes the mode through pa_ctrl after the search and checks that the TRIM pins keep the code.
     - ``iq_lp``, ``pcomp_lp``, ``stab_lp``, ``bias_loop_lp`` print ``trim_code``, equal to the nominal bench's at each corner. main checks the pins in both modes.
   * - L3
     - The margin plan for the whole core drawn cannot reach 1 dB at ss_hot with its named levers.
     - medium
     - Not built in this change. The lever belongs to the margin and linearity work.
     - ``p1db`` at every corner with the whole core extracted, when that core is drawn.
   * - L4
     - A low-power replica leg that shares the replica's cascode keeps that cascode at the nominal density while the output cascodes halve theirs, and raises the output current by 4 to 9 %.
     - low
     - The built mode halves the replica's mirrored current instead of widening the replica (N1), so the replica's own cascode runs at half density with the output cascodes'.
     - ``lp_iq`` at tt, and the gm3 bench in the low-power mode (``gm3_lp``) at the CI corners and crossings, recorded in ``doc/hand_runs.md``.
   * - J1
     - The crossings were last run on the schematic. With the core extracted, ``gm3_offset`` misses at a fast and hot crossing, because the trim pins the output current while the current of the gm3 zero crossing moves with process.
     - medium
     - Every block's benches were run at the four crossings with the core extracted, in both modes. The gm3 offset at the fast hot crossing is listed in ``signoff/pending`` with its analysis, because the fix is the choice of trim target of the margin and linearity work.
     - The crossing tables of ``doc/hand_runs.md``, and ``gm3_offset`` at every CI corner.
   * - J2
     - The datasheet gives no absolute maximum ratings, and past P1dB into a 3:1 load the thick oxide passes 5.5 V at the fast corners.
     - medium
     - ``make stress`` sweeps the drive to +10.5 dBm into 50 ohm and into a 3:1 load at four phases, in both modes, at ff_cold and x_ff_hot. The datasheet rates the input power at which both stress limits hold.
     - The target's printed figures in ``doc/hand_runs.md`` and the absolute-maximum table of the datasheet.
   * - J3
     - With the core extracted the trap makes two-tone IMD3 at back-off worse at tt and better at ss_hot.
     - medium
     - ``make twotone CORNER=...`` runs the transistor two-tone with and without the trap at any corner of the hand configuration, with a run limit of 90 minutes for each two-tone run. The design fix belongs to the margin and linearity work.
     - The target at tt and ss_hot, recorded in ``doc/hand_runs.md`` beside the model's figures.
   * - J4
     - .ci/run took 40 to 48 minutes, most of it the main bench's 0.6 us of tone.
     - low
     - The main bench's tone runs only over its two gain windows and around the fall of EN (0.34 us in all, with the new low-power window), the search starts 1.5 us sooner, the longest benches are listed first and the drawn blocks' configurations run beside the whole chain.
     - The time of the closing CI run, and ``ci.time`` in ``signoff/pending`` while it is over 30 minutes.
   * - N1
     - With the bias share of the schematic (0.90 to 0.93 mA, not 0.81 mA) the switched stack puts the mode's supply current at 0 dBm at 7.05 to 7.08 mA at tt, over 7.0 mA before any corner spread.
     - high
     - The replica's mirrored current is halved by a switched pmos half, as proposed, instead of widening the replica. That saves 0.26 mA at every level. The row is still missed (L1).
     - ``lp_idd_0dbm`` at every corner.
   * - N2
     - A switch under the stack's cascode still drops 37 to 58 mV, so the output pair stays 1.6 to 1.9 % high.
     - medium
     - No switch sits in the replica's current path any more. The switches sit at the pmos drains, where their drop changes only the mirror's drain voltage, and matched twins keep both halves alike.
     - ``iq_lp`` prints the mode's output current (1.83 mA against 3.79 mA at tt on the schematic, 48 %, for 237.5 uA against 500 uA in the replica).
   * - N3
     - The switch under the stack's cascode takes its gate from LP, so the stack's thin drain follows the LP high level, and LP 0.2 V below VDD moves the output current by 6 to 8 %.
     - medium
     - The built switches are pmos with LP on their gates. With LP high they are off for any high level above VDD minus about 0.6 V, and with LP low they act as switches whose drop sets only a mirror's drain voltage. No buffer was added. This follows from the devices' thresholds and was not simulated with a weak LP level.
     - None beyond the rows of the mode.
   * - N4
     - The mode's quiescent current at tt was 4.46 mA against 4.5 mA, with the margin work to raise it further.
     - high
     - Halving the replica current (N1) gives 4.08 mA at tt on the schematic.
     - ``lp_iq`` at tt, to be run again in the margin work.
   * - N5
     - A mode write while en is still high during the ramp-down is refused without a flag, and the main bench would then measure both gains in the nominal mode.
     - medium
     - The main bench writes the mode 8 cycles after EN has fallen, and fails unless LP is high through the second enable. ``main_lp`` needs the low-power gain 3 dB below the nominal gain.
     - main at every corner; the logic bench's writes in every ramp-down cycle, on the enabling edge and on the edge that clears en.
   * - N6
     - A tone kept only around the fall of EN leaves the ramp-down span undriven, and the thin drains keep moving after EN falls, so the stress can peak after a short window.
     - medium
     - The tone runs from 1.5 cycles before EN falls to 3.5 after, as the review of the drawn core asked, and the stress window runs on to the second enable, 11.5 cycles after EN falls. The stress there still rises slowly as the thin drains drift, so the bench also prints ``vmax_off_lv_v``, the stress of the disabled chip 2 us after power-up. No test fails a peak at the window's end.
     - main prints ``vmax_disable_lv_v``, ``vmax_disable_end_lv_v`` and ``vmax_off_lv_v`` at every corner.
   * - N7
     - A tone started at the DFT window reads low by the chain's build-up time.
     - low
     - The tone starts 40 ns before the first of two 49-cycle windows, as before, and the two windows must agree within 0.1 dB.
     - main at every corner.
   * - N8
     - The replica loop's margin in the mode was expected at 51 to 56 degrees, and the stack's fingers load the replica gate in the nominal mode.
     - medium
     - Halving the replica current lowers the loop's gain in the mode, and no fingers were added to the replica gate.
     - ``bias_loop_pm`` and ``lp_bias_loop_pm`` at every corner with pa_bias extracted.
   * - N9
     - A reset with EN high drops en and lp together, which the pin rule did not allow for.
     - low
     - The datasheet's rule for LP names a reset of pa_ctrl as its exception, as for RF.
     - The logic bench's resets in every phase with lp set.
   * - P1
     - The margin needs about 1.4 times the driver's class-A current at ss_hot. If LP halved the enlarged driver leg, the mode's quiescent current at tt would rise by about 0.6 mA to about 4.7 mA against ``lp_iq``'s 4.5 mA.
     - high
     - The current added for the margin sits on the mirror branch that LP switches off. The branch that stays on in the mode was cut from 37.5 to 25 uA, which pays for a larger replica share in the mode (Q3).
     - ``iq_lp`` at tt and ``pcomp_lp`` at ff_cold before and after each change (note Low-power mode, section Stress at the mode's P1dB), and ``lp_iq`` at tt.
   * - P2
     - ``lp_vmax_lv`` is read at the first sweep level at or past the mode's P1dB on a 1.5 dB grid, so the reading jumps from 1.84 to 2.03 V at ff_cold with a few tenths of a dB of P1dB. At x_ff_hot the mode expands by 4.4 dB and the stress at its P1dB is about 2.06 V between grid levels.
     - medium
     - Both sweeps step by 0.5 dB from 1 dB below the lowest to 2 dB above the highest input P1dB expected at the CI corners, and ``pcomp.py`` refuses a stress read more than one fine step past P1dB. The mode's replica share was raised to 29 of 42 fingers.
     - ``pcomp_lp`` at ff_cold on the grid and on the grid moved by half a step (hand bench ``pcomp_lp_half``), and ``pcomp_lp`` at x_ff_hot (``doc/hand_runs.md``). ``lp_vmax_lv`` at every corner.
   * - P3
     - Widening the replica to reach the gm3 zero crossing at fast, hot and 1.62 V coarsens the trim steps near code 4 and costs up to 0.27 dB of P1dB at ss_hot.
     - medium
     - The linearity trim keeps the present replica. It has not been built yet.
     - Not yet covered; the linearity trim's offset at every CI corner and ``iq.trim_residual_pct`` belong to that work.
   * - P4
     - The extracted driver and the finer grid each add several minutes to a CI run that took 26 minutes alone.
     - low
     - The fine steps cover only the region near the expected P1dB of the CI corners in each mode, and the coarse steps below it were thinned.
     - The time of the closing CI run, run alone on the machine: 22 min 47 s for commit 5ac4b8a and 19 min 41 s for commit 9c172d0, each on a fresh clone.
   * - Q1
     - A lower load line and a driver that compresses less both move the input P1dB up, so the output gates swing further at the stress rows' reading.
     - high
     - The load line was not lowered. The stress rows of both modes were read at ff_cold and x_ff_hot for each candidate on the fine grid.
     - ``vmax_lv`` and ``lp_vmax_lv`` at every corner, ``pcomp_lp`` at x_ff_hot.
   * - Q2
     - Wider output cascodes add a pole at the output stack's thin drains, worth 0.7 dB at ss_hot and 1.2 dB in the mode, so the mode expands more and its stress rises.
     - medium
     - Confirmed by runs: with 1.5 mm drawn the mode's stress reached 2.16 V at ff_cold. The output cascodes stay at 1 mm, and the 300 um driver cascodes were dropped for the same reason (note P1dB margin).
     - The attempts of the note P1dB margin, and ``lp_vmax_lv`` at every corner.
   * - Q3
     - The mode's quiescent current with a 24/18 split is about 4.41 mA against 4.5 mA, and the next split, 25/17, fails ``lp_iq``, so there is no fallback if x_ff_hot still misses.
     - medium
     - x_ff_hot still read 2.00 V with 24/18. The mode's driver branch was cut from 37.5 to 25 uA, which paid for a 29/13 split.
     - ``iq_lp`` at tt (``lp_iq``) and ``pcomp_lp`` at x_ff_hot (``doc/hand_runs.md``).
   * - Q4
     - In the mode the replica loop is slower, so ready may rise before the bias has settled if SETTLE is set from the nominal mode's settling alone.
     - medium
     - The mode's replica current rose from 237.5 to 300 uA. The main bench measures the settling of both enables, and SETTLE is checked against the slower of the two.
     - main at every corner prints ``settle_us`` and ``settle_lp_us``; the figures are in the datasheet.
   * - Q5
     - The fine grid is the union over the CI corners, so a corner whose P1dB lies above it would still be read on a coarse step.
     - medium
     - The mode's fine steps run to +6 dBm, past x_ff_hot's P1dB, and ``pcomp.py`` fails a run whose stress level is read more than one fine step past P1dB.
     - ``tests/test_compression.py`` with P1dB inside and outside the fine steps; ``read_past_p1db_db`` printed by every pcomp run.
   * - Q6
     - A finer grid of about 26 levels instead of 18 may break the 30 minutes of CI.
     - medium
     - The nominal sweep has 24 levels and the mode's 28. One grid per corner was not built, so that each mode keeps one deck and one list of levels.
     - The time of the closing CI run, run alone on the machine (see P4).
   * - Q7
     - The plan's own data does not support a lower load line first, and twice the driver current buys nothing at ss_hot_lowrc.
     - low
     - The load line was run once (0.04 dB) and not kept. Twice the driver current was kept, because it buys 0.2 dB at ss_hot, the corner of least P1dB, for 1.5 mA.
     - The attempts of the note P1dB margin.
   * - W1
     - Source straps on met1 must cross a met1 gate bus above or below the pair, which shorts VSS to a gate or leaves gaps that DRC flags.
     - high
     - Both gate buses are on met2. The sources run down on met1 under them to the ring, and each cell's two gates share one poly bar.
     - DRC and LVS in ``signoff/pa_driver.toml``.
   * - W2
     - End dummies with drain, gate and source on the end's drain net but the body on VSS might not be dropped by LVS.
     - medium
     - Not a fault here. signoff drops a device whose drain, gate and source are one net, as the LVS of pa_bias and pa_output already showed, so the dummies stay on the end's drain net.
     - LVS in ``signoff/pa_driver.toml`` (13 devices and 8 ports match).
   * - W3
     - The two cascode halves end on their own thin drains, so one diffusion through the middle shorts sp to sn.
     - medium
     - A 2 um diffusion break separates the halves.
     - LVS in ``signoff/pa_driver.toml``.
   * - W4
     - A gate bus between the pair and the cascodes is crossed by every thin-drain strap, so GDP and GDN differ and the feedback routes are unequal.
     - medium
     - Both gate buses run below the pair, away from the cascodes. P gates reach the farther bus on met1 columns, and the N columns run on as stubs, so both gates see the same met1.
     - Extracted gate wiring 138.1 fF on GDP and 137.5 fF on GDN (note pa_driver layout). ``k_cm`` at every corner.
   * - W5
     - DP leaving beside the gate nets couples 1.5 to 3 fF into the gate, which gives negative input conductance below the tank's resonance.
     - medium
     - Inputs enter at the bottom edge and the drains leave at the top.
     - Extracted drain-to-gate wiring 0.08 fF a side. ``k_dm`` in ``signoff/pa_driver.toml`` and in the whole chain.
   * - W6
     - The drawn driver has no cascode gate decoupling of its own, and capacitance-only extraction treats the VCAS route to the output stage's decoupling as a perfect wire.
     - medium
     - A 30 by 30 um MIM from VCAS to VSS (about 1.8 pF) was added to pa_driver and later removed with the output stage's, because with VSS bonded it returned the stack's common-mode second harmonic through the VSS bond (V1). VCAS is decoupled in pa_bias only. The route's inductance stays outside what the benches model.
     - ``k_cm`` and ``cm_decay`` at every corner.
   * - W7
     - The plan lists a centre-tap damping resistor and decoupling in pa_match, which the split would leave undrawn or lose.
     - medium
     - The built interstage never had them. The centre tap goes to VDD, which the top level decouples with 24 pF of damped MIM. pa_tank holds only the kit inductor, and pa_match lost its VDD pin.
     - ``cm_decay`` and ``k_cm`` at every corner in both modes.
   * - W8
     - The rows chosen for the two blocks' own configurations can hardly fail, while the row at risk is P1dB at ss_hot (7.41 dBm against 7.0 dBm).
     - medium
     - Confirmed by runs. With the match extracted alone P1dB at ss_hot fell to 6.84 dBm, and with the whole core extracted to 6.53 dBm, because the drawn plates and drain detune the interstage low. The tuning capacitors went from 22 to 21.25 um, which keeps the low-power stress at the hand corner x_ff_hot under 1.98 V; 20.5 um gave more P1dB but read 2.02 V there (note pa_match layout). The blocks keep their rows (``k_dm`` for the driver, ``gain`` for the match), and ``p1db`` and ``p1db_margin`` hold P1dB with every drawn block extracted.
     - pcomp at ss_hot and ss_hot_lowrc and pcomp_lp at x_ff_hot with each tuning size, and ``p1db_margin`` at every corner.
   * - W9
     - Dropping a block's wire loads with its layout key would lose the estimates of routes that stay undrawn, and the gate-side route from pa_bias's feed resistors to GDP and GDN has no estimate.
     - medium
     - Every estimate between blocks is kept, and 20 fF each was added on GDP and GDN.
     - Whole-chain ``gain`` and ``p1db``.
   * - W10
     - The extracted driver and the two new configurations take CI past 30 minutes.
     - medium
     - The per-block rows run on short benches (stab and gain). The cascodes stay 20 fingers of 10 um, because the time stayed within 30 minutes.
     - The time of the closing CI run, run alone on the machine: 28 min 44 s for commit 2e6a136 on a fresh clone, with every sweep level 40 cycles long, of which the rows of the whole chain took 23 min 30 s.
   * - W11
     - A planted fault that draws a long route across the block is no slip, and a DRC error would hide which check caught it.
     - low
     - The fault changes one net in the call that draws the P side's feedback, landing its MIM on GDN. DRC stays clean.
     - ``driver_feedback_gate`` in ``signoff/pa_driver.toml``, caught by LVS.
   * - W12
     - The tuning capacitors' current returns through a narrow tap ring, which lowers their Q, and capacitance-only extraction cannot show it.
     - low
     - The two tuning capacitors share one met3 bottom plate, so their differential current crosses from plate to plate, and only the common mode reaches the ring through an 8 um tie.
     - Not simulated, because the extraction is capacitance only.
   * - V1
     - VSS bonded: common-mode K below 1 at every corner, trap's HD3 benefit 0.8 dB.
     - high
     - Snubbers share a 150 ohm return, supply decoupling behind 12.5 ohm, VCAS undecoupled in driver and output.
     - ``k_cm`` and ``k_cm_downbond`` in both modes, ``hd3_trap``.
