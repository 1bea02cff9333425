//! Reduced model of the switch and hold capacitor during one pulse, from the lookup tables.
//!
//! Two nodes are integrated in time: `in`, fed from the benches' source through its resistance,
//! and `hold`. Each switch device is one finger of its own width, which conducts its tabulated
//! drain current between them and couples its gate edges into both through its gate-drain
//! capacitance at VDS = 0, where the channel charge divides evenly. The gates are either ideal
//! 30 ps edges or the waveforms of the gate model. From one pulse the model finds the settled
//! held value, alpha, the hold node's excursion, the kickback at `in` and the sampling window's
//! bandwidth.

use std::f64::consts::PI;
use std::sync::Arc;

use crate::Error;
use crate::lut::mos::Table;

// Pulse, as the benches and the study decks set it
pub const EDGE: f64 = 30e-12;
pub const FLAT: f64 = 0.47e-9;

const STEP: f64 = 0.25e-12;
const BEFORE: f64 = 100e-12;
const AFTER: f64 = 100e-12;

// Fine grids of the device curves
const VGS_STEP: f64 = 0.005;
const VDS_FINE_STEP: f64 = 0.005;
const VDS_FINE_TO: f64 = 0.2;
const VDS_COARSE_STEP: f64 = 0.05;

/// One switch device: a finger of its own width at one length and body bias, on fine grids
/// for fast lookups.
#[derive(Clone, Debug)]
pub struct Device {
    pub width: f64,
    vgs_from: f64,
    vgs_count: usize,
    vds: Vec<f64>,
    /// Rows of the fine VDS grid below VDS_FINE_TO
    fine_rows: usize,
    /// Drain current by vds, then vgs
    current: Vec<f64>,
    /// Gate-drain and drain capacitance at VDS = 0 by vgs
    coupling: Vec<f64>,
    drain: Vec<f64>,
}

/// Current and capacitances of a device at one bias.
#[derive(Clone, Copy, Debug)]
struct Bias {
    current: f64,
    coupling: f64,
    drain: f64,
}

impl Device {
    pub fn new(table: &Table, width: f64, length: f64, vsb: f64) -> Result<Device, Error> {
        let slice = table.finger(width, length)?.slice(vsb)?;
        let (vgs_from, vgs_to) = (table.vgs[0], table.vgs[table.vgs.len() - 1]);
        let vgs_count = ((vgs_to - vgs_from) / VGS_STEP).floor() as usize + 1;
        let vgs_at = |k: usize| (vgs_from + k as f64 * VGS_STEP).min(vgs_to);

        let mut vds = Vec::new();
        let mut value = 0.0;
        while value < VDS_FINE_TO - 1e-9 {
            vds.push(value);
            value += VDS_FINE_STEP;
        }
        let fine_rows = vds.len();
        let vds_to = table.vds[table.vds.len() - 1];
        while value < vds_to - 1e-9 {
            vds.push(value);
            value += VDS_COARSE_STEP;
        }
        vds.push(vds_to);

        let mut current = Vec::with_capacity(vds.len() * vgs_count);
        for &v in &vds {
            for k in 0..vgs_count {
                current.push(slice.at(vgs_at(k), v)?.id.max(0.0));
            }
        }
        let mut coupling = Vec::with_capacity(vgs_count);
        let mut drain = Vec::with_capacity(vgs_count);
        for k in 0..vgs_count {
            let point = slice.at(vgs_at(k), 0.0)?;
            coupling.push(point.cgd);
            drain.push(point.cdd);
        }
        Ok(Device {
            width,
            vgs_from,
            vgs_count,
            vds,
            fine_rows,
            current,
            coupling,
            drain,
        })
    }

    /// Position on the VGS grid, held inside it. The kickback can take VGS a few tens of mV past
    /// either end of the table, where the device is taken as at the end.
    fn vgs_position(&self, vgs: f64) -> (usize, f64) {
        let position = ((vgs - self.vgs_from) / VGS_STEP).clamp(0.0, (self.vgs_count - 1) as f64);
        // The position is never negative here, so the cast floors it without a call to libm.
        let low = (position as usize).min(self.vgs_count - 2);
        (low, position - low as f64)
    }

    fn linear(values: &[f64], (low, fraction): (usize, f64)) -> f64 {
        values[low] + fraction * (values[low + 1] - values[low])
    }

