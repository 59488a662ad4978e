"""pad33 benches: ngspice runs of sim/pad33/*.sp on the cell's SPICE view (schematic or
extracted), each figure returned with the corner it came from.

Each bench takes a list of corner dicts (py/worstcase.py) and returns a row per corner {corner
fields..., figures...}. figures() runs them over their whole condition space (the full search of
`make main`) or at a plan (the worst sets spec/worst.csv records: the test suite's short form).
"""
import hashlib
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
    return olguard_sim.hand()


# Bench 4, latch-up from the tap geometry read back from the drawn cell: py/pad33_latchup.py.
from pad33_latchup import PYTHON_EXE, cell_gds as _cell_gds, latchup, latchup_fault, latchup_geom, latchup_space, taps_away_gds  # noqa: E402,F401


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


# The operating-point check every bench of the cell makes before it reports (issue 13): the
# currents into the cell's four ports add up to this share of the largest port current (ngspice
# converges each node to reltol 1e-3; a node without a DC path or a solution reached with gmin
# shunts still in breaks it by far more), and a transient reached its end.
KCL_TOL = 5e-3


def trusted(r, deck, kcl=True):
    """`r` (a bench's RESULT values) if its operating point holds, else RuntimeError naming the
    deck: `kcl` present and finite (ngspice prints nan, which the RESULT reader does not take) and
    within KCL_TOL (benches with ammeters at the cell's ports: HBM, TLP, leak_cap), and `done` (the
    share of the transient run) at its end."""
    kcl, done = (r.get("kcl") if kcl else 0.0), r.get("done", 1.0)
    if kcl is None or not abs(kcl) <= KCL_TOL or not done >= 0.999:
        raise RuntimeError(f"pad33 bench {deck}: operating point not trusted (KCL residual {kcl}, run to {done} of its end)")
    return r


def run_many(jobs, kcl=True):
    """Runs (deck) jobs in parallel, one ngspice a core; results in job order, each checked
    (trusted) before any figure is read from it."""
    from concurrent.futures import ThreadPoolExecutor

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return [trusted(r, d, kcl) for d, r in zip(jobs, pool.map(olguard_sim.run, jobs))]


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


def hbm(dut, corners, vzap=None, tag="sch", tstop="300n", probe=True):
    """HBM at each corner dict (mode, mos, res, temp; other fields ignored): rows with the worst
    |VGS| (= |VGB|: each victim's body is on its source) of the victim inverter at CORE, over the
    first `tstop` of the pulse: the gate peak falls within its first 20 ns in every mode, and by
    300 ns the current is down to 13 % of its peak (τ 150 ns) and the gate stress under 1.6 V (a
    1 µs run of the signed-off cell). The tester is charged to `vzap` (default: the calibrated
    charge voltage, hbm_calibration); each row also carries the peak reverse voltage across the
    primary diode that should not conduct and the ESD devices' peak current densities
    (esd_probe)."""
    vzap = hbm_calibration()["v_charge"] if vzap is None else vzap
    esd = esd_probe(dut) if probe else {"ESD_SAVE": "", "ESD_MEAS": ""}
    jobs = []
    for c in corners:
        pol, gnd, flt = MODES[c["mode"]]
        run_dir = OUT / "hbm" / tag / _tag({k: c[k] for k in ("mode", "mos", "res", "temp")})
        jobs.append(olguard_sim.render(
            "pad33/hbm.sp", run_dir, DUT=Path(dut).absolute(), TEMP=c["temp"], VZAP=pol * vzap, GND=gnd,
            FLOAT=flt, TSTOP=tstop, WAVE=run_dir / "wave.txt", **esd, **models(c)))
    return [{**c, "dir": Path(d).parent, "vzap": vzap, **r} for c, d, r in zip(corners, jobs, run_many(jobs))]


