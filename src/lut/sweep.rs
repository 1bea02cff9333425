//! The ngspice sweeps that make the tables, one run a corner in a folder of its own.

use std::fs;
use std::path::{Path, PathBuf};

use super::mismatch::{self, Coefficients, Mismatch};
use super::width::{self, Correction, Measured};
use super::{Device, Header, mos, npn};
use crate::Error;
use crate::corner::{self, Corner};
use crate::kit;
use crate::spice::{self, CONTROL, Columns};

const MOS_OUTPUT: &str = "sweep.txt";

/// PSP operating-point values that a MOS sweep saves for every device.
const MOS_READS: [&str; 12] = [
    "ids", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd",
];

/// One table to make.
#[derive(Clone, Debug)]
pub struct Job {
    pub device: Device,
    pub corner: Corner,
}

pub fn jobs(devices: &[Device]) -> Result<Vec<Job>, Error> {
    let mut jobs = Vec::new();
    for &device in devices {
        for corner in corner::read(Path::new(device.limits()))? {
            jobs.push(Job { device, corner });
        }
    }
    Ok(jobs)
}

/// What one ngspice run of a job makes: its table, or one finger width of a MOS correction.
enum Made {
    Mos(mos::Table),
    Npn(npn::Table),
    Width(Measured),
}

/// Runs every job, `parallel` runs at a time, and writes each table into `tables`, with the
/// width correction beside each MOS table. A MOS job is one run for the reference table and one
/// for each finger width. Returns the tables' paths in the jobs' order; the first failure stops
/// the sweep with its message.
pub fn run_all(
    jobs: &[Job],
    parallel: usize,
    work: &Path,
    tables: &Path,
    version: &str,
) -> Result<Vec<PathBuf>, Error> {
    fs::create_dir_all(tables)?;
    let mut runs: Vec<(usize, Option<f64>)> = Vec::new();
    for (index, job) in jobs.iter().enumerate() {
        runs.push((index, None));
        if job.device != Device::Npn {
            runs.extend(width::WIDTHS.iter().map(|&w| (index, Some(w))));
        }
    }
    let made = spice::in_parallel(runs.len(), parallel, |slot| {
        let (index, width) = runs[slot];
        let job = &jobs[index];
        let folder = work.join(format!("{}.{}", job.device.name(), job.corner.name));
        Ok(match (job.device, width) {
            (Device::Npn, _) => Made::Npn(npn_table(&job.corner, &folder, version)?),
            (device, None) => Made::Mos(mos_table(device, &job.corner, &folder, version)?),
            (device, Some(width)) => {
                let folder = work.join(format!(
                    "{}.{}.{}",
                    job.device.name(),
                    job.corner.name,
                    micrometres(width)
                ));
                Made::Width(width_run(device, &job.corner, width, &folder)?)
            }
        })
    })?;

    let mut references: Vec<Option<mos::Table>> = jobs.iter().map(|_| None).collect();
    let mut measured: Vec<Vec<Measured>> = jobs.iter().map(|_| Vec::new()).collect();
    let mut paths = Vec::new();
    for ((index, _), made) in runs.iter().zip(made) {
        let job = &jobs[*index];
        match made {
            Made::Npn(table) => {
                let path = super::path(tables, job.device, &job.corner.name);
                fs::write(&path, table.format())?;
                paths.push(path);
            }
            Made::Mos(table) => references[*index] = Some(table),
            Made::Width(finger) => measured[*index].push(finger),
        }
    }
    for (index, job) in jobs.iter().enumerate() {
        let Some(reference) = references[index].take() else {
            continue;
        };
        let header = width_header(job.device, &job.corner, version);
        let correction =
            Correction::build(&reference, header, &measured[index]).map_err(|message| {
                Error::Tool(format!(
                    "{} at {}: {message}",
                    job.device.name(),
                    job.corner.name
                ))
            })?;
        let path = super::path(tables, job.device, &job.corner.name);
        fs::write(&path, reference.format())?;
        fs::write(mos::width_path(&path), correction.format(job.device))?;
        paths.push(path);
    }
    Ok(paths)
}

