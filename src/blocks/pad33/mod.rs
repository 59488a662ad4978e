//! `pad33`: ESD protection of a 3.3 V analog input, `.subckt pad33 PAD CORE VDD VSS`.
//!
//! PAD is the bond-pad node (the bond pad itself is not part of the cell; it lands on the PAD
//! pin, a Metal5 plate over the primary diodes), CORE the node that goes to the protected gate.
//!
//! Circuit (the complementary diode scheme of the reference paper, four stress modes each with a
//! direct path to a rail):
//! - primary p+ finger diode in NWell, PAD -> VDD, and n+ finger diode in the substrate,
//!   VSS -> PAD, each in its tie ring with the ties between the fingers (the paper's Fig. 3/4)
//!   and an outer ring of the opposite tie type; `spacing` is the Activ space between the two
//!   outer rings (the latch-up sweep variable);
//! - an rppd series resistor PAD -> CORE and a secondary diode pair at CORE;
//! - optional local clamps at CORE: an HV NMOS to VSS gated with the rail clamp (NGATE) and an
//!   HV PMOS to VDD gated by TRIG, so that under stress CORE is held near the rails' middle
//!   whichever rail the zap drives;
//! - an RC-triggered rail clamp: rppd trigger resistor VDD -> TRIG, HV NMOS gate capacitor
//!   TRIG -> VSS, an HV inverter TRIG -> NGATE and the big HV NMOS clamp (`ClampMos`).
//!
//! Floorplan: the primary diodes stacked in column A (p diode on top, its VDD ties against the
//! top VDD bar; n diode below, its VSS ties towards the bottom VSS bar; PAD between them), the
//! clamp (turned so its drain bar is the cell's VDD bar and its source bar the VSS bar) beside
//! them, and the small devices in column C with a routing channel on each side (NGATE and PAD
//! on the left, CORE, TRIG, VDD and VSS on the right).
//!
//! Every metal and cut on the stress path is sized for the HBM pulse (`hbm_v`): the diodes and
//! the clamp size their own (`tech::pulse`); the bars the cell adds take the clamp's
//! figure.
//!
//! Stages: this file holds the cell, its parts and its checks; `floorplan` places and routes
//! them (shared placement and routing of `blocks::place` and `blocks::route`); `params` reads
//! the flat parameter keys.

mod floorplan;
mod params;

use super::route::TRUNK_PITCH;
use super::sizes::{ClampSize, DiodeSize, MosSize, ResSize};
use crate::geom::Layout;
use crate::hand::reference::rppd_resistance;
use crate::netlist::{Device, MosModel, Subckt};
use crate::prim::{
    require, require_min, ClampMos, DiodePolarity, FingerDiode, MosArray, ParamError, Primitive,
    RppdString,
};
use crate::tech::pulse::Stress;
use crate::tech::*;
use floorplan::{BUS_NETS, GAP};

/// Device flavour of the cell's MOS devices. Only the 3.3 V thick-oxide devices exist today;
/// the 1.2 V core-pin variant (phase 2) adds `Lv` as a parameter set, not a copy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    Hv,
}

#[derive(Clone, Debug, PartialEq)]
pub struct PadCell {
    pub flavour: Flavour,
    /// HBM rating (V); the pulse (V / 1.5 kΩ) sizes the ESD path.
    pub hbm_v: u32,
    /// Both primary diodes.
    pub primary: DiodeSize,
    /// Space between the two primary diodes: from the n diode's outer NWell ring's edge to the
    /// p diode's outer p+ ring (the latch-up sweep variable).
    pub spacing: Nm,
    pub series: ResSize,
    /// Both secondary diodes.
    pub secondary: DiodeSize,
    pub trig_r: ResSize,
    /// Trigger capacitor: an HV NMOS with its gate on TRIG, the rest on VSS.
    pub trig_c: MosSize,
    /// Trigger inverter.
    pub drv_p: MosSize,
    pub drv_n: MosSize,
    pub clamp: ClampSize,
    /// Local clamp at CORE to VSS (HV NMOS, gate on NGATE), or none.
    pub local: Option<MosSize>,
    /// Local clamp at CORE to VDD (HV PMOS, gate on TRIG, low while the trigger fires), or none.
    pub local_p: Option<MosSize>,
    /// The NMOS local clamp's own inverter (HV PMOS, HV NMOS) from TRIG to its gate LGATE, or
    /// none (the local clamp then shares NGATE with the rail clamp). Its own gate node turns the
    /// local clamp on when TRIG falls, not when the rail clamp's 7 pF gate has been charged, and
    /// keeps NGATE's coupling (`ngate_c`) off CORE's clamp: TLP PS 3.55 -> 2.94 V (schematic,
    /// ss/bcs 125 °C, 1 ns edges).
    pub local_inv: Option<(MosSize, MosSize)>,
    /// Coupling capacitor VDD -> NGATE (HV PMOS, gate on NGATE, source, drain and NWell on VDD;
    /// inverted while NGATE is low), or none: on a fast rail edge it lifts the rail clamp's gate
    /// before the driver has charged it (TLP PS with 1 ns edges: 3.57 -> 2.94 V, schematic).
    pub ngate_c: Option<MosSize>,
}

