* =====================================================================
* dhavo_slicer.spice      Limiting slicer, e against er
* =====================================================================

.subckt dhavo_slicer vdd vss inp inn out outb pd pdb islc byp bypb

* ---------------------------------------------------------------------
* Reference and tails
* ---------------------------------------------------------------------
* The gate line islc stays biased in standby and only the tail switches
* open. On wake the tail drains fall from vdd and pull islc down through
* their gate charge, which the 25 uA diode would take tens of
* nanoseconds to restore. xbal, switched the other way by pdb, returns
* that charge.

xref     islc  islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u          ; 25 uA, unit of the tails
xcref    islc  vdd   cap_cmim w=10u l=10u                           ; 150 fF against switching noise
xbal     pdb   islc  pdb    vdd   sg13_hv_pmos w=150u l=1u          ; islc step on wake below 15 mV

xtail1   t1    islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u   m=16   ; 0.4 mA
xsw1     s1    pd    t1     vdd   sg13_hv_pmos w=20u  l=0.45u       ; headroom for a 1.5 V input CM
xtail2   t2    islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u   m=12   ; 0.3 mA
xsw2     s2    pd    t2     vdd   sg13_hv_pmos w=16u  l=0.45u
xtail3   t3    islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u   m=12   ; 0.3 mA
xsw3     s3    pd    t3     vdd   sg13_hv_pmos w=16u  l=0.45u
xtail4   t4    islc  vdd    vdd   sg13_hv_pmos w=10u  l=1u   m=16   ; 0.4 mA
xsw4     s4    pd    t4     vdd   sg13_hv_pmos w=16u  l=0.45u

* ---------------------------------------------------------------------
* Reference filter
* ---------------------------------------------------------------------
* The first pair draws enough gate charge from innf on wake to move it
* by tens of millivolts, and the filter needs 20 ns to recover. The
* switch across xrf is closed in standby and opens about 3 ns after the
* slicer wakes, so that charge is taken from er itself.

xrf      inn   innf  vss    rppd  w=0.5u l=38u                      ; 20 kohm
xcf      innf  vss   cap_cmim w=25.8u l=25.8u                       ; 1 pF
xbyn     inn   byp   innf   vss   sg13_hv_nmos w=4u   l=0.45u       ; about 1 kohm with xbyp
xbyp     inn   bypb  innf   vdd   sg13_hv_pmos w=8u   l=0.45u

* ---------------------------------------------------------------------
* First stage
* ---------------------------------------------------------------------

xp1a     d1a   inp   s1     s1    sg13_hv_pmos w=34u  l=0.45u ng=4  ; 3 mV sigma, 45 fF at inp
xp1b     d1b   innf  s1     s1    sg13_hv_pmos w=34u  l=0.45u ng=4
xr1a     d1a   vss   vss    rppd  w=1u   l=21u                      ; 5.5 kohm, rest 1.1 V
xr1b     d1b   vss   vss    rppd  w=1u   l=21u

* ---------------------------------------------------------------------
* Second and third stages
* ---------------------------------------------------------------------

xp2a     d2a   d1a   s2     s2    sg13_hv_pmos w=16u  l=0.45u ng=4  ; gain 3
xp2b     d2b   d1b   s2     s2    sg13_hv_pmos w=16u  l=0.45u ng=4
xr2a     d2a   vss   vss    rppd  w=1u   l=20u                      ; 5.2 kohm, rest 0.8 V
xr2b     d2b   vss   vss    rppd  w=1u   l=20u

xp3a     d3a   d2b   s3     s3    sg13_hv_pmos w=16u  l=0.45u ng=4
xp3b     d3b   d2a   s3     s3    sg13_hv_pmos w=16u  l=0.45u ng=4
xr3a     d3a   vss   vss    rppd  w=1u   l=20u
xr3b     d3b   vss   vss    rppd  w=1u   l=20u

* ---------------------------------------------------------------------
* Output stage
* ---------------------------------------------------------------------
* Each edge moves one direct and one folded mirror, so both edges see
* the same delay.

xp4a     d4a   d3a   s4     s4    sg13_hv_pmos w=12u  l=0.45u ng=2  ; 0.2 mA each side
xp4b     d4b   d3b   s4     s4    sg13_hv_pmos w=12u  l=0.45u ng=2
xn4a     d4a   d4a   vss    vss   sg13_hv_nmos w=6u   l=0.6u        ; l holds the rest error below 40 mV
xn4b     d4b   d4b   vss    vss   sg13_hv_nmos w=6u   l=0.6u
xn5b     d5b   d4b   vss    vss   sg13_hv_nmos w=6u   l=0.6u
xp5b     d5b   d5b   vdd    vdd   sg13_hv_pmos w=14u  l=0.6u  ng=2  ; folded mirror
xdown    out   d4a   vss    vss   sg13_hv_nmos w=6u   l=0.6u
xup      out   d5b   vdd    vdd   sg13_hv_pmos w=14u  l=0.6u  ng=2

* ---------------------------------------------------------------------
* Rest level
* ---------------------------------------------------------------------
* The self-biased copy holds outb on the trip point of the first driver
* inverter, and rout turns the output current into a swing that is
* symmetric about it. outb is this reference level, not a complement.

xcn      outb  outb  vss    vss   sg13_hv_nmos w=0.5u l=0.45u m=4   ; four driver input inverters
xcp      outb  outb  ch     vdd   sg13_hv_pmos w=2u   l=0.45u m=4
xch      ch    pd    vdd    vdd   sg13_hv_pmos w=4u   l=0.45u m=4   ; as the driver header
xrout    out   outb  vss    rppd  w=1u   l=15u                      ; 4 kohm, 1 V or more each way
xhold    out   pd    vss    vss   sg13_hv_nmos w=1u   l=0.45u       ; driver input low in standby

.ends
