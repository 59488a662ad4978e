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

Threads: run_drc.py runs KLayout with as many threads as the machine has cores
(--density_thr, its default, also sets the main deck's threads). KLayout 0.30's deep mode
crashes now and then in a worker thread on the kit's maximal table (signal 11 in
db::local_processor_result_computation_task; KLayout issue #1907, "iHP DRC causes segfaults
randomly"). A run that KLayout itself killed, with no report written, is run once more on one
thread (--density_thr=1): the same deck, every rule, only slower; the retry is printed. A run
that crashes twice fails.

Prints, per cell, 'CLEAN' or each violated rule with its count; exits 1 on any violation.
"""
import glob
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_DRC = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
TILE_SPACE_UM = 60.0  # > LU.a/LU.b (20 µm) and every spacing rule
TILE = "OLGUARD_DRC_TILE"


def build_tile(gds_files, out_gds):
    """One layout holding every cell, side by side; returns ({cell: box in µm}, {name of every
    cell in the tile: the top cell it belongs to})."""
    import klayout.db as kdb  # here, so that the crash test below imports this file without KLayout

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


def run_deck(tile_gds, run_dir, *extra):
    """The kit's full deck (density and fill aside) over the tile, from a clean report set."""
    for old in glob.glob(os.path.join(run_dir, "*.lyrdb")):
        os.remove(old)
    cmd = [sys.executable, RUN_DRC, f"--path={tile_gds}", f"--run_dir={run_dir}", f"--topcell={TILE}",
           "--no_density", *extra]
    return subprocess.run(cmd, capture_output=True, text=True)


def klayout_crashed(log):
    """True when a KLayout process of the run died on a signal (its handler prints 'Signal
    number', and run_drc.py reports the exit status: 11 SIGSEGV, 6 SIGABRT, 7 SIGBUS)."""
    text = log.stdout + log.stderr
    return "Signal number" in text or re.search(r"returned non-zero exit status (11|6|7|-11|-6|-7|139|134)\b", text) is not None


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
    lyrdb = os.path.join(run_dir, f"tile_{TILE}_full.lyrdb")
    log = run_deck(tile_gds, run_dir)
    if not os.path.exists(lyrdb) and klayout_crashed(log):
        print("KLayout crashed in a worker thread (see the driver's docstring); the deck runs again on one thread")
        log = run_deck(tile_gds, run_dir, "--density_thr=1")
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
