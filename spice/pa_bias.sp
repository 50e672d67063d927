* gate bias of elbalun_pa
.subckt pa_bias VDD VSS IREF EN TRIM2 TRIM1 TRIM0 LP VCAS GDP GDN GOP GON

* enable inverter
xinvp enb EN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn enb EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference mirror
* 25 uA a finger of 4/1 um
* the master diode still sinks IREF while disabled, so the reference pin never floats
xmref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 nf=8 l=1 ad=4.64 as=5.8 pd=34.32 ps=42.9
* pmos pass in its own well at IREF, so it conducts at 0.8 V without body effect at ss_cold
xppass ngate enb IREF IREF sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnoff ngate enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 50 uA into the pmos diode
xmfeed pgate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=8 nf=2 l=1 ad=1.16 as=2.32 pd=8.58 ps=17.16
* 25 uA through the level shift
xmsink repg ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos distribution
* 12.5 uA a finger of 10/1 um, wide for drain headroom at 1.62 V
xmpd pgate pgate VDD VDD sky130_fd_pr__pfet_01v8 w=40 nf=4 l=1 ad=5.8 as=8.7 pd=41.16 ps=61.74
xpoff pgate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 525 uA, of which 25 uA leaves through the level shift
* LP cuts the 13-finger branch, so the output pair runs near 68 % of its current in the mode;
* at half its current the mode expanded so far before it compressed that the output gates
* passed 1.98 V at its P1dB
xmprep repa pgate VDD VDD sky130_fd_pr__pfet_01v8 w=290 nf=29 l=1 ad=43.5 as=43.5 pd=308.7 ps=308.7
xmpreph repb pgate VDD VDD sky130_fd_pr__pfet_01v8 w=130 nf=13 l=1 ad=20.3 as=20.3 pd=144.06 ps=144.06
* 150 uA, which sets the driver pair near 6.2 mA, twice the current at which it led the compression
* LP cuts the 125 uA branch, so the mode's driver runs at 1 mA and pays for the replica's share
xmpdrv drva pgate VDD VDD sky130_fd_pr__pfet_01v8 w=20 nf=2 l=1 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpdrvh drvb pgate VDD VDD sky130_fd_pr__pfet_01v8 w=100 nf=10 l=1 ad=14.5 as=17.4 pd=102.9 ps=123.48

* output replica
* 16.8 kohm at 25 uA holds the replica drain 0.42 V above its gate, which keeps the
* cascode saturated at ff_cold and the pmos source saturated at 1.62 V
* a source follower here would need 0.8 V with its body effect, more than 1.62 V leaves
xrshift repd repg VSS sky130_fd_pr__res_high_po_0p35 l=16
* dominant pole of the replica loop
xccomp repd VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=1
* 6.7 um of cascode per um of thin oxide at the nominal code, near the output stack's 6.9
xmcas repd VCAS repx VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 nf=24 l=0.5 ad=34.8 as=37.7 pd=246.96 ps=267.54
* base of 14 fingers and legs of 1, 2 and 4, every finger 2/0.15 um as in the output stage
* the base has no switch, so three quarters of the replica sits on VSS as the output pair sits on CSN
* the legs' switches are thick oxide, since supply ripple at 1.98 V would overstress thin oxide
xmbase repx repg VSS VSS sky130_fd_pr__nfet_01v8 w=28 nf=14 l=0.15 ad=4.06 as=4.64 pd=32.06 ps=36.64
xmleg1 repx repg s1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw1 s1 TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 nf=2 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmleg2 repx repg s2 VSS sky130_fd_pr__nfet_01v8 w=4 nf=2 l=0.15 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsw2 s2 TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 nf=4 l=0.5 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmleg4 repx repg s4 VSS sky130_fd_pr__nfet_01v8 w=8 nf=4 l=0.15 ad=1.16 as=1.74 pd=9.16 ps=13.74
xsw4 s4 TRIM2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 nf=8 l=0.5 ad=11.6 as=14.5 pd=82.3 ps=102.9

* driver bias leg
xmdrv drvg drvg VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mode switches
* each thick pmos, gate on VSS or LP, works as a cascode with its drain a threshold above
* ground, and the always-on twins keep both branches of each leg at one drain voltage
* an nmos here would have too little gate drive above repd and drvg at 1.62 V
* widths follow their branch currents
xswrepa repd VSS repa repa sky130_fd_pr__pfet_g5v0d10v5 w=290 nf=29 l=0.5 ad=43.5 as=43.5 pd=308.7 ps=308.7
xswrepb repd LP repb repb sky130_fd_pr__pfet_g5v0d10v5 w=130 nf=13 l=0.5 ad=20.3 as=20.3 pd=144.06 ps=144.06
xswdrva drvg VSS drva drva sky130_fd_pr__pfet_g5v0d10v5 w=30 nf=3 l=0.5 ad=5.8 as=5.8 pd=41.16 ps=41.16
xswdrvb drvg LP drvb drvb sky130_fd_pr__pfet_g5v0d10v5 w=130 nf=13 l=0.5 ad=20.3 as=20.3 pd=144.06 ps=144.06

* pull-downs while disabled
xrdoff repd enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrgoff repg enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoff drvg enb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate feeds
* 20 kohm each, far above the gate impedance at 2.45 GHz
xrgop repg GOP VSS sky130_fd_pr__res_high_po_0p35 l=19
xrgon repg GON VSS sky130_fd_pr__res_high_po_0p35 l=19
xrgdp drvg GDP VSS sky130_fd_pr__res_high_po_0p35 l=19
xrgdn drvg GDN VSS sky130_fd_pr__res_high_po_0p35 l=19

* cascode line
* 10 kohm and 2 pF, no dc current
xrcas VDD VCAS VSS sky130_fd_pr__res_high_po_0p35 l=9.5
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=33 mult=1
.ends pa_bias
