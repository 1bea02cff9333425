mod common;

use common::work;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use sarprobe::Error;
use sarprobe::corner;
use sarprobe::sizing::monitor::{Limits, NOMINAL_SUPPLY};
use sarprobe::sizing::switch::Shares;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn case(name: &str) -> PathBuf {
    root().join("tests/cases/sizing").join(name)
}

/// The limits read from a file must fail with a message that names the file and the problem.
fn refused(path: &Path, problem: &str) {
    match Limits::read(path) {
        Err(Error::Input(message)) => {
            assert!(message.contains(&path.display().to_string()), "{message}");
            assert!(message.contains(problem), "{message}");
        }
        Err(other) => panic!("{other}"),
        Ok(limits) => panic!("{} was read as {limits:?}", path.display()),
    }
}

// Reader

#[test]
fn the_locked_limits_read_with_their_values() {
    let limits = Limits::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    assert_eq!(
        limits,
        Limits {
            bandwidth_min_mhz: 400.0,
            feedthrough_max_db: -40.0,
            offset_min_mv: -10.0,
            offset_max_mv: 10.0,
            thd_max_dbc: -50.0,
        }
    );
}

#[test]
fn the_sampler_shares_follow_from_the_locked_limits() {
    let limits = Limits::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    assert_eq!(
        Shares::of(&limits),
        Shares {
            feedthrough_db: -46.0,
            offset_mv: 2.0,
            thd_dbc: -55.0,
            noise_uv: 506.0,
        }
    );
}

#[test]
fn the_typical_corner_runs_at_the_nominal_supply() {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    assert_eq!(corner::find(&corners, "tt").unwrap().vdd, NOMINAL_SUPPLY);
}

#[test]
fn a_missing_limits_file_is_refused() {
    refused(&case("missing.limits.toml"), "No such file");
}

#[test]
fn a_garbled_limits_file_is_refused() {
    refused(&case("garbled.limits.toml"), "expected a right bracket");
}

#[test]
fn a_limits_file_without_the_thd_row_is_refused() {
    refused(&case("no_thd.limits.toml"), "no [[spec]] row named thd");
}

#[test]
fn a_thd_row_without_its_max_is_refused() {
    refused(
        &case("thd_without_max.limits.toml"),
        "the thd row has no max",
    );
}

#[test]
fn a_row_in_another_unit_or_given_twice_is_refused() {
    let text = fs::read_to_string(root().join(corner::MONITOR_LIMITS)).unwrap();
    let giga = text.replacen("unit = \"MHz\"", "unit = \"GHz\"", 1);
    let message = Limits::parse(&giga).unwrap_err();
    assert!(message.contains("bandwidth row is in GHz"), "{message}");
    let twice = format!("{text}\n[[spec]]\nname = \"thd\"\nmax = -50\nunit = \"dBc\"\n");
    let message = Limits::parse(&twice).unwrap_err();
    assert!(message.contains("thd row is given twice"), "{message}");
}

// Command line

/// Runs `sarprobe size switch` in a folder whose limits file is a copy of a case.
fn size_switch_with(name: &str, limits: &str) -> (bool, String) {
    let folder = work(name);
    fs::create_dir_all(folder.join("signoff")).unwrap();
    fs::copy(case(limits), folder.join(corner::MONITOR_LIMITS)).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .args(["size", "switch", "--build"])
        .arg(folder.join("build"))
        .current_dir(&folder)
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    (output.status.success(), stderr)
}

#[test]
fn size_switch_stops_on_a_garbled_limits_file() {
    let (success, stderr) = size_switch_with("garbled_limits", "garbled.limits.toml");
    assert!(!success);
    assert!(stderr.contains(corner::MONITOR_LIMITS), "{stderr}");
}

#[test]
fn size_switch_names_the_row_that_it_misses() {
    let (success, stderr) = size_switch_with("limits_without_thd", "no_thd.limits.toml");
    assert!(!success);
    assert!(stderr.contains(corner::MONITOR_LIMITS), "{stderr}");
    assert!(stderr.contains("no [[spec]] row named thd"), "{stderr}");
}
