//! Transient model of the pulse driver and the bootstrap, which gives the switch's real gates.
//!
//! The sampler's three cells are flattened from their block circuits at their sizes, with the
//! layout's wiring from the wiring file as capacitors. Every MOS conducts its tabulated drain
//! current as one finger of its own width at its own body bias, and its gate, drain and source
//! capacitances from the tables enter a capacitance matrix with the MIM and wiring capacitors,
//! so that charge sharing through the boost capacitor is what the circuit does. The nodes are
//! integrated by second-order backward differences with Newton's method at each step, from a
//! state that has settled with `sample` low.

use std::collections::BTreeMap;
use std::sync::Arc;

use super::sampler::{EDGE, FLAT, Waves};
use super::switch::Conditions;
use super::{RoleSizes, SwitchSizes};
use crate::Error;
use crate::blocks::{bootstrap, driver, sampler, switch};
use crate::circuit::{Device, Length};
use crate::kit::Model;
use crate::lut::mos::Table;
use crate::wiring::Wiring;

// Window and steps
/// The waveforms start this long before `sample` starts to rise, as the switch model's pulse.
pub const BEFORE: f64 = 100e-12;
/// Both gates must be back in their off states by this time after the rise of `sample`.
pub const END: f64 = 2e-9;
/// The benches read the gate from the start of the pulse for 1 ns.
pub const MEASURE: f64 = 1e-9;
const STEP: f64 = 0.5e-12;
const SETTLE: f64 = 100e-9;
const NEWTON_ROUNDS: usize = 60;
const NEWTON_TOLERANCE: f64 = 1e-7;
/// Newton moves no node by more than this in one round, which keeps it on the device curves.
const NEWTON_LIMIT: f64 = 0.2;
const HALVINGS: usize = 10;

// Fine grids of the device curves
const VGS_STEP: f64 = 0.01;
const VDS_FINE_STEP: f64 = 0.01;
const VDS_FINE_TO: f64 = 0.2;
const VDS_COARSE_STEP: f64 = 0.04;
const VSB_STEP: f64 = 0.1;
const CAPACITANCE_VGS_STEP: f64 = 0.02;
const CAPACITANCE_VDS_STEP: f64 = 0.1;

/// The nets that the switch model and the sizing read from the wiring.
pub const WIRED: [&str; 5] = ["gate_n", "gate_p", "hold", "in", "xbootstrap_boost"];

/// An axis of even steps, fine up to `split` and coarse above it.
#[derive(Clone, Debug)]
struct Axis {
    from: f64,
    split: f64,
    to: f64,
    fine: f64,
    coarse: f64,
    fine_count: usize,
    coarse_count: usize,
}

impl Axis {
    fn new(from: f64, split: f64, to: f64, fine_step: f64, coarse_step: f64) -> Axis {
        let fine_count = ((split - from) / fine_step).round().max(1.0) as usize;
        let coarse_count = if to > split + 1e-9 {
            ((to - split) / coarse_step).round().max(1.0) as usize
        } else {
            0
        };
        Axis {
            from,
            split,
            to,
            fine: (split - from) / fine_count as f64,
            coarse: if coarse_count > 0 {
                (to - split) / coarse_count as f64
            } else {
                0.0
            },
            fine_count,
            coarse_count,
        }
    }

    fn even(from: f64, to: f64, step: f64) -> Axis {
        Axis::new(from, to, to, step, step)
    }

    fn count(&self) -> usize {
        self.fine_count + self.coarse_count + 1
    }

    fn value(&self, index: usize) -> f64 {
        let value = if index <= self.fine_count {
            self.from + index as f64 * self.fine
        } else {
            self.split + (index - self.fine_count) as f64 * self.coarse
        };
        value.clamp(self.from, self.to)
    }

    /// The interval that holds a value inside the axis, the fraction across it and its width.
    fn locate(&self, x: f64) -> (usize, f64, f64) {
        let x = x.clamp(self.from, self.to);
        let (low, width) = if x < self.split || self.coarse_count == 0 {
            let position = (x - self.from) / self.fine;
            ((position as usize).min(self.fine_count - 1), self.fine)
        } else {
            let position = (x - self.split) / self.coarse;
            (
                self.fine_count + (position as usize).min(self.coarse_count - 1),
                self.coarse,
            )
        };
        (low, ((x - self.value(low)) / width).clamp(0.0, 1.0), width)
    }
}

