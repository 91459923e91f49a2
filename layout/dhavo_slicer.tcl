# =====================================================================
# dhavo_slicer.tcl       Limiting slicer around the drawn input pair
# =====================================================================

gds readonly true
gds rescale false
gds read build/layout/dhavo_slicer_pair.gds
source layout/draw.tcl
load dhavo_slicer -force

# ---------------------------------------------------------------------
# Channels
# ---------------------------------------------------------------------
# Devices sit in five rows with a channel of metal3 tracks between
# them. A device rises to its channel on metal2, and a net that needs
# more than one channel runs between them on a metal4 spine.
#
#   R1  pMOS: tail mirror, first switch, cascode-gate switch
#   C1
#   R2  input pair cell, pMOS of the reference filter, output mirrors
#   C2
#   R3  rppd loads and filter resistors
#   C3
#   R4  nMOS pairs, filter switch, diode loads, hold
#   C4
#   R5  nMOS tails, switches, output mirror
#   C5
#
# Within a channel the tracks of the row above lie above those of the
# row below, so rises from the two rows never meet.

set W 96.5

set m2segs {}
set m4segs {}

# tracks listed from the bottom up; NET:WIDTH widens one, and A|B puts
# two nets with spans apart on one level
proc channel {ch ybot nets} {
    global ty tw tx1 tx2
    set y $ybot
    set prev 0
    foreach entry $nets {
        lassign [split $entry :] names w
        if {$w eq ""} { set w 0.3 }
        if {$prev > 0} { set y [expr {$y + $prev/2.0 + 0.4 + $w/2.0}] }
        foreach net [split $names |] {
            set ty($ch,$net) $y
            set tw($ch,$net) $w
            set tx1($ch,$net) 1e9
            set tx2($ch,$net) -1e9
        }
        set prev $w
    }
}

proc use {ch net x} {
    global tx1 tx2
    if {$x < $tx1($ch,$net)} { set tx1($ch,$net) $x }
    if {$x > $tx2($ch,$net)} { set tx2($ch,$net) $x }
}

proc track {ch net} {
    global ty
    return $ty($ch,$net)
}

# metal2 from a terminal at (x, y) to its track
proc rise {x y ch net} {
    global ty m2segs
    set t $ty($ch,$net)
    set lo [expr {min($y,$t)}]
    set hi [expr {max($y,$t)}]
    vwire metal2 $x [expr {$lo-0.145}] [expr {$hi+0.145}]
    via2 $x $t
    use $ch $net $x
    lappend m2segs [list $x $lo $hi $net]
}

# metal4 spine at x through the tracks of a net, optionally on to y
proc spine {net x chans {w 0.3} {ylo ""} {yhi ""}} {
    global ty m4segs
    set ys {}
    foreach ch $chans {
        lappend ys $ty($ch,$net)
        use $ch $net [expr {$x-$w/2.0+0.15}]
        use $ch $net [expr {$x+$w/2.0-0.15}]
    }
    if {$ylo ne ""} { lappend ys $ylo }
    if {$yhi ne ""} { lappend ys $yhi }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect metal4 [expr {$x-$w/2.0}] [expr {$lo-0.145}] [expr {$x+$w/2.0}] [expr {$hi+0.145}]
    foreach ch $chans {
        foreach dx [vias_across $w] { via3 [expr {$x+$dx}] $ty($ch,$net) }
    }
    lappend m4segs [list $x $lo $hi $net $w]
}

proc vias_across {w} {
    if {$w < 1.0} { return {0} }
    set n [expr {int(($w-0.29)/0.5)+1}]
    set d {}
    for {set k 0} {$k < $n} {incr k} { lappend d [expr {($k-($n-1)/2.0)*0.5}] }
    return $d
}

# metal3 pin on the bottom edge under a spine
proc bottom_pin {net x {w 0.5}} {
    pin $net metal3 [expr {$x-$w/2.0}] 0 [expr {$x+$w/2.0}] 1.0
    foreach dx [vias_across $w] { via3 [expr {$x+$dx}] 0.5 }
}

# ---------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------

proc gen {name cell params x y} { place_gen $name $cell $params $x $y }

