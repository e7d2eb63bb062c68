// ============================================================================
// flow.rs : characterisation of one cell, from kit to cell model
// ============================================================================

use crate::deck::{self, BenchSpec};
use crate::devices::{self, DeviceParameters};
use crate::kit::{CellKit, Grid, Header, Kit};
use crate::liberty::{CellModel, InputPin, OutputPin, PowerGroup, Table, TimingArc};
use crate::logic::{self, Level, Logic, TruthTable};
use crate::measure::{self, Levels, PointResult, PointSpec, SupplyCurrents, Window};
use crate::netlist::{self, Stage, Subcircuit};
use crate::ngspice::Simulator;
use crate::pairs::{self, EventPairs};
use crate::pairs::LawSetting;
use crate::plan;
use crate::refine;
use crate::stage_study::{self, EventModel, EventStudy};
use crate::surrogate::{crowbar_energy_of_pair, fit, form_of, FitPoint, Surrogate, CROWBAR_COUPLING, FORMS, STAGE_MODEL};
use crate::tables;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

// Logic step
pub const PULL_RESISTANCE: f64 = 1e6;
pub const LOGIC_SHARE: f64 = 0.1;

// A point whose supply current has not settled is run again with twice the
// settling time, at most this many times.
pub const SETTLE_RETRIES: usize = 3;

#[derive(Debug, Clone)]
pub struct Setup {
    pub kit: Kit,
    pub header: Header,
    pub levels: Levels,
    pub ngspice: String,
    pub build: PathBuf,
}

impl Setup {
    pub fn new(kit: Kit, ngspice: &str, build: &Path) -> Result<Setup> {
        let header = kit.header()?;
        let levels = Levels::from_header(&header)?;
        if header.voltage_unit != "1V" {
            bail!("voltage unit {} is not supported", header.voltage_unit);
        }
        Ok(Setup { kit, header, levels, ngspice: ngspice.to_string(), build: build.to_path_buf() })
    }

    pub fn run_dir(&self, cell: &str) -> PathBuf {
        self.build.join("run").join(&self.kit.corner).join(cell)
    }

    pub fn cell_file(&self, cell: &str) -> PathBuf {
        self.build.join("cells").join(&self.kit.corner).join(format!("{cell}.json"))
    }

    pub fn raw_file(&self, cell: &str) -> PathBuf {
        self.build.join("raw").join(&self.kit.corner).join(format!("{cell}.json"))
    }

    pub fn device_raw_file(&self, cell: &str) -> PathBuf {
        self.build.join("raw").join(&self.kit.corner).join(format!("{cell}.devices.json"))
    }

    pub fn library_file(&self) -> PathBuf {
        self.build
            .join("lib")
            .join(&self.kit.corner)
            .join(format!("{}.lib", crate::liberty::library_name(&self.kit.corner)))
    }
}

