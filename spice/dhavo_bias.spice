* =====================================================================
* dhavo_bias.spice      Bias, inverter rail, cascode gate, threshold sink
* =====================================================================
*
* Unit currents: iref 50 uA, inverter unit 40 uA, follower unit 62.5 uA.
* Mirror ratios are set by width at one length so that every copy is a
* separate instance with its own mismatch draw.

.subckt dhavo_bias vdd vss iref pd pdb thr0 thr1 thr2 sink vdl vdls vbn vcas inr
+ pdc pdcb pdh pdhb islc vcl byp bypb sl slb c e cr er

* ---------------------------------------------------------------------
* Reference mirror, alive in both modes
* ---------------------------------------------------------------------
xmn0   vbn   vbn  vss  vss  sg13_hv_nmos w=4u    l=2u     $ 50 uA, long for matching
xmn0c  iref  iref vbn  vss  sg13_hv_nmos w=4u    l=0.45u  $ stacked diode: iref is the cascode gate
xmnp0  vbpb  vbn  vss  vss  sg13_hv_nmos w=1u    l=2u     $ 12.5 uA to set vbpb
xmpp0  vbpb  vbpb vdd  vdd  sg13_hv_pmos w=4u    l=2u     $ pMOS reference, 12.5 uA

* pMOS unit line for the inverter rail, a quarter unit to save standby current
xmnp1  vbp   vbn  vss  vss  sg13_hv_nmos w=0.8u  l=2u     $ 10 uA
xmpp1  vbp   vbp  vdd  vdd  sg13_hv_pmos w=2.5u  l=1u     $ quarter of a unit source

* ---------------------------------------------------------------------
* Inverter rail vdl
* ---------------------------------------------------------------------
* A half inverter unit with input tied to output, fed half a unit current,
* settles at the supply voltage vs that its trip point needs, and the
* regulator copies vs to vdl. Nine unit sources feed vdl ahead of the
* loop, eight of them switched with the core, so the pass device only
* carries the bleed and the difference between a unit at trip and at
* its operating point. The loop then needs little bandwidth, and a wake
* step is taken by the switched sources instead of the loop.
xmpr   vs    vbp  vdd  vdd  sg13_hv_pmos w=5u    l=1u     $ half a unit current into vs
xmprs  vsw   vss  vs   vdd  sg13_hv_pmos w=1.25u l=0.45u  $ half the replica's rail switch
xmnrs  vswn  vdd  vss  vss  sg13_hv_nmos w=0.6u  l=0.45u  $ half the replica's ground switch
xmpri  tr    tr   vsw  vsw  sg13_hv_pmos w=2.5u  l=0.45u  $ half an inverter unit at its trip point,
xmnri  tr    tr   vswn vss  sg13_hv_nmos w=1.25u l=0.45u  $ same current density as a whole unit
xcvs   vs    vss  cap_cmim w=20u l=20u                    $ about 0.6 pF on the reference

* feed-forward unit sources
xmfr   vdl   vbp  vdd  vdd  sg13_hv_pmos w=10u   l=1u     $ replica's unit, always on
xmfc1  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u     $ core units, off in standby
xmfc2  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfc3  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfc4  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfc5  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfc6  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfc7  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfc8  vdl   vbp  vfc  vdd  sg13_hv_pmos w=10u   l=1u
xmfsw  vfc   pdc  vdd  vdd  sg13_hv_pmos w=40u   l=0.45u  $ core feed off in standby
xmbl   vdl   vbn  vss  vss  sg13_hv_nmos w=4u    l=2u     $ 50 uA bleed: pass gm, so the rail pole, in standby

