"""LEF as a user of the kit would take it (and, at the end, as an integrator places it): every primitive at min and max and every block the CLI
lists (`olguard list --blocks`, at --preset default) is read with the kit's tech LEF by OpenROAD,
in one process. Any warning or error fails. Each macro's PINs, as OpenROAD reads them, are exactly
the ports of the cell's CDL subcircuit, each INOUT with USE POWER (VDD), GROUND (VSS) or ANALOG.
"""
import os
import re
import shutil
import subprocess

import pytest
from conftest import OUT

import olguard_sim

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TECH_LEF = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
SUPPLY = {"VDD": "POWER", "VSS": "GROUND"}

# Prints every master OpenROAD holds after the reads: name, size (DBU) and pins.
DUMP = r"""
foreach lib [[ord::get_db] getLibs] {
  foreach m [$lib getMasters] {
    set pins {}
    foreach t [$m getMTerms] { lappend pins "[$t getName]:[$t getIoType]:[$t getSigType]" }
    puts "OLG_MASTER [$m getName] [$m getWidth] [$m getHeight] [join $pins { }]"
  }
}
"""


def block_names():
    out = subprocess.run([str(olguard_sim.OLGUARD), "list", "--blocks"], capture_output=True, text=True, check=True)
    return out.stdout.split()


