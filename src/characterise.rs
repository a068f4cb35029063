use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::cache::{self, Cache};
use crate::corner::{Buffer, Corner};
use crate::extract::{self, Extraction};
use crate::fail;
use crate::figures::{model_files, model_folder};
use crate::fixture_check;
use crate::grid;
use crate::ibis::{self, Budgets};
use crate::model::{Direction, Error, Result};
use crate::pool::{self, Job};
use crate::raw;
use crate::solve;

pub struct Options {
    pub root: PathBuf,
    pub corner: PathBuf,
    pub buffers: PathBuf,
    pub jobs: usize,
    pub launcher: Option<String>,
    pub cache: PathBuf,
    /// spacing of the fixture grid (V)
    pub grid_step: f64,
}

pub fn run(options: &Options) -> Result<Vec<PathBuf>> {
    let corner = Corner::load(&options.corner)?;
    let buffers = crate::corner::load_buffers(&options.buffers)?;
    if corner.extrapolated() {
        eprintln!(
            "padtab: corner {} at {} C lies outside -40 to 125 C; its models are an extrapolation",
            corner.name, corner.temp
        );
    }
    let ngspice = pool::ngspice_version()?;
    let cache = Cache::open(&options.cache)?;

    let mut jobs = Vec::new();
    let mut grids = Vec::new();
    for buffer in &buffers {
        let grid = grid::fixtures(corner.supply_of(&buffer.class)?, options.grid_step)?;
        jobs.extend(buffer_jobs(&options.root, buffer, &corner, &grid)?);
        grids.push(grid);
    }
    let launcher = options.launcher.as_deref();
    let mut finished =
        pool::run_with(jobs, options.jobs, |index, job| cache.run(job, &buffers[index / 2], &corner, &ngspice, launcher)).into_iter();

    let runs = Runs { cache: &cache, launcher, jobs: options.jobs };
    let mut written = Vec::new();
    let mut failures = Vec::new();
    for (buffer, grid) in buffers.iter().zip(&grids) {
        let (Some(sweeps), Some(transients)) = (finished.next(), finished.next()) else {
            fail!("the job pool returned fewer results than jobs");
        };
        let outcome = sweeps.and_then(|sweeps| {
            let transients = transients?;
            let entries = Entries { sweeps: &sweeps.folder, transients: &transients.folder, grid };
            write_model(&options.root, buffer, &corner, &ngspice, &entries, &runs)
        });
        match outcome {
            Ok(path) => written.push(path),
            Err(e) => {
                let mut failure = format!("{}: {e}", buffer.name);
                if let Err(removal) = remove_model(&options.root, &corner.name, &buffer.name) {
                    failure.push_str(&format!("\n{}: {removal}", buffer.name));
                }
                failures.push(failure);
            }
        }
    }
    if !failures.is_empty() {
        return Err(Error(failures.join("\n")));
    }
    Ok(written)
}

/// A buffer that fails leaves no model behind, not even one of an earlier run.
fn remove_model(root: &Path, corner: &str, buffer: &str) -> Result<()> {
    for file in model_files(root, corner, buffer) {
        match std::fs::remove_file(&file) {
            Ok(()) => {}
            Err(e) if e.kind() == std::io::ErrorKind::NotFound => {}
            Err(e) => return Err(Error(format!("cannot remove {}: {e}", file.display()))),
        }
    }
    Ok(())
}

/// one buffer's two runs: the sweeps, then the fixture transients on the grid
fn buffer_jobs(root: &Path, buffer: &Buffer, corner: &Corner, grid: &[f64]) -> Result<[Job; 2]> {
    let sweeps = pool::run_folder(root, &[&corner.name, &buffer.name, "characterise"]);
    let transients = pool::run_folder(root, &[&corner.name, &buffer.name, "fixtures"]);
    std::fs::create_dir_all(&sweeps)?;
    std::fs::create_dir_all(&transients)?;
    Ok([
        Job {
            name: format!("{}/{}/characterise", corner.name, buffer.name),
            deck: extract::characterise_deck(root, buffer, corner, &sweeps)?,
            folder: sweeps,
        },
        Job {
            name: format!("{}/{}/fixtures", corner.name, buffer.name),
            deck: extract::fixtures_deck(root, buffer, corner, &transients, grid)?,
            folder: transients,
        },
    ])
}

/// the cache entries of one buffer's two runs and the grid that the fixtures ran on
pub struct Entries<'a> {
    pub sweeps: &'a Path,
    pub transients: &'a Path,
    pub grid: &'a [f64],
}

/// the extraction of one buffer from its cached runs, found by the keys of the decks that
/// characterise writes for it
pub fn cached_extraction(root: &Path, cache: &Cache, buffer: &Buffer, corner: &Corner, ngspice: &str, grid_step: f64) -> Result<Extraction> {
    let grid = grid::fixtures(corner.supply_of(&buffer.class)?, grid_step)?;
    let [sweeps, transients] = buffer_jobs(root, buffer, corner, &grid)?
        .map(|job| cache::key(&job.deck, &job.folder, ngspice).map(|key| cache.entry(&key)));
    let entries = Entries { sweeps: &sweeps?, transients: &transients?, grid: &grid };
    extraction(buffer, corner, ngspice, &entries)
}

