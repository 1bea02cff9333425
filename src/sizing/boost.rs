//! The bootstrap's boosted gate level and the oxide rule that bounds it.

use super::monitor::RANGE;
use crate::corner::Corner;

/// Gate oxide and junction limit of the kit's low-voltage devices
pub const OXIDE_LIMIT: f64 = 1.32;

/// Kept under the oxide limit for the spread of the charge division over corners.
pub const OXIDE_MARGIN: f64 = 0.05;

/// Share of the held value that reaches the gate. The parasitic capacitance of the boosted node
/// starts at ground and takes the rest.
pub const TRACKING: f64 = 0.9;

/// The boosted gate level. The boost capacitor holds vdd and a second capacitor from the gate to
/// the bottom plate holds nothing, so when the bottom plate rises to the held value the gate
/// rises to a fraction of vdd above it.
pub fn gate_level(fraction: f64, tracking: f64, vdd: f64, held: f64) -> f64 {
    fraction * vdd + tracking * held
}

/// The largest fraction that keeps the gate within the oxide limit of `in`. Just after a fast
/// falling edge the held value is still at the top of the input range while `in` is at the
/// bottom, at the highest supply of the corners.
pub fn boost_fraction(corners: &[Corner]) -> f64 {
    fraction_for(highest_supply(corners), TRACKING)
}

pub fn fraction_for(highest_vdd: f64, tracking: f64) -> f64 {
    (OXIDE_LIMIT + RANGE.0 - tracking * RANGE.1 - OXIDE_MARGIN) / highest_vdd
}

pub fn highest_supply(corners: &[Corner]) -> f64 {
    corners.iter().map(|corner| corner.vdd).fold(0.0, f64::max)
}

/// The worst gate-to-channel voltage of the rule: the gate standing on the top of the range
/// while `in` is at the bottom.
pub fn worst_oxide(fraction: f64, tracking: f64, vdd: f64) -> f64 {
    gate_level(fraction, tracking, vdd, RANGE.1) - RANGE.0
}