def subckt_ports(cdl):
    """Ports of the first .SUBCKT of a CDL file (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", cdl.read_text())
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            return [w for w in words[2:] if "=" not in w]
    raise AssertionError(f"{cdl}: no .SUBCKT")


@pytest.fixture(scope="session")
def cells(presets):
    """{cell: directory} for every primitive preset and every block at --preset default."""
    out = {cell: gds.parent for cell, _, gds in presets.values()}
    d = OUT / "lef_blocks"
    for name in block_names():
        cell, _ = olguard_sim.gen(name, d, preset="default")
        out[cell] = d
    return out


def test_openroad_reads_every_lef_cleanly_with_only_ports_as_pins(cells, tmp_path):
    openroad = shutil.which("openroad")
    assert openroad, "openroad is not on PATH"
    assert os.path.exists(TECH_LEF), TECH_LEF
    assert "pad33" in cells
    script = tmp_path / "read.tcl"
    lines = [f"read_lef {TECH_LEF}"] + [f"read_lef {d / (c + '.lef')}" for c, d in sorted(cells.items())]
    script.write_text("\n".join(lines) + "\n" + DUMP)
    r = subprocess.run([openroad, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
    log = r.stdout + r.stderr
    print(log)
    bad = [l for l in log.splitlines() if re.search(r"\b(WARNING|ERROR)\b|\[(WARN|ERR)", l, re.I)]
    assert r.returncode == 0 and not bad, "OpenROAD complained:\n" + "\n".join(bad or [log[-2000:]])

    masters = {}
    for l in log.splitlines():
        if l.startswith("OLG_MASTER "):
            name, w, h, *pins = l.split()[1:]
            masters[name] = (int(w), int(h), [p.split(":") for p in pins])
    missing = sorted(set(cells) - set(masters))
    assert not missing, f"not read: {missing}"
    wrong = []
    for cell, d in sorted(cells.items()):
        w, h, pins = masters[cell]
        ports = subckt_ports(d / f"{cell}.cdl")
        names = [p[0] for p in pins]
        if sorted(names) != sorted(ports) or w <= 0 or h <= 0:
            wrong.append(f"{cell}: PINs {names}, CDL ports {ports}, size {w}x{h}")
        for name, io, sig in pins:
            want = SUPPLY.get(name.upper(), "ANALOG")
            if (io, sig) != ("INOUT", want):
                wrong.append(f"{cell}.{name}: {io} {sig}, want INOUT {want}")
    assert not wrong, "\n".join(wrong)


# --- LEF and GDS at one origin -----------------------------------------------------------------

# GDS layer number of each routing metal (its text purpose is 25): sg13g2 layer map.
METAL_GDS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
EPS = 1e-6


def parse_lef(path):
    """The one MACRO of a LEF file: {'origin', 'size', 'pins': {name: [(layer, x0, y0, x1, y1)]}}."""
    m = {"pins": {}}
    section, layer = None, None
    for line in path.read_text().splitlines():
        w = line.replace(";", " ").split()
        if not w:
            continue
        if w[0] == "ORIGIN":
            m["origin"] = (float(w[1]), float(w[2]))
        elif w[0] == "SIZE":
            m["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            section = w[1]
            m["pins"][section] = []
        elif w[0] == "OBS":
            section = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and section:
            m["pins"][section].append((layer, *map(float, w[1:5])))
    return m


def inside(x, y, r):
    return r[1] - EPS <= x <= r[3] + EPS and r[2] - EPS <= y <= r[4] + EPS


def label_misses(labels, pins, dx=0.0, dy=0.0, flip_h=None):
    """Every port label must lie in a rectangle of its LEF pin on its own metal, and every pin
    must carry a label. Labels in placed coordinates; LEF rects moved by (dx, dy), mirrored
    about the x axis within height `flip_h` first if given (DEF orientation FS)."""
    by_num = {v: k for k, v in METAL_GDS.items()}
    wrong, seen = [], set()
    names = {p.upper(): p for p in pins}
    for text, layer, dt, x, y in labels:
        pin = names.get(text.upper())
        if pin is None or dt != 25 or layer not in by_num:
            continue
        rects = []
        for lay, x0, y0, x1, y1 in pins[pin]:
            if flip_h is not None:
                y0, y1 = flip_h - y1, flip_h - y0
            rects.append((lay, x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        if any(r[0] == by_num[layer] and inside(x, y, r) for r in rects):
            seen.add(pin)
        else:
            wrong.append(f"label {text} on {by_num[layer]} at ({x:.3f}, {y:.3f}) outside PIN {pin}")
    wrong += [f"PIN {p} has no label inside it" for p in pins if p not in seen]
    return wrong


def kit_labels(tmp_path, *args):
    from conftest import kit_python

    js = tmp_path / "labels.json"
    r = kit_python("labels.py", js, *args)
    assert js.exists(), r.stdout + r.stderr
    import json

    return json.loads(js.read_text())


def test_lef_pins_lie_on_the_gds_labels_and_size_is_the_gds_box(cells, tmp_path):
    """Every primitive preset and every block: each port label of the GDS (as KLayout reads it)
    is inside its LEF pin rectangle on the same metal, the GDS box starts at the LEF origin and
    the LEF SIZE is the GDS box."""
    gds = {c: d / f"{c}.gds" for c, d in cells.items()}
    data = kit_labels(tmp_path, *gds.values())
    wrong = []
    for cell, path in sorted(gds.items()):
        g = data[str(path)]
        lef = parse_lef(path.with_suffix(".lef"))
        x0, y0, x1, y1 = g["bbox"]
        ox, oy = lef["origin"]
        if abs(x0 + ox) > EPS or abs(y0 + oy) > EPS:
            wrong.append(f"{cell}: GDS box starts at ({x0}, {y0}), LEF ORIGIN {ox} {oy}")
        if abs(x1 - x0 - lef["size"][0]) > EPS or abs(y1 - y0 - lef["size"][1]) > EPS:
            wrong.append(f"{cell}: GDS box {x1 - x0:.3f} x {y1 - y0:.3f}, LEF SIZE {lef['size']}")
        wrong += [f"{cell}: {w}" for w in label_misses(g["labels"], lef["pins"])]
    assert not wrong, "\n".join(wrong)


def test_openroad_placed_blocks_merge_with_labels_on_the_lef_pins(cells, tmp_path):
    """An integrator's flow: OpenROAD places every block in a small floorplan (one as N, one
    flipped FS, both off the die origin) and writes a DEF; KLayout merges the DEF with the
    blocks' GDS (through LEF FOREIGN); every port label of each placed block lies in its LEF pin
    moved to where the DEF put it."""
    blocks = [b for b in block_names()]
    assert "pad33" in blocks
    d = cells[blocks[0]]
    places = {b: ((20.0 + 10 * i, 30.0 + 150 * i), "N" if i % 2 == 0 else "FS") for i, b in enumerate(blocks)}
    ports = {b: subckt_ports(d / f"{b}.cdl") for b in blocks}
    nets = sorted({p for b in blocks for p in ports[b]} | {f"{b}_{p}" for b in blocks for p in ports[b]})
    v = ["module top ();"] + [f"  wire {n};" for n in nets]
    for b in blocks:
        conn = ", ".join(f".{p}({b}_{p})" for p in ports[b])
        v.append(f"  {b} u_{b} ({conn});")
    v.append("endmodule")
    (tmp_path / "top.v").write_text("\n".join(v) + "\n")
    height = sum(parse_lef(d / f"{b}.lef")["size"][1] + 150 for b in blocks)
    width = max(parse_lef(d / f"{b}.lef")["size"][0] for b in blocks) + 100
    tcl = [f"read_lef {TECH_LEF}", f"read_lef {TECH_LEF.replace('sg13g2_tech', 'sg13g2_stdcell')}"]
    tcl += [f"read_lef {d / (b + '.lef')}" for b in blocks]
    tcl += [f"read_verilog {tmp_path / 'top.v'}", "link_design top",
            f'initialize_floorplan -die_area "0 0 {width:.2f} {height:.2f}" '
            f'-core_area "5 5 {width - 5:.2f} {height - 5:.2f}" -site CoreSite']
    for b, ((x, y), o) in places.items():
        tcl.append(f"place_inst -name u_{b} -location {{{x} {y}}} -orientation {'R0' if o == 'N' else 'MX'} -status FIRM")
    tcl.append(f"write_def {tmp_path / 'top.def'}")
    (tmp_path / "place.tcl").write_text("\n".join(tcl) + "\n")
    r = subprocess.run(["openroad", "-no_init", "-exit", str(tmp_path / "place.tcl")], capture_output=True, text=True, timeout=300)
    assert r.returncode == 0 and (tmp_path / "top.def").exists(), r.stdout + r.stderr
    # Where the DEF puts each component (DBU per µm from the DEF's UNITS line).
    text = (tmp_path / "top.def").read_text()
    dbu = float(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    comp = {m[1]: (float(m[2]) / dbu, float(m[3]) / dbu, m[4])
            for m in re.finditer(r"-\s+u_(\S+)\s+\S+\s+\+\s+\w+\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\w+)", text)}
    assert set(comp) == set(blocks), text
    wrong = []
    for b in blocks:
        x, y, o = comp[b]
        assert o == places[b][1], f"{b}: placed {o}"
        # Each block alone in a merge, so that its labels are told from the other's.
        one = kit_labels(tmp_path, "--def", tmp_path / "top.def",
                         "--lef", ",".join([TECH_LEF, str(d / f"{b}.lef")]), "--gds", str(d / f"{b}.gds"))
        assert b in one["children"], one["children"]
        lef = parse_lef(d / f"{b}.lef")
        mine = [t for t in one["labels"] if t[0].upper() in {p.upper() for p in lef["pins"]}]
        flip = lef["size"][1] if o == "FS" else None
        wrong += [f"{b} ({o} at {x}, {y}): {w}" for w in label_misses(mine, lef["pins"], x, y, flip)]
    assert not wrong, "\n".join(wrong)
