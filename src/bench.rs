use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cli::{self, take};
use crate::corner::{self, Corner};
use crate::deck;
use crate::extract::{self, DELAY, INPUT_RAMP, MAX_STEP};
use crate::fail;
use crate::figures::{self, BenchData, EDGES, EdgeRecord, TRAINS, model_folder, written_term_names};
use crate::ibis;
use crate::load::{LINE_DELAY, Load, TrainKind, OVERDRIVE_HIGH, OVERDRIVE_LOW, OVERDRIVE_SOURCE, OVERDRIVE_STATES};
use crate::lock::{Lock, Mode};
use crate::measure::{self, EdgeScore};
use crate::model::{Direction, Error, Model, Result};
use crate::playback;
use crate::pool::{self, Job};
use crate::raw;
use crate::solve;

/// the overdrive source's ramp and hold at each level
pub const SOURCE_RAMP: f64 = 2e-9;
pub const SOURCE_HOLD: f64 = 2e-9;

/// least current that each clamp must carry at the three-stated pad's excursion
pub const CLAMP_REACH: f64 = 1e-3;

pub use crate::measure::{duration, fixture_grid};

pub struct Train {
    pub label: &'static str,
    pub factor: f64,
    pub duration: f64,
    pub edges: Vec<(f64, bool)>,
    pub stop: f64,
}

impl Train {
    /// the trains of TRAINS, those of every timed load, for a buffer of edge duration `duration`
    pub fn all(duration: f64) -> Vec<Train> {
        TRAINS.iter().map(|kind| Train::new(kind, duration)).collect()
    }

    /// the trains of a load for a buffer of edge duration `duration`
    pub fn of_load(load: Load, duration: f64) -> Vec<Train> {
        load.trains().iter().map(|kind| Train::new(kind, duration)).collect()
    }

    pub fn new(kind: &TrainKind, duration: f64) -> Train {
        let edges = measure::train(duration, kind.factor, kind.edges, DELAY, kind.rising_first);
        let last = edges.last().map(|e| e.0).unwrap_or(DELAY);
        Train { label: kind.label, factor: kind.factor, duration, edges, stop: last + 2.0 * duration + 1e-9 }
    }

    pub fn half_period(&self) -> f64 {
        self.factor * self.duration / 2.0
    }

    /// the input from the settled level before the first edge
    pub fn input_pwl(&self, vddq: f64) -> String {
        let level_of = |rising: bool| if rising { vddq } else { 0.0 };
        let mut level = self.edges.first().map_or(0.0, |&(_, rising)| level_of(!rising));
        let mut points = vec![(0.0, level)];
        for &(start, rising) in &self.edges {
            let next = level_of(rising);
            points.extend(extract::ramp_points(start, level, next));
            level = next;
        }
        extract::pwl_text(&points)
    }

    pub fn directions(&self) -> Vec<(f64, Direction)> {
        self.edges
            .iter()
            .map(|(t, rising)| (*t, if *rising { Direction::Rising } else { Direction::Falling }))
            .collect()
    }
}

pub struct Figures {
    pub figures: Vec<(String, f64)>,
    pub levels: Vec<(String, f64)>,
    pub terms: Vec<(String, f64)>,
    pub cpu: Vec<(String, f64)>,
    pub edges: Vec<EdgeRecord>,
    pub notes: Vec<String>,
}

impl Figures {
    pub fn lines(&self) -> impl Iterator<Item = &(String, f64)> {
        self.figures.iter().chain(&self.levels).chain(&self.terms).chain(&self.cpu)
    }
}

struct Context {
    buffer: String,
    corner: String,
    process: String,
    temp: f64,
    vddq: f64,
    models: String,
    work: PathBuf,
    ibs: PathBuf,
}

fn context(args: &mut Vec<String>) -> Result<Context> {
    let buffer = take(args, "--buffer")?.unwrap_or("buf_svt".into());
    let under_signoff = std::env::var("SIGNOFF_HEADER").is_ok();
    if under_signoff {
        let var = |name: &str| std::env::var(name).map_err(|_| Error(format!("{name} is not set")));
        let number = |name: &str| -> Result<f64> {
            var(name)?.parse::<f64>().map_err(|_| Error(format!("{name} is not a number")))
        };
        let corner = var("SIGNOFF_CORNER")?;
        let header = var("SIGNOFF_HEADER")?;
        let netlist = var("SIGNOFF_NETLIST")?;
        let work = PathBuf::from(var("SIGNOFF_DIR")?);
        Ok(Context {
            ibs: model_folder(Path::new("."), &corner).join(format!("{buffer}.ibs")),
            buffer,
            corner,
            process: var("SIGNOFF_PROCESS")?,
            temp: number("SIGNOFF_TEMP")?,
            vddq: number("SIGNOFF_VDD")?,
            models: format!(".include {header}\n.include {netlist}"),
            work,
        })
    } else {
        let corner_file = take(args, "--corner")?.unwrap_or("tests/cases/corners/tt_025C.toml".into());
        let buffers_file = take(args, "--buffers")?.unwrap_or("tests/cases/buffers.toml".into());
        let corner = Corner::load(Path::new(&corner_file))?;
        let buffers = corner::load_buffers(Path::new(&buffers_file))?;
        let Some(entry) = buffers.iter().find(|b| b.name == buffer) else {
            fail!("{buffers_file} lists no buffer {buffer}");
        };
        let netlist = std::fs::canonicalize(&entry.netlist)
            .map_err(|e| Error(format!("{}: {e}", entry.netlist.display())))?;
        Ok(Context {
            ibs: model_folder(Path::new("."), &corner.name).join(format!("{buffer}.ibs")),
            vddq: corner.supply_of(&entry.class)?,
            models: format!(
                "{}.include {}\n.temp {}",
                crate::spice::kit_section(Path::new(&crate::spice::kit_library()?), &corner.process)?,
                netlist.display(),
                corner.temp
            ),
            work: pool::run_folder(Path::new("."), &[&corner.name, &buffer]),
            buffer,
            corner: corner.name,
            process: corner.process,
            temp: corner.temp,
        })
    }
}

/// the model must be of the corner that the reference runs at
pub fn same_corner(model: &Model, process: &str, temp: f64, vddq: f64) -> Result<()> {
    let header = &model.header;
    if header.process != process || (header.temp - temp).abs() > 1e-9 || (header.vddq - vddq).abs() > 1e-9 {
        fail!(
            "model {} is of corner {} ({}, {} C, {} V) but the reference runs at {}, {} C, {} V",
            header.buffer,
            header.corner,
            header.process,
            header.temp,
            header.vddq,
            process,
            temp,
            vddq
        );
    }
    Ok(())
}

pub fn main(args: &mut Vec<String>) -> std::result::Result<(), String> {
    run(args).map_err(|e| e.to_string())
}

fn run(args: &mut Vec<String>) -> Result<()> {
    let load = Load::parse(&take(args, "--load")?.ok_or_else(|| Error("bench needs --load".into()))?)?;
    let workers = cli::count(args, "--jobs", 2)?;
    let context = context(args)?;
    cli::finish(args)?;

    // benches of other loads and corners may run side by side, but not beside characterise
    let build = Path::new("build");
    let _build = Lock::take(build, "build", Mode::Shared)?;
    let _load = Lock::take(build, &format!("bench.{}.{}.{}", context.corner, context.buffer, load.name()), Mode::Exclusive)?;
    crate::publish::check_whole(Path::new("."), &context.corner, &context.buffer)?;
    let model = ibis::read_file(&context.ibs)?;
    same_corner(&model, &context.process, context.temp, context.vddq)?;

    let figures = bench(&model, &context, load, workers)?;
    let data = BenchData {
        buffer: context.buffer.clone(),
        corner: context.corner.clone(),
        load: load.name().to_string(),
        figures: figures.figures.iter().cloned().collect(),
        levels: figures.levels.iter().cloned().collect(),
        terms: figures.terms.iter().cloned().collect(),
        cpu: figures.cpu.iter().cloned().collect(),
        edges: figures.edges.clone(),
    };
    let written = figures::write_data(Path::new("."), &data)?;
    let mut out = String::new();
    for (name, value) in figures.lines() {
        let _ = writeln!(out, "{name} = {value:.6}");
    }
    for note in &figures.notes {
        eprintln!("padtab: {note}");
    }
    print!("{out}");
    eprintln!("padtab: figures written to {}", written.display());
    Ok(())
}

