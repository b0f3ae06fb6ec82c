"""Oscillator at the typical trim code: frequency, duty, start-up and switch non-overlap"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lasrc import TYP_CODE, bench, measure  # noqa: E402

SETTLE = 0.2e-6
STOP = 0.5e-6
START_STOP = 1.3e-6


def figures(corner):
    vdd = corner.vdd

    # run from an operating point
    gates = [("na.txt", f"v({bench.NODES['na']})"), ("nb.txt", f"v({bench.NODES['nb']})")]
    margins = [(f"margin_{name}.txt", f"margin_{name}") for name in bench.DAC_MARGINS]
    waves = bench.run_clock(corner, "osc_run", TYP_CODE, vdd, STOP,
                            extra_saves=[vector for _, vector in gates] + bench.DAC_MARGIN_SAVES,
                            extra_files=gates + margins,
                            vectors={f"margin_{name}": expression for name, expression in bench.DAC_MARGINS.items()})
    times, clock = waves["clk_out.txt"]
    frequency = measure.frequency(times, clock, vdd / 2, start=SETTLE)
    duty = measure.duty(times, clock, vdd / 2, start=SETTLE)
    gate_times, gate_a = waves["na.txt"]
    gap = measure.gap(gate_times, gate_a, waves["nb.txt"][1], bench.GATE_LEVEL)
    margin = min(measure.minimum(*waves[file], start=SETTLE) for file, _ in margins)
    edges = [time for time in measure.crossings(times, clock, vdd / 2, "rise") if time >= SETTLE]
    settled = {"freq_mhz": frequency / 1e6, "duty_pct": duty, "gap_ps": gap * 1e12, "dac_margin_mv": margin * 1e3}
    try:
        settled["vddl_settle_mv"] = measure.movement(*waves["vddl.txt"], edges) * 1e3
    except measure.MeasurementError as error:
        # a loop too slow for three rises in the window (the planted R1/R2 fault) still gives its
        # frequency; vddl_settle_mv is left out, and signoff fails its row for want of a value
        print(f"vddl_settle_mv not measured: {error}", file=sys.stderr)

    # a mismatch sample is judged on its settled run alone
    if os.environ.get("SIGNOFF_SEED"):
        return settled

    # start from rest, EN rising: the first edge is the first full-swing rise followed by a period
    # within 10% of the settled run's
    waves = bench.run_clock(corner, "osc_start", TYP_CODE, vdd, START_STOP, enable_at=bench.EN_AT)
    times, clock = waves["clk_out.txt"]
    first = measure.first_clock_edge(times, clock, 0.1 * vdd, 0.9 * vdd, 1 / frequency, start=bench.EN_AT)

    return {**settled, "first_edge_ns": (first - bench.EN_AT) * 1e9}


if __name__ == "__main__":
    bench.serve(figures)