/// One finger at one corner on fine grids of VSB, VDS and VGS, all magnitudes for the pmos.
#[derive(Debug)]
pub struct Curves {
    vsb: Axis,
    vds: Axis,
    vgs: Axis,
    current: Vec<f64>,
    capacitance_vds: Axis,
    capacitance_vgs: Axis,
    /// cgg, cgs, cgd and cdd
    capacitances: Vec<[f64; 4]>,
}

/// Drain current and its slopes along VGS, VDS and VSB.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Conduction {
    pub current: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vsb: f64,
}

impl Curves {
    pub fn new(table: &Table, width: f64, length: f64) -> Result<Curves, Error> {
        let finger = table.finger(width, length)?;
        let last = |axis: &[f64]| axis[axis.len() - 1];
        let vsb = Axis::even(0.0, last(&table.vsb), VSB_STEP);
        let vds = Axis::new(
            0.0,
            VDS_FINE_TO,
            last(&table.vds),
            VDS_FINE_STEP,
            VDS_COARSE_STEP,
        );
        let vgs = Axis::even(table.vgs[0], last(&table.vgs), VGS_STEP);
        let capacitance_vds = Axis::even(0.0, last(&table.vds), CAPACITANCE_VDS_STEP);
        let capacitance_vgs = Axis::even(table.vgs[0], last(&table.vgs), CAPACITANCE_VGS_STEP);

        let mut current = Vec::with_capacity(vsb.count() * vds.count() * vgs.count());
        let mut capacitances =
            Vec::with_capacity(vsb.count() * capacitance_vds.count() * capacitance_vgs.count());
        for b in 0..vsb.count() {
            let slice = finger.slice(vsb.value(b))?;
            for d in 0..vds.count() {
                for g in 0..vgs.count() {
                    current.push(slice.at(vgs.value(g), vds.value(d))?.id.max(0.0));
                }
            }
            for d in 0..capacitance_vds.count() {
                for g in 0..capacitance_vgs.count() {
                    let point = slice.at(capacitance_vgs.value(g), capacitance_vds.value(d))?;
                    capacitances.push([point.cgg, point.cgs, point.cgd, point.cdd]);
                }
            }
        }
        Ok(Curves {
            vsb,
            vds,
            vgs,
            current,
            capacitance_vds,
            capacitance_vgs,
            capacitances,
        })
    }

    /// The current by trilinear interpolation. Past the top of VGS or VDS it goes on along its
    /// slope at the edge, since the boosted nodes reach 1.45 V and a clamp would starve them.
    /// Below the axes, and at a forward body bias, the edge value holds.
    pub fn conduction(&self, vgs: f64, vds: f64, vsb: f64) -> Conduction {
        let (g, fg, wg) = self.vgs.locate(vgs);
        let (d, fd, wd) = self.vds.locate(vds);
        let (b, fb, wb) = self.vsb.locate(vsb);
        let (count_g, count_d) = (self.vgs.count(), self.vds.count());
        let at = |b: usize, d: usize, g: usize| self.current[(b * count_d + d) * count_g + g];
        let mut cube = [[[0.0; 2]; 2]; 2];
        for (i, plane) in cube.iter_mut().enumerate() {
            for (j, row) in plane.iter_mut().enumerate() {
                for (k, value) in row.iter_mut().enumerate() {
                    *value = at(b + i, d + j, g + k);
                }
            }
        }
        let along_g = |i: usize, j: usize| {
            let row = cube[i][j];
            (row[0] + fg * (row[1] - row[0]), row[1] - row[0])
        };
        let mut plane = [[(0.0, 0.0); 2]; 2];
        for (i, rows) in plane.iter_mut().enumerate() {
            for (j, value) in rows.iter_mut().enumerate() {
                *value = along_g(i, j);
            }
        }
        let along_d = |i: usize| {
            let (low, high) = (plane[i][0], plane[i][1]);
            (
                low.0 + fd * (high.0 - low.0),
                low.1 + fd * (high.1 - low.1),
                high.0 - low.0,
            )
        };
        let (low, high) = (along_d(0), along_d(1));
        let value = low.0 + fb * (high.0 - low.0);
        let slope_g = (low.1 + fb * (high.1 - low.1)) / wg;
        let slope_d = (low.2 + fb * (high.2 - low.2)) / wd;
        let slope_b = (high.0 - low.0) / wb;

        let inside = |x: f64, axis: &Axis| x > axis.from && x < axis.to;
        let over_g = (vgs - self.vgs.to).max(0.0);
        let over_d = (vds - self.vds.to).max(0.0);
        let current = value + slope_g * over_g + slope_d * over_d;
        let keep = |slope: f64, x: f64, axis: &Axis| {
            if inside(x, axis) || x >= axis.to {
                slope
            } else {
                0.0
            }
        };
        if current <= 0.0 {
            return Conduction {
                current: 0.0,
                vgs: 0.0,
                vds: 0.0,
                vsb: 0.0,
            };
        }
        Conduction {
            current,
            vgs: keep(slope_g, vgs, &self.vgs),
            vds: keep(slope_d, vds, &self.vds),
            vsb: if inside(vsb, &self.vsb) { slope_b } else { 0.0 },
        }
    }

