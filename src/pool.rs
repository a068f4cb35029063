use std::io::{IsTerminal, Write};
use std::path::{Path, PathBuf};
use std::os::unix::process::ExitStatusExt;
use std::process::{Child, Command, ExitStatus, Stdio};
use std::sync::{Arc, Mutex};

use crate::fail;
use crate::files;
use crate::model::{Error, Result};

#[derive(Debug, Clone)]
pub struct Job {
    pub name: String,
    pub folder: PathBuf,
    pub deck: String,
}

#[derive(Debug, Clone)]
pub struct Finished {
    pub name: String,
    /// the folder that holds the output files: the run folder, or a cache entry
    pub folder: PathBuf,
    pub log: String,
    pub cached: bool,
    /// user and system CPU of the process that ran the deck (s); for a cache hit, that of the
    /// run that made the entry
    pub cpu: Option<f64>,
}

impl Finished {
    /// the job's CPU, or that it came from the cache
    pub fn cpu_line(&self) -> String {
        match (self.cached, self.cpu) {
            (true, _) => format!("{} cached", self.name),
            (false, Some(cpu)) => format!("{} {cpu:.2} s CPU", self.name),
            (false, None) => format!("{} CPU not measured", self.name),
        }
    }
}

/// what every run adds to the kit's start-up lines
pub const ONE_THREAD: &str = "set num_threads=1";

/// The .spiceinit of every run: the kit's own start-up file (libs.tech/combined/spinit, read
/// from the kit, so `set ngbehavior=hsa` and `set ng_nomodcheck`), then one thread a run (R30).
pub fn spiceinit() -> Result<String> {
    let kit = crate::kit::kit_spinit()?;
    let mut text = String::from("* the kit's libs.tech/combined/spinit, as padtab read it\n");
    text.push_str(kit.trim_end());
    text.push_str("\n* padtab: one thread a run\n");
    text.push_str(ONE_THREAD);
    text.push('\n');
    Ok(text)
}

/// The `set` lines of a start-up file that ngspice reads, comments left out. The kit's lines must
/// all be among a run's (the test `runs_carry_the_kits_start_up_lines`).
pub fn set_lines(text: &str) -> Vec<String> {
    text.lines().map(str::trim).filter(|line| line.starts_with("set ")).map(String::from).collect()
}

const LOG_FAULTS: [&str; 7] = [
    "is not available",
    "timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "error:",
    "singular matrix",
    "failed!",
];

pub fn ngspice_version() -> Result<String> {
    let out = Command::new("ngspice")
        .arg("-v")
        .output()
        .map_err(|e| Error(format!("ngspice: {e}")))?;
    let text = String::from_utf8_lossy(&out.stdout);
    match text.lines().find_map(|l| l.split_whitespace().find(|w| w.starts_with("ngspice-"))) {
        Some(word) => Ok(word.to_string()),
        None => fail!("ngspice -v printed no version"),
    }
}

/// one ngspice run in batch mode in its own folder; the deck is deck.sp and its log run.log
pub fn run_one(job: &Job, launcher: Option<&str>) -> Result<Finished> {
    prepare(job)?;
    execute(job, launcher)
}

/// empty run folder with deck and .spiceinit
pub fn prepare(job: &Job) -> Result<()> {
    if job.folder.exists() {
        files::remove_dir_all(&job.folder)?;
    }
    files::create_dir_all(&job.folder)?;
    files::write(&job.folder.join("deck.sp"), &job.deck)?;
    files::write(&job.folder.join(".spiceinit"), spiceinit()?)?;
    Ok(())
}

/// ngspice on a prepared folder, exit status and log checked
pub fn execute(job: &Job, launcher: Option<&str>) -> Result<Finished> {
    let mut words: Vec<String> = launcher
        .map(|l| l.split_whitespace().map(String::from).collect())
        .unwrap_or_default();
    words.extend(["ngspice", "-b", "deck.sp"].map(String::from));
    let log_path = job.folder.join("run.log");
    let log_file = files::create(&log_path)?;
    let child = Command::new(&words[0])
        .args(&words[1..])
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(log_file.try_clone().map_err(|e| files::error(&log_path, e))?)
        .stderr(log_file)
        .spawn()
        .map_err(|e| Error(format!("{}: cannot start {}: {e}", job.name, words[0])))?;
    let (status, cpu) = wait_with_cpu(child).map_err(|e| Error(format!("{}: {e}", job.name)))?;
    let log = String::from_utf8_lossy(&files::read(&log_path)?).into_owned();

    if !status.success() {
        let quoted = match first_error(&log) {
            Some(line) => format!("its log's first error line is '{line}'"),
            None => "its log holds no error line".to_string(),
        };
        fail!("{}: ngspice exited with {status}, and {quoted} (log {})", job.name, log_path.display());
    }
    let lower = log.to_lowercase();
    for fault in LOG_FAULTS {
        if let Some(line) = lower.lines().find(|l| l.contains(fault)) {
            fail!("{}: ngspice reported '{}' (log {})", job.name, line.trim(), log_path.display());
        }
    }
    Ok(Finished { name: job.name.clone(), folder: job.folder.clone(), log, cached: false, cpu: Some(cpu) })
}

