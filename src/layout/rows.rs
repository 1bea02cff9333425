//! Rows of MOS devices about one routing channel, and the substrate ring around a cell.
//!
//! Each column holds an nmos under the channel and a pmos over it, and gives them three lanes of
//! Metal1: the left strip, the gate and the right strip. A lane runs from its device into the
//! channel and ends on the Metal2 track of its net, and a lane whose net is the same in both
//! devices joins them directly. Strips on the ground net reach down to a rail under the row, and
//! pmos strips on their well's net reach up to the well's ntap. Where the well's net also has a
//! track, those strips take their lanes to it too, which ties the well to the rest of its net.

use std::collections::BTreeMap;
use std::ops::Range;

use lef21::LefPinDirection;

use crate::Error;
use crate::circuit::{Device, Length, Net};
use crate::kit::{self, Model, rule};
use crate::layout::{Layout, PinUse, Rect, via_stack};

/// Least distance from a gate lane to the strip lanes beside it, and between columns.
const LANE_OFFSET: i64 = 600;
const LANE_WIDTH: i64 = 200;
const TRACK_PITCH: i64 = 620;
const TRACK_WIDTH: i64 = 200;
const METAL2_SPACE: i64 = 210;

/// A strip's bar to its lane reaches this far past the active edge, and overlaps the strip by
/// `BAR_OVERLAP`.
const BAR_REACH: i64 = 200;
const BAR_OVERLAP: i64 = 100;

/// Gate contact centre past the active edge, one Metal1 space beyond the bars.
const GATE_OFFSET: i64 = 580;

/// Lowest and highest track centres from the nearest gate contact centre.
const TRACK_OFFSET: i64 = 400;

/// The nmos actives start this far above the ground rail's level at y = 0.
const NMOS_LIFT: i64 = 900;

/// Active of a pmos to the ntap of its well.
const TIE_GAP: i64 = 700;
const NWELL_MARGIN: i64 = 310;

/// Extra room between columns of different wells. The ntaps' nBuLay must keep 3.2 um from
/// each other (NBL.c), more than the 1.8 um between the wells themselves (NW.b1).
const WELL_GAP: i64 = 3300;

/// Smallest finger width whose strips hold a contact.
const LEAST_WIDTH: i64 = 300;

/// Up to two devices on one column of lanes.
#[derive(Clone, Debug, Default)]
pub struct Column {
    pub nmos: Option<Device>,
    pub pmos: Option<Device>,
    /// Drain on the left strip instead of the source
    pub flip_nmos: bool,
    pub flip_pmos: bool,
}

impl Column {
    pub fn pair(nmos: Device, pmos: Device) -> Column {
        Column {
            nmos: Some(nmos),
            pmos: Some(pmos),
            ..Column::default()
        }
    }

    pub fn nmos(nmos: Device) -> Column {
        Column {
            nmos: Some(nmos),
            ..Column::default()
        }
    }

    pub fn pmos(pmos: Device) -> Column {
        Column {
            pmos: Some(pmos),
            ..Column::default()
        }
    }
}

/// An nwell over a range of columns, tied to its net by an ntap over the pmos.
#[derive(Clone, Debug)]
pub struct Well {
    pub net: String,
    pub columns: Range<usize>,
}

/// The devices, the order of the channel's tracks from the nmos up, and the wells.
#[derive(Clone, Debug)]
pub struct Rows {
    pub columns: Vec<Column>,
    pub tracks: Vec<String>,
    pub ground: String,
    pub wells: Vec<Well>,
}

/// The drawn rows in their own frame: the ground rail's level at y = 0 and the leftmost lane
/// at x = 0.
#[derive(Clone, Debug)]
pub struct Drawn {
    pub layout: Layout,
    /// Metal2 track of each net
    pub tracks: BTreeMap<String, Rect>,
    /// Metal1 of each well's ntap, with its net
    pub ties: Vec<(String, Rect)>,
    /// Extent of everything drawn, wells included
    pub extent: Rect,
}

impl Drawn {
    /// Names the well ties TW`first`, TW`first + 1` and on, so that rows drawn apart for one cell
    /// keep their tie names apart.
    pub fn number_ties(&mut self, first: usize) {
        let mut number = first;
        for placement in &mut self.layout.placements {
            if let Device::Tap { name, model, .. } = &mut placement.device
                && *model == Model::Ntap1
            {
                *name = format!("TW{number}");
                number += 1;
            }
        }
    }
}

