use std::collections::BTreeMap;
use std::path::Path;

use crate::fail;
use crate::model::{Error, Result};

/// fills {{key}} placeholders; an unknown, unused or unfilled placeholder is an error
pub fn fill<K: std::borrow::Borrow<str> + Ord + std::fmt::Display>(
    template: &str,
    values: &BTreeMap<K, String>,
    what: &str,
) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 1024);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let Some(end) = rest[start..].find("}}") else {
            fail!("{what}: unclosed placeholder");
        };
        let key = &rest[start + 2..start + end];
        match values.get(key) {
            Some(value) => out.push_str(value),
            None => fail!("{what}: no value for placeholder {key}"),
        }
        used.insert(key);
        rest = &rest[start + end + 2..];
    }
    out.push_str(rest);
    for key in values.keys() {
        if !used.contains(key.borrow()) {
            fail!("{what}: value {key} is not used by the template");
        }
    }
    Ok(out)
}

pub fn load_template(root: &Path, name: &str) -> Result<String> {
    let path = root.join("templates").join(name);
    std::fs::read_to_string(&path).map_err(|e| Error(format!("{}: {e}", path.display())))
}

/// Most time points that a transient of any template may take. The largest deck of the bench
/// takes about 9,000; a transient that creeps at femtosecond steps reaches this within a minute
/// of CPU and then fails, where it would otherwise run on, since the pool has no time-out.
pub const MAX_POINTS: usize = 100_000;

/// the control line that pauses a transient at `limit` time points, counted from its start
pub fn point_stop(limit: usize) -> String {
    format!("stop after {limit}")
}

/// Control lines, after a transient, that end the run without its raw file once it has reached
/// `limit` time points. The pool fails a run whose log holds "error:".
pub fn point_check(limit: usize) -> String {
    [
        format!("if length(time) ge {limit}"),
        "  let last = time[length(time) - 1]".to_string(),
        format!("  echo error: the transient took {limit} time points and stopped at $&last s"),
        "  quit".to_string(),
        "end".to_string(),
    ]
    .join("\n")
}

/// a number as ngspice reads it, with enough digits to round-trip
pub fn num(value: f64) -> String {
    format!("{value:.9e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&'static str, &str)]) -> BTreeMap<&'static str, String> {
        pairs.iter().map(|(k, v)| (*k, v.to_string())).collect()
    }

    #[test]
    fn fills_every_placeholder() {
        let text = fill("v1 a 0 {{vddq}}\n.temp {{temp}} {{vddq}}", &values(&[("vddq", "1.8"), ("temp", "25")]), "t").unwrap();
        assert_eq!(text, "v1 a 0 1.8\n.temp 25 1.8");
    }

    #[test]
    fn missing_unused_and_unclosed_fail() {
        assert!(fill("{{vddq}} {{temp}}", &values(&[("vddq", "1.8")]), "t").is_err());
        assert!(fill("{{vddq}}", &values(&[("vddq", "1.8"), ("temp", "25")]), "t").is_err());
        assert!(fill("{{vddq", &values(&[("vddq", "1.8")]), "t").is_err());
    }

    /// an RC charged through a ramp, whose transient takes about `span / step` time points
    fn rc_deck(limit: usize) -> String {
        format!(
            "* point limit\nv1 a 0 pwl(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.control\nset filetype=binary\n{}\n\
             tran 1p 2n 0 1p\n{}\nwrite rc.raw v(b)\nquit\n.endc\n.end\n",
            point_stop(limit),
            point_check(limit)
        )
    }

    #[test]
    fn a_transient_past_its_point_limit_fails_and_one_within_it_runs() {
        let base = std::env::temp_dir().join(format!("padtab-points-{}", std::process::id()));
        let jobs: Vec<crate::pool::Job> = [("within", 10_000), ("past", 500)]
            .iter()
            .map(|(name, limit)| {
                let folder = base.join(name);
                std::fs::create_dir_all(&folder).unwrap();
                crate::pool::Job { name: name.to_string(), folder, deck: rc_deck(*limit) }
            })
            .collect();
        let results = crate::pool::run(jobs, 2, None);
        assert!(results[0].is_ok(), "{:?}", results[0].as_ref().err());
        assert!(base.join("within/rc.raw").exists());
        let error = results[1].as_ref().unwrap_err().0.clone();
        assert!(error.contains("took 500 time points"), "{error}");
        assert!(!base.join("past/rc.raw").exists());
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn numbers_round_trip() {
        for v in [1.8, 0.9, -1.8e-3, 12e-9] {
            assert_eq!(num(v).parse::<f64>().unwrap(), v);
        }
    }
}
