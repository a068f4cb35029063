use crate::fail;
use crate::model::{Direction, EdgeTable, Error, Model, Result};

/// settling band as a share of the edge's swing
pub const SETTLE_BAND: f64 = 0.005;

/// share of the record at its end in which an edge must no longer move
const SETTLE_TAIL: f64 = 0.01;

/// largest reversal of an I-V table as a share of its largest current
const REVERSAL_LIMIT: f64 = 0.01;

/// floor on the reference delay, so that 5 % reads as 2 ps on fast edges
const DELAY_FLOOR: f64 = 40e-12;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub time: f64,
    pub rising: bool,
}

/// score of one edge window. For V(PAD) the delay runs from the input's 50 % point to the
/// reference crossing, or to the reference turning point of a runt, and the error is a time
/// (s) or, for a runt, a difference of turning points (V). For I(VDDQ) the delay is the time
/// from the edge's start to its largest difference.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeScore {
    pub index: usize,
    pub rising: bool,
    pub delay: f64,
    pub error: f64,
    pub pct: f64,
    pub runt: bool,
}

pub fn runts(scores: &[EdgeScore]) -> usize {
    scores.iter().filter(|s| s.runt).count()
}

fn check_wave(t: &[f64], v: &[f64], what: &str) -> Result<()> {
    if t.len() != v.len() {
        fail!("{what} has {} time points and {} values", t.len(), v.len());
    }
    if t.len() < 2 {
        fail!("{what} has fewer than two points");
    }
    if t.iter().chain(v).any(|x| !x.is_finite()) {
        fail!("{what} holds a value that is not finite");
    }
    if t.windows(2).any(|w| w[1] <= w[0]) {
        fail!("{what} is not strictly increasing in time");
    }
    Ok(())
}

/// linear interpolation that holds the end values outside the record, so callers check coverage
fn interpolate(t: &[f64], v: &[f64], x: f64) -> f64 {
    let i = t.partition_point(|&s| s <= x);
    if i == 0 {
        return v[0];
    }
    if i == t.len() {
        return v[t.len() - 1];
    }
    let (t0, t1, v0, v1) = (t[i - 1], t[i], v[i - 1], v[i]);
    v0 + (v1 - v0) * (x - t0) / (t1 - t0)
}

/// whether `value` lies within 0.5 % of the swing from `v_start` to `v_final` of `v_final`
pub fn in_band(v_start: f64, v_final: f64, value: f64) -> bool {
    v_final.is_finite() && (value - v_final).abs() <= SETTLE_BAND * (v_final - v_start).abs()
}

/// whether the record's last sample lies in the settling band of the edge from `t_start` to `v_final`
pub fn ends_in_band(t: &[f64], v: &[f64], t_start: f64, v_final: f64) -> Result<bool> {
    check_wave(t, v, "edge")?;
    Ok(in_band(interpolate(t, v, t_start), v_final, v[v.len() - 1]))
}

/// The time from `t_start` at which V enters 0.5 % of the edge's swing of `v_final` for good.
/// The final value comes from outside the record, because the last sample of a record that
/// stops early is not the level the edge settles to. A record that ends outside the band has
/// not settled.
pub fn settle_time(t: &[f64], v: &[f64], t_start: f64, v_final: f64) -> Result<f64> {
    check_wave(t, v, "edge")?;
    if !v_final.is_finite() {
        fail!("edge starting at {t_start:.4e} s has a final value of {v_final} V");
    }
    let n = t.len();
    let t_last = t[n - 1];
    if !(t_start >= t[0] && t_start < t_last) {
        fail!(
            "edge start {t_start:.4e} s lies outside the record, {:.4e} to {t_last:.4e} s",
            t[0]
        );
    }

    // band around the final value
    let v_start = interpolate(t, v, t_start);
    let swing = (v_final - v_start).abs();
    if swing == 0.0 {
        fail!("edge starting at {t_start:.4e} s has no swing");
    }
    let band = SETTLE_BAND * swing;
    if !in_band(v_start, v_final, v[n - 1]) {
        fail!(
            "edge starting at {t_start:.4e} s has not settled: the record ends at {t_last:.4e} s \
             {:.3} % of its swing from its final value {v_final} V",
            100.0 * (v[n - 1] - v_final).abs() / swing
        );
    }

    // last sample outside the band
    let Some(last) = v.iter().rposition(|&x| (x - v_final).abs() > band) else {
        fail!("edge starting at {t_start:.4e} s never leaves its settling band");
    };
    if last == n - 2 {
        fail!("edge starting at {t_start:.4e} s enters 0.5 % of its swing only at the last sample");
    }

    // entry into the band
    let target = if v[last] > v_final {
        v_final + band
    } else {
        v_final - band
    };
    let fraction = (v[last] - target) / (v[last] - v[last + 1]);
    let settled = t[last] + fraction * (t[last + 1] - t[last]);
    let tail = t_last - SETTLE_TAIL * (t_last - t[0]);
    if settled > tail {
        fail!(
            "edge starting at {t_start:.4e} s has not settled: it is outside 0.5 % of its swing \
             at {settled:.4e} s, within the last 1 % of the record"
        );
    }
    Ok(settled - t_start)
}

/// Settling time of a waveform table, toward the first value of the opposite edge's table at
/// the same fixture, which starts from the level that this edge settles to.
pub fn table_settle_time(model: &Model, direction: Direction, edge: &EdgeTable) -> Result<f64> {
    let what = format!("{} edge at V_fixture {} V", direction.name(), edge.v_fixture);
    let mut opposite = model.edges(direction.opposite()).iter().filter(|other| other.v_fixture == edge.v_fixture);
    let (Some(other), None) = (opposite.next(), opposite.next()) else {
        fail!("{what}: the {} edge has no single table at that fixture", direction.opposite().name());
    };
    settle_time(&edge.voltage.x, &edge.voltage.y, 0.0, other.voltage.first()).map_err(|e| Error(format!("{what}: {e}")))
}

/// dV and dt of the edge's 20 to 80 % levels on its swing from the first sample to `v_final`,
/// which comes from outside the record, as in settle_time
pub fn ramp_20_80(t: &[f64], v: &[f64], v_final: f64) -> Result<(f64, f64)> {
    check_wave(t, v, "waveform")?;
    if !v_final.is_finite() {
        fail!("waveform has a final value of {v_final} V");
    }
    let first = v[0];
    let swing = v_final - first;
    if swing == 0.0 {
        fail!("waveform has no swing");
    }
    let rising = swing > 0.0;

    let crossing_of = |fraction: f64| -> Result<f64> {
        let level = first + fraction * swing;
        match crossings(t, v, level)
            .into_iter()
            .find(|c| c.rising == rising)
        {
            Some(c) => Ok(c.time),
            None => fail!(
                "waveform never crosses its {:.0} % level {level} V",
                100.0 * fraction
            ),
        }
    };
    let t20 = crossing_of(0.2)?;
    let t80 = crossing_of(0.8)?;
    Ok((0.6 * swing.abs(), t80 - t20))
}

pub fn check_monotonic(
    x: &[f64],
    y: &[f64],
    from: f64,
    to: f64,
    increasing: bool,
    what: &str,
) -> Result<()> {
    check_wave(x, y, what)?;
    if !(from.is_finite() && to.is_finite()) || from > to {
        fail!("{what}: monotonic range {from} to {to} is empty");
    }
    let largest = y.iter().fold(0.0_f64, |m, v| m.max(v.abs()));
    let sense = if increasing { 1.0 } else { -1.0 };

    // largest reversal from the running extreme
    let mut extreme: Option<f64> = None;
    let mut worst: Option<(f64, f64)> = None;
    let mut count = 0;
    for (&xi, &yi) in x.iter().zip(y).filter(|(xi, _)| (from..=to).contains(*xi)) {
        count += 1;
        let value = sense * yi;
        let top = extreme.map_or(value, |e| e.max(value));
        let reversal = top - value;
        if reversal > worst.map_or(0.0, |w| w.0) {
            worst = Some((reversal, xi));
        }
        extreme = Some(top);
    }
    if count < 2 {
        fail!("{what} has fewer than two points between {from} and {to}");
    }

    if let Some((size, at)) = worst
        && size > REVERSAL_LIMIT * largest
    {
        fail!(
            "{what} is not monotonic: it turns back by {size:.4e} at {at:.4e}, {:.2} % of the \
             table's largest value {largest:.4e}",
            100.0 * size / largest
        );
    }
    Ok(())
}

pub fn threshold(low: f64, high: f64) -> f64 {
    0.5 * (low + high)
}

/// crossings with linear interpolation, where a sample at the level counts as above it
pub fn crossings(t: &[f64], v: &[f64], threshold: f64) -> Vec<Crossing> {
    assert_eq!(t.len(), v.len(), "crossings: time and value counts differ");
    let mut found = Vec::new();
    for i in 1..t.len() {
        let before = v[i - 1] >= threshold;
        let after = v[i] >= threshold;
        if before != after {
            let fraction = (threshold - v[i - 1]) / (v[i] - v[i - 1]);
            found.push(Crossing {
                time: t[i - 1] + fraction * (t[i] - t[i - 1]),
                rising: after,
            });
        }
    }
    found
}

