# =====================================================================
# dhavo_rx.tcl           Receiver macro: blocks, straps, pins, LEF
# =====================================================================

gds readonly true
gds rescale false
foreach leaf {dhavo_lvlshift dhavo_bias dhavo_front dhavo_slicer dhavo_driver} {
    gds read build/layout/$leaf.gds
}
source layout/draw.tcl

# ---------------------------------------------------------------------
# Block ports, read from the blocks' own labels
# ---------------------------------------------------------------------
# A port may be labelled more than once; each label is kept with the
# edges of the block that it touches.

array set ports {
    dhavo_lvlshift {vddl vdd vss a y yb}
    dhavo_bias     {vdd vss iref pd pdb thr0 thr1 thr2 sink vdl vdls vbn vcas inr pdc pdcb pdh pdhb
                    islc vcl byp bypb sl slb c e cr er}
    dhavo_front    {vdd vss in fb e c inr fbr er cr vdl pdc pdcb pdh pdhb vbn vcas vcl}
    dhavo_slicer   {vdd vss inp inn out outb pd pdb islc byp bypb}
    dhavo_driver   {vdd vss in inb pd pdb dout}
}

proc read_pins {cell} {
    global ports labels bbox
    load $cell
    select top cell
    set bbox($cell) [box values]
    lassign $bbox($cell) bx1 by1 bx2 by2
    foreach port $ports($cell) {
        for {set k 0} {1} {incr k} {
            box -999 -999 -999 -999
            findlabel $port $k
            set b [box values]
            if {[lindex $b 0] == -999} break
            select area label
            set layer [lindex [setlabel layer] 0]
            select clear
            select area
            set joined [expr {"via3" in [lindex [what -list] 0]}]
            select clear
            lassign $b x1 y1 x2 y2
            set side {}
            if {$x1 <= $bx1+0.5} { lappend side left }
            if {$x2 >= $bx2-0.5} { lappend side right }
            if {$y1 <= $by1+0.5} { lappend side bottom }
            if {$y2 >= $by2-0.5} { lappend side top }
            lappend labels($cell,$port) [list $side $layer $x1 $y1 $x2 $y2 $joined]
        }
        if {![info exists labels($cell,$port)]} { error "$cell has no label $port" }
    }
}
foreach cell [array names ports] { read_pins $cell }

load dhavo_rx -force
set origin_of [dict create]

proc place {cell inst x y} {
    global origin_of
    box 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $inst
    dict set origin_of $inst [list $cell $x $y]
}

# a port's label in macro coordinates: sides, layer, box, centre, and
# whether the block already has a via3 on it
proc pinof {inst name {side ""}} {
    global origin_of labels
    lassign [dict get $origin_of $inst] cell ox oy
    foreach l $labels($cell,$name) {
        lassign $l s layer x1 y1 x2 y2 joined
        if {$side ne "" && $side ni $s} continue
        set x1 [expr {$x1+$ox}]; set x2 [expr {$x2+$ox}]
        set y1 [expr {$y1+$oy}]; set y2 [expr {$y2+$oy}]
        return [list $s $layer $x1 $y1 $x2 $y2 [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}] $joined]
    }
    error "$inst has no $name on side '$side'"
}

# ---------------------------------------------------------------------
# Straps
# ---------------------------------------------------------------------
# Verticals run on metal4 and tracks on metal3, and a vertical reaches
# 0.145 um past its ends to cover their vias. Every vertical is kept,
# and two of different nets that come closer than the metal4 spacing
# stop the script.

set verticals {}

proc vertical {net x ya yb {w 0.3}} {
    global verticals
    set y1 [expr {min($ya,$yb)}]
    set y2 [expr {max($ya,$yb)}]
    rect metal4 [expr {$x-$w/2.0}] [expr {$y1-0.145}] [expr {$x+$w/2.0}] [expr {$y2+0.145}]
    lappend verticals [list $net $x $w $y1 $y2]
}

proc vias {x y w} {
    set n [expr {max(1, int(($w-0.09)/0.5))}]
    for {set k 0} {$k < $n} {incr k} {
        via3 [expr {$x + ($k-($n-1)/2.0)*0.5}] $y
    }
}

# a pin joined to a horizontal track at y by a vertical
proc drop {net pin y {w 0.3}} {
    lassign $pin side layer x1 y1 x2 y2 xc yc joined
    vertical $net $xc $yc $y $w
    if {$layer eq "metal3" && !$joined} { vias $xc $yc $w }
    vias $xc $y $w
    return $xc
}

