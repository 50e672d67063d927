# Logic bench of pa_ctrl

The logic bench runs pa_ctrl in Icarus against a cycle-level reference model and compares every output at every clock cycle. A separate reset test checks that no output of pa_ctrl is unknown after reset. `benches/logic.sh` compiles both with `iverilog -g2012 -Wall`, runs them with `vvp -n` and prints the two figures that the rows logic_bench (`logic.failures`) and logic_reset (`logic.reset_unknowns`) judge. It runs from the project root, as `make logic` or as the command bench `logic` of the sign-off configuration.

| File | Contents |
|---|---|
| `rtl/tb/pa_ctrl_model.sv` | reference model `pa_ctrl_model` and the package `pa_ctrl_phases` |
| `rtl/tb/pa_ctrl_tb.sv` | self-checking testbench `pa_ctrl_tb` |
| `rtl/tb/pa_ctrl_reset_tb.sv` | reset test `pa_ctrl_reset_tb` |
| `benches/logic.sh` | compiles and runs both and prints the figures |
| `mk/logic.mk` | the `logic` target |
| `tests/faults/ctrl_history_reset.patch` | planted logic fault |

## Reference model

The model is written from the operating description of pa_ctrl (pa_ctrl, Operation) and shares no code with the RTL. It keeps the last sampled `tx_on`, the number of edges left until `ready` rises, the number left until `en` falls, and the number of edges seen since `rst_n` was released. Its phase (reset, idle, settling, active or ramping down) follows from these. SETTLE, RAMPDOWN and NOMINAL_TRIM reach the model through ports that the testbench connects to the parameters of the pa_ctrl instance, because Icarus does not accept a hierarchical reference in a parameter override. The values are therefore set only in `rtl/pa_ctrl.sv`.

| Event | Model |
|---|---|
| `rst_n` falls | `en`, `ready` and `lp` low and `trim` at NOMINAL_TRIM at once, `tx_on` history high |
| first two rising edges after `rst_n` rises | synchronizer only, nothing else changes |
| `tx_on` high with its history low | `en` high, `ready` rises SETTLE edges later |
| `tx_on` low with its history high while `en` is high | `ready` low, `en` falls RAMPDOWN edges later |
| `trim_we` high while `en` is low and `tx_on` does not rise | `trim` loads `trim_wdata` |
| `mode_we` high in the idle phase and `tx_on` does not rise | `lp` loads `mode_wdata` |

The mode write is taken from the model's idle phase rather than from `en`, so the model does not repeat the expression of the RTL. The two are the same condition once the synchronizer has released.

Two coincidences are resolved from the description. A fall that is seen on the edge at which `ready` would rise wins, so `ready` never rises. A rise that is seen on the edge at which `en` would fall also wins, so `en` stays high and the settle count restarts. The RTL behaves the same in both cases.

## Testbench

The clock period is 31.25 ns. Every input changes at a falling clock edge, and `trim`, `en`, `ready` and `lp` are compared with the model at every falling edge with `!==`, so an X or Z on either side is a mismatch. Every assertion of `rst_n` is placed between a falling and a rising edge, and the outputs are compared again 1 ns after it to check that `en` and `ready` clear at once.

The run starts with directed sequences and then runs 20000 constrained-random cycles. The directed part covers the reset at time zero with `tx_on` held high, writes while disabled, an enable with a write on the enabling edge, writes while settling, active and ramping down, a fall while settling, a restart during the ramp-down, a fall on the last settle edge, a rise on the last ramp-down edge, a write on the edge that clears `en`, and a reset in each phase. Mode writes go with these trim writes, and each one asks for the value that `lp` does not hold. A mode write and a trim write are made together in idle, where both are accepted, and while active, where both are refused. `lp` is set in idle before each directed reset, so a reset in every phase is seen with `lp` at 1. The random part toggles `tx_on` after a hold drawn from four classes so that its edges fall in every phase, including the last edge of each count.

