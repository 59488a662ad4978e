"""pad33 benches: ngspice runs of sim/pad33/*.sp on the cell's SPICE view (schematic or
extracted), each figure returned with the corner it came from.

Each function returns a list of rows {figure..., corner fields...}; olguard_spec.check() prints
a row beside its spec limit and the brief's figure. `short=True` is the test suite's form
(typical and the extreme corners), `short=False` the full sweep behind `make main`.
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


def latchup(short=True):
    """Holding voltage over the spacing sweep: nominal assumptions at 27 and 125 °C (every
    spacing), pessimistic ones at 125 °C. The short form: the rule minimum, the cell's own
    spacing and the largest one."""
    lu = hand()["latchup"]
    rows = []
    for kind, temps in (("nominal", (27, 125)), ("pessimistic", (125,))):
        table = lu[kind]
        if short:
            keep = {table[0]["spacing_um"], lu["cell_spacing_um"], table[-1]["spacing_um"]}
            table = [r for r in table if r["spacing_um"] in keep]
        for row in table:
            for t in temps:
                res = _latchup_run(row, t, f"{kind}_{row['spacing_um']}_{t}")
                res["assume"] = kind
                rows.append(res)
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
# Corners: MOS corner with the resistor and diode corners that go with it. A slow MOS corner is
# paired with the high-resistance rppd corner (res_wcs), a fast one with the low (res_bcs); the
# kit's diode corners move only its Schottky, so dio_ss/dio_ff are listed for completeness.
CORNERS = {
    "tt": {"MOS": "mos_tt", "RES": "res_typ", "DIO": "dio_tt"},
    "ss": {"MOS": "mos_ss", "RES": "res_wcs", "DIO": "dio_ss"},
    "ff": {"MOS": "mos_ff", "RES": "res_bcs", "DIO": "dio_ff"},
}
TEMPS = (-40, 27, 125)
# Short form: typical, and the two extremes that move the gate stress most (slow and cold: the
# clamp's weakest drive; fast and hot: the lowest series resistance and leakiest junctions).
SHORT = (("tt", 27), ("ss", -40), ("ff", 125))

# The four HBM modes: zap polarity, grounded rail, floating rail.
MODES = {"PS": (+1, "vss", "vdd"), "NS": (-1, "vss", "vdd"), "PD": (+1, "vdd", "vss"), "ND": (-1, "vdd", "vss")}


# The pessimistic-card and the extracted HBM runs: at the two extreme corners (the extraction in
# PS and ND, the modes with the highest stress, over 100 ns: the gate peak falls within the first
# 20 ns in every mode).
PESSIMISTIC_HBM = dict(tag="pessimistic", corners_only=(("ss", -40), ("ff", 125)))
PEX_HBM = dict(modes=("PS", "ND"), tag="pex", tstop="100n", corners_only=(("ss", -40), ("ff", 125)))


def corners(short):
    return SHORT if short else tuple((c, t) for c in CORNERS for t in TEMPS)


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


def hbm(dut, short=True, modes=tuple(MODES), vzap=2000, tag="sch", tstop="300n", corners_only=None):
    """HBM in each mode at each corner: rows with the worst |VGS| (= |VGB|: each victim's body is
    on its source) of the victim inverter at CORE, over the first `tstop` of the pulse: the gate
    peak falls within its first 20 ns in every mode, and by 300 ns the current is down to 13 % of
    its peak (τ 150 ns) and the gate stress under 1.6 V (a 1 µs run of the signed-off cell).
    `corners_only` narrows the corner list (the extraction runs over 100 ns)."""
    jobs, keys = [], []
    for mode in modes:
        pol, gnd, flt = MODES[mode]
        for corner, temp in corners_only or corners(short):
            run_dir = OUT / "hbm" / tag / f"{mode}_{corner}_{temp}"
            deck = olguard_sim.render(
                "pad33/hbm.sp", run_dir, DUT=Path(dut).absolute(), TEMP=temp, VZAP=pol * vzap, GND=gnd, FLOAT=flt,
                TSTOP=tstop, WAVE=run_dir / "wave.txt", **CORNERS[corner])
            jobs.append(deck)
            keys.append((mode, corner, temp))
    rows = []
    for (mode, corner, temp), r in zip(keys, run_many(jobs)):
        rows.append({"mode": mode, "corner": corner, "temp": temp, **r})
    return rows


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


def supply_corners(short):
    return SUPPLY_SHORT if short else tuple((c, t, v) for c in CORNERS for t in TEMPS for v in (3.0, 3.3, 3.6))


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


def overshoot(dut, short=True, tag="sch", corners_only=None, widths=WIDTHS):
    """The pad driven OVERSHOOT_V beyond each rail for each width: the clamp's largest current."""
    jobs, keys = [], []
    probe = clamp_probe(dut)
    for corner, temp, vdd in corners_only or supply_corners(short):
        for w in widths:
            t0 = 2e-6
            t1 = t0 + w + 1e-6
            run_dir = OUT / "overshoot" / tag / f"{corner}_{temp}_{vdd}_{w:g}"
            jobs.append(olguard_sim.render(
                "pad33/overshoot.sp", run_dir, DUT=Path(dut).absolute(), TEMP=temp, VDD=vdd, OV=OVERSHOOT_V, WIDTH=w,
                T0=t0, T1=t1, TSTOP=t1 + w + 1e-6, TMAX=min(w / 20, 50e-9), **probe, **CORNERS[corner]))
            keys.append({"corner": corner, "temp": temp, "vdd": vdd, "width": w})
    return [{**k, **r} for k, r in zip(keys, run_many(jobs))]


