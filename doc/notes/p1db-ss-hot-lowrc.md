# Early compression with slow devices and low passives

At ss, 1.62 V and 85 C with low resistors and capacitors, the schematic at commit c8ffac0 gave an output P1dB of 4.02 dBm and a PAE of 13.7%, against 6.77 dBm and 22.3% at ss_hot with high passives. The output stage reached the same drain swing in both cases, so the loss was ahead of it.

## Cause

The per-level tone amplitudes of the pcomp run were read at the driver gates, the driver drains, the output gates and the output drains. At the P1dB level the output stage had compressed by 0.4 dB and the driver by 0.7 dB, while the driver's thin-oxide drain sat at only 0.25 V at its lowest point (`driver_vds_min_v`). The driver cascodes were 80 um wide, and at the slow corner their Vgs left the thin device at the edge of triode.

Low MIM capacitance tunes the interstage about 6% high, so at 2.45 GHz the tank is inductive and its impedance drops. The driver's voltage gain falls, less of it is fed back through the RC feedback, and the gate swing grows. The thin device near triode then compresses at that larger swing. With high passives the tank tunes low and the same driver held up, which is why ss_hot did not show it.

## Attempts

Each was one pcomp run at ss_hot_lowrc on the schematic, with the other corners run where the first looked useful.

| Change | P1dB at ss_hot_lowrc (dBm) | Other corners |
|---|---|---|
| none | 4.02 | ss_hot 6.77 |
| trap capacitor 12% larger | 4.73 | |
| interstage capacitors 12% larger | 6.31 | |
| feedback and termination resistors 15% longer | 4.39 | |
| driver pair 60 um, current 1.5 times | 4.89 | |
| both interstage and driver changes | 6.60 | ss_hot 4.24 |
| driver current 1.5 and 2 times at 40 um | 3.29 and 2.16 | |
| driver cascodes 200 um | 6.82 | ss_hot 7.19 |
| cascodes 200 um, pair 60 um | 7.42 | ss_hot 7.75, K_cm 1.28 at ff_cold |
| cascodes 200 um, pair 50 um | 7.19 | ss_hot 7.56, K_cm 1.98 at ff_cold |

Retuning the interstage only moves the loss from one passive corner to the other, and more driver current at the same width lowers the thin drain further and makes things worse. A 19 to 38 ohm resistor in the inductor's centre tap dropped K_cm to 0.17 at ss_cold and was discarded.

## Fix

The driver cascodes are 200 um a side, which holds the thin drain at 0.35 V or more at P1dB at every corner, and the pair is 50 um at the same current density (3.1 mA for both sides). A 60 um pair gave 0.2 dB more P1dB but raised the common-mode gain until K_cm fell to 1.28 at ff_cold, so the width is set by K_cm. On the schematic the whole set of benches then gave a least P1dB of 7.19 dBm (ss_hot_lowrc), a least PAE of 22.1% and a least K_cm of 1.98 (ff_cold), with a quiescent current of 8.37 mA at tt (`signoff sim ... --samples 0` at the five corners, commit c5b746b).
