//! `pad33`: ESD protection of a 3.3 V analog input, `.subckt pad33 PAD CORE VDD VSS`.
//!
//! PAD is the bond-pad node (the bond pad itself is not part of the cell; it lands on the PAD
//! pin, a Metal5 plate over the primary diodes), CORE the node that goes to the protected gate.
//!
//! Circuit (the complementary diode scheme of the reference paper, four stress modes each with a
//! direct path to a rail):
//! - primary p+ finger diode in NWell, PAD -> VDD, and n+ finger diode in the substrate,
//!   VSS -> PAD, each in its tie ring with the ties between the fingers (the paper's Fig. 3/4)
//!   and an outer ring of the opposite tie type; `spacing` is the Activ space between the two
//!   outer rings (the latch-up sweep variable);
//! - an rppd series resistor PAD -> CORE and a secondary diode pair at CORE;
//! - optional local clamps at CORE: an HV NMOS to VSS gated with the rail clamp (NGATE) and an
//!   HV PMOS to VDD gated by TRIG, so that under stress CORE is held near the rails' middle
//!   whichever rail the zap drives;
//! - an RC-triggered rail clamp: rppd trigger resistor VDD -> TRIG, HV NMOS gate capacitor
//!   TRIG -> VSS, an HV inverter TRIG -> NGATE and the big HV NMOS clamp (`ClampMos`).
//!
//! Floorplan: the primary diodes stacked in column A (p diode on top, its VDD ties against the
//! top VDD bar; n diode below, its VSS ties towards the bottom VSS bar; PAD between them), the
//! clamp (turned so its drain bar is the cell's VDD bar and its source bar the VSS bar) beside
//! them, and the small devices in column C with a routing channel on each side (NGATE and PAD
//! on the left, CORE, TRIG, VDD and VSS on the right).
//!
//! Every metal and cut on the stress path is sized for the HBM pulse (`hbm_v`): the diodes and
//! the clamp size their own (`tech::pulse`); the bars the cell adds take the clamp's
//! figure.

use super::route::{stack, Side, Trunk, STRAP_W, TRUNK_PITCH};
use crate::geom::{Layout, Orient, Pin, Rect};
use crate::hand::reference::rppd_resistance;
use crate::netlist::{MosModel, Subckt};
use crate::prim::{
    require, require_min, ClampMos, DiodePolarity, FingerDiode, MosArray, ParamError, Primitive,
    RppdString,
};
use crate::tech::pulse::Stress;
use crate::tech::*;

/// Device flavour of the cell's MOS devices. Only the 3.3 V thick-oxide devices exist today;
/// the 1.2 V core-pin variant (phase 2) adds `Lv` as a parameter set, not a copy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    Hv,
}

/// A finger diode's size: `fingers` junctions of `w` x `l`, ties `tap_w` wide.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DiodeSize {
    pub fingers: u32,
    pub w: Nm,
    pub l: Nm,
    pub tap_w: Nm,
}

/// An rppd string: `segments` in series, each `w` x `l`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResSize {
    pub segments: u32,
    pub w: Nm,
    pub l: Nm,
}

/// A MOS finger array: `nf` fingers of `wf` x `l`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosSize {
    pub nf: u32,
    pub wf: Nm,
    pub l: Nm,
}

/// The rail clamp: `rows` rows of `nf` fingers of `wf` x `l`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ClampSize {
    pub nf: u32,
    pub wf: Nm,
    pub l: Nm,
    pub rows: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PadCell {
    pub flavour: Flavour,
    /// HBM rating (V); the pulse (V / 1.5 kΩ) sizes the ESD path.
    pub hbm_v: u32,
    /// Both primary diodes.
    pub primary: DiodeSize,
    /// Space between the two primary diodes: from the n diode's outer NWell ring's edge to the
    /// p diode's outer p+ ring (the latch-up sweep variable).
    pub spacing: Nm,
    pub series: ResSize,
    /// Both secondary diodes.
    pub secondary: DiodeSize,
    pub trig_r: ResSize,
    /// Trigger capacitor: an HV NMOS with its gate on TRIG, the rest on VSS.
    pub trig_c: MosSize,
    /// Trigger inverter.
    pub drv_p: MosSize,
    pub drv_n: MosSize,
    pub clamp: ClampSize,
    /// Local clamp at CORE to VSS (HV NMOS, gate on NGATE), or none.
    pub local: Option<MosSize>,
    /// Local clamp at CORE to VDD (HV PMOS, gate on TRIG, low while the trigger fires), or none.
    pub local_p: Option<MosSize>,
}

/// The highest PAD voltage the secondary stage sees under stress (V): above the primary
/// diodes' drop at the HBM peak in every mode the benches measure; it sizes the secondary
/// diodes' pulse current through the series resistor.
pub const V_PAD_STRESS: f64 = 15.0;
/// Space between columns and between stacked devices: two rings' clearances with room for a
/// Metal3 strap between them.
const GAP: Nm = 1_500;

/// A placed primitive: its layout at its place (pins kept for routing).
struct Part {
    layout: Layout,
}

