* =====================================================================
* host_compliance.inc   Host reference's compliance, for the sleep decks
* =====================================================================

* The host's source has a compliance near its own supply. When the
* receiver opens iref in sleep, the clamp takes the current and holds
* the pin about 50 mV under refs. At 0.3 V under refs it passes under
* 1 pA. It stays in the sleep decks alone: in the other benches the
* reference is never opened, and the exponential stalled operating
* points there.
bhost  iref   refs   i=1e-5*ln(1+exp((v(iref)-v(refs)+0.1)/0.01))

