# elbalun_pa datasheet

elbalun_pa is a 2.45 GHz fully differential class-AB power amplifier on SKY130 for the 2.4 GHz radio of a wearable patient monitor. It delivers at least 6 dBm at 1 dB compression into 50 ohm from a 1.62 to 1.98 V supply, over -20 to 85 C. A cascoded common-source driver with RC feedback drives a cascoded output stage through a high-pass match. The output gates are biased near the gm3 zero crossing of the output devices by a trimmed replica of the output stack, and a series-resonant trap at 4.9 GHz shorts the second-harmonic current at the output stage's common-source node. A small logic block, pa_ctrl, holds the trim code and sequences the enable.

The IP is the analog core in `spice/` (six leaf blocks under the top level `elbalun_pa`, five of them drawn) and pa_ctrl in `rtl/pa_ctrl.sv`. The input balun, output transformer, bond wires and supply decoupling belong to the evaluation board (`board/board.sp`) and are not part of the IP.

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate, driver source and bias ground; down-bonds to the grounded die pad, 0.05 to 0.1 nH in all |
| CSN | ground | output stage common-source node, one bond wire of 1.0 nH to board ground |
| TRAP | passive | lower plate of the trap capacitor, a second bond wire of 1.0 nH to board ground |
| INP, INN | RF input | from the input balun's secondary |
| OUTP, OUTN | RF output | output cascode drains, fed from VDD through the transformer's primary |
| IREF | analog input | 200 uA sunk into the master diode |
| EN | digital input | enables the bias, active high, 0 V or VDD |
| TRIM2, TRIM1, TRIM0 | digital input | output replica trim code, 0 V or VDD |
| LP | digital input | low-power mode, active high, 0 V or VDD, changed only while EN is low |

### pa_ctrl

| Port | Direction | Description |
|---|---|---|
| clk | input | 32 MHz system clock |
| rst_n | input | reset, asserted asynchronously, released through a two-flop synchronizer |
| tx_on | input | transmit request, synchronous to clk |
| trim_we, trim_wdata[2:0] | input | trim write, accepted only while en is low |
| mode_we, mode_wdata | input | mode write (1 for low power), accepted only while en is low |
| trim[2:0] | output | drives TRIM2 to TRIM0 |
| en | output | drives EN |
| ready | output | RF may be applied |
| lp | output | drives LP |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| reference current into IREF | | 200 | | uA |
| carrier frequency | | 2.45 | | GHz |
| source and load, at the board's ports | | 50 | | ohm |
| pa_ctrl clock | | 32 | | MHz |

