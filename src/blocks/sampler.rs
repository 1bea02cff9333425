//! The sampler: switch, bootstrap and pulse driver inside one substrate guard ring.
//!
//! The three cells stand side by side, driver, bootstrap and switch, and are merged flat. The
//! signals between them change tracks on Metal3 lanes in the gaps between the cells, and gate_p
//! and vdd cross over the bootstrap above its ring. Each cell keeps its own ring, tied on Metal1
//! to the outer one.

use lef21::LefPinDirection;

use crate::Error;
use crate::blocks::{bootstrap, driver, in_layout, instance, nested_netlist, switch, top_cell};
use crate::circuit::{Cell, Device, Instance};
use crate::kit::{self, Model};
use crate::layout::lanes::{Jog, LANE_MARGIN, LANE_PITCH, order, outline, route_gap};
use crate::layout::rows::{RING, RING_EDGE, RING_GAP, left_edge_pin, ring, tie_rings};
use crate::layout::{Layout, PinUse, Rect};
use crate::sizing::{RoleSizes, SwitchSizes};

pub const NAME: &str = "sampler";
pub const PORTS: [&str; 6] = ["in", "sample", "follow", "hold", "vdd", "vss"];

/// The roles of the sampler's sizes file: the driver's, then the bootstrap's.
pub fn roles() -> Vec<(&'static str, Model)> {
    driver::ROLES
        .iter()
        .chain(bootstrap::ROLES.iter())
        .copied()
        .collect()
}

pub fn instances() -> Vec<Instance> {
    vec![
        instance(
            "driver",
            driver::NAME,
            &["sample", "phi", "reset", "gate_p", "vdd", "vss"],
        ),
        instance(
            "bootstrap",
            bootstrap::NAME,
            &["phi", "reset", "follow", "gate_n", "vdd", "vss"],
        ),
        instance(
            "switch",
            switch::NAME,
            &["in", "gate_n", "gate_p", "hold", "vdd", "vss"],
        ),
    ]
}

pub fn circuit(taps: Vec<Device>) -> Result<Cell, Error> {
    top_cell(NAME, &PORTS, taps, instances())
}

/// The merged layout and the netlist with the three cells' subcircuits ahead of the sampler's.
pub struct Sampler {
    pub layout: Layout,
    pub netlist: String,
}

/// Steps in which the bootstrap may be lifted to untangle the gaps
const LIFT_STEP: i64 = 310;
const LIFT_STEPS: i64 = 16;

