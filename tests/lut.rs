use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

use sarprobe::Error;
use sarprobe::corner;
use sarprobe::lut::{
    self, Device, lagrange, lagrange_positive, mismatch, mos, npn, stencil, sweep, width,
};
use sarprobe::spice::{self, Columns};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn table_path(device: Device, corner: &str) -> PathBuf {
    lut::path(&root().join(lut::FOLDER), device, corner)
}

fn text(device: Device, corner: &str) -> String {
    fs::read_to_string(table_path(device, corner)).unwrap()
}

fn nmos() -> &'static mos::Table {
    static TABLE: OnceLock<mos::Table> = OnceLock::new();
    TABLE.get_or_init(|| mos::Table::read(&table_path(Device::Nmos, "tt"), Device::Nmos).unwrap())
}

fn pmos() -> &'static mos::Table {
    static TABLE: OnceLock<mos::Table> = OnceLock::new();
    TABLE.get_or_init(|| mos::Table::read(&table_path(Device::Pmos, "tt"), Device::Pmos).unwrap())
}

fn work(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    folder
}

fn sarprobe(arguments: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .args(arguments)
        .current_dir(root())
        .output()
        .unwrap()
}

fn refused(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "accepted, stderr: {stderr}");
    assert!(stderr.contains(words), "'{words}' not in: {stderr}");
}

fn input_error<T: std::fmt::Debug>(result: Result<T, Error>, words: &str) {
    match result {
        Err(Error::Input(message)) => {
            assert!(message.contains(words), "'{words}' not in: {message}")
        }
        other => panic!("expected an input error with '{words}', got {other:?}"),
    }
}

fn within(actual: f64, expected: f64, relative: f64, what: &str) {
    assert!(
        (actual / expected - 1.0).abs() <= relative,
        "{what}: {actual:.5e} against {expected:.5e}, {:.2}% off",
        100.0 * (actual / expected - 1.0)
    );
}

// Tables against fresh operating points

/// Points off the grid in every axis, in weak, moderate and strong inversion, as (l, vgs, vds, vsb).
const NMOS_POINTS: [(f64, f64, f64, f64); 3] = [
    (0.3e-6, 0.35, 0.5, 0.1),
    (0.16e-6, 0.6, 0.25, 0.3),
    (1.5e-6, 0.9, 0.08, 0.5),
];
const PMOS_POINTS: [(f64, f64, f64, f64); 3] = [
    (0.3e-6, 0.4, 0.5, 0.1),
    (0.7e-6, 0.75, 0.9, 0.8),
    (0.16e-6, 1.1, 0.1, 0.5),
];

fn operating_points(device: Device, points: &[(f64, f64, f64, f64)]) -> Vec<(f64, f64)> {
    let sign = if device == Device::Pmos { -1.0 } else { 1.0 };
    let mut deck = format!(
        "* {} points off the table's grid\n.lib cornerMOSlv.lib mos_tt\n.temp 27\n",
        device.name()
    );
    for (k, (l, vgs, vds, vsb)) in points.iter().enumerate() {
        deck += &format!(
            "vg{k} g{k} 0 {}\nvd{k} d{k} 0 {}\nvb{k} b{k} 0 {}\nx{k} d{k} g{k} 0 b{k} {} w=1u l={}u ng=1\n",
            sign * vgs,
            sign * vds,
            -sign * vsb,
            device.name(),
            l * 1e6
        );
    }
    deck += spice::CONTROL;
    deck += "op\n";
    for k in 0..points.len() {
        for read in ["ids", "gm"] {
            deck += &spice::echo_value(
                2 * k + usize::from(read == "gm"),
                &format!("{read}{k}"),
                &format!("@n.x{k}.n{}[{read}]", device.name()),
                "values.txt",
            );
        }
    }
    deck += ".endc\n.end\n";
    let folder = work(&format!("points_{}", device.name()));
    spice::run(&folder, &deck).unwrap();
    let values = spice::parse_values(&spice::output(&folder, "values.txt").unwrap()).unwrap();
    (0..points.len())
        .map(|k| {
            (
                spice::value(&values, &format!("ids{k}")).unwrap(),
                spice::value(&values, &format!("gm{k}")).unwrap(),
            )
        })
        .collect()
}

