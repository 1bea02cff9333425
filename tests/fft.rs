mod common;

use common::{close, work};
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use sarprobe::Error;
use sarprobe::measure::{self, OFFSET_LIMIT, Spectrum};

const OFFSET_VOLTS: f64 = 0.45;
const AMPLITUDE_VOLTS: f64 = 0.2;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/fft")
        .join(name)
}

/// A 0.2 V sine on 0.45 V with `cycles` cycles in `count` samples and harmonics given in dBc.
fn record(count: usize, cycles: f64, harmonics: &[(usize, f64)]) -> Vec<f64> {
    (0..count)
        .map(|index| {
            let phase = 2.0 * PI * cycles * index as f64 / count as f64;
            let mut value = OFFSET_VOLTS + AMPLITUDE_VOLTS * (phase + 0.3).sin();
            for (harmonic, dbc) in harmonics {
                let amplitude = AMPLITUDE_VOLTS * 10f64.powf(dbc / 20.0);
                value += amplitude * (*harmonic as f64 * phase + 1.1 * *harmonic as f64).sin();
            }
            value
        })
        .collect()
}

fn refused(result: Result<Spectrum, Error>, words: &str) {
    match result {
        Err(Error::Input(message)) => assert!(message.contains(words), "{message}"),
        Err(other) => panic!("{other}"),
        Ok(spectrum) => panic!("measured as {spectrum:?}"),
    }
}

/// The limit of the offset in bins for a record of `periods` periods in `count` samples.
fn limit(count: usize, periods: usize) -> f64 {
    OFFSET_LIMIT * periods as f64 / count as f64
}

fn write(folder: &Path, name: &str, samples: &[f64]) -> PathBuf {
    let path = folder.join(name);
    let text: String = samples.iter().map(|value| format!("{value:e}\n")).collect();
    fs::write(&path, text).unwrap();
    path
}

fn sarprobe(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .args(arguments)
        .output()
        .unwrap()
}

// Figures

#[test]
fn a_coherent_record_gives_its_fundamental_and_distortion() {
    for (count, periods) in [(256, 1), (512, 3)] {
        let samples = record(count, periods as f64, &[(2, -60.0), (3, -70.0)]);
        let spectrum = measure::measure(&samples, periods).unwrap();
        close(spectrum.fundamental, AMPLITUDE_VOLTS, 1e-3);
        assert!((spectrum.harmonics[0] + 60.0).abs() < 0.5, "{spectrum:?}");
        assert!((spectrum.harmonics[1] + 70.0).abs() < 0.5, "{spectrum:?}");
        assert!((spectrum.thd_dbc + 59.59).abs() < 0.5, "{spectrum:?}");
        assert!(spectrum.harmonics[2..].iter().all(|hd| *hd < -200.0));
        assert!(measure::offset(&samples, periods).unwrap().abs() < 1e-9);
    }
}

#[test]
fn the_thd_agrees_with_a_hand_calculation() {
    // THD = 10 log10(10^-6 + 10^-7) = 10 log10(1.1e-6) = -59.586 dBc
    let samples = record(256, 1.0, &[(2, -60.0), (3, -70.0)]);
    let spectrum = measure::measure(&samples, 1).unwrap();
    assert!((spectrum.thd_dbc + 59.586).abs() < 0.05, "{spectrum:?}");
}

#[test]
fn the_sfdr_is_the_larger_spur() {
    let samples = record(256, 1.0, &[(2, -60.0), (3, -70.0)]);
    let spectrum = measure::measure(&samples, 1).unwrap();
    assert!((spectrum.sfdr_db - 60.0).abs() < 0.05, "{spectrum:?}");
    let samples = record(256, 1.0, &[(2, -72.0), (3, -64.0)]);
    let spectrum = measure::measure(&samples, 1).unwrap();
    assert!((spectrum.sfdr_db - 64.0).abs() < 0.05, "{spectrum:?}");

    // A spur at Nyquist is a bin of half the weight
    let mut samples = record(256, 1.0, &[(2, -60.0)]);
    for (index, value) in samples.iter_mut().enumerate() {
        *value +=
            AMPLITUDE_VOLTS * 10f64.powf(-50.0 / 20.0) * if index % 2 == 0 { 1.0 } else { -1.0 };
    }
    let spectrum = measure::measure(&samples, 1).unwrap();
    assert!((spectrum.sfdr_db - 50.0).abs() < 0.05, "{spectrum:?}");
}

