* =====================================================================
* wake_steps.inc        Solver tolerance of the wake benches
* =====================================================================

* Bits are judged at their centres, so the wake decks allow steps of up
* to 40 ps with a relative tolerance of 1e-3. Against 10 ps steps and the
* configuration's 1e-4, rx_wake moved the wake by under 20 ps and raised
* the least Vce by at most 3 mV at typ, slow_cold, slow_hot and fast_hot,
* in about 0.6 of the time.
.options reltol=1e-3
