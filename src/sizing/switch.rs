//! Sizing of the switch-and-hold core from the lookup tables at every corner.
//!
//! Every figure comes from the reduced pulse model at all five corners, and the worst corner
//! counts. The pmos is the width that best cancels the nmos charge, judged by the worst held
//! offset, and the hold capacitor is the smallest square cap_cmim that then meets the kT/C,
//! feedthrough, THD and offset bounds. The nmos is the narrowest from the layout's least width
//! for which such a pmos and capacitor exist and the bandwidth row holds.

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, MutexGuard};

use super::boost::{self, TRACKING};
use super::monitor::{
    self, LEVELS, Limits, OFFSET_SIGMA_GOAL, SAMPLES, SINE_AMPLITUDE, SINE_CENTRE, SINE_FREQUENCY,
    SOURCE_CAPACITANCE, SOURCE_RESISTANCE, THD_LEVELS,
};
use super::sampler::{self, Device, Edges, LevelFigures, Loads, Reference, Switch, Waves};
use super::shared::{
    Mim, decibels, largest, largest_magnitude, mim, mos_tables, significant, smallest,
};
use super::{
    Sized, SwitchSizes, buffer_figures_file, buffer_input_capacitance, figures_file, sizes_file,
};
use crate::Error;
use crate::circuit::Length;
use crate::corner::Corner;
use crate::kit::Model;
use crate::lut::{mos, width};
use crate::spice;

pub const NOISE_KELVIN: f64 = 398.15;
const BOLTZMANN: f64 = 1.380649e-23;

// Margins under the rows
/// Kept for the real bootstrap's edges and the layout.
const FEEDTHROUGH_MARGIN_DB: f64 = 6.0;
/// The buffer's mismatch at 3 sigma
const BUFFER_OFFSET_MV: f64 = 3.0 * OFFSET_SIGMA_GOAL * 1e3;
/// With the buffer's static curve at its goal, a share this far under the row sums to 1 dB
/// inside the row in the worst phase.
const THD_MARGIN_DB: f64 = 5.0;

// Device choices in nm; the switch layout needs 0.5 um for its contacts and pads
pub const SWITCH_LENGTH: i64 = 130;
const NMOS_GRID: i64 = 100;
const PMOS_COARSE_GRID: i64 = 500;
const PMOS_GRID: i64 = 50;
const LEAST_WIDTH: i64 = 500;
const NMOS_MOST_WIDTH: i64 = 3000;
const PMOS_MOST_WIDTH: i64 = 8000;

// Hold capacitor sides in nm
const LEAST_SIDE: i64 = 2300;
const MOST_SIDE: i64 = 30000;
const SIDE_GRID: i64 = 10;

const HEADING: &str = "switch sizes (sarprobe size switch) from the lookup tables at every corner";

/// The sampler's share of each row of the specification.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Shares {
    pub feedthrough_db: f64,
    /// Magnitude
    pub offset_mv: f64,
    pub thd_dbc: f64,
    pub noise_uv: f64,
}

impl Shares {
    pub fn of(limits: &Limits) -> Shares {
        Shares {
            feedthrough_db: limits.feedthrough_max_db - FEEDTHROUGH_MARGIN_DB,
            offset_mv: limits.offset_max_mv.min(-limits.offset_min_mv) - BUFFER_OFFSET_MV,
            thd_dbc: limits.thd_max_dbc - THD_MARGIN_DB,
            noise_uv: noise_share(limits.thd_max_dbc),
        }
    }
}

/// Noise in one bin of the record (sigma times 2 / sqrt(M)) stays a tenth of the harmonic
/// amplitude that the THD row allows on the sine. The share is rounded to the microvolt.
fn noise_share(thd_max_dbc: f64) -> f64 {
    let harmonic = SINE_AMPLITUDE * 10f64.powf(thd_max_dbc / 20.0);
    (harmonic / 10.0 * (SAMPLES as f64).sqrt() / 2.0 * 1e6).round()
}

/// Switch devices built so far at one corner, by width in nm and level in microvolts.
type Devices = HashMap<(i64, i64), Arc<Device>>;
type Built = Mutex<Devices>;

/// Everything that the sizing knows of one corner.
pub struct Conditions {
    pub corner: Corner,
    pub nmos: mos::Table,
    pub pmos: mos::Table,
    pub mim: Mim,
    /// The boosted gate as a fraction of vdd plus a share of the held value
    pub boost_fraction: f64,
    pub tracking: f64,
    /// The buffer's input on the hold node, from the buffer's sizing
    pub buffer_input: f64,
    /// The layout's wiring on the switch, none in the switch's own sizing
    pub loads: Loads,
    /// The gate model's waveforms by level in microvolts, or none for ideal edges
    pub modelled: Option<BTreeMap<i64, Arc<Waves>>>,
    /// Each width is built once at each level, since the searches come back to it. The model's
    /// tasks run in threads, hence the locks.
    nmos_devices: Built,
    pmos_devices: Built,
}

