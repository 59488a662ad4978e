//! ESD rail clamp: a large sg13_hv_nmos drawn for amperes, its body tied to its source.
//!
//! `rows` rows of `nf` gate fingers (nf even: every row reads S D S .. D S). Every other row is
//! mirrored, so neighbouring rows share a rail: rails alternate S, D, S, .. from the bottom, each
//! a Metal2 + Metal3 bar (Via2 all along) over the whole row. Every source/drain column is a
//! Metal1 + Metal2 strip over its contacts with Via1 all along; drain strips run into the drain
//! rail on their side, source strips into the source rail on theirs, so each column carries only
//! its own finger's current straight across the finger. A p+ tie strip under every source rail
//! (Via1 up to it) keeps every finger within LU.b of a substrate tie.
//!
//! Gates: each finger runs from a bottom to a top poly strap; a Metal1 gate bus lies over each
//! strap with contacts all along it, and the buses meet two Metal1 spines at the row ends (G).
//! No gate is fed through more than a few µm of poly, so the gate follows its driver in
//! picoseconds instead of the several ns of RC a poly strap fed from one end would add.
//!
//! Source rails run left into the source bar (S), drain rails right into the drain bar (D): both
//! bars are Metal4, joined to each rail through a Via2/Via3 stack. The p+ body ring closes around
//! everything and is strapped in Metal1 to the source bar.
//!
//! Every width and cut count on the current path is sized for `i_pulse_ma` by
//! `tech::pulse` (kit ITF figures); `check` refuses a clamp whose columns cannot carry it.
//!
//! `strap_mesh` stacks every rail up to Metal5 and, where the rail pitch holds one, lays a
//! TopMetal1 strap as wide as the pitch allows over it, stitched all along (`feed.rs`, which also
//! computes the IR drop along the rails and columns with and without it).

use super::draw::{contacts, cut_array, cuts_bound, vias1, vias_up, CONTACT_STRIP_W};
use super::guard_ring::ring_shapes_bound;
use super::mos_array::{min_l, MAX_WF, MIN_WF};
use super::mos_row::{flip_y, with_body_ring, END_EXT, SD_W, STRAP_H};
use super::{name_um, require, require_min, ParamError, Preset, Primitive};
use crate::geom::{snap_down, snap_up, Layout, Rect};
use crate::netlist::{Device, MosModel, Subckt};
use crate::params::{Default, Param, Params};
use crate::tech::itf;
use crate::tech::pulse::Stress;
use crate::tech::*;
use serde_json::Value;

#[derive(Clone, Debug, PartialEq)]
pub struct ClampMos {
    /// Gate fingers per row (even).
    pub nf: u32,
    /// Finger width and gate length, nm.
    pub wf: Nm,
    pub l: Nm,
    pub rows: u32,
    /// Peak HBM current the clamp conducts (mA); sizes rails, bars and cut counts.
    pub i_pulse_ma: u32,
    /// Metal4 + Metal5 over every rail and a TopMetal1 strap where the pitch holds one, cut
    /// down all along (`feed.rs`).
    pub strap_mesh: bool,
}

mod feed;
pub use feed::FeedDrop;

/// Narrowest finger whose column still holds one Via1 with its endcaps.
pub const MIN_WF_CLAMP: Nm = V1_a + 2 * V1_c1 + 2 * (Cnt_c - M1_c1);
const _: () = assert!(MIN_WF_CLAMP >= MIN_WF);

/// Width of the Metal1 gate spines at the row ends.
const SPINE_W: Nm = 500;
/// Smallest rail: a tie strip with via rows around it.
const MIN_RAIL_W: Nm = 1_000;

/// Local y coordinates of one unmirrored row (Activ from 0 to wf).
struct RowY {
    /// Poly straps (bottom, top).
    strap_b: (Nm, Nm),
    strap_t: (Nm, Nm),
    /// Source rail (below) and drain rail (above).
    s_rail: (Nm, Nm),
    d_rail: (Nm, Nm),
    /// p+ tie Activ under the source rail.
    tie: (Nm, Nm),
    /// Top and bottom of the Metal1 column strips.
    col: (Nm, Nm),
}

