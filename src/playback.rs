use std::fmt::Write;

use crate::extract::INPUT_RAMP;
use crate::fail;
use crate::files;
use crate::model::{Direction, Error, Model, Result, Table};
use crate::solve::{Solved, solve_edge};
use crate::ibis::Budgets;
use crate::model::EdgeTable;
use crate::superpose::{FixtureTerm, HOLD_GAP, Term, composite_term, superposed_coefficients};
use crate::vertices::{self, Signal};

const UNITS: &str = "V, A, s, F, ohm";
const EXTRAPOLATION_NOTE: &str =
    "* The temperature lies outside -40 to 125 C, so the model is an extrapolation.";
pub(crate) const MAX_LINE: usize = 80;
const MAX_NAME: usize = 40;
const DIGITS: usize = 7;
/// an f64 written with this many significant digits reads back exactly
const EXACT_DIGITS: usize = 17;

// ngspice's B-source pwl() extends its end segments linearly, so every I-V table gets a
// flat segment out to this far beyond each end, which makes the table hold its end values.
const HOLD_MARGIN: f64 = 100.0;

/// keeps the ku, kd and held-weight nodes defined for every analysis
const WEIGHT_RESISTANCE: f64 = 1e9;

// A fixture pair's weight follows its hold node through 1 ohm into 1 pF, so the hold node
// lags the weight by 1 ps and keeps the last value while the pair's trajectories are too
// close to divide by.
const HOLD_RESISTANCE: f64 = 1.0;
const HOLD_CAPACITANCE: f64 = 1e-12;

/// Maximum step of the fixture check's playback decks. Every vertex of every source is a
/// breakpoint, so no step spans a bend of a source, and this only bounds the steps in an edge's
/// settled tail. Into a fixture's 50 ohm the figures did not move from 1 to 100 ps (doc/method.md,
/// The playback's cost); on the open line they did, and the bench plays at load::PLAYBACK_STEP.
pub const MAX_STEP: f64 = 20e-12;

/// Share of each table budget that the shared vertex times may spend, so that a written
/// table's own error and the playback's resampling of it stay within the budget together.
pub const RESAMPLE_SHARE: f64 = 0.5;

/// share of the composite-current budget that ku's resampling may spend in the pullup's draw
pub const DRAW_SHARE: f64 = 0.25;

/// Beyond the outermost trajectory the term goes on along the [Pullup] table with the pullup
/// share of the outermost pair, which is held to 0 up to this much of the table.
const SHARE_LIMIT: f64 = 1.1;

/// A pair whose pullup currents at their pads differ by less than this share of the largest
/// [Pullup] current between the rails gives no share, and the term is held there.
const SHARE_FLOOR: f64 = 0.01;

#[derive(Debug, Clone, PartialEq)]
pub struct Playback {
    pub text: String,
    pub rising: Solved,
    pub falling: Solved,
    /// the composite-current term as played, on the shared vertex times
    pub term: Term,
    pub resampled: Resampled,
}

/// How the composite current is superposed. `Both` carries the refined sum on VDDQ and, on a
/// fourth pin VDDQ_PLAIN, the plain sum less the refined one, so that one instance gives both
/// supply currents: the plain one is I(VDDQ) + I(VDDQ_PLAIN).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Superposition {
    Refined,
    Plain,
    Both,
}

/// the worst error that the shared vertex times put on each kind of table, in the units of
/// its budget: I-V current (mA, as ku or kd times the largest table current), V-t (% of the
/// edge's swing) and composite current (% of the edge's table peak, the term's error and
/// ku's in the pullup's draw added)
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resampled {
    pub iv_ma: f64,
    pub vt_pct: f64,
    pub it_pct: f64,
    pub vertices: usize,
}

/// Writes the ngspice playback subcircuit of a model read back from its IBIS file, for the
/// input edges given as start time and direction.
pub fn build(
    model: &Model,
    edges: &[(f64, Direction)],
    plain: bool,
    name: &str,
) -> Result<Playback> {
    let rising = solve_edge(model, Direction::Rising)?;
    let falling = solve_edge(model, Direction::Falling)?;
    build_solved(model, rising, falling, edges, plain, name)
}

/// the same as `build`, for a caller that has solved both edges of this model already
pub fn build_solved(
    model: &Model,
    rising: Solved,
    falling: Solved,
    edges: &[(f64, Direction)],
    plain: bool,
    name: &str,
) -> Result<Playback> {
    let superposition = if plain { Superposition::Plain } else { Superposition::Refined };
    assemble(model, rising, falling, edges, superposition, name)
}

/// the refined playback with the plain sum's difference on a fourth pin
pub fn build_both(model: &Model, rising: Solved, falling: Solved, edges: &[(f64, Direction)], name: &str) -> Result<Playback> {
    assemble(model, rising, falling, edges, Superposition::Both, name)
}

fn assemble(
    model: &Model,
    rising: Solved,
    falling: Solved,
    edges: &[(f64, Direction)],
    superposition: Superposition,
    name: &str,
) -> Result<Playback> {
    check_name(name)?;
    let Some(&(first, _)) = edges.first() else {
        fail!("playback {name} asked for with no input edges");
    };
    if !(first.is_finite() && first >= 0.0) {
        fail!("playback {name}: the first input edge is at t = {first} s, not at or after 0 s");
    }
    // the tables hold edges whose input ramp has ended before the next one starts
    if let Some(pair) = edges.windows(2).find(|pair| pair[1].0 - pair[0].0 < INPUT_RAMP) {
        fail!(
            "playback {name}: the input edge at {:e} s starts before the ramp of the edge at {:e} s has ended ({} ps)",
            pair[1].0,
            pair[0].0,
            INPUT_RAMP * 1e12
        );
    }

    // coefficients and composite-current term
    let (ku, kd) = superposed_coefficients(&rising, &falling, edges)?;
    let plain = superposition == Superposition::Plain;
    let exact = composite_term(model, &rising, &falling, edges, plain)?;
    let difference = match superposition {
        Superposition::Both => Some(plain_difference(model, &rising, &falling, edges, &exact)?),
        _ => None,
    };
    let (ku, kd, term, resampled) = share_vertices(model, edges, &ku, &kd, &exact)?;
    // the continuation beyond the outermost trajectories is that of the refined sum in every
    // case, so that the plain playback is the refined one with the plain sum's terms
    let beyond = if plain {
        let refined = composite_term(model, &rising, &falling, edges, false)?;
        let (ku, _, refined, _) = share_vertices(model, edges, &ku, &kd, &refined)?;
        beyond(model, edges, &ku, &refined)?
    } else {
        beyond(model, edges, &ku, &term)?
    };

    let text = render(model, edges, superposition, name, &ku, &kd, &term, &beyond, difference.as_ref())?;
    Ok(Playback {
        text,
        rising,
        falling,
        term,
        resampled,
    })
}

/// the edge whose window holds time t: the last edge at or before it, else the first
fn edge_at(edges: &[(f64, Direction)], t: f64) -> Direction {
    let index = edges.partition_point(|&(time, _)| time <= t);
    edges[index.saturating_sub(1)].1
}

/// largest abs(I) of an I-V table where its voltage lies between 0 and VDDQ
fn largest_current(table: &Table, vddq: f64) -> f64 {
    let ends = [table.eval(0.0).abs(), table.eval(vddq).abs()];
    table
        .x
        .iter()
        .zip(&table.y)
        .filter(|&(&v, _)| (0.0..=vddq).contains(&v))
        .map(|(_, i)| i.abs())
        .chain(ends)
        .fold(0.0, f64::max)
}

/// the written table of one edge at one fixture
fn edge_table(model: &Model, direction: Direction, v_fixture: f64) -> Result<&EdgeTable> {
    match model.edges(direction).iter().find(|edge| edge.v_fixture == v_fixture) {
        Some(edge) => Ok(edge),
        None => fail!("the {} edge has no table at V_fixture {v_fixture} V", direction.name()),
    }
}

/// 0 for a rising edge in force at time t, 1 for a falling one, to index swings and peaks
fn in_force(edges: &[(f64, Direction)], t: f64) -> usize {
    usize::from(edge_at(edges, t) == Direction::Falling)
}

/// the swing and the peak current of each fixture's tables, rising then falling
#[allow(clippy::type_complexity)]
fn swings_and_peaks(model: &Model, term: &Term) -> Result<(Vec<[f64; 2]>, Vec<[f64; 2]>)> {
    let mut swings = Vec::with_capacity(term.fixtures.len());
    let mut peaks = Vec::with_capacity(term.fixtures.len());
    for fixture in &term.fixtures {
        let tables = [Direction::Rising, Direction::Falling].map(|direction| edge_table(model, direction, fixture.v_fixture));
        let [rising, falling] = [tables[0].clone()?, tables[1].clone()?];
        swings.push([rising, falling].map(|table| (table.voltage.last() - table.voltage.first()).abs()));
        peaks.push([rising, falling].map(|table| table.current.max_abs()));
    }
    Ok((swings, peaks))
}

/// How the term goes on beyond the outermost trajectory on the side that the pad comes from
/// after an unfinished edge before: above the highest one while a rising edge is in force,
/// below the lowest one while a falling edge is. There the output PMOS carries its own share
/// of the [Pullup] table at the pad, not the solved ku. Each table is the outermost pair's
/// share less ku, from the pair's terms: the term of a fixture holds what the pullup draws
/// beyond ku Ipu, so the difference of two terms over the difference of their pullup currents
/// gives the share less ku. It is zero while the other direction is in force.
#[derive(Debug, Clone, PartialEq)]
pub struct Beyond {
    pub above: Table,
    pub below: Table,
}

/// index of the edge in force at time t, as the trajectories of the edge in force step: the
/// edge before holds at its successor's time and the successor takes over just after
fn force_index(edges: &[(f64, Direction)], t: f64) -> usize {
    edges.partition_point(|&(time, _)| time < t).saturating_sub(1)
}

fn beyond(model: &Model, edges: &[(f64, Direction)], ku: &Table, term: &Term) -> Result<Beyond> {
    let n = term.fixtures.len();
    if n < 2 {
        fail!("the composite-current term has {n} fixtures, at least 2 are needed");
    }
    let vddq = model.header.vddq;
    let floor = SHARE_FLOOR * largest_current(&model.pullup, vddq);
    if !(floor.is_finite() && floor > 0.0) {
        fail!("the [Pullup] table carries no current between 0 and VDDQ");
    }
    let times = &term.fixtures[0].term.x;
    if let Some(fixture) = term.fixtures.iter().find(|f| &f.term.x != times || &f.trajectory.x != times) {
        fail!("the term of the fixture at {} V is not on the shared vertex times", fixture.v_fixture);
    }
    let share = |outer: &FixtureTerm, inner: &FixtureTerm, t: f64| -> f64 {
        let pull = |fixture: &FixtureTerm| model.pullup.eval(vddq - fixture.trajectory.eval(t));
        let difference = pull(outer) - pull(inner);
        if difference.abs() < floor {
            return 0.0;
        }
        // the draw is -k Ipu, so the terms differ by -(k - ku) times the pullup currents' difference
        let less_ku = -(outer.term.eval(t) - inner.term.eval(t)) / difference;
        let ku = ku.eval(t);
        (ku + less_ku).clamp(0.0, SHARE_LIMIT) - ku
    };
    let mut above = Vec::with_capacity(times.len());
    let mut below = Vec::with_capacity(times.len());
    for &t in times {
        match edges[force_index(edges, t)].1 {
            Direction::Rising => {
                above.push(share(&term.fixtures[n - 1], &term.fixtures[n - 2], t));
                below.push(0.0);
            }
            Direction::Falling => {
                above.push(0.0);
                below.push(share(&term.fixtures[0], &term.fixtures[1], t));
            }
        }
    }
    Ok(Beyond { above: Table::new(times.clone(), above)?, below: Table::new(times.clone(), below)? })
}