| Random stimulus | Distribution |
|---|---|
| `tx_on` hold | 1 to 3 cycles (3 in 10), RAMPDOWN - 1 to RAMPDOWN + 1 (2 in 10), SETTLE - 1 to SETTLE + 1 (2 in 10), SETTLE + 2 to 2 SETTLE + 20 (3 in 10) |
| `trim_we` | high in 1 cycle in 4, `trim_wdata` uniform |
| `mode_we` | high in 1 cycle in 4, drawn apart from `trim_we`, `mode_wdata` uniform |
| `rst_n` assertion | 1 cycle in 150, or 1 in 8 while the synchronizer releases, 1 to 11 ns after a falling edge |
| `rst_n` hold | 0 to 4 cycles, and half of the 0-cycle resets are released 2 ns after the check |

The draws use `$random` with a fixed seed, the parameter SEED (2450), which the plusarg `+seed=N` overrides. With the image that `make logic` built at commit 87fe9a5, `vvp -n build/logic/pa_ctrl_tb.vvp +seed=N` gave `failures = 0` for seeds 1, 7, 99 and 123456 as well.

Four directed measurements count edges on the outputs of pa_ctrl itself rather than on the model. The edges from the enabling edge to the rise of `ready`, and from the restarting edge to the rise of `ready`, must equal SETTLE. The edges from the fall of `ready` to the fall of `en`, and from a fall while settling to the fall of `en`, must equal RAMPDOWN.

Cases are counted by a monitor at every rising edge from the state of the model before the edge. A case counts in the reset phase while `rst_n` is low and until the synchronizer has released. A mode write counts only when `mode_wdata` differs from `lp`, because a write of the value already held cannot show whether it was accepted. A reset counts as a reset with `lp` set when the model holds `lp` at 1 as `rst_n` falls.

Every failure adds one to `failures`:

- each output that differs from the model at a compare point,
- each count measurement that differs from SETTLE or RAMPDOWN,
- each reachable case with no hit.

The testbench prints the first 20 mismatches with time and model phase, the coverage table, a line with the three subtotals and exactly one line `failures = N`.

### Cases

The counts are from `make logic` at commit 87fe9a5 (seed 2450, clean RTL). The directed part alone, compiled with RANDOM_CYCLES set to 0, hits every reachable case at least once.

| Case | Hits |
|---|---|
| reset in idle | 67 |
| reset while settling | 35 |
| reset while active | 17 |
| reset while ramping down | 14 |
| reset during release | 30 |
| `tx_on` held high through reset | 56 |
| `tx_on` rise in idle | 234 |
| `tx_on` rise while ramping down | 147 |
| `tx_on` rise in reset | 15 |
| `tx_on` fall in idle | 120 |
| `tx_on` fall while settling | 234 |
| `tx_on` fall while active | 95 |
| `tx_on` fall in reset | 11 |
| fall on the last settle edge | 12 |
| rise on the last ramp-down edge | 26 |
| trim write while disabled | 2345 |
| trim write while enabled | 2438 |
| trim write on the enabling edge | 53 |
| trim write on the disabling edge | 42 |
| trim write in reset | 198 |
| mode write in idle | 1216 |
| mode write while settling | 736 |
| mode write while active | 261 |
| mode write while ramping down | 211 |
| mode write on the enabling edge | 22 |
| mode write on the disabling edge | 17 |
| mode write with a trim write | 639 |
| mode write in reset | 85 |
| reset in idle, `lp` set | 36 |
| reset while settling, `lp` set | 17 |
| reset while active, `lp` set | 10 |
| reset while ramping down, `lp` set | 6 |
| SETTLE edges from idle | 1 |
| SETTLE edges after a restart | 1 |
| RAMPDOWN edges from active | 1 |
| RAMPDOWN edges from settling | 1 |

Three combinations cannot occur because `tx_on` is sampled once a cycle. A rise while settling or active needs a low sample, and the first low sample in those phases is a fall that starts the ramp-down. A fall while ramping down needs a high sample, and the first one is a rise that restarts the settle count. The table lists them as unreachable and they are not counted as misses. `tx_on` falling in idle is reached only after it was held high through a reset.

## Reset test

