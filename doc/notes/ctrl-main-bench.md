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
| 3.516 us | `trim_we` high for one cycle with the code on `trim_wdata` |
| 4.016 us | `tx_on` rises, EN rises at the next edge |
| EN + 34 cycles | `ready` rises |
| 5.328 us | 2.45 GHz tone starts at -30 dBm available from 50 ohm |
| tone + 40 to 80 ns | two DFT windows of 49 cycles |
| 5.453 us | `tx_on` falls with the tone on, `ready` falls at the next edge |
| `ready` + 8 cycles | EN falls |
| EN fall + 6 cycles | end of the stress window |
| 6.016 us | end of run |

The supply ramp was 10 us and the stress window 24 cycles until the core was drawn. With the core extracted the bench then ran past 10 minutes a corner, almost all of it in the clocked power-up and in the tone after EN falls, so both were cut. The window still spans the fall of EN with the tone on, which is the case that `vmax_disable_lv_v` is for.

The bench checks the sequence before it prints any figure. EN must rise on the edge after `tx_on`, `ready` must rise SETTLE cycles later and before the tone, `ready` must fall on the edge after `tx_on` falls, EN must fall RAMPDOWN cycles after `ready`, and the TRIM pins must carry the written code. The bench parameters `settle_cycles` and `rampdown_cycles` must equal SETTLE and RAMPDOWN of the RTL, and a mismatch fails these checks.

## Figures

| Figure | Definition |
|---|---|
| `trim_code` | code written over `trim_we` |
| `iq_out_ma` | output stage quiescent current i(vict), averaged over the 6 cycles before the tone |
| `gain_db` | output power into the 50 ohm load over the available input power, from a single-bin DFT of the load voltage over the second window |
| `settle_us` | time from EN crossing VDD/2 until i(vict) stays within 2% of `iq_out_ma` |
| `vmax_disable_lv_v` | largest voltage between any two terminals of the four nfet_01v8 of the driver and output stages, from the fall of `tx_on` to the end of the stress window |

The two DFT windows must agree within 0.1 dB, or the tone is taken as unsettled and nothing is printed. The output current must be below 2% of its final value before EN rises, and the final value must lie between 1 and 20 mA.

## Results

Schematic netlists, run with `signoff sim signoff/elbalun_pa.toml main --corner CORNER`. Run time is the wall time of one signoff run, two runs at a time on a shared machine.

| Corner | gain_db | settle_us | vmax_disable_lv_v | iq_out_ma | trim_code | Run time |
|---|---|---|---|---|---|---|
| tt | 21.79 | 0.326 | 1.227 | 4.292 | 4 | 45 s |
| ss_cold | 20.91 | 0.447 | 0.951 | 4.103 | 4 | 43 s |
| ss_hot | 18.47 | 0.439 | 1.145 | 4.301 | 4 | 44 s |
| ff_cold | 22.54 | 0.254 | 1.333 | 4.269 | 4 | 65 s |

These runs were made before the enable pass device of pa_bias changed and SETTLE became 32 cycles, and the results table of the README holds the current figures. The main rows need at least 12 dB. No mismatch samples and no extracted netlist were run with this bench.

## Time step

The run uses a 2 ns maximum step. The XSPICE bridges make ngspice lower `trtol` to 1, and the truncation error then keeps about 21 points an RF cycle during the tone. On a deck with static pins at tt, a 5 ps maximum step gave 22.006 dB, while the same timeline in this bench gave 22.001 dB. Without XSPICE devices (`trtol` of 7) a 2 ns maximum step reads 0.3 dB low.

## Trim code

The bench writes the nominal code 4 and does not search. A `reset` followed by a second transient leaves the Icarus instance at the time where the first run ended, so pa_ctrl no longer answers, and the short transients of `benches/trim.ctl` cannot run ahead of the main transient in the same deck. The iq bench's search picks code 4 at tt, ss_cold, ss_hot and ff_cold, and its output current there equals `iq_out_ma` above. Over the mismatch samples it picks codes 3 to 5, which this bench does not cover.

## Problems met

| Symptom | Cause | Fix |
|---|---|---|
| `ready` rose after 55 cycles instead of 64, and some clock edges counted twice | `adc_bridge` with `in_low` below `in_high` passes through x, and Icarus takes 0 to x and x to 1 as two rising edges | one threshold, `in_low` = `in_high` = VDD/2 |
| EN and TRIM pins reached 3.27 V | the digital nodes `en` and `t2` were the analog pins `EN` and `T2` | `d_` prefix on every digital node |
| "ambiguous output redirect" from an `if` in `.control` | `<` and `>` are read as redirections | `lt`, `gt`, `le`, `ge` |
| `meas ... cross=last` failed on a current that never overshoots, which voids the run under signoff | no crossing of the upper band edge | settle time taken from the last sample outside the band, by vector operations |
| second transient after `reset` gave no EN | Icarus keeps its time from the first transient | one transient per run, nominal code written |
| "timestep too small" at a `dac_bridge` output with an 8 ps maximum step | cause not found | the bench keeps the 2 ns maximum step, checked against a fine step as above |
| flops stayed x until the first clock in a Verilog harness | `rst_n` initialised low in its declaration makes no negative edge | the harness drives `rst_n` low at time zero. The main bench holds `rst_n` low for 12 us, over hundreds of clock edges, so every flop is reset either way. |
