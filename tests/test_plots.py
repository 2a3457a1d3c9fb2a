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


if __name__ == "__main__":
    unittest.main()
