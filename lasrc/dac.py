"""Trim DAC linearity from its measured output currents"""

import math
import sys

from lasrc.measure import MeasurementError

CODES = 128


def read_codes(path):
    """Read 'code current' lines; every code 0..127 exactly once, currents in amps."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read DAC table {path}: {error.strerror}") from None
    currents = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            code, current = int(float(words[0])), float(words[1])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: expected 'code current', got {line.strip()!r}") from None
        if len(words) != 2 or code != float(words[0]) or not 0 <= code < CODES:
            raise MeasurementError(f"{path}:{number}: bad line {line.strip()!r}")
        if code in currents:
            raise MeasurementError(f"{path}:{number}: code {code} given twice")
        currents[code] = current
    if len(currents) != CODES:
        raise MeasurementError(f"{path}: {CODES - len(currents)} of {CODES} codes missing")
    return [currents[code] for code in range(CODES)]


def steps_lsb(currents):
    """Each code's step from the code below, in endpoint LSB (127 steps, for codes 1 to 127)."""
    if len(currents) != CODES:
        raise MeasurementError(f"expected {CODES} currents, got {len(currents)}")
    if not all(math.isfinite(current) and current > 0 for current in currents):
        raise MeasurementError("every DAC current must be finite and positive")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasurementError("the DAC's top code gives no more current than its bottom code")
    return [(later - earlier) / lsb for earlier, later in zip(currents, currents[1:])]


def linearity(currents):
    """Smallest step and largest |DNL| in endpoint LSB, and the largest step over current in percent."""
    steps = steps_lsb(currents)
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    return {
        "min_step_lsb": min(steps),
        "dnl_lsb": max(abs(step - 1) for step in steps),
        "step_pct": 100 * max(step * lsb / current for step, current in zip(steps, currents)),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m lasrc.dac dac_codes.txt", file=sys.stderr)
        return 2
    try:
        figures = linearity(read_codes(arguments[0]))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