/// One MOS as the rows see it.
struct Mos<'a> {
    device: &'a Device,
    left: &'a Net,
    gate: &'a Net,
    right: &'a Net,
    bulk: &'a Net,
    width: i64,
    length: i64,
}

fn mos(device: &Device, flip: bool) -> Result<Mos<'_>, Error> {
    let Device::Mos {
        name,
        drain,
        gate,
        source,
        bulk,
        width,
        length,
        fingers,
        ..
    } = device
    else {
        return Err(Error::Input(format!(
            "{}: only MOS devices go in a row",
            device.name()
        )));
    };
    device.check()?;
    if *fingers != 1 {
        return Err(Error::Input(format!(
            "{name}: a row takes one finger per device, not {fingers}"
        )));
    }
    if width.0 < LEAST_WIDTH {
        return Err(Error::Input(format!(
            "{name}: width {width} is below the {} that a row needs for its contacts",
            Length(LEAST_WIDTH)
        )));
    }
    let (left, right) = if flip {
        (drain, source)
    } else {
        (source, drain)
    };
    Ok(Mos {
        device,
        left,
        gate,
        right,
        bulk,
        width: width.0,
        length: length.0,
    })
}

/// Half a length, down to the kit's 5 nm grid.
fn half(length: i64) -> i64 {
    length / 2 / 5 * 5
}

/// A lane's reach into the channel: from `from` to the track of `net`.
struct Reach<'a> {
    net: &'a Net,
    from: i64,
}

