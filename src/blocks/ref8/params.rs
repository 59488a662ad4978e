//! ref8's parameter keys: flat keys over its parts' sizes, each bounded like the primitive
//! parameter it sets.

use super::RefBlock;
use crate::blocks::part;
use crate::blocks::sizes::MosSize;
use crate::params::{Default as ParamDefault, Param, Params};
use crate::prim::{Mirror, MosArray, NpnArray, ParamError, RppdArray};
use serde_json::Value;

/// `--params` for ref8: flat keys over its parts' sizes, each optional with the signed-off
/// cell's value as its default and the bounds of the primitive parameter it sets.
impl RefBlock {
    pub const PARAMS: &'static [Param] = &[
        part("npn_n", NpnArray::PARAMS, "n"),
        part("npn_q1", NpnArray::PARAMS, "q1"),
        part("npn_rows", NpnArray::PARAMS, "rows"),
        part("npn_dummies", NpnArray::PARAMS, "dummies"),
        Param::count(
            "r1_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        Param::count(
            "r2a_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        Param::count(
            "r2b_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        Param::count(
            "rb_units",
            1,
            64,
            "an rppd array resistor holds up to 64 units",
        ),
        part("r_w", RppdArray::PARAMS, "w"),
        part("r_l", RppdArray::PARAMS, "l"),
        part("r_dummies", RppdArray::PARAMS, "dummies"),
        Param::count(
            "branches",
            1,
            15,
            "the mirror holds 16 outputs: the side-A feed and up to 15 branches",
        ),
        part("mirror_wf", Mirror::PARAMS, "wf"),
        part("mirror_l", Mirror::PARAMS, "l"),
        Param::count(
            "mirror_rows",
            4,
            4,
            "the block draws the mirror in four rows: a facing pair and that pair turned by 180°",
        ),
        Param::count(
            "core_nf",
            1,
            64,
            "64 fingers of MN1/MN2 a row: far past any core size",
        ),
        part("core_wf", MosArray::PARAMS, "wf"),
        part("core_l", MosArray::PARAMS, "l"),
        part("core_rows", MosArray::PARAMS, "rows"),
        part("ms1_wf", MosArray::PARAMS, "wf"),
        part("ms1_l", MosArray::PARAMS, "l"),
        part("ms2_wf", MosArray::PARAMS, "wf"),
        part("ms2_l", MosArray::PARAMS, "l"),
        Param::count(
            "ms3_nf",
            1,
            16,
            "MS3 (the start-up's current sense) in up to 16 fingers: far past a pull-down's need",
        ),
        part("ms3_wf", MosArray::PARAMS, "wf"),
        part("ms3_l", MosArray::PARAMS, "l"),
        Param::len_max(
            "gap",
            20_000,
            "parts more than 20 µm apart waste area and match nothing better",
        ),
    ];

    /// This cell's value of every key of `PARAMS`, in its order.
    fn flat(&self) -> Vec<(&'static str, ParamDefault)> {
        let c = |n: u32| ParamDefault::Count(n as i64);
        let len = ParamDefault::Len;
        vec![
            ("npn_n", c(self.npn_n)),
            ("npn_q1", c(self.npn_q1)),
            ("npn_rows", c(self.npn_rows)),
            ("npn_dummies", c(self.npn_dummies)),
            ("r1_units", c(self.r_units[0])),
            ("r2a_units", c(self.r_units[1])),
            ("r2b_units", c(self.r_units[2])),
            ("rb_units", c(self.r_units[3])),
            ("r_w", len(self.r_w)),
            ("r_l", len(self.r_l)),
            ("r_dummies", c(self.r_dummies)),
            ("branches", c(self.branches)),
            ("mirror_wf", len(self.mirror_wf)),
            ("mirror_l", len(self.mirror_l)),
            ("mirror_rows", c(self.mirror_rows)),
            ("core_nf", c(self.core.nf)),
            ("core_wf", len(self.core.wf)),
            ("core_l", len(self.core.l)),
            ("core_rows", c(self.core.rows)),
            ("ms1_wf", len(self.ms1.wf)),
            ("ms1_l", len(self.ms1.l)),
            ("ms2_wf", len(self.ms2.wf)),
            ("ms2_l", len(self.ms2.l)),
            ("ms3_nf", c(self.ms3.nf)),
            ("ms3_wf", len(self.ms3.wf)),
            ("ms3_l", len(self.ms3.l)),
            ("gap", len(self.gap)),
        ]
    }

    /// `PARAMS` with the signed-off cell's values as defaults (`olguard params ref8`).
    pub fn params() -> Vec<Param> {
        crate::params::with_defaults(
            RefBlock::PARAMS,
            &RefBlock::default_cell().flat(),
            "RefBlock",
        )
    }

    /// A cell from a JSON object of flat keys (lengths in µm); absent keys keep the
    /// signed-off cell's values.
    pub fn from_json(v: &Value) -> Result<RefBlock, ParamError> {
        let p = Params::parse(&RefBlock::params(), v)?;
        let single = |k: &str| MosSize {
            nf: 1,
            wf: p.len(&format!("{k}_wf")),
            l: p.len(&format!("{k}_l")),
            rows: 1,
        };
        Ok(RefBlock {
            npn_n: p.count("npn_n"),
            npn_q1: p.count("npn_q1"),
            npn_rows: p.count("npn_rows"),
            npn_dummies: p.count("npn_dummies"),
            r_units: [
                p.count("r1_units"),
                p.count("r2a_units"),
                p.count("r2b_units"),
                p.count("rb_units"),
            ],
            r_w: p.len("r_w"),
            r_l: p.len("r_l"),
            r_dummies: p.count("r_dummies"),
            branches: p.count("branches"),
            mirror_wf: p.len("mirror_wf"),
            mirror_l: p.len("mirror_l"),
            mirror_rows: p.count("mirror_rows"),
            core: MosSize {
                nf: p.count("core_nf"),
                wf: p.len("core_wf"),
                l: p.len("core_l"),
                rows: p.count("core_rows"),
            },
            ms1: single("ms1"),
            ms2: single("ms2"),
            ms3: MosSize {
                nf: p.count("ms3_nf"),
                ..single("ms3")
            },
            gap: p.len("gap"),
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::Primitive;
    use serde_json::json;

    #[test]
    fn keys_round_trip_and_are_refused_by_name() {
        let d = RefBlock::default_cell();
        assert_eq!(RefBlock::from_json(&json!({})).unwrap(), d);
        let e = RefBlock::from_json(&json!({"branches": 16})).unwrap_err();
        assert_eq!(e.param, "branches");
        let e = RefBlock::from_json(&json!({"mirror": {"wf": 3}})).unwrap_err();
        assert_eq!(e.param, "mirror");
        let e = RefBlock::from_json(&json!({"npn_n": "8"})).unwrap_err();
        assert_eq!(e.param, "npn_n");
        let c = RefBlock::from_json(&json!({"gap": 0.1})).unwrap();
        assert_eq!(c.check().unwrap_err().param, "gap");
    }
}
