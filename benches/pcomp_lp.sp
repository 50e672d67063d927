elbalun_pa output compression in the low-power mode, after trim in the nominal mode

.param lp_mode=1

* open-circuit peak of the 50 ohm source for -24 to 4.5 dBm available in 1.5 dB steps,
* each level 30 cycles long (the first 54) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl --low-power
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0399052
+ 23.67347n 0.0399052 23.87347n 0.0474275
+ 35.91837n 0.0474275 36.11837n 0.0563677
+ 48.16327n 0.0563677 48.36327n 0.0669931
+ 60.40816n 0.0669931 60.60816n 0.0796214
+ 72.65306n 0.0796214 72.85306n 0.0946303
+ 84.89796n 0.0946303 85.09796n 0.112468
+ 97.14286n 0.112468 97.34286n 0.133669
+ 109.38776n 0.133669 109.58776n 0.158866
+ 121.63265n 0.158866 121.83265n 0.188812
+ 133.87755n 0.188812 134.07755n 0.224404
+ 146.12245n 0.224404 146.32245n 0.266704
+ 158.36735n 0.266704 158.56735n 0.316979
+ 170.61224n 0.316979 170.81224n 0.37673
+ 182.85714n 0.37673 183.05714n 0.447744
+ 195.10204n 0.447744 195.30204n 0.532145
+ 207.34694n 0.532145 207.54694n 0.632456
+ 219.59184n 0.632456 219.79184n 0.751675
+ 231.83673n 0.751675 232.03673n 0.893367
+ 244.08163n 0.893367 244.28163n 1.06177
+ 256.32653n 1.06177)
.param sweep_stop=256.35n

.include benches/pcomp.inc
.end
