//! Provisional sizing of the switch-and-hold core.
//!
//! One ngspice run reads the PSP operating point of both switch devices at the plan's sizes, on and
//! off at three input levels, together with the cap_cmim model terms. First-order equations turn
//! these values into on-resistance, alpha, bandwidth, feedthrough and offset, and the hold capacitor
//! is enlarged only if a specification row fails. The lookup tables will replace these equations.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use super::{Sized, SwitchSizes, sizes_file};
use crate::Error;
use crate::circuit::{Device, Length, Net};
use crate::kit::{self, Model};

// Operating conditions
pub const VDD: f64 = 1.2;
pub const TEMPERATURE: f64 = 27.0;
pub const LEVELS: [f64; 3] = [0.25, 0.45, 0.65];
pub const PULSE: f64 = 0.5e-9;
pub const PROBE_VDS: f64 = 0.01;
pub const NOISE_KELVIN: f64 = 398.15;

// Rows of signoff/monitor.limits.toml
pub const FEEDTHROUGH_MAX_DB: f64 = -40.0;
pub const OFFSET_MAX_MV: f64 = 10.0;
pub const BANDWIDTH_MIN_MHZ: f64 = 400.0;

const BOLTZMANN: f64 = 1.380649e-23;
const HOLD_GRID: i64 = 10;
const HOLD_MAX_SIDE: i64 = 30_000;

const RUN_FOLDER: &str = "run_switch";
const DECK: &str = "switch_op.sp";
const VALUES: &str = "values.txt";
const LOG: &str = "ngspice.log";

const HEADING: &str = "switch sizes (sarprobe size switch), provisional: first-order equations with PSP operating-point values at tt";

/// Writes the sizes file and the report, and returns the report's path.
pub fn size(build: &Path) -> Result<PathBuf, Error> {
    let plan = SwitchSizes::plan();
    let folder = build.join("sizing");
    let text = run_ngspice(&folder.join(RUN_FOLDER), &operating_deck(&plan))?;
    let point = OperatingPoint::from_values(&parse_values(&text)?)?;
    point.check_hold(&plan.hold)?;

    let (sizes, outcome) = choose_hold(&point, &plan);
    let figures = predict(&point, &sizes);

    fs::write(sizes_file(build, "switch"), sizes.format(HEADING))?;
    let path = folder.join("switch.md");
    fs::write(&path, report(&sizes, &point, &figures, &outcome))?;
    Ok(path)
}

// Operating-point deck

fn millivolts(level: f64) -> i64 {
    (level * 1000.0).round() as i64
}

fn volts(value: f64) -> f64 {
    (value * 1e4).round() / 1e4
}

/// The name under which the deck prints one operating-point value, e.g. nmos.on.450mV.gds.
pub fn key(device: &str, state: &str, level: f64, parameter: &str) -> String {
    format!("{device}.{state}.{}mV.{parameter}", millivolts(level))
}

/// Values read per device, as (state, PSP parameter).
const READS: [(&str, &str); 6] = [
    ("on", "gds"),
    ("on", "vgt"),
    ("on", "cgg"),
    ("on", "cgdol"),
    ("off", "cgdol"),
    ("off", "cjd"),
];

fn mos(name: String, device: Sized, nets: [&str; 4]) -> Device {
    let [drain, gate, source, bulk] = nets.map(Net::new);
    Device::Mos {
        name,
        model: device.model,
        drain,
        gate,
        source,
        bulk,
        width: device.width,
        length: device.length,
        fingers: device.fingers,
    }
}

