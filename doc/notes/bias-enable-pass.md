# Enable pass device too weak at ss_cold

When the full-supply gates of pa_bias moved to thick oxide, the pass device between IREF and the nfet mirror gate moved with them. Its gate sits on EN and its channel passes the 0.8 V of the master diode, so at ss_cold a g5v0d10v5 device had less than its threshold of gate drive. The iq bench still passed, because its operating point has EN high from the start, but the main bench enables the chip during the transient, and there the mirror gate charged so slowly that the output current was 1.4 mA instead of 4.1 mA when ready rose.

The pass device is now a pfet_01v8 gated by the inverted enable, in its own n-well tied to IREF so that it has no body effect. Bias settling at ss_cold rose from 0.447 us to 0.490 us, so pa_ctrl's SETTLE became 32 cycles (1.0 us), twice the slowest settling time. With the core extracted, ss_cold settled in 0.530 us and SETTLE became 34 cycles, and later 36 (note pa_ctrl).