    /// cgg, cgs, cgd and cdd, held at the edges of the axes.
    pub fn capacitances(&self, vgs: f64, vds: f64, vsb: f64) -> [f64; 4] {
        let (g, fg, _) = self.capacitance_vgs.locate(vgs);
        let (d, fd, _) = self.capacitance_vds.locate(vds);
        let (b, fb, _) = self.vsb.locate(vsb);
        let (count_g, count_d) = (self.capacitance_vgs.count(), self.capacitance_vds.count());
        let at = |b: usize, d: usize, g: usize| self.capacitances[(b * count_d + d) * count_g + g];
        let mut result = [0.0; 4];
        for i in 0..2 {
            for j in 0..2 {
                for k in 0..2 {
                    let weight = [1.0 - fb, fb][i] * [1.0 - fd, fd][j] * [1.0 - fg, fg][k];
                    let values = at(b + i, d + j, g + k);
                    for (sum, value) in result.iter_mut().zip(values) {
                        *sum += weight * value;
                    }
                }
            }
        }
        result
    }
}

// Circuit

/// The sampler's devices with the nets of the sampler: a cell's port takes the instance's net,
/// and an inner net is named `x` INSTANCE `_` NET, as Magic names it in the extracted cell.
pub fn flat(sizes: &RoleSizes, switch_sizes: &SwitchSizes) -> Result<Vec<Device>, Error> {
    let mut flat = Vec::new();
    for instance in sampler::instances() {
        let (ports, devices): (&[&str], Vec<Device>) = match instance.cell.as_str() {
            driver::NAME => (&driver::PORTS, driver::devices(sizes)?),
            bootstrap::NAME => (&bootstrap::PORTS, bootstrap::devices(sizes)?),
            switch::NAME => (&switch::PORTS, switch::circuit(switch_sizes)?.devices),
            other => {
                return Err(Error::Input(format!(
                    "the gate model has no cell {other} in the sampler"
                )));
            }
        };
        let rename = |net: &crate::circuit::Net| match ports.iter().position(|port| *port == net.0)
        {
            Some(index) => instance.nets[index].clone(),
            None => crate::circuit::Net(format!("x{}_{}", instance.name, net.0)),
        };
        for device in devices {
            let renamed = match device {
                Device::Mos {
                    name,
                    model,
                    drain,
                    gate,
                    source,
                    bulk,
                    width,
                    length,
                    fingers,
                } => Device::Mos {
                    name: format!("x{}.{name}", instance.name),
                    model,
                    drain: rename(&drain),
                    gate: rename(&gate),
                    source: rename(&source),
                    bulk: rename(&bulk),
                    width,
                    length,
                    fingers,
                },
                Device::Mim {
                    name,
                    top,
                    bottom,
                    width,
                    length,
                } => Device::Mim {
                    name: format!("x{}.{name}", instance.name),
                    top: rename(&top),
                    bottom: rename(&bottom),
                    width,
                    length,
                },
                // Taps tie a net to itself and carry no signal.
                Device::Tap { .. } => continue,
                Device::Resistor { name, .. } => {
                    return Err(Error::Input(format!(
                        "the gate model has no resistor, as x{}.{name} would need",
                        instance.name
                    )));
                }
            };
            flat.push(renamed);
        }
    }
    Ok(flat)
}

/// What drives a port of the sampler in the model.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Drive {
    Supply,
    Ground,
    Pulse,
    Held,
    Input,
}

