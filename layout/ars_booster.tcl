# ars_booster layout: kit device generators in two rows around a channel of Metal3 tracks, the
# two booster capacitors side by side above. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ars_booster.tcl
set top ars_booster
source layout/draw.tcl
set out build/layout
file mkdir $out
drc off
snap internal
cellname rename (UNNAMED) $top
load $top


# generate one device and place it with its left edge at x, centred at cy (or its bottom at cy
# when align is "bottom"); w is the total width, split over nf fingers as in the schematic
proc device {name type x cy w l nf {align centre}} {
    set ring [string match *pmos $type]
    set c [magic::gencell_makecell sg13g2::$type w [expr {$w / double($nf)}] l $l nf $nf \
               guard $ring conn_gates [expr {$nf > 1}] viadrn -50 viasrc +50]
    load $c
    box -1000um -1000um -1000um -1000um
    findlabel G
    set gy [lindex [box values] 1]
    select top cell
    lassign [box values] xl yl xr yh
    set fb [property FIXED_BBOX]
    load $::top
    if {$align eq "bottom"} { set cy [expr {$cy - $yl}] }
    set cx [expr {$x - $xl + 0.3}]
    box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    set u [getcell $c child 0 0]
    select cell $u
    identify $name
    select clear
    # rx: the ring's centre line on its right, else the device's right edge
    if {$ring} { set rx [lindex $fb 2]; set rb [lindex $fb 1] } else { set rx $xr; set rb $yl }
    return [dict create cx $cx cy $cy w [expr {$w / double($nf)}] l $l nf $nf ring $ring \
                gy [expr {$cy + $gy}] rx [expr {$cx + $rx}] rb [expr {$cy + $rb}] \
                top [expr {$cy + $yh}] bot [expr {$cy + $yl}] right [expr {$cx + $xr}]]
}

# Metal3 stubs from a device's terminals to its right, one drop column a net (cpitch apart);
# records the drops in ::drops as {net x ylo yhi layer}. nets: D G S B (D on the even strips)
# drop columns 0.9 um apart: at 0.6 um, the coupling between neighbouring columns was most of
# a logic net's wiring
set cpitch 0.9
proc wire_device {dv dlayer d g s {b ""}} {
    set cx [dict get $dv cx]; set cy [dict get $dv cy]; set w [dict get $dv w]
    set nf [dict get $dv nf]; set p [expr {[dict get $dv l] + 0.38}]
    set x0 [expr {$cx - $nf * $p / 2.0}]
    # drain and source stubs a quarter width off centre; on a 1 um finger the strip's end allows
    # 0.205 um at most (Via2 endcap), which leaves Metal3's minimum space between the stubs
    set ys [expr {min($w / 4.0, $w / 2.0 - 0.295)}]
    # on a finger under 2 um, each strip's Metal2 over the whole finger, 0.26 um wide: the
    # generator's half strips there are under Metal2's minimum area and end within Via2's endcap
    set h [expr {$w / 2.0 - 0.145}]
    for {set k 0} {$w < 2.0 && $k <= $nf} {incr k} {
        set xk [expr {$x0 + $k * $p}]
        rect m2 [expr {$xk - 0.13}] [expr {$cy - $h}] [expr {$xk + 0.13}] [expr {$cy + $h}]
    }
    set stubs {}
    lappend stubs [list $d [expr {$cy + $ys}] $x0 even]
    lappend stubs [list $s [expr {$cy - $ys}] [expr {$x0 + $p}] odd]
    foreach st $stubs {
        lassign $st net y xs which
        for {set k 0} {$k <= $nf} {incr k} {
            if {($which eq "even") == ($k % 2)} continue
            cut via2 m2 m3 [expr {$x0 + $k * $p}] $y 0.2 0.2
        }
    }
    # gate: a cut on the gate's Metal2, lifted to Metal3
    set gy [dict get $dv gy]
    cut via2 m2 m3 $cx $gy 0.2 0.2
    lappend stubs [list $g $gy $cx gate]
    if {$nf == 1} {
        # a lone gate's pads, above and below, are under Metal2's minimum area: widen them (the
        # lower one to the left, clear of the ring's pad)
        set gb [expr {2.0 * $cy - $gy}]
        rect m2 [expr {$cx - 0.1}] [expr {$gy - 0.1}] [expr {$cx + 0.65}] [expr {$gy + 0.1}]
        rect m2 [expr {$cx - 0.65}] [expr {$gb - 0.1}] [expr {$cx + 0.1}] [expr {$gb + 0.1}]
    }
    set rx [dict get $dv rx]
    if {[dict get $dv ring]} {
        # n-well ring: a pad on its right side near the bottom, lifted to Metal3
        set yb [expr {[dict get $dv rb] + 0.35}]
        rect m1 [expr {$rx - 0.08}] [expr {$yb - 0.2}] [expr {$rx + 0.5}] [expr {$yb + 0.2}]
        cut via1 m1 m2 [expr {$rx + 0.25}] $yb 0.2 0.4
        cut via2 m2 m3 [expr {$rx + 0.25}] $yb 0.2 0.4
        lappend stubs [list $b $yb [expr {$rx + 0.25}] ring]
    }
    set nets {}
    foreach st $stubs { if {[lsearch $nets [lindex $st 0]] < 0} { lappend nets [lindex $st 0] } }
    set xd [expr {max($rx, [dict get $dv right]) + 0.9}]
    set cutv [expr {$dlayer eq "m2" ? "via2" : "via3"}]
    foreach net $nets {
        set ylo 1e9; set yhi -1e9
        foreach st $stubs {
            lassign $st n y xs
            if {$n ne $net} continue
            rect m3 [expr {$xs - 0.15}] [expr {$y - 0.1}] [expr {$xd + 0.15}] [expr {$y + 0.1}]
            cut $cutv m3 $dlayer $xd $y 0.2 0.2
            set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
        }
        lappend ::drops [list $net $xd $ylo $yhi $dlayer]
        set xd [expr {$xd + $::cpitch}]
    }
    return [expr {$xd - $::cpitch + 0.15}]
}

