//! Sizing of the two-stage Miller buffer from the lookup tables.
//!
//! The pmos pair is the narrowest whose gain at the top of the range, where its tail is
//! squeezed against the supply, stays within the aim of its gain at the bottom at every corner.
//! The mirror is the narrowest that keeps the pair out of triode at the bottom of the range, and
//! the output the smallest multiple of the mirror that meets the phase margin, the slew rate and
//! the static THD at every corner, with the Miller capacitor set by the settling of the
//! reconstructed waveform. The recovery of `out` from the bootstrap's charge comes from the
//! closed loop's small-signal network, stepped in time over a train of pulses.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::monitor::{
    self, BIAS_CURRENT, LEVELS, LOAD, LOOP_RATIO_GOAL, OFFSET_SIGMA_GOAL, PHASE_MARGIN_GOAL,
    PULSE_CHARGE, PULSE_WIDTH, RANGE, RECOVERY_HD2_GOAL, SAMPLE_PERIOD, SAMPLES, SINE_AMPLITUDE,
    SINE_CENTRE, SLEW_GOAL, STATIC_THD_GOAL, TAIL_HEADROOM_GOAL,
};
use super::shared::{Mim, largest, mim, mos_tables, significant, smallest};
use super::{RoleSizes, Sized, buffer_figures_file, sizes_file};
use crate::Error;
use crate::circuit::Length;
use crate::corner::Corner;
use crate::kit::Model;
use crate::lut::mismatch::{self, Mismatch};
use crate::lut::mos::{self, Table, bisect};
use crate::lut::{self, Device};

/// Hold-node budget for the buffer's input. The switch was first sized with 42 fF, and the pmos
/// pair takes 8 fF more to keep its loop within the aim at the top of the range at ss_cold.
pub const INPUT_BUDGET: f64 = 50e-15;

/// Aims past the goals, with room for the wiring that extraction adds and for the model's
/// error, which the agreement check holds to 20 %.
const PHASE_MARGIN_AIM: f64 = PHASE_MARGIN_GOAL + 8.0;
const SLEW_AIM: f64 = 1.5 * SLEW_GOAL;
const STATIC_THD_AIM: f64 = STATIC_THD_GOAL - 3.0;
const LOOP_RATIO_AIM: f64 = 1.4;
const RECOVERY_HD2_AIM: f64 = RECOVERY_HD2_GOAL;
const OFFSET_SIGMA_AIM: f64 = OFFSET_SIGMA_GOAL / 1.2;

// Fixed sizes
const BIAS_LENGTH: f64 = 4e-6;
const BIAS_WIDTH: f64 = 4e-6;
const TAIL_WIDTH: f64 = 10e-6;
const TAIL_LENGTH: f64 = 1e-6;
const TAIL_UNITS: u32 = 4;
const PAIR_LENGTH: f64 = 0.5e-6;
const MIRROR_LENGTH: f64 = 1e-6;
const SOURCE_LENGTH: f64 = 1e-6;
const WIDTH_STEP: f64 = 0.5e-6;
/// The tables' widest finger
const WIDEST: f64 = 10e-6;
const WIDEST_MIRROR: f64 = 8e-6;
const MOST_OUTPUT_UNITS: u32 = 40;

/// Units a side of the pair, even for a common centroid in one row
const PAIR_UNITS: [u32; 4] = [2, 4, 6, 8];

/// Nulling resistor lengths tried, in steps of 2 um.
const ZERO_STEP: f64 = 2e-6;
const ZERO_STEPS: usize = 25;

/// The pair keeps this much source-drain voltage at the bottom of the range, about four thermal
/// voltages at 125 C.
const PAIR_HEADROOM: f64 = 0.15;

/// The output's source keeps this share of its current at 0.45 V at the top of the range.
const SOURCE_SATURATION: f64 = 0.85;

/// rppd at the kit's least width, with its sheet and head resistance from the kit's models.
const RESISTOR_WIDTH: f64 = 0.5e-6;
const RESISTOR_WIDTH_GAIN: f64 = 0.006e-6;
const RESISTOR_HEAD: f64 = 35e-6;

/// Wiring on the inner nodes and the output.
const FIRST_WIRING: f64 = 42e-15;
const MIRROR_WIRING: f64 = 8e-15;
const COPY_WIRING: f64 = 27e-15;
const TAIL_WIRING: f64 = 20e-15;
const OUT_WIRING: f64 = 35e-15;

/// Pulses of the recovery's train before the error is read, and its time step
const RECOVERY_PULSES: usize = 8;
const RECOVERY_STEP: f64 = 0.05e-9;

const HEADING: &str = "buffer sizes (sarprobe size buffer) from the lookup tables; each MOS role \
                       is `units` instances of one finger of width w";

/// Sheet resistance of rppd in the corner's resistor section.
pub fn sheet_resistance(corner: &Corner) -> Result<f64, Error> {
    match corner.resistor.as_deref() {
        None | Some("typ") => Ok(260.0),
        Some("wcs") => Ok(286.0),
        Some("bcs") => Ok(234.0),
        Some(other) => Err(Error::Input(format!(
            "corner {}: no rppd sheet resistance for section '{other}'",
            corner.name
        ))),
    }
}

/// Resistance of an rppd of one body, heads included.
pub fn resistance(sheet: f64, width: f64, length: f64) -> f64 {
    sheet * length / (width + RESISTOR_WIDTH_GAIN) + 2.0 * RESISTOR_HEAD / width
}

/// Body length of an rppd of the given resistance, down to the 10 nm grid.
pub fn resistor_length(sheet: f64, width: f64, ohms: f64) -> f64 {
    let body = (ohms - 2.0 * RESISTOR_HEAD / width) * (width + RESISTOR_WIDTH_GAIN) / sheet;
    (body * 1e8).round() / 1e8
}

/// The settling rule: one step of the reconstructed sine, at its steepest, settles to the
/// static curve's bow within a sample period.
pub fn settling_bandwidth() -> f64 {
    let step = 2.0 * PI * SINE_AMPLITUDE / SAMPLES as f64;
    let bow = SINE_AMPLITUDE * 10f64.powf(STATIC_THD_GOAL / 20.0);
    (step / bow).ln() / (2.0 * PI * SAMPLE_PERIOD)
}

/// What the sizing knows of one corner.
pub struct Conditions {
    pub corner: Corner,
    pub nmos: Table,
    pub pmos: Table,
    pub mim: Mim,
    pub sheet: f64,
}

/// The sizes being chosen, in metres.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Choice {
    pub pair_width: f64,
    pub pair_units: u32,
    pub mirror_width: f64,
    pub source_width: f64,
    pub output_units: u32,
    pub compensation: f64,
    pub zero: f64,
}

/// The units of each role, as the generator draws them.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Parts {
    pub bias: Part,
    pub tail: Part,
    pub pair: Part,
    pub mirror: Part,
    pub sink: Part,
    pub sense: Part,
    pub source: Part,
}

