//! The bootstrap of the switch's nmos gate.
//!
//! While the switch is open the boost capacitor holds vdd between `boost` and `base`, and the
//! divider capacitor between `gate_n` and `base` holds nothing. During phi `boost` is joined to
//! `gate_n`, the reset lets go of the base, and a device on the boosted gate drives the base
//! from `follow`, a copy of the held value. The gate then stands a fixed fraction of vdd
//! above the held value. The fraction is set by the two capacitors and
//! keeps the gate within the oxide limit of `in` even just after a full-range falling edge.

use lef21::LefPinDirection;

use crate::Error;
use crate::blocks::{flat_cell, in_layout, mos, repeated};
use crate::circuit::{Cell, Device, Length, Net};
use crate::kit::{self, Model, rule};
use crate::layout::rows::{Column, RAIL_OVERLAP, RING, RING_EDGE, RING_GAP, Rows, Well, ring};
use crate::layout::{
    Layout, PLATE_MARGIN, PinUse, Rect, STRAP_OVERLAP, TOP_PLATE_INSET, via_stack,
};
use crate::sizing::RoleSizes;

pub const NAME: &str = "bootstrap";
pub const PORTS: [&str; 6] = ["phi", "reset", "follow", "gate_n", "vdd", "vss"];

pub const ROLES: [(&str, Model); 10] = [
    ("boost", Model::CapCmim),
    ("divider", Model::CapCmim),
    ("precharge", Model::LvPmos),
    ("base_reset", Model::LvNmos),
    ("base_boosted", Model::LvNmos),
    ("gate_switch", Model::LvPmos),
    ("control_n", Model::LvNmos),
    ("control_p", Model::LvPmos),
    ("cascode", Model::LvNmos),
    ("reset", Model::LvNmos),
];

/// Roles that may take more than one unit, each unit a device of its own
pub const REPEATED: [&str; 2] = ["base_boosted", "gate_switch"];

/// The bootstrap's devices. Each capacitor has its top plate on `base`: ngspice stops with a
/// time step too small when the 55 mohm series resistor of the kit's cap_cmim sits on the
/// boosted node, whose pmos wells it also carries.
pub fn devices(sizes: &RoleSizes) -> Result<Vec<Device>, Error> {
    let size = |role: &str| {
        let sized = sizes.get(role)?;
        if sized.units > 1 && !REPEATED.contains(&role) {
            return Err(Error::Input(format!(
                "bootstrap: {role} has {} units, where only {} repeat",
                sized.units,
                REPEATED.join(" and ")
            )));
        }
        Ok(sized)
    };
    let mim = |name: &str, role: &str, other: &str| -> Result<Device, Error> {
        let sized = size(role)?;
        Ok(Device::Mim {
            name: name.to_string(),
            top: Net::new("base"),
            bottom: Net::new(other),
            width: sized.width,
            length: sized.length,
        })
    };
    let mut devices = vec![
        mim("CB", "boost", "boost")?,
        mim("CF", "divider", "gate_n")?,
        // precharge and base drive
        mos("MP1", size("precharge")?, "boost", "gate_n", "vdd", "boost"),
        mos("MN2", size("base_reset")?, "base", "reset", "vss", "vss"),
    ];
    devices.extend(repeated(
        "MN4",
        size("base_boosted")?,
        "follow",
        "gate_n",
        "base",
        "vss",
    )?);

    // boosted node onto the gate
    devices.extend(repeated(
        "MP5",
        size("gate_switch")?,
        "gate_n",
        "control",
        "boost",
        "boost",
    )?);
    devices.extend([
        mos("MN6", size("control_n")?, "control", "phi", "base", "vss"),
        mos("MP6", size("control_p")?, "control", "phi", "vdd", "vdd"),
        // gate reset through a cascode at vdd
        mos("MN7", size("cascode")?, "gate_n", "vdd", "cascode", "vss"),
        mos("MN8", size("reset")?, "cascode", "reset", "vss", "vss"),
    ]);
    Ok(devices)
}

pub fn circuit(sizes: &RoleSizes, taps: Vec<Device>) -> Result<Cell, Error> {
    let mut devices = devices(sizes)?;
    devices.extend(taps);
    flat_cell(NAME, &PORTS, devices)
}

/// Columns from the left, nmos under pmos, as names with the units of MN4 and MP5. The gate_n
/// devices stand next to the capacitors. Further units of MP5 stand alone after the first, and
/// further units of MN4 alone at the right, since neither can share a column without a track
/// order that the other columns refuse.
fn columns(devices: &[Device]) -> Vec<(Option<String>, Option<String>)> {
    let units = |name: &str| -> Vec<String> {
        devices
            .iter()
            .map(|device| device.name())
            .filter(|unit| {
                unit.strip_prefix(name).is_some_and(|letter| {
                    letter.is_empty()
                        || (letter.len() == 1 && letter.chars().all(|c| c.is_ascii_uppercase()))
                })
            })
            .map(str::to_string)
            .collect()
    };
    let (gate_switch, base_boosted) = (units("MP5"), units("MN4"));
    let name = |name: &str| Some(name.to_string());
    let mut columns = vec![
        (name("MN2"), None),
        (name("MN8"), None),
        (name("MN6"), name("MP6")),
        (name("MN7"), gate_switch.first().cloned()),
    ];
    columns.extend(
        gate_switch
            .iter()
            .skip(1)
            .map(|unit| (None, Some(unit.clone()))),
    );
    columns.push((base_boosted.first().cloned(), name("MP1")));
    columns.extend(
        base_boosted
            .iter()
            .skip(1)
            .map(|unit| (Some(unit.clone()), None)),
    );
    columns
}

