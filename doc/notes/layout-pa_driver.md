# pa_driver layout

The inputs enter at the bottom edge and the drains leave at the top, with the gate buses, the pair and the cascodes stacked on the centre line between them. The block is mirrored about that line, with the P side on the left and the N side on the right, and measures 96.8 by 54.9 um. `layout/pa_driver.py` draws it as `$PYTHON_EXE layout/pa_driver.py build/layout/pa_driver.gds`.

The pair is one row of 50 fingers of 2 um by 0.15 um at a 0.48 um pitch with shared diffusions. A single P finger opens the row on its drain, 24 two-finger cells (N, P, N, ..., P) follow with a shared drain each, and a single N finger closes the row on its drain. Each side therefore has 25 fingers, and the two halves of the row mirror each other with P and N exchanged. A dummy finger closes each end with its gate and both diffusions on that end's drain net (sp on the left, sn on the right), tied by li at the drain side, so LVS drops it. A p+ tap ring on VSS surrounds the row.

Below the row, one poly bar under each drain column joins the two gates of a cell. The bars sit 0.42 um below the diffusion, so that they keep their spacing to the end dummies' poly. A met1 column runs down from each bar between the source columns, past the GDN bus (met2, nearer the row) to the GDP bus (met2, below it), and drops a via1 on its own bus only. The N columns therefore end in a stub below their bus, which gives both gates the same met1. The source columns run down on met1 under both buses to the bottom side of the ring. Above, the drains tie to two met2 strips over the diffusion, sp on the upper strip and sn on the lower.

The g5v0d10v5 cascodes sit above the pair under hvi, in their own p+ tap ring, as one row of 10 um by 0.5 um fingers. The P cascode's 20 fingers are on the left and the N cascode's on the right, with a 2 um diffusion break between them. Each half is ten two-finger cells that share a drain, and it ends on sources, which are its side's thin drain node. As in pa_output, the source met1 covers the lower half of each finger and the drain met1 the upper half, each over its own met2 strip. Three 1.2 um met3 straps a side carry sp and sn from the pair's strips up to the cascode source strips. Met3 sheets cover the drain strips and continue over the ring to the DP and DN buses along the top edge. VCAS gate rails run along both edges of the row and join at the centre through met1-to-met4 stacks to a 1.2 um met4 strap between them. VCAS has no decoupling MIM in this block (note "Common mode unstable with VSS bonded").

Two 30 by 30 um MIMs line the bottom edge, INP on the left and INN on the right, with the middle left empty where the VCAS decoupling MIM stood. Each termination resistor (res_high_po_1p41, l = 2 um) stands upright beside the inner edge of its input MIM's bottom plate. Its lower head joins the input plate on a met3 tab and its upper head reaches the corner of the pair's ring on met1. The input MIM's top plate leaves on met4 along its upper edge and rises to a via stack on its own gate bus.

Each 20 by 20 um feedback MIM stands on its own side beside the pair and the cascodes, above its input MIM. Its top plate reaches the gate bus on a short met4 strap at the bus's height and a met4-to-met2 stack. Both buses run out to 17.6 um either side of the centre line, under both feedback stacks, so the bus is one argument of `feedback` and either bus is reached by the same stack. With the P side's MIM moved onto GDN, DRC stays clean and LVS reports GDP one top plate short. The feedback resistor (res_high_po_1p41, l = 4 um) lies along the drain bus above the MIM. Its inner head steps up to the drain bus on met3, and its outer head to a met3 tab of the MIM's bottom plate (FBP or FBN).

Every resistor body is drawn as long as the schematic's l. Magic reads each head 0.08 um into the body and adds the 0.16 um back when it extracts l.

| Port | Layer | Where |
|---|---|---|
| INP, INN | met3 | bottom plates of the input MIMs, bottom left and right |
| GDP, GDN | met2 | gate buses below the pair, labelled left and right of the ring |
| VCAS | met4 | centre strap over the cascode row |
| DP, DN | met3 | drain buses along the top edge, left and right |
| VSS | met1 | left side of the pair's ring |
| sp, sn | met3 | straps between the pair and the cascodes |
| FBP, FBN | met3 | tabs of the feedback MIMs' bottom plates |

