* rx_wake: whole receiver with dhavo_seq, standby to data, PRBS7 from en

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
.include benches/wake_steps.inc
.include tests/cases/prbs7_wake.spice

* en at 21.4 ns, just after the clock edge at 21.3 ns: the first edge to
* sample it is 4 ns later, the longest wait of any phase
ven    ens    0      pwl(0 0 21.375n 0 21.425n {vddl})

* photocurrent, dark until en
xpd    pdbias in     prbs7_wake

.control
shell ln -sf $ROOT/build/cosim/dhavo_seq_cosim.vvp .
save v(dout) v(en) v(pd) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er) i(vsup) i(vsupl)
tran 10p 198n 0 40p
meas tran ivdd  avg i(vsup)  from=8n to=19n
meas tran ivddl avg i(vsupl) from=8n to=19n
let standby_ua = -(ivdd + ivddl)*1e6
print standby_ua
set wr_singlescale
set wr_vecnames
wrdata rx_wake.dat v(dout) v(en) v(pd) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er)
.endc
.end
