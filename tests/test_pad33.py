"""pad33, the 3.3 V analog input-pad protection cell: sign-off (DRC, LVS, rings), the short form
of every bench (HBM in four modes, overshoot train, supply ramp, leakage and capacitance,
latch-up), the extracted re-simulation and the planted faults.

Every figure is printed beside its spec row, the brief's figure and the corner it came from
(olguard_spec.check). Diode modelling: the drawn diodes are dantenna/dpantenna to LVS; the SPICE
view gives them the kit's forward-characterised ESD cards (diodevdd_mod/diodevss_mod) scaled to
the drawn junction. Every figure that depends on the card is also taken with a pessimistic
variant: HBM with the cards at half the drawn junction, leakage and capacitance with the LVS
cards (dantenna/dpantenna) themselves.
"""
import json
import re
import subprocess

import pytest
from conftest import OUT, ROOT, kit_python

import olguard_sim
import olguard_spec
import pad33
import worstcase

CELL = pad33.CELL_DIR  # shared with py/signoff.py, which then reads these benches back
# Release of the rail clamp after a 1 µs supply ramp: the limit this project states (a power-on
# reset typically holds a chip for 10 µs or more; the clamp must be off by then).
T_RELEASE_MAX = 10e-6


@pytest.fixture(scope="session")
def cell(olguard):
    """The signed-off cell: (gds, cdl, spice)."""
    name, area = olguard_sim.gen("pad33", CELL, preset="default")
    assert name == "pad33"
    print(f"pad33 area {area:.1f} um2")
    return CELL / "pad33.gds", CELL / "pad33.cdl", CELL / "pad33.spice"


@pytest.fixture(scope="session")
def faults(olguard, cell):
    """Planted layout faults: {name: gds}, each with the signed-off cell's CDL beside it."""
    gds, cdl, _ = cell
    out = {}
    for name, op in (("pad_short_vdd", ["short", "PAD", "VDD", "67/0"]), ("open_via4", ["open", "66/0"])):
        d = OUT / "pad33_faults" / name
        d.mkdir(parents=True, exist_ok=True)
        r = kit_python("plant.py", op[0], gds, d / "pad33.gds", *op[1:])
        assert r.returncode == 0, r.stdout + r.stderr
        (d / "pad33.cdl").write_text(cdl.read_text())
        out[name] = d / "pad33.gds"
    d = OUT / "pad33_faults" / "spacing_cut"
    pf = d / "p.json"
    d.mkdir(parents=True, exist_ok=True)
    pf.write_text(json.dumps({"spacing": 0.1}))
    olguard_sim.gen("pad33", d, params=pf, unchecked=True)
    out["spacing_cut"] = d / "pad33.gds"
    return out


# ---------------------------------------------------------------------------------------------
# Sign-off


def test_ports_are_the_issue_s_in_both_views(cell):
    _, cdl, spice = cell
    for view in (cdl, spice):
        line = next(l for l in view.read_text().splitlines() if l.upper().startswith(".SUBCKT"))
        print(f"{view.name}: {line}")
        assert line.split()[1:] == ["pad33", "PAD", "CORE", "VDD", "VSS"]


def test_drc_clean_on_full_deck(cell):
    js = OUT / "pad33_drc.json"
    kit_python("drc.py", OUT / "pad33_drc", cell[0], "--json", js)
    rep = json.loads(js.read_text())
    print(f"pad33: {rep['pad33'] or 'CLEAN'} (limit: 0 violations)")
    assert rep["pad33"] == {}


def test_lvs_matches_with_sizes_and_planted_faults_fail(cell, faults):
    js = OUT / "pad33_lvs.json"
    gds = [cell[0], faults["pad_short_vdd"], faults["open_via4"]]
    # One run a cell (the faults share the cell name): three separate run folders.
    verdicts = {}
    for g, tag in zip(gds, ("signed_off", "pad_short_vdd", "open_via4")):
        r = kit_python("lvs.py", OUT / "pad33_lvs" / tag, g, "--json", js)
        verdicts[tag] = json.loads(js.read_text())["pad33"]
    print(f"LVS: {verdicts} (expected PASS, FAIL, FAIL)")
    assert verdicts == {"signed_off": "PASS", "pad_short_vdd": "FAIL", "open_via4": "FAIL"}
    devices = [l for l in cell[1].read_text().splitlines() if l[:1] in "DRM"]
    assert len(devices) >= 8


