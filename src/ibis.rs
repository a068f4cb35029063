use std::fmt::Write as _;

use crate::fail;
use crate::model::{Direction, EdgeTable, Error, Header, Model, Ramp, Result, Table};
use crate::pick::{pick, point_errors};

/// interpolation error budgets and row limits of the written tables
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Budgets {
    /// I-V error in A where V(PAD) lies between 0 and VDDQ, and the floor elsewhere
    pub iv_amps: f64,
    /// I-V error as a share of the current where V(PAD) lies outside 0 to VDDQ
    pub iv_share: f64,
    /// V-t error as a share of the edge's swing abs(Vend - Vstart)
    pub waveform_share: f64,
    /// composite-current error as a share of the table's largest abs(I)
    pub composite_share: f64,
    pub iv_rows: usize,
    /// rows of a waveform or composite-current table
    pub waveform_rows: usize,
}

impl Budgets {
    pub const DEFAULT: Budgets = Budgets {
        iv_amps: 1e-4,
        iv_share: 0.01,
        waveform_share: 5e-4,
        composite_share: 2e-3,
        iv_rows: 100,
        waveform_rows: 1000,
    };

    /// current below which the I-V budget outside 0 to VDDQ is iv_amps rather than iv_share of it
    pub const fn iv_share_floor(&self) -> f64 {
        self.iv_amps / self.iv_share
    }
}

impl Default for Budgets {
    fn default() -> Self {
        Budgets::DEFAULT
    }
}

/// worst interpolation errors of the written tables against the dense ones
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct InterpolationErrors {
    /// I-V error in A where V(PAD) lies between 0 and VDDQ
    pub iv_amps: f64,
    /// V-t error as a share of the edge's swing
    pub waveform_share: f64,
    /// composite-current error as a share of the table's largest abs(I)
    pub composite_share: f64,
    /// clamp error where the clamp conducts forward, as a share of the larger of abs(I) and
    /// Budgets::iv_share_floor
    pub clamp_share: f64,
}

const UNITS: &str = "V, A, s, F, ohm";
const EXTRAPOLATION_NOTE: &str =
    "The temperature lies outside -40 to 125 C, so the model is an extrapolation.";
const COLDEST: f64 = -40.0;
const HOTTEST: f64 = 125.0;
const MAX_LINE: usize = 80;
const MAX_NAME: usize = 40;
const RAIL_SLACK: f64 = 1e-9;

// Breakpoints are picked against 99 % of each budget, so that rounding to the written
// seven digits cannot carry a table past its full budget.
const PICK_MARGIN: f64 = 0.99;

const MODEL_END: [&str; 7] = [
    "model",
    "submodel",
    "component",
    "model selector",
    "define package model",
    "external circuit",
    "end",
];
const UNSUPPORTED: [&str; 10] = [
    "add submodel",
    "driver schedule",
    "rgnd",
    "rpower",
    "rac",
    "cac",
    "isso pu",
    "isso pd",
    "external model",
    "algorithmic model",
];

/// picks breakpoints of the dense tables under `budgets` and returns the .ibs text
/// how padtab's playback uses the waveform tables beyond the two-waveform algorithm
const GRID_NOTE: [&str; 14] = [
    "Each edge has waveform tables into 50 ohm on a grid of V_fixture values",
    "from one grid step below 0 V to one step above VDDQ, each followed by",
    "its [Composite Current] table. The playback written beside this file",
    "solves ku and kd from the tables at 0 V and VDDQ alone, as the two-waveform",
    "algorithm does. Its VDDQ current uses every table: at each instant it",
    "interpolates, linearly in V(PAD), between the two fixtures whose pad",
    "waveforms of the last edge started bracket V(PAD), each fixture's",
    "composite current less the playback's own pullup, POWER Clamp and",
    "C_comp_pullup current at that fixture. The fixtures past the rails hold",
    "the pad where an edge that starts before the last one has ended leaves it.",
    "Where V(PAD) lies beyond the outermost waveforms on the side where such an",
    "edge leaves it, above them after a rising input edge and below them after",
    "a falling one, the outermost fixture's difference goes on along the table",
    "of [Pullup] with the outermost pair's own share of that table.",
];

/// the [Notes] lines that give the input edge of every table
fn input_note() -> [String; 2] {
    [
        format!(
            "The input of every table is a {:.0} ps ramp with corners rounded over {:.0} ps;",
            crate::extract::INPUT_RAMP * 1e12,
            crate::extract::CORNER_ROUNDING * 1e12
        ),
        "an edge list with an edge inside the ramp of the one before is refused.".to_string(),
    ]
}

/// The [Notes] lines that give the model's range of periods: down to SHORTEST_PERIOD of its
/// edge duration D, the fastest train of the correlation bench, with D in ps, and the loads on
/// which its VDDQ current is shown.
pub fn period_note(duration: f64) -> Vec<String> {
    let shortest = crate::load::SHORTEST_PERIOD;
    vec![
        "The edge duration D, from the input ramp's start until the slowest edge at".to_string(),
        format!("0 V or VDDQ has settled within 0.5 % of its swing, is {:.1} ps. The model is", duration * 1e12),
        format!("meant for periods down to {shortest} D, {:.1} ps, the fastest train of the", shortest * duration * 1e12),
        "correlation bench, at which the output gates settle before the next input".to_string(),
        "edge; faster trains are outside its range. Its VDDQ current is shown within".to_string(),
        format!("5 % on the bench's loads only, on trains of {} edges and, on the open line,", crate::load::EDGES),
        format!("on a 0.5 D train of {} edges, with the playback at a maximum step of", crate::load::BURST_EDGES),
        format!("{:.0} ps: a heavier reflecting load, such as the bench's package and line", crate::load::PLAYBACK_STEP * 1e12),
        "left open into 10 pF, fails that bound. Longer trains and finer steps were".to_string(),
        "run only at some corners and buffers (the project's README, Results).".to_string(),
    ]
}

/// The .ibs text of a model: its tables reduced to their budgets, and its range of periods from
/// the edge duration D of the written tables, which the bench reads back.
pub fn write(model: &Model, budgets: &Budgets) -> Result<String> {
    write_marked(model, budgets, None)
}

/// `write`, for a pair that the pending list leaves out of the models: [Notes] then give its
/// reason, so that the model is not read as one that the project stands behind
pub fn write_marked(model: &Model, budgets: &Budgets, left_out: Option<&str>) -> Result<String> {
    let reduced = reduce(model, budgets)?;
    let mut note = period_note(crate::measure::duration(&reduced)?);
    if let Some(reason) = left_out {
        note.extend(left_out_note(reason)?);
    }
    render(&reduced, &note)
}

/// The [Notes] lines of a model left out of the project's models, its reason folded into lines
/// of at most MAX_LINE characters. Lines after the first are indented, so that a word of the
/// reason such as [Pullup] or |, which a reader takes for a keyword or a comment in the first
/// column, never starts one.
pub fn left_out_note(reason: &str) -> Result<Vec<String>> {
    let text = format!(
        "This model is left out of the project's models, and the bench's figures do not hold for it: {reason}"
    );
    let mut lines: Vec<String> = Vec::new();
    for word in text.split_whitespace() {
        if !word.is_ascii() || word.len() + 2 > MAX_LINE {
            fail!("the reason of a left-out model holds a word that no [Notes] line can carry: {word}");
        }
        match lines.last_mut() {
            Some(line) if line.len() + 1 + word.len() <= MAX_LINE => {
                line.push(' ');
                line.push_str(word);
            }
            Some(_) => lines.push(format!("  {word}")),
            None => lines.push(word.to_string()),
        }
    }
    Ok(lines)
}

/// reads an IBIS file, as `write` produces it, back into a model
/// reads an .ibs file; every error names the file
pub fn read_file(path: &std::path::Path) -> Result<Model> {
    let text = std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    read(&text).map_err(|e| Error(format!("{}: {e}", path.display())))
}

pub fn read(text: &str) -> Result<Model> {
    let parsed = lex(text)?;
    let mut header = header_comments(&parsed.comments)?;
    let sections = &parsed.sections;

    // file header
    let first = &sections[0];
    if first.keyword != "ibis ver" {
        fail!("line {}: the file must begin with [IBIS Ver]", first.line);
    }
    let version = number(
        first.argument.split_whitespace().next().unwrap_or(""),
        first.line,
    )?;
    if version < 5.0 {
        fail!(
            "line {}: IBIS version {version} has no [Composite Current], 5.0 or later is needed",
            first.line
        );
    }
    let file_name = unique(sections, "[File Name]", "the file")?;
    if file_name.argument.is_empty()
        || file_name.argument != file_name.argument.to_lowercase()
        || !file_name.argument.ends_with(".ibs")
    {
        fail!(
            "line {}: [File Name] '{}' is not a lower-case .ibs name",
            file_name.line,
            file_name.argument
        );
    }
    unique(sections, "[File Rev]", "the file")?;
    for keyword in ["[Component]", "[Manufacturer]", "[Package]", "[Pin]"] {
        if find(sections, keyword).next().is_none() {
            fail!("the file has no {keyword}");
        }
    }
    header.extrapolated = find(sections, "[Notes]").any(|notes| {
        std::iter::once(notes.argument.as_str())
            .chain(notes.body.iter().map(|(_, text)| text.as_str()))
            .any(|text| text == EXTRAPOLATION_NOTE)
    });
    if header.extrapolated != outside_range(header.temp) {
        fail!(
            "the header temperature of {} C and the extrapolation note in [Notes] disagree",
            header.temp
        );
    }

    // component
    for package in find(sections, "[Package]") {
        read_package(package)?;
    }
    let buffer = header.buffer.clone();
    let pinned = find(sections, "[Pin]").any(|pin| {
        pin.body
            .iter()
            .any(|(_, text)| text.split_whitespace().nth(2) == Some(buffer.as_str()))
    });
    if !pinned {
        fail!("no [Pin] uses [Model] {buffer}");
    }

    // model
    let starts: Vec<usize> = (0..sections.len())
        .filter(|&i| {
            sections[i].keyword == "model"
                && sections[i].argument.split_whitespace().next() == Some(buffer.as_str())
        })
        .collect();
    let start = match starts.as_slice() {
        [] => fail!("the file has no [Model] {buffer}"),
        [start] => *start,
        _ => fail!(
            "the file has {} [Model] sections named {buffer}",
            starts.len()
        ),
    };
    let end = sections[start + 1..]
        .iter()
        .position(|section| MODEL_END.contains(&section.keyword.as_str()))
        .map_or(sections.len(), |offset| start + 1 + offset);
    read_model(header, &sections[start], &sections[start + 1..end])
}

