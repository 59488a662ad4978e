//! Property test of the CLI's entry (`olguard::cli::generate`): random and malformed parameter
//! files for every generator must give either a refusal that names the parameter (or the file)
//! or a cell whose views agree with its fields, never a panic, and within a bounded time.
//!
//! A seeded generator in plain Rust (no new dependency): each case is drawn from the
//! generator's own parameter table (so a block's table is fuzzed as soon as it registers),
//! mostly plausible values with wild ones mixed in (wrong types, fractions, off-grid, negative,
//! huge, unknown and missing keys, repeated keys, broken JSON).
//!
//!   cargo test --release --test properties                       (a few hundred cases)
//!   OLGUARD_PROPTEST_CASES=100000 cargo test --release -- --ignored proptest_long
//!   OLGUARD_PROPTEST_SEED=n picks another seed; a failure prints its case number and input.

use olguard::blocks;
use olguard::cli::{generate, Source, Views};
use olguard::netlist::Device;
use olguard::params::{Kind, Param, MAX_EDGE, MAX_SHAPES};
use olguard::prim::REGISTRY;
use serde_json::{json, Value};
use std::panic::{catch_unwind, AssertUnwindSafe};
use std::sync::atomic::{AtomicU64, AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// SplitMix64: small, seedable, good enough to spread cases.
struct Rng(u64);

impl Rng {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }
    fn below(&mut self, n: u64) -> u64 {
        self.next() % n.max(1)
    }
    fn range(&mut self, lo: i64, hi: i64) -> i64 {
        lo + self.below((hi - lo + 1) as u64) as i64
    }
    fn chance(&mut self, p: f64) -> bool {
        self.unit() < p
    }
    fn unit(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }
    fn pick<'a, T>(&mut self, xs: &'a [T]) -> &'a T {
        &xs[self.below(xs.len() as u64) as usize]
    }
}

/// A value that breaks some expectation of a parameter file.
fn wild(r: &mut Rng) -> Value {
    r.pick(&[
        json!("2"),
        json!("yes"),
        json!(null),
        json!(true),
        json!([1]),
        json!({"x": 1}),
        json!(-1),
        json!(0),
        json!(2.5),
        json!(2.0),
        json!(1e12),
        json!(1e300),
        json!(-1e300),
        json!(u64::MAX),
        json!(i64::MIN),
        json!(2000.005),
        json!(0.0001),
        json!(1e-300),
        json!(""),
        json!("a b"),
    ])
    .clone()
}

/// A length in µm on the grid, log-uniform between `lo` and `hi`.
fn length(r: &mut Rng, lo: f64, hi: f64) -> Value {
    let x = lo * (hi / lo).powf(r.unit());
    json!(((x * 200.0).round().max(1.0)) / 200.0)
}

fn value(r: &mut Rng, p: &Param) -> Value {
    if r.chance(0.04) {
        return wild(r);
    }
    match p.kind {
        Kind::Len { .. } if r.chance(0.7) => length(r, 0.3, 40.0),
        Kind::Len { .. } if r.chance(0.9) => length(r, 0.005, 2000.0),
        Kind::Len { .. } => json!(r.unit() * 3000.0 - 100.0),
        Kind::Count { min, max } if r.chance(0.8) => json!(r.range(min, max.min(min + 6))),
        Kind::Count { min, max } => json!(r.range(min - 1, max + 1)),
        Kind::Real { min, max } => json!(min + r.unit() * (max - min) * r.unit().powi(3)),
        Kind::Flag => json!(r.chance(0.5)),
        Kind::Net => json!(r.pick(&["VSS", "VDD", "B", "sub_1", "A", "a", "K", "T1", "n0"])),
        Kind::Counts { min, max, len } => {
            let n = if r.chance(0.85) {
                r.range(len.0 as i64, (len.0 + 3) as i64)
            } else {
                r.range(len.0 as i64 - 1, len.1 as i64 + 1)
            };
            let hi = if r.chance(0.8) { min + 2 } else { max + 1 };
            json!((0..n.max(0)).map(|_| r.range(min, hi)).collect::<Vec<_>>())
        }
    }
}

/// Every generator with its parameter table: the primitives and the blocks.
fn generators() -> Vec<(&'static str, Vec<Param>)> {
    let prims = REGISTRY.iter().map(|e| (e.name, (e.params)()));
    prims
        .chain(blocks::REGISTRY.iter().map(|e| (e.name, (e.params)())))
        .collect()
}