fn bench(model: &Model, context: &Context, load: Load, workers: usize) -> Result<Figures> {
    load.check_grid(&fixture_grid(model)?, context.vddq)?;
    match load {
        Load::Overdrive => overdrive_bench(model, context, workers),
        _ => train_bench(model, context, load, workers),
    }
}

/// deck values that every bench deck takes, for a run of `edges` input edges
fn common_values(context: &Context, load: Load, stop: f64, tmax: f64, edges: usize) -> BTreeMap<String, String> {
    let points = point_limit(edges);
    let mut values = BTreeMap::new();
    values.insert("buffer".into(), context.buffer.clone());
    values.insert("corner".into(), context.corner.clone());
    values.insert("load".into(), load.name().to_string());
    values.insert("vddq".into(), deck::num(context.vddq));
    values.insert("tstep".into(), deck::num(MAX_STEP));
    values.insert("tstop".into(), deck::num(stop));
    values.insert("tmax".into(), deck::num(tmax));
    values.insert("point_stop".into(), deck::point_stop(points));
    values.insert("point_check".into(), deck::point_check(points));
    values.insert("method".into(), load.method().into());
    values
}

/// The time points that a bench deck of `edges` input edges may take: deck::MAX_POINTS for each
/// EDGES edges begun. The playback deck of buf_lvt's burst at ss_125C took 83,733 at a 1 ps step, and
/// bursts of 128 edges passed 100,000 at the ss corners.
pub fn point_limit(edges: usize) -> usize {
    deck::MAX_POINTS * edges.div_ceil(EDGES).max(1)
}

/// runs the bench's decks and gives each run's folder with its CPU
fn run_decks(jobs: Vec<Job>, workers: usize) -> Result<Vec<(PathBuf, f64)>> {
    let finished: Vec<pool::Finished> = pool::run(jobs, workers, None).into_iter().collect::<Result<_>>()?;
    finished
        .into_iter()
        .map(|run| match run.cpu {
            Some(cpu) => Ok((run.folder, cpu)),
            None => fail!("the deck in {} ran without a CPU figure", run.folder.display()),
        })
        .collect()
}

fn train_bench(model: &Model, context: &Context, load: Load, workers: usize) -> Result<Figures> {
    let duration = duration(model)?;
    let vddq = context.vddq;
    let trains = Train::of_load(load, duration);
    let load_name = load.name();
    let probes = |tag: &str| -> String { load.receiver(tag).map(|node| format!(" v({node})")).unwrap_or_default() };
    let base = context.work.join(format!("bench_{load_name}"));
    let job_name = |deck: &str| format!("{}/{}/{load_name}/{deck}", context.corner, context.buffer);

    // the settled levels, then one transistor deck and one playback deck a train, so that each
    // deck runs to its own train's end and steps only at its own train's vertices
    let mut values: BTreeMap<String, String> = BTreeMap::new();
    for (key, value) in [("buffer", &context.buffer), ("corner", &context.corner), ("models", &context.models)] {
        values.insert(key.into(), value.clone());
    }
    values.insert("load".into(), load_name.into());
    values.insert("vddq".into(), deck::num(vddq));
    values.insert("method".into(), load.method().into());
    for level in ["lo", "hi"] {
        values.insert(format!("load_{level}"), load.lines(&format!("pad_{level}"), level, vddq));
    }
    let levels_deck = deck::fill(&deck::load_template(Path::new("."), "levels.sp")?, &values, "templates/levels.sp")?;
    let mut jobs = vec![Job { name: job_name("levels"), folder: base.join("levels"), deck: levels_deck }];

    let template = deck::load_template(Path::new("."), "train.sp")?;
    for train in &trains {
        let mut values = common_values(context, load, train.stop, MAX_STEP, train.edges.len());
        values.insert("models".into(), context.models.clone());
        values.insert("train".into(), train.label.to_string());
        values.insert("train_lines".into(), train_lines(train, &context.buffer, load, vddq));
        values.insert("probes".into(), probes(train.label));
        let deck_name = format!("transistor_{}", train.label);
        let text = deck::fill(&template, &values, "templates/train.sp")?;
        jobs.push(Job { name: job_name(&deck_name), folder: base.join(&deck_name), deck: text });
    }

    let rising = solve::solve_edge(model, Direction::Rising)?;
    let falling = solve::solve_edge(model, Direction::Falling)?;
    let playbacks = train_playbacks(model, &rising, &falling, &trains)?;
    let template = deck::load_template(Path::new("."), "playback.sp")?;
    for (train, subcircuit) in trains.iter().zip(&playbacks.texts) {
        let mut play_values = common_values(context, load, train.stop, crate::load::PLAYBACK_STEP, train.edges.len());
        play_values.insert("train".into(), train.label.to_string());
        play_values.insert("subcircuit".into(), subcircuit.clone());
        play_values.insert("load_lines".into(), load.lines("pad", "play", vddq));
        play_values.insert("probes".into(), probes("play"));
        let text = deck::fill(&template, &play_values, "templates/playback.sp")?;
        let deck_name = format!("playback_{}", train.label);
        jobs.push(Job { name: job_name(&deck_name), folder: base.join(&deck_name), deck: text });
    }

    let runs = run_decks(jobs, workers)?;
    let (levels_run, rest) = runs.split_first().ok_or_else(|| Error("the bench ran no deck".into()))?;
    let (transistor_runs, playback_runs) = rest.split_at(trains.len());
    let levels = raw::read_raw_file(&levels_run.0.join("levels.raw"))?;
    let op = raw::find_plot(&levels, "Operating Point", 0)?;
    let low = op.real("v(pad_lo)")?[0];
    let high = op.real("v(pad_hi)")?[0];
    let threshold = measure::threshold(low, high);
    let read = |runs: &[(PathBuf, f64)], file: &str| -> Result<Vec<Vec<raw::Plot>>> {
        runs.iter().map(|(folder, _)| raw::read_raw_file(&folder.join(file))).collect()
    };
    let references = read(transistor_runs, "train.raw")?;
    let played = read(playback_runs, "playback.raw")?;
    let cpu_reference = levels_run.1 + transistor_runs.iter().map(|run| run.1).sum::<f64>();
    let cpu_play = playback_runs.iter().map(|run| run.1).sum::<f64>();

    let label = |edge: &str, e: Error| Error(format!("{} at {}, load {load_name}, {edge}: {e}", context.buffer, context.corner));
    let mut lines = Vec::new();
    let mut worst: BTreeMap<&str, f64> = BTreeMap::new();
    let mut notes = Vec::new();
    let mut edges = Vec::new();
    let mut runts = Vec::new();
    for ((train, reference), played) in trains.iter().zip(&references).zip(&played) {
        let tag = train.label;
        let into_pin = |plot: &raw::Plot, name: &str| -> Result<Vec<f64>> { Ok(plot.real(name)?.iter().map(|i| -i).collect()) };
        let reference = raw::find_plot(reference, "Transient Analysis", 0)?;
        let t_ref = reference.real("time")?;
        let play = raw::find_plot(played, "Transient Analysis", 0)?;
        let t_play = play.real("time")?;
        let t_end = t_ref[t_ref.len() - 1].min(t_play[t_play.len() - 1]);
        let v_ref = reference.real(&format!("v(pad_{tag})"))?;
        let v_play = play.real("v(pad)")?;
        let i_ref = into_pin(reference, &format!("i(vdd_{tag})"))?;
        let i_play = into_pin(play, "i(vdd)")?;
        let i_difference = into_pin(play, "i(vdd_plain)")?;
        let i_plain: Vec<f64> = i_play.iter().zip(&i_difference).map(|(refined, difference)| refined + difference).collect();
        let what = |figure: &str| format!("train {tag}{figure}");

        // edges are timed at the pad, or at the receiver behind the line's delay
        let mut scored: Vec<(&str, (f64, Vec<EdgeScore>))> = Vec::new();
        let crossing = match (load.receiver(tag), load.receiver("play")) {
            (Some(at_ref), Some(at_play)) => {
                let (rx_ref, rx_play) = (reference.real(&format!("v({at_ref})"))?, play.real(&format!("v({at_play})"))?);
                let timed = measure::crossing_pct(
                    t_ref, rx_ref, t_play, rx_play, &train.edges, INPUT_RAMP / 2.0, LINE_DELAY, threshold, low, high, t_end,
                );
                ("vrx", timed.map_err(|e| label(&what(" at the receiver"), e))?)
            }
            _ => {
                let timed = measure::vpad_pct(
                    t_ref, v_ref, t_play, v_play, &train.edges, INPUT_RAMP / 2.0, threshold, low, high, t_end,
                );
                ("vpad", timed.map_err(|e| label(&what(""), e))?)
            }
        };
        runts.push((format!("runts_{load_name}_{}", train.label), measure::runts(&crossing.1.1) as f64));
        scored.push(crossing);
        if load.figures().iter().any(|(figure, _)| *figure == "wave") {
            let wave = measure::wave_pct(t_ref, v_ref, t_play, v_play, &train.edges, vddq, t_end)
                .map_err(|e| label(&what(" waveform"), e))?;
            scored.push(("wave", wave));
        }
        let ivddq = measure::ivddq_pct(t_ref, &i_ref, t_play, &i_play, &train.edges, t_end).map_err(|e| label(&what(""), e))?;
        scored.push(("ivddq", ivddq));
        let plain = measure::ivddq_pct(t_ref, &i_ref, t_play, &i_plain, &train.edges, t_end)
            .map_err(|e| label(&what(" plain"), e))?;
        scored.push(("ivddq_plain", plain));

        for &(figure, _) in load.figures() {
            let Some((_, (value, scores))) = scored.iter().find(|(name, _)| *name == figure) else {
                fail!("the bench of load {load_name} gave no figure {figure}");
            };
            edges.extend(scores.iter().map(|score| EdgeRecord::new(figure, train.label, score)));
            lines.push((figures::train_figure_name(figure, load_name, train.label), *value));
            let entry = worst.entry(figure).or_insert(0.0);
            *entry = entry.max(*value);
            if figure != "ivddq_plain" {
                notes.push(edge_note(tag, figure, scores));
            }
        }
    }
    let overall = load.figures().iter().map(|(figure, _)| (figures::figure_name(figure, load_name), worst[figure]));
    lines.splice(0..0, overall);

    let mut levels = vec![
        ("duration_ps".into(), duration * 1e12),
        (format!("low_{load_name}_v"), low),
        (format!("high_{load_name}_v"), high),
        (format!("threshold_{load_name}_v"), threshold),
    ];
    levels.extend(runts);

    // the printed terms are those of the trains that every load runs, so that they are the
    // model's alone and agree between loads; the open line's burst is checked, not printed
    let shared: Vec<playback::Resampled> = trains
        .iter()
        .zip(&playbacks.resampled)
        .filter(|(train, _)| TRAINS.iter().any(|kind| kind.label == train.label))
        .map(|(_, resampled)| *resampled)
        .collect();
    let terms = budget_terms(model, context, &rising, &falling, &playbacks.resampled, &shared, playbacks.difference)?;
    let cpu = cpu_figures(cpu_reference, cpu_play);
    Ok(Figures { figures: lines, levels, terms, cpu, edges, notes })
}

