elbalun_pa output compression, one stepped transient at 2.45 GHz

.param lp_mode=0

* open-circuit peak of the 50 ohm source for -24 to -1.5 dBm available, in 0.5 dB steps
* from -13 to -4.5 dBm,
* each level 30 cycles long (the first 54) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0399052
+ 23.67347n 0.0399052 23.87347n 0.0474275
+ 35.91837n 0.0474275 36.11837n 0.0669931
+ 48.16327n 0.0669931 48.36327n 0.0946303
+ 60.40816n 0.0946303 60.60816n 0.141589
+ 72.65306n 0.141589 72.85306n 0.149979
+ 84.89796n 0.149979 85.09796n 0.158866
+ 97.14286n 0.158866 97.34286n 0.168279
+ 109.38776n 0.168279 109.58776n 0.17825
+ 121.63265n 0.17825 121.83265n 0.188812
+ 133.87755n 0.188812 134.07755n 0.2
+ 146.12245n 0.2 146.32245n 0.211851
+ 158.36735n 0.211851 158.56735n 0.224404
+ 170.61224n 0.224404 170.81224n 0.2377
+ 182.85714n 0.2377 183.05714n 0.251785
+ 195.10204n 0.251785 195.30204n 0.266704
+ 207.34694n 0.266704 207.54694n 0.282508
+ 219.59184n 0.282508 219.79184n 0.299247
+ 231.83673n 0.299247 232.03673n 0.316979
+ 244.08163n 0.316979 244.28163n 0.335761
+ 256.32653n 0.335761 256.52653n 0.355656
+ 268.57143n 0.355656 268.77143n 0.37673
+ 280.81633n 0.37673 281.01633n 0.447744
+ 293.06122n 0.447744 293.26122n 0.532145
+ 305.30612n 0.532145)
.param sweep_stop=305.33n

.include benches/pcomp.inc
.end
