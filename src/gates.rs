use std::fmt::Write as _;

use crate::fail;
use crate::load::Load;
use crate::measure;
use crate::model::{Direction, Error, Result};
use crate::raw::{self, Plot};

/// output-stage gate nets that every buffer netlist must name
pub const GATES: [&str; 2] = ["gp", "gn"];

/// a gate has settled within this share of VDDQ of its final value
pub const GATE_BAND: f64 = 0.1;

/// share of D by which both gates must have settled: the next input edge of the 0.5 D train
pub const GATE_SHARE: f64 = 0.25;

/// one edge of the gate-timing run: settling of each gate and the pad's midpoint crossing,
/// all from the start of the input ramp (s)
#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub load: Load,
    pub direction: Direction,
    pub gates: [f64; 2],
    pub pad_midpoint: f64,
}

/// The tag of the transient deck's own instance of a fitted fixture load (vfix0 at the 0 V
/// fixture, vfixvddq at VDDQ) and direction, or None for a load that needs instances of its own.
pub type FixtureTag<'a> = &'a dyn Fn(Load, Direction) -> Option<String>;

/// Tag of the instance of a load and direction, whose pad node is pad_TAG: the fixture's own
/// instance where `fixture` names one, which is the same load.
fn tag(load: Load, direction: Direction, fixture: FixtureTag) -> (String, bool) {
    match fixture(load, direction) {
        Some(tag) => (tag, true),
        None => (format!("gate_{}_{}", load.name(), direction.name()), false),
    }
}

/// A rising and a falling instance on every timed bench load that is not a fixture of the deck,
/// for the transient deck, and the vectors to save. `inputs` are the rising and falling input
/// nodes and `supply` the VDDQ node at `vddq`.
pub fn block(buffer: &str, inputs: (&str, &str), supply: &str, vddq: f64, fixture: FixtureTag) -> (String, Vec<String>) {
    let mut text = String::new();
    let mut vectors = Vec::new();
    for load in Load::TIMED {
        for (direction, input) in [(Direction::Rising, inputs.0), (Direction::Falling, inputs.1)] {
            let (tag, of_fixture) = tag(load, direction, fixture);
            if !of_fixture {
                let _ = writeln!(text, "x{tag} {input} {supply} pad_{tag} {supply} 0 {buffer}");
                let _ = writeln!(text, "{}", load.lines(&format!("pad_{tag}"), &tag, vddq));
                vectors.push(format!("v(pad_{tag})"));
            }
            vectors.extend(GATES.iter().map(|gate| format!("v(x{tag}.{gate})")));
        }
    }
    (text.trim_end().to_string(), vectors)
}

/// The time from `start` after which V stays within `band` of `v_final`, with the entry into the
/// band interpolated. A record that ends outside the band, or never leaves it, fails.
pub fn settle_time(t: &[f64], v: &[f64], start: f64, v_final: f64, band: f64) -> Result<f64> {
    if t.len() != v.len() || t.len() < 2 {
        fail!("a record of {} times and {} values", t.len(), v.len());
    }
    if t.iter().chain(v).chain([&start, &v_final, &band]).any(|x| !x.is_finite()) || !(band > 0.0) {
        fail!("a record, start, final value or band that is not finite");
    }
    if (v[v.len() - 1] - v_final).abs() > band {
        fail!(
            "it ends at {:.4e} s {:.1} mV from its final value {v_final:.4} V, outside its band of {:.1} mV",
            t[t.len() - 1],
            (v[v.len() - 1] - v_final).abs() * 1e3,
            band * 1e3
        );
    }
    let Some(last) = v.iter().rposition(|x| (x - v_final).abs() > band) else {
        fail!("it never leaves its band of {:.1} mV about {v_final:.4} V", band * 1e3);
    };
    let target = if v[last] > v_final { v_final + band } else { v_final - band };
    let time = t[last] + (target - v[last]) / (v[last + 1] - v[last]) * (t[last + 1] - t[last]);
    if time < start {
        fail!("it settles at {time:.4e} s, before its input edge at {start:.4e} s");
    }
    Ok(time - start)
}

/// the first crossing of `threshold` in the edge's direction after `start`, from `start`
pub fn crossing_after(t: &[f64], v: &[f64], start: f64, threshold: f64, direction: Direction) -> Result<f64> {
    let rising = direction == Direction::Rising;
    match measure::crossings(t, v, threshold).iter().find(|c| c.rising == rising && c.time >= start) {
        Some(crossing) => Ok(crossing.time - start),
        None => fail!("the pad never crosses its midpoint of {threshold:.4} V {} after {start:.4e} s", direction.name()),
    }
}

