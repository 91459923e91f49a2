* =====================================================================
* dhavo_core.spice      Emitter follower and inverter dynamic load
* =====================================================================
*
* Eight separate units, each an npn13G2 follower with its collector
* cascode, its emitter sink and one inverter unit. dhavo_replica is one
* more unit of exactly the same devices.

.subckt dhavo_core vdd vss in fb e c vdl pd pdb vbn vcas

* ---------------------------------------------------------------------
* Followers
* ---------------------------------------------------------------------
* The cascodes sit in isolated p-wells with body tied to source, so
* their Vgs carries no body effect and c sits at vcas less one Vgs,
* which is in by construction of vcas.
xq1    c     in   e     vss  npn13G2 Nx=1  $ Nx=1 at 62.5 uA: base current and Cbc small
xq2    c     in   e     vss  npn13G2 Nx=1
xq3    c     in   e     vss  npn13G2 Nx=1
xq4    c     in   e     vss  npn13G2 Nx=1
xq5    c     in   e     vss  npn13G2 Nx=1
xq6    c     in   e     vss  npn13G2 Nx=1
xq7    c     in   e     vss  npn13G2 Nx=1
xq8    c     in   e     vss  npn13G2 Nx=1
xmc1   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u  $ 10u: Vgs low enough for vcas at 2.97 V
xmc2   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u
xmc3   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u
xmc4   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u
xmc5   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u
xmc6   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u
xmc7   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u
xmc8   vdd   vcas c     c    sg13_hv_nmos w=10u  l=0.45u

* ---------------------------------------------------------------------
* Emitter sinks
* ---------------------------------------------------------------------
* Not cascoded, because e rests near 0.8 V at fast_cold.
xms1   s1    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u  $ 62.5 uA from vbn
xms2   s2    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xms3   s3    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xms4   s4    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xms5   s5    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xms6   s6    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xms7   s7    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xms8   s8    vbn  vss   vss  sg13_hv_nmos w=5u   l=2u
xmw1   e     pdb  s1    vss  sg13_hv_nmos w=2u   l=0.45u  $ open in standby
xmw2   e     pdb  s2    vss  sg13_hv_nmos w=2u   l=0.45u
xmw3   e     pdb  s3    vss  sg13_hv_nmos w=2u   l=0.45u
xmw4   e     pdb  s4    vss  sg13_hv_nmos w=2u   l=0.45u
xmw5   e     pdb  s5    vss  sg13_hv_nmos w=2u   l=0.45u
xmw6   e     pdb  s6    vss  sg13_hv_nmos w=2u   l=0.45u
xmw7   e     pdb  s7    vss  sg13_hv_nmos w=2u   l=0.45u
xmw8   e     pdb  s8    vss  sg13_hv_nmos w=2u   l=0.45u
xmtk   e     vbn  vss   vss  sg13_hv_nmos w=1u   l=2u     $ 12.5 uA trickle keeps the follower on in standby

* ---------------------------------------------------------------------
* Inverter dynamic load on vdl
* ---------------------------------------------------------------------
* Switched at both rails: with only one side open, the other pulls fb
* away from the held operating point. The switches drop 20 to 80 mV.
* Fingers of 5u and 2.5u keep that small enough for the headroom of vdl
* and vcas at slow_cold.
* Single fingers of 20u and 10u dropped a few mV apart from the replica's
* narrow ones and put e 5.7 mV below er at typ, so every finger here is
* as wide as the replica's switch.
xmsp   vdls  pd   vdl   vdl  sg13_hv_pmos w=40u  l=0.45u ng=8  $ fingers as wide as the replica's switch, so equal drop
xmsn   vsss  pdb  vss   vss  sg13_hv_nmos w=20u  l=0.45u ng=8  $ fingers as wide as the replica's switch, so equal drop
xmp1   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u  $ 5u/2.5u at 40 uA: Z about 300 ohm at typ, vdl about 2.1 V at slow_cold
xmp2   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmp3   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmp4   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmp5   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmp6   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmp7   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmp8   fb    e    vdls  vdls sg13_hv_pmos w=5u   l=0.45u
xmn1   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn2   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn3   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn4   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn5   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn6   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn7   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u
xmn8   fb    e    vsss  vss  sg13_hv_nmos w=2.5u l=0.45u

.ends dhavo_core
