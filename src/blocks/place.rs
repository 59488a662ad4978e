//! Placement shared by the blocks: a primitive placed as a cell of its own (a GDS reference,
//! turned or mirrored), its pins kept at their placed coordinates for the routing, anchored by
//! a corner of its box, set beside another part at a distance the kit's rules give, and packed
//! into rows and columns.
//!
//! A block draws a part with `Placed::new(&mut cells, &prim, orient)`, moves it with `at` (a box
//! corner to a point), `beside` (next to another part at a given gap) or `abutted` (next to it at
//! the gap `min_gap` derives from the kit's space rules and names), and adds it to its layout
//! with `draw`; every
//! part of one drawing (the same primitive with the same parameters) becomes one GDS structure
//! however often it is placed. The structure carries no labels: the block labels its own ports,
//! and the kit's LVS, which flattens, would otherwise see a primitive's port names as nets.

use crate::geom::{Layout, Orient, Pin, Rect};
use crate::prim::Primitive;
use crate::tech::*;
use std::hash::{Hash, Hasher};
use std::sync::Arc;

/// The cells of one block's parts: one per distinct drawing, shared by every placement of it.
///
/// A cell is named after its primitive and a hash of what it draws (`nmos_nf2_w2_l0p45_1f0c9a3e`):
/// a primitive's name does not spell every field that changes its drawing (a diode's pulse
/// current widens its bars), and a chip that merges two blocks' GDS must not find two different
/// cells under one name; the same drawing in two blocks keeps one name.
#[derive(Default)]
pub struct Cells {
    cells: Vec<Arc<Layout>>,
}

impl Cells {
    pub fn new() -> Cells {
        Cells::default()
    }

    /// The cell of `layout` without its pins; a drawing seen before gives the same cell.
    pub fn intern(&mut self, layout: &Layout) -> Arc<Layout> {
        let unlabelled = Layout {
            pins: vec![],
            ..layout.clone()
        };
        let name = format!(
            "{}_{:08x}",
            unlabelled.name,
            fingerprint(&unlabelled) as u32
        );
        if let Some(c) = self.cells.iter().find(|c| c.name == name) {
            return c.clone();
        }
        let cell = Arc::new(Layout { name, ..unlabelled });
        self.cells.push(cell.clone());
        cell
    }
}

/// FNV-1a, 64 bit: a hash that stays the same across builds and Rust releases (cell names
/// depend on it).
struct Fnv(u64);

impl Hasher for Fnv {
    fn finish(&self) -> u64 {
        self.0
    }
    fn write(&mut self, bytes: &[u8]) {
        for b in bytes {
            self.0 = (self.0 ^ *b as u64).wrapping_mul(0x0100_0000_01b3);
        }
    }
}

/// A hash of everything a cell draws (not its name or pins).
fn fingerprint(l: &Layout) -> u64 {
    let mut h = Fnv(0xcbf2_9ce4_8422_2325);
    l.shapes.hash(&mut h);
    l.polys.hash(&mut h);
    l.texts.hash(&mut h);
    for i in &l.instances {
        i.cell.name.hash(&mut h);
        fingerprint(&i.cell).hash(&mut h);
        (i.orient, i.dx, i.dy).hash(&mut h);
    }
    h.finish()
}

/// A corner of a part's box.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Anchor {
    BottomLeft,
    BottomRight,
    TopLeft,
    TopRight,
}

/// A side of a part's box.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Left,
    Right,
    Bottom,
    Top,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Left => Edge::Right,
            Edge::Right => Edge::Left,
            Edge::Bottom => Edge::Top,
            Edge::Top => Edge::Bottom,
        }
    }
}

/// Whether the NWells of two neighbouring parts are one net (they may then lie NW.b apart, or
/// merge) or not (NW.b1, the PWell between wells of different nets).
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Wells {
    OneNet,
    Apart,
}

/// A distance between two parts and the rule that sets it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Gap {
    pub nm: Nm,
    pub rule: &'static str,
}

/// A primitive placed in a block: its cell, turned by `orient` and moved by (dx, dy), with its
/// pins and boxes where they landed.
#[derive(Clone, Debug)]
pub struct Placed {
    pub cell: Arc<Layout>,
    pub orient: Orient,
    pub dx: Nm,
    pub dy: Nm,
    pins: Vec<Pin>,
    bbox: Rect,
    activ: Option<Rect>,
}

