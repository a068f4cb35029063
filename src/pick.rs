use crate::fail;
use crate::model::{Result, Table};

/// Chooses breakpoints of `dense`, always its first and last point, so that linear interpolation
/// of them stays within `tolerance(x, y)` of every dense point. Each segment is stretched from
/// the previous breakpoint by doubling its reach until it misses, then halving the gap to the miss.
pub fn pick(
    dense: &Table,
    tolerance: &dyn Fn(f64, f64) -> f64,
    max_rows: usize,
    what: &str,
) -> Result<Table> {
    let count = dense.len();
    if count == 0 || dense.y.len() != count {
        fail!("{what} has no points to pick from");
    }

    // bound at each dense point
    let mut bounds = Vec::with_capacity(count);
    for (&x, &y) in dense.x.iter().zip(&dense.y) {
        let bound = tolerance(x, y);
        if !bound.is_finite() || bound < 0.0 {
            fail!("{what} has a tolerance of {bound} at x = {x}");
        }
        bounds.push(bound);
    }

    let fits = |start: usize, end: usize| -> bool {
        let (x0, y0) = (dense.x[start], dense.y[start]);
        let (x1, y1) = (dense.x[end], dense.y[end]);
        let slope = (y1 - y0) / (x1 - x0);
        (start + 1..end).all(|k| (y0 + slope * (dense.x[k] - x0) - dense.y[k]).abs() <= bounds[k])
    };

    // greedy segments
    let last = count - 1;
    let mut rows = vec![0];
    let mut start = 0;
    while start < last {
        let mut good = start + 1;
        let mut bad = None;
        let mut reach = 2;
        while good < last {
            let candidate = (start + reach).min(last);
            if fits(start, candidate) {
                good = candidate;
                reach *= 2;
            } else {
                bad = Some(candidate);
                break;
            }
        }

        if let Some(mut bad) = bad {
            while bad - good > 1 {
                let middle = (good + bad) / 2;
                if fits(start, middle) {
                    good = middle;
                } else {
                    bad = middle;
                }
            }
        }

        rows.push(good);
        start = good;
    }

    if rows.len() > max_rows {
        fail!(
            "{what} needs {} rows to stay within its error budget, more than the limit of {max_rows}",
            rows.len()
        );
    }

    let x = rows.iter().map(|&i| dense.x[i]).collect();
    let y = rows.iter().map(|&i| dense.y[i]).collect();
    Table::new(x, y)
}

