//! npn13G2 arrays for a ΔVBE pair: `q1` unit devices Q1 (one by default) and `n` unit devices
//! Q2 in one row or a 2-D grid, Q1 the units nearest the grid's centre (both centroids on the
//! centre), with
//! `dummies` devices at each end, all inside one closed p+ substrate ring (the LVS deck finds an
//! npn13G2 as TRANS in a hole of a ptap ring; each device keeps its own TRANS).
//!
//! Routing: collectors go up on Metal1 to two Metal2 rails (C2 nearer, C1 farther), bases go
//! down to two Metal2 rails (B2, B1), emitters join on two Metal3 rails over the row (E2, E1)
//! through Via2 on each device's emitter plate. Dummies have C, B and E tied to the ring, so
//! the extractor drops them as shorted devices.

use super::draw::{via_stack, CONTACT_STRIP_W};
use super::guard_ring::{ring_shapes_bound, GuardRing, RingKind};
use super::{require, ParamError, Preset, Primitive};
use crate::geom::{Layout, Rect};
use crate::netlist::{Device, Subckt};
use crate::params::{Default, Param, Params};
use crate::tech::npn13g2 as q;
use crate::tech::*;
use serde_json::Value;
use std::sync::Arc;

#[derive(Clone, Debug, PartialEq)]
pub struct NpnArray {
    /// Number of Q2 unit devices; even, so that Q1 sits at their centroid.
    pub n: u32,
    /// Number of Q1 unit devices (the ΔVBE ratio is n / q1): the kit draws each npn13G2
    /// instance's area mismatch once, so Q1's VBE spread falls as 1/√q1.
    pub q1: u32,
    /// Dummy devices at each end of every row (and, with several rows, one dummy row above and
    /// below the array when `dummies` > 0).
    pub dummies: u32,
    /// Substrate net (the ring's label).
    pub sub: String,
    /// Rows of the array: 1 (one row, Q1 in the middle) or more for a 2-D common centroid
    /// (n + q1 devices in `rows` rows, Q1 the q1 units nearest the centre: 3 x 3 for 1:8,
    /// 2 x 18 for 4:32).
    pub rows: u32,
}

/// Most Q2 units, and dummies at each end.
const MAX_N: i64 = 32;
const MAX_Q1: i64 = 8;
const MAX_DUMMIES: i64 = 4;
const MAX_ROWS: i64 = 9;

const STUB_W: Nm = 300;
const RAIL_W: Nm = 400;
const RAIL_SPACE: Nm = 300;

fn r(a: [Nm; 4]) -> Rect {
    Rect::new(a[0], a[1], a[2], a[3])
}

/// The device core as its own cell.
pub fn core() -> Layout {
    let mut l = Layout::new("olguard_npn13G2_core");
    l.rect(EMWIND, r(q::EMITTER));
    l.poly(ACTIV_MASK, &q::ACTIV_MASK);
    l.rect(ACTIV, r(q::COLLECTOR_ACTIV));
    l.poly(NSD_BLOCK, &q::NSD_BLOCK);
    l.rect(CONT, r(q::COLLECTOR_CONT));
    l.rect(CONT, r(q::BASE_CONT));
    for m in [q::EMITTER_M1, q::COLLECTOR_M1, q::BASE_M1] {
        l.rect(METAL1, r(m));
    }
    for &x in &q::EMITTER_VIA_X {
        for &y in &q::EMITTER_VIA_Y {
            l.rect(VIA1, Rect::new(x, y, x + V1_a, y + V1_a));
        }
    }
    l.rect(METAL2, r(q::EMITTER_M2));
    l.rect(METAL2_PIN, r(q::EMITTER_M2_PIN));
    l.rect(TRANS, r(q::TRANS_BOX));
    // The DRC deck recognises the device by these two texts inside TRANS (LVS needs neither).
    l.text(TEXT, 0, 0, "E");
    l.text(TEXT, 0, q::TRANS_BOX[1] + 200, "npn13G2");
    l
}

#[derive(Clone, Copy, PartialEq, Eq, Debug)]
enum Role {
    Q1,
    Q2,
    Dummy,
}