/// One case: a generator name, the parameter file's text, and whether `--unchecked`.
fn case(r: &mut Rng) -> (String, String, bool) {
    let gens = generators();
    let (gen_name, params) = r.pick(&gens);
    let name = if r.chance(0.005) {
        "nosuch".to_string()
    } else {
        gen_name.to_string()
    };
    let mut obj = serde_json::Map::new();
    for p in params {
        let required = p.default == olguard::params::Default::Required;
        if (required && !r.chance(0.02)) || r.chance(0.5) {
            obj.insert(p.key.into(), value(r, p));
        }
    }
    if r.chance(0.03) {
        obj.insert(
            r.pick(&["lenght", "finger", "W", "extra"]).to_string(),
            json!(1),
        );
    }
    let v = if r.chance(0.01) {
        wild(r)
    } else {
        Value::Object(obj)
    };
    let mut text = v.to_string();
    if r.chance(0.02) && text.len() > 2 {
        // A key given twice, or a file cut short.
        text = if r.chance(0.5) {
            text.replacen('{', "{\"l\": 1.0, \"l\": 1.0,", 1)
        } else {
            text[..r.below(text.len() as u64) as usize].to_string()
        };
    }
    (name, text, r.chance(0.1))
}

fn nm(v: &Value) -> i64 {
    (v.as_f64().unwrap() * 1000.0).round() as i64
}

/// The devices agree with the fields that set them.
fn devices_follow_fields(name: &str, p: &Value, v: &Views) -> Result<(), String> {
    let devs = &v.schematic.devices;
    let count = |k: &str| p[k].as_u64().unwrap() as i64;
    let rows = p.get("rows").map_or(1, |x| x.as_i64().unwrap());
    let mos_w = |dev: &str| {
        devs.iter().find_map(|d| match d {
            Device::Mos { name, w, ng, .. } if name == dev => Some((*w, *ng as i64)),
            _ => None,
        })
    };
    let ok = match name {
        "ndiode" | "pdiode" => matches!(devs.as_slice(), [Device::Diode { w, l, m, .. }]
            if *w == nm(&p["w"]) && *l == nm(&p["l"]) && *m as i64 == count("fingers")),
        "rppd" => {
            devs.len() as i64 == count("segments")
                && devs.iter().all(|d| {
                    matches!(d, Device::Rppd { w, l, .. } if *w == nm(&p["w"]) && *l == nm(&p["l"]))
                })
        }
        "npn" => {
            let q1 = p.get("q1").and_then(|v| v.as_i64()).unwrap_or(1);
            matches!(devs.as_slice(), [Device::Npn { m: m1, .. }, Device::Npn { m, .. }]
                if *m1 as i64 == q1 && *m as i64 == count("n"))
        }
        "nmos" | "pmos" => {
            let nf = count("nf") * rows;
            mos_w("0") == Some((nf * nm(&p["wf"]), nf))
        }
        "nmirror" | "pmirror" => p["ratios"].as_array().unwrap().iter().enumerate().all(|(d, r)| {
            let k = 4 * r.as_i64().unwrap();
            mos_w(&d.to_string()) == Some((k * nm(&p["wf"]), k))
        }),
        "npair" | "ppair" => {
            let k = 4 * count("reps");
            mos_w("A") == Some((k * nm(&p["wf"]), k)) && mos_w("B") == mos_w("A")
        }
        _ => true,
    };
    if ok {
        Ok(())
    } else {
        Err(format!("devices do not follow the fields: {devs:?}"))
    }
}

/// Every accepted set: a cell whose area is its box, within the bounds, with views that name it.
fn consistent(name: &str, text: &str, v: &Views) -> Result<(), String> {
    let bb = v.layout.bbox().ok_or("empty layout")?;
    let area = bb.area_nm2() as f64 * 1e-6;
    if !(v.area_um2 > 0.0 && (v.area_um2 - area).abs() <= 1e-9 * area) {
        return Err(format!("area {} against box {area}", v.area_um2));
    }
    if bb.width().max(bb.height()) > MAX_EDGE {
        return Err(format!("box {bb:?} beyond the largest edge"));
    }
    let n = v.layout.element_count();
    if n > v.shapes_bound || v.shapes_bound > MAX_SHAPES {
        return Err(format!("{n} elements against the bound {}", v.shapes_bound));
    }
    let size = format!(
        "SIZE {:.3} BY {:.3}",
        bb.width() as f64 / 1e3,
        bb.height() as f64 / 1e3
    );
    if !v.lef.contains(&size) {
        return Err(format!("LEF lacks `{size}`"));
    }
    for (view, t) in [("cdl", &v.cdl), ("spice", &v.spice)] {
        let head = format!(".SUBCKT {} ", v.cell);
        if !t.lines().nth(1).is_some_and(|l| l.starts_with(&head)) {
            return Err(format!("{view} does not open with {head}"));
        }
    }
    if v.gds.len() < 100 || v.layout.name != v.cell {
        return Err("GDS empty or top cell misnamed".into());
    }
    let p: Value = serde_json::from_str(text).map_err(|e| e.to_string())?;
    devices_follow_fields(name, &p, v)
}

