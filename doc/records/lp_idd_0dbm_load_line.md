# Low-power supply current at 0 dBm: load line

Second recorded attempt on the row `lp_idd_0dbm`. A higher load at the drains asks the output pair for less fundamental current at 0 dBm out. The board's output transformer had its secondary cut from 3.25 nH to 2.6 and 2.17 nH, a load 1.25 and 1.5 times higher at the drains, on copies of the tree of commit 0db0d70 with pa_bias, pa_output and pa_trap extracted (`signoff sim signoff/elbalun_pa.toml pcomp_lp --corner tt,ss_hot,ff_cold` and `pcomp --corner ss_hot`). The ff_cold run with 2.17 nH put the mode's P1dB below the fine steps of its sweep, and its figures were read again from its record with the `pcomp.py` that withholds only the stress figures in such a case.

| Secondary | 3.25 nH, built | 2.6 nH | 2.17 nH |
|---|---|---|---|
| supply current at 0 dBm out in the mode, tt (mA) | 7.15 | 6.94 | 6.80 |
| the same, ss_hot (mA) | 7.96 | 7.73 | 7.58 |
| the same, ff_cold (mA) | 6.98 | 6.75 | 6.61 |
| nominal output P1dB at ss_hot (dBm) | 7.41 | 7.11 | 6.69 |

The higher load saves 0.2 to 0.4 mA at 0 dBm in the mode, which still leaves ss_hot above 7.0 mA, and costs 0.3 and 0.7 dB of the nominal P1dB at ss_hot, against the 1 dB of the row `p1db_margin`. An earlier scan of the same kind on the landed low-power mode gave 0.24 and 0.40 mA and 0.24 and 0.65 dB. The transformer keeps its 3.25 nH secondary.
