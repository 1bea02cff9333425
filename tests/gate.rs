mod common;

use std::path::Path;
use std::sync::OnceLock;

use sarprobe::blocks::sampler::roles;
use sarprobe::circuit::Device;
use sarprobe::corner;
use sarprobe::lut;
use sarprobe::sizing::gate::{self, Curves, GateModel, Waveforms};
use sarprobe::sizing::shared::{Mim, mos_tables};
use sarprobe::sizing::switch::Conditions;
use sarprobe::sizing::{RoleSizes, SwitchSizes};
use sarprobe::wiring::Wiring;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The sizes of the sampler that sign-off extracted.
fn sizes() -> (RoleSizes, SwitchSizes) {
    let fixtures = root().join("tests/fixtures");
    (
        RoleSizes::read(&fixtures.join("sampler.sizes"), &roles()).unwrap(),
        SwitchSizes::read(&fixtures.join("switch.sizes")).unwrap(),
    )
}

fn conditions(name: &str) -> Conditions {
    let corners = corner::read(&root().join(corner::MONITOR_LIMITS)).unwrap();
    let corner = corner::find(&corners, name).unwrap().clone();
    let (nmos, pmos) = mos_tables(&root().join(lut::FOLDER), &corner).unwrap();
    // cap_cmim at tt as ngspice reports it
    let mim = Mim {
        area: 1.5e-15,
        perimeter: 4e-17,
    };
    Conditions::new(corner, nmos, pmos, mim, 0.713, 42e-15).unwrap()
}

fn wiring() -> Wiring {
    Wiring::read(&root().join(sarprobe::wiring::SAMPLER)).unwrap()
}

fn tt_model() -> &'static GateModel {
    static MODEL: OnceLock<GateModel> = OnceLock::new();
    MODEL.get_or_init(|| {
        let (sizes, switch) = sizes();
        GateModel::new(&conditions("tt"), &sizes, &switch, &wiring()).unwrap()
    })
}

fn tt_run() -> &'static Waveforms {
    static RUN: OnceLock<Waveforms> = OnceLock::new();
    RUN.get_or_init(|| tt_model().run(0.45, 0.45).unwrap())
}

// Circuit

#[test]
fn the_flat_circuit_has_the_nets_of_the_extracted_cell() {
    let (sizes, switch) = sizes();
    let devices = gate::flat(&sizes, &switch).unwrap();
    let transistors = devices
        .iter()
        .filter(|device| matches!(device, Device::Mos { .. }))
        .count();
    // driver, bootstrap with two units each of MN4 and MP5, switch
    assert_eq!(transistors, 16 + 10 + 2);
    assert!(
        devices
            .iter()
            .all(|device| !matches!(device, Device::Tap { .. }))
    );

    let model = tt_model();
    let mut nets: Vec<&str> = model.nets().iter().map(String::as_str).collect();
    nets.sort_unstable();
    let extracted = Wiring::from_netlist(
        &root().join("tests/fixtures/sampler_cells_reset.spice"),
        "sampler",
    )
    .unwrap();
    let wired = extracted.nets();
    for net in &wired {
        assert!(nets.contains(net), "{net} is not in the model");
    }
    for net in &nets {
        assert!(wired.contains(net), "{net} has no wiring");
    }
}

#[test]
fn wiring_without_a_needed_net_or_with_an_unknown_one_fails() {
    let (sizes, switch) = sizes();
    let text = wiring().format("test");
    let without: String = text
        .lines()
        .filter(|line| !line.split_whitespace().any(|word| word == "gate_p"))
        .map(|line| format!("{line}\n"))
        .collect();
    let message = GateModel::new(
        &conditions("tt"),
        &sizes,
        &switch,
        &Wiring::parse(&without).unwrap(),
    )
    .unwrap_err()
    .to_string();
    assert!(message.contains("no gate_p"), "{message}");

    let unknown = format!("{text}xdriver_gone vss 1e-15\n");
    let message = GateModel::new(
        &conditions("tt"),
        &sizes,
        &switch,
        &Wiring::parse(&unknown).unwrap(),
    )
    .unwrap_err()
    .to_string();
    assert!(message.contains("xdriver_gone"), "{message}");
}

// Device curves

#[test]
fn the_curves_follow_the_table() {
    let conditions = conditions("tt");
    let curves = Curves::new(&conditions.nmos, 2e-6, 0.13e-6).unwrap();
    let finger = conditions.nmos.finger(2e-6, 0.13e-6).unwrap();
    for (vgs, vds, vsb) in [(0.8, 0.6, 0.2), (1.2, 0.05, 0.0), (0.5, 1.0, 0.45)] {
        let table = finger.at(vgs, vds, vsb).unwrap().id;
        let curve = curves.conduction(vgs, vds, vsb).current;
        assert!(
            (curve / table - 1.0).abs() < 0.02,
            "{vgs} {vds} {vsb}: {curve} {table}"
        );
    }
    assert_eq!(curves.conduction(1.0, 0.0, 0.0).current, 0.0);

    // Past the top of VGS the current goes on along its slope
    let top = curves.conduction(1.32, 0.6, 0.2);
    let past = curves.conduction(1.42, 0.6, 0.2);
    assert!((past.current - top.current - 0.1 * top.vgs).abs() < 1e-3 * top.current);
    assert!(top.vgs > 0.0 && top.vds > 0.0 && top.vsb < 0.0);
}