impl Choice {
    pub fn parts(&self) -> Parts {
        Parts {
            bias: Part::one(BIAS_WIDTH, BIAS_LENGTH),
            tail: Part {
                finger: TAIL_WIDTH,
                units: TAIL_UNITS,
                length: TAIL_LENGTH,
            },
            pair: Part {
                finger: self.pair_width,
                units: self.pair_units,
                length: PAIR_LENGTH,
            },
            mirror: Part::one(self.mirror_width, MIRROR_LENGTH),
            sink: Part {
                finger: self.mirror_width,
                units: self.output_units,
                length: MIRROR_LENGTH,
            },
            sense: Part::one(self.source_width, SOURCE_LENGTH),
            source: Part {
                finger: self.source_width,
                units: self.output_units,
                length: SOURCE_LENGTH,
            },
        }
    }
}

/// The follower's operating point and small-signal figures at one input level.
#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub level: f64,
    /// The tail's source-drain voltage, from vdd to the pair's sources
    pub tail_vds: f64,
    pub tail_current: f64,
    pub mirror_voltage: f64,
    pub first_voltage: f64,
    /// The pair's least source-drain voltage, on the side of `first`
    pub pair_vds: f64,
    pub gm_pair: f64,
    pub gm_id_pair: f64,
    pub gm_mirror: f64,
    pub gm_output: f64,
    pub first_gain: f64,
    pub second_gain: f64,
    /// Input-referred offset from the first stage's imbalance
    pub systematic: f64,
    pub first_capacitance: f64,
    pub mirror_capacitance: f64,
    pub output_current: f64,
    pub supply_current: f64,
    /// Capacitance at `plus` once the tail has followed the input
    pub input_capacitance: f64,
    /// Capacitance at `plus` within a pulse, before the tail moves
    pub pulse_capacitance: f64,
    pub network: Network,
}

/// Small-signal values of the follower at one level: conductances of each device (the
/// output's and the source's for all their units) and the capacitance of each inner node. The
/// output device's gate is on `first`, and the mirrored device's on `copy`.
#[derive(Clone, Copy, Debug, Default)]
pub struct Network {
    pub gm_minus: f64,
    pub gds_minus: f64,
    pub gm_plus: f64,
    pub gds_plus: f64,
    pub gds_tail: f64,
    pub gm_mirror: f64,
    pub gds_mirror: f64,
    pub gds_load: f64,
    pub gds_copy: f64,
    pub gm_sense: f64,
    pub gds_sense: f64,
    pub gm_output: f64,
    pub gds_output: f64,
    pub gm_mirrored: f64,
    pub gds_mirrored: f64,
    pub tail: f64,
    pub mirror: f64,
    pub first: f64,
    pub copy: f64,
    pub out: f64,
    /// Gate to drain of the output, in parallel with the Miller capacitor's branch
    pub bridge: f64,
}

impl Point {
    pub fn loop_gain(&self) -> f64 {
        self.first_gain * self.second_gain
    }
}

fn micrometres(value: f64) -> f64 {
    value * 1e6
}

/// Repeated units of one finger, as the generator draws them: the finger's width and length in
/// metres and the count of units.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Part {
    pub finger: f64,
    pub units: u32,
    pub length: f64,
}

impl Part {
    fn one(finger: f64, length: f64) -> Part {
        Part {
            finger,
            units: 1,
            length,
        }
    }

    fn describe(&self, table: &Table) -> String {
        format!(
            "{} {} x {:.3} um / {:.2} um",
            table.device.name(),
            self.units,
            micrometres(self.finger),
            micrometres(self.length)
        )
    }
}

/// The units of a part together at a bias, each from the finger of its own width.
fn device(table: &Table, part: Part, vgs: f64, vds: f64, vsb: f64) -> Result<mos::Point, Error> {
    let point = table.finger(part.finger, part.length)?.at(vgs, vds, vsb)?;
    let units = f64::from(part.units);
    Ok(mos::Point {
        id: point.id * units,
        gm: point.gm * units,
        gds: point.gds * units,
        gmb: point.gmb * units,
        vth: point.vth,
        cgg: point.cgg * units,
        cgs: point.cgs * units,
        cgd: point.cgd * units,
        cdd: point.cdd * units,
    })
}

/// Root of `function` between `low` and `high`, which must bracket a change of sign.
fn root(
    what: &str,
    low: f64,
    high: f64,
    function: impl Fn(f64) -> Result<f64, Error>,
) -> Result<f64, Error> {
    let product = function(low)? * function(high)?;
    if product > 0.0 || product.is_nan() {
        return Err(Error::Input(format!(
            "{what}: no solution between {low} V and {high} V"
        )));
    }
    bisect(low, high, function)
}

/// Gate voltage at which a part carries `current`.
fn gate_for(table: &Table, part: Part, current: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
    let top = table.vgs[table.vgs.len() - 1];
    let what = format!("{} at {current:.3e} A", part.describe(table));
    root(&what, 0.0, top, |vgs| {
        Ok(device(table, part, vgs, vds, vsb)?.id - current)
    })
}

/// A diode's gate voltage at `current`.
fn diode(table: &Table, part: Part, current: f64) -> Result<f64, Error> {
    let top = table.vgs[table.vgs.len() - 1];
    let what = format!("{} diode at {current:.3e} A", part.describe(table));
    root(&what, 0.05, top, |vgs| {
        Ok(device(table, part, vgs, vgs, 0.0)?.id - current)
    })
}