impl Part {
    fn new(prim: &dyn Primitive, orient: Option<Orient>, x0: Nm, y0: Nm, anchor: Anchor) -> Part {
        let mut l = prim.layout();
        if let Some(o) = orient {
            l = l.transformed(o);
        }
        let bb = l.bbox().unwrap();
        let (dx, dy) = match anchor {
            Anchor::BottomLeft => (x0 - bb.x0, y0 - bb.y0),
            Anchor::TopLeft => (x0 - bb.x0, y0 - bb.y1),
        };
        let mut out = Layout::new(&l.name);
        out.place(&l, dx, dy);
        Part { layout: out }
    }
    fn bbox(&self) -> Rect {
        self.layout.bbox().unwrap()
    }
    /// The pin of `net` on `metal` (the first, if there are several).
    fn pin(&self, net: &str, metal: Metal) -> Pin {
        self.layout
            .pins
            .iter()
            .find(|p| p.net == net && p.metal == metal)
            .unwrap_or_else(|| panic!("{}: no pin {net} on {metal:?}", self.layout.name))
            .clone()
    }
    /// Outer Activ edge of the part (its outermost ring).
    fn activ_box(&self) -> Rect {
        self.layout
            .shapes_on(ACTIV)
            .copied()
            .reduce(|a, b| a.union(&b))
            .unwrap()
    }
}

#[derive(Clone, Copy)]
enum Anchor {
    BottomLeft,
    TopLeft,
}

impl PadCell {
    /// The signed-off cell (sizes from the pad33 design-space sweep, docs/pad33.md).
    /// The primary diodes and the HBM rating are the hand analysis's pad inputs
    /// (`hand::pad::SIGNED_OFF`), so its latch-up report describes this cell.
    pub fn default_cell() -> PadCell {
        let hand = crate::hand::pad::SIGNED_OFF;
        PadCell {
            flavour: Flavour::Hv,
            hbm_v: hand.hbm_v,
            primary: DiodeSize {
                fingers: hand.fingers,
                w: hand.w,
                l: hand.l,
                tap_w: hand.tap_w,
            },
            spacing: hand.spacing,
            series: ResSize {
                segments: 1,
                w: 2_000,
                l: 16_000,
            },
            secondary: DiodeSize {
                fingers: 1,
                w: 1_000,
                l: 4_000,
                tap_w: CONTACT_W,
            },
            trig_r: ResSize {
                segments: 21,
                w: 500,
                l: 38_000,
            },
            trig_c: MosSize {
                nf: 6,
                wf: 12_000,
                l: 10_000,
            },
            drv_p: MosSize {
                nf: 15,
                wf: 10_000,
                l: 400,
            },
            drv_n: MosSize {
                nf: 2,
                wf: 5_000,
                l: 450,
            },
            clamp: ClampSize {
                nf: 106,
                wf: 16_000,
                l: 450,
                rows: 2,
            },
            local: Some(MosSize {
                nf: 8,
                wf: 5_000,
                l: 450,
            }),
            // 16 fingers: the extracted ND/PS gate stress falls from 3.04 to 2.83 V at no area
            // (the device fits the column the 8-finger one left); docs/pad33.md, make pad33-sweep.
            local_p: Some(MosSize {
                nf: 16,
                wf: 5_000,
                l: 400,
            }),
        }
    }

    fn stress(&self) -> Stress {
        Stress::hbm(self.hbm_v as f64)
    }
    fn i_pulse_ma(&self) -> u32 {
        self.stress().i_pk_ma()
    }

    /// Series resistance at 27 °C (hand figure, Ω).
    pub fn series_ohm(&self) -> f64 {
        self.series.segments as f64
            * rppd_resistance(self.series.w as f64 / 1e3, self.series.l as f64 / 1e3)
    }

    fn diode(&self, pol: DiodePolarity, s: DiodeSize, i_ma: u32) -> FingerDiode {
        FingerDiode::esd(pol, s.fingers, s.w, s.l, s.tap_w, i_ma)
    }
    pub fn primary_p(&self) -> FingerDiode {
        self.diode(DiodePolarity::PPlusInNWell, self.primary, self.i_pulse_ma())
    }
    pub fn primary_n(&self) -> FingerDiode {
        self.diode(DiodePolarity::NPlusInPSub, self.primary, self.i_pulse_ma())
    }
    fn secondary_ma(&self) -> u32 {
        (V_PAD_STRESS / self.series_ohm() * 1000.0).ceil() as u32
    }
    pub fn secondary_p(&self) -> FingerDiode {
        self.diode(
            DiodePolarity::PPlusInNWell,
            self.secondary,
            self.secondary_ma(),
        )
    }
    pub fn secondary_n(&self) -> FingerDiode {
        self.diode(
            DiodePolarity::NPlusInPSub,
            self.secondary,
            self.secondary_ma(),
        )
    }
    fn res(s: ResSize) -> RppdString {
        RppdString {
            segments: s.segments,
            w: s.w,
            l: s.l,
            dummies: 0,
            taps: false,
            bulk: "VSS".into(),
            ..RppdString::preset(crate::prim::Preset::Min)
        }
    }
    pub fn series_r(&self) -> RppdString {
        Self::res(self.series)
    }
    pub fn trigger_r(&self) -> RppdString {
        Self::res(self.trig_r)
    }
    /// A MOS of `s`: one row, or, when an even finger count would make one row more than
    /// twice as wide as tall, two rows of half the fingers each (the same device, folded).
    fn mos(model: MosModel, s: MosSize) -> MosArray {
        let row = s.nf as Nm * (s.l + crate::prim::mos_row::SD_W);
        let rows = if s.nf.is_multiple_of(2) && row > 2 * (s.wf + 4_000) {
            2
        } else {
            1
        };
        MosArray::plain(model, s.nf / rows, s.wf, s.l, rows)
    }
    pub fn trigger_c(&self) -> MosArray {
        Self::mos(MosModel::HvNmos, self.trig_c)
    }
    pub fn driver_p(&self) -> MosArray {
        Self::mos(MosModel::HvPmos, self.drv_p)
    }
    pub fn driver_n(&self) -> MosArray {
        Self::mos(MosModel::HvNmos, self.drv_n)
    }
    pub fn local_clamp(&self) -> Option<MosArray> {
        self.local.map(|s| Self::mos(MosModel::HvNmos, s))
    }
    pub fn local_clamp_p(&self) -> Option<MosArray> {
        self.local_p.map(|s| Self::mos(MosModel::HvPmos, s))
    }
    pub fn rail_clamp(&self) -> ClampMos {
        ClampMos {
            nf: self.clamp.nf,
            wf: self.clamp.wf,
            l: self.clamp.l,
            rows: self.clamp.rows,
            i_pulse_ma: self.i_pulse_ma(),
        }
    }

