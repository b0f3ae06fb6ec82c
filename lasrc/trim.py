"""Production trim search and code prediction on measured frequencies"""

from lasrc.measure import MeasurementError

BITS = 7
TOP = (1 << BITS) - 1


def successive_approximation(measure, target):
    """Search TRIM as the production logic does: from bit 6 down keep a bit while the frequency
    stays at or below target, then measure the found code and the next one up and keep the nearer.
    measure(code) gives a frequency; a code measured once is not measured again.
    Returns (code, frequency, {code: frequency} of every measurement)."""
    found = {}

    def at(code):
        if code not in found:
            found[code] = measure(code)
            if not found[code] > 0:
                raise MeasurementError(f"code {code} gave no frequency ({found[code]!r})")
        return found[code]

    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if at(trial) <= target:
            code = trial
    best = nearer(code, code + 1, at, target) if code < TOP else code
    return best, at(best), found


def nearer(low, high, at, target):
    """The code of the two whose frequency lies nearer target; the lower code on a tie."""
    return low if abs(at(low) - target) <= abs(at(high) - target) else high


def predict(first, second, currents, target):
    """The code whose DC current gives target frequency, from two measured (code, frequency) pairs
    and the DAC's DC currents for every code. The period is taken as T = A / I(code) + B, where A
    holds the swing and B the fixed delays; two periods give A and B."""
    (code_a, freq_a), (code_b, freq_b) = first, second
    if code_a == code_b:
        raise MeasurementError("prediction needs two different codes")
    if not (freq_a > 0 and freq_b > 0):
        raise MeasurementError("prediction needs two positive frequencies")
    if len(currents) != TOP + 1:
        raise MeasurementError(f"expected {TOP + 1} DAC currents, got {len(currents)}")
    inverse_a, inverse_b = 1 / currents[code_a], 1 / currents[code_b]
    if inverse_a == inverse_b:
        raise MeasurementError("the two codes give the same DAC current")
    swing = (1 / freq_a - 1 / freq_b) / (inverse_a - inverse_b)
    delay = 1 / freq_a - swing * inverse_a
    if swing <= 0:
        raise MeasurementError("frequency does not rise with DAC current")
    period = 1 / target
    if period <= delay:
        return TOP
    wanted = swing / (period - delay)
    return min(range(TOP + 1), key=lambda code: abs(currents[code] - wanted))


def trim_near(measure, guess, target):
    """Measure the predicted code, then its neighbour on the side of the target, and keep the
    nearer. Returns (code, frequency, {code: frequency})."""
    found = {guess: measure(guess)}
    step = 1 if found[guess] < target else -1
    other = guess + step
    if 0 <= other <= TOP:
        found[other] = measure(other)
        best = nearer(min(guess, other), max(guess, other), found.get, target)
    else:
        best = guess
    return best, found[best], found


def error_pct(frequency, target):
    return 100.0 * (frequency / target - 1.0)


def spares(lowest, trimmed, highest):
    """Reach left below and above the trimmed frequency, in percent, from the frequencies at code 0,
    the trimmed code and code 127: 1 - f(0)/f(trim) and f(127)/f(trim) - 1."""
    for name, value in (("code 0", lowest), ("trimmed", trimmed), ("code 127", highest)):
        if not isinstance(value, (int, float)) or not value > 0:
            raise MeasurementError(f"{name} frequency is not positive ({value!r})")
    return 100.0 * (1.0 - lowest / trimmed), 100.0 * (highest / trimmed - 1.0)
