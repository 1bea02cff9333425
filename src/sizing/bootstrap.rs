//! Sizing of the bootstrap and the pulse driver from the lookup tables.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};

use super::boost::{OXIDE_LIMIT, TRACKING, fraction_for, gate_level, highest_supply, worst_oxide};
use super::monitor::RANGE;
use super::sampler::EDGE;
use super::shared::{Mim, significant};
use super::switch::{self, Conditions, Depth, finger_reason};
use super::{RoleSizes, Sized, SwitchSizes, sizes_file};
use crate::Error;
use crate::blocks::bootstrap::REPEATED;
use crate::circuit::Length;
use crate::corner::Corner;
use crate::kit::Model;
use crate::lut::mos::Table;

/// The boosted gate must be up within this time of the start of its rise.
pub const BOOST_TIME: f64 = 50e-12;

/// Wiring on `boost` and `gate_n` together, and on `gate_p`, as the first extraction of the
/// sampler gave them (18.3 fF and 12.9 fF).
pub const BOOST_WIRING_ESTIMATE: f64 = 18e-15;
pub const GATE_P_WIRING_ESTIMATE: f64 = 13e-15;

/// Time to precharge the boost capacitor and to release or reset the base, both far inside the
/// 19.5 ns that the switch is open at the fastest sampling rate.
const SLOW_TIME: f64 = 1e-9;

/// The base may dip this far below ground while the gate is pulled down.
const BASE_DIP: f64 = 0.2;

/// The inverters ahead of the last stages drive a fan-out of this many of their own size.
const FAN_OUT: f64 = 2.0;

const LEAST_WIDTH: i64 = 500;
const WIDTH_GRID: i64 = 100;
pub const MOST_WIDTH: i64 = 8000;
/// Widths settle in a few rounds, so a width still moving after this many never will.
const WIDTH_ROUNDS: usize = 20;
const LEAST_SIDE: i64 = 2300;
const SIDE_GRID: i64 = 10;
const LENGTH: i64 = 130;

const HEADING: &str = "sampler sizes (sarprobe size sampler) for the driver and the bootstrap, from the lookup tables";

/// One sized transistor and the figure that set its width.
#[derive(Clone, Debug)]
pub struct Choice {
    pub role: &'static str,
    pub width: i64,
    /// Devices of that width, more than one where the charge needs more than the limit
    pub units: u32,
    pub reason: String,
    /// The width that its charge needs, in metres, where that is past the limit
    pub held: Option<f64>,
}

/// A transistor's width for a charge and the current of its finger.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Drive {
    /// On the grid and inside the limits, in nm
    pub width: i64,
    /// Current per metre of a finger of that width
    pub per_metre: f64,
    /// The width that the charge needs at that current, in metres
    pub needed: f64,
}

impl Drive {
    /// The needed width where the limit holds the width under it.
    pub fn held(&self) -> Option<f64> {
        (self.needed * 1e9 > MOST_WIDTH as f64).then_some(self.needed)
    }

    /// Units of the limit's width that together carry the charge, one where the width alone does.
    pub fn units(&self) -> u32 {
        match self.held() {
            Some(needed) => (needed * 1e9 / MOST_WIDTH as f64).ceil() as u32,
            None => 1,
        }
    }
}

/// Capacitances and ratios of the boosted node at one corner. The boost node's own parasitic
/// capacitance is precharged with the boost capacitor, so it adds to the fraction.
#[derive(Clone, Debug)]
pub struct Division {
    pub corner: String,
    pub vdd: f64,
    pub boost: f64,
    pub divider: f64,
    pub parasitic: f64,
    pub fraction: f64,
    pub tracking: f64,
}

impl Division {
    pub fn gate_boost(&self, held: f64) -> f64 {
        gate_level(self.fraction, self.tracking, self.vdd, held) - held
    }

    pub fn worst_oxide(&self) -> f64 {
        worst_oxide(self.fraction, self.tracking, self.vdd)
    }
}

