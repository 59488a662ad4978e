//! Metal and cut sizing for the HBM pulse: the stress figures the primitives (finger diodes,
//! the rail clamp), the blocks' routing and the hand analysis all size against. It lives in
//! `tech` because it is a property of the process's conductors (`tech::itf`) and of the kit's
//! rated ESD cell, and every floor above may import it.
//!
//! The kit publishes DC electromigration limits only (process spec §2.15: 11 years at 105 °C),
//! which do not describe a single 150 ns pulse. Two figures are used instead:
//!
//! Lines: Joule heating. A 150 ns pulse is adiabatic for a line (the heat diffuses ~0.4 µm into
//! the oxide in that time, less than the line's own width), so the temperature rise of a line
//! of resistivity ρ and section A carrying i(t) = Ipk e^(-t/τ) is
//!   ΔT = ρ/(c_v A²) ∫ i² dt = ρ Ipk² τ / (2 c_v A²),
//! and the section that keeps ΔT under a budget is A = Ipk sqrt(ρ τ / (2 c_v ΔT)), with ρ from
//! the kit's interconnect file (`tech::itf`: sheet resistance × thickness) and c_v of aluminium
//! (2.43 J/cm³K). Budget 200 K above 27 °C: the line ends near 230 °C, far under aluminium's
//! 660 °C melting point where ESD metal failure begins. (The kit's own rated 2 kV diode cell
//! joins its junction with a 7.6 µm Metal2 plate; the law gives 7.0 µm for 1.33 A.)
//!
//! Cuts: the kit's rated cell. The kit rates its `diodevdd_2kv` / `diodevss_2kv` for 2 kV HBM
//! (sg13g2_esd.lib; the `esd` PCell draws them): the junction terminal of that cell carries the
//! 2 kV pulse (1.33 A) through 231 contacts and 72 Via1 (counted on the PCell by
//! tests/test_kit_figures.py, outside the repository). No cut of ours carries more than the
//! kit's: cuts = ceil(I / 1.333 A × count). (The adiabatic law applied inside a cut would ask
//! 2 to 4 times more, but a cut sheds its heat into the lines it joins within a few ns, so that
//! bound is far too pessimistic; the kit's rated layout is the figure.) Via2..Via4 have Via1's
//! size and resistance (ITF) and take Via1's count. TopVia1 and TopVia2 are larger cuts (ITF
//! areas 0.1764 and 0.81 µm² against Via1's 0.0361): they take Via1's count scaled by area, so
//! that no cut carries more current for its section than a Via1 of the kit's rated cell.

use super::itf::{self, Conductor, Cut};
use super::{Metal, Nm};

/// The JS-001 HBM network: 100 pF discharged through 1.5 kΩ (ANSI/ESDA/JEDEC JS-001).
pub const JS001_C: f64 = 100e-12;
pub const JS001_R: f64 = 1.5e3;

pub const DT_BUDGET_K: f64 = 200.0;
pub const CV_AL: f64 = 2.43e6;
/// The kit's rated 2 kV ESD diode: its pulse (2 kV / 1.5 kΩ) and the cuts on its junction
/// terminal.
pub const KIT_2KV_I: f64 = 2000.0 / 1500.0;
pub const KIT_2KV_CONTACTS: u32 = 231;
pub const KIT_2KV_VIA1: u32 = 72;
/// Top of the JS-001 short-circuit window at 2 kV (1.20-1.48 A as JS-001's table is usually
/// quoted; tester makers state 1.33 A ± 10 %): the HBM bench's charge voltage is calibrated for
/// this peak into a short (py/pad33.py, hbm_calibration), and the TLP bench forces it.
pub const JS001_2KV_IPK_MAX: f64 = 1.48;
/// The kit's rated 2 kV diode junction: diodevdd_2kv / diodevss_2kv (sg13g2_esd.lib) carry the
/// 2 kV pulse through DEV_P = 58.08 µm of junction perimeter (27.78 x 1.26 µm).
pub const KIT_2KV_JUNCTION_P_UM: f64 = 58.08;
/// Peak current per µm of junction perimeter the kit rates its ESD diode for (A/µm): the figure
/// a primary diode's measured peak current density is held against (1.333 A / 58.08 µm).
pub const KIT_DIODE_A_PER_UM: f64 = KIT_2KV_I / KIT_2KV_JUNCTION_P_UM;
/// The kit's own rail clamp: sg13g2_Clamp_N43N43D4R of sg13g2_IOPadVdd (sg13g2_io.spi), 172
/// fingers of sg13_hv_nmos 4.4/0.6 µm, for the same 2 kV pulse.
pub const KIT_CLAMP_W_UM: f64 = 172.0 * 4.4;
/// Peak current per µm of clamp width the kit's rail clamp carries at 2 kV (A/µm): the figure
/// the rail clamp's measured peak current density is held against (1.333 A / 756.8 µm).
pub const KIT_CLAMP_A_PER_UM: f64 = KIT_2KV_I / KIT_CLAMP_W_UM;
/// Breakdown of the kit's forward ESD diode cards (sg13g2_esd.lib: diodevss_mod bv 11.28 V,
/// diodevdd_mod 11.81 V): the lower one bounds the reverse voltage across the primary diode
/// that should not conduct (the n+ card's 11.3 V, issue 14).
pub const KIT_DIODE_BV: f64 = 11.28;
/// Where the cut counts come from, for error messages and reports.
pub const KIT_FIGURE: &str =
    "kit diodevdd_2kv: 231 contacts and 72 Via1 for 1.33 A; ITF metal figures, 200 K adiabatic";

