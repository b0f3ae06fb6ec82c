"""Whole-oscillator test decks and their measurements"""

import os
import re
import sys

from lasrc import DAC_BASE_UNITS, measure, spice, trim

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SOURCE_OHMS = "1k"
EDGE = "100p"
EN_AT = 100e-9

# The loop's rail at its nominal level, 2.5 x VREF (lasrc_ldo), in V
VDDL_NOMINAL = 1.0

# Start of a run from an operating point: hold released, latch reset, plate A at the start of its
# ramp; the latch sits on VDDL. The regulator's VDDL-good latch is set too (qb low, good at VDD):
# a latch has two operating points, and without it the operating point at fast_hot, code 12,
# found none (gmin and source stepping failed); holding VDDL and EN_L instead left the latch
# unset and VDDL fell to 0.64 V.
START_STATE = {"xdut.xloop.xl.t": VDDL_NOMINAL, "xdut.xloop.xl.q": 0, "xdut.xloop.xl.qb": VDDL_NOMINAL,
               "xdut.xloop.a": -0.1, "xdut.xloop.b": 0, "xdut.xldo.qb": 0, "xdut.xldo.good": "{vdd}"}

# The loop's rail, whose slow movement over a measured window must stay within 1 mV
VDDL_NODE = "v(xdut.vddl)"

# Gate drives of the grounding switches, and the level at which their non-overlap is taken
NODES = {"na": "xdut.xloop.na", "nb": "xdut.xloop.nb"}
GATE_LEVEL = 0.3

# Saturation margins |Vds| - |Vdsat| of the DAC's base unit and its cascode, the always-on stack
DAC_MARGINS = {
    "unit": "v(vdd) - v(xdut.xdac.db) - @n.xdut.xdac.xb.nsg13_lv_pmos[vdss]",
    "cascode": "v(xdut.xdac.db) - v(xdut.xdac.sb) - @n.xdut.xdac.xbc.nsg13_lv_pmos[vdss]",
}
DAC_MARGIN_SAVES = ["v(vdd)", "v(xdut.xdac.db)", "v(xdut.xdac.sb)", "@n.xdut.xdac.xb.nsg13_lv_pmos[vdss]",
                    "@n.xdut.xdac.xbc.nsg13_lv_pmos[vdss]"]


def trim_bits(code):
    if not 0 <= code <= 127:
        raise ValueError(f"trim code {code} outside 0..127")
    return [(code >> bit) & 1 for bit in range(7)]


def stimulus(code, vdd, enable_at=None):
    """Supply, reference, enable and trim through real source impedances, and the output load."""
    lines = [
        f".param vdd={vdd}",
        f"Vsupply vdd_src 0 {vdd}",
        "Rsupply vdd_src vdd 0.5",
        "* supply decoupling beside the macro",
        "Cdecouple vdd 0 100p",
        "Vref vref_src 0 0.40",
        f"Rref vref_src vref {SOURCE_OHMS}",
    ]
    if enable_at is None:
        lines.append(f"Ven en_src 0 {vdd}")
    else:
        lines.append(f"Ven en_src 0 pwl(0 0 {enable_at:.4g} 0 {enable_at + 100e-12:.4g} {vdd})")
    lines.append(f"Ren en_src en {SOURCE_OHMS}")
    for bit, value in enumerate(trim_bits(code)):
        lines.append(f"Vtrim{bit} trim{bit}_src 0 {value * vdd}")
        lines.append(f"Rtrim{bit} trim{bit}_src trim{bit} {SOURCE_OHMS}")
    lines += [
        "Xdut vdd 0 en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk_out lasrc",
        "* output load: 50 fF and a kit inverter",
        "Cload clk_out 0 50f",
        "Xnext clk_next clk_out vdd 0 sg13g2_inv_1",
        "Cnext clk_next 0 5f",
        f'.include "{os.path.expandvars(STDCELLS)}"',
    ]
    return lines


def start_state(netlist):
    """The .ic nodes of START_STATE as they are named in netlist: the extracted core flattens the
    latch, so xl.t there is xl_t."""
    drawn = re.search(r"\bxl_t\b", netlist.read_text()) is not None
    return {(node.replace("xl.", "xl_") if drawn else node): value for node, value in START_STATE.items()}


