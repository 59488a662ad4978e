//! Block routing: via stacks, straps, taps, lanes and trunks, the only wiring a block adds to
//! its primitives, drawn through one `Router` that tags every shape with its net (so a block can
//! check that no two nets touch).
//!
//! Two patterns share it. Trunks (pad33): vertical Metal4 lines, one per net, in a channel beside
//! the primitives; each pin reaches its trunk through a via stack at the end of the pin that
//! faces the channel and a horizontal Metal3 strap at the pin's height. Lanes and drops (ref8):
//! horizontal Metal3 lanes, one per net, with vertical Metal4 drops from taps on the parts'
//! tracks. The primitives draw nothing above Metal2 (the clamp's rails and bars and the npn's
//! trunks excepted, which the block joins directly), so straps, lanes and trunks cross them.
//!
//! Where a wire carries a pulse, the caller gives the stress and the via stacks are sized for
//! it (`Router::stack_for`): every via level gets at least the kit-rated cut count for that
//! current (`tech::pulse::Stress::cuts`, from the kit's 2 kV diode cell) and never fewer than
//! two cuts, so no single via sits on an ESD path.

use crate::geom::{snap_down, Layout, Pin, Rect};
use crate::prim::draw::{via_stack, vias_up};
use crate::tech::pulse::Stress;
use crate::tech::*;

/// Width of a strap and of a trunk: a via with its endcaps and room around it.
pub const STRAP_W: Nm = 500;
/// Pitch of neighbouring trunks and lanes (Metal3/Metal4 space for the 0.5 µm wires, with
/// margin).
pub const TRUNK_PITCH: Nm = STRAP_W + 400;
/// Width of a lane, a drop, a joiner.
pub const WIRE: Nm = STRAP_W;
/// Length of a via-stack patch on a track (`Router::tap`).
pub const PATCH: Nm = 600;

/// Fewest cuts a via level on a pulse path may have (GUIDE: no single via on a pad trunk).
pub const MIN_PULSE_CUTS: u32 = 2;

/// Metal patches on both ends and every via between, over `r` (untagged: for a primitive's
/// own layout; a block routes through `Router`).
pub fn stack(l: &mut Layout, r: Rect, from: Metal, to: Metal) {
    l.rect(from.drawing(), r);
    via_stack(l, r, from, to);
    l.rect(to.drawing(), r);
}

/// Cuts each via level from `from` up to `to` needs for `s`: the kit-rated count, at least
/// `MIN_PULSE_CUTS`.
pub fn cuts_for(s: Stress, m: Metal) -> u32 {
    s.cuts(itf::via_up(m)).max(MIN_PULSE_CUTS)
}

/// The side a stack grows towards (where the caller knows its metal may go: along a trunk, or
/// back over the pin it stands on).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Grow {
    Right,
    Left,
    Up,
    Down,
}

/// `r` grown towards `along` (one cut pitch at a time) until every via level from `from` to
/// `to` holds the cuts `s` needs; `r` itself if it already does.
pub fn sized_for(r: Rect, from: Metal, to: Metal, s: Stress, along: Grow) -> Rect {
    let fits = |r: Rect| {
        let mut m = from;
        while m < to {
            if (vias_up(r, m).len() as u32) < cuts_for(s, m) {
                return false;
            }
            m = m.up().unwrap();
        }
        true
    };
    let step = Vn_a + Vn_b1;
    let mut r = r;
    while !fits(r) {
        r = match along {
            Grow::Right => Rect::new(r.x0, r.y0, r.x1 + step, r.y1),
            Grow::Left => Rect::new(r.x0 - step, r.y0, r.x1, r.y1),
            Grow::Up => Rect::new(r.x0, r.y0, r.x1, r.y1 + step),
            Grow::Down => Rect::new(r.x0, r.y0 - step, r.x1, r.y1),
        };
    }
    r
}

/// One routed shape with its net.
pub type Wire = (String, Layer, Rect);

/// A block's own wiring, every shape tagged with its net.
pub struct Router {
    pub l: Layout,
    pub wires: Vec<Wire>,
}

