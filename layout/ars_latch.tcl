# ars_latch layout: kit device generators in two rows around a channel of Metal3 tracks, a mirror
# image about the centre line, the A side (OA, XA, SA) left and the B side right: the latch decides
# on 0.1 mV, so OA and OB, XA and XB, VOP and VON see the same wiring to within a few aF. The core
# in the middle: upper row the input pair (one ten-finger device on NT, D A A A A B B B B D), the
# cross pMOS, the inverters on OA/OB and the tail halves; lower row the equaliser MEQ over MEX on
# the centre line, the cross nMOS, the resets and the inverters' nMOS. The logic (VALID NAND first,
# then the SAN inverters, the OUT stage and keepers) beyond it on both sides, fed by SA and SB, on
# the channel's levels where the core's tracks end; OUT, OUTB, VALID and NV cross over the core's
# upper row. Every device in its own guard ring (substrate ties within 2 um of each N+). OA and OB
# carry 19.8 fF of wiring each (28.5 fF in two rows of core and logic mixed; 3 fF of it between OA
# and OB); the decision time on the extracted leaf goes mostly with it. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ars_latch.tcl
set top ars_latch
source layout/draw.tcl
set out build/layout
file mkdir $out
drc off
snap internal
cellname rename (UNNAMED) $top
load $top

foreach n {OA OB XA XB} { set len($n) 0.0 }

# generate one device centred at cx (its bottom at cy when align is "bottom", else centred at cy)
# small: a finger under 1 um. Its strips get no Metal2 from the generator (under Metal2's minimum
# area); the gate contact faces the channel (gdir +1: up) and the strips leave the other way.
proc device {name type cx cy w l nf {align centre} {small 0} {gdir 1} {extra {}}} {
    set plist [list w $w l $l nf $nf guard 1 conn_gates [expr {$nf > 1}]]
    if {$small} {
        # the ring 0.65 um farther out above and below: room inside it for the strips' Metal1
        # tails and their Via1 (the generator's ring leaves 0.4 um)
        lappend plist viasrc 0 viadrn 0 topc [expr {$gdir > 0}] botc [expr {$gdir < 0}] set_y_to_guard 0.65
        # w 0.2: the gate contact's Metal1 would come 0.16 um from the strips' (M1.b)
        if {$w < 0.3} { lappend plist gate_to_polycont 0.26 }
    } elseif {$nf > 1} {
        lappend plist viadrn -50 viasrc +50
    }
    set c [magic::gencell_makecell sg13g2::$type {*}$plist {*}$extra]
    load $c
    # the active's centre and the strips: labels D and S (D0 on a multi-finger device); the
    # cell's origin is off the active's centre when one gate contact is left out
    set sx {}
    foreach lab {D S D0} {
        box -1000um -1000um -1000um -1000um
        findlabel $lab
        lassign [box values] x y
        if {$y > -999} { lappend sx $x; set sy $y }
    }
    set gy 0
    foreach lab {G G0} {
        box -1000um -1000um -1000um -1000um
        findlabel $lab
        set gy [lindex [box values] 1]
        if {$gy > -999} break
    }
    select top cell
    lassign [box values] xl yl xr yh
    set fb [property FIXED_BBOX]
    load $::top
    if {$align eq "bottom"} { set cy [expr {$cy - $yl}] }
    box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
    select cell [getcell $c child 0 0]
    identify $name
    select clear
    # fx: the ring's centre line right of the centre; flo, fhi: below and above the active's
    # centre; sx: the strips of a single finger (D left, S right), from the centre
    return [dict create cx $cx cy [expr {$cy + $sy}] w $w l $l nf $nf gy [expr {$cy + $gy}] \
                small $small gdir $gdir fx [lindex $fb 2] sx [lrange $sx 0 1] \
                flo [expr {$sy - [lindex $fb 1]}] fhi [expr {[lindex $fb 3] - $sy}] \
                ymax [expr {$cy + $yh}] ymin [expr {$cy + $yl}]]
}

