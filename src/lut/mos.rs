//! MOS tables: one finger of the reference width on a grid of L, VSB, VDS and VGS, with every
//! voltage a magnitude for the pmos, and the correction to other finger widths beside it.
//!
//! A finger of another width is built once for its width and length: the reference values at
//! that length, scaled to the width and multiplied by the correction, on the reference grid of
//! VSB, VDS and VGS. Lookups then interpolate that grid as they do the reference table.

use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use super::width::{self, Correction};
use super::{
    Device, Header, lagrange, lagrange_positive, read_text, row_numbers, same_point, stencil,
};
use crate::Error;

pub const COLUMNS: [&str; 9] = ["id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd"];
/// Units in the file; capacitances are written in fF to keep the tables small.
pub const UNITS: [&str; 9] = ["A", "S", "S", "S", "V", "fF", "fF", "fF", "fF"];
const SCALE: [f64; 9] = [1.0, 1.0, 1.0, 1.0, 1.0, 1e-15, 1e-15, 1e-15, 1e-15];

/// Columns that are interpolated as logarithms along VSB and L where they are positive.
const POSITIVE: [bool; 9] = [true, true, true, true, false, true, true, true, true];
/// Columns that follow a monotone curve along VDS, and along VGS for the capacitances.
const MONOTONE_VDS: [bool; 9] = [false, false, true, false, false, true, true, true, true];
const CAPACITANCES: [bool; 9] = [false, false, false, false, false, true, true, true, true];
const ID: usize = 0;
const GM: usize = 1;
const GDS: usize = 2;
pub const VTH: usize = 4;

const BOLTZMANN: f64 = 1.380649e-23;
const CHARGE: f64 = 1.602176634e-19;

// Grid
pub const REFERENCE_WIDTH: f64 = 1e-6;
/// Lengths are dense below 0.35 um, where the threshold rolls off quickly.
pub const LENGTHS: [f64; 9] = [
    0.13e-6, 0.15e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 1e-6, 2e-6, 4e-6,
];
pub const VDS: [f64; 11] = [0.0, 0.03, 0.06, 0.12, 0.2, 0.3, 0.45, 0.6, 0.8, 1.05, 1.32];
pub const VGS_STEP: f64 = 0.066;
pub const VGS_MAX: f64 = 1.32;

/// Body bias. The pmos of the switch sits at vdd - vin, up to 1.07 V, so its axis reaches further.
pub fn vsb_axis(device: Device) -> &'static [f64] {
    match device {
        Device::Pmos => &[0.0, 0.35, 0.7, 1.1],
        _ => &[0.0, 0.2, 0.4, 0.65],
    }
}

/// Gate bias: coarse below zero, where only the capacitances matter, and 66 mV steps above. An
/// open switch device sits at -vin (nmos) or vin - vdd (pmos), so each axis starts below that.
pub fn vgs_axis(device: Device) -> Vec<f64> {
    let below: &[f64] = match device {
        Device::Pmos => &[-1.122, -0.924, -0.66, -0.396, -0.198],
        _ => &[-0.66, -0.396, -0.198],
    };
    let steps = (VGS_MAX / VGS_STEP).round() as usize;
    below
        .iter()
        .copied()
        .chain((0..=steps).map(|step| round_volts(step as f64 * VGS_STEP)))
        .collect()
}

pub fn round_volts(value: f64) -> f64 {
    (value * 1e6).round() / 1e6
}

/// One interpolated point, per reference width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub vth: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub cdd: f64,
}

impl Point {
    pub fn from_values(values: [f64; 9]) -> Point {
        let [id, gm, gds, gmb, vth, cgg, cgs, cgd, cdd] = values;
        Point {
            id,
            gm,
            gds,
            gmb,
            vth,
            cgg,
            cgs,
            cgd,
            cdd,
        }
    }

