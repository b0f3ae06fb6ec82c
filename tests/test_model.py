"""The real-number model and the derivation of its parameters"""

import re

import pytest

from lasrc import TYP_CODE, dac, model, spice
from lasrc.measure import MeasurementError

CURRENT = 25.6e-6
CAPACITANCE = 4e-12


def ideal(**changes):
    """Parameters of a loop with no delays, Ron, leakage or plate capacitance: 16 MHz at the
    typical trim code (T = 4 CT VHR / ICH = 62.5 ns)."""
    params = {f"ich_{code}": CURRENT * (180 + code) / (180 + TYP_CODE) for code in range(dac.CODES)}
    params.update(ct=CAPACITANCE, c_a=CAPACITANCE, c_b=CAPACITANCE, vhr=0.1, td_cmp_a=0.0, td_cmp_b=0.0,
                  td_cmp_a_low=0.0, td_cmp_b_low=0.0, td_cmp_a_high=0.0, td_cmp_b_high=0.0, mid_code=TYP_CODE,
                  td_drv_a=0.0, td_drv_b=0.0, ron=0.0, ileak_a=0.0, ileak_b=0.0, vinj_a=0.0, vinj_b=0.0,
                  vinj_a_low=0.0, vinj_b_low=0.0, vinj_a_high=0.0, vinj_b_high=0.0)
    params.update(changes)
    return params


def run(params, tmp_path, first=TYP_CODE, last=TYP_CODE):
    path = tmp_path / "params.txt"
    model.write_params(params, path, "test parameters")
    return model.sweep(path, tmp_path, first, last)


def test_ideal_loop_runs_at_16_mhz(tmp_path):
    period, duty = run(ideal(), tmp_path)[TYP_CODE]
    assert period == pytest.approx(62.5e-9, rel=1e-6)
    assert duty == pytest.approx(50.0, abs=1e-6)


def test_frequency_follows_the_code(tmp_path):
    found = run(ideal(), tmp_path, 0, 127)
    assert found[0][0] / found[127][0] == pytest.approx((180 + 127) / 180, rel=1e-6)


def test_comparator_delay_enters_twice(tmp_path):
    # 1 ns of delay on A: 1 ns as time and 1 ns of overshoot swung back in B's half
    period, duty = run(ideal(td_cmp_a=1e-9, td_cmp_a_low=1e-9, td_cmp_a_high=1e-9), tmp_path)[TYP_CODE]
    assert period == pytest.approx(64.5e-9, rel=1e-6)


def test_comparator_delay_follows_the_ramp(tmp_path):
    # 1 ns of delay at code 127 alone: none at code 0 and the typical code, and at code 92 the
    # parabola through the three in units of ICH, (272 - 180)(272 - 237) / ((307 - 180)(307 - 237))
    found = run(ideal(td_cmp_b_high=1e-9), tmp_path, 0, 127)
    ideal_period = {code: 62.5e-9 * (180 + TYP_CODE) / (180 + code) for code in (0, TYP_CODE, 92, 127)}
    assert found[0][0] == pytest.approx(ideal_period[0], rel=1e-6)
    assert found[TYP_CODE][0] == pytest.approx(ideal_period[TYP_CODE], rel=1e-6)
    assert found[92][0] == pytest.approx(ideal_period[92] + 2e-9 * 92 * 35 / (127 * 70), rel=1e-6)
    assert found[127][0] == pytest.approx(ideal_period[127] + 2e-9, rel=1e-6)
    found = run(ideal(td_cmp_a_low=1e-9), tmp_path, 0, 127)
    assert found[0][0] == pytest.approx(ideal_period[0] + 2e-9, rel=1e-6)
    assert found[127][0] == pytest.approx(ideal_period[127], rel=1e-6)