fn drive(port: &str) -> Result<Drive, Error> {
    Ok(match port {
        "vdd" => Drive::Supply,
        "vss" => Drive::Ground,
        "sample" => Drive::Pulse,
        "follow" | "hold" => Drive::Held,
        "in" => Drive::Input,
        other => {
            return Err(Error::Input(format!(
                "the gate model does not know how to drive the sampler's port {other}"
            )));
        }
    })
}

/// The benches' pulse at `sample`, its value and slope at a time after the start of its rise.
pub fn pulse(vdd: f64, t: f64) -> (f64, f64) {
    if t <= 0.0 {
        (0.0, 0.0)
    } else if t < EDGE {
        (vdd * t / EDGE, vdd / EDGE)
    } else if t <= EDGE + FLAT {
        (vdd, 0.0)
    } else if t < 2.0 * EDGE + FLAT {
        (vdd * (1.0 - (t - EDGE - FLAT) / EDGE), -vdd / EDGE)
    } else {
        (0.0, 0.0)
    }
}

#[derive(Clone, Debug)]
enum Part {
    Mos {
        pmos: bool,
        drain: usize,
        gate: usize,
        source: usize,
        bulk: usize,
        curves: Arc<Curves>,
    },
    Capacitor {
        a: usize,
        b: usize,
        value: f64,
    },
}

/// The gate model of the sampler at one corner.
#[derive(Clone, Debug)]
pub struct GateModel {
    pub corner: String,
    pub vdd: f64,
    /// Free nets first, then the ports with their drives
    nets: Vec<String>,
    free: usize,
    drives: Vec<Drive>,
    parts: Vec<Part>,
}

/// Node voltages of every net over one pulse, on an even time grid.
#[derive(Clone, Debug)]
pub struct Waveforms {
    pub corner: String,
    pub vdd: f64,
    pub level: f64,
    pub held: f64,
    pub start: f64,
    pub step: f64,
    pub nets: Vec<String>,
    /// By net, then time
    pub values: Vec<Vec<f64>>,
}

/// The gates' figures over one pulse, as sampler_dc measures them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct GateFigures {
    pub level: f64,
    /// Highest gate_n, and highest gate_n over `in`, within 1 ns of the pulse's start
    pub top: f64,
    pub boost: f64,
    /// 10 % to 90 % of the top on the rise
    pub rise: f64,
    /// 50 % crossings of the turn-off edges: gate_n falling, gate_p rising
    pub nmos_off: f64,
    pub pmos_off: f64,
    /// 90 % to 10 % of gate_n's top, and 10 % to 90 % of vdd on gate_p
    pub nmos_fall: f64,
    pub pmos_rise: f64,
}

impl GateFigures {
    /// The nmos turns off this long after the pmos.
    pub fn skew(&self) -> f64 {
        self.nmos_off - self.pmos_off
    }
}

