use crate::fail;
use crate::grid;
use crate::model::{Error, Result};

/// load elements (ohm, V, H, F, s)
pub const R_LOAD: f64 = 50.0;
pub const V_TERMINATION: f64 = 1.5;
pub const R_PACKAGE: f64 = 0.25;
pub const L_PACKAGE: f64 = 2e-9;
pub const C_PACKAGE: f64 = 0.5e-12;
pub const Z_LINE: f64 = 50.0;
pub const LINE_DELAY: f64 = 0.5e-9;

/// input capacitance at the open end of the unterminated line, chosen as a receiver pad's
pub const C_RECEIVER: f64 = 2e-12;

/// A train of the bench: the label of its figures, its period as a share of D, whether its
/// first edge rises, and its count of edges. Every train starts from the settled state before
/// its first edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TrainKind {
    pub label: &'static str,
    pub factor: f64,
    pub rising_first: bool,
    pub edges: usize,
}

const fn kind(label: &'static str, factor: f64, rising_first: bool) -> TrainKind {
    TrainKind { label, factor, rising_first, edges: EDGES }
}

/// The trains of every load but the overdrive, slowest first: periods from D down to the model's
/// shortest, and the 0.8, 0.65 and 0.5 D trains again from the high state (R31, R50). The
/// planted faults are judged on the 0.5 D train.
pub const TRAINS: [TrainKind; 9] = [
    kind("1p0d", 1.0, true),
    kind("0p8d", 0.8, true),
    kind("0p72d", 0.72, true),
    kind("0p65d", 0.65, true),
    kind("0p57d", 0.57, true),
    kind("0p5d", 0.5, true),
    kind("0p8d_fall", 0.8, false),
    kind("0p65d_fall", 0.65, false),
    kind("0p5d_fall", 0.5, false),
];

/// The burst of the open line: the 0.5 D train from the low state, BURST_EDGES long. Into the
/// open line the line's reflections build up over the first tens of edges and start later
/// edges from pad levels that the trains of EDGES edges never reach.
pub const BURST: TrainKind = TrainKind { label: "0p5d_burst", factor: 0.5, rising_first: true, edges: BURST_EDGES };

/// Edges of the burst. Its figures at the pairs benched with 128 edges reach their verdict
/// within the first 64 edges, at which the figures of most pairs stop growing.
pub const BURST_EDGES: usize = 64;

/// whether edge `index` of the train labelled `label` rises, where there is such a train
pub fn edge_rises(label: &str, index: usize) -> Option<bool> {
    TRAINS
        .iter()
        .chain([&BURST])
        .find(|train| train.label == label && index < train.edges)
        .map(|train| crate::measure::edge_rises(index, train.rising_first))
}

/// the shortest period for which a model is meant, as a share of D: that of the fastest train
pub const SHORTEST_PERIOD: f64 = 0.5;
pub const EDGES: usize = 8;

/// Maximum step of the bench's playback decks, the same as that of its transistor decks,
/// extract::MAX_STEP. On the open line the pad rings with the line's reflections long after the
/// last input edge, where no vertex of the playback's sources bounds the step: at buf_lvt at
/// sf_025C the I(VDDQ) error of the 0.5 D train from the high state is 4.32 % with the playback at
/// 20 ps and 5.83 % at 1 ps, and at buf_hvt at sf_025C the open line's worst is 4.85 % at 1 ps and
/// 4.88 % at 0.5 ps.
pub const PLAYBACK_STEP: f64 = 1e-12;

/// bound of every bounded bench figure (%)
pub const BOUND_PCT: f64 = 5.0;

/// the overdrive source's levels behind 50 ohm, as multiples of VDDQ
pub const OVERDRIVE_HIGH: f64 = 3.0;
pub const OVERDRIVE_LOW: f64 = -2.0;

/// node of the overdrive source, shared by every instance of a deck
pub const OVERDRIVE_SOURCE: &str = "overdrive_source";

/// The line's breakpoint threshold on the relative change of its input's slope, twice ngspice's
/// default. At the default a breakpoint of the line can fall next to one of the input ramp's
/// corner vertices, and the transient then stops with a step of 1.25e-24 s on a node of an
/// instance that does not switch.
pub const LINE_BREAKPOINT_REL: f64 = 2.0;