impl Conditions {
    pub fn new(
        corner: Corner,
        nmos: mos::Table,
        pmos: mos::Table,
        mim: Mim,
        boost_fraction: f64,
        buffer_input: f64,
    ) -> Result<Conditions, Error> {
        Ok(Conditions {
            boost_fraction,
            buffer_input,
            loads: Loads::default(),
            modelled: None,
            tracking: TRACKING,
            corner,
            nmos,
            pmos,
            mim,
            nmos_devices: Built::default(),
            pmos_devices: Built::default(),
        })
    }

    /// The nmos or pmos of the switch at its width and a level, as the pulse model reads it.
    pub fn device(&self, sized: &Sized, level: f64) -> Result<Arc<Device>, Error> {
        let (table, built, vsb) = match sized.model {
            Model::LvNmos => (&self.nmos, &self.nmos_devices, level),
            Model::LvPmos => (&self.pmos, &self.pmos_devices, self.corner.vdd - level),
            other => {
                return Err(Error::Tool(format!(
                    "the switch model has no {} device",
                    other.spice_name()
                )));
            }
        };
        let key = (sized.width.0, microvolts(level));
        if let Some(device) = lock(built)?.get(&key) {
            return Ok(device.clone());
        }
        let device = Arc::new(Device::new(table, metres(sized.width), length(), vsb)?);
        Ok(lock(built)?.entry(key).or_insert(device).clone())
    }

    fn switch(
        &self,
        level: f64,
        sizes: &SwitchSizes,
        source: Option<(f64, f64)>,
    ) -> Result<Switch, Error> {
        Ok(Switch {
            nmos: (*self.device(&sizes.nmos, level)?).clone(),
            pmos: (*self.device(&sizes.pmos, level)?).clone(),
            vdd: self.corner.vdd,
            boost: self.boost(level),
            reference: Reference::Held,
            edges: self.edges(level)?,
            level,
            hold: self.mim.capacitance(sizes.hold.width) + self.buffer_input,
            loads: self.loads,
            source,
        })
    }

    /// The gates at a level: the gate model's, when it has run, or ideal edges.
    pub fn edges(&self, level: f64) -> Result<Edges, Error> {
        let Some(modelled) = &self.modelled else {
            return Ok(Edges::Ideal);
        };
        modelled
            .get(&microvolts(level))
            .map(|waves| Edges::Modelled(waves.clone()))
            .ok_or_else(|| {
                Error::Tool(format!(
                    "the gate model has no waveforms at {} and {level} V",
                    self.corner.name
                ))
            })
    }

    /// Height of the boosted gate above a held level.
    pub fn boost(&self, level: f64) -> f64 {
        boost::gate_level(self.boost_fraction, self.tracking, self.corner.vdd, level) - level
    }

    /// On-resistance of an nmos finger of a width with its gate boosted above the input.
    pub fn nmos_resistance(&self, level: f64, width: Length) -> Result<f64, Error> {
        let finger = self.nmos.finger(metres(width), length())?;
        Ok(1.0 / finger.at(self.boost(level), 0.0, level)?.gds)
    }

    /// The switch's capacitance on one side with the switch open, at a level.
    pub fn open_capacitance(&self, level: f64, sizes: &SwitchSizes) -> Result<f64, Error> {
        let vdd = self.corner.vdd;
        let n = self.nmos.finger(metres(sizes.nmos.width), length())?;
        let p = self.pmos.finger(metres(sizes.pmos.width), length())?;
        Ok(n.at(-level, 0.0, level)?.cdd + p.at(level - vdd, 0.0, vdd - level)?.cdd)
    }
}

/// Why a transistor is one finger of its width, for the reports. `drawn` says which layout draws
/// the device, and `needed` is the width in metres that a device held at the limit would need.
pub fn finger_reason(drawn: &str, width: Length, needed: Option<f64>) -> String {
    if let Some(needed) = needed {
        return format!(
            "one finger, as {drawn} one finger per device, held at the {} um finger limit where {:.1} um is needed",
            width.um(),
            needed * 1e6
        );
    }
    let um = |metres: f64| Length((metres * 1e9).round() as i64).um();
    format!(
        "one finger: {drawn} one finger per device, and {} um lies inside the tables' {} to {} um",
        width.um(),
        um(width::WIDTHS[0]),
        um(width::WIDTHS[width::WIDTHS.len() - 1])
    )
}

pub fn microvolts(level: f64) -> i64 {
    (level * 1e6).round() as i64
}

fn metres(length: Length) -> f64 {
    length.0 as f64 * 1e-9
}

fn length() -> f64 {
    metres(Length(SWITCH_LENGTH))
}

fn lock(built: &Built) -> Result<MutexGuard<'_, Devices>, Error> {
    built
        .lock()
        .map_err(|_| Error::Tool("a thread failed while it built a switch device".to_string()))
}

