elbalun_pa output compression in the low-power mode, the grid moved up by half a fine step

.param lp_mode=1

* the low-power sweep with every level 0.25 dB higher, so its fine steps fall halfway
* between those of pcomp_lp.sp,
* each level 30 cycles long (the first 54) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl --low-power --offset 0.25
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0410705
+ 23.67347n 0.0410705 23.87347n 0.0488124
+ 35.91837n 0.0488124 36.11837n 0.0689493
+ 48.16327n 0.0689493 48.36327n 0.0973935
+ 60.40816n 0.0973935 60.60816n 0.137572
+ 72.65306n 0.137572 72.85306n 0.194326
+ 84.89796n 0.194326 85.09796n 0.274492
+ 97.14286n 0.274492 97.34286n 0.366041
+ 109.38776n 0.366041 109.58776n 0.460819
+ 121.63265n 0.460819 121.83265n 0.488124
+ 133.87755n 0.488124 134.07755n 0.517047
+ 146.12245n 0.517047 146.32245n 0.547684
+ 158.36735n 0.547684 158.56735n 0.580136
+ 170.61224n 0.580136 170.81224n 0.614511
+ 182.85714n 0.614511 183.05714n 0.650924
+ 195.10204n 0.650924 195.30204n 0.689493
+ 207.34694n 0.689493 207.54694n 0.730348
+ 219.59184n 0.730348 219.79184n 0.773624
+ 231.83673n 0.773624 232.03673n 0.819464
+ 244.08163n 0.819464 244.28163n 0.868021
+ 256.32653n 0.868021 256.52653n 0.919454
+ 268.57143n 0.919454 268.77143n 0.973935
+ 280.81633n 0.973935 281.01633n 1.03164
+ 293.06122n 1.03164 293.26122n 1.09277
+ 305.30612n 1.09277 305.50612n 1.15752
+ 317.55102n 1.15752 317.75102n 1.22611
+ 329.79592n 1.22611 329.99592n 1.29876
+ 342.04082n 1.29876 342.24082n 1.54358
+ 354.28571n 1.54358)
.param sweep_stop=354.31n

.include benches/pcomp.inc
.end
