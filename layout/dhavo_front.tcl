# =====================================================================
# dhavo_front.tcl        Core and replica units, drawn in Magic
# =====================================================================

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
source layout/draw.tcl
load dhavo_front -force

# ---------------------------------------------------------------------
# Unit geometry
# ---------------------------------------------------------------------
# Unit-local x of each device and of each net's strap, and the y of
# each row track. Devices sit on the line yd; the tracks run below it.

set pitch_x 22.6
set pitch_y 15.5
set yd      11.3
set esc     0.55
array set track {in 1.4 c 2.8 e 3.4 vsss 4.0 pdb 4.6 vbn 5.2 vss 5.8 vdls 6.4 fb 7.9}
array set strap {c 1.0 in 2.15 e 4.2 vdls 8.9 fb 10.815 vsss 14.115 pdb 16.3 vbn 19.6 vss 21.9}

# one unit: npn follower, inverter pair, sink switch and sink
# kind is core, replica or dummy
proc unit {tag ux uy kind} {
    global yd esc track strap
    set y [expr {$uy+$yd}]
    set X [expr {$ux}]

    if {$kind ne "dummy"} { npn q$tag [expr {$X+3.6}] $y }
    rect nwell [expr {$X+7.95}] [expr {$y-3.12}] [expr {$X+11.585}] [expr {$y+3.12}]
    ntap [expr {$X+8.6}] [expr {$y-2.5}] [expr {$X+9.2}] [expr {$y+2.5}]
    mos mp$tag sg13_hv_pmos {w 5 l 0.45 nf 1} [expr {$X+10.4}] $y 1
    mos mn$tag sg13_hv_nmos {w 2.5 l 0.45 nf 1} [expr {$X+13.7}] $y
    mos mw$tag sg13_hv_nmos {w 2 l 0.45 nf 1} [expr {$X+16.3}] $y
    mos ms$tag sg13_hv_nmos {w 5 l 2 nf 1} [expr {$X+19.6}] $y
    ptap [expr {$X+21.6}] [expr {$y-2.5}] [expr {$X+22.2}] [expr {$y+2.5}]

    if {$kind eq "dummy"} {
        # every terminal and both taps on the substrate
        rect metal1 [expr {$X+8.45}] [expr {$y-2.5}] [expr {$X+22.2}] [expr {$y+3.2}]
        return
    }

    # local wiring on metal1
    rect metal1 [expr {$X+0.85}] [expr {$y+1.02}] [expr {$X+2.7}] [expr {$y+1.26}]
    rect metal1 [expr {$X+1.75}] [expr {$y-1.25}] [expr {$X+2.75}] [expr {$y-1.01}]
    rect metal1 [expr {$X+8.75}] [expr {$y-2.2}]  [expr {$X+10.115}] [expr {$y-1.9}]
    rect metal1 [expr {$X+10.685}] [expr {$y-0.15}] [expr {$X+13.415}] [expr {$y+0.15}]
    rect metal1 [expr {$X+16.585}] [expr {$y-0.15}] [expr {$X+18.54}] [expr {$y+0.15}]
    rect metal1 [expr {$X+20.66}] [expr {$y-2.2}]  [expr {$X+21.75}] [expr {$y-1.9}]

    # e: emitter, both inverter gates and the sink switch drain
    rect metal1 [expr {$X+4.05}]  [expr {$y+3.3}]  [expr {$X+15.87}] [expr {$y+3.6}]
    rect metal1 [expr {$X+10.195}] [expr {$y+2.64}] [expr {$X+10.605}] [expr {$y+3.6}]
    rect metal1 [expr {$X+13.495}] [expr {$y+1.39}] [expr {$X+13.905}] [expr {$y+3.6}]
    rect metal1 [expr {$X+15.5}]  [expr {$y+0.5}]  [expr {$X+15.87}] [expr {$y+3.6}]
    rect metal1 [expr {$X+15.5}]  [expr {$y+0.5}]  [expr {$X+16.015}] [expr {$y+0.85}]
    vwire metal2 [expr {$X+4.2}] [expr {$y+0.7}] [expr {$y+3.6}]
    via1 [expr {$X+4.2}] [expr {$y+3.45}]

    # gate pads of the switch and the sink
    rect metal1 [expr {$X+16.095}] [expr {$y+1.14}] [expr {$X+16.505}] [expr {$y+1.75}]
    rect metal1 [expr {$X+18.62}]  [expr {$y+2.64}] [expr {$X+20.58}] [expr {$y+3.2}]

    # straps: terminal via, then metal2 down to the track or the escape band
    set term [dict create \
        c    [list $strap(c)    [expr {$y+1.14}] 1] \
        in   [list $strap(in)   [expr {$y-1.13}] 1] \
        e    [list $strap(e)    [expr {$y}]      0] \
        vdls [list $strap(vdls) [expr {$y-1.0}]  1] \
        fb   [list $strap(fb)   [expr {$y-1.2}]  1] \
        vsss [list $strap(vsss) [expr {$y-0.6}]  1] \
        pdb  [list $strap(pdb)  [expr {$y+1.55}] 1] \
        vbn  [list $strap(vbn)  [expr {$y+2.95}] 1] \
        vss  [list $strap(vss)  [expr {$y-1.0}]  1]]
    dict for {net t} $term {
        lassign $t sx ty needvia
        set sx [expr {$X+$sx}]
        if {$needvia} { via1 $sx $ty }
        if {$kind eq "replica" && $net ne "vbn" && $net ne "vss"} {
            set ybot [expr {$uy+$esc}]
            vwire metal2 $sx [expr {$ybot-0.145}] $ty
            via2 $sx $ybot
            via3 $sx $ybot
            rect metal3 [expr {$sx-0.2}] [expr {$ybot-0.2}] [expr {$sx+0.2}] [expr {$ybot+0.2}]
        } else {
            set ybot [expr {$uy+$track($net)}]
            vwire metal2 $sx [expr {$ybot-0.145}] $ty
            via2 $sx $ybot
            # in and fb step aside on metal3 before rising, clear of the
            # replica's metal4 escape lines through the unit below it
            if {$net eq "in" || $net eq "fb"} {
                set jx [expr {$sx+($net eq "in" ? 0.9 : 1.0)}]
                hwire metal3 $ybot $sx [expr {$jx+0.2}]
                via3 $jx $ybot
                via4 $jx $ybot
                rect metal3 [expr {$jx-0.2}] [expr {$ybot-0.2}] [expr {$jx+0.2}] [expr {$ybot+0.2}]
                rect metal4 [expr {$jx-0.2}] [expr {$ybot-0.2}] [expr {$jx+0.2}] [expr {$ybot+0.2}]
            }
        }
    }
}

