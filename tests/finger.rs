mod common;

use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::work;
use sarprobe::Error;
use sarprobe::corner::{self, Corner};
use sarprobe::lut::{self, Device, mos, width};
use sarprobe::spice;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn table_path(device: Device, corner: &str) -> PathBuf {
    lut::path(&root().join(lut::FOLDER), device, corner)
}

fn table(device: Device, corner: &str) -> mos::Table {
    mos::Table::read(&table_path(device, corner), device).unwrap()
}

fn input_error<T: std::fmt::Debug>(result: Result<T, Error>, words: &str) {
    match result {
        Err(Error::Input(message)) => {
            assert!(message.contains(words), "'{words}' not in: {message}")
        }
        other => panic!("expected an input error with '{words}', got {other:?}"),
    }
}

// Random points

/// SplitMix64, so that the points are the same on every machine.
struct Draw(u64);

impl Draw {
    fn uniform(&mut self, low: f64, high: f64) -> f64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^= z >> 31;
        low + (high - low) * (z >> 11) as f64 / (1u64 << 53) as f64
    }

    fn logarithmic(&mut self, low: f64, high: f64) -> f64 {
        self.uniform(low.ln(), high.ln()).exp()
    }
}

fn rounded(value: f64, digits: i32) -> f64 {
    let scale = 10f64.powi(digits);
    (value * scale).round() / scale
}

/// A finger as (w, l, vgs, vds, vsb) in micrometres and volts.
type Point = [f64; 5];

const POINTS: usize = 40;
const SEED: u64 = 13;

/// Points drawn over the whole range of every axis, each off the grid of both the reference
/// table and the width data.
fn points(device: Device, seed: u64) -> Vec<Point> {
    let (vgs_low, vsb_high) = match device {
        Device::Pmos => (-1.122, 1.1),
        _ => (-0.66, 0.65),
    };
    let grids: [Vec<f64>; 5] = [
        width::WIDTHS
            .iter()
            .chain([&mos::REFERENCE_WIDTH])
            .map(|w| w * 1e6)
            .collect(),
        mos::LENGTHS
            .iter()
            .chain(&width::LENGTHS)
            .map(|l| l * 1e6)
            .collect(),
        mos::vgs_axis(device)
            .into_iter()
            .chain(width::vgs_axis(device))
            .collect(),
        mos::VDS.to_vec(),
        mos::vsb_axis(device).to_vec(),
    ];
    let mut draw = Draw(seed);
    let mut points = Vec::new();
    while points.len() < POINTS {
        let point = [
            rounded(draw.logarithmic(0.15, 10.0), 4),
            rounded(draw.logarithmic(0.13, 4.0), 4),
            rounded(draw.uniform(vgs_low, 1.32), 4),
            rounded(draw.uniform(0.0, 1.32), 4),
            rounded(draw.uniform(0.0, vsb_high), 4),
        ];
        let on_grid = point
            .iter()
            .zip(&grids)
            .any(|(value, grid)| grid.iter().any(|node| (node - value).abs() < 1e-9));
        if !on_grid {
            points.push(point);
        }
    }
    points
}

