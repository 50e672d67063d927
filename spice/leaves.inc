* leaf blocks of elbalun_pa
.include spice/pa_bias.sp
.include spice/pa_driver.sp
.include spice/pa_match.sp
.include spice/pa_output.sp
.include spice/pa_tank.sp
.include spice/pa_trap.sp