fn header(
    device: Device,
    corner: &Corner,
    section: String,
    version: &str,
) -> Vec<(String, String)> {
    let line = |key: &str, value: String| (key.to_string(), value);
    vec![
        line("kit", kit::NAME.to_string()),
        line("device", device.name().to_string()),
        line("corner", corner.name.clone()),
        line("section", section),
        line("supply", format!("{}", corner.vdd)),
        line("ngspice", version.to_string()),
        line("command", format!("sarprobe sweep {}", device.name())),
    ]
}

// MOS

/// The header lines of a MOS table or its width data, with the corner's temperature.
fn mos_header(device: Device, corner: &Corner, version: &str) -> Vec<(String, String)> {
    let mut lines = header(
        device,
        corner,
        format!("cornerMOSlv.lib {}", corner.mos_section()),
        version,
    );
    lines.insert(
        4,
        ("temperature".to_string(), format!("{}", corner.temperature)),
    );
    lines
}

fn micrometres(metres: f64) -> String {
    format!("{}u", mos::round_volts(metres * 1e6))
}

fn metres(value: f64) -> String {
    format!("{:e}", (value * 1e12).round() / 1e12)
}

/// The deck that sweeps VGS for one device of a finger width per point of the L, VSB and VDS
/// axes at once.
pub fn mos_deck(device: Device, corner: &Corner, width: f64, lengths: &[f64]) -> String {
    let sign = if device == Device::Pmos { -1.0 } else { 1.0 };
    let vsb_axis = mos::vsb_axis(device);
    let vgs_axis = mos::vgs_axis(device);
    let mut deck = format!(
        "* {} lookup table at {}, one finger of {} (sarprobe sweep {})\n",
        device.name(),
        corner.name,
        micrometres(width),
        device.name()
    );
    deck += &format!(
        ".lib cornerMOSlv.lib {}\n.temp {}\n\n",
        corner.mos_section(),
        corner.temperature
    );
    deck += "vgate g 0 0\n";
    for (k, vsb) in vsb_axis.iter().enumerate() {
        deck += &format!("vbody{k} b{k} 0 {}\n", -sign * vsb);
    }
    for (j, vds) in mos::VDS.iter().enumerate() {
        deck += &format!("vdrain{j} d{j} 0 {}\n", sign * vds);
    }
    let mut saves = Vec::new();
    let mut number = 0;
    for &length in lengths {
        for k in 0..vsb_axis.len() {
            for j in 0..mos::VDS.len() {
                deck += &format!(
                    "x{number} d{j} g 0 b{k} {} w={} l={} ng=1\n",
                    device.name(),
                    micrometres(width),
                    micrometres(length)
                );
                for read in MOS_READS {
                    saves.push(format!("@n.x{number}.n{}[{read}]", device.name()));
                }
                number += 1;
            }
        }
    }

    // The pmos gate is swept from -1.32 V up, so its VGS magnitudes come out in falling order.
    let (start, stop) = if device == Device::Pmos {
        (-mos::VGS_MAX, -vgs_axis[0])
    } else {
        (vgs_axis[0], mos::VGS_MAX)
    };
    deck += CONTROL;
    deck += "set wr_singlescale\nset wr_vecnames\n";
    // ngspice drops a save line that is too long without a word, so each device gets its own.
    for device_saves in saves.chunks(MOS_READS.len()) {
        deck += &format!("save {}\n", device_saves.join(" "));
    }
    deck += &format!("dc vgate {start} {stop} {}\n", mos::VGS_STEP);
    deck += &format!("wrdata {MOS_OUTPUT} {}\n", saves.join(" "));
    deck += ".endc\n.end\n";
    deck
}

fn mos_run(
    device: Device,
    corner: &Corner,
    width: f64,
    lengths: &[f64],
    folder: &Path,
) -> Result<Columns, Error> {
    spice::run(folder, &mos_deck(device, corner, width, lengths))?;
    Columns::parse(&spice::output(folder, MOS_OUTPUT)?)
        .map_err(|error| Error::Tool(format!("{}: {error}", folder.join(MOS_OUTPUT).display())))
}

pub fn mos_table(
    device: Device,
    corner: &Corner,
    folder: &Path,
    version: &str,
) -> Result<mos::Table, Error> {
    let columns = mos_run(device, corner, mos::REFERENCE_WIDTH, &mos::LENGTHS, folder)?;
    mos_from_columns(device, corner, &columns, version)
}

