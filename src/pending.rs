use std::collections::BTreeMap;
use std::path::Path;

use crate::corner::is_word;
use crate::fail;
use crate::files;
use crate::model::{Error, Result};

/// key prefix of a pending row that leaves a buffer and corner out of the models
pub const LEFT_OUT: &str = "padtab:left_out:";

/// The pairs that the pending list leaves out of the models, as (buffer, corner) with the row's
/// reason. Rows of other keys are the list's own business and are passed over.
pub fn left_out(path: &Path) -> Result<BTreeMap<(String, String), String>> {
    let text = files::read_to_string(path)?;
    parse(&text).map_err(|e| Error(format!("{}: {e}", path.display())))
}

fn parse(text: &str) -> Result<BTreeMap<(String, String), String>> {
    let mut pairs = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let row = line.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }
        let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
        let Some(pair) = key.strip_prefix(LEFT_OUT) else {
            continue;
        };
        let line_number = index + 1;
        let Some((buffer, corner)) = pair.split_once('/').filter(|(buffer, corner)| is_word(buffer) && is_word(corner)) else {
            fail!("line {line_number}: {key} does not name a pair as {LEFT_OUT}BUFFER/CORNER");
        };
        let reason = reason.trim();
        if reason.is_empty() {
            fail!("line {line_number}: {key} gives no reason");
        }
        if pairs.insert((buffer.to_string(), corner.to_string()), reason.to_string()).is_some() {
            fail!("line {line_number}: {key} stands twice");
        }
    }
    Ok(pairs)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn left_out_rows_are_read_and_others_passed_over() {
        let text = "# rows\n\
                    padtab:left_out:buf_hvt/tt_025C   figure not met: I(VDDQ) misses by 5.71 %\n\
                    padtab:em   not built yet\n\
                    \n\
                    padtab:left_out:buf_g5v0d10v5/ss_100C\tno model: a gate settles late\n";
        let pairs = parse(text).unwrap();
        assert_eq!(pairs.len(), 2);
        assert_eq!(pairs[&("buf_hvt".to_string(), "tt_025C".to_string())], "figure not met: I(VDDQ) misses by 5.71 %");
        assert_eq!(pairs[&("buf_g5v0d10v5".to_string(), "ss_100C".to_string())], "no model: a gate settles late");
        assert!(parse("# nothing left out\npadtab:gpio not built yet\n").unwrap().is_empty());
    }

    #[test]
    fn garbled_rows_fail_with_their_line() {
        for (text, says) in [
            ("padtab:left_out:buf_hvt reason\n", "line 1"),
            ("# a\npadtab:left_out:buf_hvt/ reason\n", "line 2"),
            ("padtab:left_out:/tt_025C reason\n", "does not name a pair"),
            ("padtab:left_out:buf_hvt/tt_025C/x reason\n", "does not name a pair"),
            ("padtab:left_out:buf_hvt/tt_025C\n", "gives no reason"),
            ("padtab:left_out:buf_hvt/tt_025C a\npadtab:left_out:buf_hvt/tt_025C b\n", "line 2: padtab:left_out:buf_hvt/tt_025C stands twice"),
        ] {
            let error = parse(text).unwrap_err().0;
            assert!(error.contains(says), "{text:?}: {error}");
        }
    }

    #[test]
    fn a_missing_list_fails_with_its_name() {
        let error = left_out(Path::new("tests/cases/no_such_pending")).unwrap_err().0;
        assert!(error.contains("tests/cases/no_such_pending"), "{error}");
    }
}
