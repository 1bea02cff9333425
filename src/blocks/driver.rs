//! The pulse driver: phi and the gate reset for the bootstrap, and the pmos gate.
//!
//! Two inverters make phi from `sample`, and two more a late copy of phi. The gate reset is the
//! NOR of phi and the late copy, so it lets go of the nmos gate one stage after phi rises and
//! holds it until the late copy falls. Two inverters from the reset drive the pmos gate, so that
//! both turn-off edges of the switch follow the same reset.

use lef21::LefPinDirection;

use crate::Error;
use crate::blocks::{flat_cell, in_layout, mos};
use crate::circuit::{Cell, Device};
use crate::kit::{self, Model};
use crate::layout::rows::{Column, RAIL_OVERLAP, RING, RING_EDGE, RING_GAP, Rows, Well, ring};
use crate::layout::{Layout, PinUse, Rect, via_stack};
use crate::sizing::RoleSizes;

pub const NAME: &str = "driver";
pub const PORTS: [&str; 6] = ["sample", "phi", "reset", "gate_p", "vdd", "vss"];

pub const ROLES: [(&str, Model); 14] = [
    ("first_n", Model::LvNmos),
    ("first_p", Model::LvPmos),
    ("phi_n", Model::LvNmos),
    ("phi_p", Model::LvPmos),
    ("phi_b_n", Model::LvNmos),
    ("phi_b_p", Model::LvPmos),
    ("late_n", Model::LvNmos),
    ("late_p", Model::LvPmos),
    ("reset_n", Model::LvNmos),
    ("reset_p", Model::LvPmos),
    ("reset_b_n", Model::LvNmos),
    ("reset_b_p", Model::LvPmos),
    ("gate_p_n", Model::LvNmos),
    ("gate_p_p", Model::LvPmos),
];

/// The driver's transistors. The NOR uses one size for both devices of each kind.
pub fn devices(sizes: &RoleSizes) -> Result<Vec<Device>, Error> {
    let size = |role: &str| {
        let sized = sizes.get(role)?;
        if sized.units > 1 {
            return Err(Error::Input(format!(
                "driver: {role} has {} units, where each role is one device",
                sized.units
            )));
        }
        Ok(sized)
    };
    Ok(vec![
        // inverters
        mos("MN1", size("first_n")?, "sample_b", "sample", "vss", "vss"),
        mos("MP1", size("first_p")?, "sample_b", "sample", "vdd", "vdd"),
        mos("MN2", size("phi_n")?, "phi", "sample_b", "vss", "vss"),
        mos("MP2", size("phi_p")?, "phi", "sample_b", "vdd", "vdd"),
        mos("MN3", size("phi_b_n")?, "phi_b", "phi", "vss", "vss"),
        mos("MP3", size("phi_b_p")?, "phi_b", "phi", "vdd", "vdd"),
        mos("MN4", size("late_n")?, "late", "phi_b", "vss", "vss"),
        mos("MP4", size("late_p")?, "late", "phi_b", "vdd", "vdd"),
        // reset = NOR(phi, late)
        mos("MN5", size("reset_n")?, "reset", "phi", "vss", "vss"),
        mos("MN6", size("reset_n")?, "reset", "late", "vss", "vss"),
        mos("MP5", size("reset_p")?, "nor", "phi", "vdd", "vdd"),
        mos("MP6", size("reset_p")?, "reset", "late", "nor", "vdd"),
        // pmos gate from the reset
        mos("MN7", size("reset_b_n")?, "reset_b", "reset", "vss", "vss"),
        mos("MP7", size("reset_b_p")?, "reset_b", "reset", "vdd", "vdd"),
        mos("MN8", size("gate_p_n")?, "gate_p", "reset_b", "vss", "vss"),
        mos("MP8", size("gate_p_p")?, "gate_p", "reset_b", "vdd", "vdd"),
    ])
}

pub fn circuit(sizes: &RoleSizes, taps: Vec<Device>) -> Result<Cell, Error> {
    let mut devices = devices(sizes)?;
    devices.extend(taps);
    flat_cell(NAME, &PORTS, devices)
}

