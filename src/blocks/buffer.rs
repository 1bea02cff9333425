//! The two-stage Miller buffer that follows `hold` to `out`.
//!
//! A pmos pair works into an nmos mirror and drives an nmos common-source output. The pair's
//! tail stays in saturation at the bottom of the input range, where an nmos pair would need the
//! whole input as gate-source voltage. A third mirror device copies the diode's current into a
//! pmos diode, and the output's source repeats that diode, so the second stage carries a fixed
//! multiple of the first stage's current at every level. The Miller capacitor and its nulling
//! resistor run from the first stage's output to `out`.

use lef21::LefPinDirection;

use crate::Error;
use crate::blocks::{flat_cell, in_layout, mos};
use crate::circuit::{Cell, Device, Length, Net};
use crate::kit::{self, Model, rule};
use crate::layout::placement::{columns, common_centroid, interdigitated, row, with_dummies};
use crate::layout::rows::{Drawn, RAIL_OVERLAP, RING, RING_EDGE, RING_GAP, Rows, Well, ring};
use crate::layout::{
    Layout, PLATE_MARGIN, PinUse, Rect, STRAP_OVERLAP, TOP_PLATE_INSET, via_stack,
};
use crate::sizing::{RoleSizes, Sized};

pub const NAME: &str = "buffer";
pub const PORTS: [&str; 6] = ["plus", "minus", "out", "ibias", "vdd", "vss"];

/// Each MOS role is `units` instances of one unit device, whose w and ng the sizes give.
pub const ROLES: [(&str, Model); 8] = [
    ("bias", Model::LvNmos),
    ("tail", Model::LvPmos),
    ("pair", Model::LvPmos),
    ("mirror", Model::LvNmos),
    ("sink", Model::LvNmos),
    ("source", Model::LvPmos),
    ("compensation", Model::CapCmim),
    ("zero", Model::Rppd),
];

pub fn roles() -> Vec<(&'static str, Model)> {
    ROLES.to_vec()
}

/// One unit of a role.
fn unit(sized: Sized) -> Sized {
    Sized { units: 1, ..sized }
}

/// `count` units of a role named PREFIX1, PREFIX2 and on.
fn units<'a>(
    prefix: &'a str,
    count: u32,
    sized: Sized,
    nets: [&'a str; 4],
) -> impl Iterator<Item = Device> + 'a {
    let [drain, gate, source, bulk] = nets;
    (1..=count).map(move |index| {
        mos(
            &format!("{prefix}{index}"),
            unit(sized),
            drain,
            gate,
            source,
            bulk,
        )
    })
}