    /// Space between the clamp's two bars (turned clamp), less a gap at each.
    fn inner_height(&self) -> Nm {
        let c = Part::new(
            &self.rail_clamp(),
            Some(Orient::R90),
            0,
            0,
            Anchor::BottomLeft,
        );
        c.pin("D", Metal::M4).rect.y0 - c.pin("S", Metal::M4).rect.y1 - 2 * GAP
    }

    /// Column A from the p diode's tie bar top to the n diode's bottom.
    fn column_a_height(&self) -> Nm {
        let p = Part::new(
            &self.primary_p(),
            Some(Orient::MirrorY),
            0,
            0,
            Anchor::TopLeft,
        );
        let n = Part::new(&self.primary_n(), None, 0, 0, Anchor::TopLeft);
        let tie = p.pin("K", Metal::M2).rect.y1;
        tie - p.activ_box().y0 + self.spacing + n.bbox().height()
    }

    /// The small devices in columns of at most `avail` height: tallest first, each into the
    /// first column it fits (first-fit decreasing).
    fn columns(&self, avail: Nm) -> Vec<Vec<PartSpec>> {
        let mut small: Vec<PartSpec> = self
            .parts()
            .into_iter()
            .filter(|(prefix, _, _)| !["P", "N", "C"].contains(prefix))
            .collect();
        let h = |p: &PartSpec| p.1.layout().bbox().unwrap().height();
        small.sort_by_key(|p| std::cmp::Reverse(h(p)));
        let mut cols: Vec<(Nm, Vec<PartSpec>)> = vec![];
        for p in small {
            let hp = h(&p);
            match cols.iter_mut().find(|(used, _)| used + hp <= avail) {
                Some((used, c)) => {
                    *used += hp + GAP;
                    c.push(p);
                }
                None => cols.push((hp + GAP, vec![p])),
            }
        }
        cols.into_iter().map(|(_, c)| c).collect()
    }

    /// The tallest small device (each must fit between the bars, above the bus zone).
    fn tallest_small(&self) -> Nm {
        self.parts()
            .iter()
            .filter(|(prefix, _, _)| !["P", "N", "C"].contains(prefix))
            .map(|(_, p, _)| p.layout().bbox().unwrap().height())
            .max()
            .unwrap_or(0)
    }

    /// Smallest `spacing` (the n diode's outer NWell edge to the p diode's outer p+ ring Activ):
    /// NW.f; the rings' Activ and Metal1 (NW.e further in) then keep Act.b and M1.e.
    pub fn min_spacing() -> (Nm, &'static str) {
        const _: () = assert!(NW_f + NW_e >= Act_b && NW_f + NW_e >= M1_e);
        (NW_f, "NW.f")
    }

    /// Every primitive with the block nets of its ports: (prefix, primitive, connections).
    fn parts(&self) -> Vec<PartSpec> {
        let mut v: Vec<PartSpec> = vec![
            (
                "P",
                Box::new(self.primary_p()),
                vec![("A", "PAD"), ("K", "VDD"), ("VSS", "VSS")],
            ),
            (
                "N",
                Box::new(self.primary_n()),
                vec![("A", "VSS"), ("K", "PAD"), ("VDD", "VDD")],
            ),
            (
                "S",
                Box::new(self.series_r()),
                vec![("A", "PAD"), ("B", "CORE"), ("VSS", "VSS")],
            ),
            (
                "SP",
                Box::new(self.secondary_p()),
                vec![("A", "CORE"), ("K", "VDD"), ("VSS", "VSS")],
            ),
            (
                "SN",
                Box::new(self.secondary_n()),
                vec![("A", "VSS"), ("K", "CORE"), ("VDD", "VDD")],
            ),
        ];
        if let Some(lc) = self.local_clamp() {
            v.push((
                "L",
                Box::new(lc),
                vec![("D", "CORE"), ("G", "NGATE"), ("S", "VSS"), ("B", "VSS")],
            ));
        }
        if let Some(lc) = self.local_clamp_p() {
            v.push((
                "LP",
                Box::new(lc),
                vec![("D", "CORE"), ("G", "TRIG"), ("S", "VDD"), ("B", "VDD")],
            ));
        }
        v.extend([
            (
                "IP",
                Box::new(self.driver_p()) as Box<dyn Primitive>,
                vec![("D", "NGATE"), ("G", "TRIG"), ("S", "VDD"), ("B", "VDD")],
            ),
            (
                "IN",
                Box::new(self.driver_n()),
                vec![("D", "NGATE"), ("G", "TRIG"), ("S", "VSS"), ("B", "VSS")],
            ),
            (
                "RT",
                Box::new(self.trigger_r()),
                vec![("A", "VDD"), ("B", "TRIG"), ("VSS", "VSS")],
            ),
            (
                "CT",
                Box::new(self.trigger_c()),
                vec![("D", "VSS"), ("G", "TRIG"), ("S", "VSS"), ("B", "VSS")],
            ),
            (
                "C",
                Box::new(self.rail_clamp()),
                vec![("D", "VDD"), ("G", "NGATE"), ("S", "VSS")],
            ),
        ]);
        v
    }
}

/// A part of the block: its name prefix, the primitive, and the block net of each port.
type PartSpec = (
    &'static str,
    Box<dyn Primitive>,
    Vec<(&'static str, &'static str)>,
);

