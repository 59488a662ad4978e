//! `ref8`: the ΔVBE/R current reference with eight sourced branches,
//! `.subckt ref8 VDD VSS IOUT1 .. IOUT8` (circuit: sim/ref8/ref8_sch.sp, device table:
//! sim/ref8/DEVICES.md).
//!
//! Parts (primitives only): the npn13G2 1:N array (2-D common centroid with dummies, unturned:
//! the kit's LVS reads an npn13G2's emitter width along x), one interleaved rppd array for R1,
//! R2A, R2B and RB with dummies at its ends, the cascoded PMOS mirror P1 in four rows (a facing
//! pair and that pair turned by 180°: every unit has its point image about the array's centre,
//! the reference's units in the inner rows' middles), the core pair MN1/MN2 (two one-row nmos
//! arrays side by side, same orientation) and the three start-up devices.
//!
//! Floorplan (x right, y up):
//! ```text
//!  +------+---------------------------+-------------+
//!  | npn  | P1 upper half (turned)    |  rppd array |
//!  | 3x3  +---------------------------+  (R2A R1    |
//!  |      | P1 lower half             |   R2B RB)   |
//!  +------+--------+---------+--------+-------------+
//!  | start-up      | MN1      | MN2      |           (lanes over the band)
//!  +---------------+----------+----------+----------+
//! ```
//! Routing: every primitive draws on Metal1/Metal2 only (the npn's emitter rails and trunks
//! excepted). The block adds, per net, a horizontal Metal3 lane over the band (above its tracks,
//! which MN1/MN2, mirrored, keep at the bottom) and vertical Metal4 drops from each pin (a via
//! stack at the pin) to its lane; the npn's collector and base trunks run on down to theirs.
//! The mirror halves' tracks of one net meet on a Metal4 vertical through taps on both, each at
//! its own x. Metal5 carries the rails only: VSS along the bottom edge (every ring and VSS pin
//! reaches it), VDD over the mirror's two source tracks (fed at taps symmetric about the
//! mirror's centre, joined over its left ring sides). The eight branch outputs leave the
//! mirror's drain tracks at taps symmetric about its centre and run up on Metal4 to pins on the
//! top edge.

use super::pad33::part;
use super::route::stack;
use crate::geom::{snap_down, Layout, Orient, Rect};
use crate::netlist::{MosModel, Subckt};
use crate::params::{Default as ParamDefault, Param, Params, MAX_SHAPES};
use crate::prim::{
    require, require_min, Mirror, MosArray, NpnArray, ParamError, Primitive, RppdArray,
};
use crate::tech::*;
use serde_json::Value;

/// A MOS finger array's size: `nf` fingers of `wf` x `l` in each of `rows` rows.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosSize {
    pub nf: u32,
    pub wf: Nm,
    pub l: Nm,
    pub rows: u32,
}

#[derive(Clone, Debug, PartialEq)]
pub struct RefBlock {
    /// Q2 units (Q1 is one unit), rows of the common centroid, dummies around it.
    pub npn_n: u32,
    pub npn_rows: u32,
    pub npn_dummies: u32,
    /// Unit segments of R1 (B..Q2N), R2A (A..VSS), R2B (B..VSS) and RB (PG..NB).
    pub r_units: [u32; 4],
    /// rppd unit segment width and length, dummies at each end of the row.
    pub r_w: Nm,
    pub r_l: Nm,
    pub r_dummies: u32,
    /// Branches of the mirror (each a unit, like the reference and the side-A feed).
    pub branches: u32,
    /// Mirror unit: finger width and length (4 fingers a unit), rows.
    pub mirror_wf: Nm,
    pub mirror_l: Nm,
    pub mirror_rows: u32,
    /// MN1 and MN2 (each).
    pub core: MosSize,
    /// Start-up: MS1 (injection NMOS), MS2 (weak PMOS pull-up), MS3 (NMOS pull-down).
    pub ms1: MosSize,
    pub ms2: MosSize,
    pub ms3: MosSize,
    /// Space between neighbouring parts' outer edges.
    pub gap: Nm,
}

/// Width of a lane, a drop, a joiner (one via with its endcaps and room around it).
const WIRE: Nm = 500;
/// Pitch of neighbouring lanes and joiners (Metal3 space for the 0.5 µm wires, with margin).
const PITCH: Nm = 900;
/// Length of a via-stack patch on a track.
const PATCH: Nm = 600;
/// Height of the VSS rail (Metal5) along the bottom edge.
const RAIL_H: Nm = 2_000;
/// Smallest distance between two drops of different nets that pass each other's patches.
const DROP_SP: Nm = WIRE / 2 + PATCH / 2 + Mn_b;
/// Branch output taps: pitch along the mirror's drain tracks.
const IOUT_PITCH: Nm = 16_000;
/// Pitch of the mirror's verticals (a tap patch, Metal3/Metal4 space and margin).
const VSLOT: Nm = 1_600;

/// A part of the block: its name prefix, the primitive, and the block net of each port.
type PartSpec = (String, Box<dyn Primitive>, Vec<(String, String)>);

/// One routed shape with its net (for the self-check of the routing).
type Wire = (String, Layer, Rect);

/// A placed part: its layout moved to its place (pins kept for routing), its ring's offset
/// from its box and the ring's width.
struct Placed {
    l: Layout,
    ring_off: Nm,
    ring_w: Nm,
}

