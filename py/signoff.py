"""One sign-off table for every block, as a worst-case search (py/worstcase.py).

    python py/signoff.py [--full] [--md OUT.md] [--datasheet]

--full (`make main`): every bench of every block over its whole condition space on the
schematic view (the block's generated SPICE view and its modelling variants; layout rows from
the drawn cell), then the extracted view at the schematic view's worst sets; writes
spec/worst.csv (per row, view and side: the worst figure, its corner, margin and the worst set).

Short form (the test suite): every bench only at the worst sets spec/worst.csv records, in both
views. A bench that already ran on the same inputs is read back, not rerun (olguard_sim.run).

Prints per row: brief figure | limit | measured worst | where | margin | view | figures | worst
set | verdict, where the verdict is PASS, OPEN (outside its limit and listed in spec/open.csv
with a figure no better) or FAIL. Exits 1 on a FAIL or on a spec row no bench measured, and
prints spec/open.csv at the end whatever the outcome.
"""
import argparse
import sys
from pathlib import Path

import olguard_spec
import worstcase

# Each block's bench module: figures(view, plan) -> [worstcase.Figure].
BLOCKS = ("pad33", "ref8")


def _module(block):
    return __import__(block)


def _merge(*plans):
    out = {}
    for p in plans:
        for bench, cs in p.items():
            lst = out.setdefault(bench, [])
            lst += [c for c in cs if c not in lst]
    return out


def collect(full=False, blocks=BLOCKS):
    """Every figure of the blocks, schematic (with layout rows) and extracted; and, for the full
    search, the search results that spec/worst.csv is written from."""
    figs = []
    for block in blocks:
        mod = _module(block)
        if full:
            sch = mod.figures("schematic", None)
            ext = mod.figures("extracted", worstcase.plan_from(sch, block))
        else:
            sch = mod.figures("schematic", _merge(worstcase.plan(block, "schematic"), worstcase.plan(block, "layout")))
            ext = mod.figures("extracted", worstcase.plan(block, "extracted"))
        figs += sch + ext
    return figs


def table(figs, spec=None):
    """Rows of the sign-off table (one per row, view and side, in spec order) and the spec rows no
    bench measured in the schematic or layout view."""
    spec = spec or olguard_spec.table()
    results = worstcase.search(figs, spec)
    rows = []
    for r in results:
        f, row = r["worst"], r["row"]
        v = worstcase.verdict(row, f.value, r["view"])
        rows.append({**r, "verdict": v, "pass": v != "FAIL",
                     "limit": olguard_spec.limit_text(row),
                     "worst_s": f"{f.value:.4g} {row['unit']}", "where": f.label + (f" ({f.runs})" if f.runs else ""),
                     "margin_s": f"{r['margin']:+.4g} {row['unit']}"})
    measured = {r["key"] for r in results if r["view"] in ("schematic", "layout")}
    unmeasured = [k for k in spec if k not in measured]
    return rows, unmeasured


def markdown(rows, unmeasured):
    out = ["| row | block | brief figure | limit | measured worst | where | margin | view | figures | worst set | verdict |",
           "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        side = f" ({r['side']})" if r["side"] else ""
        out.append(f"| {r['key']}{side} | {r['block']} | {r['row']['brief']} | {r['limit']} | {r['worst_s']} | {r['where']} | "
                   f"{r['margin_s']} | {r['view']} | {r['n']} | {len(r['set'])} | {r['verdict']} |")
    for key in unmeasured:
        out.append(f"| {key} | | | | not measured | | | | 0 | | FAIL |")
    return "\n".join(out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--full", action="store_true", help="the whole search (make main), rewrites spec/worst.csv")
    ap.add_argument("--md", help="write the markdown table here")
    ap.add_argument("--datasheet", action="store_true", help="and into docs/datasheet.md's sign-off section")
    ap.add_argument("--blocks", default=",".join(BLOCKS), help="comma-separated blocks (default: all)")
    a = ap.parse_args(argv)
    blocks = tuple(b for b in a.blocks.split(",") if b)
    figs = collect(full=a.full, blocks=blocks)
    if a.full:
        keep = [r for r in worstcase.read_worst() if r["block"] not in blocks]
        results = worstcase.search(figs)
        worstcase.write_worst(results)
        if keep:  # rows of blocks not searched this time stay as recorded
            import csv

            with open(worstcase.WORST, "a", newline="") as f:
                csv.DictWriter(f, worstcase.WORST_FIELDS, lineterminator="\n").writerows(keep)
        print(f"spec/worst.csv written: {len(results)} rows from {len(figs)} figures")
        for block in blocks:  # a block's own documents quote the search's figures
            mod = _module(block)
            if hasattr(mod, "write_docs"):
                mod.write_docs([f for f in figs if olguard_spec.table()[f.key]["block"] == block])
    spec = {k: r for k, r in olguard_spec.table().items() if r["block"] in blocks}
    rows, unmeasured = table(figs, spec)
    md = markdown(rows, unmeasured)
    print(md)
    if a.md:
        Path(a.md).parent.mkdir(parents=True, exist_ok=True)
        Path(a.md).write_text(md)
    if a.datasheet:
        import datasheet

        how = ("the full search: every bench over its whole condition space, schematic, then extracted at the "
               "schematic's worst sets" if a.full else "short form: each row at the worst set spec/worst.csv records")
        datasheet.replace_section("signoff", f"Measured by `make {'main' if a.full else 'signoff'}` ({how}). "
                                  "OPEN: outside its limit and listed in spec/open.csv.\n\n" + md)
    ok = all(r["pass"] for r in rows) and not unmeasured
    n_open = sum(r["verdict"] == "OPEN" for r in rows)
    print("SIGN-OFF:", "PASS" if ok else "FAIL", f"({len(rows)} rows, {n_open} open, {len(unmeasured)} unmeasured)")
    worstcase.print_open()
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
