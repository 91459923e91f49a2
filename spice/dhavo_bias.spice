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
* Reference mirror, alive in standby and active
* ---------------------------------------------------------------------
* iref is opened in sleep rather than diverted, so that the host's
* source stops too. vbc is the nMOS cascode gate line behind the switch.
xmis   vbc   sl   iref vdd  sg13_hv_pmos w=4u    l=0.45u  $ series switch, 0.1 V at 50 uA
xmn0   vbn   vbn  vss  vss  sg13_hv_nmos w=4u    l=2u     $ 50 uA, long for matching
xmn0c  vbc   vbc  vbn  vss  sg13_hv_nmos w=4u    l=0.45u  $ stacked diode: vbc is the cascode gate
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
xmprs  vsw   vss  vs   vdd  sg13_hv_pmos w=2.5u  l=0.45u  $ half the replica's rail switch
xmnrs  vswn  vdd  vss  vss  sg13_hv_nmos w=1.25u l=0.45u  $ half the replica's ground switch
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
xmfsw  vfc   ffb  vdd  vdd  sg13_hv_pmos w=40u   l=0.45u  $ core feed on with the core or the exit charge
xmbl   vdl   vbn  vss  vss  sg13_hv_nmos w=4u    l=2u     $ 50 uA bleed: pass gm, so the rail pole, in standby

* error amplifier and pass device
* The nulling resistor puts the Miller zero in the left half plane near
* the rail pole, which is what holds the standby phase margin.
xmot   otail vbn  vss  vss  sg13_hv_nmos w=0.8u  l=2u     $ 10 uA tail
xmo1   om    vdls otail vss sg13_hv_nmos w=8u    l=1u     $ pair, matched
xmo2   og    vs   otail vss sg13_hv_nmos w=8u    l=1u
xmo3   om    om   vdd  vdd  sg13_hv_pmos w=4u    l=1u     $ mirror load
xmo4   og    om   vdd  vdd  sg13_hv_pmos w=4u    l=1u
xrz    og    ogz  vss  rppd w=0.5u l=9.6u                 $ about 5 kohm
xcc    ogz   vdl  cap_cmim w=63u l=63u                    $ about 6 pF Miller: splits the gate and rail poles
xmps   vdl   og   vdd  vdd  sg13_hv_pmos w=10u   l=0.45u  $ pass, tens of uA
xcvdl1 vdl   vss  cap_cmim w=70u l=70u                    $ rail decoupling, about 15 pF
xcvdl2 vdl   vss  cap_cmim w=70u l=70u