/// The transistor deck's lines of a train: its input, supply, instance and load. OE has a source
/// of its own, as in characterise, so that vdd_TRAIN, whose current is compared, feeds the VDDQ
/// pin alone.
fn train_lines(train: &Train, buffer: &str, load: Load, vddq: f64) -> String {
    let name = train.label;
    [
        format!("va_{name} a_{name} 0 pwl({})", train.input_pwl(vddq)),
        format!("voe_{name} oe_{name} 0 dc {}", deck::num(vddq)),
        format!("vdd_{name} vddq_{name} 0 dc {}", deck::num(vddq)),
        format!("x{name} a_{name} oe_{name} pad_{name} vddq_{name} 0 {buffer}"),
        load.lines(&format!("pad_{name}"), name, vddq),
    ]
    .join("\n")
}

fn cpu_figures(reference: f64, play: f64) -> Vec<(String, f64)> {
    figures::CPU_FIGURES.iter().map(|name| name.to_string()).zip([reference, play, play / reference]).collect()
}

/// The overdrive source's vertices: from 0 V to OVERDRIVE_HIGH times VDDQ, then to OVERDRIVE_LOW
/// times VDDQ, then back to 0 V, each step over SOURCE_RAMP and held for SOURCE_HOLD, and the
/// time at which the last hold ends.
pub fn source_points(vddq: f64) -> (Vec<(f64, f64)>, f64) {
    let mut points = vec![(0.0, 0.0)];
    let (mut time, mut level) = (DELAY, 0.0);
    for next in [OVERDRIVE_HIGH * vddq, OVERDRIVE_LOW * vddq, 0.0] {
        points.push((time, level));
        time += SOURCE_RAMP;
        points.push((time, next));
        time += SOURCE_HOLD;
        level = next;
    }
    (points, time)
}

/// Each clamp's current read from its table at the three-stated pad's highest and lowest
/// voltage (A, into the pin), which must reach CLAMP_REACH and lie within the table's forward
/// range.
pub fn clamp_reach(model: &Model, pad_high: f64, pad_low: f64) -> Result<(f64, f64)> {
    let vddq = model.header.vddq;
    let (past_vddq, below_vssq) = (vddq - pad_high, pad_low);
    for (name, x, table) in [("[POWER Clamp]", past_vddq, &model.power_clamp), ("[GND Clamp]", below_vssq, &model.gnd_clamp)] {
        if !(x.is_finite() && x >= table.x[0]) {
            fail!("the pad goes to {x:.4} V on the axis of the {name} table, beyond its first row at {:.4} V", table.x[0]);
        }
    }
    let power = model.power_clamp.eval(past_vddq);
    let gnd = model.gnd_clamp.eval(below_vssq);
    for (name, current, pad) in [("power clamp", power, pad_high), ("GND clamp", gnd, pad_low)] {
        if !(current.abs() >= CLAMP_REACH) {
            fail!(
                "the {name} carries {:.4} mA at the three-stated pad's {pad:.4} V, less than the {:.1} mA that the \
                 overdrive bench must reach",
                current.abs() * 1e3,
                CLAMP_REACH * 1e3
            );
        }
    }
    Ok((power, gnd))
}

