* gm3 zero crossing against the trimmed bias, body of the gm3 and gm3_lp decks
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

* one side of a second output stage, swept alone
* its cascode gate and drain sit on the supply, as the output cascodes do at idle
xprobe gprobe 0 vprobe vprobe vprobe 0 0 pa_output
vgprobe gprobe 0 0.8
vdprobe vprobe 0 {vdd}

.csparam lp_mode={lp_mode}

.control
source $ROOT/benches/trim.ctl
source $ROOT/benches/mode.ctl

* trimmed gate-source bias of the output devices
tran 20n 2u 0 50n
let vgs_line = v(xdut.gop) - v(CSN)
let vgs_trimmed = -1
meas tran vgs_trimmed avg vgs_line from=1.5u to=2u
if vgs_trimmed le 0
  echo "error: output gate bias not read"
  quit 1
end
set gm3_vgs = "$&vgs_trimmed"

* third derivative of the probe current
* 2 mV steps with tight tolerances, so the third difference stays above the solver noise
option reltol=1e-6 abstol=1e-15 vntol=1e-9
dc vgprobe 0.55 1.05 2m
let id = -i(vdprobe)
let gm = deriv(id)
let gm2 = deriv(gm)
let gm3 = deriv(gm2)
let gm_id_curve = gm/id
let vzero = -1
let gm_id = -1
meas dc vzero when gm3=0 fall=1 from=0.6 to=1.0
meas dc gm_id find gm_id_curve at=$gm3_vgs
if vzero le 0 or gm_id le 0
  echo "error: gm3 zero crossing or gm/Id not found"
  quit 1
end

let offset_mv = 1e3*($gm3_vgs - vzero)

echo "vgs_trimmed_v = $gm3_vgs"
echo "vzero_v = $&vzero"
echo "offset_mv = $&offset_mv"
echo "gm_id = $&gm_id"
.endc
