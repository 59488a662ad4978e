//! The blocks' rule-derived abutment (src/blocks/place.rs, `min_gap`) on real primitives: a
//! sheet of every pair, written for tests/test_primitives.py, which checks it on the kit's full
//! DRC deck (the Rust tests cannot run the deck).

use olguard::blocks::place::{min_gap, Anchor, Cells, Edge, Placed, Wells};
use olguard::geom::{Layout, Orient};
use olguard::netlist::MosModel;
use olguard::prim::{
    ClampMos, DiodePolarity, FingerDiode, Mirror, MosArray, NpnArray, Preset, Primitive, RppdArray,
    RppdString,
};
use olguard::tech::Nm;

/// Every pair of a set of primitives abutted at `min_gap` (wells of different nets), on
/// all four sides and turned: the sheet tests/test_primitives.py checks on the kit's full
/// DRC deck (run with OLGUARD_ABUT_GDS=PATH; OLGUARD_ABUT_TIGHT=NM draws every pair NM
/// closer, the planted fault, as cell ABUTMENT_SHEET_TIGHT).
#[test]
#[ignore]
fn abutment_sheet() {
    let Ok(path) = std::env::var("OLGUARD_ABUT_GDS") else {
        return;
    };
    let tight: Option<Nm> = std::env::var("OLGUARD_ABUT_TIGHT")
        .ok()
        .map(|v| v.parse().unwrap());
    let or = |pol| FingerDiode {
        outer_ring: true,
        ..FingerDiode::new(pol, 2, 2_000, 6_000, 600)
    };
    let prims: Vec<Box<dyn Primitive>> = vec![
        Box::new(MosArray::plain(MosModel::HvNmos, 2, 2_000, 450, 1)),
        Box::new(MosArray::plain(MosModel::HvPmos, 2, 2_000, 400, 1)),
        Box::new(FingerDiode::new(
            DiodePolarity::PPlusInNWell,
            1,
            1_000,
            4_000,
            500,
        )),
        Box::new(FingerDiode::new(
            DiodePolarity::NPlusInPSub,
            1,
            1_000,
            4_000,
            500,
        )),
        Box::new(or(DiodePolarity::PPlusInNWell)),
        Box::new(or(DiodePolarity::NPlusInPSub)),
        Box::new(RppdString::preset(Preset::Min)),
        Box::new(RppdArray::preset(Preset::Min)),
        Box::new(NpnArray::preset(Preset::Min)),
        Box::new(ClampMos::preset(Preset::Min)),
        Box::new(Mirror::preset(MosModel::HvPmos, Preset::Min)),
    ];
    let mut cells = Cells::new();
    let mut l = Layout::new(match tight {
        None => "ABUTMENT_SHEET",
        Some(_) => "ABUTMENT_SHEET_TIGHT",
    });
    let mut y = 0;
    let turns = [
        (Edge::Right, Orient::R0),
        (Edge::Top, Orient::R0),
        (Edge::Right, Orient::R90),
        (Edge::Left, Orient::MirrorX),
        (Edge::Bottom, Orient::R180),
    ];
    for a in &prims {
        for b in &prims {
            for (edge, o) in turns {
                let pa = Placed::new(&mut cells, a.as_ref(), Orient::R0).at(
                    Anchor::BottomLeft,
                    40_000,
                    y,
                );
                let pb = Placed::new(&mut cells, b.as_ref(), o);
                let g = min_gap(&pa, edge, &pb, Wells::Apart).nm - tight.unwrap_or(0);
                let pb = pb.beside(&pa, edge, g);
                pa.draw(&mut l);
                pb.draw(&mut l);
                // Far enough from the next pair for every rule, latch-up included.
                y = pa.bbox().union(&pb.bbox()).y1 + 30_000;
            }
        }
    }
    olguard::io::gds::write(&l, std::path::Path::new(&path)).unwrap();
}