def test_every_ring_is_closed_and_reaches_its_rail(cell):
    """pad33 straps its parts' rings to its rails on Metal3..Metal5: every ring is traced to VDD
    or VSS, none to PAD, CORE or nothing."""
    r = kit_python("rings.py", cell[0])
    print(r.stdout.strip())
    nets = r.stdout.split("ring_nets=")[1].split()[0].split(",")
    assert r.returncode == 0 and set(nets) == {"VDD", "VSS"} and len(nets) >= 4


def test_planted_spacing_cut_fails_drc(cell, faults):
    js = OUT / "pad33_drc_fault.json"
    kit_python("drc.py", OUT / "pad33_drc_fault", faults["spacing_cut"], "--json", js)
    rules = json.loads(js.read_text())["pad33"]
    print(f"pad33 with spacing 0.1 um: {rules} (expected NW.f among them)")
    assert any(k.startswith("NW.") for k in rules)


# ---------------------------------------------------------------------------------------------
# Benches: the short form runs each row at the worst set the last full search recorded
# (spec/worst.csv, py/worstcase.py); a figure outside its limit holds only while spec/open.csv
# lists it with a figure no better.


@pytest.fixture(scope="session")
def sch_figs(cell):
    return pad33.figures("schematic", worstcase.short_plan("pad33", "schematic"))


_hold = worstcase.holds_all


def test_hbm_tester_is_calibrated_to_the_top_of_the_js001_window():
    """The bench's own tester network into a short: the charge voltage that gives 1.48 A (the top
    of the JS-001 2 kV window, tech::pulse::JS001_2KV_IPK_MAX), run again at that voltage."""
    cal = pad33.hbm_calibration()
    assert abs(cal["target"] - 1.48) < 1e-9
    assert abs(cal["ipk_short"] - 1.48) < 0.005 * 1.48, cal
    assert 1.15 < cal["ipk_short_nominal"] < 1.3 and cal["v_charge"] > 2000


def test_hbm_gate_stress_at_the_recorded_worst_corners(sch_figs):
    """Worst |VGS| (= |VGB|: each victim's body is on its source) of the victim inverter, with the
    forward ESD cards and the pessimistic variant (cards at half the drawn junction); the tester's
    calibrated short-circuit peak and charge voltage beside every figure."""
    assert _hold(sch_figs, "hbm_gate_peak")
    cal = pad33.hbm_calibration()
    hb = [f for f in sch_figs if f.key == "hbm_gate_peak"]
    assert hb and all(f.extra["ipk_short"] == cal["ipk_short"] and f"{cal['v_charge']:.0f} V" in f.label for f in hb)
    assert min(f.extra["ipk"] for f in hb) > 1.35, "the tester did not deliver the calibrated pulse"


def test_tlp_gate_stress_at_the_recorded_worst_corners(sch_figs):
    """100 ns square pulse of 1.48 A, 1 ns and 10 ns edges, four modes (project row)."""
    assert _hold(sch_figs, "tlp_gate_peak")


def test_pad_voltage_and_esd_current_densities(sch_figs):
    """Peak reverse voltage across the primary diode that should not conduct, and the peak current
    density of the primary diodes and the rail clamp, from both stress benches."""
    ok = True
    for key in ("esd_pad_peak", "esd_diode_density", "esd_clamp_density"):
        ok &= _hold(sch_figs, key)
        assert {f.bench for f in sch_figs if f.key == key} <= {"hbm", "tlp"}
    assert ok


def test_esd_limits_are_the_kit_figures_named_in_code():
    """The spec rows' limits are tech::pulse's kit figures (`olguard hand`, section pulse)."""
    k = pad33.hand()["pulse"]
    t = olguard_spec.table()
    for key, fig, scale in (("esd_diode_density", "kit_diode_a_per_um", 1e3), ("esd_clamp_density", "kit_clamp_a_per_um", 1e3),
                            ("esd_pad_peak", "kit_diode_bv", 1)):
        print(f"{key}: limit {t[key]['limit']} {t[key]['unit']}, tech::pulse {fig} = {k[fig] * scale:.4g}")
        assert abs(float(t[key]["limit"]) - k[fig] * scale) <= 1e-3 * k[fig] * scale


def test_overshoot_train_does_not_turn_the_clamp_on(sch_figs):
    assert _hold(sch_figs, "overshoot_clamp_current")


