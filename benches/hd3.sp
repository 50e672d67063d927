elbalun_pa third harmonic at back-off, one tone at 2.45 GHz

.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* open-circuit peak of the 50 ohm source, set for each run
* rf stays off through the trim search and is switched on with alterparam after it
.param drive=0
.param rf=0

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* tone
vsrc src 0 sin(0 {rf*drive} 2.45g 0 0)
rsrc src rfin 50
rload rfout 0 50

.control
source $ROOT/benches/trim.ctl
alterparam rf=1
reset

* 60 cycles to settle and two windows of 16 cycles, steps of a hundredth of a period
save v(rfout) v(CSN) v(xdut.GOP) v(xdut.GON)
tran 2p 37.6n 0 4.08p

set wr_vecnames
set wr_singlescale
wrdata hd3.txt v(rfout) v(csn) v(xdut.gop) v(xdut.gon)
.endc
.end