// ----------------------------------------------------------------------------
// Results of one cell
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EventRun {
    pub pin: String,
    pub when: String,
    pub outputs: Vec<(String, String)>,
    pub transients: usize,
    pub points: Vec<PointResult>,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellRun {
    pub cell: String,
    pub corner: String,
    pub operating_points: usize,
    pub simulated_blocks: usize,
    pub reused_blocks: usize,
    pub events: Vec<EventRun>,
    pub devices: Vec<DeviceParameters>,
    pub pairs: Vec<EventPairs>,
    pub surrogates: Vec<EventSurrogate>,
    pub refinements: Vec<GroupRefinement>,
    /// The stage model of every event, fitted and predicted at the study points
    pub studies: Vec<EventStudy>,
    pub model: CellModel,
}

// ----------------------------------------------------------------------------
// Stages of the split copy
// ----------------------------------------------------------------------------

/// Channel-connected stages of a cell and the node at which each stage's output is read.
#[derive(Debug, Clone)]
pub struct CellStages {
    pub circuit: Subcircuit,
    pub stages: Vec<Stage>,
    pub nodes: Vec<String>,
}

pub fn cell_stages(cell: &CellKit) -> Result<CellStages> {
    let circuit = netlist::parse_subcircuit(&cell.subcircuit).with_context(|| format!("subcircuit of {}", cell.name))?;
    let stages = netlist::stages(&circuit, &[netlist::POWER, netlist::GROUND]);
    let mut nodes = Vec::new();
    for (index, stage) in stages.iter().enumerate() {
        let node = deck::stage_output_node(&circuit.ports, stage)
            .with_context(|| format!("stage {index} of {} drives no node", cell.name))?;
        nodes.push(node);
    }
    Ok(CellStages { circuit, stages, nodes })
}

// ----------------------------------------------------------------------------
// Logic step
// ----------------------------------------------------------------------------

pub struct LogicRun {
    pub table: TruthTable,
    pub logic: Logic,
    /// DC current of each supply for every input vector, positive into the source's plus node.
    pub steady_current: Vec<SupplyCurrents>,
    pub operating_points: usize,
}

fn level_text(high: bool, vdd: f64) -> String {
    deck::spice_number(if high { vdd } else { 0.0 })
}

pub fn classify(pulled_low: f64, pulled_high: f64, vdd: f64) -> Result<Level> {
    let low = |v: f64| v < LOGIC_SHARE * vdd;
    let high = |v: f64| v > (1.0 - LOGIC_SHARE) * vdd;
    match (low(pulled_low), high(pulled_low), low(pulled_high), high(pulled_high)) {
        (true, _, true, _) => Ok(Level::Low),
        (_, true, _, true) => Ok(Level::High),
        (true, _, _, true) => Ok(Level::Float),
        _ => bail!("output settles at {pulled_low:.3} V and {pulled_high:.3} V under the two pulls"),
    }
}

pub fn run_logic(session: &mut Simulator, setup: &Setup, cell: &CellKit) -> Result<LogicRun> {
    let vdd = setup.levels.vdd;
    let inputs = &cell.input_pins;
    let outputs = &cell.output_pins;
    let mut rows = Vec::new();
    let mut steady_current = Vec::new();
    let mut operating_points = 0;

    for vector in 0..(1usize << inputs.len()) {
        let mut stimulus = Vec::new();
        for (bit, pin) in inputs.iter().enumerate() {
            let level = level_text(vector >> bit & 1 == 1, vdd);
            let n = deck::node(pin);
            stimulus.push(format!("alterparam lo_{n}={level}\nalterparam hi_{n}={level}"));
        }
        let stimulus = stimulus.join("\n");

        // both pulls
        let mut readings = Vec::new();
        for pull_high in [false, true] {
            let mut block = vec![stimulus.clone(), format!("alterparam rpull={PULL_RESISTANCE:e}")];
            for pin in outputs {
                block.push(format!("alterparam vpull_{}={}", deck::node(pin), level_text(pull_high, vdd)));
            }
            block.push("reset\nop".to_string());
            let prints: Vec<String> = outputs.iter().map(|p| format!("v({})", deck::node(p))).collect();
            block.push(format!("print {}", prints.join(" ")));
            let answer = session.run(&block.join("\n"))?;
            operating_points += 1;
            let mut levels = Vec::new();
            for pin in outputs {
                levels.push(answer.get(&format!("v({})", deck::node(pin)))?);
            }
            readings.push(levels);
        }
        let mut row = Vec::new();
        for (index, pin) in outputs.iter().enumerate() {
            let level = classify(readings[0][index], readings[1][index], vdd)
                .with_context(|| format!("{} output {pin} at input vector {vector}", cell.name))?;
            row.push(level);
        }
        rows.push(row);

        // steady supply currents without the pulls
        let quiet: Vec<String> = outputs.iter().map(|p| format!("alterparam vpull_{}=0", deck::node(p))).collect();
        let currents: Vec<String> = deck::SUPPLY_PORTS.iter().map(|s| format!("i({})", deck::node(s))).collect();
        let block = format!(
            "{stimulus}\n{}\nalterparam rpull=1e15\nreset\nop\nprint {}",
            quiet.join("\n"),
            currents.join(" ")
        );
        let answer = session.run(&block)?;
        operating_points += 1;
        let mut steady = [0.0; 4];
        for (value, current) in steady.iter_mut().zip(&currents) {
            *value = answer.get(current)?;
        }
        steady_current.push(steady);
    }

    let table = TruthTable { inputs: inputs.clone(), outputs: outputs.clone(), rows };
    let logic = logic::analyse(&table).with_context(|| format!("logic of {}", cell.name))?;
    Ok(LogicRun { table, logic, steady_current, operating_points })
}

// ----------------------------------------------------------------------------
// Event sweeps
// ----------------------------------------------------------------------------

pub fn event_grid<'a>(cell: &'a CellKit, event: &logic::Event) -> Result<&'a Grid> {
    let mut grid: Option<&Grid> = None;
    for (output, _) in &event.outputs {
        let arc = cell.arc(output, &event.pin)?;
        if let Some(first) = grid {
            if first.slews != arc.timing.slews || first.loads.len() != arc.timing.loads.len() {
                bail!("{} arcs from {} have different grids", cell.name, event.pin);
            }
        }
        grid = Some(&arc.timing);
    }
    grid.with_context(|| format!("{} event on {} switches no output", cell.name, event.pin))
}

/// Load of every output at a load index, in farads, from the grid of each output's
/// arc from the event's pin.
pub fn loads_at(setup: &Setup, cell: &CellKit, event: &logic::Event, load_index: usize) -> Result<Vec<(String, f64)>> {
    let cap_scale = setup.header.cap_scale()?;
    let mut loads = Vec::new();
    for output in &cell.output_pins {
        let load = load_of(cell, output, &event.pin, load_index)?;
        loads.push((output.clone(), load * cap_scale));
    }
    Ok(loads)
}

/// Load of every output at a fractional load position (see `plan::axis_value`), in farads.
pub fn loads_at_position(setup: &Setup, cell: &CellKit, event: &logic::Event, position: f64) -> Result<Vec<(String, f64)>> {
    let cap_scale = setup.header.cap_scale()?;
    let mut loads = Vec::new();
    for output in &cell.output_pins {
        let arc = cell
            .arc(output, &event.pin)
            .with_context(|| format!("{} output {output} has no load at position {position}", cell.name))?;
        let load = plan::axis_value(&arc.timing.loads, position)
            .with_context(|| format!("{} output {output} from {}", cell.name, event.pin))?;
        loads.push((output.clone(), load * cap_scale));
    }
    Ok(loads)
}

fn load_of(cell: &CellKit, output: &str, related: &str, load_index: usize) -> Result<f64> {
    let arc = cell
        .arc(output, related)
        .with_context(|| format!("{} output {output} has no load at index {load_index}", cell.name))?;
    let loads = &arc.timing.loads;
    loads.get(load_index).copied().with_context(|| {
        format!("{} output {output} has {} loads from {related}, so load index {load_index} is past its grid", cell.name, loads.len())
    })
}

/// What every point of one event shares: the bench's inputs and outputs, the stage
/// nodes of the split copy (none for the kit's own subcircuit) and the DC currents
/// after each toggle.
pub struct EventBench<'a> {
    pub setup: &'a Setup,
    pub cell: &'a CellKit,
    pub logic_run: &'a LogicRun,
    pub event: &'a logic::Event,
    pub stage_nodes: &'a [String],
    pub steady: [SupplyCurrents; 2],
}

