"""Trim logic on the model: the cocotb cases and the reset test in Icarus"""

import re
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from cocotb_tools.runner import get_runner  # noqa: E402

OUT = Path("build/logic")
CASES = ROOT / "tests" / "cases"
SETTLE = 16
SEED = 1
SOURCES = [ROOT / "benches" / "logic_top.sv", ROOT / "rtl" / "lasrc_trim.sv", ROOT / "model" / "lasrc_model.sv"]

# the model's parameter sets: the three corners, and two dies beyond the trim range
CORNERS = {name: CASES / f"model_params_{name}.txt" for name in ("typ", "slow_cold", "fast_hot")}
FAST_DIE = CASES / "model_params_fast_die.txt"
SLOW_DIE = CASES / "model_params_slow_die.txt"

# builds by WINDOW and tester clock
BUILDS = {
    "window128_tclk1mhz": (128, 1_000_000),
    "window2500_tclk1mhz": (2_500, 1_000_000),
    "window12800_tclk100mhz": (12_800, 100_000_000),
}

# runs: build, parameter set, cocotb tests
RUNS = {
    "typ": ("window128_tclk1mhz", CORNERS["typ"], ["converges", "dead_oscillator", "reset_mid_search"]),
    "slow_cold": ("window128_tclk1mhz", CORNERS["slow_cold"], ["converges"]),
    "fast_hot": ("window128_tclk1mhz", CORNERS["fast_hot"], ["converges"]),
    "fast_die": ("window2500_tclk1mhz", FAST_DIE, ["saturating_die"]),
    "slow_cold_tclk100mhz": ("window12800_tclk100mhz", CORNERS["slow_cold"], ["converges"]),
    "slow_die_tclk100mhz": ("window12800_tclk100mhz", SLOW_DIE, ["slow_die"]),
}


class BenchFailure(Exception):
    """The bench could not run, so it gives no figure."""


def build(name):
    """Compile the logic and the model at one WINDOW and tester clock; returns the runner."""
    window, tclk_hz = BUILDS[name]
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="logic_top", build_dir=folder, always=True,
                     parameters={"WINDOW": window, "TCLK_HZ": tclk_hz, "SETTLE": SETTLE},
                     timescale=("1ns", "1fs"), log_file=folder / "build.log")
    except (RuntimeError, subprocess.CalledProcessError) as failure:
        raise BenchFailure(f"build {name} stopped ({failure}); see {folder / 'build.log'}") from None
    return runner


def results(path, expected):
    """Failed tests in a cocotb results file, which must name each expected test once."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as failure:
        raise BenchFailure(f"no readable results in {path}: {failure}") from None
    cases = tree.getroot().findall(".//testcase")
    names = sorted(case.get("name") for case in cases)
    if names != sorted(expected):
        raise BenchFailure(f"{path} holds tests {names}, not {sorted(expected)}")
    # a skipped test counts as failed
    return [case.get("name") for case in cases
            if any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))]


def run(name, runner):
    """Run one parameter set's cocotb tests; returns how many failed."""
    build_name, parameters, tests = RUNS[name]
    window, tclk_hz = BUILDS[build_name]
    folder = OUT / build_name / name
    folder.mkdir(parents=True, exist_ok=True)
    outcome = (folder / "results.xml").resolve()
    try:
        runner.test(test_module="logic_test", hdl_toplevel="logic_top", testcase=tests, seed=SEED,
                    build_dir=OUT / build_name, test_dir=folder, results_xml=str(outcome),
                    plusargs=[f"+lasrc_params={parameters}"], timescale=("1ns", "1fs"), log_file=folder / "sim.log",
                    extra_env={"LOGIC_WINDOW": str(window), "LOGIC_TCLK_HZ": str(tclk_hz), "LOGIC_SETTLE": str(SETTLE)})
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as failure:
        raise BenchFailure(f"run {name} stopped ({failure}); see {folder / 'sim.log'}") from None
    failed = results(outcome, tests)
    verdict = "all passed" if not failed else "failed: " + ", ".join(failed)
    print(f"logic: {name}, {len(tests)} tests, {verdict} (log {folder / 'sim.log'})", flush=True)
    return len(failed)


def reset_test():
    """Unknown output bits of the logic after reset, from the plain Icarus test."""
    folder = OUT / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_reset_tb.vvp"
    log = folder / "reset.log"
    with open(log, "w") as handle:
        sources = [str(ROOT / "benches" / "logic_reset_tb.sv"), str(ROOT / "rtl" / "lasrc_trim.sv")]
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *sources],
                                  stdout=handle, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchFailure(f"the reset test does not compile; see {log}")
        ran = subprocess.run(["vvp", "-n", str(program)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(ran.stdout)
    found = re.findall(r"(?m)^unknown_outputs (\d+)$", ran.stdout)
    if ran.returncode != 0 or len(found) != 1:
        raise BenchFailure(f"the reset test gave no count of unknown outputs; see {log}")
    print(f"logic: reset test, {found[0]} unknown output bits (log {log})", flush=True)
    return int(found[0])


def main():
    missing = [str(path) for path in [*CORNERS.values(), FAST_DIE, SLOW_DIE] if not path.is_file()]
    if missing:
        raise BenchFailure("missing model parameters: " + ", ".join(missing))
    runners = {}
    for name in BUILDS:
        print(f"logic: building {name}", flush=True)
        runners[name] = build(name)
    failures = sum(run(name, runners[RUNS[name][0]]) for name in RUNS)
    unknown = reset_test()
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchFailure as failure:
        print(f"logic bench: {failure}", file=sys.stderr)
        sys.exit(1)
