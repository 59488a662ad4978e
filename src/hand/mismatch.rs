//! The reference core's sensitivity to mismatch (issue 15): σ of a branch's absolute current from
//! each matched part, with the kit's mismatch figures, so that the absolute-current row's Monte
//! Carlo at the extreme corners can be budgeted before it is run.
//!
//! The core (sim/ref8/ref8_sch.sp): Q1 (k1 units, diode, node A) and Q2 (k2 units, node Q2N)
//! with R1 from B to Q2N; R2A (A to VSS) and R2B (B to VSS); the NMOS pair MN1/MN2 forces
//! V(A) = V(B) (offset Vos); the PMOS mirror feeds both sides and copies the reference unit to
//! every branch. To first order, with δ1, δ2 the VBE shifts of Q1 and Q2 and I = Iptat + Ictat:
//!
//! - PTAT share: Iptat R1 = ΔVBE + δ1 - δ2 - Vos, so dI = (δ1 - δ2 - Vos) / R1 - Iptat dR1/R1;
//! - CTAT share: Ictat = VBE1 / R2, so dI = δ1 / R2 - Ictat dR2/R2;
//! - the side-A feed (a mirror unit) against the reference unit: a current step ε I into side A
//!   raises VBE1 by VT ε I / Iq1, which reaches I through 1/R1 + 1/R2;
//! - the branch's own mirror unit against the reference unit: ε of the pair.
//!
//! Kit mismatch figures (sg13g2 models, notes §3): npn13G2 `qarea = agauss(1, 0.1)` per instance,
//! whatever its Nx (so δ = VT · 10 % per unit, averaged over the units of a device); rppd
//! σ(ΔR/R) 0.54 % for one 1 x 10 µm segment (A_R = 1.71 %·µm, scales with 1/√(W L)); HV NMOS
//! A_VT 7 mV·µm, A_β 0.5 %·µm; HV PMOS A_VT 4.5 mV·µm, A_β 0.4 %·µm.

use super::vt;

/// npn13G2 area σ per instance (`hbt_*_mismatch`: qarea = agauss(1, 0.1, 1)).
pub const NPN_AREA_SIGMA: f64 = 0.10;
/// rppd: σ of one segment's R relative to its value, times √(W L in µm²).
pub const RPPD_AR_UM: f64 = 0.0054 * 3.1623;
pub const NMOS_AVT: f64 = 7e-3;
pub const NMOS_ABETA: f64 = 0.005;
pub const PMOS_AVT: f64 = 4.5e-3;
pub const PMOS_ABETA: f64 = 0.004;

/// The core and mirror as drawn: counts and sizes (µm), the operating currents (A), the
/// resistors (Ω) and the MOS gm/Id (1/V).
#[derive(Clone, Copy, Debug)]
pub struct Core {
    pub q1_units: f64,
    pub q2_units: f64,
    pub r1: f64,
    pub r2: f64,
    /// rppd units of R1 and R2 and the unit's W, L (µm).
    pub r1_units: f64,
    pub r2_units: f64,
    pub r_w: f64,
    pub r_l: f64,
    /// Branch (unit) current and the PTAT share (the npn collector current).
    pub i_unit: f64,
    pub i_ptat: f64,
    /// MN1/MN2: W·L (µm²) of each, gm/Id.
    pub mn_wl: f64,
    pub mn_gm_id: f64,
    /// Mirror unit: W·L (µm²), gm/Id.
    pub mp_wl: f64,
    pub mp_gm_id: f64,
    pub t_c: f64,
}

/// The signed-off cell's core and mirror (RefBlock::default_cell, sim/ref8/DEVICES.md; a test in
/// src/blocks/ref8 holds the counts and sizes to the cell): npn 4:32, R1 3 and R2 26 units of rppd
/// 1 x 18.27 µm, MN1/MN2 W 48 / L 20 µm, mirror units W 12 / L 3 µm. gm/Id: MN1/MN2 at 10 µA with
/// W/L 2.4 sit in moderate inversion (20 /V assumed); the mirror units from the square law.
pub fn signed_off() -> Core {
    use super::reference::{delta_vbe, hv_pmos_kp, rppd_resistance};
    let unit = rppd_resistance(1.0, 18.27);
    let r1 = 3.0 * unit;
    let i = 10e-6;
    let vov = (2.0 * i / (hv_pmos_kp() * 12.0 / 3.0)).sqrt();
    Core {
        q1_units: 4.0,
        q2_units: 32.0,
        r1,
        r2: 26.0 * unit,
        r1_units: 3.0,
        r2_units: 26.0,
        r_w: 1.0,
        r_l: 18.27,
        i_unit: i,
        i_ptat: delta_vbe(8.0, 27.0) / r1,
        mn_wl: 48.0 * 20.0,
        mn_gm_id: 20.0,
        mp_wl: 12.0 * 3.0,
        mp_gm_id: 2.0 / vov,
        t_c: 27.0,
    }
}

