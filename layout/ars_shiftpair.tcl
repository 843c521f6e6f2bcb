# ars_shiftpair layout: the kit's Magic device generators in one row (P side, then the N side
# mirrored), a channel of Metal3 tracks above it, and the eight Cb units above that in the order
# P N N P P N N P (common centroid, interdigitated). Terminals leave each device on Metal3 stubs to
# its right and drop on Metal4 to their channel track; each Cb unit reaches its plate and gate
# tracks by two Metal4 risers, the same for every unit.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/ars_shiftpair.tcl
set top ars_shiftpair
source layout/draw.tcl
file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) $top
load $top


# place one generated device centred at cx cy; returns a dict of its geometry
proc device {name type cx cy w l nf args} {
    set c [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf guard 1 \
               conn_gates [expr {$nf > 1}] {*}$args]
    load $c
    # the gate's label is G0 on separate gates, G on joined ones
    foreach lab {G0 G} {
        box -1000um -1000um -1000um -1000um
        findlabel $lab
        set gy [lindex [box values] 1]
        if {$gy > -999} break
    }
    set fb [property FIXED_BBOX]
    load $::top
    box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    set u [getcell $c child 0 0]
    select cell $u
    identify $name
    select clear
    return [dict create cx $cx cy $cy w $w l $l nf $nf gy [expr {$cy + $gy}] \
                rx [expr {$cx + [lindex $fb 2]}] ry [expr {[lindex $fb 3]}]]
}

# Metal3 stubs from a device's terminals to its right; one Metal4 drop a net, to its track.
# nets: D G S B (D on the even strips, S on the odd ones)
set drops {}
proc wire_device {dv d g s b} {
    set cx [dict get $dv cx]; set cy [dict get $dv cy]; set w [dict get $dv w]
    set nf [dict get $dv nf]; set p [expr {[dict get $dv l] + 0.38}]
    set rx [dict get $dv rx]
    set stubs {}
    # source and drain straps across the strips
    if {$d eq $s} {
        lappend stubs [list $d $cy [expr {$cx - $nf * $p / 2.0}] all]
    } else {
        lappend stubs [list $d [expr {$cy + $w / 4.0}] [expr {$cx - $nf * $p / 2.0}] even]
        lappend stubs [list $s [expr {$cy - $w / 4.0}] [expr {$cx - $nf * $p / 2.0 + $p}] odd]
    }
    foreach st $stubs {
        lassign $st net y x0 which
        for {set k 0} {$k <= $nf} {incr k} {
            if {$which eq "even" && $k % 2} continue
            if {$which eq "odd" && !($k % 2)} continue
            cut via2 m2 m3 [expr {$cx + ($k - $nf / 2.0) * $p}] $y 0.2 0.2
        }
    }
    # gate: a cut on the gate's Metal2, lifted to Metal3
    set gy [dict get $dv gy]
    cut via2 m2 m3 $cx $gy 0.2 0.2
    lappend stubs [list $g $gy $cx gate]
    if {$nf == 1} {
        # a lone gate's pads are under Metal2's minimum area: widen both
        rect m2 [expr {$cx - 0.1}] [expr {$gy - 0.1}] [expr {$cx + 0.65}] [expr {$gy + 0.1}]
        set gb [expr {2 * $cy - $gy}]
        rect m2 [expr {$cx - 0.65}] [expr {$gb - 0.1}] [expr {$cx + 0.1}] [expr {$gb + 0.1}]
    }
    # well or substrate ring: a pad on its right side, lifted to Metal3
    set yb [expr {$cy - $w / 2.0 - 0.3}]
    rect m1 [expr {$rx - 0.08}] [expr {$yb - 0.2}] [expr {$rx + 0.5}] [expr {$yb + 0.2}]
    cut via1 m1 m2 [expr {$rx + 0.25}] $yb 0.2 0.4
    cut via2 m2 m3 [expr {$rx + 0.25}] $yb 0.2 0.4
    lappend stubs [list $b $yb [expr {$rx + 0.25}] ring]
    # drops: one a net, 0.6 um apart, right of the ring
    set nets {}
    foreach st $stubs { if {[lsearch $nets [lindex $st 0]] < 0} { lappend nets [lindex $st 0] } }
    set xd [expr {$rx + 1.0}]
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

# ---- devices: P side left to right, N side mirrored ----
set y0 0.0
set x 2.0
set order {
    RST nmos 6 0.13 4
    PRE pmos 6 0.13 4
    NTG nmos 2 0.13 1
    PTG pmos 4 0.2 1
    NDUM nmos 1 0.13 1
    PDUM pmos 2 0.2 1
}
# nets D G S B for each device and side; D takes the even strips, the outer ones, so that the
# four-finger devices put their larger junction on VR and VSHIFT, not on the gate or the plate
proc nets {dev sd} {
    set in IN$sd; set p P$sd; set vg VG$sd
    switch $dev {
        RST  { return [list VR PRE $vg VSS] }
        PRE  { return [list VSHIFT PREB $p $p] }
        NTG  { return [list $in TRK $p VSS] }
        PTG  { return [list $p TRKB_BST $in $in] }
        NDUM { return [list $p TRKB_BST $p VSS] }
        PDUM { return [list $p TRK $p $in] }
    }
}
set seq {}
foreach {dev type w l nf} $order { lappend seq [list P $dev $type $w $l $nf] }
set rev {}
foreach {dev type w l nf} $order { set rev [linsert $rev 0 [list N $dev $type $w $l $nf]] }
set seq [concat $seq $rev]
set ytop 0
foreach item $seq {
    lassign $item sd dev type w l nf
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.6}]
    set cx [expr {$x + $half}]
    set dv [device M$dev$sd sg13_lv_$type $cx $y0 $w $l $nf]
    set x [wire_device $dv {*}[nets $dev $sd]]
    set x [expr {$x + 0.8}]
    set t [expr {$y0 + [dict get $dv ry] + 0.5}]
    if {$t > $ytop} { set ytop $t }
}