/// Smallest tie: one contact across.
const CONTACT_W: Nm = Cnt_a + 2 * Cnt_c;

/// The pins of a part that the block connects: of several pins of one block net that overlap
/// (a diode's tie bar over its ring), only the one on the highest metal, so that no two via
/// stacks overlap.
fn one_pin_per_place(pins: &[Pin], conn: &[(&str, &str)]) -> Vec<Pin> {
    let net_of = |p: &Pin| conn.iter().find(|(q, _)| *q == p.net).map(|c| c.1);
    let mut sorted: Vec<&Pin> = pins.iter().filter(|p| net_of(p).is_some()).collect();
    sorted.sort_by_key(|p| std::cmp::Reverse(p.metal));
    let mut kept: Vec<Pin> = vec![];
    for p in sorted {
        let overlaps = kept.iter().any(|k| {
            net_of(k) == net_of(p)
                && k.rect.x0 < p.rect.x1
                && p.rect.x0 < k.rect.x1
                && k.rect.y0 < p.rect.y1
                && p.rect.y0 < k.rect.y1
        });
        if !overlaps {
            kept.push(p.clone());
        }
    }
    kept
}

/// The nets of a trunk channel, left to right.
const TRUNK_NETS: [&str; 6] = ["NGATE", "PAD", "TRIG", "CORE", "VDD", "VSS"];
/// Nets a Metal5 bus joins across channels (the rails join through the bars).
const BUS_NETS: [&str; 4] = ["NGATE", "PAD", "TRIG", "CORE"];

impl Primitive for PadCell {
    fn cell_name(&self) -> String {
        "pad33".into()
    }
    fn shapes_bound(&self) -> u64 {
        self.shapes_bound_estimate()
    }

    fn check(&self) -> Result<(), ParamError> {
        require(
            (500..=8000).contains(&self.hbm_v),
            "hbm_v",
            "range",
            "HBM rating from 500 V to 8 kV",
        )?;
        let (smin, rule) = PadCell::min_spacing();
        require_min(self.spacing, smin, "spacing", rule)?;
        for (name, r) in [("series", self.series), ("trig_r", self.trig_r)] {
            // A and B heads on opposite ends, so their straps to the channels never cross.
            require(
                r.segments % 2 == 1,
                name,
                "routing",
                "an odd number of segments (A at the bottom, B at the top)",
            )?;
        }
        for (_, p, _) in self.parts() {
            p.check().map_err(|e| ParamError {
                param: format!("{}.{}", p.cell_name(), e.param),
                ..e
            })?;
        }
        // Both columns lie between the clamp's bars (the cell's VDD and VSS bars).
        let inner = self.inner_height();
        let bus = BUS_NETS.len() as Nm * TRUNK_PITCH + GAP;
        let (a, c) = (self.column_a_height(), self.tallest_small());
        require(
            a + bus <= inner + self.rail_clamp().bar_w() && c + bus <= inner,
            "clamp.nf",
            "floorplan",
            format!(
                "the columns beside the clamp ({} and {} µm) must fit between its bars ({} µm): \
                 more clamp fingers per row, or smaller devices",
                fmt_um(a),
                fmt_um(c),
                fmt_um(inner)
            ),
        )
    }

