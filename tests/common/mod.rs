//! Checks and helpers shared by the tests.

use gds21::{GdsElement, GdsLibrary};
use sarprobe::kit;
use sarprobe::layout::{Rect, flatten, labels};

/// Every port is labelled once, on a pin datatype, over metal of its own layer.
#[allow(dead_code)]
pub fn ports_on_metal(library: &GdsLibrary, cell: &str, ports: &[&str]) {
    let shapes = flatten(library, cell).unwrap();
    let found = labels(library, cell).unwrap();
    let mut names: Vec<&str> = found.iter().map(|label| label.0.as_str()).collect();
    names.sort_unstable();
    let mut expected = ports.to_vec();
    expected.sort_unstable();
    assert_eq!(names, expected);
    for (name, layer, datatype, x, y) in &found {
        assert_eq!(
            *datatype,
            kit::PIN_DATATYPE,
            "{name} is not on a pin datatype"
        );
        let metal = kit::METALS
            .iter()
            .find(|m| m.number == *layer)
            .unwrap_or_else(|| panic!("{name} is not on metal"));
        assert!(
            shapes
                .iter()
                .any(|r| r.layer == *metal && r.contains(*x, *y)),
            "{name} has no {} under it",
            metal.name
        );
    }
}

/// Activ of the instances whose cell name starts with `pcell`, in the top cell's frame.
#[allow(dead_code)]
pub fn instances(library: &GdsLibrary, cell: &str, pcell: &str) -> Vec<Rect> {
    let top = library.structs.iter().find(|s| s.name == cell).unwrap();
    let mut found = Vec::new();
    for element in &top.elems {
        if let GdsElement::GdsStructRef(instance) = element
            && instance.name.starts_with(pcell)
        {
            let (dx, dy) = (instance.xy.x as i64, instance.xy.y as i64);
            found.extend(
                flatten(library, &instance.name)
                    .unwrap()
                    .into_iter()
                    .filter(|r| r.layer == kit::ACTIV)
                    .map(|r| Rect::new(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy)),
            );
        }
    }
    found
}

#[allow(dead_code)]
pub fn close(actual: f64, expected: f64, relative: f64) {
    assert!(
        (actual - expected).abs() <= relative * expected.abs(),
        "{actual} is not within {relative} of {expected}"
    );
}

/// A fresh folder of the test's own under Cargo's temporary folder.
#[allow(dead_code)]
pub fn work(name: &str) -> std::path::PathBuf {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A folder and everything under it, copied.
#[allow(dead_code)]
pub fn copy(from: &std::path::Path, to: &std::path::Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        let target = to.join(entry.file_name());
        if entry.file_type().unwrap().is_dir() {
            copy(&entry.path(), &target);
        } else {
            std::fs::copy(entry.path(), target).unwrap();
        }
    }
}
