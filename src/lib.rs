//! olguard: typed layout primitives for IHP SG13G2 that write GDS, CDL/SPICE netlists and LEF,
//! each reporting its area.

pub mod blocks;
pub mod cli;
pub mod geom;
pub mod hand;
pub mod io;
pub mod netlist;
pub mod outdir;
pub mod params;
pub mod prim;
pub mod tech;
