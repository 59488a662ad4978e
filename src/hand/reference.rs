//! Reference sizing: ΔVBE = VT ln N, the PTAT resistor in rppd, the temperature behaviour with
//! rppd's TC, the CTAT (VBE/R2) share that flattens the current, mirror area for branch
//! mismatch, the cascode that keeps npn13G2 VCE low, and the quiescent budget.
//!
//! Sources (process spec Rev. 1.2 unless noted):
//! - rppd: RSRPPD 260 Ω/sq, DWRPPD 6 nm per edge, TC1 170 ppm/K, TC2 0.4 ppm/K², RCRPPD 35 Ω·µm
//!   head resistance (§2.8, p. 11); precision width ≥ 2 µm recommended (same page).
//! - Mismatch: hv pmos delvto 4.5 mV·µm, factuo 0.4 %·µm; hv nmos 7 mV·µm, 0.5 %·µm
//!   (sg13g2_moshv_mismatch.lib).
//! - npn13G2: BVCEO 1.6 V target, 1.4 V min (§2.9, p. 20); VBIC Is from the Gummel plot of the
//!   kit model (Ic = 0.138 mA at VBE = 0.8 V, Nx = 1, hbt_typ, 27 °C; notes §2).
//! - HV PMOS: VT 0.70 V (VTPHV10x10), IDSPHV04 240 µA/µm (§2.5, p. 9).

use super::vt;

pub const RPPD_RSH: f64 = 260.0;
pub const RPPD_DW_UM: f64 = 0.012;
pub const RPPD_HEAD_OHM_UM: f64 = 35.0;
pub const RPPD_TC1: f64 = 170e-6;
pub const RPPD_TC2: f64 = 0.4e-6;

/// npn13G2 (Nx = 1) saturation current at 27 °C from the kit model's Gummel point.
/// Bandgap extrapolated to 0 K and the VBE temperature exponent used for the
/// VBE(T) law; Eg0 = 1.17 V (silicon), eta = 4 (a typical bipolar value, checked in ngspice).
pub const EG0: f64 = 1.17;
pub const ETA: f64 = 4.0;

/// Saturation current of one npn13G2 emitter, from Ic at VBE = 0.8 V and 27 °C.
pub fn npn_is() -> f64 {
    0.138e-3 / (0.8 / vt(27.0)).exp()
}

/// ΔVBE of a 1:N pair at equal collector currents.
pub fn delta_vbe(n: f64, t_c: f64) -> f64 {
    vt(t_c) * n.ln()
}

/// VBE of one npn13G2 (Nx = 1) at collector current `ic`, 27 °C.
pub fn vbe(ic: f64) -> f64 {
    vt(27.0) * (ic / npn_is()).ln()
}

/// VBE at temperature `t_c` for a collector current scaling as `ic(T)` (standard law:
/// VBE(T) = Eg0 - (Eg0 - VBE0) T/T0 - (eta - 1) VT ln(T/T0) + VT ln(Ic(T)/Ic0)).
pub fn vbe_t(vbe0: f64, t_c: f64, ic_ratio: f64) -> f64 {
    let (t, t0) = (t_c + 273.15, 300.15);
    EG0 - (EG0 - vbe0) * t / t0 - (ETA - 1.0) * vt(t_c) * (t / t0).ln() + vt(t_c) * ic_ratio.ln()
}

/// Resistance of an rppd of width `w_um`, length `l_um` at 27 °C (body + two heads).
pub fn rppd_resistance(w_um: f64, l_um: f64) -> f64 {
    let weff = w_um + RPPD_DW_UM;
    RPPD_RSH * l_um / weff + 2.0 * RPPD_HEAD_OHM_UM / weff
}

/// Length of an rppd of width `w_um` that gives `r` Ω at 27 °C.
pub fn rppd_length(r: f64, w_um: f64) -> f64 {
    let weff = w_um + RPPD_DW_UM;
    (r - 2.0 * RPPD_HEAD_OHM_UM / weff) * weff / RPPD_RSH
}

