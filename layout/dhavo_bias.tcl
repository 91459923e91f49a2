# =====================================================================
# dhavo_bias.tcl         Bias, rail regulator and sink, drawn in Magic
# =====================================================================

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
source layout/draw.tcl
load dhavo_bias -force

# ---------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------
# Devices sit in rows, each followed by a channel of metal3 tracks,
# one track a net (nets whose spans do not overlap share one). Every
# terminal rises on metal2 to its track, and metal4 spines join a
# net's tracks in different channels and reach its pin. The large MIM
# capacitors lie over the lower rows; the small ones over the right
# part of the top row.
#
# sink, e, er, c, cr and inr are kept out from under every capacitor:
# their devices sit in the left part of the top row and their tracks
# and spines stay left of the small capacitors, so no shield plane is
# needed.

set height  104.5
set quiet   {sink e er c cr inr}
set quiet_x 124.0

set top_pins {vdl vdls vbn vcas inr pdc pdcb pdh pdhb vcl c e cr er sink}
set top_x0   17.0
set top_step 4.2
set right_pins {islc 246.0 byp 250.0 bypb 254.0}
set bottom_pins {pd 20.5 pdb 27.5 sl 34.5 slb 41.5 thr0 48.5 thr1 55.5 thr2 62.5 iref 69.5}

# wide rail spines: net, x, and whether a pin sits below
set rails {vss 5.5 1 vdd 9.5 1 vss 120.0 0 vdd 124.0 0 vss 160.0 0 vdd 164.0 0 vss 236.0 0 vdd 240.0 0}
set rail_w 2.0

set pitch 0.54
set wide  {vss vdd vdl}

# ---------------------------------------------------------------------
# Bookkeeping
# ---------------------------------------------------------------------
# In the plan pass only the x of every terminal is recorded; tracks
# and spines are then assigned, and the draw pass paints at the final y.

set dry 1
set rises {}
array set taps {}

proc rise {ch net x y} {
    global rises taps
    lappend rises [list $ch $net $x $y]
    lappend taps($ch,$net) $x
}

proc draw {args} {
    if {!$::dry} { uplevel 1 $args }
}

# ---------------------------------------------------------------------
# Row items
# ---------------------------------------------------------------------
# cur is the row's cursor, yb the bottom of every active area in the
# row, and top the highest point drawn so far.

proc open_section {kind net} {
    global sec cur yb ch
    if {[info exists sec(kind)] && $sec(kind) eq $kind && $sec(net) eq $net} { return }
    close_section
    set sec(kind) $kind
    set sec(net)  $net
    set sec(x0)   $cur
    set sec(wmax) 0
    set sec(xact) $cur
    # tap post: the strip's contact rises in the gap before the first device
    rise $ch $net [expr {$cur+0.3}] [expr {$yb-1.2}]
    draw via1 [expr {$cur+0.3}] [expr {$yb-1.2}]
    set cur [expr {$cur+0.9}]
}

proc close_section {} {
    global sec cur yb
    if {![info exists sec(kind)] || $sec(kind) eq "none"} { return }
    set x1 $sec(x0)
    set x2 [expr {max($cur-0.35, $sec(x0)+0.6)}]
    if {$sec(kind) eq "p"} {
        draw ntap $x1 [expr {$yb-1.5}] $x2 [expr {$yb-0.9}]
        draw rect nwell [expr {$x1-0.65}] [expr {$yb-2.15}] [expr {max($x2,$sec(xact))+0.65}] \
            [expr {$yb+$sec(wmax)+0.65}]
    } else {
        draw ptap $x1 [expr {$yb-1.5}] $x2 [expr {$yb-0.9}]
    }
    set sec(kind) none
    set cur [expr {$cur+3.0}]
}

proc note_top {y} {
    global top
    if {$y > $top} { set top $y }
}

