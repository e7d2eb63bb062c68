// ============================================================================
// models/stage_dc.rs : DC table of an event's output stage, with rebuilt terminal charges
// ============================================================================
//
// One nested DC sweep per event forces the output through the bench's pull and sweeps
// the event's input, with the side inputs at the event's state and every other node of
// the cell at its DC level (architecture Section 5.4). ngspice reports for the kit's
// BSIM4v5 devices the intrinsic charges qg, qd, qs and qb only. qd and qs belong to the
// terminals acting as drain and source, so they swap when vds is reversed, and all four
// carry the device type's sign. Each terminal's charge is rebuilt from them plus the
// integrals of cgdo, cgso, capbd and capbs along the device's own terminal voltages.

use crate::simulation::deck::{self, node, spice_number};
use crate::simulation::logic::{Event, Sense};
use crate::simulation::measure::{output_rises, Levels};
use crate::simulation::netlist::{self, Channel, Device, Stage, Subcircuit};
use crate::simulation::ngspice::Answer;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Steps of the input and the output voltage axes
pub const INPUT_STEP: f64 = 0.0125;
pub const OUTPUT_STEP: f64 = 0.025;
/// The output axis runs this share of V_dd past each rail, because the output overshoots
/// them (2.22 V was seen on clkinv_8 at 1.8 V).
pub const OVERSHOOT_SHARE: f64 = 1.0 / 3.0;
/// Pull resistance that forces the output during the DC table
pub const FORCE_RESISTANCE: f64 = 1e-6;
/// The forced output may sit this far from its axis value.
pub const FORCE_TOLERANCE: f64 = 1e-4;

const PREFIX: &str = "stagedc_";
const ECHO_CHUNK: usize = 4000;

/// Values read per device: the intrinsic charges, the overlap and junction capacitances,
/// and the device's own terminal voltages (typed, at its internal nodes).
pub const DEVICE_VALUES: [&str; 11] = ["qg", "qd", "qs", "qb", "cgdo", "cgso", "capbd", "capbs", "vgs", "vds", "vbs"];

// ----------------------------------------------------------------------------
// The stage of an event
// ----------------------------------------------------------------------------

/// Devices of the output stage that carry the same charges: same model, size, gate and
/// bulk, and the same two channel nodes in either order.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceGroup {
    pub device: usize,
    pub count: usize,
}

/// Where the charge of a device terminal goes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Output,
    Input,
    Supply,
    Elsewhere,
}

#[derive(Debug, Clone)]
pub struct EventStage {
    pub output: String,
    pub sense: Sense,
    pub stage: usize,
    pub groups: Vec<DeviceGroup>,
    /// Output nodes of the cell's other stages, read to tell whether they switch
    pub other_nodes: Vec<String>,
    /// Nodes inside the stage between devices in series, taken quasi-statically
    pub stack_nodes: Vec<String>,
}

fn same_group(a: &Device, b: &Device) -> bool {
    let channel_nodes = |d: &Device| {
        let mut nodes = [d.drain.clone(), d.source.clone()];
        nodes.sort();
        nodes
    };
    a.model == b.model
        && a.gate == b.gate
        && a.bulk == b.bulk
        && (a.width - b.width).abs() <= 1e-9 * a.width
        && (a.length - b.length).abs() <= 1e-9 * a.length
        && channel_nodes(a) == channel_nodes(b)
}

