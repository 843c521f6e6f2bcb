# ars_preamp layout: the kit's Magic device generators in one row, mirrored about the pair's
# centre (band-limit MIM, load nMOS, rhigh, half tail, dummy, the pair's eight units A B B A B A A
# B, dummy, half tail, rhigh, load nMOS, MIM) and a channel of Metal3 tracks above the row.
# A = MINP (VGP, drain VON), B = MINN (VGN, drain VOP): common centroid, one n-well ring per unit
# on CS. Terminals leave each device on Metal3 stubs to its right and drop on Metal4 to their track.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/ars_preamp.tcl;
# `make layout` then adds the rhigh markers that Magic leaves out (layout/rhigh_marks.py).
set top ars_preamp
source layout/draw.tcl
file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) $top
load $top

proc place {c name cx cy} {
    load $::top
    box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    select cell [getcell $c child 0 0]
    identify $name
    select clear
}

# one generated MOS centred at cx cy; returns a dict of its geometry
proc device {name type cx cy w l nf} {
    # vias on 80 % of each strip: full strips come within 0.11 um of the joined gates' Metal2
    # at l 0.5 um (M2.b)
    set c [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 1 \
               conn_gates [expr {$nf > 1}] viasrc 80 viadrn 80]
    load $c
    # the gate's label is G0 on separate gates, G on joined ones
    foreach lab {G0 G} {
        box -1000um -1000um -1000um -1000um
        findlabel $lab
        set gy [lindex [box values] 1]
        if {$gy > -999} break
    }
    set fb [property FIXED_BBOX]
    place $c $name $cx $cy
    return [dict create cx $cx cy $cy w $w l $l nf $nf gy [expr {$cy + $gy}] \
                rx [expr {$cx + [lindex $fb 2]}] ry [lindex $fb 3]]
}

# Metal3 stubs from terminals to the right, then one Metal4 drop a net from x onwards, 0.6 um
# apart; stubs are {net y x0}. Returns the x after the drops.
set drops {}
proc drop_stubs {stubs xd} {
    set nets {}
    foreach st $stubs { if {[lindex $st 0] ni $nets} { lappend nets [lindex $st 0] } }
    foreach net $nets {
        set ylo 1e9
        foreach st $stubs {
            lassign $st n y x0
            if {$n ne $net} continue
            rect m3 [expr {$x0 - 0.15}] [expr {$y - 0.15}] [expr {$xd + 0.25}] [expr {$y + 0.15}]
            cut via3 m3 m4 $xd $y 0.2 0.3
            if {$y < $ylo} { set ylo $y }
        }
        lappend ::drops [list $net $xd $ylo]
        set xd [expr {$xd + 0.6}]
    }
    return [expr {$xd + 0.3}]
}