    /// The VDS row at or below a VDS inside the grid, from its place on the two even grids.
    fn vds_row(&self, vds: f64) -> usize {
        let guess = if vds < VDS_FINE_TO {
            vds / VDS_FINE_STEP
        } else {
            self.fine_rows as f64 + (vds - VDS_FINE_TO) / VDS_COARSE_STEP
        };
        let last = self.vds.len() - 2;
        let mut row = (guess.max(0.0) as usize).min(last);
        while row < last && self.vds[row + 1] <= vds {
            row += 1;
        }
        while row > 0 && self.vds[row] > vds {
            row -= 1;
        }
        row
    }

    fn current_at(&self, at: (usize, f64), vds: f64) -> f64 {
        let vds = vds.min(self.vds[self.vds.len() - 1]);
        let row = self.vds_row(vds);
        let fraction = (vds - self.vds[row]) / (self.vds[row + 1] - self.vds[row]);
        let count = self.vgs_count;
        let low = Device::linear(&self.current[row * count..(row + 1) * count], at);
        let high = Device::linear(&self.current[(row + 1) * count..(row + 2) * count], at);
        low + fraction * (high - low)
    }

    fn bias(&self, vgs: f64, vds: f64) -> Bias {
        let at = self.vgs_position(vgs);
        Bias {
            current: self.current_at(at, vds),
            coupling: Device::linear(&self.coupling, at),
            drain: Device::linear(&self.drain, at),
        }
    }

    pub fn coupling(&self, vgs: f64) -> f64 {
        Device::linear(&self.coupling, self.vgs_position(vgs))
    }

    pub fn drain(&self, vgs: f64) -> f64 {
        Device::linear(&self.drain, self.vgs_position(vgs))
    }

    /// Drain current magnitude at a gate bias and a VDS magnitude.
    pub fn current(&self, vgs: f64, vds: f64) -> f64 {
        self.current_at(self.vgs_position(vgs), vds)
    }
}

/// What the boosted nmos gate stands on during a pulse.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reference {
    /// The source itself, as an ideal bootstrap from `in` would give
    Source,
    /// The held value before the pulse, as the bootstrap's bottom plate on `follow` gives
    Held,
}

/// The gates' waveforms over a pulse from the gate model, on an even time grid from `start`.
#[derive(Clone, Debug, PartialEq)]
pub struct Waves {
    pub start: f64,
    pub step: f64,
    pub gate_n: Vec<f64>,
    pub gate_p: Vec<f64>,
    /// The held value that the nmos gate stood on, and the share of a change in it that the
    /// boosted gate takes
    pub held: f64,
    pub tracking: f64,
    /// The nmos gate before the pulse and at its highest
    pub low: f64,
    pub top: f64,
    /// The first 50 % crossing of the two turn-off edges
    pub turn_off: f64,
}

impl Waves {
    pub fn end(&self) -> f64 {
        self.start + (self.gate_n.len() - 1) as f64 * self.step
    }

    /// A record's value and slope at a time, linear between the samples.
    fn sample(&self, record: &[f64], t: f64) -> (f64, f64) {
        let position = ((t - self.start) / self.step).clamp(0.0, (record.len() - 1) as f64);
        let low = (position as usize).min(record.len() - 2);
        let fraction = position - low as f64;
        let slope = (record[low + 1] - record[low]) / self.step;
        (
            record[low] + fraction * (record[low + 1] - record[low]),
            slope,
        )
    }
}

/// How the switch's gates move during the pulse.
#[derive(Clone, Debug, PartialEq)]
pub enum Edges {
    /// Both gates in 30 ps at the same time, the nmos gate to the division's level
    Ideal,
    /// The gate model's waveforms at the corner and level
    Modelled(Arc<Waves>),
}

/// The layout's wiring on the switch's nodes. Wiring to a gate couples its edges in, wiring
/// between `in` and `hold` couples the two, and the rest goes to nets that stand still.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Loads {
    pub hold: f64,
    pub input: f64,
    pub between: f64,
    pub hold_gate_n: f64,
    pub hold_gate_p: f64,
    pub input_gate_n: f64,
    pub input_gate_p: f64,
}

/// The switch at one corner and input level.
#[derive(Clone, Debug)]
pub struct Switch {
    pub nmos: Device,
    pub pmos: Device,
    pub vdd: f64,
    /// Height of the nmos gate above its reference during the pulse, for ideal edges
    pub boost: f64,
    pub reference: Reference,
    pub edges: Edges,
    pub level: f64,
    /// Hold capacitor and buffer input, without the switch's own capacitance
    pub hold: f64,
    pub loads: Loads,
    /// Source resistance and node capacitance at `in`; none drives `in` from an ideal source
    pub source: Option<(f64, f64)>,
}

