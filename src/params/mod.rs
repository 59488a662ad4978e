//! Parameter tables: the one way a primitive or a block reads its JSON parameters.
//!
//! A generator declares a table, one `Param` a key: its kind (length in µm on the 5 nm grid,
//! count, real number, flag, net name, list of counts), its bounds, whether it is required or
//! what it defaults to, and why the upper bound is where it is. `Params::parse(TABLE, json)`
//! then refuses, before anything is drawn and with the parameter, the value, the bound and its
//! reason in the message:
//! - a file that is not a JSON object, a key the table does not know (a misspelt key would
//!   otherwise be ignored), a required key that is missing;
//! - a value of the wrong type (`"rows": "2"`, `"cascode": "yes"`), a non-integer where a count
//!   is meant (`2.5` in a list of ratios), a length off the grid, NaN or infinity;
//! - anything below the table's floor or above its ceiling.
//!
//! The floors are the types' own (a length is positive, a count at least 1 or 0); the design
//! rules' minima stay in each generator's `check`, which names the rule. The ceilings keep
//! generation bounded. Two guards then bound what the fields do together: `MAX_SHAPES` against
//! `Primitive::shapes_bound` (computed from the fields, before drawing) and `MAX_EDGE` against
//! the drawn cell's box (before a byte is written). No accepted set can exhaust memory or time.
//!
//! A block declares its parameters the same way:
//! ```
//! use olguard::params::{Param, Params};
//! const TABLE: &[Param] = &[
//!     Param::count("fingers", 1, 64, "largest clamp the pad is sized for"),
//!     Param::len("w"),
//!     Param::flag("outer_ring"),
//!     Param::net("vdd").or_net("VDD"),
//! ];
//! let p = Params::parse(TABLE, &serde_json::json!({"fingers": 4, "w": 2.5})).unwrap();
//! assert_eq!((p.count("fingers"), p.len("w"), p.flag("outer_ring")), (4, 2_500, false));
//! assert_eq!(p.net("vdd"), "VDD");
//! let e = Params::parse(TABLE, &serde_json::json!({"fingers": "4", "w": 2.5})).unwrap_err();
//! assert_eq!(e.param, "fingers");
//! ```

use crate::tech::{fmt_um, um_to_nm, Nm, GRID};
use serde_json::Value;
use std::fmt;

mod json;

/// Largest cell edge the flow is meant for: 2 mm (the pad cell is about 0.1 mm; a whole
/// 1.5 mm pad frame fits). Every length parameter is capped here, and so is the drawn cell.
pub const MAX_EDGE: Nm = 2_000_000;
/// Ceiling of every length parameter: no single length can exceed the largest cell edge.
pub const MAX_LEN: Nm = MAX_EDGE;
/// Why a length stops at `MAX_LEN`.
pub const EDGE_REASON: &str =
    "no length may exceed the largest cell edge the flow is meant for (2 mm)";
/// Most GDS elements one cell may have: about 0.3 s and 150 MB of peak memory to draw and
/// write (measured: 0.55 µs and about 200 bytes an element), 14 times the largest preset.
pub const MAX_SHAPES: u64 = 500_000;
/// Longest net name: a GDS text and a SPICE node name, well within both formats' limits.
pub const MAX_NET_CHARS: usize = 32;

/// A parameter that breaks a rule or a bound: which parameter, which rule, and why.
#[derive(Debug, Clone, PartialEq)]
pub struct ParamError {
    pub param: String,
    pub rule: String,
    pub msg: String,
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "parameter `{}` breaks {}: {}",
            self.param, self.rule, self.msg
        )
    }
}

fn err(param: &str, rule: impl Into<String>, msg: impl Into<String>) -> ParamError {
    ParamError {
        param: param.into(),
        rule: rule.into(),
        msg: msg.into(),
    }
}

pub use json::parse_json;

/// What a parameter is, with its bounds (lengths in nm).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Len {
        min: Nm,
        max: Nm,
    },
    Count {
        min: i64,
        max: i64,
    },
    Real {
        min: f64,
        max: f64,
    },
    Flag,
    Net,
    Counts {
        min: i64,
        max: i64,
        len: (usize, usize),
    },
}