struct Window {
    start: f64,
    stop: f64,
    rising: bool,
    /// the last window includes its stop time
    closed: bool,
}

impl Window {
    fn contains(&self, time: f64) -> bool {
        time >= self.start && (time < self.stop || (self.closed && time == self.stop))
    }
}

fn check_edges(edges: &[(f64, bool)], t_end: f64) -> Result<()> {
    if edges.is_empty() {
        fail!("no input edges");
    }
    if !t_end.is_finite() || edges.iter().any(|e| !e.0.is_finite()) {
        fail!("input edge or end time is not finite");
    }
    if edges.windows(2).any(|w| w[1].0 <= w[0].0) {
        fail!("input edge times are not strictly increasing");
    }
    let last = edges[edges.len() - 1].0;
    if t_end <= last {
        fail!("end time {t_end:.4e} s is not after the last input edge at {last:.4e} s");
    }
    Ok(())
}

/// Windows from each input edge to the next one of either direction, or with `same` to the
/// next one of the same direction; the last ones run to the end time.
fn windows(edges: &[(f64, bool)], t_end: f64, same: bool) -> Result<Vec<Window>> {
    check_edges(edges, t_end)?;
    let windows = edges
        .iter()
        .enumerate()
        .map(|(k, &(start, rising))| {
            let next = edges[k + 1..].iter().find(|e| !same || e.1 == rising);
            Window {
                start,
                stop: next.map_or(t_end, |e| e.0),
                rising,
                closed: next.is_none(),
            }
        })
        .collect();
    Ok(windows)
}

fn check_cover(t: &[f64], edges: &[(f64, bool)], t_end: f64, what: &str) -> Result<()> {
    let (first, last) = (t[0], t[t.len() - 1]);
    if first > edges[0].0 || last < t_end {
        fail!(
            "{what} runs from {first:.4e} to {last:.4e} s and does not cover {:.4e} to {t_end:.4e} s",
            edges[0].0
        );
    }
    Ok(())
}

