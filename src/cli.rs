//! What `olguard gen` does, as a library function the tests call too: build a primitive or a
//! block from a preset or a parameter file, check it, draw it, and render every view in memory. Only a
//! cell that passed every check reaches `write`, so a refused set writes nothing and creates
//! no directory.

use crate::geom::Layout;
use crate::netlist::Subckt;
use crate::prim::{self, Preset, Primitive};
use std::path::{Path, PathBuf};

/// Where a generator's parameters come from.
#[derive(Clone, Copy, Debug)]
pub enum Source<'a> {
    /// A primitive's `--preset min` or `max`.
    Preset(Preset),
    /// A block's signed-off cell (`--preset default`).
    Default,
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

/// The generator `name` (a primitive or a block) with its parameters from `src`, not yet checked.
pub fn build(name: &str, src: Source) -> Result<Box<dyn Primitive>, String> {
    let json = |text: &str| crate::params::parse_json(text);
    match (crate::blocks::entry(name), src) {
        (Some(b), Source::Default) => Ok((b.default)()),
        (Some(b), Source::Json(text)) => (b.from_json)(&json(text)?).map_err(|e| e.to_string()),
        (Some(_), Source::Preset(_)) => Err(format!("{name} is a block: use --preset default")),
        (None, Source::Default) => {
            prim::entry(name).map_err(|e| e.to_string())?;
            Err(format!("{name} is a primitive: use --preset min or max"))
        }
        (None, Source::Preset(p)) => prim::preset(name, p),
        (None, Source::Json(text)) => {
            prim::from_json(name, &json(text)?).map_err(|e| e.to_string())
        }
    }
}

/// Builds, checks, draws and renders generator `name` (a primitive or a block). `unchecked` skips the design-rule check
/// only (it exists to plant DRC faults); types, bounds, the shape budget and the cell edge are
/// always enforced.
pub fn generate(name: &str, src: Source, unchecked: bool) -> Result<Views, String> {
    let p = build(name, src)?;
    p.check_drawable().map_err(|e| e.to_string())?;
    // Before `check`: a block's check draws its parts.
    prim::check_budget(p.as_ref()).map_err(|e| e.to_string())?;
    let broken_rule = match p.check() {
        Ok(()) => None,
        Err(e) if unchecked => Some(e.to_string()),
        Err(e) => return Err(e.to_string()),
    };
    let schematic = p.schematic();
    prim::check_ports(&schematic).map_err(|e| e.to_string())?;
    let layout = p.layout();
    prim::check_extent(&layout).map_err(|e| e.to_string())?;
    let mut gds = vec![];
    crate::io::gds::library("olguard", &[&layout])
        .write(&mut gds)
        .map_err(|e| format!("rendering GDS: {e:?}"))?;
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

/// Writes DIR/CELL.gds, .cdl, .spice and .lef. The files go to a fresh directory beside DIR
/// first, which then becomes DIR (or, if DIR exists, hands its files over), so an interrupted
/// write leaves no half-written cell in DIR.
pub fn write(v: &Views, out: &Path) -> Result<(), String> {
    let files: [(&str, &[u8]); 4] = [
        ("gds", &v.gds),
        ("cdl", v.cdl.as_bytes()),
        ("spice", v.spice.as_bytes()),
        ("lef", v.lef.as_bytes()),
    ];
    let parent = match out.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    };
    let leaf = out.file_name().ok_or("--out needs a directory name")?;
    let tmp = parent.join(format!(
        ".{}.olguard-{}",
        leaf.to_string_lossy(),
        std::process::id()
    ));
    let io = |what: &str, p: &Path, e: std::io::Error| format!("{what} {}: {e}", p.display());
    std::fs::create_dir_all(&tmp).map_err(|e| io("creating", &tmp, e))?;
    for (ext, bytes) in files {
        let f = tmp.join(format!("{}.{ext}", v.cell));
        std::fs::write(&f, bytes).map_err(|e| io("writing", &f, e))?;
    }
    if !out.exists() && std::fs::rename(&tmp, out).is_ok() {
        return Ok(());
    }
    for (ext, _) in files {
        let name = format!("{}.{ext}", v.cell);
        std::fs::rename(tmp.join(&name), out.join(&name)).map_err(|e| io("moving", out, e))?;
    }
    std::fs::remove_dir(&tmp).map_err(|e| io("removing", &tmp, e))
}
