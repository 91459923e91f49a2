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

* The host's source has a compliance just under its own supply. When
* the receiver opens iref in sleep, the clamp takes the current and holds
* the pin about 50 mV under refs. At 0.3 V under refs it passes under
* 1 pA, and the pin sits lower than that while it carries the
* reference, so the existing benches see the same 50 uA.
bhost  iref   refs   i=1e-5*ln(1+exp((v(iref)-v(refs)+0.1)/0.01))

.csparam vdd_v={vdd}
.csparam vddl_v={vddl}
