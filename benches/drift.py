"""Drift: trimmed at 27 C, measured at the row's temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TARGET_HZ, bench  # noqa: E402

TRIM_TEMP = 27


def figures(corner):
    trimming = bench.Clock(corner, "trim", corner.vdd, TRIM_TEMP)
    code, trimmed, found = bench.trim_by_prediction(trimming, TARGET_HZ)
    measuring = bench.Clock(corner, "drift", corner.vdd, corner.temp)
    frequency = measuring(code)
    return {"drift_pct": 100 * (frequency / trimmed - 1), "trim_code": code,
            "vddl_settle_mv": bench.settle_mv(trimming, measuring)}


if __name__ == "__main__":
    bench.serve(figures)
