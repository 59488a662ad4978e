//! The `olguard` program as a user meets it: help and version, usage errors (exit 2, naming the
//! argument), refusals (exit 1, naming the user's key), and output directories that never hold
//! a mixed set of views nor anything from a failed run.

use olguard::cli::{generate, Source};
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

const BIN: &str = env!("CARGO_BIN_EXE_olguard");

fn run(args: &[&str]) -> Output {
    Command::new(BIN).args(args).output().unwrap()
}

fn text(b: &[u8]) -> String {
    String::from_utf8_lossy(b).into_owned()
}

/// A fresh scratch directory under the system's temporary directory.
fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("olguard_cli_{name}_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Debug renderings of Rust values that must never reach a user.
fn assert_no_debug(s: &str) {
    for bad in ["Some(", "None", "Ok(", "Err(", "ParamError {", "\\n"] {
        assert!(!s.contains(bad), "Debug text `{bad}` in: {s}");
    }
}

#[test]
fn help_and_version_go_to_stdout_with_exit_0() {
    let mut cases: Vec<Vec<&str>> = vec![vec!["--help"], vec!["-h"], vec!["--version"], vec!["-V"]];
    for sub in ["list", "hand", "params", "gen"] {
        cases.push(vec![sub, "--help"]);
        cases.push(vec![sub, "-h"]);
        cases.push(vec!["help", sub]);
    }
    for args in cases {
        let o = run(&args);
        let out = text(&o.stdout);
        assert_eq!(o.status.code(), Some(0), "{args:?}: {}", text(&o.stderr));
        assert!(o.stderr.is_empty(), "{args:?}: {}", text(&o.stderr));
        if args.contains(&"--version") || args.contains(&"-V") {
            assert_eq!(out.trim(), format!("olguard {}", env!("CARGO_PKG_VERSION")));
        } else {
            assert!(out.contains("Usage: olguard"), "{args:?}: {out}");
        }
    }
    // `gen --help` is help, not a cell called --help.
    let o = run(&["gen", "--help"]);
    assert!(text(&o.stdout).contains("--preset"), "{}", text(&o.stdout));
}

#[test]
fn usage_errors_exit_2_and_name_the_argument() {
    let d = scratch("usage");
    let out = d.join("o");
    let o = out.to_str().unwrap();
    let cases: &[(&[&str], &str)] = &[
        (&[], "Usage: olguard"),
        (&["frobnicate"], "frobnicate"),
        (&["hand", "extra"], "extra"),
        (&["list", "extra"], "extra"),
        (&["list", "--blocks", "--blocks"], "--blocks"),
        (&["params"], "<NAME>"),
        (&["params", "pad33", "ref8"], "ref8"),
        (&["params", "nosuch"], "nosuch"),
        (&["gen", "nosuch", "--preset", "min", "--out", o], "nosuch"),
        (
            &[
                "gen", "pad33", "--preset", "default", "--out", o, "--out", o,
            ],
            "--out",
        ),
        (&["gen", "nmos", "--preset"], "--preset"),
        (&["gen", "nmos", "--preset", "mid", "--out", o], "mid"),
        (&["gen", "nmos", "--out", o], "--preset"),
        (&["gen", "nmos", "--preset", "min"], "--out"),
        (
            &[
                "gen", "nmos", "--preset", "min", "--params", "p.json", "--out", o,
            ],
            "--params",
        ),
        (&["gen", "pad33", "--preset", "max", "--out", o], "--preset"),
        (
            &["gen", "ref8", "--preset", "hbm1k", "--out", o],
            "--preset",
        ),
        (
            &["gen", "nmos", "--preset", "hbm4k", "--out", o],
            "--preset",
        ),
        (
            &["gen", "nmos", "--preset", "default", "--out", o],
            "--preset",
        ),
        (
            &["gen", "nmos", "pmos", "--preset", "min", "--out", o],
            "pmos",
        ),
        (
            &["gen", "nmos", "--preset", "min", "--out", o, "--colour"],
            "--colour",
        ),
    ];
    for (args, named) in cases {
        let r = run(args);
        let err = text(&r.stderr);
        assert_eq!(r.status.code(), Some(2), "{args:?}: {err}");
        assert!(err.contains(named), "{args:?} should name {named}: {err}");
        assert!(r.stdout.is_empty(), "{args:?}: {}", text(&r.stdout));
        assert_no_debug(&err);
    }
    assert!(!out.exists(), "a usage error wrote {out:?}");
}

#[test]
fn refused_parameters_exit_1_and_name_the_users_key() {
    let d = scratch("refused");
    // (generator, parameters, the key the first line names, what the detail line names)
    let cases = [
        (
            "pad33",
            r#"{"primary_w": 0.1}"#,
            "`pad33.primary_w`",
            Some("pdiode_"),
        ),
        ("pad33", r#"{"primary_l": 100}"#, "`pad33.primary_l`", None),
        ("pad33", r#"{"hbm_v": 8000}"#, "`pad33.hbm_v`", None),
        (
            "pad33",
            r#"{"hbm_v": 6000}"#,
            "`pad33.primary_fingers`",
            Some("`fingers`"),
        ),
        ("pad33", r#"{"clamp_nf": 3.5}"#, "`pad33.clamp_nf`", None),
        (
            "pad33",
            r#"{"primary_wdith": 2}"#,
            "`pad33.primary_wdith`",
            None,
        ),
        ("ref8", r#"{"core_l": 0.1}"#, "`ref8.core_l`", Some("`l`")),
        ("nmos", r#"{"nf": 1, "wf": 0.1, "l": 0.45}"#, "`wf`", None),
    ];
    for (name, json, key, detail) in cases {
        let p = d.join("p.json");
        std::fs::write(&p, json).unwrap();
        let out = d.join("o");
        let r = run(&[
            "gen",
            name,
            "--params",
            p.to_str().unwrap(),
            "--out",
            out.to_str().unwrap(),
        ]);
        let err = text(&r.stderr);
        assert_eq!(r.status.code(), Some(1), "{name} {json}: {err}");
        let first = err.lines().next().unwrap_or("");
        assert!(
            first.starts_with(&format!("olguard: parameter {key}")),
            "{name} {json}: {err}"
        );
        if let Some(part) = detail {
            let second = err.lines().nth(1).unwrap_or("");
            assert!(
                second.contains("in part") && second.contains(part),
                "{json}: {err}"
            );
        }
        assert_no_debug(&err);
        assert!(!out.exists(), "{name} {json}: a refused set wrote {out:?}");
    }
}

/// pad33's HBM bound is what it can draw: the ceiling draws (with the sizes its reason names),
/// one volt more is refused by the bound.
#[test]
fn pad33_draws_at_its_hbm_ceiling() {
    let at = r#"{"hbm_v": 6000, "primary_fingers": 6, "clamp_nf": 130}"#;
    let v = generate("pad33", Source::Json(at), false).unwrap();
    assert!(v.area_um2 > 0.0);
    let e = generate("pad33", Source::Json(r#"{"hbm_v": 6001}"#), false).unwrap_err();
    assert!(e.starts_with("parameter `pad33.hbm_v`"), "{e}");
}

/// `olguard hand | head -1` and the like: a reader that goes away is no crash.
#[test]
fn a_closed_stdout_is_no_panic() {
    let mut c = Command::new(BIN)
        .args(["params", "pad33"])
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    drop(c.stdout.take());
    let o = c.wait_with_output().unwrap();
    assert!(!text(&o.stderr).contains("panicked"), "{}", text(&o.stderr));
}

// --- output directories ------------------------------------------------------------------

const VIEWS: [&str; 4] = ["gds", "cdl", "spice", "lef"];

/// Everything under `dir`, as relative paths (hidden entries included).
fn tree(dir: &Path) -> Vec<String> {
    let mut out = vec![];
    let mut stack = vec![dir.to_path_buf()];
    while let Some(d) = stack.pop() {
        for e in std::fs::read_dir(&d).unwrap() {
            let p = e.unwrap().path();
            out.push(p.strip_prefix(dir).unwrap().display().to_string());
            if p.is_dir() && !p.is_symlink() {
                stack.push(p);
            }
        }
    }
    out.sort();
    out
}

/// Concurrent `gen` runs of one block with different parameters into one existing directory:
/// while they run, a reader keeps taking the cell's current set (resolving
/// DIR/.olguard/pad33 once, as the documentation says) and every set it reads is exactly one
/// run's four views; afterwards DIR/pad33.* are one run's four views and nothing else is left.
#[test]
fn concurrent_gens_never_mix_views() {
    let d = scratch("concurrent");
    let out = d.join("views");
    std::fs::create_dir_all(&out).unwrap();
    let variants = [106, 112, 118, 124];
    let mut expected = vec![];
    for (i, nf) in variants.iter().enumerate() {
        let json = format!(r#"{{"clamp_nf": {nf}}}"#);
        let v = generate("pad33", Source::Json(&json), false).unwrap();
        expected.push([
            v.gds,
            v.cdl.into_bytes(),
            v.spice.into_bytes(),
            v.lef.into_bytes(),
        ]);
        std::fs::write(d.join(format!("p{i}.json")), json).unwrap();
    }
    for k in 0..4 {
        for j in 0..4 {
            assert!(
                k == j || expected[k][0] != expected[j][0],
                "variants must differ"
            );
        }
    }
    let which = |set: &[Vec<u8>]| expected.iter().position(|e| e.iter().eq(set.iter()));
    let runs = 40;
    let stop = std::sync::atomic::AtomicBool::new(false);
    let (reads, mixed) = std::thread::scope(|s| {
        let reader = s.spawn(|| {
            let (mut reads, mut mixed) = (0, vec![]);
            while !stop.load(std::sync::atomic::Ordering::Relaxed) {
                let Ok(cur) = std::fs::canonicalize(out.join(".olguard/pad33")) else {
                    continue;
                };
                let set: Result<Vec<Vec<u8>>, _> = VIEWS
                    .iter()
                    .map(|e| std::fs::read(cur.join(format!("pad33.{e}"))))
                    .collect();
                // A version removed between resolving and reading is gone, not mixed.
                if let Ok(set) = set {
                    reads += 1;
                    if which(&set).is_none() {
                        mixed.push(cur.display().to_string());
                    }
                }
            }
            (reads, mixed)
        });
        let children: Vec<_> = (0..runs)
            .map(|i| {
                let p = d.join(format!("p{}.json", i % variants.len()));
                Command::new(BIN)
                    .args(["gen", "pad33", "--params"])
                    .arg(&p)
                    .arg("--out")
                    .arg(&out)
                    .stdout(Stdio::null())
                    .stderr(Stdio::piped())
                    .spawn()
                    .unwrap()
            })
            .collect();
        for c in children {
            let o = c.wait_with_output().unwrap();
            assert!(o.status.success(), "{}", text(&o.stderr));
        }
        stop.store(true, std::sync::atomic::Ordering::Relaxed);
        reader.join().unwrap()
    });
    println!(
        "{runs} concurrent runs, {reads} sets read while they ran, {} mixed",
        mixed.len()
    );
    assert!(mixed.is_empty(), "mixed sets: {mixed:?}");
    let last: Vec<Vec<u8>> = VIEWS
        .iter()
        .map(|e| std::fs::read(out.join(format!("pad33.{e}"))).unwrap())
        .collect();
    assert!(
        which(&last).is_some(),
        "DIR/pad33.* are not one run's views"
    );
    let left = tree(&out);
    let versions = left
        .iter()
        .filter(|p| p.starts_with(".olguard/pad33@") && !p.contains("/pad33."))
        .count();
    // The four links, the store, the cell's link, one version and its four files.
    assert_eq!(left.len(), 4 + 1 + 1 + 1 + 4, "left behind: {left:?}");
    assert_eq!(versions, 1, "{left:?}");
    std::fs::remove_dir_all(&d).unwrap();
}

#[test]
fn a_file_as_out_is_refused_and_nothing_is_left() {
    let d = scratch("outfile");
    let f = d.join("taken");
    std::fs::write(&f, "x").unwrap();
    let r = run(&[
        "gen",
        "nmos",
        "--preset",
        "min",
        "--out",
        f.to_str().unwrap(),
    ]);
    let err = text(&r.stderr);
    assert_eq!(r.status.code(), Some(1), "{err}");
    assert!(err.contains(f.to_str().unwrap()), "{err}");
    assert_eq!(tree(&d), ["taken"]);
    assert_eq!(std::fs::read_to_string(&f).unwrap(), "x");
}

/// A user who cannot write DIR gets a refusal and nothing is created, in DIR or below it. The
/// machine's tests run as root (who may write anywhere), so the run drops to `nobody` with
/// setpriv or runuser; as another user a directory without write permission does.
#[test]
fn an_unwritable_out_is_refused_and_nothing_is_left() {
    use std::os::unix::fs::PermissionsExt;
    let d = scratch("readonly");
    let ro = d.join("ro");
    std::fs::create_dir_all(&ro).unwrap();
    std::fs::set_permissions(&d, std::fs::Permissions::from_mode(0o755)).unwrap();
    std::fs::set_permissions(&ro, std::fs::Permissions::from_mode(0o555)).unwrap();
    let uid = text(&Command::new("id").arg("-u").output().unwrap().stdout);
    let prefix: Vec<String> = if uid.trim() != "0" {
        vec![]
    } else if Command::new("setpriv").arg("--version").output().is_ok() {
        [
            "setpriv",
            "--reuid=nobody",
            "--regid=nogroup",
            "--clear-groups",
            "--",
        ]
        .map(String::from)
        .to_vec()
    } else if Command::new("runuser").arg("--version").output().is_ok() {
        ["runuser", "-u", "nobody", "--"].map(String::from).to_vec()
    } else {
        println!("SKIPPED: running as root and neither setpriv nor runuser can drop privileges");
        return;
    };
    // The program itself must be reachable by that user.
    let bin = d.join("olguard");
    std::fs::copy(BIN, &bin).unwrap();
    std::fs::set_permissions(&bin, std::fs::Permissions::from_mode(0o755)).unwrap();
    for out in [ro.clone(), ro.join("new/deeper")] {
        let mut cmd = Command::new(
            prefix
                .first()
                .map(String::as_str)
                .unwrap_or(bin.to_str().unwrap()),
        );
        if !prefix.is_empty() {
            cmd.args(&prefix[1..]).arg(&bin);
        }
        cmd.args(["gen", "nmos", "--preset", "min", "--out"])
            .arg(&out);
        // The copy of the program was just written: a child that another test thread forked
        // meanwhile may still hold it open for writing, and exec then fails with ETXTBSY ("Text
        // file busy") until that child has exec'd. Retry that failure only.
        let mut r = cmd.output().unwrap();
        for _ in 0..50 {
            if !text(&r.stderr).contains("Text file busy") {
                break;
            }
            std::thread::sleep(std::time::Duration::from_millis(100));
            r = cmd.output().unwrap();
        }
        let err = text(&r.stderr);
        assert_eq!(r.status.code(), Some(1), "{out:?}: {err}");
        assert!(err.contains("Permission denied"), "{err}");
        assert_no_debug(&err);
        assert!(tree(&ro).is_empty(), "left behind: {:?}", tree(&ro));
    }
    std::fs::set_permissions(&ro, std::fs::Permissions::from_mode(0o755)).unwrap();
    std::fs::remove_dir_all(&d).unwrap();
}

/// The README's primitive table names every primitive `olguard list` prints.
#[test]
fn readme_lists_every_primitive() {
    let readme =
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/README.md")).unwrap();
    let names: Vec<String> = readme
        .lines()
        .filter_map(|l| l.strip_prefix("| "))
        .filter_map(|l| l.split(" |").next())
        .flat_map(|c| c.split(", ").map(str::to_string).collect::<Vec<_>>())
        .collect();
    for e in olguard::prim::REGISTRY {
        assert!(
            names.iter().any(|n| n == e.name),
            "README lacks a row for {}",
            e.name
        );
    }
}
