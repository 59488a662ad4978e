"""The sign-off table (py/signoff.py) in its short form: every row of spec/spec.csv measured on
every block at the worst sets the last full search recorded (spec/worst.csv), schematic and
extracted; a figure outside its limit holds only while spec/open.csv lists it. It runs after the
block tests, whose bench results it reads back instead of rerunning (olguard_sim.run). The table
is also written to build/signoff.md."""
import pytest
from conftest import ROOT

import olguard_spec
import signoff
import worstcase
from worstcase import Figure


@pytest.fixture(scope="module")
def short_form():
    return signoff.collect(full=False)


def test_every_spec_row_is_measured_and_met_or_listed(short_form):
    rows, unmeasured = signoff.table(short_form)
    md = signoff.markdown(rows, unmeasured)
    print("\n" + md)
    worstcase.print_open()
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "signoff.md").write_text(md)
    assert not unmeasured, f"rows no bench measured: {unmeasured}"
    views = {(r["key"], r["view"]) for r in rows}
    # every simulated row has its extracted figure too; layout rows are read from the drawn cell
    for r in rows:
        if r["view"] == "schematic":
            assert (r["key"], "extracted") in views, f"{r['key']}: no extracted figure"
    assert all(r["pass"] for r in rows), [f"{r['key']}/{r['view']} {r['worst_s']}" for r in rows if not r["pass"]]


def test_short_form_runs_at_the_recorded_worst_sets(short_form):
    """Every (bench, corner) of every row's recorded worst set was measured in the short form, and
    the figure at the recorded worst corner is the recorded one (a stale spec/worst.csv, left from
    before a design change, fails here: rerun `make main`). Monte Carlo figures (every `mc*` bench)
    are compared by corner only: the short form runs fewer runs."""
    spec = olguard_spec.table()
    measured = {}
    for f in short_form:
        measured.setdefault((f.key, f.view, worstcase.side(spec[f.key], f.value), f.bench, f.cid), []).append(f.value)
    by_corner = {}
    for f in short_form:
        by_corner.setdefault((f.key, f.view, f.bench, f.cid), []).append(f.value)
    recorded = worstcase.read_worst()
    assert recorded, "spec/worst.csv is empty: run make main"
    missing, moved = [], []
    for r in recorded:
        if r["key"] not in spec:
            continue
        for bench, c in worstcase.worst_sets().get((r["key"], r["view"], r["side"]), []):
            if (r["key"], r["view"], bench, worstcase.corner_id(c)) not in by_corner:
                missing.append(f"{r['key']}/{r['view']} {bench}:{worstcase.corner_id(c)}")
        if r["bench"].startswith("mc"):  # every Monte Carlo bench (mc, mc_line, mc_startup)
            continue
        vals = by_corner.get((r["key"], r["view"], r["bench"], r["corner"]), [])
        tol = 0.02 * worstcase.band(spec[r["key"]])
        want = float(r["worst"])
        if vals and not any(abs(v - want) <= tol for v in vals):
            moved.append(f"{r['key']}/{r['view']}/{r['side']} at {r['corner']}: recorded {want:g}, now {vals}")
    print("\n".join(missing + moved) or "every recorded worst-set corner measured; worst figures as recorded")
    assert not missing, missing
    assert not moved, moved


def test_a_shortfall_and_an_unmeasured_row_fail_the_table():
    """Planted: one figure outside its limit (not listed in spec/open.csv), and the HBM row
    removed, must both fail it."""
    figs = [Figure("hbm_gate_peak", 3.4, "schematic", "hbm", {"mode": "PS"}, "planted"),
            Figure("tempco", 80.0, "schematic", "temp", {}, "planted")]
    rows, unmeasured = signoff.table(figs)
    print(signoff.markdown(rows, unmeasured))
    assert next(r for r in rows if r["key"] == "hbm_gate_peak")["verdict"] == "FAIL"
    assert "pad_leakage" in unmeasured
