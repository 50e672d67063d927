# Runs made outside CI

These runs are not part of CI and are repeated when the design they cover changes. Most are made by hand on a copy of the tree with one change, through `signoff sim ... --samples 0` on the schematic. `make stress` and `make twotone` run command benches of `benches/hand.toml` instead, which includes the sign-off configuration and adds the corner x_ff_hot, so they run on the extracted core as CI does.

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

## Load-mismatch stress

`make stress` runs the command bench `stress` (`benches/stress.py` on the deck `benches/stress.sp`) at the two fast corners, ff_cold and x_ff_hot, with the core extracted. Each corner takes ten stepped transients like that of pcomp, one for each of five loads in each mode. The low-power runs set `lp_mode=1`, so LP is raised after the trim search. The drive has pcomp's levels carried on to +10.5 dBm available (24 levels from -24 dBm in 1.5 dB steps), well past P1dB at every load.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x_ff_hot | ff | 1.98 V | 85 C | low |

| Load | Reflection against 50 ohm | Impedance at 2.45 GHz | Elements |
|---|---|---|---|
| matched | 0 | 50 ohm | 50 ohm |
| mismatch0 | 0.5 at 0 deg | 150 ohm | 150 ohm |
| mismatch90 | 0.5 at 90 deg | 30 + j40 ohm | 30 ohm and 2.598 nH |
| mismatch180 | 0.5 at 180 deg | 16.7 ohm | 16.7 ohm |
| mismatch270 | 0.5 at 270 deg | 30 - j40 ohm | 30 ohm and 1.624 pF |

The loads are bench resistors with a series inductor or capacitor, so the reactive loads have the planned impedance at the fundamental only, and the harmonics see whatever that network gives them. The element that a load does not need stays in the deck as a short (0 H, or 1 uF), because ngspice loses the kit's parameters when a deck holds `.if`. The output power is that of the load resistor.

For each mode and load the bench prints the per-level table of pcomp, whose `vmax_lv_v` and `vmax_hv_v` are the largest voltage between any two terminals of any nfet_01v8 and any g5v0d10v5 over the level. The safe level is the highest input level up to which every level keeps `vmax_lv_v` at most 1.98 V and `vmax_hv_v` at most 5.5 V, and the bench names the figure that the next level breaks. A sweep whose top level still holds gives its top level as a lower bound and says so. A sweep whose lowest level already breaks a limit is an error.

| Figure | Meaning |
|---|---|
| `safe_pin_dbm_MODE_LOAD` | safe level of one mode (`nominal`, `low_power`) and load, dBm available |
| `safe_pin_dbm` | the least of the ten, whose run is named after the figures |
| `trim_code` | code of the trim searches, which must agree over every run of a corner |

### Results on the schematic

These figures are from one run on the schematic at ff_cold, at commit 7c35e67, which took 3 min 42 s on one core:

    signoff sim benches/hand.toml stress --corner ff_cold --schematic --samples 0 --out build/try_stress

x_ff_hot and the extracted core have not been run. The searches picked code 4.

| Mode | Load | Safe level (dBm) | Output power there (dBm) | Broken at the next level by | vmax_lv_v at the next level | vmax_hv_v at the next level |
|---|---|---|---|---|---|---|
| nominal | matched | -1.5 | 13.37 | vmax_lv_v | 2.084 | 4.834 |
| nominal | mismatch0 | -6.0 | 10.41 | vmax_hv_v | 1.611 | 5.655 |
| nominal | mismatch90 | -1.5 | 9.98 | vmax_lv_v | 2.096 | 5.351 |
| nominal | mismatch180 | -1.5 | 12.42 | vmax_lv_v | 2.142 | 3.767 |
| nominal | mismatch270 | -1.5 | 14.24 | vmax_lv_v and vmax_hv_v | 2.081 | 5.513 |
| low_power | matched | 0.0 | 13.07 | vmax_lv_v | 2.065 | 4.625 |
| low_power | mismatch0 | -3.0 | 10.41 | vmax_hv_v | 1.688 | 5.624 |
| low_power | mismatch90 | 0.0 | 9.67 | vmax_lv_v | 2.088 | 5.142 |
| low_power | mismatch180 | 0.0 | 12.04 | vmax_lv_v | 2.132 | 3.609 |
| low_power | mismatch270 | 0.0 | 13.97 | vmax_lv_v | 2.069 | 5.375 |

The least safe level is -6 dBm available, in the nominal mode into 150 ohm. Into 50 ohm the nominal mode holds up to -1.5 dBm, 8.8 dB above the input P1dB of the same sweep (-10.30 dBm). The low-power mode, which expands before it compresses, holds up to 0 dBm into 50 ohm, only 0.7 dB above its own input P1dB (-0.74 dBm). The records of three runs (nominal into 50 and 150 ohm, low power into 16.7 ohm) were read device by device, and at the first level that breaks a limit the worst devices were the output pair (nfet_01v8) and the output cascodes (g5v0d10v5).

