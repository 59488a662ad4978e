//! The latch-up model against hand-computed cases and the spacing sweep.

use super::*;
use crate::prim::Primitive;
use crate::tech::{pSD_c1, NW_f};

fn pair(outer: bool) -> (FingerDiode, FingerDiode) {
    planned_pad_diodes(2, outer)
}

#[test]
fn boundaries_match_the_drawn_layout() {
    for outer in [false, true] {
        let (n, p) = pair(outer);
        for d in [&n, &p] {
            let t = DiodeTaps::from_diode(d);
            let lay = d.layout();
            let bb = lay.bbox().unwrap();
            let f0 = d.finger_rects()[0];
            let drawn = um(f0.x0 - bb.x0);
            // A p+ Activ edge is the boundary; the drawn box adds its pSD enclosure.
            let extra = if t.edge_is_nwell() { 0.0 } else { um(pSD_c1) };
            assert!(
                (drawn - t.boundary_um() - extra).abs() < 1e-9,
                "{}: drawn {drawn}, model {}",
                d.cell_name(),
                t.boundary_um()
            );
        }
    }
}

#[test]
fn resistances_grow_with_tie_distance_and_sheet() {
    let (n, p) = pair(true);
    let (tn, tp) = (DiodeTaps::from_diode(&n), DiodeTaps::from_diode(&p));
    let mut last = (0.0, 0.0);
    for d in [0.5, 2.0, 5.0, 10.0, 20.0] {
        let rw = well_tie_r(&tp.taps_moved_away(d, true), 1000.0);
        let rs = substrate_tie_r(&tn.taps_moved_away(d, true), 1000.0);
        assert!(rw > last.0 && rs > last.1, "{d}: {rw} {rs}");
        last = (rw, rs);
    }
    assert!(well_tie_r(&tp, 3000.0) > well_tie_r(&tp, 1000.0));
    // Teeth at the minimum gap beat the ring alone at the same gap.
    assert!(well_tie_r(&tp, 1000.0) < well_tie_r(&tp.taps_moved_away(tp.gap_um, true), 1000.0));
    // Drawn: tens of ohms; moved 20 µm: about 30x more.
    let rw = well_tie_r(&tp, 1000.0);
    assert!(rw > 1.0 && rw < 50.0, "{rw}");
    assert!(well_tie_r(&tp.taps_moved_away(20.0, false), 1000.0) > 20.0 * rw);
    // The pwell sheet dominates the 50 Ω·cm bulk in parallel with it.
    let sheet_only = tn.tie_sheet_r(1000.0);
    let rs = substrate_tie_r(&tn, 1000.0);
    assert!(
        rs < sheet_only && rs > 0.8 * sheet_only,
        "{rs} {sheet_only}"
    );
}

#[test]
fn kit_tap_figure_agrees_with_the_assumed_sheet_in_scale() {
    // ntap1/ptap1 perimeter term for a tie of the drawn length against the sheet model
    // of one side of one finger: same order of magnitude.
    let (_, p) = pair(false);
    let t = DiodeTaps::from_diode(&p);
    let kit = KIT_TAP_RPSPEC_OHM_UM / (2.0 * (t.l_um + t.tap_w_um));
    let sheet = NWELL_RSH_ASSUMED * (t.w_um / 2.0 + t.gap_um) / t.l_um;
    assert!(kit / sheet > 0.2 && kit / sheet < 5.0, "{kit} {sheet}");
}

#[test]
fn strip_pair_has_both_spreading_terms() {
    let one = substrate_between_stripes(SUB_RHO_OHM_M, 20e-6, 0.3e-6, 2e-6);
    let two = strip_pair_r(SUB_RHO_OHM_M, 20e-6, 0.3e-6, 0.3e-6, 2e-6);
    assert!(two > 1.5 * one);
    assert!(
        strip_pair_r(0.5, 20e-6, 1e-6, 1e-6, 4e-6) > strip_pair_r(0.5, 20e-6, 1e-6, 1e-6, 2e-6)
    );
}

#[test]
fn lateral_beta_falls_as_one_over_w_squared() {
    assert!((lateral_beta(2.0, 10.0, 100.0) - 10.0).abs() < 1e-12);
    assert!((lateral_beta(4.0, 10.0, 100.0) - 2.5).abs() < 1e-12);
    assert_eq!(lateral_beta(0.1, 10.0, 100.0), 100.0);
    let mut last = f64::INFINITY;
    for w in [0.5, 1.0, 2.0, 5.0, 10.0] {
        let b = lateral_beta(w, 10.0, 1e9);
        assert!(b < last);
        last = b;
    }
}

#[test]
fn report_has_the_sweep_and_the_fault() {
    let (n, p) = pair(true);
    let v = latchup_report(&n, &p);
    assert_eq!(v["nominal"].as_array().unwrap().len(), 6);
    assert!(v["taps_moved_20um_no_outer"][0]["rw"].as_f64().unwrap() > 100.0);
    assert_eq!(v["assumptions"]["nominal"]["beta_pnp"], BETA_PNP_KIT);
}