# a generated MOS; its gate bar runs out to the left, drains join on
# metal2 below the centre line and sources above it
proc fet {kind name w l nf gnet dnet snet} {
    global cur yb ch sec
    set gen [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set p  [expr {$l+0.38}]
    set x0 [expr {$cur+1.0}]
    set x  [expr {$x0+$nf*$p/2.0}]
    set y  [expr {$yb+$w/2.0+0.095}]
    draw mos $name $gen [list w $w l $l nf $nf] $x $y

    set gy [expr {$y+$w/2.0+0.125}]
    set gl [expr {$x0-1.0}]
    set gr [expr {$x0+($nf-1)*$p+$p/2.0+$l/2.0-0.02}]
    draw rect metal1 $gl [expr {$gy-0.08}] $gr [expr {$gy+0.08}]
    draw via1 [expr {$gl+0.15}] $gy
    rise $ch $gnet [expr {$gl+0.15}] $gy
    note_top [expr {$gy+0.15}]

    if {$nf == 1} {
        set cy [expr {min($y-0.095, $y+$w/2.0-0.28)}]
        foreach cx [list $x0 [expr {$x0+$p}]] {
            draw via1 $cx $cy
            draw rect metal1 [expr {$cx-0.145}] [expr {$cy-0.2}] [expr {$cx+0.145}] [expr {$cy+0.145}]
        }
        rise $ch $dnet $x0 $cy
        rise $ch $snet [expr {$x0+$p}] $cy
        set right [expr {$x0+$p+0.15}]
    } else {
        set dy [expr {$w/4.0}]
        set xr [expr {$x0+$nf*$p+0.7}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x0+$k*$p}]
            if {$k % 2 == 0} { draw via1 $cx [expr {$y-0.095-$dy}] } \
            else             { draw via1 $cx [expr {$y-0.095+$dy}] }
        }
        draw hwire metal2 [expr {$y-0.095-$dy}] [expr {$x0-0.145}] [expr {$xr+0.15}]
        draw hwire metal2 [expr {$y-0.095+$dy}] [expr {$x0+$p-0.145}] [expr {$x0+($nf-1)*$p+0.145}]
        rise $ch $dnet $xr [expr {$y-0.095-$dy}]
        rise $ch $snet [expr {$x0+$p}] [expr {$y-0.095+$dy}]
        set right [expr {$xr+0.15}]
    }
    if {$w > $sec(wmax)} { set sec(wmax) $w }
    set sec(xact) [expr {$x0+$nf*$p+0.15}]
    set cur [expr {$right+0.4}]
}

proc dev {kind name w l nf g d s {well vdd}} {
    if {$kind eq "p"} { open_section p $well } else { open_section n vss }
    fet $kind $name $w $l $nf $g $d $s
}

# a matched row of unit devices; a role of - is a dummy on the rail
proc matched {kind tag w l roles} {
    set rail [expr {$kind eq "p" ? "vdd" : "vss"}]
    open_section $kind $rail
    set k 0
    foreach role $roles {
        if {$role eq "-"} {
            fet $kind ${tag}_d$k $w $l 1 $rail $rail $rail
        } else {
            lassign $role name g d s
            fet $kind ${name}_$k $w $l 1 $g $d $s
        }
        incr k
    }
}

# a straight poly resistor lying along the row
proc res {type name w l a b} {
    global cur yb ch
    close_section
    set x1 [expr {$cur+0.2}]
    set len [expr {$l+0.86}]
    if {!$::dry} {
        box 0 0 0 0
        magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
        select cell $name
        clockwise 90
        move to $x1 $yb
    }
    rise $ch $a [expr {$x1+0.19}] [expr {$yb+0.25}]
    rise $ch $b [expr {$x1+$len-0.19}] [expr {$yb+0.25}]
    note_top [expr {$yb+0.7}]
    set cur [expr {$x1+$len+1.2}]
}

# an nMOS in a deep n-well of its own, body tied on the left
proc iso {name w l g d s body} {
    global cur yb ch
    close_section
    set bx1 [expr {$cur+1.0}]
    set tx  [expr {$bx1+1.7}]
    set x0  [expr {$tx+1.78}]
    set p   [expr {$l+0.38}]
    set bx2 [expr {$x0+$p+0.15+1.4}]
    set by1 [expr {$yb-1.4}]
    set by2 [expr {$yb+max($w,1.0)+1.4}]
    set th  [expr {max($w,1.0)}]
    draw ptap [expr {$tx-0.3}] $yb [expr {$tx+0.3}] [expr {$yb+$th}]
    draw via1 $tx [expr {$yb+$th/2.0}]
    rise $ch $body $tx [expr {$yb+$th/2.0}]
    set cur [expr {$x0-1.0}]
    set ::sec(kind) none
    set ::sec(wmax) 0
    fet n $name $w $l 1 $g $d $s
    if {!$::dry} {
        box $bx1 $by1 $bx2 $by2
        sg13g2::hvdeep_nwell_draw
    }
    draw via1 [expr {$bx1+0.4}] [expr {$by2+0.03}]
    rise $ch vdd [expr {$bx1+0.4}] [expr {$by2+0.03}]
    note_top [expr {$by2+0.9}]
    set cur [expr {$bx2+2.6}]
}