/// What an absent key means.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Default {
    Required,
    /// The generator derives it from the other fields (`Params::opt_len`).
    Derived,
    Len(Nm),
    Count(i64),
    Real(f64),
    Flag(bool),
    Net(&'static str),
}

/// One row of a parameter table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Param {
    pub key: &'static str,
    pub kind: Kind,
    pub default: Default,
    /// Why the ceiling is where it is.
    pub reason: &'static str,
}

impl Param {
    /// A required length in µm, from one grid step to the largest cell edge.
    pub const fn len(key: &'static str) -> Param {
        Param::len_max(key, MAX_LEN, EDGE_REASON)
    }
    /// A required length in µm, from one grid step to `max` nm.
    pub const fn len_max(key: &'static str, max: Nm, reason: &'static str) -> Param {
        Param::new(key, Kind::Len { min: GRID, max }, reason)
    }
    /// A required count from `min` to `max`.
    pub const fn count(key: &'static str, min: i64, max: i64, reason: &'static str) -> Param {
        Param::new(key, Kind::Count { min, max }, reason)
    }
    /// A required real number from `min` to `max`.
    pub const fn real(key: &'static str, min: f64, max: f64, reason: &'static str) -> Param {
        Param::new(key, Kind::Real { min, max }, reason)
    }
    /// A flag, false unless given.
    pub const fn flag(key: &'static str) -> Param {
        Param::new(key, Kind::Flag, "").or(Default::Flag(false))
    }
    /// A required net name.
    pub const fn net(key: &'static str) -> Param {
        Param::new(key, Kind::Net, "")
    }
    /// A required list of counts, each from `min` to `max`, `len.0` to `len.1` of them.
    pub const fn counts(
        key: &'static str,
        min: i64,
        max: i64,
        len: (usize, usize),
        reason: &'static str,
    ) -> Param {
        Param::new(key, Kind::Counts { min, max, len }, reason)
    }
    const fn new(key: &'static str, kind: Kind, reason: &'static str) -> Param {
        Param {
            key,
            kind,
            default: Default::Required,
            reason,
        }
    }
    /// The same parameter, optional with `default`.
    pub const fn or(self, default: Default) -> Param {
        Param { default, ..self }
    }
    pub const fn or_net(self, net: &'static str) -> Param {
        self.or(Default::Net(net))
    }

    /// One line for `olguard params`: key, kind and bounds, default, reason of the ceiling.
    pub fn describe(&self) -> String {
        let default = match self.default {
            Default::Required => "required".to_string(),
            Default::Derived => "default: derived from the rules".into(),
            Default::Len(x) => format!("default {} µm", fmt_um(x)),
            Default::Count(x) => format!("default {x}"),
            Default::Real(x) => format!("default {x}"),
            Default::Flag(x) => format!("default {x}"),
            Default::Net(x) => format!("default {x}"),
        };
        let reason = if self.reason.is_empty() {
            String::new()
        } else {
            format!("; ceiling: {}", self.reason)
        };
        format!("{}: {}; {default}{reason}", self.key, kind_name(&self.kind))
    }
}

/// A parsed value.
#[derive(Clone, Debug, PartialEq)]
enum Got {
    Len(Nm),
    Int(i64),
    Real(f64),
    Flag(bool),
    Net(String),
    Ints(Vec<i64>),
    Absent,
}