fn direction(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

fn worst_pct(scores: &[EdgeScore]) -> f64 {
    scores.iter().fold(f64::NEG_INFINITY, |m, s| m.max(s.pct))
}

/// the edge's turning point in its window: the end of the largest move in the edge's
/// direction, so a window that opens while the pad still moves the other way does not
/// count that motion
fn turning_point(t: &[f64], v: &[f64], window: &Window) -> (f64, f64) {
    let sense = if window.rising { 1.0 } else { -1.0 };
    let opening = std::iter::once((window.start, interpolate(t, v, window.start)));
    let inside = t
        .iter()
        .zip(v)
        .filter(|(time, _)| **time > window.start && window.contains(**time))
        .map(|(&time, &value)| (time, value));

    let mut lowest = f64::INFINITY;
    let mut best = (window.start, f64::NEG_INFINITY, f64::NAN);
    for (time, value) in opening.chain(inside) {
        let level = sense * value;
        lowest = lowest.min(level);
        if level - lowest > best.1 {
            best = (time, level - lowest, value);
        }
    }
    (best.0, best.2)
}

/// first crossing in the window's direction from `after` on
fn crossing_in(list: &[Crossing], window: &Window, after: f64) -> Option<f64> {
    list.iter()
        .find(|c| c.rising == window.rising && c.time >= after && window.contains(c.time))
        .map(|c| c.time)
}

#[allow(clippy::too_many_arguments)]
pub fn vpad_pct(
    t_ref: &[f64],
    v_ref: &[f64],
    t_play: &[f64],
    v_play: &[f64],
    edges: &[(f64, bool)],
    input_mid_offset: f64,
    threshold: f64,
    low: f64,
    high: f64,
    t_end: f64,
) -> Result<(f64, Vec<EdgeScore>)> {
    crossing_pct(t_ref, v_ref, t_play, v_play, edges, input_mid_offset, 0.0, threshold, low, high, t_end)
}

/// The crossing figure at a node that sees each edge `opening` after its input, such as the far
/// end of a line of that delay: each window opens that long after its input edge and closes as
/// long after the next input edge of the same direction, and the delay still runs from the
/// edge's own input.
#[allow(clippy::too_many_arguments)]
pub fn crossing_pct(
    t_ref: &[f64],
    v_ref: &[f64],
    t_play: &[f64],
    v_play: &[f64],
    edges: &[(f64, bool)],
    input_mid_offset: f64,
    opening: f64,
    threshold: f64,
    low: f64,
    high: f64,
    t_end: f64,
) -> Result<(f64, Vec<EdgeScore>)> {
    check_wave(t_ref, v_ref, "reference waveform")?;
    check_wave(t_play, v_play, "playback waveform")?;
    if !(opening.is_finite() && opening >= 0.0) {
        fail!("window opening {opening:.4e} s is negative or not finite");
    }
    let mut windows = windows(edges, t_end, true)?;
    let last = edges[edges.len() - 1].0;
    if last + opening >= t_end {
        fail!("end time {t_end:.4e} s is not after the last input edge at {last:.4e} s and the opening of {opening:.4e} s");
    }
    for window in &mut windows {
        window.start += opening;
        if !window.closed {
            window.stop = (window.stop + opening).min(t_end);
        }
    }
    check_cover(t_ref, edges, t_end, "reference waveform")?;
    check_cover(t_play, edges, t_end, "playback waveform")?;
    if !(input_mid_offset.is_finite() && input_mid_offset >= 0.0) {
        fail!("input 50 % offset {input_mid_offset:.4e} s is negative or not finite");
    }
    let swing = (high - low).abs();
    if !(low.is_finite() && high.is_finite() && swing > 0.0) {
        fail!("DC levels {low} V and {high} V give no swing");
    }
    if !(threshold > low.min(high) && threshold < low.max(high)) {
        fail!("crossing threshold {threshold} V lies outside the DC levels {low} V and {high} V");
    }

    // a crossing claimed by one edge is never claimed by a later one
    let reference = crossings(t_ref, v_ref, threshold);
    let playback = crossings(t_play, v_play, threshold);
    let mut last_ref = f64::NEG_INFINITY;
    let mut last_play = f64::NEG_INFINITY;

    let mut scores = Vec::with_capacity(windows.len());
    for (index, window) in windows.iter().enumerate() {
        let input_mid = window.start - opening + input_mid_offset;
        let ref_cross = crossing_in(&reference, window, last_ref);
        let play_cross = crossing_in(&playback, window, last_play);
        last_ref = ref_cross.unwrap_or(last_ref);
        last_play = play_cross.unwrap_or(last_play);

        let score = match (ref_cross, play_cross) {
            (Some(t_ref_cross), Some(t_play_cross)) => {
                let delay = t_ref_cross - input_mid;
                let error = (t_play_cross - t_ref_cross).abs();
                EdgeScore {
                    index,
                    rising: window.rising,
                    delay,
                    error,
                    pct: 100.0 * error / delay.max(DELAY_FLOOR),
                    runt: false,
                }
            }
            _ => {
                let (t_turn, v_turn_ref) = turning_point(t_ref, v_ref, window);
                let (_, v_turn_play) = turning_point(t_play, v_play, window);
                let error = (v_turn_play - v_turn_ref).abs();
                EdgeScore {
                    index,
                    rising: window.rising,
                    delay: ref_cross.unwrap_or(t_turn) - input_mid,
                    error,
                    pct: 100.0 * error / swing,
                    runt: true,
                }
            }
        };
        scores.push(score);
    }

    if last_ref == f64::NEG_INFINITY {
        fail!(
            "the reference does not cross {threshold:.4} V in the edge's direction at any of the {} edges",
            windows.len()
        );
    }
    Ok((worst_pct(&scores), scores))
}

pub fn ivddq_pct(
    t_ref: &[f64],
    i_ref: &[f64],
    t_play: &[f64],
    i_play: &[f64],
    edges: &[(f64, bool)],
    t_end: f64,
) -> Result<(f64, Vec<EdgeScore>)> {
    check_wave(t_ref, i_ref, "reference I(VDDQ)")?;
    check_wave(t_play, i_play, "playback I(VDDQ)")?;
    let windows = windows(edges, t_end, false)?;
    check_cover(t_ref, edges, t_end, "reference I(VDDQ)")?;
    check_cover(t_play, edges, t_end, "playback I(VDDQ)")?;

    let mut scores = Vec::with_capacity(windows.len());
    for (index, window) in windows.iter().enumerate() {
        let mut count = 0;
        let mut peak = 0.0_f64;
        let mut worst = 0.0;
        let mut worst_at = window.start;
        for (&time, &current) in t_ref
            .iter()
            .zip(i_ref)
            .filter(|(time, _)| window.contains(**time))
        {
            count += 1;
            peak = peak.max(current.abs());
            let difference = (interpolate(t_play, i_play, time) - current).abs();
            if difference > worst {
                worst = difference;
                worst_at = time;
            }
        }

        let name = direction(window.rising);
        if count == 0 {
            fail!(
                "edge {index} ({name} input at {:.4e} s): no reference point in its window",
                window.start
            );
        }
        if peak == 0.0 {
            fail!(
                "edge {index} ({name} input at {:.4e} s): reference current is zero in its window",
                window.start
            );
        }
        scores.push(EdgeScore {
            index,
            rising: window.rising,
            delay: worst_at - window.start,
            error: worst,
            pct: 100.0 * worst / peak,
            runt: false,
        });
    }
    Ok((worst_pct(&scores), scores))
}

/// The largest pointwise difference of two waveforms in each window from an input edge to the
/// next edge of either direction, as a percentage of `scale`, compared on the reference's time
/// points.
pub fn wave_pct(
    t_ref: &[f64],
    v_ref: &[f64],
    t_play: &[f64],
    v_play: &[f64],
    edges: &[(f64, bool)],
    scale: f64,
    t_end: f64,
) -> Result<(f64, Vec<EdgeScore>)> {
    check_wave(t_ref, v_ref, "reference V(PAD)")?;
    check_wave(t_play, v_play, "playback V(PAD)")?;
    if !(scale.is_finite() && scale > 0.0) {
        fail!("waveform scale {scale} V is not a positive number");
    }
    let windows = windows(edges, t_end, false)?;
    check_cover(t_ref, edges, t_end, "reference V(PAD)")?;
    check_cover(t_play, edges, t_end, "playback V(PAD)")?;

    let mut scores = Vec::with_capacity(windows.len());
    for (index, window) in windows.iter().enumerate() {
        let mut worst: Option<(f64, f64)> = None;
        for (&time, &value) in t_ref.iter().zip(v_ref).filter(|(time, _)| window.contains(**time)) {
            let difference = (interpolate(t_play, v_play, time) - value).abs();
            if worst.is_none_or(|(largest, _)| difference > largest) {
                worst = Some((difference, time));
            }
        }
        let Some((error, at)) = worst else {
            fail!(
                "edge {index} ({} input at {:.4e} s): no reference point in its window",
                direction(window.rising),
                window.start
            );
        };
        scores.push(EdgeScore {
            index,
            rising: window.rising,
            delay: at - window.start,
            error,
            pct: 100.0 * error / scale,
            runt: false,
        });
    }
    Ok((worst_pct(&scores), scores))
}

/// `count` alternating input edges from `t0`, half a period apart, the first rising or falling
pub fn train(duration: f64, period_factor: f64, count: usize, t0: f64, rising_first: bool) -> Vec<(f64, bool)> {
    let half_period = 0.5 * period_factor * duration;
    (0..count)
        .map(|k| (t0 + k as f64 * half_period, edge_rises(k, rising_first)))
        .collect()
}

/// whether edge `index` of a train of alternating edges rises
pub fn edge_rises(index: usize, rising_first: bool) -> bool {
    (index % 2 == 0) == rising_first
}

/// the model's fixture grid, the same for both edges
pub fn fixture_grid(model: &Model) -> Result<Vec<f64>> {
    let grid = |direction: Direction| {
        let mut v: Vec<f64> = model.edges(direction).iter().map(|e| e.v_fixture).collect();
        v.sort_by(f64::total_cmp);
        v
    };
    let (rising, falling) = (grid(Direction::Rising), grid(Direction::Falling));
    if rising != falling {
        fail!("the rising edge has fixtures at {rising:?} V but the falling edge at {falling:?} V");
    }
    Ok(rising)
}

/// The edge duration D: the longest settling time of the written waveforms at 0 V and VDDQ, as
/// characterise takes it. Each waveform settles to the first value of the opposite edge's
/// waveform at its fixture.
pub fn duration(model: &Model) -> Result<f64> {
    let grid = fixture_grid(model)?;
    let (low, high) = (0.0, model.header.vddq);
    if !grid.contains(&low) || !grid.contains(&high) {
        fail!("the model has no fixture tables at both 0 V and VDDQ, {high} V: {grid:?} V");
    }
    let mut longest: f64 = 0.0;
    for direction in [Direction::Rising, Direction::Falling] {
        for edge in model.edges(direction).iter().filter(|e| e.v_fixture == low || e.v_fixture == high) {
            longest = longest.max(table_settle_time(model, direction, edge)?);
        }
    }
    Ok(longest)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    fn close(a: f64, b: f64, tolerance: f64) -> bool {
        (a - b).abs() <= tolerance
    }

    /// fixed pseudo-random sequence in +-amplitude
    fn noise(count: usize, amplitude: f64) -> Vec<f64> {
        let mut state: u64 = 0x2545_f491_4f6c_dd1d;
        (0..count)
            .map(|_| {
                state = state
                    .wrapping_mul(6_364_136_223_846_793_005)
                    .wrapping_add(1_442_695_040_888_963_407);
                ((state >> 11) as f64 / (1u64 << 53) as f64 * 2.0 - 1.0) * amplitude
            })
            .collect()
    }

    fn grid(t_end: f64, step: f64) -> Vec<f64> {
        let count = (t_end / step).round() as usize;
        (0..=count).map(|k| k as f64 * step).collect()
    }

    /// first-order lag toward low or high, switched a fixed lag after each input edge
    fn lag_wave(
        edges: &[(f64, bool)],
        lag: f64,
        tau: f64,
        low: f64,
        high: f64,
        t_end: f64,
    ) -> (Vec<f64>, Vec<f64>) {
        let t = grid(t_end, PS);
        let mut level = low;
        let mut v = Vec::with_capacity(t.len());
        for &time in &t {
            v.push(level);
            let target = edges
                .iter()
                .rev()
                .find(|e| time >= e.0 + lag)
                .map_or(low, |e| if e.1 { high } else { low });
            level += (target - level) * PS / tau;
        }
        (t, v)
    }

    // settling

    /// a fall of 1.8 V to 0 V with time constant tau from t_start, on a 1 ps grid to t_end
    fn single_pole(tau: f64, t_start: f64, t_end: f64) -> (Vec<f64>, Vec<f64>) {
        let t = grid(t_end, PS);
        let v = t.iter().map(|&time| if time < t_start { 1.8 } else { 1.8 * (-(time - t_start) / tau).exp() }).collect();
        (t, v)
    }

    #[test]
    fn settle_of_noisy_fall_to_zero_is_physical() {
        let tau = 100.0 * PS;
        let t_start = 1.0 * NS;
        let (t, clean) = single_pole(tau, t_start, 12.0 * NS);
        let v: Vec<f64> = clean.iter().zip(noise(t.len(), 1e-6)).map(|(v, n)| v + n).collect();
        let settled = settle_time(&t, &v, t_start, 0.0).unwrap();
        let expected = tau * 200.0_f64.ln();
        assert!(
            close(settled, expected, 0.02 * expected),
            "settled {settled:e}, expected {expected:e}"
        );
    }

    #[test]
    fn settle_of_a_tail_stopped_early_fails() {
        // stopped at 3 tau, 5 % of the swing is still to come
        let tau = 100.0 * PS;
        let t_start = 1.0 * NS;
        let (t, v) = single_pole(tau, t_start, t_start + 3.0 * tau);
        let err = settle_time(&t, &v, t_start, 0.0).unwrap_err().0;
        assert!(err.contains("4.979 % of its swing"), "{err}");
        assert!(!ends_in_band(&t, &v, t_start, 0.0).unwrap());

        // stopped at 6 tau, it settles at ln(200) tau
        let (t, v) = single_pole(tau, t_start, t_start + 6.0 * tau);
        let settled = settle_time(&t, &v, t_start, 0.0).unwrap();
        assert!(close(settled, tau * 200.0_f64.ln(), 1e-3 * tau), "settled {settled:e}");
        assert!(ends_in_band(&t, &v, t_start, 0.0).unwrap());
    }

    #[test]
    fn settle_of_edge_still_moving_fails() {
        let t_start = 1.0 * NS;
        let t = grid(12.0 * NS, PS);
        let linear: Vec<f64> = t
            .iter()
            .map(|&time| if time < t_start { 0.0 } else { time - t_start })
            .collect();
        assert!(settle_time(&t, &linear, t_start, 11.0 * NS).is_err());

        let (t, slow) = single_pole(20.0 * NS, t_start, 12.0 * NS);
        assert!(settle_time(&t, &slow, t_start, 0.0).is_err());
    }

    #[test]
    fn settle_end_just_inside_and_just_outside_the_band() {
        // 0 V to 1 V, the record ending 4.99 mV or 5.01 mV short of its final value
        let t: Vec<f64> = (0..=200).map(f64::from).collect();
        let wave = |short: f64| -> Vec<f64> { t.iter().map(|&time| if time <= 1.0 { 0.0 } else { 1.0 - short }).collect() };
        let inside = settle_time(&t, &wave(0.00499), 1.0, 1.0).unwrap();
        assert!(close(inside, 0.995 / (1.0 - 0.00499), 1e-9), "inside {inside}");
        assert!(ends_in_band(&t, &wave(0.00499), 1.0, 1.0).unwrap());
        assert!(settle_time(&t, &wave(0.00501), 1.0, 1.0).is_err());
        assert!(!ends_in_band(&t, &wave(0.00501), 1.0, 1.0).unwrap());

        // the same from above, falling to 0 V
        let above = |over: f64| -> Vec<f64> { t.iter().map(|&time| if time <= 1.0 { 1.0 } else { over }).collect() };
        assert!(settle_time(&t, &above(0.00499), 1.0, 0.0).is_ok());
        assert!(settle_time(&t, &above(0.00501), 1.0, 0.0).is_err());
    }

    #[test]
    fn settle_band_is_share_of_swing() {
        // 10 V to 11 V, where 5.01 mV is outside 0.5 % of the swing but inside 0.5 % of the final value
        let t: Vec<f64> = (0..=100).map(f64::from).collect();
        let wave = |excursion: f64| -> Vec<f64> {
            t.iter()
                .map(|&time| {
                    if time <= 1.0 {
                        10.0
                    } else if time == 3.0 {
                        11.0 + excursion
                    } else {
                        11.0
                    }
                })
                .collect()
        };
        let inside = settle_time(&t, &wave(0.00499), 1.0, 11.0).unwrap();
        assert!(close(inside, 0.995, 1e-9), "inside {inside}");

        let outside = settle_time(&t, &wave(0.00501), 1.0, 11.0).unwrap();
        let expected = 2.0 + (0.00501 - 0.005) / 0.00501;
        assert!(
            close(outside, expected, 1e-6),
            "outside {outside}, expected {expected}"
        );
    }

    #[test]
    fn settle_band_is_around_the_given_final_value() {
        // the record ends at 1.0 V, but the edge settles to 1.004 V, so its band of 5.02 mV is
        // entered at 0.99898 V, not where the record's own end would put it
        let t: Vec<f64> = (0..=100).map(f64::from).collect();
        let v: Vec<f64> = t.iter().map(|&time| if time <= 1.0 { 0.0 } else { (time - 1.0).min(10.0) / 10.0 }).collect();
        let settled = settle_time(&t, &v, 1.0, 1.004).unwrap();
        assert!(close(settled, 10.0 * 1.004 * 0.995, 1e-9), "settled {settled}");
        let own_end = settle_time(&t, &v, 1.0, 1.0).unwrap();
        assert!(close(own_end, 9.95, 1e-9), "own end {own_end}");
    }

    #[test]
    fn settle_fails_when_leaving_band_in_last_percent() {
        // record 0 to 1000 s, so the last 1 % begins at 990 s
        let t: Vec<f64> = (0..=1000).map(f64::from).collect();
        let glitch_at = |at: f64| -> Vec<f64> {
            t.iter()
                .map(|&time| {
                    if time <= 10.0 {
                        0.0
                    } else if time == at {
                        1.1
                    } else {
                        1.0
                    }
                })
                .collect()
        };
        let settled = settle_time(&t, &glitch_at(989.0), 10.0, 1.0).unwrap();
        assert!(close(settled, 989.95 - 10.0, 1e-9), "settled {settled}");
        assert!(settle_time(&t, &glitch_at(990.0), 10.0, 1.0).is_err());
    }

    #[test]
    fn settle_fails_when_band_entered_at_last_sample() {
        let t = [0.0, 1.0, 2.0, 3.0];
        let v = [0.0, 0.0, 0.5, 1.0];
        assert!(settle_time(&t, &v, 1.0, 1.0).is_err());
    }

    #[test]
    fn settle_rejects_garbled_input() {
        let t = [0.0, 1.0, 2.0, 3.0];
        assert!(settle_time(&t, &[1.0, 1.0, 1.0, 1.0], 1.0, 1.0).is_err());
        assert!(settle_time(&t, &[0.0, 1.0, 1.0], 1.0, 1.0).is_err());
        assert!(settle_time(&t, &[0.0, f64::NAN, 1.0, 1.0], 1.0, 1.0).is_err());
        assert!(settle_time(&[0.0, 1.0, 1.0, 3.0], &[0.0, 1.0, 1.0, 1.0], 1.0, 1.0).is_err());
        assert!(settle_time(&t, &[0.0, 1.0, 1.0, 1.0], 3.0, 1.0).is_err());
        assert!(settle_time(&t, &[0.0, 1.0, 1.0, 1.0], -1.0, 1.0).is_err());
        assert!(settle_time(&[], &[], 0.0, 1.0).is_err());
        assert!(ends_in_band(&[], &[], 0.0, 1.0).is_err());
    }

    #[test]
    fn settle_without_a_finite_final_value_fails() {
        let t: Vec<f64> = (0..=100).map(f64::from).collect();
        let v: Vec<f64> = t.iter().map(|&time| if time <= 1.0 { 0.0 } else { 1.0 }).collect();
        assert!(settle_time(&t, &v, 1.0, 1.0).is_ok());
        for missing in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
            assert!(settle_time(&t, &v, 1.0, missing).is_err(), "{missing}");
            assert!(!ends_in_band(&t, &v, 1.0, missing).unwrap(), "{missing}");
        }
    }

    // interpolation and crossings

    #[test]
    fn interpolate_off_grid_and_last_interval() {
        let t = [0.0, 1.0, 3.0, 4.0];
        let v = [2.0, 5.0, -1.0, 7.0];
        assert!(close(interpolate(&t, &v, 0.25), 2.75, 1e-12));
        assert!(close(interpolate(&t, &v, 2.0), 2.0, 1e-12));
        assert!(close(interpolate(&t, &v, 3.5), 3.0, 1e-12));
        assert!(close(interpolate(&t, &v, 4.0), 7.0, 1e-12));
    }

    #[test]
    fn crossings_off_grid_and_last_interval() {
        let t = [0.0, 1.0, 3.0, 4.0];
        let v = [0.0, 2.0, -1.0, 5.0];
        let found = crossings(&t, &v, 0.5);
        assert_eq!(found.len(), 3);
        assert!(found[0].rising && close(found[0].time, 0.25, 1e-12));
        assert!(!found[1].rising && close(found[1].time, 2.0, 1e-12));
        assert!(found[2].rising && close(found[2].time, 3.25, 1e-12));
    }

    #[test]
    fn crossings_alternate_when_touching_level() {
        let found = crossings(&[0.0, 1.0, 2.0, 3.0], &[0.0, 0.5, 0.0, 1.0], 0.5);
        let directions: Vec<bool> = found.iter().map(|c| c.rising).collect();
        assert_eq!(directions, [true, false, true]);
        assert_eq!(found[0].time, 1.0);
        assert_eq!(found[1].time, 1.0);
    }

    // ramp

    #[test]
    fn ramp_of_linear_edges_by_hand() {
        let t = [0.0, 1.0 * NS, 2.0 * NS, 3.5 * NS];
        let (dv, dt) = ramp_20_80(&t, &[0.2, 0.2, 1.0, 1.8], 1.8).unwrap();
        assert!(close(dv, 0.96, 1e-12));
        assert!(close(dt, 1.5 * NS, 1e-21));

        let (dv, dt) = ramp_20_80(&t, &[1.8, 1.8, 1.0, 0.2], 0.2).unwrap();
        assert!(close(dv, 0.96, 1e-12));
        assert!(close(dt, 1.5 * NS, 1e-21));
    }

    #[test]
    fn ramp_of_a_record_that_stops_short_takes_the_final_value() {
        // the rising edge above, stopped at 3 ns, short of its 1.8 V
        let t = [0.0, 1.0 * NS, 2.0 * NS, 3.0 * NS];
        let v = [0.2, 0.2, 1.0, 1.0 + 0.8 / 1.5];
        let (dv, dt) = ramp_20_80(&t, &v, 1.8).unwrap();
        assert!(close(dv, 0.96, 1e-12) && close(dt, 1.5 * NS, 1e-21), "{dv} V in {dt:e} s");
        let (own, _) = ramp_20_80(&t, &v, v[3]).unwrap();
        assert!(own < 0.8, "{own}");
        assert!(ramp_20_80(&t, &v, 2.0).is_err());
        assert!(ramp_20_80(&t, &v, f64::NAN).is_err());
    }

    #[test]
    fn ramp_takes_first_crossing_through_ringing() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let (dv, dt) = ramp_20_80(&t, &[0.0, 0.9, 0.7, 1.2, 1.0], 1.0).unwrap();
        assert!(close(dv, 0.6, 1e-12));
        assert!(close(dt, 0.8 / 0.9 - 0.2 / 0.9, 1e-12));
    }

    #[test]
    fn ramp_rejects_garbled_input() {
        assert!(ramp_20_80(&[0.0, 1.0, 2.0], &[1.0, 2.0, 1.0], 1.0).is_err());
        assert!(ramp_20_80(&[0.0, 1.0, 2.0], &[1.0, 2.0], 2.0).is_err());
        assert!(ramp_20_80(&[0.0, 1.0, 2.0], &[0.0, f64::INFINITY, 1.0], 1.0).is_err());
    }

    // monotonic checks

    #[test]
    fn reversal_limit_rising() {
        let x = [0.0, 1.0, 2.0, 3.0, 4.0];
        let table = |dip: f64| [0.0, 0.5, 0.6, 0.6 - dip, 1.0];
        let error = check_monotonic(&x, &table(0.0101), 0.0, 4.0, true, "pulldown").unwrap_err();
        assert!(
            error.0.contains("pulldown") && error.0.contains("3.0000e0"),
            "{}",
            error.0
        );
        check_monotonic(&x, &table(0.0099), 0.0, 4.0, true, "pulldown").unwrap();
    }

    #[test]
    fn reversal_limit_falling() {
        let x = [0.0, 1.0, 2.0, 3.0, 4.0];
        let table = |bump: f64| [1.0, 0.6, 0.5, 0.5 + bump, 0.0];
        let error = check_monotonic(&x, &table(0.0101), 0.0, 4.0, false, "pullup").unwrap_err();
        assert!(error.0.contains("pullup"), "{}", error.0);
        check_monotonic(&x, &table(0.0099), 0.0, 4.0, false, "pullup").unwrap();
    }

    #[test]
    fn reversal_outside_range_is_ignored_and_largest_spans_table() {
        let x = [-1.0, 0.0, 1.0, 2.0, 3.0];

        // the 0.2 A fall from x = -1 to 0 lies outside the checked range
        check_monotonic(&x, &[0.2, 0.0, 0.5, 0.8, 1.0], 0.0, 3.0, true, "pulldown").unwrap();

        // a 0.015 A dip is 1.5 % of the range's 1 A but 0.75 % of the table's 2 A
        let y = [-2.0, 0.0, 1.0, 0.985, 1.0];
        check_monotonic(&x, &y, 0.0, 3.0, true, "gnd clamp").unwrap();
    }

    #[test]
    fn reversal_reports_largest_in_both_orders() {
        let x = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let first_larger = [0.0, 0.5, 0.47, 0.6, 0.58, 1.0];
        let error = check_monotonic(&x, &first_larger, 0.0, 5.0, true, "pulldown").unwrap_err();
        assert!(
            error.0.contains("at 2.0000e0") && error.0.contains("3.00 %"),
            "{}",
            error.0
        );

        let last_larger = [0.0, 0.5, 0.48, 0.6, 0.57, 1.0];
        let error = check_monotonic(&x, &last_larger, 0.0, 5.0, true, "pulldown").unwrap_err();
        assert!(
            error.0.contains("at 4.0000e0") && error.0.contains("3.00 %"),
            "{}",
            error.0
        );
    }

    #[test]
    fn monotonic_rejects_garbled_input() {
        let x = [0.0, 1.0, 2.0];
        let y = [0.0, 0.5, 1.0];
        assert!(check_monotonic(&x, &y[..2], 0.0, 2.0, true, "pulldown").is_err());
        assert!(check_monotonic(&x, &[0.0, f64::NAN, 1.0], 0.0, 2.0, true, "pulldown").is_err());
        assert!(check_monotonic(&[0.0, 2.0, 1.0], &y, 0.0, 2.0, true, "pulldown").is_err());
        assert!(check_monotonic(&x, &y, 2.0, 0.0, true, "pulldown").is_err());
        assert!(check_monotonic(&x, &y, 0.2, 0.8, true, "pulldown").is_err());
    }

    // threshold

    #[test]
    fn midpoint_threshold_crossed_where_half_supply_is_not() {
        let vddq = 1.8;
        let (low, high) = (0.0, 0.47 * vddq);
        let level = threshold(low, high);
        assert!(close(level, 0.423, 1e-12));

        let t = [
            0.0,
            100.0 * PS,
            400.0 * PS,
            600.0 * PS,
            900.0 * PS,
            1.0 * NS,
        ];
        let v = [low, low, high, high, low, low];
        let found = crossings(&t, &v, level);
        assert_eq!(found.len(), 2);
        assert!(found[0].rising && close(found[0].time, 250.0 * PS, 1e-18));
        assert!(!found[1].rising && close(found[1].time, 750.0 * PS, 1e-18));
        assert!(crossings(&t, &v, vddq / 2.0).is_empty());

        let edges = [(0.0, true), (500.0 * PS, false)];
        assert!(
            vpad_pct(
                &t,
                &v,
                &t,
                &v,
                &edges,
                25.0 * PS,
                level,
                low,
                high,
                1.0 * NS
            )
            .is_ok()
        );
        let error = vpad_pct(
            &t,
            &v,
            &t,
            &v,
            &edges,
            25.0 * PS,
            vddq / 2.0,
            0.0,
            vddq,
            1.0 * NS,
        )
        .unwrap_err();
        assert!(error.0.contains("does not cross 0.9000 V"), "{}", error.0);
    }

    // vpad

    /// a 0 to 1 V edge crossing 0.5 V at `at`, with a 20 ps linear ramp
    fn one_edge(at: f64) -> (Vec<f64>, Vec<f64>) {
        (
            vec![0.0, at - 10.0 * PS, at + 10.0 * PS, 1.0 * NS],
            vec![0.0, 0.0, 1.0, 1.0],
        )
    }

    #[test]
    fn vpad_delay_floor_and_plain_delay() {
        let edges = [(0.0, true)];
        let mid = 25.0 * PS;

        // 20 ps delay reads against the 40 ps floor
        let (t_ref, v_ref) = one_edge(45.0 * PS);
        let (t_play, v_play) = one_edge(46.0 * PS);
        let (worst, scores) = vpad_pct(
            &t_ref,
            &v_ref,
            &t_play,
            &v_play,
            &edges,
            mid,
            0.5,
            0.0,
            1.0,
            1.0 * NS,
        )
        .unwrap();
        assert!(close(worst, 2.5, 1e-6), "worst {worst}");
        assert!(close(scores[0].delay, 20.0 * PS, 1e-18));
        assert!(close(scores[0].error, 1.0 * PS, 1e-18));
        assert!(!scores[0].runt);

        let (t_ref, v_ref) = one_edge(125.0 * PS);
        let (t_play, v_play) = one_edge(126.0 * PS);
        let (worst, _) = vpad_pct(
            &t_ref,
            &v_ref,
            &t_play,
            &v_play,
            &edges,
            mid,
            0.5,
            0.0,
            1.0,
            1.0 * NS,
        )
        .unwrap();
        assert!(close(worst, 1.0, 1e-6), "worst {worst}");
    }

    /// rise crossing 0.5 V at 125 ps plus `rise_shift`, fall at 1.125 ns plus `fall_shift`
    fn two_edges(rise_shift: f64, fall_shift: f64) -> (Vec<f64>, Vec<f64>) {
        let t = vec![
            0.0,
            75.0 * PS + rise_shift,
            175.0 * PS + rise_shift,
            1075.0 * PS + fall_shift,
            1175.0 * PS + fall_shift,
            2.0 * NS,
        ];
        (t, vec![0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    }

    #[test]
    fn vpad_worst_in_both_orders() {
        let edges = [(0.0, true), (1.0 * NS, false)];
        let (t_ref, v_ref) = two_edges(0.0, 0.0);
        for (rise, fall, expected) in [(3.0, 1.0, [3.0, 1.0]), (1.0, 3.0, [1.0, 3.0])] {
            let (t_play, v_play) = two_edges(rise * PS, fall * PS);
            let (worst, scores) = vpad_pct(
                &t_ref,
                &v_ref,
                &t_play,
                &v_play,
                &edges,
                25.0 * PS,
                0.5,
                0.0,
                1.0,
                2.0 * NS,
            )
            .unwrap();
            assert!(close(worst, 3.0, 1e-6), "worst {worst}");
            assert!(
                close(scores[0].pct, expected[0], 1e-6) && close(scores[1].pct, expected[1], 1e-6)
            );
            assert!(scores[0].rising && !scores[1].rising);
            assert_eq!((scores[0].index, scores[1].index), (0, 1));
            assert_eq!(runts(&scores), 0);
        }
    }

    #[test]
    fn vpad_falling_crossing_after_next_rising_input() {
        let duration = 700.0 * PS;
        let edges = train(duration, 0.5, 8, 1.0 * NS, true);
        let half_period = 0.25 * duration;
        let mid = 25.0 * PS;
        let t_end = edges[7].0 + 1.0 * NS;
        let (low, high) = (0.0, 0.9);

        // pad switches 180 ps after each input edge and crosses about 40 ps after the next one
        let (t_ref, v_ref) = lag_wave(&edges, 180.0 * PS, 50.0 * PS, low, high, t_end);
        let t_play: Vec<f64> = t_ref.iter().map(|time| time + 3.0 * PS).collect();

        let (worst, scores) = vpad_pct(
            &t_ref,
            &v_ref,
            &t_play,
            &v_ref,
            &edges,
            mid,
            threshold(low, high),
            low,
            high,
            t_end,
        )
        .unwrap();
        assert_eq!(scores.len(), 8);
        assert_eq!(runts(&scores), 0);
        for score in &scores {
            let (start, rising) = edges[score.index];
            assert_eq!(score.rising, rising);
            let after_next_input = start + mid + score.delay - (start + half_period);
            assert!(
                after_next_input > 35.0 * PS && after_next_input < 45.0 * PS,
                "edge {} crosses {after_next_input:e} s after the next input",
                score.index
            );
            assert!(close(score.error, 3.0 * PS, 1e-18), "error {}", score.error);
            assert!(close(score.pct, 300.0 * PS / score.delay, 1e-9));
        }
        let largest = scores.iter().map(|s| s.pct).fold(0.0, f64::max);
        assert_eq!(worst, largest);
    }

    #[test]
    fn vpad_last_edges_look_to_end_time() {
        // the rise crosses after the falling input, the fall at the end time itself
        let edges = [(0.0, true), (1.0 * NS, false)];
        let t = [0.0, 1.4 * NS, 1.6 * NS, 1.8 * NS, 2.0 * NS];
        let v = [0.0, 0.0, 1.0, 1.0, 0.5 - 1e-9];
        let (_, scores) =
            vpad_pct(&t, &v, &t, &v, &edges, 25.0 * PS, 0.5, 0.0, 1.0, 2.0 * NS).unwrap();
        assert_eq!(runts(&scores), 0);
        assert!(close(scores[0].delay, 1.475 * NS, 1e-18));
        assert!(close(scores[1].delay, 0.975 * NS, 1e-15));
    }

    #[test]
    fn vpad_inverted_playback_scores_half_period() {
        let duration = 700.0 * PS;
        let edges = train(duration, 0.5, 8, 1.0 * NS, true);
        let half_period = 0.25 * duration;
        let t_end = edges[7].0 + 1.0 * NS;
        let (low, high) = (0.0, 0.9);
        let (t, v_ref) = lag_wave(&edges, 60.0 * PS, 50.0 * PS, low, high, t_end);
        let v_play: Vec<f64> = v_ref.iter().map(|v| high + low - v).collect();
        let level = threshold(low, high);

        let (worst, scores) = vpad_pct(
            &t,
            &v_ref,
            &t,
            &v_play,
            &edges,
            25.0 * PS,
            level,
            low,
            high,
            t_end,
        )
        .unwrap();
        assert_eq!(scores.len(), 8);

        // the inverted crossing half a period later is taken, except after the last input edge
        for score in &scores[..7] {
            assert!(!score.runt, "edge {}", score.index);
            assert!(
                close(score.error, half_period, 0.02 * half_period),
                "edge {} misses by {:e} s",
                score.index,
                score.error
            );
            assert!(
                score.pct > 100.0,
                "edge {} scores {}",
                score.index,
                score.pct
            );
        }
        assert!(scores[7].runt);
        assert_eq!(runts(&scores), 1);
        assert!(worst > 100.0, "worst {worst}");

        // the same playback, not inverted, scores zero
        let (worst, scores) = vpad_pct(
            &t,
            &v_ref,
            &t,
            &v_ref,
            &edges,
            25.0 * PS,
            level,
            low,
            high,
            t_end,
        )
        .unwrap();
        assert_eq!(worst, 0.0);
        assert_eq!(runts(&scores), 0);
    }

    #[test]
    fn vpad_missing_playback_crossing_scores_turning_points() {
        let edges = [(0.0, true)];
        let (t_ref, v_ref) = one_edge(125.0 * PS);
        let t_play = [0.0, 1.0 * NS];
        let (worst, scores) = vpad_pct(
            &t_ref,
            &v_ref,
            &t_play,
            &[0.0, 0.0],
            &edges,
            25.0 * PS,
            0.5,
            0.0,
            1.0,
            1.0 * NS,
        )
        .unwrap();
        assert!(scores[0].runt);
        assert!(close(scores[0].error, 1.0, 1e-12));
        assert!(close(scores[0].delay, 100.0 * PS, 1e-18));
        assert!(close(worst, 100.0, 1e-9));
    }

    #[test]
    fn vpad_missing_reference_crossing() {
        let edges = [(0.0, true), (1.0 * NS, false)];
        let t = [0.0, 100.0 * PS, 200.0 * PS, 2.0 * NS];

        // no edge crosses
        let low = [0.0, 0.0, 0.4, 0.4];
        let error = vpad_pct(
            &t,
            &low,
            &t,
            &low,
            &edges,
            25.0 * PS,
            0.5,
            0.0,
            1.0,
            2.0 * NS,
        )
        .unwrap_err();
        assert!(
            error.0.contains("does not cross 0.5000 V") && error.0.contains("any of the 2 edges"),
            "{}",
            error.0
        );

        // the fall does not come, so it is a runt that an equal playback matches
        let stays_high = [0.0, 0.0, 1.0, 1.0];
        let (worst, scores) = vpad_pct(
            &t,
            &stays_high,
            &t,
            &stays_high,
            &edges,
            25.0 * PS,
            0.5,
            0.0,
            1.0,
            2.0 * NS,
        )
        .unwrap();
        assert!(!scores[0].runt && scores[1].runt);
        assert_eq!(runts(&scores), 1);
        assert_eq!(worst, 0.0);
    }

    // runts between 0.36 V and 1.5 V, a swing of 1.14 V and a threshold of 0.93 V

    const LOW: f64 = 0.36;
    const HIGH: f64 = 1.5;
    const SWING: f64 = HIGH - LOW;

    fn runt_edges() -> [(f64, bool); 4] {
        [
            (0.0, true),
            (1.0 * NS, false),
            (2.0 * NS, true),
            (3.0 * NS, false),
        ]
    }

    fn runt_score(
        reference: &(Vec<f64>, Vec<f64>),
        playback: &(Vec<f64>, Vec<f64>),
    ) -> Result<(f64, Vec<EdgeScore>)> {
        vpad_pct(
            &reference.0,
            &reference.1,
            &playback.0,
            &playback.1,
            &runt_edges(),
            25.0 * PS,
            threshold(LOW, HIGH),
            LOW,
            HIGH,
            4.0 * NS,
        )
    }

    /// rise from 100 ps (plus `shift`) to 200 ps, fall from 1.1 ns to `trough` at 1.3 ns,
    /// rise from 2.1 ns, fall from 3.1 ns
    fn dip_wave(trough: f64, shift: f64) -> (Vec<f64>, Vec<f64>) {
        let t = [
            0.0,
            100.0 + shift,
            200.0 + shift,
            1100.0,
            1300.0,
            2100.0,
            2200.0,
            3100.0,
            3200.0,
            4000.0,
        ];
        let v = vec![LOW, LOW, HIGH, HIGH, trough, trough, HIGH, HIGH, LOW, LOW];
        (t.iter().map(|time| time * PS).collect(), v)
    }

    #[test]
    fn vpad_runt_scores_turning_points_on_swing() {
        let reference = dip_wave(1.0, 0.0);
        for (trough, expected) in [(1.001, 0.1 / 1.14), (1.25, 25.0 / 1.14)] {
            let (worst, scores) = runt_score(&reference, &dip_wave(trough, 0.0)).unwrap();
            assert!(close(worst, expected, 1e-9), "worst {worst}");
            assert!(scores[1].runt && close(scores[1].pct, expected, 1e-9));
            assert!(close(scores[1].error, trough - 1.0, 1e-12));
            assert!(close(scores[1].delay, 275.0 * PS, 1e-18));

            // the rise out of a runt does not cross either, and both reach the high level
            assert!(scores[2].runt && scores[2].pct == 0.0);
            assert!(!scores[0].runt && !scores[3].runt);
            assert_eq!(runts(&scores), 2);
        }
        assert!(close(0.1 / 1.14, 0.0877, 1e-4) && close(25.0 / 1.14, 21.93, 1e-2));
    }

    #[test]
    fn vpad_just_crossing_against_just_missing() {
        let level = threshold(LOW, HIGH);
        let misses = dip_wave(level + 1e-3, 0.0);
        let crosses = dip_wave(level - 1e-3, 0.0);
        for (reference, playback) in [(&misses, &crosses), (&crosses, &misses)] {
            let (worst, scores) = runt_score(reference, playback).unwrap();
            assert!(scores[1].runt && scores[2].runt);
            assert!(close(scores[1].pct, 0.2 / 1.14, 1e-9), "{}", scores[1].pct);
            assert!(worst < 1.0);
        }
    }

    #[test]
    fn vpad_runt_and_crossing_worst_in_both_orders() {
        // edge 0 scores shift over its 125 ps delay, edge 1 the trough difference over the swing
        let reference = dip_wave(1.0, 0.0);
        for (shift, trough, expected) in [
            (2.5, 1.0 + 0.01 * SWING, [2.0, 1.0]),
            (1.25, 1.0 + 0.02 * SWING, [1.0, 2.0]),
        ] {
            let (worst, scores) = runt_score(&reference, &dip_wave(trough, shift)).unwrap();
            assert!(close(worst, 2.0, 1e-6), "worst {worst}");
            assert!(!scores[0].runt && close(scores[0].pct, expected[0], 1e-6));
            assert!(scores[1].runt && close(scores[1].pct, expected[1], 1e-6));
        }
    }

    #[test]
    fn vpad_runt_deeper_dip_in_both_orders() {
        // two dips in the falling window, the deeper one first or last
        let wave = |first: f64, second: f64| {
            let t = [
                0.0, 100.0, 200.0, 1100.0, 1300.0, 1500.0, 1700.0, 2100.0, 2200.0, 3100.0, 3200.0,
                4000.0,
            ];
            let v = vec![
                LOW, LOW, HIGH, HIGH, first, 1.2, second, second, HIGH, HIGH, LOW, LOW,
            ];
            (t.iter().map(|time| time * PS).collect::<Vec<f64>>(), v)
        };
        let playback = dip_wave(1.05, 0.0);
        for (first, second) in [(1.0, 1.1), (1.1, 1.0)] {
            let (_, scores) = runt_score(&wave(first, second), &playback).unwrap();
            assert!(scores[1].runt);
            assert!(close(scores[1].error, 0.05, 1e-12), "{}", scores[1].error);
        }
    }

    #[test]
    fn vpad_runt_turning_point_ignores_rise_at_window_opening() {
        // the rise still under way at the falling input stands 0.645 V, below both troughs
        let wave = |trough: f64| {
            let t = [
                0.0, 900.0, 1300.0, 1600.0, 2000.0, 2400.0, 3000.0, 3400.0, 4000.0,
            ];
            let v = vec![LOW, LOW, HIGH, trough, trough, HIGH, HIGH, LOW, LOW];
            (t.iter().map(|time| time * PS).collect::<Vec<f64>>(), v)
        };
        let (_, scores) = runt_score(&wave(1.0), &wave(1.1)).unwrap();
        assert!(!scores[0].runt && close(scores[0].delay, 1075.0 * PS, 1e-18));
        assert!(scores[1].runt);
        assert!(close(scores[1].error, 0.1, 1e-12), "{}", scores[1].error);
        assert!(close(scores[1].pct, 10.0 / 1.14, 1e-9));
    }

    #[test]
    fn vpad_turning_point_at_threshold() {
        let level = threshold(LOW, HIGH);

        // a fall to the threshold stays at or above it, 1 uV further crosses
        let at = dip_wave(level, 0.0);
        let (_, scores) = runt_score(&at, &at).unwrap();
        assert!(scores[1].runt);
        let beyond = dip_wave(level - 1e-6, 0.0);
        let (_, scores) = runt_score(&beyond, &beyond).unwrap();
        assert_eq!(runts(&scores), 0);

        // a rise to the threshold reaches it, 1 uV short does not
        let peak = |top: f64| {
            let t = [
                0.0, 100.0, 200.0, 1100.0, 1200.0, 2100.0, 2200.0, 3100.0, 3200.0, 4000.0,
            ];
            let v = vec![LOW, LOW, top, top, LOW, LOW, HIGH, HIGH, LOW, LOW];
            (t.iter().map(|time| time * PS).collect::<Vec<f64>>(), v)
        };
        let at = peak(level);
        let (_, scores) = runt_score(&at, &at).unwrap();
        assert_eq!(runts(&scores), 0);
        let short = peak(level - 1e-6);
        let (_, scores) = runt_score(&short, &short).unwrap();
        assert!(scores[0].runt && scores[1].runt);
        assert_eq!(runts(&scores), 2);
    }

    #[test]
    fn vpad_one_reference_crossing_is_enough() {
        let edges = runt_edges();
        let t = [0.0, 100.0 * PS, 200.0 * PS, 4.0 * NS];
        let once = [LOW, LOW, HIGH, HIGH];
        let run = |v: &[f64]| {
            vpad_pct(
                &t,
                v,
                &t,
                v,
                &edges,
                25.0 * PS,
                threshold(LOW, HIGH),
                LOW,
                HIGH,
                4.0 * NS,
            )
        };
        let (_, scores) = run(&once).unwrap();
        assert_eq!(runts(&scores), 3);
        let error = run(&[LOW, LOW, 0.93 - 1e-6, 0.93 - 1e-6]).unwrap_err();
        assert!(error.0.contains("does not cross 0.9300 V"), "{}", error.0);
    }

    #[test]
    fn vpad_crossing_claimed_in_order() {
        // the fall of edge 1 comes only after the input of edge 3, so edge 3 takes the next one
        let edges = runt_edges();
        let t: Vec<f64> = [
            0.0, 400.0, 600.0, 3100.0, 3300.0, 3500.0, 3700.0, 4400.0, 4600.0, 5000.0,
        ]
        .iter()
        .map(|time| time * PS)
        .collect();
        let v = [LOW, LOW, HIGH, HIGH, LOW, LOW, HIGH, HIGH, LOW, LOW];
        let (_, scores) = vpad_pct(
            &t,
            &v,
            &t,
            &v,
            &edges,
            25.0 * PS,
            threshold(LOW, HIGH),
            LOW,
            HIGH,
            5.0 * NS,
        )
        .unwrap();
        assert!(scores[1].runt);
        assert!(!scores[2].runt && close(scores[2].delay, 1575.0 * PS, 1e-15));
        assert!(!scores[3].runt && close(scores[3].delay, 1475.0 * PS, 1e-15));
    }

    #[test]
    fn vpad_rejects_garbled_input() {
        let edges = [(0.0, true)];
        let (t_ref, v_ref) = one_edge(125.0 * PS);
        let run =
            |t_play: &[f64], v_play: &[f64], edges: &[(f64, bool)], levels: (f64, f64, f64)| {
                vpad_pct(
                    &t_ref,
                    &v_ref,
                    t_play,
                    v_play,
                    edges,
                    25.0 * PS,
                    levels.0,
                    levels.1,
                    levels.2,
                    1.0 * NS,
                )
            };
        let good = (0.5, 0.0, 1.0);
        assert!(run(&t_ref, &v_ref, &edges, good).is_ok());

        // playback ends before the end time
        assert!(
            run(
                &[0.0, 100.0 * PS, 150.0 * PS, 0.9 * NS],
                &v_ref,
                &edges,
                good
            )
            .is_err()
        );
        assert!(run(&t_ref, &v_ref[..3], &edges, good).is_err());
        assert!(run(&t_ref, &[0.0, f64::NAN, 1.0, 1.0], &edges, good).is_err());
        assert!(run(&t_ref, &v_ref, &[], good).is_err());
        assert!(run(&t_ref, &v_ref, &[(0.0, true), (0.0, false)], good).is_err());
        assert!(run(&t_ref, &v_ref, &[(2.0 * NS, true)], good).is_err());

        // levels without a swing, not finite, or not around the threshold
        assert!(run(&t_ref, &v_ref, &edges, (0.5, 1.0, 1.0)).is_err());
        assert!(run(&t_ref, &v_ref, &edges, (0.5, f64::NAN, 1.0)).is_err());
        assert!(run(&t_ref, &v_ref, &edges, (0.5, 0.0, f64::INFINITY)).is_err());
        assert!(run(&t_ref, &v_ref, &edges, (f64::NAN, 0.0, 1.0)).is_err());
        assert!(run(&t_ref, &v_ref, &edges, (1.0, 0.0, 1.0)).is_err());
        assert!(run(&t_ref, &v_ref, &edges, (0.5, 0.6, 1.0)).is_err());
        assert!(run(&t_ref, &v_ref, &edges, (0.5, 1.0, 0.0)).is_ok());
    }

    // ivddq

    #[test]
    fn ivddq_interpolates_playback_onto_reference() {
        let edges = [(0.0, true)];
        let t_ref = [0.0, 0.25 * NS, 0.5 * NS, 0.75 * NS, 1.0 * NS];
        let i_ref = [1e-3, 2e-3, 4e-3, 3e-3, -5e-3];
        let t_play = [0.0, 0.4 * NS, 1.0 * NS];
        let i_play = [1e-3, 3e-3, -6e-3];

        // largest difference at 0.75 ns, off the playback grid in its last interval, is 3 mA against -2.25 mA
        let (worst, scores) =
            ivddq_pct(&t_ref, &i_ref, &t_play, &i_play, &edges, 1.0 * NS).unwrap();
        assert!(
            close(scores[0].error, 5.25e-3, 1e-12),
            "error {}",
            scores[0].error
        );
        assert!(close(scores[0].delay, 0.75 * NS, 1e-18));
        assert!(close(worst, 105.0, 1e-6), "worst {worst}");
    }

    #[test]
    fn ivddq_worst_in_both_orders() {
        let edges = [(0.0, true), (1.0 * NS, false)];
        let t = grid(2.0 * NS, 0.1 * NS);
        let i_ref = vec![10e-3; t.len()];
        for (first, second) in [(0.3e-3, 0.1e-3), (0.1e-3, 0.3e-3)] {
            let i_play: Vec<f64> = t
                .iter()
                .map(|&time| 10e-3 + if time < 1.0 * NS { first } else { second })
                .collect();
            let (worst, scores) = ivddq_pct(&t, &i_ref, &t, &i_play, &edges, 2.0 * NS).unwrap();
            assert!(close(worst, 3.0, 1e-6), "worst {worst}");
            assert!(close(scores[0].pct, 100.0 * first / 10e-3, 1e-6));
            assert!(close(scores[1].pct, 100.0 * second / 10e-3, 1e-6));
        }
    }

    #[test]
    fn ivddq_empty_or_zero_window_fails() {
        let edges = [(0.0, true), (1.0 * NS, false), (1.5 * NS, true)];
        let t = [0.0, 0.5 * NS, 2.0 * NS];
        let i = [1e-3, 2e-3, 3e-3];
        let error = ivddq_pct(&t, &i, &t, &i, &edges, 2.0 * NS).unwrap_err();
        assert!(
            error.0.contains("edge 1") && error.0.contains("no reference point"),
            "{}",
            error.0
        );

        let t = [0.0, 0.5 * NS, 1.2 * NS, 2.0 * NS];
        let i = [1e-3, 2e-3, 0.0, 3e-3];
        let error = ivddq_pct(&t, &i, &t, &i, &edges, 2.0 * NS).unwrap_err();
        assert!(
            error.0.contains("edge 1") && error.0.contains("zero"),
            "{}",
            error.0
        );
    }

    #[test]
    fn ivddq_rejects_garbled_input() {
        let edges = [(0.0, true)];
        let t = [0.0, 0.5 * NS, 1.0 * NS];
        let i = [1e-3, 2e-3, 3e-3];
        assert!(ivddq_pct(&t, &i, &t[..2], &i[..2], &edges, 1.0 * NS).is_err());
        assert!(ivddq_pct(&t, &i, &t, &[1e-3, f64::NAN, 3e-3], &edges, 1.0 * NS).is_err());
        assert!(ivddq_pct(&t, &i[..2], &t, &i, &edges, 1.0 * NS).is_err());
        assert!(ivddq_pct(&t, &i, &t, &i, &[(-NS, true)], 1.0 * NS).is_err());
    }

    // trains

    #[test]
    fn train_periods_below_duration() {
        let duration = 710.0 * PS;
        for factor in [0.8, 0.5] {
            let edges = train(duration, factor, 8, 1.0 * NS, true);
            let period = edges[2].0 - edges[0].0;
            assert!(period < duration, "factor {factor}: period {period:e}");
            assert!(close(period, factor * duration, 1e-18));
        }
    }

    #[test]
    fn train_edge_times_and_directions() {
        let edges = train(800.0 * PS, 0.5, 8, 1.0 * NS, true);
        assert_eq!(edges.len(), 8);
        for (k, &(time, rising)) in edges.iter().enumerate() {
            assert!(
                close(time, 1.0 * NS + k as f64 * 200.0 * PS, 1e-18),
                "edge {k} at {time:e}"
            );
            assert_eq!(rising, k % 2 == 0);
        }
        let falling_first = train(800.0 * PS, 0.5, 8, 1.0 * NS, false);
        for (k, (&(time, rising), &(rising_time, _))) in falling_first.iter().zip(&edges).enumerate() {
            assert_eq!(time, rising_time);
            assert_eq!(rising, k % 2 == 1, "edge {k}");
        }
    }

    // receiver windows

    /// a square wave that follows `edges` `lag` later, with 20 ps ramps from 0 to 1 V
    fn delayed(edges: &[(f64, bool)], lag: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        let (mut t, mut v) = (vec![0.0], vec![0.0]);
        for &(start, rising) in edges {
            let (from, to) = if rising { (0.0, 1.0) } else { (1.0, 0.0) };
            t.extend([start + lag - 10.0 * PS, start + lag + 10.0 * PS]);
            v.extend([from, to]);
        }
        t.push(stop);
        v.push(v[v.len() - 1]);
        (t, v)
    }

    #[test]
    fn a_receiver_window_opens_one_line_delay_after_its_input() {
        // a 515 ps period and a line of 700 ps: the receiver crosses 800 ps after each input,
        // past the next input edge of the same direction
        let edges = train(1030.0 * PS, 0.5, 8, 1.0 * NS, true);
        let stop = edges[7].0 + 2.0 * NS;
        let (t_ref, v_ref) = delayed(&edges, 800.0 * PS, stop);
        let (t_play, v_play) = delayed(&edges, 810.0 * PS, stop);
        let (worst, scores) =
            crossing_pct(&t_ref, &v_ref, &t_play, &v_play, &edges, 25.0 * PS, 700.0 * PS, 0.5, 0.0, 1.0, stop).unwrap();
        for score in &scores {
            assert!(!score.runt, "edge {}", score.index);
            assert!(close(score.delay, 775.0 * PS, 1e-15), "edge {}: {:e}", score.index, score.delay);
            assert!(close(score.error, 10.0 * PS, 1e-15));
        }
        assert!(close(worst, 100.0 * 10.0 / 775.0, 1e-9), "{worst}");

        // windows at the input edges pair each crossing with a later edge, and the first two are runts
        let (_, at_input) = vpad_pct(&t_ref, &v_ref, &t_play, &v_play, &edges, 25.0 * PS, 0.5, 0.0, 1.0, stop).unwrap();
        assert!(at_input[0].runt && at_input[1].runt);
        assert!(close(at_input[2].delay, 800.0 * PS - 515.0 * PS - 25.0 * PS, 1e-15), "{:e}", at_input[2].delay);
    }

    #[test]
    fn a_receiver_window_past_the_record_or_garbled_fails() {
        let edges = train(1030.0 * PS, 0.5, 8, 1.0 * NS, true);
        let stop = edges[7].0 + 2.0 * NS;
        let (t, v) = delayed(&edges, 800.0 * PS, stop);
        let opening = |value: f64| crossing_pct(&t, &v, &t, &v, &edges, 25.0 * PS, value, 0.5, 0.0, 1.0, stop);
        assert!(opening(2.0 * NS - 1.0 * PS).is_ok());
        assert!(opening(2.0 * NS).is_err());
        assert!(opening(-1.0 * PS).is_err());
        assert!(opening(f64::NAN).is_err());
        let mut garbled = v.clone();
        garbled[3] = f64::NAN;
        assert!(crossing_pct(&t, &garbled, &t, &v, &edges, 25.0 * PS, 700.0 * PS, 0.5, 0.0, 1.0, stop).is_err());
    }

    // waveform difference

    /// a flat 0.9 V record with a triangular bump of `height` peaking at each given time
    fn bumps(peaks: &[(f64, f64)], stop: f64) -> (Vec<f64>, Vec<f64>) {
        let mut t: Vec<f64> = (0..=(stop / PS).round() as usize).map(|k| k as f64 * PS).collect();
        t.dedup();
        let v = t
            .iter()
            .map(|&time| {
                0.9 + peaks.iter().map(|&(at, height)| height * (1.0 - (time - at).abs() / (20.0 * PS)).max(0.0)).sum::<f64>()
            })
            .collect();
        (t, v)
    }

    #[test]
    fn waveform_difference_by_hand_in_either_order() {
        let edges = [(100.0 * PS, true), (300.0 * PS, false), (500.0 * PS, true)];
        let stop = 700.0 * PS;
        let (t_ref, v_ref) = bumps(&[], stop);
        for (first, second) in [(0.05, 0.09), (0.09, 0.05)] {
            let (t_play, v_play) = bumps(&[(200.0 * PS, first), (600.0 * PS, second)], stop);
            let (worst, scores) = wave_pct(&t_ref, &v_ref, &t_play, &v_play, &edges, 1.8, stop).unwrap();
            // 0.09 V of 1.8 V is 5 %
            assert!(close(worst, 5.0, 1e-9), "{worst}");
            assert!(close(scores[0].pct, 100.0 * first / 1.8, 1e-9));
            assert!(close(scores[1].pct, 0.0, 1e-9));
            assert!(close(scores[2].pct, 100.0 * second / 1.8, 1e-9));
            assert!(close(scores[0].delay, 100.0 * PS, 1e-15) && close(scores[2].delay, 100.0 * PS, 1e-15));
        }

        // a difference at an edge's own time belongs to the window that the edge opens
        let (t_play, v_play) = bumps(&[(300.0 * PS, 0.02)], stop);
        let (_, scores) = wave_pct(&t_ref, &v_ref, &t_play, &v_play, &edges, 1.8, stop).unwrap();
        assert!(close(scores[1].error, 0.02, 1e-12) && scores[0].error < 0.02);
    }

    #[test]
    fn waveform_difference_rejects_garbled_input() {
        let edges = [(100.0 * PS, true), (300.0 * PS, false)];
        let stop = 700.0 * PS;
        let (t, v) = bumps(&[], stop);
        assert!(wave_pct(&t, &v, &t, &v, &edges, 1.8, stop).is_ok());
        assert!(wave_pct(&t, &v, &t, &v, &edges, 0.0, stop).is_err());
        assert!(wave_pct(&t, &v, &t, &v, &edges, f64::NAN, stop).is_err());
        assert!(wave_pct(&t, &v[1..], &t, &v, &edges, 1.8, stop).is_err());
        assert!(wave_pct(&t[..100], &v[..100], &t, &v, &edges, 1.8, stop).is_err());
        let mut garbled = v.clone();
        garbled[50] = f64::INFINITY;
        assert!(wave_pct(&t, &v, &t, &garbled, &edges, 1.8, stop).is_err());
        assert!(wave_pct(&t, &v, &t, &v, &[], 1.8, stop).is_err());
    }
}
