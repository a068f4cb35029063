use std::collections::BTreeMap;
use std::path::Path;

use crate::fail;
use crate::model::{Error, Result};

#[derive(Debug, Clone, PartialEq)]
pub enum Data {
    Real(Vec<f64>),
    Complex(Vec<(f64, f64)>),
}

impl Data {
    pub fn len(&self) -> usize {
        match self {
            Data::Real(values) => values.len(),
            Data::Complex(values) => values.len(),
        }
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Vector {
    pub name: String,
    /// type word of the raw file: time, frequency, voltage, current
    pub kind: String,
    pub data: Data,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub title: String,
    pub name: String,
    pub complex: bool,
    /// the scale (time, frequency or sweep) first, as ngspice writes it
    pub vectors: Vec<Vector>,
}

impl Plot {
    pub fn points(&self) -> usize {
        self.vectors.first().map_or(0, |vector| vector.data.len())
    }

    /// Names match without regard to case. A node voltage may be named `v(out)` or `out`, and a
    /// branch current `i(vdd)` or `vdd#branch`.
    pub fn vector(&self, name: &str) -> Result<&Vector> {
        let key = canonical(name);
        let mut found = self
            .vectors
            .iter()
            .filter(|vector| canonical(&vector.name) == key);
        let Some(vector) = found.next() else {
            let names: Vec<&str> = self
                .vectors
                .iter()
                .map(|vector| vector.name.as_str())
                .collect();
            fail!(
                "plot '{}' has no vector {name} (it holds {})",
                self.name,
                names.join(", ")
            );
        };
        if let Some(other) = found.next() {
            fail!(
                "plot '{}' has both {} and {}, so {name} is ambiguous",
                self.name,
                vector.name,
                other.name
            );
        }
        Ok(vector)
    }

    pub fn real(&self, name: &str) -> Result<&[f64]> {
        let vector = self.vector(name)?;
        match &vector.data {
            Data::Real(values) => Ok(values),
            Data::Complex(_) => fail!("vector {} of plot '{}' is complex", vector.name, self.name),
        }
    }

    pub fn complex(&self, name: &str) -> Result<&[(f64, f64)]> {
        let vector = self.vector(name)?;
        match &vector.data {
            Data::Complex(values) => Ok(values),
            Data::Real(_) => fail!("vector {} of plot '{}' is real", vector.name, self.name),
        }
    }
}

fn canonical(name: &str) -> String {
    let lower = name.trim().to_ascii_lowercase();
    if let Some(device) = lower.strip_suffix("#branch") {
        return format!("i({device})");
    }
    match lower
        .strip_prefix("v(")
        .and_then(|rest| rest.strip_suffix(')'))
    {
        Some(node) => node.to_string(),
        None => lower,
    }
}

/// the index-th plot (from 0) whose Plotname starts with the prefix, case ignored
pub fn find_plot<'a>(plots: &'a [Plot], name_prefix: &str, index: usize) -> Result<&'a Plot> {
    let prefix = name_prefix.to_ascii_lowercase();
    let matching = || {
        plots
            .iter()
            .filter(|plot| plot.name.to_ascii_lowercase().starts_with(&prefix))
    };
    if let Some(plot) = matching().nth(index) {
        return Ok(plot);
    }
    let names: Vec<&str> = plots.iter().map(|plot| plot.name.as_str()).collect();
    fail!(
        "no plot {index} named '{name_prefix}...': {} such plots among {}",
        matching().count(),
        names.join(", ")
    )
}

pub fn read_raw_file(path: &Path) -> Result<Vec<Plot>> {
    let bytes =
        std::fs::read(path).map_err(|error| Error(format!("{}: {error}", path.display())))?;
    read_raw(&bytes).map_err(|error| Error(format!("{}: {}", path.display(), error.0)))
}