/// The stage that drives the event's one output, its device groups and the other stages' nodes.
pub fn event_stage(circuit: &Subcircuit, stages: &[Stage], nodes: &[String], event: &Event) -> Result<EventStage> {
    let [(output, sense)] = event.outputs.as_slice() else {
        bail!("the stage model serves events that switch one output; this one switches {}", event.outputs.len());
    };
    let stage = stages
        .iter()
        .position(|s| s.outputs.contains(output))
        .with_context(|| format!("no stage drives output {output}"))?;
    let mut groups: Vec<DeviceGroup> = Vec::new();
    for &index in &stages[stage].devices {
        let device = &circuit.devices[index];
        match groups.iter_mut().find(|g| same_group(&circuit.devices[g.device], device)) {
            Some(group) => group.count += 1,
            None => groups.push(DeviceGroup { device: index, count: 1 }),
        }
    }
    let other_nodes = nodes.iter().enumerate().filter(|(i, _)| *i != stage).map(|(_, n)| n.clone()).collect();
    let mut stack_nodes: Vec<String> = Vec::new();
    for &index in &stages[stage].devices {
        let device = &circuit.devices[index];
        for name in [&device.drain, &device.source] {
            let inside = !circuit.ports.contains(name) && name != netlist::POWER && name != netlist::GROUND;
            if inside && !stack_nodes.contains(name) {
                stack_nodes.push(name.clone());
            }
        }
    }
    Ok(EventStage { output: output.clone(), sense: *sense, stage, groups, other_nodes, stack_nodes })
}

/// Role of every node that a device of the stage touches. A node inside the stage is
/// attributed to the rail whose network joins it: VPWR through pfets, VGND through nfets.
pub fn node_role(circuit: &Subcircuit, stage: &Stage, event: &Event, output: &str, name: &str) -> Result<Role> {
    if name == output {
        return Ok(Role::Output);
    }
    if name == event.pin {
        return Ok(Role::Input);
    }
    if name == netlist::POWER || name == "VPB" {
        return Ok(Role::Supply);
    }
    if circuit.ports.iter().any(|p| p == name) {
        return Ok(Role::Elsewhere);
    }
    let channels: Vec<Channel> = stage
        .devices
        .iter()
        .map(|&i| &circuit.devices[i])
        .filter(|d| d.drain == name || d.source == name)
        .map(|d| d.channel)
        .collect();
    if channels.is_empty() {
        // a gate node driven by another stage
        return Ok(Role::Elsewhere);
    }
    if channels.iter().all(|c| *c == Channel::P) {
        Ok(Role::Supply)
    } else if channels.iter().all(|c| *c == Channel::N) {
        Ok(Role::Elsewhere)
    } else {
        bail!("internal node {name} joins both networks, so it has no one rail to be attributed to")
    }
}

// ----------------------------------------------------------------------------
// Axes and the control block
// ----------------------------------------------------------------------------

/// Input and output axes: 0 to V_dd, and a third of V_dd past each rail.
pub fn axes(vdd: f64) -> (Vec<f64>, Vec<f64>) {
    let axis = |from: f64, to: f64, step: f64| -> Vec<f64> {
        let steps = ((to - from) / step).round() as usize;
        (0..=steps).map(|k| from + (to - from) * k as f64 / steps as f64).collect()
    };
    (axis(0.0, vdd, INPUT_STEP), axis(-OVERSHOOT_SHARE * vdd, (1.0 + OVERSHOOT_SHARE) * vdd, OUTPUT_STEP))
}

/// ngspice name of a device instance of the split copy under XDUT.
pub fn instance(device: &Device) -> String {
    format!("@m.xdut.{}.m{}", device.name.to_lowercase(), device.model.to_lowercase())
}

fn sweep_text(from: f64, to: f64, count: usize) -> String {
    let step = (to - from) / (count - 1) as f64;
    // half a step past the end, so rounding cannot drop the last point
    format!("{} {} {}", spice_number(from), spice_number(to + 0.5 * step), spice_number(step))
}

