# pa_bias layout

`layout/pa_bias.py` draws the gate bias as `$PYTHON_EXE layout/pa_bias.py build/layout/pa_bias.gds`. Every device island sits in its own guard ring, with met1 strips from the sources and drains down to met2 buses below the island and from the gate bars up to met2 buses above it. The buses run sideways to a column of vertical met3 trunks, one a net, in the middle of the block. Blocks left of the trunks cross them on met2. Blocks right of them step up to met4 at their edge and cross on met4, so that buses from the two sides never meet at the same height.

| Place | Contents | Ring |
|---|---|---|
| left, bottom | the six res_high_po_0p35, laid flat at the kit's 0.83 um pitch in one rpm and psdm | none |
| left | pfet mirror in two islands, then xpoff (see below) | n-tap on VDD |
| left | nfet mirror: dummy, xmref 4, xmfeed 2, xmref 4, dummy, xmsink | p-tap on VSS |
| left | thick pull-downs xinvn, xnoff, xrdoff, xrgoff, xdoff | p-tap on VSS, hvi |
| left, top | xppass in its own n-well | n-tap on IREF |
| left, above the pfet mirror | mode switches xswrepa (29 fingers of 10/0.5 um), xswrepb (13), xswdrva (3) and xswdrvb (13), in that order from the nfet mirror outwards, each in its own n-well | n-tap on its source (repa, repb, drva, drvb), hvi |
| left, over the above | xccomp and xccas, lower plates joined to the VSS trunk on met3 | |
| right, bottom | cascode xmcas, 24 fingers of 10/0.5 um | p-tap on VSS, hvi |
| right | replica row and xmdrv | p-tap on VSS |
| right | switches xsw1, xsw4, xsw2, in the order of their legs above | p-tap on VSS, hvi |
| right, top | xinvp in a thick-oxide n-well | n-tap on VDD, hvi |

The pfet mirror holds 58 fingers of 10/1 um in two islands 0.8 um apart, 4 for xmpd, 29 for xmprep, 13 for xmpreph, 2 for xmpdrv and 10 for xmpdrvh. A row whose fingers share their sources can end a device on an odd count only at an end of its diffusion, so the two odd counts, xmprep and xmpreph, each take one island end. Between the ends the fingers come in pairs that share a drain. The order of the pairs was found by a search that brings each branch's centroid close to the diode's, weighting the replica branches twice as much as the driver's. In a single island the diode's centroid would sit at least half a finger pitch from the middle of the row, and the gap between the islands is what lets the centroids meet.

The left island runs from its outer end as follows: dummy, xmpreph 1, xmpdrvh 2, xmprep 4, xmpdrvh 2, xmpreph 2, xmprep 6, xmpd 2, xmprep 2, xmpreph 2, xmprep 6, xmpdrv 2, dummy. The right island runs from the gap as follows: dummy, xmpreph 6, xmpdrvh 2, xmpd 2, xmprep 4, xmpdrvh 4, xmprep 2, xmpreph 2, xmprep 5, dummy. Each end dummy has its gate and both diffusions on the net of the diffusion beside it, and LVS drops all four. From the drawn finger positions, the centroids of xmprep, xmpreph, xmpdrvh and xmpdrv lie 0.07, 0.02, 0.41 and 0.55 um from that of xmpd. The driver branches matter less, because the driver's current is not trimmed.

The four mode switches are g5v0d10v5 pfets, each with its own n-well and n-tap ring on its source, which is also its body. They sit in a row left of the nfet mirror, under the capacitors, with each switch beside its twin. Their buses cross the blocks nearer the trunks on met2, so the script places each switch at the lowest height where its buses keep 0.65 um from every left bus drawn before it. Each LP-gated switch therefore sits 1.3 um above its twin. LP reaches both LP-gated switches through a trunk of its own.

The replica row holds every finger of xmbase and the three legs at 2/0.15 um in one diffusion: dummy, leg 1, base 6, leg 4, base 8, leg 2, dummy. Each base half must hold an even number of fingers, because two neighbouring fingers share one source. Because leg 1 has a single finger, the row ends on s1 at one side and on repx at the other, so each end dummy has its gate and both diffusions on that end's net and LVS drops it. The nfet mirror is one row of one orientation, with xmfeed at the centroid of xmref. xmsink ends the nfet row on its drain without a dummy there, because a dummy tied to repg would load the replica loop's second pole.

