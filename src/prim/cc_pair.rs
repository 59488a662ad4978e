//! Common-centroid matched pairs: devices A and B in ABBA order (units of two fingers sharing a
//! drain column, so the row reads S DA S DB S DB S DA S), `reps` times, with a dummy finger at
//! each end and one body ring. A's gates go to the top strap (GA), B's to the bottom (GB); the
//! sources are common (S), as in a differential pair or a matched mirror pair.

use super::mos_array::{build, min_l, MAX_WF, MIN_WF, TRACK_W};
use super::mos_row::{Gate, RowSpec};
use super::{count_field, name_um, require, require_min, um_field, ParamError, Preset, Primitive};
use crate::geom::Layout;
use crate::netlist::{Device, MosModel, Subckt};
use crate::tech::*;
use serde_json::Value;

#[derive(Clone, Debug, PartialEq)]
pub struct CcPair {
    pub model: MosModel,
    /// ABBA groups; each device gets 2 units (4 fingers) per group.
    pub reps: u32,
    pub wf: Nm,
    pub l: Nm,
}

impl CcPair {
    pub fn preset(model: MosModel, p: Preset) -> CcPair {
        match p {
            Preset::Min => CcPair { model, reps: 1, wf: MIN_WF, l: min_l(model).0 },
            Preset::Max => CcPair { model, reps: 8, wf: 10_000, l: 2_000 },
        }
    }

    pub fn from_json(model: MosModel, v: &Value) -> Result<CcPair, ParamError> {
        Ok(CcPair { model, reps: count_field(v, "reps")?, wf: um_field(v, "wf")?, l: um_field(v, "l")? })
    }

    /// Unit order along the row: ABBA repeated.
    pub fn units(&self) -> Vec<char> {
        (0..self.reps).flat_map(|_| ['A', 'B', 'B', 'A']).collect()
    }

    pub fn row_with(&self, units: &[char]) -> RowSpec {
        let mut columns = vec!["S".to_string(), "S".to_string()];
        let mut gates = vec![Gate::Dummy];
        for &u in units {
            columns.push(format!("D{u}"));
            columns.push("S".into());
            let g = if u == 'A' { Gate::Top } else { Gate::Bottom };
            gates.extend([g, g]);
        }
        columns.push("S".into());
        gates.push(Gate::Dummy);
        RowSpec { model: self.model, wf: self.wf, l: self.l, columns, gates, top_gate: "GA".into(), bottom_gate: Some("GB".into()), track_w: TRACK_W }
    }
}

impl Primitive for CcPair {
    fn cell_name(&self) -> String {
        format!("{}pair_r{}_w{}_l{}", if self.model == MosModel::HvNmos { "n" } else { "p" }, self.reps, name_um(self.wf), name_um(self.l))
    }

    fn check(&self) -> Result<(), ParamError> {
        require(self.reps <= 32, "reps", "count", "at most 32 ABBA groups")?;
        let (lmin, rule) = min_l(self.model);
        require_min(self.l, lmin, "l", rule)?;
        require_min(self.wf, MIN_WF, "wf", "Cnt.a + 2 Cnt.c")?;
        require(self.wf <= MAX_WF, "wf", "LU.a/LU.b", "finger top too far from the tie")
    }

    fn layout(&self) -> Layout {
        build(&self.cell_name(), &self.row_with(&self.units()), &["S", "GA", "GB", "DA", "DB"], "B")
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(&self.cell_name(), &["DA", "GA", "DB", "GB", "S", "B"]);
        let w = 4 * self.reps as Nm * self.wf;
        let m = |name: &str, d: &str, g: &str, w: Nm, ng: u32| Device::Mos {
            name: name.into(),
            d: d.into(),
            g: g.into(),
            s: "S".into(),
            b: "B".into(),
            model: self.model,
            w,
            l: self.l,
            ng,
        };
        s.devices.push(m("A", "DA", "GA", w, 4 * self.reps));
        s.devices.push(m("B", "DB", "GB", w, 4 * self.reps));
        s.devices.push(m("D", "S", "S", 2 * self.wf, 2));
        s
    }
}

#[cfg(test)]
mod tests {
    use super::super::mirror::centroid_error;
    use super::*;

    #[test]
    fn abba_centroids_coincide_and_a_swap_is_caught() {
        let p = CcPair::preset(MosModel::HvNmos, Preset::Max);
        let nets = vec!["DA".to_string(), "DB".to_string()];
        assert!(centroid_error(&p.row_with(&p.units()), &nets) < GRID as f64);
        let mut bad = p.units();
        bad.swap(0, 1); // planted misplacement: BABA... at one end
        assert!(centroid_error(&p.row_with(&bad), &nets) >= GRID as f64);
    }
}
