//! Provisional sizing of the switch-and-hold core.

use std::fs;
use std::path::{Path, PathBuf};

use super::{sizes_file, SwitchSizes};
use crate::Error;

/// Writes the sizes file and the report, and returns the report's path.
pub fn size(build: &Path) -> Result<PathBuf, Error> {
    let sizes = SwitchSizes::plan();
    let path = sizes_file(build, "switch");
    if let Some(folder) = path.parent() {
        fs::create_dir_all(folder)?;
    }
    fs::write(&path, sizes.format("switch sizes (sarprobe size switch), provisional"))?;
    Ok(path)
}
