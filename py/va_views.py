"""Verilog-A behavioural views (va/*.va): compile with OpenVAF, run the same bench on the
transistor-level block (the generated SPICE view) and on the Verilog-A view, and fit the views'
parameters at each process corner of CORNERS.

    python va_views.py fit      (`make va-fit`)

refits both views from the blocks as they are generated now, at tt and at the two extreme
corners, and rewrites the fitted section of va/<block>.va (between `fitted:begin` and
`fitted:end`, and the selection between `select:begin` and `select:end`): every fitted value
`x` is written as `x_tt`, `x_ff` and `x_ss`, and the view's integer parameter `corner` (0 tt,
1 ff, 2 ss) selects one set. The section records the sha256 of the SPICE view it was fitted
from; tests/test_va.py fails when the block has changed since (run `make va-fit`).

Benches in sim/va/ take @DUTLINE@ (the block's instance: `X... pad33` or `N... <model>`),
@LIBS@ (the kit's model libraries, or nothing for the VA view, which needs none), @PRE@ (the
`pre_osdi` line) and write their sweeps to a text file in the run folder.
"""
import hashlib
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import olguard_sim

ROOT = olguard_sim.ROOT
OUT = olguard_sim.BUILD / "va"
VA = ROOT / "va"
OPENVAF = os.environ.get("OPENVAF", "openvaf")

# The kit's model sections of each corner the views carry (index = the view's `corner`). pad33:
# ss = slow MOS with high rppd, ff = fast MOS with low rppd (the diode corner moves only the
# Schottky). ref8: as py/ref8 HIGH and LOW, the
# corners of the highest and the lowest branch current (ff MOS with low rppd and hbt_wcs; ss MOS
# with high rppd and hbt_bcs).
CORNERS = ("tt", "ff", "ss")
LIBS = {
    "pad33": {"tt": ("mos_tt", "res_typ", "dio_tt"), "ff": ("mos_ff", "res_bcs", "dio_ff"),
              "ss": ("mos_ss", "res_wcs", "dio_ss")},
    "ref8": {"tt": ("mos_tt", "hbt_typ", "res_typ"), "ff": ("mos_ff", "hbt_wcs", "res_bcs"),
             "ss": ("mos_ss", "hbt_bcs", "res_wcs")},
}
LIB_FILE = {"mos": "cornerMOShv.lib", "res": "cornerRES.lib", "dio": "cornerDIO.lib", "hbt": "cornerHBT.lib"}


def libs(block, corner="tt"):
    """The `.lib` lines of `block`'s models at `corner`."""
    return "\n".join(f".lib {LIB_FILE[sec.split('_')[0]]} {sec}" for sec in LIBS[block][corner])


PAD_LIBS = libs("pad33")
REF_LIBS = libs("ref8")
# Victim at CORE (as in sim/pad33/leak_cap.sp): outside the block, the same in both views.
VICTIM = ("XMPV out core vdd vdd sg13_hv_pmos w=4u l=0.5u\n"
          "XMNV out core vss vss sg13_hv_nmos w=2u l=0.6u\nCout out vss 10f")
IPADS = [s * 10 ** e for s in (1, -1) for e in np.arange(-6, 0.01, 0.5)] + [1.3, -1.3]


def compile_va(name):
    """openvaf --target_cpu generic va/<name>.va -> build/va/<name>.osdi (skipped when newer)."""
    src, osdi = VA / f"{name}.va", OUT / f"{name}.osdi"
    OUT.mkdir(parents=True, exist_ok=True)
    if not osdi.exists() or osdi.stat().st_mtime < src.stat().st_mtime:
        subprocess.run([OPENVAF, "--target_cpu", "generic", str(src), "-o", str(osdi)], check=True,
                       capture_output=True, text=True)
    return osdi


def generated(block):
    d = OUT / block
    cell, _ = olguard_sim.gen(block, d, preset="default")
    return d / f"{cell}.spice"


