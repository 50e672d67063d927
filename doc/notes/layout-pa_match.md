# pa_match layout

The interstage match is four cap_mim_m3_1 in one row. The 32 by 32 um series capacitors sit at the two ends, with DP and DN on their met4 top plates and GOP and GON on their met3 bottom plates. The 21.25 by 21.25 um tuning capacitors sit in the middle, 3 um from the series capacitors, with DP and DN on their top plates. Their bottom plates are one sheet of met3 on VSS, so the differential current of the tuning pair crosses from one plate to the other, and only the common mode (the driver's second harmonic) returns to VSS. That sheet reaches the p+ tap ring below on an 8 um met3 tie, which steps down to met1 at the ring. A met4 strap 8 um wide joins each series top plate to its tuning top plate. `layout/pa_match.py` draws it as `$PYTHON_EXE layout/pa_match.py build/layout/pa_match.gds`.

The kit's centre-tapped inductor, which loads the driver's drains, has a SPICE model and no layout cell in this kit. It is its own leaf, `pa_tank` (`spice/pa_tank.sp`), and is simulated as the kit model in the whole-chain configuration. The leads from the inductor to the driver and to this block are top-level routes with estimated loads.

| Port | Layer | Where |
|---|---|---|
| DP, DN | met4 | straps between the series and tuning top plates, left and right |
| GOP, GON | met3 | 4 by 8 um landings on the outer edges of the series bottom plates |
| VSS | met1 | substrate ring |

The first layout passed the kit's KLayout deck, Magic's full rules and LVS without a change. The drawn area is 4497.2 um2.

## Extracted wiring capacitance

`signoff extract signoff/pa_match.toml pa_match` reports these wiring capacitances beside the four capacitors. The second column is the first layout, with the tuning capacitors at 22 um.

| Nets | Capacitance (fF) | At 22 um (fF) |
|---|---|---|
| DP to GOP, DN to GON | 88.0 | 88.0 |
| DP to VSS, DN to VSS | 45.6 | 48.5 |
| GOP to VSS, GON to VSS | 20.6 | 20.6 |
| DP to DN | 0.7 | 0.7 |

As on the trap, the kit's extraction rules count the met4 sheet over each capm as met4 to met3 overlap, although the capm lies between the two and is on the top plate's net. That puts about 4.3 % on the series capacitors and 5 % on the tuning capacitors beyond the model's own value. The full sheets are kept, because they keep the plates' series resistance low, which capacitance-only extraction would not show. The signed-off figures are those of the extracted netlist.

## Interstage detuned by the drawn core

With the tuning capacitors at 22 um, the size tuned on the schematic, drawing the interstage cost 0.57 dB of P1dB at ss_hot (6.84 dBm, `signoff sim signoff/elbalun_pa.toml pcomp --corner ss_hot`, with pa_match, pa_bias, pa_output and pa_trap extracted). Drawing the driver as well took it to 6.53 dBm, below the project's 7.0 dBm. The stage budget of that run (`make budget`) gave the driver -0.81 dB and the output stack -0.43 dB at the first level past P1dB, against -0.48 and -0.84 dB before drawing, so the loss is in the driver's swing. The extracted drain node carries about 0.1 pF more than the schematic's: 48.5 fF from the tuning plates, part of the 88 fF on the series plates, and 28.5 fF of the driver's own wiring, of which 12.7 fF is cascode drain to source and 10.1 fF drain to VCAS. The driver's drain junctions extract as the schematic gives them (29.0 um2 and 205.8 um a side), and its drain-to-gate wiring is 0.08 fF, so there was nothing in the driver's layout to mend. The interstage, which resonates below 2.45 GHz at the high-capacitance corners already on the schematic, was pushed further down, and ss_hot, the corner of least P1dB, is one of them.

The tuning capacitors were therefore made smaller, in the schematic and the layout alike. Smaller capacitors help the high-capacitance corner and cost the low one, and they raise the low-power mode's stress at the hand corner x_ff_hot (fast, 1.98 V, 85 C, low passives), where the interstage already resonates above the band. The runs below have the whole core extracted, and each is `signoff sim` of `pcomp` (`signoff/elbalun_pa.toml`) or `pcomp_lp` and `pcomp_lp_half` (`benches/hand.toml`) on a copy of the tree with one size. The stress is read at the first level at or past the mode's P1dB, on the sign-off grid and on the grid moved by half a step.

| Tuning side (um) | P1dB ss_hot (dBm) | P1dB ss_hot_lowrc (dBm) | Low-power stress at x_ff_hot, grid and half grid (V) |
|---|---|---|---|
| 22 | 6.53 | 7.81 | 1.834 |
| 21.25 | 7.27 | 7.73 | 1.900 and 1.929 |
| 21 | 7.43 | 7.69 | 1.965 and 1.937 |
| 20.5 | 7.68 | 7.58 | 2.022 and 1.995 |
| 20 | 7.80 | 7.41 | |

20.5 um was built first, for the least loss of P1dB over the two slow corners, and the hand run then read 2.022 V at x_ff_hot against 1.98 V (1.948 V before drawing). 21.25 um keeps that corner 0.05 V under the limit on both grids and leaves 0.27 dB over the project's 7.0 dBm at ss_hot. The sign-off run that `.ci/run` made on a fresh clone of commit c3b2f3e gives the same 7.27 dBm at ss_hot and 7.73 dBm at ss_hot_lowrc. Before drawing the least P1dB was 7.41 dBm at ss_hot, so drawing the driver and the interstage cost 0.14 dB there. The stage budget of that run's ss_hot record gives the driver -0.57 dB and the output stack -0.76 dB at the first level past P1dB (-8.5 dBm), so the output stack is again the larger share.

## Gain with the match extracted

`signoff run signoff/pa_match.toml` at commit 833b66e, with pa_match extracted and the rest of the chain on its schematic (pa_tank the kit model), gave the first column, and printed SIGNOFF PASS. The second is `signoff sim signoff/pa_match.toml gain --schematic` on the same tree.

| Corner | Match extracted (dB) | Schematic (dB) |
|---|---|---|
| tt | 21.52 | 21.59 |
| ss_hot | 18.32 | 19.33 |
| ss_cold | 20.93 | 21.83 |
| ff_cold | 22.77 | 22.32 |
| ss_hot_lowrc | 17.51 | 16.77 |

## Planted fault

`tests/faults/match_tuning_cap.patch` writes and draws the positive-side tuning capacitor with the series capacitor's side (32 by 32 um in place of 21.25 by 21.25 um). Schematic and layout agree, so DRC and LVS still pass, and the whole-chain gain row must fail. The tie's via stack was first 2.5 um tall, and the larger capacitor then came within 0.1 um of its via2 (capm.8 in Magic's full rules). The stack is now 1.2 um tall, which keeps the patched layout clean.