# a MOS with its gate pads joined and led out on the left; cols names
# {net channel} for every source or drain column, left to right
proc fet {name gen w l nf x y gate cols} {
    global ty
    mos $name $gen [list w $w l $l nf $nf] $x $y
    set p  [expr {$l+0.38}]
    set x0 [expr {$x-$nf*$p/2.0}]
    set at [expr {$y+$w/2.0-0.095}]
    set ab [expr {$y-$w/2.0-0.095}]
    set hw [expr {($l-0.04)/2.0}]
    set gl [expr {$x0-0.9}]
    rect metal1 [expr {$gl-0.145}] [expr {$at+0.14}] [expr {$x0+($nf-0.5)*$p+$hw}] [expr {$at+0.30}]
    via1 $gl [expr {$at+0.22}]
    rise $gl [expr {$at+0.22}] [lindex $gate 1] [lindex $gate 0]
    set k 0
    foreach c $cols {
        lassign $c net ch
        set cx [expr {$x0+$k*$p}]
        if {$ty($ch,$net) > $y} { set vy [expr {$at-0.215}] } else { set vy [expr {$ab+0.215}] }
        via1 $cx $vy
        rise $cx $vy $ch $net
        incr k
    }
}

# nMOS pair in common centroid: tap, dummy, a, b, b, a, dummy, tap.
# Each unit is two fingers around its source; gates and drains rise to
# C3, sources and taps fall to C4.
proc ccpair {tag wf x y ga gb da db s} {
    set p 0.83
    set pitch 3.0
    set at [expr {$y+$wf/2.0-0.095}]
    set ab [expr {$y-$wf/2.0-0.095}]
    set k 0
    foreach role {dummy a b b a dummy} {
        set ux [expr {$x+$k*$pitch}]
        mos $tag$k sg13_hv_nmos [list w $wf l 0.45 nf 2] $ux $y
        if {$role eq "dummy"} {
            rect metal1 [expr {$ux-$p-0.13}] [expr {$ab+0.07}] [expr {$ux+$p+0.13}] [expr {$at+0.30}]
            set tx [expr {$k == 0 ? $ux-2.0 : $ux+2.0}]
            ptap [expr {$tx-0.3}] [expr {$ab-0.3}] [expr {$tx+0.3}] [expr {$at+0.3}]
            rect metal1 [expr {min($tx,$ux)}] [expr {$ab+0.07}] [expr {max($tx,$ux)}] [expr {$ab+0.5}]
            via1 $tx [expr {$ab+0.215}]
            rise $tx [expr {$ab+0.215}] C4 vss
        } else {
            rect metal1 [expr {$ux-$p/2-0.205}] [expr {$at+0.14}] [expr {$ux+$p/2+0.205}] [expr {$at+0.30}]
            rect metal1 [expr {$ux-0.145}] [expr {$at+0.14}] [expr {$ux+0.145}] [expr {$at+0.6}]
            via1 $ux [expr {$at+0.45}]
            rise $ux [expr {$at+0.45}] C3 [set g$role]
            foreach side {-1 1} {
                set dx [expr {$ux+$side*$p}]
                via1 $dx [expr {$at-0.215}]
                rise $dx [expr {$at-0.215}] C3 [set d$role]
            }
            via1 $ux [expr {$ab+0.215}]
            rise $ux [expr {$ab+0.215}] C4 $s
        }
        incr k
    }
}

# rppd with its bottom terminal on yb
proc res {name w l x yb} {
    gen $name rppd [list w $w l $l bar 0 guard 0] $x [expr {$yb+$l/2.0+0.24}]
    return [expr {$yb+$l+0.48}]
}

# resistors side by side; nets lists {top bottom} for each, "dummy"
# for an end resistor shorted on itself
proc resrow {tag w l x0 pitch yb nets} {
    set k 0
    foreach n $nets {
        set x [expr {$x0+$k*$pitch}]
        set yt [res $tag$k $w $l $x $yb]
        if {$n eq "dummy"} {
            rect metal2 [expr {$x-$w/2.0+0.07}] [expr {$yb-0.185}] [expr {$x+$w/2.0-0.07}] $yt
        } else {
            lassign $n top bot
            rise $x $yt C2 $top
            rise $x $yb C3 $bot
        }
        incr k
    }
}

