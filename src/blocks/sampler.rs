//! The sampler: switch, bootstrap and pulse driver inside one substrate guard ring.
//!
//! The three cells stand side by side, driver, bootstrap and switch, and are merged flat. The
//! signals between them change tracks on Metal3 lanes in the gaps between the cells, and gate_p
//! and vdd cross over the bootstrap above its ring. Each cell keeps its own ring, tied on Metal1
//! to the outer one.

use lef21::LefPinDirection;

use crate::Error;
use crate::blocks::{bootstrap, driver, in_layout, switch};
use crate::circuit::{Cell, Device, Instance, Net};
use crate::kit::{self, Model, rule};
use crate::layout::rows::{RING, RING_EDGE, RING_GAP, ring};
use crate::layout::{Layout, PinUse, Rect, via_stack};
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

fn instance(name: &str, cell: &str, nets: &[&str]) -> Instance {
    Instance {
        name: name.to_string(),
        cell: cell.to_string(),
        nets: nets.iter().map(|net| Net::new(net)).collect(),
    }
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
    let cell = Cell {
        name: NAME.to_string(),
        ports: PORTS.iter().map(|port| Net::new(port)).collect(),
        devices: taps,
        instances: instances(),
    };
    cell.check()?;
    Ok(cell)
}

/// The merged layout and the netlist with the three cells' subcircuits ahead of the sampler's.
pub struct Sampler {
    pub layout: Layout,
    pub netlist: String,
}

/// Steps in which the bootstrap may be lifted to untangle the gaps
const LIFT_STEP: i64 = 310;
const LIFT_STEPS: i64 = 16;

/// Metal3 lanes in a gap, their first one this far from the left cell
const LANE_PITCH: i64 = 620;
const LANE_MARGIN: i64 = 500;

/// Least distance between a Metal2 wire and a pad of another net at a different height
const WIRE_CLEAR: i64 = 620;

/// Least Metal2 and Metal3 space (M2.b, M3.b)
const METAL_SPACE: i64 = 210;

/// Width of the Metal1 ties from each cell's ring down to the outer ring
const TIE_WIDTH: i64 = 1000;

/// One net across a gap: from the left cell's pin, to the right cell's pin, up to one of the
/// crossings above the cells, or down to the bottom edge.
struct Jog<'a> {
    net: &'a str,
    left: Option<i64>,
    right: Option<i64>,
    up: Option<usize>,
    down: bool,
}

pub fn build(sizes: &RoleSizes, switch_sizes: &SwitchSizes) -> Result<Sampler, Error> {
    let driver_layout = driver::layout(sizes)?;
    let bootstrap_layout = bootstrap::layout(sizes)?;
    let switch_layout = switch::layout(switch_sizes)?;
    let driver_cell = driver::circuit(sizes, driver_layout.taps())?;
    let bootstrap_cell = bootstrap::circuit(sizes, bootstrap_layout.taps())?;
    let switch_cell = switch::circuit(switch_sizes)?;

    // Cells side by side, the switch lifted to meet the bootstrap's gate_n
    let driver_size = outline(&driver_layout)?;
    let bootstrap_size = outline(&bootstrap_layout)?;
    let switch_size = outline(&switch_layout)?;
    let pin = |layout: &Layout, net: &str| {
        layout
            .pins
            .iter()
            .find(|pin| pin.net == net)
            .map(|pin| pin.shape)
            .ok_or_else(|| {
                Error::Input(format!("sampler layout: {} has no pin {net}", layout.name))
            })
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

    // Each cell's ring down to the outer one
    for (x, y) in [driver_at, bootstrap_at, switch_at] {
        layout.add(Rect::new(
            kit::METAL1,
            x + RING,
            vss.y1 - 100,
            x + RING + TIE_WIDTH,
            y + RING_EDGE + 200,
        ));
    }

    let first_x = route_gap(
        &mut layout,
        driver_at.0 + driver_size.0,
        bootstrap_at.0,
        &first,
        true,
        &crossings,
    )?;

    let second_x = route_gap(
        &mut layout,
        bootstrap_at.0 + bootstrap_size.0,
        switch_at.0,
        &second,
        false,
        &crossings,
    )?;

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
        let shape = pin(&driver_layout, net)?;
        let (y0, y1) = (shape.y0 + driver_at.1, shape.y1 + driver_at.1);
        layout.add(Rect::new(
            kit::METAL2,
            -RING_EDGE,
            y0,
            driver_at.0 + 100,
            y1,
        ));
        let (direction, usage) = if net == "vdd" {
            (LefPinDirection::Inout, PinUse::Power)
        } else {
            (LefPinDirection::Input, PinUse::Signal)
        };
        layout.pin(
            net,
            Rect::new(kit::METAL2, -RING_EDGE, y0, RING + 220, y1),
            direction,
            usage,
        );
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
    layout.translate(RING_EDGE, RING_EDGE);

    // Netlist
    let top = circuit(ring_taps)?.spice()?;
    let (title, body) = top.split_once('\n').unwrap_or((&top, ""));
    let mut netlist = format!("{title}\n");
    for cell in [&driver_cell, &bootstrap_cell, &switch_cell] {
        let text = cell.spice()?;
        netlist += text.split_once('\n').map_or("", |(_, rest)| rest);
    }
    netlist += body;
    Ok(Sampler { layout, netlist })
}

pub fn layout(sizes: &RoleSizes, switch_sizes: &SwitchSizes) -> Result<Layout, Error> {
    Ok(build(sizes, switch_sizes)?.layout)
}

/// Size of a generated cell from the origin. Its ring's pSD reaches past the ring's Metal1.
fn outline(layout: &Layout) -> Result<(i64, i64), Error> {
    let extent = |metal1: bool| {
        layout
            .shapes
            .iter()
            .chain(layout.pins.iter().map(|pin| &pin.shape))
            .filter(|shape| !metal1 || shape.layer == kit::METAL1)
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::Input(format!("sampler layout: {} is empty", layout.name)))
    };
    let (all, metal1) = (extent(false)?, extent(true)?);
    let edge = 90 + RING_EDGE;
    Ok((all.x1.max(metal1.x1 + edge), all.y1.max(metal1.y1 + edge)))
}

