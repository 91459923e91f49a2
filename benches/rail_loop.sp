* rail_loop: inverter rail regulator loop gain in both modes, Tian injection between vdl and its sense input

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
xrx    vdd vddl 0 in in inr inr vdl vdls iref pd sleep thr0 thr1 thr2 dout dhavo_rx_open
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     125u

vinj   vdl    vdls    dc 0 ac 1
iinj   0      vdl    dc 0 ac 0

.control
save v(vdl) i(vinj)
set wr_singlescale
set wr_vecnames

* active: both inverters on the rail
ac dec 40 1e3 1e10
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 1e10
let vx1 = ac1.v(vdl)
let ix1 = ac1.i(vinj)
let vx2 = ac2.v(vdl)
let ix2 = ac2.i(vinj)
wrdata rail_active.dat vx1 ix1 vx2 ix2

* standby: only the replica inverter loads the rail
alter vpds dc=$&vddl_v
alter ipd dc=0
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1e3 1e10
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 1e10
let vx1 = ac3.v(vdl)
let ix1 = ac3.i(vinj)
let vx2 = ac4.v(vdl)
let ix2 = ac4.i(vinj)
wrdata rail_standby.dat vx1 ix1 vx2 ix2
.endc
.end
