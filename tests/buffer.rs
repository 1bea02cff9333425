mod common;

use common::work;
use std::fs;
use std::path::{Path, PathBuf};

use gds21::GdsLibrary;
use sarprobe::Error;
use sarprobe::blocks::{self, buffer};
use sarprobe::circuit::Device;
use sarprobe::kit;
use sarprobe::layout::{Layout, Rect, encloses};
use sarprobe::sizing::RoleSizes;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/buffer")
        .join(name)
}

fn layout(sizes: &str) -> (RoleSizes, Layout) {
    let sizes = RoleSizes::read(&case(sizes), &buffer::roles()).unwrap();
    let layout = buffer::layout(&sizes).unwrap();
    (sizes, layout)
}

/// Generates the buffer and checks its ring, its labels and its devices against its netlist.
fn generated_buffer_holds_together(sizes: &str) {
    let folder = work(&format!("buffer_{}", sizes.replace('.', "_")));
    let outputs = blocks::generate(buffer::NAME, &case(sizes), &folder).unwrap();
    let library = GdsLibrary::load(&outputs.gds).unwrap();

    // Ring closed around every transistor, the capacitor and the resistor
    let ring = common::instances(&library, buffer::NAME, "ptap1");
    let transistors: Vec<Rect> = ["nmos", "pmos"]
        .iter()
        .flat_map(|pcell| common::instances(&library, buffer::NAME, pcell))
        .collect();
    assert!(!transistors.is_empty());
    for active in &transistors {
        assert!(
            encloses(&ring, active.x0, active.y0),
            "the ptap ring is open at ({}, {})",
            active.x0,
            active.y0
        );
    }
    let (_, drawn) = layout(sizes);
    for placement in &drawn.placements {
        if matches!(
            placement.device,
            Device::Mim { .. } | Device::Resistor { .. }
        ) {
            assert!(
                encloses(&ring, placement.x, placement.y),
                "{} lies outside the ring",
                placement.device.name()
            );
        }
    }

    // Every port labelled once on its metal
    common::ports_on_metal(&library, buffer::NAME, &buffer::PORTS);

    // As many PCells as netlist devices, taps included
    let netlist = fs::read_to_string(&outputs.spice).unwrap();
    let script = fs::read_to_string(&outputs.script).unwrap();
    let placed = script.lines().filter(|l| l.starts_with("place(")).count();
    let listed = netlist.lines().filter(|l| l.starts_with('X')).count();
    assert_eq!(
        placed, listed,
        "{placed} PCells for {listed} netlist devices"
    );
}

#[test]
fn buffer_layout_holds_together() {
    generated_buffer_holds_together("provisional.sizes");
}

#[test]
fn buffer_layout_follows_other_sizes() {
    generated_buffer_holds_together("unlike.sizes");
}

#[test]
fn buffer_layout_holds_the_pmos_pair_candidate() {
    generated_buffer_holds_together("pmos_pair.sizes");
}

#[test]
fn buffer_layout_holds_the_ends_of_the_sizing_range() {
    generated_buffer_holds_together("wide.sizes");
    generated_buffer_holds_together("small.sizes");
}

/// Sizes files that the layout tests draw
const DRAWN: [&str; 6] = [
    "provisional.sizes",
    "unlike.sizes",
    "pmos_pair.sizes",
    "wide.sizes",
    "small.sizes",
    "small_capacitor.sizes",
];

#[test]
fn buffer_netlist_and_layout_hold_the_same_devices() {
    for sizes in DRAWN {
        let (sizes, layout) = layout(sizes);
        let mut placed: Vec<Device> = layout.placements.iter().map(|p| p.device.clone()).collect();
        let mut listed = buffer::circuit(&sizes, layout.taps()).unwrap().devices;
        placed.sort_by(|a, b| a.name().cmp(b.name()));
        listed.sort_by(|a, b| a.name().cmp(b.name()));
        assert_eq!(placed, listed);
    }
}

