use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

use crate::corner::{Buffer, Corner};
use crate::deck;
use crate::fail;
use crate::load::Load;
use crate::measure;
use crate::model::{Direction, EdgeTable, Error, Header, Model, Ramp, Result, Table};
use crate::raw::{self, Plot};
use crate::spice;

pub const R_FIXTURE: f64 = 50.0;
pub const DELAY: f64 = 1e-9;
pub const INPUT_RAMP: f64 = 50e-12;
pub const STOP: f64 = 12e-9;
pub const MAX_STEP: f64 = 1e-12;

/// start of the input ramp in the transient deck, time zero of every waveform table
pub const FIXTURE_DELAY: f64 = 100e-12;

// The sweep step was raised from 2 mV to 5 mV while the sweeps shared one deck with every
// fixture instance. Linear interpolation of the 2 mV sweep of buf_svt at tt_025C between points
// 4 to 6 mV apart stays within 6 % of the I-V table budget.
pub const SWEEP_STEP: f64 = 5e-3;

/// how long every edge must have stayed in its settling band before the transient deck stops
pub const SETTLE_MARGIN: f64 = 400e-12;

/// spacing of the transient deck's settling checks
pub const SETTLE_CHECK: f64 = 100e-12;

/// tag of each AC instance's nodes and report names, and its PAD bias as a share of VDDQ
pub const AC_BIASES: [(&str, f64); 3] = [("0v", 0.0), ("mid", 0.5), ("vddq", 1.0)];

// PAD is biased this far inside a rail, because the output devices' charge model swaps
// source and drain at Vds = 0 and their capacitance jumps there: buf_svt's pullup share is
// 47.3 fF 1 mV below VDDQ, but 30.6 fF or 33.7 fF at VDDQ itself, depending on the deck.
pub const RAIL_INSET: f64 = 1e-3;

/// PAD's DC bias for the AC analysis
pub fn ac_bias(share: f64, vddq: f64) -> f64 {
    (share * vddq).clamp(RAIL_INSET, vddq - RAIL_INSET)
}
pub const AC_FREQUENCIES: [(&str, f64); 3] = [("10mhz", 10e6), ("100mhz", 100e6), ("1ghz", 1e9)];

/// bias and frequency of the split that the model carries
pub const WRITTEN_C_COMP: (&str, &str) = ("mid", "100mhz");

/// one C_comp split at one PAD bias and frequency
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CompSplit {
    pub bias: &'static str,
    pub frequency: &'static str,
    pub pullup: f64,
    pub pulldown: f64,
}

impl CompSplit {
    /// report names and values in fF
    pub fn lines(&self) -> [(String, f64); 2] {
        [
            (c_comp_name("pullup", self.bias, self.frequency), self.pullup * 1e15),
            (c_comp_name("pulldown", self.bias, self.frequency), self.pulldown * 1e15),
        ]
    }
}

pub fn c_comp_name(part: &str, bias: &str, frequency: &str) -> String {
    format!("c_comp_{part}_{bias}_{frequency}_ff")
}

#[derive(Debug, Clone)]
pub struct Extraction {
    pub model: Model,
    /// longest settling time of the four waveforms at V_fixture 0 and VDDQ, from the start of
    /// the input ramp; the grid's inner fixtures do not move it
    pub duration: f64,
    pub settle: Vec<(Direction, f64, f64)>,
    pub c_comp: Vec<CompSplit>,
    /// the last time of the transient deck
    pub stop: f64,
}

/// Length of each rounded corner of an input ramp, and its count of PWL segments. Over a corner
/// the input's slope rises or falls in CORNER_SEGMENTS equal steps, so the predriver's displacement
/// current does too. A sharp corner steps that current by about 2 mA at once, which each
/// simulation spreads over its own first step after the corner, and the playback's tables and
/// the transistor deck then differed by up to 0.85 mA within 0.1 ps of a corner (R39).
pub const CORNER_ROUNDING: f64 = 5e-12;
pub const CORNER_SEGMENTS: usize = 4;

/// PWL points of an input that leaves `from` at `start` and reaches `to` INPUT_RAMP later, with
/// corners rounded as parabolas over CORNER_ROUNDING and its midpoint at half the ramp
pub fn ramp_points(start: f64, from: f64, to: f64) -> Vec<(f64, f64)> {
    let (rounding, swing) = (CORNER_ROUNDING, to - from);
    let curve = |t: f64| swing * t * t / (2.0 * rounding * (INPUT_RAMP - rounding));
    let mut points = vec![(start, from)];
    for k in 1..=CORNER_SEGMENTS {
        let t = rounding * k as f64 / CORNER_SEGMENTS as f64;
        points.push((start + t, from + curve(t)));
    }
    for k in 0..CORNER_SEGMENTS {
        let t = rounding * k as f64 / CORNER_SEGMENTS as f64;
        points.push((start + INPUT_RAMP - rounding + t, to - curve(rounding - t)));
    }
    points.push((start + INPUT_RAMP, to));
    points
}

pub fn pwl_text(points: &[(f64, f64)]) -> String {
    points.iter().map(|(t, v)| format!("{} {}", deck::num(*t), deck::num(*v))).collect::<Vec<_>>().join(" ")
}


/// The deck names the netlist from the run folder `run`, which must exist, so that the deck
/// and its cache key stay the same in a copy of the project. A netlist or run folder outside
/// the project is named by its absolute path.
fn common_values(root: &Path, buffer: &Buffer, corner: &Corner, run: &Path) -> Result<BTreeMap<String, String>> {
    let vddq = corner.supply_of(&buffer.class)?;
    let canonical = |path: &Path| std::fs::canonicalize(path).map_err(|e| Error(format!("{}: {e}", path.display())));
    let netlist = canonical(&buffer.netlist)?;
    let project = canonical(root)?;
    let folder = canonical(run)?;
    let named = if netlist.starts_with(&project) && folder.starts_with(&project) {
        relative_path(&folder, &netlist)
    } else {
        netlist
    };
    Ok([
        ("buffer", buffer.name.clone()),
        ("kit", spice::kit_section(Path::new(&spice::kit_library()?), &corner.process)?.trim_end().to_string()),
        ("process", corner.process.clone()),
        ("netlist", named.display().to_string()),
        ("temp", format!("{}", corner.temp)),
        ("vddq", deck::num(vddq)),
    ]
    .into_iter()
    .map(|(key, value)| (key.to_string(), value))
    .collect())
}

/// node and source tag of the instance of one edge at grid[k], as r3 or f3
fn fixture_tag(direction: Direction, k: usize) -> String {
    format!("{}{k}", &direction.name()[..1])
}

