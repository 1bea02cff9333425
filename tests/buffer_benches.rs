//! The buffer's benches on stand-in cells whose figures follow by hand.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};

use sarprobe::spice;

const LEVELS: [(f64, &str); 3] = [(0.25, "250mv"), (0.45, "450mv"), (0.65, "650mv")];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn work(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("buffer_benches")
        .join(name)
}

fn bench_text(bench: &str) -> String {
    let path = root().join(format!("tb/buffer_{bench}.sp"));
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The deck as sign-off runs it, with the cell and the supply after its title line.
fn deck(text: &str, stand_in: &str) -> String {
    let path = root().join(format!("tests/cases/buffer/{stand_in}.spice"));
    let cell =
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let (title, body) = text.split_once('\n').expect("the deck has a title line");
    format!("{title}\n{cell}.param vdd=1.2\n{body}")
}

/// The named figures of a log. A failed measure, an error or warning, a garbled value, or a
/// name printed other than once is an error.
fn figures(log: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    if let Some(line) = log.lines().find(|line| {
        let line = line.trim_start();
        line.contains("failed!") || line.starts_with("Error") || line.starts_with("Warning")
    }) {
        return Err(format!("ngspice: {}", line.trim()));
    }
    let mut found = BTreeMap::new();
    for name in names {
        let words: Vec<&str> = log
            .lines()
            .filter_map(|line| {
                let (left, right) = line.split_once('=')?;
                (left.trim() == *name).then(|| right.split_whitespace().next().unwrap_or(""))
            })
            .collect();
        let [word] = words[..] else {
            return Err(format!("{name} is printed {} times", words.len()));
        };
        let value: f64 = word
            .parse()
            .map_err(|_| format!("{name} = '{word}' is no number"))?;
        if !value.is_finite() {
            return Err(format!("{name} = '{word}' is not finite"));
        }
        found.insert(name.to_string(), value);
    }
    Ok(found)
}

/// Runs a deck on a stand-in in a folder of its own, and returns the figures and the log.
fn run(
    name: &str,
    text: &str,
    stand_in: &str,
    names: &[&str],
) -> Result<(BTreeMap<String, f64>, String), String> {
    let log = spice::run(&work(name), &deck(text, stand_in)).map_err(|error| error.to_string())?;
    Ok((figures(&log, names)?, log))
}

fn within(measured: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (measured - expected).abs() <= tolerance,
        "{what}: {measured} against {expected} by hand"
    );
}

