#!/usr/bin/env python3
"""LVS driver around the kit's run_lvs.py.

    $PYTHON_EXE verify/lvs.py RUN_DIR CELL.gds [CELL.gds ...] [--json OUT.json]

Each CELL.gds is compared with CELL.cdl beside it (top subcircuit = top cell). run_lvs.py exits
0 even when the netlists differ, so the verdict is read from its summary ('Status | PASS') and
the extracted netlist is printed beside a failure; a 'PASS' without the comparator's
"Netlists match" (KLayout failed before comparing) counts as an error. Exits 1 unless every
cell matches.

Hierarchy: the blocks place their primitives as sub-cells by reference. The kit's deck (flat
mode, its default) flattens the layout itself and matches them as they are (pad33 and ref8 PASS
with sizes), so this driver passes the GDS unchanged. The sub-cells carry no labels, so no
primitive's port name becomes a net of the block.

Diode sizes: the kit's deck compares a diode's area A and perimeter P within 1 % a device
(class EnDiode in rule_decks/custom_devices.lvs: EqualDeviceParameters on A and P, relative
tolerance 0.01). A diode whose drawing drifted by less than 1 % would still pass here; the geometry test
`drawn_junction_under_the_marker_equals_the_cdl_area_and_perimeter` (src/prim/finger_diode.rs)
holds the drawn Activ under Recog.diode to the CDL's A and P exactly, to the grid, and
tests/test_primitives.py::test_diode_size_change_fails_lvs shows a 5 % change failing here.
"""
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_LVS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"


def lvs_one(gds, run_dir):
    stem = os.path.splitext(os.path.basename(gds))[0]
    cdl = os.path.splitext(gds)[0] + ".cdl"
    rd = os.path.join(run_dir, stem)
    cmd = [sys.executable, RUN_LVS, f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={rd}"]
    out = subprocess.run(cmd, capture_output=True, text=True)
    log = out.stdout + out.stderr
    status = re.search(r"\|\s*Status\s*\|\s*(PASS|FAIL)", log)
    verdict = status.group(1) if status else "ERROR"
    # run_lvs.py also prints 'Status | PASS' when KLayout itself failed (for example when the
    # schematic has no circuit of the top cell's name): a pass needs the comparator's own words.
    if verdict == "PASS" and ("Netlists match" not in log or "KLayout run failed" in log):
        verdict = "ERROR"
    detail = ""
    if verdict != "PASS":
        ext = os.path.join(rd, f"{stem}_extracted.cir")
        detail = open(ext).read() if os.path.exists(ext) else log[-2000:]
    return stem, verdict, detail


def main(argv):
    json_out = None
    if "--json" in argv:
        json_out = argv[argv.index("--json") + 1]
        argv = [a for a in argv if a not in ("--json", json_out)]
    run_dir, gds_files = argv[0], argv[1:]
    result = {}
    # One KLayout process a cell, as many at once as there are cores (each is single-threaded).
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        runs = list(pool.map(lambda g: lvs_one(g, run_dir), gds_files))
    for stem, verdict, detail in runs:
        result[stem] = verdict
        print(f"{stem}: {verdict}")
        if detail:
            print("  extracted:\n    " + detail.strip().replace("\n", "\n    "))
    if json_out:
        with open(json_out, "w") as f:
            json.dump(result, f, indent=1)
    return 0 if all(v == "PASS" for v in result.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
