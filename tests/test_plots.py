"""Tests of the datasheet plots' readers (docs/plots.py)."""
import struct
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "docs"))
import plots  # noqa: E402


def raw_bytes(names, rows, flags="real"):
    head = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage" for i, n in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(r)}d", *r) for r in rows)
    return ("\n".join(head) + "\nBinary:\n").encode() + body


class ReadRaw(unittest.TestCase):
    def setUp(self):
        self.dir = Path(tempfile.mkdtemp())

    def test_known_vectors(self):
        path = self.dir / "a.raw"
        path.write_bytes(raw_bytes(["time", "v(a)", "v(b)"], [(0.0, 1.0, 2.0), (1e-9, 3.0, -4.0)]))
        vec = plots.read_raw(path, ["v(b)", "time", "V(A)"])
        self.assertEqual(list(vec["v(b)"]), [2.0, -4.0])
        self.assertEqual(list(vec["time"]), [0.0, 1e-9])
        self.assertEqual(list(vec["V(A)"]), [1.0, 3.0])

    def test_truncated_fails(self):
        path = self.dir / "t.raw"
        path.write_bytes(raw_bytes(["time", "v(a)"], [(0.0, 1.0), (1.0, 2.0)])[:-8])
        with self.assertRaises(plots.PlotError):
            plots.read_raw(path, ["v(a)"])

    def test_missing_vector_and_ascii_fail(self):
        path = self.dir / "m.raw"
        path.write_bytes(raw_bytes(["time", "v(a)"], [(0.0, 1.0)]))
        with self.assertRaises(plots.PlotError):
            plots.read_raw(path, ["v(c)"])
        path.write_text("Title: x\nValues:\n 0 0.0\n")
        with self.assertRaises(plots.PlotError):
            plots.read_raw(path, ["time"])


class Figures(unittest.TestCase):
    def test_reads_and_needs(self):
        log = Path(tempfile.mkdtemp()) / "command.log"
        log.write_text("gain_code0_db = 13.5\nnoise: x\ns11 = -9.4e0\nbad = nan-ish\n")
        found = plots.figures(log)
        self.assertEqual(found["gain_code0_db"], 13.5)
        self.assertEqual(found["s11"], -9.4)
        self.assertNotIn("bad", found)
        with self.assertRaises(plots.PlotError):
            plots.need(found, "gain_code1_db", "trim")

    def test_missing_log_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.figures(Path("/nonexistent/command.log"))


class Tables(unittest.TestCase):
    def run_dir(self, drop=None):
        run = Path(tempfile.mkdtemp())
        for corner in plots.CORNERS:
            for bench, lines in (("trim", [f"gain_code{k}_db = {13 + 0.4 * k}" for k in range(16)]),
                                 ("sparam", [f"s11_code{c}_f{k}_db = {-10 - k}" for c in (0, 8, 15) for k in range(5)]),
                                 ("noise", [f"nf_code{c}_f{k}_db = {2 + 0.1 * k}" for c in (0, 8, 15) for k in range(5)])):
                folder = run / "spec" / bench / corner
                folder.mkdir(parents=True)
                (folder / "command.log").write_text("\n".join(l for l in lines if l.split()[0] != drop) + "\n")
        return run

    def test_gain_table(self):
        rows = plots.gain_table(self.run_dir()).splitlines()
        self.assertEqual(len(rows), 18)
        self.assertEqual(rows[2], "| 0 | 13.00 | 13.00 | 13.00 | 13.00 |")
        self.assertEqual(rows[17], "| 15 | 19.00 | 19.00 | 19.00 | 19.00 |")

    def test_band_table(self):
        rows = plots.band_table(self.run_dir()).splitlines()
        self.assertEqual(len(rows), 2 + 4 * 3 * 2)
        self.assertEqual(rows[2], "| tt | 0 | S11 | -10.00 | -11.00 | -12.00 | -13.00 | -14.00 |")
        self.assertEqual(rows[3], "| tt | 0 | NF | 2.00 | 2.10 | 2.20 | 2.30 | 2.40 |")

    def test_missing_figure_fails(self):
        with self.assertRaises(plots.PlotError):
            plots.gain_table(self.run_dir(drop="gain_code7_db"))
        with self.assertRaises(plots.PlotError):
            plots.band_table(self.run_dir(drop="nf_code15_f4_db"))


if __name__ == "__main__":
    unittest.main()
