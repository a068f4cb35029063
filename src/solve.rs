use crate::fail;
use crate::model::{Direction, EdgeTable, Model, Result, Table};

const CONDITION_LIMIT: f64 = 1e-6;
const REPRODUCTION_LIMIT: f64 = 1e-3;
const BISECTION_STEPS: usize = 200;

#[derive(Debug, Clone, PartialEq)]
pub struct Solved {
    pub direction: Direction,
    pub t: Vec<f64>,
    pub ku: Vec<f64>,
    pub kd: Vec<f64>,
    pub raw_start: (f64, f64),
    pub raw_end: (f64, f64),
    pub ill_conditioned: usize,
    pub reproduction_error: f64,
}

impl Solved {
    pub fn ku_table(&self) -> Table {
        Table {
            x: self.t.clone(),
            y: self.ku.clone(),
        }
    }

    pub fn kd_table(&self) -> Table {
        Table {
            x: self.t.clone(),
            y: self.kd.clone(),
        }
    }
}

/// ku pullup + kd pulldown = current at one fixture and one time
#[derive(Debug, Clone, Copy)]
struct Equation {
    pullup: f64,
    pulldown: f64,
    current: f64,
}

impl Equation {
    fn residual(&self, ku: f64, kd: f64) -> f64 {
        ku * self.pullup + kd * self.pulldown - self.current
    }
}

pub(crate) fn supply(model: &Model) -> Result<f64> {
    let vddq = model.header.vddq;
    if !(vddq.is_finite() && vddq > 0.0) {
        fail!("model {} has VDDQ = {} V", model.header.buffer, vddq);
    }
    Ok(vddq)
}

/// the fixture tables of an edge at 0 V and at VDDQ, lower first; the grid's other fixtures do
/// not enter the solve
pub(crate) fn fixture_pair(model: &Model, direction: Direction) -> Result<[&EdgeTable; 2]> {
    let edge = direction.name();
    let vddq = supply(model)?;
    let tables = model.edges(direction);
    for table in tables {
        if !table.v_fixture.is_finite() {
            fail!("{edge} edge has a fixture table with V_fixture = {}", table.v_fixture);
        }
        if !(table.r_fixture.is_finite() && table.r_fixture > 0.0) {
            fail!(
                "{edge} edge: fixture table at V_fixture = {} V has R_fixture = {} ohm",
                table.v_fixture,
                table.r_fixture
            );
        }
    }
    let at = |v_fixture: f64| -> Result<&EdgeTable> {
        let mut found = tables.iter().filter(|table| table.v_fixture == v_fixture);
        match (found.next(), found.next()) {
            (Some(table), None) => Ok(table),
            (None, _) => fail!("{edge} edge has no fixture table at V_fixture = {v_fixture} V"),
            (Some(_), Some(_)) => fail!("{edge} edge: two fixture tables are at V_fixture = {v_fixture} V"),
        }
    };
    Ok([at(0.0)?, at(vddq)?])
}

fn union_times(tables: &[&Table]) -> Vec<f64> {
    let mut times: Vec<f64> = tables
        .iter()
        .flat_map(|table| table.x.iter().copied())
        .collect();
    times.sort_by(f64::total_cmp);
    times.dedup();
    times
}

fn equation(model: &Model, vddq: f64, c_comp: f64, fixture: &EdgeTable, t: f64) -> Equation {
    let v = fixture.voltage.eval(t);
    let slope = fixture.voltage.slope(t);
    let fixture_current = (fixture.v_fixture - v) / fixture.r_fixture;
    Equation {
        pullup: model.pullup.eval(vddq - v),
        pulldown: model.pulldown.eval(v),
        current: fixture_current
            - model.power_clamp.eval(vddq - v)
            - model.gnd_clamp.eval(v)
            - c_comp * slope,
    }
}

/// true where abs(det) is at least CONDITION_LIMIT of the largest abs(det)
fn well_conditioned(determinants: &[f64]) -> Option<Vec<bool>> {
    let largest = determinants.iter().fold(0.0_f64, |m, d| m.max(d.abs()));
    if largest == 0.0 || !largest.is_finite() {
        return None;
    }
    Some(
        determinants
            .iter()
            .map(|d| d.abs() >= CONDITION_LIMIT * largest)
            .collect(),
    )
}

