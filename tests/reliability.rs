mod common;

use std::os::unix::process::CommandExt;
use std::path::{Path, PathBuf};
use std::process::{Child, Command, Output};

use padtab::lock::{Lock, Mode};

const MODEL_FILES: [&str; 4] = ["ibs", "sp", "report.txt", "interpolation.txt"];

/// every file under build, with its contents
fn snapshot(root: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    fn walk(folder: &Path, found: &mut Vec<(PathBuf, Vec<u8>)>) {
        let Ok(entries) = std::fs::read_dir(folder) else { return };
        for entry in entries {
            let path = entry.unwrap().path();
            if path.is_dir() {
                found.push((path.clone(), Vec::new()));
                walk(&path, found);
            } else {
                found.push((path.clone(), std::fs::read(&path).unwrap_or_default()));
            }
        }
    }
    let mut found = Vec::new();
    walk(&root.join("build"), &mut found);
    found.sort();
    found
}

/// a project copy holding a model of buf_svt at tt_025C from an earlier run
fn with_earlier_model(name: &str) -> PathBuf {
    let root = common::project_copy(name);
    let models = root.join("build/models/tt_025C");
    std::fs::create_dir_all(&models).unwrap();
    for extension in MODEL_FILES {
        std::fs::write(models.join(format!("buf_svt.{extension}")), format!("earlier {extension}\n")).unwrap();
    }
    root
}

fn earlier_model_is_whole(root: &Path) {
    let models = root.join("build/models/tt_025C");
    for extension in MODEL_FILES {
        let path = models.join(format!("buf_svt.{extension}"));
        assert_eq!(std::fs::read_to_string(&path).unwrap(), format!("earlier {extension}\n"), "{}", path.display());
    }
    let mut names: Vec<String> =
        std::fs::read_dir(&models).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    assert_eq!(names.len(), MODEL_FILES.len(), "{names:?}");
}

fn padtab(root: &Path, args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_padtab"));
    command.args(args).current_dir(root);
    command
}

fn failed(output: Output) -> String {
    let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
    assert_eq!(output.status.code(), Some(1), "{stderr}");
    stderr
}

/// A pair that the pending list leaves out is not built, and the model that an earlier run
/// wrote of it is removed. `--with-left-out` builds it, with the row's reason in its [Notes].
#[test]
fn a_left_out_pair_is_built_only_when_asked_for() {
    let root = with_earlier_model("left_out");
    let reason = "figure not met: I(VDDQ) on the open line misses by 9.99 % (a row of this test)";
    std::fs::write(root.join("signoff/pending"), format!("# rows\npadtab:left_out:buf_svt/tt_025C   {reason}\n")).unwrap();
    let cache = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/cache");
    let run = |extra: &[&str]| {
        let mut command = padtab(&root, &["characterise", "--buffer", "buf_svt", "--jobs", "2", "--cache"]);
        command.arg(&cache).args(extra);
        let output = command.output().unwrap();
        let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
        assert!(output.status.success(), "{extra:?}: {stderr}");
        (String::from_utf8_lossy(&output.stdout).into_owned(), stderr)
    };

    let (written, stderr) = run(&[]);
    assert!(written.is_empty(), "{written}");
    assert!(stderr.contains(&format!("tt_025C/buf_svt is left out of the models (signoff/pending): {reason}")), "{stderr}");
    assert!(!stderr.contains("job "), "a left-out pair ran a deck: {stderr}");
    let models = root.join("build/models/tt_025C");
    for extension in MODEL_FILES {
        let path = models.join(format!("buf_svt.{extension}"));
        assert!(!path.exists(), "{}", path.display());
        assert!(stderr.contains(&format!("removed {}", Path::new(".").join("build/models/tt_025C").join(format!("buf_svt.{extension}")).display())), "{stderr}");
    }

    let (written, _) = run(&["--with-left-out"]);
    assert!(written.trim_end().ends_with("tt_025C/buf_svt.ibs"), "{written}");
    let ibs = std::fs::read_to_string(models.join("buf_svt.ibs")).unwrap();
    let notes = ibs.split("[Notes]").nth(1).unwrap().split("[Disclaimer]").next().unwrap();
    let folded = notes.split_whitespace().collect::<Vec<_>>().join(" ");
    assert!(folded.contains(&format!("This model is left out of the project's models, and the bench's figures do not hold for it: {reason}")), "{notes}");
    assert!(notes.lines().all(|line| line.len() <= 80), "{notes}");
    padtab::ibis::read_file(&models.join("buf_svt.ibs")).unwrap();
    std::fs::remove_dir_all(&root).unwrap();
}