pub struct Design {
    pub choices: Vec<Choice>,
    pub boost_side: i64,
    pub divider_side: i64,
    pub divisions: Vec<Division>,
    pub gate_p_edge: f64,
    pub sizes: RoleSizes,
}

fn metres(width: i64) -> f64 {
    width as f64 * 1e-9
}

/// Drain current per metre of a finger of a width, in metres, at a bias.
fn current(table: &Table, width: f64, vgs: f64, vds: f64, vsb: f64) -> Result<f64, Error> {
    let finger = table.finger(width, metres(LENGTH))?;
    Ok(finger.at(vgs, vds, vsb)?.id / width)
}

/// Gate and drain capacitance of a finger of a width, in metres, at a bias.
fn capacitance(
    table: &Table,
    width: f64,
    vgs: f64,
    vds: f64,
    vsb: f64,
) -> Result<(f64, f64), Error> {
    let point = table.finger(width, metres(LENGTH))?.at(vgs, vds, vsb)?;
    Ok((point.cgg, point.cdd))
}

/// The least width on the grid that moves a charge in a time at the current per metre of a
/// finger of that width, which `per_metre` gives for a width in metres. Each candidate's
/// current gives the next candidate, until one gives itself back.
pub fn width_for(
    charge: f64,
    time: f64,
    per_metre: impl Fn(f64) -> Result<f64, Error>,
) -> Result<Drive, Error> {
    let on_grid = |needed: f64| {
        let width = (needed * 1e9 / WIDTH_GRID as f64).ceil() as i64 * WIDTH_GRID;
        width.clamp(LEAST_WIDTH, MOST_WIDTH)
    };
    let mut tried = vec![LEAST_WIDTH];
    for _ in 0..WIDTH_ROUNDS {
        let width = tried[tried.len() - 1];
        let current = per_metre(metres(width))?;
        let needed = charge / time / current;
        let next = on_grid(needed);
        let drive = Drive {
            width,
            per_metre: current,
            needed,
        };
        if next == width {
            return Ok(drive);
        }
        // A wider nmos finger carries more per micrometre, so two neighbouring widths can give
        // each other back. We take the wider, which moves the charge where the narrower does not.
        let before = tried.len().checked_sub(2).map(|at| tried[at]);
        if before == Some(next) && width - next == WIDTH_GRID {
            return Ok(drive);
        }
        tried.push(next);
    }
    Err(Error::Tool(format!(
        "the width for {:.1} fC in {:.0} ps did not settle in {WIDTH_ROUNDS} rounds: {}",
        charge * 1e15,
        time * 1e12,
        tried
            .iter()
            .map(|width| Length(*width).to_string())
            .collect::<Vec<_>>()
            .join(", ")
    )))
}

/// The smallest square side on the grid with at least this capacitance.
fn side_for(mim: &Mim, capacitance: f64) -> i64 {
    let mut side = LEAST_SIDE;
    while mim.capacitance(Length(side)) < capacitance && side < 100_000 {
        side += SIDE_GRID;
    }
    side
}

struct Nodes {
    gate: f64,
    boost: f64,
    base: f64,
    control: f64,
    gate_p: f64,
}

