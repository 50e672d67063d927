* elbalun_pa top level
.subckt elbalun_pa VDD VSS CSN TRAP INP INN OUTP OUTN IREF EN TRIM2 TRIM1 TRIM0 LP

xbias VDD VSS IREF EN TRIM2 TRIM1 TRIM0 LP VCAS GDP GDN GOP GON pa_bias
xdriver INP INN GDP GDN VCAS DP DN VSS pa_driver
xtank DP DN VDD VSS pa_tank
xmatch DP DN GOP GON VSS pa_match
xoutput GOP GON VCAS OUTP OUTN CSN VSS pa_output
xtrap CSN TRAP VSS pa_trap

* wire loads
* estimates from the planned floorplan at 0.1 fF/um to substrate on met3/met4, for the routes
* between blocks, which stay undrawn; OUTP and OUTN end on the drawn output stage's own buses,
* so they have none
cwinp INP VSS 30f
cwinn INN VSS 30f
cwgdp GDP VSS 20f
cwgdn GDN VSS 20f
cwdp DP VSS 20f
cwdn DN VSS 20f
cwgop GOP VSS 20f
cwgon GON VSS 20f
cwcsn CSN VSS 30f
cwvcas VCAS VSS 50f

* supply decoupling
* 24 pF of MIM behind about 12.5 ohm of poly, which damps the loop of the supply and VSS
* bond wires; a bare MIM leaves that loop to ring with the output stage's common mode.
* Eight heads in parallel, because the kit's resistor ignores mult and m here.
xcdec1 VDD DECR sky130_fd_pr__cap_mim_m3_1 w=60 l=100
xcdec2 VDD DECR sky130_fd_pr__cap_mim_m3_1 w=60 l=100
xrdec1 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec2 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec3 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec4 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec5 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec6 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec7 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrdec8 DECR VSS VSS sky130_fd_pr__res_high_po_5p73 l=0.5
.ends elbalun_pa
