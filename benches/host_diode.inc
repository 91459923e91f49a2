* =====================================================================
* host_diode.inc        Diode clamp on the bench reference
* =====================================================================

* The reference gets a diode clamp to 0.65 V below refs in this deck:
* with the bare current source its operating point did not converge
* (the gate generator's diode npn stalled). The diode is reverse biased
* at the cold corners and passes part of the 50 uA at slow_hot.
vhost  refs   hostc  0.65
dhost  iref   hostc  host_clamp
.model host_clamp d is=1e-14 n=1