# one track a net, from its first drop to its last
proc track {net y w pins} {
    set xs {}
    foreach pin $pins { lappend xs [drop $net $pin $y [expr {min($w,1.0)}]] }
    set x1 [expr {[tcl::mathfunc::min {*}$xs]-0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs]+0.5}]
    rect metal3 $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}

# a pin on a side edge led out on metal3 to column x
proc lead {pin x} {
    lassign $pin side layer x1 y1 x2 y2 xc yc
    if {$layer ne "metal3"} { error "side pin on $layer" }
    rect metal3 [expr {min($x,$x1)-0.15}] [expr {$yc-0.15}] [expr {max($x,$x2)+0.15}] [expr {$yc+0.15}]
    return [list $side metal3 $x $yc $x $yc $x $yc 0]
}

# ---------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------
# From the bottom edge: the control pins, the five level shifters under
# the bias's control inputs, a channel, the bias, a wider channel, then
# the front at the in pin on the left, the slicer and the driver at
# dout on the right. The front's e and er leave at the height of the
# slicer's inputs, so both bottoms meet the channel.

set gap       4.0
set shift_y   1.0
set shift_x0  1.0
set shift_dx  28.0
set bias_x    1.0
set low_pitch 1.0

foreach {k inst} {0 xlpd 1 xlsl 2 xlt0 3 xlt1 4 xlt2} {
    place dhavo_lvlshift $inst [expr {$shift_x0 + $k*$shift_dx}] $shift_y
}
set low_y0  [expr {$shift_y + [lindex $bbox(dhavo_lvlshift) 3] + 1.0}]
set bias_y  [expr {$low_y0 + 7*$low_pitch + 0.5}]
place dhavo_bias xbias $bias_x $bias_y

set up_y0   [expr {$bias_y + [lindex $bbox(dhavo_bias) 3] + 1.0}]
set signals {in e er c cr inr vcas vbn vcl pdc pdcb pdh pdhb islc byp bypb}
set y $up_y0
foreach net $signals { set up($net) $y; set y [expr {$y+1.0}] }
set up(vdl) [expr {$y+0.25}];  set y [expr {$y+2.0}]
set up(vss) [expr {$y+0.75}];  set y [expr {$y+3.0}]
set up(vdd) [expr {$y+0.75}];  set y [expr {$y+2.5}]
set row_y $y

set front_x 1.0
set front_y [expr {$row_y - [lindex $bbox(dhavo_front) 1]}]
place dhavo_front xfront $front_x $front_y

set e_out     [pinof xfront e right]
set slicer_x  [expr {[lindex $bbox(dhavo_front) 2] + $front_x + $gap}]
set inp_label [lindex $labels(dhavo_slicer,inp) 0]
set slicer_y  [expr {[lindex $e_out 7] - ([lindex $inp_label 3]+[lindex $inp_label 5])/2.0}]
place dhavo_slicer xslc $slicer_x $slicer_y
if {abs($slicer_y - $row_y) > 0.5} { error "slicer bottom $slicer_y, channel top $row_y" }

set out_pin   [pinof xslc out right]
set driver_x  [expr {$slicer_x + [lindex $bbox(dhavo_slicer) 2] + $gap}]
set in_label  [lindex $labels(dhavo_driver,in) 0]
set driver_y  [expr {[lindex $out_pin 7] - ([lindex $in_label 3]+[lindex $in_label 5])/2.0}]
place dhavo_driver xdrv $driver_x $driver_y

set power_x   [expr {$bias_x + [lindex $bbox(dhavo_bias) 2] + 2.0}]
set right     [expr {$power_x + 8.0}]

# ---------------------------------------------------------------------
# Lower channel: level shifters to the bias
# ---------------------------------------------------------------------

set k 0
foreach {net pins} [list \
    pdv  [list [pinof xlpd y top]  [pinof xbias pd bottom]] \
    pdbv [list [pinof xlpd yb top] [pinof xbias pdb bottom]] \
    slv  [list [pinof xlsl y top]  [pinof xbias sl bottom]] \
    slbv [list [pinof xlsl yb top] [pinof xbias slb bottom]] \
    t0   [list [pinof xlt0 y top]  [pinof xbias thr0 bottom]] \
    t1   [list [pinof xlt1 y top]  [pinof xbias thr1 bottom]] \
    t2   [list [pinof xlt2 y top]  [pinof xbias thr2 bottom]]] {
    track $net [expr {$low_y0 + 0.5 + $k*$low_pitch}] 0.3 $pins
    incr k
}

