//! LEF abstract of a layout: macro size from the outer boundary, one PIN per port of the cell's
//! schematic (on the metal its pin shapes are drawn on), and the rest of each routing metal as
//! obstruction, merged per layer into few rectangles. Nets a layout labels as pins but that are
//! not ports (a mirror's cascode nodes) are obstruction like any other metal.
//!
//! Coordinates are the layout's own (those of its GDS), and ORIGIN is the true offset of the
//! layout's lower-left corner from its origin, so LEF and GDS agree on where every shape is even
//! for a layout not drawn from (0, 0). (`cli::generate` moves every cell's lower-left to (0, 0)
//! before rendering any view, so in practice ORIGIN is 0 0.)

use crate::geom::{Layout, Rect};
use crate::tech::{M1_a, M1_b, Metal, Mn_a, Mn_b, Nm};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn shape(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(dec(r.x0), dec(r.y0)),
        LefPoint::new(dec(r.x1), dec(r.y1)),
    ))
}

/// Narrowest gap between two shapes of `metal` that a wire of that metal can pass through: its
/// minimum width with its minimum space on both sides (M1.a + 2 M1.b, Mn.a + 2 Mn.b). A
/// narrower gap is no routing resource, so obstruction may fill it.
pub fn blocked_gap(metal: Metal) -> Nm {
    match metal {
        Metal::M1 => M1_a + 2 * M1_b,
        _ => Mn_a + 2 * Mn_b,
    }
}

/// The union of `rects` as few rectangles, also covering the gaps narrower than `gap` between
/// shapes that face each other: the union cut into horizontal bands, that result cut into
/// vertical ones (or the other way round, whichever gives fewer: metal drawn mostly as
/// vertical fingers merges better in columns first).
/// Nothing outside the shapes' gaps is covered, so the obstruction blocks no track a router
/// could use.
pub fn merge_rects(rects: &[Rect], gap: Nm) -> Vec<Rect> {
    let flip = |rs: Vec<Rect>| -> Vec<Rect> {
        rs.iter()
            .map(|r| Rect::new(r.y0, r.x0, r.y1, r.x1))
            .collect()
    };
    // Rows then columns, and columns then rows (each pass fills its own direction's gaps).
    let a = merge_bands(&flip(merge_bands(rects, gap)), gap);
    let a = flip(a);
    let b = merge_bands(&flip(merge_bands(&flip(rects.to_vec()), gap)), gap);
    if b.len() < a.len() {
        b
    } else {
        a
    }
}

/// The union of `rects` as disjoint rectangles: the plane cut into bands at every y edge,
/// each band's covered x intervals merged (and those less than `gap` apart joined), and a
/// band's interval extended upwards while the next band has the same one.
fn merge_bands(rects: &[Rect], gap: Nm) -> Vec<Rect> {
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    ys.sort_unstable();
    ys.dedup();
    // Rectangles by their bottom edge, and those alive in the current band.
    let mut by_y0: Vec<&Rect> = rects
        .iter()
        .filter(|r| r.x0 < r.x1 && r.y0 < r.y1)
        .collect();
    by_y0.sort_by_key(|r| r.y0);
    let mut next = 0;
    let mut alive: Vec<&Rect> = vec![];
    let mut open: Vec<Rect> = vec![]; // rectangles that reach the current band's bottom
    let mut out = vec![];
    for band in ys.windows(2) {
        let (y0, y1) = (band[0], band[1]);
        alive.retain(|r| r.y1 > y0);
        while next < by_y0.len() && by_y0[next].y0 <= y0 {
            alive.push(by_y0[next]);
            next += 1;
        }
        let mut xs: Vec<(i64, i64)> = alive.iter().map(|r| (r.x0, r.x1)).collect();
        xs.sort_unstable();
        let mut merged: Vec<(i64, i64)> = vec![];
        for (a, b) in xs {
            match merged.last_mut() {
                Some(last) if a < last.1 + gap.max(1) => last.1 = last.1.max(b),
                _ => merged.push((a, b)),
            }
        }
        let mut still = vec![];
        for (a, b) in merged {
            match open
                .iter()
                .position(|r| r.x0 == a && r.x1 == b && r.y1 == y0)
            {
                Some(i) => {
                    let mut r = open.swap_remove(i);
                    r.y1 = y1;
                    still.push(r);
                }
                None => still.push(Rect::new(a, y0, b, y1)),
            }
        }
        out.append(&mut open);
        open = still;
    }
    out.append(&mut open);
    out
}