The reset test asserts `rst_n` at time zero with the clock stopped and all inputs known (`tx_on`, `trim_we` and `mode_we` low, `trim_wdata` and `mode_wdata` 0). It checks the outputs 1 ns and 11 ns later, runs four clock cycles in reset, releases `rst_n` and runs eight more cycles, which is past the two-edge synchronizer. The outputs are checked 1 ns after every clock edge, and every output bit that is X or Z at a check adds one to `reset_unknowns`. No write reaches the mode register in this test, so `lp` must be 0 at every check, and an `lp` of 1 adds one as well.

Both benches assign the first low level of `rst_n` after a `#0`. Without it the assignment can run before the always blocks of pa_ctrl have reached their event controls, and the fall at time zero would be lost in Icarus.

A copy of pa_ctrl whose trim register had no reset gave `reset_unknowns = 81`, and the logic bench gave mismatches on `trim` from time zero.

## Command bench

`benches/logic.sh` writes the compiled images and the logs (`pa_ctrl_tb.log`, `pa_ctrl_reset_tb.log`) to `$SIGNOFF_DIR`, or to `build/logic` when it is unset. Only the two figure lines go to stdout, because every `name = number` line there is read as a figure. The coverage table and any unknown outputs go to stderr, and sign-off keeps them in the command log of the run.

The script exits non-zero when a compile fails, when `vvp` fails (the testbench stops with `$fatal` when it has not finished after RANDOM_CYCLES + 5000 clock periods), and when a log holds no line or more than one line for a figure. When the testbench runs and finds failures it prints `failures = N` with N above 0 and exits 0, so the row judges the figure. A missing `iverilog`, a syntax error, a duplicated figure line, a missing figure line and a `$fatal` were each tried on a scratch copy and gave a non-zero exit.

## Planted fault

The fault `ctrl_history_reset` resets the `tx_on` history flop of `rtl/pa_ctrl.sv` to 0 instead of 1. A `tx_on` held high through a reset is then seen as a rise on the first edge after the synchronizer releases, and `en` rises without a new request. The patch was applied with `patch -p1` to a copy of commit 87fe9a5 (from `git archive`), where it applied without offset or fuzz, and `bash benches/logic.sh` was run there. It printed the following and exited 0. The clean row is `make logic` at the same commit.

| Run | `failures` | `reset_unknowns` | Mismatches | Count errors | Missed cases |
|---|---|---|---|---|---|
| clean RTL | 0 | 0 | 0 | 0 | 0 |
| with `ctrl_history_reset` | 7759 | 0 | 7759 | 0 | 0 |

The first mismatch is `en` at 187.5 ns, one cycle after the release of the reset at time zero, where the model holds `en` low. The coverage counts of the faulted run equal those of the clean run, because they are taken from the model. The fault was not run through the fault check of sign-off.

## Run times

| Run at commit 87fe9a5 | Wall time |
|---|---|
| `make logic`, clean, both compiles and runs | 2.5 s |
| `benches/logic.sh` with the fault | 1.6 s |
| `signoff sim signoff/elbalun_pa.toml logic --out build/helper_logic` | 2.7 s |

The sign-off run printed `failures=0, reset_unknowns=0` and met the rows logic_bench and logic_reset. The testbench simulates 639.6 us and the reset test 399 ns. The sign-off configuration gives the bench 5 minutes.

## Findings

No design failure was found in pa_ctrl. The bench caught each of the following changes made to a scratch copy of the RTL: the history flop reset low, a write accepted on the enabling edge, a write accepted while enabled, the ramp-down end taking priority over a new request, a settle or ramp-down count one edge off, a one-flop reset synchronizer and a trim register resetting to 0.

The mode register was checked the same way on scratch copies of the RTL of commit 87fe9a5, with `benches/logic.sh`.

| Change to the mode register | `failures` | `reset_unknowns` |
|---|---|---|
| write accepted on the enabling edge | 1249 | 0 |
| write accepted while enabled | 4909 | 0 |
| reset to 1 | 1639 | 27 |
| no reset | 736 | 27 |
| written by `trim_we` in place of `mode_we` | 8301 | 0 |