def _subst(block, view, corner="tt"):
    """Placeholders for a bench on `view` ('spice' or 'va') of `block` at `corner`: the block with
    the kit's models of that corner, or the view with its `corner` parameter set to it."""
    ports = "pad core vdd vss" if block == "pad33" else "vdd 0 o1 o2 o3 o4 o5 o6 o7 o8"
    lib = libs(block, corner)
    if view == "spice":
        return {"LIBS": f"{lib}\n.include {generated(block)}", "DUTLINE": f"X1 {ports} {block}", "PRE": ""}
    osdi = compile_va(block)
    # The view's source in the deck's text, so that olguard_sim.run's cache sees a changed view.
    src = hashlib.sha256((VA / f"{block}.va").read_bytes()).hexdigest()
    return {"LIBS": lib, "DUTLINE": f"* {block}.va sha256 {src}\nN1 {ports} {block}_va\n"
                                    f".model {block}_va {block} corner={CORNERS.index(corner)}",
            "PRE": f"pre_osdi {osdi}"}


def bench(block, view, name, tag, outfile, corner="tt", **kw):
    """Renders sim/va/<name>.sp for one view at `corner`, runs it, returns the rows of its
    output file."""
    subst = _subst(block, view, corner)
    subst.update({k.upper(): v for k, v in kw.items()})
    run_dir = OUT / "runs" / f"{name}_{view}_{tag}" if corner == "tt" else OUT / "runs" / f"{name}_{view}_{tag}_{corner}"
    deck = olguard_sim.render(f"va/{name}.sp", run_dir, **subst)
    f = run_dir / outfile
    # A run that olguard_sim.run will read back from its cache keeps its output file; any other
    # starts from none (the benches append to it).
    stamp = deck.with_suffix(".key")
    if not (f.exists() and stamp.exists() and stamp.read_text() == olguard_sim._inputs_key(deck)):
        f.unlink(missing_ok=True)
        stamp.unlink(missing_ok=True)
    olguard_sim.run(deck)
    return np.atleast_2d(np.loadtxt(f))


def pmap(fn, items, workers=2):
    with ThreadPoolExecutor(workers) as ex:
        return list(ex.map(fn, items))


# pad33 ---------------------------------------------------------------------------------------
def pad_iv(view, temp=27, load=True, ipads=IPADS, vdd=3.3, corner="tt"):
    """(I forced into PAD, V(PAD), V(CORE)) rows."""
    return bench("pad33", view, "pad_iv", f"{temp}_{int(load)}", "iv.txt", corner, temp=temp, vdd=vdd,
                 loadlines=VICTIM if load else "", load="the victim inverter" if load else "nothing",
                 ipads=" ".join(f"{i:.6g}" for i in ipads))


def pad_cv(view, temp=27, load=True, vpads=(0, 1.65, 3.3), vdd=3.6, corner="tt"):
    """(V(PAD), I(Vpad), C_pad) rows."""
    return bench("pad33", view, "pad_cv", f"{temp}_{int(load)}", "cv.txt", corner, temp=temp, vdd=vdd,
                 loadlines=VICTIM if load else "", vpads=" ".join(f"{v:.6g}" for v in vpads))


def _fit_diode(i, v):
    """Least squares of V = n Vt ln(I/Is) + Rs I (I >> Is) over points (i > 0, v): (is, n, rs)."""
    a = np.column_stack([np.log(i), np.ones_like(i), i])
    (nvt, b, rs), *_ = np.linalg.lstsq(a, v, rcond=None)
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    return float(np.exp(-b / nvt)), float(nvt / vt), float(rs)


def pad_rser(temps=(-40, 27, 125), corner="tt"):
    """PAD-CORE resistance (10 mV across it at 1.65 V, diodes reverse biased) at each temp."""
    out = {}
    for t in temps:
        r = bench("pad33", "spice", "pad_rser", str(t), "r.txt", corner, temp=t)
        out[t] = float(0.01 / r[0, 1])
    return out


