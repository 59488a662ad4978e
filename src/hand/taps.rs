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

// ---------------------------------------------------------------------------------------------
// The pnpn latch-up path of the pad cell (reference paper Fig. 2), from the drawn tap geometry.
// ---------------------------------------------------------------------------------------------
//
// The structure: a p+ finger diode in NWell (NWell tied by n+ teeth and an n+ ring) beside an n+
// finger diode in pwell (tied by p+ teeth and a p+ ring), each optionally inside an outer ring of
// the opposite tie type, `spacing` apart. Its parasitic pnpn:
//
// - pnp: p+ finger (emitter) / NWell (base) / p-substrate (collector). In a p-substrate twin-well
//   process this device is *vertical*; the kit has it measured as `pnpMPA` (p+ emitter in NWell,
//   n+ NWell ring, p+ substrate ring as collector), so its gain is a kit figure and it does not
//   depend on the diode-to-diode spacing (its base lies inside the p+ diode's own ring).
// - npn: n+ finger (emitter) / pwell-substrate (base) / the nearest NWell (collector). This is the
//   *lateral* device, and its base width is what the spacing sets: to the p+ diode's NWell, or,
//   when the n+ diode has its outer n+ ring, to that ring's NWell (which sinks the electrons it
//   collects straight to VDD instead of into the pnp's base).
// - Rw: NWell from under the p+ fingers to the n+ ties (shunts the pnp's emitter-base junction).
// - Rsub: pwell from under the n+ fingers to the p+ ties (shunts the npn's emitter-base junction).
// - Rlink: pwell from the NWell edge (where the pnp's collector current enters the surface
//   layer) to the n+ diode; Router: from the same place to the p+ diode's outer p+ ring.
//
// Sheet model: the pwell (everywhere outside NWell in SG13G2) and the NWell are sheets; no sheet
// resistance of either is in the kit documents, so both are stated assumptions swept by the
// bench. The kit's own tap model (ntap1/ptap1, `R = 1/(A/0.98 kΩ·µm² + P/0.98 kΩ·µm)`, xschem
// symbol and sg13g2_tech.json keys `ptap1_rpspec` = `ntap1_rpspec` = 0.980m) is consistent with a
// surface well of about 1 kΩ/sq seen over about 1 µm. The 50 Ω·cm bulk below adds a spreading
// path in parallel to Rsub (strip_pair_r); it is negligible at µm distances.

use crate::prim::finger_diode::{DiodePolarity, FingerDiode};
use crate::prim::guard_ring::RingKind;
use crate::tech::{pSD_c1, Act_b, Cnt_a, Cnt_b1, Cnt_c, NW_b, NW_e, NW_f, Nm};
use serde_json::{json, Value};

/// Assumed pwell sheet resistance (Ω/sq), the same kind of figure as `NWELL_RSH_ASSUMED` and
/// swept with it.
pub const PWELL_RSH_ASSUMED: f64 = 1000.0;
/// Kit tap perimeter figure (ntap1/ptap1 `rpspec`), Ω·µm: a cross-check of the well sheet.
pub const KIT_TAP_RPSPEC_OHM_UM: f64 = 980.0;
/// Kit tap area figure (ntap1/ptap1 `raspec`), Ω·µm².
pub const KIT_TAP_RASPEC_OHM_UM2: f64 = 980.0;
/// Vertical pnp gain, kit `pnpMPA` (sg13g2_hbt_mod.lib: `bf = 1.10*sgp_mpa_bf`, measured
/// p+/NWell/p-substrate device; sgp_mpa_bf = 1 in every cornerHBT section, MC sigma 7.9 %).
pub const BETA_PNP_KIT: f64 = 1.10;
/// Kit `pnpMPA`: saturation current per µm² of emitter (A) and high-injection knee per µm² (A).
pub const PNP_IS_PER_UM2: f64 = 1.660e-19;
pub const PNP_IKF_PER_UM2: f64 = 3e-4;
/// Kit `dantenna` area saturation current (n+/pwell, `darea` is), A per µm²: the npn's emitter.
pub const NPN_IS_PER_UM2: f64 = 2.315e-19;
/// NWell/pwell junction breakdown, V: kit `ddnwpsub` NWell edge with pwell abutting
/// (`dsubedge0_mod` bv = 13.54, diodes.lib). The DC trigger of the pnpn path.
pub const BV_NWELL_PWELL: f64 = 13.54;
/// Reference base width of the lateral npn gain law, µm.
pub const W_REF_UM: f64 = 2.0;
/// Resistance used for "no such path" (no outer ring), Ω.
pub const R_OPEN: f64 = 1e9;

