//! olguard CLI.
//!
//!   olguard list        (the primitives; `list --blocks`: the blocks)
//!   olguard hand        (the hand-analysis figures as JSON)
//!   olguard params NAME (the parameter table: kinds, bounds, defaults, reasons)
//!   olguard gen NAME (--preset min|max|default | --params FILE.json) --out DIR [--unchecked]
//!
//! Primitives take `--preset min` or `max`, blocks `--preset default` (the signed-off cell).
//!
//! `gen` writes DIR/CELL.gds, DIR/CELL.cdl (LVS view), DIR/CELL.spice (simulation view) and
//! DIR/CELL.lef as one set (olguard::outdir), then prints the cell name and its area in µm².
//! Illegal parameters are refused with the parameter, the value and the rule or bound, and
//! nothing is written (olguard::cli builds every view in memory first). `--unchecked` skips the
//! design-rule check only: it exists to plant faults that the DRC must catch; types and bounds
//! are always enforced.
//!
//! Exit status: 0 done (and for --help, --version); 1 parameters refused or the views could not
//! be written; 2 a usage error (unknown subcommand, argument or generator, a missing, repeated
//! or surplus argument, a preset of the wrong kind).
//!
//! The parser is clap: it gives the conventions a user expects (help on stdout for the tool and
//! every subcommand, --version, usage errors on stderr with exit 2 naming the argument, repeated
//! and surplus arguments refused) from one declaration, where a hand parser had to re-implement
//! each and had missed several.

use clap::error::ErrorKind;
use clap::{ArgGroup, Args, CommandFactory, Parser, Subcommand, ValueEnum};
use olguard::blocks;
use olguard::cli::{self, Source};
use olguard::prim::{self, Preset};
use std::io::Write;
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(
    name = "olguard",
    version,
    about = "ESD and analog layout generator for IHP SG13G2: GDS, CDL, SPICE and LEF from typed primitives",
    long_about = None,
    arg_required_else_help = true,
    after_help = "Exit status: 0 done, 1 parameters refused or views not written, 2 usage error."
)]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Print the primitives' names, one a line
    List {
        /// Print the blocks' names instead
        #[arg(long)]
        blocks: bool,
    },
    /// Print the hand-analysis figures as JSON, each with its source
    Hand {
        /// Instead: the latch-up rows of a drawn cell's tap geometry, as verify/latchup_geom.py
        /// reads it from the GDS (JSON)
        #[arg(long, value_name = "FILE.json")]
        latchup_geom: Option<PathBuf>,
    },
    /// Print a primitive's or block's parameter table (kind, bounds, default, reason)
    Params {
        /// A primitive (`olguard list`) or a block (`olguard list --blocks`)
        #[arg(value_parser = generator)]
        name: String,
    },
    /// Generate a cell: write DIR/CELL.gds, .cdl, .spice and .lef, print the cell and its area (µm²)
    Gen(GenArgs),
}

#[derive(Args)]
#[command(group(ArgGroup::new("source").required(true).args(["preset", "params"])))]
struct GenArgs {
    /// A primitive (`olguard list`) or a block (`olguard list --blocks`)
    #[arg(value_parser = generator)]
    name: String,
    /// A primitive's smallest or largest legal set (min, max), or a block's signed-off cell (default;
    /// pad33 also hbm1k and hbm4k, its cells for 1 kV and 4 kV HBM)
    #[arg(long, value_enum)]
    preset: Option<PresetArg>,
    /// A JSON object of parameters (lengths in µm; `olguard params NAME` lists them)
    #[arg(long, value_name = "FILE.json")]
    params: Option<PathBuf>,
    /// Output directory (made if missing; the four views replace the cell's earlier ones as one set)
    #[arg(long, value_name = "DIR")]
    out: PathBuf,
    /// Skip the design-rule check only (to plant faults the DRC must catch)
    #[arg(long)]
    unchecked: bool,
}

#[derive(Clone, Copy, ValueEnum)]
enum PresetArg {
    Min,
    Max,
    Default,
    /// pad33 signed off for 1 kV HBM
    Hbm1k,
    /// pad33 signed off for 4 kV HBM
    Hbm4k,
}

