//! The agreement checks: the sizing's predictions beside the benches.
//!
//! The buffer's predictions are made again from the sizes file and the tables, so a fault in how
//! the tool reads the tables shows here. Its benches are run at tt on the transistor netlist, and
//! the offset sigma comes from 30 mismatch samples with fixed seeds. The sampler's predictions are
//! read from the figures file that `sarprobe size sampler` wrote and its bench figures from
//! sign-off's runs at every corner, so no simulation is run for it. The committed wiring file is
//! set beside the wiring of the extracted cell that those runs used. The monitor's bandwidth and
//! offset sigma at tt are set beside sign-off's runs in the same way, with the buffer's offset
//! made again from the tables.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;
use crate::blocks::buffer;
use crate::corner;
use crate::lut::mismatch::{self, Mismatch};
use crate::sizing::buffer::{self as sizing, Choice, Conditions};
use crate::sizing::shared::{Mim, mos_tables};
use crate::sizing::{RoleSizes, monitor, sizes_file};
use crate::spice;
use crate::wiring::Wiring;

/// Largest relative difference between a prediction and its bench.
pub const TOLERANCE: f64 = 0.2;
/// Largest difference in dB between a prediction and its bench.
pub const DECIBEL_TOLERANCE: f64 = 3.0;
pub const SAMPLES: usize = 30;
pub const FIRST_SEED: u64 = 1;
const LEVEL: f64 = 0.45;

/// One predicted figure beside its bench figure.
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub name: String,
    pub predicted: f64,
    pub measured: f64,
}

impl Pair {
    pub fn difference(&self) -> f64 {
        self.predicted / self.measured - 1.0
    }

    /// Within the tolerance; a figure that is not a finite number never agrees.
    pub fn agrees(&self) -> bool {
        self.predicted.is_finite()
            && self.measured.is_finite()
            && self.measured != 0.0
            && self.difference().abs() <= TOLERANCE
    }

    fn line(&self) -> String {
        format!(
            "{:<18} predicted {:>9.4}  bench {:>9.4}  {:+6.1} %  {}",
            self.name,
            self.predicted,
            self.measured,
            100.0 * self.difference(),
            if self.agrees() { "agrees" } else { "DISAGREES" }
        )
    }
}

/// Sample standard deviation; fewer than two samples is an error.
pub fn sigma(samples: &[f64]) -> Result<f64, Error> {
    if samples.len() < 2 {
        return Err(Error::Input(format!(
            "a sigma needs two samples or more, not {}",
            samples.len()
        )));
    }
    let n = samples.len() as f64;
    let mean = samples.iter().sum::<f64>() / n;
    let square = samples.iter().map(|x| (x - mean).powi(2)).sum::<f64>();
    Ok((square / (n - 1.0)).sqrt())
}

/// Figures that a run printed as `name = number`, the last of each name. A line whose value
/// does not start with a number is not a figure.
pub fn printed(log: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if let Some(number) = value
            .split_whitespace()
            .next()
            .and_then(|w| w.parse::<f64>().ok())
        {
            values.insert(name.to_string(), number);
        }
    }
    values
}

fn figure(values: &BTreeMap<String, f64>, name: &str, log: &Path) -> Result<f64, Error> {
    values.get(name).copied().ok_or_else(|| {
        Error::Tool(format!(
            "the bench printed no {name}, see {}",
            log.display()
        ))
    })
}

/// A bench deck at tt with the netlist, as sign-off would hand it to ngspice.
pub fn deck(bench: &str, netlist: &Path, mismatch: Option<u64>) -> Result<String, Error> {
    let corners = corner::read(Path::new(corner::MONITOR_LIMITS))?;
    let typical = corner::find(&corners, "tt")?;
    let (title, body) = bench.split_once('\n').unwrap_or((bench, ""));
    let mut text = format!("{title}\n");
    match mismatch {
        Some(seed) => {
            let _ = writeln!(text, ".options seed={seed}");
            let _ = writeln!(
                text,
                ".lib cornerMOSlv.lib {}_mismatch",
                typical.mos_section()
            );
            let _ = writeln!(text, ".lib cornerCAP.lib {}", typical.capacitor_section());
        }
        None => text += &spice::mos_libraries(typical),
    }
    let _ = writeln!(text, ".lib cornerRES.lib res_typ");
    let _ = writeln!(text, ".param vdd={}", typical.vdd);
    let _ = writeln!(text, ".temp {}", typical.temperature);
    let netlist = fs::canonicalize(netlist)
        .map_err(|error| Error::Input(format!("{}: {error}", netlist.display())))?;
    let _ = writeln!(text, ".include {}", netlist.display());
    text += body;
    Ok(text)
}

