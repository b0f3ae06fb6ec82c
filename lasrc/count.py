"""Target count of the trim logic"""

import math
from numbers import Real

from lasrc import TARGET_HZ
from lasrc.measure import MeasurementError

# Targets that the logic's 16-bit counter serves: at 1,500 one count is 0.07% of the target,
# and at 40,000 a die up to 63% fast still counts below the counter's saturation at 65,535.
LOWEST = 1_500
HIGHEST = 40_000


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be a positive number, not {value!r}")


def expected_count(window, tclk_hz):
    """Cycles of a 16 MHz oscillator over window tester clocks at tclk_hz Hz, rounded: the target
    that the trim logic compares its counts with."""
    _positive("window", window)
    _positive("tester clock", tclk_hz)
    if window != int(window):
        raise MeasurementError(f"window must be a whole number of tester clocks, not {window!r}")
    count = round(TARGET_HZ * window / tclk_hz)
    if not LOWEST <= count <= HIGHEST:
        raise MeasurementError(f"target {count} counts for a window of {window} clocks at {tclk_hz} Hz "
                               f"lies outside {LOWEST} to {HIGHEST}")
    return count
