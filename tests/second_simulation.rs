use std::path::Path;
use std::process::Command;

mod common;

use padtab::ibis;
use padtab::solve;

const VDDQ: f64 = 1.8;
const R_LOAD: f64 = 50.0;

// PAD ramps across each bias by its swing, up and then down, in PAD_RAMP each way. At the
// rails the bias is 1 mV inside, as characterise takes it, and the ramp stays inside too,
// because the output devices' capacitance jumps where PAD crosses a rail.
const PAD_RAMP: f64 = 2e-9;
const BIASES: [(&str, f64, f64); 3] = [("0v", 1e-3, 1e-3), ("mid", VDDQ / 2.0, 0.2), ("vddq", VDDQ - 1e-3, 1e-3)];

fn kit_root() -> String {
    std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())
}

/// The second simulations' start-up file: the kit's own libs.tech/combined/spinit, read from the
/// kit, and one thread.
fn kit_spiceinit() -> String {
    let path = format!("{}/sky130A/libs.tech/combined/spinit", kit_root());
    let kit = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{path}: {e}"));
    format!("{kit}\nset num_threads=1\n")
}

fn preamble(title: &str, netlist: &Path) -> String {
    preamble_at(title, netlist, "tt", 25.0)
}

fn preamble_at(title: &str, netlist: &Path, process: &str, temp: f64) -> String {
    format!(
        "* {title}\n\
         .lib {}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n\
         .include {}\n\
         .temp {temp}\n\
         .option reltol=1e-4 abstol=1e-6\n",
        kit_root(),
        netlist.display()
    )
}

/// runs `deck` in batch mode in its own folder under the kit's start-up file and returns the
/// printed value of each name
fn run_deck(folder: &Path, deck: &str, names: &[&str]) -> Vec<f64> {
    run_deck_with(folder, deck, names, &kit_spiceinit())
}

