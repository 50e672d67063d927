# Low-power supply current at 0 dBm: built design

Third recorded attempt on the row `lp_idd_0dbm`. The design built with the margin work cuts the mode's always-on driver branch from 37.5 to 25 uA, which saves about 0.3 mA at 0 dBm, and keeps 29 of the 42 replica fingers on in the mode, which the mode's stress row needs (note on the low-power mode). `signoff sim benches/hand.toml pcomp_lp` at commit 0db0d70, with pa_bias, pa_output and pa_trap extracted and the driver and interstage on their schematics:

| Corner | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|
| supply current at 0 dBm out (mA) | 7.15 | 7.96 | 7.34 | 6.98 | 7.15 |
| the first build, sign-off run of f5c88d8 (mA) | 7.31 | 7.94 | 7.34 | 7.22 | 7.23 |

Only ff_cold meets 7.0 mA. A smaller replica share in the mode, 27 of 42 fingers, gave 7.05 mA at tt and 7.90 mA at ss_hot on the schematic, but the output gates then passed 1.98 V at the mode's P1dB at x_ff_hot (2.04 V, note on the low-power mode). The mode's bias is held between that stress row and `lp_iq`.