# Metal3 stubs from a device's terminals to its outer side (side -1: left, +1: right), one drop
# column a net, cpitch apart; records {net x ylo yhi layer} in ::drops. e: the net on the even
# strips as seen from the right half (strip 0 inner), o: odd strips, g: gate, b: the ring.
set cpitch 0.9
# the first drop column, from the ring's centre line
set coff 1.0
proc wire_device {dv side dlayer e g o b {first ""}} {
    dict with dv {}
    set p [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $p / 2.0}]
    # mirrored on the left: strip 0 is the outer one there
    # the drop columns in one order on both sides (mirror images): e, o, g, b as given
    set order [list $e $o $g $b]
    if {$side < 0 && $nf % 2} { lassign [list $e $o] o e }
    set stubs {}
    if {$small} {
        # strips: Metal1 tails away from the channel, Via1 inside the ring, Metal2 on across
        # it; Via2 at two depths past the ring, 0.5 um apart, so that each stub passes the
        # other tail
        set t [expr {-$gdir}]
        set fy [expr {$t < 0 ? $flo : $fhi}]
        set a [expr {$w / 2.0}]
        if {$fy < $a + 0.7} { error "ring too near the strips' tails" }
        for {set k 0} {$k <= 1} {incr k} {
            set xk [expr {$cx + [lindex $sx $k]}]
            rect m1 [expr {$xk - 0.13}] $cy [expr {$xk + 0.13}] [expr {$cy + $t * ($a + 0.45)}]
            cut via1 m1 m2 $xk [expr {$cy + $t * ($a + 0.3)}] 0.2 0.2
            set net [expr {$k ? $o : $e}]
            # the strip farther from the columns goes deeper
            set deep [expr {($side > 0) == ($k == 0)}]
            set dy [expr {$fy + ($deep ? 0.8 : 0.3)}]
            rect m2 [expr {$xk - 0.13}] [expr {$cy + $t * ($a + 0.15)}] \
                    [expr {$xk + 0.13}] [expr {$cy + $t * ($dy + 0.15)}]
            set y [expr {$cy + $t * $dy}]
            cut via2 m2 m3 $xk $y 0.2 0.2
            lappend stubs [list $net $y $xk]
        }
        set gy [dict get $dv gy]
        # a lone gate's pad is under Metal2's minimum area: widen it outward
        set xa [expr {$side > 0 ? $cx - 0.1 : $cx - 0.65}]
        rect m2 $xa [expr {$gy - 0.1}] [expr {$xa + 0.75}] [expr {$gy + 0.1}]
    } else {
        set fy $flo
        set ys [expr {min($w / 4.0, $w / 2.0 - 0.295)}]
        # on a finger under 2 um, each strip's Metal2 over the whole finger, 0.26 um wide
        set h [expr {$w / 2.0 - 0.145}]
        for {set k 0} {$w < 2.0 && $k <= $nf} {incr k} {
            set xk [expr {$x0 + $k * $p}]
            rect m2 [expr {$xk - 0.13}] [expr {$cy - $h}] [expr {$xk + 0.13}] [expr {$cy + $h}]
        }
        # on the left, a device of odd nf has its nets' strips exchanged (mirror image): so are
        # their stubs' heights
        set ys [expr {($side < 0 && $nf % 2) ? -$ys : $ys}]
        foreach {net y par} [list $e [expr {$cy + $ys}] 0 $o [expr {$cy - $ys}] 1] {
            set xs ""
            for {set k $par} {$k <= $nf} {incr k 2} {
                set xk [expr {$x0 + $k * $p}]
                cut via2 m2 m3 $xk $y 0.2 0.2
                if {$xs eq "" || ($side > 0) == ($xk < $xs)} { set xs $xk }
            }
            lappend stubs [list $net $y $xs]
        }
        if {$nf == 1 && $l < 0.5} {
            # a lone short gate's pads, above and below, are under Metal2's minimum area: widen them,
            # the upper one outward, the lower one inward
            set gb [expr {2.0 * $cy - $gy}]
            set xa [expr {$side > 0 ? $cx - 0.1 : $cx - 0.65}]
            set xb [expr {$side > 0 ? $cx - 0.65 : $cx - 0.1}]
            rect m2 $xa [expr {$gy - 0.1}] [expr {$xa + 0.75}] [expr {$gy + 0.1}]
            rect m2 $xb [expr {$gb - 0.1}] [expr {$xb + 0.75}] [expr {$gb + 0.1}]
        }
    }
    cut via2 m2 m3 $cx $gy 0.2 0.2
    lappend stubs [list $g $gy $cx]
    # the ring: a pad on its outer side, lifted to Metal3, near the corner away from the stubs
    set rx [expr {$cx + $side * $fx}]
    lappend stubs [ring_pad $rx [expr {$small ? $cy - $gdir * ($fy - 0.35) : $cy - $fy + 0.35}] $b $side]
    set nets {}
    if {$first ne ""} { set order [concat $first $order] }
    foreach n $order {
        if {$n ni $nets && [lsearch -index 0 $stubs $n] >= 0} { lappend nets $n }
    }
    # OA's column and OB's on a cross-coupled device with the others between them
    set io [lsearch -all -regexp $nets {^O[AB]$}]
    if {[llength $io] == 2} {
        set ab [lmap i $io {lindex $nets $i}]
        set nets [concat [lindex $ab 0] [lsearch -all -inline -not -regexp $nets {^O[AB]$}] [lindex $ab 1]]
    }
    set xd [expr {$cx + $side * ($fx + $::coff)}]
    set cutv [expr {$dlayer eq "m2" ? "via2" : "via3"}]
    foreach net $nets {
        set ylo 1e9; set yhi -1e9
        foreach st $stubs {
            lassign $st n y xs
            if {$n ne $net} continue
            rect m3 [expr {min($xs, $xd) - 0.15}] [expr {$y - 0.1}] [expr {max($xs, $xd) + 0.15}] [expr {$y + 0.1}] $net
            cut $cutv m3 $dlayer $xd $y 0.2 0.2
            set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
        }
        lappend ::drops [list $net $xd $ylo $yhi $dlayer]
        set xd [expr {$xd + $side * $::cpitch}]
    }
    return [expr {abs($xd - $::xc) - $::cpitch + 0.15}]
}
proc ring_pad {rx y net side} {
    set xp [expr {$rx + $side * 0.25}]
    rect m1 [expr {$rx - 0.08 * $side}] [expr {$y - 0.2}] [expr {$rx + 0.5 * $side}] [expr {$y + 0.2}]
    cut via1 m1 m2 $xp $y 0.2 0.4
    cut via2 m2 m3 $xp $y 0.2 0.4
    return [list $net $y $xp]
}

