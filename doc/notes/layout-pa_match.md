# pa_match layout

The interstage match is four cap_mim_m3_1 in one row. The 32 by 32 um series capacitors sit at the two ends, with DP and DN on their met4 top plates and GOP and GON on their met3 bottom plates. The 20.5 by 20.5 um tuning capacitors sit in the middle, 3 um from the series capacitors, with DP and DN on their top plates. Their bottom plates are one sheet of met3 on VSS, so the differential current of the tuning pair crosses from one plate to the other, and only the common mode (the driver's second harmonic) returns to VSS. That sheet reaches the p+ tap ring below on an 8 um met3 tie, which steps down to met1 at the ring. A met4 strap 8 um wide joins each series top plate to its tuning top plate. `layout/pa_match.py` draws it as `$PYTHON_EXE layout/pa_match.py build/layout/pa_match.gds`.

The kit's centre-tapped inductor, which loads the driver's drains, has a SPICE model and no layout cell in this kit. It is its own leaf, `pa_tank` (`spice/pa_tank.sp`), and is simulated as the kit model in the whole-chain configuration. The leads from the inductor to the driver and to this block are top-level routes with estimated loads.

| Port | Layer | Where |
|---|---|---|
| DP, DN | met4 | straps between the series and tuning top plates, left and right |
| GOP, GON | met3 | 4 by 8 um landings on the outer edges of the series bottom plates |
| VSS | met1 | substrate ring |

The first layout passed the kit's KLayout deck, Magic's full rules and LVS without a change. The drawn area is 4443.8 um2 with the tuning capacitors of 20.5 um.

## Extracted wiring capacitance

`signoff extract signoff/pa_match.toml pa_match` reported these wiring capacitances beside the four capacitors, with the tuning capacitors at their first size of 22 um.

| Nets | Capacitance (fF) |
|---|---|
| DP to GOP, DN to GON | 88.0 |
| DP to VSS, DN to VSS | 48.5 |
| GOP to VSS, GON to VSS | 20.6 |
| DP to DN | 0.7 |

As on the trap, the kit's extraction rules count the met4 sheet over each capm as met4 to met3 overlap, although the capm lies between the two and is on the top plate's net. That puts about 4.3 % on the series capacitors and 5 % on the tuning capacitors beyond the model's own value. The full sheets are kept, because they keep the plates' series resistance low, which capacitance-only extraction would not show. The signed-off figures are those of the extracted netlist.

## Interstage detuned by the drawn core

With the tuning capacitors at 22 um, the size tuned on the schematic, drawing the interstage cost 0.57 dB of P1dB at ss_hot (6.84 dBm, `signoff sim signoff/elbalun_pa.toml pcomp --corner ss_hot`, with pa_match, pa_bias, pa_output and pa_trap extracted). Drawing the driver as well took it to 6.53 dBm, below the project's 7.0 dBm. The stage budget of that run (`make budget`) gave the driver -0.81 dB and the output stack -0.43 dB at the first level past P1dB, against -0.48 and -0.84 dB before drawing, so the loss is in the driver's swing. The extracted drain node carries about 0.1 pF more than the schematic's: 48.5 fF from the tuning plates, part of the 88 fF on the series plates, and 28.5 fF of the driver's own wiring, of which 12.7 fF is cascode drain to source and 10.1 fF drain to VCAS. The driver's drain junctions extract as the schematic gives them (29.0 um2 and 205.8 um a side), and its drain-to-gate wiring is 0.08 fF, so there was nothing in the driver's layout to mend. The interstage, which resonates below 2.45 GHz at the high-capacitance corners already on the schematic, was pushed further down, and ss_hot, the corner of least P1dB, is one of them.

The tuning capacitors were therefore made smaller, in the schematic and the layout alike. The runs below have the whole core extracted, and each is `signoff sim signoff/elbalun_pa.toml pcomp` at the two corners of least P1dB on a copy of the tree with one size.

| Tuning side (um) | P1dB ss_hot (dBm) | P1dB ss_hot_lowrc (dBm) |
|---|---|---|
| 22 | 6.53 | 7.81 |
| 21 | 7.43 | 7.69 |
| 20.5 | 7.68 | 7.58 |
| 20 | 7.80 | 7.41 |

20.5 um gives the least loss of the two, since smaller capacitors help the high-capacitance corner and cost the low one. Before drawing the least P1dB was 7.41 dBm at ss_hot.

## Gain with the match extracted

`signoff run signoff/pa_match.toml` with pa_match extracted at 20.5 um and the rest of the chain on its schematic (pa_tank the kit model) gave the first column. The second is `signoff sim signoff/pa_match.toml gain --schematic` on the same tree.

| Corner | Match extracted (dB) | Schematic (dB) |
|---|---|---|
| tt | 21.55 | 21.18 |
| ss_hot | 19.39 | 19.86 |
| ss_cold | 21.88 | 22.32 |
| ff_cold | 22.34 | 21.73 |
| ss_hot_lowrc | 16.81 | 15.91 |

## Planted fault

`tests/faults/match_tuning_cap.patch` writes and draws the positive-side tuning capacitor with the series capacitor's side (32 by 32 um in place of 20.5 by 20.5 um). Schematic and layout agree, so DRC and LVS still pass, and the whole-chain gain row must fail. The tie's via stack was first 2.5 um tall, and the larger capacitor then came within 0.1 um of its via2 (capm.8 in Magic's full rules). The stack is now 1.2 um tall, which keeps the patched layout clean.
