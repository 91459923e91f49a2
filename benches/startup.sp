* startup: supplies and reference ramp from zero in 1 us, in both modes

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_core.spice
.include spice/dhavo_replica.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice

vsup   vsup   0      pwl(0 0 1u {vdd})
rsup   vsup   vdd    0.5
vsupl  vsupl  0      pwl(0 0 1u {vddl})
rsupl  vsupl  vddl   1
iiref  vsup   iref   pwl(0 0 1u 50u)
ciref  iref   0      1p
vthr0  thr0s  0      pwl(0 0 1u {vddl})
rthr0  thr0s  thr0   1k
vthr1  thr1s  0      0
rthr1  thr1s  thr1   1k
vthr2  thr2s  0      pwl(0 0 1u {vddl})
rthr2  thr2s  thr2   1k
.csparam vdd_v={vdd}

* pd follows vddl in standby and stays low when active
.param pdon=0
vpds   pds    0      pwl(0 0 1u {pdon*vddl})
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     pwl(0 0 1u 125u)

* Gear integration stalls on the gate generator's diode npn during the
* ramp at slow_hot; trapezoidal integration does not.
.options method=trap

* Settling is the last time a node leaves a 10 mV band around its value
* at the end of the run, counted from the end of the ramp.
.control
save v(xrx.xo.er) v(xrx.inr) v(xrx.vdl) v(xrx.xo.vcas) v(xrx.xo.vbn)
let settle_s = 0
foreach mode 0 1
  alterparam pdon=$mode
  reset
  tran 1n 4u
  foreach node xrx.xo.er xrx.inr xrx.vdl xrx.xo.vcas xrx.xo.vbn
    let wave = v($node)
    let final = wave[length(wave)-1]
    let away = abs(wave - final)
    meas tran tleave when away=0.01 cross=last
    let settle_s = max(settle_s, tleave - 1u)
  end
end
let settle_ns = max(settle_s, 0)*1e9
print settle_ns
.endc
.end
