mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{close, copy, work};
use sarprobe::agree::{self, MonitorPair};
use sarprobe::lut;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// -6 and -2 mV in turn. The mean is -4 and each sample lies 2 from it, so the sample sigma is
/// sqrt(30 * 4 / 29) = 2.0342 mV.
fn six_and_two() -> Vec<f64> {
    [-6.0, -2.0].repeat(15)
}

const SIX_AND_TWO_SIGMA: f64 = 2.034_190_5;

/// Offsets in mV that alternate either side of -4, with the sample sigma given.
fn alternating(sigma: f64) -> Vec<f64> {
    let step = sigma * (29.0f64 / 30.0).sqrt();
    [-4.0 - step, -4.0 + step].repeat(15)
}

/// One run log a sample, with the levels' offsets after the worst one as the bench prints them.
fn write_samples(runs: &Path, samples: &[f64]) {
    let _ = fs::remove_dir_all(runs.join("offset"));
    for (index, offset) in samples.iter().enumerate() {
        let folder = runs.join("offset").join(format!("tt_sample_{}", index + 1));
        fs::create_dir_all(&folder).unwrap();
        let log = format!(
            "No. of Data Rows : 746\n\
             offset_mv = {offset:.9e}\n\
             offset_mv_250mv = -1.000000000e+00\n\
             offset_mv_450mv = {:.9e}\n\
             offset_mv_650mv = {offset:.9e}\n\
             Note: Simulation executed from .control section\n",
            offset / 2.0
        );
        fs::write(folder.join("run.log"), log).unwrap();
    }
}

/// The case in a folder of the test's own, with the buffer's provisional sizes and offsets of
/// -6 and -2 mV. The bandwidth is 1100 MHz predicted against 1000 MHz on the bench.
fn copied(name: &str) -> PathBuf {
    let folder = work(&format!("agree_monitor/{name}"));
    copy(&root().join("tests/cases/agree_monitor"), &folder);
    fs::copy(
        root().join("tests/cases/buffer/provisional.sizes"),
        folder.join("build/sizing/buffer.sizes"),
    )
    .unwrap();
    write_samples(&folder.join("runs"), &six_and_two());
    folder
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} has no '{from}'", path.display());
    fs::write(path, text.replace(from, to)).unwrap();
}

fn set_bandwidth(folder: &Path, predicted: &str) {
    let figures = folder.join("build/sizing/sampler.figures");
    let text = fs::read_to_string(&figures).unwrap();
    let line = text
        .lines()
        .find(|line| line.starts_with("tt.bandwidth_mhz ="))
        .unwrap()
        .to_string();
    edit(&figures, &line, &format!("tt.bandwidth_mhz = {predicted}"));
}

/// The pairs with the buffer's offset prediction given in mV.
fn pairs_of(folder: &Path, offset: f64) -> Vec<MonitorPair> {
    agree::monitor(
        &folder.join("build"),
        &folder.join("runs"),
        Ok(offset * 1e-3),
    )
}

fn judged(folder: &Path, offset: f64, pending: Option<&Path>) -> (String, bool) {
    let (text, verdict) = agree::monitor_report(&pairs_of(folder, offset), pending);
    (text, verdict.is_ok())
}

/// The report's last line fails and names every word.
fn fails(text: &str, words: &[&str]) {
    let last = text.lines().last().unwrap();
    assert!(last.starts_with("agree monitor: FAIL ("), "{text}");
    for word in words {
        assert!(last.contains(word), "'{word}' is not in: {last}");
    }
}

fn passes(text: &str) {
    assert_eq!(text.lines().last(), Some("agree monitor: PASS"), "{text}");
}

// Limits

