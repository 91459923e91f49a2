# =====================================================================
# dhavo_lvlshift.tcl     Level shifter, latch and buffers mirrored
# =====================================================================

source layout/draw.tcl
load dhavo_lvlshift -force

# ---------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------
# From the bottom: the vddl rail, the input inverter, channel L, the
# latch pull-downs and keepers, the vss rail, the buffer nMOS, channel
# B, the pull-ups and buffer pMOS, the vdd rail. The set side lies left
# of the axis and the reset side is its mirror image.

set width  26.4
set vddl_y 2.2
set yl     5.0
set yn2    [expr {$yl+0.9+3*0.6+0.9}]
set vss_y  12.3
set yn     16.1
set yp     [expr {$yn+0.9+2*0.6+0.9}]
set vdd_y  [expr {$yp+6.3}]
set top    [expr {$vdd_y+2.1}]

array set chan_y0  [list L [expr {$yl+0.9}] B [expr {$yn+0.9}]]
array set track_of {
    L,a 0  L,latch_p 1  L,a_n 2  L,latch_n 3
    B,y_2 0  B,latch_p 0  B,yb_2 0  B,y 1  B,y_1 1  B,yb_1 1  B,yb 1  B,latch_n 2
}

proc track {chan net} {
    global chan_y0 track_of
    expr {$chan_y0($chan)+0.6*$track_of($chan,$net)}
}

# a rail is reached on its near half, so that risers from both sides
# may share an x
proc rail {centre y} { expr {$y < $centre ? $centre-0.3 : $centre+0.3} }

# metal2 from (x, y) to a rail, or to the net's track in the channel;
# each track is drawn later over the span of its risers
proc reach {x y chan net} {
    global vss_y vdd_y vddl_y span
    switch $net {
        vss     { set ty [rail $vss_y $y] }
        vdd     { set ty [rail $vdd_y $y] }
        vddl    { set ty [rail $vddl_y $y] }
        default {
            set ty [track $chan $net]
            set key $chan,$net
            if {[info exists span($key)]} {
                lassign $span($key) a b
                set span($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
            } else {
                set span($key) [list $x $x]
            }
        }
    }
    vwire metal2 $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]
    via2 $x $ty
}

# ---------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------
# dev places a generated MOS by its first column xa and by the edge of
# its active area that faces its channel (gates on that side). Columns
# run right of xa with the gate via on the left, or mirrored with dir
# -1. Every column and the gate then reach their net.

proc dev {name gen w l nf xa y side chan gnet cols {dir 1}} {
    set p [expr {$l+0.38}]
    set x [expr {$xa+$dir*$nf*$p/2.0}]
    set s [row_mos $name $gen $w $l $nf $x $y $side]

    # gate bar over the pads, via beyond the first column
    set gy [expr {$y+$s*0.22}]
    set pad [expr {max($l/2.0-0.02, 0.13)}]
    set gx [expr {$xa-$dir*0.75}]
    set ge [expr {$xa+$dir*(($nf-0.5)*$p+$pad)}]
    rect metal1 [expr {min($gx,$ge)-0.145}] [expr {$gy-0.08}] \
        [expr {max($gx,$ge)+0.145}] [expr {$gy+0.08}]
    via1 $gx $gy
    reach $gx $gy $chan $gnet

    # columns: near end to a track, far end to a rail; a narrow device
    # takes both at its middle, clear of the gate bar
    set k 0
    foreach net $cols {
        set cx [expr {$xa+$dir*$k*$p}]
        if {$net in {vss vdd vddl}} {
            set cy [expr {$y-$s*max($w-0.215, 0.215)}]
        } else {
            set cy [expr {$y-$s*0.215}]
        }
        via1 $cx $cy
        if {$w < 0.5} {
            # a short contact row leaves the via's metal1 under the
            # minimum area, so it is lengthened away from the gate
            set e [expr {-$s*0.11}]
            rect metal1 [expr {$cx-0.145}] [expr {$cy-0.145+min(0,$e)}] \
                [expr {$cx+0.145}] [expr {$cy+0.145+max(0,$e)}]
        }
        reach $cx $cy $chan $net
        incr k
    }
}

# the set side at xa, the reset side mirrored about the axis
proc pair {name gen w l nf xa y side chan gset greset cset creset} {
    global width
    dev ${name}s $gen $w $l $nf $xa $y $side $chan $gset $cset
    dev ${name}r $gen $w $l $nf [expr {$width-$xa}] $y $side $chan $greset $creset -1
}

