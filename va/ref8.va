// ref8: behavioural view of the delta-VBE/R current reference with eight 10 uA branches
// (IHP SG13G2, olguard). Ports as the SPICE view: .subckt ref8 VDD VSS IOUT1 .. IOUT8.
//
// Each output sources, from VDD into IOUTk,
//   I = i0 (1 + tc1 dT + tc2 dT^2) (1 + lc1 dV + lc2 dV^2) (1 + go (h - h0)) f(h)
// with dT = T - 27 C, dV = V(VDD,VSS) - 3.3 V, h = V(VDD,IOUTk) the branch's headroom,
// h0 = 2.1 V (the benches' 1.2 V output at 3.3 V), and the compliance factor
//   f(h) = (x/s) (1 - exp(-(s + csat2 s^2 + csat3 s^3))),  x = h/hs,  s = sqrt(x^2 + 1e-6),
//   hs = hsat (1 + hsat_tc dT)
// (f -> 1 with headroom, slope 1/hs through 0 at h = 0: the current falls off as the output
// nears VDD - ~0.7 V and reverses smoothly beyond VDD; worst fit residual 0.55 % of I). The quiescent current, VDD -> VSS, is
//   iq = iq0 (1 + iqt1 dT + iqt2 dT^2) (1 + iqv1 dV) tanh(V(VDD,VSS) / 0.5 V).
// Not modelled: start-up (the view is always on), mismatch between branches, noise, the
// supply-rejection poles (no dynamics: DC and quasi-static only).
//
// Where the defaults come from (py/va_views.py fit, on the generated SPICE view of
// `olguard gen ref8 --preset default`, outputs at 1.2 V), at each corner's models, selected by the
// parameter `corner`: 0 tt (mos_tt hbt_typ res_typ), 1 ff (mos_ff hbt_wcs res_bcs: the highest
// branch current), 2 ss (mos_ss hbt_bcs res_wcs: the lowest); `make va-fit` writes the fitted section:
//   i0, tc1, tc2     sim/va/ref_dc.sp: -40 .. 125 C in 5 K steps at 3.3 V, quadratic in T
//   lc1, lc2         sim/va/ref_dc.sp: 3.0 .. 3.6 V in 50 mV steps at 27 C, quadratic in VDD
//                    (the line bench's figure, sim/ref8/line.sp, is lc1 in %/V to first order)
//   go               sim/va/ref_iv.sp: branch 1 over V(IOUT1) 0 .. 2.0 V, 27 C, 3.3 V (the load
//                    bench's I-V, sim/ref8/load.sp)
//   hsat, hsat_tc, csat2, csat3  sim/va/ref_iv.sp: headroom below 1 V at -40/27/125 C, 3.0/3.3/3.6 V
//   iq0, iqt*, iqv1  sim/va/ref_dc.sp: VDD current less the eight branches
`include "constants.vams"
`include "disciplines.vams"

