mod common;

use common::{close, work};
use std::f64::consts::PI;
use std::fs;
use std::path::Path;
use std::process::Command;
use std::sync::OnceLock;

use sarprobe::Error;
use sarprobe::aperture;
use sarprobe::circuit::Length;
use sarprobe::corner;
use sarprobe::kit::Model;
use sarprobe::lut::{self, Device as Tabulated, mos};
use sarprobe::sizing::monitor::{LEVELS, Limits};
use sarprobe::sizing::sampler::{self, Device, Edges, LevelFigures, Loads, Reference, Switch};
use sarprobe::sizing::shared::{Mim, decibels, largest, largest_magnitude, mos_tables, smallest};
use sarprobe::sizing::switch::{
    self, Bound, Conditions, CornerFigures, Shares, binding, bounds, bounds_with, figures_text,
    noise,
};
use sarprobe::sizing::{Sized, SwitchSizes};
use sarprobe::spice;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn table(device: Tabulated) -> &'static mos::Table {
    static NMOS: OnceLock<mos::Table> = OnceLock::new();
    static PMOS: OnceLock<mos::Table> = OnceLock::new();
    let cell = if device == Tabulated::Nmos {
        &NMOS
    } else {
        &PMOS
    };
    cell.get_or_init(|| {
        mos::Table::read(&lut::path(&root().join(lut::FOLDER), device, "tt"), device).unwrap()
    })
}

/// The switch at tt with the given widths in um, hold capacitance and source.
fn switch_at(level: f64, nmos: f64, pmos: f64, hold: f64, source: Option<(f64, f64)>) -> Switch {
    let n = Device::new(table(Tabulated::Nmos), nmos * 1e-6, 0.13e-6, level).unwrap();
    let p = Device::new(table(Tabulated::Pmos), pmos * 1e-6, 0.13e-6, 1.2 - level).unwrap();
    Switch {
        nmos: n,
        pmos: p,
        vdd: 1.2,
        boost: 1.2,
        reference: Reference::Source,
        edges: Edges::Ideal,
        level,
        hold,
        loads: Loads::default(),
        source,
    }
}

// Hand calculations

#[test]
fn ktc_at_100_ff_and_125_c() {
    // sqrt(1.380649e-23 * 398.15 / 100e-15) = 234.5 uV
    close(noise(100e-15), 234.5e-6, 1e-3);
}

#[test]
fn tracking_lag_at_half_alpha() {
    // (1 - 0.5) / 0.5 / (256 * 10 MHz) = 390.6 ps
    close(sampler::tracking_lag(0.5, 256, 10e6), 390.625e-12, 1e-9);
}

#[test]
fn mim_capacitance_from_area_and_perimeter() {
    // 1.5 fF/um2 * 8.16^2 + 0.04 fF/um * 4 * 8.16 = 99.88 + 1.31 fF
    let mim = Mim {
        area: 1.5e-15,
        perimeter: 4e-17,
    };
    close(mim.capacitance(Length(8160)), 101.19e-15, 1e-4);
}

#[test]
fn thd_of_a_record_with_one_percent_second_harmonic() {
    let record: Vec<f64> = (0..256)
        .map(|n| {
            let phase = 2.0 * PI * n as f64 / 256.0;
            0.45 + 0.2 * phase.sin() + 0.002 * (2.0 * phase).cos()
        })
        .collect();
    close(sampler::thd(&record), -40.0, 1e-6);
}

fn level_figures(level: f64, alpha: f64, offset: f64) -> LevelFigures {
    LevelFigures {
        level,
        held: level + offset,
        alpha,
        excursion: 1e-3,
        kickback: 1e-3,
        step: 0.0,
        bandwidth: 1e9,
    }
}

#[test]
fn tracking_thd_from_a_square_law_offset() {
    // With alpha = 1 the record is x + 0.1 (x - 0.45)^2, whose second harmonic on a 0.2 V sine is
    // 0.1 * 0.2^2 / 2 = 2 mV, 1% of the fundamental.
    let levels: Vec<LevelFigures> = (0..9)
        .map(|k| {
            let x = 0.25 + 0.05 * k as f64;
            level_figures(x, 1.0, 0.1 * (x - 0.45).powi(2))
        })
        .collect();
    close(
        sampler::tracking_thd(&levels, 0.45, 0.2, 256).unwrap(),
        -40.0,
        1e-3,
    );

    // A constant alpha and no offset only delay the record.
    let flat: Vec<LevelFigures> = (0..9)
        .map(|k| level_figures(0.25 + 0.05 * k as f64, 0.3, 0.0))
        .collect();
    assert!(sampler::tracking_thd(&flat, 0.45, 0.2, 256).unwrap() < -150.0);
    assert!(sampler::tracking_thd(&flat[..3], 0.45, 0.2, 256).is_err());
}

