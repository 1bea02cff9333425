use std::path::PathBuf;
use std::process::ExitCode;

use sarprobe::{Error, blocks, kit, sizing};

const USAGE: &str = "usage: sarprobe size BLOCK [--kit NAME] [--build DIR]
       sarprobe generate BLOCK [--kit NAME] [--build DIR] [--sizes FILE]";

struct Options {
    command: String,
    block: String,
    build: PathBuf,
    sizes: Option<PathBuf>,
}

fn parse(arguments: &[String]) -> Result<Options, Error> {
    let usage = || Error::Input(USAGE.to_string());
    let mut words = arguments.iter();
    let command = words.next().ok_or_else(usage)?.clone();
    let block = words.next().ok_or_else(usage)?.clone();
    let mut options = Options {
        command,
        block,
        build: PathBuf::from("build"),
        sizes: None,
    };
    while let Some(flag) = words.next() {
        let value = words.next().ok_or_else(usage)?;
        match flag.as_str() {
            "--kit" => kit::check_name(value)?,
            "--build" => options.build = PathBuf::from(value),
            "--sizes" if options.command == "generate" => {
                options.sizes = Some(PathBuf::from(value))
            }
            _ => return Err(usage()),
        }
    }
    Ok(options)
}

fn run(arguments: &[String]) -> Result<(), Error> {
    let options = parse(arguments)?;
    if !blocks::BLOCKS.contains(&options.block.as_str()) {
        return Err(blocks::unknown_block(&options.block));
    }
    match options.command.as_str() {
        "size" => {
            let report = sizing::switch::size(&options.build)?;
            println!("{}", report.display());
        }
        "generate" => {
            let sizes = options
                .sizes
                .unwrap_or_else(|| sizing::sizes_file(&options.build, &options.block));
            let outputs = blocks::generate(&options.block, &sizes, &options.build)?;
            for path in [&outputs.spice, &outputs.script, &outputs.gds, &outputs.lef] {
                println!("{}", path.display());
            }
        }
        _ => return Err(Error::Input(USAGE.to_string())),
    }
    Ok(())
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("sarprobe: {error}");
            ExitCode::from(match error {
                Error::Input(_) => 2,
                _ => 1,
            })
        }
    }
}
