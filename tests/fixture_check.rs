use std::path::{Path, PathBuf};

mod common;

use padtab::cache::Cache;
use padtab::characterise;
use padtab::corner::{self, Corner};
use padtab::figures;
use padtab::fixture_check::{self, Drive, Figure};
use padtab::ibis;
use padtab::model::{Direction, Model};
use padtab::pool;
use padtab::solve;

/// the .ibs text with every row of the [Composite Current] table after the waveform of
/// `direction` at `v_fixture` moved by `shift` A, and the number of rows moved
fn shift_composite(text: &str, direction: Direction, v_fixture: f64, shift: f64) -> (String, usize) {
    let waveform = match direction {
        Direction::Rising => "[Rising Waveform]",
        Direction::Falling => "[Falling Waveform]",
    };
    let mut out = String::new();
    let mut in_waveform = false;
    let mut chosen = false;
    let mut in_table = false;
    let mut moved = 0;
    for line in text.lines() {
        if line.starts_with('[') {
            in_table = chosen && line.starts_with("[Composite Current]");
            if !in_table {
                chosen = false;
            }
            in_waveform = line.starts_with(waveform);
        } else if in_waveform && let Some(value) = line.strip_prefix("V_fixture =") {
            chosen = (value.trim().parse::<f64>().unwrap() - v_fixture).abs() < 1e-6;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if in_table && !line.starts_with('|') && words.len() == 4 {
            let current: f64 = words[1].parse().unwrap();
            out.push_str(&format!("  {}   {:.6e}      NA      NA\n", words[0], current + shift));
            moved += 1;
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    (out, moved)
}

fn check(root: &Path, name: &str, written: &Model, dense: &Model) -> Vec<Figure> {
    let rising = solve::solve_edge(written, Direction::Rising).unwrap();
    let falling = solve::solve_edge(written, Direction::Falling).unwrap();
    let figures = fixture_check::check_in(&root.join(name), root, written, &rising, &falling, dense, 2, |job| pool::run_one(job, None))
        .unwrap_or_else(|e| panic!("{name}: {e}"));
    println!("{name}:\n{}", fixture_check::lines(&figures));
    figures
}

// The test reads the .ibs that characterise wrote (common::characterised, copied into its own root,
// where the check's runs go) and, for the dense model, the raw file of the cache entries that
// characterise used, extracted as characterise extracts them.
#[test]
fn a_composite_table_moved_by_two_percent_of_its_peak_fails_the_forced_check() {
    let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    let root = common::models_copy("fixture_check");
    let cache_folder = source.join("build/cache");

    // written model, with its report holding the check's figures
    for file in figures::model_files(&root, "tt_025C", "buf_svt") {
        assert!(file.is_file(), "characterise wrote no {}", file.display());
    }
    let report = std::fs::read_to_string(root.join("build/models/tt_025C/buf_svt.report.txt")).unwrap();
    assert!(report.contains("composite_forced_falling_vfix1.80_pct = "), "{report}");
    let ibs = root.join("build/models/tt_025C/buf_svt.ibs");
    let text = std::fs::read_to_string(&ibs).unwrap();
    let written = ibis::read(&text).unwrap();

    // dense model from the cache entry
    let corner = Corner::load(&root.join("tests/cases/corners/tt_025C.toml")).unwrap();
    let buffers = corner::load_buffers(&root.join("tests/cases/buffers.toml")).unwrap();
    let buffer = buffers.iter().find(|b| b.name == "buf_svt").unwrap();
    let ngspice = pool::ngspice_version().unwrap();
    let cache = Cache::open(&cache_folder).unwrap();
    let dense = characterise::cached_extraction(&root, &cache, buffer, &corner, &ngspice).unwrap().model;
    assert_eq!(dense.header, written.header);

    // the falling table at V_fixture = VDDQ, moved by 2 % of its written peak
    let (direction, v_fixture) = (Direction::Falling, written.header.vddq);
    let index = written.edges(direction).iter().position(|e| e.v_fixture == v_fixture).unwrap();
    let peak = written.edges(direction)[index].current.max_abs();
    let (changed_text, moved) = shift_composite(&text, direction, v_fixture, 0.02 * peak);
    let changed = ibis::read(&changed_text).unwrap();
    assert_eq!(moved, written.edges(direction)[index].current.len());
    let mut expected = written.clone();
    expected.falling[index].current.y.iter_mut().for_each(|i| *i += 0.02 * peak);
    for (got, want) in changed.falling[index].current.y.iter().zip(&expected.falling[index].current.y) {
        assert!((got - want).abs() < 1e-6 * peak);
    }
    assert_eq!(changed.rising, written.rising);
    for (other, table) in changed.falling.iter().enumerate().filter(|(other, _)| *other != index) {
        assert_eq!(table, &written.falling[other]);
    }

    let unchanged = check(&root, "unchanged", &written, &dense);
    let moved_figures = check(&root, "changed", &changed, &dense);
    let missed: Vec<String> = unchanged.iter().filter(|f| f.missed()).map(|f| f.name.clone()).collect();
    assert!(missed.is_empty(), "the written model misses {missed:?}");
    let name = format!("composite_{}_{}_vfix{v_fixture:.2}", Drive::Forced.name(), direction.name());
    let figure = moved_figures.iter().find(|f| f.name == name).unwrap();
    println!("{name} = {:.2} % with the table moved", figure.worst.pct);
    assert!(figure.missed(), "{name} = {} % passes with the table moved", figure.worst.pct);
    std::fs::remove_dir_all(&root).unwrap();
}