def fit_pad(corner="tt"):
    """The pad33 view's parameters from the transistor-level block (no load at CORE)."""
    p = {}
    r = pad_rser(corner=corner)
    r27 = r[27]
    # R(T) = r27 (1 + tc1 dT + tc2 dT^2) through the three points
    dts = np.array([t - 27 for t in r]); rel = np.array([r[t] / r27 - 1 for t in r])
    tc2m = np.column_stack([dts, dts ** 2])
    (tc1, tc2), *_ = np.linalg.lstsq(tc2m, rel, rcond=None)
    p.update(rser=r27, rser_tc1=tc1, rser_tc2=tc2)
    iv = pad_iv("spice", load=False, corner=corner)
    for sign, tag in ((1, "p"), (-1, "n")):
        rows = iv[np.sign(iv[:, 0]) == sign]
        i, vp, vc = np.abs(rows[:, 0]), sign * (rows[:, 1] - (3.3 if sign > 0 else 0)), sign * (rows[:, 2] - (3.3 if sign > 0 else 0))
        isec = (vp - vc) / r27
        iprim = i - isec
        k = iprim > 0.2 * i
        p[f"is_{tag}"], p[f"n_{tag}"], p[f"rs_{tag}"] = _fit_diode(iprim[k], vp[k])
        k = isec > 1e-7
        p[f"is_s{tag}"], p[f"n_s{tag}"], p[f"rs_s{tag}"] = _fit_diode(isec[k], vc[k])
    return p


VT27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def fit_pad_temp(p, corner="tt"):
    """Effective band gap of each fitted diode (SPICE scaling with xti = 3) from the I-V at 125 C:
    solves for eg so that the 125 C view's voltage at mid-current matches."""
    iv = pad_iv("spice", temp=125, load=False, corner=corner)
    t1 = 398.15 / 300.15
    vt1 = VT27 * t1
    r1 = p["rser"] * (1 + p["rser_tc1"] * 98 + p["rser_tc2"] * 98 ** 2)
    for sign, tag in ((1, "p"), (-1, "n")):
        rows = iv[np.sign(iv[:, 0]) == sign]
        off = 3.3 if sign > 0 else 0
        i, vp, vc = np.abs(rows[:, 0]), sign * (rows[:, 1] - off), sign * (rows[:, 2] - off)
        isec = (vp - vc) / r1
        iprim = i - isec
        for d, ii, vv in ((tag, iprim, vp), ("s" + tag, isec, vc)):
            k = (ii > 1e-6) & (ii < 1e-3) & (ii > 0.2 * i)
            # is(T) from each point with n, rs held, then eg from the mean of log(is1/is0)
            is1 = np.exp(np.log(ii[k]) - (vv[k] - ii[k] * p[f"rs_{d}"]) / (p[f"n_{d}"] * vt1))
            lr = float(np.mean(np.log(is1 / p[f"is_{d}"])))
            n = p[f"n_{d}"]
            # ln(is1/is0) = (xti/n) ln(t1) + eg/(n vt1) (t1 - 1)
            p[f"eg_{d}"] = (lr - 3 / n * np.log(t1)) * n * vt1 / (t1 - 1)
    return p


