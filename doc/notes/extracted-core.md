# The core extracted

The first extracted runs put pa_output, pa_trap and pa_bias in from their layouts (capacitance only) with the driver, interstage and board as before. Three faults showed that the schematic had hidden. All runs below are `signoff sim signoff/elbalun_pa.toml ... --samples 0` on copies of the tree, one change each.

## Finger instances at the slow corners

Every drawn finger extracts as its own 2 um instance, while the schematic has one instance of 72 fingers. At tt the two give the same current and the same gm3 zero crossing to five digits. At the ss corners they do not, because ngspice picks the model bin from the instance width and the slow corner's shifts differ from bin to bin. The extracted output pair needs a higher gate voltage for the trimmed current, the search moved from code 4 to code 2 or 3 at ss_hot, and the pair sat 17.7 mV above its gm3 zero crossing (12.6 mV on the schematic). P1dB at ss_hot fell to 3.5 dBm, with the gain drooping from the lowest level.

The replica base went from 12 to 14 fingers and its cascode from 220 to 240 um, and the trim target from 4.29 to 3.80 mA, the current at code 4 at tt. The pair now sits 10.4 mV below its zero crossing at tt, 5.7 mV above it at ss_hot and 12.6 mV below it at ff_cold (`gm3.offset_mv`, extracted). A target of 3.5 mA, tried by letting the search pick codes 5 and 6, gave 0.55 dB more P1dB at ss_hot (7.13 dBm) but put the pair 18 mV below its zero crossing at tt, so it was not taken. A 16-finger base (3.43 mA at code 4) was then run in full. It gave 7.09 dBm at ss_hot, but the pair sat 18.9 mV below its zero crossing at tt and 23.1 mV at ff_cold, and hd3_trap fell to 2.86 dB against its 3 dB limit. The extracted finger instances are the more faithful model, so the schematic's ss figures are the ones that flattered.

## Drain capacitance

With pa_output extracted, P1dB at tt fell from 9.5 to 7.9 dBm, though every device matched the schematic at tt. Adding the extracted couplings to the schematic (173 fF from each drain to its cascode source and 51 fF to VCAS) reproduced the loss, and a plain 224 fF to VSS cost 0.9 dB on its own. The output transformer had been tuned to the schematic's drain capacitance, and the extra capacitance moved the drain resonance about 10% low. Its primary is now 6.5 nH in place of 8.5 nH, with the turns ratio kept.

| Primary (nH) | Least P1dB (dBm), corner | tt | Least PAE (%) |
|---|---|---|---|
| 8.5 | 6.21, ss_hot | 9.93 | 16.1 |
| 7.0 | 6.50, ss_hot | 9.81 | 17.6 |
| 6.5 | 6.58, ss_hot | 9.71 | 18.0 |

These are the final core (snubbers and 14-finger base) at the five corners.

## Negative drain conductance

The stab bench gave K near -4000 in both modes, with |S22| above 1 from 0.58 GHz to 10 GHz, once pa_output was extracted. The cascode's drain-to-source wiring coupling feeds the output swing back into its source. The source node's capacitance over the cascode's gm turns that into a drain conductance of about -w^2 Cds Cp / gm, which rises as f^2 and has nothing to balance it but the port. On the schematic with only the model's own capacitances K was 11.

| Attempt (schematic with extracted couplings unless said) | K_dm, K_cm least | P1dB at tt (dBm) |
|---|---|---|
| coupling 173 fF | -2112, -515 | 8.5 |
| coupling 86 fF | -342, -30 | |
| coupling 30 fF | 3.0, 0.74 (ff_cold) | |
| cascode 500 um | -2133, -446 | |
| cascode gate resistors 100 to 400 ohm | 1.7 to 2.5 | 4.1 to 4.7 |
| cross-coupled neutralizing capacitors | 12.4, -831 | no settled level |
| neutralizing plus a common-mode rc at the drains | 15, 2.3 | 8.2, gain 5 dB lower |
| 100 ohm and 0.2 pF from each drain to VSS | 1.08, -0.05 (ss_hot) | 7.8 |
| 60 ohm and 0.3 pF from each drain to VSS | 4.4, 3.6 | 7.7 |

Shortening each cascode source column's metal1 to the lower half of the finger and each drain column's to the upper half took the coupling from 173 to 84 fF, and narrowing the straps where they cross took it to 77 fF. A series rc from each drain to VSS has a conductance of w^2 C^2 R below its corner, the same law as the fault, so it damps it at every frequency. The snubbers are a 9.5 um MIM (0.18 pF) and a res_high_po_5p73 of about 100 ohm, so C^2 R is 3.2e-24 against about 2e-24 that the 77 fF needs. Extracted, K_dm is at least 6.9 and K_cm at least 2.9 at the five corners. In band each snubber loads its drain with about 0.7 mS, which costs about 1.5 dB of small-signal gain and 0.4 dB of P1dB.
