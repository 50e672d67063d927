# Low-power mode

## Design

LP (active high, written by pa_ctrl only while EN is low) cuts part of the two mirrored currents that set the stage currents in pa_bias. The pfet_01v8 source of the replica (525 uA, 42 fingers of 12.5 uA) is split into an always-on branch of 29 fingers and a switched branch of 13. The driver bias leg (150 uA) is split into an always-on branch of 25 uA and a switched branch of 125 uA. Each branch feeds its load through a pfet_g5v0d10v5 in its own n-well tied to its source, sized to its branch current. The switched branches have their switch gates on LP and the always-on branches on VSS, so both branches of a leg see the same drain voltage in the nominal mode. With LP high the replica carries 337.5 uA instead of 500 uA (the 25 uA of the level shift still flows), so the output pair runs at 68 % of its quiescent current, and the driver diode carries 25 uA, a sixth of its nominal current. The code found by the trim search with LP low is kept while LP rises. pa_driver, pa_match, pa_output and pa_trap do not change with the mode.

The mode was first built with equal halves of both legs (the replica at 237.5 uA and the driver leg at 37.5 uA in the mode). The section Stress at the mode's P1dB gives the reason for the present split, which came with the driver current of the margin work (note P1dB margin).

The thick pmos sits at the drain side of each branch because its gate then has the full supply above its source. An nfet_g5v0d10v5 there would have its source at repd (1.31 V at ss_cold) or drvg (0.93 V), too little gate drive at 1.62 V.

| Figure, core extracted, tt | Nominal | Low power |
|---|---|---|
| output pair quiescent current (mA) | 3.79 | 2.58 |
| quiescent supply current with IREF (mA) | 10.93 | 4.39 |
| small-signal gain, main bench (dB) | 21.02 | 12.81 |
| supply current at 0 dBm out (mA) | 12.74 | 7.15 |
| output P1dB (dBm) | 10.12 | 12.26 |
| replica loop phase margin (deg) | 76.3 | 77.3 |

These are `signoff sim` runs of iq, iq_lp, main, pcomp, pcomp_lp, bias_loop and bias_loop_lp at tt on the tree of commit 0db0d70, with pa_bias, pa_output and pa_trap extracted and the driver and interstage on their schematics. The first build's figures on the schematic (commit 069b179) were 1.83 mA, 4.08 mA, 12.44 dB, 7.28 mA, 11.67 dBm and 79.9 degrees in the mode.

## First build with the core extracted

The sign-off runs of commits 8c9c8f3 and f5c88d8, with pa_bias, pa_output and pa_trap extracted, gave these figures of the mode as first built (equal halves) at the five corners (`signoff run signoff/elbalun_pa.toml` under `.ci/run`). The two runs agree on every figure of the table.

| Row | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc | Limit |
|---|---|---|---|---|---|---|
| lp_idd_0dbm (mA) | 7.31 | 7.94 | 7.34 | 7.22 | 7.23 | at most 7.0 |
| lp_iq (mA) | 4.08 | | | | | at most 4.5 |
| lp_p1db (dBm) | 12.46 | 9.01 | 10.33 | 14.07 | 9.75 | at least 0 |
| lp_vmax_lv (V) | 1.89 | 1.59 | 1.71 | 2.03 | 1.66 | at most 1.98 |
| lp_vmax_hv (V) | 3.74 | 2.67 | 2.82 | 4.93 | 2.82 | at most 5.5 |
| lp_k_cm | 10.7 | 21.3 | 17.7 | 4.94 | 10.6 | above 1 |
| lp_bias_loop_pm (deg) | 78.7 | 81.7 | 81.0 | 78.5 | 81.0 | at least 45 |
| main_lp (dB) | 8.04 | 8.91 | 8.50 | 7.32 | 8.82 | at least 3 |