    pub fn values(&self) -> [f64; 9] {
        [
            self.id, self.gm, self.gds, self.gmb, self.vth, self.cgg, self.cgs, self.cgd, self.cdd,
        ]
    }
}

/// Fingers built so far, by width and length in picometres.
type FingerMap = HashMap<(i64, i64), Arc<Finger>>;
type Fingers = Arc<Mutex<FingerMap>>;

#[derive(Clone, Debug)]
pub struct Table {
    pub device: Device,
    pub header: Header,
    pub width: f64,
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    /// kT/q at the table's temperature
    pub thermal: f64,
    data: Vec<[f64; 9]>,
    correction: Option<Correction>,
    fingers: Fingers,
}

impl Table {
    pub fn new(
        device: Device,
        header: Header,
        axes: [Vec<f64>; 4],
        data: Vec<[f64; 9]>,
    ) -> Result<Table, String> {
        let [lengths, vsb, vds, vgs] = axes;
        let expected = lengths.len() * vsb.len() * vds.len() * vgs.len();
        if data.len() != expected {
            return Err(format!(
                "the table has {} rows where its axes need {expected}",
                data.len()
            ));
        }
        let width = header
            .get("width")?
            .parse::<f64>()
            .ok()
            .filter(|width| *width > 0.0)
            .ok_or("the width line holds no positive number")?;
        let temperature = header
            .get("temperature")?
            .parse::<f64>()
            .ok()
            .filter(|celsius| *celsius > -273.15)
            .ok_or("the temperature line holds no temperature")?;
        Ok(Table {
            device,
            header,
            width,
            lengths,
            vsb,
            vds,
            vgs,
            thermal: BOLTZMANN * (temperature + 273.15) / CHARGE,
            data,
            correction: None,
            fingers: Fingers::default(),
        })
    }

    /// Reads a table and the width correction beside it, both of which must be sound.
    pub fn read(path: &Path, device: Device) -> Result<Table, Error> {
        let text = read_text(path)?;
        let mut table = Table::parse(&text, device).map_err(|message| {
            Error::Input(format!("lookup table {}: {message}", path.display()))
        })?;
        let correction_path = width_path(path);
        let text = std::fs::read_to_string(&correction_path).map_err(|error| {
            Error::Input(format!(
                "lookup table {}: its width data {}: {error}; run sarprobe sweep to make it",
                path.display(),
                correction_path.display()
            ))
        })?;
        let correction = Correction::parse(&text, &table).map_err(|message| {
            Error::Input(format!(
                "width data {}: {message}",
                correction_path.display()
            ))
        })?;
        table.correction = Some(correction);
        Ok(table)
    }

    pub fn correction(&self) -> Option<&Correction> {
        self.correction.as_ref()
    }

    pub fn with_correction(mut self, correction: Correction) -> Table {
        self.correction = Some(correction);
        self.fingers = Fingers::default();
        self
    }

    /// The reference values at a grid point.
    pub fn grid(&self, length: usize, vsb: usize, vds: usize, vgs: usize) -> [f64; 9] {
        self.data[self.index(length, vsb, vds, vgs)]
    }

    pub fn parse(text: &str, device: Device) -> Result<Table, String> {
        let (header, rows) = super::split(text, device)?;
        let axes = [
            header.numbers("l")?,
            header.numbers("vsb")?,
            header.numbers("vds")?,
            header.numbers("vgs")?,
        ];
        let mut expected_columns = vec!["l", "vsb", "vds", "vgs"];
        expected_columns.extend(COLUMNS);
        if header.get("columns")? != expected_columns.join(" ") {
            return Err(format!(
                "the columns line must read '{}'",
                expected_columns.join(" ")
            ));
        }

        // Rows run through the grid with VGS innermost and L outermost.
        let mut data = Vec::with_capacity(rows.len());
        let points: Vec<[f64; 4]> = grid_points(&axes).collect();
        let mut grid = points.into_iter();
        for (number, line) in rows {
            let values = row_numbers(number, line, 13)?;
            let point = grid
                .next()
                .ok_or_else(|| format!("line {number}: more rows than the axes allow"))?;
            if !point.iter().zip(&values).all(|(a, b)| same_point(*a, *b)) {
                return Err(format!(
                    "line {number}: the point {:?} is out of the grid's order",
                    &values[..4]
                ));
            }
            let row: [f64; 9] = std::array::from_fn(|column| values[4 + column] * SCALE[column]);
            data.push(row);
        }
        Table::new(device, header, axes, data)
    }

