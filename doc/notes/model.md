# Behavioural model

The behavioural model of elbalun_pa is a memory polynomial on complex baseband envelopes at 2.45 GHz. The command bench `model` runs two transistor records at each corner, fits the model to one of them and compares its output P1dB with that of the other, which the fit has not seen (row `model_p1db`). The two-tone rows `imd3` and `imd5` are taken from the model. The equations are in `python/elbalun/model.py` and the bench is `benches/model.py`.

## Equations

    y(n) = sum over k = 1..K, m = 0..M-1 of a(k, m) x(n - m) |x(n - m)|^(k - 1)

x(n) is the envelope of the open-circuit voltage of the 50 ohm source and y(n) that of v(rfout) across the 50 ohm load, both as complex peak volts. n counts carrier periods (408 ps). Every order from 1 to K is kept, the even ones included, and each coefficient is complex, so the model holds AM-AM and AM-PM.

| Symbol | Value |
|---|---|
| K, orders | 7 |
| M, taps | 4 (1.6 ns) |
| coefficients | 28 complex |

The envelope sample n is the single-bin DFT at 2.45 GHz of the carrier period that begins at n (`spectrum.tone`, 64 points a period). The drive envelope is taken from v(env) times the source's sine carrier, built on the DFT's own grid, so both envelopes pass the same one-period filter. The sine's -90 degree phase goes into the coefficients.

Under CW drive of amplitude A, once every tap is filled, the output is y = sum over k of (sum over m of a(k, m)) A |A|^(k - 1).

## Fit

Both records are run on the same netlist at the same corner, each after its own trim search. The bench stops if the two searches pick different codes.

| Record | Deck | Drive | Use |
|---|---|---|---|
| multitone | `benches/model.sp` | envelope of random tones at multiples of 1/(88 ns) up to 40 MHz, seed 11, 216 cycles after 4 quiet ones | fitted, 220 periods |
| sweep | `benches/pcomp.sp` | the 18 levels of pcomp, -24 to 1.5 dBm | held out, its P1dB and its level powers up to -4.5 dBm compared with the model |

The multitone envelope has its peak at -4.5 dBm available, is faded in over 8 cycles, and goes negative where the carrier reverses, as the envelope of two tones does. It is written into the deck with one PWL point a carrier period by `python3 benches/model.py --pwl`, and a test checks that the deck and the script agree.

The multitone record peaks at -4.5 dBm (0.38 V open-circuit peak), which is 3.7 to 6.4 dB above the input P1dB at the five corners, and the model is used up to that level only.

The first M - 1 samples of each record serve only as history. The coefficients are solved by `numpy.linalg.lstsq` with every column of the basis scaled to unit norm, because the high orders are small beside the linear columns in norm and would otherwise fall under the rank threshold. The fit error is the normalised mean-square error 10 log10(sum |y - y_model|^2 / sum |y|^2) over the fitted samples. The standard error of each coefficient is sqrt(s^2 diag((B^H B)^-1)), where B is the basis and s^2 the residual power over N - 28 degrees of freedom.

## Orders and memory

K and M were chosen on the held-out sweep. The records of the five corners from the runs of commit 4b8d096 (core extracted) were fitted again on the multitone record alone for orders 5 to 9 and 1 to 6 taps, and each model was compared with the sweep of its corner. The table gives the worst over the five corners of the P1dB error and of the largest difference in output power at any level up to -4.5 dBm.

| K | M | P1dB error (dB) | Level error (dB) |
|---|---|---|---|
| 5 | 3 | 0.58 | 0.26 |
| 6 | 3 | 0.23 | 0.22 |
| 6 | 4 | 0.25 | 0.20 |
| 7 | 1 | 1.05 | 0.92 |
| 7 | 2 | 4.83 | 0.77 |
| 7 | 3 | 0.28 | 0.17 |
| 7 | 4 | 0.32 | 0.16 |
| 8 | 5 | 0.17 | 0.15 |
| 9 | 4 | 0.41 | 0.19 |
| 9 | 8 | 1.54 | not taken |

One and two taps cannot follow the record, and more than 5 taps or orders above 8 extrapolate poorly to the sweep's flat levels. K = 7 and M = 4 give a level error within 0.01 dB of the least with 28 coefficients. On the multitone record at tt their basis has a condition number of 2.2e6 at unit-norm columns, against 2.8e9 for K = 9 and M = 8, and no coefficient has a standard error above its value.

