"""Verilog-A behavioural views (va/pad33.va, va/ref8.va; issue 10 item 3, issue 17 item 7):
compiled by `make va` (OpenVAF --target_cpu generic into build/va/), each run in ngspice beside
the transistor-level block (the generated SPICE view) on the same bench (sim/va/), and held to a
stated tolerance, at tt and at the two extreme corners the views carry (the view's `corner`
parameter 1 ff, 2 ss against the block on the same corner's kit models: va_views.LIBS). Every
compared figure is printed beside its tolerance (pytest -s). The views' fitted values must come
from the blocks as they are generated now (`make va-fit` records the view's sha256).

Tolerances (docs/views-va.md), each a few times the fit's own residual and well inside what a
designer using the view relies on:
- pad33 clamp voltage (V(PAD) - V(VDD) forward, V(VSS) - V(PAD) reverse) at 1 .. 100 mA: 5 %
  (the fitted diode + series R reproduces it to 1.5 %; 5 % = 50 mV at 1 V, below the kit's
  diode corner spread);
- pad capacitance at 0 V and 1.65 V (27 C, 1 MHz): 10 % (fit residual under 1 %, the victim's
  gate at CORE is the same in both);
- pad leakage at 125 C, pad at 0 V and 3.3 V: 20 % (a four-term fit of two reverse currents
  at nA; the spec limit is 50 nA, 10x above);
- ref8 branch current (all eight) at -40/27/125 C and 3.0/3.3/3.6 V, outputs at 1.2 V: 1 %
  (fit residual 0.01 %);
- ref8 quiescent current: 2 %; line sensitivity 3.0 -> 3.6 V: 0.1 %/V absolute (spec 1 %/V);
- ref8 branch 1 I-V at 27 C, 3.3 V: 1 % of I(1.2 V) where the block holds within 1 % (the
  load bench's compliance range), 3 % of I(1.2 V) over the fall-off up to VDD (the smooth
  compliance function's worst fit residual is 0.55 %).
"""
import subprocess

import numpy as np
import pytest

from conftest import ROOT

import va_views as vv

TOL = {"clamp_pct": 5.0, "cap_pct": 10.0, "leak_pct": 20.0, "ib_pct": 1.0, "iq_pct": 2.0,
       "line_abs_pct_per_v": 0.1, "iv_comp_pct": 1.0, "iv_fall_pct": 3.0}
IPADS = [s * i for s in (1, -1) for i in (1e-3, 3.16e-3, 1e-2, 3.16e-2, 1e-1)]
REF_POINTS = [(t, 3.3) for t in (-40, 27, 125)] + [(27, 3.0), (27, 3.6)]
# At the extreme corners, fewer points: each corner's own extreme and the nominal supply.
CORNER_IPADS = [1e-3, 1e-1, -1e-3, -1e-1]
CORNER_REF = {"ff": [(-40, 3.6), (27, 3.3)], "ss": [(125, 3.0), (27, 3.3)]}


