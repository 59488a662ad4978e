//! ESD sizing: HBM peak current, forward drop of the protection diodes at that current, the
//! diode fingers, the RC-triggered rail clamp width, and the secondary rppd + diode stage, such
//! that the protected gate stays under the kit's HV gate limit.
//!
//! Sources:
//! - HBM tester: 100 pF discharged through 1.5 kΩ (ANSI/ESDA/JEDEC JS-001 network). The series
//!   inductance 7.5 µH, the 1 pF across the resistor and the 10 pF test-board capacitance are the
//!   parasitics commonly used in the literature (not from a primary JS-001 text here; see
//!   shared/notes/sg13g2-simulation.md §5). Target 2 kV.
//! - Gate limit: HV NMOS/PMOS VGS ≤ 3.3 V (SG13G2 process spec §2.4/2.5, p. 9).
//! - Forward high-current diode model: the kit's dantenna/dpantenna cards are reverse-only (their
//!   area series resistance is ~2e5 Ω·µm², useless forward), so the forward drop uses the kit's
//!   forward-characterised ESD cards `diodevdd_mod` (p+ in NWell to VDD) and `diodevss_mod`
//!   (n+ in p-substrate, VSS to pad) from sg13g2_esd.lib, scaled to our junction area: the kit
//!   instantiates them with area = junction area in µm² (DEV_A = 35 for 1.26 x 27.78 µm).
//! - Diode size per kV: the kit rates its diodevdd_2kv/diodevss_2kv (junction A = 35 µm²,
//!   P = 58.08 µm) for 2 kV HBM; the drawn junction keeps at least that perimeter per 2 kV.

use super::{solve, vt};

/// HBM tester network.
#[derive(Clone, Copy, Debug)]
pub struct Hbm {
    pub v: f64,
    pub c: f64,
    pub r: f64,
    pub l: f64,
}

impl Hbm {
    pub fn js001(v: f64) -> Hbm {
        Hbm {
            v,
            c: crate::tech::pulse::JS001_C,
            r: crate::tech::pulse::JS001_R,
            l: 7.5e-6,
        }
    }

    /// The two real roots (1/s, both negative) of the series RLC into a short (overdamped:
    /// (R/L)² > 4/(LC) for the JS-001 values).
    fn roots(&self) -> (f64, f64) {
        let a = self.r / self.l;
        let d = (a * a - 4.0 / (self.l * self.c)).sqrt();
        ((-a + d) / 2.0, (-a - d) / 2.0)
    }

    /// Peak current into a short: i(t) = V / (L (s1 - s2)) (exp(s1 t) - exp(s2 t)) at its
    /// maximum.
    pub fn peak_current(&self) -> f64 {
        let (s1, s2) = self.roots();
        let t = self.peak_time();
        self.v / (self.l * (s1 - s2)) * ((s1 * t).exp() - (s2 * t).exp())
    }

    /// Time of the peak, s: d i/dt = 0 at t = ln(s2/s1) / (s1 - s2).
    pub fn peak_time(&self) -> f64 {
        let (s1, s2) = self.roots();
        (s2 / s1).ln() / (s1 - s2)
    }
}

/// A level-1 diode card as the kit writes it (area-scaled: is, ikf by area; rs divided by area).
#[derive(Clone, Copy, Debug)]
pub struct DiodeCard {
    pub name: &'static str,
    pub is: f64,
    pub rs: f64,
    pub n: f64,
    pub ikf: f64,
}

/// sg13g2_esd.lib: `diodevdd_mod` (PAD -> VDD, p+ in NWell).
pub const DIODEVDD: DiodeCard = DiodeCard {
    name: "diodevdd_mod",
    is: 4.911e-19,
    rs: 289.6,
    n: 1.04,
    ikf: 10e-3,
};
/// sg13g2_esd.lib: `diodevss_mod` (VSS -> PAD, n+ in p-substrate).
pub const DIODEVSS: DiodeCard = DiodeCard {
    name: "diodevss_mod",
    is: 9.017e-19,
    rs: 200.0,
    n: 1.03,
    ikf: 0.1754e-3,
};

impl DiodeCard {
    /// Series resistance of a junction of `area_um2` µm², Ω.
    pub fn series_resistance(&self, area_um2: f64) -> f64 {
        self.rs / area_um2
    }

    /// Forward voltage at current `i` through a junction of `area_um2` µm², at 27 °C: the
    /// junction law with the high-injection knee (ngspice: I = Is(e^(V/nVt)-1)/(1+sqrt(I0/IKF)))
    /// plus the ohmic drop.
    pub fn forward_voltage(&self, i: f64, area_um2: f64) -> f64 {
        let (is, ikf) = (self.is * area_um2, self.ikf * area_um2);
        let nvt = self.n * vt(27.0);
        let vj = solve(0.0, 3.0, |v| {
            let i0 = is * ((v / nvt).exp() - 1.0);
            i0 / (1.0 + (i0 / ikf).sqrt()) - i
        });
        vj + i * self.series_resistance(area_um2)
    }
}

