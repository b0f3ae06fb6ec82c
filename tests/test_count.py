import math

import pytest

from lasrc.count import HIGHEST, LOWEST, expected_count
from lasrc.measure import MeasurementError


def test_window_128_at_1_mhz_is_2048():
    assert expected_count(128, 1e6) == 2048


def test_window_and_clock_in_both_orders():
    assert expected_count(256, 1e6) == 4096
    assert expected_count(256, 2e6) == 2048
    assert expected_count(12_800, 100e6) == 2048
    with pytest.raises(MeasurementError):
        expected_count(1e6, 128)


def test_rounds_to_the_nearest_count():
    # 16 MHz x 3 / 31,990 Hz is 1,500.47 counts, and / 31,970 Hz is 1,501.41
    assert expected_count(3, 31_990) == 1500
    assert expected_count(3, 31_970) == 1501


@pytest.mark.parametrize("window, tclk_hz, count", [(3, 32_000, LOWEST), (2_500, 1e6, HIGHEST)])
def test_both_bounds_are_allowed(window, tclk_hz, count):
    assert expected_count(window, tclk_hz) == count


@pytest.mark.parametrize("window, tclk_hz", [
    (3, 16e6 * 3 / 1_499),           # 1,499 counts
    (2_500, 16e6 * 2_500 / 40_001),  # 40,001 counts
    (2_500, 999_980),                # 40,000.8 counts, rounded to 40,001
])
def test_just_past_each_bound_fails(window, tclk_hz):
    with pytest.raises(MeasurementError, match="outside 1500 to 40000"):
        expected_count(window, tclk_hz)


@pytest.mark.parametrize("bad", [True, False, "128", None, math.nan, math.inf, 0, 0.0, -128, -1e6])
def test_a_bad_window_or_clock_fails(bad):
    with pytest.raises(MeasurementError):
        expected_count(bad, 1e6)
    with pytest.raises(MeasurementError):
        expected_count(128, bad)


def test_a_window_of_part_of_a_clock_fails():
    with pytest.raises(MeasurementError, match="whole number"):
        expected_count(128.5, 1e6)
