//! Block generators, one file each.

pub mod bootstrap;
pub mod buffer;
pub mod driver;
pub mod monitor;
pub mod sampler;
pub mod switch;

use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;
use crate::circuit::{Cell, Device, Instance, Net};
use crate::sizing::{self, RoleSizes, Sized, SwitchSizes};

/// A MOS device of a sized role.
pub fn mos(name: &str, sized: Sized, drain: &str, gate: &str, source: &str, bulk: &str) -> Device {
    Device::Mos {
        name: name.to_string(),
        model: sized.model,
        drain: Net::new(drain),
        gate: Net::new(gate),
        source: Net::new(source),
        bulk: Net::new(bulk),
        width: sized.width,
        length: sized.length,
        fingers: sized.fingers,
    }
}

/// The units of a sized role as repeated instances of one unit, NAME alone for one unit and
/// NAMEA, NAMEB and on for more.
pub fn repeated(
    name: &str,
    sized: Sized,
    drain: &str,
    gate: &str,
    source: &str,
    bulk: &str,
) -> Result<Vec<Device>, Error> {
    let unit = Sized { units: 1, ..sized };
    if sized.units == 1 {
        return Ok(vec![mos(name, unit, drain, gate, source, bulk)]);
    }
    if !(2..=26).contains(&sized.units) {
        return Err(Error::Input(format!(
            "{name}: {} units, where 1 to 26 are drawn",
            sized.units
        )));
    }
    Ok((b'A'..b'A' + sized.units as u8)
        .map(|letter| {
            let name = format!("{name}{}", letter as char);
            mos(&name, unit, drain, gate, source, bulk)
        })
        .collect())
}

/// A cell of devices alone, checked.
pub fn flat_cell(name: &str, ports: &[&str], devices: Vec<Device>) -> Result<Cell, Error> {
    let cell = Cell {
        name: name.to_string(),
        ports: ports.iter().map(|port| Net::new(port)).collect(),
        devices,
        instances: Vec::new(),
    };
    cell.check()?;
    Ok(cell)
}

/// An instance of another cell, its nets in the order of that cell's ports.
pub fn instance(name: &str, cell: &str, nets: &[&str]) -> Instance {
    Instance {
        name: name.to_string(),
        cell: cell.to_string(),
        nets: nets.iter().map(|net| Net::new(net)).collect(),
    }
}

/// A cell of instances and its own devices, checked.
pub fn top_cell(
    name: &str,
    ports: &[&str],
    devices: Vec<Device>,
    instances: Vec<Instance>,
) -> Result<Cell, Error> {
    let cell = Cell {
        name: name.to_string(),
        ports: ports.iter().map(|port| Net::new(port)).collect(),
        devices,
        instances,
    };
    cell.check()?;
    Ok(cell)
}

/// A netlist with the parts' subcircuits, each netlist's title line dropped, ahead of the top's.
pub fn nested_netlist(top: &Cell, parts: &[String]) -> Result<String, Error> {
    let text = top.spice()?;
    let (title, body) = text.split_once('\n').unwrap_or((&text, ""));
    let mut netlist = format!("{title}\n");
    for part in parts {
        netlist += part.split_once('\n').map_or("", |(_, rest)| rest);
    }
    netlist += body;
    Ok(netlist)
}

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

pub const BLOCKS: [&str; 6] = [
    switch::NAME,
    driver::NAME,
    bootstrap::NAME,
    sampler::NAME,
    buffer::NAME,
    monitor::NAME,
];

/// The sizes file that a block reads by default. The driver, the bootstrap and the monitor share
/// the sampler's, and the monitor reads the switch's and the buffer's beside it.
pub fn sizes_file(build: &Path, block: &str) -> PathBuf {
    match block {
        driver::NAME | bootstrap::NAME | monitor::NAME => sizing::sizes_file(build, sampler::NAME),
        _ => sizing::sizes_file(build, block),
    }
}

/// Writes the netlist, the KLayout script, the GDS and the LEF of a block.
pub fn generate(block: &str, sizes_file: &Path, build: &Path) -> Result<Outputs, Error> {
    let outputs = Outputs::new(build, block);
    let (netlist, layout) = match block {
        switch::NAME => {
            let sizes = SwitchSizes::read(sizes_file)?;
            (switch::circuit(&sizes)?.spice()?, switch::layout(&sizes)?)
        }
        driver::NAME => {
            let sizes = RoleSizes::read(sizes_file, &sampler::roles())?;
            let layout = driver::layout(&sizes)?;
            (driver::circuit(&sizes, layout.taps())?.spice()?, layout)
        }
        bootstrap::NAME => {
            let sizes = RoleSizes::read(sizes_file, &sampler::roles())?;
            let layout = bootstrap::layout(&sizes)?;
            (bootstrap::circuit(&sizes, layout.taps())?.spice()?, layout)
        }
        sampler::NAME => {
            let sizes = RoleSizes::read(sizes_file, &sampler::roles())?;
            let switch_sizes = SwitchSizes::read(&sizes_file.with_file_name("switch.sizes"))?;
            let sampler = sampler::build(&sizes, &switch_sizes)?;
            (sampler.netlist, sampler.layout)
        }
        buffer::NAME => {
            let sizes = RoleSizes::read(sizes_file, &buffer::roles())?;
            let layout = buffer::layout(&sizes)?;
            (buffer::circuit(&sizes, layout.taps())?.spice()?, layout)
        }
        monitor::NAME => {
            let sizes = RoleSizes::read(sizes_file, &sampler::roles())?;
            let switch_sizes = SwitchSizes::read(&sizes_file.with_file_name("switch.sizes"))?;
            let buffer_sizes =
                RoleSizes::read(&sizes_file.with_file_name("buffer.sizes"), &buffer::roles())?;
            let monitor = monitor::build(&sizes, &switch_sizes, &buffer_sizes)?;
            (monitor.netlist, monitor.layout)
        }
        _ => return Err(unknown_block(block)),
    };
    if let Some(folder) = outputs.spice.parent() {
        fs::create_dir_all(folder)?;
    }
    fs::write(&outputs.spice, netlist)?;
    let work = outputs.script.parent().unwrap_or(build);
    layout.write(work, &outputs.gds, &outputs.lef)?;
    Ok(outputs)
}

/// Names the block in a layout generator's refusal.
pub fn in_layout(block: &str, error: Error) -> Error {
    match error {
        Error::Input(message) => Error::Input(format!("{block} layout: {message}")),
        other => other,
    }
}

pub fn unknown_block(block: &str) -> Error {
    Error::Input(format!(
        "unknown block '{block}': sarprobe knows {}",
        BLOCKS.join(", ")
    ))
}
