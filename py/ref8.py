"""ref8 benches: ngspice runs of sim/ref8/*.sp on the block's SPICE view, each figure returned
with its corner. The device under test is DUT: the block's own SPICE view, the one
`olguard gen ref8 --preset default` writes (build/ref8/generated/ref8.spice, made on import: the
signed-off block is what the tests hold to the spec), unless the environment sets REF8_DUT:
`schematic` for the designer's hand netlist sim/ref8/ref8_sch.sp (SCHEMATIC, the reference),
`extracted` for the wrapped RC extraction of that layout (extracted_dut(): made on import, or
reused while layout and pex.py are unchanged), or the path of any netlist with `.subckt ref8` and
the same ports.

Each function returns a list of rows {figure..., corner fields...}. `short=True` is the test
suite's form (typical and two extreme corners, 40 Monte Carlo runs), `short=False` the full
sweep behind `make` (every cornerMOShv x cornerHBT x cornerRES combination, -40/27/125 C,
3.0/3.3/3.6 V; Monte Carlo N settable).

Corner choice for the short form (from the full sweep of the schematic): the branch current is
highest with res_bcs (low sheet resistance), hbt_wcs, mos_ff at 3.6 V, and lowest with res_wcs,
hbt_bcs, mos_ss at 3.0 V; the cold/hot ends go with them.
"""
import hashlib
import itertools
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import olguard_sim

ROOT = olguard_sim.ROOT
OUT = olguard_sim.BUILD / "ref8"
SCHEMATIC = ROOT / "sim/ref8/ref8_sch.sp"


def generated_dut(out=None):
    """Generates the signed-off block and returns its SPICE view."""
    d = Path(out or OUT / "generated")
    cell, _ = olguard_sim.gen("ref8", d, preset="default")
    return d / f"{cell}.spice"


# extracted view (issue 8 sign-off) ------------------------------------------------------------
PEX_MODE = "RC"
PEX_TIMEOUT = 600  # s; kpex RC on the 20 000 um2 block takes 60-100 s


def extracted_dut(out=None, mode=PEX_MODE, timeout=PEX_TIMEOUT, gen_dir=None):
    """The wrapped extracted netlist (`.subckt ref8` with the schematic's ports) of the block as
    `olguard gen ref8 --preset default` draws it now: verify/pex.py, kpex 2.5D mode RC, the npn13G2
    array put back on its extracted terminal nodes (see verify/pex.py). Reruns the extraction when
    the netlist is missing or was made from another GDS, CDL or pex.py (content hash in
    OUT/pex/stamp); raises with pex.py's message on a failure or after `timeout` s.
    Returns the path; extraction_summary() gives pex.py's summary line of the run that made it."""
    gen_dir = Path(gen_dir or OUT / "generated")
    generated_dut(gen_dir)
    gds, cdl = gen_dir / "ref8.gds", gen_dir / "ref8.cdl"
    published = olguard_sim.BUILD / "pex" / "ref8_pex.spice" if out is None else None
    out = Path(out or olguard_sim.BUILD / "pex" / "ref8")
    net, stamp = out / "ref8_pex.spice", out / "stamp"
    published = published or net
    pex = ROOT / "verify/pex.py"
    h = hashlib.sha256()
    for f in (gds, cdl, *olguard_sim.PEX_DRIVER):
        h.update(f.read_bytes())
    key = f"{mode} {h.hexdigest()}"
    if net.exists() and stamp.exists() and stamp.read_text().splitlines()[0] == key:
        return olguard_sim.publish(net, published)
    out.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    t0 = time.monotonic()
    r = subprocess.run([sys.executable, str(pex), str(gds), str(cdl), str(out), "--mode", mode,
                        "--timeout", str(timeout)], capture_output=True, text=True, env=env,
                       timeout=timeout + 120)
    if r.returncode != 0:
        raise RuntimeError(f"extraction failed (rc {r.returncode}): {r.stderr.strip()[-2000:]}")
    summary = r.stdout.strip().splitlines()[-1]
    stamp.write_text(f"{key}\n{summary} (driver wall {time.monotonic() - t0:.1f} s)\n")
    return olguard_sim.publish(net, published)


