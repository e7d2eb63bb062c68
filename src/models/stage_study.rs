// ============================================================================
// models/stage_study.rs : the stage model of each event, its remainder and its predictions
// ============================================================================
//
// Each event gets one DC table (stage_dc) in the cell's own ngspice process. The
// remainder a + b·τ of each toggle is fitted to the eight stage fit points of the sweep,
// and the model then predicts energy, delay and slew at every grid point and at the
// held-out and selection points, for the comparison of the two forms. Which form writes
// an event's tables is fixed per class in models/forms.txt.

use crate::kit::files::CellKit;
use crate::models::stage::{self, Remainder, StageOutcome};
use crate::models::stage_dc::{self, StageTable};
use crate::simulation::event_bench::{self, CellStages, EventRun};
use crate::simulation::logic::Event;
use crate::simulation::logic_run::LogicRun;
use crate::simulation::measure::{self, output_rises};
use crate::simulation::ngspice::Simulator;
use crate::simulation::plan::{self, GridPoint};
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

/// Classes of events for the choice of form: the output stage alone switches and has no
/// node inside it; it alone switches and has series-stack nodes, taken quasi-statically;
/// another stage's output switches too, taken quasi-statically by the DC table.
pub const SINGLE_NODE: &str = "single-node";
pub const STACK_NODE: &str = "stack-node";
pub const MULTI_STAGE: &str = "multi-stage";
/// An event that switches two outputs, which the stage model does not serve.
pub const MULTI_OUTPUT: &str = "multi-output";
/// An event that enables and disables a three-state output, which the bench's hold and
/// release pull move; the stage model's balance holds neither.
pub const THREE_STATE: &str = "three-state";
pub const CLASSES: [&str; 5] = [SINGLE_NODE, STACK_NODE, MULTI_STAGE, MULTI_OUTPUT, THREE_STATE];

