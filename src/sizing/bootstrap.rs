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
use crate::circuit::Length;
use crate::corner::Corner;
use crate::kit::Model;
use crate::lut::mos::Table;
use crate::wiring::{self, Wiring};
use crate::{Error, spice};

/// The boosted gate must be up within this time of the start of its rise.
pub const BOOST_TIME: f64 = 50e-12;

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

/// Node capacitances to ground at one corner for a set of widths in metres, each from the
/// finger of its role's width.
fn nodes(
    conditions: &Conditions,
    switch: &SwitchSizes,
    wiring: &NodeWiring,
    widths: &dyn Fn(&str) -> f64,
    held: f64,
) -> Result<Nodes, Error> {
    let (n, p) = (&conditions.nmos, &conditions.pmos);
    let vdd = conditions.corner.vdd;
    let boost_level = conditions.boost(held);
    let n_on = |role: &str| capacitance(n, widths(role), boost_level, 0.0, held);
    let n_off = |role: &str| capacitance(n, widths(role), 0.0, 0.0, 0.0);
    let p_on = |role: &str| capacitance(p, widths(role), vdd, 0.0, 0.0);
    let p_off = |role: &str| capacitance(p, widths(role), 0.0, 0.0, 0.0);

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
    let mut choices: Vec<Choice> = Vec::new();
    let (mut boost_side, mut divider_side) = (LEAST_SIDE, LEAST_SIDE);
    for _round in 0..12 {
        let width = |role: &str| *widths.get(role).unwrap_or(&LEAST_WIDTH) as f64 * 1e-9;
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
         -> Result<i64, Error> {
            let drive = width_for(charge, time, per_metre)
                .map_err(|error| Error::Tool(format!("{role}: {error}")))?;
            let limit = match drive.held() {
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
                reason: format!(
                    "{what}: {:.1} fC in {:.0} ps at tt, {:.0} uA/um{limit}",
                    charge * 1e15,
                    time * 1e12,
                    drive.per_metre
                ),
                held: drive.held(),
            });
            Ok(drive.width)
        };

        // boosted path
        let boost_drive = typical.boost(RANGE.1);
        let base_charge = (node.base + parasitic) * RANGE.1;
        let w = choose(
            "base_boosted",
            base_charge,
            BOOST_TIME,
            &|w| current(n, w, boost_drive, RANGE.1 / 2.0, RANGE.1 / 2.0),
            "lifts base and the boosted node to follow",
        )?;
        widths.insert("base_boosted", w);
        let w = choose(
            "gate_switch",
            node.gate * gate_level,
            BOOST_TIME,
            &|w| current(p, w, vdd, gate_level / 2.0, 0.0),
            "joins boost to gate_n",
        )?;
        widths.insert("gate_switch", w);
        let w = choose(
            "control_n",
            node.control * vdd,
            BOOST_TIME / 2.0,
            &|w| current(n, w, vdd, vdd / 2.0, 0.0),
            "turns the gate switch on",
        )?;
        widths.insert("control_n", w);
        let w = choose(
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
            let w = choose(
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
        let w = choose(
            "base_reset",
            mim.capacitance(Length(divider_side)) * gate_level,
            2.0 * BOOST_TIME,
            &|w| current(n, w, vdd, BASE_DIP, 0.0),
            "holds base near ground while gate_n falls",
        )?;
        widths.insert("base_reset", w);
        let boost_cap = mim.capacitance(Length(boost_side));
        let w = choose(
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

        // driver: the pmos gate from the edge rate, the rest by fan-out
        let edge_charge = node.gate_p * vdd;
        let w = choose(
            "gate_p_n",
            edge_charge,
            EDGE,
            &|w| current(n, w, vdd, vdd / 2.0, 0.0),
            "pulls gate_p down",
        )?;
        widths.insert("gate_p_n", w);
        let w = choose(
            "gate_p_p",
            edge_charge,
            EDGE,
            &|w| current(p, w, vdd, vdd / 2.0, 0.0),
            "pulls gate_p up",
        )?;
        widths.insert("gate_p_p", w);
        let fan =
            |total: i64| ((total as f64 / FAN_OUT) / WIDTH_GRID as f64).ceil() as i64 * WIDTH_GRID;
        let late_load = widths["gate_p_n"]
            + widths["gate_p_p"]
            + widths.get("release_n").copied().unwrap_or(LEAST_WIDTH)
            + widths.get("release_p").copied().unwrap_or(2 * LEAST_WIDTH);
        let phi_b_load = widths.get("late_n").copied().unwrap_or(LEAST_WIDTH)
            + widths.get("late_p").copied().unwrap_or(2 * LEAST_WIDTH)
            + widths["reset"];
        let phi_load = widths.get("phi_b_n").copied().unwrap_or(LEAST_WIDTH)
            + widths.get("phi_b_p").copied().unwrap_or(2 * LEAST_WIDTH)
            + widths.get("release_n").copied().unwrap_or(LEAST_WIDTH)
            + widths.get("release_p").copied().unwrap_or(2 * LEAST_WIDTH)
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
                reason: format!(
                    "fan-out of {FAN_OUT} onto {:.1} um of gates",
                    first_load as f64 / 1000.0
                ),
                held: None,
            });
        }
        // release = NAND(phi, late), two nmos in series
        let release_gate = capacitance(n, metres(widths["base_reset"]), vdd, 0.0, 0.0)?.0;
        let what = "drives the base reset's gate";
        let w = choose(
            "release_n",
            release_gate * vdd,
            EDGE,
            &|w| Ok(current(n, w, vdd, vdd / 2.0, 0.0)? / 2.0),
            what,
        )?;
        widths.insert("release_n", w);
        let w = choose(
            "release_p",
            release_gate * vdd,
            EDGE,
            &|w| current(p, w, vdd, vdd / 2.0, 0.0),
            what,
        )?;
        widths.insert("release_p", w);
        choices.extend(driven);
    }

    // divisions at every corner with the drawn capacitors
    let mut divisions = Vec::new();
    for corner in conditions {
        let width = |role: &str| *widths.get(role).unwrap_or(&LEAST_WIDTH) as f64 * 1e-9;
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

    let width = |role: &str| *widths.get(role).unwrap_or(&LEAST_WIDTH) as f64 * 1e-9;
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
                    units: 1,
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

/// Runs the gate model at every corner and level with `follow` at the level, then the switch
/// model on its gates, and again on ideal edges.
pub fn predict(
    design: &Design,
    conditions: &mut [Conditions],
    switch: &SwitchSizes,
    wiring: &Wiring,
) -> Result<Vec<Prediction>, Error> {
    let loads = switch_loads(wiring)?;
    for (corner, division) in conditions.iter_mut().zip(&design.divisions) {
        corner.boost_fraction = division.fraction;
        corner.tracking = division.tracking;
        corner.loads = loads;
        corner.modelled = None;
    }
    let parallel = std::thread::available_parallelism().map_or(1, |count| count.get());
    let shared: &[Conditions] = conditions;
    let models = spice::in_parallel(shared.len(), parallel, |index| {
        GateModel::new(&shared[index], &design.sizes, switch, wiring)
    })?;
    let tasks: Vec<(usize, f64)> = (0..models.len())
        .flat_map(|index| THD_LEVELS.iter().map(move |&level| (index, level)))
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
             its node's charge in its time at the current of a finger of that width. The inverters \
             ahead of the last stages follow by fan-out. The boost and divider capacitors give the \
             division that keeps the gate within the oxide limit after a full-range falling edge \
             (src/sizing/boost.rs).\n\n";
    text += "## Transistors\n\nThe currents per micrometre are those of the chosen finger, and the node \
             capacitances come from the fingers of each role's width.\n\n\
             | Role | Finger W | Fingers | Set by | Why this finger count |\n|---|---|---|---|---|\n";
    for choice in &design.choices {
        let fingers = design
            .sizes
            .get(choice.role)
            .map_or(1, |sized| sized.fingers);
        let _ = writeln!(
            text,
            "| {} | {} | {fingers} | {} | {} |",
            choice.role,
            Length(choice.width),
            choice.reason,
            finger_reason("the rows draw", Length(choice.width), choice.held)
        );
    }
    let _ = write!(
        text,
        "\nThe pmos gate's edge at tt is {:.1} ps against the model's {:.0} ps.\n\n",
        design.gate_p_edge * 1e12,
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

/// Writes the sampler's sizes, figures and report, and returns the report's path.
pub fn size(build: &Path, tables: &Path) -> Result<PathBuf, Error> {
    let folder = build.join("sizing");
    fs::create_dir_all(&folder)?;
    let switch = SwitchSizes::read(&sizes_file(build, "switch"))?;
    let wiring = Wiring::read(Path::new(wiring::SAMPLER))?;
    let mut conditions = switch::load(build, tables)?;
    let design = design(&conditions, &switch, &NodeWiring::ESTIMATE)?;
    fs::write(sizes_file(build, "sampler"), design.sizes.format(HEADING))?;
    let predictions = predict(&design, &mut conditions, &switch, &wiring)?;
    fs::write(folder.join("sampler.figures"), figures_text(&predictions)?)?;
    let path = folder.join("sampler.md");
    fs::write(&path, report(&design, &predictions)?)?;
    Ok(path)
}
