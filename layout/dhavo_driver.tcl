# =====================================================================
# dhavo_driver.tcl       Output driver, four tapered inverters
# =====================================================================

source layout/draw.tcl
load dhavo_driver -force

# ---------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------
# nMOS row below with its gates on top, pMOS row above with its gates
# below, and a channel of metal3 tracks between them. Each stage's
# pMOS and nMOS share a left edge, so their gates and their common
# drains meet on one metal2 line across the channel.

set width  27.0
set vss_y  1.1
set yn     6.8
set t0     [expr {$yn+0.9}]
set yp     [expr {$t0+6*0.6+0.9}]
set vdd_y  [expr {$yp+6.2}]

proc track {k} { global t0; expr {$t0+0.6*$k} }

# ---------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------
# dev places a generated MOS by its first column x0 and by the edge of
# its active area that faces the channel (gates on that side), then
# takes every column and the gate to its net: a channel track, or the
# rail on the far side.

proc dev {name gen w l nf x0 y side gnet cols} {
    set p [expr {$l+0.38}]
    set x [expr {$x0+$nf*$p/2.0}]
    set s [row_mos $name $gen $w $l $nf $x $y $side]

    # gate bar over the pads, via at its left end
    set gy [expr {$y+$s*0.22}]
    set pad [expr {max($l/2.0-0.02, 0.13)}]
    set gx [expr {$x0-0.75}]
    rect metal1 [expr {$gx-0.145}] [expr {$gy-0.08}] \
        [expr {$x0+($nf-0.5)*$p+$pad}] [expr {$gy+0.08}]
    via1 $gx $gy
    reach $gx $gy $gnet

    # columns: near end to a track, far end to a rail
    set k 0
    foreach net $cols {
        set cx [expr {$x0+$k*$p}]
        if {$net eq "vss" || $net eq "vdd"} {
            set cy [expr {$y-$s*($w-0.215)}]
        } else {
            set cy [expr {$y-$s*0.215}]
        }
        via1 $cx $cy
        reach $cx $cy $net
        incr k
    }
}

# metal2 from (x, y) to the net's track or rail
array set net_track {pdb 0 h1 1 m3 1 dout 1 pd 2 b 2 a 3 c 3 in 4 inb 6}
proc reach {x y net} {
    global net_track vss_y vdd_y
    switch $net {
        vss     { set ty $vss_y }
        vdd     { set ty $vdd_y }
        default { set ty [track $net_track($net)] }
    }
    vwire metal2 $x [expr {min($y,$ty)}] [expr {max($y,$ty)}]
    via2 $x $ty
}

# first stage, as one unit of the slicer's rest-level copy, with its keeper
dev mkeep sg13_hv_pmos 0.5 0.45 1  2.00 $yp bottom pdb {a vdd}
dev mh1   sg13_hv_pmos 4   0.45 1  4.43 $yp bottom pd  {h1 vdd}
dev mp1   sg13_hv_pmos 2   0.45 1  6.86 $yp bottom in  {a h1}
dev mn1   sg13_hv_nmos 0.5 0.45 1  6.86 $yn top    in  {a vss}

# second stage
dev mp2   sg13_hv_pmos 4   0.45 1  9.29 $yp bottom a   {b vdd}
dev mn2   sg13_hv_nmos 1   0.45 1  9.29 $yn top    a   {b vss}

# third stage with its standby gate
dev mp3b  sg13_hv_pmos 2   0.45 1 11.72 $yp bottom pdb {c vdd}
dev mn3b  sg13_hv_nmos 2.5 0.45 2 11.72 $yn top    pdb {vss m3 vss}
dev mp3a  sg13_hv_pmos 3.5 0.45 4 15.00 $yp bottom b   {vdd c vdd c vdd}
dev mn3a  sg13_hv_nmos 2.5 0.45 2 15.00 $yn top    b   {m3 c m3}

# output stage
dev mp4   sg13_hv_pmos 4   0.45 4 19.92 $yp bottom c   {vdd dout vdd dout vdd}
dev mn4   sg13_hv_nmos 3   0.45 2 19.92 $yn top    c   {vss dout vss}

# ---------------------------------------------------------------------
# Channel tracks
# ---------------------------------------------------------------------

foreach {net x1 x2} {pdb 0.145 10.97 pd 0.145 3.68 in 0.145 6.11 inb 0.145 0.6 \
                     a 2.0 8.54 h1 4.43 7.69 b 9.29 14.25 m3 12.55 16.66 \
                     c 11.72 19.17} {
    hwire metal3 [track $net_track($net)] [expr {$x1-0.145}] [expr {$x2+0.145}]
}
# dout carries the pad load's edge current
set ty [track $net_track(dout)]
rect metal3 20.4 [expr {$ty-0.5}] $width [expr {$ty+0.5}]

# ---------------------------------------------------------------------
# Wells, taps and rails
# ---------------------------------------------------------------------

rect nwell 0.7 [expr {$yp-1.0}] 24.3 [expr {$yp+5.9}]
ntap 1.4 [expr {$yp+4.6}] 23.6 [expr {$yp+5.2}]
ptap 1.4 2.7 23.6 3.3

# taps join the rail risers that cross them
foreach x {2.83 12.55 23.24} { via1 $x [expr {$yp+4.9}] }
foreach x {7.69 13.38 21.58} { via1 $x 3.0 }

rect metal3 0 [expr {$vdd_y-0.6}] 26.0 [expr {$vdd_y+0.6}]
rect metal3 0 0 23.7 2.2

# vdd comes down to its pin on metal4, over the channel and dout
rect metal4 24.5 0.95 26.0 [expr {$vdd_y+0.15}]
foreach y [list 1.1 $vdd_y] {
    foreach x {24.8 25.25 25.7} { via3 $x $y }
}

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------

foreach net {pdb pd in inb} {
    set ty [track $net_track($net)]
    pin $net metal3 0 [expr {$ty-0.15}] 0.6 [expr {$ty+0.15}]
}
set ty [track $net_track(dout)]
pin dout metal3 [expr {$width-0.6}] [expr {$ty-0.5}] $width [expr {$ty+0.5}]
pin vss metal3 0 0 23.7 2.2
pin vdd metal3 24.2 0 $width 2.2

select top cell
file mkdir build/layout
gds write build/layout/dhavo_driver.gds
quit -noprompt
