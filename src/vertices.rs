use crate::fail;
use crate::model::{Result, Table};

/// sample times closer than this are taken as one
const MERGE: f64 = 1e-18;

/// a table with the largest error allowed at each of its times
pub struct Signal<'a> {
    pub name: &'a str,
    pub table: &'a Table,
    /// tolerance at time t, in the table's unit
    pub tolerance: &'a dyn Fn(f64) -> f64,
}

/// the shared times, and for each signal the worst error of its resampled table as a share of
/// its tolerance there
#[derive(Debug, Clone, PartialEq)]
pub struct Shared {
    pub times: Vec<f64>,
    pub worst: Vec<f64>,
}

/// Picks one set of times from the union of the signals' own times, so that every signal,
/// sampled at those times and interpolated linearly between them, stays within its tolerance
/// at every time of the union. Each signal is linear between the union's times, so its error
/// is largest at one of them. The `required` times are always kept.
pub fn shared(signals: &[Signal], required: &[f64]) -> Result<Shared> {
    if signals.is_empty() {
        fail!("no signal to share times between");
    }
    let mut union: Vec<f64> = signals.iter().flat_map(|s| s.table.x.iter().copied()).chain(required.iter().copied()).collect();
    if let Some(t) = union.iter().find(|t| !t.is_finite()) {
        fail!("a signal or required time is at {t} s");
    }
    union.sort_by(f64::total_cmp);
    union.dedup_by(|later, earlier| *later - *earlier <= MERGE);
    let n = union.len();

    let values: Vec<Vec<f64>> = signals.iter().map(|s| union.iter().map(|&t| s.table.eval(t)).collect()).collect();
    let mut tolerances = Vec::with_capacity(signals.len());
    for signal in signals {
        let band: Vec<f64> = union.iter().map(|&t| (signal.tolerance)(t)).collect();
        if let Some(&bad) = band.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
            fail!("signal {} has a tolerance of {bad}", signal.name);
        }
        tolerances.push(band);
    }
    let mut keep = vec![false; n];
    keep[0] = true;
    keep[n - 1] = true;
    for t in required {
        let at = union.partition_point(|&u| u < t - MERGE);
        keep[at.min(n - 1)] = true;
    }

    // Each segment runs from its anchor as far as a straight line to the candidate stays
    // inside every signal's band at the times between; the bands give a window of slopes.
    let mut chosen = vec![0];
    let mut anchor = 0;
    let mut low = vec![f64::NEG_INFINITY; signals.len()];
    let mut high = vec![f64::INFINITY; signals.len()];
    let mut next = 1;
    while next < n {
        let span = union[next] - union[anchor];
        let fits = (0..signals.len()).all(|s| {
            let slope = (values[s][next] - values[s][anchor]) / span;
            slope >= low[s] && slope <= high[s]
        });
        if !fits && next > anchor + 1 {
            anchor = next - 1;
            chosen.push(anchor);
            low.fill(f64::NEG_INFINITY);
            high.fill(f64::INFINITY);
            continue;
        }
        if keep[next] {
            anchor = next;
            chosen.push(anchor);
            low.fill(f64::NEG_INFINITY);
            high.fill(f64::INFINITY);
            next += 1;
            continue;
        }
        for s in 0..signals.len() {
            let rise = values[s][next] - values[s][anchor];
            low[s] = low[s].max((rise - tolerances[s][next]) / span);
            high[s] = high[s].min((rise + tolerances[s][next]) / span);
        }
        next += 1;
    }
    if chosen.last() != Some(&(n - 1)) {
        chosen.push(n - 1);
    }

    // worst error of each resampled signal over the union
    let times: Vec<f64> = chosen.iter().map(|&i| union[i]).collect();
    let mut worst = vec![0.0_f64; signals.len()];
    for pair in chosen.windows(2) {
        let (a, b) = (pair[0], pair[1]);
        for s in 0..signals.len() {
            for k in a + 1..b {
                let line = values[s][a] + (values[s][b] - values[s][a]) * (union[k] - union[a]) / (union[b] - union[a]);
                worst[s] = worst[s].max((line - values[s][k]).abs() / tolerances[s][k]);
            }
        }
    }
    Ok(Shared { times, worst })
}