# the kit's npn13G2: collector and emitter rise from above, the base
# from a metal1 tongue on its left
proc bjt {name c b e} {
    global cur yb ch
    open_section n vss
    set x [expr {$cur+3.3}]
    set y [expr {$yb+3.5}]
    draw npn $name $x $y
    draw rect metal1 [expr {$x-2.0}] [expr {$y-1.25}] [expr {$x-0.85}] [expr {$y-1.01}]
    draw via1 [expr {$x-1.85}] [expr {$y-1.13}]
    rise $ch $b [expr {$x-1.85}] [expr {$y-1.13}]
    draw via1 [expr {$x-0.6}] [expr {$y+1.13}]
    rise $ch $c [expr {$x-0.6}] [expr {$y+1.13}]
    rise $ch $e [expr {$x+0.6}] [expr {$y+0.5}]
    note_top [expr {$y+3.5}]
    set cur [expr {$x+3.9}]
}

proc row {name channel ybase x0 items} {
    global cur yb ch top sec rowtop
    set ch $channel
    set yb $ybase
    set cur $x0
    set top $ybase
    array unset sec
    foreach item $items { eval $item }
    close_section
    set rowtop($name) $top
    set ::rowend($name) $cur
}

# ---------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------
# From the bottom: resistors, the rail feed and regulator, references
# and the threshold sink, logic, and the top row with the quiet nets.

proc row_res {yb} {
    row res c0 $yb 1.0 {
        {res rhigh xrp  0.5 75  prei prer}
        {res rhigh xrx  0.5 15  chgi chgr}
        {res rhigh xrd  0.5 15  pdi  pdr}
        {res rhigh xre  0.5 15  pdli pdlr}
        {res rhigh xrcl 0.5 9   vcl  clg}
        {res rhigh xrvp1 0.5 9  vfr  clg}
        {res rhigh xrvp2 0.5 9  vfr  clg}
        {res rhigh xrvp3 0.5 9  vfr  clg}
        {res rhigh xrvp4 0.5 9  vfr  clg}
        {res rhigh xrvp5 0.5 9  vfr  clg}
        {res rppd  xrz  0.5 9.6 og   ogz}
    }
}

# feed units: the replica's in the middle of the core's eight
set feed {-}
foreach k {1 2 3 4} { lappend feed [list mfc$k vbp vdl vfc] }
lappend feed {mfr vbp vdl vdd}
foreach k {5 6 7 8} { lappend feed [list mfc$k vbp vdl vfc] }
lappend feed -

proc row_feed {yb} {
    global feed
    row feed c1 $yb 1.0 [list \
        [list matched p fd 10 1 $feed] \
        {dev p xmfsw 5 0.45 8 ffb vfc vdd} \
        {dev p xmps  5 0.45 2 og vdl vdd} \
        {matched p ml 2 1 {- {mo3 om om vdd} {mo4 om og vdd} {mo4 om og vdd} {mo3 om om vdd} -}} \
        {dev p xmcp  4 1 1 om cmp vdd} \
        {dev p xmgp1 3 0.45 4 ogd ogd vdd} \
        {dev p xmgp5 7 0.45 4 ogd ogd ogw} \
        {dev p xmgp6 7 0.45 4 pdb ogw vdd} \
        {dev p xmgp2 4 0.45 4 chgxb og ogd} \
        {dev p xmpr  5 1 1 vbp vs vdd} \
        {dev p xmprs 2.5 0.45 1 vss vsw vs} \
        {dev p xmpp1 2.5 1 1 vbp vbp vdd} \
        {dev p xmpp0 4 2 1 vbpb vbpb vdd} \
        {dev p xmclp 4 2 1 vbpb n1 vdd} \
        {dev p xmclx 1.6 2 1 vbpb vcl vdd} \
        {dev p xzog 1 0.45 1 slb og vdd} \
        {dev p xzom 1 0.45 1 slb om vdd} \
        {dev p xmpri 2.5 0.45 1 tr tr vsw vsw} \
        {dev p xmcl 5 0.45 8 clg clg n1 n1} \
        {matched n mp 4 1 {- {mo1 vdls om otail} {mo2 vs og otail} {mo2 vs og otail} {mo1 vdls om otail} -}} \
        {dev n xmot  0.8 2 1 vbn otail vss} \
        {dev n xmot2 1 0.45 1 pre otail otb} \
        {dev n xmot3 2.4 2 1 vbn otb vss} \
        {dev n xmbl  4 2 1 vbn vdl vss} \
        {dev n xmgp3 4 0.45 2 pre ogd ogs} \
        {dev n xmgp4 5 2 4 vbn ogs vss} \
        {dev n xmnrs 1.25 0.45 1 vdd vswn vss} \
        {dev n xmnri 1.25 0.45 1 tr tr vswn} \
        {dev n xzvdl 2 0.45 1 sl vdl vss} \
        {dev n xzvs  0.5 0.45 1 sl vs vss} \
        {dev n xmcs  0.3 2.5 1 vbn cmpn vss} \
        {dev n xmcse 0.5 0.45 1 chg cmp cmpn} \
        {dev n xmcsl 0.5 0.45 1 sl cmp vss} \
        {iso xmgd 0.9 0.45 vcas vcas n1 n1} \
        {iso xmgc 2 0.45 vcas vdd cg cg} \
    ]
}

