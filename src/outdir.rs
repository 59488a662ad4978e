//! Writing a cell's views into an output directory so that no one ever sees a mixed set.
//!
//! The layout callers read stays `DIR/CELL.gds`, `.cdl`, `.spice`, `.lef`, but each of those is
//! a fixed symbolic link into `DIR/.olguard/CELL/`, and `DIR/.olguard/CELL` is itself a link to
//! one complete version directory `DIR/.olguard/CELL@PID-NANOS/` holding the four files:
//!
//! ```text
//! DIR/CELL.gds -> .olguard/CELL/CELL.gds            (never changes once made)
//! DIR/.olguard/CELL -> CELL@4711-1700000000000000   (swapped by one rename)
//! DIR/.olguard/CELL@4711-1700000000000000/CELL.{gds,cdl,spice,lef}
//! ```
//!
//! A run writes its four files into a fresh version directory, then swaps `.olguard/CELL` to it
//! with one `rename(2)` of a new link over the old one, which is atomic: every path lookup goes
//! through either the old version or the new one, never a mix, and a run that fails or is
//! killed before the swap changes nothing a reader sees. Why this and not the alternatives: four
//! files cannot be renamed into place together, so any scheme that moves files one by one has a
//! moment of mixed views however it is locked; a lock would also need every reader (ngspice,
//! KLayout, OpenROAD) to take it. One link per cell is the smallest thing that one rename can
//! switch while keeping the directory's layout.
//!
//! Writers to the same DIR serialize the swap on an exclusive `flock` of `DIR/.olguard`, so each
//! removes exactly the version it replaced (the lock is released with the process, even on a
//! crash). A reader that needs the four views of one run for a long time should resolve
//! `DIR/.olguard/CELL` once (`realpath`) and read the files there: reading `DIR/CELL.gds` now
//! and `DIR/CELL.lef` after another run's swap gives two runs' files, as with any files.
//!
//! A failed write (DIR is a file, not writable, the disk is full) removes everything it made,
//! directories included, and leaves DIR as it found it.

use std::fs;
use std::io;
use std::os::unix::fs::symlink;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicU64, Ordering};

/// The hidden directory under DIR that holds the versions and the per-cell links.
pub const STORE: &str = ".olguard";

/// Writes `files` (extension, bytes) as DIR/CELL.EXT through a new version of CELL (see the
/// module's documentation). On error nothing is left that was not there before.
pub fn write(out: &Path, cell: &str, files: &[(&str, &[u8])]) -> Result<(), String> {
    if out.exists() && !out.is_dir() {
        return Err(format!("--out {} is not a directory", out.display()));
    }
    let mut made = Made::default();
    let result = write_inner(out, cell, files, &mut made);
    if result.is_err() {
        made.undo();
    }
    result
}

/// What a run created, undone in reverse order if the run fails.
#[derive(Default)]
struct Made {
    dirs: Vec<PathBuf>,
    trees: Vec<PathBuf>,
    files: Vec<PathBuf>,
}

impl Made {
    fn undo(&self) {
        for f in self.files.iter().rev() {
            let _ = fs::remove_file(f);
        }
        for t in self.trees.iter().rev() {
            let _ = fs::remove_dir_all(t);
        }
        // Only if still empty: another run may have written into them meanwhile.
        for d in self.dirs.iter().rev() {
            let _ = fs::remove_dir(d);
        }
    }
}

fn err(what: &str, p: &Path, e: io::Error) -> String {
    format!("{what} {}: {e}", p.display())
}

/// `dir` and any missing parents, each recorded in `made` (a parent made by a concurrent run
/// is taken as it is).
fn make_dirs(dir: &Path, made: &mut Made) -> Result<(), String> {
    if dir.is_dir() {
        return Ok(());
    }
    if let Some(parent) = dir.parent().filter(|p| !p.as_os_str().is_empty()) {
        make_dirs(parent, made)?;
    }
    match fs::create_dir(dir) {
        Ok(()) => {
            made.dirs.push(dir.to_path_buf());
            Ok(())
        }
        Err(e) if e.kind() == io::ErrorKind::AlreadyExists && dir.is_dir() => Ok(()),
        Err(e) => Err(err("creating", dir, e)),
    }
}

/// A name no other run uses: this process's id and a per-process count, plus the time so that
/// a reused process id after a crash does not meet its predecessor's leftovers.
fn unique() -> String {
    static N: AtomicU64 = AtomicU64::new(0);
    let t = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .map(|d| d.as_nanos())
        .unwrap_or(0);
    format!(
        "{}-{}-{}",
        std::process::id(),
        N.fetch_add(1, Ordering::Relaxed),
        t
    )
}