/// The sweep decks' instances, whose internal nodes take nodesets
pub const SWEEP_INSTANCES: [&str; 3] = ["xpd", "xpu", "xoff"];

/// The analyses of a sweep deck, templates/sweeps.sp: the operating point at the sweep's start
/// (the deck sweeps_op), or the DC sweeps and AC analysis (the deck sweeps) with the nodesets
/// that the first gave.
pub enum SweepPass<'a> {
    Operating,
    Sweeps { nodesets: &'a str },
}

/// The sweep deck: the DC sweeps of the pulldown, the pullup and the three-stated buffer, and the
/// AC analysis of the last. It holds only those three instances, because a DC sweep solves every
/// instance of its circuit at each point. Under the kit's setting ngspice solves each DC point as
/// a new operating point from its junction guesses, and starts it from the nodesets (R36).
pub fn sweeps_deck(root: &Path, buffer: &Buffer, corner: &Corner, run: &Path, pass: SweepPass) -> Result<String> {
    let vddq = corner.supply_of(&buffer.class)?;
    let mut values = common_values(root, buffer, corner, run)?;
    let (analyses, nodesets) = match pass {
        SweepPass::Operating => {
            let text = deck::fill(&deck::load_template(root, "sweeps_op.sp")?, &BTreeMap::<String, String>::new(), "templates/sweeps_op.sp")?;
            (text, "* no nodesets: this deck finds them".to_string())
        }
        SweepPass::Sweeps { nodesets } => {
            let mut sweep_values = BTreeMap::new();
            for (key, value) in [("vmax", 2.0 * vddq), ("vmin", -vddq), ("vstep", SWEEP_STEP)] {
                sweep_values.insert(key.to_string(), deck::num(value));
            }
            for (tag, share) in AC_BIASES {
                sweep_values.insert(format!("bias_{tag}"), deck::num(ac_bias(share, vddq)));
            }
            let text = deck::fill(&deck::load_template(root, "sweeps_dc.sp")?, &sweep_values, "templates/sweeps_dc.sp")?;
            (text, nodesets.to_string())
        }
    };
    values.insert("analyses".into(), analyses.trim_end().to_string());
    values.insert("nodesets".into(), nodesets);
    deck::fill(&deck::load_template(root, "sweeps.sp")?, &values, "templates/sweeps.sp")
}

/// The nodesets of the sweep deck from the operating point of the deck sweeps_op: every node
/// that the netlist names inside each instance of SWEEP_INSTANCES (the devices' own internal
/// nodes, named with '#', are left to ngspice). An operating point that names none fails.
pub fn sweep_nodesets(plots: &[Plot]) -> Result<String> {
    let op = raw::find_plot(plots, "Operating Point", 0)?;
    let mut lines = vec![
        "* initial guesses for every DC point: each node inside the three instances at the operating".to_string(),
        "* point of the sweep's start, from the deck sweeps_op (R36)".to_string(),
    ];
    let mut count = 0;
    for vector in &op.vectors {
        let name = vector.name.to_ascii_lowercase();
        let Some(node) = name.strip_prefix("v(").and_then(|n| n.strip_suffix(')')) else { continue };
        let inside = SWEEP_INSTANCES.iter().any(|instance| node.strip_prefix(instance).is_some_and(|rest| rest.starts_with('.')));
        if !inside || node.contains('#') {
            continue;
        }
        let value = op.real(&vector.name)?.first().copied().unwrap_or(f64::NAN);
        if !value.is_finite() {
            fail!("the operating point gives {} = {value}", vector.name);
        }
        lines.push(format!(".nodeset v({node})={}", deck::num(value)));
        count += 1;
    }
    if count == 0 {
        fail!("the operating point of the sweep deck names no node inside its instances");
    }
    Ok(lines.join("\n"))
}

/// Tag of the deck's instance of a fitted fixture load on `grid`: vfix0 is the fixture at 0 V and
/// vfixvddq the one at VDDQ.
pub fn load_fixture_tag(load: Load, direction: Direction, grid: &[f64], vddq: f64) -> Option<String> {
    let at = |v: f64| grid.iter().position(|&fixture| fixture == v);
    match load {
        Load::Vfix0 => Some(fixture_tag(direction, at(0.0)?)),
        Load::Vfixvddq => Some(fixture_tag(direction, at(vddq)?)),
        _ => None,
    }
}

/// How the transient deck ends.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stop {
    /// once every edge has stayed in its settling band for SETTLE_MARGIN, and at STOP at the latest
    Settled,
    /// at STOP
    Fixed,
}

/// The transient deck: the fixture transients on `grid` in one circuit, and the instances of the
/// gate timing. Fixture instance k is at grid[k].
pub fn characterise_deck(root: &Path, buffer: &Buffer, corner: &Corner, run: &Path, grid: &[f64], stop: Stop) -> Result<String> {
    let vddq = corner.supply_of(&buffer.class)?;
    let mut values = common_values(root, buffer, corner, run)?;
    for (key, value) in [
        ("ramp", INPUT_RAMP),
        ("delay", FIXTURE_DELAY),
        ("tstep", MAX_STEP),
        ("tstop", STOP),
        ("tmax", MAX_STEP),
        ("r_fixture", R_FIXTURE),
    ] {
        values.insert(key.into(), deck::num(value));
    }
    for (tag, from, to) in [("rise", 0.0, vddq), ("fall", vddq, 0.0)] {
        let mut points = vec![(0.0, from)];
        points.extend(ramp_points(FIXTURE_DELAY, from, to));
        values.insert(format!("pwl_{tag}"), pwl_text(&points));
    }

    let mut block = String::new();
    let mut vectors = Vec::new();
    for (k, v_fixture) in grid.iter().enumerate() {
        let _ = writeln!(block, "vfix{k} fixture{k} 0 dc {}", deck::num(*v_fixture));
        for (direction, input) in [(Direction::Rising, "a_rise"), (Direction::Falling, "a_fall")] {
            let tag = fixture_tag(direction, k);
            let _ = writeln!(block, "vdd_{tag} vddq_{tag} 0 dc {}", deck::num(vddq));
            let _ = writeln!(block, "x{tag} {input} vddq_dc pad_{tag} vddq_{tag} 0 {}", buffer.name);
            let _ = writeln!(block, "r{tag} pad_{tag} fixture{k} {}", deck::num(R_FIXTURE));
            vectors.push(format!("v(pad_{tag})"));
            vectors.push(format!("i(vdd_{tag})"));
        }
    }
    let fixture = |load, direction| load_fixture_tag(load, direction, grid, vddq);
    let (gates, gate_vectors) = crate::gates::block(&buffer.name, ("a_rise", "a_fall"), "vddq_dc", vddq, &fixture);
    vectors.extend(gate_vectors);
    values.insert("fixtures".into(), block.trim_end().to_string());
    values.insert("gates".into(), gates);
    values.insert("vectors".into(), vectors.join(" "));
    let (first_stop, settling) = match stop {
        Stop::Settled => settling_checks(grid)?,
        Stop::Fixed => (String::new(), String::new()),
    };
    values.insert("stop".into(), first_stop);
    values.insert("settling".into(), settling);
    values.insert("point_stop".into(), deck::point_stop(deck::MAX_POINTS));
    values.insert("point_check".into(), deck::point_check(deck::MAX_POINTS));
    deck::fill(&deck::load_template(root, "characterise.sp")?, &values, "templates/characterise.sp")
}