/// The stated assumptions of the latch-up model; each is swept by the bench.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchupAssume {
    /// NWell sheet resistance, Ω/sq.
    pub nwell_rsh: f64,
    /// pwell sheet resistance, Ω/sq.
    pub pwell_rsh: f64,
    /// Lateral npn gain at base width `W_REF_UM` (the 1/W² law is scaled from it).
    pub beta_npn_ref: f64,
    /// Ceiling of the lateral npn gain (emitter-efficiency limit).
    pub beta_npn_max: f64,
    /// Vertical pnp gain.
    pub beta_pnp: f64,
    /// Fraction of the electrons injected by the n+ fingers that escape the n+ diode's outer n+
    /// (VDD) ring and reach the p+ diode's NWell. Measured maximum escape probability of an
    /// n-well guard ring in bulk (non-epi) CMOS: 1.8e-2 (IEEE abstract indexed at scilit.com,
    /// "n-well guard rings ... bulk CMOS 1.8E-02"); Quincke, ICMTS 1990, reports well guard rings
    /// raising the trigger current about 20x in non-epi material (escape ≈ 0.05).
    pub escape: f64,
    /// Factor on the kit pnpMPA's high-injection knee (per µm² of emitter): the kit device is
    /// 2 µm², perimeter-dominated; a wide finger may hold its gain to higher current densities.
    pub pnp_ikf_scale: f64,
}

impl LatchupAssume {
    pub fn to_json(&self) -> Value {
        json!({
            "nwell_rsh": self.nwell_rsh, "pwell_rsh": self.pwell_rsh,
            "beta_npn_ref": self.beta_npn_ref, "beta_npn_max": self.beta_npn_max,
            "w_ref_um": W_REF_UM, "beta_pnp": self.beta_pnp, "escape": self.escape,
            "pnp_ikf_scale": self.pnp_ikf_scale,
        })
    }

    /// The figures as stated: 1 kΩ/sq wells, kit pnp gain, npn gain 10 at 2 µm, escape 1.8 %.
    pub fn nominal() -> LatchupAssume {
        LatchupAssume {
            nwell_rsh: NWELL_RSH_ASSUMED,
            pwell_rsh: PWELL_RSH_ASSUMED,
            beta_npn_ref: 10.0,
            beta_npn_max: 100.0,
            beta_pnp: BETA_PNP_KIT,
            escape: 0.018,
            pnp_ikf_scale: 1.0,
        }
    }

    /// Every assumption at its latch-prone end: 3 kΩ/sq wells, npn gain x10 (capped at 200, the
    /// top of the paper's 100-200 for parasitic vertical gains), pnp gain 5 (4.5x the kit),
    /// pnp knee current x3, escape 10 %. The bench adds 125 °C on top (gains x2 by xtb = 2.44,
    /// sheets +30 %).
    pub fn pessimistic() -> LatchupAssume {
        LatchupAssume {
            nwell_rsh: 3000.0,
            pwell_rsh: 3000.0,
            beta_npn_ref: 100.0,
            beta_npn_max: 200.0,
            beta_pnp: 5.0,
            escape: 0.10,
            pnp_ikf_scale: 3.0,
        }
    }

    /// The other end: 0.5 kΩ/sq wells, npn gain x0.3, pnp gain 0.5, escape 0.5 %.
    pub fn optimistic() -> LatchupAssume {
        LatchupAssume {
            nwell_rsh: 500.0,
            pwell_rsh: 500.0,
            beta_npn_ref: 3.0,
            beta_npn_max: 100.0,
            beta_pnp: 0.5,
            escape: 0.005,
            pnp_ikf_scale: 1.0,
        }
    }
}

/// Tap geometry of one finger diode, in µm, as the latch-up model reads it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DiodeTaps {
    /// p+ fingers in NWell (`true`) or n+ fingers in pwell (`false`).
    pub in_nwell: bool,
    pub fingers: u32,
    /// Junction finger width and length, µm.
    pub w_um: f64,
    pub l_um: f64,
    /// Finger-to-tie space (teeth and ring), µm.
    pub gap_um: f64,
    /// Tie (tooth and ring) width, µm.
    pub tap_w_um: f64,
    /// Tie teeth between the fingers (the drawn layout has them).
    pub teeth: bool,
    /// Space from the finger array to the inner tie ring, µm (= `gap_um` as drawn).
    pub ring_gap_um: f64,
    /// Outer ring of the opposite tie type.
    pub outer_ring: bool,
    /// Measured on a drawn cell (hand::measured): the distance from the finger array to the
    /// nearest tie beside each of its long sides and beyond each of its ends (µm; infinite: no
    /// tie there), in place of a ring at `ring_gap_um` all round.
    pub sides_um: Option<[f64; 4]>,
}

fn um(nm: Nm) -> f64 {
    nm as f64 / 1000.0
}

impl DiodeTaps {
    /// The geometry the generator draws for `d` (FingerDiode::layout).
    pub fn from_diode(d: &FingerDiode) -> DiodeTaps {
        DiodeTaps {
            in_nwell: d.polarity == DiodePolarity::PPlusInNWell,
            fingers: d.fingers,
            w_um: um(d.w),
            l_um: um(d.l),
            gap_um: um(d.gap),
            tap_w_um: um(d.tap_w),
            teeth: true,
            ring_gap_um: um(d.gap),
            outer_ring: d.outer_ring,
            sides_um: None,
        }
    }

    /// Planted fault "taps moved away": teeth removed and the tie ring `dist_um` from the
    /// fingers; the outer ring kept or dropped as `outer_ring` says.
    pub fn taps_moved_away(&self, dist_um: f64, outer_ring: bool) -> DiodeTaps {
        DiodeTaps {
            teeth: false,
            ring_gap_um: dist_um,
            outer_ring,
            ..*self
        }
    }