/// The kit's rated 2 kV ESD junction (diodevdd_2kv / diodevss_2kv): area µm², perimeter µm.
pub const KIT_2KV_AREA_UM2: f64 = 35.0;
pub const KIT_2KV_PERIM_UM: f64 = 58.08;

/// Fingers of width `w_um` and length `l_um` that reach the kit's rated junction area and
/// perimeter for `v_hbm` volts (scaled linearly from 2 kV).
pub fn diode_fingers(v_hbm: f64, w_um: f64, l_um: f64) -> u32 {
    let k = v_hbm / 2000.0;
    let by_area = KIT_2KV_AREA_UM2 * k / (w_um * l_um);
    let by_perim = KIT_2KV_PERIM_UM * k / (2.0 * (w_um + l_um));
    by_area.max(by_perim).ceil().max(1.0) as u32
}

/// HV NMOS saturation current from the process spec: IDSAT = 560 µA/µm at VGS = VDS = 3.3 V,
/// L = 0.45 µm, and VT = 0.70 V (process spec §2.4, p. 9), scaled to lower gate voltage with the
/// Sakurai-Newton alpha-power law, I ∝ (VGS - VT)^alpha. A short channel is velocity-saturated:
/// alpha = 1.3 (the square law, alpha = 2, under-predicts the kit model by 60 % at 1.95 V).
pub const HV_NMOS_VT: f64 = 0.70;
pub const HV_NMOS_IDSAT_PER_M: f64 = 560e-6 / 1e-6;
pub const HV_NMOS_ALPHA: f64 = 1.3;

/// Drain current per metre of width of an HV NMOS with gate and drain at `v` (saturation),
/// scaled from IDSAT with the alpha-power law and 1/L.
pub fn hv_nmos_sat_current_per_m(v: f64, l: f64) -> f64 {
    let ov = (v - HV_NMOS_VT).max(0.0);
    HV_NMOS_IDSAT_PER_M * (ov / (3.3 - HV_NMOS_VT)).powf(HV_NMOS_ALPHA) * (0.45e-6 / l)
}

/// Rail-clamp width (m) that carries `i` with its drain (and gate, driven by the trigger
/// inverter from the rail) at `v_rail`.
pub fn clamp_width(i: f64, v_rail: f64, l: f64) -> f64 {
    i / hv_nmos_sat_current_per_m(v_rail, l)
}

/// The sizing chain for one pad, PS mode (pad positive, VSS at ground; PS and ND load the clamp
/// in series with one diode, the worst modes for the gate):
/// gate = V_rail + Vf(secondary diode at I_sec) must stay under `v_gate_max` minus a margin.
#[derive(Clone, Copy, Debug)]
pub struct PadSizing {
    pub i_peak: f64,
    pub diode_fingers: u32,
    pub diode_area_um2: f64,
    pub vf_primary: f64,
    pub v_rail: f64,
    pub clamp_w: f64,
    pub r_secondary: f64,
    pub i_secondary: f64,
    pub vf_secondary: f64,
    pub v_gate: f64,
}

/// The choices a pad sizing starts from: primary finger `w_um` x `l_um`, clamp length
/// `clamp_l` (m), secondary rppd `r_secondary` (Ω) into a secondary diode of `sec_area_um2`,
/// and the gate limit with the margin kept under it (V).
#[derive(Clone, Copy, Debug)]
pub struct PadPlan {
    pub w_um: f64,
    pub l_um: f64,
    pub clamp_l: f64,
    pub r_secondary: f64,
    pub sec_area_um2: f64,
    pub v_gate_max: f64,
    pub margin: f64,
}

