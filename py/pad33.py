"""pad33 benches: ngspice runs of sim/pad33/*.sp on the cell's SPICE view (schematic or
extracted), each figure returned with the corner it came from.

Each bench takes a list of corner dicts (py/worstcase.py) and returns a row per corner {corner
fields..., figures...}. figures() runs them over their whole condition space (the full search of
`make main`) or at a plan (the worst sets spec/worst.csv records: the test suite's short form).
"""
import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

import olguard_sim

OUT = olguard_sim.BUILD / "pad33"
# The signed-off cell's views, generated once for the tests and the sign-off table alike (the
# benches' results are then reused across them: olguard_sim.run).
CELL_DIR = OUT / "cell"


def hand():
    """`olguard hand` as a dict."""
    out = subprocess.run([str(olguard_sim.OLGUARD), "hand"], capture_output=True, text=True, check=True).stdout
    return json.loads(out)


# ---------------------------------------------------------------------------------------------
# Bench 4: pnpn latch-up from the tap geometry (src/hand/taps.rs, sim/pad33/latchup.sp)


def _latchup_run(row, temp, tag):
    params = {
        "RW": row["rw"], "RSUB": row["rsub"], "RLINK": row["rlink"], "ROUTER": row["router"],
        "BF_PNP": row["beta_pnp"], "BF_NPN": row["beta_npn"], "ESC": row["escape"],
        "IKF_P": row["pnp_ikf_per_um2"], "AREA_P": row["area_p_um2"], "AREA_N": row["area_n_um2"],
        "TEMP": temp,
    }
    deck = olguard_sim.render("pad33/latchup.sp", OUT / "latchup" / tag, **params)
    r = olguard_sim.run(deck)
    return {"spacing_um": row["spacing_um"], "temp": temp, "v_hold": r["v_hold"],
            "latched_3v3": r["latched_3v3"], "latch_free_13v": r["latch_free_13v"],
            "beta_npn": row["beta_npn"], "rw": row["rw"], "rsub": row["rsub"]}


def latchup_space():
    """Every spacing of the sweep, nominal and pessimistic assumptions, 27 and 125 °C."""
    lu = hand()["latchup"]
    return [{"spacing": r["spacing_um"], "assume": kind, "temp": t}
            for kind in ("nominal", "pessimistic") for r in lu[kind] for t in (27, 125)]


def latchup(corners):
    """Holding voltage at each corner dict (spacing in µm, assume nominal|pessimistic, temp)."""
    lu = hand()["latchup"]
    rows = []
    for c in corners:
        row = next(r for r in lu[c["assume"]] if abs(r["spacing_um"] - float(c["spacing"])) < 1e-9)
        res = _latchup_run(row, c["temp"], f"{c['assume']}_{row['spacing_um']}_{c['temp']}")
        rows.append({**c, **res})
    return rows


def latchup_fault(spacing_um=None):
    """Planted fault: ties moved 20 µm away and no outer rings (taps::latchup_table_taps_moved),
    at the cell's spacing, at the corner the row is signed off at (pessimistic, 125 °C)."""
    lu = hand()["latchup"]
    s = lu["cell_spacing_um"] if spacing_um is None else spacing_um
    row = next(r for r in lu["taps_moved_20um_no_outer"] if r["spacing_um"] == s)
    res = _latchup_run(row, 125, f"fault_taps_moved_{s}")
    res["assume"] = "pessimistic, taps moved 20 um, no outer rings"
    return res


# ---------------------------------------------------------------------------------------------
# Corners. A corner is a dict of condition fields (py/worstcase.py): `mos` (cornerMOShv: tt ss ff
# sf fs), `res` (cornerRES: typ wcs bcs), `temp` (°C), and per bench the supply `vdd`, the HBM
# `mode`, the diode `cards` variant, the overshoot `width`. The kit's diode corners (cornerDIO)
# move only its Schottky card, not the ESD cards (diodevdd_mod/diodevss_mod) nor dantenna/
# dpantenna, so every run uses dio_tt and no field for it is searched.
MOS = ("tt", "ss", "ff", "sf", "fs")
RES = ("typ", "wcs", "bcs")
TEMPS = (-40, 27, 125)
VDDS = (3.0, 3.3, 3.6)
TYP = {"mos": "tt", "res": "typ", "temp": 27}


def models(c):
    """The model-library sections of a corner."""
    return {"MOS": f"mos_{c['mos']}", "RES": f"res_{c['res']}", "DIO": "dio_tt"}


