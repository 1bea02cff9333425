//! Coherent FFT and THD of a record of held voltages from a bench. The record spans a whole
//! number of periods J, so the fundamental lies in bin J and each harmonic in a bin of its own
//! without a window. Coherence is checked first by a least-squares fit of the fundamental's
//! frequency, and a record that fails it gives no figures.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;

use crate::Error;

/// The highest harmonic that is measured; HD2 up to this one enter the THD.
pub const LAST_HARMONIC: usize = 9;

/// Largest offset of the fundamental from bin J that passes, as a share of the J/N bins that a
/// record one sample short of J periods gives.
pub const OFFSET_LIMIT: f64 = 0.25;

/// Power ratios are floored here, so that a clean record prints a number and not -inf.
pub const FLOOR_DB: f64 = -300.0;

/// Figures of a coherent record.
#[derive(Debug, Clone, PartialEq)]
pub struct Spectrum {
    /// Peak amplitude of the fundamental in volts.
    pub fundamental: f64,
    /// HD2 up to HD9 in dBc.
    pub harmonics: Vec<f64>,
    pub thd_dbc: f64,
    pub sfdr_db: f64,
}

impl Spectrum {
    /// The fundamental over a reference amplitude in volts, a ratio.
    pub fn gain(&self, amplitude: f64) -> f64 {
        self.fundamental / amplitude
    }

    /// The figures as `name = value` lines, each name after `prefix_` when a prefix is given, and
    /// the gain last when a reference amplitude is given.
    pub fn lines(&self, prefix: Option<&str>, amplitude: Option<f64>) -> String {
        let name = |base: &str| match prefix {
            Some(prefix) => format!("{prefix}_{base}"),
            None => base.to_string(),
        };
        let mut text = String::new();
        let _ = writeln!(
            text,
            "{} = {:.3}",
            name("fundamental_mv"),
            self.fundamental * 1e3
        );
        for (harmonic, value) in (2..).zip(&self.harmonics) {
            let _ = writeln!(text, "{} = {value:.2}", name(&format!("hd{harmonic}_dbc")));
        }
        let _ = writeln!(text, "{} = {:.2}", name("thd_dbc"), self.thd_dbc);
        let _ = writeln!(text, "{} = {:.2}", name("sfdr_db"), self.sfdr_db);
        if let Some(amplitude) = amplitude {
            let _ = writeln!(text, "{} = {:.6}", name("gain"), self.gain(amplitude));
        }
        text
    }
}

/// Reads a reference amplitude in volts, which must be a positive number.
pub fn amplitude(text: &str) -> Result<f64, Error> {
    text.parse::<f64>()
        .ok()
        .filter(|amplitude| amplitude.is_finite() && *amplitude > 0.0)
        .ok_or_else(|| Error::Input(format!("--amplitude '{text}' is not a positive voltage")))
}

/// Reads a record, one voltage a line in time order.
pub fn read(path: &Path) -> Result<Vec<f64>, Error> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error::Input(format!("{}: {error}", path.display())))?;
    let mut samples = Vec::new();
    for (number, line) in text.trim_end().lines().enumerate() {
        let value = line
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| {
                Error::Input(format!(
                    "{}: line {}: '{}' is not one voltage",
                    path.display(),
                    number + 1,
                    line.trim()
                ))
            })?;
        samples.push(value);
    }
    if samples.is_empty() {
        return Err(Error::Input(format!(
            "{}: the record is empty",
            path.display()
        )));
    }
    Ok(samples)
}

/// Reads and measures a record of `periods` whole periods, naming the file in any error.
pub fn measure_file(path: &Path, periods: usize) -> Result<Spectrum, Error> {
    let samples = read(path)?;
    measure(&samples, periods).map_err(|error| Error::Input(format!("{}: {error}", path.display())))
}

/// Measures a record of `periods` whole periods.
pub fn measure(samples: &[f64], periods: usize) -> Result<Spectrum, Error> {
    let count = samples.len();
    let harmonics = harmonic_bins(count, periods)?;
    let bins = dft(samples);
    let amplitude = |bin: usize| {
        let [real, imaginary] = bins[bin];
        let scale = if 2 * bin == count { 1.0 } else { 2.0 };
        scale * real.hypot(imaginary) / count as f64
    };

    // Fundamental the largest tone
    let fundamental = amplitude(periods);
    let (largest, spur) = (1..=count / 2)
        .filter(|bin| *bin != periods)
        .map(|bin| (bin, amplitude(bin)))
        .fold(
            (0, 0.0),
            |best, next| if next.1 > best.1 { next } else { best },
        );
    if fundamental == 0.0 {
        return Err(Error::Input(format!(
            "bin {periods} is empty, so the record holds no fundamental"
        )));
    }
    if spur > fundamental {
        return Err(Error::Input(format!(
            "bin {largest} holds more than the fundamental in bin {periods}, so the record is not \
             {periods} periods of one signal"
        )));
    }

    // Coherence
    let limit = OFFSET_LIMIT * periods as f64 / count as f64;
    let refusal = match offset(samples, periods) {
        Some(offset) if offset.abs() <= limit => None,
        Some(offset) => Some(format!("{offset:+.2e} bins")),
        None => Some(format!(
            "more than {:.2e} bins",
            periods as f64 / count as f64
        )),
    };
    if let Some(distance) = refusal {
        return Err(Error::Input(format!(
            "the fundamental lies {distance} from bin {periods} and a coherent record allows \
             {limit:.2e}, so the record of {count} samples is not coherent at J = {periods}"
        )));
    }

    // Figures
    let decibels = |ratio: f64| (10.0 * ratio.log10()).max(FLOOR_DB);
    let powers: Vec<f64> = harmonics
        .iter()
        .map(|bin| (amplitude(*bin) / fundamental).powi(2))
        .collect();
    Ok(Spectrum {
        fundamental,
        harmonics: powers.iter().map(|power| decibels(*power)).collect(),
        thd_dbc: decibels(powers.iter().sum()),
        sfdr_db: -decibels((spur / fundamental).powi(2)),
    })
}