def _short_dut():
    """A DUT that is a short: PAD, CORE and VDD on VSS through 1 mΩ each (the calibration's load)."""
    f = OUT / "hbm_cal" / "short.spice"
    f.parent.mkdir(parents=True, exist_ok=True)
    text = ".subckt pad33 PAD CORE VDD VSS\nRpad PAD VSS 1m\nRcore CORE VSS 1m\nRvdd VDD VSS 1m\n.ends pad33\n"
    if not f.exists() or f.read_text() != text:
        f.write_text(text)
    return f


def ipk_target(hbm_v=2000):
    """The short-circuit peak the sign-off sets the tester to: the top of the JS-001 window at
    2 kV (tech::pulse::JS001_2KV_IPK_MAX, 1.48 A), scaled with the HBM rating."""
    return hand()["pulse"]["js001_2kv_ipk_max"] * hbm_v / 2000


_CAL = {}


def hbm_calibration(hbm_v=2000):
    """The tester of sim/pad33/hbm.sp calibrated into a short: its peak current at the nominal
    charge voltage (`hbm_v`), the charge voltage that gives `ipk_target` (the network is linear, so
    the peak scales with the charge), and the peak into the short at that voltage, run again to
    prove it. Printed; every HBM figure is taken at `v_charge`."""
    if hbm_v in _CAL:
        return _CAL[hbm_v]
    short = _short_dut()
    c = {"mode": "PS", **TYP}
    nominal = hbm(short, [c], vzap=hbm_v, tag=f"cal_{hbm_v}", probe=False)[0]["ipk"]
    target = ipk_target(hbm_v)
    v_charge = float(round(hbm_v * target / nominal))
    at = hbm(short, [c], vzap=v_charge, tag=f"cal_{hbm_v}_at", probe=False)[0]["ipk"]
    cal = {"hbm_v": hbm_v, "ipk_short_nominal": nominal, "target": target, "v_charge": v_charge, "ipk_short": at}
    print(f"HBM tester calibration (sim/pad33/hbm.sp into a short, tt 27 C): {hbm_v} V gives {nominal:.4f} A; "
          f"charged to {v_charge:.0f} V it gives {at:.4f} A (target {target:.3f} A, top of the JS-001 window)")
    _CAL[hbm_v] = cal
    return cal


# ---------------------------------------------------------------------------------------------
# Bench 5: 100 ns square current pulse (TLP-style), sim/pad33/tlp.sp

TLP_WIDTH = 100e-9
TLP_EDGES = (1e-9, 10e-9)


def tlp_space():
    return [{"mode": m, **c, "edge": e} for m in MODES for c in process_corners() for e in TLP_EDGES]


def tlp(dut, corners, tag="sch", ipk=None):
    """A 100 ns square pulse of `ipk` (default: the HBM bench's calibration target, 1.48 A) forced
    into PAD at each corner dict (mode, mos, res, temp, edge): the same figures as hbm()."""
    ipk = ipk_target() if ipk is None else ipk
    esd = esd_probe(dut)
    jobs = []
    for c in corners:
        pol, gnd, flt = MODES[c["mode"]]
        e = float(c["edge"])
        run_dir = OUT / "tlp" / tag / _tag({k: c[k] for k in ("mode", "mos", "res", "temp", "edge")})
        jobs.append(olguard_sim.render(
            "pad33/tlp.sp", run_dir, DUT=Path(dut).absolute(), TEMP=c["temp"], IPK=f"{ipk:g}",
            IPK_SIGNED=f"{pol * ipk:g}", EDGE=f"{e:g}", WIDTH=f"{TLP_WIDTH:g}", GND=gnd, FLOAT=flt,
            TSTOP=f"{1e-9 + 2 * e + TLP_WIDTH + 30e-9:g}", **esd, **models(c)))
    return [{**c, "ipk_forced": ipk, **r} for c, r in zip(corners, run_many(jobs))]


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
    devs, _ = _clamp_devices(dut)
    save = "save " + " ".join(f"@{d}[ids]" for d in devs)
    let = ["let iclamp = 0 * time"] + [f"let iclamp = iclamp + @{d}[ids]" for d in devs]
    return {"CLAMP_SAVE": save, "CLAMP_LET": "\n".join(let)}


