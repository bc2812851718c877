import sys

import klayout.db as db


def main(src, dst):
    layout = db.Layout()
    layout.read(src)
    extblock = layout.layer(111, 0)
    poly = layout.layer(5, 0)
    polyres = layout.layer(128, 0)
    done = 0
    # Magic's GDS leaves out the EXTBlock over its rppd cells, which the kit's LVS deck needs to see the
    # resistor. Each rppd cell gets one box over its GatPoly and PolyRes shapes.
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
