elbalun_pa main bench: power-up, trim write, enable and a small tone, with pa_ctrl in d_cosim

.include benches/chip.inc
.include benches/trim.inc

* these must equal SETTLE and RAMPDOWN of pa_ctrl, which the sequence checks enforce
.param settle_cycles=36
.param rampdown_cycles=8

.param tclk=31.25n
.param tedge=200p
.param tramp=1u
.param trst={48.5*tclk}

* trim probes
* each probe writes a code, raises tx_on for 27 cycles and reads the output current over
* the last 4 of them, then drops tx_on before ready, so en falls 8 cycles later
* the search runs in one transient, because after a reset d_cosim keeps Icarus at the
* end of the previous transient and pa_ctrl no longer answers
.param probes=4
.param probe_cycles=42
.param tprobe={64.5*tclk}
.param tp0={tprobe}
.param tp1={tprobe + probe_cycles*tclk}
.param tp2={tprobe + 2*probe_cycles*tclk}
.param tp3={tprobe + 3*probe_cycles*tclk}
.param probe_on=4
.param probe_read=27
.param probe_off=31

* the chosen code, with a gap of about 1 us after the last probe so the bias starts from rest
.param twrite={tprobe + (probes*probe_cycles + 16)*tclk}
.param ttx={twrite + 16*tclk}
.param ttone={ttx + (settle_cycles + 8)*tclk}
.param ttxoff={ttone + 4*tclk}
* EN falls rampdown_cycles after the edge that sees tx_on low
.param tdisable={ttxoff + (rampdown_cycles + 0.5)*tclk}

* low-power mode, written between the two enables
.param tmode={ttxoff + (rampdown_cycles + 8)*tclk}
.param ttx2={tmode + 4*tclk}
.param ttone2={ttx2 + (settle_cycles + 8)*tclk}
.param tstop={ttone2 + 3*tclk}

* the tone runs only over the two gain windows and while EN falls, because
* at 2.45 GHz it sets the length of the run
.param tone_on1={ttone}
.param tone_off1={ttone + 3*tclk}
.param tone_on2={tdisable - 1.5*tclk}
.param tone_off2={tdisable + 3.5*tclk}
.param tone_on3={ttone2}

.param fc=2.45g
* -30 dBm available from 50 ohm
.param vsrc=0.02

* supply and reference
vbat vbat 0 pwl(0 0 {tramp} {vdd})
vict vbat vct 0
iiref vbat IREF pwl(0 0 {tramp} 200u)

* rf ports
vtone tone 0 pwl(0 0 {tone_on1} 0 {tone_on1 + tedge} 1 {tone_off1} 1 {tone_off1 + tedge} 0
+ {tone_on2} 0 {tone_on2 + tedge} 1 {tone_off2} 1 {tone_off2 + tedge} 0
+ {tone_on3} 0 {tone_on3 + tedge} 1)
brf rfsrc 0 v = {vsrc}*v(tone)*sin(2*pi*{fc}*(time - {ttone}))
rsrc rfsrc rfin 50
rload rfout 0 50