impl Placed {
    /// `prim` drawn, turned by `orient`, its box's lower-left corner at (0, 0).
    pub fn new(cells: &mut Cells, prim: &dyn Primitive, orient: Orient) -> Placed {
        Placed::of_layout(cells, &prim.layout(), orient)
    }

    /// A drawn layout (a primitive's, or one of its sub-layouts) placed like a primitive.
    pub fn of_layout(cells: &mut Cells, raw: &Layout, orient: Orient) -> Placed {
        let cell = cells.intern(raw);
        let pins: Vec<Pin> = raw
            .pins
            .iter()
            .map(|p| Pin {
                rect: orient.rect(&p.rect),
                ..p.clone()
            })
            .collect();
        let bbox = orient.rect(&raw.bbox().unwrap_or(Rect::new(0, 0, 1, 1)));
        let activ = raw
            .flattened()
            .shapes_on(ACTIV)
            .copied()
            .reduce(|a, b| a.union(&b))
            .map(|r| orient.rect(&r));
        Placed {
            cell,
            orient,
            dx: 0,
            dy: 0,
            pins,
            bbox,
            activ,
        }
        .moved(-bbox.x0, -bbox.y0)
    }

    /// The part moved by (dx, dy).
    pub fn moved(mut self, dx: Nm, dy: Nm) -> Placed {
        self.dx += dx;
        self.dy += dy;
        for p in &mut self.pins {
            p.rect = p.rect.shift(dx, dy);
        }
        self.bbox = self.bbox.shift(dx, dy);
        self.activ = self.activ.map(|r| r.shift(dx, dy));
        self
    }

    /// The part moved so that the `anchor` corner of its box lies at (x, y).
    pub fn at(self, anchor: Anchor, x: Nm, y: Nm) -> Placed {
        let b = self.bbox;
        let (cx, cy) = match anchor {
            Anchor::BottomLeft => (b.x0, b.y0),
            Anchor::BottomRight => (b.x1, b.y0),
            Anchor::TopLeft => (b.x0, b.y1),
            Anchor::TopRight => (b.x1, b.y1),
        };
        self.moved(x - cx, y - cy)
    }

    /// The part set on the `edge` side of `other`, `gap` from it, its box aligned with
    /// `other`'s bottom (left or right of it) or left side (above or below it).
    pub fn beside(self, other: &Placed, edge: Edge, gap: Nm) -> Placed {
        let o = other.bbox;
        match edge {
            Edge::Right => self.at(Anchor::BottomLeft, o.x1 + gap, o.y0),
            Edge::Left => self.at(Anchor::BottomRight, o.x0 - gap, o.y0),
            Edge::Top => self.at(Anchor::BottomLeft, o.x0, o.y1 + gap),
            Edge::Bottom => self.at(Anchor::TopLeft, o.x0, o.y0 - gap),
        }
    }

    /// The part abutted on the `edge` side of `other` at the smallest distance the kit's rules
    /// allow between what the two draw along their facing sides (`min_gap`).
    pub fn abutted(self, other: &Placed, edge: Edge, wells: Wells) -> (Placed, Gap) {
        let g = min_gap(other, edge, &self, wells);
        (self.beside(other, edge, g.nm), g)
    }

    pub fn bbox(&self) -> Rect {
        self.bbox
    }
    /// The box of every Activ the part draws (its outermost ring, where it has one).
    pub fn activ_box(&self) -> Rect {
        self.activ.unwrap_or(self.bbox)
    }
    pub fn name(&self) -> &str {
        &self.cell.name
    }
    /// Every pin of the part, placed.
    pub fn pins(&self) -> &[Pin] {
        &self.pins
    }

    /// The pin of `net` on `metal` (the first, if there are several).
    pub fn pin(&self, net: &str, metal: Metal) -> Result<Pin, String> {
        self.pins
            .iter()
            .find(|p| p.net == net && p.metal == metal)
            .cloned()
            .ok_or_else(|| format!("{}: no pin {net} on {}", self.name(), metal.name()))
    }

    /// The rectangle of the first pin of `net` above Metal1 (a track or a bar, as against a
    /// ring's Metal1 side).
    pub fn track(&self, net: &str) -> Result<Rect, String> {
        self.pins
            .iter()
            .find(|p| p.net == net && p.metal != Metal::M1)
            .map(|p| p.rect)
            .ok_or_else(|| format!("{}: no pin {net}", self.name()))
    }

