"""Short tests of the noise bench's groups (benches/noise_groups.py)."""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_groups as ng  # noqa: E402


def raw(vectors, points=1):
    """An ngspice ascii raw file with the vectors' values at every point."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for p in range(points):
        lines.append(f" {p}\t{5.7e9 + p * 1e8:e}")
        lines += [f"\t{v * (p + 1):e}" for v in vectors.values()]   # point p holds (p + 1) x
    return "\n".join(lines) + "\n"


# source 1 unit; stage 1's Q1 0.5 and its Rf1 0.25 (with components that must not count twice);
# stage 2's Q2 0.2; the bias 0.05; amplitudes are square roots of powers
V = {"onoise_rs": 1.0, "onoise_rs_thermal": 1.0,
     "onoise_q.xdut.xs1.xq1a.qnpn13g2": 0.5 ** 0.5, "onoise_q.xdut.xs1.xq1a.qnpn13g2_ic": 0.4,
     "onoise_n.xdut.xs1.xrf1.nr1": 0.5, "onoise_n.xdut.xs1.xrf1.nr1_body thermal noise": 0.49,
     "onoise_q.xdut.xs2.xq2a.qnpn13g2": 0.2 ** 0.5,
     "onoise_n.xdut.xbias.xrf1.nr1": 0.05 ** 0.5}
V["onoise_spectrum"] = (1.0 + 0.5 + 0.25 + 0.2 + 0.05) ** 0.5


class Groups(unittest.TestCase):
    def test_known_shares_at_290_k(self):
        out, devices = ng.groups(ng.read_ascii_raw(raw(V)), 290 - 273.15)
        self.assertAlmostEqual(out["stage1"], 0.75, places=6)
        self.assertAlmostEqual(out["stage2"], 0.20, places=6)
        self.assertAlmostEqual(out["rest"], 0.05, places=6)
        self.assertAlmostEqual(devices["stage1_xq1a"], 0.5, places=6)
        self.assertAlmostEqual(devices["stage1_xrf1"], 0.25, places=6)

    def test_supply_isolators_count_with_their_stages(self):
        v = dict(V, **{"onoise_n.xdut.xri1.nr1": 0.1 ** 0.5, "onoise_n.xdut.xri2.nr1": 0.04 ** 0.5})
        v["onoise_spectrum"] = (1.0 + 0.5 + 0.25 + 0.2 + 0.05 + 0.1 + 0.04) ** 0.5
        out, devices = ng.groups(ng.read_ascii_raw(raw(v)), 290 - 273.15)
        self.assertAlmostEqual(out["stage1"], 0.85, places=6)
        self.assertAlmostEqual(out["stage2"], 0.24, places=6)
        self.assertAlmostEqual(out["rest"], 0.05, places=6)
        self.assertAlmostEqual(devices["stage1_xri1"], 0.1, places=6)
        self.assertAlmostEqual(devices["stage1_xq1a"], 0.5, places=6)

    def test_hot_run_scales_to_a_290_k_source(self):
        out, _ = ng.groups(ng.read_ascii_raw(raw(V)), 580 - 273.15)
        self.assertAlmostEqual(out["stage1"], 1.5, places=6)

    def test_middle_point_is_read(self):
        self.assertAlmostEqual(ng.read_ascii_raw(raw(V, points=3))["onoise_rs"], 2.0)
        self.assertAlmostEqual(ng.read_ascii_raw(raw(V, points=5))["onoise_rs"], 3.0)

    def test_listing_order_does_not_matter(self):
        reversed_v = dict(reversed(list(V.items())))
        a, _ = ng.groups(ng.read_ascii_raw(raw(V)), 27)
        b, _ = ng.groups(ng.read_ascii_raw(raw(reversed_v)), 27)
        self.assertEqual(a, b)

    def test_missing_source_fails(self):
        v = {k: x for k, x in V.items() if not k.startswith("onoise_rs")}
        with self.assertRaises(ng.NoiseError):
            ng.groups(ng.read_ascii_raw(raw(v)), 27)

    def test_totals_that_do_not_add_up_fail(self):
        v = dict(V, onoise_spectrum=V["onoise_spectrum"] * 1.2)
        with self.assertRaises(ng.NoiseError):
            ng.groups(ng.read_ascii_raw(raw(v)), 27)

    def test_garbled_files_fail(self):
        good = raw(V)
        for bad in ("", "Title: x\n", good.replace("No. Variables: 10", "No. Variables: 11"),
                    good.rsplit("\t", 1)[0] + "\tnot-a-number\n", good[:-20]):
            with self.subTest(bad=bad[-30:]), self.assertRaises(ng.NoiseError):
                ng.read_ascii_raw(bad)


if __name__ == "__main__":
    unittest.main()