/// One finger width of the correction, on the correction's lengths and gate biases.
fn width_run(
    device: Device,
    corner: &Corner,
    width: f64,
    folder: &Path,
) -> Result<Measured, Error> {
    let columns = mos_run(device, corner, width, &width::LENGTHS, folder)?;
    Ok(Measured {
        width,
        values: mos_values(
            device,
            &columns,
            width::LENGTHS.len(),
            &width::vgs_axis(device),
        )?,
    })
}

/// The table's values of every device of a sweep, by length, VSB, VDS and VGS, at the points of
/// a VGS axis picked out of the sweep.
pub fn mos_values(
    device: Device,
    columns: &Columns,
    lengths: usize,
    vgs_axis: &[f64],
) -> Result<Vec<[f64; 9]>, Error> {
    let sign = if device == Device::Pmos { -1.0 } else { 1.0 };
    let mut row_of_vgs = vec![None; vgs_axis.len()];
    for (row, values) in columns.rows.iter().enumerate() {
        let vgs = mos::round_volts(sign * values[0]);
        if let Some(slot) = vgs_axis
            .iter()
            .position(|&node| super::same_point(node, vgs))
        {
            row_of_vgs[slot] = Some(row);
        }
    }
    let row_of_vgs: Vec<usize> = row_of_vgs
        .iter()
        .zip(vgs_axis)
        .map(|(row, vgs)| {
            row.ok_or_else(|| Error::Tool(format!("the sweep has no point at vgs = {vgs}")))
        })
        .collect::<Result<_, _>>()?;

    let mut data = Vec::new();
    let devices = lengths * mos::vsb_axis(device).len() * mos::VDS.len();
    for number in 0..devices {
        let indices: Vec<usize> = MOS_READS
            .iter()
            .map(|read| columns.index(&format!("@n.x{number}.n{}[{read}]", device.name())))
            .collect::<Result<_, _>>()?;
        for &row in &row_of_vgs {
            let read = |k: usize| columns.rows[row][indices[k]];
            let [
                ids,
                gm,
                gds,
                gmb,
                vth,
                cgg,
                cgs,
                cgd,
                cdd,
                cgsol,
                cgdol,
                cjd,
            ] = std::array::from_fn(read);
            data.push([
                ids,
                gm,
                gds,
                gmb,
                vth,
                cgg + cgsol + cgdol,
                cgs + cgsol,
                cgd + cgdol,
                cdd + cgdol + cjd,
            ]);
        }
    }
    Ok(data)
}

/// Turns the sweep's columns into a table, picking the grid's VGS points out of the sweep.
pub fn mos_from_columns(
    device: Device,
    corner: &Corner,
    columns: &Columns,
    version: &str,
) -> Result<mos::Table, Error> {
    let vsb_axis = mos::vsb_axis(device).to_vec();
    let vgs_axis = mos::vgs_axis(device);
    let data = mos_values(device, columns, mos::LENGTHS.len(), &vgs_axis)?;

    let axis = |values: &[f64]| {
        values
            .iter()
            .map(|value| format!("{value}"))
            .collect::<Vec<_>>()
            .join(" ")
    };
    let lengths: Vec<String> = mos::LENGTHS.iter().map(|&l| metres(l)).collect();
    let mut lines = mos_header(device, corner, version);
    lines.push(("width".to_string(), format!("{:e}", mos::REFERENCE_WIDTH)));
    lines.push((
        "about".to_string(),
        "values per reference width; pmos voltages and currents are magnitudes; cgg, cgs, cgd \
         and cdd include the overlap capacitances, and cdd the drain junction"
            .to_string(),
    ));
    lines.push(("l".to_string(), lengths.join(" ")));
    lines.push(("vsb".to_string(), axis(&vsb_axis)));
    lines.push(("vds".to_string(), axis(&mos::VDS)));
    lines.push(("vgs".to_string(), axis(&vgs_axis)));
    let mut names = vec!["l", "vsb", "vds", "vgs"];
    names.extend(mos::COLUMNS);
    lines.push(("columns".to_string(), names.join(" ")));
    let mut units = vec!["m", "V", "V", "V"];
    units.extend(mos::UNITS);
    lines.push(("units".to_string(), units.join(" ")));

    mos::Table::new(
        device,
        Header { lines },
        [mos::LENGTHS.to_vec(), vsb_axis, mos::VDS.to_vec(), vgs_axis],
        data,
    )
    .map_err(Error::Tool)
}

