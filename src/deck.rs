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

    #[test]
    fn numbers_round_trip() {
        for v in [1.8, 0.9, -1.8e-3, 12e-9] {
            assert_eq!(num(v).parse::<f64>().unwrap(), v);
        }
    }
}