impl NpnArray {
    pub fn preset(p: Preset) -> NpnArray {
        match p {
            Preset::Min => NpnArray {
                n: 2,
                q1: 1,
                dummies: 0,
                sub: "VSS".into(),
                rows: 1,
            },
            // The reference's 1:8 as a 3 x 3 common centroid in a ring of dummies.
            Preset::Max => NpnArray {
                n: 8,
                q1: 1,
                dummies: 1,
                sub: "VSS".into(),
                rows: 3,
            },
        }
    }

    /// Parameters: n even, from 2 to `MAX_N`.
    pub const PARAMS: &'static [Param] = &[
        Param::count(
            "n",
            2,
            MAX_N,
            "one row of 33 devices (about 0.2 mm) is the longest the flow matches",
        ),
        Param::count(
            "q1",
            1,
            MAX_Q1,
            "Q1 in up to 8 units: past that the array outgrows any block it serves",
        )
        .or(Default::Count(1)),
        Param::count(
            "dummies",
            0,
            MAX_DUMMIES,
            "dummies past 4 a side match nothing more",
        )
        .or(Default::Count(1)),
        Param::net("sub").or_net("VSS"),
        Param::count(
            "rows",
            1,
            MAX_ROWS,
            "a 9 x 9 array holds 80 units, past any ratio a reference needs",
        )
        .or(Default::Count(1)),
    ];

    pub fn from_json(v: &Value) -> Result<NpnArray, ParamError> {
        let p = Params::parse(NpnArray::PARAMS, v)?;
        Ok(NpnArray {
            n: p.count("n"),
            q1: p.count("q1"),
            dummies: p.count("dummies"),
            sub: p.net("sub"),
            rows: p.count("rows"),
        })
    }

    /// Devices per row.
    fn cols(&self) -> u32 {
        (self.n + self.q1) / self.rows.max(1)
    }

    /// Q1's cells (row, column): the `q1` cells nearest the centre of the rows x cols grid
    /// (distance in cells), or None when the nearest cells tie past `q1` (no symmetric choice).
    fn q1_cells(&self) -> Option<Vec<(usize, usize)>> {
        let (rows, cols) = (self.rows as usize, self.cols() as usize);
        // twice the distance, squared: integers
        let d2 = |r: usize, c: usize| {
            let (dr, dc) = (
                2 * r as i64 - (rows as i64 - 1),
                2 * c as i64 - (cols as i64 - 1),
            );
            dr * dr + dc * dc
        };
        let mut cells: Vec<(i64, usize, usize)> = (0..rows)
            .flat_map(|r| (0..cols).map(move |c| (d2(r, c), r, c)))
            .collect();
        cells.sort();
        let k = self.q1 as usize;
        if k == 0 || k > cells.len() || (k < cells.len() && cells[k].0 == cells[k - 1].0) {
            return None;
        }
        Some(cells[..k].iter().map(|&(_, r, c)| (r, c)).collect())
    }

    /// Roles row by row (bottom up), left to right, dummies included.
    fn grid(&self) -> Vec<Vec<Role>> {
        let (rows, cols, d) = (
            self.rows as usize,
            self.cols() as usize,
            self.dummies as usize,
        );
        let q1 = self.q1_cells().unwrap_or_default();
        let mut g = vec![];
        let dummy_rows = rows > 1 && d > 0;
        if dummy_rows {
            g.push(vec![Role::Dummy; cols + 2 * d]);
        }
        for r in 0..rows {
            let mut v = vec![Role::Dummy; d];
            for c in 0..cols {
                v.push(if q1.contains(&(r, c)) {
                    Role::Q1
                } else {
                    Role::Q2
                });
            }
            v.extend(std::iter::repeat_n(Role::Dummy, d));
            g.push(v);
        }
        if dummy_rows {
            g.push(vec![Role::Dummy; cols + 2 * d]);
        }
        g
    }

    /// Centroid (x, y in nm) of the devices with a role.
    pub fn centroid(&self, role_q1: bool) -> (f64, f64) {
        centroid_of(&self.grid(), if role_q1 { Role::Q1 } else { Role::Q2 })
    }
}

/// Centroid (x, y in nm) of the devices of `role` in a grid of roles (rows bottom up).
fn centroid_of(grid: &[Vec<Role>], want: Role) -> (f64, f64) {
    let pts: Vec<(f64, f64)> = grid
        .iter()
        .enumerate()
        .flat_map(|(r, row)| {
            row.iter()
                .enumerate()
                .filter(move |(_, role)| **role == want)
                .map(move |(i, _)| ((i as Nm * q::PITCH) as f64, (r as Nm * ROW_PITCH) as f64))
        })
        .collect();
    let n = pts.len() as f64;
    (
        pts.iter().map(|p| p.0).sum::<f64>() / n,
        pts.iter().map(|p| p.1).sum::<f64>() / n,
    )
}