def test_driver_delay_lengthens_the_next_half(tmp_path):
    # A's drivers: B's half holds their 1 ns and the 1 ns of overshoot, so the clock is high longer
    period, duty = run(ideal(td_drv_a=1e-9), tmp_path)[TYP_CODE]
    assert period == pytest.approx(64.5e-9, rel=1e-6)
    assert duty == pytest.approx(100 * 33.25 / 64.5, rel=1e-5)
    period, duty = run(ideal(td_drv_b=1e-9), tmp_path)[TYP_CODE]
    assert duty == pytest.approx(100 * 31.25 / 64.5, rel=1e-5)


def test_ron_shortens_by_four_ron_ct(tmp_path):
    period, _ = run(ideal(ron=100.0), tmp_path)[TYP_CODE]
    assert period == pytest.approx(62.5e-9 - 4 * 100.0 * CAPACITANCE, rel=1e-6)


def test_leakage_adds_to_the_charging_current(tmp_path):
    period, _ = run(ideal(ileak_a=0.01 * CURRENT, ileak_b=0.01 * CURRENT), tmp_path)[TYP_CODE]
    assert period == pytest.approx(62.5e-9 / 1.01, rel=1e-6)


def test_leakage_goes_to_its_own_plate(tmp_path):
    # B's leakage shortens only B's half, while the clock is high
    period, duty = run(ideal(ileak_b=0.04 * CURRENT), tmp_path)[TYP_CODE]
    assert period == pytest.approx(31.25e-9 / 1.04 + 31.25e-9, rel=1e-6)
    assert duty == pytest.approx(100 * (31.25 / 1.04) / (31.25 / 1.04 + 31.25), rel=1e-5)


def test_plate_capacitance_shares_the_step(tmp_path):
    # B's own 0.4 pF: its ramp sees 4.4 pF and starts at -VHR x 4 / 4.4
    period, duty = run(ideal(c_b=4.4e-12), tmp_path)[TYP_CODE]
    assert period == pytest.approx(62.5e-9 + 1.5625e-9, rel=1e-6)
    assert duty > 50


def test_model_refuses_a_bad_file(tmp_path):
    path = tmp_path / "params.txt"
    model.write_params(ideal(), path, "test parameters")
    text = path.read_text()
    path.write_text(text.replace("\nvhr ", "\nvhx "))
    with pytest.raises(spice.SimulationError):
        model.sweep(path, tmp_path, TYP_CODE, TYP_CODE)
    path.write_text(text.replace("\nich_5 ", "\n# ich_5 "))
    with pytest.raises(spice.SimulationError):
        model.sweep(path, tmp_path, TYP_CODE, TYP_CODE)
    path.write_text(text + "garbled\n")
    with pytest.raises(spice.SimulationError):
        model.sweep(path, tmp_path, TYP_CODE, TYP_CODE)
    # a name given twice must not stand in for one left out
    path.write_text(re.sub(r"\nron \S+", "\nct 4e-12", text))
    with pytest.raises(spice.SimulationError):
        model.sweep(path, tmp_path, TYP_CODE, TYP_CODE)
    path.write_text(re.sub(r"\nich_7 ", "\nich_07 ", text))
    with pytest.raises(spice.SimulationError):
        model.sweep(path, tmp_path, TYP_CODE, TYP_CODE)
    path.write_text(re.sub(r"\nmid_code \S+", "\nmid_code 57.5", text))
    with pytest.raises(spice.SimulationError):
        model.sweep(path, tmp_path, TYP_CODE, TYP_CODE)


# A loop cell cycle with unequal plates: each half runs from one comparator edge over the
# drivers, the released plate's ramp from its start to VHR and its comparator
LOOP = {"ich_ua": 25.6, "ca_pf": 4.0, "cb_pf": 4.2, "vhr_mv": 100.0, "td_cmp_a": 0.5, "td_cmp_b": 0.7,
        "td_drv_a_ns": 0.6, "td_drv_b_ns": 0.65, "ron_ohm": 50.0, "ileak_a_na": 0.0, "ileak_b_na": 0.0,
        "vstart_a_mv": -90.0, "vstart_b_mv": -95.0, "freq_mhz": 16.0}
