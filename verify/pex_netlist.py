"""Values of SPICE netlists, and the extracted netlist held against the schematic (verify/pex.py):
device counts and total widths per model and size (device_check), nets named after the
schematic's by their device signatures (name_nets)."""
import re
from collections import defaultdict

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(s):
    m = re.match(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", s.lower())
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def _params(tokens):
    return {k.lower(): spice_value(v) for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def device_table(lines, extracted):
    """{(model, size key): [count, total W]} of the active devices (not all terminals on one net)."""
    tab = defaultdict(lambda: [0, 0.0])
    for ln in lines:
        t = ln.split()
        kw = t[0][0].upper()
        pos = [x for x in t[1:] if "=" not in x]
        p = _params(t[1:])
        if kw not in "XMQR" or len(pos) < 3 or (extracted and kw != "X"):
            continue
        model = pos[-1].lower()
        nets = [n.replace("\\", "").split(".")[0] for n in pos[:-1]]
        m = p.get("m", 1.0)
        if "nmos" in model or "pmos" in model:
            if len(set(nets[:3])) == 1:
                continue
            ng = 1.0 if extracted else p.get("ng", 1.0)
            key = (model, round(p["l"] * 1e6, 4), round(p["w"] * 1e6 / ng, 4))
            tab[key][0] += int(round(ng * m))
            tab[key][1] += p["w"] * 1e6 * m
        elif model == "rppd":
            if len(set(nets[:2])) == 1:
                continue
            key = (model, round(p["w"] * 1e6, 4), round(p["l"] * 1e6, 4))
            tab[key][0] += int(round(m))
        elif model.startswith("npn13g2"):
            if len(set(nets[:3])) == 1:
                continue
            key = (model, round(p["le"] * 1e6, 4), round(p["we"] * 1e6, 4), int(p.get("nx", 1)))
            tab[key][0] += int(round(m))
    return {k: (v[0], round(v[1], 3)) for k, v in tab.items()}


def device_check(cdl_body, ext_body):
    """Compares the CDL's devices with the extracted ones (count a size, total W); returns (ok, lines)."""
    a, b = device_table(cdl_body, False), device_table(ext_body, True)
    out, ok = [], True
    for k in sorted(set(a) | set(b), key=str):
        good = a.get(k) == b.get(k)
        ok &= good
        out.append(f"* devices {' '.join(map(str, k))}: schematic {a.get(k)}, extracted {b.get(k)}"
                   + ("" if good else "  <-- MISMATCH"))
    return ok, out


def net_signatures(lines, extracted):
    """{net: signature}: the multiset of (model, size key, terminal role) on each net, bulks left out
    (MOS: one count a finger on g and on s/d together; rppd: ends; npn: c, b, e)."""
    sig = defaultdict(lambda: defaultdict(int))
    for ln in lines:
        t = ln.split()
        kw = t[0][0].upper()
        pos = [x for x in t[1:] if "=" not in x]
        if kw not in "XMQR" or len(pos) < 3 or (extracted and kw != "X"):
            continue
        p = _params(t[1:])
        model = pos[-1].lower()
        nets = [n.replace("\\", "").split(".")[0] for n in pos[:-1]]
        m = p.get("m", 1.0)
        if "nmos" in model or "pmos" in model:
            ng = 1.0 if extracted else p.get("ng", 1.0)
            key, roles = (model, round(p["l"] * 1e6, 4), round(p["w"] * 1e6 / ng, 4)), ("sd", "g", "sd")
            n = ng * m
        elif model == "rppd":
            key, roles, n = (model, round(p["w"] * 1e6, 4), round(p["l"] * 1e6, 4)), ("end", "end"), m
        elif model.startswith("npn13g2"):
            key, roles, n = (model, round(p["le"] * 1e6, 4), round(p["we"] * 1e6, 4)), ("c", "b", "e"), m
        else:
            continue
        if len(set(nets[:len(roles)])) == 1:
            continue  # inert (dummy)
        for net, role in zip(nets, roles):
            sig[net][key + (role,)] += int(round(n))
    return {net: tuple(sorted(s.items(), key=str)) for net, s in sig.items()}


def name_nets(sch_body, ext_body):
    """{schematic net: extracted net} for the nets whose signature is unique on both sides."""
    a, b = net_signatures(sch_body, False), net_signatures(ext_body, True)
    ca, cb = defaultdict(list), defaultdict(list)
    for n, s in a.items():
        ca[s].append(n)
    for n, s in b.items():
        cb[s].append(n)
    return {ca[s][0]: cb[s][0] for s in ca if len(ca[s]) == 1 and len(cb.get(s, [])) == 1}
