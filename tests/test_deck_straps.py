"""The strap capacitances typed into benches/stages.sp and benches/detect.sp against skarn_core's extraction.

The extraction is the one that the last `signoff run signoff/skarn_lna.toml` (or `signoff sim`
of a bench on the whole core: model, trim) simulated: a run folder's cells.spice that holds
skarn_core and its leaves, under build/signoff/skarn_lna/ (or the file named by
SKARN_CORE_NETLIST). `make test` runs the unit tests after signoff for this; with no such file
the test fails.
"""
import os
import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

# each deck's strap capacitor: (deck, instance) -> the core's net (model.STRAP_NETS)
DECK_STRAPS = {
    ("stages.sp", "cwc1"): "c1",
    ("stages.sp", "cwc2"): "c2",
    ("stages.sp", "cwro"): "rf_out",
    ("stages.sp", "cwri"): "rf_in",
    ("detect.sp", "cwv1"): "vb1",
    ("detect.sp", "cwv2"): "vb2",
    ("detect.sp", "cwro"): "rf_out",
    ("detect.sp", "cwrf"): "ref_in",
    ("detect.sp", "cwvd"): "vdet",
    ("detect.sp", "cwnd"): "ndet",
    ("detect.sp", "cwpc"): "pcmp",
    ("detect.sp", "cwda"): "deta",
    ("detect.sp", "cwdb"): "detb",
    ("detect.sp", "cwde"): "det_en",
    ("detect.sp", "cwdb2"): "det_enb",
    ("detect.sp", "cwcm"): "cmp",
    ("detect.sp", "cwck"): "cmp_clk",
}
# the decks carry each strap to the nearest fF
TOLERANCE_F = 0.5e-15 + 1e-18
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18}


def deck_caps(deck):
    """{instance: farads} of the strap capacitors (instance names cw*) in one bench deck."""
    caps = {}
    for line in (ROOT / "benches" / deck).read_text().splitlines():
        m = re.match(r"(?i)^(cw\w*)\s+\S+\s+\S+\s+([0-9.]+)([fpa]?)\s*$", line)
        if m:
            caps[m[1].lower()] = float(m[2]) * SCALE.get(m[3].lower(), 1.0)
    return caps


def core_netlist():
    """The newest extracted netlist holding skarn_core and its leaves, or None."""
    named = os.environ.get("SKARN_CORE_NETLIST")
    if named:
        return Path(named) if Path(named).is_file() else None
    found = []
    for path in (ROOT / "build" / "signoff" / "skarn_lna").glob("spec/*/*/cells.spice"):
        text = path.read_text()
        if re.search(r"(?im)^\.subckt\s+skarn_core\b", text) and re.search(
                r"(?im)^\.subckt\s+det_pair\b", text):
            found.append(path)
    return max(found, key=lambda p: p.stat().st_mtime) if found else None


class DeckStraps(unittest.TestCase):
    def test_parse_of_the_decks(self):
        for (deck, inst) in DECK_STRAPS:
            self.assertIn(inst, deck_caps(deck), f"{deck} has no strap capacitor {inst}")
        # every strap capacitor of the decks is held to a net
        for deck in ("stages.sp", "detect.sp"):
            for inst in deck_caps(deck):
                self.assertIn((deck, inst), DECK_STRAPS, f"{deck}'s {inst} is held to no net")

    def test_decks_match_the_extraction(self):
        path = core_netlist()
        self.assertIsNotNone(path, "no extracted netlist of skarn_core: run `signoff run "
                             "signoff/skarn_lna.toml` (make signoff) first, or name one in "
                             "SKARN_CORE_NETLIST")
        saved = os.environ.get("SIGNOFF_NETLIST")
        os.environ["SIGNOFF_NETLIST"] = str(path)
        try:
            loads = model.strap_loads()
        finally:
            if saved is None:
                del os.environ["SIGNOFF_NETLIST"]
            else:
                os.environ["SIGNOFF_NETLIST"] = saved
        wrong = []
        for (deck, inst), net in DECK_STRAPS.items():
            typed = deck_caps(deck)[inst]
            if abs(typed - loads[net]) > TOLERANCE_F:
                wrong.append(f"{deck} {inst} ({net}): {typed * 1e15:.0f} fF typed, "
                             f"{loads[net] * 1e15:.1f} fF extracted")
        self.assertEqual(wrong, [], f"against {path}")


if __name__ == "__main__":
    unittest.main()