/// The first stop of the transient, and the loop that resumes it until every edge has stayed in
/// its band for SETTLE_MARGIN. An edge's final value is the first sample of the opposite instance
/// at its fixture, the operating point that the transient starts from. After the last check the
/// transient runs to STOP. The words gt and lt stand for > and <, which ngspice would read as
/// redirections.
fn settling_checks(grid: &[f64]) -> Result<(String, String)> {
    if grid.is_empty() {
        fail!("the transient deck has no fixtures");
    }
    let first = FIXTURE_DELAY + INPUT_RAMP + SETTLE_MARGIN;
    let checks = ((STOP - SETTLE_CHECK - first) / SETTLE_CHECK).floor() as usize + 1;
    let band = deck::num(measure::SETTLE_BAND);
    let margin = deck::num(SETTLE_MARGIN);

    let mut text = String::new();
    let _ = writeln!(text, "let check = {}", deck::num(first));
    let _ = writeln!(text, "let left = {}", checks - 1);
    let _ = writeln!(text, "repeat {checks}");
    let _ = writeln!(text, "  if length(time) ge {}", deck::MAX_POINTS);
    let _ = writeln!(text, "    break");
    let _ = writeln!(text, "  end");
    let _ = writeln!(text, "  let now = time[length(time) - 1]");
    let _ = writeln!(text, "  let waiting = 0");
    for k in 0..grid.len() {
        for direction in [Direction::Rising, Direction::Falling] {
            let pad = format!("v(pad_{})", fixture_tag(direction, k));
            let target = format!("v(pad_{})[0]", fixture_tag(direction.opposite(), k));
            let _ = writeln!(
                text,
                "  let waiting = waiting + ((now - vecmax((abs({pad} - {target}) gt {band} * abs({target} - {pad}[0])) * time)) lt {margin})"
            );
        }
    }
    let _ = writeln!(text, "  echo settling check at $&now s: $&waiting edges waiting");
    for line in [
        "  if waiting eq 0",
        "    break",
        "  end",
        "  delete all",
        &format!("  {}", deck::point_stop(deck::MAX_POINTS)),
        "  if left gt 0",
        &format!("    let check = check + {}", deck::num(SETTLE_CHECK)),
        "    let left = left - 1",
        "    stop when time gt $&check",
        "  end",
        "  resume",
        "end",
    ] {
        let _ = writeln!(text, "{line}");
    }
    Ok((format!("stop when time gt {}", deck::num(first)), text.trim_end().to_string()))
}

/// the path of `to` seen from the folder `from`, both absolute and free of links
fn relative_path(from: &Path, to: &Path) -> PathBuf {
    let from: Vec<_> = from.components().collect();
    let to: Vec<_> = to.components().collect();
    let common = from.iter().zip(&to).take_while(|(a, b)| a == b).count();
    let mut path = PathBuf::new();
    for _ in common..from.len() {
        path.push("..");
    }
    for part in &to[common..] {
        path.push(part);
    }
    path
}

fn strictly_increasing(x: &[f64], y: &[f64]) -> (Vec<f64>, Vec<f64>) {
    let mut xs = Vec::with_capacity(x.len());
    let mut ys = Vec::with_capacity(y.len());
    for (&a, &b) in x.iter().zip(y) {
        if xs.last().is_none_or(|&last| a > last + 1e-18) {
            xs.push(a);
            ys.push(b);
        }
    }
    (xs, ys)
}

/// joins the outward sweeps 0..2 VDDQ and 0..-VDDQ into one ascending record of each vector
fn joined_sweep(plots: &[Plot], names: &[&str]) -> Result<Vec<Vec<f64>>> {
    let up = raw::find_plot(plots, "DC transfer", 0)?;
    let down = raw::find_plot(plots, "DC transfer", 1)?;
    let mut out = Vec::new();
    for name in names {
        let a = up.real(name)?;
        let b = down.real(name)?;
        let mut joined: Vec<f64> = b.iter().skip(1).rev().copied().collect();
        joined.extend_from_slice(a);
        out.push(joined);
    }
    Ok(out)
}

fn table_between(x: &[f64], y: &[f64], from: f64, to: f64, what: &str) -> Result<Table> {
    let mut pairs: Vec<(f64, f64)> = x
        .iter()
        .zip(y)
        .filter(|(a, _)| **a >= from - 1e-9 && **a <= to + 1e-9)
        .map(|(a, b)| (*a, *b))
        .collect();
    pairs.sort_by(|a, b| a.0.total_cmp(&b.0));
    let (xs, ys): (Vec<f64>, Vec<f64>) = pairs.into_iter().unzip();
    let (xs, ys) = strictly_increasing(&xs, &ys);
    if xs.len() < 2 || xs[0] > from + 0.01 || xs[xs.len() - 1] < to - 0.01 {
        fail!("{what}: the sweep does not cover {from} V to {to} V");
    }
    Table::new(xs, ys).map_err(|e| Error(format!("{what}: {e}")))
}

pub struct IvTables {
    pub pulldown: Table,
    pub pullup: Table,
    pub gnd_clamp: Table,
    pub power_clamp: Table,
}