# shifter rails, run on to the power column
set rails [dict create]
foreach net {vddl vss vdd} {
    lassign [lindex $labels(dhavo_lvlshift,$net) 0] s layer x1 y1 x2 y2
    set ry1 [expr {$y1+$shift_y}]
    set ry2 [expr {$y2+$shift_y}]
    rect metal3 $shift_x0 $ry1 $right $ry2
    dict set rails $net [expr {($ry1+$ry2)/2.0}]
}

# the bias's rails come down to the shifters' rails
foreach net {vss vdd} {
    set pin [pinof xbias $net bottom]
    set w [expr {min(2.0, [lindex $pin 4]-[lindex $pin 2])}]
    drop $net $pin [dict get $rails $net] $w
}

# ---------------------------------------------------------------------
# Upper channel: the bias to the front, slicer and driver
# ---------------------------------------------------------------------

set pdh_col  [expr {$driver_x - 1.2}]
set pdhb_col [expr {$driver_x - 2.4}]

track in   $up(in)   0.3 [list [pinof xbias sink top] [pinof xfront in bottom]]
track e    $up(e)    0.3 [list [pinof xbias e top]    [pinof xfront e bottom]]
track er   $up(er)   0.3 [list [pinof xbias er top]   [pinof xfront er bottom]]
foreach net {c cr inr vcas vbn vcl pdc pdcb} {
    track $net $up($net) 0.3 [list [pinof xbias $net top] [pinof xfront $net bottom]]
}
track pdh  $up(pdh)  0.3 [list [pinof xbias pdh top] [pinof xfront pdh bottom] [pinof xslc pd bottom] \
                               [lead [pinof xdrv pd left] $pdh_col]]
track pdhb $up(pdhb) 0.3 [list [pinof xbias pdhb top] [pinof xfront pdhb bottom] [pinof xslc pdb bottom] \
                               [lead [pinof xdrv pdb left] $pdhb_col]]
foreach net {islc byp bypb} {
    track $net $up($net) 0.3 [list [pinof xbias $net top] [pinof xslc $net bottom]]
}
track vdl $up(vdl) 1.0 [list [pinof xbias vdl top] [pinof xbias vdls top] [pinof xfront vdl bottom]]

# rails of the upper blocks, joined to the shifters' rails in the power column
foreach net {vss vdd} {
    set pins [list [pinof xfront $net bottom] [pinof xslc $net bottom]]
    set d [pinof xdrv $net bottom]
    set dx [expr {$net eq "vss" ? [lindex $d 2]+1.5 : [lindex $d 6]}]
    lappend pins [list bottom metal3 $dx [lindex $d 3] $dx [lindex $d 5] $dx [lindex $d 7] [lindex $d 8]]
    track $net $up($net) 2.5 $pins
    rect metal3 $driver_x [expr {$up($net)-1.25}] $right [expr {$up($net)+1.25}]
}
set col_vss [expr {$power_x + 1.5}]
set col_vdd [expr {$power_x + 5.0}]
vertical vss $col_vss 0.145 $up(vss) 2.5
vertical vdd $col_vdd 0.145 $up(vdd) 2.5
foreach {net x} [list vss $col_vss vdd $col_vdd] {
    vias $x $up($net) 2.5
    vias $x [dict get $rails $net] 2.5
}
set col_vddl [expr {$power_x - 2.0}]
vertical vddl $col_vddl 0.145 [dict get $rails vddl] 2.0
vias $col_vddl [dict get $rails vddl] 2.0

# ---------------------------------------------------------------------
# Between the blocks of the top row
# ---------------------------------------------------------------------
# e and er run straight and side by side from the front to the slicer.

foreach {a b} {e inp er inn} {
    set p [pinof xfront $a right]
    set q [pinof xslc $b left]
    if {abs([lindex $p 7]-[lindex $q 7]) > 0.01} { error "$a and $b not level" }
    rect metal3 [lindex $p 4] [expr {[lindex $p 7]-0.15}] [lindex $q 2] [expr {[lindex $p 7]+0.15}]
}