set drops {}
set xc 0.0

# ---- lower row (nMOS, on VSS), centre outward; nets as seen on the right (B) side: e g o ----
# name_left name_right w l nf  e g o (left)  e g o (right)
# the core (OA, OB) first, then the logic beyond the core's upper row
set row_nc {
    MN1  MN2  2   0.3  2  {VSS OB OA}     {VSS OA OB}
    MR1  MR2  0.2 0.13 1  {OA LCLK VSS}   {OB LCLK VSS}
    MIAN MIBN 0.8 0.13 1  {SA OA VSS}     {SB OB VSS}
}
# the VALID NAND first: SA to VALID is the decision's path
set row_nl {
    MVN1 MVN2 1   0.13 1  {VALID SA NV}   {NV SB VSS}
    MJAN MJBN 0.5 0.13 1  {SAN SA VSS}    {SBN SB VSS}
    MON  MOBN 1   0.13 1  {OUT SAN VSS}   {OUTB SBN VSS}
    MKBN MKN  0.3 0.3  1  {OUTB OUT VSS}  {OUT OUTB VSS}
}

# centre: MEQ (OA | OB) over MEX (XA | XB), gates on LCLK joined by one Metal4 column up the
# centre line; both rings on VSS at both sides
set dx [device MEX sg13_lv_nmos $xc -1.9 1.0 0.13 1]
# MEQ's tails and stubs reach 0.45 um under its ring, MEX's gate pad 0.3 um over its own
set dq [device MEQ sg13_lv_nmos $xc [expr {[dict get $dx ymax] + 1.2}] 0.3 0.13 1 bottom 1 1]
set nbot [dict get $dx ymin]
set ntop [dict get $dq ymax]
set stubsL {}
set stubsR {}
# MEQ: tails down, Via2 on both at the same depth (the stubs leave in opposite directions)
dict with dq {
    set fy $flo
    set a [expr {$w / 2.0}]
    foreach k {0 1} net {OA OB} {
        set xk [expr {$cx + [lindex $sx $k]}]
        rect m1 [expr {$xk - 0.13}] $cy [expr {$xk + 0.13}] [expr {$cy - $a - 0.45}]
        cut via1 m1 m2 $xk [expr {$cy - $a - 0.3}] 0.2 0.2
        rect m2 [expr {$xk - 0.13}] [expr {$cy - $a - 0.15}] [expr {$xk + 0.13}] [expr {$cy - $fy - 0.45}]
        set y [expr {$cy - $fy - 0.3}]
        cut via2 m2 m3 $xk $y 0.2 0.2
        if {$k} { lappend stubsR [list $net $y $xk] } else { lappend stubsL [list $net $y $xk] }
    }
    rect m2 [expr {$cx - 0.1}] [expr {$gy - 0.1}] [expr {$cx + 0.1}] [expr {$gy + 0.65}]
    cut via2 m2 m3 $cx $gy 0.2 0.2
    cut via3 m3 m4 $cx $gy 0.2 0.4
    set yq $gy
    foreach s {-1 1} {
        set pd [ring_pad [expr {$cx + $s * $fx}] $cy VSS $s]
        if {$s < 0} { lappend stubsL $pd } else { lappend stubsR $pd }
    }
    set fxq $fx
}
# MEX: strips XA (left), XB (right), gate pads widened up and down the centre line
dict with dx {
    set p [expr {$l + 0.38}]
    # strips' Metal2 0.21 um clear of the gate pads' corners, widened outward for its area
    set h [expr {$w / 2.0 - 0.23}]
    foreach k {0 1} net {XA XB} {
        set xk [expr {$cx + ($k - 0.5) * $p}]
        set o [expr {$k ? 0.17 : -0.17}]
        rect m2 [expr {$xk - 0.13 * ($k ? 1 : -1)}] [expr {$cy - $h}] [expr {$xk + $o}] [expr {$cy + $h}]
        cut via2 m2 m3 $xk $cy 0.2 0.2
        if {$k} { lappend stubsR [list $net $cy $xk] } else { lappend stubsL [list $net $cy $xk] }
    }
    set gb [expr {2.0 * $cy - $gy}]
    rect m2 [expr {$cx - 0.1}] [expr {$gy - 0.1}] [expr {$cx + 0.1}] [expr {$gy + 0.65}]
    rect m2 [expr {$cx - 0.1}] [expr {$gb - 0.65}] [expr {$cx + 0.1}] [expr {$gb + 0.1}]
    cut via2 m2 m3 $cx $gy 0.2 0.2
    cut via3 m3 m4 $cx $gy 0.2 0.4
    rect m4 [expr {$cx - 0.15}] [expr {$gy - 0.15}] [expr {$cx + 0.15}] [expr {$yq + 0.15}]
    lappend drops [list LCLK $cx $gy $yq m4]
    foreach s {-1 1} {
        set pd [ring_pad [expr {$cx + $s * $fx}] [expr {$cy - 0.6}] VSS $s]
        if {$s < 0} { lappend stubsL $pd } else { lappend stubsR $pd }
    }
    set fxc [expr {max($fx, $fxq)}]
}
foreach side {-1 1} stubs [list $stubsL $stubsR] {
    set xd [expr {$xc + $side * ($fxc + $coff)}]
    foreach net [expr {$side < 0 ? {OA XA VSS} : {OB XB VSS}}] {
        set ylo 1e9; set yhi -1e9
        foreach st $stubs {
            lassign $st n y xs
            if {$n ne $net} continue
            rect m3 [expr {min($xs, $xd) - 0.15}] [expr {$y - 0.1}] [expr {max($xs, $xd) + 0.15}] [expr {$y + 0.1}] $net
            cut via2 m3 m2 $xd $y 0.2 0.2
            set ylo [expr {min($ylo, $y)}]; set yhi [expr {max($yhi, $y)}]
        }
        lappend drops [list $net $xd $ylo $yhi m2]
        set xd [expr {$xd + $side * $cpitch}]
    }
}
set d0 [expr {$fxc + $coff + 2 * $cpitch + 0.15 + 0.8}]
set dist(-1) $d0
set dist(1) $d0
# the inverters on OA and OB: their OA (OB) column next to the device, so that OA's tracks end
# there, then the supply's between it and SA's (SB's): SA, which falls as OA rises, had 1.7 fF to
# OA with its column beside OA's (0.67 fF so)
array set firstnet {MIAN {OA VSS} MIBN {OB VSS} MIAP {OA VDD} MIBP {OB VDD}}
proc place_row {table type cy align gdir dlayer distv} {
    upvar $distv dist
    set ylo 1e9; set yhi -1e9
    foreach {nl nr w l nf netl netr} $table {
        set small [expr {$w < 1.0}]
        foreach side {-1 1} name [list $nl $nr] nets [list $netl $netr] {
            if {$name eq ""} continue
            set hw [expr {$nf * ($l + 0.38) / 2.0 + 0.8}]
            set cx [expr {$::xc + $side * ($dist($side) + $hw)}]
            set dv [device X$name $type $cx $cy $w $l $nf $align $small $gdir]
            if {[llength $nets] == 3} { lappend nets VSS }
            set f [expr {[info exists ::firstnet($name)] ? $::firstnet($name) : ""}]
            set ext [wire_device $dv $side $dlayer {*}$nets $f]
            set dist($side) [expr {$ext + 0.8}]
            if {$side > 0} {
                # the two halves in mirror-image slots (a device of one net fewer on one side
                # gets the other's width): SA's and SB's tracks the same length
                set dm [expr {max($dist(-1), $dist(1))}]
                set dist(-1) $dm
                set dist(1) $dm
            }
            # a small device's strips leave its ring away from the channel (gdir: up to it)
            set ylo [expr {min($ylo, [dict get $dv ymin] - ($small && $gdir > 0 ? 1.3 : 0.2))}]
            set yhi [expr {max($yhi, [dict get $dv ymax] + ($small && $gdir < 0 ? 1.3 : 0.2))}]
        }
    }
    return [list $ylo $yhi]
}
lassign [place_row $row_nc sg13_lv_nmos 0.0 centre 1 m2 dist] ylo yhi
set ntop [expr {max($ntop, $yhi)}]
set nbot [expr {min($nbot, $ylo)}]
array set dist_nc [array get dist]

