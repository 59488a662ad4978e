"""xschem symbols of pad33 and ref8 (issue 10 item 4): netlist xschem/tb_olguard.sch headless with
olguard's xschemrc (the kit's, with the kit selected even when $PDK names another), check that
both instances call the generated subcircuits with their ports in .subckt order, and simulate the
netlist in ngspice (typical corner, 27 C). Then open the bench in the GUI under Xvfb and check
that the symbols draw as a designer expects (diode and clamp glyphs in pad33, current-source
arrows and a compact body in ref8).

Figures: each ref8 branch 10 uA +- 15 % into 1.2 V; pad33 CORE follows PAD at DC (1 MOhm load):
|V(CORE) - V(PAD)| < 1 % of the 3.3 V range over a 0 .. 3.3 V sweep of PAD.
"""
import os
import re
import shutil
import subprocess

import olguard_sim
from conftest import OUT, ROOT

XSCHEMRC = ROOT / "xschem" / "xschemrc"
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
    # A machine default PDK that is another kit: the xschemrc must select ihp-sg13g2 itself.
    env = dict(os.environ, PDK="sky130A", PDK_ROOT=str(olguard_sim.PDK_ROOT), OLGUARD_VIEWS=str(xschem_views))
    r = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(XSCHEMRC), "-o", str(out), str(SCH)],
        cwd=SCH.parent, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60,
    )
    net = out / "tb_olguard.spice"
    assert r.returncode == 0 and net.exists(), r.stdout + r.stderr
    assert "MODELS_NGSPICE: " + str(olguard_sim.PDK_ROOT / "ihp-sg13g2") in r.stdout + r.stderr, r.stdout + r.stderr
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


def glyphs(sym):
    """(filled polygons, arcs, lines) of a symbol's drawing layer, and its body's height."""
    text = sym.read_text()
    filled = len(re.findall(r"^P 4 .*fill=true", text, re.M))
    arcs = len(re.findall(r"^A 4 ", text, re.M))
    body = [list(map(float, m.split()[3:])) for m in re.findall(r"^P 4 5 [^{]*", text, re.M)]
    ys = body[0][1::2]
    return filled, arcs, max(ys) - min(ys)


def test_symbols_draw_as_a_designer_expects():
    """pad33: four diodes and the clamp (filled triangles), a resistor; ref8: a current source
    (circle) with eight output arrows on a 20-unit pin pitch (the old body was 360 tall)."""
    f, a, h = glyphs(ROOT / "xschem" / "pad33.sym")
    assert f >= 5 and h <= 160, (f, h)
    f, a, h = glyphs(ROOT / "xschem" / "ref8.sym")
    assert f >= 9 and a >= 1 and h <= 200, (f, a, h)


def test_bench_opens_in_the_gui_with_both_symbols_drawn(xschem_views, tmp_path):
    """The GUI under Xvfb: xschem loads the bench with olguard's xschemrc, exports the symbols'
    region as PNG (docs/img/xschem_symbols.png is this picture), and both symbols are found and
    drawn: pixels of the symbol colour inside each instance's box."""
    xvfb = shutil.which("xvfb-run")
    assert xvfb, "xvfb-run not installed (Debian package xvfb): `make setup` installs it"
    png = tmp_path / "shot.png"
    script = tmp_path / "shot.tcl"
    # The two instances' region: pad33 at (0, 0), ref8 at (600, 0) in tb_olguard.sch.
    script.write_text(f"puts OLG_SYMS=[xschem symbols]\nxschem print png {png} 1500 500 -180 -140 770 140\nexit\n")
    env = dict(os.environ, OLGUARD_VIEWS=str(xschem_views))
    r = subprocess.run([xvfb, "-a", "-s", "-screen 0 1600x1000x24", "xschem", "--rcfile", str(XSCHEMRC),
                        "--script", str(script), str(SCH)], cwd=tmp_path, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    log = r.stdout + r.stderr
    assert r.returncode == 0 and png.exists(), log
    assert "not found" not in log.lower(), log
    import matplotlib.image

    img = matplotlib.image.imread(str(png))[:, :, :3]
    h, w, _ = img.shape
    # The symbol layer's colour (xschem's layer 4, green): strong green, little red and blue.
    green = (img[:, :, 1] > 0.6) & (img[:, :, 0] < 0.7) & (img[:, :, 2] < 0.3)
    # World x -180..770 over the width: pad33's body spans x -120..120, ref8's 500..680.
    col = lambda x: int((x + 180) / 950 * w)
    pad = green[:, col(-120):col(120)].sum()
    ref = green[:, col(500):col(680)].sum()
    print(f"symbol pixels: pad33 {pad}, ref8 {ref} of {h}x{w}")
    assert pad > 3000 and ref > 3000, (pad, ref)
