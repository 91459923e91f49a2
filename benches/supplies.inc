* =====================================================================
* supplies.inc          Bench supplies and reference current
* =====================================================================

* supplies through a package-like resistance
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
csup   vdd    0      20p
vsupl  vsupl  0      {vddl}
rsupl  vsupl  vddl   1
csupl  vddl   0      5p

* bench reference, from a source of its own, so that it is not counted
* in the receiver's supply current
.param iref_current=50u
vrefs  refs   0      {vdd}
iiref  refs   iref   {iref_current}
ciref  iref   0      1p

.csparam vdd_v={vdd}
.csparam vddl_v={vddl}