/// Puts ku, kd and every fixture's pad trajectory and term on one set of vertex times, so
/// that the sources of an instance share their breakpoints. A trajectory may move by
/// RESAMPLE_SHARE of the V-t budget at the swing of the edge in force, a term by that of the
/// composite-current budget at the peak of that edge's table, and ku and kd by that of the I-V
/// budget at the largest table current. ku also enters I(VDDQ) through the pullup's draw, so
/// its error times the pullup's current at each fixture's pad is held to DRAW_SHARE of the
/// composite-current budget at that fixture's peak.
fn share_vertices(model: &Model, edges: &[(f64, Direction)], ku: &Table, kd: &Table, term: &Term) -> Result<(Table, Table, Term, Resampled)> {
    let budgets = Budgets::DEFAULT;
    let vddq = model.header.vddq;
    let largest = |table: &Table, what: &str| -> Result<f64> {
        let largest = largest_current(table, vddq);
        if !(largest.is_finite() && largest > 0.0) {
            fail!("the {what} table carries no current between 0 and VDDQ");
        }
        Ok(largest)
    };
    let (pullup, pulldown) = (largest(&model.pullup, "[Pullup]")?, largest(&model.pulldown, "[Pulldown]")?);

    let (swings, peaks) = swings_and_peaks(model, term)?;
    let in_force = |t: f64| in_force(edges, t);

    // ku's error times the pullup's current at each fixture's pad, as a share of that
    // fixture's peak
    let draw_share = |t: f64, error: f64| {
        term.fixtures
            .iter()
            .zip(&peaks)
            .map(|(fixture, peak)| error * model.pullup.eval(vddq - fixture.trajectory.eval(t)).abs() / peak[in_force(t)])
            .fold(0.0, f64::max)
    };
    let ku_iv = RESAMPLE_SHARE * budgets.iv_amps / pullup;
    let ku_tolerance = |t: f64| ku_iv.min(DRAW_SHARE * budgets.composite_share / draw_share(t, 1.0));
    let kd_tolerance = |_: f64| RESAMPLE_SHARE * budgets.iv_amps / pulldown;
    let trajectory_tolerances: Vec<_> = swings
        .iter()
        .map(|&swing| move |t: f64| RESAMPLE_SHARE * budgets.waveform_share * swing[in_force(t)])
        .collect();
    let term_tolerances: Vec<_> =
        peaks.iter().map(|&peak| move |t: f64| RESAMPLE_SHARE * budgets.composite_share * peak[in_force(t)]).collect();
    let mut signals = vec![
        Signal { name: "ku", table: ku, tolerance: &ku_tolerance },
        Signal { name: "kd", table: kd, tolerance: &kd_tolerance },
    ];
    for (k, fixture) in term.fixtures.iter().enumerate() {
        signals.push(Signal { name: "a pad trajectory", table: &fixture.trajectory, tolerance: &trajectory_tolerances[k] });
        signals.push(Signal { name: "a composite-current term", table: &fixture.term, tolerance: &term_tolerances[k] });
    }
    let times: Vec<f64> = edges.iter().map(|&(time, _)| time).collect();
    let shared = vertices::shared(&signals, &times)?;
    let on_shared = |table: &Table| vertices::resample(table, &shared.times);
    let (played_ku, played_kd) = (on_shared(ku)?, on_shared(kd)?);

    // worst error of each kind in its budget's unit, ku's draw added to the terms' share
    let union: Vec<f64> = ku.x.iter().chain(&kd.x).copied().collect();
    let error = |played: &Table, exact: &Table| union.iter().map(|&t| (played.eval(t) - exact.eval(t)).abs()).collect::<Vec<f64>>();
    let (ku_error, kd_error) = (error(&played_ku, ku), error(&played_kd, kd));
    let ku_draw_pct = union.iter().zip(&ku_error).map(|(&t, &e)| 100.0 * draw_share(t, e)).fold(0.0, f64::max);
    let worst = |range: std::iter::StepBy<std::ops::Range<usize>>| range.map(|s| shared.worst[s]).fold(0.0, f64::max);
    let resampled = Resampled {
        iv_ma: 1e3 * ku_error.iter().map(|e| e * pullup).chain(kd_error.iter().map(|e| e * pulldown)).fold(0.0, f64::max),
        vt_pct: worst((2..signals.len()).step_by(2)) * RESAMPLE_SHARE * budgets.waveform_share * 100.0,
        it_pct: worst((3..signals.len()).step_by(2)) * RESAMPLE_SHARE * budgets.composite_share * 100.0 + ku_draw_pct,
        vertices: shared.times.len(),
    };
    let fixtures = term
        .fixtures
        .iter()
        .map(|fixture| {
            Ok(FixtureTerm { v_fixture: fixture.v_fixture, trajectory: on_shared(&fixture.trajectory)?, term: on_shared(&fixture.term)? })
        })
        .collect::<Result<Vec<_>>>()?;
    let term = Term { fixtures, fixture_difference: term.fixture_difference };
    Ok((played_ku, played_kd, term, resampled))
}

/// Each fixture's plain term less its refined one: the steps s_j(0) that the refined sum
/// takes away at every later edge, on their own few vertex times, within the same share of
/// the composite-current budget.
fn plain_difference(model: &Model, rising: &Solved, falling: &Solved, edges: &[(f64, Direction)], refined: &Term) -> Result<Term> {
    let plain = composite_term(model, rising, falling, edges, true)?;
    let mut differences = Vec::with_capacity(plain.fixtures.len());
    for (plain_fixture, refined_fixture) in plain.fixtures.iter().zip(&refined.fixtures) {
        let table = &plain_fixture.term;
        let mut times = table.x.clone();
        times.extend(&refined_fixture.term.x);
        times.sort_by(f64::total_cmp);
        times.dedup();
        let values = times.iter().map(|&t| table.eval(t) - refined_fixture.term.eval(t)).collect();
        differences.push(Table::new(times, values)?);
    }
    let budgets = Budgets::DEFAULT;
    let (_, peaks) = swings_and_peaks(model, &plain)?;
    let tolerances: Vec<_> =
        peaks.iter().map(|&peak| move |t: f64| RESAMPLE_SHARE * budgets.composite_share * peak[in_force(edges, t)]).collect();
    let signals: Vec<Signal> = differences
        .iter()
        .zip(&tolerances)
        .map(|(difference, tolerance)| Signal { name: "a plain difference", table: difference, tolerance })
        .collect();
    let times: Vec<f64> = edges.iter().map(|&(time, _)| time).collect();
    let shared = vertices::shared(&signals, &times)?;
    let mut fixtures = Vec::with_capacity(differences.len());
    for (difference, fixture) in differences.iter().zip(&refined.fixtures) {
        fixtures.push(FixtureTerm {
            v_fixture: fixture.v_fixture,
            trajectory: fixture.trajectory.clone(),
            term: vertices::resample(difference, &shared.times)?,
        });
    }
    Ok(Term { fixtures, fixture_difference: plain.fixture_difference })
}

fn check_name(name: &str) -> Result<()> {
    let mut characters = name.chars();
    let Some(first) = characters.next() else {
        fail!("playback subcircuit name is empty");
    };
    if !first.is_ascii_alphabetic() || !characters.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        fail!(
            "playback subcircuit name '{name}' is not a letter followed by letters, digits and '_'"
        );
    }
    if name.len() > MAX_NAME {
        fail!(
            "playback subcircuit name '{name}' has {} characters, more than {MAX_NAME}",
            name.len()
        );
    }
    Ok(())
}

