# Release 1: primitives, hand analysis, confirmed specification

Figures below come from `olguard gen` (areas), `olguard hand` (hand analysis) and the checks in
`make test`, which print each figure beside its limit. Regenerate with `make main`.

## Primitives: area of the outer boundary (guard rings included), µm²

All 24 presets are DRC-clean on the kit's full deck (main + maximal; density and fill left to a
finished tile) and, except the two bare rings (no device, so the extractor writes no circuit;
their nets are checked as ports of every primitive that draws a ring), LVS-matched with sizes.

| primitive | what | min | area | max | area |
|---|---|---|---|---|---|
| ndiode | n+ finger diode in a p+ ring (dantenna) | 1 finger 0.3 x 0.48 | 2.21 | 16 x (4 x 40), outer n+ ring | 3739.9 |
| pdiode | p+ finger diode in an n+ NWell ring (dpantenna) | 1 finger 0.3 x 0.48 | 3.64 | 16 x (4 x 40), outer p+ ring | 3686.1 |
| pring | p+ substrate ring | 0.56 x 0.56 opening | 1.49 | 100 x 60, 2 µm wide | 6666.1 |
| nring | n+ NWell ring | 1.1 x 1.1 opening | 4.75 | 100 x 60, 2 µm wide | 6736.9 |
| rppd | rppd string | 1 x (0.5 x 0.5) | 6.85 | 40 x (2 x 50), 2+2 dummies, taps | 6072.8 |
| npn | npn13G2 1:N row, Q1 at the centroid | 1:2 | 92.5 | 1:8, dummies | 298.1 |
| nmos | sg13_hv_nmos finger array | 1 x 0.3/0.45 | 17.3 | 2 rows x 180 x 16/0.45 (5760 µm, dummies) | 10578.4 |
| pmos | sg13_hv_pmos finger array | 1 x 0.3/0.40 | 24.8 | 2 rows x 180 x 16/0.40 | 10046.2 |
| nmirror | nmos mirror, centroid-symmetric | 1:1, 0.3/0.45 | 53.1 | 1 + 8 x 1, cascoded, 24/3, 2 rows | 3845.3 |
| pmirror | pmos mirror | 1:1, 0.3/0.40 | 64.6 | 1 + 8 x 1, cascoded, 24/3, 2 rows | 3984.9 |
| npair | nmos common-centroid pair | ABBA x 1 | 75.6 | AB/BA x 8 on 2 rows, 10/2 | 2478.1 |
| ppair | pmos common-centroid pair | ABBA x 1 | 88.3 | AB/BA x 8 on 2 rows | 2576.6 |

## Hand analysis (src/hand), and how ngspice agrees (tests/test_hand.py)

| figure | hand | ngspice | tolerance stated |
|---|---|---|---|
| HBM peak current, 2 kV (100 pF, 1.5 kΩ, 7.5 µH) | 1.221 A at 17.9 ns | 1.2205 A at 17.9 ns | 2 % |
| primary diode Vf at the peak, 80 µm² (diodevdd_mod scaled) | 5.47 V | 5.47 V | 3 % |
| clamp current at 1.94 V, L = 0.45 µm | 214 A/m (alpha-power, alpha 1.3) | 207 A/m | 15 % |
| ΔVBE 1:8, 4.47 µA | 41.8 / 53.8 / 71.3 mV at -40/27/125 °C | +1.5 / +2.5 / +4.2 % | 5 % |
| R1 in rppd, w = 2 µm, l = 92.74 µm | 12.02 kΩ | 12.02 kΩ | 1 % |
| pmos mirror 3σ at W·L = 73 µm² | 1.50 % | 1.67 % (60 samples, seed 42) | 35 % |
| branch 3σ of the 8-branch cascoded pmirror (max preset, SPICE view) | 1.06 % (1.50 / √2, branch vs mean) | 0.97 % (40 samples x 8 branches, seed 42) | spec row: < 2 % |
| n+ diode leakage, 4 fingers, 3.3 V, 125 °C | 10.17 nA | 10.19 nA | 5 % |
| n+ diode capacitance, 80 µm², 0 V | 76.7 fF | 76.7 fF | 3 % |