/// The control block of one event's DC table on the event bench's split copy.
pub fn block(
    levels: &Levels,
    circuit: &Subcircuit,
    inputs: &[String],
    outputs: &[String],
    event: &Event,
    stage: &EventStage,
) -> Result<String> {
    let (input_axis, output_axis) = axes(levels.vdd);
    let mut lines = Vec::new();
    for pin in inputs {
        let level = if *pin == event.pin {
            0.0
        } else {
            let high = event
                .side
                .iter()
                .find(|(side, _)| side == pin)
                .map(|(_, high)| *high)
                .with_context(|| format!("event on {} gives no level for {pin}", event.pin))?;
            if high { levels.vdd } else { 0.0 }
        };
        let n = node(pin);
        lines.push(format!("alterparam lo_{n}={}", spice_number(level)));
        lines.push(format!("alterparam hi_{n}={}", spice_number(level)));
    }
    for pin in outputs {
        lines.push(format!("alterparam vpull_{}=0", node(pin)));
    }
    lines.push(format!("alterparam rpull={}", spice_number(FORCE_RESISTANCE)));
    lines.push("reset".to_string());

    let o = node(&stage.output);
    let i = node(&event.pin);
    let mut saved = vec![format!("v({i})"), format!("v({o})"), format!("i(vpull_{o})")];
    saved.push(deck::meter_current(&netlist::stage_power(stage.stage)));
    for other in &stage.other_nodes {
        saved.push(format!("v({other})"));
    }
    for group in &stage.groups {
        let name = instance(&circuit.devices[group.device]);
        for value in DEVICE_VALUES {
            saved.push(format!("{name}[{value}]"));
        }
    }
    lines.push(format!("save {}", saved.join(" ")));
    lines.push(format!(
        "dc vpull_{o} {} {}",
        sweep_text(output_axis[0], *output_axis.last().expect("axis"), output_axis.len()),
        format!("{} {}", deck::input_source(&event.pin), sweep_text(0.0, levels.vdd, input_axis.len()))
    ));
    let mut names = vec![("vi".to_string(), saved[0].clone()), ("vo".to_string(), saved[1].clone())];
    names.push(("io".to_string(), saved[2].clone()));
    names.push(("isup".to_string(), saved[3].clone()));
    for (k, other) in stage.other_nodes.iter().enumerate() {
        names.push((format!("n{k}"), format!("v({other})")));
    }
    for (g, group) in stage.groups.iter().enumerate() {
        let name = instance(&circuit.devices[group.device]);
        for value in DEVICE_VALUES {
            names.push((format!("d{g}_{value}"), format!("{name}[{value}]")));
        }
    }
    // echo takes a limited number of words, so each vector goes out in chunks
    let count = input_axis.len() * output_axis.len();
    for (short, vector) in &names {
        lines.push(format!("let {PREFIX}{short} = {vector}"));
        for first in (0..count).step_by(ECHO_CHUNK) {
            let last = (first + ECHO_CHUNK).min(count) - 1;
            lines.push(format!("let {PREFIX}chunk = {PREFIX}{short}[{first},{last}]"));
            lines.push(format!("echo {PREFIX}{short} $&{PREFIX}chunk"));
        }
    }
    // later blocks save every vector again
    lines.push("delete all".to_string());
    lines.push("destroy all".to_string());
    Ok(lines.join("\n"))
}

// ----------------------------------------------------------------------------
// Reading the answer
// ----------------------------------------------------------------------------

/// Every `stagedc_` vector of an answer, joined from its chunks in order, each of exactly
/// `count` finite numbers.
pub fn read_vectors(answer: &Answer, count: usize) -> Result<std::collections::BTreeMap<String, Vec<f64>>> {
    let mut vectors: std::collections::BTreeMap<String, Vec<f64>> = std::collections::BTreeMap::new();
    for line in &answer.lines {
        let Some(rest) = line.trim().strip_prefix(PREFIX) else {
            continue;
        };
        let mut words = rest.split_whitespace();
        let name = words.next().context("a table line without a name")?.to_string();
        let values = vectors.entry(name.clone()).or_default();
        for word in words {
            let value: f64 = word.parse().map_err(|_| anyhow::anyhow!("table row {name}: unparsed value '{word}'"))?;
            if !value.is_finite() {
                bail!("table row {name}: value {word} is not finite");
            }
            values.push(value);
        }
    }
    check_counts(&vectors, count)?;
    Ok(vectors)
}

