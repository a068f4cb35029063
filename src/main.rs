use std::path::PathBuf;
use std::process::ExitCode;

use padtab::characterise;
use padtab::cli;

const USAGE: &str = "usage:
  padtab characterise [--corner FILE]... [--buffers FILE] [--buffer NAME]... [--jobs N]
                        [--launcher CMD] [--cache DIR] [--grid-step V] [--pending FILE]
                        [--with-left-out]
  padtab bench --load vfix0 [--buffer NAME] [--corner FILE] [--buffers FILE] [--jobs N]
  padtab playback MODEL.ibs --edges T:r,T:f,... [--plain] --out FILE
  padtab report";

fn main() -> ExitCode {
    let mut words: Vec<String> = std::env::args().skip(1).collect();
    if words.is_empty() {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let command = words.remove(0);
    let outcome = match command.as_str() {
        "characterise" => run_characterise(&mut words).map_err(|e| e.to_string()),
        "bench" => padtab::bench::main(&mut words),
        "playback" => padtab::playback::main(&mut words),
        "report" => padtab::report::main(&words),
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

fn run_characterise(args: &mut Vec<String>) -> padtab::model::Result<()> {
    let options = characterise::Options {
        root: PathBuf::from("."),
        corners: match cli::take_all(args, "--corner")? {
            corners if corners.is_empty() => vec![PathBuf::from("tests/cases/corners/tt_025C.toml")],
            corners => corners.into_iter().map(PathBuf::from).collect(),
        },
        buffers: PathBuf::from(cli::take(args, "--buffers")?.unwrap_or("tests/cases/buffers.toml".into())),
        only: cli::take_all(args, "--buffer")?,
        jobs: cli::count(args, "--jobs", 2)?,
        launcher: cli::take(args, "--launcher")?,
        cache: PathBuf::from(cli::take(args, "--cache")?.unwrap_or("build/cache".into())),
        grid_step: match cli::take(args, "--grid-step")? {
            Some(text) => Some(text.parse().map_err(|_| padtab::model::Error(format!("--grid-step takes a voltage, not {text}")))?),
            None => None,
        },
        pending: PathBuf::from(cli::take(args, "--pending")?.unwrap_or("signoff/pending".into())),
        with_left_out: cli::flag(args, "--with-left-out"),
    };
    cli::finish(args)?;
    for path in characterise::run(&options)? {
        println!("{}", path.display());
    }
    Ok(())
}
