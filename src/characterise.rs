use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cache::{self, Cache};
use crate::corner::{Buffer, Corner};
use crate::extract::{self, Extraction, Stop, SweepPass};
use crate::fail;
use crate::files;
use crate::figures::{model_files, model_folder};
use crate::fixture_check::{self, Part};
use crate::gates;
use crate::grid;
use crate::ibis::{self, Budgets, InterpolationPoints};
use crate::load::Load;
use crate::lock::{Lock, Mode};
use crate::model::{Direction, Error, Header, Model, Result};
use crate::pool::{self, Finished, Job};
use crate::publish;
use crate::raw::{self, Plot};
use crate::solve;

pub struct Options {
    pub root: PathBuf,
    /// every buffer is built at each of these corners
    pub corners: Vec<PathBuf>,
    pub buffers: PathBuf,
    /// the buffers of the list to build, or all of them where empty
    pub only: Vec<String>,
    pub jobs: usize,
    pub launcher: Option<String>,
    pub cache: PathBuf,
    /// spacing of the fixture grid (V) in place of each supply class's own
    pub grid_step: Option<f64>,
    /// the pending list, whose padtab:left_out rows name the pairs left out of the models
    pub pending: PathBuf,
    /// build the pairs left out too, each with a [Notes] line that gives the row's reason
    pub with_left_out: bool,
}

/// one buffer at one corner, with its fixture grid
struct Pair<'a> {
    buffer: &'a Buffer,
    corner: &'a Corner,
    grid: Vec<f64>,
    /// the pending list's reason where the pair is left out of the models
    left_out: Option<&'a str>,
}

