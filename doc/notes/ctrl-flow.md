# pa_ctrl flow

pa_ctrl is taken from RTL to a routed layout by the stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) at its 32 MHz clock. `benches/flow.sh` runs the flow, times the routed block at the slow and the fast corner, and prints the worst slacks and the detailed router's violations. It is run by `make flow`, which works in `build/flow`, or as the command bench `flow` of `signoff/elbalun_pa.toml`, which works in the bench's own folder (`SIGNOFF_DIR`).

| File | Contents |
|---|---|
| `flow/config.mk` | the flow's design configuration |
| `flow/constraint.sdc` | clock, port budgets, reset exception and derates |
| `flow/sta.tcl` | timing of the routed block at one corner |
| `benches/flow.sh` | flow run, timing at both corners, figures |
| `mk/flow.mk` | the `flow` target |

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the flow's own option for a full SystemVerilog front end (`read_slang`, built into this Yosys) |
| DIE_AREA | 0 0 70 70 | about 35% of the core is filled after repair, so placement and routing take seconds |
| CORE_AREA | 5.52 5.44 64.4 62.56 | 128 sites by 21 rows, on the site grid |
| PLACE_DENSITY | 0.5 | spreads the few cells over the core |
| CORNERS | slow fast | without it the flow repairs at the typical corner alone |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | the slow corner that signoff times for sky130hd |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the fast corner that signoff times for sky130hd |
| HOLD_SLACK_MARGIN | 0.1 ns | margin over the routed parasitics, which the repair steps only estimate |
| NUM_CORES | 2 | the machine is shared |

Synthesis still maps to the typical Liberty, as the platform sets it. The flow stops after its final report (`make finish`), which writes `6_final.odb`, `6_final.gds` and `6_final.spef`. Neither its `make lvs` nor its `make drc` is run.

The stock front end (`read_verilog -sv`) reads `rtl/pa_ctrl.sv` as well. An equivalence check in Yosys between the two elaborations of commit 87fe9a5, with the asynchronous resets made synchronous (`equiv_make`, `equiv_simple -seq 5`, `equiv_induct -seq 5`, `equiv_status -assert`), proved all 21 compared signals equal, so the choice changes no logic. Yosys re-encodes the four-state sequencer one-hot, and the netlist has 19 flops where the RTL has 17.

## Constraints

| Item | Value |
|---|---|
| clock | `clk`, 31.25 ns, 0.2 ns uncertainty, propagated after the tree is built |
| inputs `tx_on`, `trim_we`, `trim_wdata`, `mode_we`, `mode_wdata` | 6.25 ns late (20% of the period), 0 ns early, driven by sky130_fd_sc_hd__buf_2 |
| outputs `trim`, `en`, `ready`, `lp` | 6.25 ns late, 0 ns early, 10 fF load |
| `rst_n` | at most 15.625 ns to the synchronizer, clock latency ignored, no hold check |
| derate | 0.95 early and 1.05 late, on cells and nets |

`rst_n` only clears the two synchronizer flops, which retime its release. Its path keeps a bound of half a period so the reset net stays short, and it has no hold check because its release is asynchronous. The port budgets count from the ideal clock edge at `clk`, so the early budget of 0 ns is met only by the hold buffers that the flow inserts on the input paths.

## Timing of the routed block

`flow/sta.tcl` is run in one OpenROAD session for each corner, with only that corner's Liberty loaded. It reads `6_final.odb`, the committed SDC and `6_final.spef`, and sets the 5% derate again. The SPEF is extracted by OpenRCX within the flow's final report, with the platform's one set of nominal rules, so both corners are timed with the same nominal RC. Recovery and removal checks are enabled.

A corner fails unless `check_setup` is clean and every driver with a load is annotated from the SPEF. Two drivers are left unannotated on every run and are accepted because nothing connects to them: the output of the clock tree's dummy load (`clkload0`) and the unused LO pin of a tie cell. The worst setup slack covers register paths, recovery and the `rst_n` bound, and the worst hold slack covers register paths and removal.

| Figure | Definition |
|---|---|
| `setup_slack_slow_ns`, `setup_slack_fast_ns` | worst setup slack at that corner |
| `hold_slack_slow_ns`, `hold_slack_fast_ns` | worst hold slack at that corner |
| `setup_slack_ns`, `hold_slack_ns` | worst of the two corners, judged by the rows `flow_setup` and `flow_hold` (at least 0) |
| `route_violations` | violations after the detailed router's last iteration, judged by `flow_route` (at most 0) |
| `cells`, `area_um2`, `utilisation_pct` | standard cells after the flow, fill excluded, from its final metrics |

