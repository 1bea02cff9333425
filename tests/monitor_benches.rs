//! The monitor's undersampling, bandwidth and feedthrough benches on stand-in cells whose
//! figures follow by hand.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use sarprobe::agree::printed;
use sarprobe::spice;

const SUPPLY: f64 = 1.2;
const LEVELS: [(f64, &str); 3] = [(0.25, "250mv"), (0.45, "450mv"), (0.65, "650mv")];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn work(name: &str) -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join("monitor_benches")
        .join(name)
}

fn bench_text(bench: &str) -> String {
    let path = root().join(format!("tb/{bench}.sp"));
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The deck as sign-off runs it, with the stand-in and the supply after its title line.
fn deck(text: &str, stand_in: &str) -> String {
    let path = root().join(format!("tests/cases/monitor/{stand_in}.spice"));
    let cell =
        fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let (title, body) = text.split_once('\n').expect("the deck has a title line");
    format!("{title}\n{cell}.param vdd={SUPPLY}\n{body}")
}

/// Runs a deck on a stand-in in a folder of its own and returns what it printed and the folder.
/// A failed measure or a warning is an error.
fn run(name: &str, text: &str, stand_in: &str) -> Result<(BTreeMap<String, f64>, PathBuf), String> {
    let folder = work(name);
    let log = spice::run(&folder, &deck(text, stand_in)).map_err(|error| error.to_string())?;
    if let Some(line) = log.lines().find(|line| {
        let line = line.trim_start();
        line.contains("failed") || line.starts_with("Warning")
    }) {
        return Err(format!("ngspice: {}", line.trim()));
    }
    Ok((printed(&log), folder))
}

fn figure(values: &BTreeMap<String, f64>, name: &str) -> f64 {
    *values
        .get(name)
        .unwrap_or_else(|| panic!("{name} is not printed"))
}

fn within(measured: f64, expected: f64, tolerance: f64, what: &str) {
    assert!(
        (measured - expected).abs() <= tolerance,
        "{what}: {measured} against {expected} by hand"
    );
}

// Undersampling

/// The sine's value where the stand-in's switch opens after pulse `pulse`, 0.5 ps before the end
/// of the pulse's fall, lagging by the 20 ps of 1 kohm into 20 fF.
fn sampled(pulse: f64) -> f64 {
    let period = 1.0 / 10e6 + 1.0 / (256.0 * 10e6);
    let opening = 5.5295e-9 + pulse * period;
    let lag = 1001.0 * 20e-15;
    0.45 + 0.2 * (2.0 * PI * 10e6 * (opening - lag)).sin()
}

#[test]
fn undersampling_reads_the_bow_of_out_by_hand() {
    // out = hold + 0.1/V (hold - 0.45)^2, and the replica follows hold exactly
    let (values, folder) =
        run("undersampling_bowed", &bench_text("undersampling"), "bowed").unwrap();

    // Reads at the minimum, the rising mid-level and the maximum
    let mut errors = BTreeMap::new();
    for ((level, suffix), pulse) in LEVELS.iter().zip([179.0, 243.0, 51.0]) {
        let name = &suffix[..3];
        let read = figure(&values, &format!("level_{name}"));
        within(read, sampled(pulse), 1e-4, &format!("level_{name}"));
        within(read, *level, 6e-3, &format!("level_{name}"));
        let error = 0.1 * (read - 0.45).powi(2);
        within(
            figure(&values, &format!("out_error_mv_{suffix}")),
            1000.0 * error,
            1e-4,
            &format!("out_error_mv_{suffix}"),
        );
        errors.insert(name, error);
    }

    // c A^2 / 2 against A, less the small part that the mid-level's read adds
    let bow = errors["450"] - (errors["250"] + errors["650"]) / 2.0;
    let hd2 = 20.0 * (bow.abs() / 2.0 / 0.2).log10();
    within(
        figure(&values, "out_error_hd2_dbc"),
        hd2,
        0.01,
        "out_error_hd2_dbc",
    );
    within(hd2, -40.0, 0.1, "out_error_hd2_dbc");

    // The records through the bench's post command
    let post = |file: &str, extra: &[&str]| {
        let path = folder.join(file);
        let output = Command::new(env!("CARGO_BIN_EXE_sarprobe"))
            .arg("fft")
            .arg(&path)
            .args(["--periods", "1"])
            .args(extra)
            .output()
            .unwrap();
        assert!(output.status.success(), "{file}: {output:?}");
        printed(&String::from_utf8(output.stdout).unwrap())
    };
    for file in ["out.txt", "hold.txt"] {
        let text = fs::read_to_string(folder.join(file)).unwrap();
        assert_eq!(text.lines().count(), 256, "{file}");
    }
    let out = post("out.txt", &["--amplitude", "0.2"]);
    within(figure(&out, "hd2_dbc"), -40.0, 0.1, "hd2_dbc");
    within(figure(&out, "gain"), 1.0, 1e-3, "gain");
    let hold = post("hold.txt", &["--name", "hold"]);
    assert!(figure(&hold, "hold_thd_dbc") < -80.0, "{hold:?}");
}

// Bandwidth

/// Ladder of the bandwidth bench: each tone's name in MHz and its bin of 64.
const LADDER: [(f64, f64); 15] = [
    (200.0, 1.0),
    (300.0, 4.0),
    (400.0, 10.0),
    (600.0, 1.0),
    (800.0, 4.0),
    (1000.0, 10.0),
    (1200.0, 1.0),
    (1400.0, 4.0),
    (1600.0, 10.0),
    (1800.0, 1.0),
    (2000.0, 4.0),
    (2500.0, 10.0),
    (3000.0, 1.0),
    (3500.0, 4.0),
    (4000.0, 10.0),
];

/// Gain in dB of a tone against the reference in its bin for a stand-in that joins in to a hold
/// capacitor through 1 ohm for the 0.53 ns of the pulse and its edges. The capacitor first shares
/// charge with the 10 fF at in, and then settles through the source with the time constant of
/// both.
fn tone_gain_db(name_mhz: f64, bin: f64, hold_farads: f64) -> f64 {
    let on = 0.53e-9;
    let input_farads = 10e-15;
    let total = input_farads + hold_farads;
    let tau = 1001.0 * total;
    let kept = (-on / tau).exp();
    let response = |frequency: f64| {
        let omega = 2.0 * PI * frequency;
        let turn = |angle: f64| (angle.cos(), -angle.sin());
        let divide = |(a, b): (f64, f64), (c, d): (f64, f64)| {
            let size = c * c + d * d;
            ((a * c + b * d) / size, (b * c - a * d) / size)
        };
        let (cosine, sine) = turn(omega * on);
        let shared = divide(
            (
                kept * input_farads / total * cosine,
                kept * input_farads / total * sine,
            ),
            (1.0, omega * 1000.0 * input_farads),
        );
        let settled = divide((1.0 - kept * cosine, -kept * sine), (1.0, omega * tau));
        (shared.0 + settled.0).hypot(shared.1 + settled.1)
    };
    let offset = bin * 156250.0;
    20.0 * (response(name_mhz * 1e6 + offset) / response(offset)).log10()
}

/// The bench's 3 dB point between the first tone below -3 dB and the one before it, if the
/// tones bracket it.
fn interpolated(gains: &[f64]) -> Option<f64> {
    let tone = (1..gains.len()).find(|tone| gains[*tone] < -3.0)?;
    let (low, high) = (LADDER[tone - 1].0, LADDER[tone].0);
    (gains[tone - 1] >= -3.0)
        .then(|| low + (high - low) * (-3.0 - gains[tone - 1]) / (gains[tone] - gains[tone - 1]))
}

/// The bandwidth bench with tighter tolerances. The stand-ins' linear elements let ngspice step
/// tens of picoseconds inside the windows, which takes 0.5 dB off the 1 GHz tone. The monitor's
/// own edges keep its steps short, and its 3 dB point at tt moves by 0.6 % with trtol=1 and
/// reltol=1e-4.
fn bandwidth_text() -> String {
    let text = bench_text("bandwidth");
    assert!(text.contains("set num_threads=1\n"));
    text.replace(
        "set num_threads=1\n",
        "set num_threads=1\noption trtol=1 reltol=1e-5\n",
    )
}

fn gains(values: &BTreeMap<String, f64>) -> Vec<f64> {
    LADDER
        .iter()
        .map(|(name, _)| figure(values, &format!("gain_db_{name:04}mhz")))
        .collect()
}

#[test]
fn bandwidth_of_a_track_and_hold_by_hand() {
    let (values, _) = run("bandwidth_210ps", &bandwidth_text(), "track_210ps").unwrap();
    let measured = gains(&values);
    let by_hand: Vec<f64> = LADDER
        .iter()
        .map(|(name, bin)| tone_gain_db(*name, *bin, 200e-15))
        .collect();
    for ((measured, by_hand), (name, _)) in measured.iter().zip(&by_hand).zip(LADDER) {
        within(*measured, *by_hand, 0.1, &format!("gain at {name} MHz"));
    }
    let expected = interpolated(&by_hand).unwrap();
    assert!((800.0..1000.0).contains(&expected), "{expected}");
    within(
        figure(&values, "bw3db_mhz"),
        expected,
        0.005 * expected,
        "bw3db_mhz",
    );
}

#[test]
fn bandwidth_above_the_ladder_prints_no_value() {
    let (values, _) = run("bandwidth_20ps", &bandwidth_text(), "track_20ps").unwrap();
    let measured = gains(&values);
    assert!(measured.iter().all(|gain| *gain > -3.0), "{measured:?}");
    within(
        measured[14],
        tone_gain_db(4000.0, 10.0, 10e-15),
        0.05,
        "gain at 4000 MHz",
    );
    assert!(!values.contains_key("bw3db_mhz"), "{values:?}");
}

#[test]
fn bandwidth_below_the_first_tone_prints_no_value() {
    // A low-pass of 5 ns ahead of the switch takes more than 3 dB at every tone
    let (values, _) = run("bandwidth_filtered", &bandwidth_text(), "filtered").unwrap();
    let measured = gains(&values);
    assert!(measured.iter().all(|gain| *gain < -3.0), "{measured:?}");
    assert!(!values.contains_key("bw3db_mhz"), "{values:?}");
}

// Feedthrough

/// The stand-in's in, hold and out with sample at `sample` volts, from in's node equation
/// (level - in) / 1 kohm = 20 uA/V sample (in - 0.6).
fn kicked(level: f64, sample: f64) -> [f64; 3] {
    let input = (level + 0.012 * sample) / (1.0 + 0.02 * sample);
    let hold = level * (1.0 + 0.05 * sample);
    let out = hold - 0.1 * sample * (hold - 0.6);
    [input, hold, out]
}

/// Largest excursion of in from the level, and the peak-to-peak of hold and out, as sample
/// sweeps from 0 to the supply.
fn excursions(level: f64) -> [f64; 3] {
    let points: Vec<[f64; 3]> = (0..=1200)
        .map(|step| kicked(level, SUPPLY * step as f64 / 1200.0))
        .collect();
    let span = |index: usize| {
        let values = points.iter().map(|point| point[index]);
        values.clone().fold(f64::MIN, f64::max) - values.fold(f64::MAX, f64::min)
    };
    let kick = points
        .iter()
        .map(|point| (point[0] - level).abs())
        .fold(0.0, f64::max);
    [kick, span(1), span(2)]
}

#[test]
fn feedthrough_and_kickback_by_hand() {
    let (values, _) = run("feedthrough_kicked", &bench_text("feedthrough"), "kicked").unwrap();
    let decibels = |swing: f64| 20.0 * (swing / SUPPLY).log10();
    let mut worst = [f64::MIN; 3];
    for (level, suffix) in LEVELS {
        let [kick, hold, out] = excursions(level);
        let expected = [1000.0 * kick, decibels(hold), decibels(out)];
        let names = [
            format!("kickback_mv_{suffix}"),
            format!("feedthrough_db_{suffix}"),
            format!("out_feedthrough_db_{suffix}"),
        ];
        for ((name, expected), worst) in names.iter().zip(expected).zip(&mut worst) {
            within(figure(&values, name), expected, 0.01, name);
            *worst = worst.max(expected);
        }
    }

    // The worst level differs from figure to figure, and in rises at 0.25 V and falls at 0.65 V
    assert!(kicked(0.25, SUPPLY)[0] > 0.25 && kicked(0.65, SUPPLY)[0] < 0.65);
    for (name, worst) in ["kickback_mv", "feedthrough_db", "out_feedthrough_db"]
        .iter()
        .zip(worst)
    {
        within(figure(&values, name), worst, 0.01, name);
    }
    within(
        figure(&values, "kickback_mv"),
        1000.0 * excursions(0.25)[0],
        0.01,
        "kickback_mv",
    );
    within(
        figure(&values, "feedthrough_db"),
        decibels(excursions(0.65)[1]),
        0.01,
        "feedthrough_db",
    );
    within(
        figure(&values, "out_feedthrough_db"),
        decibels(excursions(0.25)[2]),
        0.01,
        "out_feedthrough_db",
    );
}

#[test]
fn feedthrough_with_a_window_past_the_run_fails() {
    let text = bench_text("feedthrough");
    assert!(text.contains("tran 0.1n 407n 0 1n\n"));
    let short = text.replace("tran 0.1n 407n 0 1n\n", "tran 0.1n 400n 0 1n\n");
    let error = run("feedthrough_short", &short, "kicked").unwrap_err();
    assert!(
        error.contains("failed") || error.contains("rror"),
        "{error}"
    );
}
