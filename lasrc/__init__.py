"""lasrc: measurements, trim search and simulation runs for the trimmed 16 MHz RC oscillator"""

import re
from pathlib import Path

TARGET_HZ = 16.0e6


def _typical_code():
    text = (Path(__file__).resolve().parents[1] / "spice" / "lasrc_code.spice").read_text()
    return int(re.search(r"(?m)^\.param typ_code=(\d+)\s*$", text)[1])


TYP_CODE = _typical_code()
