"""The coils and the stages' supply-isolating resistors in every deck that writes them out match
the macro: the coils of the level above (spice/skarn_lna.sp), the isolators and the VDD pin's
decap of the drawn core (spice/skarn_core.sp). Hand-written.

A deck that instantiates the stages by itself (stages.sp, stage1_match.sp, stage2_span.sp) must
load them with the macro's L1 and L2 and feed them through its xri1 and xri2; a stale value there
moves every figure of that deck.
Run: python3 -m unittest discover -s tests -p 'test_*.py'
"""
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# the isolating rppd's value as the level above states it ("fed from VDD through 6.8 ohm")
ISO_R = re.compile(r"fed from VDD through ([\d.]+) ohm")
ISO = re.compile(r"(?im)^\s*(xri[12]|xdcv)\s+(.*\S)\s*$")
COIL = re.compile(r"(?im)^\s*x\S*\s+\S+\s+(c1|c2)\s+\S+\s+coil\s+l=(\S+)\s*$")


def coils(text):
    """{node: value} of each coil line that loads c1 or c2; a node written twice must agree."""
    found = {}
    for node, value in COIL.findall(text):
        node = node.lower()
        if found.get(node, value) != value:
            raise ValueError(f"two values for the coil at {node}: {found[node]}, {value}")
        found[node] = value
    return found


def isolators(text):
    """{name: rest of the line} of the stages' supply-isolating resistors xri1 and xri2 and the
    VDD pin's decap xdcv; SPICE ignores case, so lower case."""
    return {name.lower(): " ".join(rest.lower().split()) for name, rest in ISO.findall(text)}


class Coils(unittest.TestCase):
    def test_reader_finds_both_and_refuses_two_values(self):
        text = "xl1 VDD c1 VSS coil l=0.9n\nxl2 VDD c2 VSS coil l=4n\n"
        self.assertEqual(coils(text), {"c1": "0.9n", "c2": "4n"})
        with self.assertRaises(ValueError):
            coils(text + "xl3 vl c1 VSS coil l=0.7n\n")

    def decks_match_the_macro(self, reader, names, least, source="spice/skarn_lna.sp"):
        """Every bench deck's lines that reader finds equal the macro's; at least `least` found."""
        macro = reader((ROOT / source).read_text())
        self.assertEqual(set(macro), names)
        checked = 0
        for deck in sorted((ROOT / "benches").glob("*.sp")):
            for name, value in reader(deck.read_text()).items():
                with self.subTest(deck=deck.name, name=name):
                    self.assertEqual(value, macro[name])
                checked += 1
        self.assertGreaterEqual(checked, least)

    def test_decks_use_the_macros_coils(self):
        # stages.sp (2), stage1_match.sp, stage2_span.sp
        self.decks_match_the_macro(coils, {"c1", "c2"}, 4)

    def test_decks_use_the_macros_isolators(self):
        # stages.sp (3), detect.sp (xdcv), stage1_match.sp, stage2_span.sp
        self.decks_match_the_macro(isolators, {"xri1", "xri2", "xdcv"}, 6, "spice/skarn_core.sp")


DECAP = re.compile(r"Supply decap at L[12]'s supply end: ([\d.]+) pF direct, ([\d.]+) pF through ([\d.]+) ohm")
STAND_IN = re.compile(r"(?im)^\s*(rri[12]|cd[12][ab]|rd[12]r)\s+\S+\s+\S+\s+([\d.]+)p?\s*$")


def stand_in(text):
    """{name: value} of detect.sp's plain parts standing in for the stages' supply."""
    return {name.lower(): float(value) for name, value in STAND_IN.findall(text)}


class DetectorSupply(unittest.TestCase):
    """benches/detect.sp stands plain parts in for the stages' supply decaps and feeds."""

    def test_stand_in_has_the_stage_cells_values(self):
        deck = stand_in((ROOT / "benches/detect.sp").read_text())
        feed = float(ISO_R.search((ROOT / "spice/skarn_core.sp").read_text())[1])
        for n in (1, 2):
            found = DECAP.findall((ROOT / f"spice/lna_stage{n}.sp").read_text())
            self.assertEqual(len(found), 1, f"lna_stage{n}.sp states its decap once")
            direct, damped, damping = (float(v) for v in found[0])
            with self.subTest(stage=n):
                self.assertEqual(deck[f"cd{n}a"], direct)
                self.assertEqual(deck[f"cd{n}b"], damped)
                self.assertEqual(deck[f"rd{n}r"], damping)
                self.assertEqual(deck[f"rri{n}"], feed)

    def test_reader_reads_values_and_misses_nothing(self):
        text = "rri1 VDD vl1 6.8\ncd1a vl1 VSS1 4.1p\nrd1r vl1 dd1 6.8\ncd1b dd1 VSS1 8.1p\n"
        self.assertEqual(stand_in(text), {"rri1": 6.8, "cd1a": 4.1, "rd1r": 6.8, "cd1b": 8.1})


if __name__ == "__main__":
    unittest.main()
