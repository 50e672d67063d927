# Common mode unstable with VSS bonded

## Failure

Every bench tied the chip's VSS pin straight to the ideal board ground, and the evaluation board had no wire on it. With any inductance on VSS the common-mode Rollett K fell far below 1. Commit 37203c2 gave the board a VSS bond (`bond_vss`, 0.1 nH of Q 20) and added the rows `k_cm_downbond` and `lp_k_cm_downbond` at 0.05 nH. `signoff sim` of `stab` and `stab_lp` at the five corners on that commit, whole core extracted, read:

| Mode | VSS bond | Least K_cm | Corner |
|---|---|---|---|
| nominal | 0.1 nH | -3.09 | ss_hot_lowrc |
| nominal | 0.05 nH | -2.14 | ss_hot_lowrc |
| low power | 0.1 nH | -6.67 | ss_hot_lowrc |
| low power | 0.05 nH | -4.32 | ss_hot_lowrc |

|delta_cm|, K_dm and the common-mode kick stayed within their limits.

The bond also cost the trap its benefit and the output stage its P1dB margin. On the same commit `signoff sim` read an HD3 improvement of 0.82 dB at tt (`hd3`, against the specification's 3 dB) and an output P1dB of 6.47 dBm at ss_hot (`pcomp`, against the project's 7.0 dBm).

The low-power sweep stopped settling within its levels. On the same commit `pcomp_lp` at tt gave no figures, because the output tone moved by 0.115 dB between the last two 12-cycle windows of a 30-cycle level, against 0.1 dB.

## Cause

The chip was referenced to VSS: the 24 pF supply decoupling, the cascode gate decoupling, the drain snubbers, the bodies and guard rings, the driver's sources and the interstage's tuning capacitors. The output pair's sources return through the separate CSN wire. The output drains pushed common-mode current into VSS through the cascode gate decoupling (by the cascodes' Cgd), through the snubbers and through the cascodes' drain junctions, each about a third. The bounce on VSS reaches VDD through the supply decoupling, the driver tank's centre tap on VDD moves DP and DN together, and the series MIMs of the match carry that onto the output gates, whose sources sit on CSN. The common-mode output conductance turns negative between 1.1 and 1.5 GHz. A second, weaker loop near 4.4 GHz runs backwards from the outputs to the inputs through the same bounce.

The supply decoupling's damping resistor was written `l=0.5 mult=16` and commented as about 7 ohm. In ngspice the kit's resistor passes `mult` only to its mismatch and ignores `m` on the instance too, so it was a single head of about 100 ohm. Parallel resistors are now separate instances.

At the second harmonic the same returns make VSS bounce. In a hand copy of the `pcomp` deck at ss_hot with the snubbers' common return and the damped decoupling below in place, 0.1 nH on VSS and -10 dBm in, 13.9 mA at 4.9 GHz left pa_output for VSS: 6.6 mA through the 10 pF cascode gate decoupling, whose common-mode current the cascodes' gate-source capacitance draws from the stack, 5.2 mA through the cascodes' bodies and junctions, 1.3 mA through the snubbers' common return and 1.0 mA through the pair's body. VSS moved by 53 mV at 4.9 GHz, and in a small-signal run the output gates followed VSS by 0.75 through the interstage's tuning capacitors and the driver. The trap lets the pair's second-harmonic current flow without the CSN wire's degeneration, so the bounce grows with the trap in place: at tt the gates' common-mode second harmonic read 36.7 mV with the trap and 7.4 mV without it, and the trap's HD3 benefit fell to 0.97 dB.

## Attempts

Runs by hand on copies of the `stab` and `stab_lp` decks of commit 385f1a1, whole core extracted, at tt unless named:

- Two 1 mm wires on VSS (0.5 nH), as VDD has: K_cm -6.94 at tt, -5.96 at ff_cold, -12.8 in the low-power mode. Holding every VSS connection of pa_output and the tank's centre tap at an ideal ground still left K_cm at 0.77. Changes that leave the differential path alone were tried one by one at 0.5 nH: a common resistor under the snubbers, a resistor in series with the cascode gate decoupling or that decoupling moved to VDD or CSN, a resistor or capacitor from the tank's centre tap to VSS or CSN, the tuning capacitors returned to CSN, damping of the supply decoupling, an RC from CSN to VSS, and ideal common-mode dampers on the drains and gates. None brought K_cm above 1. The VSS bond is therefore specified as down-bonds to the grounded die pad, 0.05 to 0.1 nH in all.
- A common resistor under the snubbers alone: K_cm 0.05 at 0.1 nH, so the supply loop needs damping too.
- The snubbers' common return as an ideal 150 ohm, with the supply decoupling behind an ideal resistor, 0.1 nH: K_cm 2.27 with 6 ohm, 2.43 with 12 ohm, 2.51 with 17 ohm, 2.57 with 25 ohm, 1.47 with 50 ohm, 0.87 with 100 ohm (the netlist as it was). A common resistor of 75 ohm lost K at ff_cold, and 600 ohm near 4.4 GHz.

