// ============================================================================
// library/timing.rs : timing tables of a group and the probes that refine them
// ============================================================================

use crate::kit::files::CellKit;
use crate::kit::grids::Grid;
use crate::library::liberty::Table;
use crate::simulation::direct::{DirectEvent, Role};
use crate::simulation::event_bench::{expected_slew, loads_at_position, EventBench, EventRun, TimingGuide};
use crate::simulation::logic;
use crate::simulation::logic_run::LogicRun;
use crate::simulation::measure::{self, Drive, PointResult};
use crate::simulation::ngspice::Simulator;
use crate::simulation::plan;
use crate::simulation::refine;
use crate::simulation::setup::Setup;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};

// ----------------------------------------------------------------------------
// Probe runs
// ----------------------------------------------------------------------------

/// One event's run at a probe position.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ProbeEventRun {
    pub event: usize,
    pub transients: usize,
    pub result: PointResult,
}

/// One probe: its position, the round that ran it, the events that ran it and its worst
/// error as a share of the timing bound, against the tables of its round and against the
/// final tables.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct ProbeRun {
    pub slew_position: f64,
    pub load_position: f64,
    pub round: usize,
    pub runs: Vec<ProbeEventRun>,
    pub share: f64,
    pub final_share: f64,
    pub worst_table: String,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct RefinedPoint {
    pub event: usize,
    pub slew_position: f64,
    pub load_position: f64,
    pub transients: usize,
    pub result: PointResult,
}

/// Probes of one timing group and the grid points they added.
#[derive(Debug, Clone, Serialize, Deserialize)]
pub struct GroupRefinement {
    pub output: String,
    pub pin: String,
    pub sense: String,
    #[serde(default = "combinational")]
    pub timing_type: String,
    pub probes: Vec<ProbeRun>,
    pub added_slews: Vec<f64>,
    pub added_loads: Vec<f64>,
    pub points: Vec<RefinedPoint>,
    pub transients: usize,
}

fn combinational() -> String {
    logic::ArcKind::Combinational.liberty().to_string()
}

impl GroupRefinement {
    /// True where this refinement is of `group`.
    pub fn is_group(&self, group: &logic::TimingGroup) -> bool {
        self.output == group.output && self.pin == group.pin && self.sense == group.sense.liberty() && self.timing_type == group.kind.liberty()
    }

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
    pub event: usize,
    pub slew_position: f64,
    pub load_position: f64,
    pub edge: &'a measure::Edge,
}

/// Every grid point of an event for its timing tables: the fit points from the split copy
/// and the other grid points from the direct runs. Only the edges of the direct runs are
/// kept, so their energies cannot reach a table.
pub fn grid_event(fit: &EventRun, direct: &DirectEvent) -> Result<EventRun> {
    if fit.pin != direct.pin || fit.when != direct.when {
        bail!("fit runs of {} {} are joined with direct runs of {} {}", fit.pin, fit.when, direct.pin, direct.when);
    }
    let mut points = fit.points.clone();
    for point in direct.points.iter().filter(|p| p.role == Role::Grid) {
        let mut result = point.result.clone();
        result.toggles = result.toggles.iter().map(|t| t.edges_only()).collect();
        if points.iter().any(|p| p.slew_index == result.slew_index && p.load_index == result.load_index) {
            bail!("grid point ({},{}) of {} {} is both a fit point and a direct point", result.slew_index, result.load_index, fit.pin, fit.when);
        }
        points.push(result);
    }
    points.sort_by_key(|p| (p.slew_index, p.load_index));
    Ok(EventRun { points, ..fit.clone() })
}

/// The toggles that a timing group of `kind` reads: those that switch an output, or those
/// that enable or disable it.
pub fn drive_of(kind: logic::ArcKind) -> Drive {
    match kind {
        logic::ArcKind::Combinational => Drive::Switches,
        logic::ArcKind::Enable => Drive::Enables,
        logic::ArcKind::Disable => Drive::Disables,
    }
}

