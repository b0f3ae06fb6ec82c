import pytest

from lasrc import trim
from lasrc.measure import MeasurementError

UNIT = 114e-9


def oscillator(swing=4 * 4e-12 * 0.1, delay=3e-9, base=180):
    currents = [(base + code) * UNIT for code in range(128)]
    calls = []

    def measure(code):
        calls.append(code)
        return 1 / (swing / currents[code] + delay)

    return measure, currents, calls


def test_search_finds_the_code_nearest_16_mhz():
    measure, currents, calls = oscillator()
    code, frequency, found = trim.successive_approximation(measure, 16e6)
    best = min(range(128), key=lambda c: abs(measure(c) - 16e6))
    assert code == best
    assert frequency == pytest.approx(measure(best))
    assert len(set(calls[: len(found)])) == len(found) <= 9


def test_search_runs_from_bit_6_down():
    measure, currents, calls = oscillator()
    trim.successive_approximation(measure, 16e6)
    assert calls[0] == 64
    assert calls[1] in (32, 96)


@pytest.mark.parametrize("target_code", [0, 1, 63, 64, 126, 127])
def test_search_at_the_ends(target_code):
    measure, currents, calls = oscillator()
    target = measure(target_code)
    code, frequency, found = trim.successive_approximation(measure, target)
    assert code == target_code


def test_nearer_in_both_orders():
    table = {10: 15.9e6, 11: 16.05e6}
    assert trim.nearer(10, 11, table.get, 16e6) == 11
    table = {10: 15.97e6, 11: 16.1e6}
    assert trim.nearer(10, 11, table.get, 16e6) == 10


def test_dead_oscillator_fails_the_search():
    with pytest.raises(MeasurementError):
        trim.successive_approximation(lambda code: 0.0, 16e6)


def test_prediction_from_two_periods():
    measure, currents, calls = oscillator()
    guess = trim.predict((20, measure(20)), (100, measure(100)), currents, 16e6)
    best = min(range(128), key=lambda c: abs(measure(c) - 16e6))
    assert abs(guess - best) <= 1


def test_prediction_with_the_codes_swapped():
    measure, currents, calls = oscillator(delay=5e-9)
    one = trim.predict((100, measure(100)), (20, measure(20)), currents, 15.5e6)
    two = trim.predict((20, measure(20)), (100, measure(100)), currents, 15.5e6)
    assert one == two


def test_prediction_refuses_nonsense():
    measure, currents, calls = oscillator()
    with pytest.raises(MeasurementError):
        trim.predict((20, measure(20)), (20, measure(20)), currents, 16e6)
    with pytest.raises(MeasurementError):
        trim.predict((20, measure(100)), (100, measure(20)), currents, 16e6)
    with pytest.raises(MeasurementError):
        trim.predict((20, 0.0), (100, measure(100)), currents, 16e6)


@pytest.mark.parametrize("side", [-1, 1])
def test_trim_near_steps_toward_the_target(side):
    measure, currents, calls = oscillator()
    best = min(range(128), key=lambda c: abs(measure(c) - 16e6))
    code, frequency, found = trim.trim_near(measure, best + side, 16e6)
    assert code == best
    assert set(found) == {best, best + side}


def test_error_pct_sign():
    assert trim.error_pct(16.064e6, 16e6) == pytest.approx(0.4)
    assert trim.error_pct(15.936e6, 16e6) == pytest.approx(-0.4)


def test_spares_known_answer():
    low, high = trim.spares(14.0e6, 16.0e6, 20.0e6)
    assert low == pytest.approx(12.5)
    assert high == pytest.approx(25.0)


def test_spares_swapped_ends_change_sign():
    low, high = trim.spares(20.0e6, 16.0e6, 14.0e6)
    assert low == pytest.approx(-25.0)
    assert high == pytest.approx(-12.5)


@pytest.mark.parametrize("values", [(0.0, 16e6, 20e6), (14e6, float("nan"), 20e6), (14e6, 16e6, None)])
def test_spares_refuse_missing_frequencies(values):
    with pytest.raises(MeasurementError):
        trim.spares(*values)



def test_prediction_from_unit_counts_finds_the_code():
    # an oscillator whose DAC bows by up to 0.04 LSB, predicted from the unit count alone
    bowed = [(180 + code + 0.16 * (code / 127) * (1 - code / 127)) * UNIT for code in range(128)]

    def measure(code):
        return 1 / (4 * 4e-12 * 0.1 / bowed[code] + 3e-9)

    units = [180 + code for code in range(128)]
    for target in (15.2e6, 16e6, 17.3e6):
        guess = trim.predict((32, measure(32)), (96, measure(96)), units, target)
        best = min(range(128), key=lambda c: abs(measure(c) - target))
        assert abs(guess - best) <= 1
