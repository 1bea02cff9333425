use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use sarprobe::lut::{self, Device, mismatch, mos, npn, sweep};
use sarprobe::wiring::{self, Wiring};
use sarprobe::{Error, agree, aperture, blocks, corner, kit, measure, sizing, spice};

const USAGE: &str = "usage: sarprobe sweep DEVICE... [-j N] [--tables DIR] [--build DIR]
       sarprobe lookup DEVICE --corner NAME --l UM [--w UM] (--vgs V | --gm-id X) --vds V [--vsb V] [--tables DIR]
       sarprobe lookup npn13G2 --corner NAME --nx N --temp C --ic A [--tables DIR]
       sarprobe size BLOCK [--kit NAME] [--build DIR] [--tables DIR]
       sarprobe generate BLOCK [--kit NAME] [--build DIR] [--sizes FILE]
       sarprobe aperture [--build DIR]
       sarprobe agree buffer [--build DIR] [--tables DIR] [-j N]
       sarprobe agree sampler [--build DIR] [--runs DIR] [--wiring FILE] [--pending FILE]
       sarprobe agree monitor [--build DIR] [--tables DIR] [--runs DIR] [--pending FILE]
       sarprobe fft FILE --periods J [--name NAME] [--amplitude V] [--against FILE]
       sarprobe wiring FILE [--cell NAME] [--output FILE]
DEVICE is sg13_lv_nmos, sg13_lv_pmos, npn13G2 or all. sweep also takes mismatch, the
mismatch coefficients of both MOS devices, which all includes.";

/// Sign-off's runs of the monitor's benches, which the agreement checks read.
const RUNS: &str = "build/signoff/monitor/spec";

/// Words of the command line: the command, its positional words and its flags.
struct Arguments {
    command: String,
    words: Vec<String>,
    flags: BTreeMap<String, String>,
}

fn usage() -> Error {
    Error::Input(USAGE.to_string())
}

fn split(arguments: &[String], allowed: &[&str]) -> Result<Arguments, Error> {
    let mut items = arguments.iter();
    let command = items.next().ok_or_else(usage)?.clone();
    let mut words = Vec::new();
    let mut flags = BTreeMap::new();
    while let Some(item) = items.next() {
        if item.starts_with('-') && item.len() > 1 && item.parse::<f64>().is_err() {
            if !allowed.contains(&item.as_str()) {
                return Err(Error::Input(format!(
                    "{command}: unknown option {item}\n{USAGE}"
                )));
            }
            let value = items
                .next()
                .ok_or_else(|| Error::Input(format!("{command}: {item} needs a value")))?;
            if flags.insert(item.clone(), value.clone()).is_some() {
                return Err(Error::Input(format!("{command}: {item} is given twice")));
            }
        } else {
            words.push(item.clone());
        }
    }
    Ok(Arguments {
        command,
        words,
        flags,
    })
}

impl Arguments {
    fn path(&self, flag: &str, default: &str) -> PathBuf {
        PathBuf::from(self.flags.get(flag).map(String::as_str).unwrap_or(default))
    }

    fn number(&self, flag: &str) -> Result<Option<f64>, Error> {
        self.flags
            .get(flag)
            .map(|text| {
                text.parse::<f64>()
                    .ok()
                    .filter(|value| value.is_finite())
                    .ok_or_else(|| Error::Input(format!("{flag} '{text}' is not a number")))
            })
            .transpose()
    }

    fn required(&self, flag: &str) -> Result<f64, Error> {
        self.number(flag)?
            .ok_or_else(|| Error::Input(format!("{}: {flag} is needed\n{USAGE}", self.command)))
    }

    /// Refuses options that belong to another kind of device.
    fn refuse(&self, flags: &[&str], kind: &str) -> Result<(), Error> {
        match flags.iter().find(|flag| self.flags.contains_key(**flag)) {
            Some(flag) => Err(Error::Input(format!(
                "{} {}: {flag} is {kind}",
                self.command,
                self.words.join(" ")
            ))),
            None => Ok(()),
        }
    }

    fn check_kit(&self) -> Result<(), Error> {
        match self.flags.get("--kit") {
            Some(name) => kit::check_name(name),
            None => Ok(()),
        }
    }

    fn block(&self) -> Result<&str, Error> {
        let [block] = self.words.as_slice() else {
            return Err(usage());
        };
        if !blocks::BLOCKS.contains(&block.as_str()) {
            return Err(blocks::unknown_block(block));
        }
        Ok(block)
    }
}

