use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cli;
use crate::extract::{RAIL_INSET, WRITTEN_C_COMP};
use crate::fail;
use crate::files;
use crate::figures::{
    BOUND_PCT, CPU_RATIO_BUDGET, BenchData, INTERPOLATION, check_value, data_folder, data_name, figure_name,
    model_folder, points_file, read_data, read_points, report_folder, required_terms, term_bound, train_figure_name,
    worst,
};
use crate::gates::{GATE_BAND, GATES};
use crate::load::Load;
use crate::model::{Error, Result};

const BINS: usize = 20;

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    /// bin edges from 0; the last bin includes its upper edge
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
}

impl Histogram {
    /// spans 0 to the larger of the worst value and the bound
    pub fn new(values: &[f64], bound: Option<f64>, bins: usize) -> Result<Histogram> {
        if values.is_empty() || bins == 0 {
            fail!("a histogram needs values and bins");
        }
        for value in values {
            check_value("a histogram value", *value)?;
        }
        let mut top = worst(values.iter().copied()).max(bound.unwrap_or(0.0));
        if top == 0.0 {
            top = 1.0;
        }
        let mut edges: Vec<f64> = (0..bins).map(|k| top * k as f64 / bins as f64).collect();
        edges.push(top);
        let mut counts = vec![0; bins];
        for &value in values {
            counts[Histogram::bin(&edges, value)] += 1;
        }
        Ok(Histogram { edges, counts })
    }

    fn bin(edges: &[f64], value: f64) -> usize {
        let bins = edges.len() - 1;
        if value >= edges[bins] { bins - 1 } else { edges.partition_point(|e| *e <= value) - 1 }
    }

    pub fn bin_of(&self, value: f64) -> usize {
        Histogram::bin(&self.edges, value)
    }

    pub fn last_occupied(&self) -> Option<usize> {
        self.counts.iter().rposition(|c| *c > 0)
    }
}

