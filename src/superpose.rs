use crate::fail;
use crate::model::{Direction, EdgeTable, Model, Result, Table};
use crate::solve::{Solved, supply};

/// width given to the step of a plain sum at a later edge's time
const STEP: f64 = 1e-15;
/// sample times closer than this are taken as one
const MERGE: f64 = 1e-18;

/// one fixture's pad trajectory, of the edge in force, and its superposed composite-current term
#[derive(Debug, Clone, PartialEq)]
pub struct FixtureTerm {
    pub v_fixture: f64,
    pub trajectory: Table,
    pub term: Table,
}

/// the fixtures' terms, lowest V_fixture first
#[derive(Debug, Clone, PartialEq)]
pub struct Term {
    pub fixtures: Vec<FixtureTerm>,
    pub fixture_difference: f64,
}

/// where two fixtures' trajectories come closer than this, their weight holds its last value
pub const HOLD_GAP: f64 = 1e-3;

fn merge_times(mut times: Vec<f64>) -> Vec<f64> {
    times.sort_by(f64::total_cmp);
    let mut merged: Vec<f64> = Vec::with_capacity(times.len());
    for t in times {
        match merged.last() {
            Some(&last) if t - last <= MERGE => {}
            _ => merged.push(t),
        }
    }
    merged
}

fn sum_at(edges: &[(f64, &Table)], shift: bool, t: f64) -> f64 {
    let (first_time, first) = edges[0];
    let mut sum = first.eval(t.max(first_time) - first_time);
    for &(time, table) in &edges[1..] {
        if t <= time {
            break;
        }
        sum += table.eval(t - time);
        if shift {
            sum -= table.eval(0.0);
        }
    }
    sum
}

/// edge times that are finite and strictly increasing, and at least one edge
fn check_times(edges: &[(f64, &Table)]) -> Result<()> {
    if edges.is_empty() {
        fail!("superposition of an empty edge list");
    }
    for (index, (time, _)) in edges.iter().enumerate() {
        if !time.is_finite() {
            fail!(
                "edge {} of the superposition is at t = {} s",
                index + 1,
                time
            );
        }
    }
    for (index, pair) in edges.windows(2).enumerate() {
        if pair[1].0 <= pair[0].0 {
            fail!(
                "edge times are not strictly increasing: edge {} at {:e} s follows {:e} s",
                index + 2,
                pair[1].0,
                pair[0].0
            );
        }
    }
    Ok(())
}

/// Sums the tables of an edge list, each from its own edge time. A table's part before its own
/// time zero is dropped. The plain sum steps by s_j(0) between t_j and t_j + STEP.
pub fn superpose(edges: &[(f64, &Table)], shift: bool) -> Result<Table> {
    check_times(edges)?;

    let mut times = Vec::new();
    for (index, &(time, table)) in edges.iter().enumerate() {
        times.push(time);
        if index > 0 && !shift {
            times.push(time + STEP);
        }
        times.extend(table.x.iter().map(|x| x + time).filter(|&t| t >= time));
    }
    let times = merge_times(times);
    let values = times.iter().map(|&t| sum_at(edges, shift, t)).collect();
    Table::new(times, values)
}

/// The table of the edge in force at each time, each from its own edge time: before the
/// second edge the first one's, and so on. The value steps between t_j and t_j + STEP.
pub fn in_force(edges: &[(f64, &Table)]) -> Result<Table> {
    check_times(edges)?;
    let mut times = Vec::new();
    for (index, &(time, table)) in edges.iter().enumerate() {
        let end = edges.get(index + 1).map_or(f64::INFINITY, |next| next.0);
        times.push(time);
        times.extend(table.x.iter().map(|x| x + time).filter(|&t| t > time && t < end));
        if end.is_finite() {
            times.push(end);
        }
    }
    let times = merge_times(times);
    let at = |t: f64| -> f64 {
        let index = edges.partition_point(|&(time, _)| time <= t).max(1) - 1;
        let (time, table) = edges[index];
        table.eval((t - time).max(0.0))
    };
    let mut x = Vec::with_capacity(times.len());
    let mut y = Vec::with_capacity(times.len());
    for (i, &t) in times.iter().enumerate() {
        let starts_edge = i > 0 && edges[1..].iter().any(|&(time, _)| time == t);
        if starts_edge {
            let index = edges.partition_point(|&(time, _)| time < t) - 1;
            let (time, table) = edges[index];
            x.push(t);
            y.push(table.eval(t - time));
            x.push(t + STEP);
            y.push(at(t + STEP));
        } else {
            x.push(t);
            y.push(at(t));
        }
    }
    Table::new(x, y)
}

