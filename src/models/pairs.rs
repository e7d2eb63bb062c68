// ============================================================================
// models/pairs.rs : meter-pair split of every event per stage
// ============================================================================

use crate::models::surrogate::crowbar_energy_of_pair;
use crate::simulation::devices::DeviceParameters;
use crate::simulation::logic::Event;
use crate::simulation::measure::{Drive, Levels, PointResult, StageReading, Toggle};
use crate::simulation::netlist::{Channel, Stage, Subcircuit, GROUND, POWER};
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// A stage output that moves more than half the supply switches, and one that moves
// less than a tenth stays. Anything between fails the point.
pub const SWITCH_SHARE: f64 = 0.5;
pub const STAY_SHARE: f64 = 0.1;

// Supplies of the kit's wells, which can reach a gate in tie cells
const WELL_POWER: &str = "VPB";
const WELL_GROUND: &str = "VNB";

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Move {
    Rises,
    Falls,
    Stays,
}

pub fn stage_move(reading: &StageReading, vdd: f64) -> Result<Move> {
    let change = reading.end_level - reading.start_level;
    if !change.is_finite() {
        bail!("stage output level {} V to {} V is not a number", reading.start_level, reading.end_level);
    }
    if change.abs() > SWITCH_SHARE * vdd {
        Ok(if change > 0.0 { Move::Rises } else { Move::Falls })
    } else if change.abs() < STAY_SHARE * vdd {
        Ok(Move::Stays)
    } else {
        bail!(
            "stage output moves part way, {:.3} V to {:.3} V",
            reading.start_level,
            reading.end_level
        )
    }
}

/// Reading of the meter that does not carry the stage's load charge: the power meter while
/// the output falls and the ground meter while it rises. Summed over the two toggles this
/// is the pair sum P1(T) - P1(t1) + P2(t1) of Yacoub and Ku, Section II-B.
pub fn pair_energy(reading: &StageReading, vdd: f64) -> Result<Option<f64>> {
    Ok(match stage_move(reading, vdd)? {
        Move::Falls => Some(reading.power_energy),
        Move::Rises => Some(reading.ground_energy),
        Move::Stays => None,
    })
}

// ----------------------------------------------------------------------------
// Results
// ----------------------------------------------------------------------------

/// Gains and thresholds of the pull-down and pull-up of a stage driven by the input ramp.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageLaw {
    pub beta_n: f64,
    pub threshold_n: f64,
    pub beta_p: f64,
    pub threshold_p: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub enum LawSetting {
    Stays,
    Law(StageLaw),
    NotApplicable(String),
}

/// One switching stage at one point: the pair reading, its coupling part taken at the
/// fastest slew of the same load, the rest (the short-circuit part) and the crowbar law.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StagePart {
    pub stage: usize,
    pub pair_energy: f64,
    pub coupling: f64,
    pub short_circuit: f64,
    pub law: Option<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PointParts {
    pub slew_index: usize,
    pub load_index: usize,
    pub slew: f64,
    pub internal_energy: f64,
    pub stages: Vec<StagePart>,
}

