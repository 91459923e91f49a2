* sleep_current: supply current in sleep, dark and with 250 uA on in

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/host_compliance.inc

* sleep and pd both high, as the sequencer holds them in sleep
.param light=0
vsls   sls    0      {vddl}
rsls   sls    sleep  1k
vpds   pds    0      {vddl}
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f

* photodiode from its own bias supply
vpdb   pdbias 0      {vdd}
cpd    in     pdbias 150f
ipd    pdbias in     {light}

* The current is the mean of vdd and vddl over the last 100 ns of a
* 300 ns transient. The reference and the photodiode have sources of
* their own and are not counted.
.control
let sleep_dark_ua = 0
let sleep_lit_ua = 0
save i(vsup) i(vsupl) v(in)
tran 0.1n 300n 0 1n
meas tran ivdd  avg i(vsup)  from=200n to=300n
meas tran ivddl avg i(vsupl) from=200n to=300n
meas tran vin   avg v(in)    from=200n to=300n
let sleep_dark_ua = -(ivdd + ivddl)*1e6
alterparam light=250u
reset
tran 0.1n 300n 0 1n
meas tran ivdd  avg i(vsup)  from=200n to=300n
meas tran ivddl avg i(vsupl) from=200n to=300n
meas tran vin   avg v(in)    from=200n to=300n
let sleep_lit_ua = -(ivdd + ivddl)*1e6
print sleep_dark_ua sleep_lit_ua
.endc
.end
