mod common;

use common::work;
use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsLibrary;
use sarprobe::Error;
use sarprobe::blocks::{self, bootstrap, driver, sampler, switch};
use sarprobe::circuit::{Device, Length};
use sarprobe::kit::{self, Model};
use sarprobe::layout::{Layout, Rect, encloses, flatten};
use sarprobe::sizing::{RoleSizes, SwitchSizes};

fn provisional() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sampler/provisional.sizes")
}

fn switch_sizes() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/switch/plan.sizes")
}

/// The provisional sizes with one line replaced, or dropped when `line` is empty.
fn edited(folder: &Path, role: &str, line: &str) -> PathBuf {
    let text = fs::read_to_string(provisional()).unwrap();
    let mut lines: Vec<&str> = text
        .lines()
        .filter(|l| !l.starts_with(&format!("{role} =")))
        .collect();
    if !line.is_empty() {
        lines.push(line);
    }
    let path = folder.join(format!("{role}.sizes"));
    fs::write(&path, lines.join("\n")).unwrap();
    path
}

/// The provisional sizes with the switch's plan beside them, as `generate sampler` reads them.
fn sizes_beside_switch(folder: &Path) -> PathBuf {
    let sizes = folder.join("sampler.sizes");
    fs::copy(provisional(), &sizes).unwrap();
    fs::copy(switch_sizes(), folder.join("switch.sizes")).unwrap();
    sizes
}

fn refused(block: &str, sizes: &Path, build: &Path, words: &str) {
    match blocks::generate(block, sizes, build) {
        Err(Error::Input(message)) => {
            assert!(message.contains(words), "'{words}' not in: {message}")
        }
        Err(other) => panic!("{block}: expected an input error with '{words}', got {other}"),
        Ok(_) => panic!("{block}: accepted sizes that should fail with '{words}'"),
    }
}

/// Generates a block and checks its ring, its labels and its devices against its netlist.
fn generated_block_holds_together(block: &str, ports: &[&str]) {
    let folder = work(block);
    let outputs = blocks::generate(block, &sizes_beside_switch(&folder), &folder).unwrap();
    let library = GdsLibrary::load(&outputs.gds).unwrap();

    // Ring closed around every transistor
    let ring = common::instances(&library, block, "ptap1");
    let transistors: Vec<Rect> = ["nmos", "pmos"]
        .iter()
        .flat_map(|pcell| common::instances(&library, block, pcell))
        .collect();
    assert!(!transistors.is_empty());
    for active in &transistors {
        assert!(
            encloses(&ring, active.x0, active.y0),
            "{block}: the ptap ring is open at ({}, {})",
            active.x0,
            active.y0
        );
    }

    // Every port labelled once on its metal
    common::ports_on_metal(&library, block, ports);

    // Same devices in the netlist as in the layout
    let netlist = fs::read_to_string(&outputs.spice).unwrap();
    let script = fs::read_to_string(&outputs.script).unwrap();
    let placed = script.lines().filter(|l| l.starts_with("place(")).count();
    let cells = [driver::NAME, bootstrap::NAME, switch::NAME];
    let listed = netlist
        .lines()
        .filter(|l| l.starts_with('X'))
        .filter(|l| !cells.iter().any(|cell| l.ends_with(&format!(" {cell}"))))
        .count();
    assert_eq!(
        placed, listed,
        "{block}: {placed} PCells for {listed} netlist devices"
    );
}

#[test]
fn driver_layout_holds_together() {
    generated_block_holds_together(driver::NAME, &driver::PORTS);
}

/// The placed devices of a layout are the netlist's devices, taps included.
fn same_devices(layout: &Layout, devices: Vec<Device>) {
    let mut placed: Vec<Device> = layout.placements.iter().map(|p| p.device.clone()).collect();
    let mut listed = devices;
    placed.sort_by(|a, b| a.name().cmp(b.name()));
    listed.sort_by(|a, b| a.name().cmp(b.name()));
    assert_eq!(placed, listed);
}

#[test]
fn driver_netlist_and_layout_hold_the_same_devices() {
    let sizes = RoleSizes::read(&provisional(), &sampler::roles()).unwrap();
    let layout = driver::layout(&sizes).unwrap();
    same_devices(
        &layout,
        driver::circuit(&sizes, layout.taps()).unwrap().devices,
    );
}

