# Magic's GDS has no EXTBlock (111/0) over an rppd, and the kit's LVS deck sees
# no resistor without it. The block covers the resistor's poly grown by 0.18 um,
# as Magic's own output rule for the layer would draw it.
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(path_in, path_out):
    layout = db.Layout()
    layout.read(path_in)
    poly = layout.find_layer(*POLY)
    polyres = layout.find_layer(*POLYRES)
    if poly is None or polyres is None:
        raise SystemExit(f"{path_in}: no rppd found (layers 5/0 and 128/0)")
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        shapes = (heads + bodies).merged()
        cell.shapes(block).insert(shapes.sized(grow).merged())
        count += bodies.count()
    if count == 0:
        raise SystemExit(f"{path_in}: no rppd body found")
    layout.write(path_out)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    print(f"extblock: {add_extblock(sys.argv[1], sys.argv[2])} rppd bodies covered")
