"""Hand analysis (src/hand, printed by `olguard hand`) against ngspice runs of the same circuits.

Each comparison prints hand | simulated | deviation | stated tolerance. The tolerances are the
accuracy each hand model claims, written once here with the reason.
"""
import json
import subprocess

import pytest
from conftest import OUT
import olguard_sim


@pytest.fixture(scope="module")
def hand(olguard):
    return json.loads(subprocess.run([olguard, "hand"], capture_output=True, text=True, check=True).stdout)


def compare(name, hand_v, sim_v, tol, why):
    dev = (sim_v - hand_v) / hand_v
    print(f"{name}: hand {hand_v:.5g} | ngspice {sim_v:.5g} | deviation {dev * 100:+.2f} % | tolerance ±{tol * 100:.0f} % ({why})")
    assert abs(dev) <= tol


def sim(bench, tag, **subst):
    return olguard_sim.run(olguard_sim.render(bench, OUT / "hand" / tag, **subst))


def test_hbm_peak_current(hand):
    e = hand["esd"]
    r = sim("hand/hbm_short.sp", "hbm", V=e["hbm_v"], C=e["hbm_c"], R=e["hbm_r"], L=e["hbm_l"])
    compare("HBM peak current (A)", e["i_peak"], r["i_peak"], 0.02, "exact overdamped RLC")
    compare("HBM peak time (s)", e["t_peak"], r["t_peak"], 0.05, "exact overdamped RLC; 0.05 ns steps")


def test_diode_forward_drop_at_hbm_peak(hand):
    e = hand["esd"]
    r = sim("hand/diode_vf.sp", "vf", I1=e["i_peak"], A1=e["primary_area_um2"], I2=e["i_secondary"], A2=e["secondary_area_um2"])
    compare("primary Vf at the HBM peak (V)", e["vf_primary"], r["vf_primary"], 0.03, "same level-1 law, solved by bisection")
    compare("secondary Vf (V)", e["vf_secondary"], r["vf_secondary"], 0.03, "same level-1 law")


def test_clamp_current_density(hand):
    e = hand["esd"]
    r = sim("hand/clamp_id.sp", "clamp", L=e["clamp_l"], V=e["v_rail"])
    compare("clamp current per metre at the rail voltage (A/m)", e["clamp_current_per_m"], r["clamp_current_per_m"], 0.15,
            "alpha-power law (alpha 1.3) scaled from the spec's IDSAT")


def test_delta_vbe_and_vbe(hand):
    ref = hand["reference"]
    r = sim("hand/npn_dvbe.sp", "npn", I=ref["i_ptat"], N=int(ref["n"]))
    for t in (-40, 27, 125):
        vt = 8.617333e-5 * (t + 273.15)
        import math
        compare(f"dVBE at {t} C (V)", vt * math.log(ref["n"]), r[f"dvbe_T{t}"], 0.05, "ideal VT ln N; the VBIC emission coefficient and high-level terms add up to 4 % at 125 C")
    compare("VBE at the PTAT share, 27 C (V)", ref["vbe0"], r["vbe_T27"], 0.02, "Is from the kit model's Gummel point")


def test_rppd_resistance(hand):
    ref = hand["reference"]
    r = sim("hand/rppd_r.sp", "rppd", W=ref["rppd_w_um"], LEN=round(ref["r1_l_um"] / 0.005) * 0.005)
    compare("R1 in rppd (ohm)", ref["r1"], r["r"], 0.01, "sheet + head resistance, Weff = W + 12 nm")


def test_mirror_mismatch(hand):
    ref = hand["reference"]
    w = round(ref["mirror_w_um"] / 0.005) * 0.005
    lm = round(ref["mirror_l_um"] / 0.005) * 0.005
    r = sim("hand/mirror_mc.sp", "mirror", I=ref["i_unit"], W=w, LM=lm, NMC=60, SEED=42)
    compare("mirror 3-sigma current mismatch", ref["mirror_3sigma"], 3 * r["sigma"], 0.35,
            "Pelgrom law at the designed gm/Id; 60 samples give about ±9 % on sigma")


def test_junction_leakage_and_capacitance(hand):
    """The smoke bench's n+ diode: the breakdown-tail leakage (per finger instance) and the
    zero-bias capacitance, hand against ngspice."""
    from conftest import ROOT
    cell, _ = olguard_sim.gen("ndiode", OUT / "smoke", params=ROOT / "tests/cases/pad_ndiode_smoke.json")
    r = olguard_sim.run(olguard_sim.render("diode/leak_cap.sp", OUT / "hand" / "junction", CELL=cell, DUT=OUT / "smoke" / f"{cell}.spice", EXTRA=""))
    e = hand["esd"]
    compare("n+ diode leakage at 3.3 V, 125 C (A)", e["smoke_leak_125c"], r["leak_a"], 0.05, "breakdown tail only; area terms are 1e-4 of it")
    compare("n+ diode capacitance at 0 V (F)", e["smoke_cap_0v"], r["cap_f"], 0.03, "cj0 area + perimeter")
