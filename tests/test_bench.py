"""Start state of the whole-oscillator runs on the drawn and the schematic core"""

import pytest

import lasrc
from lasrc import bench


def test_schematic_keeps_hierarchical_latch_names(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt lasrc_loop A B\nXL VDD VSS EN SETB RSTB NA NB PA PB CLK_OUT lasrc_latch\n.ends\n")
    state = bench.start_state(netlist)
    assert state["xdut.xloop.xl.t"] == "{vdd}"
    assert state["xdut.xloop.xl.q"] == 0
    assert "xdut.xloop.xl_t" not in state


def test_extracted_core_uses_flattened_names(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt lasrc_loop A B\nX1 xl_t xl_q VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    state = bench.start_state(netlist)
    assert state["xdut.xloop.xl_t"] == "{vdd}"
    assert state["xdut.xloop.xl_qb"] == "{vdd}"
    assert state["xdut.xloop.a"] == -0.1
    assert not any("xl." in node for node in state)


def test_missing_netlist_fails(tmp_path):
    try:
        bench.start_state(tmp_path / "absent.spice")
    except FileNotFoundError:
        return
    raise AssertionError("a missing netlist gave a start state")


class FakeCorner:
    def __init__(self, folder):
        self.folder = folder
        self.netlist = folder / "loop.spice"
        self.netlist.write_text(".subckt lasrc_loop A B\n.ends\n")


def fake_run(errors, steps_seen):
    """A stand-in for spice.run that raises the given errors in turn, then writes a clock."""
    def run(corner, name, body, temp=None):
        steps_seen.append([line.split()[1] for line in body.splitlines() if line.startswith("tran ")][0])
        if errors:
            raise bench.spice.SimulationError(errors.pop(0))
        for file in ("clk_out.txt", "supply.txt"):
            (corner.folder / file).write_text("0 0\n1e-9 1.2\n2e-9 0\n")
    return run


def test_a_stopped_step_is_run_again_smaller(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(bench.spice, "run", fake_run(["doAnalyses: TRAN:  Timestep too small; time = 5e-08"], steps))
    waves = bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    assert steps == ["0.5n", "0.25n"]
    assert "clk_out.txt" in waves


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(bench.spice, "run", fake_run(["no such vector v(clk_out)"], steps))
    try:
        bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    except bench.spice.SimulationError:
        assert steps == ["0.5n"]
        return
    raise AssertionError("an ngspice error gave a clock")


def test_a_step_that_stops_twice_fails(tmp_path, monkeypatch):
    steps = []
    stop = "Timestep too small; time = 5e-08"
    monkeypatch.setattr(bench.spice, "run", fake_run([stop, stop], steps))
    try:
        bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    except bench.spice.SimulationError:
        assert steps == ["0.5n", "0.25n"]
        return
    raise AssertionError("two stopped runs gave a clock")


def test_dac_base_units_from_the_netlist(tmp_path):
    assert lasrc.DAC_BASE_UNITS == 180
    currents = bench.unit_currents()
    assert len(currents) == 128 and currents[0] == 180 and currents[127] == 307
    garbled = tmp_path / "dac.spice"
    garbled.write_text("* base, many units\n")
    with pytest.raises(ValueError):
        lasrc.dac_base_units(garbled)
    with pytest.raises(FileNotFoundError):
        lasrc.dac_base_units(tmp_path / "absent.spice")