impl<'a> EventBench<'a> {
    pub fn new(
        setup: &'a Setup,
        cell: &'a CellKit,
        logic_run: &'a LogicRun,
        event: &'a logic::Event,
        stage_nodes: &'a [String],
    ) -> Result<EventBench<'a>> {
        let inputs = &logic_run.table.inputs;
        let mut after = Vec::new();
        for high in [true, false] {
            let mut assignment = event.side.clone();
            assignment.push((event.pin.clone(), high));
            after.push(logic_run.steady_current[logic::vector_of(inputs, &assignment)?]);
        }
        Ok(EventBench { setup, cell, logic_run, event, stage_nodes, steady: [after[0], after[1]] })
    }

    /// Runs one point, doubling the settling time after a rejected window. Returns the
    /// point and the transients it took.
    pub fn run_point(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        expected_slew: f64,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let levels = &self.setup.levels;
        let (cell, event) = (self.cell, self.event);
        let mut settle = measure::settle_time(expected_slew);
        let mut transients = 0;
        loop {
            let window = Window::new(levels, slew, settle);
            let spec = PointSpec {
                event,
                inputs: &self.logic_run.table.inputs,
                outputs: &self.logic_run.table.outputs,
                slew,
                loads,
                window,
                stage_nodes: self.stage_nodes,
            };
            let block = measure::transient_block(levels, &spec)?;
            let answer = session
                .run(&block)
                .with_context(|| format!("{} event {} {} at {label}", cell.name, event.pin, event.when))?;
            transients += 1;
            match measure::read_point(levels, &spec, self.steady, &answer, indices)? {
                Ok(result) => return Ok((result, transients)),
                Err(rejection) => {
                    if transients > SETTLE_RETRIES {
                        bail!(
                            "{} event {} {} at {label}: {rejection} after {SETTLE_RETRIES} longer windows",
                            cell.name, event.pin, event.when
                        );
                    }
                    settle *= 2.0;
                }
            }
        }
    }
}

/// Output slew to size a window by: the input slew, or the previous point's largest
/// output slew scaled by the load ratio when that point had the same input slew.
pub fn expected_slew(slew: f64, loads: &[(String, f64)], previous: Option<&PointResult>) -> f64 {
    match previous.filter(|p| p.slew == slew) {
        Some(previous) => {
            let ratio = loads.iter().map(|l| l.1).fold(0.0, f64::max)
                / previous.loads.iter().map(|l| l.1).fold(f64::MIN_POSITIVE, f64::max);
            slew.max(previous.largest_output_slew() * ratio)
        }
        None => slew,
    }
}

pub fn sweep_event(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    stages: &CellStages,
    logic_run: &LogicRun,
    event: &logic::Event,
) -> Result<EventRun> {
    let time_scale = setup.header.time_scale()?;
    let grid = event_grid(cell, event)?;
    let bench = EventBench::new(setup, cell, logic_run, event, &stages.nodes)?;

    let mut points: Vec<PointResult> = Vec::new();
    let mut transients = 0;
    for point in plan::sweep(grid.slews.len(), grid.loads.len()) {
        let slew = grid.slews[point.slew_index] * time_scale;
        let loads = loads_at(setup, cell, event, point.load_index)?;
        let expected = expected_slew(slew, &loads, points.last());
        let indices = (point.slew_index, point.load_index);
        let label = format!("slew {} load {}", indices.0, indices.1);
        let (result, spent) = bench.run_point(session, slew, &loads, expected, indices, &label)?;
        transients += spent;
        points.push(result);
    }

    Ok(EventRun {
        pin: event.pin.clone(),
        when: event.when.clone(),
        outputs: event.outputs.iter().map(|(o, s)| (o.clone(), s.liberty().to_string())).collect(),
        transients,
        points,
    })
}

// ----------------------------------------------------------------------------
// Timing refinement
// ----------------------------------------------------------------------------

/// One probe run: its position, the round that ran it, the event that ran it and its worst
/// error as a share of the timing bound, against the tables of its round and against the
/// final tables.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ProbeRun {
    pub slew_position: f64,
    pub load_position: f64,
    pub round: usize,
    pub event: usize,
    pub share: f64,
    pub final_share: f64,
    pub worst_table: String,
    pub result: PointResult,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RefinedPoint {
    pub event: usize,
    pub slew_position: f64,
    pub load_position: f64,
    pub result: PointResult,
}

/// Probes of one timing group and the grid points they added.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct GroupRefinement {
    pub output: String,
    pub pin: String,
    pub sense: String,
    pub probes: Vec<ProbeRun>,
    pub added_slews: Vec<f64>,
    pub added_loads: Vec<f64>,
    pub points: Vec<RefinedPoint>,
    pub transients: usize,
}

impl GroupRefinement {
    /// The probe with the largest error against the final tables.
    pub fn worst_final(&self) -> Option<&ProbeRun> {
        self.probes.iter().max_by(|a, b| a.final_share.total_cmp(&b.final_share))
    }
}

/// One delay or transition value of a timing group at a fractional grid position.
struct Sample<'a> {
    event: usize,
    slew_position: f64,
    load_position: f64,
    edge: &'a measure::Edge,
}

/// Timing samples of a group's output from its events' grid points and the refined points.
fn group_samples<'a>(group: &logic::TimingGroup, events: &'a [EventRun], refined: &'a [RefinedPoint]) -> Vec<Sample<'a>> {
    let mut samples = Vec::new();
    for &event in &group.events {
        for point in &events[event].points {
            for edge in point.toggles.iter().flat_map(|t| &t.edges).filter(|e| e.output == group.output) {
                samples.push(Sample { event, slew_position: point.slew_index as f64, load_position: point.load_index as f64, edge });
            }
        }
    }
    for point in refined {
        for edge in point.result.toggles.iter().flat_map(|t| &t.edges).filter(|e| e.output == group.output) {
            samples.push(Sample { event: point.event, slew_position: point.slew_position, load_position: point.load_position, edge });
        }
    }
    samples
}