impl Placed {
    fn new(prim: &dyn Primitive, orient: Option<Orient>, x0: Nm, y0: Nm, ring_net: &str) -> Placed {
        Placed::from_layout(prim.layout(), orient, x0, y0, ring_net)
    }
    fn from_layout(raw: Layout, orient: Option<Orient>, x0: Nm, y0: Nm, ring_net: &str) -> Placed {
        let bb0 = raw.bbox().unwrap_or(Rect::new(0, 0, 1, 1));
        // The body ring's pin is its bottom side; the ring sits symmetrically in the box.
        let (ring_off, ring_w) = raw
            .pins
            .iter()
            .find(|p| p.net == ring_net && p.metal == Metal::M1)
            .map(|p| (p.rect.y0 - bb0.y0, p.rect.height()))
            .unwrap_or((0, 0));
        let l = match orient {
            Some(o) => raw.transformed(o),
            None => raw,
        };
        let bb = l.bbox().unwrap_or(Rect::new(0, 0, 1, 1));
        let mut out = Layout::new(&l.name);
        out.place(&l, x0 - bb.x0, y0 - bb.y0);
        Placed {
            l: out,
            ring_off,
            ring_w,
        }
    }
    fn bbox(&self) -> Rect {
        self.l.bbox().unwrap_or(Rect::new(0, 0, 1, 1))
    }
    fn pin(&self, net: &str) -> Result<Rect, String> {
        self.l
            .pins
            .iter()
            .find(|p| p.net == net && p.metal != Metal::M1)
            .map(|p| p.rect)
            .ok_or_else(|| format!("{}: no pin {net}", self.l.name))
    }
    /// The ring's bottom and left sides.
    fn ring_bottom(&self) -> Rect {
        let b = self.bbox();
        Rect::new(
            b.x0 + self.ring_off,
            b.y0 + self.ring_off,
            b.x1 - self.ring_off,
            b.y0 + self.ring_off + self.ring_w,
        )
    }
    fn ring_left(&self) -> Rect {
        let b = self.bbox();
        Rect::new(
            b.x0 + self.ring_off,
            b.y0 + self.ring_off,
            b.x0 + self.ring_off + self.ring_w,
            b.y1 - self.ring_off,
        )
    }
}

/// The block's own wiring, every shape tagged with its net.
struct Router {
    l: Layout,
    wires: Vec<Wire>,
}

impl Router {
    fn put(&mut self, net: &str, layer: Layer, r: Rect) {
        self.l.rect(layer, r);
        self.wires.push((net.into(), layer, r));
    }
    /// A via stack from `from` to `to` over `r`, metals of every level drawn over `r`.
    fn stack(&mut self, net: &str, r: Rect, from: Metal, to: Metal) {
        stack(&mut self.l, r, from, to);
        let mut m = from;
        loop {
            self.wires.push((net.into(), m.drawing(), r));
            if m >= to {
                break;
            }
            m = m.up().unwrap();
        }
    }
    /// A stack on a track (`t`, on `from`) at x, `PATCH` long and as high as the track.
    fn tap(&mut self, net: &str, t: Rect, x: Nm, from: Metal, to: Metal) -> Rect {
        let x0 = snap_down(x - PATCH / 2);
        let r = Rect::new(x0, t.y0, x0 + PATCH, t.y1);
        self.stack(net, r, from, to);
        r
    }
    /// A vertical wire of `WIRE` width centred on x.
    fn vline(&mut self, net: &str, layer: Layer, x: Nm, y0: Nm, y1: Nm) {
        let x0 = snap_down(x - WIRE / 2);
        self.put(net, layer, Rect::new(x0, y0, x0 + WIRE, y1));
    }
    /// A drop: Metal4 from the tap at (x, track) to the lane, Via3 onto the lane.
    fn drop_to_lane(&mut self, net: &str, x: Nm, track: Rect, from: Metal, lane: Rect) {
        let t = self.tap(net, track, x, from, Metal::M4);
        let (y0, y1) = (t.y0.min(lane.y0), t.y1.max(lane.y1));
        self.vline(net, METAL4, x, y0, y1);
        self.via3(net, x, lane);
    }
    fn via3(&mut self, net: &str, x: Nm, lane: Rect) {
        let x0 = snap_down(x - WIRE / 2);
        self.stack(
            net,
            Rect::new(x0, lane.y0, x0 + WIRE, lane.y1),
            Metal::M3,
            Metal::M4,
        );
    }
}

/// The rppd array's resistors left to right in its interleave order (the first takes the row
/// ends): (index into `r_units`, A net, B net). R2A first, so that the row ends hold two of
/// its 22 units rather than the PTAT resistor R1.
const RES: [(usize, &str, &str); 4] = [
    (1, "A", "VSS"),
    (0, "B", "Q2N"),
    (2, "B", "VSS"),
    (3, "PG", "NB"),
];

/// The nets of the band's lanes, bottom up.
const LANES: [&str; 6] = ["SU", "NB", "NG", "B", "A", "Q2N"];

impl RefBlock {
    /// The signed-off cell: the designer's device table (sim/ref8/DEVICES.md).
    pub fn default_cell() -> RefBlock {
        RefBlock {
            npn_n: 8,
            npn_rows: 3,
            npn_dummies: 1,
            r_units: [3, 22, 21, 8],
            r_w: 2_000,
            r_l: 40_200,
            r_dummies: 1,
            branches: 8,
            mirror_wf: 3_000,
            mirror_l: 6_000,
            mirror_rows: 4,
            core: MosSize {
                nf: 6,
                wf: 8_000,
                l: 20_000,
                rows: 1,
            },
            ms1: MosSize {
                nf: 1,
                wf: 1_000,
                l: 1_000,
                rows: 1,
            },
            ms2: MosSize {
                nf: 1,
                wf: 300,
                l: 20_000,
                rows: 1,
            },
            ms3: MosSize {
                nf: 1,
                wf: 2_000,
                l: 1_000,
                rows: 1,
            },
            gap: 500,
        }
    }