## Two-tone with and without the trap

`make twotone CORNER=tt` runs the command bench `twotone` (`benches/twotone.py`) at one corner, tt unless `CORNER` names another, with the core extracted. It runs the pcomp sweep and the multitone record and fits the model exactly as the model bench does. The transistor two-tone of `benches/twotone.sp` (2.449 and 2.451 GHz, 5 dB below the sweep's input P1dB in total) then runs on the whole chain and on `build/notrap/elbalun_pa.sp`, the same top level without the trap instance, at the same drive. The measurement is described in the note on the behavioural model. Each two-tone run may take 5400 s in ngspice, and the bench 230 minutes.

| Figure | Meaning |
|---|---|
| `imd3_trap_dbc`, `imd5_trap_dbc` | transistor IMD3 and IMD5 with the trap, the worse side |
| `imd3_notrap_dbc`, `imd5_notrap_dbc` | the same without the trap |
| `imd3_benefit_db`, `imd5_benefit_db` | IMD without the trap minus IMD with it, positive where the trap helps |
| `imd3_model_dbc`, `imd5_model_dbc` | the model's IMD at the same level |

The bench also prints the model bench's figures of the fit, its P1dB comparison, the back-off level and the trim code.

### Results on the schematic

These figures are from one run on the schematic at tt, at commit 7c35e67, which took 3 min 26 s on one core:

    signoff sim benches/hand.toml twotone --corner tt --schematic --samples 0 --out build/try_twotone

The extracted core has not been run. The back-off level was -14.50 dBm and every search picked code 4.

| Order | With the trap (dBc) | Without the trap (dBc) | Benefit (dB) | Model (dBc) |
|---|---|---|---|---|
| IMD3 | -27.19 | -32.87 | -5.68 | -29.04 |
| IMD5 | -34.95 | -35.07 | -0.13 | -37.04 |

At 2 MHz spacing the trap raises IMD3 by 5.7 dB. The records of the same run give it on both sides (-28.14 against -34.68 dBc below the tones, -27.19 against -32.87 dBc above them). The hd3 bench on the same commit and netlist gives the opposite sign, with HD3 6.0 dB lower with the trap (-31.90 against -25.90 dBc, `signoff sim signoff/elbalun_pa.toml hd3 --corner tt --schematic --samples 0`). Without the trap each output tone is 0.8 dB lower (1.95 against 2.74 dBm), which can account for no more than 1.6 dB of the IMD3 difference. Unlike a single tone, two tones also mix products at the 2 MHz difference frequency, which the trap does not short, and whether these explain the result has not been examined.

### Earlier runs from plain decks

Before commit 7c35e67, `make twotone` ran the pcomp sweep and the model's multitone record at tt on the schematic from plain decks on the kit's tt library, fitted the model, and drove the chain with the trap in place with two tones at 2.449 and 2.451 GHz, 5 dB below the sweep's input P1dB in total (-14.54 dBm). The transistors' IMD was taken over 1 us after 0.5 us of settling, and the model's at the same level from its own fit. Each run used one ngspice thread, beside one signoff run of the model bench.

| Commit | Model fit | IMD3 transistors (dBc) | IMD3 model (dBc) | IMD5 transistors (dBc) | IMD5 model (dBc) | Wall time |
|---|---|---|---|---|---|---|
| 3eb2e3b | whole sweep, record peak 1.5 dBm | -27.21 | -29.26 | -34.95 | -37.35 | 2 min 22 s |
| 4b8d096 | up to -4.5 dBm | -27.21 | -27.92 | -34.95 | -36.41 | 1 min 30 s |
| 49f1a5d with the held-out fit | multitone record alone, K = 7, M = 4 | -27.21 | -29.07 | -34.95 | -37.09 | 1 min 38 s |

The third run is the fit that the model bench still uses, on the multitone record alone so that the sweep is held out for the P1dB check. Its model reads IMD3 1.9 dB and IMD5 2.1 dB below the transistors, against 0.7 dB and 1.5 dB for the fit that included the sweep. The first run is the fit that was given up. Its two-tone transient took 1 min 37 s, and the sweep and multitone record 23 s and 17 s, so the run was not shortened. In both runs the transistors' IMD3 was -28.16 dBc on the lower side and -27.21 dBc on the upper.

Two copies of the two-tone deck of the first run were run by hand with the same drive. With a maximum step of 5.1 ps in place of 10.2 ps, the transistors gave -27.03 and -34.85 dBc. With the tones at 2.4255 and 2.4745 GHz (49 MHz spacing) and a window of 1.0204 us (25 periods of 24.5 MHz), they gave -26.56 and -34.54 dBc, against -27.99 and -36.84 dBc from the model of the first run and -26.75 and -35.12 dBc from that of the second.