    pub fn format(&self) -> String {
        let mut text = format!("{}\n", super::generated_line(self.device));
        text += &self.header.format();
        text += "data\n";
        let axes = [
            self.lengths.clone(),
            self.vsb.clone(),
            self.vds.clone(),
            self.vgs.clone(),
        ];
        for (point, row) in grid_points(&axes).zip(&self.data) {
            let words: Vec<String> = [format!("{:e}", point[0])]
                .into_iter()
                .chain(point[1..].iter().map(|value| format!("{value}")))
                .chain(
                    row.iter()
                        .zip(SCALE)
                        .enumerate()
                        .map(|(column, (value, scale))| {
                            if column == 4 {
                                format!("{value:.4}")
                            } else {
                                significant(value / scale)
                            }
                        }),
                )
                .collect();
            text += &words.join(" ");
            text.push('\n');
        }
        text
    }

    fn index(&self, l: usize, vsb: usize, vds: usize, vgs: usize) -> usize {
        ((l * self.vsb.len() + vsb) * self.vds.len() + vds) * self.vgs.len() + vgs
    }

    /// Values at a point inside the grid, per reference width. L is in metres.
    pub fn at(&self, length: f64, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let outside = |message: String| Error::Input(format!("{}: {message}", self.device.name()));
        let sl = stencil(&self.lengths, length, "l").map_err(outside)?;
        let axes = Axes {
            vsb: &self.vsb,
            vds: &self.vds,
            vgs: &self.vgs,
            thermal: self.thermal,
        };
        let stencils = axes.stencils(vgs, vds, vsb).map_err(outside)?;
        let log_lengths: Vec<f64> = self.lengths[sl..sl + 4].iter().map(|l| l.ln()).collect();
        let over_l: [[f64; 9]; 4] = std::array::from_fn(|a| {
            axes.interpolate(stencils, vgs, vds, vsb, |b, d, g| {
                &self.data[self.index(sl + a, b, d, g)]
            })
        });
        Ok(Point::from_values(along_smooth(
            &log_lengths,
            &over_l,
            length.ln(),
        )))
    }

    /// The reference values at one length on the grid of VSB, VDS and VGS, interpolated along L
    /// alone.
    fn plane(&self, length: f64) -> Result<Vec<[f64; 9]>, Error> {
        let sl = stencil(&self.lengths, length, "l")
            .map_err(|message| Error::Input(format!("{}: {message}", self.device.name())))?;
        let log_lengths: Vec<f64> = self.lengths[sl..sl + 4].iter().map(|l| l.ln()).collect();
        let mut plane = Vec::with_capacity(self.vsb.len() * self.vds.len() * self.vgs.len());
        for b in 0..self.vsb.len() {
            for d in 0..self.vds.len() {
                for g in 0..self.vgs.len() {
                    let rows: [[f64; 9]; 4] =
                        std::array::from_fn(|a| self.data[self.index(sl + a, b, d, g)]);
                    plane.push(along_smooth(&log_lengths, &rows, length.ln()));
                }
            }
        }
        Ok(plane)
    }