/// the plots of one of a pair's decks and the CPU of its runs
struct DeckRun {
    plots: Vec<Plot>,
    cpu: f64,
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Deck {
    Sweeps,
    Transient,
}

/// a written model before its fixture check
struct Written {
    ibs: PathBuf,
    report: String,
    dense: Model,
    check_folder: PathBuf,
    parts: Vec<Part>,
    jobs: Vec<Job>,
    /// CPU of the sweep and transient decks (s)
    cpu: (f64, f64),
}

/// Builds every buffer at every corner in one pool: the sweep and transient decks of all pairs
/// first, then the fixture checks of all of them. Every input is checked before a file is
/// touched. A pair's model is renamed into build/models only once its fixture check has passed,
/// so a pair that fails or a run that stops leaves the model of an earlier run as it was. A pair
/// that the pending list leaves out is not built, and its model of an earlier run is removed,
/// unless `with_left_out` asks for it.
pub fn run(options: &Options) -> Result<Vec<PathBuf>> {
    let inputs = Inputs::read(options)?;
    let mut pairs = Vec::new();
    let mut left_out = Vec::new();
    for (corner, file) in inputs.corners.iter().zip(&options.corners) {
        for buffer in &inputs.buffers {
            let mut pair = pair(corner, file, buffer, options.grid_step)?;
            pair.left_out = inputs.left_out.get(&(buffer.name.clone(), corner.name.clone())).map(String::as_str);
            match pair.left_out {
                Some(reason) if !options.with_left_out => left_out.push((pair.corner, pair.buffer, reason)),
                _ => pairs.push(pair),
            }
        }
    }
    let ngspice = pool::ngspice_version()?;
    let build = options.root.join("build");
    writable(&options.cache, "--cache")?;
    writable(&build, "the build folder")?;
    for corner in &inputs.corners {
        writable(&model_folder(&options.root, &corner.name), "the models folder")?;
    }

    let _lock = Lock::take(&build, "build", Mode::Exclusive)?;
    publish::finish_interrupted(&options.root)?;
    for (corner, buffer, reason) in left_out {
        eprintln!(
            "padtab: {}/{} is left out of the models ({}): {reason}",
            corner.name,
            buffer.name,
            options.pending.display()
        );
        for placed in model_files(&options.root, &corner.name, &buffer.name).into_iter().filter(|file| file.exists()) {
            files::remove_file(&placed)?;
            eprintln!("padtab: removed {}, the model of an earlier run", placed.display());
        }
    }
    for corner in inputs.corners.iter().filter(|corner| corner.extrapolated()) {
        eprintln!(
            "padtab: corner {} at {} C lies outside -40 to 125 C; its models are an extrapolation",
            corner.name, corner.temp
        );
    }
    let cache = Cache::open(&options.cache)?;
    let launcher = options.launcher.as_deref();
    let mut failures = Vec::new();

    let run_jobs = |jobs: Vec<(usize, Job)>| -> Vec<(usize, Result<Finished>)> {
        let (owners, jobs): (Vec<usize>, Vec<Job>) = jobs.into_iter().unzip();
        let results = pool::run_with(jobs, options.jobs, |index, job| {
            let pair = &pairs[owners[index]];
            cache.run(job, pair.buffer, pair.corner, &ngspice, launcher)
        });
        for finished in results.iter().flatten() {
            eprintln!("padtab: {}", finished.cpu_line());
        }
        owners.into_iter().zip(results).collect()
    };

    // the operating points at the sweeps' start, whose nodes set the sweep decks' nodesets
    let mut operating: Vec<Result<(String, f64)>> = Vec::new();
    let mut jobs = Vec::new();
    for (index, pair) in pairs.iter().enumerate() {
        operating.push(Err(Error("the deck was not run".into())));
        match sweeps_job(&options.root, pair, SweepPass::Operating) {
            Ok(job) => jobs.push((index, job)),
            Err(e) => operating[index] = Err(e),
        }
    }
    for (index, result) in run_jobs(jobs) {
        let pair = &pairs[index];
        operating[index] = result
            .and_then(|finished| run_of(&finished, pair, "sweeps_op.raw"))
            .and_then(|run| Ok((extract::sweep_nodesets(&run.plots)?, run.cpu)));
    }

    // sweep and transient decks, and a second run to the fixed stop of any transient whose
    // edges end outside their band
    let mut sweeps: Vec<Result<DeckRun>> = Vec::new();
    let mut transients: Vec<Result<DeckRun>> = Vec::new();
    let mut jobs = Vec::new();
    let mut kinds = Vec::new();
    for (index, pair) in pairs.iter().enumerate() {
        let not_run = || Err(Error("the deck was not run".into()));
        sweeps.push(not_run());
        transients.push(not_run());
        let sweep = match &operating[index] {
            Ok((nodesets, _)) => sweeps_job(&options.root, pair, SweepPass::Sweeps { nodesets }),
            Err(e) => Err(Error(format!("the operating point of the sweep deck: {e}"))),
        };
        for (kind, job) in [(Deck::Sweeps, sweep), (Deck::Transient, transient_job(&options.root, pair, Stop::Settled))] {
            match job {
                Ok(job) => {
                    jobs.push((index, job));
                    kinds.push(kind);
                }
                Err(e) => match kind {
                    Deck::Sweeps => sweeps[index] = Err(e),
                    Deck::Transient => transients[index] = Err(e),
                },
            }
        }
    }
    let mut again = Vec::new();
    for ((index, result), kind) in run_jobs(jobs).into_iter().zip(kinds) {
        let pair = &pairs[index];
        let file = match kind {
            Deck::Sweeps => "sweeps.raw",
            Deck::Transient => "characterise.raw",
        };
        let run = result.and_then(|finished| run_of(&finished, pair, file));
        if kind == Deck::Sweeps {
            // the sweeps' CPU holds that of their operating point
            let op_cpu = operating[index].as_ref().map_or(0.0, |(_, cpu)| *cpu);
            sweeps[index] = run.map(|run| DeckRun { cpu: run.cpu + op_cpu, ..run });
            continue;
        }
        transients[index] = run;
        if let Ok(run) = &transients[index] {
            match extract::unsettled(&run.plots, &pair.grid) {
                Ok(edges) if edges.is_empty() => {}
                Ok(edges) => {
                    eprintln!(
                        "padtab: {}/{}: the transient deck runs again to {} ns, because these edges end outside their settling band: {}",
                        pair.corner.name,
                        pair.buffer.name,
                        extract::STOP * 1e9,
                        edges.join(", ")
                    );
                    match transient_job(&options.root, pair, Stop::Fixed) {
                        Ok(job) => again.push((index, job)),
                        Err(e) => transients[index] = Err(e),
                    }
                }
                Err(e) => transients[index] = Err(e),
            }
        }
    }
    for (index, result) in run_jobs(again) {
        let pair = &pairs[index];
        let first = transients[index].as_ref().map_or(0.0, |run| run.cpu);
        transients[index] = result.and_then(|finished| run_of(&finished, pair, "characterise.raw")).and_then(|run| {
            let edges = extract::unsettled(&run.plots, &pair.grid)?;
            if !edges.is_empty() {
                fail!("these edges still end outside their settling band at {} ns: {}", extract::STOP * 1e9, edges.join(", "));
            }
            Ok(DeckRun { cpu: run.cpu + first, ..run })
        });
    }
    let runs: Vec<Result<(DeckRun, DeckRun)>> = sweeps.into_iter().zip(transients).map(|(sweeps, transient)| Ok((sweeps?, transient?))).collect();

    // models, then the fixture checks of all of them
    let mut models: Vec<Result<Written>> = Vec::new();
    let mut jobs = Vec::new();
    for (index, (pair, run)) in pairs.iter().zip(runs).enumerate() {
        let mut model = run.and_then(|(sweeps, transient)| write_model(&options.root, pair, &ngspice, &sweeps, &transient));
        if let Ok(written) = &mut model {
            jobs.extend(written.jobs.drain(..).map(|job| (index, job)));
        }
        models.push(model);
    }
    let mut checks: Vec<Vec<Result<Finished>>> = pairs.iter().map(|_| Vec::new()).collect();
    for (index, result) in run_jobs(jobs) {
        checks[index].push(result);
    }

    let mut written = Vec::new();
    for ((pair, model), results) in pairs.iter().zip(models).zip(checks) {
        match model.and_then(|model| finish_model(&options.root, model, pair, &results)) {
            Ok(path) => written.push(path),
            Err(e) => failures.push(failed(&options.root, pair.corner, pair.buffer, e)),
        }
    }
    if !failures.is_empty() {
        return Err(Error(failures.join("\n")));
    }
    Ok(written)
}

/// the buffers named in `only`, in the list's order, or every buffer where `only` is empty
fn chosen(buffers: Vec<Buffer>, only: &[String]) -> Result<Vec<Buffer>> {
    if let Some(name) = only.iter().find(|name| !buffers.iter().any(|buffer| &buffer.name == *name)) {
        fail!("the buffer list names no buffer {name}");
    }
    Ok(buffers.into_iter().filter(|buffer| only.is_empty() || only.contains(&buffer.name)).collect())
}

/// the corners and buffers of a run, read and checked before any file is touched
struct Inputs {
    corners: Vec<Corner>,
    buffers: Vec<Buffer>,
    /// (buffer, corner) of each pair left out of the models, with the reason
    left_out: std::collections::BTreeMap<(String, String), String>,
}

impl Inputs {
    fn read(options: &Options) -> Result<Inputs> {
        if options.corners.is_empty() {
            fail!("no corner file is given");
        }
        let corners = options.corners.iter().map(|path| Corner::load(path)).collect::<Result<Vec<_>>>()?;
        for (index, corner) in corners.iter().enumerate() {
            if corners[..index].iter().any(|other| other.name == corner.name) {
                fail!("two corner files name the corner {}", corner.name);
            }
        }
        let list = options.buffers.display();
        let buffers = chosen(crate::corner::load_buffers(&options.buffers)?, &options.only)
            .map_err(|e| Error(format!("{list}: {e}")))?;
        for buffer in &buffers {
            files::read(&buffer.netlist).map_err(|e| Error(format!("{list}: netlist of buffer {}: {e}", buffer.name)))?;
        }

        // the kit, and its section of every corner's process
        let library = crate::spice::kit_library()?;
        crate::spice::kit_spinit()?;
        for (corner, file) in corners.iter().zip(&options.corners) {
            crate::spice::kit_section(Path::new(&library), &corner.process)
                .map_err(|e| Error(format!("{}: process {}: {e}", file.display(), corner.process)))?;
        }
        let left_out = crate::pending::left_out(&options.pending)?;
        Ok(Inputs { corners, buffers, left_out })
    }
}

/// A pair and its grid, which must hold every bench load at this corner (R16, R37).
fn pair<'a>(corner: &'a Corner, file: &Path, buffer: &'a Buffer, step: Option<f64>) -> Result<Pair<'a>> {
    let name = format!("{}/{}", corner.name, buffer.name);
    let vddq = corner.supply_of(&buffer.class).map_err(|e| Error(format!("{}: {e}", file.display())))?;
    let grid = grid::of_buffer(buffer, corner, step).map_err(|e| Error(format!("{name}: {e}")))?;
    for load in Load::ALL {
        load.check_grid(&grid, vddq).map_err(|e| Error(format!("{name}: grid {grid:?} V: {e}")))?;
    }
    Ok(Pair { buffer, corner, grid, left_out: None })
}

/// A folder that padtab will write must be a folder, or not yet be there, and be writable.
fn writable(folder: &Path, what: &str) -> Result<()> {
    let mut existing = folder;
    while std::fs::symlink_metadata(existing).is_err() {
        match existing.parent() {
            Some(parent) if !parent.as_os_str().is_empty() => existing = parent,
            _ => {
                existing = Path::new(".");
                break;
            }
        }
    }
    if !existing.is_dir() {
        fail!("{what} {}: {} is not a folder", folder.display(), existing.display());
    }
    let Ok(name) = std::ffi::CString::new(existing.as_os_str().as_encoded_bytes()) else {
        fail!("{what} {}: the path holds a NUL byte", folder.display());
    };
    // SAFETY: the name is a valid NUL-terminated string for the length of the call
    if unsafe { libc::access(name.as_ptr(), libc::W_OK | libc::X_OK) } != 0 {
        fail!("{what} {}: {} cannot be written: {}", folder.display(), existing.display(), std::io::Error::last_os_error());
    }
    Ok(())
}

/// The failure of one pair. Any model files that it wrote stay in its stage folder, and the model
/// of an earlier run is left as it was.
fn failed(root: &Path, corner: &Corner, buffer: &Buffer, error: Error) -> String {
    let mut failure = format!("{}/{}: {error}", corner.name, buffer.name);
    let placed = model_folder(root, &corner.name).join(format!("{}.ibs", buffer.name));
    if placed.exists() {
        failure.push_str(&format!("\n  the model of an earlier run, {}, is left as it was", placed.display()));
    }
    failure
}

/// the transient deck of one pair, in the run folder characterise, or characterise_fixed_stop
/// for the run to the fixed stop
fn transient_job(root: &Path, pair: &Pair, stop: Stop) -> Result<Job> {
    let (corner, buffer) = (pair.corner, pair.buffer);
    let name = match stop {
        Stop::Settled => "characterise",
        Stop::Fixed => "characterise_fixed_stop",
    };
    let folder = pool::run_folder(root, &[&corner.name, &buffer.name, name]);
    files::create_dir_all(&folder)?;
    Ok(Job {
        name: format!("{}/{}/{name}", corner.name, buffer.name),
        deck: extract::characterise_deck(root, buffer, corner, &folder, &pair.grid, stop)?,
        folder,
    })
}

/// the sweep deck of one pair, in the run folder sweeps, or its operating point in sweeps_op
fn sweeps_job(root: &Path, pair: &Pair, pass: SweepPass) -> Result<Job> {
    let (corner, buffer) = (pair.corner, pair.buffer);
    let name = match pass {
        SweepPass::Operating => "sweeps_op",
        SweepPass::Sweeps { .. } => "sweeps",
    };
    let folder = pool::run_folder(root, &[&corner.name, &buffer.name, name]);
    files::create_dir_all(&folder)?;
    Ok(Job {
        name: format!("{}/{}/{name}", corner.name, buffer.name),
        deck: extract::sweeps_deck(root, buffer, corner, &folder, pass)?,
        folder,
    })
}

/// the plots of a deck's cache entry, which must be of this buffer and corner
fn entry_plots(entry: &Path, buffer: &Buffer, corner: &Corner, file: &str) -> Result<Vec<Plot>> {
    cache::check_entry(entry, buffer, corner)?;
    raw::read_raw_file(&entry.join(file))
}

fn run_of(finished: &Finished, pair: &Pair, file: &str) -> Result<DeckRun> {
    let Some(cpu) = finished.cpu else {
        fail!("{} has no CPU figure", finished.name);
    };
    Ok(DeckRun { plots: entry_plots(&finished.folder, pair.buffer, pair.corner, file)?, cpu })
}

/// The extraction of one buffer from its cached sweep and transient decks, found by the keys of
/// the decks that characterise writes for it, with the transient of the fixed stop where the
/// first one's edges end unsettled.
pub fn cached_extraction(root: &Path, cache: &Cache, buffer: &Buffer, corner: &Corner, ngspice: &str) -> Result<Extraction> {
    let grid = grid::of_buffer(buffer, corner, None)?;
    let pair = Pair { buffer, corner, grid, left_out: None };
    let entry = |job: Job, file: &str| -> Result<Vec<Plot>> {
        entry_plots(&cache.entry(&cache::key(&job.deck, &job.folder, ngspice)?), buffer, corner, file)
    };
    let mut plots = entry(transient_job(root, &pair, Stop::Settled)?, "characterise.raw")?;
    if !extract::unsettled(&plots, &pair.grid)?.is_empty() {
        plots = entry(transient_job(root, &pair, Stop::Fixed)?, "characterise.raw")?;
    }
    let nodesets = extract::sweep_nodesets(&entry(sweeps_job(root, &pair, SweepPass::Operating)?, "sweeps_op.raw")?)?;
    let mut all = entry(sweeps_job(root, &pair, SweepPass::Sweeps { nodesets: &nodesets })?, "sweeps.raw")?;
    all.extend(plots);
    extract::extract(&all, &pair.grid, buffer, corner, ngspice)
}

/// Writes the model, its playback and its interpolation points from the sweep and transient
/// decks, and prepares its fixture check.
fn write_model(root: &Path, pair: &Pair, ngspice: &str, sweeps: &DeckRun, transient: &DeckRun) -> Result<Written> {
    let (buffer, corner) = (pair.buffer, pair.corner);
    let plots: Vec<Plot> = sweeps.plots.iter().chain(&transient.plots).cloned().collect();
    let extraction = extract::extract(&plots, &pair.grid, buffer, corner, ngspice)?;
    let vddq = extraction.model.header.vddq;
    let fixture = |load, direction| extract::load_fixture_tag(load, direction, &pair.grid, vddq);
    let timings = gates::timing(&transient.plots, vddq, extract::FIXTURE_DELAY, &fixture)?;
    let gate_lines = gates::lines(&timings, extraction.duration);
    let lagging = gates::misses(&timings, extraction.duration);
    if !lagging.is_empty() {
        fail!("a gate of the output stage lags its input edge:\n  {}", lagging.join("\n  "));
    }
    let text = ibis::write_marked(&extraction.model, &Budgets::DEFAULT, pair.left_out)?;

    // staged until the fixture check has passed
    let folder = publish::stage_folder(root, &corner.name, &buffer.name);
    if folder.exists() {
        files::remove_dir_all(&folder)?;
    }
    files::create_dir_all(&folder)?;
    let ibs = folder.join(format!("{}.ibs", buffer.name));
    files::write(&ibs, &text)?;

    let written = ibis::read_file(&ibs)?;
    of_pair(&written.header, buffer, corner)?;
    let mut report = summary(&extraction);
    report.push_str(&gate_lines);
    let points = ibis::interpolation_points(&extraction.model, &written, &Budgets::DEFAULT)?;
    check_interpolation(&points)?;
    report.push_str(&crate::figures::worst_lines(&points));
    let points_path = folder.join(format!("{}.interpolation.txt", buffer.name));
    files::write(&points_path, crate::figures::points_text(&points))?;
    let rising = solve::solve_edge(&written, Direction::Rising)?;
    let falling = solve::solve_edge(&written, Direction::Falling)?;
    for solved in [&rising, &falling] {
        let name = solved.direction.name();
        let _ = writeln!(report, "{name}_ku_raw = {:.6} {:.6}", solved.raw_start.0, solved.raw_end.0);
        let _ = writeln!(report, "{name}_kd_raw = {:.6} {:.6}", solved.raw_start.1, solved.raw_end.1);
        let _ = writeln!(report, "{name}_reproduction_pct = {:.6}", solved.reproduction_error * 100.0);
        let _ = writeln!(report, "{name}_ill_conditioned = {}", solved.ill_conditioned);
    }
    crate::playback::write_default(
        &written,
        rising.clone(),
        falling.clone(),
        &folder.join(format!("{}.sp", buffer.name)),
        extraction.duration,
    )?;

    let check_folder = fixture_check::run_folder(root, &corner.name, &buffer.name);
    let (parts, jobs) = fixture_check::prepare(&check_folder, root, &written, &rising, &falling)?;
    Ok(Written { ibs, report, dense: extraction.model, check_folder, parts, jobs, cpu: (sweeps.cpu, transient.cpu) })
}

/// Judges the fixture check and writes the report. A miss is an error.
fn finish_model(root: &Path, model: Written, pair: &Pair, results: &[Result<Finished>]) -> Result<PathBuf> {
    for finished in results.iter().flatten() {
        cache::check_entry(&finished.folder, pair.buffer, pair.corner)?;
    }
    let figures = fixture_check::finish(&model.check_folder, &model.parts, results, &model.dense)?;
    let mut report = model.report;
    report.push_str(&fixture_check::lines(&figures));
    let mut cpu_check = 0.0;
    for finished in results.iter().flatten() {
        let Some(cpu) = finished.cpu else {
            fail!("{} has no CPU figure", finished.name);
        };
        cpu_check += cpu;
    }
    let _ = writeln!(report, "cpu_sweeps_s = {:.3}", model.cpu.0);
    let _ = writeln!(report, "cpu_transients_s = {:.3}", model.cpu.1);
    let _ = writeln!(report, "cpu_fixture_check_s = {cpu_check:.3}");
    files::write(&model.ibs.with_extension("report.txt"), report)?;
    // a cache hit reports the CPU of the run that made the entry, so this is the cold figure
    eprintln!(
        "padtab: {}/{} cold characterise CPU {:.2} s (sweeps {:.2}, transients {:.2}, fixture check {cpu_check:.2})",
        pair.corner.name,
        pair.buffer.name,
        model.cpu.0 + model.cpu.1 + cpu_check,
        model.cpu.0,
        model.cpu.1
    );
    let misses = fixture_check::misses(&figures);
    if !misses.is_empty() {
        fail!(
            "the playback misses its fixtures' composite current (the model that missed is in {}):\n  {}",
            model.ibs.parent().unwrap_or(Path::new(".")).display(),
            misses.join("\n  ")
        );
    }
    publish::commit(root, &pair.corner.name, &pair.buffer.name)
}

/// the written tables, as read back, must meet every interpolation bound
fn check_interpolation(points: &InterpolationPoints) -> Result<()> {
    let misses = crate::figures::interpolation_misses(points);
    if !misses.is_empty() {
        fail!("the written tables, as read back, miss their interpolation bounds: {}", misses.join("; "));
    }
    Ok(())
}

/// the written model must name the buffer and corner whose runs built it
fn of_pair(header: &Header, buffer: &Buffer, corner: &Corner) -> Result<()> {
    let vddq = corner.supply_of(&buffer.class)?;
    if header.buffer != buffer.name
        || header.corner != corner.name
        || header.process != corner.process
        || header.temp != corner.temp
        || header.vddq != vddq
    {
        fail!(
            "the written model is of {} at {} ({}, {} C, {} V), not of {} at {} ({}, {} C, {} V)",
            header.buffer,
            header.corner,
            header.process,
            header.temp,
            header.vddq,
            buffer.name,
            corner.name,
            corner.process,
            corner.temp,
            vddq
        );
    }
    Ok(())
}

fn summary(extraction: &Extraction) -> String {
    let model = &extraction.model;
    let mut out = String::new();
    let header = &model.header;
    let _ = writeln!(out, "buffer = {}", header.buffer);
    let _ = writeln!(out, "corner = {}", header.corner);
    if header.extrapolated {
        let _ = writeln!(out, "note = temperature {} C lies outside -40 to 125 C; model is an extrapolation", header.temp);
    }
    let _ = writeln!(out, "duration_ps = {:.3}", extraction.duration * 1e12);
    let _ = writeln!(out, "transient_stop_ps = {:.3}", extraction.stop * 1e12);
    for (direction, v_fixture, settle) in &extraction.settle {
        let _ = writeln!(out, "settle_{}_vfix{:.2}_ps = {:.3}", direction.name(), v_fixture, settle * 1e12);
    }
    for split in &extraction.c_comp {
        for (name, value) in split.lines() {
            let _ = writeln!(out, "{name} = {value:.4}");
        }
    }
    let ramp = &model.ramp;
    let _ = writeln!(out, "ramp_rise = {:.6} V / {:.3} ps", ramp.dv_rise, ramp.dt_rise * 1e12);
    let _ = writeln!(out, "ramp_fall = {:.6} V / {:.3} ps", ramp.dv_fall, ramp.dt_fall * 1e12);
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cache::Stamp;

    fn corner(name: &str, process: &str, temp: f64, vddq: f64) -> Corner {
        let supply = [("vddq_1v8".to_string(), vddq), ("vddq_3v3".to_string(), 3.3)].into_iter().collect();
        Corner { name: name.into(), process: process.into(), temp, supply }
    }

    #[test]
    fn writer_refuses_an_entry_of_another_corner() {
        let folder = std::env::temp_dir().join(format!("padtab-writer-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let buffer = Buffer { name: "buf_svt".into(), netlist: "tests/cases/buf_svt.spice".into(), class: "vddq_1v8".into() };
        let tt = corner("tt_025C", "tt", 25.0, 1.8);

        let err = entry_plots(&folder, &buffer, &tt, "characterise.raw").unwrap_err().0;
        assert!(err.contains("stamp"), "{err}");

        let key = extract::sha256_hex(b"deck");
        let stamp = Stamp::new(&key, "ngspice-45", &buffer, &corner("ss_100C", "ss", 100.0, 1.62)).unwrap();
        std::fs::write(folder.join(cache::STAMP), stamp.text()).unwrap();
        let err = entry_plots(&folder, &buffer, &tt, "characterise.raw").unwrap_err().0;
        assert!(err.contains("ss_100C") && err.contains("tt_025C") && err.contains("refused"), "{err}");

        // accepted, so the writer goes on to the raw file, which this entry lacks
        let stamp = Stamp::new(&key, "ngspice-45", &buffer, &corner("typical", "tt", 25.0, 1.8)).unwrap();
        std::fs::write(folder.join(cache::STAMP), stamp.text()).unwrap();
        let err = entry_plots(&folder, &buffer, &tt, "characterise.raw").unwrap_err().0;
        assert!(err.contains("characterise.raw"), "{err}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_written_model_of_another_pair_is_refused() {
        let buffer = Buffer { name: "buf_svt".into(), netlist: "tests/cases/buf_svt.spice".into(), class: "vddq_1v8".into() };
        let tt = corner("tt_025C", "tt", 25.0, 1.8);
        let header = Header {
            buffer: "buf_svt".into(),
            corner: "tt_025C".into(),
            process: "tt".into(),
            temp: 25.0,
            vddq: 1.8,
            netlist_sha256: "0".repeat(64),
            ngspice_version: "ngspice-45".into(),
            extrapolated: false,
        };
        of_pair(&header, &buffer, &tt).unwrap();
        let others = [
            Header { buffer: "buf_lvt".into(), ..header.clone() },
            Header { corner: "ss_100C".into(), ..header.clone() },
            Header { process: "ss".into(), ..header.clone() },
            Header { temp: 100.0, ..header.clone() },
            Header { vddq: 1.62, ..header.clone() },
        ];
        for other in &others {
            let err = of_pair(other, &buffer, &tt).unwrap_err().0;
            assert!(err.contains("not of buf_svt at tt_025C"), "{err}");
        }
    }

    fn options(corners: Vec<PathBuf>) -> Options {
        let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        Options {
            root: source.clone(),
            corners,
            buffers: source.join("tests/cases/buffers.toml"),
            only: Vec::new(),
            jobs: 1,
            launcher: None,
            cache: std::env::temp_dir().join(format!("padtab-corners-{}", std::process::id())),
            grid_step: None,
            pending: PathBuf::from("signoff/pending"),
            with_left_out: false,
        }
    }

    #[test]
    fn no_corner_or_a_corner_given_twice_fails() {
        let tt = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/corners/tt_025C.toml");
        assert!(run(&options(vec![])).unwrap_err().0.contains("no corner"));
        let err = run(&options(vec![tt.clone(), tt])).unwrap_err().0;
        assert!(err.contains("two corner files name the corner tt_025C"), "{err}");
        assert!(run(&options(vec![PathBuf::from("tests/cases/corners/absent.toml")])).is_err());
    }

    #[test]
    fn only_the_named_buffers_are_built_and_an_unknown_name_fails() {
        let list: Vec<Buffer> = ["buf_svt", "buf_lvt", "buf_hvt"]
            .iter()
            .map(|name| Buffer { name: name.to_string(), netlist: format!("{name}.spice").into(), class: "vddq_1v8".into() })
            .collect();
        let names = |only: &[&str]| -> Vec<String> {
            let only: Vec<String> = only.iter().map(|name| name.to_string()).collect();
            chosen(list.clone(), &only).unwrap().into_iter().map(|buffer| buffer.name).collect()
        };
        assert_eq!(names(&[]), ["buf_svt", "buf_lvt", "buf_hvt"]);
        assert_eq!(names(&["buf_hvt", "buf_svt"]), ["buf_svt", "buf_hvt"]);
        assert!(chosen(list.clone(), &["buf_nokit".to_string()]).unwrap_err().0.contains("buf_nokit"));
    }

    #[test]
    fn a_clamp_miss_past_the_larger_of_its_budgets_is_refused() {
        let dense = crate::ibis::tests::model(25.0);

        // the clamps carry 54 mA at -1.6 V, where 1 % governs, and 0.6 mA at -1.2 V, where 0.1 mA does
        for x in [-1.6, -1.2] {
            let current = dense.gnd_clamp.eval(x).abs();
            let allowed = Budgets::DEFAULT.iv_amps.max(Budgets::DEFAULT.iv_share * current);
            assert!(if x == -1.6 { current > 0.05 } else { current < 1e-3 }, "{current}");
            for (factor, refused) in [(0.999, false), (1.001, true)] {
                let mut written = dense.clone();
                crate::ibis::tests::moved(&mut written.gnd_clamp, x, factor * allowed);
                let points = ibis::interpolation_points(&dense, &written, &Budgets::DEFAULT).unwrap();
                let share = factor * allowed / current.max(Budgets::DEFAULT.iv_share_floor());
                assert!((points.worst().clamp_share - share).abs() < 1e-9 * share, "{:?}", points.worst());
                assert!((share * 100.0 - factor).abs() < 1e-9);
                let checked = check_interpolation(&points);
                assert_eq!(checked.is_err(), refused, "{x} {factor}");
                if refused {
                    let message = checked.unwrap_err().0;
                    let expected = "miss their interpolation bounds: clamp_interpolation_pct = 1.001000 against a bound of 1";
                    assert!(message.contains(expected), "{message}");
                }
            }
        }
    }

    #[test]
    fn a_miss_of_any_interpolation_bound_is_refused() {
        let budgets = Budgets::DEFAULT;
        let bounds = [budgets.iv_amps, budgets.waveform_share, budgets.composite_share, budgets.iv_share];
        let at_bounds = || InterpolationPoints {
            iv_amps: vec![0.0, bounds[0]],
            waveform_share: vec![bounds[1]],
            composite_share: vec![bounds[2], 0.0],
            clamp_share: vec![bounds[3]],
        };
        check_interpolation(&at_bounds()).unwrap();

        let names = ["iv_interpolation_ma", "vt_interpolation_pct", "it_interpolation_pct", "clamp_interpolation_pct"];
        for (index, name) in names.iter().enumerate() {
            let mut points = at_bounds();
            let lists = [&mut points.iv_amps, &mut points.waveform_share, &mut points.composite_share, &mut points.clamp_share];
            lists[index].push(bounds[index] * 1.0001);
            let message = check_interpolation(&points).unwrap_err().0;
            assert_eq!(message.matches(" = ").count(), 1, "{message}");
            assert!(message.contains(&format!("bounds: {name} = ")), "{message}");

            // a point that is not a number, before or after the others
            for at in [0, 1] {
                let mut points = at_bounds();
                let lists = [&mut points.iv_amps, &mut points.waveform_share, &mut points.composite_share, &mut points.clamp_share];
                lists[index].insert(at, f64::NAN);
                let message = check_interpolation(&points).unwrap_err().0;
                assert!(message.contains(&format!("{name} = NaN")), "{message}");
            }
        }
    }

    #[test]
    fn a_failed_pair_names_the_model_it_leaves() {
        let root = std::env::temp_dir().join(format!("padtab-left-{}", std::process::id()));
        let buffer = Buffer { name: "buf_svt".into(), netlist: "buf_svt.spice".into(), class: "vddq_1v8".into() };
        let tt = corner("tt_025C", "tt", 25.0, 1.8);
        let message = failed(&root, &tt, &buffer, Error("a miss".into()));
        assert_eq!(message, "tt_025C/buf_svt: a miss");
        let folder = model_folder(&root, "tt_025C");
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("buf_svt.ibs"), "earlier").unwrap();
        let message = failed(&root, &tt, &buffer, Error("a miss".into()));
        assert!(message.ends_with("tt_025C/buf_svt.ibs, is left as it was"), "{message}");
        assert_eq!(std::fs::read_to_string(folder.join("buf_svt.ibs")).unwrap(), "earlier");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn a_folder_under_a_file_is_not_writable() {
        let root = std::env::temp_dir().join(format!("padtab-writable-{}", std::process::id()));
        std::fs::create_dir_all(&root).unwrap();
        writable(&root.join("not/yet/made"), "--cache").unwrap();
        writable(&root, "--cache").unwrap();
        std::fs::write(root.join("file"), "").unwrap();
        let err = writable(&root.join("file/cache"), "--cache").unwrap_err().0;
        assert!(err.starts_with("--cache ") && err.contains("file/cache") && err.contains("is not a folder"), "{err}");
        assert!(writable(&root.join("file"), "the models folder").is_err());
        std::fs::remove_dir_all(&root).unwrap();
    }
}
