"""Short tests of the trim bench's measurements (benches/measure.py). Hand-written.

Known answers are tight enough to catch a factor of 2 or a swapped sign; every pick of a worst
is tried with unequal values in both orders; garbled or missing input must fail.
Run: python3 -m unittest discover -s tests -p 'test_*.py'
"""
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

# A gain table with 0.4 dB steps from 12.5 dB: code N has 12.5 + 0.4 N dB.
GAINS = [12.5 + 0.4 * code for code in range(16)]


class Incident(unittest.TestCase):
    def test_minus_30_dbm_into_50_ohm_is_10_mv_peak(self):
        self.assertAlmostEqual(measure.RF_INCIDENT_PEAK_V, 0.0100, places=6)


class Values(unittest.TestCase):
    def test_reads_figures(self):
        text = "noise line\nloop_b0 = 1.2\n  loop_b1 = -3.5e-02 \nother = 7\n"
        self.assertEqual(measure.values(text, ["loop_b0", "loop_b1"]), {"loop_b0": 1.2, "loop_b1": -0.035})

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.values("loop_b0 = 1.2\n", ["loop_b0", "loop_b1"])

    def test_garbled_figure_fails(self):
        for garbled in ("loop_b0 = 1.2.3", "loop_b0 = nan", "loop_b0 =", "loop_b0 = 1.2 V", "loop_b0 = inf"):
            with self.subTest(garbled=garbled), self.assertRaises(measure.MeasureError):
                measure.values(garbled + "\n", ["loop_b0"])

    def test_two_different_values_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.values("x = 1\nx = 2\n", ["x"])


class Bits(unittest.TestCase):
    def test_code_from_levels_bit0_first(self):
        self.assertEqual(measure.code_from_bits([1.2, 0.0, 1.19, 0.01], 1.2), 5)
        self.assertEqual(measure.code_from_bits([0.0, 1.2, 0.0, 1.2], 1.2), 10)

    def test_level_between_rails_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.code_from_bits([1.2, 0.6, 0.0, 0.0], 1.2)

    def test_wrong_width_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.code_from_bits([1.2, 0.0, 0.0], 1.2)


class Gains(unittest.TestCase):
    def test_s21_of_6_31_is_16_db(self):
        gains = measure.gains_db([10 ** (16 / 20)] * 16)
        self.assertAlmostEqual(gains[0], 16.0, places=9)

    def test_power_gain_not_voltage_ratio_squared_twice(self):
        # |S21| = 2 is 6.02 dB, not 12.04 (a factor of 2 in the exponent) nor 3.01.
        self.assertAlmostEqual(measure.gains_db([2.0] * 16)[0], 6.0206, places=3)

    def test_wrong_count_or_zero_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.gains_db([1.0] * 15)
        with self.assertRaises(measure.MeasureError):
            measure.gains_db([1.0] * 15 + [0.0])


class Target(unittest.TestCase):
    def test_ref_of_59_6_mv_is_15_5_db(self):
        self.assertAlmostEqual(measure.target_gain_db(0.010 * 10 ** (15.5 / 20)), 15.5, places=6)

    def test_nearest_code(self):
        # 15.5 dB lies at code 7.5 of GAINS; 15.55 dB is nearest code 8 (15.7) against 7 (15.3).
        self.assertEqual(measure.nearest_code(GAINS, 0.010 * 10 ** (15.55 / 20)), 8)
        self.assertEqual(measure.nearest_code(GAINS, 0.010 * 10 ** (15.45 / 20)), 7)
        # A swapped sign (target taken as -15.5 dB) would give code 0; a factor of 2 in the REF
        # amplitude (+6 dB, 21.5 dB) would give code 15.
        self.assertEqual(measure.nearest_code(GAINS, 0.010 * 10 ** (14.1 / 20)), 4)

    def test_outside_range_takes_the_end(self):
        self.assertEqual(measure.nearest_code(GAINS, 0.010 * 10 ** (25 / 20)), 15)
        self.assertEqual(measure.nearest_code(GAINS, 0.010 * 10 ** (5 / 20)), 0)

    def test_tie_goes_low(self):
        gains = [10.0, 11.0] + [20.0] * 14
        self.assertEqual(measure.nearest_code(gains, 0.010 * 10 ** (10.5 / 20)), 0)

    def test_zero_ref_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.nearest_code(GAINS, 0.0)


class CodeError(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.code_error_lsb(9, 7), 2)
        self.assertEqual(measure.code_error_lsb(7, 9), 2)
        self.assertEqual(measure.code_error_lsb(8, 8), 0)

    def test_no_code_fails(self):
        for bad in (16, -1, 3.0, None):
            with self.subTest(bad=bad), self.assertRaises(measure.MeasureError):
                measure.code_error_lsb(bad, 8)


