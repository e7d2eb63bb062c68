// ============================================================================
// simulation/event_bench.rs : event testbench, its points and the fit runs
// ============================================================================

use crate::kit::files::CellKit;
use crate::kit::grids::Grid;
use crate::simulation::deck::{self, BenchSpec};
use crate::simulation::logic;
use crate::simulation::logic_run::LogicRun;
use crate::simulation::measure::{self, Drive, PointResult, PointSpec, SupplyCurrents, ThreeStateRun, Window};
use crate::simulation::netlist::{self, Stage, Subcircuit};
use crate::simulation::ngspice::Simulator;
use crate::simulation::plan;
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// A point whose supply current has not settled is run again with twice the
// settling time, at most this many times.
pub const SETTLE_RETRIES: usize = 3;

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

// ----------------------------------------------------------------------------
// Fit runs
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct EventRun {
    pub pin: String,
    pub when: String,
    pub outputs: Vec<(String, String)>,
    pub transients: usize,
    pub points: Vec<PointResult>,
}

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
    /// A three-state event's output level and supply currents once enabled, under the hold
    pub held: Option<(f64, SupplyCurrents)>,
}

/// First settling times of a three-state point's runs: enabling, disabling with the pull
/// and disabling without it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Settles {
    pub enable: f64,
    pub pulled: f64,
    pub released: f64,
}

