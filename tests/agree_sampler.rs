mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{copy, work};
use sarprobe::agree::{self, CornerPair, Scale};

fn case() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/agree_sampler")
}

/// A copy of the case inputs in a folder of the test's own, with the extracted sampler of a
/// sign-off run beside sampler_dc's tt log and the committed wiring file.
fn copied(name: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let folder = work(&format!("agree_sampler/{name}"));
    copy(&case(), &folder);
    fs::copy(
        root.join("tests/fixtures/sampler_cells.spice"),
        folder.join("runs/sampler_dc/tt/cells.spice"),
    )
    .unwrap();
    // The wiring of the extraction that the case's runs hold (the release NAND's sampler), not
    // the committed file
    fs::copy(
        root.join("tests/fixtures/sampler.wiring"),
        folder.join("sampler.wiring"),
    )
    .unwrap();
    folder
}

fn pairs_of(folder: &Path) -> Result<Vec<CornerPair>, sarprobe::Error> {
    agree::sampler(
        &folder.join("build"),
        &folder.join("runs"),
        &folder.join("sampler.wiring"),
    )
}

fn edit(path: &Path, from: &str, to: &str) {
    let text = fs::read_to_string(path).unwrap();
    assert!(text.contains(from), "{} has no '{from}'", path.display());
    fs::write(path, text.replace(from, to)).unwrap();
}

