"""ref8 robustness benches and the Monte Carlo of the time-domain rows (issue 13, item 5): the
second stage of py/ref8.py, which calls these from figures().

- brown-out (sim/ref8/brownout.sp): from the operating point the supply dips to 1.0 V or 1.4 V for
  20 us; the branches drive resistor loads (VOUT / 10 uA), not voltage sources; the figure is the
  time from the supply's return until every branch is within 1 % of its pre-dip value (row
  `brownout_recovery`, the start-up's limit).
- neighbour disturbance (sim/ref8/neighbour.sp): IOUT1 stepped to a rail (VDD or VSS) in 10 ns and
  back; the largest deviation of the other seven (row `neighbour_disturbance`).
- compliance (sim/ref8/compliance.sp): the headroom VDD - (highest output voltage at which branch 1
  stays within 1 %) (row `compliance_headroom`; the datasheet states 0 V .. VDD - 0.7 V).
- start-up with mismatch (sim/ref8/mc_startup.sp) and line with mismatch (sim/ref8/mc_line.sp):
  fixed-seed Monte Carlo with the kit's mismatch sections at the worst corners of the deterministic
  search; the figure is the worst run.
- integration method: start-up, brown-out and neighbour run with ngspice's default (trapezoidal)
  in the search and again with gear at their worst set; both are figures of the row (corner field
  `method`), so the row's worst is the worse of the two and the table states each.

Every bench checks its own operating point (ref8.trusted: no NaN, KCL) before it reports.
"""
import itertools
import statistics

import ref8

DIPS = (1.0, 1.4)  # V, the brown-out levels of issue 13
RLOAD = ref8.RLOAD  # ohm: a resistor that sits at VOUT with the nominal current
RAILS = ("vdd", "vss")
# HBT and RES move the branch current's level, not the coupling between branches: the neighbour
# search takes the three pairs that give the current's typical and extreme levels.
LEVELS = (("typ", "typ"), ("wcs", "bcs"), ("bcs", "wcs"))
VDD_ENDS = (3.0, 3.6)
# The brown-out's largest time step: 100 ns reads the recovery (10-60 us against a 10 us limit) as 20 ns
# did to 0.013 us at fs/wcs/wcs 27 C, tt, ss/bcs/wcs 125 C and sf/wcs/bcs -40 C (dips 1.0 and 1.4 V),
# in 40 % of the time
BROWNOUT_TSTEP = "100n"
METHODS = ("trap", "gear")
# The neighbour step's largest time step: 5 ns reads the other seven's deviation as 2 ns did to 0.06 points
# of % (ff/wcs/bcs -40 C, tt, ss/bcs/wcs 125 C, both rails; the 10 ns edges get two steps and
# ngspice's breakpoints at each edge's corners) in 40 % of the time
NEIGHBOUR_TSTEP = "5n"


def spaces():
    """The full condition space of each robustness bench (corner dicts)."""
    K = ref8.KEYS
    base = [dict(zip(K, c)) for c in itertools.product(ref8.MOS, ref8.HBT, ref8.RES, ref8.TEMPS, VDD_ENDS)]
    return {
        "brownout": [dict(c, dip=d, method="trap") for c in base for d in DIPS],
        "neighbour": [dict(mos=m, hbt=h, res=r, temp=t, vdd=v, rail=rail, method="trap")
                      for m, (h, r), t, v, rail in itertools.product(ref8.MOS, LEVELS, ref8.TEMPS, VDD_ENDS, RAILS)],
        "compliance": [dict(zip(K, c)) for c in ref8._full_corners()],
    }


def _c(c):
    return f"{c['mos']}/{c['hbt']}/{c['res']} {c['temp']} C {c['vdd']} V"


def brownout(corners, dut=None):
    def one(c):
        tag = ref8._tag(c["mos"], c["hbt"], c["res"], c["temp"], c["vdd"], "dip", c["dip"], c["method"])
        r = ref8.run_tran("brownout", tag, dut, mos=c["mos"], hbt=c["hbt"], res=c["res"], temp=c["temp"], vdd=c["vdd"],
                          vdip=c["dip"], rload=f"{RLOAD:g}", method=c["method"], tstep=BROWNOUT_TSTEP)
        if r.get("aborted"):
            return dict(r, t_recover_us=60.0, lost=1.0)
        return ref8.trusted(r, ("t_recover_us", "ipre_min", "lost"), f"brown-out at {c}", tstop=85.2e-6)

    return ref8._pmap(one, corners)