# threshold sink: bits of 1, 2 and 4 units around the reference's two
set sink_units {- s2 s1 n0 s2 s0 s2 n0 s1 s2 -}
proc sink_roles {cascode} {
    global sink_units
    set roles {}
    foreach u $sink_units {
        if {$u eq "-"} { lappend roles -; continue }
        set bit [string index $u 1]
        if {$cascode} {
            if {$u eq "n0"} { lappend roles {mn0c vbc vbc vbn} } \
            else            { lappend roles [list ms${bit}c vbc t$bit s$bit] }
        } else {
            if {$u eq "n0"} { lappend roles {mn0 vbn vbn vss} } \
            else            { lappend roles [list ms$bit vbn s$bit vss] }
        }
    }
    return $roles
}

proc row_ref {yb} {
    row ref c2 $yb 1.0 [list \
        [list matched n ss 2 2 [sink_roles 0]] \
        [list matched n sc 2 0.45 [sink_roles 1]] \
        {dev n xms0e 1 0.45 1 pdhb u0 t0} \
        {dev n xms1e 2 0.45 1 pdhb u1 t1} \
        {dev n xms2e 4 0.45 1 pdhb u2 t2} \
        {dev n xmnp0 1 2 1 vbn vbpb vss} \
        {dev n xmnp1 0.8 2 1 vbn vbp vss} \
        {dev n xmsl  2 2 1 vbn islcc vss} \
        {dev n xmslc 2 0.45 1 vbc islc islcc} \
        {dev n xmgs  2 2 1 vbn eg vss} \
        {dev n xmgz  1 0.45 1 pdh eg egz} \
        {dev n xmgzs 1 2 1 vbn egz vss} \
        {dev n xmgy  2 0.45 1 chgx eg egs} \
        {dev n xmgys 2 2 1 vbn egs vss} \
        {dev n xmcls 1.4 2 1 vbn clg vss} \
        {dev n xmvd  4 0.45 1 vfg vfg vfr} \
        {dev n xmvk  2 0.45 1 pre clg clgs} \
        {dev n xmvks 2 2 1 vbn clgs vss} \
        {dev n xmvf  4 0.45 1 vfg vdd vcl} \
        {dev n xmvb  2 0.45 1 pre vcl vcls} \
        {dev n xmvbs 1.6 2 1 vbn vcls vss} \
        {dev n xmkcs 1 2 1 vbn kcs vss} \
        {dev n xmkrs 5 2 1 vbn krs vss} \
        {dev n xzbc  0.5 0.45 1 sl vbc vss} \
        {dev n xzbn  0.5 0.45 1 sl vbn vss} \
        {dev n xzcas 0.5 0.45 1 sl vcas vss} \
        {dev n xzvcl 1 0.45 1 sl vcl vss} \
        {dev n xzcg  0.5 0.45 1 sl cg eg} \
        {dev n xzn1  0.5 0.45 1 sl n1 eg} \
        {dev p xmis  4 0.45 1 sl vbc iref} \
        {dev p xmgp  4 2 1 vbpb vcas vdd} \
        {dev p xmgw  4 2 1 vbpb vcas vgw} \
        {dev p xmgws 1 0.45 1 pdhb vgw vdd} \
        {dev p xmgx  4 2 2 vbpb vgx vdd} \
        {dev p xmgxs 2 0.45 1 chgb vcas vgx} \
        {dev p xmvx  4 2 2 vbpb vfg vxs} \
        {dev p xmvxs 4 0.45 4 preb vxs vdd} \
        {dev p xmte  4 2 1 vbpb vte vdd} \
        {dev p xzbp  1 0.45 1 slb vbp vdd} \
        {dev p xzbpb 1 0.45 1 slb vbpb vdd} \
        {dev p xzsl  1 0.45 1 slb islc vdd} \
    ]
}