/// Reads every plot of an ngspice binary raw file. Each plot is a text header ending in a
/// 'Binary:' line, then little-endian f64 values point by point, a (real, imaginary) pair for
/// every vector of a complex plot.
pub fn read_raw(bytes: &[u8]) -> Result<Vec<Plot>> {
    let mut plots = Vec::new();
    let mut position = 0;
    while position < bytes.len() {
        let number = plots.len() + 1;
        let header = read_header(bytes, &mut position)
            .map_err(|error| Error(format!("plot {number}: {}", error.0)))?;
        let plot = read_data(&header, bytes, &mut position)
            .map_err(|error| Error(format!("plot {number} ('{}'): {}", header.name, error.0)))?;
        plots.push(plot);
    }
    if plots.is_empty() {
        fail!("raw file is empty");
    }
    Ok(plots)
}

struct Header {
    title: String,
    name: String,
    complex: bool,
    points: usize,
    variables: Vec<(String, String)>,
}

fn read_header(bytes: &[u8], position: &mut usize) -> Result<Header> {
    let mut title = None;
    let mut name = None;
    let mut complex = None;
    let mut variable_count = None;
    let mut points = None;
    let mut variables: Option<Vec<(String, String)>> = None;

    loop {
        let rest = &bytes[*position..];
        let Some(end) = rest.iter().position(|&byte| byte == b'\n') else {
            fail!("header is cut short before its 'Binary:' line");
        };
        let text = String::from_utf8_lossy(&rest[..end]);
        let line = text.trim_end_matches('\r');
        *position += end + 1;

        let trimmed = line.trim();
        if trimmed.eq_ignore_ascii_case("binary:") {
            break;
        }
        if trimmed.eq_ignore_ascii_case("values:") {
            fail!("ASCII raw file ('Values:'), binary is required (set filetype=binary)");
        }

        // variable lines run from 'Variables:' to 'Binary:'
        if let Some(list) = variables.as_mut() {
            list.push(variable_line(trimmed, list.len())?);
            continue;
        }

        let Some((key, value)) = line.split_once(':') else {
            fail!("unexpected header line '{}'", shorten(line));
        };
        let value = value.trim();
        match key.trim().to_ascii_lowercase().as_str() {
            "title" => set_once(&mut title, value.to_string(), "Title")?,
            "plotname" => set_once(&mut name, value.to_string(), "Plotname")?,
            "flags" => set_once(&mut complex, flags(value)?, "Flags")?,
            "no. variables" => set_once(
                &mut variable_count,
                count(value, "No. Variables")?,
                "No. Variables",
            )?,
            "no. points" => set_once(&mut points, count(value, "No. Points")?, "No. Points")?,
            "date" | "command" | "option" | "dimensions" => {}
            "variables" => {
                let mut list = Vec::new();
                if !value.is_empty() {
                    list.push(variable_line(value, 0)?);
                }
                variables = Some(list);
            }
            _ => fail!("unexpected header line '{}'", shorten(line)),
        }
    }

    let Some(title) = title else {
        fail!("header has no 'Title:' line")
    };
    let Some(name) = name else {
        fail!("header has no 'Plotname:' line")
    };
    let Some(complex) = complex else {
        fail!("header '{name}' has no 'Flags:' line")
    };
    let Some(variable_count) = variable_count else {
        fail!("header '{name}' has no 'No. Variables:' line");
    };
    let Some(points) = points else {
        fail!("header '{name}' has no 'No. Points:' line")
    };
    let Some(variables) = variables else {
        fail!("header '{name}' has no 'Variables:' line")
    };

    if variables.len() != variable_count {
        fail!(
            "header '{name}' gives No. Variables: {variable_count} but lists {} variables",
            variables.len()
        );
    }
    if variable_count == 0 {
        fail!("header '{name}' lists no variables");
    }
    if points == 0 {
        fail!("header '{name}' gives no points");
    }
    Ok(Header {
        title,
        name,
        complex,
        points,
        variables,
    })
}

fn set_once<T>(slot: &mut Option<T>, value: T, key: &str) -> Result<()> {
    if slot.is_some() {
        fail!("header has a second '{key}:' line");
    }
    *slot = Some(value);
    Ok(())
}

fn count(value: &str, key: &str) -> Result<usize> {
    value
        .parse()
        .map_err(|_| Error(format!("'{key}: {value}' is not a count")))
}

