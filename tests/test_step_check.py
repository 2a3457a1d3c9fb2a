"""Short tests of benches/step_check.py (hand-written)."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import step_check  # noqa: E402


class Compare(unittest.TestCase):
    def test_difference_is_fine_minus_coarse(self):
        self.assertAlmostEqual(step_check.compare("trip_db = 0.10\n", "trip_db = 0.13\n")[2], 0.03)
        self.assertAlmostEqual(step_check.compare("trip_db = 0.13\n", "trip_db = 0.10\n")[2], -0.03)

    def test_missing_or_garbled_trip_fails(self):
        for log in ("trim bench: no trip figure: every difference has one sign\n", "trip_db = n/a\n", ""):
            with self.subTest(log=log), self.assertRaises(measure.MeasureError):
                step_check.compare(log, "trip_db = 0.1\n")