/// Rails: y ranges of C2, C1 (above TRANS), B2, B1 (below), E2, E1 (over the emitter plate).
fn rail(k: i64, above: bool) -> (Nm, Nm) {
    if above {
        let y0 = q::TRANS_BOX[3] + RAIL_SPACE + k * (RAIL_W + RAIL_SPACE);
        (y0, y0 + RAIL_W)
    } else {
        let y1 = q::TRANS_BOX[1] - RAIL_SPACE - k * (RAIL_W + RAIL_SPACE);
        (y1 - RAIL_W, y1)
    }
}
const E_RAILS: [(Nm, Nm); 2] = [(-600, -200), (200, 600)];
/// Row pitch of a 2-D array: one row's rails and TRANS, and a rail space to the next row.
const ROW_PITCH: Nm = q::TRANS_BOX[3] - q::TRANS_BOX[1] + 4 * (RAIL_W + RAIL_SPACE) + RAIL_SPACE;
/// Trunk width and pitch of a 2-D array's Metal4 trunks (one per net, right of the array).
const TRUNK_W: Nm = 500;
const TRUNK_PITCH: Nm = TRUNK_W + 400;

/// A via (Via1 and Via2 share the size V1.a = Vn.a) centred on x and on the rail [y0, y1].
fn via_in(x: Nm, y0: Nm, y1: Nm) -> Rect {
    let (x0, y) = (
        crate::geom::snap_down(x - V1_a / 2),
        crate::geom::snap_down((y0 + y1) / 2 - V1_a / 2),
    );
    Rect::new(x0, y, x0 + V1_a, y + V1_a)
}

impl Primitive for NpnArray {
    fn cell_name(&self) -> String {
        let grid = if self.rows > 1 {
            format!("_r{}", self.rows)
        } else {
            String::new()
        };
        format!("npn_{}x{}_d{}{grid}", self.q1, self.n, self.dummies)
    }

    fn check(&self) -> Result<(), ParamError> {
        require(
            self.n >= 2 && self.n.is_multiple_of(2),
            "n",
            "common centroid",
            "n must be even (n/2 units each side of Q1)",
        )?;
        require(
            self.n as i64 <= MAX_N,
            "n",
            "count",
            "at most 32 units in one row",
        )?;
        require(
            (1..=MAX_Q1).contains(&(self.q1 as i64)),
            "q1",
            "count",
            "Q1 in 1 to 8 units",
        )?;
        require(
            self.dummies as i64 <= MAX_DUMMIES,
            "dummies",
            "count",
            "at most 4 dummies per end",
        )?;
        self.check_drawable()?;
        require(!self.sub.is_empty(), "sub", "LVS label", "empty net name")
    }

    fn check_drawable(&self) -> Result<(), ParamError> {
        require(
            self.rows >= 1
                && (self.n + self.q1).is_multiple_of(self.rows)
                && self.q1_cells().is_some(),
            "rows",
            "common centroid",
            "a row count that splits the n + q1 devices into equal rows whose q1 cells nearest \
             the centre are a set of their own (Q1 on the centre)",
        )
    }

    fn shapes_bound(&self) -> u64 {
        let grid = self.grid();
        let (rows, k) = (grid.len() as Nm, grid[0].len() as Nm);
        // The core once; per device its instance, stubs and vias; per row six rails with pins
        // and their trunk stacks (a 4 x 4 cut array each at most, two levels); the trunks; the
        // ring around the rows, their rails and the trunks.
        let w = (k + 7) * q::PITCH;
        core().element_count()
            + (10 * k * rows) as u64
            + (6 * 40 * rows) as u64
            + 12
            + ring_shapes_bound(w, rows * ROW_PITCH, CONTACT_STRIP_W)
    }