pub fn iv_tables(plots: &[Plot], vddq: f64) -> Result<IvTables> {
    let v = joined_sweep(plots, &["v(sweep)", "i(vpd)", "i(vpu)", "i(voff)", "i(vdd_off)", "i(vss_off)"])?;
    let (pad, on_low, on_high, off, vdd, vss) = (&v[0], &v[1], &v[2], &v[3], &v[4], &v[5]);

    let pulldown: Vec<f64> = on_low.iter().zip(off).map(|(a, b)| a - b).collect();
    let pullup: Vec<f64> = on_high.iter().zip(off).map(|(a, b)| a - b).collect();
    let below_vddq: Vec<f64> = pad.iter().map(|p| vddq - p).collect();

    let tables = IvTables {
        pulldown: table_between(pad, &pulldown, -vddq, 2.0 * vddq, "[Pulldown]")?,
        pullup: table_between(&below_vddq, &pullup, -vddq, 2.0 * vddq, "[Pullup]")?,
        gnd_clamp: table_between(pad, vss, -vddq, vddq, "[GND Clamp]")?,
        power_clamp: table_between(&below_vddq, vdd, -vddq, 0.0, "[POWER Clamp]")?,
    };

    let t = &tables;
    measure::check_monotonic(&t.pulldown.x, &t.pulldown.y, 0.0, vddq, true, "[Pulldown]")?;
    measure::check_monotonic(&t.pullup.x, &t.pullup.y, 0.0, vddq, false, "[Pullup]")?;
    measure::check_monotonic(&t.gnd_clamp.x, &t.gnd_clamp.y, -vddq, 0.0, true, "[GND Clamp]")?;
    measure::check_monotonic(&t.power_clamp.x, &t.power_clamp.y, -vddq, 0.0, false, "[POWER Clamp]")?;
    Ok(tables)
}

/// The C_comp splits from the three AC plots of the three-stated instance, one for each PAD
/// bias of AC_BIASES in order.
pub fn c_comp(plots: &[Plot]) -> Result<Vec<CompSplit>> {
    let mut out = Vec::new();
    for (index, (bias, _)) in AC_BIASES.iter().enumerate() {
        let ac = raw::find_plot(plots, "AC Analysis", index)?;
        let frequency = ac.complex("frequency")?;
        let pad = ac.complex("i(voff)")?;
        let vdd = ac.complex("i(vdd_off)")?;
        let vss = ac.complex("i(vss_off)")?;
        for (tag, target) in AC_FREQUENCIES {
            let Some(i) = frequency.iter().position(|f| (f.0 / target - 1.0).abs() < 1e-6) else {
                fail!("AC analysis {} has no point at {target} Hz", index + 1);
            };
            let omega = 2.0 * PI * target;
            let split = CompSplit { bias, frequency: tag, pullup: vdd[i].1 / omega, pulldown: vss[i].1 / omega };
            let total = pad[i].1 / omega;
            let at = format!("{target} Hz with PAD at {bias}");
            if !(split.pullup > 0.0 && split.pulldown > 0.0) {
                fail!("C_comp at {at} is not positive: pullup {} F, pulldown {} F", split.pullup, split.pulldown);
            }
            if (split.pullup + split.pulldown - total).abs() > 0.01 * total {
                fail!("C_comp split at {at} does not add up to the pad's {total} F");
            }
            out.push(split);
        }
    }
    Ok(out)
}

/// the part of a transient record from the start of the input ramp, moved to time zero
fn from_ramp(time: &[f64], value: &[f64], what: &str) -> Result<Table> {
    let start = time.partition_point(|&t| t < FIXTURE_DELAY);
    if start == 0 || start >= time.len() {
        fail!("{what}: the transient does not span the input ramp");
    }
    let before = Table::new(time[start - 1..=start].to_vec(), value[start - 1..=start].to_vec())
        .map_err(|e| Error(format!("{what}: {e}")))?;
    let mut t = vec![0.0];
    let mut v = vec![before.eval(FIXTURE_DELAY)];
    t.extend(time[start..].iter().map(|x| x - FIXTURE_DELAY));
    v.extend_from_slice(&value[start..]);
    let (t, v) = strictly_increasing(&t, &v);
    Table::new(t, v).map_err(|e| Error(format!("{what}: {e}")))
}

/// V(PAD) of the instance of one edge at grid[k], and its final value: the first sample of the
/// opposite instance at that fixture, whose operating point is the level the edge settles to
fn pad_and_final(tran: &Plot, direction: Direction, k: usize) -> Result<(&[f64], f64)> {
    let pad = tran.real(&format!("v(pad_{})", fixture_tag(direction, k)))?;
    let opposite = tran.real(&format!("v(pad_{})", fixture_tag(direction.opposite(), k)))?;
    match opposite.first() {
        Some(&level) => Ok((pad, level)),
        None => fail!("the transient holds no sample of the {} edge at fixture {k}", direction.opposite().name()),
    }
}

fn edge_name(direction: Direction, v_fixture: f64) -> String {
    format!("{} edge, V_fixture {v_fixture} V", direction.name())
}

/// the edges of the transient deck whose record ends outside their settling band
pub fn unsettled(plots: &[Plot], grid: &[f64]) -> Result<Vec<String>> {
    let tran = raw::find_plot(plots, "Transient Analysis", 0)?;
    let time = tran.real("time")?;
    let mut out = Vec::new();
    for direction in [Direction::Rising, Direction::Falling] {
        for (k, &v_fixture) in grid.iter().enumerate() {
            let (pad, level) = pad_and_final(tran, direction, k)?;
            let what = edge_name(direction, v_fixture);
            if !measure::ends_in_band(time, pad, FIXTURE_DELAY, level).map_err(|e| Error(format!("{what}: {e}")))? {
                out.push(what);
            }
        }
    }
    Ok(out)
}

/// the last time of the transient deck
pub fn transient_stop(plots: &[Plot]) -> Result<f64> {
    let time = raw::find_plot(plots, "Transient Analysis", 0)?.real("time")?;
    match time.last() {
        Some(&last) => Ok(last),
        None => fail!("the transient holds no time points"),
    }
}

/// the fixture tables of both edges from the transient deck, instance k at grid[k]
pub fn edge_tables(plots: &[Plot], grid: &[f64]) -> Result<(Vec<EdgeTable>, Vec<EdgeTable>, Vec<(Direction, f64, f64)>)> {
    let tran = raw::find_plot(plots, "Transient Analysis", 0)?;
    let time = tran.real("time")?;
    let mut rising = Vec::new();
    let mut falling = Vec::new();
    let mut settle = Vec::new();
    for direction in [Direction::Rising, Direction::Falling] {
        for (k, &v_fixture) in grid.iter().enumerate() {
            let tag = fixture_tag(direction, k);
            let what = edge_name(direction, v_fixture);
            let (pad, level) = pad_and_final(tran, direction, k)?;
            let supply = tran.real(&format!("i(vdd_{tag})"))?;
            let into_pin: Vec<f64> = supply.iter().map(|i| -i).collect();
            let duration = measure::settle_time(time, pad, FIXTURE_DELAY, level).map_err(|e| Error(format!("{what}: {e}")))?;
            settle.push((direction, v_fixture, duration));
            let edge = EdgeTable {
                r_fixture: R_FIXTURE,
                v_fixture,
                voltage: from_ramp(time, pad, &what)?,
                current: from_ramp(time, &into_pin, &what)?,
            };
            match direction {
                Direction::Rising => rising.push(edge),
                Direction::Falling => falling.push(edge),
            }
        }
    }
    Ok((rising, falling, settle))
}

