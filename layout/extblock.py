"""Add EXTBlock (111/0) over each rppd's body and heads, which Magic leaves out of its GDS.

Usage: $PYTHON_EXE layout/extblock.py IN.gds OUT.gds
Every cell whose name starts with 'rppd' (Magic's generated rppd) gets one 111/0 box over the bounding box of
its GatPoly (5/0) and PolyRes (128/0) shapes; the kit's LVS deck needs it to see the resistor.
"""
import sys

import klayout.db as db


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    extblock = layout.layer(111, 0)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    done = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        box = db.Box()
        for layer in (poly, polyres):
            box += cell.bbox_per_layer(layer)
        if box.empty():
            continue
        cell.shapes(extblock).insert(box)
        done += 1
    if not done:
        sys.exit("extblock: no rppd cell found in " + src)
    layout.write(dst)
    print(f"extblock: EXTBlock added to {done} rppd cells -> {dst}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
