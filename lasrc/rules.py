"""The kit's latch-up tie distance (LU.b) and wide-line spacing, measured on a drawn GDS"""

import math
import os
import sys
from pathlib import Path

import klayout.db as kdb

# GDS layers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LU_B_UM = 20.0

# Wide-line spacing: (layer, wider than, space, parallel run above), all in um
WIDE_RULES = [("Metal1", 0.3, 0.22, 1.0)] + \
             [(name, 0.39, 0.24, 1.0) for name in ("Metal2", "Metal3", "Metal4", "Metal5")] + \
             [(name, 10.0, 0.6, 10.0) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")] + \
             [("TopMetal2", 5.0, 5.0, 50.0)]

RESOLUTION_UM = 0.01
CIRCLE_SIDES = 64


class RuleError(RuntimeError):
    """A layout that cannot be measured."""


def load(path, cell=None):
    """The top cell of a GDS (or the named cell), flattened into regions by layer."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable layout: {error}") from None
    if cell:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path} has no cell {cell}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name the one to measure")
        top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).merged()

    return layout.dbu, top.name, region


def tie_distance(dbu, region):
    """The largest distance, in um, from any part of an N+ area outside a well to the nearest
    substrate tie: the least growth of the ties that covers every such area, by bisection. The
    ties grow by a 64-sided polygon inside the circle, so the figure errs high, by 0.12% at most."""
    activ, psd = region(ACTIV), region(PSD)
    if activ.is_empty():
        raise RuleError("the layout has no Activ: nothing to measure")
    bounds = activ.bbox()
    chip = kdb.Region(bounds.enlarged(int(100 / dbu), int(100 / dbu)))
    pwell = chip - region(PWELL_BLOCK) - region(NWELL)
    nplus = ((activ - (psd + region(NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        raise RuleError("N+ areas outside a well but no substrate tie")

    def covered(distance_um):
        radius = distance_um / dbu
        circle = kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                        round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                              for k in range(CIRCLE_SIDES)])
        return (nplus - ties.minkowski_sum(circle)).is_empty()

    low, high = 0.0, (bounds.width() + bounds.height()) * dbu + 1.0
    if not covered(high):
        raise RuleError("the tie sizing never covers the N+ areas")
    while high - low > RESOLUTION_UM:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return round(high, 3)


def wide_space_violations(dbu, region, rules=WIDE_RULES):
    """Edge pairs closer than the rule's space between a part of a line wider than the rule's
    width and any other shape of its layer, over a parallel run above the rule's run. Parts of
    one merged shape facing each other (a notch) are not counted. Returns {rule name: count}."""
    counts = {}
    for name, width, space, run in rules:
        metal = region(METALS[name])
        half = int(math.floor(width / dbu / 2)) + 1
        wide = metal.sized(-half).sized(half) & metal
        found = 0
        for shape in metal.each():
            own = kdb.Region(shape)
            own_wide = wide & own
            if own_wide.is_empty():
                continue
            others = metal - own
            pairs = own_wide.separation_check(others, int(round(space / dbu)), False, kdb.Metrics.Projection, None,
                                              int(round(run / dbu)) + 1, None)
            found += pairs.count()
        counts[f"{name} wider than {width:g} um, {space:g} um over {run:g} um"] = found
    return counts


def measure(path, cell=None):
    dbu, top, region = load(path, cell)
    metal = kdb.Region()
    for layer in METALS.values():
        metal += region(layer)
    if metal.is_empty():
        raise RuleError(f"{path} ({top}) has no metal: nothing to measure")
    distance = tie_distance(dbu, region)
    counts = wide_space_violations(dbu, region)
    return top, distance, counts


def check_netlist(path, cell):
    """The netlist extracted from the same layout must hold the measured cell, so that the
    figures belong to the circuit that is simulated."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no netlist at {path}")
    names = [line.split()[1].lower() for line in path.read_text().splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if cell.lower() not in names:
        raise RuleError(f"{path} holds no subcircuit {cell}")


def main(argv, environment=os.environ):
    if not 1 <= len(argv) <= 2:
        print("usage: python3 -m lasrc.rules LAYOUT.gds [CELL]", file=sys.stderr)
        return 2
    try:
        top, distance, counts = measure(*argv)
        if environment.get("SIGNOFF_NETLIST"):
            check_netlist(environment["SIGNOFF_NETLIST"], top)
            print(f"{top} is in {environment['SIGNOFF_NETLIST']}")
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"measured {top} in {argv[0]}")
    for rule, count in counts.items():
        print(f"  {rule}: {count}")
    print(f"lu_b_max_um = {distance:.3f}")
    print(f"wide_space_violations = {sum(counts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
