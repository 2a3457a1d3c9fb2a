# comparator: the trim loop's comparator (spice/comparator.sp) drawn from the kit's PCells.
import os
import klayout.db as db

L = {n: (a, b) for n, a, b in [
    ('activ', 1, 0), ('poly', 5, 0), ('cont', 6, 0), ('m1', 8, 0), ('via1', 19, 0),
    ('m2', 10, 0), ('via2', 29, 0), ('m3', 30, 0), ('via3', 49, 0), ('m4', 50, 0),
    ('nwell', 31, 0), ('m3_text', 30, 25), ('psd', 14, 0), ('extblock', 111, 0),
    ('salblock', 28, 0)]}
PITCH = 0.8        # channel track pitch (Metal3 0.3 wide)
GAP = 2.5          # between devices in a row
DBAR = 1.5         # drain bar above the active area, 1 um clear of the gate's Metal1 (coupling)
TRUNK = 2.0        # Metal4 trunk pitch: side coupling between trunks stays small
MATCHED = [('o1', 'o2'), ('p1', 'p2'), ('e1', 'e2')]   # the latch's two sides: tracks drawn alike in length
# o2's track in C3 drawn 5.3 um longer (0.8 fF): the latch's trip moves 0.11 mV a um of it; o1's
# wiring is 1.8 fF heavier (its C1 track beside vdd, its C3 neighbours), which put the drawn
# comparator's trip at -0.44 mV at tt and -0.75 at ss_hot (extracted); with it +0.15 and -0.13
EXTRA = {('o2', 'C3'): 5.3}


