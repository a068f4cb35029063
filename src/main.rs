use std::path::PathBuf;
use std::process::ExitCode;

use padtab::characterise;

const USAGE: &str = "usage:
  padtab characterise [--corner FILE] [--buffers FILE] [--jobs N] [--launcher CMD]
  padtab bench --load vfix0 [--buffer NAME] [--corner FILE] [--plain] [--jobs N]
  padtab playback MODEL.ibs --edges T:r,T:f,... [--plain] --out FILE";

struct Args {
    words: Vec<String>,
}

impl Args {
    fn value(&mut self, name: &str) -> Result<Option<String>, String> {
        match self.words.iter().position(|w| w == name) {
            Some(i) if i + 1 < self.words.len() => {
                let value = self.words.remove(i + 1);
                self.words.remove(i);
                Ok(Some(value))
            }
            Some(_) => Err(format!("{name} needs a value")),
            None => Ok(None),
        }
    }

    fn finish(&self) -> Result<(), String> {
        match self.words.first() {
            Some(word) => Err(format!("unexpected argument {word}")),
            None => Ok(()),
        }
    }
}

fn jobs(args: &mut Args) -> Result<usize, String> {
    match args.value("--jobs")? {
        Some(text) => match text.parse::<usize>() {
            Ok(n) if n > 0 => Ok(n),
            _ => Err(format!("--jobs takes a positive count, not {text}")),
        },
        None => Ok(2),
    }
}

fn main() -> ExitCode {
    let mut words: Vec<String> = std::env::args().skip(1).collect();
    if words.is_empty() {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let command = words.remove(0);
    let mut args = Args { words };
    let outcome = match command.as_str() {
        "characterise" => run_characterise(&mut args),
        "bench" => padtab::bench::main(&mut args.words),
        "playback" => padtab::playback::main(&mut args.words),
        "help" | "--help" | "-h" => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(format!("unknown command {command}\n{USAGE}")),
    };
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("padtab: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run_characterise(args: &mut Args) -> Result<(), String> {
    let options = characterise::Options {
        root: PathBuf::from("."),
        corner: PathBuf::from(args.value("--corner")?.unwrap_or("tests/cases/corners/tt_025C.toml".into())),
        buffers: PathBuf::from(args.value("--buffers")?.unwrap_or("tests/cases/buffers.toml".into())),
        jobs: jobs(args)?,
        launcher: args.value("--launcher")?,
    };
    args.finish()?;
    let written = characterise::run(&options).map_err(|e| e.to_string())?;
    for path in written {
        println!("{}", path.display());
    }
    Ok(())
}
