//! The monitor: the sampler and the buffer side by side inside one substrate guard ring.
//!
//! The buffer follows `hold` to `out`, and `out` drives the bootstrap's `follow`. The nets between
//! the two cells take Metal3 lanes in the gap between them, `hold` and `vdd` cross over the
//! sampler above its ring, and `out` comes back under the sampler on Metal2 to `follow`. Each cell
//! keeps its own ring, tied on Metal1 to the outer one.

use lef21::LefPinDirection;

use crate::Error;
use crate::blocks::{buffer, in_layout, instance, nested_netlist, sampler, top_cell};
use crate::circuit::{Cell, Device, Instance};
use crate::kit;
use crate::layout::lanes::{Jog, LANE_MARGIN, LANE_PITCH, outline, route_gap};
use crate::layout::rows::{RING, RING_EDGE, RING_GAP, left_edge_pin, ring, tie_rings};
use crate::layout::{Layout, PinUse, Rect, via_stack};
use crate::sizing::{RoleSizes, SwitchSizes};

pub const NAME: &str = "monitor";
pub const PORTS: [&str; 6] = ["in", "sample", "out", "ibias", "vdd", "vss"];

/// Room under the sampler for the Metal2 wire from `out` to `follow`
const UNDER: i64 = 700;

pub fn instances() -> Vec<Instance> {
    vec![
        instance(
            "sampler",
            sampler::NAME,
            &["in", "sample", "out", "hold", "vdd", "vss"],
        ),
        instance(
            "buffer",
            buffer::NAME,
            &["hold", "out", "out", "ibias", "vdd", "vss"],
        ),
    ]
}

pub fn circuit(taps: Vec<Device>) -> Result<Cell, Error> {
    top_cell(NAME, &PORTS, taps, instances())
}

/// The merged layout and the netlist with every cell's subcircuit ahead of the monitor's.
pub struct Monitor {
    pub layout: Layout,
    pub netlist: String,
}