fn run(arguments: &[String]) -> Result<(), Error> {
    match arguments.first().map(String::as_str) {
        Some("sweep") => run_sweep(&split(arguments, &["-j", "--tables", "--build"])?),
        Some("lookup") => run_lookup(&split(
            arguments,
            &[
                "--corner", "--l", "--w", "--vgs", "--gm-id", "--vds", "--vsb", "--nx", "--temp",
                "--ic", "--tables",
            ],
        )?),
        Some("size") => {
            let arguments = split(arguments, &["--kit", "--build", "--tables"])?;
            arguments.check_kit()?;
            let [block] = arguments.words.as_slice() else {
                return Err(usage());
            };
            let build = arguments.path("--build", "build");
            let tables = arguments.path("--tables", lut::FOLDER);
            let reports = match block.as_str() {
                "switch" => vec![sizing::switch::size(&build, &tables)?],
                "sampler" => vec![sizing::bootstrap::size(&build, &tables)?],
                "buffer" => vec![sizing::buffer::size(&build, &tables)?],
                "monitor" => vec![
                    sizing::buffer::size(&build, &tables)?,
                    sizing::switch::size(&build, &tables)?,
                    sizing::bootstrap::size(&build, &tables)?,
                ],
                other => {
                    return Err(Error::Input(format!(
                        "sarprobe size knows switch, sampler, buffer and monitor, not '{other}'"
                    )));
                }
            };
            for report in reports {
                println!("{}", report.display());
            }
            Ok(())
        }
        Some("generate") => {
            let arguments = split(arguments, &["--kit", "--build", "--sizes"])?;
            arguments.check_kit()?;
            let block = arguments.block()?;
            let build = arguments.path("--build", "build");
            let sizes = arguments
                .flags
                .get("--sizes")
                .map(PathBuf::from)
                .unwrap_or_else(|| blocks::sizes_file(&build, block));
            let outputs = blocks::generate(block, &sizes, &build)?;
            for path in [&outputs.spice, &outputs.script, &outputs.gds, &outputs.lef] {
                println!("{}", path.display());
            }
            Ok(())
        }
        Some("agree") if arguments.get(1).map(String::as_str) == Some("sampler") => {
            let arguments = split(arguments, &["--build", "--runs", "--wiring", "--pending"])?;
            if arguments.words.as_slice() != ["sampler"] {
                return Err(usage());
            }
            let open = match arguments.flags.get("--pending") {
                Some(path) => Some(agree::row_open(Path::new(path), agree::ACCEPTANCE_ROW)?),
                None => None,
            };
            let report = agree::sampler(
                &arguments.path("--build", "build"),
                &arguments.path("--runs", RUNS),
                &arguments.path("--wiring", wiring::SAMPLER),
            )
            .and_then(|pairs| agree::sampler_report(&pairs));
            let (figure, corner) = agree::ACCEPTANCE;
            let error = match (report, open) {
                (Ok((text, true)), Some(true)) => {
                    print!("{text}");
                    Error::Tool(format!(
                        "the acceptance pair agrees while {} stands in the pending list: remove the row",
                        agree::ACCEPTANCE_ROW
                    ))
                }
                (Ok((text, true)), _) => {
                    print!("{text}");
                    return Ok(());
                }
                (Ok((text, false)), Some(true)) => {
                    print!("{text}");
                    println!(
                        "agree sampler: the acceptance pair is open in the pending list ({})",
                        agree::ACCEPTANCE_ROW
                    );
                    return Ok(());
                }
                (Ok((text, false)), _) => {
                    print!("{text}");
                    Error::Tool(format!("the acceptance pair, {figure} at {corner}, misses"))
                }
                (Err(error), _) => error,
            };
            println!("agree sampler: FAIL ({error})");
            Err(error)
        }
        Some("agree") if arguments.get(1).map(String::as_str) == Some("monitor") => {
            let arguments = split(arguments, &["--build", "--tables", "--runs", "--pending"])?;
            if arguments.words.as_slice() != ["monitor"] {
                return Err(usage());
            }
            let build = arguments.path("--build", "build");
            let offset = agree::buffer_offset(&build, &arguments.path("--tables", lut::FOLDER));
            let pairs = agree::monitor(&build, &arguments.path("--runs", RUNS), offset);
            let pending = arguments.flags.get("--pending").map(Path::new);
            let (text, verdict) = agree::monitor_report(&pairs, pending);
            print!("{text}");
            verdict
        }
        Some("agree") => {
            let arguments = split(arguments, &["--build", "--tables", "-j"])?;
            if arguments.words.as_slice() != ["buffer"] {
                return Err(usage());
            }
            let parallel = match arguments.flags.get("-j") {
                Some(value) => value
                    .parse()
                    .map_err(|_| Error::Input(format!("-j '{value}' is not a count")))?,
                None => 2,
            };
            let pairs = match agree::buffer(
                &arguments.path("--build", "build"),
                &arguments.path("--tables", lut::FOLDER),
                Path::new("."),
                parallel,
            ) {
                Ok(pairs) => pairs,
                Err(error) => {
                    println!("agree buffer: FAIL ({error})");
                    return Err(error);
                }
            };
            let (text, all) = agree::report(&pairs);
            print!("{text}");
            if all {
                Ok(())
            } else {
                Err(Error::Tool(
                    "the buffer's predictions and benches disagree".to_string(),
                ))
            }
        }
        Some("aperture") => {
            let arguments = split(arguments, &["--build"])?;
            if !arguments.words.is_empty() {
                return Err(usage());
            }
            print!(
                "{}",
                aperture::report(&sizing::figures_file(&arguments.path("--build", "build")))?
            );
            Ok(())
        }
        Some("fft") => run_fft(&split(
            arguments,
            &["--periods", "--name", "--amplitude", "--against"],
        )?),
        Some("wiring") => run_wiring(&split(arguments, &["--cell", "--output"])?),
        _ => Err(usage()),
    }
}

