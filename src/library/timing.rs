// ============================================================================
// library/timing.rs : timing tables of a group and the probes that refine them
// ============================================================================

use crate::kit::files::CellKit;
use crate::kit::grids::Grid;
use crate::library::liberty::Table;
use crate::simulation::event_bench::{expected_slew, loads_at_position, CellStages, EventBench, EventRun};
use crate::simulation::logic;
use crate::simulation::logic_run::LogicRun;
use crate::simulation::measure::{self, PointResult};
use crate::simulation::ngspice::Simulator;
use crate::simulation::plan;
use crate::simulation::refine;
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// ----------------------------------------------------------------------------
// Probe runs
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

// ----------------------------------------------------------------------------
// Group tables
// ----------------------------------------------------------------------------

/// One delay or transition value of a timing group at a fractional grid position.
pub struct Sample<'a> {
    event: usize,
    slew_position: f64,
    load_position: f64,
    edge: &'a measure::Edge,
}

/// Timing samples of a group's output from its events' grid points and the refined points.
pub fn group_samples<'a>(group: &logic::TimingGroup, events: &'a [EventRun], refined: &'a [RefinedPoint]) -> Vec<Sample<'a>> {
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
pub fn group_tables(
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

pub fn positions(count: usize, added: &[f64]) -> Vec<f64> {
    let kit: Vec<f64> = (0..count).map(|i| i as f64).collect();
    refine::merged(&kit, added)
}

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

// ----------------------------------------------------------------------------
// Probes
// ----------------------------------------------------------------------------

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
            let written = crate::kit::interpolate::lookup(&table.slews, &table.loads, &table.values, slew, load)? * time_scale;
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
