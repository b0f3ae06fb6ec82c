"""The real-number model: its parameters from block simulations, and its runs in Icarus"""

import math
import os
import re
import subprocess

from lasrc import TYP_CODE, bench, dac, spice
from lasrc.measure import MeasurementError

MODEL = spice.ROOT / "model" / "lasrc_model.sv"
SWEEP = spice.ROOT / "model" / "lasrc_model_sweep.sv"
DAC_DECK = spice.ROOT / "benches" / "dac.sp"
LOOP_DECK = spice.ROOT / "benches" / "loopcell.sp"

SCALARS = ("ct", "c_a", "c_b", "vhr", "td_cmp_a", "td_cmp_b", "td_drv_a", "td_drv_b", "ron",
           "ileak_a", "ileak_b", "vinj_a", "vinj_b")

# what the loop cell deck prints for the model, in its own units
LOOP_FIGURES = ("ich_ua", "ca_pf", "cb_pf", "vhr_mv", "td_cmp_a", "td_cmp_b", "td_drv_a_ns", "td_drv_b_ns",
                "ron_ohm", "ileak_a_na", "ileak_b_na", "vstart_a_mv", "vstart_b_mv", "freq_mhz")

_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_SWEPT = re.compile(r"^code (\d+) period_s (\S+) duty_pct (\S+)$")


def deck_body(path, netlist):
    """A plain bench deck without its title line and .end, for a run under a command bench; the
    latch's inner nets are renamed where the netlist is the drawn core's."""
    lines = path.read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{path}: does not end with .end")
    body = "\n".join(lines[1:-1])
    if bench.start_state(netlist) != bench.START_STATE:
        body = body.replace("xl.", "xl_")
    return body


