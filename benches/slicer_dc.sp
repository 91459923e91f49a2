* slicer_dc: slicer and driver transfer, gain, swing, rest level, bandwidth

.include spice/dhavo_bias.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/host_diode.inc

* bias block active, its input-side nodes held at their operating levels
vpdq   pdq    0      0
vpdbq  pdbq   0      {vdd}
vinr   inr    0      1.75
vsink  sinkn  0      1.8
xbias  vdd 0 iref pdq pdbq t0 t1 t2 sinkn vdl vdl vbn vcas inr pdc pdcb pdh pdhb islc vcl byp bypb
+      0 vdd ncol nemit ncol nemit dhavo_bias

* The sleep ties see the front's collectors and emitters at their
* levels. Left floating, they stalled the operating point at slow_cold.
vcol   ncol   0      1.9
vemit  nemit  0      1.0
vt0    t0     0      {vdd}
vt1    t1     0      0
vt2    t2     0      {vdd}

* e against er, both near their operating level, e through the follower's
* output resistance
vcm    cm     0      1.0
vdiff  inps   cm     0      ac 1
rinp   inps   inp    75

* slicer and driver on a supply of their own, for their current
vsls   vdds   0      {vdd}
rsls   vdds   vdda   0.5
xslc   vdda 0 inp cm out outb pdh pdhb islc byp bypb dhavo_slicer
xdrv   vdda 0 out outb pdh pdhb dout dhavo_driver
cwout  out    0      5f
cwoutb outb   0      5f
cload  dout   0      100f

* Each sweep point gets more Newton iterations than the default 50
* before gmin stepping. Without them the bias's npn stalled at
* slow_cold and fast_hot as soon as the wire loads came out.
.option itl2=400

.control
save v(out) v(outb) i(vsls) v(xslc.t2)
dc vdiff -60m 60m 0.2m
let slope = deriv(v(out))
meas dc slicer_gain find slope at=0
meas dc out_high max v(out)
meas dc out_low min v(out)
let out_swing_v = out_high - out_low
meas dc rest_out find v(out) at=0
meas dc rest_trip find v(outb) at=0
let rest_error_mv = (rest_out - rest_trip)*1e3
print out_swing_v rest_error_mv

* current and small-signal bandwidth at the decision point
op
let slicer_driver_ma = -i(vsls)*1e3
let tail2_vds_v = v(xslc.t2)
print slicer_driver_ma tail2_vds_v
ac dec 40 1meg 30g
let gain_ac = mag(v(out))
let gain_db = db(gain_ac) - db(gain_ac[0])
meas ac bw_hz when gain_db=-3.0103 fall=1
let slicer_bw_ghz = bw_hz/1e9
print slicer_bw_ghz
.endc
.end