impl Rows {
    pub fn draw(&self) -> Result<Drawn, Error> {
        // Devices and their wells
        let mut cells = Vec::new();
        for (index, column) in self.columns.iter().enumerate() {
            let nmos = column
                .nmos
                .as_ref()
                .map(|device| mos(device, column.flip_nmos))
                .transpose()?;
            let pmos = column
                .pmos
                .as_ref()
                .map(|device| mos(device, column.flip_pmos))
                .transpose()?;
            if let Some(n) = &nmos {
                if n.device.model() != Model::LvNmos {
                    return Err(Error::Input(format!(
                        "{}: a pmos in the nmos row",
                        n.device.name()
                    )));
                }
                if n.bulk.0 != self.ground {
                    return Err(Error::Input(format!(
                        "{}: bulk {} is not the substrate's {}",
                        n.device.name(),
                        n.bulk,
                        self.ground
                    )));
                }
            }
            let well = self.wells.iter().position(|w| w.columns.contains(&index));
            if let Some(p) = &pmos {
                if p.device.model() != Model::LvPmos {
                    return Err(Error::Input(format!(
                        "{}: an nmos in the pmos row",
                        p.device.name()
                    )));
                }
                let well = well.ok_or_else(|| {
                    Error::Input(format!("{}: no well over its column", p.device.name()))
                })?;
                if p.bulk.0 != self.wells[well].net {
                    return Err(Error::Input(format!(
                        "{}: bulk {} is not its well's {}",
                        p.device.name(),
                        p.bulk,
                        self.wells[well].net
                    )));
                }
            }
            cells.push((nmos, pmos, well));
        }

        // Lane positions
        let mut centres = Vec::new();
        let mut offsets = Vec::new();
        let mut next_left = LANE_WIDTH / 2;
        let mut last_well = None;
        let mut well_end = next_left;
        for (nmos, pmos, well) in &cells {
            let longest = nmos
                .iter()
                .chain(pmos.iter())
                .map(|m| m.length)
                .max()
                .unwrap_or(kit::MOS_MIN_LENGTH);
            // Long gates push the strip lanes out, so that each strip's bar runs outwards
            let offset = LANE_OFFSET.max((half(longest) + 400 + 9) / 10 * 10);
            // Only a change of well needs the gap. Columns outside any well hold no pmos, so
            // they may stand in the gap and count towards it.
            if let (Some(before), Some(this)) = (last_well, *well)
                && before != this
            {
                next_left = next_left.max(well_end + WELL_GAP);
            }
            last_well = well.or(last_well);
            let centre = next_left + offset;
            centres.push(centre);
            offsets.push(offset);
            next_left = centre + offset + LANE_OFFSET;
            if well.is_some() {
                well_end = next_left;
            }
        }

        // Heights
        let nmos_top = cells
            .iter()
            .filter_map(|c| c.0.as_ref())
            .map(|m| NMOS_LIFT + m.width)
            .max()
            .unwrap_or(NMOS_LIFT);
        let first_track = nmos_top + GATE_OFFSET + TRACK_OFFSET;
        let track_y: BTreeMap<&str, i64> = self
            .tracks
            .iter()
            .enumerate()
            .map(|(k, net)| (net.as_str(), first_track + k as i64 * TRACK_PITCH))
            .collect();
        let last_track = first_track + (self.tracks.len().max(1) as i64 - 1) * TRACK_PITCH;
        let widest_pmos = cells
            .iter()
            .filter_map(|c| c.1.as_ref())
            .map(|m| m.width)
            .max()
            .unwrap_or(0);
        let pmos_top = last_track + TRACK_OFFSET + GATE_OFFSET + widest_pmos;
        let tie_y = pmos_top + TIE_GAP;

        let mut layout = Layout::new("rows");
        let mut vias: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
        let strip = |x: i64, length: i64, right: bool| {
            if right {
                (x + 450 + length, x + 610 + length)
            } else {
                (x + 70, x + 230)
            }
        };

        for (index, (nmos, pmos, well)) in cells.iter().enumerate() {
            let centre = centres[index];
            let lanes = [centre - offsets[index], centre, centre + offsets[index]];
            let mut low: [Option<Reach>; 3] = [None, None, None];
            let mut high: [Option<Reach>; 3] = [None, None, None];

            if let Some(n) = nmos {
                let x = centre - 340 - half(n.length);
                let (bottom, top) = (NMOS_LIFT, NMOS_LIFT + n.width);
                layout.place(n.device, x, bottom);
                for (slot, net, right) in [(0, n.left, false), (2, n.right, true)] {
                    let (x0, x1) = strip(x, n.length, right);
                    if net.0 == self.ground {
                        layout.add(Rect::new(kit::METAL1, x0, 0, x1, bottom + BAR_OVERLAP));
                    } else {
                        let lane = lanes[slot];
                        layout.add(Rect::new(
                            kit::METAL1,
                            (lane - LANE_WIDTH / 2).min(x0),
                            top - BAR_OVERLAP,
                            (lane + LANE_WIDTH / 2).max(x1),
                            top + BAR_REACH,
                        ));
                        low[slot] = Some(Reach { net, from: top });
                    }
                }
                let gate_y = top + GATE_OFFSET;
                layout.add_all(gate_contact(
                    centre,
                    gate_y,
                    x + 340,
                    x + 340 + n.length,
                    top + BAR_OVERLAP,
                ));
                low[1] = Some(Reach {
                    net: n.gate,
                    from: gate_y,
                });
            }

            if let Some(p) = pmos {
                let x = centre - 340 - half(p.length);
                let (bottom, top) = (pmos_top - p.width, pmos_top);
                layout.place(p.device, x, bottom);
                let well_net = well.map(|w| self.wells[w].net.as_str());
                for (slot, net, right) in [(0, p.left, false), (2, p.right, true)] {
                    let (x0, x1) = strip(x, p.length, right);
                    if Some(net.0.as_str()) == well_net {
                        layout.add(Rect::new(
                            kit::METAL1,
                            x0,
                            top - BAR_OVERLAP,
                            x1,
                            tie_y + 190,
                        ));
                    }
                    if Some(net.0.as_str()) != well_net || track_y.contains_key(net.0.as_str()) {
                        let lane = lanes[slot];
                        layout.add(Rect::new(
                            kit::METAL1,
                            (lane - LANE_WIDTH / 2).min(x0),
                            bottom - BAR_REACH,
                            (lane + LANE_WIDTH / 2).max(x1),
                            bottom + BAR_OVERLAP,
                        ));
                        high[slot] = Some(Reach { net, from: bottom });
                    }
                }
                let gate_y = bottom - GATE_OFFSET;
                layout.add_all(gate_contact(
                    centre,
                    gate_y,
                    x + 340,
                    x + 340 + p.length,
                    bottom - BAR_OVERLAP,
                ));
                high[1] = Some(Reach {
                    net: p.gate,
                    from: gate_y,
                });
            }

            // Lanes into the channel
            for slot in 0..3 {
                let x = lanes[slot];
                let track = |reach: &Reach| {
                    track_y.get(reach.net.0.as_str()).copied().ok_or_else(|| {
                        Error::Input(format!("no track for net {} in the rows", reach.net))
                    })
                };
                let lane = |from: i64, to: i64| {
                    Rect::new(
                        kit::METAL1,
                        x - LANE_WIDTH / 2,
                        from,
                        x + LANE_WIDTH / 2,
                        to,
                    )
                };
                match (&low[slot], &high[slot]) {
                    (Some(a), Some(b)) if a.net == b.net => {
                        let y = track(a)?;
                        layout.add(lane(a.from, b.from));
                        layout.add_all(via_stack(kit::METAL1, kit::METAL2, x, y)?);
                        vias.entry(&a.net.0).or_default().push(x);
                    }
                    (a, b) => {
                        let a_y = a.as_ref().map(track).transpose()?;
                        let b_y = b.as_ref().map(track).transpose()?;
                        if let (Some(a_y), Some(b_y), Some(a), Some(b)) = (a_y, b_y, a, b)
                            && a_y >= b_y
                        {
                            return Err(Error::Input(format!(
                                "rows: column {index} needs the track of {} below that of {}",
                                a.net, b.net
                            )));
                        }
                        for (reach, y) in [(a, a_y), (b, b_y)] {
                            if let (Some(reach), Some(y)) = (reach, y) {
                                layout.add(lane(reach.from, y));
                                layout.add_all(via_stack(kit::METAL1, kit::METAL2, x, y)?);
                                vias.entry(&reach.net.0).or_default().push(x);
                            }
                        }
                    }
                }
            }
        }

        // Tracks
        let mut tracks = BTreeMap::new();
        for (net, xs) in &vias {
            let y = track_y[net];
            let pad = rule::METAL_PAD / 2;
            let from = xs.iter().min().unwrap() - pad;
            let to = xs.iter().max().unwrap() + pad;
            let track = Rect::new(
                kit::METAL2,
                from,
                y - TRACK_WIDTH / 2,
                to,
                y + TRACK_WIDTH / 2,
            );
            layout.add(track);
            tracks.insert(net.to_string(), track);

            // Pads closer than a Metal2 space would leave a notch along the track, so they are
            // joined at full pad height.
            let mut xs = xs.clone();
            xs.sort_unstable();
            for pair in xs.windows(2) {
                if pair[1] - pair[0] < rule::METAL_PAD + METAL2_SPACE {
                    layout.add(Rect::new(kit::METAL2, pair[0], y - pad, pair[1], y + pad));
                }
            }
        }
        for net in &self.tracks {
            if !tracks.contains_key(net) {
                return Err(Error::Input(format!(
                    "rows: no lane reaches the track of {net}"
                )));
            }
        }

        // Wells and their ties
        let mut ties = Vec::new();
        for (number, well) in self.wells.iter().enumerate() {
            let inside: Vec<usize> = well
                .columns
                .clone()
                .filter(|index| cells.get(*index).is_some_and(|c| c.1.is_some()))
                .collect();
            let (Some(&first), Some(&last)) = (inside.first(), inside.last()) else {
                return Err(Error::Input(format!(
                    "rows: the {} well holds no pmos",
                    well.net
                )));
            };
            let x0 = centres[first] - offsets[first] - LANE_WIDTH / 2;
            let x1 = centres[last] + offsets[last] + LANE_WIDTH / 2;
            let lowest = inside
                .iter()
                .filter_map(|index| cells[*index].1.as_ref())
                .map(|p| pmos_top - p.width)
                .min()
                .unwrap();
            let tie = Device::Tap {
                name: format!("TW{}", number + 1),
                model: Model::Ntap1,
                net: Net::new(&well.net),
                width: Length(x1 - x0),
                length: Length(kit::TAP_MIN_SIDE),
            };
            tie.check()?;
            layout.place(&tie, x0, tie_y);
            layout.add(Rect::new(
                kit::NWELL,
                x0 - NWELL_MARGIN,
                lowest - NWELL_MARGIN,
                x1 + NWELL_MARGIN,
                tie_y + kit::TAP_MIN_SIDE + NWELL_MARGIN,
            ));
            ties.push((
                well.net.clone(),
                Rect::new(kit::METAL1, x0 + 80, tie_y + 90, x1 - 80, tie_y + 690),
            ));
        }

        let extent = layout
            .shapes
            .iter()
            .copied()
            .reduce(|a, b| a.union(&b))
            .ok_or_else(|| Error::Input("rows: nothing to draw".to_string()))?;
        Ok(Drawn {
            layout,
            tracks,
            ties,
            extent,
        })
    }
}