/// Columns in the vdd well, the rest in the boost well
const VDD_COLUMNS: usize = 3;

/// Tracks from the nmos up. MN7's gate on vdd shares a lane with MP5's on control, and MN4's
/// drain on follow one with MP1's source on vdd, so follow lies under vdd and vdd under control.
const TRACKS: [&str; 8] = [
    "gate_n", "base", "reset", "cascode", "follow", "vdd", "control", "phi",
];

/// Metal5 between the two bottom plates
const PLATE_GAP: i64 = 600;

/// Least distance between wires of one metal at different nets, with their pads
const CLEAR: i64 = 700;

pub fn layout(sizes: &RoleSizes) -> Result<Layout, Error> {
    let devices = devices(sizes)?;
    let take = |name: Option<String>| {
        name.map(|name| {
            devices
                .iter()
                .find(|device| device.name() == name)
                .cloned()
                .ok_or_else(|| Error::Input(format!("bootstrap layout: no device {name}")))
        })
        .transpose()
    };
    let names = columns(&devices);
    let count = names.len();
    let mut columns = Vec::new();
    for (nmos, pmos) in names {
        let flip_pmos = pmos.as_deref() == Some("MP1");
        columns.push(Column {
            nmos: take(nmos)?,
            pmos: take(pmos)?,
            flip_nmos: false,
            flip_pmos,
        });
    }
    let rows = Rows {
        columns,
        tracks: TRACKS.iter().map(|net| net.to_string()).collect(),
        ground: "vss".to_string(),
        wells: vec![
            Well {
                net: "vdd".to_string(),
                columns: 0..VDD_COLUMNS,
            },
            Well {
                net: "boost".to_string(),
                columns: VDD_COLUMNS..count,
            },
        ],
    };
    let drawn = rows.draw().map_err(|error| in_layout(NAME, error))?;
    let (boost, divider) = (size_of(&devices, "CB")?, size_of(&devices, "CF")?);

    // Rows on the left, the divider under the boost capacitor on the right
    let extent = drawn.extent;
    let dx = RING + RING_GAP - extent.x0;
    let dy = RING - 90 - RAIL_OVERLAP;
    let shift = |r: Rect| Rect::new(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);
    let rows_right = extent.x1 + dx;
    let gate_x = rows_right + 600;
    let base_x = gate_x + 1000;
    let cap_x = base_x + 400 + 300 + PLATE_MARGIN;
    let divider_y = RING + RING_GAP + PLATE_MARGIN;
    let boost_y = divider_y + divider.1 + 2 * PLATE_MARGIN + PLATE_GAP;
    let rows_top = extent.y1 + dy;
    let caps_top = boost_y + boost.1 + PLATE_MARGIN;
    let width = cap_x + boost.0.max(divider.0) + PLATE_MARGIN + RING_GAP + RING;
    let height = rows_top.max(caps_top) + RING_GAP + RING;

    let mut layout = Layout::new(NAME);
    layout.append(&drawn.layout, dx, dy);
    let cb = devices.iter().find(|d| d.name() == "CB").unwrap();
    let cf = devices.iter().find(|d| d.name() == "CF").unwrap();
    layout.place(cf, cap_x, divider_y);
    layout.place(cb, cap_x, boost_y);
    let vss = ring(&mut layout, "vss", width, height).map_err(|error| in_layout(NAME, error))?;

    // boost: well tie up to the boost capacitor's bottom plate
    let tie = drawn
        .ties
        .iter()
        .find(|(net, _)| net == "boost")
        .map(|(_, tie)| shift(*tie))
        .ok_or_else(|| Error::Input("bootstrap layout: no tie for the boost well".to_string()))?;
    let tie_y = (tie.y0 + tie.y1) / 2;
    let tie_x = tie.x1 - 300;
    let divider_top = divider_y + divider.1 + PLATE_MARGIN;
    if tie_y - 200 < divider_top + CLEAR {
        return Err(Error::Input(format!(
            "bootstrap layout: the boost tie at {} is too low to pass over the divider capacitor",
            Length(tie_y)
        )));
    }
    layout.add_all(via_stack(kit::METAL1, kit::METAL5, tie_x, tie_y)?);
    layout.add(Rect::new(
        kit::METAL5,
        tie_x - 200,
        tie_y - 200,
        cap_x,
        tie_y + 200,
    ));
    let boost_middle = boost_y + boost.1 / 2;
    layout.add(Rect::new(
        kit::METAL5,
        cap_x - PLATE_MARGIN,
        (tie_y - 200).min(boost_middle),
        cap_x - 200,
        (tie_y + 200).max(boost_middle),
    ));

    // base: track up to both top plates
    let base = shift(drawn.tracks["base"]);
    let base_y = (base.y0 + base.y1) / 2;
    layout.add(Rect::new(kit::METAL2, base.x0, base.y0, base_x, base.y1));
    layout.add_all(via_stack(kit::METAL2, kit::TOPMETAL1, base_x, base_y)?);
    let half = rule::TOPMETAL1_WIDTH / 2;
    layout.add(Rect::new(
        kit::TOPMETAL1,
        base_x - half,
        (divider_y + TOP_PLATE_INSET).min(base_y - half),
        cap_x + TOP_PLATE_INSET + STRAP_OVERLAP,
        (boost_y + boost.1 - TOP_PLATE_INSET).max(base_y + half),
    ));

    // gate_n: track down to the divider's bottom plate on Metal3
    let gate = shift(drawn.tracks["gate_n"]);
    let gate_y = (gate.y0 + gate.y1) / 2;
    let plate = (divider_y + 300, divider_y + divider.1 - 300);
    let entry_y = [
        gate_y.clamp(plate.0, plate.1),
        base_y - CLEAR,
        base_y + CLEAR,
    ]
    .into_iter()
    .map(|y| y / 10 * 10)
    .find(|y| (plate.0..=plate.1).contains(y) && (y - base_y).abs() >= CLEAR)
    .ok_or_else(|| {
        Error::Input(
            "bootstrap layout: no room to reach the divider capacitor clear of base".to_string(),
        )
    })?;
    layout.add(Rect::new(kit::METAL2, gate.x0, gate.y0, gate_x, gate.y1));
    layout.add_all(via_stack(kit::METAL2, kit::METAL3, gate_x, gate_y)?);
    layout.add(Rect::new(
        kit::METAL3,
        gate_x - 100,
        gate_y.min(entry_y) - 100,
        gate_x + 100,
        gate_y.max(entry_y) + 100,
    ));
    layout.add(Rect::new(
        kit::METAL3,
        gate_x - 100,
        entry_y - 100,
        cap_x - 300,
        entry_y + 100,
    ));
    layout.add_all(via_stack(kit::METAL3, kit::METAL5, cap_x - 300, entry_y)?);

    // gate_n leaves on the right from the divider's far margin
    let pin_x = cap_x + divider.0 + 300;
    let pin_y = (divider_y + divider.1 / 2) / 10 * 10;
    layout.add_all(via_stack(kit::METAL2, kit::METAL5, pin_x, pin_y)?);
    layout.add(Rect::new(
        kit::METAL2,
        pin_x - 200,
        pin_y - 100,
        width + RING_EDGE,
        pin_y + 100,
    ));
    layout.pin(
        "gate_n",
        Rect::new(
            kit::METAL2,
            width - RING - 220,
            pin_y - 100,
            width + RING_EDGE,
            pin_y + 100,
        ),
        LefPinDirection::Output { tristate: false },
        PinUse::Analog,
    );

    // The rest leave on the left along their tracks
    let pins = [
        ("phi", LefPinDirection::Input, PinUse::Signal),
        ("reset", LefPinDirection::Input, PinUse::Signal),
        ("follow", LefPinDirection::Input, PinUse::Analog),
        ("vdd", LefPinDirection::Inout, PinUse::Power),
    ];
    for (net, direction, usage) in pins {
        let track = shift(drawn.tracks[net]);
        layout.add(Rect::new(
            kit::METAL2,
            -RING_EDGE,
            track.y0,
            track.x1,
            track.y1,
        ));
        layout.pin(
            net,
            Rect::new(kit::METAL2, -RING_EDGE, track.y0, RING + 220, track.y1),
            direction,
            usage,
        );
    }
    layout.pin("vss", vss, LefPinDirection::Inout, PinUse::Ground);
    layout.translate(RING_EDGE, RING_EDGE);
    Ok(layout)
}

/// Width and length of a capacitor, whose top plate must reach past the base strap's overlap.
fn size_of(devices: &[Device], name: &str) -> Result<(i64, i64), Error> {
    let Some(Device::Mim { width, length, .. }) = devices.iter().find(|d| d.name() == name) else {
        return Err(Error::Input(format!(
            "bootstrap layout: no capacitor {name}"
        )));
    };
    let least = 2 * TOP_PLATE_INSET + STRAP_OVERLAP;
    if width.0.min(length.0) < least {
        return Err(Error::Input(format!(
            "bootstrap layout: {name} needs sides of {} or more for the base strap",
            Length(least)
        )));
    }
    Ok((width.0, length.0))
}
