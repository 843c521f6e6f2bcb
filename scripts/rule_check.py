"""The project's own check of two IHP SG13G2 rules on drawn GDS: LU.b and the wide-metal spacing.

    rule_check.py GDS TOP [GDS TOP ...]
    rule_check.py --netlist NETLIST [--gds-dir build/layout]

The second form checks DIR/CELL.gds for every .subckt CELL in NETLIST (in sign-off, the extracted
leaves of the configuration, $SIGNOFF_NETLIST), so that no listed leaf goes unchecked.

LU.b: every part of an N+ area outside NWell lies within 20 um of a substrate tie. As in the kit's
deck (ihp-sg13g2.drc): N+ is Activ not under pSD or nSD.block, the substrate is the layout's
extent less NWell and PWell.block, a tap is Activ under pSD in the substrate. Unlike the deck, a tap
ties only where a Cont under Metal1 lands on it, distance is Euclidean (circle, not octagon), and
every part of an N+ area counts (the deck passes an area that touches the 20 um zone anywhere).

Wide-metal spacing (M1.e/f, Mn.e/f, TM2.bR): the space from a line wider than W, over a parallel
run above RUN, is at least S. Gaps come from a shielded space check of the whole layer; one counts
where the part of its edge on the wide line faces the other edge over more than RUN.

Prints per-leaf figures, their sums (lub_violations, wide_metal_violations) and a line per
violation. Exits 2 when a check can't run: a missing, empty or garbled GDS, a missing top cell, a
netlist that can't be read or names no cell.
"""
import math
import os
import sys

import klayout.db as db

# layer/datatype, from the kit's sg13g2.lyp
ACTIV, CONT, NSD_BLOCK, METAL1, PSD, NWELL, PWELL_BLOCK = (1, 0), (6, 0), (7, 21), (8, 0), (14, 0), (31, 0), (46, 21)

LUB_UM = 20.0
CIRCLE_POINTS = 360          # inscribed polygon: under 1 nm short of the circle at 20 um

# layer, name, rule, then (wider than, parallel run above, min space) in um
WIDE_RULES = [
    ((8, 0), 'Metal1', 'M1.e', 0.30, 1.0, 0.22),
    ((8, 0), 'Metal1', 'M1.f', 10.0, 10.0, 0.60),
]
for _n, _ld in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_RULES += [(_ld, 'Metal%d' % _n, 'M%d.e' % _n, 0.39, 1.0, 0.24),
                   (_ld, 'Metal%d' % _n, 'M%d.f' % _n, 10.0, 10.0, 0.60)]
WIDE_RULES.append(((134, 0), 'TopMetal2', 'TM2.bR', 5.0, 50.0, 5.0))


class CantRun(Exception):
    pass


def load(gds, top):
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:       # missing, empty or garbled file
        raise CantRun('cannot read %s: %s' % (gds, str(e).strip().splitlines()[0]))
    cell = ly.cell(top)
    if cell is None:
        names = ', '.join(sorted(c.name for c in ly.each_cell())) or 'none'
        raise CantRun('%s has no cell %s (cells: %s)' % (gds, top, names))
    if cell.bbox().empty():
        raise CantRun('cell %s in %s holds no shapes' % (top, gds))
    return ly, cell


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def seg_dist(p, a, b):
    dx, dy = b.x - a.x, b.y - a.y
    L2 = dx * dx + dy * dy
    t = 0.0 if L2 == 0 else max(0.0, min(1.0, ((p.x - a.x) * dx + (p.y - a.y) * dy) / L2))
    return math.hypot(p.x - a.x - t * dx, p.y - a.y - t * dy)


def dist_to(p, polys):
    best = math.inf
    for poly in polys:
        if poly.inside(p):
            return 0.0
        for e in poly.each_edge():
            best = min(best, seg_dist(p, e.p1, e.p2))
    return best


def um_box(b, dbu):
    return '(%.3f, %.3f)-(%.3f, %.3f) um' % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)


