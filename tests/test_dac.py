import pytest

from lasrc import dac
from lasrc.measure import MeasurementError

UNIT = 114e-9


def ideal(base=180):
    return [(base + code) * UNIT for code in range(128)]


def test_ideal_dac_is_linear():
    figures = dac.linearity(ideal())
    assert figures["min_step_lsb"] == pytest.approx(1.0)
    assert figures["dnl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_pct"] == pytest.approx(100 / 180)


def test_bit_6_of_32_units_shows_as_dnl():
    currents = [(180 + (code & 63) + 32 * (code >> 6)) * UNIT for code in range(128)]
    figures = dac.linearity(currents)
    lsb = (currents[-1] - currents[0]) / 127
    assert figures["min_step_lsb"] == pytest.approx((currents[64] - currents[63]) / lsb)
    assert figures["min_step_lsb"] < 0
    assert figures["dnl_lsb"] > 1.5


@pytest.mark.parametrize("where", [3, 100])
def test_worst_step_found_wherever_it_is(where):
    currents = ideal()
    for code in range(where + 1, 128):
        currents[code] += 0.6 * UNIT
    small = list(currents)
    for code in range(where + 20 if where < 50 else where - 20, 128):
        small[code] -= 0.2 * UNIT
    figures = dac.linearity(currents)
    lsb = (currents[-1] - currents[0]) / 127
    assert figures["dnl_lsb"] == pytest.approx(1.6 * UNIT / lsb - 1)
    other = dac.linearity(small)
    lsb = (small[-1] - small[0]) / 127
    assert other["min_step_lsb"] == pytest.approx(0.8 * UNIT / lsb)


def test_step_pct_is_step_over_current():
    currents = ideal(base=100)
    assert dac.linearity(currents)["step_pct"] == pytest.approx(1.0)


def test_falling_dac_fails():
    with pytest.raises(MeasurementError):
        dac.linearity(list(reversed(ideal())))


def test_short_or_bad_tables_fail(tmp_path):
    with pytest.raises(MeasurementError):
        dac.linearity(ideal()[:127])
    with pytest.raises(MeasurementError):
        dac.linearity(ideal()[:-1] + [float("nan")])
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} {current}\n" for code, current in enumerate(ideal()) if code != 64))
    with pytest.raises(MeasurementError):
        dac.read_codes(path)
    path.write_text("".join(f"{code} {current}\n" for code, current in enumerate(ideal())) + "5 1e-6\n")
    with pytest.raises(MeasurementError):
        dac.read_codes(path)
    path.write_text("0 1.2e-6 oops\n")
    with pytest.raises(MeasurementError):
        dac.read_codes(path)
    with pytest.raises(MeasurementError):
        dac.read_codes(tmp_path / "absent.txt")


def test_command_prints_figures(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{code} {current:.9e}\n" for code, current in enumerate(ideal())))
    assert dac.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert "min_step_lsb = 1" in printed and "dnl_lsb = " in printed and "step_pct = 0.5555" in printed
    assert dac.main([str(tmp_path / "absent.txt")]) == 1
