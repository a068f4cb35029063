use std::path::{Path, PathBuf};

use crate::fail;
use crate::model::{Error, Result};

/// numbered lines and their byte ranges
pub(crate) fn lines(text: &[u8]) -> impl Iterator<Item = (usize, usize, usize)> + '_ {
    let mut start = 0;
    let mut number = 0;
    std::iter::from_fn(move || {
        if start >= text.len() {
            return None;
        }
        let end = text[start..].iter().position(|&b| b == b'\n').map_or(text.len(), |i| start + i + 1);
        number += 1;
        let line = (number, start, end);
        start = end;
        Some(line)
    })
}

/// words, unquoted, up to a comment
pub(crate) fn words(line: &str) -> Vec<String> {
    let mut out = Vec::new();
    let mut rest = line.trim();
    while !rest.is_empty() {
        let quote = rest.chars().next().filter(|c| *c == '"' || *c == '\'');
        let (word, tail) = match quote {
            Some(q) => match rest[1..].find(q) {
                Some(end) => (&rest[1..1 + end], &rest[2 + end..]),
                None => (&rest[1..], ""),
            },
            None => {
                if rest.starts_with(';') || rest.starts_with('$') || rest.starts_with("//") {
                    break;
                }
                let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
                (&rest[..end], &rest[end..])
            }
        };
        out.push(word.to_string());
        rest = tail.trim_start();
    }
    out
}

/// whole section and its body
pub(crate) fn find_section<'a>(text: &'a [u8], section: &str, what: &str) -> Result<(&'a [u8], &'a [u8])> {
    let mut opened: Option<(usize, usize)> = None;
    for (_, start, end) in lines(text) {
        let line = String::from_utf8_lossy(&text[start..end]);
        let words = words(&line);
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        match opened {
            None if keyword.starts_with(".lib") && words.len() == 2 && words[1].eq_ignore_ascii_case(section) => {
                opened = Some((start, end));
            }
            Some((head, body)) if keyword.starts_with(".endl") => return Ok((&text[head..end], &text[body..start])),
            _ => {}
        }
    }
    match opened {
        Some(_) => fail!("section {section} of {what} has no .endl"),
        None => fail!("{what} has no section {section}"),
    }
}

pub use crate::kit::{kit_library, kit_spinit};

/// The lines of one section of the kit library, its includes named by absolute path. ngspice
/// reads every section's includes for a `.lib` call, so the section's own lines load its
/// models in a fraction of the time (0.2 s against 5.4 s for buf_svt at tt).
pub fn kit_section(library: &Path, section: &str) -> Result<String> {
    let place = library.display().to_string();
    let text = std::fs::read(library).map_err(|e| Error(format!("{place}: {e}")))?;
    let (_, inside) = find_section(&text, section, &place)?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut out = format!("* section {section} of {place}\n");
    for line in String::from_utf8_lossy(inside).lines() {
        let words = words(line);
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        if keyword.starts_with('*') {
            continue;
        }
        if keyword.starts_with(".inc") {
            let Some(name) = words.get(1) else {
                fail!("section {section} of {place}: an .include names no file");
            };
            let path = if Path::new(name).is_absolute() { PathBuf::from(name) } else { folder.join(name) };
            if !path.is_file() {
                fail!("section {section} of {place} includes {}, which is missing", path.display());
            }
            out.push_str(&format!(".include {}\n", path.display()));
        } else if keyword.starts_with(".param") {
            out.push_str(line.trim());
            out.push('\n');
        } else {
            fail!("section {section} of {place} holds a line that a deck cannot take: {}", line.trim());
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn made_up_library(body: &str) -> (PathBuf, PathBuf) {
        let folder = std::env::temp_dir().join(format!("padtab-kit-section-{}-{}", std::process::id(), body.len()));
        std::fs::create_dir_all(folder.join("models")).unwrap();
        std::fs::write(folder.join("models/fet.spice"), "* fet\n").unwrap();
        let library = folder.join("nokit.lib.spice");
        std::fs::write(&library, format!("* library\n.lib other\n.include models/none.spice\n.endl other\n\n.lib fast\n{body}.endl fast\n")).unwrap();
        (folder, library)
    }

    #[test]
    fn a_kit_section_is_given_by_its_own_lines() {
        let (folder, library) = made_up_library("* the fast corner\n.param corner_factor=1\n.include models/fet.spice\n");
        let text = kit_section(&library, "fast").unwrap();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1..], [".param corner_factor=1".to_string(), format!(".include {}", folder.join("models/fet.spice").display())]);
        assert!(kit_section(&library, "slow").is_err());
        assert!(kit_section(&folder.join("missing.lib.spice"), "fast").is_err());
        std::fs::remove_dir_all(&folder).unwrap();

        for (body, what) in [(".include models/none.spice\n", "missing"), (".lib nokit.lib.spice other\n", "cannot take"), (".include\n", "names no file")] {
            let (folder, library) = made_up_library(body);
            let err = kit_section(&library, "fast").unwrap_err().0;
            assert!(err.contains(what), "{err}");
            std::fs::remove_dir_all(&folder).unwrap();
        }
    }

    /// the expanded section against ngspice's own .lib call: the same operating point
    #[test]
    fn the_expanded_kit_section_gives_the_lib_call_s_operating_point() {
        let _lock = crate::pool::ngspice_test_lock();
        let library = kit_library().unwrap();
        let netlist = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/buf_svt.spice");
        let circuit = format!(
            ".include {}\n.temp 100\nvdd vddq 0 1.62\nvpad pad 0 0.7\nx1 0 vddq pad vddq 0 buf_svt\n\
             .control\nop\nprint i(vpad) i(vdd)\n.endc\n.end\n",
            netlist.display()
        );
        let base = std::env::temp_dir().join(format!("padtab-kit-op-{}", std::process::id()));
        let mut printed = Vec::new();
        for (name, models) in [("lib", format!(".lib {library} ss\n")), ("section", kit_section(Path::new(&library), "ss").unwrap())] {
            let job = crate::pool::Job { name: name.into(), folder: base.join(name), deck: format!("* kit {name}\n{models}{circuit}") };
            let finished = crate::pool::run_one(&job, None).unwrap();
            let values: Vec<f64> = finished
                .log
                .lines()
                .filter_map(|line| line.split_once(" = ").and_then(|(_, value)| value.trim().parse().ok()))
                .collect();
            assert_eq!(values.len(), 2, "{}", finished.log);
            printed.push(values);
        }
        assert!(printed[0][0].abs() > 1e-3, "{:?}", printed);
        assert_eq!(printed[0], printed[1]);
        std::fs::remove_dir_all(&base).unwrap();
    }
}
