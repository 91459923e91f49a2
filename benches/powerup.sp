* powerup: vdd ramps first, vddl 1 us later, pd held high; peak supply current

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/host_compliance.inc

* supplies through a package-like resistance, vdd measured at the pin
vsup   vsup   0      pwl(0 0 1u {vdd})
rsup   vsup   vdd    0.5
csup   vdd    0      20p
vpin   vdd    vddm   0
vsupl  vsupl  0      pwl(0 0 1u 0 2u {vddl})
rsupl  vsupl  vddl   1
csupl  vddl   0      5p

* host reference from its own supply, ramping with vdd
vrefs  refs   0      pwl(0 0 1u {vdd})
iiref  refs   iref   50u
ciref  iref   0      1p

* control pins follow vddl: pd high, sleep low, code 5
vpds   pds    0      pwl(0 0 1u 0 2u {vddl})
rpd    pds    pd     1k
vsls   sls    0      0
rsls   sls    sleep  1k
vthr0  thr0s  0      pwl(0 0 1u 0 2u {vddl})
rthr0  thr0s  thr0   1k
vthr1  thr1s  0      0
rthr1  thr1s  thr1   1k
vthr2  thr2s  0      pwl(0 0 1u 0 2u {vddl})
rthr2  thr2s  thr2   1k

xrx    vddm vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f
cpd    in     0      150f

* With vddl still low the level shifters hold sleep high, so vddl's
* ramp ends in a sleep exit with vdd already up, which is where the
* feed-forward charge of vdl draws its peak. The peak is that of the
* pin current averaged over 1 ns. The spike, the instant's peak, lasts
* some 100 ps and its height follows the integration method. The
* duration is the time that the pin current spends above 2 mA, on a
* uniform 0.1 ns grid, and the excess charge is what the pin draws
* above its final standby current once vddl starts to ramp.
* As in startup, Gear integration stalls on the gate generator's diode
* npn during the ramp at slow_hot and fast_cold, and trapezoidal does not.
.options method=trap

.control
save i(vpin) i(vsupl)
tran 0.1n 3.5u 0 0.5n
linearize i(vpin) i(vsupl)
let ipin = i(vpin)
let last = length(ipin) - 11
let window = ipin[0,last]*0
let k = 0
repeat 10
  let window = window + ipin[k,last+k]/10
  let k = k + 1
end
let powerup_peak_ma = vecmax(window)*1e3
let powerup_spike_ma = vecmax(ipin)*1e3
let above = ipin gt 2m
let powerup_above_2ma_ns = mean(above)*3500
let powerup_peak_at_us = vecmax(time[0,last]*(window ge vecmax(window)))*1e6
let standby_ua = ipin[length(ipin)-1]*1e6
let final = ipin[length(ipin)-1]
let excess = (ipin - final)*(ipin gt final)*(time gt 1u)
let powerup_excess_pc = mean(excess)*3.5e-6*1e12
let vddl_peak_ma = vecmax(abs(i(vsupl)))*1e3
print powerup_spike_ma powerup_peak_ma powerup_peak_at_us powerup_above_2ma_ns powerup_excess_pc standby_ua vddl_peak_ma
.endc
.end
