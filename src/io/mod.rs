//! File writers: GDS through gds21, LEF through lef21.

pub mod gds;
pub mod lef;