# a p+ substrate tie column at x over ylo..yhi, on VSS through a Metal2 line to the channel
proc tie {x ylo yhi} {
    rect psd $x $ylo [expr {$x + 0.36}] $yhi
    rect psc [expr {$x + 0.07}] [expr {$ylo + 0.07}] [expr {$x + 0.29}] [expr {$yhi - 0.07}]
    rect m1 [expr {$x + 0.03}] $ylo [expr {$x + 0.33}] $yhi
    cut via1 m1 m2 [expr {$x + 0.18}] [expr {$yhi - 0.25}] 0.2 0.3
    lappend ::drops [list VSS [expr {$x + 0.18}] [expr {$yhi - 0.25}] [expr {$yhi - 0.25}] m2]
    lappend ::ties $x
}

# ---- lower row: nMOS on the substrate (no guard ring), pMOS in rings on their own wells ----
# C1's switches at the left; the A driver MAIN between S5 and S7, which it drives; S4 and its
# well switches next, under C2, so that T2 and W4 stay short; then the logic nMOS. p+ tie
# columns at both ends and after S5, S6, MISP and MIBN: every N+ within 15 um of one (LU.b 20)
# name type w l nf D G S B
set row_n {
    S1   pmos 20 0.13 5 T1 BB VSHIFT T1
    S3   nmos 4 0.13 1 M1 B VSS {}
    S5   nmos 12 0.22 3 M1 A T2 {}
    MAIN nmos 12 0.13 3 A AN VSS {}
    S7   nmos 4 0.13 2 B2 A TRKB_BST {}
    S6   nmos 4 0.13 1 B2 B VSS {}
    S4   pmos 20 0.13 5 T2 BBS VSHIFT W4
    MW4T pmos 1 0.13 1 W4 VSHIFT T2 W4
    MW4S pmos 1 0.13 1 W4 T2 VSHIFT W4
    MISP pmos 4 0.13 1 BBS B VSHIFT VSHIFT
    MISN nmos 1 0.13 1 BBS B VSS {}
    MB2N nmos 1 0.13 1 B A VSS {}
    MB1N nmos 3 0.13 1 B TRK VSS {}
    MIBN nmos 2 0.13 1 BB B VSS {}
    MIAN nmos 3 0.13 1 AB A VSS {}
    MA1N nmos 3 0.13 1 AN BB NA1 {}
    MA2N nmos 3 0.13 1 NA1 TRK VSS {}
}
set drops {}
set ties {}
set tie_lo -2.8
set tie_hi 2.8
set x 0.5
tie $x $tie_lo $tie_hi
set x [expr {$x + 0.36 + 0.6}]
set ntop 0
foreach {name type w l nf d gn s b} $row_n {
    set dv [device $name sg13_lv_$type $x 0.0 $w $l $nf]
    set xe [wire_device $dv m2 $d $gn $s $b]
    set ntop [expr {max($ntop, [dict get $dv top])}]
    set x [expr {$xe + 0.8}]
    if {$name in {S5 S6 MISP MIBN}} {
        tie $x $tie_lo $tie_hi
        set x [expr {$x + 0.36 + 0.8}]
    }
}
tie $x $tie_lo $tie_hi
set xn_end [expr {$x + 0.36}]