#[test]
fn harmonics_need_bins_of_their_own() {
    assert_eq!(
        measure::harmonic_bins(20, 1).unwrap(),
        [2, 3, 4, 5, 6, 7, 8, 9]
    );
    assert_eq!(
        measure::harmonic_bins(32, 3).unwrap(),
        [6, 9, 12, 15, 14, 11, 8, 5]
    );
    refused(measure::measure(&record(16, 1.0, &[]), 1), "too short");
    refused(measure::measure(&record(64, 8.0, &[]), 8), "too short");
    refused(measure::measure(&record(64, 32.0, &[]), 32), "Nyquist");
}

// Coherence

#[test]
fn the_offset_has_the_sign_of_the_extra_cycles() {
    for sign in [1.0, -1.0] {
        let offset = sign * 0.8 * limit(512, 3);
        let samples = record(512, 3.0 + offset, &[(2, -60.0), (3, -70.0)]);
        close(measure::offset(&samples, 3).unwrap(), offset, 1e-3);
    }
}

#[test]
fn an_offset_just_inside_the_limit_passes_and_just_past_it_fails() {
    for (count, periods) in [(256, 1), (512, 3)] {
        for sign in [1.0, -1.0] {
            let cycles = |share: f64| periods as f64 + sign * share * limit(count, periods);
            let inside = record(count, cycles(0.8), &[(2, -60.0), (3, -70.0)]);
            assert!(measure::measure(&inside, periods).is_ok());
            let past = record(count, cycles(1.2), &[(2, -60.0), (3, -70.0)]);
            refused(measure::measure(&past, periods), "bins from bin");
        }
    }
}

#[test]
fn a_record_one_sample_short_is_refused() {
    let samples: Vec<f64> = record(256, 1.0, &[(2, -60.0)])[..255].to_vec();
    refused(measure::measure(&samples, 1), "-3.91e-3 bins from bin 1");
}

#[test]
fn a_record_of_broken_periods_is_refused() {
    refused(
        measure::measure(&record(256, 2.5, &[]), 2),
        "not coherent at J = 2",
    );
    refused(
        measure::measure(&record(256, 1.1, &[]), 1),
        "bins from bin 1",
    );
    refused(
        measure::measure(&record(256, 3.0, &[]), 1),
        "bin 3 holds more",
    );
}

// Files

#[test]
fn unreadable_records_are_refused_with_the_file_and_line() {
    refused(
        measure::measure_file(&case("missing.txt"), 1),
        "missing.txt",
    );
    refused(measure::measure_file(&case("empty.txt"), 1), "empty");
    refused(
        measure::measure_file(&case("garbled.txt"), 1),
        "garbled.txt: line 4: '0.612 0.598'",
    );
    refused(
        measure::measure_file(&case("gap.txt"), 1),
        "gap.txt: line 3",
    );
    refused(
        measure::measure_file(&case("nan.txt"), 1),
        "nan.txt: line 2",
    );
}

#[test]
fn a_record_in_the_echo_format_reads() {
    let folder = work("fft_echo");
    let path = folder.join("echo.txt");
    fs::write(&path, "  0.587554\n-3.66674E-06  \n1.2e-3\n").unwrap();
    assert_eq!(
        measure::read(&path).unwrap(),
        [0.587554, -3.66674e-6, 1.2e-3]
    );
}

// Command line

