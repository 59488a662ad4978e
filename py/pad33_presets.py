"""pad33 at other HBM ratings: `olguard gen pad33 --preset hbm1k|hbm4k` beside the 2 kV default,
each with its area and its figures, so that the datasheet carries area against HBM level.

    python py/pad33_presets.py [OUT.md]

Each preset is generated, checked by the kit's DRC (full deck) and LVS, and run through the same
benches as the default at the default's recorded worst sets (spec/worst.csv, the short form):
HBM with the tester calibrated into a short to the top of the JS-001 window scaled with the
rating (0.74 A at 1 kV, 2.96 A at 4 kV), the 100 ns square pulse at that current, the peak pad
voltage and the ESD devices' current densities, leakage and the cell's own capacitance; and the
HBM and TLP on its extraction (R + CC). Writes the table into docs/pad33.md and the datasheet
(sections `presets`); the default's row comes from the same runs.
"""
import json
import os
import subprocess
import sys
from pathlib import Path

import olguard_sim
import olguard_spec
import pad33
import worstcase

PRESETS = (("hbm1k", 1000), ("default", 2000), ("hbm4k", 4000))
KEYS = ("hbm_gate_peak", "tlp_gate_peak", "esd_pad_peak", "esd_diode_density", "esd_clamp_density", "pad_leakage",
        "pad_capacitance")


def _kit(script, *args):
    return subprocess.run([pad33.PYTHON_EXE, str(olguard_sim.ROOT / "verify" / script), *map(str, args)],
                          capture_output=True, text=True)


def evaluate(name, hbm_v):
    d = pad33.OUT / "presets" / name
    _, area = olguard_sim.gen("pad33", d, preset=name)
    gds, spice = d / "pad33.gds", d / "pad33.spice"
    js = d / "drc.json"
    _kit("drc.py", d / "drc", gds, "--json", js)
    drc = json.loads(js.read_text())["pad33"]
    js = d / "lvs.json"
    _kit("lvs.py", d / "lvs", gds, "--json", js)
    lvs = json.loads(js.read_text())["pad33"]
    cal = pad33.hbm_calibration(hbm_v)
    ipk = pad33.ipk_target(hbm_v)
    out = {"preset": name, "hbm_v": hbm_v, "area": area, "drc": drc or "clean", "lvs": lvs,
           "v_charge": cal["v_charge"], "ipk_short": cal["ipk_short"], "ipk": ipk}
    pex = pad33.extract(gds, d / "pad33.cdl", d / "pex")
    for view, dut in (("schematic", spice), ("extracted", pex)):
        plan = worstcase.short_plan("pad33", view)
        keys = ("mode", "mos", "res", "temp")
        hb = pad33._dedupe([{k: c[k] for k in keys} for c in plan.get("hbm", [])])
        tl = pad33._dedupe([{k: c[k] for k in keys + ("edge",)} for c in plan.get("tlp", [])])
        lc = pad33._dedupe([{k: c[k] for k in ("mos", "res", "temp", "vdd")} for c in plan.get("leak_cap", [])])
        tag = f"preset_{name}_{view[:3]}"
        h = pad33.hbm(dut, hb, vzap=cal["v_charge"], tag=tag, tstop="100n" if view == "extracted" else "300n")
        t = pad33.tlp(dut, tl, tag=tag, ipk=ipk)
        lk = pad33.leak_cap(dut, lc, tag=tag)
        r = out.setdefault(view, {})
        r["hbm_gate_peak"] = max(x["v_gate"] for x in h)
        r["tlp_gate_peak"] = max(x["v_gate"] for x in t)
        r["esd_pad_peak"] = max(x["v_rev"] for x in h + t)
        r["esd_diode_density"] = max(max(x["j_diode_p"], x["j_diode_n"]) for x in h + t)
        r["esd_clamp_density"] = max(x["j_clamp"] for x in h + t)
        r["pad_leakage"] = max(max(x["leak_0v"], x["leak_3v3"]) for x in lk if x["temp"] == 125) * 1e9
        r["pad_capacitance"] = max(max(x["cap_0v"], x["cap_1v65"]) for x in lk) * 1e15
    print(json.dumps(out), flush=True)
    return out


def table(results):
    spec = olguard_spec.table()
    head = "| preset | HBM | area um2 | DRC / LVS | tester | " + " | ".join(
        f"{k} ({olguard_spec.limit_text(spec[k])}) sch / ext" for k in KEYS) + " |"
    lines = [head, "|" + "---|" * (5 + len(KEYS))]
    for r in results:
        cells = []
        for k in KEYS:
            a, b = r["schematic"][k], r["extracted"][k]
            bad = "" if min(olguard_spec.margin(spec[k], a), olguard_spec.margin(spec[k], b)) > 0 else " **over**"
            cells.append(f"{a:.3g} / {b:.3g}{bad}")
        lines.append(f"| `--preset {r['preset']}` | {r['hbm_v'] / 1000:g} kV | {r['area']:,.0f} | "
                     f"{'clean' if r['drc'] == 'clean' else r['drc']} / {r['lvs']} | {r['v_charge']:.0f} V, "
                     f"{r['ipk_short']:.2f} A into a short | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    results = [evaluate(n, v) for n, v in PRESETS]
    md = ("Written by py/pad33_presets.py: each preset generated, full-deck DRC and LVS, and its benches at the "
          "default's recorded worst sets (spec/worst.csv), schematic / extracted (R + CC); the tester calibrated into "
          "a short to the top of the JS-001 window scaled with the rating, the square pulse at that current.\n\n"
          + table(results))
    import datasheet

    datasheet.replace_section("presets", md, pad33.PAD33_MD)
    datasheet.replace_section("presets", md)
    if argv:
        Path(argv[0]).write_text(md + "\n")
    print(md)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