/// Delay and transition tables of a timing group on the grid positions given, holding the
/// largest value over the group's events, in library units.
fn group_tables(
    setup: &Setup,
    grid: &Grid,
    slew_positions: &[f64],
    load_positions: &[f64],
    samples: &[Sample],
) -> Result<[Table; 4]> {
    let time_scale = setup.header.time_scale()?;
    let axis = |values: &[f64], positions: &[f64]| -> Result<Vec<f64>> {
        positions.iter().map(|p| plan::axis_value(values, *p)).collect()
    };
    let empty = Table {
        slews: axis(&grid.slews, slew_positions)?,
        loads: axis(&grid.loads, load_positions)?,
        values: vec![vec![f64::NAN; load_positions.len()]; slew_positions.len()],
    };
    let mut tables = [empty.clone(), empty.clone(), empty.clone(), empty];
    for sample in samples {
        let (Some(i), Some(j)) = (
            slew_positions.iter().position(|p| *p == sample.slew_position),
            load_positions.iter().position(|p| *p == sample.load_position),
        ) else {
            continue;
        };
        let (delay, transition) = if sample.edge.rising { (0, 2) } else { (1, 3) };
        largest(&mut tables[delay], i, j, sample.edge.delay / time_scale)?;
        largest(&mut tables[transition], i, j, sample.edge.slew / time_scale)?;
    }
    for table in &tables {
        table.check()?;
    }
    Ok(tables)
}

fn positions(count: usize, added: &[f64]) -> Vec<f64> {
    let kit: Vec<f64> = (0..count).map(|i| i as f64).collect();
    refine::merged(&kit, added)
}

/// The axis positions next to `position`: itself where it is a node, else its two neighbours.
fn neighbours(axis: &[f64], position: f64) -> Vec<f64> {
    if axis.contains(&position) {
        return vec![position];
    }
    let below = axis.iter().copied().filter(|p| *p < position).fold(f64::NEG_INFINITY, f64::max);
    let above = axis.iter().copied().filter(|p| *p > position).fold(f64::INFINITY, f64::min);
    vec![below, above]
}

/// Worst error of a probe's edges on `output` against the group's tables, as a share of the
/// timing bound, and the table that gives it.
fn probe_share(tables: &[Table; 4], result: &PointResult, output: &str, slew: f64, load: f64, time_scale: f64) -> Result<(f64, String)> {
    let [cell_rise, cell_fall, rise_transition, fall_transition] = tables;
    let mut worst = (0.0, String::new());
    let mut seen = false;
    for edge in result.toggles.iter().flat_map(|t| &t.edges).filter(|e| e.output == output) {
        let pairs = if edge.rising {
            [(cell_rise, edge.delay, "cell_rise"), (rise_transition, edge.slew, "rise_transition")]
        } else {
            [(cell_fall, edge.delay, "cell_fall"), (fall_transition, edge.slew, "fall_transition")]
        };
        for (table, value, name) in pairs {
            let written = crate::interpolate::lookup(&table.slews, &table.loads, &table.values, slew, load)? * time_scale;
            let share = (written - value).abs() / refine::bound(value);
            if !share.is_finite() {
                bail!("{name} at the probe gives no finite error");
            }
            if !seen || share > worst.0 {
                worst = (share, name.to_string());
            }
            seen = true;
        }
    }
    if !seen {
        bail!("the probe switched no edge of {output}");
    }
    Ok(worst)
}