#[test]
fn trickle_charge_alpha_matches_the_integrated_conductance() {
    // A large hold node and an ideal source: alpha is the conductance integrated over the
    // pulse against the node, which we sum by hand over the gate ramps.
    let hold = 5e-12;
    let switch = switch_at(0.45, 1.0, 2.0, hold, None);
    let (held, _) = switch.settled().unwrap();
    let alpha = switch.alpha(held);

    let (step, mut charge) = (0.1e-12, 0.0);
    let mut t = 0.0;
    while t < 2.0 * sampler::EDGE + sampler::FLAT {
        let fraction = if t < sampler::EDGE {
            t / sampler::EDGE
        } else if t < sampler::EDGE + sampler::FLAT {
            1.0
        } else {
            1.0 - (t - sampler::EDGE - sampler::FLAT) / sampler::EDGE
        };
        let gate_n = fraction * (0.45 + 1.2);
        let gate_p = 1.2 * (1.0 - fraction);
        let conductance = (switch.nmos.current(gate_n - 0.45, 1e-4)
            + switch.pmos.current(0.45 - gate_p, 1e-4))
            / 1e-4;
        charge += conductance * step;
        t += step;
    }
    close(alpha, 1.0 - (-charge / hold).exp(), 0.03);
}

#[test]
fn window_bandwidth_follows_the_boxcar_and_the_exponential_window() {
    // A slow switch into a large node samples the boxcar of the pulse, 0.443 / 0.5 ns.
    let slow = switch_at(0.45, 1.0, 2.0, 5e-12, None);
    let (held, _) = slow.settled().unwrap();
    close(slow.bandwidth(held).unwrap(), aperture::boxcar(0.5e-9), 0.1);

    // A fast one settles, and its window is an exponential of R_on C cut off by the pulse.
    let hold = 300e-15;
    let fast = switch_at(0.45, 3.0, 6.0, hold, None);
    let (held, _) = fast.settled().unwrap();
    let resistance = 1e-4 / (fast.nmos.current(1.2, 1e-4) + fast.pmos.current(0.45, 1e-4));
    let expected = aperture::exponential_window(0.5e-9, resistance * hold);
    close(fast.bandwidth(held).unwrap(), expected, 0.1);
}

#[test]
fn the_bench_source_lowers_the_bandwidth() {
    // Design review R7: the 1 kohm source, not the switch, sets the window.
    let alone = switch_at(0.45, 3.0, 6.0, 300e-15, None);
    let loaded = switch_at(0.45, 3.0, 6.0, 300e-15, Some((1e3, 10e-15)));
    let (a, _) = alone.settled().unwrap();
    let (b, _) = loaded.settled().unwrap();
    let ratio = loaded.bandwidth(b).unwrap() / alone.bandwidth(a).unwrap();
    assert!(ratio < 0.7, "{ratio}");
    // With the source, the window is nearly that of (R_on + 1 kohm) C.
    let resistance = 1e-4 / (loaded.nmos.current(1.2, 1e-4) + loaded.pmos.current(0.45, 1e-4));
    close(
        loaded.bandwidth(b).unwrap(),
        aperture::exponential_window(0.5e-9, (resistance + 1e3) * 300e-15),
        0.15,
    );
}

// Fingers

/// The tt corner with its tables as every sizing reads them.
fn tt_conditions() -> Conditions {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    let tt = corner::find(&corners, "tt").unwrap().clone();
    let (nmos, pmos) = mos_tables(&root().join(lut::FOLDER), &tt).unwrap();
    let mim = Mim {
        area: 1.5e-15,
        perimeter: 4e-17,
    };
    Conditions::new(tt, nmos, pmos, mim, 0.708, 42e-15).unwrap()
}

fn transistor(model: Model, width: i64) -> Sized {
    Sized {
        model,
        width: Length(width),
        length: Length(130),
        fingers: 1,
        units: 1,
    }
}

