elbalun_pa output compression in the low-power mode, after trim in the nominal mode

.param lp_mode=1

* open-circuit peak of the 50 ohm source for -24 to 7.5 dBm available, in 0.5 dB steps
* from -3 to 6 dBm,
* each level 40 cycles long (the first 64) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl --low-power
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0399052
+ 27.75510n 0.0399052 27.95510n 0.0474275
+ 44.08163n 0.0474275 44.28163n 0.0669931
+ 60.40816n 0.0669931 60.60816n 0.0946303
+ 76.73469n 0.0946303 76.93469n 0.133669
+ 93.06122n 0.133669 93.26122n 0.188812
+ 109.38776n 0.188812 109.58776n 0.266704
+ 125.71429n 0.266704 125.91429n 0.355656
+ 142.04082n 0.355656 142.24082n 0.447744
+ 158.36735n 0.447744 158.56735n 0.474275
+ 174.69388n 0.474275 174.89388n 0.502377
+ 191.02041n 0.502377 191.22041n 0.532145
+ 207.34694n 0.532145 207.54694n 0.563677
+ 223.67347n 0.563677 223.87347n 0.597077
+ 240.00000n 0.597077 240.20000n 0.632456
+ 256.32653n 0.632456 256.52653n 0.669931
+ 272.65306n 0.669931 272.85306n 0.709627
+ 288.97959n 0.709627 289.17959n 0.751675
+ 305.30612n 0.751675 305.50612n 0.796214
+ 321.63265n 0.796214 321.83265n 0.843393
+ 337.95918n 0.843393 338.15918n 0.893367
+ 354.28571n 0.893367 354.48571n 0.946303
+ 370.61224n 0.946303 370.81224n 1.00237
+ 386.93878n 1.00237 387.13878n 1.06177
+ 403.26531n 1.06177 403.46531n 1.12468
+ 419.59184n 1.12468 419.79184n 1.19132
+ 435.91837n 1.19132 436.11837n 1.26191
+ 452.24490n 1.26191 452.44490n 1.49979
+ 468.57143n 1.49979)
.param sweep_stop=468.59n

.include benches/pcomp.inc
.end