* pa_ctrl stimuli
* every input changes half a period away from the rising clock edge
vclk clk_a 0 pulse(0 {vdd} 0 {tedge} {tedge} {tclk/2 - tedge} {tclk})
vrst rst_a 0 pwl(0 0 {trst} 0 {trst + tedge} {vdd})
vtx tx_a 0 pwl(0 0
+ {tp0 + probe_on*tclk} 0 {tp0 + probe_on*tclk + tedge} {vdd} {tp0 + probe_off*tclk} {vdd} {tp0 + probe_off*tclk + tedge} 0
+ {tp1 + probe_on*tclk} 0 {tp1 + probe_on*tclk + tedge} {vdd} {tp1 + probe_off*tclk} {vdd} {tp1 + probe_off*tclk + tedge} 0
+ {tp2 + probe_on*tclk} 0 {tp2 + probe_on*tclk + tedge} {vdd} {tp2 + probe_off*tclk} {vdd} {tp2 + probe_off*tclk + tedge} 0
+ {tp3 + probe_on*tclk} 0 {tp3 + probe_on*tclk + tedge} {vdd} {tp3 + probe_off*tclk} {vdd} {tp3 + probe_off*tclk + tedge} 0
+ {ttx} 0 {ttx + tedge} {vdd} {ttxoff} {vdd} {ttxoff + tedge} 0
+ {ttx2} 0 {ttx2 + tedge} {vdd})
vwe we_a 0 pwl(0 0
+ {tp0} 0 {tp0 + tedge} {vdd} {tp0 + tclk} {vdd} {tp0 + tclk + tedge} 0
+ {tp1} 0 {tp1 + tedge} {vdd} {tp1 + tclk} {vdd} {tp1 + tclk + tedge} 0
+ {tp2} 0 {tp2 + tedge} {vdd} {tp2 + tclk} {vdd} {tp2 + tclk + tedge} 0
+ {tp3} 0 {tp3 + tedge} {vdd} {tp3 + tclk} {vdd} {tp3 + tclk + tedge} 0
+ {twrite} 0 {twrite + tedge} {vdd} {twrite + tclk} {vdd} {twrite + tclk + tedge} 0)
* the data pins are set between probes by the search
vwd2 wd2_a 0 0
vwd1 wd1_a 0 0
vwd0 wd0_a 0 0
vmwe mwe_a 0 pwl(0 0 {tmode} 0 {tmode + tedge} {vdd} {tmode + tclk} {vdd} {tmode + tclk + tedge} 0)
vmwd mwd_a 0 pwl(0 0 {tmode - tclk} 0 {tmode - tclk + tedge} {vdd})

* pa_ctrl in Icarus
* single thresholds, because a bridge output that passes through x gives Verilog a second clock edge
ain [clk_a rst_a tx_a we_a wd2_a wd1_a wd0_a mwe_a mwd_a]
+ [d_clk d_rst_n d_tx_on d_trim_we d_wdata2 d_wdata1 d_wdata0 d_mode_we d_mode_wdata] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [d_clk d_rst_n d_tx_on d_trim_we d_wdata2 d_wdata1 d_wdata0 d_mode_we d_mode_wdata]
+ [d_trim2 d_trim1 d_trim0 d_en d_ready d_lp] pa_ctrl_vvp
.model pa_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"]

* pin drivers
aout [d_trim2 d_trim1 d_trim0 d_en d_ready d_lp] [trim2_a trim1_a trim0_a en_a ready_a lp_a] logic_out
* outputs are x at time zero, before Icarus first runs, and drive low until then
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={tedge} t_fall={tedge}
rtrim2 trim2_a TRIM2 1k
rtrim1 trim1_a TRIM1 1k
rtrim0 trim0_a TRIM0 1k
ren en_a EN 1k
rlp lp_a LP 1k

.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam ttx={ttx}
.csparam ttone={ttone}
.csparam ttxoff={ttxoff}
.csparam tstop={tstop}
.csparam fc={fc}
.csparam vsrc={vsrc}
.csparam settle_cycles={settle_cycles}
.csparam rampdown_cycles={rampdown_cycles}
.csparam probes={probes}
.csparam probe_cycles={probe_cycles}
.csparam tprobe={tprobe}
.csparam probe_read={probe_read}
.csparam probe_off={probe_off}
.csparam twrite={twrite}
.csparam tdisable={tdisable}
.csparam tmode={tmode}
.csparam ttx2={ttx2}
.csparam ttone2={ttone2}
.csparam tone_on2={tone_on2}
.csparam tone_off2={tone_off2}
.csparam trst={trst}
.csparam probe_on={probe_on}

