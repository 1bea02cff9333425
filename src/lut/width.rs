//! The correction of a MOS table to other finger widths.
//!
//! A finger's current per micrometre changes with its width, and differently in weak and strong
//! inversion, at each length, body bias and drain voltage. The correction holds, for each finger
//! width, the ratio of every value to the reference finger's scaled to that width, and the shift
//! of the threshold. Its grid shares VSB and VDS with the reference table, takes the lengths that
//! the cells draw, and is coarser along VGS in strong inversion, where the ratio changes slowly.

use super::mos::{self, Table, VTH};
use super::{Device, Header, row_numbers, same_point, stencil};

/// The word in the file's name, `DEVICE.CORNER.width.lut`.
pub const NAME: &str = "width";

/// Finger widths besides the reference width, dense at the narrow end where the threshold moves
/// most with width.
pub const WIDTHS: [f64; 7] = [0.15e-6, 0.2e-6, 0.3e-6, 0.5e-6, 2e-6, 4e-6, 10e-6];

/// The lengths that the cells draw, with 0.18 and 0.35 um for the roll-off between them.
pub const LENGTHS: [f64; 6] = [0.13e-6, 0.18e-6, 0.35e-6, 1e-6, 2e-6, 4e-6];

/// Gate bias: the reference table's points below zero, for the capacitances, 66 mV steps to
/// 0.66 V and wider steps above, where the ratio changes slowly.
pub fn vgs_axis(device: Device) -> Vec<f64> {
    let below = mos::vgs_axis(device).into_iter().filter(|&vgs| vgs < 0.0);
    let steps = (0..=10).map(|step| mos::round_volts(step as f64 * mos::VGS_STEP));
    below
        .chain(steps)
        .chain([0.792, 0.99, 1.188, 1.32])
        .collect()
}

/// The columns of a row, in the reference table's order without the threshold.
const COLUMNS: [usize; 8] = [0, 1, 2, 3, 5, 6, 7, 8];
const COLUMN_NAMES: &str = "id gm gds gmb cgg cgs cgd cdd";

/// Rows hold 1000 (ratio - 1) rounded, and block lines the threshold shift in mV.
const PER_MILLE: f64 = 1000.0;
const MILLIVOLT: f64 = 1e-3;

/// A ratio is only taken where both values are at least this large a share of the reference
/// finger's largest value in the column at that length, VSB and VDS. Below it a value is
/// leakage or a sign change and the ratio is one.
const FLOOR: f64 = 1e-9;

#[derive(Clone, Debug)]
pub struct Correction {
    pub header: Header,
    /// The reference width among the tabulated widths, in rising order
    pub widths: Vec<f64>,
    pub lengths: Vec<f64>,
    pub vsb: Vec<f64>,
    pub vds: Vec<f64>,
    pub vgs: Vec<f64>,
    /// Threshold shift in volts by width, length, VSB and VDS
    shift: Vec<f64>,
    /// Ratios by width, length, VSB, VDS and VGS
    ratio: Vec<[f64; 8]>,
}

/// The measured values of one finger width on the correction's grid, by length, VSB, VDS and
/// VGS, as the sweep reads them.
pub struct Measured {
    pub width: f64,
    pub values: Vec<[f64; 9]>,
}

impl Correction {
    fn block(&self, w: usize, l: usize, b: usize, d: usize) -> usize {
        ((w * self.lengths.len() + l) * self.vsb.len() + b) * self.vds.len() + d
    }