/// The correction's header: the reference table's lines, then its own axes.
fn width_header(device: Device, corner: &Corner, version: &str) -> Header {
    let axis = |values: &[f64], scientific: bool| {
        values
            .iter()
            .map(|&value| {
                if scientific {
                    metres(value)
                } else {
                    format!("{value}")
                }
            })
            .collect::<Vec<_>>()
            .join(" ")
    };
    let mut lines = mos_header(device, corner, version);
    let line = |key: &str, value: String| (key.to_string(), value);
    lines.extend([
        line("reference", format!("{:e}", mos::REFERENCE_WIDTH)),
        line(
            "about",
            "one finger of each width w against the reference finger of the table beside this \
             one scaled to w; a block line gives w, l, vsb, vds and the threshold shift in mV, and \
             each row under it one vgs, with each column as 1000 (value / scaled value - 1) \
             rounded; the reference width itself is the table beside this one"
                .to_string(),
        ),
        line("w", axis(&width::WIDTHS, true)),
        line("l", axis(&width::LENGTHS, true)),
        line("vsb", axis(mos::vsb_axis(device), false)),
        line("vds", axis(&mos::VDS, false)),
        line("vgs", axis(&width::vgs_axis(device), false)),
        line("block", "w l vsb vds dvth".to_string()),
        line("columns", "id gm gds gmb cgg cgs cgd cdd".to_string()),
        line("units", "m m V V mV, then parts per thousand".to_string()),
    ]);
    Header { lines }
}

// npn13G2

fn npn_output(step: usize) -> String {
    format!("current{step}.txt")
}

/// The deck that sweeps temperature at each collector current, one diode-connected device per
/// emitter count. A high-gain source drives the base so that VCB stays at zero and the current
/// source sets the collector current alone.
pub fn npn_deck(corner: &Corner) -> String {
    let mut deck = format!(
        "* npn13G2 lookup table at {} (sarprobe sweep npn13G2)\n",
        corner.name
    );
    deck += &format!(".lib cornerHBT.lib {}\n\n", corner.bipolar_section());
    let mut vectors = Vec::new();
    let mut saves = Vec::new();
    for (slot, nx) in npn::EMITTERS.iter().enumerate() {
        deck += &format!("icollector{slot} 0 c{slot} 1e-6\n");
        deck += &format!("ebase{slot} b{slot} 0 c{slot} b{slot} 1e6\n");
        deck += &format!("x{slot} c{slot} b{slot} 0 0 npn13G2 Nx={nx}\n");
        let gm = format!("@q.x{slot}.qnpn13g2[gm]");
        vectors.push(format!("v(b{slot}) i(ebase{slot}) {gm}"));
        saves.push(gm);
    }
    deck += CONTROL;
    deck += "set wr_singlescale\nset wr_vecnames\n";
    deck += &format!("save all {}\n", saves.join(" "));
    for (step, current) in npn::currents().iter().enumerate() {
        for slot in 0..npn::EMITTERS.len() {
            deck += &format!("alter icollector{slot} dc = {current:e}\n");
        }
        deck += &format!(
            "dc temp {} {} {}\n",
            npn::TEMPERATURE_FROM,
            npn::TEMPERATURE_TO,
            npn::TEMPERATURE_STEP
        );
        deck += &format!("wrdata {} {}\n", npn_output(step), vectors.join(" "));
    }
    deck += ".endc\n.end\n";
    deck
}

