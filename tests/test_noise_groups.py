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
# stage 2's Q2 0.2; the bias 0.05; amplitudes are square roots of powers. The core is extracted
# flat: its devices are X0, X1, ... and belong to a stage by their nets (CORE below).
V = {"onoise_rs": 1.0, "onoise_rs_thermal": 1.0,
     "onoise_q.xdut.xcore.x8.qnpn13g2": 0.5 ** 0.5, "onoise_q.xdut.xcore.x8.qnpn13g2_ic": 0.4,
     "onoise_n.xdut.xcore.x1.nr1": 0.5, "onoise_n.xdut.xcore.x1.nr1_body thermal noise": 0.49,
     "onoise_q.xdut.xcore.x20.qnpn13g2": 0.2 ** 0.5,
     "onoise_n.xdut.xcore.x30.nr1": 0.05 ** 0.5}
V["onoise_spectrum"] = (1.0 + 0.5 + 0.25 + 0.2 + 0.05) ** 0.5
CORE = ng.core_devices("""* skarn_core, extracted by Magic
.subckt skarn_core RF_IN RF_OUT VDD VSS1 VSS2 VSS VL1 C1 VL2 C2
X0 RF_IN xs1_b cap_cmim l=47.8u w=47.8u
X1 xs1_f1 C1 VSS rppd l=4.22u w=4u b=0
X3 VDD VL1 VSS rppd l=0.5u w=29.6u b=0
X4 VDD VL2 VSS rppd l=0.5u w=29.6u b=0
X8 C1 xs1_b VSS1 VSS npn13g2 nx=10
X20 C2 xs2_b VSS2 VSS npn13g2 nx=10
X30 xbias_bn vb1 VSS rppd l=7.55u w=0.5u b=0
Cw0 C1 VSS 2.3e-14
.ends skarn_core
""")


class Groups(unittest.TestCase):
    def test_known_shares_at_290_k(self):
        out, devices = ng.groups(ng.read_ascii_raw(raw(V)), 290 - 273.15, CORE)
        self.assertAlmostEqual(out["stage1"], 0.75, places=6)
        self.assertAlmostEqual(out["stage2"], 0.20, places=6)
        self.assertAlmostEqual(out["rest"], 0.05, places=6)
        self.assertAlmostEqual(devices["stage1_x8"], 0.5, places=6)
        self.assertAlmostEqual(devices["stage1_x1"], 0.25, places=6)

    def test_supply_isolators_count_with_their_stages(self):
        v = dict(V, **{"onoise_n.xdut.xcore.x3.nr1": 0.1 ** 0.5, "onoise_n.xdut.xcore.x4.nr1": 0.04 ** 0.5})
        v["onoise_spectrum"] = (1.0 + 0.5 + 0.25 + 0.2 + 0.05 + 0.1 + 0.04) ** 0.5
        out, devices = ng.groups(ng.read_ascii_raw(raw(v)), 290 - 273.15, CORE)
        self.assertAlmostEqual(out["stage1"], 0.85, places=6)
        self.assertAlmostEqual(out["stage2"], 0.24, places=6)
        self.assertAlmostEqual(out["rest"], 0.05, places=6)
        self.assertAlmostEqual(devices["stage1_x3"], 0.1, places=6)
        self.assertAlmostEqual(devices["stage1_x8"], 0.5, places=6)

    def test_coils_count_with_their_stages(self):
        v = dict(V, **{"onoise_n.xdut.xl1.r1": 0.1 ** 0.5})
        v["onoise_spectrum"] = (1.0 + 0.5 + 0.25 + 0.2 + 0.05 + 0.1) ** 0.5
        out, devices = ng.groups(ng.read_ascii_raw(raw(v)), 290 - 273.15, CORE)
        self.assertAlmostEqual(out["stage1"], 0.85, places=6)
        self.assertAlmostEqual(devices["stage1_r1"], 0.1, places=6)

    def test_a_core_device_missing_from_the_netlist_fails(self):
        v = dict(V, **{"onoise_n.xdut.xcore.x99.nr1": 0.1 ** 0.5})
        v["onoise_spectrum"] = (1.0 + 0.5 + 0.25 + 0.2 + 0.05 + 0.1) ** 0.5
        with self.assertRaises(ng.NoiseError):
            ng.groups(ng.read_ascii_raw(raw(v)), 27, CORE)

    def test_a_netlist_without_the_core_fails(self):
        with self.assertRaises(ng.NoiseError):
            ng.core_devices(".subckt lna_stage1 a b\nX0 a b cap_cmim l=1u w=1u\n.ends lna_stage1\n")

    def test_hot_run_scales_to_a_290_k_source(self):
        out, _ = ng.groups(ng.read_ascii_raw(raw(V)), 580 - 273.15, CORE)
        self.assertAlmostEqual(out["stage1"], 1.5, places=6)

    def test_middle_point_is_read(self):
        self.assertAlmostEqual(ng.read_ascii_raw(raw(V, points=3))["onoise_rs"], 2.0)
        self.assertAlmostEqual(ng.read_ascii_raw(raw(V, points=5))["onoise_rs"], 3.0)

    def test_listing_order_does_not_matter(self):
        reversed_v = dict(reversed(list(V.items())))
        a, _ = ng.groups(ng.read_ascii_raw(raw(V)), 27, CORE)
        b, _ = ng.groups(ng.read_ascii_raw(raw(reversed_v)), 27, CORE)
        self.assertEqual(a, b)

    def test_missing_source_fails(self):
        v = {k: x for k, x in V.items() if not k.startswith("onoise_rs")}
        with self.assertRaises(ng.NoiseError):
            ng.groups(ng.read_ascii_raw(raw(v)), 27, CORE)

    def test_totals_that_do_not_add_up_fail(self):
        v = dict(V, onoise_spectrum=V["onoise_spectrum"] * 1.2)
        with self.assertRaises(ng.NoiseError):
            ng.groups(ng.read_ascii_raw(raw(v)), 27, CORE)

    def test_garbled_files_fail(self):
        good = raw(V)
        for bad in ("", "Title: x\n", good.replace("No. Variables: 10", "No. Variables: 11"),
                    good.rsplit("\t", 1)[0] + "\tnot-a-number\n", good[:-20]):
            with self.subTest(bad=bad[-30:]), self.assertRaises(ng.NoiseError):
                ng.read_ascii_raw(bad)


if __name__ == "__main__":
    unittest.main()