def extraction_summary(out=None):
    """pex.py's summary line of the extraction behind extracted_dut() (wall time, counts)."""
    stamp = Path(out or olguard_sim.BUILD / "pex" / "ref8") / "stamp"
    return stamp.read_text().splitlines()[1] if stamp.exists() else ""


def _dut_from_env():
    v = os.environ.get("REF8_DUT", "generated")
    if v == "schematic":
        return SCHEMATIC
    if v == "extracted":
        return extracted_dut()
    return generated_dut() if v == "generated" else Path(v).absolute()


# The block under test (see the module's docstring).
DUT = _dut_from_env()
VOUT = 1.2  # branch outputs held here (inside the 0 .. VDD - 0.7 V compliance)
NOMINAL = 10e-6
# ohm: the resistor load of the benches whose supply starts from or dips to near zero (start-up,
# brown-out): it sits at VOUT with the nominal current and follows the supply down
RLOAD = VOUT / NOMINAL
MEDIAN_TOL_PCT = 3.0  # each branch within 3 % of the median of the eight, at nominal
WORKERS = len(os.sched_getaffinity(0))  # one ngspice a core this process may use

TYP = ("tt", "typ", "typ", 27, 3.3)
HIGH = ("ff", "wcs", "bcs", -40, 3.6)
LOW = ("ss", "bcs", "wcs", 125, 3.0)
SHORT = (TYP, HIGH, LOW)
MOS, HBT, RES = ("tt", "ss", "ff", "sf", "fs"), ("typ", "bcs", "wcs"), ("typ", "bcs", "wcs")
TEMPS, VDDS = (-40, 27, 125), (3.0, 3.3, 3.6)


def _tag(*parts):
    return "_".join(str(p) for p in parts).replace("-", "m").replace(".", "p")


def _corner(c):
    return {"mos": c[0], "hbt": c[1], "res": c[2], "temp": c[3], "vdd": c[4]}


def run_dir(bench, tag, dut=None):
    """The folder a bench runs in (its waveform files, if the deck writes any, land there)."""
    # one folder per netlist: runs of the schematic, the generated and the extracted view never
    # share a folder (olguard_sim.run reuses a folder's result while its inputs are unchanged)
    return OUT / bench / f"{Path(dut or DUT).stem}_{tag}"


def _run(bench, tag, dut=None, **kw):
    d = dut or DUT
    subst = {"DUT": d, "VOUT": VOUT, "RLOAD": f"{RLOAD:g}"}
    subst.update({k.upper(): v for k, v in kw.items()})
    deck = olguard_sim.render(f"ref8/{bench}.sp", run_dir(bench, tag, d), **subst)
    return olguard_sim.run(deck)


KCL_TOL = 5e-3  # five times ngspice's reltol (1e-3): a DC sweep's points converge to about 1e-3


def trusted(r, keys, what, tol=KCL_TOL, tstop=None):
    """The bench's own check of its operating point before it reports: every figure in `keys` a
    number (ngspice prints nan, which the RESULT reader does not take, so a NaN is a missing key),
    and the currents into the block adding up (`kcl`: supply current less ground and output
    currents, relative to the supply current) to `tol`. A plain op lands at 1e-12 of it; the points
    of a temperature sweep at up to 1e-3 (each converges to reltol, and the supply current is the
    sum of many); a node left without a DC path, or a solution the solver reached with its gmin
    shunts still in, breaks it by far more. A transient (`tstop` given) must also have reached its
    end (`tend`): ngspice aborts on "timestep too small" and the last point is no final value, so
    such a run is marked `aborted` and its caller reports the whole window (a failing figure,
    labelled so), never the last point."""
    bad = [k for k in ("kcl", *keys) if k not in r or r[k] != r[k]]
    if bad or abs(r["kcl"]) > tol:
        raise RuntimeError(f"ref8 {what}: operating point not trusted (missing/NaN {bad}, KCL residual {r.get('kcl')})")
    r["aborted"] = tstop is not None and not r.get("tend", 0) >= 0.999 * tstop
    return r


