* core_loop: current-feedback loop gain, Tian injection between fb and in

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
xrx    vdd vddl 0 in fb inr inr vdl vdl iref pd sleep thr0 thr1 thr2 dout dhavo_rx_open
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
* 5 uA above the sink, so that the slicer and driver rest at a rail. At
* the exact balance they sit in their linear region, where their gain
* and the supply's 0.5 ohm form a second loop around in.
ipd    0      in     130u

* loop output fb drives the injection node
vinj   fb     in     dc 0 ac 1
iinj   0      fb     dc 0 ac 0

.control
save v(fb) i(vinj) v(xrx.e)
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 1e11
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e6 1e11
let vx1 = ac1.v(fb)
let ix1 = ac1.i(vinj)
let vx2 = ac2.v(fb)
let ix2 = ac2.i(vinj)
wrdata core_loop.dat vx1 ix1 vx2 ix2

* the inverter's own gain, fb against e with the loop open, at 1 MHz
setplot ac1
let gain = v(fb)/v(xrx.e)
let inverter_gain = -real(gain[0])
print inverter_gain
.endc
.end
