mod common;

use std::path::PathBuf;
use std::process::Command;

/// the corners that take the project's ss and ff supplies to the ends of -40 to 125 C, the normal
/// range of a corner (tests/cases/corners)
const CORNERS: [&str; 3] = ["ss_n40C", "ss_125C", "ff_125C"];

/// the words of characterise's error for a pair whose output gate settles after the 0.5 D limit
const GATE_LAGS: &str = "a gate of the output stage lags its input edge";

/// the words of a signoff/pending reason that leaves a pair out for that error
const GATE_ROW: &str = "gate settles";

/// What one pair gave, against the project's pending list: None where it holds, or the fault.
/// `listed` is the pending list's reason for the pair where it leaves the pair out.
fn judge(pair: &str, written: bool, lags: bool, listed: Option<&str>) -> Option<String> {
    let gate_row = listed.filter(|reason| reason.contains(GATE_ROW));
    match (written, lags, gate_row) {
        (true, false, None) => None,
        (true, false, Some(_)) => Some(format!("{pair}: a model is written, so its row in signoff/pending must go")),
        (false, true, Some(_)) => None,
        (false, true, None) => Some(format!("{pair}: {GATE_LAGS}, and signoff/pending does not leave it out for that")),
        (false, false, _) => Some(format!("{pair}: no model is written, and characterise names no gate that lags")),
        (true, true, _) => Some(format!("{pair}: a model is written beside a gate that lags")),
    }
}

#[test]
fn judge_takes_a_listed_gate_miss_and_refuses_the_rest() {
    let row = Some("figure not met: characterise writes no model, because its pullup gate settles 329.2 ps after a rising input");
    let other = Some("figure not met: I(VDDQ) on the open line misses by 6.10 %");
    assert_eq!(judge("p", true, false, None), None);
    assert_eq!(judge("p", true, false, other), None);
    assert_eq!(judge("p", false, true, row), None);
    assert!(judge("p", true, false, row).unwrap().contains("must go"));
    assert!(judge("p", false, true, None).unwrap().contains("does not leave it out"));
    assert!(judge("p", false, true, other).unwrap().contains("does not leave it out"));
    assert!(judge("p", false, false, row).unwrap().contains("names no gate"));
    assert!(judge("p", true, true, row).unwrap().contains("beside a gate"));
}

/// characterise of every buffer at the three corners, in a project copy that leaves no pair out,
/// writes a model of each, or fails on the gate timing for a pair that signoff/pending leaves out
/// for that reason, which then stands as a listed miss
#[test]
fn every_buffer_is_characterised_at_the_ends_of_the_temperature_range() {
    let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let root = common::project_copy("temperature_ends");
    let jobs = std::thread::available_parallelism().map_or(2, |n| n.get()).max(2);
    let mut command = Command::new(env!("CARGO_BIN_EXE_padtab"));
    command.args(["characterise", "--jobs", &jobs.to_string(), "--cache"]).arg(source.join("build/cache"));
    for corner in CORNERS {
        let file = format!("tests/cases/corners/{corner}.toml");
        assert!(root.join(&file).is_file(), "{file} is missing");
        command.args(["--corner", &file]);
    }
    let output = command.current_dir(&root).output().expect("cannot start padtab");
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    let status = output.status.code();
    assert!(matches!(status, Some(0 | 1)), "characterise ended with {status:?}:\n{stderr}");

    let listed = padtab::pending::left_out(&source.join("signoff/pending")).unwrap();
    let buffers = padtab::corner::load_buffers(&root.join("tests/cases/buffers.toml")).unwrap();
    let mut faults = Vec::new();
    let mut misses = Vec::new();
    for corner in CORNERS {
        for buffer in buffers.iter().map(|buffer| &buffer.name) {
            let pair = format!("{corner}/{buffer}");
            let written = root.join(format!("build/models/{corner}/{buffer}.ibs")).is_file();
            let lags = stderr.contains(&format!("{pair}: {GATE_LAGS}"));
            let reason = listed.get(&(buffer.clone(), corner.to_string())).map(String::as_str);
            match judge(&pair, written, lags, reason) {
                Some(fault) => faults.push(fault),
                None if !written => misses.push(pair),
                None => {}
            }
        }
    }
    assert_eq!(status == Some(0), misses.is_empty(), "characterise's exit status against the pairs without a model:\n{stderr}");
    for pair in &misses {
        println!("listed miss (signoff/pending): {pair} writes no model, because a gate settles late");
    }
    assert!(faults.is_empty(), "{}\n{stderr}", faults.join("\n"));
    std::fs::remove_dir_all(&root).unwrap();
}