impl ClampMos {
    pub fn preset(p: Preset) -> ClampMos {
        match p {
            Preset::Min => ClampMos {
                nf: 2,
                wf: MIN_WF_CLAMP,
                l: min_l(MosModel::HvNmos).0,
                rows: 1,
                i_pulse_ma: 0,
                strap_mesh: false,
            },
            // 2 kV clamp: 4 rows of 40 fingers of 16 µm (2560 µm) at L = 0.45 µm.
            Preset::Max => ClampMos {
                nf: 40,
                wf: 16_000,
                l: min_l(MosModel::HvNmos).0,
                rows: 4,
                i_pulse_ma: 1_334,
                strap_mesh: false,
            },
        }
    }

    /// Parameters (lengths in µm).
    pub const PARAMS: &'static [Param] = &[
        Param::count(
            "nf",
            2,
            512,
            "six times the pad clamp's 80 fingers a row; the shape budget bounds the rest",
        ),
        Param::len("wf"),
        Param::len("l"),
        Param::count(
            "rows",
            1,
            64,
            "sixteen times the 2 kV preset's 4 rows; the shape budget bounds the rest",
        )
        .or(Default::Count(1)),
        super::I_PULSE_MA,
        Param::flag("strap_mesh"),
    ];

    pub fn from_json(v: &Value) -> Result<ClampMos, ParamError> {
        let p = Params::parse(ClampMos::PARAMS, v)?;
        Ok(ClampMos {
            nf: p.count("nf"),
            wf: p.len("wf"),
            l: p.len("l"),
            rows: p.count("rows"),
            i_pulse_ma: p.count("i_pulse_ma"),
            strap_mesh: p.flag("strap_mesh"),
        })
    }

    pub fn width_nm(&self) -> Nm {
        self.nf as Nm * self.wf * self.rows as Nm
    }

    fn stress(&self) -> Stress {
        Stress::hbm_current(self.i_pulse_ma as f64 * 1e-3)
    }

    fn pitch(&self) -> Nm {
        self.l + SD_W
    }
    fn activ_w(&self) -> Nm {
        2 * END_EXT + self.nf as Nm * self.l + (self.nf as Nm - 1) * SD_W
    }
    fn col_x(&self, i: u32) -> Nm {
        END_EXT - Cnt_f - Cnt_a / 2 + i as Nm * self.pitch()
    }
    /// Width of the Metal1/Metal2 column strips: the pitch less the wide-line space of both.
    fn col_w(&self) -> Nm {
        snap_down(self.pitch() - Mn_e.max(M1_e))
    }

    /// Current share of one drain column, and of one rail end (interior rails serve two rows).
    fn column_share(&self) -> f64 {
        1.0 / (self.nf as f64 / 2.0 * self.rows as f64)
    }
    fn rail_share(&self) -> f64 {
        (2.0 / self.rows as f64).min(1.0)
    }

    /// Rails are Metal2 + Metal3 together; each layer carries half a rail's share. Where a
    /// rail meets its bar it must also hold the Via3 that carry the rail's share up.
    pub fn rail_w(&self) -> Nm {
        let rail = self.stress().share(self.rail_share());
        let mut w = rail.share(0.5).width_nm(Metal::M2).max(MIN_RAIL_W);
        let bw = self.bar_w();
        let need = rail.cuts(itf::VIA2_4) as usize;
        while self.i_pulse_ma > 0 && vias_up(Rect::new(0, 0, bw, w), Metal::M3).len() < need {
            w += Vn_a + Vn_b1;
        }
        // Even on the 10 nm grid, so that the rail centred on its tie stays on the 5 nm grid.
        w + w % 10
    }
    /// The Metal4 bars carry the whole pulse.
    pub fn bar_w(&self) -> Nm {
        self.stress().width_nm(Metal::M4).max(MIN_RAIL_W)
    }

    fn y(&self) -> RowY {
        let wf = self.wf;
        let col = (Cnt_c - M1_c1, wf - Cnt_c + M1_c1);
        // Strap above the Activ where its gate bus keeps M1.e from the columns' Metal1 ends.
        let gap = snap_up(col.1 + M1_e - (Cnt_d - M1_c1) - wf).max(Gat_d);
        let strap_t = (wf + gap, wf + gap + STRAP_H);
        let strap_b = (-gap - STRAP_H, -gap);
        let rail_w = self.rail_w();
        let sr = mn_space(rail_w);
        let d_rail = (col.1 + sr, col.1 + sr + rail_w);
        // Tie below the bottom strap (Gat.d), its Metal1 M1.e under the gate bus, its pSD
        // pSD.j1 from the gate inside ThickGateOx.
        let bus_b0 = strap_b.0 + Cnt_d - M1_c1;
        let tie_top = (strap_b.0 - Gat_d).min(bus_b0 - M1_e).min(-pSD_j1 - pSD_c1);
        // The source rail is centred on the tie: rows facing across a shared source rail are
        // mirrored about its centre, so their two ties fall on one strip, each row's strap on its
        // own side of it (mirrored about any other line, a tie lands on the other row's strap).
        // The tie moves down until the rail clears the drain columns (Mn.b).
        let tie_top = tie_top.min(col.0 - sr - rail_w / 2 + CONTACT_STRIP_W / 2);
        let tie = (tie_top - CONTACT_STRIP_W, tie_top);
        let tie_c = tie_top - CONTACT_STRIP_W / 2;
        let s_rail = (tie_c - rail_w / 2, tie_c + rail_w / 2);
        RowY {
            strap_b,
            strap_t,
            s_rail,
            d_rail,
            tie,
            col,
        }
    }

    /// x extent of the two gate spines (left, right).
    fn spines(&self) -> (Rect, Rect) {
        let first_col_x0 = self.col_x(0) - self.col_w() / 2;
        let x1 = snap_down(first_col_x0.min(0) - M1_e);
        let aw = self.activ_w();
        let y = self.y();
        let (lo, hi) = (y.strap_b.0, y.strap_t.1);
        (
            Rect::new(x1 - SPINE_W, lo, x1, hi),
            Rect::new(aw - x1, lo, aw - x1 + SPINE_W, hi),
        )
    }

    /// x extent of the source bar (left) and the drain bar (right).
    fn bars(&self) -> ((Nm, Nm), (Nm, Nm)) {
        let (sl, sr) = self.spines();
        let gap = M1_e + SPINE_W; // room for the ring strap's Metal1 beside the spine
        let bw = self.bar_w();
        (
            (sl.x0 - gap - bw, sl.x0 - gap),
            (sr.x1 + gap, sr.x1 + gap + bw),
        )
    }

    /// One unmirrored row, local coordinates.
    fn row(&self) -> Layout {
        let mut l = Layout::new("clamp_row");
        let y = self.y();
        let aw = self.activ_w();
        let (spine_l, spine_r) = self.spines();
        l.rect(ACTIV, Rect::new(0, 0, aw, self.wf));
        // Gate fingers from strap to strap, the straps, their contacts and Metal1 buses.
        let pitch = self.pitch();
        for k in 0..self.nf as Nm {
            let x0 = END_EXT + k * pitch;
            l.rect(
                GATPOLY,
                Rect::new(x0, y.strap_b.0, x0 + self.l, y.strap_t.1),
            );
        }
        let (fx0, fx1) = (END_EXT, END_EXT + (self.nf as Nm - 1) * pitch + self.l);
        for (y0, y1) in [y.strap_b, y.strap_t] {
            let strap = Rect::new(fx0, y0, fx1, y1);
            l.rect(GATPOLY, strap);
            l.rects(CONT, cut_array(strap.grow(-Cnt_d), Cnt_a, Cnt_b1));
            let bus = Rect::new(
                spine_l.x0,
                y0 + Cnt_d - M1_c1,
                spine_r.x1,
                y1 - Cnt_d + M1_c1,
            );
            l.rect(METAL1, bus);
        }
        // Columns: contacts, Metal1 + Metal2 strips, Via1; drains up, sources down.
        let cw = self.col_w();
        for i in 0..=self.nf {
            let xc = self.col_x(i);
            let cut = Rect::new(xc - Cnt_a / 2, Cnt_c, xc + Cnt_a / 2, self.wf - Cnt_c);
            l.rects(CONT, cut_array(cut, Cnt_a, Cnt_b1));
            let m1 = Rect::new(xc - cw / 2, y.col.0, xc + cw / 2, y.col.1);
            l.rect(METAL1, m1);
            let m2 = if i % 2 == 1 {
                Rect::new(m1.x0, m1.y0, m1.x1, y.d_rail.1)
            } else {
                Rect::new(m1.x0, y.s_rail.0, m1.x1, m1.y1)
            };
            l.rect(METAL2, m2);
            l.rects(VIA1, vias1(m1));
        }
        l
    }

    /// y offset of row k and whether it is mirrored (rows alternate; neighbours share a rail).
    fn placement(&self, k: u32) -> (Nm, bool) {
        let y = self.y();
        let flip_about = y.d_rail.0 + y.d_rail.1;
        let period = flip_about - (y.s_rail.0 + y.s_rail.1);
        let j = (k / 2) as Nm;
        if k.is_multiple_of(2) {
            (j * period, false)
        } else {
            (flip_about + j * period, true)
        }
    }

    /// The rails of the whole clamp: (net, y0, y1), bottom up.
    fn rails(&self) -> Vec<(&'static str, Nm, Nm)> {
        let y = self.y();
        let mut v = vec![];
        for k in 0..self.rows {
            let (dy, flipped) = self.placement(k);
            for (net, (a, b)) in [("S", y.s_rail), ("D", y.d_rail)] {
                let (y0, y1) = if flipped {
                    (dy - b, dy - a)
                } else {
                    (a + dy, b + dy)
                };
                if !v.iter().any(|(n, r0, _)| *n == net && *r0 == y0) {
                    v.push((net, y0, y1));
                }
            }
        }
        v.sort_by_key(|r| r.1);
        v
    }
}