# ---------------------------------------------------------------------
# Unit array
# ---------------------------------------------------------------------
# Five by five: the replica at the centre, eight core units around it,
# and a ring of dummy units so that no active unit sits on an edge.

set x0 10.0
set y0 0.0
for {set row 0} {$row < 5} {incr row} {
    for {set col 0} {$col < 5} {incr col} {
        set ux [expr {$x0 + $col*$pitch_x}]
        set uy [expr {$y0 + $row*$pitch_y}]
        if {$row == 0 || $row == 4 || $col == 0 || $col == 4} {
            unit d${row}${col} $ux $uy dummy
        } elseif {$row == 2 && $col == 2} {
            unit r $ux $uy replica
        } else {
            unit c${row}${col} $ux $uy core
        }
    }
}

# Spines join the three rows, one a net. in and fb run on thin metal5
# tracks and metal4 spines just left of the first core column, away from
# the rails, because their wiring adds to the photodiode's capacitance.
set spine_x0 2.0
set nets {in c e fb vdls vsss pdb vbn vss}
array set spine_at {c 0.0 e 0.8 vsss 1.6 pdb 2.4 vbn 3.2 vss 4.0 vdls 4.8 fb 23.6 in 29.6}
foreach net $nets { set spine($net) [expr {$spine_x0 + $spine_at($net)}] }

# row tracks, from the spines to the last core column
set xend [expr {$x0 + 3*$pitch_x}]
for {set row 1} {$row <= 3} {incr row} {
    set uy [expr {$y0 + $row*$pitch_y}]
    foreach net $nets {
        set ty [expr {$uy+$track($net)}]
        set tx [expr {$xend+$strap($net)+1.3}]
        if {$net eq "in" || $net eq "fb"} {
            rect metal5 [expr {$spine($net)-0.3}] [expr {$ty-0.1}] $tx [expr {$ty+0.1}]
        } else {
            hwire metal3 $ty [expr {$spine_x0-0.3}] $tx
        }
    }
}

foreach net $nets {
    set sx $spine($net)
    set y1 [expr {$y0+$pitch_y+$track($net)-0.3}]
    set y2 [expr {$y0+3*$pitch_y+$track($net)+0.3}]
    if {$net eq "in" || $net eq "fb"} {
        vwire metal4 $sx $y1 $y2
        for {set row 1} {$row <= 3} {incr row} { via4 $sx [expr {$y0+$row*$pitch_y+$track($net)}] }
    } else {
        vwire metal2 $sx $y1 $y2
        for {set row 1} {$row <= 3} {incr row} { via2 $sx [expr {$y0+$row*$pitch_y+$track($net)}] }
    }
}