/// [Ramp] from the rising waveform at 0 V and the falling one at VDDQ, each on its swing to the
/// first value of the opposite waveform at its fixture
pub fn ramp(rising: &[EdgeTable], falling: &[EdgeTable], vddq: f64) -> Result<Ramp> {
    let pick = |edges: &[EdgeTable], opposite: &[EdgeTable], v_fixture: f64| -> Result<(f64, f64)> {
        let at_fixture = |e: &&EdgeTable| e.v_fixture == v_fixture;
        let (Some(edge), Some(other)) = (edges.iter().find(at_fixture), opposite.iter().find(at_fixture)) else {
            fail!("no pair of waveforms at V_fixture {v_fixture} V for [Ramp]");
        };
        measure::ramp_20_80(&edge.voltage.x, &edge.voltage.y, other.voltage.first())
    };
    let (dv_rise, dt_rise) = pick(rising, falling, 0.0)?;
    let (dv_fall, dt_fall) = pick(falling, rising, vddq)?;
    Ok(Ramp { dv_rise, dt_rise, dv_fall, dt_fall, r_load: R_FIXTURE })
}

pub fn sha256_hex(bytes: &[u8]) -> String {
    use sha2::{Digest, Sha256};
    Sha256::digest(bytes).iter().map(|b| format!("{b:02x}")).collect()
}

/// the model from the plots of the sweep and transient decks, the latter run on `grid`
pub fn extract(
    plots: &[Plot],
    grid: &[f64],
    buffer: &Buffer,
    corner: &Corner,
    ngspice: &str,
) -> Result<Extraction> {
    let vddq = corner.supply_of(&buffer.class)?;
    let netlist = std::fs::read(&buffer.netlist).map_err(|e| Error(format!("{}: {e}", buffer.netlist.display())))?;
    let header = Header {
        buffer: buffer.name.clone(),
        corner: corner.name.clone(),
        process: corner.process.clone(),
        temp: corner.temp,
        vddq,
        netlist_sha256: sha256_hex(&netlist),
        ngspice_version: ngspice.to_string(),
        extrapolated: corner.extrapolated(),
    };
    let iv = iv_tables(plots, vddq)?;
    let c_comp = c_comp(plots)?;
    let Some(written) = c_comp.iter().find(|s| (s.bias, s.frequency) == WRITTEN_C_COMP) else {
        fail!("no C_comp split at {WRITTEN_C_COMP:?}");
    };
    if !grid.contains(&0.0) || !grid.contains(&vddq) {
        fail!("the fixture grid {grid:?} V must hold 0 V and VDDQ, {vddq} V");
    }
    let (rising, falling, settle) = edge_tables(plots, grid)?;
    let ramp = ramp(&rising, &falling, vddq)?;
    let duration = settle.iter().filter(|s| s.1 == 0.0 || s.1 == vddq).map(|s| s.2).fold(0.0, f64::max);
    let model = Model {
        header,
        pulldown: iv.pulldown,
        pullup: iv.pullup,
        gnd_clamp: iv.gnd_clamp,
        power_clamp: iv.power_clamp,
        c_comp_pullup: written.pullup,
        c_comp_pulldown: written.pulldown,
        ramp,
        rising,
        falling,
    };
    Ok(Extraction { model, duration, settle, c_comp, stop: transient_stop(plots)? })
}

#[cfg(test)]
mod tests {
    use super::*;


    #[test]
    fn the_fitted_loads_read_the_fixtures_at_0_v_and_vddq() {
        let grid = crate::grid::fixtures(1.62, 0.2).unwrap();
        assert_eq!(load_fixture_tag(Load::Vfix0, Direction::Rising, &grid, 1.62).as_deref(), Some("r1"));
        assert_eq!(load_fixture_tag(Load::Vfixvddq, Direction::Falling, &grid, 1.62).as_deref(), Some("f9"));
        assert_eq!(load_fixture_tag(Load::Vfix1v5, Direction::Rising, &grid, 1.62), None);
        // a grid without the fixture at VDDQ, or without 0 V
        assert_eq!(load_fixture_tag(Load::Vfixvddq, Direction::Rising, &grid[..9], 1.62), None);
        assert_eq!(load_fixture_tag(Load::Vfix0, Direction::Rising, &grid[2..], 1.62), None);
    }

