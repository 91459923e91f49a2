* replica_loop: replica loop gain in both modes, Tian injection between fbr and inr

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
xrx    vdd vddl 0 in in inr fbr vdl vdl iref pd sleep thr0 thr1 thr2 dout dhavo_rx_open
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     125u

vinj   fbr    inr    dc 0 ac 1
iinj   0      fbr    dc 0 ac 0

.control
save v(fbr) i(vinj)
set wr_singlescale
set wr_vecnames

* active: hold open
ac dec 40 1e6 1e11
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e6 1e11
let vx1 = ac1.v(fbr)
let ix1 = ac1.i(vinj)
let vx2 = ac2.v(fbr)
let ix2 = ac2.i(vinj)
wrdata replica_active.dat vx1 ix1 vx2 ix2

* standby: hold closed onto the dark input, core off
alter vpds dc=$&vddl_v
alter ipd dc=0
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1e6 1e11
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e6 1e11
let vx1 = ac3.v(fbr)
let ix1 = ac3.i(vinj)
let vx2 = ac4.v(fbr)
let ix2 = ac4.i(vinj)
wrdata replica_standby.dat vx1 ix1 vx2 ix2
.endc
.end
