* startup: supplies and reference ramp from zero in 1 us, in both modes, against the operating point

.include spice/dhavo_rx.spice
.include spice/dhavo_bias.spice
.include spice/dhavo_front.spice
.include spice/dhavo_slicer.spice
.include spice/dhavo_driver.spice
.include spice/dhavo_lvlshift.spice

* Every ramp starts at start times its end value. start=1 holds the
* sources flat, for the operating point of the same circuit.
.param start=0
vsup   vsup   0      pwl(0 {start*vdd} 1u {vdd})
rsup   vsup   vdd    0.5
vsupl  vsupl  0      pwl(0 {start*vddl} 1u {vddl})
rsupl  vsupl  vddl   1
iiref  vsup   iref   pwl(0 {start*50u} 1u 50u)
ciref  iref   0      1p
vthr0  thr0s  0      pwl(0 {start*vddl} 1u {vddl})
rthr0  thr0s  thr0   1k
vthr1  thr1s  0      0
rthr1  thr1s  thr1   1k
vthr2  thr2s  0      pwl(0 {start*vddl} 1u {vddl})
rthr2  thr2s  thr2   1k
.csparam vdd_v={vdd}

* pd follows vddl in standby and stays low when active
.param pdon=0
vpds   pds    0      pwl(0 {start*pdon*vddl} 1u {pdon*vddl})
rpd    pds    pd     1k
xrx    vdd vddl 0 in iref pd sleep thr0 thr1 thr2 dout dhavo_rx
vsls   sls    0      0
rsls   sls    sleep  1k
cload  dout   0      100f
cpd    in     0      150f
ipd    0      in     pwl(0 {start*125u} 1u 125u)

* The configuration's Gear integration runs every corner. Trapezoidal
* integration, once needed at slow_hot, stopped at fast_cold on the gate
* generator's follower with the present sleep exit (design failures,
* note 41).

* Settling is the last sample at which a node is more than 10 mV from
* its value at the end of the run, counted from the end of the ramp. It
* is taken by vector arithmetic, so that no measure can void the run.
* The state error is the largest distance of an end value from the same
* node's operating point in the same mode. Operating points pass to the
* transient through shell variables, because each analysis opens a
* plot of its own. The run ends 2 us after the ramp. Against a run of
* 3 us after it, the settling came out 2 ns shorter at slow_hot and the
* same at fast_cold.
.control
save v(xrx.er) v(xrx.inr) v(xrx.vdl) v(xrx.vcas) v(xrx.vbn)
let settle_s = 0
let state_v = 0
foreach mode 0 1
  alterparam pdon=$mode

  * operating point
  alterparam start=1
  reset
  op
  let level = v(xrx.er)
  set op_er = "$&level"
  let level = v(xrx.inr)
  set op_inr = "$&level"
  let level = v(xrx.vdl)
  set op_vdl = "$&level"
  let level = v(xrx.vcas)
  set op_vcas = "$&level"
  let level = v(xrx.vbn)
  set op_vbn = "$&level"
  echo mode $mode operating point: er $op_er inr $op_inr vdl $op_vdl vcas $op_vcas vbn $op_vbn

  * ramp from zero
  alterparam start=0
  reset
  tran 1n 3u
  foreach node xrx.er xrx.inr xrx.vdl xrx.vcas xrx.vbn
    let wave = v($node)
    let final = wave[length(wave)-1]
    let away = abs(wave - final) gt 0.01
    let tleave = vecmax(away*time)
    let settle_s = max(settle_s, tleave - 1u)
  end
  let state_v = max(state_v, abs(v(xrx.er)[length(v(xrx.er))-1] - $op_er))
  let state_v = max(state_v, abs(v(xrx.inr)[length(v(xrx.inr))-1] - $op_inr))
  let state_v = max(state_v, abs(v(xrx.vdl)[length(v(xrx.vdl))-1] - $op_vdl))
  let state_v = max(state_v, abs(v(xrx.vcas)[length(v(xrx.vcas))-1] - $op_vcas))
  let state_v = max(state_v, abs(v(xrx.vbn)[length(v(xrx.vbn))-1] - $op_vbn))
end
let settle_ns = max(settle_s, 0)*1e9
let state_error_mv = state_v*1e3
print settle_ns state_error_mv
.endc
.end
