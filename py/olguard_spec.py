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
        f"{key}{where} | brief: {row['brief']} | limit: {row['op']} {row['limit']} {unit} | "
        f"measured: {measured:.4g} {unit} | margin: {m:+.4g} {unit} | {'PASS' if ok else 'FAIL'}"
    )
    return ok
