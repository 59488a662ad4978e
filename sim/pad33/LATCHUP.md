# pad33 bench 4: pnpn latch-up (reference paper Fig. 2) from the tap geometry

Deck: `sim/pad33/latchup.sp`. Resistances, gains and areas: `src/hand/latchup.rs` (`LatchupRow`,
filled into the deck's `@KEY@` placeholders by `py/olguard_sim.render()` with
`LatchupRow::spice_params()` and `TEMP`). One deck run takes 0.5-2.5 s.

**Where the figures are.** The geometry is read back from the generated GDS
(verify/latchup_geom.py, KLayout: the primary diodes' fingers, teeth, the nearest tie beside and
beyond the finger array, the outer rings, the npn's base and the pwell link measured on the
drawing), turned into the lumped circuit's elements by `olguard hand --latchup-geom`
(src/hand/measured.rs, the same sheet and gain formulas as src/hand/latchup.rs) and simulated by
sim/pad33/latchup.sp. The tables below ("Figures") are written by the flow (`make main`,
py/pad33.py write_docs), never by hand; the planted fault "taps moved away" is planted in the
layout (the primary diodes' teeth, tie rings and outer rings removed from the GDS) and read back
the same way.

## The structure and the correction to the usual picture

p+ fingers (PAD) in NWell, the NWell tied to VDD by n+ teeth between the fingers and an n+ ring;
beside it n+ fingers (PAD) in pwell, tied to VSS by p+ teeth and a p+ ring. With `outer_ring`
the p+ diode is wrapped in a p+ (VSS) ring and the n+ diode in an n+ (VDD) ring with its NWell.

In a p-substrate twin-well process (SG13G2):

- the **pnp is vertical**: p+ finger / NWell / p-substrate. The kit has it, measured, as
  `pnpMPA` (sg13g2_hbt_mod.lib: p+ emitter in NWell, n+ ring base contact, p+ ring collector):
  `bf = 1.10`, `is = 1.66e-19` A/µm², `ikf = 0.3` mA/µm², `vaf = 100`, `xtb = 2.44`. Its base lies
  inside the p+ diode's own tie ring, so **its gain does not depend on the diode-to-diode
  spacing**. (The "lateral pnp whose beta falls with spacing" of the brief is the n-substrate
  picture of the paper, where the lateral device is the pnp.)
- the **npn is lateral**: n+ finger / pwell and p- substrate / the nearest NWell. Its base width
  is what the spacing sets, and this is the device whose gain falls with spacing.

Worst case taken: the lumped circuit is the two-terminal VDD-VSS pnpn with the p+ fingers as an
emitter held at VDD and the n+ fingers as an emitter held at VSS (the pad at either rail, or any
neighbour's p+ at VDD / n+ at VSS of the same geometry).

```
 VDD ──┬───────────────┬──────────────────────────┐
       │ Rw            │ E                        │ (n+ diode's outer n+ ring: collects 1-esc)
       nw ─────────── B  Qp (pnp, vertical)        │
       │               │ C                        C
       │  Dbv (13.54 V)│                    Qno ─ B ── subn
       │   ────────── subw ── Rlink ── subn ───┤        │
  Qne C (esc)          │                       │ Rsub   │
       B ── subn       Router                  │        │
       E               │                       │        E
 VSS ──┴───────────────┴───────────────────────┴────────┘
```

Rw shunts the pnp's emitter-base junction, Rsub the npn's. The pnp's collector current surfaces
in the pwell at the NWell edge (`subw`) and splits between the p+ diode's outer p+ ring
(`Router`, a majority-carrier guard) and the way to the n+ diode (`Rlink`, then `Rsub` to its
ties, passing under the n+ emitters). The npn's collector current splits between the n+ diode's
outer n+ (VDD) ring, which sinks it to VDD (fraction 1-esc, a minority-carrier guard), and the
pnp's base (fraction esc); without that ring esc = 1. Dbv is the NWell/pwell avalanche, the DC
trigger.

## Geometry (µm) and the spacing

The sign-off reads the geometry from the drawn cell (verify/latchup_geom.py; `DiodeTaps` with
`sides_um`, the nearest tie beside each long side and beyond each end, and the npn base and the
link as measured: `hand::measured::MeasuredGeom`); on the signed-off cell it gives the same Rw,
Rsub and Router as the fields (tests/test_pad33.py). `DiodeTaps::from_diode(&FingerDiode)` reads
fingers, w, l, gap, tap_w, outer_ring (the hand report, `olguard hand`). Spacing = the
space between the two cells' outer edges (an NWell edge, or a p+ Activ edge). `boundary_um()`
gives the distance from the outermost finger to that edge; the unit test
`boundaries_match_the_drawn_layout` checks it against `FingerDiode::layout()`'s bounding box for
both polarities, with and without outer rings. Rule minimum (`min_spacing_um`): NWell to p+ tie
NW.f = 0.24 (both cases the pad uses), NWell to NWell NW.b = 0.62, p+ to p+ Act.b = 0.21.
Swept: 0.24, 0.5, 1, 2, 5, 10 µm (`default_spacings_um`).

## Resistances (all in `src/hand/latchup.rs`, on `src/hand/taps.rs`)

Figures: substrate 50 Ω·cm (RSBLK, process spec §2.13), 17 Ω per contact (§2.14), NWell sheet
**1 kΩ/sq assumed** (`NWELL_RSH_ASSUMED`, not in the kit documents), pwell sheet **1 kΩ/sq
assumed** (`PWELL_RSH_ASSUMED`; SG13G2 has pwell everywhere outside NWell, and at µm scale a
50 Ω·cm bulk is nearly an insulator: a 10 µm cube of it is 50 kΩ). Cross-check: the kit's own
tap model (ntap1/ptap1, xschem symbol and `sg13g2_tech.json`: R = 1/(A/0.98 kΩ·µm² +
P/0.98 kΩ·µm)) gives 980/(2(l+t)) Ω for one tie, within 5x of the 1 kΩ/sq sheet model of one
finger side (unit test `kit_tap_figure_agrees_with_the_assumed_sheet_in_scale`). Both sheets are
swept 0.5-3 kΩ/sq; +0.3 %/K (assumed) in the deck.

- `DiodeTaps::tie_sheet_r(rsh)`: each block (one finger with teeth; the whole array without)
  conducts from its centre line to the ties on its long sides, `rsh (B/2 + d)/L` per side, and to
  the ring at its ends, `rsh (L/2 + d)/B` per end, all in parallel; contacts (one column per
  tie, as drawn) in series. Centre-line injection is conservative. Measured on the drawing, each
  outer side and end takes its own distance to its nearest tie (none: no term).
- `well_tie_r(p, nwell_rsh)` = Rw.
- `substrate_tie_r(n, pwell_rsh)` = Rsub: the pwell sheet in parallel with the bulk spreading
  path `strip_pair_r` (two strips on a half-space, equivalent radius w/4 each:
  R = ρ/(πl)[ln(4d/a) + ln(4d/b)]); the bulk term changes Rsub by under 20 %.
- `LatchupGeom::link_r(pwell_rsh)` = Rlink: pwell sheet from the NWell edge across the spacing
  to the n+ fingers over the shorter finger length (measured: the drawn distance from the p+
  diode's NWell to the nearest n+ finger). The n+ diode's outer NWell ring cuts the
  pwell in reality (the path then runs through 50 Ω·cm bulk under it, tens of kΩ); ignoring the
  cut is conservative.
- `outer_ring_r(p, pwell_rsh)` = Router: pwell sheet from the NWell perimeter over the
  clearance plus half the ring, contacts in series; `R_OPEN` (1 GΩ, no other tie: conservative)
  without the ring.

## Gains

- pnp: kit `pnpMPA`, β = 1.10 (`BETA_PNP_KIT`; cornerHBT has sgp_mpa_bf = 1 in every corner,
  MC σ 7.9 %); knee 0.3 mA/µm² of emitter. Swept β 0.5-5 (pessimistic 4.5x the kit: the kit
  device is a 2 µm² perimeter-dominated emitter) and knee x3, x10.
- npn: `lateral_beta(w_um, beta_ref, beta_max)` = beta_ref (2 µm / W)², capped. The 1/W² is the
  base-transport term of a diffusion-limited base (1 - α_T = W²/2L², so β ≈ 2L²/W² while
  emitter efficiency does not limit it; the electron diffusion length in 50 Ω·cm silicon,
  about 100 µm, is far above every base width here). The scale is **not a kit figure**: β = 10
  at 2 µm (cap 100) nominal, swept β_ref 3-100 (cap 200, the top of the paper's 100-200 for
  parasitic gains). No high-injection knee on the npn (pessimistic). W = finger edge to the n+
  diode's own outer NWell ring (0.88 µm, spacing-independent) when it has one, else finger edge
  to the p+ diode's NWell across the spacing (0.78 µm at the minimum, +1 µm per µm).
- escape fraction of the n+ diode's outer n+ ring: 1.8 % nominal (the measured maximum escape
  probability of an n-well guard ring in bulk, non-epi CMOS, abstract indexed at
  https://scilit.com/publications/dbcd529484aea21226cb5a110ac02417; Quincke, ICMTS 1990,
  reports well guard rings raising the trigger current about 20x in non-epi material), swept
  0.5 %-100 %.
- Dbv: 13.54 V, the kit's NWell-edge avalanche with pwell abutting (`ddnwpsub` /
  `dsubedge0_mod`, diodes.lib).

Named assumption sets (`LatchupAssume`): **nominal** (1 kΩ/sq, β_pnp 1.1, β_npn 10 at 2 µm,
esc 1.8 %, kit knee), **pessimistic** (3 kΩ/sq, β_pnp 5, β_npn 100 at 2 µm capped at 200,
esc 10 %, knee x3; run at 125 °C as well, which doubles both gains by xtb and raises the sheets
30 %), **optimistic** (0.5 kΩ/sq, β_pnp 0.5, β_npn 3, esc 0.5 %).

## Method (why two analyses)

1. Forced-current DC I-V, 1 µA-1 A on a log scale, as a curve tracer sees it: trigger (highest
   voltage before snapback) and `v_hold_iv`. A current-forced sweep jumps over folds of the
   S-curve: in this model the latched branch exists only in a current window (below it the
   shunts, above it the pnp's knee keep the loop gain under 1), and it folds back in current,
   so a latched state at 3.3 V and 1.5 mA was found that the I-V sweep never visits.
2. The supply forced on the path, the npn's base node forced by a source swept 0-1.6 V in 1 mV
   steps, and that source's current read back. A state that needs no external base current is
   a latched state; this finds the latched states at that supply that the I-V jumps over.
   `v_hold_scan` = the lowest supply (0.1 V grid, 0.6-13 V) with one.

The figure of record `v_hold` is the lower of `v_hold_scan` and, after a snapback, `v_hold_iv`
(every point of the I-V is an operating point too; next to the holding point the window of
states in the base voltage is narrower than 1 mV, and there the I-V resolves it). Without any
latched state up to 13 V, `v_hold` is the lowest voltage of the avalanche branch and
`latch_free_13v = 1`. At 3.3 V the same base sweep gives `latched_3v3` and the static trigger
`i_trig_3v3` (the largest base current needed on the way to the latched state: JESD78's
injection test, static). Over the 2508 runs the scan and the I-V agree within 0.12 V wherever
both see a holding point; in one marginal case (3.29 V) only the I-V resolved it.
(A transient injection test was tried first and dropped: in a near-marginal path the supply
current decays over microseconds, so a fixed observation window gave false latches.)

## Figures (written by the flow)

<!-- flow:begin -->
Written by `make main` (py/pad33.py write_docs) from the full search; cell area 18,925 um2.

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

## What the model leaves out, and the caveats

- Holding above 3.3 V here means the lumped path cannot latch, not a high latched holding
  voltage. Once latched (faults, or no rings at small spacing) the holding voltage is the
  paper's Fig. 8 figure, about 1-2 V.
- Single-transistor snapback: Dbv models avalanche but not multiplication in a BJT. The npn
  from the n+ fingers (PAD) to the n+ outer ring (VDD) is an open-or-shunted-base transistor
  whose sustaining voltage lies between BVCEO and 13.5 V: `bvceo_estimate(13.54, β, n)` gives
  about 5 V at β = 50 and 3.6 V at β = 200 with n = 4; its base is shunted by Rsub, which holds
  it well above BVCEO. It is a VDD-PAD path, not the pnpn, and the
  HBM/overshoot benches see it; not modelled here.
- The lumped Rlink/Router/Rsub network is a resistor model of a 3-D flow; the pwell continuity
  assumption and centre-line injection are conservative, the sheet values are assumptions.
- The npn gain scale is an assumption (swept 30x); the pnp gain is a kit measurement on a
  smaller device (swept 4.5x up).
- Well and pwell resistances are the sheet model over distances measured on the drawing, not a
  3-D extraction (kpex carries no well resistance).

## Reproduce

```
cd py && ../venv/bin/python -c 'import pad33; print(pad33.latchup_geom(pad33._cell_gds()))'
cargo test --release hand::measured hand::taps
```
then, per row, `pad33.latchup([...corner dicts...])` (py/pad33.py). One deck: about 0.5 s when
it latches, 2 s when latch-free (125 supply levels x 1601 base points).