/// The buffer's devices. The output's sink repeats the mirror's unit and its source the sense
/// diode's, which is what keeps the second stage's current a fixed multiple of the first's.
pub fn devices(sizes: &RoleSizes) -> Result<Vec<Device>, Error> {
    let [bias, tail, pair, mirror, sink, source] =
        ["bias", "tail", "pair", "mirror", "sink", "source"].map(|role| sizes.get(role));
    let (bias, tail, pair, mirror, sink, source) = (bias?, tail?, pair?, mirror?, sink?, source?);
    if bias.units != 1 || mirror.units != 1 {
        return Err(Error::Input(format!(
            "buffer: the bias and the mirror are one unit each, not {} and {}",
            bias.units, mirror.units
        )));
    }
    if (sink.width, sink.length) != (mirror.width, mirror.length) {
        return Err(Error::Input(
            "buffer: the sink's unit must be the mirror unit".to_string(),
        ));
    }
    if source.units != sink.units {
        return Err(Error::Input(format!(
            "buffer: the source has as many units as the sink, not {} against {}",
            source.units, sink.units
        )));
    }
    let compensation = sizes.get("compensation")?;
    let zero = sizes.get("zero")?;

    let mut devices = Vec::new();

    // bias, its fold into the pmos diode, and the tail
    let stages = [
        ("MBIAS", bias, ["ibias", "ibias", "vss", "vss"]),
        ("MFOLD", bias, ["pbias", "ibias", "vss", "vss"]),
        ("MPBIAS", tail, ["pbias", "pbias", "vdd", "vdd"]),
        ("MTAIL", tail, ["tail", "pbias", "vdd", "vdd"]),
    ];
    for (prefix, sized, nets) in stages {
        devices.extend(units(prefix, sized.units, sized, nets));
    }

    // Input pair, then its dummies, off with every terminal but the well on the tail. The
    // well stays on vdd: on the tail, the gate's share to the well would couple hold to out
    // through the tail, and the sampled loop's gain per pulse reached 2.
    let pairs = [
        ("MMINUS", ["mirror", "minus", "tail", "vdd"]),
        ("MPLUS", ["first", "plus", "tail", "vdd"]),
    ];
    for (prefix, nets) in pairs {
        devices.extend(units(prefix, pair.units, pair, nets));
    }
    for side in ["MDUMMYL", "MDUMMYR"] {
        devices.push(mos(side, unit(pair), "tail", "tail", "tail", "vdd"));
    }

    // mirror, load and copy
    devices.push(mos("MDIODE", mirror, "mirror", "mirror", "vss", "vss"));
    devices.push(mos("MLOAD", mirror, "first", "mirror", "vss", "vss"));
    devices.push(mos("MCOPY", mirror, "copy", "mirror", "vss", "vss"));
    devices.push(mos("MSENSE", unit(source), "copy", "copy", "vdd", "vdd"));

    // second stage
    let outputs = [
        ("MSINK", sink, ["out", "first", "vss", "vss"]),
        ("MSOURCE", source, ["out", "copy", "vdd", "vdd"]),
    ];
    for (prefix, sized, nets) in outputs {
        devices.extend(units(prefix, sized.units, sized, nets));
    }

    // compensation
    devices.push(Device::Mim {
        name: "CC".to_string(),
        top: Net::new("first"),
        bottom: Net::new("zero"),
        width: compensation.width,
        length: compensation.length,
    });
    devices.push(Device::Resistor {
        name: "RZ".to_string(),
        plus: Net::new("zero"),
        minus: Net::new("out"),
        bulk: Net::new("vss"),
        width: zero.width,
        length: zero.length,
    });
    Ok(devices)
}

pub fn circuit(sizes: &RoleSizes, taps: Vec<Device>) -> Result<Cell, Error> {
    let mut devices = devices(sizes)?;
    devices.extend(taps);
    flat_cell(NAME, &PORTS, devices)
}

/// Tracks from the nmos up. The nmos stand under the pbias and tail units, so their nets lie
/// under pbias and tail.
const INPUT_TRACKS: [&str; 8] = [
    "ibias", "copy", "mirror", "first", "pbias", "tail", "minus", "plus",
];
const OUTPUT_TRACKS: [&str; 3] = ["first", "out", "copy"];

const RAIL_VIA_PITCH: i64 = 1200;

/// Metal3 jumpers between the two rows, and half the Metal5 pad of a stack up to TopMetal1
const JUMPER_PITCH: i64 = 620;
const TOP_STACK_PAD: i64 = 400;

/// Least Metal2 space (M2.b)
const METAL2_SPACE: i64 = 210;

/// The kit's rppd centres its contacts this far past the ends of the body, and its implant and
/// salicide block reach this far past the ends and the sides.
const RESISTOR_CONTACT: i64 = 280;
const RESISTOR_END: i64 = 610;
const RESISTOR_SIDE: i64 = 200;

/// Least distance from the resistor's salicide block to Metal5 of another net or the plate
const RESISTOR_CLEAR: i64 = 300;

