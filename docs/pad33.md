# pad33: 3.3 V analog input-pad protection

`olguard gen pad33 --preset default --out DIR` writes the signed-off cell (GDS, CDL, SPICE, LEF):
`.subckt pad33 PAD CORE VDD VSS`, 129.6 x 108.5 µm, **14,067 µm²** (outer boundary).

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
| series resistor PAD -> CORE | `RppdString` | 1 segment 2 x 16 µm (2.10 kΩ) |
| secondary diodes at CORE | two `FingerDiode` | 1 finger 1 x 4 µm each |
| local clamp CORE -> VSS | HV NMOS, gate NGATE (the rail clamp's gate) | 8 x 5/0.45 µm |
| local clamp CORE -> VDD | HV PMOS, gate TRIG (low while the trigger fires) | 16 x 5/0.40 µm |
| RC trigger | rppd 21 x 0.5/38 µm VDD -> TRIG; HV NMOS gate capacitor TRIG -> VSS 6 x 12/10 µm | τ ≈ 1.4 µs |
| driver TRIG -> NGATE | HV PMOS 15 x 10/0.40, HV NMOS 2 x 5/0.45 µm | |
| rail clamp VDD -> VSS | `ClampMos`, 2 rows x 106 fingers of 16/0.45 µm | 3392 µm |

Every metal, via and contact on the ESD path is sized in code for the 2 kV HBM peak (1.33 A) from
the kit's ITF current figures taken adiabatically for the 150 ns pulse (`tech::pulse`,
`tech::itf`); the clamp's gates are fed by Metal1 buses over every poly strap, not from a strap end.

## Modelling: what the figures rest on

- **Diodes.** LVS sees the drawn junctions as `dantenna`/`dpantenna`, whose cards are
  reverse-only (kΩ of forward rs). The SPICE view, and the extraction (verify/pex.py), give them
  the kit's forward-characterised ESD cards `diodevss_mod`/`diodevdd_mod` scaled to the drawn
  junction (area = w l m, pj = 2 (w + l) m). Every figure that depends on the card is also taken
  with a pessimistic variant: HBM with the cards at **half** the drawn junction (twice the series
  resistance), leakage and capacitance with the LVS cards themselves.
- **HBM tester** (sim/pad33/hbm.sp): 100 pF, 1.5 kΩ (ANSI/ESDA/JEDEC JS-001 network), 7.5 µH
  series, 1 pF across R + L, 10 pF at the pin: 1.22 A peak at 17.9 ns into a short at 2 kV
  (sim/hand/hbm_short.sp). The floating rail has no decoupling (1 GΩ to the tester ground).
- **Victim**: an HV CMOS inverter at CORE, sg13_hv_pmos 4/0.5 µm and sg13_hv_nmos 2/0.6 µm. The
  figure is the worst |VGS| of either device; each body is on its source, so |VGB| = |VGS|.
  Limit: 3.3 V (process spec §2.4/2.5, VGS max of the HV devices).
- **Corners**: MOS tt/ss/ff with the rppd corner that goes with it (ss with res_wcs, ff with
  res_bcs) and the diode corner of the same name (it moves only the Schottky), at -40/27/125 °C.
  The test suite runs tt/27, ss/-40 and ff/125; `make main` every combination.
- **Extraction**: klayout-pex 2.5D, R and CC separately, merged (verify/pex.py --combine R+CC):
  the ESD path's wiring resistance in full, coupling capacitance lumped per net pair at the net's
  port node. RC does not finish on a cell with a clamp of this size (> 26 min in the notes); R and
  CC take about 1 min each. kpex's 53,597-resistor mesh is reduced exactly to about 6,400
  resistors (verify/rnet.py, star-mesh elimination of the nodes that touch only resistors;
  tests/test_rnet.py checks the voltages against a direct solve), without which an HBM transient
  of the extraction did not finish in 10 min. Wells and substrate carry no resistance in kpex.

## Results (the table `make signoff` prints is in docs/datasheet.md)

Worst over the corners of the short form (tests/test_pad33.py); `make main` runs every corner.

