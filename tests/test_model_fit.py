"""Short tests of the model bench's measurements and fits (benches/model_fit.py).

Known answers are tight enough to catch a factor of 2 or a swapped sign; every pick of a worst
is tried with unequal values in both orders; garbled or missing input must fail.
Run: python3 -m unittest discover -s tests -p 'test_*.py'
"""
import cmath
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model_fit as fit  # noqa: E402

F0 = 5.8e9


class Thevenin(unittest.TestCase):
    def test_available_gain(self):
        # 2 V open circuit per volt of EMF behind 50 ohm, 50 ohm out: 4 times the source's power
        self.assertAlmostEqual(fit.available_gain(2 + 0j, 50 + 0j), 4.0, places=12)
        self.assertAlmostEqual(fit.available_gain(2j, 25 - 30j), 8.0, places=12)

    def test_no_conductance_fails(self):
        for z in (0j, -5 + 3j):
            with self.subTest(z=z), self.assertRaises(fit.FitError):
                fit.available_gain(1 + 0j, z)


class Noise(unittest.TestCase):
    def test_source_own_noise_is_3_db(self):
        vn = math.sqrt(4 * fit.K_BOLTZMANN * 290 * 50)
        self.assertAlmostEqual(fit.noise_factor(vn, 50.0), 2.0, places=12)
        self.assertAlmostEqual(fit.noise_factor(vn, 100.0), 1.5, places=12)

    def test_garbled_noise_fails(self):
        for vn in (float("nan"), float("inf"), -1e-9, "1e-9", None):
            with self.subTest(vn=vn), self.assertRaises(fit.FitError):
                fit.noise_factor(vn, 50.0)


class Reactance(unittest.TestCase):
    def test_inductor_and_capacitor(self):
        kind, value = fit.reactance_element(36.44, F0)
        self.assertEqual(kind, "l")
        self.assertAlmostEqual(value, 1e-9, delta=1e-12)
        kind, value = fit.reactance_element(-27.44, F0)
        self.assertEqual(kind, "c")
        self.assertAlmostEqual(value, 1e-12, delta=1e-15)


def law_points(v0, k, asat, amps):
    return [(a, fit.det_law(a, v0, k, asat)) for a in amps]


AMPS = [0.050, 0.055, 0.060, 0.065, 0.070]


class Detector(unittest.TestCase):
    def test_fit_recovers_the_law(self):
        v0, k, asat = fit.fit_detector(law_points(0.2, 7.0, 0.14, AMPS))
        self.assertAlmostEqual(v0, 0.2, delta=1e-6)
        self.assertAlmostEqual(k, 7.0, delta=1e-3)
        self.assertAlmostEqual(asat, 0.14, delta=1e-4)

    def test_points_in_either_order(self):
        self.assertEqual([round(x, 6) for x in fit.fit_detector(law_points(0.2, 7.0, 0.14, AMPS))],
                         [round(x, 6) for x in fit.fit_detector(law_points(0.2, 7.0, 0.14, AMPS[::-1]))])

    def test_falling_output_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_detector(law_points(0.2, -7.0, 0.14, AMPS))

    def test_no_curvature_fails(self):
        # a pure square law has its saturation at infinity, outside the searched range
        with self.assertRaises(fit.FitError):
            fit.fit_detector([(a, 0.2 + 7.0 * a * a * (1 + 0.5 * a)) for a in AMPS])

    def test_too_few_or_garbled_points_fail(self):
        for pts in ([], law_points(0.2, 7, 0.14, AMPS[:3]), [(0.05, 0.21)] * 5,
                    [(0.05, float("nan"))] + law_points(0.2, 7, 0.14, AMPS[1:]),
                    [(0.0, 0.2)] + law_points(0.2, 7, 0.14, AMPS[1:])):
            with self.subTest(pts=pts), self.assertRaises(fit.FitError):
                fit.fit_detector(pts)

    def test_shift_sign_and_size(self):
        # the second detector sees its input 0.12 dB low: the same law at a * 10^(-0.12/20)
        scale = 10 ** (-0.12 / 20)
        pts = [(a, fit.det_law(a * scale, 0.2, 7.0, 0.14)) for a in AMPS]
        self.assertAlmostEqual(fit.shift_db(pts, 0.2, 7.0, 0.14), -0.12, places=9)
        pts = [(a, fit.det_law(a / scale, 0.2, 7.0, 0.14)) for a in AMPS]
        self.assertAlmostEqual(fit.shift_db(pts, 0.2, 7.0, 0.14), +0.12, places=9)

    def test_output_outside_the_law_fails(self):
        with self.assertRaises(fit.FitError):
            fit.shift_db([(0.06, 0.19)], 0.2, 7.0, 0.14)   # below the no-signal level
        with self.assertRaises(fit.FitError):
            fit.shift_db([], 0.2, 7.0, 0.14)