fn run_deck_with(folder: &Path, deck: &str, names: &[&str], spiceinit: &str) -> Vec<f64> {
    std::fs::create_dir_all(folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    std::fs::write(folder.join(".spiceinit"), spiceinit).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("cannot start ngspice");
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(folder.join("run.log"), &log).unwrap();

    let place = folder.display();
    assert!(output.status.success(), "{place}: ngspice exited with {}", output.status);
    let lower = log.to_lowercase();
    for fault in ["error", "aborted"] {
        if let Some(line) = lower.lines().find(|l| l.contains(fault)) {
            panic!("{place}: ngspice printed '{}'", line.trim());
        }
    }

    names
        .iter()
        .map(|name| {
            let value = log.lines().find_map(|line| {
                let (left, right) = line.split_once('=')?;
                if left.trim() != *name {
                    return None;
                }
                right.split_whitespace().next()?.parse::<f64>().ok()
            });
            value.unwrap_or_else(|| panic!("{place}: ngspice printed no value of {name}"))
        })
        .collect()
}

// ngspice reports a voltage source's current as flowing into its positive terminal and
// through the source, so i(vdd) and i(vss) are the currents leaving the buffer at VDDQ and
// VSSQ. A rising PAD pushes displacement current in at PAD and out at both rails, so both
// are positive on the up ramp, which is the sense of the model's positive C_comp split.
// The down ramp passes the same bias and its difference from the up ramp cancels the
// rails' static leakage (about 2 nA at VDDQ/2, near 0.06 % of the pullup share there).
fn c_comp_deck(netlist: &Path) -> String {
    let mut deck = preamble("C_comp split by slow PAD ramps at 0 V, VDDQ/2 and VDDQ, three-stated", netlist);
    let up_end = 1e-9 + PAD_RAMP;
    let down_end = up_end + PAD_RAMP;
    for (tag, bias, swing) in BIASES {
        let (low, high) = (bias - swing / 2.0, bias + swing / 2.0);
        deck.push_str(&format!(
            "vpad_{tag} pad_{tag} 0 pwl(0 {low} 1n {low} {up_end:e} {high} {down_end:e} {low})\n\
             vdd_{tag} vddq_{tag} 0 dc {VDDQ}\n\
             vss_{tag} vssq_{tag} 0 dc 0\n\
             xbuf_{tag} 0 0 pad_{tag} vddq_{tag} vssq_{tag} buf_svt\n\
             .meas tran vdd_up_{tag} find i(vdd_{tag}) at={:e}\n\
             .meas tran vss_up_{tag} find i(vss_{tag}) at={:e}\n\
             .meas tran vdd_down_{tag} find i(vdd_{tag}) at={:e}\n\
             .meas tran vss_down_{tag} find i(vss_{tag}) at={:e}\n",
            1e-9 + PAD_RAMP / 2.0,
            1e-9 + PAD_RAMP / 2.0,
            up_end + PAD_RAMP / 2.0,
            up_end + PAD_RAMP / 2.0,
        ));
    }
    deck.push_str(&format!(".tran 1p {down_end:e} 0 5p\n.end\n"));
    deck
}

fn c_comp_names() -> Vec<String> {
    let mut names = Vec::new();
    for (tag, _, _) in BIASES {
        for name in ["vdd_up", "vss_up", "vdd_down", "vss_down"] {
            names.push(format!("{name}_{tag}"));
        }
    }
    names
}

/// a "name = value" line of the written report
fn report_value(report: &str, name: &str) -> f64 {
    report
        .lines()
        .find_map(|line| {
            let (left, right) = line.split_once('=')?;
            (left.trim() == name).then(|| right.trim().parse::<f64>().ok())?
        })
        .unwrap_or_else(|| panic!("the report holds no value of {name}"))
}

fn dc_deck(netlist: &Path) -> String {
    let mut deck = preamble("DC levels into 50 ohm, driven high to 0 V and low to VDDQ", netlist);
    deck.push_str(&format!(
        "va_high a_high 0 dc {VDDQ}\n\
         vdd_high vddq_high 0 dc {VDDQ}\n\
         vss_high vssq_high 0 dc 0\n\
         xhigh a_high vddq_high pad_high vddq_high vssq_high buf_svt\n\
         rhigh pad_high 0 {R_LOAD}\n\
         vdd_low vddq_low 0 dc {VDDQ}\n\
         vss_low vssq_low 0 dc 0\n\
         vfix fixture 0 dc {VDDQ}\n\
         xlow 0 vddq_low pad_low vddq_low vssq_low buf_svt\n\
         rlow pad_low fixture {R_LOAD}\n\
         .control\n\
         op\n\
         print v(pad_high) v(pad_low)\n\
         .endc\n\
         .end\n"
    ));
    deck
}

// the 20 % and 80 % levels are taken from the swing between the level before the input
// ramp and the settled level at 8 ns, as [Ramp] takes them from its fixture waveform
fn ramp_deck(netlist: &Path) -> String {
    let mut deck = preamble("[Ramp] edges into 50 ohm, rising to 0 V and falling to VDDQ", netlist);
    deck.push_str(&format!(
        "va_rise a_rise 0 pwl(0 0 1n 0 1.05n {VDDQ})\n\
         va_fall a_fall 0 pwl(0 {VDDQ} 1n {VDDQ} 1.05n 0)\n\
         vdd_rise vddq_rise 0 dc {VDDQ}\n\
         vdd_fall vddq_fall 0 dc {VDDQ}\n\
         vfix fixture 0 dc {VDDQ}\n\
         xrise a_rise vddq_rise pad_rise vddq_rise 0 buf_svt\n\
         xfall a_fall vddq_fall pad_fall vddq_fall 0 buf_svt\n\
         rrise pad_rise 0 {R_LOAD}\n\
         rfall pad_fall fixture {R_LOAD}\n\
         .tran 1p 8n 0 1p\n\
         .control\n\
         run\n\
         meas tran rise_start find v(pad_rise) at=1n\n\
         meas tran rise_end find v(pad_rise) at=8n\n\
         let rise_20 = rise_start + 0.2 * (rise_end - rise_start)\n\
         let rise_80 = rise_start + 0.8 * (rise_end - rise_start)\n\
         meas tran rise_t20 when v(pad_rise)=$&rise_20 rise=1\n\
         meas tran rise_t80 when v(pad_rise)=$&rise_80 rise=1\n\
         meas tran fall_start find v(pad_fall) at=1n\n\
         meas tran fall_end find v(pad_fall) at=8n\n\
         let fall_20 = fall_start + 0.2 * (fall_end - fall_start)\n\
         let fall_80 = fall_start + 0.8 * (fall_end - fall_start)\n\
         meas tran fall_t20 when v(pad_fall)=$&fall_20 fall=1\n\
         meas tran fall_t80 when v(pad_fall)=$&fall_80 fall=1\n\
         .endc\n\
         .end\n"
    ));
    deck
}

/// prints one comparison and returns a failure line when it is out of bounds
fn compare(what: &str, measured: f64, model: f64, bound: f64, relative: bool) -> Option<String> {
    let error = (model - measured).abs() / if relative { measured.abs() } else { 1.0 };
    let shown = if relative { format!("{:.4} %", 100.0 * error) } else { format!("{:.3} mV", 1e3 * error) };
    println!("{what}: second simulation {measured:.6e}, model {model:.6e}, off by {shown}");
    (error > bound).then(|| format!("{what}: model {model:e} is {shown} off the second simulation's {measured:e}"))
}

#[test]
fn written_model_matches_second_simulation() {
    let root = common::project_copy("second");
    let netlist = root.join("tests/cases/buf_svt.spice");
    let second = root.join("second");

    // second simulations run one after another beside characterise, so that two ngspice runs at most;
    // characterise uses the project's own cache, which the other tests and CI's models share
    let cache = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/cache");
    let characterise = || {
        Command::new(env!("CARGO_BIN_EXE_padtab"))
            .args(["characterise", "--jobs", "1", "--cache"])
            .arg(&cache)
            .current_dir(&root)
            .output()
            .expect("cannot start padtab")
    };
    let (first, (c_comp, dc, ramp)) = std::thread::scope(|scope| {
        let simulations = scope.spawn(|| {
            let names = c_comp_names();
            let names: Vec<&str> = names.iter().map(String::as_str).collect();
            let c_comp = run_deck(&second.join("c_comp"), &c_comp_deck(&netlist), &names);
            let dc = run_deck(&second.join("dc"), &dc_deck(&netlist), &["v(pad_high)", "v(pad_low)"]);
            let names = ["rise_start", "rise_end", "rise_t20", "rise_t80", "fall_start", "fall_end", "fall_t20", "fall_t80"];
            (c_comp, dc, run_deck(&second.join("ramp"), &ramp_deck(&netlist), &names))
        });
        (characterise(), simulations.join().unwrap())
    });
    assert!(
        first.status.success(),
        "padtab characterise failed in {}:\n{}",
        root.display(),
        String::from_utf8_lossy(&first.stderr)
    );

    // a second characterise takes the runs from the cache and writes the same files
    let models = root.join("build/models/tt_025C");
    let names = ["buf_svt.ibs", "buf_svt.sp", "buf_svt.report.txt"];
    let written: Vec<Vec<u8>> = names.iter().map(|name| std::fs::read(models.join(name)).unwrap()).collect();
    let again = characterise();
    let stderr = String::from_utf8_lossy(&again.stderr);
    assert!(
        again.status.success() && stderr.contains("buf_svt/characterise cached") && !stderr.contains(" s CPU"),
        "{stderr}"
    );
    for (name, before) in names.iter().zip(&written) {
        assert!(&std::fs::read(models.join(name)).unwrap() == before, "{name} differs after a cache hit");
    }

    let ibs = root.join("build/models/tt_025C/buf_svt.ibs");
    let text = std::fs::read_to_string(&ibs).unwrap();
    let model = ibis::read(&text).unwrap_or_else(|e| panic!("{}: {e}", ibs.display()));

    let mut failures = Vec::new();

    // c_comp split at each bias, (pullup, pulldown) in F
    let measured: Vec<(f64, f64)> = c_comp
        .chunks(4)
        .zip(BIASES)
        .map(|(m, (_, _, swing))| {
            let slope = swing / PAD_RAMP;
            ((m[0] - m[2]) / (2.0 * slope), (m[1] - m[3]) / (2.0 * slope))
        })
        .collect();
    let (pullup, pulldown) = measured[1];
    failures.extend(compare("C_comp_pullup", pullup, model.c_comp_pullup, 0.02, true));
    failures.extend(compare("C_comp_pulldown", pulldown, model.c_comp_pulldown, 0.02, true));

    // c_comp at the rails, and its move from VDDQ/2, which swapped rails reverse
    let report_path = root.join("build/models/tt_025C/buf_svt.report.txt");
    let report = std::fs::read_to_string(&report_path).unwrap();
    let written = |part: &str, tag: &str| report_value(&report, &format!("c_comp_{part}_{tag}_100mhz_ff")) * 1e-15;
    for (index, (tag, _, _)) in BIASES.iter().enumerate().filter(|(_, (tag, _, _))| *tag != "mid") {
        for (part, second, middle) in
            [("pullup", measured[index].0, measured[1].0), ("pulldown", measured[index].1, measured[1].1)]
        {
            let at_rail = written(part, tag);
            let shift = at_rail - written(part, "mid");
            failures.extend(compare(&format!("C_comp_{part} at {tag}"), second, at_rail, 0.02, true));
            failures.extend(compare(&format!("C_comp_{part} from mid to {tag}"), second - middle, shift, 0.02, true));
        }
    }

    // dc levels
    let high = solve::dc_level(&model, 1.0, 0.0, R_LOAD, 0.0).unwrap();
    let low = solve::dc_level(&model, 0.0, 1.0, R_LOAD, VDDQ).unwrap();
    failures.extend(compare("DC level high into 0 V", dc[0], high, 2e-3, false));
    failures.extend(compare("DC level low into VDDQ", dc[1], low, 2e-3, false));

    // ramp
    let [rise_start, rise_end, rise_t20, rise_t80, fall_start, fall_end, fall_t20, fall_t80] = ramp[..] else {
        unreachable!()
    };
    failures.extend(compare("dt_rise", rise_t80 - rise_t20, model.ramp.dt_rise, 0.02, true));
    failures.extend(compare("dv_rise", 0.6 * (rise_end - rise_start), model.ramp.dv_rise, 0.02, true));
    failures.extend(compare("dt_fall", fall_t80 - fall_t20, model.ramp.dt_fall, 0.02, true));
    failures.extend(compare("dv_fall", 0.6 * (fall_start - fall_end), model.ramp.dv_fall, 0.02, true));

    assert!(failures.is_empty(), "in {}:\n{}", root.display(), failures.join("\n"));
    std::fs::remove_dir_all(&root).unwrap();
}

/// The written model's high level into 50 ohm to 0 V: the V(PAD) at which the pullup, both clamps
/// (currents into the pin) and the load's V/50 out of the pad sum to nothing, by bisection.
fn model_high_level(model: &padtab::model::Model) -> f64 {
    let vddq = model.header.vddq;
    let into_pad = |v: f64| model.pullup.eval(vddq - v) + model.power_clamp.eval(vddq - v) + model.gnd_clamp.eval(v) + v / R_LOAD;
    let (mut low, mut high) = (0.0, vddq);
    assert!(into_pad(low) < 0.0 && into_pad(high) > 0.0, "no high level between 0 V and {vddq} V");
    for _ in 0..60 {
        let mid = 0.5 * (low + high);
        if into_pad(mid) < 0.0 { low = mid } else { high = mid }
    }
    0.5 * (low + high)
}

/// R30: buf_hvt's output PMOS (W = 5 um) lies on the edge between two width bins of
/// pfet_01v8_hvt, and the start-up setting decides which bin it takes. At ff_n40C the written
/// model's high level into 50 ohm to 0 V must be that of a second simulation under the kit's own
/// start-up file, to within what the I-V bound of 0.1 mA moves it through 50 ohm (5 mV); the
/// same operating point with `set wnflag=1` alone, as padtab's decks ran before, lies about
/// 49 mV lower, so the test tells the two settings apart.
#[test]
fn buf_hvt_high_level_at_ff_n40c_is_the_kits() {
    let root = common::project_copy("hvt_ff");
    let netlist = root.join("tests/cases/buf_hvt.spice");
    let cache = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/cache");
    let output = Command::new(env!("CARGO_BIN_EXE_padtab"))
        .args(["characterise", "--jobs", "2", "--buffer", "buf_hvt", "--corner", "tests/cases/corners/ff_n40C.toml", "--cache"])
        .arg(&cache)
        .current_dir(&root)
        .output()
        .expect("cannot start padtab");
    assert!(output.status.success(), "padtab characterise failed:\n{}", String::from_utf8_lossy(&output.stderr));
    let ibs = root.join("build/models/ff_n40C/buf_hvt.ibs");
    let model = ibis::read(&std::fs::read_to_string(&ibs).unwrap()).unwrap_or_else(|e| panic!("{}: {e}", ibs.display()));
    let vddq = model.header.vddq;
    assert!((vddq - 1.98).abs() < 1e-9, "{vddq}");

    let deck = format!(
        "{}va a 0 dc {vddq}\nvdd vddq 0 dc {vddq}\nxhigh a vddq pad vddq 0 buf_hvt\nrload pad 0 {R_LOAD}\n\
         .control\nop\nprint v(pad)\n.endc\n.end\n",
        preamble_at("buf_hvt high into 50 ohm to 0 V at ff, -40 C", &netlist, "ff", -40.0)
    );
    let second = root.join("second");
    let kit = run_deck(&second.join("kit"), &deck, &["v(pad)"])[0];
    let wnflag = run_deck_with(&second.join("wnflag"), &deck, &["v(pad)"], "set wnflag=1\nset ng_nomodcheck\nset num_threads=1\n")[0];
    let written = model_high_level(&model);
    println!("high level: kit's setting {kit:.4} V, wnflag=1 alone {wnflag:.4} V, written model {written:.4} V");
    assert!((kit - wnflag).abs() > 0.03, "the two settings agree ({kit} V, {wnflag} V), so the case tells nothing");
    assert!((written - kit).abs() < 5e-3, "the model's high level {written:.4} V is not the kit setting's {kit:.4} V");
}
