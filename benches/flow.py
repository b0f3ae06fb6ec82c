"""Trim logic through the flow: routing violations and derated slacks at each corner"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lasrc import flow  # noqa: E402

WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lasrc_trim.sdc"
SLACK_TCL = ROOT / "flow" / "slack.tcl"
STAGE = Path("ihp-sg13g2") / "lasrc_trim" / "base"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class BenchFailure(Exception):
    """The bench could not run, so it gives no figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchFailure(f"{name} is not set")
    return value


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchFailure(f"cannot read {path}: {error.strerror}") from None


def run_flow():
    """The whole flow from a clean folder; prints each stage as it starts."""
    flow_home = environment("FLOW_HOME")
    # share the machine: four cores at most
    cores = min(len(os.sched_getaffinity(0)), 4)
    # abc hangs under a long TMPDIR
    env = {**os.environ, "TMPDIR": "/tmp", "WORK_HOME": str(WORK), "NUM_CORES": str(cores)}
    # start clean: make does not see a changed configuration
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log_path = WORK / "make.log"
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={cores}"]
    print(f"flow: make on {cores} cores, log {log_path}", flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {time.monotonic() - start:5.0f} s  {line.strip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise BenchFailure(f"make stopped with status {process.returncode}; see {log_path}")
    print(f"flow: done in {time.monotonic() - start:.0f} s", flush=True)


def violations():
    """DRC markers of the final route plus antenna violations."""
    metrics = flow.read_metrics(read(WORK / "logs" / STAGE / "5_2_route.json"))
    return flow.route_violations(metrics, read(WORK / "reports" / STAGE / "5_route_drc.rpt"))


def slacks(corner):
    """Worst setup and hold slack with the corner's Liberty alone, derated 5%."""
    library = Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / CORNERS[corner]
    report = WORK / f"checks_{corner}.rpt"
    log_path = WORK / f"sta_{corner}.log"
    report.unlink(missing_ok=True)
    env = {**os.environ, "LASRC_RESULTS": str(WORK / "results" / STAGE), "LASRC_LIB": str(library),
           "LASRC_SDC": str(SDC), "LASRC_REPORT": str(report)}
    with open(log_path, "w") as log:
        ran = subprocess.run(["openroad", "-no_init", "-exit", str(SLACK_TCL)], stdout=log,
                             stderr=subprocess.STDOUT, env=env)
    if ran.returncode != 0:
        raise BenchFailure(f"timing at {corner} stopped with status {ran.returncode}; see {log_path}")
    flow.check_log(read(log_path))
    worst = flow.worst_slacks(read(report))
    print(f"flow: {corner}, setup {worst['setup']:.4f} ns, hold {worst['hold']:.4f} ns (log {log_path})", flush=True)
    return worst


def main():
    run_flow()
    figures = {"violations": violations()}
    for corner in CORNERS:
        worst = slacks(corner)
        figures[f"setup_{corner}_ns"] = worst["setup"]
        figures[f"hold_{corner}_ns"] = worst["hold"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, flow.FlowError) as failure:
        print(f"flow bench: {failure}", file=sys.stderr)
        sys.exit(1)
