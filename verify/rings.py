#!/usr/bin/env python3
"""Closed-ring check: counts the closed tie rings of each cell.

    $PYTHON_EXE verify/rings.py CELL.gds [CELL.gds ...]
    $PYTHON_EXE verify/rings.py --cut-open IN.gds OUT.gds     (planted fault for the tests)

A tie ring is closed when its merged tie Activ forms a polygon with a hole around the enclosed
devices, and the Metal1 over that Activ is closed as well. Prints 'CELL: activ_rings=N metal1_rings=M'; the tests compare
N and M with the rings each primitive draws (one per guard ring).
"""
import sys

import klayout.db as kdb

ACTIV, METAL1 = (1, 0), (8, 0)


def rings(layout, cell):
    """(closed Activ rings, those whose Metal1 is closed over them too)."""
    activ = kdb.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
    m1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    n_activ = n_m1 = 0
    for p in activ.each():
        if p.holes() == 0:
            continue
        n_activ += 1
        on_ring = (m1 & kdb.Region(p)).merged()
        n_m1 += any(q.holes() > 0 for q in on_ring.each())
    return n_activ, n_m1


def cut_open(src, dst):
    """Planted fault: a copy of src with a gap cut through the bottom side of every ring."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    bb = top.bbox()
    cx = bb.center().x
    gap = kdb.Region(kdb.Box(cx - 100, bb.bottom - 10, cx + 100, bb.center().y))
    for lp in (ACTIV, METAL1):
        li = ly.layer(*lp)
        region = kdb.Region(top.begin_shapes_rec(li)) - gap
        top.flatten(True)
        top.shapes(li).clear()
        top.shapes(li).insert(region)
    ly.write(dst)


def main(paths):
    if paths and paths[0] == "--cut-open":
        cut_open(paths[1], paths[2])
        return 0
    for path in paths:
        ly = kdb.Layout()
        ly.read(path)
        top = ly.top_cell()
        a, m = rings(ly, top)
        print(f"{top.name}: activ_rings={a} metal1_rings={m}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