impl PointParts {
    pub fn short_circuit(&self) -> f64 {
        self.stages.iter().map(|s| s.short_circuit).sum()
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TogglePairs {
    pub input_rising: bool,
    pub moves: Vec<Move>,
    pub laws: Vec<LawSetting>,
    pub points: Vec<PointParts>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EventPairs {
    pub pin: String,
    pub when: String,
    pub toggles: Vec<TogglePairs>,
}

// ----------------------------------------------------------------------------
// Split of one event
// ----------------------------------------------------------------------------

pub struct CellCircuit<'a> {
    pub circuit: &'a Subcircuit,
    pub stages: &'a [Stage],
    pub devices: &'a [DeviceParameters],
}

/// The move of every stage in one toggle. The stage of an output that the toggle releases
/// drives nothing, so it stays whatever its floating output does.
fn toggle_moves(cell: &CellCircuit, event: &Event, toggle: &Toggle, vdd: f64) -> Result<Vec<Move>> {
    if toggle.stages.len() != cell.stages.len() {
        bail!("point holds readings of {} stages, the cell has {}", toggle.stages.len(), cell.stages.len());
    }
    let released = |stage: usize| {
        toggle.drive == Drive::Disables
            && cell.stages[stage].outputs.first().is_some_and(|node| event.outputs.iter().any(|(output, _)| output == node))
    };
    toggle
        .stages
        .iter()
        .enumerate()
        .map(|(stage, reading)| if released(stage) { Ok(Move::Stays) } else { stage_move(reading, vdd) })
        .collect()
}

pub fn split_event(levels: &Levels, cell: &CellCircuit, event: &Event, points: &[PointResult]) -> Result<EventPairs> {
    let vdd = levels.vdd;
    let first = points.first().context("event has no points")?;
    let mut toggles = Vec::new();
    for toggle in 0..2 {
        // stage moves, the same at every point
        let readings = &first.toggles.get(toggle).context("point has no such toggle")?.stages;
        let moves = toggle_moves(cell, event, &first.toggles[toggle], vdd)?;
        for point in points {
            let here = toggle_moves(cell, event, &point.toggles[toggle], vdd)?;
            for stage in 0..moves.len() {
                if here[stage] != moves[stage] {
                    bail!(
                        "stage {stage} moves differently at slew index {} load index {}",
                        point.slew_index,
                        point.load_index
                    );
                }
            }
        }

        // crowbar law of every switching stage
        let mut laws = Vec::new();
        for (stage, movement) in moves.iter().enumerate() {
            laws.push(match movement {
                Move::Stays => LawSetting::Stays,
                _ => stage_law(cell, stage, event, &moves, readings, vdd)?,
            });
        }

        // pair readings and the coupling part at the fastest slew of each load
        let mut parts = Vec::new();
        for point in points {
            let mut stages = Vec::new();
            for (stage, reading) in point.toggles[toggle].stages.iter().enumerate() {
                if moves[stage] == Move::Stays {
                    continue;
                }
                let Some(pair) = pair_energy(reading, vdd)? else { continue };
                let fastest = points
                    .iter()
                    .filter(|p| p.load_index == point.load_index)
                    .min_by(|a, b| a.slew.total_cmp(&b.slew))
                    .expect("the point itself has this load");
                let coupling = pair_energy(&fastest.toggles[toggle].stages[stage], vdd)?
                    .context("stage switches at one slew and not at another")?;
                let law = match &laws[stage] {
                    LawSetting::Law(law) => Some(crowbar_energy_of_pair(
                        law.beta_n,
                        law.threshold_n,
                        law.beta_p,
                        law.threshold_p,
                        vdd,
                        point.slew / levels.ramp_share,
                    )),
                    _ => None,
                };
                stages.push(StagePart { stage, pair_energy: pair, coupling, short_circuit: pair - coupling, law });
            }
            parts.push(PointParts {
                slew_index: point.slew_index,
                load_index: point.load_index,
                slew: point.slew,
                internal_energy: point.toggles[toggle].internal_energy,
                stages,
            });
        }
        toggles.push(TogglePairs { input_rising: toggle == 0, moves, laws, points: parts });
    }
    Ok(EventPairs { pin: event.pin.clone(), when: event.when.clone(), toggles })
}

// ----------------------------------------------------------------------------
// Crowbar law of one stage
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq)]
enum Gate {
    Switching,
    High,
    Low,
}

fn gate_state(
    gate: &str,
    cell: &CellCircuit,
    event: &Event,
    moves: &[Move],
    readings: &[StageReading],
    vdd: f64,
) -> Option<Gate> {
    let level = |high: bool| if high { Gate::High } else { Gate::Low };
    if gate == event.pin {
        return Some(Gate::Switching);
    }
    if let Some((_, high)) = event.side.iter().find(|(pin, _)| pin == gate) {
        return Some(level(*high));
    }
    if gate == POWER || gate == WELL_POWER {
        return Some(Gate::High);
    }
    if gate == GROUND || gate == WELL_GROUND {
        return Some(Gate::Low);
    }
    let driver = cell.stages.iter().position(|s| s.outputs.first().map(String::as_str) == Some(gate))?;
    Some(match moves[driver] {
        Move::Stays => level(readings[driver].end_level > 0.5 * vdd),
        _ => Gate::Switching,
    })
}

