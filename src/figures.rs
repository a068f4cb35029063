use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use serde::{Deserialize, Serialize};

use crate::extract;
use crate::fail;
use crate::ibis::{Budgets, InterpolationPoints};
use crate::load::Load;
use crate::measure::EdgeScore;
use crate::model::{Error, Result};

pub use crate::load::{BOUND_PCT, EDGES, TRAINS};

/// bound on how far the rescaling moves ku or kd at an edge's start or end
pub const RESCALE_BOUND_PCT: f64 = 1.0;

/// the C_comp splits printed beside the written one: (PAD bias, frequency)
pub const C_COMP_TERMS: [(&str, &str); 4] = [("mid", "10mhz"), ("mid", "1ghz"), ("0v", "100mhz"), ("vddq", "100mhz")];

/// an interpolation term: its name, the scale from the budget's unit to the printed one, and the budget
pub struct Interpolation {
    pub name: &'static str,
    pub scale: f64,
    pub budget: f64,
}

impl Interpolation {
    pub fn bound(&self) -> f64 {
        self.budget * self.scale
    }
}

pub const INTERPOLATION: [Interpolation; 4] = [
    Interpolation { name: "iv_interpolation_ma", scale: 1e3, budget: Budgets::DEFAULT.iv_amps },
    Interpolation { name: "vt_interpolation_pct", scale: 100.0, budget: Budgets::DEFAULT.waveform_share },
    Interpolation { name: "it_interpolation_pct", scale: 100.0, budget: Budgets::DEFAULT.composite_share },
    Interpolation { name: "clamp_interpolation_pct", scale: 100.0, budget: Budgets::DEFAULT.iv_share },
];

/// how far the rescaling moves ku or kd: rising start and end, falling start and end
pub const RESCALE_TERMS: [&str; 4] =
    ["rising_rescale_start_pct", "rising_rescale_end_pct", "falling_rescale_start_pct", "falling_rescale_end_pct"];

/// what the playback's shared vertex times add to each kind of table, and how many there are
pub const PLAYBACK_TERMS: [&str; 4] = ["resample_iv_ma", "resample_vt_pct", "resample_it_pct", "playback_vertices"];

/// CPU of the transistor deck and of the playback decks (s), and their ratio
pub const CPU_FIGURES: [&str; 3] = ["cpu_transistor_s", "cpu_playback_s", "cpu_playback_ratio"];

/// budget of the playback's CPU as a share of the transistor deck's
pub const CPU_RATIO_BUDGET: f64 = 0.2;

fn point_lists(points: &InterpolationPoints) -> [&[f64]; 4] {
    [&points.iv_amps, &points.waveform_share, &points.composite_share, &points.clamp_share]
}

/// the worst of each interpolation term in its printed unit
fn worst_values(points: &InterpolationPoints) -> [f64; 4] {
    let worst = points.worst();
    let values = [worst.iv_amps, worst.waveform_share, worst.composite_share, worst.clamp_share];
    std::array::from_fn(|k| values[k] * INTERPOLATION[k].scale)
}

/// the worst of each interpolation term as a report line, in its printed unit
pub fn worst_lines(points: &InterpolationPoints) -> String {
    let mut out = String::new();
    for (term, value) in INTERPOLATION.iter().zip(worst_values(points)) {
        let _ = writeln!(out, "{} = {value:.6}", term.name);
    }
    out
}

/// the interpolation terms past their bounds, each with its worst value
pub fn interpolation_misses(points: &InterpolationPoints) -> Vec<String> {
    INTERPOLATION
        .iter()
        .zip(worst_values(points))
        .filter(|(term, value)| !(*value <= term.bound()))
        .map(|(term, value)| format!("{} = {value:.6} against a bound of {}", term.name, term.bound()))
        .collect()
}

