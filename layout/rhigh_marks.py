"""Adds the rhigh markers that Magic leaves out of its GDS: EXTBlock (111/0) and nSD (7/0).

    rhigh_marks.py GDS      (rewritten in place)

Drawn as the kit's rhigh PCell draws them around the body (PolyRes, 128/0): nSD 0.18 um beyond
the poly head, EXTBlock 0.2 um beyond the body's ends and as far as nSD along it.
"""
import sys

import klayout.db as db

POLYRES, GATPOLY, NSD, EXTBLOCK = (128, 0), (5, 0), (7, 0), (111, 0)

gds = sys.argv[1]
ly = db.Layout()
ly.read(gds)
um = lambda v: int(round(v / ly.dbu))
res, poly = ly.layer(*POLYRES), ly.layer(*GATPOLY)
nsd, ext = ly.layer(*NSD), ly.layer(*EXTBLOCK)
n = 0
for cell in ly.each_cell():
    bodies = db.Region(cell.shapes(res))
    if bodies.is_empty():
        continue
    heads = db.Region(cell.shapes(poly))
    for body in bodies.each():
        b = body.bbox()
        # the poly around this body: its heads run along y (the current's direction)
        p = (heads & db.Region(b.enlarged(0, um(1.0)))).bbox()
        cell.shapes(nsd).insert(p.enlarged(um(0.18), um(0.18)))
        cell.shapes(ext).insert(db.Box(b.left - um(0.2), p.bottom - um(0.18),
                                       b.right + um(0.2), p.top + um(0.18)))
        n += 1
ly.write(gds)
print('rhigh markers: %d bodies in %s' % (n, gds))