/// Runs the probes of one timing group, each by the group's event that is slowest at the
/// probe's interval corners. A probe past the trigger adds its midpoints, worst first, and
/// every event of the group is run on the added rows and columns; the probes of the new
/// intervals then make a second round. Every probe is judged again on the final tables.
pub fn refine_group(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    stages: &CellStages,
    logic_run: &LogicRun,
    group: &logic::TimingGroup,
    events: &[EventRun],
) -> Result<GroupRefinement> {
    let time_scale = setup.header.time_scale()?;
    let grid = &cell.arc(&group.output, &group.pin)?.timing;
    let mut slew_positions = positions(grid.slews.len(), &[]);
    let mut load_positions = positions(grid.loads.len(), &[]);
    let mut added_slews: Vec<f64> = Vec::new();
    let mut added_loads: Vec<f64> = Vec::new();
    let mut points: Vec<RefinedPoint> = Vec::new();
    let mut probe_runs: Vec<ProbeRun> = Vec::new();
    let mut transients = 0;

    for round in 1..=refine::ROUNDS {
        let tables = {
            let samples = group_samples(group, events, &points);
            group_tables(setup, grid, &slew_positions, &load_positions, &samples)?
        };

        // probes not run in an earlier round
        let mut misses = Vec::new();
        for probe in refine::probes(&slew_positions, &load_positions)? {
            if probe_runs.iter().any(|r| r.slew_position == probe.slew_position && r.load_position == probe.load_position) {
                continue;
            }
            let slews_near = neighbours(&slew_positions, probe.slew_position);
            let loads_near = neighbours(&load_positions, probe.load_position);
            let samples = group_samples(group, events, &points);
            let at_corners: Vec<&Sample> = samples
                .iter()
                .filter(|s| slews_near.contains(&s.slew_position) && loads_near.contains(&s.load_position))
                .collect();
            let slowest = |event: usize| at_corners.iter().filter(|s| s.event == event).map(|s| s.edge.delay).fold(0.0, f64::max);
            let event_index = *group
                .events
                .iter()
                .max_by(|a, b| slowest(**a).total_cmp(&slowest(**b)))
                .context("timing group has no events")?;
            let event = &logic_run.logic.events[event_index];
            let bench = EventBench::new(setup, cell, logic_run, event, &stages.nodes)?;
            let slew = plan::axis_value(&grid.slews, probe.slew_position)? * time_scale;
            let loads = loads_at_position(setup, cell, event, probe.load_position)?;
            let expected = at_corners.iter().filter(|s| s.event == event_index).map(|s| s.edge.slew).fold(slew, f64::max);
            let indices = (probe.slew_position.floor() as usize, probe.load_position.floor() as usize);
            let label = format!("probe ({}, {})", probe.slew_position, probe.load_position);
            let (result, spent) = bench.run_point(session, slew, &loads, expected, indices, &label)?;
            transients += spent;

            let load_lib = plan::axis_value(&grid.loads, probe.load_position)?;
            let (share, worst_table) = probe_share(&tables, &result, &group.output, slew / time_scale, load_lib, time_scale)
                .with_context(|| label.clone())?;
            misses.push((refine::Probe { slew_position: probe.slew_position, load_position: probe.load_position }, share));
            probe_runs.push(ProbeRun {
                slew_position: probe.slew_position,
                load_position: probe.load_position,
                round,
                event: event_index,
                share,
                final_share: share,
                worst_table,
                result,
            });
        }
        let room = (
            (grid.slews.len() - 1).saturating_sub(added_slews.len()),
            (grid.loads.len() - 1).saturating_sub(added_loads.len()),
        );
        let (new_slews, new_loads) = refine::additions(&misses, &slew_positions, &load_positions, room)?;
        if new_slews.is_empty() && new_loads.is_empty() {
            break;
        }
        slew_positions = refine::merged(&slew_positions, &new_slews);
        load_positions = refine::merged(&load_positions, &new_loads);

        // new rows and columns, every event of the group
        for &event_index in &group.events {
            let event = &logic_run.logic.events[event_index];
            let bench = EventBench::new(setup, cell, logic_run, event, &stages.nodes)?;
            let mut previous: Option<PointResult> = None;
            for &slew_position in &slew_positions {
                for &load_position in &load_positions {
                    if !new_slews.contains(&slew_position) && !new_loads.contains(&load_position) {
                        continue;
                    }
                    let slew = plan::axis_value(&grid.slews, slew_position)? * time_scale;
                    let loads = loads_at_position(setup, cell, event, load_position)?;
                    let expected = expected_slew(slew, &loads, previous.as_ref());
                    let indices = (slew_position.floor() as usize, load_position.floor() as usize);
                    let label = format!("refinement ({slew_position}, {load_position})");
                    let (result, spent) = bench.run_point(session, slew, &loads, expected, indices, &label)?;
                    transients += spent;
                    previous = Some(result.clone());
                    points.push(RefinedPoint { event: event_index, slew_position, load_position, result });
                }
            }
        }
        added_slews.extend(new_slews);
        added_loads.extend(new_loads);
    }

    // every probe against the final tables
    let samples = group_samples(group, events, &points);
    let tables = group_tables(setup, grid, &slew_positions, &load_positions, &samples)?;
    for probe in &mut probe_runs {
        let slew = probe.result.slew / time_scale;
        let load = plan::axis_value(&grid.loads, probe.load_position)?;
        let (share, table) = probe_share(&tables, &probe.result, &group.output, slew, load, time_scale)?;
        probe.final_share = share;
        probe.worst_table = table;
    }
    added_slews.sort_by(f64::total_cmp);
    added_loads.sort_by(f64::total_cmp);

    Ok(GroupRefinement {
        output: group.output.clone(),
        pin: group.pin.clone(),
        sense: group.sense.liberty().to_string(),
        probes: probe_runs,
        added_slews,
        added_loads,
        points,
        transients,
    })
}

// ----------------------------------------------------------------------------
// Tables
// ----------------------------------------------------------------------------


/// Keeps the largest value at a point. An empty point holds NaN until its first value.
fn largest(table: &mut Table, i: usize, j: usize, value: f64) -> Result<()> {
    if !value.is_finite() {
        bail!("value {value} at slew index {i}, load index {j} is not finite");
    }
    let cell = table
        .values
        .get_mut(i)
        .and_then(|row| row.get_mut(j))
        .with_context(|| format!("slew index {i}, load index {j} lies outside the table"))?;
    if cell.is_nan() || value > *cell {
        *cell = value;
    }
    Ok(())
}

/// Index of the power grid of an arc; it must match the sweep's grid.
fn power_grid(cell: &CellKit, output: &str, related: &str, sweep: &Grid) -> Result<Grid> {
    let arc = cell.arc(output, related)?;
    let Some(power) = &arc.power else {
        return Ok(sweep.clone());
    };
    let close = |a: &[f64], b: &[f64]| {
        a.len() == b.len() && a.iter().zip(b).all(|(x, y)| (x - y).abs() <= 1e-5 * x.abs().max(y.abs()))
    };
    if !close(&power.slews, &sweep.slews) || !close(&power.loads, &sweep.loads) {
        bail!("{} power grid of {output} from {related} differs from its timing grid", cell.name);
    }
    Ok(power.clone())
}