    /// One finger of a width and length, both in metres, built once and kept.
    pub fn finger(&self, width: f64, length: f64) -> Result<Arc<Finger>, Error> {
        let key = (
            (width * 1e12).round() as i64,
            (length * 1e12).round() as i64,
        );
        if let Some(finger) = self.lock_fingers()?.get(&key) {
            return Ok(finger.clone());
        }
        let correction = self.correction.as_ref().ok_or_else(|| {
            Error::Input(format!(
                "{}: the table has no width data",
                self.device.name()
            ))
        })?;
        let factors = correction
            .factors(width, length, &self.vgs)
            .map_err(|message| Error::Input(format!("{}: {message}", self.device.name())))?;
        let mut data = self.plane(length)?;
        for (values, factor) in data.iter_mut().zip(&factors) {
            for column in 0..9 {
                if column == VTH {
                    values[column] += factor[column];
                } else {
                    values[column] *= factor[column] * width / self.width;
                }
            }
        }
        let finger = Arc::new(Finger {
            device: self.device,
            width,
            length,
            vsb: self.vsb.clone(),
            vds: self.vds.clone(),
            vgs: self.vgs.clone(),
            thermal: self.thermal,
            data,
        });
        self.lock_fingers()?.insert(key, finger.clone());
        Ok(finger)
    }

    fn lock_fingers(&self) -> Result<std::sync::MutexGuard<'_, FingerMap>, Error> {
        self.fingers
            .lock()
            .map_err(|_| Error::Tool("a thread failed while it built a finger".to_string()))
    }

    /// The gate bias at which gm/ID takes a value, on the falling side of the gm/ID curve as the
    /// usual gm/ID lookup takes it.
    pub fn vgs_at_gm_id(&self, length: f64, gm_id: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        gate_at_gm_id(self.device, &self.vgs, gm_id, vds, |vgs| {
            self.at(length, vgs, vds, vsb)
        })
    }
}

/// The width correction's file beside a table: `DEVICE.CORNER.width.lut` for `DEVICE.CORNER.lut`.
pub fn width_path(path: &Path) -> PathBuf {
    let name = path
        .file_name()
        .map(|name| name.to_string_lossy().into_owned())
        .unwrap_or_default();
    let stem = name.strip_suffix(".lut").unwrap_or(&name);
    path.with_file_name(format!("{stem}.{}.lut", width::NAME))
}

/// Four significant digits, in the shortest of fixed and exponent form.
fn significant(value: f64) -> String {
    let size = value.abs();
    if (1e-3..1e3).contains(&size) {
        let decimals = (3 - size.log10().floor() as i32).max(0) as usize;
        let fixed = format!("{value:.decimals$}");
        // Rounding can carry into a fifth digit, such as 999.96 to 1000.0.
        if fixed.trim_start_matches('-').len() <= 6 {
            return fixed;
        }
    }
    format!("{value:.3e}")
}

