mod common;

use common::{close, work};
use std::f64::consts::PI;
use std::fs;
use std::path::Path;

use sarprobe::agree::{self, Pair};
use sarprobe::sizing::{self, buffer};
use sarprobe::spice;

// Sizing rules

#[test]
fn settling_bandwidth_by_hand() {
    // Step 2 pi 0.2 / 256 = 4.909 mV, bow 0.2 mV, sample period (1 + 1/256) / 10 MHz =
    // 100.39 ns, so ln(24.54) / (2 pi 100.39 ns) = 5.074 MHz.
    close(buffer::settling_bandwidth(), 5.074e6, 1e-3);
}

#[test]
fn resistor_length_and_resistance_round_trip() {
    // 260 ohm per square over 20 um / 0.506 um, and two heads of 35e-6 / 0.5e-6 = 70 ohm.
    close(buffer::resistance(260.0, 0.5e-6, 20e-6), 10417.0, 1e-3);
    let length = buffer::resistor_length(260.0, 0.5e-6, 10417.0);
    close(length, 20e-6, 1e-3);
}

#[test]
fn resistance_agrees_with_the_kit_model() {
    let folder = work("rppd_resistance");
    let deck = "* rppd resistance at tt\n.lib cornerRES.lib res_typ\nv1 a 0 0.1\nxr a 0 0 rppd w=0.5u l=20u\n.control\nset num_threads=1\nop\nlet r = 0.1 / -i(v1)\necho \"rppd_ohm = $&r\" > values.txt\n.endc\n.end\n";
    spice::run(&folder, deck).unwrap();
    let values = spice::parse_values(&spice::output(&folder, "values.txt").unwrap()).unwrap();
    let simulated = spice::value(&values, "rppd_ohm").unwrap();
    close(buffer::resistance(260.0, 0.5e-6, 20e-6), simulated, 0.02);
}

#[test]
fn thd_of_a_known_curve() {
    // y = x + 0.01 x^2 on x = 0.2 sin: HD2 amplitude 0.01 * 0.04 / 2 = 2e-4, -60 dBc.
    let curve: Vec<(f64, f64)> = (0..64)
        .map(|index| {
            let phase = 2.0 * PI * index as f64 / 64.0;
            let x = 0.2 * phase.sin();
            (phase, x + 0.01 * x * x)
        })
        .collect();
    close(buffer::thd_of(&curve), -60.0, 1e-3);

    // A cubic term 0.1 x^3 gives HD3 of 0.1 * 0.008 / 4 = 2e-4 against 0.2 + 3 * 0.1 * 0.008 / 4.
    let curve: Vec<(f64, f64)> = (0..64)
        .map(|index| {
            let phase = 2.0 * PI * index as f64 / 64.0;
            let x = 0.2 * phase.sin();
            (phase, x + 0.1 * x * x * x)
        })
        .collect();
    let fundamental: f64 = 0.2 + 3.0 * 0.1 * 0.008 / 4.0;
    close(
        buffer::thd_of(&curve),
        20.0 * (2e-4f64 / fundamental).log10(),
        1e-3,
    );
}

#[test]
fn sheet_resistance_refuses_an_unknown_section() {
    let corners = sarprobe::corner::read(Path::new("signoff/monitor.limits.toml")).unwrap();
    let mut corner = corners[0].clone();
    corner.resistor = Some("nokit".to_string());
    assert!(buffer::sheet_resistance(&corner).is_err());
    corner.resistor = Some("wcs".to_string());
    assert_eq!(buffer::sheet_resistance(&corner).unwrap(), 286.0);
}

#[test]
fn input_capacitance_needs_its_figures_file() {
    let folder = work("buffer_figures");
    let missing = folder.join("buffer.figures");
    assert!(sizing::buffer_input_capacitance(&missing).is_err());
    fs::write(&missing, "# figures\ninput_capacitance_ff = many\n").unwrap();
    assert!(sizing::buffer_input_capacitance(&missing).is_err());
    fs::write(&missing, "# figures\ntt.gbw_mhz = 5\n").unwrap();
    assert!(sizing::buffer_input_capacitance(&missing).is_err());
    fs::write(&missing, "# figures\ninput_capacitance_ff = 39.5\n").unwrap();
    close(
        sizing::buffer_input_capacitance(&missing).unwrap(),
        39.5e-15,
        1e-9,
    );
}

// Agreement

fn pair(predicted: f64, measured: f64) -> Pair {
    Pair {
        name: "figure".to_string(),
        predicted,
        measured,
    }
}

#[test]
fn agreement_holds_to_twenty_percent_in_both_directions() {
    assert!(pair(1.19, 1.0).agrees());
    assert!(!pair(1.21, 1.0).agrees());
    assert!(pair(0.81, 1.0).agrees());
    assert!(!pair(0.79, 1.0).agrees());
    assert!(!pair(f64::NAN, 1.0).agrees());
    assert!(!pair(1.0, 0.0).agrees());
}

#[test]
fn one_disagreement_fails_the_report() {
    let (text, all) = agree::report(&[pair(1.0, 1.05), pair(2.0, 1.0)]);
    assert!(!all);
    assert!(text.ends_with("agree buffer: FAIL\n"), "{text}");
    let (text, all) = agree::report(&[pair(2.0, 1.0), pair(1.0, 1.05)]);
    assert!(!all);
    assert!(text.contains("DISAGREES"));
    let (_, all) = agree::report(&[pair(1.0, 1.05), pair(1.0, 0.95)]);
    assert!(all);
}

