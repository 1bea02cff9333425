//! Block generators, one file each.

pub mod switch;

use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;
use crate::sizing::SwitchSizes;

/// Files that `sarprobe generate` writes for one block.
pub struct Outputs {
    pub spice: PathBuf,
    pub script: PathBuf,
    pub gds: PathBuf,
    pub lef: PathBuf,
}

impl Outputs {
    pub fn new(build: &Path, block: &str) -> Outputs {
        Outputs {
            spice: build.join("spice").join(format!("{block}.spice")),
            script: build.join("klayout").join(format!("{block}_pcells.py")),
            gds: build.join("gds").join(format!("{block}.gds")),
            lef: build.join("lef").join(format!("{block}.lef")),
        }
    }
}

pub const BLOCKS: [&str; 1] = [switch::NAME];

/// Writes the netlist, the KLayout script, the GDS and the LEF of a block.
pub fn generate(block: &str, sizes_file: &Path, build: &Path) -> Result<Outputs, Error> {
    let outputs = Outputs::new(build, block);
    match block {
        switch::NAME => {
            let sizes = SwitchSizes::read(sizes_file)?;
            let netlist = switch::circuit(&sizes)?.spice()?;
            let layout = switch::layout(&sizes)?;
            if let Some(folder) = outputs.spice.parent() {
                fs::create_dir_all(folder)?;
            }
            fs::write(&outputs.spice, netlist)?;
            let work = outputs.script.parent().unwrap_or(build);
            layout.write(work, &outputs.gds, &outputs.lef)?;
        }
        _ => return Err(unknown_block(block)),
    }
    Ok(outputs)
}

pub fn unknown_block(block: &str) -> Error {
    Error::Input(format!(
        "unknown block '{block}': sarprobe knows {}",
        BLOCKS.join(", ")
    ))
}
