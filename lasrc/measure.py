"""Clock measurements from simulated waveforms"""

import math


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def read_waveform(path):
    """Read a two-column ngspice wrdata file (time, value); any other line fails."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"cannot read waveform {path}: {error.strerror}") from None
    times, values = [], []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'time value', got {line.strip()!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        times.append(time)
        values.append(value)
    check_waveform(times, values)
    return times, values


def check_waveform(times, values):
    """Fail on an empty, ragged, non-finite or time-reversed waveform."""
    if len(times) != len(values):
        raise MeasurementError(f"waveform has {len(times)} times but {len(values)} values")
    if len(times) < 2:
        raise MeasurementError("waveform is empty")
    if not all(map(math.isfinite, times)) or not all(map(math.isfinite, values)):
        raise MeasurementError("waveform holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("waveform times do not increase")


def crossings(times, values, level, edge):
    """Times at which the waveform crosses level, by linear interpolation; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    check_waveform(times, values)
    found = []
    sign = 1 if edge == "rise" else -1
    for index in range(1, len(times)):
        before = sign * (values[index - 1] - level)
        after = sign * (values[index] - level)
        if before < 0 <= after:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def _after(edges, start):
    return [time for time in edges if time >= start]


def periods(times, values, level, start=0.0):
    """Rising-edge to rising-edge periods after start."""
    edges = _after(crossings(times, values, level, "rise"), start)
    if len(edges) < 2:
        raise MeasurementError(f"fewer than two rising edges through {level} V after {start} s")
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def frequency(times, values, level, start=0.0):
    """Mean frequency over the whole periods after start, in Hz."""
    found = periods(times, values, level, start)
    return len(found) / sum(found)


def duty(times, values, level, start=0.0):
    """High time over period, in percent, averaged over the whole periods after start."""
    rises = _after(crossings(times, values, level, "rise"), start)
    falls = crossings(times, values, level, "fall")
    if len(rises) < 2:
        raise MeasurementError(f"fewer than two rising edges through {level} V after {start} s")
    high = 0.0
    for earlier, later in zip(rises, rises[1:]):
        inside = [time for time in falls if earlier < time < later]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the period starting at {earlier} s")
        high += inside[0] - earlier
    return 100.0 * high / (rises[-1] - rises[0])


def period_jitter(times, values, level, start=0.0):
    """Rms deviation of the periods after start from their mean, in seconds."""
    found = periods(times, values, level, start)
    if len(found) < 2:
        raise MeasurementError("period jitter needs at least two periods")
    mean = sum(found) / len(found)
    return math.sqrt(sum((period - mean) ** 2 for period in found) / (len(found) - 1))


def average(times, values, start, stop):
    """Mean of the waveform from start to stop, by the trapezoid rule on its own samples."""
    check_waveform(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start}..{stop} s lies outside the waveform")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / (stop - start)


def minimum(times, values, start=0.0):
    """Least sample of the waveform at or after start."""
    check_waveform(times, values)
    found = [value for time, value in zip(times, values) if time >= start]
    if not found:
        raise MeasurementError(f"waveform ends before {start} s")
    return min(found)


def gap(times, first, second, level):
    """Least non-overlap of two gate drives that must never be high together: over every handover,
    the time from one falling through level to the other rising through level. Negative is overlap."""
    handovers = []
    for leaving, coming in ((first, second), (second, first)):
        falls = crossings(times, leaving, level, "fall")
        for rise in crossings(times, coming, level, "rise"):
            before = [time for time in falls if time <= rise]
            after = [time for time in falls if time > rise]
            if before and (not after or rise - before[-1] <= after[0] - rise):
                handovers.append(rise - before[-1])
            elif after:
                handovers.append(rise - after[0])
    if not handovers:
        raise MeasurementError("no handover between the two gate drives")
    return min(handovers)


def first_clock_edge(times, values, low, high, settled_period, start=0.0, tolerance=0.1):
    """Time of the first rising edge after start that begins the clock: a full-swing rise (through
    high after the waveform has been at or below low) whose next full-swing rise follows within
    tolerance of settled_period. An early edge without such a period after it is not counted."""
    if not settled_period > 0 or not 0 < tolerance < 1:
        raise MeasurementError(f"settled period {settled_period!r} or tolerance {tolerance!r} out of range")
    check_waveform(times, values)
    rises, been_low = [], False
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, now = values[index - 1], values[index]
        if been_low and before < high <= now:
            share = (high - before) / (now - before)
            rises.append(times[index - 1] + share * (times[index] - times[index - 1]))
            been_low = False
        been_low = been_low or now <= low
    for earlier, later in zip(rises, rises[1:]):
        if abs((later - earlier) / settled_period - 1) <= tolerance:
            return earlier
    raise MeasurementError(f"no rising edge after {start} s followed by a period within {tolerance:.0%} of "
                           f"{settled_period} s ({len(rises)} full-swing rises)")


def movement(times, values, edges):
    """Spread (largest less least) of the waveform's means over the intervals between successive
    edges: a supply's slow movement over a measured window, with the ripple of each period
    averaged out."""
    if len(edges) < 3:
        raise MeasurementError(f"movement needs at least three edges, got {len(edges)}")
    means = [average(times, values, earlier, later) for earlier, later in zip(edges, edges[1:])]
    return max(means) - min(means)


def running_load(times, current, clock_times, clock, level):
    """What a load draws once its clock runs, against what it drew at the start: (step, release).
    step is the load's mean over the second whole period (rises 2 to 3 through level) less its
    first value. Its switching charge comes in bursts every half period from about the first rise
    on, so a step of that size a quarter period before the first rise carries the same charge by
    each burst's middle: release is that time."""
    check_waveform(times, current)
    rises = crossings(clock_times, clock, level, "rise")
    if len(rises) < 3:
        raise MeasurementError(f"the running load needs three rising edges through {level} V, got {len(rises)}")
    period = rises[2] - rises[1]
    release = rises[0] - period / 4
    if release <= times[0]:
        raise MeasurementError(f"the first rise at {rises[0]} s comes less than a quarter period after the start")
    return average(times, current, rises[1], rises[2]) - current[0], release