# replica escape on metal4, down through the unit below to the bottom edge
set rx [expr {$x0 + 2*$pitch_x}]
set ry [expr {$y0 + 2*$pitch_y}]
foreach net {in c e fb vdls vsss pdb} {
    set ex [expr {$rx+$strap($net)}]
    vwire metal4 $ex [expr {$y0-3.0}] [expr {$ry+$esc+0.145}]
}

# ---------------------------------------------------------------------
# Buses below the array
# ---------------------------------------------------------------------
# One metal3 bus a net. The spines and the replica's escape lines come
# down to them, and every device below rises to them on metal2 (metal4
# for the capacitor).

set busnets {in e vdd vss inr cr er fbr vdlr vssr c vdls vsss pdcb pdc vbn vdl vcas pdh pdhb vcl kd}
set k 0
foreach net $busnets {
    set bus($net) [expr {-3.8 - 0.8*$k}]
    incr k
}
set bus(in) -22.2
set bus_x1 1.4
foreach net $busnets { set bus_end($net) $bus_x1 }
proc tap_bus {net x} {
    global bus_end
    if {$x > $bus_end($net)} { set bus_end($net) $x }
}

foreach {net busnet} {c c e e vdls vdls vsss vsss pdb pdcb vbn vbn vss vss} {
    set sx $spine($net)
    vwire metal2 $sx [expr {$bus($busnet)-0.145}] [expr {$y0+$pitch_y+$track($net)}]
    via2 $sx $bus($busnet)
    tap_bus $busnet $sx
}
vwire metal4 $spine(in) [expr {$bus(in)-0.145}] [expr {$y0+$pitch_y+$track(in)}]
via3 $spine(in) $bus(in)
tap_bus in $spine(in)
vwire metal4 $spine(fb) [expr {$y0+$pitch_y}] [expr {$y0+$pitch_y+$track(fb)}]

foreach {net busnet} {in inr c cr e er fb fbr vdls vdlr vsss vssr pdb vdd} {
    set ex [expr {$rx+$strap($net)}]
    vwire metal4 $ex [expr {$bus($busnet)-0.145}] [expr {$y0-3.0}]
    via3 $ex $bus($busnet)
    tap_bus $busnet $ex
}

# ---------------------------------------------------------------------
# Devices below the buses
# ---------------------------------------------------------------------
# Guardless devices with their gates joined on a metal1 bar above, led
# out to the left. Drains are joined on metal2 below the centre line and
# led out to the right, sources on metal2 above it.

proc rise {x y net} {
    global bus
    vwire metal2 $x $y [expr {$bus($net)+0.145}]
    via2 $x $bus($net)
    tap_bus $net $x
}

proc fet {name gen w l nf x y gnet dnet snet} {
    mos $name $gen [list w $w l $l nf $nf] $x $y
    set p [expr {$l+0.38}]
    set x0 [expr {$x - $nf*$p/2.0}]

    # a narrow device is drawn off centre by the generator
    if {$w < 0.6} {
        set gy [expr {$y+0.275}]
        set cy [expr {$y-0.2}]
    } else {
        set gy [expr {$y+$w/2.0+0.22}]
        set cy $y
    }

    # gate bar over the pads, out to the left
    set gl [expr {$x0-1.0}]
    if {$l > 1.0} {
        set gr [expr {$x0 + ($nf-1)*$p + $p/2.0 + $l/2.0 - 0.02}]
    } else {
        set gr [expr {$x0 + ($nf-1)*$p + $p/2.0 + 0.205}]
    }
    rect metal1 $gl [expr {$gy-0.08}] $gr [expr {$gy+0.08}]
    rect metal1 $gl [expr {$gy-0.145}] [expr {$gl+0.3}] [expr {$gy+0.145}]
    via1 [expr {$gl+0.15}] $gy
    rise [expr {$gl+0.15}] $gy $gnet

    set xr [expr {$x0 + $nf*$p + 0.7}]
    if {$nf == 1} {
        via1 $x0 $cy
        rise $x0 $cy $dnet
        via1 [expr {$x0+$p}] $cy
        rise [expr {$x0+$p}] $cy $snet
        return
    }
    set dy [expr {$w/4.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x0 + $k*$p}]
        if {$k % 2 == 0} { via1 $cx [expr {$y-$dy}] } else { via1 $cx [expr {$y+$dy}] }
    }
    hwire metal2 [expr {$y-$dy}] [expr {$x0-0.145}] [expr {$xr+0.15}]
    hwire metal2 [expr {$y+$dy}] [expr {$x0+$p-0.145}] [expr {$x0+($nf-1)*$p+0.145}]
    rise $xr [expr {$y-$dy}] $dnet
    rise [expr {$x0+$p}] [expr {$y+$dy}] $snet
}

