* trim target of elbalun_pa

* typical output quiescent current at the nominal code
.param trim_target=3.80m
.param trim_code=4
.csparam trim_target={trim_target}

* nominal mode, which the search always runs in
.param lp=0