# ---- channel: one Metal3 track a level, supplies 0.6 um wide, signals 0.2 um (sw) ----
# The latch decides on a fraction of a millivolt, so OA and OB (and XA, XB) are mirror images:
# every level holds a net that is its own mirror image (over a span symmetric about the centre
# line) or a pair A|B, A's track on the left and B's, its mirror image, on the right. OA's
# connections on the left go to OA|OB, those on the right to OB2|OA2 1.7 um higher, and OB's
# likewise; the two levels are joined in the middle by a crossover (below). NT and LCLK, which
# move as the latch fires, at the top and the bottom of the channel.
# The logic (left and right of the core) shares the core's levels over other spans: a level holds
# nets left to right, each within its span. OUT, OUTB, VALID and NV, which cross the middle, have
# a track on each side (OUT< left, OUT> right) joined by a bridge over the core's upper row. OUT,
# OUTB, VALID and NV swing the whole supply: their levels at least 1.2 um apart (at 0.5 um,
# VALID's fall at reset took OUT 0.15 V under VSS at ff, through 10 fF).
set tracks {LCLK VSS OUT<|OA|OB|OUTB> OUTB<|OB2|OA2|OUT> VDD SA|SB VALID<|XA|XB|VALID>
            SAN|VOP|VON|SBN NV<|NT|NV>}
