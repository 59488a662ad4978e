# Verilog-A behavioural views

`va/pad33.va` and `va/ref8.va`, compiled by `make va` (`openvaf --target_cpu generic`, into
`build/va/*.osdi`; never committed). Use in ngspice 45: `pre_osdi build/va/pad33.osdi` at the top
of `.control`, `N1 pad core vdd vss pad33_va` with `.model pad33_va pad33` (likewise `ref8`).
Every fitted value is written by `make va-fit` (`py/va_views.py fit`: `fit_pad`, `fit_pad_temp`,
`fit_pad_leak_cap`, `fit_ref`), which refits both views from the generated SPICE view
(`olguard gen <block> --preset default`) at three process corners and rewrites the fitted section
of each file (nothing in it is typed by hand); each file's header names the bench (sim/va/) behind
each value. The section records the sha256 of the SPICE view it was fitted from, and
tests/test_va.py fails when the block has changed since: a redesigned block needs `make va-fit`
(about 12 s).

## Corners
Every fitted value `x` exists as `x_tt`, `x_ff` and `x_ss`; the integer parameter `corner`
selects one set (`.model pad33_va pad33 corner=1`). Temperature and supply stay inputs of the
view as before; the corner is the kit's model sections, the same as the benches' extreme corners:

| corner | pad33 | ref8 |
|---|---|---|
| 0 tt (default) | mos_tt res_typ dio_tt | mos_tt hbt_typ res_typ |
| 1 ff | mos_ff res_bcs dio_ff | mos_ff hbt_wcs res_bcs (highest branch current, 11.26 µA) |
| 2 ss | mos_ss res_wcs dio_ss | mos_ss hbt_bcs res_wcs (lowest, 9.05 µA) |

Between corners pad33 moves mostly in its series resistor (1896 / 2103 / 2309 Ω) and leakage
(13.1 nA ff against 4.3 nA tt at 0 V, 125 °C); its clamp voltages move by under 1 %.

## pad33 (PAD CORE VDD VSS)
- Primary clamps PAD->VDD and VSS->PAD: exponential diode + series R, Is(T) SPICE-scaled
  (xti 3, fitted eg): is_p 1.64e-16 A, n_p 1.102, rs_p 4.85 Ω, eg_p 1.13 eV; is_n 3.13e-14 A,
  n_n 1.328, rs_n 3.38 Ω, eg_n 1.17 eV (pad_iv.sp, 1 µA .. 1.3 A, VDD 3.3 V, 27/125 °C).
- Series resistor PAD-CORE 2102.6 Ω, tc1 1.51e-4/K, tc2 3.9e-7/K² (pad_rser.sp, -40/27/125 °C).
- Secondary clamps at CORE (secondary diodes lumped with the local MOS clamps' drain junctions):
  is_sp 9.1e-10 A, n_sp 1.67, rs_sp 97 Ω; is_sn 5.1e-11 A, n_sn 1.47, rs_sn 125 Ω.
- Capacitance at PAD: per rail Cj0/(1+Vr/vj)^mj (SPICE forward extension above fc vj), cj_p
  83.7 fF, cj_n 83.8 fF, vj 0.666 V, mj 0.261, c0 0, cj_tc 2.5e-4/K (pad_cv.sp, 0 .. 3.6 V).
- Leakage per rail ileak tanh(Vr/0.1 V) + gleak Vr, values at 125 °C with activation energies
  from 27 °C: ileak_p 2.32 nA (0.65 eV), gleak_p 0.557 nA/V (0.46 eV), ileak_n 0.537 nA
  (0.39 eV), gleak_n 0.245 nA/V (0.6 eV assumed: nil at 27 °C).
- Not included: the MOS local clamps and rail clamp as transient devices (RC trigger), HBM
  behaviour, snapback, mismatch. Leakage at 27 °C (pA) is only within ~50 %.

## ref8 (VDD VSS IOUT1..IOUT8)
- Each output: I = i0 (1 + tc1 dT + tc2 dT²)(1 + lc1 dV + lc2 dV²)(1 + go (h - 2.1 V)) f(h),
  h = V(VDD) - V(IOUTk), f a smooth odd compliance factor, (x/s)(1 - exp(-(s + csat2 s² + csat3 s³))),
  x = h/hs, s = sqrt(x² + 1e-6), hs = hsat (1 + hsat_tc dT).
- i0 10.031 µA, tc1 -3.58e-5/K, tc2 -5.73e-7/K² (ref_dc.sp, -40..125 °C); lc1 0.660 %/V,
  lc2 -0.430 %/V² (ref_dc.sp, 3.0..3.6 V; the block's line figure is 0.71 %/V over 3.0..3.6 V);
  go 3.9e-4/V (ref_iv.sp, 0..2 V); hsat 0.299 V, hsat_tc 1.76e-3/K, csat2 0.0487, csat3 0.170
  (ref_iv.sp, headroom below 1 V at -40/27/125 °C and 3.0/3.3/3.6 V; worst residual 0.55 % of I).
- Quiescent current VDD->VSS: iq0 21.55 µA, iqt1 -2.67e-4/K, iqt2 3.0e-8/K², iqv1 5.33 %/V.
- Not included: start-up, branch mismatch, noise, supply rejection versus frequency (DC view).

## Agreement (tests/test_va.py, both views on the same sim/va bench)
At tt (the values below are the tt fit's; the tt figures are in the table):
| Figure | Tolerance | Worst difference |
|---|---|---|
| pad33 clamp voltage, ±1 .. 100 mA, 27 °C | 5 % | 1.31 % (-3.16 mA) |
| pad33 capacitance at 0 / 1.65 V, 27 °C (147.6 / 179.9 fF with the victim at CORE) | 10 % | 0.24 % |
| pad33 leakage at 0 / 3.3 V, 125 °C, VDD 3.6 V (4.32 / 1.09 nA) | 20 % | 3.8 % |
| ref8 branch current, all eight, -40/27/125 °C and 3.0/3.3/3.6 V | 1 % | 0.009 % |
| ref8 quiescent current, same points | 2 % | 0.016 % |
| ref8 line, 3.0 -> 3.6 V | 0.1 %/V | 0.012 %/V |
| ref8 branch 1 I-V, compliance range (0 .. 2.63 V at 3.3 V) | 1 % of I(1.2 V) | 0.34 % |
| ref8 branch 1 I-V, fall-off (2.63 .. 3.3 V) | 3 % of I(1.2 V) | 0.42 % |

Tolerances are a few times each fit's residual and inside what a designer relies on (the pad's
5 % is 50 mV at 1 V, below the kit's diode corner spread; the leakage's 20 % on nA figures sits
10x under the 50 nA limit). At ff and ss the same comparisons at fewer points (clamp voltage at ±1 and ±100 mA, capacitance at
0 V, leakage at 125 °C, ref8 at 27 °C 3.3 V and the corner's own extreme, -40 °C 3.6 V for ff and
125 °C 3.0 V for ss, and the branch I-V), with the same tolerances; the worst differences are 0.85 %
(pad33 clamp, ss, -1 mA) and 5.1 % (pad33 leakage at 3.3 V, ff, 125 °C). The ref8 test also
requires the view's current to move from tt as the block's does (by 12 % at ff, -10 % at ss). The
test runs in about 4 s wall on 2 cores without the run cache.