/// linear in time between the nearest well-conditioned points, held beyond the first and last
fn fill_ill_conditioned(t: &[f64], values: &mut [f64], well: &[bool]) {
    let mut previous: Option<usize> = None;
    for i in 0..values.len() {
        if well[i] {
            previous = Some(i);
            continue;
        }
        let next = (i + 1..values.len()).find(|&j| well[j]);
        values[i] = match (previous, next) {
            (Some(p), Some(n)) => {
                values[p] + (values[n] - values[p]) * (t[i] - t[p]) / (t[n] - t[p])
            }
            (Some(p), None) => values[p],
            (None, Some(n)) => values[n],
            (None, None) => values[i],
        };
    }
}

fn peak_fixture_current(fixtures: &[&EdgeTable; 2], times: &[f64]) -> f64 {
    let mut peak = 0.0_f64;
    for fixture in fixtures {
        for &t in times {
            let current = (fixture.v_fixture - fixture.voltage.eval(t)) / fixture.r_fixture;
            peak = peak.max(current.abs());
        }
    }
    peak
}

/// divides last, so that the raw end lands exactly on a target span of plus or minus one
fn rescale(values: &[f64], raw: (f64, f64), target: (f64, f64)) -> Vec<f64> {
    let span = target.1 - target.0;
    values
        .iter()
        .map(|k| target.0 + (k - raw.0) * span / (raw.1 - raw.0))
        .collect()
}

pub fn solve_edge(model: &Model, direction: Direction) -> Result<Solved> {
    let edge = direction.name();
    let vddq = supply(model)?;
    let fixtures = fixture_pair(model, direction)?;
    let c_comp = model.c_comp();
    if !(c_comp.is_finite() && model.c_comp_pullup >= 0.0 && model.c_comp_pulldown >= 0.0) {
        fail!(
            "model {} has C_comp_pullup = {} F and C_comp_pulldown = {} F",
            model.header.buffer,
            model.c_comp_pullup,
            model.c_comp_pulldown
        );
    }

    // equations on the union grid
    let t = union_times(&[&fixtures[0].voltage, &fixtures[1].voltage]);
    let equations: Vec<[Equation; 2]> = t
        .iter()
        .map(|&time| fixtures.map(|fixture| equation(model, vddq, c_comp, fixture, time)))
        .collect();
    let determinants: Vec<f64> = equations
        .iter()
        .map(|[first, second]| first.pullup * second.pulldown - second.pullup * first.pulldown)
        .collect();
    let Some(well) = well_conditioned(&determinants) else {
        fail!("{edge} edge: the fixture equations are singular at every time point");
    };

    // cramer's rule where conditioned
    let mut ku = vec![0.0; t.len()];
    let mut kd = vec![0.0; t.len()];
    for i in 0..t.len() {
        if well[i] {
            let [first, second] = equations[i];
            ku[i] = (first.current * second.pulldown - second.current * first.pulldown)
                / determinants[i];
            kd[i] =
                (first.pullup * second.current - second.pullup * first.current) / determinants[i];
        }
    }
    fill_ill_conditioned(&t, &mut ku, &well);
    fill_ill_conditioned(&t, &mut kd, &well);
    let ill_conditioned = well.iter().filter(|w| !**w).count();

    // reproduction of both fixture currents
    let peak = peak_fixture_current(&fixtures, &t);
    if peak == 0.0 {
        fail!("{edge} edge: the fixture currents are zero at every time point");
    }
    let mut reproduction_error = 0.0_f64;
    for i in 0..t.len() {
        for (fixture, equation) in fixtures.iter().zip(&equations[i]) {
            let residual = equation.residual(ku[i], kd[i]);
            let share = residual.abs() / peak;
            if share > REPRODUCTION_LIMIT {
                fail!(
                    "{edge} edge: ku and kd miss the V_fixture = {} V current by {:.4e} A \
                     ({:.4} % of the {:.4e} A peak) at t = {:.4e} s",
                    fixture.v_fixture,
                    residual,
                    100.0 * share,
                    peak,
                    t[i]
                );
            }
            reproduction_error = reproduction_error.max(share);
        }
    }

    // rescale to the DC states
    let last = t.len() - 1;
    let raw_start = (ku[0], kd[0]);
    let raw_end = (ku[last], kd[last]);
    if raw_end.0 == raw_start.0 {
        fail!("{edge} edge: ku starts and ends at {}", raw_start.0);
    }
    if raw_end.1 == raw_start.1 {
        fail!("{edge} edge: kd starts and ends at {}", raw_start.1);
    }
    let (ku_target, kd_target) = match direction {
        Direction::Rising => ((0.0, 1.0), (1.0, 0.0)),
        Direction::Falling => ((1.0, 0.0), (0.0, 1.0)),
    };
    let ku = rescale(&ku, (raw_start.0, raw_end.0), ku_target);
    let kd = rescale(&kd, (raw_start.1, raw_end.1), kd_target);

    Ok(Solved {
        direction,
        t,
        ku,
        kd,
        raw_start,
        raw_end,
        ill_conditioned,
        reproduction_error,
    })
}