* exit charge
* The loop alone would slew vdl up at about 10 uA / 6 pF after sleep.
* chg is set in sleep instead, and while it is set the eight core units
* charge vdl. xmcp copies the pair's vdl-side current, and cmp rises
* when it exceeds the sink's 3 uA, under half the tail, so that chg
* clears about the comparator's delay ahead of vs. late clears it in any
* case a few hundred ns after sleep, for an exit with pd low, where the
* core's inverters load vdl. Until chgx falls, about 15 ns after chg,
* the pass gate is held by a diode at the pass's density in the present
* mode (about 50 uA in standby, 190 uA in active mode), so that neither
* the Miller capacitor nor the loop has to slew from vdd. The tail then
* runs at four times its current until pre falls, about 100 ns after
* chg, so that the loop slews the rest of the way.
xmcp   cmp   om   vdd  vdd  sg13_hv_pmos w=4u    l=1u     $ copy of the mirror load
xmcs   cmpn  vbn  vss  vss  sg13_hv_nmos w=0.3u  l=2.5u   $ 3 uA
xmcse  cmp   chg  cmpn vss  sg13_hv_nmos w=0.5u  l=0.45u  $ comparator only during the charge
xmcsl  cmp   sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u  $ low in sleep
xmk1p  nk1   cmp  vdd  vdd  sg13_hv_pmos w=1.5u  l=0.45u  $ chg = nor(cmp, late, chgb)
xmk5p  nk5   late nk1  vdd  sg13_hv_pmos w=1.5u  l=0.45u
xmk2p  chg   chgb nk5  vdd  sg13_hv_pmos w=1.5u  l=0.45u
xmk1n  chg   cmp  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmk5n  chg   late vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmk2n  chg   chgb vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmk3p  nk3   sl   vdd  vdd  sg13_hv_pmos w=1u    l=0.45u  $ chgb = nor(sl, chg)
xmk4p  chgb  chg  nk3  vdd  sg13_hv_pmos w=1u    l=0.45u
xmk3n  chgb  sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmk4n  chgb  chg  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmf1p  nf1   pdcb vdd  vdd  sg13_hv_pmos w=4u    l=0.45u  $ ffb = nor(pdcb, chg)
xmf2p  ffb   chg  nf1  vdd  sg13_hv_pmos w=4u    l=0.45u
xmf1n  ffb   pdcb vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmf2n  ffb   chg  vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmgp1  ogd   ogd  vdd  vdd  sg13_hv_pmos w=12u   l=0.45u  $ pass gate preset, at the pass's active density
xmgp5  ogd   ogd  ogw  vdd  sg13_hv_pmos w=28u   l=0.45u  $ with xmgp1 at its standby density
xmgp6  ogw   pdb  vdd  vdd  sg13_hv_pmos w=28u   l=0.45u  $ joins with pd high
xmgp2  og    chgxb ogd vdd  sg13_hv_pmos w=16u   l=0.45u  $ joins og until chgx falls
xmgp3  ogd   pre  ogs  vss  sg13_hv_nmos w=8u    l=0.45u  $ off well after xmgp2 has opened
xmgp4  ogs   vbn  vss  vss  sg13_hv_nmos w=20u   l=2u     $ 250 uA
xmot2  otail pre  otb  vss  sg13_hv_nmos w=1u    l=0.45u  $ tail boost while pre is set
xmot3  otb   vbn  vss  vss  sg13_hv_nmos w=2.4u  l=2u     $ 30 uA

* late: rises a few hundred ns after sl falls
xml1p  slq   sl   vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xml1n  slq   sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xrl    slq   slr  vss  rhigh w=0.5u l=150u                $ about 400 kohm
xcl    slr   vss  cap_cmim w=26u l=26u                    $ about 0.7 pF
xml2p  lateb slr  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xml2n  lateb slr  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xml3p  late  lateb vdd vdd  sg13_hv_pmos w=1u    l=0.45u
xml3n  late  lateb vss vss  sg13_hv_nmos w=0.5u  l=0.45u

* chgx: chg with its fall delayed by about 15 ns, so that the pass gate
* is held while the feed-forward switch's kick on vbp and vs dies away
xmx1p  chgi  chg  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmx1n  chgi  chg  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xrx    chgi  chgr vss  rhigh w=0.5u l=15u                 $ about 40 kohm
xcx    chgr  vss  cap_cmim w=20u l=20u                    $ about 0.4 pF
xmx2p  chgx  chgr vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmx2n  chgx  chgr vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmx3p  chgxb chgx vdd  vdd  sg13_hv_pmos w=2u    l=0.45u
xmx3n  chgxb chgx vss  vss  sg13_hv_nmos w=1u    l=0.45u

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
xmgd   vcas  vcas n1   n1   sg13_hv_nmos w=0.9u  l=0.45u  $ 2.2 x the cascodes' density
xqga   n1    n1   eg   vss  npn13G2 Nx=1                  $ diode, Vbe at 12.5 uA
xqgb   cg    inr  eg   vss  npn13G2 Nx=1                  $ follower on inr, 12.5 uA
xmgc   vdd   vcas cg   cg   sg13_hv_nmos w=2u    l=0.45u  $ keeps qgb's Vce at one Vbe
xmgs   eg    vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA for both
xcvas  vcas  vss  cap_cmim w=25.8u l=25.8u                $ about 1 pF: vcas held against kickback

