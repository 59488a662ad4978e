"""Sign-off as a worst-case search: figures with their corners, the worst set of each spec row,
spec/worst.csv (what the last full search found) and spec/open.csv (figures not yet met).

A bench returns `Figure`s: the spec row it measures (`key`), the value in the row's unit, the
view (`schematic`: the block's generated SPICE view, with its modelling variants as a corner
field; `extracted`: the klayout-pex extraction; `layout`: read from the drawn cell), the bench
that made it, and the corner as a flat dict of condition fields (MOS/HBT/RES/DIO corner,
temperature, supply, HBM mode, Monte Carlo runs and seed, ...). The corner is what the search
ranks and what the short form reruns, so a bench must be able to run from it again.

The full search (`make main`) runs every bench over its whole condition space; for each (row,
view) it keeps the worst figure and the *worst set*: the corners whose margin lies within
`WORST_SET_BAND` of the row's allowed band from the worst, at most `WORST_SET_MAX`, on each side
of the centre for a ± row. spec/worst.csv records them. The short form (the test suite) reruns
each bench only at the union of its rows' recorded worst sets (`plan()`), and the extracted view
is simulated at the schematic view's worst set.

spec/open.csv lists the figures not yet met (row, block, view, measured, corner, limit, reason,
plan). A figure outside its limit passes the sign-off only while its (row, view) is listed there
and the figure is no worse than the listed one; every other shortfall fails. CI prints the list;
`make release` refuses while it holds a row.
"""
import csv
import io
import os
from dataclasses import dataclass, field
from pathlib import Path

import olguard_spec

ROOT = Path(__file__).resolve().parent.parent
WORST = ROOT / "spec" / "worst.csv"
# OLGUARD_OPEN points the list elsewhere (the tests plant a row in a copy)
OPEN = Path(os.environ.get("OLGUARD_OPEN", ROOT / "spec" / "open.csv"))

# The worst set: corners within 5 % of the row's band of the worst figure (at most 4 a side).
WORST_SET_BAND = 0.05
WORST_SET_MAX = 4
# The extracted view of the full search runs at a wider worst set of the schematic view (within a
# quarter of the band, at most 12 corners a side): the wiring moves figures differently in each
# mode or condition (pad33: the PAD trunk lifts PS and ND, not NS and PD), so the schematic's own
# narrow worst set (often one mode) could miss the extracted view's worst.
EXTRACT_BAND = 0.25
EXTRACT_MAX = 12
# A listed shortfall may drift by this share of the band before it counts as worse than listed
# (the short form and the full search run the same decks; this absorbs solver tolerance only).
OPEN_DRIFT = 0.01

WORST_FIELDS = ["block", "key", "view", "side", "worst", "unit", "margin", "bench", "corner", "worst_set", "figures"]
OPEN_FIELDS = ["key", "block", "view", "measured", "unit", "corner", "limit", "reason", "plan"]


@dataclass
class Figure:
    key: str
    value: float
    view: str
    bench: str
    corner: dict
    label: str = ""
    runs: str = ""  # Monte Carlo: "64 runs seed 8" (the corner holds n and seed too)
    extra: dict = field(default_factory=dict)

    @property
    def cid(self):
        return corner_id(self.corner)


def _fmt(v):
    if isinstance(v, float):
        return f"{v:g}"
    return str(v)


def corner_id(corner):
    """A corner as one canonical string: `k=v` pairs sorted by key, `;`-separated."""
    return ";".join(f"{k}={_fmt(v)}" for k, v in sorted(corner.items()))


def _value(s):
    for t in (int, float):
        try:
            return t(s)
        except ValueError:
            pass
    return s


def parse_corner(cid):
    """corner_id() back to a dict (numbers as numbers)."""
    if not cid:
        return {}
    return {k: _value(v) for k, v in (p.split("=", 1) for p in cid.split(";"))}


def band(row):
    """The width of a row's allowed region, the yardstick for 'near the worst'."""
    if row["op"] == "±":
        centre, pct = row["limit"].rstrip("%").split("±")
        return abs(float(centre) * float(pct) / 100)
    return abs(float(row["limit"])) or 1.0


def side(row, value):
    """Which edge of the limit a figure faces: 'high' or 'low' for a ± row, '' otherwise."""
    if row["op"] != "±":
        return ""
    centre = float(row["limit"].split("±")[0])
    return "high" if value >= centre else "low"


def search(figs, spec=None, set_band=WORST_SET_BAND, set_max=WORST_SET_MAX):
    """Per (block, row, view, side): the worst figure, its margin, the worst set (corners within
    set_band x band of the worst, at most set_max), and the count. Returns a list of dicts in spec
    order."""
    spec = spec or olguard_spec.table()
    groups = {}
    for f in figs:
        row = spec[f.key]
        groups.setdefault((f.key, f.view, side(row, f.value)), []).append(f)
    order = {k: i for i, k in enumerate(spec)}
    views = {"schematic": 0, "extracted": 1, "layout": 2}
    out = []
    for (key, view, sd), fs in sorted(groups.items(), key=lambda g: (order[g[0][0]], views.get(g[0][1], 9), g[0][2])):
        row = spec[key]
        ranked = sorted(fs, key=lambda f: olguard_spec.margin(row, f.value))
        worst = ranked[0]
        m0 = olguard_spec.margin(row, worst.value)
        near, seen = [], set()
        for f in ranked:
            if olguard_spec.margin(row, f.value) > m0 + set_band * band(row) or len(near) >= set_max:
                break
            if (f.bench, f.cid) not in seen:
                seen.add((f.bench, f.cid))
                near.append(f)
        out.append({"block": row.get("block", ""), "key": key, "view": view, "side": sd, "worst": worst,
                    "margin": m0, "set": near, "n": len(fs), "row": row})
    return out