# a MOS: drains on the even strips, sources on the odd ones, gate, well or substrate ring
proc wire_mos {dv d g s b} {
    set cx [dict get $dv cx]; set cy [dict get $dv cy]; set w [dict get $dv w]
    set nf [dict get $dv nf]; set p [expr {[dict get $dv l] + 0.38}]
    set rx [dict get $dv rx]
    set stubs {}
    if {$d eq $s} {
        set straps [list [list $d $cy all]]
    } else {
        set straps [list [list $d [expr {$cy + $w / 4.0}] even] [list $s [expr {$cy - $w / 4.0}] odd]]
    }
    foreach st $straps {
        lassign $st net y which
        for {set k 0} {$k <= $nf} {incr k} {
            if {$which eq "even" && $k % 2} continue
            if {$which eq "odd" && !($k % 2)} continue
            cut via2 m2 m3 [expr {$cx + ($k - $nf / 2.0) * $p}] $y 0.2 0.2
        }
        set x0 [expr {$cx - $nf * $p / 2.0 + ($which eq "odd" ? $p : 0)}]
        lappend stubs [list $net $y $x0]
    }
    set gy [dict get $dv gy]
    cut via2 m2 m3 $cx $gy 0.2 0.2
    lappend stubs [list $g $gy $cx]
    if {$nf == 1} {
        # a lone gate's pads are under Metal2's minimum area: widen both
        rect m2 [expr {$cx - 0.1}] [expr {$gy - 0.1}] [expr {$cx + 0.65}] [expr {$gy + 0.1}]
        set gb [expr {2 * $cy - $gy}]
        rect m2 [expr {$cx - 0.65}] [expr {$gb - 0.1}] [expr {$cx + 0.1}] [expr {$gb + 0.1}]
    }
    set yb [expr {$cy - $w / 2.0 - 0.3}]
    lappend stubs [ring_pad $rx $yb $b]
    return [drop_stubs $stubs [expr {$rx + 1.0}]]
}
# a pad on a guard ring's right side, lifted to Metal3
proc ring_pad {rx y net} {
    rect m1 [expr {$rx - 0.08}] [expr {$y - 0.2}] [expr {$rx + 0.5}] [expr {$y + 0.2}]
    cut via1 m1 m2 [expr {$rx + 0.25}] $y 0.2 0.4
    cut via2 m2 m3 [expr {$rx + 0.25}] $y 0.2 0.4
    return [list $net $y [expr {$rx + 0.25}]]
}

# ---- the row ----
# name kind w l nf, then nets D G S B (MOS), R1 R2 B (rhigh) or PLUS MINUS (cap); the tail's VDD
# strips are its "drains", so that CS sits on the strap nearer the pair
set row {
    CBLN cap   8 8    1  {VON VSS}
    MLN  nmos  2 1.3  1  {MN VDD VSS VSS}
    RLN  rhigh 4 1.5  1  {VON MN VSS}
    MTAILL pmos 4 0.5 26 {VDD PB CS VDD}
    MDUML pmos 5 0.3  2  {CS CS CS CS}
    MINP1 pmos 5 0.3  8  {VON VGP CS CS}
    MINN1 pmos 5 0.3  8  {VOP VGN CS CS}
    MINN2 pmos 5 0.3  8  {VOP VGN CS CS}
    MINP2 pmos 5 0.3  8  {VON VGP CS CS}
    MINN3 pmos 5 0.3  8  {VOP VGN CS CS}
    MINP3 pmos 5 0.3  8  {VON VGP CS CS}
    MINP4 pmos 5 0.3  8  {VON VGP CS CS}
    MINN4 pmos 5 0.3  8  {VOP VGN CS CS}
    MDUMR pmos 5 0.3  2  {CS CS CS CS}
    MTAILR pmos 4 0.5 26 {VDD PB CS VDD}
    RLP  rhigh 4 1.5  1  {VOP MP VSS}
    MLP  nmos  2 1.3  1  {MP VDD VSS VSS}
    CBLP cap   8 8    1  {VOP VSS}
}
set y0 0.0
set x 1.0
set ytop 0
foreach {name kind w l nf nets} $row {
    if {$kind eq "cap"} {
        # bottom plate (Metal5, MINUS): a tab out to the left, Via4 0.81 um or more from the MIM
        # (MIM.i); top plate (PLUS): a TopMetal1 strap (1.64 um or wider) out to the right, down
        # through TopVia1 to a Metal5 island clear of the bottom plate
        lassign $nets plus minus
        set hw [expr {$w / 2.0}]
        set xc [expr {$x + 0.5 + $hw + 1.2}]
        place [magic::gencell_makecell sg13g2::cap_cmim w $w l $l] X$name $xc $y0
        set xb [expr {$x + 0.5}]
        rect m5 [expr {$xb - 0.3}] [expr {$y0 - 0.3}] [expr {$xc - $hw - 0.5}] [expr {$y0 + 0.3}]
        cut via4 m4 m5 $xb $y0 0.2 0.3
        set xt [expr {$xc + $hw + 1.6}]
        rect m6 [expr {$xc - 1.5}] [expr {$y0 - 1.0}] [expr {$xt + 1.0}] [expr {$y0 + 1.0}]
        rect via5 [expr {$xt - 0.4}] [expr {$y0 - 0.4}] [expr {$xt + 0.4}] [expr {$y0 + 0.4}]
        cut via4 m4 m5 $xt $y0 0.3 1.2
        lappend drops [list $minus $xb $y0] [list $plus $xt $y0]
        set x [expr {$xt + 1.0}]
        set t [expr {$y0 + $hw + 0.6 + 0.5}]
    } elseif {$kind eq "rhigh"} {
        # body horizontal: R1 on the Metal2 strip above it, R2 below, guard ring on VSS
        set c [magic::gencell_makecell sg13g2::rhigh w $w l $l bar 0 guard 1]
        load $c
        set fb [property FIXED_BBOX]
        set cx [expr {$x - [lindex $fb 0]}]
        place $c X$name $cx $y0
        lassign $nets r1 r2 b
        set yr [expr {$l / 2.0 + 0.24}]
        set stubs {}
        foreach {net y} [list $r1 [expr {$y0 + $yr}] $r2 [expr {$y0 - $yr}]] {
            cut via2 m2 m3 [expr {$cx + $w / 2.0 - 0.3}] $y 0.2 0.2
            lappend stubs [list $net $y [expr {$cx + $w / 2.0 - 0.3}]]
        }
        set rx [expr {$cx + [lindex $fb 2]}]
        lappend stubs [ring_pad $rx [expr {$y0 - [lindex $fb 3] + 0.14}] $b]
        set x [drop_stubs $stubs [expr {$rx + 1.0}]]
        set t [expr {$y0 + [lindex $fb 3] + 0.5}]
    } else {
        set half [expr {$nf * ($l + 0.38) / 2.0 + 0.6}]
        set cx [expr {$x + $half}]
        set dv [device X$name sg13_lv_$kind $cx $y0 $w $l $nf]
        set x [wire_mos $dv {*}$nets]
        set t [expr {$y0 + [dict get $dv ry] + 0.5}]
    }
    set x [expr {$x + 0.8}]
    if {$t > $ytop} { set ytop $t }
}