impl Primitive for ClampMos {
    fn cell_name(&self) -> String {
        format!(
            "nclamp_nf{}_w{}_l{}_r{}_i{}{}",
            self.nf,
            name_um(self.wf),
            name_um(self.l),
            self.rows,
            self.i_pulse_ma,
            if self.strap_mesh { "_m" } else { "" }
        )
    }

    fn check(&self) -> Result<(), ParamError> {
        let (lmin, rule) = min_l(MosModel::HvNmos);
        require_min(self.l, lmin, "l", rule)?;
        require_min(
            self.wf,
            MIN_WF_CLAMP,
            "wf",
            "V1.a + 2 V1.c1 on the column within Cnt.c - M1.c1 of the finger ends",
        )?;
        require(
            self.wf <= MAX_WF,
            "wf",
            "LU.b",
            "finger farther than 20 µm from the tie under its source rail",
        )?;
        self.check_drawable()?;
        if self.i_pulse_ma == 0 {
            return Ok(());
        }
        let col = self.stress().share(self.column_share());
        let cw = self.col_w();
        let cap =
            self.stress().line_capacity(Metal::M1, cw) + self.stress().line_capacity(Metal::M2, cw);
        let rule = "HBM pulse (tech::pulse, ITF figures)";
        require(
            cap >= col.i_pk,
            "nf",
            rule,
            format!(
                "column strip carries {cap:.3} A, needs {:.3} A; add fingers",
                col.i_pk
            ),
        )?;
        let cut = Rect::new(0, Cnt_c, Cnt_a, self.wf - Cnt_c);
        let n_cont = cut_array(cut, Cnt_a, Cnt_b1).len() as u32;
        let n_via = vias1(Rect::new(0, self.y().col.0, cw, self.y().col.1)).len() as u32;
        require(
            n_cont >= col.cuts(itf::CONT) && n_via >= col.cuts(itf::VIA1),
            "wf",
            rule,
            format!(
                "{n_cont} contacts and {n_via} Via1 per column, {} and {} needed",
                col.cuts(itf::CONT),
                col.cuts(itf::VIA1)
            ),
        )?;
        let rail = self.stress().share(self.rail_share());
        let ((b0, b1), _) = self.bars();
        let stack = vias_up(Rect::new(b0, 0, b1, self.rail_w()), Metal::M3).len() as u32;
        require(
            stack >= rail.cuts(itf::VIA2_4),
            "i_pulse_ma",
            rule,
            format!(
                "{stack} Via3 per rail end, {} needed",
                rail.cuts(itf::VIA2_4)
            ),
        )
    }

