mod common;

use std::process::Command;

/// Two pairs side by side at a corner past 125 C: buf_svt is written and marked as an
/// extrapolation, and a netlist whose output NMOS names a model that no kit holds fails and
/// leaves the files of an earlier run of its pair as they were (R33).
#[test]
fn a_failed_pair_leaves_its_earlier_model_beside_one_that_is_written() {
    let root = common::project_copy("pairs");
    let cases = root.join("tests/cases");
    let netlist = std::fs::read_to_string(cases.join("buf_svt.spice")).unwrap();
    let output_nmos = "XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_01v8 ";
    assert!(netlist.contains(output_nmos));
    let broken = netlist
        .replace("buf_svt", "buf_nokit")
        .replace(output_nmos, "XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_01v8_nokit ");
    std::fs::write(cases.join("buf_nokit.spice"), broken).unwrap();
    std::fs::write(
        cases.join("pairs.toml"),
        "[[buffer]]\nname = \"buf_svt\"\nnetlist = \"buf_svt.spice\"\nclass = \"vddq_1v8\"\n\n\
         [[buffer]]\nname = \"buf_nokit\"\nnetlist = \"buf_nokit.spice\"\nclass = \"vddq_1v8\"\n",
    )
    .unwrap();
    let models = root.join("build/models/tt_150C");
    std::fs::create_dir_all(&models).unwrap();
    let stale: Vec<_> = ["ibs", "sp", "report.txt", "interpolation.txt"].iter().map(|e| models.join(format!("buf_nokit.{e}"))).collect();
    for file in &stale {
        std::fs::write(file, "from an earlier run\n").unwrap();
    }

    let cache = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/cache");
    let output = Command::new(env!("CARGO_BIN_EXE_padtab"))
        .args(["characterise", "--jobs", "2", "--buffers", "tests/cases/pairs.toml"])
        .args(["--corner", "tests/cases/extrapolation/tt_150C.toml", "--cache"])
        .arg(&cache)
        .current_dir(&root)
        .output()
        .expect("cannot start padtab");
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "{stderr}");
    assert!(stderr.contains("tt_150C/buf_nokit: ") && stderr.contains("ngspice exited"), "{stderr}");
    assert!(stderr.contains("tt_150C/buf_nokit.ibs, is left as it was"), "{stderr}");
    assert!(!stderr.contains("tt_150C/buf_svt: "), "{stderr}");
    assert!(stderr.contains("corner tt_150C at 150 C lies outside -40 to 125 C"), "{stderr}");
    for file in &stale {
        assert_eq!(std::fs::read_to_string(file).unwrap(), "from an earlier run\n", "{}", file.display());
    }

    let ibs = std::fs::read_to_string(models.join("buf_svt.ibs")).unwrap();
    let playback = std::fs::read_to_string(models.join("buf_svt.sp")).unwrap();
    let report = std::fs::read_to_string(models.join("buf_svt.report.txt")).unwrap();
    assert!(ibs.contains("The temperature lies outside -40 to 125 C, so the model is an extrapolation."));
    assert!(playback.contains("* The temperature lies outside -40 to 125 C, so the model is an extrapolation."));
    assert!(report.contains("note = temperature 150 C lies outside -40 to 125 C"));
    std::fs::remove_dir_all(&root).unwrap();
}
