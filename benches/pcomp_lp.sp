elbalun_pa output compression in the low-power mode, after trim in the nominal mode

.param lp_mode=1

* open-circuit peak of the 50 ohm source for -24 to 7.5 dBm available, in 0.5 dB steps
* from -3 to 6 dBm,
* each level 30 cycles long (the first 54) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl --low-power
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0399052
+ 23.67347n 0.0399052 23.87347n 0.0474275
+ 35.91837n 0.0474275 36.11837n 0.0669931
+ 48.16327n 0.0669931 48.36327n 0.0946303
+ 60.40816n 0.0946303 60.60816n 0.133669
+ 72.65306n 0.133669 72.85306n 0.188812
+ 84.89796n 0.188812 85.09796n 0.266704
+ 97.14286n 0.266704 97.34286n 0.355656
+ 109.38776n 0.355656 109.58776n 0.447744
+ 121.63265n 0.447744 121.83265n 0.474275
+ 133.87755n 0.474275 134.07755n 0.502377
+ 146.12245n 0.502377 146.32245n 0.532145
+ 158.36735n 0.532145 158.56735n 0.563677
+ 170.61224n 0.563677 170.81224n 0.597077
+ 182.85714n 0.597077 183.05714n 0.632456
+ 195.10204n 0.632456 195.30204n 0.669931
+ 207.34694n 0.669931 207.54694n 0.709627
+ 219.59184n 0.709627 219.79184n 0.751675
+ 231.83673n 0.751675 232.03673n 0.796214
+ 244.08163n 0.796214 244.28163n 0.843393
+ 256.32653n 0.843393 256.52653n 0.893367
+ 268.57143n 0.893367 268.77143n 0.946303
+ 280.81633n 0.946303 281.01633n 1.00237
+ 293.06122n 1.00237 293.26122n 1.06177
+ 305.30612n 1.06177 305.50612n 1.12468
+ 317.55102n 1.12468 317.75102n 1.19132
+ 329.79592n 1.19132 329.99592n 1.26191
+ 342.04082n 1.26191 342.24082n 1.49979
+ 354.28571n 1.49979)
.param sweep_stop=354.31n

.include benches/pcomp.inc
.end