#[test]
fn driver_refuses_bad_sizes() {
    let folder = work("driver_refusals");
    for (role, line, words) in [
        ("late_p", "", "no size for late_p"),
        (
            "late_p",
            "late_p = sg13_lv_nmos w=2u l=0.13u ng=1",
            "sg13_lv_nmos where a sg13_lv_pmos is needed",
        ),
        (
            "phi_n",
            "phi_n = sg13_lv_nmos w=0.1u l=0.13u ng=1",
            "minimum of 0.15u",
        ),
        (
            "phi_n",
            "phi_n = sg13_lv_nmos w=0.2u l=0.13u ng=1",
            "driver layout: MN2: width 0.2u is below the 0.3u",
        ),
        (
            "phi_n",
            "phi_n = sg13_lv_nmos w=2u l=0.13u ng=2",
            "driver layout: MN2: a row takes one finger",
        ),
        (
            "reset_p",
            "reset_p = sg13_lv_pmos w=2u l=0.13u ng=1 units=2",
            "driver: reset_p has 2 units, where each role is one device",
        ),
    ] {
        refused(driver::NAME, &edited(&folder, role, line), &folder, words);
    }
    assert!(!folder.join("gds/driver.gds").exists());
}

#[test]
fn bootstrap_layout_holds_together() {
    generated_block_holds_together(bootstrap::NAME, &bootstrap::PORTS);
}

#[test]
fn bootstrap_netlist_and_layout_hold_the_same_devices() {
    let sizes = RoleSizes::read(&provisional(), &sampler::roles()).unwrap();
    let layout = bootstrap::layout(&sizes).unwrap();
    same_devices(
        &layout,
        bootstrap::circuit(&sizes, layout.taps()).unwrap().devices,
    );
}

#[test]
fn bootstrap_refuses_bad_sizes() {
    let folder = work("bootstrap_refusals");
    for (role, line, words) in [
        ("reset", "", "no size for reset"),
        (
            "precharge",
            "precharge = sg13_lv_nmos w=1u l=0.13u ng=1",
            "sg13_lv_nmos where a sg13_lv_pmos is needed",
        ),
        (
            "base_boosted",
            "base_boosted = sg13_lv_nmos w=4u l=0.13u ng=2",
            "bootstrap layout: MN4: a row takes one finger",
        ),
        (
            "cascode",
            "cascode = sg13_lv_nmos w=4u l=0.13u ng=1 units=2",
            "bootstrap: cascode has 2 units, where only base_boosted and gate_switch repeat",
        ),
        (
            "base_boosted",
            "base_boosted = sg13_lv_nmos w=1u l=0.13u ng=1 units=27",
            "MN4: 27 units, where 1 to 26 are drawn",
        ),
        (
            "control_p",
            "control_p = sg13_lv_pmos w=0.2u l=0.13u ng=1",
            "bootstrap layout: MP6: width 0.2u is below the 0.3u",
        ),
        (
            "divider",
            "divider = cap_cmim w=1.2u l=1.2u",
            "bootstrap layout: CF needs sides of 1.44u or more",
        ),
    ] {
        refused(
            bootstrap::NAME,
            &edited(&folder, role, line),
            &folder,
            words,
        );
    }
    assert!(!folder.join("gds/bootstrap.gds").exists());
}

#[test]
fn sampler_layout_holds_together() {
    generated_block_holds_together(sampler::NAME, &sampler::PORTS);
}

#[test]
fn sampler_lists_the_three_cells_ahead_of_its_own() {
    let folder = work("sampler_netlist");
    let outputs = blocks::generate(sampler::NAME, &sizes_beside_switch(&folder), &folder).unwrap();
    let netlist = fs::read_to_string(&outputs.spice).unwrap();
    assert!(netlist.starts_with("* sampler "));
    let order: Vec<&str> = netlist
        .lines()
        .filter_map(|line| line.strip_prefix(".subckt "))
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    assert_eq!(order, ["driver", "bootstrap", "switch", "sampler"]);
}

#[test]
fn sampler_needs_the_switch_sizes_beside_its_own() {
    let folder = work("sampler_alone");
    let sizes = folder.join("sampler.sizes");
    fs::copy(provisional(), &sizes).unwrap();
    refused(sampler::NAME, &sizes, &folder, "switch.sizes");
    assert!(!folder.join("gds/sampler.gds").exists());
}

