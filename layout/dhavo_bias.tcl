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
# Devices sit in rows, each followed by a channel of metal3 tracks.
# Every terminal rises on metal2 to its net's track in the channel
# above its row, and metal4 spines join a net's tracks in different
# channels and reach its pin. The large MIM capacitors lie over the
# lower rows, the small ones over the right part of the top row.
#
# sink, e, er, c, cr and inr are kept out from under every capacitor:
# their devices sit in the left part of the top row and their tracks
# and spines stay left of the small capacitors, so no shield plane is
# needed.

set height  104.5
set quiet   {sink e er c cr inr}
set quiet_x 124.0
set wide    {vss vdd vdl}
set local   {t0 t1 t2 u0 u1 u2 vte jn jp}

# row, base of its active areas, its channel and the channel's bottom
set rows {
    res    1.5    c0   2.8
    feed   8.0    c1  18.97
    ref   32.63   c2  38.6
    logic 55.2    c3  60.17
    top   75.7    c4  83.3
}
foreach {name yb ch cy} $rows {
    set ybase($name) $yb
    set chan($name)  $ch
}

# comment lines inside a table
proc table {text} {
    regsub -all -line {#.*$} $text {} text
    return $text
}

# ---------------------------------------------------------------------
# Row items
# ---------------------------------------------------------------------
# cur is the row's cursor, yb the bottom of every active area in the
# row, and top the highest point drawn so far. rise records a terminal
# that goes up to its track in the row's channel.

set rises {}

proc rise {net x y} {
    global rises taps ch
    lappend rises [list $ch $net $x $y]
    lappend taps($ch,$net) $x
}

proc open_section {kind net} {
    global sec cur yb
    if {[info exists sec(kind)] && $sec(kind) eq $kind && $sec(net) eq $net} { return }
    close_section
    set sec(kind) $kind
    set sec(net)  $net
    set sec(x0)   $cur
    set sec(wmax) 0
    set sec(xact) $cur
    # tap post: the strip's contact rises in the gap before the first device
    rise $net [expr {$cur+0.3}] [expr {$yb-1.2}]
    via1 [expr {$cur+0.3}] [expr {$yb-1.2}]
    set cur [expr {$cur+0.9}]
}

proc close_section {} {
    global sec cur yb
    if {![info exists sec(kind)] || $sec(kind) eq "none"} { return }
    set x1 $sec(x0)
    set x2 [expr {max($cur-0.35, $sec(x0)+0.6)}]
    if {$sec(kind) eq "p"} {
        ntap $x1 [expr {$yb-1.5}] $x2 [expr {$yb-0.9}]
        rect nwell [expr {$x1-0.65}] [expr {$yb-2.15}] [expr {max($x2,$sec(xact))+0.65}] \
            [expr {$yb+$sec(wmax)+0.65}]
    } else {
        ptap $x1 [expr {$yb-1.5}] $x2 [expr {$yb-0.9}]
    }
    set sec(kind) none
    set cur [expr {$cur+3.0}]
}

proc note_top {y} {
    global top
    if {$y > $top} { set top $y }
}

# a generated MOS; its gate bar runs out to the left, drains join on
# metal2 below the centre line and sources above it. A terminal given
# as "" does not rise: a chain joins it on metal1 instead. ends holds
# the outer contacts' x for the chain.
proc fet {kind name w l nf gnet dnet snet} {
    global cur yb sec ends
    set gen [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set p  [expr {$l+0.38}]
    set x0 [expr {$cur+1.0}]
    set x  [expr {$x0+$nf*$p/2.0}]
    set y  [expr {$yb+$w/2.0+0.095}]
    mos $name $gen [list w $w l $l nf $nf] $x $y

    set gy [expr {$y+$w/2.0+0.125}]
    set gl [expr {$x0-1.0}]
    set gr [expr {$x0+($nf-1)*$p+$p/2.0+$l/2.0-0.02}]
    rect metal1 $gl [expr {$gy-0.08}] $gr [expr {$gy+0.08}]
    via1 [expr {$gl+0.15}] $gy
    rise $gnet [expr {$gl+0.15}] $gy
    note_top [expr {$gy+0.15}]

    set ends [list $x0 [expr {$x0+$nf*$p}]]
    if {$nf == 1} {
        set cy [expr {min($y-0.095, $y+$w/2.0-0.28)}]
        foreach cx [list $x0 [expr {$x0+$p}]] net [list $dnet $snet] {
            if {$net eq ""} { continue }
            via1 $cx $cy
            rect metal1 [expr {$cx-0.145}] [expr {$cy-0.2}] [expr {$cx+0.145}] [expr {$cy+0.145}]
            rise $net $cx $cy
        }
        set right [expr {$x0+$p+0.15}]
    } else {
        # the drains always join, even where they do not rise
        set dy [expr {$w/4.0}]
        set xr [expr {$x0+$nf*$p+0.7}]
        set xd [expr {$dnet eq "" ? $x0+2*($nf/2)*$p+0.145 : $xr+0.15}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$x0+$k*$p}]
            if {$k % 2 == 0}      { via1 $cx [expr {$y-0.095-$dy}] } \
            elseif {$snet ne ""} { via1 $cx [expr {$y-0.095+$dy}] }
        }
        hwire metal2 [expr {$y-0.095-$dy}] [expr {$x0-0.145}] $xd
        if {$dnet ne ""} { rise $dnet $xr [expr {$y-0.095-$dy}] }
        if {$snet ne ""} {
            hwire metal2 [expr {$y-0.095+$dy}] [expr {$x0+$p-0.145}] [expr {$x0+($nf-1)*$p+0.145}]
            rise $snet [expr {$x0+$p}] [expr {$y-0.095+$dy}]
        }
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

# devices in series, each one's right contact joined on metal1 to the
# next one's left contact where they share a net; a shared net rises
# once, from the right-hand device, and a local net never rises.
# Devices of two fingers have the drain on both outer contacts.
proc chain {kind devices} {
    global yb ends local
    if {$kind eq "p"} { open_section p vdd } else { open_section n vss }
    set count [llength $devices]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $devices $k] name w l nf g d s
        set left  $d
        set right [expr {$nf % 2 ? $s : $d}]
        set next  [lindex $devices $k+1 5]
        if {$left in $local} { set d "" }
        if {$right in $local || $right eq $next} {
            if {$nf % 2} { set s "" } else { set d "" }
        }
        if {$nf % 2 == 0 && $s in $local} { error "$name has a local net on its middle contact" }
        fet $kind $name $w $l $nf $g $d $s
        if {$k > 0 && $left eq $joined} {
            rect metal1 [expr {$xjoin-0.13}] [expr {$yb+0.07}] [expr {[lindex $ends 0]+0.13}] [expr {$yb+0.37}]
        }
        set joined $right
        set xjoin  [lindex $ends 1]
    }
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
    global cur yb
    close_section
    set x1 [expr {$cur+0.2}]
    set len [expr {$l+0.86}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
    select cell $name
    clockwise 90
    move to $x1 $yb
    rise $a [expr {$x1+0.19}] [expr {$yb+0.25}]
    rise $b [expr {$x1+$len-0.19}] [expr {$yb+0.25}]
    note_top [expr {$yb+0.7}]
    set cur [expr {$x1+$len+1.2}]
}

# an nMOS in a deep n-well of its own, body tied on the left
proc iso {name w l g d s body} {
    global cur yb
    close_section
    set bx1 [expr {$cur+1.0}]
    set tx  [expr {$bx1+1.7}]
    set x0  [expr {$tx+1.78}]
    set p   [expr {$l+0.38}]
    set bx2 [expr {$x0+$p+0.15+1.4}]
    set by1 [expr {$yb-1.4}]
    set by2 [expr {$yb+max($w,1.0)+1.4}]
    set th  [expr {max($w,1.0)}]
    ptap [expr {$tx-0.3}] $yb [expr {$tx+0.3}] [expr {$yb+$th}]
    via1 $tx [expr {$yb+$th/2.0}]
    rise $body $tx [expr {$yb+$th/2.0}]
    set cur [expr {$x0-1.0}]
    set ::sec(kind) none
    set ::sec(wmax) 0
    fet n $name $w $l 1 $g $d $s
    box $bx1 $by1 $bx2 $by2
    sg13g2::hvdeep_nwell_draw
    via1 [expr {$bx1+0.4}] [expr {$by2+0.03}]
    rise vdd [expr {$bx1+0.4}] [expr {$by2+0.03}]
    note_top [expr {$by2+0.9}]
    set cur [expr {$bx2+2.6}]
}

# the kit's npn13G2: collector and emitter rise from above, the base
# from a metal1 tongue on its left
proc bjt {name c b e} {
    global cur yb
    open_section n vss
    set x [expr {$cur+3.3}]
    set y [expr {$yb+3.5}]
    npn $name $x $y
    rect metal1 [expr {$x-2.0}] [expr {$y-1.25}] [expr {$x-0.85}] [expr {$y-1.01}]
    via1 [expr {$x-1.85}] [expr {$y-1.13}]
    rise $b [expr {$x-1.85}] [expr {$y-1.13}]
    via1 [expr {$x-0.6}] [expr {$y+1.13}]
    rise $c [expr {$x-0.6}] [expr {$y+1.13}]
    rise $e [expr {$x+0.6}] [expr {$y+0.5}]
    note_top [expr {$y+3.5}]
    set cur [expr {$x+3.9}]
}

proc row {name items} {
    global cur yb ch top sec rowtop ybase chan
    set ch  $chan($name)
    set yb  $ybase($name)
    set cur 1.0
    set top $yb
    array unset sec
    foreach item $items { eval $item }
    close_section
    set rowtop($name) $top
}

# ---------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------
# From the bottom: resistors, the rail feed and regulator, references
# and the sink's sources, logic, and the top row with the quiet nets.

row res {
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

# feed units: the replica's in the middle of the core's eight
set feed {-}
foreach k {1 2 3 4} { lappend feed [list mfc$k vbp vdl vfc] }
lappend feed {mfr vbp vdl vdd}
foreach k {5 6 7 8} { lappend feed [list mfc$k vbp vdl vfc] }
lappend feed -

row feed [list \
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

# threshold sink sources: bits of 1, 2 and 4 units around the
# reference's two. Their cascodes and switches sit in the top row.
set sink_units {- s2 s1 n0 s2 s0 s2 n0 s1 s2 -}
set roles {}
foreach u $sink_units {
    switch -glob -- $u {
        -  { lappend roles - }
        n0 { lappend roles {mn0 vbn vbn vss} }
        s* { lappend roles [list ms[string index $u 1] vbn $u vss] }
    }
}

proc space {dx} {
    global cur
    set cur [expr {$cur+$dx}]
}

# The space keeps the columns of the devices to the right, on which
# the channel tables below are set.
row ref [list \
    [list matched n ss 2 2 $roles] \
    {dev n xmn0c 4 0.45 1 vbc vbc vbn} \
    {space 30.94} \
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
    {dev p xzbp  1 0.45 1 slb vbp vdd} \
    {dev p xzbpb 1 0.45 1 slb vbpb vdd} \
    {dev p xzsl  1 0.45 1 slb islc vdd} \
]

row logic {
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

# Each sink bit's code switch, enable and cascode form one chain, so
# that t and u never leave it. xmte sits on xmtes for a short vte.
row top {
    {bjt xqga n1 n1 eg}
    {bjt xqgb cg inr eg}
    {dev n xzri  4 0.45 2 chg er inr}
    {dev n xzge  4 0.45 2 chgx eg er}
    {chain n {
        {xzer  1 0.45 1 sl vss er}
        {xzcr  1 0.45 1 sl er cr}
        {xmkr  2 0.45 1 chgx cr krs}
    }}
    {chain n {
        {xmkc  1 0.45 1 chgx kcs c}
        {xzc   1 0.45 1 sl c e}
        {xze   4 0.45 1 chg e sink}
        {xms0t 1 0.45 1 thr0 sink u0}
        {xms0e 1 0.45 1 pdhb u0 t0}
        {xms0c 2 0.45 1 vbc t0 s0}
    }}
    {chain n {
        {xms2c 4 0.45 2 vbc t2 s2}
        {xms2e 4 0.45 1 pdhb t2 u2}
        {xms2t 4 0.45 1 thr2 u2 sink}
        {xms1t 2 0.45 1 thr1 sink u1}
        {xms1e 2 0.45 1 pdhb u1 t1}
        {xms1c 4 0.45 1 vbc t1 s1}
    }}
    {chain n {
        {xmjn1 4 0.45 1 chgx sink jn}
        {xmjn2 4 0.45 1 chgb jn inr}
    }}
    {chain p {
        {xmjp1 4 0.45 2 chgxb jp sink}
        {xmjp2 4 0.45 2 chg jp inr}
    }}
    {chain p {
        {xzep  4 0.45 2 chgb e sink}
        {xmtes 1 0.45 1 chgb e vte}
        {xmte  4 2    1 vbpb vte vdd}
    }}
    {dev p xzrip 4 0.45 2 chgb er inr}
    {res rhigh xrl 0.5 150 slq slr}
}


# ---------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------
# name, side, lower-left corner of the MIM, top and bottom plate nets.
# The kit's generator limits a side to 30 um in its dialog only; the
# rules allow a single MIM up to 5625 um2 (MIM.g), so wmax and lmax are
# raised to 75 for the 58 to 70 um capacitors. Each top plate comes
# down to a Metal5 island 1.5 um right of the corner and 1.65 um below.

set caps {
    xcvcl  58     2.0    3.3  vcl   vss
    xcc    63    62.5    3.3  ogz   vdl
    xcvdl1 70   128.0    3.3  vdl   vss
    xcvdl2 70   200.5    3.3  vdl   vss
    xcvas  25.8 127.7   77.3  vcas  vss
    xcl    26   156.0   77.3  slr   vss
    xcp    22   184.5   77.3  prer  vss
    xcx    20   209.0   77.3  chgr  vss
    xcvs   20   231.5   77.3  vs    vss
    xcd     7   254.0   77.3  pdr   vss
    xce     7   263.5   77.3  pdlr  vss
}

# ---------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------
# Each channel's tracks from the bottom, 0.24 um apart: vss, vdd and
# vdl 0.6 wide, the rest 0.3. A track of one net runs between its
# outermost terminals; nets that share a track are given with their
# spans, and a - leaves a track empty.

# over the resistors
set tracks(c0) {
    {prei 1.0 45.6  ogz 63.7 208.4}
    {vcl 3.2 130.8  clg 139.6 196.6}
    {chgi 70.1 79.0  pdi 95.6 102.5  pdr 105.4 111.7  pdli 112.8 117.8  og 121.4 198.3}
    {prer 76.5 85.3  pdlr 125.5 129.0  vfr 141.3 187.1}
    chgr
}

# over the feed and regulator
set tracks(c1) {
    vss vdd vdl
    {vbp 4.6 99.1  n1 102.5 212.3}
    {vfc 6.9 42.8  om 49.7 150.5  otb 160.5 162.7  ogs 170.7 184.7  vswn 185.6 189.5  cmpn 195.1 201.0}
    vdls
    vbn
    {pdb 27.2 79.1  vs 90.4 233.3}
    vcas
    {ffb 33.9 47.4  vcl 54.5 107.2  chg 107.5 199.4}
    sl
    {slb 41.2 112.6  cg 116.2 221.7}
    og
    cmp
    ogd
    {chgxb 72.1 84.6  vsw 93.3 120.6  clg 124.5 153.5}
    {ogw 74.5 83.9  vbpb 97.8 139.3  otail 142.4 160.3}
    tr
    pre
}

# over the references and sink
set tracks(c2) {
    vss vdd
    {vbn 5.6 142.1  vgw 165.9 168.1  vgx 175.3 178.3  vxs 181.6 190.9}
    {s2 6.5 61.4  iref 69.2 158.7}
    {s1 10.4 58.4  vbpb 79.1 194.8}
    {s0 22.2 56.6  eg 79.2 152.4}
    vcas
    sl
    slb
    {pdh 46.1 97.0  egz 98.0 100.3  chgb 100.9 176.6}
    vbc
    krs
    pdhb
    vbp
    vcl
    {islcc 87.0 92.4  egs 104.3 106.6  clg 109.8 153.5}
    {kcs 90.3 131.8  preb 135.1 186.0}
    islc
    {chgx 61.3 103.4  n1 106.7 151.6}
    vfg
    vfr
    pre
    cg
    clgs
    vcls
}

# over the logic
set tracks(c3) {
    vss vdd
    sl
    {slq 2.6 39.6  pdcb 41.9 150.2  nh1 155.1 158.2  nh2 159.0 162.1}
    slr
    {lateb 4.9 18.2  cmp 19.9 111.6  pdlr 113.2 265.3}
    {late 7.3 38.8  nk3 43.7 47.6  nf1 48.4 52.3  chgx 61.3 77.5  prer 81.6 186.3}
    pd
    {chg 20.7 108.1  pdli 111.6 123.4  nc1 130.6 132.9  nc2 143.2 149.5}
    {chgb 24.6 101.6  bypb 114.0 254.3}
    {nk1 36.5 40.4  prei 44.9 91.8  pdi 98.2 107.6  byp 116.4 250.3}
    pdc
    {nk5 38.9 42.8  pdh 46.1 178.6}
    {ffb 46.7 60.2  chgi 61.9 73.6  pre 82.4 127.0}
    pdhb
    chgr
    {chgxb 66.6 78.3  preb 84.8 135.8}
    pdr
    pdl
}

# over the top row; the quiet nets end left of quiet_x, and sink has
# an empty track on either side
set tracks(c4) {
    vss vdd
    -
    sink
    -
    {thr0 38.2 48.8  thr1 54.0 55.9}
    e
    c
    {s0 44.6 56.6  s1 57.7 61.2}
    {s2 47.0 61.4  chgxb 69.8 72.8  vbpb 83.9 86.4}
    pdhb
    vbc
    thr2
    cr
    er
    inr
    krs
    kcs
    chgb
    chgx
    chg
    eg
    cg
    sl
    slq
    {n1 3.0 107.4  slr 114.9 246.2}
}

# ---------------------------------------------------------------------
# Spines
# ---------------------------------------------------------------------
# net, x, width and the two ends: a channel, an edge with the net's
# pin (top or bottom), or a y where a Via4 meets a capacitor plate or
# its top plate's island. A spine joins its net's track in every
# channel between its ends.

set spines [table {
    # rails
    vss     5.5   2.0  bottom  c4
    vdd     9.5   2.0  bottom  c4
    vss   120.0   2.0  c1      c4
    vdd   124.0   2.0  c1      c4
    vss   160.0   2.0  c1      c4
    vdd   164.0   2.0  c1      c4
    vss   236.0   2.0  c1      c4
    vdd   240.0   2.0  c1      c4

    # pins on the top edge
    vdl    17.0   0.3  c1      top
    vdls   21.2   0.3  c1      top
    vbn    25.4   0.3  c1      top
    vcas   29.6   0.3  c1      top
    inr    33.8   0.3  c4      top
    pdc    38.0   0.3  c3      top
    pdcb   42.2   0.3  c3      top
    pdh    46.4   0.3  c2      top
    pdhb   50.6   0.3  c2      top
    vcl    54.8   0.3  c0      top
    c      59.0   0.3  c4      top
    e      63.2   0.3  c4      top
    cr     67.4   0.3  c4      top
    er     71.6   0.3  c4      top
    sink   75.8   0.3  c4      top
    islc  246.0   0.3  c2      top
    byp   250.0   0.3  c3      top
    bypb  254.0   0.3  c3      top

    # pins on the bottom edge
    pd     20.5   0.3  bottom  c3
    pdb    27.5   0.3  bottom  c1
    sl     34.5   0.3  bottom  c4
    slb    41.5   0.3  bottom  c2
    thr0   48.5   0.3  bottom  c4
    thr1   55.5   0.3  bottom  c4
    thr2   62.5   0.3  bottom  c4
    iref   69.5   0.3  bottom  c2

    # top plate islands of the large capacitors
    vcl     3.5   0.3  1.65    c0
    ogz    64.0   0.3  1.65    c0
    vdl   129.5   0.3  1.65    c1
    vdl   202.0   0.3  1.65    c1

    # top plate islands of the small capacitors
    vcas  129.2   0.3  c2      75.65
    slr   157.5   0.3  c3      75.65
    prer  186.0   0.3  c3      75.65
    chgr  210.5   0.3  c3      75.65
    vs    233.0   0.3  c1      75.65
    pdr   255.5   0.3  c3      75.65
    pdlr  265.0   0.3  c3      75.65

    # bottom plates: Miller capacitor on vdl, small ones on vss
    vdl   100.0   1.0  c1      34.63
    vss   140.0   1.0  80.3    c4
    vss   195.0   1.0  80.3    c4
    vss   219.0   1.0  80.3    c4
    vss   257.5   1.0  80.3    c4
    vss   268.0   1.0  80.3    c4

    # gate lines and bias
    vbp    98.71  0.3  c1      c2
    vbpb  138.94  0.3  c1      c2
    pre   126.67  0.3  c1      c3
    preb  135.41  0.3  c2      c3
    og    121.78  0.3  c0      c1
    clg   153.19  0.3  c0      c2
    vfr   150.83  0.3  c0      c2
    cg    116.6   0.3  c1      c4
    n1    107.04  0.3  c1      c4
    eg     79.54  0.3  c2      c4
    vbpb   86.0   0.3  c2      c4

    # threshold sink
    s0     56.27  0.3  c2      c4
    s1     58.05  0.3  c2      c4
    s2     61.03  0.3  c2      c4
    vbc    65.3   0.3  c2      c4
    kcs    90.62  0.3  c2      c4
    krs    83.06  0.3  c2      c4

    # exit and mode logic
    chg   107.73  0.3  c1      c4
    chgb  101.25  0.3  c2      c4
    chgx   61.69  0.3  c2      c4
    chgxb  72.47  0.3  c1      c4
    cmp   111.24  0.3  c1      c3
    ffb    47.05  0.3  c1      c3
    slq    39.26  0.3  c3      c4
    slr   115.26  0.3  c3      c4

    # delay resistors down to their drivers
    chgi   70.43  0.3  c0      c3
    chgr   78.93  0.3  c0      c3
    prei   45.21  0.3  c0      c3
    prer   84.91  0.3  c0      c3
    pdi   102.17  0.3  c0      c3
    pdr   105.74  0.3  c0      c3
    pdli  117.5   0.3  c0      c3
    pdlr  125.88  0.3  c0      c3
}]

# bottom plates on vss: the rails that pass under the large capacitors
set plate_vias {
    5.5   {10 30 50}
    160.0 {25 45 65 80}
    236.0 {25 45 65 80}
}

# ---------------------------------------------------------------------
# Wiring placed
# ---------------------------------------------------------------------
# track(ch,net) holds the centre y, width and span of the net's track.
# A spine joins its net's track in every channel between its ends, and
# the joins count as terminals of those tracks.

foreach {name yb ch cy} $rows {
    set off 0.3
    foreach t $tracks($ch) {
        if {$t eq "-"} {
            set off [expr {$off+0.54}]
            continue
        }
        set w [expr {[lindex $t 0] in $wide ? 0.6 : 0.3}]
        if {[llength $t] == 1} { lappend t {} {} }
        foreach {net x1 x2} $t {
            if {[info exists track($ch,$net)]} { error "$net has two tracks in $ch" }
            set track($ch,$net) [list [expr {$cy+$off+$w/2.0}] $w $x1 $x2]
        }
        set off [expr {$off+$w+0.24}]
    }
    set chan_top($ch) [expr {$cy+$off}]
}

proc track_y {ch net} {
    if {![info exists ::track($ch,$net)]} { error "$net has no track in $ch" }
    return [lindex $::track($ch,$net) 0]
}

set metal4 {}
foreach {net x w from to} $spines {
    set ys {}
    foreach end [list $from $to] {
        switch -regexp -- $end {
            bottom  { lappend ys 0.5 }
            top     { lappend ys [expr {$height-0.4}] }
            {^c\d$} { lappend ys [track_y $end $net] }
            default { lappend ys $end }
        }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set joins {}
    foreach ch {c0 c1 c2 c3 c4} {
        if {![info exists track($ch,$net)]} { continue }
        set ty [track_y $ch $net]
        if {$ty < $y1 || $ty > $y2} { continue }
        lappend joins $ty
        lappend taps($ch,$net) $x
        if {$w > 1.5} { lappend taps($ch,$net) [expr {$x-0.9}] [expr {$x+0.9}] }
    }
    lappend metal4 [list $net $x $w [expr {$y1-0.145}] [expr {$y2+0.145}] $joins]
}

# one-net tracks end 0.3 um past their outer terminals
foreach key [array names taps] {
    lassign [split $key ,] ch net
    track_y $ch $net
    set lo [expr {[tcl::mathfunc::min {*}$taps($key)]-0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$taps($key)]+0.3}]
    lassign $track($key) y w x1 x2
    if {$x1 eq ""} {
        set track($key) [list $y $w $lo $hi]
    } elseif {$lo < $x1-0.1 || $hi > $x2+0.1} {
        error "$net in $ch has a terminal off its span"
    }
}

# ---------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------
# The script stops where two nets' metal would meet or a quiet net
# would reach under a capacitor.

# rows and channels stacked with room for the rises
set below {}
foreach {name yb ch cy} $rows {
    if {$cy < $rowtop($name)+0.599} { error "channel $ch overlaps the $name row" }
    if {$below ne "" && $yb < $chan_top($below)+2.199} { error "the $name row meets channel $below" }
    set below $ch
}
if {$chan_top(c4) > $height-1.201} { error "channel c4 reaches the pins" }

# metal3: nets sharing a track
foreach ch {c0 c1 c2 c3 c4} {
    foreach t $tracks($ch) {
        if {$t eq "-"} { continue }
        set end -1e9
        foreach {net x1 x2} $t {
            if {[lindex $track($ch,$net) 2] eq ""} { error "track of $net in $ch joins nothing" }
            if {$x1 ne "" && ($x1 < $end+0.3 || $x2 <= $x1)} { error "$net meets its neighbour in $ch" }
            set end $x2
        }
    }
}

# metal2: every rise passes the channel's lower edge, so neighbours
# of different nets must stand 0.51 um apart
foreach r [lsort -index 2 -real $rises] {
    lassign $r ch net x
    if {[info exists last($ch)] && [lindex $last($ch) 0] ne $net && $x-[lindex $last($ch) 1] < 0.51} {
        error "rises of $net and [lindex $last($ch) 0] meet at x $x in $ch"
    }
    set last($ch) [list $net $x]
}

# metal4: spines 0.3 um apart
foreach a $metal4 {
    lassign $a net x w y1 y2
    foreach b $metal4 {
        lassign $b net2 x2 w2 v1 v2
        if {$a ne $b && abs($x-$x2) < ($w+$w2)/2.0+0.3 && $v1 < $y2 && $y1 < $v2} {
            error "spines of $net and $net2 meet at x $x"
        }
    }
}

# quiet nets in the top channel only, left of the small capacitors;
# their spines end on those tracks
foreach net $quiet {
    foreach key [array names track *,$net] {
        if {$key ne "c4,$net" || [lindex $track($key) 3] > $quiet_x} { error "$net reaches under a capacitor" }
    }
}

# ---------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------

foreach key [array names track] {
    lassign $track($key) y w x1 x2
    rect metal3 $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}]
}

foreach r $rises {
    lassign $r ch net x y
    set ty [track_y $ch $net]
    vwire metal2 $x [expr {$y-0.145}] [expr {$ty+0.145}]
    via2 $x $ty
}

foreach s $metal4 {
    lassign $s net x w y1 y2 joins
    rect metal4 [expr {$x-$w/2.0}] $y1 [expr {$x+$w/2.0}] $y2
    set vx [expr {$w > 1.5 ? [list [expr {$x-0.6}] $x [expr {$x+0.6}]] : $x}]
    foreach ty $joins {
        foreach v $vx { via3 $v $ty }
    }
}
foreach {net x w from to} $spines {
    foreach end [list $from $to] {
        if {[string is double $end]} { via4 $x $end }
    }
}

# ---------------------------------------------------------------------
# Capacitors placed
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

foreach {x ys} $plate_vias {
    foreach y $ys {
        foreach v [list [expr {$x-0.6}] $x [expr {$x+0.6}]] { via4 $v $y }
    }
}

# ---------------------------------------------------------------------
# Pins
# ---------------------------------------------------------------------

foreach {net x w from to} $spines {
    if {$to eq "top"} {
        via3 $x [expr {$height-0.4}]
        pin $net metal3 [expr {$x-0.3}] [expr {$height-0.8}] [expr {$x+0.3}] $height
    } elseif {$from eq "bottom" && $w > 1.5} {
        foreach v [list [expr {$x-0.6}] $x [expr {$x+0.6}]] { via3 $v 0.5 }
        pin $net metal3 [expr {$x-1.2}] 0 [expr {$x+1.2}] 1.0
    } elseif {$from eq "bottom"} {
        via3 $x 0.5
        pin $net metal3 [expr {$x-0.3}] 0 [expr {$x+0.3}] 0.8
    }
}

select top cell
puts "bias: box [box values]"
file mkdir build/layout
gds write build/layout/dhavo_bias.gds
quit -noprompt
