//! IHP SG13G2 technology: GDS layers and the design rules the generators use.
//!
//! Every rule constant carries the kit's own rule name (`Cnt_a` is rule Cnt.a) and its value in
//! database units (1 nm for lengths, 1 nm² for areas). `tests` check every constant against the
//! kit's rule files, so no rule number is typed anywhere else in the crate.

pub mod itf;
pub mod layers;
pub mod npn13g2;
pub mod pulse;
pub mod rules;

pub use layers::*;
pub use rules::*;

/// Database unit: 1 nm. All coordinates are integers in nm.
pub type Nm = i64;

/// Manufacturing grid of SG13G2 (kit key `grid` = 0.005 µm).
pub const GRID: Nm = 5;

/// Converts µm (as written in parameter files) to nm, refusing values off the 5 nm grid.
pub fn um_to_nm(um: f64) -> Option<Nm> {
    let nm = (um * 1000.0).round();
    if (um * 1000.0 - nm).abs() > 1e-6 || (nm as i64) % GRID != 0 {
        None
    } else {
        Some(nm as i64)
    }
}

/// Formats nm as µm with no trailing zeros (for netlists and cell names).
pub fn fmt_um(nm: Nm) -> String {
    let s = format!("{:.3}", nm as f64 / 1000.0);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}
