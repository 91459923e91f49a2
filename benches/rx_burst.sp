* rx_burst: whole receiver with dhavo_seq, a wake and 750 bits of PRBS7 from en

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include tb/dhavo_seq_cosim.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/wake_rig.inc
.include tests/cases/prbs7_burst.spice

* en at 21.4 ns, just after the clock edge at 21.3 ns
ven    ens    0      pwl(0 0 21.375n 0 21.425n {vddl})

* photocurrent, dark until en
xpd    pdbias in     prbs7_burst

* The drifts compare means over the first and the last whole PRBS7
* period after rx_valid (about 58 ns), while vdl settles after the wake.
* A period holds 64 ones and 63 zeros, so the mean of e less er is its
* centre to within a few tenths of a mV.
.control
shell ln -sf $ROOT/build/cosim/dhavo_seq_cosim.vvp .
save v(dout) v(en) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er) v(xrx.vdl)
tran 10p 778n
let centre = v(xrx.e) - v(xrx.er)
meas tran centre_early avg centre from=61.4n to=188.4n
meas tran centre_late  avg centre from=642.4n to=769.4n
meas tran er_early     avg v(xrx.er) from=61.4n to=188.4n
meas tran er_late      avg v(xrx.er) from=642.4n to=769.4n
meas tran vdl_early    avg v(xrx.vdl) from=61.4n to=188.4n
meas tran vdl_late     avg v(xrx.vdl) from=642.4n to=769.4n
let centre_drift_mv = (centre_late - centre_early)*1e3
let er_drift_mv     = (er_late - er_early)*1e3
let vdl_drift_mv    = (vdl_late - vdl_early)*1e3
print centre_drift_mv er_drift_mv vdl_drift_mv
set wr_singlescale
set wr_vecnames
wrdata rx_burst.dat v(dout) v(en) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er) v(xrx.vdl)
.endc
.end
