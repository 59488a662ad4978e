//! The drawing engine shared by the MOS primitives: one row of HV gate fingers in one Activ
//! strip, source/drain columns with their nets, gates tied to a top or a bottom poly strap (or,
//! for dummies, to the neighbouring source columns), Metal1 risers from every column and strap
//! pad up to a Metal2 track per net in a channel above the row, ThickGateOx and the implants.
//!
//! Coordinates: x = 0 at the Activ's left edge, y = 0 at its bottom. The row is drawn for
//! routing upwards; `flip` mirrors it so that two rows can share one channel.

use super::draw::cut_array;
use super::guard_ring::{GuardRing, RingKind};
use crate::geom::{Layout, Rect};
use crate::netlist::MosModel;
use crate::tech::*;

/// What a gate finger is tied to.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Gate {
    /// The top poly strap (its net is `RowSpec::top_gate`).
    Top,
    /// The bottom poly strap (`RowSpec::bottom_gate`).
    Bottom,
    /// A dummy: its gate goes to a poly pad tied to the two columns beside it (both of which
    /// must carry the same net).
    Dummy,
}

#[derive(Clone, Debug)]
pub struct RowSpec {
    pub model: MosModel,
    /// Finger width (Activ height) and gate length, nm.
    pub wf: Nm,
    pub l: Nm,
    /// Nets of the source/drain columns, fingers + 1 of them, left to right.
    pub columns: Vec<String>,
    /// Gate of each finger.
    pub gates: Vec<Gate>,
    pub top_gate: String,
    pub bottom_gate: Option<String>,
    /// Metal2 track width, nm (sized for the current a net carries).
    pub track_w: Nm,
    /// Extra distance of the gate pads from the Activ ends (room for an interleaved row's
    /// columns), nm; 0 for a single row.
    pub pad_extra: Nm,
    /// A contact and a Metal1 riser up to the gate's track over every top-strap finger, besides
    /// the strap's pad: each gate fed through metal, not through the strap's poly (7 Ω/sq, kpex;
    /// a 30 µm strap puts 700 Ω before its far gates). Needs `MIN_L_GATE_RISER`.
    pub gate_risers: bool,
}

/// Shortest gate under which a gate riser fits between its two columns' risers (M1.e on both
/// sides): their centres are half a pitch apart.
pub const MIN_L_GATE_RISER: Nm = 2 * (COL_W + M1_e) - SD_W;

/// Space between two gates: contact and Cnt.f on both sides.
pub const SD_W: Nm = Cnt_a + 2 * Cnt_f;
/// Activ beyond the outer gates: Cnt.c + Cnt.a + Cnt.f (at least Act.c).
pub const END_EXT: Nm = Cnt_c + Cnt_a + Cnt_f;
const _: () = assert!(END_EXT >= Act_c);
/// Metal1 column over the contacts: wide enough for a Via1 with V1.c on its sides.
pub const COL_W: Nm = 260;
const _: () = assert!(COL_W >= V1_a + 2 * V1_c);
/// Poly strap height: one contact with Cnt.d above and below.
pub const STRAP_H: Nm = Cnt_a + 2 * Cnt_d;
/// Gate pad beyond the Activ end: Metal1 space from the last column's Metal1 to the pad's.
pub const PAD_OFFSET: Nm = 500;
/// Gap from Activ to a poly strap: the other strap's finger endcap (Gat.c) plus Gat.b.
pub const STRAP_GAP: Nm = Gat_c + Gat_b;
/// Dummy gate pads sit above the Activ at Cnt.e; the top strap then keeps Gat.b above them.
pub const DUMMY_PAD_Y: Nm = Cnt_e;
pub const DUMMY_STRAP_GAP: Nm = Cnt_e + STRAP_H + Gat_b;

/// What the row drew, for routing around it.
pub struct Row {
    pub layout: Layout,
    /// Activ rectangle.
    pub activ: Rect,
    /// Lowest y of the channel (Metal2 tracks go above it).
    pub channel_y: Nm,
    /// Risers: (net, Metal1 rectangle ending at channel_y), one per column and gate pad.
    pub risers: Vec<(String, Rect)>,
}

impl RowSpec {
    /// An empty row: just its first (source) column.
    pub fn start(
        model: MosModel,
        wf: Nm,
        l: Nm,
        top_gate: &str,
        bottom_gate: Option<&str>,
        track_w: Nm,
    ) -> RowSpec {
        RowSpec {
            model,
            wf,
            l,
            columns: vec!["S".into()],
            gates: vec![],
            top_gate: top_gate.into(),
            bottom_gate: bottom_gate.map(str::to_string),
            track_w,
            pad_extra: 0,
            gate_risers: false,
        }
    }

    /// Appends fingers, each with its gate and the column after it.
    pub fn push(&mut self, fingers: &[(Gate, String)]) {
        for (g, col) in fingers {
            self.gates.push(*g);
            self.columns.push(col.clone());
        }
    }