/// Node capacitances to ground at one corner for a set of widths in metres and unit counts,
/// each from the finger of its role's width.
fn nodes(
    conditions: &Conditions,
    switch: &SwitchSizes,
    widths: &dyn Fn(&str) -> (f64, f64),
    held: f64,
) -> Result<Nodes, Error> {
    let (n, p) = (&conditions.nmos, &conditions.pmos);
    let vdd = conditions.corner.vdd;
    let boost_level = conditions.boost(held);
    let units = |table: &Table, role: &str, vgs: f64, vsb: f64| -> Result<(f64, f64), Error> {
        let (width, count) = widths(role);
        let (gate, drain) = capacitance(table, width, vgs, 0.0, vsb)?;
        Ok((gate * count, drain * count))
    };
    let n_on = |role: &str| units(n, role, boost_level, held);
    let n_off = |role: &str| units(n, role, 0.0, 0.0);
    let p_on = |role: &str| units(p, role, vdd, 0.0);
    let p_off = |role: &str| units(p, role, 0.0, 0.0);

    // switch gates
    let switch_gate = capacitance(n, metres(switch.nmos.width.0), boost_level, 0.0, held)?.0;
    let switch_pmos = capacitance(p, metres(switch.pmos.width.0), held, 0.0, vdd - held)?.0;

    Ok(Nodes {
        gate: switch_gate
            + n_on("base_boosted")?.0
            + p_off("precharge")?.0
            + n_off("cascode")?.1
            + p_on("gate_switch")?.1
            + BOOST_WIRING_ESTIMATE / 2.0,
        boost: p_off("precharge")?.1 + p_on("gate_switch")?.1 + BOOST_WIRING_ESTIMATE / 2.0,
        base: n_on("base_boosted")?.1 + n_on("control_n")?.1 + n_off("base_reset")?.1,
        control: p_on("gate_switch")?.0 + n_on("control_n")?.1 + p_off("control_p")?.1,
        gate_p: switch_pmos + GATE_P_WIRING_ESTIMATE,
    })
}

/// Finger width in metres and unit count of a role, the least width for a role not yet sized.
fn fingers(widths: &BTreeMap<&str, i64>, units: &BTreeMap<&str, u32>, role: &str) -> (f64, f64) {
    let width = widths.get(role).copied().unwrap_or(LEAST_WIDTH);
    let count = units.get(role).copied().unwrap_or(1);
    (metres(width), f64::from(count))
}