/// Input stage over the output stage, the Miller capacitor over both and its resistor on the
/// right.
///
/// The lower rows hold the output stage, the sinks under the sources with the sense diode among
/// the sources. The upper rows stand on a tap strip of their own. Their pmos row holds the pbias
/// and tail units, then the input pair in a common centroid between two dummies, all in one vdd
/// well. The fold, bias, diode, load and copy stand in a row under the tail units and the
/// column after them. First and copy cross between the rows on Metal3 jumpers, and first goes
/// on up to the capacitor's top plate on TopMetal1.
pub fn layout(sizes: &RoleSizes) -> Result<Layout, Error> {
    let devices = devices(sizes)?;
    let output = output_rows(&devices)?
        .draw()
        .map_err(|error| in_layout(NAME, error))?;
    let mut input = input_rows(&devices)?
        .draw()
        .map_err(|error| in_layout(NAME, error))?;
    input.number_ties(2);
    let (capacitor, resistor) = (take(&devices, "CC")?, take(&devices, "RZ")?);
    let (mim_width, mim_length) = sides(&capacitor)?;
    let (resistor_width, resistor_length) = sides(&resistor)?;
    let least = 2 * TOP_PLATE_INSET + rule::TOPMETAL1_WIDTH;
    if mim_width.min(mim_length) < least {
        return Err(Error::Input(format!(
            "buffer layout: CC needs sides of {} or more for its strap",
            Length(least)
        )));
    }

    // Output rows on the ring, input rows on their own strip above
    let left = RING + RING_GAP;
    let ground = RING - 90 - RAIL_OVERLAP;
    let output_at = (left - output.extent.x0, ground);
    let output_top = output.extent.y1 + output_at.1;
    let strip_y = output_top + RING_GAP;
    let input_at = (left - input.extent.x0, strip_y + ground);
    let input_right = input.extent.x1 + input_at.0;
    let input_top = input.extent.y1 + input_at.1;
    let output_right = output.extent.x1 + output_at.0;
    let lower = |r: Rect| moved(r, output_at);
    let upper = |r: Rect| moved(r, input_at);

    // Jumpers and resistor right of the rows. The capacitor's plate sits on the input rows and
    // ends where the resistor needs its clearance, and a plate wider than the rows pushes the
    // jumpers and the resistor to the right.
    let plate_width = mim_width + 2 * PLATE_MARGIN;
    let resistor_x = (input_right.max(output_right) + RING_GAP + 2 * TOP_STACK_PAD)
        .max(left + plate_width)
        + RESISTOR_CLEAR
        + RESISTOR_SIDE;
    let first_x = resistor_x - RESISTOR_SIDE - RESISTOR_CLEAR - TOP_STACK_PAD;
    let copy_x = first_x - JUMPER_PITCH;

    // The resistor starts on the ring unless its upper contact would then come down near the out
    // track, where the jumper from out to the lower contact would pass the upper contact's stack.
    let out_y = middle(lower(output.tracks["out"]));
    let resistor_y = if RING + RING_GAP + RESISTOR_END + resistor_length + RESISTOR_CONTACT
        >= out_y + JUMPER_PITCH
    {
        RING + RING_GAP + RESISTOR_END
    } else {
        out_y + JUMPER_PITCH + RESISTOR_CONTACT
    };
    let resistor_middle = resistor_x + resistor_width / 2 / 5 * 5;
    let plate_right = resistor_x - RESISTOR_SIDE - RESISTOR_CLEAR;
    let mim_x = plate_right - PLATE_MARGIN - mim_width;
    let mim_y = input_top + PLATE_MARGIN;
    let plate_top = mim_y + mim_length + PLATE_MARGIN;
    let width = resistor_x + resistor_width + RESISTOR_SIDE + RING_GAP + RING;
    let height = plate_top.max(resistor_y + resistor_length + RESISTOR_END) + RING_GAP + RING;

    let mut layout = Layout::new(NAME);
    layout.append(&output.layout, output_at.0, output_at.1);
    layout.append(&input.layout, input_at.0, input_at.1);
    layout.place(&capacitor, mim_x, mim_y);
    layout.place(&resistor, resistor_x, resistor_y);
    let vss = ring(&mut layout, "vss", width, height).map_err(|error| in_layout(NAME, error))?;

    // vss: the input rows' strip, joined to the ring on Metal1. The strip stops a pSD space short
    // of the ring, so that the ring stays one clean loop for the guard-ring check.
    let strip_x = RING + rule::PSD_SPACE + 2 * rule::TAP_PSD_MARGIN;
    let strip = Device::Tap {
        name: "TS".to_string(),
        model: Model::Ptap1,
        net: Net::new("vss"),
        width: Length(input_right - strip_x),
        length: Length(RING),
    };
    strip.check()?;
    layout.place(&strip, strip_x, strip_y);
    layout.add(Rect::new(
        kit::METAL1,
        90,
        strip_y + 90,
        input_right - 90,
        strip_y + RING - 90,
    ));

    // vdd: a rail over the output rows' tie, and a jumper from it up to the input rows' vdd tie
    let tie = lower(tie_of(&output, "vdd")?);
    let rail_y = middle(tie);
    layout.add_all(tie_vias(tie)?);
    let rail = Rect::new(
        kit::METAL2,
        -RING_EDGE,
        rail_y - 200,
        tie.x1 - 100,
        rail_y + 200,
    );
    layout.add(rail);
    let vdd_x = (RING + left) / 2 / 10 * 10;
    let tie = upper(tie_of(&input, "vdd")?);
    let tie_y = middle(tie);
    layout.add_all(tie_vias(tie)?);
    layout.add(Rect::new(
        kit::METAL2,
        vdd_x - 200,
        tie_y - 200,
        tie.x1 - 100,
        tie_y + 200,
    ));
    layout.add_all(jumper(vdd_x, rail_y, tie_y)?);

    // copy and first between the rows
    for (net, x) in [("copy", copy_x), ("first", first_x)] {
        let (low, high) = (lower(output.tracks[net]), upper(input.tracks[net]));
        let wires = [landing(&layout, low, x), landing(&layout, high, x)].concat();
        layout.add_all(wires);
        layout.add_all(jumper(x, middle(low), middle(high))?);
    }

    // first up to the top plate, which the strap enters across its lower edge
    let first_y = middle(upper(input.tracks["first"]));
    let half = rule::TOPMETAL1_WIDTH / 2;
    let strap_top = mim_y + TOP_PLATE_INSET + STRAP_OVERLAP;
    let plate_end = mim_x + mim_width - TOP_PLATE_INSET;
    layout.add_all(via_stack(kit::METAL3, kit::TOPMETAL1, first_x, first_y)?);
    layout.add(Rect::new(
        kit::TOPMETAL1,
        first_x - half,
        first_y - half,
        first_x + half,
        strap_top,
    ));
    // The strap runs two widths in from the plate's end. With one, the corner where it leaves
    // the plate's lower edge stood 1.634 um from the plate's corner above it, under TM1.a.
    layout.add(Rect::new(
        kit::TOPMETAL1,
        (plate_end - 2 * rule::TOPMETAL1_WIDTH).min(first_x - half),
        strap_top - rule::TOPMETAL1_WIDTH,
        first_x + half,
        strap_top,
    ));

    // out from its track to the resistor's lower contact
    let out = lower(output.tracks["out"]);
    let contact_low = resistor_y - RESISTOR_CONTACT;
    layout.add_all(landing(&layout, out, resistor_middle));
    layout.add_all(jumper(resistor_middle, out_y, contact_low)?);
    layout.add_all(resistor_contact(resistor_x, resistor_width, contact_low));
    layout.add_all(via_stack(
        kit::METAL1,
        kit::METAL2,
        resistor_middle,
        contact_low,
    )?);

    // zero from the resistor's upper contact to the bottom plate on Metal5
    let contact_high = resistor_y + resistor_length + RESISTOR_CONTACT;
    let bar_y = contact_high.clamp(mim_y, plate_top - 200);
    layout.add_all(resistor_contact(resistor_x, resistor_width, contact_high));
    layout.add_all(via_stack(
        kit::METAL1,
        kit::METAL5,
        resistor_middle,
        contact_high,
    )?);
    layout.add(Rect::new(
        kit::METAL5,
        mim_x + mim_width,
        bar_y - 200,
        resistor_middle + 200,
        bar_y + 200,
    ));
    layout.add(Rect::new(
        kit::METAL5,
        resistor_middle - 200,
        bar_y.min(contact_high) - 200,
        resistor_middle + 200,
        bar_y.max(contact_high) + 200,
    ));

    // Pins: signals along their tracks at the left edge, vdd on its rail, vss on the ring
    let pins = [
        (upper(input.tracks["plus"]), "plus", LefPinDirection::Input),
        (
            upper(input.tracks["minus"]),
            "minus",
            LefPinDirection::Input,
        ),
        (
            upper(input.tracks["ibias"]),
            "ibias",
            LefPinDirection::Input,
        ),
        (
            lower(output.tracks["out"]),
            "out",
            LefPinDirection::Output { tristate: false },
        ),
    ];
    for (track, net, direction) in pins {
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
            PinUse::Analog,
        );
    }
    layout.pin("vdd", rail, LefPinDirection::Inout, PinUse::Power);
    layout.pin("vss", vss, LefPinDirection::Inout, PinUse::Ground);

    // The output rows' rail lies on the ring, so the contents start at the ring's inner edge.
    layout.block(Rect::new(
        kit::ACTIV,
        left,
        RING,
        width - RING - RING_GAP,
        height - RING - RING_GAP,
    ));
    layout.translate(RING_EDGE, RING_EDGE);
    Ok(layout)
}

