"""The specification table (spec/spec.csv) and the report line every bench prints.

Each checked figure is printed as: key | brief figure | limit | measured | margin | PASS/FAIL.
A limit may be revised once (release 1, from hand analysis); its reason stands in the table.
"""
import csv
from pathlib import Path

SPEC = Path(__file__).resolve().parent.parent / "spec" / "spec.csv"


def table():
    with open(SPEC, newline="") as f:
        return {r["key"]: r for r in csv.DictReader(f)}


def limit_text(row):
    """The limit as a reader writes it: `< 5 nA`, `10 uA ± 15 %` (a tolerance row's limit is
    `centre±pct%`, its op `±`: written as it stands it read `± 10±15% uA`)."""
    if row["op"] == "±":
        centre, pct = row["limit"].rstrip("%").split("±")
        return f"{centre} {row['unit']} ± {pct} %"
    return f"{row['op']} {row['limit']} {row['unit']}"


def margin(row, measured):
    """Signed distance to the limit, positive when inside it (same unit as the limit)."""
    if row["op"] == "±":
        centre, pct = row["limit"].rstrip("%").split("±")
        return float(centre) * float(pct) / 100 - abs(measured - float(centre))
    limit = float(row["limit"])
    if row["op"] == "<":
        return limit - measured
    if row["op"] == ">":
        return measured - limit
    raise ValueError(f"{row['key']}: op {row['op']} has no one-sided margin")


def check(key, measured, label=""):
    """Prints the report line for one figure; returns True if it meets the limit."""
    row = table()[key]
    m = margin(row, measured)
    ok = m > 0
    unit = row["unit"]
    where = f" [{label}]" if label else ""
    print(
        f"{key}{where} | brief: {row['brief']} | limit: {limit_text(row)} | "
        f"measured: {measured:.4g} {unit} | margin: {m:+.4g} {unit} | {'PASS' if ok else 'FAIL'}"
    )
    return ok


def holds(key, measured, label="", view="schematic"):
    """Like check(), but a figure outside its limit holds while spec/open.csv lists its (row,
    view) with a figure no better than this one (worstcase.verdict): prints PASS, OPEN or FAIL and
    returns False only on FAIL. Block benches use this; planted faults use check()."""
    import worstcase

    row = table()[key]
    m = margin(row, measured)
    v = worstcase.verdict(row, measured, view)
    unit = row["unit"]
    where = f" [{label}]" if label else ""
    print(
        f"{key}{where} | brief: {row['brief']} | limit: {row['op']} {row['limit']} {unit} | "
        f"measured: {measured:.4g} {unit} | margin: {m:+.4g} {unit} | {v}{' (spec/open.csv)' if v == 'OPEN' else ''}"
    )
    return v != "FAIL"


def summary(title, figures):
    """figures: (key, value, label) rows. Prints, per spec row, the worst figure (least margin),
    where it came from and its margin, beside the brief's figure and the limit; returns True if
    every figure meets its limit."""
    rows = table()
    worst = {}
    for key, value, label in figures:
        m = margin(rows[key], value)
        if key not in worst or m < worst[key][1]:
            worst[key] = (value, m, label)
    print(f"\n{title}")
    print("row | brief | limit | measured worst | where | margin | verdict | figures")
    ok = True
    for key, (value, m, label) in worst.items():
        r = rows[key]
        n = sum(1 for k, _, _ in figures if k == key)
        ok &= m > 0
        print(f"{key} | {r['brief']} | {limit_text(r)} | {value:.4g} {r['unit']} | {label} | "
              f"{m:+.4g} {r['unit']} | {'PASS' if m > 0 else 'FAIL'} | {n}")
    return ok