class Cell:
    """The top cell with small drawing helpers (um; t places a device's local frame)."""

    def __init__(self, layout, name):
        self.ly, self.c = layout, layout.create_cell(name)
        self.stubs = []            # (net, x, y_start, channel)
        self.tracks = {}           # (net, channel): (x1, x2, y) of its Metal3 track's centre line

    def box(self, layer, x1, y1, x2, y2, t=db.DCplxTrans()):
        li = self.ly.layer(*L[layer])
        self.c.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).transformed(t))

    def via(self, lower, x, y, t=db.DCplxTrans()):
        """A via from metal `lower` (1..3) up one level, with 0.05 um of metal around it."""
        cut, up = {1: ('via1', 'm2'), 2: ('via2', 'm3'), 3: ('via3', 'm4')}[lower]
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095, t)
        for m in ('m%d' % lower, up):
            self.box(m, x - 0.145, y - 0.145, x + 0.145, y + 0.145, t)

    def pcell(self, name, params, t):
        pc = self.ly.create_cell(name, 'SG13_dev', params)
        self.c.insert(db.DCellInstArray(pc.cell_index(), t))
        return pc

    def cover(self, layers):
        """Fill each layer's bounding box over all instances drawn so far (merges gaps)."""
        for layer in layers:
            bb = db.DBox()
            for inst in self.c.each_inst():
                for b in self.local_boxes(inst.cell, layer):
                    bb += b.transformed(inst.dcplx_trans)
            self.box(layer, bb.left, bb.bottom, bb.right, bb.top)

    def local_boxes(self, pc, layer):
        li = self.ly.layer(*L[layer])
        return sorted((s.dbbox() for s in pc.shapes(li).each()), key=lambda b: (b.left, b.bottom))

    def mos(self, kind, w, l, ng, nets, x, y, channel, mirror=False, flip=False):
        """A kit MOS with its fingers strapped: gate on a poly bar above the channel, sources on
        a Metal1 bar below, drains on a Metal2 bar DBAR above the active area. nets = (d, g, s): the
        even Metal1 strips are s, the odd ones d; the stubs leave at strip 0's end. Returns the
        device's right edge."""
        pc = self.ly.create_cell(kind, 'SG13_dev', {'w': '%gu' % w, 'l': '%gu' % l, 'ng': str(ng)})
        t = db.DCplxTrans(1, 0, mirror, x, y)               # mirror: about its x axis (stubs up)
        if flip:                                            # flip: about its y axis (stubs right)
            t = t * db.DCplxTrans(1, 180, True, pc.dbbox().right, 0)
        self.c.insert(db.DCellInstArray(pc.cell_index(), t))
        wf = w / ng
        strips = [b for b in self.local_boxes(pc, 'm1') if b.height() > 0.9 * wf]
        xs = sorted({round(b.center().x, 3) for b in strips})
        gates = [b for b in self.local_boxes(pc, 'poly')]
        gx = sorted({round(b.center().x, 3) for b in gates})
        d, g, s = nets
        # gate: poly bar with a contact over each finger, Metal1 over the contacts
        self.box('poly', min(gx[0] - 0.15, gates[0].left), wf + 0.18, max(gx[-1] + 0.15, gates[-1].right), wf + 0.58, t)
        for cx in gx:
            self.box('cont', cx - 0.08, wf + 0.30, cx + 0.08, wf + 0.46, t)
        self.box('m1', xs[0] - 0.145, wf + 0.25, gx[-1] + 0.13, wf + 0.51, t)
        self.via(1, xs[0], wf + 0.38, t)                           # gate stub over strip 0
        self.box('m2', xs[0] - 0.145, -1.0, xs[0] + 0.145, wf + 0.38, t)
        # sources: strips down to a Metal1 bar, which runs 1 um further left for its stub
        for sx in xs[0::2]:
            self.box('m1', sx - 0.08, -0.5, sx + 0.08, 0, t)
        self.box('m1', xs[0] - 1.0, -0.8, xs[-1 if ng % 2 == 0 else -2] + 0.08, -0.5, t)
        self.via(1, xs[0] - 0.8, -0.65, t)
        self.box('m2', xs[0] - 0.945, -1.0, xs[0] - 0.655, -0.65, t)
        # drains: a via on each odd strip, Metal2 up to a bar above the gate's Metal1
        for dx in xs[1::2]:
            self.via(1, dx, wf / 2, t)
            self.box('m2', dx - 0.145, wf / 2, dx + 0.145, wf + DBAR + 0.29, t)
        self.box('m2', xs[1] - 0.145, wf + DBAR, xs[1::2][-1] + 0.145, wf + DBAR + 0.29, t)
        self.box('m2', xs[1] - 0.145, -1.0, xs[1] + 0.145, wf / 2, t)  # drain stub
        for net, sx in ((g, xs[0]), (s, xs[0] - 0.8), (d, xs[1])):
            p = t * db.DPoint(sx, -1.0)
            self.stubs.append((net, p.x, p.y, channel))
        return x + pc.dbbox().right

    def tap(self, kind, x, y, h, net, channel, up=False):
        """A kit ptap1 or ntap1 (1 um wide, h tall) with a Metal2 stub to its channel."""
        self.pcell(kind, {'w': '1u', 'l': '%gu' % h}, db.DCplxTrans(x, y))
        yv = y + (h - 0.5 if up else 0.5)
        self.via(1, x + 0.5, yv, db.DCplxTrans())
        self.stubs.append((net, x + 0.5, yv, channel))
        return x + 1.0

    def well(self, items, x, y, channel, channel2=None):
        """A row of PMOS sharing one n-well: ('ntap', net) draws the well's tie, (nets, w, l,
        ng[, 'flip']) a device, ('mirror', y) starts a second, mirrored row (to channel2) at x again."""
        x0, boxes, mirror = x, [], False
        for it in items:
            if it[0] == 'ntap':
                yt = y - 4.0 if mirror else y
                boxes.append(db.DBox(x - 0.24, yt - 0.24, x + 1.24, yt + 4.24))
                x = self.tap('ntap1', x, yt, 4.0, it[1], channel, mirror) + GAP
            elif it[0] == 'mirror':
                x, y, mirror, channel = x0, it[1], True, channel2
            else:
                nets, w, l, ng = it[:4]
                right = self.mos('pmos', w, l, ng, nets, x, y, channel, mirror, it[4:] == ('flip',))
                wf = w / ng
                boxes.append(db.DBox(x - 0.31, y - 0.31 if not mirror else y - wf - 0.31,
                                     right, y + wf + 0.31 if not mirror else y + 0.31))
                x = right + GAP
        bb = db.DBox()
        for b in boxes:
            bb += b
        self.box('nwell', bb.left, bb.bottom, bb.right, bb.top)
        return bb.right

    def route(self, channels):
        """Metal3 tracks in each channel (one a net, spanning its stubs there), each stub down or
        up to its track, and a Metal4 trunk per net that meets more than one channel, placed
        where its tracks are shortest (TRUNK apart at least)."""
        xs, ys = {}, {}
        for net, x, y, ch in self.stubs:
            xs.setdefault(net, []).append(x)
        for name, (y0, order) in channels.items():
            for i, n in enumerate(order):
                if not n.startswith('_'):              # '_': a track left empty (spacing)
                    ys.setdefault(n, []).append(y0 + i * PITCH)
        def length(n, xn):                      # the net's Metal3 with its trunk at xn
            per = {}
            for net, x, y, ch in self.stubs:
                if net == n:
                    per.setdefault(ch, []).append(x)
            return sum(max(v + [xn]) - min(v + [xn]) for v in per.values())
        best = {n: min(xs[n], key=lambda xn: length(n, xn)) for n in ys if len(ys[n]) > 1}
        xt, last = {}, -1e9
        for n in sorted(best, key=best.get):
            xt[n] = last = max(best[n], last + TRUNK)
        def span(n, name):
            here = [x for net, x, y, ch in self.stubs if net == n and ch == name] + ([xt[n]] if n in xt else [])
            x1, x2 = min(here), max(max(here), min(here) + 0.5)   # 0.144 um^2 at least (M3.d)
            for a, b in MATCHED:                   # the shorter of a matched pair's tracks is
                other = b if n == a else a if n == b else None     # drawn as long as the other
                if other and any(net == other and ch == name for net, x, y, ch in self.stubs):
                    here2 = [x for net, x, y, ch in self.stubs if net == other and ch == name] + ([xt[other]] if other in xt else [])
                    x1 = min(x1, x2 - (max(here2) - min(here2)))    # leftwards, inside
            ext = EXTRA.get((n, name), 0.0)            # a balancing length: + right, - left
            return x1 + min(ext, 0.0), x2 + max(ext, 0.0)
        for name, (y0, order) in channels.items():
            for i, n in enumerate(order):
                if n.startswith('_'):
                    continue
                x1, x2 = span(n, name)
                self.box('m3', x1 - 0.145, y0 + i * PITCH - 0.15, x2 + 0.145, y0 + i * PITCH + 0.15)
                self.tracks[(n, name)] = (x1, x2, y0 + i * PITCH)
        for net, x, y, ch in self.stubs:
            y0, order = channels[ch]
            yt = y0 + order.index(net) * PITCH
            self.box('m2', x - 0.145, y, x + 0.145, yt)
            self.via(2, x, yt)
        for n, x in xt.items():
            self.box('m4', x - 0.145, min(ys[n]) - 0.145, x + 0.145, max(ys[n]) + 0.145)
            for yt in ys[n]:
                self.via(3, x, yt)

    def label(self, net, channels, channel):
        """The port's name on its Metal3 track, at the track's first stub."""
        y0, order = channels[channel]
        x = min(x for n, x, y, ch in self.stubs if n == net and ch == channel)
        self.c.shapes(self.ly.layer(*L['m3_text'])).insert(db.DText(net, db.DTrans(db.DVector(x, y0 + order.index(net) * PITCH))))


