* offset: input-referred offset of core, replica, sink and slicer, DC sweep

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

* The decision point is where dout crosses half of vdd. The sink is set
* to 125 uA, so any other crossing current is offset. The crossing is
* interpolated between 0.5 uA steps with a relative tolerance of 1e-3,
* which moved the nominal offset at slow_cold by 0.1 uA against 0.1 uA
* steps and the configuration's 1e-4.
.options reltol=1e-3

* A shunt of 1e10 ohm on every node, a hundredth of the configuration's,
* lets the operating point of every mismatch sample converge. At 1e12 one
* sample of 30 at typ lost it on the gate generator's diode npn, and
* the 29 samples that converged either way gave the same offset within
* one 0.5 uA step.
.options rshunt=1e10
.control
save v(dout)
dc ipd 25u 225u 0.5u
let half = vdd_v/2
meas dc itrip when v(dout)=half cross=1
let offset_ua = (itrip - 125e-6)*1e6
print offset_ua
.endc
.end
