"""ref8 benches (sim/ref8, py/ref8.py) on the block's SPICE view, each figure beside its spec
row, the brief's figure and its corner. Short form: each row at the worst set the last full search
recorded (spec/worst.csv), ref8.MC_N fixed-seed Monte Carlo runs. The DUT is ref8.DUT: the generated view of the signed-off block (REF8_DUT=schematic
for the designer's hand netlist, extracted for the RC extraction; any netlist path also works)."""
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
                                 "startup_time", "branch_mismatch_3sigma"])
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
