# pa_trap layout

The trap is one cap_mim_m3_1 of 23.3 by 23.3 um. Its top plate is a full sheet of met4 over the capm, joined to it by a via3 array, and its lower plate is met3 with 0.5 um of margin around the capm. Two landings of 10 by 10 um lie below the capacitor for the bond wires, each on its own plate's metal and joined to it by a 3 um neck. A p+ tap ring with li1 and met1 surrounds the block and is the only VSS connection. `layout/pa_trap.py` draws it as `$PYTHON_EXE layout/pa_trap.py build/layout/pa_trap.gds`.

| Port | Layer | Where |
|---|---|---|
| CSN | met4 | right landing, top plate |
| TRAP | met3 | left landing, lower plate |
| VSS | met1 | substrate ring |

The drawn area is 1089.6 um2 against the 0.001 mm2 budget. The first layout passed the kit's KLayout deck, Magic's full rules and LVS without a change, so no DRC or LVS trap was met.

## Extracted wiring capacitance

Magic reports 70.6 fF of wiring: 49.0 fF from CSN to TRAP, 16.2 fF from TRAP to VSS and 5.4 fF from CSN to VSS. The CSN to TRAP part is almost all the met4 plate over the capm, which the kit's extraction rules count as met4 to met3 overlap although the capm itself lies between the two and is on CSN. A copy of the layout with a 2 um met4 strip in place of the sheet extracts 6.8 fF there. The extracted trap is therefore about 4.5% larger than the drawn MIM, and its series resonance with the TRAP bond wire sits about 2% lower than on the schematic. The full sheet is kept, because it keeps the top plate's series resistance low at 4.9 GHz and the k_cm row is met with margin.

## Planted fault

`tests/faults/trap_layout.patch` leaves out the met3 neck between the lower plate and the TRAP landing. The TRAP label then sits on an island and the lower plate reaches no port, which LVS reports. The fault's build remakes only `build/layout/pa_trap.gds`.
