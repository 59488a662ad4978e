"""Release-1 primitives: CLI contract, DRC on the full deck, LVS with sizes, closed rings,
and planted faults that prove each check can fail."""
import json
import re
import subprocess
import time

import pytest
from conftest import OUT, ROOT, kit_python, primitive_names

PRESETS = [(n, p) for n in primitive_names() for p in ("min", "max")]


def test_list_names_every_primitive(olguard):
    names = subprocess.run([olguard, "list"], capture_output=True, text=True, check=True).stdout.split()
    assert {"ndiode", "pdiode", "pring", "nring"} <= set(names)


@pytest.mark.parametrize("name,preset", PRESETS)
def test_gen_writes_three_views_fast(olguard, tmp_path, name, preset):
    t0 = time.perf_counter()
    out = subprocess.run([olguard, "gen", name, "--preset", preset, "--out", tmp_path], capture_output=True, text=True, check=True)
    wall = time.perf_counter() - t0
    cell, area = out.stdout.split()
    print(f"{cell}: area {float(area):.3f} um2, gen {wall * 1000:.1f} ms (limit 1000 ms)")
    assert wall < 1.0
    assert float(area) > 0
    for ext in ("gds", "cdl", "spice", "lef"):
        assert (tmp_path / f"{cell}.{ext}").stat().st_size > 0
    cdl = (tmp_path / f"{cell}.cdl").read_text()
    assert f".SUBCKT {cell} " in cdl
    assert f".SUBCKT {cell} " in (tmp_path / f"{cell}.spice").read_text()


ILLEGAL = [
    ("ndiode", {"fingers": 0, "w": 1.0, "l": 5.0}, "fingers", "count"),
    ("ndiode", {"fingers": 2, "w": 0.2, "l": 5.0}, "w", "Cnt"),
    ("pdiode", {"fingers": 2, "w": 1.0, "l": 5.003}, "l", "grid"),
    ("ndiode", {"fingers": 2, "w": 0.5, "l": 2.0, "gap": 0.15}, "gap", "M2"),
    ("pring", {"inner_w": 0.3, "inner_h": 5.0, "ring_w": 0.3}, "inner_w", "pSD"),
    ("nring", {"inner_w": 5.0, "inner_h": 5.0, "ring_w": 0.2}, "ring_w", "Cnt"),
    ("nosuch", {}, "nosuch", "olguard list"),
]


@pytest.mark.parametrize("name,params,param,rule", ILLEGAL)
def test_illegal_parameters_are_refused_and_nothing_written(olguard, tmp_path, name, params, param, rule):
    pf = tmp_path / "p.json"
    pf.write_text(json.dumps(params))
    out_dir = tmp_path / "out"
    r = subprocess.run([olguard, "gen", name, "--params", pf, "--out", out_dir], capture_output=True, text=True)
    print(r.stderr.strip())
    assert r.returncode != 0
    assert f"`{param}`" in r.stderr and rule in r.stderr
    assert not out_dir.exists()


@pytest.mark.parametrize("name,preset", PRESETS)
def test_preset_is_drc_clean_on_full_deck(drc_report, presets, name, preset):
    cell = presets[(name, preset)][0]
    print(f"{cell}: {drc_report[cell] or 'CLEAN'} (limit: 0 violations)")
    assert drc_report[cell] == {}


def test_planted_spacing_cut_fails_drc(drc_report, drc_faults):
    cell = drc_faults["ndiode_gap_cut"].stem
    rules = drc_report[cell]
    print(f"{cell}: {rules} (expected: Act.b and pSD.d among them)")
    assert "Act.b" in rules and "pSD.d" in rules
    assert "OLGUARD_DRC_TILE" not in drc_report, "a violation between tile cells"


def test_a_violation_inside_a_subcell_counts_against_its_top_cell(drc_report, drc_faults):
    """Blocks place their primitives as sub-cells: the deck reports a violation in the cell that
    holds it, and the driver gives it back to the top cell the sub-cell belongs to."""
    rules = drc_report.get("WRAPPED_NDIODE_GAP", {})
    print(f"WRAPPED_NDIODE_GAP: {rules} (expected: the gap cut's Act.b)")
    assert "Act.b" in rules


def test_parts_abutted_at_the_rule_derived_gap_are_drc_clean(drc_report):
    """The blocks' placement (src/blocks/place.rs: min_gap) sets parts beside each other at the
    distance the kit's space rules ask for what faces: 11 primitives in every pair, side and
    turn (605 pairs) are clean; 100 nm closer they are not."""
    print(f"ABUTMENT_SHEET: {drc_report['ABUTMENT_SHEET'] or 'CLEAN'}; 100 nm closer: {drc_report['ABUTMENT_SHEET_TIGHT']}")
    assert drc_report["ABUTMENT_SHEET"] == {}
    assert drc_report["ABUTMENT_SHEET_TIGHT"] != {}


