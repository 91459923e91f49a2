* =====================================================================
* sleep_exit_rig.inc    Receiver leaving sleep, with follower sense copies
* =====================================================================

* ---------------------------------------------------------------------
* Receiver and sources
* ---------------------------------------------------------------------
* sleep falls at 100 ns; awake=1 holds it low throughout, for the
* standby operating point of the same circuit
.param awake=0
.param light=0
vsls   sls    0      pwl(0 {(1-awake)*vddl} 100n {(1-awake)*vddl} 100.1n 0)
rsls   sls    sleep  1k
vpds   pds    0      {vddl}
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f

* photodiode from its own bias supply
vpdb   pdbias 0      {vdd}
cpd    in     pdbias 150f
ipd    pdbias in     {light}

* leakage of the isolated wells, which the netlist does not model
ilkc   vdd    xrx.c   1n
ilkcr  vdd    xrx.cr  1n

* ---------------------------------------------------------------------
* Sense copies of the followers
* ---------------------------------------------------------------------
* These are bench-side devices, not part of the receiver. Each copy is
* a separate npn13G2 whose terminals are driven by voltage-controlled
* sources from the follower's own nodes, so that it loads nothing in
* the front and needs no device name from the extraction. The 0 V
* sources read its emitter and collector currents, which are those of
* one core unit and of the replica.

* one core unit
esensec  sensec   0  xrx.c   0  1
esenseb  senseb   0  in         0  1
esensee  sensee   0  xrx.e   0  1
xqsense  sensecq  senseb  senseeq  0  npn13G2 Nx=1
vsensec  sensec   sensecq  0
vsensee  senseeq  sensee   0

* replica
esensecr sensecr  0  xrx.cr  0  1
esensebr sensebr  0  xrx.inr    0  1
esenseer senseer  0  xrx.er  0  1
xqsenser sensecrq sensebr senseerq 0  npn13G2 Nx=1
vsensecr sensecr  sensecrq 0
vsenseer senseerq senseer  0
