use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::fail;
use crate::model::{Error, Result};

pub const PROCESSES: [&str; 5] = ["tt", "ff", "ss", "sf", "fs"];
pub const TEMP_RANGE: (f64, f64) = (-40.0, 125.0);

/// absolute zero (C); a corner must lie above it
pub const ABSOLUTE_ZERO: f64 = -273.15;

/// a supply class: its nominal VDDQ and the spacing of its fixture grid (V)
#[derive(Debug)]
pub struct Class {
    pub name: &'static str,
    pub nominal: f64,
    pub step: f64,
}

impl Class {
    /// a corner's supply of this class must lie below this
    pub fn limit(&self) -> f64 {
        2.0 * self.nominal
    }
}

pub const CLASSES: [Class; 2] =
    [Class { name: "vddq_1v8", nominal: 1.8, step: 0.2 }, Class { name: "vddq_3v3", nominal: 3.3, step: 0.45 }];

pub fn class(name: &str) -> Result<&'static Class> {
    match CLASSES.iter().find(|class| class.name == name) {
        Some(class) => Ok(class),
        None => {
            let known: Vec<&str> = CLASSES.iter().map(|class| class.name).collect();
            fail!("unknown supply class {name} (known: {})", known.join(", "))
        }
    }
}

/// a plain word of ASCII letters, digits and underscores, as folder names need
pub fn is_word(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
}

/// Corner names become folder names, so they are plain words.
pub fn check_name(name: &str) -> Result<()> {
    if !is_word(name) {
        fail!("corner name '{name}' is not a word of letters, digits and underscores");
    }
    Ok(())
}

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
        check_name(&name).map_err(|e| Error(format!("{file}: key name: {e}")))?;
        let process = string("process")?;
        if !PROCESSES.contains(&process.as_str()) {
            fail!("{file}: key process: unknown process {process} (known: {})", PROCESSES.join(", "));
        }
        let temp = number(table.get("temp"), "temp")?;
        if temp <= ABSOLUTE_ZERO {
            fail!("{file}: key temp: {temp} C is not above absolute zero ({ABSOLUTE_ZERO} C)");
        }

        let mut supply = BTreeMap::new();
        match table.get("supply") {
            Some(toml::Value::Table(classes)) => {
                for (class, value) in classes {
                    let volts = number(Some(value), &format!("supply.{class}"))?;
                    let known = self::class(class).map_err(|e| Error(format!("{file}: key supply.{class}: {e}")))?;
                    if volts <= 0.0 {
                        fail!("{file}: key supply.{class} must be positive");
                    }
                    if volts >= known.limit() {
                        fail!(
                            "{file}: key supply.{class}: {volts} V is not below {} V, twice the class's nominal {} V",
                            known.limit(),
                            known.nominal
                        );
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
        class(&entry.class).map_err(|e| Error(format!("{file}: buffer {}: {e}", entry.name)))?;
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
    fn a_corner_name_that_is_not_a_plain_word_fails() {
        for name in ["../../../x", "", "tt 025C", "tt/025C", "tt-025C", ".."] {
            let err = Corner::parse(&TT.replace("tt_025C", name), "corners/x.toml").unwrap_err().0;
            assert!(err.contains("corners/x.toml: key name") && err.contains("letters, digits and underscores"), "{name}: {err}");
        }
        assert_eq!(Corner::parse(&TT.replace("tt_025C", "Tt_025C_2"), "x").unwrap().name, "Tt_025C_2");
    }

    #[test]
    fn a_temperature_at_or_below_absolute_zero_fails() {
        for (temp, refused) in [(-273.15, true), (-300.0, true), (-273.14, false)] {
            let parsed = Corner::parse(&TT.replace("temp = 25", &format!("temp = {temp}")), "x");
            assert_eq!(parsed.is_err(), refused, "{temp}");
            if refused {
                assert!(parsed.unwrap_err().0.contains("absolute zero"));
            }
        }
    }

    #[test]
    fn a_supply_at_twice_its_class_nominal_fails() {
        let err = Corner::parse(&TT.replace("1.80", "18"), "corners/x.toml").unwrap_err().0;
        assert!(err.contains("supply.vddq_1v8") && err.contains("18 V is not below 3.6 V"), "{err}");
        assert!(Corner::parse(&TT.replace("1.80", "3.6"), "x").is_err());
        assert!(Corner::parse(&TT.replace("1.80", "3.59"), "x").is_ok());
        assert!(Corner::parse(&TT.replace("3.30", "6.6"), "x").unwrap_err().0.contains("6.6 V"));
        assert!(Corner::parse(&TT.replace("3.30", "6.59"), "x").is_ok());
    }

    #[test]
    fn an_unknown_supply_class_fails_in_a_corner_and_in_a_buffer_list() {
        let err = Corner::parse(&TT.replace("vddq_3v3", "vddq_nokit"), "x").unwrap_err().0;
        assert!(err.contains("supply.vddq_nokit") && err.contains("unknown supply class"), "{err}");
        let folder = std::env::temp_dir().join(format!("padtab-classes-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let list = folder.join("buffers.toml");
        std::fs::write(&list, "[[buffer]]\nname = \"buf_svt\"\nnetlist = \"buf_svt.spice\"\nclass = \"vddq_nokit\"\n").unwrap();
        let err = load_buffers(&list).unwrap_err().0;
        assert!(err.contains("buffers.toml: buffer buf_svt: unknown supply class vddq_nokit"), "{err}");
        std::fs::remove_dir_all(&folder).unwrap();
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