    fn check_drawable(&self) -> Result<(), ParamError> {
        require(
            self.nf >= 2 && self.nf.is_multiple_of(2),
            "nf",
            "count",
            "an even finger count (sources at both ends of every row)",
        )?;
        require(self.rows >= 1, "rows", "count", "at least one row")?;
        self.check_mesh_drawable()
    }

    fn shapes_bound(&self) -> u64 {
        let (nf, rows) = (self.nf as u64, self.rows as u64);
        let y = self.y();
        let aw = self.activ_w();
        let ((sb0, sb1), (_, db1)) = self.bars();
        let (bw, rw) = (sb1 - sb0, self.rail_w());
        // One row: Activ, fingers; two straps with their contacts and buses; per column its
        // contacts, Metal1, Metal2 and Via1.
        let straps = 2 * (2 + cuts_bound(aw, STRAP_H));
        let cols = (nf + 1) * (2 + cuts_bound(Cnt_a, self.wf) + cuts_bound(self.col_w(), self.wf));
        let row = 1 + nf + straps + cols;
        // Per rail: Metal2, Metal3 and Via2 along it, a via stack onto its bar; under a source
        // rail (within it) the tie with its pSD, contacts and Via1, and the Metal1 patch, Via1
        // and ring strap under the bar.
        let rail = 2 + cuts_bound(db1 - sb0, rw) + cuts_bound(bw, rw);
        let tie = 3 + 2 * cuts_bound(aw, rw) + 2 + cuts_bound(bw, rw);
        // The cell: ThickGateOx; two bars with pins; spines; the gate stub, its vias and pin;
        // the body ring.
        let (x0, x1) = (sb0 - CONTACT_STRIP_W, db1);
        let h = (y.d_rail.1 - y.s_rail.0) * self.rows as Nm + rw;
        let cell = 1
            + 2 * 3
            + 2
            + 4
            + cuts_bound(SPINE_W, SPINE_W)
            + ring_shapes_bound(x1 - x0, h, CONTACT_STRIP_W);
        rows * row + (rows + 1) * (rail + tie) + cell + self.mesh_shapes_bound()
    }