/// Every vector must hold one value per point of the sweep.
fn check_counts(vectors: &std::collections::BTreeMap<String, Vec<f64>>, count: usize) -> Result<()> {
    for (name, values) in vectors {
        if values.len() != count {
            bail!("table row {name} holds {} values, not the {count} points of the sweep", values.len());
        }
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// The table
// ----------------------------------------------------------------------------

/// Values over input voltage (rows) and output voltage (columns).
pub type Grid2 = Vec<Vec<f64>>;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StageTable {
    pub input: Vec<f64>,
    pub output: Vec<f64>,
    /// DC current from the cell into the output node
    pub output_current: Grid2,
    /// DC current from the stage's VPWR port into the stage
    pub supply_current: Grid2,
    /// Charge of the stage's terminals on the output node
    pub output_charge: Grid2,
    /// Charge of the stage's terminals on VPWR and VPB, and of its internal nodes that
    /// pfets join to VPWR
    pub supply_charge: Grid2,
    /// Charge of the stage's gates on the event's pin
    pub input_charge: Grid2,
    /// Level of every other stage's output node
    pub other_levels: Vec<(String, Grid2)>,
}

/// Path integral of a capacitance along a voltage over the grid: down the first column,
/// then along each row. Only differences of the result are used.
fn path_integral(capacitance: &[f64], voltage: &[f64], rows: usize, columns: usize) -> Vec<f64> {
    let at = |i: usize, j: usize| i * columns + j;
    let mut charge = vec![0.0; rows * columns];
    for i in 1..rows {
        let (a, b) = (at(i - 1, 0), at(i, 0));
        charge[b] = charge[a] + 0.5 * (capacitance[a] + capacitance[b]) * (voltage[b] - voltage[a]);
    }
    for i in 0..rows {
        for j in 1..columns {
            let (a, b) = (at(i, j - 1), at(i, j));
            charge[b] = charge[a] + 0.5 * (capacitance[a] + capacitance[b]) * (voltage[b] - voltage[a]);
        }
    }
    charge
}

/// Charges of the drain, gate, source and bulk terminals of one device at every point.
pub fn terminal_charges(
    channel: Channel,
    values: &std::collections::BTreeMap<String, Vec<f64>>,
    prefix: &str,
    rows: usize,
    columns: usize,
) -> Result<[Vec<f64>; 4]> {
    let get = |name: &str| -> Result<&Vec<f64>> {
        values.get(&format!("{prefix}{name}")).with_context(|| format!("the table has no row {prefix}{name}"))
    };
    let sign = match channel {
        Channel::N => 1.0,
        Channel::P => -1.0,
    };
    let (qg, qd, qs, qb) = (get("qg")?, get("qd")?, get("qs")?, get("qb")?);
    let (vgs, vds, vbs) = (get("vgs")?, get("vds")?, get("vbs")?);
    let points = rows * columns;
    let mut drain = vec![0.0; points];
    let mut gate = vec![0.0; points];
    let mut source = vec![0.0; points];
    let mut bulk = vec![0.0; points];
    for k in 0..points {
        gate[k] = sign * qg[k];
        bulk[k] = sign * qb[k];
        // qd and qs belong to the terminals acting as drain and source
        let (d, s) = if vds[k] >= 0.0 { (qd[k], qs[k]) } else { (qs[k], qd[k]) };
        drain[k] = sign * d;
        source[k] = sign * s;
    }
    let true_voltage = |typed: &dyn Fn(usize) -> f64| -> Vec<f64> { (0..points).map(|k| sign * typed(k)).collect() };
    let v_gd = true_voltage(&|k| vgs[k] - vds[k]);
    let v_gs = true_voltage(&|k| vgs[k]);
    let v_bd = true_voltage(&|k| vbs[k] - vds[k]);
    let v_bs = true_voltage(&|k| vbs[k]);
    {
        let q_gd = path_integral(get("cgdo")?, &v_gd, rows, columns);
        let q_gs = path_integral(get("cgso")?, &v_gs, rows, columns);
        for k in 0..points {
            gate[k] += q_gd[k] + q_gs[k];
            drain[k] -= q_gd[k];
            source[k] -= q_gs[k];
        }
    }
    {
        let q_bd = path_integral(get("capbd")?, &v_bd, rows, columns);
        let q_bs = path_integral(get("capbs")?, &v_bs, rows, columns);
        for k in 0..points {
            bulk[k] += q_bd[k] + q_bs[k];
            drain[k] -= q_bd[k];
            source[k] -= q_bs[k];
        }
    }
    Ok([drain, gate, source, bulk])
}

fn reshape(values: &[f64], rows: usize, columns: usize) -> Grid2 {
    values.chunks(columns).take(rows).map(|row| row.to_vec()).collect()
}

/// Number of points of the DC table at a supply voltage.
pub fn point_count(vdd: f64) -> usize {
    let (input, output) = axes(vdd);
    input.len() * output.len()
}

/// The stage table of an event from the answer of its block.
pub fn read_table(
    levels: &Levels,
    circuit: &Subcircuit,
    stages: &[Stage],
    event: &Event,
    stage: &EventStage,
    answer: &Answer,
) -> Result<StageTable> {
    let vectors = read_vectors(answer, point_count(levels.vdd))?;
    table_of_vectors(levels, circuit, stages, event, stage, &vectors)
}

/// The stage table of an event from the vectors of its block.
pub fn table_of_vectors(
    levels: &Levels,
    circuit: &Subcircuit,
    stages: &[Stage],
    event: &Event,
    stage: &EventStage,
    vectors: &std::collections::BTreeMap<String, Vec<f64>>,
) -> Result<StageTable> {
    let (input, output) = axes(levels.vdd);
    let (rows, columns) = (input.len(), output.len());
    check_counts(vectors, rows * columns)?;
    let get = |name: &str| -> Result<&Vec<f64>> {
        vectors.get(name).with_context(|| format!("the table has no row {PREFIX}{name}"))
    };

    // the sweep must sit on the axes: output inner, input outer
    let (vi, vo) = (get("vi")?, get("vo")?);
    for i in 0..rows {
        for j in 0..columns {
            let k = i * columns + j;
            if (vi[k] - input[i]).abs() > FORCE_TOLERANCE || (vo[k] - output[j]).abs() > FORCE_TOLERANCE {
                bail!(
                    "table point {k} sits at input {} V and output {} V, not at {} V and {} V",
                    vi[k], vo[k], input[i], output[j]
                );
            }
        }
    }

    let points = rows * columns;
    let mut output_charge = vec![0.0; points];
    let mut supply_charge = vec![0.0; points];
    let mut input_charge = vec![0.0; points];
    for (g, group) in stage.groups.iter().enumerate() {
        let device = &circuit.devices[group.device];
        let charges = terminal_charges(device.channel, vectors, &format!("d{g}_"), rows, columns)?;
        let terminals = [&device.drain, &device.gate, &device.source, &device.bulk];
        for (terminal, charge) in terminals.iter().zip(&charges) {
            let role = node_role(circuit, &stages[stage.stage], event, &stage.output, terminal)?;
            let target = match role {
                Role::Output => &mut output_charge,
                Role::Supply => &mut supply_charge,
                Role::Input => &mut input_charge,
                Role::Elsewhere => continue,
            };
            for k in 0..points {
                target[k] += group.count as f64 * charge[k];
            }
        }
    }
    let mut other_levels = Vec::new();
    for (k, other) in stage.other_nodes.iter().enumerate() {
        other_levels.push((other.clone(), reshape(get(&format!("n{k}"))?, rows, columns)));
    }
    Ok(StageTable {
        output_current: reshape(get("io")?, rows, columns),
        supply_current: reshape(get("isup")?, rows, columns),
        output_charge: reshape(&output_charge, rows, columns),
        supply_charge: reshape(&supply_charge, rows, columns),
        input_charge: reshape(&input_charge, rows, columns),
        other_levels,
        input,
        output,
    })
}

/// Whether another stage's output switches between the event's two end states: with the
/// input at each rail and the output forced to the level it settles at.
pub fn other_stage_switches(table: &StageTable, levels: &Levels, sense: Sense) -> bool {
    let nearest = |axis: &[f64], value: f64| -> usize {
        (0..axis.len()).min_by(|a, b| (axis[*a] - value).abs().total_cmp(&(axis[*b] - value).abs())).expect("axis")
    };
    let rail = |rising: bool| if rising { levels.vdd } else { 0.0 };
    let start_output = nearest(&table.output, rail(!output_rises(sense, 0)));
    let end_output = nearest(&table.output, rail(output_rises(sense, 0)));
    let last = table.input.len() - 1;
    table
        .other_levels
        .iter()
        .any(|(_, level)| (level[0][start_output] - level[last][end_output]).abs() > 0.5 * levels.vdd)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn answer(lines: &[&str]) -> Answer {
        Answer { lines: lines.iter().map(|l| l.to_string()).collect(), values: Default::default() }
    }

    fn inverter_pair() -> Subcircuit {
        netlist::parse_subcircuit(
            ".subckt demo A B VGND VNB VPB VPWR Y\n\
             X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
             X1 Y B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
             X2 Y A n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
             X3 n2 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
             X4 n2 A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
             .ends\n",
        )
        .unwrap()
    }

    fn event(outputs: usize) -> Event {
        Event {
            pin: "A".into(),
            side: vec![("B".into(), false)],
            when: "!B".into(),
            outputs: (0..outputs).map(|k| (format!("Y{k}").replace("Y0", "Y"), Sense::Negative)).collect(),
            three_state: None,
        }
    }

    #[test]
    fn stack_nodes_go_to_the_rail_of_their_network_and_parallel_devices_group() {
        let circuit = inverter_pair();
        let stages = netlist::stages(&circuit, &[netlist::POWER, netlist::GROUND]);
        let stage = event_stage(&circuit, &stages, &["y".into()], &event(1)).unwrap();
        // X2 and X4 join Y and n2 in either order under gate A
        assert_eq!(stage.groups.len(), 4);
        assert_eq!(stage.groups.iter().map(|g| g.count).sum::<usize>(), 5);
        assert_eq!(stage.stack_nodes, vec!["n1".to_string(), "n2".to_string()]);
        let role = |name: &str| node_role(&circuit, &stages[0], &event(1), "Y", name).unwrap();
        assert_eq!(role("n1"), Role::Supply);
        assert_eq!(role("n2"), Role::Elsewhere);
        assert_eq!(role("Y"), Role::Output);
        assert_eq!(role("A"), Role::Input);
        assert_eq!(role("B"), Role::Elsewhere);
        assert_eq!(role("VPB"), Role::Supply);
    }

    #[test]
    fn a_node_joined_by_both_networks_or_two_outputs_fail() {
        let mixed = netlist::parse_subcircuit(
            ".subckt demo A VGND VNB VPB VPWR Y\n\
             X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
             X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
             X2 Y VPWR n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n\
             .ends\n",
        )
        .unwrap();
        let stages = netlist::stages(&mixed, &[netlist::POWER, netlist::GROUND]);
        assert!(node_role(&mixed, &stages[0], &event(1), "Y", "n1").is_err());
        let circuit = inverter_pair();
        let stages = netlist::stages(&circuit, &[netlist::POWER, netlist::GROUND]);
        assert!(event_stage(&circuit, &stages, &[], &event(2)).is_err());
    }

    fn table_with_other(start: f64, end: f64) -> StageTable {
        let (input, output) = axes(1.8);
        let grid = vec![vec![0.0; output.len()]; input.len()];
        let mut level = grid.clone();
        let last = input.len() - 1;
        let nearest = |v: f64| output.iter().position(|o| (o - v).abs() < 1e-9).unwrap();
        level[0][nearest(1.8)] = start;
        level[last][nearest(0.0)] = end;
        StageTable {
            input,
            output,
            output_current: grid.clone(),
            supply_current: grid.clone(),
            output_charge: grid.clone(),
            supply_charge: grid.clone(),
            input_charge: grid,
            other_levels: vec![("xdut.n".into(), level)],
        }
    }

    #[test]
    fn another_stage_switches_just_past_half_the_supply_in_both_directions() {
        let levels = Levels::of_kit_header();
        for (start, end) in [(0.0, 0.89), (0.89, 0.0)] {
            assert!(!other_stage_switches(&table_with_other(start, end), &levels, Sense::Negative));
        }
        for (start, end) in [(0.0, 0.91), (0.91, 0.0)] {
            assert!(other_stage_switches(&table_with_other(start, end), &levels, Sense::Negative));
        }
    }

    #[test]
    fn axes_run_past_both_rails() {
        let (input, output) = axes(1.8);
        assert_eq!(input.len(), 145);
        assert_eq!(output.len(), 121);
        assert!((output[0] + 0.6).abs() < 1e-12 && (output[120] - 2.4).abs() < 1e-12);
        assert!((input[144] - 1.8).abs() < 1e-12);
    }

    #[test]
    fn short_garbled_or_repeated_rows_fail() {
        assert_eq!(read_vectors(&answer(&["stagedc_vi 1 2 3"]), 3).unwrap()["vi"], vec![1.0, 2.0, 3.0]);
        assert!(read_vectors(&answer(&["stagedc_vi 1 2"]), 3).is_err());
        assert!(read_vectors(&answer(&["stagedc_vi 1 2 x"]), 3).is_err());
        assert!(read_vectors(&answer(&["stagedc_vi 1 2 nan"]), 3).is_err());
        assert!(read_vectors(&answer(&["stagedc_vi 1 2 3", "stagedc_vi 1 2 3"]), 3).is_err());
        assert_eq!(read_vectors(&answer(&["stagedc_vi 1 2", "stagedc_vi 3"]), 3).unwrap()["vi"], vec![1.0, 2.0, 3.0]);
    }

    #[test]
    fn path_integral_of_a_constant_capacitance_is_linear() {
        // 2 by 3 grid, voltage u = i + 2j, capacitance 3: charge 3u relative to (0,0)
        let voltage: Vec<f64> = (0..2).flat_map(|i| (0..3).map(move |j| (i + 2 * j) as f64)).collect();
        let charge = path_integral(&[3.0; 6], &voltage, 2, 3);
        for (q, u) in charge.iter().zip(&voltage) {
            assert!((q - 3.0 * u).abs() < 1e-12);
        }
    }

    #[test]
    fn charges_swap_with_the_acting_drain_and_flip_for_pfets() {
        let mut values = std::collections::BTreeMap::new();
        for (name, value) in [("qg", 4.0), ("qd", -1.0), ("qs", -2.0), ("qb", -1.0), ("vgs", 1.0), ("vbs", 0.0)] {
            values.insert(format!("d0_{name}"), vec![value; 2]);
        }
        values.insert("d0_vds".to_string(), vec![0.5, -0.5]);
        for name in ["cgdo", "cgso", "capbd", "capbs"] {
            values.insert(format!("d0_{name}"), vec![0.0; 2]);
        }
        let [drain, gate, source, _] = terminal_charges(Channel::N, &values, "d0_", 1, 2).unwrap();
        assert_eq!((drain[0], source[0]), (-1.0, -2.0));
        assert_eq!((drain[1], source[1]), (-2.0, -1.0));
        assert_eq!(gate[0], 4.0);
        let [drain, gate, _, _] = terminal_charges(Channel::P, &values, "d0_", 1, 2).unwrap();
        assert_eq!((drain[0], gate[0]), (1.0, -4.0));
    }
}
