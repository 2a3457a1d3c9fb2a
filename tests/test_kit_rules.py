# Tests of layout/kit_rules.py on small layouts drawn here, each limit from both sides.
import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'layout', 'kit_rules.py')
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, M5, TM2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def nplus(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1))]


def tie(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def wide_pair(layer, width, space, run, length):
    """A line `width` wide and `length` long, and a narrow one beside it over `run`."""
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, 1.0, width + space + 0.3, 1.0 + run))]


class KitRules(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.addCleanup(self.tmp.cleanup)

    def gds(self, cells, name='t.gds'):
        """cells: {top cell name: [(layer, (x1, y1, x2, y2) in um), ...]} in drawing order."""
        ly = db.Layout()
        for cname, shapes in cells.items():
            c = ly.create_cell(cname)
            for layer, (x1, y1, x2, y2) in shapes:
                c.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
        path = os.path.join(self.tmp.name, name)
        ly.write(path)
        return path

    def run_script(self, *paths):
        p = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
        lines = {}
        for line in p.stdout.splitlines():
            m = re.match(r'^(\S+) (\S+): (.*) (pass|FAIL)$', line)
            if m:
                lines[(m.group(1), m.group(2))] = (m.group(3), m.group(4))
        return p.returncode, p.stdout, lines

    def lu(self, lines, cell):
        text, verdict = lines[(cell, 'LU.b')]
        return float(re.search(r'farthest N\+ (\S+) um', text).group(1)), verdict

    def sp(self, lines, cell, rule):
        text, verdict = lines[(cell, rule)]
        n = int(re.match(r'(\d+) violations', text).group(1))
        worst = re.search(r'worst space (\S+) um', text)
        return n, (float(worst.group(1)) if worst else None), verdict

    # --- LU.b ------------------------------------------------------------------------------
    def test_lu_b_limit(self):
        rc, out, lines = self.run_script(self.gds({'at19': nplus(0) + tie(19), 'at21': nplus(0) + tie(21)}))
        d, v = self.lu(lines, 'at19')
        self.assertAlmostEqual(d, 19.0, delta=0.05)
        self.assertEqual(v, 'pass')
        d, v = self.lu(lines, 'at21')
        self.assertAlmostEqual(d, 21.0, delta=0.05)
        self.assertEqual(v, 'FAIL')
        self.assertNotEqual(rc, 0)
        self.assertIn('kit_rules: FAIL', out)

    def test_lu_b_worst_of_two_either_order(self):
        near, far = nplus(5), nplus(14)
        rc, out, lines = self.run_script(self.gds({'a': tie(0) + near + far, 'b': far + near + tie(0)}))
        for cell in ('a', 'b'):
            d, v = self.lu(lines, cell)
            self.assertAlmostEqual(d, 14.0, delta=0.05)
            self.assertEqual(v, 'pass')
        self.assertEqual(rc, 0)
        self.assertIn('kit_rules: pass', out)

    def test_lu_b_wells(self):
        # N+ inside an n-well is no concern; p+ inside an n-well is no substrate tie
        in_well = nplus(0) + tie(3) + nplus(60) + [(NWELL, (58, -2, 63, 3))]
        tie_in_well = nplus(0) + tie(5) + [(NWELL, (3, -2, 8, 3))]
        rc, out, lines = self.run_script(self.gds({'in_well': in_well, 'tie_in_well': tie_in_well}))
        d, v = self.lu(lines, 'in_well')
        self.assertAlmostEqual(d, 3.0, delta=0.05)
        self.assertEqual(v, 'pass')
        self.assertEqual(lines[('tie_in_well', 'LU.b')][1], 'FAIL')

    # --- wide-metal spacing ----------------------------------------------------------------
    def spacing_cases(self, rule, layer, width, space, run, length, dw, ds, dr):
        cells = {'fail': wide_pair(layer, width + dw, space - ds, run + dr, length),
                 'space': wide_pair(layer, width + dw, space + ds, run + dr, length),
                 'width': wide_pair(layer, width - dw, space - ds, run + dr, length),
                 'run': wide_pair(layer, width + dw, space - ds, run - dr, length)}
        rc, out, lines = self.run_script(self.gds(cells))
        n, worst, v = self.sp(lines, 'fail', rule)
        self.assertEqual((n, v), (1, 'FAIL'))
        self.assertAlmostEqual(worst, space - ds, places=3)
        for cell in ('space', 'width', 'run'):
            self.assertEqual(self.sp(lines, cell, rule)[::2], (0, 'pass'), cell)
        self.assertNotEqual(rc, 0)

    def test_m1_e(self):
        self.spacing_cases('M1.e', M1, 0.3, 0.22, 1.0, 5.0, 0.01, 0.01, 0.1)

    def test_m2_e(self):
        self.spacing_cases('M2.e', M2, 0.39, 0.24, 1.0, 5.0, 0.01, 0.01, 0.1)

    def test_m5_e(self):
        self.spacing_cases('M5.e', M5, 0.39, 0.24, 1.0, 5.0, 0.01, 0.01, 0.1)

    def test_m1_f(self):
        self.spacing_cases('M1.f', M1, 10.0, 0.6, 10.0, 30.0, 0.1, 0.01, 0.1)

    def test_m3_f(self):
        self.spacing_cases('M3.f', M3, 10.0, 0.6, 10.0, 30.0, 0.1, 0.01, 0.1)

    def test_tm2_br(self):
        self.spacing_cases('TM2.bR', TM2, 5.0, 5.0, 50.0, 120.0, 0.1, 0.1, 0.5)

    def test_worst_space_either_order(self):
        line = (M1, (0, 0, 0.31, 10))
        left, right = (M1, (-0.2 - 0.3, 1, -0.2, 2.1)), (M1, (0.31 + 0.21, 1, 0.31 + 0.51, 2.1))
        rc, out, lines = self.run_script(self.gds({'a': [line, left, right], 'b': [right, left, line]}))
        for cell in ('a', 'b'):
            self.assertEqual(self.sp(lines, cell, 'M1.e'), (2, 0.2, 'FAIL'))

    # --- files ------------------------------------------------------------------------------
    def test_missing_garbled_and_empty_files_fail(self):
        garbled = os.path.join(self.tmp.name, 'garbled.gds')
        with open(garbled, 'wb') as f:
            f.write(b'\x00\x06\x00\x02\x02\x58' + bytes(range(256)) * 4)
        empty = os.path.join(self.tmp.name, 'empty.gds')
        db.Layout().write(empty)
        good = self.gds({'ok': nplus(0) + tie(3)})
        self.assertEqual(self.run_script(good)[0], 0)
        for path in (os.path.join(self.tmp.name, 'missing.gds'), garbled, empty):
            rc, out, _ = self.run_script(good, path)
            self.assertNotEqual(rc, 0, path)
            self.assertIn('kit_rules: FAIL', out)


if __name__ == '__main__':
    unittest.main()
