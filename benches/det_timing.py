#!/usr/bin/env python3
"""The decision path's start-up: vdet and the detector outputs after det_en rises (hand-written).

Bias, det_pair, the clocked comparator and the kit buffers as the model bench's detector run
has them (benches/model.py: the leaves' extractions, the drawn top's strap loads; the comparator's
clock from CLK's 50 MHz through the kit buffer and OR gate, held high while det_en is low, as
benches/detect.sp and skarn_core wire it: strobes on its falling edges), both pins held at the
trip's level (60 mV peak) from the start, det_en raised from the controller's side at T_ON, a
rising edge of CLK (the controller's register). It prints the time from det_en's rise until
deta, detb, deta - detb and vdet stay within 0.2 mV (the model's settling tolerance; a moving
mean over one RF period) of their level over the run's last FINAL_NS, the same as the
comparator sees them before each strobe (analyse), and the first strobe.

Not a signoff bench (it is not listed, so CI does not pay for it): run it in the environment of
a model bench's run folder at the corner, e.g.
  SIGNOFF_HEADER=F/header.spice SIGNOFF_NETLIST=F/cells.spice SIGNOFF_DIR=OUT python3 benches/det_timing.py
with F = build/.../spec/model/CORNER from `signoff sim signoff/skarn_lna.toml model --corner CORNER`.
"""
import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import model  # noqa: E402
import model_fit as fit  # noqa: E402
import trim  # noqa: E402

T_ON_NS = 20.0          # det_en's rise at the controller's side: CLK's first rising edge
CLK = model.CLK
STOP_NS = 1500.0
FINAL_NS = 50.0         # the settled level: the mean over the run's last 50 ns
DRIFT_NS = 150.0        # and the mean 150 ns earlier must agree with it within a quarter of the tolerance
LEVEL_V = 0.060         # both pins, V peak: the trip's level (model bench, detector run)


def start_deck():
    chip = model.chip(True).replace("Vden lden 0 {vdd}",
                                    f"Vden lden 0 pwl(0 0 {T_ON_NS:g}n 0 {T_ON_NS + 0.1:g}n {{vdd}})")
    if chip == model.chip(True):
        raise fit.FitError("the model's chip() no longer has the det_en source this deck replaces")
    grid = model.GRID_PS
    return model.deck("decision path: start-up after det_en", f"""{chip}
{model.decision_path(CLK)}
{model.tones(f"{2 * LEVEL_V:g}", f"{model.RF_DRIVE * LEVEL_V:g}")}
.options method=gear
.control
set num_threads=1
save v(det_en) v(cmp_clk) v(vdet) v(deta) v(detb)
tran {grid}p {STOP_NS:g}n 0 {grid}p
linearize v(det_en) v(cmp_clk) v(vdet) v(deta) v(detb)
set filetype=ascii
write start.raw v(det_en) v(cmp_clk) v(vdet) v(deta) v(detb)
echo "start_run_done = 1"
.endc""", (None, None), pins="nrfin rfout refin")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    trim.run("start", start_deck(), folder)
    for key, value in analyse(folder / "start.raw", float(os.environ.get("SIGNOFF_VDD", "nan"))).items():
        print(f"{key} = {value:.6g}")


def analyse(raw_path, vdd):
    """The figures from start.raw. Each strobe kicks deta and detb alike (about 1.5 mV of the
    one-period mean at tt), so besides the one-period mean (nan where it never stays within
    the tolerance), each wave is also taken as the comparator sees it: its mean over the 1 ns
    before each strobe, settled from the first strobe after which all such means stay within
    the tolerance of the last one."""
    raw = fit.read_ascii_raw(Path(raw_path).read_text())
    t = raw["time"]
    den = raw["v(det_en)"]
    half = 0.5 * max(den)
    t_on = next((x for x, v in zip(t, den) if v > half), None)
    if t_on is None:
        raise fit.FitError("det_en never rose")
    waves = {"deta": raw["v(deta)"], "detb": raw["v(detb)"],
             "ddet": [a - b for a, b in zip(raw["v(deta)"], raw["v(detb)"])], "vdet": raw["v(vdet)"]}
    t_end = STOP_NS * 1e-9
    clk = raw["v(cmp_clk)"]
    half_clk = 0.5 * max(clk)
    strobes = [t[i] for i in range(1, len(t)) if t[i] > t_on and clk[i - 1] > half_clk >= clk[i]]
    if not strobes:
        raise fit.FitError("cmp_clk never fell after det_en rose")
    out = {"det_en_ns": t_on * 1e9, "vdd": vdd, "first_strobe_ns": (strobes[0] - t_on) * 1e9}
    for name, w in waves.items():
        final = fit.window_mean(t, w, t_end - FINAL_NS * 1e-9, t_end)
        early = fit.window_mean(t, w, t_end - (DRIFT_NS + FINAL_NS) * 1e-9, t_end - DRIFT_NS * 1e-9)
        if abs(early - final) > model.SETTLE_TOL_V / 4:
            raise fit.FitError(f"{name} still drifts {abs(early - final) * 1e3:.3f} mV over the last {DRIFT_NS:g} ns")
        try:
            settle = fit.settle_time(t, w, t_on, t_end, model.SETTLE_TOL_V, 1 / model.F0, FINAL_NS * 1e-9) * 1e9
        except fit.FitError:
            settle = float("nan")
        seen = [fit.window_mean(t, w, ts - 1e-9, ts) for ts in strobes]
        late = [i for i, v in enumerate(seen) if abs(v - seen[-1]) > model.SETTLE_TOL_V]
        if late and late[-1] >= len(seen) - 3:
            raise fit.FitError(f"{name} before the strobes has not settled by the run's end")
        first = late[-1] + 1 if late else 0
        out[f"{name}_start_ns"] = settle
        out[f"{name}_strobe_ns"] = (strobes[first] - t_on) * 1e9
        out[f"{name}_final_v"] = final
    return out


if __name__ == "__main__":
    main()
