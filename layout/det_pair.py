# det_pair drawn from the kit's PCells (klayout.db); draw(layout) returns the cell.
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import rect, stack, label, place, pins, strap, sheet_resistances, cuts  # noqa: E402

P = 6.7        # unit pitch (the npn13G2 Nx=1 PCell is 6.7 um wide)
N = 40         # units a side, in two rows of N
Y1 = 5.5       # row centres at +-Y1; the base straps run between the rows


def row(c, t, pattern):
    """One row of N units under transformation t. pattern[i] is 'A' or 'B'; the side of
    pattern[0] has the near straps (emitter above the row, base below it)."""
    near = pattern[0]
    xe = N / 2 * P + .5                       # strap ends
    for i, s in enumerate(pattern):
        x = (i - (N - 1) / 2) * P
        pc = c.layout().create_cell('npn13G2', 'SG13_dev', {'Nx': 1})
        c.insert(db.DCellInstArray(pc.cell_index(), t * db.DCplxTrans(1, 0, False, x, 0)))
        ye, yb = ((4.3, 5.5), (-5.1, -3.9)) if s == near else ((5.9, 7.1), (-7.1, -5.9))

        def r(layer, x1, y1, x2, y2):
            b = t * db.DBox(x1, y1, x2, y2)
            rect(c, layer, b.left, b.bottom, b.right, b.top)
        r('M1', x - .4, 1.0, x + .4, 1.6)                  # collector to the vcol strap
        r('M2', x - .5, 0, x + .5, 7.1)                    # emitter up past both straps
        stack(c, t * db.DBox(x - .5, ye[0], x + .5, ye[1]), 'M2', 'M3')
        r('M1', x - .8, -7.1, x - .2, -1.1)               # base down past both straps
        stack(c, t * db.DBox(x - .8, yb[0], x - .2, yb[1]), 'M1', 'M2')
    for layer, y1, y2, ext in (('M1', 1.5, 2.95, 0), ('M3', 4.3, 5.5, -5), ('M3', 5.9, 7.1, 5),
                               ('M2', -5.1, -3.9, 0), ('M2', -7.1, -5.9, 0)):
        b = t * db.DBox(-xe + min(ext, 0), y1, xe + max(ext, 0), y2)
        rect(c, layer, b.left, b.bottom, b.right, b.top)