/// Parameters read against a table: every value typed and within its bounds.
#[derive(Clone, Debug)]
pub struct Params {
    vals: Vec<(&'static str, Got)>,
}

/// A JSON value as the error shows it (clipped: a refused value may be huge).
fn show(v: &Value) -> String {
    let s = v.to_string();
    if s.chars().count() > 40 {
        format!("{}…", s.chars().take(40).collect::<String>())
    } else {
        s
    }
}

fn kind_name(k: &Kind) -> String {
    match k {
        Kind::Len { min, max } => {
            format!("a length in µm from {} to {}", fmt_um(*min), fmt_um(*max))
        }
        Kind::Count { min, max } => format!("a count from {min} to {max}"),
        Kind::Real { min, max } => format!("a number from {min} to {max}"),
        Kind::Flag => "true or false".into(),
        Kind::Net => {
            format!("a net name (a letter, then letters, digits or _, at most {MAX_NET_CHARS})")
        }
        Kind::Counts { min, max, len } => format!(
            "a list of {} to {} counts, each from {min} to {max}",
            len.0, len.1
        ),
    }
}

/// Refuses `x` (shown as `shown`) outside [min, max], naming the bound and its reason.
fn bounded<T: PartialOrd + fmt::Display>(
    p: &Param,
    key: &str,
    x: T,
    min: T,
    max: T,
    shown: &str,
    unit: &str,
) -> Result<(), ParamError> {
    let rule = format!("its bounds ({})", kind_name(&p.kind));
    if x < min {
        Err(err(
            key,
            rule,
            format!("{shown} is below the minimum {min}{unit}"),
        ))
    } else if x > max {
        Err(err(
            key,
            rule,
            format!("{shown} is above the maximum {max}{unit}: {}", p.reason),
        ))
    } else {
        Ok(())
    }
}

fn wrong_type(p: &Param, key: &str, v: &Value) -> ParamError {
    err(
        key,
        format!("its type ({})", kind_name(&p.kind)),
        format!("got {}", show(v)),
    )
}

/// An integer within [min, max], refusing fractions, strings and the like.
fn int(p: &Param, key: &str, v: &Value, min: i64, max: i64) -> Result<i64, ParamError> {
    let n = match (v.as_i64(), v.as_u64(), v.as_f64()) {
        (Some(n), _, _) => n,
        // Beyond i64 but a whole number: above any ceiling.
        (None, Some(_), _) => i64::MAX,
        (None, None, Some(x)) if x.fract() == 0.0 && x.abs() > 9e18 => x.signum() as i64 * i64::MAX,
        (None, None, Some(_)) => {
            return Err(err(
                key,
                format!("its type ({})", kind_name(&p.kind)),
                format!(
                    "{} is not an integer (counts have no decimal point)",
                    show(v)
                ),
            ))
        }
        _ => return Err(wrong_type(p, key, v)),
    };
    bounded(p, key, n, min, max, &show(v), "")?;
    Ok(n)
}

fn parse_one(p: &Param, v: &Value) -> Result<Got, ParamError> {
    let key = p.key;
    Ok(match p.kind {
        Kind::Len { min, max } => {
            let x = v.as_f64().ok_or_else(|| wrong_type(p, key, v))?;
            if !x.is_finite() {
                return Err(wrong_type(p, key, v));
            }
            let (lo, hi) = (min as f64 / 1000.0, max as f64 / 1000.0);
            bounded(p, key, x, lo, hi, &format!("{} µm", show(v)), " µm")?;
            Got::Len(um_to_nm(x).ok_or_else(|| {
                err(
                    key,
                    "grid (0.005 µm)",
                    format!("{x} µm is off the 5 nm grid"),
                )
            })?)
        }
        Kind::Count { min, max } => Got::Int(int(p, key, v, min, max)?),
        Kind::Real { min, max } => {
            let x = v.as_f64().ok_or_else(|| wrong_type(p, key, v))?;
            if !x.is_finite() {
                return Err(wrong_type(p, key, v));
            }
            bounded(p, key, x, min, max, &show(v), "")?;
            Got::Real(x)
        }
        Kind::Flag => Got::Flag(v.as_bool().ok_or_else(|| wrong_type(p, key, v))?),
        Kind::Net => {
            let s = v.as_str().ok_or_else(|| wrong_type(p, key, v))?;
            let mut cs = s.chars();
            let ok = cs.next().is_some_and(|c| c.is_ascii_alphabetic())
                && cs.all(|c| c.is_ascii_alphanumeric() || c == '_')
                && s.len() <= MAX_NET_CHARS;
            if !ok {
                return Err(err(
                    key,
                    format!("its type ({})", kind_name(&p.kind)),
                    format!(
                        "got {}: GDS labels and SPICE/CDL node names carry no other characters",
                        show(v)
                    ),
                ));
            }
            Got::Net(s.to_string())
        }
        Kind::Counts { min, max, len } => {
            let a = v.as_array().ok_or_else(|| wrong_type(p, key, v))?;
            bounded(
                p,
                key,
                a.len(),
                len.0,
                len.1,
                &format!("a list of {}", a.len()),
                " items",
            )?;
            let items = a.iter().enumerate();
            Got::Ints(
                items
                    .map(|(i, x)| int(p, &format!("{key}[{i}]"), x, min, max))
                    .collect::<Result<_, _>>()?,
            )
        }
    })
}

impl Params {
    /// Reads `v` against `table`; see the module's documentation for what is refused.
    pub fn parse(table: &[Param], v: &Value) -> Result<Params, ParamError> {
        let obj = v.as_object().ok_or_else(|| {
            err(
                "(file)",
                "parameter file",
                format!("expected a JSON object of parameters, got {}", show(v)),
            )
        })?;
        let keys: Vec<&str> = table.iter().map(|p| p.key).collect();
        // serde_json keeps keys sorted, so the first unknown key reported is always the same.
        if let Some(k) = obj.keys().find(|k| !keys.contains(&k.as_str())) {
            return Err(err(
                k,
                "the parameter table",
                format!("unknown parameter (misspelt?); known: {}", keys.join(", ")),
            ));
        }
        let mut vals = vec![];
        for p in table {
            let got = match (obj.get(p.key), p.default) {
                (Some(v), _) => parse_one(p, v)?,
                (None, Default::Required) => {
                    return Err(err(
                        p.key,
                        "the parameter table",
                        format!("missing; it is {}", kind_name(&p.kind)),
                    ))
                }
                (None, Default::Derived) => Got::Absent,
                (None, Default::Len(x)) => Got::Len(x),
                (None, Default::Count(x)) => Got::Int(x),
                (None, Default::Real(x)) => Got::Real(x),
                (None, Default::Flag(x)) => Got::Flag(x),
                (None, Default::Net(x)) => Got::Net(x.into()),
            };
            vals.push((p.key, got));
        }
        Ok(Params { vals })
    }