/// USE of a port: supply rails by name are POWER or GROUND, everything else (signals, bodies,
/// wells tied by the user) is ANALOG.
pub fn pin_use(port: &str) -> LefPinUse {
    match port.to_ascii_uppercase().as_str() {
        "VDD" | "VCC" | "AVDD" | "DVDD" | "VDDIO" | "IOVDD" => LefPinUse::Power,
        "VSS" | "GND" | "AVSS" | "DVSS" | "VSSIO" | "IOVSS" => LefPinUse::Ground,
        _ => LefPinUse::Analog,
    }
}

/// The LEF macro of a layout (sub-cells flattened) whose PINs are `ports`, in that order
/// (matched to pin shapes case-blind, as SPICE and LVS read names). A port with no pin shape is
/// refused: its LEF would be silently incomplete.
pub fn to_macro(layout: &Layout, ports: &[String]) -> Result<LefMacro, String> {
    let flat;
    let layout = if layout.instances.is_empty() {
        layout
    } else {
        flat = layout.flattened();
        &flat
    };
    let bb = layout.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
    let mut m = LefMacro::new(layout.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    // LEF: the placement point (the lower-left of the box) is where ORIGIN lands.
    m.origin = Some(LefPoint::new(dec(-bb.x0), dec(-bb.y0)));
    // The GDS structure of the same name, its (0, 0) at the macro's origin (the coordinates
    // below are the structure's own): what a DEF merge places for an instance.
    m.foreign = Some(LefForeign {
        cell_name: layout.name.clone(),
        pt: Some(LefPoint::new(dec(0), dec(0))),
        orient: None,
    });
    m.size = Some((dec(bb.width()), dec(bb.height())));
    let is_port = |net: &str| ports.iter().any(|p| p.eq_ignore_ascii_case(net));
    for port in ports {
        let mut pin = LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(pin_use(port)),
            ..Default::default()
        };
        for p in layout
            .pins
            .iter()
            .filter(|p| p.net.eq_ignore_ascii_case(port))
        {
            pin.ports.push(LefPort {
                layers: vec![LefLayerGeometries {
                    layer_name: p.metal.name().into(),
                    geometries: vec![shape(&p.rect)],
                    ..Default::default()
                }],
                ..Default::default()
            });
        }
        if pin.ports.is_empty() {
            return Err(format!(
                "LEF of {}: port `{port}` has no pin shape",
                layout.name
            ));
        }
        m.pins.push(pin);
    }
    for metal in Metal::ALL {
        let mut rects: Vec<Rect> = layout.shapes_on(metal.drawing()).copied().collect();
        // Pin shapes of internal nets: obstruction, unless drawn metal already covers them.
        for p in &layout.pins {
            if p.metal == metal && !is_port(&p.net) && !rects.iter().any(|r| r.contains(&p.rect)) {
                rects.push(p.rect);
            }
        }
        if !rects.is_empty() {
            m.obs.push(LefLayerGeometries {
                layer_name: metal.name().into(),
                geometries: merge_rects(&rects, blocked_gap(metal))
                    .iter()
                    .map(shape)
                    .collect(),
                ..Default::default()
            });
        }
    }
    Ok(m)
}