/// The deck that prints the operating point of both devices at every level, and the MIM terms.
pub fn operating_deck(sizes: &SwitchSizes) -> String {
    let mut deck = String::from("* switch operating point (sarprobe size switch)\n");
    deck += ".lib cornerMOSlv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n";
    deck += &format!(".temp {TEMPERATURE}\nvdd vdd 0 {VDD}\n\n");

    deck += "* hold capacitor\n";
    let hold = Device::Mim {
        name: "hold".to_string(),
        top: Net::new("vdd"),
        bottom: Net::new("0"),
        width: sizes.hold.width,
        length: sizes.hold.length,
    };
    deck += &(hold.spice_line() + "\n");

    // The pmos source sits on the higher side of the on-state pair, as in a conducting switch.
    for level in LEVELS {
        let mv = millivolts(level);
        let (node, drive, boost) = (
            format!("level{mv}"),
            format!("drive{mv}"),
            format!("boost{mv}"),
        );
        deck += &format!("\n* {mv} mV\n");
        deck += &format!("vlevel{mv} {node} 0 {level}\n");
        deck += &format!("vdrive{mv} {drive} 0 {}\n", volts(level + PROBE_VDS));
        deck += &format!("vboost{mv} {boost} 0 {}\n", volts(level + VDD));
        let devices = [
            mos(format!("non{mv}"), sizes.nmos, [&drive, &boost, &node, "0"]),
            mos(format!("pon{mv}"), sizes.pmos, [&node, "0", &drive, "vdd"]),
            mos(format!("noff{mv}"), sizes.nmos, [&node, "0", &node, "0"]),
            mos(
                format!("poff{mv}"),
                sizes.pmos,
                [&node, "vdd", &node, "vdd"],
            ),
        ];
        for device in devices {
            deck += &(device.spice_line() + "\n");
        }
    }

    // Each value gets its own vector, because a failed let would leave an older value in a shared one.
    deck += "\n.control\nset num_threads=1\nop\n";
    let mut prints: Vec<(String, String)> = Vec::new();
    for level in LEVELS {
        let mv = millivolts(level);
        for (device, model) in [("nmos", Model::LvNmos), ("pmos", Model::LvPmos)] {
            for (state, parameter) in READS {
                let instance = format!("n.x{}{state}{mv}.n{}", &device[..1], model.spice_name());
                prints.push((
                    key(device, state, level, parameter),
                    format!("@{instance}[{parameter}]"),
                ));
            }
        }
    }
    prints.push(("mim.area".to_string(), "@cmim_core[cj]".to_string()));
    prints.push(("mim.perimeter".to_string(), "@cmim_core[cjsw]".to_string()));
    prints.push((
        "hold.capacitance".to_string(),
        "@c.xhold.c1[capacitance]".to_string(),
    ));
    for (number, (name, vector)) in prints.iter().enumerate() {
        deck += &format!("let value{number} = {vector}\n");
        deck += &format!("echo \"{name} = $&value{number}\" >> {VALUES}\n");
    }
    deck += ".endc\n.end\n";
    deck
}

/// Runs a deck in a fresh folder and returns the values file that it writes.
fn run_ngspice(folder: &Path, deck: &str) -> Result<String, Error> {
    if folder.exists() {
        fs::remove_dir_all(folder)?;
    }
    fs::create_dir_all(folder)?;
    let init = kit::ngspice_folder()?.join(".spiceinit");
    fs::copy(&init, folder.join(".spiceinit"))
        .map_err(|error| Error::Tool(format!("{}: {error}", init.display())))?;
    fs::write(folder.join(DECK), deck)?;

    let output = Command::new("ngspice")
        .arg("-b")
        .arg(DECK)
        .current_dir(folder)
        .env("PDK", kit::NAME)
        .output()
        .map_err(|error| Error::Tool(format!("cannot run ngspice: {error}")))?;
    let log_path = folder.join(LOG);
    let log = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    fs::write(&log_path, &log)?;

    // ngspice exits with 0 after most errors in a control section, so its log is searched as well.
    if !output.status.success() {
        return Err(Error::Tool(format!(
            "ngspice failed ({}), see {}",
            output.status,
            log_path.display()
        )));
    }
    if let Some(line) = log
        .lines()
        .find(|line| line.trim_start().starts_with("Error"))
    {
        return Err(Error::Tool(format!(
            "ngspice: {}, see {}",
            line.trim(),
            log_path.display()
        )));
    }
    let values = folder.join(VALUES);
    fs::read_to_string(&values).map_err(|error| {
        Error::Tool(format!(
            "{}: {error}, see {}",
            values.display(),
            log_path.display()
        ))
    })
}

// Operating-point values

