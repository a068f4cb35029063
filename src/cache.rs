use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};

use sha2::{Digest, Sha256};

use crate::corner::{Buffer, Corner};
use crate::deck;
use crate::extract::sha256_hex;
use crate::spice::{find_section, lines, words};
use crate::fail;
use crate::files;
use crate::model::{Error, Result};
use crate::pool::{self, Finished, Job};
use crate::raw;

pub const STAMP: &str = "stamp";
pub const CHECKSUMS: &str = "checksums";
pub const LOG: &str = "run.log";
pub const CPU: &str = "cpu";

/// ngspice results by content hash
pub struct Cache {
    folder: PathBuf,
}

/// what an entry was simulated for
#[derive(Debug, Clone, PartialEq)]
pub struct Stamp {
    pub key: String,
    pub ngspice: String,
    pub buffer: String,
    pub corner: String,
    pub process: String,
    pub temp: f64,
    pub vddq: f64,
}

/// an output file and the vectors of its plots
#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub file: String,
    pub plots: Vec<Vec<String>>,
}

enum Reference {
    Include(String),
    Lib(String, String),
}

/// The deck's relative paths start from the run folder, and a model file's from its own
/// folder. Only texts are hashed, never a resolved path, so a copy of the project in another
/// folder gets the same key.
pub fn key(deck: &str, run: &Path, ngspice: &str) -> Result<String> {
    let mut hasher = Sha256::new();
    feed(&mut hasher, "deck", deck.as_bytes());
    feed(&mut hasher, "spiceinit", pool::spiceinit()?.as_bytes());
    feed(&mut hasher, "ngspice", ngspice.as_bytes());
    let mut seen = BTreeSet::new();
    follow(&mut hasher, deck.as_bytes(), run, "the deck", &mut seen)?;
    Ok(hex(&hasher.finalize()))
}

fn feed(hasher: &mut Sha256, tag: &str, bytes: &[u8]) {
    hasher.update([tag.len() as u8]);
    hasher.update(tag.as_bytes());
    hasher.update((bytes.len() as u64).to_le_bytes());
    hasher.update(bytes);
}

fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

fn follow(hasher: &mut Sha256, text: &[u8], base: &Path, what: &str, seen: &mut BTreeSet<(PathBuf, String)>) -> Result<()> {
    for (number, reference) in references(text, what)? {
        let (name, section) = match &reference {
            Reference::Include(name) => (name, None),
            Reference::Lib(name, section) => (name, Some(section.as_str())),
        };
        let path = if Path::new(name).is_absolute() { PathBuf::from(name) } else { base.join(name) };
        let bytes = std::fs::read(&path)
            .map_err(|e| Error(format!("{}, named on line {number} of {what}, cannot be read: {e}", path.display())))?;
        let identity = std::fs::canonicalize(&path).map_err(|e| files::error(&path, e))?;
        let folder = path.parent().unwrap_or(Path::new("."));
        let place = path.display().to_string();
        match section {
            None => {
                if seen.insert((identity, String::new())) {
                    feed(hasher, "include", &bytes);
                    follow(hasher, &bytes, folder, &place, seen)?;
                }
            }
            Some(section) => {
                let (whole, inside) = find_section(&bytes, section, &place)?;
                if seen.insert((identity, section.to_ascii_lowercase())) {
                    feed(hasher, "section", whole);
                    follow(hasher, inside, folder, &format!("section {section} of {place}"), seen)?;
                }
            }
        }
    }
    Ok(())
}

/// calls outside section definitions
fn references(text: &[u8], what: &str) -> Result<Vec<(usize, Reference)>> {
    let mut out = Vec::new();
    let mut defining = None;
    for (number, start, end) in lines(text) {
        let line = String::from_utf8_lossy(&text[start..end]);
        let words = words(&line);
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        if keyword.starts_with(".endl") {
            defining = None;
        } else if keyword.starts_with(".lib") {
            match words.len() {
                2 => defining = Some(number),
                3 if defining.is_none() => out.push((number, Reference::Lib(words[1].clone(), words[2].clone()))),
                3 => {}
                _ => fail!("line {number} of {what}: .lib takes a file and a section, or a section name"),
            }
        } else if keyword.starts_with(".inc") && defining.is_none() {
            match words.get(1) {
                Some(name) => out.push((number, Reference::Include(name.clone()))),
                None => fail!("line {number} of {what}: .include names no file"),
            }
        }
    }
    if let Some(number) = defining {
        fail!("the section opened on line {number} of {what} has no .endl");
    }
    Ok(out)
}

/// output files of the write lines
pub fn written_files(deck: &str) -> Result<Vec<Written>> {
    let mut files: Vec<Written> = Vec::new();
    let mut control = false;
    let mut append = false;
    for (index, line) in deck.lines().enumerate() {
        let words = words(line);
        let Some(first) = words.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        let setting = words.get(1).map(|w| w.to_ascii_lowercase());
        match keyword.as_str() {
            ".control" => control = true,
            ".endc" => control = false,
            "set" if control && setting.as_deref() == Some("appendwrite") => append = true,
            "unset" if control && setting.as_deref() == Some("appendwrite") => append = false,
            "write" if control => {
                let Some(file) = words.get(1) else {
                    fail!("line {} of the deck: write names no file", index + 1);
                };
                if file.contains('/') || file.contains('\\') || file == ".." || [STAMP, CHECKSUMS, LOG, CPU].contains(&file.as_str())
                {
                    fail!("line {} of the deck: write must name a plain file of the run folder, not {file}", index + 1);
                }
                let vectors = words[2..].to_vec();
                match files.iter_mut().find(|w| &w.file == file) {
                    Some(written) if append => written.plots.push(vectors),
                    Some(written) => written.plots = vec![vectors],
                    None => files.push(Written { file: file.clone(), plots: vec![vectors] }),
                }
            }
            _ => {}
        }
    }
    if files.is_empty() {
        fail!("the deck writes no output file");
    }
    Ok(files)
}

/// the word of a `write` line that asks for every vector of the plot
pub const ALL_VECTORS: &str = "all";