/// Gate timing of every load and direction from the transient deck, whose input ramps
/// start at `start`. A gate's final value, and the pad's levels, are the first samples of the
/// opposite instance on the same load, which starts in the edge's end state.
pub fn timing(plots: &[Plot], vddq: f64, start: f64, fixture: FixtureTag) -> Result<Vec<Timing>> {
    let tran = raw::find_plot(plots, "Transient Analysis", 0)?;
    let time = tran.real("time")?;
    let mut found = Vec::new();
    for load in Load::TIMED {
        let pad = |direction| tran.real(&format!("v(pad_{})", tag(load, direction, fixture).0));
        let (low, high) = (pad(Direction::Rising)?[0], pad(Direction::Falling)?[0]);
        for direction in [Direction::Rising, Direction::Falling] {
            let (this, other) = (tag(load, direction, fixture).0, tag(load, direction.opposite(), fixture).0);
            let what = |part: &str, e: Error| Error(format!("gate timing, {} {}, {part}: {e}", load.name(), direction.name()));
            let mut gates = [0.0; 2];
            for (settle, gate) in gates.iter_mut().zip(GATES) {
                let v = tran.real(&format!("v(x{this}.{gate})"))?;
                let v_final = tran.real(&format!("v(x{other}.{gate})"))?[0];
                *settle = settle_time(time, v, start, v_final, GATE_BAND * vddq).map_err(|e| what(gate, e))?;
            }
            let pad_midpoint = crossing_after(time, pad(direction)?, start, measure::threshold(low, high), direction)
                .map_err(|e| what("pad", e))?;
            found.push(Timing { load, direction, gates, pad_midpoint });
        }
    }
    Ok(found)
}

/// report lines in ps, with the limit of GATE_SHARE of the duration
pub fn lines(timings: &[Timing], duration: f64) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "gate_limit_ps = {:.3}", GATE_SHARE * duration * 1e12);
    for timing in timings {
        let (load, direction) = (timing.load.name(), timing.direction.name());
        for (gate, settle) in GATES.iter().zip(timing.gates) {
            let _ = writeln!(out, "gate_{gate}_{load}_{direction}_ps = {:.3}", settle * 1e12);
        }
        let _ = writeln!(out, "pad_midpoint_{load}_{direction}_ps = {:.3}", timing.pad_midpoint * 1e12);
    }
    out
}

