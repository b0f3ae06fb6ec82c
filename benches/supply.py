"""Supply sensitivity: trimmed at 1.2 V, measured at the row's supply"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TARGET_HZ, bench  # noqa: E402

TRIM_VDD = 1.2


def figures(corner):
    trimming = bench.Clock(corner, "trim", TRIM_VDD, corner.temp)
    code, trimmed, found = bench.trim_by_prediction(trimming, TARGET_HZ)
    measuring = bench.Clock(corner, "supply", corner.vdd)
    frequency = measuring(code)
    return {"change_pct": 100 * (frequency / trimmed - 1), "trim_code": code,
            "vddl_settle_mv": bench.settle_mv(trimming, measuring)}


if __name__ == "__main__":
    bench.serve(figures)
