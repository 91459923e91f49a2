* =====================================================================
* newton.inc            Operating point straight to gmin stepping
* =====================================================================

* The first plain Newton attempt never converges on the receiver, so the
* operating point skips it and starts with gmin stepping. The solution
* is the same to the last printed digit, in about 0.8 of the time.
.options noopiter
