* =====================================================================
* dhavo_lvlshift.spice      Level shifter from vddl to vdd
* =====================================================================

.subckt dhavo_lvlshift vddl vdd vss a y yb

* ---------------------------------------------------------------------
* Input inverter on vddl
* ---------------------------------------------------------------------
xmpin   a_n      a        vddl  vddl  sg13_lv_pmos  w=1.5u  l=0.13u         $ 2:1 for even edges into the latch gate
xmnin   a_n      a        vss   vss   sg13_lv_nmos  w=0.75u l=0.13u         $ drives one 10 um hv gate

* ---------------------------------------------------------------------
* Cross-coupled latch on vdd
* ---------------------------------------------------------------------
* The pull-downs see only vddl on their gates, which leaves about 0.3 V of
* overdrive at slow_cold, so they are made 12 to 17 times wider than the
* pull-ups to win the fight at that corner.
* With vdd up and vddl absent, both pull-downs are off. The long keepers
* then hold the low node, which would otherwise float near 1.3 V and draw
* crowbar current in the buffers. The pull-ups differ on purpose, so that
* the latch powers up with latch_p high and y high (standby on pd) until
* vddl arrives.
xmnset  latch_n  a        vss   vss   sg13_hv_nmos  w=10u   l=0.45u  ng=5   $ wide, vddl gate drive at slow_cold
xmnrst  latch_p  a_n      vss   vss   sg13_hv_nmos  w=10u   l=0.45u  ng=5   $ mirror of xmnset
xmpset  latch_n  latch_p  vdd   vdd   sg13_hv_pmos  w=0.6u  l=0.45u         $ weak, must lose to xmnset
xmprst  latch_p  latch_n  vdd   vdd   sg13_hv_pmos  w=0.8u  l=0.45u         $ wider than xmpset, sets the power-up state
xmkset  latch_n  latch_p  vss   vss   sg13_hv_nmos  w=0.3u  l=1.5u          $ keeper, holds latch_n low without vddl
xmkrst  latch_p  latch_n  vss   vss   sg13_hv_nmos  w=0.3u  l=1.5u          $ mirror of xmkset

* ---------------------------------------------------------------------
* Output buffers
* ---------------------------------------------------------------------
* Three stages with a taper of about 3 keep the latch nodes lightly
* loaded and drive a few hundred fF.
xmny1   y_1      latch_n  vss   vss   sg13_hv_nmos  w=1u    l=0.45u         $ light load on latch_n
xmpy1   y_1      latch_n  vdd   vdd   sg13_hv_pmos  w=1u    l=0.45u         $ equal widths raise the trip point to meet the slow rise of latch_n
xmny2   y_2      y_1      vss   vss   sg13_hv_nmos  w=2u    l=0.45u         $ taper 3
xmpy2   y_2      y_1      vdd   vdd   sg13_hv_pmos  w=5u    l=0.45u  ng=2   $ taper 3, pMOS 2.5 times weaker per width
xmny3   y        y_2      vss   vss   sg13_hv_nmos  w=10u   l=0.45u  ng=4   $ drives 300 fF
xmpy3   y        y_2      vdd   vdd   sg13_hv_pmos  w=16u   l=0.45u  ng=4   $ drives 300 fF

xmnb1   yb_1     latch_p  vss   vss   sg13_hv_nmos  w=1u    l=0.45u         $ as xmny1
xmpb1   yb_1     latch_p  vdd   vdd   sg13_hv_pmos  w=1u    l=0.45u         $ as xmpy1
xmnb2   yb_2     yb_1     vss   vss   sg13_hv_nmos  w=2u    l=0.45u         $ as xmny2
xmpb2   yb_2     yb_1     vdd   vdd   sg13_hv_pmos  w=5u    l=0.45u  ng=2   $ as xmpy2
xmnb3   yb       yb_2     vss   vss   sg13_hv_nmos  w=10u   l=0.45u  ng=4   $ as xmny3
xmpb3   yb       yb_2     vdd   vdd   sg13_hv_pmos  w=16u   l=0.45u  ng=4   $ as xmpy3

.ends