/// every point's error of each interpolation term, one line a term, in its printed unit
pub fn points_text(points: &InterpolationPoints) -> String {
    let mut out = String::new();
    for (term, values) in INTERPOLATION.iter().zip(point_lists(points)) {
        let listed: Vec<String> = values.iter().map(|v| format!("{:.4e}", v * term.scale)).collect();
        let _ = writeln!(out, "{} = {}", term.name, listed.join(" "));
    }
    out
}

pub fn model_folder(root: &Path, corner: &str) -> PathBuf {
    root.join("build").join("models").join(corner)
}

/// the files written for one buffer at one corner
pub fn model_files(root: &Path, corner: &str, buffer: &str) -> Vec<PathBuf> {
    let folder = model_folder(root, corner);
    let mut files: Vec<PathBuf> =
        ["ibs", "sp", "report.txt"].iter().map(|extension| folder.join(format!("{buffer}.{extension}"))).collect();
    files.push(points_file(root, corner, buffer));
    files
}

pub fn points_file(root: &Path, corner: &str, buffer: &str) -> PathBuf {
    model_folder(root, corner).join(format!("{buffer}.interpolation.txt"))
}

pub fn report_folder(root: &Path) -> PathBuf {
    root.join("build").join("report")
}

pub fn data_folder(root: &Path) -> PathBuf {
    report_folder(root).join("data")
}

pub fn data_name(buffer: &str, corner: &str, load: &str) -> String {
    format!("{buffer}.{corner}.{load}.toml")
}

/// direction of an overdrive record, which spans a state's whole record
pub const WHOLE_RECORD: &str = "whole record";

