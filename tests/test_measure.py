import math
from pathlib import Path

import pytest

from lasrc import measure
from lasrc.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def square(period_list, high_share, edge=100e-12, low=0.0, high=1.2, start=10e-9, step=20e-12):
    """A clock with the given periods, high for high_share of each, with linear edges."""
    corners = [(0.0, low), (start, low)]
    time = start
    for period in period_list:
        up = time
        down = time + high_share * period
        corners += [(up + edge, high), (down, high), (down + edge, low)]
        time += period
        corners.append((time, low))
    times, values = [], []
    t = 0.0
    index = 0
    while t <= corners[-1][0]:
        while corners[index + 1][0] < t:
            index += 1
        (t0, v0), (t1, v1) = corners[index], corners[index + 1]
        values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
        times.append(t)
        t += step
    return times, values


def test_frequency_of_a_16_mhz_clock():
    times, values = square([62.5e-9] * 12, 0.5)
    assert measure.frequency(times, values, 0.6) == pytest.approx(16e6, rel=1e-5)


def test_frequency_is_not_half_or_double():
    times, values = square([125e-9] * 6, 0.5)
    assert measure.frequency(times, values, 0.6) == pytest.approx(8e6, rel=1e-5)


def test_duty_tells_high_from_low():
    times, values = square([62.5e-9] * 10, 0.4)
    assert measure.duty(times, values, 0.6) == pytest.approx(40.0, abs=0.05)
    inverted = [1.2 - value for value in values]
    assert measure.duty(times, inverted, 0.6) == pytest.approx(60.0, abs=0.05)


def test_start_skips_early_edges():
    times, values = square([100e-9] * 3 + [62.5e-9] * 8, 0.5)
    assert measure.frequency(times, values, 0.6, start=300e-9) == pytest.approx(16e6, rel=1e-5)


def test_period_jitter_of_alternating_periods():
    periods = [60e-9, 65e-9] * 8
    times, values = square(periods, 0.5, step=10e-12)
    mean = sum(periods[:15]) / 15
    expected = math.sqrt(sum((p - mean) ** 2 for p in periods[:15]) / 14)
    assert measure.period_jitter(times, values, 0.6) == pytest.approx(expected, rel=1e-3)


def test_period_jitter_of_a_clean_clock_is_small():
    times, values = square([62.5e-9] * 10, 0.5)
    assert measure.period_jitter(times, values, 0.6) < 1e-13


def test_crossings_by_edge():
    times, values = square([62.5e-9] * 2, 0.5, edge=100e-12, start=10e-9)
    rises = measure.crossings(times, values, 0.6, "rise")
    falls = measure.crossings(times, values, 0.6, "fall")
    assert rises[0] == pytest.approx(10.05e-9, abs=1e-12)
    assert falls[0] == pytest.approx(10e-9 + 31.25e-9 + 50e-12, abs=1e-12)
    with pytest.raises(MeasurementError):
        measure.crossings(times, values, 0.6, "up")


def pwl(corners, times):
    values, index = [], 0
    for t in times:
        while index + 1 < len(corners) - 1 and corners[index + 1][0] < t:
            index += 1
        (t0, v0), (t1, v1) = corners[index], corners[index + 1]
        values.append(v0 + (v1 - v0) * min(1.0, max(0.0, (t - t0) / (t1 - t0))))
    return values


def drives(first_gap, second_gap, half=31.25e-9, edge=50e-12, step=5e-12):
    """Two gate drives that hand over in turn, measured at mid-swing: A falls, B rises first_gap
    later; B falls, A rises second_gap later."""
    a, b = [(0.0, 1.2)], [(0.0, 0.0)]
    for cycle in range(2):
        base = 2 * half * cycle
        a_falls, b_falls = base + half, base + 2 * half
        a += [(a_falls - edge / 2, 1.2), (a_falls + edge / 2, 0.0)]
        b += [(a_falls + first_gap - edge / 2, 0.0), (a_falls + first_gap + edge / 2, 1.2)]
        b += [(b_falls - edge / 2, 1.2), (b_falls + edge / 2, 0.0)]
        a += [(b_falls + second_gap - edge / 2, 0.0), (b_falls + second_gap + edge / 2, 1.2)]
    a.append((5 * half, 1.2))
    b.append((5 * half, 0.0))
    times = [n * step for n in range(int(4.5 * half / step))]
    return times, pwl(a, times), pwl(b, times)


