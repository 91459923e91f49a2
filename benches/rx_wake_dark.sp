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
.include tests/cases/dark_wake.spice

* en at 5.4 ns, just after the clock edge at 5.3 ns: the first edge to
* sample it is 4 ns later, the longest wait of any phase
ven    ens    0      pwl(0 0 5.375n 0 5.425n {vddl})

* photocurrent, dark until 45.4 ns
xpd    pdbias in     dark_wake

* Steps of up to 40 ps and a relative tolerance of 1e-3 in this deck,
* because bits are judged at their centres. Against 10 ps steps and the
* configuration's 1e-4, rx_wake moved the wake by under 20 ps and raised
* the least Vce by at most 3 mV at typ, slow_cold, slow_hot and fast_hot,
* in about 0.6 of the time.
.options reltol=1e-3
.control
shell ln -sf $ROOT/build/cosim/dhavo_seq_cosim.vvp .
save v(dout) v(en) v(rx_valid) v(xrx.xo.c) v(xrx.xo.e) v(xrx.xo.cr) v(xrx.xo.er)
tran 10p 82n 0 40p
set wr_singlescale
set wr_vecnames
wrdata rx_wake_dark.dat v(dout) v(en) v(rx_valid) v(xrx.xo.c) v(xrx.xo.e) v(xrx.xo.cr) v(xrx.xo.er)
.endc
.end