The nominal mode draws 9.19 to 9.90 mA at 0 dBm out in the same run (9.66 mA at tt, 9.78 mA at ss_hot), so the mode saves 19 % at ss_hot to 27 % at ff_cold. Extraction adds 0.19 mA at ss_hot to the schematic's figure and raises the mode's P1dB at ff_cold from 12.84 to 14.07 dBm, where the output gates then reach 2.03 V against CSN at the +1.5 dBm level, the first at or above the mode's input P1dB of +0.10 dBm. The stress rows in the mode gave 1.86 to 2.06 V at tt or ff_cold on the schematic for every one of the five designs below, and the built design gave the lowest. Both `lp_idd_0dbm` and `lp_vmax_lv` stay pending.

## Expansion before compression

With the output pair at half its quiescent current the chain expands by 3 to 4 dB before it compresses (13.1 dB of small-signal gain rising to 16.5 dB at tt on the schematic), so the 1 dB point lies deep in saturation, above the nominal mode's. At ss_hot the 18-level sweep of the nominal mode (up to 1.5 dBm available) ended 0.95 dB below the small-signal gain and did not bracket the point. The mode's sweep has two more levels, up to 4.5 dBm (`stepped.LOW_POWER_LEVELS_DBM`). At the mode's P1dB the output gates swing about 1.13 V about their bias at tt, and the largest nfet_01v8 stress is the output gate against CSN (1.87 V at tt), close to the 1.98 V limit.

## Supply current at 0 dBm

The mode's goal is 7.0 mA at every corner while delivering 0 dBm into 50 ohm. The schematic misses it at every corner. Five designs were run on the schematic with `pcomp_lp` (copies of the tree of commit 069b179 with one change each; the runs marked long used the 20-level sweep).

| Attempt | Replica in the mode | Driver leg in the mode | tt | ff_cold | ss_hot | lp_vmax_lv at tt (V) |
|---|---|---|---|---|---|---|
| 1, the plan | 500 uA into 14 + 4 + 20 fingers (a switched stack of 20 fingers) | half | 7.54 | 7.65 | 7.99 (long) | 1.87 |
| 2 | 500 uA into 18 + 28 fingers | half | 7.51 | 7.59 | | 2.00 |
| 3 | 500 uA into 18 + 20 fingers | third | 7.13 (long) | 7.12 | 7.75 (long) | 2.06 |
| 4, built | 237.5 uA into 18 fingers | half | 7.28 | 7.38 | 7.75 | 1.87 |
| 5 | 237.5 uA into 18 fingers | third | 6.87 (long) | 6.85 (long) | 7.50 (long) | 2.06 |

Supply current in mA at 0 dBm out. Attempt 2 shows that the output pair's current at 0 dBm hardly depends on its quiescent current, because the fixed load line asks for about 3.3 mA of fundamental current a side. The pair draws 4.9 mA at tt and 5.2 mA at ss_hot there, above the 4.0 to 4.3 mA of a pure class-B pair. Attempts 3 and 5 show that a smaller driver bias lowers the current by 0.4 mA, but the chain then reaches its P1dB at a higher drive and the output gates pass 1.98 V. A smaller driver bias also saves less at ss_hot, where the mode's gain is only 8.7 dB and the driver is driven hard at 0 dBm out. Halving the replica current (attempt 4) saves 0.26 mA of bias current at every level over the plan's switched stack, keeps the replica cascode at the output cascodes' density in the mode, and halves the replica loop's gain, so it was built.

The best design that keeps the stress limit is attempt 4, with 7.75 mA at ss_hot on the schematic. The row `lp_idd_0dbm` stays pending with that analysis. A lower figure needs a higher drain load or less gate swing at the output, which pa_bias alone cannot give.

