* sleep_exit: supplies up in sleep, then sleep falls with pd held high, dark and lit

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

* Settling is the last sample after sleep falls at which a node is more
* than 10 mV from its standby operating point, worst of all nodes. The
* run ends 1200 ns after sleep falls, and a node still outside the band
* then counts as the whole run, which the 1066 ns row fails. Every
* figure is taken with vector arithmetic rather than meas, so that none
* can void the run. Operating points pass to the transient through the
* const plot, because each analysis opens a plot of its own. Steps are
* held to 0.5 ns: with 1 ns the gate generator's follower xqgb stopped a
* dark exit at slow_cold with a time step of 1e-21 s while inr was still
* rising smoothly, and a gmin of 1e-11 S instead lost the operating
* point at slow_hot.
.control
set num_threads=1
set nodes = ( in xrx.inr xrx.vdl xrx.vbn xrx.vcas xrx.vcl xrx.e xrx.er xrx.islc xrx.xbias.vs xrx.xbias.vbp xrx.xslc.nb )
setplot const
let standby = vector(12)
let sleep_settle_ns = 0
let vce_sleep_max_v = 0
let vce_exit_max_v = -10
foreach case dark lit
  let settle_{$case}_ns = 0
  let vce_core_{$case}_min_v = 0
  let vce_core_{$case}_max_v = 0
  let vce_replica_{$case}_min_v = 0
  let vce_replica_{$case}_max_v = 0
  let first_core_{$case}_ns = 0
  let first_replica_{$case}_ns = 0
  let supply_peak_{$case}_ma = 0
  let supply_over_2ma_{$case}_ns = 0
end

foreach light 0 250u
  alterparam light=$light
  if $light eq 0
    set case = dark
  else
    set case = lit
  end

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
    echo node $node $case left $&last
    let k = k + 1
  end
  let const.settle_{$case}_ns = worst*1e9
  let const.sleep_settle_ns = max(const.sleep_settle_ns, worst*1e9)

  * Vce in sleep
  let vcecore = v(xrx.c) - v(xrx.e)
  let vcereplica = v(xrx.cr) - v(xrx.er)
  let insleep = (time ge 1n)*(time le 100n)
  let vcesleep = max(vcecore, vcereplica)
  let const.vce_sleep_max_v = max(const.vce_sleep_max_v, vecmax(vcesleep*insleep - 100*(1 - insleep)))

  * Vce from the first 1 uA of emitter current after sleep falls
  * The sleep edge kicks the copies' junction capacitances, which reads as
  * more than 1 uA for under a nanosecond, so the junction must also be
  * forward biased by 0.3 V.
  let quiet = (after eq 0) + (i(vsensee) lt 1u) + (v(in) - v(xrx.e) lt 0.3)
  let tcore = vecmin(time + 1e3*quiet)
  let offcore = time lt tcore
  let const.first_core_{$case}_ns = (tcore - 100n)*1e9
  let const.vce_core_{$case}_min_v = vecmin(vcecore + 100*offcore)
  let const.vce_core_{$case}_max_v = vecmax(vcecore - 100*offcore)
  let quiet = (after eq 0) + (i(vsenseer) lt 1u) + (v(xrx.inr) - v(xrx.er) lt 0.3)
  let treplica = vecmin(time + 1e3*quiet)
  let offreplica = time lt treplica
  let const.first_replica_{$case}_ns = (treplica - 100n)*1e9
  let const.vce_replica_{$case}_min_v = vecmin(vcereplica + 100*offreplica)
  let const.vce_replica_{$case}_max_v = vecmax(vcereplica - 100*offreplica)
  let const.vce_exit_max_v = max(const.vce_exit_max_v, max(const.vce_core_{$case}_max_v, const.vce_replica_{$case}_max_v))

  * supply current after sleep falls
  let supply = -i(vsup)*after
  let const.supply_peak_{$case}_ma = vecmax(supply)*1e3
  let over = integ(supply gt 2m)
  let const.supply_over_2ma_{$case}_ns = over[length(over)-1]*1e9
end

setplot const
let vce_exit_dark_min_v = min(vce_core_dark_min_v, vce_replica_dark_min_v)
let vce_exit_lit_min_v = min(vce_core_lit_min_v, vce_replica_lit_min_v)
print sleep_settle_ns settle_dark_ns settle_lit_ns
print vce_sleep_max_v vce_exit_dark_min_v vce_exit_lit_min_v vce_exit_max_v
print first_core_dark_ns vce_core_dark_min_v vce_core_dark_max_v
print first_replica_dark_ns vce_replica_dark_min_v vce_replica_dark_max_v
print first_core_lit_ns vce_core_lit_min_v vce_core_lit_max_v
print first_replica_lit_ns vce_replica_lit_min_v vce_replica_lit_max_v
print supply_peak_dark_ma supply_over_2ma_dark_ns supply_peak_lit_ma supply_over_2ma_lit_ns
.endc
.end