HALF_B = 0.6e-9 + 4.2e-12 * 0.195 / 25.6e-6 + 0.7e-9
HALF_A = 0.65e-9 + 4.0e-12 * 0.190 / 25.6e-6 + 0.5e-9


def currents():
    return [1e-7 * (180 + code) for code in range(dac.CODES)]


def currents():
    """A DAC table whose current at the typical trim code is the loop's."""
    return [25.6e-6 * (180 + code) / (180 + TYP_CODE) for code in range(dac.CODES)]


# the same loop at code 0 and code 127, with their own delays and start levels
LOW = {**LOOP, "ich_ua": 25.6 * 180 / (180 + TYP_CODE), "td_cmp_a": 0.3, "td_cmp_b": 0.4,
       "vstart_a_mv": -88.0, "vstart_b_mv": -92.0}
HIGH = {**LOOP, "ich_ua": 25.6 * 307 / (180 + TYP_CODE), "td_cmp_a": 0.9, "td_cmp_b": 1.1,
        "vstart_a_mv": -93.0, "vstart_b_mv": -97.0}


def halves(loop):
    """B's and A's half periods of a loop cell cycle, from its own figures."""
    current = loop["ich_ua"] * 1e-6
    half_b = loop["td_drv_a_ns"] * 1e-9 + loop["cb_pf"] * 1e-12 * (0.1 - loop["vstart_b_mv"] * 1e-3) / current + loop["td_cmp_b"] * 1e-9
    half_a = loop["td_drv_b_ns"] * 1e-9 + loop["ca_pf"] * 1e-12 * (0.1 - loop["vstart_a_mv"] * 1e-3) / current + loop["td_cmp_a"] * 1e-9
    return half_b, half_a


def loops(middle=LOOP):
    return {0: LOW, TYP_CODE: middle, 127: HIGH}


def test_derived_model_repeats_the_loop_cycle(tmp_path):
    params, ratio = model.derive(currents(), 3.8e-12, loops())
    assert ratio == pytest.approx(1.0)
    period, duty = run(params, tmp_path)[TYP_CODE]
    assert period == pytest.approx(HALF_A + HALF_B, rel=1e-6)
    assert duty == pytest.approx(100 * HALF_B / (HALF_A + HALF_B), rel=1e-5)


def test_derived_model_repeats_the_end_codes(tmp_path):
    params, _ = model.derive(currents(), 3.8e-12, loops())
    found = run(params, tmp_path, 0, 127)
    for code, loop in ((0, LOW), (127, HIGH)):
        half_b, half_a = halves(loop)
        assert found[code][0] == pytest.approx(half_a + half_b, rel=1e-6)
        assert found[code][1] == pytest.approx(100 * half_b / (half_a + half_b), rel=1e-5)


def test_derive_takes_the_dac_table_and_the_delays_by_code():
    table = [1e-7 * (180 + code) for code in range(dac.CODES)]
    params, ratio = model.derive(table, 3.8e-12, loops())
    assert params["ich_0"] == pytest.approx(180e-7)
    assert params["ich_127"] == pytest.approx(307e-7)
    assert ratio == pytest.approx(25.6e-6 / (1e-7 * (180 + TYP_CODE)))
    assert (params["td_cmp_a_low"], params["td_cmp_a"], params["td_cmp_a_high"]) == pytest.approx((0.3e-9, 0.5e-9, 0.9e-9))
    assert (params["td_cmp_b_low"], params["td_cmp_b"], params["td_cmp_b_high"]) == pytest.approx((0.4e-9, 0.7e-9, 1.1e-9))
    assert params["mid_code"] == TYP_CODE


def test_derive_adds_leakage_to_the_ramp_current():
    params, _ = model.derive(currents(), 3.8e-12, loops({**LOOP, "ileak_a_na": 256.0}))
    assert params["c_a"] == pytest.approx(4.04e-12)
    assert params["c_b"] == pytest.approx(4.2e-12)