def neighbour(corners, dut=None):
    def one(c):
        tag = ref8._tag(c["mos"], c["hbt"], c["res"], c["temp"], c["vdd"], c["rail"], c["method"])
        r = ref8.run_tran("neighbour", tag, dut, mos=c["mos"], hbt=c["hbt"], res=c["res"], temp=c["temp"], vdd=c["vdd"],
                          vstep=c["vdd"] if c["rail"] == "vdd" else 0, method=c["method"], tstep=NEIGHBOUR_TSTEP)
        if r.get("aborted"):
            return dict(r, other_dev_pct=100.0)
        return ref8.trusted(r, ("other_dev_pct",), f"neighbour at {c}", tstop=12e-6)

    return ref8._pmap(one, corners)


def compliance(corners, dut=None):
    def one(c):
        tag = ref8._tag(*ref8._t(c))
        r = ref8._run("compliance", tag, dut, mos=c["mos"], hbt=c["hbt"], res=c["res"], temp=c["temp"], vdd=c["vdd"])
        return ref8.trusted(r, ("headroom_v", "vout_lo"), f"compliance at {c}")

    return ref8._pmap(one, corners)


def mc_startup_runs(c, n, seed, dut=None):
    """Per run of the fixed-seed Monte Carlo start-up at corner c (with `ramp` and `method`): the
    start-up time as the start-up row reads it (from t = 0 for a 1 us ramp, after the ramp for a
    slow one); a run that lost the start (a branch under half the nominal at the end) reads the
    whole window."""
    tr = float(c["ramp"])
    kw = ref8._startup_kw(tr)
    tstop = kw["tstop"]
    r = _mc_startup(c, n, seed, dut, tr, **kw)
    # a run missing a figure (ngspice aborted it) counts as one to refine
    if tr >= 1e-5 and any(ref8.needs_fine(dict(t_after_ramp_us=r.get(f"ta_r{j}", 1), t_settle_us=r.get(f"ts_r{j}", 0),
                                               lost=r.get(f"lost_r{j}", 1)), tr) for j in range(n)):
        r = _mc_startup(c, n, seed, dut, tr, tstop=tstop, tstep=ref8.SLOW_TSTEP_FINE)
    out = []
    for j in range(n):
        run = {k[:-len(f"_r{j}")]: v for k, v in r.items() if k.endswith(f"_r{j}")}
        ref8.trusted(run, ("ts", "ta", "lost"), f"Monte Carlo start-up run {j} at {c}", tstop=tstop)
        t = run["ts"] if tr < 1e-5 else run["ta"]
        out.append(tstop * 1e6 if run["lost"] or run["aborted"] else t)
    return out


def _mc_startup(c, n, seed, dut, tr, tstop, tstep):
    tag = ref8._tag("mcsu", n, seed, *ref8._t(c), "tr", f"{tr:g}", c.get("method", "trap"), f"{tstep:g}")
    return ref8._run("mc_startup", tag, dut, mos=c["mos"], hbt=c["hbt"], res=c["res"], temp=c["temp"], vdd=c["vdd"],
                     tr=tr, tstop=tstop, tstep=tstep, n=n, seed=seed, method=c.get("method", "trap"))


def mc_line_runs(c, n, seed, dut=None):
    """Per run of the fixed-seed Monte Carlo: the largest branch's line sensitivity, %/V."""
    tag = ref8._tag("mcline", n, seed, c["mos"], c["hbt"], c["res"], c["temp"])
    r = ref8._run("mc_line", tag, dut, mos=c["mos"], hbt=c["hbt"], res=c["res"], temp=c["temp"], n=n, seed=seed)
    out = []
    for j in range(n):
        run = {k[:-len(f"_r{j}")]: v for k, v in r.items() if k.endswith(f"_r{j}")}
        ref8.trusted(run, ("line",), f"Monte Carlo line run {j} at {c}")
        out.append(run["line"])
    return out