# ---- channel: one Metal3 track a net, 0.6 um wide for supplies and capacitor nets ----
# lower-row nets at the bottom, upper-row nets at the top: drops cross few tracks. AN lies
# between B and VSHIFT: TRK and BB rise while AN is held high only weakly, and beside it they
# kicked it 0.17 V over VDD (ff -40 C)
set tracks {VSS W4 NA1 B2 M1 T2 BBS BB A TRK AB B AN VSHIFT T1 TRKB_BST NB1 VDD}
# TRKB_BST is a logic-width track: each fF on it costs about 2 mV of swing (it starts each track
# phase at VDD) and it carries only the load's charge; T1, T2 and B2 at 0.3 um saved nothing
set wide {VSS VDD VSHIFT T1 M1 T2 B2}
# 0.4 um between two wide tracks; a logic track keeps 0.9 um to its neighbours, which halves
# the coupling that made most of its wiring (the first drawing's A had 7 fF to each neighbour)
set y [expr {$ntop + 1.2}]
set prev ""
foreach t $tracks {
    set tw [expr {$t in $wide ? 0.6 : 0.3}]
    if {$prev ne ""} {
        set y [expr {$y + (($t in $wide && $prev in $wide) ? 0.4 : 0.9)}]
    }
    set ty($t) [expr {$y + $tw / 2.0}]
    set tw_($t) $tw
    set y [expr {$y + $tw}]
    set prev $t
}
set ych_top [expr {$y + 0.8}]

# ---- upper row: pMOS on VDD, each in its ring; drops on Metal4 ----
# name w nf D G S B; T1's switches left, MAIP and S8 over MAIN and S7, then the logic pMOS
set row_p {
    S2A  4 1 T1 AN VDD VDD
    S2   4 1 T1 AB VDD VDD
    S5P  4 2 M1 TRKB_BST T2 T2
    MAIP 6 2 A AN VDD VDD
    MAH  2 1 A TRKB_BST VDD VDD
    S8   12 3 TRKB_BST A VDD VDD
    S8A  6 2 TRKB_BST TRK VDD VDD
    MB2P 4 1 B A NB1 VDD
    MB1P 4 1 NB1 TRK VDD VDD
    MIBP 6 2 BB B VDD VDD
    MIAP 4 1 AB A VDD VDD
    MA1P 8 2 AN TRK VDD VDD
    MA2P 1 1 AN BB VDD VDD
}
set x 0.5
set ptop 0
foreach {name w nf d gn s b} $row_p {
    set dv [device $name sg13_lv_pmos $x $ych_top $w 0.13 $nf bottom]
    set x [expr {[wire_device $dv m4 $d $gn $s $b] + 0.8}]
    set ptop [expr {max($ptop, [dict get $dv top])}]
}
set xp_end $x

