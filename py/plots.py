"""The datasheet's figures, made from the flow's own benches (`make plots` -> docs/img/*.png).

    python py/plots.py [--out DIR] [FIGURE ...]      (no FIGURE: all of them)

One function per figure; each calls the bench functions of py/pad33.py and py/ref8.py (the same
decks and run folders as the tests and the sign-off, so a run already made is read back, see
olguard_sim.run) and reads the waveform the deck writes beside its RESULT lines. Every PNG is
800 x 500 px at 100 dpi, with no time stamp in it: the same inputs give the same file.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import olguard_sim  # noqa: E402
import pad33  # noqa: E402
import ref8  # noqa: E402

ROOT = olguard_sim.ROOT
OUT = ROOT / "docs" / "img"
WORK = olguard_sim.BUILD / "plots"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SIZE, DPI = (8, 5), 100
LIMIT_GATE_V = 3.3
plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "legend.fontsize": 7.5,
                     "axes.titlesize": 9.5, "figure.titlesize": 11})


def _save(fig, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    # an adaptive 256-colour palette: a third of the size, no visible change on line plots and
    # layout pictures (keeps every PNG well under 150 KB)
    from PIL import Image

    with Image.open(out) as im:
        q = im.convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    q.save(out, optimize=True)
    return out


def _wave(path, ncols):
    """A wrdata file as (t, [y1, y2, ...]): wrdata writes each vector as a (scale, value) pair."""
    a = np.loadtxt(path, ndmin=2)
    assert a.shape[1] == 2 * ncols, f"{path}: {a.shape[1]} columns, {2 * ncols} expected"
    return a[:, 0], [a[:, 2 * k + 1] for k in range(ncols)]


def _block(cell):
    """The signed-off block generated into build/plots/<cell>: (folder, area µm²)."""
    d = WORK / cell
    name, area = olguard_sim.gen(cell, d, preset="default")
    assert name == cell
    return d, area


# ---------------------------------------------------------------------------------------------
# pad33


def pad33_hbm(out):
    """HBM 2 kV in PS, NS, PD, ND at the worst HBM corner spec/worst.csv records, on the SPICE view: pad, core, rail and the victim's
    gate stress over the first 200 ns (pad33.hbm, sim/pad33/hbm.sp writes wave.txt)."""
    d, _ = _block("pad33")
    # the process corner and temperature of the recorded worst HBM figure (spec/worst.csv)
    import worstcase

    w = next((r for r in worstcase.read_worst() if r["key"] == "hbm_gate_peak" and r["view"] == "schematic"), None)
    at = worstcase.parse_corner(w["corner"]) if w else {"mos": "ss", "res": "wcs", "temp": -40}
    corners = [{"mode": m, "mos": at["mos"], "res": at["res"], "temp": at["temp"]} for m in pad33.MODES]
    rows = pad33.hbm(d / "pad33.spice", corners, tag="plots", tstop="200n")
    if any(not (r["dir"] / "wave.txt").exists() for r in rows):
        # a result reused from before the deck wrote its waveform: run again
        for r in rows:
            (r["dir"] / "hbm.key").unlink(missing_ok=True)
        rows = pad33.hbm(d / "pad33.spice", corners, tag="plots", tstop="200n")
    fig, axs = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for ax, r in zip(axs.flat, rows):
        t, (vpad, vcore, vdd, vss, _) = _wave(r["dir"] / "wave.txt", 5)
        keep = t <= 200e-9
        t, vpad, vcore, vdd, vss = (x[keep] for x in (t, vpad, vcore, vdd, vss))
        gate = np.maximum(abs(vcore - vdd), abs(vcore - vss))
        tn = t * 1e9
        ax.plot(tn, vpad, label="V(PAD)", color="C0")
        ax.plot(tn, vcore, label="V(CORE)", color="C1")
        ax.plot(tn, vdd - vss, label="V(VDD) − V(VSS)", color="C2")
        ax.plot(tn, gate, label="victim gate stress |VGS|", color="C3", lw=1.8)
        ax.axhline(LIMIT_GATE_V, color="C3", ls="--", lw=0.8)
        ax.axhline(-LIMIT_GATE_V, color="C3", ls="--", lw=0.8)
        ax.set_title(f"{r['mode']}: peak gate stress {r['v_gate']:.2f} V, Ipk {r['ipk']:.2f} A")
        ax.set_xlim(0, 200)
        ax.set_ylabel("voltage (V)")
    for ax in axs[1]:
        ax.set_xlabel("time (ns)")
    h, lab = axs[0, 0].get_legend_handles_labels()
    h.append(plt.Line2D([], [], color="C3", ls="--", lw=0.8))
    lab.append("gate-oxide limit ±3.3 V")
    fig.legend(h, lab, loc="lower center", ncol=5, fontsize=8, frameon=False)
    fig.suptitle("pad33: HBM 2 kV, four modes, ss / −40 °C (schematic view; floating rail through 1 GΩ)")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    return _save(fig, out)


SWEEP = olguard_sim.BUILD / "pad33_sweep.json"


def _sweep_points(src=None):
    """The pad33 design-space sweep (py/pad33_sweep.py): its JSON, else its markdown table (an
    older run's; --sweep names another file)."""
    src = Path(src or SWEEP)
    js, md = src.with_suffix(".json"), src.with_suffix(".md")
    if js.exists():
        return json.loads(js.read_text()), js
    if not md.exists():
        raise FileNotFoundError("no build/pad33_sweep.json or .md: run `make pad33-sweep` first (about 30 min)")
    points = []
    for line in md.read_text().splitlines()[2:]:
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        if c[2] == "refused":
            continue
        params = json.loads(c[1].strip("`"))
        points.append({"what": c[0], "params": params, "signed_off": params == {}, "area": float(c[2]),
                       "sch": float(c[3]), **({"pex": float(c[5])} if re.match(r"^[0-9.]+$", c[5]) else {})})
    return points, md


def pad33_area_vs_stress(out, sweep=None):
    """Area against the worst gate stress of each sweep point, schematic and extracted."""
    points, src = _sweep_points(sweep)
    points = [p for p in points if p.get("area")]
    margin = next((p["margin_v"] for p in points if "margin_v" in p), 0.3)
    fig, ax = plt.subplots(figsize=SIZE)
    a = [p["area"] for p in points]
    ax.scatter([p["sch"] for p in points], a, marker="o", color="C0", label="schematic, worst of 4 modes × 3 corners")
    px = [p for p in points if "pex" in p]
    ax.scatter([p["pex"] for p in px], [p["area"] for p in px], marker="s", color="C1",
               label="extracted (R + CC), PS / ND at ss −40 °C")
    for p in px:
        ax.plot([p["sch"], p["pex"]], [p["area"]] * 2, color="0.6", lw=0.8, zorder=0)
    # points of one area (local-clamp sizes fit the same floorplan): labels stacked, not overlaid
    seen = {}
    for p in sorted(points, key=lambda p: max(p["sch"], p.get("pex", 0))):
        x = max(p["sch"], p.get("pex", 0))
        k = seen[round(p["area"])] = seen.get(round(p["area"]), -1) + 1
        ax.annotate(p["what"], (x, p["area"]), xytext=(13 if p["signed_off"] else 6, -3 + 9 * k),
                    textcoords="offset points", fontsize=6.5, color="0.3",
                    arrowprops={"arrowstyle": "-", "color": "0.75", "lw": 0.5} if k else None)
    so = next(p for p in points if p["signed_off"])
    ax.scatter([max(so["sch"], so.get("pex", 0))], [so["area"]], s=220, facecolors="none", edgecolors="k", lw=1.5,
               label=f"signed-off cell ({so['area']:.0f} µm²)")
    ax.axvline(LIMIT_GATE_V, color="C3", lw=1.2, label=f"gate-oxide limit {LIMIT_GATE_V} V")
    ax.axvline(LIMIT_GATE_V - margin, color="C3", ls="--", lw=1, label=f"margin line {LIMIT_GATE_V - margin:.1f} V")
    ax.set_xlabel("worst victim gate stress during HBM 2 kV (V)")
    ax.set_ylabel("cell area (µm²)")
    lo, hi = min(min(p["sch"] for p in points), 2.2), max(max(max(p["sch"], p.get("pex", 0)) for p in points), 3.5)
    ax.set_xlim(lo - 0.1, hi + 1.0)
    ax.legend(loc="upper right")
    ax.set_title(f"pad33: area against worst gate stress, design-space sweep ({src.name})\n"
                 "(a point over the limit in schematic is not extracted)")
    fig.tight_layout()
    return _save(fig, out)


# ---------------------------------------------------------------------------------------------
# ref8

REF8_TEMP_CORNERS = [(m, "typ", "typ", 27, 3.3) for m in ref8.MOS] + [ref8.HIGH, ref8.LOW]


def _label(c):
    return f"{c[0]}/{c[1]}/{c[2]}, {c[4]} V"


def ref8_temp(out):
    """IOUT1 against temperature per MOS corner (HBT, RES typical) and the two extreme
    combinations, generated view (ref8.tempco, sim/ref8/temp.sp writes temp_wave.txt)."""
    dut = ref8.generated_dut()
    rows = ref8.tempco(corners=REF8_TEMP_CORNERS, dut=dut)
    fig, ax = plt.subplots(figsize=SIZE)
    nom = ref8.NOMINAL * 1e6
    ax.axhspan(nom * 0.85, nom * 1.15, color="C2", alpha=0.08, label="10 µA ± 15 %")
    for k, (c, r) in enumerate(zip(REF8_TEMP_CORNERS, rows)):
        t, (i,) = _wave(r["dir"] / "temp_wave.txt", 1)
        extreme = k >= len(ref8.MOS)
        ax.plot(t, abs(i) * 1e6, ls="--" if extreme else "-", lw=1.6 if extreme else 1.2,
                color=("k", "0.55")[k - len(ref8.MOS)] if extreme else f"C{k}",
                label=f"{'extreme ' if extreme else 'MOS '}{_label(c)}  (TC {r['tc_ppm']:.0f} ppm/K)")
    ax.set_xlim(-40, 125)
    ax.set_ylim(nom * 0.8, nom * 1.2)
    ax.set_xlabel("temperature (°C)")
    ax.set_ylabel("branch current I(IOUT1) (µA)")
    ax.set_title(f"ref8: branch current against temperature (generated view, IOUT at {ref8.VOUT} V; MOS/HBT/RES corner, VDD)")
    ax.legend(loc="lower right", ncol=2)
    ax.text(-35, nom * 1.06, "the five MOS corners lie on one another: the current is ΔVBE / R (npn and rppd)",
            fontsize=7.5, color="0.3")
    fig.tight_layout()
    return _save(fig, out)


MC_N, MC_SEED = 200, 8


def ref8_mc(out):
    """Histogram of the eight branch currents over MC_N runs (seed MC_SEED), mirror mismatch only
    and all devices, with nominal ± 3σ (ref8.monte_carlo_runs, sim/ref8/mc.sp)."""
    dut = ref8.generated_dut()
    ref8.op_point(ref8.TYP, dut=dut, tag=ref8._tag("nom", *ref8.TYP))  # the nominal, once, before the two runs
    with ThreadPoolExecutor(2) as ex:  # the two Monte Carlo decks side by side
        mcs = list(ex.map(lambda core: ref8.monte_carlo_runs(n=MC_N, seed=MC_SEED, core=core, dut=dut), (False, True)))
    fig, axs = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for ax, (nom, runs), what in zip(axs, mcs, ("mirror stages only", "all devices")):
        a = np.array(runs) * 1e6
        nm = float(np.mean(nom)) * 1e6
        s3 = max(3 * np.std(a[:, k] / (nom[k] * 1e6) - 1, ddof=1) for k in range(8)) * 100
        lo, hi = min(a.min(), nm * (1 - s3 / 100)), max(a.max(), nm * (1 + s3 / 100))
        bins = np.linspace(lo - 0.02 * (hi - lo), hi + 0.02 * (hi - lo), 36)
        ax.hist([a[:, k] for k in range(8)], bins=bins, histtype="barstacked", lw=0,
                color=[plt.cm.viridis(k / 7) for k in range(8)], label=[f"IOUT{k + 1}" for k in range(8)])
        ax.axvline(nm, color="k", lw=1, label=f"nominal {nm:.2f} µA")
        for sgn in (-1, 1):
            ax.axvline(nm * (1 + sgn * s3 / 100), color="C3", ls="--", lw=1,
                       label=f"nominal ± 3σ (worst branch, {s3:.2f} %)" if sgn > 0 else None)
        ax.set_title(f"{what}: {MC_N} runs, seed {MC_SEED}")
        ax.set_xlabel("branch current (µA)")
    axs[0].set_ylabel("runs per bin (eight branches stacked)")
    axs[0].set_ylim(0, axs[0].get_ylim()[1] * 1.3)
    axs[0].legend(loc="upper left", ncol=2, fontsize=6.5)
    axs[1].legend(loc="upper left", ncol=2, fontsize=6.5)
    fig.suptitle("ref8: Monte Carlo of the eight branch currents (kit mismatch models, tt/typ/typ 27 °C 3.3 V)")
    fig.tight_layout()
    return _save(fig, out)


STARTUP_CORNERS = (ref8.TYP, ref8.HIGH, ref8.LOW)


def ref8_startup(out, t_max_us=10.0):
    """Branch current and npn VCE during and after the 1 µs supply ramp at typical and the two
    extreme corners (ref8.startup, sim/ref8/startup.sp writes startup_wave.txt)."""
    dut = ref8.generated_dut()
    rows = ref8.startup(cases=[(c, 1e-6) for c in STARTUP_CORNERS], dut=dut)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for k, (c, r) in enumerate(zip(STARTUP_CORNERS, rows)):
        t, (i, va, vq2n, _) = _wave(r["dir"] / "startup_wave.txt", 4)
        keep = t <= t_max_us * 1e-6
        tu = t[keep] * 1e6
        lab = f"{c[0]}/{c[1]}/{c[2]} {c[3]} °C {c[4]} V: settled (1 %) at {r['t_settle_us']:.2f} µs"
        a1.plot(tu, i[keep] * 1e6, color=f"C{k}", label=lab)
        a2.plot(tu, va[keep], color=f"C{k}")
        a2.plot(tu, vq2n[keep], color=f"C{k}", ls="--")
        a1.axvline(r["t_settle_us"], color=f"C{k}", ls=":", lw=0.9)
    for ax in (a1, a2):
        ax.axvspan(0, 1.0, color="0.5", alpha=0.08)
    a1.text(0.5, 17, "VDD ramp", color="0.3", fontsize=7.5, ha="center")
    a1.set_ylim(-5, 20)
    a1.set_ylabel("I(IOUT1) sourced (µA)")
    a1.legend(loc="upper right")
    a2.set_ylabel("npn VCE (= VBE, V)")
    a2.set_ylim(0, 0.9)
    a2.set_xlabel("time (µs)")
    a2.set_xlim(0, t_max_us)
    a2.legend([plt.Line2D([], [], color="k"), plt.Line2D([], [], color="k", ls="--")],
              ["Q1 (node A)", "Q2, 8 in parallel (node Q2N)"], loc="lower right")
    a1.set_title(f"ref8: start-up, supply ramp 0 → VDD in 1 µs, IOUT into {ref8.RLOAD / 1e3:g} kΩ (generated view)")
    fig.tight_layout()
    return _save(fig, out)


# ---------------------------------------------------------------------------------------------
# layouts


def _lef_size(lef):
    m = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", Path(lef).read_text(), re.M)
    return float(m.group(1)), float(m.group(2))


def _layout(cell, out):
    """The generated layout, rendered headless by verify/render_layout.py under the kit's Python
    (klayout module, the kit's layer properties), framed with the cell's name and size."""
    d, area = _block(cell)
    raw = WORK / f"{cell}_layout_raw.png"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(olguard_sim.PDK_ROOT))
    w, h = _lef_size(d / f"{cell}.lef")
    # picture as wide as the figure, as tall as the cell's aspect asks (at most 450 px)
    pw, ph = 780, min(450, round(780 * h / w * 1.06) + 10)
    subprocess.run([PYTHON_EXE, str(ROOT / "verify" / "render_layout.py"), str(d / f"{cell}.gds"), str(raw), str(pw), str(ph)],
                   check=True, env=env)
    title_px = 40
    fig = plt.figure(figsize=(SIZE[0], (ph + title_px + 10) / DPI))
    ax = fig.add_axes((0.01, 5 / (ph + title_px + 10), 0.98, ph / (ph + title_px + 10)))
    ax.imshow(plt.imread(raw), interpolation="antialiased")
    ax.axis("off")
    fig.suptitle(f"{cell} layout (olguard gen {cell} --preset default): {w:.2f} × {h:.2f} µm, {area:.0f} µm²",
                 y=1 - 8 / (ph + title_px + 10), va="top")
    return _save(fig, out)


def pad33_layout(out):
    return _layout("pad33", out)


def ref8_layout(out):
    return _layout("ref8", out)


FIGURES = {f.__name__: f for f in (pad33_hbm, pad33_area_vs_stress, ref8_temp, ref8_mc, ref8_startup,
                                   pad33_layout, ref8_layout)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--sweep", type=Path, help="pad33 sweep output to plot (default build/pad33_sweep.json or .md)")
    ap.add_argument("figures", nargs="*", help=", ".join(FIGURES))
    a = ap.parse_args(argv)
    unknown = set(a.figures) - set(FIGURES)
    if unknown:
        ap.error(f"unknown figure(s) {sorted(unknown)}; known: {', '.join(FIGURES)}")
    for name in a.figures or FIGURES:
        try:
            kw = {"sweep": a.sweep} if name == "pad33_area_vs_stress" else {}
            p = FIGURES[name](a.out / f"{name}.png", **kw)
        except FileNotFoundError as e:
            if a.figures:  # asked for by name: an error
                raise
            print(f"WARNING: {name} not made, {e}", flush=True)
            continue
        print(f"{p}  {p.stat().st_size // 1024} KB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
