use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::deck;
use crate::extract::{FIXTURE_DELAY, SETTLE_MARGIN, STOP};
use crate::fail;
use crate::files;
use crate::measure;
use crate::model::{Direction, EdgeTable, Error, Model, Result, Table};
use crate::playback;
use crate::pool::{self, Finished, Job};
use crate::raw::{self, Plot};
use crate::solve::Solved;

pub const FORCED_BOUND_PCT: f64 = 0.5;
pub const LOADED_BOUND_PCT: f64 = 5.0;
pub const RAW: &str = "fixture_check.raw";
const TEMPLATE: &str = "fixture_check.sp";

/// a written fixture and a dense one are the same fixture when their V_fixture differ by less
const SAME_FIXTURE: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drive {
    /// PAD driven by a source that plays the fixture's written V-t table
    Forced,
    /// the playback drives R_fixture to V_fixture itself
    Loaded,
}

impl Drive {
    pub const ALL: [Drive; 2] = [Drive::Forced, Drive::Loaded];

    pub fn name(self) -> &'static str {
        match self {
            Drive::Forced => "forced",
            Drive::Loaded => "loaded",
        }
    }

    pub fn bound(self) -> f64 {
        match self {
            Drive::Forced => FORCED_BOUND_PCT,
            Drive::Loaded => LOADED_BOUND_PCT,
        }
    }
}

/// one playback of the deck: an edge, one fixture of that edge and how PAD is driven
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub direction: Direction,
    pub drive: Drive,
    pub v_fixture: f64,
    pub tag: String,
}

impl Instance {
    pub fn name(&self) -> String {
        format!("composite_{}_{}_vfix{:.2}", self.drive.name(), self.direction.name(), self.v_fixture)
    }

    pub fn supply(&self) -> String {
        format!("vdd_{}", self.tag)
    }
}

/// the largest difference, as a percentage of the dense table's largest abs value, and when
/// it falls after the edge
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Worst {
    pub pct: f64,
    pub at: f64,
    pub difference: f64,
    pub peak: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub name: String,
    pub worst: Worst,
    pub bound: f64,
}

impl Figure {
    pub fn missed(&self) -> bool {
        self.worst.pct.is_nan() || self.worst.pct > self.bound
    }
}

/// The playback's current into the VDDQ pin against the dense composite-current table, on the
/// simulation's points from the edge to `until`. Both the simulation and the table must reach it.
pub fn worst_difference(time: &[f64], into_pin: &[f64], dense: &Table, edge: f64, until: f64) -> Result<Worst> {
    if dense.is_empty() || dense.x.len() != dense.y.len() {
        fail!("the dense composite-current table is empty");
    }
    let peak = dense.max_abs();
    if !(peak.is_finite() && peak > 0.0) {
        fail!("the dense composite-current table is zero");
    }
    if time.len() != into_pin.len() {
        fail!("the simulation holds {} times and {} currents", time.len(), into_pin.len());
    }
    if time.is_empty() {
        fail!("the simulation holds no points");
    }
    if let Some(at) = time.iter().chain(into_pin).position(|v| !v.is_finite()) {
        fail!("the simulation holds a value that is not finite (entry {at})");
    }
    if time.windows(2).any(|pair| pair[1] < pair[0]) {
        fail!("the simulation's times run backwards");
    }
    if !(until.is_finite() && until > edge) {
        fail!("the check's window from {edge:e} s to {until:e} s is empty");
    }
    let table_end = edge + dense.x[dense.x.len() - 1];
    if table_end < until * (1.0 - 1e-12) {
        fail!("the dense table ends at {table_end:e} s, before the check's stop at {until:e} s");
    }
    let last = time[time.len() - 1];
    if last < until * (1.0 - 1e-12) {
        fail!("the simulation stops at {last:e} s, before the check's stop at {until:e} s");
    }

    // The simulation's own points and the dense table's: the playback steps at its vertices
    // only, so between them the simulation is read linearly at the table's points.
    let simulated = Table { x: time.to_vec(), y: into_pin.to_vec() };
    let at_own: Vec<(f64, f64)> =
        time.iter().zip(into_pin).filter(|&(&t, _)| t >= edge && t <= until).map(|(&t, &i)| (t, i)).collect();
    let counted = at_own.len();
    let at_table = dense.x.iter().map(|&x| edge + x).filter(|&t| t >= time[0] && t <= until).map(|t| (t, simulated.eval(t)));
    let mut worst: Option<Worst> = None;
    for (t, current) in at_own.into_iter().chain(at_table) {
        let difference = (current - dense.eval(t - edge)).abs();
        if worst.is_none_or(|w| difference > w.difference) {
            worst = Some(Worst { pct: 100.0 * difference / peak, at: t - edge, difference, peak });
        }
    }
    match worst {
        Some(worst) if counted >= 2 => Ok(worst),
        _ => fail!("the simulation has {counted} points between the edge at {edge:e} s and {until:e} s"),
    }
}

