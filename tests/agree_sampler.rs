mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::work;
use sarprobe::agree::{self, CornerPair, Scale};

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/agree_sampler")
}

fn copy(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy(&entry.path(), &target);
        } else {
            fs::copy(entry.path(), target).unwrap();
        }
    }
}

/// A copy of the case inputs in a folder of the test's own.
fn copied(name: &str) -> PathBuf {
    let folder = work(&format!("agree_sampler/{name}"));
    copy(&case(), &folder);
    folder
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} has no '{from}'", path.display());
    fs::write(path, text.replace(from, to)).unwrap();
}

fn fails(folder: &Path, words: &[&str]) {
    match agree::sampler(&folder.join("build"), &folder.join("runs")) {
        Ok(pairs) => panic!("read {} pairs", pairs.len()),
        Err(error) => {
            let message = error.to_string();
            for word in words {
                assert!(message.contains(word), "'{word}' is not in: {message}");
            }
        }
    }
}

fn pair(scale: Scale, predicted: f64, bench: f64) -> CornerPair {
    CornerPair {
        corner: "tt".to_string(),
        figure: "alpha",
        level: Some(0.45),
        scale,
        predicted,
        bench,
    }
}

// Full set

#[test]
fn a_full_set_gives_eleven_pairs_at_each_corner() {
    let pairs = agree::sampler(&case().join("build"), &case().join("runs")).unwrap();
    assert_eq!(pairs.len(), 55);
    let corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"];
    for (index, corner) in corners.iter().enumerate() {
        assert!(
            pairs[11 * index..11 * (index + 1)]
                .iter()
                .all(|pair| pair.corner == *corner)
        );
    }

    let mut misses: Vec<(&str, &str, Option<f64>)> = pairs
        .iter()
        .filter(|pair| !pair.agrees())
        .map(|pair| (pair.corner.as_str(), pair.figure, pair.level))
        .collect();
    misses.sort_by(|a, b| a.partial_cmp(b).unwrap());
    assert_eq!(
        misses,
        [
            ("ff_hot", "feedthrough_db", Some(0.65)),
            ("ss_cold", "alpha", Some(0.65)),
            ("tt", "kickback_mv", Some(0.45)),
        ]
    );

    let report = agree::sampler_report(&pairs).unwrap();
    assert_eq!(report.lines().count(), 57);
    assert_eq!(
        report.lines().last(),
        Some("agree sampler: 3 of 55 pairs miss")
    );
    assert!(
        report.contains("acceptance, bandwidth_mhz at tt: predicted 1200.0000, bench 1230.0000")
    );
}

#[test]
fn a_set_without_misses_says_so() {
    let mut pairs = agree::sampler(&case().join("build"), &case().join("runs")).unwrap();
    for pair in &mut pairs {
        pair.bench = pair.predicted;
    }
    let report = agree::sampler_report(&pairs).unwrap();
    assert_eq!(
        report.lines().last(),
        Some("agree sampler: all 55 pairs agree")
    );
}

// Limits

#[test]
fn a_relative_error_misses_just_past_twenty_percent() {
    assert!(!pair(Scale::Relative, 1.205, 1.0).agrees());
    assert!(!pair(Scale::Relative, 0.795, 1.0).agrees());
    assert!(pair(Scale::Relative, 1.195, 1.0).agrees());
    assert!(pair(Scale::Relative, 0.805, 1.0).agrees());
}

#[test]
fn a_decibel_error_misses_just_past_three_db() {
    assert!(!pair(Scale::Decibel, -56.9, -60.0).agrees());
    assert!(!pair(Scale::Decibel, -63.1, -60.0).agrees());
    assert!(pair(Scale::Decibel, -57.1, -60.0).agrees());
    assert!(pair(Scale::Decibel, -62.9, -60.0).agrees());
}

#[test]
fn a_zero_or_non_finite_bench_never_agrees() {
    for scale in [Scale::Relative, Scale::Decibel] {
        for bench in [0.0, f64::NAN, f64::INFINITY] {
            assert!(!pair(scale, 0.0, bench).agrees(), "{scale:?} {bench}");
        }
    }
}

// Unreadable inputs

#[test]
fn a_missing_file_fails() {
    let folder = copied("missing_file");
    let log = folder.join("runs/sampler_thd/ss_hot/post.log");
    fs::remove_file(&log).unwrap();
    fails(&folder, &["sampler_thd/ss_hot/post.log", "hold_thd_dbc"]);

    let folder = copied("missing_figures_file");
    fs::remove_file(folder.join("build/sizing/sampler.figures")).unwrap();
    fails(&folder, &["sizing/sampler.figures", "kickback_mv_250mv"]);
}

#[test]
fn a_missing_figure_fails() {
    let folder = copied("missing_figure");
    let log = folder.join("runs/sampler_dc/ff_cold/run.log");
    edit(&log, "feedthrough_db_450mv", "feedthrough_450mv");
    fails(
        &folder,
        &["sampler_dc/ff_cold/run.log", "feedthrough_db_450mv"],
    );

    let folder = copied("missing_prediction");
    let figures = folder.join("build/sizing/switch.figures");
    edit(&figures, "ss_cold.thd_dbc = -56\n", "");
    fails(&folder, &["sizing/switch.figures", "ss_cold.thd_dbc"]);
}

#[test]
fn a_garbled_figure_fails() {
    let folder = copied("garbled_figure");
    let log = folder.join("runs/sampler_thd/tt/post.log");
    edit(&log, "hold_thd_dbc = -56.00", "hold_thd_dbc = abc");
    fails(
        &folder,
        &["sampler_thd/tt/post.log", "hold_thd_dbc", "garbled"],
    );

    let folder = copied("garbled_prediction");
    let figures = folder.join("build/sizing/sampler.figures");
    edit(
        &figures,
        "tt.kickback_mv_650mv = 2",
        "tt.kickback_mv_650mv = 2 mV",
    );
    fails(&folder, &["sizing/sampler.figures", "tt.kickback_mv_650mv"]);
}

#[test]
fn a_missing_corner_fails() {
    let folder = copied("missing_corner_folder");
    fs::remove_dir_all(folder.join("runs/sampler_bandwidth/ff_hot")).unwrap();
    fails(
        &folder,
        &["sampler_bandwidth/ff_hot/run.log", "bandwidth_mhz"],
    );

    let folder = copied("missing_corner_prediction");
    let figures = folder.join("build/sizing/sampler.figures");
    let text = fs::read_to_string(&figures).unwrap();
    let kept: String = text
        .lines()
        .filter(|line| !line.starts_with("ss_hot."))
        .map(|line| format!("{line}\n"))
        .collect();
    fs::write(&figures, kept).unwrap();
    fails(
        &folder,
        &["sizing/sampler.figures", "ss_hot.kickback_mv_250mv"],
    );
}

// Command line

#[test]
fn the_command_lists_the_misses_and_exits_zero() {
    let run = |runs: &Path| {
        Command::new(env!("CARGO_BIN_EXE_sarprobe"))
            .current_dir(env!("CARGO_MANIFEST_DIR"))
            .args(["agree", "sampler", "--build"])
            .arg(case().join("build"))
            .arg("--runs")
            .arg(runs)
            .output()
            .unwrap()
    };
    let output = run(&case().join("runs"));
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(output.status.success(), "{text}");
    assert_eq!(
        text.lines().last(),
        Some("agree sampler: 3 of 55 pairs miss")
    );

    // An unreadable input fails on stdout as well as in the exit status
    let output = run(&case().join("no_runs"));
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(!output.status.success(), "{text}");
    assert!(text.starts_with("agree sampler: FAIL ("), "{text}");
}
