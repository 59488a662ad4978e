# ref8 device table (contract for the layout)

Netlist: `sim/ref8/ref8_sch.sp`, `.subckt ref8 VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8`.
Internal nets: A, B, Q2N (npn core), NG (side-A NMOS gate/drain), NB (side-B drain = P1 cascode
gate), PG (P1 main gate = ref cascode drain), XP0..XP9 (P1 cascode midpoints), SU (start-up),
N{r}_{k} (rppd string joints). Branches SOURCE current; compliance 0 V .. VDD - 0.7 V.

## 1. `npn` — npn13G2 3x3 common centroid (params: n = 8, rows = 3, dummies = 1, sub = VSS)

| instance | device | size | C | B | E | bulk | primitive port |
|---|---|---|---|---|---|---|---|
| XQ1 | npn13G2 | Nx=1 | A | A | VSS | VSS | C1 B1 E1 |
| XQ2_1..XQ2_8 | npn13G2 | Nx=1 each (8 units) | Q2N | Q2N | VSS | VSS | C2 B2 E2 (SPICE view: eight instances, one mismatch draw each; CDL: one m=8 line) |

## 2. `rppdarr` — one interleaved rppd row (params: units = [3, 22, 21, 8], w = 2, l = 40.2, dummies = 1 or more, bulk = VSS)

Unit segment: rppd w = 2 µm, l = 40.2 µm, b = 0 (≈ 5.23 kΩ at 27 °C, res_typ). 54 segments.

| resistor | instances | units | R (27 °C) | A port → B port |
|---|---|---|---|---|
| R1 (PTAT) | XR1_0..XR1_2 | 3 | ≈ 15.7 kΩ | B → Q2N |
| R2A (CTAT, side A) | XR2_0..XR2_21 | 22 | ≈ 115 kΩ | A → VSS |
| R2B (CTAT, side B) | XR3_0..XR3_20 | 21 | ≈ 110 kΩ | B → VSS |
| RB (cascode bias) | XR4_0..XR4_7 | 8 | ≈ 41.8 kΩ | PG → NB |

R2B is deliberately one unit shorter than R2A (start-up argument, see the netlist header).

## 3. `pmirror` — P1, the only mirror stage (params: ratios = [1,1,1,1,1,1,1,1,1,1], wf = 3, l = 6, cascode = true, rows = 1 or 2)

Each unit: sg13_hv_pmos w = 12 µm (4 fingers of 3 µm), l = 6 µm, ng = 4; bulk VDD. W·L = 72 µm².
Primitive ports: G = PG, GC = NB, D1 = NG, D2..D9 = IOUT1..IOUT8, S = VDD, B = VDD.

| instance (primitive name) | role | D | G | S |
|---|---|---|---|---|
| XMP0 (XM0) / XMPC0 (XMC0) | reference (side B), wide-swing: cascode drain = PG | XP0 / PG | PG / NB | VDD / XP0 |
| XMP1 (XM1) / XMPC1 (XMC1) | side-A feed | XP1 / NG | PG / NB | VDD / XP1 |
| XMP2..9 (XM2..9) / XMPC2..9 (XMC2..9) | branches IOUT1..IOUT8 | XPk / IOUT(k-1) | PG / NB | VDD / XPk |
| XMPD (XMD) | dummy fingers, all terminals VDD | VDD | VDD | VDD |

(The dummy's W is 2·rows·wf: 6 µm, ng 2 for rows = 1; 12 µm, ng 4 for rows = 2. The netlist
has rows = 1; if the layout uses 2 rows the dummy line changes to w=12u ng=4, nothing else.)

## 4. `nmos` ×2 — core forcing pair MN1, MN2 (params each: nf = 6, wf = 8, l = 20)

| instance | role | D | G | S | B | size |
|---|---|---|---|---|---|---|
| XMN1 | side A, diode | NG | NG | A | VSS | w = 48 µm, l = 20 µm, ng = 6 |
| XMN2 | side B | NB | NG | B | VSS | w = 48 µm, l = 20 µm, ng = 6 |

Their sources differ, so `npair` (shared S) does not fit. Two `nmos` arrays side by side, same
orientation; better: grow `npair` with split sources (SA, SB) and draw them as one ABBA pair.
Their offset enters the absolute current (≈ 0.9 %/mV), not the branch-to-branch mismatch.

## 5. `nmos` / `pmos` — start-up (three single-finger arrays)

| instance | primitive | D | G | S | B | size |
|---|---|---|---|---|---|---|
| XMS1 | nmos nf=1 | NB | SU | VSS | VSS | w = 1 µm, l = 1 µm |
| XMS2 | pmos nf=1 | SU | VSS | VDD | VDD | w = 0.3 µm, l = 20 µm |
| XMS3 | nmos nf=1 | SU | NG | VSS | VSS | w = 2 µm, l = 1 µm |

## Totals
26 MOS devices (20 P1 units + 1 P1 dummy, 2 core, 3 start-up) — 9 npn13G2 units — 54 rppd segments.