/// errors of the written tables at every point of the dense tables, in the units of
/// InterpolationErrors; the I-V list holds the points where V(PAD) lies between 0 and VDDQ,
/// and the clamp list those of both clamp tables with x from -VDDQ to 0
#[derive(Debug, Clone, PartialEq, Default)]
pub struct InterpolationPoints {
    pub iv_amps: Vec<f64>,
    pub waveform_share: Vec<f64>,
    pub composite_share: Vec<f64>,
    pub clamp_share: Vec<f64>,
}

impl InterpolationPoints {
    pub fn worst(&self) -> InterpolationErrors {
        // a point that is not a number makes the worst one, so no check passes it
        let worst = |values: &[f64]| values.iter().fold(0.0_f64, |m, v| if v.is_nan() || m.is_nan() { f64::NAN } else { m.max(*v) });
        InterpolationErrors {
            iv_amps: worst(&self.iv_amps),
            waveform_share: worst(&self.waveform_share),
            composite_share: worst(&self.composite_share),
            clamp_share: worst(&self.clamp_share),
        }
    }
}

/// worst errors of the written tables at the dense tables' points
pub fn interpolation_errors(dense: &Model, written: &Model, budgets: &Budgets) -> Result<InterpolationErrors> {
    Ok(interpolation_points(dense, written, budgets)?.worst())
}

pub fn interpolation_points(dense: &Model, written: &Model, budgets: &Budgets) -> Result<InterpolationPoints> {
    let vddq = dense.header.vddq;
    let mut points = InterpolationPoints::default();
    for (dense_table, written_table) in [
        (&dense.pulldown, &written.pulldown),
        (&dense.pullup, &written.pullup),
        (&dense.gnd_clamp, &written.gnd_clamp),
        (&dense.power_clamp, &written.power_clamp),
    ] {
        for (&x, &y) in dense_table.x.iter().zip(&dense_table.y) {
            if (0.0..=vddq).contains(&x) {
                points.iv_amps.push((written_table.eval(x) - y).abs());
            }
        }
    }

    // clamps in their forward range, whose ends are widened by 1 nV because the swept
    // voltages at the rails carry rounding of about 1e-14 V
    let floor = budgets.iv_share_floor();
    let forward = -vddq - RAIL_SLACK..=RAIL_SLACK;
    for (dense_table, written_table) in [(&dense.gnd_clamp, &written.gnd_clamp), (&dense.power_clamp, &written.power_clamp)] {
        for (&x, &y) in dense_table.x.iter().zip(&dense_table.y) {
            if forward.contains(&x) {
                points.clamp_share.push((written_table.eval(x) - y).abs() / y.abs().max(floor));
            }
        }
    }

    for direction in [Direction::Rising, Direction::Falling] {
        let (dense_edges, written_edges) = (dense.edges(direction), written.edges(direction));
        if dense_edges.len() != written_edges.len() {
            fail!(
                "the dense model has {} {} waveforms and the written one {}",
                dense_edges.len(),
                direction.name(),
                written_edges.len()
            );
        }
        for (index, (dense_edge, written_edge)) in dense_edges.iter().zip(written_edges).enumerate()
        {
            let swing = swing(dense_edge);
            let peak = dense_edge.current.max_abs();
            if swing <= 0.0 || peak <= 0.0 {
                fail!(
                    "{} waveform {} has no swing or no current",
                    direction.name(),
                    index + 1
                );
            }
            let voltage = point_errors(&dense_edge.voltage, &written_edge.voltage);
            let current = point_errors(&dense_edge.current, &written_edge.current);
            points.waveform_share.extend(voltage.iter().map(|e| e / swing));
            points.composite_share.extend(current.iter().map(|e| e / peak));
        }
    }
    Ok(points)
}

fn outside_range(temp: f64) -> bool {
    !(COLDEST..=HOTTEST).contains(&temp)
}

fn swing(edge: &EdgeTable) -> f64 {
    (edge.voltage.last() - edge.voltage.first()).abs()
}

fn keyword(direction: Direction) -> &'static str {
    match direction {
        Direction::Rising => "[Rising Waveform]",
        Direction::Falling => "[Falling Waveform]",
    }
}

fn check_model(model: &Model) -> Result<()> {
    let header = &model.header;
    let buffer = &header.buffer;
    let name_characters = |text: &str| {
        !text.is_empty()
            && text
                .chars()
                .all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'))
    };

    // header
    if !name_characters(buffer) || buffer.len() > MAX_NAME {
        fail!("buffer name '{buffer}' must be 1 to {MAX_NAME} letters, digits, '_', '-' or '.'");
    }
    if !name_characters(&header.corner) || !name_characters(&header.process) {
        fail!(
            "corner '{}' or process '{}' of {buffer} is empty or holds spaces",
            header.corner,
            header.process
        );
    }
    if !header.temp.is_finite() || !header.vddq.is_finite() || header.vddq <= 0.0 {
        fail!(
            "{buffer} has temperature {} C and VDDQ {} V",
            header.temp,
            header.vddq
        );
    }
    if header.netlist_sha256.len() != 64
        || !header
            .netlist_sha256
            .chars()
            .all(|c| matches!(c, '0'..='9' | 'a'..='f'))
    {
        fail!(
            "netlist hash '{}' of {buffer} is not a lower-case SHA-256",
            header.netlist_sha256
        );
    }
    let version = header.ngspice_version.trim();
    if version.is_empty()
        || version != header.ngspice_version
        || version.chars().any(|c| c.is_control())
    {
        fail!(
            "ngspice version '{}' of {buffer} is empty or not one line",
            header.ngspice_version
        );
    }
    if header.extrapolated != outside_range(header.temp) {
        fail!(
            "{buffer} at {} C is marked {}as an extrapolation",
            header.temp,
            if header.extrapolated { "" } else { "not " }
        );
    }

    // scalars
    for (name, value) in [
        ("C_comp_pullup", model.c_comp_pullup),
        ("C_comp_pulldown", model.c_comp_pulldown),
    ] {
        if !value.is_finite() || value < 0.0 {
            fail!("{name} of {buffer} is {value}");
        }
    }
    let ramp = &model.ramp;
    if [
        ramp.dv_rise,
        ramp.dt_rise,
        ramp.dv_fall,
        ramp.dt_fall,
        ramp.r_load,
    ]
    .iter()
    .any(|value| !value.is_finite() || *value <= 0.0)
    {
        fail!("[Ramp] of {buffer} needs positive dV, dt and R_load: {ramp:?}");
    }

    // tables
    for (name, table) in [
        ("[Pulldown]", &model.pulldown),
        ("[Pullup]", &model.pullup),
        ("[GND Clamp]", &model.gnd_clamp),
        ("[POWER Clamp]", &model.power_clamp),
    ] {
        if table.len() < 2 {
            fail!("{name} of {buffer} has fewer than two points");
        }
    }
    for direction in [Direction::Rising, Direction::Falling] {
        let edges = model.edges(direction);
        if edges.len() < 2 {
            fail!(
                "{buffer} has {} {} waveforms, at least two are needed",
                edges.len(),
                direction.name()
            );
        }
        for (index, edge) in edges.iter().enumerate() {
            let name = format!("{} {} of {buffer}", keyword(direction), index + 1);
            if !edge.r_fixture.is_finite() || edge.r_fixture <= 0.0 || !edge.v_fixture.is_finite() {
                fail!(
                    "{name} has R_fixture {} and V_fixture {}",
                    edge.r_fixture,
                    edge.v_fixture
                );
            }
            if edge.voltage.len() < 2 || edge.current.len() < 2 {
                fail!("{name} or its [Composite Current] has fewer than two points");
            }
            if swing(edge) <= 0.0 {
                fail!("{name} has no swing");
            }
        }
    }
    Ok(())
}

/// the model with picked and rounded tables, as the file will hold them
fn reduce(model: &Model, budgets: &Budgets) -> Result<Model> {
    check_model(model)?;
    let buffer = &model.header.buffer;
    let vddq = model.header.vddq;
    let (iv_amps, iv_share) = (budgets.iv_amps, budgets.iv_share);
    let iv = move |x: f64, y: f64| {
        if (0.0..=vddq).contains(&x) {
            iv_amps
        } else {
            iv_amps.max(iv_share * y.abs())
        }
    };
    let iv_table = |table: &Table, name: &str| {
        reduce_table(table, &iv, budgets.iv_rows, &format!("{name} of {buffer}"))
    };

    let edges = |direction: Direction| -> Result<Vec<EdgeTable>> {
        let mut reduced = Vec::new();
        for (index, edge) in model.edges(direction).iter().enumerate() {
            let name = format!(
                "{} {} of {buffer} (V_fixture = {} V)",
                keyword(direction),
                index + 1,
                edge.v_fixture
            );
            let swing = swing(edge);
            let peak = edge.current.max_abs();
            let voltage = reduce_table(
                &edge.voltage,
                &|_, _| budgets.waveform_share * swing,
                budgets.waveform_rows,
                &name,
            )?;
            let current = reduce_table(
                &edge.current,
                &|_, _| budgets.composite_share * peak,
                budgets.waveform_rows,
                &format!("[Composite Current] after {name}"),
            )?;
            reduced.push(EdgeTable {
                r_fixture: edge.r_fixture,
                v_fixture: edge.v_fixture,
                voltage,
                current,
            });
        }
        Ok(reduced)
    };

    Ok(Model {
        header: model.header.clone(),
        pulldown: iv_table(&model.pulldown, "[Pulldown]")?,
        pullup: iv_table(&model.pullup, "[Pullup]")?,
        gnd_clamp: iv_table(&model.gnd_clamp, "[GND Clamp]")?,
        power_clamp: iv_table(&model.power_clamp, "[POWER Clamp]")?,
        c_comp_pullup: model.c_comp_pullup,
        c_comp_pulldown: model.c_comp_pulldown,
        ramp: model.ramp,
        rising: edges(Direction::Rising)?,
        falling: edges(Direction::Falling)?,
    })
}

/// the tightest share of a budget that the writer aims for when rows are left under the limit
const TIGHTEST_SCALE: f64 = 1.0 / 64.0;