#[derive(Debug, Clone, Copy, PartialEq, Serialize, Deserialize)]
pub struct StudyToggle {
    pub energy: f64,
    pub delay: f64,
    pub slew: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct StudyPoint {
    pub label: String,
    pub slew_position: f64,
    pub load_position: f64,
    /// Both toggles, or none where the model failed
    pub toggles: Vec<StudyToggle>,
    pub failure: Option<String>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EventStudy {
    pub pin: String,
    pub when: String,
    pub class: String,
    /// Points of the DC table, one DC simulation
    pub dc_points: usize,
    /// Transients that the remainder was fitted to
    pub fit_transients: usize,
    pub remainders: Vec<Remainder>,
    /// Worst error at the fit transients as a share of the energy bound
    pub fit_share: Option<f64>,
    pub points: Vec<StudyPoint>,
    /// Why the model could not be fitted, in which case it serves no point
    pub failure: Option<String>,
}

/// The model of one event as the library writer uses it.
pub struct EventModel {
    pub study: EventStudy,
    /// The DC table, none for an event that the model does not serve
    pub table: Option<StageTable>,
    pub output_rising: [bool; 2],
}

impl EventModel {
    /// Internal energy of a toggle at a slew and a load, in seconds and farads.
    pub fn energy(&self, setup: &Setup, toggle: usize, slew: f64, load: f64) -> Result<f64> {
        if let Some(failure) = &self.study.failure {
            bail!("the stage model of event {} was not fitted: {failure}", self.study.pin);
        }
        let table = self.table.as_ref().with_context(|| format!("event {} has no stage table", self.study.pin))?;
        let outcomes = stage::evaluate(table, &setup.levels, self.output_rising, slew, load)?;
        let ramp = slew / setup.levels.ramp_share;
        Ok(outcomes[toggle].internal_energy + self.study.remainders[toggle].energy(ramp))
    }
}

/// Every grid point and the held-out and selection points: label and position.
pub fn study_points(slews: usize, loads: usize) -> Vec<(String, f64, f64)> {
    let mut points: Vec<(String, f64, f64)> = plan::sweep(slews, loads)
        .into_iter()
        .map(|p| (p.label(), p.slew_index as f64, p.load_index as f64))
        .collect();
    for point in plan::HELD_OUT.iter().chain(&plan::SELECTION) {
        points.push((point.name.to_string(), point.slew_position, point.load_position));
    }
    points
}

/// Runs the DC table of one event and builds its model.
pub fn study_event(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    stages: &CellStages,
    logic_run: &LogicRun,
    event: &Event,
    run: &EventRun,
) -> Result<EventModel> {
    // The balance holds one output node and no bench element on it, so an event that
    // switches two outputs, or enables and disables one, is served by the form of Section
    // 5.1 alone and runs no DC table.
    let unserved = if event.three_state.is_some() {
        Some((THREE_STATE, "the stage model's balance holds neither the enable bench's hold nor the disable bench's pull".to_string()))
    } else if event.outputs.len() != 1 {
        Some((MULTI_OUTPUT, format!("the stage model serves events that switch one output; this one switches {}", event.outputs.len())))
    } else {
        None
    };
    if let Some((class, reason)) = unserved {
        let study = EventStudy {
            pin: event.pin.clone(),
            when: event.when.clone(),
            class: class.to_string(),
            dc_points: 0,
            fit_transients: 0,
            remainders: Vec::new(),
            fit_share: None,
            points: Vec::new(),
            failure: Some(reason),
        };
        return Ok(EventModel { study, table: None, output_rising: [false, false] });
    }
    let levels = &setup.levels;
    let time_scale = setup.header.time_scale()?;
    let stage = stage_dc::event_stage(&stages.circuit, &stages.stages, &stages.nodes, event)?;
    let block = stage_dc::block(levels, &stages.circuit, &logic_run.table.inputs, &logic_run.table.outputs, event, &stage)?;
    let answer = session.run_uncached(&block).context("DC table")?;
    let table = stage_dc::read_table(levels, &stages.circuit, &stages.stages, event, &stage, &answer)?;
    let class = if stage_dc::other_stage_switches(&table, levels, stage.sense) {
        MULTI_STAGE
    } else if stage.stack_nodes.is_empty() {
        SINGLE_NODE
    } else {
        STACK_NODE
    };
    let output_rising = [output_rises(stage.sense, 0), output_rises(stage.sense, 1)];

    // the model once at every study point
    let grid = event_bench::event_grid(cell, event)?;
    let mut raw = Vec::new();
    for (label, slew_position, load_position) in study_points(grid.slews.len(), grid.loads.len()) {
        let slew = plan::axis_value(&grid.slews, slew_position)? * time_scale;
        let loads = event_bench::loads_at_position(setup, cell, event, load_position)?;
        let load = measure::load_in(&loads, &stage.output)?;
        let outcomes = stage::evaluate(&table, levels, output_rising, slew, load).map_err(|e| format!("stage model at {label}: {e:#}"));
        raw.push((label, slew_position, load_position, slew / levels.ramp_share, outcomes));
    }

    // remainder of each toggle at the eight stage fit points
    let (remainders, fit_share, failure) = match fit_event(&raw, run) {
        Ok((remainders, share)) => (remainders, Some(share), None),
        Err(error) => (Vec::new(), None, Some(format!("{error:#}"))),
    };

    // predictions
    let mut points = Vec::new();
    for (label, slew_position, load_position, ramp, outcomes) in raw {
        if failure.is_some() {
            break;
        }
        let (toggles, failure) = match outcomes {
            Ok(outcomes) => (
                (0..2)
                    .map(|t| StudyToggle {
                        energy: outcomes[t].internal_energy + remainders[t].energy(ramp),
                        delay: outcomes[t].delay,
                        slew: outcomes[t].slew,
                    })
                    .collect(),
                None,
            ),
            Err(error) => (Vec::new(), Some(error)),
        };
        points.push(StudyPoint { label, slew_position, load_position, toggles, failure });
    }
    let fit_transients = if failure.is_some() { 0 } else { 8 };

    let study = EventStudy {
        pin: event.pin.clone(),
        when: event.when.clone(),
        class: class.to_string(),
        dc_points: table.input.len() * table.output.len(),
        fit_transients,
        remainders,
        fit_share,
        points,
        failure,
    };
    Ok(EventModel { study, table: Some(table), output_rising })
}

/// The model's outcomes at one study point: label, slew and load positions, full input
/// ramp, and both toggles or why the model failed there.
type RawPoint = (String, f64, f64, f64, std::result::Result<[StageOutcome; 2], String>);

/// Remainders of both toggles fitted at the eight stage fit points of the sweep, from the
/// model's outcomes at those grid points, and the worst error there as a share of the
/// energy bound.
fn fit_event(raw: &[RawPoint], run: &EventRun) -> Result<(Vec<Remainder>, f64)> {
    let mut samples = [Vec::new(), Vec::new()];
    let mut fitted = Vec::new();
    for point in run.points.iter() {
        let grid_point = GridPoint { slew_index: point.slew_index, load_index: point.load_index };
        if !grid_point.is_stage_fit_point() {
            continue;
        }
        let label = grid_point.label();
        let (_, _, _, ramp, outcomes) =
            raw.iter().find(|r| r.0 == label).with_context(|| format!("the model was not evaluated at {label}"))?;
        let outcomes = outcomes.as_ref().map_err(|e| anyhow::anyhow!("{e}"))?;
        for toggle in 0..2 {
            let measured = point.toggles[toggle].internal_energy;
            samples[toggle].push((*ramp, measured - outcomes[toggle].internal_energy, 1.0 / measure::energy_bound(measured)));
            fitted.push((toggle, *ramp, measured, outcomes[toggle].internal_energy));
        }
    }
    if samples[0].len() != 8 {
        bail!("the sweep holds {} of the eight stage fit points", samples[0].len());
    }
    let remainders = vec![stage::fit_remainder(&samples[0])?, stage::fit_remainder(&samples[1])?];
    let share = fitted
        .iter()
        .map(|(toggle, ramp, measured, model)| (model + remainders[*toggle].energy(*ramp) - measured).abs() / measure::energy_bound(*measured))
        .fold(0.0, f64::max);
    Ok((remainders, share))
}