proc row_logic {yb} {
    row logic c3 $yb 1.0 {
        {dev p xml1p 1 0.45 1 sl slq vdd}
        {dev p xml2p 1 0.45 1 slr lateb vdd}
        {dev p xml3p 1 0.45 1 lateb late vdd}
        {dev n xml1n 0.5 0.45 1 sl slq vss}
        {dev n xml2n 0.5 0.45 1 slr lateb vss}
        {dev n xml3n 0.5 0.45 1 lateb late vss}
        {dev n xmk1n 0.5 0.45 1 cmp chg vss}
        {dev n xmk5n 0.5 0.45 1 late chg vss}
        {dev n xmk2n 0.5 0.45 1 chgb chg vss}
        {dev n xmk3n 0.5 0.45 1 sl chgb vss}
        {dev n xmk4n 0.5 0.45 1 chg chgb vss}
        {dev p xmk1p 1.5 0.45 1 cmp nk1 vdd}
        {dev p xmk5p 1.5 0.45 1 late nk5 nk1}
        {dev p xmk2p 1.5 0.45 1 chgb chg nk5}
        {dev p xmk3p 1 0.45 1 sl nk3 vdd}
        {dev p xmk4p 1 0.45 1 chg chgb nk3}
        {dev p xmf1p 4 0.45 1 pdcb nf1 vdd}
        {dev p xmf2p 4 0.45 1 chg ffb nf1}
        {dev n xmf1n 1 0.45 1 pdcb ffb vss}
        {dev n xmf2n 1 0.45 1 chg ffb vss}
        {dev n xmx1n 0.5 0.45 1 chg chgi vss}
        {dev n xmx2n 0.5 0.45 1 chgr chgx vss}
        {dev n xmx3n 1 0.45 1 chgx chgxb vss}
        {dev p xmx1p 1 0.45 1 chg chgi vdd}
        {dev p xmx2p 1 0.45 1 chgr chgx vdd}
        {dev p xmx3p 2 0.45 1 chgx chgxb vdd}
        {dev p xmp1p 1 0.45 1 chg prei vdd}
        {dev p xmp2p 1 0.45 1 prer pre vdd}
        {dev p xmp3p 1 0.45 1 pre preb vdd}
        {dev n xmp1n 0.5 0.45 1 chg prei vss}
        {dev n xmp2n 0.5 0.45 1 prer pre vss}
        {dev n xmp3n 0.5 0.45 1 pre preb vss}
        {dev n xmd1n 0.5 0.45 1 pd pdi vss}
        {dev n xmd2n 0.5 0.45 1 pdr pdl vss}
        {dev p xmd1p 1 0.45 1 pd pdi vdd}
        {dev p xmd2p 1 0.45 1 pdr pdl vdd}
        {dev p xe1p  1 0.45 1 pdl pdli vdd}
        {dev p xe2p  1 0.45 1 pdlr bypb vdd}
        {dev p xe3p  1 0.45 1 bypb byp vdd}
        {dev n xe1n  0.5 0.45 1 pdl pdli vss}
        {dev n xe2n  0.5 0.45 1 pdlr bypb vss}
        {dev n xe3n  0.5 0.45 1 bypb byp vss}
        {dev n xmc1n 2 0.45 1 pd pdcb nc1}
        {dev n xmc2n 2 0.45 1 pdl nc1 vss}
        {dev n xmc4n 1 0.45 1 sl pdcb vss}
        {dev n xmc3n 2 0.45 1 pdcb pdc vss}
        {dev p xmc1p 4 0.45 1 pd nc2 vdd}
        {dev p xmc2p 4 0.45 1 pdl nc2 vdd}
        {dev p xmc4p 4 0.45 1 sl pdcb nc2}
        {dev p xmc3p 4 0.45 1 pdcb pdc vdd}
        {dev p xmh1p 3 0.45 2 pd nh1 vdd}
        {dev p xmh2p 3 0.45 2 pdl nh2 nh1}
        {dev p xmh4p 3 0.45 2 sl pdhb nh2}
        {dev p xmh3p 2 0.45 1 pdhb pdh vdd}
        {dev n xmh1n 1 0.45 1 pd pdhb vss}
        {dev n xmh2n 1 0.45 1 pdl pdhb vss}
        {dev n xmh4n 1 0.45 1 sl pdhb vss}
        {dev n xmh3n 1 0.45 1 pdhb pdh vss}
    }
}

proc row_top {yb} {
    row top c4 $yb 1.0 {
        {bjt xqga n1 n1 eg}
        {bjt xqgb cg inr eg}
        {dev n xzri  4 0.45 2 chg er inr}
        {dev n xzge  4 0.45 2 chgx eg er}
        {dev n xzer  1 0.45 1 sl er vss}
        {dev n xzcr  1 0.45 1 sl cr er}
        {dev n xmkr  2 0.45 1 chgx cr krs}
        {dev n xmjn2 4 0.45 1 chgb jn inr}
        {dev n xmjn1 4 0.45 1 chgx sink jn}
        {dev n xze   4 0.45 1 chg e sink}
        {dev n xms0t 1 0.45 1 thr0 sink u0}
        {dev n xms1t 2 0.45 1 thr1 sink u1}
        {dev n xms2t 4 0.45 1 thr2 sink u2}
        {dev n xzc   1 0.45 1 sl c e}
        {dev n xmkc  1 0.45 1 chgx c kcs}
        {dev p xmtes 1 0.45 1 chgb e vte}
        {dev p xzep  4 0.45 2 chgb e sink}
        {dev p xmjp1 4 0.45 2 chgxb sink jp}
        {dev p xmjp2 4 0.45 2 chg jp inr}
        {dev p xzrip 4 0.45 2 chgb er inr}
        {res rhigh xrl 0.5 150 slq slr}
    }
}

