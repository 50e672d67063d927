* one stepped transient at 2.45 GHz, body of the pcomp and pcomp_lp decks
.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
viref vbat irefin 0
iiref irefin IREF 200u

* stepped drive
* the envelope source venv and the sweep's end are in the deck of each mode
* rf stays off through the trim search and is switched on with alterparam after it
.param rf=0
bsrc src 0 v = {rf}*v(env)*sin(2*3.14159265358979*2.45e9*time)
rsrc src rfin 50
rload rfout 0 50

.csparam lp_mode={lp_mode}
.csparam sweep_stop={sweep_stop}

.control
source $ROOT/benches/trim.ctl
source $ROOT/benches/mode.ctl
alterparam rf=1
reset

save v(rfout) v(env) v(vbat) i(vict) i(viref) i(l.xboard.xsupply.xw1.lw) i(l.xboard.xsupply.xw2.lw)
save v(VSS) v(CSN) v(OUTP) v(OUTN) v(xdut.VCAS) v(xdut.DP) v(xdut.DN)
save v(xdut.GDP) v(xdut.GDN) v(xdut.xdriver.sp) v(xdut.xdriver.sn)
save v(xdut.GOP) v(xdut.GON) v(xdut.xoutput.dp) v(xdut.xoutput.dn)
save v(EN) v(IREF) v(TRIM2) v(TRIM1) v(TRIM0) v(LP) v(xdut.xbias.enb) v(xdut.xbias.ngate) v(xdut.xbias.pgate)
save v(xdut.xbias.repd) v(xdut.xbias.repg) v(xdut.xbias.repx) v(xdut.xbias.drvg) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s4)
tran 10p $&sweep_stop 0 10.2p

set wr_vecnames
set wr_singlescale
wrdata pcomp.txt v(csn) v(en) v(env) v(iref) v(outn) v(outp) v(rfout) v(trim0) v(trim1) v(trim2) v(vbat) v(vss) v(xdut.dn) v(xdut.dp) v(xdut.gdn) v(xdut.gdp) v(xdut.gon) v(xdut.gop) v(xdut.vcas) v(xdut.xbias.drvg) v(xdut.xbias.enb) v(xdut.xbias.ngate) v(xdut.xbias.pgate) v(xdut.xbias.repd) v(xdut.xbias.repg) v(xdut.xbias.repx) v(xdut.xbias.s1) v(xdut.xbias.s2) v(xdut.xbias.s4) v(xdut.xdriver.sn) v(xdut.xdriver.sp) v(xdut.xoutput.dn) v(xdut.xoutput.dp) i(l.xboard.xsupply.xw1.lw) i(l.xboard.xsupply.xw2.lw) i(vict) i(viref)
.endc