def ramp(dut, short=True, tag="sch", vdd=3.6, t_ramp=1e-6, t_stop=30e-6):
    """Supply ramp 0 -> vdd in t_ramp: clamp current during it, release time, settled current."""
    jobs, keys = [], []
    probe = clamp_probe(dut)
    for corner, temp in corners(short):
        run_dir = OUT / "ramp" / tag / f"{corner}_{temp}"
        jobs.append(olguard_sim.render(
            "pad33/ramp.sp", run_dir, DUT=Path(dut).absolute(), TEMP=temp, VDD=vdd, TRAMP=t_ramp, TSTOP=t_stop,
            TEND=t_stop * 0.995, **probe, **CORNERS[corner]))
        keys.append({"corner": corner, "temp": temp, "vdd": vdd})
    return [{**k, **r} for k, r in zip(keys, run_many(jobs))]


# ---------------------------------------------------------------------------------------------
# Bench 3: leakage at 125 °C and capacitance (sim/pad33/leak_cap.sp)


def leak_cap(dut, short=True, tag="sch", vdd=3.6):
    """Pad leakage (pad at 0 V and 3.3 V) and capacitance (0 V, 1.65 V) at each corner and
    temperature, the supply at its highest (3.6 V: the most reverse bias on the VDD diodes)."""
    jobs, keys = [], []
    for corner, temp in corners(short):
        run_dir = OUT / "leak_cap" / tag / f"{corner}_{temp}"
        jobs.append(olguard_sim.render("pad33/leak_cap.sp", run_dir, DUT=Path(dut).absolute(), TEMP=temp, VDD=vdd,
                                       **CORNERS[corner]))
        keys.append({"corner": corner, "temp": temp, "vdd": vdd})
    rows = [{**k, **r} for k, r in zip(keys, run_many(jobs))]
    if short and not any(r["temp"] == 125 for r in rows):
        raise AssertionError("the short form must hold the hot corner")
    return rows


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


# ---------------------------------------------------------------------------------------------
# The whole sign-off, for `make main`: every figure as (spec key, value in the row's unit, label)


def figures(gds, cdl, spice, short=False, extracted=True):
    """Runs every bench on the cell (full corner sweep unless short) and, if asked, on its
    extraction; yields (key, value, label) for each figure that has a spec row."""
    out = []
    for r in hbm(spice, short=short):
        out.append(("hbm_gate_peak", r["v_gate"], f"{r['mode']} {r['corner']} {r['temp']} C, schematic, forward ESD cards"))
    for r in hbm(pessimistic_dut(spice, Path(spice).with_name("pad33_pessimistic.spice")), **PESSIMISTIC_HBM):
        out.append(("hbm_gate_peak", r["v_gate"], f"{r['mode']} {r['corner']} {r['temp']} C, diode cards at half area"))
    for r in overshoot(spice, short=short):
        out.append(("overshoot_clamp_current", r["i_clamp"] * 1e6,
                    f"{r['corner']} {r['temp']} C VDD {r['vdd']} V, width {r['width']:g} s"))
    lvs_card = lvs_card_dut(spice, cdl, Path(spice).with_name("pad33_lvscard.spice"))
    for dut, card in ((spice, "forward ESD cards"), (lvs_card, "LVS cards")):
        for r in leak_cap(dut, short=short, tag=card.split()[0]):
            lab = f"{r['corner']} {r['temp']} C VDD {r['vdd']} V, {card}"
            if r["temp"] == 125:
                out.append(("pad_leakage", max(r["leak_0v"], r["leak_3v3"]) * 1e9, f"pad 0 / 3.3 V, {lab}"))
            out.append(("pad_capacitance", max(r["cap_0v"], r["cap_1v65"]) * 1e15, f"pad 0 / 1.65 V, {lab}"))
    for r in latchup(short=short):
        out.append(("pnpn_holding_voltage", r["v_hold"], f"spacing {r['spacing_um']} um, {r['assume']}, {r['temp']} C"))
    if extracted:
        pex = extract(gds, cdl, Path(gds).parent / "pex")
        for r in hbm(pex, **PEX_HBM):
            out.append(("hbm_gate_peak", r["v_gate"], f"{r['mode']} {r['corner']} {r['temp']} C, EXTRACTED"))
        worst_supply = (("ff", 125, 3.6),)
        for r in overshoot(pex, short=True, tag="pex", corners_only=worst_supply, widths=(10e-9, 10e-6)):
            out.append(("overshoot_clamp_current", r["i_clamp"] * 1e6,
                        f"{r['corner']} {r['temp']} C VDD {r['vdd']} V, width {r['width']:g} s, EXTRACTED"))
        for r in leak_cap(pex, short=True, tag="pex"):
            if r["temp"] == 125:
                out.append(("pad_leakage", max(r["leak_0v"], r["leak_3v3"]) * 1e9, f"{r['corner']} {r['temp']} C, EXTRACTED"))
            out.append(("pad_capacitance", max(r["cap_0v"], r["cap_1v65"]) * 1e15, f"{r['corner']} {r['temp']} C, EXTRACTED"))
    return out


def kit_cell_size(macro, lef=None):
    """(width, height) in µm of a macro of the kit's IO library, read from its LEF."""
    lef = Path(lef or olguard_sim.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef")
    text = lef.read_text()
    m = re.search(rf"^MACRO {re.escape(macro)}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, flags=re.M | re.S)
    if not m:
        raise KeyError(f"{macro} not in {lef}")
    return float(m.group(1)), float(m.group(2))
