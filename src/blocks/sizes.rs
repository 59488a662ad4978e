//! The size records every block's fields are made of: one per kind of part, shared by the
//! blocks so that a MOS, a diode or a resistor is sized the same way wherever it sits.

use crate::netlist::MosModel;
use crate::prim::{MosArray, RppdString};
use crate::tech::Nm;

/// A MOS finger array: `rows` rows of `nf` fingers of `wf` x `l` each.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosSize {
    pub nf: u32,
    pub wf: Nm,
    pub l: Nm,
    pub rows: u32,
}

impl MosSize {
    /// One row of `nf` fingers.
    pub const fn row(nf: u32, wf: Nm, l: Nm) -> MosSize {
        MosSize { nf, wf, l, rows: 1 }
    }
    /// `nf` fingers in one row, or, when an even count would make that row more than twice as
    /// wide as tall, two rows of half the fingers (the same device, folded into a squarer box).
    pub const fn folded(nf: u32, wf: Nm, l: Nm) -> MosSize {
        let row = nf as Nm * (l + crate::prim::mos_row::SD_W);
        if nf.is_multiple_of(2) && row > 2 * (wf + 4_000) {
            MosSize {
                nf: nf / 2,
                wf,
                l,
                rows: 2,
            }
        } else {
            MosSize::row(nf, wf, l)
        }
    }
    /// Fingers in all rows.
    pub fn fingers(&self) -> u32 {
        self.nf * self.rows
    }
    /// The array of this size (no dummies, standard tracks).
    pub fn array(&self, model: MosModel) -> MosArray {
        MosArray::plain(model, self.nf, self.wf, self.l, self.rows)
    }
}

/// A finger diode's size: `fingers` junctions of `w` x `l`, ties `tap_w` wide.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DiodeSize {
    pub fingers: u32,
    pub w: Nm,
    pub l: Nm,
    pub tap_w: Nm,
}

/// An rppd string: `segments` in series, each `w` x `l`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResSize {
    pub segments: u32,
    pub w: Nm,
    pub l: Nm,
}

impl ResSize {
    /// The string of this size on bulk `bulk`, without dummies or its own tie ring (the
    /// block's ties and rings hold it).
    pub fn string(&self, bulk: &str) -> RppdString {
        RppdString {
            segments: self.segments,
            w: self.w,
            l: self.l,
            dummies: 0,
            taps: false,
            bulk: bulk.into(),
            ..RppdString::preset(crate::prim::Preset::Min)
        }
    }
}

/// A rail clamp: `rows` rows of `nf` fingers of `wf` x `l`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ClampSize {
    pub nf: u32,
    pub wf: Nm,
    pub l: Nm,
    pub rows: u32,
    /// Rails stacked to Metal5 under a TopMetal1 strap mesh (`ClampMos::strap_mesh`).
    pub strap_mesh: bool,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_long_even_row_folds_in_two_and_keeps_its_fingers() {
        let s = MosSize::folded(6, 12_000, 10_000);
        assert_eq!((s.nf, s.rows, s.fingers()), (3, 2, 6));
        assert_eq!(
            MosSize::folded(15, 10_000, 400).rows,
            1,
            "odd counts stay in one row"
        );
        assert_eq!(MosSize::folded(2, 5_000, 450).rows, 1, "short rows stay");
    }
}
