"""MOS arrays in ngspice: every mirror output at 10 uA per unit gives its ratio within 1 %
(typical corner, outputs at the gate voltage), and a mirror with one device mis-sized fails LVS."""
import re

import pytest
from conftest import OUT, ROOT, kit_python
import olguard_sim

I_UNIT = 10e-6
CASES = [("nmirror", "max", None), ("pmirror", "max", None), ("nmirror", "min", None), ("pmirror", "min", None),
         ("pmirror", "case", "mirror_1_8.json")]


def ports_of(spice_path):
    line = next(l for l in spice_path.read_text().splitlines() if l.startswith(".SUBCKT"))
    return line.split()[2:]


def ratios_of(cdl_path):
    """Device widths from the CDL, in order: reference first."""
    ws = [float(m.group(1)) for m in re.finditer(r"^M\d+ \S+ \S+ \S+ \S+ \S+ W=([0-9.]+)u", cdl_path.read_text(), re.M)]
    return [w / ws[0] for w in ws]


@pytest.mark.parametrize("name,preset,params", CASES)
def test_mirror_ratio_within_1_percent(olguard, name, preset, params):
    d = OUT / "mos"
    if params:
        cell, _ = olguard_sim.gen(name, d, params=ROOT / "tests/cases" / params)
    else:
        cell, _ = olguard_sim.gen(name, d, preset=preset)
    spice = d / f"{cell}.spice"
    ports = ports_of(spice)
    outs = [p for p in ports if re.fullmatch(r"D\d+", p)]
    ratios = ratios_of(d / f"{cell}.cdl")
    nmos = name.startswith("n")
    supply, body = ("0", "0") if nmos else ("vdd", "vdd")
    iref = I_UNIT * 1  # reference unit = one unit; each ratio scales from it
    ref = f"Iref vdd G {iref}" if nmos else f"Iref G 0 {iref}"
    if "GC" in ports:
        # Wide-swing cascode bias: 0.4 V beyond the mirror's gate (bench-only behavioural source).
        ref += f"\nBgc GC 0 V=V(G){'+' if nmos else '-'}0.4"
    lines, meas = [], []
    for k, o in enumerate(outs, start=1):
        lines.append(f"E{k} x{k} 0 G 0 1")
        lines.append(f"Vm{k} x{k} {o} 0" if nmos else f"Vm{k} {o} x{k} 0")
        meas.append(f"let i{k} = i(Vm{k})\necho RESULT i{k}=$&i{k}")
    mapping = {"S": supply, "B": body}
    port_nets = " ".join(mapping.get(p, p) for p in ports)
    deck = olguard_sim.render("mos/mirror_ratio.sp", OUT / "sim" / cell, CELL=cell, DUT=spice, PORTS=port_nets,
                              REF=ref, OUTPUTS="\n".join(lines), MEAS="\n".join(meas))
    r = olguard_sim.run(deck)
    worst = 0.0
    for k, o in enumerate(outs, start=1):
        expected = ratios[k] * iref
        err = r[f"i{k}"] / expected - 1
        worst = max(worst, abs(err))
        print(f"{cell} {o}: {r[f'i{k}'] * 1e6:.4f} uA, expected {expected * 1e6:.4f} uA (ratio {ratios[k]:g}), error {err * 100:+.3f} % (limit ±1 %)")
    assert worst < 0.01


def test_missized_mirror_device_fails_lvs(olguard, tmp_path):
    """Planted fault: one output of the 8-branch mirror drawn at the right size, its schematic
    line 5 % wider: LVS must fail (W is compared exactly)."""
    cell, _ = olguard_sim.gen("pmirror", tmp_path, preset="max")
    cdl = tmp_path / f"{cell}.cdl"
    text = cdl.read_text()
    bad = re.sub(r"^(MC3 .* W=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.05:g}u", text, count=1, flags=re.M)
    assert bad != text
    cdl.write_text(bad)
    r = kit_python("lvs.py", tmp_path / "run", tmp_path / f"{cell}.gds")
    print(r.stdout.splitlines()[0], "(expected FAIL: cascode MC3 +5 % wide in the schematic)")
    assert r.returncode == 1


