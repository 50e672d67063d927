# Low-power mode

## Design

LP (active high, written by pa_ctrl only while EN is low) halves the two mirrored currents that set the stage currents in pa_bias. The pfet_01v8 source of the replica (525 uA) and the driver bias leg (75 uA) are each split into two halves of equal fingers. Each half feeds its load through a pfet_g5v0d10v5 in its own n-well tied to its source. The switch of one half has its gate on LP and the twin of the other half has its gate on VSS, so both halves see the same drain voltage in the nominal mode and the split costs no matching. With LP high the replica carries 237.5 uA instead of 500 uA (the 25 uA of the level shift still flows), so the output pair runs near half its quiescent current, and the driver diode carries 37.5 uA. The code found by the trim search with LP low is kept while LP rises. pa_driver, pa_match, pa_output and pa_trap are unchanged.

The thick pmos sits at the drain side of each half because its gate then has the full supply above its source. An nfet_g5v0d10v5 there would have its source at repd (1.31 V at ss_cold) or drvg (0.93 V), too little gate drive at 1.62 V. At ss_cold the replica halves' drains sit at 1.36 V, 0.26 V below the supply, against 0.31 V before the split.

| Figure, schematic at tt | Nominal | Low power |
|---|---|---|
| output pair quiescent current (mA) | 3.79 | 1.83 |
| quiescent supply current with IREF (mA) | 7.88 | 4.08 |
| small-signal gain, main bench (dB) | 20.19 | 12.44 |
| supply current at 0 dBm out (mA) | 9.72 | 7.28 |
| output P1dB (dBm) | 9.68 | 11.67 |
| replica loop phase margin (deg) | 77.4 | 79.9 |

These are `signoff sim signoff/elbalun_pa.toml BENCH --corner tt --schematic --samples 0` runs of iq, iq_lp, main, pcomp, pcomp_lp, bias_loop and bias_loop_lp on the tree of commit 069b179. Figures with the core extracted are in the datasheet.

## With the core extracted

The sign-off runs of commits 8c9c8f3 and f5c88d8, with pa_bias, pa_output and pa_trap extracted, give these figures of the mode at the five corners (`signoff run signoff/elbalun_pa.toml` under `.ci/run`). The two runs agree on every figure of the table.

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

## Switched stack of the plan

The plan's stack was a copy of the replica at code 4 (18 fingers) with its own cascode and a thick-oxide switch at its base. With 18 fingers the output pair came out at 51.5 % of its nominal current (1.955 mA at tt), because the CSN bond wire's 0.77 ohm degenerates the output pair by 2.9 mV at the nominal current and by half that in the mode. The base switch dropped 3.7 mV and a switch under the cascode 48 mV, each costing a few percent of the stack's current. Twenty fingers brought the pair to 1.89 mA and the mode's quiescent current to 4.40 mA at tt, against 4.08 mA with the halved replica current.

## Run limit of the mode's sweep

The mode's sweep runs deeper into compression, where the solver takes shorter steps. Beside five other runs, `pcomp_lp` at ss_hot passed the 10 minutes that pcomp had, and signoff voided it. Its limit is now 20 minutes, and pcomp's 15. In the sign-off run of f5c88d8 the five `pcomp_lp` runs took 5.0 to 5.4 minutes each.