/// Fresh operating points of one finger at each point: id, gm, gds and the four capacitances
/// as the tables define them, overlaps and drain junction included.
fn simulated(device: Device, corner: &Corner, points: &[Point]) -> Vec<[f64; 7]> {
    const READS: [&str; 10] = [
        "ids", "gm", "gds", "cgg", "cgs", "cgd", "cdd", "cgsol", "cgdol", "cjd",
    ];
    let sign = if device == Device::Pmos { -1.0 } else { 1.0 };
    let mut deck = format!(
        "* {} fingers at random points\n.lib cornerMOSlv.lib {}\n.temp {}\n",
        device.name(),
        corner.mos_section(),
        corner.temperature
    );
    for (k, [w, l, vgs, vds, vsb]) in points.iter().enumerate() {
        deck += &format!(
            "vg{k} g{k} 0 {}\nvd{k} d{k} 0 {}\nvb{k} b{k} 0 {}\nx{k} d{k} g{k} 0 b{k} {} w={w}u l={l}u ng=1\n",
            sign * vgs,
            sign * vds,
            -sign * vsb,
            device.name()
        );
    }
    deck += spice::CONTROL;
    deck += "op\n";
    let mut slot = 0;
    for k in 0..points.len() {
        for read in READS {
            deck += &spice::echo_value(
                slot,
                &format!("{read}{k}"),
                &format!("@n.x{k}.n{}[{read}]", device.name()),
                "values.txt",
            );
            slot += 1;
        }
    }
    deck += ".endc\n.end\n";
    let folder = work(&format!("fingers_{}_{}", device.name(), corner.name));
    spice::run(&folder, &deck).unwrap();
    let values = spice::parse_values(&spice::output(&folder, "values.txt").unwrap()).unwrap();
    (0..points.len())
        .map(|k| {
            let [ids, gm, gds, cgg, cgs, cgd, cdd, cgsol, cgdol, cjd] =
                READS.map(|read| spice::value(&values, &format!("{read}{k}")).unwrap());
            [
                ids,
                gm,
                gds,
                cgg + cgsol + cgdol,
                cgs + cgsol,
                cgd + cgdol,
                cdd + cgdol + cjd,
            ]
        })
        .collect()
}

const NAMES: [&str; 7] = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cdd"];
const BOUNDS: [f64; 7] = [0.02, 0.02, 0.05, 0.05, 0.05, 0.05, 0.05];

/// Below 100 pA per micrometre the channel is no design point, and the cold corners' gm and gds
/// are set by leakage terms there; id, gm and gds are judged above it and the capacitances
/// everywhere.
const CURRENT_FLOOR: f64 = 100e-12;

/// The misses that tests/cases/lut/finger_misses.txt lists, as device, corner, point and column.
/// Each line also gives the error and the point.
fn listed_misses() -> BTreeSet<(String, String, usize, String)> {
    let text = fs::read_to_string(root().join("tests/cases/lut/finger_misses.txt")).unwrap();
    text.lines()
        .filter(|line| !line.starts_with('#') && !line.trim().is_empty())
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words.len(), 10, "cannot read '{line}'");
            (
                words[0].to_string(),
                words[1].to_string(),
                words[2].parse().unwrap(),
                words[3].to_string(),
            )
        })
        .collect()
}

#[test]
fn fingers_at_random_points_match_ngspice() {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    let mut misses = Vec::new();
    let mut judged = 0;
    for (offset, device) in [Device::Nmos, Device::Pmos].into_iter().enumerate() {
        for (index, corner) in corners.iter().enumerate() {
            let table = table(device, &corner.name);
            let points = points(device, SEED + (10 * offset + index) as u64);
            for (k, (point, fresh)) in points
                .iter()
                .zip(simulated(device, corner, &points))
                .enumerate()
            {
                let [w, l, vgs, vds, vsb] = *point;
                let finger = table.finger(w * 1e-6, l * 1e-6).unwrap();
                let looked_up = finger.at(vgs, vds, vsb).unwrap();
                let values = [
                    looked_up.id,
                    looked_up.gm,
                    looked_up.gds,
                    looked_up.cgg,
                    looked_up.cgs,
                    looked_up.cgd,
                    looked_up.cdd,
                ];
                let conducting = fresh[0] > CURRENT_FLOOR * w;
                for column in 0..7 {
                    if column < 3 && !conducting {
                        continue;
                    }
                    judged += 1;
                    let error = values[column] / fresh[column] - 1.0;
                    if !(error.abs() <= BOUNDS[column]) {
                        misses.push(format!(
                            "{} {} {k} {} {:+.1}% w={w}u l={l}u vgs={vgs} vds={vds} vsb={vsb}",
                            device.name(),
                            corner.name,
                            NAMES[column],
                            100.0 * error
                        ));
                    }
                }
            }
        }
    }

    // Every miss stays in the list, and the list holds no point that now passes.
    let found: BTreeSet<(String, String, usize, String)> = misses
        .iter()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (
                words[0].to_string(),
                words[1].to_string(),
                words[2].parse().unwrap(),
                words[3].to_string(),
            )
        })
        .collect();
    assert!(judged > 2000, "only {judged} values were judged");
    assert_eq!(
        found,
        listed_misses(),
        "the misses are no longer the listed ones; they are now:\n{}",
        misses.join("\n")
    );
}

