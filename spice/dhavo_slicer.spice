* =====================================================================
* dhavo_slicer.spice      Limiting slicer, e against er
* =====================================================================

.include dhavo_slicer_pair.spice

.subckt dhavo_slicer vdd vss inp inn out outb pd pdb islc byp bypb

* ---------------------------------------------------------------------
* Reference and tails
* ---------------------------------------------------------------------
* The gate lines islc and nb stay biased in standby and only the tail
* switches and the cascode gate's switch open. An open switch lets its
* tail pull the tail drain to the rail, so every tail's gate charge
* changes on wake and kicks its line.
* xbal and xbaln return part of that charge, and nb runs at twice the
* unit current so that it settles well before rx_valid.

xref     islc  islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u          ; 25 uA, unit of the tails
xcref    islc  vdd   cap_cmim w=10u l=10u                           ; 150 fF against switching noise
xbal     pdb   islc  pdb    vdd   sg13_hv_pmos w=75u  l=1u          ; islc step on wake about 50 mV

xtail1   t1    islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u   m=20   ; 0.5 mA
xsw1     s1    pd    t1     vdd   sg13_hv_pmos w=40u  l=0.45u       ; 0.12 V at slow_cold

xnbp     nb    islc  vdd    vdd   sg13_hv_pmos w=20u  l=1u          ; two units, halves nb's settling
xnb      nb    nb    vss    vss   sg13_hv_nmos w=10u  l=1u          ; low density: tails saturate at 0.3 V
xcnb     nb    vss   cap_cmim w=10u l=10u                           ; 150 fF against switching noise
xbaln    pd    nb    pd     vss   sg13_hv_nmos w=20u  l=1u          ; opposes the tails' kick on wake

xtail2   t2    nb    vss    vss   sg13_hv_nmos w=80u  l=1u          ; 0.34 to 0.38 mA
xsw2     s2    pdb   t2     vss   sg13_hv_nmos w=20u  l=0.45u
xtail3   t3    nb    vss    vss   sg13_hv_nmos w=80u  l=1u
xsw3     s3    pdb   t3     vss   sg13_hv_nmos w=20u  l=0.45u
xtail4   t4    nb    vss    vss   sg13_hv_nmos w=80u  l=1u
xsw4     s4    pdb   t4     vss   sg13_hv_nmos w=20u  l=0.45u

* ---------------------------------------------------------------------
* Reference filter
* ---------------------------------------------------------------------
* The switch across xrf is open in standby and for about 3 ns after the
* slicer wakes, while the first pair's turn-on charge lands on innf,
* then closes and snaps innf back to er. During data innf follows er
* through about 1 kohm, so it shares er's data ripple with e.

xrf      inn   innf  vss    rppd  w=0.5u l=38u                      ; 20 kohm
xcf      innf  vss   cap_cmim w=25.8u l=25.8u                       ; 1 pF
xbyn     inn   byp   innf   vss   sg13_hv_nmos w=4u   l=0.45u       ; about 1 kohm with xbyp
xbyp     inn   bypb  innf   vdd   sg13_hv_pmos w=8u   l=0.45u

* ---------------------------------------------------------------------
* First stage, drawn pMOS pair
* ---------------------------------------------------------------------
* The loads meet on a diode of the same nMOS as the second pair's
* tail, so the rest level of d1 follows that tail's Vgs over corners
* rather than the resistor corner. The diode carries no differential
* signal.

xpair    s1    inp   innf   d1a   d1b   dhavo_slicer_pair           ; 34u/0.45u ng=4 each, 3 mV sigma
xr1a     d1a   c1    vss    rppd  w=2u   l=23u                      ; 3 kohm, gain 2.9
xr1b     d1b   c1    vss    rppd  w=2u   l=23u
xncm     c1    c1    vss    vss   sg13_hv_nmos w=140u l=0.45u ng=4  ; splits headroom: second tail, pair

* ---------------------------------------------------------------------
* Second and third stages, nMOS pairs
* ---------------------------------------------------------------------