# ---- channel: one Metal3 track a net, drawn only as far as its drops reach ----
# The two sides see the same neighbours: each gate lies between its own plate and VR, each plate
# between its gate and a quiet rail (VSHIFT, VSS); VSHIFT keeps the split IN row (INP left, INN
# right) off the plates. Empty rows space the plate and gate tracks (less load on Cb's precharge).
set rows {TRK TRKB_BST PRE PREB {INP INN} VSHIFT {} PP {} VGP {} VR {} VGN {} PN {} VSS}
set i 0
foreach r $rows {
    foreach t $r {
        set ty($t) [expr {$ytop + 1.0 + 0.6 * $i}]
        set tx0($t) 1e9
        set tx1($t) -1e9
    }
    incr i
}
set ych_top [expr {$ytop + 1.0 + 0.6 * ($i - 1)}]
proc span {net x} {
    if {$x - 0.6 < $::tx0($net)} { set ::tx0($net) [expr {$x - 0.6}] }
    if {$x + 0.6 > $::tx1($net)} { set ::tx1($net) [expr {$x + 0.6}] }
}
# a Metal4 line from a track up to y, with its cut on the track
proc riser {net x y} {
    set yt $::ty($net)
    rect m4 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.25}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.25}]
    cut via3 m3 m4 $x $yt 0.2 0.3
    span $net $x
}
# the device drops
set used {}
foreach dr $drops {
    lassign $dr net xd ylo
    riser $net $xd $ylo
    lappend used $xd
}
# a free x for a Metal4 line near x (0.8 um clear of every device drop); a gate's riser moves
# at most 0.8 um right, so that its strap stays inside the plate's TopMetal1
proc free_x {x {gate 0}} {
    set dxs [expr {$gate ? {0 -0.8 0.8 -1.6 -2.4 -3.2 -4.0} : {0 0.8 -0.8 1.6 -1.6 2.4 -2.4 3.2 -3.2}}]
    foreach dx $dxs {
        set ok 1
        foreach u $::used { if {abs($x + $dx - $u) < 0.8} { set ok 0; break } }
        if {$ok} { lappend ::used [expr {$x + $dx}]; return [expr {$x + $dx}] }
    }
    error "no free Metal4 column near $x"
}

# ---- Cb: eight units P N N P P N N P above the channel, each wired alike from below ----
# bottom plate (Metal5): a tab below the plate, Via4 0.81 um or more from the MIM (MIM.i), Metal4
# down to the plate's track; top plate (PLUS, on G): a TopMetal1 strap down to TopVia1 on a Metal5
# island clear of the bottom plate, Via4, Metal4 down to the gate's track
set pitch 13.0
set ncap 8
set yc [expr {$ych_top + 8.2}]
set cap [magic::gencell_makecell sg13g2::cap_cmim w 10.48 l 10.48]
load $top
set units {P N N P P N N P}
for {set i 0} {$i < $ncap} {incr i} {
    set sd [lindex $units $i]
    set xc [expr {1.0 + 5.84 + $i * $pitch}]
    box [g $xc]um [g $yc]um [g $xc]um [g $yc]um
    set u [getcell $cap child 0 0]
    select cell $u
    identify CB$sd$i
    select clear
    set xv [free_x [expr {$xc - 2.0}]]
    riser P$sd $xv [expr {$yc - 6.2}]
    rect m5 [expr {$xv - 0.3}] [expr {$yc - 6.5}] [expr {$xv + 0.3}] [expr {$yc - 5.7}]
    cut via4 m4 m5 $xv [expr {$yc - 6.2}] 0.2 0.3
    set xt [free_x [expr {$xc + 2.5}] 1]
    set yv [expr {$yc - 7.0}]
    riser VG$sd $xt $yv
    cut via4 m4 m5 $xt $yv 0.3 1.2
    rect via5 [expr {$xt - 0.4}] [expr {$yv - 0.4}] [expr {$xt + 0.4}] [expr {$yv + 0.4}]
    rect m6 [expr {$xt - 1.0}] [expr {$yv - 0.85}] [expr {$xt + 1.0}] [expr {$yc - 4.5}]
}

# ---- the tracks, and the ports on them; both gates and both plates over the same length ----
set lo [expr {min($tx0(PP), $tx0(PN), $tx0(VGP), $tx0(VGN))}]
set hi [expr {max($tx1(PP), $tx1(PN), $tx1(VGP), $tx1(VGN))}]
foreach t {PP PN VGP VGN} { set tx0($t) $lo; set tx1($t) $hi }
foreach r $rows {
    foreach t $r {
        rect m3 $tx0($t) [expr {$ty($t) - 0.15}] $tx1($t) [expr {$ty($t) + 0.15}]
        if {$t ni {PP PN}} { pin m3 [expr {$tx0($t) + 0.3}] $ty($t) $t }
    }
}
# VDD: no device of this leaf uses it; a labelled Metal3 piece keeps the port
rect m3 0.5 [expr {$ych_top + 0.6}] 1.5 [expr {$ych_top + 0.9}]
pin m3 1.0 [expr {$ych_top + 0.75}] VDD

writeall force
gds write $top.gds
quit -noprompt