fn check_points(table: &mos::Table, device: Device, points: &[(f64, f64, f64, f64)]) {
    for (&point, (id, gm)) in points.iter().zip(operating_points(device, points)) {
        let (l, vgs, vds, vsb) = point;
        for (axis, value) in [
            (&table.lengths, l),
            (&table.vgs, vgs),
            (&table.vds, vds),
            (&table.vsb, vsb),
        ] {
            assert!(
                !axis.iter().any(|node| (node - value).abs() < 1e-12),
                "{value} is on the grid"
            );
        }
        let looked_up = table.at(l, vgs, vds, vsb).unwrap();
        within(
            looked_up.id,
            id,
            0.02,
            &format!("{} id at {point:?}", device.name()),
        );
        within(
            looked_up.gm,
            gm,
            0.02,
            &format!("{} gm at {point:?}", device.name()),
        );
    }
}

#[test]
fn nmos_points_off_the_grid_match_ngspice() {
    check_points(nmos(), Device::Nmos, &NMOS_POINTS);
}

#[test]
fn pmos_points_off_the_grid_match_ngspice() {
    check_points(pmos(), Device::Pmos, &PMOS_POINTS);
}

#[test]
fn npn_point_off_the_grid_matches_ngspice() {
    let (temperature, current) = (33.0, 3.3e-6);
    let table = npn::Table::read(&table_path(Device::Npn, "tt")).unwrap();
    assert!(!table.temperatures.contains(&temperature) && !table.currents.contains(&current));
    let point = table.at(1, temperature, current).unwrap();

    // The base is held at the table's vbe with VCB = 0, so the collector current must come back.
    let deck = format!(
        "* npn13G2 at a point off the table's grid\n.lib cornerHBT.lib hbt_typ\n.temp {temperature}\n\
         vbase b 0 {}\nxq b b 0 0 npn13G2 Nx=1\n{}op\n{}{}.endc\n.end\n",
        point.vbe,
        spice::CONTROL,
        spice::echo_value(0, "ic", "@q.xq.qnpn13g2[ic]", "values.txt"),
        spice::echo_value(1, "gm", "@q.xq.qnpn13g2[gm]", "values.txt"),
    );
    let folder = work("points_npn");
    spice::run(&folder, &deck).unwrap();
    let values = spice::parse_values(&spice::output(&folder, "values.txt").unwrap()).unwrap();
    within(
        current,
        spice::value(&values, "ic").unwrap(),
        0.02,
        "npn13G2 collector current",
    );
    within(
        point.gm,
        spice::value(&values, "gm").unwrap(),
        0.02,
        "npn13G2 gm",
    );
}

// Interpolation

#[test]
fn lagrange_is_exact_on_cubics_and_the_positive_form_on_exponentials() {
    let nodes = [0.0, 0.1, 0.3, 0.6];
    let cubic = |x: f64| 2.0 - x + 3.0 * x * x - 5.0 * x * x * x;
    let values: Vec<f64> = nodes.iter().map(|&x| cubic(x)).collect();
    assert!((lagrange(&nodes, &values, 0.2) - cubic(0.2)).abs() < 1e-12);

    let exponential = |x: f64| (1.0 + 20.0 * x - x * x).exp();
    let values: Vec<f64> = nodes.iter().map(|&x| exponential(x)).collect();
    within(
        lagrange_positive(&nodes, &values, 0.45),
        exponential(0.45),
        1e-12,
        "exponential",
    );

    // A zero among the values falls back to the plain form.
    let values = [0.0, 1.0, 2.0, 3.0];
    assert!((lagrange_positive(&[0.0, 1.0, 2.0, 3.0], &values, 1.5) - 1.5).abs() < 1e-12);
}

#[test]
fn stencil_centres_and_clamps_at_the_ends() {
    let axis = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
    assert_eq!(stencil(&axis, 2.5, "x").unwrap(), 1);
    assert_eq!(stencil(&axis, 0.0, "x").unwrap(), 0);
    assert_eq!(stencil(&axis, 0.5, "x").unwrap(), 0);
    assert_eq!(stencil(&axis, 5.0, "x").unwrap(), 2);
    assert_eq!(stencil(&axis, 4.9, "x").unwrap(), 2);
    assert!(stencil(&axis, 5.001, "x").unwrap_err().contains("outside"));
    assert!(stencil(&axis, -0.001, "x").unwrap_err().contains("outside"));
    assert!(stencil(&axis, f64::NAN, "x").is_err());
}