/// The pbias and tail units, then the pair between its dummies. The nmos stand under the tail
/// units and, where those run out, in empty pmos columns ahead of the pair, so that every pair
/// column keeps the pair's own pitch and the centroid stays exact.
fn input_rows(devices: &[Device]) -> Result<Rows, Error> {
    let (pbias, tail) = (numbered(devices, "MPBIAS"), numbered(devices, "MTAIL"));
    let counts = [('B', pbias.len()), ('T', tail.len())];
    let current = common_centroid(&counts).or_else(|_| interdigitated(&counts))?;
    let (minus, plus) = (numbered(devices, "MMINUS"), numbered(devices, "MPLUS"));
    let pair = common_centroid(&[('M', minus.len()), ('P', plus.len())]).map_err(|_| {
        Error::Input(format!(
            "buffer layout: the input pair needs an even number of units on each side for a \
             common centroid, not {}",
            minus.len()
        ))
    })?;

    // Fold under the first pbias unit, sharing its drain lane, then bias, diode, load and copy
    let nmos_pattern = "FIDLC";
    let gap = nmos_pattern.len().saturating_sub(current.len());
    let pattern = format!("{current}{}{}", ".".repeat(gap), with_dummies(&pair, 'D'));
    let dummies = vec![take(devices, "MDUMMYL")?, take(devices, "MDUMMYR")?];
    let pmos = row(
        &pattern,
        &[
            ('B', pbias),
            ('T', tail),
            ('D', dummies),
            ('M', minus),
            ('P', plus),
        ],
    )?;
    let nmos = row(
        nmos_pattern,
        &[
            ('F', vec![take(devices, "MFOLD1")?]),
            ('I', vec![take(devices, "MBIAS1")?]),
            ('D', vec![take(devices, "MDIODE")?]),
            ('L', vec![take(devices, "MLOAD")?]),
            ('C', vec![take(devices, "MCOPY")?]),
        ],
    )?;
    Ok(Rows {
        columns: columns(nmos, pmos),
        tracks: INPUT_TRACKS.iter().map(|net| net.to_string()).collect(),
        ground: "vss".to_string(),
        wells: vec![Well {
            net: "vdd".to_string(),
            columns: 0..pattern.len(),
        }],
    })
}