A first mend, the snubbers' common return and the damped supply decoupling below, held K_cm (least 1.51 at ff_cold with 0.1 nH), but `signoff sim` read an HD3 improvement of 0.97 dB at tt and 6.75 dBm at ss_hot. Runs by hand on copies of its `pcomp` deck at ss_hot, its `hd3` decks at tt at their back-off drive and its `stab` deck at ff_cold with 0.1 nH:

- Holding one class of pa_output's VSS connections at an ideal ground: P1dB 7.37 dBm with the cascodes' bodies held, 7.34 with the cascode gate decoupling, 6.94 with the pair's bodies, 6.80 with the extracted wiring and 6.72 with the snubbers' return.
- The cascode gate decoupling moved to CSN: HD3 benefit 8.97 dB and 6.85 dBm, but K_cm -4.93 near 2.6 GHz, because CSN's own wire makes the cascode gates inductive in the common mode. A quarter of it on CSN and the rest on VSS: K_cm 1.94 but -3.98 dB and 5.87 dBm. Series or shunt damping of 5 to 200 ohm on either share left K_cm between -5.8 and 1.03.
- The interstage's tuning capacitors on CSN: -39.2 dBc with the trap and -37.1 dBc without it, a benefit of only 2.09 dB, and K_cm 0.31 near 9 GHz. On VDD: 0.47 dB, K_cm 1.37.
- The output stage's cascode gate decoupling at 20, 5.1, 2.5 and 0 pF: HD3 benefit 0.34, 1.67, 2.35 and 3.46 dB, K_cm 1.55 at 5.1 pF and 1.62 with none; P1dB 7.18 dBm at 1.3 pF and 7.32 dBm with none.
- The driver's 1.8 pF cascode gate decoupling removed as well: 4.84 dB, 7.60 dBm, K_cm 1.65.
- The low-power sweep at tt, with both removed: the tone moved by up to 0.143 dB between the windows at -13.5 dBm in, 0.080 dB with 0.05 nH on VSS and 0.050 dB with the bond shorted. The small-signal response of the low-power chain from 1.5 to 3.5 GHz is the same with and without the bond to 0.02 dB, so the slower ring-up comes from the even-order currents in the bond. The supply decoupling's damping at 25 to 50 ohm, a VCAS feed of about 1 or 2.6 kohm in pa_bias, 10 pF on VCAS in pa_bias and the output stage's VCAS decoupling put back each still failed the test, at 0.10 to 0.16 dB.
- With both removed, the snubbers' common return at about 75, 150 and 320 ohm: K_cm 1.25, 1.65 and 2.00 against HD3 benefits of 5.18, 4.84 and 4.13 dB. The supply decoupling without its damping resistor: 5.91 dB, but K_cm -1.14 near 1 GHz.

## Fix

Neither the output stage nor the driver decouples VCAS. VCAS is shared by the two sides of each stage, so their differential currents cancel on it, and pa_bias holds it with its 10 kohm feed and 2 pF. The 70 by 70 um MIM left pa_output's layout and the 30 by 30 um MIM pa_driver's. The two snubber resistors meet at a node `snc`, where their differential current cancels, and one res_high_po_5p73 of l = 1.37 um (about 150 ohm at tt) returns it to VSS; in pa_output's layout it stands on the axis above the output buses, and `snc` runs on metal2 under both buses. Both 60 by 100 um halves of the supply decoupling sit behind eight res_high_po_5p73 heads in parallel (about 12.5 ohm at tt).

Every level of the stepped sweeps now lasts 40 cycles instead of 30 (the first 64), with the same 0.1 dB test over its last two 12-cycle windows. `signoff sim` of `pcomp_lp` on this design then read at most 0.049 dB at tt, 0.029 dB at ss_hot and 0.036 dB at ss_cold.

`signoff run signoff/elbalun_pa.toml` on this design with 30-cycle levels (stability rows, which the sweep's length does not touch) and `signoff sim` of `pcomp` at ss_hot and `hd3` at tt with 40-cycle levels, whole core extracted, 0.1 nH on VSS unless named:

| Row | Worst | Where |
|---|---|---|
| k_cm | 1.66 | ff_cold |
| k_cm_downbond (0.05 nH) | 3.41 | ff_cold |
| lp_k_cm | 3.03 | ss_hot |
| lp_k_cm_downbond (0.05 nH) | 5.18 | ss_cold |
| delta_cm, lp_delta_cm | 0.855, 0.858 | ss_hot |
| cm_decay, lp_cm_decay | 128.4 dB, 130.3 dB | ff_cold, ss_cold |
| hd3_trap | 4.08 dB | tt |
| p1db, p1db_margin | 7.72 dBm | ss_hot |

Bonds longer than 0.1 nH were not run on the mended design.
