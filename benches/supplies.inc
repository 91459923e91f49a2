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

* The host's source has a compliance near its own supply. When the
* receiver opens iref in sleep, a bench diode to 0.65 V below refs takes
* the current and holds the pin within about 0.1 V of refs. While the
* pin carries the reference it sits 0.36 V or more below refs, where
* the diode passes a negligible part of the 50 uA. A diode rather than
* an exponential source: ngspice limits a junction's step, and the
* exponential source stalled operating points and transients.
vhost  refs   hostc  0.65
dhost  iref   hostc  host_clamp
.model host_clamp d is=1e-14 n=1

.csparam vdd_v={vdd}
.csparam vddl_v={vddl}
