// ============================================================================
// library/cell_run.rs : characterisation of one cell, from kit to cell model
// ============================================================================

use crate::library::builder::build_model;
use crate::library::liberty::CellModel;
use crate::library::timing::{grid_event, group_samples, largest_events_why, refine_group, GroupRefinement};
use crate::models::pairs::{self, EventPairs};
use crate::models::stage_study::{self, EventStudy};
use crate::models::surrogate_fit::{fit_event, EventSurrogate};
use crate::simulation::devices::{self, DeviceParameters};
use crate::simulation::direct::{self, DirectRun, Role};
use crate::simulation::event_bench::{cell_stages, event_bench, measure_own_capacitance, run_fit_points, EventRun, OutputCapacitance};
use crate::simulation::logic;
use crate::simulation::logic_run::{run_logic, StateLeakage};
use crate::simulation::plan::{self, FIT_INDICES};
use crate::simulation::setup::Setup;
use anyhow::{Context, Result};
use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct CellRun {
    pub cell: String,
    pub corner: String,
    pub operating_points: usize,
    /// Leakage of every input vector from the logic step
    pub leakage: Vec<StateLeakage>,
    /// Capacitance of every three-state output with its driver off, and its transients
    pub output_capacitance: Vec<OutputCapacitance>,
    pub capacitance_transients: usize,
    pub simulated_blocks: usize,
    pub reused_blocks: usize,
    pub mode: Mode,
    /// The nine fit points of every event, on the split copy
    pub events: Vec<EventRun>,
    /// The other grid points, the held-out and selection points and the grid centre of every
    /// event, on the unmodified subcircuit
    pub direct: DirectRun,
    /// The events that ran each timing group's grid points, with the reasons
    pub selections: Vec<GroupSelection>,
    pub devices: Vec<DeviceParameters>,
    pub pairs: Vec<EventPairs>,
    pub surrogates: Vec<EventSurrogate>,
    pub refinements: Vec<GroupRefinement>,
    /// The stage model of every event, fitted and predicted at the study points
    pub studies: Vec<EventStudy>,
    pub model: CellModel,
}

/// How a cell is characterised: the verified flow with every direct run, or the nine-run
/// mode with the fit points and only the timing points that its groups need.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Mode {
    Verified,
    NineRuns,
}

/// The events that ran a timing group's grid points, each with why it was chosen.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct GroupSelection {
    pub output: String,
    pub pin: String,
    pub sense: String,
    /// Each event's key with the tables and fit points at which it is the largest (none in
    /// the verified flow, which runs every event)
    pub events: Vec<(String, Vec<(String, Vec<String>)>)>,
}