def run_tran(bench, tag, dut=None, **kw):
    """_run() for a transient bench; a run that ngspice aborts before it writes any RESULT value
    ("Timestep too small", at the initial point or later) returns {"aborted": True, "tend": 0}
    instead of raising, so that its caller reports the whole window as a failing figure, labelled,
    and the search goes on. Any other failure raises."""
    try:
        return _run(bench, tag, dut, **kw)
    except RuntimeError:
        log = run_dir(bench, tag, dut) / f"{bench}.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        if "Timestep too small" not in text:
            raise
        return {"aborted": True, "tend": 0.0, "initial": "initial timepoint" in text}


def _pmap(fn, items):
    with ThreadPoolExecutor(WORKERS) as ex:
        return list(ex.map(fn, items))


def _full_corners():
    return list(itertools.product(MOS, HBT, RES, TEMPS, VDDS))


# (a) DC operating point ---------------------------------------------------------------------
def op_point(c, dut=None, tag=None, vout=None):
    """The DC operating point at corner c (outputs held at `vout`, default VOUT); raises unless
    the bench's own check of it passes (trusted())."""
    mos, hbt, res, t, v = c
    kw = {} if vout is None else {"vout": vout}
    r = _run("op", tag or _tag(mos, hbt, res, t, v), dut, mos=mos, hbt=hbt, res=res, temp=t, vdd=v, **kw)
    row = _corner(c)
    row["i"] = [r[f"i{k}"] for k in range(1, 9)]
    # the bench checks its own operating point before it reports: every figure a number, and the
    # currents into the block adding up to 0.1 % (a false solution after gmin stepping breaks
    # one or both; the solver's own gmin shunts to ground leave a few 1e-6 of it at 125 C)
    trusted(r, ("iq", "vceq1", "vceq2", *(f"i{k}" for k in range(1, 9))), f"op at {c} on {dut or DUT}")
    row.update(iq=r["iq"], vce_q1=r["vceq1"], vce_q2=r["vceq2"])
    med = statistics.median(row["i"])
    row["median_dev_pct"] = max(abs(i / med - 1) * 100 for i in row["i"])
    return row


def dc_corners(short=True):
    return _pmap(op_point, SHORT if short else _full_corners())


# (b) temperature ----------------------------------------------------------------------------
def tempco(short=True, corners=None, dut=None):
    """Box tempco per corner; `corners` overrides the list (the temperature field is ignored).
    Each row's `dir` holds the sweep's waveform (temp_wave.txt: temperature, I(IOUT1))."""
    cs = corners or (SHORT if short else [(m, h, r, 27, 3.3) for m, h, r in itertools.product(MOS, HBT, RES)])

    def one(c):
        tag = _tag(*c[:3], c[4])
        r = trusted(_run("temp", tag, dut, mos=c[0], hbt=c[1], res=c[2], vdd=c[4]), ("tc_ppm", "i27", "vce_max"),
                    f"temp at {c}")
        row = _corner(c)
        row["temp"] = "-40..125"
        row.update(tc_ppm=r["tc_ppm"], i27=r["i27"], imax=r["imax"], imin=r["imin"], vce_max=r["vce_max"])
        row["dir"] = run_dir("temp", tag, dut)
        return row

    return _pmap(one, cs)


