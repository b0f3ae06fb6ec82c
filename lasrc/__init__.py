"""lasrc: measurements, trim search and simulation runs for the trimmed 16 MHz RC oscillator"""

import re
from pathlib import Path

TARGET_HZ = 16.0e6


def _typical_code():
    text = (Path(__file__).resolve().parents[1] / "spice" / "lasrc_code.spice").read_text()
    return int(re.search(r"(?m)^\.param typ_code=(\d+)\s*$", text)[1])


TYP_CODE = _typical_code()


def dac_base_units(path=Path(__file__).resolve().parents[1] / "spice" / "lasrc_dac.spice"):
    """The DAC's always-on base in units, as spice/gen_lasrc_dac.py types it into the netlist:
    ICH(code) is (base + code) units."""
    found = re.search(r"(?m)^\* base, (\d+) units\s*$", Path(path).read_text())
    if found is None:
        raise ValueError(f"{path}: no '* base, N units' line")
    return int(found[1])


DAC_BASE_UNITS = dac_base_units()
