//! Drawing helpers shared by the primitives: contact and via arrays that obey the kit's size,
//! space and enclosure rules, centred on the grid.

use crate::geom::{snap_down, Rect};
use crate::tech::*;

/// Positions of `n` cuts of size `a` at space `b`, centred in [lo, hi]; as many as fit.
fn cut_positions(lo: Nm, hi: Nm, a: Nm, b: Nm) -> Vec<Nm> {
    let avail = hi - lo;
    if avail < a {
        return vec![];
    }
    let n = (avail + b) / (a + b);
    let used = n * a + (n - 1) * b;
    let start = lo + snap_down((avail - used) / 2);
    (0..n).map(|i| start + i * (a + b)).collect()
}

/// A full array of square cuts of size `a` at space `b` inside `area` (the region the cuts must
/// lie in, enclosures already taken off).
pub fn cut_array(area: Rect, a: Nm, b: Nm) -> Vec<Rect> {
    let xs = cut_positions(area.x0, area.x1, a, b);
    let ys = cut_positions(area.y0, area.y1, a, b);
    let mut out = Vec::with_capacity(xs.len() * ys.len());
    for &y in &ys {
        for &x in &xs {
            out.push(Rect::new(x, y, x + a, y + a));
        }
    }
    out
}

/// Contacts in an Activ rectangle: Cnt.a size, Cnt.b1 space (safe for any array size),
/// Cnt.c enclosure; `end_margin` more is kept free at both ends of the long side, so that rows
/// meeting at a corner keep Cnt.b1 between them.
pub fn contacts(activ: Rect, end_margin: Nm) -> Vec<Rect> {
    let mut area = activ.grow(-Cnt_c);
    if activ.height() >= activ.width() {
        area = area.grow_xy(0, -end_margin);
    } else {
        area = area.grow_xy(-end_margin, 0);
    }
    cut_array(area, Cnt_a, Cnt_b1)
}

/// Metal1 around a contact region: Metal1 equal to the Activ encloses every contact by Cnt.c on
/// every side, which satisfies M1.c and the M1.c1 endcap at once.
pub const M1_OVER_CONT: Nm = Cnt_c;
const _: () = assert!(M1_OVER_CONT >= M1_c1);

/// Via1 cuts inside an overlap of Metal1 and Metal2: V1.a size, V1.b1 space, and the endcap
/// enclosure of both metals (V1.c1, M2.c1) on every side.
pub fn vias1(overlap: Rect) -> Vec<Rect> {
    cut_array(overlap.grow(-V1_c1.max(Vn_c1)), V1_a, V1_b1)
}

/// Upper bound of the cuts (contacts or vias) any array here puts in a `w` x `h` region: the
/// densest pitch of any cut layer (Cnt.a + Cnt.b) in both directions, plus one.
pub fn cuts_bound(w: Nm, h: Nm) -> u64 {
    let n = |d: Nm| (d.max(0) / (Cnt_a + Cnt_b) + 1) as u64;
    n(w) * n(h)
}

/// Cuts of the via from metal `m` to the metal above, inside an overlap of the two: that via's
/// size and array space, the enclosure of both metals on every side (`Metal::cut_up`: Vn.a,
/// Vn.b1, V1.c1 / Vn.c1 up to Metal5; TV1.* and TV2.* to the top metals).
pub fn vias_up(overlap: Rect, m: Metal) -> Vec<(Layer, Rect)> {
    let layer = m.via_up().expect("no via above the top routing metal");
    let (a, b, enc) = m.cut_up().expect("no via above the top routing metal");
    cut_array(overlap.grow(-enc), a, b)
        .into_iter()
        .map(|r| (layer, r))
        .collect()
}

/// A stack from metal `from` up to metal `to` over `overlap`: every intermediate metal as a
/// patch of the overlap and every via level as a full cut array.
pub fn via_stack(l: &mut crate::geom::Layout, overlap: Rect, from: Metal, to: Metal) {
    let mut m = from;
    while m < to {
        for (layer, r) in vias_up(overlap, m) {
            l.rect(layer, r);
        }
        m = m.up().unwrap();
        if m < to {
            l.rect(m.drawing(), overlap);
        }
    }
}

const _: () = assert!(Cnt_a + Cnt_b <= V1_a + V1_b && Cnt_b <= Cnt_b1 && V1_b <= V1_b1);
const _: () = assert!(V1_a == Vn_a && V1_b1 == Vn_b1);

/// Smallest width of a strip that carries one column of contacts.
pub const CONTACT_STRIP_W: Nm = Cnt_a + 2 * Cnt_c;
/// End margin that keeps contacts of a strip Cnt.b1 away from contacts of a strip it abuts.
pub const ABUT_END_MARGIN: Nm = Cnt_b1 - Cnt_c;

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacts_keep_enclosure_and_space_and_grid() {
        let activ = Rect::new(0, 0, 300, 5000);
        let cs = contacts(activ, 0);
        assert!(!cs.is_empty());
        for c in &cs {
            assert!(activ.grow(-Cnt_c).contains(c));
            assert!(c.on_grid());
            assert_eq!(c.width(), Cnt_a);
        }
        for w in cs.windows(2) {
            assert!(w[1].y0 - w[0].y1 >= Cnt_b1);
        }
    }

    #[test]
    fn too_small_a_strip_gets_no_contact() {
        assert!(contacts(Rect::new(0, 0, 250, 1000), 0).is_empty());
    }
}
