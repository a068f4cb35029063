use std::path::Path;
use std::process::{Command, Output};

mod common;

use padtab::ibis;
use padtab::solve;

// at DC L_pkg is a short and the line a wire, so the driver sees R_pkg and the 50 ohm end to 0 V
const R_PACKAGE: f64 = 0.25;
const R_END: f64 = 50.0;

fn log(output: &Output) -> String {
    let mut text = String::from_utf8_lossy(&output.stdout).into_owned();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    text
}

fn padtab(root: &Path, args: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_padtab"))
        .args(args)
        .current_dir(root)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("cannot start padtab");
    assert!(output.status.success(), "padtab {} failed in {}:\n{}", args.join(" "), root.display(), log(&output));
    output
}

/// the value of a "name = value" line, which must be there and be a number
fn value(text: &str, name: &str) -> f64 {
    let found = text.lines().find_map(|line| {
        let (left, right) = line.split_once('=')?;
        (left.trim() == name).then(|| right.trim())
    });
    let Some(found) = found else { panic!("no value of {name} in:\n{text}") };
    found.parse::<f64>().unwrap_or_else(|_| panic!("{name} = {found} is not a number"))
}

#[test]
fn bench_pkg_levels_match_the_tables_through_the_package() {
    let root = common::models_copy("package");
    let bench = padtab(&root, &["bench", "--load", "pkg", "--jobs", "2"]);
    let printed = String::from_utf8_lossy(&bench.stdout).into_owned();
    let high = value(&printed, "high_pkg_v");
    let low = value(&printed, "low_pkg_v");

    let models = root.join("build/models/tt_025C");
    let model = ibis::read_file(&models.join("buf_svt.ibs")).unwrap();
    let report = std::fs::read_to_string(models.join("buf_svt.report.txt")).unwrap();
    let iv_error = value(&report, "iv_interpolation_ma") * 1e-3;
    let level = |ku: f64, kd: f64, r: f64| solve::dc_level(&model, ku, kd, r, 0.0).unwrap();

    // Each of the three tables that carry current at a level (a driver and both clamps) can be off
    // by the written interpolation error, and the driver only steepens the balance against the
    // load line, so the level moves by at most that sum times R. 0.1 mV is left for ngspice's
    // reltol of 1e-4 at 1 V.
    let r_dc = R_PACKAGE + R_END;
    let tolerance = 3.0 * iv_error * r_dc + 1e-4;
    let high_tables = level(1.0, 0.0, r_dc);
    let low_tables = level(0.0, 1.0, r_dc);
    let shown = format!(
        "high {high} V against {high_tables} V, low {low} V against {low_tables} V, tolerance {:.3} mV",
        tolerance * 1e3
    );
    println!("{shown}");
    assert!((high - high_tables).abs() <= tolerance, "{shown}");
    assert!((low - low_tables).abs() <= tolerance, "{shown}");

    // R_pkg dropped or doubled moves the tables' high level by more than twice the tolerance, so
    // the transistor's level then misses whichever way the tables' own error points
    for r_wrong in [R_END, 2.0 * R_PACKAGE + R_END] {
        let moved = (level(1.0, 0.0, r_wrong) - high_tables).abs();
        println!("R {r_wrong} ohm moves the tables' high level by {:.3} mV", moved * 1e3);
        assert!(moved > 2.0 * tolerance, "R {r_wrong} ohm moves the high level by {:.3} mV only; {shown}", moved * 1e3);
        assert!((high - level(1.0, 0.0, r_wrong)).abs() > tolerance, "R {r_wrong} ohm: {shown}");
    }
    std::fs::remove_dir_all(&root).unwrap();
}
