elbalun_pa output compression, one stepped transient at 2.45 GHz

.param lp_mode=0

* open-circuit peak of the 50 ohm source for -24 to -1.5 dBm available, in 0.5 dB steps
* from -13 to -4.5 dBm,
* each level 40 cycles long (the first 64) with a 0.2 ns ramp, written by python3 benches/pcomp.py --pwl
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0399052
+ 27.75510n 0.0399052 27.95510n 0.0474275
+ 44.08163n 0.0474275 44.28163n 0.0669931
+ 60.40816n 0.0669931 60.60816n 0.0946303
+ 76.73469n 0.0946303 76.93469n 0.141589
+ 93.06122n 0.141589 93.26122n 0.149979
+ 109.38776n 0.149979 109.58776n 0.158866
+ 125.71429n 0.158866 125.91429n 0.168279
+ 142.04082n 0.168279 142.24082n 0.17825
+ 158.36735n 0.17825 158.56735n 0.188812
+ 174.69388n 0.188812 174.89388n 0.2
+ 191.02041n 0.2 191.22041n 0.211851
+ 207.34694n 0.211851 207.54694n 0.224404
+ 223.67347n 0.224404 223.87347n 0.2377
+ 240.00000n 0.2377 240.20000n 0.251785
+ 256.32653n 0.251785 256.52653n 0.266704
+ 272.65306n 0.266704 272.85306n 0.282508
+ 288.97959n 0.282508 289.17959n 0.299247
+ 305.30612n 0.299247 305.50612n 0.316979
+ 321.63265n 0.316979 321.83265n 0.335761
+ 337.95918n 0.335761 338.15918n 0.355656
+ 354.28571n 0.355656 354.48571n 0.37673
+ 370.61224n 0.37673 370.81224n 0.447744
+ 386.93878n 0.447744 387.13878n 0.532145
+ 403.26531n 0.532145)
.param sweep_stop=403.29n

.include benches/pcomp.inc
.end