/// Highest HBM rating the generator draws. Above 6 kV no size of the pad fits: the pulse
/// needs more primary fingers and clamp vias than the shape budget (`MAX_SHAPES`) allows
/// (measured over primary fingers 4..16, primary w 2..4 µm, clamp nf 106..200, rows 2..3,
/// wf 16..24 µm: 6.5 to 8 kV all refused, 6 kV drawn at primary_fingers 6 and clamp_nf 130;
/// the clamp's strap mesh takes 126,000 more of the budget there: 6 kV draws without it).
pub const HBM_V_MAX: i64 = 6000;
pub(crate) const HBM_V_REASON: &str =
    "the largest HBM rating the generator can draw within the shape \
    budget (6 kV, e.g. with primary_fingers 6 and clamp_nf 130, no clamp_mesh; 2 kV sizes by \
    default)";

/// The user's key prefix of each part (`parts`): a part's refusal names the user's key.
fn part_keys(part: &str) -> &'static str {
    match part {
        "P" | "N" => "primary",
        "S" => "series",
        "SP" | "SN" => "secondary",
        "L" => "local",
        "LP" => "local_p",
        "IP" => "drv_p",
        "IN" => "drv_n",
        "RT" => "trig_r",
        "CT" => "trig_c",
        "LIP" | "LIN" => "local_inv",
        "CC" => "ngate_c",
        _ => "clamp",
    }
}

/// The highest PAD voltage the secondary stage sees under stress (V): above the primary
/// diodes' drop at the HBM peak in every mode the benches measure; it sizes the secondary
/// diodes' pulse current through the series resistor.
pub const V_PAD_STRESS: f64 = 15.0;
impl PadCell {
    /// The signed-off cell (sizes from the pad33 design-space sweep, docs/pad33.md).
    /// The primary diodes and the HBM rating are the hand analysis's pad inputs
    /// (`hand::pad::SIGNED_OFF`), so its latch-up report describes this cell.
    pub fn default_cell() -> PadCell {
        let hand = crate::hand::pad::SIGNED_OFF;
        PadCell {
            flavour: Flavour::Hv,
            hbm_v: hand.hbm_v,
            primary: DiodeSize {
                fingers: hand.fingers,
                w: hand.w,
                l: hand.l,
                tap_w: hand.tap_w,
            },
            spacing: hand.spacing,
            series: ResSize {
                segments: 1,
                w: 2_000,
                l: 32_000,
            },
            secondary: DiodeSize {
                fingers: 1,
                w: 1_000,
                l: 4_000,
                tap_w: CONTACT_W,
            },
            trig_r: ResSize {
                segments: 21,
                w: 500,
                l: 38_000,
            },
            trig_c: MosSize::folded(6, 12_000, 10_000),
            drv_p: MosSize::folded(15, 10_000, 400),
            drv_n: MosSize::folded(2, 5_000, 450),
            clamp: ClampSize {
                nf: crate::hand::pad::SIGNED_OFF_CLAMP.0,
                wf: crate::hand::pad::SIGNED_OFF_CLAMP.1,
                l: crate::hand::pad::SIGNED_OFF_CLAMP.2,
                rows: crate::hand::pad::SIGNED_OFF_CLAMP.3,
                // Not meshed: with the mesh (IR drop along the rails at 1.48 A 0.167 V instead of
                // 1.047 V, olguard hand: clamp_feed) the extraction's DC operating point at the
                // leakage bench's nA tolerances did not converge in 400 s (docs/pad33.md).
                strap_mesh: false,
            },
            local: Some(MosSize::folded(6, 5_000, 450)),
            // 24 fingers: in ND CORE is held towards the grounded VDD while the rail clamp's gate
            // is not yet up (docs/pad33.md, make pad33-sweep).
            local_p: Some(MosSize::folded(24, 5_000, 400)),
            local_inv: Some((MosSize::row(4, 5_000, 400), MosSize::row(1, 5_000, 450))),
            // 840 µm² of gate (about 3.6 pF inverted), folded in two rows so that each gate
            // strap is short, every gate on its own riser: TLP PS extracted 3.29 V against 3.60 V
            // at 4 x 15/8 µm and 3.39 V at 12 x 10/7 µm (its 44 µm straps).
            ngate_c: Some(MosSize::folded(8, 15_000, 7_000)),
        }
    }