/// the dense table of the fixture that a written one stands for
pub fn dense_fixture(dense: &Model, direction: Direction, v_fixture: f64) -> Result<&EdgeTable> {
    let mut matching = dense.edges(direction).iter().filter(|edge| (edge.v_fixture - v_fixture).abs() < SAME_FIXTURE);
    let Some(edge) = matching.next() else {
        fail!("the dense model has no {} fixture at V_fixture {v_fixture} V", direction.name());
    };
    if matching.next().is_some() {
        fail!("the dense model has two {} fixtures at V_fixture {v_fixture} V", direction.name());
    }
    Ok(edge)
}

/// PWL pairs of a V-t table moved to the edge, holding its first value from 0 s
fn forced_items(voltage: &Table, edge: f64) -> Result<Vec<String>> {
    let mut pairs = Vec::with_capacity(voltage.len() + 1);
    if edge + voltage.x[0] > 0.0 {
        pairs.push((0.0, voltage.first()));
    }
    pairs.extend(voltage.x.iter().zip(&voltage.y).map(|(&t, &v)| (edge + t, v)));
    let times: Vec<f64> = pairs.iter().map(|(t, _)| deck::num(*t).parse::<f64>().unwrap_or(f64::NAN)).collect();
    if times.iter().any(|t| t.is_nan()) || times.first().is_none_or(|&t| t < 0.0) || times.windows(2).any(|pair| pair[1] <= pair[0]) {
        fail!("the V-t table moved to {edge:e} s does not give increasing PWL times");
    }
    Ok(pairs.iter().map(|(t, v)| format!("{} {}", deck::num(*t), deck::num(*v))).collect())
}

/// one deck of the check: the forced and the loaded playback of one fixture of one edge
#[derive(Debug, Clone, PartialEq)]
pub struct Part {
    /// its run folder, as rising_3
    pub name: String,
    pub deck: String,
    pub instances: Vec<Instance>,
    /// the end of its transient and of the window that is judged (s)
    pub stop: f64,
}

/// The deck of one edge at one fixture stops once the edge has settled at that fixture and
/// stayed settled for SETTLE_MARGIN, as the transient deck does, but never past the fixture's tables
/// or STOP. The time is the one that the deck reads.
pub fn deck_stop(model: &Model, direction: Direction, fixture: &EdgeTable, edge: f64) -> Result<f64> {
    let settled = edge + measure::table_settle_time(model, direction, fixture)? + SETTLE_MARGIN;
    let tables = edge + fixture.voltage.x[fixture.voltage.len() - 1].min(fixture.current.x[fixture.current.len() - 1]);
    let stop = settled.min(tables).min(STOP);
    deck::num(stop).parse::<f64>().map_err(|e| Error(format!("stop time {stop:e} s: {e}")))
}

/// A deck for every fixture of both edges. The decks of one edge share its playback
/// subcircuit text, and each deck runs until its own edge has settled (deck_stop).
pub fn decks(root: &Path, model: &Model, rising: &Solved, falling: &Solved, edge: f64) -> Result<Vec<Part>> {
    let directions = [Direction::Rising, Direction::Falling];
    for direction in directions {
        if model.edges(direction).is_empty() {
            fail!("the {} edge has no fixture table", direction.name());
        }
    }

    let template = deck::load_template(root, TEMPLATE)?;
    let vddq = model.header.vddq;
    let mut parts = Vec::new();
    for direction in directions {
        let name = format!("playback_{}", direction.name());
        let built = playback::build_solved(model, rising.clone(), falling.clone(), &[(edge, direction)], false, &name)?;
        for (index, fixture) in model.edges(direction).iter().enumerate() {
            let stop = deck_stop(model, direction, fixture, edge)?;
            let mut lines = String::new();
            let mut instances = Vec::new();
            for drive in Drive::ALL {
                let instance = Instance {
                    direction,
                    drive,
                    v_fixture: fixture.v_fixture,
                    tag: format!("{}_{}_{index}", drive.name(), direction.name()),
                };
                let tag = &instance.tag;
                let _ = writeln!(lines, "* {}", instance.name());
                let _ = writeln!(lines, "{} vddq_{tag} 0 dc {}", instance.supply(), deck::num(vddq));
                let _ = writeln!(lines, "x{tag} pad_{tag} vddq_{tag} 0 {name}");
                match drive {
                    Drive::Forced => {
                        let mut items = forced_items(&fixture.voltage, edge)?;
                        if let Some(last) = items.last_mut() {
                            last.push(')');
                        }
                        playback::card(&mut lines, &format!("vpad_{tag} pad_{tag} 0 pwl("), &items);
                    }
                    Drive::Loaded => {
                        let _ = writeln!(lines, "rfix_{tag} pad_{tag} fix_{tag} {}", deck::num(fixture.r_fixture));
                        let _ = writeln!(lines, "vfix_{tag} fix_{tag} 0 dc {}", deck::num(fixture.v_fixture));
                    }
                }
                instances.push(instance);
            }

            let vectors: Vec<String> = instances.iter().map(|i| format!("v(pad_{}) i({})", i.tag, i.supply())).collect();
            let values: BTreeMap<&str, String> = [
                ("buffer", model.header.buffer.clone()),
                ("corner", model.header.corner.clone()),
                ("fixture", format!("{} edge, V_fixture {:.3} V", direction.name(), fixture.v_fixture)),
                ("subcircuit", built.text.clone()),
                ("instances", lines.trim_end().to_string()),
                ("tstep", deck::num(playback::MAX_STEP)),
                ("tstop", deck::num(stop)),
                ("tmax", deck::num(playback::MAX_STEP)),
                ("point_stop", deck::point_stop(deck::MAX_POINTS)),
                ("point_check", deck::point_check(deck::MAX_POINTS)),
                ("vectors", vectors.join(" ")),
            ]
            .into_iter()
            .collect();
            let text = deck::fill(&template, &values, "templates/fixture_check.sp")?;
            parts.push(Part { name: format!("{}_{index}", direction.name()), deck: text, instances, stop });
        }
    }

    let names: Vec<String> = parts.iter().flat_map(|part| &part.instances).map(Instance::name).collect();
    for (index, name) in names.iter().enumerate() {
        if names[..index].contains(name) {
            fail!("two fixtures of the model give the figure name {name}");
        }
    }
    Ok(parts)
}

