elbalun_pa quiescent supply current after trim

.param lp_mode=0
.include benches/iq.inc
.end