# a tap strip beside a device, risen to its net
proc tapto {kind x y h net} {
    if {$kind eq "n"} { ntap [expr {$x-0.3}] [expr {$y-$h/2.0}] [expr {$x+0.3}] [expr {$y+$h/2.0}] } \
    else              { ptap [expr {$x-0.3}] [expr {$y-$h/2.0}] [expr {$x+0.3}] [expr {$y+$h/2.0}] }
    via1 $x $y
    rise $x $y $net
}

set yrow -36.0

# body tie inside an isolated p-well, joined to the source on metal3
proc bodytie {tx sx sy} {
    global yrow
    ptap [expr {$tx-0.3}] [expr {$yrow-5}] [expr {$tx+0.3}] [expr {$yrow+5}]
    via1 $tx $sy
    via2 $tx $sy
    rect metal2 [expr {$tx-0.2}] [expr {$sy-0.2}] [expr {$tx+0.2}] [expr {$sy+0.2}]
    hwire metal3 $sy $tx $sx
    via2 $sx $sy
}

# The hold and the clamp's switch, which load in, stand at the left end
# under in's bus, which is the lowest, so in's wiring stays short.

# hold
fet mhn sg13_hv_nmos 0.3 3 1 9.3 $yrow pdh in inr
rect nwell 12.6 [expr {$yrow-1.6}] 20.1 [expr {$yrow+1.6}]
tapto n 13.55 $yrow 1.0 vdd
fet mhp sg13_hv_pmos 0.3 3 1 17.3 $yrow pdhb in inr

# standby clamp's switch
rect nwell 21.3 [expr {$yrow-5.8}] 30.1 [expr {$yrow+5.8}]
tapto n 22.25 $yrow 8.0 vdd
fet mks sg13_hv_pmos 10 0.45 6 26.4 $yrow pdhb kd in

# core rail and ground switches in fingers as wide as the replica's
rect nwell 32.0 [expr {$yrow-3.3}] 42.45 [expr {$yrow+3.3}]
tapto n 32.95 $yrow 4.0 vdl
fet msp sg13_hv_pmos 5 0.45 8 38.15 $yrow pdc vdls vdl
fet msn sg13_hv_nmos 2.5 0.45 8 47.65 $yrow pdcb vsss vss
fet mtk sg13_hv_nmos 1 2 1 54.65 $yrow vbn e vss

# replica rail and ground switches
rect nwell 56.85 [expr {$yrow-3.3}] 61.25 [expr {$yrow+3.3}]
tapto n 57.85 $yrow 2.0 vdl
fet mrp sg13_hv_pmos 5 0.45 1 59.85 $yrow vss vdlr vdl
fet mrn sg13_hv_nmos 2.5 0.45 1 64.15 $yrow vdd vssr vss

# core cascodes, eight fingers in one isolated p-well
fet mcc sg13_hv_nmos 10 0.45 8 73.3 $yrow vcas vdd c
bodytie 68.2 [expr {73.3-3.32+0.83}] [expr {$yrow+2.5}]
ptap 77.335 [expr {$yrow-5}] 77.935 [expr {$yrow+5}]
box 66.5 [expr {$yrow-6.5}] 79.3 [expr {$yrow+6.4}]
sg13g2::hvdeep_nwell_draw
via1 72.9 [expr {$yrow+6.43}]
rise 72.9 [expr {$yrow+6.43}] vdd

# replica cascode in a well of its own
fet mcr sg13_hv_nmos 10 0.45 1 92.3 $yrow vcas vdd cr
bodytie 90.2 92.715 $yrow
ptap 93.135 [expr {$yrow-5}] 93.735 [expr {$yrow+5}]
box 88.5 [expr {$yrow-6.5}] 95.1 [expr {$yrow+6.4}]
sg13g2::hvdeep_nwell_draw
via1 93.9 [expr {$yrow+6.43}]
rise 93.9 [expr {$yrow+6.43}] vdd

# standby clamp in a well on kd
rect nwell 99.6 [expr {$yrow-10.8}] 120.0 [expr {$yrow+10.8}]
tapto n 100.55 $yrow 16.0 kd
fet mkc sg13_hv_pmos 20 0.45 20 110.4 $yrow vcl kd vss

# substrate ties, one row above the devices
ptap 1.4 -23.6 120.5 -23.0
via1 65.6 -23.3
rise 65.6 -23.3 vss