/// The source's voltage and its slope at a time.
pub type Input<'a> = &'a dyn Fn(f64) -> (f64, f64);

/// One integrated pulse.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pulse {
    pub start: f64,
    pub end: f64,
    pub highest: f64,
    pub lowest: f64,
    pub before_turn_off: f64,
    pub kickback: f64,
}

/// Fraction of the full gate swing at time t, with t = 0 at the start of the rising edge.
fn ramp(t: f64) -> (f64, f64) {
    if t < 0.0 {
        (0.0, 0.0)
    } else if t < EDGE {
        (t / EDGE, 1.0 / EDGE)
    } else if t < EDGE + FLAT {
        (1.0, 0.0)
    } else if t < 2.0 * EDGE + FLAT {
        (1.0 - (t - EDGE - FLAT) / EDGE, -1.0 / EDGE)
    } else {
        (0.0, 0.0)
    }
}

impl Switch {
    /// Gate voltages and slopes. Ideal edges take the nmos to its reference plus the boost and
    /// the pmos from vdd to ground.
    fn gates(&self, t: f64, source: (f64, f64), held: f64) -> [(f64, f64); 2] {
        if let Edges::Modelled(waves) = &self.edges {
            // The boosted gate stands on the held value through `follow`, so the part of it that
            // has risen is shifted by the tracking times the change of the held value, rather
            // than the gate model being run again for each held value.
            let (gate_n, slope_n) = waves.sample(&waves.gate_n, t);
            let span = waves.top - waves.low;
            let progress = (gate_n - waves.low) / span;
            let progress_slope = if (0.0..=1.0).contains(&progress) {
                slope_n / span
            } else {
                0.0
            };
            let shift = waves.tracking * (held - waves.held);
            return [
                (
                    gate_n + shift * progress.clamp(0.0, 1.0),
                    slope_n + shift * progress_slope,
                ),
                waves.sample(&waves.gate_p, t),
            ];
        }
        let (fraction, slope) = ramp(t);
        let (value, value_slope) = match self.reference {
            Reference::Source => source,
            Reference::Held => (held, 0.0),
        };
        let boosted = value + self.boost;
        [
            (fraction * boosted, slope * boosted + fraction * value_slope),
            (self.vdd * (1.0 - fraction), -self.vdd * slope),
        ]
    }

    /// Slopes of the `in` and `hold` voltages.
    fn slopes(&self, t: f64, input: Input, held: f64, node_in: f64, hold: f64) -> (f64, f64) {
        let source = input(t);
        let [(gate_n, slope_n), (gate_p, slope_p)] = self.gates(t, source, held);
        let vds = (node_in - hold).abs();
        let direction = if node_in >= hold { 1.0 } else { -1.0 };
        let vgs_n = gate_n - node_in.min(hold);
        let vgs_p = node_in.max(hold) - gate_p;
        let (n, p) = (self.nmos.bias(vgs_n, vds), self.pmos.bias(vgs_p, vds));
        let through = direction * (n.current + p.current);
        let coupled = n.coupling * slope_n + p.coupling * slope_p;
        let own = n.drain + p.drain;
        let loads = &self.loads;
        let hold_coupled =
            coupled + loads.hold_gate_n * slope_n + loads.hold_gate_p * slope_p + through;
        let hold_node = self.hold + own + loads.hold + loads.between;

        match self.source {
            Some((resistance, capacitance)) => {
                // The wiring between the nodes makes a pair of equations
                let in_coupled = (source.0 - node_in) / resistance - through
                    + coupled
                    + loads.input_gate_n * slope_n
                    + loads.input_gate_p * slope_p;
                let in_node = capacitance + own + loads.input + loads.between;
                if loads.between == 0.0 {
                    return (in_coupled / in_node, hold_coupled / hold_node);
                }
                let determinant = in_node * hold_node - loads.between * loads.between;
                (
                    (hold_node * in_coupled + loads.between * hold_coupled) / determinant,
                    (in_node * hold_coupled + loads.between * in_coupled) / determinant,
                )
            }
            None => (
                source.1,
                (hold_coupled + loads.between * source.1) / hold_node,
            ),
        }
    }

    /// Start and end of the integrated pulse, and the time at which the switch turns off.
    fn span(&self) -> (f64, f64, f64) {
        match &self.edges {
            Edges::Ideal => (-BEFORE, 2.0 * EDGE + FLAT + AFTER, EDGE + FLAT),
            Edges::Modelled(waves) => (waves.start, waves.end(), waves.turn_off),
        }
    }