    /// Builds the correction from the reference table and the measured fingers, whose grid is
    /// the correction's for the reference table's device.
    pub fn build(
        reference: &Table,
        header: Header,
        measured: &[Measured],
    ) -> Result<Correction, String> {
        let device = reference.device;
        let lengths = LENGTHS.to_vec();
        let vgs = vgs_axis(device);
        let (vsb, vds) = (reference.vsb.clone(), reference.vds.clone());
        let place = |axis: &[f64], value: f64, name: &str| {
            axis.iter()
                .position(|&node| same_point(node, value))
                .ok_or_else(|| format!("the reference table has no {name} = {value}"))
        };
        let length_at: Vec<usize> = lengths
            .iter()
            .map(|&l| place(&reference.lengths, l, "l"))
            .collect::<Result<_, _>>()?;
        let vgs_at: Vec<usize> = vgs
            .iter()
            .map(|&v| place(&reference.vgs, v, "vgs"))
            .collect::<Result<_, _>>()?;
        let zero_vds = vds.iter().position(|&v| v == 0.0);

        let mut widths: Vec<f64> = measured.iter().map(|finger| finger.width).collect();
        widths.push(reference.width);
        widths.sort_by(f64::total_cmp);
        let per_width = lengths.len() * vsb.len() * vds.len();
        let mut shift = Vec::with_capacity(widths.len() * per_width);
        let mut ratio = Vec::with_capacity(widths.len() * per_width * vgs.len());
        for &width in &widths {
            let finger = measured.iter().find(|finger| finger.width == width);
            if let Some(finger) = finger
                && finger.values.len() != per_width * vgs.len()
            {
                return Err(format!(
                    "the finger of {width:e} m has {} points where the grid needs {}",
                    finger.values.len(),
                    per_width * vgs.len()
                ));
            }
            let scale = width / reference.width;
            for (l, &reference_l) in length_at.iter().enumerate() {
                for b in 0..vsb.len() {
                    for d in 0..vds.len() {
                        let Some(finger) = finger else {
                            shift.push(0.0);
                            ratio.extend(std::iter::repeat_n([1.0; 8], vgs.len()));
                            continue;
                        };
                        let at = |g: usize| ((l * vsb.len() + b) * vds.len() + d) * vgs.len() + g;
                        let base = |g: usize| reference.grid(reference_l, b, d, vgs_at[g]);
                        shift.push(finger.values[at(0)][VTH] - base(0)[VTH]);
                        let largest: [f64; 9] = std::array::from_fn(|column| {
                            (0..vgs.len())
                                .map(|g| base(g)[column].abs())
                                .fold(0.0, f64::max)
                        });
                        for g in 0..vgs.len() {
                            let (own, base) = (finger.values[at(g)], base(g));
                            let one = |column: usize| {
                                let floor = FLOOR * largest[column] * scale;
                                let (own, scaled) = (own[column], base[column] * scale);
                                if own > floor && scaled > floor {
                                    own / scaled
                                } else {
                                    1.0
                                }
                            };
                            let mut row: [f64; 8] = std::array::from_fn(|k| one(COLUMNS[k]));
                            // At VDS = 0 the current and gm vanish; their ratio is that of gds.
                            if Some(d) == zero_vds {
                                row[0] = row[2];
                                row[1] = row[2];
                            }
                            ratio.push(row);
                        }
                    }
                }
            }
        }
        Ok(Correction {
            header,
            widths,
            lengths,
            vsb,
            vds,
            vgs,
            shift,
            ratio,
        })
    }

