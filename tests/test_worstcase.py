"""The worst-case search (py/worstcase.py): worst sets, the short form's plan, spec/open.csv, and
`make release` refusing while the list holds a row."""
import subprocess

from conftest import ROOT

import olguard_spec
import worstcase
from worstcase import Figure


def _figs():
    return [Figure("hbm_gate_peak", v, "schematic", "hbm", {"mode": m, "temp": t})
            for m, t, v in (("PS", -40, 2.90), ("PS", 27, 2.20), ("ND", 125, 2.95), ("NS", 27, 1.0), ("PD", 27, 2.85))]


def test_worst_set_holds_the_corners_near_the_worst():
    res = worstcase.search(_figs())
    r = next(r for r in res if r["key"] == "hbm_gate_peak")
    print(f"worst {r['worst'].value} at {r['worst'].cid}; set {[f.cid for f in r['set']]}")
    assert r["worst"].corner == {"mode": "ND", "temp": 125}
    # within 5 % of the 3.3 V band (0.165 V) of 2.95 V: 2.90 and 2.85 too, not 2.20 or 1.0
    assert [f.value for f in r["set"]] == [2.95, 2.90, 2.85]


def test_plus_minus_row_is_searched_on_both_sides():
    figs = [Figure("branch_current", v, "schematic", "op", {"temp": t}) for t, v in ((-40, 11.2), (27, 10.0), (125, 8.9))]
    res = [r for r in worstcase.search(figs) if r["key"] == "branch_current"]
    assert {r["side"]: r["worst"].value for r in res} == {"high": 11.2, "low": 8.9}


def test_worst_csv_round_trip_gives_the_short_form_plan(tmp_path):
    w = tmp_path / "worst.csv"
    res = worstcase.search(_figs())
    for r in res:
        r["block"] = "pad33"
    worstcase.write_worst(res, w)
    plan = worstcase.plan("pad33", "schematic", w)
    print(w.read_text())
    assert plan == {"hbm": [{"mode": "ND", "temp": 125}, {"mode": "PS", "temp": -40}, {"mode": "PD", "temp": 27}]}


def test_a_shortfall_is_open_only_while_listed_and_no_worse(tmp_path):
    row = olguard_spec.table()["hbm_gate_peak"]
    op = tmp_path / "open.csv"
    op.write_text("key,block,view,measured,unit,corner,limit,reason,plan\n"
                  "hbm_gate_peak,pad33,extracted,3.4,V,mode=PS,< 3.3,planted,none\n")
    assert worstcase.verdict(row, 3.0, "extracted", op) == "PASS"
    assert worstcase.verdict(row, 3.4, "extracted", op) == "OPEN"
    assert worstcase.verdict(row, 3.5, "extracted", op) == "FAIL", "worse than listed"
    assert worstcase.verdict(row, 3.4, "schematic", op) == "FAIL", "listed for another view"


def test_release_is_refused_while_open_csv_holds_a_row(tmp_path):
    op = tmp_path / "open.csv"
    op.write_text("key,block,view,measured,unit,corner,limit,reason,plan\n"
                  "tempco,ref8,schematic,400,ppm/K,tt,< 300,planted,none\n")
    r = subprocess.run(["make", "-s", "release", f"OLGUARD_OPEN={op}"], cwd=ROOT, capture_output=True, text=True)
    print(r.stdout + r.stderr)
    assert r.returncode != 0 and "release refused" in r.stdout + r.stderr and "tempco" in r.stdout


def test_ci_prints_the_open_list():
    text = (ROOT / ".ci" / "run").read_text()
    assert "make -s open" in text and "make test" in text
    r = subprocess.run(["make", "-s", "open"], cwd=ROOT, capture_output=True, text=True)
    print(r.stdout)
    assert r.returncode == 0 and "spec/open.csv:" in r.stdout