/// A sink under each source, and the sense diode among the sources.
fn output_rows(devices: &[Device]) -> Result<Rows, Error> {
    let (sinks, sources) = (numbered(devices, "MSINK"), numbered(devices, "MSOURCE"));
    let counts = [('E', 1), ('S', sources.len())];
    let pattern = common_centroid(&counts).or_else(|_| interdigitated(&counts))?;
    let count = pattern.len();
    let pmos = row(
        &pattern,
        &[('E', vec![take(devices, "MSENSE")?]), ('S', sources)],
    )?;
    let nmos = row(
        &pattern.replace('E', ".").replace('S', "K"),
        &[('K', sinks)],
    )?;
    Ok(Rows {
        columns: columns(nmos, pmos),
        tracks: OUTPUT_TRACKS.iter().map(|net| net.to_string()).collect(),
        ground: "vss".to_string(),
        wells: vec![Well {
            net: "vdd".to_string(),
            columns: 0..count,
        }],
    })
}

/// The units PREFIX1, PREFIX2 and on, in their netlist order.
fn numbered(devices: &[Device], prefix: &str) -> Vec<Device> {
    devices
        .iter()
        .filter(|device| {
            device.name().strip_prefix(prefix).is_some_and(|number| {
                !number.is_empty() && number.chars().all(|c| c.is_ascii_digit())
            })
        })
        .cloned()
        .collect()
}

