* interstage match of elbalun_pa
.subckt pa_match DP DN GOP GON VSS

* tuning to VSS
* the driver's common-mode second harmonic returns here before it reaches the output gates
* 20.5 um centres the extracted interstage, whose drawn driver drain and plates add about
* 0.1 pF at DP; ss_hot and ss_hot_lowrc then lose the same P1dB either side
xctp DP VSS sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
xctn DN VSS sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5

* series coupling to the output gates
xcsp DP GOP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcsn DN GON sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends pa_match