#[test]
fn the_command_prints_the_figures_with_and_without_a_name() {
    let folder = work("fft_command");
    let path = write(
        &folder,
        "hold.txt",
        &record(256, 1.0, &[(2, -60.0), (3, -70.0)]),
    );
    let file = path.to_str().unwrap();
    let mut names = vec!["fundamental_mv".to_string()];
    names.extend((2..=9).map(|harmonic| format!("hd{harmonic}_dbc")));
    names.extend(["thd_dbc".to_string(), "sfdr_db".to_string()]);

    for (prefix, arguments) in [
        ("", vec!["fft", file, "--periods", "1"]),
        (
            "hold_",
            vec!["fft", file, "--periods", "1", "--name", "hold"],
        ),
    ] {
        let output = sarprobe(&arguments);
        assert!(output.status.success());
        let stdout = String::from_utf8(output.stdout).unwrap();
        let printed: Vec<&str> = stdout
            .lines()
            .map(|line| line.split(" = ").next().unwrap())
            .collect();
        let expected: Vec<String> = names.iter().map(|name| format!("{prefix}{name}")).collect();
        assert_eq!(printed, expected);
        assert!(stdout.contains(&format!("{prefix}fundamental_mv = 200.000\n")));
        assert!(stdout.contains(&format!("{prefix}hd2_dbc = -60.00\n")));
        assert!(stdout.contains(&format!("{prefix}thd_dbc = -59.59\n")));
        assert!(stdout.contains(&format!("{prefix}hd9_dbc = -300.00\n")));
    }
}

/// The name and value of the command's last line, which is the gain with --amplitude.
fn last_figure(arguments: &[&str]) -> (String, f64) {
    let output = sarprobe(arguments);
    assert!(output.status.success(), "{arguments:?}");
    let stdout = String::from_utf8(output.stdout).unwrap();
    let (name, value) = stdout.lines().last().unwrap().split_once(" = ").unwrap();
    (name.to_string(), value.parse().unwrap())
}

#[test]
fn a_known_sine_gives_its_gain() {
    let samples = record(256, 1.0, &[(2, -60.0)]);
    let spectrum = measure::measure(&samples, 1).unwrap();
    assert!(
        (spectrum.gain(0.2004) - 0.2 / 0.2004).abs() < 1e-6,
        "{spectrum:?}"
    );
    assert!(
        (spectrum.gain(AMPLITUDE_VOLTS) - 1.0).abs() < 1e-6,
        "{spectrum:?}"
    );

    let folder = work("fft_gain");
    let path = write(&folder, "out.txt", &samples);
    let file = path.to_str().unwrap();
    let (name, gain) = last_figure(&["fft", file, "--periods", "1", "--amplitude", "0.2004"]);
    assert_eq!(name, "gain");
    assert!((gain - 0.2 / 0.2004).abs() < 1e-6, "{gain}");
    let (name, gain) = last_figure(&[
        "fft",
        file,
        "--periods",
        "1",
        "--amplitude",
        "0.2004",
        "--name",
        "out",
    ]);
    assert_eq!(name, "out_gain");
    assert!((gain - 0.2 / 0.2004).abs() < 1e-6, "{gain}");

    // A tiny amplitude is still one
    let (_, gain) = last_figure(&["fft", file, "--periods", "1", "--amplitude", "1e-9"]);
    close(gain, 2e8, 1e-6);
}