## Figures

| Figure | Definition |
|---|---|
| `fit_nmse_db` | fit error over the multitone record |
| `level_error_db` | largest difference between the model's steady output power and the sweep's at any level up to -4.5 dBm |
| `p1db_model_dbm` | output P1dB of the model under CW drive, on a grid from -24 to -4.5 dBm in 0.05 dB steps, by the compression rule of pcomp (gain of the two lowest levels, first 1 dB drop) |
| `p1db_transistor_dbm` | output P1dB of the sweep of the same run, all 18 levels, as pcomp gives it |
| `p1db_error_db` | absolute difference of the two, at most 1 dB (row `model_p1db`) |
| `ip1db_dbm` | input P1dB of the sweep |
| `ip1db_model_dbm` | input P1dB of the model |
| `backoff_dbm` | `ip1db_dbm` less 5 dB, the total available power of the two tones |
| `imd3_dbc`, `imd5_dbc` | two tones of the model at 2 MHz spacing at `backoff_dbm`, each product against the tone on its own side, the worse side |
| `trim_code` | code of the sweep's trim search |

The model's two-tone drive is x(n) = A (exp(-j pi f n T) + exp(j pi f n T)), with A the open-circuit amplitude of half the total power and f the spacing. The FFT spans one period of this envelope (1 us, 2450 samples), so its bins are 1 MHz apart and the tones fall on bins -1 and 1. One period of history goes in front, so the window is in steady state.

The bench also prints the coefficients with their standard errors, in columns without equal signs so that signoff does not read them as figures. It exits with status 1 when ngspice fails or prints an error line, when a record is missing, short, not finite or garbled, when the trim codes differ, and when the model does not compress by 1 dB up to -4.5 dBm. The trim search runs in both decks, and their codes must agree.

## Results

The results table of the README and the datasheet hold every corner from the last sign-off run. The refit of the 4b8d096 records above, with the bench as it stands, gave P1dB errors of 0.009, 0.316, 0.175, 0.060 and 0.165 dB at tt, ss_hot, ss_cold, ff_cold and ss_hot_lowrc, and level errors of 0.11 to 0.16 dB. The stretch row `imd3` (at most -30 dBc) is missed at tt and ff_cold, where the output pair sits below its gm3 zero crossing, and `imd5` (at most -42 dBc) at every corner but ff_cold. The two records take about 5 minutes at ss_hot with the core extracted, and the multitone record under 2 minutes of that.

## Planted replica slip

The planted fault `replica_base_short` draws the output replica's base with 8 fingers instead of 14, so the search runs out of range at code 7 and the output pair runs about 18% above its trim target. The model bench was run once on a copy with the patch applied, at tt and ss_hot, with the core extracted (`signoff sim ... model`, on commit f1eef95 with the patch).

| Figure | tt, clean | tt, slip | ss_hot, clean | ss_hot, slip |
|---|---|---|---|---|
| `trim_code` | 4 | 7 | 3 | 7 |
| `p1db_transistor_dbm` | 9.70 | 8.28 | 6.46 | 5.34 |
| `p1db_model_dbm` | 9.69 | 8.16 | 6.77 | 5.85 |
| `p1db_error_db` | 0.01 | 0.12 | 0.32 | 0.51 |
| `imd3_dbc` | -29.06 | -31.93 | -37.13 | -35.20 |
| `imd5_dbc` | -39.42 | -40.32 | -38.04 | -45.77 |

The clean figures at tt are the refit of the 4b8d096 records, and those at ss_hot the run of f1eef95. The slip moves the model's P1dB by 1.5 dB at tt and 0.9 dB at ss_hot and its IMD3 by 2 to 3 dB, and the row `p1db` catches it at ss_hot, where the transistors' P1dB falls below 6 dBm.

With the driver at twice its current the slip still moves the output bias and P1dB (8.73, 6.62, 7.93 and 6.52 dBm at tt, ss_hot, ss_cold and ss_hot_lowrc in the fault run of the CI run of commit 9c6d6df), but P1dB stays above the specification's 6 dBm, so the planted fault is now judged on the row `trim_code`, which fails with code 7 at every corner.

## Transistor two-tone

