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
FIGURES = ["ib1_ua", "ib2_ua", "vcb1_peak_v", "vcb2_peak_v", "vbe1_reverse_peak_v",
           "vbe2_reverse_peak_v", "vce1_peak_v", "vce2_peak_v", "gain_recovery_db"]


def failures(fig):
    """What fails at one step; a figure that is missing fails (the step could not be judged)."""
    missing = [k for k in FIGURES if k not in fig]
    if missing:
        return ["no " + ", ".join(missing)]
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


def run_step(corner, pin, out_root):
    out = out_root / corner / f"pin_{pin:+d}"
    cmd = ["signoff", "sim", CONFIG, "strong", "--corner", corner, "--at", f"pin={pin}",
           "-j", "1", "--out", str(out)]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    (out_root / corner).mkdir(parents=True, exist_ok=True)
    (out_root / corner / f"pin_{pin:+d}.log").write_text(proc.stdout + proc.stderr)
    fig = {}
    for line in proc.stdout.splitlines():
        if line.startswith("strong "):
            for name, value in re.findall(r"(\w+)=(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)", line):
                fig[name] = float(value)
    return fig, failures(fig)


def search(corner, out_root, table, lock):
    steps = {}

    def step(pin):
        fig, bad = run_step(corner, pin, out_root)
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
    args = ap.parse_args()
    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    table, lock, results = [], threading.Lock(), {}
    print(" | ".join(["corner", "pin_dbm"] + FIGURES + ["verdict"]), flush=True)

    def worker(c):
        try:
            results[c] = search(c, out_root, table, lock)[1]
        except Exception as exc:  # a search that breaks is reported, never read as clean
            results[c] = f"search failed: {exc}"

    # one search a corner, at most two at once (one ngspice each)
    corners = list(args.corners)
    while corners:
        batch, corners = corners[:2], corners[2:]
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