impl Conditions {
    /// The follower at one input level: the bias folded into the pmos diode, the tail node from
    /// the tail's current against the pair's, then the mirror, the second stage and the gains.
    /// Only the pair has body effect, since its well is on vdd, and the least at the top of the
    /// range, where its headroom is shortest.
    pub fn point(&self, choice: &Choice, level: f64) -> Result<Point, Error> {
        let vdd = self.corner.vdd;
        let (nmos, pmos) = (&self.nmos, &self.pmos);
        let parts = choice.parts();

        // Bias folded into the tail's diode
        let bias = diode(nmos, parts.bias, BIAS_CURRENT)?;
        let mut fold_current = BIAS_CURRENT;
        let mut tail_gate = 0.0;
        for _ in 0..3 {
            tail_gate = diode(pmos, parts.tail, fold_current)?;
            fold_current = device(nmos, parts.bias, bias, vdd - tail_gate, 0.0)?.id;
        }

        // Tail node, with the pair's drain first guessed and then taken from the mirror
        let tail_at = |tail: f64| device(pmos, parts.tail, tail_gate, vdd - tail, 0.0);
        let mut mirror_voltage = 0.3;
        let mut tail_voltage = vdd;
        for _ in 0..3 {
            let balance = |tail: f64| -> Result<f64, Error> {
                let pair = device(
                    pmos,
                    parts.pair,
                    tail - level,
                    (tail - mirror_voltage).max(0.0),
                    vdd - tail,
                )?;
                Ok(2.0 * pair.id - tail_at(tail)?.id)
            };
            tail_voltage = root("the tail node", level, vdd, balance)?;
            mirror_voltage = diode(nmos, parts.mirror, tail_at(tail_voltage)?.id / 2.0)?;
        }
        let tail = tail_at(tail_voltage)?;
        let half = tail.id / 2.0;

        // Second stage: the source repeats the sense diode, which the copy feeds
        let mut sense_gate = diode(pmos, parts.sense, half)?;
        for _ in 0..3 {
            let copy = device(nmos, parts.mirror, mirror_voltage, vdd - sense_gate, 0.0)?;
            sense_gate = diode(pmos, parts.sense, copy.id)?;
        }
        let copy_voltage = vdd - sense_gate;
        let source = device(pmos, parts.source, sense_gate, vdd - level, 0.0)?;
        let output_current = source.id;
        let first_voltage = gate_for(nmos, parts.sink, output_current, level, 0.0)?;
        let output = device(nmos, parts.sink, first_voltage, level, 0.0)?;

        // First stage
        let minus = device(
            pmos,
            parts.pair,
            tail_voltage - level,
            (tail_voltage - mirror_voltage).max(0.0),
            vdd - tail_voltage,
        )?;
        let plus = device(
            pmos,
            parts.pair,
            tail_voltage - level,
            (tail_voltage - first_voltage).max(0.0),
            vdd - tail_voltage,
        )?;
        let load = device(nmos, parts.mirror, mirror_voltage, first_voltage, 0.0)?;
        let diode_point = device(nmos, parts.mirror, mirror_voltage, mirror_voltage, 0.0)?;
        let first_gain = minus.gm / (plus.gds + load.gds);
        let second_gain = output.gm / (output.gds + source.gds);
        let systematic = (first_voltage - mirror_voltage) / first_gain;

        // Node capacitances. The gate's share to its source hangs on the tail.
        let first_capacitance = output.cgg + load.cdd + plus.cdd + FIRST_WIRING;
        let mirror_capacitance =
            3.0 * diode_point.cgg + diode_point.cdd + minus.cdd + MIRROR_WIRING;
        let copy = device(nmos, parts.mirror, mirror_voltage, copy_voltage, 0.0)?;
        let sense = device(pmos, parts.sense, sense_gate, sense_gate, 0.0)?;
        let gate_to_tail = plus.cgs;
        let tail_capacitance = tail.cdd + 2.0 * gate_to_tail + TAIL_WIRING;
        let network = Network {
            gm_minus: minus.gm,
            gds_minus: minus.gds,
            gm_plus: plus.gm,
            gds_plus: plus.gds,
            gds_tail: tail.gds,
            gm_mirror: diode_point.gm,
            gds_mirror: diode_point.gds,
            gds_load: load.gds,
            gds_copy: copy.gds,
            gm_sense: sense.gm,
            gds_sense: sense.gds,
            gm_output: output.gm,
            gds_output: output.gds,
            gm_mirrored: source.gm,
            gds_mirrored: source.gds,
            tail: tail_capacitance,
            mirror: mirror_capacitance,
            first: first_capacitance - output.cgd,
            copy: sense.cgg + sense.cdd + copy.cdd + source.cgg + COPY_WIRING,
            out: output.cdd + source.cdd + minus.cgg + OUT_WIRING,
            bridge: output.cgd,
        };

        // Once settled the tail follows both gates, short of what its own conductance takes.
        // Within a pulse it stands still, and the gate's share to it is in series with the
        // rest of the tail node.
        let following = 2.0 * plus.gm / (2.0 * plus.gm + tail.gds + plus.gds + minus.gds);
        let fixed = plus.cgg - gate_to_tail;
        let input_capacitance = fixed + gate_to_tail * (1.0 - following);
        let rest = tail_capacitance - gate_to_tail;
        let pulse_capacitance = fixed + gate_to_tail * rest / (rest + gate_to_tail);

        Ok(Point {
            level,
            tail_vds: vdd - tail_voltage,
            tail_current: tail.id,
            mirror_voltage,
            first_voltage,
            pair_vds: tail_voltage - first_voltage.max(mirror_voltage),
            gm_pair: minus.gm,
            gm_id_pair: minus.gm / minus.id,
            gm_mirror: diode_point.gm,
            gm_output: output.gm,
            first_gain,
            second_gain,
            systematic,
            first_capacitance,
            mirror_capacitance,
            output_current,
            supply_current: BIAS_CURRENT + fold_current + tail.id + copy.id + output_current,
            input_capacitance,
            pulse_capacitance,
            network,
        })
    }

    pub fn compensation_capacitance(&self, side: f64) -> f64 {
        self.mim.capacitance(Length((side * 1e9).round() as i64))
    }

    pub fn zero_resistance(&self, length: f64) -> f64 {
        resistance(self.sheet, RESISTOR_WIDTH, length)
    }
}

