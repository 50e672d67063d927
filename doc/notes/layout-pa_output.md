# pa_output layout

The common-source pair is two rows of 2 um by 0.15 um fingers, 36 two-finger cells a row, with the CSN source bus between the rows. Each cell shares its drain between its two fingers, and neighbouring cells share a CSN source. P and N cells alternate along a row and the lower row starts with N, so both devices have their centroid at the centre and each half of the block mirrors the other about the vertical centre line. A dummy finger closes each end of both rows. One p+ tap ring on VSS surrounds the pair.

The g5v0d10v5 cascodes sit above in two rows of 10 um by 0.5 um fingers, with the P cascode's 50 fingers a row on the left and the N cascode's on the right, under one hvi and one tap ring with a middle tap strip. Gate rails above and below each row carry VCAS to met4 rails at both sides, which come down to the 70 by 70 um MIM below the pair. Drains and sources of every row collect on met2 strips over the diffusion. Ten 1.2 um met3 straps a side join the cascode source strips, and the four nearest the centre also reach the thin drain strips (dp or dn). Nine 1.2 um met4 straps a side carry the cascode drains to the OUTP and OUTN buses at the top. `layout/pa_output.py` draws it as `$PYTHON_EXE layout/pa_output.py build/layout/pa_output.gds`.

| Port | Layer | Where |
|---|---|---|
| OUTP, OUTN | met4 | buses along the top edge, left and right |
| GOP, GON | met3 | straps beside the thin ring, left and right |
| CSN | met2 | bus between the thin rows, out to both sides |
| VCAS | met4 | rails down both sides |
| VSS | met1 | thin ring |
| dp, dn | met3 | straps over the thin rows |

The drawn area is 9960 um2 against the 0.02 mm2 budget. The extracted wiring is 1259 fF, of which 523 fF is VCAS to VSS beside the MIM and 173 fF a side is drain to source of the cascodes. Both sides extract the same to within 0.4 fF, except GOP to VSS (14.7 fF) against GON to VSS (12.6 fF).

## Gain with the extracted stage

Figures are from `signoff run signoff/pa_output.toml`, with pa_output extracted and the rest of the chain on its schematic, and from `signoff sim ... --schematic` for comparison.

| Corner | Extracted (dB) | Schematic (dB) |
|---|---|---|
| tt | 22.54 | 21.91 |
| ss_hot | 18.98 | 18.63 |
| ss_cold | 21.38 | not run |
| ff_cold | 23.99 | not run |
| ss_hot_lowrc | 19.22 | not run |

## Dummy fingers kept by LVS

The dummies were first drawn with their gates on VSS and both sides on CSN. LVS reported a third nfet_01v8 group, because signoff drops a device only when its drain, gate and source are all one net. The dummy gates now tie through li to their own outer CSN column. Their gate-to-source voltage is zero as before.

## Contacts at ring corners

Each side of a tap ring was drawn as its own strip with its own licon and mcon arrays, so the arrays overlapped where strips met. KLayout reported non-rectangular licon, over-long mcon and contact spacing at every corner and at the ends of the middle strip of the cascode ring. The side strips now keep their contacts clear of the ends, and only the strips that run through a corner contact it.

## Via1 outside the CSN bus

The via1 array of the CSN bus was sized on the met1 bus, which is 0.1 um taller than the met2 bus above it, so the outer vias lacked met2 enclosure (m2.4). The array is now sized on the met2 bus.