#[test]
fn model_devices_are_the_fingers_of_their_own_width() {
    // Biases on the model's 5 mV grids, where it reads its finger without a grid of its own
    // between. At 0.5 um and 5 um the current per um differs by more than 5%, so a model that
    // scaled one width to the other would miss by far more than the tolerance.
    let conditions = tt_conditions();
    let level = 0.45;
    for (model, table, vsb) in [
        (Model::LvNmos, &conditions.nmos, level),
        (Model::LvPmos, &conditions.pmos, 1.2 - level),
    ] {
        let mut per_um = Vec::new();
        for width in [500, 5000] {
            let sized = transistor(model, width);
            let built = conditions.device(&sized, level).unwrap();
            assert!(std::sync::Arc::ptr_eq(
                &built,
                &conditions.device(&sized, level).unwrap()
            ));
            let finger = table.finger(width as f64 * 1e-9, 0.13e-6).unwrap();
            for (vgs, vds) in [(0.6, 0.05), (0.9, 0.1), (1.2, 0.02)] {
                close(
                    built.current(vgs, vds),
                    finger.at(vgs, vds, vsb).unwrap().id,
                    0.01,
                );
            }
            for vgs in [-0.3, 0.3, 0.9] {
                close(
                    built.coupling(vgs),
                    finger.at(vgs, 0.0, vsb).unwrap().cgd,
                    0.01,
                );
            }
            per_um.push(finger.at(0.6, 0.05, vsb).unwrap().id / width as f64);
        }
        let change = per_um[1] / per_um[0] - 1.0;
        assert!(change.abs() > 0.05, "{model:?}: {change}");
    }
}

#[test]
fn switch_resistance_and_open_capacitance_come_from_the_fingers() {
    let conditions = tt_conditions();
    let sizes = SwitchSizes {
        nmos: transistor(Model::LvNmos, 500),
        pmos: transistor(Model::LvPmos, 5000),
        ..SwitchSizes::plan()
    };
    let nmos = conditions.nmos.finger(0.5e-6, 0.13e-6).unwrap();
    let pmos = conditions.pmos.finger(5e-6, 0.13e-6).unwrap();
    let level = 0.25;
    let on = nmos.at(conditions.boost(level), 0.0, level).unwrap();
    close(
        conditions.nmos_resistance(level, Length(500)).unwrap(),
        1.0 / on.gds,
        1e-9,
    );
    let open = nmos.at(-level, 0.0, level).unwrap().cdd
        + pmos.at(level - 1.2, 0.0, 1.2 - level).unwrap().cdd;
    close(
        conditions.open_capacitance(level, &sizes).unwrap(),
        open,
        1e-9,
    );
}

// Second simulation

/// Figures of study/ideal_switch.sh dc at tt, kept in a generated case file.
fn study_values() -> std::collections::BTreeMap<String, f64> {
    let text = fs::read_to_string(root().join("tests/cases/sizing/ideal_switch_tt.txt")).unwrap();
    spice::parse_values(&text).unwrap()
}

#[test]
fn model_agrees_with_the_ideal_gate_simulation_at_tt() {
    let values = study_values();
    let size = |name: &str| spice::value(&values, name).unwrap();
    let mim = Mim {
        area: 1.5e-15,
        perimeter: 4e-17,
    };
    // The study's hold node carries 42 fF for the buffer's input.
    let hold = mim.capacitance(Length((size("hold_side_um") * 1000.0).round() as i64)) + 42e-15;
    for level in LEVELS {
        let mv = (level * 1000.0).round() as i64;
        let model = switch_at(
            level,
            size("nmos_w_um"),
            size("pmos_w_um"),
            hold,
            Some((1e3, 10e-15)),
        );
        let figures = sampler::level_figures(&model, false).unwrap();
        close(
            figures.excursion * 1e3,
            size(&format!("excursion_mv_{mv}mv")),
            0.2,
        );
        close(
            figures.kickback * 1e3,
            size(&format!("kickback_mv_{mv}mv")),
            0.2,
        );
        close(figures.alpha, size(&format!("alpha_{mv}mv")), 0.05);
    }
}

// Worst values and bounds

#[test]
fn worst_values_are_found_in_either_order() {
    for values in [[1.0, -3.0, 2.0], [2.0, -3.0, 1.0], [-3.0, 2.0, 1.0]] {
        assert_eq!(largest(values), 2.0);
        assert_eq!(smallest(values), -3.0);
        assert_eq!(largest_magnitude(values), -3.0);
    }
    assert_eq!(largest_magnitude([2.0, 1.0]), 2.0);
    assert_eq!(largest_magnitude([1.0, 2.0]), 2.0);
}