/// Sizes the driver and the bootstrap for a sized switch. Widths come from the charge that each
/// device must move in its time at tt, and the two capacitors from the boosted node's parasitic
/// capacitance and the division that the oxide rule allows.
pub fn design(conditions: &[Conditions], switch: &SwitchSizes) -> Result<Design, Error> {
    let typical = conditions
        .iter()
        .find(|corner| corner.corner.name == "tt")
        .ok_or_else(|| Error::Tool("the sizing needs the tt corner".to_string()))?;
    let corners: Vec<Corner> = conditions.iter().map(|c| c.corner.clone()).collect();
    let highest = highest_supply(&corners);
    let (n, p) = (&typical.nmos, &typical.pmos);
    let vdd = typical.corner.vdd;
    let held = (RANGE.0 + RANGE.1) / 2.0;

    let mut widths: BTreeMap<&'static str, i64> = BTreeMap::new();
    let mut units: BTreeMap<&'static str, u32> = BTreeMap::new();
    let mut choices: Vec<Choice> = Vec::new();
    let (mut boost_side, mut divider_side) = (LEAST_SIDE, LEAST_SIDE);
    for _round in 0..12 {
        let width = |role: &str| fingers(&widths, &units, role);
        let node = nodes(typical, switch, &width, held)?;
        let parasitic = node.gate + node.boost;
        let gate_level = typical.boost(held) + held;
        choices.clear();
        let mut driven = Vec::new();
        let mut choose = |role: &'static str,
                          charge: f64,
                          time: f64,
                          per_metre: &dyn Fn(f64) -> Result<f64, Error>,
                          what: &str|
         -> Result<(i64, u32), Error> {
            let drive = width_for(charge, time, per_metre)
                .map_err(|error| Error::Tool(format!("{role}: {error}")))?;
            let repeats = REPEATED.contains(&role);
            let count = if repeats { drive.units() } else { 1 };
            let limit = match drive.held() {
                Some(needed) if repeats => format!(
                    ", {count} units of {} where {:.1} um is needed",
                    Length(MOST_WIDTH),
                    needed * 1e6
                ),
                Some(needed) => format!(
                    ", held at the {} limit where {:.1} um is needed",
                    Length(MOST_WIDTH),
                    needed * 1e6
                ),
                None => String::new(),
            };
            driven.push(Choice {
                role,
                width: drive.width,
                units: count,
                reason: format!(
                    "{what}: {:.1} fC in {:.0} ps at tt, {:.0} uA/um{limit}",
                    charge * 1e15,
                    time * 1e12,
                    drive.per_metre
                ),
                held: drive.held().filter(|_| !repeats),
            });
            Ok((drive.width, count))
        };

        // boosted path
        let boost_drive = typical.boost(RANGE.1);
        let base_charge = (node.base + parasitic) * RANGE.1;
        let (w, count) = choose(
            "base_boosted",
            base_charge,
            BOOST_TIME,
            &|w| current(n, w, boost_drive, RANGE.1 / 2.0, RANGE.1 / 2.0),
            "lifts base and the boosted node to follow",
        )?;
        widths.insert("base_boosted", w);
        units.insert("base_boosted", count);
        let (w, count) = choose(
            "gate_switch",
            node.gate * gate_level,
            BOOST_TIME,
            &|w| current(p, w, vdd, gate_level / 2.0, 0.0),
            "joins boost to gate_n",
        )?;
        widths.insert("gate_switch", w);
        units.insert("gate_switch", count);
        let (w, _) = choose(
            "control_n",
            node.control * vdd,
            BOOST_TIME / 2.0,
            &|w| current(n, w, vdd, vdd / 2.0, 0.0),
            "turns the gate switch on",
        )?;
        widths.insert("control_n", w);
        let (w, _) = choose(
            "control_p",
            node.control * vdd,
            BOOST_TIME,
            &|w| current(p, w, vdd, vdd / 2.0, 0.0),
            "turns the gate switch off",
        )?;
        widths.insert("control_p", w);

        // gate reset, two devices in series
        let reset_current = |w: f64| Ok(current(n, w, vdd, gate_level / 4.0, 0.0)? / 2.0);
        for role in ["cascode", "reset"] {
            let (w, _) = choose(
                role,
                node.gate * gate_level,
                BOOST_TIME,
                &reset_current,
                "pulls gate_n down in series",
            )?;
            widths.insert(role, w);
        }

        // base reset and precharge
        let mim = &typical.mim;
        // The divider couples the gate's fall into the base, which the reset holds near ground.
        let (w, _) = choose(
            "base_reset",
            mim.capacitance(Length(divider_side)) * gate_level,
            2.0 * BOOST_TIME,
            &|w| current(n, w, vdd, BASE_DIP, 0.0),
            "holds base near ground while gate_n falls",
        )?;
        widths.insert("base_reset", w);
        let boost_cap = mim.capacitance(Length(boost_side));
        let (w, _) = choose(
            "precharge",
            boost_cap * (vdd - typical.boost_fraction * vdd),
            SLOW_TIME,
            &|w| current(p, w, vdd, vdd / 4.0, 0.0),
            "recharges the boost capacitor",
        )?;
        widths.insert("precharge", w);

        // capacitors: the divider as small as the layout takes, the boost for the fraction
        let mut tracking = TRACKING;
        let divider = mim
            .capacitance(Length(divider_side))
            .max((TRACKING - fraction_for(highest, TRACKING)) * parasitic / (1.0 - TRACKING));
        divider_side = side_for(mim, divider);
        let divider = mim.capacitance(Length(divider_side));
        let mut boost = 0.0;
        for _ in 0..20 {
            let fraction = fraction_for(highest, tracking);
            boost = (fraction * (divider + parasitic) - node.boost) / (1.0 - fraction);
            tracking = (boost + divider) / (boost + divider + parasitic);
        }
        boost_side = side_for(mim, boost);

        // driver: the pmos gate in the time of the gate's pull-down, since the two turn-off
        // edges should match
        let edge_charge = node.gate_p * vdd;
        let (w, _) = choose(
            "gate_p_n",
            edge_charge,
            BOOST_TIME,
            &|w| current(n, w, vdd, vdd / 2.0, 0.0),
            "pulls gate_p down",
        )?;
        widths.insert("gate_p_n", w);
        let (w, _) = choose(
            "gate_p_p",
            edge_charge,
            BOOST_TIME,
            &|w| current(p, w, vdd, vdd / 2.0, 0.0),
            "pulls gate_p up",
        )?;
        widths.insert("gate_p_p", w);

        // reset = NOR(phi, late) onto the cascode's bottom and the base reset, two pmos in series
        let reset_gate = capacitance(n, metres(widths["reset"]), vdd, 0.0, 0.0)?.0
            + capacitance(n, metres(widths["base_reset"]), vdd, 0.0, 0.0)?.0;
        let what = "drives the gates of the cascode's bottom and the base reset";
        let (w, _) = choose(
            "reset_n",
            reset_gate * vdd,
            EDGE,
            &|w| current(n, w, vdd, vdd / 2.0, 0.0),
            what,
        )?;
        widths.insert("reset_n", w);
        let (w, _) = choose(
            "reset_p",
            reset_gate * vdd,
            EDGE,
            &|w| Ok(current(p, w, vdd, vdd / 2.0, 0.0)? / 2.0),
            what,
        )?;
        widths.insert("reset_p", w);

        // the rest by fan-out
        let fan =
            |total: i64| ((total as f64 / FAN_OUT) / WIDTH_GRID as f64).ceil() as i64 * WIDTH_GRID;
        let width_or = |role: &str, least: i64| widths.get(role).copied().unwrap_or(least);
        let reset_b_load = widths["gate_p_n"] + widths["gate_p_p"];
        let late_load = widths["reset_n"] + widths["reset_p"];
        let phi_b_load = width_or("late_n", LEAST_WIDTH) + width_or("late_p", 2 * LEAST_WIDTH);
        let phi_load = width_or("phi_b_n", LEAST_WIDTH)
            + width_or("phi_b_p", 2 * LEAST_WIDTH)
            + widths["reset_n"]
            + widths["reset_p"]
            + widths["control_n"]
            + widths["control_p"];
        for (stage, load) in [
            ("reset_b", reset_b_load),
            ("late", late_load),
            ("phi_b", phi_b_load),
            ("phi", phi_load),
        ] {
            let total = fan(load).max(3 * LEAST_WIDTH);
            let nmos = (total / 3 / WIDTH_GRID * WIDTH_GRID).max(LEAST_WIDTH);
            let pmos = (total - nmos).max(2 * LEAST_WIDTH);
            for (suffix, width) in [("_n", nmos), ("_p", pmos)] {
                let role: &'static str = match (stage, suffix) {
                    ("reset_b", "_n") => "reset_b_n",
                    ("reset_b", _) => "reset_b_p",
                    ("late", "_n") => "late_n",
                    ("late", _) => "late_p",
                    ("phi_b", "_n") => "phi_b_n",
                    ("phi_b", _) => "phi_b_p",
                    ("phi", "_n") => "phi_n",
                    _ => "phi_p",
                };
                widths.insert(role, width);
                choices.push(Choice {
                    role,
                    width,
                    units: 1,
                    reason: format!(
                        "fan-out of {FAN_OUT} onto {:.1} um of gates",
                        load as f64 / 1000.0
                    ),
                    held: None,
                });
            }
        }
        let first_load = widths["phi_n"] + widths["phi_p"];
        let first_n = (fan(first_load) / 3 / WIDTH_GRID * WIDTH_GRID).max(LEAST_WIDTH);
        let first_p = (fan(first_load) - first_n).max(2 * LEAST_WIDTH);
        for (role, width) in [("first_n", first_n), ("first_p", first_p)] {
            widths.insert(role, width);
            choices.push(Choice {
                role,
                width,
                units: 1,
                reason: format!(
                    "fan-out of {FAN_OUT} onto {:.1} um of gates",
                    first_load as f64 / 1000.0
                ),
                held: None,
            });
        }
        choices.extend(driven);
    }

    // divisions at every corner with the drawn capacitors
    let mut divisions = Vec::new();
    for corner in conditions {
        let width = |role: &str| fingers(&widths, &units, role);
        let node = nodes(corner, switch, &width, held)?;
        let parasitic = node.gate + node.boost;
        let boost = corner.mim.capacitance(Length(boost_side));
        let divider = corner.mim.capacitance(Length(divider_side));
        let total = boost + divider + parasitic;
        divisions.push(Division {
            corner: corner.corner.name.clone(),
            vdd: corner.corner.vdd,
            boost,
            divider,
            parasitic,
            fraction: (boost + node.boost) / total,
            tracking: (boost + divider) / total,
        });
    }
    let worst = divisions
        .iter()
        .map(Division::worst_oxide)
        .fold(f64::NEG_INFINITY, f64::max);
    if worst > OXIDE_LIMIT {
        return Err(Error::Tool(format!(
            "the drawn capacitors put the gate {worst:.3} V over `in` after a falling edge, over the {OXIDE_LIMIT} V limit"
        )));
    }

    let width = |role: &str| fingers(&widths, &units, role);
    let node = nodes(typical, switch, &width, held)?;
    let pull_up = metres(widths["gate_p_p"]);
    let gate_p_edge = node.gate_p * vdd / (current(p, pull_up, vdd, vdd / 2.0, 0.0)? * pull_up);

    let mut devices = Vec::new();
    for (role, model) in crate::blocks::sampler::roles() {
        let sized =
            match model {
                Model::CapCmim => {
                    let side = if role == "boost" {
                        boost_side
                    } else {
                        divider_side
                    };
                    Sized {
                        model,
                        width: Length(side),
                        length: Length(side),
                        fingers: 1,
                        units: 1,
                    }
                }
                _ => Sized {
                    model,
                    width: Length(*widths.get(role).ok_or_else(|| {
                        Error::Tool(format!("the sizing chose no width for {role}"))
                    })?),
                    length: Length(LENGTH),
                    fingers: 1,
                    units: units.get(role).copied().unwrap_or(1),
                },
            };
        devices.push((role.to_string(), sized));
    }
    choices.sort_by_key(|choice| {
        crate::blocks::sampler::roles()
            .iter()
            .position(|(role, _)| *role == choice.role)
    });
    Ok(Design {
        choices,
        boost_side,
        divider_side,
        divisions,
        gate_p_edge,
        sizes: RoleSizes { devices },
    })
}