# (c) line -----------------------------------------------------------------------------------
def line(short=True, corners=None, dynamic=True):
    """Line per corner: the DC sweep's sensitivity, and with `dynamic` the 3.0 -> 3.6 V step and the
    PSRR (the benches' figures beside the row; the search reads the DC figure alone: 0.3 s a corner
    against 8 s with the 25 us step at 2 ns)."""
    cs = corners or (SHORT if short else [(m, h, r, t, 3.3) for m, h, r, t in itertools.product(MOS, HBT, RES, TEMPS)])

    def one(c):
        tag = _tag(*c[:4]) if dynamic else _tag("dc", *c[:4])
        r = trusted(_run("line", tag, mos=c[0], hbt=c[1], res=c[2], temp=c[3], dynamic=int(dynamic)),
                    ("line_pct_per_v",), f"line at {c}")
        row = _corner(c)
        row["vdd"] = "3.0..3.6"
        row.update(r)
        return row

    return _pmap(one, cs)


# (d) load -----------------------------------------------------------------------------------
def load(short=True, vstep=2.2):
    base = [("tt", "typ", "typ", 27, 3.0), ("ss", "bcs", "wcs", -40, 3.0), ("ff", "wcs", "bcs", 125, 3.0)]
    cs = base if short else [(m, "typ", r, t, 3.0) for m, r, t in itertools.product(MOS, RES, TEMPS)]

    def one(c):
        r = trusted(_run("load", _tag(*c), mos=c[0], hbt=c[1], res=c[2], temp=c[3], vdd=c[4], vstep=vstep),
                    ("vout_hi", "other_dev_pct"), f"load at {c}")
        row = _corner(c)
        row.update(r)
        return row

    return _pmap(one, cs)


# (e) start-up -------------------------------------------------------------------------------
STARTUP_METHOD = "trap"  # ngspice's default; the full search reruns the worst set with gear


# Time steps of the start-up transients (the deck's TSTEP is ngspice's largest step). A 1 us ramp:
# 5 ns throughout (10 ns moves the settling time by up to 0.18 us, tt 27 C). A slow ramp: 1 us,
# then 100 ns again wherever the 1 us run leaves anything to read after the ramp (SLOW_REFINE):
# across the corners the branches settle 70-240 us before the end of a 1 ms ramp and the 1 us
# step reads the same settling time as 100 ns to 0.03 us (sf/fs/ff/ss/tt, 1/7 of the cost).
FAST_TSTEP, SLOW_TSTEP, SLOW_TSTEP_FINE = 5e-9, 1e-6, 1e-7
SLOW_REFINE_US = 20.0  # a 1 us-step run that settles later than this before the ramp's end is rerun at 100 ns


def _startup_kw(tr):
    """tstop and tstep of a start-up transient with ramp tr (s)."""
    if tr < 1e-5:
        return dict(tstop=30e-6, tstep=FAST_TSTEP)
    return dict(tstop=tr + 30e-6, tstep=SLOW_TSTEP)


def needs_fine(r, tr):
    """A slow-ramp run at the coarse step whose figure the coarse step could move: aborted, lost,
    or not settled SLOW_REFINE_US before the end of the ramp."""
    return (r.get("aborted") or r.get("lost", 0) or r.get("t_after_ramp_us", 0) > 0
            or r.get("t_settle_us", 0) > tr * 1e6 - SLOW_REFINE_US)