pub fn npn_table(corner: &Corner, folder: &Path, version: &str) -> Result<npn::Table, Error> {
    spice::run(folder, &npn_deck(corner))?;
    let currents = npn::currents();
    let temperatures = npn::temperatures();
    let mut runs = Vec::new();
    for step in 0..currents.len() {
        let name = npn_output(step);
        let columns = Columns::parse(&spice::output(folder, &name)?)
            .map_err(|error| Error::Tool(format!("{}: {error}", folder.join(&name).display())))?;
        if columns.rows.len() != temperatures.len()
            || !columns
                .rows
                .iter()
                .zip(&temperatures)
                .all(|(row, temp)| super::same_point(row[0], *temp))
        {
            return Err(Error::Tool(format!(
                "{}: the temperature sweep does not match the table's axis",
                folder.join(&name).display()
            )));
        }
        runs.push(columns);
    }

    let mut data = Vec::new();
    for slot in 0..npn::EMITTERS.len() {
        for (t, _) in temperatures.iter().enumerate() {
            for (step, current) in currents.iter().enumerate() {
                let columns = &runs[step];
                let vbe = columns.rows[t][columns.index(&format!("v(b{slot})"))?];
                let base = -columns.rows[t][columns.index(&format!("i(ebase{slot})"))?];
                let gm = columns.rows[t][columns.index(&format!("@q.x{slot}.qnpn13g2[gm]"))?];
                if base <= 0.0 {
                    return Err(Error::Tool(format!(
                        "npn13G2 sweep at {}: no base current at nx = {}, ic = {current:e}",
                        corner.name,
                        npn::EMITTERS[slot]
                    )));
                }
                data.push([vbe, current / base, gm]);
            }
        }
    }

    let join = |values: Vec<String>| values.join(" ");
    let mut lines = header(
        Device::Npn,
        corner,
        format!("cornerHBT.lib {}", corner.bipolar_section()),
        version,
    );
    lines.insert(
        4,
        (
            "temperature".to_string(),
            format!(
                "{} to {} (the temp axis; the corner itself is at {})",
                npn::TEMPERATURE_FROM,
                npn::TEMPERATURE_TO,
                corner.temperature
            ),
        ),
    );
    lines.push((
        "about".to_string(),
        "diode-connected, VCB = 0, emitter and substrate at ground; vbe at the terminals"
            .to_string(),
    ));
    lines.push((
        "nx".to_string(),
        join(npn::EMITTERS.iter().map(|nx| nx.to_string()).collect()),
    ));
    lines.push((
        "temp".to_string(),
        join(temperatures.iter().map(|t| format!("{t}")).collect()),
    ));
    lines.push((
        "ic".to_string(),
        join(currents.iter().map(|ic| format!("{ic:e}")).collect()),
    ));
    lines.push(("columns".to_string(), "nx temp ic vbe beta gm".to_string()));
    lines.push(("units".to_string(), "1 C A V 1 S".to_string()));

    npn::Table::new(
        Header { lines },
        [
            npn::EMITTERS.iter().map(|&nx| f64::from(nx)).collect(),
            temperatures,
            currents,
        ],
        data,
    )
    .map_err(Error::Tool)
}

// Mismatch

const MISMATCH_OUTPUTS: [&str; 2] = ["weak.txt", "strong.txt"];

/// Squares of a size, rounded so that the deck prints them short.
fn squares(width: f64, length: f64) -> f64 {
    (width / length * 1e6).round() / 1e6
}

/// The deck that biases SAMPLES copies of the device at each size, first in weak and then in
/// strong inversion, each at the table's drain voltage.
pub fn mismatch_deck(device: Device, corner: &Corner) -> String {
    let (weak, strong) = mismatch::bias_currents(device);
    let mut deck = format!(
        "* {} mismatch at {} (sarprobe sweep {})\n",
        device.name(),
        corner.name,
        mismatch::NAME
    );
    // agauss draws while the deck is parsed, before the control section runs, so a `set rndseed`
    // there comes too late and every run draws anew. ngspice reads .option seed before it draws.
    deck += &format!(".option seed={}\n", mismatch::seed(device));
    deck += &format!(
        ".lib {}\n.temp {}\n\n",
        mismatch::section(&corner.mos_section()),
        corner.temperature
    );

    // Each copy's source takes W/L siemens from vbias, so vbias in volts is the current per
    // square and one alter moves every copy to the next bias point. A source of gain 66 drives
    // the gate so that the drain stays near vdrain. With the gate on the drain instead, the drain
    // would follow each copy's threshold, and gds took 4% off the measured shift. The drive is a
    // tanh that spans 0 to 1.32 V of gate bias, because a linear one let the operating point
    // settle with the gate hundreds of volts beyond the supply.
    let sign = if device == Device::Pmos { -1.0 } else { 1.0 };
    deck += &format!("vdrain drain 0 {}\n", sign * mismatch::DRAIN_VOLTAGE);
    deck += &format!("vbias bias 0 {weak:e}\n");
    let half = mos::VGS_MAX / 2.0;
    let mut saves = Vec::new();
    let mut vectors = Vec::new();
    let mut number = 0;
    for (width, length) in mismatch::SIZES {
        for _ in 0..mismatch::SAMPLES {
            let (from, to) = if device == Device::Pmos {
                (format!("d{number}"), "0".to_string())
            } else {
                ("0".to_string(), format!("d{number}"))
            };
            deck += &format!("g{number} {from} {to} bias 0 {}\n", squares(width, length));
            deck += &format!(
                "b{number} g{number} 0 v = {} + {half}*tanh(100*(v(d{number})-v(drain)))\n",
                sign * half
            );
            // The kit calls agauss in the instance line of its subcircuit, so every copy draws
            // its own delvto, factuo, w and l. Copies in one deck read back different delvto
            // values, spread as the kit's sigma says, and each copy's measured threshold shift
            // follows its own delvto.
            deck += &format!(
                "x{number} d{number} g{number} 0 0 {} w={} l={} ng=1\n",
                device.name(),
                micrometres(width),
                micrometres(length)
            );
            let gm = format!("@n.x{number}.n{}[gm]", device.name());
            let ids = format!("@n.x{number}.n{}[ids]", device.name());
            saves.push(format!("save {gm} {ids}\n"));
            vectors.push(format!("v(g{number}) {gm} {ids}"));
            number += 1;
        }
    }

    deck += CONTROL;
    deck += "set wr_singlescale\nset wr_vecnames\nsave all\n";
    deck += &saves.concat();
    let [weak_output, strong_output] = MISMATCH_OUTPUTS;
    deck += &format!("op\nwrdata {weak_output} {}\n", vectors.join(" "));
    deck += &format!("alter vbias dc = {strong:e}\n");
    deck += &format!("op\nwrdata {strong_output} {}\n", vectors.join(" "));
    deck += ".endc\n.end\n";
    deck
}

