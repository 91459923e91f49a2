* driver_edge: rise and fall times of the driver into the pad load

.include spice/dhavo_driver.spice
.include benches/supplies.inc

* trip point from a self-biased copy of the first inverter, as the
* slicer's rest level is made
xcn    trip   trip   0      0      sg13_hv_nmos w=0.5u l=0.45u
xcp    trip   trip   ch     vdd    sg13_hv_pmos w=2u   l=0.45u
xch    ch     0      vdd    vdd    sg13_hv_pmos w=4u   l=0.45u
erest  rest   0      trip   0      1

* slicer output: 0.75 V each way about the trip point, 100 ps edges
vswing in     rest   pwl(0 -0.75 2n -0.75 2.1n 0.75 4n 0.75 4.1n -0.75)
vpd    pd     0      0
vpdb   pdb    0      {vdd}
xdrv   vdd 0 in rest pd pdb dout dhavo_driver
cload  dout   0      100f

* The times are those that dout spends between 10 and 90 % of vdd in
* each 2 ns window, on a 1 ps grid, so no crossing has to exist. An
* edge that does not end on the far side adds the whole window.
.control
save v(dout)
tran 1p 6n 0 5p
linearize v(dout)
let level = v(dout)/vdd_v
let band = (level gt 0.1)*(level lt 0.9)
let rising = (time gt 2n)*(time lt 4n)
let falling = time gt 4n
let rise_ps = mean(band*rising)*6000 + 2000*(level[1950] gt 0.1) + 2000*(level[3950] lt 0.9)
let fall_ps = mean(band*falling)*6000 + 2000*(level[3950] lt 0.9) + 2000*(level[5950] gt 0.1)
let edge_ps = rise_ps*(rise_ps ge fall_ps) + fall_ps*(fall_ps gt rise_ps)
print rise_ps fall_ps edge_ps
.endc
.end