def startup(short=True, cases=None, dut=None, method=STARTUP_METHOD):
    """Start-up per (corner, ramp time[, method]); `cases` overrides the list. Each row's `dir`
    holds the transient's waveform (startup_wave.txt: t, I(IOUT1), t, V(A), t, V(Q2N), t, VDD).
    The branches drive resistor loads (RLOAD) that follow the supply. The time step: FAST_TSTEP
    for 1 us ramps, SLOW_TSTEP for slow ramps with a rerun at SLOW_TSTEP_FINE where needs_fine():
    with ngspice's own step the settling time read from a trapezoidal run moves by microseconds
    (issue 13)."""
    ramps = (1e-6, 1e-3)
    if cases:
        cs = list(cases)
    elif short:
        cs = [(c, 1e-6) for c in SHORT] + [(TYP, 1e-3), (LOW, 1e-3)]
        cs += [(("ss", "bcs", "wcs", -40, 3.0), 1e-6), (("ff", "wcs", "bcs", 125, 3.6), 1e-6)]
    else:
        cs = [(c, tr) for c in _full_corners() for tr in ramps]

    def one(ct):
        c, tr, meth = (*ct, method) if len(ct) == 2 else ct
        kw = dict(mos=c[0], hbt=c[1], res=c[2], temp=c[3], vdd=c[4], tr=tr, method=meth, **_startup_kw(tr))
        tag = _tag(*c, "tr", f"{tr:g}", *(() if meth == "trap" else (meth,)))
        r = run_tran("startup", tag, dut, **kw)
        if tr >= 1e-5 and needs_fine(r, tr):
            kw["tstep"], tag = SLOW_TSTEP_FINE, tag + "_fine"
            r = run_tran("startup", tag, dut, **kw)
        if r.get("aborted"):
            r.update(t_settle_us=kw["tstop"] * 1e6, t_after_ramp_us=kw["tstop"] * 1e6, vce_max=0.0, ifin_min=0.0, lost=1.0)
        else:
            r = trusted(r, ("t_settle_us", "vce_max", "ifin_min"), f"startup at {c} ramp {tr:g}", tstop=kw["tstop"])
        row = _corner(c)
        row["ramp_s"] = tr
        row["method"] = meth
        row["tstep"] = kw["tstep"]
        row["dir"] = run_dir("startup", tag, dut)
        row.update(r)
        # the figure: from t = 0 for the 1 us ramp; from the end of the ramp for slow ramps
        row["t_startup_us"] = r["t_settle_us"] if tr < 1e-5 else r["t_after_ramp_us"]
        if r["lost"] or r["aborted"]:  # zero state kept, or the run did not finish: the whole window
            row["t_startup_us"] = kw["tstop"] * 1e6
        return row

    return _pmap(one, cs)


# (f) Monte Carlo ----------------------------------------------------------------------------
CORE = re.compile(r"^(X(Q|R|MN|MS)\S*\s.*)$", re.M)


def mirror_only(dut=None):
    """A copy of the DUT with mismatch switched off (instance mm_ok=0) in the core (npn, rppd,
    forcing pair, start-up): its Monte Carlo shows the mirror stages alone."""
    src = Path(dut or DUT)
    out = OUT / "dut" / f"{src.stem}_mirror_only.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(CORE.sub(lambda m: m.group(1) + " mm_ok=0", src.read_text()))
    return out


def monte_carlo_runs(n=40, seed=8, corner=TYP, core=True, dut=None):
    """(nominal branch currents, [[I1..I8] per run]) of the fixed-seed Monte Carlo."""
    d = dut or DUT
    d_mc = d if core else mirror_only(d)
    nom = op_point(corner, dut=d, tag=_tag("nom", *corner))["i"]
    r = _run("mc", _tag("mc", "core" if core else "mirror", n, seed, *corner), d_mc, mos=corner[0],
             hbt=corner[1], res=corner[2], temp=corner[3], vdd=corner[4], n=n, seed=seed)
    for j in range(n):
        trusted({k[:-len(f"_r{j}")]: v for k, v in r.items() if k.endswith(f"_r{j}")},
                [f"i{k}" for k in range(1, 9)], f"Monte Carlo run {j} at {corner}")
    return nom, [[r[f"i{k}_r{j}"] for k in range(1, 9)] for j in range(n)]


