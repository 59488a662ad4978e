"""The Makefile as a new user meets it: `make` alone prints the targets and runs nothing (it used
to run `plots` and rewrite docs/img); the xschem target selects the kit through xschem/xschemrc."""
import os
import subprocess

from conftest import ROOT

# Run as a user would, also when pytest itself runs under `make test` (no inherited make state).
ENV = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}


def make(*args, dry=True):
    cmd = ["make", "--no-print-directory", *(["-n"] if dry else []), *args]
    return subprocess.run(cmd, cwd=ROOT, env=ENV, capture_output=True, text=True, check=True).stdout


def test_bare_make_prints_help_and_runs_nothing():
    dry = make()
    assert all(line.startswith("echo ") for line in dry.splitlines()), dry
    out = make(dry=False)
    for target in ("make main", "make test", "make plots", "make xschem"):
        assert target in out, out


def test_xschem_target_uses_the_projects_xschemrc():
    assert "--rcfile " + str(ROOT / "xschem" / "xschemrc") in make("xschem")
