elbalun_pa gm3 zero crossing of one output device against the trimmed bias

.param lp_mode=0
.include benches/gm3.inc
.end
