# det_pair drawn from the kit's PCells (klayout.db); draw(layout) returns the cell.
import os
import re
import klayout.db as db

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'V1': (19, 0),
          'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0), 'M4': (50, 0),
          'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
# via between METALS[k] and METALS[k+1]: layer, size, space, enclosures below and above
VIAS = [('V1', .19, .22, .05, .05), ('V2', .19, .22, .05, .05), ('V3', .19, .22, .05, .05),
        ('V4', .19, .22, .05, .05), ('TV1', .42, .42, .1, .42)]
MINW = {'M2': .4, 'M3': .4, 'M4': .4, 'M5': .8, 'TM1': 1.8}   # min area; TopVia1 pads

P = 6.7        # unit pitch (the npn13G2 Nx=1 PCell is 6.7 um wide)
N = 40         # units a side, in two rows of N
Y1 = 5.5       # row centres at +-Y1; the base straps run between the rows


def rect(c, layer, x1, y1, x2, y2):
    c.shapes(c.layout().layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(c, layer, box, size, space):
    """As many square cuts of one size as fit in box, centred."""
    n = [max(1, int((d + space) // (size + space))) for d in (box.width(), box.height())]
    x0 = box.center().x - (n[0] * (size + space) - space) / 2
    y0 = box.center().y - (n[1] * (size + space) - space) / 2
    for i in range(n[0]):
        for j in range(n[1]):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            rect(c, layer, x, y, x + size, y + size)


def grow(box, w):
    """box widened to w in each direction where it is narrower."""
    dx, dy = max(0, (w - box.width()) / 2), max(0, (w - box.height()) / 2)
    return box.enlarged(dx, dy)


def stack(c, box, lo, hi):
    """Metal pads from lo to hi over box, and the vias between them."""
    k0, k1 = METALS.index(lo), METALS.index(hi)
    for k in range(k0, k1 + 1):
        b = grow(box, MINW.get(METALS[k], 0))
        rect(c, METALS[k], b.left, b.bottom, b.right, b.top)
    for k in range(k0, k1):
        v, size, space, elo, ehi = VIAS[k]
        lo_, hi_ = (grow(box, MINW.get(METALS[m], 0)) for m in (k, k + 1))
        cuts(c, v, lo_.enlarged(-elo, -elo) & hi_.enlarged(-ehi, -ehi), size, space)


def label(c, metal, x1, y1, x2, y2, name):
    """A port: metal, its pin shape (purpose 2) and its text (purpose 25)."""
    ln, _ = LAYERS[metal]
    rect(c, metal, x1, y1, x2, y2)
    b = db.DBox(x1, y1, x2, y2)
    c.shapes(c.layout().layer(ln, 2)).insert(b)
    c.shapes(c.layout().layer(ln, 25)).insert(db.DText(name, db.DTrans(b.center())))


def place(c, name, params, x, y, rot=0, mirror=False):
    """One kit PCell (SG13_dev), parameters as strings; returns its transformation."""
    pc = c.layout().create_cell(name, 'SG13_dev', params)
    t = db.DCplxTrans(1, rot, mirror, x, y)
    c.insert(db.DCellInstArray(pc.cell_index(), t))
    return pc, t


def pins(c, pc, t, layer=(8, 2)):
    """The PCell's pin shapes on a layer, in c's coordinates, bottom-left first."""
    li = c.layout().layer(*layer)
    bs = [t * s.dbox for s in pc.shapes(li).each()]
    return sorted(bs, key=lambda b: (round(b.center().y, 2), b.center().x))


def strap(name, metal, length, width):
    """Squares and resistance of a straight strap from the kit's sheet resistance."""
    sq = length / width
    print('%-28s %-3s %6.1f um x %4.2f um: %6.1f sq, %6.2f ohm' %
          (name, metal, length, width, sq, sq * RSQ[metal]))


def sheet_resistances():
    itf = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                       'ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf')
    names = {'Metal%d' % k: 'M%d' % k for k in range(1, 6)}
    names['TopMetal1'] = 'TM1'
    rsq = {}
    for line in open(itf):
        m = re.match(r'\s*CONDUCTOR\s+(\w+).*RPSQ=([\d.]+)', line)
        if m and m.group(1) in names:
            rsq[names[m.group(1)]] = float(m.group(2))
    return itf, rsq


RSQ = {}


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
    global RSQ
    itf, RSQ = sheet_resistances()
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
    CIN, CH, CF, CSH = 44.7, 36.5, 18.3, 6.4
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
    # RF side: its ratioed shunt cap (top plate bA) beside the base tab; RF pin on the input cap
    xc = -xs['cin']
    cap(CSH, -60.8, -64.6)
    rect(c, 'TM1', -58.5, -68.7, -44.5, -66.9)
    stack(c, db.DBox(-47.0, -68.7, -44.5, -66.9), 'M5', 'TM1')
    rect(c, 'M5', -61.8, yb, -59.8, -64.6 - CSH)
    stack(c, db.DBox(-61.8, yb, -59.8, yb + 1), 'M1', 'M5')
    rect(c, 'TM1', -31, -68, -29, ytop - CIN + 1)
    label(c, 'TM1', -31, -68, -29, -66, 'rfout')
    # REF side: the 50 ohm termination under the input cap; REF pin on its head
    pc, t = place(c, 'rppd', {'w': '10u', 'l': '1.65u'}, 52.0, -69.5)
    ph = pins(c, pc, t)
    stack(c, ph[1], 'M1', 'TM1')
    rect(c, 'TM1', 56.1, ph[1].bottom - .75, 57.9, ytop - CIN + 1)
    label(c, 'TM1', 56.1, ph[1].bottom - .75, 57.9, ph[1].top + .75, 'refin')
    rect(c, 'M1', 56.0, yb, 58.0, ph[0].top)
    # collector supply: 100 ohm rppd from vdd under the collector cap
    pc, t = place(c, 'rppd', {'w': '8u', 'l': '2.81u'}, -4.0, -58.0)
    ph = pins(c, pc, t)
    stack(c, ph[1], 'M1', 'TM1')
    rect(c, 'TM1', -.9, ph[1].bottom - .75, .9, ytop - CH + 1)
    rect(c, 'M1', -1, -63.5, 1, ph[0].top)
    label(c, 'M1', -1, -63.5, 1, -62.5, 'vdd')

    # --- resistance of the straps, from the kit's sheet resistances
    print('det_pair straps (none critical; each carries at most 0.4 mA), sheet resistances'
          ' (ohm/sq) from %s: %s' % (itf, RSQ))
    for s in 'AB':
        strap('e%s strap, each row' % s, 'M3', 2 * xe + 5, 1.2)
        strap('e%s row joint' % s, 'M4', 23.6, 2.0)
        strap('vcol strap, each row (%s side)' % s, 'M1', xe, 1.45)
    return c


if __name__ == '__main__':
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    ly.dbu = 0.001
    cell = draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/det_pair.gds')
    print('wrote build/layout/det_pair.gds')
