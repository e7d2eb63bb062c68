// ============================================================================
// verification/verify.rs : direct runs of the kit's subcircuit and the held-out gates
// ============================================================================

use crate::kit::files::CellKit;
use crate::library::cell_run::CellRun;
use crate::library::timing::GroupRefinement;
use crate::simulation::deck::{self, BenchSpec};
use crate::simulation::event_bench::{self, EventBench};
use crate::simulation::logic_run::run_logic;
use crate::simulation::measure::{energy_bound, PointResult};
use crate::simulation::ngspice::Simulator;
use crate::simulation::plan::{self, OffGridPoint};
use crate::simulation::setup::Setup;
use crate::verification::written::WrittenLibrary;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::path::PathBuf;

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

pub fn direct_file(setup: &Setup, cell: &str) -> PathBuf {
    setup.build.join("verify").join(&setup.kit.corner).join(format!("{cell}.json"))
}

/// Testbench of the kit's subcircuit as it is, with no stage split and no stage meters.
fn direct_bench(setup: &Setup, cell: &CellKit) -> Result<String> {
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

pub fn run_direct(setup: &Setup, short_name: &str) -> Result<DirectRun> {
    let cell = setup.kit.cell(short_name)?;
    let time_scale = setup.header.time_scale()?;
    let run_dir = setup.run_dir(short_name).join("direct");
    let raw = setup.build.join("raw").join(&setup.kit.corner).join(format!("{short_name}.direct.json"));
    let mut session = Simulator::new(&setup.ngspice, &run_dir, "event_tran.sp", &direct_bench(setup, &cell)?, &raw)?;
    let logic_run = run_logic(&mut session, setup, &cell)?;

    let mut events = Vec::new();
    for event in &logic_run.logic.events {
        let grid = event_bench::event_grid(&cell, event)?;
        let bench = EventBench::new(setup, &cell, &logic_run, event, &[])?;
        let mut points: Vec<DirectPoint> = Vec::new();
        let mut transients = 0;
        for (label, role, slew_position, load_position) in direct_points(grid.slews.len(), grid.loads.len()) {
            let slew = plan::axis_value(&grid.slews, slew_position)? * time_scale;
            let loads = event_bench::loads_at_position(setup, &cell, event, load_position)?;
            let previous = points.last().map(|p| &p.result);
            let expected = event_bench::expected_slew(slew, &loads, previous);
            let indices = (slew_position.floor() as usize, load_position.floor() as usize);
            let (result, spent) = bench.run_point(&mut session, slew, &loads, expected, indices, &format!("direct point {label}"))?;
            transients += spent;
            points.push(DirectPoint { label, role, slew_position, load_position, result });
        }
        let when = crate::simulation::logic::when_label(&event.when);
        eprintln!("ebbwatt: {short_name} direct runs of event {} when {when}, {transients} transients", event.pin);
        events.push(DirectEvent {
            pin: event.pin.clone(),
            when: event.when.clone(),
            outputs: event.outputs.iter().map(|(o, s)| (o.clone(), s.liberty().to_string())).collect(),
            transients,
            points,
        });
    }
    session.finish()?;

    let run = DirectRun { cell: cell.name.clone(), corner: setup.kit.corner.clone(), events };
    let file = direct_file(setup, short_name);
    std::fs::create_dir_all(file.parent().expect("direct file has a folder"))?;
    std::fs::write(&file, serde_json::to_string_pretty(&run)?).with_context(|| format!("cannot write {}", file.display()))?;
    Ok(run)
}

/// One direct run of an event at any slew and load (in seconds and farads), in the
/// testbench and toggle order of the characterisation, on the kit's subcircuit as it is.
/// `when` is the event's label, such as "!A" or "always".
pub fn run_direct_point(setup: &Setup, short_name: &str, pin: &str, when: &str, slew: f64, load: f64, folder: &std::path::Path) -> Result<PointResult> {
    let cell = setup.kit.cell(short_name)?;
    let raw = folder.join(format!("{short_name}.raw.json"));
    let mut session = Simulator::new(&setup.ngspice, folder, "event_tran.sp", &direct_bench(setup, &cell)?, &raw)?;
    let logic_run = run_logic(&mut session, setup, &cell)?;
    let event = logic_run
        .logic
        .events
        .iter()
        .find(|e| e.pin == pin && crate::simulation::logic::when_label(&e.when) == when)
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

pub fn load_direct(setup: &Setup, short_name: &str) -> Result<DirectRun> {
    let file = direct_file(setup, short_name);
    let text = std::fs::read_to_string(&file)
        .with_context(|| format!("no direct runs of {short_name}: cannot read {}", file.display()))?;
    serde_json::from_str(&text).with_context(|| format!("cannot read {}", file.display()))
}

// ----------------------------------------------------------------------------
// Held-out energy
// ----------------------------------------------------------------------------

/// One toggle of one direct point against the written library.
#[derive(Debug, Clone, PartialEq)]
pub struct EnergyError {
    pub cell: String,
    pub pin: String,
    pub when: String,
    pub label: String,
    pub role: Role,
    pub input_rising: bool,
    pub written: f64,
    pub direct: f64,
    pub bound: f64,
}

impl EnergyError {
    /// Error as a share of the gate's bound; above 1 misses.
    pub fn share(&self) -> f64 {
        (self.written - self.direct).abs() / self.bound
    }
}

/// Written rise_power and fall_power, interpolated and summed over the outputs that each
/// toggle switches, against the direct runs.
pub fn energy_errors(library: &WrittenLibrary, run: &DirectRun, left_out: &[LeftOut]) -> Result<Vec<EnergyError>> {
    let mut errors = Vec::new();
    for event in run.events.iter().filter(|e| !left_out.iter().any(|l| l.is_event(&run.cell, &e.pin, &e.when))) {
        for point in &event.points {
            for toggle in &point.result.toggles {
                let mut written = 0.0;
                for edge in &toggle.edges {
                    let kind = if edge.rising { "rise_power" } else { "fall_power" };
                    let table = library.power_table(&run.cell, &edge.output, &event.pin, &event.when, kind)?;
                    let load = point.result.load(&edge.output).with_context(|| format!("direct point {}", point.label))?;
                    if point.role == Role::HeldOut && table.has_index(point.result.slew, load) {
                        bail!(
                            "held-out point {} of {} event {} lies on an index of the written {kind} table (line {})",
                            point.label,
                            run.cell,
                            event.pin,
                            table.line
                        );
                    }
                    written += table.at(point.result.slew, load)?;
                }
                errors.push(EnergyError {
                    cell: run.cell.clone(),
                    pin: event.pin.clone(),
                    when: event.when.clone(),
                    label: point.label.clone(),
                    role: point.role,
                    input_rising: toggle.input_rising,
                    written,
                    direct: toggle.internal_energy,
                    bound: energy_bound(toggle.internal_energy),
                });
            }
        }
    }
    Ok(errors)
}

/// The gated errors (unused grid points and held-out points) whose share is the largest,
/// one per event, in the order the events first appear.
pub fn worst_per_event(errors: &[EnergyError], roles: &[Role]) -> Vec<EnergyError> {
    let mut worst: Vec<EnergyError> = Vec::new();
    for error in errors.iter().filter(|e| roles.contains(&e.role)) {
        match worst.iter_mut().find(|w| w.cell == error.cell && w.pin == error.pin && w.when == error.when) {
            Some(slot) if error.share() > slot.share() => *slot = error.clone(),
            Some(_) => {}
            None => worst.push(error.clone()),
        }
    }
    worst
}

/// Fails when any unused grid point or held-out point misses its bound.
pub fn energy_gate(errors: &[EnergyError]) -> Result<()> {
    if errors.is_empty() {
        bail!("the held-out energy gate has no points to judge");
    }
    let misses: Vec<String> = worst_per_event(errors, &[Role::Grid, Role::HeldOut])
        .iter()
        .filter(|e| !(e.share() <= 1.0))
        .map(|e| {
            format!(
                "{} event {} {} at {}, input {}: written {:.4} fJ, direct {:.4} fJ, {:.2} of the bound",
                e.cell,
                e.pin,
                crate::simulation::logic::when_label(&e.when),
                e.label,
                if e.input_rising { "rising" } else { "falling" },
                e.written * 1e15,
                e.direct * 1e15,
                e.share()
            )
        })
        .collect();
    if !misses.is_empty() {
        bail!("held-out energy gate missed:\n{}", misses.join("\n"));
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Held-out timing
// ----------------------------------------------------------------------------

/// Held-out timing bound, max(5% of the value, 2 ps), the same as the probes'.
pub fn timing_bound(value: f64) -> f64 {
    crate::simulation::refine::bound(value)
}

/// One delay or transition table of one timing group at one direct point.
#[derive(Debug, Clone, PartialEq)]
pub struct TimingError {
    pub cell: String,
    pub output: String,
    pub related: String,
    pub sense: String,
    pub table: String,
    pub label: String,
    pub role: Role,
    pub written: f64,
    pub direct: f64,
    pub bound: f64,
}

impl TimingError {
    pub fn share(&self) -> f64 {
        (self.written - self.direct).abs() / self.bound
    }
}

/// Written delay and transition tables against the direct runs at the off-grid points. A
/// timing group holds the largest value over the events of its sense, so the direct side
/// is that largest value too.
pub fn timing_errors(library: &WrittenLibrary, run: &DirectRun) -> Result<Vec<TimingError>> {
    // (output, related, sense, table, label) -> role, slew, load, largest direct value
    let mut largest: Vec<((String, String, String, &str, String), (Role, f64, f64, f64))> = Vec::new();
    for event in &run.events {
        for point in event.points.iter().filter(|p| p.role != Role::Grid) {
            for toggle in &point.result.toggles {
                for edge in &toggle.edges {
                    let sense = event
                        .outputs
                        .iter()
                        .find(|(output, _)| *output == edge.output)
                        .map(|(_, sense)| sense.clone())
                        .with_context(|| format!("event {} has no sense for {}", event.pin, edge.output))?;
                    let load = point.result.load(&edge.output).with_context(|| format!("direct point {}", point.label))?;
                    let (delay, transition) =
                        if edge.rising { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
                    for (table, value) in [(delay, edge.delay), (transition, edge.slew)] {
                        let key = (edge.output.clone(), event.pin.clone(), sense.clone(), table, point.label.clone());
                        match largest.iter_mut().find(|(k, _)| *k == key) {
                            Some((_, slot)) => slot.3 = slot.3.max(value),
                            None => largest.push((key, (point.role, point.result.slew, load, value))),
                        }
                    }
                }
            }
        }
    }

    let mut errors = Vec::new();
    for ((output, related, sense, table, label), (role, slew, load, direct)) in largest {
        let written_table = library.timing_table(&run.cell, &output, &related, &sense, table)?;
        if role == Role::HeldOut && written_table.has_index(slew, load) {
            bail!("held-out point {label} of {} lies on an index of the written {table} table (line {})", run.cell, written_table.line);
        }
        errors.push(TimingError {
            cell: run.cell.clone(),
            output,
            related,
            sense,
            table: table.to_string(),
            label,
            role,
            written: written_table.at(slew, load)?,
            direct,
            bound: timing_bound(direct),
        });
    }
    Ok(errors)
}

// ----------------------------------------------------------------------------
// Events left out
// ----------------------------------------------------------------------------

/// An event whose written energy missed the gate, with its worst error.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub worst: EnergyError,
}

impl LeftOut {
    /// signoff/pending key of the event, such as left-out:clkinv_8:A:always.
    pub fn key(&self) -> String {
        let short = self.worst.cell.strip_prefix(crate::kit::files::CELL_PREFIX).unwrap_or(&self.worst.cell);
        let when = crate::simulation::logic::when_label(&self.worst.when);
        format!("left-out:{short}:{}:{when}", self.worst.pin)
    }

    /// Measured error as the pending row must quote it.
    pub fn figure(&self) -> String {
        format!("{:.2} of the bound", self.worst.share())
    }

    pub fn is_event(&self, cell: &str, pin: &str, when: &str) -> bool {
        self.worst.cell == cell && self.worst.pin == pin && self.worst.when == when
    }
}

/// Every event whose worst gated error is past its bound.
pub fn misses(errors: &[EnergyError]) -> Vec<LeftOut> {
    worst_per_event(errors, &[Role::Grid, Role::HeldOut])
        .into_iter()
        .filter(|e| !(e.share() <= 1.0))
        .map(|worst| LeftOut { worst })
        .collect()
}

/// A cell whose timing probe still misses the full bound after the last refinement round.
#[derive(Debug, Clone, PartialEq)]
pub struct LeftOutCell {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub slew_position: f64,
    pub load_position: f64,
    pub share: f64,
}

impl LeftOutCell {
    /// signoff/pending key of the cell, such as left-out:xnor2_1.
    pub fn key(&self) -> String {
        format!("left-out:{}", self.cell.strip_prefix(crate::kit::files::CELL_PREFIX).unwrap_or(&self.cell))
    }

    pub fn figure(&self) -> String {
        format!("{:.2} of the bound", self.share)
    }

    pub fn describe(&self) -> String {
        format!(
            "{} {} {} at probe ({}, {}), {}",
            self.cell,
            self.arc,
            self.table,
            self.slew_position,
            self.load_position,
            self.figure()
        )
    }
}

/// Cells with a probe past the full bound on the final tables, each with its worst probe.
pub fn probe_misses(runs: &[CellRun]) -> Vec<LeftOutCell> {
    runs.iter().filter_map(|run| probe_miss(&run.cell, &run.refinements)).collect()
}

/// The worst probe of a cell on its final tables, where it is past the full bound.
pub fn probe_miss(cell: &str, refinements: &[GroupRefinement]) -> Option<LeftOutCell> {
    let mut worst: Option<LeftOutCell> = None;
    for group in refinements {
        let Some(probe) = group.worst_final() else {
            continue;
        };
        if probe.final_share <= 1.0 || worst.as_ref().is_some_and(|w| w.share >= probe.final_share) {
            continue;
        }
        worst = Some(LeftOutCell {
            cell: cell.to_string(),
            arc: format!("{} to {} {}", group.pin, group.output, group.sense),
            table: probe.worst_table.clone(),
            slew_position: probe.slew_position,
            load_position: probe.load_position,
            share: probe.final_share,
        });
    }
    worst
}

/// The pending list must hold a left-out row for exactly the events and cells left out,
/// each quoting the measured error of this run. Rows of cells that this run did not
/// characterise (`cells` holds short names) are not judged.
pub fn check_left_out_rows(
    rows: &[crate::verification::pending::Row],
    left_out: &[LeftOut],
    left_out_cells: &[LeftOutCell],
    cells: &[String],
) -> Result<()> {
    let mut expected: Vec<(String, String, &str)> = Vec::new();
    for event in left_out {
        expected.push((event.key(), event.figure(), "missed the held-out energy gate"));
    }
    for cell in left_out_cells {
        expected.push((cell.key(), cell.figure(), "has a timing probe past the bound after refinement"));
    }
    let mut problems = Vec::new();
    for (key, figure, why) in &expected {
        match rows.iter().find(|row| row.key == *key) {
            None => problems.push(format!("{key} {why} ({figure}) and is left out, but the pending list does not name it")),
            Some(row) if !row.reason.contains(figure.as_str()) => {
                problems.push(format!("line {}: {key} must quote the measured error, {figure}", row.line))
            }
            Some(_) => {}
        }
    }
    let in_run = |key: &str| key.split(':').nth(1).is_some_and(|cell| cells.iter().any(|c| c == cell));
    for row in rows.iter().filter(|row| row.key.starts_with("left-out:") && in_run(&row.key)) {
        if !expected.iter().any(|(key, _, _)| *key == row.key) {
            problems.push(format!("line {}: {} is listed but was not left out in this run", row.line, row.key));
        }
    }
    if !problems.is_empty() {
        bail!("left-out events and the pending list disagree:\n{}", problems.join("\n"));
    }
    Ok(())
}

/// Fails when a written delay or transition table misses its bound at H1 to H4.
pub fn timing_gate(errors: &[TimingError]) -> Result<()> {
    let held: Vec<&TimingError> = errors.iter().filter(|e| e.role == Role::HeldOut).collect();
    if held.is_empty() {
        bail!("the held-out timing gate has no points to judge");
    }
    let misses: Vec<String> = held
        .iter()
        .filter(|e| !(e.share() <= 1.0))
        .map(|e| {
            format!(
                "{} {} to {} ({}) {} at {}: written {:.3} ps, direct {:.3} ps, {:.2} of the bound",
                e.cell,
                e.related,
                e.output,
                e.sense,
                e.table,
                e.label,
                e.written * 1e12,
                e.direct * 1e12,
                e.share()
            )
        })
        .collect();
    if !misses.is_empty() {
        bail!("held-out timing gate missed:\n{}", misses.join("\n"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const FJ: f64 = 1e-15;
    const PS: f64 = 1e-12;

    fn energy(label: &str, role: Role, written: f64, direct: f64) -> EnergyError {
        EnergyError {
            cell: "small_inv".into(),
            pin: "A".into(),
            when: String::new(),
            label: label.into(),
            role,
            input_rising: true,
            written,
            direct,
            bound: energy_bound(direct),
        }
    }

    fn timing(role: Role, written: f64, direct: f64) -> TimingError {
        TimingError {
            cell: "small_inv".into(),
            output: "Y".into(),
            related: "A".into(),
            sense: "negative_unate".into(),
            table: "cell_rise".into(),
            label: "H1".into(),
            role,
            written,
            direct,
            bound: timing_bound(direct),
        }
    }

    /// (written, direct) pairs exactly one bound apart, each with the same pair one step
    /// in binary further apart.
    fn energy_cases() -> Vec<((f64, f64), (f64, f64))> {
        // 0.05 · 20 rounds to exactly 1 in binary, so 5% of 20 units is one unit (1.78 fJ)
        let unit = 2f64.powi(-49);
        assert_eq!(energy_bound(20.0 * unit), unit);
        assert_eq!(energy_bound(2.0 * FJ), FJ);
        vec![
            ((21.0 * unit, 20.0 * unit), ((21.0 * unit).next_up(), 20.0 * unit)),
            ((19.0 * unit, 20.0 * unit), ((19.0 * unit).next_down(), 20.0 * unit)),
            ((2.0 * FJ, FJ), ((2.0 * FJ).next_up(), FJ)),
            ((FJ, 2.0 * FJ), (FJ.next_down(), 2.0 * FJ)),
        ]
    }

    #[test]
    fn energy_gate_exactly_at_its_bound() {
        for ((written, direct), (past, _)) in energy_cases() {
            for role in [Role::Grid, Role::HeldOut] {
                let at_limit = energy("H1", role, written, direct);
                assert_eq!(at_limit.share(), 1.0);
                assert!(energy_gate(&[at_limit.clone()]).is_ok(), "{at_limit:?}");
                assert!(misses(&[at_limit]).is_empty());

                let beyond = energy("H1", role, past, direct);
                assert!(energy_gate(&[beyond.clone()]).is_err(), "{beyond:?}");
                assert_eq!(misses(&[beyond]).len(), 1);
            }
        }
    }

    #[test]
    fn selection_point_past_the_bound_is_not_judged() {
        let ((_, direct), (past, _)) = energy_cases()[0];
        let errors = [energy("S1", Role::Selection, past, direct), energy("H1", Role::HeldOut, direct, direct)];
        assert!(energy_gate(&errors).is_ok());
        assert!(misses(&errors).is_empty());
    }

    #[test]
    fn timing_gate_exactly_at_its_bound() {
        // 0.05 · 20 rounds to exactly 1 in binary, so 5% of 20 units is one unit (29 ps)
        let unit = 2f64.powi(-35);
        assert_eq!(timing_bound(20.0 * unit), unit);
        assert_eq!(timing_bound(4.0 * PS), 2.0 * PS);
        for ((written, direct), past) in [
            ((21.0 * unit, 20.0 * unit), (21.0 * unit).next_up()),
            ((19.0 * unit, 20.0 * unit), (19.0 * unit).next_down()),
            ((4.0 * PS, 2.0 * PS), (4.0 * PS).next_up()),
            ((2.0 * PS, 4.0 * PS), (2.0 * PS).next_down()),
        ] {
            let at_limit = timing(Role::HeldOut, written, direct);
            assert_eq!(at_limit.share(), 1.0);
            assert!(timing_gate(&[at_limit]).is_ok(), "{written:e} against {direct:e}");
            assert!(timing_gate(&[timing(Role::HeldOut, past, direct)]).is_err(), "{past:e} against {direct:e}");
        }
    }
}
