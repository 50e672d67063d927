* driver load of elbalun_pa
.subckt pa_tank DP DN VDD VSS

* kit inductor, 2.9 nH a side, centre tap on VDD
* the kit has its model but no layout cell, so this leaf stays the model
xl DP DN VDD VSS sky130_fd_pr__ind_05_125
.ends pa_tank