def test_gap_takes_the_smaller_side_in_both_orders():
    times, a, b = drives(100e-12, 300e-12)
    small_first = measure.gap(times, a, b, 0.6)
    times, a, b = drives(300e-12, 100e-12)
    small_second = measure.gap(times, a, b, 0.6)
    assert small_first == pytest.approx(100e-12, abs=2e-12)
    assert small_second == pytest.approx(100e-12, abs=2e-12)


def test_gap_is_negative_on_overlap():
    times, a, b = drives(-300e-12, 200e-12)
    assert measure.gap(times, a, b, 0.6) == pytest.approx(-300e-12, abs=2e-12)


def test_read_waveform_round_trip(tmp_path):
    path = tmp_path / "clock.txt"
    times, values = square([62.5e-9] * 4, 0.5)
    path.write_text("".join(f" {t:.6e}  {v:.6e}\n" for t, v in zip(times, values)))
    read = measure.read_waveform(path)
    assert measure.frequency(*read, 0.6) == pytest.approx(16e6, rel=1e-4)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "ragged.txt", "backwards.txt", "nan.txt"])
def test_bad_waveforms_fail(name):
    with pytest.raises(MeasurementError):
        measure.read_waveform(CASES / name)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_waveform(tmp_path / "absent.txt")


def test_a_flat_line_has_no_frequency():
    times = [i * 1e-9 for i in range(100)]
    with pytest.raises(MeasurementError):
        measure.frequency(times, [0.0] * 100, 0.6)
    with pytest.raises(MeasurementError):
        measure.duty(times, [1.2] * 100, 0.6)


def test_average_of_a_known_clock():
    times, values = square([62.5e-9] * 6, 0.25, edge=1e-15, step=1e-10)
    assert measure.average(times, values, 10e-9, 10e-9 + 5 * 62.5e-9) == pytest.approx(0.3, rel=2e-3)
    with pytest.raises(MeasurementError):
        measure.average(times, values, 0.0, 1.0)
    with pytest.raises(MeasurementError):
        measure.average(times, values, 20e-9, 10e-9)


def test_minimum_after_start_in_both_orders():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    assert measure.minimum(times, [0.05, 0.3, 0.1, 0.2], start=1e-9) == 0.1
    assert measure.minimum(times, [0.05, 0.1, 0.3, 0.2], start=1e-9) == 0.1
    assert measure.minimum(times, [0.05, 0.1, 0.3, 0.2]) == 0.05
    with pytest.raises(MeasurementError):
        measure.minimum(times, [0.05, 0.1, 0.3, 0.2], start=4e-9)


def test_first_clock_edge_refuses_a_spurious_early_edge():
    # a lone full-swing pulse at 50 ns (the level shifter passing VDDL's rise), then the clock
    # from 400 ns
    times = [index * 0.1e-9 for index in range(12001)]
    clock = square([62.5e-9] * 10, 0.5, start=400e-9, step=0.1e-9)[1]
    values = [1.2 if 50e-9 <= time <= 52e-9 else 0.0 for time in times]
    values = [max(glitch, clock[index]) if index < len(clock) else glitch for index, glitch in enumerate(values)]
    found = measure.first_clock_edge(times, values, 0.12, 1.08, 62.5e-9)
    assert found == pytest.approx(400e-9 + 0.09e-9, abs=0.02e-9)
    # the glitch is a full-swing rise: without the period after it, it would be the first edge
    assert measure.crossings(times, values, 1.08, "rise")[0] == pytest.approx(50e-9, abs=0.1e-9)


def test_first_clock_edge_needs_the_settled_period():
    times, values = square([62.5e-9] * 6, 0.5, start=100e-9, step=0.1e-9)
    assert measure.first_clock_edge(times, values, 0.12, 1.08, 62.5e-9) == pytest.approx(100.09e-9, abs=0.02e-9)
    # a clock at half or twice the settled frequency has no period within 10 %
    for wrong in (31.25e-9, 125e-9):
        with pytest.raises(MeasurementError):
            measure.first_clock_edge(times, values, 0.12, 1.08, wrong)
    # a first period 12 % long is refused, the next one taken
    times, values = square([70e-9] + [62.5e-9] * 4, 0.5, start=100e-9, step=0.1e-9)
    assert measure.first_clock_edge(times, values, 0.12, 1.08, 62.5e-9) == pytest.approx(170.09e-9, abs=0.02e-9)