/// Sizes the pad protection for `hbm`: the clamp is made wide enough that the gate lands at
/// `v_gate_max - margin`.
pub fn size_pad(hbm: Hbm, plan: &PadPlan) -> PadSizing {
    let PadPlan {
        w_um,
        l_um,
        clamp_l,
        r_secondary,
        sec_area_um2,
        v_gate_max,
        margin,
    } = *plan;
    let i_peak = hbm.peak_current();
    let fingers = diode_fingers(hbm.v, w_um, l_um);
    let area = fingers as f64 * w_um * l_um;
    let vf_primary = DIODEVDD.forward_voltage(i_peak, area);
    // The secondary current is set by the primary drop across the rppd; iterate once on Vf_sec.
    let mut vf_sec = 0.8;
    let mut i_sec = 0.0;
    for _ in 0..20 {
        i_sec = ((vf_primary - vf_sec) / r_secondary).max(1e-9);
        vf_sec = DIODEVDD.forward_voltage(i_sec, sec_area_um2);
    }
    let v_rail = v_gate_max - margin - vf_sec;
    let clamp_w = clamp_width(i_peak, v_rail, clamp_l);
    PadSizing {
        i_peak,
        diode_fingers: fingers,
        diode_area_um2: area,
        vf_primary,
        v_rail,
        clamp_w,
        r_secondary,
        i_secondary: i_sec,
        vf_secondary: vf_sec,
        v_gate: v_rail + vf_sec,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn hbm_peak_is_near_v_over_r() {
        let h = Hbm::js001(2000.0);
        let ip = h.peak_current();
        assert!(ip > 1.1 && ip < 2000.0 / 1500.0, "{ip}");
        assert!(h.peak_time() > 10e-9 && h.peak_time() < 25e-9);
    }

    #[test]
    fn forward_voltage_grows_with_current_and_falls_with_area() {
        let v1 = DIODEVDD.forward_voltage(1.2, 35.0);
        let v2 = DIODEVDD.forward_voltage(1.2, 70.0);
        assert!(v1 > v2 && v2 > 1.0);
        assert!(DIODEVDD.forward_voltage(1e-3, 35.0) < 0.9);
        // Ohmic part alone at 1.2 A through 35 µm²: 289.6/35 * 1.2 = 9.9 V.
        assert!((DIODEVDD.series_resistance(35.0) * 1.2 - 9.93).abs() < 0.01);
    }

    #[test]
    fn fingers_reach_the_kit_rating() {
        let n = diode_fingers(2000.0, 1.26, 27.78);
        assert_eq!(n, 1);
        assert_eq!(diode_fingers(4000.0, 1.26, 27.78), 2);
    }

    #[test]
    fn clamp_width_is_thousands_of_um_for_2kv() {
        let plan = PadPlan {
            w_um: 1.26,
            l_um: 27.78,
            clamp_l: 0.45e-6,
            r_secondary: 1000.0,
            sec_area_um2: 10.0,
            v_gate_max: 3.3,
            margin: 0.3,
        };
        let p = size_pad(Hbm::js001(2000.0), &plan);
        assert!(p.clamp_w > 1e-3 && p.clamp_w < 30e-3, "{:?}", p);
        assert!(
            p.vf_primary > 5.0,
            "the kit's 2 kV junction drops volts at the HBM peak: {p:?}"
        );
        assert!((p.v_gate - 3.0).abs() < 1e-9);
    }
}

/// Reverse-junction cards of the kit's `dantenna` / `dpantenna` (diodes.lib): the area part
/// (per µm²) and the perimeter part (per µm of perimeter, DEV_P = 2(w + l)); only the terms that matter at a
/// reverse-biased pad are kept: the soft breakdown tail, which ngspice does not scale by area,
/// so it counts once per junction instance (per finger, m), and the zero-bias capacitance.
#[derive(Clone, Copy, Debug)]
pub struct JunctionCard {
    pub ibv: f64,
    pub bv: f64,
    pub nbv: f64,
    pub tcv: f64,
    pub cj_area: f64,
    pub cj_perim: f64,
}

/// darea/dperim (n+ in p-substrate).
pub const DANTENNA: JunctionCard = JunctionCard {
    ibv: 3.458e-7,
    bv: 11.64,
    nbv: 48.9,
    tcv: 1e-3,
    cj_area: 9.371e-16,
    cj_perim: 1.821e-17,
};
/// dparea/dpperim (p+ in NWell).
pub const DPANTENNA: JunctionCard = JunctionCard {
    ibv: 1e-6,
    bv: 12.14,
    nbv: 11.85,
    tcv: 1e-3,
    cj_area: 8.252e-16,
    cj_perim: 3.657e-17,
};

impl JunctionCard {
    /// Reverse current of `m` junction instances at reverse voltage `v`, `t_c` °C (the
    /// breakdown tail ibv exp(-(bv(T) - v)/(nbv VT)), bv(T) = bv - tcv (T - 27)).
    pub fn reverse_current(&self, m: u32, v: f64, t_c: f64) -> f64 {
        let bv = self.bv - self.tcv * (t_c - 27.0);
        m as f64 * self.ibv * (-(bv - v) / (self.nbv * vt(t_c))).exp()
    }

    /// Zero-bias junction capacitance of `m` fingers of `w_um` x `l_um`.
    pub fn capacitance(&self, m: u32, w_um: f64, l_um: f64) -> f64 {
        m as f64 * (self.cj_area * w_um * l_um + self.cj_perim * 2.0 * (w_um + l_um))
    }
}
