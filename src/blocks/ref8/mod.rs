//! `ref8`: the ΔVBE/R current reference with eight sourced branches,
//! `.subckt ref8 VDD VSS IOUT1 .. IOUT8` (circuit: sim/ref8/ref8_sch.sp, device table:
//! sim/ref8/DEVICES.md).
//!
//! Parts (primitives only): the npn13G2 1:N array (2-D common centroid with dummies, unturned:
//! the kit's LVS reads an npn13G2's emitter width along x), one interleaved rppd array for R1,
//! R2A, R2B and RB with dummies at its ends, the cascoded PMOS mirror P1 in four rows (a facing
//! pair and that pair turned by 180°: every unit has its point image about the array's centre,
//! the reference's units in the inner rows' middles), the core pair MN1/MN2 (two one-row nmos
//! arrays side by side, same orientation) and the three start-up devices.
//!
//! Floorplan (x right, y up):
//! ```text
//!  +------+---------------------------+-------------+
//!  | npn  | P1 upper half (turned)    |  rppd array |
//!  | 3x3  +---------------------------+  (R2A R1    |
//!  |      | P1 lower half             |   R2B RB)   |
//!  +------+--------+---------+--------+-------------+
//!  | start-up      | MN1      | MN2      |           (lanes over the band)
//!  +---------------+----------+----------+----------+
//! ```
//! Routing: every primitive draws on Metal1/Metal2 only (the npn's emitter rails and trunks
//! excepted). The block adds, per net, a horizontal Metal3 lane over the band (above its tracks,
//! which MN1/MN2, mirrored, keep at the bottom) and vertical Metal4 drops from each pin (a via
//! stack at the pin) to its lane; the npn's collector and base trunks run on down to theirs.
//! The mirror halves' tracks of one net meet on a Metal4 vertical through taps on both, each at
//! its own x. Metal5 carries the rails only: VSS along the bottom edge (every ring and VSS pin
//! reaches it), VDD over the mirror's two source tracks (fed at taps symmetric about the
//! mirror's centre, joined over its left ring sides). The eight branch outputs leave the
//! mirror's drain tracks at taps symmetric about its centre and run up on Metal4 to pins on the
//! top edge.
//!
//! Stages: this file holds the block, its parts and its checks; `floorplan` places and routes
//! them (shared placement and routing of `blocks::place` and `blocks::route`); `params` reads
//! the flat parameter keys.

mod floorplan;
mod params;

use super::sizes::MosSize;
use crate::geom::Layout;
use crate::netlist::{MosModel, Subckt};
use crate::params::MAX_SHAPES;
use crate::prim::{
    require, require_min, Mirror, MosArray, NpnArray, ParamError, Primitive, RppdArray,
};
use crate::tech::*;

#[derive(Clone, Debug, PartialEq)]
pub struct RefBlock {
    /// Q2 units, Q1 units, rows of the common centroid, dummies around it.
    pub npn_n: u32,
    pub npn_q1: u32,
    pub npn_rows: u32,
    pub npn_dummies: u32,
    /// Unit segments of R1 (B..Q2N), R2A (A..VSS), R2B (B..VSS) and RB (PG..NB).
    pub r_units: [u32; 4],
    /// rppd unit segment width and length, dummies at each end of the row.
    pub r_w: Nm,
    pub r_l: Nm,
    pub r_dummies: u32,
    /// Branches of the mirror (each a unit, like the reference and the side-A feed).
    pub branches: u32,
    /// Mirror unit: finger width and length (4 fingers a unit), rows.
    pub mirror_wf: Nm,
    pub mirror_l: Nm,
    pub mirror_rows: u32,
    /// MN1 and MN2 (each).
    pub core: MosSize,
    /// Start-up, a current comparator: MS1 (PMOS injection into NG, gate SU), MS2 (PMOS copy
    /// of the mirror's unit current into SU, gate PG), MS3 (weak NMOS sink on SU, gate NB).
    pub ms1: MosSize,
    pub ms2: MosSize,
    pub ms3: MosSize,
    /// Space between neighbouring parts' outer edges.
    pub gap: Nm,
}

