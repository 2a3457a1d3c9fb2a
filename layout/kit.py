# Drawing helpers shared by the core's cells (klayout.db, the kit's SG13_dev PCells).
import math
import os
import re
import klayout.db as db

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'M1': (8, 0), 'V1': (19, 0),
          'M2': (10, 0), 'V2': (29, 0), 'M3': (30, 0), 'V3': (49, 0), 'M4': (50, 0),
          'V4': (66, 0), 'M5': (67, 0), 'TV1': (125, 0), 'TM1': (126, 0),
          'NWell': (31, 0), 'pSD': (14, 0)}
METALS = ['M1', 'M2', 'M3', 'M4', 'M5', 'TM1']
# via between METALS[k] and METALS[k+1]: layer, size, space, enclosures below and above
VIAS = [('V1', .19, .22, .05, .05), ('V2', .19, .22, .05, .05), ('V3', .19, .22, .05, .05),
        ('V4', .19, .22, .05, .05), ('TV1', .42, .42, .1, .42)]
MINW = {'M2': .4, 'M3': .4, 'M4': .4, 'M5': .8, 'TM1': 1.8}   # min area; TopVia1 pads

def rect(c, layer, x1, y1, x2, y2):
    c.shapes(c.layout().layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


ARRAY_SPACE = {'V1': .29, 'V2': .29, 'V3': .29, 'V4': .29}   # V*.b1: arrays over 3 x 3


def cuts(c, layer, box, size, space):
    """As many square cuts of one size as fit in box, centred; returns their number. An
    array of more than 3 x 3 vias gets the wider array space in y (V*.b1)."""
    n = [max(1, int((d + space) // (size + space))) for d in (box.width(), box.height())]
    sy = space
    if layer in ARRAY_SPACE and min(n) > 3:
        sy = ARRAY_SPACE[layer]
        n[1] = max(1, int((box.height() + sy) // (size + sy)))
    x0 = on_grid(box.center().x - (n[0] * (size + space) - space) / 2)
    y0 = on_grid(box.center().y - (n[1] * (size + sy) - sy) / 2)
    for i in range(n[0]):
        for j in range(n[1]):
            x, y = x0 + i * (size + space), y0 + j * (size + sy)
            rect(c, layer, x, y, x + size, y + size)
    return n[0] * n[1]


def on_grid(v, grid=0.005):
    """v on the kit's drawing grid (5 nm)."""
    return round(round(v / grid) * grid, 4)


def grow(box, w):
    """box widened to w in each direction where it is narrower, its edges on the 5 nm grid."""
    dx, dy = max(0, (w - box.width()) / 2), max(0, (w - box.height()) / 2)
    if not dx and not dy:
        return box
    b = box.enlarged(dx, dy)
    g = 0.005
    return db.DBox(math.floor(b.left / g + 1e-6) * g, math.floor(b.bottom / g + 1e-6) * g,
                   math.ceil(b.right / g - 1e-6) * g, math.ceil(b.top / g - 1e-6) * g)


def stack(c, box, lo, hi, inset=0):
    """Metal pads from lo to hi over box, and the vias between them, inset from the box's edges
    (so that stacks may abut); returns the number of cuts in each via layer, lowest first."""
    k0, k1 = METALS.index(lo), METALS.index(hi)
    for k in range(k0, k1 + 1):
        b = grow(box, MINW.get(METALS[k], 0))
        rect(c, METALS[k], b.left, b.bottom, b.right, b.top)
    n = []
    for k in range(k0, k1):
        v, size, space, elo, ehi = VIAS[k]
        lo_, hi_ = (grow(box, MINW.get(METALS[m], 0)) for m in (k, k + 1))
        n.append(cuts(c, v, lo_.enlarged(-elo - inset, -elo - inset)
                      & hi_.enlarged(-ehi - inset, -ehi - inset), size, space))
    return n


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
    """Prints the squares and resistance of a straight strap from the kit's sheet resistance
    (metal 'M1-M5': a stack whose layers carry it in parallel); returns the resistance."""
    if not RSQ:
        RSQ.update(sheet_resistances()[1])
    sq = length / width
    if '-' in metal:                           # a stack, 'M1-M5': its layers in parallel
        lo, hi = (METALS.index(m) for m in metal.split('-'))
        rsq = 1 / sum(1 / RSQ[m] for m in METALS[lo:hi + 1])
    else:
        rsq = RSQ[metal]
    print('%-36s %-6s %6.2f um x %5.2f um: %6.2f sq, %7.3f ohm' %
          (name, metal, length, width, sq, sq * rsq))
    return sq * rsq


def via_drop(name, lo, hi, counts):
    """Prints the resistance of a via stack from lo to hi (counts from stack(), cuts a layer)
    from the kit's resistance a cut; returns it."""
    if not RPV:
        itf = sheet_resistances()[0]
        for line in open(itf):
            m = re.match(r'\s*VIA\s+(\w+).*RPV=([\d.]+)', line)
            if m:
                RPV[m.group(1)] = float(m.group(2))
    names = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']
    k0 = METALS.index(lo)
    r = sum(RPV[names[k0 + i]] / n for i, n in enumerate(counts))
    print('%-36s %s-%s via cuts %s: %7.3f ohm' % (name, lo, hi, '/'.join(map(str, counts)), r))
    return r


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
RPV = {}


def report_paths(cell, out):
    """Prints the squares and resistance of each path whose resistance matters (design review
    D7): out holds ('strap', name, metal, length, width) and ('via', name, lo, hi, counts)."""
    itf, rsq = sheet_resistances()
    print('%s paths (D7), sheet resistances (ohm/sq) from %s: %s' % (cell, os.path.basename(itf), rsq))
    for kind, *a in out:
        (strap if kind == 'strap' else via_drop)(*a)




# --- The two stages' common lower half: supply decaps on an emitter plane and an npn13G2 pair
QX, QY = (20.0, 45.0), 88.0          # the pair's origins (first emitter of each unit)
BAND = (73.6, 84.6)                  # emitter plane under the emitters (Metal2 to Metal5)
TAPS = (83.8, 84.5)                  # Metal1 strip over the substrate ties, under the plane


def decaps(c, dc1, dc2, rdc, gnd):
    """Supply decap at a coil's supply end: dc2 (vdd through rdc to dd, its top plate) at the
    origin, dc1 (vdd) to its right, tops at y = 73, on a common bottom plate that the emitter
    plane (Metal2 to Metal5, y in BAND, labelled gnd: the stage's own ground) joins; rdc turned
    between them."""
    place(c, 'cmim', {'w': '%gu' % dc2, 'l': '%gu' % dc2}, 0, 73.0 - dc2)
    place(c, 'cmim', {'w': '%gu' % dc1, 'l': '%gu' % dc1}, 85.0, 73.0 - dc1)
    pc, t = place(c, 'rppd', {'w': '%gu' % rdc[0], 'l': '%gu' % rdc[1]}, 79.5, 40.0, 90)
    hl, hr = sorted(pins(c, pc, t), key=lambda b: b.left)
    rect(c, 'M1', 75.5, hl.bottom, hl.right, hl.top)
    stack(c, db.DBox(75.5, hl.bottom, 78.3, hl.top), 'M1', 'TM1')
    rect(c, 'TM1', 72.5, hl.bottom, 78.3, hl.top)                  # dd: dc2's top plate
    rect(c, 'M1', hr.left, hr.bottom, 83.0, hr.top)
    stack(c, db.DBox(80.2, hr.bottom, 83.0, hr.top), 'M1', 'TM1')
    rect(c, 'TM1', 80.2, hr.bottom, 85.5, hr.top)                  # vdd: dc1's top plate
    rect(c, 'M5', -0.6, BAND[0], 137.6, BAND[1])
    stack(c, db.DBox(-0.6, BAND[0] + 0.9, 137.6, BAND[1]), 'M2', 'M5')
    label(c, 'M2', 0, BAND[1] - 2, 4, BAND[1], gnd)


def npn_pair(c, name, nx, ytop=99.5):
    """Two npn13G2 units side by side at QX, QY: each emitter bar straight down on a Metal2
    strap as wide as the unit onto the emitter plane; each collector strip up through Metal2
    (two 9 um pieces: M2.f wants 0.6 um beside the wide emitter plane over 10 um) to a Metal3 to
    TopMetal1 stack (y 89.8 to 91.9) under the collector bus; substrate ties under each unit
    (LU.b), joined by a Metal1 strip (y in TAPS) out to the left edge and labelled vss there:
    the substrate's own net, with no via up to the emitter plane above it (two grounds that
    both tap the substrate extract as one); the bases joined between the units and taken up
    by one narrow Metal1 strap at x 40.2 to 41.7 to ytop (a Metal1 to Metal5 stack in its last
    1.7 um), 2.4 um from the collectors.
    Returns the emitter straps, as ('strap', name, metal, length, width) for strap()."""
    out = []
    for i, x in enumerate(QX):
        place(c, 'npn13G2', {'Nx': nx}, x, QY)
        rect(c, 'M2', x - 0.925, BAND[1] - 0.5, x + 17.575, QY - 0.785)    # emitter strap
        out.append(('strap', '%s%s emitter to emitter plane' % (name, 'ab'[i]), 'M2',
                    QY - 0.785 - BAND[1], 18.5))
        for x1, x2 in ((x - 0.925, x + 8.075), (x + 8.575, x + 17.575)):
            rect(c, 'M2', x1, QY + 1.02, x2, QY + 1.46)
            cuts(c, 'V1', db.DBox(x1 + 0.05, QY + 1.075, x2 - 0.05, QY + 1.405), .19, .22)
            cuts(c, 'V2', db.DBox(x1 + 0.05, QY + 1.075, x2 - 0.05, QY + 1.405), .19, .22)
        rect(c, 'M3', x - 0.925, QY + 1.02, x + 17.575, 91.9)
        stack(c, db.DBox(x - 0.925, 89.8, x + 17.575, 91.9), 'M3', 'TM1')
        for k in range(7):
            xt = x - 0.8 + 3.0 * k
            place(c, 'ptap1', {}, xt, 83.75)
        rect(c, 'pSD', x - 0.85, 83.7, x + 18.1, QY - 3.2)                # one p+ region
    rect(c, 'M1', 0.0, TAPS[0], QX[1] + 17.9, TAPS[1])                 # the ties: vss
    label(c, 'M1', 0.0, TAPS[0], 4.0, TAPS[1], 'vss')
    rect(c, 'M1', 37.625, QY - 1.26, 44.025, QY - 1.02)
    rect(c, 'M1', 40.2, QY - 1.26, 41.7, ytop)
    stack(c, db.DBox(40.2, ytop - 1.7, 41.7, ytop), 'M1', 'M5')
    return out


def main(name, draw):
    """Draws one cell into build/layout/NAME.gds (run from the project's root)."""
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    ly.dbu = 0.001
    draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/%s.gds' % name)
    print('wrote build/layout/%s.gds' % name)