#[test]
fn open_base_snapback_falls_with_gain() {
    assert!((bvceo_estimate(13.54, 0.0, 4.0) - 13.54).abs() < 1e-12);
    assert!(bvceo_estimate(13.54, 50.0, 4.0) < bvceo_estimate(13.54, 5.0, 4.0));
    // The pessimistic npn gain (200) at the kit's NWell/pwell avalanche: still above 3.3 V.
    assert!(bvceo_estimate(BV_NWELL_PWELL, 200.0, 4.0) > 3.3);
}

#[test]
fn spacing_sweep_starts_at_the_rule_and_widens_the_base() {
    for outer in [false, true] {
        let (n, p) = pair(outer);
        let s = default_spacings_um(&n, &p);
        assert!(s.len() >= 5);
        assert!((s[0] - um(NW_f)).abs() < 1e-12, "{s:?}");
        let rows = latchup_table(&n, &p, &s, &LatchupAssume::nominal());
        for w in rows.windows(2) {
            assert!(w[1].rlink > w[0].rlink);
            if outer {
                // The outer n+ ring is the collector: spacing does not change the base.
                assert_eq!(w[1].beta_npn, w[0].beta_npn);
            } else {
                assert!(w[1].npn_base_um > w[0].npn_base_um);
                assert!(w[1].beta_npn <= w[0].beta_npn);
            }
        }
        assert!(rows.iter().all(|r| r.rw > 0.0 && r.rsub > 0.0));
        if outer {
            assert!(rows[0].router < 10.0 && rows[0].escape < 0.05);
        } else {
            assert_eq!(rows[0].router, R_OPEN);
            assert_eq!(rows[0].escape, 1.0);
        }
    }
}

#[test]
fn moving_the_taps_away_raises_both_shunts() {
    let (n, p) = pair(true);
    let s = default_spacings_um(&n, &p);
    let a = LatchupAssume::nominal();
    let ok = latchup_table(&n, &p, &s, &a);
    let bad = latchup_table_taps_moved(&n, &p, &s, &a, 20.0, false);
    for (o, b) in ok.iter().zip(&bad) {
        assert!(b.rw > 20.0 * o.rw && b.rsub > 20.0 * o.rsub);
    }
}

/// `cargo test --release hand::latchup::tests::print_table -- --ignored --nocapture`
/// prints the figures the latch-up bench is filled from.
/// The assumption sets the bench runs: the three named ones, then one assumption at a time
/// from nominal.
fn assumption_sets() -> Vec<(String, LatchupAssume)> {
    let nom = LatchupAssume::nominal();
    let mut v = vec![
        ("nominal".to_string(), nom),
        ("pessimistic".to_string(), LatchupAssume::pessimistic()),
        ("optimistic".to_string(), LatchupAssume::optimistic()),
    ];
    for r in [500.0, 2000.0, 3000.0] {
        v.push((
            format!("rsh={r}"),
            LatchupAssume {
                nwell_rsh: r,
                pwell_rsh: r,
                ..nom
            },
        ));
    }
    for b in [3.0, 30.0, 100.0] {
        v.push((
            format!("bn_ref={b}"),
            LatchupAssume {
                beta_npn_ref: b,
                beta_npn_max: 200.0,
                ..nom
            },
        ));
    }
    for b in [0.5, 2.5, 5.0] {
        v.push((format!("bp={b}"), LatchupAssume { beta_pnp: b, ..nom }));
    }
    for e in [0.005, 0.05, 0.1, 0.3, 1.0] {
        v.push((format!("esc={e}"), LatchupAssume { escape: e, ..nom }));
    }
    for k in [3.0, 10.0] {
        v.push((
            format!("ikf_x{k}"),
            LatchupAssume {
                pnp_ikf_scale: k,
                ..nom
            },
        ));
    }
    v
}

/// `cargo test --release hand::latchup::tests::print_table -- --ignored --nocapture`
/// prints the figures the latch-up bench is filled from, as one JSON line.
#[test]
#[ignore]
fn print_table() {
    let params = |r: &LatchupRow| {
        r.spice_params()
            .into_iter()
            .collect::<std::collections::BTreeMap<_, _>>()
    };
    let mut out = vec![];
    for outer in [true, false] {
        let (n, p) = pair(outer);
        let s = default_spacings_um(&n, &p);
        for (name, a) in assumption_sets() {
            for r in latchup_table(&n, &p, &s, &a) {
                out.push(
                    json!({"outer": outer, "case": name, "row": r.to_json(), "params": params(&r)}),
                );
            }
            for dist in [5.0, 10.0, 20.0] {
                for keep in [true, false] {
                    if keep && !outer {
                        continue;
                    }
                    for r in latchup_table_taps_moved(&n, &p, &s, &a, dist, keep) {
                        out.push(json!({"outer": outer, "case": name,
                            "fault": {"dist_um": dist, "outer_kept": keep},
                            "row": r.to_json(), "params": params(&r)}));
                    }
                }
            }
        }
    }
    println!("LATCHUP_JSON {}", serde_json::to_string(&out).unwrap());
}
