//! The pnpn latch-up path of the pad cell (reference paper Fig. 2), from the drawn tap geometry.
//!
//! The structure: a p+ finger diode in NWell (NWell tied by n+ teeth and an n+ ring) beside an n+
//! finger diode in pwell (tied by p+ teeth and a p+ ring), each optionally inside an outer ring of
//! the opposite tie type, `spacing` apart. Its parasitic pnpn:
//!
//! - pnp: p+ finger (emitter) / NWell (base) / p-substrate (collector). In a p-substrate twin-well
//!   process this device is *vertical*; the kit has it measured as `pnpMPA` (p+ emitter in NWell,
//!   n+ NWell ring, p+ substrate ring as collector), so its gain is a kit figure and it does not
//!   depend on the diode-to-diode spacing (its base lies inside the p+ diode's own ring).
//! - npn: n+ finger (emitter) / pwell-substrate (base) / the nearest NWell (collector). This is the
//!   *lateral* device, and its base width is what the spacing sets: to the p+ diode's NWell, or,
//!   when the n+ diode has its outer n+ ring, to that ring's NWell (which sinks the electrons it
//!   collects straight to VDD instead of into the pnp's base).
//! - Rw: NWell from under the p+ fingers to the n+ ties (shunts the pnp's emitter-base junction).
//! - Rsub: pwell from under the n+ fingers to the p+ ties (shunts the npn's emitter-base junction).
//! - Rlink: pwell from the NWell edge (where the pnp's collector current enters the surface
//!   layer) to the n+ diode; Router: from the same place to the p+ diode's outer p+ ring.
//!
//! Sheet model: the pwell (everywhere outside NWell in SG13G2) and the NWell are sheets; no sheet
//! resistance of either is in the kit documents, so both are stated assumptions swept by the
//! bench. The kit's own tap model (ntap1/ptap1, `R = 1/(A/0.98 kΩ·µm² + P/0.98 kΩ·µm)`, xschem
//! symbol and sg13g2_tech.json keys `ptap1_rpspec` = `ntap1_rpspec` = 0.980m) is consistent with a
//! surface well of about 1 kΩ/sq seen over about 1 µm. The 50 Ω·cm bulk below adds a spreading
//! path in parallel to Rsub (strip_pair_r); it is negligible at µm distances.

use super::taps::*;
use crate::prim::finger_diode::{DiodePolarity, FingerDiode};
use crate::tech::NW_e;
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
mod tests;