/// each instance's figure from the deck's transient, judged from the edge to `until`
pub fn judge(plots: &[Plot], instances: &[Instance], dense: &Model, edge: f64, until: f64) -> Result<Vec<Figure>> {
    if instances.is_empty() {
        fail!("the fixture check has no instances");
    }
    let tran = raw::find_plot(plots, "Transient Analysis", 0)?;
    let time = tran.real("time")?;
    let mut figures = Vec::with_capacity(instances.len());
    for instance in instances {
        let name = instance.name();
        let into_pin: Vec<f64> = tran.real(&format!("i({})", instance.supply()))?.iter().map(|i| -i).collect();
        let table = &dense_fixture(dense, instance.direction, instance.v_fixture)?.current;
        let worst = worst_difference(time, &into_pin, table, edge, until).map_err(|e| Error(format!("{name}: {e}")))?;
        figures.push(Figure { name, worst, bound: instance.drive.bound() });
    }
    Ok(figures)
}

/// The figures of every deck, in the decks' order, from the results of their runs. A deck that
/// failed or has no result fails the check.
pub fn judge_runs(parts: &[Part], results: &[Result<Finished>], dense: &Model, edge: f64) -> Result<Vec<Figure>> {
    if parts.is_empty() {
        fail!("the fixture check has no decks");
    }
    if results.len() != parts.len() {
        fail!("the fixture check has {} results for its {} decks", results.len(), parts.len());
    }
    let mut figures = Vec::new();
    let mut failures = Vec::new();
    for (part, result) in parts.iter().zip(results) {
        let finished = match result {
            Ok(finished) => finished,
            Err(e) => {
                failures.push(e.0.clone());
                continue;
            }
        };
        let judged = raw::read_raw_file(&finished.folder.join(RAW)).and_then(|plots| judge(&plots, &part.instances, dense, edge, part.stop));
        match judged {
            Ok(part_figures) => figures.extend(part_figures),
            Err(e) => failures.push(format!("{}: {e}", part.name)),
        }
    }
    if !failures.is_empty() {
        fail!("{}", failures.join("\n"));
    }
    Ok(figures)
}

pub fn run_folder(root: &Path, corner: &str, buffer: &str) -> PathBuf {
    pool::run_folder(root, &[corner, buffer, "fixture_check"])
}

/// The decks of the written model and their jobs, each in a subfolder of `folder`, which is
/// emptied first.
pub fn prepare(folder: &Path, root: &Path, written: &Model, rising: &Solved, falling: &Solved) -> Result<(Vec<Part>, Vec<Job>)> {
    let header = &written.header;
    let parts = decks(root, written, rising, falling, FIXTURE_DELAY)?;

    // a grid of another step leaves other fixtures' folders behind
    if folder.exists() {
        files::remove_dir_all(folder)?;
    }
    let jobs: Vec<Job> = parts
        .iter()
        .map(|part| Job {
            name: format!("{}/{}/fixture_check/{}", header.corner, header.buffer, part.name),
            folder: folder.join(&part.name),
            deck: part.deck.clone(),
        })
        .collect();
    Ok((parts, jobs))
}

/// Judges the decks' results against the dense model and keeps the figures in `folder` as
/// figures.txt.
pub fn finish(folder: &Path, parts: &[Part], results: &[Result<Finished>], dense: &Model) -> Result<Vec<Figure>> {
    let figures = judge_runs(parts, results, dense, FIXTURE_DELAY)?;
    files::create_dir_all(folder)?;
    files::write(&folder.join("figures.txt"), lines(&figures))?;
    Ok(figures)
}

/// Runs the decks of the written model in subfolders of `folder`, `workers` at a time, through
/// `run`, a plain ngspice run or the cache, and judges them against the dense model. The
/// figures are kept in `folder` as figures.txt.
#[allow(clippy::too_many_arguments)]
pub fn check_in<F>(
    folder: &Path,
    root: &Path,
    written: &Model,
    rising: &Solved,
    falling: &Solved,
    dense: &Model,
    workers: usize,
    run: F,
) -> Result<Vec<Figure>>
where
    F: Fn(&Job) -> Result<Finished> + Sync,
{
    let (parts, jobs) = prepare(folder, root, written, rising, falling)?;
    let results = pool::run_with(jobs, workers, |_, job| run(job));
    finish(folder, &parts, &results, dense)
}

