//! Interdigitated HV MOS finger arrays (sg13_hv_nmos / sg13_hv_pmos): `nf` fingers of width `wf`
//! and length `l` in one Activ strip, sources and drains alternating, gates on one poly strap,
//! optional dummy fingers (gate tied to source) at both ends, Metal2 tracks for D, G and S sized
//! by `track_w`, and the body tie ring around it (LU.a/LU.b clean on its own).

use super::draw::{cuts_bound, CONTACT_STRIP_W};
use super::guard_ring::ring_shapes_bound;
use super::mos_row::{
    channel, channel_height, flip_y, with_body_ring, Gate, RowSpec, COL_W, DUMMY_STRAP_GAP,
    MIN_L_GATE_RISER, PAD_OFFSET, STRAP_GAP, STRAP_H,
};
use super::{name_um, require, require_min, ParamError, Preset, Primitive};
use crate::geom::Layout;
use crate::geom::Rect;
use crate::netlist::{Device, MosModel, Subckt};
use crate::params::{Default, Param, Params};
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
    /// Multiplier rows (1 or 2, facing each other across the track channel), `nf` fingers each.
    pub rows: u32,
    /// DC current the device carries, µA (0: not given); sizes the tracks and is checked
    /// against the finger columns' electromigration limits.
    pub i_dc_ua: f64,
    /// Every gate fed by its own Metal1 riser from the gate track (`RowSpec::gate_risers`),
    /// for a gate that must follow a fast edge (an ESD cell's capacitors); l at least
    /// `MIN_L_GATE_RISER`.
    pub gate_risers: bool,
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
    /// A block's small device: `nf` fingers per row in `rows` rows, no dummies, tracks of
    /// TRACK_W (it carries no DC current worth sizing for).
    pub fn plain(model: MosModel, nf: u32, wf: Nm, l: Nm, rows: u32) -> MosArray {
        MosArray {
            model,
            nf,
            wf,
            l,
            dummies: false,
            track_w: TRACK_W,
            rows,
            i_dc_ua: 0.0,
            gate_risers: false,
        }
    }

    /// The array with a riser to every gate where its gate length leaves room for one
    /// (`MIN_L_GATE_RISER`), unchanged otherwise.
    pub fn with_gate_risers(mut self) -> MosArray {
        self.gate_risers = self.l >= MIN_L_GATE_RISER;
        self
    }

    pub fn preset(model: MosModel, p: Preset) -> MosArray {
        match p {
            Preset::Min => MosArray {
                model,
                nf: 1,
                wf: MIN_WF,
                l: min_l(model).0,
                dummies: false,
                track_w: TRACK_W,
                rows: 1,
                i_dc_ua: 0.0,
                gate_risers: false,
            },
            // A 2 kV rail clamp: 2 rows of 180 fingers of 16 µm = 5760 µm (src/hand: 5.7 mm at
            // L = 0.45 µm).
            Preset::Max => MosArray {
                model,
                nf: 180,
                wf: 16_000,
                l: min_l(model).0,
                dummies: true,
                track_w: 10_000,
                rows: 2,
                i_dc_ua: 0.0,
                gate_risers: false,
            },
        }
    }

    /// Parameters (lengths in µm, current in µA).
    pub const PARAMS: &'static [Param] = &[
        Param::count(
            "nf",
            1,
            512,
            "about 3 times the 2 kV clamp's 180 fingers a row; the shape budget bounds the rest",
        ),
        Param::len("wf"),
        Param::len("l"),
        Param::flag("dummies"),
        Param::len("track_w").or(Default::Len(TRACK_W)),
        ROWS,
        Param::real(
            "i_dc_ua",
            0.0,
            100_000.0,
            "100 mA DC takes 50 µm of Metal2; no DC net of the flow comes near (ESD is a pulse)",
        )
        .or(Default::Real(0.0)),
        Param::flag("gate_risers").or(Default::Flag(false)),
    ];

    pub fn from_json(model: MosModel, v: &Value) -> Result<MosArray, ParamError> {
        let p = Params::parse(MosArray::PARAMS, v)?;
        Ok(MosArray::sized(MosArray {
            model,
            nf: p.count("nf"),
            wf: p.len("wf"),
            l: p.len("l"),
            dummies: p.flag("dummies"),
            track_w: p.len("track_w"),
            rows: p.count("rows"),
            i_dc_ua: p.real("i_dc_ua"),
            gate_risers: p.flag("gate_risers"),
        }))
    }

    /// Widens the Metal2 tracks to carry `i_dc_ua` (JMAXM2), on the grid.
    pub fn sized(mut self) -> MosArray {
        let need_um = self.i_dc_ua / em::JMAX_M2_UA_PER_UM;
        let need = crate::geom::snap_up((need_um * 1000.0).ceil() as Nm);
        self.track_w = self.track_w.max(need);
        self
    }

    /// Current of one source/drain column, µA: each column feeds two fingers' halves, i.e.
    /// one finger's current.
    pub fn column_current_ua(&self) -> f64 {
        self.i_dc_ua / (self.nf * self.rows) as f64
    }

    /// What one column can carry, µA: its Metal1 (0.26 µm, IMAXM1) or its contacts (JMAXCNT),
    /// whichever is less.
    pub fn column_capacity_ua(&self) -> f64 {
        let contacts = ((self.wf - 2 * Cnt_c + Cnt_b1) / (Cnt_a + Cnt_b1)).max(1) as f64;
        em::IMAX_M1_NARROW_UA.min(contacts * em::IMAX_CONT_UA)
    }

    fn row(&self) -> RowSpec {
        let mut row = RowSpec::start(self.model, self.wf, self.l, "G", None, self.track_w);
        row.gate_risers = self.gate_risers;
        for k in 0..self.nf {
            row.push(&[(Gate::Top, if k % 2 == 0 { "D" } else { "S" }.into())]);
        }
        if self.dummies {
            row.with_end_dummies()
        } else {
            row
        }
    }
}