def rppd_legs(c, legs, x):
    """Horizontal rppd legs, bottom to top, as (name, left net, right net, w, l, y), left heads
    at x; returns each leg's (left head, right head, nets)."""
    heads = {}
    for name, ln, rn, w, l, y in legs:
        t = db.DCplxTrans(1, 90, False, x + l + 0.61, y)   # along x, heads at both ends
        pc = c.pcell('rppd', {'w': '%gu' % w, 'l': '%gu' % l, 'b': '0'}, t)
        hb = sorted((b.transformed(t) for b in c.local_boxes(pc, 'm1')), key=lambda b: b.left)
        heads[name] = (hb[0], hb[1], ln, rn)
    return heads


TRACKS = {}                # the last drawn cell's tracks, for the level above: (net, channel): (x1, x2, y)


def draw(layout):
    """Draws the comparator as its own cell in `layout` (technology sg13g2) and returns it."""
    c = Cell(layout, 'comparator')
    # --- loads: stage 1's four halves (w=6u, 86.915u each: one b=1 load of l=85.2u), A1 B1 B2
    # A2, then stage 2's four (w=3u, 86.915u) the same way; 0.6 um between legs
    spec = [('r1a', 'r1m', 'd1', 6, 86.915), ('r2a', 'r2m', 'd2', 6, 86.915),
            ('r2b', 'r2m', 'vss', 6, 86.915), ('r1b', 'r1m', 'vss', 6, 86.915),
            ('r3a', 'r3m', 'e1', 3, 86.915), ('r4a', 'r4m', 'e2', 3, 86.915),
            ('r4b', 'r4m', 'vss', 3, 86.915), ('r3b', 'r3m', 'vss', 3, 86.915)]
    legs, y = [], 0.0
    for name, ln, rn, w, l in spec:
        legs.append((name, ln, rn, w, l, y))
        y += w + 0.6
    heads = rppd_legs(c, legs, 0.8)
    c.cover(['psd', 'extblock', 'salblock'])      # one implant and block region over the legs
    lh = {k: v[0] for k, v in heads.items()}
    for a, b, inner in (('r1a', 'r1b', ('r2a', 'r2b')), ('r3a', 'r3b', ('r4a', 'r4b'))):
        c.box('m1', lh[inner[0]].left, lh[inner[0]].bottom, lh[inner[0]].right, lh[inner[1]].top)
        for k in (a, b):
            c.via(1, lh[k].center().x, lh[k].center().y)
        c.box('m2', lh[a].center().x - 0.145, lh[a].center().y, lh[a].center().x + 0.145, lh[b].center().y)
    for i, (k, _, net, _, _, _) in enumerate(legs):
        rh = heads[k][1]
        xe = rh.right + 0.5 + 0.55 * i                  # eight stubs 0.55 um apart (M2.e)
        c.box('m1', rh.left, rh.center().y - 0.15, xe + 0.145, rh.center().y + 0.15)
        c.via(1, xe, rh.center().y)
        c.stubs.append((net, xe, rh.center().y, 'C0'))
    top = y - 0.6

    # channel C0 (its own nets), then the NMOS row above it: the latch's NMOS, the SR stage's
    ch = {}
    # the latch's nets in mirrored order about clk (e1 p1 o1 clk o2 p2 e2), so that each couples
    # to its own side's only, equally: an o1-p2 neighbour (4.3 fF against 0.7) tipped every decision
    ch['C0'] = (top + 1.0, ['s2', 'd1', 'd2', 'vss', '_a', 'e1', 'o1', 'clk', 'o2', 'e2', '_b'])
    yn = ch['C0'][0] + len(ch['C0'][1]) * PITCH + 1.5
    x = 1.0
    for item in [('ptap1', 'vss'),
                 # mirror-symmetric: xmr1 xml5 | xml6 xmr2 (the right half flipped)
                 ('nmos', 0.5, 0.13, 1, ('o1', 'clk', 'vss')),  # xmr1, reset
                 ('nmos', 1, 0.25, 1, ('o1', 'o2', 'vss')),     # xml5, cross-coupled
                 ('nmos', 1, 0.25, 1, ('o2', 'o1', 'vss'), True),   # xml6
                 ('nmos', 0.5, 0.13, 1, ('o2', 'clk', 'vss'), True),  # xmr2
                 ('ptap1', 'vss')]:
        if item[0] == 'ptap1':
            x = c.tap('ptap1', x, yn - 0.5, 5.0, item[1], 'C0') + GAP
        else:
            x = c.mos(item[0], *item[1:4], item[4], x, yn, 'C0', flip=item[5:] == (True,)) + GAP
    # the s2 well of stage 2's pair, beside the NMOS row
    c.well([('ntap', 's2'), (('e1', 'd1', 's2'), 16, 1, 4),         # xm3
            (('e2', 'd2', 's2'), 16, 1, 4), ('ntap', 's2')], x + 1.5, yn, 'C0')      # xm4

    # channel C1, then the PMOS row in the vdd well: tails, the latch's PMOS, the SR stage's
    ch['C1'] = (yn + 5.0 + DBAR + 1.5, ['s1', 'pcmp', 's2', 'e1', 'e2', 'clk', 'ts', 'vdd', '_1',
                                        'o1', '_2', 'p1', '_3', 'p2', '_4', 'o2'])
    yp = ch['C1'][0] + len(ch['C1'][1]) * PITCH + 1.5
    c.well([('ntap', 'vdd'),
            (('s1', 'pcmp', 'vdd'), 16, 2, 4),                   # xmt1, stage-1 tail
            ('ntap', 'vdd'),                                     # well ties every 20 um (LU.a)
            (('s1', 'pcmp', 'vdd'), 16, 2, 4),                   # xmt2
            ('ntap', 'vdd'),
            (('s2', 'pcmp', 'vdd'), 16, 2, 4),                   # xmt3, stage-2 tail
            ('ntap', 'vdd'),
            # the latch, mirror-symmetric about its tail xml0 (the right half flipped):
            # xml3 xml1 xml0 xml2 xml4, so that p1, p2, o1, o2 are drawn alike
            (('o1', 'o2', 'p1'), 2, 0.25, 1),                    # xml3, cross-coupled
            (('p1', 'e1', 'ts'), 4, 0.5, 2),                     # xml1, input pair
            (('ts', 'clk', 'vdd'), 4, 0.13, 2),                  # xml0, the latch's tail
            (('p2', 'e2', 'ts'), 4, 0.5, 2, 'flip'),             # xml2
            (('o2', 'o1', 'p2'), 2, 0.25, 1, 'flip'),            # xml4
            ('ntap', 'vdd')], 1.0, yp, 'C1')

    # channel C2, the input cross-quad (M2b M1b below, M1a M2a above, mirrored), C3
    ch['C2'] = (yp + 4.0 + DBAR + 1.5, ['d1', 's1', 'd2', 'inp', 'inn'])
    yq = ch['C2'][0] + len(ch['C2'][1]) * PITCH + 1.5
    yq2 = yq + 2 * (4 + DBAR + 0.29) + 0.6
    m1, m2, tie = (('d1', 'inp', 's1'), 48, 2, 12), (('d2', 'inn', 's1'), 48, 2, 12), ('ntap', 's1')
    # the left column flipped, so that every stub leaves at the quad's middle
    c.well([tie, m2 + ('flip',), tie, m1, tie, ('mirror', yq2), tie, m1 + ('flip',), tie, m2, tie],
           1.0, yq, 'C2', 'C3')
    # C3: the quad's nets low, the SR stage's above them (stubs from below and above never meet);
    # o1 and o2 each between two quiet nets
    ch['C3'] = (yq2 + 1.0 + 1.5, ['inn', 'inp', 'd2', 's1', 'd1', 'vdd', 'o1', 'vss', 'o2', 'det_en',
                                  'out', 'ob', 'nq1', 'nq2', 'nq3'])
    # the SR stage on top: its PMOS in a vdd well, its NMOS beside, stubs down to C3
    ys = ch['C3'][0] + len(ch['C3'][1]) * PITCH + 1.5
    x = c.well([('ntap', 'vdd'),
                (('nq1', 'o1', 'vdd'), 1.2, 0.13, 1),            # xms1, xms2: NOR
                (('out', 'ob', 'nq1'), 1.2, 0.13, 1),
                (('nq2', 'o2', 'vdd'), 1.2, 0.13, 1),            # xms5..7: OAI
                (('ob', 'out', 'nq2'), 1.2, 0.13, 1),
                (('ob', 'det_en', 'vdd'), 1.2, 0.13, 1),
                ('ntap', 'vdd')], 1.0, ys, 'C3') + GAP
    for item in [('ptap1', 'vss'),
                 ('nmos', 0.6, 0.13, 1, ('out', 'o1', 'vss')),  # xms3, xms4: NOR
                 ('nmos', 0.6, 0.13, 1, ('out', 'ob', 'vss')),
                 ('nmos', 0.6, 0.13, 1, ('ob', 'o2', 'nq3')),   # xms8..10: OAI
                 ('nmos', 0.6, 0.13, 1, ('ob', 'out', 'nq3')),
                 ('nmos', 1.2, 0.13, 1, ('nq3', 'det_en', 'vss')),
                 ('ptap1', 'vss')]:
        if item[0] == 'ptap1':
            x = c.tap('ptap1', x, ys - 0.5, 2.5, item[1], 'C3') + GAP
        else:
            x = c.mos(item[0], *item[1:4], item[4], x, ys, 'C3') + GAP

    c.route(ch)
    for net, chan in (('inp', 'C3'), ('inn', 'C3'), ('out', 'C3'), ('pcmp', 'C1'),
                      ('det_en', 'C3'), ('clk', 'C1'), ('vdd', 'C1'), ('vss', 'C0')):
        c.label(net, ch, chan)
    TRACKS.clear()
    TRACKS.update(c.tracks)
    return c.c


if __name__ == '__main__':
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/comparator.gds')
