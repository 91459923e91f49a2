* pair_offset: input-referred offset of the slicer pair

.include spice/dhavo_slicer_pair.spice

* tail and loads from the bench, so that only the pair's own mismatch
* shows: 0.5 mA from vdd, ideal 3 kohm loads, inputs near e's level
vsup   vdd    0      {vdd}
itail  vdd    s      0.5m
rla    da     0      3k
rlb    db     0      3k
vcm    cm     0      1.0
vdiff  ga     cm     0
egb    gb     cm     ga cm -1
xpair  s ga gb da db dhavo_slicer_pair

.control
dc vdiff -30m 30m 0.05m
meas dc vtrip when v(da)=v(db) cross=1
let offset_mv = 2*vtrip*1e3
print offset_mv
.endc
.end
