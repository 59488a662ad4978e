//! Finger diodes at their extremes: geometry, rules, netlist and pulse sizing.

use super::*;

fn all() -> Vec<FingerDiode> {
    let mut v = vec![];
    for pol in [DiodePolarity::NPlusInPSub, DiodePolarity::PPlusInNWell] {
        for p in [Preset::Min, Preset::Max] {
            v.push(FingerDiode::preset(pol, p));
        }
    }
    v
}

#[test]
fn presets_are_legal_and_on_grid() {
    for d in all() {
        d.check().unwrap();
        let l = d.layout();
        assert!(
            l.shapes.iter().all(|(_, r)| r.on_grid()),
            "{}",
            d.cell_name()
        );
    }
}

#[test]
fn every_finger_has_contacts_along_its_length() {
    for d in all() {
        let l = d.layout();
        for f in d.finger_rects() {
            let n = l.shapes_on(CONT).filter(|c| f.contains(c)).count() as i64;
            let expected_rows = (f.height() - 2 * Cnt_c + Cnt_b1) / (Cnt_a + Cnt_b1);
            assert!(n >= expected_rows, "{}: {n} contacts", d.cell_name());
        }
    }
}

#[test]
fn schematic_carries_finger_size_and_count() {
    let d = FingerDiode::new(DiodePolarity::NPlusInPSub, 3, 500, 4000, 300);
    let cdl = d.schematic().cdl();
    assert!(cdl.contains("dantenna A=2p P=9u m=3"), "{cdl}");
}

/// The LVS deck compares a diode's A and P with the CDL's within 1 % a device; the drawing
/// must carry exactly what the netlist says, to the grid, so that tolerance is never spent.
#[test]
fn drawn_junction_under_the_marker_equals_the_cdl_area_and_perimeter() {
    let mut cases = all();
    cases.push(FingerDiode::new(
        DiodePolarity::PPlusInNWell,
        5,
        1_235,
        7_005,
        450,
    ));
    for d in cases {
        let l = d.layout();
        let (mut area, mut perim, mut n) = (0i128, 0i64, 0);
        for m in l.shapes_on(RECOG_DIODE) {
            for a in l.shapes_on(ACTIV) {
                let (x0, y0) = (a.x0.max(m.x0), a.y0.max(m.y0));
                let (x1, y1) = (a.x1.min(m.x1), a.y1.min(m.y1));
                if x0 < x1 && y0 < y1 {
                    area += Rect::new(x0, y0, x1, y1).area_nm2();
                    perim += 2 * (x1 - x0 + y1 - y0);
                    n += 1;
                }
            }
        }
        let cdl = d.schematic().cdl();
        let field = |k: &str| -> f64 {
            let at = cdl.find(&format!(" {k}=")).unwrap() + k.len() + 2;
            let v: String = cdl[at..]
                .chars()
                .take_while(|c| c.is_ascii_digit() || *c == '.')
                .collect();
            v.parse().unwrap()
        };
        let m = field("m") as i128;
        assert_eq!(n as i128, m, "{}: one junction per finger", d.cell_name());
        // A in pm² (µm²), P in µm: back to nm² and nm.
        assert_eq!(area, (field("A") * 1e6).round() as i128 * m, "{cdl}");
        assert_eq!(
            perim as i128,
            (field("P") * 1e3).round() as i128 * m,
            "{cdl}"
        );
    }
}

#[test]
fn too_short_a_finger_names_the_rule() {
    let d = FingerDiode::new(DiodePolarity::NPlusInPSub, 1, 300, 350, 300);
    let e = d.check().unwrap_err();
    assert_eq!(e.param, "l");
    assert!(e.rule.contains("Act.d"));
}