def draw(layout):
    itf, rsq = sheet_resistances()
    c = layout.create_cell('det_pair')
    xe = N / 2 * P + .5
    # --- the units: ABBA in each row, the rows mirrored (point symmetry about the origin)
    row(c, db.DCplxTrans(1, 0, False, 0, Y1), 'ABBA' * (N // 4))
    row(c, db.DCplxTrans(1, 180, False, 0, -Y1), 'BAAB' * (N // 4))
    # row ends: eA joined on the left, eB on the right (Metal4); vcol joined on both (Metal1)
    for sx in (-1, 1):
        ys = (-12.6, -11.4, 9.8, 11.0) if sx < 0 else (-11.0, -9.8, 11.4, 12.6)
        x1, x2 = sx * (xe + 3), sx * (xe + 5)
        rect(c, 'M4', x1, ys[0], x2, 12.6 if sx > 0 else 11.0)
        stack(c, db.DBox(min(x1, x2), ys[0], max(x1, x2), ys[1]), 'M3', 'M4')
        stack(c, db.DBox(min(x1, x2), ys[2], max(x1, x2), ys[3]), 'M3', 'M4')
        rect(c, 'M1', sx * xe, -8.45, sx * (xe + 2), 8.45)
    # --- sinks: 20 a side above row 1, A on the left, B on the right (mirrored)
    for j in range(N):
        x = (j - (N - 1) / 2) * P
        place(c, 'nmos', {'w': '2u', 'l': '2u', 'ng': 1}, x - 1.34, 14.0)
        rect(c, 'M1', x - 1.27, 13.4, x - 1.11, 14.1)        # drain down to eA or eB
        stack(c, db.DBox(x - 1.35, 13.0, x - .85, 13.5), 'M1', 'M2')
        rect(c, 'M2', x - 1.35, 9.8, x - .85, 13.5)
        yv = (9.8, 11.0) if j < N // 2 else (11.4, 12.6)
        stack(c, db.DBox(x - 1.35, yv[0], x - .85, yv[1]), 'M2', 'M3')
        rect(c, 'GatPoly', x - 1.0, 15.9, x + 1.0, 16.6)     # gate contact to ndet
        cuts(c, 'Cont', db.DBox(x - .85, 16.3, x + .85, 16.46), .16, .18)
        rect(c, 'M1', x - .9, 16.25, x + .9, 16.51)
        cuts(c, 'V1', db.DBox(x - .85, 16.285, x + .85, 16.475), .19, .22)
        rect(c, 'M1', x + 1.11, 15.9, x + 1.27, 17.0)        # source up to vss
        place(c, 'ptap1', {}, x + P / 2 - .39, 17.01)
    rect(c, 'M2', -xe, 16.15, xe, 16.6)                       # ndet
    label(c, 'M2', -xe, 16.15, -xe + 2, 16.6, 'ndet')
    # vss: top strap, strip under row 2, strip at the bottom, joined at both sides
    yb = -81.0
    rect(c, 'M1', -xe - 8, 16.9, xe + 8, 17.9)
    rect(c, 'M1', -xe - 8, -14.0, xe + 8, -13.0)
    rect(c, 'M1', -xe - 8, yb, xe + 8, yb + 1)
    for sx in (-1, 1):
        rect(c, 'M1', sx * (xe + 6), yb, sx * (xe + 8), 17.9)
    for j in range(0, N, 2):
        x = (j - (N - 1) / 2) * P
        place(c, 'ptap1', {}, x + P / 2 - .39, -13.89)
        place(c, 'ptap1', {}, x + P / 2 - .39, yb + .11)
    label(c, 'M1', -xe - 8, yb, -xe - 4, yb + 1, 'vss')

    # --- caps in one row under the units, mirrored: chA cfA cinA ccol cinB cfB chB
    ytop = -15.6                                               # MIM tops
    def cap(w, xc, y=ytop):
        pc, t = place(c, 'cmim', {'w': '%gu' % w, 'l': '%gu' % w}, xc - w / 2, y - w)
    def vss_tab(x):                                            # bottom plate (M5) up to vss
        rect(c, 'M5', x - 1, ytop + .5, x + 1, -13.0)
        stack(c, db.DBox(x - 1, -14.0, x + 1, -13.0), 'M1', 'M5')
    CIN, CH, CF, CSH = 44.7, 36.5, 18.3, 5.3
    xs = {'cin': 18.85 + 2 + CIN / 2 + .6, 'cf': 18.85 + 2 + CIN + 1.2 + 2 + CF / 2 + .6}
    xs['ch'] = xs['cf'] + CF / 2 + .6 + 2 + CH / 2 + .6
    cap(CH, 0)                                                 # ccol: top plate vcol
    rect(c, 'TM1', -.9, ytop - 1, .9, -7.0)
    stack(c, db.DBox(-.5, -8.45, .5, -7.0), 'M1', 'TM1')       # onto row 2's vcol strap
    for x in (-10, 10):
        vss_tab(x)
    for sx, s in ((-1, 'A'), (1, 'B')):
        # hold cap: top plate e, up to row 2's e strap
        xc = sx * xs['ch']
        cap(CH, xc)
        ye = (-12.6, -11.4) if s == 'A' else (-11.0, -9.8)
        rect(c, 'TM1', xc - .9, ytop - 1, xc + .9, ye[1])
        stack(c, db.DBox(xc - .9, ye[0], xc + .9, ye[1]), 'M3', 'TM1')
        vss_tab(xc - sx * 10)
        # input cap: bottom plate b, up to the base strap between the rows; top plate the RF pin
        xc = sx * xs['cin']
        cap(CIN, xc)
        yb_ = (0.4, 1.6) if s == 'A' else (-1.6, -0.4)
        rect(c, 'M5', xc - 1, ytop, xc + 1, yb_[1])
        stack(c, db.DBox(xc - 1, yb_[0], xc + 1, yb_[1]), 'M2', 'M5')
        # filter cap: top plate det, down to the filter resistor (eA or eB to deta or detb)
        xc = sx * xs['cf']
        cap(CF, xc)
        vss_tab(xc)
        pc, t = place(c, 'rppd', {'w': '1u', 'l': '3.6u'}, xc - .5, -40.0)
        ph = pins(c, pc, t)
        stack(c, ph[1], 'M1', 'TM1')                           # top head: det
        rect(c, 'TM1', xc - .9, ph[1].bottom - .75, xc + .9, ytop - CF + 1)
        label(c, 'TM1', xc - .9, ph[1].bottom - .75, xc + .9, ph[1].top + .75, 'det' + s.lower())
        stack(c, ph[0], 'M1', 'TM1')                           # bottom head: e, from the hold cap
        xh = sx * (xs['ch'] - CH / 2 + .5)
        rect(c, 'TM1', min(xh, xc), ph[0].bottom - .75, max(xh, xc), ph[0].top + .75)
        # base feed rbA/rbB from vdet, under the input cap, its b head under a tab of the plate
        xc = sx * xs['cin']
        pc, t = place(c, 'rppd', {'w': '0.5u', 'l': '9.4u'}, sx * 36.0, -65.0, 90, sx > 0)
        ph = sorted(pins(c, pc, t), key=lambda b: abs(b.center().x))
        stack(c, ph[1], 'M1', 'M5')
        rect(c, 'M5', sx * 44.5, -68.9, sx * 47.0, ytop - CIN)
        stack(c, ph[0], 'M1', 'M2')
        rect(c, 'M2', ph[0].left, ph[0].bottom, -ph[0].left, ph[0].top)      # vdet
        if s == 'A':
            label(c, 'M2', -1, ph[0].bottom, 1, ph[0].top, 'vdet')
        # bleed: 200 kohm, heads at the outer end: top head e (Metal4 from the row joint), other vss
        pc, t = place(c, 'rppd', {'w': '0.5u', 'l': '96u', 'b': 3}, sx * 128.0, -75.0, 270, sx > 0)
        ph = pins(c, pc, t)
        stack(c, ph[1], 'M1', 'M4')
        xj = sx * (xe + 4)
        rect(c, 'M4', xj - 1, ph[1].bottom, xj + 1, 11.0 if sx < 0 else 12.6)
        rect(c, 'M4', min(xj, ph[1].center().x), ph[1].bottom, max(xj, ph[1].center().x), ph[1].top)
        rect(c, 'M1', ph[0].left, yb, ph[0].right, ph[0].top)
    # REF side: its ratioed shunt cap (top plate bB) under the base feed, left of the base tab
    # (the termination and the REF pin hold the mirrored place); bottom plate down to vss
    xsh, ysh = 38.65, -66.5
    cap(CSH, xsh, ysh)
    rect(c, 'TM1', xsh + CSH / 2 - .9, -68.7, 47.0, -66.9)
    stack(c, db.DBox(44.5, -68.7, 47.0, -66.9), 'M5', 'TM1')
    rect(c, 'M5', xsh - 1, yb, xsh + 1, ysh - CSH)
    stack(c, db.DBox(xsh - 1, yb, xsh + 1, yb + 1), 'M1', 'M5')
    # RF side: RF pin on the input cap
    rect(c, 'TM1', -31, -68, -29, ytop - CIN + 1)
    label(c, 'TM1', -31, -68, -29, -66, 'rfout')
    # REF side: the REF termination under the input cap; REF pin on its head
    pc, t = place(c, 'rppd', {'w': '10u', 'l': '1.85u'}, 52.0, -69.5)
    ph = pins(c, pc, t)
    stack(c, ph[1], 'M1', 'TM1')
    rect(c, 'TM1', 56.1, ph[1].bottom - .75, 57.9, ytop - CIN + 1)
    label(c, 'TM1', 56.1, ph[1].bottom - .75, 57.9, ph[1].top + .75, 'refin')
    # its return on its own pin, vssr, below the REF pin: Metal1 as wide as the head, clear of
    # the vss strip (the tone's return current stays off the detectors' ground)
    ret = db.DBox(ph[0].left, yb + 2.5, ph[0].right, ph[0].top)
    stack(c, ret, 'M1', 'M2')
    label(c, 'M1', 56.0, yb + 2.5, 58.0, yb + 3.5, 'vssr')
    # collector supply: 100 ohm rppd from vdd under the collector cap
    pc, t = place(c, 'rppd', {'w': '8u', 'l': '2.81u'}, -4.0, -58.0)
    ph = pins(c, pc, t)
    stack(c, ph[1], 'M1', 'TM1')
    rect(c, 'TM1', -.9, ph[1].bottom - .75, .9, ytop - CH + 1)
    rect(c, 'M1', -1, -63.5, 1, ph[0].top)
    label(c, 'M1', -1, -63.5, 1, -62.5, 'vdd')

    # --- resistance of the straps, from the kit's sheet resistances
    print('det_pair straps (none critical but the REF return, in series with 55 ohm; the others'
          ' carry at most 0.4 mA), sheet resistances'
          ' (ohm/sq) from %s: %s' % (os.path.basename(itf), rsq))
    for s in 'AB':
        strap('e%s strap, each row' % s, 'M3', 2 * xe + 5, 1.2)
        strap('e%s row joint' % s, 'M4', 23.6, 2.0)
        strap('vcol strap, each row (%s side)' % s, 'M1', xe, 1.45)
    strap('REF termination head to vssr pin', 'M1-M2', ret.height(), ret.width())
    return c


if __name__ == '__main__':
    from kit import main
    main('det_pair', draw)
