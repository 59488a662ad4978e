"""pad33 design-space sweep: area against worst gate stress (`make pad33-sweep`).

    python py/pad33_sweep.py OUT.md

Each point is the signed-off cell with a few sizes changed (clamp fingers and rows, local
clamps, primary diodes, driver, series R): the cell is generated (or refused by its own sizing
checks), its four HBM modes run at the corners of the recorded HBM worst sets (tester at 1.48 A
into a short), the 100 ns square pulse of 1.48 A at the recorded TLP worst sets, the peak pad
voltage across the diode that should not conduct and the cell's own capacitance (schematic); and,
when the schematic's HBM passes (or the point changes the layout only: `clamp_mesh`), the HBM and
TLP on its extraction (R + CC). Writes a markdown
table, smallest area first, and the same points as JSON beside it (OUT.json: read by py/plots.py
for the area-against-gate-stress figure).
"""
import json
import sys
from pathlib import Path

import olguard_sim
import pad33

POINTS = [
    ({}, "signed-off cell"),
    ({"clamp_nf": 140, "local_p_nf": 8}, "bigger rail clamp"),
    ({"clamp_nf": 90, "local_p_nf": 20, "local_nf": 10}, "smaller rail clamp, bigger local clamps"),
    ({"clamp_nf": 80, "local_p_nf": 8}, "smaller rail clamp"),
    ({"clamp_nf": 54}, "rail clamp of 54 fingers"),
    ({"primary_l": 22.5}, "primary diodes 1.5 x longer"),
    ({"drv_p_nf": 30}, "driver PMOS twice as wide"),
    ({"drv_p_nf": 45}, "driver PMOS three times as wide"),
    ({"local_p_nf": 32}, "PMOS local clamp twice as wide"),
    ({"drv_p_nf": 45, "local_p_nf": 32}, "driver PMOS x3, PMOS local clamp x2"),
    ({"drv_p_nf": 45, "local_p_nf": 32, "primary_l": 22.5}, "driver PMOS x3, PMOS local clamp x2, primary diodes x1.5"),
    ({"clamp_nf": 140, "drv_p_nf": 30}, "bigger rail clamp, driver PMOS x2"),
    ({"trig_c_nf": 3}, "half the trigger capacitor"),
    ({"series_l": 32}, "series resistor twice as long"),
    ({"clamp_mesh": True}, "rail clamp strap mesh (layout only)"),
]
# Keys that change the layout only (the schematic is the signed-off cell's): their points are
# extracted whatever the schematic gives, since only the extraction sees them.
LAYOUT_ONLY = {"clamp_mesh"}
# The pick: the smallest cell whose extracted gate stress keeps 0.3 V (9 %) under the 3.3 V limit
# at the worst corner, for what the extraction leaves out (well and substrate resistance).
MARGIN_V = 0.3


def point(params, tag):
    d = pad33.OUT / "sweep" / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / "p.json").write_text(json.dumps(params))
    try:
        _, area = olguard_sim.gen("pad33", d, params=d / "p.json")
    except Exception as e:  # refused by the generator's own checks
        return {"area": None, "why": str(getattr(e, "stderr", e)).strip().splitlines()[-1]}
    # every mode at the process corners of the signed-off cell's recorded HBM worst sets
    # (spec/worst.csv), schematic and extracted
    rows = pad33.hbm(d / "pad33.spice", _corners("schematic"), tag=f"sweep_{tag}")
    w = max(rows, key=lambda r: r["v_gate"])
    tl = pad33.tlp(d / "pad33.spice", _tlp_corners("schematic"), tag=f"sweep_{tag}")
    tw = max(tl, key=lambda r: r["v_gate"])
    cap = pad33.leak_cap(d / "pad33.spice", [{"mos": "ss", "res": "typ", "temp": 125, "vdd": pad33.LEAK_VDD}],
                         tag=f"sweep_{tag}")[0]
    res = {"area": area, "sch": w["v_gate"], "sch_at": _at(w), "tlp": tw["v_gate"], "tlp_at": _at(tw),
           "pad": max(r["v_rev"] for r in rows + tl), "cap": max(cap["cap_0v"], cap["cap_1v65"]) * 1e15}
    # extracted only for the candidates: HBM inside the 3.0 V target and TLP near its limit
    if (w["v_gate"] < 3.0 and tw["v_gate"] < 3.45) or LAYOUT_ONLY & set(params):
        pex = pad33.extract(d / "pad33.gds", d / "pad33.cdl", d / "pex")
        xr = pad33.hbm(pex, _corners("extracted"), tag=f"sweep_{tag}_pex", tstop="100n")
        xw = max(xr, key=lambda r: r["v_gate"])
        xt = pad33.tlp(pex, _tlp_corners("extracted")[:4], tag=f"sweep_{tag}_pex")
        xtw = max(xt, key=lambda r: r["v_gate"])
        res.update(pex=xw["v_gate"], pex_at=_at(xw), pex_tlp=xtw["v_gate"], pex_tlp_at=_at(xtw),
                   pex_pad=max(r["v_rev"] for r in xr + xt))
    return res


