# Main bench

The main bench (`benches/main.sp`) runs the whole chain on the evaluation board from power-up, with pa_ctrl in Icarus inside ngspice's d_cosim code model. pa_ctrl drives the EN and TRIM pins, and one transient covers the trim write, the enable, a small tone and the disable with the tone still on.

## Wiring

The stimuli of pa_ctrl (clock, `rst_n`, `tx_on`, `trim_we`, `trim_wdata`) are voltage sources with 200 ps edges. One `adc_bridge` turns all seven into digital nodes at a single threshold of VDD/2. One d_cosim instance takes them as one input vector and returns `trim`, `en` and `ready` as one output vector. It loads `build/rtl/pa_ctrl.vvp` through `$ROOT`, so `make rtl` must run before the bench. One `dac_bridge` drives the outputs with 200 ps edges between 0 V and VDD, and each pin of elbalun_pa is fed through 1 kohm.

Every digital node is named with a `d_` prefix. SPICE node names are not case sensitive, so a digital node `en` would be the analog pin `EN`.

## Sequence

The clock period is 31.25 ns. Every stimulus changes half a period after a rising edge.

| Time | Event |
|---|---|
| 0 to 2 us | supply ramps from 0 V to VDD, IREF from 0 to 200 uA, `rst_n` low |
| 3.016 us | `rst_n` released |
| 3.516 us, then every 42 cycles | four trim probes, each a write of one code, `tx_on` high for 27 cycles and a read of the output current over the last 4 of them |
| 9.266 us | the chosen code is written |
| 9.766 us | `tx_on` rises, EN rises at the next edge |
| EN + 36 cycles | `ready` rises |
| 11.078 us | 2.45 GHz tone starts at -30 dBm available from 50 ohm |
| tone + 40 to 80 ns | two DFT windows of 49 cycles |
| 11.203 us | `tx_on` falls with the tone on, `ready` falls at the next edge |
| `ready` + 8 cycles | EN falls |
| EN fall + 6 cycles | end of the stress window |
| 11.672 us | end of run |

A probe drops `tx_on` before `ready` can rise, so EN falls 8 cycles later and the next write finds EN low, and `ready` must stay low through the search. The last probe ends about 1.1 us before the chosen code is enabled. The first probe is the only enable from power-up, so the settling time is taken at both and `settle_us` is the longer of the two. With the core extracted, almost all of the run time is the tone, which runs from 11.078 us to the end. The clocked part before it costs about 15 s of CPU time a microsecond at tt.

The bench checks the sequence before it prints any figure. EN must rise on the edge after `tx_on`, `ready` must rise SETTLE cycles later and before the tone, `ready` must fall on the edge after `tx_on` falls, EN must fall RAMPDOWN cycles after `ready`, and the TRIM pins must carry the written code. The bench parameters `settle_cycles` and `rampdown_cycles` must equal SETTLE and RAMPDOWN of the RTL, and a mismatch fails these checks.

## Figures

| Figure | Definition |
|---|---|
| `trim_code` | code chosen by the search and written over `trim_we` |
| `trim_residual_pct` | `iq_out_ma` against `trim_target`, percent |
| `iq_out_ma` | output stage quiescent current i(vict), averaged over the 6 cycles before the tone |
| `gain_db` | output power into the 50 ohm load over the available input power, from a single-bin DFT of the load voltage over the second window |
| `settle_final_us` | time from EN crossing VDD/2 until i(vict) stays within 2% of `iq_out_ma`, at the final enable |
| `settle_first_us` | the same at the first probe, from power-up, against that probe's mean current, which must be reached a cycle before the probe's read window |
| `settle_us` | the longer of `settle_first_us` and `settle_final_us` |
| `vmax_disable_lv_v` | largest voltage between any two terminals of the four nfet_01v8 of the driver and output stages, from the fall of `tx_on` to the end of the stress window |

The two DFT windows must agree within 0.1 dB, or the tone is taken as unsettled and nothing is printed. The output current must be below 2% of its final value before EN rises, and the final value must lie between 1 and 20 mA.

## Results

One run at tt with pa_bias, pa_output and pa_trap extracted and pa_driver and pa_match on their schematics, `signoff sim signoff/elbalun_pa.toml main --corner tt`, with the bench of this section on top of commit bd89cf1, beside the bench that wrote the nominal code. Run time is the wall time of one run on a machine shared with other simulations.

| Bench | trim_code | trim_residual_pct | gain_db | settle_us | vmax_disable_lv_v | Run time |
|---|---|---|---|---|---|---|
| nominal code written | 4 | | 19.776 | 0.352 | 1.147 | 14 min 6 s |
| trim search through pa_ctrl | 4 | -0.04 | 19.784 | 0.352 | 1.147 | 15 min 8 s |

The main rows need at least 12 dB. The sign-off run of commit e2487dc (.ci/run on a fresh clone, the core extracted) gave:

| Corner | trim_code | trim_residual_pct | gain_db | settle_first_us | settle_final_us | Wall time |
|---|---|---|---|---|---|---|
| tt | 4 | -0.04 | 19.78 | 0.352 | 0.352 | 16 min 23 s |
| ss_hot | 3 | 2.21 | 15.39 | 0.455 | 0.455 | 13 min 6 s |
| ss_cold | 3 | -1.37 | 17.91 | 0.531 | 0.530 | 13 min 44 s |
| ff_cold | 4 | 2.22 | 22.07 | 0.295 | 0.296 | 15 min 35 s |
| ss_hot_lowrc | 4 | -1.41 | 16.87 | 0.278 | 0.278 | 13 min 2 s |

