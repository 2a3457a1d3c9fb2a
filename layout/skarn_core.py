# skarn_core: the macro's drawn top (spice/skarn_core.sp), its leaves placed and strapped.
import contextlib
import io
import math
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import rect, label, place, pins, strap, via_drop, cuts, on_grid, METALS, VIAS  # noqa: E402
import bias  # noqa: E402
import comparator  # noqa: E402
import det_pair  # noqa: E402
import lna_stage1  # noqa: E402
import lna_stage2  # noqa: E402

STD = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                   'ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds')

# --- Floorplan (um; origin at the core's bottom-left corner) ----------------------------------
# Bottom row: stage 1 (mirrored: Cin and RF_IN at the bottom-left, its decaps on top), the stage
# gap (VDD pin, xdcv, VDD trunk), stage 2 (its emitter plane's decaps on the bottom edge: VSS2),
# det_pair turned so that its inputs face the right edge (RF_OUT, VSS, REF_IN, VSSR there).
# Middle row: the coil sites above the stages. Top: the bias, its channel, comparator, buffers.
S1 = db.DTrans(db.DTrans.M0, 9.0, 153.8)       # lna_stage1: x + 9, 153.8 - y
S2 = db.DTrans(234.3, 4.6)                      # lna_stage2: 4.6 um of VSS2 strap below it
DET = db.DTrans(db.DTrans.R90, 457.9, 165.0)    # det_pair: (457.9 - y, 165 + x)
CMP = db.DTrans(444.3, 318.2)                   # comparator above det_pair
L1 = db.DBox(12.0, 172.0, 162.0, 322.0)         # coil sites: keep-outs, nothing drawn inside
L2 = db.DBox(178.0, 197.0, 428.0, 447.0)
W = 542.0                                       # core width; the top edge follows the bias
TOPCH = L2.top + 1.0                            # top channel over L2: VSS (Metal2), tracks
BIAS_Y = TOPCH + 16.0                           # (Metal3, Metal4), VDD (Metal5); the bias's pads
BAND = (183.0, L2.bottom - 1.0)                 # above it; the band between stage 2 and L2
XDCV = (177.6, 4.0)                             # the VDD pin's decap, 52 um square
XRI1 = (111.0, 150.0)                           # isolators: rppd 29.6 x 0.5 um
XRI2 = (416.0, 135.0)                           # (turned 90 degrees)
ROW = (390.0, 600.0)                            # kit buffers' row: bottom-left corner

TABLE = []                                      # (name, metal, length, width) of printed straps
VIA_TABLE = []                                  # (name, lo, hi, cuts a layer) of printed stacks


def bar(c, layers, x1, y1, x2, y2):
    """The same rectangle on several metals (no vias)."""
    for m in layers:
        rect(c, m, x1, y1, x2, y2)


def vias(c, box, lo, hi):
    """The via arrays alone from metal lo to hi inside box (its metals drawn apart, wider); the
    callers keep these boxes apart from each other and from the leaves' own vias."""
    k0, k1 = METALS.index(lo), METALS.index(hi)
    n = []
    for k in range(k0, k1):
        v, size, space, elo, ehi = VIAS[k]
        e = max(elo, ehi)
        n.append(cuts(c, v, box.enlarged(-e, -e), size, space))
    return n


def by_margin(c, x0, y0, xr, yt, tap):
    """A comparator pin's route: east on Metal3 from (x0, y0) to the right margin, down a 0.3 um
    Metal4 column ending at xr to a 0.5 um Metal4 track whose top edge is yt, west along it to the
    kit cell's pin tap, and down to the tap on Metal2."""
    px, py = tap
    rect(c, 'M3', x0, y0 - 0.15, xr, y0 + 0.15)
    rect(c, 'M4', xr - 0.3, y0 - 0.15, xr, yt)
    vias(c, db.DBox(xr - 0.3, y0 - 0.15, xr, y0 + 0.15), 'M3', 'M4')
    rect(c, 'M4', px - 0.25, yt - 0.5, xr, yt)
    rect(c, 'M2', px - 0.1, yt - 0.5, px + 0.1, py)
    bar(c, ['M2', 'M3'], px - 0.25, yt - 0.5, px + 0.25, yt)
    vias(c, db.DBox(px - 0.25, yt - 0.5, px + 0.25, yt), 'M2', 'M4')


def span(lo, hi):
    return METALS[METALS.index(lo):METALS.index(hi) + 1]


def pin_box(cell, name, layers=(8, 10, 30, 50, 67, 126)):
    """A leaf's labelled pin shape (metal/2 containing its text), in the leaf's own frame."""
    ly = cell.layout()
    for ln in layers:
        lt, lp = ly.find_layer(ln, 25), ly.find_layer(ln, 2)
        if lt is None or lp is None:
            continue
        for s in cell.shapes(lt).each():
            if s.is_text() and s.text_string == name:
                p = s.text_dpos
                for q in cell.shapes(lp).each():
                    if q.dbox.contains(p):
                        return q.dbox
    raise KeyError('%s: no pin %s' % (cell.name, name))


def record(name, metal, length, width):
    TABLE.append((name, metal, length, width))


def record_vias(name, lo, hi, counts):
    VIA_TABLE.append((name, lo, hi, counts))


def std_cells(layout):
    """sg13g2_buf_1, sg13g2_buf_2, sg13g2_inv_1 and sg13g2_or2_1 copied from the kit's GDS."""
    src = db.Layout()
    src.read(STD)
    out = {}
    for n in ('sg13g2_buf_1', 'sg13g2_buf_2', 'sg13g2_inv_1', 'sg13g2_or2_1'):
        c = layout.create_cell(n)
        c.copy_tree(src.cell(n))
        out[n] = c
    return out