/// rppd body resistance relative to 27 °C.
pub fn rppd_temp_factor(t_c: f64) -> f64 {
    let d = t_c - 27.0;
    1.0 + RPPD_TC1 * d + RPPD_TC2 * d * d
}

/// The current reference: a 1:N npn pair forcing ΔVBE over R1 (PTAT share) and, as in Banba's
/// bandgap, VBE over R2 in each branch (CTAT share); the sum is the unit current.
#[derive(Clone, Copy, Debug)]
pub struct Reference {
    pub n: f64,
    pub i_unit: f64,
    pub i_ptat: f64,
    pub i_ctat: f64,
    pub r1: f64,
    pub r2: f64,
    pub vbe0: f64,
}

/// Sizes R1 and R2 for `i_unit` total at 27 °C with the PTAT/CTAT split that zeroes the first
/// derivative of the current at 27 °C (rppd TC included).
pub fn size_reference(n: f64, i_unit: f64) -> Reference {
    let t0 = 300.15;
    let vt0 = vt(27.0);
    // Slopes relative to value, per K, of each share once divided by an rppd.
    let s_ptat = 1.0 / t0 - RPPD_TC1;
    let mut i_ptat = 0.5 * i_unit;
    let mut vbe0 = 0.0;
    for _ in 0..50 {
        vbe0 = vbe(i_ptat); // the npn carries the PTAT share (the CTAT share flows in R2)
        let dvbe = (vbe0 - EG0 - (ETA - 1.0) * vt0) / t0 + vt0 / t0; // d/dT of VBE with Ic ∝ T
        let s_ctat = dvbe / vbe0 - RPPD_TC1;
        // i_ptat * s_ptat + i_ctat * s_ctat = 0, i_ptat + i_ctat = i_unit
        i_ptat = i_unit * (-s_ctat) / (s_ptat - s_ctat);
    }
    let i_ctat = i_unit - i_ptat;
    Reference {
        n,
        i_unit,
        i_ptat,
        i_ctat,
        r1: delta_vbe(n, 27.0) / i_ptat,
        r2: vbe0 / i_ctat,
        vbe0,
    }
}

impl Reference {
    /// Unit current at `t_c`, with both resistors' TC and the VBE law.
    pub fn current(&self, t_c: f64) -> f64 {
        let rf = rppd_temp_factor(t_c);
        let ip = delta_vbe(self.n, t_c) / (self.r1 * rf);
        let vb = vbe_t(self.vbe0, t_c, ip / self.i_ptat);
        ip + vb / (self.r2 * rf)
    }

    /// Pure ΔVBE/R current (no CTAT share) at `t_c`, for comparison.
    pub fn ptat_only_current(&self, t_c: f64) -> f64 {
        delta_vbe(self.n, t_c) / (delta_vbe(self.n, 27.0) / self.i_unit * rppd_temp_factor(t_c))
    }
}

/// Box-method temperature coefficient, ppm/K, of f over [t0, t1] (sampled every kelvin).
pub fn box_tempco(f: impl Fn(f64) -> f64, t0: f64, t1: f64) -> f64 {
    let vals: Vec<f64> = (0..=((t1 - t0) as i64)).map(|k| f(t0 + k as f64)).collect();
    let max = vals.iter().cloned().fold(f64::MIN, f64::max);
    let min = vals.iter().cloned().fold(f64::MAX, f64::min);
    (max - min) / f(27.0) / (t1 - t0) * 1e6
}

/// Relative σ of the current difference of two mirror devices (W·L in µm²), strong inversion:
/// σ² = (gm/I)² 2 A_VT²/(WL) + 2 A_β²/(WL).
pub fn mirror_sigma(avt_v_um: f64, abeta_um: f64, gm_over_id: f64, wl_um2: f64) -> f64 {
    (2.0 * ((gm_over_id * avt_v_um).powi(2) + abeta_um.powi(2)) / wl_um2).sqrt()
}