/// requested plots and vectors present, no measure failed
pub fn check_outputs(deck: &str, folder: &Path, log: &str) -> Result<()> {
    for written in written_files(deck)? {
        let path = folder.join(&written.file);
        let plots = raw::read_raw_file(&path)?;
        if plots.len() != written.plots.len() {
            fail!("{} holds {} plots, but the deck writes {}", path.display(), plots.len(), written.plots.len());
        }
        for (index, (plot, names)) in plots.iter().zip(&written.plots).enumerate() {
            if plot.points() == 0 {
                fail!("{}: plot {} '{}' has no points", path.display(), index + 1, plot.name);
            }
            // `write FILE all` asks for every vector of the plot, so it must hold some
            if names.len() == 1 && names[0].eq_ignore_ascii_case(ALL_VECTORS) {
                if plot.vectors.is_empty() {
                    fail!("{}: plot {} '{}' has no vectors", path.display(), index + 1, plot.name);
                }
                continue;
            }
            for name in names {
                plot.vector(name).map_err(|e| Error(format!("{}: plot {}: {e}", path.display(), index + 1)))?;
            }
        }
    }
    raw::read_measures(log)?;
    Ok(())
}

impl Stamp {
    pub fn new(key: &str, ngspice: &str, buffer: &Buffer, corner: &Corner) -> Result<Stamp> {
        let stamp = Stamp {
            key: key.to_string(),
            ngspice: ngspice.to_string(),
            buffer: buffer.name.clone(),
            corner: corner.name.clone(),
            process: corner.process.clone(),
            temp: corner.temp,
            vddq: corner.supply_of(&buffer.class)?,
        };
        Stamp::parse(&stamp.text()).map_err(|e| Error(format!("stamp of {} at {}: {e}", buffer.name, corner.name)))?;
        Ok(stamp)
    }

    pub fn text(&self) -> String {
        format!(
            "key = {}\nngspice = {}\nbuffer = {}\ncorner = {}\nprocess = {}\ntemp = {}\nvddq = {}\n",
            self.key, self.ngspice, self.buffer, self.corner, self.process, self.temp, self.vddq
        )
    }

    /// each field once, in written form
    pub fn parse(text: &str) -> Result<Stamp> {
        let mut fields = BTreeMap::new();
        for (index, line) in text.lines().enumerate() {
            let Some((name, value)) = line.split_once(" = ") else {
                fail!("stamp line {} is not 'field = value'", index + 1);
            };
            if !["key", "ngspice", "buffer", "corner", "process", "temp", "vddq"].contains(&name) {
                fail!("stamp line {}: unknown field {name}", index + 1);
            }
            if value.trim().is_empty() || value.trim() != value {
                fail!("stamp line {}: field {name} has no clean value", index + 1);
            }
            if fields.insert(name, value).is_some() {
                fail!("stamp field {name} is given twice");
            }
        }
        let text_field = |name: &str| -> Result<String> {
            match fields.get(name) {
                Some(value) => Ok(value.to_string()),
                None => fail!("stamp field {name} is missing"),
            }
        };
        let number = |name: &str| -> Result<f64> {
            let value = text_field(name)?;
            match value.parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => fail!("stamp field {name} is not a number: {value}"),
            }
        };
        let stamp = Stamp {
            key: text_field("key")?,
            ngspice: text_field("ngspice")?,
            buffer: text_field("buffer")?,
            corner: text_field("corner")?,
            process: text_field("process")?,
            temp: number("temp")?,
            vddq: number("vddq")?,
        };
        if stamp.text() != text {
            fail!("stamp is not in the form that padtab writes");
        }
        if stamp.key.len() != 64 || !stamp.key.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b)) {
            fail!("stamp key {} is not a lower-case SHA-256", stamp.key);
        }
        if stamp.vddq <= 0.0 {
            fail!("stamp vddq {} is not positive", stamp.vddq);
        }
        Ok(stamp)
    }

    pub fn read(entry: &Path) -> Result<Stamp> {
        let path = entry.join(STAMP);
        let text = std::fs::read_to_string(&path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
        Stamp::parse(&text).map_err(|e| Error(format!("{}: {e}", path.display())))
    }

    /// Process, temperature and buffer supply are compared as the deck writes them, and the
    /// corner's name is not compared, because two corners that differ only in name and in a
    /// supply that the buffer does not use run the same deck.
    pub fn matches(&self, buffer: &Buffer, corner: &Corner) -> Result<bool> {
        let vddq = corner.supply_of(&buffer.class)?;
        Ok(self.buffer == buffer.name
            && self.process == corner.process
            && self.temp == corner.temp
            && deck::num(self.vddq) == deck::num(vddq))
    }
}

/// refuses an entry of another buffer or corner
pub fn check_entry(entry: &Path, buffer: &Buffer, corner: &Corner) -> Result<Stamp> {
    let stamp = Stamp::read(entry)?;
    if !stamp.matches(buffer, corner)? {
        fail!(
            "cache entry {} holds {} of corner {} ({}, {} C, VDDQ {} V) and is refused for {} of corner {} ({}, {} C, VDDQ {} V)",
            entry.display(),
            stamp.buffer,
            stamp.corner,
            stamp.process,
            stamp.temp,
            stamp.vddq,
            buffer.name,
            corner.name,
            corner.process,
            corner.temp,
            corner.supply_of(&buffer.class)?
        );
    }
    Ok(stamp)
}

