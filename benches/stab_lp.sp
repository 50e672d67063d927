elbalun_pa stability in the low-power mode, after trim in the nominal mode

.param lp_mode=1
.include benches/stab.inc
.end
