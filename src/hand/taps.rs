//! Tap and well resistances from drawn geometry, for the lumped pnpn latch-up model.
//!
//! Sources: substrate resistivity RSBLK 50 Ω·cm (37.5 to 62.5; process spec §2.13, p. 14);
//! contact resistance RCM1PSD/RCM1NSD 17 Ω per contact (§2.14, p. 15). The kit documents give no
//! NWell sheet resistance (process spec §2.13 and the model files were searched); the NWell
//! figure is therefore a stated assumption, `NWELL_RSH_ASSUMED`, swept by the latch-up bench.

use crate::prim::finger_diode::{DiodePolarity, FingerDiode};
use crate::prim::guard_ring::RingKind;
use crate::tech::{pSD_c1, Act_b, Cnt_a, Cnt_b1, Cnt_c, NW_b, NW_e, NW_f, Nm};

pub const SUB_RHO_OHM_M: f64 = 0.50; // 50 Ω·cm
pub const CONTACT_OHM: f64 = 17.0;
/// Assumed NWell sheet resistance (Ω/sq): not in the kit documents; 1 kΩ/sq is typical of a
/// retrograde well in 130 nm processes. The latch-up bench sweeps it.
pub const NWELL_RSH_ASSUMED: f64 = 1000.0;

/// Resistance used for "no such path" (no outer ring), Ω.
pub const R_OPEN: f64 = 1e9;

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
// The finger diodes' tap geometry and the tie, well and ring resistances of the latch-up path
// (src/hand/latchup.rs builds the lumped pnpn from them).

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

pub(crate) fn um(nm: Nm) -> f64 {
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
    pub(crate) fn outer_clearance_um(&self) -> f64 {
        let kind = if self.in_nwell {
            RingKind::Substrate
        } else {
            RingKind::Well
        };
        um(kind.clearance((self.tap_w_um * 1000.0).round() as Nm))
    }

    /// Distance from the outermost finger's edge to the inner ring's outer boundary, µm: the
    /// NWell edge of a p+ diode, the pSD edge of an n+ diode's p+ ring.
    pub(crate) fn inner_boundary_um(&self) -> f64 {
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
    pub(crate) fn edge_is_nwell(&self) -> bool {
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