def test_planted_short_hv_gate_fails_drc(drc_report, drc_faults):
    cell = drc_faults["nmos_gate_below_gat_a3"].stem
    rules = drc_report[cell]
    print(f"{cell}: {rules} (expected: Gat.a3, the 3.3 V NFET minimum length 0.45 µm)")
    assert "Gat.a3" in rules


# A tie ring alone has no device, and the extractor writes no circuit for it: the rings' nets
# are LVS-checked as ports of every primitive that draws one (diodes, strings, arrays).
LVS_CELLS = [(n, p) for (n, p) in PRESETS if n not in ("pring", "nring")]


RING_NETS = {
    ("pring", "min"): ["VSS"], ("pring", "max"): ["VSS"], ("nring", "min"): ["VDD"], ("nring", "max"): ["VDD"],
    ("ndiode", "min"): ["A"], ("ndiode", "max"): ["A", "VDD"],
    ("pdiode", "min"): ["K"], ("pdiode", "max"): ["K", "VSS"],
    ("rppd", "min"): ["VSS"], ("rppd", "max"): ["VSS"],
    ("rppdarr", "min"): ["VSS"], ("rppdarr", "max"): ["VSS"],
    ("npn", "min"): ["VSS"], ("npn", "max"): ["VSS"],
    **{(n, p): ["B"] for n in ("nmos", "pmos", "nmirror", "pmirror", "npair", "ppair") for p in ("min", "max")},
    ("nclamp", "min"): ["S"], ("nclamp", "max"): ["S"],
}


@pytest.fixture(scope="session")
def lvs_report(presets):
    gds = [presets[k][2] for k in LVS_CELLS]
    js = OUT / "lvs.json"
    r = kit_python("lvs.py", OUT / "lvs_run", *gds, "--json", js)
    print(r.stdout)
    return json.loads(js.read_text())


@pytest.mark.parametrize("name,preset", LVS_CELLS)
def test_preset_matches_its_netlist_with_sizes(lvs_report, presets, name, preset):
    cell = presets[(name, preset)][0]
    cdl = (presets[(name, preset)][2]).with_suffix(".cdl").read_text()
    devices = [l for l in cdl.splitlines() if l[:1] in "DRQM"]
    print(f"{cell}: LVS {lvs_report[cell]} against {len(devices)} device lines, first: {devices[0]}")
    assert lvs_report[cell] == "PASS"
    assert devices, "a primitive without devices proves nothing in LVS"
    # The ring nets are ports of the matched circuit.
    ports = cdl.splitlines()[1].split()[2:]
    for ring_net in RING_NETS[(name, preset)]:
        assert ring_net in ports, ring_net


def test_diode_size_change_fails_lvs(presets, tmp_path):
    cell, _, gds = presets[("ndiode", "max")]
    cdl = gds.with_suffix(".cdl").read_text()
    bad = re.sub(r"A=([0-9.]+)p", lambda m: f"A={float(m.group(1)) * 1.05:g}p", cdl)
    assert bad != cdl
    (tmp_path / f"{cell}.gds").write_bytes(gds.read_bytes())
    (tmp_path / f"{cell}.cdl").write_text(bad)
    r = kit_python("lvs.py", tmp_path / "run", tmp_path / f"{cell}.gds")
    print(r.stdout.splitlines()[0], "(expected FAIL: junction area +5 %, the deck's tolerance is 1 %)")
    assert r.returncode == 1 and "FAIL" in r.stdout


@pytest.mark.parametrize("name,preset", PRESETS)
def test_rings_are_closed_and_reach_their_pins(presets, name, preset):
    """Every ring closed in Activ and Metal1, and traced through metal to the pin of its net."""
    cell, _, gds = presets[(name, preset)]
    nets = sorted(RING_NETS[(name, preset)])
    r = kit_python("rings.py", gds, "--expect", ",".join(nets))
    print(f"{r.stdout.strip()} (expected {len(nets)} closed rings on {nets})")
    assert f"activ_rings={len(nets)} metal1_rings={len(nets)} ring_nets={','.join(nets)}" in r.stdout
    assert r.returncode == 0


def test_cut_ring_is_caught(presets, tmp_path):
    gds = presets[("pring", "max")][2]
    cut = tmp_path / "open.gds"
    assert kit_python("rings.py", "--cut-open", gds, cut).returncode == 0
    out = kit_python("rings.py", cut).stdout
    print(out.strip(), "(expected 0 closed rings)")
    assert "activ_rings=0" in out


def test_ring_cut_off_from_its_pin_is_caught(presets, tmp_path):
    """The ring stays closed in Activ and Metal1 (2 µm wide), only its pin is cut off."""
    gds = presets[("pring", "max")][2]
    cut = tmp_path / "cut.gds"
    assert kit_python("rings.py", "--cut-strap", gds, cut).returncode == 0
    r = kit_python("rings.py", cut, "--expect", "VSS")
    print(r.stdout.strip(), "(expected: closed, but reaching no pin)")
    assert "activ_rings=1 metal1_rings=1 ring_nets=-" in r.stdout and r.returncode == 1


