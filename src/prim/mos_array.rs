//! Interdigitated HV MOS finger arrays (sg13_hv_nmos / sg13_hv_pmos): `nf` fingers of width `wf`
//! and length `l` in one Activ strip, sources and drains alternating, gates on one poly strap,
//! optional dummy fingers (gate tied to source) at both ends, Metal2 tracks for D, G and S sized
//! by `track_w`, and the body tie ring around it (LU.a/LU.b clean on its own).

use super::mos_row::{channel, with_body_ring, Gate, RowSpec, COL_W};
use super::{count_field, name_um, require, require_min, um_field, ParamError, Preset, Primitive};
use crate::geom::Layout;
use crate::netlist::{Device, MosModel, Subckt};
use crate::tech::*;
use serde_json::Value;

#[derive(Clone, Debug, PartialEq)]
pub struct MosArray {
    pub model: MosModel,
    pub nf: u32,
    pub wf: Nm,
    pub l: Nm,
    pub dummies: bool,
    pub track_w: Nm,
}

pub fn min_l(model: MosModel) -> (Nm, &'static str) {
    match model {
        MosModel::HvNmos => (Gat_a3, "Gat.a3"),
        MosModel::HvPmos => (Gat_a4, "Gat.a4"),
    }
}

/// Smallest finger width: one contact with its Activ enclosure.
pub const MIN_WF: Nm = Cnt_a + 2 * Cnt_c;
/// Widest finger: LU.a/LU.b (20 µm) less the strap, ThickGateOx and ring clearance below the row.
pub const MAX_WF: Nm = LU_a - 1_500;
/// Metal2 track width by default: one Via1 with its endcaps.
pub const TRACK_W: Nm = V1_a + 2 * V1_c1;
const _: () = assert!(V1_c1 >= Vn_c1);

impl MosArray {
    pub fn preset(model: MosModel, p: Preset) -> MosArray {
        match p {
            Preset::Min => MosArray { model, nf: 1, wf: MIN_WF, l: min_l(model).0, dummies: false, track_w: TRACK_W },
            // A 2 kV rail clamp: 360 fingers of 16 µm = 5760 µm (src/hand: 5.7 mm at L = 0.45 µm).
            Preset::Max => MosArray { model, nf: 360, wf: 16_000, l: min_l(model).0, dummies: true, track_w: 10_000 },
        }
    }

    pub fn from_json(model: MosModel, v: &Value) -> Result<MosArray, ParamError> {
        Ok(MosArray {
            model,
            nf: count_field(v, "nf")?,
            wf: um_field(v, "wf")?,
            l: um_field(v, "l")?,
            dummies: v.get("dummies").and_then(Value::as_bool).unwrap_or(false),
            track_w: if v.get("track_w").is_some() { um_field(v, "track_w")? } else { TRACK_W },
        })
    }

    fn row(&self) -> RowSpec {
        let mut columns: Vec<String> = (0..=self.nf).map(|i| if i % 2 == 0 { "S" } else { "D" }.to_string()).collect();
        let mut gates = vec![Gate::Top; self.nf as usize];
        if self.dummies {
            columns.insert(0, "S".into());
            columns.push("S".into());
            gates.insert(0, Gate::Dummy);
            gates.push(Gate::Dummy);
        }
        RowSpec { model: self.model, wf: self.wf, l: self.l, columns, gates, top_gate: "G".into(), bottom_gate: None, track_w: self.track_w }
    }
}

/// Draws a row with its channel of tracks (nets in `order`) and its body ring.
pub fn build(name: &str, spec: &RowSpec, order: &[&str], body: &str) -> Layout {
    let row = spec.draw();
    let mut l = Layout::new(name);
    l.place(&row.layout, 0, 0);
    let x0 = row.risers.iter().map(|(_, r)| r.x0).min().unwrap();
    let x1 = row.risers.iter().map(|(_, r)| r.x1).max().unwrap();
    let nets: Vec<String> = order.iter().map(|s| s.to_string()).collect();
    channel(&mut l, &row.risers, &nets, row.channel_y, spec.track_w, x0, x1, false);
    with_body_ring(&l, spec.model, body, spec.track_w.max(COL_W))
}

fn tag(model: MosModel) -> &'static str {
    match model {
        MosModel::HvNmos => "nmos",
        MosModel::HvPmos => "pmos",
    }
}

impl Primitive for MosArray {
    fn cell_name(&self) -> String {
        format!("{}_nf{}_w{}_l{}{}", tag(self.model), self.nf, name_um(self.wf), name_um(self.l), if self.dummies { "_d" } else { "" })
    }

    fn check(&self) -> Result<(), ParamError> {
        let (lmin, rule) = min_l(self.model);
        require_min(self.l, lmin, "l", rule)?;
        require_min(self.wf, MIN_WF, "wf", "Cnt.a + 2 Cnt.c")?;
        // The channel of tracks sits above the row, so the tie below must reach the finger tops.
        require(self.wf <= MAX_WF, "wf", "LU.a/LU.b", "finger top farther than 20 µm from the tie below the row")?;
        require_min(self.track_w, TRACK_W, "track_w", "V1.a + 2 V1.c1")?;
        require(!self.dummies || self.nf % 2 == 0, "nf", "dummies", "dummies need an even finger count (sources at both ends)")
    }

    fn layout(&self) -> Layout {
        build(&self.cell_name(), &self.row(), &["S", "D", "G"], "B")
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(&self.cell_name(), &["D", "G", "S", "B"]);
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
        s.devices.push(m("0", "D", "G", self.nf as Nm * self.wf, self.nf));
        if self.dummies {
            // Both dummies (gate, drain and source on S) merge into one device in extraction.
            s.devices.push(m("D", "S", "S", 2 * self.wf, 2));
        }
        s
    }
}
