#!/usr/bin/env python3
# kit_rules: two SG13G2 kit rules measured on each top cell of the GDS files given.
import math
import sys

import klayout.db as db

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)
LU_B = 20.0
# (rule, layer name, GDS layer, space, width above, run above)
SPACING = [('M1.e', 'Metal1', (8, 0), 0.22, 0.3, 1.0), ('M1.f', 'Metal1', (8, 0), 0.6, 10.0, 10.0)]
for _n, _l in ((2, 10), (3, 30), (4, 50), (5, 67)):
    SPACING += [('M%d.e' % _n, 'Metal%d' % _n, (_l, 0), 0.24, 0.39, 1.0),
                ('M%d.f' % _n, 'Metal%d' % _n, (_l, 0), 0.6, 10.0, 10.0)]
SPACING.append(('TM2.bR', 'TopMetal2', (134, 0), 5.0, 5.0, 50.0))


def region(cell, gds):
    li = cell.layout().find_layer(*gds)
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))


def lu_b(cell):
    """Farthest distance (um) of any N+ point outside an n-well from a substrate tie: None when
    there is no N+ area, inf when there is no tie."""
    dbu = cell.layout().dbu
    activ, psd = region(cell, ACTIV), region(cell, PSD)
    extent = db.Region(cell.bbox().enlarged(db.Vector(1, 1) * int(100 / dbu)))
    pwell = extent - region(cell, NWELL) - region(cell, PWELL_BLOCK)
    nplus = (activ - psd - region(cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    # bisect on the radius of a 64-gon inscribed in the circle (it errs long: at most 0.12 %)
    def covered(r):
        pts = [db.Point(round(r / dbu * math.cos(2 * math.pi * i / 64)),
                        round(r / dbu * math.sin(2 * math.pi * i / 64))) for i in range(64)]
        return (nplus - ties.minkowski_sum(db.Polygon(pts))).is_empty()
    box = (nplus + ties).bbox()
    lo, hi = 0.0, math.hypot(box.width(), box.height()) * dbu * 1.01 + 0.01
    while hi - lo > 0.002:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    return hi


def spacing(cell, gds, space, width, run):
    """(violations, worst space in um or None, nearest space within 2 x space or None)."""
    dbu = cell.layout().dbu
    metal = region(cell, gds).merged()
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    pairs = metal.separation_check(wide, int(round(2 * space / dbu)), False, db.Metrics.Euclidian,
                                   None, int(round(run / dbu)) + 1, None)
    near = [ep for ep in pairs.each() if ep.distance() > 0]
    bad = db.EdgePairs([ep for ep in near if ep.distance() < round(space / dbu)])
    nearest = min((ep.distance() for ep in near), default=None)
    count = bad.polygons().merged().count()
    return count, (nearest * dbu if nearest is not None else None)


def check(path):
    """Prints one line per rule per top cell; returns True when all hold."""
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:                       # missing, unreadable or garbled
        print('%s: cannot read: %s' % (path, str(e).splitlines()[0] if str(e) else type(e).__name__))
        return False
    tops = ly.top_cells()
    if not tops:
        print('%s: no top cell' % path)
        return False
    ok = True
    for cell in tops:
        d = lu_b(cell)
        good = d is None or d <= LU_B
        text = ('no N+ area outside an n-well' if d is None else
                'farthest N+ inf um from a substrate tie (none drawn)' if math.isinf(d) else
                'farthest N+ %.2f um from a substrate tie' % d)
        print('%s LU.b: %s (limit %g um) %s' % (cell.name, text, LU_B, 'pass' if good else 'FAIL'))
        ok &= good
        for rule, name, gds, space, width, run in SPACING:
            n, nearest = spacing(cell, gds, space, width, run)
            text = ('%d violations, worst space %.3f um' % (n, nearest) if n else
                    '0 violations, nearest space %.3f um' % nearest if nearest is not None else
                    '0 violations, none within %g um' % (2 * space))
            print('%s %s: %s (%g um beside %s wider than %g um, run above %g um) %s'
                  % (cell.name, rule, text, space, name, width, run, 'FAIL' if n else 'pass'))
            ok &= n == 0
    return ok


def main(argv):
    if not argv:
        print('usage: kit_rules.py FILE.gds ...')
        print('kit_rules: FAIL')
        return 2
    ok = all([check(p) for p in argv])
    print('kit_rules: %s' % ('pass' if ok else 'FAIL'))
    return 0 if ok else 1


if __name__ == '__main__':
    sys.exit(main(sys.argv[1:]))