The violation count is read from the router's log and must equal the number of entries in its final report (`5_route_drc.rpt`). The script exits non-zero when a flow step fails, a result, log or report is missing, or a figure cannot be read, and it prints no figure then.

## Results

With SETTLE raised from 34 to 36 cycles, `make flow` on the RTL of commit 0db0d70 gave a setup slack of 15.612 ns (slow 15.670, fast 15.612), a hold slack of 0.0991 ns at the fast corner (0.7531 ns slow), no routing violation, 163 standard cells and 1268.7 um² of cell area at 37.7 % utilisation. The table below is from the earlier run.

The figures are from `make flow` at commit 87fe9a5, the first run with the mode bit. `signoff sim signoff/elbalun_pa.toml flow --out build/helper_flow` at the same commit printed the same figures and met the rows flow_setup, flow_hold and flow_route.

| Corner | Setup, registers (ns) | Setup, `rst_n` bound (ns) | Recovery (ns) | Hold, registers (ns) | Removal (ns) |
|---|---|---|---|---|---|
| slow | 20.010 | 15.655 | 28.843 | 0.784 | 1.116 |
| fast | 23.293 | 15.606 | 30.252 | 0.102 | 0.318 |

| Result | Value |
|---|---|
| `setup_slack_ns` | 15.6055 ns, the `rst_n` bound at the fast corner |
| `hold_slack_ns` | 0.1024 ns, `count[4]` at the fast corner |
| `route_violations` | 0 (13, 11, 16 and 0 after the four iterations) |
| standard cells | 164: 19 flops, 68 logic cells, 27 repair buffers, 3 clock buffers, 1 clock-tree load, 46 well taps |
| cell area | 1276.2 um² |
| utilisation | 37.9% of a 3363 um² core, die 70 by 70 um |
| wire length | 1853 um, 739 vias |

Of the repair buffers, 14 buffer the ports (8 inputs and 6 outputs) and were sized by the hold repair as delay buffers, 11 add hold delay on the input paths, the synchronizer and four internal nets, and 2 split fanouts, one of them that of the internal reset. The register setup slack is large at 32 MHz, so the setup figure is set by the `rst_n` bound at both corners. The least hold slack lies close to HOLD_SLACK_MARGIN because the flow repairs hold up to that margin. It sits on a count bit's own feedback path, which the mode bit does not touch, and it moved from 0.114 ns (`count[5]`, before the mode bit) to 0.102 ns with the new placement. The paths of the mode bit keep more hold margin at the fast corner, 0.227 ns into the `lp` flop and 0.330 ns at the `lp` output, from `report_checks` on the same routed block.

`make flow` took 186 s of wall time and the `signoff sim` run 182 s, on two threads of a shared machine. Earlier runs before the mode bit took from 143 s to 179 s. Global routing took 31 s and detailed routing 43 s in the `make flow` run. The signoff bench allows 15 minutes.

## Problems met

| Problem | Cause | Fix |
|---|---|---|
| the core ended at 62.56 um where CORE_AREA gave 64.6 um | 64.6 um is not on the row grid (2.72 um), and the floorplan drops the part row | the core is given as whole sites and rows |
| two drivers reported without parasitics | `clkload0` and the unused LO pin of a tie cell drive no net, so the SPEF has nothing for them | the annotation check accepts a driver whose net has no other pin |
| a pin without a net gave the string NULL | `get_nets -of_objects` on such a pin returns NULL rather than an empty list | the check tests for NULL |
| the flow's scripts import yaml, which the project's venv lacks | `make flow` and signoff put the venv first on the PATH, and the scripts start `python3` from the PATH | none needed here, because OpenROAD and Yosys start through wrappers that put the system python first. The script checks that PYTHON_EXE (default /usr/bin/python3) imports yaml before it starts |

Outputs go to the run folder only. The flow is started from that folder with WORK_HOME set to it, because OpenRCX writes a `pa_ctrl.totCap` file into the current folder. The script also clears MAKEFLAGS, so a parallel outer make does not run the flow's steps in parallel.