pub fn noise(capacitance: f64) -> f64 {
    (BOLTZMANN * NOISE_KELVIN / capacitance).sqrt()
}

/// Predicted figures of one corner.
#[derive(Clone, Debug)]
pub struct CornerFigures {
    pub corner: String,
    pub vdd: f64,
    pub hold: f64,
    pub buffer_input: f64,
    pub open_hold_side: f64,
    pub node: f64,
    pub nmos_resistance: f64,
    pub levels: Vec<LevelFigures>,
    pub thd: f64,
    pub noise: f64,
    pub alone_bandwidth: f64,
}

impl CornerFigures {
    pub fn main_levels(&self) -> impl Iterator<Item = &LevelFigures> {
        self.levels.iter().filter(|figures| {
            LEVELS
                .iter()
                .any(|level| (level - figures.level).abs() < 1e-9)
        })
    }

    pub fn feedthrough_db(&self, figures: &LevelFigures) -> f64 {
        decibels(figures.excursion / self.vdd)
    }

    pub fn worst_feedthrough_db(&self) -> f64 {
        largest(
            self.main_levels()
                .map(|figures| self.feedthrough_db(figures)),
        )
    }

    pub fn worst_offset(&self) -> f64 {
        largest_magnitude(self.main_levels().map(LevelFigures::offset))
    }

    pub fn least_alpha(&self) -> f64 {
        smallest(self.main_levels().map(|figures| figures.alpha))
    }

    pub fn least_bandwidth(&self) -> f64 {
        smallest(self.main_levels().map(|figures| figures.bandwidth))
    }

    pub fn largest_kickback(&self) -> f64 {
        largest(self.main_levels().map(|figures| figures.kickback))
    }

    pub fn largest_lag(&self) -> f64 {
        sampler::tracking_lag(self.least_alpha(), SAMPLES, SINE_FREQUENCY)
    }
}

/// What a candidate is judged on: DC levels only, THD as well, or everything with bandwidths.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Depth {
    Levels,
    Distortion,
    Full,
}

impl Depth {
    fn levels(self) -> &'static [f64] {
        if self == Depth::Levels {
            &LEVELS
        } else {
            &THD_LEVELS
        }
    }
}

/// One task of the model: a level of a corner, or the switch alone on an ideal source.
enum Piece {
    Level(LevelFigures),
    Alone(f64),
}

pub fn corner_figures(
    conditions: &Conditions,
    sizes: &SwitchSizes,
    depth: Depth,
) -> Result<CornerFigures, Error> {
    let mut figures = all_figures(std::slice::from_ref(conditions), sizes, depth)?;
    figures
        .pop()
        .ok_or_else(|| Error::Tool("the model returned no corner".to_string()))
}

/// Every corner at once. Each level of each corner is a task of its own, and the tasks share
/// the machine's threads.
pub fn all_figures(
    conditions: &[Conditions],
    sizes: &SwitchSizes,
    depth: Depth,
) -> Result<Vec<CornerFigures>, Error> {
    let mut tasks: Vec<(usize, Option<f64>)> = Vec::new();
    for index in 0..conditions.len() {
        tasks.extend(depth.levels().iter().map(|&level| (index, Some(level))));
        if depth == Depth::Full {
            tasks.push((index, None));
        }
    }
    let source = Some((SOURCE_RESISTANCE, SOURCE_CAPACITANCE));
    let parallel = std::thread::available_parallelism().map_or(1, |count| count.get());
    let pieces = spice::in_parallel(tasks.len(), parallel, |slot| {
        let (index, level) = tasks[slot];
        let corner = &conditions[index];
        match level {
            Some(level) => {
                let main = LEVELS.iter().any(|at| (at - level).abs() < 1e-9);
                let switch = corner.switch(level, sizes, source)?;
                Ok(Piece::Level(sampler::level_figures(
                    &switch,
                    main && depth == Depth::Full,
                )?))
            }
            None => {
                let switch = corner.switch(SINE_CENTRE, sizes, None)?;
                let (held, _) = switch.settled()?;
                Ok(Piece::Alone(switch.bandwidth(held)?))
            }
        }
    })?;

    let mut levels: Vec<Vec<LevelFigures>> = conditions.iter().map(|_| Vec::new()).collect();
    let mut alone = vec![f64::NAN; conditions.len()];
    for ((index, _), piece) in tasks.iter().zip(pieces) {
        match piece {
            Piece::Level(figures) => levels[*index].push(figures),
            Piece::Alone(bandwidth) => alone[*index] = bandwidth,
        }
    }
    conditions
        .iter()
        .zip(levels)
        .zip(alone)
        .map(|((corner, levels), alone)| gather(corner, sizes, depth, levels, alone))
        .collect()
}