# ---- channel: one Metal3 track a net, drawn only as far as its drops reach ----
# each gate lies between CS and a supply, each output between PB and a short row (MN at the left
# end, MP at the right), so that the two sides see the same neighbours; empty rows space the
# outputs from PB
set rows {VSS VGP CS VGN VDD {MN MP} VON {} PB {} VOP}
set tracks {}
set i 0
foreach r $rows {
    foreach t $r {
        set ty($t) [expr {$ytop + 1.0 + 0.6 * $i}]
        set tx0($t) 1e9
        set tx1($t) -1e9
        lappend tracks $t
    }
    incr i
}
proc span {net x} {
    if {$x - 0.6 < $::tx0($net)} { set ::tx0($net) [expr {$x - 0.6}] }
    if {$x + 0.6 > $::tx1($net)} { set ::tx1($net) [expr {$x + 0.6}] }
}
foreach dr $drops {
    lassign $dr net xd ylo
    set yt $ty($net)
    rect m4 [expr {$xd - 0.15}] [expr {$ylo - 0.25}] [expr {$xd + 0.15}] [expr {$yt + 0.25}]
    cut via3 m3 m4 $xd $yt 0.2 0.3
    span $net $xd
}

# ---- the tracks, and the ports on them at the left end ----
foreach t $tracks {
    set y $ty($t)
    rect m3 $tx0($t) [expr {$y - 0.15}] $tx1($t) [expr {$y + 0.15}]
    if {$t ni {CS MN MP}} { pin m3 [expr {$tx0($t) + 0.3}] $y $t }
}

writeall force
gds write $top.gds
quit -noprompt
