"""Production trim on transistors: the search that the trim logic runs, on measured frequencies"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TARGET_HZ, bench, trim  # noqa: E402


def figures(corner):
    measure_at = bench.Clock(corner, "search", corner.vdd)
    code, frequency, found = trim.successive_approximation(measure_at, TARGET_HZ)

    # reach left beyond the trimmed code, from the end codes at the same point
    for end in (0, trim.TOP):
        if end not in found:
            found[end] = measure_at(end)
    low, high = trim.spares(found[0], frequency, found[trim.TOP])
    return {"error_pct": trim.error_pct(frequency, TARGET_HZ), "idd_ua": measure_at.currents[code] * 1e6,
            "code": code, "spare_low_pct": low, "spare_high_pct": high,
            "vddl_settle_mv": bench.settle_mv(measure_at)}


if __name__ == "__main__":
    bench.serve(figures)
