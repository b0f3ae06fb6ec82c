# Add EXTBlock to rppd resistors in a GDS from Magic

import sys

import klayout.db as kdb

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

ENCLOSURE_UM = 0.18
CLOSE_UM = 0.16


def main(path):
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"error: {path} has {len(tops)} top cells", file=sys.stderr)
        return 1
    top = tops[0]
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)).merged()

    bodies = region(POLYRES)
    if bodies.is_empty():
        print(f"{path}: no resistor, nothing added")
        return 0

    # Cover each body with its heads, grown by the enclosure, and close the
    # gaps between neighbours, which the space rule would refuse.
    resistors = (region(POLY).interacting(bodies) + bodies).merged()
    close = int(round(CLOSE_UM / dbu))
    block = resistors.sized(int(round(ENCLOSURE_UM / dbu))).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"{path}: EXTBlock over {bodies.count()} resistor bodies")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 layout/extblock.py LAYOUT.gds", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