Every finger count and width is a constant at the top of the script, and the order of both pfet mirror islands is a list of runs beside `pmos_mirror`, which checks the counts against the constants. Rows that share sources need an even finger count for every device except those at the ends of a diffusion, and the script stops with an error otherwise.

## Ports and probed nets

The ports and the nets that the benches probe are labelled on metal in the top cell.

| Net | Layer | Where |
|---|---|---|
| VDD VSS IREF EN VCAS | met3 | trunks |
| enb ngate pgate repd repg repx drvg s1 s2 s4 | met3 | trunks |
| repa repb drva drvb | met3 | trunks |
| TRIM0 TRIM1 TRIM2 | met2 | switch gate buses |
| LP | met2 | gate buses of xswrepb and xswdrvb |
| GOP GON GDP GDN | met1 | far ends of the gate feed resistors |

All of them appear by name in `build/extracted/pa_bias.spice` after `signoff extract signoff/pa_bias.toml pa_bias`.

## Results

`signoff run signoff/pa_bias.toml` passes drc (the kit's KLayout deck and Magic's full rules), lvs and pex, and the bias_loop_pm row on the extracted netlist. The figures below are from `signoff run -j 3 signoff/pa_bias.toml` on the tree of commit 0db0d70, in a working tree rather than through .ci/run. LVS matches 37 devices and 13 ports. The drawn area is 7634 um2, which is over the 0.003 mm2 budget, and the width is set by the pfet mirror row. Magic extracts 1211 fF of wiring. The layout of commit e8e9ea5, with equal halves, gave 7165 um2 (118.3 by 60.6 um) and 1134 fF of wiring. The sign-off run that .ci/run made on commit bcaedc7, before the mode switches, gave 6557 um2 and 729 fF.

| Corner | bias_loop.pm_deg |
|---|---|
| tt | 76.33 |
| ss_hot | 81.84 |
| ss_cold | 82.72 |
| ff_cold | 76.67 |
| ss_hot_lowrc | 79.60 |

The whole chain simulates the extracted block in both modes. The figures below are from `signoff sim signoff/elbalun_pa.toml BENCH --corner tt --samples 0` at commit 0db0d70, with pa_bias, pa_output and pa_trap extracted and pa_driver and pa_match on their schematics.

| Bench | Figure | tt |
|---|---|---|
| iq | idd_ma | 10.93 |
| iq | trim_code | 4 |
| iq_lp | idd_ma | 4.39 |
| iq_lp | iq_out_ma | 2.58 |
| bias_loop_lp | pm_deg | 77.27 |

The first drawing of the mode switches and the split mirror passed both DRC decks and LVS without a change, and so did the redrawing with unequal branches.

## Traps met

**Buses from both sides shorted in the trunk column.** At first every bus crossed the trunks on met2. A bus from the right column and a via stack from the left column met at the same height, which shorted VSS to repg. Buses from the right now cross on met4 from a via stack at the block edge, the stacks alternate between two columns because their met3 pads need 0.3 um between them, and the bus pitch is 0.65 um so that met4 buses keep their own spacing. The met4 straps from the capacitor top plates take a height that no right bus uses.

**Drains of diode-connected devices left floating.** A net that is both a drain and a gate in one ring (IREF, pgate, drvg, enb) got only its gate bus, because both buses were kept under the net's name. The drains then extracted as unnamed nets. Each bus is now kept as its own entry.

**Dummy gates left floating.** The li from a dummy's gate pad to its neighbour diffusion stopped 0.1 um into the finger, but on a 4 um finger the contact column starts 0.215 um in, so the two li shapes did not touch. The li now reaches the middle of the finger.

**Contacts at guard ring corners.** Licons and mcons of a horizontal side and an upright side came closer than 0.17 um (licon.2) and 0.19 um (ct.2) at the corners, and a corner licon had neither 0.12 um of tap (licon.7) nor 0.08 um of li (li.5) in any direction. The upright sides now keep their cuts 0.3 um from their ends, and the horizontal sides 0.15 um.

**Mcon outside li on wide fingers.** The mcon column was centred on the diffusion, while the li covers only the licon column, which on some widths starts higher. The mcons are now placed within the li (ct.4).

**Poly contact too close to p diffusion.** Magic asks 0.235 um from a poly licon to p diffusion (licon.9 with psdm.5a), more than the 0.19 um for n diffusion. The gate bars now start 0.16 um above the diffusion, so their licons sit 0.24 um from it.

**Small met3 pads.** The met3 pad of a via2 and via3 stack was 0.38 um square, under the 0.24 um2 minimum area (m3.6). The pads are 0.7 by 0.38 um.
