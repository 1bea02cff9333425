use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use sarprobe::Error;
use sarprobe::circuit::Length;
use sarprobe::sizing::switch::{
    self, DevicePoint, Figures, LevelFigures, LevelPoint, OperatingPoint, Outcome, alpha,
    aperture_bandwidth, choose_hold, decibels, key, ktc_noise, largest, largest_magnitude,
    mim_capacitance, node_capacitance, on_resistance, operating_deck, overlap_step, parse_values,
    pedestal, predict, predict_level, sampling_bandwidth, settling_bandwidth, smallest,
};
use sarprobe::sizing::{SwitchSizes, sizes_file};

const SAMPLE: &str = include_str!("cases/sizing/switch_values.txt");

fn close(actual: f64, expected: f64, relative: f64) {
    assert!(
        (actual - expected).abs() <= relative * expected.abs(),
        "{actual} is not within {relative} of {expected}"
    );
}

fn sample_point() -> OperatingPoint {
    OperatingPoint::from_values(&parse_values(SAMPLE).unwrap()).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if path.exists() {
        fs::remove_dir_all(&path).unwrap();
    }
    path
}

// Parser

#[test]
fn sample_parses() {
    let point = sample_point();
    assert_eq!(point.levels.len(), 3);
    assert_eq!(point.levels[1].input, 0.45);
    assert_eq!(point.levels[1].nmos.gds, 0.00125192);
    assert_eq!(point.levels[2].pmos.gds, 0.000172527);
    assert_eq!(point.levels[0].nmos.overlap_off, 5.90789e-16);
    assert_eq!(point.mim_area, 1.5e-15);
    assert_eq!(point.mim_perimeter, 4e-17);
    assert_eq!(point.hold_capacitance, 1.01184e-13);
    point.check_hold(&SwitchSizes::plan().hold).unwrap();
}

#[test]
fn garbled_line_fails() {
    let without_equals = SAMPLE.replace("nmos.on.450mV.gds = ", "nmos.on.450mV.gds ");
    let bad_number = SAMPLE.replace(
        "nmos.on.450mV.gds = 0.00125192",
        "nmos.on.450mV.gds = 0.00125.192",
    );
    let stray_text = format!("{SAMPLE}Error: no such vector\n");
    for text in [without_equals, bad_number, stray_text] {
        assert!(matches!(parse_values(&text), Err(Error::Tool(_))), "{text}");
    }
}

#[test]
fn missing_value_fails() {
    let empty = SAMPLE.replace("nmos.on.450mV.gds = 0.00125192", "nmos.on.450mV.gds = ");
    match parse_values(&empty) {
        Err(Error::Tool(message)) => assert!(message.contains("nmos.on.450mV.gds"), "{message}"),
        other => panic!("{other:?}"),
    }

    let dropped: String = SAMPLE
        .lines()
        .filter(|line| !line.starts_with("pmos.off.650mV.cjd"))
        .map(|line| format!("{line}\n"))
        .collect();
    match OperatingPoint::from_values(&parse_values(&dropped).unwrap()) {
        Err(Error::Tool(message)) => assert!(message.contains("pmos.off.650mV.cjd"), "{message}"),
        other => panic!("{other:?}"),
    }
}

#[test]
fn repeated_value_fails() {
    let text = format!("{SAMPLE}mim.area = 1.5E-15\n");
    assert!(matches!(parse_values(&text), Err(Error::Tool(_))));
}

