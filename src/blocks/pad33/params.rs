//! pad33's parameter keys: the nested sizes as flat keys, each bounded like the primitive
//! parameter it sets, and the bound of the elements the cell draws.

use super::floorplan::{CHANNEL_W, GAP};
use super::{Flavour, PadCell};
use crate::blocks::part;
use crate::blocks::route::{STRAP_W, TRUNK_PITCH};
use crate::blocks::sizes::{ClampSize, DiodeSize, MosSize, ResSize};
use crate::geom::{Layout, Rect};
use crate::params::{Default as ParamDefault, Param, Params, MAX_SHAPES};
use crate::prim::draw::cuts_bound;
use crate::prim::{ClampMos, FingerDiode, MosArray, ParamError, RppdString};
use crate::tech::Nm;
use serde_json::Value;

/// `--params` for pad33: the nested sizes as flat keys (`primary_fingers`, `clamp_rows`,
/// `local_nf`, ..), each optional with the signed-off cell's value as its default, each with
/// the kind and bounds of the primitive parameter it sets.
impl PadCell {
    /// The table's kinds and bounds; `params()` gives each key its default from
    /// `default_cell()`, which is what `Params::parse` reads against.
    pub const PARAMS: &'static [Param] = &[
        Param::count("hbm_v", 500, super::HBM_V_MAX, super::HBM_V_REASON).or(ParamDefault::Derived),
        part("primary_fingers", FingerDiode::PARAMS, "fingers"),
        part("primary_w", FingerDiode::PARAMS, "w"),
        part("primary_l", FingerDiode::PARAMS, "l"),
        part("primary_tap_w", FingerDiode::PARAMS, "tap_w"),
        part("spacing", FingerDiode::PARAMS, "w"),
        part("series_segments", RppdString::PARAMS, "segments"),
        part("series_w", RppdString::PARAMS, "w"),
        part("series_l", RppdString::PARAMS, "l"),
        part("secondary_fingers", FingerDiode::PARAMS, "fingers"),
        part("secondary_w", FingerDiode::PARAMS, "w"),
        part("secondary_l", FingerDiode::PARAMS, "l"),
        part("secondary_tap_w", FingerDiode::PARAMS, "tap_w"),
        part("trig_r_segments", RppdString::PARAMS, "segments"),
        part("trig_r_w", RppdString::PARAMS, "w"),
        part("trig_r_l", RppdString::PARAMS, "l"),
        part("trig_c_nf", MosArray::PARAMS, "nf"),
        part("trig_c_wf", MosArray::PARAMS, "wf"),
        part("trig_c_l", MosArray::PARAMS, "l"),
        part("drv_p_nf", MosArray::PARAMS, "nf"),
        part("drv_p_wf", MosArray::PARAMS, "wf"),
        part("drv_p_l", MosArray::PARAMS, "l"),
        part("drv_n_nf", MosArray::PARAMS, "nf"),
        part("drv_n_wf", MosArray::PARAMS, "wf"),
        part("drv_n_l", MosArray::PARAMS, "l"),
        part("clamp_nf", ClampMos::PARAMS, "nf"),
        part("clamp_wf", ClampMos::PARAMS, "wf"),
        part("clamp_l", ClampMos::PARAMS, "l"),
        part("clamp_rows", ClampMos::PARAMS, "rows"),
        part("clamp_mesh", ClampMos::PARAMS, "strap_mesh"),
        Param::flag("local").or(ParamDefault::Derived),
        part("local_nf", MosArray::PARAMS, "nf"),
        part("local_wf", MosArray::PARAMS, "wf"),
        part("local_l", MosArray::PARAMS, "l"),
        Param::flag("local_p").or(ParamDefault::Derived),
        part("local_p_nf", MosArray::PARAMS, "nf"),
        part("local_p_wf", MosArray::PARAMS, "wf"),
        part("local_p_l", MosArray::PARAMS, "l"),
        Param::flag("local_inv").or(ParamDefault::Derived),
        part("local_inv_p_nf", MosArray::PARAMS, "nf"),
        part("local_inv_p_wf", MosArray::PARAMS, "wf"),
        part("local_inv_p_l", MosArray::PARAMS, "l"),
        part("local_inv_n_nf", MosArray::PARAMS, "nf"),
        part("local_inv_n_wf", MosArray::PARAMS, "wf"),
        part("local_inv_n_l", MosArray::PARAMS, "l"),
        Param::flag("ngate_c").or(ParamDefault::Derived),
        part("ngate_c_nf", MosArray::PARAMS, "nf"),
        part("ngate_c_wf", MosArray::PARAMS, "wf"),
        part("ngate_c_l", MosArray::PARAMS, "l"),
    ];

    /// The PMOS local clamp's size when the default cell has none.
    const LOCAL_P_IF_NONE: MosSize = MosSize::folded(2, 5_000, 400);

    /// The local clamp's size when the default cell has none (its keys still need defaults).
    const LOCAL_IF_NONE: MosSize = MosSize::folded(2, 5_000, 450);

    /// The local clamp's inverter when the default cell has none.
    const LOCAL_INV_IF_NONE: (MosSize, MosSize) =
        (MosSize::row(2, 5_000, 400), MosSize::row(1, 5_000, 450));

    /// The NGATE coupling capacitor when the default cell has none.
    const NGATE_C_IF_NONE: MosSize = MosSize::row(2, 10_000, 5_000);

    /// This cell's value of every key of `PARAMS`, in its order.
    fn flat(&self) -> Vec<(&'static str, ParamDefault)> {
        let c = |n: u32| ParamDefault::Count(n as i64);
        let len = ParamDefault::Len;
        let local = self.local.unwrap_or(PadCell::LOCAL_IF_NONE);
        let mut v = vec![("hbm_v", c(self.hbm_v))];
        let diode = |k: &'static str, d: DiodeSize| -> [(&'static str, ParamDefault); 4] {
            let keys: &[&'static str; 4] = match k {
                "primary" => &["primary_fingers", "primary_w", "primary_l", "primary_tap_w"],
                _ => &[
                    "secondary_fingers",
                    "secondary_w",
                    "secondary_l",
                    "secondary_tap_w",
                ],
            };
            [
                (keys[0], c(d.fingers)),
                (keys[1], len(d.w)),
                (keys[2], len(d.l)),
                (keys[3], len(d.tap_w)),
            ]
        };
        let res = |keys: [&'static str; 3], r: ResSize| {
            [
                (keys[0], c(r.segments)),
                (keys[1], len(r.w)),
                (keys[2], len(r.l)),
            ]
        };
        let mos = |keys: [&'static str; 3], m: MosSize| {
            [
                (keys[0], c(m.fingers())),
                (keys[1], len(m.wf)),
                (keys[2], len(m.l)),
            ]
        };
        v.extend(diode("primary", self.primary));
        v.push(("spacing", len(self.spacing)));
        v.extend(res(
            ["series_segments", "series_w", "series_l"],
            self.series,
        ));
        v.extend(diode("secondary", self.secondary));
        v.extend(res(
            ["trig_r_segments", "trig_r_w", "trig_r_l"],
            self.trig_r,
        ));
        v.extend(mos(["trig_c_nf", "trig_c_wf", "trig_c_l"], self.trig_c));
        v.extend(mos(["drv_p_nf", "drv_p_wf", "drv_p_l"], self.drv_p));
        v.extend(mos(["drv_n_nf", "drv_n_wf", "drv_n_l"], self.drv_n));
        v.extend([
            ("clamp_nf", c(self.clamp.nf)),
            ("clamp_wf", len(self.clamp.wf)),
            ("clamp_l", len(self.clamp.l)),
            ("clamp_rows", c(self.clamp.rows)),
            ("clamp_mesh", ParamDefault::Flag(self.clamp.strap_mesh)),
            ("local", ParamDefault::Flag(self.local.is_some())),
        ]);
        v.extend(mos(["local_nf", "local_wf", "local_l"], local));
        v.push(("local_p", ParamDefault::Flag(self.local_p.is_some())));
        let local_p = self.local_p.unwrap_or(PadCell::LOCAL_P_IF_NONE);
        v.extend(mos(["local_p_nf", "local_p_wf", "local_p_l"], local_p));
        v.push(("local_inv", ParamDefault::Flag(self.local_inv.is_some())));
        let (inv_p, inv_n) = self.local_inv.unwrap_or(PadCell::LOCAL_INV_IF_NONE);
        v.extend(mos(
            ["local_inv_p_nf", "local_inv_p_wf", "local_inv_p_l"],
            inv_p,
        ));
        v.extend(mos(
            ["local_inv_n_nf", "local_inv_n_wf", "local_inv_n_l"],
            inv_n,
        ));
        v.push(("ngate_c", ParamDefault::Flag(self.ngate_c.is_some())));
        let cc = self.ngate_c.unwrap_or(PadCell::NGATE_C_IF_NONE);
        v.extend(mos(["ngate_c_nf", "ngate_c_wf", "ngate_c_l"], cc));
        v
    }

    /// `PARAMS` with the signed-off cell's values as defaults (`olguard params pad33`).
    pub fn params() -> Vec<Param> {
        crate::params::with_defaults(PadCell::PARAMS, &PadCell::default_cell().flat(), "PadCell")
    }

    /// A cell from a JSON object of flat keys (lengths in µm); absent keys keep the
    /// signed-off cell's values.
    pub fn from_json(v: &Value) -> Result<PadCell, ParamError> {
        let p = Params::parse(&PadCell::params(), v)?;
        let diode = |k: &str| DiodeSize {
            fingers: p.count(&format!("{k}_fingers")),
            w: p.len(&format!("{k}_w")),
            l: p.len(&format!("{k}_l")),
            tap_w: p.len(&format!("{k}_tap_w")),
        };
        let res = |k: &str| ResSize {
            segments: p.count(&format!("{k}_segments")),
            w: p.len(&format!("{k}_w")),
            l: p.len(&format!("{k}_l")),
        };
        // The key counts every finger; a long even row folds in two (`MosSize::folded`).
        let mos = |k: &str| {
            MosSize::folded(
                p.count(&format!("{k}_nf")),
                p.len(&format!("{k}_wf")),
                p.len(&format!("{k}_l")),
            )
        };
        Ok(PadCell {
            flavour: Flavour::Hv,
            hbm_v: p.count("hbm_v"),
            primary: diode("primary"),
            spacing: p.len("spacing"),
            series: res("series"),
            secondary: diode("secondary"),
            trig_r: res("trig_r"),
            trig_c: mos("trig_c"),
            drv_p: mos("drv_p"),
            drv_n: mos("drv_n"),
            clamp: ClampSize {
                nf: p.count("clamp_nf"),
                wf: p.len("clamp_wf"),
                l: p.len("clamp_l"),
                rows: p.count("clamp_rows"),
                strap_mesh: p.flag("clamp_mesh"),
            },
            local: p.flag("local").then(|| mos("local")),
            local_p: p.flag("local_p").then(|| mos("local_p")),
            local_inv: p
                .flag("local_inv")
                .then(|| (mos("local_inv_p"), mos("local_inv_n"))),
            ngate_c: p.flag("ngate_c").then(|| mos("ngate_c")),
        })
    }

    /// Upper bound of the elements `layout` draws: every part's own bound and the routing.
    /// Parts whose own bounds already pass `MAX_SHAPES` are refused undrawn; otherwise they
    /// are drawn (within the budget) and their boxes bound the routing's regions: per part pin
    /// a stack to Metal3, a strap and a Via3 onto its trunk; the cell bars (Via4 across the
    /// cell: column A, the clamp and every small device side by side); Via2 to Via4 under the
    /// primary diodes' tie and junction bars and the PAD plate, all within column A (its diodes
    /// unturned, stacked at `spacing`); the ring, gate and PAD straps. The property test holds
    /// it against the drawing.
    pub fn shapes_bound_estimate(&self) -> u64 {
        let parts = self.parts();
        let own: u64 = parts.iter().map(|(_, p, _)| p.shapes_bound()).sum();
        if own > MAX_SHAPES {
            return own;
        }
        let drawn: Vec<(&str, Layout)> = parts.iter().map(|(k, p, _)| (*k, p.layout())).collect();
        let pins: u64 = drawn.iter().map(|(_, l)| l.pins.len() as u64).sum();
        let boxes: Vec<(&str, Rect)> = drawn.iter().map(|(k, l)| (*k, l.bbox().unwrap())).collect();
        let of = |ks: &[&str]| -> Vec<Rect> {
            boxes
                .iter()
                .filter(|(k, _)| ks.contains(k))
                .map(|b| b.1)
                .collect()
        };
        let long = |r: Rect| r.width().max(r.height());
        // Column A: the primary diodes stacked at `spacing`, unturned.
        let w_a = of(&["P", "N"])
            .into_iter()
            .map(|r| r.width())
            .max()
            .unwrap_or(0);
        let h_a = of(&["P", "N"]).into_iter().map(|r| r.height()).sum::<Nm>() + self.spacing;
        // The cell: column A, the clamp (turned), the small devices' columns as the floorplan
        // packs them (`small_columns`), each with its gaps and trunk channel.
        let clamp = of(&["C"]).into_iter().map(long).max().unwrap_or(0);
        let small: Nm = self
            .small_columns()
            .iter()
            .map(|c| {
                let w = c.iter().map(|(_, p, _)| p.layout().bbox().unwrap().width());
                w.max().unwrap_or(0) + 3 * GAP + CHANNEL_W
            })
            .sum();
        let w_cell = w_a + clamp + small + 4 * GAP + 8 * TRUNK_PITCH;
        let bar = self.rail_clamp().bar_w();
        let ring = self.primary.tap_w.max(STRAP_W);
        let per_pin = 8 + 3 * cuts_bound(2 * STRAP_W, STRAP_W);
        let bars = 2 * (3 + cuts_bound(w_cell, bar));
        let column_a = 4 * cuts_bound(w_a, h_a);
        let rings = 2 * cuts_bound(ring, ring) + 3 * cuts_bound(ring, STRAP_W);
        // The VSS strap's stack, the PAD land, the clamp gate's stack to Metal5 and its land.
        let straps = cuts_bound(STRAP_W, bar) + 5 * cuts_bound(2 * STRAP_W, STRAP_W);
        own + pins * per_pin + bars + column_a + rings + straps + ROUTE_FIXED
    }
}