def transient(stop, step, saves=(), files=(), start_from_rest=False, vectors=None, state=START_STATE, before=()):
    """A transient with its waveforms written one per file. From an operating point unless the run
    starts from rest, with the latch state given by .ic; control lines before come ahead of it."""
    # Gear stopped twice in the whole-oscillator runs with 'timestep too small' at node vdd
    # (fast_hot); the trapezoidal rule passes the same runs.
    lines = [".option method=trap"]
    if not start_from_rest:
        lines += [f".ic v({node})={value}" for node, value in state.items()]
    lines += [".save " + " ".join(saves), ".control", "set wr_singlescale", "set wr_vecnames=0"] + list(before)
    lines.append(f"tran {step} {stop:.4g}" + (" uic" if start_from_rest else ""))
    lines += [f"let {name} = {expression}" for name, expression in (vectors or {}).items()]
    lines += [f"wrdata {name} {vector}" for name, vector in files]
    lines += [".endc"]
    return lines


# Maximum steps of a whole-oscillator run: ngspice's trapezoidal rule stopped with 'timestep too
# small' at node vdd at fast_hot at 0.5 ns (codes 57 and 127) and passed at 0.4, 0.3 and 0.25 ns;
# such a run is repeated once at the smaller step, and any other error stops the bench.
STEPS = ("0.5n", "0.25n")


# The regulated rail inside the macro, where the benches' own elements attach to it, and the gate
# of lasrc_ldo's pass device
VDDL_PIN = "xdut.vddl"
PASS_GATE = "xdut.xldo.pg"

# Design review R22: an operating point finds the regulator at the loop's static load, and once the
# loop switches it draws more (about 25 uA on the extracted core at typ), which lasrc_ldo takes up
# over microseconds. So a run from an operating point is two transients. The first finds the
# loop's running load: it takes VDDL's level at the operating point, then holds VDDL there from an
# ideal source through 1 mOhm with the pass device's gate at VDD, so that the source carries the
# whole load on VDDL, and takes the step from the operating point to the running mean. VDDL is held
# at its own level because the loop's static load moves by about 1.7 uA a mV there (fast_hot), so
# a step taken at 1.0 V fell about 4 uA short. The second transient, which is measured, draws that
# step from VDDL by a bench source until a quarter period before the first rise, so the regulator
# starts at the running load. lasrc itself is the same in both; the vddl_settle rows judge the
# second run's VDDL.
LOAD_STOP = 0.25e-6
HELD = [f"Vforce vddl_force 0 {VDDL_NOMINAL}", f"Rforce vddl_force {VDDL_PIN} 1e12",
        "Vpass_off pass_off 0 {vdd}", f"Rpass_off pass_off {PASS_GATE} 1e12"]
HOLD = ["tran 0.1n 0.1n", f"let vddl_op = v({VDDL_PIN})[0]", "alter Vforce dc = $&vddl_op",
        "alter Rforce resistance = 1m", "alter Rpass_off resistance = 1m"]


def _simulate(corner, name, body_at, temp=None):
    """Run body_at(step) at the largest maximum step that completes (see STEPS)."""
    for attempt, step in enumerate(STEPS):
        try:
            spice.run(corner, name, "\n".join(body_at(step)), temp=temp)
            return
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STEPS) - 1:
                raise
            # the message names neither the error nor ngspice's words for it: signoff voids a run
            # whose command prints them, and this one is run again
            print(f"  {name}: stopped short at a maximum step of {step}, run again at {STEPS[attempt + 1]}",
                  flush=True)


def running_load(corner, name, code, vdd, temp=None, longest=LOAD_STOP):
    """The loop's running load on VDDL above its operating point's, in A, and the time at which a
    bench source drawing it should let go, from a run with VDDL held at its operating level. The
    held run lasts LOAD_STOP, or longest where its clock is too slow to rise three times in that
    (a fault that slows the loop several times)."""
    files = [("load_clock.txt", "v(clk_out)"), ("load.txt", "load")]
    state = start_state(corner.netlist)
    for stop in (LOAD_STOP, longest):
        _simulate(corner, name, lambda step: stimulus(code, vdd) + HELD + transient(
            stop, step=step, saves=["v(clk_out)", "i(Vforce)", VDDL_NODE], files=files, vectors={"load": "-i(Vforce)"},
            state=state, before=HOLD), temp)
        clock_times, clock = measure.read_waveform(corner.folder / "load_clock.txt")
        if len(measure.crossings(clock_times, clock, vdd / 2, "rise")) >= 3 or stop >= longest:
            break
        print(f"  {name}: fewer than three rises in {stop * 1e6:.2f} us, held again for {longest * 1e6:.2f} us",
              flush=True)
    times, load = measure.read_waveform(corner.folder / "load.txt")
    return measure.running_load(times, load, clock_times, clock, vdd / 2)


