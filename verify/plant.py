#!/usr/bin/env python3
"""Planted layout faults, for the tests that prove LVS and DRC catch them.

    $PYTHON_EXE verify/plant.py short IN.gds OUT.gds NET1 NET2 LAYER/DT
    $PYTHON_EXE verify/plant.py open IN.gds OUT.gds LAYER/DT

short: a rectangle on LAYER/DT from the pin of NET1 to the pin of NET2 (the pins are the texts
       of the nets on that layer's text purpose, x/25, and the shapes under them), so the two
       nets become one (for example the pad shorted to VDD on Metal5).
open:  every shape on LAYER/DT removed (for example every Via4: the nets that change metal
       there, such as PAD's Metal5 strap onto its Metal4 trunk, are cut).
wrap:  (`plant.py wrap IN.gds OUT.gds NAME`) the top cell, unflattened, placed by a reference
       turned by 90° in a new top cell NAME: a fault inside a sub-cell, for the DRC driver's
       check that a violation in a block's primitive is counted against the block.

For short and open the top cell is flattened first; the written cell keeps its name, so OUT.gds
is compared with the same CDL as IN.gds.
"""
import sys

import klayout.db as kdb


def layer_of(spec):
    l, d = spec.split("/")
    return int(l), int(d)


def pin_box(top, layout, net, layer):
    """The box of the shape under the text `net` on layer's text purpose (x/25)."""
    li = layout.layer(layer[0], layer[1])
    ti = layout.layer(layer[0], 25)
    shapes = kdb.Region(top.begin_shapes_rec(li))
    for t in top.each_shape(ti):
        if t.is_text() and t.text_string == net:
            p = kdb.Point(t.text_pos.x, t.text_pos.y)
            hit = shapes.interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1)))
            if not hit.is_empty():
                return hit.bbox()
    raise SystemExit(f"no pin {net} on {layer[0]}/{layer[1]}")


def main(argv):
    op, src, dst = argv[0], argv[1], argv[2]
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    if op == "wrap":
        wrapper = ly.create_cell(argv[3])
        wrapper.insert(kdb.CellInstArray(top.cell_index(), kdb.Trans(kdb.Trans.R90, 0, 0)))
        ly.write(dst)
        return 0
    top.flatten(True)
    if op == "short":
        net1, net2, layer = argv[3], argv[4], layer_of(argv[5])
        a, b = pin_box(top, ly, net1, layer), pin_box(top, ly, net2, layer)
        # A bar from the centre of one pin to the centre of the other (an L if they are not
        # aligned): at least the layer's width, well within the two pins.
        w = 2000
        ca, cb = a.center(), b.center()
        li = ly.layer(*layer)
        top.shapes(li).insert(kdb.Box(min(ca.x, cb.x) - w // 2, ca.y - w // 2, max(ca.x, cb.x) + w // 2, ca.y + w // 2))
        top.shapes(li).insert(kdb.Box(cb.x - w // 2, min(ca.y, cb.y) - w // 2, cb.x + w // 2, max(ca.y, cb.y) + w // 2))
    elif op == "open":
        layer = layer_of(argv[3])
        top.shapes(ly.layer(*layer)).clear()
    else:
        raise SystemExit(__doc__)
    ly.write(dst)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