fn corner_figures(
    name: &str,
    feedthrough_excursion: f64,
    offset: f64,
    thd: f64,
    node: f64,
) -> CornerFigures {
    let levels = LEVELS
        .iter()
        .map(|&level| LevelFigures {
            excursion: feedthrough_excursion,
            ..level_figures(level, 0.9, offset)
        })
        .collect();
    CornerFigures {
        corner: name.to_string(),
        vdd: 1.2,
        hold: node - 45e-15,
        buffer_input: 42e-15,
        open_hold_side: 3e-15,
        node,
        nmos_resistance: 500.0,
        levels,
        thd,
        noise: noise(node),
        alone_bandwidth: 2e9,
    }
}

fn limits() -> Limits {
    Limits::read(&root().join(corner::MONITOR_LIMITS)).unwrap()
}

fn shares() -> Shares {
    Shares::of(&limits())
}

fn bound<'a>(bounds: &'a [Bound], name: &str) -> &'a Bound {
    bounds.iter().find(|bound| bound.name == name).unwrap()
}

#[test]
fn bounds_take_the_worst_corner_in_either_order() {
    let mild = corner_figures("a", 1e-3, 0.5e-3, -70.0, 100e-15);
    let harsh = corner_figures("b", 4e-3, -1.5e-3, -60.0, 60e-15);
    for (figures, worst) in [
        (vec![mild.clone(), harsh.clone()], 1),
        (vec![harsh, mild], 0),
    ] {
        let found = bounds(&figures, &shares());
        for name in [
            "feedthrough",
            "THD",
            "offset magnitude",
            "kT/C noise at 125 C",
        ] {
            assert_eq!(bound(&found, name).corner_index, worst, "{name}");
        }
        close(
            bound(&found, "feedthrough").worst,
            decibels(4e-3 / 1.2),
            1e-9,
        );
        close(bound(&found, "offset magnitude").worst, 1.5, 1e-9);
        close(bound(&found, "THD").margin, shares().thd_dbc + 60.0, 1e-9);
    }
}

#[test]
fn a_bound_just_past_its_limit_fails() {
    // Offset 1 uV past the 2 mV bound, and feedthrough 0.01 dB past -46 dB.
    let offset = corner_figures("a", 1e-3, 2.001e-3, -70.0, 100e-15);
    assert!(bound(&bounds(&[offset], &shares()), "offset magnitude").margin < 0.0);
    let inside = corner_figures("a", 1e-3, 1.999e-3, -70.0, 100e-15);
    assert!(bound(&bounds(&[inside], &shares()), "offset magnitude").margin > 0.0);
    let excursion = 1.2 * 10f64.powf((shares().feedthrough_db + 0.01) / 20.0);
    let loud = corner_figures("a", excursion, 0.0, -70.0, 100e-15);
    assert!(bound(&bounds(&[loud], &shares()), "feedthrough").margin < 0.0);
}

#[test]
fn the_thd_limit_of_the_fallback_search_is_judged_just_past_it() {
    // THD 0.01 dB past the row's -50 dBc fails against the row and passes nothing tighter.
    let (shares, row) = (shares(), limits().thd_max_dbc);
    let past = corner_figures("a", 1e-3, 0.5e-3, row + 0.01, 100e-15);
    assert!(bound(&bounds_with(&[past.clone()], &shares, row), "THD").margin < 0.0);
    assert!(bound(&bounds(&[past], &shares), "THD").margin < 0.0);
    let inside = corner_figures("a", 1e-3, 0.5e-3, row - 0.01, 100e-15);
    assert!(bound(&bounds_with(&[inside.clone()], &shares, row), "THD").margin > 0.0);
    assert!(bound(&bounds(&[inside], &shares), "THD").margin < 0.0);
}

#[test]
fn the_binding_bound_has_the_least_share_of_margin_in_either_order() {
    let make = |name, limit: f64, margin: f64| Bound {
        name,
        limit,
        unit: "",
        worst: limit - margin,
        corner_index: 0,
        margin,
    };
    let tight = make("offset magnitude", 2.0, 0.2);
    let loose = make("THD", -55.0, 10.0);
    assert_eq!(binding(&[tight, loose]).unwrap().name, "offset magnitude");
    assert_eq!(binding(&[loose, tight]).unwrap().name, "offset magnitude");
    assert!(binding(&[]).is_none());
}

// Figures file

