//! Sizing of the bootstrap and the pulse driver from the lookup tables.

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Arc;

use super::boost::{OXIDE_LIMIT, TRACKING, fraction_for, gate_level, highest_supply, worst_oxide};
use super::gate::{self, GateFigures, GateModel};
use super::monitor::{LEVELS, RANGE, THD_LEVELS};
use super::sampler::{EDGE, Loads, Waves};
use super::shared::{Mim, significant};
use super::switch::{self, Conditions, CornerFigures, Depth, finger_reason};
use super::{RoleSizes, Sized, SwitchSizes, sizes_file};
use crate::blocks::bootstrap::REPEATED;
use crate::circuit::Length;
use crate::corner::Corner;
use crate::kit::Model;
use crate::lut::mos::Table;
use crate::wiring::{self, Wiring};
use crate::{Error, spice};

/// The boosted gate must be up within this time of the start of its rise.
pub const BOOST_TIME: f64 = 50e-12;

/// The base follows once the gate switch has joined the boost capacitor to the gate, so its
/// drive gets twice the gate's time. At the gate's 50 ps the base drive's own capacitance ran
/// away to six units of 8 um and a boost capacitor of 1.2 pF, all of whose charge comes from
/// `follow`.
pub const BASE_TIME: f64 = 2.0 * BOOST_TIME;

/// The sampler is widened until one pulse closes at least this share of a step at every
/// corner and level, on the modelled gates.
pub const ALPHA_MIN: f64 = 0.9;

/// The pmos gate's path is widened until the pmos turns off no later than the nmos at tt and
/// 0.45 V on the modelled gates. The first try is this ratio squared, and a secant follows.
const MATCH_RATIO: f64 = 1.5;
const MATCH_ROUNDS: usize = 6;
/// A pmos that turns off up to this much before the nmos counts as matched.
const MATCH_TOLERANCE: f64 = 5e-12;

/// Each widening adds this much to the switch's nmos, and the pmos keeps its ratio to it.
const WIDEN_STEP: i64 = 200;
const WIDEST_NMOS: i64 = 4000;

/// The layout's wiring on the nodes that the sizing loads, from the wiring file.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NodeWiring {
    pub gate: f64,
    pub boost: f64,
    pub gate_p: f64,
}

impl NodeWiring {
    /// The first extraction's wiring, 18 fF on `boost` and `gate_n` together and 13 fF on
    /// `gate_p`, which set the drawn sizes. The wiring file's figures take its place when the
    /// sampler is next resized, because they move the driver's widths and both capacitors.
    pub const ESTIMATE: NodeWiring = NodeWiring {
        gate: 9e-15,
        boost: 9e-15,
        gate_p: 13e-15,
    };

    /// Each net's wiring to every other net. The wiring between `gate_n` and `boost`, which are
    /// joined during the pulse, is shared between them.
    pub fn of(wiring: &Wiring) -> Result<NodeWiring, Error> {
        wiring.require(&gate::WIRED)?;
        let boost = "xbootstrap_boost";
        let joined = wiring.between("gate_n", boost);
        Ok(NodeWiring {
            gate: wiring.total("gate_n") - joined / 2.0,
            boost: wiring.total(boost) - joined / 2.0,
            gate_p: wiring.total("gate_p"),
        })
    }
}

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

