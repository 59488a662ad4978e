# pad33: 3.3 V analog input-pad protection

`olguard gen pad33 --preset default --out DIR` writes the signed-off cell (GDS, CDL, SPICE, LEF):
`.subckt pad33 PAD CORE VDD VSS`, 174.4 x 108.5 µm, **18,925 µm²** (outer boundary; 14,067 µm²
before issue 14's second-generation circuit, see "Second generation" below).

- PAD: the bond-pad node. The bond pad itself is **not** part of the cell; it lands on the PAD pin,
  a Metal5 plate over the primary diodes.
- CORE: the protected node, to the internal gate (an HV CMOS input).
- VDD, VSS: the 3.3 V rails, Metal5 bars along the top and bottom edges.

## Circuit (src/blocks/pad33/, `PadCell::default_cell`)

| part | drawn as | size |
|---|---|---|
| primary p+ diode PAD -> VDD | `FingerDiode` in its n+ NWell tie ring, outer p+ ring | 2 fingers of 2 x 15 µm, 2 µm ties |
| primary n+ diode VSS -> PAD | `FingerDiode` in its p+ tie ring, outer n+ ring | 2 fingers of 2 x 15 µm, 2 µm ties |
| diode-to-diode spacing | `spacing` (latch-up sweep variable) | 1 µm |
| series resistor PAD -> CORE | `RppdString` | 1 segment 2 x 32 µm (4.2 kΩ) |
| secondary diodes at CORE | two `FingerDiode` | 1 finger 1 x 4 µm each |
| local clamp CORE -> VSS | HV NMOS, gate LGATE (its own inverter) | 6 x 5/0.45 µm |
| its inverter TRIG -> LGATE (`local_inv`) | HV PMOS 4 x 5/0.40, HV NMOS 1 x 5/0.45 µm | |
| local clamp CORE -> VDD | HV PMOS, gate TRIG (low while the trigger fires) | 24 x 5/0.40 µm |
| RC trigger | rppd 21 x 0.5/38 µm VDD -> TRIG; HV NMOS gate capacitor TRIG -> VSS 6 x 12/10 µm, every gate on its own Metal1 riser | τ ≈ 1.4 µs |
| driver TRIG -> NGATE | HV PMOS 15 x 10/0.40, HV NMOS 2 x 5/0.45 µm | |
| coupling capacitor VDD -> NGATE (`ngate_c`) | HV PMOS, gate NGATE, S/D/NWell VDD, 2 rows x 4 of 15/7 µm, every gate on its own riser | 840 µm² of gate (~3.6 pF inverted) |
| rail clamp VDD -> VSS | `ClampMos`, 2 rows x 106 fingers of 16/0.45 µm | 3392 µm |

Every metal, via and contact on the ESD path is sized in code for the 2 kV HBM peak at V/R (1.33 A; the top of the JS-001 window, 1.48 A, which the benches now apply, is the second generation's sizing: it needs three primary fingers of 10 µm instead of two of 15 µm, 14,553 µm² in this floorplan) from
the kit's ITF current figures taken adiabatically for the 150 ns pulse (`tech::pulse`,
`tech::itf`); the clamp's gates are fed by Metal1 buses over every poly strap, not from a strap end.
The clamp's rail mesh (`clamp_mesh`: Metal4/Metal5 along every rail, TopMetal1 straps, PAD over
it on TopMetal2; IR drop along the rails at 1.48 A 0.167 V instead of 1.047 V, `olguard hand`
clamp_feed) is not the default: on the second generation's extraction the leakage bench's DC
operating point (abstol 1e-15, reltol 1e-6) did not converge within 400 s with it, whatever the
stepping aids, while without it it does in 30 s (vntol 1e-12 V, sim/pad33/leak_cap.sp); its
measured gain was 0.02-0.16 V of gate stress (below). The clamp's gate feed (NGATE) is sized for resistance: the driver
and the coupling capacitor stand in the first column beside the clamp's gate stub, on one trunk
and a 2 µm Metal5 strap, every via level of the feed with 6 cuts (9 Ω a cut, ITF; `gate_feed` in
src/blocks/pad33/floorplan.rs) and the clamp's stub joined to its spine by a Via1 column: 33 Ω
from the driver's drains to the clamp's gates on the extraction (DC, every gate grounded),
against 137 Ω with single cuts and the driver three columns away.

## Modelling: what the figures rest on

- **Diodes.** LVS sees the drawn junctions as `dantenna`/`dpantenna`, whose cards are
  reverse-only (kΩ of forward rs). The SPICE view, and the extraction (verify/pex.py), give them
  the kit's forward-characterised ESD cards `diodevss_mod`/`diodevdd_mod` scaled to the drawn
  junction (area = w l m, pj = 2 (w + l) m). Every figure that depends on the card is also taken
  with a pessimistic variant: HBM with the cards at **half** the drawn junction (twice the series
  resistance), leakage and capacitance with the LVS cards themselves.