#[test]
fn grid_points_return_the_table_values() {
    let table = nmos();
    let point = table.at(0.5e-6, 0.66, 0.3, 0.2).unwrap();
    let row = text(Device::Nmos, "tt")
        .lines()
        .find(|line| line.starts_with("5e-7 0.2 0.3 0.66 "))
        .unwrap()
        .split_whitespace()
        .map(|word| word.parse::<f64>().unwrap())
        .collect::<Vec<f64>>();
    within(point.id, row[4], 1e-9, "id");
    within(point.gm, row[5], 1e-9, "gm");
    within(point.cgg, row[9] * 1e-15, 1e-9, "cgg");
}

#[test]
fn gm_over_id_lookup_finds_its_gate_bias() {
    let table = nmos();
    for target in [5.0, 12.0, 20.0] {
        let vgs = table.vgs_at_gm_id(1e-6, target, 0.6, 0.1).unwrap();
        let point = table.at(1e-6, vgs, 0.6, 0.1).unwrap();
        within(point.gm / point.id, target, 1e-6, "gm/ID");
    }
    input_error(
        table.vgs_at_gm_id(1e-6, 60.0, 0.6, 0.1),
        "above the largest value",
    );
    input_error(table.vgs_at_gm_id(1e-6, 0.5, 0.6, 0.1), "below");
    input_error(table.vgs_at_gm_id(1e-6, 10.0, 0.0, 0.1), "no drain current");
    input_error(
        table.vgs_at_gm_id(1e-6, -3.0, 0.6, 0.1),
        "not a positive number",
    );
}

// Bad tables and points

#[test]
fn points_outside_the_grid_fail() {
    let table = nmos();
    input_error(table.at(0.5e-6, 1.4, 0.3, 0.2), "vgs = 1.4 lies outside");
    input_error(table.at(5e-6, 0.6, 0.3, 0.2), "lies outside");
    input_error(table.at(0.5e-6, 0.6, 1.33, 0.2), "vds = 1.33 lies outside");
    input_error(table.at(0.5e-6, 0.6, 0.3, 0.7), "vsb = 0.7 lies outside");
    input_error(table.at(0.5e-6, -0.7, 0.3, 0.2), "vgs = -0.7 lies outside");
    let bipolar = npn::Table::read(&table_path(Device::Npn, "tt")).unwrap();
    input_error(bipolar.at(3, 27.0, 1e-6), "nx = 3 is not in the table");
    input_error(bipolar.at(1, 130.0, 1e-6), "temp = 130 lies outside");
    input_error(bipolar.at(1, 27.0, 2e-4), "lies outside");
    input_error(bipolar.at(1, 27.0, 0.0), "not a positive current");
}

#[test]
fn a_missing_table_fails() {
    input_error(
        mos::Table::read(
            Path::new("tests/cases/lut/sg13_lv_nmos.nowhere.lut"),
            Device::Nmos,
        ),
        "run sarprobe sweep",
    );
    input_error(
        npn::Table::read(Path::new("tests/cases/lut/none.lut")),
        "run sarprobe sweep",
    );
}

fn parse_error(text: &str, device: Device, words: &str) {
    let message = if device == Device::Npn {
        npn::Table::parse(text).map(|_| ()).unwrap_err()
    } else {
        mos::Table::parse(text, device).map(|_| ()).unwrap_err()
    };
    assert!(message.contains(words), "'{words}' not in: {message}");
}

#[test]
fn garbled_tables_fail() {
    let good = text(Device::Nmos, "tt");
    let row = good
        .lines()
        .find(|line| line.starts_with("1.3e-7 0 0.03 0.33 "))
        .unwrap();
    let number = good.lines().position(|line| line == row).unwrap() + 1;

    let garbled = good.replacen(row, &row.replacen(' ', " 1.2.3 ", 1), 1);
    parse_error(
        &garbled,
        Device::Nmos,
        &format!("line {number}: cannot read"),
    );
    let short = good.replacen(row, &row[..row.rfind(' ').unwrap()], 1);
    parse_error(
        &short,
        Device::Nmos,
        &format!("line {number}: 12 values where 13"),
    );
    let moved = good.replacen(
        row,
        &row.replacen("1.3e-7 0 0.03 0.33", "1.3e-7 0 0.03 0.396", 1),
        1,
    );
    parse_error(&moved, Device::Nmos, "out of the grid's order");
    let dropped = good.replacen(&format!("{row}\n"), "", 1);
    parse_error(&dropped, Device::Nmos, "out of the grid's order");
    let extra = format!("{good}{row}\n");
    parse_error(&extra, Device::Nmos, "more rows than the axes allow");
    let truncated: String = good
        .lines()
        .take(40)
        .map(|line| format!("{line}\n"))
        .collect();
    parse_error(&truncated, Device::Nmos, "rows where its axes need");
    let headless = good.replacen("data\n", "", 1);
    parse_error(&headless, Device::Nmos, "line");
    parse_error("", Device::Nmos, "no data line");
}