def test_ring_strapped_to_a_rail_is_traced_and_a_cut_strap_caught(presets, tmp_path):
    """The harder case: pins away from the rings, joined by Via1, Metal2, Via2 and Metal3."""
    gds = presets[("ndiode", "max")][2]
    strapped, cut = tmp_path / "strapped.gds", tmp_path / "cut.gds"
    assert kit_python("rings.py", "--strap-to-rail", gds, strapped).returncode == 0
    r = kit_python("rings.py", strapped, "--expect", "A,VDD")
    print(r.stdout.strip(), "(expected A and VDD through the straps)")
    assert "ring_nets=A,VDD" in r.stdout and r.returncode == 0
    assert kit_python("rings.py", "--cut-strap", strapped, cut).returncode == 0
    r = kit_python("rings.py", cut, "--expect", "A,VDD")
    print(r.stdout.strip(), "(expected: both rings reach no pin)")
    assert "ring_nets=-,-" in r.stdout and r.returncode == 1


def test_area_table(presets):
    print("\nprimitive | preset | cell | area um2")
    for (name, p), (cell, area, _) in sorted(presets.items()):
        print(f"{name} | {p} | {cell} | {area:.3f}")
        assert area > 0


def test_random_legal_parameters_are_drc_clean_and_match(drc_report, sweep, tmp_path):
    """Any legal parameter set, not only the presets: one seeded random set per primitive."""
    cells = [g.stem for g in sweep]
    dirty = {c: drc_report[c] for c in cells if drc_report[c]}
    print(f"{len(cells)} random cells: DRC violations {dirty or 'none'} (limit: none)")
    assert not dirty
    lvs_cells = [g for g in sweep if not g.name.startswith(("pring", "nring"))]
    js = tmp_path / "lvs.json"
    kit_python("lvs.py", tmp_path / "run", *lvs_cells, "--json", js)
    report = json.loads(js.read_text())
    print(f"LVS: {report}")
    assert report and all(v == "PASS" for v in report.values())


def test_clamp_strap_mesh_at_min_and_max_sizes_is_drc_clean_and_matches(olguard):
    """The rail clamp's strap mesh (`strap_mesh`, src/prim/clamp_mos/feed.rs) on, at the sizes of
    both presets (at min the rail pitch holds no TopMetal1 strap: Metal4 + Metal5 only): full-deck
    DRC clean, LVS PASS, the same area as without it, and the mesh drawn (TopMetal1 at max)."""
    import olguard_sim

    d = OUT / "clamp_mesh"
    d.mkdir(parents=True, exist_ok=True)
    gds = []
    for p in ("min", "max"):
        plain, area = olguard_sim.gen("nclamp", d / "plain", preset=p)
        m = re.match(r"nclamp_nf(\d+)_w([\dp]+)_l([\dp]+)_r(\d+)_i(\d+)$", plain)
        num = lambda s: float(s.replace("p", "."))
        params = {"nf": int(m[1]), "wf": num(m[2]), "l": num(m[3]), "rows": int(m[4]), "i_pulse_ma": int(m[5]),
                  "strap_mesh": True}
        (d / f"{p}.json").write_text(json.dumps(params))
        cell, mesh_area = olguard_sim.gen("nclamp", d, params=d / f"{p}.json")
        assert cell == plain + "_m" and mesh_area == area
        gds.append(d / f"{cell}.gds")
    js_drc, js_lvs = d / "drc.json", d / "lvs.json"
    r = kit_python("drc.py", d / "drc_run", *gds, "--json", js_drc)
    print(r.stdout)
    drc = json.loads(js_drc.read_text())
    r = kit_python("lvs.py", d / "lvs_run", *gds, "--json", js_lvs)
    print(r.stdout)
    lvs = json.loads(js_lvs.read_text())
    for g in gds:
        assert drc[g.stem] == {}, drc[g.stem]
        assert lvs[g.stem] == "PASS"


def test_drc_driver_reruns_a_crashed_deck_only(tmp_path):
    """The DRC driver runs the deck again on one thread only when KLayout died on a signal (the
    words CI printed when it did), never on a deck that ran and found violations."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("drc", ROOT / "verify" / "drc.py")
    drc = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(drc)
    from types import SimpleNamespace as Log
    crashed = Log(stdout="", stderr="subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' "
                  "returned non-zero exit status 11.")
    assert drc.klayout_crashed(crashed)
    assert drc.klayout_crashed(Log(stdout="ERROR: Signal number: 11\nAddress: 0x198", stderr=""))
    assert not drc.klayout_crashed(Log(stdout="Total DRC violations 3", stderr="returned non-zero exit status 1."))
