//! What `olguard gen` does, as a library function the tests call too: build a primitive or a
//! block from a preset or a parameter file, check it, draw it, and render every view in memory. Only a
//! cell that passed every check reaches `write`, so a refused set writes nothing and creates
//! no directory.

use crate::geom::Layout;
use crate::netlist::Subckt;
use crate::params::ParamError;
use crate::prim::{self, Preset, Primitive};
use std::path::Path;

/// Where a generator's parameters come from.
#[derive(Clone, Copy, Debug)]
pub enum Source<'a> {
    /// A primitive's `--preset min` or `max`.
    Preset(Preset),
    /// A block's signed-off cell (`--preset default`).
    Default,
    /// One of a block's other signed-off cells (`--preset hbm1k`: pad33 at another HBM rating).
    Named(&'a str),
    /// The text of a JSON parameter file (lengths in µm).
    Json(&'a str),
}

/// Every view of one generated cell, in memory.
#[derive(Debug)]
pub struct Views {
    pub cell: String,
    pub area_um2: f64,
    pub gds: Vec<u8>,
    pub cdl: String,
    pub spice: String,
    pub lef: String,
    pub layout: Layout,
    pub schematic: Subckt,
    /// The primitive's own bound of the elements drawn (`Primitive::shapes_bound`).
    pub shapes_bound: u64,
    /// With `unchecked`: the rule the parameters break (the views are made anyway).
    pub broken_rule: Option<String>,
}

/// A refusal in the user's terms: a block's keys carry the block's name (`pad33.primary_w`),
/// as the user would write them in the block's parameter file; a primitive's are its own.
fn refusal(name: &str, e: ParamError) -> String {
    if crate::blocks::entry(name).is_none() {
        return e.to_string();
    }
    let param = if e.param.starts_with('(') {
        format!("{name} {}", e.param)
    } else {
        format!("{name}.{}", e.param)
    };
    ParamError { param, ..e }.to_string()
}

/// Whether `name` is a generator the CLI knows (a primitive or a block).
pub fn known(name: &str) -> bool {
    crate::blocks::entry(name).is_some() || prim::REGISTRY.iter().any(|e| e.name == name)
}

/// Why `name` is no generator: what the user can type instead.
pub fn unknown(name: &str) -> String {
    format!(
        "no primitive or block is called `{name}` (`olguard list` prints the primitives, \
         `olguard list --blocks` the blocks)"
    )
}

/// Whether `src` is the kind of parameters `name` takes: `--preset min|max` for a primitive,
/// `--preset default` for a block, `--params` for both (a usage error otherwise).
pub fn source_fits(name: &str, src: Source) -> Result<(), String> {
    match (crate::blocks::entry(name), src) {
        (Some(_), Source::Preset(_)) => Err(format!(
            "{name} is a block: it takes --preset default (its signed-off cell) or --params"
        )),
        (None, Source::Default | Source::Named(_)) => Err(format!(
            "{name} is a primitive: it takes --preset min or max, or --params"
        )),
        (Some(b), Source::Named(p)) if !b.presets.contains(&p) => Err(format!(
            "{name} has no preset {p}: it takes --preset default{}, or --params",
            b.presets
                .iter()
                .map(|n| format!(", {n}"))
                .collect::<String>()
        )),
        _ => Ok(()),
    }
}

/// The generator `name` (a primitive or a block) with its parameters from `src`, not yet checked.
pub fn build(name: &str, src: Source) -> Result<Box<dyn Primitive>, String> {
    if !known(name) {
        return Err(unknown(name));
    }
    source_fits(name, src)?;
    let json = |text: &str| crate::params::parse_json(text);
    match (crate::blocks::entry(name), src) {
        (Some(b), Source::Json(text)) => (b.from_json)(&json(text)?).map_err(|e| refusal(name, e)),
        (Some(b), Source::Named(p)) => {
            (b.preset)(p).ok_or_else(|| format!("{name} has no preset {p}"))
        }
        (Some(b), _) => Ok((b.default)()),
        (None, Source::Json(text)) => {
            prim::from_json(name, &json(text)?).map_err(|e| refusal(name, e))
        }
        (None, Source::Preset(p)) => prim::preset(name, p),
        (None, Source::Default | Source::Named(_)) => unreachable!("source_fits refuses it"),
    }
}

/// Builds, checks, draws and renders generator `name` (a primitive or a block). `unchecked` skips the design-rule check
/// only (it exists to plant DRC faults); types, bounds, the shape budget and the cell edge are
/// always enforced.
pub fn generate(name: &str, src: Source, unchecked: bool) -> Result<Views, String> {
    let refuse = |e: ParamError| refusal(name, e);
    let p = build(name, src)?;
    if let Err(e) = p.check_drawable() {
        // A block whose parts are drawable but whose floorplan fails (`(floorplan)`): a rule a
        // part breaks is the better reason, since the floorplan failed because of it.
        let parts_drawable = e.param.starts_with('(') && crate::blocks::entry(name).is_some();
        if parts_drawable && !unchecked && prim::check_budget(p.as_ref()).is_ok() {
            p.check().map_err(refuse)?;
        }
        return Err(refuse(e));
    }
    // Before `check`: a block's check draws its parts.
    prim::check_budget(p.as_ref()).map_err(refuse)?;
    let broken_rule = match p.check() {
        Ok(()) => None,
        Err(e) if unchecked => Some(refuse(e)),
        Err(e) => return Err(refuse(e)),
    };
    let schematic = p.schematic();
    prim::check_ports(&schematic).map_err(refuse)?;
    let layout = at_origin(p.layout());
    prim::check_extent(&layout).map_err(refuse)?;
    let mut gds = vec![];
    crate::io::gds::library("olguard", &[&layout])
        .write(&mut gds)
        .map_err(|e| match e {
            gds21::GdsError::Str(s) => format!("rendering the GDS of {}: {s}", layout.name),
            _ => format!(
                "rendering the GDS of {}: the GDS writer refused the cell (a record too long?)",
                layout.name
            ),
        })?;
    Ok(Views {
        cell: p.cell_name(),
        area_um2: layout.area_um2(),
        gds,
        cdl: schematic.cdl(),
        spice: schematic.spice(),
        // Blocks place their primitives by reference: the LEF's obstructions need every shape.
        lef: crate::io::lef::to_string(&layout.flattened(), &schematic.ports)?,
        layout,
        schematic,
        shapes_bound: p.shapes_bound(),
        broken_rule,
    })
}

/// The layout moved so that its lower-left corner is at (0, 0): the one place every cell's GDS
/// and LEF get their common origin (a LEF placement point is the box's lower-left corner, and a
/// GDS reference places the structure's (0, 0); they agree only if the two coincide).
pub fn at_origin(layout: Layout) -> Layout {
    match layout.bbox() {
        Some(b) if (b.x0, b.y0) != (0, 0) => {
            let mut l = Layout::new(&layout.name);
            l.place(&layout, -b.x0, -b.y0);
            l
        }
        _ => layout,
    }
}

/// Writes DIR/CELL.gds, .cdl, .spice and .lef as one set (`outdir`: a reader never sees views
/// of two runs mixed, and a failed write leaves nothing behind).
pub fn write(v: &Views, out: &Path) -> Result<(), String> {
    let files: [(&str, &[u8]); 4] = [
        ("gds", &v.gds),
        ("cdl", v.cdl.as_bytes()),
        ("spice", v.spice.as_bytes()),
        ("lef", v.lef.as_bytes()),
    ];
    crate::outdir::write(out, &v.cell, &files)
}
