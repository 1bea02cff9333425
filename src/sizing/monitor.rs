//! The monitor's operating conditions, which the sizing of every block reads.
//!
//! The input levels, the test sine, the benches' source, the supply and the buffer's load and
//! bias are design values and stand here once. The specification's rows that the sizing divides
//! into shares are read from the limits file, so that their numbers live only there.

use std::fs;
use std::path::Path;

use crate::Error;
use crate::corner::{self, Corner};

// Input levels
pub const LEVELS: [f64; 3] = [0.25, 0.45, 0.65];
pub const THD_LEVELS: [f64; 9] = [0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65];
pub const RANGE: (f64, f64) = (0.25, 0.65);

// The THD bench's sine
pub const SINE_CENTRE: f64 = 0.45;
pub const SINE_AMPLITUDE: f64 = 0.2;
pub const SINE_FREQUENCY: f64 = 10e6;
pub const SAMPLES: usize = 256;

/// The undersampling bench's sample period, k / f + 1 / (M f) at k = 1
pub const SAMPLE_PERIOD: f64 = (1.0 + 1.0 / SAMPLES as f64) / SINE_FREQUENCY;

// The benches' source at `in`
pub const SOURCE_RESISTANCE: f64 = 1e3;
pub const SOURCE_CAPACITANCE: f64 = 10e-15;

// Supply
pub const NOMINAL_SUPPLY: f64 = 1.2;

/// The corners, each with its supply, from the limits file in the working folder.
pub fn corners() -> Result<Vec<Corner>, Error> {
    corner::read(Path::new(corner::MONITOR_LIMITS))
}

// The buffer's load and bias
pub const LOAD: f64 = 10e-12;
pub const BIAS_CURRENT: f64 = 2e-6;

// The plan's goals for the buffer. The limits file has no rows for them, since it judges the
// monitor as a whole.
pub const PHASE_MARGIN_GOAL: f64 = 60.0;
pub const SLEW_GOAL: f64 = 1e6;
pub const STATIC_THD_GOAL: f64 = -60.0;
pub const TAIL_HEADROOM_GOAL: f64 = 0.1;
/// The loop at the two ends of the range, the greater over the lesser
pub const LOOP_RATIO_GOAL: f64 = 1.5;
/// Second harmonic of the error that the pulses leave on `out`
pub const RECOVERY_HD2_GOAL: f64 = -60.0;
/// The buffer's share of the offset row is 8 mV at 3 sigma (design review, offset at ss_hot),
/// and the sampler's systematic offset has the rest.
pub const OFFSET_SIGMA_GOAL: f64 = 8e-3 / 3.0;

/// The largest charge that one pulse draws from `follow`, at ff_hot (design review, R14). It
/// leaves the 10 pF on `out` within the pulse's 0.5 ns.
pub const PULSE_CHARGE: f64 = 201e-15;
pub const PULSE_WIDTH: f64 = 0.5e-9;

// Specification rows

/// The specification's rows from the limits file in the working folder.
pub fn limits() -> Result<Limits, Error> {
    Limits::read(Path::new(corner::MONITOR_LIMITS))
}

/// The rows of the specification that the sizing divides into shares, in the units of the file.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    pub bandwidth_min_mhz: f64,
    pub feedthrough_max_db: f64,
    pub offset_min_mv: f64,
    pub offset_max_mv: f64,
    pub thd_max_dbc: f64,
}

impl Limits {
    pub fn read(path: &Path) -> Result<Limits, Error> {
        let text = fs::read_to_string(path)
            .map_err(|error| Error::Input(format!("{}: {error}", path.display())))?;
        Limits::parse(&text)
            .map_err(|message| Error::Input(format!("{}: {message}", path.display())))
    }

    pub fn parse(text: &str) -> Result<Limits, String> {
        let document: toml::Value = text.parse().map_err(|error| format!("{error}"))?;
        let rows = document
            .get("spec")
            .and_then(toml::Value::as_array)
            .ok_or("no [[spec]] rows")?;
        let bound = |name: &str, side: &str, unit: &str| -> Result<f64, String> {
            let mut found = rows
                .iter()
                .filter(|row| row.get("name").and_then(toml::Value::as_str) == Some(name));
            let row = found
                .next()
                .ok_or_else(|| format!("no [[spec]] row named {name}, which the sizing needs"))?;
            if found.next().is_some() {
                return Err(format!("the {name} row is given twice"));
            }
            let given = row.get("unit").and_then(toml::Value::as_str);
            if given != Some(unit) {
                return Err(format!(
                    "the {name} row is in {} where the sizing needs {unit}",
                    given.unwrap_or("no unit")
                ));
            }
            let value = row
                .get(side)
                .ok_or_else(|| format!("the {name} row has no {side}, which the sizing needs"))?;
            value
                .as_float()
                .or(value.as_integer().map(|n| n as f64))
                .ok_or_else(|| format!("the {name} row's {side} is not a number"))
        };
        Ok(Limits {
            bandwidth_min_mhz: bound("bandwidth", "min", "MHz")?,
            feedthrough_max_db: bound("feedthrough", "max", "dB")?,
            offset_min_mv: bound("offset", "min", "mV")?,
            offset_max_mv: bound("offset", "max", "mV")?,
            thd_max_dbc: bound("thd", "max", "dBc")?,
        })
    }
}
