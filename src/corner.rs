use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::fail;
use crate::model::{Error, Result};

pub const PROCESSES: [&str; 5] = ["tt", "ff", "ss", "sf", "fs"];
pub const TEMP_RANGE: (f64, f64) = (-40.0, 125.0);

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub temp: f64,
    pub supply: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Buffer {
    pub name: String,
    pub netlist: PathBuf,
    pub class: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BufferList {
    buffer: Vec<BufferEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct BufferEntry {
    name: String,
    netlist: String,
    class: String,
}

impl Corner {
    pub fn extrapolated(&self) -> bool {
        self.temp < TEMP_RANGE.0 || self.temp > TEMP_RANGE.1
    }

    pub fn supply_of(&self, class: &str) -> Result<f64> {
        match self.supply.get(class) {
            Some(v) => Ok(*v),
            None => fail!("corner {} has no supply class {}", self.name, class),
        }
    }

    pub fn parse(text: &str, file: &str) -> Result<Corner> {
        let table: toml::Table = text
            .parse()
            .map_err(|e| Error(format!("{file}: {e}")))?;

        let string = |key: &str| -> Result<String> {
            match table.get(key) {
                Some(toml::Value::String(s)) => Ok(s.clone()),
                Some(_) => fail!("{file}: key {key} is not a string"),
                None => fail!("{file}: key {key} is missing"),
            }
        };
        let number = |value: Option<&toml::Value>, key: &str| -> Result<f64> {
            match value {
                Some(toml::Value::Float(v)) if v.is_finite() => Ok(*v),
                Some(toml::Value::Integer(v)) => Ok(*v as f64),
                Some(_) => fail!("{file}: key {key} is not a number"),
                None => fail!("{file}: key {key} is missing"),
            }
        };

        for key in table.keys() {
            if !["name", "process", "temp", "supply"].contains(&key.as_str()) {
                fail!("{file}: unknown key {key}");
            }
        }
        let name = string("name")?;
        let process = string("process")?;
        if !PROCESSES.contains(&process.as_str()) {
            fail!("{file}: key process: unknown process {process} (known: {})", PROCESSES.join(", "));
        }
        let temp = number(table.get("temp"), "temp")?;

        let mut supply = BTreeMap::new();
        match table.get("supply") {
            Some(toml::Value::Table(classes)) => {
                for (class, value) in classes {
                    let volts = number(Some(value), &format!("supply.{class}"))?;
                    if volts <= 0.0 {
                        fail!("{file}: key supply.{class} must be positive");
                    }
                    supply.insert(class.clone(), volts);
                }
            }
            Some(_) => fail!("{file}: key supply is not a table"),
            None => fail!("{file}: key supply is missing"),
        }
        Ok(Corner { name, process, temp, supply })
    }

    pub fn load(path: &Path) -> Result<Corner> {
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error(format!("{}: {e}", path.display())))?;
        Corner::parse(&text, &path.display().to_string())
    }
}

pub fn load_buffers(path: &Path) -> Result<Vec<Buffer>> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{file}: {e}")))?;
    let list: BufferList = toml::from_str(&text).map_err(|e| Error(format!("{file}: {e}")))?;
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut buffers = Vec::new();
    for entry in list.buffer {
        if buffers.iter().any(|b: &Buffer| b.name == entry.name) {
            fail!("{file}: buffer {} is listed twice", entry.name);
        }
        buffers.push(Buffer {
            name: entry.name,
            netlist: folder.join(entry.netlist),
            class: entry.class,
        });
    }
    if buffers.is_empty() {
        fail!("{file}: no buffer listed");
    }
    Ok(buffers)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TT: &str = "name = \"tt_025C\"\nprocess = \"tt\"\ntemp = 25\n[supply]\nvddq_1v8 = 1.80\nvddq_3v3 = 3.30\n";

    #[test]
    fn reads_the_test_corner() {
        let corner = Corner::load(Path::new("tests/cases/corners/tt_025C.toml")).unwrap();
        assert_eq!(corner, Corner::parse(TT, "x").unwrap());
        assert_eq!(corner.supply_of("vddq_1v8").unwrap(), 1.8);
        assert!(!corner.extrapolated());
    }

    #[test]
    fn unknown_process_names_file_and_key() {
        let text = TT.replace("\"tt\"", "\"nokit\"");
        let err = Corner::parse(&text, "corners/x.toml").unwrap_err().0;
        assert!(err.contains("corners/x.toml") && err.contains("process") && err.contains("nokit"), "{err}");
    }

    #[test]
    fn missing_supply_class_fails() {
        let text = TT.replace("vddq_3v3 = 3.30\n", "");
        let corner = Corner::parse(&text, "x").unwrap();
        let err = corner.supply_of("vddq_3v3").unwrap_err().0;
        assert!(err.contains("vddq_3v3"), "{err}");
    }

    #[test]
    fn non_numeric_field_fails() {
        let err = Corner::parse(&TT.replace("temp = 25", "temp = \"hot\""), "x").unwrap_err().0;
        assert!(err.contains("temp"), "{err}");
        let err = Corner::parse(&TT.replace("1.80", "\"1.8\""), "x").unwrap_err().0;
        assert!(err.contains("supply.vddq_1v8"), "{err}");
        assert!(Corner::parse("name = ", "x").is_err());
        assert!(Corner::parse(&TT.replace("temp = 25\n", ""), "x").is_err());
    }

    #[test]
    fn extrapolation_just_past_each_end() {
        for (temp, outside) in [(125.0, false), (125.5, true), (-40.0, false), (-40.5, true), (150.0, true)] {
            let text = TT.replace("temp = 25", &format!("temp = {temp}"));
            assert_eq!(Corner::parse(&text, "x").unwrap().extrapolated(), outside, "{temp}");
        }
    }

    #[test]
    fn buffer_list_resolves_netlists() {
        let buffers = load_buffers(Path::new("tests/cases/buffers.toml")).unwrap();
        let svt = buffers.iter().find(|b| b.name == "buf_svt").unwrap();
        assert_eq!(svt.class, "vddq_1v8");
        assert!(svt.netlist.ends_with("tests/cases/buf_svt.spice"));
        assert!(svt.netlist.exists());
    }
}
