"""verify/rnet.py: the star-mesh reduction of an extracted resistor mesh is exact at the kept
nodes (checked against a direct nodal solve), and it refuses nothing it should keep."""
import random
import sys

import numpy as np
from conftest import ROOT

sys.path.insert(0, str(ROOT / "verify"))
import rnet  # noqa: E402


def solve(res, nodes, inject):
    """Node voltages of a resistor network with node '0' grounded and currents injected."""
    idx = {n: i for i, n in enumerate(n for n in nodes if n != "0")}
    g = np.zeros((len(idx), len(idx)))
    for a, b, r in res:
        for x, y in ((a, b), (b, a)):
            if x in idx:
                g[idx[x], idx[x]] += 1 / r
                if y in idx:
                    g[idx[x], idx[y]] -= 1 / r
    i = np.zeros(len(idx))
    for n, cur in inject.items():
        i[idx[n]] += cur
    v = np.linalg.solve(g, i)
    return {n: v[k] for n, k in idx.items()}


def test_reduced_mesh_gives_the_same_voltages_at_kept_nodes():
    rng = random.Random(5)
    # A ladder of random resistors (two rails and their rungs, every inner node joined to three
    # resistors, as most nodes of kpex's metal meshes are), grounded at one end, four kept
    # terminals where devices would sit.
    n = 60
    name = lambda i, j: f"M.{i}.{j}"  # noqa: E731
    res = []
    for j in range(n):
        res.append((name(0, j), name(1, j), rng.uniform(0.01, 2)))
        if j + 1 < n:
            res += [(name(i, j), name(i, j + 1), rng.uniform(0.01, 2)) for i in (0, 1)]
    res.append((name(0, 0), "0", 1e-3))
    kept = [name(1, n - 1), name(0, 17), name(1, 30), name(0, 44)]
    toks = [[f"R{k}", a, b, f"{r:.12g}"] for k, (a, b, r) in enumerate(res)]
    toks.append(["Xdev", kept[0], kept[1], kept[2], kept[3], "somedevice", "w=1u"])
    out, before, after = rnet.reduce_mesh(toks, ["0"], float)
    print(f"ladder: {before} resistors on {2 * n + 1} nodes -> {after} resistors between the kept nodes")
    assert after < before / 10
    inject = {kept[0]: 1e-3, kept[1]: -0.4e-3, kept[2]: 0.7e-3, kept[3]: -0.2e-3}
    full = solve(res, {x for r in res for x in r[:2]}, inject)
    red_res = [(t[1], t[2], float(t[3])) for t in out if t[0].startswith("Rred")]
    red = solve(red_res, {x for r in red_res for x in r[:2]}, inject)
    for k in kept:
        print(f"{k}: full mesh {full[k] * 1e3:.9f} mV, reduced {red[k] * 1e3:.9f} mV")
        assert abs(full[k] - red[k]) < 1e-12 + 1e-9 * abs(full[k])
    assert any(t[0] == "Xdev" for t in out), "a device line was lost"


def test_floating_wiring_is_tied_to_the_net_it_couples_to_most():
    """verify/pex.py float_ties: a piece of metal with no DC path to a port or a device terminal
    (here two nodes joined by a resistor, coupled to VDD and more strongly to OUT) gets one tie to
    OUT; wiring that reaches a device terminal or a port gets none."""
    import pex

    toks = [["Rw1", "m4a", "m4b", "10"], ["Cc1", "m4a", "VDD", "1f"], ["Cc2", "m4b", "OUT", "3f"],
            ["Rw2", "OUT", "n1", "5"], ["XM1", "n1", "g", "VSS", "VSS", "sg13_hv_nmos", "w=1u", "l=1u"],
            ["Cg", "g", "VSS", "2f"], ["Rport", "VDD", "x", "1"]]
    ties, report = pex.float_ties(toks, {"VDD", "VSS", "OUT"})
    print("\n".join(report))
    assert ties == [["Rtie_0", "m4a", "OUT", "1e+12"]]
    assert len(report) == 1 and "2 node(s)" in report[0]