    pub fn npn(&self) -> NpnArray {
        NpnArray {
            n: self.npn_n,
            dummies: self.npn_dummies,
            sub: "VSS".into(),
            rows: self.npn_rows,
        }
    }
    pub fn res(&self) -> RppdArray {
        RppdArray {
            units: RES.iter().map(|(k, _, _)| self.r_units[*k]).collect(),
            w: self.r_w,
            l: self.r_l,
            gap: crate::prim::RppdString::preset(crate::prim::Preset::Min).gap,
            dummies: self.r_dummies,
            bulk: "VSS".into(),
        }
    }
    /// P1: the reference, the side-A feed and the branches, one unit each, cascoded.
    pub fn mirror(&self) -> Mirror {
        Mirror {
            model: MosModel::HvPmos,
            ratios: vec![1; self.branches as usize + 2],
            wf: self.mirror_wf,
            l: self.mirror_l,
            cascode: true,
            rows: 2,
        }
    }
    fn mos(model: MosModel, s: MosSize) -> MosArray {
        MosArray::plain(model, s.nf, s.wf, s.l, s.rows)
    }
    pub fn mn(&self) -> MosArray {
        Self::mos(MosModel::HvNmos, self.core)
    }
    pub fn ms1(&self) -> MosArray {
        Self::mos(MosModel::HvNmos, self.ms1)
    }
    pub fn ms2(&self) -> MosArray {
        Self::mos(MosModel::HvPmos, self.ms2)
    }
    pub fn ms3(&self) -> MosArray {
        Self::mos(MosModel::HvNmos, self.ms3)
    }

    fn iout(k: u32) -> String {
        format!("IOUT{k}")
    }

    /// Every primitive with the block nets of its ports: (prefix, primitive, connections).
    fn parts(&self) -> Vec<PartSpec> {
        let c = |v: &[(&str, &str)]| -> Vec<(String, String)> {
            v.iter()
                .map(|(a, b)| (a.to_string(), b.to_string()))
                .collect()
        };
        let mut mconn = c(&[
            ("G", "PG"),
            ("GC", "NB"),
            ("D1", "NG"),
            ("S", "VDD"),
            ("B", "VDD"),
        ]);
        for k in 1..=self.branches {
            mconn.push((format!("D{}", k + 1), Self::iout(k)));
        }
        vec![
            (
                "Q".into(),
                Box::new(self.npn()) as Box<dyn Primitive>,
                c(&[
                    ("C1", "A"),
                    ("B1", "A"),
                    ("E1", "VSS"),
                    ("C2", "Q2N"),
                    ("B2", "Q2N"),
                    ("E2", "VSS"),
                    ("VSS", "VSS"),
                ]),
            ),
            ("R".into(), Box::new(self.res()), {
                let mut v: Vec<(String, String)> = RES
                    .iter()
                    .enumerate()
                    .flat_map(|(k, (_, a, b))| {
                        [
                            (format!("A{}", k + 1), a.to_string()),
                            (format!("B{}", k + 1), b.to_string()),
                        ]
                    })
                    .collect();
                v.push(("VSS".into(), "VSS".into()));
                v
            }),
            ("P".into(), Box::new(self.mirror()), mconn),
            (
                "N1_".into(),
                Box::new(self.mn()),
                c(&[("D", "NG"), ("G", "NG"), ("S", "A"), ("B", "VSS")]),
            ),
            (
                "N2_".into(),
                Box::new(self.mn()),
                c(&[("D", "NB"), ("G", "NG"), ("S", "B"), ("B", "VSS")]),
            ),
            (
                "S1_".into(),
                Box::new(self.ms1()),
                c(&[("D", "NB"), ("G", "SU"), ("S", "VSS"), ("B", "VSS")]),
            ),
            (
                "S2_".into(),
                Box::new(self.ms2()),
                c(&[("D", "SU"), ("G", "VSS"), ("S", "VDD"), ("B", "VDD")]),
            ),
            (
                "S3_".into(),
                Box::new(self.ms3()),
                c(&[("D", "SU"), ("G", "NG"), ("S", "VSS"), ("B", "VSS")]),
            ),
        ]
    }

    /// Smallest `gap`: a PMOS part's NWell edge to a neighbour's p+ substrate tie (NW.f); the
    /// rings' Activ and Metal1 are further apart than that.
    pub fn min_gap() -> (Nm, &'static str) {
        const _: () = assert!(NW_f >= Act_b && NW_f >= M1_b);
        (NW_f, "NW.f")
    }

