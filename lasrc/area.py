"""Area estimate of the whole macro from the drawn core's density"""

import re
import sys

from lasrc.measure import MeasurementError
from lasrc.spice import ROOT

DRAWN = ("lasrc_loop", "lasrc_cmp", "lasrc_latch")
UNDRAWN = ("lasrc_opamp", "lasrc_vi", "lasrc_dac", "lasrc_ldo", "lasrc_out")
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}

# Footprints in um: a transistor's fingers each carry one source or drain strip of 0.5 um and
# its width grows by 0.5 um of diffusion end; a resistor's heads add 1 um to its length; a
# MIM capacitor's top plate lies 0.6 um inside its bottom plate.
STRIP = 0.5
HEADS = 1.0
MIM_EDGE = 0.6


def _length(text, line):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unm]?)", text.lower())
    if match is None:
        raise MeasurementError(f"cannot read {text!r} in {line.strip()!r}")
    return float(match[1]) * SCALE[match[2]]


def footprint(line):
    """Area in um2 of one kit device's line, or None for a line that is no kit device."""
    words = line.split()
    kinds = [word.lower() for word in words if word.lower() in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")]
    if not words or not words[0].lower().startswith("x") or not kinds:
        return None
    sizes = {key.lower(): value for key, value in re.findall(r"\b(w|l|ng|m)\s*=\s*(\S+)", line, re.I)}
    if "w" not in sizes or "l" not in sizes:
        raise MeasurementError(f"no w or l in {line.strip()!r}")
    width, length = _length(sizes["w"], line), _length(sizes["l"], line)
    fingers = int(sizes.get("ng", 1))
    copies = int(sizes.get("m", 1))
    if kinds[0] == "rppd":
        return copies * width * (length + HEADS)
    if kinds[0] == "cap_cmim":
        return copies * (width + 2 * MIM_EDGE) * (length + 2 * MIM_EDGE)
    return copies * (width / fingers + STRIP) * (fingers * length + (fingers + 1) * STRIP)


def cell_area(cell, texts):
    """Device footprint of a cell, with the cells it instantiates, from {cell: netlist text}."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", texts[cell])
    if found is None:
        raise MeasurementError(f"no subcircuit {cell}")
    total = 0.0
    for line in found[1].splitlines():
        line = line.split(";")[0]
        area = footprint(line)
        if area is not None:
            total += area
            continue
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in texts:
            total += cell_area(words[-1], texts)
    return total


def estimate(drawn_um2, texts):
    """The drawn core's area, and the whole macro's: the undrawn blocks' device footprint times
    the drawn core's ratio of area to footprint."""
    density = drawn_um2 / cell_area("lasrc_loop", texts)
    undrawn = sum(cell_area(cell, texts) for cell in UNDRAWN)
    return {"core_um2": drawn_um2, "core_ratio": density, "undrawn_footprint_um2": undrawn,
            "undrawn_um2": density * undrawn, "macro_um2": drawn_um2 + density * undrawn}


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m lasrc.area DRAWN_CORE_UM2", file=sys.stderr)
        return 2
    try:
        drawn = float(arguments[0])
        if not drawn > 0:
            raise MeasurementError(f"drawn area {drawn!r} is not positive")
        texts = {cell: (ROOT / "spice" / f"{cell}.spice").read_text() for cell in DRAWN + UNDRAWN}
        figures = estimate(drawn, texts)
    except (MeasurementError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
