use crate::corner::{Buffer, Corner};
use crate::fail;
use crate::model::{Error, Result};

pub fn step(class: &str) -> Result<f64> {
    Ok(crate::corner::class(class)?.step)
}

/// IBIS 5.0 allows at most 100 [Rising Waveform] and 100 [Falling Waveform] tables a model,
/// and the grid writes one of each a fixture
pub const MAX_FIXTURES: usize = 100;

/// fixtures from 0 V to VDDQ: at least one between the rails, so that a load between them is
/// read off two fitted fixtures
pub const LEAST_FIXTURES_IN_RAILS: usize = 3;

/// the grid of a buffer at a corner, on its class's step or on `step` where one is given
pub fn of_buffer(buffer: &Buffer, corner: &Corner, step: Option<f64>) -> Result<Vec<f64>> {
    let vddq = corner.supply_of(&buffer.class)?;
    match step {
        Some(step) => fixtures(vddq, step).map_err(|e| Error(format!("--grid-step {step}: {e}"))),
        None => fixtures(vddq, self::step(&buffer.class)?)
            .map_err(|e| Error(format!("the step of supply class {}: {e}", buffer.class))),
    }
}

/// V_fixture of every fixture at supply `vddq`: one step below 0 V, 0 V, every `step` volts
/// above it, VDDQ itself and one step above VDDQ. A point less than half a step below VDDQ is
/// left out, so that no interval is shorter than half a step. The fixtures past the rails hold
/// the pad where an edge that starts before the last one has ended moves it (R39).
pub fn fixtures(vddq: f64, step: f64) -> Result<Vec<f64>> {
    if !(vddq.is_finite() && vddq > 0.0) {
        fail!("fixture grid: VDDQ of {vddq} V");
    }
    if !(step.is_finite() && step > 0.0) {
        fail!("fixture grid: step of {step} V");
    }
    let micro = |v: f64| (v * 1e6).round() / 1e6;
    let mut points = vec![micro(-step), 0.0];
    let mut k = 1u32;
    loop {
        // rounded to the microvolt, so that 3 x 0.2 is written as 0.6
        let v = micro(f64::from(k) * step);
        if v > vddq - 0.5 * step - 1e-9 {
            break;
        }
        points.push(v);
        if points.len() + 2 > MAX_FIXTURES {
            fail!(
                "a step of {step} V gives more than {MAX_FIXTURES} fixtures at VDDQ = {vddq} V, and IBIS 5.0 \
                 allows at most {MAX_FIXTURES} waveform tables a direction"
            );
        }
        k += 1;
    }
    points.push(vddq);
    points.push(micro(vddq + step));
    let in_rails = points.len() - 2;
    if in_rails < LEAST_FIXTURES_IN_RAILS {
        fail!(
            "a step of {step} V gives {in_rails} fixtures from 0 V to VDDQ = {vddq} V, fewer than \
             {LEAST_FIXTURES_IN_RAILS}"
        );
    }
    Ok(points)
}