impl Router {
    /// Routing into `l` (which holds the placed parts).
    pub fn new(l: Layout) -> Router {
        Router { l, wires: vec![] }
    }
    pub fn put(&mut self, net: &str, layer: Layer, r: Rect) {
        self.l.rect(layer, r);
        self.wires.push((net.into(), layer, r));
    }
    /// A via stack from `from` to `to` over `r`, metals of every level drawn over `r`.
    pub fn stack(&mut self, net: &str, r: Rect, from: Metal, to: Metal) {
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
    /// A stack that carries `s` where the caller gives a stress (`sized_for`: `r` grown towards
    /// `along` until every level has the cuts), a plain stack over `r` otherwise. Returns the
    /// rectangle drawn.
    pub fn stack_for(
        &mut self,
        net: &str,
        r: Rect,
        (from, to): (Metal, Metal),
        s: Option<Stress>,
        along: Grow,
    ) -> Rect {
        let r = match s {
            Some(s) => sized_for(r, from, to, s, along),
            None => r,
        };
        self.stack(net, r, from, to);
        r
    }
    /// A stack on a track (`t`, on `from`) at x, `PATCH` long and as high as the track.
    pub fn tap(&mut self, net: &str, t: Rect, x: Nm, from: Metal, to: Metal) -> Rect {
        let x0 = snap_down(x - PATCH / 2);
        let r = Rect::new(x0, t.y0, x0 + PATCH, t.y1);
        self.stack(net, r, from, to);
        r
    }
    /// A vertical wire of `WIRE` width centred on x.
    pub fn vline(&mut self, net: &str, layer: Layer, x: Nm, y0: Nm, y1: Nm) {
        let x0 = snap_down(x - WIRE / 2);
        self.put(net, layer, Rect::new(x0, y0, x0 + WIRE, y1));
    }
    /// A drop: Metal4 from the tap at (x, track) to the lane, Via3 onto the lane.
    pub fn drop_to_lane(&mut self, net: &str, x: Nm, track: Rect, from: Metal, lane: Rect) {
        let t = self.tap(net, track, x, from, Metal::M4);
        let (y0, y1) = (t.y0.min(lane.y0), t.y1.max(lane.y1));
        self.vline(net, METAL4, x, y0, y1);
        self.via3(net, x, lane);
    }
    /// A Via3 stack from a Metal3 lane onto a Metal4 drop centred on x.
    pub fn via3(&mut self, net: &str, x: Nm, lane: Rect) {
        self.stack_at(net, x, lane, Metal::M3, Metal::M4);
    }
    /// A via stack `WIRE` wide centred on x over the height of `span` (a track or lane).
    pub fn stack_at(&mut self, net: &str, x: Nm, span: Rect, from: Metal, to: Metal) {
        let x0 = snap_down(x - WIRE / 2);
        self.stack(net, Rect::new(x0, span.y0, x0 + WIRE, span.y1), from, to);
    }
    /// Pairs of wires of different nets on one layer closer than `space` (`too_close`).
    pub fn too_close(&self, space: Nm) -> Vec<(&Wire, &Wire)> {
        too_close(&self.wires, space)
    }
}

/// Pairs of wires of different nets on one layer closer than `space` (touching or overlapping
/// included): the routing's own short check.
pub fn too_close(wires: &[Wire], space: Nm) -> Vec<(&Wire, &Wire)> {
    let mut out = vec![];
    for (i, a) in wires.iter().enumerate() {
        for b in &wires[i + 1..] {
            if a.0 == b.0 || a.1 != b.1 {
                continue;
            }
            let near = a.2.grow(space - 1);
            let hit = near.x0 < b.2.x1 && b.2.x0 < near.x1 && near.y0 < b.2.y1 && b.2.y0 < near.y1;
            if hit {
                out.push((a, b));
            }
        }
    }
    out
}

/// On which side of a pin its trunk lies.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// A vertical Metal4 trunk at `x0..x0 + STRAP_W`.
#[derive(Clone, Debug)]
pub struct Trunk {
    pub net: String,
    pub x0: Nm,
    /// y range the straps reached so far (the trunk is drawn over it by `finish`).
    pub span: Option<(Nm, Nm)>,
    /// y ranges where straps land (one via stack each).
    landed: Vec<(Nm, Nm)>,
    /// The pulse the trunk carries, if it is on an ESD path: its stacks are sized for it.
    pub stress: Option<Stress>,
    /// The way a sized landing stack grows along the trunk (up unless the caller knows the
    /// trunk's other end is clear).
    pub grow: Grow,
}

impl Trunk {
    pub fn new(net: &str, x0: Nm) -> Trunk {
        Trunk {
            net: net.into(),
            x0,
            span: None,
            landed: vec![],
            stress: None,
            grow: Grow::Up,
        }
    }

