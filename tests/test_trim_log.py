"""Short tests of the trim bench's log scan (benches/trim.py, log_errors). Hand-written.

An analysis after a failed operating point leaves the previous plot's vectors, so the same
figure prints twice: the scan must void such a log, and pass a clean one.
Run: python3 -m unittest discover -s tests -p 'test_*.py'
"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

CLEAN = """Circuit: * .sp at every code, trim
Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
c4_s21 = 5.12263
c4_ref = 1.00805
"""

FAILED_OP = CLEAN + """Reset re-loads circuit * .sp at every code, trim
AC operating point failed -
c5_s21 = 5.12263
c5_ref = 1.00805
"""


class LogScan(unittest.TestCase):
    def test_clean_log_passes(self):
        self.assertEqual(trim.log_errors(CLEAN), [])

    def test_failed_operating_point_voids_the_log(self):
        bad = trim.log_errors(FAILED_OP)
        self.assertEqual(len(bad), 1)
        self.assertIn("operating point failed", bad[0])

    def test_error_timestep_and_failed_measure_void_the_log(self):
        for line in ("Error: Transient op failed, timestep too small",
                     "simulation(s) aborted",
                     "meas tran vc failed!",
                     "Error: no such vector s_2_1"):
            with self.subTest(line=line):
                self.assertEqual(len(trim.log_errors(CLEAN + line + "\n")), 1)


if __name__ == "__main__":
    unittest.main()
