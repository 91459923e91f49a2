* model_records: compiled core model over a long PRBS15 record

.include @CARD@
.include @STIMULUS@

* photocurrent into in, threshold sink out of it, awake throughout
xpd    0      in     @PATTERN@
isink  in     0      @SINK@
vpd    pd     0      0
ncore  in     out    pd    0  dhavo_core_fit

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
tran 10p @STOP@ 0 20p
let out = v(out)
wrdata @DATA@ out
.endc
.end
