//! Device sizes of each block, as `sarprobe size` writes them and `sarprobe generate` reads them.

use std::path::Path;

use crate::Error;
use crate::circuit::Length;
use crate::kit::{self, Model};

pub mod boost;
pub mod bootstrap;
pub mod buffer;
pub mod gate;
pub mod monitor;
pub mod sampler;
pub mod shared;
pub mod switch;

/// One sized device: the kit's model and its size. A MOS is `units` instances of the kit's device,
/// each `width` wide with `fingers` fingers as its w and ng, so that the netlist repeats exactly
/// what the sizing chose.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sized {
    pub model: Model,
    pub width: Length,
    pub length: Length,
    pub fingers: u32,
    pub units: u32,
}

impl Sized {
    /// Width of one finger.
    pub fn finger_width(&self) -> Length {
        Length(self.width.0 / self.fingers.max(1) as i64)
    }
}

/// Sizes of the switch-and-hold core.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SwitchSizes {
    pub nmos: Sized,
    pub pmos: Sized,
    pub hold: Sized,
}

const SWITCH_ROLES: [(&str, Model); 3] = [
    ("nmos", Model::LvNmos),
    ("pmos", Model::LvPmos),
    ("hold", Model::CapCmim),
];

impl SwitchSizes {
    /// The plan's starting point, before any sizing.
    pub fn plan() -> SwitchSizes {
        let mos = |model, width| Sized {
            model,
            width: Length(width),
            length: Length(130),
            fingers: 1,
            units: 1,
        };
        SwitchSizes {
            nmos: mos(Model::LvNmos, 1000),
            pmos: mos(Model::LvPmos, 2000),
            hold: Sized {
                model: Model::CapCmim,
                width: Length(8160),
                length: Length(8160),
                fingers: 1,
                units: 1,
            },
        }
    }

    pub fn read(path: &Path) -> Result<SwitchSizes, Error> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error::Input(format!("{}: {error}", path.display())))?;
        SwitchSizes::parse(&text).map_err(|error| match error {
            Error::Input(message) => Error::Input(format!("{}: {message}", path.display())),
            other => other,
        })
    }

    pub fn parse(text: &str) -> Result<SwitchSizes, Error> {
        let sizes = RoleSizes::parse(text, &SWITCH_ROLES)?;
        Ok(SwitchSizes {
            nmos: sizes.get("nmos")?,
            pmos: sizes.get("pmos")?,
            hold: sizes.get("hold")?,
        })
    }

    pub fn format(&self, heading: &str) -> String {
        RoleSizes {
            devices: vec![
                ("nmos".to_string(), self.nmos),
                ("pmos".to_string(), self.pmos),
                ("hold".to_string(), self.hold),
            ],
        }
        .format(heading)
    }
}

fn parse_device(text: &str, expected: Model) -> Result<Sized, Error> {
    let mut words = text.split_whitespace();
    let model = Model::from_name(words.next().unwrap_or(""))?;
    if model != expected {
        return Err(Error::Input(format!(
            "{} where a {} is needed",
            model.spice_name(),
            expected.spice_name()
        )));
    }
    let (mut width, mut length, mut fingers, mut units) = (None, None, 1, 1);
    let count = |value: &str, what: &str| -> Result<u32, Error> {
        value
            .parse()
            .ok()
            .filter(|count| *count > 0)
            .ok_or_else(|| Error::Input(format!("'{value}' is not a {what} count")))
    };
    let mos = !matches!(model, Model::CapCmim | Model::Rppd);
    for word in words {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| Error::Input(format!("cannot read '{word}'")))?;
        match key {
            "w" => width = Some(Length::parse(value)?),
            "l" => length = Some(Length::parse(value)?),
            "ng" if mos => fingers = count(value, "finger")?,
            "units" if mos => units = count(value, "unit")?,
            _ => return Err(Error::Input(format!("unknown parameter '{key}'"))),
        }
    }
    let width = width.ok_or_else(|| Error::Input("no w".to_string()))?;
    let length = length.ok_or_else(|| Error::Input("no l".to_string()))?;
    Ok(Sized {
        model,
        width,
        length,
        fingers,
        units,
    })
}