/// Root of a function that changes sign between low and high.
pub fn bisect(
    mut low: f64,
    mut high: f64,
    function: impl Fn(f64) -> Result<f64, Error>,
) -> Result<f64, Error> {
    let low_sign = function(low)? >= 0.0;
    for _ in 0..60 {
        let middle = 0.5 * (low + high);
        if (function(middle)? >= 0.0) == low_sign {
            low = middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

/// The gate bias at which gm/ID takes a value on a curve of VGS, walking down from the top of
/// the axis until gm/ID reaches the target or starts to fall.
fn gate_at_gm_id(
    device: Device,
    vgs_axis: &[f64],
    gm_id: f64,
    vds: f64,
    at: impl Fn(f64) -> Result<Point, Error>,
) -> Result<f64, Error> {
    let ratio = |vgs: f64| -> Result<f64, Error> {
        let point = at(vgs)?;
        if point.id <= 0.0 {
            return Err(Error::Input(format!(
                "{}: no drain current at vds = {vds}, so gm/ID is undefined",
                device.name()
            )));
        }
        Ok(point.gm / point.id)
    };
    if !(gm_id.is_finite() && gm_id > 0.0) {
        return Err(Error::Input(format!(
            "gm/ID {gm_id} is not a positive number"
        )));
    }

    let top = vgs_axis[vgs_axis.len() - 1];
    let bottom = vgs_axis[0];
    let step = 0.005;
    let mut high = top;
    let mut high_ratio = ratio(high)?;
    if gm_id < high_ratio {
        return Err(Error::Input(format!(
            "{}: gm/ID {gm_id} is below {high_ratio:.3} at the top of the grid, vgs = {top}",
            device.name()
        )));
    }
    loop {
        let low = (high - step).max(bottom);
        let low_ratio = ratio(low)?;
        if low_ratio >= gm_id {
            return bisect(low, high, |vgs| Ok(ratio(vgs)? - gm_id));
        }
        if low_ratio < high_ratio || low <= bottom {
            return Err(Error::Input(format!(
                "{}: gm/ID {gm_id} is above the largest value on the grid, {high_ratio:.3} at vgs = {high:.3}",
                device.name()
            )));
        }
        high = low;
        high_ratio = low_ratio;
    }
}

fn grid_points(axes: &[Vec<f64>; 4]) -> impl Iterator<Item = [f64; 4]> + '_ {
    axes[0].iter().flat_map(move |&l| {
        axes[1].iter().flat_map(move |&vsb| {
            axes[2]
                .iter()
                .flat_map(move |&vds| axes[3].iter().map(move |&vgs| [l, vsb, vds, vgs]))
        })
    })
}

/// One finger of a given width and length on the reference grid of VSB, VDS and VGS. Its values
/// are the finger's own, not per reference width.
#[derive(Clone, Debug)]
pub struct Finger {
    pub device: Device,
    pub width: f64,
    pub length: f64,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    pub thermal: f64,
    data: Vec<[f64; 9]>,
}

impl Finger {
    fn axes(&self) -> Axes<'_> {
        Axes {
            vsb: &self.vsb,
            vds: &self.vds,
            vgs: &self.vgs,
            thermal: self.thermal,
        }
    }

    pub fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Point, Error> {
        let axes = self.axes();
        let stencils = axes
            .stencils(vgs, vds, vsb)
            .map_err(|message| Error::Input(format!("{}: {message}", self.device.name())))?;
        let per_vgs = self.vds.len() * self.vgs.len();
        Ok(Point::from_values(axes.interpolate(
            stencils,
            vgs,
            vds,
            vsb,
            |b, d, g| &self.data[b * per_vgs + d * self.vgs.len() + g],
        )))
    }

    /// The gate bias at which gm/ID takes a value, on the falling side of the gm/ID curve.
    pub fn vgs_at_gm_id(&self, gm_id: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        gate_at_gm_id(self.device, &self.vgs, gm_id, vds, |vgs| {
            self.at(vgs, vds, vsb)
        })
    }

    /// The finger at one body bias, over the VDS and VGS axes, for fast repeated lookups.
    pub fn slice(&self, vsb: f64) -> Result<Slice, Error> {
        let mut data = Vec::with_capacity(self.vds.len() * self.vgs.len());
        for &vds in &self.vds {
            for &vgs in &self.vgs {
                data.push(self.at(vgs, vds, vsb)?.values());
            }
        }
        Ok(Slice {
            vds: self.vds.clone(),
            vgs: self.vgs.clone(),
            thermal: self.thermal,
            data,
        })
    }
}

/// A two-axis cut of a finger at one body bias.
#[derive(Clone, Debug)]
pub struct Slice {
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    thermal: f64,
    data: Vec<[f64; 9]>,
}

impl Slice {
    pub fn at(&self, vgs: f64, vds: f64) -> Result<Point, Error> {
        let sd = stencil(&self.vds, vds, "vds").map_err(Error::Input)?;
        let sg = stencil(&self.vgs, vgs, "vgs").map_err(Error::Input)?;
        let over_vgs: [[f64; 9]; 4] = std::array::from_fn(|g| {
            let rows: [&[f64; 9]; 4] =
                std::array::from_fn(|d| &self.data[(sd + d) * self.vgs.len() + sg + g]);
            along_vds(&self.vds[sd..sd + 4], rows, vds, self.thermal)
        });
        Ok(Point::from_values(along_vgs(
            &self.vgs[sg..sg + 4],
            &over_vgs,
            vgs,
        )))
    }
}

/// The VSB, VDS and VGS axes of a reference plane or a finger.
struct Axes<'a> {
    vsb: &'a [f64],
    vds: &'a [f64],
    vgs: &'a [f64],
    thermal: f64,
}

