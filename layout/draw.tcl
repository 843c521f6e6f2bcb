# Drawing primitives that every leaf's layout script sources (from the project root): snapping to
# the kit's 5 nm grid, a rectangle, a via with its two pads, a pin label. No device generation here:
# each leaf places the kit's generators itself.

# coordinates in um, on the 5 nm grid
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
# a rectangle; with a net whose entry exists in ::len, its length adds to that net's wire length
# (the latch sums OA/OB and XA/XB to match them)
proc rect {layer x1 y1 x2 y2 {net ""}} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
    if {[info exists ::len($net)]} { set ::len($net) [expr {$::len($net) + max(abs($x2 - $x1), abs($y2 - $y1))}] }
}
# a square cut of the contact type, centred at x y, with metal pads of side pad on both layers
proc cut {type lo hi x y {s 0.2} {pad 0.4}} {
    rect $lo [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
    rect $hi [expr {$x - $pad/2}] [expr {$y - $pad/2}] [expr {$x + $pad/2}] [expr {$y + $pad/2}]
    rect $type [expr {$x - $s/2}] [expr {$y - $s/2}] [expr {$x + $s/2}] [expr {$y + $s/2}]
}
proc pin {layer x y name} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
}