# a cap_cmim with its bottom plate led down at the left edge and its
# top plate led out to the right through TopVia1, both to metal4
proc mim {name w cx cy} {
    gen $name cap_cmim [list w $w l $w] $cx $cy
    set e [expr {$cx+$w/2.0}]
    rect metal6 [expr {$cx-1.0}] [expr {$cy-0.82}] [expr {$e+4.25}] [expr {$cy+0.82}]
    rect metal5 [expr {$e+2.85}] [expr {$cy-0.45}] [expr {$e+3.75}] [expr {$cy+0.45}]
    rect via5   [expr {$e+2.99}] [expr {$cy-0.31}] [expr {$e+3.61}] [expr {$cy+0.31}]
    via4 [expr {$e+3.3}] $cy
    via4 [expr {$cx-$w/2.0-0.3}] $cy
    return [list [expr {$cx-$w/2.0-0.3}] [expr {$e+3.3}]]
}

# ---------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------

channel C5  2.0 {vss:1.0 pd pdb c1 t4 t3 t2 nb}
channel C4 20.0 {d5b vbc m5n mdn out s2 s3 s4 vss:1.0}
# Fast tracks are ordered by signal phase: a track lies next to a slow
# net, a shield or a fast net that swings the same way, never next to a
# complement or the opposite side of a stage, whose coupling the gain
# of the stage multiplies.
channel C3 30.8 {inn|out d1a|d4b byp d1b|pd innf|bcm d3a d2a outb vss d2b d3b d4a c1}
channel C2 66.5 {inn|vbc innf|bcm d1a|m4a vdd:1.0 d1b|out d4b outb pd ch d4a d5b}
channel C1 91.3 {inp innf inn pdb bypb islc s1 t1 nb bc1 pd vbc vdd:1.0}

# ---------------------------------------------------------------------
# R5: nMOS tails and switches, output mirror
# ---------------------------------------------------------------------

set y5 14.0
proc alt {a b n} {
    set l {}
    for {set k 0} {$k <= $n} {incr k} { lappend l [expr {$k % 2 ? $b : $a}] }
    return $l
}
foreach {i x0} {2 5.0 3 23.0 4 41.0} {
    set cols {}
    foreach n [alt vss t$i 8] { lappend cols [list $n C5] }
    fet xtail$i sg13_hv_nmos 10 1 8 [expr {$x0+4*1.38}] $y5 {nb C5} $cols
    set xs [expr {$x0+($i == 3 ? 13.0 : 13.5)+0.83}]
    fet xsw$i sg13_hv_nmos 10 0.45 2 $xs $y5 {pdb C5} [list [list s$i C4] [list t$i C5] [list s$i C4]]
}
fet xnb   sg13_hv_nmos 10 1 1 [expr {59.0+0.69}] $y5 {nb C5} {{nb C5} {vss C5}}
fet xbaln sg13_hv_nmos 10 1 2 [expr {62.5+1.38}] $y5 {nb C5} {{pd C5} {pd C5} {pd C5}}
set cols {}
foreach n [alt c1 vss 14] { lappend cols [list $n C5] }
fet xncm  sg13_hv_nmos 10 0.45 14 [expr {67.5+7*0.83}] $y5 {c1 C5} $cols
fet xn5bc  sg13_hv_nmos 2.2 0.45 2 [expr {81.5+0.83}] $y5 {vbc C4} {{d5b C4} {m5n C4} {d5b C4}}
fet xn5b   sg13_hv_nmos 2.2 0.45 2 [expr {85.0+0.83}] $y5 {d5b C4} {{m5n C4} {vss C5} {m5n C4}}
fet xdownc sg13_hv_nmos 2.2 0.45 2 [expr {88.5+0.83}] $y5 {vbc C4} {{out C4} {mdn C4} {out C4}}
fet xdown  sg13_hv_nmos 2.2 0.45 2 [expr {92.0+0.83}] $y5 {d5b C4} {{mdn C4} {vss C5} {mdn C4}}

# substrate ties below the row
set ytap [expr {$y5-5.095-0.9}]
ptap 2.5 [expr {$ytap-0.3}] 95.1 [expr {$ytap+0.3}]
foreach x {2.8 94.8} {
    via1 $x $ytap
    rise $x $ytap C5 vss
}

# ---------------------------------------------------------------------
# R4: nMOS pairs, filter switch, diodes, hold
# ---------------------------------------------------------------------