    /// Draws the block: places the parts, routes them, and returns the layout with the routed
    /// wires (or why this parameter set cannot be floorplanned).
    fn draw(&self) -> Result<(Layout, Vec<Wire>), String> {
        let g = self.gap;
        let (npn, res, mir) = (self.npn(), self.res(), self.mirror());
        let (mn, ms1, ms2, ms3) = (self.mn(), self.ms1(), self.ms2(), self.ms3());
        // The band along the bottom: the start-up devices in a row, then MN1 and MN2 side by
        // side, both mirrored about x (same orientation) so that their tracks run along the
        // band's bottom and the lanes pass over their fingers.
        let s1 = Placed::new(&ms1, None, 0, 0, "B");
        let s3 = Placed::new(&ms3, None, s1.bbox().x1 + g, 0, "B");
        let s2 = Placed::new(&ms2, None, s3.bbox().x1 + g, 0, "B");
        let n1 = Placed::new(&mn, Some(Orient::MirrorY), s2.bbox().x1 + g, 0, "B");
        let n2 = Placed::new(&mn, Some(Orient::MirrorY), n1.bbox().x1 + g, 0, "B");
        let band = [&s1, &s2, &s3, &n1, &n2];
        let band_top = band.iter().map(|p| p.bbox().y1).max().unwrap();
        // The top row: the npn at the left edge, unturned (the kit's LVS deck reads an
        // npn13G2's emitter width along x: a turned device would extract we and le exchanged);
        // the mirror in four rows, its lower pair and that pair turned by 180° abutting above
        // it (their NWells merge); the rppd array.
        let y_top = band_top + g;
        let q = Placed::new(&npn, None, 0, y_top, "VSS");
        let qb = q.bbox();
        let half = mir.quad_half_layout();
        let ma = Placed::from_layout(half.clone(), None, qb.x1 + g, y_top, "B");
        let mh = Placed::from_layout(half, Some(Orient::R180), qb.x1 + g, ma.bbox().y1, "B");
        let (mab, mhb) = (ma.bbox(), mh.bbox());
        let mb = Rect::new(mab.x0.min(mhb.x0), mab.y0, mab.x1.max(mhb.x1), mhb.y1);
        let r = Placed::new(&res, None, mb.x1 + g, y_top, "VSS");
        let rb = r.bbox();
        let h = mb.y1.max(rb.y1).max(qb.y1);
        let w = rb.x1.max(n2.bbox().x1);

        // Lanes over the band, above every band track.
        let band_tracks = band
            .iter()
            .flat_map(|p| ["S", "D", "G"].map(|t| p.pin(t)))
            .collect::<Result<Vec<_>, _>>()?;
        let lane_y0 = band_tracks.iter().map(|t| t.y1).max().unwrap() + 2 * Mn_b + WIRE / 2;
        let lanes: Vec<Rect> = (0..LANES.len())
            .map(|k| {
                let y0 = crate::geom::snap_up(lane_y0 + k as Nm * PITCH);
                Rect::new(0, y0, 0, y0 + WIRE)
            })
            .collect();
        if lanes[LANES.len() - 1].y1 + 2 * Mn_b + PATCH / 2 > y_top {
            return Err("the lanes do not fit over the band".into());
        }
        let lane_of = |net: &str| lanes[LANES.iter().position(|n| *n == net).unwrap()];

        let mut l = Layout::new(&self.cell_name());
        for p in [&q, &s1, &s2, &s3, &n1, &n2, &ma, &mh, &r] {
            l.place_unlabelled(&p.l, 0, 0);
        }
        let mut rt = Router { l, wires: vec![] };
        let mut lane_x: Vec<(Nm, Nm)> = vec![(Nm::MAX, Nm::MIN); LANES.len()];
        let mut use_lane = |net: &str, x: Nm| {
            let k = LANES.iter().position(|n| *n == net).unwrap();
            lane_x[k] = (lane_x[k].0.min(x), lane_x[k].1.max(x));
        };
        // x of every vertical drawn so far (drops, trunks, stacks reaching past a track).
        let mut busy: Vec<Nm> = vec![];
        let sp = 2 * DROP_SP;
        let nudge = |x: Nm, busy: &[Nm], lo: Nm, hi: Nm| -> Result<Nm, String> {
            for k in 0..400 {
                for s in [1, -1] {
                    let c = snap_down(x + s * k * 100);
                    if c >= lo && c <= hi && busy.iter().all(|&b| (b - c).abs() >= sp) {
                        return Ok(c);
                    }
                }
            }
            Err(format!("no free x for a drop near {x}"))
        };

        // rppd array pins (fixed by the array).
        let pad_x = |p: Rect| snap_down((p.x0 + p.x1) / 2);
        let top = |p: Rect| p.y0 > rb.y0 + rb.height() / 2;
        let mut rpins = vec![];
        for k in 0..RES.len() {
            let (pa, pb) = (
                r.pin(&format!("A{}", k + 1))?,
                r.pin(&format!("B{}", k + 1))?,
            );
            if top(pa) {
                return Err("an rppd A terminal is not at the bottom".into());
            }
            busy.extend([pad_x(pa), pad_x(pb)]);
            rpins.push((pa, pb));
        }

        // npn: the collector and base trunks on down to their lanes on Metal4; the emitter
        // trunks up to Metal5 at their lower ends and down to the VSS rail.
        let (c2, b2, c1, b1) = (q.pin("C2")?, q.pin("B2")?, q.pin("C1")?, q.pin("B1")?);
        let (e1, e2) = (q.pin("E1")?, q.pin("E2")?);
        for (t, net) in [(c2, "Q2N"), (b2, "Q2N"), (c1, "A"), (b1, "A")] {
            let x = snap_down((t.x0 + t.x1) / 2);
            let ln = lane_of(net);
            rt.vline(net, METAL4, x, ln.y0, t.y0 + WIRE);
            rt.via3(net, x, ln);
            use_lane(net, x);
            busy.push(x);
        }
        for e in [e1, e2] {
            let land = Rect::new(e.x0, e.y0, e.x1, e.y0 + PATCH);
            rt.stack("VSS", land, Metal::M4, Metal::M5);
            rt.put("VSS", METAL5, Rect::new(e.x0, 0, e.x1, land.y1));
            busy.push(snap_down((e.x0 + e.x1) / 2));
        }

        // Start-up NMOS: S (VSS) down to the rail on Metal5, D and G up to their lanes.
        let small = |p: &Placed| -> Result<[Nm; 3], String> {
            let t = p.pin("D")?;
            let (a, b) = (t.x0 + PATCH / 2 + 100, t.x1 - PATCH / 2 - 100);
            Ok([a, (a + b) / 2, b].map(snap_down))
        };
        for (p, d, gnet) in [(&s1, "NB", "SU"), (&s3, "SU", "NG")] {
            let [xs, xd, xg] = small(p)?;
            if xd - xs < DROP_SP {
                return Err("a start-up NMOS is too narrow for its three taps".into());
            }
            let s = rt.tap("VSS", p.pin("S")?, xs, Metal::M2, Metal::M5);
            rt.vline("VSS", METAL5, xs, 0, s.y1);
            rt.drop_to_lane(d, xd, p.pin("D")?, Metal::M2, lane_of(d));
            use_lane(d, xd);
            rt.drop_to_lane(gnet, xg, p.pin("G")?, Metal::M2, lane_of(gnet));
            use_lane(gnet, xg);
            busy.extend([xs, xd, xg]);
        }
        // MS2: taps right of the npn's trunks; S and ring up on Metal4 to the VDD rail over
        // the mirror's lower source track.
        let s2t = s2.pin("S")?;
        let trunks_x1 = [c2, b2, c1, b1, e1, e2].iter().map(|t| t.x1).max().unwrap();
        let x2 = (s3.bbox().x1 + sp).max(trunks_x1 + sp);
        let x2 = x2.max(mb.x0 + PATCH);
        let xs2 = [x2, x2 + sp, x2 + 2 * sp, x2 + 3 * sp].map(snap_down);
        if xs2[3] + PATCH > s2t.x1 {
            return Err("the start-up PMOS is too short for its taps".into());
        }
        let vdd_y = ma.pin("S")?;
        rt.drop_to_lane("SU", xs2[0], s2.pin("D")?, Metal::M2, lane_of("SU"));
        use_lane("SU", xs2[0]);
        let gg = rt.tap("VSS", s2.pin("G")?, xs2[1], Metal::M2, Metal::M5);
        rt.vline("VSS", METAL5, xs2[1], 0, gg.y1);
        let s = rt.tap("VDD", s2t, xs2[2], Metal::M2, Metal::M4);
        rt.vline("VDD", METAL4, xs2[2], s.y0, vdd_y.y1);
        let ring = s2.ring_bottom();
        let rr = rt.tap("VDD", ring, xs2[3], Metal::M1, Metal::M4);
        rt.vline("VDD", METAL4, xs2[3], rr.y0, vdd_y.y1);
        for x in [xs2[2], xs2[3]] {
            let x0 = snap_down(x - WIRE / 2);
            rt.stack(
                "VDD",
                Rect::new(x0, vdd_y.y0, x0 + WIRE, vdd_y.y1),
                Metal::M4,
                Metal::M5,
            );
        }
        busy.extend(xs2);

        // MN1 and MN2: taps mirror-symmetric about the line between them where the rppd's
        // drops leave room.
        let (t1, t2) = (n1.pin("S")?, n2.pin("S")?);
        let (lo1, hi1) = (t1.x0 + PATCH, t1.x1 - PATCH);
        let (lo2, hi2) = (t2.x0 + PATCH, t2.x1 - PATCH);
        let q1 = nudge(t1.x0 + t1.width() / 4, &busy, lo1, hi1)?;
        busy.push(q1);
        let c_1 = nudge((t1.x0 + t1.x1) / 2, &busy, lo1, hi1)?;
        busy.push(c_1);
        let q2 = nudge(t2.x1 - t2.width() / 4, &busy, lo2, hi2)?;
        busy.push(q2);
        let c_2 = nudge((t2.x0 + t2.x1) / 2, &busy, lo2, hi2)?;
        busy.push(c_2);
        let g2 = nudge(t2.x0 + t2.width() / 4, &busy, lo2, hi2)?;
        busy.push(g2);
        rt.drop_to_lane("A", q1, t1, Metal::M2, lane_of("A"));
        use_lane("A", q1);
        rt.drop_to_lane("B", q2, t2, Metal::M2, lane_of("B"));
        use_lane("B", q2);
        rt.drop_to_lane("NG", g2, n2.pin("G")?, Metal::M2, lane_of("NG"));
        use_lane("NG", g2);
        rt.drop_to_lane("NB", c_2, n2.pin("D")?, Metal::M2, lane_of("NB"));
        use_lane("NB", c_2);
        // MN1's drain and gate (both NG): taps on both tracks, one drop.
        let a = rt.tap("NG", n1.pin("D")?, c_1, Metal::M2, Metal::M4);
        let b = rt.tap("NG", n1.pin("G")?, c_1, Metal::M2, Metal::M4);
        let ln = lane_of("NG");
        rt.vline("NG", METAL4, c_1, a.y0.min(b.y0), ln.y1);
        rt.via3("NG", c_1, ln);
        use_lane("NG", c_1);

        // rppd array: A ends at the bottom, B ends at either end.
        let ma_g = ma.pin("G")?;
        let mh_g = mh.pin("G")?;
        let x_gt = snap_down(ma_g.x1.min(mh_g.x1) - PATCH);
        for (k, (_, a_net, b_net)) in RES.iter().enumerate() {
            let (pa, pb) = rpins[k];
            let (xa, xb) = (pad_x(pa), pad_x(pb));
            if *a_net == "PG" {
                // PG: up to the lower mirror half's G track height, Metal3 west onto its end.
                let t = rt.tap("PG", pa, xa, Metal::M2, Metal::M4);
                rt.vline("PG", METAL4, xa, t.y0, ma_g.y1);
                let x0 = snap_down(x_gt - PATCH / 2);
                rt.put("PG", METAL3, Rect::new(x0, ma_g.y0, xa + WIRE / 2, ma_g.y1));
                let x0 = snap_down(xa - WIRE / 2);
                rt.stack(
                    "PG",
                    Rect::new(x0, ma_g.y0, x0 + WIRE, ma_g.y1),
                    Metal::M3,
                    Metal::M4,
                );
            } else {
                rt.drop_to_lane(a_net, xa, pa, Metal::M2, lane_of(a_net));
                use_lane(a_net, xa);
            }
            if *b_net != "VSS" {
                rt.drop_to_lane(b_net, xb, pb, Metal::M2, lane_of(b_net));
                use_lane(b_net, xb);
            } else {
                // Up to Metal5 at the pin, down to the VSS rail.
                let t = rt.tap("VSS", pb, xb, Metal::M2, Metal::M5);
                rt.vline("VSS", METAL5, xb, 0, t.y1);
            }
        }

        // Mirror: the halves' tracks of one net joined by a Metal4 vertical through taps on
        // both; each vertical at its own x. Branch outputs symmetric about the centre, up to
        // pins on the top edge; VDD taps symmetric between them.
        let xc = snap_down((mb.x0 + mb.x1) / 2);
        let (ta, tb) = (ma.pin("S")?, mh.pin("S")?);
        let (tx0, tx1) = (ta.x0.max(tb.x0) + PATCH, ta.x1.min(tb.x1) - PATCH);
        let mut mx: Vec<Nm> = vec![x_gt];
        let n = self.branches as Nm;
        for b in 1..=self.branches {
            let off = (2 * b as Nm - n - 1) * IOUT_PITCH / 2;
            let x = xc + off;
            if x < tx0 || x > tx1 || busy.iter().any(|&v| (v - x).abs() < sp) {
                return Err("the branch taps do not fit along the mirror".into());
            }
            let net = Self::iout(b);
            let d = format!("D{}", b + 1);
            let tp = rt.tap(&net, ma.pin(&d)?, x, Metal::M2, Metal::M4);
            rt.tap(&net, mh.pin(&d)?, x, Metal::M2, Metal::M4);
            rt.vline(&net, METAL4, x, tp.y0, h);
            let x0 = snap_down(x - WIRE / 2);
            rt.l.pin(&net, Metal::M4, Rect::new(x0, h - 1_000, x0 + WIRE, h));
            mx.push(x);
        }
        let mut j = 0;
        while (j + 1) * IOUT_PITCH / 2 < (tx1 - tx0) / 2 {
            let pair = [xc - j * IOUT_PITCH, xc + j * IOUT_PITCH];
            let clear = pair.iter().all(|&x| {
                x >= tx0
                    && x <= tx1
                    && busy.iter().all(|&v| (v - x).abs() >= sp)
                    && mx.iter().all(|&v| (v - x).abs() >= VSLOT)
            });
            if clear {
                for x in if j == 0 { &pair[..1] } else { &pair[..] } {
                    rt.tap("VDD", ta, *x, Metal::M2, Metal::M5);
                    rt.tap("VDD", tb, *x, Metal::M2, Metal::M5);
                    mx.push(*x);
                }
            }
            j += 1;
        }
        // G (PG) at the tracks' east end; GC (NB) and D1 (NG) down to their lanes; every
        // cascode midpoint X joined across the halves.
        let (ga, gb) = (
            rt.tap("PG", ma_g, x_gt, Metal::M2, Metal::M4),
            rt.tap("PG", mh_g, x_gt, Metal::M2, Metal::M4),
        );
        rt.vline("PG", METAL4, x_gt, ga.y0.min(gb.y0), ga.y1.max(gb.y1));
        let mut nets: Vec<(String, Option<&str>)> =
            vec![("GC".into(), Some("NB")), ("D1".into(), Some("NG"))];
        nets.extend((0..self.branches + 2).map(|d| (format!("X{d}"), None)));
        let mut x = tx0;
        for (t, lane_net) in nets {
            while x <= tx1
                && !(busy.iter().all(|&v| (v - x).abs() >= sp)
                    && mx.iter().all(|&v| (v - x).abs() >= VSLOT))
            {
                x += 100;
            }
            if x > tx1 {
                return Err("the mirror's joins do not fit along its tracks".into());
            }
            let net = match lane_net {
                Some(ln) => ln.to_string(),
                None => format!("P{t}"),
            };
            let (pa, pb) = (
                rt.tap(&net, ma.pin(&t)?, x, Metal::M2, Metal::M4),
                rt.tap(&net, mh.pin(&t)?, x, Metal::M2, Metal::M4),
            );
            let top_y = pa.y1.max(pb.y1);
            match lane_net {
                Some(ln) => {
                    let lane = lane_of(ln);
                    rt.vline(&net, METAL4, x, lane.y0, top_y);
                    rt.via3(&net, x, lane);
                    use_lane(ln, x);
                }
                None => rt.vline(&net, METAL4, x, pa.y0.min(pb.y0), top_y),
            }
            mx.push(x);
        }
        // VDD rails over both source tracks, joined over the rings' left sides, which stack up
        // to them.
        let mut rails = vec![];
        for (p, st) in [(&ma, ta), (&mh, tb)] {
            let rail = Rect::new(mb.x0, st.y0 - 850, mb.x1, st.y1 + 850);
            rt.put("VDD", METAL5, rail);
            let ml = p.ring_left();
            rt.stack(
                "VDD",
                Rect::new(ml.x0, st.y0 - 150, ml.x1, st.y1 + 150),
                Metal::M1,
                Metal::M5,
            );
            rails.push(rail);
        }
        let ml = ma.ring_left();
        rt.put(
            "VDD",
            METAL5,
            Rect::new(mb.x0, rails[0].y0, ml.x1.max(mb.x0 + WIRE), rails[1].y1),
        );

        // Lanes over every drop that uses them.
        for (k, net) in LANES.iter().enumerate() {
            let (a, b) = lane_x[k];
            if a > b {
                continue;
            }
            let y = lanes[k];
            rt.put(
                net,
                METAL3,
                Rect::new(
                    snap_down(a - WIRE / 2),
                    y.y0,
                    snap_down(b - WIRE / 2) + WIRE,
                    y.y1,
                ),
            );
        }

        // Rings: every NMOS / substrate ring up to Metal5 at two points of its bottom side,
        // those of the top row down to the VSS rail on Metal5.
        for p in [&q, &s1, &s3, &n1, &n2, &r] {
            let rbot = p.ring_bottom();
            let (lo, hi) = (rbot.x0 + PATCH, rbot.x1 - PATCH);
            for want in [rbot.x0 + rbot.width() / 4, rbot.x1 - rbot.width() / 4] {
                // Band rings: nothing passes below their tracks; top-row rings: clear of the
                // drops that pass down through them.
                let x = if rbot.y0 > RAIL_H {
                    nudge(want, &busy, lo, hi)?
                } else {
                    snap_down(want)
                };
                let t = rt.tap("VSS", rbot, x, Metal::M1, Metal::M5);
                if rbot.y0 > RAIL_H {
                    rt.vline("VSS", METAL5, x, 0, t.y1);
                }
            }
        }
        let rail = Rect::new(0, 0, w, RAIL_H);
        rt.put("VSS", METAL5, rail);
        rt.l.pin("VDD", Metal::M5, rails[0]);
        rt.l.pin("VSS", Metal::M5, rail);
        Ok((rt.l, rt.wires))
    }
}