fn flags(value: &str) -> Result<bool> {
    let mut complex = None;
    for word in value.split_whitespace() {
        match word.to_ascii_lowercase().as_str() {
            "real" => set_once(&mut complex, false, "Flags: real")?,
            "complex" => set_once(&mut complex, true, "Flags: complex")?,
            "padded" => {}
            // vectors shorter than the scale leave gaps that the header does not locate
            "unpadded" => fail!("unpadded raw files are not read"),
            _ => fail!("unknown flag '{word}' in 'Flags: {value}'"),
        }
    }
    match complex {
        Some(complex) => Ok(complex),
        None => fail!("'Flags: {value}' says neither real nor complex"),
    }
}

fn variable_line(line: &str, index: usize) -> Result<(String, String)> {
    let mut words = line.split_whitespace();
    let (Some(number), Some(name), Some(kind)) = (words.next(), words.next(), words.next()) else {
        fail!(
            "variable line '{}' wants index, name and type",
            shorten(line)
        );
    };
    if number.parse::<usize>().ok() != Some(index) {
        fail!(
            "variable line '{}' should have index {index}",
            shorten(line)
        );
    }
    for option in words {
        // a vector of its own dimensions is shorter than the scale and padded
        if !option.contains('=') || option.to_ascii_lowercase().starts_with("dims=") {
            fail!(
                "variable line '{}' has an option that is not read",
                shorten(line)
            );
        }
    }
    Ok((name.to_string(), kind.to_string()))
}

fn read_data(header: &Header, bytes: &[u8], position: &mut usize) -> Result<Plot> {
    let width = if header.complex { 2 } else { 1 };
    let count = header.variables.len();
    let needed = header
        .points
        .checked_mul(count * width * 8)
        .ok_or_else(|| Error(format!("{} points overflow", header.points)))?;
    let available = bytes.len() - *position;
    if available < needed {
        fail!(
            "data is cut short: {} points of {count} vectors need {needed} bytes, {available} remain",
            header.points
        );
    }

    let values: Vec<f64> = bytes[*position..*position + needed]
        .chunks_exact(8)
        .map(|chunk| f64::from_le_bytes(chunk.try_into().unwrap()))
        .collect();
    *position += needed;

    if let Some(at) = values.iter().position(|value| !value.is_finite()) {
        let (name, _) = &header.variables[(at / width) % count];
        fail!(
            "vector {name} holds {} at point {}",
            values[at],
            at / (width * count)
        );
    }

    let vectors = header
        .variables
        .iter()
        .enumerate()
        .map(|(index, (name, kind))| {
            let column = values
                .chunks_exact(count * width)
                .map(|row| &row[index * width..]);
            let data = if header.complex {
                Data::Complex(column.map(|value| (value[0], value[1])).collect())
            } else {
                Data::Real(column.map(|value| value[0]).collect())
            };
            Vector {
                name: name.clone(),
                kind: kind.clone(),
                data,
            }
        })
        .collect();

    Ok(Plot {
        title: header.title.clone(),
        name: header.name.clone(),
        complex: header.complex,
        vectors,
    })
}

fn shorten(line: &str) -> String {
    line.chars().take(60).collect()
}

/// Reads the results of .measure from an ngspice log (its stdout).
///
/// ngspice prints a result as `printf("%-20s=", name)` followed by the value and, for some
/// measures, `at=`, `from=`, `to=`, `trig=` or `targ=` pairs. A line is taken for a result only
/// in that layout: a plain identifier (a letter or underscore, then letters, digits or
/// underscores) at the start of the line, padded with spaces so that '=' stands in column 20,
/// or right after a longer name. Other lines holding '=' are left alone, among them `print`
/// output (`v(pad) = 1.0`, `x = 1.0`) and the statistics at the end of a run. A line in the
/// layout whose value or pairs do not parse as finite numbers is an error, and so is a name
/// given twice with different values. A measure that ngspice reports as failed anywhere in the
/// log is an error naming it.
pub fn read_measures(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut measures = BTreeMap::new();
    let mut failed: Vec<String> = Vec::new();

    for line in log.lines() {
        if let Some(name) = failed_measure(line) {
            if !failed.contains(&name) {
                failed.push(name);
            }
            continue;
        }
        let Some((name, rest)) = measure_line(line) else {
            continue;
        };
        let Some(value) = measure_value(rest) else {
            fail!("measure line '{}' does not parse", line.trim());
        };
        if let Some(&earlier) = measures.get(&name)
            && earlier != value
        {
            fail!("measure {name} is given as both {earlier:e} and {value:e}");
        }
        measures.insert(name, value);
    }

    if !failed.is_empty() {
        fail!("measure failed: {}", failed.join(", "));
    }
    Ok(measures)
}

