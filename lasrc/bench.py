"""Whole-oscillator test decks and their measurements"""

import os
import re
import sys

from lasrc import DAC_BASE_UNITS, measure, spice, trim

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SOURCE_OHMS = "1k"
EDGE = "100p"
EN_AT = 100e-9

# Start of a run from an operating point: hold released, latch reset, plate A at the start of its ramp
START_STATE = {"xdut.xloop.xl.t": "{vdd}", "xdut.xloop.xl.q": 0, "xdut.xloop.xl.qb": "{vdd}",
               "xdut.xloop.a": -0.1, "xdut.xloop.b": 0}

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


def transient(stop, step, saves=(), files=(), start_from_rest=False, vectors=None, state=START_STATE):
    """A transient with its waveforms written one per file. From an operating point unless the run
    starts from rest, with the latch state given by .ic."""
    # Gear stopped twice in the whole-oscillator runs with 'timestep too small' at node vdd
    # (fast_hot); the trapezoidal rule passes the same runs.
    lines = [".option method=trap"]
    if not start_from_rest:
        lines += [f".ic v({node})={value}" for node, value in state.items()]
    lines += [".save " + " ".join(saves), ".control", "set wr_singlescale", "set wr_vecnames=0"]
    lines.append(f"tran {step} {stop:.4g}" + (" uic" if start_from_rest else ""))
    lines += [f"let {name} = {expression}" for name, expression in (vectors or {}).items()]
    lines += [f"wrdata {name} {vector}" for name, vector in files]
    lines += [".endc"]
    return lines


# Maximum steps of a whole-oscillator run: ngspice's trapezoidal rule stopped with 'timestep too
# small' at node vdd at fast_hot at 0.5 ns (codes 57 and 127) and passed at 0.4, 0.3 and 0.25 ns;
# such a run is repeated once at the smaller step, and any other error stops the bench.
STEPS = ("0.5n", "0.25n")


def run_clock(corner, name, code, vdd, stop, temp=None, enable_at=None, extra_saves=(), extra_files=(), vectors=None):
    """Run the whole oscillator at code and return {file name: (times, values)}. Vectors are
    computed after the run, for extra files to write."""
    files = [("clk_out.txt", "v(clk_out)"), ("supply.txt", "i(Vsupply)")] + list(extra_files)
    saves = ["v(clk_out)", "i(Vsupply)"] + list(extra_saves)
    state = start_state(corner.netlist)
    for attempt, step in enumerate(STEPS):
        body = stimulus(code, vdd, enable_at) + transient(stop, step=step, saves=saves, files=files,
                                                          start_from_rest=enable_at is not None, vectors=vectors, state=state)
        try:
            spice.run(corner, name, "\n".join(body), temp=temp)
            break
        except spice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(STEPS) - 1:
                raise
            # the message names neither the error nor ngspice's words for it: signoff voids a run
            # whose command prints them, and this one is run again
            print(f"  {name}: stopped short at a maximum step of {step}, run again at {STEPS[attempt + 1]}",
                  flush=True)
    return {file: measure.read_waveform(corner.folder / file) for file, _ in files}


def clock(corner, name, code, vdd, temp=None, stop=0.5e-6, settle=0.2e-6):
    """Frequency in Hz and mean supply current in A of the oscillator at code, from an operating point.
    On the extracted core the period settles to 0.02% by the second cycle (about 0.12 us), so the
    cycles from 0.2 to 0.5 us are measured; a maximum step of 0.5 ns moved single periods by at most
    0.03% against 0.2 ns, and the frequency by 0.018% (typ, code 57, against 0.3 to 1 us at 0.2 ns)."""
    waves = run_clock(corner, name, code, vdd, stop, temp=temp)
    times, values = waves["clk_out.txt"]
    frequency = measure.frequency(times, values, vdd / 2, start=settle)
    edges = [time for time in measure.crossings(times, values, vdd / 2, "rise") if time >= settle]
    supply_times, supply = waves["supply.txt"]
    current = -measure.average(supply_times, supply, edges[0], edges[-1])
    return frequency, current


class Clock:
    """Frequencies of the oscillator by code at one supply and temperature, each code run once."""

    def __init__(self, corner, label, vdd, temp=None):
        self.corner, self.label, self.vdd, self.temp = corner, label, vdd, temp
        self.currents = {}

    def __call__(self, code):
        frequency, self.currents[code] = clock(self.corner, f"{self.label}_code{code}", code, self.vdd, self.temp)
        print(f"  {self.label}: code {code} gives {frequency / 1e6:.4f} MHz", flush=True)
        return frequency


PROBE_CODES = (32, 96)


def unit_currents():
    """ICH for every code in DAC units, (base + code): the prediction fits its own scale."""
    return [DAC_BASE_UNITS + code for code in range(trim.TOP + 1)]


def trim_by_prediction(corner, vdd, temp, target):
    """Trim at vdd and temp as drift and supply do: two periods and the DAC's unit count predict
    the code (the DAC's steps lie within 0.04 LSB of one unit at every corner, dac bench), then
    the nearer of it and its neighbour towards the target is kept."""
    measure_at = Clock(corner, "trim", vdd, temp)
    probes = [(code, measure_at(code)) for code in PROBE_CODES]
    guess = trim.predict(probes[0], probes[1], unit_currents(), target)
    return trim.trim_near(measure_at, guess, target)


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
