# Early compression at ss_hot

With 400 ohm of drain-to-gate feedback in the driver and an output transformer of 2:1 turns, a private stepped transient of the chain with ideal gate bias gave an output P1dB of 5.9 dBm at tt and 3.8 dBm at ss_hot (1.62 V, 85 C). The gain drooped from the lowest levels on.

Two causes were found. The feedback resistor loaded the driver drain through the Miller effect, so the 1.25 mA class-A current ran out at a small swing. The transformer also presented about 320 ohm differential at the drains, well above the planned 180 to 230 ohm, so the cascodes reached their knee before the output devices delivered their current.

The feedback resistor was raised to about 960 ohm (res_high_po, 1.41 x 4 um) and the transformer's primary lowered to lp = 6.5 nH on its 3.25 nH secondary, which the note then called 1.41:1; with the coupling between the primary halves it is about 2.1:1 open-circuit. The same private run then gave 9.5 dBm at tt and 7.2 dBm at ss_hot with the output pair at 2.0 mA a side. Biasing the output pair above its gm3 zero crossing costs P1dB at ss_hot (5.4 dBm at 0.82 V against 7.9 dBm at 0.76 V), which is why the trim target sits at the zero crossing found at tt and not higher.