fn read_bench(root: &Path, name: &str) -> Result<String, Error> {
    let path = root.join("tb").join(format!("{name}.sp"));
    fs::read_to_string(&path).map_err(|error| Error::Input(format!("{}: {error}", path.display())))
}

fn buffer_choice(build: &Path) -> Result<Choice, Error> {
    let sizes = RoleSizes::read(&sizes_file(build, buffer::NAME), &buffer::roles())?;
    sizing::choice_of(&sizes)
}

/// The buffer's offset sigma at tt from the mismatch table.
fn offset_prediction(typical: &Conditions, choice: &Choice, tables: &Path) -> Result<f64, Error> {
    let table = Mismatch::read(&mismatch::path(tables))?;
    sizing::offset_sigma(typical, choice, &|device, width, length, gm_id| {
        Ok(table.device(device)?.offset_sigma(width, length, gm_id))
    })
}

/// The sizing's figures at tt for the sizes in the build.
pub fn predictions(build: &Path, tables: &Path) -> Result<(Choice, f64, f64, f64), Error> {
    let choice = buffer_choice(build)?;
    let conditions = sizing::load(build, tables)?;
    let typical = conditions
        .iter()
        .find(|c| c.corner.name == "tt")
        .ok_or_else(|| Error::Input("the monitor's corners have no tt".to_string()))?;
    let point = typical.point(&choice, LEVEL)?;
    let figures = sizing::loop_figures(
        &point,
        typical.compensation_capacitance(choice.compensation),
        typical.zero_resistance(choice.zero),
    );
    let offset = offset_prediction(typical, &choice, tables)?;
    Ok((choice, figures.gbw, figures.phase_margin, offset))
}

/// The buffer's offset sigma at tt, as `predictions` gives it, without writing into the build.
pub fn buffer_offset(build: &Path, tables: &Path) -> Result<f64, Error> {
    let choice = buffer_choice(build)?;
    let corners = monitor::corners()?;
    let corner = corner::find(&corners, "tt")?.clone();
    let (nmos, pmos) = mos_tables(tables, &corner)?;

    // The offset reads the device tables alone. The MIM terms come from an ngspice run in the
    // build, which this check must leave as it is, so they are NaN here and would turn the
    // offset to NaN, which never agrees, if it ever read them.
    let typical = Conditions {
        sheet: sizing::sheet_resistance(&corner)?,
        corner,
        nmos,
        pmos,
        mim: Mim {
            area: f64::NAN,
            perimeter: f64::NAN,
        },
    };
    offset_prediction(&typical, &choice, tables)
}

/// Runs the benches at tt and returns every pair, `parallel` ngspice runs at a time.
pub fn buffer(
    build: &Path,
    tables: &Path,
    root: &Path,
    parallel: usize,
) -> Result<Vec<Pair>, Error> {
    let (_, gbw, margin, offset) = predictions(build, tables)?;
    let netlist = build.join("spice").join(format!("{}.spice", buffer::NAME));
    let work = build.join("agree");

    // Loop gain
    let folder = work.join("loopgain");
    let loop_log = spice::run(
        &folder,
        &deck(&read_bench(root, "buffer_loopgain")?, &netlist, None)?,
    )?;
    let values = printed(&loop_log);
    let log = folder.join(spice::LOG);
    let measured_gbw = figure(&values, "gbw_mhz", &log)? * 1e6;
    let measured_margin = figure(&values, "phase_margin_deg_450mv", &log)?;

    // Offset over mismatch samples
    let bench = read_bench(root, "buffer_offset")?;
    let samples = spice::in_parallel(SAMPLES, parallel, |index| {
        let seed = FIRST_SEED + index as u64;
        let folder = work.join(format!("offset.{seed}"));
        let log = spice::run(&folder, &deck(&bench, &netlist, Some(seed))?)?;
        figure(&printed(&log), "offset_mv", &folder.join(spice::LOG))
    })?;
    let measured_offset = sigma(&samples)? * 1e-3;

    Ok(vec![
        Pair {
            name: "gbw_mhz".to_string(),
            predicted: gbw / 1e6,
            measured: measured_gbw / 1e6,
        },
        Pair {
            name: "phase_margin_deg".to_string(),
            predicted: margin,
            measured: measured_margin,
        },
        Pair {
            name: "offset_sigma_mv".to_string(),
            predicted: offset * 1e3,
            measured: measured_offset * 1e3,
        },
    ])
}