The board's input balun and output transformer are lumped models of Q 15, and every bond wire is 1.0 nH per mm of Q 20. The CSN and TRAP wires are bonded apart and couple with k = 0.2, and the trap capacitor is tuned with that coupling in place. VSS reaches the board's ground through down-bonds to the grounded die pad, 0.1 nH of Q 20 in all, and the common-mode rows are held again at 0.05 nH, the shortest bond that the pin table allows. The balun's 6 nH primary and the two 12 nH halves of its centre-tapped secondary are all coupled at k = 0.9, about 1:2.5 open-circuit. The transformer's primary is two halves of 3.25 nH about the supply tap, each coupled at k = 0.9 to the other and to the 3.25 nH secondary, so 12.35 nH end to end and about 2.1:1 open-circuit; loaded by 50 ohm it presents about 88 + j114 ohm between the drains at 2.45 GHz (computed from the netlist's windings and their Q), and its reactance tunes out the drawn output stage's drain capacitance.

Every figure is taken after trim. At each corner the code is chosen whose output quiescent current is nearest its typical value of 3.80 mA (code 4 at tt).

## Operation

After reset pa_ctrl holds the nominal trim code 4 and the nominal mode, with en, ready and lp low. A write over `trim_we` while en is low loads a new code, and a write over `mode_we` while en is low loads the mode bit. Neither is accepted on the clock edge that asserts en. A rise of `tx_on` asserts en at the next clock edge, and ready rises 36 cycles (1.125 us) later, at least twice the slowest bias settling time (0.561 us at ss_cold, from power-up, in the run below). A fall of `tx_on` clears ready at the next edge, and en falls 8 cycles later. RF must be removed before EN falls, so the radio ramps its drive down in those 8 cycles, and LP may change only while EN is low. A reset of pa_ctrl is the only exception to both rules, because it clears en and lp together. A `tx_on` held high through a reset needs a fresh rise before the PA is enabled again.

With EN low the gate feeds are pulled to VSS and every stage is off. If a small tone is left on while EN falls, the driver and output thin-oxide devices still stay below 1.30 V at every corner up to the next enable (`main.vmax_disable_lv_v` in the same run), and the disabled chip settles at 1.33 V or less (`main.vmax_off_lv_v`, 2 us after power-up), against their 1.98 V limit. The stress under a full-power drive while EN falls has not been simulated.

## Modes

<!-- modes: written by doc/results.py -->
Figures from the sign-off run of every configuration that .ci/run made on a fresh clone of commit 2e6a136, with the core extracted as in the table of electrical characteristics.

| Mode | LP | Output pair quiescent at tt (mA) | Quiescent supply at tt (mA) | Small-signal gain at tt (dB) | Output P1dB, least (dBm) | Supply at 0 dBm out, largest (mA) |
|---|---|---|---|---|---|---|
| nominal | low | 3.82 | 10.95 | 21.50 | 7.72 (ss_hot) | 12.93 (ff_cold) |
| low power | high | 2.59 | 4.39 | 13.20 | 9.17 (ss_hot) | 7.78 (ss_hot) |
<!-- end of modes -->

The gain is that of the main bench. LP switches off 13 of the 42 pfet mirror fingers that feed the replica and 125 of the 150 uA of the driver's bias leg, so the output pair runs at 68 % of its nominal current and the driver at a sixth of its own. The trim code is searched in the nominal mode and kept while LP is high, and the mode is written through pa_ctrl only while en is low. In the low-power mode the output gates sit 53 to 92 mV below the gm3 zero crossing, so the mode is meant for constant-envelope signals (GFSK, O-QPSK), where intermodulation does not matter. The chain then expands before it compresses, so the mode's 1 dB point lies at a higher output power than the nominal mode's, and the output-power step of the mode is its lower gain (`main_lp`). Near 0 dBm out the mode saves 36 to 47 % of the supply current, which still misses the project's goal of 7.0 mA at four of the five corners (see Limitations).

## Absolute maximum ratings

| Parameter | Rating | Conditions |
|---|---|---|
| available RF input power, any load within 3:1 VSWR at any phase | -10.5 dBm | both modes, fast devices at 1.98 V, -20 C and 85 C |
| available RF input power, 50 ohm load | -3 dBm | the same |
| supply VDD | 1.98 V | the operating range; no figure above it was simulated |
| temperature | -20 to 85 C | the operating range |

The RF ratings are the highest input power at which no nfet_01v8 sees over 1.98 V and no g5v0d10v5 over 5.5 V between any two terminals, from `make stress` with the whole core extracted at commit 833b66e (recorded in `doc/hand_runs.md`). The loads had a reflection of 0.5 at 0, 90, 180 and 270 degrees, right at the carrier only. The output cascodes pass 5.5 V first into 150 ohm in the nominal mode, 1.2 dB past the input P1dB at ff_cold (-11.73 dBm). Into 50 ohm the thin oxide of the output pair passes 1.98 V first. The ratings were not taken at the slow corners, where the supply is lower.

## Electrical characteristics

Each row is held at every corner of the table below, unless it names fewer, and `p1db_mismatch` and `trim_code_mismatch` over 16 fixed-seed mismatch samples at tt. The Source column says whether a figure comes from the model, from the schematic or from an extracted layout. The driver, the interstage match, the output stage, the trap and the bias block are drawn and simulated from their extracted layout (capacitance only), which the Source column calls the core extracted. The kit's centre-tapped inductor that loads the driver (`pa_tank`) has no layout cell in this kit and is simulated as the kit's model, and the routes between blocks keep their estimated wire loads. Rows `trim_code`, `trim_code_mismatch` and `gm3_offset` are the project's own. The imd3 and imd5 rows are stretch goals, which are reported and gate nothing.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 85 C | high |
| ss_cold | slow | 1.62 V | -20 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ss_hot_lowrc | slow | 1.62 V | 85 C | low |

<!-- results: written by doc/results.py -->
Worst value of each row over its corners and samples, from the sign-off run of every configuration that .ci/run made on a fresh clone of commit 2e6a136.

| Row | Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|---|
| main_tt | `main.gain_db` | at least 12 dB | 21.5 | tt | core extracted |
| main | `main.gain_db` | at least 12 dB | 17.34 | ss_hot | core extracted |
| bias_loop_pm | `bias_loop.pm_deg` | at least 45 deg | 76.34 | ff_cold | core extracted |
| cm_decay | `stab.cm_decay_db` | at least 20 dB | 128.4 | ff_cold | core extracted |
| gain | `gain.s21_db` | at least 12 dB | 17.59 | ss_hot | core extracted |
| p1db | `pcomp.op1db_dbm` | at least 6 dBm | 7.718 | ss_hot | core extracted |
| p1db_mismatch | `pcomp.op1db_dbm` | at least 6 dBm | 9.817 | tt sample 10 | core extracted |
| pae | `pcomp.pae_pct` | at least 15 % | 19.03 | ss_hot | core extracted |
| hd3_trap | `hd3.improvement_db` | at least 3 dB | 4.083 | tt | core extracted |
| k_dm | `stab.k_dm_min` | at least 1 | 6.596 | ff_cold | core extracted |
| delta_dm | `stab.delta_dm_max` | at most 1 | 0.8698 | ss_hot | core extracted |
| k_cm | `stab.k_cm_min` | at least 1 | 1.664 | ff_cold | core extracted |
| delta_cm | `stab.delta_cm_max` | at most 1 | 0.8546 | ss_hot | core extracted |
| vmax_lv | `pcomp.vmax_lv_v` | at most 1.98 V | 1.298 | ss_cold | core extracted |
| vmax_hv | `pcomp.vmax_hv_v` | at most 5.5 V | 3.092 | ff_cold | core extracted |
| iq | `iq.idd_ma` | at most 12 mA | 10.95 | tt | core extracted |
| imd3 | `model.imd3_dbc` | at most -30 dBc | -29.55 (missed, stretch) | ff_cold | model fitted on core extracted |
| imd5 | `model.imd5_dbc` | at most -42 dBc | -37.13 (missed, stretch) | ss_hot | model fitted on core extracted |
| model_p1db | `model.p1db_error_db` | at most 1 dB | 0.4169 | ss_hot_lowrc | model fitted on core extracted |
| logic_bench | `logic.failures` | at most 0 | 0 | no corner | RTL in Icarus |
| logic_reset | `logic.reset_unknowns` | at most 0 | 0 | no corner | RTL in Icarus |
| flow_setup | `flow.setup_slack_ns` | at least 0 ns | 15.61 | slow and fast libraries | routed pa_ctrl, OpenROAD on sky130hd |
| flow_hold | `flow.hold_slack_ns` | at least 0 ns | 0.0991 | slow and fast libraries | routed pa_ctrl, OpenROAD on sky130hd |
| flow_route | `flow.route_violations` | at most 0 | 0 | slow and fast libraries | routed pa_ctrl, OpenROAD on sky130hd |
| trim_code | `iq.trim_code` | at least 1, at most 6 | 5 | ff_cold | core extracted |
| trim_code_mismatch | `iq.trim_code` | at least 1, at most 6 | 5 | tt sample 1 | core extracted |
| gm3_offset | `gm3.offset_mv` | at least -25 mV, at most 25 mV | -15.69 | ff_cold | core extracted |
| p1db_margin | `pcomp.op1db_dbm` | at least 7.0 dBm | 7.718 | ss_hot | core extracted |
| lp_idd_0dbm | `pcomp_lp.idd_0dbm_ma` | at most 7.0 mA | 7.78 (missed, out of reach) | ss_hot | core extracted |
| lp_iq | `iq_lp.idd_ma` | at most 4.5 mA | 4.391 | tt | core extracted |
| lp_p1db | `pcomp_lp.op1db_dbm` | at least 0 dBm | 9.174 | ss_hot | core extracted |
| lp_k_dm | `stab_lp.k_dm_min` | at least 1 | 8.855 | ff_cold | core extracted |
| lp_delta_dm | `stab_lp.delta_dm_max` | at most 1 | 0.8703 | ss_hot | core extracted |
| lp_k_cm | `stab_lp.k_cm_min` | at least 1 | 3.032 | ss_hot | core extracted |
| lp_delta_cm | `stab_lp.delta_cm_max` | at most 1 | 0.8583 | ss_hot | core extracted |
| lp_cm_decay | `stab_lp.cm_decay_db` | at least 20 dB | 130.3 | ss_cold | core extracted |
| k_cm_downbond | `stab.k_cm_min` | at least 1 | 3.407 | ff_cold vss_bond=0.05n | core extracted |
| delta_cm_downbond | `stab.delta_cm_max` | at most 1 | 0.8545 | ss_hot vss_bond=0.05n | core extracted |
| lp_k_cm_downbond | `stab_lp.k_cm_min` | at least 1 | 5.177 | ss_cold vss_bond=0.05n | core extracted |
| lp_delta_cm_downbond | `stab_lp.delta_cm_max` | at most 1 | 0.8583 | ss_hot vss_bond=0.05n | core extracted |
| lp_bias_loop_pm | `bias_loop_lp.pm_deg` | at least 45 deg | 77.29 | ff_cold | core extracted |
| lp_vmax_lv | `pcomp_lp.vmax_lv_v` | at most 1.98 V | 1.723 | tt | core extracted |
| lp_vmax_hv | `pcomp_lp.vmax_hv_v` | at most 5.5 V | 4.568 | ff_cold | core extracted |
| main_lp | `main.step_db` | at least 3 dB | 6.937 | ff_cold | core extracted |

| Block | Drawn area (um2) |
|---|---|
| pa_driver | 5315 |
| pa_match | 4497 |
| pa_output | 4299 |
| pa_trap | 1090 |
| pa_bias | 7634 |
| core, every drawn block | 22835 |
<!-- end of results -->

### Figures at each corner

<!-- corners: written by doc/results.py -->
Value of each row at each corner, from the sign-off run of every configuration that .ci/run made on a fresh clone of commit 2e6a136.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|---|
| main_tt | at least 12 dB | 21.5 |  |  |  |  |
| main | at least 12 dB | 21.5 | 17.34 | 20.26 | 23.05 | 18.26 |
| bias_loop_pm | at least 45 deg | 76.63 | 83.67 | 83.75 | 76.34 | 80.34 |
| cm_decay | at least 20 dB | 137.1 | 136.7 | 142.5 | 128.4 | 132.1 |
| gain | at least 12 dB | 21.56 | 17.59 | 20.45 | 23.02 | 18.23 |
| p1db | at least 6 dBm | 9.965 | 7.718 | 8.713 | 9.752 | 7.742 |
| pae | at least 15 % | 23.93 | 19.03 | 22.98 | 21.71 | 20.4 |
| hd3_trap | at least 3 dB | 4.083 |  |  |  |  |
| k_dm | at least 1 | 11.05 | 18.34 | 16.67 | 6.596 | 8.9 |
| delta_dm | at most 1 | 0.857 | 0.8698 | 0.866 | 0.8395 | 0.8432 |
| k_cm | at least 1 | 2.868 | 2.681 | 2.715 | 1.664 | 3.264 |
| delta_cm | at most 1 | 0.8377 | 0.8546 | 0.8477 | 0.8163 | 0.8266 |
| vmax_lv | at most 1.98 V | 1.296 | 1.287 | 1.298 | 1.148 | 1.258 |
| vmax_hv | at most 5.5 V | 2.921 | 2.636 | 2.664 | 3.092 | 2.621 |
| iq | at most 12 mA | 10.95 |  |  |  |  |
| imd3 | at most -30 dBc | -29.98 | -33.12 | -31.39 | -29.55 | -35.39 |
| imd5 | at most -42 dBc | -43.49 | -37.13 | -38.01 | -44.17 | -39.13 |
| model_p1db | at most 1 dB | 0.2281 | 0.0577 | 0.0965 | 0.3921 | 0.4169 |
| trim_code | at least 1, at most 6 | 4 | 3 | 3 | 5 | 4 |
| gm3_offset | at least -25 mV, at most 25 mV | -9.988 | 5.59 | -0.2243 | -15.69 | 2.399 |
| p1db_margin | at least 7.0 dBm | 9.965 | 7.718 | 8.713 | 9.752 | 7.742 |
| lp_idd_0dbm | at most 7.0 mA | 7.037 | 7.78 | 7.174 | 6.79 | 6.938 |
| lp_iq | at most 4.5 mA | 4.391 |  |  |  |  |
| lp_p1db | at least 0 dBm | 12.18 | 9.174 | 10.43 | 13.62 | 9.719 |
| lp_k_dm | at least 1 | 17.08 | 30.22 | 26.37 | 8.855 | 14.64 |
| lp_delta_dm | at most 1 | 0.8577 | 0.8703 | 0.8665 | 0.8404 | 0.8438 |
| lp_k_cm | at least 1 | 3.248 | 3.032 | 3.042 | 3.49 | 3.756 |
| lp_delta_cm | at most 1 | 0.8427 | 0.8583 | 0.852 | 0.8227 | 0.8309 |
| lp_cm_decay | at least 20 dB | 132.5 | 131.2 | 130.3 | 138.6 | 139.6 |
| k_cm_downbond | at least 1 | 4.87 | 4.393 | 4.521 | 3.407 | 5.715 |
| delta_cm_downbond | at most 1 | 0.8376 | 0.8545 | 0.8477 | 0.8163 | 0.8266 |
| lp_k_cm_downbond | at least 1 | 5.619 | 5.178 | 5.177 | 6.167 | 6.804 |
| lp_delta_cm_downbond | at most 1 | 0.8427 | 0.8583 | 0.852 | 0.8227 | 0.8308 |
| lp_bias_loop_pm | at least 45 deg | 77.56 | 81.48 | 81.17 | 77.29 | 80.36 |
| lp_vmax_lv | at most 1.98 V | 1.723 | 1.575 | 1.629 | 1.69 | 1.56 |
| lp_vmax_hv | at most 5.5 V | 3.744 | 2.692 | 2.778 | 4.568 | 2.833 |
| main_lp | at least 3 dB | 8.308 | 10.01 | 10.19 | 6.937 | 8.382 |
<!-- end of corners -->

### Curves

The curves are drawn by `doc/curves.py` from the records of the same sign-off run as the tables (`make results`). Output power, gain and power-added efficiency against the available input power at tt and at ss_hot, the corner of least P1dB. The dots mark the output P1dB, and the thin lines the input P1dB. PAE counts the VDD pin, the transformer's centre tap and IREF times VDD.

![Output power, gain and PAE against input power](plots/power_sweep.png)

Rollett K and |delta| from 0.1 to 10 GHz in differential and common mode, at tt and at ff_cold, the corner of least common-mode K.

![K and delta against frequency](plots/stability.png)

Supply current (the VDD pin, the transformer's centre tap and IREF) against output power in both modes, at tt and at ss_hot, the corner of the largest low-power current at 0 dBm out. The vertical line marks 0 dBm.

![Supply current against output power in both modes](plots/supply_current.png)

## Behavioural model

The model is a memory polynomial of 7 orders and 4 taps (one carrier period a tap) on the complex envelopes of the source drive and the load voltage at the carrier, with complex coefficients, so it carries both AM-AM and AM-PM. At each corner the `model` bench runs two records of the whole chain on the same netlists as the other rows, a random envelope up to 40 MHz and the stepped sweep of pcomp. The model is fitted on the first, and the row `model_p1db` compares its output P1dB with the transistors' P1dB from the second, which the fit has not seen. Two-tone IMD3 and IMD5 at 2 MHz spacing at back-off (input power 5 dB below the input P1dB, total for two tones) are taken from the model, because a transistor record of that length is too long for CI. The model's memory spans 1.6 ns, so it holds no bias memory at envelope frequencies of a few MHz. With the core extracted the transistor two-tone reads IMD3 1.1 dB above the model at tt and 1.2 dB below it at ss_hot (`make twotone`, recorded in `doc/hand_runs.md`), so the model's IMD figures are estimates. The model and its fit are described in `doc/notes/model.md`.

## Control logic

pa_ctrl goes through the stock OpenROAD flow on sky130hd at 32 MHz (`benches/flow.sh`) and is timed after routing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5% derate. Its self-checking testbench compares it cycle by cycle with a reference model of its sequences, and a reset test in Icarus fails on any unknown output. The rows `flow_setup`, `flow_hold`, `flow_route`, `logic_bench` and `logic_reset` above hold their results. The flow's cell count and area are in `doc/notes/ctrl-flow.md`.

## Layout

The driver, interstage match, output stage, trap and bias block are drawn by klayout.db scripts in `layout/`, which share one drawing module (`layout/drawing.py`). Each is checked by DRC and LVS in its own sign-off configuration and extracted. Their areas are in the table of electrical characteristics. The kit's centre-tapped inductor has no layout cell in this kit, and the routes between blocks are not drawn, so no single layout of the whole core exists.

| pa_driver | pa_match | pa_output |
|---|---|---|
| ![pa_driver](plots/pa_driver.png) | ![pa_match](plots/pa_match.png) | ![pa_output](plots/pa_output.png) |

| pa_trap | pa_bias |
|---|---|
| ![pa_trap](plots/pa_trap.png) | ![pa_bias](plots/pa_bias.png) |

## Limitations

- The low-power mode misses the project's goal of 7.0 mA at 0 dBm out at three of the five corners, tt, ss_hot and ss_cold (table of electrical characteristics). The output pair alone draws about 5 mA there on the board's fixed load line, and the row is marked out of reach with three recorded attempts (`doc/notes/low-power-mode.md`).
- At the crossing of fast devices, 1.62 V and 85 C the trimmed output gates sit 30.9 mV below the gm3 zero crossing, outside the project's window of 25 mV (`doc/hand_runs.md`). The linearity trim is not built yet.
- The least P1dB is 7.72 dBm at ss_hot, 1.72 dB over the specification, with the whole core extracted and VSS bonded. The driver's current was doubled to reach it, which costs 3.1 mA of quiescent current at tt. The interstage's tuning capacitors trade P1dB at ss_hot against the low-power stress at fast devices, 1.98 V and 85 C, which reads 1.93 V there against 1.98 V (Runs made outside CI, "Low-power stress on a moved grid"). The output stack is now the larger share of the compression at the slow corners, and wider output cascodes would cost the low-power mode its stress row (`doc/notes/margin.md`).
- The common-mode K holds above 1 only with VSS down-bonded to the grounded die pad through 0.05 to 0.1 nH in all, as the pin table asks. Its least is 1.66 at ff_cold with 0.1 nH and 3.41 with 0.05 nH, and 3.03 and 5.18 in the low-power mode (the run of the tables above). Longer VSS bonds and the crossings have not been run on this design; on the design before the VSS bond was mended, two 1 mm wires (0.5 nH) read K_cm -6.94 at tt (note "Common mode unstable with VSS bonded").
- The trap's HD3 benefit at back-off at tt is 4.08 dB with the whole core extracted and VSS bonded. Cascode gate decoupling to VSS takes it below the specification's 3 dB, because it returns the output stack's second harmonic through the VSS bond (note "Common mode unstable with VSS bonded"). The hd3 bench runs at tt only, as the specification asks.
- The cascode gate resistance is not extracted (capacitance only) and is estimated to cost about 0.2 dB of P1dB at ss_hot (design review, G4).
- The two-tone figures come from the model. On the present design the trap makes the transistors' two-tone IMD3 at back-off worse at tt and better at ss_hot: 8.6 dB worse at tt and 0.7 dB better at ss_hot in `make twotone` at commit 3be2906, whole core extracted with VSS bonded (Runs made outside CI, "Two-tone with and without the trap"). The trap meets the specification's HD3 row at tt, but it does not lower two-tone IMD3 there.
- The routes between blocks and the inductor's leads are not drawn and are simulated as estimated wire loads, and the inductor as the kit's model.
- Magic counts the met4 top plate of every MIM over its met3 bottom plate as wiring, about 4 to 5 % on each capacitor, although the capm between them is on the top plate's net. The interstage's tuning capacitors are sized on that extraction (`doc/notes/layout-pa_match.md`).
- The noise of the amplifier is not characterised. ngspice has no periodic noise analysis.