/// Placements of the devices whose names start with `prefix`, by their netlist names.
fn placed<'a>(layout: &'a Layout, prefix: &str) -> Vec<(&'a str, i64, i64)> {
    layout
        .placements
        .iter()
        .filter(|p| p.device.name().starts_with(prefix))
        .map(|p| (p.device.name(), p.x, p.y))
        .collect()
}

fn mean_x(units: &[(&str, i64, i64)]) -> i64 {
    units.iter().map(|unit| unit.1).sum::<i64>() / units.len() as i64
}

#[test]
fn input_pair_shares_its_centroid_between_dummies() {
    for sizes in DRAWN {
        let (_, layout) = layout(sizes);
        let (minus, plus) = (placed(&layout, "MMINUS"), placed(&layout, "MPLUS"));
        let dummies = placed(&layout, "MDUMMY");
        assert_eq!(mean_x(&minus), mean_x(&plus), "{sizes}");
        let row: Vec<_> = [&minus[..], &plus[..], &dummies[..]].concat();
        assert!(row.iter().all(|unit| unit.2 == row[0].2), "{sizes}");
        let left = row.iter().min_by_key(|unit| unit.1).unwrap();
        let right = row.iter().max_by_key(|unit| unit.1).unwrap();
        assert_eq!((left.0, right.0), ("MDUMMYL", "MDUMMYR"), "{sizes}");
    }
}

/// The well that holds a placement's origin.
fn well_over(layout: &Layout, x: i64, y: i64) -> Option<&Rect> {
    layout
        .shapes
        .iter()
        .find(|shape| shape.layer == kit::NWELL && shape.contains(x, y))
}

#[test]
fn pair_stands_with_the_tail_in_one_well_on_vdd() {
    for sizes in DRAWN {
        let (_, layout) = layout(sizes);
        let pmos: Vec<_> = ["MMINUS", "MPLUS", "MDUMMY", "MTAIL", "MPBIAS"]
            .map(|prefix| placed(&layout, prefix))
            .concat();
        let well = *well_over(&layout, pmos[0].1, pmos[0].2).unwrap();
        for unit in &pmos {
            assert_eq!(
                well_over(&layout, unit.1, unit.2),
                Some(&well),
                "{sizes}: {}",
                unit.0
            );
        }

        // Every tap in it is on vdd, and none is on tail
        let mut taps = 0;
        for placement in &layout.placements {
            if let Device::Tap { net, .. } = &placement.device {
                assert_ne!(net.0, "tail", "{sizes}");
                if well.contains(placement.x, placement.y) {
                    assert_eq!(net.0, "vdd", "{sizes}");
                    taps += 1;
                }
            }
        }
        assert!(taps > 0, "{sizes}");
    }
}

#[test]
fn mirror_stands_side_by_side_and_sense_among_the_sources() {
    for sizes in DRAWN {
        let (_, layout) = layout(sizes);
        let mut mirror = [
            placed(&layout, "MDIODE"),
            placed(&layout, "MLOAD"),
            placed(&layout, "MCOPY"),
        ]
        .concat();
        assert!(mirror.iter().all(|unit| unit.2 == mirror[0].2), "{sizes}");
        mirror.sort_by_key(|unit| unit.1);
        let between: Vec<_> = layout
            .placements
            .iter()
            .filter(|p| p.y == mirror[0].2 && p.x > mirror[0].1 && p.x < mirror[2].1)
            .map(|p| p.device.name())
            .collect();
        assert_eq!(between.len(), 1, "{sizes}: {between:?} within the mirror");

        let sources = placed(&layout, "MSOURCE");
        let sense = placed(&layout, "MSENSE");
        assert!(sources.iter().all(|unit| unit.2 == sense[0].2), "{sizes}");
        assert!(sources.iter().any(|unit| unit.1 < sense[0].1), "{sizes}");
        assert!(sources.iter().any(|unit| unit.1 > sense[0].1), "{sizes}");
    }
}