fn overdrive_bench(model: &Model, context: &Context, workers: usize) -> Result<Figures> {
    let load = Load::Overdrive;
    let vddq = context.vddq;
    let (points, stop) = source_points(vddq);
    let source = extract::pwl_text(&points);
    let states = OVERDRIVE_STATES;

    let with_loads = |values: &mut BTreeMap<String, String>| {
        values.insert("source".into(), OVERDRIVE_SOURCE.into());
        values.insert("pwl_source".into(), source.clone());
        for state in states {
            values.insert(format!("load_{state}"), load.lines(&format!("pad_{state}"), state, vddq));
        }
    };
    let mut values = common_values(context, load, stop, MAX_STEP, 1);
    values.insert("models".into(), context.models.clone());
    with_loads(&mut values);
    let reference_deck =
        deck::fill(&deck::load_template(Path::new("."), "overdrive.sp")?, &values, "templates/overdrive.sp")?;

    // the driving states hold the settled state before an edge that comes after the record
    let rising = solve::solve_edge(model, Direction::Rising)?;
    let falling = solve::solve_edge(model, Direction::Falling)?;
    let after = stop + 1e-9;
    let high = playback::build_solved(model, rising.clone(), falling.clone(), &[(after, Direction::Falling)], false, "high_state")?;
    let low = playback::build_solved(model, rising.clone(), falling.clone(), &[(after, Direction::Rising)], false, "low_state")?;
    let subcircuits = [playback::three_stated(model, "off_state")?, high.text, low.text].join("\n");
    let mut play_values = common_values(context, load, stop, crate::load::PLAYBACK_STEP, 1);
    play_values.insert("subcircuits".into(), subcircuits);
    with_loads(&mut play_values);
    let playback_deck = deck::fill(
        &deck::load_template(Path::new("."), "overdrive_playback.sp")?,
        &play_values,
        "templates/overdrive_playback.sp",
    )?;

    let base = context.work.join("bench_overdrive");
    let job_name = |deck: &str| format!("{}/{}/overdrive/{deck}", context.corner, context.buffer);
    let jobs = vec![
        Job { name: job_name("transistor"), folder: base.join("transistor"), deck: reference_deck },
        Job { name: job_name("playback"), folder: base.join("playback"), deck: playback_deck },
    ];
    let runs = run_decks(jobs, workers)?;
    let folders: Vec<PathBuf> = runs.iter().map(|run| run.0.clone()).collect();
    let (cpu_reference, cpu_play) = (runs[0].1, runs[1].1);
    let read = |folder: &PathBuf| -> Result<raw::Plot> {
        let plots = raw::read_raw_file(&folder.join("overdrive.raw"))?;
        Ok(raw::find_plot(&plots, "Transient Analysis", 0)?.clone())
    };
    let (reference, play) = (read(&folders[0])?, read(&folders[1])?);
    let (t_ref, t_play) = (reference.real("time")?, play.real("time")?);
    let t_end = t_ref[t_ref.len() - 1].min(t_play[t_play.len() - 1]);

    // each state is one record, from the source's first step to the end
    let whole = [(DELAY, true)];
    let label = |state: &str, e: Error| Error(format!("{} at {}, load overdrive, {state}: {e}", context.buffer, context.corner));
    let mut lines = Vec::new();
    let mut worst: BTreeMap<&str, f64> = BTreeMap::new();
    let mut edges = Vec::new();
    let mut notes = Vec::new();
    let mut levels = Vec::new();
    let mut three_stated = None;
    for state in states {
        let into_pin = |plot: &raw::Plot| -> Result<Vec<f64>> {
            Ok(plot.real(&format!("i(vdd_{state})"))?.iter().map(|i| -i).collect())
        };
        let v_ref = reference.real(&format!("v(pad_{state})"))?;
        let v_play = play.real(&format!("v(pad_{state})"))?;
        let (i_ref, i_play) = (into_pin(&reference)?, into_pin(&play)?);
        let wave = measure::wave_pct(t_ref, v_ref, t_play, v_play, &whole, vddq, t_end).map_err(|e| label(state, e))?;
        let ivddq = measure::ivddq_pct(t_ref, &i_ref, t_play, &i_play, &whole, t_end).map_err(|e| label(state, e))?;
        for (figure, (value, scores)) in [("wave", wave), ("ivddq", ivddq)] {
            for score in &scores {
                let mut record = EdgeRecord::new(figure, state, score);
                record.direction = figures::WHOLE_RECORD.to_string();
                edges.push(record);
            }
            lines.push((figures::train_figure_name(figure, "overdrive", state), value));
            let entry = worst.entry(figure).or_insert(0.0);
            *entry = entry.max(value);
            notes.push(format!("{figure} {state}: {value:.2} % at {:.1} ps", scores[0].delay * 1e12 + DELAY * 1e12));
        }
        let (highest, lowest) = (v_ref.iter().copied().fold(f64::MIN, f64::max), v_ref.iter().copied().fold(f64::MAX, f64::min));
        levels.push((format!("pad_max_{state}_v"), highest));
        levels.push((format!("pad_min_{state}_v"), lowest));
        if state == "off" {
            three_stated = Some((highest, lowest));
        }
    }
    let overall = load.figures().iter().map(|(figure, _)| (figures::figure_name(figure, "overdrive"), worst[figure]));
    lines.splice(0..0, overall);

    let Some((highest, lowest)) = three_stated else {
        fail!("the overdrive bench has no three-stated state");
    };
    let (power, gnd) = clamp_reach(model, highest, lowest).map_err(|e| label("off", e))?;
    levels.push(("power_clamp_peak_ma".into(), power.abs() * 1e3));
    levels.push(("gnd_clamp_peak_ma".into(), gnd.abs() * 1e3));

    // the budget terms are those of the trains' playbacks, as on every other load, and the
    // states' own playbacks must keep the table budgets too
    let playbacks = train_playbacks(model, &rising, &falling, &Train::all(duration(model)?))?;
    let terms = budget_terms(model, context, &rising, &falling, &playbacks.resampled, &playbacks.resampled, playbacks.difference)?;
    let misses = resample_misses(&written_budget_terms(&context.ibs)?, &[high.resampled, low.resampled]);
    if !misses.is_empty() {
        fail!("the driving states' playback of {} leaves a table budget: {}", context.buffer, misses.join("; "));
    }
    let cpu = cpu_figures(cpu_reference, cpu_play);
    Ok(Figures { figures: lines, levels, terms, cpu, edges, notes })
}

/// the playback subcircuit of each train, the fixtures' composite-current difference and the
/// resampling of each playback
struct TrainPlaybacks {
    texts: Vec<String>,
    difference: f64,
    resampled: Vec<playback::Resampled>,
}

fn train_playbacks(model: &Model, rising: &solve::Solved, falling: &solve::Solved, trains: &[Train]) -> Result<TrainPlaybacks> {
    let mut texts = Vec::new();
    let mut difference = None;
    let mut resampled = Vec::new();
    for train in trains {
        let built = playback::build_both(model, rising.clone(), falling.clone(), &train.directions(), "playback")?;
        difference.get_or_insert(built.term.fixture_difference);
        resampled.push(built.resampled);
        texts.push(built.text);
    }
    let Some(difference) = difference else {
        fail!("no playback gave the difference of the fixtures' composite-current terms");
    };
    Ok(TrainPlaybacks { texts, difference, resampled })
}

/// the terms of the model's error budget, printed beside every bench's figures
fn budget_terms(
    model: &Model,
    context: &Context,
    rising: &solve::Solved,
    falling: &solve::Solved,
    resampled: &[playback::Resampled],
    shared: &[playback::Resampled],
    fixture_difference: f64,
) -> Result<Vec<(String, f64)>> {
    let mut terms = vec![("composite_fixture_difference_pct".to_string(), fixture_difference * 100.0)];
    let moved = |raw: (f64, f64), target: (f64, f64)| 100.0 * (raw.0 - target.0).abs().max((raw.1 - target.1).abs());
    let rescaled = [
        moved(rising.raw_start, (0.0, 1.0)),
        moved(rising.raw_end, (1.0, 0.0)),
        moved(falling.raw_start, (1.0, 0.0)),
        moved(falling.raw_end, (0.0, 1.0)),
    ];
    terms.extend(figures::RESCALE_TERMS.iter().map(|name| name.to_string()).zip(rescaled));
    let written = written_budget_terms(&context.ibs)?;
    let misses = resample_misses(&written, resampled);
    if !misses.is_empty() {
        fail!("the playback of {} leaves a table budget: {}", context.buffer, misses.join("; "));
    }
    terms.extend(written);
    terms.push(("c_comp_pullup_ff".into(), model.c_comp_pullup * 1e15));
    terms.push(("c_comp_pulldown_ff".into(), model.c_comp_pulldown * 1e15));
    // every playback is checked against the budgets above, and the shared trains' are printed
    let worst = |pick: fn(&playback::Resampled) -> f64| shared.iter().map(pick).fold(0.0, f64::max);
    let vertices = shared.iter().map(|r| r.vertices).max().unwrap_or(0) as f64;
    let played = [worst(|r| r.iv_ma), worst(|r| r.vt_pct), worst(|r| r.it_pct), vertices];
    terms.extend(figures::PLAYBACK_TERMS.iter().map(|name| name.to_string()).zip(played));
    Ok(terms)
}