def _worst_corners(det, key, view, bench, limit=None):
    out = []
    for r in det:
        if r["key"] == key and r["view"] == view:
            for f in r["set"]:
                if f.bench == bench and f.corner not in out:
                    out.append(f.corner)
    return out[:limit] if limit else out


def deterministic(view, pick, ext, dut=None):
    """Brown-out, neighbour and compliance figures over `pick(bench)` corners."""
    from worstcase import Figure

    out = []
    cs = pick("brownout")
    for c, r in zip(cs, brownout(cs, dut)):
        if r["aborted"]:
            r["t_recover_us"] = 60.0  # the whole window after the dip
        out.append(Figure("brownout_recovery", r["t_recover_us"], view, "brownout", c,
                          f"{ext}dip to {c['dip']:g} V for 20 us, loads {RLOAD / 1e3:g} kOhm, {c['method']}, {_c(c)}"
                          + (" (state lost)" if r["lost"] else "") + (" (transient aborted)" if r["aborted"] else "")))
    cs = pick("neighbour")
    for c, r in zip(cs, neighbour(cs, dut)):
        if r["aborted"]:
            r["other_dev_pct"] = 100.0
        out.append(Figure("neighbour_disturbance", r["other_dev_pct"], view, "neighbour", c,
                          f"{ext}IOUT1 stepped {ref8.VOUT} V -> {c['rail'].upper()} in 10 ns, {c['method']}, {_c(c)}"
                          + (" (transient aborted)" if r["aborted"] else "")))
    cs = pick("compliance")
    for c, r in zip(cs, compliance(cs, dut)):
        out.append(Figure("compliance_headroom", r["headroom_v"], view, "compliance", c,
                          f"{ext}branch 1 within 1 % up to {r['vout_hi']:.3f} V (from {r['vout_lo']:.2f} V), {_c(c)}"))
    return out


def other_method(cs):
    return [dict(c, method="gear" if c.get("method", "trap") == "trap" else "trap") for c in cs]


def full_extra(det, view):
    """After the deterministic search: {bench: corners} of the runs the full search adds. The
    other integration method at the worst set of start-up, brown-out and neighbour; Monte Carlo
    start-up at the worst corner of each ramp (and with the other method at the fast ramp's), and
    Monte Carlo line at the line row's worst set."""
    st = _worst_corners(det, "startup_time", view, "startup")
    mcs = []
    for ramp in sorted({float(c["ramp"]) for c in st}):
        c = next(c for c in st if float(c["ramp"]) == ramp)
        mcs.append(c)
        if ramp < 1e-5:
            mcs += other_method([c])
    return {
        "startup": other_method(st),
        "brownout": other_method(_worst_corners(det, "brownout_recovery", view, "brownout")),
        "neighbour": other_method(_worst_corners(det, "neighbour_disturbance", view, "neighbour")),
        "mc_startup": mcs,
        "mc_line": _worst_corners(det, "line_sensitivity", view, "line"),
    }


def mc_figures(view, pick, n, n_line, seed, ext, dut=None):
    """Start-up (`n` runs) and line (`n_line` runs) with mismatch at `pick('mc_startup')` and
    `pick('mc_line')`."""
    from worstcase import Figure

    out = []
    cs = pick("mc_startup")
    for c, ts in zip(cs, ref8._pmap(lambda c: mc_startup_runs(c, n, seed, dut), cs)):
        k = max(range(n), key=lambda j: ts[j])
        out.append(Figure("startup_time", ts[k], view, "mc_startup", c,
                          f"{ext}worst of {n} runs seed {seed} (run {k}; median {statistics.median(ts):.2f} us), "
                          f"ramp {float(c['ramp']) * 1e6:g} us, {c.get('method', 'trap')}, {_c(c)}",
                          runs=f"{n} runs seed {seed}"))
    cs = pick("mc_line")
    for c, ls in zip(cs, ref8._pmap(lambda c: mc_line_runs(c, n_line, seed, dut), cs)):
        k = max(range(n_line), key=lambda j: ls[j])
        out.append(Figure("line_sensitivity", ls[k], view, "mc_line", c,
                          f"{ext}worst branch of the worst of {n_line} runs seed {seed} (run {k}), 3.0..3.6 V, "
                          f"{c['mos']}/{c['hbt']}/{c['res']} {c['temp']} C", runs=f"{n_line} runs seed {seed}"))
    return out