def test_derive_refuses_bad_inputs():
    with pytest.raises(MeasurementError):
        model.derive(currents()[:-1], 3.8e-12, loops())
    with pytest.raises(MeasurementError):
        model.derive(currents(), 0.0, loops())
    with pytest.raises(MeasurementError):
        model.derive(currents(), 4.1e-12, loops())
    with pytest.raises(MeasurementError):
        model.derive(currents(), 3.8e-12, loops({**LOOP, "ich_ua": 0.0}))
    with pytest.raises(MeasurementError):
        model.derive(currents(), 3.8e-12, {TYP_CODE: LOOP, 127: LOOP})


def test_low_codes_run_longer():
    body = "tran 0.5n 400n 0 0.2n\nlet x = 1"
    assert model.lengthened(body, TYP_CODE) == body
    assert model.lengthened(body, 0).startswith("tran 0.5n 520n 0 0.2n")
    with pytest.raises(MeasurementError):
        model.lengthened("tran 1n 400n", 0)


def test_at_code_sets_every_trim_bit():
    body = "\n".join(f"VT{bit} tv{bit} 0 {{typ_bit{bit}*vdd}}" for bit in range(7))
    assert model.at_code(body, 0).count("{0*vdd}") == 7
    changed = model.at_code(body, 0b1000001)
    assert "VT0 tv0 0 {1*vdd}" in changed and "VT6 tv6 0 {1*vdd}" in changed and changed.count("{0*vdd}") == 5
    with pytest.raises(MeasurementError):
        model.at_code(body.replace("{typ_bit3*vdd}", "0"), 5)


def test_printed_takes_the_last_value():
    text = "tsa = 1e-9 from= 0\nca_pf = 4.1\nnoise\nca_pf = 4.2\n"
    assert model.printed(text, ("ca_pf", "tsa")) == {"ca_pf": 4.2, "tsa": 1e-9}


def test_printed_refuses_missing_and_garbled_values():
    with pytest.raises(MeasurementError):
        model.printed("ca_pf = 4.2\n", ("ca_pf", "cb_pf"))
    with pytest.raises(MeasurementError):
        model.printed("ca_pf = four\n", ("ca_pf",))
    with pytest.raises(MeasurementError):
        model.printed("ca_pf = nan\n", ("ca_pf",))


NETLIST = """.subckt lasrc_loop VDD VSS EN ICH VHR IBC1 IBC2 CLK_OUT
X85 xcb_y VSS cap_cmim l=10u w=10u
X216 a b cap_cmim l=50.6u w=50.4u
.ends lasrc_loop
"""


def test_timing_capacitor_is_the_one_between_the_plates(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST)
    assert model.timing_capacitor(path) == ("50.4u", "50.6u")


def test_timing_capacitor_must_be_there_once(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(NETLIST.replace("X216 a b", "X216 a c"))
    with pytest.raises(MeasurementError):
        model.timing_capacitor(path)
    path.write_text(NETLIST.replace("X85 xcb_y VSS", "X85 a b"))
    with pytest.raises(MeasurementError):
        model.timing_capacitor(path)
    path.write_text(NETLIST.replace(" w=50.4u", ""))
    with pytest.raises(MeasurementError):
        model.timing_capacitor(path)


def test_sweep_lines_must_cover_every_code():
    text = "code 0 period_s 6e-08 duty_pct 50\ncode 1 period_s 5.9e-08 duty_pct 50\n"
    assert model.swept(text, 0, 1) == {0: (6e-08, 50.0), 1: (5.9e-08, 50.0)}
    with pytest.raises(MeasurementError):
        model.swept(text, 0, 2)
    with pytest.raises(MeasurementError):
        model.swept(text + "code 1 period_s 5.9e-08 duty_pct 50\n", 0, 1)
    with pytest.raises(MeasurementError):
        model.swept(text.replace("6e-08", "0"), 0, 1)


def test_write_params_refuses_a_missing_value(tmp_path):
    params = ideal()
    del params["ron"]
    with pytest.raises(MeasurementError):
        model.write_params(params, tmp_path / "params.txt", "test")