// ----------------------------------------------------------------------------
// Surrogate fits
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ToggleSurrogate {
    pub input_rising: bool,
    pub k_start: f64,
    pub surrogate: Surrogate,
    /// Worst error at the nine fit points as a share of the bound
    pub fit_share: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EventSurrogate {
    pub pin: String,
    pub when: String,
    pub toggles: Vec<ToggleSurrogate>,
}

/// Fits both toggles of an event to its nine fit points. k starts from the crowbar law
/// of the stages that the input ramp drives.
pub fn fit_event(levels: &Levels, run: &EventRun, pairs: &EventPairs) -> Result<EventSurrogate> {
    let mut toggles = Vec::new();
    for (toggle, split) in pairs.toggles.iter().enumerate() {
        let mut points = Vec::new();
        for point in run.points.iter().filter(|p| plan::GridPoint { slew_index: p.slew_index, load_index: p.load_index }.is_fit_point()) {
            let values = &point.toggles[toggle];
            points.push(FitPoint {
                ramp: point.slew / levels.ramp_share,
                load: point.loads.iter().map(|l| l.1).fold(0.0, f64::max),
                energy: values.internal_energy,
                output_slew: values.edges.iter().map(|e| e.slew).fold(0.0, f64::max),
            });
        }
        let k_start: f64 = split
            .laws
            .iter()
            .filter_map(|law| match law {
                LawSetting::Law(law) => Some(crowbar_energy_of_pair(law.beta_n, law.threshold_n, law.beta_p, law.threshold_p, levels.vdd, 1.0)),
                _ => None,
            })
            .sum();
        if !(k_start > 0.0) {
            bail!("no stage driven by the input ramp gives a crowbar law to start k from");
        }
        let surrogate = fit(&points, k_start)?;
        let mut fit_share: f64 = 0.0;
        for point in &points {
            let error = (surrogate.energy(point.ramp, point.load)? - point.energy).abs();
            fit_share = fit_share.max(error / measure::energy_bound(point.energy));
        }
        toggles.push(ToggleSurrogate { input_rising: toggle == 0, k_start, surrogate, fit_share });
    }
    Ok(EventSurrogate { pin: run.pin.clone(), when: run.when.clone(), toggles })
}

pub fn build_model(
    setup: &Setup,
    cell: &CellKit,
    logic_run: &LogicRun,
    events: &[EventRun],
    surrogates: &[EventSurrogate],
    refinements: &[GroupRefinement],
    models: &[EventModel],
) -> Result<CellModel> {
    let time_scale = setup.header.time_scale()?;
    let cap_scale = setup.header.cap_scale()?;
    let energy_scale = cap_scale * 1.0;
    let logic = &logic_run.logic;

    let mut outputs = Vec::new();
    for output_logic in &logic.outputs {
        let name = &output_logic.name;

        // timing groups, on the grid that their probes refined
        let mut timing = Vec::new();
        for group in logic.timing_groups.iter().filter(|g| g.output == *name) {
            let grid = &cell.arc(name, &group.pin)?.timing;
            let refinement = refinements
                .iter()
                .find(|r| r.output == group.output && r.pin == group.pin && r.sense == group.sense.liberty());
            let (added_slews, added_loads) = match refinement {
                Some(r) => (r.added_slews.clone(), r.added_loads.clone()),
                None => (Vec::new(), Vec::new()),
            };
            let refined = refinement.map(|r| r.points.as_slice()).unwrap_or(&[]);
            let samples = group_samples(group, events, refined);
            let [cell_rise, cell_fall, rise_transition, fall_transition] = group_tables(
                setup,
                grid,
                &positions(grid.slews.len(), &added_slews),
                &positions(grid.loads.len(), &added_loads),
                &samples,
            )
            .with_context(|| format!("{} timing {} to {name}", cell.name, group.pin))?;
            timing.push(TimingArc {
                related: group.pin.clone(),
                sense: group.sense.liberty().to_string(),
                cell_rise,
                cell_fall,
                rise_transition,
                fall_transition,
            });
        }

        // internal power, one group per event and output, from the surrogate
        let mut power = Vec::new();
        for (index, event) in logic.events.iter().enumerate() {
            let Some(sense) = event.outputs.iter().find(|(o, _)| o == name).map(|(_, sense)| *sense) else {
                continue;
            };
            if event.outputs.len() != 1 {
                bail!("{} event on {} switches {} outputs; surrogate tables of such toggles are not built", cell.name, event.pin, event.outputs.len());
            }
            let sweep_grid = &cell.arc(name, &event.pin)?.timing;
            let grid = power_grid(cell, name, &event.pin, sweep_grid)?;
            let context = || format!("{} power {} to {name}", cell.name, event.pin);
            let model = models.get(index).with_context(|| format!("{}: no stage model of event {index}", context()))?;
            let form = form_of(FORMS, &model.study.class).with_context(context)?;
            let mut rise_power = None;
            let mut fall_power = None;
            for (toggle, fitted) in surrogates[index].toggles.iter().enumerate() {
                let value = |slew: f64, load: f64| -> Result<f64> {
                    let energy = if form == STAGE_MODEL {
                        model.energy(setup, toggle, slew * time_scale, load * cap_scale)?
                    } else if form == CROWBAR_COUPLING {
                        fitted.surrogate.energy(slew * time_scale / setup.levels.ramp_share, load * cap_scale)?
                    } else {
                        bail!("form {form} is not built");
                    };
                    Ok(energy / energy_scale)
                };
                let bound = |value: f64| measure::energy_bound(value * energy_scale) / energy_scale;
                let (slews, loads) = tables::refine(&grid.slews, &grid.loads, &value, &bound).with_context(context)?;
                let values = tables::fill(&slews, &loads, &value).with_context(context)?;
                let table = Table { slews, loads, values };
                table.check().with_context(context)?;
                if measure::output_rises(sense, toggle) {
                    rise_power = Some(table);
                } else {
                    fall_power = Some(table);
                }
            }
            let (Some(rise_power), Some(fall_power)) = (rise_power, fall_power) else {
                bail!("{}: the two toggles do not give one rising and one falling output", context());
            };
            power.push(PowerGroup { related: event.pin.clone(), when: event.when.clone(), rise_power, fall_power });
        }

        let max_capacitance = cell
            .arcs
            .iter()
            .filter(|a| a.output == *name)
            .flat_map(|a| a.timing.loads.last().copied())
            .fold(0.0, f64::max);
        outputs.push(OutputPin {
            name: name.clone(),
            function: output_logic.function.clone(),
            three_state: output_logic.three_state.clone(),
            capacitance: None,
            max_capacitance,
            timing,
            power,
        });
    }

    // input capacitance at the middle of the grid, averaged over the pin's events
    let mut inputs = Vec::new();
    for pin in &logic.inputs {
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        let mut max_transition: f64 = 0.0;
        for event in events.iter().filter(|e| e.pin == *pin) {
            let slews = event.points.iter().map(|p| p.slew_index).max().unwrap_or(0) + 1;
            let loads = event.points.iter().map(|p| p.load_index).max().unwrap_or(0) + 1;
            let middle = event
                .points
                .iter()
                .find(|p| p.slew_index == slews / 2 && p.load_index == loads / 2)
                .with_context(|| format!("{} event on {pin} has no middle point", cell.name))?;
            rise.push(middle.toggles[0].input_capacitance);
            fall.push(middle.toggles[1].input_capacitance);
            let last = event.points.iter().map(|p| p.slew).fold(0.0, f64::max);
            max_transition = max_transition.max(last / time_scale);
        }
        if rise.is_empty() {
            bail!("{} input {pin} switches no output", cell.name);
        }
        let mean = |v: &[f64]| v.iter().sum::<f64>() / v.len() as f64 / cap_scale;
        inputs.push(InputPin {
            name: pin.clone(),
            rise_capacitance: mean(&rise),
            fall_capacitance: mean(&fall),
            max_transition,
        });
    }

    Ok(CellModel { name: cell.name.clone(), area: cell.area, inputs, outputs })
}

// ----------------------------------------------------------------------------
// One cell
// ----------------------------------------------------------------------------

/// Event testbench of a cell at the setup's corner, on the split copy of its stages.
pub fn event_bench(setup: &Setup, cell: &CellKit, stages: &CellStages) -> Result<String> {
    deck::event_bench(&BenchSpec {
        kit: &setup.kit,
        cell,
        inputs: &cell.input_pins,
        outputs: &cell.output_pins,
        vdd: setup.levels.vdd,
        temperature: setup.header.nom_temperature,
        stages: &stages.stages,
    })
}

pub fn characterize(setup: &Setup, short_name: &str) -> Result<CellRun> {
    let cell = setup.kit.cell(short_name)?;
    let run_dir = setup.run_dir(short_name);
    std::fs::create_dir_all(&run_dir).with_context(|| format!("cannot create {}", run_dir.display()))?;

    let stages = cell_stages(&cell)?;
    let bench = event_bench(setup, &cell, &stages)?;
    let mut session = Simulator::new(&setup.ngspice, &run_dir, "event_tran.sp", &bench, &setup.raw_file(short_name))?;
    let logic_run = run_logic(&mut session, setup, &cell)?;
    let mut events = Vec::new();
    for event in &logic_run.logic.events {
        let run = sweep_event(&mut session, setup, &cell, &stages, &logic_run, event)?;
        let when = logic::when_label(&event.when);
        eprintln!("ebbwatt: {short_name} event {} when {when}, {} transients", event.pin, run.transients);
        events.push(run);
    }
    let mut refinements = Vec::new();
    for group in &logic_run.logic.timing_groups {
        let refinement = refine_group(&mut session, setup, &cell, &stages, &logic_run, group, &events)
            .with_context(|| format!("timing probes of {} {} to {}", cell.name, group.pin, group.output))?;
        let worst = refinement.probes.iter().map(|p| p.share).fold(0.0, f64::max);
        eprintln!(
            "ebbwatt: {short_name} timing {} to {} {}, {} probes, worst {worst:.2} of the bound, {} slews and {} loads added, {} transients",
            group.pin,
            group.output,
            group.sense.liberty(),
            refinement.probes.len(),
            refinement.added_slews.len(),
            refinement.added_loads.len(),
            refinement.transients
        );
        refinements.push(refinement);
    }

    let (simulated, reused) = (session.simulated, session.reused);
    session.finish()?;

    // The stage model's DC tables run in a process of their own, always in event order
    // and never from the cache, so each table is the same whether or not the transients
    // above came from the cache: a DC solution starts from the state the process left.
    let mut table_session = Simulator::new(
        &setup.ngspice,
        &run_dir.join("tables"),
        "event_tran.sp",
        &bench,
        &setup.build.join("raw").join(&setup.kit.corner).join(format!("{short_name}.tables.json")),
    )?;
    let mut models = Vec::new();
    for (event, run) in logic_run.logic.events.iter().zip(&events) {
        let when = logic::when_label(&event.when);
        let model = stage_study::study_event(&mut table_session, setup, &cell, &stages, &logic_run, event, run)
            .with_context(|| format!("stage model of {} event {} when {when}", cell.name, event.pin))?;
        match &model.study.failure {
            None => eprintln!(
                "ebbwatt: {short_name} stage table of event {} when {when}, {} DC points, class {}, worst {:.2} of the bound at the eight fit points",
                event.pin, model.study.dc_points, model.study.class, model.study.fit_share.unwrap_or(f64::NAN)
            ),
            Some(failure) => eprintln!(
                "ebbwatt: {short_name} stage table of event {} when {when}, class {}, not fitted: {failure}",
                event.pin, model.study.class
            ),
        }
        models.push(model);
    }
    table_session.finish()?;

    // device sweeps and the meter-pair split
    let sizes = devices::distinct_sizes(&stages.circuit.devices);
    let device_deck =
        devices::device_bench(&setup.kit, &cell.name, &sizes, setup.levels.vdd, setup.header.nom_temperature)?;
    let mut device_session = Simulator::new(
        &setup.ngspice,
        &run_dir.join("devices"),
        "device_dc.sp",
        &device_deck,
        &setup.device_raw_file(short_name),
    )?;
    let device_parameters = devices::run_devices(&mut device_session, &sizes, setup.levels.vdd)
        .with_context(|| format!("device sweeps of {}", cell.name))?;
    device_session.finish()?;
    eprintln!("ebbwatt: {short_name} device sweeps, {} sizes", sizes.len());
    let circuit = pairs::CellCircuit { circuit: &stages.circuit, stages: &stages.stages, devices: &device_parameters };
    let mut split = Vec::new();
    for (event, run) in logic_run.logic.events.iter().zip(&events) {
        let parts = pairs::split_event(&setup.levels, &circuit, event, &run.points)
            .with_context(|| format!("meter pairs of {} event {} {}", cell.name, event.pin, event.when))?;
        split.push(parts);
    }

    let mut surrogates = Vec::new();
    for (run, parts) in events.iter().zip(&split) {
        let fitted = fit_event(&setup.levels, run, parts)
            .with_context(|| format!("surrogate of {} event {} {}", cell.name, run.pin, run.when))?;
        surrogates.push(fitted);
    }
    let model = build_model(setup, &cell, &logic_run, &events, &surrogates, &refinements, &models)?;
    let run = CellRun {
        cell: cell.name.clone(),
        corner: setup.kit.corner.clone(),
        operating_points: logic_run.operating_points,
        simulated_blocks: simulated,
        reused_blocks: reused,
        events,
        devices: device_parameters,
        pairs: split,
        surrogates,
        refinements,
        studies: models.into_iter().map(|m| m.study).collect(),
        model,
    };
    let file = setup.cell_file(short_name);
    std::fs::create_dir_all(file.parent().expect("cell file has a folder"))?;
    std::fs::write(&file, serde_json::to_string_pretty(&run)?)
        .with_context(|| format!("cannot write {}", file.display()))?;
    Ok(run)
}

pub fn load_run(setup: &Setup, short_name: &str) -> Result<CellRun> {
    let file = setup.cell_file(short_name);
    let text = std::fs::read_to_string(&file)
        .with_context(|| format!("no characterisation of {short_name}: cannot read {}", file.display()))?;
    serde_json::from_str(&text).with_context(|| format!("cannot read {}", file.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::ArcGrids;

    fn empty_table(grid: &Grid) -> Table {
        Table {
            slews: grid.slews.clone(),
            loads: grid.loads.clone(),
            values: vec![vec![f64::NAN; grid.loads.len()]; grid.slews.len()],
        }
    }

    fn grid() -> Grid {
        Grid { slews: vec![0.01, 0.1], loads: vec![0.001, 0.01, 0.1] }
    }

    #[test]
    fn largest_keeps_the_larger_in_both_orders() {
        for (first, second) in [(0.2, 0.3), (0.3, 0.2)] {
            let mut table = empty_table(&grid());
            largest(&mut table, 1, 2, first).unwrap();
            largest(&mut table, 1, 2, second).unwrap();
            assert_eq!(table.values[1][2], 0.3);
        }
    }

    #[test]
    fn largest_refuses_a_value_that_is_not_finite() {
        let mut table = empty_table(&grid());
        largest(&mut table, 0, 0, 0.2).unwrap();
        assert!(largest(&mut table, 0, 0, f64::NAN).is_err());
        assert!(largest(&mut table, 0, 0, f64::INFINITY).is_err());
        assert_eq!(table.values[0][0], 0.2);
        assert!(largest(&mut table, 2, 0, 0.2).is_err());
    }

    #[test]
    fn a_point_no_event_filled_fails_the_table() {
        let mut table = empty_table(&grid());
        for i in 0..2 {
            for j in 0..3 {
                if (i, j) != (1, 1) {
                    largest(&mut table, i, j, 0.1).unwrap();
                }
            }
        }
        assert!(table.check().is_err());
        largest(&mut table, 1, 1, 0.1).unwrap();
        assert!(table.check().is_ok());
    }

    fn two_output_cell() -> CellKit {
        let arc = |output: &str, related: &str, loads: Vec<f64>| ArcGrids {
            output: output.into(),
            related: related.into(),
            timing: Grid { slews: vec![0.01, 0.1], loads },
            power: None,
        };
        CellKit {
            name: "sky130_fd_sc_hd__fa_1".into(),
            area: 0.0,
            ports: vec![],
            input_pins: vec!["A".into(), "B".into()],
            output_pins: vec!["COUT".into(), "SUM".into()],
            arcs: vec![arc("COUT", "A", vec![0.001, 0.01, 0.1]), arc("SUM", "A", vec![0.002, 0.02]), arc("SUM", "B", vec![0.003])],
            subcircuit: String::new(),
        }
    }

    #[test]
    fn load_comes_from_the_arc_of_the_event_pin() {
        let cell = two_output_cell();
        assert_eq!(load_of(&cell, "SUM", "A", 1).unwrap(), 0.02);
        assert_eq!(load_of(&cell, "COUT", "A", 2).unwrap(), 0.1);
    }

    #[test]
    fn load_index_past_the_grid_names_cell_output_and_index() {
        let error = format!("{:#}", load_of(&two_output_cell(), "SUM", "A", 2).unwrap_err());
        for word in ["fa_1", "SUM", "index 2"] {
            assert!(error.contains(word), "{error}");
        }
    }

    #[test]
    fn missing_arc_names_cell_output_and_index() {
        let error = format!("{:#}", load_of(&two_output_cell(), "COUT", "B", 0).unwrap_err());
        for word in ["fa_1", "COUT", "from B", "index 0"] {
            assert!(error.contains(word), "{error}");
        }
    }
}