    /// The cell at another HBM rating (`--preset hbm1k|hbm4k`): the default's circuit with its
    /// ESD path scaled to the pulse: primary diode fingers in proportion to the rating (the
    /// diodes' peak current per µm of junction stays at the 2 kV cell's, under the kit's rated
    /// figure, tech::pulse::KIT_DIODE_A_PER_UM), the rail clamp with it (1 kV: 80 fingers in
    /// each of the two rows, the smallest the floorplan holds; in one row it is too weak, 3.7 V
    /// of gate stress at 0.74 A, schematic; 4 kV: twice the default's width, in four rows), every
    /// metal and cut sized by `hbm_v`.
    pub fn preset(name: &str) -> Option<PadCell> {
        let d = PadCell::default_cell();
        match name {
            "hbm1k" => Some(PadCell {
                hbm_v: 1000,
                primary: DiodeSize {
                    fingers: 1,
                    ..d.primary
                },
                clamp: ClampSize { nf: 80, ..d.clamp },
                ..d
            }),
            "hbm4k" => Some(PadCell {
                hbm_v: 4000,
                primary: DiodeSize {
                    fingers: 2 * d.primary.fingers,
                    ..d.primary
                },
                clamp: ClampSize {
                    rows: 2 * d.clamp.rows,
                    ..d.clamp
                },
                ..d
            }),
            _ => None,
        }
    }

    pub(super) fn stress(&self) -> Stress {
        Stress::hbm(self.hbm_v as f64)
    }
    fn i_pulse_ma(&self) -> u32 {
        self.stress().i_pk_ma()
    }

    /// Series resistance at 27 °C (hand figure, Ω).
    pub fn series_ohm(&self) -> f64 {
        self.series.segments as f64
            * rppd_resistance(self.series.w as f64 / 1e3, self.series.l as f64 / 1e3)
    }

