# lna_stage2 drawn from the kit's PCells (klayout.db); draw(layout) returns the cell.
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import rect, stack, label, place, pins, on_grid, report_paths  # noqa: E402
from kit import decaps, npn_pair  # noqa: E402

# Device sizes, as in spice/lna_stage2.sp (um); a re-tune there is a one-line change here.
CC, CF2, CO, CG, DC1, DC2 = 17.3, 44.7, 23.6, 18.3, 52.0, 73.0      # cap_cmim sides
Q2_NX = 10                                                          # two npn13G2 units
RB = (0.5, 3.62)                                                    # choke vb2 to b: w, l
RFB = (2.0, 2.132)                                                  # Rb, f0 to c2
RS = [(2.0, 14.558), (2.0, 7.14), (2.0, 3.434), (2.0, 1.585)]      # branch i, f0 to n<i>
SW = [(10.94, 2), (21.88, 4), (43.76, 8), (87.52, 16)]              # switch i: w, ng (l 0.13)
RG = (0.5, 20.0)                                                    # gate feeds g<i> to gg<i>
RDC = (29.6, 0.5)     # as the netlist: l at the rppd minimum of 0.5 um (Rppd.e)

XS = 125.0                           # switch column: left edge of the switches' Activ
PLATE = 104.0                        # right edge of Cf2's bottom plate (f0)


def r(c, t, layer, x1, y1, x2, y2):
    b = t * db.DBox(x1, y1, x2, y2)
    rect(c, layer, b.left, b.bottom, b.right, b.top)


def switch(c, w, ng, y):
    """One PMOS switch, turned so that its fingers run in x: drain comb on the left (x < XS),
    source comb on the right up to the c2 column at XS + 6.35, gate contact above at
    x = XS + 5.85. The device's top edge is at y. Drawn in the PCell's frame (fingers in y,
    drain comb below, source comb above over the gates' poly bar)."""
    t = db.DCplxTrans(1, 270, False, XS, y)
    place(c, 'pmos', {'w': '%gu' % w, 'l': '0.13u', 'ng': ng}, XS, y, 270)
    W = ng * 0.51 + 0.3
    for k in range(ng + 1):
        x = 0.07 + 0.51 * k
        if k % 2:
            r(c, t, 'M1', x, -0.18, x + .16, 0)               # drain finger end
        else:
            r(c, t, 'M1', x, 5.47, x + .16, 5.65)             # source finger end
    r(c, t, 'M1', 0.07, -0.68, max(W, 2.0) - 0.07, -0.18)     # drain comb
    r(c, t, 'M1', 0.07, 5.65, W - 0.07, 6.35)                 # source comb, over the poly bar
    r(c, t, 'GatPoly', -0.8, 5.65, W - 0.34, 6.05)            # gates joined above the Activ
    r(c, t, 'Cont', -0.66, 5.77, -0.50, 5.93)
    r(c, t, 'M1', -1.05, 5.72, -0.42, 5.98)
    r(c, t, 'V1', -1.0, 5.755, -0.81, 5.945)
    return W


