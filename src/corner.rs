//! The locked corners of each block, read from its limits file.

use std::path::Path;

use crate::Error;

pub const MONITOR_LIMITS: &str = "signoff/monitor.limits.toml";
pub const SENSOR_LIMITS: &str = "signoff/sensor.limits.toml";

#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temperature: f64,
    pub resistor: Option<String>,
    pub capacitor: Option<String>,
    pub bipolar: Option<String>,
}

impl Corner {
    /// Section of cornerMOSlv.lib.
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    /// Section of cornerCAP.lib; a corner that names no capacitor corner is typical.
    pub fn capacitor_section(&self) -> String {
        format!("cap_{}", self.capacitor.as_deref().unwrap_or("typ"))
    }

    /// Section of cornerHBT.lib.
    pub fn bipolar_section(&self) -> String {
        format!("hbt_{}", self.bipolar.as_deref().unwrap_or("typ"))
    }
}

pub fn read(path: &Path) -> Result<Vec<Corner>, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::Input(format!("{}: {error}", path.display())))?;
    parse(&text).map_err(|message| Error::Input(format!("{}: {message}", path.display())))
}

pub fn parse(text: &str) -> Result<Vec<Corner>, String> {
    let document: toml::Value = text.parse().map_err(|error| format!("{error}"))?;
    let entries = document
        .get("corner")
        .and_then(toml::Value::as_array)
        .ok_or("no [[corner]] entries")?;
    let mut corners: Vec<Corner> = Vec::new();
    for entry in entries {
        let text_key = |key: &str| entry.get(key).and_then(toml::Value::as_str);
        let number_key = |key: &str| {
            entry
                .get(key)
                .and_then(|value| value.as_float().or(value.as_integer().map(|n| n as f64)))
        };
        let name = text_key("name").ok_or("a corner has no name")?.to_string();
        let missing = |key: &str| format!("corner {name} has no {key}");
        let corner = Corner {
            process: text_key("process")
                .ok_or_else(|| missing("process"))?
                .to_string(),
            vdd: number_key("vdd").ok_or_else(|| missing("vdd"))?,
            temperature: number_key("temp").ok_or_else(|| missing("temp"))?,
            resistor: text_key("res").map(str::to_string),
            capacitor: text_key("cap").map(str::to_string),
            bipolar: text_key("hbt").map(str::to_string),
            name,
        };
        if !["tt", "ss", "ff", "sf", "fs"].contains(&corner.process.as_str()) {
            return Err(format!(
                "corner {} has the unknown process '{}'",
                corner.name, corner.process
            ));
        }
        if corners.iter().any(|other| other.name == corner.name) {
            return Err(format!("corner {} is given twice", corner.name));
        }
        corners.push(corner);
    }
    Ok(corners)
}

pub fn find<'a>(corners: &'a [Corner], name: &str) -> Result<&'a Corner, Error> {
    corners
        .iter()
        .find(|corner| corner.name == name)
        .ok_or_else(|| {
            let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            Error::Input(format!(
                "unknown corner '{name}': the corners are {}",
                names.join(", ")
            ))
        })
}