fn fails(folder: &Path, words: &[&str]) {
    match pairs_of(folder) {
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
fn a_full_set_gives_seventeen_pairs_at_each_corner_and_the_wiring() {
    let pairs = pairs_of(&copied("full_set")).unwrap();
    assert_eq!(pairs.len(), 88);
    let corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"];
    for (index, corner) in corners.iter().enumerate() {
        assert!(
            pairs[17 * index..17 * (index + 1)]
                .iter()
                .all(|pair| pair.corner == *corner)
        );
    }
    let wiring: Vec<&str> = pairs[85..].iter().map(|pair| pair.figure).collect();
    assert_eq!(
        wiring,
        ["gate_n_wiring_ff", "gate_p_wiring_ff", "hold_wiring_ff"]
    );
    // The committed wiring came from this extraction
    for pair in &pairs[85..] {
        assert_eq!(pair.corner, "tt");
        assert!(pair.error().abs() < 1e-12, "{pair:?}");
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

    let (report, accepted) = agree::sampler_report(&pairs).unwrap();
    assert!(accepted);
    assert_eq!(report.lines().count(), 90);
    assert_eq!(
        report.lines().last(),
        Some("agree sampler: 3 of 88 pairs miss")
    );
    assert!(
        report.contains("acceptance, bandwidth_mhz at tt: predicted 1200.0000, bench 1230.0000")
    );
}

#[test]
fn a_set_without_misses_says_so() {
    let mut pairs = pairs_of(&copied("without_misses")).unwrap();
    for pair in &mut pairs {
        pair.bench = pair.predicted;
    }
    let (report, accepted) = agree::sampler_report(&pairs).unwrap();
    assert!(accepted);
    assert_eq!(
        report.lines().last(),
        Some("agree sampler: all 88 pairs agree")
    );
}

#[test]
fn the_acceptance_pair_misses_just_past_twenty_percent() {
    let folder = copied("acceptance");
    let figures = folder.join("build/sizing/sampler.figures");
    for (predicted, accepted) in [
        ("1475.9", true),
        ("1476.1", false),
        ("984.1", true),
        ("983.9", false),
    ] {
        let text = fs::read_to_string(&figures).unwrap();
        let line = text
            .lines()
            .find(|line| line.starts_with("tt.bandwidth_mhz_450mv"))
            .unwrap()
            .to_string();
        fs::write(
            &figures,
            text.replace(&line, &format!("tt.bandwidth_mhz_450mv = {predicted}")),
        )
        .unwrap();
        let (report, agrees) = agree::sampler_report(&pairs_of(&folder).unwrap()).unwrap();
        assert_eq!(agrees, accepted, "{predicted}: {report}");
    }
}

#[test]
fn stale_wiring_is_a_listed_miss() {
    let folder = copied("stale_wiring");
    let wiring = folder.join("sampler.wiring");
    // gate_p to vdd carries 8.3 of gate_p's 15.6 fF
    edit(&wiring, "gate_p vdd 8.27438e-15", "gate_p vdd 1.27438e-15");
    let pairs = pairs_of(&folder).unwrap();
    let stale: Vec<&str> = pairs
        .iter()
        .filter(|pair| !pair.agrees())
        .map(|pair| pair.figure)
        .filter(|figure| figure.ends_with("wiring_ff"))
        .collect();
    assert_eq!(stale, ["gate_p_wiring_ff"]);
    let (_, accepted) = agree::sampler_report(&pairs).unwrap();
    assert!(accepted);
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
    let log = folder.join("runs/undersampling/ss_hot/post.log");
    fs::remove_file(&log).unwrap();
    fails(&folder, &["undersampling/ss_hot/post.log", "hold_thd_dbc"]);

    let folder = copied("missing_figures_file");
    fs::remove_file(folder.join("build/sizing/sampler.figures")).unwrap();
    fails(&folder, &["sizing/sampler.figures", "kickback_mv_250mv"]);

    let folder = copied("missing_extraction");
    fs::remove_file(folder.join("runs/sampler_dc/tt/cells.spice")).unwrap();
    fails(&folder, &["sampler_dc/tt/cells.spice"]);

    let folder = copied("missing_wiring");
    fs::remove_file(folder.join("sampler.wiring")).unwrap();
    fails(&folder, &["sampler.wiring", "sarprobe wiring"]);
}

#[test]
fn garbled_or_incomplete_wiring_fails() {
    let folder = copied("garbled_wiring");
    edit(
        &folder.join("sampler.wiring"),
        "gate_n hold 1.741e-17",
        "gate_n hold 1.741e-17 F",
    );
    fails(&folder, &["sampler.wiring", "gate_n hold"]);

    let folder = copied("wiring_without_hold");
    let path = folder.join("sampler.wiring");
    let text = fs::read_to_string(&path).unwrap();
    let kept: String = text
        .lines()
        .filter(|line| !line.split_whitespace().any(|word| word == "hold"))
        .map(|line| format!("{line}\n"))
        .collect();
    fs::write(&path, kept).unwrap();
    fails(&folder, &["sampler.wiring", "hold"]);

    let folder = copied("extraction_without_cell");
    edit(
        &folder.join("runs/sampler_dc/tt/cells.spice"),
        ".subckt sampler ",
        ".subckt other ",
    );
    fails(&folder, &["cells.spice", "no subcircuit sampler"]);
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
    let figures = folder.join("build/sizing/sampler.figures");
    edit(&figures, "ss_cold.thd_dbc = -56\n", "");
    fails(&folder, &["sizing/sampler.figures", "ss_cold.thd_dbc"]);
}

#[test]
fn a_garbled_figure_fails() {
    let folder = copied("garbled_figure");
    let log = folder.join("runs/undersampling/tt/post.log");
    edit(&log, "hold_thd_dbc = -56.00", "hold_thd_dbc = abc");
    fails(
        &folder,
        &["undersampling/tt/post.log", "hold_thd_dbc", "garbled"],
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
    fs::remove_dir_all(folder.join("runs/bandwidth/ff_hot")).unwrap();
    fails(&folder, &["bandwidth/ff_hot/run.log", "bw3db_mhz"]);

    let folder = copied("missing_corner_prediction");
    let figures = folder.join("build/sizing/sampler.figures");
    let text = fs::read_to_string(&figures).unwrap();
    let kept: String = text
        .lines()
        .filter(|line| !line.starts_with("ss_hot."))
        .map(|line| format!("{line}\n"))
        .collect();
    fs::write(&figures, kept).unwrap();
    fails(&folder, &["sizing/sampler.figures", "ss_hot.alpha_250mv"]);
}

// Command line

fn command(folder: &Path, runs: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["agree", "sampler", "--build"])
        .arg(folder.join("build"))
        .arg("--runs")
        .arg(runs)
        .arg("--wiring")
        .arg(folder.join("sampler.wiring"))
        .output()
        .unwrap()
}

#[test]
fn the_command_lists_the_misses_and_exits_zero() {
    let folder = copied("command");
    let output = command(&folder, &folder.join("runs"));
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(output.status.success(), "{text}");
    assert_eq!(
        text.lines().last(),
        Some("agree sampler: 3 of 88 pairs miss")
    );

    // An unreadable input fails on stdout as well as in the exit status
    let output = command(&folder, &folder.join("no_runs"));
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(!output.status.success(), "{text}");
    assert!(text.starts_with("agree sampler: FAIL ("), "{text}");
}

#[test]
fn the_command_fails_when_the_acceptance_pair_misses() {
    let folder = copied("command_acceptance");
    edit(
        &folder.join("build/sizing/sampler.figures"),
        "tt.bandwidth_mhz_450mv = 1200",
        "tt.bandwidth_mhz_450mv = 1500",
    );
    let output = command(&folder, &folder.join("runs"));
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(!output.status.success(), "{text}");
    assert!(text.contains("agree sampler: 4 of 88 pairs miss"), "{text}");
    assert_eq!(
        text.lines().last(),
        Some("agree sampler: FAIL (the acceptance pair, bandwidth_mhz at tt, misses)")
    );
}

// Acceptance pair open in the pending list

fn command_with_pending(folder: &Path, pending: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["agree", "sampler", "--build"])
        .arg(folder.join("build"))
        .arg("--runs")
        .arg(folder.join("runs"))
        .arg("--wiring")
        .arg(folder.join("sampler.wiring"))
        .arg("--pending")
        .arg(pending)
        .output()
        .unwrap()
}

fn missed_acceptance(name: &str) -> PathBuf {
    let folder = copied(name);
    edit(
        &folder.join("build/sizing/sampler.figures"),
        "tt.bandwidth_mhz_450mv = 1200",
        "tt.bandwidth_mhz_450mv = 1500",
    );
    folder
}

const OPEN_ROW: &str = "plan:tool:agree_sampler_acceptance  1500 MHz predicted against 1200 MHz\n";

#[test]
fn a_missed_acceptance_pair_with_its_pending_row_passes() {
    let folder = missed_acceptance("pending_open");
    let pending = folder.join("pending");
    fs::write(
        &pending,
        format!("plan:cell:other  not built yet\n{OPEN_ROW}"),
    )
    .unwrap();
    let output = command_with_pending(&folder, &pending);
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(output.status.success(), "{text}");
    assert_eq!(
        text.lines().last(),
        Some(
            "agree sampler: the acceptance pair is open in the pending list (plan:tool:agree_sampler_acceptance)"
        )
    );
}

#[test]
fn a_missed_acceptance_pair_without_its_row_fails() {
    let folder = missed_acceptance("pending_without_row");
    let pending = folder.join("pending");
    fs::write(&pending, "plan:cell:other  not built yet\n").unwrap();
    let output = command_with_pending(&folder, &pending);
    assert!(!output.status.success());
}

#[test]
fn an_agreeing_acceptance_pair_under_a_row_fails() {
    let folder = copied("pending_stale");
    let pending = folder.join("pending");
    fs::write(&pending, OPEN_ROW).unwrap();
    let output = command_with_pending(&folder, &pending);
    let text = String::from_utf8(output.stdout).unwrap();
    assert!(!output.status.success(), "{text}");
    assert!(text.contains("remove the row"), "{text}");
}

#[test]
fn a_missing_or_garbled_pending_list_fails() {
    let folder = missed_acceptance("pending_missing");
    let output = command_with_pending(&folder, &folder.join("no_pending"));
    assert!(!output.status.success());

    let pending = folder.join("pending");
    fs::write(&pending, "plan:tool:agree_sampler_acceptance\n").unwrap();
    let output = command_with_pending(&folder, &pending);
    assert!(!output.status.success());
}