/// What a timing point needs to size its runs: the output and kind of the table it serves,
/// the expected output slew, and for a switching event the expected span of the output's
/// edge (see `measure::edge_span`) with the input rising and falling, where one is known.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TimingGuide<'a> {
    pub output: &'a str,
    pub drive: Drive,
    pub expected_slew: f64,
    pub spans: [Option<f64>; 2],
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
        for three_state in &cell.three_state {
            if !logic_run.own_capacitance.iter().any(|(output, _)| *output == three_state.output) {
                bail!("{} output {}: its capacitance with the driver off is not measured", cell.name, three_state.output);
            }
        }
        let held = match event.three_state {
            None => None,
            Some(mode) => {
                let mut assignment = event.side.clone();
                assignment.push((event.pin.clone(), mode.rise_enables));
                let state = logic_run.held_state(logic::vector_of(inputs, &assignment)?, &event.outputs[0].0)?;
                Some((state.level, state.currents))
            }
        };
        Ok(EventBench { setup, cell, logic_run, event, stage_nodes, steady: [after[0], after[1]], held })
    }

    fn spec<'s>(&'s self, slew: f64, loads: &'s [(String, f64)], window: Window) -> PointSpec<'s> {
        PointSpec {
            event: self.event,
            inputs: &self.logic_run.table.inputs,
            outputs: &self.logic_run.table.outputs,
            slew,
            loads,
            window,
            stage_nodes: self.stage_nodes,
            own: &self.logic_run.own_capacitance,
        }
    }

    /// Runs one point, doubling the settling time after a rejected window. Returns the
    /// point and the transients it took. A three-state point takes three transients.
    pub fn run_point(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        expected_slew: f64,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let settle = measure::settle_time(expected_slew);
        if self.event.three_state.is_some() {
            let settles = Settles { enable: settle, pulled: self.release_settle(loads)?, released: settle };
            return self.run_three_state_point(session, slew, loads, settles, indices, label);
        }
        self.run_point_settling(session, slew, loads, settle, indices, label)
    }

    /// Runs a point again in the first windows that `point` ran in.
    pub fn run_like(&self, session: &mut Simulator, point: &PointResult, label: &str) -> Result<(PointResult, usize)> {
        let settle = |window: &Window| window.t3 - window.t2;
        let indices = (point.slew_index, point.load_index);
        if self.event.three_state.is_some() {
            let [pulled, released] = point.release_windows.as_slice() else {
                bail!("{} event {} {}: the {label} holds no windows of its disabling runs", self.cell.name, self.event.pin, self.event.when);
            };
            let settles = Settles { enable: settle(&point.window), pulled: settle(pulled), released: settle(released) };
            return self.run_three_state_point(session, point.slew, &point.loads, settles, indices, label);
        }
        let [edge_window] = point.edge_windows.as_slice() else {
            bail!("{} event {} {}: the {label} holds no window of its edge run", self.cell.name, self.event.pin, self.event.when);
        };
        let (energy_point, energy_spent) = self.run_energy_point(session, point.slew, &point.loads, settle(&point.window), indices, label)?;
        let (settled, edge_spent) = self.with_settled_edges(session, energy_point, Some(settle(edge_window)), label)?;
        Ok((settled, energy_spent + edge_spent))
    }

    /// Runs only what a timing table of `guide.drive` reads: an edge run from the DC state
    /// for each direction of a switching event's input, measuring `guide.output` alone, or
    /// the enabling run, or the disabling run with the pull. The toggle of a three-state run
    /// alone keeps that run's energies, and no energy table reads them.
    pub fn run_timing_point(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        guide: &TimingGuide,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let (drive, expected_slew) = (guide.drive, guide.expected_slew);
        let run = match (self.event.three_state, drive) {
            (None, Drive::Switches) => {
                let mut toggles = Vec::new();
                let mut windows = Vec::new();
                let mut transients = 0;
                for (toggle, input_rising) in [true, false].into_iter().enumerate() {
                    let settle = guide.spans[toggle].map_or_else(|| measure::settle_time(expected_slew), measure::edge_settle);
                    let (edges, window, spent) = self.run_edge(session, slew, loads, input_rising, Some(guide.output), settle, label)?;
                    toggles.push(edges);
                    windows.push(window);
                    transients += spent;
                }
                let result = PointResult {
                    slew_index: indices.0,
                    load_index: indices.1,
                    slew,
                    loads: loads.to_vec(),
                    window: windows[0],
                    toggles,
                    release_windows: Vec::new(),
                    edge_windows: vec![windows[1]],
                };
                return Ok((result, transients));
            }
            (Some(_), Drive::Enables) => ThreeStateRun::Enable,
            (Some(_), Drive::Disables) => ThreeStateRun::Pulled,
            _ => bail!("{} event {} {} has no toggle that a {drive:?} table reads", self.cell.name, self.event.pin, self.event.when),
        };
        let settle = if run == ThreeStateRun::Pulled { self.release_settle(loads)? } else { measure::settle_time(expected_slew) };
        let (toggle, window, transients) = self.run_three_state(session, slew, loads, run, settle, label)?;
        let result = PointResult {
            slew_index: indices.0,
            load_index: indices.1,
            slew,
            loads: loads.to_vec(),
            window,
            toggles: vec![toggle],
            release_windows: Vec::new(),
            edge_windows: Vec::new(),
        };
        Ok((result, transients))
    }

    /// Settling time of the disable bench at the largest of `loads`.
    fn release_settle(&self, loads: &[(String, f64)]) -> Result<f64> {
        let output = &self.event.outputs[0].0;
        Ok(measure::release_settle(measure::load_in(loads, output)?))
    }

    /// Runs one point with a given first settling time, as `run_point` does: the energy run
    /// of both toggles, and then the falling input's edge run from the DC state.
    pub fn run_point_settling(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        settle: f64,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let (energy_point, energy_spent) = self.run_energy_point(session, slew, loads, settle, indices, label)?;
        let (settled, edge_spent) = self.with_settled_edges(session, energy_point, None, label)?;
        Ok((settled, energy_spent + edge_spent))
    }

    /// The falling toggle of an energy run follows the rising one, whose charge its internal
    /// nodes still hold, so its edges are taken again from the DC state of the high input.
    /// The energy run's edges stay in `run_edges`. The window follows them unless `settle`
    /// gives it.
    fn with_settled_edges(
        &self,
        session: &mut Simulator,
        mut point: PointResult,
        settle: Option<f64>,
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let followed = point.toggles.get(1).with_context(|| format!("{} event {} at {label} has no falling toggle", self.cell.name, self.event.pin))?;
        let settle = settle.unwrap_or_else(|| measure::edge_settle(measure::edge_span(&followed.edges)));
        let (settled, window, spent) = self.run_edge(session, point.slew, &point.loads, false, None, settle, label)?;
        let same = |a: &[measure::Edge], b: &[measure::Edge]| {
            a.len() == b.len() && a.iter().zip(b).all(|(x, y)| x.output == y.output && x.rising == y.rising)
        };
        if !same(&followed.edges, &settled.edges) {
            bail!(
                "{} event {} {} at {label}: the edge run from the DC state switches other edges than the energy run",
                self.cell.name, self.event.pin, self.event.when
            );
        }
        let toggle = &mut point.toggles[1];
        toggle.run_edges = std::mem::replace(&mut toggle.edges, settled.edges);
        point.edge_windows = vec![window];
        Ok((point, spent))
    }

    /// One edge run from the DC state, doubling the settling time after an output ends short
    /// of its rail. Returns the toggle's edges, the window it passed in and the transients.
    #[allow(clippy::too_many_arguments)]
    fn run_edge(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        input_rising: bool,
        only: Option<&str>,
        settle: f64,
        label: &str,
    ) -> Result<(measure::Toggle, Window, usize)> {
        let levels = &self.setup.levels;
        let direction = if input_rising { "rising" } else { "falling" };
        let ((toggle, window), transients) = self.with_retries(settle, &format!("at {label}, {direction} input from DC"), |settle| {
            let window = Window::edge(levels, slew, settle);
            let spec = self.spec(slew, loads, window);
            let answer = session.run(&measure::edge_block(levels, &spec, input_rising, only)?)?;
            Ok(measure::read_edges(levels, &spec, input_rising, only, &answer)?.map(|toggle| (toggle, window)))
        })?;
        Ok((toggle, window, transients))
    }

    /// The energy run of one point, both toggles in one transient, doubling the settling
    /// time after a rejected window.
    fn run_energy_point(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        settle: f64,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let levels = &self.setup.levels;
        self.with_retries(settle, &format!("at {label}"), |settle| {
            let spec = self.spec(slew, loads, Window::new(levels, slew, settle));
            let answer = session.run(&measure::transient_block(levels, &spec)?)?;
            measure::read_point(levels, &spec, self.steady, &answer, indices)
        })
    }

    /// Runs one kind of run from a first settling time, doubling it after each rejected
    /// window, at most SETTLE_RETRIES times. Returns what `attempt` read and the transients.
    fn with_retries<T>(
        &self,
        settle: f64,
        what: &str,
        mut attempt: impl FnMut(f64) -> Result<std::result::Result<T, measure::Rejection>>,
    ) -> Result<(T, usize)> {
        let (cell, event) = (self.cell, self.event);
        let mut settle = settle;
        let mut transients = 0;
        loop {
            let read = attempt(settle).with_context(|| format!("{} event {} {} {what}", cell.name, event.pin, event.when))?;
            transients += 1;
            match read {
                Ok(value) => return Ok((value, transients)),
                Err(rejection) => {
                    if transients > SETTLE_RETRIES {
                        bail!("{} event {} {} {what}: {rejection} after {SETTLE_RETRIES} longer windows", cell.name, event.pin, event.when);
                    }
                    settle *= 2.0;
                }
            }
        }
    }

    /// The three runs of a three-state point: enabling, disabling with the pull for its
    /// edge and disabling without it for its energy.
    pub fn run_three_state_point(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        settles: Settles,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let mode = self.event.three_state.with_context(|| format!("event on {} is not a three-state event", self.event.pin))?;
        let (enabling, enable_window, enable_spent) = self.run_three_state(session, slew, loads, ThreeStateRun::Enable, settles.enable, label)?;
        let (pulled, pulled_window, pulled_spent) = self.run_three_state(session, slew, loads, ThreeStateRun::Pulled, settles.pulled, label)?;
        let (released, released_window, released_spent) =
            self.run_three_state(session, slew, loads, ThreeStateRun::Released, settles.released, label)?;
        let disabling = measure::disabling_toggle(&pulled, &released)?;
        let toggles = if mode.rise_enables { vec![enabling, disabling] } else { vec![disabling, enabling] };
        let result = PointResult {
            slew_index: indices.0,
            load_index: indices.1,
            slew,
            loads: loads.to_vec(),
            window: enable_window,
            toggles,
            release_windows: vec![pulled_window, released_window],
            edge_windows: Vec::new(),
        };
        Ok((result, enable_spent + pulled_spent + released_spent))
    }

    /// One three-state run, doubling the settling time after a rejected window. Returns its
    /// toggle, the window it passed in and the transients it took.
    fn run_three_state(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        run: ThreeStateRun,
        settle: f64,
        label: &str,
    ) -> Result<(measure::Toggle, Window, usize)> {
        let levels = &self.setup.levels;
        let event = self.event;
        let mode = event.three_state.with_context(|| format!("event on {} is not a three-state event", event.pin))?;
        let held = self.held.with_context(|| format!("event on {} has no held state", event.pin))?;
        let input_rising = if run == ThreeStateRun::Enable { mode.rise_enables } else { !mode.rise_enables };
        let steady = self.steady[if input_rising { 0 } else { 1 }];
        let ((toggle, window), transients) = self.with_retries(settle, &format!("{run:?} at {label}"), |settle| {
            let window = Window::single(levels, slew, settle);
            let spec = self.spec(slew, loads, window);
            let answer = session.run(&measure::three_state_block(levels, &spec, run)?)?;
            Ok(measure::read_three_state(levels, &spec, run, steady, held, &answer)?.map(|toggle| (toggle, window)))
        })?;
        Ok((toggle, window, transients))
    }
}