/// values of the named measures in the order asked
pub fn require(measures: &BTreeMap<String, f64>, names: &[&str]) -> Result<Vec<f64>> {
    let missing: Vec<&str> = names
        .iter()
        .copied()
        .filter(|name| !measures.contains_key(&name.to_ascii_lowercase()))
        .collect();
    if !missing.is_empty() {
        fail!("measure missing from the log: {}", missing.join(", "));
    }
    Ok(names
        .iter()
        .map(|name| measures[&name.to_ascii_lowercase()])
        .collect())
}

/// ngspice reports a failure as `Error: measure  NAME ...` and as `meas tran NAME ... failed!`
fn failed_measure(line: &str) -> Option<String> {
    let lower = line.trim().to_ascii_lowercase();
    let words: Vec<&str> = lower.split_whitespace().collect();
    let name = match words.as_slice() {
        ["error:", "measure", name, ..] => name,
        [first, _, name, ..]
            if lower.ends_with("failed!")
                && [".meas", ".measure", "meas", "measure"].contains(first) =>
        {
            name
        }
        _ => return None,
    };
    Some(name.trim_end_matches(':').to_string())
}

fn measure_line(line: &str) -> Option<(String, &str)> {
    let equals = line.find('=')?;
    let head = &line[..equals];
    let name = head.trim_end_matches(' ');
    if !is_identifier(name) || equals != name.len().max(20) {
        return None;
    }
    Some((name.to_ascii_lowercase(), &line[equals + 1..]))
}

fn measure_value(rest: &str) -> Option<f64> {
    let mut words = rest.split_whitespace();
    let value = number(words.next())?;
    while let Some(word) = words.next() {
        let (key, tail) = word.split_once('=')?;
        if !is_identifier(key) {
            return None;
        }
        let text = if tail.is_empty() {
            words.next()
        } else {
            Some(tail)
        };
        number(text)?;
    }
    Some(value)
}

fn number(text: Option<&str>) -> Option<f64> {
    text?.parse::<f64>().ok().filter(|value| value.is_finite())
}

