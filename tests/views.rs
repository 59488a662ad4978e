//! Views of every registered generator at its presets: identical input gives byte-identical
//! GDS, LEF, CDL and SPICE, and the shape bound that guards memory holds without being loose.

use olguard::cli::{generate, Source};
use olguard::prim::{Preset, REGISTRY};

#[test]
fn every_preset_is_byte_identical_run_to_run() {
    for e in REGISTRY {
        for p in [Preset::Min, Preset::Max] {
            let (a, b) = (
                generate(e.name, Source::Preset(p), false).unwrap(),
                generate(e.name, Source::Preset(p), false).unwrap(),
            );
            assert!(a.gds == b.gds, "{} {p:?}: GDS differs", e.name);
            assert_eq!(a.lef, b.lef, "{} {p:?}", e.name);
            assert_eq!(a.cdl, b.cdl, "{} {p:?}", e.name);
            assert_eq!(a.spice, b.spice, "{} {p:?}", e.name);
        }
    }
}

#[test]
fn shape_bound_holds_and_is_within_a_few_times_the_drawing() {
    for e in REGISTRY {
        for p in [Preset::Min, Preset::Max] {
            let v = generate(e.name, Source::Preset(p), false).unwrap();
            let n = v.layout.element_count();
            let ratio = v.shapes_bound as f64 / n as f64;
            println!(
                "{}: {n} elements, bound {} ({ratio:.1}x)",
                v.cell, v.shapes_bound
            );
            assert!(n <= v.shapes_bound, "{}", v.cell);
            // Big cells are what the bound is for: there it must be close.
            if n > 10_000 {
                assert!(ratio < 4.0, "{}: bound {ratio:.1}x the drawing", v.cell);
            }
        }
    }
}

/// Every block at `--preset default` and at a parameter file of no keys (the same cell): either
/// byte-identical views run to run within the shape bound, or one clean refusal that names its
/// parameter. (The pad33 default is being re-sized: its floorplan check may refuse it.)
#[test]
fn every_block_default_is_identical_run_to_run_or_cleanly_refused() {
    for e in olguard::blocks::REGISTRY {
        let runs = [
            generate(e.name, Source::Default, false),
            generate(e.name, Source::Default, false),
            generate(e.name, Source::Json("{}"), false),
        ];
        match &runs {
            [Ok(a), Ok(b), Ok(c)] => {
                for v in [b, c] {
                    assert!(a.gds == v.gds, "{}: GDS differs", e.name);
                    assert_eq!((&a.lef, &a.cdl, &a.spice), (&v.lef, &v.cdl, &v.spice));
                }
                let n = a.layout.element_count();
                assert!(n <= a.shapes_bound, "{}: {n} > {}", e.name, a.shapes_bound);
            }
            [Err(a), Err(b), Err(c)] => {
                assert!(a == b && b == c, "{}: refusals differ", e.name);
                assert!(
                    a.starts_with("parameter `"),
                    "{}: unclear refusal {a}",
                    e.name
                );
            }
            _ => panic!("{}: the default and `{{}}` disagree", e.name),
        }
    }
}

/// Presets go where they belong: min/max to primitives, default to blocks.
#[test]
fn presets_and_blocks_do_not_mix() {
    let e = generate("pad33", Source::Preset(Preset::Max), false).unwrap_err();
    assert!(e.contains("--preset default"), "{e}");
    let e = generate("nmos", Source::Default, false).unwrap_err();
    assert!(e.contains("--preset min or max"), "{e}");
    let e = generate("nosuch", Source::Default, false).unwrap_err();
    assert!(
        e.contains("no primitive or block is called `nosuch`"),
        "{e}"
    );
    let e = generate("pad33", Source::Json(r#"{"clamp_nf": 3.5}"#), false).unwrap_err();
    assert!(e.starts_with("parameter `pad33.clamp_nf`"), "{e}");
}

/// Every block's GDS is hierarchical (issue 17 item 2): the top structure holds the routing and
/// references only, every primitive is a structure of its own, each distinct drawing once (its
/// name is its primitive and a hash of its drawing), and every structure a reference names exists.
#[test]
fn every_block_gds_places_its_primitives_by_reference() {
    use gds21::{GdsElement, GdsLibrary};
    use std::collections::HashSet;
    for e in olguard::blocks::REGISTRY {
        let v = generate(e.name, Source::Default, false).unwrap();
        let lib = GdsLibrary::from_bytes(&v.gds).unwrap();
        let names: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).collect();
        let unique: HashSet<&str> = names.iter().copied().collect();
        assert_eq!(unique.len(), names.len(), "{}: a structure twice", e.name);
        let top = lib.structs.iter().find(|s| s.name == v.cell).unwrap();
        let refs: Vec<&str> = top
            .elems
            .iter()
            .filter_map(|el| match el {
                GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
                GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
                _ => None,
            })
            .collect();
        assert!(
            refs.len() >= 3,
            "{}: {} references in the top cell",
            e.name,
            refs.len()
        );
        for r in &refs {
            assert!(unique.contains(r), "{}: reference to missing {r}", e.name);
        }
        // every structure but the top is placed somewhere (a primitive may hold sub-cells of
        // its own: the npn array's device core), and each placed in the top is one primitive
        let placed: HashSet<&str> = lib
            .structs
            .iter()
            .flat_map(|s| s.elems.iter())
            .filter_map(|el| match el {
                GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
                GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
                _ => None,
            })
            .collect();
        for s in &lib.structs {
            if s.name != v.cell {
                assert!(
                    placed.contains(s.name.as_str()),
                    "{}: {} unplaced",
                    e.name,
                    s.name
                );
            }
        }
        for r in &refs {
            let prim = r.split('_').next().unwrap();
            assert!(
                REGISTRY.iter().any(|p| p.name == prim),
                "{}: sub-cell {r} is no primitive",
                e.name
            );
        }
        println!(
            "{}: {} structures, {} references in the top cell",
            e.name,
            lib.structs.len(),
            refs.len()
        );
    }
}