/// the first line of a log that names a fault or an error, trimmed
fn first_error(log: &str) -> Option<&str> {
    log.lines().map(str::trim).find(|line| {
        let lower = line.to_lowercase();
        lower.contains("error") || LOG_FAULTS.iter().any(|fault| lower.contains(fault))
    })
}

/// Reaps the child with wait4, which gives the CPU of that process alone; getrusage of all
/// children would mix the jobs that run side by side.
fn wait_with_cpu(child: Child) -> Result<(ExitStatus, f64)> {
    let pid = child.id() as libc::pid_t;
    let mut status: libc::c_int = 0;
    // SAFETY: rusage is plain data that wait4 fills in
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    loop {
        // SAFETY: pid is this process's own unreaped child, and both pointers are valid
        let reaped = unsafe { libc::wait4(pid, &mut status, 0, &mut usage) };
        if reaped == pid {
            break;
        }
        let error = std::io::Error::last_os_error();
        if error.kind() != std::io::ErrorKind::Interrupted {
            fail!("waiting for process {pid}: {error}");
        }
    }
    drop(child);
    let seconds = |t: libc::timeval| t.tv_sec as f64 + t.tv_usec as f64 * 1e-6;
    Ok((ExitStatus::from_raw(status), seconds(usage.ru_utime) + seconds(usage.ru_stime)))
}

/// runs the jobs `workers` at a time; results come back in the jobs' order
pub fn run(jobs: Vec<Job>, workers: usize, launcher: Option<&str>) -> Vec<Result<Finished>> {
    run_with(jobs, workers, |_, job| run_one(job, launcher))
}