/// An HBM stress: peak current (A) and decay time constant (s).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Stress {
    pub i_pk: f64,
    pub tau: f64,
}

impl Stress {
    /// The JS-001 network at `v` volts: peak bounded by V/R (1.33 A at 2 kV; the series
    /// inductance only lowers it), decay RC = 150 ns.
    pub fn hbm(v: f64) -> Stress {
        Stress {
            i_pk: v / JS001_R,
            tau: JS001_R * JS001_C,
        }
    }
    /// An HBM-shaped stress of peak `i_pk` (its decay is the network's RC).
    pub fn hbm_current(i_pk: f64) -> Stress {
        Stress {
            i_pk,
            tau: JS001_R * JS001_C,
        }
    }
    /// The peak in mA, rounded up (what a primitive's `i_pulse_ma` field holds).
    pub fn i_pk_ma(self) -> u32 {
        (self.i_pk * 1000.0).ceil() as u32
    }
    /// A fraction of this stress (the share one strip or finger carries).
    pub fn share(self, k: f64) -> Stress {
        Stress {
            i_pk: self.i_pk * k,
            ..self
        }
    }
    /// Conductor section (m²) of resistivity `rho` (Ω·m) and heat capacity `cv` that stays
    /// within the ΔT budget.
    fn section(self, rho: f64, cv: f64) -> f64 {
        self.i_pk * (rho * self.tau / (2.0 * cv * DT_BUDGET_K)).sqrt()
    }
    /// Width (nm, on the grid, rounded up) of a line of metal `m` that carries the stress.
    pub fn width_nm(self, m: Metal) -> Nm {
        let c: Conductor = itf::conductor(m);
        let t = c.thickness_um * 1e-6;
        let a = self.section(c.rpsq * t, CV_AL);
        // Rounded up to the grid (tech sits below geom's snapping helpers).
        let nm = (a / t * 1e9).ceil() as Nm;
        (nm + super::GRID - 1).div_euclid(super::GRID) * super::GRID
    }
    /// Current (A) a line of metal `m` and width `w_nm` carries within the budget.
    pub fn line_capacity(self, m: Metal, w_nm: Nm) -> f64 {
        let c = itf::conductor(m);
        let t = c.thickness_um * 1e-6;
        let unit = Stress { i_pk: 1.0, ..self }.section(c.rpsq * t, CV_AL);
        w_nm as f64 * 1e-9 * t / unit
    }
    /// Number of cuts of a kind that carry the stress together, at the kit's rated load (per
    /// cut section, for the vias).
    pub fn cuts(self, c: Cut) -> u32 {
        let kit = if c == itf::CONT {
            KIT_2KV_CONTACTS as f64
        } else {
            KIT_2KV_VIA1 as f64 * itf::VIA1.area_um2 / c.area_um2
        };
        (self.i_pk / KIT_2KV_I * kit - 1e-9).ceil() as u32
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn two_kv_needs_micrometres_of_metal_and_the_kit_cells_cuts() {
        let s = Stress::hbm(2000.0);
        assert!((s.i_pk - 1.3333).abs() < 1e-3 && (s.tau - 150e-9).abs() < 1e-12);
        let w2 = s.width_nm(Metal::M2);
        let w1 = s.width_nm(Metal::M1);
        assert!((6_500..7_500).contains(&w2), "{w2}");
        assert!(w1 > w2, "thinner, more resistive Metal1 needs more width");
        assert!((s.line_capacity(Metal::M2, w2) - s.i_pk).abs() / s.i_pk < 0.01);
        let v1 = s.cuts(itf::VIA1);
        let ct = s.cuts(itf::CONT);
        // At 2 kV, exactly the kit's rated cell.
        assert_eq!((v1, ct), (KIT_2KV_VIA1, KIT_2KV_CONTACTS));
        // Half the current, half the cuts.
        assert!(s.share(0.5).cuts(itf::VIA1) <= v1 / 2 + 1);
        assert_eq!(s.i_pk_ma(), 1334);
        // Via2..4 as Via1; the top vias by their section.
        assert_eq!(s.cuts(itf::VIA2_4), KIT_2KV_VIA1);
        assert_eq!(s.cuts(itf::TOPVIA1), 15);
        assert_eq!(s.cuts(itf::TOPVIA2), 4);
        // The thick top metals carry the pulse on narrower lines.
        assert!(s.width_nm(Metal::TM2) < s.width_nm(Metal::TM1));
        assert!(s.width_nm(Metal::TM1) < s.width_nm(Metal::M5));
    }
}
