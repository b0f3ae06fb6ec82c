"""Drift: trimmed at 27 C, measured at the row's temperature"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TARGET_HZ, bench  # noqa: E402

TRIM_TEMP = 27


def figures(corner):
    code, trimmed, found = bench.trim_by_prediction(corner, corner.vdd, TRIM_TEMP, TARGET_HZ)
    frequency = bench.Clock(corner, "drift", corner.vdd, corner.temp)(code)
    return {"drift_pct": 100 * (frequency / trimmed - 1), "trim_code": code}


if __name__ == "__main__":
    bench.serve(figures)