# ---------------------------------------------------------------------
# Plan pass
# ---------------------------------------------------------------------

set chans {c0 c1 c2 c3 c4}
array set level {bottom 0 c0 1 c1 2 c2 3 c3 4 c4 5 top 6}
foreach r {res feed ref logic top} { row_$r 0.0 }
foreach r {res feed ref logic top} {
    puts "plan: row $r ends at x $rowend($r), height $rowtop($r)"
}

# ---------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------
# name, side, lower-left corner of the MIM, top and bottom plate nets.
# The kit's generator limits a side to 30 um in its dialog only; the
# rules allow a single MIM up to 5625 um2 (MIM.g), so wmax and lmax are
# raised to 75 for the 58 to 70 um capacitors.

set ycap  3.3
set yscap 77.3
set caps {
    xcvcl  58   2.0   3.3  vcl  vss
    xcc    63   62.5  3.3  ogz  vdl
    xcvdl1 70   128.0 3.3  vdl  vss
    xcvdl2 70   200.5 3.3  vdl  vss
}
set scaps {
    xcvas 25.8 vcas xcl 26 slr xcp 22 prer xcx 20 chgr xcvs 20 vs xcd 7 pdr xce 7 pdlr
}
set x 127.7
foreach {name side net} $scaps {
    lappend caps $name $side $x $yscap $net vss
    set x [expr {$x+$side+2.5}]
}

# top plate contacts: island x and y below each capacitor
set islands {}
foreach {name side x y tnet bnet} $caps {
    set yi [expr {$y < 10 ? 1.65 : 75.65}]
    lappend islands $name $tnet [expr {$x+1.5}] $yi
}

# ---------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------
# Each spine: net, x, width, lowest and highest level, the channels it
# joins, and its ends (a pin, an island, or a capacitor plate above).

proc chans_of {net} {
    global chans taps
    set out {}
    foreach ch $chans { if {[info exists taps($ch,$net)]} { lappend out $ch } }
    return $out
}
proc lev_range {chs} {
    global level
    set ls {}
    foreach ch $chs { lappend ls $level($ch) }
    return [list [tcl::mathfunc::min {*}$ls] [tcl::mathfunc::max {*}$ls]]
}

set spines {}
proc spine {net x w lo hi chs {ends {}}} {
    global spines
    foreach s $spines {
        lassign $s n2 x2 w2 lo2 hi2
        if {abs($x-$x2) < ($w+$w2)/2.0+0.3 && $lo <= $hi2 && $lo2 <= $hi} {
            return 0
        }
    }
    lappend spines [list $net $x $w $lo $hi $chs $ends]
    return 1
}
proc fixed_spine {args} {
    if {![spine {*}$args]} { error "metal4 spine of [lindex $args 0] at [lindex $args 1] collides" }
}