/// Tallies of a run.
#[derive(Default)]
struct Tally {
    accepted: AtomicUsize,
    refused: AtomicUsize,
    slowest_us: AtomicU64,
    slowest: Mutex<String>,
    failures: Mutex<Vec<String>>,
}

fn run_case(seed: u64, i: u64, limit: Duration, t: &Tally) {
    let mut r = Rng(seed ^ i.wrapping_mul(0xD1B5_4A32_D192_ED03));
    let (name, text, unchecked) = case(&mut r);
    let t0 = Instant::now();
    let got = catch_unwind(AssertUnwindSafe(|| {
        generate(&name, Source::Json(&text), unchecked)
    }));
    let dt = t0.elapsed();
    let us = dt.as_micros() as u64;
    if t.slowest_us.fetch_max(us, Ordering::Relaxed) < us {
        *t.slowest.lock().unwrap() = format!("case {i}: {name} {text}");
    }
    let failure = match got {
        Err(_) => Some("panicked".to_string()),
        Ok(_) if dt > limit => Some(format!("took {dt:?}")),
        // A refusal names what it refuses: a parameter, the file, or the generator's name.
        Ok(Err(e)) => {
            t.refused.fetch_add(1, Ordering::Relaxed);
            let named = [
                "parameter `",
                "parameter file",
                "no primitive or block is called `",
            ];
            (!named.iter().any(|n| e.starts_with(n))).then(|| format!("unclear refusal: {e}"))
        }
        Ok(Ok(v)) => {
            t.accepted.fetch_add(1, Ordering::Relaxed);
            consistent(&name, &text, &v).err()
        }
    };
    if let Some(f) = failure {
        let line = format!("case {i}: {name} {text} unchecked={unchecked}: {f}");
        t.failures.lock().unwrap().push(line);
    }
}

/// Runs `cases` cases on every core; returns the tally after asserting no failure.
fn run(cases: u64) {
    let seed = std::env::var("OLGUARD_PROPTEST_SEED")
        .ok()
        .and_then(|s| s.parse().ok())
        .unwrap_or(2026);
    // Release builds draw the largest accepted cell in about 0.4 s alone, 2 s with every core
    // drawing one (memory bandwidth); debug builds are some 20 times slower.
    let limit = Duration::from_secs(if cfg!(debug_assertions) { 60 } else { 5 });
    let t = Tally::default();
    let next = AtomicU64::new(0);
    let threads = std::thread::available_parallelism().map_or(2, |n| n.get());
    let t0 = Instant::now();
    std::thread::scope(|s| {
        for _ in 0..threads {
            s.spawn(|| loop {
                let i = next.fetch_add(1, Ordering::Relaxed);
                if i >= cases || t.failures.lock().unwrap().len() >= 20 {
                    break;
                }
                run_case(seed, i, limit, &t);
            });
        }
    });
    let failures = t.failures.into_inner().unwrap();
    println!(
        "{cases} cases (seed {seed}) in {:.1} s: {} accepted, {} refused, slowest {} ms ({}), {} failures",
        t0.elapsed().as_secs_f64(),
        t.accepted.load(Ordering::Relaxed),
        t.refused.load(Ordering::Relaxed),
        t.slowest_us.load(Ordering::Relaxed) / 1000,
        t.slowest.lock().unwrap(),
        failures.len()
    );
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

fn cases_from_env(default: u64) -> u64 {
    std::env::var("OLGUARD_PROPTEST_CASES")
        .ok()
        .and_then(|s| s.parse().ok())
        .unwrap_or(default)
}

#[test]
fn proptest_short() {
    run(if cfg!(debug_assertions) { 300 } else { 2_000 });
}

#[test]
#[ignore = "long run: make fuzz"]
fn proptest_long() {
    run(cases_from_env(100_000));
}