impl GateModel {
    pub fn new(
        conditions: &Conditions,
        sizes: &RoleSizes,
        switch_sizes: &SwitchSizes,
        wiring: &Wiring,
    ) -> Result<GateModel, Error> {
        let devices = flat(sizes, switch_sizes)?;

        // Nets: the sampler's ports are driven, the rest are free
        let mut names: Vec<String> = Vec::new();
        let mut note = |net: &str| {
            if !names.iter().any(|name| name == net) {
                names.push(net.to_string());
            }
        };
        for device in &devices {
            match device {
                Device::Mos {
                    drain,
                    gate,
                    source,
                    bulk,
                    ..
                } => {
                    for net in [drain, gate, source, bulk] {
                        note(&net.0);
                    }
                }
                Device::Mim { top, bottom, .. } => {
                    note(&top.0);
                    note(&bottom.0);
                }
                _ => {}
            }
        }
        let mut nets: Vec<String> = names
            .iter()
            .filter(|name| !sampler::PORTS.contains(&name.as_str()))
            .cloned()
            .collect();
        let free = nets.len();
        let mut drives = Vec::new();
        for port in sampler::PORTS {
            nets.push(port.to_string());
            drives.push(drive(port)?);
        }
        let index = |net: &str| -> Result<usize, Error> {
            nets.iter().position(|name| name == net).ok_or_else(|| {
                Error::Input(format!(
                    "the wiring names {net}, which the sampler's circuit does not have; make the wiring file again with sarprobe wiring"
                ))
            })
        };

        // Wiring
        wiring.require(&WIRED)?;
        let mut parts = Vec::new();
        for (a, b, value) in wiring.pairs() {
            parts.push(Part::Capacitor {
                a: index(a)?,
                b: index(b)?,
                value,
            });
        }

        // Devices, each finger width's curves built once
        let mut built: BTreeMap<(bool, i64, i64), Arc<Curves>> = BTreeMap::new();
        for device in &devices {
            match device {
                Device::Mos {
                    name,
                    model,
                    drain,
                    gate,
                    source,
                    bulk,
                    width,
                    length,
                    fingers,
                } => {
                    if *fingers != 1 {
                        return Err(Error::Input(format!(
                            "the gate model takes one finger a device, and {name} has {fingers}"
                        )));
                    }
                    let (pmos, table) = match model {
                        Model::LvNmos => (false, &conditions.nmos),
                        Model::LvPmos => (true, &conditions.pmos),
                        other => {
                            return Err(Error::Input(format!(
                                "{name}: the gate model has no {} transistor",
                                other.spice_name()
                            )));
                        }
                    };
                    let key = (pmos, width.0, length.0);
                    let curves = match built.get(&key) {
                        Some(curves) => curves.clone(),
                        None => {
                            let curves =
                                Arc::new(Curves::new(table, metres(*width), metres(*length))?);
                            built.insert(key, curves.clone());
                            curves
                        }
                    };
                    parts.push(Part::Mos {
                        pmos,
                        drain: index(&drain.0)?,
                        gate: index(&gate.0)?,
                        source: index(&source.0)?,
                        bulk: index(&bulk.0)?,
                        curves,
                    });
                }
                Device::Mim {
                    top,
                    bottom,
                    width,
                    length,
                    ..
                } => parts.push(Part::Capacitor {
                    a: index(&top.0)?,
                    b: index(&bottom.0)?,
                    value: conditions.mim.rectangle(*width, *length),
                }),
                _ => {}
            }
        }

        Ok(GateModel {
            corner: conditions.corner.name.clone(),
            vdd: conditions.corner.vdd,
            nets,
            free,
            drives,
            parts,
        })
    }

    pub fn nets(&self) -> &[String] {
        &self.nets
    }

    /// Voltages and slopes of the driven nets at a time.
    fn driven(&self, t: f64, level: f64, held: f64) -> Vec<(f64, f64)> {
        self.drives
            .iter()
            .map(|drive| match drive {
                Drive::Supply => (self.vdd, 0.0),
                Drive::Ground => (0.0, 0.0),
                Drive::Pulse => pulse(self.vdd, t),
                Drive::Held => (held, 0.0),
                Drive::Input => (level, 0.0),
            })
            .collect()
    }

    /// Currents into the free nodes and their derivatives by the free node voltages.
    fn currents(&self, voltages: &[f64], into: &mut [f64], jacobian: &mut [f64]) {
        let free = self.free;
        into.iter_mut().for_each(|value| *value = 0.0);
        jacobian.iter_mut().for_each(|value| *value = 0.0);
        for part in &self.parts {
            let Part::Mos {
                pmos,
                drain,
                gate,
                source,
                bulk,
                curves,
            } = part
            else {
                continue;
            };
            let (high, low) = if voltages[*drain] >= voltages[*source] {
                (*drain, *source)
            } else {
                (*source, *drain)
            };
            let v = |net: usize| voltages[net];
            // The channel's current flows from `high` to `low`, with its derivatives by node.
            let (current, slopes) = if *pmos {
                let c = curves.conduction(v(high) - v(*gate), v(high) - v(low), v(*bulk) - v(high));
                (
                    c.current,
                    [
                        (*gate, -c.vgs),
                        (high, c.vgs + c.vds - c.vsb),
                        (low, -c.vds),
                        (*bulk, c.vsb),
                    ],
                )
            } else {
                let c = curves.conduction(v(*gate) - v(low), v(high) - v(low), v(low) - v(*bulk));
                (
                    c.current,
                    [
                        (*gate, c.vgs),
                        (high, c.vds),
                        (low, -c.vgs - c.vds + c.vsb),
                        (*bulk, -c.vsb),
                    ],
                )
            };
            for (node, sign) in [(high, -1.0), (low, 1.0)] {
                if node >= free {
                    continue;
                }
                into[node] += sign * current;
                for (by, slope) in slopes {
                    if by < free {
                        jacobian[node * free + by] += sign * slope;
                    }
                }
            }
        }
    }