impl Primitive for RefBlock {
    fn cell_name(&self) -> String {
        "ref8".into()
    }

    fn shapes_bound(&self) -> u64 {
        let own: u64 = self.parts().iter().map(|(_, p, _)| p.shapes_bound()).sum();
        // The routing: about 60 stacks of at most a few cuts each, lanes, drops, rails.
        own + 4_000
    }

    fn check_drawable(&self) -> Result<(), ParamError> {
        let parts = self.parts();
        for (k, p, _) in &parts {
            p.check_drawable().map_err(|e| {
                super::part_error(RefBlock::PARAMS, part_keys(k), &p.cell_name(), e)
            })?;
        }
        let own: u64 = parts.iter().map(|(_, p, _)| p.shapes_bound()).sum();
        if own > MAX_SHAPES {
            return Ok(()); // refused by the shape budget, undrawn
        }
        self.draw().map(|_| ()).map_err(|msg| ParamError {
            param: "(floorplan)".into(),
            rule: "floorplan".into(),
            msg,
        })
    }

    fn check(&self) -> Result<(), ParamError> {
        let (gmin, rule) = RefBlock::min_gap();
        require_min(self.gap, gmin, "gap", rule)?;
        require(
            self.r_units.iter().all(|&u| u >= 1),
            "r_units",
            "count",
            "every resistor at least one unit",
        )?;
        for (k, p, _) in self.parts() {
            p.check().map_err(|e| {
                super::part_error(RefBlock::PARAMS, part_keys(&k), &p.cell_name(), e)
            })?;
        }
        self.check_drawable()
    }