/// Loop figures of the follower from its small-signal network.
#[derive(Clone, Copy, Debug)]
pub struct Loop {
    pub gbw: f64,
    pub phase_margin: f64,
    pub dc_gain: f64,
    pub slew: f64,
    /// Error left on `out` just before each pulse of a train, which `loop_figures` leaves to
    /// the caller since it takes longer than the rest
    pub recovery: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
struct Complex(f64, f64);

/// Nodes of the network: tail, mirror, first, copy, zero and out.
const NODES: usize = 6;
const TAIL: usize = 0;
const MIRROR: usize = 1;
const FIRST: usize = 2;
const COPY: usize = 3;
const MIDDLE: usize = 4;
const OUT: usize = 5;

type Matrix = [[f64; NODES]; NODES];

/// The network's conductance and capacitance matrices, and the currents that a volt on the
/// minus gate drives into each node. With `closed` the minus gate is `out`, as in the monitor,
/// and nothing drives it from outside.
fn system(
    network: &Network,
    compensation: f64,
    zero: f64,
    closed: bool,
) -> (Matrix, Matrix, [f64; NODES]) {
    let n = network;
    let mut g = [[0.0; NODES]; NODES];
    let mut c = [[0.0; NODES]; NODES];
    let mut drive = [0.0; NODES];
    let branch = |matrix: &mut Matrix, a: usize, b: Option<usize>, value: f64| {
        matrix[a][a] += value;
        if let Some(b) = b {
            matrix[b][b] += value;
            matrix[a][b] -= value;
            matrix[b][a] -= value;
        }
    };

    // Conductances and capacitances
    branch(&mut g, TAIL, None, n.gds_tail);
    branch(&mut c, TAIL, None, n.tail);
    branch(&mut g, MIRROR, Some(TAIL), n.gds_minus);
    branch(&mut g, FIRST, Some(TAIL), n.gds_plus);
    branch(&mut g, MIRROR, None, n.gm_mirror + n.gds_mirror);
    branch(&mut c, MIRROR, None, n.mirror);
    branch(&mut g, FIRST, None, n.gds_load);
    branch(&mut c, FIRST, None, n.first);
    branch(&mut g, COPY, None, n.gds_copy + n.gm_sense + n.gds_sense);
    branch(&mut c, COPY, None, n.copy);
    branch(&mut g, OUT, None, n.gds_output + n.gds_mirrored);
    branch(&mut c, OUT, None, n.out + LOAD);
    branch(&mut c, FIRST, Some(MIDDLE), compensation);
    branch(&mut g, MIDDLE, Some(OUT), 1.0 / zero);
    branch(&mut c, FIRST, Some(OUT), n.bridge);

    // Controlled sources, as currents leaving each drain node
    let mut source = |node: usize, control: usize, value: f64| g[node][control] += value;
    // minus input: i(mirror -> tail) = gm (v(minus) - v(tail))
    source(MIRROR, TAIL, -n.gm_minus);
    source(TAIL, TAIL, n.gm_minus);
    if closed {
        source(MIRROR, OUT, n.gm_minus);
        source(TAIL, OUT, -n.gm_minus);
    } else {
        drive[MIRROR] -= n.gm_minus;
        drive[TAIL] += n.gm_minus;
    }
    // plus input at ground: i(first -> tail) = -gm v(tail)
    source(FIRST, TAIL, -n.gm_plus);
    source(TAIL, TAIL, n.gm_plus);
    // load and copy on the mirror, output on first, mirrored device on copy
    source(FIRST, MIRROR, n.gm_mirror);
    source(COPY, MIRROR, n.gm_mirror);
    source(OUT, FIRST, n.gm_output);
    source(OUT, COPY, n.gm_mirrored);
    (g, c, drive)
}

/// Loop gain T = -v(out)/v(minus) at angular frequency w, with the loop broken at the gate of
/// the minus input, which draws no current, and plus at ground.
fn loop_gain_at(network: &Network, compensation: f64, zero: f64, w: f64) -> Complex {
    let (g, c, drive) = system(network, compensation, zero, false);
    let mut matrix = [[Complex(0.0, 0.0); NODES]; NODES];
    for row in 0..NODES {
        for column in 0..NODES {
            matrix[row][column] = Complex(g[row][column], w * c[row][column]);
        }
    }
    let right = drive.map(|value| Complex(value, 0.0));
    let values = solve(matrix, right, Complex(0.0, 0.0));
    Complex(-values[OUT].0, -values[OUT].1)
}

trait Field: Copy {
    fn sub(self, other: Self) -> Self;
    fn mul(self, other: Self) -> Self;
    fn div(self, other: Self) -> Self;
    fn size(self) -> f64;
}

impl Field for Complex {
    fn sub(self, other: Self) -> Self {
        Complex(self.0 - other.0, self.1 - other.1)
    }
    fn mul(self, other: Self) -> Self {
        Complex(
            self.0 * other.0 - self.1 * other.1,
            self.0 * other.1 + self.1 * other.0,
        )
    }
    fn div(self, other: Self) -> Self {
        let norm = other.0 * other.0 + other.1 * other.1;
        Complex(
            (self.0 * other.0 + self.1 * other.1) / norm,
            (self.1 * other.0 - self.0 * other.1) / norm,
        )
    }
    fn size(self) -> f64 {
        self.0.hypot(self.1)
    }
}

impl Field for f64 {
    fn sub(self, other: Self) -> Self {
        self - other
    }
    fn mul(self, other: Self) -> Self {
        self * other
    }
    fn div(self, other: Self) -> Self {
        self / other
    }
    fn size(self) -> f64 {
        self.abs()
    }
}

/// Gaussian elimination with partial pivoting.
fn solve<T: Field>(mut matrix: [[T; NODES]; NODES], mut right: [T; NODES], zero: T) -> [T; NODES] {
    let mut order: Vec<usize> = (0..NODES).collect();
    for column in 0..NODES {
        let pivot = (column..NODES)
            .max_by(|a, b| {
                matrix[order[*a]][column]
                    .size()
                    .total_cmp(&matrix[order[*b]][column].size())
            })
            .unwrap_or(column);
        order.swap(column, pivot);
        let row = order[column];
        for other in column + 1..NODES {
            let below = order[other];
            let factor = matrix[below][column].div(matrix[row][column]);
            for k in column..NODES {
                matrix[below][k] = matrix[below][k].sub(factor.mul(matrix[row][k]));
            }
            right[below] = right[below].sub(factor.mul(right[row]));
        }
    }
    let mut values = [zero; NODES];
    for column in (0..NODES).rev() {
        let row = order[column];
        let mut sum = right[row];
        for k in column + 1..NODES {
            sum = sum.sub(matrix[row][k].mul(values[k]));
        }
        values[column] = sum.div(matrix[row][column]);
    }
    values
}

/// Error left on `out` just before a pulse, after a train of pulses one sample period apart,
/// each drawing the bootstrap's charge from `out` within its width. The closed loop's network
/// is stepped by backward Euler, so the figure is the small-signal recovery without slewing.
pub fn recovery(point: &Point, compensation: f64, zero: f64) -> f64 {
    let (g, c, _) = system(&point.network, compensation, zero, true);
    let mut step = [[0.0; NODES]; NODES];
    for row in 0..NODES {
        for column in 0..NODES {
            step[row][column] = g[row][column] + c[row][column] / RECOVERY_STEP;
        }
    }
    let factors = Factors::new(step);
    let period = (SAMPLE_PERIOD / RECOVERY_STEP).round() as usize;
    let width = (PULSE_WIDTH / RECOVERY_STEP).round() as usize;
    let mut state = [0.0; NODES];
    for index in 0..RECOVERY_PULSES * period {
        let mut right = [0.0; NODES];
        for (row, value) in right.iter_mut().enumerate() {
            *value = (0..NODES)
                .map(|column| c[row][column] * state[column])
                .sum::<f64>()
                / RECOVERY_STEP;
        }
        if index % period < width {
            right[OUT] -= PULSE_CHARGE / PULSE_WIDTH;
        }
        state = factors.solve(right);
    }
    state[OUT]
}

/// LU factors of a real matrix with partial pivoting, for many right-hand sides.
struct Factors {
    lu: Matrix,
    order: [usize; NODES],
}

impl Factors {
    fn new(mut lu: Matrix) -> Factors {
        let mut order = [0; NODES];
        for (index, slot) in order.iter_mut().enumerate() {
            *slot = index;
        }
        for column in 0..NODES {
            let pivot = (column..NODES)
                .max_by(|a, b| lu[*a][column].abs().total_cmp(&lu[*b][column].abs()))
                .unwrap_or(column);
            lu.swap(column, pivot);
            order.swap(column, pivot);
            for row in column + 1..NODES {
                let factor = lu[row][column] / lu[column][column];
                lu[row][column] = factor;
                for k in column + 1..NODES {
                    lu[row][k] -= factor * lu[column][k];
                }
            }
        }
        Factors { lu, order }
    }