.control
set num_threads=1
save v(EN) v(TRIM2) v(TRIM1) v(TRIM0) v(LP) v(ready_a) i(vict) v(rfout) v(CSN)
save v(VSS) v(xdut.GDP) v(xdut.GDN) v(xdut.xdriver.sp) v(xdut.xdriver.sn)
save v(xdut.GOP) v(xdut.GON) v(xdut.xoutput.dp) v(xdut.xoutput.dn)

let ok = 1
let half = vdd/2

* trim search
* bisects the eight codes as the other benches do, with one probe for each code read,
* and stops the transient after each probe to set the next code on trim_wdata
let probe_iq = vector(8)*0 - 1
let low = 0
let high = 7
let probe = -1
let slot = 0
let step = 0
while step lt 5
  if high - low gt 1
    let probe = floor((low + high)/2)
  else
    if probe_iq[low] lt 0
      let probe = low
    else
      let probe = high
    end
  end
  if probe_iq[probe] lt 0
    if slot ge probes
      echo "error: trim search needs more than $&probes probes"
      quit 1
    end
    let wd2 = vdd*floor(probe/4)
    let wd1 = vdd*(floor(probe/2) - 2*floor(probe/4))
    let wd0 = vdd*(probe - 2*floor(probe/2))
    alter vwd2 dc = $&wd2
    alter vwd1 dc = $&wd1
    alter vwd0 dc = $&wd0
    let t_read = tprobe + (slot*probe_cycles + probe_read)*tclk
    let t_done = tprobe + (slot*probe_cycles + probe_off)*tclk
    stop when time > $&t_done
    if slot eq 0
      * the bridges lower trtol to 1, which keeps about 20 points a cycle during the tone
      * without a fine maximum step, and a 5 ps step moves the gain by less than 0.01 dB
      tran 1n $&tstop 0 2n
    else
      resume
    end
    delete all

    * the probe must have its code on the pins and EN high
    let probe_i = -1
    let probe_en = -1
    let probe_pin2 = -1
    let probe_pin1 = -1
    let probe_pin0 = -1
    meas tran probe_i avg i(vict) from=$&t_read to=$&t_done
    meas tran probe_en min v(EN) from=$&t_read to=$&t_done
    meas tran probe_pin2 find v(TRIM2) at=$&t_done
    meas tran probe_pin1 find v(TRIM1) at=$&t_done
    meas tran probe_pin0 find v(TRIM0) at=$&t_done
    let probe_pins = 4*(probe_pin2 gt half) + 2*(probe_pin1 gt half) + (probe_pin0 gt half)
    if probe_en lt 0.9*vdd or probe_pin2 lt -0.5 or probe_pins ne probe
      echo "error: probe of code $&probe did not reach the pins with EN high"
      quit 1
    end
    if probe_i le 0
      echo "error: trim search read no output current at code $&probe"
      quit 1
    end
    let probe_ma = probe_i*1e3
    echo "trim probe $&slot: code $&probe, output current $&probe_ma mA"
    let probe_iq[probe] = probe_i
    if slot eq 0
      let first_code = probe
    end
    let slot = slot + 1
  end
  if high - low gt 1
    if probe_iq[probe] gt trim_target
      let low = probe
    else
      let high = probe
    end
  end
  let step = step + 1
end
if probe_iq[low] lt 0 or probe_iq[high] lt 0
  echo "error: trim search left a code unread"
  quit 1
end
if abs(probe_iq[low] - trim_target) le abs(probe_iq[high] - trim_target)
  let code = low
else
  let code = high
end

* chosen code, which also fills any probe left unused
let wd2 = vdd*floor(code/4)
let wd1 = vdd*(floor(code/2) - 2*floor(code/4))
let wd0 = vdd*(code - 2*floor(code/2))
alter vwd2 dc = $&wd2
alter vwd1 dc = $&wd1
alter vwd0 dc = $&wd0
resume

