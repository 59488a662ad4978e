//! GDS writer: one structure per cell (sub-cells by reference, turned and mirrored as placed), 1 nm database unit, fixed dates so that the
//! same parameters always give byte-identical files.

use crate::geom::{Layout, Rect};
use gds21::{
    GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};
use std::path::Path;

fn pt(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> GdsElement {
    // gds21 does not close polygons: the first point is repeated.
    let xy = vec![
        pt(r.x0, r.y0),
        pt(r.x1, r.y0),
        pt(r.x1, r.y1),
        pt(r.x0, r.y1),
        pt(r.x0, r.y0),
    ];
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy,
        ..Default::default()
    })
}

fn text(layer: i16, texttype: i16, x: i64, y: i64, s: &str) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: s.to_string(),
        layer,
        texttype,
        xy: pt(x, y),
        ..Default::default()
    })
}

/// The GDS structure of a layout: shapes, pin shapes (x/2) and net texts (x/25).
pub fn to_struct(layout: &Layout) -> GdsStruct {
    let mut s = GdsStruct::new(layout.name.clone());
    for (l, r) in &layout.shapes {
        s.elems.push(boundary(l.layer, l.datatype, r));
    }
    for p in &layout.pins {
        let pin = p.metal.pin();
        s.elems.push(boundary(pin.layer, pin.datatype, &p.rect));
        let (x, y) = p.rect.center();
        let t = p.metal.text();
        s.elems.push(text(t.layer, t.datatype, x, y, &p.net));
    }
    for (l, x, y, st) in &layout.texts {
        s.elems.push(text(l.layer, l.datatype, *x, *y, st));
    }
    for (l, pts) in &layout.polys {
        let mut xy: Vec<GdsPoint> = pts.iter().map(|(x, y)| pt(*x, *y)).collect();
        xy.push(xy[0].clone());
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: l.layer,
            datatype: l.datatype,
            xy,
            ..Default::default()
        }));
    }
    for i in &layout.instances {
        let (reflected, angle) = i.orient.gds();
        let strans = (reflected || angle != 0.0).then(|| GdsStrans {
            reflected,
            angle: (angle != 0.0).then_some(angle),
            ..Default::default()
        });
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: i.cell.name.clone(),
            xy: pt(i.dx, i.dy),
            strans,
            ..Default::default()
        }));
    }
    s
}

/// Every cell under `layout` (itself last), each once, by name.
fn collect<'a>(layout: &'a Layout, out: &mut Vec<&'a Layout>) {
    for i in &layout.instances {
        if !out.iter().any(|c| c.name == i.cell.name) {
            collect(&i.cell, out);
        }
    }
    if !out.iter().any(|c| c.name == layout.name) {
        out.push(layout);
    }
}

/// A library holding the given layouts and their sub-cells, with reproducible dates.
pub fn library(name: &str, layouts: &[&Layout]) -> GdsLibrary {
    let mut lib = GdsLibrary::new(name);
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut cells = vec![];
    for l in layouts {
        collect(l, &mut cells);
    }
    lib.structs = cells.iter().map(|l| to_struct(l)).collect();
    lib.set_all_dates(GdsDateTime {
        year: 126,
        month: 1,
        day: 1,
        hour: 0,
        minute: 0,
        second: 0,
    });
    lib
}

pub fn write(layout: &Layout, path: &Path) -> Result<(), String> {
    library("olguard", &[layout])
        .save(path)
        .map_err(|e| format!("writing {}: {e:?}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{Metal, ACTIV};

    #[test]
    fn gds_round_trips_shapes_and_labels() {
        let mut l = Layout::new("T");
        l.rect(ACTIV, Rect::new(0, 0, 300, 400));
        l.pin("A", Metal::M1, Rect::new(0, 0, 300, 400));
        let dir = std::env::temp_dir().join("olguard_gds_rt.gds");
        write(&l, &dir).unwrap();
        let back = GdsLibrary::open(&dir).unwrap();
        let s = &back.structs[0];
        assert_eq!(s.name, "T");
        assert_eq!(s.elems.len(), 3);
        let texts: Vec<_> = s
            .elems
            .iter()
            .filter_map(|e| {
                if let GdsElement::GdsTextElem(t) = e {
                    Some((t.layer, t.texttype, t.string.clone()))
                } else {
                    None
                }
            })
            .collect();
        assert_eq!(texts, vec![(8, 25, "A".to_string())]);
    }
}
