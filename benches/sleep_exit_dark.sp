* sleep_exit_dark: sleep falls with pd held high, dark, for mismatch runs

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc
.include benches/code5.inc
.include benches/host_compliance.inc
.include benches/sleep_exit_rig.inc

* The dark exit alone, measured as in sleep_exit, ending 1.2 us after
* sleep falls, with the same 0.5 ns steps. A node still outside its
* band then counts as 1200 ns.
.control
set num_threads=1
set nodes = ( in xrx.inr xrx.vdl xrx.vbn xrx.vcas xrx.vcl xrx.e xrx.er xrx.islc xrx.xbias.vs xrx.xbias.vbp xrx.xslc.nb )
setplot const
let standby = vector(12)

* standby operating point, kept in the const plot
alterparam awake=1
reset
op
let k = 0
foreach node $nodes
  let const.standby[$&k] = v($node)
  let k = k + 1
end

* sleep exit
alterparam awake=0
reset
tran 0.1n 1.3u 0 0.5n
let after = time gt 100n
let worst = 0
let k = 0
foreach node $nodes
  let away = abs(v($node) - const.standby[k]) gt 0.01
  let last = vecmax(away*after*time)
  let worst = max(worst, last - 100n)
  echo node $node left $&last
  let k = k + 1
end
let settle_dark_ns = worst*1e9

* Vce from the first 1 uA of emitter current, as in sleep_exit
let vcecore = v(xrx.c) - v(xrx.e)
let vcereplica = v(xrx.cr) - v(xrx.er)
let quiet = (after eq 0) + (i(vsensee) lt 1u) + (v(in) - v(xrx.e) lt 0.3)
let offcore = time lt vecmin(time + 1e3*quiet)
let vce_core_dark_min_v = vecmin(vcecore + 100*offcore)
let vce_core_dark_max_v = vecmax(vcecore - 100*offcore)
let quiet = (after eq 0) + (i(vsenseer) lt 1u) + (v(xrx.inr) - v(xrx.er) lt 0.3)
let offreplica = time lt vecmin(time + 1e3*quiet)
let vce_replica_dark_min_v = vecmin(vcereplica + 100*offreplica)
let vce_replica_dark_max_v = vecmax(vcereplica - 100*offreplica)


* least and greatest of both, printed under one name
let vce_dark_v = min(vce_core_dark_min_v, vce_replica_dark_min_v)
print settle_dark_ns vce_core_dark_min_v vce_core_dark_max_v vce_replica_dark_min_v vce_replica_dark_max_v
print vce_dark_v
let vce_dark_v = max(vce_core_dark_max_v, vce_replica_dark_max_v)
print vce_dark_v
.endc
.end