The codes equal those of the iq bench at every corner. At ss_hot the gain rose from 15.04 dB, taken at the nominal code 4 before this change, to 15.39 dB at the searched code 3. No mismatch samples were run with this bench.

## Time step

The run uses a 2 ns maximum step. The XSPICE bridges make ngspice lower `trtol` to 1, and the truncation error then keeps about 21 points an RF cycle during the tone. On a deck with static pins at tt, a 5 ps maximum step gave 22.006 dB, while the same timeline in this bench gave 22.001 dB. Without XSPICE devices (`trtol` of 7) a 2 ns maximum step reads 0.3 dB low.

## Trim code

The bench picks the code itself, as the other benches do, and writes each probe through pa_ctrl. The search bisects the eight codes towards the one whose output current is nearest `trim_target` of `benches/trim.inc`, with the current falling as the code rises, and reads each code once. It needs at most four probes. The transient stops at the end of every probe (`stop when time > ...`), the control script reads the probe's mean current, sets the next code on the three `trim_wdata` sources with `alter` and resumes. After the last probe it sets the chosen code and resumes to the end. Probes that the search did not need write the chosen code.

The search runs inside one transient, because a `reset` followed by a second transient leaves the Icarus instance at the time where the first run ended, so pa_ctrl no longer answers. Before this change the bench wrote the nominal code 4, while the iq bench's search picked 3 at ss_hot and ss_cold.

Each probe must show EN high over its read window and its own code on the TRIM pins, or the run stops with an error. The probe reads the current 22 to 26 cycles after EN rises (0.69 to 0.81 us), later than the slowest settling time of 0.53 us. The iq bench reads its current 1.5 to 2 us into a transient with static pins. At tt the two agree: the probes read 3.996, 3.621 and 3.799 mA at codes 3, 5 and 4, where the iq bench reads 3.995, 3.620 and 3.799 mA (schematic of pa_driver and pa_match, the core extracted, commit of this change).

## Low-power mode and a shorter tone

After the nominal gain window the bench drops tx_on with the tone on, writes the mode bit through `mode_we` and `mode_wdata` while EN is low, and raises tx_on again. It prints the small-signal gain of both modes (`gain_db`, `gain_lp_db`) and their difference (`step_db`), the mode's output quiescent current and its settling (`settle_lp_us`, also counted in `settle_us`). LP must be low through the first enable and high through the second, and the TRIM pins must keep the searched code.

The 2.45 GHz tone set most of the run's length. It now runs only over the two gain windows (3 cycles of the clock each) and from 1.5 cycles before EN falls to 3.5 cycles after, through a B source whose amplitude follows a PWL gate. The stress window still runs 6 cycles past the fall of EN, because the thin-oxide stress keeps rising for several cycles while the bias collapses: on the schematic at ff_cold the largest stress was 1.166 V in the first cycle after EN fell, 1.244 V by the third and 1.251 V half a cycle later. The supply now ramps in 1 us and reset is released 1.5 us in, 48 cycles sooner than before.

| Run | Corner | Wall time |
|---|---|---|
| the bench of commit e2487dc (0.6 us of tone, one mode) | tt | 13 min 41 s idle, 15 min 8 s in CI |
| the bench of commit 95e3c09 (both modes, 0.34 us of tone), beside five other runs | tt | 13 min 24 s |
| the bench of commit f5c88d8, in its sign-off run on 8 cores | tt, ss_hot, ss_cold, ff_cold, ss_hot_lowrc | 12.1, 9.8, 9.8, 11.8 and 9.5 min |

A TRIM pin driven low read -1.9e-8 V at ss_hot on the schematic, which the check of an unread pin (`lt 0`) took for a missing value and voided the run. Unread pins keep -1, so the checks now test `lt -0.5`.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| `ready` rose after 55 cycles instead of 64, and some clock edges counted twice | `adc_bridge` with `in_low` below `in_high` passes through x, and Icarus takes 0 to x and x to 1 as two rising edges | one threshold, `in_low` = `in_high` = VDD/2 |
| EN and TRIM pins reached 3.27 V | the digital nodes `en` and `t2` were the analog pins `EN` and `T2` | `d_` prefix on every digital node |
| "ambiguous output redirect" from an `if` in `.control` | `<` and `>` are read as redirections | `lt`, `gt`, `le`, `ge` |
| `meas ... cross=last` failed on a current that never overshoots, which voids the run under signoff | no crossing of the upper band edge | settle time taken from the last sample outside the band, by vector operations |
| second transient after `reset` gave no EN | Icarus keeps its time from the first transient | one transient per run, with the trim search inside it between `stop` and `resume` |
| a second `stop when` stopped again at once after `resume` | the first stop condition stays armed | `delete all` after every stop |
| "timestep too small" at a `dac_bridge` output with an 8 ps maximum step | cause not found | the bench keeps the 2 ns maximum step, checked against a fine step as above |
| flops stayed x until the first clock in a Verilog harness | `rst_n` initialised low in its declaration makes no negative edge | the harness drives `rst_n` low at time zero. The main bench holds `rst_n` low for 12 us, over hundreds of clock edges, so every flop is reset either way. |
