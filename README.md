# olguard

olguard is a Rust crate (library + binary `olguard`) that writes GDS, LEF and two netlist views
(CDL for LVS, SPICE for ngspice) for IHP SG13G2 from typed layout primitives. Every primitive is
one struct whose layout, schematic and area come from the same fields; every rule number comes
from `src/tech`, which a test holds against the kit's own rule files. The kit's KLayout decks do
DRC (full deck: main + maximal) and LVS; ngspice with the kit's models runs the benches.

It proves itself on two blocks that sit side by side on a mixed-signal chip (docs/datasheet.md):

| block | what | pins (subckt order) | area |
|---|---|---|---|
| `pad33` | 3.3 V analog input-pad protection: dual finger diodes in guard rings, rppd series resistor, secondary diodes, local clamps, RC-triggered HV NMOS rail clamp (docs/pad33.md) | `PAD CORE VDD VSS` (PAD: the bond-pad node, the pad itself not included; CORE: to the protected gate) | 18,925 µm² |
| `ref8` | ΔVBE/R + VBE/R current reference (npn13G2 4:32 in a 2 x 18 common centroid, interleaved rppd) with a cascoded PMOS mirror to eight branches that source 10 µA each, 0 V to VDD - 0.7 V, and a current-comparator start-up (sim/ref8/DEVICES.md) | `VDD VSS IOUT1 .. IOUT8` | 15,904 µm² |

Sign-off is a worst-case search (py/worstcase.py, py/signoff.py). `make main` runs every bench of
every block over its whole condition space (MOS tt/ss/ff/sf/fs, the HBT, RES corners, -40/27/125 °C,
3.0/3.3/3.6 V, every HBM and TLP mode, ...) on the generated SPICE view and its modelling variants, then
the klayout-pex extraction at the schematic's worst corners, Monte Carlo mismatch at the worst
corners; it writes spec/worst.csv: per row, view and side the worst figure, its corner, margin
and the *worst set* (the corners within 5 % of the row's band of the worst). The test suite's
short form reruns each row exactly at its recorded worst set (a test fails when the corners or
the worst figure differ from spec/worst.csv: rerun `make main` after a design change). A figure
outside its limit passes only while spec/open.csv lists it with its measured figure, corner,
reason and plan; `bash .ci/run` prints that list at its end, and `make release` refuses while it
holds a row. `make pex CELL=pad33|ref8` writes the wrapped extraction the sign-off simulates to
build/pex/CELL_pex.spice, with the block's own subckt and ports.

## Set-up, main job, tests

On a fresh machine of the project's kind (`chip`: Rust, Python 3 with pyenv 3.12, KLayout,
ngspice 45, OpenVAF, OpenROAD, xschem and the kit under `$PDK_ROOT`), two commands do all the
set-up, one runs the main job and one passes the tests (`main` and `test` also run the set-up
themselves when it is missing):

```
make setup      # cargo build --release; Python venv `venv/` with requirements.txt; xvfb (apt) if missing
make pex-venv   # klayout-pex in its own Python 3.12 venv `kpex/` (requirements-pex.txt)
make main       # every primitive (min, max) and both blocks: DRC, LVS, rings; every bench of both
                # blocks at every corner, schematic and extracted; area table; sign-off table
make test       # cargo fmt/clippy/test, then pytest: short forms of every bench, sign-off, planted faults
```