    fn solve(&self, right: [f64; NODES]) -> [f64; NODES] {
        let mut values = self.order.map(|row| right[row]);
        for row in 0..NODES {
            for k in 0..row {
                values[row] -= self.lu[row][k] * values[k];
            }
        }
        for row in (0..NODES).rev() {
            for k in row + 1..NODES {
                values[row] -= self.lu[row][k] * values[k];
            }
            values[row] /= self.lu[row][row];
        }
        values
    }
}

/// Second harmonic in dBc that an error bowing over the three levels gives on the bench's sine.
pub fn bow_hd2(errors: [f64; 3]) -> f64 {
    let bow = (errors[0] + errors[2]) / 2.0 - errors[1];
    20.0 * ((bow.abs() + 1e-15) / 2.0 / SINE_AMPLITUDE).log10()
}

pub fn loop_figures(point: &Point, compensation: f64, zero: f64) -> Loop {
    let gain = |f: f64| loop_gain_at(&point.network, compensation, zero, 2.0 * PI * f);
    let dc_gain = gain(0.01).size();

    // Unity crossing on a log grid, then by bisection
    let mut low = 1.0;
    let mut high = low;
    while high < 1e10 && gain(high).size() > 1.0 {
        low = high;
        high *= 1.25;
    }
    for _ in 0..30 {
        let middle = (low * high).sqrt();
        if gain(middle).size() > 1.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let crossing = (low * high).sqrt();

    // Phase, unwrapped from low frequency up to the crossing
    let mut phase = 0.0;
    let mut previous = gain(0.01);
    let mut f = 0.01;
    while f < crossing {
        f = (f * 1.3).min(crossing);
        let next = gain(f);
        let step = next.div(previous);
        phase += step.1.atan2(step.0);
        previous = next;
    }
    let phase_margin = 180.0 + phase.to_degrees();

    Loop {
        gbw: crossing,
        phase_margin,
        dc_gain,
        slew: loop_slew(point, compensation),
        recovery: f64::NAN,
    }
}

/// The first stage slews the Miller capacitor, and the output's source lifts the load with the
/// copied tail current.
pub fn loop_slew(point: &Point, compensation: f64) -> f64 {
    let units = point.output_current / (point.tail_current / 2.0);
    (point.tail_current / compensation).min(units * point.tail_current / (LOAD + compensation))
}

/// Static THD of the bench's sine through the follower's error: the imbalance and the finite
/// loop gain at 64 points of one period, harmonics 2 to 9.
pub fn static_thd(conditions: &Conditions, choice: &Choice) -> Result<f64, Error> {
    let count = 64;
    let mut curve = Vec::with_capacity(count);
    for index in 0..count {
        let phase = 2.0 * PI * index as f64 / count as f64;
        let level = SINE_CENTRE + SINE_AMPLITUDE * phase.sin();
        let point = conditions.point(choice, level)?;
        curve.push((
            phase,
            level + point.systematic - level / (1.0 + point.loop_gain()),
        ));
    }
    Ok(thd_of(&curve))
}

/// THD in dBc of one period sampled at equal phases.
pub fn thd_of(curve: &[(f64, f64)]) -> f64 {
    let harmonic = |order: f64| {
        let n = curve.len() as f64;
        let (mut a, mut b) = (0.0, 0.0);
        for (phase, value) in curve {
            a += value * (order * phase).sin();
            b += value * (order * phase).cos();
        }
        (2.0 * a / n).powi(2) + (2.0 * b / n).powi(2)
    };
    let distortion: f64 = (2..10).map(|order| harmonic(order as f64)).sum();
    10.0 * (distortion / harmonic(1.0)).log10()
}

fn widths() -> impl Iterator<Item = f64> {
    (1..=(WIDEST / WIDTH_STEP).round() as i64).map(|step| step as f64 * WIDTH_STEP)
}

/// A sized buffer with what set each size.
pub struct Design {
    pub gbw_target: f64,
    pub choice: Choice,
    pub reasons: Vec<(String, String)>,
    pub corners: Vec<CornerFigures>,
    pub offset_sigma: f64,
}

/// The figures of one corner: both ends and the middle of the range, and the static THD.
pub struct CornerFigures {
    pub corner: String,
    pub points: Vec<(Point, Loop)>,
    pub static_thd: f64,
}

impl CornerFigures {
    fn at(&self, level: f64) -> &(Point, Loop) {
        self.points
            .iter()
            .find(|(point, _)| lut::same_point(point.level, level))
            .expect("the figures hold every level of LEVELS")
    }

    /// The loop's gain-bandwidth at the ends of the range, the greater over the lesser.
    pub fn loop_ratio(&self) -> f64 {
        ratio(self.at(RANGE.0).1.gbw, self.at(RANGE.1).1.gbw)
    }

    /// Second harmonic of the recovery's error over the three levels.
    pub fn recovery_hd2(&self) -> f64 {
        bow_hd2(LEVELS.map(|level| self.at(level).1.recovery))
    }
}

/// The greater of two positive values over the lesser.
pub fn ratio(a: f64, b: f64) -> f64 {
    a.max(b) / a.min(b)
}

/// `pair_sigma` gives the gate-voltage sigma of a matched pair.
pub fn design(conditions: &[Conditions], pair_sigma: &PairSigma<'_>) -> Result<Design, Error> {
    let typical = conditions
        .iter()
        .find(|c| c.corner.name == "tt")
        .ok_or_else(|| Error::Input("the monitor's corners have no tt".to_string()))?;
    let gbw_target = settling_bandwidth();
    let mut reasons = Vec::new();
    let mut choice = Choice {
        pair_width: WIDEST,
        pair_units: PAIR_UNITS[0],
        mirror_width: 2e-6,
        source_width: 2e-6,
        output_units: 10,
        compensation: 20e-6,
        zero: 20e-6,
    };

    // Pair: of the fingers and units whose gain at the top of the range stays within the aim of
    // the bottom's at every corner, the one with the least input capacitance. Fewer units win
    // within 2 %, since each unit is a column of the row.
    let mut best: Option<(f64, u32, f64, f64)> = None;
    for units in PAIR_UNITS {
        for width in widths() {
            choice.pair_width = width;
            choice.pair_units = units;
            let mut worst_ratio: f64 = 0.0;
            let mut input: f64 = 0.0;
            for c in conditions {
                let low = c.point(&choice, RANGE.0)?;
                let high = c.point(&choice, RANGE.1)?;
                worst_ratio = worst_ratio.max(ratio(low.gm_pair, high.gm_pair));
                for level in LEVELS {
                    input = input.max(c.point(&choice, level)?.input_capacitance);
                }
            }
            if worst_ratio <= LOOP_RATIO_AIM
                && input <= INPUT_BUDGET
                && best.is_none_or(|(.., least)| input < least / 1.02)
            {
                best = Some((width, units, worst_ratio, input));
            }
        }
    }
    let (pair_width, pair_units, pair_ratio, input) = best.ok_or_else(|| {
        Error::Input(format!(
            "no pair within the {:.0} fF input budget keeps its gain within {LOOP_RATIO_AIM} \
             over the range",
            INPUT_BUDGET * 1e15
        ))
    })?;
    choice.pair_width = pair_width;
    choice.pair_units = pair_units;
    reasons.push((
        "pair".to_string(),
        format!(
            "least input capacitance of the fingers and units whose gm at {} V stays within \
             {LOOP_RATIO_AIM} of its gm at {} V: {:.1} fF at plus and {pair_ratio:.2} at the \
             worst corner",
            RANGE.1,
            RANGE.0,
            input * 1e15
        ),
    ));

    // Source: the narrowest that stays out of triode at the top of the range
    let mut found = None;
    for width in widths() {
        let mut worst: f64 = 1.0;
        for c in conditions {
            let source = Part::one(width, SOURCE_LENGTH);
            let gate = diode(&c.pmos, source, BIAS_CURRENT / 2.0)?;
            let vdd = c.corner.vdd;
            let high = device(&c.pmos, source, gate, vdd - RANGE.1, 0.0)?.id;
            let middle = device(&c.pmos, source, gate, vdd - SINE_CENTRE, 0.0)?.id;
            worst = worst.min(high / middle);
        }
        if worst >= SOURCE_SATURATION {
            found = Some((width, worst));
            break;
        }
    }
    let (source_width, share) = found.ok_or_else(|| {
        Error::Input(format!(
            "no source keeps {SOURCE_SATURATION} of its current at {} V",
            RANGE.1
        ))
    })?;
    choice.source_width = source_width;
    reasons.push((
        "source".to_string(),
        format!(
            "narrowest that keeps {:.0} % of its current at {} V: {:.1} % at the worst corner",
            SOURCE_SATURATION * 100.0,
            RANGE.1,
            share * 100.0
        ),
    ));

    // Mirror widths that leave the pair its headroom at the bottom of the range
    let mut mirrors = Vec::new();
    for width in widths().filter(|width| *width <= WIDEST_MIRROR) {
        choice.mirror_width = width;
        let least = smallest(
            conditions
                .iter()
                .map(|c| c.point(&choice, RANGE.0).map(|point| point.pair_vds))
                .collect::<Result<Vec<f64>, Error>>()?,
        );
        if least >= PAIR_HEADROOM {
            mirrors.push((width, least));
        }
    }
    if mirrors.is_empty() {
        return Err(Error::Input(format!(
            "no mirror up to {:.0} um leaves the pair {:.0} mV at {} V",
            micrometres(WIDEST_MIRROR),
            PAIR_HEADROOM * 1e3,
            RANGE.0
        )));
    }

    // Output: the fewest units, so the least current, that meet the aims with some mirror,
    // the Miller capacitor for the target at tt and the zero for the best margin
    let mut settled = None;
    'units: for units in 2..=MOST_OUTPUT_UNITS {
        choice.output_units = units;
        for &(mirror_width, headroom) in &mirrors {
            choice.mirror_width = mirror_width;
            if offset_sigma(typical, &choice, pair_sigma)? > OFFSET_SIGMA_AIM {
                continue;
            }
            let mut points = Vec::new();
            for c in conditions {
                for level in LEVELS {
                    points.push((c, c.point(&choice, level)?));
                }
            }
            let middle = typical.point(&choice, SINE_CENTRE)?;
            choice.compensation = mim_side(typical, middle.gm_pair / (2.0 * PI * gbw_target));
            if least_slew(&points, &choice) < SLEW_AIM {
                continue;
            }

            // The zero for the best margin, then the Miller capacitor scaled onto the target.
            // The margin is checked again with the last capacitor, which the scaling moved.
            for _ in 0..3 {
                choice.zero = best_length(
                    (1..=ZERO_STEPS).map(|step| step as f64 * ZERO_STEP),
                    |zero| worst_margin(&points, &choice, zero),
                );
                let cc = typical.compensation_capacitance(choice.compensation);
                let gbw = loop_figures(&middle, cc, typical.zero_resistance(choice.zero)).gbw;
                choice.compensation = mim_side(typical, cc * gbw / gbw_target);
            }
            if worst_margin(&points, &choice, choice.zero) < PHASE_MARGIN_AIM
                || least_slew(&points, &choice) < SLEW_AIM
            {
                continue;
            }
            // The recovery first, as the static THD takes four times as many points
            let mut met = true;
            for c in conditions {
                if recovery_hd2(c, &choice)? > RECOVERY_HD2_AIM {
                    met = false;
                    break;
                }
            }
            for c in conditions.iter().filter(|_| met) {
                if static_thd(c, &choice)? > STATIC_THD_AIM {
                    met = false;
                    break;
                }
            }
            if met {
                settled = Some(headroom);
                break 'units;
            }
        }
    }
    let headroom = settled.ok_or_else(|| {
        Error::Input(format!(
            "no output up to {MOST_OUTPUT_UNITS} units meets a {PHASE_MARGIN_AIM} degree margin, {} V/us, \
             {STATIC_THD_AIM} dBc and a recovery of {RECOVERY_HD2_AIM} dBc with a mirror whose \
             offset sigma is within {:.2} mV",
            SLEW_AIM / 1e6,
            OFFSET_SIGMA_AIM * 1e3
        ))
    })?;
    reasons.push((
        "mirror".to_string(),
        format!(
            "narrowest of those that leave the pair {:.0} mV at {} V ({:.0} mV at the worst corner) \
             and the offset sigma within {:.2} mV, with which the fewest output units meet the \
             margin",
            PAIR_HEADROOM * 1e3,
            RANGE.0,
            headroom * 1e3,
            OFFSET_SIGMA_AIM * 1e3
        ),
    ));
    reasons.push((
        "compensation".to_string(),
        format!(
            "gain-bandwidth of {:.2} MHz at tt and 0.45 V",
            gbw_target / 1e6
        ),
    ));
    reasons.push((
        "zero".to_string(),
        "the length that gives the best phase margin at the worst corner and level".to_string(),
    ));

    // Figures at every corner
    let mut corners = Vec::new();
    for c in conditions {
        let cc = c.compensation_capacitance(choice.compensation);
        let rz = c.zero_resistance(choice.zero);
        let mut points = Vec::new();
        for level in LEVELS {
            let point = c.point(&choice, level)?;
            let figures = Loop {
                recovery: recovery(&point, cc, rz),
                ..loop_figures(&point, cc, rz)
            };
            points.push((point, figures));
        }
        corners.push(CornerFigures {
            corner: c.corner.name.clone(),
            points,
            static_thd: static_thd(c, &choice)?,
        });
    }

    // The output's reason, from the figures of the final sizes
    let margin = smallest(corners.iter().flat_map(|corner| {
        corner
            .points
            .iter()
            .map(|(_, figures)| figures.phase_margin)
    }));
    let slew = smallest(corners.iter().map(|corner| corner.at(SINE_CENTRE).1.slew));
    let thd = largest(corners.iter().map(|corner| corner.static_thd));
    let recovery = largest(corners.iter().map(CornerFigures::recovery_hd2));
    reasons.push((
        "sink".to_string(),
        format!(
            "fewest units for {PHASE_MARGIN_AIM:.0} degrees at every corner and level, {:.1} V/us \
             at 0.45 V, {STATIC_THD_AIM:.0} dBc static THD and {RECOVERY_HD2_AIM:.0} dBc of \
             recovery at every corner: {margin:.1} degrees, {:.2} V/us, {thd:.1} dBc and \
             {recovery:.1} dBc at the worst",
            SLEW_AIM / 1e6,
            slew / 1e6
        ),
    ));
    Ok(Design {
        gbw_target,
        choice,
        reasons,
        corners,
        offset_sigma: f64::NAN,
    })
}

/// Second harmonic of the recovery's error at one corner.
fn recovery_hd2(conditions: &Conditions, choice: &Choice) -> Result<f64, Error> {
    let cc = conditions.compensation_capacitance(choice.compensation);
    let rz = conditions.zero_resistance(choice.zero);
    let mut errors = [0.0; 3];
    for (error, level) in errors.iter_mut().zip(LEVELS) {
        *error = recovery(&conditions.point(choice, level)?, cc, rz);
    }
    Ok(bow_hd2(errors))
}

/// Least slew rate at 0.45 V over the corners' points.
fn least_slew(points: &[(&Conditions, Point)], choice: &Choice) -> f64 {
    smallest(
        points
            .iter()
            .filter(|(_, point)| lut::same_point(point.level, SINE_CENTRE))
            .map(|(c, point)| loop_slew(point, c.compensation_capacitance(choice.compensation))),
    )
}

/// Least phase margin over the corners' points with a nulling resistor of length `zero`.
fn worst_margin(points: &[(&Conditions, Point)], choice: &Choice, zero: f64) -> f64 {
    smallest(points.iter().map(|(c, point)| {
        let cc = c.compensation_capacitance(choice.compensation);
        loop_figures(point, cc, c.zero_resistance(zero)).phase_margin
    }))
}

/// The length of the greatest margin, the first of equal ones.
pub fn best_length(lengths: impl IntoIterator<Item = f64>, margin: impl Fn(f64) -> f64) -> f64 {
    let mut best = (f64::NAN, f64::NEG_INFINITY);
    for length in lengths {
        let value = margin(length);
        if value > best.1 {
            best = (length, value);
        }
    }
    best.0
}

/// The gate-voltage sigma of a matched pair of a device at a width, length and gm/ID.
pub type PairSigma<'a> = dyn Fn(Device, f64, f64, f64) -> Result<f64, Error> + 'a;

/// Input-referred offset sigma at tt and 0.45 V: the pmos pair, and the nmos mirror through
/// gm3/gm1.
pub fn offset_sigma(
    typical: &Conditions,
    choice: &Choice,
    pair_sigma: &PairSigma<'_>,
) -> Result<f64, Error> {
    let point = typical.point(choice, SINE_CENTRE)?;
    let pair = pair_sigma(
        Device::Pmos,
        choice.pair_width * f64::from(choice.pair_units),
        PAIR_LENGTH,
        point.gm_id_pair,
    )?;
    let mirror_gm_id = point.gm_mirror / (point.tail_current / 2.0);
    let mirror = pair_sigma(
        Device::Nmos,
        choice.mirror_width,
        MIRROR_LENGTH,
        mirror_gm_id,
    )? * point.gm_mirror
        / point.gm_pair;
    Ok((pair * pair + mirror * mirror).sqrt())
}

/// The MIM side, down to the 10 nm grid, for a capacitance.
fn mim_side(conditions: &Conditions, capacitance: f64) -> f64 {
    let mut side = 1.14e-6;
    while conditions.compensation_capacitance(side) < capacitance {
        side += 0.01e-6;
    }
    side
}

fn length(metres: f64) -> Length {
    Length((metres * 1e9 / 10.0).round() as i64 * 10)
}

pub fn sizes(choice: &Choice) -> RoleSizes {
    let parts = choice.parts();
    let mos = |model, part: Part| Sized {
        model,
        width: length(part.finger),
        length: length(part.length),
        fingers: 1,
        units: part.units,
    };
    let mim = Sized {
        model: Model::CapCmim,
        width: length(choice.compensation),
        length: length(choice.compensation),
        fingers: 1,
        units: 1,
    };
    let zero = Sized {
        model: Model::Rppd,
        width: length(RESISTOR_WIDTH),
        length: length(choice.zero),
        fingers: 1,
        units: 1,
    };
    RoleSizes {
        devices: vec![
            ("bias".to_string(), mos(Model::LvNmos, parts.bias)),
            ("tail".to_string(), mos(Model::LvPmos, parts.tail)),
            ("pair".to_string(), mos(Model::LvPmos, parts.pair)),
            ("mirror".to_string(), mos(Model::LvNmos, parts.mirror)),
            ("sink".to_string(), mos(Model::LvNmos, parts.sink)),
            ("source".to_string(), mos(Model::LvPmos, parts.source)),
            ("compensation".to_string(), mim),
            ("zero".to_string(), zero),
        ],
    }
}

/// The choice that a sizes file holds.
pub fn choice_of(sizes: &RoleSizes) -> Result<Choice, Error> {
    let metres = |length: Length| length.um() * 1e-6;
    let pair = sizes.get("pair")?;
    Ok(Choice {
        pair_width: metres(pair.width),
        pair_units: pair.units,
        mirror_width: metres(sizes.get("mirror")?.width),
        source_width: metres(sizes.get("source")?.width),
        output_units: sizes.get("sink")?.units,
        compensation: metres(sizes.get("compensation")?.width),
        zero: metres(sizes.get("zero")?.length),
    })
}

pub fn load(build: &Path, tables: &Path) -> Result<Vec<Conditions>, Error> {
    let mut conditions = Vec::new();
    for corner in monitor::corners()? {
        let (nmos, pmos) = mos_tables(tables, &corner)?;
        let mim = mim(
            &corner,
            &build.join("sizing").join(format!("mim.{}", corner.name)),
        )?;
        let sheet = sheet_resistance(&corner)?;
        conditions.push(Conditions {
            corner,
            nmos,
            pmos,
            mim,
            sheet,
        });
    }
    Ok(conditions)
}

/// Predicted figures, CORNER.NAME = value, for the agreement check and the switch sizing.
pub fn figures_text(design: &Design) -> String {
    let mut text = String::from(
        "# Generated by sarprobe size buffer: predicted figures, CORNER.NAME = value\n",
    );
    let mut line = |name: String, value: f64| {
        let _ = writeln!(text, "{name} = {}", significant(value));
    };
    line("gbw_target_mhz".to_string(), design.gbw_target / 1e6);
    line("tt.offset_sigma_mv".to_string(), design.offset_sigma * 1e3);
    let mut input: f64 = 0.0;
    for figures in &design.corners {
        let name = &figures.corner;
        line(format!("{name}.static_thd_dbc"), figures.static_thd);
        for (point, loop_) in &figures.points {
            let mv = (point.level * 1000.0).round() as i64;
            line(format!("{name}.gbw_mhz_{mv}mv"), loop_.gbw / 1e6);
            line(
                format!("{name}.phase_margin_deg_{mv}mv"),
                loop_.phase_margin,
            );
            line(
                format!("{name}.dc_loop_gain_db_{mv}mv"),
                20.0 * point.loop_gain().log10(),
            );
            line(format!("{name}.tail_vds_mv_{mv}mv"), point.tail_vds * 1e3);
            line(
                format!("{name}.tail_current_ua_{mv}mv"),
                point.tail_current * 1e6,
            );
            line(format!("{name}.slew_v_per_us_{mv}mv"), loop_.slew / 1e6);
            line(
                format!("{name}.recovery_error_mv_{mv}mv"),
                loop_.recovery * 1e3,
            );
            line(
                format!("{name}.input_capacitance_ff_{mv}mv"),
                point.input_capacitance * 1e15,
            );
            line(
                format!("{name}.pulse_capacitance_ff_{mv}mv"),
                point.pulse_capacitance * 1e15,
            );
            input = input.max(point.input_capacitance);
        }
        let middle = figures.at(SINE_CENTRE);
        line(format!("{name}.gbw_mhz"), middle.1.gbw / 1e6);
        line(format!("{name}.loop_ratio"), figures.loop_ratio());
        line(format!("{name}.recovery_hd2_dbc"), figures.recovery_hd2());
        line(
            format!("{name}.supply_current_ua"),
            middle.0.supply_current * 1e6,
        );
    }
    line("input_capacitance_ff".to_string(), input * 1e15);
    text
}

pub fn report(design: &Design) -> String {
    let choice = &design.choice;
    let mut text = String::from("# Buffer sizing\n\n");
    let _ = writeln!(
        text,
        "Gain-bandwidth target {:.2} MHz: a step of the reconstructed sine at 256 points a period \
         settles to the static curve's bow within one 100 ns sample period.\n",
        design.gbw_target / 1e6
    );
    text += "| Role | Size | Set by |\n|---|---|---|\n";
    let sizes = sizes(choice);
    for (role, sized) in &sizes.devices {
        let reason = design
            .reasons
            .iter()
            .find(|(name, _)| name == role)
            .map(|(_, reason)| reason.as_str())
            .unwrap_or("fixed");
        let _ = writeln!(
            text,
            "| {role} | {} w={} l={}{} | {reason} |",
            sized.model.spice_name(),
            sized.width,
            sized.length,
            if matches!(sized.model, Model::LvNmos | Model::LvPmos) {
                format!(" ng={} units={}", sized.fingers, sized.units)
            } else {
                String::new()
            }
        );
    }
    text += "\n## Fingers\n\n";
    text += "Every MOS role is drawn as units of one finger, and each finger is predicted at its own \
             width from the tables. The rows of the layout take one finger a device, so a role that \
             needs more than one finger repeats its unit instead.\n\n";
    text += "| Role | Finger (um) | Units | Why |\n|---|---|---|---|\n";
    let parts = choice.parts();
    for (role, part, why) in [
        (
            "bias, fold",
            parts.bias,
            "one long finger each, fixed, so that the fold copies the bias",
        ),
        (
            "tail, pmos diode",
            parts.tail,
            "fixed, wide for weak inversion, so that the tail saturates in a few thermal voltages",
        ),
        (
            "pair",
            parts.pair,
            "units a side, interleaved with dummies at both ends for a common centroid",
        ),
        (
            "mirror",
            parts.mirror,
            "one finger, the unit of the output's sink",
        ),
        (
            "sink",
            parts.sink,
            "units of the mirror's finger, so that the second stage carries a fixed multiple of the first stage's current",
        ),
        (
            "source",
            parts.source,
            "units of the sense diode's finger, as many as the sink's",
        ),
    ] {
        let _ = writeln!(
            text,
            "| {role} | {:.2} | {} | {why} |",
            micrometres(part.finger),
            part.units
        );
    }
    text += "\n## Both ends of the range (design review R3)\n\n";
    text += "The recovery is the error left on `out` just before each pulse of a train that draws \
             201 fC a pulse, the largest draw of design review R14.\n\n";
    text += "| Corner | Input (V) | Tail VDS (mV) | Tail current (uA) | Loop gain (dB) | GBW (MHz) | Phase margin (deg) | Slew (V/us) | Recovery (mV) |\n|---|---|---|---|---|---|---|---|---|\n";
    for figures in &design.corners {
        for (point, loop_) in &figures.points {
            let _ = writeln!(
                text,
                "| {} | {:.2} | {:.0} | {:.2} | {:.1} | {:.2} | {:.1} | {:.2} | {:.3} |",
                figures.corner,
                point.level,
                point.tail_vds * 1e3,
                point.tail_current * 1e6,
                20.0 * point.loop_gain().log10(),
                loop_.gbw / 1e6,
                loop_.phase_margin,
                loop_.slew / 1e6,
                loop_.recovery * 1e3
            );
        }
    }
    let _ = writeln!(
        text,
        "\n## Goals over the range\n\nThe tail keeps at least {:.0} mV at {} V, the loop stays \
         within a factor of {LOOP_RATIO_GOAL} between the ends of the range, and the recovery's \
         second harmonic is at most {RECOVERY_HD2_GOAL:.0} dBc.\n",
        TAIL_HEADROOM_GOAL * 1e3,
        RANGE.0
    );
    text += "| Corner | Tail VDS at 0.25 V (mV) | Loop ratio | Recovery HD2 (dBc) | Met |\n|---|---|---|---|---|\n";
    for figures in &design.corners {
        let tail = figures.at(RANGE.0).0.tail_vds;
        let met = tail >= TAIL_HEADROOM_GOAL
            && figures.loop_ratio() <= LOOP_RATIO_GOAL
            && figures.recovery_hd2() <= RECOVERY_HD2_GOAL;
        let _ = writeln!(
            text,
            "| {} | {:.0} | {:.2} | {:.1} | {} |",
            figures.corner,
            tail * 1e3,
            figures.loop_ratio(),
            figures.recovery_hd2(),
            if met { "yes" } else { "no" }
        );
    }
    text += "\n## Predicted figures\n\nThe input capacitance is the one that `hold` sees once the \
             tail has followed, which the switch sizing takes, and the pulse's is the one within a \
             pulse, before the tail moves.\n\n| Corner | Static THD (dBc) | Input capacitance at 0.45 V (fF) | Within a pulse (fF) | Supply (uA) |\n|---|---|---|---|---|\n";
    for figures in &design.corners {
        let middle = figures.at(SINE_CENTRE).0;
        let _ = writeln!(
            text,
            "| {} | {:.1} | {:.1} | {:.1} | {:.1} |",
            figures.corner,
            figures.static_thd,
            middle.input_capacitance * 1e15,
            middle.pulse_capacitance * 1e15,
            middle.supply_current * 1e6
        );
    }
    let _ = writeln!(
        text,
        "\nOffset sigma at tt: {:.3} mV.",
        design.offset_sigma * 1e3
    );
    text
}

pub fn size(build: &Path, tables: &Path) -> Result<PathBuf, Error> {
    let folder = build.join("sizing");
    fs::create_dir_all(&folder)?;
    let conditions = load(build, tables)?;
    let mismatch = Mismatch::read(&mismatch::path(tables))?;
    let pair_sigma = |device, width, length, gm_id| {
        Ok(mismatch.device(device)?.offset_sigma(width, length, gm_id))
    };
    let mut design = design(&conditions, &pair_sigma)?;
    let typical = conditions
        .iter()
        .find(|c| c.corner.name == "tt")
        .ok_or_else(|| Error::Input("the monitor's corners have no tt".to_string()))?;
    design.offset_sigma = offset_sigma(typical, &design.choice, &pair_sigma)?;
    fs::write(
        sizes_file(build, "buffer"),
        sizes(&design.choice).format(HEADING),
    )?;
    fs::write(buffer_figures_file(build), figures_text(&design))?;
    let path = folder.join("buffer.md");
    fs::write(&path, report(&design))?;
    Ok(path)
}
