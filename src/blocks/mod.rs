//! Blocks: cells composed only of primitives plus routing, each one struct in one file.

pub mod basis;
pub mod pad33;
pub mod place;
pub mod ref8;
pub mod route;
pub mod sizes;

use crate::params::{Param, ParamError};
use crate::prim::Primitive;
use serde_json::Value;

pub use pad33::PadCell;
pub use ref8::RefBlock;

/// One block the CLI knows: its name, its parameter table (every key optional, defaulting to
/// the signed-off cell), its signed-off cell (`--preset default`) and its reader (`--params`).
pub struct Entry {
    pub name: &'static str,
    pub params: fn() -> Vec<Param>,
    pub default: fn() -> Box<dyn Primitive>,
    pub from_json: fn(&Value) -> Result<Box<dyn Primitive>, ParamError>,
    /// Its other signed-off cells by name (`--preset NAME`), beside `default`.
    pub presets: &'static [&'static str],
    pub preset: fn(&str) -> Option<Box<dyn Primitive>>,
}

/// Every block, in the order `olguard list --blocks` prints them.
pub const REGISTRY: &[Entry] = &[
    Entry {
        name: "pad33",
        params: PadCell::params,
        default: || Box::new(PadCell::default_cell()),
        from_json: |v| Ok(Box::new(PadCell::from_json(v)?)),
        presets: &["hbm1k", "hbm4k"],
        preset: |n| PadCell::preset(n).map(|c| Box::new(c) as Box<dyn Primitive>),
    },
    Entry {
        name: "ref8",
        params: RefBlock::params,
        default: || Box::new(RefBlock::default_cell()),
        from_json: |v| Ok(Box::new(RefBlock::from_json(v)?)),
        presets: &[],
        preset: |_| None,
    },
];

/// The registry entry of block `name`, if it is one.
pub fn entry(name: &str) -> Option<&'static Entry> {
    REGISTRY.iter().find(|e| e.name == name)
}

/// A block's signed-off parameter set (`--preset default`).
pub fn default(name: &str) -> Option<Box<dyn Primitive>> {
    entry(name).map(|e| (e.default)())
}

/// A part's refusal in the block's own keys: the part's parameter `p` of the part the block
/// calls `prefix` is the user's key `prefix_p` when the block has that key (`primary` + `w` ->
/// `primary_w`), else the part as a whole (`primary`, for a value the block derives). The
/// part's cell and parameter follow on a second line as detail.
pub(crate) fn part_error(
    table: &[Param],
    prefix: &str,
    part_cell: &str,
    e: ParamError,
) -> ParamError {
    let key = format!("{prefix}_{}", e.param);
    let param = if table.iter().any(|p| p.key == key) {
        key
    } else {
        prefix.to_string()
    };
    ParamError {
        msg: format!(
            "{}\n  (in part {part_cell}, its parameter `{}`)",
            e.msg, e.param
        ),
        param,
        ..e
    }
}

/// `table`'s parameter `from`, renamed `key`, defaulting to the signed-off cell's value.
pub(crate) const fn part(key: &'static str, table: &[Param], from: &str) -> Param {
    let mut i = 0;
    while i < table.len() {
        let (a, b) = (table[i].key.as_bytes(), from.as_bytes());
        let mut same = a.len() == b.len();
        let mut j = 0;
        while same && j < a.len() {
            same = a[j] == b[j];
            j += 1;
        }
        if same {
            return Param {
                key,
                default: crate::params::Default::Derived,
                ..table[i]
            };
        }
        i += 1;
    }
    panic!("no such parameter in the part's table");
}