| row | limit | schematic | pessimistic card | extracted |
|---|---|---|---|---|
| HBM gate stress, 2 kV, four modes | < 3.3 V | 2.52 V (PS, ss, -40 °C); every corner (`make main`): 2.68 V (ND, ss, 125 °C) | 2.55 V (ND, ss, -40 °C) | 2.83 V (PS, ss, -40 °C) |
| rail clamp current, overshoot train | < 1 µA | 0.51 µA (ff, 125 °C, VDD 3.6 V) | | 0.57 µA |
| pad leakage, 125 °C | < 50 nA | 6.6 nA (pad 0 V, ff) | 9.1 nA (LVS cards) | 6.6 nA |
| pad capacitance | < 300 fF | 168 fF (1.65 V, tt) | 171 fF (LVS cards) | 255 fF (0 V, ff, 125 °C) |
| pnpn holding voltage | > 3.3 V | no latched state up to the 13.5 V avalanche at every spacing (0.24 to 10 µm) | 1.94 V with the taps moved away (planted fault) | |

- **HBM in the four modes** (ss, -40 °C, schematic): PS 2.52, NS 0.96, PD 1.01, ND 2.49 V. The
  victim PMOS has its source on VDD, so in PS and ND the rail voltage itself (2.7 V schematic,
  3.6-3.7 V extracted) stands across its oxide unless CORE follows the rail: the PMOS local clamp
  (gate TRIG, low while the trigger fires) ties CORE to VDD, the NMOS one (gate NGATE) to VSS, and
  CORE settles between them.
- **Extraction moves the HBM figure up by 0.3-0.45 V**: the clamp's wiring (bars, rails, vias)
  raises the rail voltage during the pulse from 2.7 V to 3.6-3.7 V, as the notes' first try did
  (clamp Ron 0.245 -> 0.527 Ω). Capacitance grows by the wiring's 100 fF (PAD and CORE nets).
- **Overshoot train** (sim/pad33/overshoot.sp): the pad driven 2 V beyond each rail through 50 Ω,
  200 ps edges, widths 10 ns, 100 ns, 1 µs, 10 µs, VDD 3.0/3.3/3.6 V through 1 nH + 1 Ω bond wires
  with 100 pF of die across the rails. The clamp's current is its subthreshold leakage (0.40 µA at
  ff/125 °C/3.6 V) plus what the rail's ringing couples onto its gate: 0.51 µA worst.
- **Supply ramp** 0 -> 3.6 V in 1 µs (sim/pad33/ramp.sp): the clamp conducts up to 0.77 A during
  the ramp (it sees an ESD edge) and lets go 1.5-2.7 µs after the ramp ends (limit stated: 10 µs),
  then leaks 0.3 nA (tt) to 0.40 µA (ff, 125 °C).
- **Latch-up** (sim/pad33/latchup.sp, method in sim/pad33/LATCHUP.md): lumped pnpn from the
  drawn tap geometry (src/hand/taps.rs). The vertical pnp (kit pnpMPA, β 1.1) does not depend on
  the spacing; the lateral npn's base is set by the n+ diode's own outer NWell ring (2.58 µm,
  β 6.0 nominal) and so does not either, while without outer rings it runs across the spacing
  (β ∝ 1/W²). No latched state up to the NWell/pwell avalanche (13.5 V) at any of the six
  spacings (0.24, 0.5, 1, 2, 5, 10 µm), nominal and pessimistic assumptions, 27 and 125 °C.

## Least area: the design space (make pad33-sweep)

Area against worst gate stress, schematic (four modes, short corners) and extracted (PS and ND at
ss/-40 °C). The pick is the smallest cell whose extracted stress keeps 0.3 V (9 %) under the
3.3 V limit, for what the extraction leaves out (well and substrate resistance).

(The table as `make pad33-sweep` wrote it, smallest area first.)

