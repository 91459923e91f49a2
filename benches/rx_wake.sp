* rx_wake: whole receiver with dhavo_seq, standby to data, PRBS7 from en

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_core.spice
.include spice/dhavo_replica.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include tb/dhavo_seq_cosim.spice
.include benches/supplies.inc
.include benches/code5.inc
.include tests/cases/prbs7_wake.spice

* 250 MHz clock, reset, and en at 20 ns
vclk   clks   0      pulse(0 {vddl} 1.3n 50p 50p 1.95n 4n)
rclk   clks   clk    50
vrst   rsts   0      pwl(0 0 2n 0 2.05n {vddl})
rrst   rsts   rst_n  50
ven    ens    0      pwl(0 0 20n 0 20.05n {vddl})
ren    ens    en     50

xseq   vddl 0 clk en rst_n pd rx_valid dhavo_seq_cosim
xrx    vdd vddl 0 in iref pd thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f

* photodiode from its own bias supply, dark until en
vpdb   pdbias 0      {vdd}
xpd    pdbias in     prbs7_wake
cpd    in     pdbias 150f

.control
shell ln -sf $ROOT/build/cosim/dhavo_seq_cosim.vvp .
save v(dout) v(en) v(rx_valid) v(xrx.xo.xcore.c) v(xrx.xo.e) v(xrx.xo.xrep.cr) v(xrx.xo.er) i(vsup) i(vsupl)
tran 10p 88n
meas tran ivdd  avg i(vsup)  from=8n to=19n
meas tran ivddl avg i(vsupl) from=8n to=19n
let standby_ua = -(ivdd + ivddl)*1e6
print standby_ua
set wr_singlescale
set wr_vecnames
wrdata rx_wake.dat v(dout) v(en) v(rx_valid) v(xrx.xo.xcore.c) v(xrx.xo.e) v(xrx.xo.xrep.cr) v(xrx.xo.er)
.endc
.end