#[derive(Clone)]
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
    wiring: &NodeWiring,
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
            + wiring.gate,
        boost: p_off("precharge")?.1 + p_on("gate_switch")?.1 + wiring.boost,
        base: n_on("base_boosted")?.1 + n_on("control_n")?.1 + n_off("base_reset")?.1,
        control: p_on("gate_switch")?.0 + n_on("control_n")?.1 + p_off("control_p")?.1,
        gate_p: switch_pmos + wiring.gate_p,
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
pub fn design(
    conditions: &[Conditions],
    switch: &SwitchSizes,
    wiring: &NodeWiring,
) -> Result<Design, Error> {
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
        let node = nodes(typical, switch, wiring, &width, held)?;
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
            BASE_TIME,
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

        // reset_b in the reset's own time, so that gate_p rises with the gate's pull-down
        let gate_p_gates = capacitance(n, metres(widths["gate_p_n"]), vdd, 0.0, 0.0)?.0
            + capacitance(p, metres(widths["gate_p_p"]), vdd, 0.0, 0.0)?.0;
        let what = "drives the pmos gate's inverter";
        let (w, _) = choose(
            "reset_b_n",
            gate_p_gates * vdd,
            EDGE,
            &|w| current(n, w, vdd, vdd / 2.0, 0.0),
            what,
        )?;
        widths.insert("reset_b_n", w);
        let (w, _) = choose(
            "reset_b_p",
            gate_p_gates * vdd,
            EDGE,
            &|w| current(p, w, vdd, vdd / 2.0, 0.0),
            what,
        )?;
        widths.insert("reset_b_p", w);

        // the rest by fan-out
        let fan =
            |total: i64| ((total as f64 / FAN_OUT) / WIDTH_GRID as f64).ceil() as i64 * WIDTH_GRID;
        let width_or = |role: &str, least: i64| widths.get(role).copied().unwrap_or(least);
        let late_load = widths["reset_n"] + widths["reset_p"];
        let phi_b_load = width_or("late_n", LEAST_WIDTH) + width_or("late_p", 2 * LEAST_WIDTH);
        let phi_load = width_or("phi_b_n", LEAST_WIDTH)
            + width_or("phi_b_p", 2 * LEAST_WIDTH)
            + widths["reset_n"]
            + widths["reset_p"]
            + widths["control_n"]
            + widths["control_p"];
        for (stage, load) in [
            ("late", late_load),
            ("phi_b", phi_b_load),
            ("phi", phi_load),
        ] {
            let total = fan(load).max(3 * LEAST_WIDTH);
            let nmos = (total / 3 / WIDTH_GRID * WIDTH_GRID).max(LEAST_WIDTH);
            let pmos = (total - nmos).max(2 * LEAST_WIDTH);
            for (suffix, width) in [("_n", nmos), ("_p", pmos)] {
                let role: &'static str = match (stage, suffix) {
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
        let node = nodes(corner, switch, wiring, &width, held)?;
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
    let node = nodes(typical, switch, wiring, &width, held)?;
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

/// The sampler's predictions at one corner: the gates from the gate model at every level, and
/// the switch on those gates, with the switch on ideal edges beside it for comparison.
pub struct Prediction {
    pub division: Division,
    pub gates: Vec<GateFigures>,
    pub modelled: CornerFigures,
    pub ideal: CornerFigures,
}

impl Prediction {
    pub fn gate(&self, level: f64) -> Result<&GateFigures, Error> {
        self.gates
            .iter()
            .find(|gates| (gates.level - level).abs() < 1e-9)
            .ok_or_else(|| {
                Error::Tool(format!(
                    "the gate model did not run at {} and {level} V",
                    self.division.corner
                ))
            })
    }
}

/// The wiring on the switch's nodes, for the switch model.
pub fn switch_loads(wiring: &Wiring) -> Result<Loads, Error> {
    wiring.require(&gate::WIRED)?;
    let between = wiring.between("in", "hold");
    let rest = |net: &str| {
        wiring.total(net) - between - wiring.between(net, "gate_n") - wiring.between(net, "gate_p")
    };
    Ok(Loads {
        hold: rest("hold"),
        input: rest("in"),
        between,
        hold_gate_n: wiring.between("hold", "gate_n"),
        hold_gate_p: wiring.between("hold", "gate_p"),
        input_gate_n: wiring.between("in", "gate_n"),
        input_gate_p: wiring.between("in", "gate_p"),
    })
}

/// Sets each corner's division and the switch's wiring loads for the models.
fn prepare(design: &Design, conditions: &mut [Conditions], loads: Loads) {
    for (corner, division) in conditions.iter_mut().zip(&design.divisions) {
        corner.boost_fraction = division.fraction;
        corner.tracking = division.tracking;
        corner.loads = loads;
        corner.modelled = None;
    }
}

/// Runs the gate model at every corner and level with `follow` at the level, and leaves each
/// corner's gate waveforms in its conditions for the switch model. Returns the gates' figures.
fn model_gates(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
    levels: &[f64],
) -> Result<Vec<Vec<GateFigures>>, Error> {
    prepare(design, conditions, switch_loads(wiring)?);
    let parallel = std::thread::available_parallelism().map_or(1, |count| count.get());
    let shared: &[Conditions] = conditions;
    let models = spice::in_parallel(shared.len(), parallel, |index| {
        GateModel::new(&shared[index], &design.sizes, switch, wiring)
    })?;
    let tasks: Vec<(usize, f64)> = (0..models.len())
        .flat_map(|index| levels.iter().map(move |&level| (index, level)))
        .collect();
    let runs = spice::in_parallel(tasks.len(), parallel, |slot| {
        let (index, level) = tasks[slot];
        let waveforms = models[index].run(level, level)?;
        let figures = waveforms.figures()?;
        let waves = waveforms.waves(design.divisions[index].tracking)?;
        Ok((figures, waves))
    })?;

    let mut gates: Vec<Vec<GateFigures>> = models.iter().map(|_| Vec::new()).collect();
    let mut waves: Vec<BTreeMap<i64, Arc<Waves>>> =
        models.iter().map(|_| BTreeMap::new()).collect();
    for ((index, level), (figures, wave)) in tasks.iter().zip(runs) {
        gates[*index].push(figures);
        waves[*index].insert(switch::microvolts(*level), Arc::new(wave));
    }
    for (corner, waves) in conditions.iter_mut().zip(waves) {
        corner.modelled = Some(waves);
    }
    Ok(gates)
}

/// Runs the gate model at every corner and level with `follow` at the level, then the switch
/// model on its gates, and again on ideal edges.
pub fn predict(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<Vec<Prediction>, Error> {
    let gates = model_gates(design, conditions, switch, wiring, &THD_LEVELS)?;
    let modelled = switch::all_figures(conditions, switch, Depth::Full)?;
    let mut kept = Vec::new();
    for corner in conditions.iter_mut() {
        kept.push(corner.modelled.take());
    }
    let ideal = switch::all_figures(conditions, switch, Depth::Full)?;
    for (corner, waves) in conditions.iter_mut().zip(kept) {
        corner.modelled = waves;
    }
    Ok(design
        .divisions
        .iter()
        .cloned()
        .zip(gates)
        .zip(modelled.into_iter().zip(ideal))
        .map(|((division, gates), (modelled, ideal))| Prediction {
            division,
            gates,
            modelled,
            ideal,
        })
        .collect())
}

fn millivolts(level: f64) -> i64 {
    (level * 1000.0).round() as i64
}

/// Predicted figures of the sampler's benches at each corner, from the switch model on the
/// modelled gates, with the division's settled level beside the gate model's boost.
pub fn figures_text(predictions: &[Prediction]) -> Result<String, Error> {
    let mut text = String::from(
        "# Generated by sarprobe size sampler: predicted figures, CORNER.NAME = value\n",
    );
    for prediction in predictions {
        let division = &prediction.division;
        let figures = &prediction.modelled;
        let mut line = |name: &str, value: f64| {
            let _ = writeln!(text, "{}.{name} = {}", division.corner, significant(value));
        };
        line("boost_fraction", division.fraction);
        line("tracking", division.tracking);
        line("boost_cap_ff", division.boost * 1e15);
        line("divider_cap_ff", division.divider * 1e15);
        line("parasitic_ff", division.parasitic * 1e15);
        line("worst_oxide_v", division.worst_oxide());
        for level in figures.main_levels() {
            let mv = millivolts(level.level);
            let gates = prediction.gate(level.level)?;
            line(&format!("gate_boost_v_{mv}mv"), gates.boost);
            line(&format!("boost_rise_ps_{mv}mv"), gates.rise * 1e12);
            line(
                &format!("division_boost_v_{mv}mv"),
                division.gate_boost(level.level),
            );
            line(&format!("turn_off_skew_ps_{mv}mv"), gates.skew() * 1e12);
            line(&format!("alpha_{mv}mv"), level.alpha);
            line(&format!("bandwidth_mhz_{mv}mv"), level.bandwidth / 1e6);
            line(&format!("kickback_mv_{mv}mv"), level.kickback * 1e3);
            line(
                &format!("feedthrough_db_{mv}mv"),
                figures.feedthrough_db(level),
            );
            line(&format!("hold_error_mv_{mv}mv"), level.offset() * 1e3);
        }
        line("alpha", figures.least_alpha());
        line("bandwidth_mhz", figures.least_bandwidth() / 1e6);
        line("switch_alone_bandwidth_mhz", figures.alone_bandwidth / 1e6);
        line("thd_dbc", figures.thd);
        line("kickback_mv", figures.largest_kickback() * 1e3);
        line("feedthrough_db", figures.worst_feedthrough_db());
    }
    Ok(text)
}

pub fn report(design: &Design, predictions: &[Prediction]) -> Result<String, Error> {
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
    text += &gates_report(predictions)?;
    Ok(text)
}

fn gates_report(predictions: &[Prediction]) -> Result<String, Error> {
    let mut text = String::from("\n## Gates\n\n");
    text += "The gate model integrates the driver and the bootstrap through one pulse of `sample`, \
             0.5 ns wide with 30 ps edges, at each corner's supply, with `in`, `hold` and \
             `follow` at the level (src/sizing/gate.rs). The boost is the highest gate_n over \
             `in` and the rise runs from 10 % to 90 % of gate_n's highest level, both within \
             1 ns of the pulse's start, as sampler_dc measures them. The division's boost is \
             the level that the charge sharing settles to. The turn-off skew is the time from \
             gate_p's rising 50 % crossing to gate_n's falling one.\n\n\
             | Corner | Level (V) | Boost (V) | Division's boost (V) | Rise (ps) | gate_n fall, 90 % to 10 % (ps) | gate_p rise, 10 % to 90 % (ps) | Turn-off skew (ps) |\n\
             |---|---|---|---|---|---|---|---|\n";
    for prediction in predictions {
        for level in LEVELS {
            let gates = prediction.gate(level)?;
            let _ = writeln!(
                text,
                "| {} | {level} | {:.3} | {:.3} | {:.0} | {:.0} | {:.0} | {:.0} |",
                prediction.division.corner,
                gates.boost,
                prediction.division.gate_boost(level),
                gates.rise * 1e12,
                gates.nmos_fall * 1e12,
                gates.pmos_rise * 1e12,
                gates.skew() * 1e12
            );
        }
    }

    text += "\n## Switch on the modelled gates\n\nThe switch model runs on the modelled gates \
             and, for comparison only, on ideal 30 ps edges to the division's level. Both carry \
             the layout's wiring on `in`, `hold` and the gates from src/blocks/sampler.wiring. \
             Every figure in build/sizing/sampler.figures is the modelled one.\n\n\
             | Corner | Gates | alpha at 0.25 / 0.45 / 0.65 V | THD (dBc) | Bandwidth at 0.45 V (MHz) | Kickback, worst (mV) | Feedthrough, worst (dB) |\n\
             |---|---|---|---|---|---|---|\n";
    for prediction in predictions {
        for (name, figures) in [
            ("modelled", &prediction.modelled),
            ("ideal", &prediction.ideal),
        ] {
            let alphas: Vec<String> = figures
                .main_levels()
                .map(|level| format!("{:.3}", level.alpha))
                .collect();
            let middle = figures
                .main_levels()
                .find(|level| (level.level - 0.45).abs() < 1e-9)
                .map_or(f64::NAN, |level| level.bandwidth);
            let _ = writeln!(
                text,
                "| {} | {name} | {} | {:.2} | {:.0} | {:.2} | {:.1} |",
                prediction.division.corner,
                alphas.join(" / "),
                figures.thd,
                middle / 1e6,
                figures.largest_kickback() * 1e3,
                figures.worst_feedthrough_db()
            );
        }
    }
    Ok(text)
}

/// The least alpha over every corner and level on the modelled gates, and where it occurs.
pub fn least_alpha(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<(f64, String), Error> {
    model_gates(design, conditions, switch, wiring, &LEVELS)?;
    let figures = switch::all_figures(conditions, switch, Depth::Levels)?;
    for corner in conditions.iter_mut() {
        corner.modelled = None;
    }
    let mut least = (f64::INFINITY, String::new());
    for corner in &figures {
        for level in corner.main_levels() {
            if level.alpha < least.0 {
                least = (
                    level.alpha,
                    format!("{} at {} V", corner.corner, level.level),
                );
            }
        }
    }
    if !least.0.is_finite() {
        return Err(Error::Tool("the sampler model gave no alpha".to_string()));
    }
    Ok(least)
}

/// The modelled gates at tt and 0.45 V.
fn typical_gates(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<GateFigures, Error> {
    prepare(design, conditions, switch_loads(wiring)?);
    let corner = conditions
        .iter()
        .find(|corner| corner.corner.name == "tt")
        .ok_or_else(|| Error::Tool("the sizing needs the tt corner".to_string()))?;
    let level = (RANGE.0 + RANGE.1) / 2.0;
    GateModel::new(corner, &design.sizes, switch, wiring)?
        .run(level, level)?
        .figures()
}

/// The turn-off skew at tt and 0.45 V on the modelled gates: the pmos gate's 50 % crossing less
/// the nmos gate's, positive when the pmos turns off later.
fn typical_skew(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<f64, Error> {
    let figures = typical_gates(design, conditions, switch, wiring)?;
    Ok(figures.pmos_off - figures.nmos_off)
}

/// A width at a scale, on the grid and inside the limits.
fn scaled(width: i64, scale: f64) -> i64 {
    let grown = ((width as f64 * scale) / WIDTH_GRID as f64).ceil() as i64 * WIDTH_GRID;
    grown.clamp(LEAST_WIDTH, MOST_WIDTH)
}

/// reset_b at a scale of its rule-of-thumb widths.
fn with_reset_b(design: &Design, rule: (i64, i64), scale: f64) -> Design {
    let mut sizes = design.sizes.clone();
    for (role, sized) in sizes.devices.iter_mut() {
        match role.as_str() {
            "reset_b_n" => sized.width = Length(scaled(rule.0, scale)),
            "reset_b_p" => sized.width = Length(scaled(rule.1, scale)),
            _ => {}
        }
    }
    Design {
        sizes,
        ..design.clone()
    }
}

/// The scales that match the pmos gate's edges to the nmos gate's, against the rule of thumb.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Matching {
    /// Of the gate_p inverter's nmos, which makes the turn-on edge
    pub turn_on: f64,
    /// Of reset_b, which times the turn-off edge
    pub turn_off: f64,
}

/// A rule-of-thumb design with the scales of a matching.
fn with_matching(design: &Design, matching: Matching) -> Result<Design, Error> {
    let rule = (
        design.sizes.get("reset_b_n")?.width.0,
        design.sizes.get("reset_b_p")?.width.0,
    );
    let mut matched = with_reset_b(design, rule, matching.turn_off);
    let gate_p_n = design.sizes.get("gate_p_n")?.width.0;
    for (role, sized) in matched.sizes.devices.iter_mut() {
        if role == "gate_p_n" {
            sized.width = Length(scaled(gate_p_n, matching.turn_on));
        }
    }
    Ok(matched)
}

/// Narrows the gate_p inverter's nmos so that the pmos gate falls in the time that the boosted
/// gate rises at tt. A pmos that turns on in the gate's 50 ps while the nmos gate is still
/// rising put 10 mV on `hold` at every pulse. Its current is taken as in proportion to width.
fn slow_turn_on(
    design: Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<(Design, f64), Error> {
    let rise = typical_gates(&design, conditions, switch, wiring)?.rise;
    if !(rise.is_finite() && rise > 0.0) {
        return Err(Error::Tool(format!(
            "the gate model gave a rise of {rise} s at tt"
        )));
    }
    let scale = (BOOST_TIME / rise).min(1.0);
    let slowed = with_matching(
        &design,
        Matching {
            turn_on: scale,
            turn_off: 1.0,
        },
    )?;
    Ok((slowed, scale))
}

/// Widens reset_b, which drives the pmos gate's inverter, until the pmos gate rises no later
/// than the nmos gate falls at tt. Its rule-of-thumb size leaves the pmos tens of ps late. The
/// scale is found by a secant on the modelled skew, since each try is a run of the gate model.
pub fn match_edges(
    design: Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<(Design, f64, Matching), Error> {
    let (design, turn_on) = slow_turn_on(design, conditions, switch, wiring)?;
    let rule = (
        design.sizes.get("reset_b_n")?.width.0,
        design.sizes.get("reset_b_p")?.width.0,
    );
    let mut low = (1.0, typical_skew(&design, conditions, switch, wiring)?);
    if low.1 <= 0.0 {
        let matching = Matching {
            turn_on,
            turn_off: 1.0,
        };
        return Ok((note_matching(design, matching, low.1)?, low.1, matching));
    }
    let most = MOST_WIDTH as f64 / rule.0.min(rule.1) as f64;
    let mut high = (MATCH_RATIO * MATCH_RATIO, 0.0);
    let candidate = with_reset_b(&design, rule, high.0);
    high.1 = typical_skew(&candidate, conditions, switch, wiring)?;
    let mut best = if high.1 <= 0.0 {
        (high, candidate)
    } else {
        (low, design.clone())
    };
    for _ in 0..MATCH_ROUNDS {
        if best.0.1 <= 0.0 && best.0.1 > -MATCH_TOLERANCE {
            break;
        }
        let slope = (high.1 - low.1) / (high.0 - low.0);
        if slope >= 0.0 || !slope.is_finite() {
            break;
        }
        // Aim a little under zero, so that the grid's rounding keeps the pmos no later
        let scale = (high.0 - (high.1 + MATCH_TOLERANCE / 2.0) / slope).clamp(1.0, most);
        let candidate = with_reset_b(&design, rule, scale);
        let skew = typical_skew(&candidate, conditions, switch, wiring)?;
        (low, high) = (high, (scale, skew));
        let better = (skew <= 0.0 && (best.0.1 > 0.0 || skew > best.0.1))
            || (best.0.1 > 0.0 && skew < best.0.1);
        if better {
            best = ((scale, skew), candidate);
        }
        if (scale - low.0).abs() < 1e-3 {
            break;
        }
    }
    let ((scale, skew), matched) = best;
    let matching = Matching {
        turn_on,
        turn_off: scale,
    };
    Ok((note_matching(matched, matching, skew)?, skew, matching))
}

/// The reasons of the matched roles in the report.
fn note_matching(mut design: Design, matching: Matching, skew: f64) -> Result<Design, Error> {
    for choice in design.choices.iter_mut() {
        let width = design.sizes.get(choice.role)?.width.0;
        if width == choice.width {
            continue;
        }
        let why = match choice.role {
            "reset_b_n" | "reset_b_p" => format!(
                "widened {:.2} times until the pmos gate rises no later than the nmos gate falls \
                 at tt, {:.1} ps on the modelled gates",
                matching.turn_off,
                skew * 1e12
            ),
            "gate_p_n" => format!(
                "narrowed {:.2} times so that the pmos gate falls in the time that the boosted \
                 gate rises at tt on the modelled gates",
                matching.turn_on
            ),
            _ => continue,
        };
        choice.reason = format!(
            "{}, then {why} from {}",
            choice.reason,
            Length(choice.width)
        );
        choice.width = width;
    }
    Ok(design)
}

/// The switch with its nmos a step wider and its pmos in the same ratio, on the grid.
fn wider(switch: &SwitchSizes, ratio: f64) -> SwitchSizes {
    let nmos = switch.nmos.width.0 + WIDEN_STEP;
    let pmos = ((nmos as f64 * ratio) / WIDTH_GRID as f64).round() as i64 * WIDTH_GRID;
    SwitchSizes {
        nmos: Sized {
            width: Length(nmos),
            ..switch.nmos
        },
        pmos: Sized {
            width: Length(pmos),
            ..switch.pmos
        },
        ..*switch
    }
}

/// How the pmos gate's path was sized at a width that the widening tried.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum EdgeMatch {
    /// reset_b at the scale that matched the edges at the switch sizing's width
    Carried,
    /// reset_b matched again at this width
    Matched,
}

/// One switch width that the widening tried, with its least alpha.
pub struct Widening {
    pub nmos: Length,
    pub pmos: Length,
    pub edges: EdgeMatch,
    pub alpha: f64,
    pub at: String,
}

/// Sizes the driver and the bootstrap for the switch, and widens the switch until alpha on the
/// modelled gates reaches ALPHA_MIN everywhere. The switch sizing cannot see the real gates,
/// so its width is where this starts.
pub fn widen(
    conditions: &mut [Conditions],
    start: &SwitchSizes,
    wiring: &Wiring,
) -> Result<(Design, SwitchSizes, Vec<Widening>), Error> {
    let node_wiring = NodeWiring::of(wiring)?;
    let ratio = start.pmos.width.0 as f64 / start.nmos.width.0 as f64;
    let mut switch = *start;
    let mut tried = Vec::new();
    let mut scale = None;
    loop {
        let ruled = design(conditions, &switch, &node_wiring)?;
        let candidate = match scale {
            Some(matching) => with_matching(&ruled, matching)?,
            None => {
                let (matched, _, found) = match_edges(ruled, conditions, &switch, wiring)?;
                scale = Some(found);
                matched
            }
        };
        let (alpha, at) = least_alpha(&candidate, conditions, &switch, wiring)?;
        tried.push(Widening {
            nmos: switch.nmos.width,
            pmos: switch.pmos.width,
            edges: EdgeMatch::Carried,
            alpha,
            at,
        });
        if alpha >= ALPHA_MIN {
            // The edges are matched again at this width, and alpha is judged on them
            let ruled = design(conditions, &switch, &node_wiring)?;
            let (matched, _, _) = match_edges(ruled, conditions, &switch, wiring)?;
            let (alpha, at) = least_alpha(&matched, conditions, &switch, wiring)?;
            tried.push(Widening {
                nmos: switch.nmos.width,
                pmos: switch.pmos.width,
                edges: EdgeMatch::Matched,
                alpha,
                at,
            });
            if alpha >= ALPHA_MIN {
                return Ok((matched, switch, tried));
            }
        }
        if switch.nmos.width.0 + WIDEN_STEP > WIDEST_NMOS {
            return Err(Error::Tool(format!(
                "no switch up to an nmos of {} reaches alpha {ALPHA_MIN} on the modelled gates: {}",
                Length(WIDEST_NMOS),
                widening_list(&tried)
            )));
        }
        switch = wider(&switch, ratio);
    }
}

fn widening_list(tried: &[Widening]) -> String {
    tried
        .iter()
        .map(|step| {
            format!(
                "{}/{} alpha {:.3} ({})",
                step.nmos, step.pmos, step.alpha, step.at
            )
        })
        .collect::<Vec<_>>()
        .join(", ")
}

fn widening_report(tried: &[Widening]) -> String {
    let mut text = format!(
        "\n## Switch width\n\nThe switch sizing's width is widened in steps of {} on the nmos, \
         with the pmos in the same ratio, until one pulse closes at least {ALPHA_MIN} of a step at \
         every corner and level on the modelled gates. Each width gets its own driver and \
         bootstrap. The pmos gate's path is matched to the nmos gate's turn-off at the first \
         width, and its scale is carried to the wider ones. At the first width that reaches the \
         bound the edges are matched again, and alpha is judged again on them.\n\n\
         | nmos | pmos | Edges | Least alpha | Where |\n|---|---|---|---|---|\n",
        Length(WIDEN_STEP)
    );
    for step in tried {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.3} | {} |",
            step.nmos,
            step.pmos,
            match step.edges {
                EdgeMatch::Carried => "carried",
                EdgeMatch::Matched => "matched",
            },
            step.alpha,
            step.at
        );
    }
    text
}

const WIDENED_HEADING: &str = "switch sizes (sarprobe size switch, widened by sarprobe size sampler for alpha on the modelled gates)";

/// Writes the sampler's sizes, figures and report, and returns the report's path. A widened
/// switch replaces the switch sizing's sizes file.
pub fn size(build: &Path, tables: &Path) -> Result<PathBuf, Error> {
    let folder = build.join("sizing");
    fs::create_dir_all(&folder)?;
    let start = SwitchSizes::read(&sizes_file(build, "switch"))?;
    let wiring = Wiring::read(Path::new(wiring::SAMPLER))?;
    let mut conditions = switch::load(build, tables)?;
    let (design, switch, tried) = widen(&mut conditions, &start, &wiring)?;
    if switch != start {
        fs::write(sizes_file(build, "switch"), switch.format(WIDENED_HEADING))?;
    }
    fs::write(sizes_file(build, "sampler"), design.sizes.format(HEADING))?;
    let predictions = predict(&design, &mut conditions, &switch, &wiring)?;
    fs::write(folder.join("sampler.figures"), figures_text(&predictions)?)?;
    let path = folder.join("sampler.md");
    fs::write(
        &path,
        report(&design, &predictions)? + &widening_report(&tried),
    )?;
    Ok(path)
}