#[test]
fn sampler_keeps_via2_space_where_pins_nearly_meet() {
    // These sizes lift the bootstrap's vdd pin 0.17 um above the driver's. The vdd lane once
    // took a cut at each of two such heights, 20 nm apart.
    let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sampler");
    let sizes = RoleSizes::read(&cases.join("close_vdd.sizes"), &sampler::roles()).unwrap();
    let switch_sizes = SwitchSizes::read(&cases.join("close_vdd_switch.sizes")).unwrap();
    let layout = sampler::layout(&sizes, &switch_sizes).unwrap();

    // the case still brings two pins of a lane closer than a pad and a space
    let pad = kit::rule::METAL_PAD;
    assert!(
        layout.shapes.iter().any(|shape| shape.layer == kit::METAL2
            && shape.x1 - shape.x0 == pad
            && (pad + 1..pad + 210 + pad).contains(&(shape.y1 - shape.y0))),
        "no lane joins two close pins on Metal2, so the case no longer tests it"
    );

    let mut cuts: Vec<Rect> = layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == kit::VIA2)
        .copied()
        .collect();
    cuts.sort_by_key(|cut| (cut.x0, cut.y0));
    cuts.dedup();
    for (index, a) in cuts.iter().enumerate() {
        for b in &cuts[index + 1..] {
            let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
            let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
            assert!(
                dx * dx + dy * dy >= 220 * 220,
                "Via2 cuts at ({}, {}) and ({}, {}) nm are closer than 0.22 um",
                a.x0,
                a.y0,
                b.x0,
                b.y0
            );
        }
    }
}

/// Groups of touching rectangles, as an index of each rectangle's group. A via joins the metals
/// under and over it.
fn pieces(shapes: &[Rect]) -> Vec<usize> {
    let level = |rect: &Rect| {
        let metal = kit::METALS.iter().position(|m| *m == rect.layer);
        let via = kit::VIAS.iter().position(|v| *v == rect.layer);
        metal
            .map(|m| (2 * m, 2 * m))
            .or(via.map(|v| (2 * v, 2 * v + 2)))
    };
    fn root(group: &mut [usize], mut index: usize) -> usize {
        while group[index] != index {
            group[index] = group[group[index]];
            index = group[index];
        }
        index
    }
    let mut group: Vec<usize> = (0..shapes.len()).collect();
    for (first, one) in shapes.iter().enumerate() {
        for (second, other) in shapes.iter().enumerate().skip(first + 1) {
            let (Some(one_level), Some(other_level)) = (level(one), level(other)) else {
                continue;
            };
            let shared = one_level.0.max(other_level.0) <= one_level.1.min(other_level.1);
            let touch = one.x0 <= other.x1
                && other.x0 <= one.x1
                && one.y0 <= other.y1
                && other.y0 <= one.y1;
            if shared && touch {
                let joined = root(&mut group, first);
                group[joined] = root(&mut group, second);
            }
        }
    }
    (0..shapes.len())
        .map(|index| root(&mut group, index))
        .collect()
}

#[test]
fn bootstrap_wells_are_tied_each_to_its_own_net() {
    let folder = work("bootstrap_wells");
    let sizes_path = sizes_beside_switch(&folder);
    let outputs = blocks::generate(bootstrap::NAME, &sizes_path, &folder).unwrap();
    let library = GdsLibrary::load(&outputs.gds).unwrap();
    let shapes = flatten(&library, bootstrap::NAME).unwrap();
    let group = pieces(&shapes);
    let sizes = RoleSizes::read(&sizes_path, &sampler::roles()).unwrap();
    let layout = bootstrap::layout(&sizes).unwrap();
    let cell = bootstrap::circuit(&sizes, layout.taps()).unwrap();
    let ntap = |device: &Device| device.model() == Model::Ntap1;

    // One ntap in each well, one well for each net
    let wells: Vec<&Rect> = layout
        .shapes
        .iter()
        .filter(|s| s.layer == kit::NWELL)
        .collect();
    let mut ties = Vec::new();
    for well in &wells {
        let inside: Vec<_> = layout
            .placements
            .iter()
            .filter(|p| well.contains(p.x, p.y))
            .collect();
        let taps: Vec<_> = inside.iter().filter(|p| ntap(&p.device)).collect();
        assert_eq!(
            taps.len(),
            1,
            "a well at ({}, {}) has {} ntaps",
            well.x0,
            well.y0,
            taps.len()
        );
        let Device::Tap { net, .. } = &taps[0].device else {
            unreachable!()
        };
        for placement in &inside {
            if let Device::Mos { name, bulk, .. } = &placement.device {
                assert_eq!(bulk, net, "{name} sits in the well of {net}");
            }
        }
        ties.push((net.0.clone(), taps[0].x, taps[0].y));
    }
    let mut nets: Vec<&str> = ties.iter().map(|tie| tie.0.as_str()).collect();
    nets.sort_unstable();
    assert_eq!(nets, ["boost", "vdd"]);
    let mut listed: Vec<&str> = cell
        .devices
        .iter()
        .filter_map(|device| match device {
            Device::Tap { net, .. } if ntap(device) => Some(net.0.as_str()),
            _ => None,
        })
        .collect();
    listed.sort_unstable();
    assert_eq!(
        listed, nets,
        "the netlist's ntaps differ from the placed ones"
    );

    // Each tie's metal reaches its net and no other: vdd its pin, boost the plate under CB
    let touching = |x: i64, y: i64, layer| {
        shapes
            .iter()
            .position(|s| s.layer == layer && s.contains(x, y))
            .map(|index| group[index])
            .unwrap()
    };
    let pin = layout.pins.iter().find(|p| p.net == "vdd").unwrap().shape;
    let vdd = touching((pin.x0 + pin.x1) / 2, (pin.y0 + pin.y1) / 2, kit::METAL2);
    let cb = layout
        .placements
        .iter()
        .find(|p| p.device.name() == "CB")
        .unwrap();
    let plate = shapes
        .iter()
        .find(|s| s.layer == kit::MIM && s.contains(cb.x + 500, cb.y + 500))
        .unwrap();
    let boost = touching(plate.x0 + 100, plate.y0 + 100, kit::METAL5);
    assert_ne!(vdd, boost, "vdd and boost are joined");
    for (net, x, y) in &ties {
        let reached = touching(x + 300, y + 390, kit::METAL1);
        let expected = if net == "vdd" { vdd } else { boost };
        assert_eq!(reached, expected, "the {net} well's tie is not on {net}");
    }
}

