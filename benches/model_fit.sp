* model_fit: compiled core model, AC and dark wake

.include @CARD@

* AC awake at zero net input, as the core's AC
iac    0      inac   dc 0 ac 1
vpdac  pdac   0      0
nac    inac   outac  pdac  0  dhavo_core_fit

* dark wake at the sink of code 5, pd falling at 1 ns
isink  inwk   0      @SINK@
vpdwk  pdwk   0      pwl(0 @VDDL@ 1n @VDDL@ 1.05n 0)
nwk    inwk   outwk  pdwk  0  dhavo_core_fit

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames

ac dec 40 1e6 3e10
let out = v(outac)
wrdata model_ac.dat out

tran 10p 81n
let out = v(outwk)
let pd = v(pdwk)
wrdata model_wake.dat out pd
.endc
.end
