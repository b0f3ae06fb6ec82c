"""ngspice runs for the command benches, under the corner that signoff gives"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "lasrc.spice"

_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unable to open|could not find|^undefined parameter|too (few|many) parameters",
                    re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class Corner:
    """The corner that signoff sets in the environment."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = Path(environment["SIGNOFF_HEADER"])
        self.netlist = Path(environment["SIGNOFF_NETLIST"])
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        self.name = environment.get("SIGNOFF_CORNER", "")


def run(corner, name, body, temp=None):
    """Run one deck in the corner's folder and return its log. The deck holds the corner's models,
    the cells, the top level and body; temp, where given, replaces the corner's temperature."""
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    lines = [f"* lasrc {name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"', f'.include "{TOP}"']
    if temp is not None:
        lines.append(f".temp {temp}")
    deck.write_text("\n".join(lines + [body, ".end", ""]))
    print(f"running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.splitlines() if _ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck}: {found[0] if found else f'exit code {done.returncode}'}")
    wanted = temp if temp is not None else corner.temp
    ran = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not ran or any(abs(value - wanted) > 0.01 for value in ran):
        raise SimulationError(f"{deck} ran at {sorted(ran) or 'no temperature'}, not {wanted} C")
    return text