    /// Width of the finger array (first finger's outer edge to the last's), µm.
    pub fn array_w_um(&self) -> f64 {
        let n = self.fingers as f64;
        n * self.w_um + (n - 1.0) * (2.0 * self.gap_um + self.tap_w_um)
    }

    /// Inner opening of the tie ring (width, height), µm.
    pub fn ring_inner_um(&self) -> (f64, f64) {
        (
            self.array_w_um() + 2.0 * self.ring_gap_um,
            self.l_um + 2.0 * self.ring_gap_um,
        )
    }

    /// Clearance of the outer ring's Activ from the inner ring's outer boundary (pSD of a p+
    /// ring, NWell of an n+ ring), µm: GuardRing::around with the tie width as content Metal1.
    fn outer_clearance_um(&self) -> f64 {
        let kind = if self.in_nwell {
            RingKind::Substrate
        } else {
            RingKind::Well
        };
        um(kind.clearance((self.tap_w_um * 1000.0).round() as Nm))
    }

    /// Distance from the outermost finger's edge to the inner ring's outer boundary, µm: the
    /// NWell edge of a p+ diode, the pSD edge of an n+ diode's p+ ring.
    fn inner_boundary_um(&self) -> f64 {
        let t = self.ring_gap_um + self.tap_w_um;
        if self.in_nwell {
            t + um(NW_e)
        } else {
            t + um(pSD_c1)
        }
    }

    /// Distance from the outermost finger's edge to the cell's outer edge, µm: an NWell edge
    /// (p+ diode without, n+ diode with outer ring) or a p+ Activ edge (the other two).
    pub fn boundary_um(&self) -> f64 {
        let b = self.inner_boundary_um();
        if !self.outer_ring {
            return if self.in_nwell { b } else { b - um(pSD_c1) };
        }
        let c = self.outer_clearance_um();
        if self.in_nwell {
            b + c + self.tap_w_um
        } else {
            b + c + self.tap_w_um + um(NW_e)
        }
    }

    /// Does the cell's outer edge consist of NWell?
    fn edge_is_nwell(&self) -> bool {
        self.in_nwell != self.outer_ring
    }

    /// Number of contacts on the ties (teeth and inner ring), one column per tie as drawn.
    pub fn tie_contacts(&self) -> usize {
        let pitch = um(Cnt_a + Cnt_b1);
        let per = |len: f64| (((len - 2.0 * um(Cnt_c) + um(Cnt_b1)) / pitch).floor()).max(0.0);
        let (wi, hi) = self.ring_inner_um();
        let t = self.tap_w_um;
        let ring = 2.0 * per(wi + 2.0 * t) + 2.0 * per(hi - 0.26);
        let teeth = if self.teeth {
            (self.fingers as f64 - 1.0) * per(hi - 0.26)
        } else {
            0.0
        };
        (ring + teeth) as usize
    }

    /// Sheet resistance (Ω) from under the fingers to the ties in a well of sheet `rsh` (Ω/sq):
    /// each block (one finger with teeth, the whole array without) conducts from its centre line
    /// to the ties on its long sides, `rsh (B/2 + d) / L` per side, and from its centre across to
    /// the ring at its ends, `rsh (L/2 + d) / B` per end, all in parallel; B the block width, d
    /// its space to the tie, L its length. The centre-line injection is conservative (uniform
    /// injection would give about a third of the inner term). Contacts in series.
    pub fn tie_sheet_r(&self, rsh: f64) -> f64 {
        let l = self.l_um;
        let (blocks, b, d_side) = if self.teeth {
            (self.fingers as f64, self.w_um, self.gap_um)
        } else {
            (1.0, self.array_w_um(), self.ring_gap_um)
        };
        let d_end = self.ring_gap_um;
        let g = match self.sides_um {
            None => blocks * (2.0 * l / (b / 2.0 + d_side) + 2.0 * b / (l / 2.0 + d_end)),
            // Measured: the teeth between the fingers as drawn, each outer side and each end to
            // its own nearest tie, none where there is none.
            Some([s0, s1, e0, e1]) => {
                let side = |d: f64| {
                    if d.is_finite() {
                        l / (b / 2.0 + d)
                    } else {
                        0.0
                    }
                };
                let end = |d: f64| {
                    if d.is_finite() {
                        b / (l / 2.0 + d)
                    } else {
                        0.0
                    }
                };
                let inner = if self.teeth {
                    2.0 * (blocks - 1.0) * l / (b / 2.0 + self.gap_um)
                } else {
                    0.0
                };
                inner + side(s0) + side(s1) + blocks * (end(e0) + end(e1))
            }
        } / rsh;
        if g <= 0.0 {
            return R_OPEN;
        }
        1.0 / g + contacts_r(self.tie_contacts())
    }

    /// Distance to the nearest tie around the array (µm): the ring's, or the nearest measured.
    pub fn nearest_tie_um(&self) -> f64 {
        match self.sides_um {
            Some(s) => s.iter().copied().fold(f64::INFINITY, f64::min),
            None => self.ring_gap_um,
        }
    }
}