Other targets: `make signoff` (the sign-off table alone, short form; `FULL=1` the full search),
`make pex CELL=..`, `make open` (prints spec/open.csv), `make release`,
`make mc N=200 SEED=8` (ref8 branch mismatch, long Monte Carlo), `make pad33-sweep` (pad33 area
against gate stress, schematic and extracted), `make va` (Verilog-A views through OpenVAF),
`make va-fit` (refit the Verilog-A views from the blocks at tt/ff/ss; docs/views-va.md),
`make xschem` (the xschem bench in the GUI through `xschem/xschemrc`, which selects the kit;
docs/views-xschem.md), `make plots` (the datasheet's figures), `make sweep`, `make fuzz` (below).
`make` alone prints the targets and runs nothing.

`make fuzz CASES=n SEED=s` is the long property run of the CLI's entry (`olguard::cli::generate`):
n random and malformed parameter files (default 100 000), no panic, bounded time, and every
accepted cell consistent with its fields; `cargo test` runs 2 000 of them.

`make sweep SEED=n` is the long run: ten random legal parameter sets per primitive through the
full DRC deck and LVS (the test suite runs one set per primitive).

`.ci/run` calls `make test`. The Makefile sets `PDK=ihp-sg13g2` (the machine default differs),
`PDK_ROOT=/opt/pdk` and `PYTHON_EXE=/opt/eda/bin/python3` (the kit's Python with `klayout`, which
runs the DRC/LVS drivers) unless they are set.

Wall time of `bash .ci/run` from a fresh clone: 26 min 45 s on 8 shared cores (268 tests, pytest
25 min 24 s, with a 2-core `make main` running beside it); pinned to 2 cores, 34 min 59 s (an
earlier tree: pytest 31 min 20 s, 255 tests: every primitive preset through the full DRC deck and LVS, both blocks' sign-off,
the short form of every bench on the schematic and extracted views, pad33's TLP and planted
faults, the sign-off table, the views; measured on a shared, loaded machine). `make main`
(every corner) took 14 min 29 s on 6 cores before the issue-13 benches. Pinned to 2 cores, cold
(every ngspice run and both extractions redone), measured part by part: the full search of ref8
(`signoff.py --full --blocks ref8`, 4,946 figures) 38 min 33 s (26 min schematic, 13 min extraction
and extracted view), of pad33 (`--blocks pad33`, 3,054 figures) 18 min 5 s, and the rest of
`make main` (DRC, LVS, rings, area table, datasheet figures) 5 min 40 s: about 62 min, just over the
hour issue 13 asks for. ref8's search took about 67 min on 4 cores before its benches were made
cheaper at the same corners: the line search reads its DC sweep alone, slow start-up ramps run at
a 1 us step (rerun at 100 ns where anything is left to read after the ramp), brown-out at 100 ns
and the neighbour step at 5 ns (each checked against the finer step at the extreme corners: same
figures to 0.03 us / 0.013 us / 0.06 points of %), the Monte Carlo corners in parallel, the
extracted start-up at the first six corners of its plan. ref8's ngspice time by bench (2 cores,
sum of runs): start-up 2,180 s (814 schematic, 6 extracted), brown-out 437 s, start-up Monte Carlo
396 s, neighbour 328 s, Monte Carlo 297 s, compliance 269 s, temperature 249 s, op 159 s, line
Monte Carlo 95 s, line 38 s.
One DRC run covers every preset
and planted fault together (a tile of all cells); LVS and the benches run one process a core;
a bench whose deck and netlists are unchanged is read back instead of rerun.

Packages: gds21 and lef21 3.0.0-pre.2 (crates.io), serde/serde_json, clap (the CLI's parser); numpy, spicelib, pytest,
scipy (fits of the Verilog-A views) and matplotlib (datasheet plots) from PyPI; klayout-pex and
klayout in the extraction venv. All are served; none stands in for another.

## CLI

```
olguard list                                        # one primitive name a line
olguard list --blocks                               # one block name a line (pad33, ref8)
olguard hand                                        # hand-analysis figures (JSON)
olguard hand --latchup-geom GEOM.json               # latch-up rows of a drawn cell's tap geometry (verify/latchup_geom.py)
olguard gen NAME --preset min|max --out DIR         # DIR/CELL.gds .cdl .spice .lef; prints "CELL AREA_um2"
olguard gen BLOCK --preset default --out DIR        # a block's signed-off cell
olguard gen pad33 --preset hbm1k|hbm4k --out DIR    # pad33 for 1 kV / 4 kV HBM (docs/pad33.md: area against rating)
olguard gen NAME --params FILE.json --out DIR       # any legal parameter set (lengths in µm)
olguard params NAME                                 # its parameter table: kind, bounds, default, reason
olguard --help | olguard gen --help | olguard --version
```
Exit status: 0 done (also for `--help` and `--version`, printed on stdout); 1 parameters refused
or the views could not be written; 2 a usage error (unknown subcommand, argument or generator
name, a missing, repeated or surplus argument, a preset of the wrong kind), which names the
argument. A block's keys are refused by the block's name (`parameter `pad33.primary_w` ...`),
with the internal part and its parameter as a second line of detail.
Every parameter has a kind (length in µm on the 5 nm grid, count, number, flag, net name, list
of counts), a floor and a ceiling with its reason (`olguard params NAME`; src/params/). Unknown
or repeated keys, wrong types (`"rows": "2"`), fractions where counts are meant, values off the
grid or out of bounds, and parameters that break a design rule are refused with the parameter,
the value and the bound or rule, exit 1. Every length stops at 2 mm (the largest cell edge the
flow is meant for), and before drawing the fields' shape count is held under 500 000 (about
0.3 s and 150 MB), so no accepted set can exhaust time or memory. Every view is built in memory
first: a refused set writes nothing and creates no directory.

Output directory: DIR/CELL.gds, .cdl, .spice and .lef are links into `DIR/.olguard/CELL/`, itself
one link to a complete version directory of the four views (src/outdir.rs). A run writes a new
version and swaps the cell's link with one rename, so a reader never sees views of two runs mixed
(concurrent `gen` runs into one DIR included), and a failed run (DIR a file, not writable, disk
full) removes everything it made. To read one run's four views over a long time, resolve
`DIR/.olguard/CELL` once (`realpath`) and read there.

