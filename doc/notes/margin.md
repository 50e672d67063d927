# P1dB margin

## Design

Before this work the least output P1dB was 6.50 dBm at ss_hot, 0.50 dB over the specification's 6 dBm, with pa_bias, pa_output and pa_trap extracted and the driver and interstage on their schematics. The stage budget (`make budget`) showed the driver as the larger share of the compression there. The driver's bias leg now carries 150 uA instead of 75 uA, so the driver pair runs at 3.1 mA a side instead of 1.55 mA. The added current sits on the mirror branch that LP switches off, and the branch that stays on in the low-power mode was cut from 37.5 to 25 uA (see the note on the low-power mode). Nothing else in the nominal path changed: the driver keeps its 200 um cascodes, the output stage its 1 mm cascodes and the board its transformer.

The project row `p1db_margin` holds `pcomp.op1db_dbm` to at least 7.0 dBm at every corner, 1 dB over the specification. The aim was 7.4 dBm at ss_hot and ss_hot_lowrc, which leaves about 0.4 dB for drawing the driver and interstage.

## Stage budget

Gain change of each stage against its small-signal gain, at the first sweep level at or past the input P1dB, from `make budget` on the pcomp records of two runs with pa_bias, pa_output and pa_trap extracted: before, the run of commit bb2b524 on the 1.5 dB grid (`LEVELS=` of that grid); after, the run of commit 0db0d70 on the present grid. The least thin-oxide drain voltages are over that level.

| Corner | Run | Level (dBm) | Driver | Match | Output | Chain | Driver drain (V) | Output drain (V) |
|---|---|---|---|---|---|---|---|---|
| ss_hot | before | -7.5 | -0.73 | +0.04 | -0.56 | -1.18 | 0.355 | 0.299 |
| ss_hot | after | -8.0 | -0.48 | +0.04 | -0.84 | -1.20 | 0.303 | 0.264 |
| ss_hot_lowrc | before | -7.5 | -0.50 | +0.04 | -1.02 | -1.31 | 0.350 | 0.231 |
| ss_hot_lowrc | after | -9.0 | -0.32 | +0.04 | -0.87 | -1.02 | 0.302 | 0.238 |

The input network expands by about 0.1 dB and the transformer loses nothing, so those columns are left out. After the change the output stage is the larger share at both slow corners. Its thin-oxide drains fall to 0.24 to 0.26 V at P1dB, because the cascodes' gate-source voltage at the current peak pulls them down while the drains swing to within about 0.45 V of ground. The stack is short of voltage at 1.62 V, as the plan expected.

## Results

`signoff sim signoff/elbalun_pa.toml pcomp` and `signoff sim benches/hand.toml pcomp_lp` at commit 0db0d70, with pa_bias, pa_output and pa_trap extracted and the driver and interstage on their schematics.

| Corner | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|
| P1dB before (dBm) | 9.71 | 6.50 | 7.92 | 9.94 | 7.38 |
| P1dB after (dBm) | 10.12 | 7.41 | 8.53 | 10.32 | 7.70 |
| PAE at P1dB before (%) | 26.7 | 17.9 | 23.5 | 25.7 | 22.1 |
| PAE at P1dB after (%) | 24.7 | 18.1 | 22.7 | 23.4 | 19.9 |

The before figures are those of the sign-off run of commit f5c88d8.

## Cost

Before: the sign-off run of commit f5c88d8 (the low-power stress on its 1.5 dB grid). After: `signoff sim` runs of iq, iq_lp, pcomp, pcomp_lp, stab and stab_lp at the five corners at commit 0db0d70. Both with pa_bias, pa_output and pa_trap extracted.

| Figure | Before | After |
|---|---|---|
| quiescent supply current at tt | 7.88 mA | 10.93 mA |
| PAE at P1dB, ss_hot, ss_cold, ss_hot_lowrc | 17.9, 23.5, 22.1 % | 18.1, 22.7, 19.9 % |
| least K, differential, nominal and low-power mode | 6.89, 9.23 (ff_cold) | 6.61, 8.91 (ff_cold) |
| largest abs(delta), differential, both modes | 0.870, 0.871 (ss_hot) | 0.870, 0.871 (ss_hot) |
| least K, common mode, both modes | 2.91, 4.94 (ff_cold) | 1.54, 6.51 (ff_cold) |
| largest abs(delta), common mode, both modes | 0.866, 0.869 (ss_hot) | 0.866, 0.868 (ss_hot) |
| nfet_01v8 stress at ff_cold, both modes | 1.20, 2.03 V | 1.20, 1.61 V |
| g5v0d10v5 stress at ff_cold, both modes | 3.12, 4.93 V | 3.16, 4.36 V |
| lp_iq at tt | 4.08 mA | 4.39 mA |
| pa_bias drawn area | 7165 um2 | 7634 um2 |
| HD3 benefit of the trap at back-off, tt | 4.98 dB | 3.46 dB (CI run of 5ac4b8a) |

The common-mode K at ff_cold falls with the driver's transconductance, as the driver's own sizing note expects, and stays above 1 at every corner and crossing. The trap's HD3 benefit at tt keeps 0.46 dB over the specification's 3 dB. Why the benefit fell was not analysed. The hd3 bench drives both netlists 5 dB below the input P1dB, which was -9.86 dBm at tt in that run.