    /// Reads the correction of a reference table, whose VSB and VDS axes it must share.
    pub fn parse(text: &str, reference: &Table) -> Result<Correction, String> {
        let (header, rows) = super::split(text, reference.device)?;
        for key in ["corner", "section"] {
            let (own, theirs) = (header.get(key)?, reference.header.get(key)?);
            if own != theirs {
                return Err(format!(
                    "the {key} line reads '{own}' where the reference table's reads '{theirs}'"
                ));
            }
        }
        let named = header
            .get("reference")?
            .parse::<f64>()
            .map_err(|_| "the reference line holds no width".to_string())?;
        if !same_point(named, reference.width) {
            return Err(format!(
                "the reference width is {named:e} m where the reference table's is {:e} m",
                reference.width
            ));
        }
        let stored = header.numbers("w")?;
        if stored
            .iter()
            .any(|&width| width <= 0.0 || same_point(width, reference.width))
        {
            return Err(
                "the w line holds a width that is no positive width other than the reference"
                    .to_string(),
            );
        }
        let lengths = header.numbers("l")?;
        let (vsb, vds, vgs) = (
            header.numbers("vsb")?,
            header.numbers("vds")?,
            header.numbers("vgs")?,
        );
        let same_axis = |own: &[f64], theirs: &[f64]| {
            own.len() == theirs.len() && own.iter().zip(theirs).all(|(a, b)| same_point(*a, *b))
        };
        if !same_axis(&vsb, &reference.vsb) {
            return Err("the vsb axis is not the reference table's".to_string());
        }
        if !same_axis(&vds, &reference.vds) {
            return Err("the vds axis is not the reference table's".to_string());
        }
        let inside = |axis: &[f64], within: &[f64]| {
            axis[0] >= within[0] - 1e-12 && axis[axis.len() - 1] <= within[within.len() - 1] + 1e-12
        };
        if !inside(&lengths, &reference.lengths) || !inside(&vgs, &reference.vgs) {
            return Err("the l or vgs axis reaches past the reference table's".to_string());
        }
        if header.get("columns")? != COLUMN_NAMES {
            return Err(format!("the columns line must read '{COLUMN_NAMES}'"));
        }

        let mut widths = stored.clone();
        widths.push(reference.width);
        widths.sort_by(f64::total_cmp);
        let mut correction = Correction {
            header,
            widths,
            lengths,
            vsb,
            vds,
            vgs,
            shift: Vec::new(),
            ratio: Vec::new(),
        };
        let blocks = correction.widths.len()
            * correction.lengths.len()
            * correction.vsb.len()
            * correction.vds.len();
        correction.shift = vec![0.0; blocks];
        correction.ratio = vec![[1.0; 8]; blocks * correction.vgs.len()];

        // Blocks run through the stored widths with VDS innermost, each followed by its VGS rows.
        let mut rows = rows.into_iter();
        for &width in &stored {
            let w = correction
                .widths
                .iter()
                .position(|&node| node == width)
                .ok_or("the widths do not rise")?;
            for l in 0..correction.lengths.len() {
                for b in 0..correction.vsb.len() {
                    for d in 0..correction.vds.len() {
                        let expected = [
                            width,
                            correction.lengths[l],
                            correction.vsb[b],
                            correction.vds[d],
                        ];
                        let (number, line) = rows.next().ok_or_else(|| {
                            format!("the data end before the block at {expected:?}")
                        })?;
                        let words = line.strip_prefix('@').ok_or_else(|| {
                            format!("line {number}: a block line starting with @ is expected")
                        })?;
                        let values = row_numbers(number, words, 5)?;
                        if !expected
                            .iter()
                            .zip(&values)
                            .all(|(a, b)| same_point(*a, *b))
                        {
                            return Err(format!(
                                "line {number}: the block {:?} is out of the grid's order",
                                &values[..4]
                            ));
                        }
                        let block = correction.block(w, l, b, d);
                        correction.shift[block] = values[4] * MILLIVOLT;
                        for g in 0..correction.vgs.len() {
                            let (number, line) = rows.next().ok_or_else(|| {
                                format!("the data end inside the block at line {number}")
                            })?;
                            let values = row_numbers(number, line, COLUMNS.len())?;
                            let row: [f64; 8] =
                                std::array::from_fn(|k| 1.0 + values[k] / PER_MILLE);
                            if row.iter().any(|ratio| *ratio <= 0.0) {
                                return Err(format!("line {number}: a ratio is not positive"));
                            }
                            correction.ratio[block * correction.vgs.len() + g] = row;
                        }
                    }
                }
            }
        }
        if let Some((number, _)) = rows.next() {
            return Err(format!("line {number}: more rows than the axes allow"));
        }
        Ok(correction)
    }

    pub fn format(&self, device: Device) -> String {
        let mut text = format!("{}\n", super::generated_line(device));
        text += &self.header.format();
        text += "data\n";
        let reference = self.reference_width();
        for (w, &width) in self.widths.iter().enumerate() {
            if Some(width) == reference {
                continue;
            }
            for (l, &length) in self.lengths.iter().enumerate() {
                for (b, &vsb) in self.vsb.iter().enumerate() {
                    for (d, &vds) in self.vds.iter().enumerate() {
                        let block = self.block(w, l, b, d);
                        text += &format!(
                            "@ {width:e} {length:e} {vsb} {vds} {:.1}\n",
                            self.shift[block] / MILLIVOLT
                        );
                        for g in 0..self.vgs.len() {
                            let words: Vec<String> = self.ratio[block * self.vgs.len() + g]
                                .iter()
                                .map(|ratio| {
                                    format!("{}", ((ratio - 1.0) * PER_MILLE).round() as i64)
                                })
                                .collect();
                            text += &words.join(" ");
                            text.push('\n');
                        }
                    }
                }
            }
        }
        text
    }