/// A corner's figures from its levels.
fn gather(
    conditions: &Conditions,
    sizes: &SwitchSizes,
    depth: Depth,
    levels: Vec<LevelFigures>,
    alone_bandwidth: f64,
) -> Result<CornerFigures, Error> {
    let thd = if depth == Depth::Levels {
        f64::NAN
    } else {
        sampler::tracking_thd(&levels, SINE_CENTRE, SINE_AMPLITUDE, SAMPLES)?
    };
    let hold = conditions.mim.capacitance(sizes.hold.width);
    let open = smallest(
        LEVELS
            .iter()
            .map(|&level| conditions.open_capacitance(level, sizes))
            .collect::<Result<Vec<f64>, Error>>()?,
    );
    let node = hold + open + conditions.buffer_input;
    let resistance = largest(
        LEVELS
            .iter()
            .map(|&level| conditions.nmos_resistance(level, sizes.nmos.width))
            .collect::<Result<Vec<f64>, Error>>()?,
    );
    Ok(CornerFigures {
        corner: conditions.corner.name.clone(),
        vdd: conditions.corner.vdd,
        hold,
        buffer_input: conditions.buffer_input,
        open_hold_side: open,
        node,
        nmos_resistance: resistance,
        levels,
        thd,
        noise: noise(node),
        alone_bandwidth,
    })
}

// Bounds on the hold capacitor

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub name: &'static str,
    pub limit: f64,
    pub unit: &'static str,
    /// Worst predicted value and where it occurs
    pub worst: f64,
    pub corner_index: usize,
    /// Positive when met
    pub margin: f64,
}

/// The kT/C, feedthrough, THD and offset bounds at their worst corner.
pub fn bounds(figures: &[CornerFigures], shares: &Shares) -> Vec<Bound> {
    bounds_with(figures, shares, shares.thd_dbc)
}

/// The same bounds with another THD limit.
pub fn bounds_with(figures: &[CornerFigures], shares: &Shares, thd_limit: f64) -> Vec<Bound> {
    let worst_of = |value: &dyn Fn(&CornerFigures) -> f64, larger_is_worse: bool| {
        let mut best = (0, value(&figures[0]));
        for (index, corner) in figures.iter().enumerate().skip(1) {
            let candidate = value(corner);
            if (larger_is_worse && candidate > best.1) || (!larger_is_worse && candidate < best.1) {
                best = (index, candidate);
            }
        }
        best
    };
    let noise = worst_of(&|corner| corner.noise * 1e6, true);
    let feedthrough = worst_of(&|corner| corner.worst_feedthrough_db(), true);
    let thd = worst_of(&|corner| corner.thd, true);
    let offset = worst_of(&|corner| corner.worst_offset().abs() * 1e3, true);
    vec![
        Bound {
            name: "kT/C noise at 125 C",
            limit: shares.noise_uv,
            unit: "uV rms",
            worst: noise.1,
            corner_index: noise.0,
            margin: shares.noise_uv - noise.1,
        },
        Bound {
            name: "feedthrough",
            limit: shares.feedthrough_db,
            unit: "dB",
            worst: feedthrough.1,
            corner_index: feedthrough.0,
            margin: shares.feedthrough_db - feedthrough.1,
        },
        Bound {
            name: "THD",
            limit: thd_limit,
            unit: "dBc",
            worst: thd.1,
            corner_index: thd.0,
            margin: thd_limit - thd.1,
        },
        Bound {
            name: "offset magnitude",
            limit: shares.offset_mv,
            unit: "mV",
            worst: offset.1,
            corner_index: offset.0,
            margin: shares.offset_mv - offset.1,
        },
    ]
}

/// The bound with the least margin in proportion to its limit.
pub fn binding(bounds: &[Bound]) -> Option<&Bound> {
    bounds.iter().min_by(|a, b| {
        let share = |bound: &Bound| bound.margin / bound.limit.abs();
        share(a).total_cmp(&share(b))
    })
}

fn meets(figures: &[CornerFigures], shares: &Shares, thd_limit: f64) -> bool {
    bounds_with(figures, shares, thd_limit)
        .iter()
        .all(|bound| bound.margin >= 0.0)
}

// Choices

fn with_side(sizes: &SwitchSizes, side: i64) -> SwitchSizes {
    let hold = Sized {
        width: Length(side),
        length: Length(side),
        ..sizes.hold
    };
    SwitchSizes { hold, ..*sizes }
}

fn with_pmos(sizes: &SwitchSizes, width: i64) -> SwitchSizes {
    let pmos = Sized {
        width: Length(width),
        ..sizes.pmos
    };
    SwitchSizes { pmos, ..*sizes }
}

fn round_up(value: i64, grid: i64) -> i64 {
    (value + grid - 1) / grid * grid
}

