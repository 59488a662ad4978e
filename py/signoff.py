"""One sign-off table for both blocks (`make signoff`; tests/test_signoff.py runs the short form).

    python py/signoff.py [--full] [--md OUT.md]

Reads spec/spec.csv and the results of every bench of pad33 (py/pad33.py figures) and ref8
(py/ref8.py figures), schematic (the block's generated SPICE view) and extracted, and prints for
every spec row and view: brief figure | limit | measured worst | where (corner, temperature,
supply) | margin | view. A bench that already ran on the same inputs is read back, not rerun
(olguard_sim.run), so after the test suite this costs little.

Views: `schematic` is the block's generated SPICE view (and its pessimistic diode-card variants),
`extracted` its klayout-pex extraction (pad33 R+CC, ref8 RC), `layout` a figure read from the
drawn cell itself (area; pnpn holding voltage from the drawn tap geometry).

Fails (exit 1) on any figure outside its limit and on any spec row that no bench measured in
the schematic view; a row with only a hand-analysis figure counts as unmeasured. The markdown
table goes to --md (the datasheet's sign-off section).
"""
import argparse
import sys
from pathlib import Path

import olguard_sim
import olguard_spec
import pad33
import ref8

# Rows measured from the drawn layout rather than by simulating a netlist.
LAYOUT_ROWS = {"reference_area", "pnpn_holding_voltage"}


def view_of(key, label):
    if key in LAYOUT_ROWS:
        return "layout"
    return "extracted" if "EXTRACTED" in label else "schematic"


def collect(short=True):
    """Every (key, value, label, view) of both blocks."""
    d = pad33.CELL_DIR
    olguard_sim.gen("pad33", d, preset="default")
    figs = pad33.figures(d / "pad33.gds", d / "pad33.cdl", d / "pad33.spice", short=short)
    figs += ref8.figures(short=short)
    return [(k, v, lab, view_of(k, lab)) for k, v, lab in figs]


def table(figs):
    """Rows of the sign-off table, one per (spec row, view) measured, in spec order; and the spec
    rows that no bench measured."""
    spec = olguard_spec.table()
    rows, unmeasured = [], []
    for key, r in spec.items():
        views = {}
        for k, v, lab, view in figs:
            if k != key:
                continue
            m = olguard_spec.margin(r, v)
            if view not in views or m < views[view][1]:
                views[view] = (v, m, lab, sum(1 for f in figs if f[0] == key and f[3] == view))
        if "schematic" not in views and "layout" not in views:
            unmeasured.append(key)
        for view in ("schematic", "extracted", "layout"):
            if view in views:
                v, m, lab, n = views[view]
                rows.append({"key": key, "brief": r["brief"], "limit": olguard_spec.limit_text(r),
                             "worst": f"{v:.4g} {r['unit']}", "where": lab, "margin": f"{m:+.4g} {r['unit']}",
                             "view": view, "n": n, "pass": m > 0})
    return rows, unmeasured


def markdown(rows, unmeasured):
    out = ["| row | brief figure | limit | measured worst | where (corner, temperature, supply) | margin | view | figures | verdict |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['key']} | {r['brief']} | {r['limit']} | {r['worst']} | {r['where']} | {r['margin']} | "
                   f"{r['view']} | {r['n']} | {'PASS' if r['pass'] else 'FAIL'} |")
    for key in unmeasured:
        out.append(f"| {key} | | | not measured | | | | 0 | FAIL |")
    return "\n".join(out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--full", action="store_true", help="every corner (make main), not the short form")
    ap.add_argument("--md", help="write the markdown table here")
    ap.add_argument("--datasheet", action="store_true", help="and into docs/datasheet.md's sign-off section")
    a = ap.parse_args(argv)
    rows, unmeasured = table(collect(short=not a.full))
    md = markdown(rows, unmeasured)
    print(md)
    if a.md:
        Path(a.md).parent.mkdir(parents=True, exist_ok=True)
        Path(a.md).write_text(md)
    if a.datasheet:
        import datasheet

        conditions = "short form: typical and the extreme corners" if not a.full else "every corner"
        datasheet.replace_section("signoff", f"Measured by `make signoff{' FULL=1' if a.full else ''}` ({conditions}).\n\n" + md)
    ok = all(r["pass"] for r in rows) and not unmeasured
    print("SIGN-OFF:", "PASS" if ok else "FAIL", f"({len(rows)} rows, {len(unmeasured)} unmeasured)")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
