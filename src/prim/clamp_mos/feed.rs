//! The rail clamp's strap mesh (`ClampMos::strap_mesh`) and the IR drop along its rails and
//! columns, with and without it.
//!
//! Without the mesh each rail is Metal2 + Metal3, fed from one end only (drain rails from the
//! drain bar on the right, source rails from the source bar on the left): the finger at the
//! rail's far end sees the rail's whole length. With it every rail is stacked up to Metal5
//! (Metal4 from its bar to its far end, Metal5 over the array, Via3 and Via4 all along) and,
//! where the rail pitch holds TM1.a and TM1.b, a TopMetal1 strap as wide as the pitch allows
//! lies over it, TopVia1 all along: the rail's sheet resistance falls from two 0.088 Ω/sq layers
//! to four of them plus a 0.018 Ω/sq strap several times the rail's width. Drain and source
//! straps lie over their own rails, side by side (TM1.b), and never cross.
//!
//! The drop is a hand figure from the kit's ITF sheet resistances and cut resistances
//! (`tech::itf`) at the clamp's pulse current: the rail as a ladder of uniformly loaded segments
//! fed at its near end through the bar's Via3 array, plus the column strip (Metal1 and Metal2 in
//! parallel) of one finger, loaded uniformly over its width.

use super::super::draw::{cuts_bound, vias_up};
use super::super::{require, ParamError};
use super::ClampMos;
use crate::geom::{snap_down, Layout, Rect};
use crate::tech::itf;
use crate::tech::*;

/// IR drop of the worst-fed finger at the clamp's pulse current (V), from its bar to its
/// contacts: along the rail, and along its column strip.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FeedDrop {
    /// Peak current of the rail with the largest share (A).
    pub i_rail: f64,
    /// Worst rail node, Metal2 + Metal3 rail fed from one end (today's clamp).
    pub rail_plain: f64,
    /// Worst rail node with the strap mesh.
    pub rail_mesh: f64,
    /// Along one finger's column strip (the same with and without the mesh).
    pub column: f64,
}

impl FeedDrop {
    pub fn total(&self, mesh: bool) -> f64 {
        self.column
            + if mesh {
                self.rail_mesh
            } else {
                self.rail_plain
            }
    }
}

/// Largest node voltage of a uniformly loaded resistive line of `n` segments of `r_seg` each,
/// `i_total` drawn evenly from its n + 1 nodes, fed at node 0 through `r_near` from a node held
/// at 0 V. Tridiagonal solve (Thomas).
fn ladder_max(n: usize, r_seg: f64, i_total: f64, r_near: f64) -> f64 {
    let g = 1.0 / r_seg;
    let i_node = i_total / (n + 1) as f64;
    let mut d: Vec<f64> = (0..=n)
        .map(|k| if k == 0 || k == n { g } else { 2.0 * g })
        .collect();
    d[0] += 1.0 / r_near;
    let mut b = vec![i_node; n + 1];
    let mut c = vec![0.0; n + 1];
    c[0] = -g / d[0];
    b[0] /= d[0];
    for k in 1..=n {
        let m = d[k] + g * c[k - 1];
        c[k] = -g / m;
        b[k] = (b[k] + g * b[k - 1]) / m;
    }
    for k in (0..n).rev() {
        b[k] -= c[k] * b[k + 1];
    }
    b.into_iter().fold(0.0, f64::max)
}

const UM: f64 = 1e-3; // nm to µm

/// The mesh over one rail (`ClampMos::mesh_shapes`).
#[derive(Clone, Copy, Debug)]
struct MeshRail {
    /// Metal4 over the rail, from its bar (merging into it) to its far end.
    m4: Rect,
    /// Metal5 and where Via3, Via4 and TopVia1 go: the rail over the array.
    cuts: Rect,
    /// The TopMetal1 strap, if the pitch holds one.
    strap: Option<Rect>,
}

impl ClampMos {
    /// Width of the TopMetal1 straps: the rail pitch less TM1.b, if that is at least TM1.a and
    /// the rail's own width; else none.
    pub fn strap_w(&self) -> Option<Nm> {
        let c: Vec<Nm> = self.rails().iter().map(|r| (r.1 + r.2) / 2).collect();
        let pitch = c.windows(2).map(|w| w[1] - w[0]).min().unwrap_or(Nm::MAX);
        let w = snap_down((pitch - TM1_b) / 2) * 2;
        (w >= TM1_a.max(self.rail_w())).then_some(w)
    }

    /// Metal5, the cuts and the strap stay over the array: a block may cross the spines and
    /// bars on Metal5 (pad33's NGATE strap does), and Metal4 carries the rail into its bar.
    fn mesh_shapes(&self) -> Vec<MeshRail> {
        let ((s0, _), (_, d1)) = self.bars();
        let aw = self.activ_w();
        let rails = self.rails();
        let (y_lo, y_hi) = (rails[0].1, rails[rails.len() - 1].2);
        let sw = self.strap_w();
        rails
            .iter()
            .map(|&(net, y0, y1)| {
                let m4 = if net == "D" {
                    Rect::new(0, y0, d1, y1)
                } else {
                    Rect::new(s0, y0, aw, y1)
                };
                let cuts = Rect::new(0, y0, aw, y1);
                let strap = sw.map(|w| {
                    let c = (y0 + y1) / 2;
                    // Within the rails' span: the outer straps stop at the outer rails' edges.
                    let (t0, t1) = ((c - w / 2).max(y_lo), (c + w / 2).min(y_hi));
                    Rect::new(0, t0, aw, t1)
                });
                MeshRail { m4, cuts, strap }
            })
            .collect()
    }

