//! npn13G2 tables: diode-connected (VCB = 0), over emitter count, temperature and collector
//! current.

use std::path::Path;

use super::{
    Device, Header, lagrange, lagrange_positive, read_text, row_numbers, same_point, stencil,
};
use crate::Error;

pub const COLUMNS: [&str; 3] = ["vbe", "beta", "gm"];
pub const UNITS: [&str; 3] = ["V", "", "S"];

// Grid
pub const EMITTERS: [u32; 4] = [1, 2, 4, 8];
pub const TEMPERATURE_FROM: f64 = -40.0;
pub const TEMPERATURE_TO: f64 = 125.0;
pub const TEMPERATURE_STEP: f64 = 15.0;
/// Collector current from 1 nA to 100 uA, four points a decade.
pub const CURRENT_DECADES: (i32, i32) = (-9, -4);
pub const CURRENT_POINTS_PER_DECADE: i32 = 4;

pub fn temperatures() -> Vec<f64> {
    let steps = ((TEMPERATURE_TO - TEMPERATURE_FROM) / TEMPERATURE_STEP).round() as usize;
    (0..=steps)
        .map(|step| TEMPERATURE_FROM + step as f64 * TEMPERATURE_STEP)
        .collect()
}

pub fn currents() -> Vec<f64> {
    let (first, last) = CURRENT_DECADES;
    let steps = (last - first) * CURRENT_POINTS_PER_DECADE;
    (0..=steps)
        .map(|step| {
            let exponent = first as f64 + step as f64 / CURRENT_POINTS_PER_DECADE as f64;
            // Four significant digits, read back so that the table prints them as written.
            format!("{:.3e}", 10f64.powf(exponent))
                .parse()
                .unwrap_or(f64::NAN)
        })
        .collect()
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub vbe: f64,
    pub beta: f64,
    pub gm: f64,
}

#[derive(Clone, Debug)]
pub struct Table {
    pub header: Header,
    pub emitters: Vec<f64>,
    pub temperatures: Vec<f64>,
    pub currents: Vec<f64>,
    data: Vec<[f64; 3]>,
}

impl Table {
    pub fn new(header: Header, axes: [Vec<f64>; 3], data: Vec<[f64; 3]>) -> Result<Table, String> {
        let [emitters, temperatures, currents] = axes;
        let expected = emitters.len() * temperatures.len() * currents.len();
        if data.len() != expected {
            return Err(format!(
                "the table has {} rows where its axes need {expected}",
                data.len()
            ));
        }
        Ok(Table {
            header,
            emitters,
            temperatures,
            currents,
            data,
        })
    }

    pub fn read(path: &Path) -> Result<Table, Error> {
        let text = read_text(path)?;
        Table::parse(&text)
            .map_err(|message| Error::Input(format!("lookup table {}: {message}", path.display())))
    }

    pub fn parse(text: &str) -> Result<Table, String> {
        let (header, rows) = super::split(text, Device::Npn)?;
        let emitters: Vec<f64> = header
            .get("nx")?
            .split_whitespace()
            .map(|word| word.parse::<u32>().ok().filter(|n| *n > 0).map(f64::from))
            .collect::<Option<Vec<f64>>>()
            .ok_or("the nx line holds a word that is no emitter count")?;
        if emitters.is_empty() {
            return Err("the nx line is empty".to_string());
        }
        let axes = [emitters, header.numbers("temp")?, header.numbers("ic")?];
        if header.get("columns")? != "nx temp ic vbe beta gm" {
            return Err("the columns line must read 'nx temp ic vbe beta gm'".to_string());
        }
        let mut all_points = Vec::new();
        for &nx in &axes[0] {
            for &temp in &axes[1] {
                for &ic in &axes[2] {
                    all_points.push([nx, temp, ic]);
                }
            }
        }
        let mut points = all_points.into_iter();
        let mut data = Vec::with_capacity(rows.len());
        for (number, line) in rows {
            let values = row_numbers(number, line, 6)?;
            let point = points
                .next()
                .ok_or_else(|| format!("line {number}: more rows than the axes allow"))?;
            if !point.iter().zip(&values).all(|(a, b)| same_point(*a, *b)) {
                return Err(format!(
                    "line {number}: the point {:?} is out of the grid's order",
                    &values[..3]
                ));
            }
            data.push([values[3], values[4], values[5]]);
        }
        Table::new(header, axes, data)
    }

    pub fn format(&self) -> String {
        let mut text = format!("{}\n", super::generated_line(Device::Npn));
        text += &self.header.format();
        text += "data\n";
        let mut rows = self.data.iter();
        for &nx in &self.emitters {
            for &temp in &self.temperatures {
                for &ic in &self.currents {
                    let [vbe, beta, gm] = rows.next().copied().unwrap_or([f64::NAN; 3]);
                    text += &format!("{nx} {temp} {ic:e} {vbe:.6} {beta:.4e} {gm:.4e}\n");
                }
            }
        }
        text
    }

    /// Values at an emitter count of the table, a temperature in C and a collector current in A.
    pub fn at(&self, emitters: u32, temperature: f64, current: f64) -> Result<Point, Error> {
        let outside = |message: String| Error::Input(format!("npn13G2: {message}"));
        let slot = self
            .emitters
            .iter()
            .position(|&nx| nx == f64::from(emitters))
            .ok_or_else(|| {
                outside(format!(
                    "nx = {emitters} is not in the table, whose emitter counts are {:?}",
                    self.emitters
                ))
            })?;
        if current.is_nan() || current <= 0.0 {
            return Err(outside(format!("ic = {current} is not a positive current")));
        }
        let st = stencil(&self.temperatures, temperature, "temp").map_err(outside)?;
        let log_currents: Vec<f64> = self.currents.iter().map(|ic| ic.ln()).collect();
        let si = stencil(&log_currents, current.ln(), "ln(ic)").map_err(|_| {
            outside(format!(
                "ic = {current} lies outside the table's grid, {} to {}",
                self.currents[0],
                self.currents[self.currents.len() - 1]
            ))
        })?;

        let mut values = [0.0; 3];
        for (column, value) in values.iter_mut().enumerate() {
            let mut over_temperature = [0.0; 4];
            for (t, slot_t) in over_temperature.iter_mut().enumerate() {
                let mut over_current = [0.0; 4];
                for (i, slot_i) in over_current.iter_mut().enumerate() {
                    let row =
                        (slot * self.temperatures.len() + st + t) * self.currents.len() + si + i;
                    *slot_i = self.data[row][column];
                }
                *slot_t = if column == 0 {
                    lagrange(&log_currents[si..si + 4], &over_current, current.ln())
                } else {
                    lagrange_positive(&log_currents[si..si + 4], &over_current, current.ln())
                };
            }
            *value = lagrange(
                &self.temperatures[st..st + 4],
                &over_temperature,
                temperature,
            );
        }
        Ok(Point {
            vbe: values[0],
            beta: values[1],
            gm: values[2],
        })
    }
}