pub fn sizes_file(build: &Path, block: &str) -> std::path::PathBuf {
    build.join("sizing").join(format!("{block}.sizes"))
}

pub fn figures_file(build: &Path) -> std::path::PathBuf {
    build.join("sizing").join("switch.figures")
}

pub fn buffer_figures_file(build: &Path) -> std::path::PathBuf {
    build.join("sizing").join("buffer.figures")
}

/// The worst input capacitance of the buffer that its figures file gives, for the hold node.
pub fn buffer_input_capacitance(figures: &Path) -> Result<f64, Error> {
    let text = std::fs::read_to_string(figures).map_err(|error| {
        Error::Input(format!(
            "{}: {error}; run sarprobe size buffer first",
            figures.display()
        ))
    })?;
    let values = crate::spice::parse_values(&text)?;
    Ok(crate::spice::value(&values, "input_capacitance_ff")? * 1e-15)
}

/// Sizes of a block whose devices are named by role, in the order that the block lists them.
#[derive(Clone, Debug, PartialEq)]
pub struct RoleSizes {
    pub devices: Vec<(String, Sized)>,
}

impl RoleSizes {
    pub fn get(&self, role: &str) -> Result<Sized, Error> {
        self.devices
            .iter()
            .find(|(name, _)| name == role)
            .map(|(_, sized)| *sized)
            .ok_or_else(|| Error::Input(format!("no size for {role}")))
    }

    pub fn read(path: &Path, roles: &[(&str, Model)]) -> Result<RoleSizes, Error> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| Error::Input(format!("{}: {error}", path.display())))?;
        RoleSizes::parse(&text, roles).map_err(|error| match error {
            Error::Input(message) => Error::Input(format!("{}: {message}", path.display())),
            other => other,
        })
    }

    /// Reads `role = model w=.. l=.. [ng=..] [units=..]` lines. Every role must appear once, and
    /// a role that the block does not have is refused.
    pub fn parse(text: &str, roles: &[(&str, Model)]) -> Result<RoleSizes, Error> {
        let mut kit_name = None;
        let mut found: Vec<Option<Sized>> = vec![None; roles.len()];
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let at = |message: String| Error::Input(format!("line {}: {message}", number + 1));
            let (key, value) = line
                .split_once('=')
                .ok_or_else(|| at(format!("cannot read '{line}'")))?;
            let (key, value) = (key.trim(), value.trim());
            if key == "kit" {
                kit::check_name(value)?;
                kit_name = Some(value.to_string());
                continue;
            }
            let slot = roles
                .iter()
                .position(|(role, _)| *role == key)
                .ok_or_else(|| at(format!("unknown role '{key}'")))?;
            if found[slot].is_some() {
                return Err(at(format!("{key} given twice")));
            }
            found[slot] = Some(parse_device(value, roles[slot].1).map_err(
                |error| match error {
                    Error::Input(message) => at(message),
                    other => other,
                },
            )?);
        }
        if kit_name.is_none() {
            return Err(Error::Input("no kit named".to_string()));
        }
        let mut devices = Vec::new();
        for ((role, _), sized) in roles.iter().zip(found) {
            let sized = sized.ok_or_else(|| Error::Input(format!("no size for {role}")))?;
            devices.push((role.to_string(), sized));
        }
        Ok(RoleSizes { devices })
    }

    pub fn format(&self, heading: &str) -> String {
        let mut text = format!("# {heading}\nkit = {}\n", kit::NAME);
        for (role, device) in &self.devices {
            text += &format!(
                "{role} = {} w={} l={}",
                device.model.spice_name(),
                device.width,
                device.length
            );
            if !matches!(device.model, Model::CapCmim | Model::Rppd) {
                text += &format!(" ng={}", device.fingers);
                if device.units > 1 {
                    text += &format!(" units={}", device.units);
                }
            }
            text.push('\n');
        }
        text
    }
}