impl Cache {
    pub fn open(folder: &Path) -> Result<Cache> {
        std::fs::create_dir_all(folder).map_err(|e| Error(format!("cache folder {}: {e}", folder.display())))?;
        Ok(Cache { folder: folder.to_path_buf() })
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    pub fn entry(&self, key: &str) -> PathBuf {
        self.folder.join(key)
    }

    /// a whole entry, or none; a broken one is removed
    pub fn lookup(&self, key: &str, ngspice: &str, written: &[Written]) -> Result<Option<PathBuf>> {
        let entry = self.entry(key);
        if std::fs::symlink_metadata(&entry).is_err() {
            return Ok(None);
        }
        match verify(&entry, key, ngspice, written) {
            Ok(()) => Ok(Some(entry)),
            Err(reason) => {
                eprintln!("padtab: cache entry {} {reason}; it is removed and run again", entry.display());
                self.discard(&entry)?;
                Ok(None)
            }
        }
    }

    /// The entry is built in a temporary folder and renamed into place, with the CPU of the run
    /// that made it. A writer that finds the key already placed keeps that entry and drops its own.
    pub fn store(&self, stamp: &Stamp, run: &Path, written: &[Written], cpu: f64) -> Result<PathBuf> {
        let temporary = self.temporary(&stamp.key);
        let filled = fill(&temporary, stamp, run, written, cpu);
        if let Err(e) = filled {
            let _ = std::fs::remove_dir_all(&temporary);
            return Err(e);
        }

        let entry = self.entry(&stamp.key);
        for attempt in 0..2 {
            if std::fs::rename(&temporary, &entry).is_ok() {
                return Ok(entry);
            }
            if attempt == 0 && self.lookup(&stamp.key, &stamp.ngspice, written)?.is_some() {
                files::remove_dir_all(&temporary)?;
                return Ok(entry);
            }
        }
        let _ = std::fs::remove_dir_all(&temporary);
        fail!("cannot place cache entry {}", entry.display())
    }

    /// Runs the job unless its key is cached. A cache hit carries the CPU of the run that made
    /// the entry.
    pub fn run(&self, job: &Job, buffer: &Buffer, corner: &Corner, ngspice: &str, launcher: Option<&str>) -> Result<Finished> {
        pool::prepare(job)?;
        let key = key(&job.deck, &job.folder, ngspice).map_err(|e| Error(format!("{}: {e}", job.name)))?;
        let written = written_files(&job.deck).map_err(|e| Error(format!("{}: {e}", job.name)))?;
        if let Some(entry) = self.lookup(&key, ngspice, &written)? {
            let log = files::read_to_string(&entry.join(LOG))?;
            let cpu = recorded_cpu(&entry)?;
            return Ok(Finished { name: job.name.clone(), folder: entry, log, cached: true, cpu: Some(cpu) });
        }

        let finished = pool::execute(job, launcher)?;
        check_outputs(&job.deck, &job.folder, &finished.log)
            .map_err(|e| Error(format!("{}: {e} (log {})", job.name, job.folder.join(LOG).display())))?;
        let Some(cpu) = finished.cpu else {
            fail!("{}: the run has no CPU figure", job.name);
        };
        let stamp = Stamp::new(&key, ngspice, buffer, corner)?;
        let entry = self.store(&stamp, &job.folder, &written, cpu)?;
        Ok(Finished { folder: entry, ..finished })
    }

    fn temporary(&self, key: &str) -> PathBuf {
        static COUNT: AtomicUsize = AtomicUsize::new(0);
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map_or(0, |d| d.subsec_nanos());
        let count = COUNT.fetch_add(1, Ordering::Relaxed);
        self.folder.join(format!(".partial-{}-{}-{nanos}-{count}", &key[..key.len().min(16)], std::process::id()))
    }

    /// moves the entry aside before deleting it, so that a writer can place a new one at once
    fn discard(&self, entry: &Path) -> Result<()> {
        let aside = self.temporary("discarded");
        match std::fs::rename(entry, &aside) {
            Ok(()) if aside.is_dir() => files::remove_dir_all(&aside)?,
            Ok(()) => files::remove_file(&aside)?,
            Err(_) if std::fs::symlink_metadata(entry).is_err() => {}
            Err(e) => fail!("cannot remove cache entry {}: {e}", entry.display()),
        }
        Ok(())
    }
}

fn fill(temporary: &Path, stamp: &Stamp, run: &Path, written: &[Written], cpu: f64) -> Result<()> {
    if !(cpu.is_finite() && cpu >= 0.0) {
        fail!("a CPU figure of {cpu} s");
    }
    std::fs::create_dir(temporary).map_err(|e| files::error(temporary, e))?;
    let mut names: Vec<&str> = written.iter().map(|w| w.file.as_str()).collect();
    names.push(LOG);
    for name in &names {
        std::fs::copy(run.join(name), temporary.join(name))
            .map_err(|e| Error(format!("{}: {e}", run.join(name).display())))?;
    }
    files::write(&temporary.join(STAMP), stamp.text())?;
    files::write(&temporary.join(CPU), format!("{cpu:.6}\n"))?;
    names.extend([STAMP, CPU]);
    names.sort();
    let mut sums = String::new();
    for name in names {
        sums.push_str(&format!("{}  {name}\n", sha256_hex(&files::read(&temporary.join(name))?)));
    }
    files::write(&temporary.join(CHECKSUMS), sums)?;
    Ok(())
}

/// the CPU of the run that made the entry (s)
pub fn recorded_cpu(entry: &Path) -> Result<f64> {
    let path = entry.join(CPU);
    let text = std::fs::read_to_string(&path).map_err(|e| Error(format!("{}: {e}", path.display())))?;
    match text.strip_suffix('\n').map(str::parse::<f64>) {
        Some(Ok(cpu)) if cpu.is_finite() && cpu >= 0.0 && text == format!("{cpu:.6}\n") => Ok(cpu),
        _ => fail!("{}: '{}' is not a CPU figure", path.display(), text.trim_end()),
    }
}

/// why the entry is not whole
fn verify(entry: &Path, key: &str, ngspice: &str, written: &[Written]) -> std::result::Result<(), String> {
    if !entry.is_dir() {
        return Err("is not a folder".into());
    }
    let listed = std::fs::read_to_string(entry.join(CHECKSUMS)).map_err(|e| format!("has no readable checksum file ({e})"))?;
    let mut sums = BTreeMap::new();
    for (index, line) in listed.lines().enumerate() {
        let garbled = || format!("has a garbled checksum line {}", index + 1);
        let (sum, name) = line.split_once("  ").ok_or_else(garbled)?;
        let hexadecimal = sum.len() == 64 && sum.bytes().all(|b| b.is_ascii_digit() || (b'a'..=b'f').contains(&b));
        if !hexadecimal || name.is_empty() || name.contains('/') || name == CHECKSUMS {
            return Err(garbled());
        }
        if sums.insert(name.to_string(), sum.to_string()).is_some() {
            return Err(format!("lists {name} twice in its checksum file"));
        }
    }

    let present = std::fs::read_dir(entry).map_err(|e| format!("cannot be listed ({e})"))?;
    for item in present {
        let name = item.map_err(|e| format!("cannot be listed ({e})"))?.file_name().to_string_lossy().into_owned();
        if name != CHECKSUMS && !sums.contains_key(&name) {
            return Err(format!("holds {name}, which its checksum file does not list"));
        }
    }
    let required = written.iter().map(|w| w.file.as_str()).chain([LOG, STAMP, CPU]);
    for name in required {
        if !sums.contains_key(name) {
            return Err(format!("has no {name} in its checksum file"));
        }
    }
    for (name, sum) in &sums {
        let bytes = std::fs::read(entry.join(name)).map_err(|e| format!("has no readable {name} ({e})"))?;
        if &sha256_hex(&bytes) != sum {
            return Err(format!("has a {name} that does not match its checksum"));
        }

        // A raw file cut short before it was stored matches its checksum, so every plot is read
        // again here.
        if let Some(output) = written.iter().find(|w| &w.file == name) {
            let plots = raw::read_raw(&bytes).map_err(|e| format!("has a damaged {name} ({e})"))?;
            if plots.len() != output.plots.len() {
                return Err(format!("has a {name} of {} plots, but the deck writes {}", plots.len(), output.plots.len()));
            }
        }
    }

    recorded_cpu(entry).map_err(|e| format!("has a bad CPU figure ({e})"))?;
    let stamp = Stamp::read(entry).map_err(|e| format!("has a bad stamp ({e})"))?;
    if stamp.key != key {
        return Err(format!("is stamped with key {}", stamp.key));
    }
    if stamp.ngspice != ngspice {
        return Err(format!("is stamped with {}, not {ngspice}", stamp.ngspice));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const NGSPICE: &str = "ngspice-45";

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("padtab-cache-{name}-{}", std::process::id()));
        if folder.exists() {
            std::fs::remove_dir_all(&folder).unwrap();
        }
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn write(path: &Path, text: &str) {
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
    }

    fn copy_tree(from: &Path, to: &Path) {
        std::fs::create_dir_all(to).unwrap();
        for item in std::fs::read_dir(from).unwrap() {
            let item = item.unwrap();
            if item.file_type().unwrap().is_dir() {
                copy_tree(&item.path(), &to.join(item.file_name()));
            } else {
                std::fs::copy(item.path(), to.join(item.file_name())).unwrap();
            }
        }
    }

    const KIT: &str = "* made-up kit\n\
        .param outside=1\n\
        .lib fast\n\
        .param speed=2\n\
        .include \"fast/devices.spice\"\n\
        .endl fast\n\
        .lib slow\n\
        .param speed=1\n\
        .include slow_only.spice\n\
        .endl slow\n";

    const DECK: &str = "* tiny deck\n\
        .lib ../../../../../models/kit.lib fast\n\
        .INC '../../../../../cases/net.spice'\n\
        v1 a 0 1\n\
        .control\n\
        op\n\
        write out.raw v(a)\n\
        .endc\n\
        .end\n";

    /// a made-up project: kit, netlist and run folder; returns the run folder
    fn project(root: &Path) -> PathBuf {
        write(&root.join("models/kit.lib"), KIT);
        write(&root.join("models/fast/devices.spice"), ".model dfast d is=1e-14\n.Include nested/deep.spice\n");
        write(&root.join("models/fast/nested/deep.spice"), ".param depth=3\n");
        write(&root.join("models/slow_only.spice"), ".param never=1\n");
        write(&root.join("cases/net.spice"), "r1 a 0 1k\n");
        let run = root.join("build/runs/tt_025C/tiny/characterise");
        std::fs::create_dir_all(&run).unwrap();
        run
    }

    #[test]
    fn key_changes_with_every_reached_text() {
        let root = scratch("reached");
        let run = project(&root);
        let original = key(DECK, &run, NGSPICE).unwrap();
        assert_eq!(key(DECK, &run, NGSPICE).unwrap(), original);

        // each edit is one byte
        for (file, from, to) in [
            ("models/fast/nested/deep.spice", "depth=3", "depth=4"),
            ("models/fast/devices.spice", "is=1e-14\n", "is=1e-14 \n"),
            ("cases/net.spice", "1k", "2k"),
            ("models/kit.lib", "speed=2", "speed=3"),
        ] {
            let path = root.join(file);
            let before = std::fs::read_to_string(&path).unwrap();
            std::fs::write(&path, before.replacen(from, to, 1)).unwrap();
            assert_ne!(key(DECK, &run, NGSPICE).unwrap(), original, "{file}");
            std::fs::write(&path, before).unwrap();
        }
        assert_eq!(key(DECK, &run, NGSPICE).unwrap(), original);

        assert_ne!(key(&DECK.replace("v1 a 0 1", "v1 a 0 2"), &run, NGSPICE).unwrap(), original);
        assert_ne!(key(&format!("{DECK}\n"), &run, NGSPICE).unwrap(), original);
        assert_ne!(key(DECK, &run, "ngspice-44").unwrap(), original);
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn key_ignores_unreached_text() {
        let root = scratch("unreached");
        let run = project(&root);
        let original = key(DECK, &run, NGSPICE).unwrap();

        write(&root.join("models/kit.lib"), &KIT.replace("speed=1", "speed=0.5").replace("outside=1", "outside=2"));
        write(&root.join("models/slow_only.spice"), ".param never=2\n");
        assert_eq!(key(DECK, &run, NGSPICE).unwrap(), original);
        std::fs::remove_file(root.join("models/slow_only.spice")).unwrap();
        assert_eq!(key(DECK, &run, NGSPICE).unwrap(), original);

        // the other section is reached once the deck calls it
        let slow = DECK.replace("kit.lib fast", "kit.lib slow");
        let err = key(&slow, &run, NGSPICE).unwrap_err().0;
        assert!(err.contains("slow_only.spice") && err.contains("section slow"), "{err}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn missing_reached_file_or_section_fails() {
        let root = scratch("missing");
        let run = project(&root);
        std::fs::remove_file(root.join("models/fast/nested/deep.spice")).unwrap();
        let err = key(DECK, &run, NGSPICE).unwrap_err().0;
        assert!(err.contains("nested/deep.spice") && err.contains("line 2"), "{err}");

        let run = project(&root);
        for (deck, expected) in [
            (DECK.replace("kit.lib fast", "kit.lib medium"), "no section medium"),
            (DECK.replace("kit.lib fast", "kid.lib fast"), "kid.lib"),
            (DECK.replace("net.spice'", "net.spic'"), "net.spic"),
            (DECK.replace(".INC '../../../../../cases/net.spice'", ".include"), "names no file"),
            (DECK.replace("kit.lib fast", "kit.lib"), "has no .endl"),
            (DECK.replace("kit.lib fast", "kit.lib fast slow"), "takes a file and a section"),
        ] {
            let err = key(&deck, &run, NGSPICE).unwrap_err().0;
            assert!(err.contains(expected), "{expected}: {err}");
        }
        write(&root.join("models/kit.lib"), &KIT.replace(".endl fast\n", ""));
        let err = key(DECK, &run, NGSPICE).unwrap_err().0;
        assert!(err.contains("has no .endl"), "{err}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn include_forms_are_all_followed() {
        let root = scratch("forms");
        let run = project(&root);
        for line in [
            ".include ../../../../../cases/net.spice",
            ".INCLUDE \"../../../../../cases/net.spice\"",
            "  .inc '../../../../../cases/net.spice' $ netlist",
            ".lib '../../../../../models/kit.lib' FAST",
        ] {
            let deck = format!("* forms\n{line}\n.end\n");
            let original = key(&deck, &run, NGSPICE).unwrap();
            for file in ["cases/net.spice", "models/fast/nested/deep.spice"] {
                let path = root.join(file);
                let before = std::fs::read_to_string(&path).unwrap();
                std::fs::write(&path, before.clone() + "* changed\n").unwrap();
                let changed = key(&deck, &run, NGSPICE).unwrap();
                std::fs::write(&path, &before).unwrap();
                assert_eq!(changed != original, line.contains(".lib") == file.starts_with("models"), "{line}, {file}");
            }
        }
        // a file named by its absolute path
        let absolute = format!("* absolute\n.include {}\n.end\n", root.join("cases/net.spice").display());
        let original = key(&absolute, &run, NGSPICE).unwrap();
        write(&root.join("cases/net.spice"), "r1 a 0 2k\n");
        assert_ne!(key(&absolute, &run, NGSPICE).unwrap(), original);
        std::fs::remove_dir_all(&root).unwrap();
    }

    #[test]
    fn key_of_a_project_copy_is_the_same() {
        let base = scratch("copy");
        let run = project(&base.join("original"));
        copy_tree(&base.join("original"), &base.join("elsewhere/copy"));
        let copied = base.join("elsewhere/copy/build/runs/tt_025C/tiny/characterise");
        assert_eq!(key(DECK, &run, NGSPICE).unwrap(), key(DECK, &copied, NGSPICE).unwrap());
        write(&base.join("elsewhere/copy/cases/net.spice"), "r1 a 0 1k \n");
        assert_ne!(key(DECK, &run, NGSPICE).unwrap(), key(DECK, &copied, NGSPICE).unwrap());
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn characterise_key_of_a_project_copy_is_the_same() {
        let source = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let base = scratch("characterise-copy");
        let corner = Corner::load(&source.join("tests/cases/corners/tt_025C.toml")).unwrap();
        let mut keys = Vec::new();
        for root in [base.join("original"), base.join("moved/further/copy")] {
            copy_tree(&source.join("templates"), &root.join("templates"));
            copy_tree(&source.join("tests/cases"), &root.join("tests/cases"));
            let buffers = crate::corner::load_buffers(&root.join("tests/cases/buffers.toml")).unwrap();
            let run = pool::run_folder(&root, &[&corner.name, &buffers[0].name, "characterise"]);
            std::fs::create_dir_all(&run).unwrap();
            let grid = crate::grid::fixtures(1.8, crate::grid::step("vddq_1v8").unwrap()).unwrap();
            let deck = crate::extract::characterise_deck(&root, &buffers[0], &corner, &run, &grid, crate::extract::Stop::Settled).unwrap();
            assert!(deck.contains(".include ../../../../../tests/cases/buf_svt.spice\n"), "{deck}");
            keys.push(key(&deck, &run, NGSPICE).unwrap());
        }
        assert_eq!(keys[0], keys[1]);
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn write_lines_give_the_output_files() {
        let deck = "* t\nwrite outside.raw v(a)\n.control\nwrite a.raw v(x)\nset appendwrite\nwrite a.raw v(y) i(v1)\n\
                    write b.raw\nunset appendwrite\nwrite b.raw v(w)\n.endc\n.end\n";
        let files = written_files(deck).unwrap();
        assert_eq!(files.len(), 2);
        assert_eq!(files[0], Written { file: "a.raw".into(), plots: vec![vec!["v(x)".into()], vec!["v(y)".into(), "i(v1)".into()]] });
        assert_eq!(files[1], Written { file: "b.raw".into(), plots: vec![vec!["v(w)".into()]] });

        for bad in ["write", "write ../a.raw v(x)", "write sub/a.raw", "write stamp v(x)", "write run.log"] {
            assert!(written_files(&format!(".control\n{bad}\n.endc\n")).is_err(), "{bad}");
        }
        assert!(written_files("* t\nwrite a.raw v(x)\n.end\n").is_err());
    }

    #[test]
    fn outputs_are_checked_against_the_write_lines() {
        let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/raw");
        let deck = std::fs::read_to_string(folder.join("mixed.sp")).unwrap();
        check_outputs(&deck, &folder, "vend                =  7.5e-01\n").unwrap();

        let extra_vector = deck.replace("write mixed.raw v(out) vin#branch", "write mixed.raw v(out) vin#branch v(in2)");
        let err = check_outputs(&extra_vector, &folder, "").unwrap_err().0;
        assert!(err.contains("v(in2)") && err.contains("plot 2"), "{err}");
        let one_plot_less = deck.replace("tran 20p 10n\nwrite mixed.raw v(out) i(vin)\n", "tran 20p 10n\n");
        assert!(check_outputs(&one_plot_less, &folder, "").unwrap_err().0.contains("holds 4 plots"));
        let err = check_outputs(&deck, &folder, "Error: measure  vend  : out of interval\n").unwrap_err().0;
        assert!(err.contains("measure failed: vend"), "{err}");
        assert!(check_outputs(&deck.replace("mixed.raw", "absent.raw"), &folder, "").is_err());

        // `all` asks for every vector of its plot, which must hold some, in place of names
        let all = deck.replace("write mixed.raw v(out) vin#branch", "write mixed.raw all");
        check_outputs(&all, &folder, "").unwrap();
        let all_and_more = deck.replace("write mixed.raw v(out) vin#branch", "write mixed.raw all v(in2)");
        assert!(check_outputs(&all_and_more, &folder, "").is_err());
    }

    fn corner(name: &str, process: &str, temp: f64, vddq: f64, other: f64) -> Corner {
        let supply = [("vddq_1v8".to_string(), vddq), ("vddq_3v3".to_string(), other)].into_iter().collect();
        Corner { name: name.into(), process: process.into(), temp, supply }
    }

    fn buffer(name: &str) -> Buffer {
        Buffer { name: name.into(), netlist: PathBuf::from("tiny.spice"), class: "vddq_1v8".into() }
    }

    fn some_key() -> String {
        sha256_hex(b"some deck")
    }

    #[test]
    fn stamp_round_trips_and_garbled_stamps_fail() {
        let stamp = Stamp::new(&some_key(), NGSPICE, &buffer("tiny"), &corner("ss_100C", "ss", 100.0, 1.62, 3.0)).unwrap();
        assert_eq!(stamp.vddq, 1.62);
        assert_eq!(Stamp::parse(&stamp.text()).unwrap(), stamp);

        let text = stamp.text();
        let garbled = [
            String::new(),
            text.replace("temp = 100\n", ""),
            text.replace("temp = 100", "temp = 100C"),
            text.replace("temp = 100", "temp = NaN"),
            text.replace("vddq = 1.62", "vddq = 0"),
            text.replace("process = ss", "process = "),
            text.replace("process = ss", "process=ss"),
            format!("{text}temp = 100\n"),
            format!("{text}owner = nobody\n"),
            text.replace(&some_key(), &some_key()[1..]),
            text.replace(&some_key(), &format!("{}0", some_key())),
            text.replace(&some_key(), &some_key().to_uppercase()),
            text[..text.len() / 2].to_string(),
        ];
        for bad in &garbled {
            assert!(Stamp::parse(bad).is_err(), "{bad}");
        }

        let folder = scratch("stamp");
        assert!(Stamp::read(&folder).is_err());
        std::fs::write(folder.join(STAMP), &text[..text.len() - 3]).unwrap();
        assert!(Stamp::read(&folder).is_err());
        std::fs::write(folder.join(STAMP), &text).unwrap();
        assert_eq!(Stamp::read(&folder).unwrap(), stamp);
        assert!(Stamp::new(&some_key(), NGSPICE, &buffer("tiny"), &corner("ss\n100C", "ss", 100.0, 1.62, 3.0)).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn entry_of_another_corner_is_refused() {
        let folder = scratch("corner");
        let tt = corner("tt_025C", "tt", 25.0, 1.8, 3.3);
        let tiny = buffer("tiny");
        assert!(check_entry(&folder, &tiny, &tt).is_err());

        let written = Stamp::new(&some_key(), NGSPICE, &tiny, &corner("ss_100C", "ss", 100.0, 1.62, 3.0)).unwrap();
        std::fs::write(folder.join(STAMP), written.text()).unwrap();
        let err = check_entry(&folder, &tiny, &tt).unwrap_err().0;
        assert!(err.contains("ss_100C") && err.contains("tt_025C") && err.contains("refused"), "{err}");

        let written = Stamp::new(&some_key(), NGSPICE, &tiny, &tt).unwrap();
        std::fs::write(folder.join(STAMP), written.text()).unwrap();
        let accepted = [
            corner("typical", "tt", 25.0, 1.8, 3.0),
            corner("tt_025C", "tt", 25.0, 1.8000000001, 3.3),
        ];
        for other in &accepted {
            check_entry(&folder, &tiny, other).unwrap();
        }
        let refused = [
            corner("tt_025C", "ss", 25.0, 1.8, 3.3),
            corner("tt_025C", "tt", 25.000000000000004, 1.8, 3.3),
            corner("tt_025C", "tt", 25.0, 1.800000001, 3.3),
            corner("tt_025C", "tt", 25.0, 1.62, 3.3),
        ];
        for other in &refused {
            assert!(check_entry(&folder, &tiny, other).is_err(), "{other:?}");
        }
        assert!(check_entry(&folder, &buffer("other"), &tt).is_err());
        let unclassed = Buffer { class: "vddq_5v0".into(), ..tiny.clone() };
        assert!(check_entry(&folder, &unclassed, &tt).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    /// a binary raw file of one plot of v(a), as DECK writes it
    fn raw_of(value: f64, points: usize) -> Vec<u8> {
        let header = format!(
            "Title: * tiny deck\nDate: Thu Jan  1 00:00:00  1970\nPlotname: Operating Point\nFlags: real\n\
             No. Variables: 1\nNo. Points: {points}\nVariables:\n\t0\tv(a)\tvoltage\nBinary:\n"
        );
        let data = (0..points).flat_map(|_| value.to_le_bytes());
        header.into_bytes().into_iter().chain(data).collect()
    }

    /// a stored entry of a made-up run: out.raw, run.log
    fn stored(cache: &Cache, run: &Path, raw: &[u8]) -> (PathBuf, Vec<Written>) {
        write(&run.join("out.raw"), "");
        std::fs::write(run.join("out.raw"), raw).unwrap();
        std::fs::write(run.join(LOG), "log\n").unwrap();
        let written = written_files(DECK).unwrap();
        let stamp = Stamp::new(&some_key(), NGSPICE, &buffer("tiny"), &corner("tt_025C", "tt", 25.0, 1.8, 3.3)).unwrap();
        (cache.store(&stamp, run, &written, 1.25).unwrap(), written)
    }

    #[test]
    fn damaged_entries_are_removed() {
        let base = scratch("damaged");
        let cache = Cache::open(&base.join("cache")).unwrap();
        let run = base.join("run");
        let raw = raw_of(1.0, 512);

        let (entry, written) = stored(&cache, &run, &raw);
        assert_eq!(cache.lookup(&some_key(), NGSPICE, &written).unwrap(), Some(entry.clone()));
        assert_eq!(recorded_cpu(&entry).unwrap(), 1.25);
        assert_eq!(cache.lookup(&some_key(), "ngspice-44", &written).unwrap(), None);
        assert!(!entry.exists());

        // a run without a CPU figure is not stored
        let stamp = Stamp::new(&some_key(), NGSPICE, &buffer("tiny"), &corner("tt_025C", "tt", 25.0, 1.8, 3.3)).unwrap();
        for cpu in [f64::NAN, -1.0, f64::INFINITY] {
            assert!(cache.store(&stamp, &run, &written, cpu).is_err(), "{cpu}");
        }
        assert!(!entry.exists() && leftovers(&cache).is_empty());

        let damages = [
            "raw one byte short",
            "raw one byte changed",
            "raw one value short, checksum refreshed",
            "raw with a plot the deck does not write, checksum refreshed",
            "raw missing",
            "log missing",
            "stamp missing",
            "checksums missing",
            "checksums empty",
            "checksums short",
            "checksum line garbled",
            "unlisted file",
            "stamp garbled, checksum refreshed",
            "cpu missing",
            "cpu garbled, checksum refreshed",
        ];
        for what in damages {
            let (entry, written) = stored(&cache, &run, &raw);
            damage(&entry, what);
            assert_eq!(cache.lookup(&some_key(), NGSPICE, &written).unwrap(), None, "{what}");
            assert!(!entry.exists(), "{what}");
        }

        // an entry filed under another key
        let (entry, written) = stored(&cache, &run, &raw);
        let elsewhere = cache.entry(&sha256_hex(b"another deck"));
        std::fs::rename(&entry, &elsewhere).unwrap();
        assert_eq!(cache.lookup(&sha256_hex(b"another deck"), NGSPICE, &written).unwrap(), None);
        assert!(!elsewhere.exists());
        std::fs::remove_dir_all(&base).unwrap();
    }

    fn damage(entry: &Path, what: &str) {
        let checksums = std::fs::read_to_string(entry.join(CHECKSUMS)).unwrap();
        let raw = std::fs::read(entry.join("out.raw")).unwrap_or_default();
        match what {
            "raw one byte short" => std::fs::write(entry.join("out.raw"), &raw[..raw.len() - 1]).unwrap(),
            "raw one byte changed" => std::fs::write(entry.join("out.raw"), [&raw[..raw.len() - 1], &[0x40]].concat()).unwrap(),
            "raw one value short, checksum refreshed" => refreshed(entry, "out.raw", &raw[..raw.len() - 8], &checksums),
            "raw with a plot the deck does not write, checksum refreshed" => {
                refreshed(entry, "out.raw", &[raw.clone(), raw_of(2.0, 3)].concat(), &checksums)
            }
            "raw missing" => std::fs::remove_file(entry.join("out.raw")).unwrap(),
            "log missing" => std::fs::remove_file(entry.join(LOG)).unwrap(),
            "stamp missing" => std::fs::remove_file(entry.join(STAMP)).unwrap(),
            "checksums missing" => std::fs::remove_file(entry.join(CHECKSUMS)).unwrap(),
            "checksums empty" => std::fs::write(entry.join(CHECKSUMS), "").unwrap(),
            "checksums short" => std::fs::write(entry.join(CHECKSUMS), &checksums[..checksums.len() - 2]).unwrap(),
            "checksum line garbled" => std::fs::write(entry.join(CHECKSUMS), checksums.replacen("  ", " ", 1)).unwrap(),
            "unlisted file" => std::fs::write(entry.join("extra.raw"), "x").unwrap(),
            "stamp garbled, checksum refreshed" => {
                let stamp = std::fs::read_to_string(entry.join(STAMP)).unwrap().replace("temp = 25", "temp = warm");
                refreshed(entry, STAMP, stamp.as_bytes(), &checksums);
            }
            "cpu missing" => std::fs::remove_file(entry.join(CPU)).unwrap(),
            "cpu garbled, checksum refreshed" => refreshed(entry, CPU, b"1.25 s\n", &checksums),
            _ => unreachable!("{what}"),
        }
    }

    /// `name` rewritten to `contents`, with its checksum line to match
    fn refreshed(entry: &Path, name: &str, contents: &[u8], checksums: &str) {
        std::fs::write(entry.join(name), contents).unwrap();
        let fresh: String = checksums
            .lines()
            .map(|l| if l.ends_with(&format!("  {name}")) { format!("{}  {name}\n", sha256_hex(contents)) } else { format!("{l}\n") })
            .collect();
        std::fs::write(entry.join(CHECKSUMS), fresh).unwrap();
    }

    fn leftovers(cache: &Cache) -> Vec<String> {
        std::fs::read_dir(cache.folder())
            .unwrap()
            .map(|i| i.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|name| name.starts_with('.'))
            .collect()
    }

    #[test]
    fn racing_writers_leave_one_entry() {
        let base = scratch("race");
        let cache = Cache::open(&base.join("cache")).unwrap();
        for round in 0..20 {
            let barrier = std::sync::Barrier::new(2);
            let places: Vec<PathBuf> = std::thread::scope(|scope| {
                let writers: Vec<_> = (0..2)
                    .map(|writer| {
                        let (cache, barrier, base) = (&cache, &barrier, &base);
                        scope.spawn(move || {
                            let run = base.join(format!("run{round}-{writer}"));
                            write(&run.join(LOG), "log\n");
                            std::fs::write(run.join("out.raw"), raw_of(round as f64, 12_500)).unwrap();
                            let written = written_files(DECK).unwrap();
                            let key = sha256_hex(format!("round {round}").as_bytes());
                            let stamp = Stamp { key, ..Stamp::new(&some_key(), NGSPICE, &buffer("tiny"), &corner("tt", "tt", 25.0, 1.8, 3.3)).unwrap() };
                            barrier.wait();
                            cache.store(&stamp, &run, &written, 1.25).unwrap()
                        })
                    })
                    .collect();
                writers.into_iter().map(|w| w.join().unwrap()).collect()
            });
            assert_eq!(places[0], places[1]);
            let key = sha256_hex(format!("round {round}").as_bytes());
            assert_eq!(cache.lookup(&key, NGSPICE, &written_files(DECK).unwrap()).unwrap(), Some(places[0].clone()));
        }
        assert!(leftovers(&cache).is_empty(), "{:?}", leftovers(&cache));
        std::fs::remove_dir_all(&base).unwrap();
    }

    /// a raw file without its Date line, which a second run can change
    fn undated(raw: &[u8]) -> Vec<u8> {
        let start = raw.windows(6).position(|w| w == b"\nDate:").expect("raw file without a Date line") + 1;
        let end = start + raw[start..].iter().position(|&b| b == b'\n').unwrap();
        [&raw[..start], &raw[end..]].concat()
    }

    const TINY: &str = "* cached run\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nset filetype=binary\nop\nwrite out.raw v(b) i(v1)\n.endc\n.end\n";

    fn job(base: &Path, name: &str, deck: &str) -> Job {
        Job { name: name.into(), folder: base.join(name), deck: deck.into() }
    }

    #[test]
    fn runs_are_cached_and_damaged_entries_run_again() {
        let _lock = pool::ngspice_test_lock();
        let base = scratch("run");
        let cache = Cache::open(&base.join("cache")).unwrap();
        let (tiny, tt) = (buffer("tiny"), corner("tt_025C", "tt", 25.0, 1.8, 3.3));

        let first = cache.run(&job(&base, "one", TINY), &tiny, &tt, NGSPICE, None).unwrap();
        assert!(!first.cached);
        assert!(first.folder.starts_with(cache.folder()));
        let second = cache.run(&job(&base, "two", TINY), &tiny, &tt, NGSPICE, None).unwrap();
        assert!(second.cached);
        assert!((second.cpu.unwrap() - first.cpu.unwrap()).abs() <= 0.5e-6, "{:?} against {:?}", second.cpu, first.cpu);
        assert_eq!((second.folder.clone(), second.log.clone()), (first.folder.clone(), first.log.clone()));
        assert!(!base.join("two/out.raw").exists() && base.join("two/deck.sp").exists());

        let raw = std::fs::read(first.folder.join("out.raw")).unwrap();
        std::fs::write(first.folder.join("out.raw"), &raw[..raw.len() - 1]).unwrap();
        let third = cache.run(&job(&base, "three", TINY), &tiny, &tt, NGSPICE, None).unwrap();
        assert!(!third.cached);
        assert_eq!(undated(&std::fs::read(third.folder.join("out.raw")).unwrap()), undated(&raw));
        check_entry(&third.folder, &tiny, &tt).unwrap();

        // two runs of one key side by side
        let racing = TINY.replace("1k", "2k");
        let results: Vec<Finished> = std::thread::scope(|scope| {
            let runs: Vec<_> = ["left", "right"]
                .map(|name| {
                    let (cache, base, racing, tiny, tt) = (&cache, &base, &racing, &tiny, &tt);
                    scope.spawn(move || cache.run(&job(base, name, racing), tiny, tt, NGSPICE, None).unwrap())
                })
                .into();
            runs.into_iter().map(|r| r.join().unwrap()).collect()
        });
        assert_eq!(results[0].folder, results[1].folder);
        assert_eq!(std::fs::read_dir(cache.folder()).unwrap().count(), 2);
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn cut_raw_with_a_matching_checksum_runs_again() {
        let _lock = pool::ngspice_test_lock();
        let base = scratch("cut");
        let cache = Cache::open(&base.join("cache")).unwrap();
        let (tiny, tt) = (buffer("tiny"), corner("tt_025C", "tt", 25.0, 1.8, 3.3));
        let first = cache.run(&job(&base, "one", TINY), &tiny, &tt, NGSPICE, None).unwrap();
        let raw = std::fs::read(first.folder.join("out.raw")).unwrap();
        let checksums = std::fs::read_to_string(first.folder.join(CHECKSUMS)).unwrap();
        refreshed(&first.folder, "out.raw", &raw[..raw.len() - 8], &checksums);

        let second = cache.run(&job(&base, "two", TINY), &tiny, &tt, NGSPICE, None).unwrap();
        assert!(!second.cached);
        assert_eq!(raw::read_raw_file(&second.folder.join("out.raw")).unwrap().len(), 1);
        assert_eq!(undated(&std::fs::read(second.folder.join("out.raw")).unwrap()), undated(&raw));
        std::fs::remove_dir_all(&base).unwrap();
    }

    #[test]
    fn failed_runs_are_not_cached() {
        let _lock = pool::ngspice_test_lock();
        let base = scratch("failed");
        let cache = Cache::open(&base.join("cache")).unwrap();
        let (tiny, tt) = (buffer("tiny"), corner("tt_025C", "tt", 25.0, 1.8, 3.3));
        let decks = [
            TINY.replace("write out.raw v(b) i(v1)", "write out.raw v(nowhere)"),
            TINY.replace("op\n", "op\nmeas op vb find v(b) at=1\n"),
            TINY.replace("r2 b 0 1k", "r2 b 0 1k\nxmissing b 0 nosuchsubckt"),
        ];
        for (index, deck) in decks.iter().enumerate() {
            let err = cache.run(&job(&base, &format!("bad{index}"), deck), &tiny, &tt, NGSPICE, None).unwrap_err().0;
            assert!(err.contains("run.log"), "{err}");
        }
        assert_eq!(std::fs::read_dir(cache.folder()).unwrap().count(), 0);
        std::fs::remove_dir_all(&base).unwrap();
    }
}