/// The point where a falling function of frequency passes zero, by bisection on a log scale.
fn falls_through_zero(function: impl Fn(f64) -> f64) -> f64 {
    let (mut low, mut high) = (1.0, 1e10);
    assert!(function(low) > 0.0 && function(high) < 0.0);
    for _ in 0..200 {
        let middle = (low * high).sqrt();
        if function(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    low
}

// Loop gain

/// The loop stand-ins' gain gm1 R1 gm2 R2 gm3 (Rout || Rin) with its poles in Hz. The first
/// transconductance scales with the level of plus.
struct Loop {
    gain: f64,
    poles: Vec<f64>,
}

impl Loop {
    fn stand_in(level: f64, second_stage_pole: bool) -> Loop {
        let gain = (100e-6 * 1e6) * (100e-6 * 10e3) * (1e-3 * 10e3) * level / 0.45;
        let mut poles = vec![
            1.0 / (2.0 * PI * 1e6 * 100e-12),
            1.0 / (2.0 * PI * 10e3 * 10e-12),
        ];
        if second_stage_pole {
            poles.push(1.0 / (2.0 * PI * 10e3 * 1e-12));
        }
        Loop { gain, poles }
    }

    fn magnitude(&self, frequency: f64) -> f64 {
        self.poles.iter().fold(self.gain, |gain, pole| {
            gain / (1.0 + (frequency / pole).powi(2)).sqrt()
        })
    }

    fn magnitude_db(&self, frequency: f64) -> f64 {
        20.0 * self.magnitude(frequency).log10()
    }

    fn phase_deg(&self, frequency: f64) -> f64 {
        -self
            .poles
            .iter()
            .map(|pole| (frequency / pole).atan().to_degrees())
            .sum::<f64>()
    }

    fn crossing(&self) -> f64 {
        falls_through_zero(|frequency| self.magnitude(frequency) - 1.0)
    }

    fn phase_margin_deg(&self) -> f64 {
        180.0 + self.phase_deg(self.crossing())
    }

    fn gain_margin_db(&self) -> f64 {
        let turn = falls_through_zero(|frequency| self.phase_deg(frequency) + 180.0);
        -self.magnitude_db(turn)
    }
}

fn loop_names() -> Vec<String> {
    let mut names: Vec<String> = [
        "gbw_mhz",
        "phase_margin_deg",
        "gain_margin_db",
        "dc_loop_gain_db",
        "loop_ratio",
    ]
    .map(String::from)
    .to_vec();
    for (_, suffix) in LEVELS {
        for figure in [
            "gbw_mhz",
            "phase_margin_deg",
            "gain_margin_db",
            "dc_loop_gain_db",
        ] {
            names.push(format!("{figure}_{suffix}"));
        }
    }
    names
}

fn loop_figures(name: &str, stand_in: &str) -> Result<(BTreeMap<String, f64>, String), String> {
    let names = loop_names();
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    run(name, &bench_text("loopgain"), stand_in, &names)
}

fn least(values: impl Iterator<Item = f64>) -> f64 {
    values.fold(f64::INFINITY, f64::min)
}

#[test]
fn loop_gain_of_three_poles_by_hand() {
    // Rin equals Rout, so the voltage ratio alone reads 6 dB high at DC and the current ratio must
    // bring it back.
    let (values, _) = loop_figures("loop_three_poles", "loop_three_poles").unwrap();
    let loops: Vec<(&str, Loop)> = LEVELS
        .iter()
        .map(|(level, suffix)| (*suffix, Loop::stand_in(*level, true)))
        .collect();
    for (suffix, expected) in &loops {
        let figure = |name: &str| values[&format!("{name}_{suffix}")];
        within(
            figure("gbw_mhz"),
            expected.crossing() / 1e6,
            0.005 * expected.crossing() / 1e6,
            &format!("gbw_mhz_{suffix}"),
        );
        within(
            figure("phase_margin_deg"),
            expected.phase_margin_deg(),
            0.2,
            &format!("phase_margin_deg_{suffix}"),
        );
        within(
            figure("gain_margin_db"),
            expected.gain_margin_db(),
            0.1,
            &format!("gain_margin_db_{suffix}"),
        );
        within(
            figure("dc_loop_gain_db"),
            expected.magnitude_db(0.1),
            0.01,
            &format!("dc_loop_gain_db_{suffix}"),
        );
    }

    // figures over the levels
    within(
        values["dc_loop_gain_db_450mv"],
        60.0,
        0.01,
        "gain at 0.45 V",
    );
    let middle = &loops[1].1;
    within(
        values["gbw_mhz"],
        middle.crossing() / 1e6,
        0.005 * middle.crossing() / 1e6,
        "gbw_mhz",
    );
    let worst_phase = least(loops.iter().map(|(_, l)| l.phase_margin_deg()));
    within(
        values["phase_margin_deg"],
        worst_phase,
        0.2,
        "phase_margin_deg",
    );
    let worst_gain_margin = least(loops.iter().map(|(_, l)| l.gain_margin_db()));
    within(
        values["gain_margin_db"],
        worst_gain_margin,
        0.1,
        "gain_margin_db",
    );
    let worst_gain = least(loops.iter().map(|(_, l)| l.magnitude_db(0.1)));
    within(
        values["dc_loop_gain_db"],
        worst_gain,
        0.01,
        "dc_loop_gain_db",
    );
    let ratio = loops[2].1.crossing() / loops[0].1.crossing();
    within(values["loop_ratio"], ratio, 0.01 * ratio, "loop_ratio");
}

#[test]
fn loop_ratio_is_the_greater_over_the_lesser_in_either_order() {
    // The falling stand-in has the rising one's gain at 0.65 V at 0.25 V and the other way
    // round, so the ratio is the same and above 1.
    let (rising, _) = loop_figures("loop_rising", "loop_three_poles").unwrap();
    let (falling, _) = loop_figures("loop_falling", "loop_falling").unwrap();
    assert!(rising["gbw_mhz_650mv"] > rising["gbw_mhz_250mv"]);
    assert!(falling["gbw_mhz_250mv"] > falling["gbw_mhz_650mv"]);
    let expected = Loop::stand_in(0.65, true).crossing() / Loop::stand_in(0.25, true).crossing();
    assert!(expected > 1.5);
    within(rising["loop_ratio"], expected, 0.01 * expected, "rising");
    within(falling["loop_ratio"], expected, 0.01 * expected, "falling");
}

#[test]
fn gain_margin_without_a_phase_turn_is_a_noted_bound() {
    let (values, log) = loop_figures("loop_two_poles", "loop_two_poles").unwrap();
    for (level, suffix) in LEVELS {
        let expected = Loop::stand_in(level, false);
        within(
            values[&format!("gain_margin_db_{suffix}")],
            -expected.magnitude_db(10e9),
            0.1,
            &format!("gain_margin_db_{suffix} at 10 GHz"),
        );
        within(
            values[&format!("phase_margin_deg_{suffix}")],
            expected.phase_margin_deg(),
            0.2,
            &format!("phase_margin_deg_{suffix}"),
        );
        let note = format!("gain_margin_db_{suffix} is a lower bound");
        assert!(log.contains(&note), "the log lacks '{note}'");
    }
}

#[test]
fn loop_gain_below_unity_fails() {
    let error = loop_figures("loop_below_unity", "loop_below_unity").unwrap_err();
    assert!(error.contains("crossing_250"), "{error}");
}

// Static curve

#[test]
fn static_thd_of_square_and_cube_by_hand() {
    // With out = plus + 0.01 x^2 + 0.02 x^3 and x = 0.2 sin, HD2 is 0.01 * 0.2^2 / 2 and HD3
    // is 0.02 * 0.2^3 / 4. The cube also adds 3 * 0.02 * 0.2^3 / 4 to the fundamental.
    let names = [
        "static_thd_dbc",
        "static_hd2_dbc",
        "static_hd3_dbc",
        "tail_vds_mv",
        "tail_vds_mv_650mv",
    ];
    let (values, _) = run(
        "static_cubic",
        &bench_text("static"),
        "static_cubic",
        &names,
    )
    .unwrap();
    let amplitude: f64 = 0.2;
    let second = 0.01 * amplitude.powi(2) / 2.0;
    let third = 0.02 * amplitude.powi(3) / 4.0;
    let fundamental = amplitude + 3.0 * 0.02 * amplitude.powi(3) / 4.0;
    let dbc = |part: f64| 20.0 * (part / fundamental).log10();
    within(
        values["static_hd2_dbc"],
        dbc(second),
        0.01,
        "static_hd2_dbc",
    );
    within(values["static_hd3_dbc"], dbc(third), 0.01, "static_hd3_dbc");
    within(
        values["static_thd_dbc"],
        dbc(second.hypot(third)),
        0.01,
        "static_thd_dbc",
    );

    // tail sits 0.1 V below plus and is read from vdd at 1.2 V, where plus is 0.25 V and 0.65 V
    within(values["tail_vds_mv"], 1050.0, 1e-6, "tail_vds_mv");
    within(
        values["tail_vds_mv_650mv"],
        650.0,
        1e-6,
        "tail_vds_mv_650mv",
    );
}

#[test]
fn static_sweep_short_of_a_period_fails() {
    let text = bench_text("static");
    assert!(text.contains("dc vindex 0 63 1"));
    let short = text.replace("dc vindex 0 63 1", "dc vindex 0 62 1");
    let error = run("static_short", &short, "static_cubic", &["static_thd_dbc"]).unwrap_err();
    assert!(error.contains("63 points, not 64"), "{error}");
}

// Slew

#[test]
fn slew_of_current_limits_by_hand() {
    // 20 uA up and 10 uA down into 10 pF
    let names = ["slew_v_per_us", "slew_rise_v_per_us", "slew_fall_v_per_us"];
    let (values, _) = run("slew_limited", &bench_text("slew"), "slew_limited", &names).unwrap();
    within(
        values["slew_rise_v_per_us"],
        2.0,
        0.01,
        "slew_rise_v_per_us",
    );
    within(
        values["slew_fall_v_per_us"],
        1.0,
        0.005,
        "slew_fall_v_per_us",
    );
    within(values["slew_v_per_us"], 1.0, 0.005, "slew_v_per_us");
}

// Offset

#[test]
fn offset_of_finite_gain_by_hand() {
    // out = 1000 (plus - out + 2 mV), so out - plus = (1000 * 2 mV - 0.45 V) / 1001
    let (values, _) = run(
        "offset_known",
        &bench_text("offset"),
        "offset_known",
        &["offset_mv"],
    )
    .unwrap();
    within(
        values["offset_mv"],
        1000.0 * (1000.0 * 2e-3 - 0.45) / 1001.0,
        1e-4,
        "offset_mv",
    );
}

#[test]
fn offset_without_its_print_fails() {
    let text = bench_text("offset");
    assert!(text.contains("print offset_mv\n"));
    let silent = text.replace("print offset_mv\n", "");
    let error = run("offset_silent", &silent, "offset_known", &["offset_mv"]).unwrap_err();
    assert!(error.contains("offset_mv is printed 0 times"), "{error}");
}

// Reading figures

#[test]
fn garbled_or_missing_figures_fail() {
    let good = "gbw_mhz = 1.25e+00\nphase_margin_deg = 6.1e+01\n";
    let names = ["gbw_mhz", "phase_margin_deg"];
    assert_eq!(figures(good, &names).unwrap()["phase_margin_deg"], 61.0);
    let cases = [
        (
            "gbw_mhz = 1.25e+00\n",
            "phase_margin_deg is printed 0 times",
        ),
        (
            "gbw_mhz = 1.25e+00\ngbw_mhz = 2.5e+00\nphase_margin_deg = 61\n",
            "gbw_mhz is printed 2 times",
        ),
        (
            "gbw_mhz = 1.2.5\nphase_margin_deg = 61\n",
            "gbw_mhz = '1.2.5' is no number",
        ),
        (
            "gbw_mhz = 1.25e+00,0.0\nphase_margin_deg = 61\n",
            "is no number",
        ),
        ("gbw_mhz = nan\nphase_margin_deg = 61\n", "is not finite"),
        (
            "gbw_mhz =\nphase_margin_deg = 61\n",
            "gbw_mhz = '' is no number",
        ),
        (
            "meas ac crossing_450 when loop_db_450=0 fall=1 failed!\ngbw_mhz = 1\nphase_margin_deg = 61\n",
            "failed!",
        ),
        (
            "Warning from checkvalid: vector gbw_mhz is not available\nphase_margin_deg = 61\n",
            "checkvalid",
        ),
    ];
    for (text, expected) in cases {
        let error = figures(text, &names).unwrap_err();
        assert!(error.contains(expected), "'{error}' lacks '{expected}'");
    }
}