/// The pair's sigmas of the threshold and of the relative current factor at each size, from the
/// gate voltage of every copy at the two bias points.
pub fn mismatch_from_columns(
    device: Device,
    weak: &Columns,
    strong: &Columns,
) -> Result<(Vec<f64>, Vec<f64>), Error> {
    let (weak_current, strong_current) = mismatch::bias_currents(device);
    let mut sigma_vt = Vec::new();
    let mut sigma_beta = Vec::new();
    let mut number = 0;
    for (width, length) in mismatch::SIZES {
        // Gate voltage magnitude and gm/Id of each copy, at the weak and strong point
        let mut points: [Vec<(f64, f64)>; 2] = [Vec::new(), Vec::new()];
        for _ in 0..mismatch::SAMPLES {
            for ((columns, current), found) in [(weak, weak_current), (strong, strong_current)]
                .into_iter()
                .zip(&mut points)
            {
                let read = |name: String| -> Result<f64, Error> {
                    let row = columns
                        .rows
                        .first()
                        .ok_or_else(|| Error::Tool("wrdata wrote no rows".to_string()))?;
                    Ok(row[columns.index(&name)?])
                };
                let vgs = read(format!("v(g{number})"))?.abs();
                let gm = read(format!("@n.x{number}.n{}[gm]", device.name()))?;
                let ids = read(format!("@n.x{number}.n{}[ids]", device.name()))?.abs();
                let expected = current * squares(width, length);
                if !((ids / expected - 1.0).abs() < 0.01) {
                    return Err(Error::Tool(format!(
                        "{} copy {number} carries {ids:e} A where its source sets {expected:e} A",
                        device.name()
                    )));
                }
                found.push((vgs, gm / ids));
            }
            number += 1;
        }

        // Threshold and current factor of each copy
        let mean = |points: &[(f64, f64)], field: fn(&(f64, f64)) -> f64| {
            points.iter().map(field).sum::<f64>() / points.len() as f64
        };
        let [weak_points, strong_points] = &points;
        let weak_gm_id = mean(weak_points, |point| point.1);
        let strong_gm_id = mean(strong_points, |point| point.1);
        if !(weak_gm_id > 2.0 * strong_gm_id) {
            return Err(Error::Tool(format!(
                "{} at {width:e} x {length:e}: gm/Id of {weak_gm_id:.2} and {strong_gm_id:.2} at \
                 the two bias points are too close to separate the threshold and the current factor",
                device.name()
            )));
        }
        let spread = 1.0 / strong_gm_id - 1.0 / weak_gm_id;
        let weak_vgs = mean(weak_points, |point| point.0);
        let strong_vgs = mean(strong_points, |point| point.0);
        let (thresholds, factors): (Vec<f64>, Vec<f64>) = weak_points
            .iter()
            .zip(strong_points)
            .map(|(weak, strong)| {
                let (weak_shift, strong_shift) = (weak.0 - weak_vgs, strong.0 - strong_vgs);
                let factor = (weak_shift - strong_shift) / spread;
                (weak_shift + factor / weak_gm_id, factor)
            })
            .unzip();

        // A pair's difference spreads by sqrt(2) times one device
        let pair_sigma = |values: &[f64]| {
            let sum: f64 = values.iter().map(|value| value * value).sum();
            (2.0 * sum / (values.len() - 1) as f64).sqrt()
        };
        let (vt, beta) = (pair_sigma(&thresholds), pair_sigma(&factors));
        if !(vt > 1e-6 && beta > 1e-6) {
            return Err(Error::Tool(format!(
                "the {} copies of {} at {width:e} x {length:e} drew no spread; the kit's \
                 mismatch section did not vary them",
                mismatch::SAMPLES,
                device.name()
            )));
        }
        sigma_vt.push(vt);
        sigma_beta.push(beta);
    }
    Ok((sigma_vt, sigma_beta))
}