/// Bins of harmonics 2 to 9, folded into 0 to N/2 by aliasing.
pub fn harmonic_bins(count: usize, periods: usize) -> Result<Vec<usize>, Error> {
    if periods == 0 {
        return Err(Error::Input(
            "a record spans at least one period".to_string(),
        ));
    }
    if 2 * periods >= count {
        return Err(Error::Input(format!(
            "{periods} periods in {count} samples put the fundamental at or above Nyquist"
        )));
    }
    let mut bins = Vec::new();
    for harmonic in 2..=LAST_HARMONIC {
        let bin = (harmonic * periods) % count;
        let bin = bin.min(count - bin);
        if bin == 0 || 2 * bin == count || bin == periods || bins.contains(&bin) {
            return Err(Error::Input(format!(
                "{count} samples of {periods} periods are too short: harmonic {harmonic} lands in \
                 bin {bin}, which is not a bin of its own"
            )));
        }
        bins.push(bin);
    }
    Ok(bins)
}

/// Direct DFT of bins 0 to N/2, as real and imaginary parts.
fn dft(samples: &[f64]) -> Vec<[f64; 2]> {
    let count = samples.len();
    let turns: Vec<(f64, f64)> = (0..count)
        .map(|index| (2.0 * PI * index as f64 / count as f64).sin_cos())
        .collect();
    (0..=count / 2)
        .map(|bin| {
            let (mut real, mut imaginary, mut index) = (0.0, 0.0, 0);
            for sample in samples {
                let (sine, cosine) = turns[index];
                real += sample * cosine;
                imaginary -= sample * sine;
                index = (index + bin) % count;
            }
            [real, imaginary]
        })
        .collect()
}

/// Offset of the fundamental from bin J in bins, positive when the record holds more than J
/// periods, or none when it lies J/N bins or more away.
///
/// A three-bin estimator on the DFT cannot be used for J = 1, where bin 0 holds the DC and bin 2
/// the second harmonic. We fit DC and harmonics 1 to 9 at a common frequency instead, which is
/// exact for a coherent record whatever its distortion. The search is kept within J/N bins so
/// that no two harmonics of the fit cross for a small J.
pub fn offset(samples: &[f64], periods: usize) -> Option<f64> {
    const STEPS: usize = 80;
    let reach = periods as f64 / samples.len() as f64;
    let residual = |offset: f64| fit_residual(samples, periods as f64 + offset);

    // Coarse grid
    let grid: Vec<f64> = (0..=STEPS)
        .map(|step| reach * (2.0 * step as f64 / STEPS as f64 - 1.0))
        .collect();
    let powers: Vec<f64> = grid.iter().map(|offset| residual(*offset)).collect();
    let best = (0..=STEPS)
        .min_by(|first, second| powers[*first].total_cmp(&powers[*second]))
        .unwrap_or(STEPS / 2);

    // Golden section about the best point
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut low, mut high) = (grid[best.saturating_sub(1)], grid[(best + 1).min(STEPS)]);
    let mut left = high - ratio * (high - low);
    let mut right = low + ratio * (high - low);
    let (mut left_power, mut right_power) = (residual(left), residual(right));
    for _ in 0..60 {
        if left_power <= right_power {
            high = right;
            right = left;
            right_power = left_power;
            left = high - ratio * (high - low);
            left_power = residual(left);
        } else {
            low = left;
            left = right;
            left_power = right_power;
            right = low + ratio * (high - low);
            right_power = residual(right);
        }
    }
    let offset = 0.5 * (low + high);
    (offset.abs() < reach * (1.0 - 1e-6)).then_some(offset)
}

/// Residual power after the least-squares fit of DC and harmonics 1 to 9 of `cycles` cycles a
/// record.
fn fit_residual(samples: &[f64], cycles: f64) -> f64 {
    let count = samples.len();
    let mut rest = samples.to_vec();
    let mut basis: Vec<Vec<f64>> = Vec::new();
    let mut columns = vec![vec![1.0; count]];
    for harmonic in 1..=LAST_HARMONIC {
        let step = 2.0 * PI * harmonic as f64 * cycles / count as f64;
        let (sines, cosines) = (0..count)
            .map(|index| (step * index as f64).sin_cos())
            .unzip();
        columns.push(sines);
        columns.push(cosines);
    }

    // Gram-Schmidt
    for mut column in columns {
        let size = dot(&column, &column).sqrt();
        for vector in &basis {
            let share = dot(vector, &column);
            column
                .iter_mut()
                .zip(vector)
                .for_each(|(value, along)| *value -= share * along);
        }
        // Skip a column that nearly coincides with another at this frequency, since it adds
        // nothing to the fit and its normalisation would only amplify rounding.
        let left = dot(&column, &column).sqrt();
        if left < 1e-6 * size {
            continue;
        }
        column.iter_mut().for_each(|value| *value /= left);
        let share = dot(&column, &rest);
        rest.iter_mut()
            .zip(&column)
            .for_each(|(value, along)| *value -= share * along);
        basis.push(column);
    }
    dot(&rest, &rest)
}

fn dot(first: &[f64], second: &[f64]) -> f64 {
    first.iter().zip(second).map(|(x, y)| x * y).sum()
}