/// One line a pair, and the verdict last.
pub fn report(pairs: &[Pair]) -> (String, bool) {
    let mut text = String::new();
    let mut all = true;
    for pair in pairs {
        all &= pair.agrees();
        let _ = writeln!(text, "{}", pair.line());
    }
    let _ = writeln!(text, "agree buffer: {}", if all { "PASS" } else { "FAIL" });
    (text, all)
}

/// How a pair's error is taken and judged.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Scale {
    /// predicted / bench - 1, within `TOLERANCE`
    Relative,
    /// predicted - bench in dB, within `DECIBEL_TOLERANCE`
    Decibel,
}

/// One of the sampler's predicted figures beside its bench figure at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerPair {
    pub corner: String,
    pub figure: &'static str,
    /// Input level in V, for the figures that are taken at one.
    pub level: Option<f64>,
    pub scale: Scale,
    pub predicted: f64,
    pub bench: f64,
}

impl CornerPair {
    pub fn error(&self) -> f64 {
        match self.scale {
            Scale::Relative => self.predicted / self.bench - 1.0,
            Scale::Decibel => self.predicted - self.bench,
        }
    }

    /// Within the tolerance; a zero or non-finite bench figure never agrees.
    pub fn agrees(&self) -> bool {
        let limit = match self.scale {
            Scale::Relative => TOLERANCE,
            Scale::Decibel => DECIBEL_TOLERANCE,
        };
        self.predicted.is_finite()
            && self.bench.is_finite()
            && self.bench != 0.0
            && self.error().abs() <= limit
    }
}

pub const SAMPLER_FIGURES: &str = "sampler.figures";
pub const LEVELS: [f64; 3] = [0.25, 0.45, 0.65];

/// Logs in sign-off's run folders: ngspice's output, and that of a bench's post command.
pub const RUN_LOG: &str = "run.log";
pub const POST_LOG: &str = "post.log";

/// The figure and corner of the acceptance pair.
pub const ACCEPTANCE: (&str, &str) = ("bandwidth_mhz", "tt");

/// The pending row under which a missed acceptance pair stands open.
pub const ACCEPTANCE_ROW: &str = "plan:tool:agree_sampler_acceptance";

/// Whether the pending list holds `row`. The list must be readable, and the row's reason must
/// not be empty.
pub fn row_open(pending: &Path, row: &str) -> Result<bool, Error> {
    let text = fs::read_to_string(pending).map_err(|error| {
        Error::Tool(format!(
            "cannot read the pending list {}: {error}",
            pending.display()
        ))
    })?;
    for line in text.lines() {
        let mut words = line.split_whitespace();
        if words.next() == Some(row) {
            if words.next().is_none() {
                return Err(Error::Input(format!(
                    "{}: the row {row} gives no reason",
                    pending.display()
                )));
            }
            return Ok(true);
        }
    }
    Ok(false)
}

/// The nets whose wiring is set against the extracted cell's, the bench whose extracted cell is
/// read, and the cell's name in it.
pub const WIRED: [(&str, &str); 3] = [
    ("gate_n", "gate_n_wiring_ff"),
    ("gate_p", "gate_p_wiring_ff"),
    ("hold", "hold_wiring_ff"),
];
pub const WIRING_BENCH: &str = "sampler_dc";
pub const EXTRACTED: &str = "cells.spice";

/// Where one figure is predicted and where its bench prints it.
struct Source {
    figure: &'static str,
    level: Option<f64>,
    scale: Scale,
    sizing: &'static str,
    predicted: String,
    bench: &'static str,
    log: &'static str,
    printed: String,
}

fn suffix(level: f64) -> String {
    format!("{:.0}mv", level * 1e3)
}