def _tag(c):
    return "_".join(f"{k}{c[k]}" for k in sorted(c)).replace("-", "m").replace(".", "p")


def process_corners():
    return [{"mos": m, "res": r, "temp": t} for m in MOS for r in RES for t in TEMPS]


# The four HBM modes: zap polarity, grounded rail, floating rail.
MODES = {"PS": (+1, "vss", "vdd"), "NS": (-1, "vss", "vdd"), "PD": (+1, "vdd", "vss"), "ND": (-1, "vdd", "vss")}


def run_many(jobs):
    """Runs (deck) jobs in parallel, one ngspice a core; results in job order."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(olguard_sim.run, jobs))


def pessimistic_dut(dut, out, factor=0.5):
    """The SPICE view with every diode's forward card at `factor` of its drawn junction (area and
    perimeter), i.e. its series resistance 1/factor times: bounds the error of using the kit's
    forward-characterised ESD cards for diodes that LVS sees as dantenna/dpantenna."""
    text = Path(dut).read_text()

    def scale(m):
        return f"{m.group(1)}area={float(m.group(2)) * factor:g} pj={float(m.group(3)) * factor:g}"

    new = re.sub(r"^(D\S+ \S+ \S+ \S+ )area=([0-9.eE+-]+) pj=([0-9.eE+-]+)", scale, text, flags=re.M)
    assert new != text, "no diode line to scale"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out


def hbm_space():
    """The HBM bench's full condition space (forward ESD cards; the half-area variant runs at the
    worst set of this one, see figures())."""
    return [{"mode": m, **c, "cards": "forward"} for m in MODES for c in process_corners()]


def hbm(dut, corners, vzap=2000, tag="sch", tstop="300n"):
    """HBM at each corner dict (mode, mos, res, temp; other fields ignored): rows with the worst
    |VGS| (= |VGB|: each victim's body is on its source) of the victim inverter at CORE, over the
    first `tstop` of the pulse: the gate peak falls within its first 20 ns in every mode, and by
    300 ns the current is down to 13 % of its peak (τ 150 ns) and the gate stress under 1.6 V (a
    1 µs run of the signed-off cell)."""
    jobs = []
    for c in corners:
        pol, gnd, flt = MODES[c["mode"]]
        run_dir = OUT / "hbm" / tag / _tag({k: c[k] for k in ("mode", "mos", "res", "temp")})
        jobs.append(olguard_sim.render(
            "pad33/hbm.sp", run_dir, DUT=Path(dut).absolute(), TEMP=c["temp"], VZAP=pol * vzap, GND=gnd,
            FLOAT=MODES[c["mode"]][2], TSTOP=tstop, WAVE=run_dir / "wave.txt", **models(c)))
    return [{**c, "dir": Path(d).parent, **r} for c, d, r in zip(corners, jobs, run_many(jobs))]


def lvs_card_dut(spice, cdl, out):
    """The SPICE view with each diode as the device LVS sees (the kit's dantenna/dpantenna, its
    reverse-characterised card) at the CDL's drawn size: the other bound on every figure that
    depends on the diode card. Its forward rs is kΩ, so this variant is for leakage and
    capacitance only (its HBM figure would be meaningless, see the project notes)."""
    sizes = {}
    for line in Path(cdl).read_text().splitlines():
        m = re.match(r"^(D\S+) (\S+) (\S+) (d\w*antenna) A=([0-9.eE+-]+)p P=([0-9.eE+-]+)u m=(\d+)", line)
        if m:
            name, a, c, model, area, perim, mult = m.groups()
            s, p = float(perim) / 2, float(area)
            w = (s - (s * s - 4 * p) ** 0.5) / 2
            sizes[name] = f"X{name} {a} {c} {model} l={s - w:.6g}u w={w:.6g}u m={mult}"
    lines = []
    for line in Path(spice).read_text().splitlines():
        name = line.split(" ", 1)[0]
        lines.append(sizes.pop(name) if name in sizes else line)
    assert not sizes, f"diodes of the CDL missing from the SPICE view: {sorted(sizes)}"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


# ---------------------------------------------------------------------------------------------
# Bench 2: overshoot train and supply ramp (sim/pad33/overshoot.sp, ramp.sp)

WIDTHS = (10e-9, 100e-9, 1e-6, 10e-6)
OVERSHOOT_V = 2.0
# (corner, temperature, supply): typical, and the two extremes for a leaky, easily triggered
# clamp (fast, hot, high supply) and a slow, cold, low-supply one.
SUPPLY_SHORT = (("tt", 27, 3.3), ("ff", 125, 3.6), ("ss", -40, 3.0))


def overshoot_space():
    return [{**c, "vdd": v, "width": w} for c in process_corners() for v in VDDS for w in WIDTHS]


def clamp_probe(dut):
    """ngspice lines that save the rail clamp's channel current and sum it into `iclamp`: the one
    XMC0 of the SPICE view, or every finger of the clamp's size in an extracted netlist (kpex
    writes one device a finger; the wrapper adds the Xpex level)."""
    text = Path(dut).read_text()
    m = re.search(r"^XMC0 \S+ \S+ \S+ \S+ sg13_hv_nmos w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)", text, re.M)
    if m:
        devs = ["n.xdut.xmc0.nsg13_hv_nmos"]
    else:
        view = olguard_sim.ROOT / "build" / "pad33_view_for_probe"
        cell, _ = olguard_sim.gen("pad33", view, preset="default")
        m = re.search(r"^XMC0 \S+ \S+ \S+ \S+ sg13_hv_nmos w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)",
                      (view / f"{cell}.spice").read_text(), re.M)
        wf, l = float(m.group(1)) / int(m.group(3)), float(m.group(2))
        devs = []
        for line in re.findall(r"^X\S+ (?:\S+ ){4}sg13_hv_nmos .*$", text, re.M):
            p = dict(re.findall(r"(\w+)=([0-9.e+-]+)", line))
            if abs(float(p["w"]) * 1e6 - wf) < 1e-6 and abs(float(p["l"]) * 1e6 - l) < 1e-6:
                devs.append(f"n.xdut.xpex.{line.split()[0].lower()}.nsg13_hv_nmos")
        assert len(devs) == int(m.group(3)), f"{len(devs)} clamp fingers found in {dut}, {m.group(3)} drawn"
    save = "save " + " ".join(f"@{d}[ids]" for d in devs)
    let = ["let iclamp = 0 * time"] + [f"let iclamp = iclamp + @{d}[ids]" for d in devs]
    return {"CLAMP_SAVE": save, "CLAMP_LET": "\n".join(let)}


def overshoot(dut, corners, tag="sch"):
    """The pad driven OVERSHOOT_V beyond each rail for each corner dict (mos, res, temp, vdd,
    width): the clamp's largest current."""
    jobs = []
    probe = clamp_probe(dut)
    for c in corners:
        w = float(c["width"])
        t0 = 2e-6
        t1 = t0 + w + 1e-6
        run_dir = OUT / "overshoot" / tag / _tag({k: c[k] for k in ("mos", "res", "temp", "vdd", "width")})
        jobs.append(olguard_sim.render(
            "pad33/overshoot.sp", run_dir, DUT=Path(dut).absolute(), TEMP=c["temp"], VDD=c["vdd"], OV=OVERSHOOT_V,
            WIDTH=w, T0=t0, T1=t1, TSTOP=t1 + w + 1e-6, TMAX=min(w / 20, 50e-9), **probe, **models(c)))
    return [{**c, **r} for c, r in zip(corners, run_many(jobs))]