def fit_pad_leak_cap(vdd=3.6, corner="tt"):
    """Leakage (each rail's reverse current, I0 tanh(V / 0.1 V) + G V, activation energy from
    27 and 125 C) and capacitance (C0 + Cj/(1 + Vr/vj)^m per rail, Vr its reverse bias) from
    pad_cv at VDD 3.6 V (the spec's leakage supply) with nothing at CORE."""
    from scipy.optimize import least_squares

    vp = np.round(np.arange(0, vdd + 1e-9, 0.2), 3)
    p, fits = {}, {}
    for t in (27, 125):
        cv = pad_cv("spice", temp=t, load=False, vpads=vp, vdd=vdd, corner=corner)
        v, il = cv[:, 0], cv[:, 1]
        # il: current the block sends into the pad node = Ld(vdd - v) - Ls(v)
        a = np.column_stack([np.tanh((vdd - v) / 0.1), vdd - v, -np.tanh(v / 0.1), -v])
        from scipy.optimize import nnls
        w = 1 / (np.abs(il) + 0.05 * np.max(np.abs(il)))  # relative, floored
        fits[t] = nnls(a * w[:, None], il * w)[0]
        if t == 27:
            c = cv[:, 2]

            def res(x):
                c0, cd, cs, vj, m = x
                return (c0 + cd / (1 + (vdd - v) / vj) ** m + cs / (1 + v / vj) ** m - c) / c

            x = least_squares(res, [50e-15, 40e-15, 40e-15, 0.7, 0.4],
                              bounds=([0, 0, 0, 0.2, 0.1], [1e-12, 1e-12, 1e-12, 2, 0.9])).x
            p.update(c0=x[0], cj_p=x[1], cj_n=x[2], vj=x[3], mj=x[4])
        else:
            c125 = cv[:, 2]
    # junction capacitance tempco: one factor on cj_p, cj_n that matches 125 C best
    c0, cdp, cdn, vj, m = p["c0"], p["cj_p"], p["cj_n"], p["vj"], p["mj"]
    cj = cdp / (1 + (vdd - vp) / vj) ** m + cdn / (1 + vp / vj) ** m
    f = float(np.sum((c125 - c0) * cj) / np.sum(cj * cj))
    p["cj_tc"] = (f - 1) / 98
    k = 8.617333e-5
    for j, name in enumerate(("ileak_p", "gleak_p", "ileak_n", "gleak_n")):
        a27, a125 = fits[27][j], fits[125][j]
        p[name] = float(a125)  # at 125 C (the spec's corner); Ea from the 27 C value (0.6 eV if nil)
        p["ea_" + name] = float(np.log(a125 / a27) * k / (1 / 300.15 - 1 / 398.15)) if a27 > 0 and a125 > 0 else 0.6
    return p, fits


# ref8 ----------------------------------------------------------------------------------------
VOUT = 1.2  # as py/ref8.py: branch outputs held inside the compliance range


def ref_dc(view, points, tag="dc", vout=VOUT, corner="tt"):
    """Rows (T, VDD, i1..i8, iq) at each (T, VDD) of points, one ngspice run (one plain `.op`)
    per point: a sequence of `.op` points in one ngspice carries each point's state into the
    next, and at tt 115 C after 110 C that state left Q1's base singular (no convergence, with
    or without `reset`) where the same `.op` run alone converges. Each point is independent (and
    the deck does without KLU: see sim/va/ref_dc.sp)."""
    def one(tv):
        t, v = tv
        body = (f"set temp = {t}\nalter Vdd dc = {v}\nop\n"
                "let iq = -i(Vdd) - i(V1) - i(V2) - i(V3) - i(V4) - i(V5) - i(V6) - i(V7) - i(V8)\n"
                f'echo "{t} {v} $&i(V1) $&i(V2) $&i(V3) $&i(V4) $&i(V5) $&i(V6) $&i(V7) $&i(V8) $&iq" >> dc.txt')
        return bench("ref8", view, "ref_dc", f"{tag}_{_tv(t)}_{_tv(v)}", "dc.txt", corner, body=body, vout=vout)

    return np.vstack(pmap(one, list(points)))


def _tv(x):
    return f"{x:g}".replace("-", "m").replace(".", "p")


def ref_iv(view, temp=27, vdd=3.3, vout=VOUT, corner="tt"):
    """Rows (V(o1), i1, I(VDD)) over 0 .. VDD."""
    r = bench("ref8", view, "ref_iv", f"{temp}_{vdd}", "iv.txt", corner, temp=temp, vdd=vdd, vout=vout)
    return r[:, [0, 1, 3]]