def monte_carlo(n=40, seed=8, corner=TYP, core=True, dut=None):
    """Fixed-seed Monte Carlo; returns per-branch statistics against the nominal (no-mismatch)
    branch current at the same corner and the branch-to-branch spread."""
    nom, runs = monte_carlo_runs(n, seed, corner, core, dut)
    rows = []
    for k in range(8):
        rel = [run[k] / nom[k] - 1 for run in runs]
        b2b = [run[k] / statistics.mean(run) - 1 for run in runs]
        rows.append({
            **_corner(corner), "branch": k + 1, "n": n, "seed": seed,
            "mismatch": "all devices" if core else "mirror stages (core mm_ok=0)",
            "nominal": nom[k], "mean_pct": statistics.mean(rel) * 100,
            "sigma3_pct": 3 * statistics.stdev(rel) * 100,
            "sigma3_b2b_pct": 3 * statistics.stdev(b2b) * 100,
        })
    return rows


# planted faults -----------------------------------------------------------------------------
def without_startup(dut=None):
    """A copy of the DUT with the start-up's injection device (XMS1*) removed."""
    src = Path(dut or DUT)
    out = OUT / "dut" / f"{src.stem}_fault_nostartup.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = src.read_text().splitlines()
    kept = [l for l in lines if not l.upper().startswith("XMS1")]
    assert len(kept) < len(lines), f"no XMS1 in {src}"
    out.write_text("\n".join(kept) + "\n")
    return out


def faulty_dut(device="XMP5", factor=1.10, dut=None):
    """A copy of the DUT with one mirror output (main and cascode of branch IOUT4) 10 % wide."""
    src = Path(dut or DUT)
    out = OUT / "dut" / f"{src.stem}_fault_{device}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    names = {device, device.replace("XMP", "XMPC")}

    def fix(line):
        parts = line.split()
        if parts and parts[0] in names:
            line = re.sub(r"\bw=([0-9.]+)u", lambda m: f"w={float(m.group(1)) * factor:g}u", line)
        return line

    out.write_text("\n".join(fix(l) for l in src.read_text().splitlines()) + "\n")
    return out


def median_check(dut=None, corner=TYP):
    """Branch-vs-median figure at nominal: largest |I_k / median - 1| in %."""
    return op_point(corner, dut=dut, tag=_tag("median", Path(dut or DUT).stem, *corner))


# The whole sign-off, for `make main` and py/signoff.py ---------------------------------------
# A corner is a dict (py/worstcase.py): mos, hbt, res, temp, vdd, and for start-up the supply
# ramp `ramp` (s). Monte Carlo runs and seed are not corner fields: the short form runs fewer
# runs (MC_N) at the corners the full search (MC_N_FULL) found worst.
MC_N, MC_SEED = 40, 8
MC_N_FULL = 64
MC_N_TRAN = 20  # the short form's Monte Carlo of the transient rows (start-up), 20 runs
PEX_MC_N = 20
KEYS = ("mos", "hbt", "res", "temp", "vdd")


def _c(r):
    return f"{r['mos']}/{r['hbt']}/{r['res']} {r['temp']} C {r['vdd']} V"


def _t(c):
    return tuple(c[k] for k in KEYS)


def _d(t):
    return dict(zip(KEYS, t))


def spaces():
    """The full condition space of each bench."""
    full = [_d(c) for c in _full_corners()]
    return {
        "op": full,
        "temp": [dict(_d((m, h, r, 27, v)), temp="-40..125") for m, h, r, v in itertools.product(MOS, HBT, RES, VDDS)],
        "line": [dict(_d((m, h, r, t, 3.3)), vdd="3.0..3.6") for m, h, r, t in itertools.product(MOS, HBT, RES, TEMPS)],
        "startup": [dict(c, ramp=tr, method=STARTUP_METHOD) for c in full for tr in (1e-6, 1e-3)],
        **ref8_robust.spaces(),
    }