#[test]
fn figures_file_has_a_line_per_figure_and_corner() {
    let figures = vec![
        corner_figures("tt", 1e-3, 0.5e-3, -70.0, 100e-15),
        corner_figures("ss_cold", 2e-3, 0.7e-3, -65.0, 110e-15),
    ];
    let text = figures_text(&figures);
    assert!(text.starts_with("# Generated by sarprobe size switch"));
    let values = spice::parse_values(&text).unwrap();
    for corner in ["tt", "ss_cold"] {
        for name in [
            "bandwidth_mhz",
            "hold_node_ff",
            "buffer_input_ff",
            "feedthrough_db",
            "offset_mv",
            "thd_dbc",
            "noise_uv",
            "alpha",
            "lag_ps",
            "switch_alone_bandwidth_mhz",
            "feedthrough_db_450mv",
        ] {
            assert!(
                values.contains_key(&format!("{corner}.{name}")),
                "{corner}.{name}"
            );
        }
    }
    close(values["tt.hold_node_ff"], 100.0, 1e-3);
    close(values["ss_cold.offset_mv"], 0.7, 1e-3);
    close(values["tt.buffer_input_ff"], 42.0, 1e-9);
}

// Command line

#[test]
fn sizing_without_tables_fails() {
    let folder = work("sizing_without_tables");
    let output = Command::new(env!("CARGO_BIN_EXE_sarprobe"))
        .args([
            "size",
            "switch",
            "--build",
            folder.to_str().unwrap(),
            "--tables",
            folder.to_str().unwrap(),
        ])
        .current_dir(root())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("run sarprobe sweep"));
}

#[test]
fn sizing_with_a_garbled_table_fails() {
    let tables = work("garbled_tables");
    for entry in fs::read_dir(root().join(lut::FOLDER)).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, tables.join(path.file_name().unwrap())).unwrap();
    }
    let path = lut::path(&tables, Tabulated::Pmos, "ss_hot");
    let text =
        fs::read_to_string(&path)
            .unwrap()
            .replacen("\n1.3e-7 0 0 0 ", "\n1.3e-7 0 0 0 x", 1);
    fs::write(&path, text).unwrap();
    let build = work("garbled_tables_build");
    match switch::load(&build, &tables) {
        Err(Error::Input(message)) => assert!(message.contains("cannot read"), "{message}"),
        Err(other) => panic!("{other}"),
        Ok(_) => panic!("a garbled table was read"),
    }
}

// Aperture

#[test]
fn aperture_bandwidths_match_hand_values() {
    // sin(x)/x = 1/sqrt(2) at x = 1.39156, so f = 1.39156 / (pi T).
    close(aperture::boxcar(2e-9), 221.473e6, 1e-5);
    close(aperture::boxcar(0.5e-9), 885.893e6, 1e-5);
    // With the node's pole at 1 / (2 pi 1 kohm 10 fF) = 15.92 GHz, solved by bisection.
    close(
        aperture::boxcar_with_load(2e-9, 1e3, 10e-15),
        221.445e6,
        1e-5,
    );
    close(
        aperture::boxcar_with_load(0.5e-9, 1e3, 10e-15),
        884.066e6,
        1e-5,
    );
    // An exponential window of 0.1 ns in a 0.5 ns pulse, and a slow one near the boxcar.
    close(
        aperture::exponential_window(0.5e-9, 0.1e-9),
        1606.11e6,
        1e-4,
    );
    close(aperture::exponential_window(0.5e-9, 5e-9), 886.16e6, 1e-4);
}

#[test]
fn aperture_report_needs_the_figures_file() {
    let folder = work("aperture");
    match aperture::report(&folder.join("switch.figures")) {
        Err(Error::Input(message)) => assert!(message.contains("run sarprobe size switch")),
        other => panic!("{other:?}"),
    }
    fs::write(folder.join("switch.figures"), "tt.bandwidth_mhz = 900\n").unwrap();
    match aperture::report(&folder.join("switch.figures")) {
        Err(Error::Input(message)) => assert!(message.contains("tt.switch_alone_bandwidth_mhz")),
        other => panic!("{other:?}"),
    }
    fs::write(folder.join("switch.figures"), "tt.bandwidth_mhz = 9 00\n").unwrap();
    assert!(aperture::report(&folder.join("switch.figures")).is_err());

    fs::write(
        folder.join("switch.figures"),
        "tt.bandwidth_mhz = 900\ntt.switch_alone_bandwidth_mhz = 1500\n",
    )
    .unwrap();
    let text = aperture::report(&folder.join("switch.figures")).unwrap();
    for words in [
        "221.5 MHz",
        "221.4 MHz",
        "885.9 MHz",
        "884.1 MHz",
        "1500.0 MHz",
        "900.0 MHz",
        "200.0 MHz",
        "1000 ohm",
    ] {
        assert!(text.contains(words), "{words} not in {text}");
    }
}

#[test]
fn corners_of_the_sizing_are_the_monitors() {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    assert_eq!(corners.len(), 5);
}