fn sources() -> Vec<Source> {
    let mut sources = Vec::new();
    let at_levels = |figure: &'static str, scale, sizing, bench, into: &mut Vec<Source>| {
        for level in LEVELS {
            let name = format!("{figure}_{}", suffix(level));
            into.push(Source {
                figure,
                level: Some(level),
                scale,
                sizing,
                predicted: name.clone(),
                bench,
                log: RUN_LOG,
                printed: name,
            });
        }
    };
    at_levels(
        "alpha",
        Scale::Relative,
        SAMPLER_FIGURES,
        "sampler_step",
        &mut sources,
    );
    sources.push(Source {
        figure: "thd_dbc",
        level: None,
        scale: Scale::Decibel,
        sizing: SAMPLER_FIGURES,
        predicted: "thd_dbc".to_string(),
        bench: "undersampling",
        log: POST_LOG,
        printed: "hold_thd_dbc".to_string(),
    });

    // The bandwidth bench holds its input at 0.45 V, the level of the prediction it is set against
    sources.push(Source {
        figure: "bandwidth_mhz",
        level: Some(0.45),
        scale: Scale::Relative,
        sizing: SAMPLER_FIGURES,
        predicted: format!("bandwidth_mhz_{}", suffix(0.45)),
        bench: "bandwidth",
        log: RUN_LOG,
        printed: "bw3db_mhz".to_string(),
    });

    at_levels(
        "gate_boost_v",
        Scale::Relative,
        SAMPLER_FIGURES,
        "sampler_dc",
        &mut sources,
    );
    at_levels(
        "boost_rise_ps",
        Scale::Relative,
        SAMPLER_FIGURES,
        "sampler_dc",
        &mut sources,
    );
    at_levels(
        "kickback_mv",
        Scale::Relative,
        SAMPLER_FIGURES,
        "sampler_dc",
        &mut sources,
    );
    at_levels(
        "feedthrough_db",
        Scale::Decibel,
        SAMPLER_FIGURES,
        "sampler_dc",
        &mut sources,
    );
    sources
}

/// The predictions of one figures file, which `sarprobe size` writes as `CORNER.NAME = value`.
/// `names` are the figures wanted from it, for the message when it cannot be read.
fn read_figures(
    sizing: &Path,
    file: &str,
    names: &[String],
) -> Result<BTreeMap<String, f64>, Error> {
    let path = sizing.join(file);
    let text = fs::read_to_string(&path).map_err(|error| {
        let block = file.trim_end_matches(".figures");
        Error::Tool(format!(
            "cannot read {} for {}: {error}; run sarprobe size {block} first",
            path.display(),
            names.join(", ")
        ))
    })?;
    spice::parse_values(&text).map_err(|error| Error::Input(format!("{}: {error}", path.display())))
}

fn read_log(path: &Path, name: &str) -> Result<String, Error> {
    fs::read_to_string(path).map_err(|error| {
        Error::Tool(format!(
            "cannot read {} for {name}: {error}",
            path.display()
        ))
    })
}

/// The last line of a log that prints `name`. A line that names it without a finite number is
/// garbled, never passed over for an earlier one.
fn bench_figure(log: &str, name: &str, path: &Path) -> Result<f64, Error> {
    let line = log
        .lines()
        .rev()
        .find(|line| {
            line.split_once('=')
                .is_some_and(|(left, _)| left.trim() == name)
        })
        .ok_or_else(|| {
            Error::Tool(format!(
                "the bench printed no {name}, see {}",
                path.display()
            ))
        })?;
    printed(line)
        .get(name)
        .copied()
        .filter(|value| value.is_finite())
        .ok_or_else(|| {
            Error::Input(format!(
                "{}: {name} is garbled in '{}'",
                path.display(),
                line.trim()
            ))
        })
}