    fn layout(&self) -> Layout {
        self.draw().expect("check_drawable passed").0
    }

    fn schematic(&self) -> Subckt {
        let mut ports = vec!["VDD".to_string(), "VSS".to_string()];
        ports.extend((1..=self.branches).map(Self::iout));
        let mut s = Subckt {
            name: self.cell_name(),
            ports,
            devices: vec![],
        };
        for (prefix, prim, conn) in self.parts() {
            let c: Vec<(&str, &str)> = conn.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
            s.absorb(&prim.schematic(), &prefix, &c);
        }
        // A device with every terminal on one net (the mirror's dummy fingers, S = B = VDD here)
        // is inert, and the LVS extractor drops it: so does the netlist.
        s.devices.retain(|d| !shorted(d));
        s
    }
}

/// The user's key prefix of each part (`parts`): a part's refusal names the user's key.
fn part_keys(part: &str) -> &'static str {
    match part {
        "Q" => "npn",
        "R" => "r",
        "P" => "mirror",
        "N1_" | "N2_" => "core",
        "S1_" => "ms1",
        "S2_" => "ms2",
        _ => "ms3",
    }
}

/// Every terminal of `d` on one net.
fn shorted(d: &crate::netlist::Device) -> bool {
    match d {
        crate::netlist::Device::Mos { d, g, s, b, .. } => d == g && g == s && s == b,
        _ => false,
    }
}