    fn layout(&self) -> Layout {
        let mut l = Layout::new(&self.cell_name());
        let p_dio = self.primary_p();
        let n_dio = self.primary_n();
        // Column A: p diode mirrored (ties on top), n diode below it at `spacing`.
        let p_part = Part::new(&p_dio, Some(Orient::MirrorY), 0, 0, Anchor::TopLeft);
        let n_tmp = Part::new(&n_dio, None, 0, 0, Anchor::TopLeft);
        // `spacing`: from the n diode's outer NWell edge (its box) to the p diode's outer p+ ring.
        let dy = p_part.activ_box().y0 - self.spacing - n_tmp.bbox().y1;
        let n_part = Part::new(&n_dio, None, 0, dy + n_tmp.bbox().y1, Anchor::TopLeft);
        let col_a = p_part.bbox().union(&n_part.bbox());
        // The clamp: its drain bar's top level with the p diode's tie bar top.
        let clamp = self.rail_clamp();
        let c_tmp = Part::new(&clamp, Some(Orient::R90), 0, 0, Anchor::BottomLeft);
        let d_bar = c_tmp.pin("D", Metal::M4).rect;
        let tie_p = p_part.pin("K", Metal::M2).rect;
        let cx0 = col_a.x1 + GAP;
        let c_part = Part::new(
            &clamp,
            Some(Orient::R90),
            cx0,
            tie_p.y1 - (d_bar.y1 - c_tmp.bbox().y0),
            Anchor::BottomLeft,
        );
        let top_bar = c_part.pin("D", Metal::M4).rect;
        let bot_bar = c_part.pin("S", Metal::M4).rect;
        // Column C: the small devices in columns between the bars, each column with a channel
        // of trunks on its right that only its own devices' straps reach (so no strap crosses
        // a device or another column's strap); the signal nets' trunks of different channels are
        // joined by Metal5 buses in a zone above the bottom bar.
        let bus_y0 = bot_bar.y1 + GAP;
        let avail = (top_bar.y0 - GAP) - (bus_y0 + BUS_NETS.len() as Nm * TRUNK_PITCH + GAP);
        let mut x = c_part.bbox().x1 + GAP;
        let mut channels: Vec<Vec<Trunk>> = vec![];
        for column in self.columns(avail) {
            let mut y = top_bar.y0 - GAP;
            let mut parts = vec![];
            for (_, prim, conn) in &column {
                let part = Part::new(prim.as_ref(), None, x, y, Anchor::TopLeft);
                y = part.bbox().y0 - GAP;
                parts.push((part, conn.clone()));
            }
            let ch0 = parts.iter().map(|(p, _)| p.bbox().x1).max().unwrap() + GAP;
            let mut trunks: Vec<Trunk> = TRUNK_NETS
                .iter()
                .enumerate()
                .map(|(i, net)| Trunk::new(net, ch0 + i as Nm * TRUNK_PITCH))
                .collect();
            for (part, conn) in &parts {
                l.place_unlabelled(&part.layout, 0, 0);
                for pin in one_pin_per_place(&part.layout.pins, conn) {
                    let net = conn.iter().find(|(p, _)| *p == pin.net).unwrap().1;
                    let k = TRUNK_NETS.iter().position(|t| *t == net).unwrap();
                    trunks[k].connect(&mut l, &pin, Side::Right);
                }
            }
            x = ch0 + TRUNK_NETS.len() as Nm * TRUNK_PITCH + GAP;
            channels.push(trunks);
        }
        let x_end = x - GAP;
        for part in [&p_part, &n_part, &c_part] {
            l.place_unlabelled(&part.layout, 0, 0);
        }
        let idx = |net: &str| TRUNK_NETS.iter().position(|t| *t == net).unwrap();
        // Clamp gate: up to Metal5 on its stub, across to the first channel's NGATE trunk.
        let g = c_part.pin("G", Metal::M2).rect;
        let first = &mut channels[0];
        let (gx0, gx1) = first[idx("NGATE")].x();
        let g_land = Rect::new(g.x0, g.y1 - STRAP_W, g.x1, g.y1);
        stack(&mut l, g_land, Metal::M2, Metal::M5);
        l.rect(METAL5, Rect::new(g_land.x0, g_land.y0, gx1, g_land.y1));
        stack(
            &mut l,
            Rect::new(gx0, g_land.y0, gx1, g_land.y1),
            Metal::M4,
            Metal::M5,
        );
        first[idx("NGATE")].reach(g_land.y0, g_land.y1);
        // Cell bars: Metal4 + Metal5 over the clamp's bars, across the whole cell.
        let cell_top = Rect::new(0, top_bar.y0, x_end, top_bar.y1);
        let cell_bot = Rect::new(0, bot_bar.y0, x_end, bot_bar.y1);
        for bar in [cell_top, cell_bot] {
            stack(&mut l, bar, Metal::M4, Metal::M5);
        }
        // Column A: p diode ties up into the VDD bar.
        let tie_top = Rect::new(tie_p.x0, tie_p.y0.max(cell_top.y0), tie_p.x1, tie_p.y1);
        // (to Metal4: the bar's own Via4 array joins Metal5)
        stack(&mut l, tie_top, Metal::M2, Metal::M4);
        // n diode ties down to the VSS bar: stack to Metal4 and a Metal4 strap.
        let tie_n = n_part.pin("A", Metal::M2).rect;
        stack(&mut l, tie_n, Metal::M2, Metal::M4);
        l.rect(METAL4, Rect::new(tie_n.x0, cell_bot.y0, tie_n.x1, tie_n.y1));
        // PAD between the junction bars (Metal3), and up to a Metal5 plate: the PAD pin.
        let jp = p_part.pin("A", Metal::M2).rect;
        let jn = n_part.pin("K", Metal::M2).rect;
        let pad_bus = Rect::new(jp.x0.max(jn.x0), jn.y0, jp.x1.min(jn.x1), jp.y1);
        stack(&mut l, jp, Metal::M2, Metal::M3);
        stack(&mut l, jn, Metal::M2, Metal::M3);
        l.rect(METAL3, pad_bus);
        let between = Rect::new(pad_bus.x0, jn.y1, pad_bus.x1, jp.y0);
        let plate = if between.height() >= STRAP_W {
            between
        } else {
            pad_bus
        };
        stack(&mut l, plate, Metal::M3, Metal::M5);
        l.pin("PAD", Metal::M5, plate);
        // Metal5 from the plate to the first channel's PAD trunk (Via4 down onto it).
        let (tx0, tx1) = channels[0][idx("PAD")].x();
        let yc = (plate.y0 + plate.y1) / 2;
        let pad_strap = Rect::new(plate.x0, yc - STRAP_W / 2, tx1, yc + STRAP_W / 2);
        l.rect(METAL5, pad_strap);
        let land = Rect::new(tx0, pad_strap.y0, tx1, pad_strap.y1);
        stack(&mut l, land, Metal::M4, Metal::M5);
        channels[0][idx("PAD")].reach(land.y0, land.y1);
        // Outer rings of column A: the p diode's substrate ring (VSS) down a Metal3 strap in the
        // gap right of column A; the n diode's NWell ring (VDD) up a Metal4 strap on its left side.
        let pa = p_part.activ_box();
        let ring_w = self.primary.tap_w;
        let p_ring_right = Rect::new(pa.x1 - ring_w, pa.y0 + ring_w, pa.x1, pa.y1 - ring_w);
        let xs = col_a.x1 + (GAP - STRAP_W) / 2;
        let tap = Rect::new(
            p_ring_right.x0,
            p_ring_right.y0,
            p_ring_right.x1,
            p_ring_right.y0 + STRAP_W.max(ring_w),
        );
        stack(&mut l, tap, Metal::M1, Metal::M3);
        l.rect(METAL3, Rect::new(tap.x0, tap.y0, xs + STRAP_W, tap.y1));
        let vss_strap = Rect::new(xs, cell_bot.y0, xs + STRAP_W, tap.y1);
        l.rect(METAL3, vss_strap);
        stack(
            &mut l,
            Rect::new(xs, cell_bot.y0, xs + STRAP_W, cell_bot.y1),
            Metal::M3,
            Metal::M4,
        );
        let na = n_part.activ_box();
        let n_ring_left = Rect::new(
            na.x0,
            na.y1 - ring_w - STRAP_W,
            na.x0 + ring_w,
            na.y1 - ring_w,
        );
        stack(&mut l, n_ring_left, Metal::M1, Metal::M4);
        l.rect(
            METAL4,
            Rect::new(n_ring_left.x0, n_ring_left.y0, n_ring_left.x1, cell_top.y1),
        );
        // Signal trunks of several channels: one Metal5 bus each in the zone above the bottom
        // bar, Via4 onto every trunk that carries the net.
        for (k, net) in BUS_NETS.iter().enumerate() {
            let used: Vec<usize> = (0..channels.len())
                .filter(|&c| channels[c][idx(net)].span.is_some())
                .collect();
            if used.len() < 2 {
                continue;
            }
            let y0 = bus_y0 + k as Nm * TRUNK_PITCH;
            let (a, b) = (used[0], used[used.len() - 1]);
            let bus = Rect::new(
                channels[a][idx(net)].x0,
                y0,
                channels[b][idx(net)].x().1,
                y0 + STRAP_W,
            );
            l.rect(METAL5, bus);
            for &c in &used {
                let t = &mut channels[c][idx(net)];
                let (t0, t1) = t.x();
                stack(
                    &mut l,
                    Rect::new(t0, y0, t1, y0 + STRAP_W),
                    Metal::M4,
                    Metal::M5,
                );
                t.reach(y0, y0 + STRAP_W);
            }
        }
        // Trunks: VDD up into the top bar, VSS down into the bottom bar, the rest over their
        // straps (unused trunks are not drawn).
        let mut core_pin = false;
        for t in channels.iter().flatten() {
            let reach = match t.net.as_str() {
                "VDD" => Some((cell_top.y0, cell_top.y1)),
                "VSS" => Some((cell_bot.y0, cell_bot.y1)),
                _ => None,
            };
            if t.span.is_none() {
                continue;
            }
            let r = t.finish(&mut l, reach);
            if t.net == "CORE" && !core_pin {
                l.pin("CORE", Metal::M4, r);
                core_pin = true;
            }
        }
        l.pin("VDD", Metal::M5, cell_top);
        l.pin("VSS", Metal::M5, cell_bot);
        l
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(&self.cell_name(), &["PAD", "CORE", "VDD", "VSS"]);
        for (prefix, prim, conn) in self.parts() {
            s.absorb(&prim.schematic(), prefix, &conn);
        }
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn default_cell_is_legal() {
        PadCell::default_cell().check().unwrap();
    }

    #[test]
    fn the_hand_analysis_reads_this_cell_s_primary_diodes() {
        let c = PadCell::default_cell();
        let (n, p) = crate::hand::pad::SIGNED_OFF.primaries();
        assert_eq!((c.primary_n(), c.primary_p()), (n, p));
        assert_eq!(c.spacing, crate::hand::pad::SIGNED_OFF.spacing);
    }

    #[test]
    fn ports_are_the_issue_s() {
        let s = PadCell::default_cell().schematic();
        assert_eq!(s.ports, ["PAD", "CORE", "VDD", "VSS"]);
    }
}

/// `--params` for pad33: the nested sizes as flat keys (`primary_fingers`, `clamp_rows`,
/// `local_nf`, ..), each optional with the signed-off cell's value as its default, each with
/// the kind and bounds of the primitive parameter it sets.
impl PadCell {
    /// The table's kinds and bounds; `params()` gives each key its default from
    /// `default_cell()`, which is what `Params::parse` reads against.
    pub const PARAMS: &'static [Param] = &[
        Param::count(
            "hbm_v",
            500,
            8000,
            "HBM rating the cell is sized for, up to 8 kV (JS-001 class 3B)",
        )
        .or(ParamDefault::Derived),
        part("primary_fingers", FingerDiode::PARAMS, "fingers"),
        part("primary_w", FingerDiode::PARAMS, "w"),
        part("primary_l", FingerDiode::PARAMS, "l"),
        part("primary_tap_w", FingerDiode::PARAMS, "tap_w"),
        part("spacing", FingerDiode::PARAMS, "w"),
        part("series_segments", RppdString::PARAMS, "segments"),
        part("series_w", RppdString::PARAMS, "w"),
        part("series_l", RppdString::PARAMS, "l"),
        part("secondary_fingers", FingerDiode::PARAMS, "fingers"),
        part("secondary_w", FingerDiode::PARAMS, "w"),
        part("secondary_l", FingerDiode::PARAMS, "l"),
        part("secondary_tap_w", FingerDiode::PARAMS, "tap_w"),
        part("trig_r_segments", RppdString::PARAMS, "segments"),
        part("trig_r_w", RppdString::PARAMS, "w"),
        part("trig_r_l", RppdString::PARAMS, "l"),
        part("trig_c_nf", MosArray::PARAMS, "nf"),
        part("trig_c_wf", MosArray::PARAMS, "wf"),
        part("trig_c_l", MosArray::PARAMS, "l"),
        part("drv_p_nf", MosArray::PARAMS, "nf"),
        part("drv_p_wf", MosArray::PARAMS, "wf"),
        part("drv_p_l", MosArray::PARAMS, "l"),
        part("drv_n_nf", MosArray::PARAMS, "nf"),
        part("drv_n_wf", MosArray::PARAMS, "wf"),
        part("drv_n_l", MosArray::PARAMS, "l"),
        part("clamp_nf", ClampMos::PARAMS, "nf"),
        part("clamp_wf", ClampMos::PARAMS, "wf"),
        part("clamp_l", ClampMos::PARAMS, "l"),
        part("clamp_rows", ClampMos::PARAMS, "rows"),
        Param::flag("local").or(ParamDefault::Derived),
        part("local_nf", MosArray::PARAMS, "nf"),
        part("local_wf", MosArray::PARAMS, "wf"),
        part("local_l", MosArray::PARAMS, "l"),
        Param::flag("local_p").or(ParamDefault::Derived),
        part("local_p_nf", MosArray::PARAMS, "nf"),
        part("local_p_wf", MosArray::PARAMS, "wf"),
        part("local_p_l", MosArray::PARAMS, "l"),
    ];

