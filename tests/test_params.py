"""Issue 9: parameter files that used to crash, hang, fill the disk or change meaning silently.
Each gets a clear refusal naming the parameter, the value and the bound or type, exits non-zero
at once, and writes nothing: not even the output directory (or its parents)."""
import json
import subprocess
import time

import pytest

# (primitive, parameters, the parameter named, words the message must carry)
ISSUE_INPUTS = [
    ("nmos", {"nf": 2, "wf": 1.0, "l": 1e12}, "l", ["1000000000000", "maximum 2000 µm", "largest cell edge"]),
    ("ndiode", {"fingers": 2, "w": 1.0, "l": 1e7}, "l", ["10000000", "maximum 2000 µm"]),
    ("ndiode", {"fingers": 2, "w": 1.0, "l": 1e5}, "l", ["100000", "maximum 2000 µm"]),
    ("ndiode", {"fingers": 10000, "w": 1.0, "l": 5.0}, "fingers", ["10000", "maximum 256"]),
    ("nmos", {"nf": 2, "wf": 1.0, "l": 0.45, "rows": "2"}, "rows", ['"2"', "a count from 1 to 2"]),
    ("nmirror", {"ratios": [1, 1], "wf": 1.0, "l": 1.0, "cascode": "yes"}, "cascode", ['"yes"', "true or false"]),
    ("nmirror", {"ratios": [1, 8, 2.5], "wf": 2.0, "l": 1.0}, "ratios[2]", ["2.5", "not an integer"]),
    ("ndiode", {"fingers": 2, "w": 1.0, "lenght": 5.0}, "lenght", ["unknown parameter", "fingers, w, l"]),
]


def refuse(olguard, tmp_path, name, params_text):
    pf = tmp_path / "p.json"
    pf.write_text(params_text)
    parent = tmp_path / "new"
    out_dir = parent / "out"
    t0 = time.perf_counter()
    r = subprocess.run([olguard, "gen", name, "--params", pf, "--out", out_dir], capture_output=True, text=True, timeout=60)
    wall = time.perf_counter() - t0
    print(f"{name} {params_text}: exit {r.returncode} in {wall * 1000:.0f} ms: {r.stderr.strip()}")
    assert r.returncode != 0
    assert wall < 1.0
    assert not parent.exists(), "a refused set created its output directory"
    assert "panicked" not in r.stderr and "backtrace" not in r.stderr
    return r.stderr


@pytest.mark.parametrize("name,params,param,words", ISSUE_INPUTS)
def test_issue_inputs_are_refused_and_nothing_written(olguard, tmp_path, name, params, param, words):
    err = refuse(olguard, tmp_path, name, json.dumps(params))
    assert f"`{param}`" in err
    for w in words:
        assert w in err


@pytest.mark.parametrize("text,words", [
    ('{"fingers": 2, "w": 1.0, "l": 5.0, "l": 1e7}', ["`l` appears twice"]),
    ('{"fingers": 2, "w": 1.0', ["parameter file"]),
    ('[2, 1.0, 5.0]', ["JSON object"]),
    ('{"fingers": 2, "w": 1.0, "l": 1e400}', ["parameter file"]),
    ('{"fingers": 2, "w": -1.0, "l": 5.0}', ["`w`", "below the minimum"]),
    ('{"fingers": 2.0, "w": 1.0, "l": 5.0}', ["`fingers`", "not an integer"]),
    ('{"fingers": 256, "w": 4.0, "l": 2000}', ["shape budget"]),
    ('{"w": 1.0, "l": 5.0}', ["`fingers`", "missing"]),
])
def test_malformed_files_are_refused_and_nothing_written(olguard, tmp_path, text, words):
    err = refuse(olguard, tmp_path, "ndiode", text)
    for w in words:
        assert w in err


def test_unchecked_still_refuses_types_and_bounds(olguard, tmp_path):
    pf = tmp_path / "p.json"
    pf.write_text(json.dumps({"fingers": 2, "w": 1.0, "l": 1e5}))
    r = subprocess.run([olguard, "gen", "ndiode", "--params", pf, "--out", tmp_path / "out", "--unchecked"], capture_output=True, text=True)
    print(r.stderr.strip())
    assert r.returncode != 0 and "`l`" in r.stderr
    assert not (tmp_path / "out").exists()


def test_every_parameter_has_a_type_and_every_bounded_one_a_reason(olguard):
    names = subprocess.run([olguard, "list"], capture_output=True, text=True, check=True).stdout.split()
    for name in names:
        table = subprocess.run([olguard, "params", name], capture_output=True, text=True, check=True).stdout.splitlines()
        print(name, *table, sep="\n  ")
        assert table
        for row in table:
            bounded = " from " in row
            assert ("ceiling: " in row) == bounded, row


def test_blocks_are_listed_apart_and_their_tables_have_defaults_and_reasons(olguard):
    prims = subprocess.run([olguard, "list"], capture_output=True, text=True, check=True).stdout.split()
    blocks = subprocess.run([olguard, "list", "--blocks"], capture_output=True, text=True, check=True).stdout.split()
    assert "pad33" in blocks and "pad33" not in prims and "nclamp" in prims
    table = subprocess.run([olguard, "params", "pad33"], capture_output=True, text=True, check=True).stdout.splitlines()
    print(*table, sep="\n  ")
    keys = [row.split(":")[0] for row in table]
    assert {"hbm_v", "primary_fingers", "clamp_rows", "local", "local_nf", "trig_c_wf"} <= set(keys)
    for row in table:
        assert "; default " in row, row
        assert ("ceiling: " in row) == (" from " in row), row


@pytest.mark.parametrize("how", [["--preset", "default"], ["--params", "{}"]])
def test_pad33_default_is_generated_or_cleanly_refused(olguard, tmp_path, how):
    """The default cell is being re-sized: it may fail its floorplan check. Either way the CLI
    answers at once: four views, or one refusal naming a parameter with nothing written."""
    if how[0] == "--params":
        pf = tmp_path / "p.json"
        pf.write_text(how[1])
        how = ["--params", pf]
    out = tmp_path / "new" / "out"
    r = subprocess.run([olguard, "gen", "pad33", *how, "--out", out], capture_output=True, text=True, timeout=60)
    print(r.stdout.strip(), r.stderr.strip())
    assert "panicked" not in r.stderr
    if r.returncode == 0:
        for ext in ("gds", "cdl", "spice", "lef"):
            assert (out / f"pad33.{ext}").stat().st_size > 0
    else:
        assert r.stderr.startswith("olguard: parameter `"), r.stderr
        assert not (tmp_path / "new").exists()


def test_pad33_refuses_a_bad_flat_key_and_a_primitive_preset(olguard, tmp_path):
    err = refuse(olguard, tmp_path, "pad33", json.dumps({"clamp_nf": 1}))
    assert "`pad33.clamp_nf`" in err and "minimum 2" in err
    err = refuse(olguard, tmp_path, "pad33", json.dumps({"clamp": {"nf": 80}}))
    assert "`pad33.clamp`" in err and "unknown parameter" in err
    r = subprocess.run([olguard, "gen", "pad33", "--preset", "max", "--out", tmp_path / "o"], capture_output=True, text=True)
    assert r.returncode == 2 and "--preset default" in r.stderr
