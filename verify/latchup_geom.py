#!/usr/bin/env python3
"""Latch-up geometry read back from a drawn pad cell: the primary diodes' fingers, the ties that
shunt their wells, the outer rings, and the distances the parasitic pnpn runs over, measured on
the GDS (not taken from the generator's fields). `olguard hand --latchup-geom OUT.json` turns it
into the lumped circuit's figures (src/hand/measured.rs).

    $PYTHON_EXE verify/latchup_geom.py CELL.gds OUT.json
    $PYTHON_EXE verify/latchup_geom.py --taps-away IN.gds OUT.gds   (planted fault, below)

Layers (kit LVS derivations): a diode finger is Activ under Recog.diode (99/31); p+ in NWell is a
p+ diode finger, n+ outside NWell an n+ one. A tie is Activ outside Recog.diode that no gate poly
crosses: p+ (under pSD) outside NWell ties the pwell to VSS, n+ (outside pSD) inside NWell ties
the NWell to VDD. The primary diodes are, of each polarity, the finger cluster of the largest
junction area (fingers within 5 um of each other).

Measured, per primary diode (the finger's long axis is its length): fingers, w, l, finger pitch;
teeth (ties between the fingers) and their gap to the finger edge; the distance from the finger
array to the nearest tie of the right kind beside each long side and beyond each end, searched
out to 50 um (none: null), and that tie's width (the p+ diode's ties only in the NWell of its
fingers); whether an outer ring of the opposite kind surrounds it (an NWell ring with n+ ties
around the n+ diode, a p+ tie ring around the p+ diode's NWell). For the path: the lateral npn's
base (n+ finger edge to the nearest NWell), the pwell link (the p+ diode's NWell to the nearest
n+ finger), and the spacing between the two diodes' outer edges.

--taps-away: the planted fault "taps moved away", in the layout: the primary diodes' teeth and
tie rings and both outer rings (their Activ, and the NWell of the n+ diode's outer ring) are
removed from the flattened cell, the fingers keep their places, so the wells are tied only by
whatever tie is next (the neighbouring parts' rings, or none within reach).
"""
import json
import sys

import klayout.db as kdb

ACTIV, PSD, NWELL, GATPOLY, RECOG = (1, 0), (14, 0), (31, 0), (5, 0), (99, 31)
DBU_UM = 1e-3
REACH = 50_000  # nm: how far the tie search looks from the array
CLUSTER = 5_000  # nm: fingers this close belong to one diode


def region(ly, top, spec):
    return kdb.Region(top.begin_shapes_rec(ly.layer(*spec))).merged()


class Cell:
    def __init__(self, ly, top):
        self.activ, self.psd, self.nwell = region(ly, top, ACTIV), region(ly, top, PSD), region(ly, top, NWELL)
        poly, recog = region(ly, top, GATPOLY), region(ly, top, RECOG)
        self.fingers = (self.activ & recog).merged()
        ties = (self.activ - recog).merged()
        ties = ties.not_interacting(poly)
        self.p_ties = ((ties & self.psd) - self.nwell).merged()
        self.n_ties = ((ties - self.psd) & self.nwell).merged()


def clusters(fingers):
    """Fingers grouped by proximity: [[Box, ...], ...]."""
    boxes = [p.bbox() for p in fingers.each()]
    groups = []
    for b in boxes:
        hit = [g for g in groups if any(b.enlarged(CLUSTER, CLUSTER).overlaps(x) for x in g)]
        merged = [b] + [x for g in hit for x in g]
        groups = [g for g in groups if g not in hit] + [merged]
    return groups


def primary(cell):
    """(n+ finger boxes, p+ finger boxes) of the two primary diodes."""
    out = {}
    for g in clusters(cell.fingers):
        in_nw = not (cell.nwell & kdb.Region(g[0])).is_empty()
        key = "p" if in_nw else "n"
        area = sum(b.area() for b in g)
        if key not in out or area > out[key][0]:
            out[key] = (area, sorted(g, key=lambda b: (b.left, b.bottom)))
    if set(out) != {"n", "p"}:
        raise SystemExit("no primary diode pair found (Recog.diode fingers of both kinds)")
    return out["n"][1], out["p"][1]