/// Lays out the nets of a gap on Metal3 lanes and returns each net's lane.
fn route_gap(
    layout: &mut Layout,
    left_edge: i64,
    right_edge: i64,
    jogs: &[Jog],
    leaving_right: bool,
    crossings: &[i64],
) -> Result<std::collections::BTreeMap<String, i64>, Error> {
    let order = order(jogs, leaving_right)?;
    let count = jogs.len();
    if left_edge + 2 * LANE_MARGIN + (count as i64 - 1) * LANE_PITCH > right_edge {
        return Err(Error::Input(
            "sampler layout: a gap is too narrow".to_string(),
        ));
    }

    let mut lanes = std::collections::BTreeMap::new();
    for (slot, &index) in order.iter().enumerate() {
        let jog = &jogs[index];
        let x = left_edge + LANE_MARGIN + slot as i64 * LANE_PITCH;
        let mut ys = Vec::new();
        if let Some(y) = jog.left {
            layout.add(Rect::new(kit::METAL2, left_edge - 100, y - 100, x, y + 100));
            ys.push(y);
        }
        if let Some(y) = jog.right {
            layout.add(Rect::new(
                kit::METAL2,
                x,
                y - 100,
                right_edge + 100,
                y + 100,
            ));
            ys.push(y);
        }
        // A lane whose two pins lie closer than a pad and a space takes one via. Two cuts there
        // would break V2.b or leave a Metal2 gap under M2.b, so the pads are joined on Metal2.
        match ys[..] {
            [left, right] if (left - right).abs() < rule::METAL_PAD + METAL_SPACE => {
                let pad = rule::METAL_PAD / 2;
                layout.add(Rect::new(
                    kit::METAL2,
                    x - pad,
                    left.min(right) - pad,
                    x + pad,
                    left.max(right) + pad,
                ));
                layout.add_all(via_stack(kit::METAL2, kit::METAL3, x, left)?);
            }
            _ => {
                for &y in &ys {
                    layout.add_all(via_stack(kit::METAL2, kit::METAL3, x, y)?);
                }
            }
        }
        ys.extend(jog.up.map(|level| crossings[level]));
        if jog.down {
            ys.push(-RING_EDGE + 100);
        }
        let (low, high) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        layout.add(Rect::new(
            kit::METAL3,
            x - 100,
            low - 100,
            x + 100,
            high + 100,
        ));
        lanes.insert(jog.net.to_string(), x);
    }
    Ok(lanes)
}

/// Lanes from the left. A lane lies left of another when its wire from the left cell passes the
/// other's pad from the right cell, and crossings above the cells keep the higher one outside.
fn order(jogs: &[Jog], leaving_right: bool) -> Result<Vec<usize>, Error> {
    let count = jogs.len();
    let mut before = vec![vec![false; count]; count];
    for (i, a) in jogs.iter().enumerate() {
        for (k, b) in jogs.iter().enumerate() {
            if i == k {
                continue;
            }
            if let (Some(from), Some(to)) = (a.left, b.right)
                && (from - to).abs() < WIRE_CLEAR
            {
                before[i][k] = true;
            }
            if let (Some(low), Some(high)) = (a.up, b.up)
                && low < high
            {
                if leaving_right {
                    before[k][i] = true;
                } else {
                    before[i][k] = true;
                }
            }
        }
    }
    let mut order = Vec::new();
    let mut left: Vec<usize> = (0..count).collect();
    while !left.is_empty() {
        let free = left
            .iter()
            .position(|&i| left.iter().all(|&k| !before[k][i]))
            .ok_or_else(|| {
                Error::Input("sampler layout: the nets of a gap cannot be ordered".to_string())
            })?;
        order.push(left.remove(free));
    }
    Ok(order)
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
            down: false,
        });
    }
    first.push(Jog {
        net: "gate_p",
        left: Some(driver_pin("gate_p")?),
        right: None,
        up: Some(0),
        down: false,
    });
    first.push(Jog {
        net: "vdd",
        left: Some(driver_pin("vdd")?),
        right: Some(bootstrap_pin("vdd")?),
        up: Some(1),
        down: false,
    });
    first.push(Jog {
        net: "follow",
        left: None,
        right: Some(bootstrap_pin("follow")?),
        up: None,
        down: true,
    });
    let second = vec![
        Jog {
            net: "gate_n",
            left: Some(bootstrap_pin("gate_n")?),
            right: Some(switch_pin("gate_n")?),
            up: None,
            down: false,
        },
        Jog {
            net: "gate_p",
            left: None,
            right: Some(switch_pin("gate_p")?),
            up: Some(0),
            down: false,
        },
        Jog {
            net: "vdd",
            left: None,
            right: Some(switch_pin("vdd")?),
            up: Some(1),
            down: false,
        },
        Jog {
            net: "in",
            left: None,
            right: Some(switch_pin("in")?),
            up: None,
            down: true,
        },
    ];
    Ok((first, second))
}