/// the played tables' error against their budgets: each written table's own interpolation
/// error plus the worst that the shared vertex times add, which together must stay within
/// the table budget
pub fn resample_misses(written: &[(String, f64)], resampled: &[playback::Resampled]) -> Vec<String> {
    let added: [(&str, fn(&playback::Resampled) -> f64); 3] =
        [("iv_interpolation_ma", |r| r.iv_ma), ("vt_interpolation_pct", |r| r.vt_pct), ("it_interpolation_pct", |r| r.it_pct)];
    let mut misses = Vec::new();
    for (name, pick) in added {
        let Some(term) = figures::INTERPOLATION.iter().find(|term| term.name == name) else {
            misses.push(format!("no budget for {name}"));
            continue;
        };
        let Some(&(_, own)) = written.iter().find(|(written_name, _)| written_name == name) else {
            misses.push(format!("no written figure {name}"));
            continue;
        };
        let worst = resampled.iter().map(pick).fold(f64::NAN, f64::max);
        let total = own + worst;
        if !(total <= term.bound()) {
            misses.push(format!("{name} {own:.6} and {worst:.6} from the shared vertex times exceed {}", term.bound()));
        }
    }
    misses
}

fn written_budget_terms(ibs: &Path) -> Result<Vec<(String, f64)>> {
    let path = ibs.with_extension("report.txt");
    let text = std::fs::read_to_string(&path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    let mut terms = Vec::new();
    for name in written_term_names() {
        let value = text
            .lines()
            .find_map(|line| line.strip_prefix(name.as_str())?.trim().strip_prefix('=')?.trim().parse::<f64>().ok());
        match value {
            Some(v) => terms.push((name.clone(), v)),
            None => fail!("{}: no figure {name}", path.display()),
        }
    }
    Ok(terms)
}

fn edge_note(train: &str, figure: &str, scores: &[EdgeScore]) -> String {
    let parts: Vec<String> = scores
        .iter()
        .map(|s| format!("{}{}:{:.2}", s.index, if s.rising { "r" } else { "f" }, s.pct))
        .collect();
    format!("{figure} train {train} by edge (%): {}", parts.join(" "))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Where a supply source of a deck, a line `vdd_* NODE 0 ...` whose current the bench compares,
    /// feeds anything but the VDDQ pin (the fourth node) of an instance `x* A OE PAD VDDQ VSSQ
    /// SUBCIRCUIT`, one line each; a deck without such a source gives a line too.
    fn supply_faults(deck: &str) -> Vec<String> {
        let lines: Vec<Vec<&str>> = deck
            .lines()
            .map(|line| line.split_whitespace().collect::<Vec<_>>())
            .filter(|tokens| tokens.first().is_some_and(|first| !first.starts_with('*') && !first.starts_with('.')))
            .collect();
        let supplies: Vec<&str> =
            lines.iter().filter(|tokens| tokens[0].starts_with("vdd_") && tokens.len() > 2).map(|tokens| tokens[1]).collect();
        let mut faults = Vec::new();
        if supplies.is_empty() {
            faults.push("the deck has no supply source vdd_*".to_string());
        }
        for tokens in &lines {
            for (index, node) in tokens.iter().enumerate().skip(1) {
                if !supplies.contains(node) {
                    continue;
                }
                let source = tokens[0].starts_with("vdd_") && index == 1;
                let vddq_pin = tokens[0].starts_with('x') && tokens.len() == 7 && index == 4;
                if !(source || vddq_pin) {
                    faults.push(format!("'{}' ties node {index} to the supply {node}", tokens.join(" ")));
                }
            }
        }
        faults
    }

    #[test]
    fn every_compared_supply_feeds_the_vddq_pin_alone() {
        for load in Load::ALL.into_iter().filter(|load| *load != Load::Overdrive) {
            for train in Train::of_load(load, 1e-9) {
                let lines = train_lines(&train, "buf_x", load, 1.8);
                assert_eq!(supply_faults(&lines), Vec::<String>::new(), "{} {}:\n{lines}", load.name(), train.label);
            }
        }
        let overdrive = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("templates/overdrive.sp")).unwrap();
        assert_eq!(supply_faults(&overdrive), Vec::<String>::new());
        assert_eq!(overdrive.lines().filter(|line| line.starts_with("vdd_")).count(), 3);
    }

    #[test]
    fn a_supply_that_feeds_another_pin_or_a_load_is_found() {
        let good = "vdd_t vddq_t 0 dc 1.8\nx1 a oe pad vddq_t 0 buf_x\nrload pad 0 50";
        assert!(supply_faults(good).is_empty());
        // the wiring that the bench had: OE on the compared source
        let oe = "vdd_t vddq_t 0 dc 1.8\nx1 a vddq_t pad vddq_t 0 buf_x";
        assert_eq!(supply_faults(oe).len(), 1, "{:?}", supply_faults(oe));
        assert!(supply_faults(oe)[0].contains("node 2"));
        let input = "vdd_t vddq_t 0 dc 1.8\nx1 vddq_t oe pad vddq_t 0 buf_x";
        assert!(supply_faults(input)[0].contains("node 1"));
        let both = "vdd_t vddq_t 0 dc 1.8\nx1 vddq_t vddq_t pad vddq_t 0 buf_x";
        assert_eq!(supply_faults(both).len(), 2);
        let load = "vdd_t vddq_t 0 dc 1.8\nx1 a oe pad vddq_t 0 buf_x\nrload pad vddq_t 50";
        assert!(supply_faults(load)[0].contains("rload"));
        // a supply on the ground pin, and a second source on the node
        assert!(!supply_faults("vdd_t vddq_t 0 dc 1.8\nx1 a oe pad vddq_t vddq_t buf_x").is_empty());
        assert!(!supply_faults("vdd_t vddq_t 0 dc 1.8\nvx vddq_t 0 dc 1\nx1 a oe pad vddq_t 0 buf_x").is_empty());
        // comments and control lines are not circuit
        assert!(supply_faults("vdd_t vddq_t 0 dc 1.8\n* x1 vddq_t\n.save v(vddq_t)\nx1 a oe pad vddq_t 0 buf_x").is_empty());
        // no compared source, or nothing at all
        assert!(supply_faults("vx vddq 0 dc 1.8\nx1 a oe pad vddq 0 buf_x")[0].contains("no supply source"));
        assert!(!supply_faults("").is_empty());
    }

    fn resampled(iv_ma: f64, vt_pct: f64, it_pct: f64) -> playback::Resampled {
        playback::Resampled { iv_ma, vt_pct, it_pct, vertices: 100 }
    }

    fn written(iv: f64, vt: f64, it: f64) -> Vec<(String, f64)> {
        [("iv_interpolation_ma", iv), ("vt_interpolation_pct", vt), ("it_interpolation_pct", it)]
            .map(|(name, value)| (name.to_string(), value))
            .to_vec()
    }

    #[test]
    fn played_tables_just_past_their_budget_miss() {
        // budgets 0.1 mA, 0.05 % and 0.2 %
        assert!(resample_misses(&written(0.05, 0.025, 0.1), &[resampled(0.0499, 0.0249, 0.0999)]).is_empty());
        for (iv, vt, it) in [(0.0501, 0.0, 0.0), (0.0, 0.0251, 0.0), (0.0, 0.0, 0.1001)] {
            let misses = resample_misses(&written(0.05, 0.025, 0.1), &[resampled(iv, vt, it)]);
            assert_eq!(misses.len(), 1, "{misses:?}");
        }

        // the worst of several playbacks, in both orders
        let (small, large) = (resampled(0.01, 0.01, 0.01), resampled(0.01, 0.01, 0.15));
        for pair in [[small, large], [large, small]] {
            let misses = resample_misses(&written(0.0, 0.0, 0.06), &pair);
            assert!(misses.len() == 1 && misses[0].starts_with("it_interpolation_pct"), "{misses:?}");
        }
    }

    #[test]
    fn a_missing_or_garbled_figure_misses() {
        let mut short = written(0.0, 0.0, 0.0);
        short.remove(1);
        assert_eq!(resample_misses(&short, &[resampled(0.0, 0.0, 0.0)]).len(), 1);
        assert_eq!(resample_misses(&written(f64::NAN, 0.0, 0.0), &[resampled(0.0, 0.0, 0.0)]).len(), 1);
        assert_eq!(resample_misses(&written(0.0, 0.0, 0.0), &[resampled(0.0, f64::NAN, 0.0)]).len(), 1);
        assert_eq!(resample_misses(&written(0.0, 0.0, 0.0), &[]).len(), 3);
    }

    #[test]
    fn trains_are_over_clocked() {
        let duration = 635e-12;
        for kind in &TRAINS {
            let train = Train::new(kind, duration);
            let period = 2.0 * (train.edges[1].0 - train.edges[0].0);
            assert!(period <= duration * (1.0 + 1e-12), "{}", kind.label);
            assert!((period - kind.factor * duration).abs() < 1e-18);
            assert!(kind.factor >= crate::load::SHORTEST_PERIOD, "{}", kind.label);
            assert_eq!(train.edges.len(), EDGES);
            assert_eq!(train.edges[0].1, kind.rising_first, "{}", kind.label);
            assert!(train.edges.windows(2).all(|pair| pair[0].1 != pair[1].1), "{}", kind.label);
            assert!((train.half_period() - period / 2.0).abs() < 1e-18);
        }
        // periods between D and the shortest, and the 0.8, 0.65 and 0.5 D trains from the high state
        for (factor, rising_first) in [(0.57, true), (0.72, true), (1.0, true), (0.8, false), (0.65, false), (0.5, false)] {
            assert!(TRAINS.iter().any(|kind| kind.factor == factor && kind.rising_first == rising_first), "{factor}");
        }
        let labels: std::collections::BTreeSet<&str> = TRAINS.iter().map(|kind| kind.label).collect();
        assert_eq!(labels.len(), TRAINS.len());
    }

    #[test]
    fn the_open_line_alone_runs_the_burst() {
        let duration = 635e-12;
        for load in Load::ALL {
            let trains = Train::of_load(load, duration);
            let labels: Vec<&str> = trains.iter().map(|train| train.label).collect();
            assert_eq!(labels, load.parts().into_iter().filter(|_| load != Load::Overdrive).collect::<Vec<_>>());
            let burst = trains.iter().find(|train| train.label == crate::load::BURST.label);
            assert_eq!(burst.is_some(), load == Load::Unterm, "{}", load.name());
            if let Some(burst) = burst {
                assert_eq!(burst.edges.len(), crate::load::BURST_EDGES);
                assert!(crate::load::BURST_EDGES > EDGES);
                // the 0.5 D train from the low state, only longer, and stopped 2 D + 1 ns after its last edge
                let short = trains.iter().find(|train| train.label == "0p5d").unwrap();
                assert_eq!(&burst.edges[..EDGES], &short.edges[..]);
                let last = burst.edges.last().unwrap().0;
                assert!((burst.stop - (last + 2.0 * duration + 1e-9)).abs() < 1e-18);
            }
        }
    }

    #[test]
    fn the_playback_steps_as_the_transistor_decks_do() {
        assert_eq!(crate::load::PLAYBACK_STEP, MAX_STEP);
    }

    #[test]
    fn the_point_limit_grows_with_each_eight_edges_begun() {
        assert_eq!(point_limit(0), deck::MAX_POINTS);
        assert_eq!(point_limit(1), deck::MAX_POINTS);
        assert_eq!(point_limit(EDGES), deck::MAX_POINTS);
        assert_eq!(point_limit(EDGES + 1), 2 * deck::MAX_POINTS);
        assert_eq!(point_limit(crate::load::BURST_EDGES), 8 * deck::MAX_POINTS);
        assert_eq!(point_limit(crate::load::BURST_EDGES + 1), 9 * deck::MAX_POINTS);
    }

    #[test]
    fn input_pwl_alternates_from_the_settled_level() {
        for (rising_first, start) in [(true, 0.0), (false, 1.8)] {
            let kind = TrainKind { label: "0p5d", factor: 0.5, rising_first, edges: EDGES };
            let train = Train::new(&kind, 400e-12);
            let pwl = train.input_pwl(1.8);
            let values: Vec<f64> = pwl.split_whitespace().map(|w| w.parse().unwrap()).collect();
            let (times, levels): (Vec<f64>, Vec<f64>) = values.chunks(2).map(|p| (p[0], p[1])).unzip();
            assert!(times.windows(2).all(|w| w[1] > w[0]));
            assert_eq!(levels[0], start);
            let input = crate::model::Table::new(times, levels).unwrap();
            assert_eq!(input.eval(train.edges[0].0), start);
            for (k, &(start, rising)) in train.edges.iter().enumerate() {
                assert_eq!(rising, (k % 2 == 0) == rising_first);
                let (from, to) = if rising { (0.0, 1.8) } else { (1.8, 0.0) };
                for (t, level) in [(start, from), (start + INPUT_RAMP / 2.0, 0.9), (start + INPUT_RAMP, to)] {
                    assert!((input.eval(t) - level).abs() < 1e-6, "edge {k} at {t:e} s: {}", input.eval(t));
                }
            }
            assert_eq!(train.edges.len(), EDGES);
        }
    }

    #[test]
    fn known_loads_parse_and_an_unknown_one_fails() {
        for load in Load::ALL {
            assert_eq!(Load::parse(load.name()).unwrap(), load);
        }
        assert_eq!(Load::parse("vfix1v5").unwrap(), Load::Vfix1v5);
        assert_eq!(Load::parse("pkg").unwrap(), Load::Pkg);
        let error = Load::parse("nokit").unwrap_err().0;
        assert!(error.contains("unknown load nokit") && error.contains("vfix0, vfix1v5, pkg"), "{error}");
        for name in ["", "PKG", "vfix1v5 ", "vfix"] {
            assert!(Load::parse(name).is_err(), "{name:?}");
        }
    }

    /// (element, nodes, value and parameters) of each line
    fn elements(text: &str) -> Vec<(String, Vec<String>, Vec<String>)> {
        text.lines()
            .map(|line| {
                let words: Vec<String> = line.split_whitespace().map(String::from).collect();
                let count = if words[0].starts_with('t') { 4 } else { 2 };
                (words[0].clone(), words[1..=count].to_vec(), words[count + 1..].to_vec())
            })
            .collect()
    }

    #[test]
    fn load_names_are_unique_per_tag() {
        for load in Load::ALL {
            let mut seen_elements = std::collections::BTreeSet::new();
            let mut seen_nodes = std::collections::BTreeSet::new();
            for tag in ["lo", "hi", "play", "1p0d", "0p8d", "0p5d", "0p8d_fall", "0p5d_fall"] {
                let pad = format!("pad_{tag}");
                let lines = elements(&load.lines(&pad, tag, 1.8));
                // ground and the overdrive source are the nodes that every tag shares
                let shared = |node: &String| node == "0" || node == OVERDRIVE_SOURCE;
                for (element, nodes, _) in &lines {
                    assert!(seen_elements.insert(element.clone()), "{}: {element} again", load.name());
                    for node in nodes {
                        if !shared(node) && lines.iter().filter(|l| l.1.contains(node)).count() == 1 {
                            assert_eq!(node, &pad, "{}: {node} hangs", load.name());
                        }
                    }
                }
                let own: std::collections::BTreeSet<String> =
                    lines.iter().flat_map(|l| l.1.clone()).filter(|node| !shared(node)).collect();
                assert!(own.contains(&pad), "{}: {pad} is not used", load.name());
                for node in own {
                    assert!(seen_nodes.insert(node.clone()), "{}: node {node} again", load.name());
                }
            }
        }
    }

    #[test]
    fn loads_hold_their_elements() {
        let value = |words: &[String]| words.last().unwrap().rsplit('=').next().unwrap().parse::<f64>().unwrap();

        let vfix0 = elements(&Load::Vfix0.lines("pad_lo", "lo", 1.8));
        assert_eq!(vfix0.len(), 1);
        assert_eq!(vfix0[0].1, ["pad_lo", "0"]);
        assert_eq!(value(&vfix0[0].2), 50.0);

        let vfix1v5 = elements(&Load::Vfix1v5.lines("pad_lo", "lo", 1.8));
        assert_eq!(vfix1v5.len(), 2);
        assert_eq!(vfix1v5[0].1, ["pad_lo", "term_lo"]);
        assert_eq!(value(&vfix1v5[0].2), 50.0);
        assert_eq!(vfix1v5[1].1, ["term_lo", "0"]);
        assert_eq!(vfix1v5[1].2, ["dc", "1.5"]);

        // the termination at VDDQ follows the supply
        for vddq in [1.62, 3.3] {
            let vfixvddq = elements(&Load::Vfixvddq.lines("pad_lo", "lo", vddq));
            assert_eq!(vfixvddq.len(), 2);
            assert_eq!(vfixvddq[0].1, ["pad_lo", "term_lo"]);
            assert_eq!(value(&vfixvddq[0].2), 50.0);
            assert_eq!(vfixvddq[1].1, ["term_lo", "0"]);
            assert_eq!(vfixvddq[1].2[0], "dc");
            assert!((value(&vfixvddq[1].2) - vddq).abs() < 1e-12, "{:?}", vfixvddq[1]);
        }

        // pad, R_pkg, L_pkg, the pin with C_pkg to ground, the line and its 50 ohm end
        let pkg = elements(&Load::Pkg.lines("pad_lo", "lo", 1.8));
        let kinds: String = pkg.iter().map(|e| e.0.chars().next().unwrap()).collect();
        assert_eq!(kinds, "rlctr");
        assert_eq!(pkg[0].1, ["pad_lo", "pkg_lo"]);
        assert_eq!(value(&pkg[0].2), 0.25);
        assert_eq!(pkg[1].1, ["pkg_lo", "pin_lo"]);
        assert_eq!(value(&pkg[1].2), 2e-9);
        assert_eq!(pkg[2].1, ["pin_lo", "0"]);
        assert_eq!(value(&pkg[2].2), 0.5e-12);
        assert_eq!(pkg[3].1, ["pin_lo", "0", "far_lo", "0"]);
        assert_eq!(pkg[3].2, ["z0=50", "td=0.0000000005", "rel=2"]);
        assert_eq!(pkg[4].1, ["far_lo", "0"]);
        assert_eq!(value(&pkg[4].2), 50.0);

        // the same package and line, then the receiver's 2 pF or the overdrive source's 50 ohm
        for (load, kind, nodes, element_value) in
            [(Load::Unterm, 'c', ["far_lo", "0"], 2e-12), (Load::Overdrive, 'r', ["far_lo", OVERDRIVE_SOURCE], 50.0)]
        {
            let lines = elements(&load.lines("pad_lo", "lo", 1.8));
            assert_eq!(lines.len(), 5);
            assert_eq!(lines[..4], pkg[..4], "{}", load.name());
            assert!(lines[4].0.starts_with(kind));
            assert_eq!(lines[4].1, nodes);
            assert_eq!(value(&lines[4].2), element_value);
        }
        assert_eq!(Load::Unterm.receiver("0p5d_fall").as_deref(), Some("far_0p5d_fall"));
        assert!(Load::TIMED.iter().chain([&Load::Overdrive]).all(|load| load.receiver("0p5d").is_none()));
    }

    #[test]
    fn the_overdrive_source_steps_past_both_rails_and_back() {
        let (points, stop) = source_points(1.8);
        let levels: Vec<f64> = points.iter().map(|p| p.1).collect();
        assert_eq!(levels, [0.0, 0.0, 5.4, 5.4, -3.6, -3.6, 0.0]);
        assert!(points.windows(2).all(|w| w[1].0 > w[0].0));
        assert!((points[2].0 - points[1].0 - SOURCE_RAMP).abs() < 1e-18);
        assert!((stop - points[6].0 - SOURCE_HOLD).abs() < 1e-18);
        assert!((stop - (DELAY + 3.0 * (SOURCE_RAMP + SOURCE_HOLD))).abs() < 1e-18);
    }
}

