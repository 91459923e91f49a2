* model_core: extracted front's AC, DC sweep and dark wake for the model fit

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/dhavo_rx.spice
.include @ROOT@/spice/dhavo_bias.spice
.include @ROOT@/spice/dhavo_slicer.spice
.include @ROOT@/spice/dhavo_driver.spice
.include @ROOT@/spice/dhavo_lvlshift.spice
.include @ROOT@/benches/supplies.inc
.include @ROOT@/benches/code5.inc
.include @ROOT@/benches/host_diode.inc

* The circuit and AC stimulus of core_ac. AC and DC take the sources'
* dc values (active, 125 uA), while the transient starts from the
* standby operating point and wakes at 1 ns with the photodiode dark.
vpds   pds    0      dc 0 pwl(0 {vddl} 1n {vddl} 1.05n 0)
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     dc 125u ac 1 pwl(0 0 1 0)

* Relative tolerance of 1e-3 and steps of up to 40 ps in this deck.
* Against 1e-4 the fitted wake time constant moved by under 0.01 ns and
* the bandwidth error by under 0.01 % at all five corners, and against
* 10 ps steps the time constant moved by under 0.01 ps at typ.
.options reltol=1e-3
.control
save v(xrx.e) v(xrx.er) v(pd)
set wr_singlescale
set wr_vecnames

ac dec 40 1e6 3e10
let zt = v(xrx.e) - v(xrx.er)
wrdata core_ac.dat zt

dc ipd 0 500u 10u
let d = v(xrx.e) - v(xrx.er)
wrdata core_dc.dat d

tran 10p 81n 0 40p
let d = v(xrx.e) - v(xrx.er)
wrdata core_wake.dat d v(pd)
.endc
.end