// ----------------------------------------------------------------------------
// Capacitance of three-state outputs with the driver off
// ----------------------------------------------------------------------------

/// Rise and fall capacitance of a three-state output with its driver off, in farads, under
/// each state of the other inputs, and the state whose capacitance the library writes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct OutputCapacitance {
    pub output: String,
    pub slew: f64,
    /// `when` of the other inputs, rise and fall capacitance
    pub states: Vec<(String, f64, f64)>,
    pub written: usize,
}

impl OutputCapacitance {
    /// Mean of the written state's rise and fall capacitance.
    pub fn capacitance(&self) -> f64 {
        let (_, rise, fall) = &self.states[self.written];
        0.5 * (rise + fall)
    }
}

/// The state that the library writes: the least mean capacitance, because the bench
/// capacitor is the table's load less that capacitance and must never go below zero.
pub fn written_state(states: &[(String, f64, f64)]) -> Result<usize> {
    let mut least: Option<(usize, f64)> = None;
    for (index, (when, rise, fall)) in states.iter().enumerate() {
        let mean = 0.5 * (rise + fall);
        if !(mean > 0.0 && mean.is_finite()) {
            bail!("the capacitance under {} is {mean:e} F", logic::when_label(when));
        }
        if least.is_none_or(|(_, value)| mean < value) {
            least = Some((index, mean));
        }
    }
    least.map(|(index, _)| index).context("no state to measure the capacitance in")
}