    /// Integrates one pulse from a held value, with fourth-order Runge-Kutta steps that land on
    /// every corner of the ideal gate ramps and on every sample of the modelled gates.
    pub fn pulse(&self, input: Input, held: f64) -> Pulse {
        let (from, to, turn_off) = self.span();
        let steps_before = (-from / STEP).round() as i64;
        let steps = (to / STEP).round() as i64;
        let turn_off = (turn_off / STEP).round() as i64;
        let mut node_in = input(from).0;
        let mut hold = held;
        let (mut highest, mut lowest, mut kickback) = (held, held, 0.0f64);
        let mut before_turn_off = held;
        for step in -steps_before..steps {
            if step == turn_off {
                before_turn_off = hold;
            }
            let t = step as f64 * STEP;
            let (a_in, a_hold) = self.slopes(t, input, held, node_in, hold);
            let (b_in, b_hold) = self.slopes(
                t + STEP / 2.0,
                input,
                held,
                node_in + a_in * STEP / 2.0,
                hold + a_hold * STEP / 2.0,
            );
            let (c_in, c_hold) = self.slopes(
                t + STEP / 2.0,
                input,
                held,
                node_in + b_in * STEP / 2.0,
                hold + b_hold * STEP / 2.0,
            );
            let (d_in, d_hold) = self.slopes(
                t + STEP,
                input,
                held,
                node_in + c_in * STEP,
                hold + c_hold * STEP,
            );
            node_in += STEP / 6.0 * (a_in + 2.0 * b_in + 2.0 * c_in + d_in);
            hold += STEP / 6.0 * (a_hold + 2.0 * b_hold + 2.0 * c_hold + d_hold);
            highest = highest.max(hold);
            lowest = lowest.min(hold);
            kickback = kickback.max((node_in - input(t + STEP).0).abs());
        }
        Pulse {
            start: held,
            end: hold,
            highest,
            lowest,
            before_turn_off,
            kickback,
        }
    }

    fn constant(&self) -> impl Fn(f64) -> (f64, f64) + '_ {
        move |_| (self.level, 0.0)
    }

    /// The held value that one pulse at a DC input returns unchanged, and the pulse from it.
    pub fn settled(&self) -> Result<(f64, Pulse), Error> {
        let input = self.constant();
        let change = |held: f64| self.pulse(&input, held).end - held;
        let (mut a, mut b) = (self.level, self.level + 1e-3);
        let (mut fa, mut fb) = (change(a), change(b));
        for _ in 0..40 {
            if (fb - fa).abs() < 1e-15 {
                break;
            }
            let next = b - fb * (b - a) / (fb - fa);
            (a, fa) = (b, fb);
            b = next;
            fb = change(b);
            if fb.abs() < 1e-9 {
                return Ok((b, self.pulse(&input, b)));
            }
        }
        Err(Error::Tool(format!(
            "the sampler model found no settled held value at {} V",
            self.level
        )))
    }

    /// Fraction of the gap to the settled value that one pulse closes.
    pub fn alpha(&self, settled: f64) -> f64 {
        let input = self.constant();
        let delta = 1e-3;
        let up = self.pulse(&input, settled + delta).end;
        let down = self.pulse(&input, settled - delta).end;
        1.0 - (up - down) / (2.0 * delta)
    }

    /// Magnitude of the held value's response to a tone at the source, per volt of tone, against
    /// the end of the same pulse without the tone.
    fn window(&self, settled: f64, base: f64, frequency: f64) -> f64 {
        let amplitude = 1e-3;
        let omega = 2.0 * PI * frequency;
        let centre = EDGE + FLAT / 2.0;
        let level = self.level;
        let cosine = move |t: f64| {
            let phase = omega * (t - centre);
            (
                level + amplitude * phase.cos(),
                -amplitude * omega * phase.sin(),
            )
        };
        let sine = move |t: f64| {
            let phase = omega * (t - centre);
            (
                level + amplitude * phase.sin(),
                amplitude * omega * phase.cos(),
            )
        };
        let real = self.pulse(&cosine, settled).end - base;
        let imaginary = self.pulse(&sine, settled).end - base;
        real.hypot(imaginary) / amplitude
    }

    /// Frequency at which the window falls 3 dB below its value at 1 MHz.
    pub fn bandwidth(&self, settled: f64) -> Result<f64, Error> {
        let base = self.pulse(&self.constant(), settled).end;
        let reference = self.window(settled, base, 1e6);
        let below =
            |frequency: f64| self.window(settled, base, frequency) < reference / 2f64.sqrt();
        let mut low = 1e6;
        let mut high = low * 1.25;
        while !below(high) {
            low = high;
            high *= 1.25;
            if high > 1e12 {
                return Err(Error::Tool(format!(
                    "the sampler model's window does not fall 3 dB below 1 THz at {} V",
                    self.level
                )));
            }
        }
        for _ in 0..30 {
            let middle = (low * high).sqrt();
            if below(middle) {
                high = middle;
            } else {
                low = middle;
            }
        }
        Ok((low * high).sqrt())
    }
}