#[test]
fn buffer_refuses_sizes_that_its_layout_cannot_hold() {
    let folder = work("buffer_refusals");
    for (sizes, words) in [
        (
            "odd_pair.sizes",
            "buffer layout: the input pair needs an even number of units on each side",
        ),
        (
            "narrow_sink.sizes",
            "buffer layout: MSINK1: width 0.2u is below the 0.3u",
        ),
        (
            "small_compensation.sizes",
            "buffer layout: CC needs sides of 2.68u or more",
        ),
    ] {
        match blocks::generate(buffer::NAME, &case(sizes), &folder) {
            Err(Error::Input(message)) => {
                assert!(message.contains(words), "'{words}' not in: {message}")
            }
            Err(other) => panic!("{sizes}: expected an input error with '{words}', got {other}"),
            Ok(_) => panic!("{sizes}: accepted sizes that should fail with '{words}'"),
        }
    }
    assert!(!folder.join("gds/buffer.gds").exists());
    assert!(!folder.join("spice/buffer.spice").exists());
}

#[test]
fn the_netlist_draws_each_role_as_its_sizes_say() {
    let sizes = RoleSizes::read(&case("unlike.sizes"), &buffer::roles()).unwrap();
    let (_, layout) = layout("unlike.sizes");
    let circuit = buffer::circuit(&sizes, layout.taps()).unwrap();
    for (role, prefix) in [
        ("pair", "MPLUS"),
        ("pair", "MMINUS"),
        ("source", "MSOURCE"),
        ("sink", "MSINK"),
        ("tail", "MTAIL"),
        ("tail", "MPBIAS"),
    ] {
        let sized = sizes.get(role).unwrap();
        let drawn: Vec<&Device> = circuit
            .devices
            .iter()
            .filter(|device| {
                device
                    .name()
                    .strip_prefix(prefix)
                    .is_some_and(|rest| rest.parse::<u32>().is_ok())
            })
            .collect();
        assert_eq!(drawn.len() as u32, sized.units, "{prefix}");
        for device in drawn {
            let Device::Mos {
                width,
                length,
                fingers,
                ..
            } = device
            else {
                panic!("{prefix} is no MOS");
            };
            assert_eq!(
                (*width, *length, *fingers),
                (sized.width, sized.length, sized.fingers),
                "{prefix}"
            );
        }
    }
}

#[test]
fn units_of_a_sizes_file_must_be_a_positive_count() {
    let good = fs::read_to_string(case("provisional.sizes")).unwrap();
    let read = |text: &str| RoleSizes::parse(text, &buffer::roles());
    assert_eq!(read(&good).unwrap().get("source").unwrap().units, 20);
    assert_eq!(read(&good).unwrap().get("mirror").unwrap().units, 1);
    for (changed, words) in [
        (
            good.replace("ng=1 units=20\nsource", "ng=1 units=0\nsource"),
            "'0' is not a unit count",
        ),
        (
            good.replace("ng=1 units=20\nsource", "ng=1 units=x\nsource"),
            "'x' is not a unit count",
        ),
        (
            good.replace("ng=1 units=20\nsource", "ng=1 units=-2\nsource"),
            "not a unit count",
        ),
        (
            good.replace("w=28u l=28u", "w=28u l=28u units=2"),
            "unknown parameter 'units'",
        ),
        (
            good.replace("l=4u ng=1\ntail", "l=4u ng=0\ntail"),
            "'0' is not a finger count",
        ),
    ] {
        match read(&changed) {
            Err(Error::Input(message)) => assert!(message.contains(words), "{message}"),
            other => panic!("expected '{words}', got {other:?}"),
        }
    }
    let sizes = read(&good).unwrap();
    let again = read(&sizes.format("again")).unwrap();
    assert_eq!(again, sizes);
}