/// clap's check of a generator name, with the user's way out in the message.
fn generator(name: &str) -> Result<String, String> {
    if cli::known(name) {
        Ok(name.to_string())
    } else {
        Err(cli::unknown(name))
    }
}

/// Prints to stdout; a reader that went away (`olguard params pad33 | head -1`) ends the
/// program quietly instead of a panic.
fn print(text: &str) {
    let mut out = std::io::stdout().lock();
    if let Err(e) = writeln!(out, "{text}").and_then(|()| out.flush()) {
        if e.kind() == std::io::ErrorKind::BrokenPipe {
            std::process::exit(0);
        }
        eprintln!("olguard: writing to stdout: {e}");
        std::process::exit(1);
    }
}

/// A usage error of subcommand `sub` in clap's form (stderr, its usage line, exit 2).
fn usage_error(sub: &str, kind: ErrorKind, msg: String) -> ! {
    let mut cmd = Cli::command();
    cmd.build();
    let mut sub = cmd.find_subcommand(sub).expect("a subcommand").clone();
    sub.error(kind, msg).exit()
}

fn gen(a: GenArgs) -> Result<(), String> {
    let text;
    let src = match (a.preset, &a.params) {
        (Some(PresetArg::Min), _) => Source::Preset(Preset::Min),
        (Some(PresetArg::Max), _) => Source::Preset(Preset::Max),
        (Some(PresetArg::Default), _) => Source::Default,
        (Some(PresetArg::Hbm1k), _) => Source::Named("hbm1k"),
        (Some(PresetArg::Hbm4k), _) => Source::Named("hbm4k"),
        (None, Some(path)) => {
            text = std::fs::read_to_string(path)
                .map_err(|e| format!("reading --params {}: {e}", path.display()))?;
            Source::Json(&text)
        }
        (None, None) => unreachable!("clap requires one of --preset and --params"),
    };
    if let Err(e) = cli::source_fits(&a.name, src) {
        usage_error("gen", ErrorKind::ArgumentConflict, format!("--preset: {e}"));
    }
    let v = cli::generate(&a.name, src, a.unchecked)?;
    if let Some(e) = &v.broken_rule {
        eprintln!("olguard: --unchecked: writing despite {e}");
    }
    cli::write(&v, &a.out)?;
    print(&format!("{} {:.3}", v.cell, v.area_um2));
    Ok(())
}

/// `olguard hand --latchup-geom FILE`: the latch-up rows of a measured geometry.
fn latchup_geom(path: &std::path::Path) -> Result<(), String> {
    use olguard::hand::measured::{report, MeasuredGeom};
    let text = std::fs::read_to_string(path)
        .map_err(|e| format!("reading --latchup-geom {}: {e}", path.display()))?;
    let v: serde_json::Value = serde_json::from_str(&text)
        .map_err(|e| format!("--latchup-geom {}: {e}", path.display()))?;
    let m = MeasuredGeom::from_json(&v)?;
    serde_json::to_string_pretty(&report(&m))
        .map(|s| print(&s))
        .map_err(|e| format!("latch-up report: {e}"))
}

fn main() -> ExitCode {
    let result = match Cli::parse().cmd {
        Cmd::List { blocks: false } => {
            prim::REGISTRY.iter().for_each(|e| print(e.name));
            Ok(())
        }
        Cmd::List { blocks: true } => {
            blocks::REGISTRY.iter().for_each(|e| print(e.name));
            Ok(())
        }
        Cmd::Params { name } => {
            let table = match blocks::entry(&name) {
                Some(b) => (b.params)(),
                None => (prim::entry(&name).expect("clap checked the name").params)(),
            };
            table.iter().for_each(|p| print(&p.describe()));
            Ok(())
        }
        Cmd::Gen(a) => gen(a),
        Cmd::Hand { latchup_geom: None } => {
            serde_json::to_string_pretty(&olguard::blocks::basis::annotate(olguard::hand::report()))
                .map(|s| print(&s))
                .map_err(|e| format!("hand report: {e}"))
        }
        Cmd::Hand {
            latchup_geom: Some(path),
        } => latchup_geom(&path),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("olguard: {e}");
            ExitCode::FAILURE
        }
    }
}