/// The LEF text of a layout whose ports are `ports` (see [`to_macro`]).
pub fn to_string(layout: &Layout, ports: &[String]) -> Result<String, String> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.macros.push(to_macro(layout, ports)?);
    let text = lib.to_string().map_err(|e| match e {
        lef21::LefError::Str(s) => format!("rendering the LEF of {}: {s}", layout.name),
        _ => format!(
            "rendering the LEF of {}: the LEF writer refused the macro",
            layout.name
        ),
    })?;
    fix_macro_line(&text, &layout.name)
}

/// lef21 3.0.0-pre.2 writes `MACRO name ;`; the LEF grammar has no semicolon there and
/// OpenROAD discards the whole file (ODB-0219, ODB-0292). The line is rewritten to `MACRO name`;
/// if lef21 ever writes it differently, this refuses rather than pass a bad file on.
fn fix_macro_line(text: &str, name: &str) -> Result<String, String> {
    let mut out = String::with_capacity(text.len());
    let mut found = false;
    for line in text.lines() {
        let t = line.trim();
        if !found && t.starts_with("MACRO ") {
            let rest = t["MACRO ".len()..].trim_end_matches(';').trim();
            if rest != name {
                return Err(format!("LEF: unexpected macro line `{line}`"));
            }
            out.push_str(&format!("MACRO {name}\n"));
            found = true;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    if !found {
        return Err(format!("LEF of {name}: no MACRO line"));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::{METAL1, METAL2};

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    fn cell() -> Layout {
        let mut l = Layout::new("CELL");
        l.rect(METAL1, Rect::new(0, 0, 2000, 1000));
        l.rect(METAL2, Rect::new(0, 0, 2000, 300));
        l.pin("A", Metal::M1, Rect::new(0, 0, 500, 1000));
        l.pin("X0", Metal::M2, Rect::new(0, 0, 300, 300));
        l.pin("VSS", Metal::M1, Rect::new(1500, 0, 2000, 1000));
        l.pin("X1", Metal::M2, Rect::new(1700, 700, 2000, 1000));
        l.pin("a", Metal::M1, Rect::new(600, 0, 700, 1000));
        l
    }

    /// Area covered by `rects` on a 10 nm raster (for small test cases).
    fn covered(rects: &[Rect]) -> std::collections::BTreeSet<(i64, i64)> {
        let mut s = std::collections::BTreeSet::new();
        for r in rects {
            for x in (r.x0..r.x1).step_by(10) {
                for y in (r.y0..r.y1).step_by(10) {
                    s.insert((x, y));
                }
            }
        }
        s
    }

    #[test]
    fn merged_obstruction_covers_exactly_the_union_with_fewer_disjoint_rects() {
        // A comb: a bar with teeth, overlapping and abutting pieces, a separate island.
        let mut rects = vec![Rect::new(0, 0, 1000, 100)];
        for i in 0..5 {
            rects.push(Rect::new(i * 200, 50, i * 200 + 100, 500));
            rects.push(Rect::new(i * 200, 400, i * 200 + 100, 600));
        }
        rects.push(Rect::new(1000, 0, 1200, 100));
        rects.push(Rect::new(2000, 2000, 2100, 2100));
        let m = merge_rects(&rects, 0);
        assert_eq!(covered(&m), covered(&rects));
        let area: i128 = m.iter().map(|r| r.area_nm2()).sum();
        assert_eq!(
            area as usize,
            covered(&rects).len() * 100,
            "overlapping output"
        );
        // The bar with its extension, five teeth, the island.
        assert_eq!(m.len(), 7, "{m:?}");
    }

    #[test]
    fn obstruction_fills_gaps_no_wire_fits_and_only_those() {
        // Two fingers 0.24 µm apart (no Metal1 wire passes: 0.16 + 2 x 0.18 = 0.52 µm) and a
        // third 0.6 µm away (a wire passes): the first two become one rectangle.
        let rects = [
            Rect::new(0, 0, 590, 5000),
            Rect::new(830, 0, 1420, 5000),
            Rect::new(2020, 0, 2610, 5000),
        ];
        let m = merge_rects(&rects, blocked_gap(Metal::M1));
        assert_eq!(
            m,
            vec![Rect::new(0, 0, 1420, 5000), Rect::new(2020, 0, 2610, 5000)]
        );
    }

    #[test]
    fn origin_is_the_true_offset_of_the_lower_left_corner() {
        let mut l = Layout::new("OFF");
        l.rect(METAL1, Rect::new(-500, -2000, 1500, 0));
        l.pin("A", Metal::M1, Rect::new(-500, -2000, 0, -1000));
        let text = to_string(&l, &ports(&["A"])).unwrap();
        assert!(text.contains("ORIGIN 0.500 2.000"), "{text}");
        assert!(text.contains("SIZE 2.000 BY 2.000"), "{text}");
        assert!(text.contains("RECT -0.500 -2.000 0.000 -1.000"), "{text}");
    }

    #[test]
    fn lef_has_size_pins_and_obstructions() {
        let text = to_string(&cell(), &ports(&["A", "VSS"])).unwrap();
        assert!(text.contains("SIZE 2.000 BY 1.000"), "{text}");
        assert!(text.contains("CLASS BLOCK"), "{text}");
        assert!(text.contains("FOREIGN CELL 0.000 0.000"), "{text}");
        assert!(text.contains("OBS"), "{text}");
    }

    #[test]
    fn macro_line_has_no_semicolon() {
        let text = to_string(&cell(), &ports(&["A", "VSS"])).unwrap();
        let line = text.lines().find(|l| l.contains("MACRO")).unwrap();
        assert_eq!(line, "MACRO CELL", "{text}");
        assert!(text.contains("END CELL"), "{text}");
    }

    #[test]
    fn only_ports_are_pins_once_each_with_direction_and_use() {
        let text = to_string(&cell(), &ports(&["A", "VSS"])).unwrap();
        let pins: Vec<&str> = text
            .lines()
            .filter_map(|l| l.trim().strip_prefix("PIN "))
            .map(str::trim)
            .collect();
        assert_eq!(pins, ["A", "VSS"], "{text}");
        // `a` is the net A (case-blind): a second port of PIN A, not a pin of its own.
        let a = &text[text.find("PIN A").unwrap()..text.find("END A").unwrap()];
        assert_eq!(a.matches("PORT").count(), 2, "{a}");
        assert!(a.contains("DIRECTION INOUT"), "{a}");
        assert!(a.contains("USE ANALOG"), "{a}");
        let vss = &text[text.find("PIN VSS").unwrap()..text.find("END VSS").unwrap()];
        assert!(
            vss.contains("USE GROUND") && vss.contains("LAYER Metal1"),
            "{vss}"
        );
        // X1 lies outside the drawn Metal2: its shape is obstruction (merged with the metal
        // across a gap no wire passes).
        let obs = &text[text.find("OBS").unwrap()..];
        let m2 = &obs[obs.find("LAYER Metal2").unwrap()..];
        let rects: Vec<Vec<f64>> = m2
            .lines()
            .filter_map(|l| l.trim().strip_prefix("RECT "))
            .map(|r| {
                r.trim_end_matches(';')
                    .split_whitespace()
                    .map(|v| v.parse().unwrap())
                    .collect()
            })
            .collect();
        let covers = |r: &Vec<f64>| r[0] <= 1.7 && r[1] <= 0.7 && r[2] >= 2.0 && r[3] >= 1.0;
        assert!(rects.iter().any(covers), "{obs}");
    }

    #[test]
    fn supply_names_are_power_and_ground() {
        assert_eq!(pin_use("VDD"), LefPinUse::Power);
        assert_eq!(pin_use("vss"), LefPinUse::Ground);
        assert_eq!(pin_use("B"), LefPinUse::Analog);
        assert_eq!(pin_use("PAD"), LefPinUse::Analog);
    }

    #[test]
    fn a_port_without_a_pin_shape_is_refused() {
        let e = to_string(&cell(), &ports(&["A", "K"])).unwrap_err();
        assert!(e.contains("`K`"), "{e}");
    }
}