/// `digits` significant digits with a signed two-digit exponent, as 1.230000e-02
fn number(value: f64, digits: usize) -> String {
    let value = if value == 0.0 { 0.0 } else { value };
    let text = format!("{value:.*e}", digits - 1);
    let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

/// Fewest significant digits, seven or more, that keep the abscissae strictly increasing as
/// written. A plain sum puts two times 1 fs apart, which seven digits merge beyond 10 ns.
fn abscissa_digits(x: &[f64]) -> usize {
    (DIGITS..EXACT_DIGITS)
        .find(|&digits| {
            let written: Vec<f64> = x
                .iter()
                .map(|&v| number(v, digits).parse().unwrap_or(f64::NAN))
                .collect();
            written.windows(2).all(|pair| pair[1] > pair[0])
        })
        .unwrap_or(EXACT_DIGITS)
}

/// one element over `+` continuation lines; an item is never split
pub(crate) fn card(text: &mut String, head: &str, items: &[String]) {
    let mut line = head.to_string();
    for item in items {
        if line.len() + 1 + item.len() > MAX_LINE {
            text.push_str(&line);
            text.push('\n');
            line = "+".to_string();
        }
        if !line.ends_with('(') {
            line.push(' ');
        }
        line.push_str(item);
    }
    text.push_str(&line);
    text.push('\n');
}

/// x, y pairs of a B-source pwl() with a flat segment added beyond each end
fn current_items(table: &Table) -> Vec<String> {
    let n = table.len();
    let mut x = Vec::with_capacity(n + 2);
    let mut y = Vec::with_capacity(n + 2);
    x.push(table.x[0] - HOLD_MARGIN);
    y.push(table.first());
    x.extend(&table.x);
    y.extend(&table.y);
    x.push(table.x[n - 1] + HOLD_MARGIN);
    y.push(table.last());

    let digits = abscissa_digits(&x);
    let last = x.len() - 1;
    x.iter()
        .zip(&y)
        .enumerate()
        .map(|(i, (&x, &y))| {
            let end = if i == last { ")" } else { "," };
            format!("{}, {}{end}", number(x, digits), number(y, DIGITS))
        })
        .collect()
}

/// time, value pairs of a PWL source, from t = 0 at the table's first value to its end
fn time_items(table: &Table, what: &str) -> Result<Vec<String>> {
    let mut t = Vec::with_capacity(table.len() + 1);
    let mut y = Vec::with_capacity(table.len() + 1);
    if table.x[0] < 0.0 {
        fail!("{what} starts at t = {} s, before 0 s", table.x[0]);
    }
    if table.x[0] > 0.0 {
        t.push(0.0);
        y.push(table.first());
    }
    t.extend(&table.x);
    y.extend(&table.y);

    let digits = abscissa_digits(&t);
    let last = t.len() - 1;
    Ok(t.iter()
        .zip(&y)
        .enumerate()
        .map(|(i, (&t, &y))| {
            let end = if i == last { ")" } else { "" };
            format!("{} {}{end}", number(t, digits), number(y, DIGITS))
        })
        .collect())
}

#[allow(clippy::too_many_arguments)]
fn render(
    model: &Model,
    edges: &[(f64, Direction)],
    superposition: Superposition,
    name: &str,
    ku: &Table,
    kd: &Table,
    term: &Term,
    beyond: &Beyond,
    difference: Option<&Term>,
) -> Result<String> {
    let header = &model.header;
    let mut out = String::new();
    let text = &mut out;

    // file header
    let _ = writeln!(
        text,
        "* padtab playback of {} at corner {}",
        header.buffer, header.corner
    );
    let _ = writeln!(text, "* units: {UNITS}");
    let _ = writeln!(text, "* netlist sha256:");
    let _ = writeln!(text, "*   {}", header.netlist_sha256);
    let _ = writeln!(text, "* ngspice: {}", header.ngspice_version);
    let _ = match superposition {
        Superposition::Refined => writeln!(text, "* composite current superposed with the I(0) shift"),
        Superposition::Plain => writeln!(text, "* composite current superposed plain, without the I(0) shift"),
        Superposition::Both => writeln!(
            text,
            "* composite current superposed with the I(0) shift on VDDQ; the plain sum\n\
             * less that on VDDQ_PLAIN"
        ),
    };
    let _ = writeln!(text, "* input edges:");
    let times: Vec<f64> = edges.iter().map(|&(time, _)| time).collect();
    let digits = abscissa_digits(&times);
    for &(time, direction) in edges {
        let _ = writeln!(
            text,
            "*   {} at {} s",
            direction.name(),
            number(time, digits)
        );
    }

    match superposition {
        Superposition::Both => writeln!(text, ".subckt {name} PAD VDDQ VSSQ VDDQ_PLAIN"),
        _ => writeln!(text, ".subckt {name} PAD VDDQ VSSQ"),
    }
    .ok();
    let _ = writeln!(
        text,
        "* buffer {}, corner {}, {} C, VDDQ {} V",
        header.buffer, header.corner, header.temp, header.vddq
    );
    if header.extrapolated {
        let _ = writeln!(text, "{EXTRAPOLATION_NOTE}");
    }

    // i-v tables, each a current into the pin
    card(
        text,
        "Bpullup PAD VDDQ I = v(ku_weight,VSSQ) * pwl(v(VDDQ)-v(PAD),",
        &current_items(&model.pullup),
    );
    card(
        text,
        "Bpulldown PAD VSSQ I = v(kd_weight,VSSQ) * pwl(v(PAD)-v(VSSQ),",
        &current_items(&model.pulldown),
    );
    clamps_and_c_comp(text, model);

    render_composite(text, term)?;
    render_beyond(text, model, term, beyond)?;
    if let Some(difference) = difference {
        render_difference(text, difference)?;
    }

    // coefficients
    for (weight, node, table) in [("ku", "ku_weight", ku), ("kd", "kd_weight", kd)] {
        card(
            text,
            &format!("V{weight} {node} VSSQ PWL("),
            &time_items(table, weight)?,
        );
        let _ = writeln!(
            text,
            "R{weight} {node} VSSQ {}",
            number(WEIGHT_RESISTANCE, DIGITS)
        );
    }
    let _ = writeln!(text, ".ends {name}");

    // line check
    for (index, line) in out.lines().enumerate() {
        if !line.is_ascii() {
            fail!("line {} of playback {name} is not ASCII: {line}", index + 1);
        }
        if line.len() > MAX_LINE {
            fail!(
                "line {} of playback {name} has {} characters, more than {MAX_LINE}: {line}",
                index + 1,
                line.len()
            );
        }
    }
    Ok(out)
}

fn clamps_and_c_comp(text: &mut String, model: &Model) {
    card(text, "Bpower_clamp PAD VDDQ I = pwl(v(VDDQ)-v(PAD),", &current_items(&model.power_clamp));
    card(text, "Bgnd_clamp PAD VSSQ I = pwl(v(PAD)-v(VSSQ),", &current_items(&model.gnd_clamp));
    let _ = writeln!(text, "Cpullup PAD VDDQ {}", number(model.c_comp_pullup, DIGITS));
    let _ = writeln!(text, "Cpulldown PAD VSSQ {}", number(model.c_comp_pulldown, DIGITS));
}

/// The playback of the buffer three-stated: ku = kd = 0, so only the clamps and C_comp remain,
/// and no composite current flows.
pub fn three_stated(model: &Model, name: &str) -> Result<String> {
    check_name(name)?;
    let header = &model.header;
    let mut text = String::new();
    let _ = writeln!(text, "* padtab playback of {} at corner {}, three-stated", header.buffer, header.corner);
    let _ = writeln!(text, "* units: {UNITS}");
    let _ = writeln!(text, ".subckt {name} PAD VDDQ VSSQ");
    if header.extrapolated {
        let _ = writeln!(text, "{EXTRAPOLATION_NOTE}");
    }
    clamps_and_c_comp(&mut text, model);
    let _ = writeln!(text, ".ends {name}");
    Ok(text)
}

/// the composite-current source: each fixture's term interpolated by where V(PAD) lies
/// between the fixtures' superposed pad trajectories
fn render_composite(text: &mut String, term: &Term) -> Result<()> {
    if term.fixtures.len() < 2 {
        fail!("the composite-current term has {} fixtures, at least 2 are needed", term.fixtures.len());
    }
    // composite-current term of each fixture with its superposed pad trajectory
    for (k, fixture) in term.fixtures.iter().enumerate() {
        let _ = writeln!(text, "* fixture at V_fixture = {} V", number(fixture.v_fixture, DIGITS));
        card(text, &format!("Vtrack{k} track{k} VSSQ PWL("), &time_items(&fixture.trajectory, "a pad trajectory")?);
        card(text, &format!("Vterm{k} term{k} VSSQ PWL("), &time_items(&fixture.term, "a composite-current term")?);
    }

    // Weight of each pair of neighbouring fixtures by where V(PAD) lies between them. A pair
    // whose trajectories never come within twice the hold gap never takes the hold branch,
    // so it is written without it: the branch and its RC cost a third of the instance's CPU.
    let gap = number(HOLD_GAP, DIGITS);
    for k in 0..term.fixtures.len() - 1 {
        let (low, high) = (format!("track{k}"), format!("track{}", k + 1));
        let ratio = format!("min(max(v(PAD,{low}) / v({high},{low}), 0), 1)");
        if closest_approach(&term.fixtures[k].trajectory, &term.fixtures[k + 1].trajectory) >= 2.0 * HOLD_GAP {
            card(text, &format!("Bweight{k} weight{k} VSSQ V ="), &[ratio]);
            continue;
        }
        card(
            text,
            &format!("Bweight{k} weight{k} VSSQ V ="),
            &[format!("abs(v({high},{low})) < {gap}"), format!("? v(hold{k},VSSQ)"), format!(": {ratio}")],
        );
        let _ = writeln!(text, "Rhold{k} weight{k} hold{k} {}", number(HOLD_RESISTANCE, DIGITS));
        let _ = writeln!(text, "Chold{k} hold{k} VSSQ {}", number(HOLD_CAPACITANCE, DIGITS));
        let _ = writeln!(text, "Rleak{k} hold{k} VSSQ {}", number(WEIGHT_RESISTANCE, DIGITS));
    }
    card(text, "Bcomposite VDDQ VSSQ I =", &interpolated_sum("term", term.fixtures.len()));
    Ok(())
}

/// the term beyond the outermost trajectories: the share less ku times the [Pullup] table's
/// current at the pad less that at the outermost trajectory, zero on the inner side
fn render_beyond(text: &mut String, model: &Model, term: &Term, beyond: &Beyond) -> Result<()> {
    let top = term.fixtures.len() - 1;
    let _ = writeln!(text, "* beyond the outermost trajectories, the outermost pair's pullup share less ku");
    card(text, "Vabove above VSSQ PWL(", &time_items(&beyond.above, "the share above the trajectories")?);
    card(text, "Vbelow below VSSQ PWL(", &time_items(&beyond.below, "the share below the trajectories")?);
    let pullup = current_items(&model.pullup);
    let mut items = vec![format!("-v(above,VSSQ) * (pwl(v(VDDQ,VSSQ) - max(v(PAD,VSSQ), v(track{top},VSSQ)),")];
    items.extend(pullup.iter().cloned());
    items.push(format!("- pwl(v(VDDQ,track{top}),"));
    items.extend(pullup.iter().cloned());
    items.push(")".into());
    items.push("- v(below,VSSQ) * (pwl(v(VDDQ,VSSQ) - min(v(PAD,VSSQ), v(track0,VSSQ)),".into());
    items.extend(pullup.iter().cloned());
    items.push("- pwl(v(VDDQ,track0),".into());
    items.extend(pullup);
    items.push(")".into());
    card(text, "Bbeyond VDDQ VSSQ I =", &items);
    let _ = writeln!(text, "Rabove above VSSQ {}", number(WEIGHT_RESISTANCE, DIGITS));
    let _ = writeln!(text, "Rbelow below VSSQ {}", number(WEIGHT_RESISTANCE, DIGITS));
    Ok(())
}

/// term0 plus each pair's weighted difference, over the nodes NAME0, NAME1, ...
fn interpolated_sum(node: &str, fixtures: usize) -> Vec<String> {
    let mut sum = vec![format!("v({node}0,VSSQ)")];
    sum.extend((0..fixtures - 1).map(|k| format!("+ v(weight{k},VSSQ) * v({node}{},{node}{k})", k + 1)));
    sum
}

/// the plain sum less the refined one, on VDDQ_PLAIN, interpolated by the refined weights
fn render_difference(text: &mut String, difference: &Term) -> Result<()> {
    let _ = writeln!(text, "* plain superposition less the refined one");
    for (k, fixture) in difference.fixtures.iter().enumerate() {
        card(text, &format!("Vplain{k} plain{k} VSSQ PWL("), &time_items(&fixture.term, "a plain difference")?);
    }
    card(text, "Bplain VDDQ_PLAIN VSSQ I =", &interpolated_sum("plain", difference.fixtures.len()));
    Ok(())
}

/// The smallest abs(b - a) of two PWL trajectories over both their times, 0 where they cross;
/// both hold their end values beyond their tables.
fn closest_approach(a: &Table, b: &Table) -> f64 {
    let mut times: Vec<f64> = a.x.iter().chain(&b.x).copied().collect();
    times.sort_by(f64::total_cmp);
    let gaps: Vec<f64> = times.iter().map(|&t| b.eval(t) - a.eval(t)).collect();
    if gaps.windows(2).any(|pair| pair[0].signum() != pair[1].signum()) {
        return 0.0;
    }
    gaps.iter().map(|g| g.abs()).fold(f64::INFINITY, f64::min)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::model::{EdgeTable, Header, Ramp};
    use crate::solve::dc_level;
    use crate::superpose::FixtureTerm;
    use std::collections::HashMap;
    use std::path::PathBuf;
    use std::process::Command;

    const NS: f64 = 1e-9;
    const PS: f64 = 1e-12;
    const VDDQ: f64 = 1.8;

    fn table(x: &[f64], y: &[f64]) -> Table {
        Table::new(x.to_vec(), y.to_vec()).unwrap()
    }

    fn header() -> Header {
        Header {
            buffer: "buf_test".into(),
            corner: "tt_025C".into(),
            process: "tt".into(),
            temp: 25.0,
            vddq: VDDQ,
            netlist_sha256: "0".repeat(64),
            ngspice_version: "ngspice-45".into(),
            extrapolated: false,
        }
    }

    /// a 200 ps step that starts 100 ps after the input ramp
    fn smoothstep(t: f64) -> f64 {
        let u = ((t - 100.0 * PS) / (200.0 * PS)).clamp(0.0, 1.0);
        u * u * (3.0 - 2.0 * u)
    }

    /// V(PAD) from -ku (1.8 - V)/40 + kd V/40 = (Vfix - V)/50, the tables being linear in the rails
    fn static_level(ku: f64, kd: f64, v_fixture: f64) -> f64 {
        (4.0 * v_fixture + 9.0 * ku) / (5.0 * ku + 5.0 * kd + 4.0)
    }

    /// The I-V tables are 40 ohm between the rails and bend outside them, and the clamps
    /// leak a few nA inside the rails, so that no two points of a table are equal.
    fn tables() -> (Table, Table, Table, Table) {
        let x = [-1.8, 0.0, 0.9, 1.8, 3.6];
        let pullup = table(&x, &[0.03, 0.0, -0.0225, -0.045, -0.07]);
        let pulldown = table(&x, &[-0.03, 0.0, 0.0225, 0.045, 0.07]);
        let clamp_x = [-1.8, -1.0, -0.6, -0.3, 3.6];
        let gnd_clamp = table(&clamp_x, &[-0.9, -0.32, -0.04, 0.0, 2e-8]);
        let power_clamp = table(&clamp_x, &[0.8, 0.27, 0.03, 0.0, -3e-8]);
        (pullup, pulldown, gnd_clamp, power_clamp)
    }

    /// the fixture transient of the static solution, with -ku Ipu - Ipc plus a 2 mA
    /// predriver pulse as its composite current
    fn fixture(v_fixture: f64, direction: Direction) -> EdgeTable {
        let (pullup, _, _, power_clamp) = tables();
        let time: Vec<f64> = (0..=100).map(|k| k as f64 * 10.0 * PS).collect();
        let mut voltage = Vec::new();
        let mut current = Vec::new();
        for &t in &time {
            let s = smoothstep(t);
            let (ku, kd) = match direction {
                Direction::Rising => (s, 1.0 - s),
                Direction::Falling => (1.0 - s, s),
            };
            let v = static_level(ku, kd, v_fixture);
            let pulse = 2e-3 * (-((t - 150.0 * PS) / (40.0 * PS)).powi(2)).exp();
            voltage.push(v);
            current.push(-ku * pullup.eval(VDDQ - v) - power_clamp.eval(VDDQ - v) + pulse);
        }
        EdgeTable {
            r_fixture: 50.0,
            v_fixture,
            voltage: table(&time, &voltage),
            current: table(&time, &current),
        }
    }

    fn model() -> Model {
        let (pullup, pulldown, gnd_clamp, power_clamp) = tables();
        Model {
            header: header(),
            pulldown,
            pullup,
            gnd_clamp,
            power_clamp,
            c_comp_pullup: 0.2e-12,
            c_comp_pulldown: 0.3e-12,
            ramp: Ramp {
                dv_rise: 0.6,
                dt_rise: 100.0 * PS,
                dv_fall: 0.6,
                dt_fall: 100.0 * PS,
                r_load: 50.0,
            },
            rising: vec![
                fixture(0.0, Direction::Rising),
                fixture(VDDQ, Direction::Rising),
            ],
            falling: vec![
                fixture(0.0, Direction::Falling),
                fixture(VDDQ, Direction::Falling),
            ],
        }
    }

    struct Run {
        folder: PathBuf,
    }

    impl Run {
        fn new(test: &str) -> Run {
            let folder =
                std::env::temp_dir().join(format!("padtab_playback_{test}_{}", std::process::id()));
            let _ = std::fs::remove_dir_all(&folder);
            std::fs::create_dir_all(&folder).unwrap();
            Run { folder }
        }

        fn include(&self, file: &str, text: &str) -> String {
            let path = self.folder.join(file);
            std::fs::write(&path, text).unwrap();
            format!(".include {}", path.display())
        }

        /// runs a deck in batch mode and returns its "name = value" lines; a missing
        /// ngspice, an exit other than 0 or any error in the log fails
        fn ngspice(&self, deck: &str) -> HashMap<String, f64> {
            let path = self.folder.join("deck.cir");
            std::fs::write(&path, deck).unwrap();
            let output = Command::new("ngspice")
                .arg("-b")
                .arg(&path)
                .current_dir(&self.folder)
                .env("OMP_NUM_THREADS", "1")
                .output()
                .expect("ngspice must be on PATH");
            let log = format!(
                "{}{}",
                String::from_utf8_lossy(&output.stdout),
                String::from_utf8_lossy(&output.stderr)
            );
            assert!(output.status.success(), "ngspice failed:\n{log}");
            assert!(
                !log.to_lowercase().contains("error"),
                "ngspice reported an error:\n{log}"
            );
            let mut values = HashMap::new();
            for line in log.lines() {
                let Some((name, value)) = line.split_once('=') else {
                    continue;
                };
                let name = name.trim();
                let value = value.split_whitespace().next().unwrap_or("");
                if let (false, Ok(value)) = (name.contains(' '), value.parse::<f64>()) {
                    values.insert(name.to_lowercase(), value);
                }
            }
            values
        }
    }

    impl Drop for Run {
        fn drop(&mut self) {
            if !std::thread::panicking() {
                let _ = std::fs::remove_dir_all(&self.folder);
            }
        }
    }

    fn value(values: &HashMap<String, f64>, name: &str) -> f64 {
        *values
            .get(name)
            .unwrap_or_else(|| panic!("ngspice printed no {name}: {values:?}"))
    }

    /// a transient of one edge at 1 ns into 50 ohm to `v_load`, with 0 V ammeters in
    /// both supply pins of the playback
    fn edge_deck(include: &str, v_load: f64, samples: &[f64]) -> String {
        let mut deck = format!(
            "playback of one edge\n{include}\n\
             Vsupply supply 0 {VDDQ}\n\
             Vvddq_sense supply vddq 0\n\
             Vvssq_sense vssq 0 0\n\
             Vload load 0 {v_load}\n\
             Xbuffer pad vddq vssq buf_test\n\
             Rload pad load 50\n\
             .options reltol=1e-6 abstol=1e-12 vntol=1e-9\n\
             .control\n\
             tran 1p 4n\n"
        );
        let mut measures = vec![
            ("v_before".to_string(), "v(pad)", 0.9 * NS),
            ("v_settled".to_string(), "v(pad)", 4.0 * NS),
            ("i_vddq".to_string(), "i(vvddq_sense)", 4.0 * NS),
            ("i_vssq".to_string(), "i(vvssq_sense)", 4.0 * NS),
        ];
        for (k, &t) in samples.iter().enumerate() {
            measures.push((format!("v_sample{k}"), "v(pad)", t));
        }
        for (name, vector, t) in measures {
            let _ = writeln!(deck, "meas tran {name} find {vector} at={t:e}");
        }
        deck.push_str(".endc\n.end\n");
        deck
    }

    #[test]
    fn pullup_into_ground_load_settles_at_hand_solve() {
        let model = model();
        let playback = build(&model, &[(1.0 * NS, Direction::Rising)], false, "buf_test").unwrap();
        let run = Run::new("pullup");
        let include = run.include("playback.sp", &playback.text);
        let samples = [1.15 * NS, 1.2 * NS, 1.25 * NS, 1.4 * NS];
        let values = run.ngspice(&edge_deck(&include, 0.0, &samples));

        // low before the edge, 1.8 * 50 / 90 V after
        let low = dc_level(&model, 0.0, 1.0, 50.0, 0.0).unwrap();
        let high = dc_level(&model, 1.0, 0.0, 50.0, 0.0).unwrap();
        assert!((high - 1.0).abs() < 1e-6);
        assert!((value(&values, "v_before") - low).abs() < 1e-3);
        let settled = value(&values, "v_settled");
        assert!((settled - high).abs() < 1e-3, "settled at {settled} V");

        // the pullup sources the load, so current flows into the VDDQ pin
        assert!(playback.term.fixtures.iter().all(|f| f.term.last().abs() < 1e-9));
        let supply = value(&values, "i_vddq");
        assert!(supply > 0.0);
        assert!(
            (supply - settled / 50.0).abs() < 1e-6,
            "I(VDDQ) = {supply} A"
        );

        // the fixture the model was taken with is played back
        for (k, &t) in samples.iter().enumerate() {
            let played = value(&values, &format!("v_sample{k}"));
            let fixture = model.rising[0].voltage.eval(t - 1.0 * NS);
            assert!(
                (played - fixture).abs() < 2e-3,
                "{played} V against {fixture} V at {t:e} s"
            );
        }
    }

    #[test]
    fn pulldown_into_supply_load_settles_at_hand_solve() {
        let model = model();
        let playback = build(&model, &[(1.0 * NS, Direction::Falling)], false, "buf_test").unwrap();
        let run = Run::new("pulldown");
        let include = run.include("playback.sp", &playback.text);
        let samples = [1.15 * NS, 1.2 * NS, 1.25 * NS, 1.4 * NS];
        let values = run.ngspice(&edge_deck(&include, VDDQ, &samples));

        // high before the edge, 1.8 * 40 / 90 V after
        let high = dc_level(&model, 1.0, 0.0, 50.0, VDDQ).unwrap();
        let low = dc_level(&model, 0.0, 1.0, 50.0, VDDQ).unwrap();
        assert!((low - 0.8).abs() < 1e-6);
        assert!((value(&values, "v_before") - high).abs() < 1e-3);
        let settled = value(&values, "v_settled");
        assert!((settled - low).abs() < 1e-3, "settled at {settled} V");

        // the pulldown sinks the load current out of the VSSQ pin, and the ammeter from
        // VSSQ to ground reads the current leaving that pin
        let sink = value(&values, "i_vssq");
        assert!(sink > 0.0);
        assert!(
            (sink - (VDDQ - settled) / 50.0).abs() < 1e-6,
            "I(VSSQ) = {sink} A"
        );
        assert!(value(&values, "i_vddq").abs() < 1e-6);

        for (k, &t) in samples.iter().enumerate() {
            let played = value(&values, &format!("v_sample{k}"));
            let fixture = model.falling[1].voltage.eval(t - 1.0 * NS);
            assert!(
                (played - fixture).abs() < 2e-3,
                "{played} V against {fixture} V at {t:e} s"
            );
        }
    }

    /// The pad is forced beyond every table and inside their first and last intervals. The
    /// expected pin currents come from Table::eval, which holds the end values.
    #[test]
    fn tables_hold_end_values_beyond_range() {
        let model = model();
        let run = Run::new("hold");
        let mut deck = String::from("playback tables at forced pad voltages\n");
        let mut expected = Vec::new();
        let cases = [
            ("rise", Direction::Rising, 0.0, 1.0),
            ("fall", Direction::Falling, 1.0, 0.0),
        ];
        for (name, direction, ku, kd) in cases {
            let playback = build(&model, &[(1.0 * NS, direction)], false, name).unwrap();
            let _ = writeln!(
                deck,
                "{}",
                run.include(&format!("{name}.sp"), &playback.text)
            );
            let [low, high] = [0, 1].map(|k| &playback.term.fixtures[k]);
            for (k, pad) in [-10.0, -0.8, 2.7, 10.0].into_iter().enumerate() {
                let (v_low, v_high) = (low.trajectory.first(), high.trajectory.first());
                let weight = ((pad - v_low) / (v_high - v_low)).clamp(0.0, 1.0);
                assert!(weight == 0.0 || weight == 1.0);
                let term = low.term.first() + weight * (high.term.first() - low.term.first());
                let instance = format!("{name}{k}");
                let _ = writeln!(
                    deck,
                    "Vpad_{instance} pad_{instance} 0 {pad}\n\
                     Vvddq_{instance} supply vddq_{instance} 0\n\
                     Vvssq_{instance} vssq_{instance} 0 0\n\
                     X{instance} pad_{instance} vddq_{instance} vssq_{instance} {name}"
                );
                let into_vddq =
                    -ku * model.pullup.eval(VDDQ - pad) - model.power_clamp.eval(VDDQ - pad) + term;
                let into_vssq = -kd * model.pulldown.eval(pad) - model.gnd_clamp.eval(pad) - term;
                expected.push((format!("i(vvddq_{instance})"), into_vddq));
                expected.push((format!("i(vvssq_{instance})"), -into_vssq));
            }
        }
        let _ = writeln!(deck, "Vsupply supply 0 {VDDQ}\n.control\nset numdgt=12\nop");
        for (vector, _) in &expected {
            let _ = writeln!(deck, "print {vector}");
        }
        deck.push_str(".endc\n.end\n");

        let values = run.ngspice(&deck);
        for (vector, current) in expected {
            let read = value(&values, &vector);
            assert!(
                (read - current).abs() < 1e-9 + 1e-6 * current.abs(),
                "{vector} = {read} A, expected {current} A"
            );
        }
    }

    fn fixture_term(v_fixture: f64, trajectory: Table, term: Table) -> FixtureTerm {
        FixtureTerm { v_fixture, trajectory, term }
    }

    /// the composite-current source alone in a subcircuit, with PAD forced by `pad` and
    /// I(VDDQ) into the pin sampled at `times`
    fn composite_deck(run: &Run, term: &Term, pads: &[String], times: &[f64]) -> String {
        let mut subcircuit = String::from(".subckt composite PAD VDDQ VSSQ\n");
        render_composite(&mut subcircuit, term).unwrap();
        subcircuit.push_str(".ends composite\n");
        let mut deck = format!("composite-current source\n{}\n", run.include("composite.sp", &subcircuit));
        for (k, pad) in pads.iter().enumerate() {
            let _ = writeln!(
                deck,
                "Vpad{k} pad{k} 0 {pad}\nVsense{k} supply vddq{k} 0\nX{k} pad{k} vddq{k} 0 composite"
            );
        }
        let _ = writeln!(deck, "Vsupply supply 0 {VDDQ}\n.control\ntran 1p 5n 0 1p");
        for k in 0..pads.len() {
            for (j, t) in times.iter().enumerate() {
                let _ = writeln!(deck, "meas tran i{k}_{j} find i(vsense{k}) at={t:e}");
            }
        }
        deck.push_str(".endc\n.end\n");
        deck
    }

    /// Three fixtures whose tables have their own breakpoints and all-different corners. The
    /// pad sits below, between and above the trajectories, at times inside the first and the
    /// last interval and beyond the tables' end.
    #[test]
    fn composite_source_interpolates_between_bracketing_fixtures() {
        const MA: f64 = 1e-3;
        let term = Term {
            fixtures: vec![
                fixture_term(0.0, table(&[0.0, 1.5 * NS, 4.0 * NS], &[0.1, 0.3, 0.2]), table(&[0.0, 2.5 * NS, 4.0 * NS], &[1.0 * MA, 3.0 * MA, 2.0 * MA])),
                fixture_term(0.9, table(&[0.0, 2.0 * NS, 4.0 * NS], &[0.6, 0.9, 0.7]), table(&[0.0, 0.5 * NS, 4.0 * NS], &[5.0 * MA, 4.0 * MA, 6.0 * MA])),
                fixture_term(1.8, table(&[0.0, 1.0 * NS, 3.5 * NS], &[1.1, 1.5, 1.3]), table(&[0.0, 3.0 * NS, 4.0 * NS], &[8.0 * MA, 11.0 * MA, 7.0 * MA])),
            ],
            fixture_difference: 0.0,
        };
        let pads = [0.05, 0.45, 1.0, 1.6];
        let times = [0.7 * NS, 3.8 * NS, 4.6 * NS];
        let run = Run::new("interpolate");
        let values = run.ngspice(&composite_deck(&run, &term, &pads.map(|p| p.to_string()), &times));

        // at 0.7 ns the trajectories are 0.19333, 0.705 and 1.38 V and the terms 1.56, 4.11429
        // and 8.7 mA; at 3.8 ns 0.208, 0.72 and 1.3 V and 2.13333, 5.88571 and 7.8 mA; beyond
        // 4 ns 0.2, 0.7 and 1.3 V and 2, 6 and 7 mA
        let (t1, t2) = (4.0 + 0.4 / 3.5, 4.0 + 6.6 / 3.5);
        let hand = [
            [1.56, 2.0 + 2.0 / 15.0, 2.0],
            [
                1.56 + (0.45 - 0.58 / 3.0) / (0.705 - 0.58 / 3.0) * (t1 - 1.56),
                2.0 + 2.0 / 15.0 + (0.45 - 0.208) / (0.72 - 0.208) * (t2 - 2.0 - 2.0 / 15.0),
                2.0 + (0.45 - 0.2) / 0.5 * 4.0,
            ],
            [
                t1 + (1.0 - 0.705) / (1.38 - 0.705) * (8.7 - t1),
                t2 + (1.0 - 0.72) / (1.3 - 0.72) * (7.8 - t2),
                6.0 + (1.0 - 0.7) / 0.6 * 1.0,
            ],
            [8.7, 7.8, 7.0],
        ];
        for (k, row) in hand.iter().enumerate() {
            for (j, expected) in row.iter().enumerate() {
                let read = value(&values, &format!("i{k}_{j}"));
                assert!((read - expected * MA).abs() < 2e-3 * MA, "pad {} V at {:e} s: {read} A, expected {expected} mA", pads[k], times[j]);
            }
        }
    }

    /// The pair's trajectories meet within 1 mV from about 2.1 to 3.0 ns while the pad, which
    /// sat at 0.4 of the way between them, moves away. The weight keeps 0.4 there and follows
    /// the pad again once the trajectories part.
    #[test]
    fn composite_weight_holds_where_trajectories_meet() {
        const MA: f64 = 1e-3;
        let low = table(&[0.0, 2.0 * NS, 2.1 * NS, 3.0 * NS, 3.1 * NS, 5.0 * NS], &[0.2, 0.2, 0.7995, 0.7995, 0.2, 0.2]);
        let term = Term {
            fixtures: vec![
                fixture_term(0.0, low, table(&[0.0, 5.0 * NS], &[0.0, 0.0])),
                fixture_term(1.8, table(&[0.0, 5.0 * NS], &[0.8, 0.8]), table(&[0.0, 5.0 * NS], &[10.0 * MA, 10.0 * MA])),
            ],
            fixture_difference: 0.0,
        };
        let pad = "pwl(0 0.44 2n 0.44 2.1n 0.7997 2.5n 0.7997 2.6n 0.3 5n 0.3)".to_string();
        let times = [1.0 * NS, 2.05 * NS, 2.8 * NS, 3.5 * NS];
        let run = Run::new("weight_hold");
        let values = run.ngspice(&composite_deck(&run, &term, &[pad], &times));

        // 0.4 of the way until the trajectories meet, held there although the pad drops to
        // 0.3 V below both, then (0.3 - 0.2) / 0.6 of the way
        for (j, expected) in [4.0, 4.0, 4.0, 10.0 / 6.0].into_iter().enumerate() {
            let read = value(&values, &format!("i0_{j}"));
            assert!((read - expected * MA).abs() < 2e-3 * MA, "at {:e} s: {read} A, expected {expected} mA", times[j]);
        }
    }

    /// The upper trajectory comes down slowly from 2 mV above the lower one to settle 0.95 mV
    /// or 1.05 mV above it, with the pad halfway between the settled pair. Inside 1 mV the
    /// weight keeps the 0.475 that it had where the gap passed 1 mV; outside it follows the
    /// pad at 0.5. The hold lags by about 1 ps, so the weight is held within 1e-3 of 0.475.
    #[test]
    fn composite_weight_hold_starts_at_one_millivolt() {
        const MA: f64 = 1e-3;
        for (gap, expected) in [(0.95e-3, 4.75), (1.05e-3, 5.0)] {
            let high = table(&[0.0, 1.0 * NS, 2.0 * NS, 3.0 * NS], &[0.202, 0.202, 0.2 + gap, 0.2 + gap]);
            let term = Term {
                fixtures: vec![
                    fixture_term(0.0, table(&[0.0, 3.0 * NS], &[0.2, 0.2]), table(&[0.0, 3.0 * NS], &[0.0, 0.0])),
                    fixture_term(1.8, high, table(&[0.0, 3.0 * NS], &[10.0 * MA, 10.0 * MA])),
                ],
                fixture_difference: 0.0,
            };
            let pad = format!("{}", 0.2 + gap / 2.0);
            let run = Run::new(&format!("weight_gap{}", (gap * 1e5).round()));
            let values = run.ngspice(&composite_deck(&run, &term, &[pad], &[2.5 * NS]));
            let read = value(&values, "i0_0");
            assert!((read - expected * MA).abs() < 1e-2 * MA, "gap {gap} V: {read} A, expected {expected} mA");
        }
    }

    /// A listed miss (signoff/pending, padtab:playback:weight_hold_lag): the upper trajectory
    /// closes on the lower one at 6 V/ns, so the weight climbs from 0.07 to 0.475 within the
    /// last picosecond before the gap passes 1 mV. The hold node, which lags the weight by
    /// about 1 ps, keeps about 0.08 where the design asks for 0.475.
    #[test]
    #[ignore]
    fn composite_weight_hold_on_a_fast_approach() {
        const MA: f64 = 1e-3;
        let gap = 0.95e-3;
        let high = table(&[0.0, 1.0 * NS, 1.1 * NS, 3.0 * NS], &[0.8, 0.8, 0.2 + gap, 0.2 + gap]);
        let term = Term {
            fixtures: vec![
                fixture_term(0.0, table(&[0.0, 3.0 * NS], &[0.2, 0.2]), table(&[0.0, 3.0 * NS], &[0.0, 0.0])),
                fixture_term(1.8, high, table(&[0.0, 3.0 * NS], &[10.0 * MA, 10.0 * MA])),
            ],
            fixture_difference: 0.0,
        };
        let run = Run::new("weight_fast");
        let values = run.ngspice(&composite_deck(&run, &term, &[format!("{}", 0.2 + gap / 2.0)], &[2.0 * NS]));
        let read = value(&values, "i0_0");
        assert!((read - 4.75 * MA).abs() < 1e-2 * MA, "{read} A, expected 4.75 mA");
    }

    #[test]
    fn closest_approach_of_two_trajectories() {
        let low = table(&[0.0, 1.0 * NS, 2.0 * NS], &[0.2, 0.5, 0.2]);
        let high = table(&[0.0, 1.5 * NS, 3.0 * NS], &[0.9, 0.6, 0.9]);
        // 0.9 - 0.2, then 0.7 - 0.5 at 1 ns, 0.6 - 0.35 at 1.5 ns, 0.7 - 0.2 at 2 ns
        for (a, b) in [(&low, &high), (&high, &low)] {
            assert!((closest_approach(a, b) - 0.2).abs() < 1e-12);
        }
        let crossing = table(&[0.0, 3.0 * NS], &[0.0, 1.0]);
        assert_eq!(closest_approach(&low, &crossing), 0.0);
    }

    #[test]
    fn the_hold_is_written_only_where_trajectories_come_close() {
        for (gap, held) in [(2.01e-3, false), (1.99e-3, true)] {
            let low = table(&[0.0, 1.0 * NS, 2.0 * NS], &[0.2, 0.2, 0.2]);
            let high = table(&[0.0, 1.0 * NS, 2.0 * NS], &[0.8, 0.2 + gap, 0.8]);
            let term = Term {
                fixtures: vec![
                    fixture_term(0.0, low, table(&[0.0, 2.0 * NS], &[0.0, 0.0])),
                    fixture_term(1.8, high, table(&[0.0, 2.0 * NS], &[1e-3, 1e-3])),
                ],
                fixture_difference: 0.0,
            };
            let mut text = String::new();
            render_composite(&mut text, &term).unwrap();
            assert_eq!(text.contains("Chold0") && text.contains("? v(hold0,VSSQ)"), held, "gap {gap} V:\n{text}");
        }
    }

    #[test]
    fn two_edges_plain_fit_lines_and_parse() {
        let model = model();
        let edges = [
            (0.5 * NS, Direction::Rising),
            (0.8 * NS, Direction::Falling),
        ];
        let run = Run::new("parse");
        for plain in [false, true] {
            let playback = build(&model, &edges, plain, "buf_test").unwrap();
            for line in playback.text.lines() {
                assert!(line.len() <= MAX_LINE, "{line}");
                assert!(!line.contains('\t'));
            }
            let continued = playback.text.lines().filter(|l| l.starts_with('+')).count();
            assert!(continued > 10);
            let elements: Vec<&str> = playback
                .text
                .lines()
                .filter(|l| !l.starts_with(['*', '+', '.']))
                .map(|l| l.split_whitespace().next().unwrap())
                .collect();
            assert_eq!(
                elements,
                [
                    "Bpullup",
                    "Bpulldown",
                    "Bpower_clamp",
                    "Bgnd_clamp",
                    "Cpullup",
                    "Cpulldown",
                    "Vtrack0",
                    "Vterm0",
                    "Vtrack1",
                    "Vterm1",
                    "Bweight0",
                    "Bcomposite",
                    "Vabove",
                    "Vbelow",
                    "Bbeyond",
                    "Rabove",
                    "Rbelow",
                    "Vku",
                    "Rku",
                    "Vkd",
                    "Rkd"
                ]
            );

            let include = run.include("playback.sp", &playback.text);
            let deck = format!(
                "playback of two edges\n{include}\n\
                 Vsupply vddq 0 {VDDQ}\n\
                 Xbuffer pad vddq 0 buf_test\n\
                 Rload pad 0 50\n\
                 .control\n\
                 tran 1p 2n\n\
                 meas tran v_end find v(pad) at=2n\n\
                 .endc\n.end\n"
            );
            let values = run.ngspice(&deck);
            let low = dc_level(&model, 0.0, 1.0, 50.0, 0.0).unwrap();
            assert!((value(&values, "v_end") - low).abs() < 1e-3);
        }
    }

    /// three overlapping edges, the last before the first two have settled
    const OVERLAPPING: [(f64, Direction); 3] = [(0.5 * NS, Direction::Rising), (0.65 * NS, Direction::Falling), (0.8 * NS, Direction::Rising)];

    #[test]
    fn one_instance_with_both_sums_plays_the_refined_and_the_plain_playback() {
        let model = model();
        let name = |tag: &str| format!("buf_{tag}");
        let refined = build(&model, &OVERLAPPING, false, &name("refined")).unwrap();
        let plain = build(&model, &OVERLAPPING, true, &name("plain")).unwrap();
        let solved = |direction| solve_edge(&model, direction).unwrap();
        let both = build_both(&model, solved(Direction::Rising), solved(Direction::Falling), &OVERLAPPING, &name("both")).unwrap();
        assert!(both.text.contains(".subckt buf_both PAD VDDQ VSSQ VDDQ_PLAIN"));

        let run = Run::new("both");
        let mut deck = String::from("refined, plain and both sums\n");
        for playback in [&refined, &plain, &both] {
            let _ = writeln!(deck, "{}", run.include(&format!("{}.sp", playback.text.len()), &playback.text));
        }
        let _ = writeln!(
            deck,
            "Vsupply supply 0 {VDDQ}\n\
             Vrefined supply vddq_refined 0\nXrefined pad_refined vddq_refined 0 buf_refined\nRrefined pad_refined 0 50\n\
             Vplain supply vddq_plain 0\nXplain pad_plain vddq_plain 0 buf_plain\nRplain pad_plain 0 50\n\
             Vboth supply vddq_both 0\nVdifference supply difference_both 0\n\
             Xboth pad_both vddq_both 0 difference_both buf_both\nRboth pad_both 0 50\n\
             .control\ntran 1p 3n 0 1p"
        );
        let times = [0.55, 0.7, 0.9, 1.2, 2.9].map(|t| t * NS);
        for (j, t) in times.iter().enumerate() {
            for ammeter in ["vrefined", "vplain", "vboth", "vdifference"] {
                let _ = writeln!(deck, "meas tran {ammeter}_{j} find i({ammeter}) at={t:e}");
            }
        }
        deck.push_str(".endc\n.end\n");
        let values = run.ngspice(&deck);

        for j in 0..times.len() {
            let read = |ammeter: &str| value(&values, &format!("{ammeter}_{j}"));
            let (refined, plain, both, difference) = (read("vrefined"), read("vplain"), read("vboth"), read("vdifference"));
            assert!((both - refined).abs() < 1e-9, "at {:e} s: {both} A against {refined} A", times[j]);
            assert!((both + difference - plain).abs() < 5e-5, "at {:e} s: {} A against {plain} A", times[j], both + difference);
        }
        // after the edges the plain sum keeps the falling table's I(0) less the rising one's
        let late = value(&values, "vdifference_4");
        assert!(late.abs() > 1e-3, "{late} A");
    }

    #[test]
    fn the_shared_vertices_keep_every_table_within_its_share() {
        let model = model();
        let playback = build(&model, &OVERLAPPING, false, "buf_test").unwrap();
        let exact = composite_term(&model, &playback.rising, &playback.falling, &OVERLAPPING, false).unwrap();
        let budgets = Budgets::DEFAULT;
        let mut worst_vt: f64 = 0.0;
        let mut worst_it: f64 = 0.0;
        for (played, exact) in playback.term.fixtures.iter().zip(&exact.fixtures) {
            for &t in exact.trajectory.x.iter().chain(&exact.term.x) {
                let table = edge_table(&model, edge_at(&OVERLAPPING, t), exact.v_fixture).unwrap();
                let swing = (table.voltage.last() - table.voltage.first()).abs();
                let peak = table.current.max_abs();
                worst_vt = worst_vt.max((played.trajectory.eval(t) - exact.trajectory.eval(t)).abs() / swing);
                worst_it = worst_it.max((played.term.eval(t) - exact.term.eval(t)).abs() / peak);
            }
        }
        assert!(worst_vt <= RESAMPLE_SHARE * budgets.waveform_share * (1.0 + 1e-9), "{worst_vt}");
        assert!(worst_it <= RESAMPLE_SHARE * budgets.composite_share * (1.0 + 1e-9), "{worst_it}");
        assert!(worst_it > 0.0, "the terms were played exactly");

        // ku from the played netlist's own PWL source against the exact sum: its draw at each
        // fixture's pad, against that fixture's peak, and at the 40 ohm pullup's 45 mA
        let (ku, _) = superposed_coefficients(&playback.rising, &playback.falling, &OVERLAPPING).unwrap();
        let played_ku = pwl_of(&playback.text, "Vku");
        let mut worst_draw: f64 = 0.0;
        let mut worst_ku: f64 = 0.0;
        for &t in &ku.x {
            let error = (played_ku.eval(t) - ku.eval(t)).abs();
            worst_ku = worst_ku.max(error * 0.045);
            for fixture in &exact.fixtures {
                let table = edge_table(&model, edge_at(&OVERLAPPING, t), fixture.v_fixture).unwrap();
                let draw = model.pullup.eval(VDDQ - fixture.trajectory.eval(t)).abs();
                worst_draw = worst_draw.max(error * draw / table.current.max_abs());
            }
        }
        assert!(worst_ku <= RESAMPLE_SHARE * budgets.iv_amps * (1.0 + 1e-6), "{worst_ku}");
        assert!(worst_draw <= DRAW_SHARE * budgets.composite_share * (1.0 + 1e-6), "{worst_draw}");

        let resampled = playback.resampled;
        assert!((resampled.vt_pct - 100.0 * worst_vt).abs() < 1e-9, "{resampled:?} against {worst_vt}");
        // the netlist's seven digits put up to 5e-7 on ku
        assert!((resampled.it_pct - 100.0 * (worst_it + worst_draw)).abs() < 1e-3, "{resampled:?} against {worst_it} and {worst_draw}");
        assert!((resampled.iv_ma - 1e3 * worst_ku).abs() < 1e-4, "{resampled:?} against {worst_ku}");
        assert!(resampled.vertices < exact.fixtures[0].term.len());
    }

    /// a PWL source of a written playback, read back from its text
    fn pwl_of(text: &str, name: &str) -> Table {
        let mut numbers = Vec::new();
        let mut inside = false;
        for line in text.lines() {
            if line.starts_with(&format!("{name} ")) {
                inside = true;
                numbers.extend(line.split_once("PWL(").unwrap().1.split_whitespace().map(String::from));
            } else if inside && line.starts_with('+') {
                numbers.extend(line[1..].split_whitespace().map(String::from));
            } else if inside {
                break;
            }
        }
        let values: Vec<f64> = numbers.iter().map(|w| w.trim_end_matches(')').parse().unwrap()).collect();
        let (x, y): (Vec<f64>, Vec<f64>) = values.chunks(2).map(|pair| (pair[0], pair[1])).unzip();
        Table::new(x, y).unwrap()
    }

    /// Four fixtures on shared times whose terms are a common predriver current plus -(k - ku)
    /// Ipu at their pads, with the top pair's share 0.8 and the bottom pair's 0.3, and ku
    /// rising from 0.2 to 0.6
    fn shares(edges: &[(f64, Direction)]) -> Beyond {
        let model = model();
        let times = [0.0, 0.5 * NS, 1.0 * NS, 1.5 * NS, 2.5 * NS, 3.0 * NS];
        let ku = table(&times, &[0.2, 0.3, 0.4, 0.5, 0.6, 0.6]);
        let pads = [
            [0.1, 0.15, 0.2, 0.25, 0.3, 0.35],
            [0.5, 0.52, 0.55, 0.6, 0.65, 0.7],
            [0.9, 0.94, 0.96, 1.0, 1.02, 1.05],
            [1.2, 1.25, 1.3, 1.4, 1.45, 1.5],
        ];
        let shares = [0.3, 0.3, 0.8, 0.8];
        let fixtures = pads
            .iter()
            .zip(shares)
            .enumerate()
            .map(|(k, (pad, share))| {
                let term: Vec<f64> = times
                    .iter()
                    .zip(pad)
                    .map(|(&t, &v)| 2e-3 * t / NS - (share - ku.eval(t)) * model.pullup.eval(VDDQ - v))
                    .collect();
                fixture_term(0.6 * k as f64, table(&times, pad), table(&times, &term))
            })
            .collect();
        beyond(&model, edges, &ku, &Term { fixtures, fixture_difference: 0.0 }).unwrap()
    }

    /// A rising edge in force takes the top pair's share above the trajectories and a falling
    /// one the bottom pair's below them, in either order of the edges; the predriver pulse,
    /// common to the pair, drops out.
    #[test]
    fn beyond_takes_the_outermost_pair_on_the_side_of_the_edge_in_force() {
        let ku = [0.2, 0.3, 0.4, 0.5, 0.6, 0.6];
        let rising_first = shares(&[(0.0, Direction::Rising), (1.0 * NS, Direction::Falling)]);
        let falling_first = shares(&[(0.0, Direction::Falling), (1.0 * NS, Direction::Rising)]);
        for k in 0..6 {
            let rising_in_force = k <= 2;
            let (above, below) = if rising_in_force { (0.8 - ku[k], 0.0) } else { (0.0, 0.3 - ku[k]) };
            assert!((rising_first.above.y[k] - above).abs() < 1e-12, "vertex {k}: above {}", rising_first.above.y[k]);
            assert!((rising_first.below.y[k] - below).abs() < 1e-12, "vertex {k}: below {}", rising_first.below.y[k]);
            let (above, below) = if rising_in_force { (0.0, 0.3 - ku[k]) } else { (0.8 - ku[k], 0.0) };
            assert!((falling_first.above.y[k] - above).abs() < 1e-12, "vertex {k}: above {}", falling_first.above.y[k]);
            assert!((falling_first.below.y[k] - below).abs() < 1e-12, "vertex {k}: below {}", falling_first.below.y[k]);
        }
    }

    /// the share of a pair whose terms give `share` at one vertex, with ku 0.5 and the pads
    /// 0.1 and `gap` V apart
    fn pair_share(share: f64, gap: f64) -> f64 {
        let model = model();
        let times = [0.0, 1.0 * NS];
        let pads = [0.6, 0.6 + gap];
        let fixtures = pads
            .iter()
            .enumerate()
            .map(|(k, &v)| {
                let term = -(share - 0.5) * model.pullup.eval(VDDQ - v);
                fixture_term(0.9 * k as f64, table(&times, &[v, v]), table(&times, &[term, term]))
            })
            .collect();
        let ku = table(&times, &[0.5, 0.5]);
        let beyond = beyond(&model, &[(0.0, Direction::Rising)], &ku, &Term { fixtures, fixture_difference: 0.0 }).unwrap();
        beyond.above.y[1] + 0.5
    }

    #[test]
    fn beyond_holds_the_share_between_0_and_its_limit() {
        for (share, expected) in [(SHARE_LIMIT - 1e-3, SHARE_LIMIT - 1e-3), (SHARE_LIMIT + 1e-3, SHARE_LIMIT), (1e-3, 1e-3), (-1e-3, 0.0)] {
            let read = pair_share(share, 0.1);
            assert!((read - expected).abs() < 1e-9, "share {share}: {read}, expected {expected}");
        }
    }

    /// The largest [Pullup] current between the rails is 45 mA, so the floor is 0.45 mA, 18 mV
    /// of the 40 ohm table.
    #[test]
    fn beyond_gives_no_share_where_the_pair_s_pullup_currents_meet() {
        let gap = SHARE_FLOOR * 0.045 / 0.025;
        assert!((pair_share(0.8, gap * 1.01) - 0.8).abs() < 1e-9);
        assert!((pair_share(0.8, gap * 0.99) - 0.5).abs() < 1e-12);
    }

    #[test]
    fn beyond_refuses_a_single_fixture_or_times_that_are_not_shared() {
        let model = model();
        let times = [0.0, 1.0 * NS];
        let ku = table(&times, &[0.5, 0.5]);
        let edges = [(0.0, Direction::Rising)];
        let one = Term { fixtures: vec![fixture_term(0.0, table(&times, &[0.1, 0.2]), table(&times, &[0.0, 0.0]))], fixture_difference: 0.0 };
        assert!(beyond(&model, &edges, &ku, &one).unwrap_err().0.contains("at least 2"));
        let apart = Term {
            fixtures: vec![
                fixture_term(0.0, table(&times, &[0.1, 0.2]), table(&times, &[0.0, 0.0])),
                fixture_term(0.9, table(&[0.0, 2.0 * NS], &[0.6, 0.7]), table(&[0.0, 2.0 * NS], &[0.0, 0.0])),
            ],
            fixture_difference: 0.0,
        };
        assert!(beyond(&model, &edges, &ku, &apart).unwrap_err().0.contains("shared vertex times"));
    }

    /// The pad forced above the highest trajectory while a rising edge is in force, below the
    /// lowest while a falling one is, and between them, at times off the vertices and in the
    /// last interval. Above, I(VDDQ) is the top term less the share times the [Pullup]
    /// table's current at the pad less that at the trajectory; the table is 25 mA/V between
    /// the rails.
    #[test]
    fn the_term_goes_on_along_the_pullup_table_beyond_the_outermost_trajectories() {
        const MA: f64 = 1e-3;
        let model = model();
        let times = [0.0, 1.0 * NS, 2.0 * NS, 4.0 * NS];
        let term = Term {
            fixtures: vec![
                fixture_term(0.0, table(&times, &[0.3, 0.2, 0.25, 0.35]), table(&times, &[1.0 * MA, 2.0 * MA, 1.5 * MA, 1.2 * MA])),
                fixture_term(0.9, table(&times, &[0.8, 0.7, 0.75, 0.85]), table(&times, &[3.0 * MA, 4.0 * MA, 3.5 * MA, 3.1 * MA])),
                fixture_term(1.8, table(&times, &[1.2, 1.1, 1.0, 1.3]), table(&times, &[5.0 * MA, 7.0 * MA, 6.0 * MA, 5.5 * MA])),
            ],
            fixture_difference: 0.0,
        };
        let shares = Beyond {
            above: table(&times, &[0.1, 0.3, 0.0, 0.0]),
            below: table(&times, &[0.0, 0.0, 0.2, 0.4]),
        };
        let mut subcircuit = String::from(".subckt composite PAD VDDQ VSSQ\n");
        render_composite(&mut subcircuit, &term).unwrap();
        render_beyond(&mut subcircuit, &model, &term, &shares).unwrap();
        subcircuit.push_str(".ends composite\n");
        let run = Run::new("beyond");
        let mut deck = format!("composite-current source beyond the trajectories\n{}\n", run.include("composite.sp", &subcircuit));
        let pads = [1.5, 0.05, 0.5];
        for (k, pad) in pads.iter().enumerate() {
            let _ = writeln!(deck, "Vpad{k} pad{k} 0 {pad}\nVsense{k} supply vddq{k} 0\nX{k} pad{k} vddq{k} 0 composite");
        }
        let _ = writeln!(deck, "Vsupply supply 0 {VDDQ}\n.control\ntran 1p 5n 0 1p");
        let at = [0.5 * NS, 3.0 * NS, 4.5 * NS];
        for k in 0..pads.len() {
            for (j, t) in at.iter().enumerate() {
                let _ = writeln!(deck, "meas tran i{k}_{j} find i(vsense{k}) at={t:e}");
            }
        }
        deck.push_str(".endc\n.end\n");
        let values = run.ngspice(&deck);

        // at 0.5 ns the top trajectory is 1.15 V, its term 6 mA and the share above 0.2; at
        // 3 ns the bottom trajectory is 0.3 V, its term 1.35 mA and the share below 0.3; at
        // 4.5 ns 0.35 V, 1.2 mA and 0.4. The pad at 0.5 V lies between the two lower
        // trajectories: 0.25 and 0.75 V with terms of 1.5 and 3.5 mA at 0.5 ns, 0.3 and
        // 0.8 V with 1.35 and 3.3 mA at 3 ns, 0.35 and 0.85 V with 1.2 and 3.1 mA beyond 4 ns
        let pull = |v: f64| -0.025 * (VDDQ - v);
        let hand = [
            [6.0 * MA - 0.2 * (pull(1.5) - pull(1.15)), 5.75 * MA, 5.5 * MA],
            [1.5 * MA, 1.35 * MA - 0.3 * (pull(0.05) - pull(0.3)), 1.2 * MA - 0.4 * (pull(0.05) - pull(0.35))],
            [2.5 * MA, 1.35 * MA + 0.4 * 1.95 * MA, 1.2 * MA + 0.3 * 1.9 * MA],
        ];
        for (k, row) in hand.iter().enumerate() {
            for (j, expected) in row.iter().enumerate() {
                let read = value(&values, &format!("i{k}_{j}"));
                assert!((read - expected).abs() < 2e-3 * MA, "pad {} V at {:e} s: {read} A, expected {expected} A", pads[k], at[j]);
            }
        }
    }

    #[test]
    fn the_edge_in_force_is_the_last_one_started() {
        for (t, direction) in [(0.0, Direction::Rising), (0.649 * NS, Direction::Rising), (0.65 * NS, Direction::Falling), (0.7 * NS, Direction::Falling), (5.0 * NS, Direction::Rising)] {
            assert_eq!(edge_at(&OVERLAPPING, t), direction, "{t:e}");
        }
    }

    #[test]
    fn extrapolated_header_gives_note() {
        let mut model = model();
        let edges = [(1.0 * NS, Direction::Rising)];
        let text = build(&model, &edges, false, "buf_test").unwrap().text;
        assert!(!text.contains("outside -40 to 125 C"));

        model.header.temp = 150.0;
        model.header.extrapolated = true;
        let text = build(&model, &edges, false, "buf_test").unwrap().text;
        let subcircuit = text.split_once(".subckt").unwrap().1;
        assert!(subcircuit.lines().any(|l| l == EXTRAPOLATION_NOTE));
        assert!(subcircuit.contains("* buffer buf_test, corner tt_025C, 150 C"));
    }

    #[test]
    fn time_sources_start_at_zero_and_end_at_table_end() {
        let model = model();
        let edges = [(1.0 * NS, Direction::Rising)];
        let playback = build(&model, &edges, false, "buf_test").unwrap();
        let vku = playback
            .text
            .lines()
            .find(|l| l.starts_with("Vku"))
            .unwrap();
        assert!(vku.starts_with("Vku ku_weight VSSQ PWL(0.000000e+00 0.000000e+00 1.000000e-09 "));

        // an edge at 0 s gives no second point at 0 s
        let at_zero = build(&model, &[(0.0, Direction::Rising)], false, "buf_test").unwrap();
        let term = &playback.term.fixtures[0].term;
        let items = time_items(term, "term").unwrap();
        assert_eq!(items.len(), term.len() + 1);
        let zero_term = &at_zero.term.fixtures[0].term;
        let zero_items = time_items(zero_term, "term").unwrap();
        assert_eq!(zero_items.len(), zero_term.len());
        assert!(zero_items[0].starts_with("0.000000e+00 "));
        let end = term.x.last().unwrap();
        assert!(items.last().unwrap().starts_with(&number(*end, DIGITS)));
        assert!(items.last().unwrap().ends_with(')'));

        let early = table(&[-1e-12, 1.0 * NS], &[0.0, 1.0]);
        assert!(time_items(&early, "ku").is_err());
    }

    #[test]
    fn current_items_add_flat_ends() {
        let ramp = table(&[-1.0, 0.5, 2.0], &[-3.0, 1.0, 4.0]);
        assert_eq!(
            current_items(&ramp),
            [
                "-1.010000e+02, -3.000000e+00,",
                "-1.000000e+00, -3.000000e+00,",
                "5.000000e-01, 1.000000e+00,",
                "2.000000e+00, 4.000000e+00,",
                "1.020000e+02, 4.000000e+00)",
            ]
        );
    }

    #[test]
    fn numbers_keep_seven_digits_and_times_stay_apart() {
        assert_eq!(number(-0.0, DIGITS), "0.000000e+00");
        assert_eq!(number(1.23456789e-12, DIGITS), "1.234568e-12");
        assert_eq!(number(-45.0, DIGITS), "-4.500000e+01");
        assert_eq!(abscissa_digits(&[0.0, 1e-9, 2.5e-9]), 7);
        // 12.345671 ns and 1 fs on merge at seven digits
        assert_eq!(abscissa_digits(&[1.2345671e-8, 1.2345672e-8]), 8);
        assert_eq!(abscissa_digits(&[1.2345671e-8, 1.2345671e-8 + 1e-15]), 8);
        assert_eq!(abscissa_digits(&[1.2345671e-8, 1.2345671e-8 + 1e-16]), 9);
    }

    #[test]
    fn card_wraps_at_eighty_characters() {
        let mut text = String::new();
        let head = "X".repeat(69);
        card(&mut text, &head, &["1234567890".into(), "abc".into()]);
        assert_eq!(text, format!("{head} 1234567890\n+ abc\n"));
        let mut text = String::new();
        card(&mut text, &head, &["12345678901".into()]);
        assert_eq!(text, format!("{head}\n+ 12345678901\n"));
    }

    #[test]
    fn bad_names_fail() {
        let model = model();
        let edges = [(1.0 * NS, Direction::Rising)];
        for name in ["", "buf test", "1buf", "buf-test", &"b".repeat(41)] {
            assert!(build(&model, &edges, false, name).is_err(), "{name}");
        }
        assert!(build(&model, &edges, false, &"b".repeat(40)).is_ok());
    }

    #[test]
    fn bad_edge_lists_fail() {
        let model = model();
        let rising = Direction::Rising;
        let falling = Direction::Falling;
        let lists: [&[(f64, Direction)]; 5] = [
            &[],
            &[(-1e-15, rising)],
            &[(f64::NAN, rising)],
            &[(1.0 * NS, rising), (2.0 * NS, rising)],
            &[(2.0 * NS, rising), (1.0 * NS, falling)],
        ];
        for edges in lists {
            assert!(
                build(&model, edges, false, "buf_test").is_err(),
                "{edges:?}"
            );
        }
        assert!(build(&model, &[(0.0, falling)], false, "buf_test").is_ok());

        // the next edge just inside and just past the input ramp of the one before
        let inside = build(&model, &[(1.0 * NS, rising), (1.0 * NS + INPUT_RAMP * 0.999, falling)], false, "buf_test");
        let error = inside.unwrap_err().0;
        assert!(error.contains("1.04995e-9") && error.contains("1e-9"), "{error}");
        assert!(build(&model, &[(1.0 * NS, rising), (1.0 * NS + INPUT_RAMP * 1.001, falling)], false, "buf_test").is_ok());
    }

    /// the test model written as an IBIS file, and the arguments of a playback of it
    fn playback_arguments(run: &Run, edges: &str, out: &std::path::Path) -> Vec<String> {
        let ibs = run.folder.join("buf_test.ibs");
        std::fs::write(&ibs, crate::ibis::write(&model(), &Budgets::DEFAULT).unwrap()).unwrap();
        [ibs.to_str().unwrap(), "--edges", edges, "--out", out.to_str().unwrap()].map(String::from).to_vec()
    }

    #[test]
    fn edge_times_that_are_not_finite_fail() {
        let run = Run::new("infinite");
        let out = run.folder.join("playback.sp");
        main(&mut playback_arguments(&run, "1e-9:r", &out)).unwrap();
        assert!(out.exists());
        for edges in ["inf:r", "-inf:r", "+INF:f", "Infinity:r", "NaN:f", "nan:r", "1e-9:r,inf:f"] {
            let err = main(&mut playback_arguments(&run, edges, &out)).unwrap_err();
            let edge = edges.split(',').next_back().unwrap();
            assert!(err.contains(edge) && err.contains("not a finite number of seconds"), "{edges}: {err}");
        }
    }

    #[test]
    fn output_in_a_missing_folder_names_the_path() {
        let run = Run::new("missing");
        let out = run.folder.join("missing_folder/x.sp");
        let err = main(&mut playback_arguments(&run, "1e-9:r", &out)).unwrap_err();
        assert!(err.contains(&out.display().to_string()), "{err}");
        assert!(!run.folder.join("missing_folder").exists());
    }

    #[test]
    fn broken_model_fails() {
        let edges = [(1.0 * NS, Direction::Rising)];
        let mut one_fixture = model();
        one_fixture.falling.pop();
        assert!(build(&one_fixture, &edges, false, "buf_test").is_err());
        let mut negative = model();
        negative.c_comp_pullup = -1e-13;
        assert!(build(&negative, &edges, false, "buf_test").is_err());
    }

    #[test]
    fn line_of_81_characters_fails() {
        let mut model = model();
        let edges = [(1.0 * NS, Direction::Rising)];
        // "* buffer buf_test, corner " and ", 25 C, VDDQ 1.8 V" take 44 characters
        model.header.corner = "c".repeat(36);
        let text = build(&model, &edges, false, "buf_test").unwrap().text;
        assert!(text.lines().any(|l| l.len() == 80));
        model.header.corner = "c".repeat(37);
        assert!(build(&model, &edges, false, "buf_test").is_err());
    }
}

/// the playback of one rise then one fall a duration D apart, written beside the model
pub fn write_default(model: &Model, rising: Solved, falling: Solved, path: &std::path::Path, duration: f64) -> Result<()> {
    let edges = [(crate::extract::DELAY, Direction::Rising), (crate::extract::DELAY + duration, Direction::Falling)];
    let built = build_solved(model, rising, falling, &edges, false, &model.header.buffer)?;
    files::write(path, built.text)?;
    Ok(())
}

fn parse_edges(text: &str) -> Result<Vec<(f64, Direction)>> {
    let mut edges = Vec::new();
    for item in text.split(',') {
        let Some((time, sense)) = item.trim().split_once(':') else {
            fail!("edge {item} is not TIME:r or TIME:f");
        };
        let seconds: f64 = time.parse().map_err(|_| Error(format!("edge time {time} is not a number (seconds)")))?;
        if !seconds.is_finite() {
            fail!("edge {}: the time {time} is not a finite number of seconds", item.trim());
        }
        let direction = match sense {
            "r" => Direction::Rising,
            "f" => Direction::Falling,
            _ => fail!("edge {item}: direction must be r or f"),
        };
        edges.push((seconds, direction));
    }
    Ok(edges)
}

/// padtab playback MODEL.ibs --edges T:r,T:f,... [--plain] --out FILE
pub fn main(args: &mut Vec<String>) -> std::result::Result<(), String> {
    let run = |args: &mut Vec<String>| -> Result<()> {
        let Some(edges) = crate::cli::take(args, "--edges")? else { fail!("playback needs --edges") };
        let Some(out) = crate::cli::take(args, "--out")? else { fail!("playback needs --out") };
        let plain = crate::cli::flag(args, "--plain");
        if args.len() != 1 {
            fail!("playback needs exactly one MODEL.ibs");
        }
        let ibs = args.remove(0);
        let model = crate::ibis::read_file(std::path::Path::new(&ibs))?;
        let built = build(&model, &parse_edges(&edges)?, plain, &model.header.buffer)?;
        files::write(std::path::Path::new(&out), built.text)?;
        Ok(())
    };
    run(args).map_err(|e| e.to_string())
}