/// every gate that settles at or after GATE_SHARE of the duration
pub fn misses(timings: &[Timing], duration: f64) -> Vec<String> {
    let limit = GATE_SHARE * duration;
    let mut found = Vec::new();
    for timing in timings {
        for (gate, settle) in GATES.iter().zip(timing.gates) {
            if !(settle < limit) {
                found.push(format!(
                    "{gate} settles {:.1} ps after the {} input edge into {}, not before the next input edge of the 0.5 D train at {:.1} ps (the pad crosses its midpoint at {:.1} ps)",
                    settle * 1e12,
                    timing.direction.name(),
                    timing.load.name(),
                    limit * 1e12,
                    timing.pad_midpoint * 1e12
                ));
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    /// exponential from `from` to `to` with time constant `tau`, starting at `t0`
    fn exponential(from: f64, to: f64, tau: f64, t0: f64, stop: f64) -> (Vec<f64>, Vec<f64>) {
        let t: Vec<f64> = (0..=2000).map(|k| stop * f64::from(k) / 2000.0).collect();
        let v = t.iter().map(|&x| if x < t0 { from } else { to + (from - to) * (-(x - t0) / tau).exp() }).collect();
        (t, v)
    }

    #[test]
    fn an_exponential_settles_at_its_hand_time() {
        // 10 % of a 1.8 V swing: tau ln 10 after the start
        let tau = 50e-12;
        let (t, v) = exponential(1.8, 0.0, tau, 100e-12, 2e-9);
        let settle = settle_time(&t, &v, 100e-12, 0.0, 0.18).unwrap();
        assert!((settle - tau * 10f64.ln()).abs() < 0.5e-12, "{settle}");
        // rising, with the band about a final value that is not a rail
        let (t, v) = exponential(0.1, 1.7, tau, 100e-12, 2e-9);
        let settle = settle_time(&t, &v, 100e-12, 1.7, 0.16).unwrap();
        assert!((settle - tau * 10f64.ln()).abs() < 0.5e-12, "{settle}");
    }

    #[test]
    fn an_unsettled_record_a_flat_one_or_a_garbled_one_fails() {
        let (t, v) = exponential(1.8, 0.0, 1e-9, 100e-12, 2e-9);
        assert!(settle_time(&t, &v, 100e-12, 0.0, 0.18).unwrap_err().0.contains("ends at"));
        assert!(settle_time(&t, &vec![0.0; t.len()], 100e-12, 0.0, 0.18).unwrap_err().0.contains("never leaves"));
        assert!(settle_time(&t, &v[1..], 100e-12, 0.0, 0.18).is_err());
        let mut bad = v.clone();
        bad[5] = f64::NAN;
        assert!(settle_time(&t, &bad, 100e-12, 0.0, 0.18).is_err());
        assert!(settle_time(&t, &v, 100e-12, f64::NAN, 0.18).is_err());
    }

    #[test]
    fn a_gate_that_moves_before_its_input_fails() {
        let (t, v) = exponential(1.8, 0.0, 50e-12, 100e-12, 2e-9);
        assert!(settle_time(&t, &v, 1e-9, 0.0, 0.18).unwrap_err().0.contains("before its input"));
    }

    fn timing(gates: [f64; 2]) -> Timing {
        Timing { load: Load::Vfix1v5, direction: Direction::Falling, gates, pad_midpoint: 150e-12 }
    }

    #[test]
    fn a_gate_just_past_the_limit_misses_in_either_place() {
        // limit 0.25 x 1000 ps
        let duration = 1000e-12;
        assert!(misses(&[timing([249.9e-12, 100e-12])], duration).is_empty());
        for gates in [[250.1e-12, 100e-12], [100e-12, 250.1e-12]] {
            let found = misses(&[timing(gates)], duration);
            assert_eq!(found.len(), 1, "{gates:?}");
            assert!(found[0].contains("250.1 ps") && found[0].contains("vfix1v5"), "{}", found[0]);
        }
        assert_eq!(misses(&[timing([f64::NAN, 100e-12])], duration).len(), 1);
        assert_eq!(misses(&[timing([100e-12, 100e-12]), timing([300e-12, 300e-12])], duration).len(), 2);
    }

    #[test]
    fn the_pad_crossing_is_in_its_own_direction() {
        let t = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 0.0, 1.0, 1.0];
        assert_eq!(crossing_after(&t, &v, 0.0, 0.5, Direction::Rising).unwrap(), 0.5);
        assert_eq!(crossing_after(&t, &v, 0.0, 0.5, Direction::Falling).unwrap(), 1.5);
        assert_eq!(crossing_after(&t, &v, 1.0, 0.5, Direction::Rising).unwrap(), 1.5);
        assert!(crossing_after(&t, &v, 3.0, 0.5, Direction::Falling).is_err());
    }

    /// the 0 V fixture is instance 1 and VDDQ instance 10, as on the grid of a 1.8 V buffer
    fn fixture(load: Load, direction: Direction) -> Option<String> {
        let k = match load {
            Load::Vfix0 => 1,
            Load::Vfixvddq => 10,
            _ => return None,
        };
        Some(format!("{}{k}", &direction.name()[..1]))
    }

    #[test]
    fn the_block_names_each_gate_of_each_instance() {
        let (text, vectors) = block("buf_svt", ("a_rise", "a_fall"), "vddq_dc", 1.8, &fixture);
        // vfix1v5 and pkg have instances of their own (pad and two gates), vfix0 and vfixvddq
        // only their gates
        assert_eq!(vectors.len(), 2 * 2 * 3 + 2 * 2 * 2);
        assert!(text.contains("xgate_pkg_falling a_fall vddq_dc pad_gate_pkg_falling vddq_dc 0 buf_svt"));
        assert!(vectors.contains(&"v(xgate_vfix1v5_rising.gn)".to_string()));
        assert!(text.contains("vterm_gate_vfix1v5_rising"));
        // vfix0 is read from the fixture instances, which the block does not add again
        assert!(vectors.contains(&"v(xf1.gp)".to_string()) && !vectors.contains(&"v(pad_f1)".to_string()));
        assert!(!text.contains("vfix0"));
        assert!(vectors.contains(&"v(xr10.gn)".to_string()) && !vectors.contains(&"v(pad_r10)".to_string()));
        assert!(!text.contains("vfixvddq"));
    }
}