    /// The capacitance matrix among the free nodes, and from them to the driven ones.
    fn capacitances(&self, voltages: &[f64], among: &mut [f64], driven: &mut [f64]) {
        let free = self.free;
        let ports = self.nets.len() - free;
        among.iter_mut().for_each(|value| *value = 0.0);
        driven.iter_mut().for_each(|value| *value = 0.0);
        let mut stamp = |a: usize, b: usize, value: f64| {
            if a == b || value <= 0.0 {
                return;
            }
            for (this, other) in [(a, b), (b, a)] {
                if this >= free {
                    continue;
                }
                among[this * free + this] += value;
                if other < free {
                    among[this * free + other] -= value;
                } else {
                    driven[this * ports + other - free] -= value;
                }
            }
        };
        for part in &self.parts {
            match part {
                Part::Capacitor { a, b, value } => stamp(*a, *b, *value),
                Part::Mos {
                    pmos,
                    drain,
                    gate,
                    source,
                    bulk,
                    curves,
                } => {
                    let v = |net: usize| voltages[net];
                    let (high, low) = if v(*drain) >= v(*source) {
                        (*drain, *source)
                    } else {
                        (*source, *drain)
                    };
                    let (from, to) = if *pmos { (high, low) } else { (low, high) };
                    let sign = if *pmos { -1.0 } else { 1.0 };
                    let vgs = sign * (v(*gate) - v(from));
                    let vds = sign * (v(to) - v(from));
                    let vsb = sign * (v(from) - v(*bulk));
                    let [cgg, cgs, cgd, cdd] = curves.capacitances(vgs, vds, vsb);
                    let [_, _, cgd_zero, cdd_zero] = curves.capacitances(vgs, 0.0, vsb);
                    stamp(*gate, from, cgs);
                    stamp(*gate, to, cgd);
                    stamp(*gate, *bulk, cgg - cgs - cgd);
                    stamp(to, *bulk, cdd - cgd);
                    stamp(from, *bulk, cdd_zero - cgd_zero);
                }
            }
        }
    }

    /// One implicit step from the state at `t` to `t + h`. `previous` holds the state one step
    /// back and its step for the second-order formula, or none for a backward Euler step.
    #[allow(clippy::too_many_arguments)]
    fn step(
        &self,
        state: &[f64],
        previous: Option<(&[f64], f64)>,
        t: f64,
        h: f64,
        level: f64,
        held: f64,
        work: &mut Work,
    ) -> Option<Vec<f64>> {
        let free = self.free;
        let ports = self.nets.len() - free;
        self.capacitances(state, &mut work.among, &mut work.driven);
        // v' = (alpha v - beta) / h
        let (alpha, beta): (f64, Vec<f64>) = match previous {
            Some((before, last)) => {
                let ratio = h / last;
                let alpha = (1.0 + 2.0 * ratio) / (1.0 + ratio);
                let far = ratio * ratio / (1.0 + ratio);
                (
                    alpha,
                    (0..free)
                        .map(|i| (1.0 + ratio) * state[i] - far * before[i])
                        .collect(),
                )
            }
            None => (1.0, state[..free].to_vec()),
        };
        let drives = self.driven(t + h, level, held);
        let mut next = state.to_vec();
        for (slot, (value, _)) in next[free..].iter_mut().zip(&drives) {
            *slot = *value;
        }
        let injected: Vec<f64> = (0..free)
            .map(|i| {
                (0..ports)
                    .map(|k| work.driven[i * ports + k] * drives[k].1)
                    .sum()
            })
            .collect();

        for _ in 0..NEWTON_ROUNDS {
            self.currents(&next, &mut work.into, &mut work.jacobian);
            let mut residual = vec![0.0; free];
            let mut matrix = vec![0.0; free * free];
            for i in 0..free {
                let mut charge = 0.0;
                for j in 0..free {
                    let c = work.among[i * free + j];
                    charge += c * (alpha * next[j] - beta[j]);
                    matrix[i * free + j] = alpha * c / h - work.jacobian[i * free + j];
                }
                residual[i] = -(charge / h + injected[i] - work.into[i]);
            }
            let change = solve(&mut matrix, &mut residual, free)?;
            let largest = change.iter().fold(0.0f64, |m, x| m.max(x.abs()));
            if !largest.is_finite() {
                return None;
            }
            let scale = if largest > NEWTON_LIMIT {
                NEWTON_LIMIT / largest
            } else {
                1.0
            };
            for (value, delta) in next.iter_mut().zip(&change) {
                *value += scale * delta;
            }
            if largest < NEWTON_TOLERANCE {
                return Some(next);
            }
        }
        None
    }