    /// The PMOS local clamp's size when the default cell has none.
    const LOCAL_P_IF_NONE: MosSize = MosSize {
        nf: 2,
        wf: 5_000,
        l: 400,
    };

    /// The local clamp's size when the default cell has none (its keys still need defaults).
    const LOCAL_IF_NONE: MosSize = MosSize {
        nf: 2,
        wf: 5_000,
        l: 450,
    };

    /// This cell's value of every key of `PARAMS`, in its order.
    fn flat(&self) -> Vec<(&'static str, ParamDefault)> {
        let c = |n: u32| ParamDefault::Count(n as i64);
        let len = ParamDefault::Len;
        let local = self.local.unwrap_or(PadCell::LOCAL_IF_NONE);
        let mut v = vec![("hbm_v", c(self.hbm_v))];
        let diode = |k: &'static str, d: DiodeSize| -> [(&'static str, ParamDefault); 4] {
            let keys: &[&'static str; 4] = match k {
                "primary" => &["primary_fingers", "primary_w", "primary_l", "primary_tap_w"],
                _ => &[
                    "secondary_fingers",
                    "secondary_w",
                    "secondary_l",
                    "secondary_tap_w",
                ],
            };
            [
                (keys[0], c(d.fingers)),
                (keys[1], len(d.w)),
                (keys[2], len(d.l)),
                (keys[3], len(d.tap_w)),
            ]
        };
        let res = |keys: [&'static str; 3], r: ResSize| {
            [
                (keys[0], c(r.segments)),
                (keys[1], len(r.w)),
                (keys[2], len(r.l)),
            ]
        };
        let mos = |keys: [&'static str; 3], m: MosSize| {
            [
                (keys[0], c(m.nf)),
                (keys[1], len(m.wf)),
                (keys[2], len(m.l)),
            ]
        };
        v.extend(diode("primary", self.primary));
        v.push(("spacing", len(self.spacing)));
        v.extend(res(
            ["series_segments", "series_w", "series_l"],
            self.series,
        ));
        v.extend(diode("secondary", self.secondary));
        v.extend(res(
            ["trig_r_segments", "trig_r_w", "trig_r_l"],
            self.trig_r,
        ));
        v.extend(mos(["trig_c_nf", "trig_c_wf", "trig_c_l"], self.trig_c));
        v.extend(mos(["drv_p_nf", "drv_p_wf", "drv_p_l"], self.drv_p));
        v.extend(mos(["drv_n_nf", "drv_n_wf", "drv_n_l"], self.drv_n));
        v.extend([
            ("clamp_nf", c(self.clamp.nf)),
            ("clamp_wf", len(self.clamp.wf)),
            ("clamp_l", len(self.clamp.l)),
            ("clamp_rows", c(self.clamp.rows)),
            ("local", ParamDefault::Flag(self.local.is_some())),
        ]);
        v.extend(mos(["local_nf", "local_wf", "local_l"], local));
        v.push(("local_p", ParamDefault::Flag(self.local_p.is_some())));
        let local_p = self.local_p.unwrap_or(PadCell::LOCAL_P_IF_NONE);
        v.extend(mos(["local_p_nf", "local_p_wf", "local_p_l"], local_p));
        v
    }

    /// `PARAMS` with the signed-off cell's values as defaults (`olguard params pad33`).
    pub fn params() -> Vec<Param> {
        crate::params::with_defaults(PadCell::PARAMS, &PadCell::default_cell().flat(), "PadCell")
    }

    /// A cell from a JSON object of flat keys (lengths in µm); absent keys keep the
    /// signed-off cell's values.
    pub fn from_json(v: &Value) -> Result<PadCell, ParamError> {
        let p = Params::parse(&PadCell::params(), v)?;
        let diode = |k: &str| DiodeSize {
            fingers: p.count(&format!("{k}_fingers")),
            w: p.len(&format!("{k}_w")),
            l: p.len(&format!("{k}_l")),
            tap_w: p.len(&format!("{k}_tap_w")),
        };
        let res = |k: &str| ResSize {
            segments: p.count(&format!("{k}_segments")),
            w: p.len(&format!("{k}_w")),
            l: p.len(&format!("{k}_l")),
        };
        let mos = |k: &str| MosSize {
            nf: p.count(&format!("{k}_nf")),
            wf: p.len(&format!("{k}_wf")),
            l: p.len(&format!("{k}_l")),
        };
        Ok(PadCell {
            flavour: Flavour::Hv,
            hbm_v: p.count("hbm_v"),
            primary: diode("primary"),
            spacing: p.len("spacing"),
            series: res("series"),
            secondary: diode("secondary"),
            trig_r: res("trig_r"),
            trig_c: mos("trig_c"),
            drv_p: mos("drv_p"),
            drv_n: mos("drv_n"),
            clamp: ClampSize {
                nf: p.count("clamp_nf"),
                wf: p.len("clamp_wf"),
                l: p.len("clamp_l"),
                rows: p.count("clamp_rows"),
            },
            local: p.flag("local").then(|| mos("local")),
            local_p: p.flag("local_p").then(|| mos("local_p")),
        })
    }

    /// Upper bound of the elements `layout` draws: every part's own bound and the routing.
    /// Parts whose own bounds already pass `MAX_SHAPES` are refused undrawn; otherwise they
    /// are drawn (within the budget) and their boxes bound the routing's regions: per part pin
    /// a stack to Metal3, a strap and a Via3 onto its trunk; the cell bars (Via4 across the
    /// cell: column A, the clamp and every small device side by side); Via2 to Via4 under the
    /// primary diodes' tie and junction bars and the PAD plate, all within column A (its diodes
    /// unturned, stacked at `spacing`); the ring, gate and PAD straps. The property test holds
    /// it against the drawing.
    pub fn shapes_bound_estimate(&self) -> u64 {
        let parts = self.parts();
        let own: u64 = parts.iter().map(|(_, p, _)| p.shapes_bound()).sum();
        if own > MAX_SHAPES {
            return own;
        }
        let drawn: Vec<(&str, Layout)> = parts.iter().map(|(k, p, _)| (*k, p.layout())).collect();
        let pins: u64 = drawn.iter().map(|(_, l)| l.pins.len() as u64).sum();
        let boxes: Vec<(&str, Rect)> = drawn.iter().map(|(k, l)| (*k, l.bbox().unwrap())).collect();
        let of = |ks: &[&str]| -> Vec<Rect> {
            boxes
                .iter()
                .filter(|(k, _)| ks.contains(k))
                .map(|b| b.1)
                .collect()
        };
        let long = |r: Rect| r.width().max(r.height());
        // Column A: the primary diodes stacked at `spacing`, unturned.
        let w_a = of(&["P", "N"])
            .into_iter()
            .map(|r| r.width())
            .max()
            .unwrap_or(0);
        let h_a = of(&["P", "N"]).into_iter().map(|r| r.height()).sum::<Nm>() + self.spacing;
        // The cell: column A, the clamp (turned), the small devices however they are stacked
        // (each at its longer side, side by side), gaps and the trunk channel.
        let clamp = of(&["C"]).into_iter().map(long).max().unwrap_or(0);
        let small: Nm = boxes
            .iter()
            .filter(|(k, _)| !["P", "N", "C"].contains(k))
            .map(|b| long(b.1) + GAP)
            .sum();
        let w_cell = w_a + clamp + small + 4 * GAP + 8 * TRUNK_PITCH;
        let bar = self.rail_clamp().bar_w();
        let ring = self.primary.tap_w.max(STRAP_W);
        let per_pin = 8 + 3 * cuts_bound(2 * STRAP_W, STRAP_W);
        let bars = 2 * (3 + cuts_bound(w_cell, bar));
        let column_a = 4 * cuts_bound(w_a, h_a);
        let rings = 2 * cuts_bound(ring, ring) + 3 * cuts_bound(ring, STRAP_W);
        // The VSS strap's stack, the PAD land, the clamp gate's stack to Metal5 and its land.
        let straps = cuts_bound(STRAP_W, bar) + 5 * cuts_bound(2 * STRAP_W, STRAP_W);
        own + pins * per_pin + bars + column_a + rings + straps + ROUTE_FIXED
    }
}

