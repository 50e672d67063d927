# Runs made outside CI

These runs are made by hand on a copy of the tree with one change, through `signoff sim ... --samples 0` on the schematic. They are not part of CI and are repeated when the design they cover changes.

## Trap wire coupling

The board couples the CSN and TRAP bond wires with k = 0.2, and the trap capacitor is tuned with that coupling in place. The hd3 bench was run at tt with the coupling set to 0 and to 0.4 in `board/board.sp`, on the schematic at commit c5b746b. The k = 0.2 row is from the run of every bench at the five corners on the same commit.

| Coupling k | improvement_db | hd3_trap_dbc | hd3_notrap_dbc | cm2_csn_mv |
|---|---|---|---|---|
| 0 | 4.48 | -32.07 | -27.60 | 4.88 |
| 0.2 (as in CI) | 5.26 | -32.86 | -27.60 | 4.00 |
| 0.4 | 5.97 | -33.53 | -27.56 | 32.13 |

The improvement stays above the specification's 3 dB in both cases. At k = 0.4 the trap null moves up and the 2f0 voltage at CSN grows eightfold, yet HD3 with the trap improves by 0.7 dB. Much of the third harmonic therefore comes from the output devices' own nonlinearity rather than from 2f0 mixing at CSN, and the phase of the remaining 2f0 decides whether its mixing adds to it or cancels part of it.

## Crossings

The benches of the blocks (iq and bias_loop for pa_bias, gain and pcomp for the signal path, stab, and main for the whole chain with pa_ctrl) were run once at four crossings that CI does not run, on a copy of the tree whose limits file had these corners added. They were last run on the schematic at commit c5b746b, after the driver cascodes were widened (see the note on compression with slow devices and low passives). The fifth crossing, slow devices with low passives, missed P1dB and PAE on the earlier driver and is now the CI corner ss_hot_lowrc. Its column is from the run of every bench at the five corners on the same commit. Every row that these benches feed was met.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| x_ff_hot_lowv | ff | 1.62 V | 85 C | low |
| x_ff_cold_highrc | ff | 1.98 V | -20 C | high |
| x_ss_hot_highv | ss | 1.98 V | 85 C | high |
| ss_hot_lowrc (CI) | ss | 1.62 V | 85 C | low |

| Figure | x_ss_cold_lowrc | x_ff_hot_lowv | x_ff_cold_highrc | x_ss_hot_highv | ss_hot_lowrc |
|---|---|---|---|---|---|
| iq.trim_code | 3 | 4 | 4 | 5 | 4 |
| iq.idd_ma | 8.04 | 8.08 | 8.60 | 8.77 | 8.23 |
| iq.trim_residual_pct | 1.1 | -1.4 | -0.1 | -2.2 | -1.4 |
| bias_loop.pm_deg | 78.9 | 77.3 | 73.5 | 76.2 | 79.1 |
| gain.s21_db | 20.49 | 19.13 | 23.72 | 19.62 | 17.82 |
| pcomp.op1db_dbm | 8.00 | 8.16 | 9.60 | 9.66 | 7.19 |
| pcomp.pae_pct | 26.5 | 25.3 | 26.3 | 25.1 | 22.1 |
| pcomp.vmax_lv_v | 1.23 | 1.19 | 1.17 | 1.35 | 1.21 |
| pcomp.vmax_hv_v | 2.63 | 2.54 | 3.11 | 3.08 | 2.57 |
| pcomp.driver_vds_min_v | 0.345 | 0.445 | 0.749 | 0.626 | 0.365 |
| stab.k_dm_min | 12.7 | 12.1 | 6.41 | 13.0 | 17.6 |
| stab.delta_dm_max | 0.838 | 0.844 | 0.867 | 0.870 | 0.843 |
| stab.k_cm_min | 4.35 | 4.47 | 1.55 | 4.68 | 6.79 |
| stab.delta_cm_max | 0.832 | 0.837 | 0.861 | 0.867 | 0.839 |
| main.gain_db | 20.23 | 19.29 | 23.51 | 19.54 | 18.03 |
| main.settle_us | 0.327 | 0.276 | 0.437 | 0.405 | 0.268 |

