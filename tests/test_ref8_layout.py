"""ref8 block layout (src/blocks/ref8.rs): generation and area against the spec row, ports, full
DRC, LVS with sizes, rings, the generated SPICE view against the designer's schematic, and
planted faults, each caught:
  (a) one mirror branch device whose W differs between layout and schematic -> LVS fails;
  (b) a net opened in the layout (every Via3 removed) -> LVS fails;
  (c) a spacing cut (`gap` 0.1 µm, below NW.f, with --unchecked) -> DRC fails.
DRC runs of the signed-off cell and of fault (c) go side by side (both cells are named ref8, so
they cannot share one tile)."""
import json
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

import olguard_sim
import olguard_spec
from conftest import OUT, ROOT, kit_python

PORTS = ["VDD", "VSS"] + [f"IOUT{k}" for k in range(1, 9)]
D = OUT / "ref8"


def _subckt_ports(text):
    m = re.search(r"^\.SUBCKT\s+ref8\s+(.*)$", text, re.M | re.I)
    assert m, text[:300]
    return m.group(1).split()


@pytest.fixture(scope="module")
def ref8(olguard):
    """(area µm², gds) of `olguard gen ref8 --preset default`."""
    out = D / "default"
    r = subprocess.run([str(olguard), "gen", "ref8", "--preset", "default", "--out", str(out)],
                                   capture_output=True, text=True, check=True)
    name, area = r.stdout.split()
    assert name == "ref8"
    return float(area), out / "ref8.gds"


@pytest.fixture(scope="module")
def gap_fault(olguard):
    params = D / "fault_gap.json"
    params.parent.mkdir(parents=True, exist_ok=True)
    params.write_text(json.dumps({"gap": 0.1}))
    cell, _ = olguard_sim.gen("ref8", D / "fault_gap", params=params, unchecked=True)
    return D / "fault_gap" / f"{cell}.gds"


@pytest.fixture(scope="module")
def drc(ref8, gap_fault):
    """{case: (returncode, {rule: count})} for the signed-off cell and fault (c)."""
    def one(case, gds):
        js = D / f"drc_{case}.json"
        r = kit_python("drc.py", D / f"drc_{case}", gds, "--json", js)
        print(r.stdout)
        assert js.exists(), r.stdout + r.stderr
        return case, (r.returncode, json.loads(js.read_text()).get("ref8", {}))
    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(lambda a: one(*a), [("default", ref8[1]), ("gap", gap_fault)]))


def test_gen_prints_name_and_area_under_the_spec_row(ref8):
    area, gds = ref8
    assert gds.exists()
    assert olguard_spec.check("reference_area", area * 1e-6, "olguard gen ref8 --preset default")
    # 15 904 µm² (issue 15; was 18 181 µm²): under the row by 20 %.
    assert area < 16_000


def test_ports_exact_and_same_order_in_cdl_and_spice(ref8):
    d = ref8[1].parent
    assert _subckt_ports((d / "ref8.cdl").read_text()) == PORTS
    assert _subckt_ports((d / "ref8.spice").read_text()) == PORTS
    lef = (d / "ref8.lef").read_text()
    for p in PORTS:
        assert f"PIN {p}" in lef


def test_full_deck_drc_is_clean(drc):
    rc, rules = drc["default"]
    assert rc == 0 and rules == {}, rules


def test_lvs_matches_with_sizes(ref8):
    r = kit_python("lvs.py", D / "lvs", ref8[1])
    print(r.stdout[-2000:])
    assert r.returncode == 0 and "ref8: PASS" in r.stdout


def test_every_ring_is_closed_and_traced_to_its_pin(ref8):
    r = kit_python("rings.py", ref8[1])
    print(r.stdout)
    assert r.returncode == 0, r.stdout + r.stderr


def test_planted_a_mis_sized_mirror_branch_fails_lvs(ref8):
    """The schematic says IOUT4's mirror device is 10 % wider than the layout draws it."""
    d = D / "fault_wide"
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(ref8[1], d / "ref8.gds")
    cdl = (ref8[1].parent / "ref8.cdl").read_text()
    bad, n = re.subn(r"^(MP5 .* W=)12u", r"\g<1>13.2u", cdl, flags=re.M)
    assert n == 1
    (d / "ref8.cdl").write_text(bad)
    r = kit_python("lvs.py", D / "lvs_fault_wide", d / "ref8.gds")
    assert r.returncode != 0 and "ref8: FAIL" in r.stdout


def test_planted_b_an_opened_net_fails_lvs(ref8):
    d = D / "fault_open"
    d.mkdir(parents=True, exist_ok=True)
    r = kit_python("plant.py", "open", ref8[1], d / "ref8.gds", "49/0")  # every Via3
    assert r.returncode == 0, r.stderr
    shutil.copy(ref8[1].parent / "ref8.cdl", d / "ref8.cdl")
    r = kit_python("lvs.py", D / "lvs_fault_open", d / "ref8.gds")
    assert r.returncode != 0 and "ref8: FAIL" in r.stdout


def test_planted_c_a_spacing_cut_fails_drc(drc):
    rc, rules = drc["gap"]
    print(rules)
    assert rc == 1 and rules, rules


def test_generated_view_runs_like_the_schematic():
    """Typical corner on both views: every branch within 0.5 % of the schematic's."""
    import ref8 as bench

    gen = bench.generated_dut(D / "spice")
    a = bench.op_point(bench.TYP, dut=bench.SCHEMATIC, tag="cmp_schematic")
    b = bench.op_point(bench.TYP, dut=gen, tag="cmp_generated")
    print("schematic i (uA): " + ", ".join(f"{i * 1e6:.4f}" for i in a["i"]) + f"; iq {a['iq'] * 1e6:.3f} uA")
    print("generated i (uA): " + ", ".join(f"{i * 1e6:.4f}" for i in b["i"]) + f"; iq {b['iq'] * 1e6:.3f} uA")
    for x, y in zip(a["i"], b["i"]):
        assert abs(y / x - 1) < 0.005
    assert abs(b["iq"] / a["iq"] - 1) < 0.01