def test_supply_ramp_clamp_lets_go(cell):
    corners = [pad33.TYP, {"mos": "ss", "res": "wcs", "temp": -40}, {"mos": "ff", "res": "bcs", "temp": 125}]
    rows = pad33.ramp(cell[2], corners)
    for r in rows:
        print(f"ramp 0->3.6 V in 1 us [{r['mos']}/{r['res']} {r['temp']} C]: clamp peak {r['i_peak'] * 1e3:.1f} mA during "
              f"the ramp, released {r['t_release'] * 1e6:.2f} us after it (limit {T_RELEASE_MAX * 1e6:.0f} us), "
              f"then {r['i_final'] * 1e9:.3f} nA")
        olguard_spec.check("overshoot_clamp_current", r["i_final"] * 1e6, f"settled after the ramp, {r['mos']} {r['temp']} C")
    assert all(r["t_release"] < T_RELEASE_MAX for r in rows)
    assert all(r["i_final"] < 1e-6 for r in rows)


def test_leakage_and_capacitance_of_the_cell_alone(sch_figs, cell):
    assert _hold(sch_figs, "pad_leakage") & _hold(sch_figs, "pad_capacitance")
    # the victim's Miller share, a note beside the cell's own figure (not part of it)
    c = pad33.TYP | {"vdd": pad33.LEAK_VDD}
    alone, with_v = pad33.leak_cap(cell[2], [c])[0], pad33.leak_cap(cell[2], [c], victim=True)[0]
    print(f"note: the victim inverter at CORE adds {(with_v['cap_1v65'] - alone['cap_1v65']) * 1e15:.1f} fF at 1.65 V "
          f"and {(with_v['cap_0v'] - alone['cap_0v']) * 1e15:.1f} fF at 0 V (tt 27 C)")


def test_benches_check_their_own_operating_point(cell, tmp_path):
    """Planted fault: the SPICE view with a path from PAD to the simulator's ground inside the
    cell (1 MOhm; a node the extraction might tie to a global net). The leakage bench's KCL over
    the cell's four ports refuses to report; so do HBM and TLP (their ammeters are the same)."""
    text = cell[2].read_text()
    bad = tmp_path / "pad33_leak_to_ground.spice"
    i = text.upper().rindex(".ENDS")
    bad.write_text(text[:i] + "Rplanted PAD 0 1meg\n" + text[i:])
    c = pad33.TYP | {"vdd": pad33.LEAK_VDD}
    good = pad33.leak_cap(cell[2], [c], tag="opcheck_good")[0]
    print(f"signed-off cell: KCL residual {good['kcl']:.2e} (limit {pad33.KCL_TOL})")
    with pytest.raises(RuntimeError, match="operating point not trusted"):
        pad33.leak_cap(bad, [c], tag="opcheck_planted")


def test_latchup_holding_voltage_over_spacing(sch_figs):
    assert _hold(sch_figs, "pnpn_holding_voltage")


def test_latchup_geometry_read_from_the_gds_is_the_drawn_one(cell):
    """The reader (verify/latchup_geom.py) on the signed-off cell: the shunts it measures are the
    ones the fields give (src/hand/latchup.rs); the npn's base too. The link is measured."""
    lu, fields = pad33.latchup_geom(cell[0]), pad33.hand()["latchup"]
    print({k: lu[k] for k in ("cell_spacing_um", "npn_base_um", "link_um", "n", "p")})
    assert lu["cell_spacing_um"] == fields["cell_spacing_um"]
    for kind in ("nominal", "pessimistic"):
        for r in fields[kind]:
            m = next(x for x in lu[kind] if abs(x["spacing_um"] - r["spacing_um"]) < 1e-6)
            for k in ("rw", "rsub", "router", "beta_npn"):
                assert abs(m[k] - r[k]) <= 0.01 * abs(r[k]), (kind, r["spacing_um"], k, m[k], r[k])


# ---------------------------------------------------------------------------------------------
# Planted faults proven by the benches