pub fn dc_level(model: &Model, ku: f64, kd: f64, r_load: f64, v_load: f64) -> Result<f64> {
    let vddq = supply(model)?;
    if !(r_load.is_finite() && r_load > 0.0) {
        fail!("DC level asked for with R_load = {r_load} ohm");
    }
    if !(ku.is_finite() && kd.is_finite() && v_load.is_finite()) {
        fail!("DC level asked for with ku = {ku}, kd = {kd}, V_load = {v_load} V");
    }
    let balance = |v: f64| {
        ku * model.pullup.eval(vddq - v)
            + kd * model.pulldown.eval(v)
            + model.power_clamp.eval(vddq - v)
            + model.gnd_clamp.eval(v)
            - (v_load - v) / r_load
    };

    let (mut low, mut high) = (-vddq, 2.0 * vddq);
    let (low_balance, high_balance) = (balance(low), balance(high));
    if low_balance == 0.0 {
        return Ok(low);
    }
    if high_balance == 0.0 {
        return Ok(high);
    }
    if (low_balance < 0.0) == (high_balance < 0.0) {
        fail!(
            "no DC level between {low} V and {high} V for ku = {ku}, kd = {kd} \
             into {r_load} ohm to {v_load} V"
        );
    }

    let low_negative = low_balance < 0.0;
    for _ in 0..BISECTION_STEPS {
        let middle = 0.5 * (low + high);
        if middle <= low || middle >= high {
            break;
        }
        let middle_balance = balance(middle);
        if middle_balance == 0.0 {
            return Ok(middle);
        }
        if (middle_balance < 0.0) == low_negative {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::model::{Header, Ramp};

    pub(crate) fn header(vddq: f64) -> Header {
        Header {
            buffer: "buf_test".to_string(),
            corner: "tt_025C".to_string(),
            process: "tt".to_string(),
            temp: 25.0,
            vddq,
            netlist_sha256: "0".repeat(64),
            ngspice_version: "ngspice-test".to_string(),
            extrapolated: false,
        }
    }

    fn ramp() -> Ramp {
        Ramp {
            dv_rise: 0.6,
            dt_rise: 3e-10,
            dv_fall: 0.6,
            dt_fall: 3e-10,
            r_load: 50.0,
        }
    }

    fn table(x: &[f64], y: &[f64]) -> Table {
        Table::new(x.to_vec(), y.to_vec()).unwrap()
    }

    fn zero_table() -> Table {
        table(&[-1.8, 3.6], &[0.0, 0.0])
    }

    /// pullup -x/40 A, pulldown V/40 A, both times scale, no clamps
    pub(crate) fn linear_model(
        scale: f64,
        rising: Vec<EdgeTable>,
        falling: Vec<EdgeTable>,
    ) -> Model {
        let x = [-1.8, 0.0, 0.9, 1.8, 3.6];
        let pullup: Vec<f64> = x.iter().map(|v| -v / 40.0 * scale).collect();
        let pulldown: Vec<f64> = x.iter().map(|v| v / 40.0 * scale).collect();
        Model {
            header: header(1.8),
            pulldown: table(&x, &pulldown),
            pullup: table(&x, &pullup),
            gnd_clamp: zero_table(),
            power_clamp: zero_table(),
            c_comp_pullup: 0.0,
            c_comp_pulldown: 0.0,
            ramp: ramp(),
            rising,
            falling,
        }
    }

    fn fixture(v_fixture: f64, t: &[f64], v: &[f64]) -> EdgeTable {
        EdgeTable {
            r_fixture: 50.0,
            v_fixture,
            voltage: table(t, v),
            current: table(&[t[0], t[t.len() - 1]], &[0.0, 1e-3]),
        }
    }

    fn smoothstep(t: f64) -> f64 {
        let u = (t / 6e-10).clamp(0.0, 1.0);
        u * u * (3.0 - 2.0 * u)
    }

    fn ramp_times() -> Vec<f64> {
        (0..=50).map(|k| k as f64 * 2e-11).collect()
    }

    /// V(PAD) of the sound linear model, from -ku (1.8 - V)/40 + kd V/40 = (Vfix - V)/50
    fn static_level(ku: f64, kd: f64, v_fixture: f64) -> f64 {
        (4.0 * v_fixture + 9.0 * ku) / (5.0 * ku + 5.0 * kd + 4.0)
    }

    fn fixture_from_coefficients(v_fixture: f64, direction: Direction) -> EdgeTable {
        let t = ramp_times();
        let v: Vec<f64> = t
            .iter()
            .map(|&time| {
                let s = smoothstep(time);
                let (ku, kd) = match direction {
                    Direction::Rising => (s, 1.0 - s),
                    Direction::Falling => (1.0 - s, s),
                };
                static_level(ku, kd, v_fixture)
            })
            .collect();
        fixture(v_fixture, &t, &v)
    }

    pub(crate) fn sound_model(scale: f64) -> Model {
        let rising = vec![
            fixture_from_coefficients(0.0, Direction::Rising),
            fixture_from_coefficients(1.8, Direction::Rising),
        ];
        let falling = vec![
            fixture_from_coefficients(1.8, Direction::Falling),
            fixture_from_coefficients(0.0, Direction::Falling),
        ];
        linear_model(scale, rising, falling)
    }

    #[test]
    fn recovers_coefficients_of_sound_model() {
        let model = sound_model(1.0);
        for direction in [Direction::Rising, Direction::Falling] {
            let solved = solve_edge(&model, direction).unwrap();
            assert_eq!(solved.t, ramp_times());
            assert_eq!(solved.ill_conditioned, 0);
            assert!(solved.reproduction_error < 1e-12);
            for (i, &time) in solved.t.iter().enumerate() {
                let s = smoothstep(time);
                let (ku, kd) = match direction {
                    Direction::Rising => (s, 1.0 - s),
                    Direction::Falling => (1.0 - s, s),
                };
                assert!(
                    (solved.ku[i] - ku).abs() < 1e-9,
                    "{direction:?} ku at {time}"
                );
                assert!(
                    (solved.kd[i] - kd).abs() < 1e-9,
                    "{direction:?} kd at {time}"
                );
            }
        }
    }

    #[test]
    fn milliamp_tables_show_as_dc_level() {
        let sound = sound_model(1.0);
        let scaled = sound_model(1000.0);
        let solved = solve_edge(&scaled, Direction::Rising).unwrap();

        // the solve absorbs the scale, so only the raw end shows it
        assert!((solved.raw_end.0 - 1e-3).abs() < 1e-9);
        assert!((solved.raw_start.1 - 1e-3).abs() < 1e-9);
        assert_eq!(*solved.ku.last().unwrap(), 1.0);
        assert_eq!(solved.kd[0], 1.0);
        assert!((solved.ku[15] - 0.5).abs() < 1e-9);

        // high level into 50 ohm to 0 V: 1.8 * 50 / 90 = 1.0 V, and 45 / 25.02 V with the scale
        let high = dc_level(&sound, 1.0, 0.0, 50.0, 0.0).unwrap();
        assert!((high - 1.0).abs() < 1e-9);
        let scaled_high = dc_level(&scaled, 1.0, 0.0, 50.0, 0.0).unwrap();
        assert!((scaled_high - 1.8).abs() < 0.01);
        assert!((scaled_high - 45.0 / 25.02).abs() < 1e-9);
    }

    #[test]
    fn fixture_order_does_not_matter() {
        let model = sound_model(1.0);
        let mut swapped = model.clone();
        swapped.rising.reverse();
        assert_eq!(
            solve_edge(&model, Direction::Rising).unwrap(),
            solve_edge(&swapped, Direction::Rising).unwrap()
        );
    }

    #[test]
    fn grid_is_union_of_fixture_times() {
        let mut model = sound_model(1.0);
        let high = &model.rising[1].voltage;
        let mut x = high.x.clone();
        let mut y = high.y.clone();
        x.insert(2, 3e-11);
        y.insert(2, 0.5 * (y[1] + y[2]));
        model.rising[1].voltage = table(&x, &y);
        let solved = solve_edge(&model, Direction::Rising).unwrap();
        assert_eq!(solved.t.len(), 52);
        assert_eq!(solved.t[2], 3e-11);
        assert!(solved.t.windows(2).all(|w| w[1] > w[0]));
    }

    #[test]
    fn rescale_maps_raw_ends_to_dc_states() {
        let values = [0.02, 0.5, 0.97];
        let rising = rescale(&values, (0.02, 0.97), (0.0, 1.0));
        assert_eq!(rising[0], 0.0);
        assert_eq!(rising[2], 1.0);
        assert!((rising[1] - 0.48 / 0.95).abs() < 1e-12);
        let falling = rescale(&values, (0.02, 0.97), (1.0, 0.0));
        assert_eq!(falling[0], 1.0);
        assert_eq!(falling[2], 0.0);
        assert!((falling[1] - (1.0 - 0.48 / 0.95)).abs() < 1e-12);
    }

    #[test]
    fn flat_edge_fails() {
        let t = ramp_times();
        let low = fixture(0.0, &t, &vec![0.0; t.len()]);
        let high = fixture(1.8, &t, &vec![0.8; t.len()]);
        let model = linear_model(1.0, vec![low, high], Vec::new());
        let error = solve_edge(&model, Direction::Rising).unwrap_err();
        assert!(
            error.0.contains("rising edge: ku starts and ends"),
            "{error}"
        );
    }

    #[test]
    fn an_inner_fixture_leaves_the_solve_to_the_end_pair() {
        let model = sound_model(1.0);
        let mut graded = model.clone();
        // a table of another load shape, in the middle of the list, that would change ku and kd
        let mut inner = fixture_from_coefficients(0.9, Direction::Rising);
        inner.voltage.y.iter_mut().for_each(|v| *v *= 0.7);
        graded.rising.insert(1, inner);
        let ends = solve_edge(&model, Direction::Rising).unwrap();
        let with_inner = solve_edge(&graded, Direction::Rising).unwrap();
        assert_eq!(ends.ku, with_inner.ku);
        assert_eq!(ends.kd, with_inner.kd);
    }

    #[test]
    fn fixtures_past_the_rails_leave_the_solve_to_0_v_and_vddq() {
        let model = sound_model(1.0);
        let vddq = model.header.vddq;
        let mut outside = model.clone();
        for (v_fixture, at) in [(-0.2, 0), (vddq + 0.2, 3)] {
            let mut table = fixture_from_coefficients(v_fixture, Direction::Rising);
            table.voltage.y.iter_mut().for_each(|v| *v *= 0.7);
            outside.rising.insert(at, table);
        }
        let pair = fixture_pair(&outside, Direction::Rising).unwrap();
        assert_eq!((pair[0].v_fixture, pair[1].v_fixture), (0.0, vddq));
        let ends = solve_edge(&model, Direction::Rising).unwrap();
        let with_outside = solve_edge(&outside, Direction::Rising).unwrap();
        assert_eq!((ends.ku, ends.kd), (with_outside.ku, with_outside.kd));

        // no table at VDDQ, or none at 0 V
        let mut short = outside.clone();
        short.rising.retain(|table| table.v_fixture != vddq);
        assert!(fixture_pair(&short, Direction::Rising).unwrap_err().0.contains(&format!("V_fixture = {vddq} V")));
        outside.rising.retain(|table| table.v_fixture != 0.0);
        assert!(fixture_pair(&outside, Direction::Rising).unwrap_err().0.contains("V_fixture = 0 V"));
    }

    #[test]
    fn fixture_tables_are_checked() {
        let model = sound_model(1.0);

        let mut same = model.clone();
        same.rising[1].v_fixture = 0.0;
        assert!(
            solve_edge(&same, Direction::Rising)
                .unwrap_err()
                .0
                .contains("two fixture tables")
        );

        let mut one = model.clone();
        one.falling.pop();
        assert!(solve_edge(&one, Direction::Falling).is_err());

        let mut repeated = model.clone();
        repeated.rising.push(model.rising[0].clone());
        assert!(solve_edge(&repeated, Direction::Rising).is_err());

        let mut open = model.clone();
        open.rising[0].r_fixture = 0.0;
        assert!(solve_edge(&open, Direction::Rising).is_err());

        let mut garbled = model.clone();
        garbled.rising[1].v_fixture = f64::NAN;
        assert!(solve_edge(&garbled, Direction::Rising).is_err());

        let mut no_supply = model.clone();
        no_supply.header.vddq = 0.0;
        assert!(solve_edge(&no_supply, Direction::Rising).is_err());

        let mut negative = model;
        negative.c_comp_pulldown = -1e-12;
        assert!(solve_edge(&negative, Direction::Rising).is_err());
    }

    #[test]
    fn singular_everywhere_fails() {
        let mut model = sound_model(1.0);
        model.pullup = zero_table();
        model.pulldown = zero_table();
        assert!(
            solve_edge(&model, Direction::Rising)
                .unwrap_err()
                .0
                .contains("singular")
        );
    }

    #[test]
    fn condition_limit() {
        let well =
            well_conditioned(&[-2.0, 0.99e-6 * 2.0, 1.01e-6 * 2.0, 1.0, -1.01e-6 * 2.0]).unwrap();
        assert_eq!(well, [true, false, true, true, true]);
        let well = well_conditioned(&[1.0, -0.99e-6 * 2.0, -2.0]).unwrap();
        assert_eq!(well, [true, false, true]);
        assert!(well_conditioned(&[0.0, 0.0]).is_none());
    }

    #[test]
    fn fill_interpolates_between_neighbours() {
        let t = [0.0, 1.0, 3.0, 4.0, 6.0];
        let mut values = [9.0, 2.0, 9.0, 8.0, 9.0];
        fill_ill_conditioned(&t, &mut values, &[false, true, false, true, false]);
        assert_eq!(values, [2.0, 2.0, 6.0, 8.0, 8.0]);

        let mut values = [5.0, 9.0, 9.0, 7.0, 1.0];
        fill_ill_conditioned(&t, &mut values, &[true, false, false, true, true]);
        assert_eq!(values, [5.0, 5.5, 6.5, 7.0, 1.0]);
    }

    #[test]
    fn peak_takes_larger_fixture_in_both_orders() {
        let t = [0.0, 1.0];
        let low = fixture(0.0, &t, &[0.2, 0.5]);
        let high = fixture(1.8, &t, &[1.5, 1.7]);
        assert!((peak_fixture_current(&[&low, &high], &t) - 0.5 / 50.0).abs() < 1e-15);
        let low = fixture(0.0, &t, &[0.2, 0.1]);
        assert!((peak_fixture_current(&[&low, &high], &t) - 0.3 / 50.0).abs() < 1e-15);
    }

    /// Three points 10 ps apart with C_comp = 1 pF. At 20 ps both fixtures sit at 0.9 V, so the
    /// rows are equal and the point is ill-conditioned; it takes ku = kd = 0.5 from 10 ps, where
    /// the data is built to give exactly that. There ku Ipu + kd Ipd = 0, so the residual of
    /// fixture i is -(current_i), which the 10 ps voltages set to the asked residuals:
    /// V_low(10 ps) = 1.08 - 10 r_low and V_high(10 ps) = 0.72 - 10 r_high (h / C = 10 ohm).
    /// The 0 ps voltages then follow from the 10 ps equations: 0.45 + 0.9 V_low and
    /// -0.27 + 0.9 V_high.
    fn crafted_model(residual_low: f64, residual_high: f64) -> Model {
        let t = [0.0, 1e-11, 2e-11];
        let low = 1.08 - 10.0 * residual_low;
        let high = 0.72 - 10.0 * residual_high;
        let rising = vec![
            fixture(0.0, &t, &[0.45 + 0.9 * low, low, 0.9]),
            fixture(1.8, &t, &[-0.27 + 0.9 * high, high, 0.9]),
        ];
        let mut model = linear_model(1.0, rising, Vec::new());
        model.c_comp_pullup = 0.3e-12;
        model.c_comp_pulldown = 0.7e-12;
        model
    }

    fn crafted_peak(model: &Model) -> f64 {
        let mut peak = 0.0_f64;
        for fixture in &model.rising {
            for v in &fixture.voltage.y {
                peak = peak.max(((fixture.v_fixture - v) / 50.0).abs());
            }
        }
        peak
    }

    /// residual as a share of about 1.422 V / 50 ohm, the peak fixture current
    fn residual_at(share: f64) -> f64 {
        share * 1.422 / 50.0
    }

    #[test]
    fn reproduction_passes_just_below_limit() {
        for (low, high) in [(0.999e-3, 0.5e-3), (0.5e-3, 0.999e-3)] {
            let model = crafted_model(residual_at(low), residual_at(high));
            let solved = solve_edge(&model, Direction::Rising).unwrap();
            assert_eq!(solved.ill_conditioned, 1);
            assert!((solved.raw_end.0 - 0.5).abs() < 1e-12);
            assert!((solved.raw_end.1 - 0.5).abs() < 1e-12);
            let worst = residual_at(low.max(high)) / crafted_peak(&model);
            assert!(
                (solved.reproduction_error - worst).abs() < 1e-9,
                "{low} {high}"
            );
        }
    }

    #[test]
    fn reproduction_fails_just_past_limit() {
        for (low, high) in [(1.001e-3, 0.5e-3), (0.5e-3, 1.001e-3), (-1.001e-3, 0.0)] {
            let model = crafted_model(residual_at(low), residual_at(high));
            let error = solve_edge(&model, Direction::Rising).unwrap_err();
            assert!(error.0.starts_with("rising edge"), "{error}");
            assert!(error.0.contains("t = 2.0000e-11 s"), "{error}");
            assert!(error.0.contains("0.100"), "{error}");
        }
    }

    #[test]
    fn dc_level_hand_solves() {
        // pulldown in its last interval: 0.03 + (V - 0.9) / 60 = (3.6 - V) / 50 gives V = 17.1 / 11
        let mut model = linear_model(1.0, Vec::new(), Vec::new());
        model.pulldown = table(&[-1.8, 0.0, 0.9, 1.8], &[-0.05, 0.0, 0.03, 0.045]);
        let level = dc_level(&model, 0.0, 1.0, 50.0, 3.6).unwrap();
        assert!((level - 17.1 / 11.0).abs() < 1e-9);

        // ground clamp V / 10 below 0 V: V / 36 + V / 10 = (-1.8 - V) / 50 gives V = -32.4 / 133
        model.gnd_clamp = table(&[-1.8, 0.0, 3.6], &[-0.18, 0.0, 1e-9]);
        let level = dc_level(&model, 0.0, 1.0, 50.0, -1.8).unwrap();
        assert!((level + 32.4 / 133.0).abs() < 1e-9);

        // power clamp 0.001 - x / 1000 and half pullup, with y = 1.8 - V:
        // -y / 80 + 0.001 - y / 1000 = -(1.8 - y) / 50 gives y = 0.037 / 0.0335
        let mut model = linear_model(1.0, Vec::new(), Vec::new());
        model.power_clamp = table(&[-1.8, 0.0, 3.6], &[0.05, 0.001, -0.0026]);
        let level = dc_level(&model, 0.5, 0.0, 50.0, 0.0).unwrap();
        assert!((level - (1.8 - 0.037 / 0.0335)).abs() < 1e-9);
    }

    #[test]
    fn dc_level_without_root_fails() {
        let model = linear_model(0.0, Vec::new(), Vec::new());
        let error = dc_level(&model, 1.0, 0.0, 50.0, 10.0).unwrap_err();
        assert!(error.0.contains("no DC level"), "{error}");
        assert!(dc_level(&model, 1.0, 0.0, 50.0, 3.59).is_ok());
        assert!(dc_level(&model, 1.0, 0.0, 0.0, 1.0).is_err());
        assert!(dc_level(&model, f64::NAN, 0.0, 50.0, 1.0).is_err());
    }
}