/// the table's values at the given times
pub fn resample(table: &Table, times: &[f64]) -> Result<Table> {
    Table::new(times.to_vec(), times.iter().map(|&t| table.eval(t)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(x: &[f64], y: &[f64]) -> Table {
        Table::new(x.to_vec(), y.to_vec()).unwrap()
    }

    fn signal<'a>(name: &'a str, table: &'a Table, tolerance: &'a dyn Fn(f64) -> f64) -> Signal<'a> {
        Signal { name, table, tolerance }
    }

    #[test]
    fn each_signal_keeps_its_own_bends() {
        // a bend of 1 at t = 2 in one signal and of 0.01 at t = 5 in the other
        let first = table(&[0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0], &[0.0, 1.0, 2.0, 2.0, 2.0, 2.0, 2.0]);
        let second = table(&[0.0, 2.5, 5.0, 7.0], &[0.0, 0.0, 0.0, 0.01]);
        let loose = |_: f64| 0.1;
        let tight = |_: f64| 0.001;
        let shared = shared(&[signal("first", &first, &loose), signal("second", &second, &tight)], &[]).unwrap();
        assert_eq!(shared.times, vec![0.0, 2.0, 5.0, 7.0]);
        assert!(shared.worst.iter().all(|&w| w <= 1.0), "{:?}", shared.worst);

        // the second bend alone is below a looser tolerance
        let shared = shared_of(&second, 0.02);
        assert_eq!(shared.times, vec![0.0, 7.0]);
    }

    fn shared_of(table: &Table, tolerance: f64) -> Shared {
        let band = move |_: f64| tolerance;
        shared(&[signal("only", table, &band)], &[]).unwrap()
    }

    #[test]
    fn a_bump_just_past_the_tolerance_gets_a_vertex() {
        let bump = table(&[0.0, 1.0, 2.0], &[0.0, 1e-3, 0.0]);
        assert_eq!(shared_of(&bump, 1.01e-3).times, vec![0.0, 2.0]);
        assert_eq!(shared_of(&bump, 0.99e-3).times, vec![0.0, 1.0, 2.0]);
        let dip = table(&[0.0, 1.0, 2.0], &[0.0, -1e-3, 0.0]);
        assert_eq!(shared_of(&dip, 0.99e-3).times, vec![0.0, 1.0, 2.0]);
    }

    #[test]
    fn a_tolerance_that_varies_in_time_is_met_where_it_is_tight() {
        // two equal bumps, the tolerance tight around the earlier one only
        let bumps = table(&[0.0, 1.0, 2.0, 3.0, 4.0], &[0.0, 0.01, 0.0, 0.01, 0.0]);
        let band = |t: f64| if t < 1.5 { 0.001 } else { 0.1 };
        let shared = shared(&[signal("bumps", &bumps, &band)], &[]).unwrap();
        assert_eq!(shared.times, vec![0.0, 1.0, 4.0]);
    }

    #[test]
    fn required_times_are_kept() {
        let flat = table(&[0.0, 10.0], &[1.0, 1.0]);
        let band = |_: f64| 0.1;
        let shared = shared(&[signal("flat", &flat, &band)], &[2.5, 7.0]).unwrap();
        assert_eq!(shared.times, vec![0.0, 2.5, 7.0, 10.0]);
    }

    #[test]
    fn resampled_signals_stay_in_their_bands() {
        let x: Vec<f64> = (0..400).map(|k| k as f64 * 0.01).collect();
        let wave = table(&x, &x.iter().map(|t| (3.0 * t).sin() * (-t).exp()).collect::<Vec<_>>());
        let band = |_: f64| 1e-3;
        let shared = shared(&[signal("wave", &wave, &band)], &[]).unwrap();
        let resampled = resample(&wave, &shared.times).unwrap();
        let worst = x.iter().map(|&t| (resampled.eval(t) - wave.eval(t)).abs()).fold(0.0, f64::max);
        assert!(worst <= 1e-3 && (worst / 1e-3 - shared.worst[0]).abs() < 1e-9, "{worst} against {:?}", shared.worst);
        assert!(shared.times.len() < x.len() / 4, "{} times", shared.times.len());
    }

    #[test]
    fn garbled_inputs_fail() {
        let flat = table(&[0.0, 1.0], &[0.0, 0.0]);
        assert!(shared(&[], &[]).is_err());
        for bad in [0.0, -1e-3, f64::NAN, f64::INFINITY] {
            let band = move |_: f64| bad;
            assert!(shared(&[signal("flat", &flat, &band)], &[]).is_err(), "{bad}");
        }
        let band = |_: f64| 0.1;
        assert!(shared(&[signal("flat", &flat, &band)], &[f64::NAN]).is_err());
    }
}
