"""pad33 bench 4: the pnpn latch-up path's holding voltage from the tap geometry read back from
the drawn cell (verify/latchup_geom.py measures it on the GDS, src/hand/measured.rs computes the
lumped circuit's elements, sim/pad33/latchup.sp simulates it), and the planted fault "taps moved
away" in the layout. py/pad33.py re-exports these for the sign-off and the tests.
"""
import os
import subprocess
from pathlib import Path

import olguard_sim

OUT = olguard_sim.BUILD / "pad33"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def cell_gds():
    """The signed-off cell's GDS (generated into pad33's cell folder, the one the benches use)."""
    d = OUT / "cell"
    olguard_sim.gen("pad33", d, preset="default")
    return d / "pad33.gds"


def latchup_geom(gds):
    """The latch-up rows of a drawn cell: verify/latchup_geom.py (KLayout) measures the primary
    diodes' taps, outer rings and the path's distances on the GDS, `olguard hand --latchup-geom`
    computes the lumped circuit's elements from them (nominal and pessimistic assumptions over the
    spacing sweep and the drawn spacing)."""
    gds = Path(gds)
    out = gds.with_name(gds.stem + "_latchup_geom.json")
    subprocess.run([PYTHON_EXE, str(olguard_sim.ROOT / "verify" / "latchup_geom.py"), str(gds), str(out)],
                   capture_output=True, text=True, check=True)
    return olguard_sim.hand("--latchup-geom", out)


def _latchup_run(row, temp, tag):
    params = {
        "RW": row["rw"], "RSUB": row["rsub"], "RLINK": row["rlink"], "ROUTER": row["router"],
        "BF_PNP": row["beta_pnp"], "BF_NPN": row["beta_npn"], "ESC": row["escape"],
        "IKF_P": row["pnp_ikf_per_um2"], "AREA_P": row["area_p_um2"], "AREA_N": row["area_n_um2"],
        "TEMP": temp,
    }
    deck = olguard_sim.render("pad33/latchup.sp", OUT / "latchup" / tag, **params)
    r = olguard_sim.run(deck)
    return {"spacing_um": row["spacing_um"], "temp": temp, "v_hold": r["v_hold"],
            "latched_3v3": r["latched_3v3"], "latch_free_13v": r["latch_free_13v"],
            "beta_npn": row["beta_npn"], "rw": row["rw"], "rsub": row["rsub"], "rlink": row["rlink"],
            "router": row["router"], "npn_base_um": row["npn_base_um"]}


def latchup_space(gds=None):
    """Every spacing of the sweep (the drawn cell's edges' rule minimum to 10 µm, and its drawn
    spacing), nominal and pessimistic assumptions, 27 and 125 °C."""
    lu = latchup_geom(gds or cell_gds())
    return [{"spacing": r["spacing_um"], "assume": kind, "temp": t}
            for kind in ("nominal", "pessimistic") for r in lu[kind] for t in (27, 125)]


def latchup(corners, gds=None, tag="cell"):
    """Holding voltage at each corner dict (spacing in µm, assume nominal|pessimistic, temp), from
    the geometry measured on `gds` (default: the signed-off cell)."""
    lu = latchup_geom(gds or cell_gds())
    rows = []
    for c in corners:
        row = next(r for r in lu[c["assume"]] if abs(r["spacing_um"] - float(c["spacing"])) < 1e-6)
        res = _latchup_run(row, c["temp"], f"{tag}_{c['assume']}_{row['spacing_um']}_{c['temp']}")
        rows.append({**c, **res})
    return rows


def taps_away_gds(out_dir=None):
    """The planted fault "taps moved away", in the layout: the signed-off cell with its primary
    diodes' teeth, tie rings and outer rings removed (verify/latchup_geom.py --taps-away)."""
    d = Path(out_dir or OUT / "faults" / "taps_away")
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "pad33.gds"
    subprocess.run([PYTHON_EXE, str(olguard_sim.ROOT / "verify" / "latchup_geom.py"), "--taps-away", str(cell_gds()), str(gds)],
                   capture_output=True, text=True, check=True)
    return gds


def latchup_fault():
    """The planted fault at nominal assumptions, 27 and 125 °C, over its spacing sweep: its
    lowest holding voltage (a figure under 3.3 V: caught), with the geometry the reader measured."""
    gds = taps_away_gds()
    corners = [c for c in latchup_space(gds) if c["assume"] == "nominal"]
    rows = latchup(corners, gds=gds, tag="fault_taps_away")
    worst = min(rows, key=lambda r: r["v_hold"])
    worst["rows"] = rows
    worst["geometry"] = latchup_geom(gds)
    return worst