def printed(text, names):
    """The values printed as 'name = number' for each of names; each must appear, as a finite
    number, and the last print of a name counts."""
    found = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{match[1]} is not a number: {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise MeasurementError(f"not finite: {', '.join(bad)}")
    return found


def timing_capacitor(netlist):
    """Width and length of the cap_cmim between plates A and B of lasrc_loop in netlist."""
    text = netlist.read_text()
    cell = re.search(r"(?ims)^\.subckt\s+lasrc_loop\b(.*?)^\.ends", text)
    if cell is None:
        raise MeasurementError(f"{netlist}: no lasrc_loop")
    found = [line for line in cell[1].splitlines()
             if re.match(r"(?i)^x\S*\s+a\s+b\s+cap_cmim\b", line.strip())]
    if len(found) != 1:
        raise MeasurementError(f"{netlist}: {len(found)} cap_cmim between A and B, not one")
    sizes = dict(re.findall(r"(?i)\b([wl])\s*=\s*(\S+)", found[0]))
    sizes = {key.lower(): value for key, value in sizes.items()}
    if set(sizes) != {"w", "l"}:
        raise MeasurementError(f"{netlist}: no w and l on {found[0].strip()!r}")
    return sizes["w"], sizes["l"]


def block_runs(corner):
    """Run the DAC deck, the timing capacitor alone and the loop cell deck at the corner; returns
    the DAC's currents by code, CT in F and the loop cell's figures."""
    spice.run(corner, "model_dac", deck_body(DAC_DECK, corner.netlist))
    currents = dac.read_codes(corner.folder / "dac_codes.txt")

    width, length = timing_capacitor(corner.netlist)
    text = spice.run(corner, "model_ct", "\n".join([
        f"XCT top 0 cap_cmim w={width} l={length}",
        "Vtop top 0 0",
        ".control", "op", "let ct_pf = 1e12 * @c.xct.c1[capacitance]", "print ct_pf", ".endc"]))
    capacitance = printed(text, ("ct_pf",))["ct_pf"] * 1e-12

    cells = f'.include "{os.path.expandvars(bench.STDCELLS)}"\n'
    text = spice.run(corner, "model_loop", cells + deck_body(LOOP_DECK, corner.netlist))
    return currents, capacitance, printed(text, LOOP_FIGURES)


def derive(currents, capacitance, loop, code=TYP_CODE):
    """Model parameters in SI units from the block runs. The DAC table gives ICH's shape over the
    codes, scaled to the current measured in the running loop at code; each ramp's capacitance is
    that current plus its plate's leakage over the ramp's slope; the step that the changeover puts
    on a released plate is what is left of its measured start once the charged plate's peak,
    shared with the plate's own capacitance, and the two Ron drops are taken out."""
    if len(currents) != dac.CODES or not all(current > 0 for current in currents):
        raise MeasurementError(f"expected {dac.CODES} positive DAC currents")
    if not capacitance > 0:
        raise MeasurementError(f"timing capacitor {capacitance!r} is not positive")
    running = loop["ich_ua"] * 1e-6
    if not running > 0:
        raise MeasurementError(f"loop current {running!r} is not positive")
    scale = running / currents[code]
    params = {f"ich_{index}": current * scale for index, current in enumerate(currents)}
    params.update(
        ct=capacitance, vhr=loop["vhr_mv"] * 1e-3, ron=loop["ron_ohm"],
        td_cmp_a=loop["td_cmp_a"] * 1e-9, td_cmp_b=loop["td_cmp_b"] * 1e-9,
        td_drv_a=loop["td_drv_a_ns"] * 1e-9, td_drv_b=loop["td_drv_b_ns"] * 1e-9,
        ileak_a=loop["ileak_a_na"] * 1e-9, ileak_b=loop["ileak_b_na"] * 1e-9)
    params["c_a"] = loop["ca_pf"] * 1e-12 * (running + params["ileak_a"]) / running
    params["c_b"] = loop["cb_pf"] * 1e-12 * (running + params["ileak_b"]) / running
    if not (params["c_a"] >= capacitance and params["c_b"] >= capacitance):
        raise MeasurementError(f"a ramp sees less than CT ({params['c_a']:.4g}, {params['c_b']:.4g} "
                               f"against {capacitance:.4g} F)")

    for plate, other in (("a", "b"), ("b", "a")):
        peak = params["vhr"] + running * (params[f"td_cmp_{other}"] + params[f"td_drv_{other}"]) / params[f"c_{other}"]
        shared = -(peak - 2 * running * params["ron"]) * capacitance / params[f"c_{plate}"]
        params[f"vinj_{plate}"] = loop[f"vstart_{plate}_mv"] * 1e-3 - shared
    return params, scale


def write_params(params, path, note):
    """The model's parameter file: a comment line, then 'name value' in SI units."""
    names = [f"ich_{code}" for code in range(dac.CODES)] + list(SCALARS)
    missing = [name for name in names if name not in params]
    if missing or len(params) != len(names):
        raise MeasurementError(f"model parameters: missing {missing} or unknown ones")
    lines = [f"# {note}"] + [f"{name} {params[name]:.9e}" for name in names]
    path.write_text("\n".join(lines) + "\n")


def sweep(params_path, folder, first=0, last=dac.CODES - 1):
    """Run the model in Icarus from first to last code; returns {code: (period in s, duty in %)}."""
    program = folder / "lasrc_model_sweep.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(MODEL), str(SWEEP)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on the model: {(built.stderr or built.stdout).strip()}")
    print(f"running the model from code {first} to {last}", flush=True)
    done = subprocess.run(["vvp", "-n", str(program), f"+lasrc_params={params_path}", f"+first={first}",
                           f"+last={last}"], capture_output=True, text=True, cwd=folder)
    (folder / "model_sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise spice.SimulationError(f"the model stopped: {(done.stdout + done.stderr).strip().splitlines()[-1:]}")
    return swept(done.stdout, first, last)


def swept(text, first, last):
    """The sweep's 'code N period_s T duty_pct D' lines: each code from first to last exactly once,
    with a positive period and a duty inside 0 to 100 %."""
    found = {}
    for line in text.splitlines():
        match = _SWEPT.match(line.strip())
        if not match:
            continue
        code, period, duty = int(match[1]), float(match[2]), float(match[3])
        if code in found:
            raise MeasurementError(f"model sweep gives code {code} twice")
        if not (math.isfinite(period) and period > 0 and 0 < duty < 100):
            raise MeasurementError(f"model sweep: code {code} gives period {period!r}, duty {duty!r}")
        found[code] = (period, duty)
    wanted = set(range(first, last + 1))
    if set(found) != wanted:
        raise MeasurementError(f"model sweep: codes {sorted(wanted - set(found))[:5]} missing, "
                               f"{sorted(set(found) - wanted)[:5]} not asked for")
    return found


def parameters(corner, note):
    """Block runs at the corner, the model's parameters, and their file in the corner's folder."""
    currents, capacitance, loop = block_runs(corner)
    params, scale = derive(currents, capacitance, loop)
    path = corner.folder / "model_params.txt"
    write_params(params, path, note)
    return path, params, scale, loop
