//! The crate's floors: a module imports only from the floors below it (GUIDE.md, Architecture).
//! tech is the ground; geom, netlist and params stand on it; prim on those; hand on tech and
//! prim; io on geom; blocks on everything below; cli and the binary on top. An import that runs
//! up (a primitive reading the hand analysis, the hand analysis reading a block) fails here.

use std::path::{Path, PathBuf};

/// Each floor and the modules of the crate it may import (besides itself).
const FLOORS: &[(&str, &[&str])] = &[
    ("tech", &[]),
    ("geom", &["tech"]),
    ("netlist", &["tech", "geom"]),
    ("params", &["tech"]),
    ("prim", &["tech", "geom", "netlist", "params"]),
    ("hand", &["tech", "prim"]),
    ("io", &["tech", "geom", "netlist"]),
    (
        "blocks",
        &["tech", "geom", "netlist", "params", "prim", "hand"],
    ),
];

fn rust_files(dir: &Path, out: &mut Vec<PathBuf>) {
    let Ok(rd) = std::fs::read_dir(dir) else {
        return;
    };
    for e in rd.flatten() {
        let p = e.path();
        if p.is_dir() {
            rust_files(&p, out);
        } else if p.extension().is_some_and(|x| x == "rs") {
            out.push(p);
        }
    }
}

/// Every crate module a source text names: `crate::NAME` anywhere, and the names inside a
/// `use crate::{a, b::c}` group.
fn imports(text: &str) -> Vec<String> {
    let mut out = vec![];
    let ident = |s: &str| -> String {
        s.chars()
            .take_while(|c| c.is_ascii_alphanumeric() || *c == '_')
            .collect()
    };
    for (i, _) in text.match_indices("crate::") {
        let rest = &text[i + "crate::".len()..];
        if let Some(group) = rest.strip_prefix('{') {
            let body = &group[..group.find('}').unwrap_or(group.len())];
            for item in body.split(',') {
                let name = ident(item.trim());
                if !name.is_empty() {
                    out.push(name);
                }
            }
        } else {
            out.push(ident(rest));
        }
    }
    out
}

/// (file, floor, module it imports) for every import that runs up or sideways.
fn violations(src: &Path) -> Vec<(String, String, String)> {
    let mut bad = vec![];
    for (floor, allowed) in FLOORS {
        let mut files = vec![];
        rust_files(&src.join(floor), &mut files);
        let single = src.join(format!("{floor}.rs"));
        if single.exists() {
            files.push(single);
        }
        for f in files {
            let text = std::fs::read_to_string(&f).unwrap();
            for m in imports(&text) {
                if m != *floor && !allowed.contains(&m.as_str()) {
                    bad.push((f.display().to_string(), floor.to_string(), m));
                }
            }
        }
    }
    bad
}

#[test]
fn no_import_runs_up_the_floors() {
    let src = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let bad = violations(&src);
    assert!(bad.is_empty(), "imports against the floors: {bad:?}");
}

#[test]
fn the_check_catches_a_planted_upward_import() {
    let dir = std::env::temp_dir().join(format!("olguard_floors_{}", std::process::id()));
    for (floor, text) in [
        ("prim", "use crate::hand::esd::pulse::Stress;\n"),
        (
            "hand",
            "fn f() { let _ = crate::blocks::PadCell::default_cell(); }\n",
        ),
        ("tech", "use crate::{geom::Rect, tech::Nm};\n"),
    ] {
        std::fs::create_dir_all(dir.join(floor)).unwrap();
        std::fs::write(dir.join(floor).join("x.rs"), text).unwrap();
    }
    let mut got: Vec<(String, String)> = violations(&dir)
        .into_iter()
        .map(|(_, floor, m)| (floor, m))
        .collect();
    got.sort();
    std::fs::remove_dir_all(&dir).unwrap();
    let want = [("hand", "blocks"), ("prim", "hand"), ("tech", "geom")];
    let want: Vec<(String, String)> = want
        .iter()
        .map(|(a, b)| (a.to_string(), b.to_string()))
        .collect();
    assert_eq!(got, want);
}
