* interstage match of elbalun_pa
.subckt pa_match DP DN GOP GON VSS

* tuning to VSS
* the driver's common-mode second harmonic returns here before it reaches the output gates
* 21.25 um, not the schematic's 22, because the drawn driver drain and plates add about 0.1 pF
* at DP; smaller raises P1dB at ss_hot but also the low-power stress at fast, hot, 1.98 V
xctp DP VSS sky130_fd_pr__cap_mim_m3_1 w=21.25 l=21.25
xctn DN VSS sky130_fd_pr__cap_mim_m3_1 w=21.25 l=21.25

* series coupling to the output gates
xcsp DP GOP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcsn DN GON sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends pa_match