#[test]
fn the_bandwidth_pair_misses_just_past_twenty_percent_on_each_side() {
    let folder = copied("bandwidth_limits");
    for (predicted, agrees) in [
        ("1199", true),
        ("1201", false),
        ("801", true),
        ("799", false),
    ] {
        set_bandwidth(&folder, predicted);
        let pairs = pairs_of(&folder, 2.0);
        let pair = pairs[0].pair.as_ref().unwrap();
        assert_eq!(pairs[0].name, "bandwidth_mhz");
        assert_eq!(
            (pair.predicted, pair.measured),
            (predicted.parse().unwrap(), 1000.0)
        );
        assert_eq!(pair.agrees(), agrees, "{predicted}");
        let (text, passed) = judged(&folder, 2.0, None);
        assert_eq!(passed, agrees, "{text}");
    }
}

#[test]
fn the_offset_pair_misses_just_past_twenty_percent_on_each_side() {
    let folder = copied("offset_limits");
    for (ratio, agrees) in [(1.199, true), (1.201, false), (0.801, true), (0.799, false)] {
        let predicted = SIX_AND_TWO_SIGMA * ratio;
        let pairs = pairs_of(&folder, predicted);
        let pair = pairs[1].pair.as_ref().unwrap();
        assert_eq!(pairs[1].name, "offset_sigma_mv");
        assert_eq!(pair.agrees(), agrees, "{ratio}");
        let (text, passed) = judged(&folder, predicted, None);
        assert_eq!(passed, agrees, "{text}");
    }
}

#[test]
fn the_report_lists_both_pairs_and_the_note_on_the_offset() {
    let (text, passed) = judged(&copied("report"), 2.0, None);
    assert!(passed, "{text}");
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 4, "{text}");
    assert_eq!(
        lines[..2],
        [
            "bandwidth_mhz      predicted 1100.0000  bench 1000.0000   +10.0 %  agrees",
            "offset_sigma_mv    predicted    2.0000  bench    2.0342    -1.7 %  agrees",
        ]
    );
    assert!(
        lines[2].starts_with("the offset sigma predicted is the buffer's alone"),
        "{text}"
    );
    passes(&text);
}

// Sample sigma

#[test]
fn the_sample_sigma_of_the_offset_bench_by_hand() {
    let folder = copied("sample_sigma");
    let runs = folder.join("runs");
    close(agree::offset_samples_sigma(&runs).unwrap(), 2.03419, 1e-5);

    // 1 to 30 mV: the sample variance of 1..n is n (n + 1) / 12, so sqrt(77.5) = 8.8034 mV
    let ramp: Vec<f64> = (1..=30).map(f64::from).collect();
    write_samples(&runs, &ramp);
    close(agree::offset_samples_sigma(&runs).unwrap(), 8.80341, 1e-5);
    let pairs = pairs_of(&folder, 1.5);
    let pair = pairs[1].pair.as_ref().unwrap();
    assert_eq!(pair.predicted, 1.5);
    close(pair.measured, 8.80341, 1e-5);
}

// Pending list

const BANDWIDTH_ROW: &str =
    "plan:tool:agree_monitor_bandwidth  1300 MHz predicted against 1000 MHz\n";
const OFFSET_ROW: &str =
    "plan:tool:agree_monitor_offset_sigma  the pedestal's spread is not modelled\n";

#[test]
fn a_missed_pair_with_its_row_passes() {
    let folder = copied("pending_open");
    let pending = folder.join("pending");
    fs::write(
        &pending,
        format!("plan:cell:other  not built yet\n{OFFSET_ROW}{BANDWIDTH_ROW}"),
    )
    .unwrap();
    set_bandwidth(&folder, "1300");
    let (text, passed) = judged(&folder, 3.0, Some(&pending));
    assert!(passed, "{text}");
    assert!(
        text.contains("DISAGREES, open under plan:tool:agree_monitor_bandwidth"),
        "{text}"
    );
    assert!(
        text.contains("DISAGREES, open under plan:tool:agree_monitor_offset_sigma"),
        "{text}"
    );
    passes(&text);
}