#[test]
fn a_table_of_another_kit_or_device_fails() {
    let good = text(Device::Nmos, "tt");
    parse_error(
        &good.replacen("kit = ihp-sg13g2", "kit = nokit", 1),
        Device::Nmos,
        "kit 'nokit'",
    );
    parse_error(
        &good.replacen("kit = ihp-sg13g2\n", "", 1),
        Device::Nmos,
        "no kit line",
    );
    parse_error(&good, Device::Pmos, "holds sg13_lv_nmos, not sg13_lv_pmos");
    let bipolar = text(Device::Npn, "tt");
    parse_error(
        &bipolar.replacen("kit = ihp-sg13g2", "kit = nokit", 1),
        Device::Npn,
        "kit 'nokit'",
    );
    parse_error(
        &bipolar.replacen("\n1 -40 1e-9 ", "\n1 -40 1e-9 x", 1),
        Device::Npn,
        "cannot read",
    );
}

#[test]
fn every_table_names_its_origin_and_stays_small() {
    let mut total = 0;
    for device in Device::ALL {
        for corner in corner::read(&root().join(device.limits())).unwrap() {
            let path = table_path(device, &corner.name);
            let text = fs::read_to_string(&path).unwrap();
            total += text.len();
            assert!(
                text.starts_with("# Generated by sarprobe sweep"),
                "{}",
                path.display()
            );
            for line in [
                "kit = ihp-sg13g2".to_string(),
                format!("corner = {}", corner.name),
                format!("supply = {}", corner.vdd),
                format!("command = sarprobe sweep {}", device.name()),
            ] {
                assert!(
                    text.contains(&format!("\n{line}\n")),
                    "{line} not in {}",
                    path.display()
                );
            }
            let section = if device == Device::Npn {
                format!("section = cornerHBT.lib {}", corner.bipolar_section())
            } else {
                format!("section = cornerMOSlv.lib {}", corner.mos_section())
            };
            assert!(
                text.contains(&section),
                "{section} not in {}",
                path.display()
            );
            assert!(text.contains("\nngspice = ngspice-"), "{}", path.display());
            assert!(text.contains("\ntemperature = "), "{}", path.display());
            if device != Device::Npn {
                let correction = fs::read_to_string(mos::width_path(&path)).unwrap();
                total += correction.len();
                assert!(correction.starts_with("# Generated by sarprobe sweep"));
                assert!(correction.contains(&format!("\n{section}\n")));
                assert!(correction.contains("\nreference = 1e-6\n"));
            }
        }
    }
    total += fs::read_to_string(mismatch::path(&root().join(lut::FOLDER)))
        .unwrap()
        .len();
    assert!(total < 20_000_000, "the tables hold {total} bytes");
}

#[test]
fn mos_axes_cover_the_plan() {
    for device in [Device::Nmos, Device::Pmos] {
        for length in [0.13e-6, 0.18e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6] {
            assert!(mos::LENGTHS.iter().any(|l| (l - length).abs() < 1e-12));
        }
        let vgs = mos::vgs_axis(device);
        assert!(vgs.contains(&0.0) && vgs.contains(&1.32));
        assert!(mos::VDS.contains(&0.0) && mos::VDS.contains(&1.32));
        let vsb = mos::vsb_axis(device);
        assert!(vsb[0] == 0.0 && vsb[vsb.len() - 1] >= 0.65);
    }
    // The open pmos of the switch sits at vin - vdd, down to 0.25 - 1.32 V.
    assert!(mos::vgs_axis(Device::Pmos)[0] <= -1.07);
    assert!(mos::vsb_axis(Device::Pmos).last().unwrap() >= &1.07);
    assert!(mos::vgs_axis(Device::Nmos)[0] <= -0.65);
    let currents = npn::currents();
    assert!(currents[currents.len() - 1] / currents[0] >= 1e4);
    let temperatures = npn::temperatures();
    assert_eq!(
        (temperatures[0], temperatures[temperatures.len() - 1]),
        (-40.0, 125.0)
    );
}

// Sweep decks