/// The finger rules every MOS block shares: gate length (Gat.a3/a4), finger width between one
/// contact (Cnt.a + 2 Cnt.c) and the latch-up reach of the tie below the row (LU.a/LU.b), one or
/// two rows, and, when the second row's columns differ, a gate length that leaves M1.e between
/// the two rows' interleaved risers.
pub fn check_fingers(
    model: MosModel,
    wf: Nm,
    l: Nm,
    rows: u32,
    interleaved: bool,
) -> Result<(), ParamError> {
    let (lmin, rule) = min_l(model);
    require_min(l, lmin, "l", rule)?;
    require_min(wf, MIN_WF, "wf", "Cnt.a + 2 Cnt.c")?;
    // The channel of tracks sits above the row, so the tie below must reach the finger tops.
    require(
        wf <= MAX_WF,
        "wf",
        "LU.a/LU.b",
        "finger top farther than 20 µm from the tie below the row",
    )?;
    require(
        (1..=2).contains(&rows),
        "rows",
        "count",
        "one or two rows (they face each other across the channel)",
    )?;
    if rows == 2 && interleaved {
        require_min(
            l,
            MIN_L_INTERLEAVED,
            "l",
            "M1.e between the interleaved risers of two rows",
        )?;
    }
    Ok(())
}

/// The rows parameter every MOS block shares: one row, or two facing each other.
pub const ROWS: Param = Param::count(
    "rows",
    1,
    2,
    "two rows share one track channel; a third would need a second",
)
.or(Default::Count(1));

/// Upper bound of the GDS elements `build` draws for `rows` and `n_nets` tracks: per finger
/// its gate and a dummy pad, per column its contacts and riser, per riser its track extension
/// and vias, two straps a row, the tracks with their pins, the implants and the ring.
pub fn build_shapes_bound(rows: &[RowSpec], n_nets: usize) -> u64 {
    let mut n = 3 * n_nets as u64 + 4;
    let (mut w, mut h) = (0, channel_height(n_nets, rows[0].track_w));
    for r in rows {
        let f = r.fingers() as u64;
        let risers = if r.gate_risers { 2 * f + 3 } else { f + 3 };
        n += if r.gate_risers { f } else { 0 };
        n += f * (2 + cuts_bound(r.l, STRAP_H))
            + 2 * (2 + cuts_bound(STRAP_H, STRAP_H))
            + (f + 1) * (1 + cuts_bound(Cnt_a, r.wf))
            + risers * (2 + cuts_bound(COL_W, r.track_w))
            + 4;
        w = w.max(r.activ_w() + 2 * (PAD_OFFSET + STRAP_H + r.pitch()));
        h += r.wf + 2 * (DUMMY_STRAP_GAP + STRAP_GAP + STRAP_H);
    }
    n + ring_shapes_bound(w, h, CONTACT_STRIP_W)
}

/// Offset of a second row whose columns differ: half a pitch, on the grid.
pub fn row_offset(spec: &RowSpec) -> Nm {
    crate::geom::snap_up(spec.pitch() / 2)
}

/// Smallest gate length for two rows with different column nets: their risers, half a pitch
/// apart, keep M1.e between them.
pub const MIN_L_INTERLEAVED: Nm = 2 * (COL_W + M1_e) - super::mos_row::SD_W;

/// x offset of each row as `build` places it.
pub fn row_offsets(rows: &[RowSpec]) -> Vec<Nm> {
    let interleaved = rows.len() > 1 && rows[1].columns != rows[0].columns;
    (0..rows.len())
        .map(|i| {
            if i == 1 && interleaved {
                row_offset(&rows[0])
            } else {
                0
            }
        })
        .collect()
}

/// The geometric check of a matched block: the largest distance (nm) between any device's
/// finger centroid, over all rows as `build` places them, and the block's centroid (rows face
/// each other symmetrically, so only x can differ).
pub fn centroid_error(rows: &[RowSpec], nets: &[String]) -> f64 {
    let offsets = row_offsets(rows);
    let centre = rows
        .iter()
        .zip(&offsets)
        .map(|(r, o)| (r.activ_w() / 2 + o) as f64)
        .sum::<f64>()
        / rows.len() as f64;
    nets.iter()
        .filter_map(|n| {
            let cs: Vec<f64> = rows
                .iter()
                .zip(&offsets)
                .filter_map(|(r, o)| r.centroid_of(n).map(|c| c + *o as f64))
                .collect();
            (!cs.is_empty()).then(|| cs.iter().sum::<f64>() / cs.len() as f64)
        })
        .map(|c| (c - centre).abs())
        .fold(0.0, f64::max)
}