Every cell is moved so that its lower-left corner is at (0, 0) before any view is rendered, so
GDS and LEF share one origin (LEF `ORIGIN 0 0`, `FOREIGN CELL 0 0`, SIZE the GDS box); LEF
obstructions are merged per metal, closing gaps narrower than a wire with its spacing
(M1.a + 2 M1.b, Mn.a + 2 Mn.b), which no router can use: pad33's OBS has 240 rectangles (1,032
before), ref8's 790 (1,310). tests/test_lef_openroad.py holds every GDS label inside its LEF pin
and places both blocks with OpenROAD into a DEF that KLayout merges with the GDS. `--unchecked` skips the design-rule
check only (it exists to plant faults for the DRC tests); types and bounds always hold.

`olguard hand` prints the hand analysis (src/hand: HBM, ESD diode and clamp sizing, reference
sizing, junction leakage and capacitance, taps) as JSON, with a `basis` object in each section
that says beside every figure whether it is the release-1 starting point (and what the signed-off
cell uses where it differs), the signed-off cell itself, or a model constant; tests/test_hand.py holds each figure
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
| rppdarr | `RppdArray` (interleaved rppd resistors of one unit segment, mirrored order, dummies, one bulk ring) | units, w, l, gap, dummies, bulk |
| npn | `NpnArray` (npn13G2 1:N row, Q1 at the centroid) | n, dummies, sub |
| nmos, pmos | `MosArray` (HV finger array, 1 or 2 rows, tracks sized from the DC current) | nf, wf, l, dummies, track_w, rows, i_dc_ua, gate_risers (every gate on its own Metal1 riser, l >= 0.58 µm) |
| nmirror, pmirror | `Mirror` (reference + outputs, centroid-symmetric, optional cascode, 1 or 2 rows) | ratios, wf, l, cascode, rows |
| npair, ppair | `CcPair` (ABBA, or AB/BA on two rows) | reps, wf, l, rows |
| nclamp | `ClampMos` (HV NMOS ESD rail clamp sized for the HBM pulse) | nf (even), wf, l, rows, i_pulse_ma, strap_mesh (rails to Metal5 under TopMetal1 straps; pad33 key `clamp_mesh`) |

Blocks (src/blocks, `olguard list --blocks`) go through the same entry: `--preset default` is
the signed-off cell, `--params` takes flat keys over its parts' sizes, each optional with the
default cell's value (`olguard params pad33`: hbm_v, primary_fingers .. primary_tap_w, spacing,
series_*, secondary_*, trig_r_*, trig_c_*, drv_p_*, drv_n_*, clamp_nf/wf/l/rows/mesh, local,
local_nf/wf/l, local_p, local_p_*, local_inv, local_inv_p_*/local_inv_n_*, ngate_c, ngate_c_*).

`ref8` (src/blocks/ref8/) is the current reference with eight sourced branches,
`.subckt ref8 VDD VSS IOUT1 .. IOUT8`, drawn from the device table sim/ref8/DEVICES.md (npn 4:32 in
2 x 18 with a dummy ring, one interleaved rppd array with a dummy at each end, the cascoded
pmirror in four rows, MN1/MN2 in two rows each, the start-up comparator): 15 904 µm²
(228.0 x 69.75 µm) at `--preset default`, IOUT pins on the top edge (Metal4), VDD and VSS on Metal5 rails. Its keys
(`olguard params ref8`): npn_n/q1/rows/dummies, r1/r2a/r2b/rb_units, r_w, r_l, r_dummies, branches,
mirror_wf/l/rows (rows: 4 only), core_nf/wf/l/rows, ms1/ms2/ms3_wf/l, ms3_nf, gap. The benches run on its generated
SPICE view (py/ref8.py; `REF8_DUT=schematic` for the designer's hand netlist, `extracted` for the RC
extraction); tests/test_ref8*.py hold its sign-off.

## Layout of the repository

```
src/tech      layers and rules (constants named after the kit's rules: Cnt_a is Cnt.a), conductor
              figures (itf) and the HBM pulse sizing of metal and cuts (pulse)
src/geom      rectangles, a Layout of shapes/pins/labels and placed sub-cells (turned or mirrored), area
src/netlist   subcircuits with sized devices; CDL and SPICE writers
src/io        GDS (gds21), LEF (lef21)
src/params/   parameter tables: kinds, bounds and reasons, read before anything is drawn (json.rs: the reader)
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
verify/       DRC, LVS and ring (closed, traced to its pin) drivers around the kit's decks;
              extraction (pex.py with pex_npn.py: the npn put back, pex_netlist.py: devices and
              nets against the schematic, rnet.py: exact mesh reduction); latchup_geom.py
py/, tests/   the Python driver and the pytest checks (tests/cases: our inputs)
```
Generated GDS, waveforms and run databases go to `build/` and are never committed.
