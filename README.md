# olguard

olguard is a Rust crate (library + binary `olguard`) that writes GDS, LEF and two netlist views
(CDL for LVS, SPICE for ngspice) for IHP SG13G2 from typed layout primitives. Every primitive is
one struct whose layout, schematic and area come from the same fields; every rule number comes
from `src/tech`, which a test holds against the kit's own rule files. The kit's KLayout decks do
DRC (full deck: main + maximal) and LVS; ngspice with the kit's models runs the benches.

It proves itself on two blocks that sit side by side on a mixed-signal chip (docs/datasheet.md):

| block | what | pins (subckt order) | area |
|---|---|---|---|
| `pad33` | 3.3 V analog input-pad protection: dual finger diodes in guard rings, rppd series resistor, secondary diodes, local clamps, RC-triggered HV NMOS rail clamp (docs/pad33.md) | `PAD CORE VDD VSS` (PAD: the bond-pad node, the pad itself not included; CORE: to the protected gate) | 14,067 µm² |
| `ref8` | ΔVBE/R + VBE/R current reference (npn13G2 1:8 in a 3x3 common centroid, interleaved rppd) with a cascoded PMOS mirror to eight branches that source 10 µA each, 0 V to VDD - 0.7 V (sim/ref8/DEVICES.md) | `VDD VSS IOUT1 .. IOUT8` | 18,181 µm² |

Both are signed off in one table (`make signoff`, docs/datasheet.md): every row of
spec/spec.csv measured on the generated SPICE view and on the klayout-pex extraction, at typical
and extreme corners, full-deck DRC clean, LVS matched with sizes, every guard ring closed and
traced to its rail.

## Set-up, main job, tests

On a fresh machine of the project's kind (`chip`: Rust, Python 3 with pyenv 3.12, KLayout,
ngspice 45, OpenVAF, OpenROAD, xschem and the kit under `$PDK_ROOT`), two commands do all the
set-up, one runs the main job and one passes the tests (`main` and `test` also run the set-up
themselves when it is missing):

```
make setup      # cargo build --release; Python venv `venv/` with requirements.txt
make pex-venv   # klayout-pex in its own Python 3.12 venv `kpex/` (requirements-pex.txt)
make main       # every primitive (min, max) and both blocks: DRC, LVS, rings; every bench of both
                # blocks at every corner, schematic and extracted; area table; sign-off table
make test       # cargo fmt/clippy/test, then pytest: short forms of every bench, sign-off, planted faults
```

Other targets: `make signoff` (the sign-off table alone, short form; `FULL=1` every corner),
`make mc N=200 SEED=8` (ref8 branch mismatch, long Monte Carlo), `make pad33-sweep` (pad33 area
against gate stress, schematic and extracted), `make va` (Verilog-A views through OpenVAF),
`make plots` (the datasheet's figures), `make sweep`, `make fuzz` (below).

`make fuzz CASES=n SEED=s` is the long property run of the CLI's entry (`olguard::cli::generate`):
n random and malformed parameter files (default 100 000), no panic, bounded time, and every
accepted cell consistent with its fields; `cargo test` runs 2 000 of them.

`make sweep SEED=n` is the long run: ten random legal parameter sets per primitive through the
full DRC deck and LVS (the test suite runs one set per primitive).

`.ci/run` calls `make test`. The Makefile sets `PDK=ihp-sg13g2` (the machine default differs),
`PDK_ROOT=/opt/pdk` and `PYTHON_EXE=/opt/eda/bin/python3` (the kit's Python with `klayout`, which
runs the DRC/LVS drivers) unless they are set.

Wall time of `bash .ci/run` from a fresh clone pinned to 2 cores: 21 min 39 s (pytest 18 min 43 s,
223 tests: every primitive preset through the full DRC deck and LVS, both blocks' sign-off,
the short form of every bench on the schematic and extracted views, the sign-off table, the
views). `make main` (every corner) takes 14 min 29 s on 6 cores. One DRC run covers every preset
and planted fault together (a tile of all cells); LVS and the benches run one process a core;
a bench whose deck and netlists are unchanged is read back instead of rerun.

Packages: gds21 and lef21 3.0.0-pre.2 (crates.io), serde/serde_json; numpy, spicelib, pytest,
scipy (fits of the Verilog-A views) and matplotlib (datasheet plots) from PyPI; klayout-pex and
klayout in the extraction venv. All are served; none stands in for another.

## CLI

```
olguard list                                        # one primitive name a line
olguard list --blocks                               # one block name a line (pad33, ref8)
olguard hand                                        # hand-analysis figures (JSON)
olguard gen NAME --preset min|max --out DIR         # DIR/CELL.gds .cdl .spice .lef; prints "CELL AREA_um2"
olguard gen BLOCK --preset default --out DIR        # a block's signed-off cell
olguard gen NAME --params FILE.json --out DIR       # any legal parameter set (lengths in µm)
olguard params NAME                                 # its parameter table: kind, bounds, default, reason
```
Every parameter has a kind (length in µm on the 5 nm grid, count, number, flag, net name, list
of counts), a floor and a ceiling with its reason (`olguard params NAME`; src/params.rs). Unknown
or repeated keys, wrong types (`"rows": "2"`), fractions where counts are meant, values off the
grid or out of bounds, and parameters that break a design rule are refused with the parameter,
the value and the bound or rule, exit 1. Every length stops at 2 mm (the largest cell edge the
flow is meant for), and before drawing the fields' shape count is held under 500 000 (about
0.3 s and 150 MB), so no accepted set can exhaust time or memory. Every view is built in memory
first: a refused set writes nothing and creates no directory. `--unchecked` skips the design-rule
check only (it exists to plant faults for the DRC tests); types and bounds always hold.

