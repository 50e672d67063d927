* loop gain and step response of the replica loop, body of the bias_loop and bias_loop_lp decks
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

* test currents into the replica drain and gate
* the step is zero until the trim search has chosen the code
.param loop_step=0
iinjd 0 xdut.xbias.repd dc 0 ac 0 pwl(0 0 200n 0 200.1n {loop_step})
iinjg 0 xdut.xbias.repg dc 0 ac 0

.csparam lp_mode={lp_mode}

.control
source $ROOT/benches/trim.ctl
source $ROOT/benches/mode.ctl

* impedance matrix of the replica drain and gate, one injection at a time
alter iinjd acmag=1
ac dec 40 10k 10g
set loop_drain = $curplot
alter iinjd acmag=0
alter iinjg acmag=1
ac dec 40 10k 10g

* return ratio of the replica transconductance
* the replica is the only non-reciprocal coupling from gate to drain, so its
* transconductance is the difference of the two transadmittances
let zdd = {$loop_drain}.v(xdut.xbias.repd)
let zgd = {$loop_drain}.v(xdut.xbias.repg)
let zdg = v(xdut.xbias.repd)
let zgg = v(xdut.xbias.repg)
let det = zdd*zgg - zdg*zgd
let ydd = zgg/det
let ydg = -zdg/det
let ygd = -zgd/det
let ygg = zdd/det
let loop = -(ydg - ygd)*ygd/(ydd*ygg - ygd*ygd)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)

* phase margin, the worst over every unity crossing
let loop_dc = loop_mag[0]
let loop_dc_phase = loop_phase[0]
if loop_dc lt 10 or abs(loop_dc_phase) gt 20
  echo "error: loop gain at low frequency is not a negative-feedback gain"
  quit 1
end
let pm_deg = 1e3
let loop_fc = -1
let index = 0
let last = length(loop_mag) - 1
while index lt last
  let above = loop_mag[index] ge 1
  let below = loop_mag[index + 1] lt 1
  let rising = loop_mag[index] lt 1 and loop_mag[index + 1] ge 1
  if above and below or rising
    let weight = (log(loop_mag[index])) / (log(loop_mag[index]) - log(loop_mag[index + 1]))
    let phase = loop_phase[index] + weight*(loop_phase[index + 1] - loop_phase[index])
    let margin = 180 + phase
    if margin lt pm_deg
      let pm_deg = margin
      let loop_fc = real(frequency[index]) + weight*(real(frequency[index + 1]) - real(frequency[index]))
    end
  end
  let index = index + 1
end
if loop_fc lt 0
  echo "error: loop gain never crosses unity"
  quit 1
end
let loop_fc_mhz = loop_fc/1e6
echo "loop_dc_gain = $&loop_dc"
echo "loop_fc_mhz = $&loop_fc_mhz"
echo "pm_deg = $&pm_deg"

* step response to 5 uA into the replica drain, about 2% of the replica current
alterparam loop_step = 5u
reset
save v(xdut.xbias.repg)
tran 0.05n 700n 100n 0.1n
let before = -1
let after = -1
let peak = -1
meas tran before avg v(xdut.xbias.repg) from=150n to=200n
meas tran after avg v(xdut.xbias.repg) from=600n to=700n
meas tran peak max v(xdut.xbias.repg) from=200n to=700n
let rise = after - before
if before le 0 or after le 0 or peak le 0 or rise lt 1e-4
  echo "error: replica gate step not read"
  quit 1
end
let overshoot_pct = 100*(peak - after)/rise
echo "overshoot_pct = $&overshoot_pct"
.endc