impl Axes<'_> {
    fn stencils(&self, vgs: f64, vds: f64, vsb: f64) -> Result<[usize; 3], String> {
        Ok([
            stencil(self.vsb, vsb, "vsb")?,
            stencil(self.vds, vds, "vds")?,
            stencil(self.vgs, vgs, "vgs")?,
        ])
    }

    /// Along VDS first, then VGS, then VSB, from the 64 grid points around the point.
    fn interpolate<'d>(
        &self,
        [sb, sd, sg]: [usize; 3],
        vgs: f64,
        vds: f64,
        vsb: f64,
        row: impl Fn(usize, usize, usize) -> &'d [f64; 9],
    ) -> [f64; 9] {
        let over_vsb: [[f64; 9]; 4] = std::array::from_fn(|b| {
            let over_vgs: [[f64; 9]; 4] = std::array::from_fn(|g| {
                let rows: [&[f64; 9]; 4] = std::array::from_fn(|d| row(sb + b, sd + d, sg + g));
                along_vds(&self.vds[sd..sd + 4], rows, vds, self.thermal)
            });
            along_vgs(&self.vgs[sg..sg + 4], &over_vgs, vgs)
        });
        along_smooth(&self.vsb[sb..sb + 4], &over_vsb, vsb)
    }
}

// Interpolation along each axis

/// Along VDS, gds and the capacitances follow a monotone cubic, as logarithms where they are
/// positive: gds falls by decades into saturation, and the capacitances bend sharply at the
/// saturation knee, where a plain cubic overshoots. The drain current and gm are interpolated
/// over the channel's opening 1 - exp(-VDS / (kT/q)), which takes out the bend of the first
/// few thermal voltages in weak inversion. At VDS = 0 the current over the opening tends to gds
/// times kT/q, and gm over the opening takes the gm/ID of the next point.
fn along_vds(nodes: &[f64], rows: [&[f64; 9]; 4], x: f64, thermal: f64) -> [f64; 9] {
    let mut values: [f64; 9] = std::array::from_fn(|column| {
        let values: [f64; 4] = std::array::from_fn(|k| rows[k][column]);
        if MONOTONE_VDS[column] {
            monotone_positive(nodes, &values, x)
        } else {
            lagrange(nodes, &values, x)
        }
    });

    let opening = |vds: f64| 1.0 - (-vds / thermal).exp();
    let Some(next) = nodes.iter().position(|&node| node > 0.0) else {
        return values;
    };
    let next_gm_id = if rows[next][ID] > 0.0 {
        rows[next][GM] / rows[next][ID]
    } else {
        0.0
    };
    let over_opening = |column: usize| -> [f64; 4] {
        std::array::from_fn(|k| {
            if nodes[k] > 0.0 {
                rows[k][column] / opening(nodes[k])
            } else {
                let limit = rows[k][GDS] * thermal;
                if column == GM {
                    limit * next_gm_id
                } else {
                    limit
                }
            }
        })
    };
    for column in [ID, GM] {
        values[column] = lagrange(nodes, &over_opening(column), x) * opening(x);
    }
    values
}

/// Along VSB and L, the currents, conductances and capacitances as logarithms and the threshold
/// as it is.
fn along_smooth(nodes: &[f64], rows: &[[f64; 9]; 4], x: f64) -> [f64; 9] {
    std::array::from_fn(|column| {
        let values: [f64; 4] = std::array::from_fn(|k| rows[k][column]);
        if POSITIVE[column] {
            lagrange_positive(nodes, &values, x)
        } else {
            lagrange(nodes, &values, x)
        }
    })
}

