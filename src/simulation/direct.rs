// ============================================================================
// simulation/direct.rs : direct runs of the kit's unmodified subcircuit
// ============================================================================

use crate::kit::files::CellKit;
use crate::simulation::deck::{self, BenchSpec};
use crate::simulation::event_bench::{self, EventBench};
use crate::simulation::logic::{self, Event};
use crate::simulation::logic_run::{run_logic, LogicRun};
use crate::simulation::measure::PointResult;
use crate::simulation::ngspice::Simulator;
use crate::simulation::plan::{self, OffGridPoint, FIT_INDICES};
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Role {
    /// A grid point that no fit uses
    Grid,
    HeldOut,
    Selection,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DirectPoint {
    pub label: String,
    pub role: Role,
    pub slew_position: f64,
    pub load_position: f64,
    pub result: PointResult,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DirectEvent {
    pub pin: String,
    pub when: String,
    /// Output and Liberty timing sense of every output that the event switches
    pub outputs: Vec<(String, String)>,
    pub transients: usize,
    pub points: Vec<DirectPoint>,
    /// The grid centre, run again on the unmodified subcircuit for the split agreement gate
    pub centre: PointResult,
    pub centre_transients: usize,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DirectRun {
    pub cell: String,
    pub corner: String,
    pub events: Vec<DirectEvent>,
}

// ----------------------------------------------------------------------------
// Points
// ----------------------------------------------------------------------------

/// Label, role and fractional position of every direct point of a grid, ordered by slew
/// and then load so each point can size its window from the one before.
pub fn direct_points(slews: usize, loads: usize) -> Vec<(String, Role, f64, f64)> {
    let mut points: Vec<(String, Role, f64, f64)> = plan::sweep(slews, loads)
        .into_iter()
        .filter(|p| !p.is_fit_point())
        .map(|p| (p.label(), Role::Grid, p.slew_index as f64, p.load_index as f64))
        .collect();
    let off_grid = |list: &[OffGridPoint], role: Role| -> Vec<(String, Role, f64, f64)> {
        list.iter().map(|p| (p.name.to_string(), role, p.slew_position, p.load_position)).collect()
    };
    points.extend(off_grid(&plan::HELD_OUT, Role::HeldOut));
    points.extend(off_grid(&plan::SELECTION, Role::Selection));
    points.sort_by(|a, b| a.2.total_cmp(&b.2).then(a.3.total_cmp(&b.3)));
    points
}

// ----------------------------------------------------------------------------
// Direct runs
// ----------------------------------------------------------------------------

/// Testbench of the kit's subcircuit as it is, with no stage split and no stage meters.
pub fn direct_bench(setup: &Setup, cell: &CellKit) -> Result<String> {
    deck::event_bench(&BenchSpec {
        kit: &setup.kit,
        cell,
        inputs: &cell.input_pins,
        outputs: &cell.output_pins,
        vdd: setup.levels.vdd,
        temperature: setup.header.nom_temperature,
        stages: &[],
    })
}

/// Session of the unmodified subcircuit with its own logic step, whose truth table must
/// equal the split copy's.
pub fn open_session(setup: &Setup, cell: &CellKit, short_name: &str, split_logic: &LogicRun) -> Result<(Simulator, LogicRun)> {
    let run_dir = setup.run_dir(short_name).join("direct");
    let raw = setup.session_raw_file(short_name, "direct");
    let mut session = setup.simulator(&run_dir, "event_tran.sp", &direct_bench(setup, cell)?, &raw)?;
    let logic_run = run_logic(&mut session, setup, cell)?;
    if logic_run.table != split_logic.table {
        bail!("{}: the kit's subcircuit and its split copy have different truth tables", cell.name);
    }
    Ok((session, logic_run))
}

/// The grid centre of an event on the unmodified subcircuit, run in the window of the split
/// copy's run `split_centre`, so that the two netlists are compared on the same time steps
/// and integration window. Returns the point and the transients it took.
pub fn run_centre(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    logic_run: &LogicRun,
    event: &Event,
    split_centre: &PointResult,
) -> Result<(PointResult, usize)> {
    let centre = FIT_INDICES[1];
    if (split_centre.slew_index, split_centre.load_index) != (centre, centre) {
        bail!(
            "{} event {} {}: the split copy's point ({},{}) is not the grid centre",
            cell.name, event.pin, event.when, split_centre.slew_index, split_centre.load_index
        );
    }
    let bench = EventBench::new(setup, cell, logic_run, event, &[])?;
    bench.run_like(session, split_centre, "grid centre")
}

/// The direct points of one event whose role is one of `roles`, and its grid centre (see
/// `run_centre`). A point is run in the same window whatever `roles` holds, because each
/// window is sized from the point before it at the same slew, which is a grid point.
pub fn run_event(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    logic_run: &LogicRun,
    event: &Event,
    split_centre: &PointResult,
    roles: &[Role],
) -> Result<DirectEvent> {
    let time_scale = setup.header.time_scale()?;
    let grid = event_bench::event_grid(cell, event)?;
    let bench = EventBench::new(setup, cell, logic_run, event, &[])?;
    let (centre_result, centre_transients) = run_centre(session, setup, cell, logic_run, event, split_centre)?;

    let mut points: Vec<DirectPoint> = Vec::new();
    let mut transients = 0;
    let chosen = direct_points(grid.slews.len(), grid.loads.len()).into_iter().filter(|p| roles.contains(&p.1));
    for (label, role, slew_position, load_position) in chosen {
        let slew = plan::axis_value(&grid.slews, slew_position)? * time_scale;
        let loads = event_bench::loads_at_position(setup, cell, event, load_position)?;
        let previous = points.last().map(|p| &p.result);
        let expected = event_bench::expected_slew(slew, &loads, previous);
        let indices = (slew_position.floor() as usize, load_position.floor() as usize);
        let (result, spent) = bench.run_point(session, slew, &loads, expected, indices, &format!("direct point {label}"))?;
        transients += spent;
        points.push(DirectPoint { label, role, slew_position, load_position, result });
    }
    Ok(DirectEvent {
        pin: event.pin.clone(),
        when: event.when.clone(),
        outputs: event_bench::output_senses(event),
        transients,
        points,
        centre: centre_result,
        centre_transients,
    })
}

/// One direct run of an event at any slew and load (in seconds and farads), in the
/// energy and edge runs of the characterisation, on the kit's subcircuit as it is.
/// `when` is the event's label, such as "!A" or "always". The load of a three-state
/// output counts its capacitance with the driver off, which this run measures first.
pub fn run_direct_point(setup: &Setup, short_name: &str, pin: &str, when: &str, slew: f64, load: f64, folder: &std::path::Path) -> Result<PointResult> {
    let cell = setup.kit.cell(short_name)?;
    let raw = folder.join(format!("{short_name}.raw.json"));
    let mut session = setup.simulator(folder, "event_tran.sp", &direct_bench(setup, &cell)?, &raw)?;
    let mut logic_run = run_logic(&mut session, setup, &cell)?;
    let (measured, _) = event_bench::measure_own_capacitance(&mut session, setup, &cell, &logic_run, &[])?;
    logic_run.own_capacitance = measured.iter().map(|m| (m.output.clone(), m.capacitance())).collect();
    let event = logic_run
        .logic
        .events
        .iter()
        .find(|e| e.pin == pin && logic::when_label(&e.when) == when)
        .with_context(|| format!("{} has no event on {pin} when {when}", cell.name))?;
    let bench = EventBench::new(setup, &cell, &logic_run, event, &[])?;
    let loads: Vec<(String, f64)> = event.outputs.iter().map(|(output, _)| (output.clone(), load)).collect();
    if cell.output_pins.len() != loads.len() {
        bail!("{} event on {pin} does not switch every output, so one load cannot serve it", cell.name);
    }
    let (result, _) = bench.run_point(&mut session, slew, &loads, slew, (0, 0), "direct point")?;
    session.finish()?;
    Ok(result)
}