fn run_fft(arguments: &Arguments) -> Result<(), Error> {
    let [file] = arguments.words.as_slice() else {
        return Err(usage());
    };
    let text = arguments
        .flags
        .get("--periods")
        .ok_or_else(|| Error::Input(format!("fft: --periods is needed\n{USAGE}")))?;
    let periods = text
        .parse::<usize>()
        .ok()
        .filter(|periods| *periods > 0)
        .ok_or_else(|| Error::Input(format!("--periods '{text}' is not a positive whole count")))?;
    let name = arguments.flags.get("--name").map(String::as_str);
    if let Some(name) = name
        && (name.is_empty()
            || !name
                .chars()
                .all(|character| character.is_ascii_alphanumeric() || character == '_'))
    {
        return Err(Error::Input(format!(
            "--name '{name}' is not a name of letters, digits and underscores"
        )));
    }
    let amplitude = arguments
        .flags
        .get("--amplitude")
        .map(|text| measure::amplitude(text))
        .transpose()?;
    let spectrum = measure::measure_file(Path::new(file), periods)?;

    // The other record is measured before anything prints, so that a bad one leaves no figures.
    let excess = match arguments.flags.get("--against") {
        Some(other) => {
            Some(spectrum.thd_dbc - measure::measure_file(Path::new(other), periods)?.thd_dbc)
        }
        None => None,
    };
    print!("{}", spectrum.lines(name, amplitude));
    if let Some(excess) = excess {
        let label = name.map_or("thd_excess_db".to_string(), |name| {
            format!("{name}_thd_excess_db")
        });
        println!("{label} = {excess:.2}");
    }
    Ok(())
}

fn run_wiring(arguments: &Arguments) -> Result<(), Error> {
    let [netlist] = arguments.words.as_slice() else {
        return Err(usage());
    };
    let cell = arguments
        .flags
        .get("--cell")
        .map(String::as_str)
        .unwrap_or(blocks::sampler::NAME);
    let output = arguments.path("--output", &format!("src/blocks/{cell}.wiring"));
    let wiring = Wiring::from_netlist(Path::new(netlist), cell)?;
    std::fs::write(&output, wiring.format(netlist))?;
    println!("{}", output.display());
    Ok(())
}