/// The worst boosted on-resistance of an nmos of a width, and where it occurs.
pub fn nmos_resistance(conditions: &[Conditions], width: i64) -> Result<(f64, String), Error> {
    let mut worst = (0.0, String::new());
    for corner in conditions {
        for level in LEVELS {
            let resistance = corner.nmos_resistance(level, Length(width))?;
            if resistance > worst.0 {
                worst = (resistance, format!("{} at {level} V", corner.corner.name));
            }
        }
    }
    Ok(worst)
}

/// The pmos width with the smallest worst offset over corners and levels: first on a coarse
/// grid, then on the fine grid around the best coarse width.
pub fn pmos_width(conditions: &[Conditions], sizes: &SwitchSizes) -> Result<(i64, f64), Error> {
    let worst_offset = |width: i64| -> Result<f64, Error> {
        let figures = all_figures(conditions, &with_pmos(sizes, width), Depth::Levels)?;
        Ok(largest(
            figures.iter().map(|corner| corner.worst_offset().abs()),
        ))
    };
    let best_of = |widths: Vec<i64>| -> Result<(i64, f64), Error> {
        let mut best: Option<(i64, f64)> = None;
        for width in widths {
            let offset = worst_offset(width)?;
            if best.is_none_or(|(_, least)| offset < least) {
                best = Some((width, offset));
            }
        }
        best.ok_or_else(|| Error::Tool("no pmos width was tried".to_string()))
    };
    let (coarse, _) = best_of(
        (LEAST_WIDTH..=PMOS_MOST_WIDTH)
            .step_by(PMOS_COARSE_GRID as usize)
            .collect(),
    )?;
    let from = (coarse - PMOS_COARSE_GRID).max(LEAST_WIDTH);
    let to = (coarse + PMOS_COARSE_GRID).min(PMOS_MOST_WIDTH);
    best_of((from..=to).step_by(PMOS_GRID as usize).collect())
}