/// Gate area (µm²) that keeps 3σ of the branch-to-reference current difference under `max3s`.
pub fn mirror_area(avt_v_um: f64, abeta_um: f64, gm_over_id: f64, max3s: f64) -> f64 {
    let s = max3s / 3.0;
    2.0 * ((gm_over_id * avt_v_um).powi(2) + abeta_um.powi(2)) / (s * s)
}

/// HV PMOS transconductance parameter from the process spec IDSAT (square law, L = 0.4 µm).
pub fn hv_pmos_kp() -> f64 {
    let (idsat, l, vt, vgs): (f64, f64, f64, f64) = (240e-6 / 1e-6, 0.4e-6, 0.65, 3.3);
    2.0 * idsat * l / (vgs - vt).powi(2)
}

/// W/L for drain current `i` at overdrive `vov` (square law).
pub fn w_over_l(i: f64, kp: f64, vov: f64) -> f64 {
    2.0 * i / (kp * vov * vov)
}

/// HV gate-oxide capacitance per m²: TGOX1 7.3 to 7.5 nm (process spec §2.16, p. 17).
pub const HV_COX: f64 = 3.45e-11 / 7.5e-9;

/// Start-up time: the start-up leg charges the mirror gates (total gate area `gate_area_um2`)
/// by `dv` with current `i`.
pub fn startup_time(gate_area_um2: f64, dv: f64, i: f64) -> f64 {
    HV_COX * gate_area_um2 * 1e-12 * dv / i
}

/// Channel-length modulation assumed for HV MOS, V⁻¹·µm (λ = LAMBDA_UM / L): the kit documents
/// give no output-conductance figure; 0.05 V⁻¹·µm is typical of 0.13 µm-class thick-oxide
/// devices and is checked by the line-regulation bench at release 3.
pub const LAMBDA_UM: f64 = 0.05;

/// Line sensitivity of a cascoded mirror output, per V: λ / (gm ro) = λ² Vov / 2.
pub fn cascoded_line_sensitivity(l_um: f64, vov: f64) -> f64 {
    let lambda = LAMBDA_UM / l_um;
    lambda * lambda * vov / 2.0
}

/// Simple cascode line sensitivity without the cascode, per V (λ), for comparison.
pub fn simple_line_sensitivity(l_um: f64) -> f64 {
    LAMBDA_UM / l_um
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn delta_vbe_for_n8_is_54_mv() {
        let d = delta_vbe(8.0, 27.0);
        assert!((d - 0.05377).abs() < 2e-4, "{d}");
    }

    #[test]
    fn rppd_length_inverts_resistance() {
        let l = rppd_length(5000.0, 2.0);
        assert!((rppd_resistance(2.0, l) - 5000.0).abs() < 1e-6);
    }

    #[test]
    fn ptat_only_current_is_far_above_300_ppm() {
        let r = size_reference(8.0, 10e-6);
        let tc = box_tempco(|t| r.ptat_only_current(t), -40.0, 125.0);
        assert!(tc > 2500.0, "{tc}");
    }

    #[test]
    fn ptat_plus_ctat_is_flat_to_first_order() {
        let r = size_reference(8.0, 10e-6);
        assert!((r.current(27.0) - 10e-6).abs() < 1e-8);
        let tc = box_tempco(|t| r.current(t), -40.0, 125.0);
        assert!(tc < 300.0, "{tc} ppm/K, {r:?}");
    }

    #[test]
    fn mirror_area_meets_its_own_sigma() {
        let a = mirror_area(4.5e-3, 0.004, 6.0, 0.02);
        assert!((3.0 * mirror_sigma(4.5e-3, 0.004, 6.0, a) - 0.02).abs() < 1e-12);
    }
}