* error amplifier and pass device
xmot   otail vbn  vss  vss  sg13_hv_nmos w=0.8u  l=2u     $ 10 uA tail
xmo1   om    vdls otail vss sg13_hv_nmos w=8u    l=1u     $ pair, matched
xmo2   og    vs   otail vss sg13_hv_nmos w=8u    l=1u
xmo3   om    om   vdd  vdd  sg13_hv_pmos w=4u    l=1u     $ mirror load
xmo4   og    om   vdd  vdd  sg13_hv_pmos w=4u    l=1u
xcc    og    vdl  cap_cmim w=63u l=63u                    $ about 6 pF Miller: splits the gate and rail poles
xmps   vdl   og   vdd  vdd  sg13_hv_pmos w=10u   l=0.45u  $ pass, tens of uA
xcvdl1 vdl   vss  cap_cmim w=70u l=70u                    $ rail decoupling, about 15 pF
xcvdl2 vdl   vss  cap_cmim w=70u l=70u

* ---------------------------------------------------------------------
* Cascode gate, one isolated-nMOS Vgs above inr
* ---------------------------------------------------------------------
* qgb follows inr down by one Vbe, diode qga adds it back, so node n1
* sits at inr. xmgd then lifts vcas one cascode Vgs above it at 2.2
* times the cascodes' current density (12.5 uA in 0.9u against 62.5 uA
* in 10u), so that the collector sits about 0.1 V above in and Vce keeps
* its margin through the data swing and the wake. A denser xmgd would
* take the room that xmgp needs at slow_cold.
xmgp   vcas  vbpb vdd  vdd  sg13_hv_pmos w=4u    l=2u     $ 12.5 uA into vcas
xmgd   vcas  vcas n1   n1   sg13_hv_nmos w=0.9u  l=0.45u  $ 2.2 x the cascodes' density: Vce 0.54 V least in a wake at slow_hot
xqga   n1    n1   eg   vss  npn13G2 Nx=1                  $ diode, Vbe at 12.5 uA
xqgb   cg    inr  eg   vss  npn13G2 Nx=1                  $ follower on inr, 12.5 uA
xmgc   vdd   vcas cg   cg   sg13_hv_nmos w=2u    l=0.45u  $ keeps qgb's Vce at one Vbe
xmgs   eg    vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA for both
xcvas  vcas  vss  cap_cmim w=25.8u l=25.8u                $ about 1 pF: vcas held against kickback

* clamp gate reference for the replica, taken off n1 (= inr)
* The diode runs at half the clamp's full current density and vcl sits
* 0.18 V above its gate, so the clamp idles at a few uA at worst and takes
* 250 uA with hold about 0.3 V above inr. xmclp puts back into n1 what
* the diode draws, so qga keeps its current. The clamp's gate capacitance
* couples every step of hold into vcl, so vcl is held by xcvcl.
xmclp  n1    vbpb vdd   vdd  sg13_hv_pmos w=4u    l=2u    $ 12.5 uA into n1
xmcl   n1    clg  clg   n1   sg13_hv_pmos w=40u   l=0.45u $ 1/10 of the clamp at 12.5 uA, own well
xmclx  vcl   vbpb vdd   vdd  sg13_hv_pmos w=1.6u  l=2u    $ 5 uA through the offset resistor
xrcl   vcl   clg  vss   rhigh w=0.5u l=9u                 $ 0.18 V offset at 5 uA
xmcls  clg   vbn  vss   vss  sg13_hv_nmos w=1.4u  l=2u    $ 17.5 uA for both
xcvcl  vcl   vss  cap_cmim w=58u l=58u                    $ about 5 pF against the clamp's 0.9 pF

* ---------------------------------------------------------------------
* Slicer bias, 25 uA drawn out of islc
* ---------------------------------------------------------------------
xmsl   islcc vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA
xmslc  islc  iref islcc vss sg13_hv_nmos w=2u    l=0.45u  $ cascode