/// A part of the block: its name prefix, the primitive, and the block net of each port.
type PartSpec = (String, Box<dyn Primitive>, Vec<(String, String)>);

/// The rppd array's resistors left to right in its interleave order (the first takes the row
/// ends): (index into `r_units`, A net, B net). R2A first, so that the row ends hold two of
/// its 22 units rather than the PTAT resistor R1.
pub(super) const RES: [(usize, &str, &str); 4] = [
    (1, "A", "VSS"),
    (0, "B", "Q2N"),
    (2, "B", "VSS"),
    (3, "PG", "NB"),
];

/// The nets of the band's lanes, bottom up.
pub(super) const LANES: [&str; 7] = ["SU", "PG", "NB", "NG", "B", "A", "Q2N"];

impl RefBlock {
    /// The signed-off cell: the designer's device table (sim/ref8/DEVICES.md).
    pub fn default_cell() -> RefBlock {
        RefBlock {
            npn_n: 32,
            npn_q1: 4,
            npn_rows: 2,
            npn_dummies: 1,
            r_units: [3, 26, 24, 8],
            r_w: 1_000,
            r_l: 18_270,
            r_dummies: 1,
            branches: 8,
            mirror_wf: 3_000,
            mirror_l: 3_000,
            mirror_rows: 4,
            core: MosSize {
                nf: 3,
                wf: 8_000,
                l: 20_000,
                rows: 2,
            },
            ms1: MosSize {
                nf: 1,
                wf: 1_000,
                l: 4_000,
                rows: 1,
            },
            // half a mirror unit: the comparator trips at about half the final current
            ms2: MosSize {
                nf: 1,
                wf: 6_000,
                l: 3_000,
                rows: 1,
            },
            ms3: MosSize {
                nf: 1,
                wf: 300,
                l: 20_000,
                rows: 1,
            },
            gap: 500,
        }
    }

    pub fn npn(&self) -> NpnArray {
        NpnArray {
            n: self.npn_n,
            q1: self.npn_q1,
            dummies: self.npn_dummies,
            sub: "VSS".into(),
            rows: self.npn_rows,
        }
    }
    pub fn res(&self) -> RppdArray {
        RppdArray {
            units: RES.iter().map(|(k, _, _)| self.r_units[*k]).collect(),
            w: self.r_w,
            l: self.r_l,
            gap: crate::prim::RppdString::preset(crate::prim::Preset::Min).gap,
            dummies: self.r_dummies,
            bulk: "VSS".into(),
        }
    }
    /// P1: the reference, the side-A feed and the branches, one unit each, cascoded.
    pub fn mirror(&self) -> Mirror {
        Mirror {
            model: MosModel::HvPmos,
            ratios: vec![1; self.branches as usize + 2],
            wf: self.mirror_wf,
            l: self.mirror_l,
            cascode: true,
            rows: 2,
        }
    }
    pub fn mn(&self) -> MosArray {
        self.core.array(MosModel::HvNmos)
    }
    pub fn ms1(&self) -> MosArray {
        self.ms1.array(MosModel::HvPmos)
    }
    pub fn ms2(&self) -> MosArray {
        self.ms2.array(MosModel::HvPmos)
    }
    pub fn ms3(&self) -> MosArray {
        self.ms3.array(MosModel::HvNmos)
    }

    fn iout(k: u32) -> String {
        format!("IOUT{k}")
    }