#[test]
fn sigma_by_hand() {
    // Mean 5, squares 9 + 1 + 1 + 9 = 20, over 3: sqrt(20 / 3).
    close(
        agree::sigma(&[2.0, 4.0, 6.0, 8.0]).unwrap(),
        (20.0f64 / 3.0).sqrt(),
        1e-12,
    );
    assert!(agree::sigma(&[1.0]).is_err());
    assert!(agree::sigma(&[]).is_err());
}

#[test]
fn printed_figures_skip_other_lines() {
    let log = "Circuit: * buffer\noffset_mv = -1.25e-01\nnote: x = y\nphase_margin_deg  =  6.1e+01 at 3e6\nbroken = \n";
    let values = agree::printed(log);
    assert_eq!(values.get("offset_mv"), Some(&-0.125));
    assert_eq!(values.get("phase_margin_deg"), Some(&61.0));
    assert!(!values.contains_key("broken"));
    assert!(!values.contains_key("note: x"));
}

#[test]
fn best_length_takes_the_greatest_margin_in_either_order() {
    let margin = |length: f64| match length as i64 {
        2 => 61.0,
        4 => 70.0,
        _ => 65.0,
    };
    assert_eq!(buffer::best_length([2.0, 4.0, 6.0], margin), 4.0);
    assert_eq!(buffer::best_length([6.0, 4.0, 2.0], margin), 4.0);
    assert_eq!(buffer::best_length([6.0, 2.0], margin), 6.0);
    assert_eq!(buffer::best_length([2.0, 6.0], margin), 6.0);
    assert!(buffer::best_length([], margin).is_nan());
}

fn choice(pair_width: f64) -> buffer::Choice {
    buffer::Choice {
        pair_width,
        pair_units: 4,
        mirror_width: 2e-6,
        source_width: 0.5e-6,
        output_units: 15,
        compensation: 22.34e-6,
        zero: 50e-6,
    }
}

#[test]
fn sizes_carry_each_role_as_units_of_one_finger() {
    let sizes = buffer::sizes(&choice(10e-6));
    let units = |role: &str| sizes.get(role).unwrap().units;
    assert_eq!(
        ["bias", "tail", "pair", "mirror", "sink", "source"].map(units),
        [1, 4, 4, 1, 15, 15]
    );
    assert_eq!(sizes.get("pair").unwrap().width.to_string(), "10u");
    assert_eq!(sizes.get("sink").unwrap().width.to_string(), "2u");
    assert!(sizes.devices.iter().all(|(_, sized)| sized.fingers == 1));
    assert_eq!(buffer::sizes(&buffer::choice_of(&sizes).unwrap()), sizes);
}

#[test]
fn sizes_without_a_pair_are_refused() {
    let mut sizes = buffer::sizes(&choice(8e-6));
    assert_eq!(sizes.get("pair").unwrap().width.to_string(), "8u");
    sizes.devices.retain(|(role, _)| role != "pair");
    assert!(buffer::choice_of(&sizes).is_err());
}

// Recovery of out

#[test]
fn recovery_of_a_plain_output_node_by_hand() {
    // With no gain anywhere, out is 10 pF + 10 fF against 0.5 mS, tau = 20.02 ns. Each pulse
    // takes 201 fC, so a pulse drops out by 20.08 mV, which decays by exp(-99.9 / 20.02) before
    // the next. In the periodic state the error before a pulse is that drop times
    // r / (1 - r), r = exp(-100.39 / 20.02), less the last 0.5 ns's share, within the steps'
    // error.
    let network = buffer::Network {
        gds_tail: 1e-6,
        gm_mirror: 1e-6,
        gds_load: 1e-6,
        gm_sense: 1e-6,
        gds_output: 0.25e-3,
        gds_mirrored: 0.25e-3,
        out: 10e-15,
        ..Default::default()
    };
    let point = buffer::Point {
        level: 0.45,
        tail_vds: 0.4,
        tail_current: 2e-6,
        mirror_voltage: 0.3,
        first_voltage: 0.3,
        pair_vds: 0.3,
        gm_pair: 0.0,
        gm_id_pair: 0.0,
        gm_mirror: 0.0,
        gm_output: 0.0,
        first_gain: 0.0,
        second_gain: 0.0,
        systematic: 0.0,
        first_capacitance: 0.0,
        mirror_capacitance: 0.0,
        output_current: 0.0,
        supply_current: 0.0,
        input_capacitance: 0.0,
        pulse_capacitance: 0.0,
        network,
    };
    let capacitance: f64 = 10e-12 + 10e-15;
    let tau = capacitance / 0.5e-3;
    let drop = 201e-15 / capacitance;
    let period: f64 = 100.390625e-9;
    let decay = (-(period - 0.5e-9) / tau).exp();
    let steady = -drop * decay / (1.0 - (-period / tau).exp());
    close(buffer::recovery(&point, 0.0, 1e3), steady, 0.02);
}

#[test]
fn bow_of_the_errors_by_hand() {
    // Ends at 1 mV and the middle at 0 bow by 1 mV: HD2 0.5 mV against 0.2 V, -52.04 dBc.
    close(buffer::bow_hd2([1e-3, 0.0, 1e-3]), -52.041, 1e-4);
    close(buffer::bow_hd2([-1e-3, 0.0, -1e-3]), -52.041, 1e-4);

    // A straight line costs no harmonic.
    assert!(buffer::bow_hd2([1e-3, 2e-3, 3e-3]) < -200.0);
}

#[test]
fn ratio_of_the_ends_in_either_order() {
    assert_eq!(buffer::ratio(2.0, 3.0), 1.5);
    assert_eq!(buffer::ratio(3.0, 2.0), 1.5);
    assert!(buffer::ratio(3.0, 2.0) > 1.49);
}
