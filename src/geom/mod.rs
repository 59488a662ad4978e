//! Geometry on the SG13G2 grid: integer rectangles in nm, and a flat cell of shapes, pins and
//! net labels.

use crate::tech::{Layer, Metal, Nm, GRID};

/// An axis-aligned rectangle, corners in nm, `x0 < x1`, `y0 < y1`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }
    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }
    /// Grows (or shrinks, for negative `d`) the rectangle by `d` on every side.
    pub fn grow(&self, d: Nm) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }
    pub fn center(&self) -> (Nm, Nm) {
        (
            snap_down((self.x0 + self.x1) / 2),
            snap_down((self.y0 + self.y1) / 2),
        )
    }
    pub fn area_nm2(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }
    pub fn contains(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % GRID == 0)
    }
    /// The four sides of a closed ring whose outer edge is `self` and whose width is `w`:
    /// bottom and top span the full width, left and right fill between them.
    pub fn ring(&self, w: Nm) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, self.y0 + w),
            Rect::new(self.x0, self.y1 - w, self.x1, self.y1),
            Rect::new(self.x0, self.y0 + w, self.x0 + w, self.y1 - w),
            Rect::new(self.x1 - w, self.y0 + w, self.x1, self.y1 - w),
        ]
    }
}

/// An orthogonal transform of the plane.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub enum Orient {
    /// The identity.
    #[default]
    R0,
    /// Rotation by 90° counter-clockwise: (x, y) -> (-y, x).
    R90,
    /// Rotation by 270° (90° clockwise): (x, y) -> (y, -x).
    R270,
    /// Mirror about the x axis: (x, y) -> (x, -y).
    MirrorY,
    /// Mirror about the y axis: (x, y) -> (-x, y).
    MirrorX,
    /// Rotation by 180°.
    R180,
}

impl Orient {
    pub fn apply(self, x: Nm, y: Nm) -> (Nm, Nm) {
        match self {
            Orient::R0 => (x, y),
            Orient::R90 => (-y, x),
            Orient::R270 => (y, -x),
            Orient::MirrorY => (x, -y),
            Orient::MirrorX => (-x, y),
            Orient::R180 => (-x, -y),
        }
    }
    /// The image of a rectangle.
    pub fn rect(self, r: &Rect) -> Rect {
        let (a, b) = (self.apply(r.x0, r.y0), self.apply(r.x1, r.y1));
        Rect::new(a.0, a.1, b.0, b.1)
    }
    /// As a GDS reference writes it: reflected about the x axis first, then turned
    /// counter-clockwise by the angle (degrees).
    pub fn gds(self) -> (bool, f64) {
        match self {
            Orient::R0 => (false, 0.0),
            Orient::R90 => (false, 90.0),
            Orient::R180 => (false, 180.0),
            Orient::R270 => (false, 270.0),
            Orient::MirrorY => (true, 0.0),
            Orient::MirrorX => (true, 180.0),
        }
    }
}

/// Rounds down to the manufacturing grid.
pub fn snap_down(v: Nm) -> Nm {
    v.div_euclid(GRID) * GRID
}

/// Rounds up to the manufacturing grid.
pub fn snap_up(v: Nm) -> Nm {
    -snap_down(-v)
}

/// A net label: a text on the metal's text purpose (x/25, what LVS reads) and a pin shape (x/2).
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub metal: Metal,
    pub rect: Rect,
}

/// A placement of another cell (kept as its own GDS structure): a point p of the cell lands
/// at `orient(p) + (dx, dy)`.
#[derive(Clone, Debug)]
pub struct Instance {
    pub cell: std::sync::Arc<Layout>,
    pub orient: Orient,
    pub dx: Nm,
    pub dy: Nm,
}

/// A cell: rectangles and polygons by layer, pins, free texts, and instances of sub-cells.
#[derive(Clone, Debug, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    /// Polygons (closed implicitly), for the few shapes that are not rectangles.
    pub polys: Vec<(Layer, Vec<(Nm, Nm)>)>,
    pub pins: Vec<Pin>,
    pub texts: Vec<(Layer, Nm, Nm, String)>,
    pub instances: Vec<Instance>,
}