* sequence
let t_en = -1
let t_ready = -1
let t_unready = -1
let t_off = -1
let t_final = twrite + tclk
meas tran t_en when v(EN)=$&half rise=1 td=$&t_final
meas tran t_ready when v(ready_a)=$&half rise=1 td=$&t_final
meas tran t_unready when v(ready_a)=$&half fall=1 td=$&t_final
meas tran t_off when v(EN)=$&half fall=1 td=$&t_final
if t_en lt ttx or t_en gt ttx + 2*tclk
  echo "error: EN did not rise on the clock edge after tx_on"
  let ok = 0
end
if t_ready lt t_en + (settle_cycles - 1)*tclk or t_ready gt ttone
  echo "error: ready did not rise after the settle count and before the tone"
  let ok = 0
end
if t_unready lt ttxoff or t_unready gt ttxoff + 2*tclk
  echo "error: ready did not fall on the clock edge after tx_on fell"
  let ok = 0
end
if t_off lt t_unready + (rampdown_cycles - 1)*tclk or t_off gt t_unready + (rampdown_cycles + 1)*tclk
  echo "error: EN did not fall the ramp-down count after ready"
  let ok = 0
end

* second enable in the low-power mode
let t_en2 = -1
let t_ready2 = -1
meas tran t_en2 when v(EN)=$&half rise=1 td=$&tmode
meas tran t_ready2 when v(ready_a)=$&half rise=1 td=$&tmode
if t_en2 lt ttx2 or t_en2 gt ttx2 + 2*tclk
  echo "error: EN did not rise on the clock edge after the second tx_on"
  let ok = 0
end
if t_ready2 lt t_en2 + (settle_cycles - 1)*tclk or t_ready2 gt ttone2
  echo "error: ready did not rise after the settle count and before the low-power tone"
  let ok = 0
end

* LP low through the first enable, high before the second
let lp_first = 2*vdd
let lp_second = -1
meas tran lp_first max v(LP) from=$&ttx to=$&tmode
meas tran lp_second min v(LP) from=$&ttx2 to=$&tstop
if lp_first gt half or lp_second lt 0.9*vdd
  echo "error: LP was not low through the first enable and high through the second"
  let ok = 0
end

* written code on the pins
let pin2 = -1
let pin1 = -1
let pin0 = -1
meas tran pin2 find v(TRIM2) at=$&ttone
meas tran pin1 find v(TRIM1) at=$&ttone
meas tran pin0 find v(TRIM0) at=$&ttone
* an unread pin keeps its -1, and a low pin may read a few nanovolts below zero
if pin2 lt -0.5 or pin1 lt -0.5 or pin0 lt -0.5
  echo "error: TRIM pins not read"
  let ok = 0
end
let pins = 4*(pin2 gt half) + 2*(pin1 gt half) + (pin0 gt half)
if pins ne code
  echo "error: TRIM pins do not carry the written code"
  let ok = 0
end

* output quiescent current
let iq_final = -1
let i_off = -1
let t_steady = ttone - 6*tclk
let t_before = ttx - 4*tclk
meas tran iq_final avg i(vict) from=$&t_steady to=$&ttone
meas tran i_off avg i(vict) from=$&t_before to=$&ttx
if iq_final lt 1m or iq_final gt 20m
  echo "error: output quiescent current out of range"
  let ok = 0
end
if abs(i_off) gt 0.02*iq_final
  echo "error: output stage not off before EN"
  let ok = 0
end

* settling to 2%
* the last sample outside the band, so a run that never overshoots needs no failing meas
let inside = (time ge t_en)*(time le t_steady)
let away = abs(i(vict) - iq_final) gt 0.02*iq_final
let t_settled = vecmax(away*inside*time)
if t_settled lt t_en or t_settled gt t_steady - 2*tclk
  echo "error: output current did not settle into the 2% band before ready"
  let ok = 0
end
let settle_final_us = (t_settled - t_en)*1e6

