"""xschem symbols of pad33 and ref8 (issue 10 item 4): netlist xschem/tb_olguard.sch headless with
the kit's xschemrc, check that both instances call the generated subcircuits with their ports in
.subckt order, and simulate the netlist in ngspice (typical corner, 27 C).

Figures: each ref8 branch 10 uA +- 15 % into 1.2 V; pad33 CORE follows PAD at DC (1 MOhm load):
|V(CORE) - V(PAD)| < 1 % of the 3.3 V range over a 0 .. 3.3 V sweep of PAD.
"""
import os
import re
import shutil
import subprocess

import olguard_sim
from conftest import OUT, ROOT

XSCHEMRC = olguard_sim.PDK_ROOT / "ihp-sg13g2/libs.tech/xschem/xschemrc"
SCH = ROOT / "xschem" / "tb_olguard.sch"
# schematic net on each block port (the labels in tb_olguard.sch)
NETS = {"PAD": "pad", "CORE": "core", "VDD": "vdd", "VSS": "GND", **{f"IOUT{i}": f"o{i}" for i in range(1, 9)}}


def subckt_ports(spice, cell):
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", spice.read_text(), re.M | re.I)
    assert m, f"no .subckt {cell} in {spice}"
    return m.group(1).split()


def symbol_pins(sym):
    """Pin names of a .sym in sim_pinnumber order (the order @pinlist netlists them)."""
    pins = re.findall(r"^B 5 .*\{name=(\S+) .*sim_pinnumber=(\d+)", sym.read_text(), re.M)
    return [n for n, _ in sorted(pins, key=lambda p: int(p[1]))]


def test_xschem_bench(xschem_views):
    out = OUT / "xschem_run"
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(olguard_sim.PDK_ROOT), OLGUARD_VIEWS=str(xschem_views))
    r = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(XSCHEMRC), "-o", str(out), str(SCH)],
        cwd=SCH.parent, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
    )
    net = out / "tb_olguard.spice"
    assert r.returncode == 0 and net.exists(), r.stdout + r.stderr
    text = net.read_text()

    for inst, cell in (("xpad", "pad33"), ("xref", "ref8")):
        ports = subckt_ports(xschem_views / f"{cell}.spice", cell)
        assert symbol_pins(ROOT / "xschem" / f"{cell}.sym") == ports
        line = re.search(rf"^{inst}\s.*$", text, re.M).group(0)
        print(line)
        assert line.split() == [inst] + [NETS[p] for p in ports] + [cell], (line, ports)
        # the symbol pulls in the generated view itself (spice_sym_def)
        assert f".include {(xschem_views / f'{cell}.spice').absolute()}" in text

    olguard_sim.install_spiceinit(out)
    res = olguard_sim.run(net, timeout=120)
    for k, v in sorted(res.items()):
        print(f"{k} = {v:.5g}")
    for i in range(1, 9):
        assert abs(res[f"iout{i}_ua"] - 10.0) <= 1.5, (i, res[f"iout{i}_ua"])
    assert abs(res["vcore_op"] - res["vpad_op"]) < 0.033
    assert res["core_pad_maxdiff_mv"] < 33.0