def bbox_of(boxes):
    b = kdb.Box()
    for x in boxes:
        b += x
    return b


def grow_until(src, other, limit=REACH):
    """Smallest distance d (nm, 5 nm resolution) at which `src` sized by d touches `other`, or
    None beyond `limit`."""
    if not (src & other).is_empty():
        return 0
    if (src.sized(limit) & other).is_empty():
        return None
    lo, hi = 0, limit
    while hi - lo > 5:
        mid = (lo + hi) // 2
        if (src.sized(mid) & other).is_empty():
            lo = mid
        else:
            hi = mid
    return hi


def diode_geom(fingers, ties):
    """One diode's measured taps (µm) from its finger boxes and the ties that may shunt it."""
    arr = bbox_of(fingers)
    f0 = fingers[0]
    vertical = f0.height() >= f0.width()
    w = (f0.width() if vertical else f0.height()) * DBU_UM
    l = (f0.height() if vertical else f0.width()) * DBU_UM
    fs = sorted(fingers, key=lambda b: b.left if vertical else b.bottom)
    pitch = ((fs[1].left - fs[0].left) if vertical else (fs[1].bottom - fs[0].bottom)) * DBU_UM if len(fs) > 1 else 0.0
    teeth, gaps = True, []
    for a, b in zip(fs, fs[1:]):
        between = kdb.Box(a.right, a.bottom, b.left, a.top) if vertical else kdb.Box(a.left, a.top, a.right, b.bottom)
        t = ties & kdb.Region(between)
        if t.is_empty():
            teeth = False
            continue
        tb = t.bbox()
        gaps.append(min(tb.left - a.right, b.left - tb.right) if vertical else min(tb.bottom - a.top, b.bottom - tb.top))
    teeth = teeth and len(fs) > 1
    # Strips beside each long side and beyond each end, as wide as the array
    if vertical:
        strips = [kdb.Box(arr.left - REACH, arr.bottom, arr.left, arr.top), kdb.Box(arr.right, arr.bottom, arr.right + REACH, arr.top),
                  kdb.Box(arr.left, arr.bottom - REACH, arr.right, arr.bottom), kdb.Box(arr.left, arr.top, arr.right, arr.top + REACH)]
    else:
        strips = [kdb.Box(arr.left, arr.bottom - REACH, arr.right, arr.bottom), kdb.Box(arr.left, arr.top, arr.right, arr.top + REACH),
                  kdb.Box(arr.left - REACH, arr.bottom, arr.left, arr.top), kdb.Box(arr.right, arr.bottom, arr.right + REACH, arr.top)]
    dirs = ("left", "right", "bottom", "top") if vertical else ("bottom", "top", "left", "right")
    dist = {"left": lambda b: arr.left - b.right, "right": lambda b: b.left - arr.right,
            "bottom": lambda b: arr.bottom - b.top, "top": lambda b: b.bottom - arr.top}
    # beyond the ends, the teeth (which run into the ring there) are not the end's tie
    cols = kdb.Region()
    for a, b in zip(fs, fs[1:]):
        cols.insert(kdb.Box(a.right, arr.bottom - REACH, b.left, arr.top + REACH) if vertical
                    else kdb.Box(arr.left - REACH, a.top, arr.right + REACH, b.bottom))
    sides, widths = [], []
    for k, s in enumerate(strips):
        t = ((ties - cols) if k >= 2 else ties) & kdb.Region(s)
        if t.is_empty():
            sides.append(None)
            continue
        # the nearest piece: the one whose edge is closest to the array
        d, b = min(((dist[dirs[k]](p.bbox()), p.bbox()) for p in t.each()), key=lambda x: x[0])
        sides.append(max(d, 0) * DBU_UM)
        widths.append((b.width() if dirs[k] in ("left", "right") else b.height()) * DBU_UM)
    return {"fingers": len(fs), "w_um": w, "l_um": l, "pitch_um": pitch, "teeth": teeth,
            "gap_um": (min(gaps) * DBU_UM) if teeth else 0.0, "sides_um": sides,
            "tap_w_um": min(widths) if widths else 0.0, "array": arr}