/// A poly head with one contact and its Metal1 pad, joined to the gate end at `gate_end`.
pub fn gate_contact(x: i64, y: i64, gate_x0: i64, gate_x1: i64, gate_end: i64) -> Vec<Rect> {
    let head = rule::CONT_SIZE + 2 * rule::POLY_ENCLOSE_CONT;
    vec![
        Rect::centred(kit::GATPOLY, x, y, head + 20, head),
        Rect::new(kit::GATPOLY, gate_x0, gate_end, gate_x1, y),
        Rect::centred(kit::CONT, x, y, rule::CONT_SIZE, rule::CONT_SIZE),
        Rect::centred(kit::METAL1, x, y, rule::METAL_PAD, rule::METAL_PAD),
    ]
}

/// Tap width of a ring side, the kit's smallest ptap1.
pub const RING: i64 = kit::TAP_MIN_SIDE;

/// A ring's pSD reaches this far outside its Activ.
pub const RING_EDGE: i64 = 30;

/// Room between a ring and what it encloses.
pub const RING_GAP: i64 = 700;

/// The rows frame's ground level sits this far under the top of the Metal1 of the ring or tap
/// strip that the nmos stand on.
pub const RAIL_OVERLAP: i64 = 100;

/// A closed ring of ptap1 strips on `net` from (0, 0) to (width, height), its Metal1 closed at
/// the corners where the strips' own metal stops short. Returns the bottom side's Metal1.
pub fn ring(layout: &mut Layout, net: &str, width: i64, height: i64) -> Result<Rect, Error> {
    let tap = |name: &str, w: i64, l: i64| Device::Tap {
        name: name.to_string(),
        model: Model::Ptap1,
        net: Net::new(net),
        width: Length(w),
        length: Length(l),
    };
    let sides = [
        (tap("TB", width, RING), 0, 0),
        (tap("TT", width, RING), 0, height - RING),
        (tap("TL", RING, height - 2 * RING), 0, RING),
        (tap("TR", RING, height - 2 * RING), width - RING, RING),
    ];
    for (device, x, y) in &sides {
        device.check()?;
        layout.place(device, *x, *y);
    }
    let inset = 90;
    let metal = [
        Rect::new(kit::METAL1, inset, inset, width - inset, RING - inset),
        Rect::new(
            kit::METAL1,
            inset,
            height - RING + inset,
            width - inset,
            height - inset,
        ),
        Rect::new(kit::METAL1, inset, inset, RING - inset, height - inset),
        Rect::new(
            kit::METAL1,
            width - RING + inset,
            inset,
            width - inset,
            height - inset,
        ),
    ];
    layout.add_all(metal);
    Ok(metal[0])
}