fn run_sweep(arguments: &Arguments) -> Result<(), Error> {
    let mut devices = Vec::new();
    let mut with_mismatch = false;
    for word in &arguments.words {
        match word.as_str() {
            "all" => {
                devices.extend(Device::ALL);
                with_mismatch = true;
            }
            mismatch::NAME => with_mismatch = true,
            _ => devices.push(Device::from_name(word)?),
        }
    }
    if devices.is_empty() && !with_mismatch {
        return Err(usage());
    }
    devices.dedup();
    let parallel = match arguments.flags.get("-j") {
        Some(text) => text
            .parse::<usize>()
            .ok()
            .filter(|n| *n > 0)
            .ok_or_else(|| Error::Input(format!("-j '{text}' is not a positive count")))?,
        None => 1,
    };
    let jobs = sweep::jobs(&devices)?;
    let work = arguments.path("--build", "build").join("sweep");
    let tables = arguments.path("--tables", lut::FOLDER);
    let version = spice::version()?;
    for path in sweep::run_all(&jobs, parallel, &work, &tables, &version)? {
        println!("{}", path.display());
    }
    if with_mismatch {
        let path = sweep::mismatch_table(&work, &tables, parallel, &version)?;
        println!("{}", path.display());
    }
    Ok(())
}

fn print_line(name: &str, value: f64) {
    println!("{name} = {value:.6e}");
}

fn run_lookup(arguments: &Arguments) -> Result<(), Error> {
    let [name] = arguments.words.as_slice() else {
        return Err(usage());
    };
    let device = Device::from_name(name)?;
    let corner_name = arguments
        .flags
        .get("--corner")
        .ok_or_else(|| Error::Input(format!("lookup: --corner is needed\n{USAGE}")))?;
    let corners = corner::read(Path::new(device.limits()))?;
    corner::find(&corners, corner_name)?;
    let path = lut::path(
        &arguments.path("--tables", lut::FOLDER),
        device,
        corner_name,
    );

    if device == Device::Npn {
        arguments.refuse(
            &["--l", "--w", "--vgs", "--gm-id", "--vds", "--vsb"],
            "a MOS option",
        )?;
        let emitters = arguments.required("--nx")?;
        if emitters.fract() != 0.0 || emitters < 1.0 {
            return Err(Error::Input(format!(
                "--nx {emitters} is not an emitter count"
            )));
        }
        let (temperature, current) = (arguments.required("--temp")?, arguments.required("--ic")?);
        let point = npn::Table::read(&path)?.at(emitters as u32, temperature, current)?;
        print_line("nx", emitters);
        print_line("temp", temperature);
        print_line("ic", current);
        print_line("vbe", point.vbe);
        print_line("beta", point.beta);
        print_line("gm", point.gm);
        return Ok(());
    }

    arguments.refuse(&["--nx", "--temp", "--ic"], "an npn13G2 option")?;
    let table = mos::Table::read(&path, device)?;
    let length = arguments.required("--l")? * 1e-6;
    let vds = arguments.required("--vds")?;
    let vsb = arguments.number("--vsb")?.unwrap_or(0.0);
    let gate = (arguments.number("--vgs")?, arguments.number("--gm-id")?);
    if matches!(gate, (Some(_), Some(_)) | (None, None)) {
        return Err(Error::Input(format!(
            "lookup: give one of --vgs and --gm-id\n{USAGE}"
        )));
    }

    // Without --w the reference finger of the table itself; with it, one finger of that width
    let (width, vgs, point) = match arguments.number("--w")? {
        None => {
            let vgs = match gate {
                (Some(vgs), _) => vgs,
                (_, Some(gm_id)) => table.vgs_at_gm_id(length, gm_id, vds, vsb)?,
                _ => unreachable!(),
            };
            (table.width, vgs, table.at(length, vgs, vds, vsb)?)
        }
        Some(micrometres) => {
            let finger = table.finger(micrometres * 1e-6, length)?;
            let vgs = match gate {
                (Some(vgs), _) => vgs,
                (_, Some(gm_id)) => finger.vgs_at_gm_id(gm_id, vds, vsb)?,
                _ => unreachable!(),
            };
            (finger.width, vgs, finger.at(vgs, vds, vsb)?)
        }
    };
    print_line("w", width);
    print_line("l", length);
    print_line("vgs", vgs);
    print_line("vds", vds);
    print_line("vsb", vsb);
    print_line("id", point.id);
    print_line("gm", point.gm);
    print_line("gds", point.gds);
    print_line("gmb", point.gmb);
    print_line("vth", point.vth);
    print_line("cgg", point.cgg);
    print_line("cgs", point.cgs);
    print_line("cgd", point.cgd);
    print_line("cdd", point.cdd);
    print_line("gm_id", point.gm / point.id);
    print_line("id_w", point.id / width);
    print_line("ft", point.gm / (2.0 * std::f64::consts::PI * point.cgg));
    print_line("gain", point.gm / point.gds);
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