def _mc_corners(results):
    """Where Monte Carlo runs in the full search: the worst set of each side of the branch current
    in the deterministic search just made (mismatch moves it most where it is already nearest a
    limit)."""
    out = []
    for r in results:
        if r["key"] == "branch_current" and r["view"] == "schematic":
            for f in r["set"]:
                c = {k: f.corner[k] for k in KEYS}
                if c not in out:
                    out.append(c)
    return out or [_d(TYP)]


# The extracted view's share of the Monte Carlo and robustness benches: the RC netlist runs a
# transient 20-40 times slower (a 1 us start-up 100 s, a neighbour step 35 s on one core), so it takes
# the first (worst-ranked) corners of the plan. Start-up with mismatch runs on the schematic view
# only: 20 extracted runs would take 45 min of one core; the wiring's share of the start-up is the
# extracted deterministic start-up at its worst set, the mismatch's share the schematic Monte Carlo.
# The deterministic start-up (a 1 us ramp: 100 s of one core on the RC netlist) takes the first six
# corners of the plan: the start-up row's own worst set (at most WORST_SET_MAX = 4, ranked first) and
# the next two.
PEX_LIMIT = {"mc_startup": 0, "startup": 6, "brownout": 2, "neighbour": 2, "compliance": 4, "mc_line": 2}


def figures(view, plan=None):
    """Every figure of the block in `view` ('schematic': the generated SPICE view, plus the area;
    'extracted': the RC extraction) as worstcase.Figure. `plan` is {bench: [corner dicts]}
    (worstcase.plan), or None for every bench over its whole space; then the full search adds,
    after the deterministic search, the other integration method at the time-domain rows' worst
    sets and Monte Carlo ('mc' branch current and mismatch, 'mc_startup', 'mc_line') at the worst
    corners it found (ref8_robust.full_extra)."""
    import worstcase
    from worstcase import Figure

    global DUT
    out = []
    if view == "schematic":
        _, area = olguard_sim.gen("ref8", OUT / "generated", preset="default")
        out.append(Figure("reference_area", area * 1e-6, "layout", "area", {}, "olguard gen ref8 --preset default"))
    net = generated_dut() if view == "schematic" else extracted_dut()
    ext = "EXTRACTED RC, " if view == "extracted" else ""
    sp = spaces()

    def pick(bench):
        cs = sp.get(bench, []) if plan is None else plan.get(bench, [])
        lim = PEX_LIMIT.get(bench) if view == "extracted" else None
        return cs if lim is None else cs[:lim]

    old, DUT = DUT, net
    try:
        out += _deterministic(view, pick, ext)
        if plan is None:
            det = worstcase.search(out)
            extra = ref8_robust.full_extra(det, view)
            mc_corners = _mc_corners(det)
            n = MC_N_FULL
            more = {**extra, "mc": mc_corners}
            out += _deterministic(view, lambda b: more.get(b, []) if b in ("startup", "brownout", "neighbour") else [],
                                  ext)
            out += ref8_robust.mc_figures(view, lambda b: more.get(b, []), n, n, MC_SEED, ext)
        else:
            mc_corners = pick("mc")
            n = PEX_MC_N if view == "extracted" else MC_N
            out += ref8_robust.mc_figures(view, pick, PEX_MC_N if view == "extracted" else MC_N_TRAN, n, MC_SEED, ext)
        for figs in _pmap(lambda c: _mc_figures(c, n, view, ext), mc_corners):  # one ngspice a corner
            out += figs
    finally:
        DUT = old
    return out