    /// The width that the header names as the reference.
    fn reference_width(&self) -> Option<f64> {
        self.header.get("reference").ok()?.parse::<f64>().ok()
    }

    /// Factors of a finger of a width and length, in metres, at every point of a reference grid
    /// of VSB, VDS and VGS, in the reference table's column order: the ratios, and the threshold
    /// shift in volts in the threshold's column.
    pub fn factors(
        &self,
        width: f64,
        length: f64,
        reference_vgs: &[f64],
    ) -> Result<Vec<[f64; 9]>, String> {
        if !(width > 0.0 && length > 0.0) {
            return Err(format!("w = {width} and l = {length} must be positive"));
        }
        // The stencil along an axis in logarithms, and its logarithmic nodes
        let place = |axis: &[f64], value: f64, what: &str, span: &str| {
            let logs: Vec<f64> = axis.iter().map(|node| node.ln()).collect();
            let start = stencil(&logs, value.ln(), what).map_err(|_| {
                format!(
                    "{what} = {value:e} m lies outside the {span}, {:e} to {:e} m",
                    axis[0],
                    axis[axis.len() - 1]
                )
            })?;
            Ok::<_, String>((start, logs))
        };
        let (sw, log_widths) = place(&self.widths, width, "w", "table's finger widths")?;
        let (sl, log_lengths) = place(&self.lengths, length, "l", "width data's lengths")?;
        let weights = |nodes: &[f64], x: f64| -> [f64; 4] {
            std::array::from_fn(|i| {
                (0..4)
                    .filter(|&j| j != i)
                    .map(|j| (x - nodes[j]) / (nodes[i] - nodes[j]))
                    .product()
            })
        };
        let width_weights = weights(&log_widths[sw..sw + 4], width.ln());
        let length_weights = weights(&log_lengths[sl..sl + 4], length.ln());
        let vgs_stencils: Vec<(usize, f64)> = reference_vgs
            .iter()
            .map(|&vgs| {
                let clamped = vgs.clamp(self.vgs[0], self.vgs[self.vgs.len() - 1]);
                Ok((stencil(&self.vgs, clamped, "vgs")?, clamped))
            })
            .collect::<Result<_, String>>()?;

        let mut factors = Vec::with_capacity(self.vsb.len() * self.vds.len() * reference_vgs.len());
        for b in 0..self.vsb.len() {
            for d in 0..self.vds.len() {
                // Over width and length at every VGS of the correction, then onto the reference VGS
                let mut shift = 0.0;
                let mut over_vgs = vec![[0.0; 8]; self.vgs.len()];
                for (i, wi) in width_weights.iter().enumerate() {
                    for (j, lj) in length_weights.iter().enumerate() {
                        let block = self.block(sw + i, sl + j, b, d);
                        let weight = wi * lj;
                        shift += weight * self.shift[block];
                        for (g, slot) in over_vgs.iter_mut().enumerate() {
                            let row = &self.ratio[block * self.vgs.len() + g];
                            for k in 0..8 {
                                slot[k] += weight * row[k];
                            }
                        }
                    }
                }
                // A monotone curve along VGS, since the nodes are uneven below zero and above
                // 0.66 V, where a cubic through them would swing.
                for &(sg, vgs) in &vgs_stencils {
                    let nodes = &self.vgs[sg..sg + 4];
                    let mut row = [0.0; 9];
                    for (k, &column) in COLUMNS.iter().enumerate() {
                        let values: [f64; 4] = std::array::from_fn(|g| over_vgs[sg + g][k]);
                        row[column] = mos::monotone(nodes, &values, vgs);
                    }
                    row[VTH] = shift;
                    factors.push(row);
                }
            }
        }
        Ok(factors)
    }
}