/// Charge over swing of every three-state output, ramped through RAMP_RESISTANCE with its
/// enable pin at the disabling level and the other inputs in each of their states, at the
/// middle slew of its enable arc. Returns the capacitances and the transients spent.
pub fn measure_own_capacitance(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    logic_run: &LogicRun,
    stage_nodes: &[String],
) -> Result<(Vec<OutputCapacitance>, usize)> {
    let levels = &setup.levels;
    let inputs = &logic_run.table.inputs;
    let own: Vec<(String, f64)> = cell.three_state.iter().map(|t| (t.output.clone(), 0.0)).collect();
    let mut found = Vec::new();
    let mut transients = 0;
    for three_state in &cell.three_state {
        let grid = &cell.arc(&three_state.output, &three_state.enable)?.timing;
        let slew = grid.slews[grid.slews.len() / 2] * setup.header.time_scale()?;
        let window = Window::new(levels, slew, measure::settle_time(slew));
        let others: Vec<&String> = inputs.iter().filter(|pin| **pin != three_state.enable).collect();
        let mut states = Vec::new();
        for state in 0..1usize << others.len() {
            let side: Vec<(String, bool)> = others.iter().enumerate().map(|(bit, pin)| (pin.to_string(), state >> bit & 1 == 1)).collect();
            let when = side
                .iter()
                .map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") })
                .collect::<Vec<_>>()
                .join("&");
            let mut levels_of_inputs: Vec<(String, f64)> =
                side.iter().map(|(pin, high)| (pin.clone(), if *high { levels.vdd } else { 0.0 })).collect();
            levels_of_inputs.push((three_state.enable.clone(), if three_state.disabled_by { levels.vdd } else { 0.0 }));
            let event = logic::Event {
                pin: three_state.enable.clone(),
                side: side.clone(),
                outputs: vec![(three_state.output.clone(), logic::Sense::Positive)],
                when: when.clone(),
                three_state: None,
            };
            let loads: Vec<(String, f64)> = logic_run.table.outputs.iter().map(|o| (o.clone(), 0.0)).collect();
            let spec = PointSpec {
                event: &event,
                inputs,
                outputs: &logic_run.table.outputs,
                slew,
                loads: &loads,
                window,
                stage_nodes,
                own: &own,
            };
            let block = measure::capacitance_block(levels, &spec, &three_state.output, &levels_of_inputs)?;
            let answer = session
                .run(&block)
                .with_context(|| format!("{} capacitance of {} under {}", cell.name, three_state.output, logic::when_label(&when)))?;
            transients += 1;
            let (rise, fall) = measure::read_capacitance(levels, &answer)
                .with_context(|| format!("{} capacitance of {} under {}", cell.name, three_state.output, logic::when_label(&when)))?;
            states.push((when, rise, fall));
        }
        let written = written_state(&states).with_context(|| format!("{} output {}", cell.name, three_state.output))?;
        found.push(OutputCapacitance { output: three_state.output.clone(), slew, states, written });
    }
    Ok((found, transients))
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

/// The nine fit points of an event, slew-major so each point sizes its window from the
/// one before.
pub fn run_fit_points(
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
    for point in plan::sweep(grid.slews.len(), grid.loads.len()).into_iter().filter(|p| p.is_fit_point()) {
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
        outputs: output_senses(event),
        transients,
        points,
    })
}