def check_lub(ly, cell, leaf):
    """N+ areas outside NWell with a part beyond 20 um of a contacted p+ substrate tap."""
    dbu = ly.dbu
    activ = region(ly, cell, ACTIV)
    psd = region(ly, cell, PSD)
    sub = db.Region(cell.bbox()) - region(ly, cell, NWELL) - region(ly, cell, PWELL_BLOCK)
    nplus = (activ - (psd + region(ly, cell, NSD_BLOCK))) & sub
    ptap = (activ & psd) & sub
    ties = ptap.interacting(region(ly, cell, CONT) & region(ly, cell, METAL1) & ptap)
    r = LUB_UM / dbu
    circle = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                                  round(r * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
                         for i in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    beyond = nplus - reach
    tie_polys = list(ties.each())
    lines = []
    for area in nplus.interacting(beyond).each():
        part = beyond & db.Region(area)
        far = max(dist_to(pt, tie_polys) for poly in part.each() for pt in poly.each_point_hull()) * dbu
        far_s = 'no substrate tie in the cell' if math.isinf(far) else 'farthest corner %.2f um from a tie' % far
        lines.append('LU.b %s: N+ area %s, part beyond %g um of a substrate tie %s, %s'
                     % (leaf, um_box(area.bbox(), dbu), LUB_UM, um_box(part.bbox(), dbu), far_s))
    return lines


def overlap(seg, other):
    """Length of seg projected onto other, within other's extent."""
    dx, dy = other.p2.x - other.p1.x, other.p2.y - other.p1.y
    L = math.hypot(dx, dy)
    if L == 0:
        return 0.0
    t1 = ((seg.p1.x - other.p1.x) * dx + (seg.p1.y - other.p1.y) * dy) / L
    t2 = ((seg.p2.x - other.p1.x) * dx + (seg.p2.y - other.p1.y) * dy) / L
    return max(0.0, min(max(t1, t2), L) - max(min(t1, t2), 0.0))


def gap_polygon(a, b):
    """The space between two facing edges, over their common run (Manhattan), else the pair's quad."""
    if a.dx() == 0 and b.dx() == 0:
        y0, y1 = max(min(a.y1, a.y2), min(b.y1, b.y2)), min(max(a.y1, a.y2), max(b.y1, b.y2))
        if y1 > y0:
            return db.Polygon(db.Box(min(a.x1, b.x1), y0, max(a.x1, b.x1), y1))
    if a.dy() == 0 and b.dy() == 0:
        x0, x1 = max(min(a.x1, a.x2), min(b.x1, b.x2)), min(max(a.x1, a.x2), max(b.x1, b.x2))
        if x1 > x0:
            return db.Polygon(db.Box(x0, min(a.y1, b.y1), x1, max(a.y1, b.y1)))
    return db.EdgePair(a, b).polygon(0)


def check_wide(ly, cell, leaf):
    """Gaps narrower than the wide-line space, beside a wide line over a long enough run."""
    dbu = ly.dbu
    found = {}      # layer name -> list of (gap polygon, space, run, rule)
    for ld, name, rule, wide_um, run_um, space_um in WIDE_RULES:
        metal = region(ly, cell, ld)
        half = round(wide_um / dbu) // 2
        wide = metal.sized(-half).sized(half)          # the parts wider than wide_um
        if wide.is_empty():
            continue
        wide_edges = wide.edges()
        run_min = round(run_um / dbu) + 1              # above run_um on the 1 nm grid
        pairs = metal.space_check(round(space_um / dbu), False, db.Region.Euclidian,
                                  None, None, None, True)
        for ep in pairs.each():
            best = 0.0
            for a, b in ((ep.first, ep.second), (ep.second, ep.first)):
                for seg in (db.Edges([a]) & wide_edges).each():
                    best = max(best, overlap(seg, b), overlap(b, seg))
            if best >= run_min:
                found.setdefault(name, []).append(
                    (gap_polygon(ep.first, ep.second), ep.distance() * dbu, best * dbu, rule, space_um))
    lines = []
    for name, items in found.items():
        gaps = db.Region([g for g, *_ in items]).merged()
        for gap in gaps.each():
            hit = [it for it in items if db.Region(it[0]).interacting(db.Region(gap)).count()]
            space = min(it[1] for it in hit)
            run = max(it[2] for it in hit)
            rules = ', '.join(sorted({'%s (min %.2f um)' % (it[3], it[4]) for it in hit}))
            lines.append('%s %s %s: space %.3f um beside a wide line over a run of %.3f um at %s'
                         % (rules, leaf, name, space, run, um_box(gap.bbox(), dbu)))
    return lines


def leaves_of(netlist, gds_dir):
    """(GDS, TOP) for each subcircuit defined in a SPICE netlist."""
    try:
        with open(netlist) as f:
            names = [ln.split()[1] for ln in f if ln.lower().startswith('.subckt') and len(ln.split()) > 1]
    except OSError as e:
        raise CantRun('cannot read netlist %s: %s' % (netlist, e.strerror))
    if not names:
        raise CantRun('netlist %s defines no subcircuit' % netlist)
    return [(os.path.join(gds_dir, n + '.gds'), n) for n in dict.fromkeys(names)]


USAGE = 'usage: rule_check.py GDS TOP [GDS TOP ...] | --netlist NETLIST [--gds-dir DIR]'


def main(argv):
    try:
        if argv[:1] == ['--netlist']:
            opts = dict(zip(argv[0::2], argv[1::2]))
            if len(argv) % 2 or set(opts) - {'--netlist', '--gds-dir'}:
                print(USAGE, file=sys.stderr)
                return 2
            pairs = leaves_of(opts['--netlist'], opts.get('--gds-dir', 'build/layout'))
        elif len(argv) < 2 or len(argv) % 2:
            print(USAGE, file=sys.stderr)
            return 2
        else:
            pairs = list(zip(argv[0::2], argv[1::2]))
        results = []
        for gds, top in pairs:
            ly, cell = load(gds, top)
            results.append((top, check_lub(ly, cell, top), check_wide(ly, cell, top)))
    except CantRun as e:        # no figure at all, not even the leaves read before
        print('rule_check: %s' % e, file=sys.stderr)
        return 2
    for top, lub, wide in results:
        for line in lub + wide:
            print(line)
        print('lub_violations_%s = %d' % (top, len(lub)))
        print('wide_metal_violations_%s = %d' % (top, len(wide)))
    print('lub_violations = %d' % sum(len(r[1]) for r in results))
    print('wide_metal_violations = %d' % sum(len(r[2]) for r in results))
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