/// abs difference between `reduced` and `dense` at each dense point
pub fn point_errors(dense: &Table, reduced: &Table) -> Vec<f64> {
    dense
        .x
        .iter()
        .zip(&dense.y)
        .map(|(&x, &y)| (reduced.eval(x) - y).abs())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// corners at 0, 1, ..., corners - 1 with heights alternating 0 and 1, `samples` points per segment
    fn zigzag(corners: usize, samples: usize) -> Table {
        let mut x = Vec::new();
        let mut y = Vec::new();
        for segment in 0..corners - 1 {
            for k in 0..samples {
                let fraction = k as f64 / samples as f64;
                let (start, end) = ((segment % 2) as f64, ((segment + 1) % 2) as f64);
                x.push(segment as f64 + fraction);
                y.push(start + (end - start) * fraction);
            }
        }
        x.push((corners - 1) as f64);
        y.push(((corners - 1) % 2) as f64);
        Table::new(x, y).unwrap()
    }

    fn within(dense: &Table, reduced: &Table, tolerance: &dyn Fn(f64, f64) -> f64) -> bool {
        dense
            .x
            .iter()
            .zip(&dense.y)
            .all(|(&x, &y)| (reduced.eval(x) - y).abs() <= tolerance(x, y))
    }

    #[test]
    fn exact_row_limit_passes_and_one_less_fails() {
        let dense = zigzag(40, 7);
        let tolerance = |_: f64, _: f64| 0.05;

        let picked = pick(&dense, &tolerance, 40, "zigzag").unwrap();
        assert_eq!(picked.len(), 40);
        assert_eq!(picked.x, (0..40).map(|k| k as f64).collect::<Vec<_>>());

        let message = pick(&dense, &tolerance, 39, "zigzag").unwrap_err().0;
        assert!(message.contains("zigzag"), "{message}");
        assert!(message.contains("40 rows"), "{message}");
        assert!(message.contains("limit of 39"), "{message}");
    }

    #[test]
    fn exponential_stays_within_tolerance() {
        let x: Vec<f64> = (0..=5000).map(|k| k as f64 * 1e-3).collect();
        let y: Vec<f64> = x.iter().map(|&v| (3.0 * v).exp()).collect();
        let dense = Table::new(x, y).unwrap();
        let tolerance = |_: f64, y: f64| 1e-3 * y.abs();

        let picked = pick(&dense, &tolerance, 1000, "exponential").unwrap();
        assert!(
            picked.len() > 2 && picked.len() < 200,
            "{} rows",
            picked.len()
        );
        assert_eq!(picked.x[0], 0.0);
        assert_eq!(*picked.x.last().unwrap(), 5.0);
        assert_eq!(picked.last(), dense.last());
        assert!(within(&dense, &picked, &tolerance));
    }

    #[test]
    fn tolerance_varying_with_x() {
        let x: Vec<f64> = (0..=4000).map(|k| k as f64 * 1e-3).collect();
        let y: Vec<f64> = x.iter().map(|&v| (5.0 * v).sin()).collect();
        let dense = Table::new(x, y).unwrap();
        let tolerance = |x: f64, _: f64| if x < 2.0 { 1e-4 } else { 1e-2 };

        let picked = pick(&dense, &tolerance, 1000, "sine").unwrap();
        assert!(within(&dense, &picked, &tolerance));

        let tight = picked.x.iter().filter(|&&x| x < 2.0).count();
        let loose = picked.x.iter().filter(|&&x| x > 2.0).count();
        assert!(tight > 3 * loose, "{tight} rows below 2, {loose} above");
    }

    #[test]
    fn straight_line_keeps_two_rows() {
        let x: Vec<f64> = (0..=100).map(|k| k as f64 * 0.01 - 0.3).collect();
        let y: Vec<f64> = x.iter().map(|&v| v / 40.0).collect();
        let dense = Table::new(x, y).unwrap();
        let picked = pick(&dense, &|_, _| 1e-9, 2, "line").unwrap();
        assert_eq!(picked.x, vec![-0.3, 0.7]);
    }

    #[test]
    fn single_point_table() {
        let dense = Table::new(vec![1.0], vec![2.0]).unwrap();
        let picked = pick(&dense, &|_, _| 0.1, 1, "point").unwrap();
        assert_eq!(picked, dense);
    }

    #[test]
    fn bad_tolerance_fails() {
        let dense = zigzag(5, 3);
        let message = pick(&dense, &|_, _| f64::NAN, 100, "zigzag").unwrap_err().0;
        assert!(message.contains("zigzag"), "{message}");
        assert!(pick(&dense, &|_, _| -1.0, 100, "zigzag").is_err());
    }

    #[test]
    fn point_errors_off_the_grid() {
        let reduced = Table::new(vec![0.0, 2.0, 3.0], vec![0.0, 2.0, 5.0]).unwrap();
        let close = |a: Vec<f64>, b: [f64; 3]| a.iter().zip(b).all(|(x, y)| (x - y).abs() < 1e-12);

        // the larger miss in the last interval
        let dense = Table::new(vec![0.5, 1.5, 2.5], vec![0.6, 1.5, 3.0]).unwrap();
        assert!(close(point_errors(&dense, &reduced), [0.1, 0.0, 0.5]));

        // the larger miss first
        let dense = Table::new(vec![0.5, 1.5, 2.5], vec![1.0, 1.5, 3.3]).unwrap();
        assert!(close(point_errors(&dense, &reduced), [0.5, 0.0, 0.2]));
    }
}
