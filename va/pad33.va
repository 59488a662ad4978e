// pad33: behavioural view of the 3.3 V analog input-pad ESD cell (IHP SG13G2, olguard).
// Ports as the SPICE view: .subckt pad33 PAD CORE VDD VSS.
//
// Contents
//   - primary clamps at PAD: PAD -> VDD (suffix _p) and VSS -> PAD (suffix _n), each an
//     exponential diode with series resistance;
//   - series resistor PAD - CORE (rser, quadratic tempco);
//   - secondary clamps at CORE, CORE -> VDD (_sp) and VSS -> CORE (_sn), same form; they lump the
//     secondary diodes with the drain junctions of the local MOS clamps (the MOS clamps
//     themselves are off at DC and are not modelled: no transient triggering, no rail clamp);
//   - pad capacitance: c0 plus a depletion capacitance per rail, Cj/(1 + Vr/vj)^mj with the
//     SPICE forward-bias linear extension above fc*vj, cj scaled by (1 + cj_tc (T - 27 C));
//   - leakage per rail, I = ileak tanh(Vr / 0.1 V) + gleak Vr (Vr the rail's reverse bias),
//     values at 125 C, each scaled with exp(Ea/k (1/398.15 K - 1/T)).
// The diode law is Is (exp(x) - 1) for x = V/(n Vt) >= 0 and Is (exp(x) - 1) exp(10 x) below zero
// (C1 at 0; the reverse current is the leakage terms', not -Is), linear above x = 40; Is scales
// as (T/T0)^(3/n) exp(eg/(n Vt) (T/T0 - 1)). No discontinuities anywhere.
//
// Where the defaults come from (py/va_views.py fit, on the generated SPICE view of
// `olguard gen pad33 --preset default`, nothing at CORE), at each corner's models, selected by
// the parameter `corner`: 0 tt (mos_tt res_typ dio_tt), 1 ff (mos_ff res_bcs dio_ff), 2 ss
// (mos_ss res_wcs dio_ss); `make va-fit` writes the fitted section:
//   rser, rser_tc1, rser_tc2  sim/va/pad_rser.sp: 10 mV across PAD-CORE at -40/27/125 C
//   is/n/rs_{p,n,sp,sn}      sim/va/pad_iv.sp: 1 uA .. 1.3 A forced into/out of PAD, VDD 3.3 V,
//                            27 C; primary = total - (V(PAD)-V(CORE))/rser, secondary = the rest;
//                            least squares of V = n Vt ln(I/Is) + Rs I
//   eg_{p,n,sp,sn}           sim/va/pad_iv.sp at 125 C, 1 uA .. 1 mA
//   c0, cj_p, cj_n, vj, mj   sim/va/pad_cv.sp: C at 1 MHz, pad 0 .. 3.6 V, VDD 3.6 V, 27 C
//   cj_tc                    the same at 125 C
//   ileak/gleak/ea_*         sim/va/pad_cv.sp: pad current at 0 .. 3.6 V, VDD 3.6 V, 27 and 125 C
`include "constants.vams"
`include "disciplines.vams"

