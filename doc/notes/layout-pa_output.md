# pa_output layout

The common-source pair is two rows of 2 um by 0.15 um fingers, 36 two-finger cells a row, with the CSN source bus between the rows. Each cell shares its drain between its two fingers, and neighbouring cells share a CSN source. P and N cells alternate along a row and the lower row starts with N, so both devices have their centroid at the centre and each half of the block mirrors the other about the vertical centre line. A dummy finger closes each end of both rows. One p+ tap ring on VSS surrounds the pair.

The g5v0d10v5 cascodes sit above in two rows of 10 um by 0.5 um fingers, with the P cascode's 50 fingers a row on the left and the N cascode's on the right, under one hvi and one tap ring with a middle tap strip. Gate rails above and below each row carry VCAS to met4 rails at both sides. VCAS has no decoupling MIM in this block (note "Common mode unstable with VSS bonded"). Drains and sources of every row collect on met2 strips over the diffusion, the sources on the lower half of the finger and the drains on the upper half. The met1 column of each cascode source runs over the lower half of its finger only, and that of each drain over the upper half only, so that the two never face each other along the finger. The li columns still run the whole finger. Ten 1.2 um met3 straps a side join the cascode source strips, and the four nearest the centre also reach the thin drain strips (dp or dn). Nine 1.2 um met4 straps a side carry the cascode drains to the OUTP and OUTN buses at the top. Each met3 strap narrows to 0.5 um where it crosses the drain strip of the lower row, and each met4 strap narrows to 0.5 um where it crosses the source strip of the upper row.

The drain snubbers sit at the outer ends of the output buses. Each 9.5 by 9.5 um MIM lies under its bus, which is its top plate, with its met3 bottom plate (snp or snn) 1.2 um above the met3 drain pads of the upper row. Its res_high_po_5p73 stands upright in the corner beyond, inside its own rpm and outside the hvi. The upper head steps up to met3 and joins the bottom plate, and the lower head steps up to the met2 line snc, which runs under both output buses. The snubbers' common resistor (res_high_po_5p73, l = 1.37 um) stands upright on the vertical centre line above the buses, so both snubbers see the same line. Its lower head is snc, and its upper head reaches the cascode ring on two 1 um met1 legs, one either side. `layout/pa_output.py` draws it as `$PYTHON_EXE layout/pa_output.py build/layout/pa_output.gds`.

| Port | Layer | Where |
|---|---|---|
| OUTP, OUTN | met4 | buses along the top edge, left and right |
| GOP, GON | met3 | straps beside the thin ring, left and right |
| CSN | met2 | bus between the thin rows, out to both sides |
| VCAS | met4 | rails at both sides of the cascodes |
| VSS | met1 | thin ring |
| dp, dn | met3 | straps over the thin rows |
| snp, snn | met3 | snubber bottom plates |
| snc | met2 | snubbers' common line above the cascode ring |

The drawn area is 4299 um2 against the 0.02 mm2 budget (`signoff run signoff/pa_output.toml` without the VCAS MIM). The extracted wiring is 667 fF, of which 94 fF is VCAS to VSS. Both sides extract the same to within 0.7 fF.

| Coupling | Full-length columns (fF) | Now (fF) |
|---|---|---|
| OUTP to dp, OUTN to dn | 172.7 | 77.1 |
| OUTP to VSS | 5.1 | 4.3 |
| OUTP to snc | none | 1.7 |
| OUTP to VCAS | 51.0 | 47.4 |

Shortening the met1 columns took the drain-to-source coupling to 84.0 fF, and the necks in the straps took off another 6.9 fF.

## Gain with the extracted stage

Figures are from the sign-off run of `signoff/pa_output.toml` that .ci/run made on a fresh clone of commit bcaedc7, with pa_output extracted and the rest of the chain on its schematic, and the transformer's primary at lp = 6.5 nH (12.35 nH end to end). The whole-chain figures with all three blocks extracted are in the README.

| Corner | Gain (dB) |
|---|---|
| tt | 20.01 |
| ss_hot | 15.80 |
| ss_cold | 18.58 |
| ff_cold | 22.05 |
| ss_hot_lowrc | 17.09 |

## Snubber resistor body read short by Magic

The res_high_po_5p73 was first drawn with a 0.5 um body, as the kit's generator draws it at its minimum length. Magic's full rules reported 'xhrpoly resistor width < 0.35um (P+ poly.1a)' on both resistors, and on the generator's own GDS too. When Magic reads a GDS it grows each contact head 0.08 um into the body, so a 0.5 um body is read as 0.34 um. The body is now drawn 0.51 um long, which Magic extracts as l=0.51. LVS compares resistor lengths, so the schematic must carry l=0.51 for xrsnp and xrsnn.

## Wide metal1 at the snubber resistor

The lower head was first joined to the cascode ring by met1 as wide as the head. The head and the ring then formed one met1 shape over 3 um wide, which needs 0.28 um to other met1, and the VCAS pads 0.15 um below the ring broke that (m1.3ab, met1.3b). The join became a 2 um strap, so the ring stayed narrow metal. The lower heads now step up to the snc line instead, and the common resistor's VSS head reaches the ring on two 1 um legs for the same reason.

## Dummy fingers kept by LVS

The dummies were first drawn with their gates on VSS and both sides on CSN. LVS reported a third nfet_01v8 group, because signoff drops a device only when its drain, gate and source are all one net. The dummy gates now tie through li to their own outer CSN column. Their gate-to-source voltage is zero as before.

## Contacts at ring corners

Each side of a tap ring was drawn as its own strip with its own licon and mcon arrays, so the arrays overlapped where strips met. KLayout reported non-rectangular licon, over-long mcon and contact spacing at every corner and at the ends of the middle strip of the cascode ring. The side strips now keep their contacts clear of the ends, and only the strips that run through a corner contact it.

## Via1 outside the CSN bus

The via1 array of the CSN bus was sized on the met1 bus, which is 0.1 um taller than the met2 bus above it, so the outer vias lacked met2 enclosure (m2.4). The array is now sized on the met2 bus.
