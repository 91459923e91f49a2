* lvlshift_delay: delay of the level shifter on both edges of a

.include spice/dhavo_lvlshift.spice
.include benches/supplies.inc

* input from a vddl gate, 100 ps edges, rising at 2 ns and falling at 12 ns
va     a      0      pwl(0 0 2n 0 2.1n {vddl} 12n {vddl} 12.1n 0)
xls    vddl vdd 0 a y yb dhavo_lvlshift

* loads as pd and pdb see them: 30 fF of wire each, the bias's pd
* gates on y and its widest pdb gate on yb
cwy    y      0      30f
cwyb   yb     0      30f
xly_n  ly     y      0      0      sg13_hv_nmos w=3.5u l=0.45u
xly_p  ly     y      vdd    vdd    sg13_hv_pmos w=11u  l=0.45u
xlyb   vdd    yb     vdd    vdd    sg13_hv_pmos w=28u  l=0.45u

* Each delay is the time that y spends on its old side of vdd/2 after a
* crosses vddl/2, on a 1 ps grid within a 10 ns window, so no crossing
* has to exist. A shifter that never switches gives the whole window.
.control
save v(y)
tran 1p 22n 0 10p
linearize v(y)
let low = v(y) lt vdd_v/2
let after_rise = (time gt 2.05n)*(time lt 12.05n)
let after_fall = time gt 12.05n
let rise_ns = mean(low*after_rise)*22
let fall_ns = mean((1-low)*after_fall)*22
let delay_ns = rise_ns*(rise_ns ge fall_ns) + fall_ns*(fall_ns gt rise_ns)
print rise_ns fall_ns delay_ns
.endc
.end