def ramp(dut, corners, tag="sch", vdd=3.6, t_ramp=1e-6, t_stop=30e-6):
    """Supply ramp 0 -> vdd in t_ramp at each corner dict (mos, res, temp): clamp current during
    it, release time, settled current."""
    jobs = []
    probe = clamp_probe(dut)
    for c in corners:
        run_dir = OUT / "ramp" / tag / _tag({k: c[k] for k in ("mos", "res", "temp")})
        jobs.append(olguard_sim.render(
            "pad33/ramp.sp", run_dir, DUT=Path(dut).absolute(), TEMP=c["temp"], VDD=vdd, TRAMP=t_ramp, TSTOP=t_stop,
            TEND=t_stop * 0.995, **probe, **models(c)))
    return [{**c, "vdd": vdd, **r} for c, r in zip(corners, run_many(jobs))]


# ---------------------------------------------------------------------------------------------
# Bench 3: leakage at 125 °C and capacitance (sim/pad33/leak_cap.sp)

# Leakage is a hot-corner row (125 °C, spec/spec.csv) taken at the highest supply (3.6 V: the
# most reverse bias on the VDD diodes); capacitance is searched over every temperature.
LEAK_VDD = 3.6


def leak_cap_space():
    return [{**c, "vdd": LEAK_VDD, "cards": k} for c in process_corners() for k in ("forward", "lvs")]