/// Along VGS the drain current and gm go together: a cubic Hermite curve through ln(id) at
/// the two nearest points, whose slopes there are gm/id, and gm from its derivative. This
/// follows the bend from weak to strong inversion far better than four points of ln(id) alone.
/// The capacitances rise steeply at the onset of inversion and follow a monotone cubic.
fn along_vgs(nodes: &[f64], rows: &[[f64; 9]; 4], x: f64) -> [f64; 9] {
    let mut values = along_smooth(nodes, rows, x);
    for column in 0..9 {
        if CAPACITANCES[column] {
            let column_values: [f64; 4] = std::array::from_fn(|k| rows[k][column]);
            values[column] = monotone_positive(nodes, &column_values, x);
        }
    }
    let interval = interval(nodes, x);
    let (low, high) = (&rows[interval], &rows[interval + 1]);
    if low[ID] > 0.0 && high[ID] > 0.0 && low[GM] > 0.0 && high[GM] > 0.0 {
        let step = nodes[interval + 1] - nodes[interval];
        let t = (x - nodes[interval]) / step;
        let (y0, y1) = (low[ID].ln(), high[ID].ln());
        let (m0, m1) = (low[GM] / low[ID] * step, high[GM] / high[ID] * step);
        let y = (2.0 * t.powi(3) - 3.0 * t * t + 1.0) * y0
            + (t.powi(3) - 2.0 * t * t + t) * m0
            + (-2.0 * t.powi(3) + 3.0 * t * t) * y1
            + (t.powi(3) - t * t) * m1;
        let slope = ((6.0 * t * t - 6.0 * t) * y0
            + (3.0 * t * t - 4.0 * t + 1.0) * m0
            + (6.0 * t - 6.0 * t * t) * y1
            + (3.0 * t * t - 2.0 * t) * m1)
            / step;
        values[ID] = y.exp();
        values[GM] = values[ID] * slope;
    }
    values
}

/// The interval of four nodes that holds x: the middle one, or an end one at the axis's ends.
fn interval(nodes: &[f64], x: f64) -> usize {
    (0..3).find(|&k| x <= nodes[k + 1]).unwrap_or(2)
}

/// Monotone cubic Hermite interpolation (Fritsch and Carlson) on the interval that holds x,
/// with the slopes at its ends from the neighbouring secants.
pub fn monotone(nodes: &[f64], values: &[f64], x: f64) -> f64 {
    let steps: [f64; 3] = std::array::from_fn(|k| nodes[k + 1] - nodes[k]);
    let secants: [f64; 3] = std::array::from_fn(|k| (values[k + 1] - values[k]) / steps[k]);
    let slope = |k: usize| -> f64 {
        if k == 0 {
            return secants[0];
        }
        if k == 3 {
            return secants[2];
        }
        let (left, right) = (secants[k - 1], secants[k]);
        if left * right <= 0.0 {
            return 0.0;
        }
        let (a, b) = (2.0 * steps[k] + steps[k - 1], steps[k] + 2.0 * steps[k - 1]);
        (a + b) / (a / left + b / right)
    };
    let k = interval(nodes, x);
    let h = steps[k];
    let t = (x - nodes[k]) / h;
    (2.0 * t.powi(3) - 3.0 * t * t + 1.0) * values[k]
        + (t.powi(3) - 2.0 * t * t + t) * h * slope(k)
        + (-2.0 * t.powi(3) + 3.0 * t * t) * values[k + 1]
        + (t.powi(3) - t * t) * h * slope(k + 1)
}

/// As monotone, through the logarithms where all four values are positive.
pub fn monotone_positive(nodes: &[f64], values: &[f64], x: f64) -> f64 {
    super::through_logs(monotone, nodes, values, x)
}