@pytest.fixture(scope="module")
def runs(olguard):
    r = subprocess.run(["make", "-s", "va"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    for n in ("pad33", "ref8"):
        assert (ROOT / "build/va" / f"{n}.osdi").exists()
    jobs = {}
    for view in ("spice", "va"):
        jobs[("iv", view, "tt")] = lambda view=view: vv.pad_iv(view, ipads=IPADS)
        jobs[("cv", view, "tt")] = lambda view=view: vv.pad_cv(view, temp=27, vpads=(0, 1.65))
        jobs[("lk", view, "tt")] = lambda view=view: vv.pad_cv(view, temp=125, vpads=(0, 3.3))
        jobs[("dc", view, "tt")] = lambda view=view: vv.ref_dc(view, REF_POINTS)
        jobs[("riv", view, "tt")] = lambda view=view: vv.ref_iv(view, 27, 3.3)
        for c in ("ff", "ss"):
            jobs[("iv", view, c)] = lambda view=view, c=c: vv.pad_iv(view, ipads=CORNER_IPADS, corner=c)
            jobs[("cv", view, c)] = lambda view=view, c=c: vv.pad_cv(view, temp=27, vpads=(0,), corner=c)
            jobs[("lk", view, c)] = lambda view=view, c=c: vv.pad_cv(view, temp=125, vpads=(0, 3.3), corner=c)
            jobs[("dc", view, c)] = lambda view=view, c=c: vv.ref_dc(view, CORNER_REF[c], corner=c)
            jobs[("riv", view, c)] = lambda view=view, c=c: vv.ref_iv(view, 27, 3.3, corner=c)
    keys = list(jobs)
    return dict(zip(keys, vv.pmap(lambda k: jobs[k](), keys)))


def _row(name, a, b, err, tol, unit="%"):
    ok = err <= tol
    print(f"  {name:<34} block {a:>11.5g}  view {b:>11.5g}  diff {err:7.3f} {unit}  tol {tol} {unit}  {'ok' if ok else 'FAIL'}")
    return ok


def test_views_are_fitted_to_the_blocks_as_generated_now():
    """A block changed since its view was fitted fails here: run `make va-fit`."""
    for block in ("pad33", "ref8"):
        assert vv.fitted_hash(block) == vv.view_hash(block), f"{block}: va/{block}.va is stale (make va-fit)"


@pytest.mark.parametrize("corner", vv.CORNERS)
def test_pad33_view(runs, corner):
    bad = []
    a, b = runs[("iv", "spice", corner)], runs[("iv", "va", corner)]
    print(f"\npad33 at {corner} ({' '.join(vv.LIBS['pad33'][corner])}): clamp voltage, VDD 3.3 V, VSS 0 V, 27 C")
    for (i, va_, _), (_, vb, _) in zip(a, b):
        off = 3.3 if i > 0 else 0.0
        xa, xb = abs(va_ - off), abs(vb - off)
        if not _row(f"I(PAD) {i * 1e3:+.3g} mA: clamp V", xa, xb, abs(xb / xa - 1) * 100, TOL["clamp_pct"]):
            bad.append(i)
    a, b = runs[("cv", "spice", corner)], runs[("cv", "va", corner)]
    print("pad33: capacitance at 1 MHz, VDD 3.6 V, 27 C")
    for ra, rb in zip(a, b):
        if not _row(f"C(PAD) at {ra[0]:g} V (fF)", ra[2] * 1e15, rb[2] * 1e15, abs(rb[2] / ra[2] - 1) * 100, TOL["cap_pct"]):
            bad.append(("cap", ra[0]))
    a, b = runs[("lk", "spice", corner)], runs[("lk", "va", corner)]
    print("pad33: leakage |I(PAD)|, VDD 3.6 V, 125 C")
    for ra, rb in zip(a, b):
        if not _row(f"leak at {ra[0]:g} V (nA)", abs(ra[1]) * 1e9, abs(rb[1]) * 1e9, abs(rb[1] / ra[1] - 1) * 100, TOL["leak_pct"]):
            bad.append(("leak", ra[0]))
    assert not bad, bad


@pytest.mark.parametrize("corner", vv.CORNERS)
def test_ref8_view(runs, corner):
    bad = []
    a, b = runs[("dc", "spice", corner)], runs[("dc", "va", corner)]
    print(f"\nref8 at {corner} ({' '.join(vv.LIBS['ref8'][corner])}): branch and quiescent current, outputs at 1.2 V")
    for ra, rb in zip(a, b):
        t, v = ra[0], ra[1]
        err = np.max(np.abs(rb[2:10] / ra[2:10] - 1)) * 100
        if not _row(f"{t:g} C {v:g} V: worst of i1..i8 (uA)", ra[2] * 1e6, rb[2] * 1e6, err, TOL["ib_pct"]):
            bad.append(("ib", t, v))
        if not _row(f"{t:g} C {v:g} V: iq (uA)", ra[10] * 1e6, rb[10] * 1e6, abs(rb[10] / ra[10] - 1) * 100, TOL["iq_pct"]):
            bad.append(("iq", t, v))

    def line(r):
        i = {x[1]: x[2] for x in r if x[0] == 27}
        return (i[3.6] - i[3.0]) / i[3.3] / 0.6 * 100

    if corner == "tt":
        la, lb = line(a), line(b)
        if not _row("line 3.0 -> 3.6 V, 27 C (%/V)", la, lb, abs(lb - la), TOL["line_abs_pct_per_v"], "%/V"):
            bad.append("line")
    else:
        # The corner parameter selects its own set: the view's current moves with the block's.
        at = lambda r: [x[2] for x in r if (x[0], x[1]) == (27, 3.3)][0]
        tt, here, blk = at(runs[("dc", "va", "tt")]), at(b), at(a)
        print(f"  view at 27 C 3.3 V: tt {tt * 1e6:.4f} uA, {corner} {here * 1e6:.4f} uA (block {blk * 1e6:.4f} uA)")
        if abs(here / tt - 1) * 100 < 2 * TOL["ib_pct"] or (here - tt) * (blk - tt) <= 0:
            bad.append("corner selection")
    a, b = runs[("riv", "spice", corner)], runs[("riv", "va", corner)]
    assert np.allclose(a[:, 0], b[:, 0])
    iref = np.interp(1.2, a[:, 0], a[:, 1])
    inside = np.abs(a[:, 1] / iref - 1) <= 0.01
    vhi = a[inside, 0].max()
    comp = a[:, 0] <= vhi
    print(f"ref8: branch 1 I-V, 27 C, 3.3 V (I(1.2 V) = {iref * 1e6:.4f} uA, compliance 0 .. {vhi:.2f} V);"
          " diff = |dI| / I(1.2 V) at the worst point")
    for sel, what, tol in ((comp, f"0 .. {vhi:.2f} V", "iv_comp_pct"), (~comp, f"{vhi:.2f} .. 3.3 V", "iv_fall_pct")):
        d = np.abs(b[sel, 1] - a[sel, 1])
        k = int(np.argmax(d))
        if not _row(f"worst over {what}: at {a[sel, 0][k]:.2f} V (uA)", a[sel, 1][k] * 1e6, b[sel, 1][k] * 1e6,
                    d[k] / iref * 100, TOL[tol]):
            bad.append(tol)
    assert not bad, bad