/// Draws one row, or two rows facing each other across one channel of Metal2 tracks (nets in
/// `order`), and the body ring around all of it.
pub fn build(name: &str, rows: &[RowSpec], order: &[&str], body: &str) -> Layout {
    let dx = row_offsets(rows).last().copied().unwrap_or(0);
    // Interleaved rows: every gate pad moves out by the offset, clear of the other row's columns.
    let rows: Vec<RowSpec> = rows
        .iter()
        .map(|r| RowSpec {
            pad_extra: dx,
            ..r.clone()
        })
        .collect();
    let spec = &rows[0];
    let first = spec.draw();
    let mut l = Layout::new(name);
    l.place(&first.layout, 0, 0);
    let mut risers = first.risers.clone();
    let top = first.channel_y + channel_height(order.len(), spec.track_w);
    if let Some(second) = rows.get(1) {
        // The second row, mirrored, with its risers ending on the channel's top edge. Where its
        // columns carry other nets than the first row's, it moves by half a pitch so that the
        // risers of the two rows interleave instead of overlapping across the channel.
        let r2 = second.draw();
        let dy = top + r2.channel_y;
        l.place(&flip_y(&r2.layout, dy), dx, 0);
        risers.extend(r2.risers.iter().map(|(n, r)| {
            (
                n.clone(),
                Rect::new(r.x0 + dx, dy - r.y1, r.x1 + dx, dy - r.y0),
            )
        }));
    }
    let x0 = risers.iter().map(|(_, r)| r.x0).min().unwrap();
    let x1 = risers.iter().map(|(_, r)| r.x1).max().unwrap();
    let nets: Vec<String> = order.iter().map(|s| s.to_string()).collect();
    channel(
        &mut l,
        &risers,
        &nets,
        first.channel_y,
        spec.track_w,
        x0,
        x1,
    );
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
        let rows = if self.rows > 1 {
            format!("_r{}", self.rows)
        } else {
            String::new()
        };
        format!(
            "{}_nf{}_w{}_l{}{}{rows}",
            tag(self.model),
            self.nf,
            name_um(self.wf),
            name_um(self.l),
            if self.dummies { "_d" } else { "" }
        ) + if self.gate_risers { "_gr" } else { "" }
    }

    fn check(&self) -> Result<(), ParamError> {
        // Both rows of an array carry the same columns, so they are not interleaved.
        check_fingers(self.model, self.wf, self.l, self.rows, false)?;
        require_min(self.track_w, TRACK_W, "track_w", "V1.a + 2 V1.c1")?;
        if self.gate_risers {
            require_min(
                self.l,
                MIN_L_GATE_RISER,
                "l",
                "gate_risers: M1.e between a gate riser and its columns' risers",
            )?;
        }
        require(
            self.column_current_ua() <= self.column_capacity_ua(),
            "i_dc_ua",
            "IMAXM1 / JMAXCNT (process spec §2.15)",
            format!(
                "{:.0} µA per finger column exceeds {:.0} µA; add fingers",
                self.column_current_ua(),
                self.column_capacity_ua()
            ),
        )?;
        self.check_drawable()
    }

    fn check_drawable(&self) -> Result<(), ParamError> {
        require(
            !self.dummies || self.nf.is_multiple_of(2),
            "nf",
            "dummies",
            "dummies need an even finger count (sources at both ends)",
        )
    }

    fn shapes_bound(&self) -> u64 {
        build_shapes_bound(&vec![self.row(); self.rows as usize], 3)
    }

    fn layout(&self) -> Layout {
        let rows = vec![self.row(); self.rows as usize];
        build(&self.cell_name(), &rows, &["S", "D", "G"], "B")
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(&self.cell_name(), &["D", "G", "S", "B"]);
        let m = |name: &str, d: &str, g: &str, w: Nm, ng: u32| {
            Device::mos(name, d, g, "S", "B", self.model, w, self.l, ng)
        };
        let (nf, rows) = (self.nf * self.rows, self.rows as Nm);
        s.devices.push(m("0", "D", "G", nf as Nm * self.wf, nf));
        if self.dummies {
            // All dummies (gate, drain and source on S) merge into one device in extraction.
            s.devices
                .push(m("D", "S", "S", 2 * rows * self.wf, 2 * self.rows));
        }
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tracks_and_columns_follow_the_current() {
        let v: Value = serde_json::json!({"nf": 8, "wf": 2.0, "l": 0.45, "i_dc_ua": 1000.0});
        let a = MosArray::from_json(MosModel::HvNmos, &v).unwrap();
        assert_eq!(a.track_w, 500); // 1 mA at 2 mA/µm
        a.check().unwrap();
        let one = MosArray { nf: 1, ..a.clone() };
        let e = one.check().unwrap_err();
        assert_eq!(e.param, "i_dc_ua", "{e}");
    }
}