proc plan_spines {} {
    global rails rail_w top_pins top_x0 top_step right_pins bottom_pins islands level quiet quiet_x taps

    # rails, with the first pair's pins below
    foreach {net x pinned} $rails {
        set chs [chans_of $net]
        lassign [lev_range $chs] lo hi
        if {$pinned} { set lo 0 }
        fixed_spine $net $x $rail_w $lo $hi $chs [expr {$pinned ? "bottom" : ""}]
    }

    # pins
    set k 0
    foreach net $top_pins {
        set x [expr {$top_x0+$k*$top_step}]
        set pinx($net) $x
        incr k
    }
    foreach {net x} $right_pins { set pinx($net) $x }
    foreach net [array names pinx] {
        set chs [chans_of $net]
        lassign [lev_range $chs] lo hi
        fixed_spine $net $pinx($net) 0.3 $lo 6 $chs top
    }
    foreach {net x} $bottom_pins {
        set chs [chans_of $net]
        lassign [lev_range $chs] lo hi
        fixed_spine $net $x 0.3 0 $hi $chs bottom
    }

    # capacitor top plates, to the nearest channel of the net
    foreach {name net x yi} $islands {
        set chs [chans_of $net]
        if {$yi < 10} {
            set ch [lindex $chs 0]
            fixed_spine $net $x 0.3 0.5 $level($ch) [list $ch] island
        } else {
            set best ""
            foreach ch $chs {
                if {$best eq "" || abs($level($ch)-4.5) < abs($level($best)-4.5)} { set best $ch }
            }
            lassign [lsort -real [list $level($best) 4.5]] lo hi
            fixed_spine $net $x 0.3 $lo $hi [list $best] island
        }
    }

    # vdl under the Miller capacitor's bottom plate
    fixed_spine vdl 100.0 1.0 2 3 {c1} plate

    # vss under the small capacitors that no rail crosses
    foreach x {140.0 195.0 219.0 257.5 268.0} {
        fixed_spine vss $x 1.0 4.6 5 {c4} plate
    }

    # every other net in more than one channel
    foreach key [lsort [array names taps]] {
        lassign [split $key ,] ch net
        set nets($net) 1
    }
    foreach net [lsort [array names nets]] {
        set chs [chans_of $net]
        if {[llength $chs] < 2} { continue }
        set joined 0
        foreach s $::spines {
            if {[lindex $s 0] eq $net && [llength [lindex $s 5]] == [llength $chs]} { set joined 1 }
        }
        if {$joined} { continue }
        set xs {}
        foreach ch $chs { lappend xs {*}$taps($ch,$net) }
        set xc [expr {([tcl::mathfunc::min {*}$xs]+[tcl::mathfunc::max {*}$xs])/2.0}]
        if {[lsearch $quiet $net] >= 0} { set xc [expr {min($xc, $quiet_x-2)}] }
        lassign [lev_range $chs] lo hi
        set placed 0
        for {set k 0} {$k < 400 && !$placed} {incr k} {
            foreach sgn {1 -1} {
                set x [expr {round(($xc+$sgn*$k*0.6)*200)/200.0}]
                if {$x < 2 || $x > 270} { continue }
                if {[spine $net $x 0.3 $lo $hi $chs]} { set placed 1; break }
            }
        }
        if {!$placed} { error "no room for the spine of $net" }
    }

    # spines add stubs to the tracks they join
    foreach s $::spines {
        lassign $s net x w lo hi chs
        foreach ch $chs {
            lappend taps($ch,$net) $x
            if {$w > 1.5} { lappend taps($ch,$net) [expr {$x-0.9}] [expr {$x+0.9}] }
        }
    }
}

# ---------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------
# Left-edge packing: a track takes the next net whose span starts
# clear of the last one. vss, vdd and vdl get wide tracks of their own.

proc pack {ch} {
    global taps wide pitch tracks span quiet quiet_x
    set nets {}
    foreach key [array names taps $ch,*] {
        set net [lindex [split $key ,] 1]
        set xs $taps($key)
        set span($ch,$net) [list [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}]]
        if {[lsearch $quiet $net] >= 0 && [lindex $span($ch,$net) 1] > $quiet_x} {
            error "$net reaches x [lindex $span($ch,$net) 1] in $ch, under the capacitors"
        }
        lappend nets [list $net {*}$span($ch,$net)]
    }
    set offset 0.3
    set tracks($ch) {}
    foreach net $wide {
        set i [lsearch -index 0 $nets $net]
        if {$i < 0} { continue }
        set nets [lreplace $nets $i $i]
        lappend tracks($ch) [list $offset 0.6 $net]
        set offset [expr {$offset+0.84}]
    }
    set last {}
    foreach item [lsort -real -index 1 $nets] {
        lassign $item net x1 x2
        set t -1
        for {set k 0} {$k < [llength $last]} {incr k} {
            if {$x1 >= [lindex $last $k]+0.3} { set t $k; break }
        }
        if {$t < 0} {
            set t [llength $last]
            lappend last 0
            set slot($t) $offset
            set offset [expr {$offset+$pitch}]
        }
        lset last $t $x2
        lappend tracks($ch) [list $slot($t) 0.3 $net]
    }
    array unset slot
    return $offset
}

foreach net $quiet {
    if {[chans_of $net] ne "c4"} { error "$net reaches a channel under the capacitors" }
}
plan_spines
foreach ch $chans {
    set chan_h($ch) [pack $ch]
    puts "plan: channel $ch, [llength $tracks($ch)] nets, [format %.1f $chan_h($ch)] um"
}

# ---------------------------------------------------------------------
# Heights
# ---------------------------------------------------------------------
# The top row must clear the large capacitors' plates (73.9 um), since
# it carries the quiet nets.

