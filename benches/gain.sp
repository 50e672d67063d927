elbalun_pa small-signal gain between the 50 ohm board ports

.include benches/chip.inc
.include benches/trim.inc
.include benches/pins.inc

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
source $ROOT/benches/trim.ctl

* meas on an sp analysis crashes ngspice 45, so the point is read by index
sp lin 21 1.45e9 3.45e9
let s21_all = db(s_2_1)
let s11_all = db(s_1_1)
let s21_db = s21_all[10]
let s11_db = s11_all[10]
let s21_peak_db = vecmax(s21_all)
let f_check = frequency[10]
if abs(f_check - 2.45e9) gt 1e6
  echo "error: the sweep misses 2.45 GHz"
  quit 1
end
echo "s21_db = $&s21_db"
echo "s11_db = $&s11_db"
echo "s21_peak_db = $&s21_peak_db"
.endc

.end