    pub fn x(&self) -> (Nm, Nm) {
        (self.x0, self.x0 + STRAP_W)
    }

    /// Makes the trunk reach [y0, y1] too.
    pub fn reach(&mut self, y0: Nm, y1: Nm) {
        self.span = Some(match self.span {
            None => (y0, y1),
            Some((a, b)) => (a.min(y0), b.max(y1)),
        });
    }

    /// Joins `pin` (on its metal) to this trunk, which lies on the pin's `side`: a stack up to
    /// Metal3 at the pin's end that faces the trunk, a Metal3 strap at the pin's height, Via3
    /// onto the trunk.
    pub fn connect(&mut self, rt: &mut Router, pin: &Pin, side: Side) {
        let net = self.net.clone();
        let r = pin.rect;
        let h = r.height().min(STRAP_W);
        let yc = snap_down((r.y0 + r.y1) / 2);
        let (y0, y1) = (yc - h / 2, yc - h / 2 + h);
        let w = r.width().min(STRAP_W);
        let patch = match side {
            Side::Right => Rect::new(r.x1 - w, y0, r.x1, y1),
            Side::Left => Rect::new(r.x0, y0, r.x0 + w, y1),
        };
        if pin.metal < Metal::M3 {
            // Metal2 and Metal3 patches keep Mn.d: at least STRAP_W long, grown towards the
            // trunk (nothing of a primitive lies on Metal2 beside its own pins' ends there).
            let grown = match side {
                Side::Right => {
                    Rect::new(patch.x0, y0, patch.x0.max(patch.x1 - STRAP_W) + STRAP_W, y1)
                }
                Side::Left => {
                    Rect::new(patch.x1.min(patch.x0 + STRAP_W) - STRAP_W, y0, patch.x1, y1)
                }
            };
            // A sized patch grows back over its pin (the pin's own metal already lies there).
            let back = match side {
                Side::Right => Grow::Left,
                Side::Left => Grow::Right,
            };
            let drawn = rt.stack_for(&net, patch, (pin.metal, Metal::M3), self.stress, back);
            for m in [Metal::M2, Metal::M3] {
                if m > pin.metal {
                    rt.put(&net, m.drawing(), grown.union(&drawn));
                }
            }
        }
        let (tx0, tx1) = self.x();
        let strap = Rect::new(patch.x0.min(tx0), y0, patch.x1.max(tx1), y1);
        rt.put(&net, METAL3, strap);
        // Straps that land close together (pins of one net on both sides at one height) share
        // the first one's stack: their Metal3 overlaps it, and two cut arrays must not.
        let near = Vn_b1 + V1_c1.max(Vn_c1);
        match self
            .landed
            .iter()
            .find(|&&(a, b)| a < y1 + near && y0 < b + near)
        {
            // A Metal3 bridge at the trunk joins the strap to the earlier one's landing.
            Some(&(a, b)) => rt.put(&net, METAL3, Rect::new(tx0, a.min(y0), tx1, b.max(y1))),
            None => {
                let land = Rect::new(tx0, y0, tx1, y1);
                let land = rt.stack_for(&net, land, (Metal::M3, Metal::M4), self.stress, self.grow);
                self.landed.push((land.y0, land.y1));
                self.reach(land.y0, land.y1);
            }
        }
        self.reach(y0, y1);
    }