@pytest.mark.parametrize("name", ["npair", "ppair"])
@pytest.mark.parametrize("preset", ["min", "max"])
def test_pair_matches_1_to_1(olguard, name, preset):
    """A drives 10 uA per unit as a diode; B shares its gate and drain voltage: I_B / I_A = 1."""
    d = OUT / "mos"
    cell, _ = olguard_sim.gen(name, d, preset=preset)
    spice = d / f"{cell}.spice"
    units = 2 * int(re.search(r"_r(\d+)_", cell).group(1))  # two units of A per ABBA group
    i_a = I_UNIT * units
    nmos = name.startswith("n")
    supply = "0" if nmos else "vdd"
    ref = (f"Iref vdd DA {i_a}" if nmos else f"Iref DA 0 {i_a}") + "\nEb x 0 DA 0 1\n" + ("Vm x DB 0" if nmos else "Vm DB x 0")
    ports = " ".join({"GA": "DA", "GB": "DA", "S": supply, "B": supply}.get(p, p) for p in ports_of(spice))
    deck = olguard_sim.render("mos/mirror_ratio.sp", OUT / "sim" / cell, CELL=cell, DUT=spice, PORTS=ports, REF=ref,
                              OUTPUTS="", MEAS="let ib = i(Vm)\necho RESULT ib=$&ib")
    r = olguard_sim.run(deck)
    err = r["ib"] / i_a - 1
    print(f"{cell}: I_A {i_a * 1e6:.2f} uA, I_B {r['ib'] * 1e6:.4f} uA, error {err * 100:+.3f} % (limit ±1 %)")
    assert abs(err) < 0.01


@pytest.mark.parametrize("name", ["nmos", "pmos"])
@pytest.mark.parametrize("preset", ["min", "max"])
def test_array_carries_nf_units(olguard, name, preset):
    """The array's SPICE view against one finger of the same W and L drawn in the bench, carrying
    10 uA as a diode: with the array's gate and drain at that diode's voltage it carries
    nf x rows x 10 uA."""
    d = OUT / "mos"
    cell, _ = olguard_sim.gen(name, d, preset=preset)
    spice = d / f"{cell}.spice"
    line = next(l for l in spice.read_text().splitlines() if l.startswith("XM0 "))
    model = line.split()[5]
    w, l, ng = (re.search(rf"{k}=([0-9.]+)", line).group(1) for k in ("w", "l", "ng"))
    wf = float(w) / int(ng)
    nmos = name == "nmos"
    rail = "0" if nmos else "vdd"
    ref = (f"Iref vdd G {I_UNIT}" if nmos else f"Iref G 0 {I_UNIT}") + f"\nXU G G {rail} {rail} {model} w={wf:g}u l={l}u ng=1"
    ref += "\nEd x 0 G 0 1\n" + ("Vm x D 0" if nmos else "Vm D x 0")
    ports = " ".join({"S": rail, "B": rail}.get(p, p) for p in ports_of(spice))
    deck = olguard_sim.render("mos/mirror_ratio.sp", OUT / "sim" / f"{cell}_units", CELL=cell, DUT=spice, PORTS=ports, REF=ref,
                              OUTPUTS="", MEAS="let id = i(Vm)\necho RESULT id=$&id")
    r = olguard_sim.run(deck)
    expected = int(ng) * I_UNIT
    err = r["id"] / expected - 1
    print(f"{cell}: {r['id'] * 1e6:.3f} uA for {ng} fingers x 10 uA, error {err * 100:+.3f} % (limit ±1 %)")
    assert abs(err) < 0.01


def test_branch_mismatch_monte_carlo(olguard):
    """The 8-branch cascoded pmos tree (max preset) with the kit's mismatch models: 40 samples,
    seed 42; 3 sigma of every branch current relative to its sample's mean, against the spec row."""
    import numpy as np
    import olguard_spec

    d = OUT / "mos"
    cell, _ = olguard_sim.gen("pmirror", d, preset="max")
    spice = d / f"{cell}.spice"
    ports = ports_of(spice)
    outs = [p for p in ports if re.fullmatch(r"D\d+", p)]
    ref = f"Iref G 0 {I_UNIT}\nBgc GC 0 V=V(G)-0.4"
    lines, meas = [], []
    for k, o in enumerate(outs, start=1):
        lines += [f"E{k} x{k} 0 G 0 1", f"Vm{k} {o} x{k} 0"]
        meas.append(f"  let i{k} = i(Vm{k})\n  echo RESULT i{k}_$&n=$&i{k}")
    port_nets = " ".join({"S": "vdd", "B": "vdd"}.get(p, p) for p in ports)
    nmc = 40
    deck = olguard_sim.render("mos/mirror_mc.sp", OUT / "sim" / f"{cell}_mc", CELL=cell, DUT=spice, PORTS=port_nets, REF=ref,
                              OUTPUTS="\n".join(lines), MEAS="\n".join(meas), SEED=42, NMC=nmc)
    r = olguard_sim.run(deck)
    cur = np.array([[r[f"i{k}_{n}"] for k in range(1, len(outs) + 1)] for n in range(nmc)])
    rel = cur / cur.mean(axis=1, keepdims=True) - 1
    three_sigma = 3 * rel.std(ddof=1) * 100
    print(f"\n{cell}: {nmc} samples x {len(outs)} branches, mean branch {cur.mean() * 1e6:.3f} uA")
    assert olguard_spec.check("branch_mismatch_3sigma", three_sigma, "mirror tree, pre-layout, mos_tt_mismatch")