def write_worst(results, path=WORST):
    """spec/worst.csv from a full search (one line per row, view and side)."""
    buf = io.StringIO()
    w = csv.DictWriter(buf, WORST_FIELDS, lineterminator="\n")
    w.writeheader()
    for r in results:
        f = r["worst"]
        w.writerow({"block": r["block"], "key": r["key"], "view": r["view"], "side": r["side"],
                    "worst": f"{f.value:.5g}", "unit": r["row"]["unit"], "margin": f"{r['margin']:+.4g}",
                    "bench": f.bench, "corner": f.cid,
                    "worst_set": " | ".join(f"{g.bench}:{g.cid}" for g in r["set"]), "figures": r["n"]})
    Path(path).write_text(buf.getvalue())


def read_worst(path=WORST):
    if not Path(path).exists():
        return []
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def worst_sets(block=None, path=WORST):
    """{(key, view, side): [(bench, corner dict)]} as the last full search recorded it."""
    out = {}
    for r in read_worst(path):
        if block and r["block"] != block:
            continue
        entries = []
        for item in filter(None, (s.strip() for s in r["worst_set"].split("|"))):
            bench, cid = item.split(":", 1)
            entries.append((bench, parse_corner(cid)))
        out[(r["key"], r["view"], r["side"])] = entries
    return out


def plan(block, view, path=WORST):
    """{bench: [corner dicts]}: where the short form runs `block`'s benches in `view`, the union of
    the worst sets recorded for its rows in that view (no duplicates, in recorded order)."""
    out = {}
    for (key, v, _), entries in worst_sets(block, path).items():
        if v != view:
            continue
        for bench, c in entries:
            lst = out.setdefault(bench, [])
            if c not in lst:
                lst.append(c)
    return out


def short_plan(block, view):
    """The short form's plan of a block's bench call in `view`; the schematic call also makes the
    layout rows' figures, so it carries their plan too."""
    p = plan(block, view)
    if view == "schematic":
        for bench, cs in plan(block, "layout").items():
            p.setdefault(bench, []).extend(c for c in cs if c not in p.get(bench, []))
    return p


def holds_all(figs, key):
    """olguard_spec.holds() on every figure of row `key` (each printed); False if any FAILs or
    the row has no figure at all."""
    rows = [f for f in figs if f.key == key]
    if not rows:
        print(f"{key}: no figure")
        return False
    ok = True
    for f in rows:
        ok &= olguard_spec.holds(key, f.value, f.label + (f" ({f.runs})" if f.runs else ""), f.view)
    return ok


def plan_from(figs, block, view_from="schematic"):
    """Where the extracted view runs in the full search: the schematic view's figures searched
    with the wider EXTRACT_BAND / EXTRACT_MAX worst set, as {bench: [corner dicts]}."""
    out = {}
    for r in search(figs, set_band=EXTRACT_BAND, set_max=EXTRACT_MAX):
        if r["block"] != block or r["view"] != view_from:
            continue
        for f in r["set"]:
            lst = out.setdefault(f.bench, [])
            if f.corner not in lst:
                lst.append(f.corner)
    return out


# ---------------------------------------------------------------------------------------------
# spec/open.csv


def read_open(path=OPEN):
    if not Path(path).exists():
        return []
    with open(path, newline="") as f:
        return [r for r in csv.DictReader(f) if r.get("key", "").strip()]


def listed(key, view, path=OPEN):
    """The open.csv entry for (row, view), or None."""
    for r in read_open(path):
        if r["key"] == key and r["view"] == view:
            return r
    return None


def verdict(row, value, view, path=OPEN):
    """'PASS' inside the limit; 'OPEN' outside it but listed in spec/open.csv with a figure no
    better than this one (within OPEN_DRIFT of the band); 'FAIL' otherwise (unlisted, or worse than
    listed)."""
    m = olguard_spec.margin(row, value)
    if m > 0:
        return "PASS"
    entry = listed(row["key"], view, path)
    if entry is None:
        return "FAIL"
    try:
        m_listed = olguard_spec.margin(row, float(entry["measured"]))
    except ValueError:
        return "FAIL"
    return "OPEN" if m >= m_listed - OPEN_DRIFT * band(row) else "FAIL"


def print_open(path=OPEN, out=print):
    rows = read_open(path)
    out(f"spec/open.csv: {len(rows)} figure(s) not yet met")
    for r in rows:
        out(f"  {r['block']} {r['key']} [{r['view']}]: {r['measured']} {r['unit']} at {r['corner']} "
            f"(limit {r['limit']}); {r['reason']} -> {r['plan']}")
    return rows
