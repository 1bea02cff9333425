//! The sampler's benches against the cells they measure, and the bootstrap's rules.

use std::collections::BTreeSet;
use std::fs;
use std::path::Path;

use sarprobe::blocks::{bootstrap, driver, sampler, switch};
use sarprobe::circuit::Device;
use sarprobe::sizing::boost::{OXIDE_LIMIT, OXIDE_MARGIN, fraction_for, worst_oxide};
use sarprobe::sizing::bootstrap::{Division, MOST_WIDTH, width_for};
use sarprobe::sizing::{RoleSizes, SwitchSizes};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn sizes() -> RoleSizes {
    RoleSizes::read(
        &root().join("tests/cases/sampler/provisional.sizes"),
        &sampler::roles(),
    )
    .unwrap()
}

/// The bench's name of a net inside one of the sampler's instances.
fn bench_net(instance: &str, ports: &[&str], nets: &[String], net: &str) -> String {
    let top = ["in", "sample", "follow", "hold", "vdd"];
    let sampler_net = match ports.iter().position(|port| *port == net) {
        Some(index) => nets[index].clone(),
        None => return format!("xdut.x{instance}.{net}"),
    };
    if sampler_net == "vss" {
        "0".to_string()
    } else if top.contains(&sampler_net.as_str()) {
        sampler_net
    } else {
        format!("xdut.{sampler_net}")
    }
}

/// Pairs of nets that the square-wave bench measures, as (gate, other) in either order.
fn measured_pairs() -> BTreeSet<(String, String)> {
    let text = fs::read_to_string(root().join("tb/square_wave.sp")).unwrap();
    let net = |word: &str| -> String {
        let word = word.trim();
        if word == "0" {
            return "0".to_string();
        }
        word.trim_start_matches("v(")
            .trim_end_matches(')')
            .to_string()
    };
    let mut pairs = BTreeSet::new();
    for line in text.lines() {
        let Some(body) = line.strip_prefix("let across = abs(") else {
            continue;
        };
        let body = body.strip_suffix(')').unwrap();
        let (a, b) = body.split_once(" - ").unwrap();
        let (a, b) = (net(a), net(b));
        pairs.insert((a.clone(), b.clone()));
        pairs.insert((b, a));
    }
    pairs
}

#[test]
fn square_wave_measures_every_channel_end() {
    let pairs = measured_pairs();
    assert!(pairs.len() > 10, "the bench lists too few pairs");
    let switch_sizes = SwitchSizes::read(&root().join("tests/cases/switch/plan.sizes")).unwrap();
    let instances = sampler::instances();
    let devices: Vec<(&str, &[&str], Vec<Device>)> = vec![
        ("driver", &driver::PORTS, driver::devices(&sizes()).unwrap()),
        (
            "bootstrap",
            &bootstrap::PORTS,
            bootstrap::devices(&sizes()).unwrap(),
        ),
        (
            "switch",
            &switch::PORTS,
            switch::circuit(&switch_sizes).unwrap().devices,
        ),
    ];
    let mut missing = Vec::new();
    for (name, ports, cell_devices) in devices {
        let instance = instances.iter().find(|i| i.name == name).unwrap();
        let nets: Vec<String> = instance.nets.iter().map(|n| n.0.clone()).collect();
        for device in cell_devices {
            let Device::Mos {
                name: device_name,
                gate,
                drain,
                source,
                ..
            } = device
            else {
                continue;
            };
            let gate = bench_net(name, ports, &nets, &gate.0);
            for end in [drain, source] {
                let end = bench_net(name, ports, &nets, &end.0);
                if gate != end && !pairs.contains(&(gate.clone(), end.clone())) {
                    missing.push(format!("{name}.{device_name}: {gate} to {end}"));
                }
            }
        }
    }
    assert!(missing.is_empty(), "not measured: {}", missing.join(", "));

    // every net that the bench names exists
    let mut nets = BTreeSet::from(["0".to_string()]);
    for (name, ports, cell_devices) in [
        (
            "driver",
            &driver::PORTS[..],
            driver::devices(&sizes()).unwrap(),
        ),
        (
            "bootstrap",
            &bootstrap::PORTS[..],
            bootstrap::devices(&sizes()).unwrap(),
        ),
    ] {
        let instance = instances.iter().find(|i| i.name == name).unwrap();
        let instance_nets: Vec<String> = instance.nets.iter().map(|n| n.0.clone()).collect();
        for device in cell_devices {
            if let Device::Mos {
                gate,
                drain,
                source,
                ..
            } = device
            {
                for net in [gate, drain, source] {
                    nets.insert(bench_net(name, ports, &instance_nets, &net.0));
                }
            }
        }
    }
    nets.extend(["in", "hold", "xdut.gate_n", "xdut.gate_p"].map(String::from));
    let unknown: Vec<&String> = pairs
        .iter()
        .map(|(a, _)| a)
        .filter(|net| !nets.contains(*net))
        .collect();
    assert!(
        unknown.is_empty(),
        "the bench names nets that the sampler lacks: {unknown:?}"
    );
}

