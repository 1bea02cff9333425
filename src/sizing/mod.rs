//! Device sizes of each block, as `sarprobe size` writes them and `sarprobe generate` reads them.

use std::path::Path;

use crate::Error;
use crate::circuit::Length;
use crate::kit::{self, Model};

pub mod sampler;
pub mod switch;

/// One sized device: the kit's model and its size.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sized {
    pub model: Model,
    pub width: Length,
    pub length: Length,
    pub fingers: u32,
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
        };
        SwitchSizes {
            nmos: mos(Model::LvNmos, 1000),
            pmos: mos(Model::LvPmos, 2000),
            hold: Sized {
                model: Model::CapCmim,
                width: Length(8160),
                length: Length(8160),
                fingers: 1,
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
        let mut kit_name = None;
        let mut found: [Option<Sized>; 3] = [None; 3];
        for (number, line) in text.lines().enumerate() {
            let line = line.trim();
            if line.is_empty() || line.starts_with('#') {
                continue;
            }
            let garbled = || Error::Input(format!("line {}: cannot read '{line}'", number + 1));
            let (key, value) = line.split_once('=').ok_or_else(garbled)?;
            let (key, value) = (key.trim(), value.trim());
            if key == "kit" {
                kit::check_name(value)?;
                kit_name = Some(value.to_string());
                continue;
            }
            let slot = SWITCH_ROLES
                .iter()
                .position(|(role, _)| *role == key)
                .ok_or_else(|| {
                    Error::Input(format!("line {}: unknown role '{key}'", number + 1))
                })?;
            if found[slot].is_some() {
                return Err(Error::Input(format!(
                    "line {}: {key} given twice",
                    number + 1
                )));
            }
            found[slot] =
                Some(
                    parse_device(value, SWITCH_ROLES[slot].1).map_err(|error| match error {
                        Error::Input(message) => {
                            Error::Input(format!("line {}: {message}", number + 1))
                        }
                        other => other,
                    })?,
                );
        }
        if kit_name.is_none() {
            return Err(Error::Input("no kit named".to_string()));
        }
        let take = |slot: usize| {
            found[slot].ok_or_else(|| Error::Input(format!("no size for {}", SWITCH_ROLES[slot].0)))
        };
        Ok(SwitchSizes {
            nmos: take(0)?,
            pmos: take(1)?,
            hold: take(2)?,
        })
    }

    pub fn format(&self, heading: &str) -> String {
        let mut text = format!("# {heading}\nkit = {}\n", kit::NAME);
        for (role, device) in [
            ("nmos", self.nmos),
            ("pmos", self.pmos),
            ("hold", self.hold),
        ] {
            text += &format!(
                "{role} = {} w={} l={}",
                device.model.spice_name(),
                device.width,
                device.length
            );
            if device.model != Model::CapCmim {
                text += &format!(" ng={}", device.fingers);
            }
            text.push('\n');
        }
        text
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
    let (mut width, mut length, mut fingers) = (None, None, 1);
    for word in words {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| Error::Input(format!("cannot read '{word}'")))?;
        match key {
            "w" => width = Some(Length::parse(value)?),
            "l" => length = Some(Length::parse(value)?),
            "ng" if model != Model::CapCmim => {
                fingers = value
                    .parse()
                    .map_err(|_| Error::Input(format!("'{value}' is not a finger count")))?
            }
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
    })
}

pub fn sizes_file(build: &Path, block: &str) -> std::path::PathBuf {
    build.join("sizing").join(format!("{block}.sizes"))
}

pub fn figures_file(build: &Path) -> std::path::PathBuf {
    build.join("sizing").join("switch.figures")
}