/// Spreading resistance between two parallel strips on a half-space of resistivity `rho` (Ω·m):
/// strips of widths `a` and `b` (m), length `l` (m), centre distance `d` (m). Each strip is an
/// equipotential half-cylinder of equivalent radius w/4; a half-cylinder carrying current I over
/// length l has potential (rho I / (pi l)) ln(r) so R = rho/(pi l) [ln(4d/a) + ln(4d/b)].
/// (`substrate_between_stripes` above keeps one spreading term only.)
pub fn strip_pair_r(rho: f64, l: f64, a: f64, b: f64, d: f64) -> f64 {
    rho / (std::f64::consts::PI * l) * ((4.0 * d / a).ln().max(0.0) + (4.0 * d / b).ln().max(0.0))
}

/// Rw: NWell from under the p+ fingers of `p` to its n+ ties, Ω.
pub fn well_tie_r(p: &DiodeTaps, nwell_rsh: f64) -> f64 {
    p.tie_sheet_r(nwell_rsh)
}

/// Rsub: pwell from under the n+ fingers of `n` to its p+ ties, Ω: the pwell sheet in parallel
/// with the 50 Ω·cm bulk spreading path (strip_pair_r, each finger to a tie on both sides).
pub fn substrate_tie_r(n: &DiodeTaps, pwell_rsh: f64) -> f64 {
    let sheet = n.tie_sheet_r(pwell_rsh) - contacts_r(n.tie_contacts());
    let (blocks, b, d) = if n.teeth {
        (n.fingers as f64, n.w_um, n.gap_um)
    } else {
        (1.0, n.array_w_um(), n.nearest_tie_um())
    };
    if !d.is_finite() || sheet >= R_OPEN {
        return R_OPEN;
    }
    let c = (b / 2.0 + d + n.tap_w_um / 2.0) * 1e-6;
    let bulk =
        strip_pair_r(SUB_RHO_OHM_M, n.l_um * 1e-6, b * 1e-6, n.tap_w_um * 1e-6, c) / (2.0 * blocks);
    1.0 / (1.0 / sheet + 1.0 / bulk) + contacts_r(n.tie_contacts())
}

/// Router: pwell from the p+ diode's NWell edge to its outer p+ (VSS) ring, Ω: a sheet from the
/// NWell perimeter over the clearance plus half the ring, contacts in series. `R_OPEN` without
/// the ring (no other tie assumed: conservative).
pub fn outer_ring_r(p: &DiodeTaps, pwell_rsh: f64) -> f64 {
    if !p.outer_ring {
        return R_OPEN;
    }
    let (wi, hi) = p.ring_inner_um();
    let grow = 2.0 * (p.tap_w_um + um(NW_e));
    let perim = 2.0 * (wi + hi + 2.0 * grow);
    let d = p.outer_clearance_um() + p.tap_w_um / 2.0;
    let n = (perim / um(Cnt_a + Cnt_b1)).floor() as usize;
    pwell_rsh * d / perim + contacts_r(n)
}

/// Smallest diode-to-diode spacing the rules allow between the two cells' outer edges, µm:
/// NWell to p+ tie NW.f; NWell to NWell NW.b; p+ tie to p+ tie Act.b.
pub fn min_spacing_um(n: &DiodeTaps, p: &DiodeTaps) -> f64 {
    match (n.edge_is_nwell(), p.edge_is_nwell()) {
        (true, true) => um(NW_b),
        (false, false) => um(Act_b),
        _ => um(NW_f),
    }
}

/// Lateral bipolar gain against base width `w_um`: beta = beta_ref (W_REF / W)², capped at
/// `beta_max`. The 1/W² is the base-transport term of a diffusion-limited base (Sze: the
/// transport factor's defect 1 - alpha_T = W²/(2 L²), so beta ≈ 2 L²/W² once emitter efficiency is
/// not the limit); the electron diffusion length in a 50 Ω·cm substrate (≈100 µm) is far above
/// any spacing here, so the law holds over the sweep. Its scale (beta_ref at 2 µm) is not a kit
/// figure: an assumption swept x0.3 to x10.
pub fn lateral_beta(w_um: f64, beta_ref: f64, beta_max: f64) -> f64 {
    (beta_ref * (W_REF_UM / w_um.max(1e-3)).powi(2)).min(beta_max)
}

/// Open-base sustaining voltage of a single parasitic npn whose collector junction avalanches
/// at `bv` (V): BVCEO = BVCBO / (1 + beta)^(1/n), Miller's multiplication exponent `n` (about 4
/// for an n+/p emitter in silicon, 2 to 6 in the literature). Not part of the lumped pnpn: a
/// bound on the one-transistor snapback the bench's avalanche diode does not model. A shunted
/// base (Rsub) holds it higher, towards `bv`.
pub fn bvceo_estimate(bv: f64, beta: f64, n: f64) -> f64 {
    bv / (1.0 + beta).powf(1.0 / n)
}

/// The two diodes of the pnpn path and their spacing.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LatchupGeom {
    /// The n+ diode (n+ fingers in pwell).
    pub n: DiodeTaps,
    /// The p+ diode (p+ fingers in NWell).
    pub p: DiodeTaps,
    /// Space between the two cells' outer edges, µm.
    pub spacing_um: f64,
}

