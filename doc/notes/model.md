# Behavioural model

The behavioural model of elbalun_pa is a memory polynomial on complex baseband envelopes at 2.45 GHz. The command bench `model` fits it at each corner to two transistor records of its own run and compares its output P1dB with the transistors' (row `model_p1db`). The two-tone rows `imd3` and `imd5` are taken from the model. The equations are in `python/elbalun/model.py` and the bench is `benches/model.py`.

## Equations

    y(n) = sum over k = 1..K, m = 0..M-1 of a(k, m) x(n - m) |x(n - m)|^(k - 1)

x(n) is the envelope of the open-circuit voltage of the 50 ohm source and y(n) that of v(rfout) across the 50 ohm load, both as complex peak volts. n counts carrier periods (408 ps). Every order from 1 to K is kept, the even ones included, and each coefficient is complex, so the model holds AM-AM and AM-PM.

| Symbol | Value |
|---|---|
| K, orders | 9 |
| M, taps | 8 (3.3 ns) |
| coefficients | 72 complex |

The envelope sample n is the single-bin DFT at 2.45 GHz of the carrier period that begins at n (`spectrum.tone`, 64 points a period). The drive envelope is taken from v(env) times the source's sine carrier, built on the DFT's own grid, so both envelopes pass the same one-period filter. The sine's -90 degree phase goes into the coefficients.

Under CW drive of amplitude A, once every tap is filled, the output is y = sum over k of (sum over m of a(k, m)) A |A|^(k - 1).

## Fit

Both records are run on the same netlist at the same corner, each after its own trim search. The bench stops if the two searches pick different codes.

| Record | Deck | Drive | Part fitted |
|---|---|---|---|
| sweep | `benches/pcomp.sp` | the 18 levels of pcomp, -24 to 1.5 dBm | 448 periods, the 14 levels up to -4.5 dBm |
| multitone | `benches/model.sp` | envelope of random tones at multiples of 1/(88 ns) up to 40 MHz, seed 11, 216 cycles after 4 quiet ones | 220 periods |

The multitone envelope has its peak at -4.5 dBm available, is faded in over 8 cycles, and goes negative where the carrier reverses, as the envelope of two tones does. It is written into the deck with one PWL point a carrier period by `python3 benches/model.py --pwl`, and a test checks that the deck and the script agree.

The fit ends at -4.5 dBm (0.38 V open-circuit peak), which is 3.7 to 6.4 dB above the input P1dB at the five corners. The deeper levels of the sweep (down to 8 dB of compression) are left out, because a polynomial that must also follow them is bent at the levels of back-off (see the design failures below).

The first M - 1 samples of each record serve only as history. The coefficients are solved by `numpy.linalg.lstsq` with every column of the basis scaled to unit norm, because the columns of order 9 are 2e-4 of the linear ones in norm and would otherwise fall under the rank threshold. The fit error is the normalised mean-square error 10 log10(sum |y - y_model|^2 / sum |y|^2) over the fitted samples. The standard error of each coefficient is sqrt(s^2 diag((B^H B)^-1)), where B is the basis and s^2 the residual power over N - 72 degrees of freedom. The powers of |x| are strongly collinear, so single coefficients carry standard errors close to their own size, while the model's output is held to the fit error.

## Orders and memory

A second multitone record (seed 12) was run once at tt with the core extracted and held out. Each of the two records was fitted with the sweep and tested on the other, and the table gives the mean error on the record held out. The fit error is that of the bench's own records.

| K | M | Fit error (dB) | Held-out error (dB) | P1dB error (dB) |
|---|---|---|---|---|
| 7 | 4 | -37.3 | -36.7 | -0.06 |
| 7 | 8 | -43.9 | -43.4 | -0.02 |
| 8 | 8 | -46.7 | -44.6 | -0.06 |
| 9 | 4 | -38.1 | -36.9 | -0.08 |
| 9 | 6 | -44.6 | -42.9 | -0.06 |
| 9 | 8 | -48.0 | -45.5 | -0.06 |
| 9 | 10 | -49.2 | -46.4 | -0.06 |
| 10 | 8 | -48.7 | -45.3 | 0.02 |
| 11 | 8 | -49.2 | -44.8 | 0.02 |

Order 9 leaves the least error on the record held out, and order 10 and 11 only fit their own records better. Two more taps than 8 gain 0.9 dB held out and move no figure by more than 0.01 dB. The chain's envelope response spreads over about 8 periods (the balun, interstage and transformer), which 8 taps cover.

## Figures

| Figure | Definition |
|---|---|
| `fit_nmse_db` | fit error over both records |
| `p1db_model_dbm` | output P1dB of the model under CW drive, on a grid from -24 to -4.5 dBm in 0.05 dB steps, by the compression rule of pcomp (gain of the two lowest levels, first 1 dB drop) |
| `p1db_transistor_dbm` | output P1dB of the sweep of the same run, all 18 levels, as pcomp gives it |
| `p1db_error_db` | absolute difference of the two, at most 1 dB (row `model_p1db`) |
| `ip1db_dbm` | input P1dB of the sweep |
| `ip1db_model_dbm` | input P1dB of the model |
| `backoff_dbm` | `ip1db_dbm` less 5 dB, the total available power of the two tones |
| `imd3_dbc`, `imd5_dbc` | two tones of the model at 2 MHz spacing at `backoff_dbm`, each product against the tone on its own side, the worse side |
| `trim_code` | code of the sweep's trim search |