impl Layout {
    pub fn new(name: &str) -> Layout {
        Layout {
            name: name.to_string(),
            ..Default::default()
        }
    }
    pub fn rect(&mut self, layer: Layer, r: Rect) {
        self.shapes.push((layer, r));
    }
    pub fn rects(&mut self, layer: Layer, rs: impl IntoIterator<Item = Rect>) {
        for r in rs {
            self.rect(layer, r);
        }
    }
    pub fn poly(&mut self, layer: Layer, pts: &[(Nm, Nm)]) {
        self.polys.push((layer, pts.to_vec()));
    }
    pub fn text(&mut self, layer: Layer, x: Nm, y: Nm, s: &str) {
        self.texts.push((layer, x, y, s.to_string()));
    }
    /// Places `cell` as an instance (a GDS reference), turned by `orient`, at (dx, dy).
    pub fn instance(&mut self, cell: &std::sync::Arc<Layout>, orient: Orient, dx: Nm, dy: Nm) {
        self.instances.push(Instance {
            cell: cell.clone(),
            orient,
            dx,
            dy,
        });
    }
    /// Marks `rect` (which must lie on drawn `metal`) as the port of `net`.
    pub fn pin(&mut self, net: &str, metal: Metal, rect: Rect) {
        self.pins.push(Pin {
            net: net.to_string(),
            metal,
            rect,
        });
    }
    /// Adds every shape, pin and text of `other`, moved by (dx, dy).
    pub fn place(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        for (l, r) in &other.shapes {
            self.shapes.push((*l, r.shift(dx, dy)));
        }
        for p in &other.pins {
            self.pins.push(Pin {
                net: p.net.clone(),
                metal: p.metal,
                rect: p.rect.shift(dx, dy),
            });
        }
        for (l, x, y, s) in &other.texts {
            self.texts.push((*l, x + dx, y + dy, s.clone()));
        }
        for (l, pts) in &other.polys {
            self.polys
                .push((*l, pts.iter().map(|(x, y)| (x + dx, y + dy)).collect()));
        }
        for i in &other.instances {
            self.instances.push(Instance {
                dx: i.dx + dx,
                dy: i.dy + dy,
                ..i.clone()
            });
        }
    }
    /// Every shape, polygon, pin and text of this cell and its sub-cells, in one flat cell.
    pub fn flattened(&self) -> Layout {
        let mut l = Layout {
            instances: vec![],
            ..self.clone()
        };
        for i in &self.instances {
            l.place(&i.cell.transformed(i.orient), i.dx, i.dy);
        }
        l
    }

    /// The cell (flattened) under an orthogonal transform of its points.
    pub fn transformed(&self, t: Orient) -> Layout {
        let flat = self.flattened();
        let p = |x: Nm, y: Nm| t.apply(x, y);
        let r = |r: &Rect| t.rect(r);
        Layout {
            name: flat.name.clone(),
            shapes: flat.shapes.iter().map(|(l, x)| (*l, r(x))).collect(),
            polys: flat
                .polys
                .iter()
                .map(|(l, pts)| (*l, pts.iter().map(|(x, y)| p(*x, *y)).collect()))
                .collect(),
            pins: flat
                .pins
                .iter()
                .map(|q| Pin {
                    rect: r(&q.rect),
                    ..q.clone()
                })
                .collect(),
            texts: flat
                .texts
                .iter()
                .map(|(l, x, y, s)| {
                    let (a, b) = p(*x, *y);
                    (*l, a, b, s.clone())
                })
                .collect(),
            instances: vec![],
        }
    }

    /// Adds every shape and text of `other` (its sub-cells flattened), moved by (dx, dy), but
    /// not its pins: a block keeps its primitives' geometry and labels its own ports.
    pub fn place_unlabelled(&mut self, other: &Layout, dx: Nm, dy: Nm) {
        let flat = Layout {
            pins: vec![],
            ..other.flattened()
        };
        self.place(&flat, dx, dy);
    }

