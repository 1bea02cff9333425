//! sarprobe sizes, generates and characterises on-chip observation circuits on IHP SG13G2.

pub mod agree;
pub mod aperture;
pub mod blocks;
pub mod circuit;
pub mod corner;
pub mod kit;
pub mod layout;
pub mod lut;
pub mod measure;
pub mod sizing;
pub mod spice;
pub mod wiring;

use std::fmt;

#[derive(Debug)]
pub enum Error {
    /// Bad input from the user: a size, a device, a kit or a file's contents.
    Input(String),
    /// A tool or a file that the run needs failed or is missing.
    Tool(String),
    Io(std::io::Error),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Input(message) | Error::Tool(message) => f.write_str(message),
            Error::Io(error) => write!(f, "{error}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(error: std::io::Error) -> Error {
        Error::Io(error)
    }
}