def _deterministic(view, pick, ext):
    """The deterministic benches' figures at `pick(bench)` corners."""
    from worstcase import Figure

    out = []
    for r in _pmap(lambda c: dict(op_point(_t(c)), corner=c), pick("op")):
        c = r["corner"]
        for v in (min(r["i"]), max(r["i"])):
            out.append(Figure("branch_current", v * 1e6, view, "op", c, f"{ext}{_c(r)}, Vout {VOUT} V"))
        out.append(Figure("quiescent_current", r["iq"] * 1e6, view, "op", c, f"{ext}{_c(r)}"))
        out.append(Figure("npn_vce", max(r["vce_q1"], r["vce_q2"]), view, "op", c, f"{ext}DC {_c(r)}"))
    tc = pick("temp")
    if tc:
        for c, r in zip(tc, tempco(corners=[_t(dict(c, temp=27)) for c in tc])):
            out.append(Figure("tempco", r["tc_ppm"], view, "temp", c, f"{ext}box -40..125 C, {_c(r)}"))
            out.append(Figure("npn_vce", r["vce_max"], view, "temp", c, f"{ext}temperature sweep, {_c(r)}"))
    ln = pick("line")
    if ln and view == "schematic":
        vals = [r["line_pct_per_v"] for r in line(corners=[_t(dict(c, vdd=3.3)) for c in ln], dynamic=False)]
    elif ln:
        # the extraction: the DC end points (the bench's step and PSRR runs take minutes each
        # on the RC netlist and are not what the row measures)
        pts = [_t(dict(c, vdd=v)) for c in ln for v in (3.0, 3.3, 3.6)]
        ops = _pmap(lambda t: op_point(t, tag=_tag("pexline", *t)), pts)
        vals = []
        for j in range(len(ln)):
            lo, mid, hi = (o["i"] for o in ops[3 * j:3 * j + 3])
            vals.append(max(abs(h - l) / m / 0.6 * 100 for l, m, h in zip(lo, mid, hi)))
    for c, v in zip(ln, vals if ln else []):
        out.append(Figure("line_sensitivity", v, view, "line", c, f"{ext}3.0..3.6 V, {_c(dict(c, vdd='3.0..3.6'))}"))
    st = pick("startup")
    if st:
        cases = [(_t(c), float(c["ramp"]), c.get("method", STARTUP_METHOD)) for c in st]
        for c, r in zip(st, startup(cases=cases)):
            out.append(Figure("startup_time", r["t_startup_us"], view, "startup", c,
                              f"{ext}ramp {r['ramp_s'] * 1e6:g} us, {r['method']}, step {r['tstep'] * 1e9:g} ns, "
                              f"loads {RLOAD / 1e3:g} kOhm, {_c(r)}"
                              + (" (transient aborted: timestep too small)" if r["aborted"] else "")))
            if not r["aborted"]:
                out.append(Figure("npn_vce", r["vce_max"], view, "startup", c, f"{ext}during start-up, {_c(r)}"))
    out += ref8_robust.deterministic(view, pick, ext)
    return out


def _mc_figures(c, n, view, ext):
    """Monte Carlo at corner c (every device's mismatch): the worst branch of the worst run for
    the branch current (a row every run must meet), and the branch-to-branch 3 sigma."""
    from worstcase import Figure

    nom, runs = monte_carlo_runs(n=n, seed=MC_SEED, corner=_t(c))
    flat = [i for run in runs for i in run]
    lab = f"{ext}{n} runs seed {MC_SEED}, {_c(c)}"
    out = [Figure("branch_current", min(flat) * 1e6, view, "mc", c, f"lowest branch of {n} runs, {lab}",
                  runs=f"{n} runs seed {MC_SEED}"),
           Figure("branch_current", max(flat) * 1e6, view, "mc", c, f"highest branch of {n} runs, {lab}",
                  runs=f"{n} runs seed {MC_SEED}")]
    b2b = [3 * statistics.stdev([run[k] / statistics.mean(run) - 1 for run in runs]) * 100 for k in range(8)]
    k = max(range(8), key=lambda j: b2b[j])
    out.append(Figure("branch_mismatch_3sigma", b2b[k], view, "mc", c, f"branch {k + 1} vs mean of eight, {lab}",
                      runs=f"{n} runs seed {MC_SEED}"))
    return out


import ref8_robust  # noqa: E402  (the second stage imports this module)