    /// Rectangles of the pins of `net` on `metal`.
    pub fn pins_of(&self, net: &str) -> Vec<Pin> {
        self.pins.iter().filter(|p| p.net == net).cloned().collect()
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |(l, _)| *l == layer)
            .map(|(_, r)| r)
    }
    /// Outer boundary of everything drawn (guard rings and sub-cells included).
    pub fn bbox(&self) -> Option<Rect> {
        let rects = self.shapes.iter().map(|(_, r)| *r);
        let polys = self.polys.iter().map(|(_, pts)| {
            let xs = pts.iter().map(|p| p.0);
            let ys = pts.iter().map(|p| p.1);
            Rect::new(
                xs.clone().min().unwrap(),
                ys.clone().min().unwrap(),
                xs.max().unwrap(),
                ys.max().unwrap(),
            )
        });
        let subs = self
            .instances
            .iter()
            .filter_map(|i| i.cell.bbox().map(|b| i.orient.rect(&b).shift(i.dx, i.dy)));
        rects.chain(polys).chain(subs).reduce(|a, b| a.union(&b))
    }
    /// GDS elements the cell writes: its shapes, polygons, pin shapes with their texts, free
    /// texts and instances, plus every sub-cell's elements once (each is one GDS structure).
    pub fn element_count(&self) -> u64 {
        let mut subs: Vec<&Layout> = vec![];
        for i in &self.instances {
            if !subs.iter().any(|c| c.name == i.cell.name) {
                subs.push(&i.cell);
            }
        }
        let own = self.shapes.len() + self.polys.len() + 2 * self.pins.len() + self.texts.len();
        (own + self.instances.len()) as u64 + subs.iter().map(|c| c.element_count()).sum::<u64>()
    }
    /// The cell's area in µm²: its outer boundary.
    pub fn area_um2(&self) -> f64 {
        self.bbox()
            .map(|b| b.area_nm2() as f64 * 1e-6)
            .unwrap_or(0.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_sides_tile_the_ring_without_overlap() {
        let outer = Rect::new(0, 0, 1000, 800);
        let sides = outer.ring(100);
        let area: i128 = sides.iter().map(|r| r.area_nm2()).sum();
        assert_eq!(area, outer.area_nm2() - outer.grow(-100).area_nm2());
    }

    #[test]
    fn snapping_rounds_towards_the_grid() {
        assert_eq!(snap_down(12), 10);
        assert_eq!(snap_up(12), 15);
        assert_eq!(snap_down(-3), -5);
    }

    #[test]
    fn rotation_keeps_area_and_moves_pins() {
        let mut l = Layout::new("t");
        l.rect(crate::tech::ACTIV, Rect::new(0, 0, 1000, 300));
        l.pin("A", Metal::M1, Rect::new(900, 0, 1000, 300));
        let r = l.transformed(Orient::R90);
        assert_eq!(r.bbox(), Some(Rect::new(-300, 0, 0, 1000)));
        assert_eq!(r.pins[0].rect, Rect::new(-300, 900, 0, 1000));
        assert!((r.area_um2() - l.area_um2()).abs() < 1e-12);
    }

    #[test]
    fn gds_reflection_and_angle_give_each_orientation() {
        use Orient::*;
        for o in [R0, R90, R180, R270, MirrorY, MirrorX] {
            let (refl, deg) = o.gds();
            for (x, y) in [(3, 7), (-2, 5)] {
                // GDS: reflect about x first, then turn counter-clockwise.
                let (x1, y1) = if refl { (x, -y) } else { (x, y) };
                let (s, c) = (
                    deg.to_radians().sin().round() as Nm,
                    deg.to_radians().cos().round() as Nm,
                );
                assert_eq!((c * x1 - s * y1, s * x1 + c * y1), o.apply(x, y), "{o:?}");
            }
        }
    }

    #[test]
    fn an_instance_flattens_turned_and_moved() {
        let mut sub = Layout::new("s");
        sub.rect(crate::tech::ACTIV, Rect::new(0, 0, 1000, 300));
        let sub = std::sync::Arc::new(sub);
        let mut top = Layout::new("t");
        top.instance(&sub, Orient::R90, 5000, 0);
        let want = Rect::new(4700, 0, 5000, 1000);
        assert_eq!(top.bbox(), Some(want));
        assert_eq!(top.flattened().shapes, vec![(crate::tech::ACTIV, want)]);
    }

    #[test]
    fn area_is_the_outer_boundary() {
        let mut l = Layout::new("t");
        l.rect(crate::tech::ACTIV, Rect::new(0, 0, 1000, 1000));
        l.rect(crate::tech::METAL1, Rect::new(2000, 2000, 3000, 3000));
        assert!((l.area_um2() - 9.0).abs() < 1e-12);
    }
}