set y4 28.2
fet xbyn sg13_hv_nmos 2 0.45 2 [expr {5.0+0.83}] $y4 {byp C3} {{inn C3} {innf C3} {inn C3}}
ccpair xn2 2.5 12.5 $y4 d1a d1b d2a d2b s2
ccpair xn3 1.5 35.5 $y4 d2b d2a d3a d3b s3
ccpair xn4 1.5 58.5 $y4 d3a d3b d4a d4b s4
fet xbcn  sg13_hv_nmos 1.1 0.45 1 [expr {82.0+0.415}] $y4 {bcm C3} {{bcm C3} {vss C4}}
fet xcn   sg13_hv_nmos 0.5 0.45 4 [expr {85.0+2*0.83}] $y4 {outb C3} {{vss C4} {outb C3} {vss C4} {outb C3} {vss C4}}
fet xhold sg13_hv_nmos 1 0.45 1 [expr {91.0+0.415}] $y4 {pd C3} {{out C3} {vss C4}}
ptap 93.9 [expr {$y4-1.5}] 94.5 [expr {$y4+1.0}]
via1 94.2 [expr {$y4-1.0}]
rise 94.2 [expr {$y4-1.0}] C4 vss

# ---------------------------------------------------------------------
# R3: resistors
# ---------------------------------------------------------------------
# Each load pair is a b b a with a dummy at each end. xrf and xrbc are
# drawn as equal segments in series.

set yb 42.1
set yt [res xrf0 0.5 19 5.0 $yb]
res xrf1 0.5 19 6.3 $yb
rise 5.0 $yt C2 inn
rise 6.3 $yt C2 innf
rect metal1 4.77 [expr {$yb-0.145}] 6.53 [expr {$yb+0.145}]
rect metal2 4.77 [expr {$yb-0.185}] 6.53 [expr {$yb+0.185}]

resrow xr1 1 23  9.5 2.48 $yb {dummy {d1a c1} {d1b c1} {d1b c1} {d1a c1} dummy}
resrow xr2 1 23 27.0 2.48 $yb {dummy {vdd d2a} {vdd d2b} {vdd d2b} {vdd d2a} dummy}
resrow xr3 0.5 17 47.4 1.48 $yb {dummy {vdd d3a} {vdd d3b} {vdd d3b} {vdd d3a} dummy}
resrow xr4a 1 8 56.5 1.48 $yb {{m4a d4a}}

set k 0
foreach x {58.5 60.3 62.1 63.9} {
    set yt [res xrbc$k 1 12.5 $x $yb]
    incr k
}
rise 58.5 $yt C2 vbc
rise 63.9 $yt C2 bcm
foreach {xa xb yy} [list 58.5 60.3 $yb 60.3 62.1 $yt 62.1 63.9 $yb] {
    rect metal1 [expr {$xa-0.4}] [expr {$yy-0.145}] [expr {$xb+0.4}] [expr {$yy+0.145}]
    rect metal2 [expr {$xa-0.4}] [expr {$yy-0.185}] [expr {$xb+0.4}] [expr {$yy+0.185}]
}
resrow xrout 1 7.5 66.5 1.48 $yb {{out outb}}

# ---------------------------------------------------------------------
# R2: input pair, filter switch, bias capacitor, output mirrors
# ---------------------------------------------------------------------

set px 4.5
set py 84.2
box 0 0 0 0
getcell dhavo_slicer_pair child 0 0 parent $px $py
identify xpair

# pair ports: gates up to C1, outputs down to C2, source from C1
via2 [expr {$px+2.7}] [expr {$py+5.45}]
rise [expr {$px+2.7}] [expr {$py+5.45}] C1 inp
via2 [expr {$px+3.5}] [expr {$py+6.15}]
rise [expr {$px+3.5}] [expr {$py+6.15}] C1 innf
via2 [expr {$px+1.7}] [expr {$py-5.45}]
rise [expr {$px+1.7}] [expr {$py-5.45}] C1 s1
via2 [expr {$px+2.5}] [expr {$py-6.15}]
rise [expr {$px+2.5}] [expr {$py-6.15}] C2 d1a
via2 [expr {$px+17.3}] [expr {$py-6.85}]
rise [expr {$px+17.3}] [expr {$py-6.85}] C2 d1b

