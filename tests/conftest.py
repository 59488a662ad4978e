"""Shared fixtures: the olguard binary, generated primitives, and one DRC run over all of them."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "py"))
import olguard_sim  # noqa: E402

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
OUT = ROOT / "build" / "test"


def kit_python(script, *args):
    """Runs a verify/ driver under the kit's Python (it has the klayout module)."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run([PYTHON_EXE, str(ROOT / "verify" / script), *map(str, args)], capture_output=True, text=True, env=env)


def primitive_names():
    return subprocess.run([str(olguard_sim.OLGUARD), "list"], capture_output=True, text=True, check=True).stdout.split()


@pytest.fixture(scope="session")
def olguard():
    if not olguard_sim.OLGUARD.exists():
        subprocess.run(["cargo", "build", "--release", "--quiet"], cwd=ROOT, check=True)
    return olguard_sim.OLGUARD


@pytest.fixture(scope="session")
def presets(olguard):
    """{(name, preset): (cell, area, gds path)} for every primitive at min and max."""
    out = {}
    d = OUT / "prims"
    for name in primitive_names():
        for p in ("min", "max"):
            cell, area = olguard_sim.gen(name, d, preset=p)
            out[(name, p)] = (cell, area, d / f"{cell}.gds")
    return out


@pytest.fixture(scope="session")
def drc_faults(olguard):
    """Planted DRC faults: {case: gds path}, written with --unchecked."""
    d = OUT / "faults"
    cell, _ = olguard_sim.gen("ndiode", d, params=ROOT / "tests/cases/fault_ndiode_gap.json", unchecked=True)
    mos, _ = olguard_sim.gen("nmos", d, params=ROOT / "tests/cases/fault_nmos_short_gate.json", unchecked=True)
    # The gap cut inside a sub-cell (placed turned, as a block places its primitives).
    wrapped = d / "wrapped_ndiode_gap.gds"
    r = kit_python("plant.py", "wrap", d / f"{cell}.gds", wrapped, "WRAPPED_NDIODE_GAP")
    assert r.returncode == 0, r.stdout + r.stderr
    return {"ndiode_gap_cut": d / f"{cell}.gds", "nmos_gate_below_gat_a3": d / f"{mos}.gds",
            "ndiode_gap_cut_in_a_subcell": wrapped}


@pytest.fixture(scope="session")
def sweep(olguard):
    """One random legal parameter set per primitive (seed 2026): GDS paths."""
    import sweep as sw

    return sw.generate(1, 2026, OUT / "sweep")


@pytest.fixture(scope="session")
def abutment_sheets(olguard):
    """Primitives abutted in pairs at the blocks' rule-derived gap (src/blocks/place.rs), and the
    same pairs 100 nm closer (the planted fault): two GDS paths, written by a Rust test."""
    d = OUT / "abutment"
    d.mkdir(parents=True, exist_ok=True)
    out = []
    for name, tight in (("abutment_sheet.gds", None), ("abutment_sheet_tight.gds", "100")):
        env = dict(os.environ, OLGUARD_ABUT_GDS=str(d / name))
        if tight:
            env["OLGUARD_ABUT_TIGHT"] = tight
        subprocess.run(["cargo", "test", "--release", "--quiet", "--test", "abutment", "abutment_sheet",
                        "--", "--ignored", "--exact"], cwd=ROOT, env=env, check=True, capture_output=True)
        out.append(d / name)
    return out


@pytest.fixture(scope="session")
def drc_report(presets, drc_faults, sweep, abutment_sheets):
    """One full-deck DRC run over every preset, every planted fault, the random sweep and the
    abutment sheets: {cell: {rule: count}}."""
    gds = [v[2] for v in presets.values()] + list(drc_faults.values()) + list(sweep) + abutment_sheets
    js = OUT / "drc.json"
    r = kit_python("drc.py", OUT / "drc_run", *gds, "--json", js)
    print(r.stdout)
    assert js.exists(), r.stdout + r.stderr
    return json.loads(js.read_text())


@pytest.fixture(scope="session")
def xschem_views(olguard):
    """Generated SPICE views of both blocks (default presets) for the xschem bench:
    the folder the symbols' spice_sym_def reads through $OLGUARD_VIEWS."""
    d = OUT / "xschem_views"
    for block in ("pad33", "ref8"):
        olguard_sim.gen(block, d, preset="default")
    return d