What the numbers say:
- **ESD.** The kit's forward ESD card drops 5.5 V across an 80 µm² junction at the 1.22 A HBM
  peak, so the gate is protected by the secondary stage and the rail clamp, not by the primary
  diode: gate = rail + Vf(secondary). With 1 kΩ of rppd into a 10 µm² secondary diode (4.4 mA,
  1.06 V) the rail must stay at 1.94 V for a 3.0 V gate (0.3 V under the 3.3 V limit), which takes
  a 5.7 mm wide HV NMOS clamp at L = 0.45 µm. The nmos max preset is that clamp (5760 µm).
  Primary diodes: the kit rates 35 µm² / 58 µm of junction for 2 kV; 2 fingers of 2 x 20 µm
  reach both.
- **Leakage.** The dantenna card's soft breakdown tail is not scaled by area: each finger
  (instance) leaks 2.5 nA at 3.3 V, 125 °C. Pad leakage therefore counts fingers, not area; the
  planned pad (3 n+ instances) leaks 7.6 nA by hand.
- **Reference.** ΔVBE/R alone gives +3125 ppm/K over -40 to 125 °C (VT's +3333 ppm/K less rppd's
  +170 ppm/K), ten times the row. Adding a VBE/R2 share in each branch (Banba) with the split that
  zeroes the slope at 27 °C (4.47 µA PTAT + 5.53 µA CTAT) leaves 37.6 ppm/K of curvature.
  R1 = 12.0 kΩ (92.7 µm of 2 µm rppd), R2 = 128.7 kΩ (996 µm).
- **npn VCE.** A cascode on each collector holds it at VBE + 0.3 V = 1.01 V whatever the supply
  does: out of saturation, 0.39 V under the 1.4 V minimum BVCEO.
- **Mirrors.** 3σ under 1.5 % (design target under the 2 % row) needs W·L ≥ 73 µm² at gm/Id
  6.7 V⁻¹ (hv pmos A_VT 4.5 mV·µm): W = 24.4 µm, L = 3.0 µm; the mirror max preset uses
  4 x 6 µm / 3 µm.
- **Taps.** Substrate 50 Ω·cm and 17 Ω per contact from the process spec; no NWell sheet
  resistance is published in the kit documents, so 1 kΩ/sq is an assumption the latch-up bench
  will sweep.

## Specification table as confirmed (spec/spec.csv)

| row | brief | limit | hand | status |
|---|---|---|---|---|
| branch current | 10 µA per branch | 10 µA ± 15 % | 10 µA | revised: the brief's figure has no tolerance; rppd sheet ±9.6 % moves an untrimmed ΔVBE/R directly |
| branch 3σ mismatch | under 2 % | < 2 % | 1.5 % | confirmed |
| tempco | under 300 ppm/°C | < 300 ppm/K | 37.6 ppm/K (PTAT+CTAT) | confirmed |
| line sensitivity | under 1 %/V | < 1 %/V | 0.004 %/V (cascoded) | confirmed |
| quiescent current | under 60 µA | < 60 µA | 30 µA | confirmed |
| start-up | under 10 µs | < 10 µs | 1.0 µs | confirmed |
| pad leakage | under 50 nA | < 50 nA | 7.6 nA | confirmed |
| pad capacitance | under 300 fF | < 300 fF | 165 fF | confirmed |
| reference area | under 0.02 mm² | < 0.02 mm² | 0.0148 mm² | confirmed |
| HBM gate peak | under the oxide limit | < 3.3 V | 3.0 V | confirmed |
| overshoot clamp current | clamp must not turn on | < 1 µA | (release 2) | confirmed |
| pnpn holding voltage | above the pad supply | > 3.3 V | (release 2) | confirmed |
| npn13G2 VCE | below ~1.6 V | < 1.6 V | 1.01 V (VBE + 0.3 V set by the collector cascode) | confirmed |
