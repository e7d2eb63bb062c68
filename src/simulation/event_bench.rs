// ============================================================================
// simulation/event_bench.rs : event testbench, its points and the fit runs
// ============================================================================

use crate::kit::files::CellKit;
use crate::kit::grids::Grid;
use crate::simulation::deck::{self, BenchSpec};
use crate::simulation::logic;
use crate::simulation::logic_run::LogicRun;
use crate::simulation::measure::{self, PointResult, PointSpec, SupplyCurrents, Window};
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
        self.run_point_settling(session, slew, loads, measure::settle_time(expected_slew), indices, label)
    }

    /// Runs one point with a given first settling time, as `run_point` does.
    pub fn run_point_settling(
        &self,
        session: &mut Simulator,
        slew: f64,
        loads: &[(String, f64)],
        settle: f64,
        indices: (usize, usize),
        label: &str,
    ) -> Result<(PointResult, usize)> {
        let levels = &self.setup.levels;
        let (cell, event) = (self.cell, self.event);
        let mut settle = settle;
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
        outputs: event.outputs.iter().map(|(o, s)| (o.clone(), s.liberty().to_string())).collect(),
        transients,
        points,
    })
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