def test_planted_taps_moved_away_drops_the_holding_voltage():
    """Planted in the layout: the primary diodes' teeth, tie rings and outer rings removed from the
    GDS; the geometry read back from it latches under 3.3 V at nominal assumptions."""
    r = pad33.latchup_fault()
    g = r["geometry"]
    print(f"fault geometry: n {g['n']}, p {g['p']}, spacing {g['cell_spacing_um']} um, npn base {g['npn_base_um']} um")
    assert not g["n"]["teeth"] and not g["n"]["outer_ring"] and not g["p"]["outer_ring"]
    ok = olguard_spec.check("pnpn_holding_voltage", r["v_hold"],
                            f"FAULT taps moved away: nominal, spacing {r['spacing_um']} um, {r['temp']} C")
    assert r["assume"] == "nominal" and not ok, "the latch-up check passed a cell whose taps were moved away"


def test_planted_primary_fingers_cut_to_one_is_caught(olguard, tmp_path, sch_figs):
    """One primary finger instead of two: the pulse check refuses the cell, naming the current the
    finger's strip can carry beside the HBM peak the bench measured; and generated anyway
    (--unchecked), the HBM and TLP benches catch it by the diode's current density."""
    pf = tmp_path / "p.json"
    pf.write_text(json.dumps({"primary_fingers": 1}))
    r = subprocess.run([olguard, "gen", "pad33", "--params", pf, "--out", tmp_path / "out"], capture_output=True, text=True)
    print(r.stderr.strip())
    m = re.search(r"finger strip current \(A\): ([0-9.]+) available, ([0-9.]+) needed", r.stderr)
    assert r.returncode != 0 and m and not (tmp_path / "out").exists()
    ipk = max(f.extra["ipk"] for f in sch_figs if f.key == "hbm_gate_peak")
    print(f"one finger carries {m.group(1)} A; the HBM bench drives {ipk:.3f} A through it (needed {m.group(2)} A)")
    assert float(m.group(1)) < ipk
    d = OUT / "pad33_faults" / "one_finger"
    olguard_sim.gen("pad33", d, params=pf, unchecked=True)
    corners = [{"mode": m, **pad33.TYP} for m in ("PS", "NS")]
    caught = []
    for bench, rows in (("hbm", pad33.hbm(d / "pad33.spice", corners, tag="fault_one_finger")),
                        ("tlp", pad33.tlp(d / "pad33.spice", [dict(c, edge=1e-9) for c in corners], tag="fault_one_finger"))):
        for r in rows:
            j = max(r["j_diode_p"], r["j_diode_n"])
            caught.append(not olguard_spec.check("esd_diode_density", j, f"FAULT one primary finger: {bench} {r['mode']} tt 27 C"))
    assert all(caught), "a bench passed the diode current density of a cell with one primary finger"


# ---------------------------------------------------------------------------------------------
# Extraction (klayout-pex): R + CC (see docs/pad33.md for why not RC), at the recorded worst sets


@pytest.fixture(scope="session")
def ext_figs(cell):
    return pad33.figures("extracted", worstcase.short_plan("pad33", "extracted"))


def test_extracted_netlist_has_the_block_s_ports(ext_figs):
    net = pad33.PEX / "pad33_pex.spice"
    head = next(l for l in net.read_text().splitlines() if l.startswith(".subckt pad33 "))
    print(f"{net}: {head}")
    assert head.split()[2:] == ["PAD", "CORE", "VDD", "VSS"]


def test_extracted_hbm_at_the_recorded_worst_corners(ext_figs):
    assert _hold(ext_figs, "hbm_gate_peak")


def test_extracted_overshoot_leakage_and_capacitance(ext_figs):
    ok = True
    for key in ("overshoot_clamp_current", "pad_leakage", "pad_capacitance", "tlp_gate_peak", "esd_pad_peak",
                "esd_diode_density", "esd_clamp_density"):
        ok &= _hold(ext_figs, key)
    assert ok


def test_area_beside_the_kit_s_analog_pad(cell, olguard):
    """Peers, not a pass mark: sg13g2_IOPadAnalog's frame (read from the kit's LEF) holds its
    diodes and secondary protection under a bond-pad-sized footprint and leaves the rail clamp to
    the supply cells; pad33 holds its rail clamp and leaves the bond pad out."""
    _, area = olguard_sim.gen("pad33", CELL, preset="default")
    w, h = pad33.kit_cell_size("sg13g2_IOPadAnalog")
    print(f"pad33 {area:.0f} um2 (diodes, series R, secondary, local and rail clamps; no bond pad) | "
          f"sg13g2_IOPadAnalog {w:g} x {h:g} = {w * h:.0f} um2 (LEF frame; no rail clamp) | ratio {area / (w * h):.2f}")
    assert area > 0 and w * h > 0