`make twotone` runs the command bench `twotone` of `benches/hand.toml` (`benches/twotone.py`) at one corner under signoff, tt unless `CORNER` names another, so the core is extracted wherever the configuration extracts it. The bench runs the sweep and the multitone record and fits the model exactly as the model bench does. It then drives the transistors with two tones at 2.449 and 2.451 GHz in `benches/twotone.sp`, 5 dB below the sweep's input P1dB in total, once on the whole chain and once on `build/notrap/elbalun_pa.sp`, the same top level with the trap instance deleted, at the same drive. The transient is 1.5 us at a maximum step of 10.2 ps, and the spectrum is taken by single-bin DFTs over 1 us after 0.5 us. The mean output power of the window's two halves, one beat each, must agree within 0.05 dB. Each two-tone run may take 5400 s in ngspice, because on the extracted core it can run past 25 minutes on a loaded machine, and the bench may take 230 minutes, the sum of its runs' limits. The bench prints IMD3 and IMD5 with and without the trap, the trap's benefit (the figure without the trap minus that with it) and the model's IMD at the same level. It is not part of CI, and its runs are listed in Runs made outside CI.

Before commit 7c35e67, `make twotone` ran the sweep, the multitone record and a single two-tone run with the trap at tt on the schematic from plain decks on the kit's tt library. The figures below come from that version.

With the fit held out from the sweep, the model gives IMD3 1.9 dB and IMD5 2.1 dB below the transistors' at 2 MHz spacing (commit 49f1a5d with this fit). The fit of commit 4b8d096, which included the sweep, gave 0.7 dB and 1.5 dB below them at 2 MHz, and 0.2 dB and 0.6 dB at 49 MHz. At 2 MHz the transistors' IMD3 is 0.95 dB higher on the upper side than on the lower. The time step accounts for 0.2 dB. The model's taps span 1.6 ns, so any memory of the bias feeds at envelope frequencies of a few MHz is outside its reach, and this has not been separated from the fit error.

## Design failures

### Fit record of sharp steps

The first fit record was a burst of 32 levels drawn from -24 to 1.5 dBm, each held for 3 to 10 cycles with 0.2 ns ramps, some off and some with the carrier reversed. At tt, extracted, the fit with K = 9 and M = 8 reached only -27.0 dB, a second burst of another seed was predicted to -17.9 dB, and the P1dB error swung from -12 to +0.8 dB over K from 5 to 11 and M from 1 to 16. The chain's envelope response spreads over about 8 periods, and the output stage's nonlinearity sits between the input tanks and the transformer. A step of the drive through such a chain is not a sum of delayed powers of that drive, so the polynomial cannot follow the edges, and the misfit of the edges bends its static curve. The burst was replaced by the multitone record, whose envelope stays within 40 MHz, and the same model then reached -42.4 dB held out.

The sweep alone does not excite the taps either. Fitted to it alone, the model predicted the multitone record to -23.9 dB (K = 9, M = 8), because all of the sweep's steps are rises of 1.5 dB.

### Fit over the whole sweep

With the whole sweep and the multitone record peaking at 1.5 dBm, the P1dB error was 0.20 dB at tt and 0.53 dB at ff_cold. The first two-tone run at tt on the schematic (commit 3eb2e3b) gave a model IMD3 of -29.26 dBc against -27.21 dBc of the transistors, and IMD5 of -37.35 against -34.95 dBc. The levels up to 8 dB of compression forced the polynomial into ripples of 0.1 dB and 2 degrees at the levels of back-off. The fit was ended at -4.5 dBm and the multitone record scaled to peak there. The P1dB error then fell below 0.07 dB at every corner, and the model's IMD3 came within 0.7 dB of the transistors'.

### Rank of the high orders

At K = 11 and M = 12, `lstsq` reported two coefficients short of full rank, because the columns of order 11 were 3e-5 of the linear ones in norm and the basis had a condition number of 9e12. The columns are now solved at unit norm, which brings it to 5e9.

### Fit on the sweep it is compared with

The first bench fitted K = 9 and M = 8 on the multitone record and the sweep up to -4.5 dBm together, and compared the model's P1dB with that same sweep. It met `model_p1db` within 0.07 dB at every corner, but the comparison could hardly fail, because the sweep's levels were among the fitted samples. A model with no memory at all passed it as well. The sweep is now held out, and the model is fitted on the multitone record alone. Fitted that way, K = 9 and M = 8 missed by 1.54 dB at ff_cold, because its high orders and long memory extrapolate badly from the multitone record to the flat levels of the sweep, so K and M were chosen again on the held-out sweep.
