//! Latch-up from the drawn cell: the tap geometry read back from a generated GDS
//! (verify/latchup_geom.py, KLayout) instead of the primitive's fields, and the lumped pnpn's
//! figures (`latchup::LatchupRow`) computed from it. `olguard hand --latchup-geom FILE.json`.
//!
//! The reader measures what the lumped circuit's elements run over, on the drawing: per primary
//! diode the junction fingers, the ties beside them (teeth between the fingers, or none) and the
//! nearest tie around the array (the inner ring, or whatever tie is nearest when the ring is gone),
//! whether an outer ring of the opposite tie type surrounds it; and two distances the ring model
//! of `taps` would otherwise derive from the ring structure: the lateral npn's base (n+ finger
//! edge to the nearest NWell) and the pwell link (the p+ diode's NWell edge to the nearest n+
//! finger). Where the ties were moved away but the diodes kept their places, these two stay short
//! while the shunts grow: the geometry that latches.

use super::latchup::{row_from, spacing_sweep_um, LatchupAssume, LatchupRow};
use super::taps::{min_spacing_um, DiodeTaps};
use serde_json::{json, Value};

/// The geometry of the pnpn path as measured on a drawn cell.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MeasuredGeom {
    /// The n+ diode (n+ fingers in pwell) and the p+ diode (p+ fingers in NWell).
    pub n: DiodeTaps,
    pub p: DiodeTaps,
    /// Space between the two diodes' outer edges, µm.
    pub spacing_um: f64,
    /// n+ finger edge to the nearest NWell, µm: the lateral npn's base.
    pub npn_base_um: f64,
    /// The p+ diode's NWell edge to the nearest n+ finger, µm: Rlink's length.
    pub link_um: f64,
}

fn num(v: &Value, k: &str) -> Result<f64, String> {
    v.get(k)
        .and_then(Value::as_f64)
        .filter(|x| x.is_finite() && *x >= 0.0)
        .ok_or_else(|| format!("latch-up geometry: `{k}` missing or not a number >= 0"))
}

fn flag(v: &Value, k: &str) -> Result<bool, String> {
    v.get(k)
        .and_then(Value::as_bool)
        .ok_or_else(|| format!("latch-up geometry: `{k}` missing or not true/false"))
}

/// One diode's taps from the reader's JSON: fingers, w_um, l_um (a finger), pitch_um (finger to
/// finger), teeth, gap_um (finger edge to tooth, with teeth), sides_um (array edge to the nearest
/// tie beside each long side and beyond each end, null where none is within the reader's reach),
/// tap_w_um (the nearest tie's width), outer_ring.
fn diode(v: &Value, in_nwell: bool) -> Result<DiodeTaps, String> {
    let fingers = num(v, "fingers")? as u32;
    if fingers == 0 {
        return Err("latch-up geometry: a diode without fingers".into());
    }
    let (w, tap_w, teeth) = (num(v, "w_um")?, num(v, "tap_w_um")?, flag(v, "teeth")?);
    // Without teeth the gap only places the fingers: keep the measured pitch.
    let gap = if teeth || fingers == 1 {
        num(v, "gap_um")?
    } else {
        ((num(v, "pitch_um")? - w - tap_w) / 2.0).max(0.0)
    };
    let sides = v
        .get("sides_um")
        .and_then(Value::as_array)
        .filter(|a| a.len() == 4)
        .ok_or("latch-up geometry: `sides_um` must list four distances (null: no tie)")?;
    let mut s = [f64::INFINITY; 4];
    for (k, x) in sides.iter().enumerate() {
        if !x.is_null() {
            s[k] = x
                .as_f64()
                .filter(|d| d.is_finite() && *d >= 0.0)
                .ok_or("latch-up geometry: a side distance not a number >= 0")?;
        }
    }
    let nearest = s.iter().copied().fold(f64::INFINITY, f64::min);
    Ok(DiodeTaps {
        in_nwell,
        fingers,
        w_um: w,
        l_um: num(v, "l_um")?,
        gap_um: gap,
        tap_w_um: tap_w,
        teeth,
        ring_gap_um: if nearest.is_finite() { nearest } else { 50.0 },
        outer_ring: flag(v, "outer_ring")?,
        sides_um: Some(s),
    })
}

impl MeasuredGeom {
    pub fn from_json(v: &Value) -> Result<MeasuredGeom, String> {
        let part = |k: &str| {
            v.get(k)
                .ok_or_else(|| format!("latch-up geometry: no `{k}` diode"))
        };
        Ok(MeasuredGeom {
            n: diode(part("n")?, false)?,
            p: diode(part("p")?, true)?,
            spacing_um: num(v, "spacing_um")?,
            npn_base_um: num(v, "npn_base_um")?,
            link_um: num(v, "link_um")?,
        })
    }

    /// The row at another spacing: the npn's base and the link stretch with it (the npn's base
    /// only while no outer n+ ring of the n+ diode collects first).
    pub fn row(&self, spacing_um: f64, a: &LatchupAssume) -> LatchupRow {
        let ds = spacing_um - self.spacing_um;
        let w = if self.n.outer_ring {
            self.npn_base_um
        } else {
            self.npn_base_um + ds
        };
        row_from(&self.n, &self.p, spacing_um, w, self.link_um + ds, a)
    }