fn take(devices: &[Device], name: &str) -> Result<Device, Error> {
    devices
        .iter()
        .find(|device| device.name() == name)
        .cloned()
        .ok_or_else(|| Error::Input(format!("buffer layout: no device {name}")))
}

/// Metal1 of the rows' well tie on `net`.
fn tie_of(rows: &Drawn, net: &str) -> Result<Rect, Error> {
    rows.ties
        .iter()
        .find(|(name, _)| name == net)
        .map(|(_, tie)| *tie)
        .ok_or_else(|| Error::Input(format!("buffer layout: no well tie on {net}")))
}

fn sides(device: &Device) -> Result<(i64, i64), Error> {
    match device {
        Device::Mim { width, length, .. } | Device::Resistor { width, length, .. } => {
            Ok((width.0, length.0))
        }
        other => Err(Error::Input(format!(
            "buffer layout: {} is no capacitor or resistor",
            other.name()
        ))),
    }
}

fn moved(r: Rect, at: (i64, i64)) -> Rect {
    Rect::new(r.layer, r.x0 + at.0, r.y0 + at.1, r.x1 + at.0, r.y1 + at.1)
}

fn middle(r: Rect) -> i64 {
    (r.y0 + r.y1) / 2
}

/// A track drawn on to `x` where it stops short. A new pad at `x` closer to one of the track's
/// pads than a pad and a Metal2 space would leave a notch (M2.b), so the two are joined at
/// full pad height.
fn landing(layout: &Layout, track: Rect, x: i64) -> Vec<Rect> {
    let y = middle(track);
    let pad = rule::METAL_PAD / 2;
    let mut shapes = vec![Rect::new(
        track.layer,
        track.x0.min(x),
        track.y0,
        track.x1.max(x),
        track.y1,
    )];
    for shape in &layout.shapes {
        let centre = (shape.x0 + shape.x1) / 2;
        if shape.layer == kit::METAL2
            && shape.height() == rule::METAL_PAD
            && middle(*shape) == y
            && centre != x
            && (centre - x).abs() < rule::METAL_PAD + METAL2_SPACE
        {
            shapes.push(Rect::new(
                kit::METAL2,
                centre.min(x),
                y - pad,
                centre.max(x),
                y + pad,
            ));
        }
    }
    shapes
}

/// Vias from a well tie up to a Metal2 wire along its middle.
fn tie_vias(tie: Rect) -> Result<Vec<Rect>, Error> {
    let mut shapes = Vec::new();
    let mut x = tie.x0 + 300;
    while x + 300 <= tie.x1 {
        shapes.extend(via_stack(kit::METAL1, kit::METAL2, x, middle(tie))?);
        x += RAIL_VIA_PITCH;
    }
    Ok(shapes)
}

/// A Metal3 jumper at `x` between two Metal2 wires at heights `low` and `high`.
fn jumper(x: i64, low: i64, high: i64) -> Result<Vec<Rect>, Error> {
    let mut shapes = via_stack(kit::METAL2, kit::METAL3, x, low)?;
    shapes.extend(via_stack(kit::METAL2, kit::METAL3, x, high)?);
    shapes.push(Rect::new(
        kit::METAL3,
        x - 100,
        low.min(high) - 100,
        x + 100,
        low.max(high) + 100,
    ));
    Ok(shapes)
}

/// Metal1 over a resistor contact at height `y`, wide enough for a via pad, so that the pad
/// and the PCell's own metal make one rectangle.
fn resistor_contact(x: i64, width: i64, y: i64) -> Vec<Rect> {
    vec![Rect::new(
        kit::METAL1,
        x + 20,
        y - rule::METAL_PAD / 2,
        x + width - 20,
        y + rule::METAL_PAD / 2,
    )]
}
