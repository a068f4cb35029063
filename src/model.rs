use std::fmt;

pub type Result<T> = std::result::Result<T, Error>;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { return Err($crate::model::Error(format!($($arg)*))) };
}

/// piecewise-linear table, x strictly increasing; values outside the range hold the end values
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub x: Vec<f64>,
    pub y: Vec<f64>,
}

impl Table {
    pub fn new(x: Vec<f64>, y: Vec<f64>) -> Result<Table> {
        if x.len() != y.len() {
            fail!("table has {} x values and {} y values", x.len(), y.len());
        }
        if x.is_empty() {
            fail!("table is empty");
        }
        if x.iter().chain(y.iter()).any(|v| !v.is_finite()) {
            fail!("table holds a value that is not finite");
        }
        if x.windows(2).any(|w| w[1] <= w[0]) {
            fail!("table x values are not strictly increasing");
        }
        Ok(Table { x, y })
    }

    pub fn len(&self) -> usize {
        self.x.len()
    }

    pub fn is_empty(&self) -> bool {
        self.x.is_empty()
    }

    pub fn eval(&self, x: f64) -> f64 {
        let n = self.x.len();
        if x <= self.x[0] {
            return self.y[0];
        }
        if x >= self.x[n - 1] {
            return self.y[n - 1];
        }
        let i = self.x.partition_point(|&v| v <= x) - 1;
        let (x0, x1, y0, y1) = (self.x[i], self.x[i + 1], self.y[i], self.y[i + 1]);
        y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    }

    /// mean of the left and right slopes at x, one-sided at the ends
    pub fn slope(&self, x: f64) -> f64 {
        let n = self.x.len();
        if n < 2 {
            return 0.0;
        }
        let seg = |i: usize| (self.y[i + 1] - self.y[i]) / (self.x[i + 1] - self.x[i]);
        if x <= self.x[0] {
            return if x < self.x[0] { 0.0 } else { seg(0) };
        }
        if x >= self.x[n - 1] {
            return if x > self.x[n - 1] { 0.0 } else { seg(n - 2) };
        }
        let i = self.x.partition_point(|&v| v <= x) - 1;
        if x == self.x[i] && i > 0 {
            0.5 * (seg(i - 1) + seg(i))
        } else {
            seg(i)
        }
    }

    pub fn first(&self) -> f64 {
        self.y[0]
    }

    pub fn last(&self) -> f64 {
        self.y[self.y.len() - 1]
    }

    pub fn max_abs(&self) -> f64 {
        self.y.iter().fold(0.0, |m, v| m.max(v.abs()))
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Rising,
    Falling,
}

impl Direction {
    pub fn opposite(self) -> Direction {
        match self {
            Direction::Rising => Direction::Falling,
            Direction::Falling => Direction::Rising,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Direction::Rising => "rising",
            Direction::Falling => "falling",
        }
    }
}

/// one fixture transient of one edge; time zero is the start of the input ramp
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTable {
    pub r_fixture: f64,
    pub v_fixture: f64,
    /// t -> V(PAD)
    pub voltage: Table,
    /// t -> current into the VDDQ pin, the [Composite Current] table
    pub current: Table,
}

/// 20-80 % slew into R_load, as IBIS [Ramp] gives it
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub dv_rise: f64,
    pub dt_rise: f64,
    pub dv_fall: f64,
    pub dt_fall: f64,
    pub r_load: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub buffer: String,
    pub corner: String,
    pub process: String,
    pub temp: f64,
    pub vddq: f64,
    pub netlist_sha256: String,
    pub ngspice_version: String,
    /// temperature outside -40 to 125 C
    pub extrapolated: bool,
}

/// an IBIS model of one buffer at one corner, in IBIS's own conventions: currents into the pin,
/// [Pullup] and [POWER Clamp] against VDDQ - V(PAD), [Pulldown] and [GND Clamp] against V(PAD)
#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub header: Header,
    pub pulldown: Table,
    pub pullup: Table,
    pub gnd_clamp: Table,
    pub power_clamp: Table,
    pub c_comp_pullup: f64,
    pub c_comp_pulldown: f64,
    pub ramp: Ramp,
    pub rising: Vec<EdgeTable>,
    pub falling: Vec<EdgeTable>,
}

impl Model {
    pub fn c_comp(&self) -> f64 {
        self.c_comp_pullup + self.c_comp_pulldown
    }

    pub fn edges(&self, direction: Direction) -> &[EdgeTable] {
        match direction {
            Direction::Rising => &self.rising,
            Direction::Falling => &self.falling,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corners_differ() -> Table {
        Table::new(vec![0.0, 1.0, 3.0, 4.0], vec![2.0, 5.0, -1.0, 7.0]).unwrap()
    }

    #[test]
    fn eval_off_grid_and_last_interval() {
        let t = corners_differ();
        assert!((t.eval(0.25) - 2.75).abs() < 1e-12);
        assert!((t.eval(2.0) - 2.0).abs() < 1e-12);
        assert!((t.eval(3.5) - 3.0).abs() < 1e-12);
        assert_eq!(t.eval(-1.0), 2.0);
        assert_eq!(t.eval(9.0), 7.0);
    }

    #[test]
    fn slope_at_breakpoint_is_mean_of_segments() {
        let t = corners_differ();
        assert!((t.slope(1.0) - 0.0).abs() < 1e-12);
        assert!((t.slope(3.5) - 8.0).abs() < 1e-12);
    }

    #[test]
    fn rejects_unsorted_and_mismatched() {
        assert!(Table::new(vec![0.0, 0.0], vec![1.0, 2.0]).is_err());
        assert!(Table::new(vec![0.0, 1.0], vec![1.0]).is_err());
        assert!(Table::new(vec![], vec![]).is_err());
        assert!(Table::new(vec![0.0, f64::NAN], vec![1.0, 2.0]).is_err());
    }
}