/// Reads the `name = value` lines that the deck prints.
pub fn parse_values(text: &str) -> Result<BTreeMap<String, f64>, Error> {
    let mut values = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let garbled = || {
            Error::Tool(format!(
                "ngspice output line {}: cannot read '{line}'",
                number + 1
            ))
        };
        let (name, value) = line.split_once('=').ok_or_else(garbled)?;
        let (name, value) = (name.trim(), value.trim());
        if name.is_empty() || name.contains(char::is_whitespace) {
            return Err(garbled());
        }
        if value.is_empty() {
            return Err(Error::Tool(format!("ngspice printed no value for {name}")));
        }
        let value: f64 = value.parse().map_err(|_| garbled())?;
        if !value.is_finite() {
            return Err(garbled());
        }
        if values.insert(name.to_string(), value).is_some() {
            return Err(Error::Tool(format!("ngspice printed {name} twice")));
        }
    }
    Ok(values)
}

fn lookup(values: &BTreeMap<String, f64>, name: &str) -> Result<f64, Error> {
    values
        .get(name)
        .copied()
        .ok_or_else(|| Error::Tool(format!("ngspice printed no value for {name}")))
}

/// PSP values of one device at one input level, in SI units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct DevicePoint {
    pub gds: f64,
    pub vgt: f64,
    pub cgg: f64,
    pub overlap_on: f64,
    pub overlap_off: f64,
    pub junction_off: f64,
}

