"""The Makefile as a new user meets it: `make` alone prints the targets and runs nothing (it used
to run `plots` and rewrite docs/img); the xschem target selects the kit through xschem/xschemrc."""
import subprocess

from conftest import ROOT


def make(*args):
    return subprocess.run(["make", "-n", *args], cwd=ROOT, capture_output=True, text=True, check=True).stdout


def test_bare_make_prints_help_and_runs_nothing():
    dry = make()
    assert all(line.startswith("echo ") for line in dry.splitlines()), dry
    out = subprocess.run(["make"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    for target in ("make main", "make test", "make plots", "make xschem"):
        assert target in out, out


def test_xschem_target_uses_the_projects_xschemrc():
    assert "--rcfile " + str(ROOT / "xschem" / "xschemrc") in make("xschem")