fn extraction(buffer: &Buffer, corner: &Corner, ngspice: &str, entries: &Entries) -> Result<Extraction> {
    cache::check_entry(entries.sweeps, buffer, corner)?;
    cache::check_entry(entries.transients, buffer, corner)?;
    let sweeps = raw::read_raw_file(&entries.sweeps.join("characterise.raw"))?;
    let transients = raw::read_raw_file(&entries.transients.join("fixtures.raw"))?;
    extract::extract(&sweeps, &transients, entries.grid, buffer, corner, ngspice)
}

/// where the fixture check's decks run, and how many at a time
pub struct Runs<'a> {
    pub cache: &'a Cache,
    pub launcher: Option<&'a str>,
    pub jobs: usize,
}

/// Builds the model from cache entries, which must be of this buffer and corner, and runs the
/// fixture check on the written files. A miss there is an error.
fn write_model(root: &Path, buffer: &Buffer, corner: &Corner, ngspice: &str, entries: &Entries, runs: &Runs) -> Result<PathBuf> {
    let extraction = extraction(buffer, corner, ngspice, entries)?;
    let text = ibis::write(&extraction.model, &Budgets::DEFAULT)?;

    let folder = model_folder(root, &corner.name);
    std::fs::create_dir_all(&folder)?;
    let ibs = folder.join(format!("{}.ibs", buffer.name));
    std::fs::write(&ibs, &text)?;

    let written = ibis::read_file(&ibs)?;
    let mut report = summary(&extraction);
    let points = ibis::interpolation_points(&extraction.model, &written)?;
    report.push_str(&crate::figures::worst_lines(&points));
    let points_path = crate::figures::points_file(root, &corner.name, &buffer.name);
    std::fs::write(points_path, crate::figures::points_text(&points))?;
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

    // fixture check
    let run_folder = fixture_check::run_folder(root, &corner.name, &buffer.name);
    let run = |job: &Job| runs.cache.run(job, buffer, corner, ngspice, runs.launcher);
    let figures = fixture_check::check_in(&run_folder, root, &written, &rising, &falling, &extraction.model, runs.jobs, run)?;
    report.push_str(&fixture_check::lines(&figures));
    std::fs::write(folder.join(format!("{}.report.txt", buffer.name)), report)?;
    let misses = fixture_check::misses(&figures);
    if !misses.is_empty() {
        fail!("the playback misses its fixtures' composite current:\n  {}", misses.join("\n  "));
    }
    Ok(ibs)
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
        let cache = Cache::open(&folder.join("cache")).unwrap();
        let entries = Entries { sweeps: &folder, transients: &folder, grid: &[0.0, 1.8] };
        let runs = Runs { cache: &cache, launcher: None, jobs: 2 };

        let err = write_model(&folder, &buffer, &tt, "ngspice-45", &entries, &runs).unwrap_err().0;
        assert!(err.contains("stamp"), "{err}");

        let key = extract::sha256_hex(b"deck");
        let stamp = Stamp::new(&key, "ngspice-45", &buffer, &corner("ss_100C", "ss", 100.0, 1.62)).unwrap();
        std::fs::write(folder.join(cache::STAMP), stamp.text()).unwrap();
        let err = write_model(&folder, &buffer, &tt, "ngspice-45", &entries, &runs).unwrap_err().0;
        assert!(err.contains("ss_100C") && err.contains("tt_025C") && err.contains("refused"), "{err}");

        // accepted, so the writer goes on to the raw file, which this entry lacks
        let stamp = Stamp::new(&key, "ngspice-45", &buffer, &corner("typical", "tt", 25.0, 1.8)).unwrap();
        std::fs::write(folder.join(cache::STAMP), stamp.text()).unwrap();
        let err = write_model(&folder, &buffer, &tt, "ngspice-45", &entries, &runs).unwrap_err().0;
        assert!(err.contains("characterise.raw"), "{err}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_failed_buffer_leaves_no_model() {
        let root = std::env::temp_dir().join(format!("padtab-remove-{}", std::process::id()));
        let folder = model_folder(&root, "tt_025C");
        std::fs::create_dir_all(&folder).unwrap();
        let files = model_files(&root, "tt_025C", "buf_svt");
        assert_eq!(files.len(), 4);
        for file in &files[..3] {
            std::fs::write(file, "x").unwrap();
        }
        std::fs::write(folder.join("buf_lvt.ibs"), "x").unwrap();
        remove_model(&root, "tt_025C", "buf_svt").unwrap();
        assert!(files.iter().all(|file| !file.exists()));
        assert!(folder.join("buf_lvt.ibs").exists());
        remove_model(&root, "tt_025C", "buf_svt").unwrap();
        std::fs::remove_dir_all(&root).unwrap();
    }
}