def comp(h, hs, a2, a3):
    """Compliance factor of the ref8 view (h = VDD - V(IOUT)): with x = h/hs, s = sqrt(x^2 + 1e-6),
    (x/s) (1 - exp(-(s + a2 s^2 + a3 s^3))): slope 1/hs through 0, a sharp knee, odd in h."""
    x = h / hs
    s = np.sqrt(x * x + 1e-6)
    return x / s * (1 - np.exp(-(s + a2 * s ** 2 + a3 * s ** 3)))


def fit_ref(corner="tt"):
    """The ref8 view's parameters from the transistor-level block at `corner`."""
    from scipy.optimize import least_squares

    p = {}
    temps = list(range(-40, 126, 5))
    vdds = [round(3.0 + 0.05 * k, 2) for k in range(13)]
    dc = ref_dc("spice", [(t, 3.3) for t in temps] + [(27, v) for v in vdds], tag="fit", corner=corner)
    # output conductance: i1 against V(o1) in the flat part (0 .. VDD - 1 V), 27 C, 3.3 V
    iv = ref_iv("spice", 27, 3.3, corner=corner)
    k = iv[:, 0] <= 2.0
    slope, icpt = np.polyfit(iv[k, 0], iv[k, 1], 1)
    h0 = 3.3 - VOUT
    p["go"] = float(-slope / (icpt + slope * VOUT))  # relative change per volt of headroom
    t = dc[: len(temps)]
    dt = t[:, 0] - 27
    a2, a1, a0 = np.polyfit(dt, t[:, 2], 2)
    p.update(i0=float(a0), tc1=float(a1 / a0), tc2=float(a2 / a0))
    v = dc[len(temps):]
    dv = v[:, 1] - 3.3
    y = v[:, 2] / (1 + p["go"] * (v[:, 1] - VOUT - h0))
    b2, b1, b0 = np.polyfit(dv, y, 2)
    p.update(lc1=float(b1 / b0), lc2=float(b2 / b0))
    # quiescent current: iq0 (1 + qt1 dT + qt2 dT^2) (1 + qv1 dV)
    q2, q1, q0 = np.polyfit(dt, t[:, 10], 2)
    p.update(iq0=float(q0), iqt1=float(q1 / q0), iqt2=float(q2 / q0))
    p["iqv1"] = float(np.polyfit(dv, v[:, 10], 1)[0] / q0)
    # compliance: f = I / I_flat over every (T, VDD) sweep, headroom below 1 V
    hs, fs, ts = [], [], []
    for tt, vd in ((-40, 3.3), (27, 3.3), (125, 3.3), (27, 3.0), (27, 3.6), (-40, 3.0), (125, 3.6)):
        r = ref_iv("spice", tt, vd, corner=corner)
        h = vd - r[:, 0]
        flat = (p["i0"] * (1 + p["tc1"] * (tt - 27) + p["tc2"] * (tt - 27) ** 2)
                * (1 + p["lc1"] * (vd - 3.3) + p["lc2"] * (vd - 3.3) ** 2) * (1 + p["go"] * (h - h0)))
        k = (h > 0.005) & (h < 1.0)
        hs += list(h[k]); fs += list(r[k, 1] / flat[k]); ts += [tt - 27] * int(k.sum())
    hs, fs, ts = map(np.array, (hs, fs, ts))

    def res(x):
        return comp(hs, x[0] * (1 + x[1] * ts), x[2], x[3]) - fs

    x = least_squares(res, [0.3, 0.0, 0.5, 0.5], bounds=([0.05, -0.01, 0, 0], [2, 0.01, 20, 50])).x
    p.update(hsat=float(x[0]), hsat_tc=float(x[1]), csat2=float(x[2]), csat3=float(x[3]))
    p["fit_worst_pct"] = float(np.max(np.abs(res(x))) * 100)
    return p


