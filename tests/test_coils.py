"""The coils and the stages' supply-isolating resistors in every deck that writes them out match
the level above (spice/skarn_lna.sp). Hand-written.

A deck that instantiates the stages by itself (stages.sp, stage1_match.sp, stage2_span.sp) must
load them with the macro's L1 and L2 and feed them through its xri1 and xri2; a stale value there
moves every figure of that deck.
Run: python3 -m unittest discover -s tests -p 'test_*.py'
"""
import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
    VDD pin's decap xdcv."""
    return {name.lower(): " ".join(rest.split()) for name, rest in ISO.findall(text)}


class Coils(unittest.TestCase):
    def test_reader_finds_both_and_refuses_two_values(self):
        text = "xl1 VDD c1 VSS coil l=0.9n\nxl2 VDD c2 VSS coil l=4n\n"
        self.assertEqual(coils(text), {"c1": "0.9n", "c2": "4n"})
        with self.assertRaises(ValueError):
            coils(text + "xl3 vl c1 VSS coil l=0.7n\n")

    def decks_match_the_macro(self, reader, names, least):
        """Every bench deck's lines that reader finds equal the macro's; at least `least` found."""
        macro = reader((ROOT / "spice/skarn_lna.sp").read_text())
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
        # stages.sp and detect.sp (3 each), stage1_match.sp, stage2_span.sp
        self.decks_match_the_macro(isolators, {"xri1", "xri2", "xdcv"}, 8)


SIZE = re.compile(r"(?i)\b(w|l)=(\S+)")


def sizes(text, name):
    """(w, l) of the one line that instantiates name."""
    found = [line for line in text.splitlines() if re.match(rf"(?i)^\s*{name}\s", line)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines instantiate {name}")
    return dict((k.lower(), v) for k, v in SIZE.findall(found[0]))


class DetectorSupply(unittest.TestCase):
    """benches/detect.sp stands the stages' supply decaps in for the stages themselves."""

    def test_decaps_match_the_stage_cells(self):
        deck = (ROOT / "benches/detect.sp").read_text()
        for n in (1, 2):
            cell = (ROOT / f"spice/lna_stage{n}.sp").read_text()
            for ours, theirs in ((f"xd{n}a", "xdc1"), (f"xd{n}r", "xrdc"), (f"xd{n}b", "xdc2")):
                with self.subTest(stage=n, device=ours):
                    self.assertEqual(sizes(deck, ours), sizes(cell, theirs))

    def test_sizes_reader_refuses_a_missing_or_doubled_line(self):
        with self.assertRaises(ValueError):
            sizes("xa 1 2 cap_cmim w=1u l=1u\n", "xb")
        with self.assertRaises(ValueError):
            sizes("xa 1 2 cap_cmim w=1u l=1u\nxa 3 4 cap_cmim w=2u l=2u\n", "xa")


if __name__ == "__main__":
    unittest.main()