The lowest P1dB is 7.19 dBm at ss_hot_lowrc, and the lowest K_cm is 1.55 at ff, -20 C and 1.98 V with high passives, where the driver's gain is highest. The slowest settling (0.437 us) stays below the 0.530 us at ss_cold, extracted, that sets SETTLE. The main bench writes the nominal code 4 at every crossing, so its gain at x_ss_cold_lowrc and x_ss_hot_highv is taken one code away from the searched one. hd3 was not run at the crossings, because its row is held at tt only. These runs are on the schematic, and the drawn core was not run at the crossings.

## Trim neighbours at ss_hot

Output P1dB at ss_hot depends on the output bias, so pcomp was run at ss_hot with the code forced to the neighbours of the one the search picks (4). It gave 6.51 dBm at code 3, 6.77 dBm at code 4 and 7.03 dBm at code 5. These runs are on the schematic before the core was drawn. With the core extracted the search picks code 3 at ss_hot, and the neighbours have not been run.

## Run times with the core extracted

Each bench was run alone with `signoff sim ... --samples 0 -j 1` on an otherwise idle 8-core machine, with pa_bias, pa_output and pa_trap extracted.

| Bench | Corner | Commit | Wall time |
|---|---|---|---|
| pcomp | ss_hot | 01ebbb6 | 3 min 2 s |
| main | tt | bcaedc7 | 13 min 41 s |

The whole .ci/run of commit 01ebbb6 on a fresh clone took 26 min 37 s, of which 24 min went to the sign-off of the whole chain, where the five main runs set the length. The whole .ci/run of commit e2487dc, with the model, logic and flow benches, the trim search in main and two more planted faults, took 40 min 32 s (240 min of CPU time). Of that, the rows of the whole chain took 28 min, with each main run taking 13 to 16.5 min on the loaded machine and each model run about 6.5 min, and the planted faults 11 min.

## Two-tone IMD at tt

`make twotone` runs the pcomp sweep and the model's multitone record at tt on the schematic from plain decks on the kit's tt library, fits the model, and drives the transistors with two tones at 2.449 and 2.451 GHz, 5 dB below the sweep's input P1dB in total (-14.54 dBm). The transistors' IMD is taken over 1 us after 0.5 us of settling, and the model's is taken at the same level from its own fit (see the note on the behavioural model). Each run used one ngspice thread, beside one signoff run of the model bench.

| Commit | Model fit | IMD3 transistors (dBc) | IMD3 model (dBc) | IMD5 transistors (dBc) | IMD5 model (dBc) | Wall time |
|---|---|---|---|---|---|---|
| 3eb2e3b | whole sweep, record peak 1.5 dBm | -27.21 | -29.26 | -34.95 | -37.35 | 2 min 22 s |
| 4b8d096 | up to -4.5 dBm | -27.21 | -27.92 | -34.95 | -36.41 | 1 min 30 s |
| 49f1a5d with the held-out fit | multitone record alone, K = 7, M = 4 | -27.21 | -29.07 | -34.95 | -37.09 | 1 min 38 s |

The third run is the bench as it stands, fitted on the multitone record alone so that the sweep is held out for the P1dB check. Its model reads IMD3 1.9 dB and IMD5 2.1 dB below the transistors, against 0.7 dB and 1.5 dB for the fit that included the sweep. The first run is the fit that was given up. Its two-tone transient took 1 min 37 s, and the sweep and multitone record 23 s and 17 s, so the run was not shortened. In both runs the transistors' IMD3 was -28.16 dBc on the lower side and -27.21 dBc on the upper.

Two copies of the two-tone deck of the first run were run by hand with the same drive. With a maximum step of 5.1 ps in place of 10.2 ps, the transistors gave -27.03 and -34.85 dBc. With the tones at 2.4255 and 2.4745 GHz (49 MHz spacing) and a window of 1.0204 us (25 periods of 24.5 MHz), they gave -26.56 and -34.54 dBc, against -27.99 and -36.84 dBc from the model of the first run and -26.75 and -35.12 dBc from that of the second.
