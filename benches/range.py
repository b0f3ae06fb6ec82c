"""Trim reach: frequency at codes 0 and 127 against the typical trim code"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TYP_CODE, bench  # noqa: E402


def figures(corner):
    measure_at = bench.Clock(corner, "range", corner.vdd)
    nominal = measure_at(TYP_CODE)
    return {"low_pct": 100 * (measure_at(0) / nominal - 1), "high_pct": 100 * (measure_at(127) / nominal - 1),
            "vddl_settle_mv": bench.settle_mv(measure_at)}


if __name__ == "__main__":
    bench.serve(figures)