    fn layout(&self) -> Layout {
        let row = self.row();
        let mut l = Layout::new(&self.cell_name());
        for k in 0..self.rows {
            match self.placement(k) {
                (dy, false) => l.place(&row, 0, dy),
                (dy, true) => l.place(&flip_y(&row, dy), 0, 0),
            }
        }
        // Rails (shared by neighbouring rows, so drawn once here), Metal2 + Metal3 with Via2
        // all along, into their bars.
        let rails = self.rails();
        let ((sb0, _), (_, db1)) = self.bars();
        for (net, y0, y1) in &rails {
            let (x0, x1) = if *net == "S" {
                (sb0, self.activ_w())
            } else {
                (0, db1)
            };
            let r = Rect::new(x0, *y0, x1, *y1);
            l.rect(METAL2, r);
            l.rect(METAL3, r);
            for (layer, v) in vias_up(r, Metal::M2) {
                l.rect(layer, v);
            }
        }
        // One p+ tie under each source rail, spanning the ties its one or two rows ask for (two
        // rows facing across a shared rail would otherwise draw two strips closer than pSD.b).
        let aw = self.activ_w();
        for (_, r0, r1) in rails.iter().filter(|r| r.0 == "S") {
            let (mut t0, mut t1) = (Nm::MAX, Nm::MIN);
            for k in 0..self.rows {
                let (dy, flipped) = self.placement(k);
                let (a, b) = if flipped {
                    (dy - self.y().tie.1, dy - self.y().tie.0)
                } else {
                    (self.y().tie.0 + dy, self.y().tie.1 + dy)
                };
                if a >= *r0 && b <= *r1 {
                    (t0, t1) = (t0.min(a), t1.max(b));
                }
            }
            let tie = Rect::new(0, t0, aw, t1);
            l.rect(ACTIV, tie);
            l.rect(METAL1, tie);
            l.rect(PSD, tie.grow(pSD_c1));
            l.rects(CONT, contacts(tie, 0));
            l.rects(VIA1, vias1(tie));
        }
        // ThickGateOx over every finger and tie (TGO.a/TGO.c).
        let act = l
            .shapes_on(ACTIV)
            .chain(l.shapes_on(GATPOLY))
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap();
        l.rect(THICKGATEOX, act.grow(TGO_c.max(TGO_a)));
        // Bars and their via stacks onto the rails of their net.
        let (y_lo, y_hi) = (rails[0].1, rails[rails.len() - 1].2);
        let ((s0, s1), (d0, d1)) = self.bars();
        for (net, x0, x1) in [("S", s0, s1), ("D", d0, d1)] {
            let bar = Rect::new(x0, y_lo, x1, y_hi);
            l.rect(METAL4, bar);
            l.pin(net, Metal::M4, bar);
            for (_, r0, r1) in rails.iter().filter(|r| r.0 == net) {
                for (layer, v) in vias_up(Rect::new(x0, *r0, x1, *r1), Metal::M3) {
                    l.rect(layer, v);
                }
            }
        }
        // Gate spines from the lowest to the highest gate bus.
        let buses = l
            .shapes_on(GATPOLY)
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap();
        let (spine_l, spine_r) = self.spines();
        let spines = [spine_l, spine_r].map(|s| {
            Rect::new(
                s.x0,
                buses.y0 + Cnt_d - M1_c1,
                s.x1,
                buses.y1 - Cnt_d + M1_c1,
            )
        });
        l.rects(METAL1, spines);
        self.draw_mesh(&mut l);
        // Source rails also come down to Metal1 under the source bar, for the ring strap.
        let mut straps = vec![];
        for (_, r0, r1) in rails.iter().filter(|r| r.0 == "S") {
            let m1 = Rect::new(s0, *r0, s1, *r1);
            l.rect(METAL1, m1);
            l.rects(VIA1, vias1(m1));
            straps.push(m1);
        }
        let mut out = with_body_ring(&l, MosModel::HvNmos, "S", self.rail_w());
        // The gate leaves in Metal2 from the right spine's bottom end, across the ring (no rail
        // lies over the spines' x range below the lowest gate bus).
        // It takes the spine through a Via1 column up the spine's lower end, as far as the
        // lowest drain rail allows (Mn.b/Mn.e): the gate feed charges the clamp's whole gate
        // within the pulse's edge, and one 9 Ω cut (ITF Via1) would be a third of its resistance.
        let sp = spines[1];
        let out_y = out.bbox().unwrap().y0;
        let last_col = self.col_x(self.nf) + self.col_w() / 2;
        let x0 = sp.x0.max(snap_up(last_col + mn_space(self.col_w())));
        let d_rail = rails.iter().find(|r| r.0 == "D").expect("a drain rail");
        let top = (d_rail.1 - mn_space(self.rail_w())).min(sp.y1);
        let top = snap_down(top).max(sp.y0 + SPINE_W);
        let stub = Rect::new(x0, out_y, sp.x1, top);
        out.rect(METAL2, stub);
        out.rects(VIA1, vias1(Rect::new(x0, sp.y0, sp.x1, top)));
        out.pin("G", Metal::M2, Rect::new(x0, out_y, sp.x1, out_y + SPINE_W));
        // Metal1 from the ring's left side to each source rail's Metal1 patch.
        let ring_x = out.shapes_on(ACTIV).map(|r| r.x0).min().unwrap();
        for m1 in straps {
            out.rect(METAL1, Rect::new(ring_x, m1.y0, m1.x1, m1.y1));
        }
        out
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(&self.cell_name(), &["D", "G", "S"]);
        s.devices.push(
            Device::mos(
                "0",
                "D",
                "G",
                "S",
                "S",
                MosModel::HvNmos,
                self.width_nm(),
                self.l,
                self.nf * self.rows,
            )
            // its gate charges within the ESD pulse's edge: the card's gate resistance per pair
            .in_finger_pairs(),
        );
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn presets_are_legal_and_rails_alternate() {
        for p in [Preset::Min, Preset::Max] {
            let c = ClampMos::preset(p);
            c.check().unwrap();
            let rails = c.rails();
            assert_eq!(rails.len() as u32, c.rows + 1);
            for w in rails.windows(2) {
                assert_ne!(w[0].0, w[1].0);
                assert!(w[1].1 > w[0].2, "rails overlap: {w:?}");
            }
        }
    }

    #[test]
    fn too_few_fingers_for_the_pulse_are_refused() {
        let c = ClampMos {
            nf: 2,
            rows: 1,
            ..ClampMos::preset(Preset::Max)
        };
        assert_eq!(c.check().unwrap_err().param, "nf");
    }
}
