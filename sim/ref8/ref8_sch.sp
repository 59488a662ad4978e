* ref8: Delta-VBE/R (+ VBE/R CTAT share) current reference, eight PMOS-sourced 10 uA branches.
* SG13G2, kit devices only (sg13_hv_nmos/pmos, npn13G2, rppd); no ideal element.
* CONTRACT for the layout (issue 8): the layout must implement exactly these devices and nets.
* Device table grouped by primitive instance: sim/ref8/DEVICES.md.
*
* Topology (Banba-type core, forced by a matched NMOS pair instead of an op-amp):
*   Q1   (4 npn13G2 Nx=1, diode-connected: C=B=A, E=VSS) VBE1 at node A
*   Q2   (32 npn13G2 Nx=1, diode-connected: C=B=Q2N)     VBE2 at Q2N, R1 from B to Q2N
*   MN1 (diode, gate=drain=NG, source A) and MN2 (gate NG, source B) carry equal currents (both
*   fed by units of the same PMOS mirror P1) and are matched, so V(A) = V(B):
*       I_Q1 = I_Q2 -> Delta-VBE = VT ln 8 over R1 (PTAT share, ~4.4 uA)
*       R2A (A to VSS) and R2B (B to VSS) carry VBE/R2 (CTAT share, ~5.6 uA)
*   Unit current = Delta-VBE/R1 + VBE/R2 = 10 uA at 27 C, flat to ~60 ppm/K (box).
*   R2B is TWO units shorter than R2A (24 vs 26 units, 7.7 %): side B always draws more current
*   than side A below the operating point, so the loop gain stays above one at every state
*   between zero and the operating point, and the only other equilibrium is the zero state,
*   which the start-up leaves. (Without it the matched-R2 Banba core has a neutral band where
*   the npns are off and only R2 conducts; mismatch could park it there.) The 7.7 % skew is
*   absorbed in the R1/R2 tuning (I_Q1 > I_Q2 by ~0.25 uA).
*   npn VCE = VBE (diode-connected): <= 0.85 V at -40 C by construction, also during start-up
*   (both collectors are clamped by their own base-emitter junctions).
*
* P1: one cascoded PMOS mirror (pmirror, ratios [1,1,1,1,1,1,1,1,1,1], wf 3 um, l 3 um,
*   cascode): reference unit XMP0/XMPC0 on side B (wide-swing: ref cascode drain = PG = main
*   gate), output 1 feeds side A (NG), outputs 2..9 are the branches IOUT1..IOUT8. The only
*   mirror stage between the core and the branches. W*L = 36 um2 per unit
*   (issue 15: W/L 4 puts the mains in saturation; 3-sigma branch mismatch about 1.0 % by
*   Monte Carlo against the 1.6 % target).
* RB (8 units) between PG and NB: self-biased cascode, GC = NB = PG - I*RB (~0.41 V); the ref
*   cascode drop sets every main device's VSD, VDD-independent (W/L 4: above VDSsat).
* MN2's drain is NB (VDD-tracking); MN1/MN2 are long (L = 20 um, W = 48 um, 6 fingers) so that
*   their output conductance moves V(A)-V(B) little with VDD (line < 1 %/V).
*
* Start-up (issue 15), a current comparator with no state on a floating node:
*   MS2: PMOS copy of the mirror's unit current (gate PG, half a unit: W 6 / L 3 um) into SU.
*   MS3: weak NMOS sink on SU (0.3/20 um), gate NB: strong while the mirror is off (NB near
*   VDD), weaker as the mirror conducts (NB falls): the comparator's hysteresis.
*   MS1: PMOS injection (1/4 um), gate SU, sources current into NG (MN1's gate and drain).
*   Zero state (power-up or after a brown-out, whatever charge NG keeps): no mirror current ->
*   MS3 holds SU low -> MS1 injects into NG -> MN1/MN2 pull NB and PG down -> the mirror
*   conducts -> the copy outgrows the sink at about half the final current -> SU rises to VDD
*   and MS1 is off (its VSG is the copy's few tens of mV in triode).
* Branches SOURCE current (PMOS cascode outputs) into loads at 0 V .. VDD - 0.7 V (compliance,
*   see sim/ref8/load.sp); benches hold them at 1.2 V.
* Quiescent (VDD current less the eight branches): core 2 x 10 uA + the comparator's sink (< 3 uA).
*
* rppd array (rppdarr units [3, 26, 24, 8], unit segment w = 1 um, l = 18.27 um, ~4.8 kOhm,
*   one row, interleaved): R1 = XR1_* (3 units, B..Q2N), R2A = XR2_* (26 units, A..VSS),
*   R2B = XR3_* (24 units, B..VSS), RB = XR4_* (8 units, PG..NB); bulk VSS.
* npn array (npn q1=4, n=32, rows 2: 2 x 18 common centroid, Q1 the centre 2 x 2, dummy ring):
*   Q1 = XQ1_1..XQ1_4, Q2 = XQ2_1..XQ2_32 (Nx=1 units, each its own instance so that each gets its own mismatch
*   draw; the generated SPICE view writes them the same way, its CDL as m=4 and m=32 lines for LVS).
*   Issue 15: 4:32 instead of 1:8 halves the npn pair's share of the common branch current's
*   mismatch (the kit draws 10 % area sigma per instance): hand 1.07 %, src/hand/mismatch.rs.
* MN1, MN2: two nmos finger arrays (nf 3 in 2 rows, wf 8 um, l 20 um) placed side by side (their sources
*   differ, so npair, which shares S, does not fit; see DEVICES.md).
.subckt ref8 VDD VSS IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7 IOUT8
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ1_2 A A VSS VSS npn13G2 Nx=1
XQ1_3 A A VSS VSS npn13G2 Nx=1
XQ1_4 A A VSS VSS npn13G2 Nx=1
XQ2_1 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_2 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_3 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_4 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_5 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_6 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_7 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_8 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_9 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_10 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_11 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_12 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_13 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_14 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_15 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_16 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_17 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_18 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_19 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_20 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_21 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_22 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_23 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_24 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_25 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_26 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_27 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_28 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_29 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_30 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_31 Q2N Q2N VSS VSS npn13G2 Nx=1
XQ2_32 Q2N Q2N VSS VSS npn13G2 Nx=1
XR1_0 B N1_1 VSS rppd w=1u l=18.27u
XR1_1 N1_1 N1_2 VSS rppd w=1u l=18.27u
XR1_2 N1_2 Q2N VSS rppd w=1u l=18.27u
XR2_0 A N2_1 VSS rppd w=1u l=18.27u
XR2_1 N2_1 N2_2 VSS rppd w=1u l=18.27u
XR2_2 N2_2 N2_3 VSS rppd w=1u l=18.27u
XR2_3 N2_3 N2_4 VSS rppd w=1u l=18.27u
XR2_4 N2_4 N2_5 VSS rppd w=1u l=18.27u
XR2_5 N2_5 N2_6 VSS rppd w=1u l=18.27u
XR2_6 N2_6 N2_7 VSS rppd w=1u l=18.27u
XR2_7 N2_7 N2_8 VSS rppd w=1u l=18.27u
XR2_8 N2_8 N2_9 VSS rppd w=1u l=18.27u
XR2_9 N2_9 N2_10 VSS rppd w=1u l=18.27u
XR2_10 N2_10 N2_11 VSS rppd w=1u l=18.27u
XR2_11 N2_11 N2_12 VSS rppd w=1u l=18.27u
XR2_12 N2_12 N2_13 VSS rppd w=1u l=18.27u
XR2_13 N2_13 N2_14 VSS rppd w=1u l=18.27u
XR2_14 N2_14 N2_15 VSS rppd w=1u l=18.27u
XR2_15 N2_15 N2_16 VSS rppd w=1u l=18.27u
XR2_16 N2_16 N2_17 VSS rppd w=1u l=18.27u
XR2_17 N2_17 N2_18 VSS rppd w=1u l=18.27u
XR2_18 N2_18 N2_19 VSS rppd w=1u l=18.27u
XR2_19 N2_19 N2_20 VSS rppd w=1u l=18.27u
XR2_20 N2_20 N2_21 VSS rppd w=1u l=18.27u
XR2_21 N2_21 N2_22 VSS rppd w=1u l=18.27u
XR2_22 N2_22 N2_23 VSS rppd w=1u l=18.27u
XR2_23 N2_23 N2_24 VSS rppd w=1u l=18.27u
XR2_24 N2_24 N2_25 VSS rppd w=1u l=18.27u
XR2_25 N2_25 VSS VSS rppd w=1u l=18.27u
XR3_0 B N3_1 VSS rppd w=1u l=18.27u
XR3_1 N3_1 N3_2 VSS rppd w=1u l=18.27u
XR3_2 N3_2 N3_3 VSS rppd w=1u l=18.27u
XR3_3 N3_3 N3_4 VSS rppd w=1u l=18.27u
XR3_4 N3_4 N3_5 VSS rppd w=1u l=18.27u
XR3_5 N3_5 N3_6 VSS rppd w=1u l=18.27u
XR3_6 N3_6 N3_7 VSS rppd w=1u l=18.27u
XR3_7 N3_7 N3_8 VSS rppd w=1u l=18.27u
XR3_8 N3_8 N3_9 VSS rppd w=1u l=18.27u
XR3_9 N3_9 N3_10 VSS rppd w=1u l=18.27u
XR3_10 N3_10 N3_11 VSS rppd w=1u l=18.27u
XR3_11 N3_11 N3_12 VSS rppd w=1u l=18.27u
XR3_12 N3_12 N3_13 VSS rppd w=1u l=18.27u
XR3_13 N3_13 N3_14 VSS rppd w=1u l=18.27u
XR3_14 N3_14 N3_15 VSS rppd w=1u l=18.27u
XR3_15 N3_15 N3_16 VSS rppd w=1u l=18.27u
XR3_16 N3_16 N3_17 VSS rppd w=1u l=18.27u
XR3_17 N3_17 N3_18 VSS rppd w=1u l=18.27u
XR3_18 N3_18 N3_19 VSS rppd w=1u l=18.27u
XR3_19 N3_19 N3_20 VSS rppd w=1u l=18.27u
XR3_20 N3_20 N3_21 VSS rppd w=1u l=18.27u
XR3_21 N3_21 N3_22 VSS rppd w=1u l=18.27u
XR3_22 N3_22 N3_23 VSS rppd w=1u l=18.27u
XR3_23 N3_23 VSS VSS rppd w=1u l=18.27u
XR4_0 PG N4_1 VSS rppd w=1u l=18.27u
XR4_1 N4_1 N4_2 VSS rppd w=1u l=18.27u
XR4_2 N4_2 N4_3 VSS rppd w=1u l=18.27u
XR4_3 N4_3 N4_4 VSS rppd w=1u l=18.27u
XR4_4 N4_4 N4_5 VSS rppd w=1u l=18.27u
XR4_5 N4_5 N4_6 VSS rppd w=1u l=18.27u
XR4_6 N4_6 N4_7 VSS rppd w=1u l=18.27u
XR4_7 N4_7 NB VSS rppd w=1u l=18.27u
XMP0 XP0 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC0 PG NB XP0 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP1 XP1 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC1 NG NB XP1 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP2 XP2 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC2 IOUT1 NB XP2 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP3 XP3 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC3 IOUT2 NB XP3 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP4 XP4 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC4 IOUT3 NB XP4 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP5 XP5 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC5 IOUT4 NB XP5 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP6 XP6 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC6 IOUT5 NB XP6 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP7 XP7 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC7 IOUT6 NB XP7 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP8 XP8 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC8 IOUT7 NB XP8 VDD sg13_hv_pmos w=12u l=3u ng=4
XMP9 XP9 PG VDD VDD sg13_hv_pmos w=12u l=3u ng=4
XMPC9 IOUT8 NB XP9 VDD sg13_hv_pmos w=12u l=3u ng=4
XMPD VDD VDD VDD VDD sg13_hv_pmos w=6u l=3u ng=2
XMN1 NG NG A VSS sg13_hv_nmos w=48u l=20u ng=6
XMN2 NB NG B VSS sg13_hv_nmos w=48u l=20u ng=6
XMS1 NG SU VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMS2 SU PG VDD VDD sg13_hv_pmos w=6u l=3u ng=1
XMS3 SU NB VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1
.ends ref8
