# bias drawn from the kit's PCells (klayout.db); draw(layout) returns the cell.
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import rect, stack, label, place, report_paths, on_grid  # noqa: E402

# Device sizes, as in spice/bias.sp (um). Each MOS is drawn as pieces of ng fingers of the width
# given here; LVS adds the pieces' widths. Magic extracts every finger as its own PSP instance
# (one model evaluation a Newton iteration in every bench), so the mirrors' fingers are as wide
# as the kit's PMOS card keeps its current per width: against a 10 um finger at equal VGS and
# VDS, L = 1 um at MPE's 2.5 uA a finger, tt, 27 C: 1.009 at 8 um, 0.994 at 12, 0.944 at 16,
# 0.682 at 20, 0.497 at 22 um (L = 4 um: 0.995 at 12, 0.909 at 22). A mirror's master and slaves
# keep one finger width (10.0 to 11.065 um: within 0.3 %); the NMOS card rises with the finger
# width (0.910 at 5 um, 0.975 at 8 um against 10 um, L = 8 um), so MNE keeps 0.8 of MN0's, as
# the first drawing's 4 and 5 um had it.
# (piece's finger width, ng) per piece
MIRROR4 = {'MP0': ('pg', 'pg', [(10.0, 2)] * 2), 'MPA': ('ba', 'pg', [(10.0, 2)] * 2),   # 40 = 2 x 2 x 10
           'MPB': ('pb', 'pb', [(10.0, 2)] * 2),                                        # 40
           'MPK': ('x', 'pg', [(10.75, 3)] * 2),                                        # 64.5 = 2 x 3 x 10.75
           'MP1': ('x', 'pb', [(11.06, 2), (11.065, 2)] * 4)}                           # 177 = 4 x 2 (11.06 + 11.065)
HALF4 = 'D K A D C D B D'.split()        # the L = 4 PMOS row: this half, then mirrored
KEY4 = {'A': 'MP0', 'B': 'MPA', 'C': 'MPB', 'K': 'MPK', 'D': 'MP1'}
HALF1 = 'V E V N V E V V'.split()                           # L = 1 PMOS, half a row, mirrored
NMOS8 = 'A B E B A'.split()              # MN0 (A), MN1 (B), MNE (E), symmetric
CX, CF = 58.0, 57.75       # quarters of Cx (116 um) and Cf1/Cf2 (115.5 um): MIM.g allows 5625 um^2 a MIM
PITCH = 0.8                # channel track pitch (Metal3, 0.3 wide)
GAP = 0.9                  # between pieces in a row (their gate vias sit 0.55 um outside the active)
YB = 122.0                 # row I: bottom of the source buses
YA = 124.6 + 0.5           # row I: the pieces' source edge

GNETS = ['rb', 'vss', 'bn', 'x', 'pb', 'bk', 'ba', 'pg', 'iref', 'de1', 'pe', 'det_en', 'ndet',
         'det_enb', 'vdet', 'vr', 'pcmp', 'vb1', 'vb2']