pub fn build(sizes: &RoleSizes, switch_sizes: &SwitchSizes) -> Result<Sampler, Error> {
    let driver_layout = driver::layout(sizes)?;
    let bootstrap_layout = bootstrap::layout(sizes)?;
    let switch_layout = switch::layout(switch_sizes)?;
    let driver_cell = driver::circuit(sizes, driver_layout.taps())?;
    let bootstrap_cell = bootstrap::circuit(sizes, bootstrap_layout.taps())?;
    let switch_cell = switch::circuit(switch_sizes)?;

    // Cells side by side, the switch lifted to meet the bootstrap's gate_n
    let driver_size = outline(&driver_layout).map_err(|error| in_layout(NAME, error))?;
    let bootstrap_size = outline(&bootstrap_layout).map_err(|error| in_layout(NAME, error))?;
    let switch_size = outline(&switch_layout).map_err(|error| in_layout(NAME, error))?;
    let pin = |layout: &Layout, net: &str| {
        layout
            .pin_shape(net, (0, 0))
            .map_err(|error| in_layout(NAME, error))
    };
    let middle = |r: Rect| (r.y0 + r.y1) / 2;
    let gap = |count: i64| 2 * LANE_MARGIN + (count - 1) * LANE_PITCH;
    let base_y = RING + RING_GAP;
    let driver_at = (RING + RING_GAP, base_y);
    let bootstrap_x = driver_at.0 + driver_size.0 + gap(5);
    let switch_x = bootstrap_x + bootstrap_size.0 + gap(4);
    let placed = |layout: &Layout, at: (i64, i64), net: &str| -> Result<i64, Error> {
        Ok(middle(pin(layout, net)?) + at.1)
    };

    // The bootstrap is lifted by the least step that lets both gaps order their lanes.
    let mut found = None;
    for step in 0..=LIFT_STEPS {
        let bootstrap_at = (bootstrap_x, base_y + step * LIFT_STEP);
        let lift = placed(&bootstrap_layout, bootstrap_at, "gate_n")?
            - placed(&switch_layout, (0, 0), "gate_n")?;
        let switch_at = (switch_x, lift.max(base_y));
        let (first, second) = jogs(
            |net| placed(&driver_layout, driver_at, net),
            |net| placed(&bootstrap_layout, bootstrap_at, net),
            |net| placed(&switch_layout, switch_at, net),
        )?;
        if order(&first, true).is_ok() && order(&second, false).is_ok() {
            found = Some((bootstrap_at, switch_at, first, second));
            break;
        }
    }
    let (bootstrap_at, switch_at, first, second) = found.ok_or_else(|| {
        Error::Input("sampler layout: no lift of the bootstrap lets the gaps be routed".to_string())
    })?;
    let cells_top = (driver_at.1 + driver_size.1)
        .max(bootstrap_at.1 + bootstrap_size.1)
        .max(switch_at.1 + switch_size.1);
    let crossings = [cells_top + 600, cells_top + 600 + LANE_PITCH];
    let width = switch_at.0 + switch_size.0 + RING_GAP + RING;
    let height = crossings[1] + 600 + RING;

    let mut layout = Layout::new(NAME);
    layout.append(&driver_layout, driver_at.0, driver_at.1);
    layout.append(&bootstrap_layout, bootstrap_at.0, bootstrap_at.1);
    layout.append(&switch_layout, switch_at.0, switch_at.1);
    let mut outer = Layout::new(NAME);
    let vss = ring(&mut outer, "vss", width, height).map_err(|error| in_layout(NAME, error))?;
    let ring_taps = outer.taps();
    layout.append(&outer, 0, 0);

    tie_rings(&mut layout, vss, &[driver_at, bootstrap_at, switch_at]);

    let first_x = route_gap(
        &mut layout,
        driver_at.0 + driver_size.0,
        bootstrap_at.0,
        &first,
        true,
        &crossings,
    )
    .map_err(|error| in_layout(NAME, error))?;

    let second_x = route_gap(
        &mut layout,
        bootstrap_at.0 + bootstrap_size.0,
        switch_at.0,
        &second,
        false,
        &crossings,
    )
    .map_err(|error| in_layout(NAME, error))?;

    // Crossings above the bootstrap
    for (net, y) in [("gate_p", crossings[0]), ("vdd", crossings[1])] {
        layout.add(Rect::new(
            kit::METAL3,
            first_x[net] - 100,
            y - 100,
            second_x[net] + 100,
            y + 100,
        ));
    }

    // Pins
    for net in ["sample", "vdd"] {
        let shape = driver_layout
            .pin_shape(net, driver_at)
            .map_err(|error| in_layout(NAME, error))?;
        left_edge_pin(&mut layout, net, shape, driver_at.0 + 100);
    }
    for (net, x, direction) in [
        ("follow", first_x["follow"], LefPinDirection::Input),
        ("in", second_x["in"], LefPinDirection::Inout),
    ] {
        layout.pin(
            net,
            Rect::new(kit::METAL3, x - 100, -RING_EDGE, x + 100, RING + 220),
            direction,
            PinUse::Analog,
        );
    }
    let hold = pin(&switch_layout, "hold")?;
    let hold = Rect::new(
        kit::METAL3,
        hold.x0 + switch_at.0,
        hold.y0 + switch_at.1,
        hold.x1 + switch_at.0,
        height + RING_EDGE,
    );
    layout.add(hold);
    layout.pin(
        "hold",
        Rect::new(
            kit::METAL3,
            hold.x0,
            height - RING - 220,
            hold.x1,
            height + RING_EDGE,
        ),
        LefPinDirection::Inout,
        PinUse::Analog,
    );
    layout.pin("vss", vss, LefPinDirection::Inout, PinUse::Ground);
    layout.block(Rect::new(
        kit::ACTIV,
        driver_at.0,
        base_y,
        switch_at.0 + switch_size.0,
        crossings[1] + 100,
    ));
    layout.translate(RING_EDGE, RING_EDGE);

    let parts = [&driver_cell, &bootstrap_cell, &switch_cell]
        .iter()
        .map(|cell| cell.spice())
        .collect::<Result<Vec<_>, _>>()?;
    let netlist = nested_netlist(&circuit(ring_taps)?, &parts)?;
    Ok(Sampler { layout, netlist })
}

pub fn layout(sizes: &RoleSizes, switch_sizes: &SwitchSizes) -> Result<Layout, Error> {
    Ok(build(sizes, switch_sizes)?.layout)
}

/// The nets of the two gaps, from the pin heights of the driver, the bootstrap and the switch.
fn jogs(
    driver_pin: impl Fn(&str) -> Result<i64, Error>,
    bootstrap_pin: impl Fn(&str) -> Result<i64, Error>,
    switch_pin: impl Fn(&str) -> Result<i64, Error>,
) -> Result<(Vec<Jog<'static>>, Vec<Jog<'static>>), Error> {
    let mut first = Vec::new();
    for net in ["phi", "reset"] {
        first.push(Jog {
            net,
            left: Some(driver_pin(net)?),
            right: Some(bootstrap_pin(net)?),
            up: None,
            down: None,
        });
    }
    first.push(Jog {
        net: "gate_p",
        left: Some(driver_pin("gate_p")?),
        right: None,
        up: Some(0),
        down: None,
    });
    first.push(Jog {
        net: "vdd",
        left: Some(driver_pin("vdd")?),
        right: Some(bootstrap_pin("vdd")?),
        up: Some(1),
        down: None,
    });
    first.push(Jog {
        net: "follow",
        left: None,
        right: Some(bootstrap_pin("follow")?),
        up: None,
        down: Some(-RING_EDGE + 100),
    });
    let second = vec![
        Jog {
            net: "gate_n",
            left: Some(bootstrap_pin("gate_n")?),
            right: Some(switch_pin("gate_n")?),
            up: None,
            down: None,
        },
        Jog {
            net: "gate_p",
            left: None,
            right: Some(switch_pin("gate_p")?),
            up: Some(0),
            down: None,
        },
        Jog {
            net: "vdd",
            left: None,
            right: Some(switch_pin("vdd")?),
            up: Some(1),
            down: None,
        },
        Jog {
            net: "in",
            left: None,
            right: Some(switch_pin("in")?),
            up: None,
            down: Some(-RING_EDGE + 100),
        },
    ];
    Ok((first, second))
}