    /// The four sides (bottom, top, left, right) of the tie ring whose Metal1 pin is `net`:
    /// the primitives draw a ring concentric with their box and label its bottom side.
    pub fn ring(&self, net: &str) -> Option<[Rect; 4]> {
        let b = self.bbox;
        // The pin is the ring side nearest the box's edge, whichever way the part is turned.
        let p = self
            .pins
            .iter()
            .filter(|p| p.net == net && p.metal == Metal::M1)
            .min_by_key(|p| {
                [
                    p.rect.y0 - b.y0,
                    b.y1 - p.rect.y1,
                    p.rect.x0 - b.x0,
                    b.x1 - p.rect.x1,
                ]
                .into_iter()
                .min()
            })?;
        let r = p.rect;
        let (off, w) = if r.width() >= r.height() {
            ((r.y0 - b.y0).min(b.y1 - r.y1), r.height())
        } else {
            ((r.x0 - b.x0).min(b.x1 - r.x1), r.width())
        };
        Some(b.grow(-off).ring(w))
    }

    /// Adds the part to `l` as a reference to its cell.
    pub fn draw(&self, l: &mut Layout) {
        l.instance(&self.cell, self.orient, self.dx, self.dy);
    }

    /// Distance from the part's `edge` to the nearest shape on `layer`, and that shape's width
    /// across the edge (None if the part draws nothing on `layer`).
    fn inset(&self, edge: Edge, layer: Layer) -> Option<(Nm, Nm)> {
        let b = self.bbox;
        let flat = self.cell.flattened();
        flat.shapes_on(layer)
            .map(|r| self.orient.rect(r).shift(self.dx, self.dy))
            .map(|r| match edge {
                Edge::Left => (r.x0 - b.x0, r.width()),
                Edge::Right => (b.x1 - r.x1, r.width()),
                Edge::Bottom => (r.y0 - b.y0, r.height()),
                Edge::Top => (b.y1 - r.y1, r.height()),
            })
            .min_by_key(|&(d, w)| (d, -w))
    }
}