pub fn build(
    sizes: &RoleSizes,
    switch_sizes: &SwitchSizes,
    buffer_sizes: &RoleSizes,
) -> Result<Monitor, Error> {
    let sampler = sampler::build(sizes, switch_sizes)?;
    let buffer_layout = buffer::layout(buffer_sizes)?;
    let buffer_cell = buffer::circuit(buffer_sizes, buffer_layout.taps())?;
    let sampler_size = outline(&sampler.layout).map_err(|error| in_layout(NAME, error))?;
    let buffer_size = outline(&buffer_layout).map_err(|error| in_layout(NAME, error))?;
    let pin = |layout: &Layout, net: &str, at: (i64, i64)| {
        layout
            .pin_shape(net, at)
            .map_err(|error| in_layout(NAME, error))
    };
    let middle_x = |r: Rect| (r.x0 + r.x1) / 2;
    let middle_y = |r: Rect| (r.y0 + r.y1) / 2;

    // Sampler with a lane on its left, buffer across a gap of five lanes
    let contents = RING + RING_GAP;
    let left_lane = contents + LANE_MARGIN;
    let sampler_at = (contents + 2 * LANE_MARGIN, contents + UNDER);
    let gap = 2 * LANE_MARGIN + 4 * LANE_PITCH;
    let buffer_at = (sampler_at.0 + sampler_size.0 + gap, sampler_at.1);
    let under = sampler_at.1 - UNDER + 200;
    let cells_top = (sampler_at.1 + sampler_size.1).max(buffer_at.1 + buffer_size.1);
    let crossings = [cells_top + 600, cells_top + 600 + LANE_PITCH];
    let width = buffer_at.0 + buffer_size.0 + RING_GAP + RING;
    let height = crossings[1] + 600 + RING;
    let bottom = -RING_EDGE + 100;

    let mut layout = Layout::new(NAME);
    layout.append(&sampler.layout, sampler_at.0, sampler_at.1);
    layout.append(&buffer_layout, buffer_at.0, buffer_at.1);
    let mut outer = Layout::new(NAME);
    let vss = ring(&mut outer, "vss", width, height).map_err(|error| in_layout(NAME, error))?;
    let ring_taps = outer.taps();
    layout.append(&outer, 0, 0);

    tie_rings(&mut layout, vss, &[sampler_at, buffer_at]);

    // Lanes between the cells
    let buffer_pin = |net: &str| pin(&buffer_layout, net, buffer_at).map(middle_y);
    let jogs = [
        Jog {
            net: "hold",
            left: None,
            right: Some(buffer_pin("plus")?),
            up: Some(0),
            down: None,
        },
        Jog {
            net: "vdd",
            left: None,
            right: Some(buffer_pin("vdd")?),
            up: Some(1),
            down: None,
        },
        Jog {
            net: "out",
            left: None,
            right: Some(buffer_pin("out")?),
            up: None,
            down: Some(bottom),
        },
        Jog {
            net: "minus",
            left: None,
            right: Some(buffer_pin("minus")?),
            up: None,
            down: Some(under),
        },
        Jog {
            net: "ibias",
            left: None,
            right: Some(buffer_pin("ibias")?),
            up: None,
            down: Some(bottom),
        },
    ];
    let lanes = route_gap(
        &mut layout,
        sampler_at.0 + sampler_size.0,
        buffer_at.0,
        &jogs,
        false,
        &crossings,
    )
    .map_err(|error| in_layout(NAME, error))?;

    // hold up from the sampler and over to its lane
    let hold = pin(&sampler.layout, "hold", sampler_at)?;
    layout.add(Rect::new(
        kit::METAL3,
        hold.x0,
        hold.y0,
        hold.x1,
        crossings[0] + 100,
    ));
    layout.add(Rect::new(
        kit::METAL3,
        hold.x0,
        crossings[0] - 100,
        lanes["hold"] + 100,
        crossings[0] + 100,
    ));

    // vdd from the sampler's pin up its lane and over to the buffer's lane
    let vdd = pin(&sampler.layout, "vdd", sampler_at)?;
    layout.add_all(via_stack(
        kit::METAL2,
        kit::METAL3,
        left_lane,
        middle_y(vdd),
    )?);
    layout.add(Rect::new(
        kit::METAL3,
        left_lane - 100,
        middle_y(vdd) - 100,
        left_lane + 100,
        crossings[1] + 100,
    ));
    layout.add(Rect::new(
        kit::METAL3,
        left_lane - 100,
        crossings[1] - 100,
        lanes["vdd"] + 100,
        crossings[1] + 100,
    ));

    // out under the sampler to follow
    let follow = pin(&sampler.layout, "follow", sampler_at)?;
    let follow_x = middle_x(follow);
    layout.add(Rect::new(
        kit::METAL3,
        follow.x0,
        under - 100,
        follow.x1,
        follow.y0 + 100,
    ));
    layout.add(Rect::new(
        kit::METAL2,
        follow_x - 100,
        under - 100,
        lanes["out"].max(lanes["minus"]) + 100,
        under + 100,
    ));
    for x in [follow_x, lanes["out"], lanes["minus"]] {
        layout.add_all(via_stack(kit::METAL2, kit::METAL3, x, under)?);
    }

    // Pins
    for net in ["sample", "vdd"] {
        let shape = pin(&sampler.layout, net, sampler_at)?;
        left_edge_pin(&mut layout, net, shape, shape.x1);
    }
    let input = pin(&sampler.layout, "in", sampler_at)?;
    layout.add(Rect::new(
        kit::METAL3,
        input.x0,
        -RING_EDGE,
        input.x1,
        input.y1,
    ));
    let bottom_pins = [
        ("in", middle_x(input), LefPinDirection::Inout),
        (
            "out",
            lanes["out"],
            LefPinDirection::Output { tristate: false },
        ),
        ("ibias", lanes["ibias"], LefPinDirection::Input),
    ];
    for (net, x, direction) in bottom_pins {
        layout.pin(
            net,
            Rect::new(kit::METAL3, x - 100, -RING_EDGE, x + 100, RING + 220),
            direction,
            PinUse::Analog,
        );
    }
    layout.pin("vss", vss, LefPinDirection::Inout, PinUse::Ground);
    layout.block(Rect::new(
        kit::ACTIV,
        contents,
        contents,
        buffer_at.0 + buffer_size.0,
        crossings[1] + 200,
    ));
    layout.translate(RING_EDGE, RING_EDGE);

    let parts = [sampler.netlist, buffer_cell.spice()?];
    let netlist = nested_netlist(&circuit(ring_taps)?, &parts)?;
    Ok(Monitor { layout, netlist })
}
