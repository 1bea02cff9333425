//! The lookup tables, worst values, number formats and the MIM capacitor's terms, which every
//! block's sizing uses.

use std::path::Path;

use super::SwitchSizes;
use crate::Error;
use crate::circuit::{Device as Circuit, Length, Net};
use crate::corner::Corner;
use crate::lut::{self, Device, mos::Table};
use crate::spice::{self, CONTROL};

// Lookup tables

/// The nmos and pmos tables of a corner, each with its width data. Every block's sizing reads
/// its tables here.
pub fn mos_tables(folder: &Path, corner: &Corner) -> Result<(Table, Table), Error> {
    let nmos = Table::read(&lut::path(folder, Device::Nmos, &corner.name), Device::Nmos)?;
    let pmos = Table::read(&lut::path(folder, Device::Pmos, &corner.name), Device::Pmos)?;
    Ok((nmos, pmos))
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

// Number formats

pub fn decibels(ratio: f64) -> f64 {
    20.0 * ratio.abs().log10()
}

/// Four significant digits, or an exponent for very large and very small values.
pub fn significant(value: f64) -> String {
    let size = value.abs();
    if size == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    if !(1e-3..1e6).contains(&size) {
        return format!("{value:.3e}");
    }
    let decimals = (3 - size.log10().floor() as i64).max(0) as usize;
    format!("{value:.decimals$}")
}

// MIM capacitor

/// cap_cmim terms of one corner: farad per square micrometre and per micrometre of perimeter.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mim {
    pub area: f64,
    pub perimeter: f64,
}

impl Mim {
    pub fn capacitance(&self, side: Length) -> f64 {
        let side = side.um();
        self.area * side * side + self.perimeter * 4.0 * side
    }

    pub fn rectangle(&self, width: Length, length: Length) -> f64 {
        let (width, length) = (width.um(), length.um());
        self.area * width * length + self.perimeter * 2.0 * (width + length)
    }
}

/// The title names the switch sizing for every block, so that each sizing leaves the same deck
/// in build/sizing.
fn mim_deck(corner: &Corner, side: Length) -> String {
    let hold = Circuit::Mim {
        name: "hold".to_string(),
        top: Net::new("top"),
        bottom: Net::new("0"),
        width: side,
        length: side,
    };
    let mut deck = format!(
        "* cap_cmim terms at {} (sarprobe size switch)\n",
        corner.name
    );
    deck += &format!(".lib cornerCAP.lib {}\n", corner.capacitor_section());
    deck += "vtop top 0 1\n";
    deck += &(hold.spice_line() + "\n");
    deck += CONTROL;
    deck += "op\n";
    deck += &spice::echo_value(0, "mim.area", "@cmim_core[cj]", "values.txt");
    deck += &spice::echo_value(1, "mim.perimeter", "@cmim_core[cjsw]", "values.txt");
    deck += &spice::echo_value(
        2,
        "hold.capacitance",
        "@c.xhold.c1[capacitance]",
        "values.txt",
    );
    deck += ".endc\n.end\n";
    deck
}

/// Reads the cap_cmim terms of a corner and checks them against the capacitance that ngspice
/// reports for a capacitor of the plan's size.
pub fn mim(corner: &Corner, folder: &Path) -> Result<Mim, Error> {
    let side = SwitchSizes::plan().hold.width;
    spice::run(folder, &mim_deck(corner, side))?;
    let values = spice::parse_values(&spice::output(folder, "values.txt")?).map_err(|error| {
        Error::Tool(format!("{}: {error}", folder.join("values.txt").display()))
    })?;
    let mim = Mim {
        area: spice::value(&values, "mim.area")?,
        perimeter: spice::value(&values, "mim.perimeter")?,
    };
    let reported = spice::value(&values, "hold.capacitance")?;
    let ours = mim.capacitance(side);
    if (ours / reported - 1.0).abs() > 1e-3 {
        return Err(Error::Tool(format!(
            "cap_cmim at {} is {:.3} fF in ngspice but its area and perimeter terms give {:.3} fF",
            corner.name,
            reported * 1e15,
            ours * 1e15
        )));
    }
    Ok(mim)
}
