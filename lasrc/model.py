"""The real-number model: its parameters from block simulations, and its runs in Icarus"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

from lasrc import TYP_CODE, bench, dac, spice
from lasrc.measure import MeasurementError

MODEL = spice.ROOT / "model" / "lasrc_model.sv"
SWEEP = spice.ROOT / "model" / "lasrc_model_sweep.sv"
DAC_DECK = spice.ROOT / "benches" / "dac.sp"
LOOP_DECK = spice.ROOT / "benches" / "loopcell.sp"

SCALARS = ("ct", "c_a", "c_b", "vhr", "td_cmp_a", "td_cmp_b", "td_cmp_a_low", "td_cmp_b_low", "td_cmp_a_high",
           "td_cmp_b_high", "mid_code", "td_drv_a", "td_drv_b", "ron", "ileak_a", "ileak_b", "vinj_a", "vinj_b",
           "vinj_a_low", "vinj_b_low", "vinj_a_high", "vinj_b_high")

# codes of the loop cell runs: the comparator delays grow with the ramp's slope
LOOP_CODES = (0, TYP_CODE, dac.CODES - 1)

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


def at_code(body, code):
    """The loop cell deck's body with its trim sources set to code instead of the typical code."""
    bits = bench.trim_bits(code)
    changed, count = re.subn(r"\{typ_bit([0-6])\*vdd\}", lambda found: f"{{{bits[int(found[1])]}*vdd}}", body)
    if count != 7:
        raise MeasurementError(f"the loop cell deck drives {count} trim bits from typ_bit, not 7")
    return changed


def lengthened(body, code):
    """The loop cell deck's body with its run lengthened for a code below the typical one, whose
    cycle is up to 29% longer: at slow_cold code 0 its last event falls past the deck's 400 ns."""
    if code >= TYP_CODE:
        return body
    changed, count = re.subn(r"(?m)^tran 0\.5n 400n ", "tran 0.5n 520n ", body)
    if count != 1:
        raise MeasurementError("the loop cell deck has no 'tran 0.5n 400n' line to lengthen")
    return changed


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
    """Run the DAC deck, the timing capacitor alone and the loop cell deck at the corner, the last
    at each of LOOP_CODES; returns the DAC's currents by code, CT in F and the loop cell's figures
    by code."""
    width, length = timing_capacitor(corner.netlist)
    cells = f'.include "{os.path.expandvars(bench.STDCELLS)}"\n'
    loop = deck_body(LOOP_DECK, corner.netlist)
    decks = {
        "model_dac": deck_body(DAC_DECK, corner.netlist),
        "model_ct": "\n".join([f"XCT top 0 cap_cmim w={width} l={length}", "Vtop top 0 0", ".control", "op",
                               "let ct_pf = 1e12 * @c.xct.c1[capacitance]", "print ct_pf", ".endc"]),
    }
    for code in LOOP_CODES:
        decks[f"model_loop_code{code}"] = cells + lengthened(at_code(loop, code), code)

    # the decks share nothing but the folder's inputs: run them side by side, one thread each
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        texts = dict(zip(decks, pool.map(lambda name: spice.run(corner, name, decks[name]), decks)))

    currents = dac.read_codes(corner.folder / "dac_codes.txt")
    capacitance = printed(texts["model_ct"], ("ct_pf",))["ct_pf"] * 1e-12
    loops = {code: printed(texts[f"model_loop_code{code}"], LOOP_FIGURES) for code in LOOP_CODES}
    return currents, capacitance, loops


def derive(currents, capacitance, loops, code=TYP_CODE):
    """Model parameters in SI units from the block runs, and the running loop's ICH over the DAC
    table's at code. ICH for every code is the DAC table's; each ramp's capacitance is the running
    loop's current plus its plate's leakage over the ramp's slope; the comparator delays are the
    loop cell's at code 0, code and code 127; the step that the changeover puts on a released
    plate, at each of those codes, is what is left of its measured start once the charged plate's
    peak, shared with the plate's own capacitance, and the two Ron drops are taken out."""
    if len(currents) != dac.CODES or not all(current > 0 for current in currents):
        raise MeasurementError(f"expected {dac.CODES} positive DAC currents")
    if not capacitance > 0:
        raise MeasurementError(f"timing capacitor {capacitance!r} is not positive")
    if sorted(loops) != sorted({0, code, dac.CODES - 1}):
        raise MeasurementError(f"loop cell runs at codes {sorted(loops)}, not 0, {code} and {dac.CODES - 1}")
    loop = loops[code]
    running = loop["ich_ua"] * 1e-6
    if not running > 0:
        raise MeasurementError(f"loop current {running!r} is not positive")
    params = {f"ich_{index}": value for index, value in enumerate(currents)}
    params.update(
        ct=capacitance, vhr=loop["vhr_mv"] * 1e-3, ron=loop["ron_ohm"], mid_code=code,
        td_drv_a=loop["td_drv_a_ns"] * 1e-9, td_drv_b=loop["td_drv_b_ns"] * 1e-9,
        ileak_a=loop["ileak_a_na"] * 1e-9, ileak_b=loop["ileak_b_na"] * 1e-9)
    for plate in ("a", "b"):
        params[f"td_cmp_{plate}"] = loop[f"td_cmp_{plate}"] * 1e-9
        params[f"td_cmp_{plate}_low"] = loops[0][f"td_cmp_{plate}"] * 1e-9
        params[f"td_cmp_{plate}_high"] = loops[dac.CODES - 1][f"td_cmp_{plate}"] * 1e-9
    params["c_a"] = loop["ca_pf"] * 1e-12 * (running + params["ileak_a"]) / running
    params["c_b"] = loop["cb_pf"] * 1e-12 * (running + params["ileak_b"]) / running
    if not (params["c_a"] >= capacitance and params["c_b"] >= capacitance):
        raise MeasurementError(f"a ramp sees less than CT ({params['c_a']:.4g}, {params['c_b']:.4g} "
                               f"against {capacitance:.4g} F)")

    for run, suffix in ((0, "_low"), (code, ""), (dac.CODES - 1, "_high")):
        current = currents[run]
        for plate, other in (("a", "b"), ("b", "a")):
            delay = params[f"td_cmp_{other}{suffix}"] + params[f"td_drv_{other}"]
            peak = params["vhr"] + current * delay / params[f"c_{other}"]
            shared = -(peak - 2 * current * params["ron"]) * capacitance / params[f"c_{plate}"]
            params[f"vinj_{plate}{suffix}"] = loops[run][f"vstart_{plate}_mv"] * 1e-3 - shared
    return params, running / currents[code]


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
    currents, capacitance, loops = block_runs(corner)
    params, ratio = derive(currents, capacitance, loops)
    path = corner.folder / "model_params.txt"
    write_params(params, path, note)
    return path, params, ratio, loops[TYP_CODE]
