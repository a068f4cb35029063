use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use std::time::Instant;

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy_tree(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), &target).unwrap();
        }
    }
}

fn fresh_copy(root: &Path) {
    let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
    if root.exists() {
        std::fs::remove_dir_all(root).unwrap();
    }
    copy_tree(&source.join("templates"), &root.join("templates"));
    copy_tree(&source.join("tests/cases"), &root.join("tests/cases"));
    // a pending list of its own, so that the copy builds every pair whatever the project leaves out
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::write(root.join("signoff/pending"), "# the pending list of a test copy, which leaves no pair out\n").unwrap();
}

/// a fresh project root in the temp folder with the templates and test cases, for padtab to run in
pub fn project_copy(name: &str) -> PathBuf {
    let root = std::env::temp_dir().join(format!("padtab-{name}-{}", std::process::id()));
    fresh_copy(&root);
    root
}

/// The project copy of this test binary in which `padtab characterise` ran, once for all its tests,
/// on every core (at least two) and with the project's cache, build/cache. So the first binary of a
/// clean `cargo test` pays the cold characterise, and the copies of later binaries, and the models
/// of CI, hit the cache. Tests read its models and write nothing there; a test that writes takes
/// `models_copy`. The copy stays in the target's tmp folder until the binary's next run.
#[allow(dead_code)]
pub fn characterised() -> &'static Path {
    static ROOT: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    let outcome = ROOT.get_or_init(|| {
        let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let binary = module_path!().split("::").next().unwrap();
        let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("characterised-{binary}"));
        fresh_copy(&root);
        let jobs = std::thread::available_parallelism().map_or(2, |n| n.get()).max(2);
        let start = Instant::now();
        let output = Command::new(env!("CARGO_BIN_EXE_padtab"))
            .args(["characterise", "--jobs", &jobs.to_string(), "--cache"])
            .arg(source.join("build/cache"))
            .current_dir(&root)
            .output()
            .expect("cannot start padtab");
        println!("padtab characterise --jobs {jobs}: {:.1} s", start.elapsed().as_secs_f64());
        if output.status.success() {
            Ok(root)
        } else {
            let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
            log.push_str(&String::from_utf8_lossy(&output.stderr));
            Err(format!("padtab characterise failed in {}:\n{log}", root.display()))
        }
    });
    match outcome {
        Ok(root) => root,
        Err(message) => panic!("{message}"),
    }
}

/// a fresh project copy holding the models of `characterised`, for a test that writes in its root
#[allow(dead_code)]
pub fn models_copy(name: &str) -> PathBuf {
    let models = characterised().join("build/models");
    let root = project_copy(name);
    copy_tree(&models, &root.join("build/models"));
    root
}