    /// The spacing sweep of the drawn geometry: the rule minimum of its edges, 0.5, 1, 2, 5 and
    /// 10 µm, and the drawn spacing itself.
    pub fn spacings(&self) -> Vec<f64> {
        let mut v = spacing_sweep_um(min_spacing_um(&self.n, &self.p));
        let drawn = (self.spacing_um * 1000.0).round() / 1000.0;
        if !v.iter().any(|s| (s - drawn).abs() < 1e-6) {
            v.push(drawn);
            v.sort_by(f64::total_cmp);
        }
        v
    }
}

/// `olguard hand --latchup-geom`: the drawn geometry's rows over the spacing sweep at the
/// nominal and pessimistic assumptions.
pub fn report(m: &MeasuredGeom) -> Value {
    let s = m.spacings();
    let rows =
        |a: &LatchupAssume| -> Vec<Value> { s.iter().map(|x| m.row(*x, a).to_json()).collect() };
    let taps = |d: &DiodeTaps| {
        json!({
            "fingers": d.fingers, "w_um": d.w_um, "l_um": d.l_um, "gap_um": d.gap_um,
            "tap_w_um": d.tap_w_um, "teeth": d.teeth,
            "sides_um": d.sides_um.map(|s| s.map(|x| if x.is_finite() { json!(x) } else { Value::Null })),
            "outer_ring": d.outer_ring,
        })
    };
    json!({
        "source": "drawn cell (verify/latchup_geom.py)",
        "cell_spacing_um": (m.spacing_um * 1000.0).round() / 1000.0,
        "min_spacing_um": s[0],
        "npn_base_um": m.npn_base_um,
        "link_um": m.link_um,
        "n": taps(&m.n),
        "p": taps(&m.p),
        "nominal": rows(&LatchupAssume::nominal()),
        "pessimistic": rows(&LatchupAssume::pessimistic()),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::hand::latchup::{latchup_row, LatchupGeom};

    /// The reader's view of the signed-off cell's diodes, built from the fields: the measured
    /// path must then give the fields' rows.
    fn as_measured(g: &LatchupGeom) -> MeasuredGeom {
        let link = g.link_um();
        let sides = |d: &DiodeTaps| DiodeTaps {
            sides_um: Some([d.ring_gap_um; 4]),
            ..*d
        };
        MeasuredGeom {
            n: sides(&g.n),
            p: sides(&g.p),
            spacing_um: g.spacing_um,
            npn_base_um: g.npn_base_um(),
            link_um: link,
        }
    }

    #[test]
    fn measured_geometry_of_the_fields_gives_the_fields_rows() {
        let cell = crate::hand::pad::SIGNED_OFF;
        let (n, p) = cell.primaries();
        for s in [0.24, 1.0, 5.0] {
            let g = LatchupGeom::new(&n, &p, s);
            let m = as_measured(&g);
            for a in [LatchupAssume::nominal(), LatchupAssume::pessimistic()] {
                let (x, y) = (latchup_row(&g, &a), m.row(s, &a));
                for (u, v) in [
                    (x.rw, y.rw),
                    (x.rsub, y.rsub),
                    (x.rlink, y.rlink),
                    (x.beta_npn, y.beta_npn),
                ] {
                    assert!((u - v).abs() <= 1e-6 * u.abs().max(1.0), "{u} vs {v}");
                }
            }
        }
    }

    #[test]
    fn taps_moved_away_raise_the_shunts_and_keep_the_base() {
        let cell = crate::hand::pad::SIGNED_OFF;
        let (n, p) = cell.primaries();
        let m = as_measured(&LatchupGeom::new(&n, &p, 1.0));
        let mut f = m;
        f.n.sides_um = Some([20.0, f64::INFINITY, 20.0, 20.0]);
        f.n.teeth = false;
        f.p.sides_um = Some([20.0, 20.0, f64::INFINITY, 20.0]);
        f.p.teeth = false;
        let a = LatchupAssume::nominal();
        let (r0, r1) = (m.row(1.0, &a), f.row(1.0, &a));
        assert!(r1.rw > 10.0 * r0.rw && r1.rsub > 10.0 * r0.rsub);
        assert_eq!(r0.npn_base_um, r1.npn_base_um);
    }

    #[test]
    fn json_is_read_and_bad_input_named() {
        let d = json!({"fingers": 2, "w_um": 2.0, "l_um": 15.0, "pitch_um": 6.0, "teeth": true,
                       "gap_um": 0.3, "sides_um": [0.3, 0.3, 0.3, null], "tap_w_um": 2.0,
                       "outer_ring": true});
        let v = json!({"n": d, "p": d, "spacing_um": 1.0, "npn_base_um": 2.58, "link_um": 6.0});
        let m = MeasuredGeom::from_json(&v).unwrap();
        assert!(m.p.in_nwell && !m.n.in_nwell && m.n.teeth);
        assert_eq!(m.n.sides_um.unwrap()[3], f64::INFINITY);
        let e = MeasuredGeom::from_json(&json!({"n": d})).unwrap_err();
        assert!(e.contains("`p`"), "{e}");
    }
}