fn stage_law(
    cell: &CellCircuit,
    stage: usize,
    event: &Event,
    moves: &[Move],
    readings: &[StageReading],
    vdd: f64,
) -> Result<LawSetting> {
    let members = &cell.stages[stage];
    let output = members.outputs.first().context("stage drives no node")?;

    // gates of the stage
    let mut switching: Vec<&str> = Vec::new();
    let mut states = Vec::new();
    for &index in &members.devices {
        let gate = cell.circuit.devices[index].gate.as_str();
        let Some(state) = gate_state(gate, cell, event, moves, readings, vdd) else {
            return Ok(LawSetting::NotApplicable(format!("gate {gate} is not read")));
        };
        if state == Gate::Switching && !switching.contains(&gate) {
            switching.push(gate);
        }
        states.push(state);
    }
    match switching.as_slice() {
        [only] if *only == event.pin => {}
        [only] => return Ok(LawSetting::NotApplicable(format!("driven by {only}, not by the input ramp"))),
        _ => return Ok(LawSetting::NotApplicable(format!("gates {} switch together", switching.join(" and ")))),
    }

    // pull-down and pull-up networks
    let mut networks = Vec::new();
    for (channel, rail) in [(Channel::N, GROUND), (Channel::P, POWER)] {
        let mut all = Vec::new();
        let mut steady = Vec::new();
        let mut thresholds = Vec::new();
        for (&index, state) in members.devices.iter().zip(&states) {
            let device = &cell.circuit.devices[index];
            if device.channel != channel {
                continue;
            }
            let on = match (state, channel) {
                (Gate::Switching, _) => None,
                (Gate::High, Channel::N) | (Gate::Low, Channel::P) => Some(true),
                _ => Some(false),
            };
            if on == Some(false) {
                continue;
            }
            let parameters = cell
                .devices
                .iter()
                .find(|p| p.fits(device))
                .with_context(|| format!("no DC sweep of {} ({})", device.name, device.model))?;
            let beta = parameters.k_prime * device.width / device.length;
            let edge = (device.drain.clone(), device.source.clone(), beta);
            if on.is_none() {
                thresholds.push(parameters.threshold);
            } else {
                steady.push(edge.clone());
            }
            all.push(edge);
        }
        let name = if channel == Channel::N { "pull-down" } else { "pull-up" };
        if reduce(steady, rail, output)?.is_some() {
            return Ok(LawSetting::NotApplicable(format!("the {name} conducts without the input")));
        }
        let Some(beta) = reduce(all, rail, output)? else {
            return Ok(LawSetting::NotApplicable(format!("the {name} never conducts")));
        };
        let threshold = thresholds.iter().sum::<f64>() / thresholds.len() as f64;
        networks.push((beta, threshold));
    }
    let (beta_n, threshold_n) = networks[0];
    let (beta_p, threshold_p) = networks[1];
    Ok(LawSetting::Law(StageLaw { beta_n, threshold_n, beta_p, threshold_p }))
}

