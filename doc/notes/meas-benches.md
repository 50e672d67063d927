# Measurement of compression, HD3 and stability

The benches pcomp, hd3 and stab measure elbalun_pa on its evaluation board after the trim search of `benches/trim.ctl`. Their figures are computed in Python by the measurement package `python/elbalun/`, which is product code with its own tests under `tests/`. Every function of the package raises `MeasurementError` on missing, non-finite or unreadable input, so a figure is never printed from partial data.

## Measurement package

| Module | Contents |
|---|---|
| `wrdata` | reader for ngspice `wrdata` files written with `wr_vecnames` set, complex vectors as two columns |
| `spectrum` | complex tone amplitude by a single-bin DFT over a whole number of periods, harmonics, HD3 in dBc, two-tone products and IMD in dBc, time averages |
| `compression` | small-signal gain, input and output P1dB, per-level figures taken at or up to P1dB |
| `power` | dBm and watts, load power, source amplitude for an available power, PAE |
| `stability` | Rollett K and abs(delta), mixed-mode conversion of a four-port in scikit-rf |
| `picks` | least and largest value of a list |
| `stepped` | the level plan of the pcomp drive, the per-level figures of its record and the highest level that keeps the stress limits, shared by pcomp, hd3, model and stress |
| `sweep` | decks of command benches built from the bench templates with signoff's header and their parameters set, and ngspice runs in folders of their own under a time limit |
| `model` | the memory-polynomial model of the chain: envelopes, fit, P1dB and two-tone IMD |

The DFT resamples the record onto 64 points a period by linear interpolation, because ngspice steps are not uniform. The tone amplitude is the peak value, so a 1 V peak sine across 50 ohm reads 10 dBm.

The compression module takes the small-signal gain as the mean gain of the two lowest levels, which must agree within 0.25 dB. The input P1dB is where the gain first falls 1 dB below that, interpolated linearly in input dBm between the two levels around the crossing, and the output P1dB is the input P1dB plus the small-signal gain less 1 dB. An error is raised when no level reaches the 1 dB point, when a level is missing or not finite, and when the input levels do not rise. Stress figures are the largest (or least) value over every level up to the first level at or above the input P1dB, so a sweep with coarser steps can only read higher stress. The first grid with fine steps spaced its two lowest levels 4 dB apart, and the low-power mode, which already expands there, failed the 0.25 dB test at five of six corners. The two lowest levels are again 1.5 dB apart.

The mixed-mode conversion takes single-ended ports in the order INP, INN, OUTP, OUTN, with 100 ohm differential and 25 ohm common-mode references.

## pcomp

The chain sits on the board of `board/board.sp`, driven by a 50 ohm source and loaded by 50 ohm. The source is an open-circuit sine whose envelope is a PWL of 24 levels from -24 to -1.5 dBm available power: -24, -22.5, -19.5 and -16.5 dBm, then 0.5 dB steps from -13 to -4.5 dBm, then -3 and -1.5 dBm. The low-power deck has 28 levels up to +7.5 dBm, with 0.5 dB steps from -3 to +6 dBm. The fine steps run from 1 dB below the lowest to 2 dB above the highest input P1dB expected at the CI corners in each mode, so the stress rows read at most one fine step past P1dB, and `pcomp.py` fails a run whose reading lies further past it (`read_past_p1db_db`). Each level lasts 40 cycles of 2.45 GHz with a 0.2 ns ramp (the first 64), after 4 quiet cycles, so the nominal transient is 403 ns long at a maximum step of 10.2 ps (1/40 of a period). The same table is held in the `stepped` module, and a test checks that the deck and the module agree.

RF is held off by the parameter `rf` during the trim search and switched on by `alterparam` after it, because the trim transients run the whole deck for 2 us and would otherwise measure the quiescent current under drive.

Each level is measured over its last 12 cycles. The output tone must agree within 0.1 dB with the 12 cycles before, or the level is reported as not settled. The supply power is the average of v(vbat) times the sum of the two VDD bond-wire currents, i(vict) and the IREF current (ammeter `viref`). The 100 nF board capacitor is behind the bond wires and is therefore not counted as supply current during a level.

| Figure | Definition |
|---|---|
| `op1db_dbm`, `ip1db_dbm` | output and input (available) power at 1 dB compression |
| `gain_db` | small-signal gain from the two lowest levels |
| `pae_pct` | (Pout - Pin) / Pdc at P1dB, Pdc interpolated at the input P1dB |
| `pdc_mw` | supply power at P1dB |
| `vmax_lv_v` | largest voltage between any two terminals of the four nfet_01v8 of the driver and output stage |
| `vmax_hv_v` | the same for the four g5v0d10v5 cascodes |
| `driver_vds_min_v` | least drain-source voltage of the driver nfet_01v8 |
| `trim_code` | code chosen by the trim search |