set ybase(res) 1.5
set chan_y(c0) [expr {$ybase(res)+$rowtop(res)+0.6}]
set prev c0
foreach {r ch} {feed c1 ref c2 logic c3 top c4} {
    set ybase($r) [expr {$chan_y($prev)+$chan_h($prev)+2.2}]
    if {$r eq "top"} {
        if {$ybase(top) > 75.7} { error "rows too tall: the top row starts at $ybase(top)" }
        set ybase(top) 75.7
    }
    set chan_y($ch) [expr {$ybase($r)+$rowtop($r)+0.6}]
    set prev $ch
}
if {$chan_y(c4)+$chan_h(c4) > $height-1.2} { error "top channel reaches the pins" }

# ---------------------------------------------------------------------
# Draw pass
# ---------------------------------------------------------------------

set dry 0
set rises {}
foreach r {res feed ref logic top} { row_$r $ybase($r) }

proc track_y {ch net} {
    global tracks chan_y
    set i [lsearch -index 2 $tracks($ch) $net]
    lassign [lindex $tracks($ch) $i] off w
    return [expr {$chan_y($ch)+$off+$w/2.0}]
}

# tracks
foreach ch $chans {
    foreach t $tracks($ch) {
        lassign $t off w net
        lassign $span($ch,$net) x1 x2
        set y [expr {$chan_y($ch)+$off}]
        rect metal3 $x1 $y $x2 [expr {$y+$w}]
    }
}

# rises
foreach r $rises {
    lassign $r ch net x y
    set ty [track_y $ch $net]
    vwire metal2 $x [expr {$y-0.145}] [expr {$ty+0.145}]
    via2 $x $ty
}

# spines
foreach s $spines {
    lassign $s net x w lo hi chs ends
    set ys {}
    foreach ch $chs {
        set ty [track_y $ch $net]
        lappend ys $ty
        if {$w > 1.5} { set vx [list [expr {$x-0.6}] $x [expr {$x+0.6}]] } else { set vx [list $x] }
        foreach v $vx { via3 $v $ty }
    }
    switch $ends {
        bottom { lappend ys 0.5 }
        top    { lappend ys [expr {$height-0.4}] }
        island { lappend ys [expr {$lo < 1 ? 1.65 : 75.65}] }
        plate  {
            if {$net eq "vdl"} { set yp [expr {$ybase(ref)+2.0}] } else { set yp [expr {$yscap+3.0}] }
            lappend ys $yp
            via4 $x $yp
        }
    }
    rect metal4 [expr {$x-$w/2.0}] [expr {[tcl::mathfunc::min {*}$ys]-0.145}] \
        [expr {$x+$w/2.0}] [expr {[tcl::mathfunc::max {*}$ys]+0.145}]
}

# ---------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------

proc mim {name side x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 75 lmax 75
    select cell $name
    move to [expr {$x-0.6}] [expr {$y-0.6}]
}

# TopMetal1 tab from the top plate down to a Metal5 island
proc topcon {xi yi ytop} {
    rect metal6 [expr {$xi-0.82}] [expr {$yi-0.82}] [expr {$xi+0.82}] [expr {$ytop+1.2}]
    rect metal5 [expr {$xi-0.45}] [expr {$yi-0.45}] [expr {$xi+0.45}] [expr {$yi+0.45}]
    rect via5   [expr {$xi-0.31}] [expr {$yi-0.31}] [expr {$xi+0.31}] [expr {$yi+0.31}]
    via4 $xi $yi
}

foreach {name side x y tnet bnet} $caps {
    mim $name $side $x $y
    topcon [expr {$x+1.5}] [expr {$y-1.65}] [expr {$y+0.2}]
}

# bottom plates on vss: the rails that pass under them
foreach {x ys} {5.5 {10 30 50} 160.0 {25 45 65 80} 236.0 {25 45 65 80}} {
    foreach y $ys {
        foreach v [list [expr {$x-0.6}] $x [expr {$x+0.6}]] { via4 $v $y }
    }
}

# ---------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------

foreach s $spines {
    lassign $s net x w lo hi chs ends
    if {$ends eq "top"} {
        via3 $x [expr {$height-0.4}]
        pin $net metal3 [expr {$x-0.3}] [expr {$height-0.8}] [expr {$x+0.3}] $height
    } elseif {$ends eq "bottom"} {
        if {$w > 1.5} {
            foreach v [list [expr {$x-0.6}] $x [expr {$x+0.6}]] { via3 $v 0.5 }
            pin $net metal3 [expr {$x-1.2}] 0 [expr {$x+1.2}] 1.0
        } else {
            via3 $x 0.5
            pin $net metal3 [expr {$x-0.3}] 0 [expr {$x+0.3}] 0.8
        }
    }
}

select top cell
puts "bias: box [box values]"
file mkdir build/layout
gds write build/layout/dhavo_bias.gds
quit -noprompt