/// Columns of the two rows, nmos under pmos
const COLUMNS: [(&str, &str); 8] = [
    ("MN1", "MP1"),
    ("MN2", "MP2"),
    ("MN3", "MP3"),
    ("MN4", "MP4"),
    ("MN5", "MP5"),
    ("MN6", "MP6"),
    ("MN7", "MP7"),
    ("MN8", "MP8"),
];

/// Tracks from the nmos up. In the NOR's first column the nmos drain on `reset` and the pmos
/// drain on `nor` share a lane, so `reset` lies under `nor`.
const TRACKS: [&str; 9] = [
    "reset", "nor", "sample", "sample_b", "phi", "phi_b", "late", "reset_b", "gate_p",
];

/// Pitch of the vias between the vdd tie and its Metal2 rail
const RAIL_VIA_PITCH: i64 = 1200;

pub fn layout(sizes: &RoleSizes) -> Result<Layout, Error> {
    let devices = devices(sizes)?;
    let take = |name: &str| {
        devices
            .iter()
            .find(|device| device.name() == name)
            .cloned()
            .ok_or_else(|| Error::Input(format!("driver layout: no device {name}")))
    };
    let mut columns = Vec::new();
    for (nmos, pmos) in COLUMNS {
        columns.push(Column::pair(take(nmos)?, take(pmos)?));
    }
    let rows = Rows {
        columns,
        tracks: TRACKS.iter().map(|net| net.to_string()).collect(),
        ground: "vss".to_string(),
        wells: vec![Well {
            net: "vdd".to_string(),
            columns: 0..COLUMNS.len(),
        }],
    };
    let drawn = rows.draw().map_err(|error| in_layout(NAME, error))?;

    // Rows inside the ring
    let extent = drawn.extent;
    let dx = RING + RING_GAP - extent.x0;
    let dy = RING - 90 - RAIL_OVERLAP;
    let width = extent.width() + 2 * (RING + RING_GAP);
    let height = dy + extent.y1 + RING_GAP + RING;
    let mut layout = Layout::new(NAME);
    layout.append(&drawn.layout, dx, dy);
    let vss = ring(&mut layout, "vss", width, height).map_err(|error| in_layout(NAME, error))?;
    let shift = |r: Rect| Rect::new(r.layer, r.x0 + dx, r.y0 + dy, r.x1 + dx, r.y1 + dy);

    // vdd rail on Metal2 over the well tie, across the ring
    let tie = shift(drawn.ties[0].1);
    let rail_y = (tie.y0 + tie.y1) / 2;
    let mut x = tie.x0 + 300;
    while x + 300 <= tie.x1 {
        layout.add_all(via_stack(kit::METAL1, kit::METAL2, x, rail_y)?);
        x += RAIL_VIA_PITCH;
    }
    let rail = Rect::new(
        kit::METAL2,
        -RING_EDGE,
        rail_y - 200,
        width + RING_EDGE,
        rail_y + 200,
    );
    layout.add(rail);
    layout.pin("vdd", rail, LefPinDirection::Inout, PinUse::Power);
    layout.pin("vss", vss, LefPinDirection::Inout, PinUse::Ground);

    // Signal pins where their tracks meet the cell edge
    let pins = [
        ("sample", false, LefPinDirection::Input),
        ("phi", true, LefPinDirection::Output { tristate: false }),
        ("reset", true, LefPinDirection::Output { tristate: false }),
        ("gate_p", true, LefPinDirection::Output { tristate: false }),
    ];
    for (net, right, direction) in pins {
        let track = shift(drawn.tracks[net]);
        let (wire, pin) = if right {
            (
                Rect::new(kit::METAL2, track.x0, track.y0, width + RING_EDGE, track.y1),
                Rect::new(
                    kit::METAL2,
                    width - RING - 220,
                    track.y0,
                    width + RING_EDGE,
                    track.y1,
                ),
            )
        } else {
            (
                Rect::new(kit::METAL2, -RING_EDGE, track.y0, track.x1, track.y1),
                Rect::new(kit::METAL2, -RING_EDGE, track.y0, RING + 220, track.y1),
            )
        };
        layout.add(wire);
        layout.pin(net, pin, direction, PinUse::Signal);
    }
    layout.translate(RING_EDGE, RING_EDGE);
    Ok(layout)
}
