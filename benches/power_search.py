#!/usr/bin/env python3
"""power search: the lowest input power at which the strong bench fails, to 1 dB (make power-search)."""
import argparse
import re
import subprocess
import sys
import threading
from pathlib import Path

CONFIG = "signoff/skarn_lna.toml"
# The process specification's minima for NPN13G2 (SG13G2 Process Specification, 3.1 npn13g2)
BVCBO_MIN = 3.8
BVEBO_MIN = 1.0
RECOVERY_DB = 0.1
LOW, HIGH = -10, 5          # dBm: the strong bench's level, and the top of the search
FLOOR = -20                 # dBm: how far down to step if the bench's own level fails
FIGURES = ["tone_dbm", "ib1_ua", "ib2_ua", "vcb1_peak_v", "vcb2_peak_v", "vbe1_reverse_peak_v",
           "vbe2_reverse_peak_v", "vce1_peak_v", "vce2_peak_v", "gain_recovery_db"]


def failures(fig, pin):
    """What fails at one step; a figure that is missing fails (the step could not be judged), and
    so does a run whose tone was not the power asked for."""
    missing = [k for k in FIGURES if k not in fig]
    if missing:
        return ["no " + ", ".join(missing)]
    if abs(fig["tone_dbm"] - pin) > 0.01:
        return [f"the deck's tone was {fig['tone_dbm']:.2f} dBm"]
    out = []
    for i in (1, 2):
        if fig[f"ib{i}_ua"] < 0:
            out.append(f"ib{i} reversed")
        if fig[f"vcb{i}_peak_v"] >= BVCBO_MIN:
            out.append(f"vcb{i} >= {BVCBO_MIN} V")
        if fig[f"vbe{i}_reverse_peak_v"] >= BVEBO_MIN:
            out.append(f"reverse vbe{i} >= {BVEBO_MIN} V")
    if abs(fig["gain_recovery_db"]) > RECOVERY_DB:
        out.append(f"recovery beyond {RECOVERY_DB} dB")
    return out


NUMBER = r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)"


def figures_of(log):
    """The strong deck's figures 'name = value' from one run's ngspice log."""
    fig = {}
    for line in log.splitlines():
        m = re.match(rf"^\s*(\w+)\s*=\s*{NUMBER}\s*$", line)
        if m and m[1] in FIGURES:
            fig[m[1]] = float(m[2])
    return fig


def run_step(corner, pin, out_root, reuse):
    """One run of the strong bench at pin dBm; with reuse, a finished run's log in its folder
    stands for it (a run whose log lacks a figure is made again)."""
    out = out_root / corner / f"pin_{pin:+d}"
    logs = sorted(out.glob("spec/strong/*/run.log"))
    if reuse and len(logs) == 1:
        fig = figures_of(logs[0].read_text())
        if len(fig) == len(FIGURES):
            return fig, failures(fig, pin)
    cmd = ["signoff", "sim", CONFIG, "strong", "--corner", corner, "--at", f"pin={pin}",
           "-j", "1", "--out", str(out)]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (out_root / corner).mkdir(parents=True, exist_ok=True)
    (out_root / corner / f"pin_{pin:+d}.log").write_text(proc.stdout + proc.stderr)
    logs = sorted(out.glob("spec/strong/*/run.log"))
    fig = figures_of(logs[0].read_text()) if proc.returncode == 0 and len(logs) == 1 else {}
    return fig, failures(fig, pin)


def search(corner, out_root, table, lock, reuse):
    steps = {}

    def step(pin):
        fig, bad = run_step(corner, pin, out_root, reuse)
        steps[pin] = (fig, bad)
        row = [corner, f"{pin:+d}"] + [f"{fig[k]:.3f}" if k in fig else "-" for k in FIGURES]
        row.append("; ".join(bad) if bad else "clean")
        with lock:
            table.append(row)
            print(" | ".join(row), flush=True)
        return not bad

    # bisection on whole dB: lo is clean, hi fails
    if step(LOW):
        lo, hi = LOW, None
        for pin in (0, HIGH):
            if step(pin):
                lo = pin
            else:
                hi = pin
                break
        if hi is None:
            return corner, f"nothing fails up to {HIGH:+d} dBm (highest clean step {lo:+d} dBm)"
    else:
        hi, lo = LOW, None
        pin = LOW - 1
        while pin >= FLOOR:
            if step(pin):
                lo = pin
                break
            hi = pin
            pin -= 1
        if lo is None:
            return corner, f"fails at every step down to {FLOOR:+d} dBm"
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if step(mid):
            lo = mid
        else:
            hi = mid
    why = "; ".join(steps[hi][1])
    return corner, f"lowest failing {hi:+d} dBm ({why}); highest clean {lo:+d} dBm"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("corners", nargs="+")
    ap.add_argument("--out", default="build/power-search")
    ap.add_argument("-j", type=int, default=2, choices=(1, 2), help="corners searched at once")
    ap.add_argument("--reuse", action="store_true", help="take finished runs found in --out")
    args = ap.parse_args()
    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    table, lock, results = [], threading.Lock(), {}
    print(" | ".join(["corner", "pin_dbm"] + FIGURES + ["verdict"]), flush=True)

    def worker(c):
        try:
            results[c] = search(c, out_root, table, lock, args.reuse)[1]
        except Exception as exc:  # a search that breaks is reported, never read as clean
            results[c] = f"search failed: {exc}"

    # one search a corner, at most two at once (one ngspice each)
    corners = list(args.corners)
    while corners:
        batch, corners = corners[:args.j], corners[args.j:]
        threads = [threading.Thread(target=worker, args=(c,)) for c in batch]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
    lines = [" | ".join(["corner", "pin_dbm"] + FIGURES + ["verdict"])]
    lines += [" | ".join(r) for r in sorted(table, key=lambda r: (r[0], int(r[1])))]
    lines += [f"{c}: {results[c]}" for c in args.corners]
    (out_root / "summary.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if any(r.startswith(("search failed", "fails at every")) for r in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
