//! What each hand figure describes. The hand analysis (`report`) sizes from the release-1
//! starting point (`choice`); the signed-off cells (`PadCell::default_cell`,
//! `RefBlock::default_cell`) were re-sized since by the benches and the design-space sweep. A
//! reader of `olguard hand` must not take one for the other, so beside every figure of every
//! section goes its basis: the starting point, with the signed-off cell's own value where the
//! cell has a counterpart; the signed-off cell itself; or a model constant.

use super::{PadCell, RefBlock};
use crate::hand::reference::rppd_resistance;
use serde_json::{json, Map, Value};

const START: &str = "starting point (release-1 plan, src/hand choice)";
const CELL: &str = "signed-off cell";
const CONSTANT: &str = "model constant or assumption";

fn um(nm: i64) -> f64 {
    nm as f64 / 1e3
}

/// Figures of the starting point that the signed-off cells size differently, with the cells'
/// values in the same unit as the figure: (section, key, value, what).
fn signed_off() -> Vec<(&'static str, &'static str, f64, &'static str)> {
    let pad = PadCell::default_cell();
    let r = RefBlock::default_cell();
    let p = pad.primary;
    let s = pad.secondary;
    let unit = rppd_resistance(um(r.r_w), um(r.r_l));
    let clamp_w = pad.clamp.nf as f64 * pad.clamp.rows as f64 * pad.clamp.wf as f64 * 1e-9;
    vec![
        ("esd", "hbm_v", pad.hbm_v as f64, "pad33 hbm_v"),
        (
            "esd",
            "primary_fingers",
            p.fingers as f64,
            "pad33 primary_fingers",
        ),
        ("esd", "primary_w_um", um(p.w), "pad33 primary_w"),
        ("esd", "primary_l_um", um(p.l), "pad33 primary_l"),
        (
            "esd",
            "primary_area_um2",
            p.fingers as f64 * um(p.w) * um(p.l),
            "per diode",
        ),
        (
            "esd",
            "r_secondary",
            pad.series_ohm(),
            "pad33 series rppd at 27 °C",
        ),
        (
            "esd",
            "secondary_area_um2",
            s.fingers as f64 * um(s.w) * um(s.l),
            "per diode",
        ),
        (
            "esd",
            "clamp_w",
            clamp_w,
            "pad33 clamp_nf x clamp_rows x clamp_wf, m",
        ),
        (
            "esd",
            "clamp_l",
            pad.clamp.l as f64 * 1e-9,
            "pad33 clamp_l, m",
        ),
        (
            "reference",
            "n",
            r.npn_n as f64 / r.npn_q1 as f64,
            "ref8 npn_n / npn_q1 (the emitter ratio)",
        ),
        (
            "reference",
            "r1",
            r.r_units[0] as f64 * unit,
            "ref8 r1_units rppd units",
        ),
        (
            "reference",
            "r2",
            r.r_units[1] as f64 * unit,
            "ref8 r2a_units rppd units",
        ),
        (
            "reference",
            "r1_l_um",
            r.r_units[0] as f64 * um(r.r_l),
            "ref8 r1_units x r_l",
        ),
        (
            "reference",
            "r2_l_um",
            r.r_units[1] as f64 * um(r.r_l),
            "ref8 r2a_units x r_l",
        ),
        ("reference", "rppd_w_um", um(r.r_w), "ref8 r_w"),
        ("reference", "mirror_l_um", um(r.mirror_l), "ref8 mirror_l"),
        (
            "reference",
            "mirror_w_um",
            um(r.mirror_wf),
            "ref8 mirror_wf, per finger",
        ),
    ]
}

/// Keys of a section that are constants of the models, not sized figures.
const CONSTANTS: &[(&str, &str)] = &[
    ("esd", "hbm_r"),
    ("esd", "hbm_c"),
    ("esd", "hbm_l"),
    ("esd", "gate_max"),
    ("reference", "npn_is"),
    ("taps", "sub_rho_ohm_m"),
    ("taps", "contact_ohm"),
    ("taps", "nwell_rsh_assumed"),
    ("latchup", "assumptions"),
    ("latchup", "bv_nwell_pwell"),
    ("pulse", "js001_2kv_ipk_max"),
    ("pulse", "kit_diode_a_per_um"),
    ("pulse", "kit_clamp_a_per_um"),
    ("pulse", "kit_diode_bv"),
];

/// Four significant digits, without a tail of zeros.
fn sig(v: f64) -> String {
    if v != 0.0 && !(1e-2..1e6).contains(&v.abs()) {
        return format!("{v:.3e}");
    }
    let digits = (3 - v.abs().log10().floor() as i32).max(0) as usize;
    let s = format!("{v:.digits$}");
    if s.contains('.') {
        s.trim_end_matches('0').trim_end_matches('.').to_string()
    } else {
        s
    }
}

/// `report` with a `basis` object in each section: for every figure, what it describes.
pub fn annotate(mut report: Value) -> Value {
    let others = signed_off();
    let Some(sections) = report.as_object_mut() else {
        return report;
    };
    for (name, section) in sections.iter_mut() {
        let Some(fig) = section.as_object_mut() else {
            continue;
        };
        // The latch-up figures are computed from the signed-off pad's own diodes, the clamp feed's
        // from pad33's own rail clamp (src/prim/clamp_mos/feed.rs), the core mismatch budget from
        // the signed-off ref8 (hand::mismatch::signed_off).
        let default = if name == "latchup" || name == "clamp_feed" || name == "core_mismatch" {
            CELL
        } else {
            START
        };
        let mut basis = Map::new();
        for key in fig.keys() {
            let text = if CONSTANTS.contains(&(name.as_str(), key.as_str())) {
                CONSTANT.to_string()
            } else if key.starts_with("smoke_") {
                "the smoke bench's DUT (tests/cases/pad_ndiode_smoke.json)".to_string()
            } else if let Some((_, _, v, what)) = others.iter().find(|o| o.0 == name && o.1 == key)
            {
                let same = fig[key]
                    .as_f64()
                    .is_some_and(|x| (x - v).abs() <= 1e-9 * v.abs());
                if same {
                    format!("{START}; the signed-off cell uses the same ({what})")
                } else {
                    format!("{START}; the signed-off cell uses {} ({what})", sig(*v))
                }
            } else {
                default.to_string()
            };
            basis.insert(key.clone(), json!(text));
        }
        fig.insert("basis".into(), Value::Object(basis));
    }
    report
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_figure_has_a_basis_and_the_resized_ones_name_the_cell() {
        let r = annotate(crate::hand::report());
        for (name, section) in r.as_object().unwrap() {
            let s = section.as_object().unwrap();
            let basis = s["basis"].as_object().unwrap();
            for key in s.keys().filter(|k| *k != "basis") {
                assert!(basis.contains_key(key), "{name}.{key} has no basis");
            }
        }
        let l = r["esd"]["basis"]["primary_l_um"].as_str().unwrap();
        assert!(
            l.contains("starting point") && l.contains("uses 15 "),
            "{l}"
        );
        let w = r["esd"]["basis"]["primary_w_um"].as_str().unwrap();
        assert!(w.contains("uses the same"), "{w}");
        assert_eq!(sig(4.5e-7), "4.500e-7");
        assert_eq!(sig(2102.3857), "2102");
        assert_eq!(sig(0.0034), "3.400e-3");
        assert_eq!(sig(15.0), "15");
        let lu = r["latchup"]["basis"]["cell_spacing_um"].as_str().unwrap();
        assert_eq!(lu, CELL);
        // The figures themselves are unchanged.
        assert_eq!(r["esd"]["primary_l_um"], json!(20.0));
    }
}