    /// Draws the trunk over every strap it took, and as far as `to` (a y it must also reach).
    pub fn finish(&self, rt: &mut Router, to: Option<(Nm, Nm)>) -> Rect {
        let (mut y0, mut y1) = self.span.unwrap_or((0, 0));
        if let Some((a, b)) = to {
            y0 = y0.min(a);
            y1 = y1.max(b);
        }
        let r = Rect::new(self.x0, y0, self.x0 + STRAP_W, y1);
        rt.put(&self.net, METAL4, r);
        r
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_strap_reaches_its_trunk_with_vias_on_every_level() {
        let mut rt = Router::new(Layout::new("t"));
        let pin = Pin {
            net: "A".into(),
            metal: Metal::M1,
            rect: Rect::new(0, 0, 2000, 300),
        };
        let mut t = Trunk::new("A", 5000);
        t.connect(&mut rt, &pin, Side::Right);
        t.finish(&mut rt, None);
        for layer in [VIA1, VIA2, VIA3] {
            assert!(rt.l.shapes_on(layer).count() >= 1, "{layer:?}");
        }
        let strap = rt.l.shapes_on(METAL3).map(|r| r.x1).max().unwrap();
        assert_eq!(strap, 5000 + STRAP_W);
        assert!(rt.wires.iter().all(|w| w.0 == "A"));
    }

    #[test]
    fn a_trunk_on_a_pulse_path_lands_on_no_single_via() {
        for stress in [None, Some(Stress::hbm_current(0.01))] {
            let mut rt = Router::new(Layout::new("t"));
            let pin = Pin {
                net: "PAD".into(),
                metal: Metal::M2,
                rect: Rect::new(0, 0, 2000, 500),
            };
            let mut t = Trunk::new("PAD", 5000);
            t.stress = stress;
            t.connect(&mut rt, &pin, Side::Right);
            t.finish(&mut rt, None);
            for layer in [VIA2, VIA3] {
                let n = rt.l.shapes_on(layer).count() as u32;
                match stress {
                    None => assert_eq!(n, 1, "{layer:?}: a plain strap takes what fits"),
                    Some(_) => assert!(n >= MIN_PULSE_CUTS, "{layer:?}: {n}"),
                }
            }
            assert!(rt.too_close(Mn_b).is_empty());
        }
    }

    #[test]
    fn a_pulse_stack_has_the_kit_rated_cuts_on_every_level() {
        // 2 kV: the kit's 72 Via1 (tech::pulse), on Via1..Via4 alike.
        let s = Stress::hbm(2000.0);
        let r = sized_for(
            Rect::new(0, 0, 2_000, 2_000),
            Metal::M1,
            Metal::M5,
            s,
            Grow::Up,
        );
        assert!(r.height() > 2_000 && r.width() == 2_000, "{r:?}");
        let mut l = Layout::new("t");
        stack(&mut l, r, Metal::M1, Metal::M5);
        for layer in [VIA1, VIA2, VIA3, VIA4] {
            assert!(l.shapes_on(layer).count() >= 72, "{layer:?}");
        }
        // One pitch less would not hold them.
        let short = Rect::new(r.x0, r.y0, r.x1, r.y1 - (Vn_a + Vn_b1));
        assert!((vias_up(short, Metal::M1).len() as u32) < cuts_for(s, Metal::M1));
    }

    #[test]
    fn a_pulse_stack_reaches_the_thick_top_metals() {
        // 2 kV up to TopMetal2 (checked DRC-clean on the kit's full deck): the top vias take
        // Via1's count scaled by their section (15 TopVia1, 4 TopVia2), inside each metal's
        // enclosure.
        let s = Stress::hbm(2000.0);
        let r = sized_for(
            Rect::new(0, 0, 4_000, 4_000),
            Metal::M1,
            Metal::TM2,
            s,
            Grow::Up,
        );
        let mut l = Layout::new("t");
        stack(&mut l, r, Metal::M1, Metal::TM2);
        for (via, m, n) in [(TOPVIA1, Metal::M5, 15), (TOPVIA2, Metal::TM1, 4)] {
            let cuts: Vec<&Rect> = l.shapes_on(via).collect();
            assert!(cuts.len() >= n, "{via:?}: {}", cuts.len());
            let (a, _, enc) = m.cut_up().unwrap();
            for c in cuts {
                assert_eq!(c.width(), a);
                assert!(r.grow(-enc).contains(c));
            }
        }
        for m in [Metal::TM1, Metal::TM2] {
            assert!(l
                .shapes_on(m.drawing())
                .all(|x| x.width().min(x.height()) >= m.min_width()));
        }
    }

    #[test]
    fn touching_nets_are_reported() {
        let mut rt = Router::new(Layout::new("t"));
        rt.put("A", METAL3, Rect::new(0, 0, 500, 500));
        rt.put("B", METAL3, Rect::new(600, 0, 1100, 500));
        rt.put("B", METAL4, Rect::new(0, 0, 500, 500));
        assert_eq!(rt.too_close(Mn_b).len(), 1);
        assert!(rt.too_close(100).is_empty());
    }
}