# ---- capacitors: C1 (T1 over M1) and C2 (T2 over B2) side by side, 3 um apart ----
set cw 34
set ch [expr {$cw / 2.0 + 0.6}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w $cw l $cw]
load $top
set yc [expr {$ptop + 2.0 + $ch}]
set xc(C1) [expr {0.5 + $ch}]
set xc(C2) [expr {$xc(C1) + 2.0 * $ch + 3.0}]
foreach cn {C1 C2} {
    box [g $xc($cn)]um [g $yc]um [g $xc($cn)]um [g $yc]um
    set u [getcell $cap child 0 0]
    select cell $u
    identify $cn
    select clear
}
set xmax [expr {max($xn_end, $xp_end, $xc(C2) + $ch) + 0.5}]

# ---- drops, capacitor plates, then each track over the span of its connections ----
set m4used {}
foreach dr $drops {
    lassign $dr net xd ylo yhi layer
    set yt $ty($net)
    if {$layer eq "m2"} {
        rect m2 [expr {$xd - 0.15}] [expr {$ylo - 0.25}] [expr {$xd + 0.15}] [expr {$yt + 0.25}]
        cut via2 m2 m3 $xd $yt 0.2 0.3
    } else {
        rect m4 [expr {$xd - 0.15}] [expr {$yt - 0.25}] [expr {$xd + 0.15}] [expr {$yhi + 0.25}]
        cut via3 m3 m4 $xd $yt 0.2 0.3
        lappend m4used $xd
    }
    lappend span($net) $xd
}
# a Metal4 column near x, 1 um clear of the upper row's drops
proc free_x {x} {
    foreach dx {0 1 -1 2 -2 3 -3 4 -4} {
        set ok 1
        foreach u $::m4used { if {abs($x + $dx - $u) < 1.0} { set ok 0; break } }
        if {$ok} { lappend ::m4used [expr {$x + $dx}]; return [expr {$x + $dx}] }
    }
    error "no free Metal4 column near $x"
}
# a plate's line down to its track: Metal5 from the bottom plate, TopMetal1 from the top one
proc plate_drop {x net ystart top} {
    set x [free_x $x]
    set yt $::ty($net)
    cut via3 m3 m4 $x $yt 0.2 0.3
    cut via4 m4 m5 $x $yt 0.2 0.4
    if {$top} {
        rect m5 [expr {$x - 0.6}] [expr {$yt - 0.6}] [expr {$x + 0.6}] [expr {$yt + 0.6}]
        rect via5 [expr {$x - 0.4}] [expr {$yt - 0.4}] [expr {$x + 0.4}] [expr {$yt + 0.4}]
        rect m6 [expr {$x - 1.0}] [expr {$yt - 1.0}] [expr {$x + 1.0}] $ystart
    } else {
        rect m5 [expr {$x - 0.5}] [expr {$yt - 0.5}] [expr {$x + 0.5}] $ystart
    }
    lappend ::span($net) $x
}
# the top plate's line ends 1 um inside it; the bottom plate's at the top plate's edge, 0.6 um in
set yt_in [expr {$yc - $cw / 2.0 + 1.0}]
set yb_in [expr {$yc - $ch + 0.6}]
plate_drop [expr {$xc(C1) - 8.0}] T1 $yt_in 1
plate_drop [expr {$xc(C1) + 8.0}] M1 $yb_in 0
plate_drop [expr {$xc(C2) - 8.0}] T2 $yt_in 1
plate_drop [expr {$xc(C2) + 8.0}] B2 $yb_in 0

# ports run to the left edge, where their labels sit; inner nets (labelled for the benches'
# probes) and TRKB_BST end at their last connection (TRKB_BST's label at its left end: narrowed
# and cut short, its track lost 2.7 fF, about 5 mV of swing)
set ports {VDD VSS VSHIFT TRK}
foreach t $tracks {
    set h [expr {$tw_($t) / 2.0}]
    set xl [expr {$t in $ports ? 0.5 : [tcl::mathfunc::min {*}$span($t)] - 0.3}]
    set xr [expr {[tcl::mathfunc::max {*}$span($t)] + 0.3}]
    rect m3 $xl [expr {$ty($t) - $h}] $xr [expr {$ty($t) + $h}]
    pin m3 [expr {$xl + 0.5}] $ty($t) $t
}

gds write $out/$top.gds
puts "ars_booster: [format %.2f $xmax] x [format %.2f [expr {$yc + $ch}]] um, ties at $ties"
quit -noprompt