def holes_around(poly, box):
    """Does polygon `poly` have a hole whose box contains `box`?"""
    for h in range(poly.holes()):
        hb = kdb.Polygon(list(poly.each_point_hole(h))).bbox()
        if hb.contains(box.p1) and hb.contains(box.p2):
            return True
    return False


def measure(gds):
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.top_cell()
    cell = Cell(ly, top)
    nf, pf = primary(cell)
    # the p+ diode's NWell, and only the n+ ties in it shunt it
    p_well = cell.nwell.interacting(kdb.Region(pf[0]))
    n = diode_geom(nf, cell.p_ties)
    p = diode_geom(pf, cell.n_ties & p_well)
    # outer rings: an NWell ring with n+ ties around the n+ diode; a p+ tie ring around the p+
    # diode's NWell
    n_outer = [q for q in cell.nwell.each() if holes_around(q, n["array"])
               and not (cell.n_ties & kdb.Region(q)).is_empty()]
    p_outer = [q for q in cell.p_ties.each() if holes_around(q, p_well.bbox())]
    n["outer_ring"], p["outer_ring"] = bool(n_outer), bool(p_outer)
    # inner rings: the tie polygon around each array
    n_inner = [q for q in cell.p_ties.each() if holes_around(q, n["array"])]
    p_inner = [q for q in cell.n_ties.each() if holes_around(q, p["array"])]
    # outer edges: outer ring, else inner ring (n+) / NWell (p+), else the fingers
    n_edge = (n_outer[0].bbox() if n_outer else n_inner[0].bbox() if n_inner else n["array"])
    p_edge = (p_outer[0].bbox() if p_outer else p_well.bbox())
    spacing = max(p_edge.bottom - n_edge.top, n_edge.bottom - p_edge.top, p_edge.left - n_edge.right, n_edge.left - p_edge.right)
    nreg = kdb.Region()
    for b in nf:
        nreg.insert(b)
    base = grow_until(nreg, cell.nwell)
    link = grow_until(p_well, nreg)
    for d in (n, p):
        d.pop("array")
    return {"n": n, "p": p, "spacing_um": spacing * DBU_UM,
            "npn_base_um": (base if base is not None else REACH) * DBU_UM,
            "link_um": (link if link is not None else REACH) * DBU_UM}


def taps_away(src, dst):
    """The planted fault: the primary diodes' teeth, tie rings and outer rings removed."""
    ly = kdb.Layout()
    ly.read(src)
    top = ly.top_cell()
    top.flatten(True)
    cell = Cell(ly, top)
    nf, pf = primary(cell)
    narr, parr = kdb.Region(bbox_of(nf)), kdb.Region(bbox_of(pf))
    p_well = cell.nwell.interacting(kdb.Region(pf[0]))
    gone = kdb.Region()
    # ties touching or around each array (teeth, inner rings), and the outer rings around them
    for ties, arr in ((cell.p_ties, narr), (cell.n_ties, parr), (cell.n_ties, narr), (cell.p_ties, parr)):
        for q in ties.each():
            b = q.bbox()
            if holes_around(q, arr.bbox()) or holes_around(q, p_well.bbox()) or b.overlaps(arr.bbox()):
                gone.insert(q)
    n_ring_well = [q for q in cell.nwell.each() if holes_around(q, narr.bbox())]
    ai, ni = ly.layer(*ACTIV), ly.layer(*NWELL)
    activ = kdb.Region(top.shapes(ai)) - gone
    nwell = kdb.Region(top.shapes(ni))
    for q in n_ring_well:
        nwell -= kdb.Region(q)
    top.shapes(ai).clear()
    top.shapes(ai).insert(activ)
    top.shapes(ni).clear()
    top.shapes(ni).insert(nwell)
    ly.write(dst)


def main(argv):
    if argv[:1] == ["--taps-away"] and len(argv) == 3:
        taps_away(argv[1], argv[2])
        return 0
    if len(argv) != 2:
        raise SystemExit(__doc__)
    geom = measure(argv[0])
    with open(argv[1], "w") as f:
        json.dump(geom, f, indent=1)
    print(json.dumps(geom))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
