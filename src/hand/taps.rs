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

/// Substrate resistance from the junction fingers of an n+ finger diode to its p+ ties, from
/// the drawn geometry: each finger sees a tie stripe on both sides (teeth or the ring), all in
/// parallel. Lengths in µm, result in Ω.
pub fn finger_diode_substrate_r(
    fingers: u32,
    w_um: f64,
    l_um: f64,
    gap_um: f64,
    tap_w_um: f64,
) -> f64 {
    let d = (w_um / 2.0 + gap_um + tap_w_um / 2.0) * 1e-6;
    let one_side =
        substrate_between_stripes(SUB_RHO_OHM_M, l_um * 1e-6, tap_w_um.min(w_um) * 1e-6, d);
    one_side / (2.0 * fingers as f64)
}

#[cfg(test)]
mod geometry_tests {
    use super::*;

    #[test]
    fn more_fingers_and_closer_taps_lower_the_substrate_resistance() {
        let base = finger_diode_substrate_r(2, 2.0, 20.0, 0.22, 0.3);
        assert!(finger_diode_substrate_r(4, 2.0, 20.0, 0.22, 0.3) < base);
        assert!(finger_diode_substrate_r(2, 2.0, 20.0, 2.0, 0.3) > base);
        assert!(base > 1.0 && base < 1e5, "{base}");
    }
}
