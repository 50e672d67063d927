elbalun_pa device stress into a mismatched load, one stepped transient at 2.45 GHz

* mode and load, set for each run by benches/stress.py
.param lp_mode=0
.param load_ohms=50
.param load_henry=0
.param load_farad=1u

* open-circuit peak of the 50 ohm source for -24 to 10.5 dBm available in 1.5 dB steps,
* each level 40 cycles long (the first 64) with a 0.2 ns ramp, written by python3 benches/stress.py --pwl
venv env 0 pwl(0 0
+ 1.63265n 0 1.83265n 0.0399052
+ 27.75510n 0.0399052 27.95510n 0.0474275
+ 44.08163n 0.0474275 44.28163n 0.0563677
+ 60.40816n 0.0563677 60.60816n 0.0669931
+ 76.73469n 0.0669931 76.93469n 0.0796214
+ 93.06122n 0.0796214 93.26122n 0.0946303
+ 109.38776n 0.0946303 109.58776n 0.112468
+ 125.71429n 0.112468 125.91429n 0.133669
+ 142.04082n 0.133669 142.24082n 0.158866
+ 158.36735n 0.158866 158.56735n 0.188812
+ 174.69388n 0.188812 174.89388n 0.224404
+ 191.02041n 0.224404 191.22041n 0.266704
+ 207.34694n 0.266704 207.54694n 0.316979
+ 223.67347n 0.316979 223.87347n 0.37673
+ 240.00000n 0.37673 240.20000n 0.447744
+ 256.32653n 0.447744 256.52653n 0.532145
+ 272.65306n 0.532145 272.85306n 0.632456
+ 288.97959n 0.632456 289.17959n 0.751675
+ 305.30612n 0.751675 305.50612n 0.893367
+ 321.63265n 0.893367 321.83265n 1.06177
+ 337.95918n 1.06177 338.15918n 1.26191
+ 354.28571n 1.26191 354.48571n 1.49979
+ 370.61224n 1.49979 370.81224n 1.7825
+ 386.93878n 1.7825 387.13878n 2.11851
+ 403.26531n 2.11851)
.param sweep_stop=403.29n

.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
viref vbat irefin 0
iiref irefin IREF 200u

* stepped drive
* rf stays off through the trim search and is switched on with alterparam after it
.param rf=0
bsrc src 0 v = {rf}*v(env)*sin(2*3.14159265358979*2.45e9*time)
rsrc src rfin 50

* load
* a resistor in series with an inductor and a capacitor, one of which is left a short
* (0 H, or 1 uF, which is 65 uohm at 2.45 GHz), because ngspice loses the kit's parameters
* when a deck holds .if
* the reactance is the planned one at 2.45 GHz only, so the harmonics see neither the 3:1
* mismatch nor 50 ohm
rload rfout load {load_ohms}
lload load mid {load_henry}
cload mid 0 {load_farad}

.csparam lp_mode={lp_mode}
.csparam sweep_stop={sweep_stop}

.control
source $ROOT/benches/trim.ctl
source $ROOT/benches/mode.ctl
alterparam rf=1
reset

save v(rfout) v(load) v(env) v(vbat) i(vict) i(viref) i(l.xboard.xsupply.xw1.lw) i(l.xboard.xsupply.xw2.lw)
save v(VSS) v(CSN) v(OUTP) v(OUTN) v(xdut.VCAS) v(xdut.DP) v(xdut.DN)
save v(xdut.GDP) v(xdut.GDN) v(xdut.xdriver.sp) v(xdut.xdriver.sn)
save v(xdut.GOP) v(xdut.GON) v(xdut.xoutput.dp) v(xdut.xoutput.dn)
save v(EN) v(IREF) v(TRIM2) v(TRIM1) v(TRIM0) v(LP) v(xdut.xbias.enb) v(xdut.xbias.ngate) v(xdut.xbias.pgate)
save v(xdut.xbias.repd) v(xdut.xbias.repg) v(xdut.xbias.repx) v(xdut.xbias.drvg) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s4)
tran 10p $&sweep_stop 0 10.2p

set wr_vecnames
set wr_singlescale
wrdata stress.txt v(csn) v(en) v(env) v(iref) v(outn) v(outp) v(rfout) v(trim0) v(trim1) v(trim2) v(vbat) v(vss) v(xdut.dn) v(xdut.dp) v(xdut.gdn) v(xdut.gdp) v(xdut.gon) v(xdut.gop) v(xdut.vcas) v(xdut.xbias.drvg) v(xdut.xbias.enb) v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xbias.repd) v(xdut.xbias.repg) v(xdut.xbias.repx) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s4) v(xdut.xdriver.sn) v(xdut.xdriver.sp) v(xdut.xoutput.dn) v(xdut.xoutput.dp) i(l.xboard.xsupply.xw1.lw) i(l.xboard.xsupply.xw2.lw) i(vict) i(viref) v(load)
.endc
.end
