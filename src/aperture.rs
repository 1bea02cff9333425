//! Boxcar-aperture bandwidth of a sampling pulse, beside the reference paper's figure.

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;

use crate::Error;

/// Table II of Integrated Circuit Signal Measurements Using an Undersampling Approach: the 3 dB
/// bandwidth of the opamp that the paper watched, measured through the sampler.
pub const PAPER_BANDWIDTH: f64 = 200e6;
pub const PAPER_PULSE: f64 = 2e-9;
pub const MONITOR_PULSE: f64 = 0.5e-9;

/// The node under observation, as the benches drive it.
pub const NODE_RESISTANCE: f64 = 1e3;
pub const NODE_CAPACITANCE: f64 = 10e-15;

/// Solves sin(x) / x = 1 / sqrt(2); the boxcar's 3 dB point is this over pi T.
const SINC_HALF_POWER: f64 = 1.391_557_4;

/// The boxcar window's 3 dB bandwidth, about 0.443 / T.
pub fn boxcar(pulse: f64) -> f64 {
    SINC_HALF_POWER / (PI * pulse)
}

/// Power gain of the boxcar window in series with the node's own RC pole.
fn boxcar_with_node(pulse: f64, pole: f64, frequency: f64) -> f64 {
    let x = PI * frequency * pulse;
    let window = if x == 0.0 { 1.0 } else { (x.sin() / x).powi(2) };
    window / (1.0 + (frequency / pole).powi(2))
}

/// The 3 dB bandwidth of the boxcar window with the node's pole at 1 / (2 pi R C).
pub fn boxcar_with_load(pulse: f64, resistance: f64, capacitance: f64) -> f64 {
    let pole = 1.0 / (2.0 * PI * resistance * capacitance);
    let (mut low, mut high) = (0.0, boxcar(pulse));
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if boxcar_with_node(pulse, pole, middle) >= 0.5 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// The 3 dB frequency of an exponential window with the given time constant cut off by the
/// pulse: the boxcar for a slow switch and the RC lowpass for a fast one.
pub fn exponential_window(pulse: f64, time_constant: f64) -> f64 {
    let x = pulse / time_constant;
    let power = |frequency: f64| {
        let omega = 2.0 * PI * frequency;
        let ripple = (omega * pulse / 2.0).sin().powi(2);
        let settled = -(-x).exp_m1();
        let rate = 1.0 / time_constant;
        rate * rate * (settled * settled + 4.0 * (-x).exp() * ripple)
            / (settled * settled * (rate * rate + omega * omega))
    };
    let mut high = 1e6;
    while power(high) >= 0.5 {
        high *= 1.25;
    }
    let mut low = high / 1.25;
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if power(middle) >= 0.5 {
            low = middle;
        } else {
            high = middle;
        }
    }
    0.5 * (low + high)
}

/// The sized switch's two bandwidths at tt from the sizing's figures file, in Hz.
pub fn sized_switch(figures: &Path) -> Result<(f64, f64), Error> {
    let text = std::fs::read_to_string(figures).map_err(|error| {
        Error::Input(format!(
            "{}: {error}; run sarprobe size switch first",
            figures.display()
        ))
    })?;
    let values = crate::spice::parse_values(&text)
        .map_err(|error| Error::Input(format!("{}: {error}", figures.display())))?;
    let read = |name: &str| {
        values
            .get(name)
            .copied()
            .ok_or_else(|| Error::Input(format!("{}: no line for {name}", figures.display())))
    };
    Ok((
        read("tt.switch_alone_bandwidth_mhz")? * 1e6,
        read("tt.bandwidth_mhz")? * 1e6,
    ))
}

pub fn report(figures: &Path) -> Result<String, Error> {
    let (alone, loaded) = sized_switch(figures)?;
    let megahertz = |value: f64| format!("{:.1} MHz", value / 1e6);
    let mut text = String::new();
    let _ = writeln!(
        text,
        "Sampling bandwidth, without and with the observed node's load: {} fF driven through {} ohm, \
         the benches' source, whose pole is at {}.",
        NODE_CAPACITANCE * 1e15,
        NODE_RESISTANCE,
        megahertz(1.0 / (2.0 * PI * NODE_RESISTANCE * NODE_CAPACITANCE))
    );
    text += "\n| Case | Pulse | Without the load | With the load |\n|---|---|---|---|\n";
    for (case, pulse) in [
        ("Boxcar aperture, trickle charge", PAPER_PULSE),
        ("Boxcar aperture, monitor", MONITOR_PULSE),
    ] {
        let _ = writeln!(
            text,
            "| {case} | {} ns | {} | {} |",
            pulse * 1e9,
            megahertz(boxcar(pulse)),
            megahertz(boxcar_with_load(pulse, NODE_RESISTANCE, NODE_CAPACITANCE))
        );
    }
    let _ = writeln!(
        text,
        "| Sized switch at tt, sizing model | {} ns | {} | {} |",
        MONITOR_PULSE * 1e9,
        megahertz(alone),
        megahertz(loaded)
    );
    let _ = writeln!(
        text,
        "\nFor comparison only: Table II of Integrated Circuit Signal Measurements Using an \
         Undersampling Approach gives {} for its 2 ns trickle-charge pulse. That is the bandwidth \
         of the opamp that the paper watched, not of its sampler, so it is no pass mark.",
        megahertz(PAPER_BANDWIDTH)
    );
    let _ = writeln!(
        text,
        "The sized switch is read from {}: without the load it is driven from an ideal source, \
         with the load through the benches' source.",
        figures.display()
    );
    Ok(text)
}