# The fitted views in va/ ---------------------------------------------------------------------
# Every fitted parameter of each view, in the order va/<block>.va declares it, with its range.
FITTED = {
    "pad33": [("rser", "(0:inf)"), ("rser_tc1", None), ("rser_tc2", None)]
    + [(f"{k}_{d}", r) for d in ("p", "n", "sp", "sn")
       for k, r in (("is", "(0:inf)"), ("n", "(0:inf)"), ("rs", "(0:inf)"), ("eg", None))]
    + [("c0", "[0:inf)"), ("cj_p", "[0:inf)"), ("cj_n", "[0:inf)"), ("vj", "(0:inf)"), ("mj", "(0:0.99)"),
       ("cj_tc", None)]
    + [(k, "[0:inf)") for k in ("ileak_p", "gleak_p", "ileak_n", "gleak_n")]
    + [(f"ea_{k}", None) for k in ("ileak_p", "gleak_p", "ileak_n", "gleak_n")],
    "ref8": [("i0", "(0:inf)"), ("tc1", None), ("tc2", None), ("lc1", None), ("lc2", None), ("go", "[0:inf)"),
             ("hsat", "(0:inf)"), ("hsat_tc", None), ("csat2", "[0:inf)"), ("csat3", "[0:inf)"),
             ("iq0", "[0:inf)"), ("iqt1", None), ("iqt2", None), ("iqv1", None)],
}


def fit_block(block, corner="tt"):
    """Every fitted parameter of `block`'s view at `corner` ({name: value})."""
    if block == "pad33":
        p = fit_pad_temp(fit_pad(corner), corner)
        p.update(fit_pad_leak_cap(corner=corner)[0])
    else:
        p = fit_ref(corner)
    return {k: float(p[k]) for k, _ in FITTED[block]}


def view_hash(block):
    """sha256 of the block's generated SPICE view (what a fit is of)."""
    return hashlib.sha256(generated(block).read_bytes()).hexdigest()


def fitted_hash(block):
    """The sha256 recorded in va/<block>.va's fitted section."""
    import re

    m = re.search(r"sha256 of the generated view: ([0-9a-f]{64})", (VA / f"{block}.va").read_text())
    return m.group(1) if m else None


def _replace(text, name, body, indent):
    begin, end = f"{indent}// {name}:begin", f"{indent}// {name}:end"
    i, j = text.index(begin), text.index(end)
    return text[:i] + begin + "\n" + body + text[j:]


def write_va(block, fits, digest):
    """Rewrites va/<block>.va's fitted declarations and their selection by `corner`."""
    names = [k for k, _ in FITTED[block]]
    decl = [f"  // written by `make va-fit` (py/va_views.py fit); sha256 of the generated view: {digest}",
            "  // corner: 0 tt, 1 ff, 2 ss (the kit's model sections: see the header)",
            "  parameter integer corner = 0 from [0:2];"]
    for k, rng in FITTED[block]:
        for c in CORNERS:
            decl.append(f"  parameter real {k}_{c} = {fits[c][k]:.5g}" + (f" from {rng}" if rng else "") + ";")
    decl.append("  real " + ", ".join(names) + ";")
    sel = [f"    {k} = corner == 1 ? {k}_ff : (corner == 2 ? {k}_ss : {k}_tt);" for k in names]
    path = VA / f"{block}.va"
    text = _replace(path.read_text(), "fitted", "\n".join(decl) + "\n", "  ")
    text = _replace(text, "select", "\n".join(sel) + "\n", "    ")
    path.write_text(text)


def fit_all(blocks=("pad33", "ref8")):
    """Refits every view at every corner from the blocks as generated now; rewrites va/."""
    for block in blocks:
        fits = dict(zip(CORNERS, pmap(lambda c: fit_block(block, c), CORNERS, workers=3)))
        write_va(block, fits, view_hash(block))
        for c in CORNERS:
            print(block, c, " ".join(f"{k}={v:.5g}" for k, v in fits[c].items()))


if __name__ == "__main__":
    if sys.argv[1:] != ["fit"]:
        sys.exit("usage: python va_views.py fit")
    fit_all()