/// Figures of the switch at one corner and level.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LevelFigures {
    pub level: f64,
    pub held: f64,
    pub alpha: f64,
    pub excursion: f64,
    pub kickback: f64,
    pub step: f64,
    pub bandwidth: f64,
}

impl LevelFigures {
    pub fn offset(&self) -> f64 {
        self.held - self.level
    }
}

pub fn level_figures(switch: &Switch, with_bandwidth: bool) -> Result<LevelFigures, Error> {
    let (held, pulse) = switch.settled()?;
    Ok(LevelFigures {
        level: switch.level,
        held,
        alpha: switch.alpha(held),
        excursion: pulse.highest - pulse.lowest,
        kickback: pulse.kickback,
        step: pulse.end - pulse.before_turn_off,
        bandwidth: if with_bandwidth {
            switch.bandwidth(held)?
        } else {
            f64::NAN
        },
    })
}

// Equivalent-time tracking

/// A quantity known at four or more input levels, read between them by cubic interpolation.
fn between(levels: &[f64], values: &[f64], x: f64) -> f64 {
    let above = levels.partition_point(|&level| level <= x);
    let start = above.saturating_sub(2).min(levels.len() - 4);
    crate::lut::lagrange(&levels[start..start + 4], &values[start..start + 4], x)
}

/// Distortion of the equivalent-time record. Each pulse moves the held value by alpha(x) of its
/// gap to the settled value at the sampled input x, so a level-dependent alpha bends the record
/// through tracking lag and a level-dependent offset bends it directly. Returns THD in dBc.
pub fn tracking_thd(
    figures: &[LevelFigures],
    centre: f64,
    amplitude: f64,
    samples: usize,
) -> Result<f64, Error> {
    if figures.len() < 4 {
        return Err(Error::Tool(
            "the THD model needs four levels or more".to_string(),
        ));
    }
    let levels: Vec<f64> = figures.iter().map(|f| f.level).collect();
    let alphas: Vec<f64> = figures.iter().map(|f| f.alpha).collect();
    let offsets: Vec<f64> = figures.iter().map(LevelFigures::offset).collect();
    let least = alphas
        .iter()
        .copied()
        .fold(f64::INFINITY, f64::min)
        .max(1e-3);
    let settle = ((20.0 / least).ceil() as usize).max(3 * samples);

    let input = |n: usize| centre + amplitude * (2.0 * PI * n as f64 / samples as f64).sin();
    let mut held = input(0) + between(&levels, &offsets, input(0));
    let mut record = Vec::with_capacity(samples);
    for n in 0..settle + samples {
        let x = input(n);
        let target = x + between(&levels, &offsets, x);
        held += between(&levels, &alphas, x) * (target - held);
        if n >= settle {
            record.push(held);
        }
    }
    Ok(thd(&record))
}

/// THD of a coherent record of one period: harmonics 2 to 10 against the fundamental, in dBc.
pub fn thd(record: &[f64]) -> f64 {
    let count = record.len() as f64;
    let bin = |k: usize| {
        let (mut real, mut imaginary) = (0.0, 0.0);
        for (n, value) in record.iter().enumerate() {
            let phase = 2.0 * PI * (k * n) as f64 / count;
            real += value * phase.cos();
            imaginary -= value * phase.sin();
        }
        real.hypot(imaginary)
    };
    let harmonics: f64 = (2..=10).map(|k| bin(k).powi(2)).sum();
    10.0 * (harmonics / bin(1).powi(2)).log10()
}

/// Lag of the record behind the input, in seconds of input time, from alpha at M samples a period
/// of an input of the given frequency.
pub fn tracking_lag(alpha: f64, samples: usize, frequency: f64) -> f64 {
    (1.0 - alpha) / alpha / (samples as f64 * frequency)
}