fn is_identifier(name: &str) -> bool {
    let mut characters = name.chars();
    characters
        .next()
        .is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && characters.all(|character| character.is_ascii_alphanumeric() || character == '_')
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::f64::consts::PI;
    use std::path::PathBuf;
    use std::process::Command;

    fn sample_folder() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/raw")
    }

    fn sample_bytes() -> Vec<u8> {
        std::fs::read(sample_folder().join("mixed.raw")).unwrap()
    }

    fn replace(bytes: &[u8], from: &str, to: &str) -> Vec<u8> {
        let at = bytes
            .windows(from.len())
            .position(|window| window == from.as_bytes())
            .unwrap();
        [&bytes[..at], to.as_bytes(), &bytes[at + from.len()..]].concat()
    }

    fn data_start(bytes: &[u8], plot: usize) -> usize {
        let marker = b"Binary:\n";
        bytes
            .windows(marker.len())
            .enumerate()
            .filter(|(_, window)| *window == marker)
            .nth(plot)
            .unwrap()
            .0
            + marker.len()
    }

    fn close(actual: f64, expected: f64, relative: f64) -> bool {
        (actual - expected).abs() <= relative * expected.abs()
    }

    // mixed.sp: vin -> r1 1k -> out, r2 3k and c1 1p from out to ground
    fn check_mixed(plots: &[Plot]) {
        let names: Vec<&str> = plots.iter().map(|plot| plot.name.as_str()).collect();
        assert_eq!(
            names,
            [
                "DC transfer characteristic",
                "AC Analysis",
                "Transient Analysis",
                "DC transfer characteristic"
            ]
        );
        assert!(
            plots
                .iter()
                .all(|plot| plot.title == "rc plots for the raw reader")
        );

        // dc sweep
        let dc = find_plot(plots, "DC transfer", 0).unwrap();
        assert!(!dc.complex);
        assert_eq!(dc.points(), 5);
        let sweep = dc.real("v-sweep").unwrap();
        assert_eq!(sweep, [0.0, 0.25, 0.5, 0.75, 1.0]);
        let out = dc.real("v(out)").unwrap();
        let current = dc.real("vin#branch").unwrap();
        for k in 0..5 {
            assert!((out[k] - 0.75 * sweep[k]).abs() < 1e-12);
            assert!((current[k] + sweep[k] / 4000.0).abs() < 1e-15);
        }
        assert_eq!(dc.real("i(vin)").unwrap(), current);
        assert_eq!(dc.real("V(OUT)").unwrap(), out);

        // ac current against 1 / (r1 + r2 || c1)
        let ac = find_plot(plots, "AC Analysis", 0).unwrap();
        assert!(ac.complex);
        assert_eq!(ac.points(), 3);
        let frequency = ac.complex("frequency").unwrap();
        assert_eq!(frequency, [(1e6, 0.0), (50.5e6, 0.0), (1e8, 0.0)]);
        let current = ac.complex("i(vin)").unwrap();
        for (&(f, _), &(re, im)) in frequency.iter().zip(current) {
            let (g, b) = (1.0 / 3000.0, 2.0 * PI * f * 1e-12);
            let magnitude = g * g + b * b;
            let (z_re, z_im) = (1000.0 + g / magnitude, -b / magnitude);
            let z_squared = z_re * z_re + z_im * z_im;
            let (i_re, i_im) = (-z_re / z_squared, z_im / z_squared);
            assert!(close(re, i_re, 1e-9), "{f} Hz: re {re} against {i_re}");
            assert!(close(im, i_im, 1e-9), "{f} Hz: im {im} against {i_im}");
        }
        assert!(ac.real("i(vin)").is_err());

        // transient step of 1 V at 1 ns into tau = 750 ohm x 1 pF
        let tran = find_plot(plots, "Transient", 0).unwrap();
        let time = tran.real("time").unwrap();
        let out = tran.real("out").unwrap();
        assert_eq!(time.len(), tran.points());
        assert_eq!(time[0], 0.0);
        assert!(close(time[time.len() - 1], 10e-9, 1e-12));
        assert!(time.windows(2).all(|pair| pair[1] > pair[0]));
        let k = time.partition_point(|&t| t < 1.75e-9);
        let expected = 0.75 * (1.0 - (-(time[k] - 1e-9) / 0.75e-9).exp());
        assert!(close(out[k], expected, 0.01), "{} at {} s", out[k], time[k]);
        assert!(close(
            out[out.len() - 1],
            0.75 * (1.0 - (-12.0f64).exp()),
            1e-4
        ));
        assert!(tran.complex("time").is_err());

        // second dc sweep
        let negative = find_plot(plots, "dc transfer", 1).unwrap();
        assert_eq!(negative.real("v-sweep").unwrap(), [-1.0, -0.5, 0.0]);
        assert!((negative.real("v(out)").unwrap()[0] + 0.75).abs() < 1e-12);
    }

    #[test]
    fn committed_sample_matches_the_deck() {
        let plots = read_raw_file(&sample_folder().join("mixed.raw")).unwrap();
        check_mixed(&plots);
    }

    #[test]
    fn fresh_run_of_ngspice_matches_the_deck() {
        let folder = std::env::temp_dir().join(format!("padtab-raw-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let output = Command::new("ngspice")
            .arg("-b")
            .arg(sample_folder().join("mixed.sp"))
            .current_dir(&folder)
            .output()
            .expect("ngspice must be on PATH for this test");
        assert!(output.status.success());

        let plots = read_raw_file(&folder.join("mixed.raw"));
        let log = String::from_utf8_lossy(&output.stdout).into_owned();
        std::fs::remove_dir_all(&folder).unwrap();
        check_mixed(&plots.unwrap());

        let measures = read_measures(&log).unwrap();
        assert_eq!(measures.len(), 2);
        let values = require(&measures, &["vend", "IMIN"]).unwrap();
        assert!(close(
            values[0],
            0.75 * (1.0 - (-8.0f64 / 0.75).exp()),
            1e-4
        ));
        assert!(close(values[1], -1e-3, 0.01));
    }

    #[test]
    fn batch_rawfile_is_read() {
        // ngspice -r writes every vector of every analysis and pads its No. Points line
        let deck = "rc batch\nvin in 0 dc 0 ac 1\nr1 in out 1k\nr2 out 0 3k\nc1 out 0 1p\n\
                    .dc vin 0 1 0.5\n.ac lin 3 1e6 1e8\n.tran 0.1n 1n\n.end\n";
        let folder = std::env::temp_dir().join(format!("padtab-raw-batch-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("batch.sp"), deck).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "-r", "batch.raw", "batch.sp"])
            .current_dir(&folder)
            .output()
            .expect("ngspice must be on PATH for this test");
        let plots = read_raw_file(&folder.join("batch.raw"));
        std::fs::remove_dir_all(&folder).unwrap();
        assert!(output.status.success());

        let plots = plots.unwrap();
        assert_eq!(plots.len(), 3);
        let dc = find_plot(&plots, "DC transfer", 0).unwrap();
        assert_eq!(dc.real("v-sweep").unwrap(), [0.0, 0.5, 1.0]);
        assert_eq!(dc.real("vin#branch").unwrap()[2], -1.0 / 4000.0);
        let ac = find_plot(&plots, "AC Analysis", 0).unwrap();
        assert_eq!(ac.complex("in").unwrap(), [(1.0, 0.0); 3]);
        assert!(find_plot(&plots, "Transient Analysis", 0).unwrap().points() > 10);
    }

    #[test]
    fn file_error_names_the_file() {
        let missing = sample_folder().join("absent.raw");
        let message = read_raw_file(&missing).unwrap_err().0;
        assert!(message.contains("absent.raw"), "{message}");

        let folder = std::env::temp_dir().join(format!("padtab-raw-cut-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("cut.raw");
        let bytes = sample_bytes();
        std::fs::write(&path, &bytes[..bytes.len() - 1]).unwrap();
        let result = read_raw_file(&path);
        std::fs::remove_dir_all(&folder).unwrap();
        let message = result.unwrap_err().0;
        assert!(
            message.contains("cut.raw") && message.contains("cut short"),
            "{message}"
        );
    }

    #[test]
    fn truncated_header_fails() {
        let bytes = sample_bytes();
        for end in [0, 10, data_start(&bytes, 0) - 9, data_start(&bytes, 0) - 1] {
            assert!(read_raw(&bytes[..end]).is_err(), "cut at {end}");
        }

        // the third plot's header cut short
        let third = data_start(&bytes, 1) + 3 * 3 * 16;
        assert_eq!(&bytes[third..third + 6], b"Title:");
        let message = read_raw(&bytes[..third + 100]).unwrap_err().0;
        assert!(
            message.contains("plot 3") && message.contains("cut short"),
            "{message}"
        );
    }

    #[test]
    fn truncated_data_fails() {
        let bytes = sample_bytes();
        assert!(read_raw(&bytes).is_ok());
        let message = read_raw(&bytes[..bytes.len() - 1]).unwrap_err().0;
        assert!(
            message.contains("plot 4") && message.contains("cut short"),
            "{message}"
        );

        // cut inside the complex data, one value short of the end of the plot
        let end = data_start(&bytes, 1) + 3 * 3 * 16;
        let message = read_raw(&bytes[..end - 8]).unwrap_err().0;
        assert!(message.contains("AC Analysis"), "{message}");
        assert_eq!(read_raw(&bytes[..end]).unwrap().len(), 2);
    }

    #[test]
    fn trailing_bytes_fail() {
        let mut bytes = sample_bytes();
        bytes.extend_from_slice(&1.0f64.to_le_bytes());
        let message = read_raw(&bytes).unwrap_err().0;
        assert!(message.contains("plot 5"), "{message}");
    }

    #[test]
    fn unknown_flag_fails() {
        let bytes = sample_bytes();
        let message = read_raw(&replace(&bytes, "Flags: real", "Flags: real forward"))
            .unwrap_err()
            .0;
        assert!(message.contains("forward"), "{message}");
        assert!(read_raw(&replace(&bytes, "Flags: real", "Flags: real unpadded")).is_err());
        assert!(read_raw(&replace(&bytes, "Flags: real", "Flags: real complex")).is_err());
        assert!(read_raw(&replace(&bytes, "Flags: real", "Flags:")).is_err());
        assert!(read_raw(&replace(&bytes, "Flags: real", "Flags: real padded")).is_ok());
    }

    #[test]
    fn variable_count_mismatch_fails() {
        let bytes = sample_bytes();
        for count in ["2", "4"] {
            let changed = replace(
                &bytes,
                "No. Variables: 3",
                &format!("No. Variables: {count}"),
            );
            let message = read_raw(&changed).unwrap_err().0;
            assert!(message.contains("lists 3 variables"), "{message}");
        }
        assert!(read_raw(&replace(&bytes, "\t1\tv(out)", "\t2\tv(out)")).is_err());
        assert!(read_raw(&replace(&bytes, "No. Points: 5", "No. Points: 0")).is_err());
        assert!(read_raw(&replace(&bytes, "No. Points: 5", "No. Points: five")).is_err());
    }

    #[test]
    fn missing_binary_line_fails() {
        let bytes = sample_bytes();
        let message = read_raw(&bytes[..data_start(&bytes, 0) - 8]).unwrap_err().0;
        assert!(message.contains("Binary:"), "{message}");
        assert!(read_raw(&replace(&bytes, "Binary:", "Binery:")).is_err());
    }

    #[test]
    fn ascii_raw_file_fails() {
        let text = "Title: rc\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\n\
                    No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\
                    \t1\tv(out)\tvoltage\nValues:\n 0\t0.0\n\t0.0\n\n";
        let message = read_raw(text.as_bytes()).unwrap_err().0;
        assert!(message.contains("binary is required"), "{message}");
    }

    #[test]
    fn non_finite_data_fails() {
        let mut bytes = sample_bytes();
        let at = data_start(&bytes, 0) + 8 * 4;
        bytes[at..at + 8].copy_from_slice(&f64::NAN.to_le_bytes());
        let message = read_raw(&bytes).unwrap_err().0;
        assert!(
            message.contains("v(out)") && message.contains("point 1"),
            "{message}"
        );

        bytes[at..at + 8].copy_from_slice(&f64::INFINITY.to_le_bytes());
        assert!(read_raw(&bytes).is_err());
    }

    #[test]
    fn empty_file_fails() {
        assert!(read_raw(&[]).is_err());
    }

    #[test]
    fn missing_vector_fails() {
        let plots = read_raw(&sample_bytes()).unwrap();
        let tran = find_plot(&plots, "Transient Analysis", 0).unwrap();
        let message = tran.real("v(pad)").unwrap_err().0;
        assert!(
            message.contains("v(pad)") && message.contains("Transient Analysis"),
            "{message}"
        );
        assert!(tran.real("i(vdd)").is_err());
        assert!(tran.real("frequency").is_err());
    }

    #[test]
    fn ambiguous_name_fails() {
        let vector = |name: &str| Vector {
            name: name.to_string(),
            kind: "voltage".to_string(),
            data: Data::Real(vec![1.0]),
        };
        let plot = Plot {
            title: "t".to_string(),
            name: "Transient Analysis".to_string(),
            complex: false,
            vectors: vec![
                vector("time"),
                vector("v(time)"),
                vector("i(vdd)"),
                vector("vdd#branch"),
            ],
        };
        assert!(plot.real("time").is_err());
        assert!(plot.real("i(vdd)").is_err());
    }

    #[test]
    fn absent_plot_fails() {
        let plots = read_raw(&sample_bytes()).unwrap();
        assert!(find_plot(&plots, "Noise", 0).is_err());
        assert!(find_plot(&plots, "AC Analysis", 1).is_err());
        assert!(find_plot(&plots, "DC transfer", 2).is_err());
        assert_eq!(find_plot(&plots, "DC transfer", 1).unwrap().points(), 3);
    }

    // ngspice-45 output, with print lines and the closing statistics
    const LOG: &str = "\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 314

  Measurements for Transient Analysis

vhi                 =  8.426973e-01
ipk                 =  9.778240e+06 at=  1.000700e-09
tdel                =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09
q                   =   -6.13097e-13 from=  1.00000e-09 to=  2.00000e-09
a_very_long_measure_name_here=  8.426973e-01
exactly_twenty_chars=  1.5e-3
T80                 =   2.65986e-09
foo = 3.000000e+00
v(out)[2] = 5.000000e-01
v(pad) = 1.0
Total analysis time (seconds) = 0.0059455
Maximum ngspice program size =   16.809 MB.
Stack = 0 bytes.
vhi                 =  8.426973e-01
";

    #[test]
    fn measures_are_read() {
        let measures = read_measures(LOG).unwrap();
        let names: Vec<&str> = measures.keys().map(String::as_str).collect();
        assert_eq!(
            names,
            [
                "a_very_long_measure_name_here",
                "exactly_twenty_chars",
                "ipk",
                "q",
                "t80",
                "tdel",
                "vhi"
            ]
        );
        let values = require(&measures, &["ipk", "Q", "vhi", "t80"]).unwrap();
        assert_eq!(
            values,
            [9.778240e+06, -6.13097e-13, 8.426973e-01, 2.65986e-09]
        );
        assert_eq!(measures["exactly_twenty_chars"], 1.5e-3);
    }

    #[test]
    fn equals_off_column_twenty_is_not_a_measure() {
        let at = |column: usize| format!("{:<width$}= 1.0\n", "vhi", width = column);
        assert!(read_measures(&at(19)).unwrap().is_empty());
        assert_eq!(read_measures(&at(20)).unwrap()["vhi"], 1.0);
        assert!(read_measures(&at(21)).unwrap().is_empty());
        assert!(read_measures(&format!(" {}", at(19))).unwrap().is_empty());
    }

    #[test]
    fn failed_measure_fails() {
        let control = format!("{LOG} meas tran t90 when v(pad)=0.8 rise=1 failed!\n");
        let message = read_measures(&control).unwrap_err().0;
        assert!(message.contains("t90"), "{message}");

        let batch = "Error: measure  t99  when(WHEN) : out of interval\n \
                     .meas tran t99 when v(out)=5 rise=1 failed!\n\
                     Error: measure  dx failed:\n\tfunction 'deriv' currently not supported\n\n \
                     .meas tran dx deriv v(out) at=2n failed!\n";
        let message = read_measures(batch).unwrap_err().0;
        assert_eq!(message, "measure failed: t99, dx");

        let alone = format!("{LOG}Error: measure  late  find(AT) : out of interval\n");
        assert!(read_measures(&alone).unwrap_err().0.contains("late"));
    }

    #[test]
    fn garbled_value_fails() {
        for line in [
            "vhi                 =  8.42x6973e-01",
            "vhi                 =",
            "vhi                 =  nan",
            "vhi                 =  inf",
            "ipk                 =  9.778240e+06 at=",
            "ipk                 =  9.778240e+06 at=  1.0q-09",
            "ipk                 =  9.778240e+06 1.000700e-09",
        ] {
            let message = read_measures(&format!("{LOG}{line}\n")).unwrap_err().0;
            assert!(
                message.contains(line.split_whitespace().next().unwrap()),
                "{message}"
            );
        }
    }

    #[test]
    fn conflicting_values_fail() {
        let log = "vhi                 =  1.0\nvhi                 =  2.0\n";
        assert!(read_measures(log).is_err());
    }

    #[test]
    fn log_without_measures_is_empty() {
        let log = "No. of Data Rows : 6014\nv(pad) = 1.0\nStack = 0 bytes.\n";
        let measures = read_measures(log).unwrap();
        assert!(measures.is_empty());
        assert!(require(&measures, &[]).unwrap().is_empty());
        let message = require(&measures, &["vhi", "ipk"]).unwrap_err().0;
        assert!(message.contains("vhi, ipk"), "{message}");
    }

    #[test]
    fn require_names_only_the_missing() {
        let measures = read_measures(LOG).unwrap();
        let message = require(&measures, &["vhi", "vlo"]).unwrap_err().0;
        assert!(message.ends_with(": vlo"), "{message}");
    }
}