fn check_edges(rising: &Solved, falling: &Solved, edges: &[(f64, Direction)]) -> Result<()> {
    if rising.direction != Direction::Rising || falling.direction != Direction::Falling {
        fail!(
            "coefficients given as rising and falling are {} and {}",
            rising.direction.name(),
            falling.direction.name()
        );
    }
    for solved in [rising, falling] {
        let n = solved.t.len();
        if n == 0 || solved.ku.len() != n || solved.kd.len() != n {
            fail!(
                "{} coefficients hold {} times, {} ku and {} kd values",
                solved.direction.name(),
                n,
                solved.ku.len(),
                solved.kd.len()
            );
        }
    }
    for (index, pair) in edges.windows(2).enumerate() {
        if pair[0].1 == pair[1].1 {
            fail!(
                "edge {} is {} after a {} edge",
                index + 2,
                pair[1].1.name(),
                pair[0].1.name()
            );
        }
    }
    Ok(())
}

pub fn superposed_coefficients(
    rising: &Solved,
    falling: &Solved,
    edges: &[(f64, Direction)],
) -> Result<(Table, Table)> {
    check_edges(rising, falling, edges)?;
    let ku = [rising.ku_table(), falling.ku_table()];
    let kd = [rising.kd_table(), falling.kd_table()];
    Ok((
        superpose(&pick(&ku, edges), true)?,
        superpose(&pick(&kd, edges), true)?,
    ))
}

/// the rising or falling table of each edge
fn pick<'a>(tables: &'a [Table; 2], edges: &[(f64, Direction)]) -> Vec<(f64, &'a Table)> {
    edges
        .iter()
        .map(|&(time, direction)| match direction {
            Direction::Rising => (time, &tables[0]),
            Direction::Falling => (time, &tables[1]),
        })
        .collect()
}

/// the playback's own draw from VDDQ at one fixture, on the solved grid and the fixture's own times
fn fixture_draw(model: &Model, vddq: f64, solved: &Solved, fixture: &EdgeTable) -> Result<Table> {
    let ku = solved.ku_table();
    let times = merge_times(solved.t.iter().chain(&fixture.voltage.x).copied().collect());
    let values = times
        .iter()
        .map(|&t| {
            let v = fixture.voltage.eval(t);
            -ku.eval(t) * model.pullup.eval(vddq - v)
                - model.power_clamp.eval(vddq - v)
                - model.c_comp_pullup * fixture.voltage.slope(t)
        })
        .collect();
    Table::new(times, values)
}

/// the fixture tables of an edge, lowest V_fixture first
fn fixtures_by_voltage(model: &Model, direction: Direction) -> Result<Vec<&EdgeTable>> {
    let mut tables: Vec<&EdgeTable> = model.edges(direction).iter().collect();
    if tables.len() < 2 {
        fail!("{} edge has {} fixture tables, at least 2 are needed", direction.name(), tables.len());
    }
    if let Some(table) = tables.iter().find(|t| !t.v_fixture.is_finite()) {
        fail!("{} edge has a fixture table at V_fixture = {}", direction.name(), table.v_fixture);
    }
    tables.sort_by(|a, b| a.v_fixture.total_cmp(&b.v_fixture));
    if let Some(pair) = tables.windows(2).find(|pair| pair[0].v_fixture == pair[1].v_fixture) {
        fail!("{} edge has two fixture tables at V_fixture = {} V", direction.name(), pair[0].v_fixture);
    }
    Ok(tables)
}

