"""npn13G2 in the extraction (verify/pex.py, R and RC modes): kpex's tech has no EmWind layer and
refuses the npn's front end, so the cell is extracted from a copy with the npn front-end layers
stripped inside TRANS (npn_prep), and each npn is put back on the extracted Metal1 nodes of its
terminals with its contacts' resistance from kpex's own figures (npn_restore)."""
import glob
import math
import os
import re
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KPEX = os.environ.get("KPEX", str(ROOT / "kpex/bin/kpex"))

# npn13G2 front-end layers (GDS layer, datatype) that the stripped copy loses inside TRANS
NPN_TRANS, NPN_EMWIND, NPN_CONT, NPN_NSDBLOCK, NPN_METAL1 = (26, 0), (33, 0), (6, 0), (7, 21), (8, 0)
NPN_STRIP = [(1, 0), (1, 20), (5, 0), (6, 0), (7, 0), (7, 21), (14, 0), (33, 0), (156, 0), (26, 0)]
NPN_MAX_STUB_UM = 5.0  # a Metal1 stub of 5 um is < 4.3 ohm even at the 0.16 um minimum width


def npn_prep(gds, out_gds, out_json):
    """(Runs under kpex's Python, which has klayout.) Writes the stripped copy and the npn terminals."""
    import json
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    dbu = ly.dbu

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()

    trans, emw, cont, nsdb, m1 = (region(x) for x in (NPN_TRANS, NPN_EMWIND, NPN_CONT, NPN_NSDBLOCK, NPN_METAL1))
    trans.merge()
    m1.merge()
    devices = []
    for tp in trans.each():
        tr = db.Region(tp)
        e = (emw & tr)
        if e.is_empty():
            continue  # a TRANS region without emitter window is no npn13G2
        sides = sorted({tuple(sorted((b.width(), b.height()))) for b in (p.bbox() for p in e.each())})
        if len(sides) != 1:
            raise RuntimeError(f"npn at {tp.bbox()}: emitter windows of different sizes {sides}")
        we, le = sides[0][0] * dbu, sides[0][1] * dbu
        c_all = cont & tr
        terms = {"C": c_all - nsdb, "B": c_all & nsdb, "E": e}
        dev = {"box": [v * dbu for v in (tp.bbox().left, tp.bbox().bottom, tp.bbox().right, tp.bbox().top)],
               "le": round(le, 6), "we": round(we, 6), "nx": e.count(), "terms": {}}
        for t, r in terms.items():
            if r.is_empty():
                raise RuntimeError(f"npn at {tp.bbox()}: no shapes for terminal {t}")
            c = r.bbox().center()
            polys = [[(pt.x * dbu, pt.y * dbu) for pt in p.each_point_hull()] for p in m1.interacting(r).each()]
            dev["terms"][t] = {"x": c.x * dbu, "y": c.y * dbu, "m1": polys,
                               "cont_areas": [p.area() * dbu * dbu for p in r.each()] if t != "E" else []}
        devices.append(dev)
    strip = trans.dup()
    for ld in NPN_STRIP:
        li = ly.find_layer(*ld)
        if li is None:
            continue
        src = db.Region(top.begin_shapes_rec(li))
        keep = [p.dup() for p in (src - strip).each()]  # plain polygons, before the shapes are cleared
        for c in ly.each_cell():
            c.shapes(li).clear()
        for p in keep:
            top.shapes(li).insert(p)
    ly.write(str(out_gds))
    Path(out_json).write_text(json.dumps(devices))
    return devices


def rdb_nodes(rdb_gz):
    """{net: [(node name as in the report text, layer, x, y)]} from kpex's report database."""
    import gzip
    text = gzip.open(rdb_gz, "rt", errors="replace").read()
    res = defaultdict(list)
    pat = re.compile(r"<category>'\[R\] Extraction Result'\.Networks\.'Net ([^']*)'\.Nodes\.'\[[^\]]*\] [^']*, layer (\w+)'"
                     r"</category>.*?<value>polygon: \(([^)]*)\)</value>\s*<value>\[#net\] text: ([^<]*)</value>", re.S)
    for m in pat.finditer(text):
        net, layer, poly, name = m.groups()
        pts = [tuple(map(float, q.split(","))) for q in poly.split(";")]
        res[net].append((name.strip(), layer, sum(p[0] for p in pts) / len(pts), sum(p[1] for p in pts) / len(pts)))
    return res


