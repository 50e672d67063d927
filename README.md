# elbalun_pa

elbalun_pa is a 2.45 GHz fully differential class-AB power amplifier for the 2.4 GHz radio of a wearable patient monitor, designed at transistor level on SKY130 for a 1.62 to 1.98 V supply and -20 to 85 C. An input balun splits the 50 ohm drive into two phases. A cascoded common-source driver with RC feedback drives a cascoded output stage through a high-pass match, and an output transformer combines the two drains into 50 ohm.

Two techniques set the design apart. The output gates are biased near the gm3 zero crossing of the output devices by a replica of the output stack, trimmed by three bits. Second-harmonic current that the output pair leaves at its common-source node (CSN) is shorted by a series-resonant trap at 4.9 GHz, a MIM capacitor in series with its own bond wire, which lowers the third harmonic at back-off at tt (the specification's row `hd3_trap`).

Circuits are hand-written SPICE, the control logic is SystemVerilog, and the benches are ngspice decks with measurement code in Python (numpy, scipy, scikit-rf).

## Block diagram

```
RFIN 50 ohm                                                              RFOUT 50 ohm
  |                                                                           ^
input balun 1:2.5                +--------------- elbalun_pa ---------------+ output transformer 2.1:1
  |                              |                                          |   ^
  +-- INP, INN bond wires ------>+ pa_driver --> pa_match --> pa_output ----+---+ OUTP, OUTN bond wires
                                 |   ^ GDP/GDN      ^ GOP/GON    |  CSN      |
                                 |   |              |            +-----------+-- CSN bond wire -- ground
                                 |   +--- pa_bias --+--- VCAS    +- pa_trap -+-- TRAP bond wire -- ground
                                 |        ^    ^                            |
                                 +--------|----|----------------------------+
                                        IREF  EN, TRIM[2:0], LP <-- pa_ctrl
```

## Results

The driver, the interstage match, the output stage, the trap and the bias block are drawn, and every transistor row below is simulated with all five extracted (capacitance only), which the Source column calls the core extracted. The kit's centre-tapped inductor, which loads the driver, has a model and no layout cell in this kit, so it stays its own leaf (`pa_tank`) on the kit's model. signoff therefore labels the whole-chain runs "schematic". The routes between blocks stay undrawn and keep their estimated wire loads. The Source column also says where a figure comes from the behavioural model fitted on that netlist, from the RTL or from the routed logic. The bench of each row is the part of its figure name before the dot. The drawn areas come from the blocks' own configurations. `doc/datasheet.md` holds the same table from the same run, with each row at each corner.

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

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 85 C | high |
| ss_cold | slow | 1.62 V | -20 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ss_hot_lowrc | slow | 1.62 V | 85 C | low |

The mismatch run is 16 fixed-seed samples at tt. Figures are after trim: every bench first searches the code whose output quiescent current is nearest the typical value (3.80 mA at code 4 at tt). Rows `trim_code`, `trim_code_mismatch` and `gm3_offset` are the project's own. What is not met or not built yet is listed in `signoff/pending`.

## Blocks

| Block | File | Contents |
|---|---|---|
| elbalun_pa | `spice/elbalun_pa.sp` | top level: the leaf blocks, estimated wire loads of the routes between blocks, 24 pF of damped VDD decoupling |
| pa_bias | `spice/pa_bias.sp`, `layout/pa_bias.py` | master diode for IREF, pfet_01v8 mirror, trimmed output replica with its own cascode, class-A driver bias leg, thick pmos switches that cut part of the replica and driver legs in the low-power mode, VCAS feed and its decoupling, enable, 20 kohm gate feeds |
| pa_driver | `spice/pa_driver.sp`, `layout/pa_driver.py` | input termination and coupling, nfet_01v8 pair under g5v0d10v5 cascodes, drain-to-gate RC feedback |
| pa_match | `spice/pa_match.sp`, `layout/pa_match.py` | tuning MIMs to VSS, series MIMs to the output gates |
| pa_tank | `spice/pa_tank.sp` | the kit's centre-tapped inductor as the driver load, centre tap on VDD; the kit has no layout cell for it, so it stays the kit's model and is judged in the whole-chain configuration |
| pa_output | `spice/pa_output.sp`, `layout/pa_output.py` | nfet_01v8 pair under 1 mm g5v0d10v5 cascodes, drain snubbers with one shared return to VSS |
| pa_trap | `spice/pa_trap.sp`, `layout/pa_trap.py` | 1.1 pF MIM from CSN to the TRAP pad |
| pa_ctrl | `rtl/pa_ctrl.sv` | trim and mode registers and enable sequencer |

The five drawn blocks are written by klayout.db scripts into `build/layout/` by `make layout`, and signed off each in its own configuration (`signoff/pa_driver.toml`, `signoff/pa_match.toml`, `signoff/pa_output.toml`, `signoff/pa_trap.toml`, `signoff/pa_bias.toml`). The scripts share one drawing module, `layout/drawing.py`. Their plots are in `doc/plots/`, written from the GDS by `make plots` (`layout/plot.py`).

The evaluation board in `board/board.sp` is never part of the IP. It holds the balun and transformer as coupled inductors of Q 15, every bond wire as 1.0 nH per mm of Q 20, the CSN and TRAP wires coupled with k = 0.2, the supply with its decoupling, and VSS down-bonded to the grounded die pad through 0.1 nH of Q 20 in all (`bond_vss`). The rows `k_cm_downbond` and `lp_k_cm_downbond` hold the common mode again at 0.05 nH, the shortest bond that the pin table allows. The balun's 6 nH primary and the two 12 nH halves of its centre-tapped secondary are all coupled at k = 0.9, about 1:2.5 open-circuit. The transformer's primary is two halves of 3.25 nH about the supply tap, each coupled at k = 0.9 to the other and to the 3.25 nH secondary, so 12.35 nH end to end and about 2.1:1 open-circuit; loaded by 50 ohm it presents about 88 + j114 ohm between the drains at 2.45 GHz (computed from the netlist's windings and their Q), and its reactance tunes out the drawn output stage's drain capacitance.

## Pins

| Pin | Type | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate, driver source and bias ground; down-bonds to the grounded die pad, 0.05 to 0.1 nH in all |
| CSN | ground | output stage common-source node, one bond wire to board ground |
| TRAP | passive | lower plate of the trap capacitor, a second bond wire to board ground |
| INP, INN | RF input | from the input balun secondary |
| OUTP, OUTN | RF output | output cascode drains, fed from VDD through the transformer primary |
| IREF | analog input | 200 uA reference current sunk into the master diode |
| EN | digital input | enables the bias, active high |
| TRIM2, TRIM1, TRIM0 | digital input | output replica trim code, nominal 4 |
| LP | digital input | low-power mode, active high, changed only while EN is low |

RF must be removed before EN falls. pa_ctrl clears ready 8 clock cycles before it clears en, so the radio can ramp its drive down first.

LP switches off part of the replica's and the driver leg's mirrored currents in pa_bias, so the output pair runs at 68 % of its nominal current and the driver at a sixth of its own. It is meant for constant-envelope transmission near 0 dBm. The trim code is found in the nominal mode and kept while LP is raised. pa_ctrl writes the mode bit under the same rule as the trim code, only while en is low. A reset of pa_ctrl clears en and lp together.

## Use

The project needs these tools on the machine: ngspice 45, Icarus Verilog, GNU make and GNU time, Python 3.11 with venv, Magic, Netgen, KLayout with a Python that has its `klayout` and `yaml` modules (named by `PYTHON_EXE`), Yosys, OpenROAD with its stock flow scripts (in `FLOW_HOME`), the SKY130 kit (in `PDK_ROOT`), and `signoff`, the sign-off command that judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. The Python packages are installed into `build/venv` by the make targets.

Run the whole-chain bench at tt, which powers the chip up under pa_ctrl, writes the trim code, enables it and prints its gain (`gain_db`):

    make main

Pass the tests of the measurement code and the control logic:

    make test

`make layout` draws the five blocks, and `make signoff` runs every check of `signoff/elbalun_pa.toml`. `signoff sim signoff/elbalun_pa.toml BENCH --corner CORNER` runs one bench at one corner.

| Target | Does |
|---|---|
| `make logic` | the self-checking testbench and the reset test of pa_ctrl in Icarus |
| `make flow` | pa_ctrl through the stock OpenROAD flow, with its slacks and routing violations |
| `make stress` | device stress driven past P1dB into a 3:1 load at four phases and into 50 ohm, in both modes, at ff_cold and x_ff_hot, outside CI |
| `make twotone CORNER=tt` | the transistor two-tone with and without the trap beside the model's, at one corner (tt by default), outside CI |
| `make budget RECORD=path/pcomp.txt` | each stage's gain change and least thin-oxide drain at every level of a pcomp record (`LOW_POWER=1` for a pcomp_lp record) |
| `make layout-xor` | draws pa_output, pa_trap and pa_bias from the scripts of `XOR_BASE` (the last commit before the drawing module) and from the tree, and XORs each pair in KLayout; fails on any difference or missing file (`XOR_BLOCKS` and `XOR_BASE` name others) |
| `make plots` | the layout plots in `doc/plots/` from the GDS |
| `make results RUN="words naming the run"` | the results tables of this file and of `doc/datasheet.md`, and the datasheet's curves, from one sign-off run under `build/signoff` (or `RUNS=folder`) |

`make stress` and `make twotone` run command benches of `benches/hand.toml`, which includes the sign-off configuration and adds the crossings that CI does not run and the corner x_ff_hot (fast devices, 1.98 V, 85 C, low passives), with the benches `gm3_lp` and `pcomp_lp_half` (the low-power sweep on a grid moved by half a step). CI runs only the configurations under `signoff/`.

## Documents

The datasheet is `doc/datasheet.md`. The design review of the plan, with the test that covers each finding, is `doc/design_review.rst`. Design failures met on the way, each with its cause and fix, are in `doc/notes/`. Runs made by hand outside CI are in `doc/hand_runs.md`.