def leak_cap(dut, corners, tag="sch", victim=False):
    """Pad leakage (pad at 0 V and 3.3 V) and the cell's own capacitance (0 V, 1.65 V) at each
    corner dict (mos, res, temp, vdd). `victim` puts bench 1's inverter at CORE (its Miller
    capacitance is a note beside the cell's figure, not part of it)."""
    jobs = []
    for c in corners:
        run_dir = OUT / "leak_cap" / (tag + ("_victim" if victim else "")) / _tag({k: c[k] for k in ("mos", "res", "temp", "vdd")})
        jobs.append(olguard_sim.render("pad33/leak_cap.sp", run_dir, DUT=Path(dut).absolute(), TEMP=c["temp"],
                                       VDD=c["vdd"], VICTIM="" if victim else "*", **models(c)))
    return [{**c, **r} for c, r in zip(corners, run_many(jobs))]


# ---------------------------------------------------------------------------------------------
# Extraction


def extract(gds, cdl, out_dir, timeout=1800):
    """klayout-pex R + CC (verify/pex.py --combine R+CC): the ESD path's wiring resistance in full,
    the coupling capacitance lumped per net pair. RC does not finish on a cell with a clamp of
    this size (notes: > 26 min); R and CC separately take minutes. Returns the wrapped netlist."""
    kpex_python = olguard_sim.ROOT / "kpex" / "bin" / "python"
    if not kpex_python.exists():
        subprocess.run(["make", "-C", str(olguard_sim.ROOT), "pex-venv"], check=True)
    out, stamp = Path(out_dir) / "pad33_pex.spice", Path(out_dir) / "stamp"
    h = hashlib.sha256()
    for f in (gds, cdl, olguard_sim.ROOT / "verify" / "pex.py", olguard_sim.ROOT / "verify" / "rnet.py"):
        h.update(Path(f).read_bytes())
    if out.exists() and stamp.exists() and stamp.read_text() == h.hexdigest():
        return out  # the same layout through the same driver: reuse
    r = subprocess.run([str(kpex_python), str(olguard_sim.ROOT / "verify" / "pex.py"), str(gds), str(cdl), str(out_dir),
                        "--combine", "R+CC", "--timeout", str(timeout)], capture_output=True, text=True)
    print(r.stdout[-2000:])
    if r.returncode != 0:
        raise RuntimeError(r.stdout[-3000:] + r.stderr[-3000:])
    stamp.write_text(h.hexdigest())
    return out


PEX = olguard_sim.BUILD / "pex"


def extracted_dut():
    """`make pex CELL=pad33`: the signed-off cell's wrapped R+CC extraction as
    build/pex/pad33_pex.spice (`.subckt pad33 PAD CORE VDD VSS`), the file the sign-off simulates."""
    olguard_sim.gen("pad33", CELL_DIR, preset="default")
    net = extract(CELL_DIR / "pad33.gds", CELL_DIR / "pad33.cdl", PEX / "pad33")
    return olguard_sim.publish(net, PEX / "pad33_pex.spice")


# ---------------------------------------------------------------------------------------------
# The whole sign-off: every figure as a worstcase.Figure


def _pick(plan, bench, space):
    """The corners a bench runs at: its whole space (plan None: the full search), or the plan's."""
    if plan is None:
        return space()
    return plan.get(bench, [])


