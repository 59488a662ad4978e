#!/usr/bin/env python3
"""Parasitic extraction with klayout-pex (kpex, 2.5D engine) and a wrapper for the ngspice benches.

    python verify/pex.py CELL.gds CELL.cdl OUT_DIR --mode RC|R|CC [--ports "A B ..."]
    python verify/pex.py CELL.gds CELL.cdl OUT_DIR --combine R+CC [--ports ...]

Runs `kpex extract --pdk ihp-sg13g2 --gds CELL.gds --schematic CELL.cdl --2.5D --mode MODE` (on a
flattened copy, OUT_DIR/flat/CELL.gds: see flatten()) (kpex
from $KPEX, else <repo>/kpex/bin/kpex: `make pex-venv`) with PDK=ihp-sg13g2 and PDK_ROOT (default
/opt/pdk), its output in OUT_DIR/kpex_MODE/ and its log in OUT_DIR/CELL_MODE.log, and writes
OUT_DIR/CELL_pex.spice for ngspice with the kit's models:

  * the extracted subcircuit, renamed CELL_pex (kpex's port order is the layout's, and every
    labelled pin is a port, internal nets included);
  * `.option klu` (ngspice's KLU solver: the same results, several times faster on RC netlists);
  * every `$` in a name replaced by `_` (ngspice reads a token that starts with `$` as a comment,
    so a node named `$5...` would break the line; `X$2`, `S.$9.Metal1` happen to pass, but are
    renamed alike); a clash after renaming is an error;
  * rppd devices get `postsim=1` (R, RC, R+CC; not CC, which has no wiring R): the kit's rppd
    model then leaves out the share of the head (contact/salicide) resistance, 4.5e-6/w ohm an end,
    that the extraction adds as Rext;
  * `.subckt CELL <schematic ports>` (the CDL's order, or --ports) with one X call to CELL_pex that
    maps by name; extra extracted ports stay local nodes (one that touches only capacitors gets a
    1 Tohm bleed to ground: else the operating point is singular and its results are wrong);
  * the schematic's internal nets that the extraction has under another name (kpex's own LVS does not
    match our cells, so most of its nets are `$n`) are named by their devices: a net whose multiset of
    (device model, size, terminal) is unique in both netlists is that net (ref8: A, B, Q2N, NG, NB, PG,
    SU); the wrapper exposes each as a local node of that name (e.g. x1.a for a bench's probe), on the
    extracted net's plain node (kpex's device-terminal node named after the net) or its first node.
  * a device check: the CDL's devices against the extracted ones, per (model, L, finger W) for MOS
    (finger count and total W), (w, l) for rppd, (le, we, Nx) for npn13G2, devices with all
    terminals on one net (dummies) left out; the table goes in the header, a difference fails the run.
  Devices pass as kpex writes them (sg13_hv_nmos/pmos with w l as ad ps pd, one line a finger;
  npn13G2 with le we Nx; rppd with w l ps b): the kit's subcircuits take those parameters. Diodes
  (kpex: dantenna/dpantenna with w l, the LVS devices, whose cards are reverse-only) get the SPICE
  view's forward ESD cards, diodevss_mod/diodevdd_mod with area = w l m and pj = 2 (w + l) m, so
  that the extracted cell is modelled as its schematic is; --lvs-diodes keeps kpex's cards.
  * the resistor mesh is reduced exactly (verify/rnet.py: star-mesh elimination of the nodes that
    touch only resistors); --no-reduce keeps it as kpex wrote it.

--combine R+CC runs an R-only and a CC-only extraction (in parallel) and adds the CC netlist's
capacitors (lumped per net pair) to the R netlist, each end on the net's port node (or, for a net
without a port, its first node). For big cells, where RC does not finish. It is exact at DC
(capacitors carry no current) and a lumped approximation above: the report gives, per net, the
largest series resistance from the port to any node of the net times the net's total capacitance
(an upper bound on the error time constant); keep it far below the bench's time scale. Checked
against RC: the cascoded nmirror max, current-transfer -3 dB at 8.872 MHz (R+CC) vs 8.849 MHz (RC);
a 60-finger nmos, gate-step t50 0.699 ns vs 0.721 ns; DC identical.

--timeout SEC stops kpex (RC can hang for tens of minutes in its capacitance distribution).
A rerun into the same OUT_DIR reuses kpex's cached LVS (OUT_DIR/kpex_MODE/.kpex_cache).

npn13G2 (kpex 0.6.12 R/RC refuse them): kpex's LVS deck joins an npn's emitter to Metal1 through
EmWind (33/0: `connect(npn13G2_e_pin, emwind_drw)`, `connect(emwind_drw, metal1_con)`) and its base
and collector through Cont on the npn's own pin layers (npn13G2_b_pin/_c_pin, not cont_nsd/psd_con).
Its tech info (klayout_pex_protobuf/ihp-sg13g2_tech.pb.json) has no layer derived from EmWind and no
contact on the npn pin layers, so the R extractor stops ("The tech info can't model these layers ...
emwind_drw (33/0)"); even past that check the npn terminals would be off the resistor network.
So for R, RC and R+CC, a layout with npn13G2 devices (TRANS 26/0 holding EmWind) is handled thus
(--npn keep turns it off, CC needs none of it):
  1. kpex runs on a copy, OUT_DIR/npn_stripped/CELL.gds, with the npn's front-end (Activ, Activ.mask,
     GatPoly, Cont, nSD, nSD.block, pSD, EmWind, EmWiHV, TRANS) removed inside each TRANS region;
     Metal1 and up are untouched, so every net's wiring R and C is extracted as drawn (the wiring
     over an npn couples to the substrate there instead of to the npn's diffusions).
  2. Each npn goes back as `Xnpn_k C B E S npn13G2 le we Nx m=1`, le/we/Nx from its EmWind shapes
     (as the kit's deck measures them), with C/B/E on the extracted node of the terminal's net that
     lies on the Metal1 polygon over the terminal (Cont over nSD.block = base, the other Cont =
     collector, EmWind = emitter), nearest to the terminal's centre (kpex's report gives each node's
     location), and S on the substrate node of the other devices' bulks. Base and collector get a
     series resistor for their contacts with kpex's own figure (17 ohm a 0.16 um contact, scaled by
     area); the emitter's EmWind-Metal1 junction is taken as ideal (the kit's model has the emitter
     resistance). What is approximated: the Metal1 stub from that node to the terminal (its length
     is reported per terminal; the run fails above 5 um: < 4.3 ohm even at Metal1 minimum width),
     and the coupling C between the npn's diffusions and the wiring over them (see 1). Dummies (all
     terminals on one net) go back too, as kpex's CC mode writes them.
  Checked on ref8 (3x3 npn13G2 + 16 dummies, 18 181 um2): the device table matches the CDL; with
  every extracted wiring R shorted the branch current is the schematic's within 0.02 %; RC and
  R+CC give the same DC (9.9755..9.9784 uA vs 10.0311 uA pre-layout: the wiring).
  The summary line then counts the npn; the wrapper's header lists each npn's nodes.
Other limits of kpex 0.6.12 here: wells and substrate carry no resistance (ideal bulk terminals).
Its own LVS always says "Netlists don't match" on our cells (no finger combining); that is not the
kit LVS result.

Prints one summary line: cell, mode, wall time, peak memory of kpex, devices/R/C counts. Exit 0 on
success, 1 on a kpex or wrapping error, 2 on timeout.
"""
import argparse
import glob
import heapq
import json
import os
import re
import signal
import subprocess
import sys
import threading
import time
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rnet  # noqa: E402
from pex_netlist import device_check, name_nets, spice_value  # noqa: E402
from pex_npn import npn_prep, npn_restore, rdb_nodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KPEX = os.environ.get("KPEX", str(ROOT / "kpex/bin/kpex"))
KPEX_PY = str(Path(KPEX).parent / "python")  # kpex's venv has the klayout module



