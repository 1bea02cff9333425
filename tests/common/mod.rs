//! Checks shared by the layout tests.

use gds21::GdsLibrary;
use sarprobe::kit;
use sarprobe::layout::{flatten, labels};

/// Every port is labelled once, on a pin datatype, over metal of its own layer.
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