#[test]
fn the_amplitude_is_refused_unless_a_positive_voltage() {
    let folder = work("fft_amplitude_refusals");
    let path = write(&folder, "out.txt", &record(256, 1.0, &[]));
    let file = path.to_str().unwrap();
    for (value, words) in [
        (None, "--amplitude needs a value"),
        (Some("0.2V"), "--amplitude '0.2V'"),
        (Some("point2"), "--amplitude 'point2'"),
        (Some("0"), "--amplitude '0'"),
        (Some("-0.2"), "--amplitude '-0.2'"),
        (Some("inf"), "--amplitude 'inf'"),
        (Some("NaN"), "--amplitude 'NaN'"),
    ] {
        let mut arguments = vec!["fft", file, "--periods", "1", "--amplitude"];
        arguments.extend(value);
        let output = sarprobe(&arguments);
        assert_eq!(output.status.code(), Some(2), "{arguments:?}");
        assert!(output.stdout.is_empty(), "{arguments:?}");
        let stderr = String::from_utf8(output.stderr).unwrap();
        assert!(stderr.contains(words), "{stderr}");
    }
    assert!(measure::amplitude("0").is_err());
    assert!(measure::amplitude("-1e-9").is_err());
    assert_eq!(measure::amplitude("0.2").unwrap(), 0.2);
}

#[test]
fn the_command_refuses_bad_input_with_nothing_on_stdout() {
    let folder = work("fft_command_refusals");
    let path = write(&folder, "hold.txt", &record(256, 1.0, &[]));
    let file = path.to_str().unwrap();
    let garbled = case("garbled.txt");
    for (arguments, words) in [
        (vec!["fft", file, "--periods", "0"], "--periods '0'"),
        (vec!["fft", file, "--periods", "1.5"], "--periods '1.5'"),
        (vec!["fft", file], "--periods is needed"),
        (
            vec!["fft", file, "--periods", "1", "--name", "a b"],
            "--name",
        ),
        (
            vec!["fft", garbled.to_str().unwrap(), "--periods", "1"],
            "garbled.txt: line 4",
        ),
    ] {
        let output = sarprobe(&arguments);
        assert_eq!(output.status.code(), Some(2), "{arguments:?}");
        assert!(output.stdout.is_empty(), "{arguments:?}");
        let stderr = String::from_utf8(output.stderr).unwrap();
        assert!(stderr.contains(words), "{stderr}");
    }
}

#[test]
fn the_excess_over_another_record_has_the_sign_of_the_worse() {
    let folder = work("fft_against");
    let worse = write(&folder, "out.txt", &record(256, 1.0, &[(2, -50.0)]));
    let better = write(&folder, "hold.txt", &record(256, 1.0, &[(2, -60.0)]));
    let (worse, better) = (worse.to_str().unwrap(), better.to_str().unwrap());

    let (name, excess) = last_figure(&["fft", worse, "--periods", "1", "--against", better]);
    assert_eq!(name, "thd_excess_db");
    close(excess, 10.0, 1e-3);
    let (_, excess) = last_figure(&["fft", better, "--periods", "1", "--against", worse]);
    close(excess, -10.0, 1e-3);

    // Just past 1 dB reads as such
    let near = write(&folder, "near.txt", &record(256, 1.0, &[(2, -58.9)]));
    let (name, excess) = last_figure(&[
        "fft",
        near.to_str().unwrap(),
        "--periods",
        "1",
        "--name",
        "out",
        "--against",
        better,
    ]);
    assert_eq!(name, "out_thd_excess_db");
    assert!(excess > 1.0 && excess < 1.2, "{excess}");
}

#[test]
fn a_missing_or_broken_record_to_compare_with_prints_nothing() {
    let folder = work("fft_against_refusals");
    let path = write(&folder, "out.txt", &record(256, 1.0, &[(2, -60.0)]));
    let file = path.to_str().unwrap();
    let missing = folder.join("none.txt");
    let garbled = case("garbled.txt");
    let broken = write(&folder, "broken.txt", &record(256, 1.3, &[]));
    for other in [
        missing.to_str().unwrap(),
        garbled.to_str().unwrap(),
        broken.to_str().unwrap(),
    ] {
        let output = sarprobe(&["fft", file, "--periods", "1", "--against", other]);
        assert_ne!(output.status.code(), Some(0), "{other}");
        assert!(output.stdout.is_empty(), "{other}");
    }
    let output = sarprobe(&["fft", file, "--periods", "1", "--against"]);
    assert_eq!(output.status.code(), Some(2));
}