set cols {}
for {set k 0} {$k <= 15} {incr k} { lappend cols {pdb C1} }
fet xbal sg13_hv_pmos 5 1 15 [expr {30.5+7.5*1.38}] $py {islc C1} $cols
fet xbyp sg13_hv_pmos 4 0.45 2 [expr {53.5+0.83}] $py {bypb C1} {{inn C1} {innf C1} {inn C1}}
fet xch  sg13_hv_pmos 4 0.45 4 [expr {58.0+1.66}] $py {pd C2} {{vdd C2} {ch C2} {vdd C2} {ch C2} {vdd C2}}
fet xcp  sg13_hv_pmos 2 0.45 4 [expr {64.0+1.66}] $py {outb C2} {{ch C2} {outb C2} {ch C2} {outb C2} {ch C2}}
fet xp4a sg13_hv_pmos 3 0.45 2 [expr {70.0+0.83}] $py {d4a C2} {{vdd C2} {m4a C2} {vdd C2}}
fet xup  sg13_hv_pmos 3 0.45 2 [expr {74.0+0.83}] $py {d4a C2} {{vdd C2} {out C2} {vdd C2}}
fet xp4b sg13_hv_pmos 3 0.45 2 [expr {78.0+0.83}] $py {d4b C2} {{vdd C2} {d4b C2} {vdd C2}}
fet xp5b sg13_hv_pmos 3 0.45 2 [expr {82.0+0.83}] $py {d4b C2} {{vdd C2} {d5b C2} {vdd C2}}

# well and its tie above the row
set ytap2 [expr {$py+2.5-0.095+1.1}]
rect nwell 28.3 [expr {$py-2.5-0.095-0.7}] 86.3 [expr {$ytap2+1.0}]
ntap 29.0 [expr {$ytap2-0.3}] 85.6 [expr {$ytap2+0.3}]
via1 85.3 $ytap2
rise 85.3 $ytap2 C2 vdd

# ---------------------------------------------------------------------
# R1: tail mirror, first-stage switch, cascode-gate switch
# ---------------------------------------------------------------------
# The mirror is one row of 52 fingers of 5u/1u. Each 10u unit is two
# fingers around its drain, sources are shared, and the end fingers
# are dummies. The reference sits in the middle, the nb and cascode
# units symmetric about it.

set y1  103.4
set l1  1.0
set p1  1.38
set x1  6.0
set at1 [expr {$y1+2.5-0.095}]
set ab1 [expr {$y1-2.5-0.095}]
mos xtail1 sg13_hv_pmos [list w 5 l $l1 nf 52] [expr {$x1+26*$p1}] $y1

set units {t1 t1 t1 t1 t1 nb bc1 t1 t1 t1 t1 t1 islc t1 t1 t1 t1 t1 bc1 nb t1 t1 t1 t1 t1}
for {set k 0} {$k <= 52} {incr k} {
    set cx [expr {$x1+$k*$p1}]
    if {$k % 2 == 1 || $k == 0 || $k == 52} {
        set net vdd
    } else {
        set net [lindex $units [expr {$k/2-1}]]
    }
    via1 $cx [expr {$ab1+0.215}]
    rise $cx [expr {$ab1+0.215}] C1 $net
}

# dummy gates to their outer column
set hw [expr {($l1-0.04)/2.0}]
foreach {k f} {0 0 52 51} {
    set cx [expr {$x1+$k*$p1}]
    set fx [expr {$x1+($f+0.5)*$p1}]
    rect metal1 [expr {$cx-0.13}] [expr {$at1-0.3}] [expr {$cx+0.13}] [expr {$at1+0.30}]
    rect metal1 [expr {min($cx,$fx-$hw)-0.13}] [expr {$at1+0.14}] [expr {max($cx,$fx+$hw)+0.13}] [expr {$at1+0.30}]
}

# active gates on one bar, led over the left dummy to the escape
set gl [expr {$x1-0.9}]
rect metal1 [expr {$x1+1.5*$p1-$hw}] [expr {$at1+0.14}] [expr {$x1+50.5*$p1+$hw}] [expr {$at1+0.70}]
rect metal1 [expr {$gl-0.145}] [expr {$at1+0.50}] [expr {$x1+1.5*$p1}] [expr {$at1+0.70}]
via1 $gl [expr {$at1+0.6}]
rise $gl [expr {$at1+0.6}] C1 islc

set cols {}
foreach n [alt t1 s1 8] { lappend cols [list $n C1] }
fet xsw1 sg13_hv_pmos 5 0.45 8 [expr {81.5+4*0.83}] $y1 {pd C1} $cols
fet xbcs sg13_hv_pmos 2 0.45 2 [expr {91.3+0.83}] $y1 {pd C1} {{bc1 C1} {vbc C1} {bc1 C1}}