/// Characterises one cell, or only the events that `keys` name where it names any.
pub fn characterize(setup: &Setup, short_name: &str, keys: &[String], mode: Mode) -> Result<CellRun> {
    let cell = setup.kit.cell(short_name)?;
    let run_dir = setup.run_dir(short_name);
    std::fs::create_dir_all(&run_dir).with_context(|| format!("cannot create {}", run_dir.display()))?;

    let stages = cell_stages(&cell)?;
    let bench = event_bench(setup, &cell, &stages)?;
    let mut session = setup.simulator(&run_dir, "event_tran.sp", &bench, &setup.raw_file(short_name))?;
    let mut logic_run = run_logic(&mut session, setup, &cell)?;
    if !keys.is_empty() {
        logic_run.logic = logic_run.logic.restricted(keys).with_context(|| format!("events of {}", cell.name))?;
    }
    let (output_capacitance, capacitance_transients) = measure_own_capacitance(&mut session, setup, &cell, &logic_run, &stages.nodes)?;
    for measured in &output_capacitance {
        let states: Vec<String> = measured
            .states
            .iter()
            .map(|(when, rise, fall)| format!("{} {:.4}/{:.4} fF", logic::when_label(when), rise * 1e15, fall * 1e15))
            .collect();
        eprintln!(
            "ebbwatt: {short_name} {} with the driver off, rise/fall {}; written {:.4} fF",
            measured.output,
            states.join(", "),
            measured.capacitance() * 1e15
        );
        logic_run.own_capacitance.push((measured.output.clone(), measured.capacitance()));
    }
    let mut events = Vec::new();
    for event in &logic_run.logic.events {
        let run = run_fit_points(&mut session, setup, &cell, &stages, &logic_run, event)?;
        let when = logic::when_label(&event.when);
        eprintln!("ebbwatt: {short_name} event {} when {when}, fit points, {} transients", event.pin, run.transients);
        events.push(run);
    }
    let (simulated, reused) = (session.simulated, session.reused);
    session.finish()?;

    // The stage model's DC tables run in a process of their own, always in event order
    // and never from the cache, so each table is the same whether or not the transients
    // above came from the cache: a DC solution starts from the state the process left.
    let mut table_session =
        setup.simulator(&run_dir.join("tables"), "event_tran.sp", &bench, &setup.session_raw_file(short_name, "tables"))?;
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
    let mut device_session =
        setup.simulator(&run_dir.join("devices"), "device_dc.sp", &device_deck, &setup.device_raw_file(short_name))?;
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
    // Timing groups and the events that run their grid points. The verified flow runs every
    // event; the nine-run mode only those that are the largest at a fit point of a group.
    let mut selections = Vec::new();
    let mut groups: Vec<logic::TimingGroup> = Vec::new();
    for group in &logic_run.logic.timing_groups {
        let chosen = match mode {
            Mode::Verified => group.events.iter().map(|&e| (e, Vec::new())).collect(),
            Mode::NineRuns => {
                let samples = group_samples(group, &events, &[]);
                let fit_points: Vec<(f64, f64)> =
                    FIT_INDICES.iter().flat_map(|&s| FIT_INDICES.iter().map(move |&l| (s as f64, l as f64))).collect();
                largest_events_why(&samples, &fit_points)
                    .with_context(|| format!("selection of {} {} to {}", cell.name, group.pin, group.output))?
            }
        };
        selections.push(GroupSelection {
            output: group.output.clone(),
            pin: group.pin.clone(),
            sense: group.sense.liberty().to_string(),
            events: chosen.iter().map(|(e, why)| (logic_run.logic.events[*e].key(), why.clone())).collect(),
        });
        groups.push(logic::TimingGroup { events: chosen.iter().map(|(e, _)| *e).collect(), ..group.clone() });
    }
    let roles: &[Role] = match mode {
        Mode::Verified => &[Role::Grid, Role::HeldOut, Role::Selection],
        Mode::NineRuns => &[Role::Grid],
    };

    // direct runs, whose edges fill the other grid points and whose session runs the probes
    let (mut direct_session, mut direct_logic) = direct::open_session(setup, &cell, short_name, &logic_run)?;
    direct_logic.logic = logic_run.logic.clone();
    direct_logic.own_capacitance = logic_run.own_capacitance.clone();
    let mut direct_events = Vec::new();
    for (index, (event, fit)) in direct_logic.logic.events.iter().zip(&events).enumerate() {
        let centre = fit
            .points
            .iter()
            .find(|p| p.slew_index == FIT_INDICES[1] && p.load_index == FIT_INDICES[1])
            .context("no fit point at the grid centre")?;
        let selected = groups.iter().any(|g| g.events.contains(&index));
        let run = direct::run_event(&mut direct_session, setup, &cell, &direct_logic, event, centre, if selected { roles } else { &[] })?;
        let when = logic::when_label(&event.when);
        eprintln!(
            "ebbwatt: {short_name} event {} when {when}, direct runs, {} transients and {} at the grid centre",
            event.pin, run.transients, run.centre_transients
        );
        direct_events.push(run);
    }
    let mut grid_events = Vec::new();
    for (fit, direct) in events.iter().zip(&direct_events) {
        grid_events.push(grid_event(fit, direct)?);
    }
    // In the verified flow every event holds all 49 grid points, so the probes and the rows
    // and columns that refinement adds are run by the events that hold the largest value of
    // one of the group's four tables at one of them. An event that is the largest at no node
    // runs no added point, and the held-out timing gate, which runs every event at H1 to H4,
    // judges what that leaves between nodes.
    if mode == Mode::Verified {
        for (group, selection) in groups.iter_mut().zip(selections.iter_mut()) {
            let grid = &cell.arc(&group.output, &group.pin)?.timing;
            let positions: Vec<(f64, f64)> = plan::sweep(grid.slews.len(), grid.loads.len())
                .iter()
                .map(|p| (p.slew_index as f64, p.load_index as f64))
                .collect();
            let samples = group_samples(group, &grid_events, &[]);
            let chosen = largest_events_why(&samples, &positions)
                .with_context(|| format!("refinement events of {} {} to {}", cell.name, group.pin, group.output))?;
            selection.events = chosen.iter().map(|(e, why)| (logic_run.logic.events[*e].key(), why.clone())).collect();
            group.events = chosen.iter().map(|(e, _)| *e).collect();
        }
    }
    let mut refinements = Vec::new();
    for group in &groups {
        let refinement = refine_group(&mut direct_session, setup, &cell, &[], &direct_logic, group, &grid_events)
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
    let simulated = simulated + direct_session.simulated;
    let reused = reused + direct_session.reused;
    direct_session.finish()?;
    let direct = DirectRun { cell: cell.name.clone(), corner: setup.kit.corner.clone(), events: direct_events };

    let model = build_model(setup, &cell, &logic_run, &grid_events, &surrogates, &refinements, &models, &output_capacitance)?;
    let run = CellRun {
        cell: cell.name.clone(),
        corner: setup.kit.corner.clone(),
        operating_points: logic_run.operating_points,
        leakage: logic_run.leakage.clone(),
        output_capacitance,
        capacitance_transients,
        simulated_blocks: simulated,
        reused_blocks: reused,
        mode,
        events,
        direct,
        selections,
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

// ----------------------------------------------------------------------------
// Transients per event
// ----------------------------------------------------------------------------

/// Transients that one kind of run of an event spent, and the runs they gave: per point an
/// energy run and an edge run, two edge runs at a timing point, or three runs of a
/// three-state event; every transient past one per run is a settle retry.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Spent {
    pub transients: usize,
    pub points: usize,
}

impl Spent {
    fn add(&mut self, transients: usize, points: usize) {
        self.transients += transients;
        self.points += points;
    }

    pub fn retries(&self) -> usize {
        self.transients.saturating_sub(self.points)
    }
}

/// Transients of one event by kind of run.
#[derive(Debug, Clone, PartialEq)]
pub struct EventCount {
    pub pin: String,
    pub when: String,
    pub fit: Spent,
    pub direct: Spent,
    pub probes: Spent,
    pub refinement: Spent,
}

impl EventCount {
    pub fn total(&self) -> Spent {
        let mut total = Spent::default();
        for part in [self.fit, self.direct, self.probes, self.refinement] {
            total.add(part.transients, part.points);
        }
        total
    }
}

impl CellRun {
    /// Transients of every event: the fit points, the direct runs with the grid centre, and
    /// the probes and refinement points that the event ran.
    pub fn event_counts(&self) -> Result<Vec<EventCount>> {
        if self.events.len() != self.direct.events.len() {
            anyhow::bail!("{} has {} fit events and {} direct events", self.cell, self.events.len(), self.direct.events.len());
        }
        let mut counts = Vec::new();
        // A three-state point takes a transient for each of its runs, and a switching point
        // one more for the edge run from the DC state.
        let runs = |point: &crate::simulation::measure::PointResult| 1 + point.release_windows.len() + point.edge_windows.len();
        for (index, (fit, direct)) in self.events.iter().zip(&self.direct.events).enumerate() {
            let direct_runs: usize = direct.points.iter().map(|p| runs(&p.result)).sum::<usize>() + runs(&direct.centre);
            let mut count = EventCount {
                pin: fit.pin.clone(),
                when: fit.when.clone(),
                fit: Spent { transients: fit.transients, points: fit.points.iter().map(runs).sum() },
                direct: Spent { transients: direct.transients + direct.centre_transients, points: direct_runs },
                probes: Spent::default(),
                refinement: Spent::default(),
            };
            for group in &self.refinements {
                for run in group.probes.iter().flat_map(|p| &p.runs).filter(|r| r.event == index) {
                    count.probes.add(run.transients, runs(&run.result));
                }
                for point in group.points.iter().filter(|p| p.event == index) {
                    count.refinement.add(point.transients, runs(&point.result));
                }
            }
            counts.push(count);
        }
        Ok(counts)
    }
}