- **HBM tester** (sim/pad33/hbm.sp): 100 pF, 1.5 kΩ (ANSI/ESDA/JEDEC JS-001 network), 7.5 µH
  series, 1 pF across R + L, 10 pF at the pin; calibrated into a short and charged for 1.48 A
  peak, the top of the JS-001 window (figures in the flow section below). The floating rail has
  no decoupling (1 GΩ to the tester ground).
- **Victim**: an HV CMOS inverter at CORE, sg13_hv_pmos 4/0.5 µm and sg13_hv_nmos 2/0.6 µm. The
  figure is the worst |VGS| of either device; each body is on its source, so |VGB| = |VGS|.
  Limit: 3.3 V (process spec §2.4/2.5, VGS max of the HV devices).
- **Corners**: MOS tt/ss/ff/sf/fs, every rppd corner (typ/wcs/bcs), -40/27/125 °C, and per bench
  its mode, supply, edge or width; the kit's diode corners move only the Schottky, so dio_tt.
  `make main` runs every combination (py/worstcase.py); the test suite reruns the recorded worst sets.
- **Extraction**: klayout-pex 2.5D, R and CC separately, merged (verify/pex.py --combine R+CC):
  the ESD path's wiring resistance in full, coupling capacitance lumped per net pair at the net's
  port node. RC does not finish on a cell with a clamp of this size (> 26 min in the notes); R and
  CC take about 1 min each. kpex's 53,597-resistor mesh is reduced exactly to about 6,400
  resistors (verify/rnet.py, star-mesh elimination of the nodes that touch only resistors;
  tests/test_rnet.py checks the voltages against a direct solve), without which an HBM transient
  of the extraction did not finish in 10 min. Wells and substrate carry no resistance in kpex.
- **Gate resistance in the SPICE view** (issue 14): the kit's HV MOS card
  (sg13g2_moshv_parm.lib: rgo 35 Ω, rshg 20) adds its gate electrode resistance once per
  instance, not divided by `ng`: one instance of the clamp's 212 fingers had about 50 Ω in front
  of its 7 pF of gate (AC, 1 GHz: 49.8 Ω; as 106 instances of 2 fingers 1.02 Ω; one finger an
  instance 0.61 Ω). The SPICE view now writes every MOS of pad33 and the rail clamp's
  (`Device::Mos` `pairs`) as parallel pairs of fingers, `ng=2 m=ng/2` (one `ng=1` line more
  when `ng` is odd), as drawn: each finger pair has its own contacts on its gate strap. The CDL
  keeps one device of total width (LVS merges the fingers). On the old cell this took the
  schematic TLP figure from 3.886 to 4.542 V (PS ss/bcs 125 °C); the extraction (one device a
  finger) was already honest.