#[cfg(test)]
mod model_tests {
    use super::*;
    use crate::grid;
    use crate::model::{EdgeTable, Header, Ramp, Table};

    fn edge(v_fixture: f64, tau: f64, rising: bool) -> EdgeTable {
        let t: Vec<f64> = (0..=2000).map(|i| i as f64 * 5e-12).collect();
        let v: Vec<f64> = t
            .iter()
            .map(|x| {
                let s = 1.0 - (-x / tau).exp();
                if rising { s } else { 1.0 - s }
            })
            .collect();
        EdgeTable {
            r_fixture: 50.0,
            v_fixture,
            voltage: Table::new(t.clone(), v).unwrap(),
            current: Table::new(t, vec![0.01; 2001]).unwrap(),
        }
    }

    fn model(taus: [f64; 4]) -> Model {
        let flat = Table::new(vec![-1.8, 3.6], vec![0.0, 0.0]).unwrap();
        Model {
            header: Header {
                buffer: "buf_svt".into(),
                corner: "tt_025C".into(),
                process: "tt".into(),
                temp: 25.0,
                vddq: 1.8,
                netlist_sha256: "0".into(),
                ngspice_version: "ngspice-45".into(),
                extrapolated: false,
            },
            pulldown: flat.clone(),
            pullup: flat.clone(),
            gnd_clamp: flat.clone(),
            power_clamp: flat,
            c_comp_pullup: 1e-15,
            c_comp_pulldown: 1e-15,
            ramp: Ramp { dv_rise: 0.6, dt_rise: 1e-10, dv_fall: 0.6, dt_fall: 1e-10, r_load: 50.0 },
            rising: vec![edge(0.0, taus[0], true), edge(1.8, taus[1], true)],
            falling: vec![edge(0.0, taus[2], false), edge(1.8, taus[3], false)],
        }
    }