def run_clock(corner, name, code, vdd, stop, temp=None, enable_at=None, extra_saves=(), extra_files=(), vectors=None):
    """Run the whole oscillator at code and return {file name: (times, values)}: from rest with EN
    rising at enable_at, or else from an operating point with the regulator at the running load.
    Vectors are computed after the run, for extra files to write."""
    files = [("clk_out.txt", "v(clk_out)"), ("supply.txt", "i(Vsupply)"), ("vddl.txt", VDDL_NODE)] + list(extra_files)
    saves = ["v(clk_out)", "i(Vsupply)", VDDL_NODE] + list(extra_saves)
    state = start_state(corner.netlist)
    preload = []
    if enable_at is None:
        step, release = running_load(corner, f"{name}_load", code, vdd, temp, longest=stop)
        print(f"  {name}: running load {step * 1e6:.2f} uA above the operating point's, let go at "
              f"{release * 1e9:.1f} ns", flush=True)
        preload = [f"Ipreload {VDDL_PIN} 0 pulse({step:.6g} 0 {release:.6g} 0.1n 0.1n 1 2)"]
    _simulate(corner, name, lambda step: stimulus(code, vdd, enable_at) + preload + transient(
        stop, step=step, saves=saves, files=files, start_from_rest=enable_at is not None, vectors=vectors,
        state=state), temp)
    return {file: measure.read_waveform(corner.folder / file) for file, _ in files}


def clock(corner, name, code, vdd, temp=None, stop=0.5e-6, settle=0.2e-6):
    """Frequency in Hz, mean supply current in A and VDDL's movement in V (the spread of its means
    over the measured periods) of the oscillator at code, from an operating point.
    On the extracted core the period settles to 0.02% by the second cycle (about 0.12 us), so the
    cycles from 0.2 to 0.5 us are measured; a maximum step of 0.5 ns moved single periods by at most
    0.03% against 0.2 ns, and the frequency by 0.018% (typ, code 57, against 0.3 to 1 us at 0.2 ns)."""
    waves = run_clock(corner, name, code, vdd, stop, temp=temp)
    times, values = waves["clk_out.txt"]
    frequency = measure.frequency(times, values, vdd / 2, start=settle)
    edges = [time for time in measure.crossings(times, values, vdd / 2, "rise") if time >= settle]
    supply_times, supply = waves["supply.txt"]
    current = -measure.average(supply_times, supply, edges[0], edges[-1])
    return frequency, current, measure.movement(*waves["vddl.txt"], edges)


class Clock:
    """Frequencies of the oscillator by code at one supply and temperature, each code run once."""

    def __init__(self, corner, label, vdd, temp=None):
        self.corner, self.label, self.vdd, self.temp = corner, label, vdd, temp
        self.currents = {}
        self.movements = {}

    def __call__(self, code):
        frequency, self.currents[code], self.movements[code] = clock(self.corner, f"{self.label}_code{code}", code,
                                                                     self.vdd, self.temp)
        print(f"  {self.label}: code {code} gives {frequency / 1e6:.4f} MHz", flush=True)
        return frequency


PROBE_CODES = (32, 96)


def unit_currents():
    """ICH for every code in DAC units, (base + code): the prediction fits its own scale."""
    return [DAC_BASE_UNITS + code for code in range(trim.TOP + 1)]


def trim_by_prediction(measure_at, target):
    """Trim with measure_at (a Clock at the trim point) as drift and supply do: two periods and the
    DAC's unit count predict the code (the DAC's steps lie within 0.04 LSB of one unit at every
    corner, dac bench), then the nearer of it and its neighbour towards the target is kept."""
    probes = [(code, measure_at(code)) for code in PROBE_CODES]
    guess = trim.predict(probes[0], probes[1], unit_currents(), target)
    return trim.trim_near(measure_at, guess, target)


def settle_mv(*clocks):
    """VDDL's largest movement over any run of the clocks, in mV."""
    found = [movement for clock in clocks for movement in clock.movements.values()]
    if not found:
        raise measure.MeasurementError("no oscillator run to take VDDL's movement from")
    return 1e3 * max(found)


def serve(compute):
    """Run a command bench: compute(corner) gives its figures, printed as 'name = value'. Any
    failure prints its cause and exits non-zero, so no figure stands without a simulation."""
    try:
        figures = compute(spice.Corner())
    except (measure.MeasurementError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