/// `--params` for ref8: flat keys over its parts' sizes, each optional with the signed-off
/// cell's value as its default and the bounds of the primitive parameter it sets.
impl RefBlock {
    pub const PARAMS: &'static [Param] = &[
        part("npn_n", NpnArray::PARAMS, "n"),
        part("npn_rows", NpnArray::PARAMS, "rows"),
        part("npn_dummies", NpnArray::PARAMS, "dummies"),
        Param::count(
            "r1_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        Param::count(
            "r2a_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        Param::count(
            "r2b_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        Param::count(
            "rb_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        part("r_w", RppdArray::PARAMS, "w"),
        part("r_l", RppdArray::PARAMS, "l"),
        part("r_dummies", RppdArray::PARAMS, "dummies"),
        Param::count(
            "branches",
            1,
            15,
            "the mirror holds 16 outputs: the side-A feed and up to 15 branches",
        ),
        part("mirror_wf", Mirror::PARAMS, "wf"),
        part("mirror_l", Mirror::PARAMS, "l"),
        Param::count(
            "mirror_rows",
            4,
            4,
            "the block draws the mirror in four rows: a facing pair and that pair turned by 180°",
        ),
        Param::count(
            "core_nf",
            1,
            64,
            "64 fingers of MN1/MN2 a row: far past any core size",
        ),
        part("core_wf", MosArray::PARAMS, "wf"),
        part("core_l", MosArray::PARAMS, "l"),
        part("core_rows", MosArray::PARAMS, "rows"),
        part("ms1_wf", MosArray::PARAMS, "wf"),
        part("ms1_l", MosArray::PARAMS, "l"),
        part("ms2_wf", MosArray::PARAMS, "wf"),
        part("ms2_l", MosArray::PARAMS, "l"),
        part("ms3_wf", MosArray::PARAMS, "wf"),
        part("ms3_l", MosArray::PARAMS, "l"),
        Param::len_max(
            "gap",
            20_000,
            "parts more than 20 µm apart waste area and match nothing better",
        ),
    ];

    /// This cell's value of every key of `PARAMS`, in its order.
    fn flat(&self) -> Vec<(&'static str, ParamDefault)> {
        let c = |n: u32| ParamDefault::Count(n as i64);
        let len = ParamDefault::Len;
        vec![
            ("npn_n", c(self.npn_n)),
            ("npn_rows", c(self.npn_rows)),
            ("npn_dummies", c(self.npn_dummies)),
            ("r1_units", c(self.r_units[0])),
            ("r2a_units", c(self.r_units[1])),
            ("r2b_units", c(self.r_units[2])),
            ("rb_units", c(self.r_units[3])),
            ("r_w", len(self.r_w)),
            ("r_l", len(self.r_l)),
            ("r_dummies", c(self.r_dummies)),
            ("branches", c(self.branches)),
            ("mirror_wf", len(self.mirror_wf)),
            ("mirror_l", len(self.mirror_l)),
            ("mirror_rows", c(self.mirror_rows)),
            ("core_nf", c(self.core.nf)),
            ("core_wf", len(self.core.wf)),
            ("core_l", len(self.core.l)),
            ("core_rows", c(self.core.rows)),
            ("ms1_wf", len(self.ms1.wf)),
            ("ms1_l", len(self.ms1.l)),
            ("ms2_wf", len(self.ms2.wf)),
            ("ms2_l", len(self.ms2.l)),
            ("ms3_wf", len(self.ms3.wf)),
            ("ms3_l", len(self.ms3.l)),
            ("gap", len(self.gap)),
        ]
    }