#[test]
fn driver_and_bootstrap_draw_each_role_as_its_sizes_say() {
    // Every MOS role is one device a unit but the reset NOR's, whose two inputs each take its size.
    let sizes = RoleSizes::read(&provisional(), &sampler::roles()).unwrap();
    let key = |model: Model, width: Length, length: Length, fingers: u32| {
        format!("{} {width} {length} {fingers}", model.spice_name())
    };
    let mut sized: Vec<String> = sizes
        .devices
        .iter()
        .filter(|(_, s)| matches!(s.model, Model::LvNmos | Model::LvPmos))
        .flat_map(|(role, s)| {
            let inputs = if role == "reset_n" || role == "reset_p" {
                2
            } else {
                1
            };
            vec![key(s.model, s.width, s.length, s.fingers); inputs * s.units as usize]
        })
        .collect();
    let driver_layout = driver::layout(&sizes).unwrap();
    let bootstrap_layout = bootstrap::layout(&sizes).unwrap();
    let mut drawn: Vec<String> = driver::circuit(&sizes, driver_layout.taps())
        .unwrap()
        .devices
        .into_iter()
        .chain(
            bootstrap::circuit(&sizes, bootstrap_layout.taps())
                .unwrap()
                .devices,
        )
        .filter_map(|device| match device {
            Device::Mos {
                model,
                width,
                length,
                fingers,
                ..
            } => Some(key(model, width, length, fingers)),
            _ => None,
        })
        .collect();
    sized.sort();
    drawn.sort();
    assert_eq!(drawn, sized);
}

#[test]
fn repeated_roles_are_instances_and_never_a_multiplier() {
    let folder = work("repeated_units");
    let outputs =
        blocks::generate(bootstrap::NAME, &sizes_beside_switch(&folder), &folder).unwrap();
    let netlist = fs::read_to_string(&outputs.spice).unwrap();
    let names: Vec<&str> = netlist
        .lines()
        .filter(|line| line.starts_with("XM"))
        .filter_map(|line| line.split_whitespace().next())
        .collect();
    for name in ["XMN4A", "XMN4B", "XMP5A", "XMP5B"] {
        assert!(names.contains(&name), "{name} not in {names:?}");
    }
    assert!(!names.contains(&"XMN4") && !names.contains(&"XMP5"));
    assert!(!netlist.contains(" m="), "a multiplier in:\n{netlist}");

    // one unit keeps the plain name
    let one = edited(
        &folder,
        "gate_switch",
        "gate_switch = sg13_lv_pmos w=2u l=0.13u ng=1",
    );
    let sizes = RoleSizes::read(&one, &sampler::roles()).unwrap();
    let devices = bootstrap::devices(&sizes).unwrap();
    assert!(devices.iter().any(|device| device.name() == "MP5"));
    assert!(!devices.iter().any(|device| device.name() == "MP5A"));
}