    #[test]
    fn duration_is_the_longest_edge_in_either_order() {
        let tau = 100e-12;
        let expected = tau * 200f64.ln() * 2.0;
        for slow in 0..4 {
            let mut taus = [tau; 4];
            taus[slow] = 2.0 * tau;
            let d = duration(&model(taus)).unwrap();
            assert!((d / expected - 1.0).abs() < 0.02, "{slow}: {d}");
        }
    }

    #[test]
    fn duration_settles_toward_the_opposite_edge() {
        let tau = 100e-12;
        let mut m = model([tau; 4]);

        // the falling table at 0 V starts 0.2 % of the swing above where the rising one ends
        m.falling[0].voltage.y[0] = 1.002;
        let expected = tau * (1.0_f64 / (0.005 * 1.002 - 0.002)).ln();
        let d = duration(&m).unwrap();
        assert!((d / expected - 1.0).abs() < 0.02, "{d:e} against {expected:e}");

        // a rising table that stops at 3 tau, 5 % of its swing short
        let mut short = model([tau; 4]);
        let keep = short.rising[0].voltage.x.iter().filter(|&&t| t <= 3.0 * tau + 1e-15).count();
        short.rising[0].voltage.x.truncate(keep);
        short.rising[0].voltage.y.truncate(keep);
        let err = duration(&short).unwrap_err().0;
        assert!(err.contains("rising edge at V_fixture 0 V") && err.contains("has not settled"), "{err}");
    }

