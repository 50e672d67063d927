elbalun_pa replica loop of the gate bias in the low-power mode, after trim in the nominal mode

.param lp_mode=1
.include benches/bias_loop.inc
.end