def _corners(view):
    """Schematic: every mode at the process corners of the recorded HBM worst set; extracted: the
    recorded worst set itself (its modes), and PS and ND at its first process corner."""
    import worstcase

    recorded = [{k: c[k] for k in ("mode", "mos", "res", "temp")}
                for _, c in worstcase.worst_sets("pad33").get(("hbm_gate_peak", view, ""), [])]
    procs = []
    for c in recorded:
        pc = {k: c[k] for k in ("mos", "res", "temp")}
        if pc not in procs:
            procs.append(pc)
    procs = procs or [{"mos": "ss", "res": "bcs", "temp": 125}]
    if view == "schematic":
        return [{"mode": m, **pc} for pc in procs for m in pad33.MODES]
    out = list(recorded)
    for m in ("PS", "ND"):
        c = {"mode": m, **procs[0]}
        if c not in out:
            out.append(c)
    return out


def _tlp_corners(view):
    import worstcase

    out = []
    for _, c in worstcase.worst_sets("pad33").get(("tlp_gate_peak", view, ""), []):
        c = {k: c[k] for k in ("mode", "mos", "res", "temp", "edge")}
        if c not in out:
            out.append(c)
    return out or [{"mode": m, "mos": "ss", "res": "bcs", "temp": 125, "edge": 1e-9} for m in pad33.MODES]


def _at(r):
    return f"{r['mode']} {r['mos']}/{r['res']} {r['temp']} C"


def main(out_md):
    lines = ["| point | parameters | area µm² | HBM gate, schematic (V) | where | TLP gate, schematic (V) | where | pad peak (V) | capacitance, schematic (fF) | extracted HBM / TLP / pad (V) | verdict (HBM and TLP < 3.3 V, HBM margin 0.3 V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    results = []
    for k, (params, what) in enumerate(POINTS):
        r = point(params, f"p{k}")
        results.append((params, what, r))
        print(what, json.dumps(params), r, flush=True)
    results.sort(key=lambda x: x[2]["area"] or 0)
    for params, what, r in results:
        if r["area"] is None:
            lines.append(f"| {what} | `{json.dumps(params)}` | refused | - | {r['why']} | - | refused |")
            continue
        pex = f"{r['pex']:.3f} / {r['pex_tlp']:.3f} / {r['pex_pad']:.2f}" if "pex" in r else "not run"
        worst = max(r["sch"], r.get("pex", 0))
        tlp = max(r["tlp"], r.get("pex_tlp", 0))
        verdict = ("fails (TLP)" if tlp >= 3.3 else "meets with margin" if worst <= 3.3 - MARGIN_V
                   else "meets, thin" if worst < 3.3 else "fails")
        lines.append(f"| {what} | `{json.dumps(params)}` | {r['area']:.0f} | {r['sch']:.3f} | {r['sch_at']} | {r['tlp']:.3f} | "
                     f"{r['tlp_at']} | {r['pad']:.2f} | {r['cap']:.0f} | {pex} | {verdict} |")
    Path(out_md).write_text("\n".join(lines) + "\n")
    points = [{"what": what, "params": params, "signed_off": params == {}, "limit_v": 3.3, "margin_v": MARGIN_V, **r}
              for params, what, r in results]
    Path(out_md).with_suffix(".json").write_text(json.dumps(points, indent=1) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1])