/// Width of the Metal1 ties from each cell's ring down to an outer ring
pub const TIE_WIDTH: i64 = 1000;

/// Ties the ring of each cell placed at `origins` to the outer ring's bottom bar `vss` on Metal1.
pub fn tie_rings(layout: &mut Layout, vss: Rect, origins: &[(i64, i64)]) {
    for &(x, y) in origins {
        layout.add(Rect::new(
            kit::METAL1,
            x + RING,
            vss.y1 - 100,
            x + RING + TIE_WIDTH,
            y + RING_EDGE + 200,
        ));
    }
}

/// A pin on Metal2 at the left edge, from the edge to `end` at the height of `shape`, for
/// `sample` as a signal and for `vdd` as power.
pub fn left_edge_pin(layout: &mut Layout, net: &str, shape: Rect, end: i64) {
    layout.add(Rect::new(kit::METAL2, -RING_EDGE, shape.y0, end, shape.y1));
    let (direction, usage) = if net == "vdd" {
        (LefPinDirection::Inout, PinUse::Power)
    } else {
        (LefPinDirection::Input, PinUse::Signal)
    };
    layout.pin(
        net,
        Rect::new(kit::METAL2, -RING_EDGE, shape.y0, RING + 220, shape.y1),
        direction,
        usage,
    );
}