class Bias:
    def __init__(self, layout):
        self.ly = layout
        self.c = layout.create_cell('bias')
        self.stubs = []        # (channel, net, x, y): Metal2 from (x, y) to the net's track
        self.m4 = []           # occupied Metal4: (x1, y1, x2, y2, net)
        self.chan = {}         # channel: {net: y}
        self.span = {}         # (channel, net): [x, ...]
        self.out = []          # paths for report_paths

    # --- primitives
    def r(self, layer, x1, y1, x2, y2):
        rect(self.c, layer, x1, y1, x2, y2)

    def via(self, lower, x, y):
        """One cut from Metal`lower` up one level at (x, y), 0.29 um pads on both metals."""
        names = ['M1', 'M2', 'M3', 'M4', 'M5']
        v = ['V1', 'V2', 'V3', 'V4'][lower - 1]
        self.r(v, x - .095, y - .095, x + .095, y + .095)
        for m in (names[lower - 1], names[lower]):
            self.r(m, x - .145, y - .145, x + .145, y + .145)

    def claim(self, x1, y1, x2, y2, net):
        self.m4.append((min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def free(self, x1, y1, x2, y2, space=0.5):
        """No Metal4 within space, of any net (two cuts of one net must not overlap either)."""
        for a, b, c, d, _ in self.m4:
            if a - space < x2 and x1 < c + space and b - space < y2 and y1 < d + space:
                return False
        return True

    # --- MOS pieces: local frame with the active from y = 0 (source bus side) to wf (gate side)
    def mos(self, kind, wf, l, ng, x, y0, down, nets, bus, ch):
        """A kit MOS of ng fingers of wf at (x, y0), mirrored about y0 when down. Gate: poly bar
        beyond the active, contacts, Metal1, and a via 0.55 um left of the active. Sources go to
        the bus (local y -3.1 to -0.6) when their net is the bus's, drains and gates (and other
        sources) get Metal2 stubs toward the channel. Returns the right edge."""
        d, g, s = nets
        T = db.DCplxTrans(1, 0, down, x, y0)
        pc = self.ly.create_cell(kind, 'SG13_dev', {'w': '%gu' % (wf * ng), 'l': '%gu' % l, 'ng': str(ng)})
        self.c.insert(db.DCellInstArray(pc.cell_index(), T))
        m1 = self.ly.layer(8, 0)
        xs = sorted({round(sh.dbox.center().x, 3) for sh in pc.shapes(m1).each() if sh.dbox.height() > 0.9 * wf})
        po = self.ly.layer(5, 0)
        gates = sorted({(round(sh.dbox.left, 3), round(sh.dbox.right, 3)) for sh in pc.shapes(po).each()})
        aw = pc.dbbox().right if kind == 'nmos' else pc.dbbox().right - 0.31

        lr, lv = self.framed(T)

        xg = xs[0] - 0.7
        lr('GatPoly', xg - 0.15, wf + 0.18, max(gates[-1][1], sum(gates[-1]) / 2 + 0.15), wf + 0.58)
        for cx in [xg] + [(a + b) / 2 for a, b in gates]:
            lr('Cont', cx - .08, wf + .30, cx + .08, wf + .46)
        lr('M1', xg - 0.145, wf + 0.25, (gates[-1][0] + gates[-1][1]) / 2 + 0.13, wf + 0.51)
        p = lv(1, xg, wf + 0.38)
        self.stubs.append((ch, g, p.x, p.y))
        for i, sx in enumerate(xs):
            net = s if i % 2 == 0 else d
            if net == bus:
                lr('M1', sx - 0.08, -0.7, sx + 0.08, 0.05)
            else:
                p = lv(1, sx, on_grid(wf / 2))
                self.stubs.append((ch, net, p.x, p.y))
        return x + aw

    def tap(self, kind, x, y0, h, down):
        """A kit ntap1 or ptap1, 1 um wide and h tall, its Metal1 down to the bus."""
        T = db.DCplxTrans(1, 0, down, x, y0)
        pc = self.ly.create_cell(kind, 'SG13_dev', {'w': '1u', 'l': '%gu' % h})
        self.c.insert(db.DCellInstArray(pc.cell_index(), T))
        b = T * db.DBox(0.08, -0.7, 0.92, 0.3)
        self.r('M1', b.left, b.bottom, b.right, b.top)
        return x + 1.0

    def bus(self, x1, x2, y0, down, lo='M1', hi='M2'):
        """Source bus from x1 to x2: local y -3.1 to -0.6."""
        yb = (y0 + 0.6, y0 + 3.1) if down else (y0 - 3.1, y0 - 0.6)
        stack(self.c, db.DBox(x1, yb[0], x2, yb[1]), lo, hi)
        return yb

    def row(self, items, x, y0, down, bus, ch, kind):
        """items: ('tap',) or (nets, wf, l, ng), left to right from x; returns the row's left and
        right edges and its tallest finger."""
        x0, h = x, max(it[1] for it in items if it[0] != 'tap')
        for it in items:
            if it[0] == 'tap':
                x = self.tap('ntap1' if kind == 'pmos' else 'ptap1', x, y0, h, down) + GAP
            else:
                nets, wf, l, ng = it
                x = self.mos(kind, wf, l, ng, x, y0, down, nets, bus, ch) + GAP
        return x0, x - GAP, h

    def framed(self, T):
        """Rectangle and via helpers in a local frame T: lr(layer, x1, y1, x2, y2), lv(lower, x, y)."""
        def lr(layer, x1, y1, x2, y2):
            b = T * db.DBox(x1, y1, x2, y2)
            self.r(layer, b.left, b.bottom, b.right, b.top)

        def lv(lower, xx, yy):
            p = T * db.DPoint(xx, yy)
            self.via(lower, p.x, p.y)
            return p
        return lr, lv

    # --- HBT units (npn13G2 Nx=1) at 6.7 um pitch: local frame with the collector toward the
    # channel (+y) and the substrate ties and emitter strap at local y -4.3 to -3.45
    def hbts(self, units, x0, y0, down, ch):
        """units: list of (c, b) nets, or None for a dummy (collector, base and emitter on vss)."""
        T = db.DCplxTrans(1, 0, down, 0, y0)

        lr, lv = self.framed(T)
        xs = []
        for i, u in enumerate(units):
            x = x0 + 3.35 + 6.7 * i
            xs.append(x)
            pc = self.ly.create_cell('npn13G2', 'SG13_dev', {'Nx': 1})
            self.c.insert(db.DCellInstArray(pc.cell_index(), T * db.DCplxTrans(1, 0, False, x, 0)))
            lr('M2', x - 0.6, -4.3, x + 0.6, -0.6)                # emitter down to the strap
            lr('M1', x - 0.4, 1.0, x + 0.4, 1.65)                 # collector pad
            pcol = lv(1, x, 1.45)
            lr('M1', x - 1.65, -1.26, x - 0.9, -1.02)             # base out to its via
            lr('M1', x - 1.65, -1.335, x - 1.355, -0.945)
            pb = lv(1, x - 1.5, -1.14)
            if u is None:
                lr('M2', x - 0.145, 0.6, x + 0.145, 1.45)          # collector onto the emitter
                lr('M2', x - 1.645, -4.3, x - 1.355, -1.14)        # base down to the strap
            else:
                self.stubs.append((ch, u[0], pcol.x, pcol.y))
                self.stubs.append((ch, u[1], pb.x, pb.y))
            for xt in (x - 2.75, x + 0.45):
                self.c.insert(db.DCellInstArray(
                    self.ly.create_cell('ptap1', 'SG13_dev', {}).cell_index(),
                    T * db.DCplxTrans(1, 0, False, xt, -4.25)))
        xe = x0 + 6.7 * len(units)
        lr('pSD', x0, -4.3, xe, -3.2)
        b = T * db.DBox(x0, -4.3, xe, -3.45)
        stack(self.c, b, 'M1', 'M2')
        return xs, b

    # --- channels
    def channel(self, name, y0, nets):
        self.chan[name] = {n: y0 + i * PITCH for i, n in enumerate(nets)}
        return y0 + (len(nets) - 1) * PITCH

    def route_stubs(self, ydrop=None):
        """Metal2 stubs to their tracks; for channel 'G' from above, the stubs stop at ydrop and
        go on as Metal4 (a via stack there)."""
        for ch, net, x, y in self.stubs:
            yt = self.chan[ch][net]
            if ch == 'G' and ydrop is not None and y > yt + 0.5 and y > ydrop:
                self.r('M2', x - 0.145, ydrop, x + 0.145, y)
                self.via(2, x, ydrop)
                self.via(3, x, ydrop)
                self.r('M3', x - 0.145, ydrop - 0.26, x + 0.145, ydrop + 0.26)   # M3.d
                self.r('M4', x - 0.145, yt, x + 0.145, ydrop)
                self.via(3, x, yt)
                self.claim(x - 0.145, yt - 0.145, x + 0.145, ydrop + 0.145, net)
            else:
                self.r('M2', x - 0.145, min(y, yt), x + 0.145, max(y, yt))
                self.via(2, x, yt)
            self.span.setdefault((ch, net), []).append(x)

    def vertical(self, net, x, ya, yb, top_via=True):
        """Metal4 from the net's track at ya to its track at yb (vias at both ends)."""
        self.r('M4', x - 0.15, min(ya, yb) - 0.145, x + 0.15, max(ya, yb) + 0.145)
        self.via(3, x, ya)
        if top_via:
            self.via(3, x, yb)
        self.claim(x - 0.15, min(ya, yb) - 0.145, x + 0.15, max(ya, yb) + 0.145, net)

    def find_x(self, net, ya, yb, lo, hi, near):
        cands = sorted((lo + 0.1 * k for k in range(int((hi - lo) / 0.1) + 1)), key=lambda v: abs(v - near))
        for x in cands:
            if self.free(x - 0.15, min(ya, yb) - 0.145, x + 0.15, max(ya, yb) + 0.145):
                return round(x, 3)
        raise RuntimeError('no Metal4 column for %s between %g and %g' % (net, lo, hi))

    def tracks(self):
        """Each track from its leftmost to its rightmost stub or vertical."""
        for (ch, net), xs in self.span.items():
            y = self.chan[ch][net]
            x1, x2 = min(xs), max(xs)
            if x2 - x1 < 0.6:
                x2 = x1 + 0.6
            self.r('M3', x1 - 0.15, y - 0.15, x2 + 0.15, y + 0.15)


def draw(layout):
    b = Bias(layout)
    c = b.c

    # ================= caps: Cf1, Cf2, Cx, each four MIM quarters on one vss plane (Metal5)
    def cap(q, x0):
        for i in range(2):
            for j in range(2):
                place(c, 'cmim', {'w': '%gu' % q, 'l': '%gu' % q}, x0 + i * (q + 1.2), 0.6 + j * (q + 1.2))
        s = 2 * q + 1.2
        b.r('TM1', x0 + 0.02, 0.62, x0 + s - 0.02, 0.6 + s - 0.02)     # the four top plates joined
        return x0, x0 + s, 0.6 + s
    caps = {'cf1': cap(CF, 0.6)}
    caps['cf2'] = cap(CF, caps['cf1'][1] + 2.4)
    caps['cx'] = cap(CX, caps['cf2'][1] + 2.4)
    W = caps['cx'][1] + 0.6
    b.r('M5', 0, 0, W, 120.8)                                        # vss plane under all three

    # ================= row I: QR QB QA QB | MPF | Rfeed | L = 1 PMOS (B) | L = 4 PMOS array (A)
    # QR, QB QA QB between dummies, under Rcomp's rb end (rb: Rcomp's 124 kOhm against its
    # capacitance, a pole of the loop), their emitter strap and ties on vss
    units = [None, ('x', 'rb'), ('pb', 'bk'), ('ba', 'ba'), ('pb', 'bk'), None]
    xq = 2.0
    _, strap_q = b.hbts(units, xq, YB + 4.3, False, 'G')
    xq2 = xq + 6.7 * len(units)
    b.r('M5', 0, 0, xq2 + 0.5, YB + 2.6)                               # vss plane reaches the strap
    for k in range(3):
        stack(c, db.DBox(xq + 2 + 12 * k, strap_q.bottom, xq + 10 + 12 * k, strap_q.top), 'M2', 'M5')
    # MPF: follower, gate x, source (and its n-well) bn, drain vss: 5 pieces of 2 x 10 um, L 0.5
    x = xq2 + 2.5
    items = [('tap',)] + [(('vss', 'x', 'bn'), 10.0, 0.5, 2)] * 5 + [('tap',)]
    l0, r0, h = b.row(items, x, YA, False, 'bn', 'G', 'pmos')
    b.r('NWell', l0 - 0.4, YA - 0.4, r0 + 0.4, YA + h + 0.4)
    b.bus(x - 1.1, r0 + 0.3, YA, False)
    b.stubs.append(('G', 'bn', x - 0.85, YB + 1.25))                 # the bn bus up to its track
    # Rfeed: 3 kOhm from vdd to bn, along the bus line
    xr = r0 + 1.5 + 11.2 + 0.43
    place(c, 'rppd', {'w': '1u', 'l': '11.2u'}, xr, YB + 1.75, 90)
    b.r('M1', r0 + 0.3, YB + 0.6, xr - 11.2 - 0.13, YB + 2.75)       # bn head
    xb0 = xr + 1.8
    b.r('M1', xr + 0.13, YB + 0.6, xb0 + 0.5, YB + 2.75)             # vdd head
    # B: MPE, MPN, MPV interdigitated (symmetric), then MPC, MPEU, MPCU; vdd well and bus.
    # Fingers of 10 and 11 um, the widest the PMOS card allows (MPV's 220 um in 20 fingers).
    dev1 = {'E': (('pe', 'pe', 'vdd'), 10.0), 'N': (('ndet', 'pe', 'vdd'), 10.0),
            'V': (('vdet', 'pe', 'vdd'), 11.0)}
    seq = HALF1 + HALF1[::-1]
    items = [('tap',)] + [(dev1[k][0], dev1[k][1], 1.0, 2) for k in seq[:8]] + [('tap',)] \
        + [(dev1[k][0], dev1[k][1], 1.0, 2) for k in seq[8:]] + [('tap',)] \
        + [(('pcmp', 'pcmp', 'vdd'), 4.0, 2.0, 1), (('pe', 'det_en', 'vdd'), 1.0, 0.13, 1),
           (('pcmp', 'det_en', 'vdd'), 1.0, 0.13, 1), ('tap',)]
    lB, rB, hB = b.row(items, xb0, YA, False, 'vdd', 'G', 'pmos')
    # A: one row of 16 pieces, mirror-symmetric (common centroid; a gradient across the row
    # reaches all five alike), its stubs up to channel G like B's
    xa = rB + 3.0

    def taps(seq):                       # n-well ties between groups of three: 16 um at most (LU.a)
        return sum(([('tap',)] + seq[i:i + 3] for i in range(0, len(seq), 3)), []) + [('tap',)]
    count = {k: 0 for k in MIRROR4}

    def piece(key):
        name = KEY4[key]
        d, g, ws = MIRROR4[name]
        wf, ng = ws[count[name]]
        count[name] += 1
        return ((d, g, 'vdd'), wf, 4.0, ng)
    rowa = taps([piece(k) for k in HALF4 + HALF4[::-1]])
    assert all(count[k] == len(MIRROR4[k][2]) for k in count)
    lA, rA, hA = b.row(rowa, xa, YA, False, 'vdd', 'G', 'pmos')
    b.r('NWell', lB - 0.4, YA - 0.4, rA + 0.4, YA + max(hA, hB) + 0.4)
    b.bus(lB - 0.3, rA + 0.3, YA, False)                              # vdd: B and A
    # vdd plane (Metal5) over B and A, 22.75 um tall (Slt.c: 30 um without slits; 14.5 um would
    # give 1.29 ohm to B's far end): this part over the rows, the rest over channel G once x's
    # stack is placed (a notch round it); stacks every 20 um onto the bus
    ytop = (None, 121.6 + 22.75)
    b.r('M5', xb0, 121.6, rA + 0.3, YA + 11.0)
    xv = xb0 + 2.0
    while xv < rA:
        stack(c, db.DBox(xv, YB + 0.3, xv + 1.5, YB + 2.2), 'M2', 'M5')
        b.claim(xv, YB + 0.3, xv + 1.5, YB + 2.2, 'vdd')
        xv += 20.0
    W = max(W, rA + 2.5)
    top1 = YA + max(h, hB, hA) + 0.58

    # ================= channel G
    yg0 = top1 + 1.5
    ygt = b.channel('G', yg0, GNETS)
    ydrop = ygt + 1.0                                                 # row II's stubs turn to Metal4 here
    y2b = ygt + 1.6                                                   # row II's lowest gate edge

    # ================= row II: resistors | QV1-10 between dummies | NMOS
    # resistors: RK1, Rf1, Rf2, Rlift upright (7.4 to 7.55 um); Rcomp and RK2 as lines of
    # segments in series (LVS joins them), their free heads on Metal1 fingers of their own x
    ys0 = y2b + 0.5
    shorts = [('ba', 'bk', 7.55), ('bn', 'vb1', 7.55), ('bn', 'vb2', 7.55), ('vdet', 'vr', 7.42)]
    for i, (n1, n2, ln) in enumerate(shorts):
        xs_ = 2.0 + 2.6 * i
        place(c, 'rppd', {'w': '0.5u', 'l': '%gu' % ln}, xs_, ys0)
        b.via(1, xs_ + 0.25, ys0 - 0.28)
        b.stubs.append(('G', n1, xs_ + 0.25, ys0 - 0.28))
        yh = ys0 + ln + 0.28
        b.r('M1', xs_ + 0.02, yh - 0.15, xs_ + 1.345, yh + 0.15)
        b.via(1, xs_ + 1.2, yh)
        b.stubs.append(('G', n2, xs_ + 1.2, yh))
    xl = 23.0                                                         # long lines' left heads
    segs = [60.25] * 4 + [59.0] * 3       # Rcomp 241 = 4 x 60.25 (rb end nearest G), RK2 177 = 3 x 59
    heads = []
    for i, ln in enumerate(segs):
        y = ys0 + 2.0 * i
        X = xl + 0.43 + ln
        place(c, 'rppd', {'w': '0.5u', 'l': '%gu' % ln}, X, y, 90)
        heads.append(((X - ln - 0.28, y + 0.25), (X + 0.28, y + 0.25)))
    fingers = [(0, 0, 'rb'), (3, 0, 'bn'), (4, 0, 'bk'), (6, 1, 'vss')]
    for k, (i, side, net) in enumerate(fingers):
        hx, hy = heads[i][side]
        fx = hx - 1.2 - 0.8 * k if side == 0 else hx + 1.2
        b.r('M1', min(hx, fx) - 0.145, hy - 0.15, max(hx, fx) + 0.145, hy + 0.15)
        b.via(1, fx, hy)
        b.stubs.append(('G', net, fx, hy))
    # links: 0-1 right, 1-2 left, 2-3 right; 4-5 right, 5-6 left
    for i, side in ((0, 1), (1, 0), (2, 1), (4, 1), (5, 0)):
        (x1, y1), (x2, y2_) = heads[i][side], heads[i + 1][side]
        b.r('M1', x1 - 0.15, y1 - 0.15, x1 + 0.15, y2_ + 0.15)
    xres = heads[0][1][0] + 2.0
    # QV1-10 between dummies, facing down into G
    xv0 = xres + 2.0
    yv = y2b + 3.85
    xsv, strap_v = b.hbts([None] + [('vr', 'vr')] * 10 + [None], xv0, yv, True, 'G')
    # NMOS: MN0, MN1, MNE interdigitated (symmetric), ties, then MNS, MND, MNDD, MVD, MNC.
    # MN0 40 = 2 x 2 x 10, MN1 20 = 2 x 1 x 10, MNE 8 = 1 x 8
    yn = y2b + 10.0 + 0.58
    dev8 = {'A': (('iref', 'iref', 'vss'), 10.0, 2), 'B': (('pg', 'iref', 'vss'), 10.0, 1),
            'E': (('de1', 'iref', 'vss'), 8.0, 1)}
    p8 = [(dev8[k][0], dev8[k][1], 8.0, dev8[k][2]) for k in NMOS8]
    items = [('tap',), p8[0], ('tap',), p8[1], p8[2], p8[3], ('tap',), p8[4], ('tap',),
             # ties symmetric, 36 um apart at most (LU.b)
             (('pe', 'det_en', 'de1'), 2.0, 0.13, 1), (('ndet', 'ndet', 'vss'), 2.0, 2.0, 1),
             (('ndet', 'det_enb', 'vss'), 1.0, 0.13, 1), (('vdet', 'det_enb', 'vss'), 1.0, 0.13, 1),
             (('pcmp', 'ndet', 'vss'), 2.0, 2.0, 1), ('tap',)]
    xn0 = xsv[-1] + 3.35 + 3.0
    lN, rN, _ = b.row(items, xn0, yn, True, 'vss', 'G', 'nmos')
    ybn = b.bus(lN - 0.3, rN + 0.3, yn, True)
    W = max(W, rN + 1.0)

    # ================= routing
    b.route_stubs(ydrop)

    # pins on the top edge: pads of Metal3 (labelled in their top 4 um), landings below
    H = round(ys0 + 2.0 * 6 + 0.7 + 10.0, 1)
    yl = H - 7.0                                                     # landing row
    pads = {}

    def pad(net, x1, x2):
        b.r('M3', x1, H - 9.0, x2, H - 4.0)
        label(c, 'M3', x1, H - 4.0, x2, H, net)
        pads[net] = (x1, x2)
    # vb1, vb2: Cf1's and Cf2's top plates straight up on TopMetal1 to their pads
    for net, xc in (('vb1', 6.0), ('vb2', caps['cf2'][0] + 3.0)):
        pad(net, xc - 2.0, xc + 2.0)
        b.r('TM1', xc - 2.0, 100.0, xc + 2.0, yl + 1.5)
        n = stack(c, db.DBox(xc - 1.5, yl - 1.5, xc + 1.5, yl + 1.5), 'M3', 'TM1')
        b.out.append(('strap', '%s: C%s top plate to its pad' % (net, 'f' + net[-1]), 'TM1',
                      yl - 117.3, 4.0))
        b.out.append(('via', '%s: pad landing' % net, 'M3', 'TM1', n))
        yg = b.chan['G'][net]
        xv_ = b.find_x(net, yg, yl - 1.6, xc - 1.3, xc + 1.3, xc)
        b.vertical(net, xv_, yg, yl, top_via=False)
        b.claim(xc - 1.5, yl - 1.5, xc + 1.5, yl + 1.5, net)
        b.span.setdefault(('G', net), []).append(xv_)
    # the other signal pins, left to right, each on a free Metal4 column
    xp = caps['cf2'][0] + 12.0
    for net in ['vdet', 'ndet', 'pcmp', 'det_en', 'det_enb', 'iref']:
        yg = b.chan['G'][net]
        xc = b.find_x(net, yg, yl, xp, xp + 20.0, xp + 2.0)
        pad(net, xc - 1.5, xc + 1.5)
        b.vertical(net, xc, yg, yl)
        b.span.setdefault(('G', net), []).append(xc)
        xp = xc + 24.0
    # vdd and vss: 12 um pads, TopMetal1 straps down to the vdd rail and the vss plane
    xvdd = xp + 2.0
    xvss = W - 13.0
    for net, x1, ybot in (('vdd', xvdd, 121.6), ('vss', xvss, 119.45)):
        pad(net, x1, x1 + 12.0)
        b.r('TM1', x1, ybot, x1 + 12.0, yl + 1.5)
        n = stack(c, db.DBox(x1, yl - 1.5, x1 + 12.0, yl + 1.5), 'M3', 'TM1')
        b.claim(x1, yl - 1.5, x1 + 12.0, yl + 1.5, net)
        if net == 'vdd':
            n2 = stack(c, db.DBox(x1, ybot, x1 + 12.0, ybot + 10.0), 'M5', 'TM1')
        else:     # onto the plane's top strip, 1.67 um clear of Cx's top plate (TM1.b)
            n2 = [0]
            for k in range(13):
                xc_ = x1 + 0.96 + 0.84 * k
                b.r('TV1', xc_ - 0.21, 119.87, xc_ + 0.21, 120.29)
                n2[0] += 1
        b.out.append(('via', '%s: pad landing' % net, 'M3', 'TM1', n))
        b.out.append(('strap', '%s: pad to its Metal5 plane' % net,
                      'TM1', yl - ybot, 12.0))
        b.out.append(('via', '%s: strap onto Metal5' % net, 'M5', 'TM1', n2))
        if net == 'vdd':
            assert x1 + 12.0 < rA + 0.3
            b.out.append(('strap', 'vdd: Metal5 plane, strap to its far end (B)', 'M5', x1 - xb0,
                          ytop[1] - 121.6))
            b.out.append(('strap', 'vdd: Metal5 plane, strap to its far end (A)', 'M5', rA + 0.3 - x1 - 12.0,
                          ytop[1] - 121.6))
    # row II's vss plane (Metal5) over the NMOS bus and QV's strap, onto the vss strap, 0.6 um
    # clear of the pad landings
    yr = (min(ybn[0], strap_v.bottom), yl - 2.1)
    assert yr[1] > ybn[1] and yr[1] > strap_v.top
    b.r('M5', xv0 - 1.0, yr[0], W, yr[1])
    stack(c, db.DBox(xvss, yr[0], xvss + 12.0, yr[1]), 'M5', 'TM1')
    b.out.append(('strap', 'vss: row II Metal5 plane, strap to the NMOS', 'M5', xvss - (lN + rN) / 2, yr[1] - yr[0]))
    for x1, x2, y1_, y2_ in [(xv0 + 6.7 * k + 1.0, xv0 + 6.7 * k + 5.0, strap_v.bottom, strap_v.top)
                             for k in range(0, 12, 3)] + \
            [(xn0 + 10.0 * k, xn0 + 10.0 * k + 2.0, ybn[0] + 0.3, ybn[1] - 0.3) for k in range(15)]:
        if x2 < rN and b.free(x1, y1_, x2, y2_):
            stack(c, db.DBox(x1, y1_, x2, y2_), 'M2', 'M5')
            b.claim(x1, y1_, x2, y2_, 'vss')
    # Cx's top plate up on TopMetal1 to x's track in G: a landing of its own (pads that fit a track)
    yx = b.chan['G']['x']
    xs = b.find_x('x', yx - 0.6, yx + 0.6, caps['cx'][0] + 4.0, caps['cx'][0] + 40.0, caps['cx'][0] + 8.0)
    b.r('TM1', xs - 2.0, 100.0, xs + 2.0, yx + 1.0)
    b.r('M3', xs - 0.6, yx - 0.25, xs + 0.6, yx + 0.25)
    for dx in (-0.3, 0.3):
        b.r('V3', xs + dx - 0.095, yx - 0.095, xs + dx + 0.095, yx + 0.095)
    b.r('M4', xs - 0.6, yx - 0.6, xs + 0.6, yx + 0.6)
    b.r('M5', xs - 0.6, yx - 0.6, xs + 0.6, yx + 0.6)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            b.r('V4', xs + dx - 0.095, yx + dy - 0.095, xs + dx + 0.095, yx + dy + 0.095)
    b.r('TV1', xs - 0.21, yx - 0.21, xs + 0.21, yx + 0.21)
    b.claim(xs - 0.6, yx - 0.6, xs + 0.6, yx + 0.6, 'x')
    # the vdd plane's upper part over channel G, 1 um clear of x's stack
    assert xb0 < xs - 1.6 and xs + 1.6 < rA + 0.3 and YA + 11.0 < yx - 1.6 and ytop[1] < yr[0] - 1.0
    b.r('M5', xb0, YA + 11.0, rA + 0.3, yx - 1.6)
    b.r('M5', xb0, yx - 1.6, xs - 1.6, ytop[1])
    b.r('M5', xs + 1.6, yx - 1.6, rA + 0.3, ytop[1])
    b.span.setdefault(('G', 'x'), []).append(xs)
    b.out.append(('strap', 'x: Cx top plate to its track', 'TM1', yx - 117.8, 4.0))
    # vss's track in G down to the plane at the left edge
    yv_ = b.chan['G']['vss']
    b.r('M4', 0.35, 119.0, 0.65, yv_ + 0.145)
    b.via(3, 0.5, yv_)
    b.via(4, 0.5, 119.0)
    b.span.setdefault(('G', 'vss'), []).append(0.5)
    b.tracks()
    report_paths('bias', b.out)
    return c


if __name__ == '__main__':
    from kit import main
    main('bias', draw)
