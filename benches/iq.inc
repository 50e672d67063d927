* quiescent supply current after trim, body of the iq and iq_lp decks
.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* rf ports terminated, no drive
rsrc rfin 0 50
rload rfout 0 50

.csparam lp_mode={lp_mode}

.control
source $ROOT/benches/trim.ctl
source $ROOT/benches/mode.ctl

* idle currents from a transient at the chosen code
save i(vbat) i(vict)
tran 20n 3u 0 50n
let idd = 1
let iq_out = -1
meas tran idd avg i(vbat) from=2u to=3u
meas tran iq_out avg i(vict) from=2u to=3u
if idd ge 0 or iq_out le 0
  echo "error: supply or output current not read"
  quit 1
end
let idd_ma = -idd*1e3
let trim_residual_pct = 100*(iq_out - trim_target)/trim_target
let iq_out_ma = iq_out*1e3
echo "idd_ma = $&idd_ma"
echo "iq_out_ma = $&iq_out_ma"
echo "trim_residual_pct = $&trim_residual_pct"
.endc