    /// `PARAMS` with the signed-off cell's values as defaults (`olguard params ref8`).
    pub fn params() -> Vec<Param> {
        crate::params::with_defaults(
            RefBlock::PARAMS,
            &RefBlock::default_cell().flat(),
            "RefBlock",
        )
    }

    /// A cell from a JSON object of flat keys (lengths in µm); absent keys keep the
    /// signed-off cell's values.
    pub fn from_json(v: &Value) -> Result<RefBlock, ParamError> {
        let p = Params::parse(&RefBlock::params(), v)?;
        let single = |k: &str| MosSize {
            nf: 1,
            wf: p.len(&format!("{k}_wf")),
            l: p.len(&format!("{k}_l")),
            rows: 1,
        };
        Ok(RefBlock {
            npn_n: p.count("npn_n"),
            npn_rows: p.count("npn_rows"),
            npn_dummies: p.count("npn_dummies"),
            r_units: [
                p.count("r1_units"),
                p.count("r2a_units"),
                p.count("r2b_units"),
                p.count("rb_units"),
            ],
            r_w: p.len("r_w"),
            r_l: p.len("r_l"),
            r_dummies: p.count("r_dummies"),
            branches: p.count("branches"),
            mirror_wf: p.len("mirror_wf"),
            mirror_l: p.len("mirror_l"),
            mirror_rows: p.count("mirror_rows"),
            core: MosSize {
                nf: p.count("core_nf"),
                wf: p.len("core_wf"),
                l: p.len("core_l"),
                rows: p.count("core_rows"),
            },
            ms1: single("ms1"),
            ms2: single("ms2"),
            ms3: single("ms3"),
            gap: p.len("gap"),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Pin;
    use crate::netlist::Device;
    use serde_json::json;

    #[test]
    fn default_cell_is_legal_and_under_the_area_row() {
        let b = RefBlock::default_cell();
        b.check().unwrap();
        assert!(b.r_dummies >= 1, "the rppd array keeps its dummies");
        // 18 181 µm² (301.3 x 60.35 µm): at least 7.5 % under the 0.02 mm² row.
        let a = b.layout().area_um2();
        assert!(a < 18_500.0, "{a} µm²");
    }

    #[test]
    fn ports_are_the_issue_s() {
        let s = RefBlock::default_cell().schematic();
        let want: Vec<String> = ["VDD", "VSS"]
            .iter()
            .map(|s| s.to_string())
            .chain((1..=8).map(|k| format!("IOUT{k}")))
            .collect();
        assert_eq!(s.ports, want);
    }

    #[test]
    fn device_counts_follow_the_device_table() {
        let s = RefBlock::default_cell().schematic();
        let (mut mos, mut npn, mut res) = (vec![], 0, 0);
        for d in &s.devices {
            match d {
                Device::Mos { w, l, .. } => mos.push((*w, *l)),
                Device::Npn { m, .. } => npn += m,
                Device::Rppd { w, l, .. } => {
                    assert_eq!((*w, *l), (2_000, 40_200));
                    res += 1
                }
                _ => panic!("unexpected device {d:?}"),
            }
        }
        assert_eq!((npn, res), (9, 54));
        // 20 mirror units, MN1, MN2, three start-up devices (the mirror's dummy fingers have
        // every terminal on VDD: inert, dropped by the extractor and by the netlist).
        assert_eq!(mos.len(), 25);
        assert_eq!(mos.iter().filter(|m| **m == (12_000, 6_000)).count(), 20);
        assert_eq!(mos.iter().filter(|m| **m == (48_000, 20_000)).count(), 2);
    }

    #[test]
    fn no_two_nets_of_the_routing_touch() {
        let (l, wires) = RefBlock::default_cell().draw().unwrap();
        for (i, (na, la, ra)) in wires.iter().enumerate() {
            for (nb, lb, rb) in &wires[i + 1..] {
                if na == nb || la != lb {
                    continue;
                }
                let near = ra.grow(Mn_b - 5);
                let hit = near.x0 < rb.x1 && rb.x0 < near.x1 && near.y0 < rb.y1 && rb.y0 < near.y1;
                assert!(!hit, "{na} {ra:?} and {nb} {rb:?} on {la:?}");
            }
        }
        // Every pin on the cell's edge or rails, every IOUT on the top edge.
        let bb = l.bbox().unwrap();
        for k in 1..=8 {
            let p: Vec<Pin> = l.pins_of(&format!("IOUT{k}"));
            assert_eq!(p.len(), 1);
            assert_eq!(p[0].rect.y1, bb.y1);
        }
    }

    #[test]
    fn branch_taps_are_symmetric_about_the_mirror_centre() {
        let b = RefBlock::default_cell();
        let (l, _) = b.draw().unwrap();
        let xs: Vec<Nm> = (1..=8)
            .map(|k| {
                let r = l.pins_of(&format!("IOUT{k}"))[0].rect;
                r.x0 + r.x1
            })
            .collect();
        for k in 0..4 {
            assert_eq!(xs[k] + xs[7 - k], xs[3] + xs[4]);
        }
    }

    #[test]
    fn keys_round_trip_and_are_refused_by_name() {
        let d = RefBlock::default_cell();
        assert_eq!(RefBlock::from_json(&json!({})).unwrap(), d);
        let e = RefBlock::from_json(&json!({"branches": 16})).unwrap_err();
        assert_eq!(e.param, "branches");
        let e = RefBlock::from_json(&json!({"mirror": {"wf": 3}})).unwrap_err();
        assert_eq!(e.param, "mirror");
        let e = RefBlock::from_json(&json!({"npn_n": "8"})).unwrap_err();
        assert_eq!(e.param, "npn_n");
        let c = RefBlock::from_json(&json!({"gap": 0.1})).unwrap();
        assert_eq!(c.check().unwrap_err().param, "gap");
    }
}