    fn get(&self, key: &str) -> &Got {
        // A key outside the table is the generator's own error, not the user's.
        &self
            .vals
            .iter()
            .find(|(k, _)| *k == key)
            .unwrap_or_else(|| panic!("`{key}` is not in the parameter table"))
            .1
    }

    /// A length (nm) that the table gives or defaults; None if absent and derived.
    pub fn opt_len(&self, key: &str) -> Option<Nm> {
        match self.get(key) {
            Got::Len(x) => Some(*x),
            Got::Absent => None,
            g => panic!("`{key}` is {g:?}, not a length"),
        }
    }
    pub fn len(&self, key: &str) -> Nm {
        self.opt_len(key)
            .unwrap_or_else(|| panic!("`{key}` has no default"))
    }
    /// A count; the table's ceiling keeps it within u32.
    pub fn count(&self, key: &str) -> u32 {
        match self.get(key) {
            Got::Int(x) => *x as u32,
            g => panic!("`{key}` is {g:?}, not a count"),
        }
    }
    pub fn real(&self, key: &str) -> f64 {
        match self.get(key) {
            Got::Real(x) => *x,
            g => panic!("`{key}` is {g:?}, not a number"),
        }
    }
    pub fn flag(&self, key: &str) -> bool {
        match self.get(key) {
            Got::Flag(x) => *x,
            g => panic!("`{key}` is {g:?}, not a flag"),
        }
    }
    pub fn net(&self, key: &str) -> String {
        match self.get(key) {
            Got::Net(x) => x.clone(),
            g => panic!("`{key}` is {g:?}, not a net"),
        }
    }
    pub fn counts(&self, key: &str) -> Vec<u32> {
        match self.get(key) {
            Got::Ints(x) => x.iter().map(|&n| n as u32).collect(),
            g => panic!("`{key}` is {g:?}, not a list of counts"),
        }
    }
}

/// A block's table with the signed-off cell's values as defaults: `table` and `flat` (the cell's
/// values, key by key in the table's order) must list the same keys; `who` names the block in the
/// panic that guards their order.
pub fn with_defaults(table: &[Param], flat: &[(&'static str, Default)], who: &str) -> Vec<Param> {
    assert_eq!(
        table.len(),
        flat.len(),
        "{who}: flat() and PARAMS differ in length"
    );
    table
        .iter()
        .zip(flat)
        .map(|(p, (k, d))| {
            assert_eq!(p.key, *k, "{who}::flat is out of step with PARAMS");
            p.or(*d)
        })
        .collect()
}

#[cfg(test)]
mod tests;