impl LatchupGeom {
    pub fn new(n: &FingerDiode, p: &FingerDiode, spacing_um: f64) -> LatchupGeom {
        assert_eq!(n.polarity, DiodePolarity::NPlusInPSub);
        assert_eq!(p.polarity, DiodePolarity::PPlusInNWell);
        LatchupGeom {
            n: DiodeTaps::from_diode(n),
            p: DiodeTaps::from_diode(p),
            spacing_um,
        }
    }

    /// Base width of the npn that feeds the pnp's base, µm: from the outermost n+ finger's edge
    /// to the n+ diode's own outer NWell ring when it has one (only the `escape` fraction of
    /// what that ring's NWell would collect goes on to the p+ diode), else to the p+ diode's
    /// NWell across the spacing.
    pub fn npn_base_um(&self) -> f64 {
        if self.n.outer_ring {
            self.n.inner_boundary_um() + self.n.outer_clearance_um() - um(NW_e)
        } else {
            let beyond = if self.p.outer_ring {
                self.p.boundary_um() - self.p.inner_boundary_um()
            } else {
                0.0
            };
            self.n.boundary_um() + self.spacing_um + beyond
        }
    }

    /// Rlink: pwell sheet from the p+ diode's NWell edge to the n+ diode's outermost finger,
    /// over the facing length (the shorter finger length: conservative, no fringe), Ω. The
    /// n+ diode's outer NWell ring, which cuts the pwell, is ignored (conservative: the real
    /// path then runs through the 50 Ω·cm bulk under it, tens of kΩ).
    pub fn link_r(&self, pwell_rsh: f64) -> f64 {
        pwell_rsh * self.link_um() / self.n.l_um.min(self.p.l_um)
    }

    /// Rlink's length: the p+ diode's NWell edge to the n+ diode's outermost finger, µm.
    pub fn link_um(&self) -> f64 {
        (self.p.boundary_um() - self.p.inner_boundary_um()) + self.spacing_um + self.n.boundary_um()
    }
}

/// Every figure of the lumped Fig. 2 circuit at one spacing.
#[derive(Clone, Debug, PartialEq)]
pub struct LatchupRow {
    pub spacing_um: f64,
    /// pnp base shunt (NWell to n+ ties), Ω.
    pub rw: f64,
    /// npn base shunt (pwell to p+ ties), Ω.
    pub rsub: f64,
    /// pwell from the NWell edge to the n+ diode, Ω.
    pub rlink: f64,
    /// pwell from the NWell edge to the p+ diode's outer ring, Ω (`R_OPEN` if none).
    pub router: f64,
    pub beta_pnp: f64,
    /// Lateral npn gain at `npn_base_um`.
    pub beta_npn: f64,
    pub npn_base_um: f64,
    /// Fraction of the npn's collector current that reaches the pnp's base.
    pub escape: f64,
    /// pnp high-injection knee per µm² of emitter, A.
    pub pnp_ikf_per_um2: f64,
    /// Emitter areas (µm²): all p+ fingers, all n+ fingers.
    pub area_p_um2: f64,
    pub area_n_um2: f64,
}

impl LatchupRow {
    /// The placeholders of sim/pad33/latchup.sp and their values.
    pub fn spice_params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("RW", format!("{:.6e}", self.rw)),
            ("RSUB", format!("{:.6e}", self.rsub)),
            ("RLINK", format!("{:.6e}", self.rlink)),
            ("ROUTER", format!("{:.6e}", self.router)),
            ("BF_PNP", format!("{:.6e}", self.beta_pnp)),
            ("BF_NPN", format!("{:.6e}", self.beta_npn)),
            ("ESC", format!("{:.6e}", self.escape)),
            ("IKF_P", format!("{:.6e}", self.pnp_ikf_per_um2)),
            ("AREA_P", format!("{:.6e}", self.area_p_um2)),
            ("AREA_N", format!("{:.6e}", self.area_n_um2)),
        ]
    }

    pub fn to_json(&self) -> Value {
        json!({
            "spacing_um": self.spacing_um, "rw": self.rw, "rsub": self.rsub,
            "rlink": self.rlink, "router": self.router,
            "beta_pnp": self.beta_pnp, "beta_npn": self.beta_npn,
            "npn_base_um": self.npn_base_um, "escape": self.escape,
            "pnp_ikf_per_um2": self.pnp_ikf_per_um2,
            "area_p_um2": self.area_p_um2, "area_n_um2": self.area_n_um2,
        })
    }
}

/// The lumped circuit's figures for one geometry under one set of assumptions.
pub fn latchup_row(g: &LatchupGeom, a: &LatchupAssume) -> LatchupRow {
    row_from(&g.n, &g.p, g.spacing_um, g.npn_base_um(), g.link_um(), a)
}

