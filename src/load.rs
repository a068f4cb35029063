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

/// The line's breakpoint threshold on the relative change of its input's slope, twice ngspice's
/// default. At the default a breakpoint of the line can fall next to one of the input ramp's
/// corner vertices, and the transient then stops with a step of 1.25e-24 s on a node of an
/// instance that does not switch.
pub const LINE_BREAKPOINT_REL: f64 = 2.0;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Load {
    Vfix0,
    Vfix1v5,
    Pkg,
}

impl Load {
    /// the loads that are built
    pub const ALL: [Load; 3] = [Load::Vfix0, Load::Vfix1v5, Load::Pkg];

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
        }
    }

    /// The termination voltage behind 50 ohm, and whether the fit sees it: vfix0 is the
    /// fixture at 0 V itself, and pkg ends in it behind the package and line.
    pub fn termination(self) -> (f64, bool) {
        match self {
            Load::Vfix0 | Load::Pkg => (0.0, true),
            Load::Vfix1v5 => (V_TERMINATION, false),
        }
    }

    /// A load on a fitted fixture must find that fixture in the grid, and an unseen one must lie
    /// at least a quarter of the local step from every fixture (grid::check_load).
    pub fn check_grid(self, fixtures: &[f64]) -> Result<()> {
        let (v_load, seen) = self.termination();
        let what = |e: Error| Error(format!("load {}: {e}", self.name()));
        if seen {
            if !fixtures.contains(&v_load) {
                fail!("load {} ends in the fixture at {v_load} V, which the grid {fixtures:?} V lacks", self.name());
            }
            Ok(())
        } else {
            grid::check_load(fixtures, v_load).map_err(what)
        }
    }

    /// SPICE lines of the load on `pad`, with element and node names made unique by `tag`
    pub fn lines(self, pad: &str, tag: &str) -> String {
        match self {
            Load::Vfix0 => format!("rload_{tag} {pad} 0 {R_LOAD}"),
            Load::Vfix1v5 => format!("rload_{tag} {pad} term_{tag} {R_LOAD}\nvterm_{tag} term_{tag} 0 dc {V_TERMINATION}"),
            // C_pkg sits at the package pin, after R_pkg and L_pkg, as IBIS [Package] places it
            Load::Pkg => [
                format!("rpkg_{tag} {pad} pkg_{tag} {R_PACKAGE}"),
                format!("lpkg_{tag} pkg_{tag} pin_{tag} {L_PACKAGE}"),
                format!("cpkg_{tag} pin_{tag} 0 {C_PACKAGE}"),
                format!("tline_{tag} pin_{tag} 0 far_{tag} 0 z0={Z_LINE} td={LINE_DELAY} rel={LINE_BREAKPOINT_REL}"),
                format!("rload_{tag} far_{tag} 0 {R_LOAD}"),
            ]
            .join("\n"),
        }
    }
}
