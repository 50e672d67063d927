elbalun_pa replica loop of the gate bias: loop gain and step response

.param lp_mode=0
.include benches/bias_loop.inc
.end