set bridged {NV OUT VALID OUTB}
# OA's and OB's levels apart from the supplies' (lateral capacitance)
set gap_o 1.0
# the first level over the lower row
set gap_n 0.8
set wide {VSS VDD NT}
# the signals' drops and tracks at the metals' minimum width, 0.2 um (their vias keep 0.3 um pads)
set sw 0.2
proc levels {tracks y} {
    set prev ""
    foreach lv $tracks {
        set nets [split $lv |]
        set tw $::sw
        foreach t $nets { if {$t in $::wide} { set tw 0.6 } }
        set gap [expr {$lv eq "OUTB<|OB2|OA2|OUT>" ? 1.5 : ($lv in {OUT<|OA|OB|OUTB> VDD} ? $::gap_o : 0.5)}]
        if {$prev ne ""} { set y [expr {$y + $gap}] }
        foreach t $nets {
            set ::ty($t) [expr {$y + $tw / 2.0}]
            set ::tw_($t) [expr {$t in $::wide ? 0.6 : $::sw}]
        }
        set y [expr {$y + $tw}]
        set prev $lv
    }
    return $y
}
set ych_top [expr {[levels $tracks [expr {$ntop + $gap_n}]] + 1.2}]
foreach {a b} {OUT VALID OUT OUTB OUTB VALID VALID NV} {
    foreach d {< >} {
        set g [expr {abs($ty($a$d) - $ty($b$d)) - 0.3}]
        if {$g < 1.2} { error "$a and $b $g um apart" }
    }
}
# the crossover: OA from the end of its left track (-g) up to OA2 (from +g2) on Metal4, OB from
# the end of its right track (+g) up to OB2 (from -g2) on Metal5 over it: both cross at ym, the
# middle of the two levels, and each path is the other's mirror image but for its metal. (OA and
# OB crossing at two heights 0.65 um apart, NT gave OA 0.004 fF more than OB and LCLK gave OB
# 0.002 fF more than OA, which put the decision at tt 0.1 mV off.) The Metal4 and Metal5 columns
# 0.6 um apart, not over each other (1.6 fF between OA and OB when they overlapped).
set g 1.0
set ob_trim 0.115
set g2 [expr {$g + 0.6}]
set y1 $ty(OA)
set y2 $ty(OA2)
set ym [expr {($y1 + $y2) / 2.0}]
foreach s {-1 1} {
    cut via3 m3 m4 [expr {$xc + $s * $g}] $y1 0.2 0.4
    cut via3 m3 m4 [expr {$xc + $s * $g2}] $y2 0.2 0.4
}
# OA: Metal4 up at -g, over at ym, up at +g2
rect m4 [expr {$xc - $g - 0.1}] $y1 [expr {$xc - $g + 0.1}] [expr {$ym + 0.1}]
rect m4 [expr {$xc - $g - 0.1}] [expr {$ym - 0.1}] [expr {$xc + $g2 + 0.1}] [expr {$ym + 0.1}]
rect m4 [expr {$xc + $g2 - 0.1}] [expr {$ym - 0.1}] [expr {$xc + $g2 + 0.1}] $y2
# OB: Metal5 up at +g, over at ym, up at -g2
cut via4 m4 m5 [expr {$xc + $g}] $y1 0.2 0.4
cut via4 m4 m5 [expr {$xc - $g2}] $y2 0.2 0.4
# the same Via4 and pads at OA's ends, as dummies
cut via4 m4 m5 [expr {$xc - $g}] $y1 0.2 0.4
cut via4 m4 m5 [expr {$xc + $g2}] $y2 0.2 0.4
rect m5 [expr {$xc + $g - 0.1}] $y1 [expr {$xc + $g + 0.1}] [expr {$ym + 0.1}]
rect m5 [expr {$xc - $g2 - 0.1}] [expr {$ym - 0.1}] [expr {$xc + $g + 0.1}] [expr {$ym + 0.1}]
rect m5 [expr {$xc - $g2 - 0.1}] [expr {$ym - 0.1}] [expr {$xc - $g2 + 0.1}] $y2
# Metal4 and Metal5 over the VSS track under the crossover and over the VDD track above it: they
# stand between it and LCLK's column under it and NT's bars over it, which move as the latch
# fires
foreach t {VSS VDD} {
    rect m4 [expr {$xc - 2.3}] [expr {$ty($t) - 0.15}] [expr {$xc + 2.3}] [expr {$ty($t) + 0.15}]
    rect m5 [expr {$xc - 2.3}] [expr {$ty($t) - 0.15}] [expr {$xc + 2.3}] [expr {$ty($t) + 0.15}]
    foreach x {-2.0 2.0} {
        cut via3 m3 m4 [expr {$xc + $x}] $ty($t) 0.2 0.3
        cut via4 m4 m5 [expr {$xc + $x}] $ty($t) 0.2 0.3
    }
}
set span(OA) [expr {$xc - $g}]
set span(OB) [expr {$xc + $g}]
set span(OA2) [expr {$xc + $g2}]
set span(OB2) [expr {$xc - $g2}]

