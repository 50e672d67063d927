* four-port S-parameters and common-mode kick, body of the stab and stab_lp decks
.include spice/elbalun_pa.sp
.include spice/leaves.inc
.include board/board.sp
.include benches/trim.inc
.include benches/pins.inc

.param tkick=10n

* chip with its bond wires, ports at the board end of the rf wires
xdut VDD VSS CSN TRAP INP INN OUTP OUTN IREF EN TRIM2 TRIM1 TRIM0 LP elbalun_pa
xsupply vbat VDD 0 board_supply
xground CSN TRAP 0 bond_csn_trap
xvss VSS 0 bond_vss
xwinp binp INP bondwire len=1
xwinn binn INN bondwire len=1
xwoutp OUTP boutp bondwire len=1
xwoutn OUTN boutn bondwire len=1

* supply and reference
vbat vbat 0 {vdd}
vict vbat vct 0
iiref vbat IREF 200u

* ports in the order INP, INN, OUTP, OUTN
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50

* bias tees
* the inputs return to ground as the balun's centre tap does
cb1 p1 binp 10u
cb2 p2 binn 10u
cb3 p3 boutp 10u
cb4 p4 boutn 10u
lc1 binp 0 100u
lc2 binn 0 100u
lc3 vct boutp 100u
lc4 vct boutn 100u

* common-mode kick
* about 0.8 mA for 200 ps from 5 kohm, so the source hardly damps the node
* it stays off through the trim search and is switched on with alterparam after it
.param kick=0
vkick kick 0 pulse(0 {4*kick} {tkick} 50p 50p 200p 1)
rkick kick CSN 5k

.csparam lp_mode={lp_mode}

.control
source $ROOT/benches/trim.ctl
source $ROOT/benches/mode.ctl

alterparam kick=1
reset

sp lin 991 0.1g 10g
set wr_vecnames
set wr_singlescale
wrdata stab_sp.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

save v(CSN) v(xdut.GOP) v(xdut.GON)
* gear integration, because with the trapezoidal rule the step fell below 2 ps after the
* ring had died out at ss_cold and the run did not end in 10 minutes
* the 2.5 ps step keeps gear's own damping of a 3.4 GHz ring under 0.3 dB over the window,
* where a 10 ps step would hide about 19 dB of an undamped ring
option method=gear
tran 2.5p 35n 0 2.5p
wrdata stab_kick.txt v(csn) v(xdut.gop) v(xdut.gon)
.endc