def grid(t1, step=10e-12):
    return [i * step for i in range(int(round(t1 / step)))]


class Phasors(unittest.TestCase):
    def test_tone_amplitude_and_phase(self):
        t = grid(20e-9)
        v = [0.06 * math.cos(2 * math.pi * F0 * x + 0.3) + 0.2 for x in t]
        p = fit.window_phasor(t, v, F0, 10e-9, 20e-9)
        self.assertAlmostEqual(abs(p), 0.06, delta=1e-6)
        self.assertAlmostEqual(cmath.phase(p), 0.3, delta=1e-4)
        self.assertAlmostEqual(fit.window_mean(t, v, 10e-9, 20e-9), 0.2, delta=1e-6)

    def test_partial_period_fails(self):
        t = grid(20e-9)
        v = [math.cos(2 * math.pi * F0 * x) for x in t]
        with self.assertRaises(fit.FitError):
            fit.window_phasor(t, v, F0, 10e-9, 19.9e-9)

    def test_empty_window_fails(self):
        with self.assertRaises(fit.FitError):
            fit.window_phasor([0.0, 1e-12], [0.0, 0.0], F0, 1e-9, 2e-9)
        with self.assertRaises(fit.FitError):
            fit.window_mean([0.0], [0.0], 1e-9, 2e-9)

    def test_pin_admittance_of_a_50_ohm_divider(self):
        # 1 V EMF behind 50 ohm into 48 ohm parallel with 0.5 pF
        y = complex(1 / 48, 2 * math.pi * F0 * 0.5e-12)
        pin = 1 / (1 + 50 * y)
        got = fit.pin_admittance(1 + 0j, pin)
        self.assertAlmostEqual(1 / got.real, 48.0, places=9)
        self.assertAlmostEqual(got.imag / (2 * math.pi * F0), 0.5e-12, delta=1e-20)
        with self.assertRaises(fit.FitError):
            fit.pin_admittance(1 + 0j, 0j)


class Settle(unittest.TestCase):
    def test_exponential_settling(self):
        # a 4 mV step settling with tau = 1 ns reaches 0.2 mV after tau ln(20) = 3.0 ns
        t = grid(40e-9)
        v = [0.2 + (0.004 * (1 - math.exp(-(x - 10e-9) / 1e-9)) if x >= 10e-9 else 0) for x in t]
        got = fit.settle_time(t, v, 10e-9, 40e-9, 0.2e-3, 1 / F0, 5e-9)
        self.assertAlmostEqual(got, 1e-9 * math.log(20), delta=0.15e-9)
        # falling the other way: the same time
        v = [0.4 - x for x in v]
        self.assertAlmostEqual(fit.settle_time(t, v, 10e-9, 40e-9, 0.2e-3, 1 / F0, 5e-9), got, delta=1e-12)

    def test_never_settled_fails(self):
        t = grid(40e-9)
        v = [x * 1e6 for x in t]      # a ramp: 1 mV/ns
        with self.assertRaises(fit.FitError):
            fit.settle_time(t, v, 10e-9, 40e-9, 0.2e-3, 1 / F0, 5e-9)


RAW = """Title: t
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(deta)\tvoltage
\t2\tv(detb)\tvoltage
Values:
 0\t0.000000000000000e+00
\t2.0e-01
\t2.1e-01
 1\t1.0e-11
\t2.2e-01
\t2.3e-01
"""