#[test]
fn a_bench_without_a_pair_is_caught() {
    let pairs = measured_pairs();
    let gate = "xdut.gate_n".to_string();
    assert!(pairs.contains(&(gate.clone(), "in".to_string())));
    assert!(!pairs.contains(&(gate, "nowhere".to_string())));
}

// Bootstrap rules

#[test]
fn fraction_by_hand() {
    // (1.32 + 0.25 - 0.9 * 0.65 - 0.05) / 1.32 = 0.70833
    assert!((fraction_for(1.32, 0.9) - 0.708333).abs() < 1e-6);
    // The rule's worst case lands on the limit less the margin.
    let worst = worst_oxide(fraction_for(1.32, 0.9), 0.9, 1.32);
    assert!((worst - (OXIDE_LIMIT - OXIDE_MARGIN)).abs() < 1e-9);
}

#[test]
fn a_fraction_just_past_the_rule_breaks_the_limit_less_margin() {
    let fraction = fraction_for(1.32, 0.9) + 0.001;
    assert!(worst_oxide(fraction, 0.9, 1.32) > OXIDE_LIMIT - OXIDE_MARGIN);
    assert!(worst_oxide(fraction - 0.002, 0.9, 1.32) < OXIDE_LIMIT - OXIDE_MARGIN);
}

#[test]
fn division_by_hand() {
    // 240 fF boost, 70 fF divider, 30 fF parasitic of which 10 fF on boost:
    // a = 250 / 340, b = 310 / 340, boost above 0.45 V at 1.2 V = a * 1.2 - (1 - b) * 0.45
    let division = Division {
        corner: "tt".to_string(),
        vdd: 1.2,
        boost: 240e-15,
        divider: 70e-15,
        parasitic: 30e-15,
        fraction: 250.0 / 340.0,
        tracking: 310.0 / 340.0,
    };
    let expected = 250.0 / 340.0 * 1.2 - 30.0 / 340.0 * 0.45;
    assert!((division.gate_boost(0.45) - expected).abs() < 1e-12);
    assert!(division.gate_boost(0.65) < division.gate_boost(0.25));
}

// Widths of the bootstrap's fingers

/// 1 mA for 50 fC in 50 ps
const CHARGE: f64 = 50e-15;
const TIME: f64 = 50e-12;

#[test]
fn a_width_settles_where_its_finger_carries_the_charge() {
    // 200 + 20 A/m per um of width. 3.6 um carries 3.6 * 272 = 979 uA and 3.7 um carries
    // 3.7 * 274 = 1014 uA, so 3.7 um is the least on the grid.
    let drive = width_for(CHARGE, TIME, |width| Ok(200.0 + 20.0 * width * 1e6)).unwrap();
    assert_eq!(drive.width, 3700);
    assert!((drive.per_metre - 274.0).abs() < 1e-9);
    assert!((drive.needed - 1e-3 / 274.0).abs() < 1e-15);
    assert_eq!(drive.held(), None);
}

#[test]
fn neighbouring_widths_that_give_each_other_back_settle_on_the_wider() {
    // Below 2.35 um the finger needs 2.35 um and above it 2.25 um, so 2.3 um and 2.4 um give
    // each other back. Only 2.4 um carries the charge.
    let per_metre = |width: f64| Ok(1e-3 / if width < 2.35e-6 { 2.35e-6 } else { 2.25e-6 });
    let drive = width_for(CHARGE, TIME, per_metre).unwrap();
    assert_eq!(drive.width, 2400);
}

#[test]
fn a_width_that_does_not_settle_fails() {
    // 1.2 um asks for 4.2 um and 4.2 um for 1.2 um.
    let per_metre = |width: f64| Ok(if width < 2e-6 { 240.0 } else { 900.0 });
    match width_for(CHARGE, TIME, per_metre) {
        Err(error) => assert!(error.to_string().contains("did not settle"), "{error}"),
        Ok(drive) => panic!("settled at {} nm", drive.width),
    }
}