* low-power quiescent current and settling, with the code kept
let iq_lp = -1
let i_off2 = -1
let t_steady2 = ttone2 - 6*tclk
meas tran iq_lp avg i(vict) from=$&t_steady2 to=$&ttone2
meas tran i_off2 avg i(vict) from=$&tmode to=$&ttx2
if iq_lp lt 0.5m or iq_lp gt 0.8*iq_final
  echo "error: low-power output quiescent current out of range"
  let ok = 0
end
if abs(i_off2) gt 0.02*iq_final
  echo "error: output stage not off before the second EN"
  let ok = 0
end
let inside = (time ge t_en2)*(time le t_steady2)
let away = abs(i(vict) - iq_lp) gt 0.02*iq_lp
let t_settled = vecmax(away*inside*time)
if t_settled lt t_en2 or t_settled gt t_steady2 - 2*tclk
  echo "error: low-power output current did not settle into the 2% band before ready"
  let ok = 0
end
let settle_lp_us = (t_settled - t_en2)*1e6
let pin2 = -1
let pin1 = -1
let pin0 = -1
meas tran pin2 find v(TRIM2) at=$&ttone2
meas tran pin1 find v(TRIM1) at=$&ttone2
meas tran pin0 find v(TRIM0) at=$&ttone2
let pins = 4*(pin2 gt half) + 2*(pin1 gt half) + (pin0 gt half)
if pin2 lt -0.5 or pin1 lt -0.5 or pin0 lt -0.5 or pins ne code
  echo "error: TRIM pins do not keep the code in the low-power mode"
  let ok = 0
end

* the first probe starts from power-up, the final enable about 1 us after the last probe
let t_en_first = -1
meas tran t_en_first when v(EN)=$&half rise=1
let t_read_first = tprobe + probe_read*tclk
let i_first = probe_iq[first_code]
let inside = (time ge t_en_first)*(time le t_read_first)
let away = abs(i(vict) - i_first) gt 0.02*i_first
let t_settled = vecmax(away*inside*time)
if t_en_first lt tprobe or t_settled lt t_en_first or t_settled gt t_read_first - tclk
  echo "error: the first probe did not settle into the 2% band before its read"
  let ok = 0
end
let settle_first_us = (t_settled - t_en_first)*1e6
let settle_us = settle_final_us
if settle_first_us gt settle_us
  let settle_us = settle_first_us
end
if settle_lp_us gt settle_us
  let settle_us = settle_lp_us
end

* a probe drops tx_on before the settle count ends, so ready must stay low through the search
let ready_probes = 2*vdd
meas tran ready_probes max v(ready_a) from=$&tprobe to=$&twrite
if ready_probes gt half
  echo "error: ready rose during the trim search"
  let ok = 0
end

* gain by single-bin dft, nominal then low-power
* two adjacent windows of 49 cycles must agree, so the tone is known to have settled
let w = 20n
let tone_starts = vector(2)
let tone_starts[0] = ttone
let tone_starts[1] = ttone2
let gains = vector(2)
let vcos = v(rfout)*cos(2*pi*fc*time)
let vsin = v(rfout)*sin(2*pi*fc*time)
let window_index = 0
while window_index lt 2
  let tw1 = tone_starts[window_index] + 40n
  let tw2 = tw1 + w
  let tw3 = tw2 + w
  let c1 = 1e30
  let s1 = 1e30
  let c2 = 1e30
  let s2 = 1e30
  meas tran c1 integ vcos from=$&tw1 to=$&tw2
  meas tran s1 integ vsin from=$&tw1 to=$&tw2
  meas tran c2 integ vcos from=$&tw2 to=$&tw3
  meas tran s2 integ vsin from=$&tw2 to=$&tw3
  if abs(c1) gt 1 or abs(s1) gt 1 or abs(c2) gt 1 or abs(s2) gt 1
    echo "error: dft integral missing"
    let ok = 0
  end
  let amp1 = 2/w*sqrt(c1^2 + s1^2)
  let amp2 = 2/w*sqrt(c2^2 + s2^2)
  let gain1 = 20*log10(2*amp1/vsrc)
  let gain2 = 20*log10(2*amp2/vsrc)
  if abs(gain1 - gain2) gt 0.1
    echo "error: tone not settled"
    let ok = 0
  end
  let gains[window_index] = gain2
  let window_index = window_index + 1
