* =====================================================================
* dhavo_replica.spice   One-eighth replica core, hold and clamp
* =====================================================================

.subckt dhavo_replica vdd vss inr fbr er cr hold vdl pd pdb vbn vcas vcl

* ---------------------------------------------------------------------
* Replica unit, the same devices as one core unit
* ---------------------------------------------------------------------
xq     cr    inr  er    vss  npn13G2 Nx=1                 $ core follower unit
xmc    vdd   vcas cr    cr   sg13_hv_nmos w=10u  l=0.45u  $ core cascode unit
xms    sr    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u     $ core sink unit, 62.5 uA
xmw    er    vdd  sr    vss  sg13_hv_nmos w=2u   l=0.45u  $ matches the core sink switch, always on
xmsp   vdlr  vss  vdl   vdl  sg13_hv_pmos w=5u   l=0.45u  $ 1/8 of the core rail switch, always on
xmsn   vssr  vdd  vss   vss  sg13_hv_nmos w=2.5u  l=0.45u $ 1/8 of the core ground switch, always on
xmp    fbr   er   vdlr  vdlr sg13_hv_pmos w=5u   l=0.45u  $ core inverter unit
xmn    fbr   er   vssr  vss  sg13_hv_nmos w=2.5u l=0.45u  $ core inverter unit
xcr    inr   vss  cap_cmim w=3.5u l=3.5u                  $ about 20 fF: crossover near the core's

* ---------------------------------------------------------------------
* Hold, closed in standby
* ---------------------------------------------------------------------
* Long and narrow, about 50 kohm: the replica can then hold the input
* node against leakage while a lit clamp moves er by only a few mV.
xhn    hold  pd   inr   vss  sg13_hv_nmos w=0.3u l=3u
xhp    hold  pdb  inr   vdd  sg13_hv_pmos w=0.3u l=3u

* ---------------------------------------------------------------------
* Standby clamp
* ---------------------------------------------------------------------
* vcl is made in dhavo_bias from a matched diode on a copy of inr. The
* switch sits on the input side, so in active mode the input node sees
* only its drain and not the wide clamp.
xks    kd    pdb  hold  vdd  sg13_hv_pmos w=60u  l=0.45u ng=6 $ armed in standby only, about 0.1 V at 250 uA
xkc    kd    vcl  vss   kd   sg13_hv_pmos w=400u l=0.45u ng=20 $ 10 x the vcl diode, own well

.ends dhavo_replica