#[test]
fn deck_prints_every_value_it_needs() {
    let deck = operating_deck(&SwitchSizes::plan());
    assert!(deck.starts_with("* "));
    assert!(deck.contains("set num_threads=1\n"));
    assert!(deck.contains("Xnon450 drive450 boost450 level450 0 sg13_lv_nmos w=1u l=0.13u ng=1\n"));
    assert!(deck.contains("Xpon250 level250 0 drive250 vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"));
    assert!(deck.contains("Xpoff650 level650 vdd level650 vdd sg13_lv_pmos w=2u l=0.13u ng=1\n"));
    assert!(deck.contains("vboost650 boost650 0 1.85\n"));
    assert!(deck.contains("@n.xnon450.nsg13_lv_nmos[gds]"));
    assert!(!deck.contains(" m="));

    // Every echoed name with a value of one must be enough for the operating point.
    let echoed: String = deck
        .lines()
        .filter_map(|line| line.strip_prefix("echo \""))
        .map(|line| format!("{}1\n", line.split_once('$').unwrap().0))
        .collect();
    OperatingPoint::from_values(&parse_values(&echoed).unwrap()).unwrap();
    assert!(echoed.contains(&format!("{} = 1\n", key("pmos", "off", 0.25, "cjd"))));
}

// Equations against hand calculations

#[test]
fn ktc_at_100_ff_and_125_c() {
    // sqrt(1.380649e-23 * 398.15 / 100e-15) = 234.6 uV
    close(ktc_noise(100e-15, 398.15), 234.6e-6, 1e-3);
}

#[test]
fn mim_of_the_plan() {
    // 1.5 fF/um2 * 8.16^2 um2 + 0.04 fF/um * 4 * 8.16 um = 99.878 + 1.306 fF
    let side = Length(8160);
    close(
        mim_capacitance(side, side, 1.5e-15, 40e-18),
        101.184e-15,
        1e-4,
    );
}

#[test]
fn bandwidths() {
    close(aperture_bandwidth(0.5e-9), 886e6, 1e-3);
    // 1 / (2 pi 800 ohm 100 fF)
    close(settling_bandwidth(800.0, 100e-15), 1.9894e9, 1e-3);
    // A very slow switch is a boxcar of 0.5 ns, a very fast one a single pole at 1 ps.
    close(sampling_bandwidth(0.5e-9, 1.0), 885.8e6, 2e-3);
    close(sampling_bandwidth(0.5e-9, 1e-12), 159.15e9, 1e-2);
}

#[test]
fn decibels_against_vdd() {
    close(decibels(12e-3, 1.2), -40.0, 1e-9);
    close(decibels(-1.2e-3, 1.2), -60.0, 1e-9);
}

fn hand_level() -> LevelPoint {
    LevelPoint {
        input: 0.45,
        nmos: DevicePoint {
            gds: 0.16e-3,
            vgt: 0.7,
            cgg: 0.7e-15,
            overlap_on: 0.7e-15,
            overlap_off: 0.5e-15,
            junction_off: 0.3e-15,
        },
        pmos: DevicePoint {
            gds: 0.04e-3,
            vgt: -0.1,
            cgg: 0.3e-15,
            overlap_on: 0.4e-15,
            overlap_off: 0.2e-15,
            junction_off: 0.5e-15,
        },
    }
}

#[test]
fn level_by_hand() {
    let level = hand_level();

    // 98.5 fF + 0.5 + 0.3 + 0.2 + 0.5 fF of open devices
    close(node_capacitance(&level, 98.5e-15), 100e-15, 1e-9);

    let figures = predict_level(&level, 98.5e-15);
    close(figures.nmos_resistance, 6250.0, 1e-9);
    close(figures.pmos_resistance, 25000.0, 1e-9);
    close(figures.resistance, 5000.0, 1e-9);

    // 0.5 ns over 5 kohm * 100 fF is one time constant.
    close(figures.alpha, 0.632121, 1e-5);
    close(alpha(0.5e-9, 5000.0, 100e-15), 0.632121, 1e-5);
    close(figures.settling_bandwidth, 318.31e6, 1e-4);

    // nmos 0.6 fF * 1.65 V down, pmos 0.3 fF * 1.2 V up, on 100 fF
    close(figures.overlap, -6.3e-3, 1e-6);
    close(overlap_step(&level, 100e-15), -6.3e-3, 1e-6);

    // Half of 0.7 fF * 0.7 V leaves the nmos channel, the pmos is below threshold.
    close(figures.pedestal, -2.45e-3, 1e-6);
    close(pedestal(&level, 100e-15), -2.45e-3, 1e-6);

    // -6.3 mV - 2.45 mV at turn-off, 8.75 mV against 1.2 V
    close(figures.feedthrough, -8.75e-3, 1e-6);
    close(decibels(figures.feedthrough, 1.2), -42.743, 1e-4);

    // -6.3 mV - 2.45 mV / 0.632121
    close(figures.offset, -10.1758e-3, 1e-4);
}