#[test]
fn sweep_decks_use_one_thread_and_the_corner_sections() {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    let ss_cold = corner::find(&corners, "ss_cold").unwrap();
    let deck = sweep::mos_deck(Device::Pmos, ss_cold, mos::REFERENCE_WIDTH, &mos::LENGTHS);
    assert!(deck.starts_with("* sg13_lv_pmos lookup table at ss_cold, one finger of 1u"));
    assert!(deck.contains(".lib cornerMOSlv.lib mos_ss\n.temp -40\n"));
    assert!(deck.contains("set num_threads=1\n"));
    assert!(deck.contains("dc vgate -1.32 1.122 0.066\n"));
    assert!(deck.contains("vdrain10 d10 0 -1.32\n"));
    assert!(deck.contains("vbody3 b3 0 1.1\n"));
    assert!(!deck.contains(" m="));
    let narrow = sweep::mos_deck(Device::Nmos, ss_cold, 0.15e-6, &width::LENGTHS);
    assert!(narrow.contains("x0 d0 g 0 b0 sg13_lv_nmos w=0.15u l=0.13u ng=1\n"));
    assert_eq!(
        narrow.matches(" sg13_lv_nmos w=0.15u ").count(),
        width::LENGTHS.len() * mos::vsb_axis(Device::Nmos).len() * mos::VDS.len()
    );
    // One save line a device, as ngspice drops an overlong one.
    assert!(
        deck.lines()
            .filter(|line| line.starts_with("save "))
            .all(|line| line.len() < 1000)
    );

    let sensor = corner::read(&root().join(corner::SENSOR_LIMITS)).unwrap();
    let deck = sweep::npn_deck(corner::find(&sensor, "ss_hot").unwrap());
    assert!(deck.contains(".lib cornerHBT.lib hbt_wcs\n"));
    assert!(deck.contains("set num_threads=1\n"));
    assert_eq!(
        deck.matches("dc temp -40 125 15\n").count(),
        npn::currents().len()
    );
    assert!(deck.contains("x3 c3 b3 0 0 npn13G2 Nx=8\n"));
}

#[test]
fn a_failed_sweep_run_fails() {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    let broken = corner::Corner {
        process: "nokit".to_string(),
        ..corners[0].clone()
    };
    let folder = work("failed_sweep");
    assert!(matches!(
        sweep::mos_table(Device::Nmos, &broken, &folder, "ngspice-test"),
        Err(Error::Tool(_))
    ));
}

#[test]
fn wrdata_columns_that_are_garbled_fail() {
    let good = "v-sweep a b\n0 1 2\n1 3 4\n";
    let columns = Columns::parse(good).unwrap();
    assert_eq!(columns.index("b").unwrap(), 2);
    assert!(columns.index("c").is_err());
    for bad in [
        "",
        "v-sweep a b\n",
        "v-sweep a b\n0 1\n",
        "v-sweep a b\n0 1 x\n",
        "v-sweep a\n0 nan\n",
    ] {
        assert!(
            matches!(Columns::parse(bad), Err(Error::Tool(_))),
            "{bad:?}"
        );
    }
}

// Corners

#[test]
fn corners_come_from_the_limits_files() {
    let monitor = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    let names: Vec<&str> = monitor.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]);
    let ff_hot = corner::find(&monitor, "ff_hot").unwrap();
    assert_eq!((ff_hot.vdd, ff_hot.temperature), (1.32, 125.0));
    assert_eq!(ff_hot.capacitor_section(), "cap_bcs");
    assert_eq!(monitor[0].capacitor_section(), "cap_typ");
    input_error(corner::find(&monitor, "nokit"), "unknown corner 'nokit'");

    let base = "[[corner]]\nname = \"a\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n";
    assert_eq!(corner::parse(base).unwrap()[0].temperature, 27.0);
    assert!(
        corner::parse(&base.replace("\"tt\"", "\"nokit\""))
            .unwrap_err()
            .contains("unknown process")
    );
    assert!(
        corner::parse(&base.replace("vdd = 1.2\n", ""))
            .unwrap_err()
            .contains("no vdd")
    );
    assert!(
        corner::parse(&format!("{base}{base}"))
            .unwrap_err()
            .contains("given twice")
    );
    assert!(
        corner::parse("kind = \"analog\"\n")
            .unwrap_err()
            .contains("no [[corner]]")
    );
    assert!(corner::parse("[[corner]\n").is_err());
}

// Command line