/// picks one table and rounds it to the written digits, checking the result against the full budget
fn reduce_table(
    dense: &Table,
    tolerance: &dyn Fn(f64, f64) -> f64,
    max_rows: usize,
    what: &str,
) -> Result<Table> {
    let mut picked = pick(dense, &|x, y| PICK_MARGIN * tolerance(x, y), max_rows, what)?;

    // rows left under the limit buy accuracy: halve the target while the table still fits
    let mut scale = 0.5;
    while scale >= TIGHTEST_SCALE {
        match pick(dense, &|x, y| scale * PICK_MARGIN * tolerance(x, y), max_rows, what) {
            Ok(tighter) => picked = tighter,
            Err(_) => break,
        }
        scale *= 0.5;
    }
    let rounded = |values: &[f64]| -> Vec<f64> {
        values
            .iter()
            .map(|&value| parse_number(&number_text(value)).unwrap_or(f64::NAN))
            .collect()
    };
    let written = Table::new(rounded(&picked.x), rounded(&picked.y))
        .map_err(|error| Error(format!("{what} after rounding to seven digits: {error}")))?;

    for (&x, &y) in dense.x.iter().zip(&dense.y) {
        let miss = (written.eval(x) - y).abs();
        if miss > tolerance(x, y) {
            fail!(
                "{what} is {miss:e} off at {x:e} after rounding to seven digits, beyond its budget"
            );
        }
    }
    Ok(written)
}

/// seven significant digits with a signed two-digit exponent, as 1.230000e-02
fn number_text(value: f64) -> String {
    let value = if value == 0.0 { 0.0 } else { value };
    let text = format!("{value:.6e}");
    let (mantissa, exponent) = text.split_once('e').unwrap_or((&text, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

/// the .ibs text of a reduced model, with `period` as the [Notes] lines on its range of periods
fn render(model: &Model, period: &[String]) -> Result<String> {
    let header = &model.header;
    let buffer = &header.buffer;
    let mut out = String::new();
    let text = &mut out;

    // header comments
    let _ = writeln!(text, "| IBIS model written by padtab");
    let _ = writeln!(text, "| units: {UNITS}");
    let _ = writeln!(text, "| buffer: {buffer}");
    let _ = writeln!(text, "| corner: {}", header.corner);
    let _ = writeln!(text, "| process: {}", header.process);
    let _ = writeln!(text, "| temperature: {} C", header.temp);
    let _ = writeln!(text, "| vddq: {} V", header.vddq);
    let _ = writeln!(text, "| netlist sha256:");
    let _ = writeln!(text, "|   {}", header.netlist_sha256);
    let _ = writeln!(text, "| ngspice: {}", header.ngspice_version);
    let _ = writeln!(text, "|");

    // file header
    let _ = writeln!(text, "[IBIS Ver]      5.0");
    let _ = writeln!(text, "[File Name]     {}.ibs", buffer.to_lowercase());
    let _ = writeln!(text, "[File Rev]      1.0");
    let _ = writeln!(text, "[Date]          undated, so rebuilds are identical");
    let _ = writeln!(
        text,
        "[Source]        padtab, from ngspice runs of the buffer netlist"
    );
    let _ = writeln!(text, "                with the sky130 models");
    let _ = writeln!(text, "[Notes]");
    let _ = writeln!(
        text,
        "Currents are in A and positive into the pin. The corner above is in the"
    );
    let _ = writeln!(
        text,
        "typ column, and min and max are NA. Pullup and POWER Clamp tables are"
    );
    let _ = writeln!(
        text,
        "against VDDQ - V(PAD), Pulldown and GND Clamp tables against V(PAD)."
    );
    let _ = writeln!(
        text,
        "The package is not modelled, so R_pkg, L_pkg and C_pkg are 0."
    );
    for line in GRID_NOTE {
        let _ = writeln!(text, "{line}");
    }
    for line in input_note() {
        let _ = writeln!(text, "{line}");
    }
    for line in period {
        let _ = writeln!(text, "{line}");
    }
    if header.extrapolated {
        let _ = writeln!(text, "{EXTRAPOLATION_NOTE}");
    }
    let _ = writeln!(
        text,
        "[Disclaimer]    Simulated from the buffer netlist only, without silicon"
    );
    let _ = writeln!(text, "                data.");
    let _ = writeln!(text, "|");

    // component
    let _ = writeln!(text, "[Component]     {buffer}");
    let _ = writeln!(text, "[Manufacturer]  padtab with the sky130 models");
    let _ = writeln!(text, "[Package]");
    let _ = writeln!(text, "| variable      typ   min   max");
    for name in ["R_pkg", "L_pkg", "C_pkg"] {
        let _ = writeln!(text, "{name:<15} 0     NA    NA");
    }
    let _ = writeln!(text, "[Pin]  signal_name  model_name");
    let _ = writeln!(text, "1      PAD          {buffer}");
    let _ = writeln!(text, "2      VDDQ         POWER");
    let _ = writeln!(text, "3      VSSQ         GND");
    let _ = writeln!(text, "|");

    // model
    let _ = writeln!(text, "[Model]         {buffer}");
    let _ = writeln!(text, "Model_type      3-state");
    let _ = writeln!(text, "Polarity        Non-Inverting");
    let _ = writeln!(text, "Enable          Active-High");
    let _ = writeln!(text, "| variable      typ            min   max");
    for (name, value) in [
        ("C_comp", model.c_comp()),
        ("C_comp_pullup", model.c_comp_pullup),
        ("C_comp_pulldown", model.c_comp_pulldown),
    ] {
        let _ = writeln!(text, "{name:<15} {:<14} NA    NA", number_text(value));
    }
    let _ = writeln!(text, "|");
    let _ = writeln!(
        text,
        "[Temperature Range]  {}  NA  NA",
        number_text(header.temp)
    );
    let _ = writeln!(
        text,
        "[Voltage Range]      {}  NA  NA",
        number_text(header.vddq)
    );

    // tables
    for (name, table) in [
        ("[Pulldown]", &model.pulldown),
        ("[Pullup]", &model.pullup),
        ("[GND Clamp]", &model.gnd_clamp),
        ("[POWER Clamp]", &model.power_clamp),
    ] {
        write_table(text, name, "voltage", "I", table);
    }

    // ramp
    let ramp = &model.ramp;
    let _ = writeln!(text, "[Ramp]");
    let _ = writeln!(text, "| variable  typ                        min   max");
    for (name, dv, dt) in [
        ("dV/dt_r", ramp.dv_rise, ramp.dt_rise),
        ("dV/dt_f", ramp.dv_fall, ramp.dt_fall),
    ] {
        let _ = writeln!(
            text,
            "{name:<11} {}/{}  NA    NA",
            number_text(dv),
            number_text(dt)
        );
    }
    let _ = writeln!(text, "R_load = {}", number_text(ramp.r_load));

    // waveforms, each with its composite current
    for direction in [Direction::Rising, Direction::Falling] {
        for edge in model.edges(direction) {
            let _ = writeln!(text, "|");
            let _ = writeln!(text, "{}", keyword(direction));
            let _ = writeln!(text, "R_fixture = {}", number_text(edge.r_fixture));
            let _ = writeln!(text, "V_fixture = {}", number_text(edge.v_fixture));
            write_table(text, "", "time", "V", &edge.voltage);
            write_table(text, "[Composite Current]", "time", "I", &edge.current);
        }
    }
    let _ = writeln!(text, "|");
    let _ = writeln!(text, "[End]");

    // line check
    for (index, line) in out.lines().enumerate() {
        if !line.is_ascii() {
            fail!(
                "line {} of the IBIS file of {buffer} is not ASCII: {line}",
                index + 1
            );
        }
        if line.len() > MAX_LINE {
            fail!(
                "line {} of the IBIS file of {buffer} has {} characters, more than {MAX_LINE}: {line}",
                index + 1,
                line.len()
            );
        }
    }
    Ok(out)
}

fn write_table(text: &mut String, keyword: &str, abscissa: &str, quantity: &str, table: &Table) {
    if !keyword.is_empty() {
        let _ = writeln!(text, "{keyword}");
    }
    let typ = format!("{quantity}(typ)");
    let min = format!("{quantity}(min)");
    let max = format!("{quantity}(max)");
    let _ = writeln!(text, "|{abscissa:>13} {typ:>14} {min:>7} {max:>7}");
    for (&x, &y) in table.x.iter().zip(&table.y) {
        let _ = writeln!(
            text,
            "{:>14} {:>14} {:>7} {:>7}",
            number_text(x),
            number_text(y),
            "NA",
            "NA"
        );
    }
}

struct Section {
    /// lower case, with '_' read as a space
    keyword: String,
    argument: String,
    line: usize,
    /// comment-free lines up to the next keyword
    body: Vec<(usize, String)>,
}

struct Parsed {
    /// comment lines ahead of the first keyword
    comments: Vec<(usize, String)>,
    sections: Vec<Section>,
}

fn normalize(keyword: &str) -> String {
    keyword
        .replace('_', " ")
        .split_whitespace()
        .collect::<Vec<_>>()
        .join(" ")
        .to_lowercase()
}

fn strip_comment(text: &str, comment: char) -> &str {
    text.split(comment).next().unwrap_or("")
}

fn lex(text: &str) -> Result<Parsed> {
    let mut comment = '|';
    let mut comments = Vec::new();
    let mut sections: Vec<Section> = Vec::new();
    let mut ended = false;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();

        // keyword lines
        if let Some(inner) = trimmed.strip_prefix('[') {
            let Some(close) = inner.find(']') else {
                fail!("line {line}: keyword without a closing bracket: {trimmed}");
            };
            let keyword = normalize(&inner[..close]);
            let rest = &inner[close + 1..];
            let argument = if keyword == "comment char" {
                let token = rest.split_whitespace().next().unwrap_or("");
                let mut characters = token.chars();
                match (characters.next(), characters.as_str()) {
                    (Some(character), "_char") => comment = character,
                    _ => fail!("line {line}: [Comment Char] '{token}' is not of the form |_char"),
                }
                String::new()
            } else {
                strip_comment(rest, comment).trim().to_string()
            };
            let done = keyword == "end";
            sections.push(Section {
                keyword,
                argument,
                line,
                body: Vec::new(),
            });
            if done {
                ended = true;
                break;
            }
            continue;
        }

        // comments and data
        if sections.is_empty()
            && let Some(text) = trimmed.strip_prefix(comment)
        {
            comments.push((line, text.trim().to_string()));
            continue;
        }
        let content = strip_comment(trimmed, comment).trim();
        if content.is_empty() {
            continue;
        }
        match sections.last_mut() {
            Some(section) => section.body.push((line, content.to_string())),
            None => fail!("line {line}: text ahead of [IBIS Ver]: {content}"),
        }
    }

    if !ended {
        fail!("the IBIS file ends without [End], so it may be truncated");
    }
    Ok(Parsed { comments, sections })
}

fn header_comments(comments: &[(usize, String)]) -> Result<Header> {
    let mut fields: Vec<(String, usize, String)> = Vec::new();
    let mut lines = comments.iter();
    while let Some((line, text)) = lines.next() {
        let Some((key, value)) = text.split_once(':') else {
            continue;
        };
        let key = key.split_whitespace().collect::<Vec<_>>().join(" ").to_lowercase();
        let mut value = value.trim().to_string();
        if key == "netlist sha256" && value.is_empty() {
            value = lines
                .next()
                .map(|(_, next)| next.trim().to_string())
                .unwrap_or_default();
        }
        if fields.iter().any(|(known, _, _)| *known == key) {
            fail!("line {line}: the file header states '{key}' twice");
        }
        fields.push((key, *line, value));
    }

    let field = |key: &str| -> Result<(usize, String)> {
        match fields.iter().find(|(known, _, _)| known == key) {
            Some((_, line, value)) if !value.is_empty() => Ok((*line, value.clone())),
            Some((_, line, _)) => {
                fail!("line {line}: the '{key}:' line of the file header is empty")
            }
            None => fail!("the file header has no '{key}:' line"),
        }
    };
    let quantity = |key: &str, unit: &str| -> Result<f64> {
        let (line, value) = field(key)?;
        let tokens: Vec<&str> = value.split_whitespace().collect();
        match tokens.as_slice() {
            [amount, stated] if *stated == unit => match amount.parse::<f64>() {
                Ok(amount) if amount.is_finite() => Ok(amount),
                _ => fail!("line {line}: '{amount}' is not a number"),
            },
            _ => fail!("line {line}: '{key}: {value}' is not a number in {unit}"),
        }
    };

    let (line, units) = field("units")?;
    if !units.split(',').map(str::trim).eq(UNITS.split(", ")) {
        fail!("line {line}: the file's units are '{units}', padtab reads '{UNITS}'");
    }
    let (line, netlist_sha256) = field("netlist sha256")?;
    if netlist_sha256.len() != 64 || !netlist_sha256.chars().all(|c| c.is_ascii_hexdigit()) {
        fail!("line {line}: netlist hash '{netlist_sha256}' is not a SHA-256");
    }
    Ok(Header {
        buffer: field("buffer")?.1,
        corner: field("corner")?.1,
        process: field("process")?.1,
        temp: quantity("temperature", "C")?,
        vddq: quantity("vddq", "V")?,
        netlist_sha256,
        ngspice_version: field("ngspice")?.1,
        extrapolated: false,
    })
}

fn find<'a>(sections: &'a [Section], keyword: &str) -> impl Iterator<Item = &'a Section> {
    let keyword = normalize(keyword.trim_matches(|c| c == '[' || c == ']'));
    sections
        .iter()
        .filter(move |section| section.keyword == keyword)
}