/// a tick label with at most four decimals and no trailing zeros
fn short(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

const WIDTH: f64 = 520.0;
const HEIGHT: f64 = 260.0;
const LEFT: f64 = 50.0;
const RIGHT: f64 = 20.0;
const TOP: f64 = 40.0;
const BOTTOM: f64 = 40.0;
const BAR: &str = "#4a78a8";
const BOUND: &str = "#c03030";

/// plain SVG bar chart; only the bars are rect elements
pub fn svg(title: &str, unit: &str, histogram: &Histogram, bound: Option<f64>) -> String {
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let base = TOP + plot_height;
    let last = histogram.edges[histogram.edges.len() - 1];
    // room past the last edge, so a bound there stays clear of the bars
    let x_of = |value: f64| LEFT + plot_width * value / (1.04 * last);
    let most = histogram.counts.iter().copied().max().unwrap_or(0).max(1) as f64;

    let mut out = String::new();
    let _ = writeln!(
        out,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="11">"#
    );
    let _ = writeln!(out, r#"<text x="{LEFT}" y="20" font-size="13">{}</text>"#, escape(title));

    // bars
    for (k, &count) in histogram.counts.iter().enumerate() {
        if count == 0 {
            continue;
        }
        let (x0, x1) = (x_of(histogram.edges[k]), x_of(histogram.edges[k + 1]));
        // a bin of few values among many still shows
        let bar = (plot_height * count as f64 / most).max(2.0);
        let (y, width, middle) = (base - bar, (x1 - x0 - 1.0).max(1.0), 0.5 * (x0 + x1));
        let _ = writeln!(out, r#"<rect x="{x0:.2}" y="{y:.2}" width="{width:.2}" height="{bar:.2}" fill="{BAR}"/>"#);
        let _ = writeln!(out, r#"<text x="{middle:.2}" y="{:.2}" text-anchor="middle" font-size="9">{count}</text>"#, y - 3.0);
    }

    // axes
    let right = LEFT + plot_width;
    let _ = writeln!(out, r#"<line x1="{LEFT}" y1="{base}" x2="{right}" y2="{base}" stroke="black"/>"#);
    let _ = writeln!(out, r#"<line x1="{LEFT}" y1="{TOP}" x2="{LEFT}" y2="{base}" stroke="black"/>"#);
    for value in [0.0, 0.5 * last, last] {
        let (x, label) = (x_of(value), short(value));
        let _ = writeln!(out, r#"<text x="{x:.2}" y="{}" text-anchor="middle">{label}</text>"#, base + 15.0);
    }
    let (middle, y) = (LEFT + plot_width / 2.0, base + 32.0);
    let _ = writeln!(out, r#"<text x="{middle:.2}" y="{y}" text-anchor="middle">{}</text>"#, escape(unit));
    let y = TOP + plot_height / 2.0;
    let _ = writeln!(out, r#"<text x="12" y="{y:.2}" transform="rotate(-90 12 {y:.2})" text-anchor="middle">count</text>"#);

    if let Some(bound) = bound {
        let x = x_of(bound);
        let _ = writeln!(
            out,
            r#"<line x1="{x:.2}" y1="{TOP}" x2="{x:.2}" y2="{base}" stroke="{BOUND}" stroke-dasharray="4 3"/>"#
        );
        let (label, y) = (short(bound), TOP + 10.0);
        let _ = writeln!(out, r#"<text x="{:.2}" y="{y}" text-anchor="end" fill="{BOUND}">bound {label}</text>"#, x - 3.0);
    }
    out.push_str("</svg>\n");
    out
}

/// one line for each figure or bounded term over its bound, by buffer, corner and term
pub fn misses(data: &[BenchData]) -> Vec<String> {
    let mut lines = Vec::new();
    for item in data {
        let load = match Load::parse(&item.load) {
            Ok(load) => load,
            Err(error) => {
                lines.push((item.buffer.clone(), item.corner.clone(), "load".to_string(), error.0));
                continue;
            }
        };
        for &(figure, bound) in load.figures() {
            let Some(bound) = bound else { continue };
            let name = figure_name(figure, &item.load);
            let value = item.figures[&name];
            if value > bound {
                let edge = item
                    .edges
                    .iter()
                    .filter(|e| e.figure == figure)
                    .max_by(|a, b| a.pct.total_cmp(&b.pct))
                    .map(|e| format!(", worst at edge {} ({}) of {}", e.index, e.direction, e.train))
                    .unwrap_or_default();
                let text = format!("{value:.4} over {bound}{edge}");
                lines.push((item.buffer.clone(), item.corner.clone(), name, text));
            }
        }
    }

    // terms are of the model, the same in each load's file
    let mut seen = std::collections::BTreeSet::new();
    for item in data {
        if !seen.insert((item.buffer.clone(), item.corner.clone())) {
            continue;
        }
        for (name, value) in &item.terms {
            if let Some(bound) = term_bound(name).filter(|bound| value > bound) {
                let text = format!("{value:.6} over {bound}");
                lines.push((item.buffer.clone(), item.corner.clone(), name.clone(), text));
            }
        }
    }
    lines.sort();
    lines
        .into_iter()
        .map(|(buffer, corner, name, text)| format!("miss: {buffer} {corner} {name} = {text}"))
        .collect()
}

/// every data file, checked against the models that characterise wrote
fn read_all(root: &Path) -> Result<Vec<BenchData>> {
    let folder = data_folder(root);
    let mut paths = Vec::new();
    if folder.is_dir() {
        for path in files::list(&folder)? {
            if path.extension().is_some_and(|e| e == "toml") {
                paths.push(path);
            }
        }
    }
    if paths.is_empty() {
        fail!("no data files in {} (run padtab bench first)", folder.display());
    }
    paths.sort();
    let data = paths.iter().map(|p| read_data(p)).collect::<Result<Vec<_>>>()?;

    // every model needs a data file of every built load
    let models = root.join("build").join("models");
    let mut missing = Vec::new();
    if models.is_dir() {
        for corner in files::list(&models)? {
            if !corner.is_dir() {
                continue;
            }
            for file in files::list(&corner)? {
                if file.extension().is_none_or(|e| e != "ibs") {
                    continue;
                }
                let (Some(buffer), Some(corner_name)) =
                    (file.file_stem().and_then(|s| s.to_str()), corner.file_name().and_then(|s| s.to_str()))
                else {
                    continue;
                };
                for load in Load::ALL {
                    let name = data_name(buffer, corner_name, load.name());
                    if !folder.join(&name).exists() {
                        missing.push(name);
                    }
                }
            }
        }
    }
    if !missing.is_empty() {
        missing.sort();
        fail!(
            "{}: no data file {} (run padtab bench for that buffer, corner and load)",
            folder.display(),
            missing.join(", ")
        );
    }

    // a model's terms agree between its loads
    for (i, a) in data.iter().enumerate() {
        for b in &data[i + 1..] {
            if (&a.buffer, &a.corner) == (&b.buffer, &b.corner) && a.terms != b.terms {
                fail!(
                    "{} at {}: the budget terms of loads {} and {} differ, so the model changed between benches",
                    a.buffer,
                    a.corner,
                    a.load,
                    b.load
                );
            }
        }
    }
    Ok(data)
}

fn link(name: &str) -> String {
    format!("[histogram]({name})")
}

/// writes report.md and the histograms under build/report and returns the miss lines
pub fn write_report(root: &Path) -> Result<(PathBuf, Vec<String>)> {
    // earlier output goes first, so a failed run leaves no stale report
    let folder = report_folder(root);
    if folder.is_dir() {
        for path in files::list(&folder)? {
            if path.extension().is_some_and(|e| e == "svg" || e == "md") {
                files::remove_file(&path)?;
            }
        }
    }

    let data = read_all(root)?;
    let mut pictures: Vec<(String, String)> = Vec::new();

    // figures
    let mut figures = String::new();
    let _ = writeln!(figures, "| buffer | corner | load | figure | value (%) | bound (%) | histogram |");
    let _ = writeln!(figures, "|---|---|---|---|---|---|---|");
    for item in &data {
        let load = Load::parse(&item.load)?;
        for &(figure, bound) in load.figures() {
            let name = figure_name(figure, &item.load);
            let values: Vec<f64> = item.edges.iter().filter(|e| e.figure == figure).map(|e| e.pct).collect();
            let histogram = Histogram::new(&values, bound, BINS)?;
            let picture = format!("{}.{}.{name}.svg", item.buffer, item.corner);
            let title = format!("{} {} {name}: {} records of {}", item.buffer, item.corner, values.len(), load.parts().join(", "));
            pictures.push((picture.clone(), svg(&title, "error (%)", &histogram, bound)));
            let bound_text = bound.map_or("comparison only".to_string(), |b| format!("{b}"));
            let _ = writeln!(
                figures,
                "| {} | {} | {} | {name} | {:.3} | {bound_text} | {} |",
                item.buffer,
                item.corner,
                item.load,
                item.figures[&name],
                link(&picture)
            );
            for train in load.parts() {
                let train_name = train_figure_name(figure, &item.load, train);
                let _ = writeln!(
                    figures,
                    "| {} | {} | {} | {train_name} | {:.3} | {bound_text} | |",
                    item.buffer, item.corner, item.load, item.figures[&train_name]
                );
            }
        }
    }

    // budget terms, once for each model
    let mut terms = String::new();
    let _ = writeln!(terms, "| buffer | corner | term | value | bound | histogram |");
    let _ = writeln!(terms, "|---|---|---|---|---|---|");
    let mut done = std::collections::BTreeSet::new();
    for item in &data {
        if !done.insert((item.buffer.clone(), item.corner.clone())) {
            continue;
        }
        let points_path = points_file(root, &item.corner, &item.buffer);
        let points = read_points(&points_path)?;
        for name in required_terms() {
            let value = item.terms[&name];
            let bound = term_bound(&name);
            let mut picture_link = String::new();
            if let Some(term) = INTERPOLATION.iter().find(|t| t.name == name) {
                let values = &points[term.name];
                let listed = worst(values.iter().copied());
                if (listed - value).abs() > 1e-6 + 1e-4 * value {
                    fail!(
                        "{}: worst {} is {listed} but the bench read {value}; rerun padtab bench after characterise",
                        points_path.display(),
                        term.name
                    );
                }
                let histogram = Histogram::new(values, bound, BINS)?;
                let picture = format!("{}.{}.{name}.svg", item.buffer, item.corner);
                let unit = if name.ends_with("_ma") { "error (mA)" } else { "error (%)" };
                let count = values.len();
                let title = format!("{} {} {name}: {count} points of the dense tables", item.buffer, item.corner);
                pictures.push((picture.clone(), svg(&title, unit, &histogram, bound)));
                picture_link = link(&picture);
            }
            let bound_text = bound.map_or(String::new(), |b| format!("{b}"));
            let (buffer, corner) = (&item.buffer, &item.corner);
            let _ = writeln!(terms, "| {buffer} | {corner} | {name} | {value:.6} | {bound_text} | {picture_link} |");
        }
    }

    let misses = misses(&data);
    let mut text = String::new();
    let _ = writeln!(text, "# padtab results\n");
    let _ = writeln!(
        text,
        "The correlation bench runs the playback of each written model and the transistor netlist on each load, \
         with trains at periods of {}. A figure is the worst per-edge score of every train, and \
         its histogram holds every edge of every train, with the bound as a dashed line. The ivddq_plain figures \
         use plain superposition and are for comparison only.\n",
        crate::load::periods_text()
    );
    let _ = writeln!(text, "## Figures\n\n{figures}");
    let (bias, frequency) = WRITTEN_C_COMP;
    let _ = writeln!(
        text,
        "## Budget terms\n\nThe budget terms belong to the written model and are the same for every load. The \
         interpolation histograms hold the error of the written tables at every point of the dense tables. \
         C_comp is in fF, named by the PAD bias (0v, mid for VDDQ/2, vddq) and the frequency. The written \
         c_comp_pullup_ff and c_comp_pulldown_ff are the split at {bias} and {frequency}. PAD is biased {} mV \
         inside a rail, because the output devices' capacitance jumps where their drain crosses the rail.\n\n{terms}",
        RAIL_INSET * 1e3
    );
    let mut cpu = String::new();
    let _ = writeln!(cpu, "| buffer | corner | load | transistor deck (s) | playback decks (s) | ratio | budget |");
    let _ = writeln!(cpu, "|---|---|---|---|---|---|---|");
    for item in &data {
        let figure = |name: &str| item.cpu[name];
        let _ = writeln!(
            cpu,
            "| {} | {} | {} | {:.2} | {:.2} | {:.3} | {CPU_RATIO_BUDGET} |",
            item.buffer,
            item.corner,
            item.load,
            figure("cpu_transistor_s"),
            figure("cpu_playback_s"),
            figure("cpu_playback_ratio")
        );
    }
    let _ = writeln!(
        text,
        "## CPU of the bench's decks\n\nCPU of the ngspice runs of each bench, as the kernel accounts it for each \
         process. These are benchmark figures of the run that wrote the data files: they vary with the machine \
         and its load, and no check is placed on them.\n\n{cpu}"
    );
    let _ = writeln!(text, "## Misses\n");
    if misses.is_empty() {
        let _ = writeln!(text, "No figure or budget term is over its bound.");
    } else {
        for line in &misses {
            let _ = writeln!(text, "- {}", line.trim_start_matches("miss: "));
        }
    }

    for (name, picture) in &pictures {
        files::write(&folder.join(name), picture)?;
    }
    let path = folder.join("report.md");
    files::write(&path, text)?;
    Ok((path, misses))
}

/// the "name = value" lines of a model's report.txt
fn report_values(path: &Path) -> Result<BTreeMap<String, f64>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else {
            fail!("{}: unreadable line {line:?}", path.display());
        };
        // the ramp and note lines carry words; only numbers are read
        if let Ok(number) = value.trim().parse::<f64>() {
            values.insert(name.trim().to_string(), number);
        }
    }
    Ok(values)
}

/// the gate that settles last of a model, as (settling time, limit, the gate, load and direction)
pub fn latest_gate(values: &BTreeMap<String, f64>, what: &str) -> Result<(f64, f64, String)> {
    let Some(&limit) = values.get("gate_limit_ps") else {
        fail!("{what} has no gate_limit_ps");
    };
    let mut latest: Option<(f64, String)> = None;
    for load in Load::TIMED {
        for direction in ["rising", "falling"] {
            for gate in GATES {
                let name = format!("gate_{gate}_{}_{direction}_ps", load.name());
                let Some(&settle) = values.get(&name) else {
                    fail!("{what} has no {name}");
                };
                if !settle.is_finite() {
                    fail!("{what}: {name} is {settle}");
                }
                if latest.as_ref().is_none_or(|(time, _)| settle > *time) {
                    latest = Some((settle, format!("{gate}, {}, {direction} input", load.name())));
                }
            }
        }
    }
    let (settle, place) = latest.expect("the timed loads, two directions and two gates");
    Ok((settle, limit, place))
}

fn folder_bytes(folder: &Path) -> Result<u64> {
    let mut total = 0;
    for path in files::list(folder)? {
        let metadata = std::fs::symlink_metadata(&path).map_err(|e| files::error(&path, e))?;
        total += if metadata.is_dir() { folder_bytes(&path)? } else { metadata.len() };
    }
    Ok(total)
}

/// The summary of one run: the worst figures of every buffer, corner and load, the gate timing
/// of every model and the size of build/cache. `run` names the run for the reader.
pub fn results(root: &Path, data: &[BenchData], run: &str) -> Result<String> {
    let mut text = String::new();
    let _ = writeln!(text, "# Results
");
    let _ = writeln!(
        text,
        "This file is written by `padtab report --run` from the bench data, the models' reports and build/cache \
         of {run}. Figures are in %, the worst edge of each train, in the order {}. The bound of vpad, \
         vrx, wave and ivddq is {BOUND_PCT} %, and the plain figures are for comparison only.\n",
        crate::load::periods_text()
    );
    let _ = writeln!(text, "## Figures\n");
    let _ = writeln!(text, "| buffer | corner | load | vpad | ivddq | ivddq plain | runts |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    let mut rows: Vec<&BenchData> = data.iter().collect();
    let order = |load: &str| Load::ALL.iter().position(|l| l.name() == load);
    rows.sort_by_key(|item| (item.buffer.clone(), item.corner.clone(), order(&item.load)));
    let parts = |item: &BenchData, figure: &str| -> Result<String> {
        let load = Load::parse(&item.load)?;
        let mut values = Vec::new();
        for part in load.parts() {
            let name = train_figure_name(figure, &item.load, part);
            match item.figures.get(&name) {
                Some(value) => values.push(format!("{value:.2}")),
                None => fail!("{} at {}: no figure {name}", item.buffer, item.corner),
            }
        }
        Ok(values.join(" / "))
    };
    let runts = |item: &BenchData| -> Result<String> {
        let mut counts = Vec::new();
        for train in Load::parse(&item.load)?.parts() {
            let name = format!("runts_{}_{train}", item.load);
            match item.levels.get(&name) {
                Some(count) => counts.push(format!("{count}")),
                None => fail!("{} at {}: no {name}", item.buffer, item.corner),
            }
        }
        Ok(counts.join(" / "))
    };
    let level = |item: &BenchData, name: &str| -> Result<f64> {
        match item.levels.get(name) {
            Some(value) => Ok(*value),
            None => fail!("{} at {}: no {name}", item.buffer, item.corner),
        }
    };
    let on = |load: Load| rows.iter().filter(move |item| item.load == load.name());
    for item in rows.iter().filter(|item| Load::TIMED.iter().any(|load| load.name() == item.load)) {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} |",
            item.buffer,
            item.corner,
            item.load,
            parts(item, "vpad")?,
            parts(item, "ivddq")?,
            parts(item, "ivddq_plain")?,
            runts(item)?
        );
    }

    let _ = writeln!(
        text,
        "\nOn the open line (unterm) edges are timed at the receiver (vrx), and V(PAD) is judged by its largest \
         difference from the reference as a share of VDDQ (wave).\n"
    );
    let _ = writeln!(text, "| buffer | corner | vrx | wave | ivddq | ivddq plain | runts |");
    let _ = writeln!(text, "|---|---|---|---|---|---|---|");
    for item in on(Load::Unterm) {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} |",
            item.buffer,
            item.corner,
            parts(item, "vrx")?,
            parts(item, "wave")?,
            parts(item, "ivddq")?,
            parts(item, "ivddq_plain")?,
            runts(item)?
        );
    }

    let _ = writeln!(
        text,
        "\nThe overdrive figures are given for the buffer three-stated, driving high and driving low, and the clamp \
         currents are read from the model's clamp tables at the three-stated pad's highest and lowest voltage.\n"
    );
    let _ = writeln!(text, "| buffer | corner | wave | ivddq | power clamp (mA) | GND clamp (mA) |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    for item in on(Load::Overdrive) {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {:.1} | {:.1} |",
            item.buffer,
            item.corner,
            parts(item, "wave")?,
            parts(item, "ivddq")?,
            level(item, "power_clamp_peak_ma")?,
            level(item, "gnd_clamp_peak_ma")?
        );
    }

    let _ = writeln!(text, "\n## Gate timing\n");
    let _ = writeln!(
        text,
        "Both output gates must settle within {:.0} % of VDDQ of their final value before the next input edge of \
         the 0.5 D train, a quarter of D after their own input edge. The table gives the gate that settles last \
         of each model, from the start of its input ramp. Every gate, load and direction is in the model's \
         report.txt.\n",
        GATE_BAND * 100.0
    );
    let _ = writeln!(text, "| buffer | corner | D (ps) | limit (ps) | last gate (ps) | gate, load, input |");
    let _ = writeln!(text, "|---|---|---|---|---|---|");
    let mut models: Vec<(String, String)> = rows.iter().map(|item| (item.buffer.clone(), item.corner.clone())).collect();
    models.dedup();
    for (buffer, corner) in &models {
        let path = model_folder(root, corner).join(format!("{buffer}.report.txt"));
        let values = report_values(&path)?;
        let (settle, limit, place) = latest_gate(&values, &path.display().to_string())?;
        let Some(duration) = values.get("duration_ps") else {
            fail!("{} has no duration_ps", path.display());
        };
        let _ = writeln!(text, "| {buffer} | {corner} | {duration:.1} | {limit:.1} | {settle:.1} | {place} |");
    }

    let cache = root.join("build").join("cache");
    let bytes = folder_bytes(&cache)?;
    let _ = writeln!(
        text,
        "\n## Cache\n\nbuild/cache holds {:.1} MB at the end of the run, with the {} models above and their fixture \
         checks among its entries.",
        bytes as f64 / 1e6,
        models.len()
    );
    Ok(text)
}

pub fn main(args: &[String]) -> std::result::Result<(), String> {
    let mut args = args.to_vec();
    let mut run = || -> Result<()> {
        let named = cli::take(&mut args, "--run")?;
        cli::finish(&args)?;
        let (path, misses) = write_report(Path::new("."))?;
        if let Some(run) = named {
            let results = results(Path::new("."), &read_all(Path::new("."))?, &run)?;
            let written = report_folder(Path::new(".")).join("results.md");
            files::write(&written, results)?;
            println!("{}", written.display());
        }
        println!("{}", path.display());
        if misses.is_empty() {
            println!("no misses: every figure and budget term is within its bound");
        }
        for line in misses {
            println!("{line}");
        }
        Ok(())
    };
    run().map_err(|e| e.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::figures::tests::{folder, points, sample, sample_on};
    use crate::figures::{RESCALE_BOUND_PCT, RESCALE_TERMS, model_folder, points_text, write_data};

    #[test]
    fn histogram_counts_match_their_values() {
        let values = [0.3, 1.7, 4.9, 0.0, 2.25, 3.104];
        for bound in [Some(5.0), None, Some(1.0)] {
            let histogram = Histogram::new(&values, bound, 20).unwrap();
            assert_eq!(histogram.counts.iter().sum::<usize>(), values.len());
            assert_eq!(histogram.counts.len(), 20);
            assert_eq!(histogram.bin_of(4.9), histogram.last_occupied().unwrap(), "{bound:?}");
            assert_eq!(histogram.counts[histogram.bin_of(4.9)], 1);
        }

        // a value on an edge counts once, in the bin above it, also where edge / width rounds below 3
        let edges = Histogram::new(&[0.1], Some(1.1), 10).unwrap().edges;
        assert!(edges[3] / (1.1 / 10.0) < 3.0);
        let on_edge = Histogram::new(&[edges[3], 1.1], Some(1.1), 10).unwrap();
        assert_eq!(on_edge.counts.iter().sum::<usize>(), 2);
        assert_eq!(on_edge.counts[3], 1);
        assert_eq!(on_edge.counts[2], 0);
        assert_eq!(on_edge.counts[9], 1);

        assert!(Histogram::new(&[], Some(5.0), 10).is_err());
        assert!(Histogram::new(&[1.0, -0.1], Some(5.0), 10).is_err());
        assert!(Histogram::new(&[1.0, f64::NAN], None, 10).is_err());
        assert_eq!(Histogram::new(&[0.0, 0.0], None, 4).unwrap().counts, vec![2, 0, 0, 0]);
    }

    #[test]
    fn misses_just_past_and_just_inside_each_bound() {
        let clean = sample();
        assert!(misses(std::slice::from_ref(&clean)).is_empty());

        let mut bounded: Vec<(String, f64, bool)> =
            Load::Vfix0.figures().iter().filter_map(|(f, b)| b.map(|b| (figure_name(f, "vfix0"), b, true))).collect();
        bounded.extend(INTERPOLATION.iter().map(|t| (t.name.to_string(), t.bound(), false)));
        bounded.extend(RESCALE_TERMS.iter().map(|t| (t.to_string(), RESCALE_BOUND_PCT, false)));
        assert_eq!(bounded.len(), 10);
        assert_eq!(bounded[0].1, 5.0);
        assert_eq!(term_bound("iv_interpolation_ma"), Some(0.1));
        assert!((term_bound("vt_interpolation_pct").unwrap() - 0.05).abs() < 1e-15);
        assert!((term_bound("it_interpolation_pct").unwrap() - 0.2).abs() < 1e-15);
        assert_eq!(term_bound("clamp_interpolation_pct"), Some(1.0));

        for (name, bound, figure) in bounded {
            for (value, missed) in [(bound.next_up(), true), (bound, false), (bound.next_down(), false)] {
                let mut data = clean.clone();
                let table = if figure { &mut data.figures } else { &mut data.terms };
                *table.get_mut(&name).unwrap() = value;
                let lines = misses(&[data]);
                assert_eq!(lines.len(), usize::from(missed), "{name} at {value}: {lines:?}");
                if missed {
                    assert!(lines[0].starts_with(&format!("miss: buf_svt tt_025C {name} = ")), "{}", lines[0]);
                }
            }
        }

        // a file of a load that is not built cannot be judged, so it is a miss
        let mut unknown = clean.clone();
        unknown.load = "nokit".into();
        let lines = misses(&[unknown]);
        assert!(lines.len() == 1 && lines[0].contains("unknown load nokit"), "{lines:?}");

        // the plain figure and unbounded terms never miss
        let mut data = clean.clone();
        *data.figures.get_mut("ivddq_plain_vfix0_pct").unwrap() = 300.0;
        *data.terms.get_mut("composite_fixture_difference_pct").unwrap() = 80.0;
        *data.terms.get_mut("c_comp_pullup_vddq_100mhz_ff").unwrap() = 1e6;
        assert!(misses(&[data]).is_empty());
    }

    #[test]
    fn report_needs_data_for_every_model() {
        let root = folder("write");
        assert!(write_report(&root).unwrap_err().0.contains("no data files"));

        let models = model_folder(&root, "tt_025C");
        std::fs::create_dir_all(&models).unwrap();
        std::fs::write(models.join("buf_svt.ibs"), "").unwrap();
        std::fs::write(points_file(&root, "tt_025C", "buf_svt"), points_text(&points())).unwrap();
        for load in Load::ALL {
            write_data(&root, &sample_on(load)).unwrap();
        }
        let (report, lines) = write_report(&root).unwrap();
        assert!(lines.is_empty());
        let text = std::fs::read_to_string(&report).unwrap();
        assert!(text.contains("| buf_svt | tt_025C | vfix0 | vpad_vfix0_pct |"));
        assert!(text.contains("| buf_svt | tt_025C | vfix1v5 | ivddq_vfix1v5_0p5d_pct |"));
        assert!(text.contains("| buf_svt | tt_025C | pkg | vpad_pkg_pct |"));
        assert!(text.contains("(buf_svt.tt_025C.it_interpolation_pct.svg)"));
        assert!(text.contains("(buf_svt.tt_025C.clamp_interpolation_pct.svg)"));
        let pictures = std::fs::read_dir(report_folder(&root))
            .unwrap()
            .filter(|e| e.as_ref().unwrap().path().extension().is_some_and(|x| x == "svg"))
            .count();
        let figures: usize = Load::ALL.iter().map(|load| load.figures().len()).sum();
        assert_eq!(pictures, figures + INTERPOLATION.len());

        // a model without its bench or without one load, a points file that is missing or stale
        std::fs::write(models.join("buf_hvt.ibs"), "").unwrap();
        assert!(write_report(&root).unwrap_err().0.contains("buf_hvt.tt_025C.vfix0.toml"));
        std::fs::remove_file(models.join("buf_hvt.ibs")).unwrap();
        let pkg = data_folder(&root).join(data_name("buf_svt", "tt_025C", "pkg"));
        std::fs::remove_file(&pkg).unwrap();
        let error = write_report(&root).unwrap_err().0;
        assert!(error.contains("buf_svt.tt_025C.pkg.toml") && !error.contains("vfix1v5.toml"), "{error}");
        write_data(&root, &sample_on(Load::Pkg)).unwrap();
        write_report(&root).unwrap();
        let mut stale = points();
        stale.iv_amps.push(9e-6);
        std::fs::write(points_file(&root, "tt_025C", "buf_svt"), points_text(&stale)).unwrap();
        assert!(write_report(&root).unwrap_err().0.contains("rerun padtab bench"));
        let without_clamp: String =
            points_text(&points()).lines().filter(|line| !line.starts_with("clamp_")).map(|line| format!("{line}\n")).collect();
        std::fs::write(points_file(&root, "tt_025C", "buf_svt"), without_clamp).unwrap();
        assert!(write_report(&root).unwrap_err().0.contains("no points of clamp_interpolation_pct"));
        std::fs::remove_file(points_file(&root, "tt_025C", "buf_svt")).unwrap();
        assert!(write_report(&root).is_err());
        std::fs::remove_dir_all(&root).unwrap();
    }

    fn gate_values(later: &str) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::from([("gate_limit_ps".to_string(), 256.0)]);
        for load in Load::TIMED {
            for direction in ["rising", "falling"] {
                for gate in GATES {
                    values.insert(format!("gate_{gate}_{}_{direction}_ps", load.name()), 100.0);
                }
            }
        }
        values.insert(later.to_string(), 200.0);
        values
    }

    #[test]
    fn the_latest_gate_is_found_wherever_it_stands() {
        for (name, place) in [("gate_gp_vfix0_rising_ps", "gp, vfix0, rising input"), ("gate_gn_pkg_falling_ps", "gn, pkg, falling input")] {
            let (settle, limit, found) = latest_gate(&gate_values(name), "t").unwrap();
            assert_eq!((settle, limit, found.as_str()), (200.0, 256.0, place));
        }
        let mut missing = gate_values("gate_gp_vfix0_rising_ps");
        missing.remove("gate_gn_vfix1v5_falling_ps");
        assert!(latest_gate(&missing, "t").unwrap_err().0.contains("gate_gn_vfix1v5_falling_ps"));
        let mut no_limit = gate_values("gate_gp_vfix0_rising_ps");
        no_limit.remove("gate_limit_ps");
        assert!(latest_gate(&no_limit, "t").is_err());
        let mut garbled = gate_values("gate_gp_vfix0_rising_ps");
        garbled.insert("gate_gp_pkg_rising_ps".into(), f64::NAN);
        assert!(latest_gate(&garbled, "t").is_err());
    }

    #[test]
    fn report_lines_are_read_and_an_unreadable_one_fails() {
        let folder = std::env::temp_dir().join(format!("padtab-report-values-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("buf_svt.report.txt");
        std::fs::write(&path, "buffer = buf_svt\nduration_ps = 1027.038\nramp_rise = 0.6 V / 191 ps\n").unwrap();
        let values = report_values(&path).unwrap();
        assert_eq!(values.get("duration_ps"), Some(&1027.038));
        assert!(!values.contains_key("buffer") && !values.contains_key("ramp_rise"));
        std::fs::write(&path, "duration_ps 1027.038\n").unwrap();
        assert!(report_values(&path).is_err());
        std::fs::remove_file(&path).unwrap();
        assert!(report_values(&path).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn svg_is_well_formed() {
        let values = [0.07, 0.98, 0.06, 1.18, 3.1, 3.04, 0.81];
        let histogram = Histogram::new(&values, Some(5.0), 20).unwrap();
        let text = svg("buf_svt tt_025C vpad_vfix0_pct <&>", "error (%)", &histogram, Some(5.0));
        assert!(text.starts_with("<svg"));
        assert!(text.trim_end().ends_with("</svg>"));
        assert_eq!(text.matches("<svg").count(), 1);
        let nonempty = histogram.counts.iter().filter(|c| **c > 0).count();
        assert_eq!(text.matches("<rect").count(), nonempty);
        assert!(text.contains("&lt;&amp;&gt;"));
        assert!(!text.contains("<&>"));
    }
}