/// The load's V_fixture must lie inside the grid and at least a quarter of its interval away
/// from both fixtures that bracket it, so that an unseen load is never read off a fitted one.
pub fn check_load(fixtures: &[f64], v_load: f64) -> Result<()> {
    if fixtures.len() < 2 || fixtures.windows(2).any(|w| !(w[1] > w[0])) {
        fail!("fixture grid {fixtures:?} V is not an increasing list of two or more fixtures");
    }
    if !v_load.is_finite() {
        fail!("load V_fixture of {v_load} V");
    }
    let Some(pair) = fixtures.windows(2).find(|w| v_load >= w[0] && v_load <= w[1]) else {
        fail!(
            "the load's V_fixture of {v_load} V lies outside the fixture grid, {} to {} V",
            fixtures[0],
            fixtures[fixtures.len() - 1]
        );
    };
    let (low, high) = (pair[0], pair[1]);
    let quarter = 0.25 * (high - low);
    let nearest = (v_load - low).min(high - v_load);
    if nearest < quarter {
        fail!(
            "the load's V_fixture of {v_load} V lies {:.1} mV from a fixture, within a quarter of \
             the grid step from {low} to {high} V ({:.1} mV), so the load would read a fitted fixture",
            nearest * 1e3,
            quarter * 1e3
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const STEP_1V8: f64 = 0.2;

    #[test]
    fn grid_of_each_supply() {
        assert_eq!(fixtures(1.8, STEP_1V8).unwrap(), [-0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0]);
        assert_eq!(fixtures(1.62, STEP_1V8).unwrap(), [-0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.62, 1.82]);
        assert_eq!(fixtures(1.98, STEP_1V8).unwrap().last(), Some(&2.18));
        assert_eq!(fixtures(1.98, STEP_1V8).unwrap().len(), 13);
        assert_eq!(fixtures(1.8, 0.9).unwrap(), [-0.9, 0.0, 0.9, 1.8, 2.7]);
    }

    #[test]
    fn a_step_just_past_either_bound_is_refused() {
        // 100 fixtures at 0.0185 V, 101 at 0.0184 V
        assert_eq!(fixtures(1.8, 0.0185).unwrap().len(), MAX_FIXTURES);
        let err = fixtures(1.8, 0.0184).unwrap_err().0;
        assert!(err.contains("more than 100 fixtures") && err.contains("IBIS 5.0"), "{err}");
        assert!(fixtures(1.8, 1e-6).is_err());

        // three fixtures from 0 V to VDDQ at 1.1999 V, two at 1.2 V
        assert_eq!(fixtures(1.8, 1.1999).unwrap(), [-1.1999, 0.0, 1.1999, 1.8, 2.9999]);
        let err = fixtures(1.8, 1.2).unwrap_err().0;
        assert!(err.contains("gives 2 fixtures from 0 V to VDDQ") && err.contains("fewer than 3"), "{err}");
        assert!(fixtures(1.8, 5.0).is_err());
    }

    #[test]
    fn a_point_just_inside_half_a_step_of_vddq_is_left_out() {
        assert_eq!(fixtures(1.69, STEP_1V8).unwrap(), [-0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.69, 1.89]);
        assert_eq!(fixtures(1.71, STEP_1V8).unwrap(), [-0.2, 0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.71, 1.91]);
    }

    #[test]
    fn bad_supply_or_step_fails() {
        for (vddq, step) in [(0.0, 0.2), (f64::NAN, 0.2), (1.8, 0.0), (1.8, -0.2), (1.8, f64::INFINITY)] {
            assert!(fixtures(vddq, step).is_err(), "{vddq} {step}");
        }
    }

    #[test]
    fn a_load_within_a_quarter_step_is_refused() {
        let grid = [0.0, 0.6, 1.4, 1.8];
        // quarter of 1.4 to 1.8 is 100 mV
        assert!(check_load(&grid, 1.5005).is_ok());
        assert!(check_load(&grid, 1.4995).is_err());
        assert!(check_load(&grid, 1.6995).is_ok());
        assert!(check_load(&grid, 1.7005).is_err());
        // 10 mV from a fixture
        let error = check_load(&[0.0, 0.75, 1.49, 2.25, 3.0], 1.5).unwrap_err().0;
        assert!(error.contains("10.0 mV") && error.contains("1.49"), "{error}");
    }

    #[test]
    fn a_load_outside_the_grid_or_a_bad_grid_fails() {
        assert!(check_load(&[0.0, 1.2], 1.5).is_err());
        assert!(check_load(&[0.0, 1.8], f64::NAN).is_err());
        assert!(check_load(&[1.8], 1.5).is_err());
        assert!(check_load(&[0.0, 1.8, 1.2], 1.5).is_err());
        assert!(check_load(&[0.0, 1.8, 1.8], 1.5).is_err());
    }

    #[test]
    fn each_class_has_its_step_and_an_unknown_one_fails() {
        assert_eq!(step("vddq_1v8").unwrap(), STEP_1V8);
        assert_eq!(fixtures(3.3, step("vddq_3v3").unwrap()).unwrap(), [-0.45, 0.0, 0.45, 0.9, 1.35, 1.8, 2.25, 2.7, 3.3, 3.75]);
        assert!(step("vddq_5v0").unwrap_err().0.contains("vddq_5v0"));
        let buffer = Buffer { name: "b".into(), netlist: "b.spice".into(), class: "vddq_3v3".into() };
        let supply = [("vddq_3v3".to_string(), 3.0)].into_iter().collect();
        let corner = Corner { name: "ss_100C".into(), process: "ss".into(), temp: 100.0, supply };
        assert_eq!(of_buffer(&buffer, &corner, None).unwrap(), [-0.45, 0.0, 0.45, 0.9, 1.35, 1.8, 2.25, 2.7, 3.0, 3.45]);
        assert_eq!(of_buffer(&buffer, &corner, Some(1.0)).unwrap(), [-1.0, 0.0, 1.0, 2.0, 3.0, 4.0]);
        assert!(of_buffer(&buffer, &corner, Some(0.0)).unwrap_err().0.starts_with("--grid-step 0: "));
        assert!(of_buffer(&Buffer { class: "vddq_1v8".into(), ..buffer }, &corner, None).is_err());
    }

    #[test]
    fn the_grid_keeps_every_corner_of_the_mission_clear_of_the_bench_load() {
        for (class, supplies) in [("vddq_1v8", [1.62, 1.8, 1.98]), ("vddq_3v3", [3.0, 3.3, 3.6])] {
            for vddq in supplies {
                let grid = fixtures(vddq, step(class).unwrap()).unwrap();
                assert!(check_load(&grid, 1.5).is_ok(), "{vddq} V: {grid:?}");
            }
        }
    }
}