def _clamp_devices(dut):
    """The rail clamp's channel devices in `dut` (ngspice instance paths) and its width (µm): the
    SPICE view's XMC0 (its finger pairs as m parallel instances, and XMC0_1 for an odd finger),
    or, in an extracted netlist (one device a finger, the wrapper's Xpex level), every HV NMOS
    finger between VDD and VSS (the rail clamp is the only one: the trigger capacitor has VSS on
    both sides, the local clamp and the driver CORE or NGATE)."""
    text = Path(dut).read_text()
    lines = re.findall(r"^(XMC0(?:_1)?) \S+ \S+ \S+ \S+ sg13_hv_nmos w=([0-9.]+)u l=[0-9.]+u ng=\d+ m=(\d+)", text, re.M)
    if lines:
        return [f"n.xdut.{n.lower()}.nsg13_hv_nmos" for n, _, _ in lines], sum(float(w) * int(m) for _, w, m in lines)
    devs, width = [], 0.0
    for name, d, s_, w in re.findall(r"^(X\S+) (\S+) \S+ (\S+) \S+ sg13_hv_nmos w=([0-9.eE+-]+)", text, re.M):
        if {d.split(".")[0], s_.split(".")[0]} == {"VDD", "VSS"}:
            devs.append(f"n.xdut.xpex.{name.lower()}.nsg13_hv_nmos")
            width += float(w) * 1e6
    assert devs, f"no rail clamp finger found in {dut}"
    return devs, width


def primary_diodes(dut):
    """The primary diodes of `dut`: {'p': [(instance path, pj µm)], 'n': [...]}, every diode on a
    forward ESD card with a terminal on PAD (the SPICE view's DP0/DN0; the extraction's fingers)."""
    text = Path(dut).read_text()
    prefix = "xdut.xpex" if re.search(r"^\.subckt pad33_pex\b", text, re.M | re.I) else "xdut"
    out = {"p": [], "n": []}
    for name, a, k, card, pj in re.findall(r"^(D\S+) (\S+) (\S+) (diodev\w+_mod) area=\S+ pj=([0-9.eE+-]+)", text, re.M):
        on_pad = [x.split(".")[0].upper() == "PAD" for x in (a, k)]
        if card == "diodevdd_mod" and on_pad[0]:
            out["p"].append((f"d.{prefix}.{name.lower()}", float(pj)))
        elif card == "diodevss_mod" and on_pad[1]:
            out["n"].append((f"d.{prefix}.{name.lower()}", float(pj)))
    assert out["p"] and out["n"], f"no primary diodes found in {dut}"
    return out


