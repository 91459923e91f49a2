* =====================================================================
* dhavo_driver.spice      Output buffer into the pad load
* =====================================================================

.subckt dhavo_driver vdd vss in inb pd pdb dout

* ---------------------------------------------------------------------
* First inverter
* ---------------------------------------------------------------------
* Drawn exactly as one unit of the rest-level copy in the slicer, header
* included, so the slicer output rests on this trip point. inb is not
* used.

xn1      a     in    vss    vss   sg13_hv_nmos w=0.5u l=0.45u       ; trip 1.6 V at typ
xp1      a     in    h1     vdd   sg13_hv_pmos w=2u   l=0.45u       ; equal rise and fall
xh1      h1    pd    vdd    vdd   sg13_hv_pmos w=4u   l=0.45u       ; as the copy header
xkeep    a     pdb   vdd    vdd   sg13_hv_pmos w=0.5u l=0.45u       ; a would float in standby

* ---------------------------------------------------------------------
* Taper and standby gate
* ---------------------------------------------------------------------

xn2      b     a     vss    vss   sg13_hv_nmos w=1u   l=0.45u       ; fan-out 2
xp2      b     a     vdd    vdd   sg13_hv_pmos w=4u   l=0.45u       ; trips with the first stage

xn3a     c     b     m3     vss   sg13_hv_nmos w=5u   l=0.45u       ; stacked pair as one 2.5u
xn3b     m3    pdb   vss    vss   sg13_hv_nmos w=5u   l=0.45u
xp3a     c     b     vdd    vdd   sg13_hv_pmos w=14u  l=0.45u       ; equal rise and fall
xp3b     c     pdb   vdd    vdd   sg13_hv_pmos w=2u   l=0.45u       ; holds c high in standby

xn4      dout  c     vss    vss   sg13_hv_nmos w=6u   l=0.45u       ; 100 fF load
xp4      dout  c     vdd    vdd   sg13_hv_pmos w=16u  l=0.45u

.ends