/// the trains as the reports give them
pub fn periods_text() -> String {
    let list = |trains: Vec<&TrainKind>| -> String {
        let periods: Vec<String> = trains.iter().map(|train| format!("{:?} D", train.factor)).collect();
        match periods.split_last() {
            Some((last, rest)) if !rest.is_empty() => format!("{} and {last}", rest.join(", ")),
            _ => periods.join(""),
        }
    };
    let (rising, falling): (Vec<&TrainKind>, Vec<&TrainKind>) = TRAINS.iter().partition(|train| train.rising_first);
    format!(
        "{} from the low state, and {} from the high state, each of {EDGES} edges, and on the open line also the {:?} D \
         train from the low state of {} edges ({})",
        list(rising),
        list(falling),
        BURST.factor,
        BURST.edges,
        BURST.label
    )
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Load {
    Vfix0,
    Vfix1v5,
    Pkg,
    Unterm,
    Vfixvddq,
    Overdrive,
}

/// the figures of a load, each the worst of its parts, with their bounds (none for comparison)
type Figures = &'static [(&'static str, Option<f64>)];
const TIMED_FIGURES: Figures = &[("vpad", Some(BOUND_PCT)), ("ivddq", Some(BOUND_PCT)), ("ivddq_plain", None)];
const UNTERM_FIGURES: Figures =
    &[("vrx", Some(BOUND_PCT)), ("wave", Some(BOUND_PCT)), ("ivddq", Some(BOUND_PCT)), ("ivddq_plain", None)];
const OVERDRIVE_FIGURES: Figures = &[("wave", Some(BOUND_PCT)), ("ivddq", Some(BOUND_PCT))];

/// the overdrive bench's buffer states: three-stated, driving high, driving low
pub const OVERDRIVE_STATES: [&str; 3] = ["off", "high", "low"];

impl Load {
    /// the loads that are built
    pub const ALL: [Load; 6] = [Load::Vfix0, Load::Vfix1v5, Load::Pkg, Load::Unterm, Load::Vfixvddq, Load::Overdrive];

    /// the loads on which edges are timed at the pad, and on which the gate timing is run
    pub const TIMED: [Load; 4] = [Load::Vfix0, Load::Vfix1v5, Load::Pkg, Load::Vfixvddq];

    pub fn parse(name: &str) -> Result<Load> {
        match Load::ALL.iter().find(|load| load.name() == name) {
            Some(load) => Ok(*load),
            None => {
                let known: Vec<&str> = Load::ALL.iter().map(|load| load.name()).collect();
                fail!("unknown load {name} (known: {})", known.join(", "))
            }
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Load::Vfix0 => "vfix0",
            Load::Vfix1v5 => "vfix1v5",
            Load::Pkg => "pkg",
            Load::Unterm => "unterm",
            Load::Vfixvddq => "vfixvddq",
            Load::Overdrive => "overdrive",
        }
    }

    pub fn figures(self) -> Figures {
        match self {
            Load::Vfix0 | Load::Vfix1v5 | Load::Pkg | Load::Vfixvddq => TIMED_FIGURES,
            Load::Unterm => UNTERM_FIGURES,
            Load::Overdrive => OVERDRIVE_FIGURES,
        }
    }

    /// the trains of the load: those of TRAINS, and on the open line the burst; none on the
    /// overdrive
    pub fn trains(self) -> Vec<TrainKind> {
        match self {
            Load::Overdrive => Vec::new(),
            Load::Unterm => TRAINS.iter().copied().chain([BURST]).collect(),
            _ => TRAINS.to_vec(),
        }
    }