The terminal lists of the stressed devices are kept in the `stepped` module. A test compares them with the instances in `spice/pa_driver.sp` and `spice/pa_output.sp`, so a renamed node fails the tests rather than dropping out of the stress figure. An extracted netlist will name the internal drains differently, and the lists must then be extended.

## hd3

hd3 is a command bench. It builds its decks from `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and a top level, runs ngspice in a folder of its own under `$SIGNOFF_DIR`, and exits with status 1 when ngspice fails, prints an error line, chooses no trim code, or leaves a file that cannot be read.

The sweep is `benches/pcomp.sp` itself with the trap netlist, evaluated by the same functions as pcomp. The back-off input power is the input P1dB less 5 dB. `benches/hd3.sp` then drives one tone at that power, once with `spice/elbalun_pa.sp` and once with `build/notrap/elbalun_pa.sp`, each after its own trim search. The run is 92 cycles at a maximum step of 4.08 ps (1/100 of a period). The output tone must agree within 0.05 dB between cycles 60 to 76 and 76 to 92, and the spectrum is taken over the second window.

| Figure | Definition |
|---|---|
| `improvement_db` | `hd3_notrap_dbc` minus `hd3_trap_dbc`, positive when the trap helps |
| `hd3_trap_dbc`, `hd3_notrap_dbc` | third harmonic of the load voltage against the fundamental |
| `cm2_gate_mv` | peak 2f0 amplitude of the common mode of GOP and GON, trap netlist |
| `cm2_csn_mv` | peak 2f0 amplitude at CSN, trap netlist |
| `backoff_dbm` | input power of both HD3 runs |

The same two 2f0 figures are printed for the netlist without the trap, with `_notrap` in their names. Halving the maximum step and setting reltol to 1e-4 moved `hd3_trap_dbc` by 0.2 dB at -48 dBc in one check at tt, which is taken as the resolution of `improvement_db`.

## stab

The chip is placed with its six bond wires and the board supply, and the four RF ports are at the board ends of the INP, INN, OUTP and OUTN wires. Each port has a 10 uF DC block. The output drains are fed from vbat through `vict` and a 100 uH ideal choke each, and the inputs return to ground through 100 uH as the balun centre tap does. The ngspice `sp` analysis runs from 0.1 to 10 GHz in 10 MHz steps.

A current kick into CSN follows with no RF. A 4 V pulse of 200 ps with 50 ps edges through 5 kohm injects about 0.8 mA at 10 ns. The kick is held off during the trim search in the same way as the RF of pcomp. The 5 kohm source loads CSN much less than the 300 ohm of its parallel resonance with the trap branch, so it hardly damps the ring it measures.

| Figure | Definition |
|---|---|
| `k_dm_min`, `k_cm_min` | least Rollett K over the band, differential and common mode |
| `delta_dm_max`, `delta_cm_max` | largest abs(delta) over the band |
| `cm_decay_db` | first peak of the deviation of v(CSN) from its value before the kick (0 to 2 ns after it) over the largest deviation from 19 to 21 ns after the kick, in dB |
| `cm_decay_gate_db` | the same for the common mode of GOP and GON |

The project row `cm_decay` requires `cm_decay_db` of at least 20 dB at every corner. A ring at 3.4 GHz passes only when its Q is below about 90.

The kick is integrated with the gear method at a 2.5 ps maximum step. In the sign-off run of commit 8c9c8f3 the stab run at ss_cold, with the trapezoidal rule and a 10 ps step, never finished: once the ring had died out, 26 ns into the run, the step fell to 0.08 to 1.4 ps while every saved node stayed flat, and the run passed its 10 minutes. The gear method finished it in 45 s. Gear damps a ring by itself, by about 19 dB over the 20 ns window for an undamped 3.4 GHz ring at a 10 ps step, which could let a ring that does not decay pass the row, so the step is 2.5 ps, where that damping is under 0.3 dB. Both methods read `cm_decay_db` near 120 to 128 dB at tt (121.1 dB trapezoidal at 10 ps, 127.8 dB gear at 2.5 ps, `signoff sim signoff/elbalun_pa.toml stab --corner tt --samples 0`), which is the solver's floor rather than the ring, far above the 20 dB of the row. Each stab run took about 2 minutes, five at a time.