/// σ of a branch's current relative to its value, per source, and the total.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sigma {
    pub npn: f64,
    pub resistors: f64,
    pub mn_pair: f64,
    pub feed: f64,
    /// The core's share (every branch moves together): npn, resistors, pair, feed.
    pub core: f64,
    /// A branch's own mirror unit against the reference unit.
    pub branch_unit: f64,
    pub total: f64,
}

/// Relative σ of the drain-current difference of a matched MOS pair (each W·L µm²).
pub fn pair_sigma(avt: f64, abeta: f64, gm_id: f64, wl: f64) -> f64 {
    (2.0 * ((gm_id * avt).powi(2) + abeta.powi(2)) / wl).sqrt()
}

/// Input-referred offset σ (V) of a matched MOS pair (each W·L µm²) at gm/Id.
pub fn pair_offset(avt: f64, abeta: f64, gm_id: f64, wl: f64) -> f64 {
    (2.0 * (avt.powi(2) + (abeta / gm_id).powi(2)) / wl).sqrt()
}

impl Core {
    pub fn sigma(&self) -> Sigma {
        let v = vt(self.t_c);
        let i = self.i_unit;
        let g1 = 1.0 / self.r1;
        let g2 = 1.0 / self.r2;
        // VBE shift σ of a device of k units: VT σ(area)/√k.
        let d1 = v * NPN_AREA_SIGMA / self.q1_units.sqrt();
        let d2 = v * NPN_AREA_SIGMA / self.q2_units.sqrt();
        let npn = ((d1 * (g1 + g2)).powi(2) + (d2 * g1).powi(2)).sqrt() / i;
        let seg = RPPD_AR_UM / (self.r_w * self.r_l).sqrt();
        let (sr1, sr2) = (seg / self.r1_units.sqrt(), seg / self.r2_units.sqrt());
        let i_ctat = i - self.i_ptat;
        // R2 is two resistors (R2A, R2B) in parallel in effect: each side's own share
        let resistors = ((self.i_ptat * sr1).powi(2) + (i_ctat * sr2).powi(2) / 2.0).sqrt() / i;
        let vos = pair_offset(NMOS_AVT, NMOS_ABETA, self.mn_gm_id, self.mn_wl);
        let mn_pair = vos * g1 / i;
        let eps = pair_sigma(PMOS_AVT, PMOS_ABETA, self.mp_gm_id, self.mp_wl);
        let feed = v * eps * i / self.i_ptat * (g1 + g2) / i;
        let core = (npn.powi(2) + resistors.powi(2) + mn_pair.powi(2) + feed.powi(2)).sqrt();
        let total = (core.powi(2) + eps.powi(2)).sqrt();
        Sigma {
            npn,
            resistors,
            mn_pair,
            feed,
            core,
            branch_unit: eps,
            total,
        }
    }

    /// Q1 units (Q2 = ratio x Q1) that bring the core's σ under `max_core`, the other parts as
    /// they are; None past `max_units`.
    pub fn q1_units_for(&self, ratio: f64, max_core: f64, max_units: u32) -> Option<u32> {
        (1..=max_units).find(|&k| {
            let c = Core {
                q1_units: k as f64,
                q2_units: ratio * k as f64,
                ..*self
            };
            c.sigma().core <= max_core
        })
    }
}

/// The largest core σ that keeps every branch of `runs` Monte Carlo runs within `lo..hi` (A)
/// with `spare` (A) to spare, given the nominal extremes over the corners (`i_lo`, `i_hi`): the
/// core moves all branches of a run together, so its extreme over `runs` runs is about
/// `z` σ (2.4 for 64 runs); the branch units add `z_b` σ of their own.
pub fn core_budget(i_lo: f64, i_hi: f64, lo: f64, hi: f64, spare: f64, z: f64) -> f64 {
    let up = (hi - spare - i_hi) / i_hi;
    let down = (i_lo - (lo + spare)) / i_lo;
    up.min(down) / z
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_npn_pair_dominates_the_signed_off_core() {
        let s = signed_off().sigma();
        assert!(
            s.npn > 3.0 * s.mn_pair.max(s.resistors).max(s.feed),
            "{s:?}"
        );
        // 4:32 (issue 15): about 1 %, half the 1:8 core's 2 %
        assert!((0.008..0.015).contains(&s.core), "{s:?}");
    }

    #[test]
    fn more_units_shrink_the_npn_share_as_one_over_root_k() {
        let one_to_eight = Core {
            q1_units: 1.0,
            q2_units: 8.0,
            ..signed_off()
        };
        let (a, b) = (one_to_eight.sigma().npn, signed_off().sigma().npn);
        assert!((a / b - 2.0).abs() < 1e-9);
        // with R2 at 26 units the 1.1 % budget of the 1:8 core asks 5 units of Q1; the cell
        // takes 4 (a 2 x 18 grid) and its hand σ is held above
        assert_eq!(one_to_eight.q1_units_for(8.0, 0.011, 16), Some(5));
    }
}