def test_first_clock_edge_fails_without_a_clock():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(MeasurementError):
        measure.first_clock_edge(times, [0.0] * 100, 0.12, 1.08, 62.5e-9)
    with pytest.raises(MeasurementError):
        measure.first_clock_edge(times, [0.0] * 99, 0.12, 1.08, 62.5e-9)
    with pytest.raises(MeasurementError):
        measure.first_clock_edge(times, [0.0] * 100, 0.12, 1.08, 0.0)


def test_movement_averages_out_ripple_and_keeps_a_drift():
    period = 62.5e-9
    times = [index * 0.5e-9 for index in range(2001)]
    edges = [index * period for index in range(17)]
    ripple = [1.0 - 0.01 * ((time % period) / period) for time in times]
    assert measure.movement(times, ripple, edges) == pytest.approx(0.0, abs=2e-6)
    # a drift of 2 mV over the window: the means of the first and last periods lie 2 mV * 15/16 apart
    drift = [value + 0.002 * time / 1e-6 for value, time in zip(ripple, times)]
    assert measure.movement(times, drift, edges) == pytest.approx(0.002 * 15 / 16, rel=1e-3)
    # either sign of drift gives the same spread
    falling = [value - 0.002 * time / 1e-6 for value, time in zip(ripple, times)]
    assert measure.movement(times, falling, edges) == pytest.approx(0.002 * 15 / 16, rel=1e-3)


def test_movement_fails_on_too_few_edges_or_a_window_outside():
    times = [index * 1e-9 for index in range(100)]
    values = [1.0] * 100
    with pytest.raises(MeasurementError):
        measure.movement(times, values, [10e-9, 20e-9])
    with pytest.raises(MeasurementError):
        measure.movement(times, values, [10e-9, 50e-9, 150e-9])


def burst_load(static, burst, period, first, stop, step=0.1e-9):
    """A load of static current with a burst of 1 ns of charge time (ten samples, trapezoid rule)
    every half period from first on, and its clock, rising at first and every period after it."""
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    current, clock = [], []
    for time in times:
        since = time - first
        in_burst = since >= -step / 2 and ((since + step / 2) % (period / 2)) < 1e-9
        current.append(static + (burst if in_burst else 0.0))
        clock.append(1.2 if since >= 0 and (since % period) < period / 2 else 0.0)
    return times, current, clock


def test_running_load_known_answer():
    # bursts of 1 mA for 1 ns every 31.25 ns: 32 uA of mean above a static 200 uA
    times, current, clock = burst_load(200e-6, 1e-3, 62.5e-9, 30e-9, 250e-9)
    step, release = measure.running_load(times, current, times, clock, 0.6)
    assert step == pytest.approx(1e-3 * 1e-9 / 31.25e-9, rel=0.01)
    assert release == pytest.approx(30e-9 - 62.5e-9 / 4, abs=0.2e-9)


def test_running_load_follows_the_period_and_the_static_current():
    # twice the period halves the step; the static current does not enter it; a later first rise
    # moves the release with it
    times, current, clock = burst_load(50e-6, 1e-3, 125e-9, 40e-9, 450e-9)
    step, release = measure.running_load(times, current, times, clock, 0.6)
    assert step == pytest.approx(1e-3 * 1e-9 / 62.5e-9, rel=0.01)
    assert release == pytest.approx(40e-9 - 125e-9 / 4, abs=0.2e-9)


def test_running_load_fails_without_three_rises_or_an_early_rise():
    times, current, clock = burst_load(200e-6, 1e-3, 62.5e-9, 30e-9, 120e-9)
    with pytest.raises(MeasurementError):
        measure.running_load(times, current, times, clock, 0.6)
    times, current, clock = burst_load(200e-6, 1e-3, 62.5e-9, 10e-9, 250e-9)
    with pytest.raises(MeasurementError):
        measure.running_load(times, current, times, clock, 0.6)
    with pytest.raises(MeasurementError):
        measure.running_load(times, current[:-1], times, clock, 0.6)
