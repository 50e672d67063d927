elbalun_pa two tones at 2.449 and 2.451 GHz at back-off, run by hand outside CI

.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* open-circuit peak of each tone of the 50 ohm source, set for each run
* rf stays off through the trim search and is switched on with alterparam after it
.param drive=0
.param rf=0

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* tones in series
vlow src mid sin(0 {rf*drive} 2.449g 0 0)
vhigh mid 0 sin(0 {rf*drive} 2.451g 0 0)
rsrc src rfin 50
rload rfout 0 50

.control
source $ROOT/benches/trim.ctl
alterparam rf=1
reset

* 0.5 us to settle and a 1 us window, kept from just before 0.5 us, steps of a fortieth of a period
save v(rfout)
tran 10p 1.5005u 0.499u 10.2p

set wr_vecnames
set wr_singlescale
wrdata twotone.txt v(rfout)
.endc
.end
