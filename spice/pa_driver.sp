* driver of elbalun_pa
.subckt pa_driver INP INN GDP GDN VCAS DP DN VSS

* input termination
* sets abs(S11) near 0.8 below the band, where the coupling caps would reflect fully
xrtp INP VSS VSS sky130_fd_pr__res_high_po_1p41 l=2
xrtn INN VSS VSS sky130_fd_pr__res_high_po_1p41 l=2

* input coupling
* top plate on the gate, so the bottom plate's substrate capacitance sits on the driven input
xcinp GDP INP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcinn GDN INN sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* class-A pair
* 3.1 mA a side at 62 uA/um, past the gm3 zero crossing and away from the gm2 peak
* (0.52 mA a side in the low-power mode)
* a wider pair lowers the gate swing at P1dB but raises the common-mode gain, so K_cm sets the width
* 25 fingers of 2 um as m copies, so the corner shifts are those of the drawn bias leg's 2 um finger;
* mult scales the shared mismatch draw to the whole width
xmp sp GDP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn sn GDN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes on VCAS
* 200 um keeps their vgs low enough at ss, 1.62 V, that the thin drain stays above 0.3 V at P1dB
xmcp DP VCAS sp VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4
xmcn DN VCAS sn VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* drain-to-gate RC feedback
xrfp DP FBP VSS sky130_fd_pr__res_high_po_1p41 l=4 mult=1
* top plate on the gate, so the bottom plate's substrate capacitance hangs on the resistor node
xcfp GDP FBP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xrfn DN FBN VSS sky130_fd_pr__res_high_po_1p41 l=4 mult=1
xcfn GDN FBN sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* no cascode gate decoupling here: VCAS is shared, so the two sides' currents cancel on it,
* and a capacitor to VSS returns the output stack's common-mode second harmonic through the
* VSS bond; pa_bias decouples VCAS
.ends pa_driver