class Worst(unittest.TestCase):
    def test_steps(self):
        steps = measure.steps_db([10.0, 10.5, 10.7, 11.4])
        for got, want in zip(steps, [0.5, 0.2, 0.7]):
            self.assertAlmostEqual(got, want, places=9)
        # A falling step is negative: a non-monotonic table shows.
        self.assertLess(measure.steps_db([10.0, 9.8])[0], 0)

    def test_smallest_and_largest_in_both_orders(self):
        for figures in ([0.2, 0.6, 0.4], [0.6, 0.4, 0.2]):
            self.assertEqual(measure.smallest(figures), 0.2)
            self.assertEqual(measure.largest(figures), 0.6)
        for pick in (measure.smallest, measure.largest):
            with self.assertRaises(measure.MeasureError):
                pick([])

    def test_spare_signs(self):
        low, high = measure.spare_db(GAINS, 15.5)
        self.assertAlmostEqual(low, 3.0, places=9)
        self.assertAlmostEqual(high, 18.5 - 15.5, places=9)
        low, high = measure.spare_db(GAINS, 20.0)
        self.assertGreater(low, 0)
        self.assertLess(high, 0)


class Db(unittest.TestCase):
    def test_db20(self):
        self.assertAlmostEqual(measure.db20(10.0), 20.0)
        self.assertAlmostEqual(measure.db20(math.sqrt(10)), 10.0)
        with self.assertRaises(measure.MeasureError):
            measure.db20(-1.0)


if __name__ == "__main__":
    unittest.main()


class Trip(unittest.TestCase):
    def test_crossing_interpolated(self):
        # difference = 4 mV/dB * (level - 0.25): crosses at +0.25 dB
        points = [(x, 0.004 * (x - 0.25)) for x in (-1.0, 0.1, 0.5, 2.0)]
        self.assertAlmostEqual(measure.trip_db(points), 0.25, places=9)

    def test_sign_of_the_trip(self):
        points = [(x, 0.004 * (x + 0.3)) for x in (-1.0, -0.2, 0.6)]
        self.assertAlmostEqual(measure.trip_db(points), -0.3, places=9)

    def test_order_of_points_does_not_matter(self):
        points = [(0.5, 0.001), (-0.5, -0.003), (1.5, 0.005)]
        self.assertAlmostEqual(measure.trip_db(points), measure.trip_db(points[::-1]), places=12)
        self.assertAlmostEqual(measure.trip_db(points), 0.25, places=9)

    def test_nearest_crossing_wins(self):
        # a noisy far point crosses too; the pair nearest zero is used
        points = [(-3.0, 0.002), (-2.0, -0.010), (0.0, -0.001), (0.4, 0.003)]
        self.assertAlmostEqual(measure.trip_db(points), 0.1, places=9)

    def test_unbracketed_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.trip_db([(0.1, 0.001), (0.5, 0.002), (1.0, 0.004)])
        with self.assertRaises(measure.MeasureError):
            measure.trip_db([(0.1, 0.001)])


class WorstSigned(unittest.TestCase):
    def test_keeps_the_sign_both_orders(self):
        self.assertEqual(measure.worst_signed([0.1, -0.4, 0.3]), -0.4)
        self.assertEqual(measure.worst_signed([0.3, -0.4, 0.1]), -0.4)
        self.assertEqual(measure.worst_signed([-0.1, 0.5, -0.3]), 0.5)

    def test_empty_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_signed([])


class SarCounts(unittest.TestCase):
    TEXT = "module m #(\n    parameter int W = 6,  // start-up\n    parameter int S = 4   // a bit\n) ();"

    def test_reads_the_defaults(self):
        self.assertEqual(measure.sar_counts(self.TEXT), (6, 4))

    def test_missing_or_doubled_or_too_small_fails(self):
        for text in (self.TEXT.replace("int W = 6", "int Wx = 6"), self.TEXT + "\nparameter int S = 5",
                     self.TEXT.replace("S = 4", "S = 2"), self.TEXT.replace("W = 6", "W = six")):
            with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                measure.sar_counts(text)

    def test_edges_of_the_controller_as_it_was(self):
        # W = 16, S = 8: bits on edges 27, 35, 43, 51, DONE on 59 (the controller's own test)
        self.assertEqual(measure.decision_edges(16, 8), [27, 35, 43, 51, 59])
        self.assertEqual(measure.decision_edges(6, 4), [13, 17, 21, 25, 29])


class Settling(unittest.TestCase):
    def test_largest_change_in_mv(self):
        self.assertAlmostEqual(measure.unsettled_mv([(1.0e-3, 0.9e-3), (-2.0e-3, -1.7e-3)]), 0.3, places=9)
        self.assertAlmostEqual(measure.unsettled_mv([(-2.0e-3, -1.7e-3), (1.0e-3, 0.9e-3)]), 0.3, places=9)

    def test_no_decisions_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.unsettled_mv([])

    def test_unresolved_counts_mid_levels_and_late_changes(self):
        vdd = 1.2
        self.assertEqual(measure.unresolved([(0.01, 0.02), (1.19, 1.18)], vdd), 0)
        self.assertEqual(measure.unresolved([(0.6, 0.01), (1.19, 1.18)], vdd), 1)
        self.assertEqual(measure.unresolved([(1.19, 0.01), (0.01, 0.02)], vdd), 1)
        self.assertEqual(measure.unresolved([(0.01, 0.02), (1.19, 0.5)], vdd), 1)
        with self.assertRaises(measure.MeasureError):
            measure.unresolved([], vdd)