# ---- upper row (pMOS), centre outward ----
# the input pair: one device of ten fingers, w 2 um, separate gates: D A A A A B B B B D (A: MI1
# on VOP, B: MI2 on VON, 4 x 2 um each; D: dummies on NT). Not common-centroid: a pair
# interleaved as ABBA cannot be wired as a mirror image (XA's strips and XB's would share their
# bars' span), and the mirror image is what keeps the systematic offset under 0.1 mV; the
# centroids lie 2.7 um apart, where a gradient of 1 mV/mm gives 3 uV.
set pw 2.0
set pl 0.3
set pp [expr {$pl + 0.38}]
set dp [device XPAIR sg13_lv_pmos $xc $ych_top $pw $pl 10 bottom 0 1 {conn_gates 0 viasrc 80 viadrn 80}]
set py [dict get $dp cy]
set pfx [dict get $dp fx]
# strips: XA 2 and 4, XB 6 and 8, NT the others. XA|XB on one bar over the centre line, NT on one
# under it; VOP|VON on the top gate pads; the dummies' bottom pads joined to the end strips in
# Metal2. Metal4 columns down to the channel: XA, VOP, NT at 0.9, 1.8, 2.7 um left of the ring,
# XB, VON, NT right of it.
set gt [dict get $dp gy]
set gb [expr {2.0 * $py - $gt}]
foreach {n k} {XA 1 VOP 2} { set col($n) [expr {$xc - $pfx - 0.9 * $k}] }
foreach {n k} {XB 1 VON 2} { set col($n) [expr {$xc + $pfx + 0.9 * $k}] }
set bar(NT) [expr {$py - 0.55}]
set bar(XA) [expr {$py + 0.55}]
set bar(XB) $bar(XA)
set bar(VOP) $gt
set bar(VON) $gt
for {set k 0} {$k <= 10} {incr k} {
    set xk [expr {$xc + ($k - 5) * $pp}]
    set net [expr {$k in {2 4} ? "XA" : ($k in {6 8} ? "XB" : "NT")}]
    cut via2 m2 m3 $xk $bar($net) 0.2 0.2
}
rect m3 [expr {$xc - $pfx - 2.85}] [expr {$bar(NT) - 0.1}] [expr {$xc + $pfx + 2.85}] [expr {$bar(NT) + 0.1}]
rect m3 [expr {$col(XA) - 0.15}] [expr {$bar(XA) - 0.1}] [expr {$xc - 1 * $pp + 0.15}] [expr {$bar(XA) + 0.1}] XA
rect m3 [expr {$xc + 1 * $pp - 0.15}] [expr {$bar(XB) - 0.1}] [expr {$col(XB) + 0.15}] [expr {$bar(XB) + 0.1}] XB
ring_pad [expr {$xc - $pfx}] $bar(NT) NT -1
ring_pad [expr {$xc + $pfx}] $bar(NT) NT 1
# gates: Metal2 pads lengthened away from the device (minimum area)
for {set f 0} {$f < 10} {incr f} {
    set xf [expr {$xc + ($f - 4.5) * $pp}]
    rect m2 [expr {$xf - 0.1}] [expr {$gt - 0.145}] [expr {$xf + 0.1}] [expr {$gt + 0.6}]
    rect m2 [expr {$xf - 0.1}] [expr {$gb - 0.6}] [expr {$xf + 0.1}] [expr {$gb + 0.145}]
    if {$f in {1 2 3 4 5 6 7 8}} { cut via2 m2 m3 $xf $gt 0.2 0.2 }
}
# the dummies' gates: their bottom pads over to the end strips (0 and 10, on NT like strip 1)
foreach s {-1 1} {
    set xs [expr {$xc + $s * 5 * $pp}]
    set xf [expr {$xc + $s * 4.5 * $pp}]
    rect m2 [expr {min($xs, $xf) - 0.13}] [expr {$gb - 0.1}] [expr {max($xs, $xf) + 0.13}] [expr {$gb + 0.25}]
    rect m2 [expr {$xs - 0.13}] [expr {$gb - 0.1}] [expr {$xs + 0.13}] $py
}
rect m3 [expr {$col(VOP) - 0.15}] [expr {$gt - 0.1}] [expr {$xc - 0.5 * $pp + 0.15}] [expr {$gt + 0.1}]
rect m3 [expr {$xc + 0.5 * $pp - 0.15}] [expr {$gt - 0.1}] [expr {$col(VON) + 0.15}] [expr {$gt + 0.1}]
foreach n {XA XB VOP VON} {
    cut via3 m3 m4 $col($n) $bar($n) 0.2 0.2
    lappend drops [list $n $col($n) $bar($n) $bar($n) m4]
}
foreach s {-1 1} {
    set xn [expr {$xc + $s * ($pfx + 2.7)}]
    cut via3 m3 m4 $xn $bar(NT) 0.2 0.2
    lappend drops [list NT $xn $bar(NT) $bar(NT) m4]
}