# input inverter on vddl
dev mnin sg13_lv_nmos 0.75 0.13 1 11.8 $yl top L a {a_n vss}
dev mpin sg13_lv_pmos 1.5  0.13 1 13.9 $yl top L a {a_n vddl}

# latch pull-downs and keepers
pair mnl sg13_hv_nmos 2   0.45 5 4.93 $yn2 bottom L a a_n \
    {vss latch_n vss latch_n vss latch_n} {vss latch_p vss latch_p vss latch_p}
pair mkl sg13_hv_nmos 0.3 1.5  1 10.43 $yn2 bottom L latch_p latch_n \
    {latch_n vss} {latch_p vss}

# pull-ups, xmprst wider than xmpset
dev mpls sg13_hv_pmos 0.6 0.45 1 11.67 $yp bottom B latch_p {latch_n vdd}
dev mplr sg13_hv_pmos 0.8 0.45 1 [expr {$width-11.67}] $yp bottom B latch_n {latch_p vdd} -1

# buffers
pair mb1n sg13_hv_nmos 1   0.45 1 9.49 $yn  top    B latch_n latch_p {y_1 vss} {yb_1 vss}
pair mb1p sg13_hv_pmos 1   0.45 1 9.49 $yp  bottom B latch_n latch_p {y_1 vdd} {yb_1 vdd}
pair mb2n sg13_hv_nmos 2   0.45 1 6.48 $yn  top    B y_1 yb_1 {vss y_2} {vss yb_2}
pair mb2p sg13_hv_pmos 2.5 0.45 2 6.48 $yp  bottom B y_1 yb_1 {vdd y_2 vdd} {vdd yb_2 vdd}
pair mb3n sg13_hv_nmos 2.5 0.45 4 1.81 $yn  top    B y_2 yb_2 \
    {vss y vss y vss} {vss yb vss yb vss}
pair mb3p sg13_hv_pmos 4   0.45 4 1.81 $yp  bottom B y_2 yb_2 \
    {vdd y vdd y vdd} {vdd yb vdd yb vdd}

# ---------------------------------------------------------------------
# Latch nodes from channel B down to channel L
# ---------------------------------------------------------------------

foreach {x net} [list 11.67 latch_n [expr {$width-11.67}] latch_p] {
    vwire metal2 $x [track L $net] [track B $net]
    via2 $x [track L $net]
}

# ---------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------

# input a rises from its pin under the vddl rail
set ax 9.0
vwire metal2 $ax 0.3 [track L a]
via2 $ax 0.3
reach $ax 0.3 L a

foreach key [array names span] {
    lassign [split $key ,] chan net
    lassign $span($key) x1 x2
    hwire metal3 [track $chan $net] [expr {$x1-0.145}] [expr {$x2+0.145}]
}

# ---------------------------------------------------------------------
# Wells, taps and rails
# ---------------------------------------------------------------------

rect nwell 0.6 [expr {$yp-1.0}] [expr {$width-0.6}] [expr {$yp+5.9}]
ntap 1.3 [expr {$yp+4.6}] [expr {$width-1.3}] [expr {$yp+5.2}]
foreach x {1.81 5.13 12.5 13.9 21.27 24.59} { via1 $x [expr {$yp+4.9}] }

ptap 0.9 11.2 [expr {$width-0.9}] 11.8
foreach x {4.93 8.25 12.31 14.09 18.15 21.47} { via1 $x 11.5 }

# the vddl well is thin-oxide, so its tap is drawn in thin-oxide layers
rect nwell 13.0 0.9 16.2 5.6
rect nsd 13.3 1.2 15.9 1.8
rect nsc 13.37 1.27 15.83 1.73
vwire metal2 14.41 1.5 [rail $vddl_y $yl]
via1 14.41 1.5

foreach {net y} [list vddl $vddl_y vss $vss_y vdd $vdd_y] {
    pin $net metal3 0 [expr {$y-1.0}] $width [expr {$y+1.0}]
}

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------

pin a metal3 [expr {$ax-0.2}] 0 [expr {$ax+0.2}] 0.6

set yx 2.64
foreach {net x} [list y $yx yb [expr {$width-$yx}]] {
    vwire metal2 $x [track B $net] [expr {$top-0.35}]
    via2 $x [expr {$top-0.35}]
    pin $net metal3 [expr {$x-0.2}] [expr {$top-0.7}] [expr {$x+0.2}] $top
}

select top cell
file mkdir build/layout
gds write build/layout/dhavo_lvlshift.gds
quit -noprompt
