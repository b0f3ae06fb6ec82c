"""Production trim on transistors: the search that the trim logic runs, on measured frequencies"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TARGET_HZ, bench, trim  # noqa: E402


def figures(corner):
    measure_at = bench.Clock(corner, "search", corner.vdd)
    code, frequency, found = trim.successive_approximation(measure_at, TARGET_HZ)
    return {"error_pct": trim.error_pct(frequency, TARGET_HZ), "idd_ua": measure_at.currents[code] * 1e6,
            "code": code}


if __name__ == "__main__":
    bench.serve(figures)