/// The lumped circuit's figures from the two diodes' taps, the spacing, the npn's base and the
/// pwell link's length (µm): from the fields (`latchup_row`) or measured on a drawn cell
/// (`hand::measured`).
pub fn row_from(
    n: &DiodeTaps,
    p: &DiodeTaps,
    spacing_um: f64,
    npn_base_um: f64,
    link_um: f64,
    a: &LatchupAssume,
) -> LatchupRow {
    LatchupRow {
        spacing_um,
        rw: well_tie_r(p, a.nwell_rsh),
        rsub: substrate_tie_r(n, a.pwell_rsh),
        rlink: a.pwell_rsh * link_um / n.l_um.min(p.l_um),
        router: outer_ring_r(p, a.pwell_rsh),
        beta_pnp: a.beta_pnp,
        beta_npn: lateral_beta(npn_base_um, a.beta_npn_ref, a.beta_npn_max),
        npn_base_um,
        escape: if n.outer_ring { a.escape } else { 1.0 },
        pnp_ikf_per_um2: PNP_IKF_PER_UM2 * a.pnp_ikf_scale,
        area_p_um2: p.fingers as f64 * p.w_um * p.l_um,
        area_n_um2: n.fingers as f64 * n.w_um * n.l_um,
    }
}

/// The spacing sweep from a rule minimum: the minimum, then 0.5, 1, 2, 5 and 10 µm above it.
pub fn spacing_sweep_um(min: f64) -> Vec<f64> {
    let mut v = vec![min];
    v.extend(
        [0.5, 1.0, 2.0, 5.0, 10.0]
            .iter()
            .copied()
            .filter(|s| *s > min),
    );
    v
}

/// The spacing sweep of two diodes: the rule minimum, then 0.5, 1, 2, 5 and 10 µm.
pub fn default_spacings_um(n: &FingerDiode, p: &FingerDiode) -> Vec<f64> {
    let g = LatchupGeom::new(n, p, 0.0);
    spacing_sweep_um(min_spacing_um(&g.n, &g.p))
}

/// The latch-up table of two drawn diodes over `spacings_um`.
pub fn latchup_table(
    n: &FingerDiode,
    p: &FingerDiode,
    spacings_um: &[f64],
    a: &LatchupAssume,
) -> Vec<LatchupRow> {
    spacings_um
        .iter()
        .map(|s| latchup_row(&LatchupGeom::new(n, p, *s), a))
        .collect()
}

/// The same table with the planted fault "taps moved away" applied to both diodes: teeth
/// removed and tie rings `dist_um` from the fingers (Rw, Rsub from that geometry), while the
/// fingers keep their places, so the npn's base width and the pwell link are the drawn ones;
/// the outer rings are kept (`outer_rings`) or dropped with the taps (their room then widens
/// the finger-to-NWell distance). Rows keep the drawn spacing.
pub fn latchup_table_taps_moved(
    n: &FingerDiode,
    p: &FingerDiode,
    spacings_um: &[f64],
    a: &LatchupAssume,
    dist_um: f64,
    outer_rings: bool,
) -> Vec<LatchupRow> {
    spacings_um
        .iter()
        .map(|s| {
            let mut g = LatchupGeom::new(n, p, *s);
            if !outer_rings {
                // The outer rings go, the fingers stay: the room the rings took joins the spacing.
                let (bn, bp) = (g.n.boundary_um(), g.p.boundary_um());
                g.n.outer_ring = false;
                g.p.outer_ring = false;
                g.spacing_um += bn - g.n.boundary_um() + bp - g.p.boundary_um();
            }
            let mut row = latchup_row(&g, a);
            row.spacing_um = *s;
            row.rw = well_tie_r(&g.p.taps_moved_away(dist_um, g.p.outer_ring), a.nwell_rsh);
            row.rsub = substrate_tie_r(&g.n.taps_moved_away(dist_um, g.n.outer_ring), a.pwell_rsh);
            row
        })
        .collect()
}

/// The pad cell's planned primary diodes (hand::choice: 2 x 20 µm fingers, `fingers` of them,
/// one-contact ties at the minimum gap, outer rings as the pad cell draws them).
pub fn planned_pad_diodes(fingers: u32, outer_ring: bool) -> (FingerDiode, FingerDiode) {
    let tap = crate::prim::draw::CONTACT_STRIP_W;
    let mk = |pol| FingerDiode {
        outer_ring,
        ..FingerDiode::new(pol, fingers, 2_000, 20_000, tap)
    };
    (
        mk(DiodePolarity::NPlusInPSub),
        mk(DiodePolarity::PPlusInNWell),
    )
}

/// JSON for `olguard hand`: the table at the nominal and pessimistic assumptions and the fault.
pub fn latchup_report(n: &FingerDiode, p: &FingerDiode) -> Value {
    let s = default_spacings_um(n, p);
    let rows = |a: &LatchupAssume| -> Vec<Value> {
        latchup_table(n, p, &s, a)
            .iter()
            .map(LatchupRow::to_json)
            .collect()
    };
    // The planted fault, at the assumptions the row is signed off at (the pessimistic end).
    let fault: Vec<Value> =
        latchup_table_taps_moved(n, p, &s, &LatchupAssume::pessimistic(), 20.0, false)
            .iter()
            .map(LatchupRow::to_json)
            .collect();
    json!({
        "min_spacing_um": s[0],
        "nominal": rows(&LatchupAssume::nominal()),
        "pessimistic": rows(&LatchupAssume::pessimistic()),
        "taps_moved_20um_no_outer": fault,
        "bv_nwell_pwell": BV_NWELL_PWELL,
        "assumptions": {
            "nominal": LatchupAssume::nominal().to_json(),
            "pessimistic": LatchupAssume::pessimistic().to_json(),
        },
    })
}