* In standby vcas gets 12.5 uA more, and eg a matched sink, which lifts
* it and the collector by about 0.1 V. On a lit wake the cascodes step
* to full current while in is still lifted, and the collector dips
* about 0.3 V before e follows. The boost ends with the hold, about 3 ns
* after pd falls, and vcas then relaxes to its active level through
* xmgd, so the headroom in active mode is unchanged.
xmgw   vcas  vbpb vgw  vdd  sg13_hv_pmos w=4u    l=2u     $ 12.5 uA
xmgws  vgw   pdhb vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmgz   eg    pdh  egz  vss  sg13_hv_nmos w=1u    l=0.45u
xmgzs  egz   vbn  vss  vss  sg13_hv_nmos w=1u    l=2u     $ 12.5 uA

* After sleep vcas has to rise with inr, which follows vdl, so it gets
* three times its current while chg is set, and eg a matched sink. The
* switch sits on the vcas side so that the boost stops with chgb. The
* sink stays on until chgx falls, while vcas sheds its boost through
* xmgd, so that qgb keeps its current. Released with chg, the sink
* starved qgb to a few uA and the transient stalled on qga.
xmgx   vgx   vbpb vdd  vdd  sg13_hv_pmos w=8u    l=2u     $ 25 uA
xmgxs  vcas  chgb vgx  vdd  sg13_hv_pmos w=2u    l=0.45u
xmgy   eg    chgx egs  vss  sg13_hv_nmos w=2u    l=0.45u
xmgys  egs   vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA

* Until chgx falls, eg is tied to the replica's emitter (xzge below), so
* n1 rests one Vbe of qga above er and vcas is most of the way up when
* the replica is released. qga keeps its current through the
* release, because eg is already where qgb will hold it.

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

* vcl preset
* After sleep, a follower from vdd drives vcl to its level in tens of ns
* instead of a microsecond. Its gate sits one matched diode above a copy
* of the offset, five times the current through five copies of xrcl,
* and a sink gives the follower about the diode's current. xmvk takes
* the copy's current back out of clg, so that n1 does not supply it.
* The preset stays on while pre is set, which is chg held about 100 ns
* longer, so that vcl has followed inr to its standby level first.
* The switch sits in xmvx's source, so its drop trims the preset. At 16u
* the preset ends within 17 mV of vcl's standby offset from n1 at
* slow_cold and slow_hot. At 8u it was 31 mV low at slow_hot, and with
* the switch on the drain side 19 mV high at slow_cold.
xmvx   vfg   vbpb vxs   vdd  sg13_hv_pmos w=8u    l=2u    $ 25 uA
xmvxs  vxs   preb vdd   vdd  sg13_hv_pmos w=16u   l=0.45u $ trims the preset
xmvd   vfg   vfg  vfr   vss  sg13_hv_nmos w=4u    l=0.45u $ matched to xmvf
xrvp1  vfr   clg  vss   rhigh w=0.5u l=9u                 $ five copies of xrcl
xrvp2  vfr   clg  vss   rhigh w=0.5u l=9u
xrvp3  vfr   clg  vss   rhigh w=0.5u l=9u
xrvp4  vfr   clg  vss   rhigh w=0.5u l=9u
xrvp5  vfr   clg  vss   rhigh w=0.5u l=9u
xmvk   clg   pre  clgs  vss  sg13_hv_nmos w=2u    l=0.45u
xmvks  clgs  vbn  vss   vss  sg13_hv_nmos w=2u    l=2u    $ 25 uA back out of clg
xmvf   vdd   vfg  vcl   vss  sg13_hv_nmos w=4u    l=0.45u $ follower
xmvb   vcl   pre  vcls  vss  sg13_hv_nmos w=2u    l=0.45u
xmvbs  vcls  vbn  vss   vss  sg13_hv_nmos w=1.6u  l=2u    $ 20 uA follower bias, with xmclx the diode current

* pre: chg with its fall delayed by about 100 ns
xmp1p  prei  chg  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmp1n  prei  chg  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xrp    prei  prer vss  rhigh w=0.5u l=75u                 $ about 200 kohm
xcp    prer  vss  cap_cmim w=22u l=22u                    $ about 0.5 pF
xmp2p  pre   prer vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmp2n  pre   prer vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xmp3p  preb  pre  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xmp3n  preb  pre  vss  vss  sg13_hv_nmos w=0.5u  l=0.45u