fn lines(output: &Output) -> Vec<(String, f64)> {
    assert!(
        output.status.success(),
        "{}",
        String::from_utf8_lossy(&output.stderr)
    );
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").unwrap();
            (name.to_string(), value.parse().unwrap())
        })
        .collect()
}

#[test]
fn lookup_prints_si_values_with_the_reference_width() {
    let output = sarprobe(&[
        "lookup",
        "sg13_lv_nmos",
        "--corner",
        "tt",
        "--l",
        "0.3",
        "--vgs",
        "0.5",
        "--vds",
        "0.6",
        "--vsb",
        "0.1",
    ]);
    let values = lines(&output);
    let get = |name: &str| values.iter().find(|(n, _)| n == name).unwrap().1;
    assert_eq!(get("w"), 1e-6);
    assert_eq!(get("l"), 0.3e-6);
    let point = nmos().at(0.3e-6, 0.5, 0.6, 0.1).unwrap();
    within(get("id"), point.id, 1e-6, "id");
    within(get("gm_id"), point.gm / point.id, 1e-6, "gm_id");
    within(get("id_w"), point.id / 1e-6, 1e-6, "id_w");
    within(
        get("ft"),
        point.gm / (2.0 * std::f64::consts::PI * point.cgg),
        1e-6,
        "ft",
    );
    within(get("gain"), point.gm / point.gds, 1e-6, "gain");
    for name in ["gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd"] {
        assert!(get(name) > 0.0, "{name}");
    }

    let by_ratio = lines(&sarprobe(&[
        "lookup",
        "sg13_lv_pmos",
        "--corner",
        "ss_cold",
        "--l",
        "1",
        "--gm-id",
        "15",
        "--vds",
        "0.5",
    ]));
    within(
        by_ratio.iter().find(|(n, _)| n == "gm_id").unwrap().1,
        15.0,
        1e-6,
        "gm_id",
    );

    let bipolar = lines(&sarprobe(&[
        "lookup", "npn13G2", "--corner", "ff_cold", "--nx", "8", "--temp", "-30", "--ic", "2e-6",
    ]));
    let vbe = bipolar.iter().find(|(n, _)| n == "vbe").unwrap().1;
    assert!((0.5..0.9).contains(&vbe), "{vbe}");
}

/// An nmos lookup at tt with one option changed, dropped (empty value) or added.
fn nmos_lookup(changes: &[(&str, &str)]) -> Output {
    let mut options = vec![
        ("--corner", "tt"),
        ("--l", "0.3"),
        ("--vgs", "0.5"),
        ("--vds", "0.6"),
    ];
    for &(flag, value) in changes {
        match options.iter().position(|(name, _)| *name == flag) {
            Some(slot) if value.is_empty() => {
                options.remove(slot);
            }
            Some(slot) => options[slot].1 = value,
            None => options.push((flag, value)),
        }
    }
    let mut arguments = vec!["lookup", "sg13_lv_nmos"];
    for (flag, value) in options {
        arguments.extend([flag, value]);
    }
    sarprobe(&arguments)
}

#[test]
fn lookup_refuses_bad_requests() {
    refused(&nmos_lookup(&[("--vgs", "1.5")]), "lies outside");
    refused(
        &nmos_lookup(&[("--corner", "nokit")]),
        "unknown corner 'nokit'",
    );
    refused(
        &nmos_lookup(&[("--vgs", "")]),
        "give one of --vgs and --gm-id",
    );
    refused(&nmos_lookup(&[("--gm-id", "10")]), "give one of");
    refused(&nmos_lookup(&[("--l", "wide")]), "not a number");
    refused(&nmos_lookup(&[("--depth", "2")]), "unknown option --depth");
    refused(
        &sarprobe(&["lookup", "nfet_nokit", "--corner", "tt"]),
        "no lookup table for 'nfet_nokit'",
    );
    refused(
        &sarprobe(&[
            "lookup", "npn13G2", "--corner", "tt", "--nx", "1", "--temp", "27", "--ic", "1e-6",
            "--vgs", "0.5",
        ]),
        "is a MOS option",
    );

    let empty = work("no_tables");
    fs::create_dir_all(&empty).unwrap();
    refused(
        &nmos_lookup(&[("--tables", empty.to_str().unwrap())]),
        "run sarprobe sweep",
    );
    refused(
        &sarprobe(&["sweep", "nfet_nokit"]),
        "no lookup table for 'nfet_nokit'",
    );
    refused(
        &sarprobe(&["sweep", "all", "-j", "0"]),
        "not a positive count",
    );
}
