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

* sleep falls at 100 ns; awake=1 holds it low throughout, for the
* standby operating point of the same circuit
.param awake=0
.param light=0
vsls   sls    0      pwl(0 {(1-awake)*vddl} 100n {(1-awake)*vddl} 100.1n 0)
rsls   sls    sleep  1k
vpds   pds    0      {vddl}
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
cload  dout   0      100f

* photodiode from its own bias supply
vpdb   pdbias 0      {vdd}
cpd    in     pdbias 150f
ipd    pdbias in     {light}

* leakage of the isolated wells, which the netlist does not model
ilkc   vdd    xrx.xo.c   1n
ilkcr  vdd    xrx.xo.cr  1n

* Settling is the last time after sleep falls that a node leaves a
* 10 mV band around its standby operating point, worst of all nodes and
* of the dark and lit runs. A node still outside the band at the end
* counts as the whole run. Operating points pass to the transient
* through the const plot, because each analysis opens a plot of its
* own. The core is taken to carry current once its collectors are no
* longer tied to e, when the bias's pre falls through half of vdd, about
* 100 ns after vdl has reached vs. The replica is taken to carry current
* once er first rises through 0.3 V. Vce is judged from those moments on.
.control
set nodes = ( in xrx.inr xrx.vdl xrx.xo.vbn xrx.xo.vcas xrx.xo.vcl xrx.xo.e xrx.xo.er xrx.xo.islc xrx.xo.xbias.vs xrx.xo.xbias.vbp xrx.xo.xslc.nb )
setplot const
let standby = vector(12)
let settle_ns = 0
let vce_sleep_max_v = 0
let vce_exit_min_v = 10
let vce_exit_max_v = 0
foreach lit 0 250u
  alterparam light=$lit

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
  tran 0.1n 1.6u 0 1n
  let k = 0
  foreach node $nodes
    let level = const.standby[k]
    let away = abs(v($node) - level)
    meas tran tleave when away=0.01 cross=last
    let settle_ns = max(settle_ns, (tleave - 100n)*1e9)
    let final = away[length(away)-1]
    if final > 0.01
      let settle_ns = max(settle_ns, 1500)
    end
    echo node $node light $lit standby $&level last away $&final left $&tleave
    let k = k + 1
  end

  let vce = max(v(xrx.xo.c) - v(xrx.xo.e), v(xrx.xo.cr) - v(xrx.xo.er))
  meas tran vce_sleep max vce from=1n to=100n
  let vce_sleep_max_v = max(vce_sleep_max_v, vce_sleep)
  let vcecore = v(xrx.xo.c) - v(xrx.xo.e)
  let vcereplica = v(xrx.xo.cr) - v(xrx.xo.er)
  let released = v(xrx.xo.xbias.pre) - vdd_v/2
  meas tran tcore when released=0 fall=1
  meas tran treplica when v(xrx.xo.er)=0.3 rise=1
  meas tran vce_core_lo min vcecore from=tcore to=1.6u
  meas tran vce_core_hi max vcecore from=tcore to=1.6u
  meas tran vce_replica_lo min vcereplica from=treplica to=1.6u
  meas tran vce_replica_hi max vcereplica from=treplica to=1.6u
  let vce_exit_min_v = min(vce_exit_min_v, min(vce_core_lo, vce_replica_lo))
  let vce_exit_max_v = max(vce_exit_max_v, max(vce_core_hi, vce_replica_hi))
  echo light $lit core from $&tcore replica from $&treplica
end
let sleep_settle_ns = settle_ns
print sleep_settle_ns vce_sleep_max_v vce_exit_min_v vce_exit_max_v
.endc
.end