def esd_probe(dut):
    """ngspice lines (ESD_SAVE before the transient, ESD_MEAS after it) for the figures every
    stress bench prints beside the gate stress: the peak reverse voltage across the primary diode
    that should not conduct (n+ diode: PAD above VSS; p+ diode: PAD below VDD), and the peak
    current density of the ESD devices: each primary diode polarity's current over its junction
    perimeter (mA/µm; the kit's figure: tech::pulse::KIT_DIODE_A_PER_UM), the rail clamp's
    channel current over its width (mA/µm; tech::pulse::KIT_CLAMP_A_PER_UM)."""
    diodes = primary_diodes(dut)
    cdevs, cw = _clamp_devices(dut)
    save = ["save " + " ".join(f"@{d}[id]" for pol in diodes.values() for d, _ in pol),
            "save " + " ".join(f"@{d}[ids]" for d in cdevs)]
    meas = ["let vrn = v(pad) - v(vss)", "let vrp = v(vdd) - v(pad)", "let vrev = (vrn + vrp + abs(vrn - vrp)) / 2",
            "meas tran vrev_pk max vrev", "echo RESULT v_rev=$&vrev_pk"]
    for pol, devs in diodes.items():
        pj = sum(p for _, p in devs)
        meas.append(f"let id{pol} = 0 * time")
        meas += [f"let id{pol} = id{pol} + @{d}[id]" for d, _ in devs]
        meas += [f"let jd{pol} = abs(id{pol}) * 1e3 / {pj:g}", f"meas tran jd{pol}_pk max jd{pol}",
                 f"echo RESULT j_diode_{pol}=$&jd{pol}_pk"]
    meas.append("let ic = 0 * time")
    meas += [f"let ic = ic + @{d}[ids]" for d in cdevs]
    meas += [f"let jc = abs(ic) * 1e3 / {cw:g}", "meas tran jc_pk max jc", "echo RESULT j_clamp=$&jc_pk"]
    return {"ESD_SAVE": "\n".join(save), "ESD_MEAS": "\n".join(meas)}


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
    return [{**c, **r} for c, r in zip(corners, run_many(jobs, kcl=False))]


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
    return [{**c, "vdd": vdd, **r} for c, r in zip(corners, run_many(jobs, kcl=False))]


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
    for f in (gds, cdl, *olguard_sim.PEX_DRIVER):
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
    cal = hbm_calibration()
    tester = f"tester {cal['v_charge']:.0f} V: {cal['ipk_short']:.3f} A into a short"
    for r in hb_rows:
        c = {k: r[k] for k in ("mode", "mos", "res", "temp")}
        if view == "schematic":
            c["cards"] = r.get("cards", "forward")
        where = f"{r['mode']} {r['mos']}/{r['res']} {r['temp']} C{ext}, {tester}, {r['ipk']:.3f} A into the pad"
        extra = {"ipk": r["ipk"], "ipk_short": cal["ipk_short"], "v_charge": cal["v_charge"], "v_pad": r.get("v_pad")}
        out.append(Figure("hbm_gate_peak", r["v_gate"], view, "hbm", c, where, extra=extra))
        out += _esd_figures(r, view, "hbm", c, where, densities=c.get("cards", "forward") == "forward")

    tl = _pick(plan, "tlp", tlp_space)
    if tl:
        keys = ("mode", "mos", "res", "temp", "edge")
        for r in tlp(duts["forward"], _dedupe([{k: c[k] for k in keys} for c in tl]), tag="pex" if view == "extracted" else "sch"):
            c = {k: r[k] for k in keys}
            where = (f"{r['mode']} {r['mos']}/{r['res']} {r['temp']} C{ext}, {r['ipk_forced']:.2f} A for 100 ns, "
                     f"{float(r['edge']) * 1e9:g} ns edges")
            out.append(Figure("tlp_gate_peak", r["v_gate"], view, "tlp", c, where, extra={"v_pad": r.get("v_pad")}))
            out += _esd_figures(r, view, "tlp", c, where)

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


def _esd_figures(r, view, bench, c, where, densities=True):
    """The stress benches' figures beside the gate stress: the peak reverse voltage across the
    primary diode that should not conduct, and (on the drawn junction, so not for the half-card
    modelling variant) the primary diodes' and the rail clamp's peak current densities."""
    from worstcase import Figure

    out = [Figure("esd_pad_peak", r["v_rev"], view, bench, c, where)]
    if densities:
        pol = "p" if r["j_diode_p"] >= r["j_diode_n"] else "n"
        out.append(Figure("esd_diode_density", r[f"j_diode_{pol}"], view, bench, c, f"{pol}+ diode, {where}"))
        out.append(Figure("esd_clamp_density", r["j_clamp"], view, bench, c, where))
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


# ---------------------------------------------------------------------------------------------
# The flow's own figures in the documents (py/pad33_docs.py)

LATCHUP_MD = olguard_sim.ROOT / "sim" / "pad33" / "LATCHUP.md"
PAD33_MD = olguard_sim.ROOT / "docs" / "pad33.md"


def write_docs(figs):
    """sim/pad33/LATCHUP.md, docs/pad33.md and the datasheet's flow-written sections
    (py/signoff.py calls it after the full search)."""
    import pad33_docs

    pad33_docs.write(figs)
