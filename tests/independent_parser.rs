use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::Instant;

mod common;

const ECDTOOLS: &str = "tests/ibis_parsers.ecdtools.txt";
const PYIBIS_AMI: &str = "tests/ibis_parsers.pyibis-ami.txt";
const SCRIPT: &str = "tests/ibis_parsers.py";

fn find_models(folder: &Path, found: &mut Vec<PathBuf>) {
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            find_models(&path, found);
        } else if path.extension().is_some_and(|extension| extension == "ibs") {
            found.push(path);
        }
    }
}

fn log(output: &Output) -> String {
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    text
}

// written past the harness's capture, so that a parser left out shows in every run
fn show(text: &str) {
    let _ = std::io::stderr().write_all(text.as_bytes());
}

fn run(command: &mut Command, what: &str) -> Output {
    command.output().unwrap_or_else(|error| panic!("cannot start {what}: {error}"))
}

fn pip_install(python: &Path, requirements: &Path) -> Output {
    let start = Instant::now();
    let output = run(
        Command::new(python)
            .args(["-m", "pip", "install", "--disable-pip-version-check", "--no-input", "-r"])
            .arg(requirements),
        "pip",
    );
    println!("pip install -r {}: {:.1} s, {}", requirements.display(), start.elapsed().as_secs_f64(), output.status);
    output
}

/// makes build/venv with the pinned parsers unless it already holds them, and returns its python
fn parser_venv(source: &Path) -> PathBuf {
    let venv = source.join("build/venv");
    let python = venv.join("bin/python");
    let stamp = venv.join("padtab-pins.txt");
    let note = venv.join("pyibis-ami.unavailable");
    let pins: String =
        [ECDTOOLS, PYIBIS_AMI].iter().map(|file| std::fs::read_to_string(source.join(file)).unwrap()).collect();
    if python.exists() && std::fs::read_to_string(&stamp).is_ok_and(|installed| installed == pins) {
        return python;
    }

    // venv
    if !python.exists() {
        let start = Instant::now();
        let output = run(Command::new("python3").arg("-m").arg("venv").arg(&venv), "python3");
        assert!(output.status.success(), "python3 -m venv {} failed:\n{}", venv.display(), log(&output));
        println!("python3 -m venv: {:.1} s", start.elapsed().as_secs_f64());
    }

    // ecdtools
    let output = pip_install(&python, &source.join(ECDTOOLS));
    assert!(output.status.success(), "pip cannot install {ECDTOOLS}:\n{}", log(&output));

    // pyibis-ami
    // pyibis-ami may be missing, and then its pip error is kept in the venv for ibis_parsers.py
    // to print. the stamp stays unwritten so that the next run tries the install again.
    let output = pip_install(&python, &source.join(PYIBIS_AMI));
    if output.status.success() {
        if note.exists() {
            std::fs::remove_file(&note).unwrap();
        }
        std::fs::write(&stamp, &pins).unwrap();
    } else {
        let text = log(&output);
        let reason = text
            .lines()
            .rev()
            .find(|line| line.starts_with("ERROR:"))
            .or_else(|| text.lines().rev().find(|line| !line.trim().is_empty()))
            .unwrap_or("pip failed and printed nothing")
            .trim();
        std::fs::write(&note, reason).unwrap();
        show(&format!("pip cannot install {PYIBIS_AMI}: {reason}\n"));
    }
    python
}

#[test]
fn every_written_model_reads_in_independent_parsers() {
    let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));

    // the venv is made while characterise runs
    let (python, root) = std::thread::scope(|scope| {
        let venv = scope.spawn(|| parser_venv(&source));
        let start = Instant::now();
        let root = common::characterised();
        println!("padtab characterise: {:.1} s", start.elapsed().as_secs_f64());
        let python = venv.join().unwrap_or_else(|panic| std::panic::resume_unwind(panic));
        (python, root)
    });

    let mut models = Vec::new();
    find_models(&root.join("build/models"), &mut models);
    models.sort();
    assert!(!models.is_empty(), "padtab characterise wrote no .ibs under {}/build/models", root.display());

    let start = Instant::now();
    let output = run(Command::new(&python).arg(source.join(SCRIPT)).args(&models), "ibis_parsers.py");
    println!("ibis_parsers.py: {:.1} s", start.elapsed().as_secs_f64());
    show(&log(&output));
    assert!(output.status.success(), "{SCRIPT} failed in {}:\n{}", root.display(), log(&output));
}
