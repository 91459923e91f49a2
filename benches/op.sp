* op: operating point of the core, replica and rail, active at mid-swing input

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/newton.inc

vpds   pds    0      0
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     125u

.control
op
let e_v           = v(xrx.e)
let in_v          = v(in)
let er_v          = v(xrx.er)
let inr_v         = v(xrx.inr)
let vdl_v         = v(xrx.vdl)
let vdl_margin_v  = vdd_v - v(xrx.vdl)
let in_margin_v   = v(xrx.vdl) - v(in)
let collector_v   = v(xrx.c)
let vce_v         = v(xrx.c) - v(xrx.e)
let cascode_vgs_v = v(xrx.vcas) - v(xrx.c)
let vcas_margin_v = vdd_v - v(xrx.vcas)
let supply_ma     = -i(vsup)*1e3
print e_v in_v er_v inr_v vdl_v vdl_margin_v in_margin_v collector_v vce_v cascode_vgs_v vcas_margin_v supply_ma
.endc
.end