    fn diode(&self, pol: DiodePolarity, s: DiodeSize, i_ma: u32) -> FingerDiode {
        FingerDiode::esd(pol, s.fingers, s.w, s.l, s.tap_w, i_ma)
    }
    pub fn primary_p(&self) -> FingerDiode {
        self.diode(DiodePolarity::PPlusInNWell, self.primary, self.i_pulse_ma())
    }
    pub fn primary_n(&self) -> FingerDiode {
        self.diode(DiodePolarity::NPlusInPSub, self.primary, self.i_pulse_ma())
    }
    pub(super) fn secondary_ma(&self) -> u32 {
        (V_PAD_STRESS / self.series_ohm() * 1000.0).ceil() as u32
    }
    pub fn secondary_p(&self) -> FingerDiode {
        self.diode(
            DiodePolarity::PPlusInNWell,
            self.secondary,
            self.secondary_ma(),
        )
    }
    pub fn secondary_n(&self) -> FingerDiode {
        self.diode(
            DiodePolarity::NPlusInPSub,
            self.secondary,
            self.secondary_ma(),
        )
    }
    pub fn series_r(&self) -> RppdString {
        self.series.string("VSS")
    }
    pub fn trigger_r(&self) -> RppdString {
        self.trig_r.string("VSS")
    }
    /// The trigger capacitor holds TRIG down through the pulse's edge: every gate fed by metal
    /// (its long gates' poly strap alone put ~700 Ω before it on the extraction, and TRIG rose
    /// to 2 V within the 1 ns edge).
    pub fn trigger_c(&self) -> MosArray {
        self.trig_c.array(MosModel::HvNmos).with_gate_risers()
    }
    pub fn driver_p(&self) -> MosArray {
        self.drv_p.array(MosModel::HvPmos)
    }
    pub fn driver_n(&self) -> MosArray {
        self.drv_n.array(MosModel::HvNmos)
    }
    pub fn local_clamp(&self) -> Option<MosArray> {
        self.local.map(|s| s.array(MosModel::HvNmos))
    }
    pub fn local_clamp_p(&self) -> Option<MosArray> {
        self.local_p.map(|s| s.array(MosModel::HvPmos))
    }
    pub fn local_inverter(&self) -> Option<(MosArray, MosArray)> {
        self.local_inv
            .map(|(p, n)| (p.array(MosModel::HvPmos), n.array(MosModel::HvNmos)))
    }
    pub fn ngate_cap(&self) -> Option<MosArray> {
        self.ngate_c
            .map(|s| s.array(MosModel::HvPmos).with_gate_risers())
    }
    /// The NMOS local clamp's gate net: its own inverter's output, or the rail clamp's gate.
    fn local_gate(&self) -> &'static str {
        if self.local_inv.is_some() {
            "LGATE"
        } else {
            "NGATE"
        }
    }
    pub fn rail_clamp(&self) -> ClampMos {
        ClampMos {
            nf: self.clamp.nf,
            wf: self.clamp.wf,
            l: self.clamp.l,
            rows: self.clamp.rows,
            i_pulse_ma: self.i_pulse_ma(),
            strap_mesh: self.clamp.strap_mesh,
        }
    }

    /// NW.f; the rings' Activ and Metal1 (NW.e further in) then keep Act.b and M1.e.
    pub fn min_spacing() -> (Nm, &'static str) {
        const _: () = assert!(NW_f + NW_e >= Act_b && NW_f + NW_e >= M1_e);
        (NW_f, "NW.f")
    }

    /// Every primitive with the block nets of its ports: (prefix, primitive, connections).
    fn parts(&self) -> Vec<PartSpec> {
        let mut v: Vec<PartSpec> = vec![
            (
                "P",
                Box::new(self.primary_p()),
                vec![("A", "PAD"), ("K", "VDD"), ("VSS", "VSS")],
            ),
            (
                "N",
                Box::new(self.primary_n()),
                vec![("A", "VSS"), ("K", "PAD"), ("VDD", "VDD")],
            ),
            (
                "S",
                Box::new(self.series_r()),
                vec![("A", "PAD"), ("B", "CORE"), ("VSS", "VSS")],
            ),
            (
                "SP",
                Box::new(self.secondary_p()),
                vec![("A", "CORE"), ("K", "VDD"), ("VSS", "VSS")],
            ),
            (
                "SN",
                Box::new(self.secondary_n()),
                vec![("A", "VSS"), ("K", "CORE"), ("VDD", "VDD")],
            ),
        ];
        if let Some(lc) = self.local_clamp() {
            v.push((
                "L",
                Box::new(lc),
                vec![
                    ("D", "CORE"),
                    ("G", self.local_gate()),
                    ("S", "VSS"),
                    ("B", "VSS"),
                ],
            ));
        }
        if let Some((ip, in_)) = self.local_inverter() {
            v.push((
                "LIP",
                Box::new(ip),
                vec![("D", "LGATE"), ("G", "TRIG"), ("S", "VDD"), ("B", "VDD")],
            ));
            v.push((
                "LIN",
                Box::new(in_),
                vec![("D", "LGATE"), ("G", "TRIG"), ("S", "VSS"), ("B", "VSS")],
            ));
        }
        if let Some(cc) = self.ngate_cap() {
            v.push((
                "CC",
                Box::new(cc),
                vec![("D", "VDD"), ("G", "NGATE"), ("S", "VDD"), ("B", "VDD")],
            ));
        }
        if let Some(lc) = self.local_clamp_p() {
            v.push((
                "LP",
                Box::new(lc),
                vec![("D", "CORE"), ("G", "TRIG"), ("S", "VDD"), ("B", "VDD")],
            ));
        }
        v.extend([
            (
                "IP",
                Box::new(self.driver_p()) as Box<dyn Primitive>,
                vec![("D", "NGATE"), ("G", "TRIG"), ("S", "VDD"), ("B", "VDD")],
            ),
            (
                "IN",
                Box::new(self.driver_n()),
                vec![("D", "NGATE"), ("G", "TRIG"), ("S", "VSS"), ("B", "VSS")],
            ),
            (
                "RT",
                Box::new(self.trigger_r()),
                vec![("A", "VDD"), ("B", "TRIG"), ("VSS", "VSS")],
            ),
            (
                "CT",
                Box::new(self.trigger_c()),
                vec![("D", "VSS"), ("G", "TRIG"), ("S", "VSS"), ("B", "VSS")],
            ),
            (
                "C",
                Box::new(self.rail_clamp()),
                vec![("D", "VDD"), ("G", "NGATE"), ("S", "VSS")],
            ),
        ]);
        v
    }
}

