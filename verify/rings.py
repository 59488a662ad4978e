#!/usr/bin/env python3
"""Guard-ring check: every tie ring is closed, and connected through metal to the pin of its net.

    $PYTHON_EXE verify/rings.py CELL.gds [CELL.gds ...] [--expect NET,NET]
    $PYTHON_EXE verify/rings.py --cut-open IN.gds OUT.gds     (planted fault: a gap in every ring)
    $PYTHON_EXE verify/rings.py --cut-strap IN.gds OUT.gds    (planted fault: every pin cut off)
    $PYTHON_EXE verify/rings.py --strap-to-rail IN.gds OUT.gds  (test case: pins moved to a rail)

A tie ring is closed when its merged tie Activ forms a polygon with a hole around the enclosed
devices, and the Metal1 over that Activ is closed as well. LVS cannot see a ring that is cut off
from its net (a tie ring is no device), so each ring's net is then traced: from the ring's own
Activ through Cont to Metal1, Via1, Metal2, Via2, Metal3, Via3, Metal4, Via4 and Metal5
(LayoutToNetlist) and on through TopVia1, TopMetal1, TopVia2 and TopMetal2, and named by the
pin texts (8/25, 10/25, 30/25, 50/25, 67/25, 126/25, 134/25) it reaches. Only the ring's Activ conducts here: other Activ
(a MOS strip) would join nets that only a device joins.

Prints 'CELL: activ_rings=N metal1_rings=M ring_nets=A,VDD' and a line per ring with the net it
reaches ('-' for none). Exits 1 if a ring reaches no pin, or, with --expect, if the rings' nets
are not exactly the expected ones.
"""
import sys

import klayout.db as kdb

ACTIV, CONT, METAL1 = (1, 0), (6, 0), (8, 0)
# (metal, its pin text, the cut above it)
# Metal1..Metal5, TopMetal1, TopMetal2 with Via1..Via4, TopVia1, TopVia2: a block (pad33)
# straps rings to its rails on Metal3 and up.
METALS = [
    ((8, 0), (8, 25), (19, 0)),
    ((10, 0), (10, 25), (29, 0)),
    ((30, 0), (30, 25), (49, 0)),
    ((50, 0), (50, 25), (66, 0)),
    ((67, 0), (67, 25), (125, 0)),
    ((126, 0), (126, 25), (133, 0)),
    ((134, 0), (134, 25), None),
]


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


def ring_nets(layout, cell):
    """[(ring box, net name or None)] for every closed Activ ring, traced through metal."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    ring = l2n.make_layer(layout.layer(*ACTIV), "activ").merged().with_holes(1, None, False)
    l2n.register(ring, "ring")
    cont = l2n.make_layer(layout.layer(*CONT), "cont")
    l2n.connect(ring)
    l2n.connect(cont)
    l2n.connect(ring, cont)
    below = cont
    for k, (metal, text, cut) in enumerate(METALS):
        m = l2n.make_layer(layout.layer(*metal), f"m{k}")
        t = l2n.make_text_layer(layout.layer(*text), f"t{k}")
        l2n.connect(m)
        l2n.connect(m, below)
        l2n.connect(m, t)
        if cut:
            below = l2n.make_layer(layout.layer(*cut), f"v{k}")
            l2n.connect(below)
            l2n.connect(m, below)
    l2n.extract_netlist()
    out = []
    for p in ring.each():
        box = p.bbox()
        # A point on the ring's left side, half way up (the ring's outline is a rectangle).
        pt = kdb.Point(box.left + 1, box.center().y)
        net = l2n.probe_net(ring, kdb.DPoint(pt.x * layout.dbu, pt.y * layout.dbu))
        name = net.name if net is not None and net.name else None
        out.append((box, name))
    return out


def isolate(ly, top, region, layers):
    """Replaces the shapes of `layers` in the flattened `top` by themselves minus `region`."""
    top.flatten(True)
    for lp in layers:
        li = ly.layer(*lp)
        # Taken out as polygons before the layer is cleared: a region read from a layer may
        # still refer to the layer's shapes (KLayout's original-layer regions).
        rest = list((kdb.Region(top.begin_shapes_rec(li)) - region).each())
        top.shapes(li).clear()
        for p in rest:
            top.shapes(li).insert(p)


def cut_open(src, dst):
    """Planted fault: a copy of src with a gap cut through the bottom side of every ring."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    bb = top.bbox()
    cx = bb.center().x
    gap = kdb.Region(kdb.Box(cx - 100, bb.bottom - 10, cx + 100, bb.center().y))
    isolate(ly, top, gap, (ACTIV, METAL1))
    ly.write(dst)