# name_left name_right w l nf  e g o b (left)  e g o b (right)
set row_pc {
    MP1  MP2  2.5 0.13 2  {XA OB OA NT}      {XB OA OB NT}
    MIAP MIBP 1.2 0.13 1  {SA OA VDD VDD}    {SB OB VDD VDD}
    MTL  MTR  2   0.13 4  {VDD LCLK NT VDD}  {VDD LCLK NT VDD}
}
set row_pl {
    MVP1 MVP2 1   0.13 1  {VALID SA VDD VDD} {VALID SB VDD VDD}
    MJAP MJBP 2   0.13 1  {SAN SA VDD VDD}   {SBN SB VDD VDD}
    MOBP MOP  3   0.13 1  {OUTB SA VDD VDD}  {OUT SB VDD VDD}
    MKBP MKP  0.3 0.3  1  {OUTB OUT VDD VDD} {OUT OUTB VDD VDD}
    {}   MCV  1   1    1  {}                 {VDD NV VDD VDD}
}
set d0 [expr {$pfx + 2.7 + 0.15 + 0.8}]
set dist(-1) $d0
set dist(1) $d0
set ptop [dict get $dp ymax]
lassign [place_row $row_pc sg13_lv_pmos $ych_top bottom -1 m4 dist] ylo yhi
set ptop [expr {max($ptop, $yhi)}]
# the bridges: a Metal4 column a net at each side of the core, Metal3 over the core's upper row.
# OUT and OUTB are each other's mirror images (OUT's column and level on the left are OUTB's on the
# right): SA and SB then see OUT and OUTB, which hold the last decision, alike (with OUT at one
# level on both sides, SA had 0.29 fF to OUT and SB 0.87 fF).
set k 0
foreach s {-1 1} { set dist($s) [expr {max($dist($s), $dist_nc($s)) + 0.15}] }
set colorder(-1) $bridged
set colorder(1) [string map {OUTB OUT OUT OUTB} $bridged]
foreach net $bridged {
    set yb [expr {$ptop + 1.0 + $k * 1.5}]
    set xe {}
    foreach s {-1 1} d {< >} {
        set xb [expr {$xc + $s * ($dist($s) + 0.9 * [lsearch $colorder($s) $net])}]
        set yt $ty($net$d)
        rect m4 [expr {$xb - $sw / 2}] [expr {min($yt, $yb) - 0.15}] [expr {$xb + $sw / 2}] [expr {max($yt, $yb) + 0.15}]
        cut via3 m3 m4 $xb $yb 0.2 0.3
        cut via3 m3 m4 $xb $yt 0.2 0.3
        lappend span($net$d) $xb
        lappend xe $xb
    }
    rect m3 [expr {[lindex $xe 0] - 0.15}] [expr {$yb - $sw / 2}] [expr {[lindex $xe 1] + 0.15}] [expr {$yb + $sw / 2}]
    incr k
}
set ybtop [expr {$yb + 0.15}]
foreach s {-1 1} { set dist($s) [expr {$dist($s) + 0.9 * ([llength $bridged] - 1) + 0.15 + 0.8}] }
# the logic beyond both core rows
array set dist_l [array get dist]
lassign [place_row $row_nl sg13_lv_nmos 0.0 centre 1 m2 dist] ylo yhi
if {$yhi > $ntop} { error "the logic's lower row over the core's" }
set nbot [expr {min($nbot, $ylo)}]
array set dist_n [array get dist]
array set dist [array get dist_l]
lassign [place_row $row_pl sg13_lv_pmos $ych_top bottom -1 m4 dist] ylo yhi
set ptop [expr {max($ptop, $yhi, $ybtop)}]
set xl [expr {$xc - max($dist(-1), $dist_n(-1))}]
set xr [expr {$xc + max($dist(1), $dist_n(1))}]