- **Poly gate straps.** kpex extracts GatPoly at 7 Ω/sq; a `MosArray` gate strap fed from one end
  puts 0.7-2 kΩ before its far gates when the row is 30-90 µm long. For the trigger capacitor
  (TRIG rose to 2 V within the 1 ns edge, the driver's drive cut by a third) and the coupling
  capacitor (12 x 10/7 µm in one 88 µm strap: 3.39 V TLP extracted, against 3.29 V folded with
  risers), every gate gets its own contact and Metal1 riser to the gate track
  (`MosArray::gate_risers`, gates of at least `MIN_L_GATE_RISER` = 0.58 µm).

## Figures of the last full search (written by the flow)

Every row over its whole condition space on the SPICE view (and its modelling variants), then
on the extraction at the schematic's worst sets (py/worstcase.py, spec/worst.csv); the section
below is written by `make main` (py/pad33.py write_docs), the sign-off table is in
docs/datasheet.md.

- **HBM** (sim/pad33/hbm.sp): the tester is calibrated with the bench's own network into a
  short and charged to the voltage that gives the top of the JS-001 2 kV window (1.48 A); the
  calibration and the short-circuit peak are printed beside every HBM figure.
- **TLP** (sim/pad33/tlp.sp): a 100 ns square pulse of 1.48 A with 1 ns and 10 ns edges, four
  modes, every corner.
- **Peak pad voltage** across the primary diode that should not conduct, held against the kit
  ESD card's breakdown (11.28 V, `tech::pulse::KIT_DIODE_BV`), and the **peak current density**
  of the primary diodes (per µm of junction perimeter, against the kit's rated 2 kV diode,
  `KIT_DIODE_A_PER_UM`) and of the rail clamp (per µm of width, against the kit's rail clamp,
  `KIT_CLAMP_A_PER_UM`), from both stress benches.
- **Capacitance** of the cell alone (pad at 0 V and 1.65 V, no victim); the victim's Miller
  share is printed as a note by tests/test_pad33.py.
- **Latch-up** from the geometry read back from the GDS (sim/pad33/LATCHUP.md).

<!-- flow:begin -->
Written by `make main` (py/pad33.py write_docs) from the full search; cell area 18,925 um2.

HBM tester calibration (the bench's own network into a short, tt 27 C): 2000 V gives 1.221 A; the sign-off charges it to **2424 V**, 1.480 A into a short (the top of the JS-001 2 kV window, 1.48 A). TLP: 1.48 A for 100 ns, 1 ns and 10 ns edges.

| row | limit | view | worst | where | margin |
|---|---|---|---|---|---|
| pad_leakage | < 50 nA | schematic | 19.7 nA | pad 0 / 3.3 V, ff/bcs 125 C VDD 3.6 V, lvs cards | +30.3 (+61 %) |
| pad_leakage | < 50 nA | extracted | 19.69 nA | pad 0 / 3.3 V, ff/bcs 125 C VDD 3.6 V, forward cards EXTRACTED | +30.3 (+61 %) |
| pad_capacitance | < 300 fF | schematic | 155.3 fF | pad 0 / 1.65 V, cell alone, ss/bcs 125 C VDD 3.6 V, lvs cards | +145 (+48 %) |
| pad_capacitance | < 300 fF | extracted | 264.7 fF | pad 0 / 1.65 V, cell alone, ss/bcs 125 C VDD 3.6 V, forward cards EXTRACTED | +35.3 (+12 %) |
| hbm_gate_peak | < 3.3 V | schematic | 2.484 V | ND ss/bcs -40 C, tester 2424 V: 1.480 A into a short, 1.472 A into the pad | +0.816 (+25 %) |
| hbm_gate_peak | < 3.3 V | extracted | 2.721 V | PS sf/bcs 125 C EXTRACTED, tester 2424 V: 1.480 A into a short, 1.473 A into the pad | +0.579 (+18 %) |
| overshoot_clamp_current | < 1 uA | schematic | 0.6287 uA | ff/wcs 125 C VDD 3.6 V, width 1e-08 s | +0.371 (+37 %) |
| overshoot_clamp_current | < 1 uA | extracted | 0.6313 uA | ff/bcs 125 C VDD 3.6 V, width 1e-08 s EXTRACTED | +0.369 (+37 %) |
| pnpn_holding_voltage | > 3.3 V | layout | 13.53 V | spacing 0.24 um, nominal, 125 C | +10.2 (+310 %) |
| tlp_gate_peak | < 3.3 V | schematic | 2.998 V | PS sf/bcs 125 C, 1.48 A for 100 ns, 1 ns edges | +0.302 (+9 %) |
| tlp_gate_peak | < 3.3 V | extracted | 3.466 V | PS sf/bcs 125 C EXTRACTED, 1.48 A for 100 ns, 1 ns edges | -0.166 (-5 %) |
| esd_pad_peak | < 11.28 V | schematic | 14.64 V | PS sf/typ 125 C, tester 2424 V: 1.480 A into a short, 1.471 A into the pad | -3.36 (-30 %) |
| esd_pad_peak | < 11.28 V | extracted | 13.33 V | PS ss/wcs 125 C EXTRACTED, 1.48 A for 100 ns, 1 ns edges | -2.05 (-18 %) |
| esd_diode_density | < 22.96 mA/um | schematic | 22.17 mA/um | n+ diode, ND ss/wcs 27 C, 1.48 A for 100 ns, 1 ns edges | +0.787 (+3 %) |
| esd_diode_density | < 22.96 mA/um | extracted | 22.19 mA/um | n+ diode, ND tt/wcs 27 C EXTRACTED, 1.48 A for 100 ns, 1 ns edges | +0.771 (+3 %) |
| esd_clamp_density | < 1.762 mA/um | schematic | 0.4409 mA/um | ND fs/wcs 27 C, 1.48 A for 100 ns, 1 ns edges | +1.32 (+75 %) |
| esd_clamp_density | < 1.762 mA/um | extracted | 0.4411 mA/um | ND fs/wcs -40 C EXTRACTED, 1.48 A for 100 ns, 1 ns edges | +1.32 (+75 %) |

Latch-up:

Measured on the drawn cell (verify/latchup_geom.py on `olguard gen pad33 --preset default`), computed by `olguard hand --latchup-geom` (src/hand/measured.rs), simulated by sim/pad33/latchup.sp:

- n+ diode: 2 fingers 2 x 15 um, teeth yes (gap 0.24 um), nearest tie beside/beyond the array 0.24, 0.24, 0.24, 0.24 um, outer ring yes
- p+ diode: 2 fingers 2 x 15 um, teeth yes (gap 0.24 um), nearest tie beside/beyond the array 0.24, 0.24, 0.24, 0.24 um, outer ring yes
- drawn spacing 1 um (rule minimum of its edges 0.24 um); npn base (n+ finger to the nearest NWell) 2.58 um; pwell link (p+ diode's NWell to the nearest n+ finger) 18.18 um

| spacing um | assumptions | Rw ohm | Rsub ohm | Rlink ohm | Router ohm | beta npn | V_hold 27 C | V_hold 125 C |
|---|---|---|---|---|---|---|---|---|
| 0.24 | nominal | 20.3 | 20.3 | 1161 | 21.4 | 6.00 | 13.54 | 13.53 |
| 0.5 | nominal | 20.3 | 20.3 | 1179 | 21.4 | 6.00 | 13.54 | 13.53 |
| 1 | nominal | 20.3 | 20.3 | 1212 | 21.4 | 6.00 | 13.54 | 13.53 |
| 2 | nominal | 20.3 | 20.3 | 1279 | 21.4 | 6.00 | 13.54 | 13.53 |
| 5 | nominal | 20.3 | 20.3 | 1479 | 21.4 | 6.00 | 13.54 | 13.53 |
| 10 | nominal | 20.3 | 20.3 | 1812 | 21.4 | 6.00 | 13.54 | 13.53 |
| 0.24 | pessimistic | 60.8 | 60.3 | 3484 | 64.1 | 59.95 | 13.54 | 13.53 |
| 0.5 | pessimistic | 60.8 | 60.3 | 3536 | 64.1 | 59.95 | 13.54 | 13.53 |
| 1 | pessimistic | 60.8 | 60.3 | 3636 | 64.1 | 59.95 | 13.54 | 13.53 |
| 2 | pessimistic | 60.8 | 60.3 | 3836 | 64.1 | 59.95 | 13.54 | 13.53 |
| 5 | pessimistic | 60.8 | 60.3 | 4436 | 64.1 | 59.95 | 13.54 | 13.53 |
| 10 | pessimistic | 60.8 | 60.3 | 5436 | 64.1 | 59.95 | 13.54 | 13.53 |

Planted fault "taps moved away" (in the layout: verify/latchup_geom.py --taps-away removes the primary diodes' teeth, tie rings and outer rings; the wells are then tied only by the next part's ties): the reader measures n+ diode 2 fingers 2 x 15 um, teeth no, nearest tie beside/beyond the array -, 6.59, -, - um, outer ring no; p+ diode 2 fingers 2 x 15 um, teeth no, nearest tie beside/beyond the array -, -, -, - um, outer ring no; drawn spacing 18.18 um. At nominal assumptions its lowest holding voltage is **1.19 V** at spacing 0.24 um, 125 C (Rsub 644 ohm, Rw open, beta npn 100.0): caught (limit > 3.3 V). At its own drawn spacing the npn base is 18.2 um and it holds 13.82 V.
<!-- flow:end -->

## Area against HBM rating (`--preset hbm1k|hbm4k`)

`olguard gen pad33 --preset hbm1k` and `--preset hbm4k` draw the same circuit with its ESD path
scaled to the rating (`PadCell::preset`): primary fingers in proportion (the diodes' current per
µm of junction stays at the 2 kV cell's), the rail clamp with it (1 kV: 2 x 80 fingers, the
smallest clamp today's floorplan holds: in one row, 9,745 µm², it was too weak, 3.70 V of gate
stress at 0.74 A on the schematic; 4 kV: four rows), every metal and cut sized by `hbm_v`. Each is checked and simulated as below (py/pad33_presets.py).

<!-- presets:begin -->
Written by py/pad33_presets.py: each preset generated, full-deck DRC and LVS, and its benches at the default's recorded worst sets (spec/worst.csv), schematic / extracted (R + CC); the tester calibrated into a short to the top of the JS-001 window scaled with the rating, the square pulse at that current. hbm4k's extracted leakage and capacitance: not reached (the leakage bench's operating point on its 522-device extraction fell to a transient op past the 600 s limit; its row assembled from the finished runs, 2026-12-17).

| preset | HBM | area um2 | DRC / LVS | tester | hbm_gate_peak (< 3.3 V) sch / ext | tlp_gate_peak (< 3.3 V) sch / ext | esd_pad_peak (< 11.28 V) sch / ext | esd_diode_density (< 22.96 mA/um) sch / ext | esd_clamp_density (< 1.762 mA/um) sch / ext | pad_leakage (< 50 nA) sch / ext | pad_capacitance (< 300 fF) sch / ext |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `--preset hbm1k` | 1 kV | 14,779 | clean / PASS | 1212 V, 0.74 A into a short | 2.13 / 2.28 | 2.3 / 2.88 | 11.2 / 13 **over** | 22.1 / 22.2 | 0.292 / 0.291 | 19.7 / 19.7 | 108 / 193 |
| `--preset default` | 2 kV | 18,925 | clean / PASS | 2424 V, 1.48 A into a short | 2.44 / 2.72 | 3 / 3.47 **over** | 12.3 / 13.3 **over** | 22.2 / 22.2 | 0.441 / 0.441 | 19.7 / 19.7 | 153 / 265 |
| `--preset hbm4k` | 4 kV | 27,365 | clean / PASS | 4847 V, 2.96 A into a short | 2.45 / 2.74 | 3.57 / 3.93 **over** | 12.6 / 13.7 **over** | 22 / 21.9 | 0.439 / 0.437 | 19.7 / not reached | 244 / not reached |
<!-- presets:end -->

## Least area: the design space (make pad33-sweep)

Each point is the signed-off cell with a few sizes changed, run with the issue-13 benches: HBM with
the tester calibrated to 1.48 A into a short (every mode at the process corners of the recorded
HBM worst set), the 100 ns square pulse of 1.48 A at the recorded TLP worst set, the peak pad
voltage across the diode that should not conduct, and the cell's own capacitance (ss/typ
125 °C), schematic; extracted (R + CC: HBM at the recorded worst set and PS/ND, TLP at the
recorded worst set) for the candidates only (schematic HBM under 3.0 V and TLP under 3.45 V).

(The table as `make pad33-sweep` wrote it on 2026-12-16, smallest area first.)

| point | parameters | area µm² | HBM gate, schematic (V) | where | TLP gate, schematic (V) | where | pad peak (V) | capacitance, schematic (fF) | extracted HBM / TLP / pad (V) | verdict (HBM and TLP < 3.3 V, HBM margin 0.3 V) |
|---|---|---|---|---|---|---|---|---|---|---|
| rail clamp of 54 fingers | `{"clamp_nf": 54}` | refused | - | olguard: parameter `pad33.primary_l` breaks floorplan: the columns beside the clamp (67.98 and 40.56 µm) must fit between its bars (45.29 µm): more clamp fingers per row (clamp_nf), shorter primary diodes (primary_l) or smaller devices | - | refused |
| smaller rail clamp | `{"clamp_nf": 80, "local_p_nf": 8}` | 12865 | 3.717 | ND ss/bcs 125 C | 3.735 | PS ss/wcs 125 C | 12.44 | 131 | not run | fails (TLP) |
| smaller rail clamp, bigger local clamps | `{"clamp_nf": 90, "local_p_nf": 20, "local_nf": 10}` | 13618 | 3.155 | ND ss/bcs 125 C | 3.877 | PS ss/bcs 125 C | 12.31 | 152 | not run | fails (TLP) |
| signed-off cell | `{}` | 14067 | 2.981 | ND ss/bcs 125 C | 3.886 | PS ss/bcs 125 C | 12.10 | 142 | not run | fails (TLP) |
| primary diodes 1.5 x longer | `{"primary_l": 22.5}` | 14067 | 2.930 | ND ss/bcs 125 C | 3.933 | PS ss/bcs 125 C | 9.78 | 188 | not run | fails (TLP) |
| PMOS local clamp twice as wide | `{"local_p_nf": 32}` | 14151 | 2.983 | PS ss/bcs 125 C | 4.321 | PS ss/bcs 125 C | 12.13 | 164 | not run | fails (TLP) |
| half the trigger capacitor | `{"trig_c_nf": 3}` | 14151 | 3.081 | ND ss/bcs 125 C | 4.033 | PS ss/bcs 125 C | 12.17 | 142 | not run | fails (TLP) |
| driver PMOS twice as wide | `{"drv_p_nf": 30}` | 15337 | 3.053 | ND ss/bcs 125 C | 3.115 | PS ss/bcs 125 C | 11.87 | 142 | not run | meets, thin |
| series resistor twice as long | `{"series_l": 32}` | 15467 | 2.879 | ND ss/bcs 125 C | 3.800 | PS ss/bcs 125 C | 12.12 | 146 | not run | fails (TLP) |
| driver PMOS three times as wide | `{"drv_p_nf": 45}` | 16607 | 3.109 | ND ss/bcs 125 C | 2.800 | PS ss/wcs 125 C | 11.79 | 142 | not run | meets, thin |
| driver PMOS x3, PMOS local clamp x2 | `{"drv_p_nf": 45, "local_p_nf": 32}` | 16607 | 2.733 | ND ss/bcs 125 C | 3.310 | PS ss/bcs 125 C | 11.79 | 164 | 3.703 / 5.216 / 13.64 | fails (TLP) |
| driver PMOS x3, PMOS local clamp x2, primary diodes x1.5 | `{"drv_p_nf": 45, "local_p_nf": 32, "primary_l": 22.5}` | 16607 | 2.665 | ND ss/bcs 125 C | 3.388 | PS ss/bcs 125 C | 9.47 | 210 | 3.738 / 5.242 / 12.86 | fails (TLP) |
| bigger rail clamp | `{"clamp_nf": 140, "local_p_nf": 8}` | 16977 | 2.817 | ND ss/bcs 125 C | 3.344 | PS ss/bcs 125 C | 11.79 | 131 | 3.569 / 4.645 / 13.55 | fails (TLP) |
| bigger rail clamp, driver PMOS x2 | `{"clamp_nf": 140, "drv_p_nf": 30}` | 17831 | 2.703 | ND ss/bcs 125 C | 3.140 | PS ss/bcs 125 C | 11.45 | 142 | 3.589 / 5.263 / 13.50 | fails (TLP) |

What the points say (issue 14):

- **The 1 ns edge of the square pulse sets the gate stress, not the HBM.** In PS and ND the peak
  falls within 0.4 ns of the edge's start, before the RC-triggered clamp's gate is up: the
  floating rail rises to 4.5 V. Only the trigger's drive moves it: driver PMOS x2 / x3 take the
  schematic TLP figure from 3.89 to 3.12 / 2.80 V (+1,270 / +2,540 µm² in this floorplan, which
  stacks the driver in a column of its own). Bigger local clamps, a longer series resistor or half
  the trigger capacitor make it worse (more capacitance at CORE or a slower trigger).
- **The extracted view is 0.5-1.9 V worse than the schematic, and worse the bigger the cell.**
  The default's extraction adds 0.17 V (HBM) and 0.51 V (TLP); the bigger rail clamp (140
  fingers) and the three-times driver, each better on the schematic, come out at 3.57-3.74 V
  (HBM) and 4.6-5.3 V (TLP) extracted: the wiring of the ESD path and of NGATE grows with the
  floorplan's trunks and bars. This is issue 14's diagnosis measured: no size of the present
  floorplan meets the TLP row extracted; the path's resistance has to come down first.
- **Where the extracted path's resistance is.** TopMetal1 and TopMetal2 stacked over both cell
  bars (tried: M4 to TM2 over the bars, full-deck DRC clean, LVS pass) move the extracted figures
  by under 0.02 V (HBM PS ss/bcs 125 °C 3.149 -> 3.143 V, TLP 4.395 -> 4.376 V): the bars are not
  where the drop is. Probed on the default's extraction at that corner (HBM): the rail at the
  ports peaks at 4.12 V (schematic 3.28 V), at the worst-fed clamp finger 3.86 V, and during the
  edge up to 1.28 V stand between the VDD port and the farthest drain node, 0.70 V between the
  farthest source node and VSS. The resistance is in the clamp's own rails and columns
  (`ClampMos`, Metal1-Metal3 fed from one end) and its gate feed: the second generation has to
  feed the clamp from both ends or by a mesh inside the primitive, not only thicken the rails.
- **A strap mesh on the rail clamp (`clamp_mesh`, measured 2026-12-16, not the default).**
  `ClampMos::strap_mesh` (src/prim/clamp_mos/feed.rs) stacks every rail of the clamp to Metal5
  (Metal4 from its bar to its far end, Metal5 over the array, Via3 and Via4 all along) and lays
  a TopMetal1 strap over each rail as wide as the rail pitch allows (18.32 µm in pad33's clamp;
  drain and source straps side by side, TM1.b apart, never crossing), TopVia1 all along; PAD then
  crosses the clamp on TopMetal2 instead of Metal5. Same area (14,067 µm²), full-deck DRC clean,
  LVS PASS. Hand figure (`olguard hand`, `clamp_feed`: the worst finger's drop along its rail
  and column at 1.48 A, ITF sheet and cut resistances): 1.047 V as drawn today, 0.167 V meshed.
  Measured on the R + CC extraction at the recorded worst sets (py/pad33.py `extract`, `hbm`
  with tstop 100 ns, `tlp`), today's cell rerun beside it:

  | extracted, 1.48 A | today | clamp_mesh |
  |---|---|---|
  | HBM gate, PS ss/bcs 125 °C (V) | 3.149 | 3.132 |
  | HBM gate, ND ss/bcs / typ / wcs 125 °C (V) | 3.118 / 3.081 / 3.050 | 2.958 / 2.920 / 2.889 |
  | HBM rail at the ports, PS / ND ss/bcs (V) | 4.12 / 4.18 | 4.04 / 4.09 |
  | TLP gate, PS ss/bcs, ss/typ, sf/bcs, ss/wcs 125 °C, 1 ns edge (V) | 4.395 / 4.355 / 4.350 / 4.330 | 4.342 / 4.304 / 4.279 / 4.263 |
  | TLP rail at the ports, PS ss/bcs (V) | 6.51 | 6.09 |
  | HBM pad peak, PS ss/bcs (V) | 12.53 | 12.36 |
  | capacitance at PAD, ss/typ 125 °C, 0 V / 1.65 V (fF) | 256.6 / 235.4 | 263.5 / 242.3 |

  The mesh takes 0.88 V (hand) out of the clamp's rails, but the gate stress moves by only
  0.02-0.16 V and the rail at the ports by 0.08 V (HBM) and 0.42 V (TLP): with the rails meshed the
  rail voltage is the clamp's own on-voltage at the gate its trigger gives it, and the TLP row (1 ns
  edge) stays 1.04 V over its limit, set by how fast NGATE rises (the driver and NGATE's wiring,
  not changed here: the gate is fed from both row ends through the spines, the spines from one
  stub). The PAD strap on TopMetal2 over the meshed clamp adds 7 fF at PAD. Not better at every
  row (capacitance), so the default stays; the next lever is NGATE's drive and feed.
- **Pad voltage against capacitance.** At 1.48 A the kit's forward card drops about 8 V across the
  60 µm² primary diode; with the rail in PS the pad reaches 12.1 V (schematic), above the card's
  11.28 V breakdown. Primary diodes 1.5 x longer bring it to 9.8 V at no area, but the cell's
  capacitance rises from 142 to 188 fF (schematic; the default's extraction adds about 115 fF of
  wiring: 256 fF), over the 240 fF target and near the 300 fF limit. Both can only meet with a
  lower rail voltage in PS (the low-impedance path) and less wiring capacitance on PAD (a compact
  floorplan), not with diode size alone.
- **Area.** The smallest cells this floorplan draws are 12,865 µm² (80-finger clamp; the floorplan
  refuses 54 fingers: the columns beside the clamp must fit between its bars), and they fail the
  HBM row at 1.48 A (3.72 V). Under 9,000 µm² needs the second-generation floorplan: the clamp
  beside the diodes, fed from both ends on TopMetal rails, the trigger and driver in one dense
  row, no per-column trunk channels.

### Second generation (issue 14): the points measured on the way to the default

Measured 2026-12-16 with the honest SPICE view (finger pairs) on probes of the recorded worst
region, not the full search (the default's full-search figures are in the flow section above; the
probes of the points before it were taken with the clamp mesh on, which the default dropped at the
end for the leakage bench's extraction, see Circuit):
schematic TLP at PS/ND x ss/bcs, sf/bcs 125 °C and NS/PD ss/bcs 125 °C (1 ns edges), HBM (1.48 A)
in the four modes at ss/bcs 125 °C; extracted (R + CC) TLP PS ss/bcs and sf/bcs, ND ss/bcs and
sf/bcs where given, HBM PS/ND ss/bcs 125 °C. "feed" is the NGATE feed's DC resistance from the
driver's drains to the clamp's gates on the extraction.

| point | area µm² | TLP sch (V) | HBM sch (V) | TLP ext PS / ND (V) | HBM ext (V) | feed (Ω) |
|---|---|---|---|---|---|---|
| the old cell, SPICE view in finger pairs | 14,067 | 4.542 PS ss | 3.261 PS | 4.395 / - (last full search) | 3.149 | 137 |
| + 4 pF ideal VDD -> NGATE (SPICE edit) | - | 3.401 ND ss | 3.000 ND | - | - | - |
| + local NMOS on its own inverter, local PMOS 24, local NMOS 6, series R x2, no capacitor (SPICE edit) | - | 3.574 PS ss | 2.485 PS | - | - | - |
| the same with 2 pF / 1 pF ideal VDD -> NGATE | - | 2.923 / 3.061 | 2.435 | - | - | - |
| the same, driver PMOS x3 instead of a capacitor | 19,257 | 3.168 ND ss | 2.629 ND | 3.733 / - | 2.789 | 22 |
| coupling PMOS 12 x 10/7 µm, one 88 µm poly strap, feed as before | 18,508 | 2.999 PS sf | 2.258 PS | 3.836 / - | 2.606 | 137 |
| coupling PMOS 4 x 15/8 µm, feed sized (6 cuts a level), driver beside the clamp | 17,086 | 2.925 PS sf | 2.258 PS | 4.058 / - | 2.657 | 46 |
| the same, gate risers on both capacitors, Via1 column on the clamp's stub, 2 µm Metal5 feed | 17,086 | 2.925 PS sf | 2.258 PS | 3.595 / - | 2.571 | 33 |
| coupling PMOS 12 x 10/7 µm with gate risers | 20,527 | 2.999 PS sf | 2.258 PS | 3.388 / - | 2.512 | 38 |
| the default's circuit with `clamp_mesh` (coupling PMOS 2 x 4 x 15/7 µm, gate risers) | 18,925 | 2.998 PS sf | 2.258 PS | 3.291 / 3.010 | 2.466 | 33 |
| **default (no mesh), full search: worst of every corner** | **18,925** | **2.998 PS sf/bcs 125 °C** | **2.484 ND ss/bcs -40 °C** | **3.466 PS sf/bcs 125 °C** | **2.721 PS sf/bcs 125 °C** | - |
| the same, coupling PMOS 10 fingers | 19,726 | 3.021 PS sf | 2.258 PS | 3.241 / - | 2.450 | - |
| the same as the default, local NMOS 8 | 18,925 | 2.928 ND ss | 2.601 ND | 2.982 / 3.281 | 2.552 | - |
| the same as the default, local NMOS 4, local PMOS 32 | 18,925 | 3.749 PS ss | 2.957 PS | 4.027 / - | 3.133 | - |
| rail clamp 140 / 106 (70 / 53 pairs; SPICE edit) | - | 3.573 / 4.068 | 3.257 / 3.898 | - | - | - |

What they say:

- With the gate resistance counted, the 1 ns TLP edge is the row; an early push on the clamp's
  gate (a coupling capacitor VDD -> NGATE) and a local NMOS with its own inverter (so that the
  capacitor's push does not clamp CORE to VSS while VDD flies) take the schematic figure from
  4.54 to about 3.0 V.
- On the extraction three resistances hid the gain: the NGATE feed (137 Ω: single 9 Ω cuts and
  a bus across three columns), and the poly gate straps of both capacitors (kpex: 7 Ω/sq; the
  trigger capacitor's TRIG rose to 2 V within the edge). Sized feed, driver beside the clamp and
  gate risers: 3.29 V PS / 3.01 V ND at ss/sf bcs 125 °C with the clamp mesh, 3.47 V without it
  (the full search's worst: the row stays open, spec/open.csv).
- The rail clamp cannot shrink: at 1.48 A and 125 °C the 3392 µm clamp works at the gate its
  trigger gives it (about the rail), and 2,240 / 1,700 µm of it take the gate stress to
  3.6 / 4.1 V on the schematic.
- The area went up (14,067 -> 18,925 µm²): the coupling capacitor, the local inverter and a
  column of its own for the clamp's gate parts, in the same column-and-channel floorplan. What
  would take it down is in the closing note of issue 14 (a MIM coupling capacitor over the
  parts, the dense floorplan).

## Planted faults (tests/test_pad33.py), each caught by the check named

| fault | check | result |
|---|---|---|
| primary diode fingers cut to one | the generator's pulse check (ITF figures), and the HBM and TLP benches' diode current density (`esd_diode_density`) on the cell generated with `--unchecked` | refused by the generator; generated anyway, its one finger carries twice the kit's rated current per µm of junction (tests/test_pad33.py prints the figure) |
| taps moved away (the primary diodes' teeth, tie rings and outer rings removed from the GDS) | latch-up bench on the geometry read back from the layout, nominal assumptions | latches under 3.3 V (sim/pad33/LATCHUP.md, written by the flow) |
| pad shorted to VDD in the layout (Metal5) | kit LVS | FAIL |
| a net opened in the layout (every Via4 removed) | kit LVS | FAIL |
| well spacing cut (`spacing` 0.1 µm, --unchecked) | kit DRC, full deck | NW.f |

## Peers (not a pass mark)

sg13g2_IOPadAnalog is 80 x 180 = 14,400 µm² (read from the kit's LEF by
`pad33.kit_cell_size`): its frame holds the primary diodes (DCNDiode/DCPDiode), off-state N and P
pad clamps and the secondary protection under a bond-pad-sized footprint, and leaves the RC rail
clamp to the supply cells. pad33 (14,067 µm²) holds its own RC rail clamp (about half its area)
and local clamps, and leaves the bond pad out.
