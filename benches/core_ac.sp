* core_ac: core transimpedance and bandwidth with the photodiode

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/newton.inc

* active, photodiode at the middle of its swing. The figure is e against
* er, the slicer's own reference, so the rail's common shift drops out.
vpds   pds    0      0
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     dc 125u ac 1

.control
save v(xrx.e) v(xrx.er)
ac dec 40 1e6 3e10
let zt = v(xrx.e) - v(xrx.er)
set wr_singlescale
set wr_vecnames
wrdata core_ac.dat zt
.endc
.end