    fn layout(&self) -> Layout {
        let cell = Arc::new(core());
        let mut l = Layout::new(&self.cell_name());
        let grid = self.grid();
        let (d, cols) = (self.dummies as usize, self.cols() as usize);
        let multi = self.rows > 1;
        let x_of = |i: usize| i as Nm * q::PITCH;
        let (xa, xb) = (
            x_of(d) - q::PITCH / 2 + 200,
            x_of(d + cols - 1) + q::PITCH / 2 - 200,
        );
        // A 2-D array joins each net's rails of every row on a Metal4 trunk right of the row
        // ends (beyond the dummy column); one row keeps its rails as pins.
        let trunk_x0 = x_of(2 * d + cols - 1) + q::PITCH / 2 + RAIL_SPACE;
        let trunk = |k: usize| {
            let x0 = trunk_x0 + k as Nm * TRUNK_PITCH;
            (x0, x0 + TRUNK_W)
        };
        let nets = [
            ("C2", rail(0, true), Metal::M2),
            ("C1", rail(1, true), Metal::M2),
            ("B2", rail(0, false), Metal::M2),
            ("B1", rail(1, false), Metal::M2),
            ("E2", E_RAILS[0], Metal::M3),
            ("E1", E_RAILS[1], Metal::M3),
        ];
        let top_far = rail(1, true).1;
        let bot_far = rail(1, false).0;
        let mut spans = vec![(Nm::MAX, Nm::MIN); nets.len()];
        for (r, row) in grid.iter().enumerate() {
            let dy = r as Nm * ROW_PITCH;
            if row.iter().any(|x| *x != Role::Dummy) {
                for (k, (net, (y0, y1), m)) in nets.iter().enumerate() {
                    let x1 = if multi { trunk(k).1 } else { xb };
                    let rr = Rect::new(xa, y0 + dy, x1, y1 + dy);
                    l.rect(m.drawing(), rr);
                    if multi {
                        let (t0, t1) = trunk(k);
                        via_stack(&mut l, Rect::new(t0, rr.y0, t1, rr.y1), *m, Metal::M4);
                        spans[k] = (spans[k].0.min(rr.y0), spans[k].1.max(rr.y1));
                    } else {
                        l.pin(net, *m, rr);
                    }
                }
            }
            let dummy_at = |rr: Option<&Vec<Role>>, i: usize| {
                rr.is_none_or(|row| row.get(i) == Some(&Role::Dummy))
            };
            for (i, role) in row.iter().enumerate() {
                let x = x_of(i);
                l.instance(&cell, crate::geom::Orient::R0, x, dy);
                let stub =
                    |y0: Nm, y1: Nm| Rect::new(x - STUB_W / 2, y0 + dy, x + STUB_W / 2, y1 + dy);
                match role {
                    Role::Dummy => {
                        // C, E and B tied together inside the core (the extractor drops the
                        // shorted device); the stubs run on to the neighbour's stubs where that
                        // is a dummy too, and from the outer rows to the ring (below).
                        l.rect(
                            METAL1,
                            stub(q::EMITTER_M1[3] - 100, q::COLLECTOR_M1[1] + 100),
                        );
                        l.rect(METAL1, stub(q::BASE_M1[3] - 100, q::EMITTER_M1[1] + 100));
                        let up = if dummy_at(grid.get(r + 1), i) {
                            top_far + RAIL_SPACE / 2
                        } else {
                            q::COLLECTOR_M1[3]
                        };
                        let down = if r == 0 || dummy_at(grid.get(r - 1), i) {
                            bot_far - RAIL_SPACE / 2
                        } else {
                            q::BASE_M1[1]
                        };
                        l.rect(METAL1, stub(q::COLLECTOR_M1[1], up));
                        l.rect(METAL1, stub(down, q::BASE_M1[3]));
                    }
                    Role::Q1 | Role::Q2 => {
                        let k = if *role == Role::Q2 { 0 } else { 1 };
                        let (cy0, cy1) = rail(k, true);
                        l.rect(METAL1, stub(q::COLLECTOR_M1[1], cy1));
                        l.rect(VIA1, via_in(x, cy0 + dy, cy1 + dy));
                        let (by0, by1) = rail(k, false);
                        l.rect(METAL1, stub(by0, q::BASE_M1[3]));
                        l.rect(VIA1, via_in(x, by0 + dy, by1 + dy));
                        let (ey0, ey1) = E_RAILS[k as usize];
                        l.rect(VIA2, via_in(x, ey0 + dy, ey1 + dy));
                    }
                }
            }
        }
        if multi {
            for (k, (net, _, _)) in nets.iter().enumerate() {
                let (t0, t1) = trunk(k);
                let t = Rect::new(t0, spans[k].0, t1, spans[k].1);
                l.rect(METAL4, t);
                l.pin(net, Metal::M4, t);
            }
        }
        let ring = GuardRing {
            psd_enc: npnG2_c,
            ..GuardRing::tie(RingKind::Substrate, CONTACT_STRIP_W, &self.sub)
        };
        let mut out = ring.around(&l, RAIL_W);
        let inner = l
            .bbox()
            .unwrap()
            .grow(RingKind::Substrate.clearance(RAIL_W) + npnG2_c - pSD_c1);
        // Outer rows' dummies reach the ring.
        let last = grid.len() - 1;
        for (r, row) in grid.iter().enumerate() {
            let dy = r as Nm * ROW_PITCH;
            for (i, role) in row.iter().enumerate() {
                if *role != Role::Dummy {
                    continue;
                }
                let x = x_of(i);
                if r == last {
                    out.rect(
                        METAL1,
                        Rect::new(x - STUB_W / 2, dy + top_far, x + STUB_W / 2, inner.y1),
                    );
                }
                if r == 0 {
                    out.rect(
                        METAL1,
                        Rect::new(x - STUB_W / 2, inner.y0, x + STUB_W / 2, dy + bot_far),
                    );
                }
            }
        }
        out.name = self.cell_name();
        out
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(
            &self.cell_name(),
            &["C1", "B1", "E1", "C2", "B2", "E2", &self.sub],
        );
        let q = |name: &str, c: &str, b: &str, e: &str, m: u32| Device::Npn {
            name: name.into(),
            c: c.into(),
            b: b.into(),
            e: e.into(),
            sub: self.sub.clone(),
            nx: 1,
            m,
        };
        s.devices.push(q("1", "C1", "B1", "E1", self.q1));
        s.devices.push(q("2", "C2", "B2", "E2", self.n));
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn q1_sits_on_the_centroid_of_q2() {
        for n in [2, 4, 8, 16] {
            let a = NpnArray {
                n,
                q1: 1,
                dummies: 1,
                sub: "VSS".into(),
                rows: 1,
            };
            let (q1, q2) = (a.centroid(true), a.centroid(false));
            assert!((q1.0 - q2.0).abs() < GRID as f64);
        }
    }

    #[test]
    fn odd_ratio_is_refused() {
        let a = NpnArray {
            n: 3,
            q1: 1,
            dummies: 1,
            sub: "VSS".into(),
            rows: 1,
        };
        assert_eq!(a.check().unwrap_err().param, "n");
    }

    #[test]
    fn four_q1_units_take_the_centre_of_two_rows() {
        let a = NpnArray {
            n: 32,
            q1: 4,
            dummies: 1,
            sub: "VSS".into(),
            rows: 2,
        };
        a.check().unwrap();
        let g = a.grid();
        assert_eq!(g.len(), 4);
        assert!(g.iter().all(|r| r.len() == 20));
        for (r, c) in [(1, 9), (1, 10), (2, 9), (2, 10)] {
            assert_eq!(g[r][c], Role::Q1);
        }
        let (q1, q2) = (a.centroid(true), a.centroid(false));
        assert!((q1.0 - q2.0).abs() < GRID as f64 && (q1.1 - q2.1).abs() < GRID as f64);
        // two Q1 units in a 2 x 16 grid tie with two more at the centre: refused
        let b = NpnArray { q1: 2, n: 30, ..a };
        assert_eq!(b.check().unwrap_err().param, "rows");
    }

    #[test]
    fn three_by_three_is_a_2d_common_centroid() {
        let a = NpnArray::preset(Preset::Max);
        a.check().unwrap();
        let grid = a.grid();
        assert_eq!(grid.len(), 5, "3 rows and a dummy row above and below");
        assert!(grid.iter().all(|r| r.len() == 5));
        assert_eq!(grid[2][2], Role::Q1);
        let (q1, q2) = (a.centroid(true), a.centroid(false));
        assert!((q1.0 - q2.0).abs() < GRID as f64 && (q1.1 - q2.1).abs() < GRID as f64);
        // Planted fault: Q1 swapped with its left neighbour is caught.
        let mut g = grid.clone();
        g[2].swap(1, 2);
        let (f1, f2) = (centroid_of(&g, Role::Q1), centroid_of(&g, Role::Q2));
        assert!((f1.0 - f2.0).abs() >= GRID as f64);
    }
}