xn2a     d2a   d1a   s2     vss   sg13_hv_nmos w=10u  l=0.45u ng=2  ; 19 fF on d1
xn2b     d2b   d1b   s2     vss   sg13_hv_nmos w=10u  l=0.45u ng=2
xr2a     vdd   d2a   vss    rppd  w=2u   l=23u                      ; 3 kohm, gain 2.8
xr2b     vdd   d2b   vss    rppd  w=2u   l=23u

xn3a     d3a   d2b   s3     vss   sg13_hv_nmos w=6u   l=0.45u ng=2
xn3b     d3b   d2a   s3     vss   sg13_hv_nmos w=6u   l=0.45u ng=2
xr3a     vdd   d3a   vss    rppd  w=1u   l=17u                      ; 4.5 kohm: rest 0.9 V below vdd
xr3b     vdd   d3b   vss    rppd  w=1u   l=17u                      ; keeps xn4a saturated

* ---------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------
* Each edge moves one direct and one folded mirror, so both edges see
* the same delay. The nMOS mirror is cascoded, so xdown copies xn5b at
* any output level and stays short for speed. xr4a takes about 0.4 V
* from the drain-source voltage of xp4a, so the two pMOS mirrors agree
* when out rests that far above d5b. The trip point lies 0.2 to 0.7 V
* above d5b over the corners, and 0.4 V centres the offset.

xn4a     d4a   d3a   s4     vss   sg13_hv_nmos w=6u   l=0.45u ng=2
xn4b     d4b   d3b   s4     vss   sg13_hv_nmos w=6u   l=0.45u ng=2
xr4a     m4a   d4a   vss    rppd  w=1u   l=8u                       ; 2 kohm at 0.2 mA
xp4a     m4a   d4a   vdd    vdd   sg13_hv_pmos w=6u   l=0.45u       ; small, for the mirror pole
xp4b     d4b   d4b   vdd    vdd   sg13_hv_pmos w=6u   l=0.45u
xup      out   d4a   vdd    vdd   sg13_hv_pmos w=6u   l=0.45u
xp5b     d5b   d4b   vdd    vdd   sg13_hv_pmos w=6u   l=0.45u       ; folded mirror

xn5bc    d5b   vbc   m5n    vss   sg13_hv_nmos w=4.4u l=0.45u
xn5b     m5n   d5b   vss    vss   sg13_hv_nmos w=4.4u l=0.45u
xdownc   out   vbc   mdn    vss   sg13_hv_nmos w=4.4u l=0.45u       ; saturated down to out 1.1 V at typ
xdown    mdn   d5b   vss    vss   sg13_hv_nmos w=4.4u l=0.45u

* Cascode gate
xbcp     bc1   islc  vdd    vdd   sg13_hv_pmos w=20u  l=1u          ; 50 uA
xbcs     vbc   pd    bc1    vdd   sg13_hv_pmos w=4u   l=0.45u       ; open in standby
xrbc     vbc   bcm   vss    rppd  w=1u   l=50u                      ; 13 kohm: mirror drains 0.45 to 0.6 V
xbcn     bcm   bcm   vss    vss   sg13_hv_nmos w=1.1u l=0.45u       ; current density of xn5b
xcbc     vbc   vss   cap_cmim w=5u l=5u                             ; 40 fF, settles in 2 ns on wake

* ---------------------------------------------------------------------
* Rest level
* ---------------------------------------------------------------------
* The self-biased copy holds outb on the trip point of the first driver
* inverter, and rout turns the output current into a swing that is
* symmetric about it. outb is this reference level, not a complement.

xcn      outb  outb  vss    vss   sg13_hv_nmos w=0.5u l=0.45u m=4   ; four driver input inverters
xcp      outb  outb  ch     vdd   sg13_hv_pmos w=2u   l=0.45u m=4
xch      ch    pd    vdd    vdd   sg13_hv_pmos w=4u   l=0.45u m=4   ; as the driver header
xrout    out   outb  vss    rppd  w=1u   l=7.5u                     ; 2 kohm, 0.75 V or more each way
xhold    out   pd    vss    vss   sg13_hv_nmos w=1u   l=0.45u       ; driver input low in standby

.ends dhavo_slicer