/// Every pair of the sampler at every monitor corner, read from the figures file in
/// `build/sizing` and the bench logs under `runs`, and the committed wiring of a few nets beside
/// the extracted cell's at the acceptance corner.
pub fn sampler(build: &Path, runs: &Path, wiring: &Path) -> Result<Vec<CornerPair>, Error> {
    let corners = corner::read(Path::new(corner::MONITOR_LIMITS))?;
    corner::find(&corners, ACCEPTANCE.1)?;
    let sizing = build.join("sizing");
    let mut predictions = BTreeMap::new();
    for source in sources() {
        if !predictions.contains_key(source.sizing) {
            let file = source.sizing;
            let names: Vec<String> = sources()
                .into_iter()
                .filter(|source| source.sizing == file)
                .map(|source| source.predicted)
                .collect();
            predictions.insert(
                file,
                (sizing.join(file), read_figures(&sizing, file, &names)?),
            );
        }
    }

    let mut pairs = Vec::new();
    for corner in &corners {
        let mut logs: BTreeMap<PathBuf, String> = BTreeMap::new();
        for source in sources() {
            let (path, values) = &predictions[source.sizing];
            let name = format!("{}.{}", corner.name, source.predicted);
            let predicted = values
                .get(&name)
                .copied()
                .ok_or_else(|| Error::Input(format!("{} has no {name}", path.display())))?;

            let log = runs.join(source.bench).join(&corner.name).join(source.log);
            if !logs.contains_key(&log) {
                let text = read_log(&log, &source.printed)?;
                logs.insert(log.clone(), text);
            }
            let bench = bench_figure(&logs[&log], &source.printed, &log)?;

            pairs.push(CornerPair {
                corner: corner.name.clone(),
                figure: source.figure,
                level: source.level,
                scale: source.scale,
                predicted,
                bench,
            });
        }
    }

    // Committed wiring against the extracted cell's
    let committed = Wiring::read(wiring)?;
    let cells = runs.join(WIRING_BENCH).join(ACCEPTANCE.1).join(EXTRACTED);
    let extracted = Wiring::from_netlist(&cells, crate::blocks::sampler::NAME)?;
    for (net, figure) in WIRED {
        for (wiring, path) in [(&committed, wiring), (&extracted, cells.as_path())] {
            wiring
                .require(&[net])
                .map_err(|error| Error::Input(format!("{}: {error}", path.display())))?;
        }
        pairs.push(CornerPair {
            corner: ACCEPTANCE.1.to_string(),
            figure,
            level: None,
            scale: Scale::Relative,
            predicted: committed.total(net) * 1e15,
            bench: extracted.total(net) * 1e15,
        });
    }
    Ok(pairs)
}

fn pair_line(pair: &CornerPair) -> String {
    let level = pair
        .level
        .map(|level| format!("{level:.2} V"))
        .unwrap_or_default();
    let error = match pair.scale {
        Scale::Relative => format!("{:+7.1} % ", 100.0 * pair.error()),
        Scale::Decibel => format!("{:+7.2} dB", pair.error()),
    };
    format!(
        "{:<8} {:<15} {:>6}  predicted {:>9.4}  bench {:>9.4}  {error}  {}",
        pair.corner,
        pair.figure,
        level,
        pair.predicted,
        pair.bench,
        if pair.agrees() { "agrees" } else { "miss" }
    )
}

/// One line a pair, the acceptance pair, and the count of misses last, and whether the
/// acceptance pair agrees.
pub fn sampler_report(pairs: &[CornerPair]) -> Result<(String, bool), Error> {
    let mut text = String::new();
    for pair in pairs {
        let _ = writeln!(text, "{}", pair_line(pair));
    }

    let (figure, corner) = ACCEPTANCE;
    let acceptance = pairs
        .iter()
        .find(|pair| pair.figure == figure && pair.corner == corner)
        .ok_or_else(|| Error::Input(format!("no pair of {figure} at {corner}")))?;
    let _ = writeln!(
        text,
        "acceptance, {figure} at {corner}: predicted {:.4}, bench {:.4}, {:+.1} %, {}",
        acceptance.predicted,
        acceptance.bench,
        100.0 * acceptance.error(),
        if acceptance.agrees() {
            "agrees"
        } else {
            "miss"
        }
    );

    let misses = pairs.iter().filter(|pair| !pair.agrees()).count();
    let _ = if misses == 0 {
        writeln!(text, "agree sampler: all {} pairs agree", pairs.len())
    } else {
        writeln!(
            text,
            "agree sampler: {misses} of {} pairs miss",
            pairs.len()
        )
    };
    Ok((text, acceptance.agrees()))
}

// Monitor

/// The rows of the pending list under which a missed monitor pair stands open.
pub const BANDWIDTH_ROW: &str = "plan:tool:agree_monitor_bandwidth";
pub const OFFSET_ROW: &str = "plan:tool:agree_monitor_offset_sigma";

/// What sign-off's monitor benches print, and the sampler's prediction of the bandwidth.
const BANDWIDTH_PRINTED: &str = "bw3db_mhz";
const OFFSET_PRINTED: &str = "offset_mv";
const BANDWIDTH_PREDICTED: &str = "tt.bandwidth_mhz";

/// One of the monitor's pairs, or why it could not be read, and its row in the pending list.
#[derive(Debug)]
pub struct MonitorPair {
    pub name: &'static str,
    pub row: &'static str,
    pub pair: Result<Pair, Error>,
}