| point | parameters | area µm² | worst gate stress, schematic (V) | where | extracted, PS/ND ss -40 °C (V) | verdict (limit 3.3 V, margin 0.3 V) |
|---|---|---|---|---|---|---|
| rail clamp of 50 fingers | `{"clamp_nf": 50}` | refused | - | olguard: parameter `clamp.nf` breaks floorplan: the columns beside the clamp (67.98 and 40.56 µm) must fit between its bars (41.97 µm): more clamp fingers per row, or smaller devices | - | refused |
| smaller rail clamp in one row | `{"clamp_nf": 80, "clamp_rows": 1, "local_p_nf": 8}` | 11129 | 4.614 | ND ss -40 C | not run | fails |
| smaller rail clamp, no local clamps | `{"clamp_nf": 80, "local": false, "local_p": false}` | 12392 | 4.253 | PS ss -40 C | not run | fails |
| smaller rail clamp | `{"clamp_nf": 80, "local_p_nf": 8}` | 12865 | 2.999 | ND ss -40 C | 3.426 | fails |
| smaller rail clamp, 1.5 x the local clamps | `{"clamp_nf": 80, "local_p_nf": 24, "local_nf": 12}` | 13378 | 2.835 | ND ss -40 C | 3.066 | meets, thin |
| smaller rail clamp, twice the local clamps | `{"clamp_nf": 80, "local_nf": 16}` | 13442 | 2.963 | ND ss -40 C | 3.166 | meets, thin |
| smaller rail clamp, bigger local clamps | `{"clamp_nf": 90, "local_p_nf": 20, "local_nf": 10}` | 13618 | 2.684 | ND ss -40 C | 3.004 | meets, thin |
| signed-off cell | `{}` | 14067 | 2.520 | PS ss -40 C | 2.834 | meets with margin |
| release-2 first pick: PMOS local clamp of 8 fingers | `{"local_p_nf": 8}` | 14067 | 2.584 | ND ss -40 C | 3.039 | meets, thin |
| smaller NMOS local clamp | `{"local_nf": 4}` | 14067 | 2.629 | PS ss -40 C | 3.108 | meets, thin |
| bigger local clamps | `{"local_p_nf": 24, "local_nf": 12}` | 14067 | 2.538 | PS ss -40 C | 2.989 | meets with margin |
| bigger rail clamp | `{"clamp_nf": 140, "local_p_nf": 8}` | 16977 | 2.372 | PS ss -40 C | 2.935 | meets with margin |

Why the signed-off point wins: the gate stress after extraction is set by the rail voltage during
the pulse, which the clamp's wiring, not its channel, dominates (140 fingers instead of 106 buy
0.1 V for 2,900 µm²), and by how well CORE follows the rail the victim's source sits on. The
PMOS local clamp does the latter at no area: 16 fingers fit the column the 8-finger one left
(3.04 -> 2.83 V extracted). Smaller rail clamps with bigger local clamps save 3-5 % of area but
leave 0.13-0.30 V after extraction.

## Planted faults (tests/test_pad33.py), each caught by the check named

| fault | check | result |
|---|---|---|
| primary diode fingers cut to one | the generator's pulse check (ITF figures) | refused: one finger's strip carries 0.694 A, the bench drives 1.218 A (1.334 A needed at 2 kV). The HBM gate figure alone would not catch it (2.64 V: the secondary stage holds the gate); the pad voltage rises from 9.4 to 13.2 V. |
| taps moved 20 µm away, no outer rings | latch-up bench | holding voltage 1.94 V < 3.3 V |
| pad shorted to VDD in the layout (Metal5) | kit LVS | FAIL |
| a net opened in the layout (every Via4 removed) | kit LVS | FAIL |
| well spacing cut (`spacing` 0.1 µm, --unchecked) | kit DRC, full deck | NW.f |

## Peers (not a pass mark)

sg13g2_IOPadAnalog is 80 x 180 = 14,400 µm² (read from the kit's LEF by
`pad33.kit_cell_size`): its frame holds the primary diodes (DCNDiode/DCPDiode), off-state N and P
pad clamps and the secondary protection under a bond-pad-sized footprint, and leaves the RC rail
clamp to the supply cells. pad33 (14,067 µm²) holds its own RC rail clamp (about half its area)
and local clamps, and leaves the bond pad out.