fn unique<'a>(sections: &'a [Section], keyword: &str, scope: &str) -> Result<&'a Section> {
    let mut found = find(sections, keyword);
    match (found.next(), found.next()) {
        (Some(section), None) => Ok(section),
        (None, _) => fail!("{scope} has no {keyword}"),
        (Some(_), Some(second)) => fail!("line {}: {scope} has a second {keyword}", second.line),
    }
}

/// reads an IBIS number with optional scale suffix (T G M k m u n p f) and unit letters
fn parse_number(token: &str) -> Option<f64> {
    let bytes = token.as_bytes();
    let digits_in = |from: usize| {
        bytes[from..]
            .iter()
            .take_while(|b| b.is_ascii_digit())
            .count()
    };

    let mut end = usize::from(matches!(bytes.first(), Some(b'+' | b'-')));
    let mut digits = digits_in(end);
    end += digits;
    if bytes.get(end) == Some(&b'.') {
        let fraction = digits_in(end + 1);
        digits += fraction;
        end += 1 + fraction;
    }
    if digits == 0 {
        return None;
    }
    if matches!(bytes.get(end), Some(b'e' | b'E')) {
        let signed = usize::from(matches!(bytes.get(end + 1), Some(b'+' | b'-')));
        let exponent = digits_in(end + 1 + signed);
        if exponent > 0 {
            end += 1 + signed + exponent;
        }
    }

    let mantissa: f64 = token[..end].parse().ok()?;
    let rest = &token[end..];
    let scale = match rest.chars().next() {
        Some('T') => 1e12,
        Some('G') => 1e9,
        Some('M') => 1e6,
        Some('k') => 1e3,
        Some('m') => 1e-3,
        Some('u') => 1e-6,
        Some('n') => 1e-9,
        Some('p') => 1e-12,
        Some('f') => 1e-15,
        _ => 1.0,
    };
    let unit = if scale == 1.0 { rest } else { &rest[1..] };
    if !unit.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let value = mantissa * scale;
    value.is_finite().then_some(value)
}

fn number(token: &str, line: usize) -> Result<f64> {
    match parse_number(token) {
        Some(value) => Ok(value),
        None => fail!("line {line}: '{token}' is not a number"),
    }
}

fn number_or_na(token: &str, line: usize) -> Result<Option<f64>> {
    if token.eq_ignore_ascii_case("NA") {
        Ok(None)
    } else {
        number(token, line).map(Some)
    }
}

/// typ of a typ, min, max triple; min and max may be NA
fn typ_value(tokens: &[&str], line: usize, what: &str) -> Result<f64> {
    let [typ, min, max] = tokens else {
        fail!(
            "line {line}: {what} has {} values, expected typ, min and max",
            tokens.len()
        );
    };
    number_or_na(min, line)?;
    number_or_na(max, line)?;
    number(typ, line)
}

/// splits "name = value ..." or "name value ..." into the lower-case name and the values
fn assignment(text: &str) -> (String, Vec<&str>) {
    let mut tokens = text
        .split(|c: char| c.is_whitespace() || c == '=')
        .filter(|token| !token.is_empty());
    let name = tokens.next().unwrap_or("").to_lowercase();
    (name, tokens.collect())
}

fn single_value(values: &[&str], line: usize, name: &str) -> Result<f64> {
    match values {
        [value] => number(value, line),
        _ => fail!("line {line}: {name} needs one value"),
    }
}

fn table_rows(rows: &[(usize, &str)], name: &str, line: usize) -> Result<Table> {
    let mut x = Vec::new();
    let mut y = Vec::new();
    for &(row, text) in rows {
        let tokens: Vec<&str> = text.split_whitespace().collect();
        if tokens.len() != 4 {
            fail!(
                "line {row}: a {name} row has {} columns, expected 4: {text}",
                tokens.len()
            );
        }
        x.push(number(tokens[0], row)?);
        y.push(number(tokens[1], row)?);
        number_or_na(tokens[2], row)?;
        number_or_na(tokens[3], row)?;
    }
    if x.is_empty() {
        fail!("line {line}: {name} has no rows");
    }
    Table::new(x, y).map_err(|error| Error(format!("line {line}: {name}: {error}")))
}

fn table(section: &Section, name: &str) -> Result<Table> {
    let rows: Vec<(usize, &str)> = section
        .body
        .iter()
        .map(|(line, text)| (*line, text.as_str()))
        .collect();
    table_rows(&rows, name, section.line)
}

fn read_package(section: &Section) -> Result<()> {
    let mut seen = Vec::new();
    for (line, text) in &section.body {
        let (name, values) = assignment(text);
        if !matches!(name.as_str(), "r_pkg" | "l_pkg" | "c_pkg") {
            continue;
        }
        if typ_value(&values, *line, &name)? != 0.0 {
            fail!("line {line}: {name} is not 0, and padtab models no package");
        }
        seen.push(name);
    }
    for name in ["r_pkg", "l_pkg", "c_pkg"] {
        if !seen.iter().any(|known| known == name) {
            fail!("line {}: [Package] has no {name}", section.line);
        }
    }
    Ok(())
}

fn read_ramp(section: &Section) -> Result<Ramp> {
    let mut rise = None;
    let mut fall = None;
    // IBIS takes R_load as 50 ohm when the subparameter is absent
    let mut r_load = 50.0;
    for (line, text) in &section.body {
        let (name, values) = assignment(text);
        match name.as_str() {
            "dv/dt_r" | "dv/dt_f" => {
                let [typ, min, max] = values.as_slice() else {
                    fail!(
                        "line {line}: {name} has {} values, expected typ, min and max",
                        values.len()
                    );
                };
                for corner in [min, max] {
                    if !corner.eq_ignore_ascii_case("NA") {
                        ratio(corner, *line)?;
                    }
                }
                let slope = Some(ratio(typ, *line)?);
                if name == "dv/dt_r" {
                    rise = slope
                } else {
                    fall = slope
                }
            }
            "r_load" => r_load = single_value(&values, *line, "R_load")?,
            _ => fail!("line {line}: [Ramp] row not understood: {text}"),
        }
    }
    let (Some((dv_rise, dt_rise)), Some((dv_fall, dt_fall))) = (rise, fall) else {
        fail!("line {}: [Ramp] needs dV/dt_r and dV/dt_f", section.line);
    };
    if r_load <= 0.0 {
        fail!("line {}: [Ramp] R_load is {r_load}", section.line);
    }
    Ok(Ramp {
        dv_rise,
        dt_rise,
        dv_fall,
        dt_fall,
        r_load,
    })
}

fn ratio(token: &str, line: usize) -> Result<(f64, f64)> {
    let Some((dv, dt)) = token.split_once('/') else {
        fail!("line {line}: '{token}' is not of the form dV/dt");
    };
    let (dv, dt) = (number(dv, line)?, number(dt, line)?);
    if dt <= 0.0 {
        fail!("line {line}: '{token}' has a time that is not positive");
    }
    Ok((dv, dt))
}

struct Waveform {
    direction: Direction,
    line: usize,
    r_fixture: f64,
    v_fixture: f64,
    voltage: Table,
}

fn read_waveform(section: &Section, direction: Direction) -> Result<Waveform> {
    let name = keyword(direction);
    let mut r_fixture = None;
    let mut v_fixture = None;
    let mut rows = Vec::new();
    for (line, text) in &section.body {
        let (parameter, values) = assignment(text);
        match parameter.as_str() {
            "r_fixture" => r_fixture = Some(single_value(&values, *line, "R_fixture")?),
            "v_fixture" => v_fixture = Some(single_value(&values, *line, "V_fixture")?),
            "v_fixture_min" | "v_fixture_max" => {
                if values.len() != 1 {
                    fail!("line {line}: {parameter} needs one value");
                }
                number_or_na(values[0], *line)?;
            }
            "l_fixture" | "c_fixture" | "r_dut" | "l_dut" | "c_dut" => {
                if single_value(&values, *line, &parameter)? != 0.0 {
                    fail!(
                        "line {line}: {parameter} is not 0, and padtab reads resistive fixtures only"
                    );
                }
            }
            _ => rows.push((*line, text.as_str())),
        }
    }
    let Some(r_fixture) = r_fixture else {
        fail!("line {}: {name} has no R_fixture", section.line);
    };
    let Some(v_fixture) = v_fixture else {
        fail!("line {}: {name} has no V_fixture", section.line);
    };
    if r_fixture <= 0.0 {
        fail!("line {}: {name} has R_fixture {r_fixture}", section.line);
    }
    let voltage = table_rows(&rows, name, section.line)?;
    Ok(Waveform {
        direction,
        line: section.line,
        r_fixture,
        v_fixture,
        voltage,
    })
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * a.abs().max(b.abs())
}

