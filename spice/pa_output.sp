* output stage of elbalun_pa
.subckt pa_output GOP GON VCAS OUTP OUTN CSN VSS

* common-source pair
* 72 fingers of 2 um carry 1.9 mA a side at tt (13 uA/um), about 10 mV below the gm3 zero crossing
xmp dp GOP CSN VSS sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=72 ad=20.88 as=21.46 pd=164.9 ps=169.5
xmn dn GON CSN VSS sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=72 ad=20.88 as=21.46 pd=164.9 ps=169.5

* thick-oxide cascodes
* 1 mm a side keeps the thin drain below 0.6 V at the current peak at ss_cold
xmcp OUTP VCAS dp VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6
xmcn OUTN VCAS dn VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.6

* drain snubbers
* the drawn cascodes couple drain to source by about 80 fF, which with the source node's
* capacitance gives the drains a negative conductance rising as f^2 from 0.5 GHz on;
* a series rc of the same f^2 law damps it, at about 0.7 mS a side in band
* (about 100 ohm a side at tt). The two meet at snc, where the differential current
* cancels, so their common-mode current reaches the bonded VSS only through xrsnc.
xcsnp OUTP snp sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xrsnp snp snc VSS sky130_fd_pr__res_high_po_5p73 l=0.51
xcsnn OUTN snn sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xrsnn snn snc VSS sky130_fd_pr__res_high_po_5p73 l=0.51
* about 150 ohm at tt: less brings the common-mode K at ff_cold down towards 1,
* more gives back part of the trap's HD3 benefit
xrsnc snc VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.37

* no cascode gate decoupling: VCAS is shared, so the two sides' currents cancel on it, and a
* capacitor from it to VSS returned the stack's common-mode second harmonic through the
* VSS bond, where the interstage carried it to the output gates; pa_bias decouples VCAS
.ends pa_output