def draw(layout):
    top = layout.create_cell('skarn_core')
    cells = {}
    with contextlib.redirect_stdout(io.StringIO()):      # the leaves' own path reports
        for name, mod in (('lna_stage1', lna_stage1), ('lna_stage2', lna_stage2),
                          ('det_pair', det_pair), ('comparator', comparator), ('bias', bias)):
            cells[name] = mod.draw(layout)
    s1, s2, det, cmp_, bi = (cells[n] for n in ('lna_stage1', 'lna_stage2', 'det_pair',
                                                 'comparator', 'bias'))
    CT = dict(comparator.TRACKS)                       # the comparator's tracks: (x1, x2, y)
    hb = bi.dbbox().top
    BIAS = db.DTrans(db.DTrans.M0, 0.0, BIAS_Y + hb)   # mirrored: pads on its bottom edge
    H = BIAS_Y + hb + 2.0
    for cell, t in ((s1, S1), (s2, S2), (det, DET), (cmp_, CMP), (bi, BIAS)):
        top.insert(db.DCellInstArray(cell.cell_index(), t))
    bp = {n: BIAS * pin_box(bi, n, (30,)) for n in
          ('vb1', 'vb2', 'vdet', 'ndet', 'pcmp', 'det_en', 'det_enb', 'iref', 'vdd', 'vss')}

    # ============================== RF path ==============================================
    # RF_IN: the pin on Cin's top plate (TopMetal1), which reaches x 3.96 of the left edge
    cin = S1 * db.DBox(-5.04, 102.96, 42.84, 150.8)
    label(top, 'TM1', 0.0, 8.0, 2.0, 36.0, 'RF_IN')
    rect(top, 'TM1', 0.0, 8.0, cin.left + 2.0, 36.0)
    record('RF_IN pin to stage 1 (Cin top plate)', 'TM1', cin.left, 28.0)

    # VSS1: stage 1's emitter plane (Metal2 to Metal5, y 69.2 to 80.2) straight to the left edge,
    # with TopMetal1 on it (dc2's top plate, dd, starts 1.64 um above)
    plane1 = S1 * db.DBox(-0.6, 73.6, 164.7, 84.6)
    bar(top, span('M2', 'M5'), 0.0, plane1.bottom, plane1.left + 1.0, plane1.top)
    n = vias(top, db.DBox(0.0, plane1.bottom, plane1.left - 0.6, plane1.top), 'M2', 'M5')
    record_vias('VSS1 strap, Metal2 to Metal5 (at the pin)', 'M2', 'M5', n)
    rect(top, 'TM1', 0.0, plane1.bottom + 0.4, 7.2, plane1.top - 1.2)
    n = vias(top, db.DBox(0.0, plane1.bottom + 0.4, 7.2, plane1.top - 1.2), 'M5', 'TM1')
    record_vias('VSS1 strap, Metal5 to TopMetal1', 'M5', 'TM1', n)
    label(top, 'M5', 0.0, plane1.bottom, 2.0, plane1.top, 'VSS1')
    record('VSS1 pin to stage 1 emitter plane', 'M2-TM1', plane1.left, plane1.height())

    # c1: C1x's top plate (stage 1, right) to Cc's top plate (stage 2, left), TopMetal1, 1.9 um
    # above stage 2's c2 bus; C1 to the L1 site from the same plate, straight up
    c1x = S1 * db.DBox(140.08, 48.98, 164.02, 73.0)
    cc = S2 * db.DBox(29.76, 99.46, 46.14, 119.3)
    c2bus = S2 * db.DBox(19.0, 89.0, 158.99, 92.0)
    y0 = c2bus.top + 1.9
    rect(top, 'TM1', 148.5, y0, cc.left + 2.0, y0 + 20.0)
    record('c1: stage 1 (C1x) to stage 2 (Cc)', 'TM1', cc.left - c1x.right, 20.0)
    rect(top, 'TM1', 148.5, c1x.top - 4.0, 161.5, L1.bottom)
    label(top, 'TM1', 148.5, L1.bottom - 2.0, 161.5, L1.bottom, 'C1')
    record('C1: stage 1 (C1x) to the L1 site', 'TM1', L1.bottom - c1x.top, 13.0)

    # VL1: dc1's top plate (stage 1's vdd) straight up to the L1 site; xri1 under it
    dc1 = S1 * db.DBox(80.2, 21.17, 136.83, 72.83)
    rect(top, 'TM1', 112.0, dc1.top - 2.6, 140.0, L1.bottom)    # 28 um: no slits under 30
    label(top, 'TM1', 112.0, L1.bottom - 2.0, 140.0, L1.bottom, 'VL1')
    record('VL1: stage 1 (dc1) to the L1 site', 'TM1', L1.bottom - dc1.top, 28.0)

    # C2: Cout's top plate (stage 2) up to the L2 site, 1.64 um clear of the gate caps' plates
    cout = S2 * db.DBox(136.33, 100.5, 158.99, 123.7)
    rect(top, 'TM1', 388.0, cout.top - 7.0, 401.0, L2.bottom)
    label(top, 'TM1', 388.0, L2.bottom - 2.0, 401.0, L2.bottom, 'C2')
    record('C2: stage 2 (Cout top plate) to the L2 site', 'TM1', L2.bottom - cout.top, 13.0)

    # VL2: stage 2's vdd wall (Metal5 and TopMetal1, x 186 to 190) up to the L2 site
    wall = S2 * db.DBox(186.0, 40.0, 190.0, 175.9)
    rect(top, 'TM1', 410.0, wall.top - 4.5, L2.right, L2.bottom)
    label(top, 'TM1', 410.0, L2.bottom - 2.0, L2.right, L2.bottom, 'VL2')
    record('VL2: stage 2 (vdd wall) to the L2 site', 'TM1', L2.bottom - wall.top, 18.0)

    # RF_OUT: Cout's bottom plate (Metal5) right on Metal2 to Metal5, under the vdd wall on Metal2
    # to Metal4, up to TopMetal1 and over det_pair's units onto DET_A's input plate (TopMetal1,
    # x 473.5 to 518), then the like routes of the two detectors to their pins
    coutb = S2 * db.DBox(135.25, 96.0, 160.05, 124.2)
    ya, yb = coutb.bottom + 1.4, coutb.top - 2.8             # y 102 to 126
    rect(top, 'M5', coutb.right - 1.0, ya, wall.left - 0.6, yb)
    n = vias(top, db.DBox(coutb.right + 0.5, ya, wall.left - 1.0, yb), 'M2', 'M5')
    record_vias('RF_OUT, Metal5 (Cout) down to Metal2', 'M2', 'M5', n)
    bar(top, span('M2', 'M4'), coutb.right + 0.5, ya, wall.right + 7.0, yb)
    rect(top, 'M5', wall.right + 0.6, ya, wall.right + 7.0, yb)
    n = vias(top, db.DBox(wall.right + 0.6, ya, wall.right + 7.0, yb), 'M2', 'M5')
    record_vias('RF_OUT, past the wall, Metal2 to Metal5', 'M2', 'M5', n)
    # (TopMetal1 from y 100.6: it stays clear of DET_A's base tab, Metal5 at y 120.2 to 122.2)
    bab = DET * db.DBox(-44.8, -15.6, -42.8, 1.6)
    yt1 = (coutb.bottom, bab.bottom - 1.2)
    n = vias(top, db.DBox(wall.right + 1.7, ya + 0.5, wall.right + 7.0, yt1[1]), 'M5', 'TM1')
    record_vias('RF_OUT, Metal5 to TopMetal1', 'M5', 'TM1', n)
    plate_a = DET * db.DBox(-65.85, -60.0, -21.75, -15.9)
    rect(top, 'TM1', wall.right + 1.7, yt1[0], plate_a.left + 4.0, yt1[1])
    record('RF_OUT: Cout bottom plate to the wall', 'M2-M5', wall.left - coutb.right, yb - ya)
    record('RF_OUT: under the vdd wall', 'M2-M4', wall.width() + 2.0, yb - ya)
    record('RF_OUT: wall to DET_A input plate', 'TM1', plate_a.left - wall.right,
           yt1[1] - yt1[0])
    record('RF_OUT: across DET_A input plate', 'TM1', plate_a.width(), plate_a.height())
    # the two taps: TopMetal1, 17 um wide, from each input plate's edge to its pin
    for name, x1, x2 in (('RF_OUT', -66.15, -49.15), ('REF_IN', 49.15, 66.15)):
        b = DET * db.DBox(x1, -59.5, x2, -60.0)
        rect(top, 'TM1', b.left, b.bottom, W, b.top)
        label(top, 'TM1', W - 2.0, b.bottom, W, b.top, name)
        what = 'DET_A input plate' if name == 'RF_OUT' else 'REF termination and DET_B plate'
        record('%s pin to %s (tap)' % (name, what), 'TM1', W - plate_a.right, x2 - x1)

    # VSS between them: det_pair's bottom vss strip (Metal1 at its port side) to the edge
    vstrip = DET * db.DBox(-10.0, -81.0, 10.0, -80.0)
    bar(top, span('M1', 'M4'), vstrip.left, vstrip.bottom, W, vstrip.top)
    vias(top, db.DBox(vstrip.left, vstrip.bottom, W, vstrip.top), 'M1', 'M4')
    label(top, 'M4', W - 2.0, vstrip.bottom, W, vstrip.top, 'VSS')

    # VSSR: the REF termination's return (vssr, Metal1-Metal2 at its foot) beside REF_IN: Metal2
    # to Metal4 under the REF_IN route (TopMetal1), Metal2 to Metal5 past it, out to the edge
    ret = DET * db.DBox(52.02, -78.5, 61.98, -69.63)
    ref_top = (DET * db.DBox(66.15, -60.0, 66.15, -60.0)).top
    bar(top, span('M2', 'M4'), ret.left, ret.bottom, ret.right, ref_top + 12.0)
    n = vias(top, db.DBox(ret.left, ret.bottom + 0.5, ret.right, ret.top - 0.5), 'M2', 'M4')
    record_vias('VSSR, at the REF termination foot', 'M2', 'M4', n)
    bar(top, span('M2', 'M5'), ret.left, ref_top + 2.0, W, ref_top + 12.0)
    vias(top, db.DBox(ret.left, ref_top + 2.0, ret.right, ref_top + 12.0), 'M2', 'M5')
    vias(top, db.DBox(ret.right + 3.0, ref_top + 2.0, W, ref_top + 12.0), 'M2', 'M5')
    label(top, 'M5', W - 2.0, ref_top + 2.0, W, ref_top + 12.0, 'VSSR')
    record('VSSR pin to REF termination foot', 'M2-M4', ref_top + 12.0 - ret.bottom, ret.width())

    # VSS2: stage 2's decaps' bottom plates (Metal5, vss2) carry the emitter plane's return to the
    # bottom edge; Metal2 to Metal4 sheets under them (joined at the plane and below the stage)
    # make it 4 layers thick
    # (strips of at most 24.5 um, 3 um apart: wider metal would need slits)
    VSS2_CUTS = []
    for x1, x2, y1, ns in ((0.0, 73.0, -0.6, 3), (85.0, 137.0, 20.4, 2)):
        b = S2 * db.DBox(x1, -0.6, x2, 84.0)
        rect(top, 'M5', b.left, 0.0, b.right, (S2 * db.DPoint(0, y1)).y + 1.0)
        w = on_grid((b.width() - 3.0 * (ns - 1)) / ns)
        for k in range(ns):
            xs = on_grid(b.left + k * (w + 3.0))
            bar(top, span('M2', 'M4'), xs, 0.0, xs + w, b.top)
            n = vias(top, db.DBox(xs, 0.0, xs + w, S2.disp.y - 0.6), 'M2', 'M5')
            VSS2_CUTS.append(n)
    record_vias('VSS2, at the pin (5 strips together)', 'M2', 'M5',
                [sum(n[k] for n in VSS2_CUTS) for k in range(3)])
    label(top, 'M5', 250.0, 0.0, 290.0, 2.0, 'VSS2')
    record('VSS2 pin to stage 2 emitter plane (two decap columns)', 'M2-M5', 84.0 + 4.6,
           73.0 + 52.0)

    # ============================== supplies ============================================
    # xdcv at the bottom of the stage gap; the VDD pin on its top plate
    place(top, 'cmim', {'w': '52u', 'l': '52u'}, *XDCV)
    xt = db.DBox(XDCV[0] + 0.17, XDCV[1] + 0.17, XDCV[0] + 51.83, XDCV[1] + 51.83)
    rect(top, 'TM1', 195.0, 0.0, 212.0, xt.bottom + 1.0)
    label(top, 'TM1', 195.0, 0.0, 212.0, 2.0, 'VDD')
    # VSS in the stage gap: xdcv's bottom plate and stage 2's substrate ties, x 230.7 to 233.1
    xv = (230.7, 233.1)
    rect(top, 'M5', XDCV[0] + 52.0, 10.0, xv[1], 50.0)
    vias(top, db.DBox(xv[0] + 0.2, 10.0, xv[1], 50.0), 'M2', 'M5')
    bar(top, span('M2', 'M4'), xv[0], 10.0, xv[1], 171.0)
    ties2 = S2 * db.DBox(0.0, 83.8, 4.0, 84.5)
    rect(top, 'M1', xv[0], ties2.bottom, ties2.right, ties2.top)
    rect(top, 'M2', xv[0], ties2.bottom - 0.2, xv[1], ties2.top + 0.2)
    vias(top, db.DBox(xv[0], ties2.bottom - 0.1, xv[1], ties2.top + 0.1), 'M1', 'M2')
    # VDD trunk, x 180 to 205: TopMetal1 and Metal3 to Metal5, but Metal3 and Metal4 alone under c1
    tr = (180.0, 205.0)
    yc1 = (y0, y0 + 20.0)
    bar(top, ['TM1'], tr[0], xt.top - 2.0, tr[1], yc1[0] - 1.7)
    bar(top, ['M5'], tr[0], XDCV[1] + 53.2, tr[1], yc1[0] - 1.7)
    bar(top, span('M3', 'M4'), tr[0], XDCV[1] + 53.2, tr[1], BAND[1])
    bar(top, ['M5', 'TM1'], tr[0], yc1[1] + 1.7, tr[1], BAND[1])
    for k, ys in enumerate(((XDCV[1] + 54.0, yc1[0] - 1.8), (yc1[1] + 1.8, BAND[1]))):
        n = vias(top, db.DBox(tr[0], ys[0], tr[1], ys[1]), 'M3', 'TM1')
        record_vias('VDD trunk, %s c1' % ('under', 'over')[k], 'M3', 'TM1', n)
    record('VDD pin to trunk top (xdcv plate, trunk)', 'M3-TM1', BAND[1] - xt.top, tr[1] - tr[0])

    # xri1, VDD to VL1: its VL1 head up to the VL1 strap, its VDD head down to the branch
    pc, t = place(top, 'rppd', {'w': '29.6u', 'l': '0.5u'}, *XRI1)
    hlo, hhi = pins(top, pc, t)
    rect(top, 'M1', hhi.left, hhi.bottom, hhi.right, hhi.top + 6.0)      # 6 um of cuts a side
    bar(top, span('M2', 'M5'), hhi.left, hhi.bottom + 0.8, hhi.right, hhi.top + 6.0)
    n = vias(top, db.DBox(hhi.left, hhi.bottom + 0.8, hhi.right, hhi.top + 6.0), 'M1', 'M5')
    n += vias(top, db.DBox(112.5, hhi.bottom + 0.8, 139.5, hhi.top + 6.0), 'M5', 'TM1')
    record_vias('xri1 VL1 head to the VL1 strap', 'M1', 'TM1', n)
    rect(top, 'M1', hlo.left, hlo.bottom - 6.0, hlo.right, hlo.top)
    bar(top, span('M2', 'M5'), hlo.left, hlo.bottom - 6.0, hlo.right, hlo.top - 0.8)
    n = vias(top, db.DBox(hlo.left, hlo.bottom - 6.0, hlo.right, hlo.top - 0.8), 'M1', 'M5')
    record_vias('xri1 VDD head to its branch', 'M1', 'M5', n)
    yv1 = (dc1.top + 1.4, hlo.bottom - 6.0)                   # the VDD branch to xri1
    bar(top, span('M2', 'M5'), hlo.left, yv1[0], 146.0, hlo.bottom - 2.0)
    bar(top, span('M2', 'M4'), 146.0, yv1[0], tr[0] + 1.0, hlo.bottom - 2.0)
    bar(top, ['M5'], 164.0, yv1[0], tr[0] + 1.0, hlo.bottom - 2.0)
    vias(top, db.DBox(hlo.left, yv1[0], 146.0, yv1[0] + 4.0), 'M2', 'M5')
    vias(top, db.DBox(164.0, yv1[0], tr[0] - 1.0, hlo.bottom - 2.0), 'M2', 'M5')
    record('VDD trunk to xri1', 'M2-M5', tr[0] - 141.0, hlo.bottom - 2.0 - yv1[0])

    # the band above stage 2: VDD to xri2 (TopMetal1 and Metal3 to Metal5, Metal3 and Metal4
    # alone under the C2 strap), the gate lines g0..g3 on Metal2 under it
    band = BAND
    bar(top, ['M5', 'TM1'], tr[0], band[0], 386.0, band[1])
    bar(top, span('M3', 'M4'), tr[0], band[0], 431.5, band[1])
    rect(top, 'M5', 402.7, band[0], 431.5, band[1])              # past C2, under VL2's strap
    vias(top, db.DBox(403.0, band[0], 427.5, band[1]), 'M3', 'M5')
    for x1, x2 in ((230.0, 240.0), (370.0, 386.0)):
        vias(top, db.DBox(x1, band[0], x2, band[1]), 'M3', 'TM1')
    record('VDD trunk to xri2 (band above stage 2)', 'M3-TM1', 386.0 - tr[1], band[1] - band[0])
    record('VDD band under C2', 'M3-M4', 402.7 - 386.0, band[1] - band[0])

    # xri2, turned: its VL2 head to the wall on Metal1 to Metal5, its VDD head up on Metal2 to M4
    pc, t = place(top, 'rppd', {'w': '29.6u', 'l': '0.5u'}, XRI2[0], XRI2[1], 90)
    hl, hr = sorted(pins(top, pc, t), key=lambda b: b.left)
    rect(top, 'M1', hr.left, hr.bottom, wall.right - 0.5, hr.top)   # under the wall (M5, TM1)
    bar(top, span('M2', 'M4'), hr.right + 0.4, hr.bottom, wall.right - 0.5, hr.top)
    n = vias(top, db.DBox(hr.right + 0.4, hr.bottom, wall.right - 0.5, hr.top), 'M1', 'M4')
    n += vias(top, db.DBox(hr.right + 0.4, hr.bottom, wall.left + 0.9, hr.top), 'M4', 'M5')
    record_vias('xri2 VL2 head to the wall', 'M1', 'M5', n)
    rect(top, 'M5', hr.right + 0.4, hr.bottom, wall.left + 1.0, hr.top)
    rect(top, 'M1', hl.left - 6.0, hl.bottom, hl.right, hl.top)
    bar(top, span('M2', 'M4'), hl.left - 6.0, hl.bottom, hl.right - 0.4, hl.top)
    bar(top, span('M2', 'M4'), hl.left - 3.0, hl.bottom, hl.right - 0.4, band[1])
    bar(top, span('M2', 'M4'), 403.0, hl.top - 4.0, hl.right - 0.4, band[1])   # Metal5 is VL2's
    n = vias(top, db.DBox(hl.left - 6.0, hl.bottom, hl.right - 0.4, hl.top), 'M1', 'M4')
    record_vias('xri2 VDD head to its stub', 'M1', 'M4', n)
    vias(top, db.DBox(403.0, band[0], hl.right - 0.4, band[1]), 'M2', 'M3')
    record('VDD band to xri2', 'M2-M4', band[0] - hl.top, hl.right - 0.4 - 403.0)

    # ============================== substrate net VSS =====================================
    # stage 1's ties (Metal1 under its emitter plane) out under VSS1's strap on Metal1, then up the
    # left channel on Metal2 and Metal3, across above L1, and up the L1-L2 gap to the top channel
    ties1 = S1 * db.DBox(0.0, 83.8, 4.0, 84.5)
    rect(top, 'M1', 3.0, ties1.bottom, ties1.left + 0.5, ties1.top)
    rect(top, 'M1', 3.0, ties1.bottom, 4.0, 82.5)
    rect(top, 'M2', 2.5, 81.0, 5.5, 335.0)
    rect(top, 'M3', 2.5, 81.5, 5.5, 335.0)
    vias(top, db.DBox(3.0, 81.5, 4.0, 82.5), 'M1', 'M2')
    vias(top, db.DBox(2.5, 82.0, 5.5, 84.0), 'M2', 'M3')
    bar(top, span('M2', 'M3'), 2.5, 330.0, 172.0, 335.0)
    vias(top, db.DBox(2.5, 330.0, 5.5, 335.0), 'M2', 'M3')
    vias(top, db.DBox(168.0, 330.0, 172.0, 335.0), 'M2', 'M3')
    # stage gap VSS across under the VDD trunk (Metal1 and Metal2) into the L1-L2 gap
    bar(top, ['M1', 'M2'], 168.0, 165.0, xv[1], 170.0)
    vias(top, db.DBox(xv[0], 165.0, xv[1], 170.0), 'M2', 'M4')
    vias(top, db.DBox(168.0, 165.0, 178.0, 170.0), 'M1', 'M2')
    vias(top, db.DBox(207.0, 165.0, 229.0, 170.0), 'M1', 'M2')
    rect(top, 'M2', 168.0, 165.0, 172.0, TOPCH + 3.0)
    rect(top, 'M2', 168.0, TOPCH, 441.0, TOPCH + 3.0)
    # down to det_pair's vss strap (Metal1 along its top edge) at its far end
    dv = DET * db.DBox(136.5, 16.9, 140.0, 17.9)
    rect(top, 'M2', 440.1, dv.bottom, 440.9, TOPCH + 3.0)
    vias(top, db.DBox(440.1, dv.bottom, 440.9, dv.top), 'M1', 'M2')
    # det_pair's far-end vss strip to the comparator's vss track (its right end)
    de = DET * db.DBox(140.5, -81.0, 142.5, 17.9)
    x1, x2, yc = CT[('vss', 'C0')]
    rect(top, 'M2', 537.8, de.bottom, 539.3, CMP.disp.y + yc + 0.35)
    vias(top, db.DBox(538.0, de.bottom, 538.9, de.top), 'M1', 'M2')
    rect(top, 'M3', CMP.disp.x + x2, CMP.disp.y + yc - 0.15, 539.3, CMP.disp.y + yc + 0.15)
    vias(top, db.DBox(538.0, CMP.disp.y + yc - 0.25, 539.3, CMP.disp.y + yc + 0.25), 'M2', 'M3')
    # the bias's vss pad
    b = bp['vss']
    rect(top, 'M2', b.left + 0.5, TOPCH, b.right - 0.5, b.top - 0.5)
    vias(top, db.DBox(b.left + 0.5, b.bottom + 0.2, b.right - 0.5, b.top - 0.5), 'M2', 'M3')

    # ============================== VDD to the top ==========================================
    # up the L2-det gap from the band (Metal4 and Metal5), the top channel's VDD on Metal5 (3 um,
    # under the bias's pads) to the bias's vdd pad and the buffers' rail
    gx = (428.5, 431.5)
    yvd = (TOPCH + 12.0, TOPCH + 15.0)
    rect(top, 'M4', gx[0], band[0], gx[1], TOPCH - 2.0)           # Metal5 alone over the tracks
    rect(top, 'M5', gx[0], band[0], gx[1], yvd[1])
    rect(top, 'M5', 289.0, yvd[0], gx[1], yvd[1])
    b = bp['vdd']
    rect(top, 'M5', b.left + 0.5, yvd[0], b.right - 0.5, b.top - 0.3)
    rect(top, 'M4', b.left + 0.5, b.bottom + 0.2, b.right - 0.5, b.top - 0.3)
    vias(top, db.DBox(b.left + 0.5, b.bottom + 0.2, b.right - 0.5, b.top - 0.3), 'M3', 'M5')
    # the comparator's vdd track (its left end) from the gap on Metal5
    x1, x2, yc = CT[('vdd', 'C1')]
    yv = CMP.disp.y + yc
    rect(top, 'M5', gx[0], yv - 0.5, 444.4, yv + 0.5)
    rect(top, 'M4', 443.6, yv - 0.5, 444.4, yv + 0.5)
    rect(top, 'M3', 443.6, yv - 0.15, CMP.disp.x + x1, yv + 0.15)
    vias(top, db.DBox(443.6, yv - 0.5, 444.4, yv + 0.5), 'M4', 'M5')
    vias(top, db.DBox(443.6, yv - 0.15, 444.4, yv + 0.15), 'M3', 'M4')

    # ============================== bias lines ==============================================
    # vb1 down the left channel to stage 1's vb1 pad (Metal1 under VSS1's strap)
    pv1 = S1 * pin_box(s1, 'vb1')
    rect(top, 'M1', pv1.left, pv1.top - 0.5, pv1.right, 85.0)
    vias(top, db.DBox(pv1.left, 84.0, pv1.right, 85.0), 'M1', 'M2')
    rect(top, 'M2', 0.4, 84.0, 1.4, BIAS_Y - 2.0)
    b = bp['vb1']
    rect(top, 'M2', 0.4, BIAS_Y - 3.0, b.right, BIAS_Y - 2.0)
    rect(top, 'M2', b.left, BIAS_Y - 3.0, b.right, b.top - 0.5)
    vias(top, db.DBox(b.left, b.bottom + 0.2, b.right, b.top - 0.5), 'M2', 'M3')
    # top channel tracks on Metal4, west to east in pad order (each stub ends on its own track)
    TR = {n: TOPCH + 1.0 + 1.5 * k for k, n in
          enumerate(('vb2', 'vdet', 'ndet', 'pcmp', 'det_en', 'det_enb', 'iref'))}
    for n, y in TR.items():
        b = bp[n]
        xc = b.center().x
        rect(top, 'M4', xc - 0.5, y - 0.25, xc + 0.5, b.top - 0.5)
        rect(top, 'M4', b.left, b.bottom + 0.2, b.right, b.top - 0.5)
        vias(top, db.DBox(b.left, b.bottom + 0.2, b.right, b.top - 0.5), 'M3', 'M4')
    XG = {'vb2': 165.0, 'vdet': 432.7, 'ndet': 434.7, 'pcmp': CMP.disp.x + 4.65,
          'det_en': 537.45, 'det_enb': None, 'iref': 382.0}
    # vb2: down the L1-L2 gap (Metal4), across under the VDD trunk (Metal2), down the stage gap
    # (Metal2) and into stage 2 on Metal1 (under c1's strap)
    pv2 = S2 * pin_box(s2, 'vb2')
    rect(top, 'M4', 164.5, 159.5, 165.5, TR['vb2'] + 0.25)
    rect(top, 'M2', 164.5, 159.5, 215.0, 160.5)
    rect(top, 'M3', 164.5, 159.5, 165.5, 160.5)
    vias(top, db.DBox(164.5, 159.5, 165.5, 160.5), 'M2', 'M4')
    rect(top, 'M2', 214.0, pv2.bottom, 215.0, 160.5)
    rect(top, 'M1', 214.0, pv2.bottom, pv2.right, pv2.top)
    vias(top, db.DBox(214.0, pv2.bottom, 215.0, pv2.top), 'M1', 'M2')
    # vdet and ndet: down the L2-det gap (Metal4) into det_pair at its two straps (Metal2)
    vd = DET * db.DBox(5.5, -64.98, 6.5, -64.52)
    rect(top, 'M4', 432.2, vd.bottom, vd.right, vd.top)           # 0.6 um clear of the band
    rect(top, 'M4', 432.2, vd.bottom, 433.2, TR['vdet'] + 0.25)
    rect(top, 'M3', vd.left, vd.bottom, vd.right, vd.top)
    vias(top, vd, 'M2', 'M4')
    nd = DET * db.DBox(11.5, 16.15, 12.5, 16.6)
    rect(top, 'M4', 434.2, nd.bottom, nd.right, nd.top)
    rect(top, 'M4', 434.2, nd.bottom, 435.2, TR['ndet'] + 0.25)
    rect(top, 'M3', nd.left, nd.bottom, nd.right, nd.top)
    vias(top, nd, 'M2', 'M4')
    # pcmp: down onto the comparator's pcmp track at its left end (Metal4 over the cell)
    x1, x2, yc = CT[('pcmp', 'C1')]
    xp = CMP * db.DBox(x1 - 0.145, yc - 0.145, x1 + 0.145, yc + 0.145)
    rect(top, 'M4', xp.left, xp.bottom, xp.right, TR['pcmp'] + 0.25)
    vias(top, xp, 'M3', 'M4')
    for n in ('vb2', 'vdet', 'ndet', 'pcmp', 'det_en', 'iref'):
        b = bp[n]
        x1, x2 = sorted((b.center().x - 0.5, XG[n] + 0.5))
        rect(top, 'M4', x1, TR[n] - 0.25, x2, TR[n] + 0.25)
    # det_en: down the right margin to the comparator's det_en track (extended right, Metal3)
    x1, x2, yc = CT[('det_en', 'C3')]
    yd = CMP.disp.y + yc
    rect(top, 'M3', CMP.disp.x + x2, yd - 0.15, 537.6, yd + 0.15)
    rect(top, 'M4', 537.3, yd - 0.15, 537.6, TR['det_en'] + 0.25)
    vias(top, db.DBox(537.3, yd - 0.15, 537.6, yd + 0.15), 'M3', 'M4')
    # iref: up beside the bias to the IREF pin on the top edge
    rect(top, 'M4', 381.5, TR['iref'] - 0.25, 382.5, H)
    label(top, 'M4', 381.5, H - 2.0, 382.5, H, 'IREF')

    # ============================== detector lines ==========================================
    # vdd: det_pair's collector feed pad (Metal1) up to Metal4 and along to the band's VDD
    vp = DET * db.DBox(-1.0, -63.5, 1.0, -62.5)
    vias(top, vp, 'M1', 'M4')
    bar(top, ['M2', 'M3'], vp.left, vp.bottom, vp.right, vp.top)
    rect(top, 'M4', vp.left, 158.5, vp.right, vp.top)
    rect(top, 'M4', 426.0, 158.5, vp.right, 159.5)
    rect(top, 'M4', 426.0, 158.5, 427.0, band[0] + 1.0)
    # deta, detb: each output's filter plate (TopMetal1) out over the units, down to Metal3 in the
    # gap, up past det_pair's far end to the comparator's input tracks (extended left, Metal3)
    for n, dx, xs, xg, yj, xc, trk, tx in (
            ('deta', -79.4, 435.4, 435.6, 310.0, 441.0, CT[('inp', 'C3')][2], CT[('inp', 'C3')][0]),
            ('detb', 77.6, 436.9, 439.0, 308.7, 442.2, CT[('inn', 'C3')][2], CT[('inn', 'C3')][0])):
        p = DET * db.DBox(dx, -17.0, dx + 1.8, 17.9)
        rect(top, 'TM1', xs, p.bottom, p.right, p.top)
        bar(top, span('M3', 'M5'), xs, p.bottom, xs + 2.6, p.top)
        vias(top, db.DBox(xs, p.bottom, xs + 2.6, p.top), 'M3', 'TM1')
        y1 = p.center().y
        rect(top, 'M3', xg, y1, xg + 0.3, yj + 0.15)
        rect(top, 'M3', xg, yj - 0.15, xc + 0.3, yj + 0.15)
        rect(top, 'M3', xc, yj - 0.15, xc + 0.3, CMP.disp.y + trk + 0.15)
        rect(top, 'M3', xc, CMP.disp.y + trk - 0.15, CMP.disp.x + tx, CMP.disp.y + trk + 0.15)

    # ============================== kit buffers and logic pins ==============================
    std = std_cells(layout)
    # the row, left to right: each code's two buffers beside each other (their inputs joined),
    # the enables, the decision, then the pins' buffers (name, cell, A's net, X's or Y's net)
    B1, B2, I1, O2 = 'sg13g2_buf_1', 'sg13g2_buf_2', 'sg13g2_inv_1', 'sg13g2_or2_1'
    row = [('xbt0', B2, 'L_CODE0', 'TRIM0'), ('xbg0', B1, 'L_CODE0', 'g0'),
           ('xbt1', B2, 'L_CODE1', 'TRIM1'), ('xbg1', B1, 'L_CODE1', 'g1'),
           ('xbt2', B2, 'L_CODE2', 'TRIM2'), ('xbg2', B1, 'L_CODE2', 'g2'),
           ('xbt3', B2, 'L_CODE3', 'TRIM3'), ('xbg3', B1, 'L_CODE3', 'g3'),
           ('xbde', B1, 'L_DETEN', 'det_en'), ('xide', I1, 'det_en', 'det_enb'),
           ('xbcm', B1, 'cmp', 'L_CMP'), ('xbck', B2, 'CLK', 'L_CLK'),
           ('xgck', O2, 'L_CLK@A', 'cmp_clk', 'det_enb@B'),
           ('xbte', B1, 'TRIM_EN', 'L_TRIM_EN'),
           ('xbf0', B1, 'FUSE0', 'L_FUSE0'), ('xbf1', B1, 'FUSE1', 'L_FUSE1'),
           ('xbf2', B1, 'FUSE2', 'L_FUSE2'), ('xbf3', B1, 'FUSE3', 'L_FUSE3'),
           ('xbdn', B2, 'L_DONE', 'DONE'), ('xbfl', B2, 'L_FAIL', 'FAIL')]
    x, yr = ROW
    taps = {}                                          # net: [(x, y of the pin's centre)]
    for inst, kind, a, y, *b in row:
        c = std[kind]
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, yr)))
        ln = layout.layer(8, 2)
        for s in c.shapes(layout.layer(8, 25)).each():
            if s.text_string in ('A', 'B', 'X', 'Y'):
                net = {'A': a, 'B': (b or [None])[0]}.get(s.text_string, y)
                pb = [q.dbox for q in c.shapes(ln).each() if q.dbox.contains(s.text_dpos)][0]
                taps.setdefault(net, []).append((on_grid(x + pb.center().x),
                                                 on_grid(yr + pb.center().y)))
        x += c.dbbox_per_layer(layout.layer(189, 4)).width()    # abutted at the cells' boundary
    # rails extended left to their feeds: VDD (Metal5 from the top channel), VSS (Metal2)
    rect(top, 'M1', 384.0, yr + 3.56, ROW[0] + 1.0, yr + 4.0)
    rect(top, 'M1', 384.0, yr - 0.22, ROW[0] + 1.0, yr + 0.22)
    rect(top, 'M5', 384.0, yvd[0], 387.0, yr + 4.0)
    bar(top, span('M2', 'M4'), 384.0, yr + 3.56, 387.0, yr + 4.0)
    vias(top, db.DBox(384.0, yr + 3.55, 387.0, yr + 4.01), 'M1', 'M2')
    vias(top, db.DBox(384.0, yr + 3.4, 387.0, yr + 4.0), 'M2', 'M5')
    rect(top, 'M2', 388.0, TOPCH, 389.0, yr + 0.22)
    vias(top, db.DBox(388.0, yr - 0.23, 389.0, yr + 0.23), 'M1', 'M2')

    def pin_via(px, py):
        rect(top, 'M2', px - 0.1, py - 0.145, px + 0.1, py + 0.145)
        rect(top, 'M1', px - 0.1, py - 0.145, px + 0.1, py + 0.145)
        rect(top, 'V1', px - 0.095, py - 0.095, px + 0.095, py + 0.095)

    LOGIC = ['L_CODE0', 'TRIM0', 'L_CODE1', 'TRIM1', 'L_CODE2', 'TRIM2', 'L_CODE3', 'TRIM3',
             'L_DETEN', 'L_CMP', 'CLK', 'L_CLK', 'TRIM_EN', 'L_TRIM_EN', 'FUSE0', 'L_FUSE0',
             'FUSE1', 'L_FUSE1', 'FUSE2', 'L_FUSE2', 'FUSE3', 'L_FUSE3', 'L_DONE', 'DONE',
             'L_FAIL', 'FAIL']
    for net, pts in taps.items():
        for px, py in pts:
            pin_via(px, py)
        if net in LOGIC:                               # up to its pin on the top edge
            px = min(p[0] for p in pts)
            if len(pts) > 1:                           # L_CODE<i>: both buffers' A joined
                x2 = max(p[0] for p in pts)
                rect(top, 'M2', px - 0.1, yr + 4.6, x2 + 0.1, yr + 4.9)
                for qx, qy in pts:
                    rect(top, 'M2', qx - 0.1, qy, qx + 0.1, yr + 4.9)
            rect(top, 'M2', px - 0.1, pts[0][1], px + 0.1, H)
            label(top, 'M2', px - 0.1, H - 1.0, px + 0.1, H, net)
    # g0..g3 down from the row, west on Metal3 (g0 highest), down the L1-L2
    # gap (Metal3) and east along the band on Metal2 (g0 lowest) to each gate feed's head
    for i in range(4):
        (px, py), = taps['g%d' % i]
        yt = TOPCH + 8.6 - i
        xw = 174.25 + i
        yb = 183.75 + i
        rect(top, 'M2', px - 0.1, yt - 0.25, px + 0.1, py)
        rect(top, 'M3', xw - 0.25, yt - 0.25, px + 0.25, yt + 0.25)
        vias(top, db.DBox(px - 0.25, yt - 0.25, px + 0.25, yt + 0.25), 'M2', 'M3')
        rect(top, 'M2', px - 0.25, yt - 0.25, px + 0.25, yt + 0.25)
        rect(top, 'M3', xw - 0.25, yb - 0.25, xw + 0.25, yt + 0.25)
        head = S2 * pin_box(s2, 'g%d' % i)
        rect(top, 'M2', xw - 0.25, yb - 0.25, head.right, yb + 0.25)
        vias(top, db.DBox(xw - 0.25, yb - 0.25, xw + 0.25, yb + 0.25), 'M2', 'M3')
        rect(top, 'M1', head.left, head.bottom, head.right, yb + 0.25)
        vias(top, db.DBox(head.left, yb - 0.25, head.right, yb + 0.25), 'M1', 'M2')
    # det_en (to the bias pad's track, the comparator and xide's input), det_enb, cmp
    (px, py), = [p for p in taps['det_en'] if p[0] < taps['det_enb'][0][0] - 1.0]
    (qx, qy), = [p for p in taps['det_en'] if p[0] > px]
    rect(top, 'M2', px - 0.1, yr - 1.1, qx + 0.1, yr - 0.8)
    rect(top, 'M2', qx - 0.1, yr - 1.1, qx + 0.1, qy)
    rect(top, 'M2', px - 0.1, TR['det_en'] - 0.25, px + 0.1, py)
    vias(top, db.DBox(px - 0.25, TR['det_en'] - 0.25, px + 0.25, TR['det_en'] + 0.25), 'M2', 'M4')
    bar(top, ['M2', 'M3'], px - 0.25, TR['det_en'] - 0.25, px + 0.25, TR['det_en'] + 0.25)
    (px, py), = taps['det_enb']
    b = bp['det_enb']
    rect(top, 'M4', b.center().x - 0.5, TR['det_enb'] - 0.25, px + 0.25, TR['det_enb'] + 0.25)
    rect(top, 'M2', px - 0.1, TR['det_enb'] - 0.25, px + 0.1, py)
    bar(top, ['M2', 'M3'], px - 0.25, TR['det_enb'] - 0.25, px + 0.25, TR['det_enb'] + 0.25)
    vias(top, db.DBox(px - 0.25, TR['det_enb'] - 0.25, px + 0.25, TR['det_enb'] + 0.25), 'M2', 'M4')
    x1, x2, yc = CT[('out', 'C3')]
    by_margin(top, CMP.disp.x + x2, CMP.disp.y + yc, 539.0, yr - 2.0, taps['cmp'][0])

    # the comparator's clock: L_CLK (xbck's X) to the OR gate's A and det_enb (xide's Y) to its B
    # on Metal3 inside the row (A and B share a column); its X down, east on Metal4 above the cmp
    # route, down the right margin (Metal4) to the comparator's clk track (extended right, Metal3)
    (ax, ay), = taps['L_CLK@A']
    (lx, ly_), = [p for p in taps['L_CLK'] if p[0] < ax]
    for px_, py_ in (taps['L_CLK@A'][0], taps['det_enb@B'][0]):   # pads of 0.152 um^2 (M2.d)
        rect(top, 'M2', px_ - 0.19, py_ - 0.2, px_ + 0.19, py_ + 0.2)
    vias(top, db.DBox(ax - 0.1, ay - 0.145, ax + 0.1, ay + 0.145), 'M2', 'M3')
    vias(top, db.DBox(lx - 0.1, ly_ - 0.145, lx + 0.1, ly_ + 0.145), 'M2', 'M3')
    rect(top, 'M3', lx - 0.15, ay - 0.15, ax + 0.15, ay + 0.15)
    (bx, by), = taps['det_enb@B']
    (ex, ey), = taps['det_enb']
    vias(top, db.DBox(bx - 0.1, by - 0.145, bx + 0.1, by + 0.145), 'M2', 'M3')
    rect(top, 'M2', ex - 0.1, ey, ex + 0.1, by + 0.145)
    vias(top, db.DBox(ex - 0.1, by - 0.145, ex + 0.1, by + 0.145), 'M2', 'M3')
    rect(top, 'M3', ex - 0.15, by - 0.15, bx + 0.15, by + 0.15)
    x1, x2, yc = CT[('clk', 'C1')]
    by_margin(top, CMP.disp.x + x2, CMP.disp.y + yc, 539.9, yr - 1.0, taps['cmp_clk'][0])

    # ============================== checks and the strap table ==============================
    flat = db.Region()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype == 0 and info.layer not in (189,):
            flat += db.Region(top.begin_shapes_rec(li))
    inside_counts = []
    for name, site in (('L1', L1), ('L2', L2)):
        inside = flat & db.Region(site.to_itype(layout.dbu))
        inside_counts.append(inside.count())
        print('%s site %.0f x %.0f um at (%.1f, %.1f): %d shapes drawn inside' %
              (name, site.width(), site.height(), site.left, site.bottom, inside.count()))
    # inductance: 0.5 and 1 pH/um (TopMetal over the substrate), and a flat bar's partial self-
    # inductance, L = 0.2 l (ln(2 l/w) + 0.5 + 0.2235 w/l) nH with l, w in mm (Grover), which
    # is the smaller figure for straps as wide as they are long
    print('%-56s %-7s %7s %6s %7s %8s %6s %6s' % ('strap', 'metal', 'length', 'width', 'ohm',
                                                 'pH @0.5', '@1', 'bar'))
    for name, metal, length, width in TABLE:
        with contextlib.redirect_stdout(io.StringIO()):
            r = strap(name, metal, length, width)
        l, w = length / 1000.0, width / 1000.0
        bar_ph = 200.0 * l * (math.log(2.0 * l / w) + 0.5 + 0.2235 * w / l)
        print('%-56s %-7s %7.1f %6.1f %7.3f %8.0f %6.0f %6.0f' % (name, metal, length, width, r,
                                                                 0.5 * length, length, bar_ph))
    # the script's own limits: empty coil sites; the detectors' taps like routes of at most
    # 30 pH each at 1 pH/um (design review G2: 0.1 dB of step-up on a detector's 0.29 pF)
    taps = [(metal, length, width) for name, metal, length, width in TABLE if name.endswith('(tap)')]
    if inside_counts != [0, 0]:
        raise SystemExit('skarn_core: shapes drawn inside a coil site: %s' % inside_counts)
    if len(taps) != 2 or taps[0] != taps[1] or taps[0][1] > 30.0:
        raise SystemExit('skarn_core: the two tap routes are not like routes of at most 30 pH: %s' % taps)
    print('%-56s %-7s %-26s %7s' % ('via stack', 'metals', 'cuts a layer', 'ohm'))
    for name, lo, hi, n in VIA_TABLE:
        with contextlib.redirect_stdout(io.StringIO()):
            r = via_drop(name, lo, hi, n)
        print('%-56s %-7s %-26s %7.3f' % (name, lo + '-' + hi, '/'.join(map(str, n)), r))
    return top, H


def main():
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    ly.dbu = 0.001
    top, H = draw(ly)
    os.makedirs('build/layout', exist_ok=True)
    ly.write('build/layout/skarn_core.gds')
    print('wrote build/layout/skarn_core.gds (%.1f x %.1f um)' % (W, H))


if __name__ == '__main__':
    main()