def cut_strap(src, dst):
    """Planted fault: every pin text left on an island of its metal, 0.6 µm across, with a
    0.25 µm moat around it and no cut under or over it: whatever metal joined a ring to its pin
    (the ring's own side, or a strap to a rail) no longer does."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    top.flatten(True)
    for k, (metal, text, cut) in enumerate(METALS):
        islands, moats = kdb.Region(), kdb.Region()
        for s in top.shapes(ly.layer(*text)).each():
            if s.is_text():
                p = s.text.trans.disp
                islands.insert(kdb.Box(p.x - 300, p.y - 300, p.x + 300, p.y + 300))
                moats.insert(kdb.Box(p.x - 550, p.y - 550, p.x + 550, p.y + 550))
        moat = moats - islands
        isolate(ly, top, moat, (metal,))
        under = CONT if k == 0 else METALS[k - 1][2]
        isolate(ly, top, moats, [c for c in (under, cut) if c])
    ly.write(dst)


def strap_to_rail(src, dst):
    """Test geometry for the harder case, a ring whose pin is elsewhere: every Metal1 pin text
    moves beyond the cell, to the end of a Metal3 strap joined to the point it labelled by a
    Via1, a Metal2 pad and a Via2."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    top.flatten(True)
    bb = top.bbox()
    texts = ly.layer(8, 25)
    shapes = {lp: top.shapes(ly.layer(*lp)) for lp in ((19, 0), (10, 0), (29, 0), (30, 0))}
    for k, s in enumerate(list(top.shapes(texts).each())):
        p, net = s.text.trans.disp, s.text.string
        top.shapes(texts).erase(s)
        for cut in ((19, 0), (29, 0)):
            shapes[cut].insert(kdb.Box(p.x - 95, p.y - 95, p.x + 95, p.y + 95))
        shapes[(10, 0)].insert(kdb.Box(p.x - 300, p.y - 300, p.x + 300, p.y + 300))
        # The strap runs left at the text's own height (rings' texts differ in height) to
        # beyond the cell, where the text now sits at its end.
        x = bb.left - 3000 - 2000 * k
        shapes[(30, 0)].insert(kdb.Box(x, p.y - 300, p.x + 300, p.y + 300))
        top.shapes(ly.layer(30, 25)).insert(kdb.Text(net, kdb.Trans(kdb.Point(x + 300, p.y))))
    ly.write(dst)


def main(argv):
    faults = (("--cut-open", cut_open), ("--cut-strap", cut_strap), ("--strap-to-rail", strap_to_rail))
    for fault, fn in faults:
        if argv and argv[0] == fault:
            fn(argv[1], argv[2])
            return 0
    expect = None
    if "--expect" in argv:
        i = argv.index("--expect")
        expect = sorted(argv[i + 1].split(","))
        argv = argv[:i] + argv[i + 2:]
    ok = True
    for path in argv:
        ly = kdb.Layout()
        ly.read(path)
        top = ly.top_cell()
        a, m = rings(ly, top)
        traced = ring_nets(ly, top)
        names = [n or "-" for _, n in traced]
        print(f"{top.name}: activ_rings={a} metal1_rings={m} ring_nets={','.join(sorted(names))}")
        for box, n in traced:
            d = box.to_dtype(ly.dbu)
            print(f"  ring {d.width():.2f} x {d.height():.2f} um at ({d.left:.2f}, {d.bottom:.2f}): net {n or '- (reaches no pin)'}")
        ok &= all(traced_n for _, traced_n in traced)
        if expect is not None:
            ok &= sorted(names) == expect
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