* in to inr after the charge
* A dark input follows inr only through the hold, about 130 ns at
* slow_cold, and was still 0.5 V below inr when chg cleared. A
* transmission gate joins in (the sink port) to inr from chg clearing
* until chgx falls, so that in is brought up in a few ns. The halves on
* in's side are the ones that chgx turns off, so that in active mode in
* sees only their drains. With the order reversed, their channels and
* the inner nodes loaded in and took the bandwidth at slow_hot from 1.37
* to 1.15 GHz.
xmjn1  sink  chgx jn   vss  sg13_hv_nmos w=4u    l=0.45u
xmjn2  jn    chgb inr  vss  sg13_hv_nmos w=4u    l=0.45u
xmjp1  sink  chgxb jp  vdd  sg13_hv_pmos w=8u    l=0.45u
xmjp2  jp    chg  inr  vdd  sg13_hv_pmos w=8u    l=0.45u

* ---------------------------------------------------------------------
* Slicer bias, 25 uA drawn out of islc
* ---------------------------------------------------------------------
xmsl   islcc vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA
xmslc  islc  vbc  islcc vss sg13_hv_nmos w=2u    l=0.45u  $ cascode

* ---------------------------------------------------------------------
* Sleep
* ---------------------------------------------------------------------
* Every gate line goes to its off rail and vdl to vss. The collectors
* are tied to their emitters, which the exit's ties below hold at in and
* inr, both near vss when dark, so that the isolated wells' leakage
* cannot lift a collector towards vdd. The gate generator's cg is tied
* to eg for the same reason.
xzbc   vbc   sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xzbn   vbn   sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xzbp   vbp   slb  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xzbpb  vbpb  slb  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xzom   om    slb  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xzog   og    slb  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xzsl   islc  slb  vdd  vdd  sg13_hv_pmos w=1u    l=0.45u
xzvs   vs    sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xzvdl  vdl   sl   vss  vss  sg13_hv_nmos w=2u    l=0.45u
xzcas  vcas  sl   vss  vss  sg13_hv_nmos w=0.5u  l=0.45u
xzcg   cg    sl   eg   vss  sg13_hv_nmos w=0.5u  l=0.45u  $ gate generator collector to emitter
xzn1   n1    sl   eg   vss  sg13_hv_nmos w=0.5u  l=0.45u
xzvcl  vcl   sl   vss  vss  sg13_hv_nmos w=1u    l=0.45u  $ clamp gate at its on rail
xzer   er    sl   vss  vss  sg13_hv_nmos w=1u    l=0.45u
xzc    c     sl   e    vss  sg13_hv_nmos w=1u    l=0.45u  $ collector to emitter
xzcr   cr    sl   er   vss  sg13_hv_nmos w=1u    l=0.45u

* exit: followers off until the charge ends
* While chg is set, e is tied to in and er to inr, so neither follower
* conducts and a lit input's current goes to the standby clamp. The
* replica's inverter then has its input on its output, so inr and er
* rise with vdl to within about 0.45 V of er's standby level, and the
* replica's first current comes when chg clears, with vdl and vcas up.
* The core's junctions held at one Vbe instead gave a lit exit a Vce of
* 0.01 V from sleep on.
xze    e     chg  sink vss  sg13_hv_nmos w=4u    l=0.45u  $ as wide as the tie to vss it replaced
xzep   e     chgb sink vdd  sg13_hv_pmos w=8u    l=0.45u  $ passes a lit in at 1.5 to 1.8 V
xzri   er    chg  inr  vss  sg13_hv_nmos w=8u    l=0.45u  $ 20 to 30 mV at the replica's 62.5 uA
xzrip  er    chgb inr  vdd  sg13_hv_pmos w=8u    l=0.45u
xzge   eg    chgx er   vss  sg13_hv_nmos w=8u    l=0.45u  $ at 2u the exit stalled on qga at typ and fast_cold

* The trickle on e is returned while chg is set. Drawn from in through
* the hold, it held a dark in about 0.35 V under inr at slow_cold.
xmte   vte   vbpb vdd  vdd  sg13_hv_pmos w=4u    l=2u     $ 12.5 uA, the trickle's current
xmtes  e     chgb vte  vdd  sg13_hv_pmos w=1u    l=0.45u

