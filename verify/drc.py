#!/usr/bin/env python3
"""DRC driver around the kit's run_drc.py, full deck (main + maximal; never --disable_extra_rules).

    $PYTHON_EXE verify/drc.py RUN_DIR CELL.gds [CELL.gds ...] [--json OUT.json]

Several cells are checked in one deck run: each GDS's top cell is placed in a tile cell, far
enough apart (TILE_SPACE) that no rule, latch-up distances included, sees two cells at once;
every violation is given back to the cell it was checked for. The deep-mode deck reports a
violation in the cell that holds it, which in a hierarchical cell (a block whose primitives are
sub-cells placed by reference) may be a sub-cell: it is counted against the top cell above it. One run instead of one per cell
saves the deck's start-up time (three KLayout processes, ~10 s) per cell.

Density and fill rules (density.drc: M1.j/k, Mn.j/k, AFil.g*, GFil.g, TMn.c/d, ...) are
skipped with --no_density: the kit computes them over the whole layout extent and they only
mean something on a finished, filled tile (the kit ships the filler macros for that step).

Prints, per cell, 'CLEAN' or each violated rule with its count; exits 1 on any violation.
"""
import json
import os
import subprocess
import sys
import xml.etree.ElementTree as ET

import klayout.db as kdb

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_DRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
TILE_SPACE_UM = 60.0  # > LU.a/LU.b (20 µm) and every spacing rule
TILE = "OLGUARD_DRC_TILE"


def build_tile(gds_files, out_gds):
    """One layout holding every cell, side by side; returns ({cell: box in µm}, {name of every
    cell in the tile: the top cell it belongs to})."""
    tile = kdb.Layout()
    tile.dbu = 0.001
    top = tile.create_cell(TILE)
    boxes, owner, x = {}, {}, 0.0
    seen = set()
    for path in gds_files:
        src = kdb.Layout()
        src.read(path)
        src_top = src.top_cell()
        if src_top.name in seen:
            continue
        seen.add(src_top.name)
        cell = tile.create_cell(src_top.name)
        cell.copy_tree(src_top)
        bb = cell.dbbox()
        dx = x - bb.left
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(dx, -bb.bottom)))
        boxes[src_top.name] = (x, 0.0, x + bb.width(), bb.height())
        owner[cell.name] = src_top.name
        for ci in cell.called_cells():
            owner[tile.cell(ci).name] = src_top.name
        x += bb.width() + TILE_SPACE_UM
    tile.write(out_gds)
    return boxes, owner


def read_lyrdb(path):
    """[(rule, cell)] for every violation item; the deep-mode deck reports each item in the
    cell that holds it (an interaction between two cells would be reported in the tile)."""
    root = ET.parse(path).getroot()
    return [(item.findtext("category").strip("'"), item.findtext("cell")) for item in root.iter("item")]


def main(argv):
    args = [a for a in argv if not a.startswith("--json")]
    json_out = None
    if "--json" in argv:
        json_out = argv[argv.index("--json") + 1]
        args.remove(json_out)
    run_dir, gds_files = args[0], args[1:]
    os.makedirs(run_dir, exist_ok=True)
    tile_gds = os.path.join(run_dir, "tile.gds")
    boxes, owner = build_tile(gds_files, tile_gds)
    cmd = [sys.executable, RUN_DRC, f"--path={tile_gds}", f"--run_dir={run_dir}", f"--topcell={TILE}", "--no_density"]
    log = subprocess.run(cmd, capture_output=True, text=True)
    lyrdb = os.path.join(run_dir, f"tile_{TILE}_full.lyrdb")
    if not os.path.exists(lyrdb):
        sys.stderr.write(log.stdout[-3000:] + log.stderr[-3000:])
        print(f"DRC did not produce {lyrdb}")
        return 2
    result = {name: {} for name in boxes}
    result[TILE] = {}
    for rule, cell in read_lyrdb(lyrdb):
        cell = owner.get(cell, TILE)
        result[cell][rule] = result[cell].get(rule, 0) + 1
    if not result[TILE]:
        del result[TILE]
    for cell, rules in result.items():
        if rules:
            print(f"{cell}: " + ", ".join(f"{r} x{n}" for r, n in sorted(rules.items())))
        else:
            print(f"{cell}: CLEAN")
    if json_out:
        with open(json_out, "w") as f:
            json.dump(result, f, indent=1)
    dirty = any(result.values())
    if log.returncode != 0 and not dirty:
        print("run_drc.py failed without a violation in the report")
        return 2
    return 1 if dirty else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
