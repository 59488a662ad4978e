//! The pad cell's own inputs to the hand analysis: the primary diodes whose latch-up the
//! analysis tables (`latchup::latchup_report`) and their spacing. They are the signed-off pad33's:
//! `blocks::pad33` builds its default cell from `SIGNED_OFF`, so the report and the cell cannot
//! drift apart, and hand/ never reads a block.

use crate::prim::{ClampMos, DiodePolarity, FingerDiode};
use crate::tech::pulse::Stress;
use crate::tech::Nm;

/// The primary diodes of a pad cell: both of one size, `spacing` apart (the n diode's outer
/// NWell edge to the p diode's outer p+ ring), sized for an HBM rating.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PadInputs {
    pub hbm_v: u32,
    pub fingers: u32,
    pub w: Nm,
    pub l: Nm,
    pub tap_w: Nm,
    pub spacing: Nm,
}

/// The signed-off pad33 (docs/pad33.md, make pad33-sweep).
pub const SIGNED_OFF: PadInputs = PadInputs {
    hbm_v: 2000,
    fingers: 2,
    w: 2_000,
    l: 15_000,
    tap_w: 2_000,
    spacing: 1_000,
};

/// The signed-off pad33's rail clamp: fingers a row, finger width, gate length, rows
/// (`blocks::pad33` builds its default cell's clamp from these).
pub const SIGNED_OFF_CLAMP: (u32, Nm, Nm, u32) = (106, 16_000, 450, 2);

/// That clamp as drawn, sized for the signed-off cell's pulse, with or without the strap mesh.
pub fn signed_off_clamp(strap_mesh: bool) -> ClampMos {
    let (nf, wf, l, rows) = SIGNED_OFF_CLAMP;
    ClampMos {
        nf,
        wf,
        l,
        rows,
        i_pulse_ma: SIGNED_OFF.i_pulse_ma(),
        strap_mesh,
    }
}

impl PadInputs {
    /// The pulse the primary diodes carry (mA).
    pub fn i_pulse_ma(&self) -> u32 {
        Stress::hbm(self.hbm_v as f64).i_pk_ma()
    }
    /// The n+ (VSS -> PAD) and p+ (PAD -> VDD) primary diodes.
    pub fn primaries(&self) -> (FingerDiode, FingerDiode) {
        let d = |pol| {
            FingerDiode::esd(
                pol,
                self.fingers,
                self.w,
                self.l,
                self.tap_w,
                self.i_pulse_ma(),
            )
        };
        (
            d(DiodePolarity::NPlusInPSub),
            d(DiodePolarity::PPlusInNWell),
        )
    }
}
