elbalun_pa stability, four-port S-parameters and common-mode kick

.param lp_mode=0
.include benches/stab.inc
.end