    /// Closes both ends with a dummy finger whose gate and far column are on S (the end
    /// columns must be S already).
    pub fn with_end_dummies(mut self) -> RowSpec {
        assert!(
            self.columns.first().map(String::as_str) == Some("S")
                && self.columns.last().map(String::as_str) == Some("S")
        );
        self.columns.insert(0, "S".into());
        self.gates.insert(0, Gate::Dummy);
        self.push(&[(Gate::Dummy, "S".into())]);
        self
    }

    pub fn fingers(&self) -> usize {
        self.gates.len()
    }
    pub fn pitch(&self) -> Nm {
        self.l + SD_W
    }
    pub fn activ_w(&self) -> Nm {
        2 * END_EXT + self.fingers() as Nm * self.l + (self.fingers() as Nm - 1) * SD_W
    }
    pub fn gate_x(&self, k: usize) -> Nm {
        END_EXT + k as Nm * self.pitch()
    }
    pub fn column_x(&self, i: usize) -> Nm {
        // centre of column i
        END_EXT - Cnt_f - Cnt_a / 2 + i as Nm * self.pitch()
    }
    fn has_dummies(&self) -> bool {
        self.gates.contains(&Gate::Dummy)
    }
    fn top_strap_y0(&self) -> Nm {
        self.wf
            + if self.has_dummies() {
                DUMMY_STRAP_GAP
            } else {
                STRAP_GAP
            }
    }

    /// Fingers' x-centroid (nm, relative to the Activ's left edge) of the fingers whose drain
    /// column carries `net`.
    pub fn centroid_of(&self, net: &str) -> Option<f64> {
        let xs: Vec<f64> = (0..self.fingers())
            .filter(|&k| {
                self.gates[k] != Gate::Dummy
                    && (self.columns[k] == net || self.columns[k + 1] == net)
            })
            .map(|k| (self.gate_x(k) + self.l / 2) as f64)
            .collect();
        (!xs.is_empty()).then(|| xs.iter().sum::<f64>() / xs.len() as f64)
    }

    pub fn draw(&self) -> Row {
        assert_eq!(self.columns.len(), self.fingers() + 1);
        let mut l = Layout::new("row");
        let aw = self.activ_w();
        let activ = Rect::new(0, 0, aw, self.wf);
        l.rect(ACTIV, activ);
        let top_y0 = self.top_strap_y0();
        let top_y1 = top_y0 + STRAP_H;
        let (bot_y1, bot_y0) = (-STRAP_GAP, -STRAP_GAP - STRAP_H);
        let mut risers = vec![];
        let channel_y = top_y1 + M1_e;

        // Gate fingers.
        let (mut top_x, mut bot_x) = (vec![], vec![]);
        for (k, g) in self.gates.iter().enumerate() {
            let x0 = self.gate_x(k);
            let (y0, y1) = match g {
                Gate::Top => (-Gat_c, top_y1),
                Gate::Bottom => (bot_y0, self.wf + Gat_c),
                Gate::Dummy => (-Gat_c, self.wf + DUMMY_PAD_Y + STRAP_H),
            };
            l.rect(GATPOLY, Rect::new(x0, y0, x0 + self.l, y1));
            match g {
                Gate::Top => top_x.push(x0),
                Gate::Bottom => bot_x.push(x0),
                Gate::Dummy => {
                    // Poly pad above the Activ, contact, Metal1 bar to both neighbouring columns.
                    let pad = Rect::new(
                        x0,
                        self.wf + DUMMY_PAD_Y,
                        x0 + self.l,
                        self.wf + DUMMY_PAD_Y + STRAP_H,
                    );
                    let c = cut_array(pad.grow(-Cnt_d), Cnt_a, Cnt_b);
                    l.rects(CONT, c.iter().copied());
                    let (xl, xr) = (
                        self.column_x(k) - COL_W / 2,
                        self.column_x(k + 1) + COL_W / 2,
                    );
                    l.rect(METAL1, Rect::new(xl, pad.y0, xr, pad.y1));
                }
            }
        }
        // Straps, each from its fingers to a contacted pad beyond the Activ (the top strap's on
        // the right, the bottom strap's on the left) with a Metal1 riser up to the channel.
        let mut strap = |net: String, x_from: Nm, px: Nm, y0: Nm, y1: Nm| {
            l.rect(
                GATPOLY,
                Rect::new(x_from.min(px), y0, x_from.max(px + STRAP_H), y1),
            );
            let pad = Rect::new(px, y0, px + STRAP_H, y1);
            l.rects(CONT, cut_array(pad.grow(-Cnt_d), Cnt_a, Cnt_b));
            let xc = px + STRAP_H / 2;
            risers.push((
                net,
                Rect::new(xc - COL_W / 2, y0, xc + COL_W / 2, channel_y),
            ));
        };
        if let Some(&first) = top_x.first() {
            strap(
                self.top_gate.clone(),
                first,
                aw + PAD_OFFSET + self.pad_extra,
                top_y0,
                top_y1,
            );
        }
        if let Some(&last) = bot_x.last() {
            let net = self
                .bottom_gate
                .clone()
                .expect("bottom strap without a net");
            strap(
                net,
                last + self.l,
                -PAD_OFFSET - self.pad_extra - STRAP_H,
                bot_y0,
                bot_y1,
            );
        }
        // (where the gate is too short for one, the strap's pad alone, as without them; the
        // primitive's check refuses that)
        if self.gate_risers && self.l >= MIN_L_GATE_RISER {
            for &x0 in &top_x {
                let xc = crate::geom::snap_down(x0 + self.l / 2);
                let c = Rect::new(
                    xc - Cnt_a / 2,
                    top_y0 + Cnt_d,
                    xc + Cnt_a / 2,
                    top_y0 + Cnt_d + Cnt_a,
                );
                l.rect(CONT, c);
                risers.push((
                    self.top_gate.clone(),
                    Rect::new(xc - COL_W / 2, top_y0, xc + COL_W / 2, channel_y),
                ));
            }
        }
        // Source/drain columns: contacts along the finger, Metal1 up to the channel.
        for (i, net) in self.columns.iter().enumerate() {
            let xc = self.column_x(i);
            let cut = Rect::new(xc - Cnt_a / 2, Cnt_c, xc + Cnt_a / 2, self.wf - Cnt_c);
            let cs = cut_array(cut, Cnt_a, Cnt_b1);
            let y0 = cs.first().map(|c| c.y0 - M1_c1).unwrap_or(0);
            l.rects(CONT, cs);
            risers.push((
                net.clone(),
                Rect::new(xc - COL_W / 2, y0, xc + COL_W / 2, channel_y),
            ));
        }
        for (_, r) in &risers {
            l.rect(METAL1, *r);
        }
        // ThickGateOx over Activ and poly (TGO.a, TGO.c); implant for the PMOS (pSD.c, pSD.i1).
        let poly_bb = l
            .shapes_on(GATPOLY)
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap()
            .union(&activ);
        l.rect(THICKGATEOX, poly_bb.grow(TGO_c.max(TGO_a)));
        if self.model == MosModel::HvPmos {
            l.rect(PSD, activ.grow_xy(pSD_c.max(pSD_i1 - END_EXT), pSD_i1));
        }
        Row {
            layout: l,
            activ,
            channel_y,
            risers,
        }
    }
}