    /// Every primitive with the block nets of its ports: (prefix, primitive, connections).
    fn parts(&self) -> Vec<PartSpec> {
        let c = |v: &[(&str, &str)]| -> Vec<(String, String)> {
            v.iter()
                .map(|(a, b)| (a.to_string(), b.to_string()))
                .collect()
        };
        let mut mconn = c(&[
            ("G", "PG"),
            ("GC", "NB"),
            ("D1", "NG"),
            ("S", "VDD"),
            ("B", "VDD"),
        ]);
        for k in 1..=self.branches {
            mconn.push((format!("D{}", k + 1), Self::iout(k)));
        }
        vec![
            (
                "Q".into(),
                Box::new(self.npn()) as Box<dyn Primitive>,
                c(&[
                    ("C1", "A"),
                    ("B1", "A"),
                    ("E1", "VSS"),
                    ("C2", "Q2N"),
                    ("B2", "Q2N"),
                    ("E2", "VSS"),
                    ("VSS", "VSS"),
                ]),
            ),
            ("R".into(), Box::new(self.res()), {
                let mut v: Vec<(String, String)> = RES
                    .iter()
                    .enumerate()
                    .flat_map(|(k, (_, a, b))| {
                        [
                            (format!("A{}", k + 1), a.to_string()),
                            (format!("B{}", k + 1), b.to_string()),
                        ]
                    })
                    .collect();
                v.push(("VSS".into(), "VSS".into()));
                v
            }),
            ("P".into(), Box::new(self.mirror()), mconn),
            (
                "N1_".into(),
                Box::new(self.mn()),
                c(&[("D", "NG"), ("G", "NG"), ("S", "A"), ("B", "VSS")]),
            ),
            (
                "N2_".into(),
                Box::new(self.mn()),
                c(&[("D", "NB"), ("G", "NG"), ("S", "B"), ("B", "VSS")]),
            ),
            (
                "S1_".into(),
                Box::new(self.ms1()),
                c(&[("D", "NG"), ("G", "SU"), ("S", "VDD"), ("B", "VDD")]),
            ),
            (
                "S2_".into(),
                Box::new(self.ms2()),
                c(&[("D", "SU"), ("G", "PG"), ("S", "VDD"), ("B", "VDD")]),
            ),
            (
                "S3_".into(),
                Box::new(self.ms3()),
                c(&[("D", "SU"), ("G", "NB"), ("S", "VSS"), ("B", "VSS")]),
            ),
        ]
    }

    /// Smallest `gap`: a PMOS part's NWell edge to a neighbour's p+ substrate tie (NW.f); the
    /// rings' Activ and Metal1 are further apart than that.
    pub fn min_gap() -> (Nm, &'static str) {
        const _: () = assert!(NW_f >= Act_b && NW_f >= M1_b);
        (NW_f, "NW.f")
    }
}

impl Primitive for RefBlock {
    fn cell_name(&self) -> String {
        "ref8".into()
    }

    fn shapes_bound(&self) -> u64 {
        let own: u64 = self.parts().iter().map(|(_, p, _)| p.shapes_bound()).sum();
        // The routing: about 60 stacks of at most a few cuts each, lanes, drops, rails.
        own + 4_000
    }

    fn check_drawable(&self) -> Result<(), ParamError> {
        let parts = self.parts();
        for (k, p, _) in &parts {
            p.check_drawable().map_err(|e| {
                super::part_error(RefBlock::PARAMS, part_keys(k), &p.cell_name(), e)
            })?;
        }
        let own: u64 = parts.iter().map(|(_, p, _)| p.shapes_bound()).sum();
        if own > MAX_SHAPES {
            return Ok(()); // refused by the shape budget, undrawn
        }
        self.draw().map(|_| ()).map_err(|msg| ParamError {
            param: "(floorplan)".into(),
            rule: "floorplan".into(),
            msg,
        })
    }

    fn check(&self) -> Result<(), ParamError> {
        let (gmin, rule) = RefBlock::min_gap();
        require_min(self.gap, gmin, "gap", rule)?;
        require(
            self.r_units.iter().all(|&u| u >= 1),
            "r_units",
            "count",
            "every resistor at least one unit",
        )?;
        for (k, p, _) in self.parts() {
            p.check().map_err(|e| {
                super::part_error(RefBlock::PARAMS, part_keys(&k), &p.cell_name(), e)
            })?;
        }
        self.check_drawable()
    }

    fn layout(&self) -> Layout {
        self.draw().expect("check_drawable passed").0
    }

