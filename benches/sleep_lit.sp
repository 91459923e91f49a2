* sleep_lit: sleep rises during lit data, pd follows it after a short delay

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/host_compliance.inc

* Active from the start, sleep rises at 20 ns. The sequencer raises pd
* a level shifter's delay and a gate later, taken here as 300 ps.
vsls   sls    0      pwl(0 0 20n 0 20.1n {vddl})
rsls   sls    sleep  1k
vpds   pds    0      pwl(0 0 20.3n 0 20.4n {vddl})
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f

* photodiode from its own bias supply, a run of ones at 250 uA
vpdb   pdbias 0      {vdd}
cpd    in     pdbias 150f
ipd    pdbias in     250u

.control
save v(in) v(vdd) v(xrx.vcl)
tran 10p 120n 0 50p
let over = v(in) - v(vdd)
meas tran in_over_vdd_v max over from=20n to=120n
print in_over_vdd_v
.endc
.end