/// Routing elements besides the cut arrays: trunks, patches, straps, the cell's pins.
const ROUTE_FIXED: u64 = 64;

#[cfg(test)]
mod tests {
    use super::*;
    use serde_json::json;

    #[test]
    fn no_keys_give_the_default_cell_and_every_key_round_trips() {
        let d = PadCell::default_cell();
        assert_eq!(PadCell::from_json(&json!({})).unwrap(), d);
        let mut c = d.clone();
        c.hbm_v = 4000;
        c.primary.fingers += 1;
        c.clamp.rows += 1;
        c.local = None;
        c.ngate_c = None;
        c.local_inv = Some((MosSize::row(3, 4_000, 500), MosSize::row(2, 4_000, 500)));
        let mut obj = serde_json::Map::new();
        for (k, v) in c.flat() {
            let j = match v {
                ParamDefault::Count(n) => json!(n),
                ParamDefault::Len(x) => json!(x as f64 / 1000.0),
                ParamDefault::Flag(b) => json!(b),
                other => panic!("{k}: {other:?}"),
            };
            obj.insert(k.into(), j);
        }
        assert_eq!(PadCell::from_json(&Value::Object(obj)).unwrap(), c);
    }

    #[test]
    fn keys_are_bounded_like_the_parts_and_refused_by_name() {
        assert_eq!(PadCell::params().len(), PadCell::PARAMS.len());
        let e = PadCell::from_json(&json!({"clamp_nf": 1})).unwrap_err();
        assert_eq!(e.param, "clamp_nf");
        let e = PadCell::from_json(&json!({"primary_fingers": 1000})).unwrap_err();
        assert_eq!(e.param, "primary_fingers");
        let e = PadCell::from_json(&json!({"clamp": {"nf": 4}})).unwrap_err();
        assert_eq!(e.param, "clamp");
        let e = PadCell::from_json(&json!({"local": "yes"})).unwrap_err();
        assert_eq!(e.param, "local");
    }
}