/// A part of the block: its name prefix, the primitive, and the block net of each port.
type PartSpec = (
    &'static str,
    Box<dyn Primitive>,
    Vec<(&'static str, &'static str)>,
);

/// Smallest tie: one contact across.
const CONTACT_W: Nm = Cnt_a + 2 * Cnt_c;

impl Primitive for PadCell {
    fn cell_name(&self) -> String {
        "pad33".into()
    }
    fn shapes_bound(&self) -> u64 {
        self.shapes_bound_estimate()
    }

    fn check(&self) -> Result<(), ParamError> {
        require(
            (500..=HBM_V_MAX as u32).contains(&self.hbm_v),
            "hbm_v",
            "range",
            "HBM rating from 500 V to 6 kV",
        )?;
        let (smin, rule) = PadCell::min_spacing();
        require_min(self.spacing, smin, "spacing", rule)?;
        for (name, r) in [
            ("series_segments", self.series),
            ("trig_r_segments", self.trig_r),
        ] {
            // A and B heads on opposite ends, so their straps to the channels never cross.
            require(
                r.segments % 2 == 1,
                name,
                "routing",
                "an odd number of segments (A at the bottom, B at the top)",
            )?;
        }
        for (k, p, _) in self.parts() {
            p.check()
                .map_err(|e| super::part_error(PadCell::PARAMS, part_keys(k), &p.cell_name(), e))?;
        }
        // Both columns lie between the clamp's bars (the cell's VDD and VSS bars).
        let inner = self.inner_height();
        let bus = BUS_NETS.len() as Nm * TRUNK_PITCH + GAP;
        let (a, c) = (self.column_a_height(), self.tallest_small());
        let a_fits = a + bus <= inner + self.rail_clamp().bar_w();
        require(
            a_fits && c + bus <= inner,
            // The key that made the column too tall: the primary diodes' length, or the rest.
            if a_fits { "clamp_nf" } else { "primary_l" },
            "floorplan",
            format!(
                "the columns beside the clamp ({} and {} µm) must fit between its bars ({} µm): \
                 more clamp fingers per row \
                 (clamp_nf), shorter primary diodes (primary_l) or smaller devices",
                fmt_um(a),
                fmt_um(c),
                fmt_um(inner)
            ),
        )
    }

    fn layout(&self) -> Layout {
        self.draw().expect("check passed").0
    }

    fn schematic(&self) -> Subckt {
        let mut s = Subckt::new(&self.cell_name(), &["PAD", "CORE", "VDD", "VSS"]);
        for (prefix, prim, conn) in self.parts() {
            s.absorb(&prim.schematic(), prefix, &conn);
        }
        // Every MOS of the cell acts within the ESD pulse's edge (clamp, driver, local clamps):
        // the SPICE view gives each finger pair its own gate resistance, as drawn.
        s.devices = s.devices.into_iter().map(Device::in_finger_pairs).collect();
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_hand_clamp_is_the_cells_clamp() {
        assert_eq!(
            crate::hand::pad::signed_off_clamp(false),
            PadCell::default_cell().rail_clamp()
        );
    }

    #[test]
    fn default_cell_is_legal() {
        PadCell::default_cell().check().unwrap();
    }

    #[test]
    fn the_hand_analysis_reads_this_cell_s_primary_diodes() {
        let c = PadCell::default_cell();
        let (n, p) = crate::hand::pad::SIGNED_OFF.primaries();
        assert_eq!((c.primary_n(), c.primary_p()), (n, p));
        assert_eq!(c.spacing, crate::hand::pad::SIGNED_OFF.spacing);
    }

    #[test]
    fn hbm_presets_are_legal_and_scale_the_esd_path() {
        let d = PadCell::default_cell();
        for (name, v) in [("hbm1k", 1000), ("hbm4k", 4000)] {
            let c = PadCell::preset(name).unwrap();
            c.check().unwrap();
            assert_eq!(c.hbm_v, v);
            // the primary diodes' junction in proportion to the rating
            assert_eq!(c.primary.fingers * d.hbm_v, d.primary.fingers * v);
            assert_eq!(c.schematic().ports, d.schematic().ports);
        }
        assert!(PadCell::preset("hbm8k").is_none());
    }

    #[test]
    fn ports_are_the_issue_s() {
        let s = PadCell::default_cell().schematic();
        assert_eq!(s.ports, ["PAD", "CORE", "VDD", "VSS"]);
    }
}