#[cfg(test)]
mod latchup_tests {
    use super::*;
    use crate::prim::Primitive;

    fn pair(outer: bool) -> (FingerDiode, FingerDiode) {
        planned_pad_diodes(2, outer)
    }

    #[test]
    fn boundaries_match_the_drawn_layout() {
        for outer in [false, true] {
            let (n, p) = pair(outer);
            for d in [&n, &p] {
                let t = DiodeTaps::from_diode(d);
                let lay = d.layout();
                let bb = lay.bbox().unwrap();
                let f0 = d.finger_rects()[0];
                let drawn = um(f0.x0 - bb.x0);
                // A p+ Activ edge is the boundary; the drawn box adds its pSD enclosure.
                let extra = if t.edge_is_nwell() { 0.0 } else { um(pSD_c1) };
                assert!(
                    (drawn - t.boundary_um() - extra).abs() < 1e-9,
                    "{}: drawn {drawn}, model {}",
                    d.cell_name(),
                    t.boundary_um()
                );
            }
        }
    }

    #[test]
    fn resistances_grow_with_tie_distance_and_sheet() {
        let (n, p) = pair(true);
        let (tn, tp) = (DiodeTaps::from_diode(&n), DiodeTaps::from_diode(&p));
        let mut last = (0.0, 0.0);
        for d in [0.5, 2.0, 5.0, 10.0, 20.0] {
            let rw = well_tie_r(&tp.taps_moved_away(d, true), 1000.0);
            let rs = substrate_tie_r(&tn.taps_moved_away(d, true), 1000.0);
            assert!(rw > last.0 && rs > last.1, "{d}: {rw} {rs}");
            last = (rw, rs);
        }
        assert!(well_tie_r(&tp, 3000.0) > well_tie_r(&tp, 1000.0));
        // Teeth at the minimum gap beat the ring alone at the same gap.
        assert!(well_tie_r(&tp, 1000.0) < well_tie_r(&tp.taps_moved_away(tp.gap_um, true), 1000.0));
        // Drawn: tens of ohms; moved 20 µm: about 30x more.
        let rw = well_tie_r(&tp, 1000.0);
        assert!(rw > 1.0 && rw < 50.0, "{rw}");
        assert!(well_tie_r(&tp.taps_moved_away(20.0, false), 1000.0) > 20.0 * rw);
        // The pwell sheet dominates the 50 Ω·cm bulk in parallel with it.
        let sheet_only = tn.tie_sheet_r(1000.0);
        let rs = substrate_tie_r(&tn, 1000.0);
        assert!(
            rs < sheet_only && rs > 0.8 * sheet_only,
            "{rs} {sheet_only}"
        );
    }

    #[test]
    fn kit_tap_figure_agrees_with_the_assumed_sheet_in_scale() {
        // ntap1/ptap1 perimeter term for a tie of the drawn length against the sheet model
        // of one side of one finger: same order of magnitude.
        let (_, p) = pair(false);
        let t = DiodeTaps::from_diode(&p);
        let kit = KIT_TAP_RPSPEC_OHM_UM / (2.0 * (t.l_um + t.tap_w_um));
        let sheet = NWELL_RSH_ASSUMED * (t.w_um / 2.0 + t.gap_um) / t.l_um;
        assert!(kit / sheet > 0.2 && kit / sheet < 5.0, "{kit} {sheet}");
    }

    #[test]
    fn strip_pair_has_both_spreading_terms() {
        let one = substrate_between_stripes(SUB_RHO_OHM_M, 20e-6, 0.3e-6, 2e-6);
        let two = strip_pair_r(SUB_RHO_OHM_M, 20e-6, 0.3e-6, 0.3e-6, 2e-6);
        assert!(two > 1.5 * one);
        assert!(
            strip_pair_r(0.5, 20e-6, 1e-6, 1e-6, 4e-6) > strip_pair_r(0.5, 20e-6, 1e-6, 1e-6, 2e-6)
        );
    }

    #[test]
    fn lateral_beta_falls_as_one_over_w_squared() {
        assert!((lateral_beta(2.0, 10.0, 100.0) - 10.0).abs() < 1e-12);
        assert!((lateral_beta(4.0, 10.0, 100.0) - 2.5).abs() < 1e-12);
        assert_eq!(lateral_beta(0.1, 10.0, 100.0), 100.0);
        let mut last = f64::INFINITY;
        for w in [0.5, 1.0, 2.0, 5.0, 10.0] {
            let b = lateral_beta(w, 10.0, 1e9);
            assert!(b < last);
            last = b;
        }
    }

    #[test]
    fn report_has_the_sweep_and_the_fault() {
        let (n, p) = pair(true);
        let v = latchup_report(&n, &p);
        assert_eq!(v["nominal"].as_array().unwrap().len(), 6);
        assert!(v["taps_moved_20um_no_outer"][0]["rw"].as_f64().unwrap() > 100.0);
        assert_eq!(v["assumptions"]["nominal"]["beta_pnp"], BETA_PNP_KIT);
    }

