"""docs/datasheet.md: the sections the flow writes (between `<!-- NAME:begin -->` and
`<!-- NAME:end -->`), and the peer-area table read from the kit's files.

    python py/datasheet.py            # peers section; `make signoff` writes the sign-off section

Peers (a comparison, not a pass mark): sg13g2_IOPadAnalog's size from the kit's LEF, and the
sg13g2_io cells that do pad33's parts' jobs (DCNDiode, DCPDiode, SecondaryProtection, and the
RC clamp of sg13g2_IOPadVdd) from the kit's GDS (verify/cellsize.py under the kit's Python),
beside the parts olguard draws for pad33, generated at the signed-off sizes.
"""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import olguard_sim
import pad33

DATASHEET = olguard_sim.ROOT / "docs" / "datasheet.md"
IO_GDS = olguard_sim.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def replace_section(name, text, path=DATASHEET):
    """Replaces the text between the section's markers; the markers must exist."""
    doc = Path(path).read_text()
    begin, end = f"<!-- {name}:begin -->", f"<!-- {name}:end -->"
    i, j = doc.index(begin) + len(begin), doc.index(end)
    Path(path).write_text(doc[:i] + "\n" + text.rstrip() + "\n" + doc[j:])


def kit_gds_sizes(cells):
    r = subprocess.run([PYTHON_EXE, str(olguard_sim.ROOT / "verify/cellsize.py"), str(IO_GDS), *cells],
                       capture_output=True, text=True, check=True)
    out = {}
    for line in r.stdout.splitlines():
        t = line.split()
        out[t[0]] = (float(t[1]), float(t[2])) if len(t) == 4 else None
    return out


def our_part(name, params, tag):
    d = olguard_sim.BUILD / "peers" / tag
    d.mkdir(parents=True, exist_ok=True)
    (d / "p.json").write_text(json.dumps(params))
    return olguard_sim.gen(name, d, params=d / "p.json")[1]


def peers():
    """Rows (what, ours, ours µm², kit cell, kit size, kit µm², source)."""
    _, pad_area = olguard_sim.gen("pad33", olguard_sim.BUILD / "peers" / "pad33", preset="default")
    w, h = pad33.kit_cell_size("sg13g2_IOPadAnalog")
    kit = kit_gds_sizes(["sg13g2_DCNDiode", "sg13g2_DCPDiode", "sg13g2_SecondaryProtection",
                         "sg13g2_RCClampInverter", "sg13g2_Clamp_N43N43D4R"])
    diode = {"fingers": 2, "w": 2.0, "l": 15.0, "tap_w": 2.0, "outer_ring": True, "i_pulse_ma": 1334}
    rows = [("whole input-pad protection", "pad33 (diodes, series R, secondary, local and RC rail clamps; no bond pad)",
             pad_area, "sg13g2_IOPadAnalog (diodes, off-state pad clamps, secondary; no rail clamp)", (w, h), "LEF")]
    rows.append(("primary n+ diode VSS -> PAD", "ndiode 2 x 2/15 um, rings", our_part("ndiode", diode, "nd"),
                 "sg13g2_DCNDiode", kit["sg13g2_DCNDiode"], "GDS"))
    rows.append(("primary p+ diode PAD -> VDD", "pdiode 2 x 2/15 um, rings", our_part("pdiode", diode, "pd"),
                 "sg13g2_DCPDiode", kit["sg13g2_DCPDiode"], "GDS"))
    sec = {"fingers": 1, "w": 1.0, "l": 4.0}
    sec_area = our_part("ndiode", sec, "snd") + our_part("pdiode", sec, "spd") + our_part(
        "rppd", {"segments": 1, "w": 2.0, "l": 32.0}, "srs")
    rows.append(("secondary: series R and two diodes", "rppd 2/32 um + ndiode + pdiode 1/4 um", sec_area,
                 "sg13g2_SecondaryProtection", kit["sg13g2_SecondaryProtection"], "GDS"))
    clamp = our_part("nclamp", {"nf": 106, "wf": 16.0, "l": 0.45, "rows": 2, "i_pulse_ma": 1334}, "cl")
    kc = [kit["sg13g2_RCClampInverter"], kit["sg13g2_Clamp_N43N43D4R"]]
    # (the kit's RC trigger and driver, sg13g2_RCClampInverter, are another 2,913 um2 beside it)
    rows.append(("RC rail clamp's NMOS", "nclamp 2 x 106 x 16/0.45 um (3392 um)", clamp,
                 "sg13g2_Clamp_N43N43D4R (IOPadVdd's rail clamp NMOS, 172 x 4.4/0.6 um = 757 um)", kc[1], "GDS"))
    return rows


def peers_markdown(rows):
    out = ["| job | olguard | area µm² | kit cell | kit size µm | kit area µm² | read from |", "|---|---|---|---|---|---|---|"]
    for job, ours, a, cell, size, src in rows:
        kw, kh = size
        out.append(f"| {job} | {ours} | {a:,.0f} | {cell} | {kw:g} x {kh:g} | {kw * kh:,.0f} | kit {src} |")
    return "\n".join(out) + "\n"


def main():
    md = peers_markdown(peers())
    print(md)
    replace_section("peers", md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