// Width range and width data

#[test]
fn a_width_just_past_either_end_fails() {
    let table = table(Device::Nmos, "tt");
    for width in [0.15e-6, 10e-6, 1e-6, 0.3e-6] {
        assert!(table.finger(width, 0.5e-6).is_ok(), "{width}");
    }
    input_error(
        table.finger(0.1499e-6, 0.5e-6),
        "outside the table's finger widths",
    );
    input_error(
        table.finger(10.01e-6, 0.5e-6),
        "outside the table's finger widths",
    );
    input_error(table.finger(2e-6, 4.01e-6), "lies outside");
    input_error(table.finger(-1e-6, 0.5e-6), "must be positive");

    let sarprobe = |w: &str| {
        Command::new(env!("CARGO_BIN_EXE_sarprobe"))
            .args([
                "lookup",
                "sg13_lv_pmos",
                "--corner",
                "ss_cold",
                "--l",
                "0.5",
                "--vgs",
                "0.6",
                "--vds",
                "0.3",
                "--w",
                w,
            ])
            .current_dir(root())
            .output()
            .unwrap()
    };
    for w in ["0.1499", "10.01"] {
        let output = sarprobe(w);
        assert!(!output.status.success(), "--w {w} was accepted");
        assert!(
            String::from_utf8_lossy(&output.stderr).contains("outside the table's finger widths")
        );
    }
    let output = sarprobe("10");
    assert!(output.status.success());
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(stdout.starts_with("w = 1.000000e-5\n"), "{stdout}");
}

#[test]
fn the_reference_width_is_the_table_itself() {
    let table = table(Device::Pmos, "ff_cold");
    let finger = table.finger(1e-6, 1e-6).unwrap();
    for (vgs, vds, vsb) in [(0.55, 0.37, 0.3), (0.2, 0.9, 0.8), (-0.5, 0.05, 0.0)] {
        let (own, reference) = (
            finger.at(vgs, vds, vsb).unwrap(),
            table.at(1e-6, vgs, vds, vsb).unwrap(),
        );
        for (a, b) in own.values().iter().zip(reference.values()) {
            assert!(
                (a - b).abs() <= 1e-9 * b.abs().max(1e-30),
                "{a} against {b}"
            );
        }
    }
}

#[test]
fn a_finger_carries_its_own_values_not_the_scaled_reference() {
    // The current per micrometre of an nmos finger at L = 0.5 um, VGS = 0.7 V and VDS = 0.6 V at
    // tt rises with width, and the pmos's falls.
    let per_micrometre = |device: Device, width: f64| {
        let finger = table(device, "tt").finger(width * 1e-6, 0.5e-6).unwrap();
        finger.at(0.7, 0.6, 0.0).unwrap().id / width
    };
    let nmos: Vec<f64> = [1.0, 5.0, 10.0]
        .map(|w| per_micrometre(Device::Nmos, w))
        .to_vec();
    let pmos: Vec<f64> = [1.0, 5.0, 10.0]
        .map(|w| per_micrometre(Device::Pmos, w))
        .to_vec();
    assert!(nmos[0] < nmos[1] && nmos[1] < nmos[2], "{nmos:?}");
    assert!(pmos[0] > pmos[1] && pmos[1] > pmos[2], "{pmos:?}");
    assert!((nmos[2] / nmos[0] - 1.24).abs() < 0.02, "{nmos:?}");
    assert!((pmos[2] / pmos[0] - 0.887).abs() < 0.02, "{pmos:?}");
}

/// A copy of the tt nmos table and its width data in a folder of the test's own.
fn copied(name: &str) -> (PathBuf, PathBuf) {
    let folder = work(name);
    let source = table_path(Device::Nmos, "tt");
    let table = lut::path(&folder, Device::Nmos, "tt");
    fs::copy(&source, &table).unwrap();
    fs::copy(mos::width_path(&source), mos::width_path(&table)).unwrap();
    (table.clone(), mos::width_path(&table))
}