    /// the parts whose worst a figure is: the labels of the trains, or the overdrive's states
    pub fn parts(self) -> Vec<&'static str> {
        match self {
            Load::Overdrive => OVERDRIVE_STATES.to_vec(),
            _ => self.trains().iter().map(|train| train.label).collect(),
        }
    }

    /// edge records of a part: its train's edges, or one record of each overdrive state; none
    /// for a part that the load does not have
    pub fn records(self, part: &str) -> Option<usize> {
        match self {
            Load::Overdrive => OVERDRIVE_STATES.contains(&part).then_some(1),
            _ => self.trains().iter().find(|train| train.label == part).map(|train| train.edges),
        }
    }

    /// The deck option that sets the integration method. With the default trapezoidal method the
    /// open line's and the overdrive's transistor decks stopped with a time step of 1.25e-24 s at a
    /// node of a static instance, and they run with gear.
    pub fn method(self) -> &'static str {
        match self {
            Load::Unterm | Load::Overdrive => " method=gear",
            _ => "",
        }
    }

    /// node at which edges are timed, if not the pad: the open end of the unterminated line
    pub fn receiver(self, tag: &str) -> Option<String> {
        (self == Load::Unterm).then(|| format!("far_{tag}"))
    }

    /// The termination voltage behind 50 ohm at supply `vddq`, and whether the fit sees it:
    /// vfix0 and vfixvddq are the fixtures at 0 V and VDDQ themselves, and pkg ends in the one at
    /// 0 V behind the package and line. The open line and the overdrive source have none.
    pub fn termination(self, vddq: f64) -> Option<(f64, bool)> {
        match self {
            Load::Vfix0 | Load::Pkg => Some((0.0, true)),
            Load::Vfixvddq => Some((vddq, true)),
            Load::Vfix1v5 => Some((V_TERMINATION, false)),
            Load::Unterm | Load::Overdrive => None,
        }
    }

    /// A load on a fitted fixture must find that fixture in the grid, and an unseen one must lie
    /// at least a quarter of the local step from every fixture (grid::check_load).
    pub fn check_grid(self, fixtures: &[f64], vddq: f64) -> Result<()> {
        let Some((v_load, seen)) = self.termination(vddq) else {
            return Ok(());
        };
        let what = |e: Error| Error(format!("load {}: {e}", self.name()));
        if seen {
            // the fixtures come from the .ibs text and VDDQ from the corner, so equal within 1 uV
            if !fixtures.iter().any(|v| (v - v_load).abs() <= 1e-6) {
                fail!("load {} ends in the fixture at {v_load} V, which the grid {fixtures:?} V lacks", self.name());
            }
            Ok(())
        } else {
            grid::check_load(fixtures, v_load).map_err(what)
        }
    }

    /// SPICE lines of the load on `pad` at supply `vddq`, with element and node names made unique
    /// by `tag`; the overdrive's far end goes to OVERDRIVE_SOURCE, which the deck drives
    pub fn lines(self, pad: &str, tag: &str, vddq: f64) -> String {
        // C_pkg sits at the package pin, after R_pkg and L_pkg, as IBIS [Package] places it
        let line = [
            format!("rpkg_{tag} {pad} pkg_{tag} {R_PACKAGE}"),
            format!("lpkg_{tag} pkg_{tag} pin_{tag} {L_PACKAGE}"),
            format!("cpkg_{tag} pin_{tag} 0 {C_PACKAGE}"),
            format!("tline_{tag} pin_{tag} 0 far_{tag} 0 z0={Z_LINE} td={LINE_DELAY} rel={LINE_BREAKPOINT_REL}"),
        ]
        .join("\n");
        match self {
            Load::Vfix0 => format!("rload_{tag} {pad} 0 {R_LOAD}"),
            Load::Vfix1v5 => format!("rload_{tag} {pad} term_{tag} {R_LOAD}\nvterm_{tag} term_{tag} 0 dc {V_TERMINATION}"),
            Load::Vfixvddq => format!("rload_{tag} {pad} term_{tag} {R_LOAD}\nvterm_{tag} term_{tag} 0 dc {}", crate::deck::num(vddq)),
            Load::Pkg => format!("{line}\nrload_{tag} far_{tag} 0 {R_LOAD}"),
            Load::Unterm => format!("{line}\ncrx_{tag} far_{tag} 0 {C_RECEIVER}"),
            Load::Overdrive => format!("{line}\nrdrive_{tag} far_{tag} {OVERDRIVE_SOURCE} {R_LOAD}"),
        }
    }
}