* Each collector is loaded with its standby current until chgx falls.
* Unloaded, c and cr floated well above their standby levels, and the
* first current came at a Vce of up to 1.9 V. Released with chg, the
* replica's sink let cr step up before the replica took over.
xmkc   c     chgx kcs  vss  sg13_hv_nmos w=1u    l=0.45u
xmkcs  kcs   vbn  vss  vss  sg13_hv_nmos w=1u    l=2u     $ 12.5 uA, the core's standby current
xmkr   cr    chgx krs  vss  sg13_hv_nmos w=2u    l=0.45u
xmkrs  krs   vbn  vss  vss  sg13_hv_nmos w=5u    l=2u     $ 62.5 uA, one core unit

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

* pdcb = nand(pd, pdl) and not sl: core on; pdc its complement
xmc1p  nc2   pd   vdd  vdd  sg13_hv_pmos w=4u    l=0.45u
xmc2p  nc2   pdl  vdd  vdd  sg13_hv_pmos w=4u    l=0.45u
xmc4p  pdcb  sl   nc2  vdd  sg13_hv_pmos w=4u    l=0.45u
xmc1n  pdcb  pd   nc1  vss  sg13_hv_nmos w=2u    l=0.45u
xmc2n  nc1   pdl  vss  vss  sg13_hv_nmos w=2u    l=0.45u
xmc4n  pdcb  sl   vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmc3p  pdc   pdcb vdd  vdd  sg13_hv_pmos w=4u    l=0.45u  $ drives the core switches
xmc3n  pdc   pdcb vss  vss  sg13_hv_nmos w=2u    l=0.45u

* pdhb = nor(pd, pdl, sl): hold open and sink on; pdh its complement
* sl arms the clamp at once, without waiting for pd through the
* sequencer.
xmh1p  nh1   pd   vdd  vdd  sg13_hv_pmos w=6u    l=0.45u
xmh2p  nh2   pdl  nh1  vdd  sg13_hv_pmos w=6u    l=0.45u
xmh4p  pdhb  sl   nh2  vdd  sg13_hv_pmos w=6u    l=0.45u
xmh1n  pdhb  pd   vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmh2n  pdhb  pdl  vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmh4n  pdhb  sl   vss  vss  sg13_hv_nmos w=1u    l=0.45u
xmh3p  pdh   pdhb vdd  vdd  sg13_hv_pmos w=2u    l=0.45u
xmh3n  pdh   pdhb vss  vss  sg13_hv_nmos w=1u    l=0.45u

* ---------------------------------------------------------------------
* Threshold sink, 25 uA a step, cascoded, on with the hold open
* ---------------------------------------------------------------------
xms0   s0    vbn  vss  vss  sg13_hv_nmos w=2u    l=2u     $ 25 uA
xms0c  t0    vbc  s0   vss  sg13_hv_nmos w=2u    l=0.45u
xms0e  u0    pdhb t0   vss  sg13_hv_nmos w=1u    l=0.45u  $ enable
xms0t  sink  thr0 u0   vss  sg13_hv_nmos w=1u    l=0.45u  $ code bit 0
xms1   s1    vbn  vss  vss  sg13_hv_nmos w=4u    l=2u     $ 50 uA
xms1c  t1    vbc  s1   vss  sg13_hv_nmos w=4u    l=0.45u
xms1e  u1    pdhb t1   vss  sg13_hv_nmos w=2u    l=0.45u
xms1t  sink  thr1 u1   vss  sg13_hv_nmos w=2u    l=0.45u  $ code bit 1
xms2   s2    vbn  vss  vss  sg13_hv_nmos w=8u    l=2u     $ 100 uA
xms2c  t2    vbc  s2   vss  sg13_hv_nmos w=8u    l=0.45u
xms2e  u2    pdhb t2   vss  sg13_hv_nmos w=4u    l=0.45u
xms2t  sink  thr2 u2   vss  sg13_hv_nmos w=4u    l=0.45u  $ code bit 2

.ends dhavo_bias
