"""ref8 benches (sim/ref8, py/ref8.py) on the block's SPICE view, each figure beside its spec
row, the brief's figure and its corner. Short form: each row at the worst set the last full search
recorded (spec/worst.csv), ref8.MC_N fixed-seed Monte Carlo runs. The DUT is ref8.DUT: the generated view of the signed-off block (REF8_DUT=schematic
for the designer's hand netlist, extracted for the RC extraction; any netlist path also works)."""
import statistics

import pytest

import ref8
import worstcase


def _c(r):
    return f"{r['mos']}/{r['hbt']}/{r['res']} {r['temp']} C {r['vdd']} V"


@pytest.fixture(scope="module")
def sch_figs():
    """Every bench at the worst sets of the last full search (spec/worst.csv), Monte Carlo with
    ref8.MC_N runs."""
    return ref8.figures("schematic", worstcase.short_plan("ref8", "schematic"))


@pytest.mark.parametrize("key", ["branch_current", "quiescent_current", "npn_vce", "tempco", "line_sensitivity",
                                 "startup_time", "branch_mismatch_3sigma", "brownout_recovery",
                                 "neighbour_disturbance", "compliance_headroom"])
def test_row_at_its_recorded_worst_set(sch_figs, key):
    assert worstcase.holds_all(sch_figs, key)


def test_load():
    rows = ref8.load(short=True)
    for r in rows:
        print(f"load [{_c(r)}]: within 1 % from {r['vout_lo']:.2f} to {r['vout_hi']:.2f} V, Rout "
              f"{r['rout_mohm']:.0f} MOhm; step on IOUT1 {ref8.VOUT}->2.2 V moves the other seven by "
              f"{r['other_dev_pct']:.3f} %")
        assert r["vout_lo"] <= 0.01 and r["vout_hi"] >= 2.2
        assert r["other_dev_pct"] < 1.0


def test_branch_median_at_nominal():
    r = ref8.median_check()
    print(f"branch vs median of eight at nominal: worst {r['median_dev_pct']:.3f} % (limit {ref8.MEDIAN_TOL_PCT} %)")
    assert r["median_dev_pct"] < ref8.MEDIAN_TOL_PCT


def test_planted_fault_mis_sized_mirror_is_flagged():
    bad = ref8.faulty_dut("XMP5", 1.10)
    r = ref8.median_check(dut=bad)
    print(f"planted fault (IOUT4 mirror unit +10 % W): worst branch vs median {r['median_dev_pct']:.2f} % "
          f"(limit {ref8.MEDIAN_TOL_PCT} %); branch currents " + ", ".join(f"{i * 1e6:.3f}" for i in r["i"]) + " uA")
    # still inside 10 uA +-15 %, so only the median check can see it
    assert all(8.5e-6 < i < 11.5e-6 for i in r["i"])
    assert r["median_dev_pct"] > ref8.MEDIAN_TOL_PCT


def test_a_bench_refuses_an_operating_point_it_cannot_trust():
    """Every bench checks its own operating point before it reports (ref8.trusted): a NaN (the
    RESULT reader drops it: a missing key) or currents into the block that do not add up to its
    supply current raise instead of giving a figure."""
    good = {"kcl": 2e-9, "i1": 1e-5}
    assert ref8.trusted(good, ("i1",), "planted") is good
    for bad in ({"kcl": 2e-9}, {"kcl": 0.02, "i1": 1e-5}, {"i1": 1e-5}):
        with pytest.raises(RuntimeError, match="not trusted"):
            ref8.trusted(bad, ("i1",), "planted")


def test_matched_units_are_separate_instances_in_the_simulation_view():
    """One mismatch draw per matched unit: no device line of the generated SPICE view carries an
    m= other than 1 (Q1's four units and Q2's 32 are as many instances)."""
    text = ref8.generated_dut().read_text()
    mult = [l for l in text.splitlines() if l.startswith("X") and " m=" in l and " m=1" not in l]
    q = lambda net: [l for l in text.splitlines() if l.split()[:1] and l.split()[0].startswith("XQ") and f" {net} {net} " in l]
    q1, q2 = q("A"), q("Q2N")
    print(f"{len(q1)} Q1 units, {len(q2)} Q2 units; multiplied lines: {mult}")
    assert not mult
    assert (len(q1), len(q2)) == (4, 32)