fn width_data_error(name: &str, change: impl Fn(&str) -> String, words: &str) {
    let (table, correction) = copied(name);
    let text = fs::read_to_string(&correction).unwrap();
    fs::write(&correction, change(&text)).unwrap();
    input_error(mos::Table::read(&table, Device::Nmos), words);
}

#[test]
fn missing_or_garbled_width_data_fails() {
    let (table, correction) = copied("width_missing");
    fs::remove_file(&correction).unwrap();
    input_error(mos::Table::read(&table, Device::Nmos), "its width data");

    let first_row = |text: &str| {
        let block = text.lines().position(|line| line.starts_with('@')).unwrap();
        text.lines().nth(block + 1).unwrap().to_string()
    };
    width_data_error(
        "width_garbled",
        |text| {
            let row = first_row(text);
            text.replacen(&format!("\n{row}\n"), &format!("\n{row} x\n"), 1)
        },
        "cannot read",
    );
    width_data_error(
        "width_short",
        |text| {
            let row = first_row(text);
            text.replacen(
                &format!("\n{row}\n"),
                &format!("\n{}\n", &row[..row.rfind(' ').unwrap()]),
                1,
            )
        },
        "7 values where 8",
    );
    width_data_error(
        "width_block",
        |text| text.replacen("\n@ 1.5e-7 1.3e-7 0 0.03 ", "\n@ 1.5e-7 1.3e-7 0 0.06 ", 1),
        "out of the grid's order",
    );
    width_data_error(
        "width_marker",
        |text| text.replacen("\n@ 1.5e-7 1.3e-7 0 0.03 ", "\n1.5e-7 1.3e-7 0 0.03 ", 1),
        "block line",
    );
    width_data_error(
        "width_truncated",
        |text| {
            text.lines()
                .take(200)
                .map(|line| format!("{line}\n"))
                .collect()
        },
        "the data end",
    );
    width_data_error(
        "width_extra",
        |text| format!("{text}0 0 0 0 0 0 0 0\n"),
        "more rows",
    );
    width_data_error(
        "width_ratio",
        |text| {
            let row = first_row(text);
            text.replacen(&format!("\n{row}\n"), "\n-1000 0 0 0 0 0 0 0\n", 1)
        },
        "not positive",
    );
    width_data_error(
        "width_axis",
        |text| text.replacen("\nvds = 0 0.03 ", "\nvds = 0 0.04 ", 1),
        "vds axis",
    );
    width_data_error(
        "width_corner",
        |text| text.replacen("\ncorner = tt\n", "\ncorner = ff_hot\n", 1),
        "corner line",
    );
    width_data_error(
        "width_kit",
        |text| text.replacen("kit = ihp-sg13g2", "kit = nokit", 1),
        "kit 'nokit'",
    );
    width_data_error(
        "width_reference",
        |text| text.replacen("\nreference = 1e-6\n", "\nreference = 2e-6\n", 1),
        "reference width",
    );
    width_data_error(
        "width_columns",
        |text| text.replacen("\ncolumns = id gm", "\ncolumns = gm id", 1),
        "columns line",
    );
    width_data_error(
        "width_none",
        |text| text.replacen("\nw = ", "\nwidths = ", 1),
        "no w line",
    );
}

// Interpolation

#[test]
fn the_monotone_curve_keeps_to_its_data() {
    let nodes = [0.0, 0.1, 0.3, 0.6];
    // Exact on a straight line, and within the two neighbours on a step, in both directions
    let line = [1.0, 1.5, 2.5, 4.0];
    assert!((mos::monotone(&nodes, &line, 0.2) - 2.0).abs() < 1e-12);
    for step in [[1.0, 1.0, 10.0, 10.0], [10.0, 10.0, 1.0, 1.0]] {
        for x in [0.12, 0.2, 0.28] {
            let value = mos::monotone(&nodes, &step, x);
            assert!((1.0..=10.0).contains(&value), "{value} at {x}");
        }
        assert_eq!(mos::monotone(&nodes, &step, 0.05), step[0]);
    }
    // A cubic through the same step swings past it, which the monotone curve is there to avoid.
    let swing = lut::lagrange(&nodes, &[1.0, 1.0, 10.0, 10.0], 0.05);
    assert!(swing < 1.0, "{swing}");
}
