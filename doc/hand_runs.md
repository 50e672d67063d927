# Runs made outside CI

These runs are not part of CI and are repeated when the design they cover changes. The older ones were made by hand on a copy of the tree with one change, through `signoff sim ... --samples 0` on the schematic. The crossings, `make stress` and `make twotone` run benches of `benches/hand.toml` instead, which includes the sign-off configuration and adds the crossings and the corner x_ff_hot, so they run on the extracted core as CI does.

## Trap wire coupling

The board couples the CSN and TRAP bond wires with k = 0.2, and the trap capacitor is tuned with that coupling in place. The hd3 bench was run at tt with the coupling set to 0 and to 0.4 in `board/board.sp`, on the schematic at commit c5b746b. The k = 0.2 row is from the run of every bench at the five corners on the same commit.

| Coupling k | improvement_db | hd3_trap_dbc | hd3_notrap_dbc | cm2_csn_mv |
|---|---|---|---|---|
| 0 | 4.48 | -32.07 | -27.60 | 4.88 |
| 0.2 (as in CI) | 5.26 | -32.86 | -27.60 | 4.00 |
| 0.4 | 5.97 | -33.53 | -27.56 | 32.13 |

The improvement stays above the specification's 3 dB in both cases. At k = 0.4 the trap null moves up and the 2f0 voltage at CSN grows eightfold, yet HD3 with the trap improves by 0.7 dB. Much of the third harmonic therefore comes from the output devices' own nonlinearity rather than from 2f0 mixing at CSN, and the phase of the remaining 2f0 decides whether its mixing adds to it or cancels part of it.

## Crossings