#[test]
fn on_resistance_is_inverse_conductance() {
    close(on_resistance(1.25e-3), 800.0, 1e-12);
}

// Worst values, in both orders

#[test]
fn pickers_in_both_orders() {
    assert_eq!(largest([1.0, 2.0]), 2.0);
    assert_eq!(largest([2.0, 1.0]), 2.0);
    assert_eq!(smallest([1.0, 2.0]), 1.0);
    assert_eq!(smallest([2.0, 1.0]), 1.0);
    assert_eq!(largest_magnitude([-5.0, 3.0]), -5.0);
    assert_eq!(largest_magnitude([3.0, -5.0]), -5.0);
    assert_eq!(largest_magnitude([5.0, -3.0]), 5.0);
    assert_eq!(largest_magnitude([-3.0, 5.0]), 5.0);
}

fn level_figures(
    resistance: f64,
    alpha: f64,
    bandwidth: f64,
    feedthrough: f64,
    offset: f64,
) -> LevelFigures {
    LevelFigures {
        input: 0.45,
        node_capacitance: 100e-15,
        nmos_resistance: resistance,
        pmos_resistance: resistance,
        resistance,
        alpha,
        settling_bandwidth: bandwidth,
        sampling_bandwidth: bandwidth,
        overlap: feedthrough,
        pedestal: 0.0,
        feedthrough,
        offset,
    }
}

fn figures(levels: Vec<LevelFigures>) -> Figures {
    Figures {
        hold_capacitance: 100e-15,
        levels,
        aperture_bandwidth: 886e6,
        noise: 235e-6,
    }
}

#[test]
fn worst_levels_in_both_orders() {
    let good = level_figures(700.0, 0.99, 2e9, 1e-3, 1e-3);
    let bad = level_figures(900.0, 0.9, 1e9, -2e-3, -3e-3);
    for levels in [vec![good, bad], vec![bad, good]] {
        let figures = figures(levels);
        assert_eq!(figures.worst_resistance(), 900.0);
        assert_eq!(figures.least_alpha(), 0.9);
        assert_eq!(figures.least_bandwidth(), 1e9);
        assert_eq!(figures.worst_feedthrough(), -2e-3);
        assert_eq!(figures.worst_offset(), -3e-3);
    }
}

// Rows, just inside and just past each limit

fn failing_with(bandwidth_mhz: f64, feedthrough_db: f64, offset_mv: f64) -> Vec<&'static str> {
    let step = 1.2 * 10f64.powf(feedthrough_db / 20.0);
    figures(vec![level_figures(
        800.0,
        0.99,
        bandwidth_mhz * 1e6,
        step,
        offset_mv * 1e-3,
    )])
    .failing()
}

#[test]
fn rows_at_their_limits() {
    assert!(failing_with(401.0, -40.1, 9.9).is_empty());
    assert!(failing_with(401.0, -40.1, -9.9).is_empty());
    assert_eq!(failing_with(399.0, -40.1, 9.9), ["bandwidth"]);
    assert_eq!(failing_with(401.0, -39.9, 9.9), ["feedthrough"]);
    assert_eq!(failing_with(401.0, -40.1, 10.1), ["offset"]);
    assert_eq!(failing_with(401.0, -40.1, -10.1), ["offset"]);
}

