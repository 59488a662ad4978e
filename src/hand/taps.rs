//! Tap and well resistances from drawn geometry, for the lumped pnpn latch-up model.
//!
//! Sources: substrate resistivity RSBLK 50 Ω·cm (37.5 to 62.5; process spec §2.13, p. 14);
//! contact resistance RCM1PSD/RCM1NSD 17 Ω per contact (§2.14, p. 15). The kit documents give no
//! NWell sheet resistance (process spec §2.13 and the model files were searched); the NWell
//! figure is therefore a stated assumption, `NWELL_RSH_ASSUMED`, swept by the latch-up bench.

pub const SUB_RHO_OHM_M: f64 = 0.50; // 50 Ω·cm
pub const CONTACT_OHM: f64 = 17.0;
/// Assumed NWell sheet resistance (Ω/sq): not in the kit documents; 1 kΩ/sq is typical of a
/// retrograde well in 130 nm processes. The latch-up bench sweeps it.
pub const NWELL_RSH_ASSUMED: f64 = 1000.0;

/// Resistance of `n` contacts in parallel.
pub fn contacts_r(n: usize) -> f64 {
    CONTACT_OHM / n.max(1) as f64
}

/// Substrate spreading resistance between two parallel stripes of length `l` (m), width `w`
/// (m), centre distance `d` (m), in a half-space of resistivity `rho`:
/// R = rho / (pi l) * ln(2 d / w)  (two half-cylinder spreading terms).
pub fn substrate_between_stripes(rho: f64, l: f64, w: f64, d: f64) -> f64 {
    rho / (std::f64::consts::PI * l) * (2.0 * d / w).ln()
}

/// Well resistance from the base region of the parasitic pnp to the NWell tie: a sheet of
/// `rsh` over distance `d` (m) along a stripe of length `l` (m).
pub fn well_between(rsh: f64, d: f64, l: f64) -> f64 {
    rsh * d / l
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn farther_taps_mean_more_resistance() {
        let near = substrate_between_stripes(SUB_RHO_OHM_M, 20e-6, 0.3e-6, 1e-6);
        let far = substrate_between_stripes(SUB_RHO_OHM_M, 20e-6, 0.3e-6, 10e-6);
        assert!(far > near && near > 0.0);
        assert!(
            well_between(NWELL_RSH_ASSUMED, 2e-6, 20e-6)
                < well_between(NWELL_RSH_ASSUMED, 4e-6, 20e-6)
        );
    }
}