The benches of every block were run once with the whole core extracted (pa_driver, pa_match, pa_output, pa_trap and pa_bias from their layout, pa_tank the kit's inductor model) at the four crossings of the specification's ranges that CI does not run, in both modes. The crossings are corners of `benches/hand.toml`, and the runs were

    signoff sim benches/hand.toml main pcomp pcomp_lp stab stab_lp iq iq_lp bias_loop bias_loop_lp gain gm3 gm3_lp --corner x_ss_cold_lowrc,x_ff_hot_lowv,x_ff_cold_highrc,x_ss_hot_highv --samples 0 -j 5

at commit 833b66e, beside `make stress` and the low-power runs below. The fifth crossing of slow devices and low passives is the CI corner ss_hot_lowrc. The earlier runs of commit 0db0d70, with the driver and interstage on their schematics, met the same rows.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| x_ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| x_ff_hot_lowv | ff | 1.62 V | 85 C | low |
| x_ff_cold_highrc | ff | 1.98 V | -20 C | high |
| x_ss_hot_highv | ss | 1.98 V | 85 C | high |

| Figure | x_ss_cold_lowrc | x_ff_hot_lowv | x_ff_cold_highrc | x_ss_hot_highv |
|---|---|---|---|---|
| iq.trim_code | 3 | 4 | 4 | 5 |
| iq.idd_ma | 10.01 | 10.68 | 11.56 | 11.39 |
| iq_lp.idd_ma | 4.091 | 4.357 | 4.625 | 4.466 |
| iq_lp.iq_out_ma | 2.569 | 2.574 | 2.624 | 2.531 |
| bias_loop.pm_deg | 79.85 | 79.06 | 74.79 | 76.78 |
| bias_loop_lp.pm_deg | 79.47 | 79.77 | 75.64 | 78.03 |
| gain.s21_db | 21 | 19.83 | 23.07 | 18.37 |
| pcomp.op1db_dbm | 8.289 | 9.023 | 10.58 | 10.6 |
| pcomp.ip1db_dbm | -11.4 | -9.789 | -11.17 | -6.555 |
| pcomp.pae_pct | 23.17 | 23.44 | 22.7 | 22.17 |
| pcomp.vmax_lv_v | 1.271 | 1.249 | 1.268 | 1.465 |
| pcomp.vmax_hv_v | 2.625 | 2.705 | 3.192 | 3.191 |
| pcomp.idd_0dbm_ma | 11.63 | 12.49 | 13.37 | 13.52 |
| pcomp.read_past_p1db_db | 0.4044 | 0.289 | 0.1732 | 0.05509 |
| pcomp_lp.op1db_dbm | 10.47 | 11.24 | 13.69 | 12.51 |
| pcomp_lp.ip1db_dbm | -1.04 | 1.137 | -0.1595 | 4.353 |
| pcomp_lp.idd_0dbm_ma | 6.714 | 7.242 | 7.574 | 7.993 |
| pcomp_lp.vmax_lv_v | 1.575 | 1.688 | 1.731 | 1.854 |
| pcomp_lp.vmax_hv_v | 2.955 | 3.452 | 4.248 | 3.789 |
| pcomp_lp.read_past_p1db_db | 0.03996 | 0.3635 | 0.1595 | 0.1468 |
| stab.k_dm_min | 7.793 | 8.332 | 12.9 | 17.17 |
| stab.delta_dm_max | 0.8382 | 0.8438 | 0.8667 | 0.8702 |
| stab.k_cm_min | 2.589 | 2.861 | 3.725 | 7.45 |
| stab.delta_cm_max | 0.833 | 0.8381 | 0.8618 | 0.8671 |
| stab.cm_decay_db | 141.7 | 133 | 124 | 124.7 |
| stab_lp.k_dm_min | 11.4 | 14.33 | 18.5 | 27.53 |
| stab_lp.delta_dm_max | 0.8388 | 0.8448 | 0.8676 | 0.8707 |
| stab_lp.k_cm_min | 10.87 | 10.54 | 10.82 | 19.14 |
| stab_lp.delta_cm_max | 0.8349 | 0.8406 | 0.8639 | 0.8685 |
| stab_lp.cm_decay_db | 126.8 | 127 | 121 | 122.5 |
| main.gain_db | 20.95 | 19.84 | 22.8 | 17.99 |
| main.gain_lp_db | 12.66 | 11.13 | 14.54 | 8.643 |
| main.step_db | 8.293 | 8.708 | 8.26 | 9.346 |
| main.settle_us | 0.379 | 0.3048 | 0.4807 | 0.4435 |
| main.vmax_disable_lv_v | 1.043 | 1.183 | 1.289 | 1.39 |
| gm3.offset_mv | 0.4098 | -30.86 | -13.36 | -7.181 |
| gm3_lp.offset_mv | -28.83 | -64.2 | -39.87 | -41.08 |

Every row of the specification and every nominal-mode row of the project is met at the crossings but one. The trimmed output gates sit 30.9 mV below the gm3 zero crossing at x_ff_hot_lowv, outside the project's 25 mV of `gm3_offset`. The trim holds the output current at its typical value, while the current at the zero crossing rises with fast devices and heat, so the offset follows the process. It is listed in `signoff/pending` until the linearity trim, a second rule for the same code, is built. Every P1dB lies inside the fine steps of its sweep (`read_past_p1db_db` at most 0.5 dB), and `p1db_margin` holds with 1.29 dB or more.

In the low-power mode every stress row holds at the crossings, the largest being 1.854 V at x_ss_hot_highv. The supply current at 0 dBm out misses 7.0 mA at x_ff_hot_lowv, x_ff_cold_highrc and x_ss_hot_highv and meets it at x_ss_cold_lowrc, as at the CI corners (note Low-power mode). `lp_iq` is a row at tt only, and the mode's quiescent current reads 4.09 to 4.63 mA at the crossings. The low-power gate bias sits 29 to 64 mV below the gm3 zero crossing at the crossings.

hd3 and model were not run at the crossings.

## Low-power stress on a moved grid

`signoff sim benches/hand.toml pcomp_lp_half pcomp_lp gm3_lp --corner ff_cold --samples 0` at commit 833b66e runs the low-power sweep on the sign-off grid and with every level 0.25 dB higher, so that its fine steps fall halfway between. The stress at the first level at or past the mode's P1dB reads 1.628 V on the sign-off grid (input P1dB -1.918 dBm, read 0.42 dB past it) and 1.601 V on the moved grid (-1.939 dBm, read 0.19 dB past it). The two readings agree within 0.03 V, and both hold 1.98 V. The mode's gate bias sits 39.3 mV below the gm3 zero crossing at ff_cold in the same run.

`signoff sim benches/hand.toml pcomp_lp pcomp_lp_half --corner x_ff_hot --samples 0` at the same commit reads 1.900 V on the sign-off grid (input P1dB +1.84 dBm, read 0.16 dB past it) and 1.929 V on the moved grid (read 0.42 dB past it) at the hand corner x_ff_hot (fast, 1.98 V, 85 C, low passives). That corner depends on the interstage's tuning, which is why the tuning capacitors are 21.25 um and not smaller (note pa_match layout). With the driver and interstage on their schematics it read 1.948 V (commit 0db0d70). The same two runs on the design without VCAS decoupling, with VSS bonded and 40-cycle levels (the change that mended the common mode with VSS bonded), read 1.929 V on the sign-off grid (input P1dB +1.63 dBm, read 0.37 dB past it) and 1.902 V on the moved grid (read 0.14 dB past it).

## Trim neighbours at ss_hot

Output P1dB at ss_hot depends on the output bias, so pcomp was run at ss_hot with the code forced to the neighbours of the one the search picks (4). It gave 6.51 dBm at code 3, 6.77 dBm at code 4 and 7.03 dBm at code 5. These runs are on the schematic before the core was drawn. With the core extracted the search picks code 3 at ss_hot, and the neighbours have not been run.

## Run times with the core extracted

Each bench was run alone with `signoff sim ... --samples 0 -j 1` on an otherwise idle 8-core machine, with pa_bias, pa_output and pa_trap extracted.

| Bench | Corner | Commit | Wall time |
|---|---|---|---|
| pcomp | ss_hot | 01ebbb6 | 3 min 2 s |
| main | tt | bcaedc7 | 13 min 41 s |

The whole .ci/run of commit c3b2f3e, with the whole core drawn and extracted, took 18 min 2 s on a fresh clone alone on the machine, of which the rows of the whole chain took 17 min 8 s and its planted faults 23 s. The whole .ci/run of commit 01ebbb6 on a fresh clone took 26 min 37 s, of which 24 min went to the sign-off of the whole chain, where the five main runs set the length. The whole .ci/run of commit e2487dc, with the model, logic and flow benches, the trim search in main and two more planted faults, took 40 min 32 s (240 min of CPU time). The whole .ci/run of commit f5c88d8, with the low-power mode's benches and rows, took 45 min 32 s on a fresh clone on an idle machine, of which the rows of the whole chain took 34 min 53 s and the planted faults 9 min 27 s. In the first run of the mode (commit 8c9c8f3, 43 min) the main runs took 12 to 15 min a corner, the 21 pcomp runs 88 min of CPU time, the five model runs 29 min and the five pcomp_lp runs 21 min. Of that, the rows of the whole chain took 28 min, with each main run taking 13 to 16.5 min on the loaded machine and each model run about 6.5 min, and the planted faults 11 min.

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

### Results with the whole core drawn

These are from `make stress` at commit 833b66e, with pa_driver, pa_match, pa_output, pa_trap and pa_bias from their layout and pa_tank the kit's inductor model. It ran on two cores beside the crossing and low-power runs above for its first 15 minutes, and took 28 min 25 s. The searches picked code 4 at ff_cold and code 5 at x_ff_hot.

| Mode | Load | ff_cold | x_ff_hot |
|---|---|---|---|
| nominal | 50 ohm | -3.0 (lv) | -1.5 (lv) |
| nominal | 150 ohm | -10.5 (hv) | -7.5 (hv) |
| nominal | 30 + j40 ohm | -4.5 (hv) | -1.5 (lv) |
| nominal | 16.7 ohm | -3.0 (lv) | -3.0 (lv) |
| nominal | 30 - j40 ohm | -3.0 (lv) | -3.0 (lv) |
| low power | 50 ohm | 1.5 (lv) | 1.5 (lv) |
| low power | 150 ohm | -4.5 (hv) | -3.0 (hv) |
| low power | 30 + j40 ohm | 0.0 (lv and hv) | 1.5 (lv) |
| low power | 16.7 ohm | 0.0 (lv) | 1.5 (lv) |
| low power | 30 - j40 ohm | 0.0 (lv) | 1.5 (lv) |

The least safe level fell from -9.0 to -10.5 dBm available, in the nominal mode into 150 ohm at ff_cold, where the output cascodes pass 5.5 V. The drawn interstage, tuned for the slow corners, has more gain at ff_cold, so the output stage is driven harder at the same input power. Into 30 - j40 ohm at x_ff_hot the safe level fell from -1.5 to -3.0 dBm. Every other cell is as before. The datasheet's absolute maximum ratings are taken from this table.

### Results after the margin change, before the driver and interstage were drawn

These are from `make stress` at commit 0db0d70, with the driver leg at twice its former current and the low-power split of 29 to 13 replica fingers, pa_bias, pa_output and pa_trap from their layout and the driver and interstage from their schematics. It ran on two cores, beside the crossing runs for its first 15 minutes, and took about 39 minutes. The searches picked code 4 at ff_cold and code 5 at x_ff_hot.

| Mode | Load | ff_cold | x_ff_hot |
|---|---|---|---|
| nominal | 50 ohm | -3.0 (lv) | -1.5 (lv) |
| nominal | 150 ohm | -9.0 (hv) | -7.5 (hv) |
| nominal | 30 + j40 ohm | -4.5 (hv) | -1.5 (lv) |
| nominal | 16.7 ohm | -3.0 (lv) | -3.0 (lv) |
| nominal | 30 - j40 ohm | -3.0 (lv) | -1.5 (lv) |
| low power | 50 ohm | 1.5 (lv) | 1.5 (lv) |
| low power | 150 ohm | -4.5 (hv) | -3.0 (hv) |
| low power | 30 + j40 ohm | 0.0 (lv and hv) | 1.5 (lv) |
| low power | 16.7 ohm | 0.0 (lv) | 1.5 (lv) |
| low power | 30 - j40 ohm | 0.0 (lv) | 1.5 (lv) |

The least safe level is still -9.0 dBm available, in the nominal mode into 150 ohm at ff_cold, where the output cascodes pass 5.5 V, 2.5 dB above the input P1dB of pcomp there (-11.54 dBm at the same commit). The stronger driver lowers the nominal mode's safe level into 50 ohm at ff_cold from -1.5 to -3.0 dBm and into 150 ohm at x_ff_hot from -6.0 to -7.5 dBm. The low-power mode, with more of the replica on, holds 1.5 dB more into 50 ohm at ff_cold and 1.5 dB less into 150 ohm. The datasheet's absolute maximum ratings are taken from this table.

### Results with the core extracted, before the margin change

These are from `make stress` at commit 6aed071, with pa_bias, pa_output and pa_trap from their layout and the driver and interstage from their schematics, run on two cores beside the crossing and two-tone runs (74 min 19 s). The searches picked code 4 at ff_cold and code 5 at x_ff_hot. Each cell is the highest available input power (dBm) up to which every level keeps both stress limits, and the figure that the next level breaks.

| Mode | Load | ff_cold | x_ff_hot |
|---|---|---|---|
| nominal | 50 ohm | -1.5 (lv) | 0.0 (lv) |
| nominal | 150 ohm | -9.0 (hv) | -6.0 (hv) |
| nominal | 30 + j40 ohm | -3.0 (hv) | 0.0 (lv) |
| nominal | 16.7 ohm | -1.5 (lv) | -1.5 (lv) |
| nominal | 30 - j40 ohm | -1.5 (lv) | 0.0 (lv) |
| low power | 50 ohm | 0.0 (lv) | 1.5 (lv) |
| low power | 150 ohm | -6.0 (hv) | -3.0 (hv) |
| low power | 30 + j40 ohm | 0.0 (lv and hv) | 1.5 (lv) |
| low power | 16.7 ohm | 0.0 (lv) | 1.5 (lv) |
| low power | 30 - j40 ohm | 0.0 (lv) | 1.5 (lv) |

"lv" is the 1.98 V limit of the nfet_01v8 devices and "hv" the 5.5 V limit of the g5v0d10v5 devices. The least safe level is -9.0 dBm available, in the nominal mode into 150 ohm at ff_cold, where the output cascodes pass 5.5 V. That is 1.9 dB above the input P1dB of pcomp at ff_cold into 50 ohm (-10.89 dBm in the sign-off run of f5c88d8). Into 50 ohm both modes hold up to -1.5 dBm or more, and the thin oxide of the output pair breaks first.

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

### Results with VSS bonded

These are `make twotone CORNER=tt` and `make twotone CORNER=ss_hot` at commit 3be2906, with the whole core extracted, VSS on its 0.1 nH bond, no VCAS decoupling in the driver or the output stage, and 40-cycle sweep levels. The two corners ran side by side and took about 33 minutes each.

| Corner | Back-off (dBm) | IMD3 with trap (dBc) | IMD3 without (dBc) | IMD3 benefit (dB) | IMD3 model (dBc) | IMD5 with trap (dBc) | IMD5 without (dBc) | IMD5 model (dBc) | Model P1dB error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -15.59 | -28.57 | -37.21 | -8.63 | -29.98 | -37.52 | -35.29 | -43.49 | 0.23 |
| ss_hot | -13.72 | -31.13 | -30.46 | 0.67 | -33.13 | -37.80 | -40.54 | -37.14 | 0.06 |

On this design the trap makes the transistors' IMD3 at back-off 8.6 dB worse at tt and 0.7 dB better at ss_hot, although it lowers HD3 at back-off at tt by 4.08 dB (`hd3` at the same commit). The model reads IMD3 1.4 dB low at tt and 2.0 dB low at ss_hot against the transistors with the trap.

### Results with the core extracted

These are `make twotone CORNER=tt` and `make twotone CORNER=ss_hot` at commit 6aed071, with pa_bias, pa_output and pa_trap from their layout and the driver and interstage from their schematics. They ran beside the load-mismatch and crossing runs and took 69 min 13 s (tt) and 68 min 4 s (ss_hot), of which each two-tone run took about 35 minutes.

| Corner | Back-off (dBm) | IMD3 with trap (dBc) | IMD3 without (dBc) | IMD3 benefit (dB) | IMD3 model (dBc) | IMD5 with trap (dBc) | IMD5 without (dBc) | IMD5 model (dBc) | Model P1dB error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -14.02 | -27.86 | -34.54 | -6.68 | -29.00 | -38.56 | -35.86 | -39.40 | 0.02 |
| ss_hot | -13.05 | -38.35 | -30.48 | 7.87 | -37.14 | -40.13 | -41.53 | -37.87 | 0.31 |

With the core extracted the trap makes IMD3 at back-off 6.7 dB worse at tt and 7.9 dB better at ss_hot, as found in the review of the drawn core. The trimmed output gates sit about 10 mV below the gm3 zero crossing at tt and about 6 mV above it at ss_hot (`gm3_offset` of the sign-off runs of e2487dc and f5c88d8), and the trap's two-tone benefit follows the sign of that offset. The model reads IMD3 1.1 dB low at tt and 1.2 dB high at ss_hot against the transistors with the trap. The design fix, a bias that holds the zero crossing at every corner, belongs to the margin and linearity work.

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