def draw(layout):
    c = layout.create_cell('lna_stage2')
    out = []                                       # (kind, args) of the printed paths

    # --- supply decaps on the emitter plane (vss2), Q2's two units above it (emitters down onto
    # it); the substrate ties under the units on their own net, vss
    decaps(c, DC1, DC2, RDC, 'vss2')
    out += npn_pair(c, 'Q2', Q2_NX)
    rect(c, 'TM1', 19.0, 89.0, XS + 9.35, 92.0)                           # c2 bus
    label(c, 'TM1', 19.0, 89.0, 23.0, 92.0, 'c2')

    ycc = 99.0
    place(c, 'cmim', {'w': '%gu' % CC, 'l': '%gu' % CC}, 29.3, ycc)
    rect(c, 'TM1', 38.0, ycc + CC - 1, 42.0, ycc + CC + 3)
    label(c, 'TM1', 38.0, ycc + CC + 1, 42.0, ycc + CC + 3, 'c1')
    # choke Rb from vb2, its b head onto Cc's bottom plate
    pc, t = place(c, 'rppd', {'w': '%gu' % RB[0], 'l': '%gu' % RB[1]}, 24.5, 105.0)
    hb, ht = pins(c, pc, t)
    rect(c, 'M1', ht.left, ht.bottom, ht.right, 111.0)
    stack(c, db.DBox(24.0, 109.0, 26.0, 111.0), 'M1', 'M5')
    rect(c, 'M5', 24.0, 109.0, 29.5, 111.0)
    rect(c, 'M1', hb.left, 101.5, hb.right, hb.top)
    label(c, 'M1', hb.left, 101.5, hb.right, 102.5, 'vb2')

    # --- Cf2: top plate b (Cc's bottom plate through a TopVia1 junction), bottom plate f0
    ycf = 100.0
    xcf = PLATE + 0.6 - CF2 - 1.2
    place(c, 'cmim', {'w': '%gu' % CF2, 'l': '%gu' % CF2}, xcf, ycf)
    rect(c, 'M5', 29.3 + CC, 101.0, xcf - 1.2, 110.0)
    stack(c, db.DBox(54.5, 101.5, 56.9, 109.5), 'M5', 'TM1')
    rect(c, 'TM1', 54.0, 101.0, xcf + 1.0, 110.0)

    # --- Rf2: rows of rppd (f0 head left, on the f0 plane) and switches (drain comb left);
    # the f0 plane is Metal3 to Metal5 (Metal2 to Metal5 in Rb's row), one band a row, from
    # Cf2's bottom plate to a Metal1 to Metal5 pad at each head; the low metals stay off f0,
    # whose capacitance to the substrate shunts the feedback
    XC = XS + 6.35                     # c2 column: a stack at each row, joined on TopMetal1
    rows = []                          # (resistor, switch or None, top y, height)
    y = 103.0
    rows.append((RFB, None, y, 1.98))
    y += 3.5 + 1.98
    for i, (sw, rs) in enumerate(zip(SW, RS)):
        W = sw[1] * 0.51 + 0.3
        if i:
            y += 1.8 + max(W, 1.98)
        rows.append((rs, sw, y, max(W, 1.98)))
    tops = []
    ylo = 97.0                         # bottom of the next f0 band
    for j, ((w, l), sw, yt, h) in enumerate(rows):
        hi = yt + 0.5 if j < len(rows) - 1 else yt + 0.5
        l = on_grid(l)                 # the kit's 5 nm grid (LVS matches within 1 %)
        px = on_grid((XS - 1.11 - l) if sw else (XC - 0.3 - 0.43 - l))
        pc, t = place(c, 'rppd', {'w': '%gu' % w, 'l': '%gu' % l}, px, yt, 270)
        hf, hn = sorted(pins(c, pc, t), key=lambda b: b.left)
        lo = 'M3' if sw else 'M2'
        xp = hf.right - 2.5
        stack(c, db.DBox(PLATE - 1.0, ylo, xp, hi), lo, 'M5', 0.15)
        npad = stack(c, db.DBox(xp, yt - h if sw else ylo, hf.right, yt), 'M1', 'M5', 0.15)
        name = 'Rb' if not sw else 'rs%d' % (j - 1)
        out.append(('strap', 'f0 plate to %s head' % name, lo + '-M5', xp - PLATE, hi - ylo))
        out.append(('strap', 'f0 pad at %s head' % name, 'M1-M5', 2.5, h))
        out.append(('via', 'f0 pad at %s head' % name, 'M1', lo, npad[:['M2', 'M3'].index(lo) + 1]))
        ylo = hi
        # (Rb's piece reaches down to the c2 bus: Rb alone is Rf2 at code 15)
        nc = stack(c, db.DBox(XC, yt - h - 0.2 if sw else 92.0, XC + 3.0, yt + 0.2), 'M1', 'TM1', 0.1)
        if sw:
            W = switch(c, sw[0], sw[1], yt)
            k = 'switch %d' % (j - 1)
            rect(c, 'M1', hn.left, yt - h, XS - 0.18, yt)                  # n strap
            hp = min(W, 2.0) + 0.18                                         # one p+ region
            rect(c, 'pSD', XS - 0.6, yt - hp, XS - 0.2, yt + 0.18)
            out.append(('strap', '%s head to %s drain' % (name, k), 'M1', XS - 0.18 - hn.right, h))
            nd = sw[1] // 2
            out.append(('strap', '%s drain finger ends (%d)' % (k, nd), 'M1', 0.18, 0.16 * nd))
            out.append(('strap', '%s source finger ends (%d)' % (k, nd + 1), 'M1', 0.18,
                        0.16 * (nd + 1)))
            out.append(('strap', '%s source comb to c2 column' % k, 'M1', 0.7, W))
            out.append(('via', '%s c2 column piece' % k, 'M1', 'TM1', nc))
            tops.append((yt, W))
        else:
            rect(c, 'M1', hn.left, yt - h, XC, yt)                          # Rb to c2
            out.append(('strap', 'Rb head to c2 column', 'M1', XC - hn.right, h))
            out.append(('via', 'Rb c2 column piece', 'M1', 'TM1', nc))
    ytop = rows[-1][2]
    rect(c, 'TM1', XC, 89.0, XC + 3.0, ytop + 0.2)                       # c2 spine
    # n-well of the switches with ties above and below (vdd, Metal3 line up to the gate caps)
    ybot = tops[0][0] - tops[0][1]
    rect(c, 'NWell', XS - 0.31, ybot - 3.0, XS + 6.3, ytop + 3.2)
    for yn in (ybot - 2.45, ytop + 1.6):
        place(c, 'ntap1', {'w': '1u', 'l': '1u'}, XS + 4.2, yn)
        stack(c, db.DBox(XS + 4.2, yn, XS + 5.2, yn + 1.0), 'M1', 'M3')
    rect(c, 'M3', XS + 4.4, ybot - 2.45, XS + 5.0, 160.0)

    # --- gates: lanes up the switch column, then left to each gate's rppd and cap
    y0g = 157.0
    for i, (yt, W) in enumerate(tops):
        xl = XS + 0.5 + 1.0 * i
        yl = 147.5 + 2.2 * i
        x0 = 62.0 + 24.0 * i
        rect(c, 'M2', xl, yt + 0.45, XS + 6.0, yt + 1.05)                  # jog from the pad
        rect(c, 'M2', xl, yt + 0.5, xl + 0.3, yl + 0.15)                   # lane up
        rect(c, 'M2', x0 - 2.52, yl - 0.15, xl + 0.3, yl + 0.15)           # lane left
        place(c, 'cmim', {'w': '%gu' % CG, 'l': '%gu' % CG}, x0, y0g)
        pc, t = place(c, 'rppd', {'w': '%gu' % RG[0], 'l': '%gu' % RG[1]}, x0 - 2.6, y0g)
        hb, ht = pins(c, pc, t)
        rect(c, 'M2', x0 - 2.52, yl - 0.15, x0 - 2.22, hb.top)
        stack(c, db.DBox(hb.left, hb.bottom, hb.right, hb.top), 'M1', 'M2')
        label(c, 'M1', ht.left, ht.bottom, ht.right, ht.top, 'g%d' % i)
        stack(c, db.DBox(x0 + 0.5, yl - 0.9, x0 + 2.5, yl + 0.9), 'M2', 'TM1')
        rect(c, 'M2', x0 - 2.52, yl - 0.15, x0 + 2.5, yl + 0.15)
        rect(c, 'TM1', x0 + 0.5, yl - 0.9, x0 + 2.5, y0g + 1.0)
    # vdd: the gate caps' bottom plates joined, down the right side to dc1's top plate
    rect(c, 'M5', 61.4, y0g + CG - 1.0, 190.0, y0g + CG + 0.6)
    stack(c, db.DBox(XS + 4.4, 158.0, XS + 8.6, 160.0), 'M3', 'M5')
    stack(c, db.DBox(186.0, 40.0, 190.0, y0g + CG + 0.6), 'M5', 'TM1')
    rect(c, 'TM1', 136.0, 40.0, 190.0, 50.0)
    label(c, 'TM1', 186.0, 60.0, 190.0, 64.0, 'vdd')

    # --- Cout: top plate c2 from the bus, bottom plate rfout
    xco = XC + 4.5
    place(c, 'cmim', {'w': '%gu' % CO, 'l': '%gu' % CO}, xco, 100.0)
    rect(c, 'TM1', XC, 100.0, xco + 1.0, 104.0)
    rect(c, 'M5', xco + 8.0, 96.0, xco + 12.0, 100.0)
    label(c, 'M5', xco + 8.0, 96.0, xco + 12.0, 97.5, 'rfout')

    report_paths('lna_stage2', out)           # the paths whose resistance matters (D7)
    return c


if __name__ == '__main__':
    from kit import main
    main('lna_stage2', draw)