/// Routing elements besides the cut arrays: trunks, patches, straps, the cell's pins.
const ROUTE_FIXED: u64 = 64;

/// `table`'s parameter `from`, renamed `key`, defaulting to the signed-off cell's value.
pub(crate) const fn part(key: &'static str, table: &[Param], from: &str) -> Param {
    let mut i = 0;
    while i < table.len() {
        let (a, b) = (table[i].key.as_bytes(), from.as_bytes());
        let mut same = a.len() == b.len();
        let mut j = 0;
        while same && j < a.len() {
            same = a[j] == b[j];
            j += 1;
        }
        if same {
            return Param {
                key,
                default: ParamDefault::Derived,
                ..table[i]
            };
        }
        i += 1;
    }
    panic!("no such parameter in the part's table");
}

#[cfg(test)]
mod params_tests {
    use super::*;
    use serde_json::json;

    #[test]
    fn no_keys_give_the_default_cell_and_every_key_round_trips() {
        let d = PadCell::default_cell();
        assert_eq!(PadCell::from_json(&json!({})).unwrap(), d);
        let mut c = d.clone();
        c.hbm_v = 4000;
        c.primary.fingers += 1;
        c.clamp.rows += 1;
        c.local = None;
        let mut obj = serde_json::Map::new();
        for (k, v) in c.flat() {
            let j = match v {
                ParamDefault::Count(n) => json!(n),
                ParamDefault::Len(x) => json!(x as f64 / 1000.0),
                ParamDefault::Flag(b) => json!(b),
                other => panic!("{k}: {other:?}"),
            };
            obj.insert(k.into(), j);
        }
        assert_eq!(PadCell::from_json(&Value::Object(obj)).unwrap(), c);
    }

    #[test]
    fn keys_are_bounded_like_the_parts_and_refused_by_name() {
        assert_eq!(PadCell::params().len(), PadCell::PARAMS.len());
        let e = PadCell::from_json(&json!({"clamp_nf": 1})).unwrap_err();
        assert_eq!(e.param, "clamp_nf");
        let e = PadCell::from_json(&json!({"primary_fingers": 1000})).unwrap_err();
        assert_eq!(e.param, "primary_fingers");
        let e = PadCell::from_json(&json!({"clamp": {"nf": 4}})).unwrap_err();
        assert_eq!(e.param, "clamp");
        let e = PadCell::from_json(&json!({"local": "yes"})).unwrap_err();
        assert_eq!(e.param, "local");
    }
}

use crate::params::{Default as ParamDefault, Param, Params, MAX_SHAPES};
use crate::prim::draw::cuts_bound;
use serde_json::Value;