module pad33(PAD, CORE, VDD, VSS);
  inout PAD, CORE, VDD, VSS;
  electrical PAD, CORE, VDD, VSS;
  electrical ip, in_, isp, isn;

  // fitted:begin
  // written by `make va-fit` (py/va_views.py fit); sha256 of the generated view: 94211d7a3295e3891b271d554491539795894092064aeb5677a82bdf3b34b570
  // corner: 0 tt, 1 ff, 2 ss (the kit's model sections: see the header)
  parameter integer corner = 0 from [0:2];
  parameter real rser_tt = 4170.2 from (0:inf);
  parameter real rser_ff = 3756.7 from (0:inf);
  parameter real rser_ss = 4583.7 from (0:inf);
  parameter real rser_tc1_tt = 0.00016061;
  parameter real rser_tc1_ff = 0.00015955;
  parameter real rser_tc1_ss = 0.00016144;
  parameter real rser_tc2_tt = 3.9665e-07;
  parameter real rser_tc2_ff = 3.9651e-07;
  parameter real rser_tc2_ss = 3.97e-07;
  parameter real is_p_tt = 1.1123e-16 from (0:inf);
  parameter real is_p_ff = 1.7187e-16 from (0:inf);
  parameter real is_p_ss = 1.172e-16 from (0:inf);
  parameter real n_p_tt = 1.0891 from (0:inf);
  parameter real n_p_ff = 1.1039 from (0:inf);
  parameter real n_p_ss = 1.0909 from (0:inf);
  parameter real rs_p_tt = 4.8474 from (0:inf);
  parameter real rs_p_ff = 4.8459 from (0:inf);
  parameter real rs_p_ss = 4.8472 from (0:inf);
  parameter real eg_p_tt = 1.1388;
  parameter real eg_p_ff = 1.1315;
  parameter real eg_p_ss = 1.1384;
  parameter real is_n_tt = 6.0496e-14 from (0:inf);
  parameter real is_n_ff = 4.8372e-14 from (0:inf);
  parameter real is_n_ss = 7.0275e-14 from (0:inf);
  parameter real n_n_tt = 1.3615 from (0:inf);
  parameter real n_n_ff = 1.3499 from (0:inf);
  parameter real n_n_ss = 1.3694 from (0:inf);
  parameter real rs_n_tt = 3.3783 from (0:inf);
  parameter real rs_n_ff = 3.3796 from (0:inf);
  parameter real rs_n_ss = 3.3775 from (0:inf);
  parameter real eg_n_tt = 1.1402;
  parameter real eg_n_ff = 1.1664;
  parameter real eg_n_ss = 1.1157;
  parameter real is_sp_tt = 1.7638e-10 from (0:inf);
  parameter real is_sp_ff = 6.5967e-10 from (0:inf);
  parameter real is_sp_ss = 4.8948e-11 from (0:inf);
  parameter real n_sp_tt = 1.3554 from (0:inf);
  parameter real n_sp_ff = 1.3764 from (0:inf);
  parameter real n_sp_ss = 1.3392 from (0:inf);
  parameter real rs_sp_tt = 119.59 from (0:inf);
  parameter real rs_sp_ff = 111.79 from (0:inf);
  parameter real rs_sp_ss = 126.53 from (0:inf);
  parameter real eg_sp_tt = 0.61672;
  parameter real eg_sp_ff = 0.57421;
  parameter real eg_sp_ss = 0.65484;
  parameter real is_sn_tt = 1.7059e-11 from (0:inf);
  parameter real is_sn_ff = 6.4638e-11 from (0:inf);
  parameter real is_sn_ss = 5.2273e-12 from (0:inf);
  parameter real n_sn_tt = 1.3686 from (0:inf);
  parameter real n_sn_ff = 1.3533 from (0:inf);
  parameter real n_sn_ss = 1.3935 from (0:inf);
  parameter real rs_sn_tt = 209.55 from (0:inf);
  parameter real rs_sn_ff = 217.48 from (0:inf);
  parameter real rs_sn_ss = 190.77 from (0:inf);
  parameter real eg_sn_tt = 0.64658;
  parameter real eg_sn_ff = 0.59049;
  parameter real eg_sn_ss = 0.70101;
  parameter real c0_tt = 1.0193e-13 from [0:inf);
  parameter real c0_ff = 1.0159e-13 from [0:inf);
  parameter real c0_ss = 1.0225e-13 from [0:inf);
  parameter real cj_p_tt = 4.119e-14 from [0:inf);
  parameter real cj_p_ff = 4.021e-14 from [0:inf);
  parameter real cj_p_ss = 4.2214e-14 from [0:inf);
  parameter real cj_n_tt = 3.3745e-14 from [0:inf);
  parameter real cj_n_ff = 3.3987e-14 from [0:inf);
  parameter real cj_n_ss = 3.3569e-14 from [0:inf);
  parameter real vj_tt = 1.0332 from (0:inf);
  parameter real vj_ff = 1.0384 from (0:inf);
  parameter real vj_ss = 1.0301 from (0:inf);
  parameter real mj_tt = 0.9 from (0:0.99);
  parameter real mj_ff = 0.9 from (0:0.99);
  parameter real mj_ss = 0.9 from (0:0.99);
  parameter real cj_tc_tt = 0.00095389;
  parameter real cj_tc_ff = 0.00094645;
  parameter real cj_tc_ss = 0.00096107;
  parameter real ileak_p_tt = 3.3887e-09 from [0:inf);
  parameter real ileak_p_ff = 1.0862e-08 from [0:inf);
  parameter real ileak_p_ss = 1.133e-09 from [0:inf);
  parameter real gleak_p_tt = 8.611e-10 from [0:inf);
  parameter real gleak_p_ff = 2.4603e-09 from [0:inf);
  parameter real gleak_p_ss = 3.6803e-10 from [0:inf);
  parameter real ileak_n_tt = 6.3942e-10 from [0:inf);
  parameter real ileak_n_ff = 2.3561e-09 from [0:inf);
  parameter real ileak_n_ss = 8.8806e-11 from [0:inf);
  parameter real gleak_n_tt = 1.1846e-10 from [0:inf);
  parameter real gleak_n_ff = 5.6628e-10 from [0:inf);
  parameter real gleak_n_ss = 5.1188e-11 from [0:inf);
  parameter real ea_ileak_p_tt = 0.66237;
  parameter real ea_ileak_p_ff = 0.65791;
  parameter real ea_ileak_p_ss = 0.71702;
  parameter real ea_gleak_p_tt = 0.50035;
  parameter real ea_gleak_p_ff = 0.44773;
  parameter real ea_gleak_p_ss = 0.52501;
  parameter real ea_ileak_n_tt = 0.41838;
  parameter real ea_ileak_n_ff = 0.44656;
  parameter real ea_ileak_n_ss = 0.48899;
  parameter real ea_gleak_n_tt = 0.6;
  parameter real ea_gleak_n_ff = 0.6;
  parameter real ea_gleak_n_ss = 0.34499;
  real rser, rser_tc1, rser_tc2, is_p, n_p, rs_p, eg_p, is_n, n_n, rs_n, eg_n, is_sp, n_sp, rs_sp, eg_sp, is_sn, n_sn, rs_sn, eg_sn, c0, cj_p, cj_n, vj, mj, cj_tc, ileak_p, gleak_p, ileak_n, gleak_n, ea_ileak_p, ea_gleak_p, ea_ileak_n, ea_gleak_n;
  // fitted:end
  parameter real fc = 0.5 from (0:0.95);
  parameter real tnom = 27.0;

  real tk, t0, vt, rs_t, kq;

  analog function real diode;  // Is (exp(x) - 1), see the header
    input v, is0, n, eg, tk, t0;
    real v, is0, n, eg, tk, t0, vtt, ist, x, xmax;
    begin
      vtt = `P_K * tk / `P_Q;
      ist = is0 * pow(tk / t0, 3.0 / n) * exp(eg / (n * vtt) * (tk / t0 - 1.0));
      x = v / (n * vtt);
      xmax = 40.0;
      if (x > xmax)
        diode = ist * (exp(xmax) * (1.0 + x - xmax) - 1.0);
      else if (x >= 0.0)
        diode = ist * (exp(x) - 1.0);
      else
        diode = ist * (exp(x) - 1.0) * exp(10.0 * x);
    end
  endfunction

  analog function real qj;  // depletion charge, vf the forward bias
    input vf, cj0, vj, m, fc;
    real vf, cj0, vj, m, fc, f1, f2, f3;
    begin
      if (vf < fc * vj)
        qj = cj0 * vj / (1.0 - m) * (1.0 - pow(1.0 - vf / vj, 1.0 - m));
      else begin
        f1 = vj / (1.0 - m) * (1.0 - pow(1.0 - fc, 1.0 - m));
        f2 = pow(1.0 - fc, 1.0 + m);
        f3 = 1.0 - fc * (1.0 + m);
        qj = cj0 * (f1 + (f3 * (vf - fc * vj) + m / (2.0 * vj) * (vf * vf - fc * fc * vj * vj)) / f2);
      end
    end
  endfunction

  analog function real leak;  // reverse leakage at reverse bias vr, values at 125 C
    input vr, il, gl, eai, eag, tk;
    real vr, il, gl, eai, eag, tk, a;
    begin
      a = 1.0 / 398.15 - 1.0 / tk;
      leak = il * exp(eai / 8.617333e-5 * a) * tanh(vr / 0.1) + gl * exp(eag / 8.617333e-5 * a) * vr;
    end
  endfunction

  analog begin
    // select:begin
    rser = corner == 1 ? rser_ff : (corner == 2 ? rser_ss : rser_tt);
    rser_tc1 = corner == 1 ? rser_tc1_ff : (corner == 2 ? rser_tc1_ss : rser_tc1_tt);
    rser_tc2 = corner == 1 ? rser_tc2_ff : (corner == 2 ? rser_tc2_ss : rser_tc2_tt);
    is_p = corner == 1 ? is_p_ff : (corner == 2 ? is_p_ss : is_p_tt);
    n_p = corner == 1 ? n_p_ff : (corner == 2 ? n_p_ss : n_p_tt);
    rs_p = corner == 1 ? rs_p_ff : (corner == 2 ? rs_p_ss : rs_p_tt);
    eg_p = corner == 1 ? eg_p_ff : (corner == 2 ? eg_p_ss : eg_p_tt);
    is_n = corner == 1 ? is_n_ff : (corner == 2 ? is_n_ss : is_n_tt);
    n_n = corner == 1 ? n_n_ff : (corner == 2 ? n_n_ss : n_n_tt);
    rs_n = corner == 1 ? rs_n_ff : (corner == 2 ? rs_n_ss : rs_n_tt);
    eg_n = corner == 1 ? eg_n_ff : (corner == 2 ? eg_n_ss : eg_n_tt);
    is_sp = corner == 1 ? is_sp_ff : (corner == 2 ? is_sp_ss : is_sp_tt);
    n_sp = corner == 1 ? n_sp_ff : (corner == 2 ? n_sp_ss : n_sp_tt);
    rs_sp = corner == 1 ? rs_sp_ff : (corner == 2 ? rs_sp_ss : rs_sp_tt);
    eg_sp = corner == 1 ? eg_sp_ff : (corner == 2 ? eg_sp_ss : eg_sp_tt);
    is_sn = corner == 1 ? is_sn_ff : (corner == 2 ? is_sn_ss : is_sn_tt);
    n_sn = corner == 1 ? n_sn_ff : (corner == 2 ? n_sn_ss : n_sn_tt);
    rs_sn = corner == 1 ? rs_sn_ff : (corner == 2 ? rs_sn_ss : rs_sn_tt);
    eg_sn = corner == 1 ? eg_sn_ff : (corner == 2 ? eg_sn_ss : eg_sn_tt);
    c0 = corner == 1 ? c0_ff : (corner == 2 ? c0_ss : c0_tt);
    cj_p = corner == 1 ? cj_p_ff : (corner == 2 ? cj_p_ss : cj_p_tt);
    cj_n = corner == 1 ? cj_n_ff : (corner == 2 ? cj_n_ss : cj_n_tt);
    vj = corner == 1 ? vj_ff : (corner == 2 ? vj_ss : vj_tt);
    mj = corner == 1 ? mj_ff : (corner == 2 ? mj_ss : mj_tt);
    cj_tc = corner == 1 ? cj_tc_ff : (corner == 2 ? cj_tc_ss : cj_tc_tt);
    ileak_p = corner == 1 ? ileak_p_ff : (corner == 2 ? ileak_p_ss : ileak_p_tt);
    gleak_p = corner == 1 ? gleak_p_ff : (corner == 2 ? gleak_p_ss : gleak_p_tt);
    ileak_n = corner == 1 ? ileak_n_ff : (corner == 2 ? ileak_n_ss : ileak_n_tt);
    gleak_n = corner == 1 ? gleak_n_ff : (corner == 2 ? gleak_n_ss : gleak_n_tt);
    ea_ileak_p = corner == 1 ? ea_ileak_p_ff : (corner == 2 ? ea_ileak_p_ss : ea_ileak_p_tt);
    ea_gleak_p = corner == 1 ? ea_gleak_p_ff : (corner == 2 ? ea_gleak_p_ss : ea_gleak_p_tt);
    ea_ileak_n = corner == 1 ? ea_ileak_n_ff : (corner == 2 ? ea_ileak_n_ss : ea_ileak_n_tt);
    ea_gleak_n = corner == 1 ? ea_gleak_n_ff : (corner == 2 ? ea_gleak_n_ss : ea_gleak_n_tt);
    // select:end
    tk = $temperature;
    t0 = tnom + 273.15;
    kq = 1.0 + cj_tc * (tk - t0);
    rs_t = rser * (1.0 + rser_tc1 * (tk - t0) + rser_tc2 * (tk - t0) * (tk - t0));
    // primary clamps, series resistance on the rail side of each junction node
    I(PAD, ip) <+ V(PAD, ip) / rs_p;
    I(ip, VDD) <+ diode(V(ip, VDD), is_p, n_p, eg_p, tk, t0);
    I(in_, PAD) <+ V(in_, PAD) / rs_n;
    I(VSS, in_) <+ diode(V(VSS, in_), is_n, n_n, eg_n, tk, t0);
    // series resistor and secondary clamps
    I(PAD, CORE) <+ V(PAD, CORE) / rs_t;
    I(CORE, isp) <+ V(CORE, isp) / rs_sp;
    I(isp, VDD) <+ diode(V(isp, VDD), is_sp, n_sp, eg_sp, tk, t0);
    I(isn, CORE) <+ V(isn, CORE) / rs_sn;
    I(VSS, isn) <+ diode(V(VSS, isn), is_sn, n_sn, eg_sn, tk, t0);
    // capacitance at PAD
    I(PAD, VSS) <+ c0 * ddt(V(PAD, VSS));
    I(PAD, VDD) <+ ddt(kq * qj(V(PAD, VDD), cj_p, vj, mj, fc));
    I(VSS, PAD) <+ ddt(kq * qj(V(VSS, PAD), cj_n, vj, mj, fc));
    // leakage
    I(VDD, PAD) <+ leak(V(VDD, PAD), ileak_p, gleak_p, ea_ileak_p, ea_gleak_p, tk);
    I(PAD, VSS) <+ leak(V(PAD, VSS), ileak_n, gleak_n, ea_ileak_n, ea_gleak_n, tk);
  end
endmodule