class Raw(unittest.TestCase):
    def test_reads_vectors(self):
        got = fit.read_ascii_raw(RAW)
        self.assertEqual(got["time"], [0.0, 1e-11])
        self.assertEqual(got["v(deta)"], [0.2, 0.22])
        self.assertEqual(got["v(detb)"], [0.21, 0.23])

    def test_garbled_raw_fails(self):
        for text in ("", RAW.replace("No. Points: 2", "No. Points: 3"), RAW.replace("2.2e-01", "x"),
                     RAW.replace("No. Variables: 3", "No. Variables: 4"), RAW.split("Values:")[0]):
            with self.subTest(text=text[:30]), self.assertRaises(fit.FitError):
                fit.read_ascii_raw(text)


class Worst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        macro = [10.0 + 0.4 * c for c in range(16)]
        model = list(macro)
        model[3] += 0.30
        model[11] -= 0.45
        err, code = fit.worst_abs_error(model, macro)
        self.assertAlmostEqual(err, 0.45, places=9)
        self.assertEqual(code, 11)
        err, code = fit.worst_abs_error(model[::-1], macro[::-1])
        self.assertAlmostEqual(err, 0.45, places=9)
        self.assertEqual(code, 4)

    def test_wrong_length_or_garbled_fails(self):
        with self.assertRaises(fit.FitError):
            fit.worst_abs_error([1.0] * 15, [1.0] * 16)
        with self.assertRaises(fit.FitError):
            fit.worst_abs_error([1.0] * 15 + [float("nan")], [1.0] * 16)

    def test_nearest_code(self):
        gains = [12.0 + 0.4 * c for c in range(16)]
        self.assertEqual(fit.nearest_code(gains, 14.05), 5)
        self.assertEqual(fit.nearest_code(gains[::-1], 14.05), 10)
        with self.assertRaises(fit.FitError):
            fit.nearest_code(gains[:15], 14.0)


class Trims(unittest.TestCase):
    def test_draws_are_fixed_and_inside_their_ranges(self):
        a = fit.draw_conditions(1000, 1, 0.19)
        self.assertEqual(a, fit.draw_conditions(1000, 1, 0.19))
        self.assertNotEqual(a, fit.draw_conditions(1000, 2, 0.19))
        self.assertTrue(all(abs(t) <= 0.10 and abs(r) <= 0.2 for t, _, r in a))
        offsets = [o for _, o, _ in a]
        sigma = math.sqrt(sum(o * o for o in offsets) / len(offsets))
        self.assertAlmostEqual(sigma, 0.19, delta=0.015)
        self.assertLess(abs(sum(offsets) / len(offsets)), 0.02)
        self.assertAlmostEqual(max(t for t, _, _ in a), 0.10, delta=0.002)
        self.assertAlmostEqual(min(t for t, _, _ in a), -0.10, delta=0.002)

    def test_bad_draws_fail(self):
        for count, sigma in ((0, 0.19), (10, 0.0), (10, -0.19)):
            with self.subTest(count=count, sigma=sigma), self.assertRaises(fit.FitError):
                fit.draw_conditions(count, 1, sigma)

    def test_spread(self):
        low, high, sigma, outside = fit.trim_spread([15.0, 16.0, 13.9, 17.2], [0, 0, 0, 0])
        self.assertEqual((low, high, outside), (13.9, 17.2, 2))
        self.assertAlmostEqual(sigma, math.sqrt(((15 - 15.525) ** 2 + (16 - 15.525) ** 2 + (13.9 - 15.525) ** 2
                                                + (17.2 - 15.525) ** 2) / 4), places=12)
        self.assertEqual(fit.trim_spread([17.2, 13.9, 16.0, 15.0], [0, 0, 0, 0])[:2], (13.9, 17.2))
        # a FAIL counts as outside even at a gain inside the window; the window's ends are inside
        self.assertEqual(fit.trim_spread([15.0, 14.0, 17.0], [1, 0, 0])[3], 1)

    def test_spread_of_nothing_or_garbled_fails(self):
        for gains, fails in (([], []), ([15.0], []), ([float("nan")], [0])):
            with self.subTest(gains=gains), self.assertRaises(fit.FitError):
                fit.trim_spread(gains, fails)


class Params(unittest.TestCase):
    def test_file_lines(self):
        text = fit.write_params({"a1_re": -2.5, "r_term": 48.7}, "generated by a test")
        self.assertEqual(text, "# generated by a test\na1_re = -2.5\nr_term = 48.7\n")
        with self.assertRaises(fit.FitError):
            fit.write_params({"f1": float("nan")}, "x")


if __name__ == "__main__":
    unittest.main()