# out straight into the driver; outb steps onto its unused input
set p [pinof xslc out right]
set q [pinof xdrv in left]
rect metal3 [lindex $p 4] [expr {[lindex $p 7]-0.15}] [lindex $q 2] [expr {[lindex $p 7]+0.15}]
set p [pinof xslc outb right]
set q [pinof xdrv inb left]
set xm [expr {([lindex $p 4]+[lindex $q 2])/2.0}]
rect metal3 [lindex $p 4] [expr {[lindex $p 7]-0.15}] [expr {$xm+0.15}] [expr {[lindex $p 7]+0.15}]
rect metal3 [expr {$xm-0.15}] [expr {min([lindex $p 7],[lindex $q 7])-0.15}] [expr {$xm+0.15}] [expr {max([lindex $p 7],[lindex $q 7])+0.15}]
rect metal3 [expr {$xm-0.15}] [expr {[lindex $q 7]-0.15}] [lindex $q 2] [expr {[lindex $q 7]+0.15}]

# ---------------------------------------------------------------------
# The front's loops closed
# ---------------------------------------------------------------------
# fb joins the in spine on metal4, fbr meets inr's drop where the
# drop crosses fbr's bus, and vdl's sense input shares the vdl track.

set fb  [pinof xfront fb]
set inb [pinof xfront in bottom]
rect metal4 [lindex $fb 2] [expr {[lindex $fb 7]-0.15}] [expr {[lindex $inb 6]+0.15}] [expr {[lindex $fb 7]+0.15}]
set fbr [pinof xfront fbr left]
set inr [pinof xfront inr bottom]
via3 [lindex $inr 6] [lindex $fbr 7]

# ---------------------------------------------------------------------
# Macro pins
# ---------------------------------------------------------------------

set p [pinof xfront in left]
rect metal3 0 [expr {[lindex $p 7]-0.15}] [lindex $p 4] [expr {[lindex $p 7]+0.15}]
pin in metal3 0 [expr {[lindex $p 7]-0.15}] 0.4 [expr {[lindex $p 7]+0.15}]

set p [pinof xdrv dout right]
rect metal3 [lindex $p 2] [lindex $p 3] $right [lindex $p 5]
pin dout metal3 [expr {$right-0.4}] [lindex $p 3] $right [lindex $p 5]

foreach {inst name} {xlpd pd xlsl sleep xlt0 thr0 xlt1 thr1 xlt2 thr2} {
    set p [pinof $inst a bottom]
    pin $name metal3 [lindex $p 2] 0 [lindex $p 4] [lindex $p 5]
}

set p [pinof xbias iref bottom]
vertical iref [lindex $p 6] 0.145 [lindex $p 7]
if {![lindex $p 8]} { vias [lindex $p 6] [lindex $p 7] 0.3 }
pin iref metal4 [expr {[lindex $p 6]-0.15}] 0 [expr {[lindex $p 6]+0.15}] 0.4

pin vss  metal4 [expr {$col_vss-1.25}]  0 [expr {$col_vss+1.25}]  0.4
pin vdd  metal4 [expr {$col_vdd-1.25}]  0 [expr {$col_vdd+1.25}]  0.4
pin vddl metal4 [expr {$col_vddl-1.0}]  0 [expr {$col_vddl+1.0}]  0.4

# ---------------------------------------------------------------------
# Strap spacing
# ---------------------------------------------------------------------

foreach a $verticals {
    foreach b $verticals {
        lassign $a na xa wa ya1 ya2
        lassign $b nb xb wb yb1 yb2
        if {$na eq $nb} continue
        if {abs($xa-$xb) < ($wa+$wb)/2.0 + 0.21 && $ya1 < $yb2+0.5 && $yb1 < $ya2+0.5} {
            error "straps of $na and $nb meet at x $xa and $xb"
        }
    }
}

# ---------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------

select top cell
set b [box values]
puts [format "macro %.1f x %.1f um, %.0f um2" [expr {[lindex $b 2]-[lindex $b 0]}] \
      [expr {[lindex $b 3]-[lindex $b 1]}] \
      [expr {([lindex $b 2]-[lindex $b 0])*([lindex $b 3]-[lindex $b 1])}]]
file mkdir build/layout
gds write build/layout/dhavo_rx.gds
lef write build/layout/dhavo_rx.lef -hide
quit -noprompt