/// Each fixture's composite-current term, the superposed [Composite Current] table less the
/// superposed draw of the playback's pullup, power clamp and C_comp_pullup at that fixture,
/// with the fixture's pad trajectory of the edge in force, which the playback interpolates it
/// by. An over-clocked edge's term is read where the pad lies among that edge's own
/// trajectories, because the pullup's part-drive current that the term carries depends on
/// the gate drive since its own input edge and on the pad voltage.
pub fn composite_term(
    model: &Model,
    rising: &Solved,
    falling: &Solved,
    edges: &[(f64, Direction)],
    plain: bool,
) -> Result<Term> {
    check_edges(rising, falling, edges)?;
    let vddq = supply(model)?;
    if !model.c_comp_pullup.is_finite() || model.c_comp_pullup < 0.0 {
        fail!(
            "model {} has C_comp_pullup = {} F",
            model.header.buffer,
            model.c_comp_pullup
        );
    }
    let rising_fixtures = fixtures_by_voltage(model, Direction::Rising)?;
    let falling_fixtures = fixtures_by_voltage(model, Direction::Falling)?;
    if rising_fixtures.len() != falling_fixtures.len() {
        fail!(
            "the rising edge has {} fixture tables and the falling edge {}",
            rising_fixtures.len(),
            falling_fixtures.len()
        );
    }

    // per fixture, composite, draw and pad superposed
    let mut fixtures = Vec::with_capacity(rising_fixtures.len());
    let mut largest = 0.0_f64;
    for (rising_fixture, falling_fixture) in rising_fixtures.into_iter().zip(falling_fixtures) {
        if rising_fixture.v_fixture != falling_fixture.v_fixture {
            fail!(
                "the rising edge has a fixture at V_fixture = {} V where the falling edge has one at {} V",
                rising_fixture.v_fixture,
                falling_fixture.v_fixture
            );
        }
        let rising_draw = fixture_draw(model, vddq, rising, rising_fixture)?;
        let falling_draw = fixture_draw(model, vddq, falling, falling_fixture)?;

        let mut composite_edges = Vec::with_capacity(edges.len());
        let mut draw_edges = Vec::with_capacity(edges.len());
        let mut pad_edges = Vec::with_capacity(edges.len());
        for &(time, direction) in edges {
            let (fixture, draw) = match direction {
                Direction::Rising => (rising_fixture, &rising_draw),
                Direction::Falling => (falling_fixture, &falling_draw),
            };
            largest = largest.max(fixture.current.max_abs());
            composite_edges.push((time, &fixture.current));
            draw_edges.push((time, draw));
            pad_edges.push((time, &fixture.voltage));
        }
        let composite = superpose(&composite_edges, !plain)?;
        let draw = superpose(&draw_edges, true)?;
        let times = merge_times(composite.x.iter().chain(&draw.x).copied().collect());
        let values = times.iter().map(|&t| composite.eval(t) - draw.eval(t)).collect();
        fixtures.push(FixtureTerm {
            v_fixture: rising_fixture.v_fixture,
            trajectory: in_force(&pad_edges)?,
            term: Table::new(times, values)?,
        });
    }
    if largest == 0.0 {
        fail!("the composite-current tables of the edge list are zero");
    }

    // largest difference of neighbouring fixtures' terms
    let mut difference = 0.0_f64;
    for pair in fixtures.windows(2) {
        for &t in pair[0].term.x.iter().chain(&pair[1].term.x) {
            difference = difference.max((pair[1].term.eval(t) - pair[0].term.eval(t)).abs());
        }
    }
    Ok(Term {
        fixtures,
        fixture_difference: difference / largest,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::solve::tests::linear_model;

    const NS: f64 = 1e-9;
    const MA: f64 = 1e-3;

    fn table(x: &[f64], y: &[f64]) -> Table {
        Table::new(x.to_vec(), y.to_vec()).unwrap()
    }

    fn rise_current() -> Table {
        table(
            &[0.0, 0.2 * NS, 0.5 * NS, 0.9 * NS, 1.5 * NS],
            &[0.0, 4.0 * MA, 31.0 * MA, 23.0 * MA, 20.0 * MA],
        )
    }

    fn fall_current() -> Table {
        table(
            &[0.0, 0.1 * NS, 0.4 * NS, 0.8 * NS, 1.2 * NS],
            &[20.0 * MA, 26.0 * MA, 9.0 * MA, 2.0 * MA, 0.0],
        )
    }

    fn close(table: &Table, t: f64, expected: f64) {
        let value = table.eval(t);
        assert!(
            (value - expected).abs() < 1e-12,
            "at {t}: {value} against {expected}"
        );
    }

    #[test]
    fn rise_then_fall_refined_and_plain() {
        let (rise, fall) = (rise_current(), fall_current());
        let edges = [(1.0 * NS, &rise), (2.0 * NS, &fall)];
        let refined = superpose(&edges, true).unwrap();
        let plain = superpose(&edges, false).unwrap();

        for sum in [&refined, &plain] {
            close(sum, 0.5 * NS, 0.0);
            // rise at 0.35 ns: 4 + 27 * 0.15 / 0.3
            close(sum, 1.35 * NS, 17.5 * MA);
        }

        // rise at 1.3 ns (last interval) 21 mA, fall at 0.3 ns 26 - 17 * 0.2 / 0.3 mA
        close(&refined, 2.3 * NS, (21.0 + 26.0 - 34.0 / 3.0 - 20.0) * MA);
        close(&plain, 2.3 * NS, (21.0 + 26.0 - 34.0 / 3.0) * MA);

        // rise held at 20 mA, fall at 1.0 ns (last interval) 1 mA
        close(&refined, 3.0 * NS, 1.0 * MA);
        close(&plain, 3.0 * NS, 21.0 * MA);

        // low state
        close(&refined, 4.0 * NS, 0.0);
        close(&plain, 4.0 * NS, 20.0 * MA);
        assert!(refined.last().abs() < 1e-15);
        assert!((plain.last() - 20.0 * MA).abs() < 1e-15);
    }

    #[test]
    fn plain_sum_steps_just_after_edge() {
        let (rise, fall) = (rise_current(), fall_current());
        let edges = [(1.0 * NS, &rise), (2.0 * NS, &fall)];
        let plain = superpose(&edges, false).unwrap();
        let at = plain.x.iter().position(|&t| t == 2.0 * NS).unwrap();
        assert_eq!(plain.x[at + 1], 2.0 * NS + STEP);
        // rise at 1.0 ns: 23 - 3 * 0.1 / 0.6 mA
        assert!((plain.y[at] - 22.5 * MA).abs() < 1e-12);
        // plus the fall's 20 mA, both tables 1 fs on: rise at -5 mA/ns, fall at +60 mA/ns
        assert!((plain.y[at + 1] - (42.5 * MA + 55e6 * STEP)).abs() < 1e-12);

        let refined = superpose(&edges, true).unwrap();
        assert!(!refined.x.contains(&(2.0 * NS + STEP)));
        close(&refined, 2.0 * NS, 22.5 * MA);
    }

    #[test]
    fn sample_grid_holds_every_shifted_breakpoint() {
        let (rise, fall) = (rise_current(), fall_current());
        let refined = superpose(&[(1.0 * NS, &rise), (2.0 * NS, &fall)], true).unwrap();
        // 1.0, 1.2, 1.5, 1.9, 2.5 and 2.0, 2.1, 2.4, 2.8, 3.2 ns
        assert_eq!(refined.len(), 10);
        assert_eq!(refined.x[0], 1.0 * NS);
    }

    #[test]
    fn three_overlapping_edges() {
        let (rise, fall) = (rise_current(), fall_current());
        let edges = [(0.0, &rise), (0.4 * NS, &fall), (0.8 * NS, &rise)];
        let refined = superpose(&edges, true).unwrap();
        let plain = superpose(&edges, false).unwrap();

        // rise at 0.65 ns: 31 - 8 * 0.15 / 0.4 = 28, fall at 0.25 ns: 26 - 17 * 0.15 / 0.3 = 17.5
        close(&refined, 0.65 * NS, (28.0 + 17.5 - 20.0) * MA);
        close(&plain, 0.65 * NS, (28.0 + 17.5) * MA);

        // rise at 1.1 ns: 22, fall at 0.7 ns: 9 - 7 * 0.3 / 0.4 = 3.75, rise at 0.3 ns: 13
        close(&refined, 1.1 * NS, (22.0 + 3.75 - 20.0 + 13.0) * MA);
        close(&plain, 1.1 * NS, (22.0 + 3.75 + 13.0) * MA);

        // first rise and fall over, second rise at 0.95 ns: 23 - 3 * 0.05 / 0.6 = 22.75
        close(&refined, 1.75 * NS, 22.75 * MA);
        close(&plain, 1.75 * NS, (20.0 + 0.0 + 22.75) * MA);

        // every edge over: the last table alone
        close(&refined, 3.0 * NS, 20.0 * MA);
    }

    #[test]
    fn bad_edge_lists_fail() {
        let (rise, fall) = (rise_current(), fall_current());
        assert!(superpose(&[], true).is_err());
        assert!(superpose(&[(2.0 * NS, &rise), (1.0 * NS, &fall)], true).is_err());
        assert!(superpose(&[(1.0 * NS, &rise), (1.0 * NS, &fall)], false).is_err());
        assert!(
            superpose(
                &[(1.0 * NS, &rise), (3.0 * NS, &fall), (2.0 * NS, &rise)],
                true
            )
            .is_err()
        );
        assert!(superpose(&[(f64::NAN, &rise)], true).is_err());
    }

    #[test]
    fn merge_limit() {
        let merged = merge_times(vec![1e-9 + 1.1e-18, 1e-9, 1e-9 + 0.9e-18]);
        assert_eq!(merged, [1e-9, 1e-9 + 1.1e-18]);
        let merged = merge_times(vec![2e-9 + 0.9e-18, 2e-9, 2e-9 - 1.1e-18]);
        assert_eq!(merged, [2e-9 - 1.1e-18, 2e-9]);
    }

    fn solved(direction: Direction, t: &[f64], ku: &[f64], kd: &[f64]) -> Solved {
        Solved {
            direction,
            t: t.to_vec(),
            ku: ku.to_vec(),
            kd: kd.to_vec(),
            raw_start: (ku[0], kd[0]),
            raw_end: (ku[ku.len() - 1], kd[kd.len() - 1]),
            ill_conditioned: 0,
            reproduction_error: 0.0,
        }
    }

    fn rising_coefficients() -> Solved {
        solved(
            Direction::Rising,
            &[0.0, 0.4 * NS, 1.0 * NS],
            &[0.0, 0.6, 1.0],
            &[1.0, 0.3, 0.0],
        )
    }

    fn falling_coefficients() -> Solved {
        solved(
            Direction::Falling,
            &[0.0, 0.3 * NS, 0.9 * NS],
            &[1.0, 0.5, 0.0],
            &[0.0, 0.45, 1.0],
        )
    }

    #[test]
    fn coefficients_over_three_edges() {
        let edges = [
            (0.0, Direction::Rising),
            (0.5 * NS, Direction::Falling),
            (1.0 * NS, Direction::Rising),
        ];
        let (ku, kd) =
            superposed_coefficients(&rising_coefficients(), &falling_coefficients(), &edges)
                .unwrap();

        // rise at 0.8 ns: 0.6 + 0.4 * 0.4 / 0.6, fall at 0.3 ns: 0.5 - 1
        close(&ku, 0.8 * NS, 0.6 + 0.8 / 3.0 - 0.5);
        // rise at 1.2 ns: 1, fall at 0.7 ns: 0.5 - 0.5 * 0.4 / 0.6 - 1, rise at 0.2 ns: 0.3
        close(&ku, 1.2 * NS, 1.0 + (0.5 - 1.0 / 3.0 - 1.0) + 0.3);
        close(&ku, 3.0 * NS, 1.0);
        // kd: rise at 0.8 ns: 0.3 - 0.3 * 0.4 / 0.6 = 0.1, fall at 0.3 ns: 0.45
        close(&kd, 0.8 * NS, 0.1 + 0.45);
        close(&kd, 3.0 * NS, 0.0);
        assert_eq!(kd.first(), 1.0);
    }

    #[test]
    fn coefficients_reject_bad_lists() {
        let (rising, falling) = (rising_coefficients(), falling_coefficients());
        let twice = [(0.0, Direction::Rising), (1.0 * NS, Direction::Rising)];
        assert!(superposed_coefficients(&rising, &falling, &twice).is_err());
        let swapped = [(0.0, Direction::Rising)];
        assert!(superposed_coefficients(&falling, &rising, &swapped).is_err());
        assert!(superposed_coefficients(&rising, &falling, &[]).is_err());
        let mut short = rising.clone();
        short.ku.pop();
        assert!(superposed_coefficients(&short, &falling, &swapped).is_err());
    }

    fn edge_table(v_fixture: f64, voltage: Table, current: Table) -> EdgeTable {
        EdgeTable {
            r_fixture: 50.0,
            v_fixture,
            voltage,
            current,
        }
    }

    /// linear I-V tables, a power clamp of -0.001 x A at VDDQ - V(PAD) = x, C_comp_pullup 1 pF
    fn composite_model() -> Model {
        let rising = vec![
            edge_table(
                1.8,
                table(&[0.0, 0.5 * NS, 1.0 * NS], &[0.8, 1.5, 1.8]),
                table(&[0.0, 0.4 * NS, 1.0 * NS], &[1.0 * MA, 12.0 * MA, 0.5 * MA]),
            ),
            edge_table(
                0.0,
                table(&[0.0, 0.5 * NS, 1.0 * NS], &[0.0, 0.6, 1.0]),
                table(&[0.0, 0.3 * NS, 1.0 * NS], &[0.0, 30.0 * MA, 20.0 * MA]),
            ),
        ];
        let falling = vec![
            edge_table(
                0.0,
                table(&[0.0, 0.3 * NS, 0.9 * NS], &[1.0, 0.5, 0.0]),
                table(
                    &[0.0, 0.2 * NS, 0.9 * NS],
                    &[20.0 * MA, 24.0 * MA, 1.5 * MA],
                ),
            ),
            edge_table(
                1.8,
                table(&[0.0, 0.3 * NS, 0.9 * NS], &[1.8, 1.4, 0.8]),
                table(&[0.0, 0.6 * NS, 0.9 * NS], &[0.2 * MA, 7.0 * MA, 1.0 * MA]),
            ),
        ];
        let mut model = linear_model(1.0, rising, falling);
        model.power_clamp = table(&[-1.8, 0.0, 3.6], &[0.05, 0.0, -3.6 * MA]);
        model.c_comp_pullup = 1e-12;
        model.c_comp_pulldown = 2e-12;
        model
    }

    fn composite_rising() -> Solved {
        solved(Direction::Rising, &[0.0, 0.5 * NS, 1.0 * NS], &[0.0, 0.7, 1.0], &[1.0, 0.3, 0.0])
    }

    fn composite_falling() -> Solved {
        solved(Direction::Falling, &[0.0, 0.3 * NS, 0.9 * NS], &[1.0, 0.4, 0.0], &[0.0, 0.6, 1.0])
    }

    #[test]
    fn fixture_draw_by_hand() {
        let model = composite_model();
        let rising = composite_rising();
        // -ku Ipu(1.8 - V) - Ipc(1.8 - V) - 1 pF dV/dt with slopes 1.2, 1.0, 0.8 V/ns
        let low = fixture_draw(&model, 1.8, &rising, &model.rising[1]).unwrap();
        let expected = [
            (1.8 - 1.2) * MA,
            (21.0 + 1.2 - 1.0) * MA,
            (20.0 + 0.8 - 0.8) * MA,
        ];
        for (value, hand) in low.y.iter().zip(expected) {
            assert!((value - hand).abs() < 1e-12, "{value} {hand}");
        }
        // slopes 1.4, 1.0, 0.6 V/ns
        let high = fixture_draw(&model, 1.8, &rising, &model.rising[0]).unwrap();
        let expected = [(1.0 - 1.4) * MA, (5.25 + 0.3 - 1.0) * MA, -0.6 * MA];
        for (value, hand) in high.y.iter().zip(expected) {
            assert!((value - hand).abs() < 1e-12, "{value} {hand}");
        }
    }

    #[test]
    fn the_trajectory_is_that_of_the_edge_in_force() {
        let rise = Table::new(vec![0.0, 1.0 * NS], vec![0.0, 1.0]).unwrap();
        let fall = Table::new(vec![0.0, 0.4 * NS, 1.0 * NS], vec![1.0, 0.9, 0.0]).unwrap();
        let table = in_force(&[(1.0 * NS, &rise), (1.5 * NS, &fall)]).unwrap();
        // before the first edge, then the rise alone
        close(&table, 0.5 * NS, 0.0);
        close(&table, 1.25 * NS, 0.25);
        close(&table, 1.5 * NS, 0.5);
        // the falling table from its own start, where the superposed sum stays at 0.5 + 1 - 1
        assert!((table.eval(1.5 * NS + STEP) - 1.0).abs() < 1e-6, "{table:?}");
        close(&table, 1.9 * NS, 0.9);
        close(&table, 2.2 * NS, 0.9 - 0.9 * 0.3 / 0.6);
        close(&table, 3.0 * NS, 0.0);
        // a single edge is its own table
        let single = in_force(&[(1.0 * NS, &fall)]).unwrap();
        close(&single, 1.7 * NS, 0.9 - 0.9 * 0.3 / 0.6);
        assert!(in_force(&[(1.5 * NS, &rise), (1.0 * NS, &fall)]).is_err());
        assert!(in_force(&[]).is_err());
    }

    #[test]
    fn composite_term_of_one_edge() {
        let model = composite_model();
        let rising = composite_rising();
        let falling = composite_falling();
        let edges = [(1.0 * NS, Direction::Rising)];
        let term = composite_term(&model, &rising, &falling, &edges, false).unwrap();

        // lowest V_fixture first, each with its own pad table as trajectory
        assert_eq!(term.fixtures.len(), 2);
        assert_eq!((term.fixtures[0].v_fixture, term.fixtures[1].v_fixture), (0.0, 1.8));
        close(&term.fixtures[0].trajectory, 1.7 * NS, 0.6 + 0.4 * 0.2 / 0.5);
        close(&term.fixtures[1].trajectory, 1.7 * NS, 1.5 + 0.3 * 0.2 / 0.5);
        close(&term.fixtures[1].trajectory, 0.5 * NS, 0.8);

        // at 0.7 ns into the edge: low 24.2857 - 20.72 mA, high 6.25 - 2.49 mA
        close(&term.fixtures[0].term, 1.7 * NS, (30.0 - 10.0 * 0.4 / 0.7 - 20.72) * MA);
        close(&term.fixtures[1].term, 1.7 * NS, (6.25 - 2.49) * MA);

        // largest difference at 0.3 ns into the edge: 17.04 - 6.68 mA, against 30 mA
        assert!((term.fixture_difference - 10.36 / 30.0).abs() < 1e-9);

        // one edge needs no shift, so plain and refined agree
        let plain = composite_term(&model, &rising, &falling, &edges, true).unwrap();
        assert_eq!(plain, term);
    }

    #[test]
    fn composite_term_of_rise_then_fall() {
        let model = composite_model();
        let rising = composite_rising();
        let falling = composite_falling();
        let edges = [
            (1.0 * NS, Direction::Rising),
            (1.8 * NS, Direction::Falling),
        ];
        let refined = composite_term(&model, &rising, &falling, &edges, false).unwrap();
        let plain = composite_term(&model, &rising, &falling, &edges, true).unwrap();

        // at 2.05 ns: rise at 1.05 ns held at its end, fall at 0.25 ns
        // low fixture: rise composite 20, draw 20; fall composite 24 - 22.5 * 0.05 / 0.7 less 20
        // low fall draw at 0 ns: -Ipu(0.8) - Ipc(0.8) + 1 pF * 1.6667 V/ns = 20 + 0.8 + 1.6667 mA
        // low fall draw at 0.3 ns: -0.4 Ipu(1.3) - Ipc(1.3) + 1 pF * 1.25 V/ns
        let low_fall_start = 20.0 + 0.8 + 5.0 / 3.0;
        let low_fall_middle = 0.4 * 1.3 / 40.0 * 1000.0 + 1.3 + 1.25;
        let low_fall_draw = low_fall_start + (low_fall_middle - low_fall_start) * 0.25 / 0.3;
        let low_fall_composite = 24.0 - 22.5 * 0.05 / 0.7;
        let low_refined =
            (20.0 + low_fall_composite - 20.0) - (20.0 + low_fall_draw - low_fall_start);
        let low_plain = (20.0 + low_fall_composite) - (20.0 + low_fall_draw - low_fall_start);

        // high fixture: rise composite 0.5, draw -0.6; fall composite 0.2 + 6.8 * 0.25 / 0.6
        // high fall draw at 0 ns: -Ipu(0) - Ipc(0) + 1 pF * 1.3333 V/ns
        // high fall draw at 0.3 ns: -0.4 Ipu(0.4) - Ipc(0.4) + 1 pF * 1.1667 V/ns
        let high_fall_start = 4.0 / 3.0;
        let high_fall_middle = 0.4 * 0.4 / 40.0 * 1000.0 + 0.4 + 3.5 / 3.0;
        let high_fall_draw = high_fall_start + (high_fall_middle - high_fall_start) * 0.25 / 0.3;
        let high_fall_composite = 0.2 + 6.8 * 0.25 / 0.6;
        let high_refined =
            (0.5 + high_fall_composite - 0.2) - (-0.6 + high_fall_draw - high_fall_start);
        let high_plain = (0.5 + high_fall_composite) - (-0.6 + high_fall_draw - high_fall_start);

        close(&refined.fixtures[0].term, 2.05 * NS, low_refined * MA);
        close(&refined.fixtures[1].term, 2.05 * NS, high_refined * MA);
        close(&plain.fixtures[0].term, 2.05 * NS, low_plain * MA);
        close(&plain.fixtures[1].term, 2.05 * NS, high_plain * MA);

        // pad trajectories are shifted in both: rise at 1.05 ns held at its end, fall at 0.25 ns
        for term in [&refined, &plain] {
            close(&term.fixtures[0].trajectory, 2.05 * NS, 1.0 + (1.0 - 0.5 * 0.25 / 0.3) - 1.0);
            close(&term.fixtures[1].trajectory, 2.05 * NS, 1.8 + (1.8 - 0.4 * 0.25 / 0.3) - 1.8);
        }

        // long after: refined at the falling term's end, plain higher by each fixture's I(0)
        for (k, start) in [(0, 20.0 * MA), (1, 0.2 * MA)] {
            let refined_end = refined.fixtures[k].term.last();
            let plain_end = plain.fixtures[k].term.last();
            assert!((plain_end - refined_end - start).abs() < 1e-12, "fixture {k}");
        }
    }

    #[test]
    fn fixture_difference_takes_largest_composite() {
        let mut model = composite_model();
        let rising = composite_rising();
        let falling = composite_falling();
        let edges = [(1.0 * NS, Direction::Rising)];

        // high fixture's composite three times over: 36 mA is now the largest
        let current = &model.rising[0].current;
        let tripled: Vec<f64> = current.y.iter().map(|y| 3.0 * y).collect();
        model.rising[0].current = table(&current.x, &tripled);
        let term = composite_term(&model, &rising, &falling, &edges, false).unwrap();

        // differences at 0, 0.3, 0.4, 0.5 and 1.0 ns into the edge
        let hand = [
            (0.0 - 0.6) - (3.0 - -0.4),
            (30.0 - 12.96) - (3.0 * 9.25 - 2.57),
            (30.0 - 10.0 / 7.0 - 17.08) - (36.0 - 3.56),
            (30.0 - 20.0 / 7.0 - 21.2) - (3.0 * (12.0 - 11.5 / 6.0) - 4.55),
            (20.0 - 20.0) - (1.5 - -0.6),
        ];
        let largest = hand.iter().fold(0.0_f64, |m: f64, d: &f64| m.max(d.abs()));
        assert!((term.fixture_difference - largest / 36.0).abs() < 1e-9);
    }

    #[test]
    fn three_fixtures_in_order_of_voltage() {
        let mut model = composite_model();
        let rising = solved(Direction::Rising, &[0.0, 1.0 * NS], &[0.0, 1.0], &[1.0, 0.0]);
        let falling = solved(Direction::Falling, &[0.0, 1.0 * NS], &[1.0, 0.0], &[0.0, 1.0]);
        for edges in [&mut model.rising, &mut model.falling] {
            let mut middle = edges[0].clone();
            middle.v_fixture = 0.9;
            middle.voltage = table(&[0.0, 0.25 * NS, 1.0 * NS], &[0.4, 0.65, 1.4]);
            middle.current = table(&[0.0, 1.0 * NS], &[3.0 * MA, 5.0 * MA]);
            edges.insert(1, middle);
        }
        let term = composite_term(&model, &rising, &falling, &[(0.0, Direction::Rising)], false).unwrap();
        let order: Vec<f64> = term.fixtures.iter().map(|f| f.v_fixture).collect();
        assert_eq!(order, [0.0, 0.9, 1.8]);

        // middle fixture at its own 0.25 ns point, which the solved grid lacks:
        // 3.5 mA less -0.25 Ipu(1.8 - 0.65) - Ipc(1.15) - 1 pF 1 V/ns
        let draw = -0.25 * -1.15 / 40.0 * 1000.0 + 1.15 - 1.0;
        close(&term.fixtures[1].term, 0.25 * NS, (3.5 - draw) * MA);
        close(&term.fixtures[1].trajectory, 0.25 * NS, 0.65);
    }

    #[test]
    fn composite_term_rejects_bad_input() {
        let model = composite_model();
        let rising = composite_rising();
        let falling = composite_falling();
        let edges = [
            (1.0 * NS, Direction::Rising),
            (2.0 * NS, Direction::Falling),
        ];

        let twice = [
            (1.0 * NS, Direction::Falling),
            (2.0 * NS, Direction::Falling),
        ];
        assert!(composite_term(&model, &rising, &falling, &twice, false).is_err());
        assert!(composite_term(&model, &falling, &rising, &edges, false).is_err());
        assert!(composite_term(&model, &rising, &falling, &[], false).is_err());

        let mut moved = model.clone();
        moved.falling[1].v_fixture = 1.5;
        assert!(composite_term(&moved, &rising, &falling, &edges, false).is_err());

        let mut silent = model.clone();
        for fixture in silent.rising.iter_mut().chain(silent.falling.iter_mut()) {
            fixture.current = table(&[0.0, 1.0 * NS], &[0.0, 0.0]);
        }
        assert!(composite_term(&silent, &rising, &falling, &edges, false).is_err());

        let mut one = model.clone();
        one.falling.pop();
        assert!(composite_term(&one, &rising, &falling, &edges, false).is_err());

        let mut both_at_zero = model.clone();
        both_at_zero.rising[0].v_fixture = 0.0;
        both_at_zero.falling[1].v_fixture = 0.0;
        assert!(composite_term(&both_at_zero, &rising, &falling, &edges, false).is_err());

        let mut unmatched = model;
        let extra = unmatched.rising[0].clone();
        unmatched.rising.push(EdgeTable { v_fixture: 0.9, ..extra });
        assert!(composite_term(&unmatched, &rising, &falling, &edges, false).is_err());
    }
}