# ---- drops, then each track over the span of its connections ----
foreach dr $drops {
    lassign $dr net xd ylo yhi layer
    # OA's connections right of the centre line on OA2, OB's left of it on OB2
    if {($net eq "OA" && $xd > $xc) || ($net eq "OB" && $xd < $xc)} { set net ${net}2 }
    # the bridged nets: the track on the connection's side
    if {$net in $bridged} { set net $net[expr {$xd < $xc ? "<" : ">"}] }
    set yt $ty($net)
    if {$layer eq "m2"} {
        rect m2 [expr {$xd - $sw / 2}] [expr {$ylo - 0.15}] [expr {$xd + $sw / 2}] [expr {$yt + 0.15}] $net
        cut via2 m2 m3 $xd $yt 0.2 0.3
    } else {
        rect m4 [expr {$xd - $sw / 2}] [expr {min($yt, $ylo) - 0.15}] [expr {$xd + $sw / 2}] [expr {max($yhi, $yt) + 0.15}] $net
        cut via3 m3 m4 $xd $yt 0.2 0.3
    }
    lappend span($net) $xd
}
# every track over a span symmetric about the centre line: ports over the whole width, the others
# to their farthest connection. VOP and VON end at the pair's columns: run out to the edges, VON
# crossed MCV's columns (on the right only), took 0.07 fF more to ground than VOP and, kicked by
# NT as the latch fires, came 0.6 mV off VOP.
set xw [expr {max($xc - $xl, $xr - $xc)}]
# the supplies and the clock over the whole width; the outputs end at their farthest connection
set ports {VDD VSS LCLK}
foreach lv $tracks {
    set nets [split $lv |]
    foreach t $nets {
        set lo [expr {[tcl::mathfunc::min {*}$span($t)] - 0.3 - $xc}]
        set hi [expr {[tcl::mathfunc::max {*}$span($t)] + 0.3 - $xc}]
        if {[llength $nets] == 1} {
            set e [expr {$t in $ports ? $xw : max(-$lo, $hi)}]
            set x1 [expr {$xc - $e}]
            set x2 [expr {$xc + $e}]
        } else {
            set x1 [expr {$xc + $lo}]
            set x2 [expr {$xc + $hi}]
            # OA's crossing, on Metal4, has more to the substrate than OB's on Metal5: OB's
            # track runs on past the crossover by ob_trim, set on the extracted leaf: the input
            # that the latch decides as zero after a decision of either sign (by bisection) is
            # +0.006/+0.010 mV at tt, +0.072/-0.080 mV at ss, +0.033 mV at ff. Equal totals on
            # OA and OB are not enough: 0.005 fF more from OB to VDD alone moved it 0.06 mV.
            if {$t eq "OB"} { set x1 [expr {$x1 - $::ob_trim}] }
        }
        set h [expr {$tw_($t) / 2.0}]
        rect m3 $x1 [expr {$ty($t) - $h}] $x2 [expr {$ty($t) + $h}]
        set tx1($t) $x1
        set tx2($t) $x2
        if {![string match *> $t]} {
            pin m3 [expr {$t in {VON XB} ? $x2 - 0.5 : $x1 + 0.5}] $ty($t) [string trimright $t 2<]
        }
    }
    # the nets of one level, left to right: 0.5 um apart at least
    foreach a [lrange $nets 0 end-1] b [lrange $nets 1 end] {
        if {$tx2($a) + 0.5 > $tx1($b)} { error "tracks $a and $b overlap" }
    }
}
set xl [expr {$xc - $xw}]
set xr [expr {$xc + $xw}]

gds write $out/$top.gds
puts [format "ars_latch: %.2f x %.2f um; wire OA %.1f OB %.1f XA %.1f XB %.1f um" \
          [expr {$xr - $xl}] [expr {$ptop - $nbot}] $len(OA) $len(OB) $len(XA) $len(XB)]
quit -noprompt