#[test]
fn a_width_past_the_limit_is_held_at_it() {
    // 100 A/m at every width needs 10 um.
    let drive = width_for(CHARGE, TIME, |_| Ok(100.0)).unwrap();
    assert_eq!(drive.width, MOST_WIDTH);
    let needed = drive.held().unwrap();
    assert!((needed - 10e-6).abs() < 1e-12, "{needed}");
    assert_eq!(drive.units(), 2);

    let least = width_for(CHARGE, TIME, |_| Ok(1e5)).unwrap();
    assert_eq!(least.width, 500);
    assert_eq!(least.held(), None);
    assert_eq!(least.units(), 1);
}

#[test]
fn units_cover_the_needed_width() {
    // 50 A/m needs 20 um, two and a half limits; 62.5 A/m needs 16 um, two exactly.
    let drive = width_for(CHARGE, TIME, |_| Ok(50.0)).unwrap();
    assert_eq!(drive.units(), 3);
    let drive = width_for(CHARGE, TIME, |_| Ok(62.5)).unwrap();
    assert_eq!(drive.units(), 2);
}

// Sizes files

const GOOD: &str = "kit = ihp-sg13g2\nboost = cap_cmim w=10u l=10u\n";

#[test]
fn role_sizes_refuse_bad_files() {
    use sarprobe::kit::Model;
    let roles = [("boost", Model::CapCmim), ("reset", Model::LvNmos)];
    let reset = "reset = sg13_lv_nmos w=1u l=0.13u ng=1\n";
    assert!(RoleSizes::parse(&format!("{GOOD}{reset}"), &roles).is_ok());
    let cases = [
        (GOOD.to_string(), "no size for reset"),
        (format!("{GOOD}{reset}{reset}"), "given twice"),
        (
            format!("{GOOD}{reset}other = sg13_lv_nmos w=1u l=0.13u\n"),
            "unknown role",
        ),
        (
            format!("{GOOD}reset = sg13_lv_pmos w=1u l=0.13u\n"),
            "where a sg13_lv_nmos",
        ),
        (format!("{GOOD}reset sg13_lv_nmos\n"), "cannot read"),
        (format!("boost = cap_cmim w=10u l=10u\n{reset}"), "no kit"),
        (
            format!("kit = nokit\nboost = cap_cmim w=10u l=10u\n{reset}"),
            "unknown kit",
        ),
    ];
    for (text, expected) in cases {
        let error = RoleSizes::parse(&text, &roles).unwrap_err().to_string();
        assert!(error.contains(expected), "'{error}' lacks '{expected}'");
    }
}

/// Nodes whose rise above vdd and fall below ground the square-wave bench reads
fn rail_nodes() -> (BTreeSet<String>, BTreeSet<String>) {
    let text = fs::read_to_string(root().join("tb/square_wave.sp")).unwrap();
    let node = |body: &str| {
        body.trim_start_matches("v(")
            .split(')')
            .next()
            .unwrap()
            .to_string()
    };
    let (mut above, mut below) = (BTreeSet::new(), BTreeSet::new());
    for line in text.lines() {
        if let Some(body) = line.strip_prefix("let past = ") {
            above.insert(node(body));
        } else if line.starts_with("meas tran low_") {
            let body = line.split(" min ").nth(1).unwrap();
            below.insert(node(body));
        }
    }
    (above, below)
}

#[test]
fn square_wave_reads_every_driver_node_against_both_rails() {
    let (above, below) = rail_nodes();
    let instance = sampler::instances()
        .into_iter()
        .find(|i| i.name == "driver")
        .unwrap();
    let nets: Vec<String> = instance.nets.iter().map(|n| n.0.clone()).collect();
    let mut missing = Vec::new();
    for device in driver::devices(&sizes()).unwrap() {
        let Device::Mos { drain, .. } = device else {
            continue;
        };
        let node = bench_net("driver", &driver::PORTS, &nets, &drain.0);
        if node == "vdd" || node == "0" {
            continue;
        }
        if !above.contains(&node) || !below.contains(&node) {
            missing.push(node);
        }
    }
    assert!(
        missing.is_empty(),
        "not read against the rails: {missing:?}"
    );
    assert!(!above.contains("xdut.xdriver.nowhere"));

    let text = fs::read_to_string(root().join("tb/square_wave.sp")).unwrap();
    assert!(text.contains("meas tran base_low min v(xdut.xbootstrap.base)"));
}