    #[test]
    fn open_base_snapback_falls_with_gain() {
        assert!((bvceo_estimate(13.54, 0.0, 4.0) - 13.54).abs() < 1e-12);
        assert!(bvceo_estimate(13.54, 50.0, 4.0) < bvceo_estimate(13.54, 5.0, 4.0));
        // The pessimistic npn gain (200) at the kit's NWell/pwell avalanche: still above 3.3 V.
        assert!(bvceo_estimate(BV_NWELL_PWELL, 200.0, 4.0) > 3.3);
    }

    #[test]
    fn spacing_sweep_starts_at_the_rule_and_widens_the_base() {
        for outer in [false, true] {
            let (n, p) = pair(outer);
            let s = default_spacings_um(&n, &p);
            assert!(s.len() >= 5);
            assert!((s[0] - um(NW_f)).abs() < 1e-12, "{s:?}");
            let rows = latchup_table(&n, &p, &s, &LatchupAssume::nominal());
            for w in rows.windows(2) {
                assert!(w[1].rlink > w[0].rlink);
                if outer {
                    // The outer n+ ring is the collector: spacing does not change the base.
                    assert_eq!(w[1].beta_npn, w[0].beta_npn);
                } else {
                    assert!(w[1].npn_base_um > w[0].npn_base_um);
                    assert!(w[1].beta_npn <= w[0].beta_npn);
                }
            }
            assert!(rows.iter().all(|r| r.rw > 0.0 && r.rsub > 0.0));
            if outer {
                assert!(rows[0].router < 10.0 && rows[0].escape < 0.05);
            } else {
                assert_eq!(rows[0].router, R_OPEN);
                assert_eq!(rows[0].escape, 1.0);
            }
        }
    }

    #[test]
    fn moving_the_taps_away_raises_both_shunts() {
        let (n, p) = pair(true);
        let s = default_spacings_um(&n, &p);
        let a = LatchupAssume::nominal();
        let ok = latchup_table(&n, &p, &s, &a);
        let bad = latchup_table_taps_moved(&n, &p, &s, &a, 20.0, false);
        for (o, b) in ok.iter().zip(&bad) {
            assert!(b.rw > 20.0 * o.rw && b.rsub > 20.0 * o.rsub);
        }
    }

    /// `cargo test --release hand::taps::latchup_tests::print_table -- --ignored --nocapture`
    /// prints the figures the latch-up bench is filled from.
    /// The assumption sets the bench runs: the three named ones, then one assumption at a time
    /// from nominal.
    fn assumption_sets() -> Vec<(String, LatchupAssume)> {
        let nom = LatchupAssume::nominal();
        let mut v = vec![
            ("nominal".to_string(), nom),
            ("pessimistic".to_string(), LatchupAssume::pessimistic()),
            ("optimistic".to_string(), LatchupAssume::optimistic()),
        ];
        for r in [500.0, 2000.0, 3000.0] {
            v.push((
                format!("rsh={r}"),
                LatchupAssume {
                    nwell_rsh: r,
                    pwell_rsh: r,
                    ..nom
                },
            ));
        }
        for b in [3.0, 30.0, 100.0] {
            v.push((
                format!("bn_ref={b}"),
                LatchupAssume {
                    beta_npn_ref: b,
                    beta_npn_max: 200.0,
                    ..nom
                },
            ));
        }
        for b in [0.5, 2.5, 5.0] {
            v.push((format!("bp={b}"), LatchupAssume { beta_pnp: b, ..nom }));
        }
        for e in [0.005, 0.05, 0.1, 0.3, 1.0] {
            v.push((format!("esc={e}"), LatchupAssume { escape: e, ..nom }));
        }
        for k in [3.0, 10.0] {
            v.push((
                format!("ikf_x{k}"),
                LatchupAssume {
                    pnp_ikf_scale: k,
                    ..nom
                },
            ));
        }
        v
    }

    /// `cargo test --release hand::taps::latchup_tests::print_table -- --ignored --nocapture`
    /// prints the figures the latch-up bench is filled from, as one JSON line.
    #[test]
    #[ignore]
    fn print_table() {
        let params = |r: &LatchupRow| {
            r.spice_params()
                .into_iter()
                .collect::<std::collections::BTreeMap<_, _>>()
        };
        let mut out = vec![];
        for outer in [true, false] {
            let (n, p) = pair(outer);
            let s = default_spacings_um(&n, &p);
            for (name, a) in assumption_sets() {
                for r in latchup_table(&n, &p, &s, &a) {
                    out.push(json!({"outer": outer, "case": name, "row": r.to_json(), "params": params(&r)}));
                }
                for dist in [5.0, 10.0, 20.0] {
                    for keep in [true, false] {
                        if keep && !outer {
                            continue;
                        }
                        for r in latchup_table_taps_moved(&n, &p, &s, &a, dist, keep) {
                            out.push(json!({"outer": outer, "case": name,
                                "fault": {"dist_um": dist, "outer_kept": keep},
                                "row": r.to_json(), "params": params(&r)}));
                        }
                    }
                }
            }
        }
        println!("LATCHUP_JSON {}", serde_json::to_string(&out).unwrap());
    }
}