/// Gain of a series-parallel network of saturated devices between `from` and `to`, in which
/// 1/β adds in series and β in parallel. None when no path joins the two nodes.
pub fn reduce(mut edges: Vec<(String, String, f64)>, from: &str, to: &str) -> Result<Option<f64>> {
    let end = |node: &str| node == from || node == to;
    loop {
        let before = edges.len();
        edges.retain(|(a, b, _)| a != b);

        // parallel devices
        let mut merged: Vec<(String, String, f64)> = Vec::new();
        for (a, b, beta) in edges.drain(..) {
            match merged.iter_mut().find(|(x, y, _)| (*x == a && *y == b) || (*x == b && *y == a)) {
                Some(edge) => edge.2 += beta,
                None => merged.push((a, b, beta)),
            }
        }
        edges = merged;

        // dangling and series devices on inner nodes
        let mut nodes: Vec<&String> = edges.iter().flat_map(|(a, b, _)| [a, b]).collect();
        nodes.sort();
        nodes.dedup();
        let mut change = None;
        for node in nodes {
            if end(node) {
                continue;
            }
            let touching: Vec<usize> = (0..edges.len()).filter(|&i| edges[i].0 == *node || edges[i].1 == *node).collect();
            if touching.len() <= 2 {
                change = Some((node.clone(), touching));
                break;
            }
        }
        if let Some((node, touching)) = change {
            if touching.len() == 2 {
                let (first, second) = (edges[touching[0]].clone(), edges[touching[1]].clone());
                let far = |edge: &(String, String, f64)| if edge.0 == node { edge.1.clone() } else { edge.0.clone() };
                let beta = first.2 * second.2 / (first.2 + second.2);
                edges.push((far(&first), far(&second), beta));
            }
            for index in touching.into_iter().rev() {
                edges.remove(index);
            }
        } else if edges.len() == before {
            break;
        }
    }
    match edges.as_slice() {
        [] => Ok(None),
        [(a, b, beta)] if (a == from && b == to) || (a == to && b == from) => Ok(Some(*beta)),
        _ => bail!("the network between {from} and {to} is not series-parallel"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulation::logic::Sense;
    use crate::simulation::measure::{Toggle, Window};
    use crate::simulation::netlist::{parse_subcircuit, stages};

    const FJ: f64 = 1e-15;

    fn edge(a: &str, b: &str, beta: f64) -> (String, String, f64) {
        (a.to_string(), b.to_string(), beta)
    }

    fn reading(start: f64, end: f64) -> StageReading {
        StageReading { power_energy: 3.0, ground_energy: 5.0, start_level: start, end_level: end }
    }

    #[test]
    fn parallel_and_series_devices_combine() {
        // two in parallel (1 + 3) in series with 4, so 4 * 4 / 8 = 2
        let edges = vec![edge("VPWR", "n1", 1.0), edge("n1", "VPWR", 3.0), edge("n1", "Y", 4.0)];
        assert_eq!(reduce(edges, "VPWR", "Y").unwrap(), Some(2.0));
    }

    #[test]
    fn dangling_device_carries_nothing() {
        let edges = vec![edge("VGND", "Y", 2.0), edge("Y", "n9", 7.0)];
        assert_eq!(reduce(edges, "VGND", "Y").unwrap(), Some(2.0));
        assert_eq!(reduce(vec![edge("VGND", "n1", 2.0)], "VGND", "Y").unwrap(), None);
        assert_eq!(reduce(vec![], "VGND", "Y").unwrap(), None);
    }

    #[test]
    fn bridge_is_refused() {
        // a Wheatstone bridge between a and b, which no series or parallel step reduces
        let edges = vec![
            edge("a", "n1", 1.0),
            edge("a", "n2", 2.0),
            edge("n1", "n2", 3.0),
            edge("n1", "b", 4.0),
            edge("n2", "b", 5.0),
        ];
        assert!(reduce(edges, "a", "b").is_err());
    }

    #[test]
    fn pair_takes_the_meter_without_the_load_charge() {
        assert_eq!(pair_energy(&reading(1.8, 0.0), 1.8).unwrap(), Some(3.0));
        assert_eq!(pair_energy(&reading(0.0, 1.8), 1.8).unwrap(), Some(5.0));
        assert_eq!(pair_energy(&reading(1.8, 1.79), 1.8).unwrap(), None);
    }

    #[test]
    fn move_bounds_just_inside_and_past() {
        assert_eq!(stage_move(&reading(0.0, 0.91), 1.8).unwrap(), Move::Rises);
        assert_eq!(stage_move(&reading(0.91, 0.0), 1.8).unwrap(), Move::Falls);
        assert_eq!(stage_move(&reading(0.0, 0.17), 1.8).unwrap(), Move::Stays);
        assert!(stage_move(&reading(0.0, 0.19), 1.8).is_err());
        assert!(stage_move(&reading(0.0, 0.89), 1.8).is_err());
        assert!(stage_move(&reading(0.0, f64::NAN), 1.8).is_err());
    }

    // ------------------------------------------------------------------------
    // split_event on made-up readings
    // ------------------------------------------------------------------------

    // stage 0 inverts A onto Z, stage 1 is a NAND of A and `second_gate` onto Y
    fn circuit(second_gate: &str) -> Subcircuit {
        let p = "VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u";
        let n = "VNB sky130_fd_pr__nfet_01v8 w=500000u l=150000u";
        let text = format!(
            ".subckt demo A B VGND VNB VPB VPWR Y Z\n\
             X0 Z A VPWR {p}\n\
             X1 Z A VGND {n}\n\
             X2 Y A VPWR {p}\n\
             X3 Y {second_gate} VPWR {p}\n\
             X4 Y A m {n}\n\
             X5 m {second_gate} VGND {n}\n\
             .ends\n"
        );
        parse_subcircuit(&text).unwrap()
    }

    fn devices() -> Vec<DeviceParameters> {
        let device = |model: &str, width: f64, k_prime: f64, threshold: f64| DeviceParameters {
            model: model.into(),
            width,
            length: 0.15e-6,
            k_prime,
            threshold,
        };
        vec![
            device("sky130_fd_pr__pfet_01v8_hvt", 1e-6, 40e-6, 0.8),
            device("sky130_fd_pr__nfet_01v8", 0.5e-6, 160e-6, 0.65),
        ]
    }

    fn event(side_high: bool) -> Event {
        Event {
            pin: "A".into(),
            side: vec![("B".into(), side_high)],
            outputs: vec![("Y".into(), Sense::Negative)],
            when: String::new(),
            three_state: None,
        }
    }

    /// Stage 0 always switches. `pairs` are the pair readings of the two toggles on
    /// every stage that switches, with the other meter 100 fJ higher.
    fn point(slew_index: usize, slew: f64, second_switches: bool, pairs: [f64; 2]) -> PointResult {
        let window = Window { t1: 0.0, t2: 0.0, t3: 0.0, t4: 0.0, end: 0.0, stop: 1.0, step: 0.0 };
        let toggles = (0..2)
            .map(|toggle| {
                let falls = toggle == 0;
                let moving = |falls: bool| {
                    let (start, end) = if falls { (1.8, 0.0) } else { (0.0, 1.8) };
                    let (power, ground) = if falls { (pairs[toggle], pairs[toggle] + 100.0 * FJ) } else { (pairs[toggle] + 100.0 * FJ, pairs[toggle]) };
                    StageReading { power_energy: power, ground_energy: ground, start_level: start, end_level: end }
                };
                let second = if second_switches {
                    moving(!falls)
                } else {
                    StageReading { power_energy: 0.0, ground_energy: 0.0, start_level: 1.8, end_level: 1.8 }
                };
                Toggle {
                    drive: Default::default(),
                    input_rising: toggle == 0,
                    edges: vec![],
                    supply_energy: 0.0,
                    leakage_energy: 0.0,
                    load_energy: 0.0,
                    internal_energy: 50.0 * FJ,
                    meter_internal_energy: 50.0 * FJ,
                    input_capacitance: 1.0 * FJ,
                    stages: vec![moving(falls), second],
                    run_edges: vec![],
                }
            })
            .collect();
        PointResult { slew_index, load_index: 0, slew, loads: vec![], window, toggles, release_windows: vec![], edge_windows: vec![] }
    }

    fn split(second_gate: &str, side_high: bool, points: &[PointResult]) -> Result<EventPairs> {
        let subcircuit = circuit(second_gate);
        let found = stages(&subcircuit, &[POWER, GROUND]);
        let parameters = devices();
        let cell = CellCircuit { circuit: &subcircuit, stages: &found, devices: &parameters };
        split_event(&Levels::of_kit_header(), &cell, &event(side_high), points)
    }

    #[test]
    fn coupling_comes_from_the_fastest_slew_in_both_orders() {
        let fast = point(0, 0.01e-9, false, [-20.0 * FJ, -10.0 * FJ]);
        let slow = point(1, 1.5e-9, false, [-5.0 * FJ, 12.0 * FJ]);
        for points in [vec![fast.clone(), slow.clone()], vec![slow.clone(), fast.clone()]] {
            let pairs = split("B", true, &points).unwrap();
            let slow_parts = |toggle: usize| {
                pairs.toggles[toggle].points.iter().find(|p| p.slew_index == 1).unwrap().stages[0].clone()
            };
            assert!((slow_parts(0).coupling + 20.0 * FJ).abs() < 1e-21);
            assert!((slow_parts(0).short_circuit - 15.0 * FJ).abs() < 1e-21);
            assert!((slow_parts(1).short_circuit - 22.0 * FJ).abs() < 1e-21);
        }
    }

    #[test]
    fn inverter_stage_gets_the_law_of_its_devices() {
        let points = [point(0, 0.01e-9, false, [0.0; 2]), point(1, 1.5e-9, false, [0.0; 2])];
        let pairs = split("B", true, &points).unwrap();
        let LawSetting::Law(law) = &pairs.toggles[0].laws[0] else {
            panic!("{:?}", pairs.toggles[0].laws[0]);
        };

        // 160 uA/V² * 0.5/0.15 and 40 uA/V² * 1/0.15
        assert!((law.beta_n - 160e-6 * 0.5 / 0.15).abs() < 1e-12);
        assert!((law.beta_p - 40e-6 / 0.15).abs() < 1e-12);
        assert_eq!((law.threshold_n, law.threshold_p), (0.65, 0.8));
        let expected = crowbar_energy_of_pair(law.beta_n, 0.65, law.beta_p, 0.8, 1.8, 1.5e-9 / 0.6);
        assert_eq!(pairs.toggles[0].points[1].stages[0].law, Some(expected));
        assert_eq!(pairs.toggles[0].laws[1], LawSetting::Stays);
    }

    #[test]
    fn side_input_keeps_its_series_device_in_the_law() {
        // B high leaves X4 and X5 in series below Y, and X2 alone above it
        let points = [point(0, 0.01e-9, true, [0.0; 2]), point(1, 1.5e-9, true, [0.0; 2])];
        let pairs = split("B", true, &points).unwrap();
        let LawSetting::Law(law) = &pairs.toggles[0].laws[1] else {
            panic!("{:?}", pairs.toggles[0].laws[1]);
        };
        let device = 160e-6 * 0.5 / 0.15;
        assert!((law.beta_n - device / 2.0).abs() < 1e-12);
        assert!((law.beta_p - 40e-6 / 0.15).abs() < 1e-12);

        // B low cuts the pull-down, so A alone cannot switch the stage
        let low = split("B", false, &points).unwrap();
        assert_eq!(low.toggles[0].laws[1], LawSetting::NotApplicable("the pull-down never conducts".into()));
    }

    #[test]
    fn stage_with_two_switching_gates_has_no_law() {
        let points = [point(0, 0.01e-9, true, [0.0; 2]), point(1, 1.5e-9, true, [0.0; 2])];
        let pairs = split("Z", true, &points).unwrap();
        assert_eq!(pairs.toggles[1].laws[1], LawSetting::NotApplicable("gates A and Z switch together".into()));
    }

    #[test]
    fn stage_that_moves_at_one_point_only_fails() {
        let points = [point(0, 0.01e-9, false, [0.0; 2]), point(1, 1.5e-9, true, [0.0; 2])];
        let error = format!("{:#}", split("B", true, &points).unwrap_err());
        assert!(error.contains("stage 1 moves differently"), "{error}");
    }
}
