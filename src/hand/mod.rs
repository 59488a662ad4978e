//! Hand analysis in code. Every function is unit-tested here and compared with an ngspice run
//! of the same circuit in tests/test_hand.py (`olguard hand` prints these figures as JSON).
//! SI units throughout (A, V, Ω, F, m, K) unless a name says otherwise.

pub mod esd;
pub mod latchup;
pub mod measured;
pub mod mismatch;
pub mod pad;
pub mod reference;
pub mod taps;

/// Boltzmann constant over elementary charge, V/K.
pub const K_OVER_Q: f64 = 8.617_333e-5;

/// Thermal voltage at `t_c` °C.
pub fn vt(t_c: f64) -> f64 {
    K_OVER_Q * (t_c + 273.15)
}

/// Bisection for f(x) = 0 on [lo, hi] (f monotone, a sign change inside).
pub fn solve(mut lo: f64, mut hi: f64, f: impl Fn(f64) -> f64) -> f64 {
    let flo = f(lo);
    for _ in 0..200 {
        let mid = 0.5 * (lo + hi);
        if (f(mid) > 0.0) == (flo > 0.0) {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    0.5 * (lo + hi)
}

use serde_json::{json, Value};

/// The design choices the hand analysis starts from (one place; the benches read them back).
pub mod choice {
    /// HBM target, V.
    pub const HBM_V: f64 = 2000.0;
    /// Primary diode finger (junction) width and length, µm.
    pub const PRIMARY_W_UM: f64 = 2.0;
    pub const PRIMARY_L_UM: f64 = 20.0;
    /// Secondary series rppd, Ω, and secondary diode junction area, µm².
    pub const R_SECONDARY: f64 = 1000.0;
    pub const SECONDARY_AREA_UM2: f64 = 10.0;
    /// Rail-clamp gate length, m (Gat.a3, the HV minimum).
    pub const CLAMP_L: f64 = 0.45e-6;
    /// Gate limit (process spec §2.4) and the margin the sizing keeps under it, V.
    pub const GATE_MAX: f64 = 3.3;
    pub const GATE_MARGIN: f64 = 0.3;
    /// Reference: emitter ratio, unit current, rppd width (µm, precision ≥ 2 µm).
    pub const N: f64 = 8.0;
    pub const I_UNIT: f64 = 10e-6;
    pub const RPPD_W_UM: f64 = 2.0;
    /// Mirror: HV PMOS, overdrive (V) and the 3σ design target (below the 2 % limit).
    pub const MIRROR_VOV: f64 = 0.3;
    pub const MIRROR_3SIGMA_TARGET: f64 = 0.015;
    pub const PMOS_AVT: f64 = 4.5e-3;
    pub const PMOS_ABETA: f64 = 0.004;
    /// Collector-base voltage the cascode leaves on each npn13G2 (V): enough to keep it out of
    /// saturation, small enough that VCE = VBE + VCB stays far under BVCEO (1.6 V target,
    /// 1.4 V minimum, process spec §2.9).
    pub const NPN_VCB: f64 = 0.3;
}

/// Every hand-analysis figure, as printed by `olguard hand`.
pub fn report() -> Value {
    use choice::*;
    let hbm = esd::Hbm::js001(HBM_V);
    let plan = esd::PadPlan {
        w_um: PRIMARY_W_UM,
        l_um: PRIMARY_L_UM,
        clamp_l: CLAMP_L,
        r_secondary: R_SECONDARY,
        sec_area_um2: SECONDARY_AREA_UM2,
        v_gate_max: GATE_MAX,
        margin: GATE_MARGIN,
    };
    let pad = esd::size_pad(hbm, &plan);
    let r = reference::size_reference(N, I_UNIT);
    let tc = reference::box_tempco(|t| r.current(t), -40.0, 125.0);
    let tc_ptat = reference::box_tempco(|t| r.ptat_only_current(t), -40.0, 125.0);
    let gm_id = 2.0 / MIRROR_VOV;
    let wl = reference::mirror_area(PMOS_AVT, PMOS_ABETA, gm_id, MIRROR_3SIGMA_TARGET);
    let w_l = reference::w_over_l(I_UNIT, reference::hv_pmos_kp(), MIRROR_VOV);
    let mirror_l = (wl / w_l).sqrt();
    let mirror_w = w_l * mirror_l;
    // Quiescent: two core branches of one unit each, a self-bias/start-up leg and the cascode
    // bias leg of half a unit each.
    let iq = 2.0 * I_UNIT + 0.5 * I_UNIT + 0.5 * I_UNIT;
    // Mirror devices: 2 core + 8 branches, each with a cascode of the same size.
    let mirror_devices = 20.0;
    let gate_area = mirror_devices * wl;
    let t_start = reference::startup_time(gate_area, 1.5, I_UNIT);
    // Area: resistors (R1 once, R2 twice) + mirror gates + 9 npn of ~30 µm² each (ring included),
    // times 2.5 for spacing, dummies, rings and wiring.
    let res_area = RPPD_W_UM
        * (reference::rppd_length(r.r1, RPPD_W_UM) + 2.0 * reference::rppd_length(r.r2, RPPD_W_UM));
    let area_um2 = 2.5 * (res_area + gate_area + 9.0 * 30.0);
    // Latch-up of the pad cell's own primary diodes (src/hand/latchup.rs, sim/pad33/latchup.sp).
    let cell = pad::SIGNED_OFF;
    let (n, p) = cell.primaries();
    let mut latchup = latchup::latchup_report(&n, &p);
    latchup["cell_spacing_um"] = json!(cell.spacing as f64 / 1000.0);
    // The IR drop along pad33's rail clamp at the pulse (src/prim/clamp_mos/feed.rs): its rails
    // as drawn today (Metal2 + Metal3, fed from one end) and with the strap mesh, at the tester's
    // 1.48 A (the whole pulse through the clamp: the bound).
    let clamp = pad::signed_off_clamp(false);
    let drop = clamp.feed_drop_at(crate::tech::pulse::JS001_2KV_IPK_MAX);
    json!({
        "clamp_feed": {
            "i_rail": drop.i_rail, "rail_plain_v": drop.rail_plain, "rail_mesh_v": drop.rail_mesh,
            "column_v": drop.column, "total_plain_v": drop.total(false), "total_mesh_v": drop.total(true),
            "strap_w_um": clamp.strap_w().map(|w| w as f64 / 1000.0),
        },
        "esd": {
            "hbm_v": HBM_V, "hbm_r": hbm.r, "hbm_c": hbm.c, "hbm_l": hbm.l,
            "i_peak": pad.i_peak, "t_peak": hbm.peak_time(),
            "primary_fingers": pad.diode_fingers, "primary_w_um": PRIMARY_W_UM, "primary_l_um": PRIMARY_L_UM,
            "primary_area_um2": pad.diode_area_um2,
            "primary_rs": esd::DIODEVDD.series_resistance(pad.diode_area_um2),
            "vf_primary": pad.vf_primary,
            "r_secondary": pad.r_secondary, "i_secondary": pad.i_secondary, "vf_secondary": pad.vf_secondary,
            "secondary_area_um2": SECONDARY_AREA_UM2,
            "v_rail": pad.v_rail, "clamp_w": pad.clamp_w, "clamp_l": CLAMP_L,
            "clamp_current_per_m": esd::hv_nmos_sat_current_per_m(pad.v_rail, CLAMP_L),
            "v_gate": pad.v_gate, "gate_max": GATE_MAX,
            // The smoke bench's DUT (tests/cases/pad_ndiode_smoke.json): 4 n+ fingers of 2 x 10 µm.
            "smoke_leak_125c": esd::DANTENNA.reverse_current(4, 3.3, 125.0),
            "smoke_cap_0v": esd::DANTENNA.capacitance(4, 2.0, 10.0),
            // The pad as sized: primary n+ and p+ diodes, one secondary diode of each kind.
            "pad_leak_125c": esd::DANTENNA.reverse_current(pad.diode_fingers + 1, 3.3, 125.0)
                + esd::DPANTENNA.reverse_current(pad.diode_fingers + 1, 3.3, 125.0),
            "pad_cap_0v": esd::DANTENNA.capacitance(pad.diode_fingers, PRIMARY_W_UM, PRIMARY_L_UM)
                + esd::DPANTENNA.capacitance(pad.diode_fingers, PRIMARY_W_UM, PRIMARY_L_UM)
                + esd::DANTENNA.capacitance(1, 1.0, SECONDARY_AREA_UM2)
                + esd::DPANTENNA.capacitance(1, 1.0, SECONDARY_AREA_UM2),
        },
        "reference": {
            "n": N, "i_unit": I_UNIT, "i_ptat": r.i_ptat, "i_ctat": r.i_ctat,
            "delta_vbe": reference::delta_vbe(N, 27.0), "vbe0": r.vbe0, "npn_is": reference::npn_is(),
            "r1": r.r1, "r2": r.r2,
            "r1_l_um": reference::rppd_length(r.r1, RPPD_W_UM), "r2_l_um": reference::rppd_length(r.r2, RPPD_W_UM),
            "rppd_w_um": RPPD_W_UM,
            "tempco_ppm": tc, "tempco_ptat_only_ppm": tc_ptat,
            "mirror_gm_id": gm_id, "mirror_wl_um2": wl, "mirror_w_um": mirror_w, "mirror_l_um": mirror_l,
            "mirror_3sigma": 3.0 * reference::mirror_sigma(PMOS_AVT, PMOS_ABETA, gm_id, wl),
            // The cascode's gate sits at VBE + VCB + VGS(cascode); its source, the collector,
            // at VBE + VCB, so VCE = VBE + VCB whatever the supply does.
            "npn_vce": r.vbe0 + NPN_VCB, "npn_vcb": NPN_VCB,
            "quiescent": iq,
            "startup_time": t_start, "mirror_gate_area_um2": gate_area,
            "line_sensitivity": reference::cascoded_line_sensitivity(mirror_l, MIRROR_VOV),
            "line_sensitivity_uncascoded": reference::simple_line_sensitivity(mirror_l),
            "area_um2": area_um2, "resistor_area_um2": res_area,
        },
        "core_mismatch": core_mismatch(&mismatch::signed_off()),
        "latchup": latchup,
        // The kit figures the ESD benches hold their measured peaks against (tech::pulse).
        "pulse": {
            "js001_2kv_ipk_max": crate::tech::pulse::JS001_2KV_IPK_MAX,
            "kit_diode_a_per_um": crate::tech::pulse::KIT_DIODE_A_PER_UM,
            "kit_clamp_a_per_um": crate::tech::pulse::KIT_CLAMP_A_PER_UM,
            "kit_diode_bv": crate::tech::pulse::KIT_DIODE_BV,
        },
        "taps": {
            // The planned primary n+ diode at the minimum finger-to-tie gap (0.22 µm, 0.3 µm ties).
            "primary_substrate_r": taps::finger_diode_substrate_r(pad.diode_fingers, PRIMARY_W_UM, PRIMARY_L_UM, 0.22, 0.3),
            "sub_rho_ohm_m": taps::SUB_RHO_OHM_M, "contact_ohm": taps::CONTACT_OHM, "nwell_rsh_assumed": taps::NWELL_RSH_ASSUMED,
        }
    })
}

/// The core's mismatch budget of the signed-off ref8 (src/hand/mismatch.rs): σ of a branch's
/// absolute current per source (relative), and the Q1 units (Q2 = 8 Q1) that would bring the core
/// to the issue-15 budget (`core_sigma_budget`: every branch of 64 runs within 10 µA ± 15 % with
/// 0.3 µA to spare at nominal extremes of 9.1 and 10.9 µA, the core's extreme over 64 runs 2.4 σ).
pub fn core_mismatch(c: &mismatch::Core) -> Value {
    let s = c.sigma();
    let budget = mismatch::core_budget(9.1e-6, 10.9e-6, 8.5e-6, 11.5e-6, 0.3e-6, 2.4);
    json!({
        "q1_units": c.q1_units, "q2_units": c.q2_units, "r1": c.r1, "r2": c.r2, "i_ptat": c.i_ptat,
        "mn_gm_id": c.mn_gm_id, "mp_gm_id": c.mp_gm_id,
        "sigma_npn": s.npn, "sigma_resistors": s.resistors, "sigma_mn_pair": s.mn_pair,
        "sigma_feed": s.feed, "sigma_core": s.core, "sigma_branch_unit": s.branch_unit,
        "sigma_total": s.total, "core_sigma_budget": budget,
        "q1_units_for_budget": c.q1_units_for(c.q2_units / c.q1_units, budget, 32),
    })
}
