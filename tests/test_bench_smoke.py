"""Smoke bench: the n+ finger diode's SPICE view in ngspice, against the pad rows.

The DUT is one pad-sized n+ diode (tests/cases/pad_ndiode_smoke.json: 4 fingers of 2 x 10 um,
80 um2 of junction). Leakage at 3.3 V reverse and 125 C and junction capacitance at 0 V, 27 C are
printed beside the pad rows of spec/spec.csv.
"""
from conftest import OUT, ROOT
import olguard_sim
import olguard_spec


def test_ndiode_leakage_and_capacitance_against_pad_rows(olguard):
    cell, area = olguard_sim.gen("ndiode", OUT / "smoke", params=ROOT / "tests/cases/pad_ndiode_smoke.json")
    deck = olguard_sim.render("diode/leak_cap.sp", OUT / "sim" / cell, CELL=cell, DUT=OUT / "smoke" / f"{cell}.spice", EXTRA="")
    r = olguard_sim.run(deck)
    leak_na, cap_ff = r["leak_a"] * 1e9, r["cap_f"] * 1e15
    print(f"\n{cell} (area {area:.1f} um2)")
    ok_leak = olguard_spec.check("pad_leakage", leak_na, "one n+ diode, 125 C")
    ok_cap = olguard_spec.check("pad_capacitance", cap_ff, "one n+ diode, 0 V")
    # The model must see the junction: a leakage of exactly zero would mean a broken netlist.
    assert leak_na > 0.1 and cap_ff > 1
    assert ok_leak and ok_cap