def figures(view, plan=None, gds=None, cdl=None, spice=None):
    """Every figure of the cell in `view` ('schematic': the generated SPICE view and its modelling
    variants, plus the layout rows; 'extracted': the R+CC extraction). `plan` is {bench: [corner
    dicts]} (worstcase.plan: the short form; the extracted view of the full search), or None for
    every bench over its whole space."""
    from worstcase import Figure

    gds, cdl, spice = (Path(x) if x else CELL_DIR / f"pad33.{e}" for x, e in ((gds, "gds"), (cdl, "cdl"), (spice, "spice")))
    if spice is None or not Path(spice).exists():
        olguard_sim.gen("pad33", CELL_DIR, preset="default")
    out = []
    if view == "schematic":
        duts = {"forward": spice, "half": pessimistic_dut(spice, spice.with_name("pad33_pessimistic.spice")),
                "lvs": lvs_card_dut(spice, cdl, spice.with_name("pad33_lvscard.spice"))}
    else:
        pex = extracted_dut()
        duts = {"forward": pex, "lvs": pex}
    ext = " EXTRACTED" if view == "extracted" else ""

    hb = _pick(plan, "hbm", hbm_space)
    if view == "extracted":
        # the extraction has its own diodes: every planned corner once, cards field dropped; over
        # 100 ns (the gate peak falls within the first 20 ns in every mode)
        hb_rows = hbm(pex, _dedupe([{k: c[k] for k in ("mode", "mos", "res", "temp")} for c in hb]), tag="pex",
                      tstop="100n")
    else:
        hb_rows = []
        for cards in ("forward", "half"):
            cs = _dedupe([c for c in hb if c.get("cards", "forward") == cards])
            hb_rows += [dict(r, cards=cards) for r in hbm(duts[cards], cs, tag="sch" if cards == "forward" else "half")]
        if plan is None:
            # the modelling variant (diode cards at half area) at the forward cards' worst corners
            worst = sorted(hb_rows, key=lambda r: -r["v_gate"])[:4]
            half = [{**{k: r[k] for k in ("mode", "mos", "res", "temp")}, "cards": "half"} for r in worst]
            hb_rows += [dict(r, cards="half") for r in hbm(duts["half"], half, tag="half")]
    for r in hb_rows:
        c = {k: r[k] for k in ("mode", "mos", "res", "temp")}
        if view == "schematic":
            c["cards"] = r.get("cards", "forward")
        out.append(Figure("hbm_gate_peak", r["v_gate"], view, "hbm", c,
                          f"{r['mode']} {r['mos']}/{r['res']} {r['temp']} C{ext}, tester Ipk {r['ipk']:.3f} A",
                          extra={"ipk": r["ipk"], "v_pad": r.get("v_pad")}))

    ov = _pick(plan, "overshoot", overshoot_space)
    if ov:
        for r in overshoot(duts["forward"], _dedupe(ov), tag="pex" if view == "extracted" else "sch"):
            c = {k: r[k] for k in ("mos", "res", "temp", "vdd", "width")}
            out.append(Figure("overshoot_clamp_current", r["i_clamp"] * 1e6, view, "overshoot", c,
                              f"{r['mos']}/{r['res']} {r['temp']} C VDD {r['vdd']} V, width {float(r['width']):g} s{ext}"))

    lc = _pick(plan, "leak_cap", leak_cap_space)
    for cards in ("forward", "lvs"):
        cs = [c for c in lc if c.get("cards", "forward") == cards]
        if view == "extracted":
            cs = [dict(c, cards="forward") for c in lc] if cards == "forward" else []
        if not cs:
            continue
        tag = "pex" if view == "extracted" else cards
        for r in leak_cap(duts[cards], _dedupe(cs), tag=tag):
            c = {k: r[k] for k in ("mos", "res", "temp", "vdd")}
            if view == "schematic":
                c["cards"] = cards
            lab = f"{r['mos']}/{r['res']} {r['temp']} C VDD {r['vdd']} V, {cards} cards{ext}"
            if r["temp"] == 125:
                out.append(Figure("pad_leakage", max(r["leak_0v"], r["leak_3v3"]) * 1e9, view, "leak_cap", c,
                                  f"pad 0 / 3.3 V, {lab}"))
            out.append(Figure("pad_capacitance", max(r["cap_0v"], r["cap_1v65"]) * 1e15, view, "leak_cap", c,
                              f"pad 0 / 1.65 V, cell alone, {lab}"))

    if view == "schematic":
        for r in latchup(_pick(plan, "latchup", latchup_space)):
            c = {k: r[k] for k in ("spacing", "assume", "temp")}
            out.append(Figure("pnpn_holding_voltage", r["v_hold"], "layout", "latchup", c,
                              f"spacing {r['spacing_um']} um, {r['assume']}, {r['temp']} C"))
    return out


def _dedupe(corners):
    out = []
    for c in corners:
        if c not in out:
            out.append(c)
    return out


def kit_cell_size(macro, lef=None):
    """(width, height) in µm of a macro of the kit's IO library, read from its LEF."""
    lef = Path(lef or olguard_sim.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef")
    text = lef.read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, flags=re.M | re.S)
    if not m:
        raise KeyError(f"{macro} not in {lef}")
    return float(m.group(1)), float(m.group(2))