def spice_lines(text):
    """Logical lines: comments dropped, '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += " " + s[1:].strip()
            continue
        out.append(s)
    return out


def subckts(text):
    """{NAME: (ports, body lines)} of a SPICE/CDL file."""
    res, cur = {}, None
    for ln in spice_lines(text):
        tok = ln.split()
        kw = tok[0].upper()
        if kw == ".SUBCKT":
            ports = [t for t in tok[2:] if "=" not in t and t.upper() != "PARAMS:"]
            cur = (tok[1], ports, [])
        elif kw == ".ENDS":
            if cur:
                res[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur:
            cur[2].append(ln)
    return res


def run_kpex(gds, cdl, out_dir, mode, cell, timeout):
    """Runs kpex; returns (netlist path, wall s, peak RSS MB). Raises on failure."""
    run_dir = out_dir / f"kpex_{mode}"
    log = out_dir / f"{cell}_{mode}.log"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    cmd = [KPEX, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
           "--2.5D", "--mode", mode, "--out-dir", str(run_dir)]
    if not os.access(KPEX, os.X_OK):
        raise RuntimeError(f"no kpex at {KPEX}: run `make pex-venv` or set KPEX")
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, start_new_session=True)
        timer = None
        if timeout:
            timer = threading.Timer(timeout, lambda: os.killpg(p.pid, signal.SIGKILL))
            timer.start()
        _, status, ru = os.wait4(p.pid, 0)
        if timer:
            timer.cancel()
    wall = time.monotonic() - t0
    rss = ru.ru_maxrss / 1024
    if os.WIFSIGNALED(status):
        raise TimeoutError(f"kpex --mode {mode} stopped after {wall:.0f} s (--timeout); log {log}. "
                           f"For a big cell use --combine R+CC.")
    rc = os.WEXITSTATUS(status)
    hits = glob.glob(str(run_dir / "**" / f"{cell}_k25d_pex_netlist.spice"), recursive=True)
    if rc != 0 or not hits:
        text = open(log, errors="replace").read()
        errs = re.findall(r"ERROR\s+(.*?)(?=\n\S|\n\[|\Z)", text, re.S)
        errs = [re.sub(r"\s+", " ", re.sub(r"\s\S+\.py:\d+", "", e)) for e in errs if "Netlists don't match" not in e]
        raise RuntimeError(f"kpex --mode {mode} failed (rc={rc}), log {log}: " + " | ".join(errs[-2:])[:1500])
    return Path(hits[0]), wall, rss


def sanitize(lines):
    """'$' -> '_' in every token; errors on a clash between names or nodes."""
    before, after = set(), {}
    out = []
    for ln in lines:
        tok = ln.split()
        new = []
        for t in tok:
            if "=" in t:
                new.append(t)
                continue
            before.add(t)
            u = t.replace("$", "_")
            if u != t:
                prev = after.setdefault(u.lower(), t)
                if prev != t:
                    raise RuntimeError(f"renaming $ clashes: {prev} and {t} -> {u}")
            new.append(u)
        out.append(new)
    lowered = {t.lower(): t for t in before if "$" not in t}
    for u, t in after.items():
        if u in lowered:
            raise RuntimeError(f"renaming $ clashes: {t} -> {u} exists already")
    return out


# The SPICE view's diode cards (src/netlist: DiodeModel): the kit's forward-characterised ESD
# cards for the junctions that LVS sees as dantenna (n+ in p-substrate) and dpantenna (p+ in
# NWell); their own cards are reverse-only (kΩ of forward rs).
FORWARD_CARD = {"dantenna": "diodevss_mod", "dpantenna": "diodevdd_mod"}


def forward_diode(t):
    """`X a k dantenna w= l= m=` -> `D a k diodevss_mod area= pj=` (µm², µm), as the SPICE view."""
    p = {k.lower(): spice_value(v) for k, v in (x.split("=", 1) for x in t if "=" in x)}
    w, l, m = p["w"] * 1e6, p["l"] * 1e6, p.get("m", 1.0)
    return ["D" + t[0][1:], t[1], t[2], FORWARD_CARD[t[3].lower()], f"area={w * l * m:.6g}", f"pj={2 * (w + l) * m:.6g}"]


def convert(body, lvs_diodes=False, postsim=True):
    """Extracted body -> ngspice body (list of token lists); and counts. postsim: rppd get postsim=1
    (only where the extraction has the head resistance, i.e. R, RC, R+CC)."""
    toks = sanitize(body)
    counts = defaultdict(int)
    for i, t in enumerate(toks):
        c = t[0][0].upper()
        if c == "X" and not lvs_diodes and len(t) > 3 and t[3].lower() in FORWARD_CARD:
            toks[i] = forward_diode(t)
            counts["dev"] += 1
            counts[toks[i][3]] += 1
        elif c == "X":
            counts["dev"] += 1
            model = [x for x in t[1:] if "=" not in x][-1].lower()
            counts[model] += 1
            if postsim and model == "rppd" and not any(x.lower().startswith("postsim=") for x in t):
                t.append("postsim=1")
        elif c in "RC":
            counts[c] += 1
        else:
            counts["other"] += 1
    return toks, counts


def fold(tokens, width=100):
    out, cur = [], ""
    for t in tokens:
        if cur and len(cur) + 1 + len(t) > width:
            out.append(cur)
            cur = "+ " + t
        else:
            cur = f"{cur} {t}" if cur else t
    out.append(cur)
    return "\n".join(out)


def combine(r_body, cc_body, ports):
    """Adds the CC capacitors to the R body; returns (body, report lines)."""
    nodes_of = defaultdict(list)
    adj = defaultdict(list)
    for ln in r_body:
        t = ln.split()
        if t[0][0].upper() == "R":
            a, b, v = t[1], t[2], float(t[3])
            adj[a].append((b, v))
            adj[b].append((a, v))
        for n in t[1:]:
            if "=" in n:
                break
            nodes_of[n.split(".")[0]].append(n)
    port_set = set(ports)
    anchor, ctot = {}, defaultdict(float)
    extra = []
    k = 0
    for ln in cc_body:
        t = ln.split()
        if t[0][0].upper() != "C":
            continue
        a, b, v = t[1], t[2], t[3]
        ends = []
        for n in (a, b):
            if n not in anchor:
                cand = sorted(set(nodes_of.get(n, [])))
                anchor[n] = n if (n in port_set or n in cand or not cand) else cand[0]
            ends.append(anchor[n])
            ctot[n] += spice_value(v)
        k += 1
        extra.append(f"Ccc_{k} {ends[0]} {ends[1]} {v}")
    report = []
    for net, c in sorted(ctot.items()):
        rmax = max_path_r(adj, anchor[net], net)
        report.append(f"* net {net}: C {c * 1e15:.4g} fF, max series R from {anchor[net]} {rmax:.4g} ohm, "
                      f"tau bound {rmax * c * 1e12:.3g} ps")
    return r_body + extra, report


def max_path_r(adj, start, net):
    """Largest shortest-path resistance from start to a node of the same net (>= effective R)."""
    dist = {start: 0.0}
    heap = [(0.0, start)]
    while heap:
        d, n = heapq.heappop(heap)
        if d > dist.get(n, 1e300):
            continue
        for m, r in adj.get(n, ()):
            if m.split(".")[0] != net:
                continue
            nd = d + r
            if nd < dist.get(m, 1e300):
                dist[m] = nd
                heapq.heappush(heap, (nd, m))
    return max(dist.values())


def flatten(gds, out_gds):
    """(Runs under kpex's Python, which has klayout.) Writes the top cell flattened.

    The blocks place their primitives as sub-cells by reference; kpex's result depends on the
    hierarchy it is given (its R extraction fragments wires differently where a sub-cell's shapes
    meet the parent's: pad33's extracted PS gate stress moved by up to 10 mV for the same
    geometry). Extracting a flat copy makes the extraction a function of the geometry alone (the
    same netlist as the flat cells the blocks wrote before)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    top.flatten(-1, True)
    ly.write(str(out_gds))


TIE_OHM = 1e12


def float_ties(toks, anchors):
    """Ties for the pieces of wiring without a DC path (a floating piece of metal the extraction
    keeps, or a local port that touches only capacitors, e.g. a ring left out by --ports): their
    nodes reach no port and no device terminal through resistors. ngspice's operating point is
    singular on such a node (a user's plain `.op` then reports a singular matrix, or lands on a
    false solution after gmin stepping), so each piece is tied through TIE_OHM to the node it
    couples to most: at DC it then sits at that net's voltage, as a floating conductor beside a
    net does once its charge has leaked; its capacitors stay as extracted (1 Tohm adds < 1e-12 S).
    Returns (tie lines as token lists, header lines naming each piece)."""
    parent = {}

    def find(n):
        parent.setdefault(n, n)
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    def nodes_of(t):
        return [n for n in t[1:] if "=" not in n]

    anchored = set(anchors) | {"0"}
    caps = []
    for t in toks:
        kind = t[0][0].upper()
        if kind == "R":
            a, b = nodes_of(t)[:2]
            parent[find(a)] = find(b)
        elif kind == "C":
            caps.append((nodes_of(t)[:2], spice_value(t[3]) if len(t) > 3 else 0.0))
        else:  # devices (X, D, Q, M, ...): each terminal node is driven by a device
            anchored.update(nodes_of(t)[:-1])  # the last bare token is the model or subcircuit
    for (a, b), _ in caps:
        find(a), find(b)
    good = {find(n) for n in anchored}
    pieces = {}
    for n in list(parent):
        r = find(n)
        if r not in good:
            pieces.setdefault(r, []).append(n)
    ties, report = [], []
    for k, (r, members) in enumerate(sorted(pieces.items(), key=lambda kv: sorted(kv[1])[0])):
        ms = set(members)
        coupling = defaultdict(float)
        for (a, b), c in caps:
            if (a in ms) != (b in ms):
                coupling[b if a in ms else a] += c
        target = max(coupling, key=coupling.get) if coupling else "0"
        node = sorted(members)[0]
        ties.append([f"Rtie_{k}", node, target, f"{TIE_OHM:g}"])
        report.append(f"* floating piece {k}: {len(members)} node(s) ({', '.join(sorted(members)[:3])}"
                      f"{', ...' if len(members) > 3 else ''}) with no DC path; tied through {TIE_OHM:g} ohm to "
                      f"{target}, the node it couples to most ({coupling.get(target, 0) * 1e15:.3g} fF)")
    return ties, report


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("out_dir")
    ap.add_argument("--mode", choices=["RC", "R", "CC"], default="RC")
    ap.add_argument("--combine", choices=["R+CC"], help="merge an R-only and a CC-only extraction")
    ap.add_argument("--ports", help="port order of the wrapper (default: the CDL's)")
    ap.add_argument("--timeout", type=float, help="stop kpex after this many seconds")
    ap.add_argument("--lvs-diodes", action="store_true",
                    help="keep the extracted dantenna/dpantenna cards (default: the SPICE view's forward ESD cards)")
    ap.add_argument("--no-reduce", action="store_true", help="keep kpex's resistor mesh as it is (no verify/rnet.py)")
    ap.add_argument("--npn", choices=["restore", "keep"], default="restore",
                    help="R/RC/R+CC: extract a copy without the npn front-end and put the npn back (default)")
    if argv[:1] == ["--npn-prep"]:  # internal: runs under kpex's Python (klayout)
        npn_prep(*argv[1:4])
        return 0
    if argv[:1] == ["--flatten"]:  # internal: runs under kpex's Python (klayout)
        flatten(*argv[1:3])
        return 0
    a = ap.parse_args(argv)

    gds, cdl, out_dir = Path(a.gds).resolve(), Path(a.cdl).resolve(), Path(a.out_dir).resolve()
    cell = gds.stem
    out_dir.mkdir(parents=True, exist_ok=True)
    sch = subckts(cdl.read_text())
    if cell not in sch:
        print(f"pex: no .SUBCKT {cell} in {cdl}", file=sys.stderr)
        return 1
    ports = a.ports.split() if a.ports else sch[cell][0]

    modes = ["R", "CC"] if a.combine else [a.mode]
    results, errors = {}, []
    # kpex extracts a flat copy (see flatten()).
    fdir = out_dir / "flat"
    fdir.mkdir(exist_ok=True)
    pr = subprocess.run([KPEX_PY, __file__, "--flatten", str(gds), str(fdir / gds.name)], capture_output=True, text=True)
    if pr.returncode != 0:
        print(f"pex: flattening failed: {pr.stderr[-1500:]}", file=sys.stderr)
        return 1
    gds = fdir / gds.name
    npns, kgds = [], gds
    if a.npn == "restore" and modes != ["CC"]:
        sdir = out_dir / "npn_stripped"
        sdir.mkdir(exist_ok=True)
        pr = subprocess.run([KPEX_PY, __file__, "--npn-prep", str(gds), str(sdir / gds.name), str(sdir / "npn.json")],
                            capture_output=True, text=True)
        if pr.returncode != 0:
            print(f"pex: npn preparation failed: {pr.stderr[-1500:]}", file=sys.stderr)
            return 1
        npns = json.loads((sdir / "npn.json").read_text())
        if npns:
            kgds = sdir / gds.name

    def worker(m):
        try:
            results[m] = run_kpex(kgds, cdl, out_dir, m, cell, a.timeout)
        except Exception as e:  # reported below
            errors.append(e)

    threads = [threading.Thread(target=worker, args=(m,)) for m in modes]
    t0 = time.monotonic()
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    wall = time.monotonic() - t0
    if errors:
        print(f"pex: {errors[0]}", file=sys.stderr)
        return 2 if isinstance(errors[0], TimeoutError) else 1

    try:
        nets = {m: subckts(results[m][0].read_text()) for m in modes}
        for m in modes:
            if cell not in nets[m]:
                raise RuntimeError(f"no .SUBCKT {cell} in {results[m][0]}")
        ext_ports, body = nets[modes[0]][cell]
        report = []
        if a.combine:
            cc_ports, cc_body = nets["CC"][cell]
            if set(cc_ports) != set(ext_ports):
                raise RuntimeError(f"R and CC extractions differ in ports: {ext_ports} / {cc_ports}")
            body, report = combine(body, cc_body, ext_ports)
        if npns:
            rdb = results[modes[0]][0].parent / f"{cell}_k25d_pex_report.rdb.gz"
            body, npn_report = npn_restore(body, npns, rdb_nodes(rdb))
            report = npn_report + report
        dev_ok, dev_report = device_check(sch[cell][1], body)
        report = dev_report + report
        if not dev_ok:
            raise RuntimeError("the extracted devices differ from the schematic's:\n" +
                               "\n".join(l for l in dev_report if "MISMATCH" in l))
        named = name_nets(sch[cell][1], body)
        tokset = {t for ln in body for t in ln.split()[1:] if "=" not in t}
        probes = []  # (schematic net, extracted node token) of the internal nets, exposed by the wrapper
        for net, enet in sorted(named.items()):
            if net in ports or net in ext_ports:
                continue
            toks_of = sorted(t for t in tokset if t.replace("\\", "").split(".")[0] == enet)
            plain = [t for t in toks_of if t.replace("\\", "") == enet]
            probes.append((net, (plain or toks_of)[0]))
        if probes:
            report.append("* internal nets of the schematic found in the extraction (by their devices), exposed "
                          "as nodes of the wrapper: " + ", ".join(f"{n}={t}" for n, t in probes))
        toks, counts = convert(body, a.lvs_diodes, postsim=modes != ["CC"])
        if not a.no_reduce:
            keep = list(ext_ports) + [tok.replace("$", "_") for _, tok in probes]
            toks, r_before, r_after = rnet.reduce_mesh(toks, keep, spice_value)
            report.append(f"* resistor mesh reduced exactly (verify/rnet.py, star-mesh): {r_before} -> {r_after} resistors")
            counts["R"] = r_after
        missing = [p for p in ports if p not in ext_ports]
        if missing:
            raise RuntimeError(f"schematic ports {missing} are not ports of the extracted netlist {ext_ports}")
    except RuntimeError as e:
        print(f"pex: {e}", file=sys.stderr)
        return 1

    label = (a.combine or a.mode) + (f" (npn restored: {len(npns)})" if npns else "")
    src = ", ".join(str(results[m][0]) for m in modes)
    lines = [f"* {cell}: klayout-pex 2.5D extraction, mode {label}, wrapped by verify/pex.py",
             f"* from {src}",
             "* needs the kit's models (.lib cornerMOShv.lib ..., cornerDIO.lib, cornerRES.lib, cornerHBT.lib) and its",
             "* .spiceinit (OSDI). Wells and substrate carry no resistance in kpex (ideal bulk terminals)."]
    lines += report
    # KLU sparse solver: identical results, and 3x faster on a big RC netlist (ref8's 1 us start-up
    # transient: 313 s -> 94 s). A deck-wide option; it does not change any other bench's figures.
    lines.append(".option klu")
    probe_nodes = [t.replace("$", "_") for _, t in probes]
    lines.append(fold([".subckt", f"{cell}_pex"] + ext_ports + probe_nodes))
    ties, tie_report = float_ties(toks, set(ext_ports) | set(probe_nodes))
    lines[len(lines) - 1:len(lines) - 1] = tie_report
    lines += [fold(t) for t in toks] + [fold(t) for t in ties]
    lines.append(f".ends {cell}_pex")
    lines.append("")
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines.append(fold([f"Xpex"] + ext_ports + [n for n, _ in probes] + [f"{cell}_pex"]))
    lines.append(f".ends {cell}")
    out = out_dir / f"{cell}_pex.spice"
    out.write_text("\n".join(lines) + "\n")

    rss = max(results[m][2] for m in modes)
    extra = [p for p in ext_ports if p not in ports]
    label = label.replace(" ", "_")
    print(f"{cell} mode={label} wall={wall:.1f}s kpex_maxrss={rss:.0f}MB devices={counts['dev']} "
          f"R={counts['R']} C={counts['C']} local_ports={','.join(extra) or '-'} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