def _inside(poly, x, y):
    n, ins = len(poly), False
    for i in range(n):
        (x1, y1), (x2, y2) = poly[i], poly[(i + 1) % n]
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            ins = not ins
    return ins


def _on_poly(poly, x, y, tol=0.002):
    return any(_inside(poly, x + dx, y + dy) for dx in (-tol, 0, tol) for dy in (-tol, 0, tol))


def contact_figures():
    """kpex's contact resistance (ohm a contact) and contact width (um) of its tech info."""
    import json
    hits = glob.glob(str(Path(KPEX).parent.parent / "lib/python3*/site-packages/klayout_pex_protobuf/ihp-sg13g2_tech.pb.json"))
    if not hits:
        raise RuntimeError("no ihp-sg13g2_tech.pb.json in kpex's venv")
    d = json.loads(Path(hits[0]).read_text())
    r = {c["contact_name"]: c["resistance"] / 1000 for c in d["process_parasitics"]["resistance"]["contacts"]}
    widths = {}

    def walk(o):
        if isinstance(o, dict):
            if "name" in o and "width" in o and o["name"] in r:
                widths[o["name"]] = o["width"]
            for v in o.values():
                walk(v)
        elif isinstance(o, list):
            for v in o:
                walk(v)
    walk(d)
    return {"C": (r["cont_nsd_con"], widths["cont_nsd_con"]), "B": (r["cont_psd_con"], widths["cont_psd_con"])}


def npn_restore(body, devices, nodes):
    """Adds the npn devices (and their contact resistors) to an extracted body; returns (body, report)."""
    tokens = {t for ln in body for t in ln.split()[1:] if "=" not in t}
    by_plain = {t.replace("\\", ""): t for t in tokens}
    bulks = defaultdict(int)
    for ln in body:
        t = [x for x in ln.split() if "=" not in x]
        if t[0][0].upper() == "X" and t[-1].lower() in ("sg13_hv_nmos", "sg13_lv_nmos"):
            bulks[t[4]] += 1
        elif t[0][0].upper() == "X" and t[-1].lower() == "rppd":
            bulks[t[3]] += 1
    if not bulks:
        raise RuntimeError("npn restore: no nmos/rppd bulk to take the substrate node from")
    sub = max(bulks, key=bulks.get)
    cf = contact_figures()
    m1_nodes = [(net, n) for net, ns in nodes.items() for n in ns if n[1] == "Metal1"]
    extra, report = [], []
    for k, dev in enumerate(devices, 1):
        ends = {}
        for t in ("C", "B", "E"):
            term = dev["terms"][t]
            x, y = term["x"], term["y"]
            # (the netlist leaves out some of the report's nodes: only those it has are candidates)
            cand = [(math.hypot(n[2] - x, n[3] - y), net, n) for net, n in m1_nodes
                    if n[0] in by_plain and any(_on_poly(p, n[2], n[3]) for p in term["m1"])]
            if not cand:
                raise RuntimeError(f"npn {k} at {dev['box']}: no extracted Metal1 node on terminal {t}'s metal")
            d, net, n = min(cand, key=lambda c: c[0])
            if d > NPN_MAX_STUB_UM:
                raise RuntimeError(f"npn {k} terminal {t}: nearest node {n[0]} is {d:.2f} um away (> {NPN_MAX_STUB_UM})")
            tok = by_plain.get(n[0])
            if tok is None:
                raise RuntimeError(f"npn {k} terminal {t}: node {n[0]} of the report is not in the netlist")
            node = tok
            if t in ("B", "C"):
                rc, w = cf[t]
                g = sum(a / (rc * w * w) for a in term["cont_areas"])
                node = f"{tok.split('.')[0]}.npn{k}_{t}"  # keeps the net's prefix, like kpex's nodes
                extra.append(f"Rnpn{k}_{t} {tok} {node} {1 / g:.6g}")
            ends[t] = (node, net, d, tok)
        extra.append(f"Xnpn{k} {ends['C'][0]} {ends['B'][0]} {ends['E'][0]} {sub} npn13G2 "
                     f"le={dev['le'] * 1e-6:.6g} we={dev['we'] * 1e-6:.6g} Nx={dev['nx']} m=1")
        report.append(f"* npn {k} at ({dev['box'][0]:.3f},{dev['box'][1]:.3f}): " + ", ".join(
            f"{t} net {ends[t][1]} node {ends[t][3]} ({ends[t][2]:.2f} um)" for t in ("C", "B", "E")) + f", S {sub}")
    return body + extra, report