## Results

`signoff run signoff/pa_driver.toml` on the tree of the change that removed the VCAS MIM passed DRC in both decks (the kit's KLayout deck and Magic's full rules), LVS (12 devices and 8 ports), the row `k_dm` on the whole chain with only the driver extracted, and its planted fault, and printed SIGNOFF PASS. The drawn area is 5315 um2. The pair compares as written (w=2 l=0.15 m=25 mult=25), because signoff multiplies by m only and merges the 25 drawn fingers of each side into one 50 um device.

| Corner | Least differential K, 0.1 to 10 GHz |
|---|---|
| tt | 32.1 |
| ss_hot | 54.2 |
| ss_cold | 43.1 |
| ff_cold | 20.1 |
| ss_hot_lowrc | 42.6 |

These are far above the whole chain's, because the rest of the chain is on its schematic in this configuration, and the schematic output stage lacks the drawn stage's drain-to-source coupling. The whole-chain figure with the core extracted is in the README.

The planted fault `tests/faults/driver_feedback_gate.patch` changes the gate net in the call that draws the P side's feedback, so the MIM's stack lands on GDN. DRC stays clean, and LVS reports that port GDP lacks one cap_mim_m3_1 top plate and GDN has one more.

## Extracted capacitance

Figures are from `signoff extract signoff/pa_driver.toml pa_driver` without the VCAS MIM, which writes `build/extracted/pa_driver.spice`. Magic reports 452 fF of wiring. The drawn junctions extract as the schematic gives them: 29.0 um2 of area and 205.8 um of perimeter on each cascode drain (DP, DN), and 50.0 um2 and 354 um on each thin drain (sp, sn) against 46.4 um2 and 341 um in the schematic.

| Wiring | P side (fF) | N side (fF) |
|---|---|---|
| gate total (GDP, GDN) | 138.1 | 137.5 |
| drain total (DP, DN) | 28.5 | 28.5 |
| thin drain total (sp, sn) | 43.2 | 44.1 |
| feedback node total (FBP, FBN) | 45.4 | 45.4 |
| drain to own gate | 0.08 | 0.08 |
| drain to feedback node | 0.49 | 0.49 |
| gate to feedback node | 34.6 | 34.6 |
| gate to input | 77.0 | 77.0 |
| gate to VSS | 19.4 | 17.8 |
| gate to own thin drain | 1.31 | 2.33 |
| drain to own thin drain | 12.7 | 12.7 |
| drain to VCAS | 10.1 | 10.1 |

Between the sides, GDP to GDN is 5.4 fF, sp to sn 5.4 fF and DP to DN 0.44 fF.

The gate-to-input and gate-to-feedback entries are the met4 top plate over the met3 bottom plate. Magic counts that overlap as wiring, although the capm lies between the two plates on the top plate's net, as in pa_trap. It adds about 4 % to every MIM on the extracted netlist. The rest of the gate wiring is 26.5 fF on GDP and 25.9 fF on GDN. GDP picks up 1.6 fF more to VSS, because its bus runs 0.3 um from the ring's bottom side. GDN picks up 1 fF more to its thin drain, because its bus is nearer the row. The sn straps start from the lower strip and cross the sp strip, so sn is 1 fF above sp, and those crossings and the strips side by side make most of the sp-to-sn coupling. The drain-to-gate coupling is 0.08 fF a side, against the 20 by 20 um feedback MIM.

## Wide met3 beside the VCAS stacks

The VCAS stacks at the centre of the cascode row were first 1.2 um wide, as wide as the met4 strap. Their met3 then lay 0.345 um from the drain sheets, which are wider than 3 um and need 0.4 um to other met3 (m3.3cd in KLayout, met3.3d in Magic). The stacks are now 1 um wide.
