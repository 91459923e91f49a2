* rx_eye: whole receiver, PRBS7 at 1 Gb/s, 250 uA p-p, threshold code 5

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc
.include tests/cases/prbs7_1g.spice

vpds   pds    0      0
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f

* photodiode from its own bias supply
vpdb   pdbias 0      {vdd}
xpd    pdbias in     prbs7_1g
cpd    in     pdbias 150f

* Steps of up to 40 ps and a relative tolerance of 1e-3 in this deck.
* Against 10 ps steps and the configuration's 1e-4, the eye at typ
* narrowed by 0.002 UI and the duty-cycle distortion moved by 0.2 ps.
.options reltol=1e-3
.control
save v(dout) i(vsup) i(vsupl)
tran 10p 153n 0 40p
meas tran ivdd  avg i(vsup)  from=15n to=142n
meas tran ivddl avg i(vsupl) from=15n to=142n
let active_mw = -(ivdd*vdd_v + ivddl*vddl_v)*1e3
print active_mw
set wr_singlescale
set wr_vecnames
wrdata rx_eye.dat v(dout)
.endc
.end