/// report lines: each figure, and the time after the edge where it was taken
pub fn lines(figures: &[Figure]) -> String {
    let mut out = String::new();
    for figure in figures {
        let _ = writeln!(out, "{}_pct = {:.6}", figure.name, figure.worst.pct);
        let _ = writeln!(out, "{}_at_ps = {:.3}", figure.name, figure.worst.at * 1e12);
    }
    out
}

/// one line for each figure past its bound
pub fn misses(figures: &[Figure]) -> Vec<String> {
    figures
        .iter()
        .filter(|figure| figure.missed())
        .map(|figure| {
            let worst = &figure.worst;
            format!(
                "{} = {:.4} % (bound {} %): {:.4e} A off the {:.4e} A peak, {:.1} ps after the edge",
                figure.name,
                worst.pct,
                figure.bound,
                worst.difference,
                worst.peak,
                worst.at * 1e12
            )
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::Ramp;

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    /// the end of the dense table after an edge at 1 ns
    const UNTIL: f64 = 2.0 * NS;

    fn table(x: &[f64], y: &[f64]) -> Table {
        Table::new(x.to_vec(), y.to_vec()).unwrap()
    }

    /// 2 mA peak over 1 ns, sampled every 10 ps after an edge at 1 ns
    fn dense() -> Table {
        table(&[0.0, 0.5 * NS, 1.0 * NS], &[0.0, 2e-3, 1e-3])
    }

    fn samples(offset: f64) -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=200).map(|k| k as f64 * 10.0 * PS).collect();
        let current = time.iter().map(|&t| dense().eval(t - 1.0 * NS) + offset).collect();
        (time, current)
    }

    fn figure(drive: Drive, pct: f64) -> Figure {
        Figure { name: drive.name().into(), worst: Worst { pct, at: 0.0, difference: 0.0, peak: 1.0 }, bound: drive.bound() }
    }

    #[test]
    fn a_case_just_past_each_bound_misses() {
        for drive in Drive::ALL {
            let bound = drive.bound();
            assert!(!figure(drive, bound * 0.999).missed(), "{}", drive.name());
            assert!(!figure(drive, bound).missed(), "{}", drive.name());
            assert!(figure(drive, bound * 1.001).missed(), "{}", drive.name());
            assert!(figure(drive, f64::NAN).missed(), "{}", drive.name());
        }

        // 0.502 % and 5.02 % of the 2 mA peak, off by a constant
        for (offset, forced, loaded) in [(0.01004e-3, true, false), (0.00996e-3, false, false), (0.1004e-3, true, true), (0.0996e-3, true, false)] {
            let (time, current) = samples(offset);
            let worst = worst_difference(&time, &current, &dense(), 1.0 * NS, UNTIL).unwrap();
            assert!((worst.pct - 100.0 * offset / 2e-3).abs() < 1e-9, "{}", worst.pct);
            let judged = |drive: Drive| Figure { name: String::new(), worst, bound: drive.bound() }.missed();
            assert_eq!(judged(Drive::Forced), forced, "{offset}");
            assert_eq!(judged(Drive::Loaded), loaded, "{offset}");
        }
    }

    #[test]
    fn the_worst_is_picked_in_both_orders() {
        let (time, exact) = samples(0.0);
        let (early, late) = (130, 170);
        for (first, second) in [(3e-5, 5e-5), (5e-5, 3e-5)] {
            let mut current = exact.clone();
            current[early] += first;
            current[late] -= second;
            let worst = worst_difference(&time, &current, &dense(), 1.0 * NS, UNTIL).unwrap();
            let (index, size) = if first > second { (early, first) } else { (late, second) };
            assert!((worst.difference - size).abs() < 1e-12);
            assert!((worst.at - (time[index] - 1.0 * NS)).abs() < 1e-18);
            assert!((worst.pct - 100.0 * size / 2e-3).abs() < 1e-9);
        }
    }

    #[test]
    fn the_table_is_read_between_sparse_simulation_points() {
        // the simulation has points every 200 ps only, 0.2 mA low at 0.6 ns
        let time: Vec<f64> = (0..=15).map(|k| k as f64 * 200.0 * PS).collect();
        let current: Vec<f64> =
            time.iter().map(|&t| dense().eval(t - 1.0 * NS) - if (t - 1.6 * NS).abs() < 1.0 * PS { 0.2e-3 } else { 0.0 }).collect();
        let worst = worst_difference(&time, &current, &dense(), 1.0 * NS, UNTIL).unwrap();
        // the table's 2 mA peak at 0.5 ns lies between 1.6 and 1.6 mA at 0.4 and 0.6 ns
        assert!((worst.at - 0.5 * NS).abs() < 1e-18, "{}", worst.at);
        assert!((worst.difference - 0.4e-3).abs() < 1e-12, "{}", worst.difference);
    }

    #[test]
    fn points_after_the_window_are_not_counted() {
        let (time, exact) = samples(0.0);
        let late = time.iter().position(|&t| t >= 1.8 * NS).unwrap();
        let mut current = exact.clone();
        current[late] += 1e-3;
        assert!(worst_difference(&time, &current, &dense(), 1.0 * NS, 1.5 * NS).unwrap().pct < 1e-9);
        assert!((worst_difference(&time, &current, &dense(), 1.0 * NS, UNTIL).unwrap().pct - 50.0).abs() < 1e-9);

        // a window past the table's end or empty
        let err = worst_difference(&time, &exact, &dense(), 1.0 * NS, UNTIL + PS).unwrap_err().0;
        assert!(err.contains("dense table ends"), "{err}");
        assert!(worst_difference(&time, &exact, &dense(), 1.0 * NS, 1.0 * NS).is_err());
        assert!(worst_difference(&time, &exact, &dense(), 1.0 * NS, f64::NAN).is_err());
    }

    #[test]
    fn each_deck_stops_once_its_edge_has_settled() {
        let model = crate::solve::tests::sound_model(1.0);
        let edge = 1.0 * NS;
        for direction in [Direction::Rising, Direction::Falling] {
            for fixture in model.edges(direction) {
                let settle = measure::table_settle_time(&model, direction, fixture).unwrap();
                let stop = deck_stop(&model, direction, fixture, edge).unwrap();
                assert!(settle > 0.3 * NS && settle < 0.6 * NS, "{settle:e}");
                assert!((stop - (edge + settle + SETTLE_MARGIN)).abs() < 1e-18, "{stop:e}");
                assert_eq!(deck::num(stop).parse::<f64>().unwrap(), stop);
            }
        }

        // never past the fixture's tables or STOP
        let fixture = &model.rising[0];
        let settle = measure::table_settle_time(&model, Direction::Rising, fixture).unwrap();
        let mut short = model.clone();
        let keep = fixture.voltage.x.iter().filter(|&&t| t <= settle + 0.1 * NS).count();
        let fixture_of_short = &mut short.rising[0];
        for table in [&mut fixture_of_short.voltage, &mut fixture_of_short.current] {
            table.x.truncate(keep);
            table.y.truncate(keep);
        }
        let end = short.rising[0].voltage.x[keep - 1];
        assert_eq!(deck_stop(&short, Direction::Rising, &short.rising[0], edge).unwrap(), edge + end);
        assert_eq!(deck_stop(&model, Direction::Rising, fixture, STOP - 0.5 * NS).unwrap(), STOP);

        // a table that ends before its edge has settled
        let keep = fixture.voltage.x.iter().filter(|&&t| t <= 0.3 * NS).count();
        short.rising[0].voltage.x.truncate(keep);
        short.rising[0].voltage.y.truncate(keep);
        let err = deck_stop(&short, Direction::Rising, &short.rising[0], edge).unwrap_err().0;
        assert!(err.contains("rising edge at V_fixture 0") && err.contains("not settled"), "{err}");
    }

    #[test]
    fn points_before_the_edge_are_not_counted() {
        let (time, mut current) = samples(0.0);
        current[10] += 1.0;
        let worst = worst_difference(&time, &current, &dense(), 1.0 * NS, UNTIL).unwrap();
        assert!(worst.pct < 1e-9);
    }

    #[test]
    fn an_empty_or_zero_table_fails() {
        let (time, current) = samples(0.0);
        let zero = table(&[0.0, 1.0 * NS], &[0.0, 0.0]);
        assert!(worst_difference(&time, &current, &zero, 1.0 * NS, UNTIL).unwrap_err().0.contains("zero"));
        let empty = Table { x: vec![], y: vec![] };
        assert!(worst_difference(&time, &current, &empty, 1.0 * NS, UNTIL).unwrap_err().0.contains("empty"));
    }

    #[test]
    fn a_short_or_broken_simulation_fails() {
        let (time, current) = samples(0.0);
        let cut = time.len() - 5;
        let err = worst_difference(&time[..cut], &current[..cut], &dense(), 1.0 * NS, UNTIL).unwrap_err().0;
        assert!(err.contains("stops"), "{err}");
        assert!(worst_difference(&time, &current[1..], &dense(), 1.0 * NS, UNTIL).is_err());
        assert!(worst_difference(&[], &[], &dense(), 1.0 * NS, UNTIL).is_err());
        let mut garbled = current.clone();
        garbled[150] = f64::NAN;
        assert!(worst_difference(&time, &garbled, &dense(), 1.0 * NS, UNTIL).is_err());
        let mut backwards = time.clone();
        backwards.swap(120, 121);
        assert!(worst_difference(&backwards, &current, &dense(), 1.0 * NS, UNTIL).is_err());
        // one point inside the window
        let err = worst_difference(&[0.0, 2.0 * NS, 2.5 * NS], &[0.0, 1e-3, 1e-3], &dense(), 2.2 * NS, 2.5 * NS).unwrap_err().0;
        assert!(err.contains("1 points"), "{err}");
    }

    fn edge(v_fixture: f64, current: Table) -> EdgeTable {
        EdgeTable { r_fixture: 50.0, v_fixture, voltage: table(&[0.0, 1.0 * NS], &[0.0, 1.0]), current }
    }

    fn dense_model() -> Model {
        let flat = table(&[-1.8, 3.6], &[0.0, 0.0]);
        Model {
            header: crate::solve::tests::header(1.8),
            pulldown: flat.clone(),
            pullup: flat.clone(),
            gnd_clamp: flat.clone(),
            power_clamp: flat,
            c_comp_pullup: 1e-15,
            c_comp_pulldown: 1e-15,
            ramp: Ramp { dv_rise: 0.6, dt_rise: 1e-10, dv_fall: 0.6, dt_fall: 1e-10, r_load: 50.0 },
            rising: vec![edge(0.0, dense()), edge(1.8, dense())],
            falling: vec![edge(0.0, dense()), edge(1.8, dense())],
        }
    }

    fn instances() -> Vec<Instance> {
        let mut out = Vec::new();
        for direction in [Direction::Rising, Direction::Falling] {
            for (index, v_fixture) in [0.0, 1.8].into_iter().enumerate() {
                for drive in Drive::ALL {
                    out.push(Instance { direction, drive, v_fixture, tag: format!("{}_{}_{index}", drive.name(), direction.name()) });
                }
            }
        }
        out
    }

    /// an ngspice binary raw file of one real transient plot
    fn raw_bytes(vectors: &[(String, Vec<f64>)]) -> Vec<u8> {
        let points = vectors[0].1.len();
        let mut text = format!(
            "Title: check\nDate: now\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {}\nNo. Points: {points}\nVariables:\n",
            vectors.len()
        );
        for (index, (name, _)) in vectors.iter().enumerate() {
            let kind = if index == 0 { "time" } else if name.starts_with("i(") { "current" } else { "voltage" };
            text.push_str(&format!("\t{index}\t{name}\t{kind}\n"));
        }
        text.push_str("Binary:\n");
        let mut bytes = text.into_bytes();
        for point in 0..points {
            for (_, values) in vectors {
                bytes.extend(values[point].to_le_bytes());
            }
        }
        bytes
    }

    /// every instance on the dense table, the one named off by `offset` A
    fn vectors(offset_of: &str, offset: f64) -> Vec<(String, Vec<f64>)> {
        vectors_of(&instances(), offset_of, offset)
    }

    fn vectors_of(instances: &[Instance], offset_of: &str, offset: f64) -> Vec<(String, Vec<f64>)> {
        let (time, exact) = samples(0.0);
        let mut vectors = vec![("time".to_string(), time)];
        for instance in instances {
            let shift = if instance.tag == offset_of { offset } else { 0.0 };
            vectors.push((format!("v(pad_{})", instance.tag), vec![0.0; exact.len()]));
            vectors.push((format!("i({})", instance.supply()), exact.iter().map(|i| -(i + shift)).collect()));
        }
        vectors
    }

    #[test]
    fn a_raw_file_is_judged_by_instance() {
        let plots = raw::read_raw(&raw_bytes(&vectors("forced_falling_1", 0.2e-3))).unwrap();
        let figures = judge(&plots, &instances(), &dense_model(), 1.0 * NS, UNTIL).unwrap();
        assert_eq!(figures.len(), 8);
        let missed: Vec<&str> = figures.iter().filter(|f| f.missed()).map(|f| f.name.as_str()).collect();
        assert_eq!(missed, ["composite_forced_falling_vfix1.80"]);
        assert!((figures[6].worst.pct - 10.0).abs() < 1e-9);
        let text = lines(&figures);
        assert!(text.contains("composite_forced_falling_vfix1.80_pct = 10.000000\n"), "{text}");
        assert!(text.contains("composite_loaded_rising_vfix0.00_pct = 0.000000\n"), "{text}");
        assert_eq!(misses(&figures).len(), 1);
        assert!(misses(&figures)[0].contains("bound 0.5 %"));
    }

    #[test]
    fn a_missing_vector_or_a_garbled_or_short_raw_file_fails() {
        let mut missing = vectors("", 0.0);
        missing.retain(|(name, _)| name != "i(vdd_loaded_rising_1)");
        let plots = raw::read_raw(&raw_bytes(&missing)).unwrap();
        let err = judge(&plots, &instances(), &dense_model(), 1.0 * NS, UNTIL).unwrap_err().0;
        assert!(err.contains("vdd_loaded_rising_1"), "{err}");

        let bytes = raw_bytes(&vectors("", 0.0));
        assert!(raw::read_raw(&bytes[..bytes.len() - 4]).is_err());
        let header_end = bytes.windows(7).position(|w| w == b"Binary:").unwrap();
        let garbled = String::from_utf8_lossy(&bytes[..header_end]).replace("Flags: real", "Flags: rael");
        let mut changed = garbled.into_bytes();
        changed.extend(&bytes[header_end..]);
        assert!(raw::read_raw(&changed).is_err());

        // a run that stopped early is whole as a file but short of the table's end
        let short: Vec<(String, Vec<f64>)> = vectors("", 0.0).into_iter().map(|(n, v)| (n, v[..150].to_vec())).collect();
        let plots = raw::read_raw(&raw_bytes(&short)).unwrap();
        assert!(judge(&plots, &instances(), &dense_model(), 1.0 * NS, UNTIL).unwrap_err().0.contains("stops"));
        assert!(judge(&plots, &[], &dense_model(), 1.0 * NS, UNTIL).is_err());
    }

    #[test]
    fn a_fixture_without_its_dense_table_fails() {
        let plots = raw::read_raw(&raw_bytes(&vectors("", 0.0))).unwrap();
        let mut dense = dense_model();
        dense.falling[1].v_fixture = 1.7;
        let err = judge(&plots, &instances(), &dense, 1.0 * NS, UNTIL).unwrap_err().0;
        assert!(err.contains("no falling fixture"), "{err}");
        dense.falling[1].v_fixture = 0.0;
        assert!(judge(&plots, &instances(), &dense, 1.0 * NS, UNTIL).unwrap_err().0.contains("two falling"));
    }

    #[test]
    fn forced_source_holds_then_plays_the_table() {
        let voltage = table(&[0.0, 0.25 * NS, 11.0 * NS], &[1.8, 0.9, 0.8]);
        let items = forced_items(&voltage, 1.0 * NS).unwrap();
        assert_eq!(items.len(), 4);
        assert_eq!(items[0], format!("{} {}", deck::num(0.0), deck::num(1.8)));
        assert_eq!(items[2], format!("{} {}", deck::num(1.25 * NS), deck::num(0.9)));
        let crowded = table(&[0.0, 1e-22], &[0.0, 1.0]);
        assert!(forced_items(&crowded, 1.0 * NS).is_err());
    }

    /// the instances as the decks hold them, forced then loaded of one fixture
    fn parts() -> Vec<Part> {
        instances()
            .chunks(2)
            .map(|pair| Part {
                name: pair[0].tag.strip_prefix("forced_").unwrap().to_string(),
                deck: String::new(),
                instances: pair.to_vec(),
                stop: UNTIL,
            })
            .collect()
    }

    /// each part's raw file in its own folder under `base`, the instance `offset_of` off by `offset` A
    fn part_runs(base: &Path, parts: &[Part], offset_of: &str, offset: f64) -> Vec<Result<Finished>> {
        parts
            .iter()
            .map(|part| {
                let folder = base.join(&part.name);
                std::fs::create_dir_all(&folder).unwrap();
                std::fs::write(folder.join(RAW), raw_bytes(&vectors_of(&part.instances, offset_of, offset))).unwrap();
                Ok(Finished { name: part.name.clone(), folder, log: String::new(), cached: false, cpu: None })
            })
            .collect()
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("padtab-fixture-check-{name}-{}", std::process::id()));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        folder
    }

    #[test]
    fn every_instance_of_every_deck_is_judged() {
        let base = scratch("judged");
        let parts = parts();
        assert_eq!(parts.len(), 4);
        let results = part_runs(&base, &parts, "loaded_falling_0", 0.12e-3);
        let figures = judge_runs(&parts, &results, &dense_model(), 1.0 * NS).unwrap();
        let names: Vec<String> = figures.iter().map(|f| f.name.clone()).collect();
        let expected: Vec<String> = instances().iter().map(Instance::name).collect();
        assert_eq!(names, expected);
        let missed: Vec<&str> = figures.iter().filter(|f| f.missed()).map(|f| f.name.as_str()).collect();
        assert_eq!(missed, ["composite_loaded_falling_vfix0.00"]);
        assert!((figures[5].worst.pct - 6.0).abs() < 1e-9);
        assert!(figures.iter().enumerate().all(|(index, f)| index == 5 || f.worst.pct < 1e-9));

        // the same offset in the other deck of that edge
        let results = part_runs(&base, &parts, "forced_falling_1", 0.12e-3);
        let figures = judge_runs(&parts, &results, &dense_model(), 1.0 * NS).unwrap();
        let missed: Vec<&str> = figures.iter().filter(|f| f.missed()).map(|f| f.name.as_str()).collect();
        assert_eq!(missed, ["composite_forced_falling_vfix1.80"]);
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn a_missing_deck_result_or_vector_fails() {
        let base = scratch("missing");
        let parts = parts();
        let dense = dense_model();
        let results = part_runs(&base, &parts, "", 0.0);
        judge_runs(&parts, &results, &dense, 1.0 * NS).unwrap();

        let err = judge_runs(&parts, &results[..3], &dense, 1.0 * NS).unwrap_err().0;
        assert!(err.contains("3 results for its 4 decks"), "{err}");
        assert!(judge_runs(&parts[..3], &results, &dense, 1.0 * NS).is_err());
        assert!(judge_runs(&[], &[], &dense, 1.0 * NS).is_err());

        // failed runs, each one named
        let mut failed = part_runs(&base, &parts, "", 0.0);
        failed[1] = Err(Error("tt_025C/buf_svt/fixture_check/rising_1: ngspice exited with 1".into()));
        failed[3] = Err(Error("tt_025C/buf_svt/fixture_check/falling_1: ngspice exited with 1".into()));
        let err = judge_runs(&parts, &failed, &dense, 1.0 * NS).unwrap_err().0;
        assert!(err.contains("rising_1: ngspice") && err.contains("falling_1: ngspice"), "{err}");

        // a deck's raw file gone
        let results = part_runs(&base, &parts, "", 0.0);
        std::fs::remove_file(base.join("falling_0").join(RAW)).unwrap();
        let err = judge_runs(&parts, &results, &dense, 1.0 * NS).unwrap_err().0;
        assert!(err.starts_with("falling_0: "), "{err}");

        // a deck's raw file without one vector, and one holding another deck's vectors
        let results = part_runs(&base, &parts, "", 0.0);
        let mut missing = vectors_of(&parts[1].instances, "", 0.0);
        missing.retain(|(name, _)| name != "i(vdd_loaded_rising_1)");
        std::fs::write(base.join("rising_1").join(RAW), raw_bytes(&missing)).unwrap();
        let err = judge_runs(&parts, &results, &dense, 1.0 * NS).unwrap_err().0;
        assert!(err.contains("rising_1") && err.contains("vdd_loaded_rising_1"), "{err}");
        std::fs::write(base.join("rising_1").join(RAW), raw_bytes(&vectors_of(&parts[0].instances, "", 0.0))).unwrap();
        assert!(judge_runs(&parts, &results, &dense, 1.0 * NS).is_err());

        // a garbled raw file
        let results = part_runs(&base, &parts, "", 0.0);
        let bytes = raw_bytes(&vectors_of(&parts[2].instances, "", 0.0));
        std::fs::write(base.join("falling_0").join(RAW), &bytes[..bytes.len() - 4]).unwrap();
        assert!(judge_runs(&parts, &results, &dense, 1.0 * NS).unwrap_err().0.contains("falling_0"));
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn decks_force_and_load_each_fixture() {
        let model = crate::solve::tests::sound_model(1.0);
        let rising = crate::solve::solve_edge(&model, Direction::Rising).unwrap();
        let falling = crate::solve::solve_edge(&model, Direction::Falling).unwrap();
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let parts = decks(root, &model, &rising, &falling, 1.0 * NS).unwrap();
        let names: Vec<&str> = parts.iter().map(|part| part.name.as_str()).collect();
        assert_eq!(names, ["rising_0", "rising_1", "falling_0", "falling_1"]);

        // one subcircuit text an edge, the same in each of its decks
        let subcircuit = |text: &str, direction: Direction| -> Option<String> {
            let head = format!(".subckt playback_{} ", direction.name());
            let start = text.find(&head)?;
            let end = start + text[start..].find(".ends")?;
            Some(text[start..end].to_string())
        };
        for part in &parts {
            let direction = part.instances[0].direction;
            let other = if direction == Direction::Rising { Direction::Falling } else { Direction::Rising };
            assert_eq!(part.instances.iter().map(|i| i.drive).collect::<Vec<_>>(), Drive::ALL);
            assert!(part.instances.iter().all(|i| i.direction == direction && i.v_fixture == part.instances[0].v_fixture));
            assert_eq!(subcircuit(&part.deck, direction), subcircuit(&parts[if direction == Direction::Rising { 0 } else { 2 }].deck, direction));
            assert!(subcircuit(&part.deck, direction).is_some() && subcircuit(&part.deck, other).is_none(), "{}", part.name);
            assert_eq!(part.deck.matches(".subckt").count(), 1);
            assert!(part.deck.lines().all(|line| line.len() <= playback::MAX_LINE || line.starts_with("write ")));
            let fixture = model.edges(direction).iter().find(|e| e.v_fixture == part.instances[0].v_fixture).unwrap();
            assert_eq!(part.stop, deck_stop(&model, direction, fixture, 1.0 * NS).unwrap());
            let tran = part.deck.lines().find(|line| line.starts_with("tran ")).unwrap();
            assert_eq!(tran.split_whitespace().nth(2), Some(deck::num(part.stop).as_str()), "{tran}");
        }

        let _lock = pool::ngspice_test_lock();
        let folder = scratch("decks");
        let jobs: Vec<Job> =
            parts.iter().map(|part| Job { name: part.name.clone(), folder: folder.join(&part.name), deck: part.deck.clone() }).collect();
        let results = pool::run_with(jobs, 2, |_, job| pool::run_one(job, None));
        for (part, result) in parts.iter().zip(&results) {
            let finished = result.as_ref().unwrap();
            let plots = raw::read_raw_file(&finished.folder.join(RAW)).unwrap();
            let tran = raw::find_plot(&plots, "Transient Analysis", 0).unwrap();
            let time = tran.real("time").unwrap();
            for instance in &part.instances {
                let fixture = model.edges(instance.direction).iter().find(|e| e.v_fixture == instance.v_fixture).unwrap();
                let pad = tran.real(&format!("v(pad_{})", instance.tag)).unwrap();
                let settled = match instance.direction {
                    Direction::Rising => crate::solve::dc_level(&model, 1.0, 0.0, 50.0, instance.v_fixture),
                    Direction::Falling => crate::solve::dc_level(&model, 0.0, 1.0, 50.0, instance.v_fixture),
                }
                .unwrap();
                assert!((pad[pad.len() - 1] - settled).abs() < 1e-3, "{}", instance.tag);
                if instance.drive == Drive::Forced {
                    for (&t, &v) in time.iter().zip(pad) {
                        assert!((v - fixture.voltage.eval(t - 1.0 * NS)).abs() < 1e-6, "{} at {t:e} s", instance.tag);
                    }
                }
            }
        }
        let figures = judge_runs(&parts, &results, &model, 1.0 * NS).unwrap();
        assert_eq!(figures.len(), 8);
        assert!(figures.iter().all(|f| f.worst.pct.is_finite()));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