    pub(super) fn draw_mesh(&self, l: &mut Layout) {
        if !self.strap_mesh {
            return;
        }
        for m in self.mesh_shapes() {
            l.rect(METAL4, m.m4);
            l.rect(METAL5, m.cuts);
            for metal in [Metal::M3, Metal::M4] {
                for (layer, v) in vias_up(m.cuts, metal) {
                    l.rect(layer, v);
                }
            }
            if let Some(s) = m.strap {
                l.rect(TOPMETAL1, s);
                for (layer, v) in vias_up(m.cuts, Metal::M5) {
                    l.rect(layer, v);
                }
            }
        }
    }

    /// The mesh's Metal4 keeps Mn.b/e/f from the other net's bar.
    pub(super) fn check_mesh_drawable(&self) -> Result<(), ParamError> {
        if !self.strap_mesh {
            return Ok(());
        }
        let ((_, s1), (d0, _)) = self.bars();
        let gap = (0 - s1).min(d0 - self.activ_w());
        let need = mn_space(self.bar_w().max(self.rail_w()));
        require(
            gap >= need,
            "strap_mesh",
            "Mn.b",
            format!(
                "rail Metal4 {:.3} µm from the other net's bar, {:.3} µm needed",
                gap as f64 * UM,
                need as f64 * UM
            ),
        )
    }

    pub(super) fn mesh_shapes_bound(&self) -> u64 {
        if !self.strap_mesh {
            return 0;
        }
        let ((s0, _), (_, d1)) = self.bars();
        let per = 3 + 3 * cuts_bound(d1 - s0, self.rail_w());
        (self.rows as u64 + 1) * per
    }

    /// The IR drop of the worst-fed finger at `i_pulse_ma`, with and without the mesh.
    pub fn feed_drop(&self) -> FeedDrop {
        self.feed_drop_at(self.i_pulse_ma as f64 * 1e-3)
    }

    /// The same at a peak current `i` (A) through the clamp.
    pub fn feed_drop_at(&self, i: f64) -> FeedDrop {
        let i_rail = i * self.rail_share();
        let m25 = itf::METAL2_5.rpsq;
        let rw = self.rail_w() as f64 * UM;
        let aw = self.activ_w() as f64 * UM;
        let ((s0, s1), (d0, d1)) = self.bars();
        // From the array's near end to the bar's middle (the longer of the two sides).
        let gap = ((d0 + d1) / 2 - self.activ_w()).max(-(s0 + s1) / 2) as f64 * UM;
        let bar_ov = Rect::new(0, 0, self.bar_w(), self.rail_w());
        let r_v3 = itf::VIA2_4.rpv / vias_up(bar_ov, Metal::M3).len().max(1) as f64;
        let n = 400;
        // Ω·µm of the rail: Metal2 + Metal3 (+ Metal4 + Metal5 + the strap with the mesh).
        let plain = m25 / (2.0 * rw);
        let strap = self
            .strap_w()
            .map_or(0.0, |w| w as f64 * UM / itf::TOPMETAL1.rpsq);
        let mesh = 1.0 / (4.0 * rw / m25 + strap);
        let rail = |r: f64, r_near: f64| ladder_max(n, r * aw / n as f64, i_rail, r_near);
        let rail_plain = rail(plain, plain * gap + r_v3);
        // With the mesh the Metal4 rail runs into its bar directly (the Via3 array in parallel).
        let r_near_mesh = 1.0 / (1.0 / (plain * gap + r_v3) + rw / (m25 * gap));
        let rail_mesh = rail(mesh, r_near_mesh);
        let i_col = i * self.column_share();
        let cw = self.col_w() as f64 * UM;
        let r_col_um = 1.0 / (cw / itf::METAL1.rpsq + cw / m25);
        let column = i_col * r_col_um * self.wf as f64 * UM / 2.0;
        FeedDrop {
            i_rail,
            rail_plain,
            rail_mesh,
            column,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::{Preset, Primitive};

    #[test]
    fn ladder_matches_the_closed_form() {
        // I R / 2 for a uniformly loaded line fed from one end.
        let v = ladder_max(1000, 1e-3, 1.0, 1e-12);
        assert!((v - 0.5).abs() < 2e-3, "{v}");
    }

    #[test]
    fn strap_mesh_cuts_the_rail_drop_and_draws_the_presets() {
        for p in [Preset::Min, Preset::Max] {
            let c = ClampMos {
                strap_mesh: true,
                ..ClampMos::preset(p)
            };
            c.check().unwrap();
            let l = c.layout();
            assert_eq!(l.shapes_on(METAL5).count() as u32, c.rows + 1);
        }
        // pad33's clamp (106 fingers of 16 µm, 2 rows, 1.48 A).
        let c = ClampMos {
            nf: 106,
            wf: 16_000,
            l: 450,
            rows: 2,
            i_pulse_ma: 1_480,
            strap_mesh: true,
        };
        c.check().unwrap();
        assert!(c.strap_w().is_some());
        let d = c.feed_drop();
        println!("pad33 clamp feed drop: {d:?}");
        assert!(d.rail_mesh < 0.2 * d.rail_plain);
    }
}