pub fn mismatch_run(device: Device, corner: &Corner, folder: &Path) -> Result<Coefficients, Error> {
    spice::run(folder, &mismatch_deck(device, corner))?;
    let read = |name: &str| {
        Columns::parse(&spice::output(folder, name)?)
            .map_err(|error| Error::Tool(format!("{}: {error}", folder.join(name).display())))
    };
    let [weak, strong] = MISMATCH_OUTPUTS;
    let (sigma_vt, sigma_beta) = mismatch_from_columns(device, &read(weak)?, &read(strong)?)?;
    Ok(Coefficients::fit(
        device,
        mismatch::bias_currents(device),
        &mismatch::SIZES,
        sigma_vt,
        sigma_beta,
    ))
}

/// Runs one deck a device at tt in `work`, `parallel` at a time, and writes the table into
/// `tables`.
pub fn mismatch_table(
    work: &Path,
    tables: &Path,
    parallel: usize,
    version: &str,
) -> Result<PathBuf, Error> {
    let corners = corner::read(Path::new(corner::MONITOR_LIMITS))?;
    let corner = corner::find(&corners, mismatch::CORNER)?;
    let rows = spice::in_parallel(mismatch::DEVICES.len(), parallel, |slot| {
        let device = mismatch::DEVICES[slot];
        let folder = work.join(format!(
            "{}.{}.{}",
            device.name(),
            corner.name,
            mismatch::NAME
        ));
        mismatch_run(device, corner, &folder)
    })?;

    let line = |key: &str, value: String| (key.to_string(), value);
    let seeds: Vec<String> = mismatch::DEVICES
        .iter()
        .map(|&device| mismatch::seed(device).to_string())
        .collect();
    let sizes = mismatch::SIZES.len();
    let lines = vec![
        line("kit", kit::NAME.to_string()),
        line("corner", corner.name.clone()),
        line("section", mismatch::section(&corner.mos_section())),
        line("temperature", format!("{}", corner.temperature)),
        line("ngspice", version.to_string()),
        line("command", format!("sarprobe sweep {}", mismatch::NAME)),
        line("samples", mismatch::SAMPLES.to_string()),
        line("seed", seeds.join(" ")),
        line("sizes", mismatch::format_sizes(&mismatch::SIZES)),
        line("vds", format!("{}", mismatch::DRAIN_VOLTAGE)),
        line(
            "about",
            "a_vt and a_beta are of the difference of two equal devices, sigma times sqrt(W L); \
             vt_K and beta_K are the pair's sigmas of the threshold and of the relative current \
             factor at size K, which the coefficients are fitted to; weak and strong are the \
             drain currents per square of the two bias points; the seeds are the rows' in order"
                .to_string(),
        ),
        line("columns", mismatch::columns(sizes)),
        line("units", mismatch::units(sizes)),
    ];
    let table = Mismatch::new(Header { lines }, rows).map_err(Error::Tool)?;
    fs::create_dir_all(tables)?;
    let path = mismatch::path(tables);
    fs::write(&path, table.format())?;
    Ok(path)
}