/// Height of a channel of `n` tracks.
pub fn channel_height(n: usize, track_w: Nm) -> Nm {
    let space = mn_space(track_w).max(M1_e);
    n as Nm * (track_w + space) - space
}

/// Metal2 tracks for `nets` from `y0` upwards, with a Via1 where each riser meets its track;
/// every riser (from below or from above the channel) is extended across to its track.
pub fn channel(
    l: &mut Layout,
    risers: &[(String, Rect)],
    nets: &[String],
    y0: Nm,
    track_w: Nm,
    x0: Nm,
    x1: Nm,
) {
    let space = mn_space(track_w).max(M1_e);
    let mut y = y0;
    for net in nets {
        let track = Rect::new(x0, y, x1, y + track_w);
        l.rect(METAL2, track);
        l.pin(net, Metal::M2, track);
        for (_, r) in risers.iter().filter(|(n, _)| n == net) {
            let ext = Rect::new(r.x0, r.y0.min(track.y0), r.x1, r.y1.max(track.y1));
            l.rect(METAL1, ext);
            // Via1 with V1.c on the riser's sides and the endcap (V1.c1, M2.c1) along it.
            let overlap =
                Rect::new(r.x0, track.y0, r.x1, track.y1).grow_xy(-V1_c, -V1_c1.max(Vn_c1));
            l.rects(VIA1, cut_array(overlap, V1_a, V1_b1));
        }
        y += track_w + space;
    }
}

/// A layout mirrored about y = 0 and moved up by `dy`.
pub fn flip_y(src: &Layout, dy: Nm) -> Layout {
    let f = |r: &Rect| Rect::new(r.x0, dy - r.y1, r.x1, dy - r.y0);
    let mut l = Layout::new(&src.name);
    l.shapes = src.shapes.iter().map(|(k, r)| (*k, f(r))).collect();
    l.pins = src
        .pins
        .iter()
        .map(|p| crate::geom::Pin {
            net: p.net.clone(),
            metal: p.metal,
            rect: f(&p.rect),
        })
        .collect();
    l
}

/// Puts the body tie ring around a drawn MOS block (p+ substrate ring for NMOS; n+ NWell ring
/// and an NWell under everything for PMOS), outside the ThickGateOx (TGO.b is in the
/// clearance since the block's box includes its ThickGateOx).
pub fn with_body_ring(block: &Layout, model: MosModel, body: &str, m1_w: Nm) -> Layout {
    let kind = match model {
        MosModel::HvNmos => RingKind::Substrate,
        MosModel::HvPmos => RingKind::Well,
    };
    let ring = GuardRing::tie(kind, super::draw::CONTACT_STRIP_W, body);
    let clearance = kind.clearance(m1_w).max(TGO_b);
    let bb = block.bbox().unwrap();
    let inner = bb.grow(clearance);
    let mut l = ring.draw(inner);
    l.place(block, 0, 0);
    if model == MosModel::HvPmos {
        l.rect(NWELL, inner.grow(ring.ring_w + NW_e));
    }
    l.name = block.name.clone();
    l
}