/// Predicted figures of the sampler's DC bench at each corner: the gate boost from the drawn
/// division, and kickback and feedthrough from the switch model with that division.
pub fn figures_text(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
) -> Result<String, Error> {
    let mut text = String::from(
        "# Generated by sarprobe size sampler: predicted figures, CORNER.NAME = value\n",
    );
    for (corner, division) in conditions.iter_mut().zip(&design.divisions) {
        corner.boost_fraction = division.fraction;
        corner.tracking = division.tracking;
        let figures = switch::corner_figures(corner, switch, Depth::Levels)?;
        let mut line = |name: &str, value: f64| {
            let _ = writeln!(text, "{}.{name} = {}", division.corner, significant(value));
        };
        line("boost_fraction", division.fraction);
        line("tracking", division.tracking);
        line("boost_cap_ff", division.boost * 1e15);
        line("divider_cap_ff", division.divider * 1e15);
        line("parasitic_ff", division.parasitic * 1e15);
        line("worst_oxide_v", division.worst_oxide());
        for level in &figures.levels {
            let mv = (level.level * 1000.0).round() as i64;
            line(
                &format!("gate_boost_v_{mv}mv"),
                division.gate_boost(level.level),
            );
            line(&format!("kickback_mv_{mv}mv"), level.kickback * 1e3);
            line(
                &format!("feedthrough_db_{mv}mv"),
                figures.feedthrough_db(level),
            );
            line(&format!("hold_error_mv_{mv}mv"), level.offset() * 1e3);
        }
        line("kickback_mv", figures.largest_kickback() * 1e3);
        line("feedthrough_db", figures.worst_feedthrough_db());
    }
    Ok(text)
}

