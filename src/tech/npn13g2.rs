//! The npn13G2 device core: the shapes inside its TRANS marker, in nm about the emitter centre.
//!
//! The kit's layout rules (§6.1) do not disclose the bipolar rules and ask that nothing but
//! connecting metal be placed in a TRANS region, so the core is drawn exactly as the kit's DRC
//! and LVS decks accept it (studied on the kit's PCell outside this repository, Nx = 1, emitter
//! 0.07 x 0.9 µm, the only size the LVS deck extracts) and kept as its own GDS cell.
//! The TRANS box is the smallest the deck accepts around this core (sides by pSD.d to the
//! collector Activ; its bottom touches the nSD.block, as the kit draws it).

use super::Nm;

/// Emitter window (EmWind 33/0).
pub const EMITTER: [Nm; 4] = [-35, -450, 35, 450];
/// Activ.mask (1/20) outline.
pub const ACTIV_MASK: [(Nm, Nm); 8] = [
    (-235, -830),
    (-445, -620),
    (-925, -620),
    (-925, 980),
    (925, 980),
    (925, -620),
    (445, -620),
    (235, -830),
];
/// Collector Activ strip.
pub const COLLECTOR_ACTIV: [Nm; 4] = [-925, 980, 925, 1280];
/// nSD.block (7/21) outline: the base region.
pub const NSD_BLOCK: [(Nm, Nm); 10] = [
    (-975, -2430),
    (-975, -900),
    (-555, -480),
    (-555, 690),
    (-305, 940),
    (305, 940),
    (555, 690),
    (555, -480),
    (975, -900),
    (975, -2430),
];
/// Contact bars: collector and base.
pub const COLLECTOR_CONT: [Nm; 4] = [-825, 1050, 825, 1210];
pub const BASE_CONT: [Nm; 4] = [-760, -1220, 760, -1060];
/// Metal1: emitter, collector strip, base strip.
pub const EMITTER_M1: [Nm; 4] = [-350, -785, 350, 770];
pub const COLLECTOR_M1: [Nm; 4] = [-925, 1010, 925, 1250];
pub const BASE_M1: [Nm; 4] = [-975, -1260, 975, -1020];
/// Via1 columns (x) and rows (y) joining the emitter Metal1 to the Metal2 plate.
pub const EMITTER_VIA_X: [Nm; 2] = [-300, 110];
pub const EMITTER_VIA_Y: [Nm; 4] = [-720, -310, 100, 510];
/// Metal2 emitter plate and the Metal2 pin the DRC deck looks for (with the text `E`).
pub const EMITTER_M2: [Nm; 4] = [-925, -785, 925, 770];
pub const EMITTER_M2_PIN: [Nm; 4] = [-745, -785, 745, 770];
/// TRANS (26/0) marker, smallest accepted.
pub const TRANS_BOX: [Nm; 4] = [-1105, -2430, 1105, 1460];
/// Device pitch in a row (TRANS boxes 0.79 µm apart), accepted by the full deck.
pub const PITCH: Nm = 3000;
