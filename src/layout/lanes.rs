//! Metal3 lanes in the gap between two cells that stand side by side.
//!
//! Each net of a gap takes a vertical Metal3 lane, reached on Metal2 from the pins of the cells
//! on either side, and may run on to a crossing above the cells or down below them. The lanes are
//! ordered so that no Metal2 wire passes a via pad of another net.

use std::collections::BTreeMap;

use crate::Error;
use crate::kit::{self, rule};
use crate::layout::rows::RING_EDGE;
use crate::layout::{Layout, Rect, via_stack};

/// Metal3 lanes in a gap, their first one this far from the left cell
pub const LANE_PITCH: i64 = 620;
pub const LANE_MARGIN: i64 = 500;

/// Least distance between a Metal2 wire and a pad of another net at a different height
pub const WIRE_CLEAR: i64 = 620;

/// Least Metal2 and Metal3 space (M2.b, M3.b)
pub const METAL_SPACE: i64 = 210;

/// One net across a gap: from the left cell's pin, to the right cell's pin, up to one of the
/// crossings above the cells, or down to a height below them.
pub struct Jog<'a> {
    pub net: &'a str,
    pub left: Option<i64>,
    pub right: Option<i64>,
    pub up: Option<usize>,
    pub down: Option<i64>,
}

/// Size of a generated cell from the origin. Its ring's pSD reaches past the ring's Metal1.
pub fn outline(layout: &Layout) -> Result<(i64, i64), Error> {
    let extent = |metal1: bool| {
        layout
            .shapes
            .iter()
            .chain(layout.pins.iter().map(|pin| &pin.shape))
            .filter(|shape| !metal1 || shape.layer == kit::METAL1)
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::Input(format!("{} is empty", layout.name)))
    };
    let (all, metal1) = (extent(false)?, extent(true)?);
    let edge = 90 + RING_EDGE;
    Ok((all.x1.max(metal1.x1 + edge), all.y1.max(metal1.y1 + edge)))
}

/// Lays out the nets of a gap on Metal3 lanes and returns each net's lane.
pub fn route_gap(
    layout: &mut Layout,
    left_edge: i64,
    right_edge: i64,
    jogs: &[Jog],
    leaving_right: bool,
    crossings: &[i64],
) -> Result<BTreeMap<String, i64>, Error> {
    let order = order(jogs, leaving_right)?;
    let count = jogs.len();
    if left_edge + 2 * LANE_MARGIN + (count as i64 - 1) * LANE_PITCH > right_edge {
        return Err(Error::Input("a gap is too narrow".to_string()));
    }

    let mut lanes = BTreeMap::new();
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
        ys.extend(jog.down);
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
pub fn order(jogs: &[Jog], leaving_right: bool) -> Result<Vec<usize>, Error> {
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
            .ok_or_else(|| Error::Input("the nets of a gap cannot be ordered".to_string()))?;
        order.push(left.remove(free));
    }
    Ok(order)
}