/// The sampler's bandwidth at tt beside the monitor's bandwidth bench. The buffer only follows
/// the slow held value, so the prediction is the sampler's.
fn bandwidth_pair(build: &Path, runs: &Path) -> Result<Pair, Error> {
    let sizing = build.join("sizing");
    let name = BANDWIDTH_PREDICTED.to_string();
    let predicted = read_figures(&sizing, SAMPLER_FIGURES, std::slice::from_ref(&name))?
        .get(&name)
        .copied()
        .ok_or_else(|| {
            Error::Input(format!(
                "{} has no {name}",
                sizing.join(SAMPLER_FIGURES).display()
            ))
        })?;
    let log = runs.join("bandwidth").join("tt").join(RUN_LOG);
    let measured = bench_figure(&read_log(&log, BANDWIDTH_PRINTED)?, BANDWIDTH_PRINTED, &log)?;
    Ok(Pair {
        name: "bandwidth_mhz".to_string(),
        predicted,
        measured,
    })
}

/// The sample sigma in mV of the offset bench's fixed-seed samples at tt, every one of which
/// must be there.
pub fn offset_samples_sigma(runs: &Path) -> Result<f64, Error> {
    let mut samples = Vec::new();
    for sample in 1..=SAMPLES {
        let log = runs
            .join("offset")
            .join(format!("tt_sample_{sample}"))
            .join(RUN_LOG);
        samples.push(bench_figure(
            &read_log(&log, OFFSET_PRINTED)?,
            OFFSET_PRINTED,
            &log,
        )?);
    }
    sigma(&samples)
}

/// The monitor's pairs at tt, with `offset` the buffer's predicted offset sigma in V. Each pair
/// is read on its own, so that an unreadable input of one does not hide the other.
pub fn monitor(build: &Path, runs: &Path, offset: Result<f64, Error>) -> Vec<MonitorPair> {
    let offset_pair = offset.and_then(|predicted| {
        Ok(Pair {
            name: "offset_sigma_mv".to_string(),
            predicted: predicted * 1e3,
            measured: offset_samples_sigma(runs)?,
        })
    });
    vec![
        MonitorPair {
            name: "bandwidth_mhz",
            row: BANDWIDTH_ROW,
            pair: bandwidth_pair(build, runs),
        },
        MonitorPair {
            name: "offset_sigma_mv",
            row: OFFSET_ROW,
            pair: offset_pair,
        },
    ]
}

/// One line a pair, a note on the offset prediction, and the verdict last, with the reasons for
/// a failure. A missed pair passes only while its row stands in `pending`, and an agreeing pair
/// under its row fails.
pub fn monitor_report(
    pairs: &[MonitorPair],
    pending: Option<&Path>,
) -> (String, Result<(), Error>) {
    let mut text = String::new();
    let mut reasons = Vec::new();

    // Rows in the pending list
    let rows: Result<Vec<bool>, Error> = match pending {
        Some(path) => pairs.iter().map(|pair| row_open(path, pair.row)).collect(),
        None => Ok(vec![false; pairs.len()]),
    };
    let rows = rows.unwrap_or_else(|error| {
        reasons.push(error.to_string());
        vec![false; pairs.len()]
    });

    // Pairs
    for (MonitorPair { name, row, pair }, open) in pairs.iter().zip(rows) {
        let pair = match pair {
            Ok(pair) => pair,
            Err(error) => {
                let _ = writeln!(text, "{name:<18} not judged, an input cannot be read");
                reasons.push(error.to_string());
                continue;
            }
        };
        match (pair.agrees(), open) {
            (true, true) => {
                let _ = writeln!(text, "{}", pair.line());
                reasons.push(format!(
                    "{name} agrees while {row} stands in the pending list: remove the row"
                ));
            }
            (false, true) => {
                let _ = writeln!(text, "{}, open under {row}", pair.line());
            }
            (false, false) => {
                let _ = writeln!(text, "{}", pair.line());
                reasons.push(format!(
                    "{name} misses by {:+.1} %",
                    100.0 * pair.difference()
                ));
            }
            (true, false) => {
                let _ = writeln!(text, "{}", pair.line());
            }
        }
    }
    let _ = writeln!(
        text,
        "the offset sigma predicted is the buffer's alone, since the tool has no model of the \
         switch pedestal's spread from threshold mismatch"
    );

    if reasons.is_empty() {
        let _ = writeln!(text, "agree monitor: PASS");
        (text, Ok(()))
    } else {
        let reasons = reasons.join("; ");
        let _ = writeln!(text, "agree monitor: FAIL ({reasons})");
        (text, Err(Error::Tool(reasons)))
    }
}