#[test]
fn a_missed_pair_without_its_row_fails() {
    let folder = copied("pending_without_row");
    let pending = folder.join("pending");
    fs::write(
        &pending,
        format!("plan:cell:other  not built yet\n{BANDWIDTH_ROW}"),
    )
    .unwrap();
    set_bandwidth(&folder, "1300");
    let (text, passed) = judged(&folder, 3.0, Some(&pending));
    assert!(!passed);
    fails(&text, &["offset_sigma_mv misses by +47.5 %"]);
    assert!(
        !text.lines().last().unwrap().contains("bandwidth"),
        "{text}"
    );

    // Without a pending list every miss fails
    let (text, passed) = judged(&folder, 3.0, None);
    assert!(!passed);
    fails(
        &text,
        &[
            "bandwidth_mhz misses by +30.0 %",
            "offset_sigma_mv misses by +47.5 %",
        ],
    );
}

#[test]
fn an_agreeing_pair_under_its_row_fails() {
    let folder = copied("pending_stale");
    let pending = folder.join("pending");
    fs::write(&pending, BANDWIDTH_ROW).unwrap();
    let (text, passed) = judged(&folder, 2.0, Some(&pending));
    assert!(!passed);
    fails(
        &text,
        &[
            "bandwidth_mhz agrees while plan:tool:agree_monitor_bandwidth stands in the pending list: remove the row",
        ],
    );
}

#[test]
fn a_missing_or_garbled_pending_list_fails() {
    let folder = copied("pending_missing");
    let (text, passed) = judged(&folder, 2.0, Some(&folder.join("no_pending")));
    assert!(!passed);
    fails(&text, &["cannot read the pending list", "no_pending"]);

    let pending = folder.join("pending");
    fs::write(&pending, "plan:tool:agree_monitor_offset_sigma\n").unwrap();
    let (text, passed) = judged(&folder, 2.0, Some(&pending));
    assert!(!passed);
    fails(&text, &["pending", "gives no reason"]);
}

// Unreadable inputs

#[test]
fn a_missing_bandwidth_log_fails_and_still_shows_the_offset_pair() {
    let folder = copied("missing_log");
    fs::remove_file(folder.join("runs/bandwidth/tt/run.log")).unwrap();
    let (text, passed) = judged(&folder, 2.0, None);
    assert!(!passed);
    fails(&text, &["bandwidth/tt/run.log", "bw3db_mhz"]);
    assert!(text.starts_with("bandwidth_mhz      not judged"), "{text}");
    assert!(
        text.contains("offset_sigma_mv    predicted    2.0000"),
        "{text}"
    );

    // A missing log fails under an open row as well
    let pending = folder.join("pending");
    fs::write(&pending, BANDWIDTH_ROW).unwrap();
    let (text, passed) = judged(&folder, 2.0, Some(&pending));
    assert!(!passed);
    fails(&text, &["bandwidth/tt/run.log"]);
}

#[test]
fn a_garbled_figure_line_fails() {
    for (name, file, from, to, words) in [
        (
            "garbled_bench",
            "runs/bandwidth/tt/run.log",
            "bw3db_mhz = 1.000000000e+03",
            "bw3db_mhz = abc",
            ["bandwidth/tt/run.log", "bw3db_mhz is garbled"],
        ),
        (
            "nan_bench",
            "runs/bandwidth/tt/run.log",
            "bw3db_mhz = 1.000000000e+03",
            "bw3db_mhz = nan",
            ["bandwidth/tt/run.log", "bw3db_mhz is garbled"],
        ),
        (
            "garbled_prediction",
            "build/sizing/sampler.figures",
            "tt.bandwidth_mhz = 1100",
            "tt.bandwidth_mhz = 1100 MHz",
            ["sizing/sampler.figures", "tt.bandwidth_mhz"],
        ),
        (
            "garbled_sample",
            "runs/offset/tt_sample_7/run.log",
            "offset_mv = -",
            "offset_mv = mV -",
            ["offset/tt_sample_7/run.log", "offset_mv is garbled"],
        ),
    ] {
        let folder = copied(name);
        edit(&folder.join(file), from, to);
        let (text, passed) = judged(&folder, 2.0, None);
        assert!(!passed, "{name}");
        fails(&text, &words);
    }
}

