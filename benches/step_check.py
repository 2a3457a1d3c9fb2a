#!/usr/bin/env python3
"""The loop deck's time step against half of it: the trip of two trim-bench runs (hand-written)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LIMIT_DB = 0.05   # the trip may move this much when the step is halved


def compare(coarse_log, fine_log):
    """The two runs' trips (dB) and their difference; a log without one trip figure fails."""
    coarse = measure.values(coarse_log, ["trip_db"])["trip_db"]
    fine = measure.values(fine_log, ["trip_db"])["trip_db"]
    return coarse, fine, fine - coarse


def main(coarse_path, fine_path):
    coarse, fine, diff = compare(Path(coarse_path).read_text(), Path(fine_path).read_text())
    verdict = "within" if abs(diff) <= LIMIT_DB else "OUTSIDE"
    print(f"trip_db: {coarse:.4f} (trim bench's step), {fine:.4f} (half the step): "
          f"{diff:+.4f} dB, {verdict} {LIMIT_DB} dB")
    return 0 if abs(diff) <= LIMIT_DB else 1


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: step_check.py COARSE_RUN_LOG FINE_RUN_LOG")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"step_check: {error}")
