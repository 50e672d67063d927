elbalun_pa quiescent supply current in the low-power mode, after trim in the nominal mode

.param lp_mode=1
.include benches/iq.inc
.end