A higher load line is the second attempt: the output transformer's secondary cut from 3.25 nH to 2.6 and 2.17 nH, a load 1.25 and 1.5 times higher at the drains. On the built design with the core extracted it saved 0.2 to 0.4 mA at 0 dBm in the mode, leaving ss_hot at 7.73 and 7.58 mA, and cost the nominal mode 0.30 and 0.72 dB of P1dB at ss_hot. The third attempt is the design now built (next section), whose smaller driver branch in the mode saves about 0.3 mA at 0 dBm. With the core extracted it draws 7.15 mA at tt, 7.96 at ss_hot, 7.34 at ss_cold, 6.98 at ff_cold and 7.15 at ss_hot_lowrc (`signoff sim benches/hand.toml pcomp_lp` at commit 0db0d70). The row keeps its 7.0 mA and is marked out of reach with these three records (`doc/records/`), so it is printed as unmet with its best figure.

## Stress at the mode's P1dB

The row `lp_vmax_lv` reads the largest nfet_01v8 stress at the first sweep level at or past the mode's input P1dB. On the 1.5 dB grid of the first build that level lay 1.4 dB past P1dB at ff_cold, where the output gates reached 2.03 V against CSN. Both sweeps now step by 0.5 dB from 1 dB below the lowest to 2 dB above the highest input P1dB expected at the CI corners (-13 to -4.5 dBm in the nominal mode, -3 to +6 dBm in the mode), and `pcomp.py` fails a run whose reading lies more than one fine step past P1dB. On that grid alone the first build read 1.91 V at ff_cold.

The grid did not close the hand corner x_ff_hot (fast, 1.98 V, 85 C, low passives), where the mode expands by more than 4 dB and its input P1dB lies near +2.3 dBm. A larger share of the replica in the mode lessens the expansion, but `lp_iq` allows little more current. These runs are copies of the tree with pa_bias on its schematic, `signoff sim benches/hand.toml pcomp_lp --corner x_ff_hot` and `iq_lp` at tt:

| Replica fingers on in the mode | Driver leg in the mode | x_ff_hot (V) | lp_iq at tt (mA) |
|---|---|---|---|
| 21 of 42, first build | 37.5 uA | 2.02 at +3.0 dBm and 2.12 at +4.5 dBm (core extracted, 1.5 dB grid) | 4.08 |
| 24 of 42 | 37.5 uA | 2.00 | 4.40 |
| 27 of 42 | 25 uA | 2.04 | 4.17 |
| 28 of 42 | 25 uA | 2.00 | 4.28 |
| 29 of 42, built | 25 uA | 1.95 | 4.38 |
| 30 of 42 | 25 uA | | 4.49 |

The 24-finger split was also drawn and run with the core extracted, and read 2.00 V at x_ff_hot. Cutting the mode's driver branch from 37.5 to 25 uA pays for the replica's larger share, and it also lowers the current at 0 dBm. 30 fingers leave only 0.01 mA to the row. With the built design and the core extracted, the mode reads 1.95 V at x_ff_hot and 1.61 to 1.75 V at the CI corners (`pcomp_lp` at commit 0db0d70). Drawing the driver and the interstage moved that corner with the interstage's tuning. With the tuning capacitors cut to 20.5 um it read 2.02 V, and at the 21.25 um now built it reads 1.90 V on the sign-off grid and 1.93 V on the grid moved by half a step (commit 833b66e, note pa_match layout).

## Switched stack of the plan

The plan's stack was a copy of the replica at code 4 (18 fingers) with its own cascode and a thick-oxide switch at its base. With 18 fingers the output pair came out at 51.5 % of its nominal current (1.955 mA at tt), because the CSN bond wire's 0.77 ohm degenerates the output pair by 2.9 mV at the nominal current and by half that in the mode. The base switch dropped 3.7 mV and a switch under the cascode 48 mV, each costing a few percent of the stack's current. Twenty fingers brought the pair to 1.89 mA and the mode's quiescent current to 4.40 mA at tt, against 4.08 mA with the halved replica current.

## Run limit of the mode's sweep

The mode's sweep runs deeper into compression, where the solver takes shorter steps. Beside five other runs, `pcomp_lp` at ss_hot passed the 10 minutes that pcomp had, and signoff voided it. Its limit is now 20 minutes, and pcomp's 15. In the sign-off run of f5c88d8 the five `pcomp_lp` runs took 5.0 to 5.4 minutes each.