/// Points `link` at `target` with one rename of a fresh link over it (atomic for readers).
fn swap_link(link: &Path, target: &Path, made: &mut Made) -> Result<(), String> {
    if fs::read_link(link).ok().as_deref() == Some(target) {
        return Ok(());
    }
    let tmp = link.with_file_name(format!(
        ".{}.link-{}",
        link.file_name().unwrap().to_string_lossy(),
        unique()
    ));
    symlink(target, &tmp).map_err(|e| err("linking", &tmp, e))?;
    made.files.push(tmp.clone());
    fs::rename(&tmp, link).map_err(|e| err("replacing", link, e))?;
    made.files.pop();
    Ok(())
}

fn write_inner(
    out: &Path,
    cell: &str,
    files: &[(&str, &[u8])],
    made: &mut Made,
) -> Result<(), String> {
    make_dirs(out, made)?;
    let store = out.join(STORE);
    make_dirs(&store, made)?;
    let version = format!("{cell}@{}", unique());
    let vdir = store.join(&version);
    fs::create_dir(&vdir).map_err(|e| err("creating", &vdir, e))?;
    made.trees.push(vdir.clone());
    for (ext, bytes) in files {
        let f = vdir.join(format!("{cell}.{ext}"));
        fs::write(&f, bytes).map_err(|e| err("writing", &f, e))?;
    }
    // One writer at a time from here: the swap and the removal of what it replaced.
    let lock = fs::File::open(&store).map_err(|e| err("opening", &store, e))?;
    lock.lock().map_err(|e| err("locking", &store, e))?;
    let current = store.join(cell);
    let old = fs::read_link(&current).ok();
    swap_link(&current, Path::new(&version), made)?;
    // The version is live now: a later failure must not remove it.
    made.trees.clear();
    made.dirs.clear();
    for (ext, _) in files {
        let name = format!("{cell}.{ext}");
        let target = Path::new(STORE).join(cell).join(&name);
        swap_link(&out.join(&name), &target, made)?;
    }
    if let Some(old) = old.filter(|o| o != Path::new(&version)) {
        // Only a version directory of this cell, never anything else a link might name.
        if old.components().count() == 1 && old.to_string_lossy().starts_with(&format!("{cell}@")) {
            let _ = fs::remove_dir_all(store.join(old));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tmp(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("olguard_outdir_{name}_{}", unique()));
        let _ = fs::remove_dir_all(&d);
        d
    }

    #[test]
    fn views_appear_as_dir_cell_ext_and_a_rewrite_replaces_all_and_leaves_one_version() {
        let d = tmp("rw");
        write(&d, "C", &[("gds", b"1"), ("lef", b"1")]).unwrap();
        write(&d, "C", &[("gds", b"2"), ("lef", b"2")]).unwrap();
        assert_eq!(fs::read(d.join("C.gds")).unwrap(), b"2");
        assert_eq!(fs::read(d.join("C.lef")).unwrap(), b"2");
        let versions: Vec<_> = fs::read_dir(d.join(STORE))
            .unwrap()
            .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|n| n.starts_with("C@"))
            .collect();
        assert_eq!(versions.len(), 1, "{versions:?}");
        fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_plain_file_from_an_older_writer_is_replaced_by_the_link() {
        let d = tmp("old");
        fs::create_dir_all(&d).unwrap();
        fs::write(d.join("C.gds"), b"old").unwrap();
        write(&d, "C", &[("gds", b"new")]).unwrap();
        assert_eq!(fs::read(d.join("C.gds")).unwrap(), b"new");
        fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn a_file_as_out_is_refused_and_left_alone() {
        let d = tmp("file");
        fs::write(&d, b"x").unwrap();
        let e = write(&d, "C", &[("gds", b"1")]).unwrap_err();
        assert!(e.contains("not a directory"), "{e}");
        assert_eq!(fs::read(&d).unwrap(), b"x");
        fs::remove_file(&d).unwrap();
    }

    #[test]
    fn a_failure_after_making_directories_removes_them() {
        // DIR/.olguard is a file: the store cannot be made; DIR and its new parent go again.
        let d = tmp("fail");
        let out = d.join("a/b");
        fs::create_dir_all(&out).unwrap();
        fs::write(out.join(STORE), b"x").unwrap();
        assert!(write(&out, "C", &[("gds", b"1")]).is_err());
        assert!(out.join(STORE).is_file());
        fs::remove_dir_all(&d).unwrap();
        let out = d.join("a/b");
        fs::create_dir_all(&d).unwrap();
        // An unwritable version: a file name with a NUL cannot be written.
        assert!(write(&out, "C", &[("g\0ds", b"1")]).is_err());
        assert_eq!(fs::read_dir(&d).unwrap().count(), 0, "left behind in {d:?}");
        fs::remove_dir_all(&d).unwrap();
    }
}