## Change log (after freeze)
- (no size change after the freeze; the Totals line above was corrected from "36 MOS" to 26 — a count typo, not a device change)
- Layout (src/blocks/ref8.rs, issue 8 part 2), no device size changed; where the drawn block
  differs from this table:
  - `rppdarr` dummies = 0 (the table asks for 1 or more; restored by the layout revision below): the block's width is the npn column +
    the mirror (282 µm) + the rppd row, and with one dummy a side the row is 123.6 µm and the cell
    20 148 µm², over the 0.02 mm² row; without them 119.3 µm and 19 943 µm². To keep the PTAT
    resistor away from the row ends the array's order is R2A, R1, R2B, RB: the two end segments
    are R2A's (2 of its 22), R1 and R2B (the odd counts) take the centre pair.
  - `npn` unturned (21.9 x 37 µm, its own column): the kit's LVS deck reads an npn13G2's emitter
    width along x, so a device turned by 90° extracts we = 0.9 µm, le = 0.07 µm and does not
    match (a turned array would have fitted under the mirror: 19 118 µm²).
  - P1 dummy (XMPD): the mirror is drawn in 2 rows, so its dummy fingers are 4 (W 12 µm); all
    their terminals are VDD, the extractor drops such a device, and so does the block's netlist:
    the generated views have no XMPD (it is inert in ref8_sch.sp too).
  - MN1/MN2: `nmos` nf = 3 in 2 rows each (W 48 µm, ng 6, the same device) — 64 x 21.5 µm fits
    the band under the mirror. (Superseded by the layout revision below.)
- Layout revision (issue 8, area): no device size changed.
  - `rppdarr` dummies back to 1 a side (R2A, R1, R2B, RB order and the centre pair kept): the row
    is 123.6 µm.
  - `pmirror` drawn in four rows: one facing pair (`Mirror::quad_half_layout`, the reference in
    the middle of the upper row) and that pair turned by 180° abutting above it, so every unit
    has its point image about the array's centre (every centroid on the centre, the reference's
    two units in the two inner rows' middles). The two halves' tracks of one net are joined by
    Metal4 verticals (G, GC, D1, D2..D9, every cascode midpoint X0..X9); 154.2 x 47.8 µm. Its
    dummy fingers are 8 (W 24 µm), still all on VDD: inert, dropped as before.
  - MN1/MN2: `nmos` nf = 6 in one row each (W 48 µm, ng 6, the same device), side by side and
    both mirrored about x (same orientation), in a band along the bottom with the start-up
    devices; the lanes run over their fingers.
  - Floorplan: top row npn | mirror | rppd row, band below: 301.3 x 60.35 µm = 18 181 µm²
    (9 % under the 0.02 mm² row; was 19 943 µm² without dummies, 20 148 µm² with them).
- Issue 13: the SPICE view writes Q2 as eight instances (XQQ2_1..XQQ2_8), not one m=8 device
  (the kit's mismatch section draws once per instance); the CDL keeps m=8. No size changed.
- Issue 15 (second generation: the circuit): devices and sizes changed as follows
  (the sections above describe the first generation).
  - `npn`: Q1 4 units, Q2 32 (q1 = 4, n = 32, rows = 2: a 2 x 18 grid, Q1 the centre 2 x 2, a
    dummy ring), each unit its own SPICE instance: the kit draws 10 % area sigma per instance, so
    the npn pair's share of the common branch current's sigma halves (hand 1.96 -> 1.06 %; core
    1.12 %; Monte Carlo core sigma 2.1-3.0 -> 1.5-1.7 %). Ratio 8 as before.
  - `rppdarr`: units [3, 26, 24, 8], segment w = 1 um, l = 18.27 um (about 4.8 kOhm). The
    narrower segment (the resistors' share of the mismatch stays under 0.1 %) quarters the
    array; R2 about 25 units retunes the CTAT share for Q1's four units (corner spread of the
    branch current 1.2535:1, the smallest of 22-30 units), and l centres it on 10 uA
    (8.88-11.13 uA over every corner). R2B is two units shorter than R2A (7.7 %, was 4.5 %):
    the larger skew speeds the core's own climb from a partial state (a dip to 1.4 V leaves
    about 2 uA at ss -40 C, above the comparator's threshold): brown-out recovery 12.2 -> 6.1 us
    at ss/wcs/wcs -40 C 3.0 V. (R2A 26 / R2B 23 recovers in 4.0 us but a plain .op at
    fs/bcs/wcs 125 C 3.6 V does not converge; R1 3, R2B 23 and R2A 25 would be three odd counts,
    which the array's centre pair cannot take.)
  - `pmirror`: unit L 3 um (W 12 um, 4 fingers): W/L 4 puts the mains in saturation
    (compliance headroom 0.61 V at ss/wcs/bcs 125 C 3.6 V, was 0.82 V; line 0.63 %/V, was
    0.94 %/V); branch mismatch 3 sigma about 1.0 % (Monte Carlo, 64 runs).
  - MN1/MN2: nf 3 in 2 rows each (W 48 / L 20 um as before): the band gets no longer than the
    top row.
  - Start-up, a current comparator (no state on a floating gate): XMS1 PMOS 1/4 um injection
    from VDD into NG, gate SU; XMS2 PMOS 6/3 um (half a mirror unit), gate PG, VDD -> SU; XMS3
    NMOS 0.3/20 um sink on SU, gate NB. Full search: start-up 3.26 us worst (64-run MC, ss/wcs/bcs
    125 C 3.0 V), brown-out recovery 10.36 us worst (sf/wcs/bcs 125 C 3.0 V, 1.0 V dip; open: the
    core keeps about 1.3 uA through the dip, above the comparator threshold, and climbs back alone).
  - Area 15 904 um2, 228.0 x 69.75 um (was 18 181 um2).
