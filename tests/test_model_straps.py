"""Short tests of the model bench's strap loads from the drawn core's extraction (benches/model.py)."""
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import model_fit as fit  # noqa: E402

# the core's net c1 carries 30 fF in all, of which the two stages' own extractions hold 10 and 5
NETLIST = """* cells
.subckt skarn_core RF_IN RF_OUT C1 C2 VSS
Cw0 C1 VSS 2e-14
Cw1 C1 xs2_b 1e-14
Cw2 RF_OUT VSS 4e-15
.ends skarn_core
.subckt lna_stage1 rfin c1 vss
Cw0 c1 vss 1e-14
.ends lna_stage1
.subckt lna_stage2 c1 c2 rfout vss
Cw0 c1 vss 5e-15
Cw1 rfout vss 6e-15
.ends lna_stage2
"""


class Straps(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "cells.spice"
        self.path.write_text(NETLIST)
        self.saved = os.environ.get("SIGNOFF_NETLIST")
        os.environ["SIGNOFF_NETLIST"] = str(self.path)
        model.STRAPS.clear()

    def tearDown(self):
        model.STRAPS.clear()
        if self.saved is None:
            del os.environ["SIGNOFF_NETLIST"]
        else:
            os.environ["SIGNOFF_NETLIST"] = self.saved
        self.folder.cleanup()

    def test_caps_of_one_subcircuit(self):
        caps = model.subckt_caps(NETLIST, "skarn_core")
        self.assertAlmostEqual(caps["c1"], 3e-14)
        self.assertAlmostEqual(caps["xs2_b"], 1e-14)

    def test_strap_is_the_core_less_the_leaves(self):
        net = {"c1": [("lna_stage1", "c1"), ("lna_stage2", "c1")]}
        saved = model.STRAP_NETS
        model.STRAP_NETS = net
        try:
            self.assertAlmostEqual(model.strap_loads()["c1"], 1.5e-14)
        finally:
            model.STRAP_NETS = saved

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(fit.FitError):
            model.subckt_caps(NETLIST, "det_pair")

    def test_strap_line_renames_its_node(self):
        model.STRAPS.update(c1=1.5e-14)
        self.assertEqual(model.from_macro("@strap c1 c1=c1q"), "cstrap_c1q c1q VSS 1.5e-14")
        self.assertEqual(model.from_macro("@strap c1"), "cstrap_c1 c1 VSS 1.5e-14")
        with self.assertRaises(fit.FitError):
            model.from_macro("@strap c9")

    def test_macro_lines_come_from_both_levels(self):
        text = model.from_macro("@xri1\n@xl2")
        self.assertIn("rppd", text.splitlines()[0])
        self.assertIn("coil", text.splitlines()[1])


if __name__ == "__main__":
    unittest.main()
