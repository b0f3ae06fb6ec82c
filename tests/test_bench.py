"""Start state of the whole-oscillator runs on the drawn and the schematic core"""

import pytest

import lasrc
from lasrc import bench
from lasrc.measure import MeasurementError


def test_schematic_keeps_hierarchical_latch_names(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt lasrc_loop A B\nXL VDD VSS EN SETB RSTB NA NB PA PB CLK_OUT lasrc_latch\n.ends\n")
    state = bench.start_state(netlist)
    assert state["xdut.xloop.xl.t"] == bench.VDDL_NOMINAL
    assert state["xdut.xloop.xl.q"] == 0
    assert state["xdut.xldo.qb"] == 0
    assert "xdut.xloop.xl_t" not in state


def test_extracted_core_uses_flattened_names(tmp_path):
    netlist = tmp_path / "loop.spice"
    netlist.write_text(".subckt lasrc_loop A B\nX1 xl_t xl_q VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    state = bench.start_state(netlist)
    assert state["xdut.xloop.xl_t"] == bench.VDDL_NOMINAL
    assert state["xdut.xloop.xl_qb"] == bench.VDDL_NOMINAL
    assert state["xdut.xldo.good"] == "{vdd}"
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


def write_clock(path, period=62.5e-9, first=30e-9, stop=250e-9, step=0.5e-9):
    """A clock rising at first and every period after it."""
    lines = []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        high = time >= first and ((time - first) % period) < period / 2
        lines.append(f"{time:.6g} {1.2 if high else 0.0}")
    path.write_text("\n".join(lines) + "\n")


def fake_run(errors, steps_seen, decks=None, period=62.5e-9, first=30e-9):
    """A stand-in for spice.run that raises the given errors in turn, then writes a clock; a run
    with VDDL held writes a load 26 uA above its start from 30 ns on, with its clock of period from
    first up to the run's stop."""
    def run(corner, name, body, temp=None):
        steps_seen.append((name, [line.split()[1] for line in body.splitlines() if line.startswith("tran ")][-1]))
        if decks is not None:
            decks[name] = body
        if errors:
            raise bench.spice.SimulationError(errors.pop(0))
        if "Vforce" in body:
            stop = float([line.split()[2] for line in body.splitlines() if line.startswith("tran ")][-1])
            write_clock(corner.folder / "load_clock.txt", period=period, first=first, stop=stop)
            (corner.folder / "load.txt").write_text(f"0 200e-6\n29.9e-9 200e-6\n30e-9 226e-6\n{stop} 226e-6\n")
            return
        for file in ("clk_out.txt", "supply.txt", "vddl.txt"):
            (corner.folder / file).write_text("0 0\n1e-9 1.2\n2e-9 0\n")
    return run


def test_a_stopped_step_is_run_again_smaller(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(bench.spice, "run", fake_run(["doAnalyses: TRAN:  Timestep too small; time = 5e-08"], steps))
    waves = bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    assert steps == [("osc_run_load", "0.5n"), ("osc_run_load", "0.25n"), ("osc_run", "0.5n")]
    assert "clk_out.txt" in waves


def test_other_errors_are_not_run_again(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(bench.spice, "run", fake_run(["no such vector v(clk_out)"], steps))
    try:
        bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    except bench.spice.SimulationError:
        assert steps == [("osc_run_load", "0.5n")]
        return
    raise AssertionError("an ngspice error gave a clock")


def test_a_step_that_stops_twice_fails(tmp_path, monkeypatch):
    steps = []
    stop = "Timestep too small; time = 5e-08"
    monkeypatch.setattr(bench.spice, "run", fake_run([stop, stop], steps))
    try:
        bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    except bench.spice.SimulationError:
        assert steps == [("osc_run_load", "0.5n"), ("osc_run_load", "0.25n")]
        return
    raise AssertionError("two stopped runs gave a clock")


def test_the_measured_run_starts_the_regulator_at_the_running_load(tmp_path, monkeypatch):
    steps, decks = [], {}
    monkeypatch.setattr(bench.spice, "run", fake_run([], steps, decks))
    bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    held, measured = decks["osc_run_load"], decks["osc_run"]
    # the held run takes VDDL's own level at the operating point, then holds it there with the pass
    # device off
    lines = held.splitlines()
    order = [lines.index(line) for line in ("tran 0.1n 0.1n", "alter Vforce dc = $&vddl_op", "alter Rforce resistance = 1m",
                                            "alter Rpass_off resistance = 1m", "tran 0.5n 2.5e-07")]
    assert order == sorted(order)
    assert "Rforce vddl_force xdut.vddl 1e12" in lines and "Rpass_off pass_off xdut.xldo.pg 1e12" in lines
    assert "Ipreload" not in held
    assert "Vforce" not in measured
    preload = [line.split() for line in measured.splitlines() if line.startswith("Ipreload")]
    assert len(preload) == 1 and preload[0][1:3] == ["xdut.vddl", "0"]
    # 26 uA drawn until a quarter period before the first rise at 30 ns, then nothing
    level, rest, release = (float(word) for word in " ".join(preload[0][3:]).removeprefix("pulse(").split()[:3])
    assert level == pytest.approx(26e-6, rel=1e-3) and rest == 0
    assert release == pytest.approx(30e-9 - 62.5e-9 / 4, abs=0.5e-9)


def test_a_slow_clock_is_held_as_long_as_the_measured_run(tmp_path, monkeypatch):
    # a period of 180 ns from 60 ns rises at 60 and 240 ns within 0.25 us, and a third time at 420 ns
    steps, decks = [], {}
    monkeypatch.setattr(bench.spice, "run", fake_run([], steps, decks, period=180e-9, first=60e-9))
    bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    assert steps == [("osc_run_load", "0.5n"), ("osc_run_load", "0.5n"), ("osc_run", "0.5n")]
    assert "tran 0.5n 5e-07" in decks["osc_run_load"].splitlines()
    preload = [line for line in decks["osc_run"].splitlines() if line.startswith("Ipreload")][0]
    assert float(preload.split("(")[1].split()[2]) == pytest.approx(60e-9 - 180e-9 / 4, abs=0.5e-9)


def test_a_clock_too_slow_for_the_measured_run_fails(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(bench.spice, "run", fake_run([], steps, period=300e-9, first=60e-9))
    with pytest.raises(bench.measure.MeasurementError):
        bench.run_clock(FakeCorner(tmp_path), "osc_run", 57, 1.2, 5e-7)
    assert steps == [("osc_run_load", "0.5n"), ("osc_run_load", "0.5n")]


def test_a_run_from_rest_has_no_bench_source_on_vddl(tmp_path, monkeypatch):
    steps, decks = [], {}
    monkeypatch.setattr(bench.spice, "run", fake_run([], steps, decks))
    bench.run_clock(FakeCorner(tmp_path), "osc_start", 57, 1.2, 1.3e-6, enable_at=bench.EN_AT)
    assert steps == [("osc_start", "0.5n")]
    assert "Ipreload" not in decks["osc_start"] and "Vforce" not in decks["osc_start"]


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


class Movements:
    def __init__(self, movements):
        self.movements = movements


def test_settle_is_the_largest_movement_in_mv():
    assert bench.settle_mv(Movements({57: 0.0002, 58: 0.0007}), Movements({1: 0.0004})) == pytest.approx(0.7)
    assert bench.settle_mv(Movements({1: 0.0004}), Movements({57: 0.0002, 58: 0.0007})) == pytest.approx(0.7)


def test_settle_without_runs_fails():
    with pytest.raises(MeasurementError):
        bench.settle_mv(Movements({}))