/// Each output of an event with the Liberty sense in which it switches, or "three_state" for
/// an output that the event enables and disables.
pub fn output_senses(event: &logic::Event) -> Vec<(String, String)> {
    event
        .outputs
        .iter()
        .map(|(output, sense)| {
            let text = if event.three_state.is_some() { logic::THREE_STATE_KEY } else { sense.liberty() };
            (output.clone(), text.to_string())
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::grids::ArcGrids;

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
            three_state: vec![],
            arcs: vec![arc("COUT", "A", vec![0.001, 0.01, 0.1]), arc("SUM", "A", vec![0.002, 0.02]), arc("SUM", "B", vec![0.003])],
            subcircuit: String::new(),
        }
    }

    fn states(values: &[(f64, f64)]) -> Vec<(String, f64, f64)> {
        values.iter().enumerate().map(|(i, (rise, fall))| (format!("s{i}"), *rise, *fall)).collect()
    }

    #[test]
    fn written_state_is_the_least_mean_in_both_orders() {
        assert_eq!(written_state(&states(&[(5.1e-15, 5.2e-15), (6.35e-15, 6.04e-15)])).unwrap(), 0);
        assert_eq!(written_state(&states(&[(6.35e-15, 6.04e-15), (5.1e-15, 5.2e-15)])).unwrap(), 1);

        // equal means keep the first
        assert_eq!(written_state(&states(&[(5e-15, 6e-15), (6e-15, 5e-15)])).unwrap(), 0);
    }

    #[test]
    fn written_state_of_nothing_or_a_garbled_value_fails() {
        assert!(written_state(&[]).is_err());
        assert!(written_state(&states(&[(5e-15, 5e-15), (f64::NAN, 5e-15)])).is_err());
        assert!(written_state(&states(&[(0.0, 0.0)])).is_err());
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