/// waits for a file that a running padtab writes, for at most `polls` polls of 50 ms
fn wait_for(child: &mut Child, polls: usize, ready: impl Fn() -> bool) {
    for _ in 0..polls {
        if ready() {
            return;
        }
        if let Some(status) = child.try_wait().unwrap() {
            panic!("padtab ended with {status} before the test could stop it");
        }
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    panic!("padtab did not get there within {polls} polls");
}

fn signal_group(child: &Child, signal: i32) {
    // SAFETY: kill only sends a signal; the child leads its own process group
    assert_eq!(unsafe { libc::kill(-(child.id() as i32), signal) }, 0);
}

fn held(root: &Path, hold: &str, args: &[&str]) -> Child {
    let launcher = format!("sh {}", root.join("tests/cases/hold_launcher.sh").display());
    let mut command = padtab(root, &["characterise", "--buffer", "buf_svt", "--launcher", &launcher]);
    command
        .args(args)
        .env("PADTAB_HOLD", hold)
        .env("PADTAB_RELEASE", root.join("release"))
        .process_group(0)
        .stdout(std::process::Stdio::null())
        .stderr(std::process::Stdio::null());
    command.spawn().unwrap()
}

/// R33, R37: each mistake is refused before a file is touched, with its file or option and cause
#[test]
fn inputs_are_refused_before_any_file_is_touched() {
    let root = with_earlier_model("refused");
    let cases = root.join("tests/cases");
    let tt = std::fs::read_to_string(cases.join("corners/tt_025C.toml")).unwrap();
    let list = std::fs::read_to_string(cases.join("buffers.toml")).unwrap();
    let corner = |name: &str, text: String| {
        std::fs::write(cases.join(format!("corners/{name}.toml")), text).unwrap();
        format!("tests/cases/corners/{name}.toml")
    };
    let buffers = |name: &str, text: String| {
        std::fs::write(cases.join(format!("{name}.toml")), text).unwrap();
        format!("tests/cases/{name}.toml")
    };
    let no_class = corner("r_no_class", tt.replace("vddq_1v8 = 1.80\n", ""));
    let outside = corner("r_outside", tt.replace("\"tt_025C\"", "\"../../../x\""));
    let unnamed = corner("r_unnamed", tt.replace("\"tt_025C\"", "\"\""));
    let cold = corner("r_cold", tt.replace("temp = 25", "temp = -300"));
    let high = corner("r_high", tt.replace("1.80", "18"));
    let unknown_class = buffers("r_class", list.replace("class = \"vddq_1v8\"", "class = \"vddq_nokit\""));
    let no_netlist = buffers("r_netlist", list.replace("\"buf_svt.spice\"", "\"missing.spice\""));
    std::fs::write(root.join("file"), "").unwrap();
    std::fs::create_dir_all(root.join("empty_kit")).unwrap();
    std::fs::write(root.join("signoff/garbled"), "padtab:left_out:buf_svt figure not met\n").unwrap();
    let before = snapshot(&root);

    let runs: [(&[&str], Option<&str>, &[&str]); 17] = [
        (&["--grid-step", "0"], None, &["--grid-step 0: ", "step of 0 V"]),
        (&["--grid-step", "1e-6"], None, &["--grid-step 0.000001: ", "more than 100 fixtures", "IBIS 5.0"]),
        (&["--grid-step", "1.2"], None, &["--grid-step 1.2: ", "fewer than 3"]),
        (&["--grid-step", "0.5"], None, &["tt_025C/buf_svt: grid", "load vfix1v5", "0.0 mV from a fixture"]),
        (&["--corner", &no_class], None, &["r_no_class.toml: corner tt_025C has no supply class vddq_1v8"]),
        (&["--corner", &outside], None, &["r_outside.toml: key name: corner name '../../../x'"]),
        (&["--corner", &unnamed], None, &["r_unnamed.toml: key name: corner name ''"]),
        (&["--corner", &cold], None, &["r_cold.toml: key temp: -300 C is not above absolute zero"]),
        (&["--corner", &high], None, &["r_high.toml: key supply.vddq_1v8: 18 V is not below 3.6 V"]),
        (&["--buffers", &unknown_class], None, &["r_class.toml: buffer buf_svt: unknown supply class vddq_nokit"]),
        (&["--buffers", &no_netlist], None, &["r_netlist.toml: netlist of buffer buf_svt: ", "missing.spice: No such file"]),
        (&[], Some("empty_kit"), &["empty_kit/sky130A/libs.tech/combined/sky130.lib.spice is missing (set PDK_ROOT)"]),
        (&["--cache", "file/cache"], None, &["--cache file/cache: file is not a folder"]),
        (&["--buffer", "buf_nokit"], None, &["buffers.toml: the buffer list names no buffer buf_nokit"]),
        (&["--pending", "signoff/missing"], None, &["signoff/missing: No such file"]),
        (&["--pending", "signoff/garbled"], None, &["signoff/garbled: line 1: padtab:left_out:buf_svt does not name a pair"]),
        (&["--corner", "tests/cases/corners/ss_100C.toml"], None, &["the models folder ./build/models/ss_100C: "]),
    ];
    std::fs::create_dir_all(root.join("build/models")).unwrap();
    std::fs::write(root.join("build/models/ss_100C"), "").unwrap();
    let before_file = snapshot(&root);
    for (args, kit, expected) in runs {
        let mut command = padtab(&root, &["characterise", "--buffer", "buf_svt", "--jobs", "1"]);
        command.args(args);
        if let Some(kit) = kit {
            command.env("PDK_ROOT", root.join(kit));
        }
        let stderr = failed(command.output().unwrap());
        for text in expected {
            assert!(stderr.contains(text), "{args:?}: '{text}' is missing from: {stderr}");
        }
        assert_eq!(snapshot(&root), before_file, "{args:?} touched build: {stderr}");
    }
    std::fs::remove_file(root.join("build/models/ss_100C")).unwrap();
    assert_eq!(snapshot(&root), before);
    earlier_model_is_whole(&root);
    std::fs::remove_dir_all(&root).unwrap();
}

/// R33: a second characterise, or a bench, stops at once and names the running characterise; an
/// interrupt leaves the earlier model, and the next run takes the lock over
#[test]
fn a_second_run_stops_at_once_and_an_interrupted_one_leaves_the_model() {
    let root = with_earlier_model("second_run");
    let mut first = held(&root, "/build/runs/", &["--jobs", "1"]);
    let holder = root.join(format!("build/locks/build.{}", first.id()));
    wait_for(&mut first, 600, || holder.exists() && root.join("build/runs/tt_025C/buf_svt/sweeps_op/deck.sp").exists());

    let named = format!("process {} (", first.id());
    let second = failed(padtab(&root, &["characterise", "--buffer", "buf_svt"]).output().unwrap());
    assert!(second.contains(&named) && second.contains("characterise --buffer buf_svt"), "{second}");
    assert!(second.contains("build/locks/build.lock; wait for it to end or stop it"), "{second}");
    let bench = failed(padtab(&root, &["bench", "--load", "vfix0", "--buffer", "buf_svt"]).output().unwrap());
    assert!(bench.contains(&named), "{bench}");

    signal_group(&first, libc::SIGINT);
    assert!(!first.wait().unwrap().success());
    earlier_model_is_whole(&root);
    assert!(holder.exists(), "an interrupted run leaves its holder file");

    // every deck fails at once: the run takes the lock over and leaves the earlier model
    let third = failed(padtab(&root, &["characterise", "--buffer", "buf_svt", "--launcher", "false"]).output().unwrap());
    assert!(third.contains(&format!("taking over the lock on ./build of process {}", first.id())), "{third}");
    assert!(third.contains("tt_025C/buf_svt.ibs, is left as it was"), "{third}");
    assert!(!holder.exists());
    earlier_model_is_whole(&root);
    std::fs::remove_dir_all(&root).unwrap();
}

/// R33: a bench of a load that another bench of the same pair is running stops at once
#[test]
fn a_second_bench_of_one_load_stops_at_once() {
    let root = with_earlier_model("second_bench");
    let lock = Lock::take(&root.join("build"), "bench.tt_025C.buf_svt.vfix0", Mode::Exclusive).unwrap();
    let bench = failed(padtab(&root, &["bench", "--load", "vfix0", "--buffer", "buf_svt"]).output().unwrap());
    assert!(bench.contains(&format!("process {}", std::process::id())), "{bench}");
    assert!(bench.contains("bench.tt_025C.buf_svt.vfix0.lock"), "{bench}");
    drop(lock);

    // another load goes on to read the model, which is not an IBIS file here
    let other = failed(padtab(&root, &["bench", "--load", "vfix1v5", "--buffer", "buf_svt"]).output().unwrap());
    assert!(!other.contains("is in use by"), "{other}");
    std::fs::remove_dir_all(&root).unwrap();
}

/// R33: a run killed in its fixture check, whose model is written and staged, leaves the earlier
/// model whole. The grid step of 0.6 V keeps the cold decks short.
#[test]
fn a_run_killed_in_its_fixture_check_leaves_the_earlier_model() {
    let root = with_earlier_model("killed");
    let mut run = held(&root, "/fixture_check/", &["--jobs", "2", "--grid-step", "0.6"]);
    let staged = root.join("build/runs/tt_025C/buf_svt/model/buf_svt.ibs");
    let check = root.join("build/runs/tt_025C/buf_svt/fixture_check");
    wait_for(&mut run, 6000, || staged.exists() && check.is_dir());
    std::thread::sleep(std::time::Duration::from_millis(500));

    signal_group(&run, libc::SIGKILL);
    assert!(!run.wait().unwrap().success());
    earlier_model_is_whole(&root);
    assert!(staged.exists());
    std::fs::remove_dir_all(&root).unwrap();
}