`lp_iq` and `lp_vmax_lv` before and after each change, from `iq_lp` at tt and `pcomp_lp` at ff_cold on copies of the tree with pa_bias on its schematic and the 0.5 dB grid (the last line with the core extracted):

| Step | lp_iq (mA) | lp_vmax_lv at ff_cold (V) |
|---|---|---|
| before, first build of the mode | 4.08 | 1.91 |
| switched driver branch raised from 37.5 to 75 uA | 4.08 | 1.91 |
| replica split 24/18, switched driver branch 75 or 112.5 uA | 4.40 | 1.74 |
| always-on driver branch 25 uA, switched 125 uA, replica split 29/13 | 4.38 | 1.61 |
| the same, drawn and extracted | 4.39 | 1.61 |
| dropped: driver cascodes 300 um | 4.11 | 1.83 |
| dropped: with output cascodes 1.5 mm drawn | 4.13 | 2.13 |
| dropped: with the replica cascode widened to 38 fingers for them | 4.10 | 2.13 |

The switched driver branch is off in the mode, so raising it leaves both figures where they were.

## Attempts

Each line is one copy of the tree with pa_bias on its schematic and pa_output and pa_trap extracted, run with `signoff sim ... pcomp --corner ss_hot,ss_hot_lowrc`, against a baseline copy of the same kind (6.60 and 7.19 dBm). The lines marked LP also ran `pcomp_lp` at ff_cold and ss_hot on the 0.5 dB grid.

| Change | ss_hot (dBm) | ss_hot_lowrc (dBm) | Low-power mode |
|---|---|---|---|
| driver at 1.5 times its current | 7.29 | 7.50 | unchanged |
| driver at 2 times its current | 7.47 | 7.51 | unchanged |
| 1.5 times, driver cascodes 300 um | 7.06 | 7.56 | gain 1.0 dB lower at ss_hot, 1.80 V at ss_hot against 1.64 |
| 2 times, driver cascodes 300 um | 7.42 | 7.62 | |
| 1.5 times, 300 um, load line 1.2 times lower (transformer secondary 3.9 nH) | 7.10 | 7.58 | |
| 1.5 times, output cascodes 1.25 mm drawn, primary 6.15 nH, turns ratio kept | 7.44 | 7.83 | 2.05 V at ff_cold |
| 1.5 times, output cascodes 1.5 mm drawn, primary 5.8 nH, turns ratio kept | 7.53 | 8.07 | 2.16 V at ff_cold, 2.13 V at ss_hot |

The driver's current is the lever that works. Doubling it moves ss_hot by 0.87 dB on this kind of copy and costs 3.1 mA of quiescent current. Wider driver cascodes cost P1dB at ss_hot, and a lower load line helps by only 0.04 dB, because a higher current peak pulls the output thin drains down as far as the lower swing lifts them.

## Wider output cascodes

The plan named wider output cascodes as the lever for the output stack's headroom, and pa_output was redrawn with 1.5 mm a side (100 fingers of 15 um, DRC clean and LVS matched, 11345 um2). In the nominal mode the wider cascodes buy 0.15 to 0.57 dB at the slow corners. In the low-power mode they cost it its stress row. Each output cascode then carries about 1 mA, near weak inversion, where its transconductance follows the current and not the width, while the capacitance of its source node grows with the width. The pole at the thin drains falls towards the band, the mode's small-signal gain at ss_hot drops from 6.8 to 4.3 dB, and the chain reaches its 1 dB point at a much higher drive. The output gates then pass 1.98 V against CSN at ff_cold and ss_hot. The extracted drain-to-source coupling also rose from 77 to 114 fF a side, past the 80 fF that the drain snubbers were sized for. The output stage was returned to its 1 mm layout, and the driver's current alone was raised to twice.

The same mechanism made the 300 um driver cascodes lose gain in the mode, and they were dropped too.

## First sign-off run

The first `.ci/run` of the change (commit 9c6d6df, on a fresh clone, alone on the machine) exited 1 after 33 min 0 s. Every row of the specification and every project row was met at every corner, but two items failed:
- The planted replica slip, then judged on `p1db_margin`, moved the input P1dB at ff_cold to -14.32 dBm, below the fine steps of the sweep. `pcomp.py` refused the whole run because the stress would have been read 1.32 dB past P1dB, so the row had no value there and the fault did not count as caught. `pcomp.py` now withholds only the stress figures in that case, and P1dB and PAE stand. The fault was also moved to the row `trim_code` on the short iq bench, which it fails with code 7 at every corner, and that takes the 5 corners of pcomp out of the fault runs.
- `out_of_reach` of `lp_idd_0dbm` held three sentences, where signoff reads the paths of three record files. The records are now files under `doc/records/`.

## With the whole core drawn

Drawing the driver and the interstage detuned the interstage low, and P1dB at ss_hot fell to 6.53 dBm with the tuning capacitors at their schematic size. The capacitors were cut to 21.25 um, and the sign-off run of commit c3b2f3e (whole core extracted) gives 7.27 dBm at ss_hot, the least of the five corners, against 7.41 dBm before drawing. `p1db_margin` holds by 0.27 dB. The steps are in the note on the pa_match layout.
