elbalun_pa gm3 zero crossing of one output device against the low-power bias, after trim in the nominal mode

.param lp_mode=1
.include benches/gm3.inc
.end