impl DevicePoint {
    fn from_values(
        values: &BTreeMap<String, f64>,
        device: &str,
        level: f64,
    ) -> Result<DevicePoint, Error> {
        let read = |(state, parameter): (&str, &str)| {
            lookup(values, &key(device, state, level, parameter))
        };
        let [gds, vgt, cgg, overlap_on, overlap_off, junction_off] = READS;
        Ok(DevicePoint {
            gds: read(gds)?,
            vgt: read(vgt)?,
            cgg: read(cgg)?,
            overlap_on: read(overlap_on)?,
            overlap_off: read(overlap_off)?,
            junction_off: read(junction_off)?,
        })
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LevelPoint {
    pub input: f64,
    pub nmos: DevicePoint,
    pub pmos: DevicePoint,
}

/// The operating point at every level, the cmim_core terms and the plan's hold capacitor.
#[derive(Clone, Debug, PartialEq)]
pub struct OperatingPoint {
    pub levels: Vec<LevelPoint>,
    /// Farad per square micrometre
    pub mim_area: f64,
    /// Farad per micrometre of perimeter
    pub mim_perimeter: f64,
    pub hold_capacitance: f64,
}

impl OperatingPoint {
    pub fn from_values(values: &BTreeMap<String, f64>) -> Result<OperatingPoint, Error> {
        let mut levels = Vec::new();
        for input in LEVELS {
            levels.push(LevelPoint {
                input,
                nmos: DevicePoint::from_values(values, "nmos", input)?,
                pmos: DevicePoint::from_values(values, "pmos", input)?,
            });
        }
        Ok(OperatingPoint {
            levels,
            mim_area: lookup(values, "mim.area")?,
            mim_perimeter: lookup(values, "mim.perimeter")?,
            hold_capacitance: lookup(values, "hold.capacitance")?,
        })
    }

    pub fn mim(&self, hold: &Sized) -> f64 {
        mim_capacitance(hold.width, hold.length, self.mim_area, self.mim_perimeter)
    }

    /// Refuses MIM terms that do not give the capacitance ngspice reports for the same capacitor.
    pub fn check_hold(&self, hold: &Sized) -> Result<(), Error> {
        let ours = self.mim(hold);
        if (ours / self.hold_capacitance - 1.0).abs() > 1e-3 {
            return Err(Error::Tool(format!(
                "cap_cmim is {:.3} fF in ngspice but its area and perimeter terms give {:.3} fF",
                self.hold_capacitance * 1e15,
                ours * 1e15
            )));
        }
        Ok(())
    }
}

// First-order equations

pub fn on_resistance(conductance: f64) -> f64 {
    1.0 / conductance
}

pub fn alpha(pulse: f64, resistance: f64, capacitance: f64) -> f64 {
    -(-pulse / (resistance * capacitance)).exp_m1()
}

pub fn aperture_bandwidth(pulse: f64) -> f64 {
    0.443 / pulse
}

pub fn settling_bandwidth(resistance: f64, capacitance: f64) -> f64 {
    1.0 / (2.0 * PI * resistance * capacitance)
}

/// The 3 dB frequency of the sampling window, an exponential with the switch's time constant cut
/// off by the pulse. It is the aperture bandwidth for a slow switch and the settling bandwidth for a
/// fast one.
pub fn sampling_bandwidth(pulse: f64, time_constant: f64) -> f64 {
    let x = pulse / time_constant;
    let power = |frequency: f64| {
        let omega = 2.0 * PI * frequency;
        let ripple = (omega * pulse / 2.0).sin().powi(2);
        if x < 1e-9 {
            return ripple / (omega * pulse / 2.0).powi(2);
        }
        let settled = -(-x).exp_m1();
        let rate = 1.0 / time_constant;
        rate * rate * (settled * settled + 4.0 * (-x).exp() * ripple)
            / (settled * settled * (rate * rate + omega * omega))
    };

    let mut high = 1e6;
    while power(high) >= 0.5 {
        high *= 1.25;
    }
    let mut low = high / 1.25;
    for _ in 0..60 {
        let middle = (low + high) / 2.0;
        if power(middle) >= 0.5 {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low + high) / 2.0
}

pub fn ktc_noise(capacitance: f64, kelvin: f64) -> f64 {
    (BOLTZMANN * kelvin / capacitance).sqrt()
}

pub fn mim_capacitance(width: Length, length: Length, area: f64, perimeter: f64) -> f64 {
    let (w, l) = (width.um(), length.um());
    area * w * l + perimeter * 2.0 * (w + l)
}

/// Everything on the hold node with the switch open.
pub fn node_capacitance(level: &LevelPoint, hold: f64) -> f64 {
    let device = |point: &DevicePoint| point.overlap_off + point.junction_off;
    hold + device(&level.nmos) + device(&level.pmos)
}

/// Overlap charge over a gate swing. The PSP overlap capacitance depends on bias, so we take the
/// mean of the open and closed values.
pub fn overlap_charge(device: &DevicePoint, swing: f64) -> f64 {
    (device.overlap_on + device.overlap_off) / 2.0 * swing
}

pub fn channel_charge(device: &DevicePoint) -> f64 {
    device.cgg * device.vgt.max(0.0)
}

/// Hold-node step from the overlap charge of both gates, the nmos falling from vin + vdd and the
/// pmos rising by vdd.
pub fn overlap_step(level: &LevelPoint, node: f64) -> f64 {
    (overlap_charge(&level.pmos, VDD) - overlap_charge(&level.nmos, level.input + VDD)) / node
}

/// Net step per pulse from the channel charges, half of each going to the hold node.
pub fn pedestal(level: &LevelPoint, node: f64) -> f64 {
    (channel_charge(&level.pmos) - channel_charge(&level.nmos)) / 2.0 / node
}

/// Hold-node step at turn-off. At the plan's sizes the two overlap charges nearly cancel, so the
/// overlap step alone has the wrong sign and the channel charge decides it.
pub fn turn_off_step(overlap: f64, pedestal: f64) -> f64 {
    overlap + pedestal
}

/// Held value minus input. The overlap steps of the two edges cancel over a pulse except for the
/// last one, while the pedestal builds up until the pulse's settling removes it.
pub fn offset(overlap: f64, pedestal: f64, alpha: f64) -> f64 {
    overlap + pedestal / alpha
}

pub fn decibels(step: f64, reference: f64) -> f64 {
    20.0 * (step.abs() / reference).log10()
}

// Worst values

pub fn largest(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(f64::NEG_INFINITY, f64::max)
}

pub fn smallest(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(f64::INFINITY, f64::min)
}

/// The value of largest magnitude, with its sign.
pub fn largest_magnitude(values: impl IntoIterator<Item = f64>) -> f64 {
    values.into_iter().fold(0.0, |worst, value| {
        if value.abs() > worst.abs() {
            value
        } else {
            worst
        }
    })
}

// Predicted figures

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LevelFigures {
    pub input: f64,
    pub node_capacitance: f64,
    pub nmos_resistance: f64,
    pub pmos_resistance: f64,
    pub resistance: f64,
    pub alpha: f64,
    pub settling_bandwidth: f64,
    pub sampling_bandwidth: f64,
    pub overlap: f64,
    pub pedestal: f64,
    pub feedthrough: f64,
    pub offset: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub hold_capacitance: f64,
    pub levels: Vec<LevelFigures>,
    pub aperture_bandwidth: f64,
    pub noise: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Limit {
    Max(f64),
    Min(f64),
    Within(f64),
}

/// A predicted figure against a specification row, in the row's unit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Row {
    pub name: &'static str,
    pub figure: f64,
    pub limit: Limit,
    pub unit: &'static str,
}

impl Row {
    pub fn margin(&self) -> f64 {
        match self.limit {
            Limit::Max(limit) => limit - self.figure,
            Limit::Min(limit) => self.figure - limit,
            Limit::Within(limit) => limit - self.figure.abs(),
        }
    }

    pub fn passes(&self) -> bool {
        self.margin() >= 0.0
    }
}

impl Figures {
    pub fn worst_resistance(&self) -> f64 {
        largest(self.levels.iter().map(|level| level.resistance))
    }

    pub fn least_alpha(&self) -> f64 {
        smallest(self.levels.iter().map(|level| level.alpha))
    }

    pub fn least_bandwidth(&self) -> f64 {
        smallest(self.levels.iter().map(|level| level.sampling_bandwidth))
    }

    pub fn worst_feedthrough(&self) -> f64 {
        largest_magnitude(self.levels.iter().map(|level| level.feedthrough))
    }

    pub fn worst_offset(&self) -> f64 {
        largest_magnitude(self.levels.iter().map(|level| level.offset))
    }

    pub fn rows(&self) -> [Row; 3] {
        [
            Row {
                name: "bandwidth",
                figure: self.least_bandwidth() / 1e6,
                limit: Limit::Min(BANDWIDTH_MIN_MHZ),
                unit: "MHz",
            },
            Row {
                name: "feedthrough",
                figure: decibels(self.worst_feedthrough(), VDD),
                limit: Limit::Max(FEEDTHROUGH_MAX_DB),
                unit: "dB",
            },
            Row {
                name: "offset",
                figure: self.worst_offset() * 1e3,
                limit: Limit::Within(OFFSET_MAX_MV),
                unit: "mV",
            },
        ]
    }

    pub fn failing(&self) -> Vec<&'static str> {
        self.rows()
            .iter()
            .filter(|row| !row.passes())
            .map(|row| row.name)
            .collect()
    }
}

pub fn predict_level(level: &LevelPoint, hold: f64) -> LevelFigures {
    let node = node_capacitance(level, hold);
    let resistance = on_resistance(level.nmos.gds + level.pmos.gds);
    let alpha = alpha(PULSE, resistance, node);
    let overlap = overlap_step(level, node);
    let pedestal = pedestal(level, node);
    LevelFigures {
        input: level.input,
        node_capacitance: node,
        nmos_resistance: on_resistance(level.nmos.gds),
        pmos_resistance: on_resistance(level.pmos.gds),
        resistance,
        alpha,
        settling_bandwidth: settling_bandwidth(resistance, node),
        sampling_bandwidth: sampling_bandwidth(PULSE, resistance * node),
        overlap,
        pedestal,
        feedthrough: turn_off_step(overlap, pedestal),
        offset: offset(overlap, pedestal, alpha),
    }
}

pub fn predict(point: &OperatingPoint, sizes: &SwitchSizes) -> Figures {
    let hold = point.mim(&sizes.hold);
    let levels: Vec<LevelFigures> = point
        .levels
        .iter()
        .map(|level| predict_level(level, hold))
        .collect();
    let least_node = smallest(levels.iter().map(|level| level.node_capacitance));
    Figures {
        hold_capacitance: hold,
        levels,
        aperture_bandwidth: aperture_bandwidth(PULSE),
        noise: ktc_noise(least_node, NOISE_KELVIN),
    }
}

// Hold capacitor

#[derive(Clone, Debug, PartialEq)]
pub enum Outcome {
    Kept,
    /// Enlarged because these rows failed at the plan's size
    Resized(Vec<&'static str>),
    /// No capacitor up to the largest side meets these rows
    Unmet(Vec<&'static str>),
}

pub fn with_hold_side(sizes: &SwitchSizes, side: i64) -> SwitchSizes {
    let hold = Sized {
        width: Length(side),
        length: Length(side),
        ..sizes.hold
    };
    SwitchSizes { hold, ..*sizes }
}

/// Keeps the plan unless a row fails, and then takes the smallest square capacitor on the 10 nm
/// grid that meets every row.
pub fn choose_hold(point: &OperatingPoint, plan: &SwitchSizes) -> (SwitchSizes, Outcome) {
    let failing = predict(point, plan).failing();
    if failing.is_empty() {
        return (*plan, Outcome::Kept);
    }
    let first = plan
        .hold
        .width
        .0
        .max(plan.hold.length.0)
        .max(kit::MIM_MIN_SIDE);
    let first = (first + HOLD_GRID - 1) / HOLD_GRID * HOLD_GRID;
    for side in (first..=HOLD_MAX_SIDE).step_by(HOLD_GRID as usize) {
        let sizes = with_hold_side(plan, side);
        if predict(point, &sizes).failing().is_empty() {
            return (sizes, Outcome::Resized(failing));
        }
    }
    (*plan, Outcome::Unmet(failing))
}

// Report

/// Three significant digits, or an exponent for very large and very small values.
fn significant(value: f64) -> String {
    let size = value.abs();
    if size == 0.0 {
        return "0".to_string();
    }
    if !(1e-3..1e5).contains(&size) {
        return format!("{value:.2e}");
    }
    let decimals = (2 - size.log10().floor() as i64).max(0) as usize;
    format!("{value:.decimals$}")
}

fn device_row(device: &Sized) -> String {
    let fingers = if device.model == Model::CapCmim {
        "".to_string()
    } else {
        device.fingers.to_string()
    };
    format!(
        "| {} | {} | {} | {fingers} |\n",
        device.model.spice_name(),
        device.width,
        device.length
    )
}

fn sentence_list(names: &[&str]) -> String {
    match names {
        [] => String::new(),
        [one] => format!("the {one} row"),
        [first @ .., last] => format!("the {} and {last} rows", first.join(", ")),
    }
}

pub fn report(
    sizes: &SwitchSizes,
    point: &OperatingPoint,
    figures: &Figures,
    outcome: &Outcome,
) -> String {
    let mut text = String::from("# Switch sizing\n\n");
    text += "The switch-and-hold core is one sg13_lv_nmos whose gate is boosted to about vin + vdd during the \
             pulse, one sg13_lv_pmos on phi_b with its body at vdd, and a cap_cmim hold capacitor from hold to vss. \
             These sizes are provisional, because they come from first-order equations with PSP operating-point \
             values at tt and will be replaced by the lookup tables.\n\n";

    text += "## Sizes\n\n| Device | Model | W | L | Fingers |\n|---|---|---|---|---|\n";
    for (role, device) in [
        ("nmos", &sizes.nmos),
        ("pmos", &sizes.pmos),
        ("hold", &sizes.hold),
    ] {
        text += &format!("| {role} {}", device_row(device));
    }
    text.push('\n');
    text += &match outcome {
        Outcome::Kept => {
            "The plan's sizes are kept, because every row is met with them.".to_string()
        }
        Outcome::Resized(rows) => format!(
            "The hold capacitor was enlarged from the plan's size, because {} failed there. \
             It is the smallest square capacitor on the 10 nm grid that meets every row.",
            sentence_list(rows)
        ),
        Outcome::Unmet(rows) => format!(
            "The plan's sizes are kept, but {} failed and no hold capacitor up to {} on a side meets them.",
            sentence_list(rows),
            Length(HOLD_MAX_SIDE)
        ),
    };
    text += "\n\n";

    text += &format!(
        "## Operating point\n\nThe values are from one ngspice run at tt, {TEMPERATURE} C and vdd = {VDD} V \
         (`{RUN_FOLDER}/{DECK}`). The closed switch has its nmos gate at vin + vdd with the bulk at vss and its \
         pmos gate at vss with the bulk at vdd, with {} mV across it. The open switch has the nmos gate at vss \
         and the pmos gate at vdd.\n\n",
        PROBE_VDS * 1e3
    );
    text += "| Device | vin (V) | gds closed (uS) | vgt closed (V) | cgg closed (fF) | cgdol closed (fF) \
             | cgdol open (fF) | cjd open (fF) |\n|---|---|---|---|---|---|---|---|\n";
    for level in &point.levels {
        for (name, device) in [("nmos", &level.nmos), ("pmos", &level.pmos)] {
            text += &format!(
                "| {name} | {} | {} | {} | {} | {} | {} | {} |\n",
                level.input,
                significant(device.gds * 1e6),
                significant(device.vgt),
                significant(device.cgg * 1e15),
                significant(device.overlap_on * 1e15),
                significant(device.overlap_off * 1e15),
                significant(device.junction_off * 1e15),
            );
        }
    }
    text += &format!(
        "\nThe cmim_core model gives {} fF per square micrometre and {} fF per micrometre of perimeter.\n\n",
        significant(point.mim_area * 1e15),
        significant(point.mim_perimeter * 1e15)
    );

    text += &format!(
        "## Predicted figures\n\nThe hold-node capacitance is the hold capacitor plus the overlap and junction \
         capacitance of both open devices. The buffer's input capacitance is not yet included. Steps are taken at \
         turn-off with a {} ns pulse. The overlap step counts the overlap charge of both gates, the pedestal \
         counts half of each channel charge, and the feedthrough step is their sum. The offset is the held value \
         minus the input. The feedthrough row's figure is the peak-to-peak excursion of the hold node over a \
         whole period, which also holds the dip at turn-on. These equations do not model that dip, so the \
         feedthrough margin below is optimistic.\n\n",
        PULSE * 1e9
    );
    let header: Vec<String> = figures
        .levels
        .iter()
        .map(|level| format!("{} V", level.input))
        .collect();
    text += &format!(
        "| Figure | {} |\n|---|{}\n",
        header.join(" | "),
        "---|".repeat(header.len())
    );
    let per_level: [(&str, fn(&LevelFigures) -> f64); 12] = [
        ("Hold-node capacitance (fF)", |l| l.node_capacitance * 1e15),
        ("R_on nmos (ohm)", |l| l.nmos_resistance),
        ("R_on pmos (ohm)", |l| l.pmos_resistance),
        ("R_on of the pair (ohm)", |l| l.resistance),
        ("alpha", |l| l.alpha),
        ("Settling bandwidth (MHz)", |l| l.settling_bandwidth / 1e6),
        ("Sampling bandwidth (MHz)", |l| l.sampling_bandwidth / 1e6),
        ("Overlap step (mV)", |l| l.overlap * 1e3),
        ("Pedestal per pulse (mV)", |l| l.pedestal * 1e3),
        ("Feedthrough step (mV)", |l| l.feedthrough * 1e3),
        ("Feedthrough (dB against vdd)", |l| {
            decibels(l.feedthrough, VDD)
        }),
        ("Offset (mV)", |l| l.offset * 1e3),
    ];
    for (name, figure) in per_level {
        let values: Vec<String> = figures
            .levels
            .iter()
            .map(|level| significant(figure(level)))
            .collect();
        text += &format!("| {name} | {} |\n", values.join(" | "));
    }

    text += "\nThe worst level of each figure is set against its row of the monitor's specification.\n\n";
    text += "| Figure | Predicted | Limit | Margin |\n|---|---|---|---|\n";
    text += &format!(
        "| Hold capacitor | {} fF | | |\n",
        significant(figures.hold_capacitance * 1e15)
    );
    text += &format!(
        "| Worst R_on of the pair | {} ohm | | |\n",
        significant(figures.worst_resistance())
    );
    text += &format!(
        "| Least alpha | {} | | |\n",
        significant(figures.least_alpha())
    );
    text += &format!(
        "| Aperture bandwidth, 0.443 / T_pulse | {} MHz | | |\n",
        significant(figures.aperture_bandwidth / 1e6)
    );
    text += &format!(
        "| kT/C noise at 125 C | {} uV rms | | |\n",
        significant(figures.noise * 1e6)
    );
    for row in figures.rows() {
        let limit = match row.limit {
            Limit::Max(limit) => format!("max {limit} {}", row.unit),
            Limit::Min(limit) => format!("min {limit} {}", row.unit),
            Limit::Within(limit) => format!("-{limit} to {limit} {}", row.unit),
        };
        text += &format!(
            "| {} | {} {} | {limit} | {} {} |\n",
            row.name[..1].to_uppercase() + &row.name[1..],
            significant(row.figure),
            row.unit,
            significant(row.margin()),
            row.unit
        );
    }
    text
}