pub fn report(design: &Design) -> String {
    let mut text = String::from("# Sampler sizing\n\n");
    text += "The driver and the bootstrap are sized at tt from the lookup tables for the switch in \
             build/sizing/switch.sizes. Each transistor is one finger, and the least width that moves \
             its node's charge in its time at the current of a finger of that width. Where the charge \
             of the gate switch or the base drive needs more than one finger at the limit, the role \
             takes as many units of the limit's width as the charge needs, each a device of its own. \
             The inverters ahead of the last stages follow by fan-out. The boost and divider \
             capacitors give the division that keeps the gate within the oxide limit after a \
             full-range falling edge (src/sizing/boost.rs).\n\n";
    text += "## Transistors\n\nThe currents per micrometre are those of the chosen finger, and the node \
             capacitances come from the fingers of each role's width and its units.\n\n\
             | Role | Finger W | Fingers | Units | Set by | Why this finger and unit count |\n|---|---|---|---|---|---|\n";
    for choice in &design.choices {
        let fingers = design
            .sizes
            .get(choice.role)
            .map_or(1, |sized| sized.fingers);
        let why = if choice.units > 1 {
            format!(
                "{} units of one finger, as the rows draw one finger per device and the charge needs \
                 more than one finger at the {} um limit",
                choice.units,
                Length(MOST_WIDTH).um()
            )
        } else {
            finger_reason("the rows draw", Length(choice.width), choice.held)
        };
        let _ = writeln!(
            text,
            "| {} | {} | {fingers} | {} | {} | {why} |",
            choice.role,
            Length(choice.width),
            choice.units,
            choice.reason,
        );
    }
    let _ = write!(
        text,
        "\nThe pmos gate's edge at tt is {:.1} ps against the {:.0} ps of the gate's pull-down, \
         which it is sized to match. The switch model assumes {:.0} ps edges.\n\n",
        design.gate_p_edge * 1e12,
        BOOST_TIME * 1e12,
        EDGE * 1e12
    );
    text += "## Capacitors\n\n";
    let _ = write!(
        text,
        "The boost capacitor is {} square and the divider {} square. The divider is the least \
         that the layout takes unless the tracking needs more.\n\n",
        Length(design.boost_side),
        Length(design.divider_side)
    );
    text += "| Corner | Boost (fF) | Divider (fF) | Parasitic (fF) | a | b | Boost at 0.25 / 0.65 V (V) | Worst oxide (V) |\n|---|---|---|---|---|---|---|---|\n";
    for division in &design.divisions {
        let _ = writeln!(
            text,
            "| {} | {:.1} | {:.1} | {:.1} | {:.3} | {:.3} | {:.3} / {:.3} | {:.3} |",
            division.corner,
            division.boost * 1e15,
            division.divider * 1e15,
            division.parasitic * 1e15,
            division.fraction,
            division.tracking,
            division.gate_boost(RANGE.0),
            division.gate_boost(RANGE.1),
            division.worst_oxide()
        );
    }
    text
}

/// Writes the sampler's sizes, figures and report, and returns the report's path.
pub fn size(build: &Path, tables: &Path) -> Result<PathBuf, Error> {
    let folder = build.join("sizing");
    fs::create_dir_all(&folder)?;
    let switch = SwitchSizes::read(&sizes_file(build, "switch"))?;
    let mut conditions = switch::load(build, tables)?;
    let design = design(&conditions, &switch)?;
    fs::write(sizes_file(build, "sampler"), design.sizes.format(HEADING))?;
    let figures = figures_text(&design, &mut conditions, &switch)?;
    fs::write(folder.join("sampler.figures"), figures)?;
    let path = folder.join("sampler.md");
    fs::write(&path, report(&design))?;
    Ok(path)
}
