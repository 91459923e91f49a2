# =====================================================================
# draw.tcl               Drawing primitives shared by the cell scripts
# =====================================================================

units microns
snap internal

# ---------------------------------------------------------------------
# Paint and vias
# ---------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect $upper [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect $cut   [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc via1 {x y} { via via1 metal1 metal2 $x $y }
proc via2 {x y} { via via2 metal2 metal3 $x $y }
proc via3 {x y} { via via3 metal3 metal4 $x $y }
proc via4 {x y} { via via4 metal4 metal5 $x $y }

# vertical and horizontal wires, 0.3 wide, centred on a line
proc vwire {layer x y1 y2} { rect $layer [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }
proc hwire {layer y x1 x2} { rect $layer $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }

# ---------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------

# a generated device with its origin on (x, y)
proc place_gen {name gen params x y} {
    box 0 0 0 0
    eval magic::gencell sg13g2::$gen $name $params
    select cell $name
    set def [instance list celldef $name]
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent $x $y
    identify $name
}

# A MOS of a row whose channel lies above it (side top) or below it,
# with its gate contacts and the edge of its active area on that side
# at y. Returns 1 or -1, the direction of its gate contacts from y.
proc row_mos {name gen w l nf x y side} {
    if {$side eq "top"} {
        set yo [expr {$y-$w/2.0+0.095}]
        set gates {topc 1 botc 0}
        set s 1
    } else {
        set yo [expr {$y+$w/2.0-0.095}]
        set gates {topc 0 botc 1}
        set s -1
    }
    place_gen $name $gen [concat [list w $w l $l nf $nf] guard 0 $gates viasrc 0 viadrn 0 viagate 0] $x $yo
    return $s
}

# a generated MOS with its origin, the centre of its channel, on (x, y)
proc mos {name gen params x y {flip 0}} {
    place_gen $name $gen [concat $params guard 0 botc 0 viasrc 0 viadrn 0 viagate 0] $x $y
    if {$flip} { sideways }
}

# the kit's npn13G2 cell, read from sg13g2_pr.gds beforehand
proc npn {name x y} {
    box 0 0 0 0
    getcell npn13G2 child 0 0 parent $x $y
    identify $name
}

proc ptap {x1 y1 x2 y2} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
}
proc ntap {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1+0.07}] [expr {$y1+0.07}] [expr {$x2-0.07}] [expr {$y2-0.07}]
}

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------
# signoff's lvs takes a port only from a label on metal of the top cell

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}