# replica input capacitor: top plate on inr through TopMetal1
set cx 125.0
box 0 0 0 0
magic::gencell sg13g2::cap_cmim mcap w 3.5 l 3.5
select cell mcap
set b [box values]
move to [expr {$cx-([lindex $b 2]-[lindex $b 0])/2.0}] [expr {$yrow-([lindex $b 3]-[lindex $b 1])/2.0}]
rect metal6 [expr {$cx-1.55}] [expr {$yrow-0.82}] [expr {$cx+6.0}] [expr {$yrow+0.82}]
rect metal5 [expr {$cx+4.6}] [expr {$yrow-0.45}] [expr {$cx+5.5}] [expr {$yrow+0.45}]
rect via5   [expr {$cx+4.74}] [expr {$yrow-0.31}] [expr {$cx+5.36}] [expr {$yrow+0.31}]
via4 [expr {$cx+5.05}] $yrow
vwire metal4 [expr {$cx+5.05}] $yrow [expr {$bus(inr)+0.145}]
via3 [expr {$cx+5.05}] $bus(inr)
tap_bus inr [expr {$cx+5.05}]
via4 [expr {$cx-1.9}] $yrow
vwire metal4 [expr {$cx-1.9}] $yrow [expr {$bus(vss)+0.145}]
via3 [expr {$cx-1.9}] $bus(vss)
tap_bus vss [expr {$cx-1.9}]

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------
# in leaves on the left, towards the photodiode, and e and er on the
# right, towards the slicer. The bias's nets drop on metal4 to the bottom
# edge at the left end, where no other metal4 runs. The rails' drops are
# wider.

set right  131.0
set bottom -46.8
tap_bus e [expr {$right-2.9}]
tap_bus er [expr {$right-1.5}]

set drops {inr 0.3 c 0.3 cr 0.3 vcas 0.3 vbn 0.3 pdc 0.3 pdcb 0.3 pdh 0.3 pdhb 0.3 vcl 0.3 vdl 1.0 vdd 1.0 vss 1.0}
set dx 2.0
foreach {net width} $drops {
    set x [expr {$dx+$width/2.0}]
    rect metal4 [expr {$x-$width/2.0}] $bottom [expr {$x+$width/2.0}] [expr {$bus($net)+0.145}]
    via3 $x $bus($net)
    tap_bus $net $x
    pin $net metal4 [expr {$x-$width/2.0}] $bottom [expr {$x+$width/2.0}] [expr {$bottom+0.5}]
    set dx [expr {$dx+$width+0.9}]
}

# e, er and in also drop to the bias, in under its spine and e and er
# between the replica's escape lines
foreach {net x} [list in $spine(in) e 61.0 er 62.6] {
    vwire metal4 $x $bottom [expr {$bus($net)+0.145}]
    via3 $x $bus($net)
    tap_bus $net $x
    pin $net metal4 [expr {$x-0.15}] $bottom [expr {$x+0.15}] [expr {$bottom+0.5}]
}

foreach net $busnets {
    hwire metal3 $bus($net) $bus_x1 [expr {$bus_end($net)+0.3}]
}

# e and er rise on the right to the level of the slicer's inputs in the
# macro, er 1.4 um above e as the slicer's inputs are drawn, so the two
# run side by side at equal length
set ye  44.5
set yer [expr {$ye+1.4}]
foreach {net xj y} [list e [expr {$right-2.9}] $ye er [expr {$right-1.5}] $yer] {
    vwire metal4 $xj [expr {$bus($net)-0.145}] [expr {$y+0.145}]
    via3 $xj $bus($net)
    via3 $xj $y
    hwire metal3 $y [expr {$xj-0.145}] $right
}
pin e  metal3 [expr {$right-0.4}] [expr {$ye-0.15}]  $right [expr {$ye+0.15}]
pin er metal3 [expr {$right-0.4}] [expr {$yer-0.15}] $right [expr {$yer+0.15}]
pin in metal3 $bus_x1 [expr {$bus(in)-0.15}] [expr {$bus_x1+0.4}] [expr {$bus(in)+0.15}]
pin fbr metal3 $bus_x1 [expr {$bus(fbr)-0.15}] [expr {$bus_x1+0.4}] [expr {$bus(fbr)+0.15}]
pin fb metal4 [expr {$spine(fb)-0.15}] [expr {$y0+$pitch_y+0.2}] [expr {$spine(fb)+0.15}] [expr {$y0+$pitch_y+0.6}]

select top cell
file mkdir build/layout
gds write build/layout/dhavo_front.gds
quit -noprompt