    /// One pulse at an input level with `follow` and `hold` at a held value.
    pub fn run(&self, level: f64, held: f64) -> Result<Waveforms, Error> {
        let free = self.free;
        let ports = self.nets.len() - free;
        let mut work = Work {
            among: vec![0.0; free * free],
            driven: vec![0.0; free * ports],
            into: vec![0.0; free],
            jacobian: vec![0.0; free * free],
        };
        let failed = |t: f64| {
            Error::Tool(format!(
                "the gate model does not converge at {:.2} ps at {} and {level} V",
                t * 1e12,
                self.corner
            ))
        };

        // Settled with `sample` low, by backward Euler steps that grow
        let mut state = vec![0.0; self.nets.len()];
        for (slot, (value, _)) in state[free..]
            .iter_mut()
            .zip(self.driven(-SETTLE, level, held))
        {
            *slot = value;
        }
        let mut t = -SETTLE - BEFORE;
        let mut h = STEP;
        while t < -BEFORE - 1e-15 {
            h = h.min(-BEFORE - t);
            match self.step(&state, None, t, h, level, held, &mut work) {
                Some(next) => {
                    state = next;
                    t += h;
                    h *= 1.5;
                }
                None if h > STEP / 64.0 => h /= 2.0,
                None => return Err(failed(t)),
            }
        }

        // The pulse, by second-order steps on the output grid, halved where Newton fails
        let count = ((END + BEFORE) / STEP).round() as usize + 1;
        let mut values = vec![Vec::with_capacity(count); self.nets.len()];
        let record = |values: &mut Vec<Vec<f64>>, state: &[f64]| {
            for (net, value) in values.iter_mut().zip(state) {
                net.push(*value);
            }
        };
        record(&mut values, &state);
        let mut previous: Option<(Vec<f64>, f64)> = None;
        for index in 1..count {
            let from = -BEFORE + (index - 1) as f64 * STEP;
            let mut done = 0.0;
            let mut h = STEP;
            let mut halvings = 0;
            while done < STEP - 1e-18 {
                h = h.min(STEP - done);
                let back = previous.as_ref().map(|(v, last)| (v.as_slice(), *last));
                match self.step(&state, back, from + done, h, level, held, &mut work) {
                    Some(next) => {
                        previous = Some((std::mem::replace(&mut state, next), h));
                        done += h;
                        h = (2.0 * h).min(STEP);
                    }
                    None if halvings < HALVINGS => {
                        halvings += 1;
                        h /= 2.0;
                    }
                    None => return Err(failed(from + done)),
                }
            }
            if state.iter().any(|value| !value.is_finite()) {
                return Err(failed(from + STEP));
            }
            record(&mut values, &state);
        }
        Ok(Waveforms {
            corner: self.corner.clone(),
            vdd: self.vdd,
            level,
            held,
            start: -BEFORE,
            step: STEP,
            nets: self.nets.clone(),
            values,
        })
    }
}

struct Work {
    among: Vec<f64>,
    driven: Vec<f64>,
    into: Vec<f64>,
    jacobian: Vec<f64>,
}

/// Gaussian elimination with partial pivoting. None for a singular matrix.
fn solve(matrix: &mut [f64], right: &mut [f64], size: usize) -> Option<Vec<f64>> {
    for column in 0..size {
        let pivot = (column..size).max_by(|a, b| {
            matrix[a * size + column]
                .abs()
                .total_cmp(&matrix[b * size + column].abs())
        })?;
        if matrix[pivot * size + column].abs() < 1e-30 {
            return None;
        }
        if pivot != column {
            for k in 0..size {
                matrix.swap(pivot * size + k, column * size + k);
            }
            right.swap(pivot, column);
        }
        for row in column + 1..size {
            let factor = matrix[row * size + column] / matrix[column * size + column];
            if factor == 0.0 {
                continue;
            }
            for k in column..size {
                matrix[row * size + k] -= factor * matrix[column * size + k];
            }
            right[row] -= factor * right[column];
        }
    }
    let mut result = vec![0.0; size];
    for row in (0..size).rev() {
        let mut sum = right[row];
        for k in row + 1..size {
            sum -= matrix[row * size + k] * result[k];
        }
        result[row] = sum / matrix[row * size + row];
    }
    Some(result)
}

