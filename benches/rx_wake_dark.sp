* rx_wake_dark: dark wake at threshold code 7, data of 350 uA peak once rx_valid has risen

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include tb/dhavo_seq_cosim.spice
.include benches/supplies.inc
.include benches/code7.inc
.include benches/wake_rig.inc
.include benches/wake_steps.inc
.include tests/cases/dark_wake.spice

* en at 5.4 ns, just after the clock edge at 5.3 ns: the first edge to
* sample it is 4 ns later, the longest wait of any phase
ven    ens    0      pwl(0 0 5.375n 0 5.425n {vddl})

* photocurrent, dark until 45.4 ns
xpd    pdbias in     dark_wake

.control
shell ln -sf $ROOT/build/cosim/dhavo_seq_cosim.vvp .
save v(dout) v(en) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er)
tran 10p 82n 0 40p
set wr_singlescale
set wr_vecnames
wrdata rx_wake_dark.dat v(dout) v(en) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er)
.endc
.end
