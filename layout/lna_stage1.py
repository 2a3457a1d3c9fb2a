# lna_stage1 drawn from the kit's PCells (klayout.db); draw(layout) returns the cell.
import os
import sys
import klayout.db as db
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import rect, stack, label, place, pins, on_grid, report_paths  # noqa: E402
from kit import decaps, npn_pair  # noqa: E402

# Device sizes, as in spice/lna_stage1.sp (um); a re-tune there is a one-line change here.
CIN, CF1, C1X, DC1, DC2 = 47.8, 44.7, 24.1, 52.0, 73.0             # cap_cmim sides
Q1_NX = 10                                                          # two npn13G2 units
RF1 = (4.0, 4.218)                                                  # c1 to f1: w, l
RB = (0.5, 3.62)                                                    # choke vb1 to b
RDC = (29.6, 0.5)     # as the netlist: l at the rppd minimum of 0.5 um (Rppd.e)

YB = 103.0            # Cin and Cf1 (bottom plates: b) above the pair


def draw(layout):
    c = layout.create_cell('lna_stage1')
    out = []

    # --- supply decaps on the emitter plane (vss1), Q1's two units above it (emitters down onto
    # it); the substrate ties under the units on their own net, vss
    decaps(c, DC1, DC2, RDC, 'vss1')
    label(c, 'TM1', 80.2, 48.0, 83.0, 52.0, 'vdd')
    out += npn_pair(c, 'Q1', Q1_NX, YB + 0.5)

    # --- Cin and Cf1 side by side on one bottom plate (b); the base strap rises into it
    xin = -5.0
    place(c, 'cmim', {'w': '%gu' % CIN, 'l': '%gu' % CIN}, xin, YB)
    xf = xin + CIN + 2.2
    place(c, 'cmim', {'w': '%gu' % CF1, 'l': '%gu' % CF1}, xf, YB)
    rect(c, 'M5', xin + CIN, YB + 1.0, xf, YB + CF1 - 1.0)
    rect(c, 'TM1', 10.0, YB + CIN - 1.0, 14.0, YB + CIN + 3.0)
    label(c, 'TM1', 10.0, YB + CIN + 1.0, 14.0, YB + CIN + 3.0, 'rfin')
    # choke Rb from vb1, its b head onto Cin's bottom plate
    pc, t = place(c, 'rppd', {'w': '%gu' % RB[0], 'l': '%gu' % RB[1]}, xin - 3.5, YB + 6.0)
    hb, ht = pins(c, pc, t)
    rect(c, 'M1', ht.left, ht.bottom, ht.right, YB + 12.0)
    stack(c, db.DBox(xin - 4.0, YB + 10.0, xin - 2.0, YB + 12.0), 'M1', 'M5')
    rect(c, 'M5', xin - 4.0, YB + 10.0, xin + 0.5, YB + 12.0)
    rect(c, 'M1', hb.left, YB + 2.5, hb.right, hb.top)
    label(c, 'M1', hb.left, YB + 2.5, hb.right, YB + 3.5, 'vb1')

    # --- Rf1 over Q1b: c1 head down onto the collector's Metal3, f1 head up to Cf1's top plate
    xr = 50.0
    pc, t = place(c, 'rppd', {'w': '%gu' % RF1[0], 'l': '%gu' % on_grid(RF1[1])}, xr, 94.0)
    hc, hf = pins(c, pc, t)
    rect(c, 'M1', xr - 2.0, 90.0, xr + RF1[0] + 2.0, hc.top)
    nc = stack(c, db.DBox(xr - 2.0, 90.0, xr + RF1[0] + 2.0, hc.top), 'M1', 'M3')
    rect(c, 'M3', xr - 2.0, 89.5, xr + RF1[0] + 2.0, 91.0)
    out.append(('strap', 'Rf1 c1 pad to collector', 'M1-M3', hc.top - 91.0, RF1[0] + 4.0))
    out.append(('via', 'Rf1 c1 pad', 'M1', 'M3', nc))
    yf = on_grid(hf.bottom)                               # the head's edge, on the 5 nm grid
    rect(c, 'M1', xr - 2.0, yf, xr + RF1[0] + 2.0, YB - 2.5)
    nf = stack(c, db.DBox(xr - 2.0, yf, xr + RF1[0] + 2.0, YB - 2.5), 'M1', 'TM1')
    rect(c, 'TM1', xr - 2.0, yf, xr + RF1[0] + 2.0, YB + 2.0)            # into Cf1's top
    out.append(('via', 'Rf1 f1 pad', 'M1', 'TM1', nf))
    out.append(('strap', 'Rf1 f1 pad to Cf1 top plate', 'TM1', YB + 0.21 - yf,
                RF1[0] + 4.0))

    # --- c1: collector bus on TopMetal1 to C1x's top plate; C1x on the emitter plane to the right
    # of the decaps
    x1x = 140.0
    place(c, 'cmim', {'w': '%gu' % C1X, 'l': '%gu' % C1X}, x1x, 73.0 - C1X)
    rect(c, 'M5', 137.0, 73.6, x1x + C1X + 0.6, 84.6)                    # bottom plate to vss1
    rect(c, 'TM1', 19.0, 89.0, x1x + 16.0, 93.0)                         # c1 bus
    rect(c, 'TM1', x1x + 10.0, 72.0, x1x + 16.0, 89.0)                   # C1x's top
    label(c, 'TM1', 19.0, 89.0, 23.0, 93.0, 'c1')

    report_paths('lna_stage1', out)           # the paths whose resistance matters (D7)
    return c


if __name__ == '__main__':
    from kit import main
    main('lna_stage1', draw)