/// one bench's figures, per-edge scores and budget terms
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BenchData {
    pub buffer: String,
    pub corner: String,
    pub load: String,
    pub figures: BTreeMap<String, f64>,
    pub levels: BTreeMap<String, f64>,
    pub terms: BTreeMap<String, f64>,
    /// CPU of the bench's decks, which differs from load to load
    pub cpu: BTreeMap<String, f64>,
    pub edges: Vec<EdgeRecord>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EdgeRecord {
    pub figure: String,
    pub train: String,
    pub index: usize,
    pub direction: String,
    pub pct: f64,
    /// vpad: reference delay from the input's 50 % point; ivddq: time of the largest difference
    pub delay_ps: f64,
}

impl EdgeRecord {
    pub fn new(figure: &str, train: &str, score: &EdgeScore) -> EdgeRecord {
        EdgeRecord {
            figure: figure.to_string(),
            train: train.to_string(),
            index: score.index,
            direction: if score.rising { "rising" } else { "falling" }.to_string(),
            pct: score.pct,
            delay_ps: score.delay * 1e12,
        }
    }
}

/// writes the data file of one bench through a temporary file, so a reader never sees half of it
pub fn write_data(root: &Path, data: &BenchData) -> Result<PathBuf> {
    let folder = data_folder(root);
    crate::files::create_dir_all(&folder)?;
    let path = folder.join(data_name(&data.buffer, &data.corner, &data.load));
    let text = toml::to_string(data).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    crate::files::write_whole(&path, text)?;
    Ok(path)
}

/// every budget term that a data file must hold
pub fn required_terms() -> Vec<String> {
    let mut names: Vec<String> = RESCALE_TERMS.iter().chain(&PLAYBACK_TERMS).map(|name| name.to_string()).collect();
    names.push("composite_fixture_difference_pct".into());
    names.push("c_comp_pullup_ff".into());
    names.push("c_comp_pulldown_ff".into());
    names.extend(written_term_names());
    names
}

/// the report's names of the terms that only characterise can measure: the interpolation
/// errors of the written tables against its dense data, and C_comp beside the written split
pub fn written_term_names() -> Vec<String> {
    let mut names: Vec<String> = INTERPOLATION.iter().map(|term| term.name.to_string()).collect();
    for (bias, frequency) in C_COMP_TERMS {
        for part in ["pullup", "pulldown"] {
            names.push(extract::c_comp_name(part, bias, frequency));
        }
    }
    names
}

/// bound of a budget term in its printed unit, where it has one
pub fn term_bound(name: &str) -> Option<f64> {
    if let Some(term) = INTERPOLATION.iter().find(|term| term.name == name) {
        return Some(term.bound());
    }
    RESCALE_TERMS.contains(&name).then_some(RESCALE_BOUND_PCT)
}

pub fn figure_name(figure: &str, load: &str) -> String {
    format!("{figure}_{load}_pct")
}

pub fn train_figure_name(figure: &str, load: &str, train: &str) -> String {
    format!("{figure}_{load}_{train}_pct")
}

pub fn check_value(name: &str, value: f64) -> Result<()> {
    if !value.is_finite() || value < 0.0 {
        fail!("{name} is {value}, not a finite value of 0 or more");
    }
    Ok(())
}

pub fn worst(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::NEG_INFINITY, f64::max)
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

fn check_data(data: &BenchData, file_name: &str) -> Result<()> {
    for (what, text) in [("buffer", &data.buffer), ("corner", &data.corner), ("load", &data.load)] {
        if text.is_empty() || text.contains(['.', '/', '\\']) {
            fail!("{what} '{text}' is empty or holds '.' or a slash");
        }
    }
    let load = Load::parse(&data.load)?;
    let expected = data_name(&data.buffer, &data.corner, load.name());
    if file_name != expected {
        fail!("it holds {} at {} on load {} and should be named {expected}", data.buffer, data.corner, data.load);
    }

    // figures against their edges
    let parts = load.parts();
    for &(figure, _) in load.figures() {
        let name = figure_name(figure, &data.load);
        let Some(&overall) = data.figures.get(&name) else {
            fail!("no figure {name}");
        };
        check_value(&name, overall)?;
        let mut all = Vec::new();
        for &part in &parts {
            let part_name = train_figure_name(figure, &data.load, part);
            let Some(&value) = data.figures.get(&part_name) else {
                fail!("no figure {part_name}");
            };
            let edges: Vec<&EdgeRecord> =
                data.edges.iter().filter(|e| e.figure == figure && e.train == part).collect();
            let indices: Vec<usize> = edges.iter().map(|e| e.index).collect();
            let Some(records) = load.records(part) else {
                fail!("load {} has no part {part}", data.load);
            };
            if indices != (0..records).collect::<Vec<_>>() {
                fail!("{figure} on {part} has edges {indices:?}, not 0 to {}", records - 1);
            }
            for edge in &edges {
                check_value(&format!("{figure} edge {} of {part}", edge.index), edge.pct)?;
                if !edge.delay_ps.is_finite() {
                    fail!("{figure} edge {} of {part} has a delay of {}", edge.index, edge.delay_ps);
                }
                let expected = match (load, crate::load::edge_rises(part, edge.index)) {
                    (Load::Overdrive, _) => WHOLE_RECORD,
                    (_, Some(true)) => "rising",
                    (_, Some(false)) => "falling",
                    (_, None) => fail!("{figure} edge {} of {part}: no train has that label", edge.index),
                };
                if edge.direction != expected {
                    fail!("{figure} edge {} of {part} is '{}', not {expected}", edge.index, edge.direction);
                }
            }
            let part_worst = worst(edges.iter().map(|e| e.pct));
            if !same(value, part_worst) {
                fail!("{part_name} is {value} but its worst edge is {part_worst}");
            }
            all.extend(edges.iter().map(|e| e.pct));
        }
        if !same(overall, worst(all.iter().copied())) {
            fail!("{name} is {overall} but the worst of its parts is {}", worst(all.iter().copied()));
        }
    }
    let known =
        |e: &EdgeRecord| load.figures().iter().any(|(figure, _)| *figure == e.figure) && parts.contains(&e.train.as_str());
    if let Some(stray) = data.edges.iter().find(|e| !known(e)) {
        fail!("an edge of unknown figure '{}' or part '{}'", stray.figure, stray.train);
    }

    for name in required_terms() {
        let Some(&value) = data.terms.get(&name) else {
            fail!("no budget term {name}");
        };
        check_value(&name, value)?;
    }

    // CPU of the decks, and a ratio that agrees with them
    let mut cpu = [0.0; 3];
    for (slot, name) in cpu.iter_mut().zip(CPU_FIGURES) {
        let Some(&value) = data.cpu.get(name) else {
            fail!("no CPU figure {name}");
        };
        check_value(name, value)?;
        *slot = value;
    }
    if let Some(stray) = data.cpu.keys().find(|name| !CPU_FIGURES.contains(&name.as_str())) {
        fail!("an unknown CPU figure {stray}");
    }
    if !(cpu[0] > 0.0 && (cpu[2] - cpu[1] / cpu[0]).abs() <= 1e-9 * cpu[2].max(1.0)) {
        fail!("cpu_playback_ratio is {} but the decks took {} s and {} s", cpu[2], cpu[1], cpu[0]);
    }
    Ok(())
}

pub fn read_data(path: &Path) -> Result<BenchData> {
    let place = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{place}: {e}")))?;
    let data: BenchData = toml::from_str(&text).map_err(|e| Error(format!("{place}: {e}")))?;
    let file_name = path.file_name().and_then(|n| n.to_str()).unwrap_or_default();
    check_data(&data, file_name).map_err(|e| Error(format!("{place}: {e}")))?;
    Ok(data)
}

/// the per-point interpolation errors that characterise wrote beside the model
pub fn read_points(path: &Path) -> Result<BTreeMap<String, Vec<f64>>> {
    let place = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{place}: {e}")))?;
    let mut lists = BTreeMap::new();
    for line in text.lines() {
        let Some((name, values)) = line.split_once('=') else {
            fail!("{place}: line '{}' is not 'name = values'", line.chars().take(40).collect::<String>());
        };
        let name = name.trim();
        let mut list = Vec::new();
        for word in values.split_whitespace() {
            let value = word.parse::<f64>().map_err(|_| Error(format!("{place}: {name} holds '{word}'")))?;
            check_value(&format!("{place}: a point of {name}"), value)?;
            list.push(value);
        }
        if list.is_empty() {
            fail!("{place}: {name} has no points");
        }
        lists.insert(name.to_string(), list);
    }
    for term in &INTERPOLATION {
        if !lists.contains_key(term.name) {
            fail!("{place}: no points of {}", term.name);
        }
    }
    Ok(lists)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn folder(name: &str) -> PathBuf {
        let path = std::env::temp_dir().join(format!("padtab-report-{}-{name}", std::process::id()));
        if path.exists() {
            std::fs::remove_dir_all(&path).unwrap();
        }
        std::fs::create_dir_all(&path).unwrap();
        path
    }

    pub(crate) fn points() -> InterpolationPoints {
        InterpolationPoints {
            iv_amps: vec![2e-6, 5e-6, 1e-6],
            waveform_share: vec![1e-6, 2e-6],
            composite_share: vec![3e-5, 1e-5],
            clamp_share: vec![2e-3, 4e-3, 1e-3],
        }
    }

    /// a bench of buf_svt at tt_025C on vfix0 whose figures are the worst of its edges
    pub(crate) fn sample() -> BenchData {
        sample_on(Load::Vfix0)
    }

    pub(crate) fn sample_on(load: Load) -> BenchData {
        let mut figures = BTreeMap::new();
        let mut edges = Vec::new();
        for &(figure, _) in load.figures() {
            let mut all: Vec<f64> = Vec::new();
            for (t, part) in load.parts().into_iter().enumerate() {
                let scores: Vec<f64> = (0..load.records(part).unwrap()).map(|k| 0.5 + 0.25 * ((k * 3 + t) % 7) as f64).collect();
                for (index, pct) in scores.iter().enumerate() {
                    let rising = crate::load::edge_rises(part, index).unwrap_or(false);
                    let score = EdgeScore { index, rising, delay: 1e-10, error: 0.0, pct: *pct, runt: false };
                    let mut record = EdgeRecord::new(figure, part, &score);
                    if load == Load::Overdrive {
                        record.direction = WHOLE_RECORD.to_string();
                    }
                    edges.push(record);
                }
                figures.insert(train_figure_name(figure, load.name(), part), worst(scores.iter().copied()));
                all.extend(scores);
            }
            figures.insert(figure_name(figure, load.name()), worst(all.into_iter()));
        }
        let lists = points();
        let mut terms: BTreeMap<String, f64> = required_terms().into_iter().map(|name| (name, 0.1)).collect();
        for (term, values) in INTERPOLATION.iter().zip(point_lists(&lists)) {
            terms.insert(term.name.to_string(), worst(values.iter().copied()) * term.scale);
        }
        BenchData {
            buffer: "buf_svt".into(),
            corner: "tt_025C".into(),
            load: load.name().into(),
            figures,
            levels: BTreeMap::from([("duration_ps".to_string(), 1172.0)]),
            terms,
            cpu: CPU_FIGURES.iter().map(|name| name.to_string()).zip([8.0, 1.0, 0.125]).collect(),
            edges,
        }
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        assert_eq!(worst([1.5, 3.25].into_iter()), 3.25);
        assert_eq!(worst([3.25, 1.5].into_iter()), 3.25);
        let forward = points();
        let mut backward = points();
        backward.iv_amps.reverse();
        backward.waveform_share.reverse();
        backward.composite_share.reverse();
        backward.clamp_share.reverse();
        assert_eq!(forward.worst(), backward.worst());
        assert_eq!(forward.worst().iv_amps, 5e-6);
        assert_eq!(worst_lines(&forward), worst_lines(&backward));
        assert!(worst_lines(&forward).contains("iv_interpolation_ma = 0.005000"));
        assert!(worst_lines(&forward).contains("clamp_interpolation_pct = 0.400000"));

        // the figures of a data file must be the worst of its edges
        let mut data = sample();
        let vpad = data.edges.iter().position(|e| e.figure == "vpad").unwrap();
        data.edges[vpad].pct = 9.0;
        assert!(check_data(&data, "buf_svt.tt_025C.vfix0.toml").is_err());
        *data.figures.get_mut("vpad_vfix0_pct").unwrap() = 9.0;
        let part = data.edges[vpad].train.clone();
        *data.figures.get_mut(&train_figure_name("vpad", "vfix0", &part)).unwrap() = 9.0;
        assert!(check_data(&data, "buf_svt.tt_025C.vfix0.toml").is_ok());
    }

    #[test]
    fn edge_directions_follow_each_train_s_first_edge() {
        assert!(check_data(&sample(), "buf_svt.tt_025C.vfix0.toml").is_ok());
        for part in ["0p5d", "0p5d_fall"] {
            let mut flipped = sample();
            let edge = flipped.edges.iter_mut().find(|e| e.train == part && e.index == 0).unwrap();
            edge.direction = if edge.direction == "rising" { "falling" } else { "rising" }.to_string();
            let error = check_data(&flipped, "buf_svt.tt_025C.vfix0.toml").unwrap_err().0;
            assert!(error.contains(&format!("edge 0 of {part} is")), "{error}");
        }
        assert_eq!(crate::load::edge_rises("0p5d", 0), Some(true));
        assert_eq!(crate::load::edge_rises("0p5d_fall", 0), Some(false));
        assert_eq!(crate::load::edge_rises("0p5d_fall", 7), Some(true));
        assert_eq!(crate::load::edge_rises("nokit", 0), None);
        // the burst alternates past the eighth edge and ends at its own count
        assert_eq!(crate::load::edge_rises("0p5d", 8), None);
        assert_eq!(crate::load::edge_rises("0p5d_burst", 8), Some(true));
        assert_eq!(crate::load::edge_rises("0p5d_burst", 63), Some(false));
        assert_eq!(crate::load::edge_rises("0p5d_burst", 64), None);
    }

    #[test]
    fn the_open_line_s_burst_holds_all_its_edges() {
        let name = "buf_svt.tt_025C.unterm.toml";
        let data = sample_on(Load::Unterm);
        assert!(check_data(&data, name).is_ok());
        assert_eq!(data.edges.iter().filter(|e| e.figure == "ivddq" && e.train == "0p5d_burst").count(), 64);
        // a burst cut to eight edges, or a burst on a load that has none, fails
        let mut short = data.clone();
        short.edges.retain(|e| !(e.train == "0p5d_burst" && e.index >= 8));
        let error = check_data(&short, name).unwrap_err().0;
        assert!(error.contains("on 0p5d_burst has edges"), "{error}");
        let mut elsewhere = sample();
        let burst: Vec<EdgeRecord> = data.edges.iter().filter(|e| e.train == "0p5d_burst").cloned().collect();
        elsewhere.edges.extend(burst);
        assert!(check_data(&elsewhere, "buf_svt.tt_025C.vfix0.toml").is_err());
        assert_eq!(Load::Vfix0.records("0p5d_burst"), None);
        assert_eq!(Load::Unterm.records("0p5d_burst"), Some(64));
        assert_eq!(Load::Unterm.records("0p5d"), Some(8));
        assert_eq!(Load::Overdrive.records("high"), Some(1));
        assert_eq!(Load::Overdrive.records("0p5d"), None);
    }

    #[test]
    fn missing_and_garbled_data_fail() {
        let root = folder("read");
        let path = write_data(&root, &sample()).unwrap();
        assert_eq!(path, data_folder(&root).join("buf_svt.tt_025C.vfix0.toml"));
        assert_eq!(read_data(&path).unwrap(), sample());

        let text = std::fs::read_to_string(&path).unwrap();
        let cases = [
            ("truncated", text[..text.len() / 2].to_string()),
            ("not toml", "vpad_vfix0_pct 3.1\n".to_string()),
            ("stray key", format!("extra = 1\n{text}")),
            ("no term", text.replace("rising_rescale_end_pct = 0.1\n", "")),
            ("no figure", text.replace("vpad_vfix0_pct = ", "vpad_vfix9_pct = ")),
            ("text for a number", text.replacen("pct = 0.5\n", "pct = \"0.5\"\n", 1)),
            ("unknown load", text.replace("load = \"vfix0\"", "load = \"vfix7\"")),
            ("no CPU figure", text.replace("cpu_playback_s = 1.0\n", "")),
            ("a ratio that does not agree", text.replace("cpu_playback_ratio = 0.125", "cpu_playback_ratio = 0.25")),
            ("a stray CPU figure", text.replace("cpu_playback_s = 1.0\n", "cpu_playback_s = 1.0\ncpu_total_s = 9.0\n")),
        ];
        for (what, garbled) in cases {
            assert_ne!(garbled, text, "{what}");
            std::fs::write(&path, garbled).unwrap();
            assert!(read_data(&path).is_err(), "{what}");
        }

        // misnamed, or not there at all
        let renamed = path.with_file_name("buf_svt.ss_100C.vfix0.toml");
        std::fs::write(&renamed, &text).unwrap();
        assert!(read_data(&renamed).is_err());
        std::fs::remove_file(&renamed).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert!(read_data(&path).is_err());
        assert!(read_points(&root.join("none.interpolation.txt")).is_err());
        std::fs::remove_dir_all(&root).unwrap();
    }
}