    fn schematic(&self) -> Subckt {
        let mut ports = vec!["VDD".to_string(), "VSS".to_string()];
        ports.extend((1..=self.branches).map(Self::iout));
        let mut s = Subckt {
            name: self.cell_name(),
            ports,
            devices: vec![],
        };
        for (prefix, prim, conn) in self.parts() {
            let c: Vec<(&str, &str)> = conn.iter().map(|(a, b)| (a.as_str(), b.as_str())).collect();
            s.absorb(&prim.schematic(), &prefix, &c);
        }
        // A device with every terminal on one net (the mirror's dummy fingers, S = B = VDD here)
        // is inert, and the LVS extractor drops it: so does the netlist.
        s.devices.retain(|d| !shorted(d));
        s
    }
}

/// The user's key prefix of each part (`parts`): a part's refusal names the user's key.
fn part_keys(part: &str) -> &'static str {
    match part {
        "Q" => "npn",
        "R" => "r",
        "P" => "mirror",
        "N1_" | "N2_" => "core",
        "S1_" => "ms1",
        "S2_" => "ms2",
        _ => "ms3",
    }
}

/// Every terminal of `d` on one net.
fn shorted(d: &crate::netlist::Device) -> bool {
    match d {
        crate::netlist::Device::Mos { d, g, s, b, .. } => d == g && g == s && s == b,
        _ => false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Device;

    #[test]
    fn default_cell_is_legal_and_under_the_area_row() {
        let b = RefBlock::default_cell();
        b.check().unwrap();
        assert!(b.r_dummies >= 1, "the rppd array keeps its dummies");
        // 15 904 µm² (issue 15: npn 4:32, mirror units L 3 µm, rppd 1 x 18.27 µm, MN1/MN2 in
        // two rows; was 18 181 µm²).
        let a = b.layout().area_um2();
        assert!(a < 16_000.0, "{a} µm²");
    }

    #[test]
    fn the_hand_core_mismatch_budget_describes_this_cell() {
        // src/hand/mismatch.rs sizes the signed-off core by number; hold it to the cell
        let b = RefBlock::default_cell();
        let c = crate::hand::mismatch::signed_off();
        let um = |nm: Nm| nm as f64 / 1e3;
        assert_eq!((c.q1_units, c.q2_units), (b.npn_q1 as f64, b.npn_n as f64));
        assert_eq!(
            (c.r1_units, c.r2_units),
            (b.r_units[0] as f64, b.r_units[1] as f64)
        );
        assert_eq!((c.r_w, c.r_l), (um(b.r_w), um(b.r_l)));
        let core_w = b.core.nf as f64 * b.core.rows as f64 * um(b.core.wf);
        assert!((c.mn_wl - core_w * um(b.core.l)).abs() < 1e-9);
        assert!((c.mp_wl - 4.0 * um(b.mirror_wf) * um(b.mirror_l)).abs() < 1e-9);
    }

    #[test]
    fn ports_are_the_issue_s() {
        let s = RefBlock::default_cell().schematic();
        let want: Vec<String> = ["VDD", "VSS"]
            .iter()
            .map(|s| s.to_string())
            .chain((1..=8).map(|k| format!("IOUT{k}")))
            .collect();
        assert_eq!(s.ports, want);
    }

    #[test]
    fn device_counts_follow_the_device_table() {
        let s = RefBlock::default_cell().schematic();
        let (mut mos, mut npn, mut res) = (vec![], 0, 0);
        for d in &s.devices {
            match d {
                Device::Mos { w, l, .. } => mos.push((*w, *l)),
                Device::Npn { m, .. } => npn += m,
                Device::Rppd { w, l, .. } => {
                    assert_eq!((*w, *l), (1_000, 18_270));
                    res += 1
                }
                _ => panic!("unexpected device {d:?}"),
            }
        }
        assert_eq!((npn, res), (36, 61));
        // 20 mirror units, MN1, MN2, three start-up devices (the mirror's dummy fingers have
        // every terminal on VDD: inert, dropped by the extractor and by the netlist).
        assert_eq!(mos.len(), 25);
        assert_eq!(mos.iter().filter(|m| **m == (12_000, 3_000)).count(), 20);
        assert_eq!(mos.iter().filter(|m| **m == (48_000, 20_000)).count(), 2);
    }
}