* ---------------------------------------------------------------------
* Mode timing
* ---------------------------------------------------------------------
* pdl is pd after an RC of about 3 ns. The core turns on with pd and off
* with pdl, while the hold closes with pd and opens with pdl, so every
* mode change is break-before-make. The sink follows the hold.
xmd1p  pdi   pd   vdd  vdd  sg13_hv_pmos w=1u    l=0.45u  $ delay driver
xmd1n  pdi   pd   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xrd    pdi   pdr  vss  rhigh w=0.5u l=15u                 $ about 40 kohm
xcd    pdr   vss  cap_cmim w=7u l=7u                      $ about 75 fF
xmd2p  pdl   pdr  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmd2n  pdl   pdr  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* byp is high in active mode, about 3 ns after pdl falls. The switch
* across the slicer's reference filter is then closed, so innf follows
* er through about 1 kohm during data, and the 20 kohm filter alone
* holds innf in standby and for the first nanoseconds of a wake.
xe1p   pdli  pdl  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xe1n   pdli  pdl  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xre    pdli  pdlr vss  rhigh w=0.5u l=15u                 $ about 40 kohm
xce    pdlr  vss  cap_cmim w=7u l=7u                      $ about 75 fF
xe2p   bypb  pdlr vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xe2n   bypb  pdlr vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xe3p   byp   bypb vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xe3n   byp   bypb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* pdcb = nand(pd, pdl): core on; pdc its complement
xmc1p  pdcb  pd   vdd  vdd  sg13_hv_pmos w=2u    l=0.45u
xmc2p  pdcb  pdl  vdd  vdd  sg13_hv_pmos w=2u    l=0.45u
xmc1n  pdcb  pd   nc1  vss  sg13_hv_nmos w=2u    l=0.45u
xmc2n  nc1   pdl  vss  vss  sg13_hv_nmos w=2u    l=0.45u
xmc3p  pdc   pdcb vdd  vdd  sg13_hv_pmos w=4u    l=0.45u  $ drives the core switches
xmc3n  pdc   pdcb vss  vss  sg13_hv_nmos w=2u    l=0.45u

* pdhb = nor(pd, pdl): hold open and sink on; pdh its complement
xmh1p  nh1   pd   vdd  vdd  sg13_hv_pmos w=4u    l=0.45u
xmh2p  pdhb  pdl  nh1  vdd  sg13_hv_pmos w=4u    l=0.45u
xmh1n  pdhb  pd   vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmh2n  pdhb  pdl  vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmh3p  pdh   pdhb vdd  vdd  sg13_hv_pmos w=2u    l=0.45u
xmh3n  pdh   pdhb vss  vss  sg13_hv_nmos w=1u    l=0.45u

* ---------------------------------------------------------------------
* Threshold sink, 25 uA a step, cascoded, on with the hold open
* ---------------------------------------------------------------------
xms0   s0    vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA
xms0c  t0    iref s0   vss  sg13_hv_nmos w=2u    l=0.45u
xms0e  u0    pdhb t0   vss  sg13_hv_nmos w=1u    l=0.45u  $ enable
xms0t  sink  thr0 u0   vss  sg13_hv_nmos w=1u    l=0.45u  $ code bit 0
xms1   s1    vbn  vss  vss  sg13_hv_nmos w=4u    l=2u     $ 50 uA
xms1c  t1    iref s1   vss  sg13_hv_nmos w=4u    l=0.45u
xms1e  u1    pdhb t1   vss  sg13_hv_nmos w=2u    l=0.45u
xms1t  sink  thr1 u1   vss  sg13_hv_nmos w=2u    l=0.45u  $ code bit 1
xms2   s2    vbn  vss  vss  sg13_hv_nmos w=8u    l=2u     $ 100 uA
xms2c  t2    iref s2   vss  sg13_hv_nmos w=8u    l=0.45u
xms2e  u2    pdhb t2   vss  sg13_hv_nmos w=4u    l=0.45u
xms2t  sink  thr2 u2   vss  sg13_hv_nmos w=4u    l=0.45u  $ code bit 2

.ends dhavo_bias