end
let gain_db = gains[0]
let gain_lp_db = gains[1]
let step_db = gain_db - gain_lp_db
if tw3 gt tstop
  echo "error: run ends inside the low-power gain window"
  let ok = 0
end

* thin-oxide stress while disabled
* the stress keeps rising for several cycles after EN falls, as the bias collapses and
* the thin drains drift, so the window runs on without the tone up to the second enable
let t_end = ttx2
if t_off lt tone_on2 + 1n or t_off + 3*tclk gt tone_off2 or t_off gt tmode
  echo "error: the tone does not cover the fall of EN, or the mode write comes before it"
  let ok = 0
end
let vd1 = abs(v(xdut.xdriver.sp) - v(xdut.GDP))
let vd2 = abs(v(xdut.xdriver.sp) - v(VSS))
let vd3 = abs(v(xdut.GDP) - v(VSS))
let vd4 = abs(v(xdut.xdriver.sn) - v(xdut.GDN))
let vd5 = abs(v(xdut.xdriver.sn) - v(VSS))
let vd6 = abs(v(xdut.GDN) - v(VSS))
let vo1 = abs(v(xdut.xoutput.dp) - v(xdut.GOP))
let vo2 = abs(v(xdut.xoutput.dp) - v(CSN))
let vo3 = abs(v(xdut.xoutput.dp) - v(VSS))
let vo4 = abs(v(xdut.GOP) - v(CSN))
let vo5 = abs(v(xdut.GOP) - v(VSS))
let vo6 = abs(v(xdut.xoutput.dn) - v(xdut.GON))
let vo7 = abs(v(xdut.xoutput.dn) - v(CSN))
let vo8 = abs(v(xdut.xoutput.dn) - v(VSS))
let vo9 = abs(v(xdut.GON) - v(CSN))
let vo10 = abs(v(xdut.GON) - v(VSS))
let vo11 = abs(v(CSN) - v(VSS))
let stress = vd1
foreach pair vd2 vd3 vd4 vd5 vd6 vo1 vo2 vo3 vo4 vo5 vo6 vo7 vo8 vo9 vo10 vo11
  let stress = (stress ge $pair)*stress + (stress lt $pair)*$pair
end

* the fall of EN, the end of that window, and the disabled chip after power-up
let window = (time ge ttxoff)*(time le t_end)
let vmax = vecmax(stress*window)
let window = (time ge t_end - 2*tclk)*(time le t_end)
let vmax_end = vecmax(stress*window)
let t_first_on = tprobe + probe_on*tclk
let window = (time ge trst)*(time le t_first_on)
let vmax_off = vecmax(stress*window)
if vmax le 0 or vmax_end le 0 or vmax_off le 0
  echo "error: no stress measured"
  let ok = 0
end

let iq_ma = iq_final*1e3
let iq_lp_ma = iq_lp*1e3
let trim_residual_pct = 100*(iq_final - trim_target)/trim_target
if ok
  echo "trim_code = $&code"
  echo "trim_residual_pct = $&trim_residual_pct"
  echo "iq_out_ma = $&iq_ma"
  echo "iq_lp_out_ma = $&iq_lp_ma"
  echo "gain_db = $&gain_db"
  echo "gain_lp_db = $&gain_lp_db"
  echo "step_db = $&step_db"
  echo "settle_us = $&settle_us"
  echo "settle_first_us = $&settle_first_us"
  echo "settle_final_us = $&settle_final_us"
  echo "settle_lp_us = $&settle_lp_us"
  echo "vmax_disable_lv_v = $&vmax"
  echo "vmax_disable_end_lv_v = $&vmax_end"
  echo "vmax_off_lv_v = $&vmax_off"
else
  echo "error: main bench failed, no figures"
end
.endc
.end