/// as run, with `work(index, job)` in place of a plain ngspice run
pub fn run_with<F>(jobs: Vec<Job>, workers: usize, work: F) -> Vec<Result<Finished>>
where
    F: Fn(usize, &Job) -> Result<Finished> + Sync,
{
    let total = jobs.len();
    let queue = Arc::new(Mutex::new(jobs.into_iter().enumerate().collect::<Vec<_>>()));
    let results: Arc<Mutex<Vec<Option<Result<Finished>>>>> = Arc::new(Mutex::new(vec![None; total]));
    let done = Arc::new(Mutex::new(0usize));
    let terminal = std::io::stderr().is_terminal();

    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(total.max(1)) {
            let queue = Arc::clone(&queue);
            let results = Arc::clone(&results);
            let done = Arc::clone(&done);
            let work = &work;
            scope.spawn(move || loop {
                let next = queue.lock().unwrap().pop();
                let Some((index, job)) = next else { break };
                let result = work(index, &job);
                let mut count = done.lock().unwrap();
                *count += 1;
                report(&job.name, &result, *count, total, terminal);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    if terminal {
        eprintln!();
    }
    Arc::try_unwrap(results)
        .unwrap()
        .into_inner()
        .unwrap()
        .into_iter()
        .map(|r| r.unwrap_or_else(|| Err(Error("job was not run".into()))))
        .collect()
}

fn report(name: &str, result: &Result<Finished>, count: usize, total: usize, terminal: bool) {
    let state = match result {
        Ok(finished) if finished.cached => "cached",
        Ok(_) => "done",
        Err(_) => "FAILED",
    };
    let mut err = std::io::stderr();
    if terminal {
        let width = 30;
        let filled = width * count / total.max(1);
        let _ = write!(err, "\r[{}{}] {count}/{total} {name} {state}  ", "#".repeat(filled), " ".repeat(width - filled));
    } else {
        let _ = writeln!(err, "padtab: job {count}/{total} {name} {state}");
    }
}

pub fn run_folder(root: &Path, parts: &[&str]) -> PathBuf {
    parts.iter().fold(root.join("build").join("runs"), |p, part| p.join(part))
}

/// ngspice runs of the unit tests take this lock, so that at most two run at once
#[cfg(test)]
pub(crate) fn ngspice_test_lock() -> std::sync::MutexGuard<'static, ()> {
    static LOCK: Mutex<()> = Mutex::new(());
    LOCK.lock().unwrap_or_else(|poisoned| poisoned.into_inner())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(folder: &Path, name: &str, deck: &str) -> Job {
        Job { name: name.into(), folder: folder.join(name), deck: deck.into() }
    }

    #[test]
    fn runs_in_order_and_reports_failures() {
        let _lock = ngspice_test_lock();
        let base = std::env::temp_dir().join(format!("padtab-pool-{}", std::process::id()));
        let good = "* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n";
        let bad = "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(nonode)\n.endc\n.end\n";
        let jobs = vec![job(&base, "one", good), job(&base, "two", bad), job(&base, "three", good)];
        let results = run(jobs, 2, None);
        assert!(results[0].is_ok() && results[2].is_ok());
        assert!(results[0].as_ref().unwrap().cpu.is_some_and(|cpu| cpu > 0.0));
        assert_eq!(results[0].as_ref().unwrap().name, "one");
        let err = results[1].as_ref().unwrap_err().0.clone();
        assert!(err.contains("two"), "{err}");
        assert!(base.join("one/run.log").exists() && base.join("one/.spiceinit").exists());
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn cpu_of_a_run_matches_a_second_measurement() {
        let _lock = ngspice_test_lock();
        let base = std::env::temp_dir().join(format!("padtab-pool-cpu-{}", std::process::id()));
        let deck = "* busy\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 200n 0 1p\n.endc\n.end\n";
        let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/cputime.py");
        let launcher = format!("python3 {}", script.display());
        let finished = run_one(&job(&base, "busy", deck), Some(&launcher)).unwrap();
        let cpu = finished.cpu.unwrap();
        let second: f64 = std::fs::read_to_string(finished.folder.join("cpu.txt")).unwrap().trim().parse().unwrap();

        // the launcher's own start-up is in the first figure only
        assert!(second > 0.3, "the deck ran only {second} s");
        assert!(cpu >= second && cpu < second + 0.25, "{cpu} s against {second} s");
        println!("pool {cpu:.3} s, wrapper {second:.3} s");
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn failed_run_quotes_the_first_error_of_its_log() {
        let _lock = ngspice_test_lock();
        let base = std::env::temp_dir().join(format!("padtab-pool-e-{}", std::process::id()));
        let deck = "* unknown subcircuit\nv1 a 0 1\nx1 a 0 nosuchsubckt\n.control\nop\n.endc\n.end\n";
        let err = run_one(&job(&base, "subckt", deck), None).unwrap_err().0;
        assert!(err.contains("'Error: unknown subckt: x1 a 0 nosuchsubckt'"), "{err}");
        assert!(err.contains(&base.join("subckt/run.log").display().to_string()), "{err}");

        // a launcher that fails before ngspice prints anything
        let err = run_one(&job(&base, "silent", deck), Some("false")).unwrap_err().0;
        assert!(err.contains("no error line"), "{err}");
        assert!(err.contains(&base.join("silent/run.log").display().to_string()), "{err}");
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn first_error_line_is_found() {
        let log = "Note: one\n  ngspice reports: Timestep too small; time = 1e-9  \nError: later\n";
        assert_eq!(first_error(log), Some("ngspice reports: Timestep too small; time = 1e-9"));
        assert_eq!(first_error("a\n\tERROR on line 3 or its substitute:\nb\n"), Some("ERROR on line 3 or its substitute:"));
        assert_eq!(first_error("Note: fine\nCircuit: * x\n"), None);
        assert_eq!(first_error(""), None);
    }

    #[test]
    fn missing_launcher_fails() {
        let _lock = ngspice_test_lock();
        let base = std::env::temp_dir().join(format!("padtab-pool-l-{}", std::process::id()));
        let result = run_one(&job(&base, "x", "* x\n.end\n"), Some("no-such-launcher-padtab"));
        assert!(result.is_err());
        std::fs::remove_dir_all(&base).ok();
    }

    /// R30: a run's start-up file holds every line of the kit's own, and so its setting
    #[test]
    fn runs_carry_the_kits_start_up_lines() {
        let _lock = ngspice_test_lock();
        let base = std::env::temp_dir().join(format!("padtab-pool-init-{}", std::process::id()));
        let deck = "* op\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n";
        let finished = run_one(&job(&base, "init", deck), None).unwrap();
        let written = std::fs::read_to_string(finished.folder.join(".spiceinit")).unwrap();
        let kit = crate::kit::kit_spinit().unwrap();
        let (kit_lines, run_lines) = (set_lines(&kit), set_lines(&written));
        assert!(kit_lines.iter().any(|line| line.contains("ngbehavior=hsa")), "{kit}");
        assert!(kit_lines.iter().any(|line| line.contains("ng_nomodcheck")), "{kit}");
        for line in &kit_lines {
            assert!(run_lines.contains(line), "the run's start-up file lacks the kit's line '{line}':\n{written}");
        }
        // the kit's lines come first, so that none of padtab's own can undo them
        assert_eq!(run_lines[..kit_lines.len()], kit_lines[..]);
        assert_eq!(run_lines[kit_lines.len()..], [ONE_THREAD.to_string()]);
        // and ngspice took them: its log names the compatibility mode
        assert!(finished.log.contains("Compatibility modes selected: hs a"), "{}", finished.log);
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn start_up_lines_skip_comments() {
        let text = "* set ngbehavior=ps\nset ngbehavior=hsa\n  set ng_nomodcheck  \n";
        assert_eq!(set_lines(text), ["set ngbehavior=hsa", "set ng_nomodcheck"]);
    }

    #[test]
    fn version_is_read() {
        assert!(ngspice_version().unwrap().starts_with("ngspice-"));
    }
}