/// Edges of `output` in the toggles of `drive`.
fn edges_of<'a>(result: &'a PointResult, output: &'a str, drive: Drive) -> impl Iterator<Item = &'a measure::Edge> + 'a {
    result.toggles.iter().filter(move |t| t.drive == drive).flat_map(|t| &t.edges).filter(move |e| e.output == output)
}

/// Timing samples of a group's output from its events' grid points and the refined points.
pub fn group_samples<'a>(group: &'a logic::TimingGroup, events: &'a [EventRun], refined: &'a [RefinedPoint]) -> Vec<Sample<'a>> {
    let drive = drive_of(group.kind);
    let mut samples = Vec::new();
    for &event in &group.events {
        for point in &events[event].points {
            for edge in edges_of(point, &group.output, drive) {
                samples.push(Sample { event, slew_position: point.slew_index as f64, load_position: point.load_index as f64, edge });
            }
        }
    }
    for point in refined {
        for edge in edges_of(&point.result, &group.output, drive) {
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

/// Worst error of a probe against the group's tables, as a share of the timing bound, and
/// the table that gives it. Each table is judged on the largest value that the probe's
/// runs give for it, as the table holds the largest value over the group's events.
fn probe_share(tables: &[Table; 4], results: &[&PointResult], output: &str, drive: Drive, slew: f64, load: f64, time_scale: f64) -> Result<(f64, String)> {
    const NAMES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
    let mut largest = [f64::NAN; 4];
    for edge in results.iter().flat_map(|r| edges_of(r, output, drive)) {
        let (delay, transition) = if edge.rising { (0, 2) } else { (1, 3) };
        for (slot, value) in [(delay, edge.delay), (transition, edge.slew)] {
            if !value.is_finite() {
                bail!("{} at the probe is not a number", NAMES[slot]);
            }
            if largest[slot].is_nan() || value > largest[slot] {
                largest[slot] = value;
            }
        }
    }
    let mut worst: Option<(f64, String)> = None;
    for (slot, table) in tables.iter().enumerate() {
        if largest[slot].is_nan() {
            continue;
        }
        let written = crate::kit::interpolate::lookup(&table.slews, &table.loads, &table.values, slew, load)? * time_scale;
        let share = (written - largest[slot]).abs() / refine::bound(largest[slot]);
        if worst.as_ref().is_none_or(|w| share > w.0) {
            worst = Some((share, NAMES[slot].to_string()));
        }
    }
    worst.with_context(|| format!("the probe switched no edge of {output}"))
}

/// Every event that holds the largest value of one of the four timing quantities at one of
/// `points`, in event order. An exact tie selects every event that holds it.
pub fn largest_events(samples: &[Sample], points: &[(f64, f64)]) -> Result<Vec<usize>> {
    Ok(largest_events_why(samples, points)?.into_iter().map(|(event, _)| event).collect())
}

/// `largest_events` with the tables and points at which each event is the largest, as
/// ("cell_rise", ["(0,3)", ...]) in the order found.
pub fn largest_events_why(samples: &[Sample], points: &[(f64, f64)]) -> Result<Vec<(usize, Vec<(String, Vec<String>)>)>> {
    let mut chosen: Vec<(usize, Vec<(String, Vec<String>)>)> = Vec::new();
    for &(slew_position, load_position) in points {
        let here: Vec<&Sample> =
            samples.iter().filter(|s| s.slew_position == slew_position && s.load_position == load_position).collect();
        if here.is_empty() {
            bail!("no event has a value at ({slew_position}, {load_position})");
        }
        for rising in [true, false] {
            let quantities: [(&str, fn(&measure::Edge) -> f64); 2] =
                [(if rising { "cell_rise" } else { "cell_fall" }, |e| e.delay), (if rising { "rise_transition" } else { "fall_transition" }, |e| e.slew)];
            for (table, quantity) in quantities {
                let values: Vec<(usize, f64)> =
                    here.iter().filter(|s| s.edge.rising == rising).map(|s| (s.event, quantity(s.edge))).collect();
                if let Some((_, bad)) = values.iter().find(|(_, v)| !v.is_finite()) {
                    bail!("a value at ({slew_position}, {load_position}) is {bad}");
                }
                let top = values.iter().map(|(_, v)| *v).fold(f64::NEG_INFINITY, f64::max);
                for (event, _) in values.iter().filter(|(_, v)| *v == top) {
                    let point = format!("({slew_position},{load_position})");
                    let slot = match chosen.iter().position(|(e, _)| e == event) {
                        Some(slot) => slot,
                        None => {
                            chosen.push((*event, Vec::new()));
                            chosen.len() - 1
                        }
                    };
                    let reasons = &mut chosen[slot].1;
                    match reasons.iter_mut().find(|(t, _)| t == table) {
                        Some((_, at)) => at.push(point),
                        None => reasons.push((table.to_string(), vec![point])),
                    }
                }
            }
        }
    }
    chosen.sort_by_key(|(event, _)| *event);
    Ok(chosen)
}

/// Expected span of the group's output edge (see `measure::edge_span`) with the input rising
/// and falling, the largest over `event`'s samples at `corners`; none where it has none.
pub fn corner_spans(group: &logic::TimingGroup, samples: &[Sample], event: usize, corners: &[(f64, f64)]) -> [Option<f64>; 2] {
    let mut spans: [Option<f64>; 2] = [None, None];
    for sample in samples.iter().filter(|s| s.event == event && corners.contains(&(s.slew_position, s.load_position))) {
        let input_rising = sample.edge.rising == (group.sense == logic::Sense::Positive);
        let span = measure::edge_span(std::slice::from_ref(sample.edge));
        let slot = &mut spans[if input_rising { 0 } else { 1 }];
        *slot = Some(slot.map_or(span, |known| known.max(span)));
    }
    spans
}

/// Runs the probes of one timing group, each by every event of `group` that holds the
/// largest value of a delay or transition table at one of the probe's corners. A probe past
/// the trigger adds its midpoints, worst first, and every event of `group` is run on the
/// added rows and columns; the probes of the new intervals then make a second round. Every
/// probe is judged again on the final tables.
pub fn refine_group(
    session: &mut Simulator,
    setup: &Setup,
    cell: &CellKit,
    stage_nodes: &[String],
    logic_run: &LogicRun,
    group: &logic::TimingGroup,
    events: &[EventRun],
) -> Result<GroupRefinement> {
    let time_scale = setup.header.time_scale()?;
    let drive = drive_of(group.kind);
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
            let corners: Vec<(f64, f64)> = slews_near.iter().flat_map(|s| loads_near.iter().map(move |l| (*s, *l))).collect();
            let samples = group_samples(group, events, &points);
            let chosen = largest_events(&samples, &corners)?;
            let slew = plan::axis_value(&grid.slews, probe.slew_position)? * time_scale;
            let indices = (probe.slew_position.floor() as usize, probe.load_position.floor() as usize);
            let label = format!("probe ({}, {})", probe.slew_position, probe.load_position);
            let mut runs = Vec::new();
            for event_index in chosen {
                let event = &logic_run.logic.events[event_index];
                let bench = EventBench::new(setup, cell, logic_run, event, stage_nodes)?;
                let loads = loads_at_position(setup, cell, event, probe.load_position)?;
                let expected = samples
                    .iter()
                    .filter(|s| s.event == event_index && corners.contains(&(s.slew_position, s.load_position)))
                    .map(|s| s.edge.slew)
                    .fold(slew, f64::max);
                let spans = corner_spans(group, &samples, event_index, &corners);
                let guide = TimingGuide { output: &group.output, drive, expected_slew: expected, spans };
                let (result, spent) = bench.run_timing_point(session, slew, &loads, &guide, indices, &label)?;
                transients += spent;
                runs.push(ProbeEventRun { event: event_index, transients: spent, result });
            }

            let load_lib = plan::axis_value(&grid.loads, probe.load_position)?;
            let results: Vec<&PointResult> = runs.iter().map(|r| &r.result).collect();
            let (share, worst_table) = probe_share(&tables, &results, &group.output, drive, slew / time_scale, load_lib, time_scale)
                .with_context(|| label.clone())?;
            misses.push((refine::Probe { slew_position: probe.slew_position, load_position: probe.load_position }, share));
            probe_runs.push(ProbeRun {
                slew_position: probe.slew_position,
                load_position: probe.load_position,
                round,
                runs,
                share,
                final_share: share,
                worst_table,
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
        let known = (slew_positions.clone(), load_positions.clone());
        slew_positions = refine::merged(&slew_positions, &new_slews);
        load_positions = refine::merged(&load_positions, &new_loads);

        // new rows and columns, every event of the group
        let owned: Vec<(usize, f64, f64, measure::Edge)> =
            group_samples(group, events, &points).iter().map(|s| (s.event, s.slew_position, s.load_position, s.edge.clone())).collect();
        let samples_before: Vec<Sample> = owned
            .iter()
            .map(|(event, slew_position, load_position, edge)| Sample { event: *event, slew_position: *slew_position, load_position: *load_position, edge })
            .collect();
        for &event_index in &group.events {
            let event = &logic_run.logic.events[event_index];
            let bench = EventBench::new(setup, cell, logic_run, event, stage_nodes)?;
            let mut previous: Option<PointResult> = None;
            for &slew_position in &slew_positions {
                for &load_position in &load_positions {
                    if !new_slews.contains(&slew_position) && !new_loads.contains(&load_position) {
                        continue;
                    }
                    let slew = plan::axis_value(&grid.slews, slew_position)? * time_scale;
                    let loads = loads_at_position(setup, cell, event, load_position)?;
                    // The event's own slews at the nodes around the point size the window
                    // where no earlier point shares its slew; the input slew alone left a
                    // window of 0.55 ns at 10 ps and 176 fF.
                    let corners: Vec<(f64, f64)> = neighbours(&known.0, slew_position)
                        .into_iter()
                        .flat_map(|s| neighbours(&known.1, load_position).into_iter().map(move |l| (s, l)))
                        .collect();
                    let nearby = samples_before
                        .iter()
                        .filter(|s| s.event == event_index && corners.contains(&(s.slew_position, s.load_position)))
                        .map(|s| s.edge.slew)
                        .fold(0.0, f64::max);
                    let expected = expected_slew(slew, &loads, previous.as_ref()).max(nearby);
                    let spans = corner_spans(group, &samples_before, event_index, &corners);
                    let guide = TimingGuide { output: &group.output, drive, expected_slew: expected, spans };
                    let indices = (slew_position.floor() as usize, load_position.floor() as usize);
                    let label = format!("refinement ({slew_position}, {load_position})");
                    let (result, spent) = bench.run_timing_point(session, slew, &loads, &guide, indices, &label)?;
                    transients += spent;
                    previous = Some(result.clone());
                    points.push(RefinedPoint { event: event_index, slew_position, load_position, transients: spent, result });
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
        let slew = plan::axis_value(&grid.slews, probe.slew_position)?;
        let load = plan::axis_value(&grid.loads, probe.load_position)?;
        let results: Vec<&PointResult> = probe.runs.iter().map(|r| &r.result).collect();
        let (share, table) = probe_share(&tables, &results, &group.output, drive, slew, load, time_scale)?;
        probe.final_share = share;
        probe.worst_table = table;
    }
    added_slews.sort_by(f64::total_cmp);
    added_loads.sort_by(f64::total_cmp);

    Ok(GroupRefinement {
        output: group.output.clone(),
        pin: group.pin.clone(),
        sense: group.sense.liberty().to_string(),
        timing_type: group.kind.liberty().to_string(),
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

    // ------------------------------------------------------------------------
    // Events that run a probe
    // ------------------------------------------------------------------------

    fn edge(rising: bool, delay: f64, slew: f64) -> measure::Edge {
        measure::Edge { output: "Y".into(), rising, delay, slew }
    }

    // Two side states of a221oi_1's A1 to Y at (6, 0.25) as measured in the design review:
    // one holds the larger cell_rise, the other the larger cell_fall.
    fn a221oi_edges() -> [[measure::Edge; 2]; 2] {
        [
            [edge(true, 461.5e-12, 300e-12), edge(false, 105.2e-12, 90e-12)],
            [edge(true, 404.8e-12, 290e-12), edge(false, 122.8e-12, 80e-12)],
        ]
    }

    #[test]
    fn events_largest_in_different_tables_are_both_chosen_in_both_orders() {
        let edges = a221oi_edges();
        for order in [[0, 1], [1, 0]] {
            let samples: Vec<Sample> = order
                .iter()
                .flat_map(|&event| edges[event].iter().map(move |e| Sample { event: event + 3, slew_position: 6.0, load_position: 0.0, edge: e }))
                .collect();
            assert_eq!(largest_events(&samples, &[(6.0, 0.0)]).unwrap(), vec![3, 4]);
        }
    }

    #[test]
    fn an_event_largest_nowhere_is_not_chosen_and_a_tie_chooses_both() {
        let low = [edge(true, 100e-12, 50e-12), edge(false, 100e-12, 50e-12)];
        let high = [edge(true, 200e-12, 60e-12), edge(false, 200e-12, 60e-12)];
        let twin = high.clone();
        let samples = |sets: &[(usize, &[measure::Edge; 2])]| -> Vec<(usize, measure::Edge)> {
            sets.iter().flat_map(|(event, edges)| edges.iter().map(move |e| (*event, e.clone()))).collect()
        };
        let owned = samples(&[(0, &low), (1, &high)]);
        let list: Vec<Sample> = owned.iter().map(|(event, e)| Sample { event: *event, slew_position: 1.0, load_position: 2.0, edge: e }).collect();
        assert_eq!(largest_events(&list, &[(1.0, 2.0)]).unwrap(), vec![1]);
        let owned = samples(&[(0, &low), (1, &high), (2, &twin)]);
        let list: Vec<Sample> = owned.iter().map(|(event, e)| Sample { event: *event, slew_position: 1.0, load_position: 2.0, edge: e }).collect();
        assert_eq!(largest_events(&list, &[(1.0, 2.0)]).unwrap(), vec![1, 2]);
    }

    #[test]
    fn a_missing_corner_or_a_value_that_is_not_a_number_fails() {
        let edges = [edge(true, f64::NAN, 50e-12), edge(false, 100e-12, 50e-12)];
        let list: Vec<Sample> = edges.iter().map(|e| Sample { event: 0, slew_position: 0.0, load_position: 0.0, edge: e }).collect();
        assert!(largest_events(&list, &[(0.0, 0.0)]).is_err());
        let good = [edge(true, 60e-12, 50e-12)];
        let list: Vec<Sample> = good.iter().map(|e| Sample { event: 0, slew_position: 0.0, load_position: 0.0, edge: e }).collect();
        assert!(largest_events(&list, &[(0.0, 0.5)]).is_err());
    }

    fn result(edges: &[measure::Edge; 2]) -> PointResult {
        let toggle = |index: usize| measure::Toggle {
            drive: Drive::Switches,
            input_rising: index == 1,
            edges: vec![edges[index].clone()],
            supply_energy: 0.0,
            leakage_energy: 0.0,
            load_energy: 0.0,
            internal_energy: 0.0,
            meter_internal_energy: 0.0,
            input_capacitance: 0.0,
            stages: vec![],
            run_edges: vec![],
        };
        let window = measure::Window { t1: 0.0, t2: 0.0, t3: 0.0, t4: 0.0, end: 0.0, stop: 1.0, step: 0.0 };
        PointResult { slew_index: 6, load_index: 0, slew: 1.5e-9, loads: vec![], window, toggles: vec![toggle(0), toggle(1)], release_windows: vec![], edge_windows: vec![] }
    }

    #[test]
    fn each_table_is_judged_on_the_largest_run_of_the_probe() {
        // flat tables that hold the group's largest values exactly
        let flat = |value: f64| Table { slews: vec![1.0, 2.0], loads: vec![0.1, 0.2], values: vec![vec![value / 1e-9; 2]; 2] };
        let tables = [flat(461.5e-12), flat(122.8e-12), flat(300e-12), flat(90e-12)];
        let edges = a221oi_edges();
        let both = [result(&edges[0]), result(&edges[1])];
        for order in [[0, 1], [1, 0]] {
            let runs = [&both[order[0]], &both[order[1]]];
            let (share, _) = probe_share(&tables, &runs, "Y", Drive::Switches, 1.5, 0.15, 1e-9).unwrap();
            assert!(share < 1e-9, "{share}");
        }

        // either run alone misses the other table by about 14%
        let (share, table) = probe_share(&tables, &[&both[0]], "Y", Drive::Switches, 1.5, 0.15, 1e-9).unwrap();
        assert_eq!(table, "cell_fall");
        assert!((share - (122.8 - 105.2) / (0.05 * 105.2)).abs() < 1e-9, "{share}");
        let (_, table) = probe_share(&tables, &[&both[1]], "Y", Drive::Switches, 1.5, 0.15, 1e-9).unwrap();
        assert_eq!(table, "cell_rise");
        assert!(probe_share(&tables, &[&both[0]], "Z", Drive::Switches, 1.5, 0.15, 1e-9).is_err());
    }

    // ------------------------------------------------------------------------
    // Grid points from the fit runs and the direct runs
    // ------------------------------------------------------------------------

    fn grid_point(slew_index: usize, load_index: usize, energy: f64) -> PointResult {
        let mut point = result(&a221oi_edges()[0]);
        point.slew_index = slew_index;
        point.load_index = load_index;
        for toggle in &mut point.toggles {
            toggle.internal_energy = energy;
            toggle.supply_energy = energy;
        }
        point
    }

    fn direct_event(energy: f64) -> DirectEvent {
        let direct = |label: &str, role: Role, slew_index: usize, load_index: usize| crate::simulation::direct::DirectPoint {
            label: label.into(),
            role,
            slew_position: slew_index as f64,
            load_position: load_index as f64,
            result: grid_point(slew_index, load_index, energy),
        };
        DirectEvent {
            pin: "A".into(),
            when: String::new(),
            outputs: vec![],
            transients: 2,
            points: vec![direct("(0,1)", Role::Grid, 0, 1), direct("H1", Role::HeldOut, 1, 1)],
            centre: grid_point(3, 3, energy),
            centre_transients: 1,
        }
    }

    fn fit_event() -> EventRun {
        EventRun { pin: "A".into(), when: String::new(), outputs: vec![], transients: 1, points: vec![grid_point(0, 0, 7e-15)] }
    }

    #[test]
    fn direct_energies_never_reach_the_grid_points_of_the_tables() {
        let first = grid_event(&fit_event(), &direct_event(5e-15)).unwrap();
        let second = grid_event(&fit_event(), &direct_event(50e-15)).unwrap();
        assert_eq!(first.points.len(), 2, "the fit point and the unused grid point, not H1");
        for event in [&first, &second] {
            let direct = event.points.iter().find(|p| p.load_index == 1).unwrap();
            for toggle in &direct.toggles {
                assert!(toggle.internal_energy.is_nan() && toggle.supply_energy.is_nan() && toggle.input_capacitance.is_nan());
                assert_eq!(toggle.edges, a221oi_edges()[0].iter().filter(|e| e.rising != toggle.input_rising).cloned().collect::<Vec<_>>());
            }
            assert_eq!(event.points[0].toggles[0].internal_energy, 7e-15, "the fit point keeps its energy");
        }
        assert_eq!(format!("{first:?}"), format!("{second:?}"), "a changed direct energy changes nothing");
    }

    #[test]
    fn a_direct_point_on_a_fit_point_or_another_event_fails() {
        let mut clash = direct_event(5e-15);
        clash.points[0].result.load_index = 0;
        assert!(grid_event(&fit_event(), &clash).is_err());
        let mut other = direct_event(5e-15);
        other.when = "B".into();
        assert!(grid_event(&fit_event(), &other).is_err());
    }
}
