# =====================================================================
# dhavo_slicer_pair.tcl  Slicer input pair in common centroid
# =====================================================================

source layout/draw.tcl
load dhavo_slicer_pair -force

# ---------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------
# Each unit is two fingers around a shared source. The order is
# dummy, a, b, b, a, dummy, so both devices share one centroid and
# every active finger has a neighbour on each side.

set w      8.5
set l      0.45
set p      [expr {$l+0.38}]
set pitch  3.2
set top    [expr {$w/2.0}]
set order  {dummy a b b a dummy}

# lines: gates above the row, drains and source below
array set line [list ga [expr {$top+1.2}] gb [expr {$top+1.9}] \
                     s [expr {-$top-1.2}] da [expr {-$top-1.9}] db [expr {-$top-2.6}]]

set x 2.5
set k 0
foreach role $order {
    mos m$k sg13_hv_pmos [list w $w l $l nf 2] $x 0
    set xs($k) $x
    if {$role eq "dummy"} {
        # drains, source and gates together on the well
        rect metal1 [expr {$x-$p-0.13}] [expr {-$top+0.07}] [expr {$x+$p+0.13}] [expr {$top+0.3}]
    } else {
        # gates
        rect metal1 [expr {$x-$p/2-0.205}] [expr {$top+0.14}] [expr {$x+$p/2+0.205}] [expr {$top+0.30}]
        rect metal1 [expr {$x-0.145}] [expr {$top+0.14}] [expr {$x+0.145}] [expr {$top+0.6}]
        via1 $x [expr {$top+0.45}]
        vwire metal2 $x [expr {$top+0.45}] [expr {$line(g$role)+0.145}]
        via2 $x $line(g$role)

        # source
        via1 $x [expr {-$top/2}]
        vwire metal2 $x [expr {$line(s)-0.145}] [expr {-$top/2}]
        via2 $x $line(s)

        # drains
        foreach side {-1 1} {
            set dx [expr {$x+$side*$p}]
            via1 $dx [expr {$top/2}]
            vwire metal2 $dx [expr {$line(d$role)-0.145}] [expr {$top/2}]
            via2 $dx $line(d$role)
        }
    }
    set x [expr {$x+$pitch}]
    incr k
}
set last [expr {$k-1}]

# ---------------------------------------------------------------------
# Well and its taps on the source
# ---------------------------------------------------------------------

set xl [expr {$xs(0)-$p-1.6}]
set xr [expr {$xs($last)+$p+1.6}]
rect nwell [expr {$xl-1.0}] [expr {-$top-0.8}] [expr {$xr+1.0}] [expr {$top+0.8}]
foreach {tx dummy} [list $xl 0 $xr $last] {
    ntap [expr {$tx-0.3}] [expr {-$top+0.2}] [expr {$tx+0.3}] [expr {$top-0.2}]
    rect metal1 [expr {min($tx,$xs($dummy))}] [expr {$top-0.5}] [expr {max($tx,$xs($dummy))}] [expr {$top+0.3}]
    via1 $tx [expr {-$top/2}]
    vwire metal2 $tx [expr {$line(s)-0.145}] [expr {-$top/2}]
    via2 $tx $line(s)
}

foreach net {ga gb s da db} {
    hwire metal3 $line($net) [expr {$xl-0.3}] [expr {$xr+0.3}]
}

# ---------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------

foreach net {ga gb s da db} {
    pin $net metal3 [expr {$xl-0.3}] [expr {$line($net)-0.15}] [expr {$xl+0.1}] [expr {$line($net)+0.15}]
}

select top cell
file mkdir build/layout
gds write build/layout/dhavo_slicer_pair.gds
quit -noprompt