/// The smallest side on the grid whose capacitor meets every bound, or None.
pub fn hold_side(
    conditions: &[Conditions],
    sizes: &SwitchSizes,
    shares: &Shares,
    thd_limit: f64,
) -> Result<Option<i64>, Error> {
    let passes = |side: i64| -> Result<bool, Error> {
        let candidate = with_side(sizes, side);
        let quick = all_figures(conditions, &candidate, Depth::Levels)?;
        let cheap = bounds(&quick, shares)
            .iter()
            .filter(|bound| bound.name != "THD")
            .all(|bound| bound.margin >= 0.0);
        Ok(cheap
            && meets(
                &all_figures(conditions, &candidate, Depth::Distortion)?,
                shares,
                thd_limit,
            ))
    };

    // Capacitance in steps of 15%, then halving on the 10 nm grid.
    let mut low = LEAST_SIDE;
    if passes(low)? {
        return Ok(Some(low));
    }
    let mut high = low;
    loop {
        high = round_up((high as f64 * 1.0724) as i64, SIDE_GRID);
        if high > MOST_SIDE {
            return Ok(None);
        }
        if passes(high)? {
            break;
        }
        low = high;
    }
    while high - low > SIDE_GRID {
        let middle = round_up((low + high) / 2, SIDE_GRID);
        if middle >= high {
            break;
        }
        if passes(middle)? {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(Some(high))
}

// Runs

pub fn load(build: &Path, tables: &Path) -> Result<Vec<Conditions>, Error> {
    let corners = monitor::corners()?;
    let fraction = boost::boost_fraction(&corners);
    let mut conditions = Vec::new();
    for corner in corners {
        let (nmos, pmos) = mos_tables(tables, &corner)?;
        let mim = mim(
            &corner,
            &build.join("sizing").join(format!("mim.{}", corner.name)),
        )?;
        conditions.push((corner, nmos, pmos, mim));
    }
    let buffer_input = buffer_input_capacitance(&buffer_figures_file(build))?;
    conditions
        .into_iter()
        .map(|(corner, nmos, pmos, mim)| {
            Conditions::new(corner, nmos, pmos, mim, fraction, buffer_input)
        })
        .collect()
}

/// A sized switch with the figure that set each size.
pub struct Design {
    pub shares: Shares,
    /// The THD limit that the sizes meet: the sampler's share, or the row when the share is missed
    pub thd_limit: f64,
    pub sizes: SwitchSizes,
    pub nmos_resistance: (f64, String),
    /// nmos widths tried before this one, with what failed
    pub narrower: Vec<(i64, String)>,
    pub pmos_offset: f64,
    pub rounds: usize,
    pub figures: Vec<CornerFigures>,
}

/// The pmos and hold capacitor for one nmos, chosen in turn until neither changes. None when
/// no capacitor meets every bound.
fn fit(
    conditions: &[Conditions],
    nmos: i64,
    shares: &Shares,
    thd_limit: f64,
) -> Result<Option<(SwitchSizes, f64, usize)>, Error> {
    let mos = |model, width| Sized {
        model,
        width: Length(width),
        length: Length(SWITCH_LENGTH),
        fingers: 1,
        units: 1,
    };
    let mut sizes = SwitchSizes {
        nmos: mos(Model::LvNmos, nmos),
        pmos: mos(Model::LvPmos, 2 * nmos),
        hold: SwitchSizes::plan().hold,
    };
    for round in 1..=4 {
        let (pmos, offset) = pmos_width(conditions, &sizes)?;
        let next = with_pmos(&sizes, pmos);
        let Some(side) = hold_side(conditions, &next, shares, thd_limit)? else {
            return Ok(None);
        };
        let next = with_side(&next, side);
        if next == sizes || round == 4 {
            return Ok(Some((next, offset, round)));
        }
        sizes = next;
    }
    Ok(None)
}

/// The narrowest nmos with a pmos and capacitor that meet every bound. When none meets the
/// sampler's THD share, the search runs again against the THD row itself, and the design
/// records the share as missed.
pub fn design(conditions: &[Conditions], limits: &Limits) -> Result<Design, Error> {
    let shares = Shares::of(limits);
    match design_with(conditions, limits, &shares, shares.thd_dbc) {
        Ok(design) => Ok(design),
        Err(Error::Tool(share)) => {
            let row = limits.thd_max_dbc;
            let mut design = design_with(conditions, limits, &shares, row)
                .map_err(|error| Error::Tool(format!("{share}; against the THD row: {error}")))?;
            design.thd_limit = row;
            Ok(design)
        }
        Err(error) => Err(error),
    }
}

fn design_with(
    conditions: &[Conditions],
    limits: &Limits,
    shares: &Shares,
    thd_limit: f64,
) -> Result<Design, Error> {
    let mut narrower = Vec::new();
    for nmos in (LEAST_WIDTH..=NMOS_MOST_WIDTH).step_by(NMOS_GRID as usize) {
        let Some((sizes, pmos_offset, rounds)) = fit(conditions, nmos, shares, thd_limit)? else {
            narrower.push((nmos, "no hold capacitor meets every bound".to_string()));
            continue;
        };
        let figures = all_figures(conditions, &sizes, Depth::Full)?;
        let bandwidth = smallest(figures.iter().map(CornerFigures::least_bandwidth)) / 1e6;
        if bandwidth < limits.bandwidth_min_mhz {
            narrower.push((nmos, format!("bandwidth {bandwidth:.0} MHz")));
            continue;
        }
        return Ok(Design {
            shares: *shares,
            thd_limit,
            sizes,
            nmos_resistance: nmos_resistance(conditions, nmos)?,
            narrower,
            pmos_offset,
            rounds,
            figures,
        });
    }
    Err(Error::Tool(format!(
        "no nmos up to {} meets every bound: {}",
        Length(NMOS_MOST_WIDTH),
        narrower
            .iter()
            .map(|(width, reason)| format!("{} ({reason})", Length(*width)))
            .collect::<Vec<_>>()
            .join(", ")
    )))
}

/// Writes the sizes, the figures file and the report, and returns the report's path.
pub fn size(build: &Path, tables: &Path) -> Result<PathBuf, Error> {
    let limits = monitor::limits()?;
    let folder = build.join("sizing");
    fs::create_dir_all(&folder)?;
    let conditions = load(build, tables)?;
    let design = design(&conditions, &limits)?;
    fs::write(sizes_file(build, "switch"), design.sizes.format(HEADING))?;
    fs::write(figures_file(build), figures_text(&design.figures))?;
    let path = folder.join("switch.md");
    fs::write(&path, report(&design, &conditions))?;
    Ok(path)
}

// Figures file

fn millivolts(level: f64) -> i64 {
    (level * 1000.0).round() as i64
}

pub fn figures_text(figures: &[CornerFigures]) -> String {
    let mut text = String::from(
        "# Generated by sarprobe size switch: predicted figures, CORNER.NAME = value\n",
    );
    for corner in figures {
        let mut line = |name: &str, value: f64| {
            let _ = writeln!(text, "{}.{name} = {}", corner.corner, significant(value));
        };
        line("hold_ff", corner.hold * 1e15);
        line("buffer_input_ff", corner.buffer_input * 1e15);
        line("switch_hold_side_ff", corner.open_hold_side * 1e15);
        line("hold_node_ff", corner.node * 1e15);
        line("nmos_ron_ohm", corner.nmos_resistance);
        line("alpha", corner.least_alpha());
        line("bandwidth_mhz", corner.least_bandwidth() / 1e6);
        line("switch_alone_bandwidth_mhz", corner.alone_bandwidth / 1e6);
        line("feedthrough_db", corner.worst_feedthrough_db());
        line("offset_mv", corner.worst_offset() * 1e3);
        line("kickback_mv", corner.largest_kickback() * 1e3);
        line("thd_dbc", corner.thd);
        line("lag_ps", corner.largest_lag() * 1e12);
        line("noise_uv", corner.noise * 1e6);
        for level in corner.main_levels() {
            let mv = millivolts(level.level);
            line(&format!("alpha_{mv}mv"), level.alpha);
            line(&format!("bandwidth_mhz_{mv}mv"), level.bandwidth / 1e6);
            line(&format!("excursion_mv_{mv}mv"), level.excursion * 1e3);
            line(
                &format!("feedthrough_db_{mv}mv"),
                corner.feedthrough_db(level),
            );
            line(&format!("offset_mv_{mv}mv"), level.offset() * 1e3);
            line(&format!("kickback_mv_{mv}mv"), level.kickback * 1e3);
            line(&format!("step_mv_{mv}mv"), level.step * 1e3);
        }
    }
    text
}

// Report

fn short(value: f64) -> String {
    let size = value.abs();
    if size >= 100.0 {
        format!("{value:.0}")
    } else if size >= 10.0 {
        format!("{value:.1}")
    } else {
        format!("{value:.2}")
    }
}

pub fn report(design: &Design, conditions: &[Conditions]) -> String {
    let sizes = &design.sizes;
    let figures = &design.figures;
    let mut text = String::from("# Switch sizing\n\n");
    text += "The switch-and-hold core is one sg13_lv_nmos whose gate the bootstrap lifts to a \
             fraction of vdd above the held value during the pulse, one sg13_lv_pmos on gate_p with its body at vdd, and a cap_cmim hold capacitor \
             from hold to vss. The sizes come from the lookup tables in tests/cases/lut at the five \
             corners of signoff/monitor.limits.toml. The figures come from the reduced pulse model \
             (src/sizing/sampler.rs) with ideal 30 ps gate edges and the benches' source of 1 kohm \
             with 10 fF at in, without the layout's wiring. The sampler's own predictions come \
             from the same model on the gate model's waveforms (build/sizing/sampler.md).\n\n";
    let _ = write!(
        text,
        "The hold node also carries the buffer's input capacitance, {:.1} fF at its worst corner \
         and level, which sarprobe size buffer predicts.\n\n",
        conditions.first().map_or(f64::NAN, |c| c.buffer_input) * 1e15
    );

    let fraction = conditions
        .first()
        .map(|corner| corner.boost_fraction)
        .unwrap_or(f64::NAN);
    let _ = write!(
        text,
        "The gate rises to {fraction:.3} vdd plus {TRACKING} times the held value (src/sizing/boost.rs).\n\n"
    );
    if design.thd_limit != design.shares.thd_dbc {
        let _ = write!(
            text,
            "**No size meets the sampler's THD share of {} dBc.** The sizes below \
             meet the THD row of {} dBc instead, with every other bound.\n\n",
            design.shares.thd_dbc, design.thd_limit
        );
    }
    text += "## Sizes\n\n| Device | Model | W | L | Set by |\n|---|---|---|---|---|\n";
    let bounds = bounds(figures, &design.shares);
    let binding_bound = binding(&bounds);
    let tightest = binding_bound.map(|bound| bound.name).unwrap_or("none");
    let hold_reason = if sizes.hold.width.0 <= LEAST_SIDE {
        format!(
            "the least side that the switch layout takes, which meets every bound; {tightest} has the least margin"
        )
    } else {
        format!("smallest that meets every bound, where {tightest} binds")
    };
    let nmos_reason = format!(
        "narrowest from {} with a pmos and hold capacitor that meet every bound",
        Length(LEAST_WIDTH)
    );
    for (role, device, reason) in [
        ("nmos", &sizes.nmos, nmos_reason),
        (
            "pmos",
            &sizes.pmos,
            format!(
                "least worst offset over corners and levels, {:.2} mV",
                design.pmos_offset * 1e3
            ),
        ),
        ("hold", &sizes.hold, hold_reason),
    ] {
        let _ = writeln!(
            text,
            "| {role} | {} | {} | {} | {reason} |",
            device.model.spice_name(),
            device.width,
            device.length
        );
    }
    let _ = write!(
        text,
        "\nThe pmos and the hold capacitor were chosen in turn {} times until neither changed. \
         The nmos's worst on-resistance with its gate boosted is {:.0} ohm, at {}.",
        design.rounds, design.nmos_resistance.0, design.nmos_resistance.1
    );
    for run in design
        .narrower
        .chunk_by(|a, b| a.1 == b.1 && b.0 - a.0 == NMOS_GRID)
    {
        let (first, reason) = &run[0];
        let _ = match run.last() {
            Some((last, _)) if last != first => write!(
                text,
                " From {} to {} the sizing failed on {reason}.",
                Length(*first),
                Length(*last)
            ),
            _ => write!(
                text,
                " At {} the sizing failed on {reason}.",
                Length(*first)
            ),
        };
    }
    text += "\n\n";

    text += "## Fingers\n\nEach transistor is predicted as one finger of its own width from the \
             tables' width data, since a finger's current per micrometre changes with its width.\n\n\
             | Device | Finger W | Fingers | Why this finger count |\n|---|---|---|---|\n";
    for (role, device) in [("nmos", &sizes.nmos), ("pmos", &sizes.pmos)] {
        let _ = writeln!(
            text,
            "| {role} | {} | {} | {} |",
            device.width,
            device.fingers,
            finger_reason("the switch layout draws", device.width, None)
        );
    }
    text.push('\n');

    text += "## Bounds on the hold capacitor\n\nEach bound is the sampler's share of a specification \
             row, at its worst corner and level.\n\n| Bound | Limit | Worst | Corner | Margin |\n|---|---|---|---|---|\n";
    for bound in &bounds {
        let _ = writeln!(
            text,
            "| {} | max {} {} | {} {} | {} | {} {} |",
            bound.name,
            bound.limit,
            bound.unit,
            short(bound.worst),
            bound.unit,
            figures[bound.corner_index].corner,
            short(bound.margin),
            bound.unit
        );
    }
    if let Some(bound) = binding_bound {
        let _ = write!(
            text,
            "\nThe {} bound has the least margin for its size.\n\n",
            bound.name
        );
    }

    text += "## Figures at each corner\n\n| Figure |";
    for corner in figures {
        let _ = write!(text, " {} |", corner.corner);
    }
    text += "\n|---|";
    text += &"---|".repeat(figures.len());
    text.push('\n');
    let rows: [(&str, fn(&CornerFigures) -> f64); 14] = [
        ("Hold capacitor (fF)", |c| c.hold * 1e15),
        ("Open switch on hold (fF)", |c| c.open_hold_side * 1e15),
        ("Hold node (fF)", |c| c.node * 1e15),
        ("nmos on-resistance, worst level (ohm)", |c| {
            c.nmos_resistance
        }),
        ("Least alpha", CornerFigures::least_alpha),
        ("Bandwidth with the source (MHz)", |c| {
            c.least_bandwidth() / 1e6
        }),
        ("Bandwidth of the switch alone (MHz)", |c| {
            c.alone_bandwidth / 1e6
        }),
        (
            "Feedthrough, worst level (dB)",
            CornerFigures::worst_feedthrough_db,
        ),
        ("Offset, worst level (mV)", |c| c.worst_offset() * 1e3),
        ("Kickback, worst level (mV)", |c| c.largest_kickback() * 1e3),
        ("THD at M = 256 (dBc)", |c| c.thd),
        ("Tracking lag (ps)", |c| c.largest_lag() * 1e12),
        ("kT/C at 125 C (uV rms)", |c| c.noise * 1e6),
        ("Supply (V)", |c| c.vdd),
    ];
    for (name, value) in rows {
        let _ = write!(text, "| {name} |");
        for corner in figures {
            let _ = write!(text, " {} |", short(value(corner)));
        }
        text.push('\n');
    }

    text += "\n## Levels at each corner\n\n| Corner | Level (V) | alpha | Offset (mV) | Excursion (mV) \
             | Feedthrough (dB) | Turn-off step (mV) | Kickback (mV) | Bandwidth (MHz) |\n\
             |---|---|---|---|---|---|---|---|---|\n";
    for corner in figures {
        for level in corner.main_levels() {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} | {} | {} |",
                corner.corner,
                level.level,
                significant(level.alpha),
                short(level.offset() * 1e3),
                short(level.excursion * 1e3),
                short(corner.feedthrough_db(level)),
                short(level.step * 1e3),
                short(level.kickback * 1e3),
                short(level.bandwidth / 1e6)
            );
        }
    }

    text += "\n## Models\n\n";
    text += "The reduced model integrates `in` and `hold` through one pulse. Each device, a finger of \
             its own width, conducts its tabulated drain current and couples its gate edges into both nodes through its gate-drain \
             capacitance at VDS = 0, which holds half the channel charge and the overlap. The nmos \
             gate rises from ground to its boosted level above the held value and the pmos gate falls from vdd, each in 30 ps, with 0.47 ns \
             between the edges. The settled held value is the one that a pulse returns unchanged, \
             alpha is the share of a disturbance that one pulse removes, and the feedthrough is the \
             hold node's peak-to-peak excursion over the settled pulse against vdd. The bandwidth is \
             the 3 dB point of the held value's response to a tone at the source, against its \
             response at 1 MHz. The THD comes from the equivalent-time record at M = 256, where each \
             pulse moves the held value by alpha of its gap to the settled value at the sampled \
             input, both read between nine levels from 0.25 V to 0.65 V.\n\n";
    let _ = writeln!(
        text,
        "The cap_cmim terms at each corner were read from ngspice (build/sizing/mim.CORNER), for \
         example {} fF per square micrometre at {}.",
        significant(conditions[0].mim.area * 1e15),
        conditions[0].corner.name
    );
    text
}