def test_hand_core_mismatch_matches_monte_carlo(olguard):
    """src/hand/mismatch.rs (`olguard hand`, section core_mismatch) against a 64-run fixed-seed
    Monte Carlo of the generated view at typical: the core's σ (the mean of the eight branches
    against nominal: every branch moves with it) and the branch-to-branch σ (each branch against
    the run's mean: the mirror unit pair's σ times sqrt(7/16))."""
    import json
    import math
    import subprocess

    hand = json.loads(subprocess.run([olguard, "hand"], capture_output=True, text=True, check=True).stdout)["core_mismatch"]
    nom, runs = ref8.monte_carlo_runs(n=64, seed=ref8.MC_SEED, corner=ref8.TYP)
    n0 = sum(nom) / 8
    core = [sum(r) / 8 / n0 - 1 for r in runs]
    b2b = [i / (sum(r) / 8) - 1 for r in runs for i in r]
    s_core = statistics.stdev(core)
    s_b2b = statistics.stdev(b2b)
    h_b2b = hand["sigma_branch_unit"] * math.sqrt(7 / 16)
    print(f"core sigma: hand {hand['sigma_core'] * 100:.3f} % (npn {hand['sigma_npn'] * 100:.3f}, pair "
          f"{hand['sigma_mn_pair'] * 100:.3f}, feed {hand['sigma_feed'] * 100:.3f}, R {hand['sigma_resistors'] * 100:.3f}), "
          f"Monte Carlo {s_core * 100:.3f} % (64 runs seed {ref8.MC_SEED}, typical)")
    print(f"branch-to-branch sigma: hand {h_b2b * 100:.3f} %, Monte Carlo {s_b2b * 100:.3f} %")
    assert 0.7 < s_core / hand["sigma_core"] < 1.4
    assert 0.6 < s_b2b / h_b2b < 1.7


ZERO_STATE = [(ref8.TYP, 1e-6), (ref8.TYP, 1e-3), (("ss", "bcs", "wcs", 125, 3.0), 1e-6), (("fs", "wcs", "bcs", -40, 3.0), 1e-6)]


def test_zero_state_benches_start_and_fail_without_the_start_up_device():
    """Zero-state benches: the supply ramps from 0 V with every node at 0 (1 us and 1 ms ramps,
    typical and the extreme corners) and the start-up row's check must pass; with the start-up's
    injection device removed (planted fault) the same benches must fail it (the core stays in its
    zero state), and so must the brown-out bench (issue 15: the comparator's injection fires again
    after a dip, so the cell recovers in microseconds and the faulty copy does not)."""
    import olguard_spec
    import ref8_robust

    good = ref8.startup(cases=ZERO_STATE)
    bad = ref8.startup(cases=ZERO_STATE, dut=ref8.without_startup())
    for g, b in zip(good, bad):
        print(f"zero state [{_c(g)}, ramp {g['ramp_s']:g} s]: start-up {g['t_startup_us']:.2f} us; without MS1 "
              f"{b['t_startup_us']:.1f} us (final {b['ifin_min'] * 1e6:.4f} uA, lost {b['lost']:g})")
        assert olguard_spec.check("startup_time", g["t_startup_us"], f"zero state, {_c(g)}")
        assert b["lost"] and not olguard_spec.check("startup_time", b["t_startup_us"], "planted fault: no start-up")
    c = dict(ref8._d(ref8.TYP), dip=1.0, method="trap")
    (bo,) = ref8_robust.brownout([c], dut=ref8.without_startup())
    print(f"brown-out without MS1: recovery {bo['t_recover_us']:.1f} us, lost {bo['lost']:g}")
    assert not olguard_spec.check("brownout_recovery", bo["t_recover_us"], "planted fault: no start-up")