module ref8(VDD, VSS, IOUT1, IOUT2, IOUT3, IOUT4, IOUT5, IOUT6, IOUT7, IOUT8);
  inout VDD, VSS, IOUT1, IOUT2, IOUT3, IOUT4, IOUT5, IOUT6, IOUT7, IOUT8;
  electrical VDD, VSS, IOUT1, IOUT2, IOUT3, IOUT4, IOUT5, IOUT6, IOUT7, IOUT8;

  // fitted:begin
  // written by `make va-fit` (py/va_views.py fit); sha256 of the generated view: e3ee3b7cfe48bd3854f69842e62842c78d8a477712a42aa0afdc66fe12275757
  // corner: 0 tt, 1 ff, 2 ss (the kit's model sections: see the header)
  parameter integer corner = 0 from [0:2];
  parameter real i0_tt = 9.907e-06 from (0:inf);
  parameter real i0_ff = 1.1104e-05 from (0:inf);
  parameter real i0_ss = 8.9428e-06 from (0:inf);
  parameter real tc1_tt = 2.569e-05;
  parameter real tc1_ff = 6.0766e-05;
  parameter real tc1_ss = -3.0297e-06;
  parameter real tc2_tt = -5.7391e-07;
  parameter real tc2_ff = -5.7392e-07;
  parameter real tc2_ss = -5.7779e-07;
  parameter real lc1_tt = 0.0048911;
  parameter real lc1_ff = 0.0049049;
  parameter real lc1_ss = 0.0049451;
  parameter real lc2_tt = -0.0020602;
  parameter real lc2_ff = -0.0020635;
  parameter real lc2_ss = -0.0021811;
  parameter real go_tt = 0.00026704 from [0:inf);
  parameter real go_ff = 0.00028885 from [0:inf);
  parameter real go_ss = 0.00025201 from [0:inf);
  parameter real hsat_tt = 0.20959 from (0:inf);
  parameter real hsat_ff = 0.21865 from (0:inf);
  parameter real hsat_ss = 0.20245 from (0:inf);
  parameter real hsat_tc_tt = 0.0020554;
  parameter real hsat_tc_ff = 0.0020445;
  parameter real hsat_tc_ss = 0.0020575;
  parameter real csat2_tt = 0.12113 from [0:inf);
  parameter real csat2_ff = 0.11586 from [0:inf);
  parameter real csat2_ss = 0.12541 from [0:inf);
  parameter real csat3_tt = 0.12654 from [0:inf);
  parameter real csat3_ff = 0.12959 from [0:inf);
  parameter real csat3_ss = 0.12424 from [0:inf);
  parameter real iq0_tt = 2.0893e-05 from [0:inf);
  parameter real iq0_ff = 2.3511e-05 from [0:inf);
  parameter real iq0_ss = 1.8772e-05 from [0:inf);
  parameter real iqt1_tt = -6.3569e-05;
  parameter real iqt1_ff = -5.8159e-05;
  parameter real iqt1_ss = -6.4036e-05;
  parameter real iqt2_tt = -4.0632e-07;
  parameter real iqt2_ff = -3.3354e-07;
  parameter real iqt2_ss = -4.7596e-07;
  parameter real iqv1_tt = 0.092559;
  parameter real iqv1_ff = 0.093905;
  parameter real iqv1_ss = 0.090409;
  real i0, tc1, tc2, lc1, lc2, go, hsat, hsat_tc, csat2, csat3, iq0, iqt1, iqt2, iqv1;
  // fitted:end
  parameter real h0 = 2.1;
  parameter real vnom = 3.3;
  parameter real tnom = 27.0;

  real dt, dv, ib, hs;

  analog function real outi;  // (1 + go (h - h0)) f(h), see the header
    input h, hs, a2, a3, go, h0;
    real h, hs, a2, a3, go, h0, x, s;
    begin
      x = h / hs;
      s = sqrt(x * x + 1e-6);
      outi = (1.0 + go * (h - h0)) * x / s * (1.0 - exp(-(s + a2 * s * s + a3 * s * s * s)));
    end
  endfunction

  analog begin
    // select:begin
    i0 = corner == 1 ? i0_ff : (corner == 2 ? i0_ss : i0_tt);
    tc1 = corner == 1 ? tc1_ff : (corner == 2 ? tc1_ss : tc1_tt);
    tc2 = corner == 1 ? tc2_ff : (corner == 2 ? tc2_ss : tc2_tt);
    lc1 = corner == 1 ? lc1_ff : (corner == 2 ? lc1_ss : lc1_tt);
    lc2 = corner == 1 ? lc2_ff : (corner == 2 ? lc2_ss : lc2_tt);
    go = corner == 1 ? go_ff : (corner == 2 ? go_ss : go_tt);
    hsat = corner == 1 ? hsat_ff : (corner == 2 ? hsat_ss : hsat_tt);
    hsat_tc = corner == 1 ? hsat_tc_ff : (corner == 2 ? hsat_tc_ss : hsat_tc_tt);
    csat2 = corner == 1 ? csat2_ff : (corner == 2 ? csat2_ss : csat2_tt);
    csat3 = corner == 1 ? csat3_ff : (corner == 2 ? csat3_ss : csat3_tt);
    iq0 = corner == 1 ? iq0_ff : (corner == 2 ? iq0_ss : iq0_tt);
    iqt1 = corner == 1 ? iqt1_ff : (corner == 2 ? iqt1_ss : iqt1_tt);
    iqt2 = corner == 1 ? iqt2_ff : (corner == 2 ? iqt2_ss : iqt2_tt);
    iqv1 = corner == 1 ? iqv1_ff : (corner == 2 ? iqv1_ss : iqv1_tt);
    // select:end
    dt = $temperature - (tnom + 273.15);
    dv = V(VDD, VSS) - vnom;
    ib = i0 * (1.0 + tc1 * dt + tc2 * dt * dt) * (1.0 + lc1 * dv + lc2 * dv * dv);
    hs = hsat * (1.0 + hsat_tc * dt);
    I(VDD, IOUT1) <+ ib * outi(V(VDD, IOUT1), hs, csat2, csat3, go, h0);
    I(VDD, IOUT2) <+ ib * outi(V(VDD, IOUT2), hs, csat2, csat3, go, h0);
    I(VDD, IOUT3) <+ ib * outi(V(VDD, IOUT3), hs, csat2, csat3, go, h0);
    I(VDD, IOUT4) <+ ib * outi(V(VDD, IOUT4), hs, csat2, csat3, go, h0);
    I(VDD, IOUT5) <+ ib * outi(V(VDD, IOUT5), hs, csat2, csat3, go, h0);
    I(VDD, IOUT6) <+ ib * outi(V(VDD, IOUT6), hs, csat2, csat3, go, h0);
    I(VDD, IOUT7) <+ ib * outi(V(VDD, IOUT7), hs, csat2, csat3, go, h0);
    I(VDD, IOUT8) <+ ib * outi(V(VDD, IOUT8), hs, csat2, csat3, go, h0);
    I(VDD, VSS) <+ iq0 * (1.0 + iqt1 * dt + iqt2 * dt * dt) * (1.0 + iqv1 * dv) * tanh(V(VDD, VSS) / 0.5);
  end
endmodule