fn read_model(header: Header, model: &Section, sections: &[Section]) -> Result<Model> {
    let buffer = header.buffer.clone();
    let scope = format!("[Model] {buffer}");

    // subparameters
    let mut model_type = None;
    let mut c_comp = None;
    let mut c_comp_pullup = None;
    let mut c_comp_pulldown = None;
    for (line, text) in &model.body {
        let (name, values) = assignment(text);
        match name.as_str() {
            "model_type" => model_type = values.first().map(|value| value.to_lowercase()),
            "c_comp" => c_comp = Some(typ_value(&values, *line, "C_comp")?),
            "c_comp_pullup" => c_comp_pullup = Some(typ_value(&values, *line, "C_comp_pullup")?),
            "c_comp_pulldown" => {
                c_comp_pulldown = Some(typ_value(&values, *line, "C_comp_pulldown")?)
            }
            "c_comp_power_clamp" | "c_comp_gnd_clamp"
                if typ_value(&values, *line, &name)? != 0.0 =>
            {
                fail!(
                    "line {line}: {name} is not 0, and padtab splits C_comp by pullup and pulldown only"
                );
            }
            _ => {}
        }
    }
    match model_type.as_deref() {
        Some("3-state" | "i/o" | "output") => {}
        Some(other) => fail!(
            "line {}: Model_type {other} of {scope} is not a push-pull output",
            model.line
        ),
        None => fail!("line {}: {scope} has no Model_type", model.line),
    }
    let (Some(c_comp_pullup), Some(c_comp_pulldown)) = (c_comp_pullup, c_comp_pulldown) else {
        fail!(
            "line {}: {scope} needs C_comp_pullup and C_comp_pulldown",
            model.line
        );
    };
    if let Some(c_comp) = c_comp
        && (c_comp - c_comp_pullup - c_comp_pulldown).abs() > 1e-5 * c_comp.abs()
    {
        fail!(
            "line {}: C_comp of {scope} is not C_comp_pullup + C_comp_pulldown",
            model.line
        );
    }

    // keywords of the model
    let mut pulldown = None;
    let mut pullup = None;
    let mut gnd_clamp = None;
    let mut power_clamp = None;
    let mut ramp = None;
    let mut voltage_range = None;
    let mut rising = Vec::new();
    let mut falling = Vec::new();
    let mut waiting: Option<Waveform> = None;
    for section in sections {
        let keyword = section.keyword.as_str();
        let line = section.line;
        if keyword != "composite current"
            && let Some(waveform) = waiting.take()
        {
            fail!(
                "line {}: {} has no [Composite Current] after it",
                waveform.line,
                self::keyword(waveform.direction)
            );
        }
        let set = |slot: &mut Option<Table>, name: &str| -> Result<()> {
            if slot.is_some() {
                fail!("line {line}: {scope} has a second {name}");
            }
            *slot = Some(table(section, name)?);
            Ok(())
        };
        let argument: Vec<&str> = section.argument.split_whitespace().collect();
        match keyword {
            "pulldown" => set(&mut pulldown, "[Pulldown]")?,
            "pullup" => set(&mut pullup, "[Pullup]")?,
            "gnd clamp" => set(&mut gnd_clamp, "[GND Clamp]")?,
            "power clamp" => set(&mut power_clamp, "[POWER Clamp]")?,
            "ramp" => {
                if ramp.is_some() {
                    fail!("line {line}: {scope} has a second [Ramp]");
                }
                ramp = Some(read_ramp(section)?);
            }
            "rising waveform" => waiting = Some(read_waveform(section, Direction::Rising)?),
            "falling waveform" => waiting = Some(read_waveform(section, Direction::Falling)?),
            "composite current" => {
                let Some(waveform) = waiting.take() else {
                    fail!("line {line}: [Composite Current] does not follow a waveform table");
                };
                let edge = EdgeTable {
                    r_fixture: waveform.r_fixture,
                    v_fixture: waveform.v_fixture,
                    voltage: waveform.voltage,
                    current: table(section, "[Composite Current]")?,
                };
                match waveform.direction {
                    Direction::Rising => rising.push(edge),
                    Direction::Falling => falling.push(edge),
                }
            }
            "voltage range" => voltage_range = Some(typ_value(&argument, line, "[Voltage Range]")?),
            "temperature range" => {
                let temp = typ_value(&argument, line, "[Temperature Range]")?;
                if !close(temp, header.temp) {
                    fail!(
                        "line {line}: [Temperature Range] {temp} differs from the header's {} C",
                        header.temp
                    );
                }
            }
            "pullup reference" | "power clamp reference" => {
                let reference = typ_value(&argument, line, keyword)?;
                if !close(reference, header.vddq) {
                    fail!(
                        "line {line}: [{keyword}] {reference} differs from VDDQ {} V",
                        header.vddq
                    );
                }
            }
            "pulldown reference" | "gnd clamp reference"
                if typ_value(&argument, line, keyword)? != 0.0 =>
            {
                fail!("line {line}: [{keyword}] is not 0 V");
            }
            _ if UNSUPPORTED.contains(&keyword) => {
                fail!("line {line}: padtab does not read [{keyword}] in {scope}");
            }
            _ => {}
        }
    }
    if let Some(waveform) = waiting {
        fail!(
            "line {}: {} has no [Composite Current] after it",
            waveform.line,
            keyword(waveform.direction)
        );
    }

    // required parts
    let required = |slot: Option<Table>, name: &str| -> Result<Table> {
        match slot {
            Some(table) => Ok(table),
            None => fail!("{scope} has no {name}"),
        }
    };
    let Some(voltage_range) = voltage_range else {
        fail!("{scope} has no [Voltage Range]");
    };
    if !close(voltage_range, header.vddq) {
        fail!(
            "[Voltage Range] {voltage_range} of {scope} differs from the header's VDDQ {} V",
            header.vddq
        );
    }
    let Some(ramp) = ramp else {
        fail!("{scope} has no [Ramp]");
    };
    for (direction, edges) in [(Direction::Rising, &rising), (Direction::Falling, &falling)] {
        if edges.len() < 2 {
            fail!(
                "{scope} has {} {} tables, at least two are needed",
                edges.len(),
                keyword(direction)
            );
        }
    }

    Ok(Model {
        header,
        pulldown: required(pulldown, "[Pulldown]")?,
        pullup: required(pullup, "[Pullup]")?,
        gnd_clamp: required(gnd_clamp, "[GND Clamp]")?,
        power_clamp: required(power_clamp, "[POWER Clamp]")?,
        c_comp_pullup,
        c_comp_pulldown,
        ramp,
        rising,
        falling,
    })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    const SHA: &str = "5f0c9a4b7d21e8836ab19c0e4f7d2a6b3c8e1f09a7b6c5d4e3f2a1b0c9d8e7f6";

    fn grid(start: f64, end: f64, count: usize) -> Vec<f64> {
        (0..count)
            .map(|k| start + (end - start) * k as f64 / (count - 1) as f64)
            .collect()
    }

    fn tabulate(x: Vec<f64>, f: impl Fn(f64) -> f64) -> Table {
        let y = x.iter().map(|&v| f(v)).collect();
        Table::new(x, y).unwrap()
    }

    /// forward current of a clamp diode: 0.5 A at 1.8 V, under a microamp at 0.3 V
    fn diode(forward: f64) -> f64 {
        0.5 * (((forward - 1.8) / 0.09).exp() - (-1.8_f64 / 0.09).exp())
    }

    fn header(temp: f64) -> Header {
        Header {
            buffer: "buf_svt".into(),
            corner: "tt_025C".into(),
            process: "tt".into(),
            temp,
            vddq: 1.8,
            netlist_sha256: SHA.into(),
            ngspice_version: "ngspice-42".into(),
            extrapolated: !(-40.0..=125.0).contains(&temp),
        }
    }

    fn edge(v_fixture: f64, start: f64, end: f64, tau: f64, supply: f64) -> EdgeTable {
        let time = grid(0.0, 4e-9, 4001);
        let voltage = tabulate(time.clone(), |t| {
            if t < 1e-10 {
                start
            } else {
                start + (end - start) * (1.0 - (-(t - 1e-10) / tau).exp())
            }
        });
        let current = tabulate(time, |t| {
            supply * (1.0 - (-t / tau).exp()) + 5e-3 * (-((t - 3e-10) / 1e-10).powi(2)).exp()
        });
        EdgeTable {
            r_fixture: 50.0,
            v_fixture,
            voltage,
            current,
        }
    }

    pub(crate) fn model(temp: f64) -> Model {
        Model {
            header: header(temp),
            pulldown: tabulate(grid(-1.8, 3.6, 5401), |v| v / 40.0),
            pullup: tabulate(grid(-1.8, 3.6, 5401), |v| -v / 40.0),
            gnd_clamp: tabulate(grid(-1.8, 1.8, 3601), |v| -diode(-v)),
            power_clamp: tabulate(grid(-1.8, 0.0, 1801), |v| diode(-v)),
            c_comp_pullup: 1.1e-12,
            c_comp_pulldown: 1.9e-12,
            ramp: Ramp {
                dv_rise: 0.6,
                dt_rise: 0.25e-9,
                dv_fall: 0.6,
                dt_fall: 0.22e-9,
                r_load: 50.0,
            },
            rising: vec![
                edge(0.0, 0.0, 1.0, 1.5e-10, 0.02),
                edge(1.8, 0.8, 1.8, 1.4e-10, 0.004),
            ],
            falling: vec![
                edge(0.0, 1.0, 0.0, 1.3e-10, -0.001),
                edge(1.8, 1.8, 0.8, 1.2e-10, -0.018),
            ],
        }
    }

    /// a straight line plus a zigzag of the given height through `corners` corners
    fn zigzag(
        start: f64,
        end: f64,
        corners: usize,
        height: f64,
        line: impl Fn(f64) -> f64,
    ) -> Table {
        let samples = 5;
        let step = (end - start) / (corners - 1) as f64;
        let mut x = Vec::new();
        let mut y = Vec::new();
        for segment in 0..corners - 1 {
            for k in 0..samples {
                let fraction = k as f64 / samples as f64;
                let (low, high) = ((segment % 2) as f64, ((segment + 1) % 2) as f64);
                let position = start + step * (segment as f64 + fraction);
                x.push(position);
                y.push(line(position) + height * (low + (high - low) * fraction));
            }
        }
        x.push(end);
        y.push(line(end) + height * ((corners - 1) % 2) as f64);
        Table::new(x, y).unwrap()
    }

    fn assert_close_tables(read: &Table, written: &Table, what: &str) {
        assert_eq!(read.len(), written.len(), "{what}");
        for (a, b) in read
            .x
            .iter()
            .chain(&read.y)
            .zip(written.x.iter().chain(&written.y))
        {
            assert!(
                close(*a, *b) || (*a == 0.0 && *b == 0.0),
                "{what}: {a} against {b}"
            );
        }
    }

    /// the text with the lines from `keyword` up to the next keyword line left out
    fn without_section(text: &str, keyword: &str) -> String {
        let mut out = String::new();
        let mut skipping = false;
        for line in text.lines() {
            if line.starts_with('[') {
                skipping = line.starts_with(keyword);
            }
            if !skipping {
                out.push_str(line);
                out.push('\n');
            }
        }
        out
    }

    #[test]
    fn a_left_out_model_gives_its_reason_in_folded_notes() {
        let reason = format!("figure not met: {}", "I(VDDQ) on the open line misses by 9.99 % ".repeat(4));
        let lines = left_out_note(&reason).unwrap();
        assert!(lines.len() > 2 && lines.iter().all(|line| line.len() <= MAX_LINE), "{lines:?}");
        assert!(lines[1..].iter().all(|line| line.starts_with("  ") && !line.starts_with("   ")), "{lines:?}");
        let folded = lines.iter().map(|line| line.trim()).collect::<Vec<_>>().join(" ");
        assert!(folded.starts_with("This model is left out of the project's models"), "{folded}");
        assert!(folded.ends_with(reason.trim_end()), "{folded}");
        assert!(left_out_note(&"x".repeat(MAX_LINE - 2)).is_ok());
        assert!(left_out_note(&"x".repeat(MAX_LINE - 1)).is_err());
        assert!(left_out_note("misses by 5 \u{b5}A").is_err());

        // a reason whose words a reader would take for a keyword or a comment at a line's start
        let model = model(25.0);
        let plain = write(&model, &Budgets::DEFAULT).unwrap();
        let keyword = format!("{} [Pullup] | [Composite Current] misses", "x".repeat(60));
        for reason in [reason.as_str(), keyword.as_str()] {
            let marked = write_marked(&model, &Budgets::DEFAULT, Some(reason)).unwrap();
            let first = &left_out_note(reason).unwrap()[0];
            assert!(marked.contains(first.as_str()) && !plain.contains(first.as_str()));
            assert_eq!(read(&marked).unwrap(), read(&plain).unwrap(), "{reason}");
        }
    }

    #[test]
    fn the_notes_give_d_and_the_shortest_period_in_ps() {
        // by hand: half of 635 ps is 317.5 ps
        let note = period_note(635e-12).join("\n");
        assert!(note.contains("is 635.0 ps"), "{note}");
        assert!(note.contains("down to 0.5 D, 317.5 ps"), "{note}");
        let text = write(&model(25.0), &Budgets::DEFAULT).unwrap();
        let notes = text.split("[Notes]").nth(1).unwrap().split("[Disclaimer]").next().unwrap();
        assert!(notes.contains("The model is\nmeant for periods down to 0.5 D"), "{notes}");
        assert!(notes.contains("a 50 ps ramp with corners rounded over 5 ps"), "{notes}");
        assert!(notes.contains("shown within\n5 % on the bench's loads only, on trains of 8 edges"), "{notes}");
        assert!(notes.contains("on a 0.5 D train of 64 edges, with the playback at a maximum step of\n1 ps"), "{notes}");
        assert!(notes.contains("left open into 10 pF, fails that bound."), "{notes}");
        assert!(text.lines().all(|line| line.len() <= 80));
    }

    #[test]
    fn write_then_read_gives_the_picked_tables() {
        let dense = model(25.0);
        let reduced = reduce(&dense, &Budgets::DEFAULT).unwrap();
        let text = write(&dense, &Budgets::DEFAULT).unwrap();
        let note = period_note(crate::measure::duration(&reduced).unwrap());
        assert_eq!(text, render(&reduced, &note).unwrap());
        assert_eq!(text, write(&dense, &Budgets::DEFAULT).unwrap());
        let read = read(&text).unwrap();

        assert_eq!(read.header, dense.header);
        for (name, read_table, written, dense_table) in [
            (
                "pulldown",
                &read.pulldown,
                &reduced.pulldown,
                &dense.pulldown,
            ),
            ("pullup", &read.pullup, &reduced.pullup, &dense.pullup),
            (
                "gnd clamp",
                &read.gnd_clamp,
                &reduced.gnd_clamp,
                &dense.gnd_clamp,
            ),
            (
                "power clamp",
                &read.power_clamp,
                &reduced.power_clamp,
                &dense.power_clamp,
            ),
        ] {
            assert_close_tables(read_table, written, name);
            assert!(written.len() <= 100, "{name}");

            // every written row is a dense point
            for (&x, &y) in written.x.iter().zip(&written.y) {
                let k = dense_table.x.iter().position(|&v| close(v, x)).unwrap();
                assert!(
                    close(dense_table.y[k], y) || y.abs() < 1e-30,
                    "{name} at {x}"
                );
            }
        }
        assert_eq!(read.pulldown.len(), 2);

        for direction in [Direction::Rising, Direction::Falling] {
            assert_eq!(read.edges(direction).len(), 2);
            for (read_edge, written) in read.edges(direction).iter().zip(reduced.edges(direction)) {
                assert_eq!(read_edge.r_fixture, written.r_fixture);
                assert_eq!(read_edge.v_fixture, written.v_fixture);
                assert_close_tables(&read_edge.voltage, &written.voltage, "voltage");
                assert_close_tables(&read_edge.current, &written.current, "current");
                assert!(written.voltage.len() > 10 && written.voltage.len() <= 1000);
            }
        }
        assert!(close(read.c_comp_pullup, 1.1e-12));
        assert!(close(read.c_comp_pulldown, 1.9e-12));
        assert!(text.contains("C_comp          3.000000e-12"));
        assert!(close(read.ramp.dv_rise, 0.6) && close(read.ramp.dt_rise, 0.25e-9));
        assert!(close(read.ramp.dv_fall, 0.6) && close(read.ramp.dt_fall, 0.22e-9));
        assert!(close(read.ramp.r_load, 50.0));
        assert!(text.contains("[File Name]     buf_svt.ibs"));
    }

    #[test]
    fn written_model_meets_the_budgets() {
        let dense = model(25.0);
        let written = read(&write(&dense, &Budgets::DEFAULT).unwrap()).unwrap();
        let errors = interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap();
        assert!(errors.iv_amps <= 1e-4, "{errors:?}");
        assert!(errors.waveform_share <= 5e-4, "{errors:?}");
        assert!(errors.composite_share <= 2e-3, "{errors:?}");
        assert!(
            errors.waveform_share > 0.0 && errors.composite_share > 0.0,
            "{errors:?}"
        );
    }

    #[test]
    fn file_name_is_lower_case() {
        let mut dense = model(25.0);
        dense.header.buffer = "Buf_SVT".into();
        let text = write(&dense, &Budgets::DEFAULT).unwrap();
        assert!(text.contains("[File Name]     buf_svt.ibs"));
        assert!(text.contains("[Model]         Buf_SVT"));
        assert_eq!(read(&text).unwrap().header.buffer, "Buf_SVT");
    }

    #[test]
    fn line_of_81_characters_fails() {
        // "| ngspice: " takes 11 characters
        let mut dense = model(25.0);
        dense.header.ngspice_version = "n".repeat(69);
        let text = write(&dense, &Budgets::DEFAULT).unwrap();
        assert_eq!(text.lines().map(str::len).max(), Some(80));
        assert_eq!(read(&text).unwrap().header.ngspice_version, "n".repeat(69));

        dense.header.ngspice_version = "n".repeat(70);
        let message = write(&dense, &Budgets::DEFAULT).unwrap_err().0;
        assert!(message.contains("line 10"), "{message}");
        assert!(message.contains("81 characters"), "{message}");
        assert!(message.contains("| ngspice: nnn"), "{message}");
    }

    #[test]
    fn buffer_name_of_41_characters_fails() {
        let mut dense = model(25.0);
        dense.header.buffer = "b".repeat(40);
        let read_back = read(&write(&dense, &Budgets::DEFAULT).unwrap()).unwrap();
        assert_eq!(read_back.header.buffer, "b".repeat(40));

        dense.header.buffer = "b".repeat(41);
        assert!(write(&dense, &Budgets::DEFAULT).is_err());
        dense.header.buffer = "buf svt".into();
        assert!(write(&dense, &Budgets::DEFAULT).is_err());
    }

    #[test]
    fn iv_table_of_101_rows_fails() {
        let mut dense = model(25.0);
        dense.pulldown = zigzag(0.0, 1.8, 100, 1e-3, |v| v / 40.0);
        let reduced = reduce(&dense, &Budgets::DEFAULT).unwrap();
        assert_eq!(reduced.pulldown.len(), 100);
        let read_back = read(&render(&reduced, &[]).unwrap()).unwrap();
        assert_eq!(read_back.pulldown.len(), 100);

        dense.pulldown = zigzag(0.0, 1.8, 101, 1e-3, |v| v / 40.0);
        let message = write(&dense, &Budgets::DEFAULT).unwrap_err().0;
        assert!(message.contains("[Pulldown] of buf_svt"), "{message}");
        assert!(message.contains("101 rows"), "{message}");
        assert!(message.contains("limit of 100"), "{message}");
    }

    #[test]
    fn waveform_of_1001_rows_fails() {
        let mut dense = model(25.0);
        dense.rising[0].voltage = zigzag(0.0, 4e-9, 1000, 0.01, |t| t / 4e-9);
        let reduced = reduce(&dense, &Budgets::DEFAULT).unwrap();
        assert_eq!(reduced.rising[0].voltage.len(), 1000);
        assert_eq!(
            read(&render(&reduced, &[]).unwrap()).unwrap().rising[0]
                .voltage
                .len(),
            1000
        );

        dense.rising[0].voltage = zigzag(0.0, 4e-9, 1001, 0.01, |t| t / 4e-9);
        let message = write(&dense, &Budgets::DEFAULT).unwrap_err().0;
        assert!(
            message.contains("[Rising Waveform] 1 of buf_svt"),
            "{message}"
        );
        assert!(message.contains("1001 rows"), "{message}");
        assert!(message.contains("limit of 1000"), "{message}");
    }

    #[test]
    fn composite_current_of_1001_rows_fails() {
        let mut dense = model(25.0);
        dense.falling[1].current = zigzag(0.0, 4e-9, 1000, 1e-3, |_| -0.018);
        assert_eq!(
            reduce(&dense, &Budgets::DEFAULT).unwrap().falling[1]
                .current
                .len(),
            1000
        );

        dense.falling[1].current = zigzag(0.0, 4e-9, 1001, 1e-3, |_| -0.018);
        let message = write(&dense, &Budgets::DEFAULT).unwrap_err().0;
        assert!(
            message.contains("[Composite Current] after [Falling Waveform] 2"),
            "{message}"
        );
        assert!(message.contains("1001 rows"), "{message}");
    }

    #[test]
    fn steep_power_clamp_is_not_two_rows() {
        let dense = model(25.0);
        let written = read(&write(&dense, &Budgets::DEFAULT).unwrap()).unwrap();
        let clamp = &dense.power_clamp;

        // V(PAD) = 3.6 V and 2.1 V are VDDQ - V(PAD) = -1.8 V and -0.3 V
        assert!((clamp.first() - 0.5).abs() < 1e-3);
        let k = clamp
            .x
            .iter()
            .position(|&x| (x + 0.3).abs() < 1e-9)
            .unwrap();
        let (x, y) = (clamp.x[k], clamp.y[k]);
        assert!(y.abs() < 1e-6);
        let bound = 1e-4_f64.max(0.01 * y.abs());

        let two_rows =
            Table::new(vec![clamp.x[0], 0.0], vec![clamp.first(), clamp.last()]).unwrap();
        assert!((two_rows.eval(x) - y).abs() > 100.0 * bound);

        assert!(written.power_clamp.len() > 2);
        assert!((written.power_clamp.eval(x) - y).abs() <= bound);
        for (&x, &y) in clamp.x.iter().zip(&clamp.y) {
            let bound = if (0.0..=1.8).contains(&x) {
                1e-4
            } else {
                1e-4_f64.max(0.01 * y.abs())
            };
            assert!((written.power_clamp.eval(x) - y).abs() <= bound, "at {x}");
        }
    }

    #[test]
    fn units_and_corner_are_in_the_file() {
        let text = write(&model(25.0), &Budgets::DEFAULT).unwrap();
        assert!(text.starts_with("| IBIS model written by padtab\n| units: V, A, s, F, ohm\n"));
        assert!(
            text.contains("| corner: tt_025C\n| process: tt\n| temperature: 25 C\n| vddq: 1.8 V\n")
        );
        assert!(text.contains(SHA));
        let header = read(&text).unwrap().header;
        assert_eq!(header, model(25.0).header);

        let missing_units = text.replace("| units: V, A, s, F, ohm\n", "");
        assert!(read(&missing_units).unwrap_err().0.contains("units"));
        let milliamps = text.replace("| units: V, A, s, F, ohm", "| units: V, mA, s, F, ohm");
        assert!(read(&milliamps).unwrap_err().0.contains("units"));
        let missing_corner = text.replace("| corner: tt_025C\n", "");
        assert!(read(&missing_corner).unwrap_err().0.contains("corner"));
        let garbled_vddq = text.replace("| vddq: 1.8 V", "| vddq: 1.8x V");
        assert!(read(&garbled_vddq).is_err());
        let short_hash = text.replace(SHA, &SHA[1..]);
        assert!(read(&short_hash).is_err());
    }

    #[test]
    fn tabs_in_the_file_header_are_whitespace() {
        let text = write(&model(25.0), &Budgets::DEFAULT).unwrap();
        let units = "| units: V, A, s, F, ohm";
        for tabbed in [
            "| units:\tV, A, s, F, ohm",
            "| units: V,\tA, s, F, ohm",
            "|\tunits:\tV,\tA,\ts,\tF,\tohm\t",
            "| units: V ,A,  s, F,ohm",
        ] {
            let header = read(&text.replace(units, tabbed)).unwrap_or_else(|e| panic!("{tabbed:?}: {e}")).header;
            assert_eq!(header, model(25.0).header, "{tabbed:?}");
        }
        for other in ["| units: V,\tmA, s, F, ohm", "| units: V, A, s, F", "| units: V A, s, F, ohm", "| units: V, A, s, F, ohm,"] {
            let err = read(&text.replace(units, other)).unwrap_err().0;
            assert!(err.contains("units"), "{other:?}: {err}");
        }

        // the other fields
        let tabbed = text
            .replace("| netlist sha256:", "| netlist\tsha256:")
            .replace("| temperature: 25 C", "| temperature:\t25\tC")
            .replace("| corner: tt_025C", "| corner:\ttt_025C\t");
        assert_eq!(read(&tabbed).unwrap().header, model(25.0).header);
    }

    #[test]
    fn extrapolated_temperature_is_noted() {
        for (temp, noted) in [
            (150.0, true),
            (125.5, true),
            (-40.5, true),
            (125.0, false),
            (-40.0, false),
            (25.0, false),
        ] {
            let text = write(&model(temp), &Budgets::DEFAULT).unwrap();
            let notes = text
                .split("[Notes]")
                .nth(1)
                .unwrap()
                .split("[Disclaimer]")
                .next()
                .unwrap();
            assert_eq!(notes.contains(EXTRAPOLATION_NOTE), noted, "{temp} C");
            assert_eq!(
                text.matches(EXTRAPOLATION_NOTE).count(),
                usize::from(noted),
                "{temp} C"
            );
            let header = read(&text).unwrap().header;
            assert_eq!(header.extrapolated, noted, "{temp} C");
            assert_eq!(header.temp, temp);
        }

        let mut unmarked = model(150.0);
        unmarked.header.extrapolated = false;
        assert!(write(&unmarked, &Budgets::DEFAULT).is_err());
        let mut marked = model(25.0);
        marked.header.extrapolated = true;
        assert!(write(&marked, &Budgets::DEFAULT).is_err());

        let text = write(&model(150.0), &Budgets::DEFAULT).unwrap();
        let dropped = text.replace(&format!("{EXTRAPOLATION_NOTE}\n"), "");
        assert!(read(&dropped).is_err());
    }

    #[test]
    fn currents_are_written_in_amperes() {
        let mut dense = model(25.0);
        dense.pulldown = tabulate(grid(-1.8, 3.6, 5401), |v| (v - 3.108) / 40.0);
        let text = write(&dense, &Budgets::DEFAULT).unwrap();
        assert!(text.contains(" 3.600000e+00   1.230000e-02      NA      NA\n"));
        let read_back = read(&text).unwrap();
        assert!((read_back.pulldown.last() - 0.0123).abs() < 1e-9);
        assert!((read_back.pulldown.eval(3.6) - 0.0123).abs() < 1e-9);
    }

    #[test]
    fn garbled_files_fail() {
        let text = write(&model(25.0), &Budgets::DEFAULT).unwrap();

        let row = text
            .lines()
            .skip_while(|line| !line.starts_with("[Pullup]"))
            .nth(2)
            .unwrap();
        let value = row.split_whitespace().nth(1).unwrap();
        let garbled = text.replacen(row, &row.replacen(value, "abc", 1), 1);
        let message = read(&garbled).unwrap_err().0;
        assert!(message.contains("'abc' is not a number"), "{message}");

        let truncated = &text[..text.find("[End]").unwrap()];
        assert!(read(truncated).unwrap_err().0.contains("[End]"));
        let truncated = &text[..text.len() / 2];
        assert!(read(truncated).is_err());

        let message = read(&without_section(&text, "[Pullup]")).unwrap_err().0;
        assert!(message.contains("[Pullup]"), "{message}");
        assert!(read(&without_section(&text, "[Ramp]")).is_err());
        assert!(read(&without_section(&text, "[Package]")).is_err());

        let short_row = text.replacen(row, &row.replacen("NA", "", 1), 1);
        assert!(read(&short_row).unwrap_err().0.contains("columns"));
        let long_row = text.replacen(row, &format!("{row} NA"), 1);
        assert!(read(&long_row).unwrap_err().0.contains("columns"));

        let no_fixture = text.replacen("R_fixture = 5.000000e+01\n", "", 1);
        assert!(read(&no_fixture).unwrap_err().0.contains("R_fixture"));
        let no_voltage = text.replacen("V_fixture = 0.000000e+00\n", "", 1);
        assert!(read(&no_voltage).unwrap_err().0.contains("V_fixture"));

        let no_composite = without_section(&text, "[Composite Current]");
        assert!(
            read(&no_composite)
                .unwrap_err()
                .0
                .contains("[Composite Current]")
        );
    }

    #[test]
    fn a_grid_of_three_fixtures_round_trips_with_its_note() {
        let mut dense = model(25.0);
        dense.rising.insert(1, edge(0.9, 0.4, 1.3, 1.45e-10, 0.012));
        dense.falling.insert(1, edge(0.9, 1.3, 0.4, 1.25e-10, -0.009));
        let text = write(&dense, &Budgets::DEFAULT).unwrap();
        assert!(text.contains("as the two-waveform\nalgorithm does"));
        let back = read(&text).unwrap();
        for direction in [Direction::Rising, Direction::Falling] {
            let v: Vec<f64> = back.edges(direction).iter().map(|e| e.v_fixture).collect();
            assert_eq!(v, [0.0, 0.9, 1.8], "{}", direction.name());
        }
        assert!((back.rising[1].current.eval(1e-9) - dense.rising[1].current.eval(1e-9)).abs() < 1e-5);
    }

    #[test]
    fn one_waveform_per_direction_fails() {
        let mut dense = model(25.0);
        dense.rising.truncate(1);
        assert!(write(&dense, &Budgets::DEFAULT).is_err());

        let text = write(&model(25.0), &Budgets::DEFAULT).unwrap();
        let first = text.find("[Falling Waveform]").unwrap();
        let second = first + 1 + text[first + 1..].find("[Falling Waveform]").unwrap();
        let end = text.find("[End]").unwrap();
        let one_falling = format!("{}{}", &text[..second], &text[end..]);
        let message = read(&one_falling).unwrap_err().0;
        assert!(message.contains("1 [Falling Waveform]"), "{message}");
    }

    #[test]
    fn reasonable_ibis_spelling_is_read() {
        let text = write(&model(25.0), &Budgets::DEFAULT).unwrap();
        let (head, tail) = text.split_at(text.find("[IBIS Ver]").unwrap());
        let tail = tail
            .replace("[Pulldown]", "[PULLDOWN]")
            .replace("[GND Clamp]", "[gnd_clamp]")
            .replace("R_fixture = 5.000000e+01", "R_fixture = 50ohm")
            .replace(
                "[IBIS Ver]      5.0",
                "[IBIS Ver]      5.0\n[Comment Char]  #_char",
            )
            .replace("\n|", "\n#")
            .replace("C_comp_pullup   1.100000e-12", "C_comp_pullup   1.1pF");
        assert!(!tail.contains("\n|") && tail.contains("\n#"));
        let respelled = format!("{head}{tail}");
        let read_back = read(&respelled).unwrap();
        let original = read(&text).unwrap();
        assert_eq!(read_back.pulldown, original.pulldown);
        assert_eq!(read_back.gnd_clamp, original.gnd_clamp);
        assert_eq!(read_back.rising[0].r_fixture, 50.0);
        assert!(close(read_back.c_comp_pullup, 1.1e-12));
    }

    #[test]
    fn numbers_with_scale_suffixes() {
        let cases = [
            ("12.3mA", 0.0123),
            ("2.5ns", 2.5e-9),
            ("1.230000e-02", 0.0123),
            ("-4.5E+3", -4500.0),
            ("5V", 5.0),
            ("3k", 3e3),
            ("2M", 2e6),
            ("1T", 1e12),
            ("7G", 7e9),
            ("4u", 4e-6),
            ("6p", 6e-12),
            ("8f", 8e-15),
            (".5", 0.5),
            ("+1.", 1.0),
        ];
        for (token, value) in cases {
            let read_value = parse_number(token).unwrap();
            assert!((read_value - value).abs() <= 1e-12 * value.abs(), "{token}");
        }
        for token in ["abc", "NA", "", "-", ".", "1.2.3", "1-2", "e5"] {
            assert_eq!(parse_number(token), None, "{token}");
        }
        assert_eq!(number_text(0.0123), "1.230000e-02");
        assert_eq!(number_text(-0.0), "0.000000e+00");
        assert_eq!(number_text(-4.5e-100), "-4.500000e-100");
    }

    #[test]
    fn interpolation_errors_take_the_worst() {
        let dense = model(25.0);
        let written = reduce(&dense, &Budgets::DEFAULT).unwrap();
        let base = interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap();

        // I-V, the larger miss in either table
        for (pulldown_miss, pullup_miss) in [(2e-3, 5e-3), (5e-3, 2e-3)] {
            let mut shifted = written.clone();
            shifted
                .pulldown
                .y
                .iter_mut()
                .for_each(|y| *y += pulldown_miss);
            shifted.pullup.y.iter_mut().for_each(|y| *y += pullup_miss);
            let errors = interpolation_errors(&dense, &shifted, &Budgets::DEFAULT).unwrap();
            assert!((errors.iv_amps - 5e-3).abs() < 1e-4, "{errors:?}");
        }

        // V-t and composite current, the larger miss on either edge
        for (rising_miss, falling_miss) in [(0.01, 0.03), (0.03, 0.01)] {
            let mut shifted = written.clone();
            shifted.rising[0]
                .voltage
                .y
                .iter_mut()
                .for_each(|v| *v += rising_miss);
            shifted.falling[1]
                .voltage
                .y
                .iter_mut()
                .for_each(|v| *v += falling_miss);
            shifted.rising[1]
                .current
                .y
                .iter_mut()
                .for_each(|i| *i += rising_miss * 1e-3);
            shifted.falling[0]
                .current
                .y
                .iter_mut()
                .for_each(|i| *i += falling_miss * 1e-3);
            let errors = interpolation_errors(&dense, &shifted, &Budgets::DEFAULT).unwrap();

            // both shifted edges swing by 1.0 V
            let waveform = (rising_miss / 1.0_f64).max(falling_miss / 1.0);
            assert!(
                (errors.waveform_share - waveform).abs() < 2.0 * base.waveform_share,
                "{errors:?}"
            );
            let composite = (rising_miss * 1e-3 / dense.rising[1].current.max_abs())
                .max(falling_miss * 1e-3 / dense.falling[0].current.max_abs());
            assert!(
                (errors.composite_share - composite).abs() < 2.0 * base.composite_share,
                "{errors:?}"
            );
        }

        let mut missing = written.clone();
        missing.falling.pop();
        assert!(interpolation_errors(&dense, &missing, &Budgets::DEFAULT).is_err());
    }

    #[test]
    fn interpolation_points_cover_every_dense_point() {
        let dense = model(25.0);
        let written = reduce(&dense, &Budgets::DEFAULT).unwrap();
        let points = interpolation_points(&dense, &written, &Budgets::DEFAULT).unwrap();
        let vddq = dense.header.vddq;
        let iv_count: usize = [&dense.pulldown, &dense.pullup, &dense.gnd_clamp, &dense.power_clamp]
            .iter()
            .map(|t| t.x.iter().filter(|x| (0.0..=vddq).contains(*x)).count())
            .sum();
        let edge_count: usize = dense.rising.iter().chain(&dense.falling).map(|e| e.voltage.len()).sum();
        assert_eq!(points.iv_amps.len(), iv_count);
        assert_eq!(points.waveform_share.len(), edge_count);
        assert_eq!(points.worst(), interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap());
    }

    /// moves the row of `table` at `x` by `miss`
    pub(crate) fn moved(table: &mut Table, x: f64, miss: f64) {
        let k = table.x.iter().position(|&v| (v - x).abs() < 1e-9).unwrap();
        table.y[k] += miss;
    }

    #[test]
    fn clamp_term_takes_the_larger_miss_of_either_clamp() {
        let dense = model(25.0);

        // abs(I) is 54 mA at x = -1.6 V in both clamps
        let current = dense.gnd_clamp.eval(-1.6).abs();
        assert!(current > 0.05 && (dense.power_clamp.eval(-1.6).abs() - current).abs() < 1e-12);
        for (gnd_share, power_share) in [(0.02, 0.03), (0.03, 0.02)] {
            let mut written = dense.clone();
            moved(&mut written.gnd_clamp, -1.6, gnd_share * current);
            moved(&mut written.power_clamp, -1.6, -power_share * current);
            let worst = interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap();
            assert!((worst.clamp_share - 0.03).abs() < 1e-9, "{worst:?}");
        }
    }

    #[test]
    fn clamp_term_covers_only_the_forward_range() {
        let dense = model(25.0);

        // past 0 the I-V term holds the miss, and the clamp term ignores it
        let mut written = dense.clone();
        moved(&mut written.gnd_clamp, 0.5, 1.0);
        let worst = interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap();
        assert_eq!(worst.clamp_share, 0.0);
        assert!((worst.iv_amps - 1.0).abs() < 1e-12);

        // 0 itself belongs to the forward range, where the 10 mA floor governs
        let mut written = dense.clone();
        moved(&mut written.gnd_clamp, 0.0, 2e-4);
        let worst = interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap();
        assert!((worst.clamp_share - 2e-4 / Budgets::DEFAULT.iv_share_floor()).abs() < 1e-12);

        let points = interpolation_points(&dense, &written, &Budgets::DEFAULT).unwrap();
        let forward = |table: &Table| table.x.iter().filter(|x| (-1.8..=0.0).contains(*x)).count();
        assert_eq!(points.clamp_share.len(), forward(&dense.gnd_clamp) + forward(&dense.power_clamp));

        // a swept rail a few 1e-14 V off its value still counts
        let mut nudged = dense.clone();
        let last = nudged.power_clamp.len() - 1;
        nudged.power_clamp.x[0] -= 2e-14;
        nudged.power_clamp.x[last] += 2e-14;
        let points = interpolation_points(&nudged, &nudged, &Budgets::DEFAULT).unwrap();
        assert_eq!(points.clamp_share.len(), forward(&dense.gnd_clamp) + forward(&dense.power_clamp));
    }

    #[test]
    fn two_row_power_clamp_against_a_hand_calculation() {
        // The chord from -VDDQ to 0 lies above the diode by the most, as a share, where abs(I)
        // reaches the 10 mA floor, because below it the error still grows and above it the
        // diode outgrows the chord. That point is placed on the dense grid.
        let floor = Budgets::DEFAULT.iv_share_floor();
        let knee = 1.8 + 0.09 * (2.0 * floor + (-20.0_f64).exp()).ln();
        assert!((diode(knee) - floor).abs() < 1e-15);
        let mut x = grid(-1.8, 0.0, 1801);
        x.push(-knee);
        x.sort_by(f64::total_cmp);

        let mut dense = model(25.0);
        dense.power_clamp = tabulate(x, |v| diode(-v));
        let mut written = dense.clone();
        let rail = diode(1.8);
        written.power_clamp = Table::new(vec![-1.8, 0.0], vec![rail, 0.0]).unwrap();

        // 0.5 A at 1.8 V forward, so the chord reads 402 mA at 1.448 V, where the diode carries 10 mA
        let expected = (rail * knee / 1.8 - floor) / floor;
        assert!((expected - 39.22).abs() < 0.01, "{expected}");
        let worst = interpolation_errors(&dense, &written, &Budgets::DEFAULT).unwrap();
        assert!((worst.clamp_share - expected).abs() < 1e-9 * expected, "{} against {expected}", worst.clamp_share);
    }

    #[test]
    fn rounding_is_checked() {
        let line = Table::new(vec![0.0, 1.0, 2.0], vec![0.0, 1.0 / 3.0, 2.0 / 3.0]).unwrap();
        let message = reduce_table(&line, &|_, _| 1e-12, 10, "thirds")
            .unwrap_err()
            .0;
        assert!(
            message.contains("thirds") && message.contains("rounding"),
            "{message}"
        );
        assert_eq!(
            reduce_table(&line, &|_, _| 1e-6, 10, "thirds")
                .unwrap()
                .len(),
            2
        );

        let crowded = Table::new(vec![1.0, 1.0 + 1e-9], vec![0.0, 1.0]).unwrap();
        let message = reduce_table(&crowded, &|_, _| 1.0, 10, "crowded")
            .unwrap_err()
            .0;
        assert!(
            message.contains("crowded") && message.contains("rounding"),
            "{message}"
        );
    }

    #[test]
    fn default_budgets() {
        let budgets = Budgets::default();
        assert_eq!(budgets, Budgets::DEFAULT);
        assert_eq!((budgets.iv_rows, budgets.waveform_rows), (100, 1000));
        assert_eq!((budgets.iv_amps, budgets.iv_share), (1e-4, 0.01));
        assert!((budgets.iv_share_floor() - 10e-3).abs() < 1e-15);
        assert_eq!(
            (budgets.waveform_share, budgets.composite_share),
            (5e-4, 2e-3)
        );
    }
}
