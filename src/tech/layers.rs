//! SG13G2 GDS layer/datatype pairs, from the kit's `sg13g2.lyp`.

/// A GDS layer and datatype.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn l(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

pub const ACTIV: Layer = l(1, 0);
pub const GATPOLY: Layer = l(5, 0);
pub const CONT: Layer = l(6, 0);
pub const PSD: Layer = l(14, 0);
pub const NWELL: Layer = l(31, 0);
pub const NWELL_TEXT: Layer = l(31, 25);
pub const THICKGATEOX: Layer = l(44, 0);
pub const SALBLOCK: Layer = l(28, 0);
pub const METAL1: Layer = l(8, 0);
pub const METAL1_PIN: Layer = l(8, 2);
/// Only the x/25 text purpose names nets for the kit's LVS.
pub const METAL1_TEXT: Layer = l(8, 25);
pub const VIA1: Layer = l(19, 0);
pub const METAL2: Layer = l(10, 0);
pub const METAL2_PIN: Layer = l(10, 2);
pub const METAL2_TEXT: Layer = l(10, 25);
pub const VIA2: Layer = l(29, 0);
pub const METAL3: Layer = l(30, 0);
pub const METAL3_PIN: Layer = l(30, 2);
pub const METAL3_TEXT: Layer = l(30, 25);
pub const VIA3: Layer = l(49, 0);
pub const METAL4: Layer = l(50, 0);
pub const METAL4_PIN: Layer = l(50, 2);
pub const METAL4_TEXT: Layer = l(50, 25);
pub const VIA4: Layer = l(66, 0);
pub const METAL5: Layer = l(67, 0);
pub const METAL5_PIN: Layer = l(67, 2);
pub const METAL5_TEXT: Layer = l(67, 25);
pub const TOPVIA1: Layer = l(125, 0);
pub const TOPMETAL1: Layer = l(126, 0);
pub const TOPMETAL1_PIN: Layer = l(126, 2);
pub const TOPMETAL1_TEXT: Layer = l(126, 25);
pub const TOPVIA2: Layer = l(133, 0);
pub const TOPMETAL2: Layer = l(134, 0);
pub const TOPMETAL2_PIN: Layer = l(134, 2);
pub const TOPMETAL2_TEXT: Layer = l(134, 25);
/// HBT layers (npn13G2): emitter window, Activ mask, nSD block, device marker.
pub const EMWIND: Layer = l(33, 0);
pub const ACTIV_MASK: Layer = l(1, 20);
pub const NSD_BLOCK: Layer = l(7, 21);
pub const TRANS: Layer = l(26, 0);
pub const POLYRES: Layer = l(128, 0);
pub const EXTBLOCK: Layer = l(111, 0);
pub const RECOG_DIODE: Layer = l(99, 31);
pub const TEXT: Layer = l(63, 0);

/// The metal stack the generators route on, with its pin and text purposes: Metal1..Metal5 and
/// the two thick top metals (TopMetal1 2 µm, TopMetal2 3 µm thick: the rails and pad plates of
/// an ESD path).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Metal {
    M1,
    M2,
    M3,
    M4,
    M5,
    TM1,
    TM2,
}

impl Metal {
    /// Every routing metal, bottom up.
    pub const ALL: [Metal; 7] = [
        Metal::M1,
        Metal::M2,
        Metal::M3,
        Metal::M4,
        Metal::M5,
        Metal::TM1,
        Metal::TM2,
    ];

    pub fn drawing(self) -> Layer {
        match self {
            Metal::M1 => METAL1,
            Metal::M2 => METAL2,
            Metal::M3 => METAL3,
            Metal::M4 => METAL4,
            Metal::M5 => METAL5,
            Metal::TM1 => TOPMETAL1,
            Metal::TM2 => TOPMETAL2,
        }
    }
    pub fn pin(self) -> Layer {
        match self {
            Metal::M1 => METAL1_PIN,
            Metal::M2 => METAL2_PIN,
            Metal::M3 => METAL3_PIN,
            Metal::M4 => METAL4_PIN,
            Metal::M5 => METAL5_PIN,
            Metal::TM1 => TOPMETAL1_PIN,
            Metal::TM2 => TOPMETAL2_PIN,
        }
    }
    pub fn text(self) -> Layer {
        match self {
            Metal::M1 => METAL1_TEXT,
            Metal::M2 => METAL2_TEXT,
            Metal::M3 => METAL3_TEXT,
            Metal::M4 => METAL4_TEXT,
            Metal::M5 => METAL5_TEXT,
            Metal::TM1 => TOPMETAL1_TEXT,
            Metal::TM2 => TOPMETAL2_TEXT,
        }
    }
    /// The kit's layer name (LEF, ITF).
    pub fn name(self) -> &'static str {
        match self {
            Metal::M1 => "Metal1",
            Metal::M2 => "Metal2",
            Metal::M3 => "Metal3",
            Metal::M4 => "Metal4",
            Metal::M5 => "Metal5",
            Metal::TM1 => "TopMetal1",
            Metal::TM2 => "TopMetal2",
        }
    }
    /// Index from 1 (Metal1) up.
    pub fn level(self) -> usize {
        self as usize + 1
    }
    /// The metal above, if any.
    pub fn up(self) -> Option<Metal> {
        Metal::ALL.get(self.level()).copied()
    }
    /// The via layer from this metal to the one above.
    pub fn via_up(self) -> Option<Layer> {
        match self {
            Metal::M1 => Some(VIA1),
            Metal::M2 => Some(VIA2),
            Metal::M3 => Some(VIA3),
            Metal::M4 => Some(VIA4),
            Metal::M5 => Some(TOPVIA1),
            Metal::TM1 => Some(TOPVIA2),
            Metal::TM2 => None,
        }
    }
    /// Smallest width of a line on this metal (M1.a, Mn.a, TM1.a, TM2.a).
    pub fn min_width(self) -> super::Nm {
        use super::rules::*;
        match self {
            Metal::M1 => M1_a,
            Metal::TM1 => TM1_a,
            Metal::TM2 => TM2_a,
            _ => Mn_a,
        }
    }
    /// The cut from this metal to the one above: its size, its space, and the enclosure both
    /// metals keep around it (the larger of the two endcap rules), or None at the top.
    pub fn cut_up(self) -> Option<(super::Nm, super::Nm, super::Nm)> {
        use super::rules::*;
        match self {
            Metal::M1 => Some((V1_a, V1_b1, V1_c1.max(Vn_c1))),
            Metal::M2 | Metal::M3 | Metal::M4 => Some((Vn_a, Vn_b1, V1_c1.max(Vn_c1))),
            Metal::M5 => Some((TV1_a, TV1_b, TV1_c.max(TV1_d))),
            Metal::TM1 => Some((TV2_a, TV2_b, TV2_c.max(TV2_d))),
            Metal::TM2 => None,
        }
    }
}
