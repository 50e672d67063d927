# Low-power supply current at 0 dBm: bias designs

First recorded attempt on the row `lp_idd_0dbm` (at most 7.0 mA while delivering 0 dBm into 50 ohm in the low-power mode). Five bias designs of the mode were run with `pcomp_lp` on the schematic, each a copy of the tree of commit 069b179 with one change. The runs marked long used the 20-level sweep of that time.

| Design | Replica in the mode | Driver leg in the mode | tt (mA) | ff_cold (mA) | ss_hot (mA) | lp_vmax_lv at tt (V) |
|---|---|---|---|---|---|---|
| 1 | 500 uA into 14 + 4 + 20 fingers (a switched stack of 20 fingers) | half | 7.54 | 7.65 | 7.99 (long) | 1.87 |
| 2 | 500 uA into 18 + 28 fingers | half | 7.51 | 7.59 | | 2.00 |
| 3 | 500 uA into 18 + 20 fingers | third | 7.13 (long) | 7.12 | 7.75 (long) | 2.06 |
| 4 | 237.5 uA into 18 fingers | half | 7.28 | 7.38 | 7.75 | 1.87 |
| 5 | 237.5 uA into 18 fingers | third | 6.87 (long) | 6.85 (long) | 7.50 (long) | 2.06 |

No design met 7.0 mA at ss_hot. Design 5, the only one under 7.0 mA at any corner, passes 1.98 V at the mode's P1dB. The output pair draws 4.9 mA at tt and 5.2 mA at ss_hot at 0 dBm out whatever its quiescent current, because the board's load line asks for about 3.3 mA of fundamental current a side. Design 4 was built first. The reasoning is in the note on the low-power mode.