// Pulse

#[test]
fn the_gate_rises_to_the_division_and_both_gates_turn_off() {
    let figures = tt_run().figures().unwrap();
    // The division gives 0.806 V over the held value at tt
    assert!(figures.boost > 0.7 && figures.boost < 0.9, "{figures:?}");
    assert!(
        figures.rise > 150e-12 && figures.rise < 350e-12,
        "{figures:?}"
    );
    // Both turn off after `sample` falls at 0.5 ns, within the matching of the sizing
    assert!(figures.nmos_off > 0.5e-9 && figures.pmos_off > 0.5e-9);
    assert!(
        (figures.pmos_off - figures.nmos_off).abs() < 20e-12,
        "{figures:?}"
    );
    assert!(figures.pmos_rise > 0.0 && figures.nmos_fall > 0.0);

    let gate_p = tt_run().net("gate_p").unwrap();
    let vdd = tt_run().vdd;
    assert!((gate_p[0] - vdd).abs() < 1e-3);
    assert!(gate_p.iter().any(|value| *value < 0.05));
    let boost = tt_run().net("xbootstrap_boost").unwrap();
    assert!(
        (boost[0] - vdd).abs() < 0.01,
        "the boost node is precharged to vdd"
    );
}

#[test]
fn a_higher_held_value_lifts_the_gate() {
    let low = tt_model().run(0.45, 0.43).unwrap().figures().unwrap();
    let high = tt_model().run(0.45, 0.47).unwrap().figures().unwrap();
    assert!(high.top > low.top, "{low:?} {high:?}");
}

fn edited(change: impl Fn(&mut Waveforms)) -> Waveforms {
    let mut waveforms = tt_run().clone();
    change(&mut waveforms);
    waveforms
}

fn figures_fail(waveforms: &Waveforms, words: &str) {
    let message = waveforms.figures().unwrap_err().to_string();
    assert!(message.contains(words), "{message}");
}

#[test]
fn a_gate_that_stays_up_or_a_broken_run_fails() {
    let index = tt_run()
        .nets
        .iter()
        .position(|net| net == "gate_n")
        .unwrap();
    let stays = edited(|waveforms| {
        let record = &mut waveforms.values[index];
        let top = record.iter().copied().fold(f64::MIN, f64::max);
        let peak = record.iter().position(|value| *value == top).unwrap();
        for value in &mut record[peak..] {
            *value = top;
        }
    });
    figures_fail(&stays, "fall of gate_n");

    let broken = edited(|waveforms| waveforms.values[index][900] = f64::NAN);
    figures_fail(&broken, "run");

    let gate_p = tt_run()
        .nets
        .iter()
        .position(|net| net == "gate_p")
        .unwrap();
    let never = edited(|waveforms| {
        let vdd = waveforms.vdd;
        waveforms.values[gate_p]
            .iter_mut()
            .for_each(|value| *value = vdd);
    });
    figures_fail(&never, "fall of gate_p");
}

#[test]
fn the_measures_take_the_first_crossings_after_the_start() {
    // A record that rises twice: the second rise must not count
    let figures = tt_run().figures().unwrap();
    let index = tt_run()
        .nets
        .iter()
        .position(|net| net == "gate_n")
        .unwrap();
    let doubled = edited(|waveforms| {
        let end = waveforms.values[index].len();
        for value in &mut waveforms.values[index][end - 20..] {
            *value = figures.top * 0.95;
        }
    });
    let again = doubled.figures().unwrap();
    assert_eq!(again.rise, figures.rise);
    assert_eq!(again.nmos_off, figures.nmos_off);
}

#[test]
fn the_top_is_read_within_the_first_nanosecond_only() {
    let figures = tt_run().figures().unwrap();
    let index = tt_run()
        .nets
        .iter()
        .position(|net| net == "gate_n")
        .unwrap();
    let at = |t: f64| ((t - tt_run().start) / tt_run().step).round() as usize;

    // Just past 1 ns a higher gate does not count, just inside it does
    let past = edited(|waveforms| waveforms.values[index][at(1.0e-9) + 1] = figures.top + 0.1);
    assert_eq!(past.figures().unwrap().top, figures.top);
    let inside = edited(|waveforms| waveforms.values[index][at(1.0e-9) - 1] = figures.top + 0.1);
    assert!((inside.figures().unwrap().top - figures.top - 0.1).abs() < 1e-12);
}