set ytap1 [expr {$at1+1.4}]
rect nwell 2.4 [expr {$ab1-0.7}] 95.4 [expr {$ytap1+1.0}]
ntap 3.1 [expr {$ytap1-0.3}] 94.7 [expr {$ytap1+0.3}]
foreach x {3.4 94.4} {
    via1 $x $ytap1
    rise $x $ytap1 C1 vdd
}

# ---------------------------------------------------------------------
# Capacitors over the tail row
# ---------------------------------------------------------------------

set yc 14.5
lassign [mim xcf  25.8 15.5 $yc] bcf tcf
lassign [mim xcnb 10   40.0 $yc] bcnb tcnb
lassign [mim xcref 10  57.0 $yc] bcref tcref
lassign [mim xcbc 5    72.0 $yc] bcbc tcbc

# ---------------------------------------------------------------------
# Spines and bottom pins
# ---------------------------------------------------------------------

spine vss   2.5   {C5 C4} 2.0 0.5 $yc
spine vss   $bcnb {C5} 0.3 "" $yc
spine vss   $bcbc {C5} 0.3 "" $yc
spine vdd   $bcref {C2 C1} 2.0 0.5 $yc
spine islc  $tcref {C1} 0.3 0.5 $yc
spine nb    $tcnb {C5 C1} 0.3 "" $yc
spine innf  $tcf  {C3 C2 C1} 0.3 $yc
spine vbc   $tcbc {C4 C2 C1} 0.3 $yc
spine inn   2.0   {C3 C2 C1}
spine d1a   13.0  {C3 C2}
spine d1b   23.5  {C3 C2}
spine d4a   54.6  {C3 C2}
spine d4b   57.6  {C3 C2}
spine vss   44.0  {C4 C3}
spine c1    66.5  {C5 C3}
spine bcm   80.5  {C3 C2}
spine d5b   84.0  {C4 C2}
spine pd    86.0  {C5 C3 C2 C1} 0.3 0.5
spine pdb   87.4  {C5 C1} 0.3 0.5
spine byp   88.8  {C3} 0.3 0.5
spine bypb  90.2  {C1} 0.3 0.5
spine outb  93.6  {C3 C2}
spine out   95.0  {C4 C3 C2}

foreach {net x w} [list vss 2.5 2.0 vdd $bcref 2.0 islc $tcref 0.5 pd 86.0 0.5 \
                       pdb 87.4 0.5 byp 88.8 0.5 bypb 90.2 0.5] {
    bottom_pin $net $x $w
}

# ---------------------------------------------------------------------
# Tracks and side pins
# ---------------------------------------------------------------------

use C3 vss 12.0
use C3 vss 76.0
use C1 inp 0
use C1 inn 0
use C2 out $W
use C2 outb $W
foreach key [array names ty] {
    lassign [split $key ,] ch net
    if {$tx2($key) < $tx1($key)} { puts "UNUSED TRACK $key"; continue }
    set x1t [expr {max(0, $tx1($key)-0.3)}]
    set x2t [expr {min($W, $tx2($key)+0.3)}]
    set h [expr {$tw($key)/2.0}]
    rect metal3 $x1t [expr {$ty($key)-$h}] $x2t [expr {$ty($key)+$h}]
}
foreach net {inp inn} {
    set y [track C1 $net]
    pin $net metal3 0 [expr {$y-0.15}] 0.6 [expr {$y+0.15}]
}
foreach net {out outb} {
    set y [track C2 $net]
    pin $net metal3 [expr {$W-0.6}] [expr {$y-0.15}] $W [expr {$y+0.15}]
}

# ---------------------------------------------------------------------
# Crossing check of the hand-placed wires
# ---------------------------------------------------------------------

proc crossings {segs gap} {
    set n [llength $segs]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $segs $i] xa la ha na wa
        if {$wa eq ""} { set wa 0.3 }
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $segs $j] xb lb hb nb wb
            if {$wb eq ""} { set wb 0.3 }
            if {$na eq $nb} continue
            if {abs($xa-$xb) < ($wa+$wb)/2.0+$gap && $la < $hb+0.4 && $lb < $ha+0.4} {
                puts "CROSSING $na at $xa ($la..$ha) and $nb at $xb ($lb..$hb)"
            }
        }
    }
}
crossings $m2segs 0.21
crossings $m4segs 0.21

select top cell
file mkdir build/layout
gds write build/layout/dhavo_slicer.gds
quit -noprompt
