//! MOS tables: per reference width, on a grid of L, VSB, VDS and VGS, with every voltage a
//! magnitude for the pmos.

use std::path::Path;

use super::{
    Device, Header, lagrange, lagrange_positive, read_text, row_numbers, same_point, stencil,
};
use crate::Error;

pub const COLUMNS: [&str; 9] = ["id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd"];
/// Units in the file; capacitances are written in fF to keep the tables small.
pub const UNITS: [&str; 9] = ["A", "S", "S", "S", "V", "fF", "fF", "fF", "fF"];
const SCALE: [f64; 9] = [1.0, 1.0, 1.0, 1.0, 1.0, 1e-15, 1e-15, 1e-15, 1e-15];

/// Columns that are interpolated as logarithms along VSB and L.
const POSITIVE: [bool; 9] = [true, true, true, true, false, false, false, false, false];
const ID: usize = 0;
const GM: usize = 1;
const GDS: usize = 2;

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
        Device::Pmos => &[-1.122, -0.924, -0.66, -0.396],
        _ => &[-0.66, -0.396],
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
    fn from_values(values: [f64; 9]) -> Point {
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
}

#[derive(Clone, Debug)]
pub struct Table {
    pub device: Device,
    pub header: Header,
    pub width: f64,
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    data: Vec<[f64; 9]>,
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
        Ok(Table {
            device,
            header,
            width,
            lengths,
            vsb,
            vds,
            vgs,
            data,
        })
    }

    pub fn read(path: &Path, device: Device) -> Result<Table, Error> {
        let text = read_text(path)?;
        Table::parse(&text, device)
            .map_err(|message| Error::Input(format!("lookup table {}: {message}", path.display())))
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
        let sb = stencil(&self.vsb, vsb, "vsb").map_err(outside)?;
        let sd = stencil(&self.vds, vds, "vds").map_err(outside)?;
        let sg = stencil(&self.vgs, vgs, "vgs").map_err(outside)?;
        let log_lengths: Vec<f64> = self.lengths[sl..sl + 4].iter().map(|l| l.ln()).collect();

        let mut over_l = [[0.0; 9]; 4];
        for (a, slot_l) in over_l.iter_mut().enumerate() {
            let mut over_vsb = [[0.0; 9]; 4];
            for (b, slot_b) in over_vsb.iter_mut().enumerate() {
                let mut over_vgs = [[0.0; 9]; 4];
                for (g, slot_g) in over_vgs.iter_mut().enumerate() {
                    let rows: [&[f64; 9]; 4] = std::array::from_fn(|d| {
                        &self.data[self.index(sl + a, sb + b, sd + d, sg + g)]
                    });
                    *slot_g = along_vds(&self.vds[sd..sd + 4], rows, vds);
                }
                *slot_b = along_vgs(&self.vgs[sg..sg + 4], &over_vgs, vgs);
            }
            *slot_l = along_smooth(&self.vsb[sb..sb + 4], &over_vsb, vsb);
        }
        Ok(Point::from_values(along_smooth(
            &log_lengths,
            &over_l,
            length.ln(),
        )))
    }

    /// The gate bias at which gm/ID takes a value, on the falling side of the gm/ID curve as the
    /// usual gm/ID lookup takes it.
    pub fn vgs_at_gm_id(&self, length: f64, gm_id: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
        let ratio = |vgs: f64| -> Result<f64, Error> {
            let point = self.at(length, vgs, vds, vsb)?;
            if point.id <= 0.0 {
                return Err(Error::Input(format!(
                    "{}: no drain current at vds = {vds}, so gm/ID is undefined",
                    self.device.name()
                )));
            }
            Ok(point.gm / point.id)
        };
        if !(gm_id.is_finite() && gm_id > 0.0) {
            return Err(Error::Input(format!(
                "gm/ID {gm_id} is not a positive number"
            )));
        }

        // Walk down from the top of the axis until gm/ID reaches the target or starts to fall.
        let top = self.vgs[self.vgs.len() - 1];
        let bottom = self.vgs[0];
        let step = 0.005;
        let mut high = top;
        let mut high_ratio = ratio(high)?;
        if gm_id < high_ratio {
            return Err(Error::Input(format!(
                "{}: gm/ID {gm_id} is below {high_ratio:.3} at the top of the grid, vgs = {top}",
                self.device.name()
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
                    self.device.name()
                )));
            }
            high = low;
            high_ratio = low_ratio;
        }
    }

    /// A table at one length and body bias, over the VDS and VGS axes, for fast repeated lookups.
    pub fn slice(&self, length: f64, vsb: f64) -> Result<Slice, Error> {
        let mut data = Vec::with_capacity(self.vds.len() * self.vgs.len());
        for &vds in &self.vds {
            for &vgs in &self.vgs {
                let point = self.at(length, vgs, vds, vsb)?;
                data.push([
                    point.id, point.gm, point.gds, point.gmb, point.vth, point.cgg, point.cgs,
                    point.cgd, point.cdd,
                ]);
            }
        }
        Ok(Slice {
            vds: self.vds.clone(),
            vgs: self.vgs.clone(),
            data,
        })
    }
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

fn grid_points(axes: &[Vec<f64>; 4]) -> impl Iterator<Item = [f64; 4]> + '_ {
    axes[0].iter().flat_map(move |&l| {
        axes[1].iter().flat_map(move |&vsb| {
            axes[2]
                .iter()
                .flat_map(move |&vds| axes[3].iter().map(move |&vgs| [l, vsb, vds, vgs]))
        })
    })
}

/// A two-axis cut of a table at one length and body bias.
#[derive(Clone, Debug)]
pub struct Slice {
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    data: Vec<[f64; 9]>,
}

impl Slice {
    pub fn at(&self, vgs: f64, vds: f64) -> Result<Point, Error> {
        let sd = stencil(&self.vds, vds, "vds").map_err(Error::Input)?;
        let sg = stencil(&self.vgs, vgs, "vgs").map_err(Error::Input)?;
        let over_vgs: [[f64; 9]; 4] = std::array::from_fn(|g| {
            let rows: [&[f64; 9]; 4] =
                std::array::from_fn(|d| &self.data[(sd + d) * self.vgs.len() + sg + g]);
            along_vds(&self.vds[sd..sd + 4], rows, vds)
        });
        Ok(Point::from_values(along_vgs(
            &self.vgs[sg..sg + 4],
            &over_vgs,
            vgs,
        )))
    }
}

// Interpolation along each axis

/// Along VDS every column is taken as it is, except gds, which falls by decades into
/// saturation. The logarithm of the current would bend wrongly in the linear region.
fn along_vds(nodes: &[f64], rows: [&[f64; 9]; 4], x: f64) -> [f64; 9] {
    std::array::from_fn(|column| {
        let values: [f64; 4] = std::array::from_fn(|k| rows[k][column]);
        if column == GDS {
            lagrange_positive(nodes, &values, x)
        } else {
            lagrange(nodes, &values, x)
        }
    })
}

/// Along VSB and L, the currents and conductances as logarithms and the rest as they are.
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
fn along_vgs(nodes: &[f64], rows: &[[f64; 9]; 4], x: f64) -> [f64; 9] {
    let mut values = along_smooth(nodes, rows, x);
    let interval = (0..3).find(|&k| x <= nodes[k + 1]).unwrap_or(2);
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