    #[test]
    fn an_inner_fixture_leaves_the_duration_to_the_ends() {
        let tau = 100e-12;
        let mut graded = model([tau; 4]);
        graded.rising.insert(1, edge(0.9, 3.0 * tau, true));
        graded.falling.insert(1, edge(0.9, 3.0 * tau, false));
        assert_eq!(duration(&graded).unwrap(), duration(&model([tau; 4])).unwrap());
        graded.falling.remove(1);
        assert!(duration(&graded).unwrap_err().0.contains("falling edge at"));

        // the fixtures past the rails settle later, and D stays that of 0 V and VDDQ
        let mut outside = model([tau; 4]);
        for (v_fixture, at) in [(-0.2, 0), (2.0, 3)] {
            outside.rising.insert(at, edge(v_fixture, 3.0 * tau, true));
            outside.falling.insert(at, edge(v_fixture, 3.0 * tau, false));
        }
        assert_eq!(duration(&outside).unwrap(), duration(&model([tau; 4])).unwrap());
        outside.rising.retain(|e| e.v_fixture != 1.8);
        outside.falling.retain(|e| e.v_fixture != 1.8);
        assert!(duration(&outside).unwrap_err().0.contains("0 V and VDDQ"));
    }

    #[test]
    fn every_load_is_checked_against_the_grid() {
        let grid = [0.0, 0.6, 1.2, 1.8];
        for load in Load::ALL {
            assert!(load.check_grid(&grid, 1.8).is_ok(), "{}", load.name());
        }
        // the unseen load 10 mV from a fixture, and the fitted one missing from the grid
        let error = Load::Vfix1v5.check_grid(&[0.0, 0.75, 1.49, 2.25, 3.0], 3.0).unwrap_err().0;
        assert!(error.contains("vfix1v5") && error.contains("10.0 mV"), "{error}");
        assert!(Load::Vfix0.check_grid(&[0.2, 1.8], 1.8).is_err());
        assert!(Load::Pkg.check_grid(&[0.2, 1.8], 1.8).is_err());
        // vfixvddq is the fixture at VDDQ: a grid that stops short of it, or a supply that is
        // not its last fixture, is refused; the .ibs text's rounding is allowed
        let error = Load::Vfixvddq.check_grid(&[0.0, 0.6, 1.2], 1.8).unwrap_err().0;
        assert!(error.contains("vfixvddq") && error.contains("1.8 V"), "{error}");
        assert!(Load::Vfixvddq.check_grid(&grid, 1.98).is_err());
        assert!(Load::Vfixvddq.check_grid(&[0.0, 0.99, 1.98 + 1e-9], 1.98).is_ok());
        assert!(Load::Vfixvddq.check_grid(&[0.0, 0.99, 1.98 + 1.1e-6], 1.98).is_err());
        assert!(Load::Vfixvddq.check_grid(&[0.0, 0.99, 1.98 - 1.1e-6], 1.98).is_err());
    }

    #[test]
    fn the_grid_clears_every_load_at_every_corner_file() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases");
        let buffers = corner::load_buffers(&root.join("buffers.toml")).unwrap();
        let mut corners = 0;
        for entry in std::fs::read_dir(root.join("corners")).unwrap() {
            let corner = Corner::load(&entry.unwrap().path()).unwrap();
            corners += 1;
            for buffer in &buffers {
                let fixtures = grid::of_buffer(buffer, &corner, None).unwrap();
                let vddq = corner.supply_of(&buffer.class).unwrap();
                for load in Load::ALL {
                    load.check_grid(&fixtures, vddq).unwrap_or_else(|e| panic!("{} at {}: {e}", buffer.name, corner.name));
                }
            }
        }
        assert!(corners > 0);
    }

    /// clamps of 2 ohm past 0.5 V forward, with 0.5 mA at 0.5 V, as currents into the pin
    fn clamped(taus: [f64; 4]) -> Model {
        let mut m = model(taus);
        let x = vec![-1.8, -0.5, 0.0];
        m.power_clamp = Table::new(x.clone(), vec![0.6505, 0.0005, 0.0]).unwrap();
        m.gnd_clamp = Table::new(x, vec![-0.6505, -0.0005, 0.0]).unwrap();
        m
    }

    #[test]
    fn each_clamp_must_reach_a_milliamp_at_the_pad_s_excursion() {
        let m = clamped([100e-12; 4]);
        // by hand: 0.5 mA + (x - 0.5 V) / 2 ohm, so 1 mA at 1 mV past 0.5 V
        let (power, gnd) = clamp_reach(&m, 1.8 + 0.501, -0.501).unwrap();
        assert!((power - 1e-3).abs() < 1e-12 && (gnd + 1e-3).abs() < 1e-12, "{power} {gnd}");
        let (power, gnd) = clamp_reach(&m, 1.8 + 0.9, -0.6).unwrap();
        assert!((power - 0.2005).abs() < 1e-12 && (gnd + 0.0505).abs() < 1e-12, "{power} {gnd}");

        // either clamp just short, in both orders
        for (high, low, short) in [(1.8 + 0.5009, -0.9, "power clamp"), (1.8 + 0.9, -0.5009, "GND clamp")] {
            let error = clamp_reach(&m, high, low).unwrap_err().0;
            assert!(error.contains(short) && error.contains("less than the 1.0 mA"), "{error}");
        }

        // past the tables' first rows, or not a number
        assert!(clamp_reach(&m, 1.8 + 1.81, -0.9).unwrap_err().0.contains("[POWER Clamp]"));
        assert!(clamp_reach(&m, 2.7, -1.81).unwrap_err().0.contains("[GND Clamp]"));
        assert!(clamp_reach(&m, f64::NAN, -0.9).is_err());
        assert!(clamp_reach(&m, 2.7, f64::NAN).is_err());
    }

    #[test]
    fn another_corner_is_refused() {
        let m = model([100e-12; 4]);
        assert!(same_corner(&m, "tt", 25.0, 1.8).is_ok());
        assert!(same_corner(&m, "ss", 25.0, 1.8).is_err());
        assert!(same_corner(&m, "tt", 100.0, 1.8).is_err());
        assert!(same_corner(&m, "tt", 25.0, 1.62).is_err());
    }

    #[test]
    fn a_model_of_another_netlist_is_judged_by_its_figures() {
        // the planted netlist fault must reach the bench's rows, so no hash of the netlist is compared
        let mut m = model([100e-12; 4]);
        for hash in ["0".repeat(64), "f".repeat(64)] {
            m.header.netlist_sha256 = hash;
            assert!(same_corner(&m, "tt", 25.0, 1.8).is_ok());
        }
    }
}

#[cfg(test)]
mod report_tests {
    use super::*;

    #[test]
    fn budget_terms_are_read_and_a_missing_one_fails() {
        let folder = std::env::temp_dir().join(format!("padtab-terms-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let ibs = folder.join("buf_svt.ibs");
        let names = written_term_names();
        assert_eq!(names.len(), 12);
        assert!(names.contains(&"c_comp_pulldown_vddq_100mhz_ff".to_string()));
        assert!(names.contains(&"c_comp_pullup_mid_1ghz_ff".to_string()));
        let full: String = names.iter().enumerate().map(|(i, name)| format!("{name} = {}.5\n", i)).collect();
        std::fs::write(folder.join("buf_svt.report.txt"), &full).unwrap();
        let terms = written_budget_terms(&ibs).unwrap();
        assert_eq!(terms.len(), names.len());
        assert_eq!(terms[1], ("vt_interpolation_pct".to_string(), 1.5));
        assert_eq!(terms[3], ("clamp_interpolation_pct".to_string(), 3.5));
        assert_eq!(terms[11], (names[11].clone(), 11.5));
        std::fs::write(folder.join("buf_svt.report.txt"), full.replace("2.5", "garbled")).unwrap();
        assert!(written_budget_terms(&ibs).is_err());
        for clamp in ["clamp_interpolation_pct = garbled\n", "clamp_interpolation_pct 3.5\n", ""] {
            std::fs::write(folder.join("buf_svt.report.txt"), full.replace("clamp_interpolation_pct = 3.5\n", clamp)).unwrap();
            assert!(written_budget_terms(&ibs).is_err(), "{clamp}");
        }
        let last = full.lines().take(names.len() - 1).collect::<Vec<_>>().join("\n");
        std::fs::write(folder.join("buf_svt.report.txt"), last).unwrap();
        assert!(written_budget_terms(&ibs).is_err());
        std::fs::remove_file(folder.join("buf_svt.report.txt")).unwrap();
        assert!(written_budget_terms(&ibs).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
