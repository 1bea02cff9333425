use sarprobe::Error;
use sarprobe::circuit::{Device, Length, Net};
use sarprobe::kit::{self, Model};
use sarprobe::layout::Rect;
use sarprobe::layout::placement::{
    arrange, centroid, columns, common_centroid, interdigitated, row, with_dummies,
};
use sarprobe::layout::rows::{Column, Rows, Well};

fn units(prefix: &str, count: usize) -> Vec<Device> {
    (1..=count)
        .map(|index| Device::Mos {
            name: format!("{prefix}{index}"),
            model: Model::LvNmos,
            drain: Net::new("d"),
            gate: Net::new("g"),
            source: Net::new("s"),
            bulk: Net::new("vss"),
            width: Length(1000),
            length: Length(500),
            fingers: 1,
        })
        .collect()
}

fn names(devices: &[Device]) -> Vec<&str> {
    devices.iter().map(|device| device.name()).collect()
}

#[test]
fn builders_give_abba_and_abab() {
    let pair = [('A', 2), ('B', 2)];
    assert_eq!(common_centroid(&pair).unwrap(), "ABBA");
    assert_eq!(interdigitated(&pair).unwrap(), "ABAB");
    assert_eq!(common_centroid(&[('A', 4), ('B', 4)]).unwrap(), "ABABBABA");
    assert_eq!(common_centroid(&[('A', 1), ('B', 2)]).unwrap(), "BAB");
}

#[test]
fn units_follow_the_pattern_in_order() {
    let pair = [('A', units("MA", 2)), ('B', units("MB", 2))];
    assert_eq!(
        names(&arrange("ABBA", &pair).unwrap()),
        ["MA1", "MB1", "MB2", "MA2"]
    );
    assert_eq!(
        names(&arrange("ABAB", &pair).unwrap()),
        ["MA1", "MB1", "MA2", "MB2"]
    );
}

#[test]
fn common_centroid_shares_the_centroid() {
    for counts in [
        [('A', 2), ('B', 2)],
        [('A', 4), ('B', 4)],
        [('A', 2), ('B', 6)],
        [('A', 1), ('B', 20)],
        [('A', 3), ('B', 4)],
    ] {
        let pattern = common_centroid(&counts).unwrap();
        assert_eq!(pattern.len(), counts[0].1 + counts[1].1);
        assert_eq!(
            centroid(&pattern, 'A'),
            centroid(&pattern, 'B'),
            "{pattern}"
        );
    }
    assert_ne!(centroid("ABAB", 'A'), centroid("ABAB", 'B'));
}

#[test]
fn dummies_stand_at_both_ends() {
    let pattern = with_dummies(&common_centroid(&[('A', 2), ('B', 2)]).unwrap(), 'D');
    assert_eq!(pattern, "DABBAD");
    let placed = arrange(
        &pattern,
        &[
            ('D', units("MDUMMY", 2)),
            ('A', units("MA", 2)),
            ('B', units("MB", 2)),
        ],
    )
    .unwrap();
    assert_eq!(
        names(&placed),
        ["MDUMMY1", "MA1", "MB1", "MB2", "MA2", "MDUMMY2"]
    );
}

#[test]
fn empty_places_skip_columns() {
    let places = row("..AB", &[('A', units("MA", 1)), ('B', units("MB", 1))]).unwrap();
    let filled: Vec<bool> = places.iter().map(Option::is_some).collect();
    assert_eq!(filled, [false, false, true, true]);
    let stacked = columns(
        row("AB", &[('A', units("MA", 1)), ('B', units("MB", 1))]).unwrap(),
        places,
    );
    assert_eq!(stacked.len(), 4);
    assert!(stacked[1].pmos.is_none() && stacked[2].nmos.is_none());
}

fn refused<T: std::fmt::Debug>(result: Result<T, Error>, words: &str) {
    match result {
        Err(Error::Input(message)) => {
            assert!(message.contains(words), "'{words}' not in: {message}")
        }
        other => panic!("expected a refusal with '{words}', got {other:?}"),
    }
}

#[test]
fn wrong_counts_are_refused() {
    let pair = [('A', units("MA", 2)), ('B', units("MB", 2))];
    refused(arrange("ABA", &pair), "has 1 of 'B' for 2 units");
    refused(arrange("ABBAB", &pair), "has 3 of 'B' for 2 units");
    refused(arrange("AABB", &[('A', units("MA", 2))]), "'B'");
}

#[test]
fn unknown_letters_are_refused() {
    let pair = [('A', units("MA", 2)), ('B', units("MB", 2))];
    refused(
        arrange("ABCBA", &pair),
        "the letter 'C', which stands for no units",
    );
    refused(arrange("A.BBA", &pair), "leaves a place empty");
}

#[test]
fn empty_patterns_are_refused() {
    refused(arrange("", &[('A', units("MA", 1))]), "places no device");
    refused(row("...", &[]), "places no device");
    refused(common_centroid(&[]), "no units");
    refused(interdigitated(&[('A', 0)]), "no units");
}

#[test]
fn impossible_centroids_are_refused() {
    refused(
        common_centroid(&[('A', 3), ('B', 3)]),
        "at most one letter may have an odd count",
    );
    refused(common_centroid(&[('A', 1), ('A', 1)]), "given twice");
}

fn one(name: &str, model: Model, nets: [&str; 4]) -> Device {
    let [drain, gate, source, bulk] = nets;
    Device::Mos {
        name: name.to_string(),
        model,
        drain: Net::new(drain),
        gate: Net::new(gate),
        source: Net::new(source),
        bulk: Net::new(bulk),
        width: Length(1000),
        length: Length(500),
        fingers: 1,
    }
}

/// Space between the two wells of rows whose columns hold `columns`.
fn well_space(columns: Vec<Column>) -> i64 {
    let count = columns.len();
    let rows = Rows {
        columns,
        tracks: ["w", "z", "x", "y", "x2", "y2"].map(String::from).to_vec(),
        ground: "vss".to_string(),
        wells: vec![
            Well {
                net: "vdd".to_string(),
                columns: 0..1,
            },
            Well {
                net: "tail".to_string(),
                columns: count - 1..count,
            },
        ],
    };
    let drawn = rows.draw().unwrap();
    let wells: Vec<Rect> = drawn
        .layout
        .shapes
        .iter()
        .filter(|shape| shape.layer == kit::NWELL)
        .copied()
        .collect();
    assert_eq!(wells.len(), 2);
    wells[1].x0 - wells[0].x1
}

#[test]
fn a_column_outside_the_wells_stands_in_the_gap_between_them() {
    let left = one("MP1", Model::LvPmos, ["x", "y", "vdd", "vdd"]);
    let right = one("MP2", Model::LvPmos, ["x2", "y2", "tail", "tail"]);
    let between = one("MN1", Model::LvNmos, ["z", "w", "vss", "vss"]);
    let apart = well_space(vec![
        Column::pair(between.clone(), left.clone()),
        Column::pmos(right.clone()),
    ]);
    let filled = well_space(vec![
        Column::pmos(left),
        Column::nmos(between),
        Column::pmos(right),
    ]);
    assert!(
        apart >= 1800,
        "{apart} nm between wells of different nets (NW.b1)"
    );
    assert_eq!(filled, apart);
}