The model's two-tone drive is x(n) = A (exp(-j pi f n T) + exp(j pi f n T)), with A the open-circuit amplitude of half the total power and f the spacing. The FFT spans one period of this envelope (1 us, 2450 samples), so its bins are 1 MHz apart and the tones fall on bins -1 and 1. One period of history goes in front, so the window is in steady state.

The bench also prints the coefficients with their standard errors, in columns without equal signs so that signoff does not read them as figures. It exits with status 1 when ngspice fails or prints an error line, when a record is missing, short, not finite or garbled, when the trim codes differ, and when the model does not compress by 1 dB up to -4.5 dBm.

## Results

These are from `signoff sim signoff/elbalun_pa.toml model --corner CORNER --samples 0 -j 1` on commit 4b8d096, with pa_bias, pa_output and pa_trap extracted, two corners at a time on the shared 8-core machine.

| Figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_lowrc |
|---|---|---|---|---|---|
| `fit_nmse_db` | -47.98 | -50.75 | -50.22 | -46.02 | -49.61 |
| `p1db_model_dbm` | 9.638 | 6.501 | 7.901 | 9.862 | 7.421 |
| `p1db_transistor_dbm` | 9.697 | 6.456 | 7.877 | 9.920 | 7.360 |
| `p1db_error_db` | 0.058 | 0.045 | 0.024 | 0.058 | 0.062 |
| `ip1db_dbm` | -9.068 | -8.156 | -9.152 | -10.935 | -8.334 |
| `backoff_dbm` | -14.07 | -13.16 | -14.15 | -15.94 | -13.33 |
| `imd3_dbc` | -28.34 | -38.06 | -36.76 | -29.19 | -37.07 |
| `imd5_dbc` | -39.97 | -40.15 | -39.35 | -39.98 | -34.39 |
| `trim_code` | 4 | 3 | 3 | 4 | 4 |
| sweep, multitone (s) | 188, 106 | 197, 99 | 181, 91 | 189, 92 | 153, 62 |
| wall time (s) | 304 | 306 | 283 | 290 | 223 |

`model_p1db` is met at every corner. The stretch row `imd3` (at most -30 dBc) is missed at tt and ff_cold, where the output pair sits below its gm3 zero crossing, and `imd5` (at most -42 dBc) is missed at every corner. The multitone record costs under 2 minutes at ss_hot, extracted.

## Transistor two-tone

`make twotone` runs the same sweep and multitone record at tt on the schematic from plain decks on the kit's tt library (`benches/model.py --twotone`), fits the model, and then drives the transistors with two tones at 2.449 and 2.451 GHz in `benches/twotone.sp`, 5 dB below the sweep's input P1dB in total. The transient is 1.5 us at a maximum step of 10.2 ps, and the spectrum is taken by single-bin DFTs over 1 us after 0.5 us. The mean output power of the window's two halves, one beat each, must agree within 0.05 dB. It prints the transistors' IMD3 and IMD5 beside the model's at the same level. It is not part of CI, and its runs are listed in Runs made outside CI, under Two-tone IMD at tt.

On commit 4b8d096 the model gave IMD3 0.7 dB and IMD5 1.5 dB below the transistors' at 2 MHz spacing, and 0.2 dB and 0.6 dB below them at 49 MHz. At 2 MHz the transistors' IMD3 is 0.95 dB higher on the upper side than on the lower. The time step accounts for 0.2 dB. The model's taps span 3.3 ns, so any memory of the bias feeds at envelope frequencies of a few MHz is outside its reach, and this has not been separated from the fit error.

## Design failures

### Fit record of sharp steps

The first fit record was a burst of 32 levels drawn from -24 to 1.5 dBm, each held for 3 to 10 cycles with 0.2 ns ramps, some off and some with the carrier reversed. At tt, extracted, the fit with K = 9 and M = 8 reached only -27.0 dB, a second burst of another seed was predicted to -17.9 dB, and the P1dB error swung from -12 to +0.8 dB over K from 5 to 11 and M from 1 to 16. The chain's envelope response spreads over about 8 periods, and the output stage's nonlinearity sits between the input tanks and the transformer. A step of the drive through such a chain is not a sum of delayed powers of that drive, so the polynomial cannot follow the edges, and the misfit of the edges bends its static curve. The burst was replaced by the multitone record, whose envelope stays within 40 MHz, and the same model then reached -42.4 dB held out.

The sweep alone does not excite the taps either. Fitted to it alone, the model predicted the multitone record to -23.9 dB (K = 9, M = 8), because all of the sweep's steps are rises of 1.5 dB.

### Fit over the whole sweep

With the whole sweep and the multitone record peaking at 1.5 dBm, the P1dB error was 0.20 dB at tt and 0.53 dB at ff_cold. The first two-tone run at tt on the schematic (commit 3eb2e3b) gave a model IMD3 of -29.26 dBc against -27.21 dBc of the transistors, and IMD5 of -37.35 against -34.95 dBc. The levels up to 8 dB of compression forced the polynomial into ripples of 0.1 dB and 2 degrees at the levels of back-off. The fit was ended at -4.5 dBm and the multitone record scaled to peak there. The P1dB error then fell below 0.07 dB at every corner, and the model's IMD3 came within 0.7 dB of the transistors'.

### Rank of the high orders

At K = 11 and M = 12, `lstsq` reported two coefficients short of full rank, because the columns of order 11 were 3e-5 of the linear ones in norm and the basis had a condition number of 9e12. The columns are now solved at unit norm, which brings it to 5e9.