fn metres(length: Length) -> f64 {
    length.0 as f64 * 1e-9
}

// Measures

impl Waveforms {
    pub fn net(&self, name: &str) -> Result<&[f64], Error> {
        self.nets
            .iter()
            .position(|net| net == name)
            .map(|index| self.values[index].as_slice())
            .ok_or_else(|| Error::Input(format!("the gate model has no net {name}")))
    }

    fn time(&self, index: usize) -> f64 {
        self.start + index as f64 * self.step
    }

    fn index(&self, t: f64) -> usize {
        (((t - self.start) / self.step).round().max(0.0) as usize).min(self.values[0].len() - 1)
    }

    /// The first time from an index on at which a record crosses a level in one direction.
    fn crossing(&self, record: &[f64], from: usize, level: f64, rising: bool) -> Option<f64> {
        (from..record.len() - 1).find_map(|k| {
            let (a, b) = (record[k], record[k + 1]);
            let crosses = if rising {
                a < level && b >= level
            } else {
                a > level && b <= level
            };
            crosses.then(|| self.time(k) + self.step * (level - a) / (b - a))
        })
    }

    /// The gates' figures. A crossing that the window does not hold is an error.
    pub fn figures(&self) -> Result<GateFigures, Error> {
        let gate_n = self.net("gate_n")?;
        let gate_p = self.net("gate_p")?;
        let missing = |what: &str| {
            Error::Tool(format!(
                "the gate model's {what} does not happen within {:.0} ps at {} and {} V",
                END * 1e12,
                self.corner,
                self.level
            ))
        };
        if gate_n.iter().chain(gate_p).any(|value| !value.is_finite()) {
            return Err(missing("run"));
        }
        let (first, last) = (self.index(0.0), self.index(MEASURE));
        let (peak, top) = (first..=last).map(|k| (k, gate_n[k])).fold(
            (first, f64::NEG_INFINITY),
            |best, next| {
                if next.1 > best.1 { next } else { best }
            },
        );
        let boost = top - self.level;
        let low = self
            .crossing(gate_n, first, 0.1 * top, true)
            .ok_or_else(|| missing("rise of gate_n"))?;
        let high = self
            .crossing(gate_n, first, 0.9 * top, true)
            .ok_or_else(|| missing("rise of gate_n"))?;

        let falls = |fraction: f64| {
            self.crossing(gate_n, peak, fraction * top, false)
                .ok_or_else(|| missing("fall of gate_n"))
        };
        let nmos_off = falls(0.5)?;
        let nmos_fall = falls(0.1)? - falls(0.9)?;

        let bottom = self.index(
            self.crossing(gate_p, first, 0.5 * self.vdd, false)
                .ok_or_else(|| missing("fall of gate_p"))?,
        );
        let rises = |fraction: f64| {
            self.crossing(gate_p, bottom, fraction * self.vdd, true)
                .ok_or_else(|| missing("rise of gate_p"))
        };
        let pmos_off = rises(0.5)?;
        let pmos_rise = rises(0.9)? - rises(0.1)?;
        Ok(GateFigures {
            level: self.level,
            top,
            boost,
            rise: high - low,
            nmos_off,
            pmos_off,
            nmos_fall,
            pmos_rise,
        })
    }

    /// The gates for the switch model, which shifts the nmos gate by `tracking` of a change in
    /// the held value.
    pub fn waves(&self, tracking: f64) -> Result<Waves, Error> {
        let figures = self.figures()?;
        let gate_n = self.net("gate_n")?.to_vec();
        Ok(Waves {
            start: self.start,
            step: self.step,
            low: gate_n[0],
            top: figures.top,
            gate_n,
            gate_p: self.net("gate_p")?.to_vec(),
            held: self.held,
            tracking,
            turn_off: figures.nmos_off.min(figures.pmos_off),
        })
    }
}
