elbalun_pa output compression in the low-power mode, the grid moved up by half a fine step

.param lp_mode=1

* the low-power sweep with every level 0.25 dB higher, so its fine steps fall halfway
* between those of pcomp_lp.sp,
* each level 40 cycles long (the first 64) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl --low-power --offset 0.25
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0410705
+ 27.75510n 0.0410705 27.95510n 0.0488124
+ 44.08163n 0.0488124 44.28163n 0.0689493
+ 60.40816n 0.0689493 60.60816n 0.0973935
+ 76.73469n 0.0973935 76.93469n 0.137572
+ 93.06122n 0.137572 93.26122n 0.194326
+ 109.38776n 0.194326 109.58776n 0.274492
+ 125.71429n 0.274492 125.91429n 0.366041
+ 142.04082n 0.366041 142.24082n 0.460819
+ 158.36735n 0.460819 158.56735n 0.488124
+ 174.69388n 0.488124 174.89388n 0.517047
+ 191.02041n 0.517047 191.22041n 0.547684
+ 207.34694n 0.547684 207.54694n 0.580136
+ 223.67347n 0.580136 223.87347n 0.614511
+ 240.00000n 0.614511 240.20000n 0.650924
+ 256.32653n 0.650924 256.52653n 0.689493
+ 272.65306n 0.689493 272.85306n 0.730348
+ 288.97959n 0.730348 289.17959n 0.773624
+ 305.30612n 0.773624 305.50612n 0.819464
+ 321.63265n 0.819464 321.83265n 0.868021
+ 337.95918n 0.868021 338.15918n 0.919454
+ 354.28571n 0.919454 354.48571n 0.973935
+ 370.61224n 0.973935 370.81224n 1.03164
+ 386.93878n 1.03164 387.13878n 1.09277
+ 403.26531n 1.09277 403.46531n 1.15752
+ 419.59184n 1.15752 419.79184n 1.22611
+ 435.91837n 1.22611 436.11837n 1.29876
+ 452.24490n 1.29876 452.44490n 1.54358
+ 468.57143n 1.54358)
.param sweep_stop=468.59n

.include benches/pcomp.inc
.end