    #[test]
    fn an_input_ramp_has_rounded_corners_and_its_midpoint_at_half_the_ramp() {
        let (start, from, to) = (1e-10, 1.8, 0.0);
        let points = ramp_points(start, from, to);
        let times: Vec<f64> = points.iter().map(|p| p.0).collect();
        assert!(times.windows(2).all(|pair| pair[1] > pair[0]));
        assert_eq!(points.len(), 2 * CORNER_SEGMENTS + 2);
        assert_eq!((points[0], points[points.len() - 1]), ((start, from), (start + INPUT_RAMP, to)));

        // the slope of each segment, from 0 to the full slope and back in equal steps
        let slopes: Vec<f64> = points.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0)).collect();
        let full = (to - from) / (INPUT_RAMP - CORNER_ROUNDING);
        let step = full / CORNER_SEGMENTS as f64;
        let mut previous = 0.0;
        for slope in slopes.iter().chain([&0.0]) {
            assert!((slope - previous).abs() <= step.abs() * (1.0 + 1e-6), "{slopes:?}");
            previous = *slope;
        }
        assert!((slopes[CORNER_SEGMENTS] - full).abs() < 1e-9 * full.abs());

        // symmetric about the midpoint
        let table = Table::new(times, points.iter().map(|p| p.1).collect()).unwrap();
        assert!((table.eval(start + INPUT_RAMP / 2.0) - 0.9).abs() < 1e-9);
        let quarter = table.eval(start + INPUT_RAMP / 4.0) - from;
        assert!((quarter + (table.eval(start + 0.75 * INPUT_RAMP) - to)).abs() < 1e-9);
    }
    use crate::raw::{Data, Vector};

    fn real(name: &str, values: Vec<f64>) -> Vector {
        Vector { name: name.into(), kind: "voltage".into(), data: Data::Real(values) }
    }

    fn complex(name: &str, values: Vec<(f64, f64)>) -> Vector {
        Vector { name: name.into(), kind: "current".into(), data: Data::Complex(values) }
    }

    fn plot(name: &str, complex: bool, vectors: Vec<Vector>) -> Plot {
        Plot { title: "t".into(), name: name.into(), complex, vectors }
    }

    /// linear 40 ohm stages, clamps of 1/10 ohm beyond the rails, leakage of the three-stated pad as a slope
    fn dc_plots(vddq: f64, reversal_at: Option<f64>) -> Vec<Plot> {
        let sweep = |to: f64| -> Plot {
            let count = 181;
            let pad: Vec<f64> = (0..count).map(|i| to * i as f64 / (count - 1) as f64).collect();
            let vdd: Vec<f64> = pad.iter().map(|v| if *v > vddq { (v - vddq) / 10.0 } else { 1e-9 * (v - vddq) }).collect();
            let vss: Vec<f64> = pad.iter().map(|v| if *v < 0.0 { v / 10.0 } else { 1e-9 * v }).collect();
            let off: Vec<f64> = vdd.iter().zip(&vss).map(|(a, b)| a + b).collect();
            let mut low: Vec<f64> = pad.iter().zip(&off).map(|(v, o)| v / 40.0 + o).collect();
            if let Some(at) = reversal_at {
                for (v, i) in pad.iter().zip(low.iter_mut()) {
                    if (*v - at).abs() < 0.05 {
                        *i -= 3e-3;
                    }
                }
            }
            let high: Vec<f64> = pad.iter().zip(&off).map(|(v, o)| -(vddq - v) / 40.0 + o).collect();
            plot(
                "DC transfer characteristic",
                false,
                vec![
                    real("v(sweep)", pad),
                    real("i(vpd)", low),
                    real("i(vpu)", high),
                    real("i(voff)", off),
                    real("i(vdd_off)", vdd),
                    real("i(vss_off)", vss),
                ],
            )
        };
        vec![sweep(2.0 * vddq), sweep(-vddq)]
    }

    #[test]
    fn iv_tables_by_hand() {
        let tables = iv_tables(&dc_plots(1.8, None), 1.8).unwrap();
        assert!((tables.pulldown.eval(0.91) - 0.91 / 40.0).abs() < 1e-12);
        assert!((tables.pullup.eval(0.53) + 0.53 / 40.0).abs() < 1e-12);
        assert!((tables.power_clamp.eval(-1.0) - 0.1).abs() < 1e-9);
        assert!((tables.gnd_clamp.eval(-0.5) + 0.05).abs() < 1e-9);
        assert_eq!(tables.power_clamp.x[0], -1.8);
        assert_eq!(tables.power_clamp.x[tables.power_clamp.len() - 1], 0.0);
        assert_eq!(tables.gnd_clamp.x[tables.gnd_clamp.len() - 1], 1.8);
    }

    #[test]
    fn reversal_in_pulldown_fails() {
        let err = iv_tables(&dc_plots(1.8, Some(0.9)), 1.8).err().unwrap().0;
        assert!(err.contains("[Pulldown]"), "{err}");
    }

    #[test]
    fn sweep_short_of_range_fails() {
        let mut plots = dc_plots(1.8, None);
        plots.truncate(1);
        assert!(iv_tables(&plots, 1.8).is_err());
        let plots = dc_plots(1.5, None);
        assert!(iv_tables(&plots, 1.8).is_err());
    }

    /// one AC plot of the three-stated instance for each PAD bias of AC_BIASES, with the given
    /// (pullup, pulldown) splits
    fn ac_plot(splits: [(f64, f64); 3]) -> Vec<Plot> {
        let frequency: Vec<(f64, f64)> = AC_FREQUENCIES.iter().map(|f| (f.1, 0.0)).collect();
        let current = |value: f64| -> Vec<(f64, f64)> { AC_FREQUENCIES.iter().map(|f| (0.0, 2.0 * PI * f.1 * value)).collect() };
        splits
            .iter()
            .map(|&(pullup, pulldown)| {
                let vectors = vec![
                    complex("frequency", frequency.clone()),
                    complex("i(voff)", current(pullup + pulldown)),
                    complex("i(vdd_off)", current(pullup)),
                    complex("i(vss_off)", current(pulldown)),
                ];
                plot("AC Analysis", true, vectors)
            })
            .collect()
    }

    const SPLITS: [(f64, f64); 3] = [(25e-15, 3.7e-12), (30e-15, 3.6e-12), (45e-15, 3.5e-12)];

    #[test]
    fn c_comp_split_at_each_bias() {
        let splits = c_comp(&ac_plot(SPLITS)).unwrap();
        assert_eq!(splits.len(), 9);
        for ((bias, _), (pullup, pulldown)) in AC_BIASES.iter().zip(SPLITS) {
            for (frequency, _) in AC_FREQUENCIES {
                let split = splits.iter().find(|s| s.bias == *bias && s.frequency == frequency).unwrap();
                assert!((split.pullup - pullup).abs() < 1e-20, "{bias} {frequency}");
                assert!((split.pulldown - pulldown).abs() < 1e-18, "{bias} {frequency}");
            }
        }
        let lines = splits[0].lines();
        assert_eq!(lines[0].0, "c_comp_pullup_0v_10mhz_ff");
        assert!((lines[1].1 - 3700.0).abs() < 1e-9);
    }

    #[test]
    fn c_comp_wrong_sense_or_missing_frequency_fails() {
        let mut negative = SPLITS;
        negative[2].0 = -45e-15;
        assert!(c_comp(&ac_plot(negative)).is_err());
        let mut plots = ac_plot(SPLITS);
        if let Data::Complex(f) = &mut plots[1].vectors[0].data {
            f[1].0 = 2e8;
        }
        assert!(c_comp(&plots).is_err());
        let mut plots = ac_plot(SPLITS);
        plots[2].vectors.retain(|v| v.name != "i(vss_off)");
        assert!(c_comp(&plots).is_err());
        let mut plots = ac_plot(SPLITS);
        plots.truncate(2);
        assert!(c_comp(&plots).is_err());

        // a pad current that is not the sum of the two rails
        let mut plots = ac_plot(SPLITS);
        if let Data::Complex(i) = &mut plots[0].vectors[1].data {
            i.iter_mut().for_each(|value| value.1 *= -1.0);
        }
        assert!(c_comp(&plots).unwrap_err().0.contains("does not add up"));
    }

    #[test]
    fn ac_bias_stays_inside_the_rails() {
        let biases: Vec<f64> = AC_BIASES.iter().map(|(_, share)| ac_bias(*share, 1.8)).collect();
        assert_eq!(biases, vec![RAIL_INSET, 0.9, 1.8 - RAIL_INSET]);
    }

    #[test]
    fn relative_paths() {
        let path = |text: &str| PathBuf::from(text);
        assert_eq!(relative_path(&path("/p/build/runs/c/b/characterise"), &path("/p/tests/cases/n.spice")), path("../../../../../tests/cases/n.spice"));
        assert_eq!(relative_path(&path("/p/run"), &path("/p/run/n.spice")), path("n.spice"));
        assert_eq!(relative_path(&path("/p/run"), &path("/q/n.spice")), path("../../q/n.spice"));
    }

    #[test]
    fn netlist_outside_the_project_is_named_whole() {
        let base = std::env::temp_dir().join(format!("padtab-deck-{}", std::process::id()));
        let source = Path::new(env!("CARGO_MANIFEST_DIR"));
        let root = base.join("project");
        let run = root.join("build/runs/tt_025C/buf_svt/characterise");
        std::fs::create_dir_all(root.join("templates")).unwrap();
        std::fs::create_dir_all(&run).unwrap();
        std::fs::copy(source.join("templates/characterise.sp"), root.join("templates/characterise.sp")).unwrap();
        std::fs::copy(source.join("tests/cases/buf_svt.spice"), base.join("buf_svt.spice")).unwrap();
        let corner = Corner::load(&source.join("tests/cases/corners/tt_025C.toml")).unwrap();
        let buffer = Buffer { name: "buf_svt".into(), netlist: base.join("buf_svt.spice"), class: "vddq_1v8".into() };

        let grid = [0.0, 1.8];
        let deck = characterise_deck(&root, &buffer, &corner, &run, &grid, Stop::Settled).unwrap();
        let whole = std::fs::canonicalize(base.join("buf_svt.spice")).unwrap();
        assert!(deck.contains(&format!(".include {}\n", whole.display())), "{deck}");
        assert!(!deck.contains("tt_025C"), "{deck}");
        assert!(characterise_deck(&root, &buffer, &corner, &root.join("build/runs/absent"), &grid, Stop::Settled).is_err());
        let missing = Buffer { netlist: base.join("absent.spice"), ..buffer };
        assert!(characterise_deck(&root, &missing, &corner, &run, &grid, Stop::Settled).is_err());
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn waveform_starts_at_the_input_ramp() {
        let time = vec![0.0, 0.05e-9, 0.15e-9, 0.2e-9];
        let value = vec![0.0, 0.0, 1.0, 1.0];
        let table = from_ramp(&time, &value, "t").unwrap();
        assert_eq!(table.x[0], 0.0);
        assert!((table.y[0] - 0.5).abs() < 1e-12);
        assert!((table.x[1] - 0.05e-9).abs() < 1e-21);
        assert!(from_ramp(&[0.0, 0.05e-9], &[0.0, 1.0], "t").is_err());
    }

    const PS: f64 = 1e-12;

    /// The transient of one fixture: a rising and a falling single-pole edge of 100 ps from the
    /// ramp start, on a 1 ps grid to `t_end` after it. The falling edge starts from `high`.
    fn transient(t_end: f64, high: f64) -> Vec<Plot> {
        let tau = 100.0 * PS;
        let time: Vec<f64> = (0..=((FIXTURE_DELAY + t_end) / PS).round() as usize).map(|k| k as f64 * PS).collect();
        let share = |t: f64| if t < FIXTURE_DELAY { 0.0 } else { 1.0 - (-(t - FIXTURE_DELAY) / tau).exp() };
        let rising: Vec<f64> = time.iter().map(|&t| share(t)).collect();
        let falling: Vec<f64> = time.iter().map(|&t| high * (1.0 - share(t))).collect();
        let current: Vec<f64> = time.iter().map(|_| -1e-3).collect();
        let vectors = vec![
            real("time", time),
            real("v(pad_r0)", rising),
            real("i(vdd_r0)", current.clone()),
            real("v(pad_f0)", falling),
            real("i(vdd_f0)", current),
        ];
        vec![plot("Transient Analysis", false, vectors)]
    }

    #[test]
    fn edges_settle_toward_the_opposite_instance() {
        let tau = 100.0 * PS;
        let plots = transient(8.0 * tau, 1.0);
        assert!(unsettled(&plots, &[0.0]).unwrap().is_empty());
        let (rising, falling, settle) = edge_tables(&plots, &[0.0]).unwrap();
        assert_eq!((rising.len(), falling.len()), (1, 1));
        for (_, _, time) in &settle {
            assert!((time - tau * 200f64.ln()).abs() < 0.01 * tau, "{time:e}");
        }
        assert_eq!(rising[0].voltage.x[0], 0.0);
        assert!((transient_stop(&plots).unwrap() - (FIXTURE_DELAY + 8.0 * tau)).abs() < 1e-18);

        // the falling instance starts 0.2 % of the swing above where the rising one ends, and
        // the rising edge enters its band around that level 5.806 tau in, not at 5.3 tau
        let plots = transient(8.0 * tau, 1.002);
        let (rising, falling, settle) = edge_tables(&plots, &[0.0]).unwrap();
        let expected = tau * (1.0_f64 / (0.005 * 1.002 - 0.002)).ln();
        assert!((settle[0].2 - expected).abs() < 0.01 * tau, "{:e} against {expected:e}", settle[0].2);

        // [Ramp] takes the same swing, to 1.002 V
        let ramp = ramp(&rising, &falling, 0.0).unwrap();
        assert!((ramp.dv_rise - 0.6 * 1.002).abs() < 1e-12 && (ramp.dv_fall - 0.6 * 1.002).abs() < 1e-12, "{ramp:?}");
        let t20 = tau * (1.0_f64 / (1.0 - 0.2 * 1.002)).ln();
        let t80 = tau * (1.0_f64 / (1.0 - 0.8 * 1.002)).ln();
        assert!((ramp.dt_rise - (t80 - t20)).abs() < 0.01 * tau, "{:e}", ramp.dt_rise);
    }

    #[test]
    fn edges_that_end_outside_their_band_are_named() {
        let tau = 100.0 * PS;
        let plots = transient(3.0 * tau, 1.0);
        let edges = unsettled(&plots, &[0.0]).unwrap();
        assert_eq!(edges, ["rising edge, V_fixture 0 V", "falling edge, V_fixture 0 V"]);
        let err = edge_tables(&plots, &[0.0]).unwrap_err().0;
        assert!(err.contains("rising edge, V_fixture 0 V") && err.contains("has not settled"), "{err}");

        // the opposite instance missing
        let mut plots = transient(8.0 * tau, 1.0);
        plots[0].vectors.retain(|v| v.name != "v(pad_f0)");
        assert!(unsettled(&plots, &[0.0]).unwrap_err().0.contains("v(pad_f0)"));
        assert!(edge_tables(&plots, &[0.0]).is_err());
        assert!(unsettled(&[], &[0.0]).is_err());
    }

    fn deck_of(grid: &[f64], stop: Stop) -> String {
        let source = Path::new(env!("CARGO_MANIFEST_DIR"));
        let corner = Corner::load(&source.join("tests/cases/corners/tt_025C.toml")).unwrap();
        let buffer = Buffer { name: "buf_svt".into(), netlist: source.join("tests/cases/buf_svt.spice"), class: "vddq_1v8".into() };
        characterise_deck(source, &buffer, &corner, &source.join("tests/cases"), grid, stop).unwrap()
    }

    #[test]
    fn the_kit_deck_stops_once_every_edge_has_settled() {
        let grid = [0.0, 0.9, 1.8];
        let deck = deck_of(&grid, Stop::Settled);
        let first = FIXTURE_DELAY + INPUT_RAMP + SETTLE_MARGIN;
        let stop_line = format!("stop when time gt {}", deck::num(first));
        let tran = deck.find("\ntran ").unwrap();
        assert!(deck[..tran].ends_with(&format!("\n{stop_line}")), "{deck}");

        // one check of every edge against the first sample of the opposite instance
        let checks: Vec<&str> = deck.lines().filter(|line| line.starts_with("  let waiting = waiting + ")).collect();
        assert_eq!(checks.len(), 6);
        assert!(checks[0].contains("abs(v(pad_r0) - v(pad_f0)[0]) gt 5.000000000e-3 * abs(v(pad_f0)[0] - v(pad_r0)[0])"));
        assert!(checks[5].contains("abs(v(pad_f2) - v(pad_r2)[0])"));
        assert!(checks.iter().all(|line| line.ends_with(&format!("lt {})", deck::num(SETTLE_MARGIN)))));

        // checks every 100 ps up to 100 ps before STOP, then the run to STOP
        let count = ((STOP - SETTLE_CHECK - first) / SETTLE_CHECK).floor() as usize + 1;
        assert!(first + (count - 1) as f64 * SETTLE_CHECK <= STOP - SETTLE_CHECK + 1e-18);
        assert!(first + count as f64 * SETTLE_CHECK > STOP - SETTLE_CHECK);
        assert!(deck.contains(&format!("\nrepeat {count}\n")) && deck.contains(&format!("\nlet left = {}\n", count - 1)));
        assert!(!deck.lines().any(|line| line.contains('>') || line.contains('<')));

        // the count of time points is armed before the transient and again at every resume
        let limit = deck::point_stop(deck::MAX_POINTS);
        assert_eq!(deck.lines().filter(|line| line.trim() == limit).count(), 2);
        assert!(deck.contains(&deck::point_check(deck::MAX_POINTS)));

        let fixed = deck_of(&grid, Stop::Fixed);
        assert!(!fixed.contains("stop when") && !fixed.contains("resume") && !fixed.contains("repeat"));
        assert_eq!(fixed.lines().filter(|line| line.trim() == limit).count(), 1);
        assert!(fixed.contains(&deck::point_check(deck::MAX_POINTS)));
        assert!(fixed.contains(&format!("\ntran {} {} 0 {}\n", deck::num(MAX_STEP), deck::num(STOP), deck::num(MAX_STEP))));
        // the fixtures and the gate-timing instances of vfix1v5 and pkg, and no sweep
        for text in [&deck, &fixed] {
            assert_eq!(text.matches("\nx").count(), 2 * grid.len() + 4);
            assert!(!text.contains("\ndc ") && !text.contains("\nac "));
        }
    }

    #[test]
    fn the_sweep_deck_holds_the_three_sweep_instances_alone() {
        let source = Path::new(env!("CARGO_MANIFEST_DIR"));
        let corner = Corner::load(&source.join("tests/cases/corners/tt_025C.toml")).unwrap();
        let buffer = Buffer { name: "buf_svt".into(), netlist: source.join("tests/cases/buf_svt.spice"), class: "vddq_1v8".into() };
        let nodesets = ".nodeset v(xpd.gp)=1.8";
        let deck = sweeps_deck(source, &buffer, &corner, &source.join("tests/cases"), SweepPass::Sweeps { nodesets }).unwrap();
        assert_eq!(deck.matches("\nx").count(), 3);
        assert_eq!(deck.matches("\nac dec 1 10meg 1g\n").count(), 3);
        assert!(deck.contains("\ndc vsweep 0 3.600000000e0 5.000000000e-3\n"), "{deck}");
        assert!(deck.contains("\ndc vsweep 0 -1.800000000e0 -5.000000000e-3\n"), "{deck}");
        assert!(deck.contains("\n.nodeset v(xpd.gp)=1.8\n\n.control\n"), "{deck}");
        assert!(!deck.contains("tran ") && !deck.contains("\nop\n"));

        // the operating point's deck: the same circuit, op alone, every vector written
        let op = sweeps_deck(source, &buffer, &corner, &source.join("tests/cases"), SweepPass::Operating).unwrap();
        let circuit = |text: &str| text.split("\n.control").next().unwrap().lines().filter(|l| !l.starts_with('*')).collect::<Vec<_>>().join("\n");
        assert_eq!(circuit(&op), circuit(&deck).replace("\n.nodeset v(xpd.gp)=1.8", ""));
        assert!(op.contains("\nop\nwrite sweeps_op.raw all\nquit\n"), "{op}");
        assert!(!op.contains("dc vsweep") && !op.contains(".nodeset"));
    }

    fn operating_point(names: &[(&str, f64)]) -> Vec<Plot> {
        let vectors = names.iter().map(|(name, value)| real(name, vec![*value])).collect();
        vec![plot("Operating Point", false, vectors)]
    }

    #[test]
    fn nodesets_take_the_nodes_inside_each_instance() {
        let plots = operating_point(&[
            ("v(sweep)", 0.0),
            ("v(xpd.gp)", 1.8),
            ("v(xpu.gn)", 0.0),
            ("v(xoff.nb)", 0.6),
            ("v(m.xpd.xmp.msky130_fd_pr__pfet_01v8#body)", 1.8),
            ("v(xpd.xmp.x#body)", 1.8),
            ("v(xpdq.gp)", 1.0),
            ("i(vpd)", 1e-3),
        ]);
        let text = sweep_nodesets(&plots).unwrap();
        let lines: Vec<&str> = text.lines().filter(|l| !l.starts_with('*')).collect();
        assert_eq!(lines, [".nodeset v(xpd.gp)=1.800000000e0", ".nodeset v(xpu.gn)=0.000000000e0", ".nodeset v(xoff.nb)=6.000000000e-1"]);

        // none inside the instances, a value that is not finite, or no operating point fails
        assert!(sweep_nodesets(&operating_point(&[("v(sweep)", 0.0)])).is_err());
        assert!(sweep_nodesets(&operating_point(&[("v(xpd.gp)", f64::NAN)])).is_err());
        assert!(sweep_nodesets(&[plot("DC transfer characteristic", false, vec![real("v(xpd.gp)", vec![1.0])])]).is_err());
    }
}