#[test]
fn margins_against_rows() {
    let rows = figures(vec![level_figures(800.0, 0.99, 886e6, 1.2e-3, -4e-3)]).rows();
    close(rows[0].margin(), 486.0, 1e-9);
    close(rows[1].margin(), 20.0, 1e-9);
    close(rows[2].margin(), 6.0, 1e-9);
}

// Hold capacitor

#[test]
fn plan_is_kept_when_rows_are_met() {
    let plan = SwitchSizes::plan();
    let (sizes, outcome) = choose_hold(&sample_point(), &plan);
    assert_eq!(outcome, Outcome::Kept);
    assert_eq!(sizes, plan);
}

#[test]
fn failing_rows_enlarge_the_hold_capacitor() {
    let mut point = sample_point();
    for level in &mut point.levels {
        level.nmos.overlap_on *= 3.0;
        level.nmos.overlap_off *= 3.0;
        level.pmos.overlap_on = 0.0;
        level.pmos.overlap_off = 0.0;
        level.pmos.cgg = 3e-15;
        level.pmos.vgt = 0.7;
    }
    let plan = SwitchSizes::plan();
    let (sizes, outcome) = choose_hold(&point, &plan);
    assert_eq!(outcome, Outcome::Resized(vec!["feedthrough", "offset"]));
    assert_eq!(predict(&point, &plan).failing(), ["feedthrough", "offset"]);
    assert_eq!(sizes.nmos, plan.nmos);
    assert_eq!(sizes.pmos, plan.pmos);

    let side = sizes.hold.width.0;
    assert_eq!(sizes.hold.length.0, side);
    assert_eq!(side % 10, 0);
    assert!(side > plan.hold.width.0);
    assert!(predict(&point, &sizes).failing().is_empty());
    let smaller = switch::with_hold_side(&plan, side - 10);
    assert_eq!(predict(&point, &smaller).failing(), ["offset"]);
}

#[test]
fn unmet_offset_keeps_the_plan() {
    // A pedestal over alpha tends to Q R / (2 T) for a large capacitor, here about 11 mV. The
    // turn-off step carries the same channel charge, so feedthrough fails at the plan's size too.
    let mut point = sample_point();
    for level in &mut point.levels {
        level.nmos.cgg = 20e-15;
    }
    let plan = SwitchSizes::plan();
    let (sizes, outcome) = choose_hold(&point, &plan);
    assert_eq!(outcome, Outcome::Unmet(vec!["feedthrough", "offset"]));
    assert_eq!(sizes, plan);
}

#[test]
fn wrong_mim_terms_fail() {
    let mut point = sample_point();
    point.mim_area *= 2.0;
    assert!(matches!(
        point.check_hold(&SwitchSizes::plan().hold),
        Err(Error::Tool(_))
    ));
}

// Runs of ngspice

#[test]
fn size_writes_sizes_and_report() {
    let build = scratch("sizing_run");
    let report = switch::size(&build).unwrap();
    assert_eq!(report, build.join("sizing/switch.md"));

    let sizes = SwitchSizes::read(&sizes_file(&build, "switch")).unwrap();
    assert_eq!(sizes, SwitchSizes::plan());
    let heading = fs::read_to_string(sizes_file(&build, "switch")).unwrap();
    assert!(heading.lines().next().unwrap().contains("provisional"));

    let text = fs::read_to_string(&report).unwrap();
    assert!(text.starts_with("# Switch sizing\n"));
    assert!(text.contains("provisional"));
    assert!(text.contains("| Feedthrough | "));
    assert!(text.contains("| Offset | "));
    assert!(text.contains("| Bandwidth | "));
    assert!(build.join("sizing/run_switch/values.txt").is_file());
}

#[test]
fn missing_ngspice_is_a_tool_error() {
    let build = scratch("sizing_no_ngspice");
    let output = Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .args(["size", "switch", "--build"])
        .arg(&build)
        .env("PATH", "")
        .output()
        .unwrap();
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(1), "{message}");
    assert!(message.contains("cannot run ngspice"), "{message}");
}
