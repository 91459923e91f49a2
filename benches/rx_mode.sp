* rx_mode: data, standby entered and held with the input lit, then a second wake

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
.include tests/cases/lit_rewake.spice

* en at 5.4 ns, dropped at 66 ns while lit, raised at 173.4 ns. Both
* rises fall just after a clock edge, the slowest phase for a wake.
ven    ens    0      pwl(0 0 5.375n 0 5.425n {vddl} 66n {vddl} 66.05n 0 173.375n 0 173.425n {vddl})

* photocurrent: data, 108 ns of light, data again
xpd    pdbias in     lit_rewake

.control
shell ln -sf $ROOT/build/cosim/dhavo_seq_cosim.vvp .
save v(dout) v(en) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er)
tran 10p 240n 0 40p
set wr_singlescale
set wr_vecnames
wrdata rx_mode.dat v(dout) v(en) v(rx_valid) v(xrx.c) v(xrx.e) v(xrx.cr) v(xrx.er)
.endc
.end