`olguard hand` prints the hand analysis (src/hand: HBM, ESD diode and clamp sizing, reference
sizing, junction leakage and capacitance, taps) as JSON; tests/test_hand.py holds each figure
against an ngspice run of the same circuit, and spec/spec.csv carries the figures beside the
limits. docs/release-1.md has the areas, the hand figures and the confirmed table.

Primitives (release 1):

| name | struct | parameters (lengths in µm) |
|---|---|---|
| ndiode | `FingerDiode` (n+ in p-substrate, `dantenna`) | fingers, w, l, tap_w, gap, outer_ring, i_pulse_ma, esd |
| pdiode | `FingerDiode` (p+ in NWell, `dpantenna`) | same |
| pring | `GuardRing` (p+ substrate tie) | inner_w, inner_h, ring_w, net |
| nring | `GuardRing` (n+ NWell tie) | same |
| rppd | `RppdString` (series rppd segments, dummies, taps) | segments, w, l, gap, dummies, taps, bulk |
| npn | `NpnArray` (npn13G2 1:N row, Q1 at the centroid) | n, dummies, sub |
| nmos, pmos | `MosArray` (HV finger array, 1 or 2 rows, tracks sized from the DC current) | nf, wf, l, dummies, track_w, rows, i_dc_ua |
| nmirror, pmirror | `Mirror` (reference + outputs, centroid-symmetric, optional cascode, 1 or 2 rows) | ratios, wf, l, cascode, rows |
| npair, ppair | `CcPair` (ABBA, or AB/BA on two rows) | reps, wf, l, rows |
| nclamp | `ClampMos` (HV NMOS ESD rail clamp sized for the HBM pulse) | nf (even), wf, l, rows, i_pulse_ma |

Blocks (src/blocks, `olguard list --blocks`) go through the same entry: `--preset default` is
the signed-off cell, `--params` takes flat keys over its parts' sizes, each optional with the
default cell's value (`olguard params pad33`: hbm_v, primary_fingers .. primary_tap_w, spacing,
series_*, secondary_*, trig_r_*, trig_c_*, drv_p_*, drv_n_*, clamp_nf/wf/l/rows, local,
local_nf/wf/l).

`ref8` (src/blocks/ref8/) is the current reference with eight sourced branches,
`.subckt ref8 VDD VSS IOUT1 .. IOUT8`, drawn from the device table sim/ref8/DEVICES.md (npn 3x3,
one interleaved rppd array with a dummy at each end, the cascoded pmirror in four rows,
MN1/MN2, start-up): 18 181 µm² (301.3 x 60.35 µm) at `--preset default`, IOUT pins on the top edge (Metal4), VDD and VSS on Metal5 rails. Its keys
(`olguard params ref8`): npn_n/rows/dummies, r1/r2a/r2b/rb_units, r_w, r_l, r_dummies, branches,
mirror_wf/l/rows (rows: 4 only), core_nf/wf/l/rows, ms1/ms2/ms3_wf/l, gap. The benches run on its generated
SPICE view (py/ref8.py; `REF8_DUT=schematic` for the designer's hand netlist, `extracted` for the RC
extraction); tests/test_ref8*.py hold its sign-off.

## Layout of the repository

```
src/tech      layers and rules (constants named after the kit's rules: Cnt_a is Cnt.a), conductor
              figures (itf) and the HBM pulse sizing of metal and cuts (pulse)
src/geom      rectangles, a Layout of shapes/pins/labels and placed sub-cells (turned or mirrored), area
src/netlist   subcircuits with sized devices; CDL and SPICE writers
src/io        GDS (gds21), LEF (lef21)
src/params.rs parameter tables: kinds, bounds and reasons, read before anything is drawn
src/cli.rs    what `olguard gen` does, in memory (the property test calls the same)
src/prim      one file per primitive; REGISTRY lists them for the CLI
src/hand      hand analysis (imports tech and prim only; tests/floors.rs holds every floor)
src/blocks    blocks built from primitives and routing (pad33, ref8), one folder each (cell, floorplan,
              params); shared: place.rs (primitives placed by reference, anchors, rule-derived
              abutment, rows/columns), route.rs (one net-tagged router: trunks, lanes, taps, via
              stacks sized for a pulse), sizes.rs; their own REGISTRY. A block's GDS holds one
              structure per distinct primitive, placed by reference, and the routing on top.
spec/         the specification table (brief figure, limit, reason for a revision)
sim/          ngspice benches, one folder per block
verify/       DRC, LVS and ring (closed, traced to its pin) drivers around the kit's decks
py/, tests/   the Python driver and the pytest checks (tests/cases: our inputs)
```
Generated GDS, waveforms and run databases go to `build/` and are never committed.
