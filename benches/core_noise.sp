* core_noise: input-referred current noise of the core with the photodiode

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc

* the core_ac circuit, photodiode at the middle of its swing
vpds   pds    0      0
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     dc 125u ac 1

* ngspice's noise analysis is small-signal only, so these figures are an
* estimate for a circuit that limits. The output noise is integrated
* over the whole response and referred to the input by the gain at
* 10 MHz. The BER figure assumes a Gaussian tail (Q = 7.03 for 1e-12)
* and no offset.
.control
ac dec 40 1e6 3e10
let zt = mag(v(xrx.e) - v(xrx.er))
meas ac zt_mid find zt at=1e7
set zt_mid = $&zt_mid
noise v(xrx.e, xrx.er) ipd dec 40 1e6 3e10
setplot noise1
* 40 points a decade from 1 MHz put 100 MHz at 80 and 1 GHz at 120
let in_density_100m_pa = inoise_spectrum[80]*1e12
let in_density_1g_pa = inoise_spectrum[120]*1e12
print in_density_100m_pa in_density_1g_pa
setplot noise2
let in_rms_na = onoise_total/$zt_mid*1e9
let ipk_ber_ua = 2*7.03*in_rms_na*1e-3
print in_rms_na ipk_ber_ua
.endc
.end
