//! Parameter tables: refusals of every kind, with key, value, bound and reason.

use super::*;
use serde_json::json;

const T: &[Param] = &[
    Param::count("n", 1, 16, "sixteen at most"),
    Param::len_max("l", 10_000, "ten µm at most"),
    Param::counts("r", 1, 8, (2, 4), "eight at most"),
    Param::flag("c"),
    Param::real("i", 0.0, 10.0, "ten at most").or(Default::Real(0.0)),
    Param::len("g").or(Default::Derived),
];

fn refused(v: Value) -> ParamError {
    Params::parse(T, &v).unwrap_err()
}

#[test]
fn a_good_set_reads_with_defaults() {
    let p = Params::parse(T, &json!({"n": 3, "l": 1.5, "r": [1, 8]})).unwrap();
    assert_eq!(p.count("n"), 3);
    assert_eq!(p.len("l"), 1_500);
    assert_eq!(p.counts("r"), vec![1, 8]);
    assert!(!p.flag("c"));
    assert_eq!(p.real("i"), 0.0);
    assert_eq!(p.opt_len("g"), None);
}

#[test]
fn every_kind_of_bad_value_is_refused_with_key_value_bound_and_reason() {
    let base = json!({"n": 3, "l": 1.5, "r": [1, 8]});
    let with = |k: &str, v: Value| {
        let mut b = base.clone();
        b[k] = v;
        b
    };
    let e = refused(with("n", json!("2")));
    assert_eq!(e.param, "n");
    assert!(e.to_string().contains("\"2\""), "{e}");
    let e = refused(with("c", json!("yes")));
    assert_eq!(e.param, "c");
    let e = refused(with("r", json!([1, 8, 2.5])));
    assert_eq!(e.param, "r[2]");
    assert!(e.msg.contains("not an integer"), "{e}");
    let e = refused(with("l", json!(1e12)));
    assert!(
        e.msg.contains("above the maximum 10") && e.msg.contains("ten µm"),
        "{e}"
    );
    let e = refused(with("l", json!(-1.0)));
    assert!(e.msg.contains("below the minimum"), "{e}");
    let e = refused(with("n", json!(1e30)));
    assert!(e.msg.contains("above the maximum 16"), "{e}");
    let e = refused(with("n", json!(u64::MAX)));
    assert!(e.msg.contains("above the maximum 16"), "{e}");
    let e = refused(with("n", json!(2.5)));
    assert!(e.msg.contains("not an integer"), "{e}");
    let e = refused(with("lenght", json!(1.0)));
    assert_eq!(e.param, "lenght");
    assert!(e.msg.contains("unknown"), "{e}");
    let e = refused(json!({"l": 1.5, "r": [1, 8]}));
    assert_eq!(e.param, "n");
    assert!(e.msg.contains("missing"), "{e}");
    let e = refused(json!([1, 2]));
    assert_eq!(e.rule, "parameter file");
    let e = refused(with("r", json!([1])));
    assert_eq!(e.param, "r");
    let e = refused(with("l", json!(1.0001)));
    assert!(e.rule.contains("grid"), "{e}");
}

#[test]
fn a_key_given_twice_is_refused() {
    let e = parse_json(r#"{"l": 1.0, "l": 1e12}"#).unwrap_err();
    assert!(e.contains("`l` appears twice"), "{e}");
    assert_eq!(
        parse_json(r#"{"r": [1, 2.5], "c": true}"#).unwrap(),
        json!({"r": [1, 2.5], "c": true})
    );
    assert!(parse_json("1e400").is_err());
    assert!(parse_json(&"[".repeat(100_000)).is_err());
}

#[test]
fn net_names_are_plain_identifiers() {
    const N: &[Param] = &[Param::net("net").or_net("VSS")];
    assert_eq!(Params::parse(N, &json!({})).unwrap().net("net"), "VSS");
    for bad in [
        json!(""),
        json!("a b"),
        json!("1x"),
        json!(7),
        json!("x".repeat(33)),
    ] {
        assert!(Params::parse(N, &json!({ "net": bad })).is_err(), "{bad}");
    }
}