/// Space rules between shapes of two different parts, by layer pair: (layer a, layer b, the
/// space the rule asks for given the wider of the two shapes' widths, the rule's name).
/// Conservative where the deck distinguishes what the generators do not track: Activ to NWell
/// takes the larger of NW.d (n+) and NW.f (p+ tie); every Metal1 and Metal2..5 pair takes the
/// wide-line space when either shape is wide (M1.e/f, Mn.e/f), as if their run were long. Two
/// NWells take NW.b or NW.b1 by `Wells` (in `min_gap`); NW.b1 also keeps NBL.d, the deck's
/// buried layer lying NW.b1 + 1 µm from the other well.
type SpaceRule = (Layer, Layer, fn(Nm) -> Nm, &'static str);
const _: () = assert!(NW_b1 + 1_000 >= NBL_d);
const SPACE_RULES: &[SpaceRule] = &[
    (NWELL, ACTIV, |_| NW_d.max(NW_f), "NW.d/NW.f"),
    (ACTIV, ACTIV, |_| Act_b, "Act.b"),
    (PSD, PSD, |_| pSD_b, "pSD.b"),
    (PSD, ACTIV, |_| pSD_d, "pSD.d"),
    (GATPOLY, GATPOLY, |_| Gat_b, "Gat.b"),
    (GATPOLY, ACTIV, |_| Gat_d, "Gat.d"),
    (THICKGATEOX, ACTIV, |_| TGO_b, "TGO.b"),
    (SALBLOCK, SALBLOCK, |_| Sal_b, "Sal.b"),
    (EXTBLOCK, EXTBLOCK, |_| EXTB_b, "EXTB.b"),
    (METAL1, METAL1, m1_space, "M1.b/e/f"),
    (METAL2, METAL2, mn_space, "M2.b/e/f"),
    (METAL3, METAL3, mn_space, "M3.b/e/f"),
    (METAL4, METAL4, mn_space, "M4.b/e/f"),
    (METAL5, METAL5, mn_space, "M5.b/e/f"),
];

/// The smallest distance between `a`'s `edge` and the facing edge of `b` (placed on that side
/// of `a`): the largest of every space rule less how far inside each box its shapes on the
/// rule's layers stop, and never less than the grid.
pub fn min_gap(a: &Placed, edge: Edge, b: &Placed, wells: Wells) -> Gap {
    let mut best = Gap {
        nm: 0,
        rule: "abutment",
    };
    let well: SpaceRule = match wells {
        Wells::OneNet => (NWELL, NWELL, |_| NW_b, "NW.b"),
        Wells::Apart => (NWELL, NWELL, |_| NW_b1, "NW.b1"),
    };
    for &(la, lb, space, rule) in SPACE_RULES.iter().chain([&well]) {
        for (x, y) in [(la, lb), (lb, la)] {
            let (Some((da, wa)), Some((db, wb))) = (a.inset(edge, x), b.inset(edge.opposite(), y))
            else {
                continue;
            };
            let need = space(wa.max(wb)) - da - db;
            if need > best.nm {
                best = Gap {
                    nm: crate::geom::snap_up(need),
                    rule,
                };
            }
        }
    }
    best
}

/// Parts in a row from `x0`, their bottoms at `y0`, each `gap(left, right)` from the one
/// before.
pub fn row(
    parts: Vec<Placed>,
    x0: Nm,
    y0: Nm,
    gap: impl Fn(&Placed, &Placed) -> Nm,
) -> Vec<Placed> {
    let mut out: Vec<Placed> = vec![];
    for p in parts {
        let p = match out.last() {
            None => p.at(Anchor::BottomLeft, x0, y0),
            Some(prev) => {
                let g = gap(prev, &p);
                p.at(Anchor::BottomLeft, prev.bbox.x1 + g, y0)
            }
        };
        out.push(p);
    }
    out
}

/// Parts in a column down from `y_top`, their left sides at `x0`, `gap` apart.
pub fn column_down(parts: Vec<Placed>, x0: Nm, y_top: Nm, gap: Nm) -> Vec<Placed> {
    let mut y = y_top;
    let mut out = vec![];
    for p in parts {
        let p = p.at(Anchor::TopLeft, x0, y);
        y = p.bbox.y0 - gap;
        out.push(p);
    }
    out
}

/// Items into columns of at most `avail` height, `gap` between neighbours: tallest first, each
/// into the first column it fits (first-fit decreasing); a column holds at least one item.
pub fn first_fit_columns<T>(
    items: Vec<T>,
    height: impl Fn(&T) -> Nm,
    avail: Nm,
    gap: Nm,
) -> Vec<Vec<T>> {
    first_fit_after(vec![], items, height, avail, gap)
}

/// `first_fit_columns` after a first column that holds `first` (in their order, at the top):
/// the items the caller wants beside a neighbour (a driver beside the gate it drives); the rest
/// fill its remaining height and further columns, first-fit decreasing.
pub fn first_fit_after<T>(
    first: Vec<T>,
    items: Vec<T>,
    height: impl Fn(&T) -> Nm,
    avail: Nm,
    gap: Nm,
) -> Vec<Vec<T>> {
    let mut items: Vec<(Nm, T)> = items.into_iter().map(|t| (height(&t), t)).collect();
    items.sort_by_key(|(h, _)| std::cmp::Reverse(*h));
    let mut cols: Vec<(Nm, Vec<T>)> = vec![];
    if !first.is_empty() {
        let used = first.iter().map(|t| height(t) + gap).sum();
        cols.push((used, first));
    }
    for (h, t) in items {
        match cols.iter_mut().find(|(used, _)| used + h <= avail) {
            Some((used, c)) => {
                *used += h + gap;
                c.push(t);
            }
            None => cols.push((h + gap, vec![t])),
        }
    }
    cols.into_iter().map(|(_, c)| c).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::MosModel;
    use crate::prim::{DiodePolarity, FingerDiode, MosArray};

    #[test]
    fn one_cell_per_drawing_however_often_placed() {
        let mut cells = Cells::new();
        let m = MosArray::plain(MosModel::HvNmos, 2, 2_000, 450, 1);
        let a = Placed::new(&mut cells, &m, Orient::R0);
        let b = Placed::new(&mut cells, &m, Orient::MirrorY);
        assert!(Arc::ptr_eq(&a.cell, &b.cell));
        assert!(a.cell.pins.is_empty(), "the cell carries no labels");
        assert!(!a.pins().is_empty(), "the placement keeps them");
        // Another drawing under the same primitive name gets a name of its own; the same drawing
        // in another block's cells keeps its name.
        let mut other = m.layout();
        other.rect(METAL1, Rect::new(0, 0, 500, 500));
        let c = cells.intern(&other);
        assert_ne!(c.name, a.cell.name);
        assert!(a.cell.name.starts_with(&m.cell_name()));
        assert_eq!(Cells::new().intern(&m.layout()).name, a.cell.name);
    }

    #[test]
    fn pins_and_box_follow_the_orientation_and_anchor() {
        let mut cells = Cells::new();
        let m = MosArray::plain(MosModel::HvNmos, 2, 2_000, 450, 1);
        let flat = m.layout();
        for o in [Orient::R0, Orient::R90, Orient::MirrorY, Orient::R180] {
            let p = Placed::new(&mut cells, &m, o).at(Anchor::TopRight, 10_000, 20_000);
            assert_eq!((p.bbox().x1, p.bbox().y1), (10_000, 20_000));
            // The reference, flattened, draws every pin's metal under the placed pin.
            let mut l = Layout::new("t");
            p.draw(&mut l);
            let want = flat.transformed(o);
            let (bw, bp) = (want.bbox().unwrap(), p.bbox());
            let moved = |r: Rect| r.shift(bp.x0 - bw.x0, bp.y0 - bw.y0);
            assert_eq!(l.bbox(), Some(bp), "{o:?}");
            for (a, b) in want.pins.iter().zip(p.pins()) {
                assert_eq!(moved(a.rect), b.rect, "{o:?}");
            }
            let drawn: Vec<Rect> = l.flattened().shapes_on(METAL1).copied().collect();
            let want_m1: Vec<Rect> = want.shapes_on(METAL1).map(|r| moved(*r)).collect();
            assert_eq!(drawn, want_m1, "{o:?}");
        }
    }

    #[test]
    fn abutment_takes_the_rule_of_what_faces() {
        let mut cells = Cells::new();
        // Two p+ diodes in NWell: their wells face each other (NW.b1, or NW.b for one net).
        let d = FingerDiode::new(DiodePolarity::PPlusInNWell, 1, 1_000, 4_000, 500);
        let a = Placed::new(&mut cells, &d, Orient::R0);
        let (b, g) = Placed::new(&mut cells, &d, Orient::R0).abutted(&a, Edge::Right, Wells::Apart);
        assert_eq!(g.rule, "NW.b1");
        assert_eq!(b.bbox().x0 - a.bbox().x1, g.nm);
        assert!(g.nm >= NW_b1 - 2 * a.inset(Edge::Right, NWELL).unwrap().0);
        let (_, g1) =
            Placed::new(&mut cells, &d, Orient::R0).abutted(&a, Edge::Right, Wells::OneNet);
        assert!(g1.nm < g.nm, "{g1:?}");
        // An NMOS array (p+ ring outermost) beside the NWell: NW.d/NW.f less the ring's inset.
        let n = MosArray::plain(MosModel::HvNmos, 2, 2_000, 450, 1);
        let (c, g) = Placed::new(&mut cells, &n, Orient::R0).abutted(&a, Edge::Left, Wells::Apart);
        assert_eq!(a.bbox().x0 - c.bbox().x1, g.nm);
        assert!(g.nm > 0, "{g:?}");
    }

    #[test]
    fn rows_columns_and_first_fit() {
        let cols = first_fit_columns(vec![5, 3, 4, 2], |h| *h as Nm, 8, 1);
        assert_eq!(cols, vec![vec![5, 2], vec![4, 3]]);
        let mut cells = Cells::new();
        let m = MosArray::plain(MosModel::HvNmos, 2, 2_000, 450, 1);
        let parts: Vec<Placed> = (0..3)
            .map(|_| Placed::new(&mut cells, &m, Orient::R0))
            .collect();
        let r = row(parts.clone(), 100, 0, |_, _| 500);
        assert_eq!(r[1].bbox().x0, r[0].bbox().x1 + 500);
        let c = column_down(parts, 0, 0, 700);
        assert_eq!(c[1].bbox().y1, c[0].bbox().y0 - 700);
    }

    #[test]
    fn a_ring_is_found_whichever_way_the_part_is_turned() {
        let mut cells = Cells::new();
        let n = MosArray::plain(MosModel::HvNmos, 2, 2_000, 450, 1);
        let a = Placed::new(&mut cells, &n, Orient::R0).ring("B").unwrap();
        let b = Placed::new(&mut cells, &n, Orient::MirrorY)
            .ring("B")
            .unwrap();
        assert_eq!(a, b, "the ring is concentric with the box");
    }
}