#[test]
fn twenty_nine_samples_fail() {
    let folder = copied("twenty_nine_samples");
    fs::remove_dir_all(folder.join("runs/offset/tt_sample_30")).unwrap();
    let (text, passed) = judged(&folder, 2.0, None);
    assert!(!passed);
    fails(&text, &["offset/tt_sample_30/run.log", "offset_mv"]);
    assert!(text.contains("offset_sigma_mv    not judged"), "{text}");

    // A sample whose bench printed no offset
    let folder = copied("sample_without_offset");
    edit(
        &folder.join("runs/offset/tt_sample_12/run.log"),
        "offset_mv = ",
        "offset = ",
    );
    let (text, _) = judged(&folder, 2.0, None);
    fails(&text, &["printed no offset_mv", "tt_sample_12/run.log"]);
}

#[test]
fn a_missing_figures_file_or_figure_fails() {
    let folder = copied("missing_figures_file");
    fs::remove_file(folder.join("build/sizing/sampler.figures")).unwrap();
    let (text, passed) = judged(&folder, 2.0, None);
    assert!(!passed);
    fails(
        &text,
        &[
            "sizing/sampler.figures",
            "tt.bandwidth_mhz",
            "sarprobe size sampler",
        ],
    );

    let folder = copied("missing_figure");
    edit(
        &folder.join("build/sizing/sampler.figures"),
        "tt.bandwidth_mhz = 1100\n",
        "",
    );
    let (text, _) = judged(&folder, 2.0, None);
    fails(&text, &["sizing/sampler.figures has no tt.bandwidth_mhz"]);
}

#[test]
fn a_missing_buffer_sizes_file_fails() {
    let folder = copied("missing_sizes");
    let build = folder.join("build");
    fs::remove_file(build.join("sizing/buffer.sizes")).unwrap();
    let offset = agree::buffer_offset(&build, Path::new(lut::FOLDER));
    let pairs = agree::monitor(&build, &folder.join("runs"), offset);
    let (text, verdict) = agree::monitor_report(&pairs, None);
    assert!(verdict.is_err());
    fails(&text, &["sizing/buffer.sizes"]);
}

// The buffer's prediction from the tables

#[test]
fn the_offset_prediction_is_the_one_agree_buffer_makes() {
    let folder = copied("prediction");
    let build = folder.join("build");
    let tables = Path::new(lut::FOLDER);
    let offset = agree::buffer_offset(&build, tables).unwrap();
    let (_, _, _, expected) = agree::predictions(&build, tables).unwrap();
    assert_eq!(offset, expected);
}

// Command line

fn command(folder: &Path, pending: Option<&Path>) -> (String, bool) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_sarprobe"));
    command
        .current_dir(root())
        .args(["agree", "monitor", "--build"])
        .arg(folder.join("build"))
        .arg("--runs")
        .arg(folder.join("runs"));
    if let Some(pending) = pending {
        command.arg("--pending").arg(pending);
    }
    let output = command.output().unwrap();
    (
        String::from_utf8(output.stdout).unwrap(),
        output.status.success(),
    )
}

#[test]
fn the_command_judges_the_buffer_prediction_from_the_tables() {
    let folder = copied("command");
    let predicted =
        agree::buffer_offset(&folder.join("build"), Path::new(lut::FOLDER)).unwrap() * 1e3;

    write_samples(&folder.join("runs"), &alternating(predicted));
    let (text, passed) = command(&folder, None);
    assert!(passed, "{text}");
    passes(&text);

    // The bench's sigma two thirds of the prediction
    write_samples(&folder.join("runs"), &alternating(predicted / 1.5));
    let (text, passed) = command(&folder, None);
    assert!(!passed, "{text}");
    fails(&text, &["offset_sigma_mv misses by +50.0 %"]);

    let pending = folder.join("pending");
    fs::write(&pending, OFFSET_ROW).unwrap();
    let (text, passed) = command(&folder, Some(&pending));
    assert!(passed, "{text}");
    passes(&text);

    let (text, passed) = command(&folder, Some(&folder.join("no_pending")));
    assert!(!passed, "{text}");
    fails(&text, &["no_pending"]);
}
